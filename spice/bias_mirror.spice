*------------------------------------------------------------------------------
* bias_mirror.spice  bias lines from iref, power-down clamps, init boost
*------------------------------------------------------------------------------

.subckt bias_mirror vdda vssa iref en en_a en_ab init init_a vbp vbg vbnc vbpc vqp vqn vqr

*------------------------------------------------------------------------------
* Reference input
*------------------------------------------------------------------------------
* The pin is the drain of the input unit and its gate joins it through a switch.
* In power-down the switch opens and the clamp lifts vbp, so the input unit
* itself blocks the iref path. A series switch in the iref path would need a
* 1.2 V gate, and its gate tunnelling (0.1 to 0.4 nA/um2) would subtract from iref.
xmref  iref vbp  vdda vdda sg13_lv_pmos w=2u l=10u      $ vbp current unit
xsda   iref en_a sda1 vssa sg13_lv_nmos w=0.3u l=10u    $ gate charge only, three-stack
xsdb   sda1 en_a sda2 vssa sg13_lv_nmos w=0.3u l=10u    $ three-stack
xsdc   sda2 en_a vbp  vssa sg13_lv_nmos w=0.3u l=10u    $ three-stack

*------------------------------------------------------------------------------
* Branch sources from vbp
*------------------------------------------------------------------------------
xsg    csr  vbp  vdda vdda sg13_lv_pmos w=1.6u l=10u    $ 4 nA, two input units at their 2 nA
xsnc   vbnc vbp  vdda vdda sg13_lv_pmos w=1.2u l=10u    $ 3 nA
xsqn   vqn  vbp  vdda vdda sg13_lv_pmos w=1.2u l=10u    $ 3 nA
* A 0.4u source runs 22 % high from its narrow width, so the 1 nA source is
* three 3 nA sources in series.
xsbna  sbn1 vbp  vdda vdda sg13_lv_pmos w=1.2u l=10u    $ 1 nA, stack of three
xsbnb  sbn2 vbp  sbn1 vdda sg13_lv_pmos w=1.2u l=10u    $ stack
xsbnc  vbn  vbp  sbn2 vdda sg13_lv_pmos w=1.2u l=10u    $ stack

*------------------------------------------------------------------------------
* NMOS reference vbn
*------------------------------------------------------------------------------
* 200 squares keep the diode near 4 UT at ff_hot with 1.2 nA.
xrbna  vbn  vbn  rbn1 vssa sg13_lv_nmos w=0.15u l=10u   $ 1 nA diode, stack of three
xrbnb  rbn1 vbn  rbn2 vssa sg13_lv_nmos w=0.15u l=10u   $ stack
xrbnc  rbn2 vbn  vssa vssa sg13_lv_nmos w=0.15u l=10u   $ stack

*------------------------------------------------------------------------------
* vbg replica: input unit pair over the recycling chain
*------------------------------------------------------------------------------
xrgp   vbg  vbg  csr  csr  sg13_lv_pmos w=20u l=10u ng=2 $ two input units, own well
xrga   vbg  vbg  rg1  vssa sg13_lv_nmos w=2.4u l=10u ng=4 $ chain
xrgb   rg1  vbg  rg2  vssa sg13_lv_nmos w=2.4u l=10u ng=4 $ chain
xrgc   rg2  vbg  rg3  vssa sg13_lv_nmos w=2.4u l=10u ng=4 $ chain
xrgd   rg3  vbg  rg4  vssa sg13_lv_nmos w=2.4u l=10u ng=4 $ chain
xrge   rg4  vbg  gbot vssa sg13_lv_nmos w=2.4u l=10u ng=4 $ chain
* The clamp lifts vbg to vdda in power-down, which turns the chains fully on,
* so their common foot is opened. With the foot closed, 600 um2 of chain gate
* at vdda over a grounded channel would tunnel 6 nA. The drop at 15 nA is 1 mV.
xgfa   gbot en_a gf1  vssa sg13_lv_nmos w=0.6u l=2u     $ four-stack
xgfb   gf1  en_a gf2  vssa sg13_lv_nmos w=0.6u l=2u     $ four-stack
xgfc   gf2  en_a gf3  vssa sg13_lv_nmos w=0.6u l=2u     $ four-stack
xgfd   gf3  en_a vssa vssa sg13_lv_nmos w=0.6u l=2u     $ four-stack

