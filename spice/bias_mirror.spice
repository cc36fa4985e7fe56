*------------------------------------------------------------------------------
* bias_mirror.spice  bias lines from iref, power-down clamps, init boost
*------------------------------------------------------------------------------

.subckt bias_mirror vdda vssa iref en en_a en_ab init init_a vbp vbg vbnc vbpc vqp vqn vqr init_ab vqg

*------------------------------------------------------------------------------
* Start-up budget at ss_cold, lines in init
*------------------------------------------------------------------------------
* When en rises, a cap_cmim from en_a or en_ab kicks each line past its level,
* onto the side where its own diode pulls hardest. The rest is C dV / I, which
* near the level becomes tau ln(dV / 1 %) with tau = C nUT / I and nUT = 29 mV.
* C includes the kick cap and, for vqn and vqg, x and gp behind their switches.
* A line waits for the one that feeds it. init lasts 122 us.
*
*   line   C (pF)  I (nA)  tau (us)  kick lands        waits for  budget (us)  wake (us)
*   vbp    1.57     4.0    11        13 mV below       -            21          24
*   vbn    0.65     2.4     8        20 mV above       vbp          37          38
*   vbnc   0.41     2.4     5        25 mV above       vbp          33          28
*   vbpc   0.48     2.4     6        36 mV above (*)   vbn          50          36
*   vbg    3.18    19.2     5        0.17 V above      vbp, csr     36          42
*   vqp    0.50     2.4     6        40 mV below       vbn          55          31
*   vqn    3.87    87       1.3      at its level      vqp          45          52
*   vqr    0.10     0.8     -        0.15 V above (*)  vqp          61          79
*
* (*) lands on the slow side and slews at C dV / I: 7 us for vbpc, 18 us for vqr.
* The C and kick of vbp were worked out before the tail grew to 4.8 units, which added
* about 32 um2 of gate on vbp, and its kick cap to 26 um square.
* wake is the time from en to 1 % of the settled level in the wake bench, vbn
* from the block bench.

*------------------------------------------------------------------------------
* Reference input
*------------------------------------------------------------------------------
* The pin is the drain of the input unit, and its gate joins it through a switch.
* In power-down the switch opens and the clamp lifts vbp, so the input unit
* itself blocks the iref path.
xmref  iref vbp  vdda vdda sg13_lv_pmos w=2u    l=10u               $ vbp current unit
xsd    iref en   vbp  vssa sg13_hv_nmos w=1u    l=0.5u              $ 60 kOhm with vbp at 0.44 V, ff_hot

*------------------------------------------------------------------------------
* Branch sources from vbp
*------------------------------------------------------------------------------
xsg    csr  vbp  vdda vdda sg13_lv_pmos w=1.92u l=10u               $ 4.8 nA, two input units at their 2.4 nA
xsnc   vbnc vbp  vdda vdda sg13_lv_pmos w=1.2u  l=10u               $ 3 nA
xsbn   vbn  vbp  vdda vdda sg13_lv_pmos w=1.2u  l=10u               $ 3 nA

*------------------------------------------------------------------------------
* NMOS reference vbn
*------------------------------------------------------------------------------
* 200 squares a unit keep the diode near 4 UT at ff_hot.
xrbna  vbn  vbn  rbn1 vssa sg13_lv_nmos w=0.45u l=10u ng=3          $ three 1 nA units
xrbnb  rbn1 vbn  rbn2 vssa sg13_lv_nmos w=0.45u l=10u ng=3          $ stack
xrbnc  rbn2 vbn  vssa vssa sg13_lv_nmos w=0.45u l=10u ng=3          $ stack

*------------------------------------------------------------------------------
* vbg replica: input unit pair over the recycling chain
*------------------------------------------------------------------------------
xrgp   vbg  vbg  csr  csr  sg13_lv_pmos w=20u   l=10u ng=2          $ two input units, own well
xrga   vbg  vbg  rg1  vssa sg13_lv_nmos w=2.4u  l=10u ng=4          $ chain
xrgb   rg1  vbg  rg2  vssa sg13_lv_nmos w=2.4u  l=10u ng=4          $ chain
xrgc   rg2  vbg  rg3  vssa sg13_lv_nmos w=2.4u  l=10u ng=4          $ chain
xrgd   rg3  vbg  rg4  vssa sg13_lv_nmos w=2.4u  l=10u ng=4          $ chain
xrge   rg4  vbg  gbot vssa sg13_lv_nmos w=2.4u  l=10u ng=4          $ chain
* The clamp lifts vbg to vdda in power-down, which turns the chains fully on,
* so their common foot is opened to keep vdda off their gates.
xgf    gbot en   vssa vssa sg13_hv_nmos w=1u    l=0.5u              $ 0.3 mV at 20 nA
xcgb   gbot en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ holds the chains at vdda in power-down

