*------------------------------------------------------------------------------
* level_down.spice  down-level shifter from the 1.2 V domain
*------------------------------------------------------------------------------

.subckt level_down vdda vssa in out outb

* input inverter, gate swings to vddd
* The PMOS gate rises 0.5 to 0.7 V above vdda, so it is held far beyond off.
xmp1  outb in   vdda vdda sg13_lv_pmos w=0.5u l=0.5u   $ strong at VSG = vdda, ss_cold
* A single sg13_lv NMOS leaks 0.8 nA or more at ff_hot whatever its size, so
* each pull-down is a stack of four (0.3 nA off at ff_hot). Gate tunnelling
* grows with area, about 0.15 nA/um2 at vdda and 3 nA/um2 at 1.32 V at ff_hot,
* which caps the stack at 4.8 um2.
xmn1a outb in   n1a  vssa sg13_lv_nmos w=0.3u l=4u     $ four-stack
xmn1b n1a  in   n1b  vssa sg13_lv_nmos w=0.3u l=4u     $ four-stack
xmn1c n1b  in   n1c  vssa sg13_lv_nmos w=0.3u l=4u     $ four-stack
xmn1d n1c  in   vssa vssa sg13_lv_nmos w=0.3u l=4u     $ four-stack

* output inverter on vdda
xmp2  out  outb vdda vdda sg13_lv_pmos w=0.5u l=0.5u   $ edge of a few us into 0.5 pF
xmn2a out  outb n2a  vssa sg13_lv_nmos w=0.3u l=4u     $ four-stack
xmn2b n2a  outb n2b  vssa sg13_lv_nmos w=0.3u l=4u     $ four-stack
xmn2c n2b  outb n2c  vssa sg13_lv_nmos w=0.3u l=4u     $ four-stack
xmn2d n2c  outb vssa vssa sg13_lv_nmos w=0.3u l=4u     $ four-stack

* wiring
xcw_outb outb vssa cparasitic c=3f
xcw_n1a  n1a  vssa cparasitic c=1f
xcw_n2a  n2a  vssa cparasitic c=1f

.ends level_down
