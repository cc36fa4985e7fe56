*------------------------------------------------------------------------------
* output_stage.sp  block bench of classab_out in a follower
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Corner
*------------------------------------------------------------------------------

.include setup.spice
.param vdig={vddd}   iq={0.6*iref}   ut={8.617333e-5*(temp_c+273.15)}

.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* Bench settings
*------------------------------------------------------------------------------

* mode 0 holds en high and init low for op and ac; mode 1 runs the wake sequence
.param mode=0
.param gm1=100n   imax1=15n   rout1=2g   cload=5p   cline=0.3p
.param ton=50u    tinit=90u   toff=400u
.param enn0={mode ? vdig : 0}  initn1={mode ? 0 : vdig}

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------

* vdda feeds the block alone; bias and level stand-ins have their own copies
Vdda   vdda  0  {vdd}
Vbias  vddb  0  {vdd}
Vls    vddl  0  {vdd}
Vddd   vddd  0  {vdig}
Vut    put   0  {ut}
* Miller capacitor of classab_out, area and edge as the kit models cmim_core
Vcc    pcc   0  {38.7u*38.7u*cap_carea + 4*38.7u*40e-18}

*------------------------------------------------------------------------------
* Control signals
*------------------------------------------------------------------------------

* 1.2 V lines from kit inverters; the requests are drawn inverted
Venn   en_n    0  pwl(0 {enn0} {ton} {enn0} {ton+10n} 0 {toff} 0 {toff+10n} {vdig})
Vinitn init_n  0  pwl(0 {vdig} {ton} {vdig} {ton+10n} {initn1} {ton+tinit} {initn1} {ton+tinit+10n} {vdig})
Xdren  en    en_n    vddd 0 sg13g2_inv_1
Xdrin  init  init_n  vddd 0 sg13g2_inv_1

* 0.6 V complements from stand-in inverters on vdda
.subckt lsinv out in vdd vss
XP  out in vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XN  out in vss vss sg13_lv_nmos w=0.3u l=0.5u
.ends lsinv
Xlsen  en_ab    en    vddl 0 lsinv
Xlsin  init_ab  init  vddl 0 lsinv

*------------------------------------------------------------------------------
* Replica bias lines
*------------------------------------------------------------------------------

.subckt nrep d
XN1  d  d s1  0 sg13_lv_nmos w=0.2u l=10u
XN2  s1 d s2  0 sg13_lv_nmos w=0.2u l=10u
XN3  s2 d s3  0 sg13_lv_nmos w=0.2u l=10u
XN4  s3 d s4  0 sg13_lv_nmos w=0.2u l=10u
XN5  s4 d s5  0 sg13_lv_nmos w=0.2u l=10u
XN6  s5 d s6  0 sg13_lv_nmos w=0.2u l=10u
XN7  s6 d s7  0 sg13_lv_nmos w=0.2u l=10u
XN8  s7 d s8  0 sg13_lv_nmos w=0.2u l=10u
XN9  s8 d s9  0 sg13_lv_nmos w=0.2u l=10u
XN10 s9 d s10 0 sg13_lv_nmos w=0.2u l=10u
XN11 s10 d s11 0 sg13_lv_nmos w=0.2u l=10u
XN12 s11 d 0  0 sg13_lv_nmos w=0.2u l=10u
.ends nrep

.subckt prep d vdd
XP1  s1 d vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XP2  s2 d s1  vdd sg13_lv_pmos w=0.5u l=0.5u
XP3  d  d s2  vdd sg13_lv_pmos w=0.5u l=0.5u
.ends prep

.model swbench sw vt=0.5 vh=0.05 ron=1k roff=1e15

* Ideal 3 nA into each replica. The four boost copies keep their own current and are
* joined to the line during init, so the line level does not step when they leave.
Ben    enc    0 v={min(max(v(en)/{vdig},0),1)}
Binit  initc  0 v={min(max(v(init)/{vdig},0),1)}
Bpd    pdc    0 v={1-min(max(v(en)/{vdig},0),1)}
Bqn0   vddb vqn i={iq*v(enc)}
Bqp0   vqp  0   i={2*iq/3*v(enc)}
Xrn0   vqn nrep
Xrp0   vqp vddb prep

