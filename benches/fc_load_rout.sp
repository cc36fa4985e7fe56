* fc_load_rout: output resistance of the folded cascode at x
*------------------------------------------------------------------------------
* fc_load_rout.sp  rout of fc_load fed by bd_input
*------------------------------------------------------------------------------

.include $ROOT/spice/bd_input.spice

vdda   vdda   0      {vdd}
vddd   vddd   0      {vddd}

*------------------------------------------------------------------------------
* 1.2 V drive, en high and init low
*------------------------------------------------------------------------------
ven_b  en_b   0      0
vini_b init_b 0      {vddd}
xen    en     en_b   vddd   0      sg13g2_inv_1
xinit  init   init_b vddd   0      sg13g2_inv_1

*------------------------------------------------------------------------------
* Bias replicas from iref
*------------------------------------------------------------------------------
* vbp unit
xrbp   vbp    vbp    vdda   vdda   sg13_lv_pmos w=2u   l=10u ng=1
ibp    vbp    0      {iref}

* vbg: two input units over the recycling chain, fed with 0.8 iref
ibg    vdda   csr    {0.8*iref}
xrgp   vbg    vbg    csr    csr    sg13_lv_pmos w=20u  l=10u ng=2
xrga   vbg    vbg    rg1    0      sg13_lv_nmos w=2.4u l=10u ng=4
xrgb   rg1    vbg    rg2    0      sg13_lv_nmos w=2.4u l=10u ng=4
xrgc   rg2    vbg    rg3    0      sg13_lv_nmos w=2.4u l=10u ng=4
xrgd   rg3    vbg    rg4    0      sg13_lv_nmos w=2.4u l=10u ng=4
xrge   rg4    vbg    0      0      sg13_lv_nmos w=2.4u l=10u ng=4

* vbnc: vbp source into the cascode replica
xsnc   vbnc   vbp    vdda   vdda   sg13_lv_pmos w=1.2u l=10u
xrnc   vbnc   vbnc   0      0      sg13_lv_nmos w=0.5u l=10u

* vbn: vbp source into three units in series
xsbn   vbn    vbp    vdda   vdda   sg13_lv_pmos w=1.2u l=10u
xrbna  vbn    vbn    rbn1   0      sg13_lv_nmos w=0.45u l=10u ng=3
xrbnb  rbn1   vbn    rbn2   0      sg13_lv_nmos w=0.45u l=10u ng=3
xrbnc  rbn2   vbn    0      0      sg13_lv_nmos w=0.45u l=10u ng=3

* vbpc: cascode replica over its switched vbn sink
xrpc   vbpc   vbpc   vdda   vdda   sg13_lv_pmos w=0.4u l=10u
xkpcs  vbpc   en     kpct   0      sg13_hv_nmos w=0.3u l=0.5u
xkpca  kpct   vbn    kpc1   0      sg13_lv_nmos w=0.45u l=10u ng=3
xkpcb  kpc1   vbn    kpc2   0      sg13_lv_nmos w=0.45u l=10u ng=3
xkpcc  kpc2   vbn    0      0      sg13_lv_nmos w=0.45u l=10u ng=3

*------------------------------------------------------------------------------
* Input stage at mid-rail and the load under test
*------------------------------------------------------------------------------
vinp   inp    0      {vdd/2}
vinn   inn    0      {vdd/2}
xinput vdda   0      inp    inn    vbp    vbg    sp     sn     bd_input
xdut   vdda   0      sp     sn     vbnc   vbpc   x      en     init   fc_load

*------------------------------------------------------------------------------
* Operating level of x
*------------------------------------------------------------------------------
* vqp: MPO replica, three in series, over a two-unit vbn sink and the vqr branch
xrqpa  rp1    vqp    vdda   vdda   sg13_lv_pmos w=0.5u l=0.5u
xrqpb  rp2    vqp    rp1    vdda   sg13_lv_pmos w=0.5u l=0.5u
xrqpc  vqp    vqp    rp2    vdda   sg13_lv_pmos w=0.5u l=0.5u
xkqpa  vqp    vbn    kqp1   0      sg13_lv_nmos w=0.3u l=10u ng=2
xkqpb  kqp1   vbn    kqp2   0      sg13_lv_nmos w=0.3u l=10u ng=2
xkqpc  kqp2   vbn    0      0      sg13_lv_nmos w=0.3u l=10u ng=2
xrqr   vqr    vqr    vqp    vqp    sg13_lv_pmos w=40u  l=1u  ng=8
xkqra  vqr    vbn    kqr1   0      sg13_lv_nmos w=0.15u l=10u
xkqrb  kqr1   vbn    kqr2   0      sg13_lv_nmos w=0.15u l=10u
xkqrc  kqr2   vbn    0      0      sg13_lv_nmos w=0.15u l=10u

* vqn: MPO replica into twelve MNO units in series, x at the quiescent point
xsqna  sq1    vqp    vdda   vdda   sg13_lv_pmos w=0.5u l=0.5u
xsqnb  sq2    vqp    sq1    vdda   sg13_lv_pmos w=0.5u l=0.5u
xsqnc  vqn    vqp    sq2    vdda   sg13_lv_pmos w=0.5u l=0.5u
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

* x follows vqn through a buffer and an inductor that is open at the test frequency,
* so the buffer takes the small DC imbalance of the two branches and no AC current.
exq    xq     0      vqn    0      1
lhold  x      xq     1e12

* test current into x
itest  0      x      dc 0 ac 1

*------------------------------------------------------------------------------
* Output resistance at 0.1 Hz
*------------------------------------------------------------------------------
.control
set num_threads=1
set plot_before = "$curplot"
op
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "no operating point"
  quit 1
end
let x_v = v(x)
let sp_v = v(sp)
let sn_v = v(sn)
echo "x_v = $&x_v"
echo "sp_v = $&sp_v"
echo "sn_v = $&sn_v"

set plot_before = "$curplot"
ac lin 1 0.1 0.1
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "the ac analysis made no plot"
  quit 1
end
* The inductor and the node capacitance are reactive, so the real part of the
* admittance at x is the output conductance alone.
let g_out = real(1 / v(x))
if g_out <= 0
  echo "no positive output conductance at x"
  quit 1
end
let rout_gohm = 1e-9 / g_out
echo "rout_gohm = $&rout_gohm"
.endc

.end