*------------------------------------------------------------------------------
* vbnc and vbpc replicas
*------------------------------------------------------------------------------
xrnc   vbnc vbnc vssa vssa sg13_lv_nmos w=0.5u  l=10u               $ cascode replica
xrpc   vbpc vbpc vdda vdda sg13_lv_pmos w=0.4u  l=10u               $ cascode replica
* With vbpc clamped to vdda the sink leaked 1 nA at ff_hot in power-down, so an
* sg13_hv switch cuts it. The switch sits at the top, because at the foot it left
* the stack's nodes to leakage in power-down.
xkpcs  vbpc en   kpct vssa sg13_hv_nmos w=0.3u  l=0.5u              $ 0.1 pA off, 0.1 MOhm on
xkpca  kpct vbn  kpc1 vssa sg13_lv_nmos w=0.45u l=10u ng=3          $ 3 nA, three vbn units
xkpcb  kpc1 vbn  kpc2 vssa sg13_lv_nmos w=0.45u l=10u ng=3          $ stack
xkpcc  kpc2 vbn  vssa vssa sg13_lv_nmos w=0.45u l=10u ng=3          $ stack

*------------------------------------------------------------------------------
* vqp replica with its sink
*------------------------------------------------------------------------------
xrqpa  rp1  vqp  vdda vdda sg13_lv_pmos w=0.5u  l=0.5u              $ MPO replica, 3 in series
xrqpb  rp2  vqp  rp1  vdda sg13_lv_pmos w=0.5u  l=0.5u              $ stack
xrqpc  vqp  vqp  rp2  vdda sg13_lv_pmos w=0.5u  l=0.5u              $ stack
* A second stack shares the 3 nA, so the replica has twice the units and faces the
* eight units of MPO. That halves the spread of the MPO current from mismatch.
xrqpd  rp3  vqp  vdda vdda sg13_lv_pmos w=0.5u  l=0.5u              $ second MPO replica, 3 in series
xrqpe  rp4  vqp  rp3  vdda sg13_lv_pmos w=0.5u  l=0.5u              $ stack
xrqpf  vqp  vqp  rp4  vdda sg13_lv_pmos w=0.5u  l=0.5u              $ stack
* Power-down leaves each node between two off PMOS of a stack to leakage alone, and
* the operating point failed on such nodes at ss_cold and fs. Every one of them has
* a clamp to vdda on en, like the line clamps.
xcrp1  rp1  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xcrp2  rp2  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xcrp3  rp3  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xcrp4  rp4  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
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
* vqn: output stage replica
*------------------------------------------------------------------------------
* MPO replica into an MNO replica, each 1/12 of its device, so vqn is x at the
* quiescent point with gp on vqp. The MPO replica is two stacks, as for vqp.
xsqna  sq1  vqp  vdda vdda sg13_lv_pmos w=0.5u  l=0.5u              $ MPO replica, 3 in series
xsqnb  sq2  vqp  sq1  vdda sg13_lv_pmos w=0.5u  l=0.5u              $ stack
xsqnc  vqn  vqp  sq2  vdda sg13_lv_pmos w=0.5u  l=0.5u              $ stack
xsqnd  sq3  vqp  vdda vdda sg13_lv_pmos w=0.5u  l=0.5u              $ second stack
xsqne  sq4  vqp  sq3  vdda sg13_lv_pmos w=0.5u  l=0.5u              $ stack
xsqnf  vqn  vqp  sq4  vdda sg13_lv_pmos w=0.5u  l=0.5u              $ stack
xcsq1  sq1  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xcsq2  sq2  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xcsq3  sq3  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xcsq4  sq4  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xrqn01 vqn  vqn  rq1  vssa sg13_lv_nmos w=0.2u  l=10u               $ MNO replica, 12 in series
xrqn02 rq1  vqn  rq2  vssa sg13_lv_nmos w=0.2u  l=10u               $ stack
xrqn03 rq2  vqn  rq3  vssa sg13_lv_nmos w=0.2u  l=10u               $ stack
xrqn04 rq3  vqn  rq4  vssa sg13_lv_nmos w=0.2u  l=10u               $ stack
xrqn05 rq4  vqn  rq5  vssa sg13_lv_nmos w=0.2u  l=10u               $ stack
xrqn06 rq5  vqn  rq6  vssa sg13_lv_nmos w=0.2u  l=10u               $ stack
xrqn07 rq6  vqn  rq7  vssa sg13_lv_nmos w=0.2u  l=10u               $ stack
xrqn08 rq7  vqn  rq8  vssa sg13_lv_nmos w=0.2u  l=10u               $ stack
xrqn09 rq8  vqn  rq9  vssa sg13_lv_nmos w=0.2u  l=10u               $ stack
xrqn10 rq9  vqn  rq10 vssa sg13_lv_nmos w=0.2u  l=10u               $ stack
xrqn11 rq10 vqn  rq11 vssa sg13_lv_nmos w=0.2u  l=10u               $ stack
xrqn12 rq11 vqn  vssa vssa sg13_lv_nmos w=0.2u  l=10u               $ stack

