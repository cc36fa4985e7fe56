.. ----------------------------------------------------------------------------
.. design_review.rst  findings of the design review and the runs that cover them
.. ----------------------------------------------------------------------------

Design review
=============

1 Findings
----------

The plan was reviewed before any design work by working concrete cases through it by hand. The table below
gives each finding with its failing case, its severity, the fix in the design and the run that covers it.
Results are from ``signoff run signoff/buffer.toml`` on the schematic unless another bench is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - Gate leakage of MPO into a weak pseudo-resistor moves gp by 34 mV at tt and over 0.1 V at ss_cold,
       and a clamp on gp leaks as much as the pseudo-resistor conducts.
     - high
     - No clamp on gp. Its only switch is a transmission gate, closed in init and in power-down. The
       pseudo-resistor's gate is biased from a replica (R14).
     - ``ac`` prints gp - vqp: 0.52 mV at tt, 0.28 mV at ss_cold, 0.41 mV at ff_hot.
   * - R2
     - The sg13_lv NMOS leaks nanoamps at VGS = 0 when hot, so clamps and switches steal their branches.
     - high
     - Off NMOS are stacks (four 0.3u/4u in bias_mirror, five in series for the recycling mirrors,
       two in the precharge path), because L/W of 40 alone still leaked 1.5 nA at ff_hot.
     - ``pd`` at ff_hot: 3.43 nA against the 10 nA limit, after the switches of R16.
   * - R3
     - With only the bias gates clamped, the output stage keeps about 36 nA for hundreds of microseconds in
       power-down.
     - high
     - The resets of gp and x close in power-down onto vqp at vdda and vqn at vssa.
     - ``pd`` after a period enabled: output stage 0.43 nA at ff_hot.
   * - R4
     - One kind of reset switch for all nodes: an NMOS on x leaks 3.4 nS at ff_hot, a PMOS cannot pull gp
       down at ss_cold.
     - medium
     - A transmission gate for gp. For x an sg13_hv NMOS gated by the 1.2 V init, and a second one gated
       by en_ab for power-down.
     - ``ac`` at ff_hot: 72.8 dB. ``wake`` at ss_cold: settled at 346 us.
   * - R5
     - Resets and bias lines charged by a few nanoamps are not settled when init falls.
     - high
     - Four parallel copies of each derived branch and replica during init. The summing nodes are tied
       during init so that the first stage drives no current into the reset of x.
     - Superseded by R13 and R19 to R22.
   * - R6
     - x is VGS of MNO and leaves the cascode window at ff_hot.
     - high
     - MNO in moderate inversion at 36 nA (W/L 1/50). Margins printed.
     - ``ac`` prints the margins of x: 69 and 117 mV at tt, 144 and 29 mV at ss_cold, -13 and 190 mV at
       ff_hot. The low margin is missed at ff_hot, where the gain is still 73.3 dB. An MNO of two units in
       series gave 56 mV there (``signoff sim`` of ``ac`` on a working copy, output stage and bias as
       schematics) but cut the least gain over the input range from 43.5 to 34.8 dB (``signoff run`` on that
       copy with every block extracted), so it was not kept (``doc/failures.rst``, 6.8).
   * - R7
     - Input gates at vssa leave the input stage without headroom at ff_hot with a 0.1 V common mode.
     - high
     - Input gates on vbg from a PMOS replica of the input unit over an NMOS copy of the recycling diode.
       Recycling diodes near 7 UT.
     - ``cmr``: 61.1 dB at tt and 43.4 dB at ff_hot at the 0.1 V level, against the 44 dB stretch
       row; no figure at ss_cold (R15).
   * - R8
     - The synchroniser and the state register take three cycles, not two.
     - medium
     - Three cycles counted. N_INIT = 4 and N_SETTLE = 5, so ready follows a request by 12 cycles.
     - ``wake``: ready at 365.8 us at every corner.
   * - R9
     - The sequencer cannot see vdda.
     - medium
     - No fix in the IP. The chip raises en_req only with vdda in range.
     - None in CI. The rule is stated in the datasheet's integration rules (section 7).
   * - R10
     - A recycling mirror gain near 5 multiplies the diode's noise by 25.
     - low
     - Mirror gain 5/2, with MP1 and MP3 into the diode, and matched devices near 100 um2.
     - ``noise``: 2.89 uV/rtHz at tt, 2.85 at ss_cold, 3.12 at ff_hot, against the stretch limit of 3.
   * - R11
     - The long runs cost minutes for each corner.
     - medium
     - The clock stops once ready has risen in ``track``, ``follow`` and the other benches with the
       sequencer. No planted fault aims at ``follow``.
     - Whole CI on 8 cores: 5.3 minutes, with both configurations, the mismatch rows and the three
       planted faults.
   * - R12
     - The current table did not add up.
     - low
     - Table corrected.
     - ``power``: 63.5 nW at tt, with the reference current, after the first stage was raised to 20 nA
       (R17).

