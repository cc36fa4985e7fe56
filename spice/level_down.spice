*------------------------------------------------------------------------------
* level_down.spice  down-level shifter from the 1.2 V domain
*------------------------------------------------------------------------------

.subckt level_down vdda vssa in out outb

* input inverter, gate swings to vddd
* The PMOS gate rises 0.5 to 0.7 V above vdda, so it is held far beyond off.
* The pull-down is sg13_hv, which passes 0.1 pA at VGS = 0 and does not tunnel
* from the 1.2 V input, where an sg13_lv stack leaked 0.3 nA at ff_hot. It holds
* en_ab, whose start-up caps reach four bias lines, against the fall of init, which
* at W/L 0.3 let en_ab dip 3.7 mV at ss_cold.
xmp1  outb in   vdda vdda sg13_lv_pmos w=0.5u l=0.5u   $ strong at VSG = vdda, ss_cold
xmn1  outb in   vssa vssa sg13_hv_nmos w=2.4u l=0.5u   $ W/L 4.8, en_ab dips 1.6 mV

* output inverter on vdda
* In power-down the pull-down's gate sits at vdda, where the 4.8 um2 of a
* four-stack tunnelled 0.7 nA at ff_hot, so it is one short device. An sg13_hv
* device passed only 3 nA at ss_cold from that gate, too little for the 2.5 pF
* of coarse-start caps on en_a.
xmp2  out  outb vdda vdda sg13_lv_pmos w=0.5u l=0.5u   $ edge near 1 us into 2.5 pF, ss_cold
xmn2  out  outb vssa vssa sg13_lv_nmos w=0.3u l=4u     $ 1.2 um2; leaks 1.5 nA at ff_hot while en is high

.ends level_down
