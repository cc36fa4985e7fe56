* first_stage block bench, standalone ngspice deck with its own .lib lines (bd_input into fc_load, tt)
*------------------------------------------------------------------------------
* first_stage.sp  block bench of bd_input and fc_load
*------------------------------------------------------------------------------
.include setup.spice

.param ibr  = {0.6*iref}
.param vxdc = 0.27
.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* supplies and inputs
*------------------------------------------------------------------------------
vsup   vdda   0      {vdd}
vtail  vdda   vddin  0
vload  vdda   vddfc  0
vcmp   inp    0      dc {vdd/2} ac 1
vcmn   inn    0      dc {vdd/2}
ven    en     0      1.2
vinit  init   0      0
vut    put    0      {8.617333e-5*(temp_c+273.15)}

*------------------------------------------------------------------------------
* bias replicas, as published for bias_mirror
*------------------------------------------------------------------------------
xrbp   vbp    vbp    vdda   vdda   sg13_lv_pmos w=2u   l=10u ng=1
ibp    vbp    0      {iref}

ibg    vdda   csr    {0.8*iref}
xrbgp  vbg    vbg    csr    csr    sg13_lv_pmos w=20u  l=10u ng=2
xrbg1  vbg    vbg    rbg1   0      sg13_lv_nmos w=2.4u l=10u ng=4
xrbg2  rbg1   vbg    rbg2   0      sg13_lv_nmos w=2.4u l=10u ng=4
xrbg3  rbg2   vbg    rbg3   0      sg13_lv_nmos w=2.4u l=10u ng=4
xrbg4  rbg3   vbg    rbg4   0      sg13_lv_nmos w=2.4u l=10u ng=4
xrbg5  rbg4   vbg    0      0      sg13_lv_nmos w=2.4u l=10u ng=4

ibnc   vdda   vbnc   {ibr}
xrbnc  vbnc   vbnc   0      0      sg13_lv_nmos w=0.5u l=10u ng=1

xrbpc  vbpc   vbpc   vdda   vdda   sg13_lv_pmos w=0.4u l=10u ng=1
ibpc   vbpc   0      {ibr}

*------------------------------------------------------------------------------
* stage with x held by a source, for Gm, Rout and noise
*------------------------------------------------------------------------------
xin    vddin  0      inp    inn    vbp    vbg    spi    sni    bd_input
vmsp   sp     spi    0
vmsn   sn     sni    0
xfc    vddfc  0      sp     sn     vbnc   vbpc   x      en     init   fc_load
vxs    x      xh     0
vx     xh     0      {vxdc}
hsens  nsc    0      vxs    1

*------------------------------------------------------------------------------
* second copy, x loaded by the next stage and held at DC through an inductor
*------------------------------------------------------------------------------
xin2   vdda   0      inp    inn    vbp    vbg    sp2    sn2    bd_input
xfc2   vdda   0      sp2    sn2    vbnc   vbpc   x2     en     init   fc_load
cx2    x2     0      0.5p
lx2    x2     xh     1e14

*------------------------------------------------------------------------------
* analyses
*------------------------------------------------------------------------------
.control
set num_threads=1
* operating point
op
let ut = v(put)
let cs        = v(xin.cs)
let vsp       = v(sp)
let vsn       = v(sn)
let vxm       = v(xfc.xm)
let vgs_diode = v(xin.dp)
print cs vsp vsn vgs_diode v(csr) v(vbg) v(vbnc) v(vbpc) v(vbp) v(x) vxm

* window of x and headroom, each over 4 UT
let m_sink     = vsp - 4*ut
let m_ncas     = v(x) - vsp - 4*ut
let m_pcas     = vxm - v(x) - 4*ut
let m_pmir     = v(vdda) - vxm - 4*ut
let m_tail     = v(vdda) - cs - 4*ut
let m_in       = cs - v(xin.dp) - 4*ut
let m_inject   = cs - vsp - 4*ut
let m_diode    = vgs_diode - 4*ut
print m_sink m_ncas m_pcas m_pmir m_tail m_in m_inject m_diode

* branch currents
let i_tail   = i(vtail)
let i_fc     = i(vload)
let i_stage  = i_tail + i_fc
let i_mp1    = @n.xin.xmp1.nsg13_lv_pmos[ids]
let i_mp3    = @n.xin.xmp3.nsg13_lv_pmos[ids]
let i_mp5    = @n.xin.xmp5.nsg13_lv_pmos[ids]
let i_mp2    = @n.xin.xmp2.nsg13_lv_pmos[ids]
let i_mp4    = @n.xin.xmp4.nsg13_lv_pmos[ids]
let i_mp6    = @n.xin.xmp6.nsg13_lv_pmos[ids]
let i_sink_sp = @n.xin.xno2a.nsg13_lv_nmos[ids]
let i_sink_sn = @n.xin.xno1a.nsg13_lv_nmos[ids]
let i_cas_sp = i(vmsp)
let i_cas_sn = i(vmsn)
print i_tail i_fc i_stage i_mp1 i_mp3 i_mp5 i_mp2 i_mp4 i_mp6
print i_sink_sp i_sink_sn i_cas_sp i_cas_sn i(vxs)

* hand expression from the operating point
let gmb1    = abs(@n.xin.xmp1.nsg13_lv_pmos[gmb])
let eta     = gmb1/abs(@n.xin.xmp1.nsg13_lv_pmos[gm])
let kmir    = i_sink_sn/(i_mp1 + i_mp3)
let gm_hand = (3*kmir + 2)*gmb1
print gmb1 eta kmir gm_hand

* output resistance from +-5 mV on x
dc vx 0.265 0.275 0.005
let ix   = i(vxs)
let rout = abs(0.01/(ix[2] - ix[0]))
set rval = "$&rout"
print rout

* short-circuit Gm and open-circuit gain
ac dec 10 1 1e6
let gm_ac = abs(i(vxs))
meas ac gm_1hz find gm_ac at=1
let ph_gm = 180/pi*cph(i(vxs))
meas ac ph_gm_1hz find ph_gm at=1
meas ac f_gm_3db when gm_ac=0.7071*gm_1hz
let av = abs(v(x2))
meas ac av_1hz find av at=1
let ph_av = 180/pi*cph(v(x2))
meas ac ph_av_1hz find ph_av at=1
let gain    = gm_1hz*$rval
let gain_db = db(gain)
let av_db   = db(av_1hz)
print gain gain_db av_db

* input-referred noise, x held
noise v(nsc) vcmp dec 10 10 1e3
setplot noise1
let vn = inoise_spectrum
print frequency[10] vn[10]
.endc
.end
