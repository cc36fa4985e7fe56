*------------------------------------------------------------------------------
* gain_net.sp  block bench of the EEG divider and its switches
*------------------------------------------------------------------------------

.include setup.spice
.option method=gear reltol=1e-4

* Each on resistance comes from two copies with 1 mV across the switch in opposite
* directions, so that the switch's own leakage drops out of the difference.
.param step=0.5m

*------------------------------------------------------------------------------
* Supplies and levels
*------------------------------------------------------------------------------

vdda   vdda      0     {vdd}
veh    eh        0     {vddd}
vel    el        0     0

* ends of the output range and 0.1 V inside them
vlo    lo        0     0.1
vhi    hi        0     {vdd-0.1}
vlon   lon       0     0.2
vhin   hin       0     {vdd-0.2}

* ends of the vcm range, 0.2 V either side of them, and the middle
vcl    cl        0     0.25
vch    ch        0     0.35
vclu   clu       0     0.45
vcld   cld       0     0.05
vchu   chu       0     0.55
vchd   chd       0     0.15
vcmid  cmid      0     0.3

*------------------------------------------------------------------------------
* On resistance of S_unity and S_gain, swept over the level
*------------------------------------------------------------------------------

vlvl   lvl       0     0.3

* S_unity closed (eeg low)
vup    up_fb     lvl   {-step}
vupo   up_o      lvl   {step}
xup    vdda 0 up_o up_fb cmid el eh gain_net
vum    um_fb     lvl   {step}
vumo   um_o      lvl   {-step}
xum    vdda 0 um_o um_fb cmid el eh gain_net

* S_gain closed (eeg high). tap and ref are not ports, so a source is tied to the
* flattened node of the instance (xgp.tap), which ngspice accepts.
vgp    gp_fb     lvl   {-step}
vgpt   xgp.tap   lvl   {step}
xgp    vdda 0 lvl gp_fb cmid eh el gain_net
vgm    gm_fb     lvl   {step}
vgmt   xgm.tap   lvl   {-step}
xgm    vdda 0 lvl gm_fb cmid eh el gain_net

*------------------------------------------------------------------------------
* On resistance of S_ref, swept over vcm
*------------------------------------------------------------------------------

vcml   cml       0     0.3

vrp    rp_cm     cml   {-step}
vrpr   xrp.ref   cml   {step}
xrp    vdda 0 cml rp_fb rp_cm eh el gain_net
vrm    rm_cm     cml   {step}
vrmr   xrm.ref   cml   {-step}
xrm    vdda 0 cml rm_fb rm_cm eh el gain_net

*------------------------------------------------------------------------------
* Off leakage into fb of S_unity (eeg high)
*------------------------------------------------------------------------------

* The tap is held at the level of fb, so that the closed S_gain carries no
* current and the divider's current flows into the tap source.
vlu1   lu1_fb    lo    0
vlu1t  xlu1.tap  lo    0
xlu1   vdda 0 lon lu1_fb cmid eh el gain_net
vlu2   lu2_fb    lo    0
vlu2t  xlu2.tap  lo    0
xlu2   vdda 0 hi lu2_fb cmid eh el gain_net
vlu3   lu3_fb    hi    0
vlu3t  xlu3.tap  hi    0
xlu3   vdda 0 hin lu3_fb cmid eh el gain_net
vlu4   lu4_fb    hi    0
vlu4t  xlu4.tap  hi    0
xlu4   vdda 0 lo lu4_fb cmid eh el gain_net

*------------------------------------------------------------------------------
* Off leakage into fb of S_gain (eeg low)
*------------------------------------------------------------------------------

* out is held at the level of fb, so that the closed S_unity carries no current
vlg1   lg1_fb    lo    0
vlg1t  xlg1.tap  lon   0
xlg1   vdda 0 lo lg1_fb cmid el eh gain_net
vlg2   lg2_fb    lo    0
vlg2t  xlg2.tap  hi    0
xlg2   vdda 0 lo lg2_fb cmid el eh gain_net
vlg3   lg3_fb    hi    0
vlg3t  xlg3.tap  hin   0
xlg3   vdda 0 hi lg3_fb cmid el eh gain_net
vlg4   lg4_fb    hi    0
vlg4t  xlg4.tap  lo    0
xlg4   vdda 0 hi lg4_fb cmid el eh gain_net

