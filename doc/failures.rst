.. ----------------------------------------------------------------------------
.. failures.rst  design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

Design failures
===============

Each note gives what was seen, its cause and the fix. The runs named are the block benches in
``benches/blocks`` and the sign-off benches under ``signoff sim signoff/buffer.toml BENCH --corner tt``.

1 Input stage and summing load
------------------------------

1.1 Recycling diode out of saturation at ff_hot
   A single NMOS diode of W/L 0.2 sat at 40 mV of VGS at ff_hot, because the sg13_lv NMOS passes
   nanoamps per square at VGS = 0 when hot. Each recycling mirror is now five devices in series
   (L = 50 um), which holds the diode near 7 UT at tt (``first_stage.sp``).

1.2 Mirror pole near the unity-gain frequency
   Mirrors with 480 um2 of gate put the recycling pole at 3 to 19 kHz, below three times the GBW. The
   gate area was cut to 60 um2 (diode) and 150 um2 (output), which moves the pole near 25 kHz at the
   cost of about 2.3 mV of offset for each mirror.

1.3 Low output resistance at x
   Rout was 2.3 GOhm with sp and the PMOS mirror at about 3.3 UT. Denser vbnc and vbpc replicas and a
   4 um NMOS cascode give 3.3 to 4.7 GOhm. Rout still follows the level of x, which the output stage sets.

1.4 The first stage dragged the reset line of x
   In the ``wake`` bench at inp = vdda - 0.1 V, the first stage saw 0.2 V of input difference during
   init and drove its whole output current (about 22 nA) through the reset switch of x into vqn. The
   vqn line, a 15 nA replica while boosted, fell to 0.15 V, so x was released far from its level and gp
   kept an error of 45 to 70 mV through Cq for the time constant of the pseudo-resistor. An NMOS in
   fc_load, gated by the 1.2 V init, now ties sp to sn during init. The two cascode branches then carry
   equal currents and the stage drives no current into x whatever the input difference.

1.5 Leakage of the summing load in power-down
   The ``pd`` bench gave 11.2 nA at ff_hot, 3.5 nA of it in fc_load. The off cascodes left the mirror
   gate y low, so the PMOS cascodes (W/L 13) and NMOS cascodes (W/L 5) leaked in series. A PMOS on the
   1.2 V en now pulls y to vdda in power-down (10.35 nA). The remaining path ran from y through the NMOS
   cascode into sn, which rose to 0.11 V, and through the single tie device to sp, held near vssa through
   x. The tie is now a stack of two, which gives 9.49 nA at ff_hot.

1.6 Input noise at ff_hot
   The ``noise`` bench gave 3.13 uV/rtHz at 100 Hz at ff_hot against the 3 uV/rtHz stretch row, and 2.86 to
   2.91 at the other corners (sign-off run of commit 0024abf). The noise plot of a copy of that run, read
   device by device and referred to inp, gave MP1 and MP3 39 %, the PMOS mirror of fc_load 23 %, the recycling
   diodes 22 %, their copies 11 % and MP5 and MP6 5 %. Channel thermal noise made 56 %, flicker 29 % and the
   shot noise of gate tunnelling 14 %. In weak inversion the thermal part falls only with the stage's current.
   More gate area trades flicker for gate shot noise, since the input devices' flicker (7 %) is below their
   gate noise (11 %), and a mirror gain of 2 in place of 2.5 takes about 2 % off, by hand from the same shares,
   for 16 % less Gm. The tail now carries 4.8 vbp units (24 nA at tt), with the vbg replica and its boost
   copies scaled alike. A copy of the run with 4.5 units, MNO at 0.3u and the resistor of 2.9 gave 3.00
   uV/rtHz, and ``signoff run`` at commit 3f48835 gives 2.94 at ff_hot and 2.68 to 2.73 elsewhere. The power at
   tt rises from 63.9 to 68.5 nW, and its worst mismatch sample from 68.9 to 73.3 nW. The summing load's
   branches carry a fifth more current, so its output resistance at ff_hot fell from 0.88 to 0.77 GOhm in its
   block bench, while the first stage's gain at the 0.1 V input rose from 39.9 to 41.0 dB at ff_hot (copies of
   the ``cmr`` run at that level). The ``noise`` bench now prints each block's share at 100 Hz
   (``scripts/noise_shares.py``). At ff_hot the input stage has 75.5 %, the summing load 24.1 %, the output
   stage 0.3 % and the bias 0.1 % (``signoff sim signoff/buffer.toml noise --corner ff_hot``, all five blocks
   extracted).

1.7 Input noise at ff_hot with the corner's iref
   Once the benches' reference sink drew the corner's 6 nA (4.14), the ``noise`` bench gave 3.005 uV/rtHz at
   100 Hz at ff_hot with the input at mid-rail, and 3.28 with the input at vdda - 0.1 V, where the bulk
   transconductance is lower. The 2.94 of before had been read at 6.36 nA. The noise plot of that run, read
   device by device, gave thermal noise 55 %, flicker 30.5 % and gate shot noise 14.5 %, with the PMOS mirror
   of fc_load at 24 %, half of it flicker. Single changes to copies of the extracted netlist gave 2.962 for a
   tail of 5.0 vbp units, 2.922 for 5.2 units and 2.921 for a mirror of 20u/10u. The mirror MPM1 and MPM2
   is now 20u/10u (200 um2), which needs no current and keeps fc_load within the height of its row. The
   ``noise`` bench gives 2.921 uV/rtHz at ff_hot (``signoff sim`` at commit ce65afd), at a cost of 1.8 deg of
   phase margin there. It moves the listed misses by less than a tenth: vqn sits 4.47 mV above its level
   through init at ff_hot against 4.34 mV before (``wake`` with the same sink, band 2.2 mV), x's window in
   the gain setting reads -34.1 against -34.5 mV, and the output resistance of ``fc_load`` 0.765 against
   0.77 GOhm. At slow process and 70 C the density still exceeds 3 uV/rtHz (``doc/crossings.rst``).