* gate bias of the pseudo-resistor, as in bias_mirror: a third of the vqp current
* through a wide PMOS diode under vqp
XRQR   vqr vqr vqp vqp sg13_lv_pmos w=40u l=1u ng=8
Bqr0   vqr  0   i={iq/3*v(enc)}
Sqr    vqr vddb pdc 0 swbench
Bqn1   vddb rn1 i={iq*v(enc)}
Bqn2   vddb rn2 i={iq*v(enc)}
Bqn3   vddb rn3 i={iq*v(enc)}
Bqn4   vddb rn4 i={iq*v(enc)}
Bqp1   rp1  0   i={iq*v(enc)}
Bqp2   rp2  0   i={iq*v(enc)}
Bqp3   rp3  0   i={iq*v(enc)}
Bqp4   rp4  0   i={iq*v(enc)}
Xrn1   rn1 nrep
Xrn2   rn2 nrep
Xrn3   rn3 nrep
Xrn4   rn4 nrep
Xrp1   rp1 vddb prep
Xrp2   rp2 vddb prep
Xrp3   rp3 vddb prep
Xrp4   rp4 vddb prep
Sn1    vqn rn1 initc 0 swbench
Sn2    vqn rn2 initc 0 swbench
Sn3    vqn rn3 initc 0 swbench
Sn4    vqn rn4 initc 0 swbench
Sp1    vqp rp1 initc 0 swbench
Sp2    vqp rp2 initc 0 swbench
Sp3    vqp rp3 initc 0 swbench
Sp4    vqp rp4 initc 0 swbench

* power-down clamps of bias_mirror, copies included
Sqn    vqn 0    pdc 0 swbench
Sqp    vqp vddb pdc 0 swbench
Sn1o   rn1 0    pdc 0 swbench
Sn2o   rn2 0    pdc 0 swbench
Sn3o   rn3 0    pdc 0 swbench
Sn4o   rn4 0    pdc 0 swbench
Sp1o   rp1 vddb pdc 0 swbench
Sp2o   rp2 vddb pdc 0 swbench
Sp3o   rp3 vddb pdc 0 swbench
Sp4o   rp4 vddb pdc 0 swbench
Cqn    vqn 0 {cline}
Cqp    vqp 0 {cline}

*------------------------------------------------------------------------------
* First stage stand-in and loop
*------------------------------------------------------------------------------

* Norton source of 100 nS into 2 GOhm, limited to the 15 nA tail, off in power-down
Vinp   inp  0  {vdd/2}
Bgm    x    0  i={v(enc)*imax1*tanh(gm1*(v(inp)-v(inn))/imax1)}
Eret   ret  0  vqn 0 1
Rout1  x    ret {rout1}

* injection in series with the feedback; the stand-in draws no input current, so the
* single voltage injection gives the loop gain exactly
Vinj   inn  out  dc 0 ac 1

* load through a 0 V probe, raised to 1 F to short out for the output gm
Vsh    out  outc 0
Cload  outc 0  {cload}

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------

* The reset level of gp is vqp itself here, without the boosted vqg line of bias_mirror.
Xdut   vdda 0 x out vqp vqn vqr en en_ab init init_ab vqp classab_out

*------------------------------------------------------------------------------
* Analyses
*------------------------------------------------------------------------------

.control
set num_threads=1
set noaskquit

* operating point of the closed loop
save all @n.xdut.xmr.nsg13_lv_pmos[gds]
op
let g_pseudo_ns = @n.xdut.xmr.nsg13_lv_pmos[gds]*1e9
let vqr_v = v(vqr)
echo "g_pseudo_ns  = $&g_pseudo_ns"
echo "vqr_v        = $&vqr_v"
let vdd_v  = v(vdda)
let ut_v   = v(put)
let x_v    = v(x)
let gp_v   = v(xdut.gp)
let vqp_v  = v(vqp)
let vqn_v  = v(vqn)
let out_v  = v(out)
let gpq_mv = (gp_v - vqp_v)*1000
let xq_mv  = (x_v - vqn_v)*1000
let xlo_mv = (x_v - 8*ut_v)*1000
let xhi_mv = (vdd_v - 8*ut_v - x_v)*1000
let iq_op  = -i(vdda)*1e9
let cc_v   = v(pcc)
set cc_at  = "$&cc_v"
echo "x_v          = $&x_v"
echo "gp_v         = $&gp_v"
echo "vqn_v        = $&vqn_v"
echo "vqp_v        = $&vqp_v"
echo "out_v        = $&out_v"
echo "gp_vqp_mv    = $&gpq_mv"
echo "x_vqn_mv     = $&xq_mv"
echo "x_margin_lo_mv = $&xlo_mv"
echo "x_margin_hi_mv = $&xhi_mv"
echo "iq_op_na     = $&iq_op"

