* classab_out_gm: output-stage transconductance into a held out
*------------------------------------------------------------------------------
* classab_out_gm.sp  gm of classab_out from x into out at mid-rail
*------------------------------------------------------------------------------

vdda   vdda   0      {vdd}
vddd   vddd   0      {vddd}

*------------------------------------------------------------------------------
* Enable and init from the 1.2 V domain
*------------------------------------------------------------------------------
ven_n  en_n   0      0
vini_n init_n 0      {vddd}
xinv_e en     en_n   vddd   0      sg13g2_inv_1
xinv_i init   init_n vddd   0      sg13g2_inv_1

* vdda-level complements, the input inverter of level_down
xsep   en_ab   en     vdda   vdda   sg13_lv_pmos w=0.5u l=0.5u
xsen   en_ab   en     0      0      sg13_hv_nmos w=0.3u l=1u
xsip   init_ab init   vdda   vdda   sg13_lv_pmos w=0.5u l=0.5u
xsin   init_ab init   0      0      sg13_hv_nmos w=0.3u l=1u

*------------------------------------------------------------------------------
* Bias replicas from iref
*------------------------------------------------------------------------------
* vqp: MPO replica, two stacks of 3 in series, 0.6 iref in all
xrqpa  rp1    vqp    vdda   vdda   sg13_lv_pmos w=0.5u l=0.5u
xrqpb  rp2    vqp    rp1    vdda   sg13_lv_pmos w=0.5u l=0.5u
xrqpc  vqp    vqp    rp2    vdda   sg13_lv_pmos w=0.5u l=0.5u
xrqpd  rp3    vqp    vdda   vdda   sg13_lv_pmos w=0.5u l=0.5u
xrqpe  rp4    vqp    rp3    vdda   sg13_lv_pmos w=0.5u l=0.5u
xrqpf  vqp    vqp    rp4    vdda   sg13_lv_pmos w=0.5u l=0.5u
iqp    vqp    0      {0.4*iref}

* vqr: wide PMOS diode under vqp with the other 0.2 iref
xrqr   vqr    vqr    vqp    vqp    sg13_lv_pmos w=40u l=1u ng=8
iqr    vqr    0      {0.2*iref}

* vqn: MPO replica on vqp, two stacks, into the 12-stack MNO replica
xsqna  sq1    vqp    vdda   vdda   sg13_lv_pmos w=0.5u l=0.5u
xsqnb  sq2    vqp    sq1    vdda   sg13_lv_pmos w=0.5u l=0.5u
xsqnc  vqn    vqp    sq2    vdda   sg13_lv_pmos w=0.5u l=0.5u
xsqnd  sq3    vqp    vdda   vdda   sg13_lv_pmos w=0.5u l=0.5u
xsqne  sq4    vqp    sq3    vdda   sg13_lv_pmos w=0.5u l=0.5u
xsqnf  vqn    vqp    sq4    vdda   sg13_lv_pmos w=0.5u l=0.5u
xrqn01 vqn    vqn    rq1    0      sg13_lv_nmos w=0.2u l=10u
xrqn02 rq1    vqn    rq2    0      sg13_lv_nmos w=0.2u l=10u
xrqn03 rq2    vqn    rq3    0      sg13_lv_nmos w=0.2u l=10u
xrqn04 rq3    vqn    rq4    0      sg13_lv_nmos w=0.2u l=10u
xrqn05 rq4    vqn    rq5    0      sg13_lv_nmos w=0.2u l=10u
xrqn06 rq5    vqn    rq6    0      sg13_lv_nmos w=0.2u l=10u
xrqn07 rq6    vqn    rq7    0      sg13_lv_nmos w=0.2u l=10u
xrqn08 rq7    vqn    rq8    0      sg13_lv_nmos w=0.2u l=10u
xrqn09 rq8    vqn    rq9    0      sg13_lv_nmos w=0.2u l=10u
xrqn10 rq9    vqn    rq10   0      sg13_lv_nmos w=0.2u l=10u
xrqn11 rq10   vqn    rq11   0      sg13_lv_nmos w=0.2u l=10u
xrqn12 rq11   vqn    0      0      sg13_lv_nmos w=0.2u l=10u

* vqg: tied to vqp outside init
xgt    vqg    init   vqp    vdda   sg13_lv_pmos w=0.3u l=0.5u

*------------------------------------------------------------------------------
* Stage with out held at mid-rail
*------------------------------------------------------------------------------
* The loop moves x until the held out draws no current. It reaches x through an
* inductor that is open at the measured frequency, and the AC drive through a
* capacitor that is open at DC. The loop is held within 0.1 V
* of vqn, because unbounded it found a second solution with x far below vssa, where
* the gate current of MNO balances MPO.
vhold  out    0      {vdd/2}
cload  out    0      5p
bloop  xloop  0      v = v(vqn) + 0.1*tanh(1e10*i(vhold))
lloop  xloop  x      1e9
vdrive drive  0      dc 0 ac 1
cdrive drive  x      1

xdut   vdda   0      x      out    vqp    vqn    vqr    en     en_ab  init   init_ab vqg classab_out

* Copy of the Miller branch, XCC and XRZ01 to XRZ14 of classab_out, from x into a
* second held node. Its current is taken out of i(vhold), because at 40 kHz the
* nulling resistor gives the branch a real part that is not the stage's.
xccopy x      zcopy  cap_cmim w=38.7u l=38.7u
xrzc01 zcopy  rzc1   0      rhigh w=0.5u l=33u
xrzc02 rzc1   rzc2   0      rhigh w=0.5u l=33u
xrzc03 rzc2   rzc3   0      rhigh w=0.5u l=33u
xrzc04 rzc3   rzc4   0      rhigh w=0.5u l=33u
xrzc05 rzc4   rzc5   0      rhigh w=0.5u l=33u
xrzc06 rzc5   rzc6   0      rhigh w=0.5u l=33u
xrzc07 rzc6   rzc7   0      rhigh w=0.5u l=33u
xrzc08 rzc7   rzc8   0      rhigh w=0.5u l=33u
xrzc09 rzc8   rzc9   0      rhigh w=0.5u l=33u
xrzc10 rzc9   rzc10  0      rhigh w=0.5u l=33u
xrzc11 rzc10  rzc11  0      rhigh w=0.5u l=33u
xrzc12 rzc11  rzc12  0      rhigh w=0.5u l=33u
xrzc13 rzc12  rzc13  0      rhigh w=0.5u l=33u
xrzc14 rzc13  outcopy 0     rhigh w=0.5u l=33u
vcopy  outcopy 0     {vdd/2}

.nodeset v(x)=0.27

*------------------------------------------------------------------------------
* gm at 40 kHz, in uS
*------------------------------------------------------------------------------
* 40 kHz is the lowest second pole allowed, well above the corner of Cq with the
* pseudo-resistor, so MPO follows x. The copy's current is taken out of the held out.
.control
set num_threads=1
save x out vhold#branch vcopy#branch

set plot_before = "$curplot"
op
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "no operating point"
  quit 1
end
let i_idle_pa = 1e12*i(vhold)
let x_v = v(x)
echo "classab_out_gm: x at $&x_v V, $&i_idle_pa pA left in out"
if abs(i_idle_pa) > 10
  echo "the loop left out away from its quiescent point"
  quit 1
end

set plot_before = "$curplot"
ac lin 1 40k 40k
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "the ac analysis made no plot"
  quit 1
end
let gm_us = -1e6*real((i(vhold) - i(vcopy))/v(x))
print gm_us
.endc

.end