*------------------------------------------------------------------------------
* Init boost
*------------------------------------------------------------------------------
* Every copy keeps its gate on its line and has each end switched by init, or by
* init_ab where the node is too high for an sg13_hv switch. Both come from the
* same edge within 30 ns, and every switched node is held by its own copy
* outside init.

* vbg: four copies of source, pair and chain
xbsg   dsg  vbp  vdda vdda sg13_lv_pmos w=7.68u l=10u ng=4          $ four vbg sources, 19.2 nA
xwsg   dsg  init_ab csr vdda sg13_lv_pmos w=0.3u l=0.5u             $ csr is 0.49 V at ss_cold
xcsg   dsg  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ node clamp
xccsr  csr  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ node clamp, pair well included
xbgp   dbgp vbg  csr  csr  sg13_lv_pmos w=80u   l=10u ng=8          $ four pairs, share the well
xwbgp  dbgp init vbg  vssa sg13_hv_nmos w=0.3u  l=0.5u              $ pair drains
xcbgp  dbgp en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ node clamp
xbga   dbg  vbg  bg1  vssa sg13_lv_nmos w=9.6u  l=10u ng=16         $ four chains
xbgb   bg1  vbg  bg2  vssa sg13_lv_nmos w=9.6u  l=10u ng=16         $ stack
xbgc   bg2  vbg  bg3  vssa sg13_lv_nmos w=9.6u  l=10u ng=16         $ stack
xbgd   bg3  vbg  bg4  vssa sg13_lv_nmos w=9.6u  l=10u ng=16         $ stack
xbge   bg4  vbg  gbot vssa sg13_lv_nmos w=9.6u  l=10u ng=16         $ stack
xwbg   dbg  init vbg  vssa sg13_hv_nmos w=0.3u  l=0.5u              $ chain drains

* vqg: the reset level of gp, twelve vqp replicas and their sinks, which take gp
* and its Cq kicks while vqp itself stays unloaded. Outside init vqg is tied to
* vqp, so the legs of the gp switch see no voltage. The replicas run at the
* density of the two vqp stacks, 2.83 vbn units a pair, because at ss_cold the
* sink under vqr runs in triode and passes about 0.8 nA.
xgqa   gq1  vqg  vdda vdda sg13_lv_pmos w=6u    l=0.5u ng=12        $ twelve replicas, 3 in series
xgqb   gq2  vqg  gq1  vdda sg13_lv_pmos w=6u    l=0.5u ng=12        $ stack
xgqc   dgq  vqg  gq2  vdda sg13_lv_pmos w=6u    l=0.5u ng=12        $ stack
xcgq1  gq1  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xcgq2  gq2  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xcgq3  dgq  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xwgq   dgq  init vqg  vssa sg13_hv_nmos w=0.3u  l=0.5u              $ replica drains
xgka   dgk  vbn  gk1  vssa sg13_lv_nmos w=2.55u l=10u ng=17         $ 17 vbn units
xgkb   gk1  vbn  gk2  vssa sg13_lv_nmos w=2.55u l=10u ng=17         $ stack
xgkc   gk2  vbn  vssa vssa sg13_lv_nmos w=2.55u l=10u ng=17         $ stack
xwgk   dgk  init vqg  vssa sg13_hv_nmos w=0.3u  l=0.5u              $ sink drains
xgt    vqg  init vqp  vdda sg13_lv_pmos w=0.3u  l=0.5u              $ tie, held 0.5 V beyond off in init

