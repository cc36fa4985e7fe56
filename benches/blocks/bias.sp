* bias_mirror block testbench: levels, currents, start-up
*------------------------------------------------------------------------------
* bias.sp  block bench of bias_mirror with the input stage as its load
*------------------------------------------------------------------------------
.include setup.spice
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
* en rises at 20 us with init, init falls after four clock cycles at 142 us, en
* falls at 300 us, and rises again at 520 us with init held low (start-up
* without the boost).
vreqe  en_n   0 pwl(0 {vddd} 20u {vddd} 20.02u 0 300u 0 300.02u {vddd} 520u {vddd} 520.02u 0)
vreqi  init_n 0 pwl(0 {vddd} 20u {vddd} 20.02u 0 142u 0 142.02u {vddd})
xinve  en   en_n   vddd 0 sg13g2_inv_1
xinvi  init init_n vddd 0 sg13g2_inv_1
xlde   vdda_shift 0 en   en_a   en_ab   level_down
xldi   vdda_shift 0 init init_a init_ab level_down
* other blocks' switches and clamps on the control lines
cen_a  en_a    0 0.2p
cen_ab en_ab   0 0.2p
cin_a  init_a  0 0.2p
cin_ab init_ab 0 0.2p

*------------------------------------------------------------------------------
* reference current: the cascode sink of the sign-off benches
*------------------------------------------------------------------------------
.include ../include/harness.spice
vmref  iref   ipin 0
xref   ipin   0 vddd iref_sink

*------------------------------------------------------------------------------
* device under test and loads
*------------------------------------------------------------------------------
xdut   vdda_bias 0 iref en en_a en_ab init init_a vbp vbg vbnc vbpc vqp vqn vqr init_ab vqg
+ bias_mirror
* vbp and vbg are loaded by the input stage below, their only consumer
cvbp   vbp  0 20f
cvbg   vbg  0 20f
* cascode gates of fc_load, the gate of the pseudo-resistor
cvbnc  vbnc 0 0.3p
cvbpc  vbpc 0 0.1p
cvqp   vqp  0 30f
cvqr   vqr  0 10f
* x with Cc and Cq while out is held, gp with Cq
cvqn   vqn  0 3.2p
cvqg   vqg  0 0.7p

* input stage at mid-rail, for its common source level and as the real load
vcm    cm   0 {vdd/2}
vsum   ssum 0 0.125
vmin   vdda vdda_input 0
xin    vdda_input 0 cm cm vbp vbg ssum ssum bd_input

*------------------------------------------------------------------------------
* targets: replicas fed by ideal currents (0.6 x iref, vbp at iref)
*------------------------------------------------------------------------------
it_bp  tbp 0 {iref}
xt_bp  tbp tbp vdda vdda sg13_lv_pmos w=2u l=10u
it_bg  vdda tcsr {0.8*iref}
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
it_qp  tqp 0 {0.6*iref}
xt_qp1 tp1 tqp vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xt_qp2 tp2 tqp tp1  vdda sg13_lv_pmos w=0.5u l=0.5u
xt_qp3 tqp tqp tp2  vdda sg13_lv_pmos w=0.5u l=0.5u

*------------------------------------------------------------------------------
* run
*------------------------------------------------------------------------------
.control
set num_threads=1
save v(vbp) v(vbg) v(vbnc) v(vbpc) v(vqp) v(vqn) v(vqr) v(vqg) v(xdut.vbn) v(xin.cs) v(vdda)
+ i(vmbias) i(vmshft) i(vmref) v(tbp) v(tbg) v(tnc) v(tpc) v(tqp)
tran 0.2u 900u 0 0.2u

echo "--- levels at 290 us (enabled, init low) against targets, mV"
foreach line vbp vbg vbnc vbpc vqp vqn vqr vqg
  meas tran lv_$line find v($line) at=290u
