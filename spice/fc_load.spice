*------------------------------------------------------------------------------
* fc_load.spice  folded-cascode summing load with output x
*------------------------------------------------------------------------------
* The mirror input is on the sn branch and x on the sp branch, so x falls when
* inp rises (bd_input states the polarity). Each branch carries about 8 nA.
*------------------------------------------------------------------------------
.subckt fc_load vdda vssa sp sn vbnc vbpc x

* nmos cascodes
xmnc1 x    vbnc sp   vssa sg13_lv_nmos w=20u l=4u   ng=2 $ 1/37 of the vbnc replica density, sp near 4.3 UT
xmnc2 y    vbnc sn   vssa sg13_lv_nmos w=20u l=4u   ng=2 $ matches the sp cascode

* pmos cascodes
xmpc1 x    vbpc xm   vdda sg13_lv_pmos w=20u l=1.5u ng=4 $ 1/125 of the vbpc replica density, mirror VSD near 4.6 UT
xmpc2 y    vbpc ym   vdda sg13_lv_pmos w=20u l=1.5u ng=4 $ matches the x cascode

* pmos mirror, gates from the cascode drain y
xmpm1 xm   y    vdda vdda sg13_lv_pmos w=10u l=10u  ng=1 $ 100 um2, its mismatch is compared with Gm
xmpm2 ym   y    vdda vdda sg13_lv_pmos w=10u l=10u  ng=1 $ matches the output device

* wire loads
xc1   y    vssa cparasitic c=5f $ mirror gate bus
xc2   xm   vssa cparasitic c=3f $ short internal link
xc3   ym   vssa cparasitic c=3f $ short internal link
xc4   x    vssa cparasitic c=5f $ route to classab_out

.ends fc_load