*------------------------------------------------------------------------------
* Off leakage into vcm of S_ref (eeg low)
*------------------------------------------------------------------------------

* out and the bottom of Rg at one level, so the divider carries no current. out is
* 0.2 V above vcm, or at the bottom of its range in the unity setting.
vlr1   lr1_cm    cl    0
vlr1r  xlr1.ref  clu   0
xlr1   vdda 0 clu lr1_fb lr1_cm el eh gain_net
vlr2   lr2_cm    cl    0
vlr2r  xlr2.ref  lo    0
xlr2   vdda 0 lo lr2_fb lr2_cm el eh gain_net
vlr3   lr3_cm    ch    0
vlr3r  xlr3.ref  chu   0
xlr3   vdda 0 chu lr3_fb lr3_cm el eh gain_net
vlr4   lr4_cm    ch    0
vlr4r  xlr4.ref  lo    0
xlr4   vdda 0 lo lr4_fb lr4_cm el eh gain_net

*------------------------------------------------------------------------------
* Divider ratio in the EEG setting, fb open
*------------------------------------------------------------------------------

xq1    vdda 0 clu q1_fb cl eh el gain_net
xq2    vdda 0 cld q2_fb cl eh el gain_net
xq3    vdda 0 chu q3_fb ch eh el gain_net
xq4    vdda 0 chd q4_fb ch eh el gain_net

*------------------------------------------------------------------------------
* Unit resistance (eeg low, 0.1 V across Rg and across Rf)
*------------------------------------------------------------------------------

vuo    u_o       0     0.45
vut    xu.tap    0     0.35
vur    xu.ref    0     0.25
xu     vdda 0 u_o u_fb cl el eh gain_net

*------------------------------------------------------------------------------
* Analyses
*------------------------------------------------------------------------------

.control
set num_threads=1
set noaskquit