2 Output stage
--------------

2.1 Precharge too weak at ss_cold
   The mid-rail divider carried 5 nA at ss_cold, far too little to move 7.5 pF within the init time.
   Its diodes are now W/L 24, which costs about 4 uA at ff_hot while init is high and nothing otherwise.

2.2 Corner of Cq above GBW / 10 at ff_hot
   With Cq = 0.4 pF the corner of Cq and the pseudo-resistor was 973 Hz at ff_hot. Cq is now 0.6 pF,
   which gives 662 Hz against 688 Hz (``output_stage.sp`` at ff_hot).

2.3 Charge kick of the reset switch of x
   The channel charge of the x switch moved x by 5.4 mV when init fell at ff_hot. The switch was
   shortened to L/W 30, the least that the leakage rule allows, which gives 4.7 mV.

2.4 gp away from vqp at ss_cold
   At ss_cold the DC level of gp was 21.9 mV above vqp, against the 5 mV aim. The pseudo-resistor's
   conductance at VGS = 0 fell about 30 times from tt to ss_cold, while the gate leakage of MPO fell
   only about 3 times. The pseudo-resistor now has its gate on vqr, one VSG of a wide PMOS replica
   below vqp, so its conductance follows iref. ``ac`` gives gp - vqp of 0.1 to 0.6 mV at every corner.

2.5 Pseudo-resistor replica in series with the vqp sink
   The first replica carried the whole 3 nA sink of vqp. At ss_cold vqp is near 0.21 V and the
   replica's VSG near 0.16 V, so the sink ran in triode and its current fell. vqp then rose, and with it
   the class-AB current fell to 40 % (14.7 nA in MPO in a wake-up transient). The replica now has a
   1 nA sink of its own, and vqp keeps a 2 nA sink, so a sink in triode moves only vqr.

2.6 Pseudo-resistor conductance at ff_hot
   At 1/20 of the replica's density the pseudo-resistor gave 1.8 nS at ss_cold and 7.2 nS at ff_hot,
   which put the corner of Cq at 1.43 kHz, above GBW / 10. The replica's VSG is only about 13 mV at
   ff_hot, so the replica is out of saturation and needs more forward current than its drain current
   suggests. The pseudo-resistor now runs at 1/80 of the density, which gives 0.45 to 2.5 nS and a
   corner of 84 to 560 Hz (``output_stage.sp`` at ss_cold and ff_hot).

2.7 Gain over the input range at ff_hot
   At the 0.1 V input at ff_hot the loop gain was 43.5 dB against the 44 dB stretch row. A copy of the
   ``cmr`` bench that printed the two stages apart gave 39.9 dB for the first stage and 3.5 dB for the
   output stage, against 39.8 and 33.5 dB at mid-rail. MNO's threshold at ff_hot is 77 mV, so with x at
   0.249 V its VDSsat is 196 mV, and with 0.1 V across it MNO is in triode. In copies of the run with the
   extracted netlists edited, MNO at 0.3u raised the output stage to 7.3 dB, but x fell by 22 mV, the
   first stage lost 2.9 dB, and at ss_cold vqn sat 3.5 mV from the settled level of its replica through
   init, so the start-up margin fell to -56 us. Three MPO units in place of four, with five tail units to
   hold the power, gave 43.2 dB. With only the larger tail of 1.6, ``signoff run`` at commit 3f48835 gives
   44.5 dB at ff_hot and 59.8 dB or more at the other corners, so MNO was left as it was.

2.8 Window of x at ff_hot
   The window of 8 UT with 20 mV to spare asks for a VGS of MNO of at least 257 mV at ff_hot, where it
   carries 60 nA, and at most 342 mV at ss_cold, where it carries 30 nA. A sweep of single devices at
   those currents gave 225 and 337 mV for 0.2u/10u, 212 and 313 mV for 0.3u/10u, 192 and 286 mV for
   0.5u/10u, 295 and 383 mV for two 0.2u/10u units in series, and 121 and 319 mV for 0.15u/1u. No size
   fits the 85 mV between the two bounds, and a higher x costs the input range (2.7), so x keeps its
   -13 mV at ff_hot.

2.9 Phase margin in the mismatch samples and settling before ready
   The phase margin was 60.3 deg at tt and 58.2 deg in the worst of 30 samples, and ready rose only
   18.5 us after the output was within 1 % at ss_cold (sign-off run of commit 0024abf). The output
   slewed from mid-rail to the 0.1 V input, undershot it by 20 mV and took 134 us after the fall of init
   to settle. A resistor in series with Cc moves its zero into the left half-plane. In copies of the
   ``ac`` run at tt it gave 66.6, 72.6 and 78.4 deg for 1, 2 and 3 MOhm. 1.5 MOhm of rhigh (14 units of
   0.5u/33u, 1.0 to 2.0 MOhm over the corners) is drawn under Cc. ``signoff run`` at commit 3f48835 gives
   66.3 to 72.3 deg over the corners, 66.4 deg in the worst sample, and a settled output 68 us or more
   before ready, with ready still at 365.8 us.

2.10 The gm bench read the nulling resistor
   After the resistor was added, ``classab_out_gm`` gave 1.135 uS at ss_cold against its 1.26 uS row.
   The bench took the real part of the current into the held out as the stage's gm, and at 40 kHz the
   Miller branch with 2 MOhm in series passes a real part of about 0.3 uS. A copy of the branch in the
   bench now carries the same current into a second held node, and its current is taken out: 1.44 uS.

3 Bias and level shifters
-------------------------

