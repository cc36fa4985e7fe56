* bias_mirror block testbench: levels, currents, settling, start-up
*------------------------------------------------------------------------------
* corner (tt; ss_cold: mos_ss cap_wcs res_wcs 0 C 0.55/1.08 V 4 nA; ff_hot:
* mos_ff cap_bcs res_bcs 70 C 0.65/1.32 V 6 nA)
*------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=0.6 vddd=1.2 iref=5n

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/level_down.spice
.include ../../spice/bias_mirror.spice
.include ../../spice/bd_input.spice
.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
vdda   vdda  0 {vdd}
vddd   vddd  0 {vddd}
vmbias vdda  vdda_bias  0
vmshft vdda  vdda_shift 0

*------------------------------------------------------------------------------
* control: kit inverters on vddd, then level_down
*------------------------------------------------------------------------------
* en rises at 20 us with init, init falls at 172 us (five clock cycles), en falls
* at 300 us, and rises again at 520 us with init held low (start-up unboosted).
vreqe  en_n   0 pwl(0 {vddd} 20u {vddd} 20.01u 0 300u 0 300.01u {vddd} 520u {vddd} 520.01u 0)
vreqi  init_n 0 pwl(0 {vddd} 20u {vddd} 20.01u 0 172u 0 172.01u {vddd})
xinve  en   en_n   vddd 0 sg13g2_inv_1
xinvi  init init_n vddd 0 sg13g2_inv_1
xlde   vdda_shift 0 en   en_a   en_ab   level_down
xldi   vdda_shift 0 init init_a init_ab level_down
* other blocks' clamps and switches on the control lines
cen_a  en_a   0 0.2p
cen_ab en_ab  0 0.2p
cin_a  init_a 0 0.2p
cin_ab init_ab 0 0.2p

*------------------------------------------------------------------------------
* reference current: NMOS mirror of the bench
*------------------------------------------------------------------------------
iref   vdda   nref {iref}
* four in series, so the pin sits at vbp with little gain error from DIBL
xnref1 nref   nref nr1 0 sg13_lv_nmos w=1u l=10u
xnref2 nr1    nref nr2 0 sg13_lv_nmos w=1u l=10u
xnref3 nr2    nref nr3 0 sg13_lv_nmos w=1u l=10u
xnref4 nr3    nref 0   0 sg13_lv_nmos w=1u l=10u
vmref  iref   ipin 0
xnsnk1 ipin   nref ns1 0 sg13_lv_nmos w=1u l=10u
xnsnk2 ns1    nref ns2 0 sg13_lv_nmos w=1u l=10u
xnsnk3 ns2    nref ns3 0 sg13_lv_nmos w=1u l=10u
xnsnk4 ns3    nref 0   0 sg13_lv_nmos w=1u l=10u

*------------------------------------------------------------------------------
* device under test and loads
*------------------------------------------------------------------------------
xdut   vdda_bias 0 iref en en_a en_ab init init_a vbp vbg vbnc vbpc vqp vqn bias_mirror
* vbp and vbg are loaded by the input stage copy below, their only consumer
cvbp   vbp  0 20f
cvbg   vbg  0 20f
cvbnc  vbnc 0 0.5p
cvbpc  vbpc 0 0.5p
cvqp   vqp  0 0.5p
cvqn   vqn  0 0.5p

* input stage at mid-rail, for its common source level and as the real load
vcm    cm   0 {vdd/2}
vsum   ssum 0 0.125
vmin   vdda vdda_input 0
xin    vdda_input 0 cm cm vbp vbg ssum ssum bd_input

*------------------------------------------------------------------------------
* targets: each replica fed by an ideal current (0.6 x iref, vbp at iref)
*------------------------------------------------------------------------------
it_bp  tbp 0 {iref}
xt_bp  tbp tbp vdda vdda sg13_lv_pmos w=2u l=10u
it_bg  vdda tcsr {0.6*iref}
xt_bgp tbg tbg tcsr tcsr sg13_lv_pmos w=20u l=10u ng=2
xt_bg1 tbg tbg tg1 0 sg13_lv_nmos w=2.4u l=10u ng=4
xt_bg2 tg1 tbg tg2 0 sg13_lv_nmos w=2.4u l=10u ng=4
xt_bg3 tg2 tbg tg3 0 sg13_lv_nmos w=2.4u l=10u ng=4
xt_bg4 tg3 tbg tg4 0 sg13_lv_nmos w=2.4u l=10u ng=4
xt_bg5 tg4 tbg 0   0 sg13_lv_nmos w=2.4u l=10u ng=4
it_nc  vdda tnc {0.6*iref}
xt_nc  tnc tnc 0 0 sg13_lv_nmos w=0.5u l=10u
it_pc  tpc 0 {0.6*iref}
xt_pc  tpc tpc vdda vdda sg13_lv_pmos w=0.4u l=10u
it_qn  vdda tqn {0.6*iref}
xt_qn01 tqn  tqn tq1  0 sg13_lv_nmos w=0.2u l=10u
xt_qn02 tq1  tqn tq2  0 sg13_lv_nmos w=0.2u l=10u
xt_qn03 tq2  tqn tq3  0 sg13_lv_nmos w=0.2u l=10u
xt_qn04 tq3  tqn tq4  0 sg13_lv_nmos w=0.2u l=10u
xt_qn05 tq4  tqn tq5  0 sg13_lv_nmos w=0.2u l=10u
xt_qn06 tq5  tqn tq6  0 sg13_lv_nmos w=0.2u l=10u
xt_qn07 tq6  tqn tq7  0 sg13_lv_nmos w=0.2u l=10u
xt_qn08 tq7  tqn tq8  0 sg13_lv_nmos w=0.2u l=10u
xt_qn09 tq8  tqn tq9  0 sg13_lv_nmos w=0.2u l=10u
xt_qn10 tq9  tqn tq10 0 sg13_lv_nmos w=0.2u l=10u
xt_qn11 tq10 tqn tq11 0 sg13_lv_nmos w=0.2u l=10u
xt_qn12 tq11 tqn 0    0 sg13_lv_nmos w=0.2u l=10u
it_qp  tqp 0 {0.6*iref}
xt_qp1 tp1 tqp vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xt_qp2 tp2 tqp tp1  vdda sg13_lv_pmos w=0.5u l=0.5u
xt_qp3 tqp tqp tp2  vdda sg13_lv_pmos w=0.5u l=0.5u