*------------------------------------------------------------------------------
* vbnc and vqn replicas
*------------------------------------------------------------------------------
xrnc   vbnc vbnc vssa vssa sg13_lv_nmos w=0.5u l=10u    $ cascode replica
xrqn01 vqn  vqn  rq1  vssa sg13_lv_nmos w=0.2u l=10u    $ MNO replica, 12 in series
xrqn02 rq1  vqn  rq2  vssa sg13_lv_nmos w=0.2u l=10u         $ stack
xrqn03 rq2  vqn  rq3  vssa sg13_lv_nmos w=0.2u l=10u         $ stack
xrqn04 rq3  vqn  rq4  vssa sg13_lv_nmos w=0.2u l=10u         $ stack
xrqn05 rq4  vqn  rq5  vssa sg13_lv_nmos w=0.2u l=10u         $ stack
xrqn06 rq5  vqn  rq6  vssa sg13_lv_nmos w=0.2u l=10u         $ stack
xrqn07 rq6  vqn  rq7  vssa sg13_lv_nmos w=0.2u l=10u         $ stack
xrqn08 rq7  vqn  rq8  vssa sg13_lv_nmos w=0.2u l=10u         $ stack
xrqn09 rq8  vqn  rq9  vssa sg13_lv_nmos w=0.2u l=10u         $ stack
xrqn10 rq9  vqn  rq10 vssa sg13_lv_nmos w=0.2u l=10u         $ stack
xrqn11 rq10 vqn  rq11 vssa sg13_lv_nmos w=0.2u l=10u         $ stack
xrqn12 rq11 vqn  vssa vssa sg13_lv_nmos w=0.2u l=10u         $ stack

*------------------------------------------------------------------------------
* vbpc and vqp replicas with their sinks
*------------------------------------------------------------------------------
xrpc   vbpc vbpc vdda vdda sg13_lv_pmos w=0.4u l=10u    $ cascode replica
xrqpa  rp1  vqp  vdda vdda sg13_lv_pmos w=0.5u l=0.5u   $ MPO replica, 3 in series
xrqpb  rp2  vqp  rp1  vdda sg13_lv_pmos w=0.5u l=0.5u        $ stack
xrqpc  vqp  vqp  rp2  vdda sg13_lv_pmos w=0.5u l=0.5u        $ stack

xkpca  vbpc vbn  kpc1 vssa sg13_lv_nmos w=0.45u l=10u ng=3 $ 3 nA, three vbn units
xkpcb  kpc1 vbn  kpc2 vssa sg13_lv_nmos w=0.45u l=10u ng=3   $ stack
xkpcc  kpc2 vbn  vssa vssa sg13_lv_nmos w=0.45u l=10u ng=3   $ stack
xkqpa  vqp  vbn  kqp1 vssa sg13_lv_nmos w=0.3u l=10u ng=2 $ 2 nA, with 1 nA more through xrqr
xkqpb  kqp1 vbn  kqp2 vssa sg13_lv_nmos w=0.3u l=10u ng=2    $ stack
xkqpc  kqp2 vbn  vssa vssa sg13_lv_nmos w=0.3u l=10u ng=2    $ stack

* Pseudo-resistor gate bias. A wide PMOS diode from vqp sets vqr one VSG below it, and the
* pseudo-resistor in classab_out runs at a fixed fraction of its density, so its conductance
* follows iref instead of leakage. vqp is near 0.23 V at ss_cold, so the 1 nA sink under vqr
* has little headroom there. It is kept apart from the vqp sink, because in triode it would
* otherwise move vqp and with it the class-AB current.
xrqr   vqr  vqr  vqp  vqp  sg13_lv_pmos w=40u l=1u ng=8   $ W/L 40, low VSG at 1 nA
xkqra  vqr  vbn  kqr1 vssa sg13_lv_nmos w=0.15u l=10u     $ 1 nA, one vbn unit
xkqrb  kqr1 vbn  kqr2 vssa sg13_lv_nmos w=0.15u l=10u     $ stack
xkqrc  kqr2 vbn  vssa vssa sg13_lv_nmos w=0.15u l=10u     $ stack