3.1 Off NMOS leak more than the sizing rule allowed
   At ff_hot a single NMOS at VGS = 0 leaks 0.8 to 5 nA at any size. L/W of 40 leaks 1.5 nA and a
   stack of two 0.36 nA, so the NMOS that must be off are stacks of four 0.3u/4u devices, near 0.3 nA.

3.2 Gate tunnelling
   The sg13_lv NMOS passes about 10 pA/um2 of gate current at 0.6 V and 0.4 nA/um2 at 1.2 V at tt,
   ten times that at ff_hot. A first level shifter with 9 um2 of output gate drew 1.7 nA at ff_hot,
   so stack areas in the shifter are now held to 4.8 um2. The copy chain of vbg first had its foot on
   vssa and put 600 um2 of gate across the supply in power-down (7 nA at tt); the chains now share a
   foot switch.

3.3 Series switch in the iref path
   A switch strong enough for the iref path needs a 1.2 V gate, whose tunnelling would subtract from
   iref. The drain of the input diode is now the pin itself, and its gate joins vbp through a switch
   on en_a, so in power-down the input device blocks the path.

3.4 Narrow branch source
   A 0.4 um wide vbn source ran 22 % high from its narrow width. It is now three 1.2u/10u devices in
   series.

3.5 Time step too small at ss_cold
   The block bench of the bias stopped at ss_cold with "timestep too small" on floating replica-well
   diodes. Those wells are not bulk-driven inputs, and their diodes were removed.

3.6 Glitch of vqn when the boost ends
   In the ``wake`` bench at tt, vqn fell by about 30 mV when init fell, because the boost sources were
   cut on init and their sinks about 1 us later on init_a. Every boost copy now keeps its gate on its
   line and is switched at both ends on init, and x is reset from its own MNO-size replicas, so vqn is
   no longer boosted. vqn still sits about 3.5 mV above its settled level during init at ff_hot (see
   ``signoff/pending``).

3.7 Slow lines at ss_cold
   The lines took about 140 us to settle after en at ss_cold, against 122 us of init. When en rises, a
   cap_cmim driven from en_a or en_ab now kicks each line past its level, onto the side where its own
   diode pulls hardest, and the replicas then trim. Each line's C dV / I budget stands in
   ``spice/bias_mirror.spice``; ``wake`` gives every line within 1 % at least 48.9 us before init falls at
   ss_cold.

3.8 Switch into csr too weak
   An sg13_hv switch into csr, which sits at 0.49 V at ss_cold, barely conducted because of its body
   effect. That switch is an sg13_lv PMOS on init_ab.

3.9 Pair copies in a well of their own
   The boost copies of the vbg pair in a well at vdda tunnelled 7.5 nA into vbg at ff_hot, which sat
   35 mV off during init. The copies now share csr, and a boost source into csr stops the fall of vbg
   from pulling csr down through the pair's gate.

3.10 Drain switch too narrow
   A 0.3 um sg13_hv drain switch cut the VSD of the stacked copies, so vqn ran 30 mV low at ss_cold. The
   drain switches are 1 um wide.

3.11 Gate leakage of the boost sinks
   126 um2 of boost sinks on vbn moved vbn by 0.6 mV between init and operation at ff_hot, through
   drain-dependent gate leakage. The sink boost is smaller.

3.12 Nodes set only by leakage
   The mid-rail divider and the middle nodes of the NMOS clamp stacks were held only by leakage in
   operation. Three PMOS clamps on init hold the divider at vdda outside init, and the clamps are single
   sg13_hv devices.

3.13 Power-down leakage at ff_hot
   The vbpc sink leaked 1 nA (it now has an sg13_hv foot), the sg13_lv clamp gates on en_ab tunnelled
   1.2 nA (the clamps are sg13_hv), and the output stack of each level shifter tunnelled 0.7 nA (it is
   one short device). ``pd`` gives 3.4 nA at ff_hot against 9.49 nA before. An sg13_hv output pull-down
   was tried and passed only 3 nA at ss_cold, too little for the 2.5 pF of kick capacitors on en_a, so it
   is an sg13_lv device of W/L 0.3/4.

3.14 Parameterised finger counts
   PMOS devices with an odd ng set through a parameter returned nan in the power-down operating point at
   ss_cold. Literal sizes are used.

3.15 Power-down nodes set by leakage alone
   At fs the ``wake`` and ``power`` benches stopped in power-down with "Transient op failed, timestep too
   small". Operating points of power-down found with 100 fS and 1 pS on every node (rshunt of 1e13 and
   1e12 in scratch runs only) were compared node by node at the five corners. The nodes that moved by more
   than 10 mV were the inner nodes of the PMOS replica stacks whose gates are clamped to vdda (sq1, sq2,
   rp1, rp2, gq1, gq2, dgq, bs1, bs2, dbsq), the boost nodes dsg, dbgp and csr, the foot gbot of the vbg
   chains and the stack of the vbpc sink below its foot switch. A clamp on sq2 alone mended fs and broke
   ss_cold, so every one of these nodes now has a clamp to vdda on en, and the switch of the vbpc sink sits
   at the top of its stack. The power-down operating point is then found at all five corners without a
   shunt. The vbg chains (about 25 pS at ss_cold), cs, and xm and ym of fc_load (about 5 pS) keep their
   path through devices at VGS = 0. Clamps on xm and ym doubled the power-down current of fc_load at
   ff_hot (0.98 to 1.92 nA), so they were left out. ``pd`` at ff_hot went from 3.50 to 3.55 nA.

3.16 Start-up of vqn at ff_hot on the drawn bias
   The block bench of the drawn bias_mirror, loaded with the real next stages, gives 122 us at ff_hot
   against the 102 us row, for the reason of 3.6. fc_load drives 2.5 nA through the reset of x into vqn
   during init, which accounts for 1.2 mV, and the single boost diode xbrq does not track the
   twelve-device replica there, which accounts for about 3 mV. A sweep of the xbrq width found 0.66u good
   at ff_hot, but ss_cold left its band from 0.63u and tt from 0.66u. The row is out of reach and listed.