end
meas tran lv_vbn find v(xdut.vbn) at=290u
meas tran t_vbp  find v(tbp) at=290u
meas tran t_vbg  find v(tbg) at=290u
meas tran t_vbnc find v(tnc) at=290u
meas tran t_vbpc find v(tpc) at=290u
meas tran t_vqp  find v(tqp) at=290u
meas tran cs_in  find v(xin.cs) at=290u
meas tran vdd_at find v(vdda) at=290u
let err_vbp_mv  = (lv_vbp  - t_vbp)*1e3
let err_vbg_mv  = (lv_vbg  - t_vbg)*1e3
let err_vbnc_mv = (lv_vbnc - t_vbnc)*1e3
let err_vbpc_mv = (lv_vbpc - t_vbpc)*1e3
let err_vqp_mv  = (lv_vqp  - t_vqp)*1e3
let cs_minus_half_mv = (cs_in - vdd_at/2)*1e3
print lv_vbp lv_vbg lv_vbnc lv_vbpc lv_vqp lv_vqn lv_vqr lv_vbn
print err_vbp_mv err_vbg_mv err_vbnc_mv err_vbpc_mv err_vqp_mv cs_minus_half_mv

echo "--- level at the end of init (140 us) minus the level at 290 us, mV"
foreach line vbp vbg vbnc vbpc vqp vqn vqr vqg
  meas tran li_$line find v($line) at=140u
  let init_minus_on_{$line}_mv = (li_$line - lv_$line)*1e3
  print init_minus_on_{$line}_mv
end
meas tran li_vbn find v(xdut.vbn) at=140u
let init_minus_on_vbn_mv = (li_vbn - lv_vbn)*1e3
print init_minus_on_vbn_mv

echo "--- vdda current of bias_mirror, nA (transient averages)"
meas tran i_init avg i(vmbias) from=120u to=140u
meas tran i_on   avg i(vmbias) from=270u to=290u
meas tran i_pd   avg i(vmbias) from=495u to=500u
meas tran i_sh_on avg i(vmshft) from=270u to=290u
meas tran i_sh_pd avg i(vmshft) from=495u to=500u
meas tran i_pin avg i(vmref) from=270u to=290u
let iref_pin_na = i_pin*1e9
let i_on_na = i_on*1e9
let i_on_minus_iref_na = (i_on - i_pin)*1e9
let i_init_na = i_init*1e9
let i_pd_na = i_pd*1e9
let i_shift_on_na = i_sh_on*1e9
let i_shift_pd_na = i_sh_pd*1e9
print iref_pin_na i_on_na i_on_minus_iref_na i_init_na i_pd_na i_shift_on_na i_shift_pd_na

* A line has started once it stays within 1 % of its level at 290 us. The margin
* is the time left before init falls at 142 us.
echo "--- start-up from en at 20 us, within 1 % of the 290 us level, us"
foreach line vbp vbg vbnc vbpc vqp vqn vqr
  let e_$line = abs(v($line) - lv_$line)*(time lt 142u) - 0.01*abs(lv_$line)
  meas tran ts_$line when e_$line=0 fall=last
  let startup_{$line}_us = (ts_$line - 20u)*1e6
  let margin_{$line}_us = (142u - ts_$line)*1e6
  print startup_{$line}_us margin_{$line}_us
end
let e_vbn = abs(v(xdut.vbn) - lv_vbn)*(time lt 142u) - 0.01*abs(lv_vbn)
meas tran ts_vbn when e_vbn=0 fall=last
let startup_vbn_us = (ts_vbn - 20u)*1e6
print startup_vbn_us

echo "--- start-up at 520 us with init low (within 1 % of the 290 us level), us"
foreach line vbp vbg vbnc vbpc vqp vqn vqr
  let u_$line = abs(v($line) - lv_$line)*(time gt 520u) - 0.01*abs(lv_$line)
  meas tran tu_$line when u_$line=0 fall=last
  let unboosted_{$line}_us = (tu_$line - 520u)*1e6
  print unboosted_{$line}_us
end
.endc
.end