2 Second review
---------------

A second review of the plan gave one case, entered below. It held for the plan, since the wake bench named
no input level.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - S1
     - At ss_cold with inp at 0.1 V the output starts from the mid-rail precharge and needs 5.2 time
       constants after init falls, so it settles after 400 us and after ready. With a mid-rail input every
       wake row passes.
     - high
     - ``wake`` runs three followers at 0.1 V, mid-rail and vdd - 0.1 V and prints the worst of each
       figure, and the case has its own row (``wake_settle_low_input_us``).
     - ``wake`` with the 0.1 V input: 329 us at tt, 346 us at ss_cold (ready 19.5 us later), 300 us at
       ff_hot.

3 Review of the first landing
-----------------------------

The first landing was measured against the plan at the three corners, and the findings below came from those
runs. Results are from ``signoff run signoff/buffer.toml`` with ``bd_input`` extracted from its drawn layout and
the other blocks as schematics, unless another bench is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R13
     - At ss_cold the bias lines settled about 140 us after en, longer than init, and x and gp were released
       0.1 to 0.3 V from their levels, so the output did not settle.
     - high
     - Smaller gate load on vbp, a coarse start early in init, an MNO-size replica for the reset of x on
       only in init, boost copies switched at their drains.
     - ``wake`` prints each line's start-up margin before the fall of init and the reset errors against the
       levels after settling. The output settles before ready at every corner (worst 346 us, margin 19.5 us
       at ss_cold). Every line is within 1 % at least 48.9 us before init falls at ss_cold and 62.1 us at
       tt. At ff_hot vqn enters its band only as init falls (listed in ``signoff/pending``). The reset error
       of x reaches 15 mV at ff_hot for the 0.1 V input against the 2 mV aim, because the output
       conductance of MPO moves the settled level of x with out.
   * - R14
     - The pseudo-resistor at VGS = 0 passed femtoamps at ss_cold, so rshunt set the level of gp and the
       loop benches found no operating point.
     - high
     - The pseudo-resistor's gate is held one VSG of a wide PMOS replica below vqp, with a 1 nA sink of its
       own. rshunt is removed from the configuration.
     - ``ac`` at every corner without rshunt: gp - vqp 0.3 to 0.5 mV. ``output_stage.sp``: conductance
       0.45 nS at ss_cold, 0.63 nS at tt, 2.5 nS at ff_hot, corner of Cq 84 to 560 Hz. The default sparse
       solver still fails at ss_cold, so ``ac`` and ``cmr`` run with KLU; ``noise`` keeps the default
       solver (KLU does not run ``.noise``) and converges at ss_cold on this tree (2.85 uV/rtHz).
   * - R15
     - A failed level in ``cmr`` printed the previous level's figure.
     - medium
     - Each analysis compares the plot name before and after it runs, and a level without its own plot
       does not count.
     - ``cmr`` runs all five levels at tt and ff_hot. At ss_cold the level at 0.19 V finds no operating
       point, so the bench prints no figure for it and the stretch row has none there, as it must. Open
       (``signoff/pending``).
   * - R16
     - Power-down current 9.49 nA of the 10 nA limit at ff_hot from sg13_lv stacks and gate tunnelling.
     - medium
     - Switches and clamps driven by a 1.2 V signal on low nodes are sg13_hv NMOS.
     - ``pd`` at ff_hot: 3.43 nA against the 2 nA aim (bias 1.34, summing load 0.98, output 0.43,
       shifters 0.60, input 0.08 nA).
   * - R17
     - GBW margin thin where the current is low.
     - medium
     - Tail current 20 nA and Cc 2.25 pF.
     - ``ac``: 7.53 kHz at tt, 6.17 kHz at ss_cold, 8.28 kHz at ff_hot. ``ac`` at ss, 70 C, 0.55 V and
       4 nA (``signoff sim ... --corner ss_cold --at temp=70``, schematic core): 5.21 kHz.
   * - R18
     - The GBW floor near 4 kHz at the slow, hot combination left no pair of counts that closes the wake-up.
     - high
     - As R17. The counts stay at N_INIT = 4 and N_SETTLE = 5, since the output settles before ready at
       every corner with them.
     - ``wake`` at the crossings (``make crossings``, ``doc/crossings.rst``): at ss, 70 C, 0.55 V and
       4 nA the output settles at 334 us and ready follows 32 us later.
   * - R19
     - vbp alone could not settle within init at ss_cold.
     - high
     - Less gate on vbp and a coarse start.
     - ``wake``: vbp within 1 % 99 us before the fall of init at ss_cold.
   * - R20
     - gp starts each wake-up at vdda, where an sg13_hv NMOS switch is off.
     - high
     - A transmission gate with an sg13_lv PMOS leg on init_ab, onto a boosted reset line vqg.
     - ``wake``: gp reset error within 2.2 mV of its settled level at every corner.
   * - R21
     - x is lifted from vssa by a few tens of nanoamps.
     - high
     - An MNO-size replica for the reset of x, on only in init.
     - ``wake``: x reset error within 5 mV at tt and ss_cold, 15 mV at ff_hot (low input case).
   * - R22
     - The boost ends on two edges.
     - medium
     - Both ends of every boost copy switched by the 1.2 V init.
     - ``wake`` prints each line's start-up margin; the remaining step of vqn is listed (R13).