3.17 A heavier vbp slowed the bias at ss_cold
   With the tail at 4.8 units, vbp carried about 32 um2 more gate, and the slowest line of the drawn
   bias at ss_cold (vqr) came within 1 % 81.6 us after en instead of 70.9 us in its block bench. vbp
   itself settled sooner, and vbnc, vqp and vqn later by about 20 us, because the kick from en_ab now
   landed vbp on the other side of its level. Its kick cap grew from 24 to 26 um square: 67.3 us at
   ss_cold and 66.6 to 75.9 us at the other corners but ff_hot. The figure is not monotonic in the cap.
   Copies of the block bench gave 71.2, 67.2, 79.5, 84.6 and 101.6 us at ss_cold for 25.5, 26, 26.5, 27
   and 30 um.

4 Benches and simulation
------------------------

4.1 Bench reference mirror
   One 1u/10u NMOS pair as the bench's iref mirror gave iref 12 % high from DIBL. Each side is now
   four devices in series.

4.2 Loop broken by an inductor and a capacitor
   A loop break with a large L and C gave wrong results above 10 kHz and loaded out at low frequency.
   The ``ac`` and ``cmr`` benches inject a series voltage between out and inn, which is exact while
   the inn well draws far less current than out can give.

4.3 No operating point
   The operating point failed at tt in some mismatch samples of the ``offset`` bench, and with
   rshunt = 1e15 in the ``ac`` bench. The nodes of the quasi-floating gate and the pseudo-resistor see
   conductances of 10 to 100 pS. The runs then used rshunt = 1e13 (100 fS a node), which set the level
   of gp at ss_cold and has since been removed (4.5). The ``offset`` bench starts from power-down with an
   init pulse, as a wake-up does.

4.4 Sign-off reads no ddnwpsub in a listed cell
   The sign-off refused the kit's ddnwpsub inside bd_input and classab_out. The well diodes of the six
   input devices and of the pseudo-resistor now sit in the top wrapper ``buffer``, on the same nets,
   and the two divider wells inside classab_out were their junction capacitance alone (``cparasitic``)
   until the block was drawn (6.7). The pending list carries this as a tool row.

4.5 Operating point at ss_cold without a shunt
   With rshunt removed, ``op`` failed at ss_cold and in 7 of 30 mismatch samples at tt. Operating points
   found with shunts of 1 pS and 10 pS were compared node by node, and the nodes that moved by tenths of
   a volt were the internal nodes of boost copies whose gates are lifted to vdda (bp1, bp2, bsb1, bsb2
   and csrb in bias_mirror). In operation they are set only by the leakage of off devices, and the PSP
   devices add no gmin, so Newton's method could not converge. With 100 GOhm test resistors on those five
   nodes in a scratch copy, the operating point was found at ss_cold. The boost copies were then rebuilt
   so that every node has a conducting path in every state (section 3). The default sparse solver still
   failed at ss_cold afterwards, and a search over shunts on single nodes found no one node that mends it.
   ngspice's KLU solver finds the operating point there and gives the same figures to five digits at tt
   and ff_hot, so ``ac`` and ``cmr`` set ``.option klu``. KLU does not run ``.noise``, so the ``noise``
   bench keeps the default solver, which converges at ss_cold on the final tree but failed on earlier ones.
   Small changes of a device can still flip convergence (one level of ``cmr`` at ss_cold finds none even
   with KLU), so every change is checked with ``ac`` at ss_cold.

4.6 Wake measurement read the lines mid-edge
   The lines were read at the 50 % point of the fall of init, but the switches act earlier. They are
   read at the 90 % point of the falling edge.

4.7 A failed level read the previous plot
   The ``cmr`` bench printed 63.08 dB twice at tt, because the operating point of the second level failed
   and ``meas`` read the first level's plot. Each analysis in ``ac``, ``noise`` and ``cmr`` now compares
   the current plot's name before and after it runs (``strcmp``), and a level that made no plot does not
   count. All five levels now converge at every corner.

4.8 Wrong kit in the shell
   The shell's PDK pointed at another kit, so the IHP models did not load in plain ngspice runs.
   Block benches are run with PDK=ihp-sg13g2, which the Makefile sets.

4.9 Well diodes start Newton's method forward-biased
   The kit's ddnwpsub starts the first iteration of an operating point at its forward critical voltage,
   about 0.8 V. That drove the input wells below vssa and the PSP devices to NaN at some corners and
   ``cmr`` levels, and ngspice reported "trouble with xwell1.douter". With the off flag on each diode of
   the wrapper's well junctions the search starts them at zero bias, which leaves the solution free. Every
   bench sets it before its first analysis through ``benches/include/well_start.ctl``.

4.10 Unstable operating points of the loop
   At ss_cold, and in ``noise`` at sf and fs, the loop benches could settle on a second DC solution, in which
   sp and sn rise to cs, the cascodes of fc_load are cut off and x is left to leakage. out then sat 10 to
   60 mV from inp and ``ac`` printed a GBW of 100 kHz. With all blocks extracted, 7 of 30 mismatch samples of
   ``ac`` found no operating point or such a point. A transient started from that point leaves it within
   40 us, and a wake-up from power-down reaches the follower state at every corner and sample, so these are
   unstable equilibria and not states that the macro holds. Retries with the well diodes marked off, KLU,
   ``pivrel = 1`` and nodesets of a few inner nodes each mended some cases and broke others. The loop benches
   now wake the buffer from power-down first, write the node voltages that the wake-up reaches, and search the
   operating point of an expanded copy of the same circuit (the same mismatch sample) with those voltages as
   nodesets (``benches/include/loop_point.sh``). The point is taken only if out lies within 5 mV of where the
   wake-up left it and the injection devices keep more than 25 mV of VSD. Every corner, crossing and sample
   then gives its figures.