*------------------------------------------------------------------------------
* Power-down clamps
*------------------------------------------------------------------------------
* PMOS clamps take the 1.2 V en, so they are 0.6 V beyond off in operation.
xcbp   vbp  en   vdda vdda sg13_lv_pmos w=0.3u l=0.5u        $ small gate, fully on at VSG = vdda
xcbg   vbg  en   vdda vdda sg13_lv_pmos w=0.3u l=0.5u        $ small gate, fully on at VSG = vdda
xcbpc  vbpc en   vdda vdda sg13_lv_pmos w=0.3u l=0.5u        $ small gate, fully on at VSG = vdda
xcqp   vqp  en   vdda vdda sg13_lv_pmos w=0.3u l=0.5u        $ small gate, fully on at VSG = vdda
xcqr   vqr  en   vdda vdda sg13_lv_pmos w=0.3u l=0.5u        $ small gate, fully on at VSG = vdda
* NMOS clamps return to en_a, which is at vdda in operation. The line is then
* the source and the gate sits below it, which cuts the leakage at ff_hot from
* nanoamps to tens of picoamps. In power-down en_a is low and the clamp pulls
* the line to vssa.
xcnca  vbnc en_ab ccn1 vssa sg13_lv_nmos w=0.15u l=1u   $ small gate, on in power-down
xcncb  ccn1 en_ab en_a vssa sg13_lv_nmos w=0.15u l=1u        $ stack
xcqna  vqn  en_ab ccq1 vssa sg13_lv_nmos w=0.15u l=1u        $ small gate, on in power-down
xcqnb  ccq1 en_ab en_a vssa sg13_lv_nmos w=0.15u l=1u        $ stack
xcbna  vbn  en_ab ccb1 vssa sg13_lv_nmos w=0.15u l=1u        $ small gate, on in power-down
xcbnb  ccb1 en_ab en_a vssa sg13_lv_nmos w=0.15u l=1u        $ stack

*------------------------------------------------------------------------------
* Init boost: four more units on every branch and replica
*------------------------------------------------------------------------------
* gate line of the boost sources
xbpsw  vbp  init vbpi vssa sg13_lv_nmos w=0.15u l=0.5u  $ off with VGS = -vbp
xbpup  vbpi init vdda vdda sg13_lv_pmos w=0.3u l=0.5u        $ lifts the boost gate line outside init

* boost sources
xbsg   csrb vbpi vdda vdda sg13_lv_pmos w=4.8u l=10u ng=4 $ 4 x 3 nA
xbsnc  vbnc vbpi vdda vdda sg13_lv_pmos w=4.8u l=10u ng=4    $ 4 x 3 nA
xbsqn  vqn  vbpi vdda vdda sg13_lv_pmos w=4.8u l=10u ng=4    $ 4 x 3 nA
xbsbna bsb1 vbpi vdda vdda sg13_lv_pmos w=4.8u l=10u ng=4 $ 4 x 1 nA, stack of three
xbsbnb bsb2 vbpi bsb1 vdda sg13_lv_pmos w=4.8u l=10u ng=4    $ stack
xbsbnc vbn  vbpi bsb2 vdda sg13_lv_pmos w=4.8u l=10u ng=4    $ stack

* vbg copy
* The copy pair has its own well node csrb, which floats down to vbg and
* stops once the boost sources are off, so it needs no switch.
xbgp   vbg  vbg  csrb csrb sg13_lv_pmos w=80u l=10u ng=8     $ four copies of the pair
xbga   dbg  vbg  bg1  vssa sg13_lv_nmos w=9.6u l=10u ng=16   $ four copies of the chain
xbgb   bg1  vbg  bg2  vssa sg13_lv_nmos w=9.6u l=10u ng=16   $ stack
xbgc   bg2  vbg  bg3  vssa sg13_lv_nmos w=9.6u l=10u ng=16   $ stack
xbgd   bg3  vbg  bg4  vssa sg13_lv_nmos w=9.6u l=10u ng=16   $ stack
xbge   bg4  vbg  gbot vssa sg13_lv_nmos w=9.6u l=10u ng=16   $ stack