4 Review of the corners, the drawn core, the model and the datasheet
---------------------------------------------------------------------

The tree with the input core drawn, the model and the datasheet was measured on a clean clone with an empty HOME.
The findings below came from those runs. Results are from ``signoff run`` on each configuration at commit
0024abf, with all five blocks extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R23
     - Two KLayout runs at once race for the kit's pre-processed PCell modules in the system temporary
       directory, so the build of a planted fault stopped with ``FileNotFoundError`` and the sign-off failed.
     - high
     - Every KLayout run of the Makefile gets a temporary directory of its own through ``TMPDIR``.
     - Two ``make layout`` runs started together in two fresh clones both built the five cells. The sign-off
       builds its four layout faults side by side and catches all four.
   * - R24
     - ``make typical`` stopped on a fresh clone, because it built the sequencer and not the layout that the
       configuration names.
     - medium
     - Every make target builds what it reads.
     - ``make typical`` on a fresh clone with an empty HOME, and ``.ci/run`` on a clean clone.
   * - R25
     - At fs the power-down operating point was not found (``wake`` and ``power`` stopped). Nodes between off
       devices were set by leakage alone, and the kit's well diodes start Newton's method forward-biased.
     - high
     - A clamp to vdda on en for every inner node of the PMOS replica stacks and boost copies, the switch of the
       vbpc sink at the top of its stack, the well diodes started at zero bias in the benches, and the loop
       benches' operating point searched from a wake-up's state (``doc/failures.rst``, 3.15 and 4.9 to 4.11).
       sf and fs are locked corners.
     - Every bench gives its figures at all five corners, and ``ac`` in all 30 mismatch samples: phase margin
       58.2 deg at worst, gain 73.3 to 88.6 dB, GBW 6.16 to 8.26 kHz. ``pd`` at ff_hot: 3.53 nA.
   * - R26
     - Every row read "met on the schematic", because four of the five blocks were schematics.
     - high
     - ``fc_load``, ``classab_out``, ``bias_mirror`` and ``level_down`` drawn, each with a configuration of its
       own, and the kit inverter that drives en and init in the benches taken from the kit's layout.
     - The sign-off table reads "met" (extracted) for every transistor row. DRC and LVS pass on all five blocks.
       The rows of ``fc_load`` (0.88 GOhm against 1.43 at ff_hot) and ``bias_mirror`` (122 us against 102 at
       ff_hot) are out of reach after three recorded attempts each and listed in ``signoff/pending``.
   * - R27
     - The project's row ``startup_margin_us`` missed at ff_hot after four attempts and carried no
       ``out_of_reach``.
     - low
     - ``out_of_reach`` beside the row in ``signoff/buffer.toml``, with the four attempts recorded in
       ``signoff/attempts/``. The row stays printed as unmet.
     - The sign-off table lists it as missed and open at ff_hot (0 us). With the blocks extracted it also
       missed at ss_cold by 0.1 us, where the edge of init kicked vqr out of its 0.45 mV band. The drawn bias
       now shields its init tracks from en_a and en_ab, and the shifter holds en_ab harder, which gives 40.2 us
       at ss_cold (``doc/failures.rst``, 6.9).
   * - R28
     - MP1 and MP2 were single units side by side, a unit pitch apart, so their centroids differed.
     - medium
     - MP1 and MP2 drawn as two half units each, in the order MP1, MP2, MP2, MP1 at the centre of the row, each
       in its own n-well.
     - The layout script fails unless every pair is centred on the row (checked with a row out of centre).
       ``offset``: sigma 2.72 mV over 30 samples at tt, against 3.06 mV before.