4.11 The copy of the loop ran at 27 C
   The expanded listing that the copy is made of holds no temperature, so the first runs of 4.10 made every
   small-signal figure at 27 C. It showed in ``make crossings``, where 0 C and 70 C gave the same figures. The
   deck now passes the temperature of its run to the copy, and the sign-off log shows each analysis at the
   corner's temperature.

4.12 Block benches of the drawn blocks
   The output stage's bench first held x with an unbounded loop (x = vqn + R i), whose operating point put
   x near -5.6 V, where the gate current of MNO balanced MPO. The loop is now held within 0.1 V of vqn.
   The summing load's bench first held x with an MNO-size diode at 7 iref, 25 mV below the buffer's level
   at ff_hot, and now takes x from the vqn replica, within 1.5 mV of ``ac`` at every corner. The skewed
   corners have no diode library of their own in the kit, so ``scripts/block_corner.py`` takes the
   typical diodes at sf and fs, as the sign-off does.

4.13 The main command on a fresh clone
   ``make typical`` stopped on a fresh clone, because its rule built the sequencer but not the layout that
   the configuration names. Every make target now builds what it reads, and ``make typical`` was run on a
   fresh clone.

4.14 The bench reference sink drew too much at ff_hot
   The plain mirror of 4.1 held its diode stack's drain near 0.12 V at ff_hot while its output stood at
   the iref pin, 0.44 V, and a DC sweep of the sink alone gave 6.0 % too much current there and 1.7 % at tt.
   Every ff_hot row had run at 6.36 nA, above the greatest iref of the datasheet. A low-voltage cascode over
   the same 1u/10u stacks left its input cascode in triode at ff_hot, where the stacks' VGS fell to 0.12 V,
   and drew 2 to 3.5 % too much. An NMOS follower from vddd on the mirror gate cured that, but its loop
   rang until 2 pF was put on its input. In the CI run of commit ce65afd the operating point at sf was
   found only by a transient, which left that 2 pF near 0 V. The sink then drew too little for about
   300 us, the bias lines of the first wake-up settled after init fell (start-up margin -160.7 us), and
   the ``model`` bench of the planted fault ``miller_cap_long_side`` found no loop point at sf, so the
   fault was not caught. The sink now has no loop. Its stacks are eight 0.6u/10u devices, whose VGS keeps
   the input cascode saturated at ff_hot, its cascodes are 2u/10u and their gate takes four times iref.
   Stacks of 0.3u devices met the same accuracy, but the ``wake`` bench at sf did not finish within the
   sign-off's 30 minutes with them, against 2.5 minutes for 300 us with 0.6u. After a transient operating
   point at sf the mirror gate stands 10 % below its level and settles within 50 us, before the first
   ``en``. A DC sweep gives the corner's iref within 0.4 % from 0.24 V to 0.64 V at the five corners, and
   the ``wake`` bench holds the pin current within 1 % (row ``iref_sink_err_pct``). The block bench
   ``bias.sp`` had its own plain mirror, which drew 6.36 nA at ff_hot, and now takes the same sink from
   ``benches/include/harness.spice`` (6.01 nA).

5 Model and logic
-----------------

5.1 Model gain 4 dB low at ff_hot
   The first fit took the bias lines of its block benches from stand-in replicas. At ff_hot x then sat
   26 mV away from its level in the loop, the fitted Rout was off, and the model's DC gain was 4 dB below
   the transistors'. The block decks of the ``model`` bench now take every bias level from a run of
   bias_mirror with both level shifters, as the loop sees them.

5.2 Model GBW 2.3 % high
   Without the input capacitance, the model's unity-gain frequency was about 2.3 % above the transistors'
   at tt. The n-wells and their diodes to the substrate load the 100 kOhm source with about 1.3 pF. The
   model has a parameter ``cin``, which the fit measures on the first stage, and the error fell below 1 %.

5.3 Gm expression 13 % high at ff_hot
   The mirror gain K of the Gm expression was taken as a ratio of DC currents, as in ``first_stage.sp``.
   At ff_hot leakage adds to that ratio (2.47 against 2.24 for the signal), and the expression ran 13.4 %
   above the Gm from ``.ac`` and ``.noise``. The ``model`` bench measures K from a 1 mV step and prints
   both. The expression still reads 4.3 % high at ff_hot, because the recycling sinks sit near 4 UT there
   and take part of the signal current, against a tolerance of 5 %.

5.4 Stock power grid on a narrow core
   At 35 % utilisation the flow's power grid stopped with PDN-0185, because the core was too narrow for
   the TopMetal1 straps. The sequencer is placed at 15 %.

5.5 A constraint that named no port passed
   In a copy with a misspelt port in the SDC, OpenSTA only warned (STA-0366) and the slacks were still
   printed. ``flow/run_flow.sh`` now fails on any warning or error in a timing session.


5.6 Netlist probes by instance name
   The fit found the Miller capacitor by its name xcc and took the narrowest input device as the unit.
   In the extraction the capacitor is X1, and MP1 is two half units, so the fit would have failed or read
   half of gmb1. It now finds the cap_cmim between x and out by its nets, and takes gmb1 as a third of the
   dp side (MP1 and MP3).

5.7 The fit after the nulling resistor
   With Cc from x to zc and the resistor from zc to out, the fit found no capacitor between x and out.
   It now reads Cc between x and zc, and the model bench simulates the rhigh units of the extracted
   classab_out alone at each corner (``benches/model/nulling.sp``) for rz. The output stage's fit takes
   out the branch's admittance 1 / (rz + 1 / (j 2 pi f Cc)) instead of j 2 pi f Cc, and the model gained
   the resistor in its Miller branch.

