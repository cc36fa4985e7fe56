*------------------------------------------------------------------------------
* level_down.spice  down-level shifter from the 1.2 V domain
*------------------------------------------------------------------------------

.subckt level_down vdda vssa in out outb

* input inverter, gate swings to vddd
* The PMOS gate rises 0.5 to 0.7 V above vdda, so it is held far beyond off.
* The pull-down is sg13_hv, which passes 0.1 pA at VGS = 0 and does not tunnel
* from the 1.2 V input, where an sg13_lv stack leaked 0.3 nA at ff_hot.
xmp1  outb in   vdda vdda sg13_lv_pmos w=0.5u l=0.5u   $ strong at VSG = vdda, ss_cold
xmn1  outb in   vssa vssa sg13_hv_nmos w=0.3u l=1u     $ edge of 30 ns at ss_cold

* output inverter on vdda
* The pull-down is sg13_hv as well, because in power-down its gate sits at vdda
* and the 4.8 um2 of an sg13_lv stack tunnelled 0.7 nA at ff_hot. At VGS = vdda
* it is near 1 MOhm at ss_cold, which holds out low and drains the coarse-start
* caps of bias_mirror within a few us when en falls.
xmp2  out  outb vdda vdda sg13_lv_pmos w=0.5u l=0.5u   $ edge near 1 us into 2.5 pF, ss_cold
xmn2  out  outb vssa vssa sg13_hv_nmos w=1u   l=0.5u

* wiring
xcw_outb outb vssa cparasitic c=3f

.ends level_down