* loop gain of the follower
ac dec 20 10m 1meg
let lg = -v(out)/v(inn)
let lgdb = db(lg)
let lgph = cph(lg)*180/pi
meas ac gain_db  find lgdb at=10m
meas ac gbw_hz   when lgdb=0
meas ac ph_gbw   find lgph when lgdb=0
meas ac f135_hz  when lgph=-135
set gbw_at = "$&gbw_hz"
let pm_deg  = 180 + ph_gbw
let gbw_khz = gbw_hz/1000
let f135_khz = f135_hz/1000
echo "gain_db      = $&gain_db"
echo "gbw_khz      = $&gbw_khz"
echo "pm_deg       = $&pm_deg"
echo "f_ph135_khz  = $&f135_khz"

* output gm with out shorted; the feedforward of Cc is added back
alter cload = 1
ac dec 20 10m 1meg
let gmo = mag(-i(vsh)/v(x) + j(2*pi*frequency*$cc_at))
meas ac gm_dc  find gmo at=10m
meas ac gm_1k  find gmo at=1k
meas ac gm_gbw find gmo at=$gbw_at
let gm_mid = (gm_dc + gm_gbw)/2
meas ac f_cq when gmo=$&gm_mid cross=1
let gm_dc_us  = gm_dc*1e6
let gm_1k_us  = gm_1k*1e6
let gm_gbw_us = gm_gbw*1e6
let p2_khz = gm_gbw/(2*pi*(5p + 30f))/1000
echo "gm_dc_us     = $&gm_dc_us"
echo "gm_1k_us     = $&gm_1k_us"
echo "gm_gbw_us    = $&gm_gbw_us"
echo "p2_est_khz   = $&p2_khz"
echo "f_cq_hz      = $&f_cq"

* wake transient with the loop closed
alterparam mode=1
reset
let cload_tr = @cload[capacitance]
echo "cload_tran_pf = $&cload_tr"
tran 0.1u 600u 0 0.5u
let half = v(vddd)[0]/2
let vdd_v = v(vdda)[0]
meas tran t_fall when v(init)=$&half fall=1
let t_pre  = t_fall - 0.5u
let t_post = t_fall + 1u
meas tran xa   find v(x) at=$&t_pre
meas tran qna  find v(vqn) at=$&t_pre
meas tran gpa  find v(xdut.gp) at=$&t_pre
meas tran qpa  find v(vqp) at=$&t_pre
meas tran outa find v(out) at=$&t_pre
meas tran xb   find v(x) at=$&t_post
meas tran qnb  find v(vqn) at=$&t_post
meas tran gpb  find v(xdut.gp) at=$&t_post
meas tran qpb  find v(vqp) at=$&t_post
let t60 = t_fall + 60u
let t200 = t_fall + 200u
meas tran out60  find v(out) at=$&t60
meas tran out200 find v(out) at=$&t200
meas tran iq_tr  avg i(vdda) from=300u to=400u
meas tran ipd    avg i(vdda) from=580u to=600u
meas tran x_tr   find v(x) at=399u
meas tran gp_tr  find v(xdut.gp) at=399u
meas tran qp_tr  find v(vqp) at=399u
let xres_mv   = (xa - qna)*1000
let gpres_mv  = (gpa - qpa)*1000
let xinj_mv   = (xb - qnb)*1000
let gpinj_mv  = (gpb - qpb)*1000
let outpre_mv = (outa - vdd_v/2)*1000
let err60_mv  = (out60 - vdd_v/2)*1000
let err200_mv = (out200 - vdd_v/2)*1000
let iq_tr_na  = -iq_tr*1e9
let ipd_na    = -ipd*1e9
let gpq_tr_mv = (gp_tr - qp_tr)*1000
let t_fall_us = t_fall*1e6
echo "t_init_fall_us  = $&t_fall_us"
echo "x_reset_err_mv  = $&xres_mv"
echo "gp_reset_err_mv = $&gpres_mv"
echo "x_after_release_mv  = $&xinj_mv"
echo "gp_after_release_mv = $&gpinj_mv"
echo "out_precharge_err_mv = $&outpre_mv"
echo "out_err_60us_mv  = $&err60_mv"
echo "out_err_200us_mv = $&err200_mv"
echo "iq_tran_na   = $&iq_tr_na"
echo "x_tran_v     = $&x_tr"
echo "gp_vqp_tran_mv = $&gpq_tr_mv"
echo "i_pd_na      = $&ipd_na"
.endc

.end