5.8 A planted slip that the larger stage current hid
   ``swapped_injection_wells`` took the GBW to 3.63 kHz at ss_cold before the tail grew. With 4.8 units
   it leaves 4.21 kHz there (fault run of the sign-off run of commit 3f48835), above the specification's
   4 kHz, so ``gbw_khz`` no longer catches it. Named for the noise row, the fault run was refused,
   because a stretch row judges nothing. The fault now names ``gbw_settling_khz``, the 5 kHz at every
   corner on which the settling before ready is budgeted.

6 Layout
--------

6.1 Two KLayout runs raced in the kit's PCell library
   A planted fault's build stopped with a ``FileNotFoundError`` for ``via_stack_code_pre.py`` in the
   system temporary directory, because the kit's PCell library writes each pre-processed module there
   under a fixed name and deletes it after the import. Every KLayout run of the Makefile now has a
   directory of its own through ``TMPDIR``. Two ``make layout`` runs started together in two clones both
   built the five cells.

6.2 A failed table check passed
   Under ``klayout -zz`` a script that ends with ``raise SystemExit("text")`` exits with status 0 and
   prints nothing, so a size that differed from the schematic stopped the script silently and left the
   old GDS. Every layout script writes its message to stderr and exits with status 1, which was checked
   with a changed size and a row out of centre.

6.3 One input pair off the row's centre
   MP1 and MP2 were single units side by side, a unit pitch apart. Each is now two half units, each in
   its own n-well, in the order MP1, MP2, MP2, MP1 at the centre of the row, so that all three pairs share
   one centroid. The script checks every pair's centroid against the row's centre.

6.4 Minimum areas in the bias
   Unconnected chain pads and small via landings were under the 0.09 um2 of Metal1, and one single-pin
   Metal2 track was under its 0.144 um2. The pads are larger and every track has a least length.

6.5 vqg kicked by the wiring of init
   On the first drawn bias the lines missed at ss_cold (121.9 us for vqg), because 4.3 fF of wiring from
   init to vqg, mostly long pin wires beside tall arrays, kicked vqg by 3 mV as init fell, and the tie
   xgt recovers over milliseconds with about 0.2 V of gate drive there. The control tracks now sit at the
   top of each channel behind a vssa track, which leaves 1.1 fF and a kick of 0.3 mV (vqg at 29.8 us).

6.6 Output stage rules
   The last tap of the vdda rail stuck out of its well (NW.d, NW.e), and the vias of XMGN and XMGP on the
   vqg and gp tracks overlapped (V1.a). The tap count keeps 0.5 um inside the well, and XMGN sits at the
   same x as XMGP so that the vias coincide.

6.7 Capacitors that the layout cannot have
   The junctions of the two divider wells in classab_out stood in the schematic as cparasitic loads. LVS
   refuses them as ideal elements, and the extraction carries no well junction, so they were removed.
   Both nodes move only in init, where the divider drives microamps.

6.8 Output resistance of the summing load at ff_hot
   The drawn fc_load gives 0.88 GOhm at x at ff_hot against 1.43, and 2.6 to 4.8 GOhm elsewhere. x sits at
   0.222 V there, 13 mV below its window of 8 UT, so the NMOS cascode and the recycling sink share 7.5 UT and
   neither is saturated. Other cascode sizes and vbnc moved by 30 mV gave at most 0.99 GOhm. Copies of the
   block bench with an offset source on x gave 1.32 GOhm at 0.242 V and 1.49 GOhm at 0.252 V at ff_hot, and
   2.8 GOhm at ss_cold with x 50 mV above its level, because the PMOS side holds its output resistance well
   past the 8 UT rule. A working copy with MNO drawn as two 0.2u/10u units in series (the vqn replica at 24
   units, the boost diodes two in series) raised x by 65 mV at ff_hot and 44 mV at ss_cold, and ``signoff
   run`` on it with every block extracted met the row at every corner (1.69 GOhm at ff_hot). The same run
   showed the cost to the input range. At the 0.1 V input the longer MNO needs more gate voltage with 0.1 V
   across it, x left the top of its window, and the least gain over the range fell from 43.5 to 34.8 dB at
   ff_hot and from 59.8 to 52.5 dB at tt. With vqn 45 mV higher at ss_cold, the 1 um sg13_hv switches of the
   vqn boost dropped tens of millivolts from the 1.08 V init, and vqn sat 7 % low through init in copies of
   the bias block bench until they were 8 um wide. MNO is single again, and the row is out of reach at ff_hot.

6.9 The fall of init kicked every bias line
   At ss_cold vqr (45 mV, a band of 0.45 mV) left its band for 0.1 us as init fell, because it was already
   0.8 mV low at the 90 % point of the edge, where the wake bench reads the lines. In copies of the bias
   block bench at ss_cold vqp dipped 11.9 mV and vqr 10 mV within 15 ns, together with vqn, vqg and vbpc.
   en_a and en_ab dipped 12 and 16 mV, and the start-up caps (about 5 pF on the two nets) passed that onto
   every line. In one channel of the drawn bias the en_ab track ran beside init over 49 um, 9.5 fF in the
   extraction. Three changes followed. Each was run in copies of the wake deck at ss_cold cut at 240 us,
   which give the dips, and in ``signoff sim`` of ``wake`` at ss_cold, which gives the row:

   * en moved between the two groups of control tracks. en_ab to init fell to 0.15 fF, but en itself then
     dipped 35 mV in the buffer and reached the lines through the gates of the clamps (-0.072 us).
   * A channel that holds both groups now carries a second vssa track between them, joined to the first by
     a Metal3 jumper, and the trunks of the two groups stand three pitches apart. en dipped 3.3 mV and vqr
     was 0.39 mV off at the 90 % point in the mid-rail case, but the low and mid inputs still missed
     (-0.075 us).
   * The pull-down of the first inverter of level_down, which holds en_ab, is 2.4u/0.5u instead of 0.3u/1u.
     In the cut copy, with the shifter resized in its netlist, en_ab dips 1.6 mV and vqr is 0.35 mV off at
     the 90 % point. With the redrawn shifter the row gives 40.2 us at ss_cold. A 4 times wider output
     pull-up as well raised the drawn shifter's power-down leakage at ff_hot from 0.30 to 0.48 nA against
     its 0.5 nA row, so it was left at 0.5u.

   In a copy of the cut wake deck with the gates of every init switch of bias_mirror, classab_out and
   fc_load held, the lines still dipped, so the rest of the disturbance reaches them through wiring to the
   switched nodes and not through the switches.