5 Margins for integration
-------------------------

The tree with every block drawn met each binding row, but its two stretch rows missed at ff_hot and its
phase margin and settling before ``ready`` were thin. The changes below bring both stretch rows in and widen
the margins at which the macro meets the chip. Results are from ``signoff run signoff/buffer.toml`` at
commit 3f48835 with all five blocks extracted, and from ``signoff run`` on each block's configuration at the
same commit, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - M1
     - Input noise 3.13 uV/rtHz at 100 Hz at ff_hot against the 3 uV/rtHz stretch row, mostly thermal
       noise of the input units and mirrors (``doc/failures.rst``, 1.6).
     - medium
     - The tail carries 4.8 vbp units (24 nA at tt), with the vbg replica and its boost copies scaled
       alike, and the vbp kick cap at 26 um square (``doc/failures.rst``, 3.17).
     - ``noise``: 2.68 to 2.94 uV/rtHz. ``power``: 68.5 nW at tt (63.9 before), 73.3 nW in the worst of 30
       samples. ``bd_input``: Gm 128 to 142 nS. ``bias_mirror``: 66.6 to 75.9 us at every corner but ff_hot.
   * - M2
     - Least gain over the input range 43.5 dB at ff_hot, at the 0.1 V input, where MNO is in triode
       (``doc/failures.rst``, 2.7).
     - medium
     - The larger first-stage current of M1. A wider MNO and a smaller MPO were tried and not kept, and the
       window of x keeps -13 mV at ff_hot, because no MNO fits both bounds (``doc/failures.rst``, 2.8).
     - ``cmr``: 44.5 dB at ff_hot, 58.7 to 69.0 dB at the other corners, every level with its own
       operating point.
   * - M3
     - Phase margin 58.2 deg in the worst mismatch sample, and ready only 18.5 us after the output settled
       at ss_cold.
     - medium
     - A nulling resistor of 1.5 MOhm (14 rhigh units) between Cc and out, drawn under Cc. The own rows
       ``pm_corners_deg`` and ``pm_mismatch_deg`` hold 60 deg, and ``ready_spare_us`` 40 us.
     - ``ac``: 66.3 to 72.3 deg over the corners, 66.4 deg at worst over 30 samples, GBW 7.14 to 9.44 kHz.
       ``wake``: settled at 297.8 us at worst, 68.0 us before ready at 365.8 us.
   * - M4
     - ``classab_out_gm`` read the real part of the Miller branch as gm once the resistor was in it, and the
       fit found no capacitor from x to out (``doc/failures.rst``, 2.10 and 5.7).
     - medium
     - A copy of the branch in the gm bench, and rz in the model, measured on the extracted units.
     - ``classab_out``: 1.44 to 1.63 uS. ``model``: GBW within 0.78 % of the transistors at tt.
   * - M5
     - ``swapped_injection_wells`` left 4.21 kHz at ss_cold, so ``gbw_khz`` no longer caught it
       (``doc/failures.rst``, 5.8).
     - medium
     - The fault names ``gbw_settling_khz``, 5 kHz at every corner, the GBW of the settling budget.
     - Caught in the fault run of the same sign-off run.
   * - M6
     - The benches' reference sink drew 6 % too much at ff_hot and hid 3.005 uV/rtHz of input noise.
     - low
     - A cascode sink within 0.4 %, and the summing load's mirror at 200 um2.
     - ``noise``: 2.61 to 2.92 uV/rtHz (CI run of commit 862359c).