* NMOS copies, gate on the line and drain switched
xbnc   dbnc vbnc vssa vssa sg13_lv_nmos w=2u l=10u ng=4      $ four cascode replicas
xbqn01 dbqn vqn  bq1  vssa sg13_lv_nmos w=0.8u l=10u ng=4    $ four MNO replicas, 12 in series
xbqn02 bq1  vqn  bq2  vssa sg13_lv_nmos w=0.8u l=10u ng=4    $ stack
xbqn03 bq2  vqn  bq3  vssa sg13_lv_nmos w=0.8u l=10u ng=4    $ stack
xbqn04 bq3  vqn  bq4  vssa sg13_lv_nmos w=0.8u l=10u ng=4    $ stack
xbqn05 bq4  vqn  bq5  vssa sg13_lv_nmos w=0.8u l=10u ng=4    $ stack
xbqn06 bq5  vqn  bq6  vssa sg13_lv_nmos w=0.8u l=10u ng=4    $ stack
xbqn07 bq6  vqn  bq7  vssa sg13_lv_nmos w=0.8u l=10u ng=4    $ stack
xbqn08 bq7  vqn  bq8  vssa sg13_lv_nmos w=0.8u l=10u ng=4    $ stack
xbqn09 bq8  vqn  bq9  vssa sg13_lv_nmos w=0.8u l=10u ng=4    $ stack
xbqn10 bq9  vqn  bq10 vssa sg13_lv_nmos w=0.8u l=10u ng=4    $ stack
xbqn11 bq10 vqn  bq11 vssa sg13_lv_nmos w=0.8u l=10u ng=4    $ stack
xbqn12 bq11 vqn  vssa vssa sg13_lv_nmos w=0.8u l=10u ng=4    $ stack
xbbna  dbbn vbn  bb1  vssa sg13_lv_nmos w=0.6u l=10u ng=4    $ four vbn diodes
xbbnb  bb1  vbn  bb2  vssa sg13_lv_nmos w=0.6u l=10u ng=4    $ stack
xbbnc  bb2  vbn  vssa vssa sg13_lv_nmos w=0.6u l=10u ng=4    $ stack
xbkpca dbkpc vbn bk1  vssa sg13_lv_nmos w=1.8u l=10u ng=12 $ boost sink, vbpc
xbkpcb bk1  vbn  bk2  vssa sg13_lv_nmos w=1.8u l=10u ng=12   $ stack
xbkpcc bk2  vbn  vssa vssa sg13_lv_nmos w=1.8u l=10u ng=12   $ stack
xbkqpa dbkqp vbn bl1  vssa sg13_lv_nmos w=1.8u l=10u ng=12 $ boost sink, vqp
xbkqpb bl1  vbn  bl2  vssa sg13_lv_nmos w=1.8u l=10u ng=12   $ stack
xbkqpc bl2  vbn  vssa vssa sg13_lv_nmos w=1.8u l=10u ng=12   $ stack

* Drain switches take init_a, so their gates tunnel little into the lines.
* Each carries 4 to 12 nA, and its drop must leave the copy saturated. The
* sink switches sit on high lines and can be narrower, which halves their
* leakage out of vbpc and vqp at ff_hot.
xwbga vbg   init_a wbg1  vssa sg13_lv_nmos w=0.6u l=2u  $ four-stack, low drop at 12 nA
xwbgb wbg1  init_a wbg2  vssa sg13_lv_nmos w=0.6u l=2u       $ stack
xwbgc wbg2  init_a wbg3  vssa sg13_lv_nmos w=0.6u l=2u       $ stack
xwbgd wbg3  init_a dbg   vssa sg13_lv_nmos w=0.6u l=2u       $ stack