*------------------------------------------------------------------------------
* run
*------------------------------------------------------------------------------
.control
set num_threads=1
save v(vbp) v(vbg) v(vbnc) v(vbpc) v(vqp) v(vqn) v(xdut.vbn) v(xin.cs) v(en) v(init)
+ i(vmbias) i(vmshft) i(vmref) i(vmin) v(tbp) v(tbg) v(tnc) v(tpc) v(tqn) v(tqp) v(vdda)
tran 0.2u 900u 0 0.2u

echo "--- levels at 290 us (enabled, init low) against targets, mV"
foreach line vbp vbg vbnc vbpc vqp vqn
  meas tran lv_$line find v($line) at=290u
end
meas tran lv_vbn find v(xdut.vbn) at=290u
meas tran t_vbp  find v(tbp) at=290u
meas tran t_vbg  find v(tbg) at=290u
meas tran t_vbnc find v(tnc) at=290u
meas tran t_vbpc find v(tpc) at=290u
meas tran t_vqp  find v(tqp) at=290u
meas tran t_vqn  find v(tqn) at=290u
meas tran cs_in  find v(xin.cs) at=290u
meas tran vdd_at find v(vdda) at=290u
let err_vbp_mv  = (lv_vbp  - t_vbp)*1e3
let err_vbg_mv  = (lv_vbg  - t_vbg)*1e3
let err_vbnc_mv = (lv_vbnc - t_vbnc)*1e3
let err_vbpc_mv = (lv_vbpc - t_vbpc)*1e3
let err_vqp_mv  = (lv_vqp  - t_vqp)*1e3
let err_vqn_mv  = (lv_vqn  - t_vqn)*1e3
let cs_minus_half_mv = (cs_in - vdd_at/2)*1e3
print lv_vbp lv_vbg lv_vbnc lv_vbpc lv_vqp lv_vqn lv_vbn
print err_vbp_mv err_vbg_mv err_vbnc_mv err_vbpc_mv err_vqp_mv err_vqn_mv cs_minus_half_mv

echo "--- boosted level (165 us) minus normal level (290 us), mV"
foreach line vbp vbg vbnc vbpc vqp vqn
  meas tran li_$line find v($line) at=165u
end
meas tran li_vbn find v(xdut.vbn) at=165u
let boost_vbn_mv = (li_vbn - lv_vbn)*1e3
let boost_vbp_mv  = (li_vbp  - lv_vbp)*1e3
let boost_vbg_mv  = (li_vbg  - lv_vbg)*1e3
let boost_vbnc_mv = (li_vbnc - lv_vbnc)*1e3
let boost_vbpc_mv = (li_vbpc - lv_vbpc)*1e3
let boost_vqp_mv  = (li_vqp  - lv_vqp)*1e3
let boost_vqn_mv  = (li_vqn  - lv_vqn)*1e3
print boost_vbn_mv boost_vbp_mv boost_vbg_mv boost_vbnc_mv boost_vbpc_mv boost_vqp_mv boost_vqn_mv

echo "--- vdda current of bias_mirror, nA (transient averages)"
meas tran i_init avg i(vmbias) from=150u to=170u
meas tran i_on   avg i(vmbias) from=270u to=290u
meas tran i_pd   avg i(vmbias) from=495u to=500u
meas tran i_sh_on avg i(vmshft) from=270u to=290u
meas tran i_sh_pd avg i(vmshft) from=495u to=500u
let i_on_na = i_on*1e9
meas tran i_pin avg i(vmref) from=270u to=290u
let iref_pin_na = i_pin*1e9
let i_on_minus_iref_na = (i_on - i_pin)*1e9
let i_init_na = i_init*1e9
let i_pd_na = i_pd*1e9
let i_shift_on_na = i_sh_on*1e9
let i_shift_pd_na = i_sh_pd*1e9
print iref_pin_na i_on_na i_on_minus_iref_na i_init_na i_pd_na i_shift_on_na i_shift_pd_na

echo "--- settling after en and init rise at 20 us (within 2 mV of the 170 us level), us"
foreach line vbp vbg vbnc vbpc vqp vqn
  meas tran lf_$line find v($line) at=170u
  let e_$line = abs(v($line) - lf_$line)*(time lt 170u)
  meas tran ts_$line when e_$line=2m fall=last
  let tset_{$line}_us = (ts_$line - 20u)*1e6
  print tset_{$line}_us
end

echo "--- start-up at 520 us with init low (within 2 mV of the 290 us level), us"
foreach line vbp vbg vbnc vbpc vqp vqn
  let u_$line = abs(v($line) - lv_$line)*(time gt 520u)
  meas tran tu_$line when u_$line=2m fall=last
  let tup_{$line}_us = (tu_$line - 520u)*1e6
  print tup_{$line}_us
end
meas tran lend_vqp find v(vqp) at=899u
meas tran lend_vqn find v(vqn) at=899u
print lend_vqp lend_vqn
.endc
.end
