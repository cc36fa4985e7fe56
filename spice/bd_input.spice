*------------------------------------------------------------------------------
* bd_input.spice  bulk-driven current-recycling input stage
*------------------------------------------------------------------------------
* Sized from Gm = (3K + 2) gmb1, with gmb1 the bulk transconductance of MP1 at
* 2.4 nA and K the gain of each recycling mirror. MP1 and MP3 of one side feed
* their diode, whose copy sinks from the opposite summing node (3K gmb1), and
* MP5/MP6 inject into their own node (2 gmb1). This is the product of equation
* (3) with the summation factor of equations (4) and (5) in "A 0.4v-6nw,
* Ultra-Low-Power, Bulk-Driven Current Recycling OTA" (sections 2.3, 2.4, 3.4
* and 3.5), with beta1 = 3, one simple mirror for beta_m1 beta_m2 = K, and
* beta2 = 1 because sp and sn are the sources of the cascodes in fc_load.
* With gmb1 = 15.2 nS (eta = 0.21) and K = 2.42, Gm = 9.3 gmb1 = 141 nS at tt.
*
* Polarity: inp is on the MP1/MP3/MP5 wells and MP5 injects into sp. A rise of
* inp cuts the current of its own side, so the sink on sp grows and MP5's share
* falls, and the sp branch of fc_load pulls x down. The stage into x is
* inverting in (inp - inn).
*------------------------------------------------------------------------------
.subckt bd_input vdda vssa inp inn vbp vbg sp sn

* tail source
xmt   cs   vbp  vdda vdda sg13_lv_pmos w=9.6u l=10u ng=4 $ 4.8 vbp units, 24 nA, for 3 uV/rtHz at ff_hot

* input devices, inp side
xmp1  dp   vbg  cs   inp  sg13_lv_pmos w=10u l=10u ng=2 $ unit as two halves, 100 um2 for 2.2 mV/sqrt(2) per pair
xmp3  dp   vbg  cs   inp  sg13_lv_pmos w=20u l=10u ng=2 $ two units
xmp5  sp   vbg  cs   inp  sg13_lv_pmos w=20u l=10u ng=2 $ two units, injection

* input devices, inn side
xmp2  dn   vbg  cs   inn  sg13_lv_pmos w=10u l=10u ng=2 $ matches MP1
xmp4  dn   vbg  cs   inn  sg13_lv_pmos w=20u l=10u ng=2 $ matches MP3
xmp6  sn   vbg  cs   inn  sg13_lv_pmos w=20u l=10u ng=2 $ matches MP5

* Each mirror is five devices in series (L = 50 um). The diode must stay near
* 4 UT at ff_hot, where this low-threshold NMOS passes nanoamps per square at
* VGS = 0, and the stack keeps 60 um2 and 150 um2 of gate for matching while
* the mirror pole stays near 25 kHz.

* recycling diode, inp side
xnd1a dp   dp   nd11 vssa sg13_lv_nmos w=1.2u l=10u ng=2 $ 2 fingers of 0.6u, 4.5 nA
xnd1b nd11 dp   nd12 vssa sg13_lv_nmos w=1.2u l=10u ng=2 $ stack
xnd1c nd12 dp   nd13 vssa sg13_lv_nmos w=1.2u l=10u ng=2 $ stack
xnd1d nd13 dp   nd14 vssa sg13_lv_nmos w=1.2u l=10u ng=2 $ stack
xnd1e nd14 dp   vssa vssa sg13_lv_nmos w=1.2u l=10u ng=2 $ stack

* recycling output K = 5/2 into sn
xno1a sn   dp   no11 vssa sg13_lv_nmos w=3u   l=10u ng=5 $ 5 fingers of 0.6u
xno1b no11 dp   no12 vssa sg13_lv_nmos w=3u   l=10u ng=5 $ stack
xno1c no12 dp   no13 vssa sg13_lv_nmos w=3u   l=10u ng=5 $ stack
xno1d no13 dp   no14 vssa sg13_lv_nmos w=3u   l=10u ng=5 $ stack
xno1e no14 dp   vssa vssa sg13_lv_nmos w=3u   l=10u ng=5 $ stack

* recycling diode, inn side
xnd2a dn   dn   nd21 vssa sg13_lv_nmos w=1.2u l=10u ng=2 $ matches the inp diode
xnd2b nd21 dn   nd22 vssa sg13_lv_nmos w=1.2u l=10u ng=2 $ stack
xnd2c nd22 dn   nd23 vssa sg13_lv_nmos w=1.2u l=10u ng=2 $ stack
xnd2d nd23 dn   nd24 vssa sg13_lv_nmos w=1.2u l=10u ng=2 $ stack
xnd2e nd24 dn   vssa vssa sg13_lv_nmos w=1.2u l=10u ng=2 $ stack

* recycling output K = 5/2 into sp
xno2a sp   dn   no21 vssa sg13_lv_nmos w=3u   l=10u ng=5 $ matches the sn output
xno2b no21 dn   no22 vssa sg13_lv_nmos w=3u   l=10u ng=5 $ stack
xno2c no22 dn   no23 vssa sg13_lv_nmos w=3u   l=10u ng=5 $ stack
xno2d no23 dn   no24 vssa sg13_lv_nmos w=3u   l=10u ng=5 $ stack
xno2e no24 dn   vssa vssa sg13_lv_nmos w=3u   l=10u ng=5 $ stack

.ends bd_input