xwnca vbnc  init_a wnc1  vssa sg13_lv_nmos w=0.6u l=2u  $ four-stack, low drop at 12 nA
xwncb wnc1  init_a wnc2  vssa sg13_lv_nmos w=0.6u l=2u       $ stack
xwncc wnc2  init_a wnc3  vssa sg13_lv_nmos w=0.6u l=2u       $ stack
xwncd wnc3  init_a dbnc  vssa sg13_lv_nmos w=0.6u l=2u       $ stack

xwqna vqn   init_a wqn1  vssa sg13_lv_nmos w=0.6u l=2u  $ four-stack, low drop at 12 nA
xwqnb wqn1  init_a wqn2  vssa sg13_lv_nmos w=0.6u l=2u       $ stack
xwqnc wqn2  init_a wqn3  vssa sg13_lv_nmos w=0.6u l=2u       $ stack
xwqnd wqn3  init_a dbqn  vssa sg13_lv_nmos w=0.6u l=2u       $ stack

xwbna vbn   init_a wbn1  vssa sg13_lv_nmos w=0.6u l=2u  $ four-stack, low drop at 12 nA
xwbnb wbn1  init_a wbn2  vssa sg13_lv_nmos w=0.6u l=2u       $ stack
xwbnc wbn2  init_a wbn3  vssa sg13_lv_nmos w=0.6u l=2u       $ stack
xwbnd wbn3  init_a dbbn  vssa sg13_lv_nmos w=0.6u l=2u       $ stack

xwkpca vbpc  init_a wkpc1 vssa sg13_lv_nmos w=0.3u l=4u  $ four-stack, 0.3 nA off at ff_hot
xwkpcb wkpc1 init_a wkpc2 vssa sg13_lv_nmos w=0.3u l=4u      $ stack
xwkpcc wkpc2 init_a wkpc3 vssa sg13_lv_nmos w=0.3u l=4u      $ stack
xwkpcd wkpc3 init_a dbkpc vssa sg13_lv_nmos w=0.3u l=4u      $ stack

xwkqpa vqp   init_a wkqp1 vssa sg13_lv_nmos w=0.3u l=4u  $ four-stack, 0.3 nA off at ff_hot
xwkqpb wkqp1 init_a wkqp2 vssa sg13_lv_nmos w=0.3u l=4u      $ stack
xwkqpc wkqp2 init_a wkqp3 vssa sg13_lv_nmos w=0.3u l=4u      $ stack
xwkqpd wkqp3 init_a dbkqp vssa sg13_lv_nmos w=0.3u l=4u      $ stack

* PMOS copies, gate switched between the line and vdda
xbpc   vbpc pgc  vdda vdda sg13_lv_pmos w=1.6u l=10u ng=4    $ four vbpc replicas
xgcsw  vbpc init pgc  vssa sg13_lv_nmos w=0.15u l=0.5u       $ joins the copy gate to vbpc in init
xgcup  pgc  init vdda vdda sg13_lv_pmos w=0.3u l=0.5u        $ lifts the copy gate outside init
xbqpa  bp1  pgq  vdda vdda sg13_lv_pmos w=2u l=0.5u ng=4     $ four MPO replicas, 3 in series
xbqpb  bp2  pgq  bp1  vdda sg13_lv_pmos w=2u l=0.5u ng=4     $ stack
xbqpc  vqp  pgq  bp2  vdda sg13_lv_pmos w=2u l=0.5u ng=4     $ stack
xgqsw  vqp  init pgq  vssa sg13_lv_nmos w=0.15u l=0.5u       $ joins the copy gate to vqp in init
xgqup  pgq  init vdda vdda sg13_lv_pmos w=0.3u l=0.5u        $ lifts the copy gate outside init

*------------------------------------------------------------------------------
* Wiring
*------------------------------------------------------------------------------
xcw_vbn  vbn  vssa cparasitic c=5f                           $ stack
xcw_csr  csr  vssa cparasitic c=3f                           $ stack
xcw_csrb csrb vssa cparasitic c=3f                           $ stack
xcw_vbpi vbpi vssa cparasitic c=5f                           $ stack
xcw_gbot gbot vssa cparasitic c=2f                           $ stack
xcw_pgc  pgc  vssa cparasitic c=2f                           $ stack
xcw_pgq  pgq  vssa cparasitic c=2f                           $ stack

.ends bias_mirror