6 Review of the assembled macro
-------------------------------

The five drawn cells were assembled into the macro, and the macro was signed off as one extracted layout. The
findings below came from those runs. Results are from ``signoff run signoff/macro.toml`` and ``signoff run
signoff/buffer.toml`` at commit 8f75390, both on the whole macro extracted from its layout (capacitance only),
and from ``signoff run`` on each block's configuration at the same commit, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - A1
     - The wires between the cells were estimated loads in ``buffer_core``, and no layout joined the cells,
       so a long run on ``x``, ``gp`` or a bias line, or a control line beside one, was not seen by any row.
     - high
     - ``layout/buffer_core.py`` places the cells so that the runs on ``x``, ``sp``, ``sn`` and the bias lines
       stay in the channels between neighbouring rows, with the output pair's replicas on the bias mirror's
       south edge facing the output stage and the input stage in the row farthest from ``en`` and ``init``.
       The benches simulate the whole extraction.
     - ``macro``: DRC and LVS of the whole pass, 250.5 x 253.4 um. Gain 73.2 to 87.3 dB, GBW 7.14 to
       9.42 kHz, phase margin 66.2 to 72.5 deg. Every locked row is met at its corners in ``buffer``.
   * - A2
     - An edge of ``en`` or ``init`` reaches ``x`` and ``gp`` through the extracted coupling and the
       switches' overlap, against the 2 mV budget of the reset errors.
     - medium
     - Control lines on the north tracks of the wide channel behind a ``vssa`` track, ``x`` on its south
       edge; no control line runs by ``inp`` or ``inn``. The ``coupling`` bench steps each pin at the
       operating point.
     - ``macro``: after its spike, an edge of ``init`` leaves 1.59 mV on ``x`` and 1.44 mV on ``gp``, one of
       ``en`` 1.17 and 0.74 mV, at ff_hot, the worst corner; 0.016 mV on the ``inp`` wells. Coupling
       capacitances: ``init`` to ``x`` 1.64 fF, ``init_ab`` to ``gp`` 0.88 fF, none to ``inp`` or ``inn``.
   * - A3
     - The well junctions of the inputs and of the pseudo-resistor cannot stand in the schematic that LVS
       compares with the macro, since the layout cannot have them (``doc/failures.rst``, 7.5).
     - medium
     - The junctions sit in the benches' surroundings, the pseudo-resistor's on ``vqp`` inside the macro by
       its net's name. The model's decks use a wrapper without them. Tool row ``ddnwpsub_in_cell``.
     - ``buffer``: model GBW within 0.65 % of the transistors at tt.
   * - A4
     - On the macro the power over 30 mismatch samples at tt reached 76.5 nW against the 75 nW of the row
       of the project's own, from the mismatch of MPO against its replica (``doc/failures.rst``, 7.9).
     - high
     - MPO of eight units, with the replicas of vqp, vqn and vqg at twice their units, and the boost copies
       at 72 fingers of 0.5 um (``doc/failures.rst``, 7.10).
     - ``buffer``: 63.1 to 72.9 nW over the 30 samples, 68.5 nW at tt. ``bias_mirror``: start-up 69.6 to
       86.0 us at every corner but ff_hot. ``classab_out``: 1.44 to 1.64 uS.
   * - A5
     - The start-up margin at ss_cold read vqr inside the 5 ns fall of ``init``, after the switches' charge
       had moved it (``doc/failures.rst``, 7.6).
     - medium
     - The lines and reset errors are read at the 99 % point of the fall; a test of the measurement fails
       with the 90 % point.
     - ``buffer``: start-up margin 21.5 us at ss_cold (vqr), 40.6 to 51.0 us at tt, sf and fs. ff_hot stays
       the out-of-reach row.
   * - A6
     - The flat extraction renames the nets and devices inside the cells, so the loop benches' probes and
       the noise shares by block failed (``doc/failures.rst``, 7.2 and 7.4).
     - low
     - Probes by the flat names; the noise shares match each extracted device to a device of the schematic.
     - ``buffer``: ``ac``, ``noise`` and ``cmr`` run at every corner; noise shares at ff_hot in the datasheet.
   * - A7
     - Pins of the cells left on columns that took another pin's exit or merged with the cell's own via
       (``doc/failures.rst``, 7.1 and 7.11), and the first abstract put both supply pins at one place (7.7).
     - low
     - Planned columns for the output stage's east pins, columns that start on a cell's own via, and the
       supply pins 4 um apart.
     - ``macro``: DRC, LVS and the LEF check pass. ``kit_rules.py`` passes on the macro.