* vqn and x: three MNO-size replicas fed by stacks on vqp, 110 nA at tt, for
* the 1 to 2 pC that x takes while out is precharged. The vqp stacks run at
* half the density of their 0.5 um units since MPO has eight, so the boost has
* 72 units of 0.5 um. Fingers of 1 um had a density of their own and left vqn
* 2.5 mV (0.9 %) low at tt for the whole of init.
xbsqa  bs1  vqp  vdda vdda sg13_lv_pmos w=36u   l=0.5u ng=72        $ three MPO currents, 3 in series
xbsqb  bs2  vqp  bs1  vdda sg13_lv_pmos w=36u   l=0.5u ng=72        $ stack
xbsqc  dbsq vqp  bs2  vdda sg13_lv_pmos w=36u   l=0.5u ng=72        $ stack
xcbs1  bs1  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xcbs2  bs2  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xcbs3  dbsq en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ stack node clamp
xwsq   dbsq init vqn  vssa sg13_hv_nmos w=1u    l=0.5u              $ its drop leaves the stack saturated
xbrq   dbrq vqn  vssa vssa sg13_lv_nmos w=0.6u  l=10u ng=3          $ three MNO-size diodes
xwrq   dbrq init vqn  vssa sg13_hv_nmos w=1u    l=0.5u              $ 10 mV at 100 nA, ss_cold

*------------------------------------------------------------------------------
* Coarse start
*------------------------------------------------------------------------------
* Each cap has 0 V across in power-down. en_ab falls and en_a rises by vdda
* when en rises, which kicks the PMOS lines below and the NMOS lines above
* their levels, so that each diode pulls its own line back. In operation the
* caps stay on the lines as extra load.
xtbp   vbp  en_ab cap_cmim w=26u    l=26u                           $ 1.0 pF
xtbn   vbn  en_a  cap_cmim w=12u    l=12u                           $ 0.22 pF
xtnc   vbnc en_a  cap_cmim w=10u    l=10u                           $ 0.15 pF
xtpc   vbpc en_ab cap_cmim w=14u    l=14u                           $ 0.29 pF, lands near 0.2 V
xtqp   vqp  en_ab cap_cmim w=14u    l=14u                           $ 0.29 pF
xtqg   vqg  en_ab cap_cmim w=28u    l=28u                           $ 1.2 pF, takes gp along
xtqn   vqn  en_a  cap_cmim w=36u    l=36u                           $ 1.9 pF, takes x along

*------------------------------------------------------------------------------
* Power-down clamps
*------------------------------------------------------------------------------
* PMOS clamps take the 1.2 V en, so they are 0.6 V beyond off in operation.
xcbp   vbp  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ small gate, fully on at VSG = vdda
xcbg   vbg  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ small gate, fully on at VSG = vdda
xcbpc  vbpc en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ small gate, fully on at VSG = vdda
xcqp   vqp  en   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u              $ small gate, fully on at VSG = vdda
xcqr   vqr  en   vdda vdda sg13_lv_pmos w=0.3u l=0.5u        $ small gate, fully on at VSG = vdda
* NMOS clamps are sg13_hv on en_ab, since no 1.2 V signal is high in
* power-down. At VGS = vdda they are 6 MOhm at ss_cold, enough to hold a line,
* and their gates do not tunnel the 1.2 nA that sg13_lv clamps drew at ff_hot.
xcnc   vbnc en_ab vssa vssa sg13_hv_nmos w=0.3u l=0.5u
xcqn   vqn  en_ab vssa vssa sg13_hv_nmos w=0.3u l=0.5u
xcbn   vbn  en_ab vssa vssa sg13_hv_nmos w=0.3u l=0.5u

.ends bias_mirror