* operating point: leakage, ratio and unit
op
if length(v(vdda)) = 1
  let s_unity_leak_lo_near_pa = i(vlu1)*1e12
  let s_unity_leak_lo_far_pa  = i(vlu2)*1e12
  let s_unity_leak_hi_near_pa = i(vlu3)*1e12
  let s_unity_leak_hi_far_pa  = i(vlu4)*1e12
  let s_gain_leak_lo_near_pa  = i(vlg1)*1e12
  let s_gain_leak_lo_far_pa   = i(vlg2)*1e12
  let s_gain_leak_hi_near_pa  = i(vlg3)*1e12
  let s_gain_leak_hi_far_pa   = i(vlg4)*1e12
  let s_ref_leak_lo_up_pa     = i(vlr1)*1e12
  let s_ref_leak_lo_bot_pa    = i(vlr2)*1e12
  let s_ref_leak_hi_up_pa     = i(vlr3)*1e12
  let s_ref_leak_hi_bot_pa    = i(vlr4)*1e12

  let leak = vector(4)
  let leak[0] = s_unity_leak_lo_near_pa
  let leak[1] = s_unity_leak_lo_far_pa
  let leak[2] = s_unity_leak_hi_near_pa
  let leak[3] = s_unity_leak_hi_far_pa
  let s_unity_leak_max_pa = vecmax(abs(leak))
  let leak[0] = s_gain_leak_lo_near_pa
  let leak[1] = s_gain_leak_lo_far_pa
  let leak[2] = s_gain_leak_hi_near_pa
  let leak[3] = s_gain_leak_hi_far_pa
  let s_gain_leak_max_pa = vecmax(abs(leak))
  let leak[0] = s_ref_leak_lo_up_pa
  let leak[1] = s_ref_leak_lo_bot_pa
  let leak[2] = s_ref_leak_hi_up_pa
  let leak[3] = s_ref_leak_hi_bot_pa
  let s_ref_leak_max_pa = vecmax(abs(leak))

  let ratio_lo_up = (v(q1_fb) - 0.25)/(0.45 - 0.25)
  let ratio_lo_dn = (v(q2_fb) - 0.25)/(0.05 - 0.25)
  let ratio_hi_up = (v(q3_fb) - 0.35)/(0.55 - 0.35)
  let ratio_hi_dn = (v(q4_fb) - 0.35)/(0.15 - 0.35)
  let ratio = vector(4)
  let ratio[0] = ratio_lo_up
  let ratio[1] = ratio_lo_dn
  let ratio[2] = ratio_hi_up
  let ratio[3] = ratio_hi_dn
  let ratio_err_max_pct = vecmax(abs(ratio/0.1 - 1))*100

  * slope and offset of fb about vcm, from the two levels of out at each vcm
  let slope_lo = (v(q1_fb) - v(q2_fb))/0.4
  let slope_hi = (v(q3_fb) - v(q4_fb))/0.4
  let slope = vector(2)
  let slope[0] = slope_lo
  let slope[1] = slope_hi
  let slope_err_max_pct = vecmax(abs(slope/0.1 - 1))*100
  let fb_offset_lo_uv = ((v(q1_fb) + v(q2_fb))/2 - 0.25)*1e6
  let fb_offset_hi_uv = ((v(q3_fb) + v(q4_fb))/2 - 0.35)*1e6

  let ru_mohm = 0.1/i(vur)/1e6
  let rf_over_ru = (0.1/(-i(vuo)))/(0.1/i(vur))

  echo "s_unity_leak_lo_near_pa = $&s_unity_leak_lo_near_pa"
  echo "s_unity_leak_lo_far_pa  = $&s_unity_leak_lo_far_pa"
  echo "s_unity_leak_hi_near_pa = $&s_unity_leak_hi_near_pa"
  echo "s_unity_leak_hi_far_pa  = $&s_unity_leak_hi_far_pa"
  echo "s_unity_leak_max_pa     = $&s_unity_leak_max_pa"
  echo "s_gain_leak_lo_near_pa  = $&s_gain_leak_lo_near_pa"
  echo "s_gain_leak_lo_far_pa   = $&s_gain_leak_lo_far_pa"
  echo "s_gain_leak_hi_near_pa  = $&s_gain_leak_hi_near_pa"
  echo "s_gain_leak_hi_far_pa   = $&s_gain_leak_hi_far_pa"
  echo "s_gain_leak_max_pa      = $&s_gain_leak_max_pa"
  echo "s_ref_leak_lo_up_pa     = $&s_ref_leak_lo_up_pa"
  echo "s_ref_leak_lo_bot_pa    = $&s_ref_leak_lo_bot_pa"
  echo "s_ref_leak_hi_up_pa     = $&s_ref_leak_hi_up_pa"
  echo "s_ref_leak_hi_bot_pa    = $&s_ref_leak_hi_bot_pa"
  echo "s_ref_leak_max_pa       = $&s_ref_leak_max_pa"
  echo "ratio_lo_up             = $&ratio_lo_up"
  echo "ratio_lo_dn             = $&ratio_lo_dn"
  echo "ratio_hi_up             = $&ratio_hi_up"
  echo "ratio_hi_dn             = $&ratio_hi_dn"
  echo "ratio_err_max_pct       = $&ratio_err_max_pct"
  echo "slope_lo                = $&slope_lo"
  echo "slope_hi                = $&slope_hi"
  echo "slope_err_max_pct       = $&slope_err_max_pct"
  echo "fb_offset_lo_uv         = $&fb_offset_lo_uv"
  echo "fb_offset_hi_uv         = $&fb_offset_hi_uv"
  echo "ru_mohm                 = $&ru_mohm"
  echo "rf_over_ru              = $&rf_over_ru"
else
  echo "analysis_failed = op"
end