6.10 A device drawn in three elements lost its pins
   With the boost diode of vqn in three finger elements (6.8), LVS counted 54 NMOS against 52, because the
   bias script kept one element for each device, and the middle node of two of the elements got no pin.
   The script now keeps every element that draws a device.

6.11 Boost diode fingers of 0.205 um
   With the boost diode fingers at 0.205 um (6.8), LVS found the outer diffusion of each of its elements
   as a net of one device terminal, not joined to the pin wire drawn onto it, while the same script passed
   at 0.2 um. The cause inside the PCell was not traced, and the size was not kept.

7 Macro assembly
----------------

7.1 A column that took another pin's only exit
   At the east end of ``classab_out`` seven pins (en, vqg, x, vqn, vqp, en_ab and vqr) lie within 8 um, and
   each column runs to the cell's edge, so the seven must stand a pitch apart across the group. Searched one
   by one from their own preferred places, vqg took the only place where en could leave, 0.3 um clear of x's
   via stack to Cq. In ``fc_load`` the column of sp blocked the 0.3 um pad of init in the same way. The
   seven columns are now planned a pitch apart in the table of ``layout/buffer_core.py``, in the one order that
   fits every pin's wire, and sp leaves 6 um east of init.

7.2 Probes into a cell on the flat extraction
   ``ac`` failed on the assembled macro with "RHS invalid" on ``xdut.xbuffer.xinput.cs``. The macro is
   extracted flat, and a net inside a cell is named INSTANCE_NET there, so the benches now probe
   ``xinput_cs`` and ``xoutput_gp``.

7.3 Supply current by block
   With one ``vdda`` pin the ``pd`` bench can no longer take the current of each block apart. It measures
   the macro's current, and the datasheet's plot is the supply current through the fall of ``en`` at
   ff_hot instead of a bar for each block.

7.4 Noise shares on the flat extraction
   On the extracted macro the ``noise`` bench booked 100 % of the noise to the well diodes, because every
   device's name is renumbered and no longer names its block. ``scripts/noise_shares.py`` now matches each
   extracted device to a device of the schematic by model, length and nets, with drain and source in
   either order, and fails on a device that matches none or several blocks. The dummies at the ends of
   matched rows and the extraction's ties of floating nets are booked apart. At ff_hot the shares are the
   same as on the separate blocks (75.5 % input stage, 24.1 % summing load).

7.5 Well diodes outside the macro
   LVS compares the macro with ``spice/buffer_core.spice``, which may hold nothing that the layout cannot have,
   so the well junctions of the inputs and of the pseudo-resistor moved into the benches' surroundings,
   the latter on ``vqp`` inside the macro by its net's name. The model's loop would then have counted the
   input wells twice, because the model's fit holds their capacitance, so the model's decks use a wrapper
   without them (``model_loaded``).

7.6 The start-up figure read vqr inside the edge of init
   On the assembled macro the start-up margin at ss_cold fell from 43.0 to -0.1 us, with vqr the line that
   missed. vqr (45.4 mV, a band of 0.45 mV) had been within its band for 43 us, but the reset switches'
   charge moves x, gp, vqp and vqr within the 5 ns fall of init, and at the 90 % point of that fall, where
   the lines were read, vqr was already 0.66 mV low (0.46 mV on the separate blocks, where it passed by
   0.01 mV). The lines and the reset errors are now read at the 99 % point of the fall, before the switches
   move, and the margin at ss_cold is 44.0 us. The edge's own kick is measured by the ``coupling`` bench of
   the macro's configuration. At ff_hot vqn still enters its band only as init falls (-0.003 us), which is
   the out-of-reach row of ``signoff/pending``.

7.7 Both supply pins at one place
   The first abstract put the ``vdda`` pin (Metal4) and the ``vssa`` pin (Metal3) on the same 2 um of the
   west edge. The two are now 4 um pins 4 um apart.

7.8 The coupling bench at one frequency
   The coupling of an edge was first to be read from ``.ac`` at 100 kHz, above the loop's GBW. The zero of
   Cc with the nulling resistor sits near 47 kHz, so x is held by the resistor there and its response to
   ``init`` still rose with frequency (1.45 mV at 10 kHz, 4.3 mV at 100 kHz, 11.8 mV at 316 kHz, scaled
   to the full edge). No single frequency stands for an edge, so the bench applies a 5 ns step at each pin
   and reads the spike within 1 us and what is left from 2 to 40 us.

7.9 Power over the mismatch samples
   On the whole extracted macro the row of the project's own that holds the power at 75 nW in every one of
   30 mismatch samples at tt missed at 76.5 nW (sample 4; mean 69.4 nW, sigma 3.1 nW), and the schematic
   gave 65.0 to 79.0 nW. The spread came from the class-AB current: MPO, four units of 0.5 um, took up to
   12 nA more than its replica of one stack of three units implied. Three changes were tried on a copy of
   the schematic: MPO and replicas at 1 um length (81.7 nW at worst, 71.6 nW typical), MPO at 1.8 um width
   (77.9 nW at worst), and MPO of eight units facing a replica of two stacks (61.3 to 68.9 nW). The last was
   kept: MPO is 4 um in eight fingers, and the vqp replica, the MPO replica of vqn and the replicas of vqg
   each have twice their units, at half the density. On the macro the power over the 30 samples is 63.1 to
   72.9 nW, sigma 2.26 nW (``signoff sim signoff/buffer.toml power --corner tt --samples 30``).

