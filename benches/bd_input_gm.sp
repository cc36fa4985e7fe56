* bd_input_gm: differential transconductance of the input stage alone
*------------------------------------------------------------------------------
* bd_input_gm.sp  Gm of bd_input into held summing nodes
*------------------------------------------------------------------------------

vdda   vdda   0      {vdd}

*------------------------------------------------------------------------------
* Bias replicas from iref
*------------------------------------------------------------------------------
* vbp unit, so the four-unit tail runs at 4 iref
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

*------------------------------------------------------------------------------
* Stage with the summing nodes held near the cascode sources
*------------------------------------------------------------------------------
vinp   inp    0      dc {vdd/2} ac 0.5
vinn   inn    0      dc {vdd/2} ac 0.5 180
vsp    sp     0      0.12
vsn    sn     0      0.12
xdut   vdda   0      inp    inn    vbp    vbg    sp     sn     bd_input

*------------------------------------------------------------------------------
* Gm at 10 Hz, in nS
*------------------------------------------------------------------------------
.control
set num_threads=1
ac lin 1 10 10
let gm_ns = 1e9*abs(i(vsp) - i(vsn))
print gm_ns
.endc

.end