* on resistance of S_unity and S_gain over the level, 5 mV steps
dc vlvl 0.1 0.6 5m
if length(v(lvl)) = 101
  let top = v(vdda)[0] - 0.1
  let inside = v(lvl) le (top + 1e-4)
  let dv_unity = (v(up_o) - v(up_fb)) - (v(um_o) - v(um_fb))
  let dv_gain  = (v(xgp.tap) - v(gp_fb)) - (v(xgm.tap) - v(gm_fb))
  let r_unity  = dv_unity/(i(vup) - i(vum))/1e6
  let r_gain   = dv_gain/(i(vgp) - i(vgm))/1e6

  let at100 = abs(v(lvl) - 0.1) lt 1e-4
  let at200 = abs(v(lvl) - 0.2) lt 1e-4
  let at300 = abs(v(lvl) - 0.3) lt 1e-4
  let at400 = abs(v(lvl) - 0.4) lt 1e-4
  let at500 = abs(v(lvl) - 0.5) lt 1e-4
  let s_unity_r100_mohm = vecmax(r_unity*at100)
  let s_unity_r200_mohm = vecmax(r_unity*at200)
  let s_unity_r300_mohm = vecmax(r_unity*at300)
  let s_unity_r400_mohm = vecmax(r_unity*at400)
  let s_unity_r500_mohm = vecmax(r_unity*at500)
  let s_gain_r100_mohm  = vecmax(r_gain*at100)
  let s_gain_r200_mohm  = vecmax(r_gain*at200)
  let s_gain_r300_mohm  = vecmax(r_gain*at300)
  let s_gain_r400_mohm  = vecmax(r_gain*at400)
  let s_gain_r500_mohm  = vecmax(r_gain*at500)
  let at = abs(v(lvl) - top) lt 1e-4
  let s_unity_rtop_mohm = vecmax(r_unity*at)
  let s_gain_rtop_mohm  = vecmax(r_gain*at)
  let s_unity_max_mohm  = vecmax(r_unity*inside)
  let s_gain_max_mohm   = vecmax(r_gain*inside)
  let s_unity_max_at_v  = vecmax(v(lvl)*(r_unity*inside eq s_unity_max_mohm))
  let s_gain_max_at_v   = vecmax(v(lvl)*(r_gain*inside eq s_gain_max_mohm))

  echo "s_unity_r100_mohm = $&s_unity_r100_mohm"
  echo "s_unity_r200_mohm = $&s_unity_r200_mohm"
  echo "s_unity_r300_mohm = $&s_unity_r300_mohm"
  echo "s_unity_r400_mohm = $&s_unity_r400_mohm"
  echo "s_unity_r500_mohm = $&s_unity_r500_mohm"
  echo "s_unity_rtop_mohm = $&s_unity_rtop_mohm"
  echo "s_unity_max_mohm  = $&s_unity_max_mohm"
  echo "s_unity_max_at_v  = $&s_unity_max_at_v"
  echo "s_gain_r100_mohm  = $&s_gain_r100_mohm"
  echo "s_gain_r200_mohm  = $&s_gain_r200_mohm"
  echo "s_gain_r300_mohm  = $&s_gain_r300_mohm"
  echo "s_gain_r400_mohm  = $&s_gain_r400_mohm"
  echo "s_gain_r500_mohm  = $&s_gain_r500_mohm"
  echo "s_gain_rtop_mohm  = $&s_gain_rtop_mohm"
  echo "s_gain_max_mohm   = $&s_gain_max_mohm"
  echo "s_gain_max_at_v   = $&s_gain_max_at_v"
else
  echo "analysis_failed = level_sweep"
end

* on resistance of S_ref over vcm
dc vcml 0.25 0.35 0.05
if length(v(cml)) = 3
  let dv_ref = (v(xrp.ref) - v(rp_cm)) - (v(xrm.ref) - v(rm_cm))
  let r_ref  = dv_ref/(i(vrp) - i(vrm))/1e3
  let ru_kohm = 0.1/i(vur)[0]/1e3
  let s_ref_r250_kohm = r_ref[0]
  let s_ref_r300_kohm = r_ref[1]
  let s_ref_r350_kohm = r_ref[2]
  let s_ref_max_kohm  = vecmax(r_ref)
  let s_ref_max_pct_of_ru = s_ref_max_kohm/ru_kohm*100
  echo "s_ref_r250_kohm   = $&s_ref_r250_kohm"
  echo "s_ref_r300_kohm   = $&s_ref_r300_kohm"
  echo "s_ref_r350_kohm   = $&s_ref_r350_kohm"
  echo "s_ref_max_kohm    = $&s_ref_max_kohm"
  echo "s_ref_max_pct_of_ru = $&s_ref_max_pct_of_ru"
else
  echo "analysis_failed = vcm_sweep"
end
.endc

.end
