*------------------------------------------------------------------------------
* classab_out.spice  class-AB push-pull output with quasi-floating PMOS gate
*------------------------------------------------------------------------------

.subckt classab_out vdda vssa x out vqp vqn vqr en en_ab init init_ab vqg

*------------------------------------------------------------------------------
* Output pair
*------------------------------------------------------------------------------

* IC near 2.5 at 36 nA puts x about 10 UT above vssa at tt; L/W 50 also keeps it off in power-down
XMNO   out  x       vssa vssa sg13_lv_nmos w=0.2u l=10u  ng=1
* eight units of the replica's 0.5u/0.5u in weak inversion. Doubling the units of MPO and of its
* replica halves the variance of the quiescent current from their mismatch, and 2 um2 of gate
* holds the tunnelling current near 0.4 pA.
XMPO   out  gp      vdda vdda sg13_lv_pmos w=4u   l=0.5u ng=8

*------------------------------------------------------------------------------
* Compensation and coupling
*------------------------------------------------------------------------------

* 2.25 pF Miller capacitor, bottom plate on zc. It puts the GBW near 8.6 kHz at tt, so
* that the slow process at 70 C, 0.55 V and 4 nA still gives 5 kHz.
XCC    x    zc      cap_cmim w=38.7u l=38.7u
* Nulling resistor from zc to out, 1.5 MOhm at tt as 14 rhigh units of 107 kOhm. It moves
* the zero of Cc from the right half-plane into the left, where it takes back most of the
* lag of the recycling mirrors, so the phase margin at tt rises from 60 to 68 deg. Over bcs
* at 70 C and wcs at 0 C it spans 1.0 to 2.0 MOhm, and stays above 1 / gm of the output.
XRZ01  zc   rz1  vssa rhigh w=0.5u l=33u
XRZ02  rz1  rz2  vssa rhigh w=0.5u l=33u
XRZ03  rz2  rz3  vssa rhigh w=0.5u l=33u
XRZ04  rz3  rz4  vssa rhigh w=0.5u l=33u
XRZ05  rz4  rz5  vssa rhigh w=0.5u l=33u
XRZ06  rz5  rz6  vssa rhigh w=0.5u l=33u
XRZ07  rz6  rz7  vssa rhigh w=0.5u l=33u
XRZ08  rz7  rz8  vssa rhigh w=0.5u l=33u
XRZ09  rz8  rz9  vssa rhigh w=0.5u l=33u
XRZ10  rz9  rz10 vssa rhigh w=0.5u l=33u
XRZ11  rz10 rz11 vssa rhigh w=0.5u l=33u
XRZ12  rz11 rz12 vssa rhigh w=0.5u l=33u
XRZ13  rz12 rz13 vssa rhigh w=0.5u l=33u
XRZ14  rz13 out  vssa rhigh w=0.5u l=33u
* 0.6 pF, 0.95 of the gp node, and large enough to keep the gp corner below GBW/10 at ff_hot
XCQ    gp   x       cap_cmim w=20u   l=20u

*------------------------------------------------------------------------------
* Pseudo-resistor from vqp to gp
*------------------------------------------------------------------------------

* Gate on vqr, a replica VSG below vqp, so the device runs at 1/80 of the replica's density.
* The replica leaves saturation at ff_hot, where its VSG is small, so the conductance is
* four times higher there than at ss_cold. The size keeps the corner with Cq below GBW / 10
* at ff_hot.
XMR    gp   vqr     vqp  vqp  sg13_lv_pmos w=0.5u l=1u   ng=1

*------------------------------------------------------------------------------
* Reset of gp onto vqg
*------------------------------------------------------------------------------

* Transmission gate closed in init. vqg is the vqp level, with the boost that gp needs
* during init, and is tied to vqp otherwise. A second PMOS leg on the 1.2 V en also closes
* it in power-down, when vqg is at vdda, and is held 0.6 V beyond off in operation. The NMOS leg
* is sg13_hv, which neither leaks at VGS = 0 nor tunnels from init. It is off while gp
* starts near vdda, so the PMOS leg on init_ab pulls gp down first.
XMGN   gp   init    vqg  vssa sg13_hv_nmos w=0.3u l=0.5u ng=1 $ minimum diffusion on gp
XMGP   gp   init_ab vqg  vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 $ same
XMGE   gp   en      vqg  vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 $ same

*------------------------------------------------------------------------------
* Reset of x onto vqn
*------------------------------------------------------------------------------

* sg13_hv, 0.1 pA off at ff_hot against the nS of x, and 0.15 um2 of thick gate kicks x by
* about 0.1 mV when init falls
XMXI   x    init    vqn  vssa sg13_hv_nmos w=0.3u l=0.5u ng=1 $ 0.4 MOhm with x at 0.33 V, ss_cold
* sg13_hv on the vdda-level en_ab, several MOhm at ss_cold, which holds x at vqn in
* power-down without the gate tunnelling of an sg13_lv device
XMXE   x    en_ab   vqn  vssa sg13_hv_nmos w=0.3u l=0.5u ng=1

*------------------------------------------------------------------------------
* Mid-rail divider and precharge of out
*------------------------------------------------------------------------------

XMDS   top  init_ab vdda vdda sg13_lv_pmos w=4u   l=0.5u ng=1 $ off at VSG = 0 in operation, so kept narrow
* Identical diodes, each in its own well. W/L 24 gives 7.5 pF a time constant near 10 us at
* ss_cold, and the same diodes then draw about 4 uA at ff_hot, during init only.
XMDH   mid  mid     top  top  sg13_lv_pmos w=12u  l=0.5u ng=4
XMDL   bot  bot     mid  mid  sg13_lv_pmos w=12u  l=0.5u ng=4
* The junction of each well to the substrate, about 21 fF, is not in the netlist. The
* sign-off takes no ddnwpsub inside a listed cell, its LVS refuses an ideal capacitor in
* its place, and the extraction carries no well junction. Both nodes move only in init.
* sg13_hv on init, 0.1 pA off in operation
XMDN   bot  init    vssa vssa sg13_hv_nmos w=4u   l=0.5u ng=1 $ about 2 kOhm, 8 mV at 4 uA, ff_hot
XMPC   out  init    mid  vssa sg13_hv_nmos w=1u   l=0.5u ng=1 $ 0.1 MOhm with mid at 0.3 V, ss_cold
* Outside init the divider carries no current, so its nodes are held at vdda. Left
* alone they were set by leakage, and the operating point hung on them.
XMCT   top  init    vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 $ small gate, held 0.5 V beyond off in init
XMCM   mid  init    vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 $ same
XMCB   bot  init    vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 $ same

.ends classab_out