7 Review of the gain setting
----------------------------

The plan of the gain setting was reviewed before it was built, and the findings R29 to R33 below came from
that review. The buffer is now the drawn amplifier ``buffer_core`` with the schematic gain network
``gain_net``, and every bench of ``signoff/buffer.toml`` drives ``vcm`` from 0.3 V through 10 kOhm. Results
are from the CI run of commit d11aee0 (``signoff run signoff/buffer.toml``, amplifier extracted, network as
its schematic) and from ``make blocks`` at every corner and crossing for ``gain_net`` alone, unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R29
     - The network's DC current comes out of MNO alone and pushes ``x`` out of its window (ff_hot, 10 MOhm).
     - high
     - Network of ten 4 MOhm rhigh units and an output range of ``vcm`` +- 0.2 V, no nearer a rail than
       0.1 V.
     - ``eeg_ac``: least margin of ``x`` 16.6 mV (ss_cold) to 66.8 mV (sf), but -30.4 mV at ff_hot, where
       ``x`` already misses its window by 13 mV in the follower (``signoff/pending``).
   * - R30
     - The gain error budget did not add up: loaded loop gain, the ``vcm`` source, S_ref and the ratio's
       mismatch all of one sign.
     - high
     - Ru of 4 MOhm, S_ref 200 um wide (2.6 kOhm at ss_cold, 0.082 % of Ru at ss_bcs), ``vcm`` through
       10 kOhm in every bench.
     - ``eeg_ac``: 19.913 (ff_hot) to 19.972 dB (ss_cold), and 19.903 to 20.009 dB over 30 samples at tt.
       Planted fault ``gain_tap_one_unit_off`` is caught by ``eeg_gain_db``.
   * - R31
     - A change of setting late in a wake-up let ``ready`` rise before ``out`` settled.
     - high
     - Every change of the synchronised ``eeg_req`` drops ``ready``, switches the setting and restarts
       the count of the new setting from that edge.
     - ``seq``: the testbench changes the request at every half cycle of a wake-up in both directions,
       including the last cycle before ``ready``, 0 failures. ``eeg_switch``: ``ready`` 84.5 us or more
       after ``out`` settles.
   * - R32
     - A 1.5 ms change of setting missed at the slowest crossing.
     - medium
     - 2.5 ms for a change and for a wake-up in the setting, ``N_MODE`` = ``N_EEG`` = 70 cycles.
     - ``eeg_switch``: a change settles within 833.5 to 1323.0 us, a wake-up within 971.7 to 1586.3 us and
       ``ready`` at 2258.3 us.
   * - R33
     - 1 MOhm of S_unity costs the locked phase margin.
     - high
     - S_unity of a 12 um sg13_hv NMOS and a 4 um sg13_lv PMOS, at most 0.138 MOhm at every level and
       corner (``benches/blocks/gain_net.sp``).
     - ``ac``: phase margin with S_unity in the loop 65.4 to 71.7 deg over the corners, 66.5 deg at worst
       over 30 samples at tt, 64.9 deg at ff, 0 C, 0.55 V (``make crossings``). ``eeg_loop``: 85.2 to
       86.4 deg.