7.10 Boost fingers of 1 um
   With the replicas at half their density the boost copies of vqn were first kept at 36 fingers of 1 um,
   so as not to double their array. A finger of 1 um has a density of its own, and vqn sat 2.5 mV (0.9 %)
   below its settled level through init at tt, so it entered its band only as init fell (121.7 us against
   102 in ``signoff run signoff/bias_mirror.toml``, 122.0 us at sf). The boost is now 72 fingers of 0.5 um
   like the replicas, and the row gives 69.6 to 86.0 us at every corner but ff_hot, the row already out of
   reach there. The bias mirror grew from 209.0 to 230.6 um wide and still fits in the macro's width. The
   margin is thinner at ss_cold: vqr, the last line there, came within its band 86.0 us after en in the
   block bench (78.7 us with the same devices in the extraction of the 36-column array), and on the macro
   the start-up margin at ss_cold fell from 44.0 to 21.5 us, against the 20 us of the row
   (``signoff run signoff/buffer.toml`` at commit 8f75390). At the crossings (``make crossings`` at the same
   commit) the level of vqn in init rose by about 0.4 % at fast process, and the row, already out of reach
   at ff_hot, now also misses at fast process, 0 C and 0.65 V (0.001 us) and at slow process, 70 C and
   0.65 V (19.8 us); ``doc/crossings.rst`` gives the figures.

7.11 A column's via beside the cell's own
   After the bias mirror grew, six of its pins left it at points where the pin's wire already had the
   cell's own Via2 to a Metal3 trunk, 0.025 um away, and the two vias merged into a shape that the kit's
   V2.a refuses. Moved 0.45 um aside, the new column left a 0.17 um notch to the trunk (M3.b). A column
   that meets a via of the cell on its pin's wire now starts on that via.

8 Gain setting
--------------

8.1 Output levels beyond the rails
   The window of x in the gain setting was first read with out at vcm - 0.2 V and vcm + 0.2 V for vcm
   of 0.25 and 0.35 V. At ss_cold the supply is 0.55 V, so the points asked for out at 0.05 V and 0.55 V,
   and x fell 32 mV below its window with out at the rail. The points now stop 0.1 V from either rail,
   the output range of the unity setting, and ss_cold gives 16.6 mV.

8.2 The rail read from an ac plot
   The points' levels took v(vdda) after the ac analysis, where it is a small-signal vector of zeros, and
   every point of the window failed to parse. The rail is now read from the operating point before the
   ac analysis.

8.3 Well diodes read twice
   The model bench copies the macro's well diodes of inp from the bench harness. Once the harness held a
   second wrapper with the loop opened, each diode was copied twice with the same name, and the first-stage
   deck stopped. The bench now reads the diodes of buffer_loaded alone.

8.4 Leakage of the mode switches
   S_unity and S_gain leak 2.9 pA at tt and 26.7 pA at ff_hot when open, against an aim of 1 pA. The plan
   took the leakage of an open switch from the sg13_hv NMOS alone, but the sg13_lv PMOS of each gate has
   its gate at vddd when open and tunnels through its drain overlap, 0.76 pA per um at tt and 5.7 pA per
   um at ff_hot, independent of its length. 4 um is the least PMOS that holds S_unity below 0.2 MOhm at
   ss, 0 C, 0.65 V. A PMOS gate at vdda, an sg13_hv PMOS and a least-width PMOS in S_gain were tried in
   the block bench and were worse or too slow (``signoff/pending``). In the gain setting the leakage
   gives 50 to 60 uV at the input at ff_hot.

8.5 The window of x at ff_hot in the gain setting
   With out at vcm + 0.2 V at ff_hot the network draws its current from MNO's share, because MPO is held
   at DC, and x falls 26 to 30 mV below its window, which it already misses by 13 mV in the unity
   setting. out then stands 14.7 mV short of its level. The row stands in ``signoff/pending``.

8.6 A floating network in power-down
   With the gain network on out, the ``track`` bench stopped at sf in the CI run of commit e6dd459: the
   first operating point, in power-down, found no solution by gmin stepping, with the network's rhigh nodes
   and fb floating on the high-impedance out, and the transient that followed stopped at 20 ns. Taking
   eeg_b from eeg and driving unknown bridge outputs to their power-down levels did not help. A first guess
   of 0.12 V on out and fb, the level that power-down leaves, lets the operating point converge, and the
   bench passes at every corner. In the CI run of commit d11aee0 the same failure left the ``noise`` bench
   without a figure at sf and the ``cmr`` bench at ff_hot, where the transient stopped at the rise of en;
   both take the same first guess now and give 2.72 uV/rtHz and 44.5 dB there. The ``ac`` bench converged
   without it until the benches' reference sink changed (4.14). In the CI run of commit 2d2ba4f its first
   operating point at ff_hot then came from source stepping with the network's nodes near 0.4 V, and its
   transient stopped at the rise of en, in ``signoff run signoff/macro.toml`` and in a rerun, or ended 78 mV
   away from the loop's point. It takes the same first guess now.

8.7 Time before ready at the slow, hot crossings
   With the gain network's S_unity and its capacitance in the follower's loop, the output settles 8 to 15 us
   later at slow process and 70 C, and the time from the settled output to ``ready`` fell from 46.1 to
   33.6 us at 0.65 V and from 47.6 to 36.8 us at 0.55 V, below the project's 40 us (``make crossings`` on
   commit e6dd459). ``ready`` still rises after the output settles, and every corner keeps 59.7 us or more.
   The item stands in ``signoff/pending``.
