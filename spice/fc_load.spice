*------------------------------------------------------------------------------
* fc_load.spice  folded-cascode summing load with output x
*------------------------------------------------------------------------------
* The mirror input is on the sn branch and x on the sp branch, so x falls when
* inp rises (bd_input states the polarity). Each branch carries about 8 nA.
*------------------------------------------------------------------------------
.subckt fc_load vdda vssa sp sn vbnc vbpc x en init

* nmos cascodes
xmnc1 x    vbnc sp   vssa sg13_lv_nmos w=20u l=4u   ng=2 $ 1/37 of the vbnc replica density, sp near 4.3 UT
xmnc2 y    vbnc sn   vssa sg13_lv_nmos w=20u l=4u   ng=2 $ matches the sp cascode

* pmos cascodes
xmpc1 x    vbpc xm   vdda sg13_lv_pmos w=20u l=1.5u ng=4 $ 1/125 of the vbpc replica density, mirror VSD near 4.6 UT
xmpc2 y    vbpc ym   vdda sg13_lv_pmos w=20u l=1.5u ng=4 $ matches the x cascode

* pmos mirror, gates from the cascode drain y
xmpm1 xm   y    vdda vdda sg13_lv_pmos w=20u l=10u  ng=1 $ 200 um2, half the flicker of 100 um2 at the input
xmpm2 ym   y    vdda vdda sg13_lv_pmos w=20u l=10u  ng=1 $ matches the output device

* summing nodes tied while init is high
* The tie balances the two cascode branches, so the stage drives no current into the
* reset switch of x whatever the input difference, and the vqn line is not dragged.
* It is sg13_hv on the 1.2 V init, which leaks 0.1 pA where an sg13_lv device leaked
* 2 nA at ff_hot in power-down.
xmtie sp   init sn   vssa sg13_hv_nmos w=0.3u l=0.5u ng=1 $ tens of kOhm at 0.1 V

* mirror gates pulled to vdda in power-down
* Without it the off cascodes leave y low, and the PMOS cascodes of W/L 13 and NMOS cascodes
* of W/L 5 leak 3.5 nA at ff_hot. The 1.2 V en holds it 0.6 V beyond off in operation.
xmpd  y    en   vdda vdda sg13_lv_pmos w=0.3u l=1u   ng=1

.ends fc_load
