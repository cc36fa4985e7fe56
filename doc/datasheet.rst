.. ----------------------------------------------------------------------------
.. datasheet.rst  datasheet of the bulk-driven rail-to-rail buffer
.. ----------------------------------------------------------------------------

Bulk-driven rail-to-rail buffer, IHP SG13G2
===========================================

1 Description
-------------

The buffer is a hard-macro unity-gain amplifier for the ECG path of a wearable chip. It runs from a 0.55 to
0.65 V analog rail, draws 67.2 nW at 0.6 V and 27 C (section 4), drives 5 pF rail to rail, and wakes from
power-down under a small sequencer in the 1.2 V domain, so that the front end can be duty-cycled between
heartbeats.

The input stage drives three pairs of sg13_lv PMOS at their n-wells, split 1:2:2, and recycles the scaled
currents of the outer pairs through cross-connected NMOS mirrors into a folded summing load. Its
transconductance is (3K + 2) gmb1, with gmb1 the bulk transconductance of a unit device and K = 2.5 the gain
of each recycling mirror, so the weak bulk transconductance is raised about ninefold without added current. A
class-AB output with a quasi-floating PMOS gate follows, with a 2.25 pF Miller capacitor in series with a
1.5 MOhm nulling resistor, which moves the capacitor's zero into the left half-plane. Every block is a
hand-written SPICE subcircuit on the kit's devices, and every block is drawn from the kit's PCells. The five
blocks are assembled into one drawn macro of 250.48 x 253.425 um with a supply ring and its pins on the edge,
signed off as a whole, with a LEF for the chip's floorplan (section 10).

The block diagram below shows the five leaf cells of the drawn amplifier ``buffer_core`` and the sequencer.
In ``buffer`` the gain network ``gain_net`` closes the loop from ``out`` to the inverting input (section 2).

.. code-block:: text

               1.2 V domain           |              0.6 V analog macro (buffer)
                                      |
    en_req --> wake_seq --- en -------+--> level_down --> en_a, en_ab ---> clamps and start-up kicks
    clk32k --> (SV)     --- init -----+--> level_down --> init_ab -------> resets, precharge, boost copies
               ready <--              |
                                      |   iref --> bias_mirror --> vbp vbg vbnc vbpc vqp vqn vqr vqg
                                      |
                                      |   inp, inn --> bd_input --sp,sn--> fc_load --x--> classab_out --> out (5 pF)
                                      |                                                   ^ Cc + Rz(rhigh)|
                                      |                                                   +---------------+

2 Pins
------

The buffer ``buffer`` (``spice/buffer.spice``) has the pins below, in the order of its subcircuit. It is the
drawn amplifier ``buffer_core`` with the gain network ``gain_net``, which closes the follower inside with
``eeg`` low and sets a gain of 10 about ``vcm`` with ``eeg`` high.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Pin
     - Direction
     - Level
     - Function
   * - ``vdda``
     - supply
     - 0.55 to 0.65 V
     - analog supply
   * - ``vssa``
     - supply
     - 0 V
     - analog ground and substrate
   * - ``inp``
     - input
     - rail to rail
     - non-inverting input, the n-wells of one side of the input stage
   * - ``out``
     - output
     - rail to rail
     - drives up to 5 pF, high impedance in power-down
   * - ``iref``
     - input
     - near ``vdda``
     - reference current, 5 nA nominal, drawn out of the pin
   * - ``en``
     - input
     - 0 or 1.2 V
     - high enables the bias, low is power-down
   * - ``init``
     - input
     - 0 or 1.2 V
     - high precharges ``out`` to mid-rail, resets both output gates and boosts the bias
   * - ``vcm``
     - input
     - 0.25 to 0.35 V
     - reference of the gain setting, through at most 10 kOhm
   * - ``eeg``, ``eeg_b``
     - input
     - 0 or 1.2 V
     - ``eeg`` high and ``eeg_b`` low select the gain of 10, the reverse the follower

The drawn macro ``buffer_core`` has the pins of the amplifier, with ``inn`` where the buffer has the
network's pins. The pin map below gives each pin's place on its edge, from the LEF that ``layout/write_lef.py`` writes
from the GDS, with the origin at the south-west corner of the 250.48 x 253.425 um macro. Each signal pin is a
0.3 um wide, 2 um deep shape at the edge; each supply pin is 4 um along the edge on its ring. The LEF
obstructs every metal from Metal1 to TopMetal1 over the macro but the pins.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 58

   * - Pin
     - Edge
     - Layer
     - Place on the edge (um)
   * - ``vdda``
     - west
     - Metal4
     - y 70.0 to 74.0, a stub across the ``vssa`` ring to the ``vdda`` ring (3 to 5 um inside the edge)
   * - ``vssa``
     - west
     - Metal3
     - y 62.0 to 66.0, on the ``vssa`` ring (0 to 2 um inside the edge)
   * - ``inp``
     - south
     - Metal3
     - x 190.83 to 191.13
   * - ``inn``
     - south
     - Metal3
     - x 184.83 to 185.13
   * - ``out``
     - west
     - Metal4
     - y 98.20 to 98.50
   * - ``iref``
     - north
     - Metal3
     - x 90.85 to 91.15
   * - ``en``
     - east
     - Metal4
     - y 109.40 to 109.70
   * - ``init``
     - east
     - Metal4
     - y 110.20 to 110.50

The sequencer ``wake_seq`` (``rtl/wake_seq.sv``) sits in the 1.2 V domain and has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - ``clk``
     - input
     - 32.768 kHz clock
   * - ``rst_n``
     - input
     - asynchronous reset to power-down, active low
   * - ``en_req``
     - input
     - wake-up request, asynchronous, synchronised by two flip-flops
   * - ``eeg_req``
     - input
     - request of the gain setting, asynchronous, synchronised by two flip-flops
   * - ``en``, ``init``, ``eeg``, ``eeg_b``
     - output
     - to the pins of the same names of ``buffer``; ``eeg`` stays low while ``en`` is low
   * - ``ready``
     - output
     - high once the output has settled

3 Operating conditions
----------------------

The buffer is specified over the conditions below. The five sign-off corners combine them as tt (typical
process, 0.6 V, 27 C, 5 nA), ss_cold (slow process, 0.55 V, 0 C, 4 nA, passives wcs), ff_hot (fast process,
0.65 V, 70 C, 6 nA, passives bcs), and sf and fs (skewed processes at 0.6 V, 27 C and 5 nA), where the
class-AB current and the power-down state rest on NMOS and PMOS moving apart. The crossings of these ranges
are recorded in ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Least
     - Typical
     - Greatest
     - Unit
   * - Analog supply ``vdda``
     - 0.55
     - 0.6
     - 0.65
     - V
   * - Logic supply of ``en`` and ``init``
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference current into ``iref``
     - 4
     - 5
     - 6
     - nA
   * - Load capacitance on ``out``
     -
     -
     - 5
     - pF
   * - Source resistance at ``inp``
     -
     - 100
     -
     - kOhm
   * - Sequencer clock
     -
     - 32.768
     -
     - kHz

4 Electrical characteristics
----------------------------

The table below gives every row of the specification and the project's own rows with the figures of one
``signoff run signoff/buffer.toml``, in the CI run of commit 862359c. Least and greatest are over the five
corners, or over 30 mismatch samples where the row says so, and the typical figure is the one at tt. The
transistor rows simulate the drawn amplifier extracted from its layout (capacitance only), with the wires
between the blocks extracted, and the gain network as its schematic. The well junctions of the inputs and of
the pseudo-resistor stand in the benches' surroundings, because the extraction carries none. Every bench
draws ``iref`` through a cascode NMOS sink, within 0.32 % of the corner's value in that run. The sequencer's
rows come from Icarus and from the routed layout of the stock flow. Rows marked stretch gate nothing, and a
row marked missed stands in ``signoff/pending`` with its reason. The noise density is given with the input
at mid-rail.

.. include:: datasheet_table.rst

The input noise at 100 Hz is set by the first stage. The density rises toward the upper end of the input
range, because the bulk transconductance falls as the reverse bias of the input wells grows. With the input
at ``vdda`` - 0.1 V the ``noise`` bench gives 2.90 to 3.19 uV/rtHz over the corners, 3.19 at ff_hot, and at
slow process and 70 C the density at mid-rail exceeds 3 uV/rtHz (``doc/crossings.rst``). The bench prints
each block's share with the input at mid-rail, and at ff_hot, the noisiest corner, the input stage carries
80.1 % of the noise power, the summing load 19.5 %, the output stage 0.3 %, the bias 0.1 % and the gain
network less than 0.01 % (``noise`` bench of the same run). Each device of the flat extraction is booked to
its block by matching it to a device of the schematic.

The loop gain and phase at the five corners are plotted below, from the ``ac`` bench of the same run.

.. image:: plots/loop_gain.png

The offset of 30 mismatch samples at tt is plotted below, from the ``offset`` bench of the same run.

.. image:: plots/offset_histogram.png

5 Wake-up
---------

A wake-up is started by raising ``en_req``. The sequencer synchronises it, raises ``en`` and ``init``
together, drops ``init`` after N_INIT = 4 clock cycles and raises ``ready`` after N_SETTLE = 5 more. While
``init`` is high, ``out`` is held at mid-rail, the PMOS output gate ``gp`` is reset to a boosted copy of
``vqp``, the high-impedance node ``x`` is reset to ``vqn``, and each bias line is kicked past its level by a
capacitor on the level-shifted ``en`` and then trimmed by its replica. When ``init`` falls the loop settles
from mid-rail to the input. The timing is given in the table below in rising clock edges after the request,
and as the time from ``en_req`` for a request that arrives just after a clock edge.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Event
     - Clock edge
     - Time from ``en_req``
   * - ``en`` and ``init`` rise
     - 3rd
     - 91.6 us
   * - ``init`` falls
     - 7th
     - 213.6 us
   * - ``ready`` rises
     - 12th
     - 365.8 us (``wake`` bench)

The first two times are the edge counts at 30.52 us a cycle, and the third is measured at tt. A request that
arrives just before a clock edge gains up to one cycle. The output settles within 1 % of its final value
before ``ready`` at every corner. The slowest case is an input at 0.1 V, because the output starts from
mid-rail, and the settling figures are in section 4. The wake-up at the three input levels at tt is plotted
below, from the ``wake`` bench of the same run.

.. image:: plots/wake.png

In the ``wake`` bench of the same run, every bias line is within 1 % of its settled level at least 42.8 us
before ``init`` falls at ss_cold, where ``vqr`` is the last, 42.3 us at tt, 48.8 us at sf and 34.1 us at fs,
where ``vqn`` is the last, but not at ff_hot. There ``vqn`` sits about 2.1 % above its
settled level while ``init`` holds ``x``, so it enters its band only as ``init`` falls. This row of the
project's own stands in ``signoff/pending``, and the output still settles before ``ready`` at every corner.

6 Power-down
------------

With ``en`` low the reference branch is opened, every bias line is clamped to a rail, the mirror gates of
the summing load are pulled to ``vdda``, and ``out`` is high impedance. The next wake-up therefore starts from
the same state every time. The supply current of the whole macro through the fall of ``en`` at ff_hot, the
corner with the most leakage, is plotted below, from the ``pd`` bench of the same run. The macro has one
``vdda`` pin, so the current is not taken apart by block.

.. image:: plots/pd_current.png

7 Integration rules
-------------------

The rules below are the integrator's. Each one comes from a case that the IP cannot check by itself.

- The sequencer cannot see ``vdda``. The chip must raise ``en_req`` only while ``vdda`` is within 0.55 to
  0.65 V, and drop it before ``vdda`` leaves that range, because ``ready`` would otherwise rise over a dead or
  recovering amplifier.
- ``iref`` must be a current of 4 to 6 nA drawn out of the pin by an NMOS sink, present whenever ``en`` is high.
- ``en`` and ``init`` must come from the sequencer through 1.2 V kit cells. ``init`` must never be high while
  ``en`` is low.
- The load on ``out`` must stay at or below 5 pF, since the phase margin is specified at that load.
- ``inp`` and ``inn`` are n-wells. Their junctions to the substrate load the source, and a source below
  ``vssa`` forward-biases them.
- No wire of the chip may cross the macro. Its LEF obstructs every metal from Metal1 to TopMetal1 over the
  whole box but the pins, because ``x``, ``gp`` and the bias lines run on Metal3 and Metal4 without a shield,
  and the coupling budget of section 10.1 holds only for the macro's own control lines.

8 Behavioural model
-------------------

The behavioural model ``model/buffer.va`` is written for OpenVAF and has the pins of the macro in the same
order, so that it can replace the transistors in a top-level simulation. It is continuous in time. The first
stage is a transconductance ``gm1`` behind an equivalent pole ``fp1``, limited by a tanh to the current that
slews the Miller capacitor, into the node ``x`` with its resistance ``r1`` and capacitance. The Miller branch is
``cc`` in series with ``rz``. The output stage
is an NMOS transconductance ``gmn`` from ``x`` plus the PMOS gate's, coupled from ``x`` above the corner
``fq``. The output has smooth limits near both rails, the input an offset and the capacitance of its wells.
``en`` scales every current smoothly, ``init`` holds ``out`` at mid-rail and ``x`` at its level, and the
supply draws the quiescent current ``iq``.

The parameters are fitted by ``scripts/fit_model.py`` from block runs at the same corner, never from the loop
that the model is compared with: the first stage's Gm, output resistance, saturated current and offset from
``bd_input`` (extracted) with ``fc_load``, the output stage's transconductances, output resistance and limits
from ``classab_out``, the bias levels from ``bias_mirror`` with both level shifters, Cc from the drawn size
of the Miller capacitor with the kit's MIM capacitance, and the nulling resistor ``rz`` from its extracted
rhigh units simulated alone at the corner. The ``model`` bench runs the blocks, fits, compiles the
model and writes the card ``buffer_model.spice`` into its run folder. A top-level deck loads the model with
``pre_osdi buffer.osdi`` and includes that card, which defines ``buffer`` on the model.

The table below compares the model, with the card that the ``model`` bench fits at the corner, with the
transistors in the loop of the ``ac`` bench, from the ``model`` bench of the CI run of commit 862359c. The
transistor figures are those of the amplifier extracted, in the loop of the ``ac`` bench with the gain
network's S_unity.

.. list-table::
   :header-rows: 1
   :widths: 35 13 13 13 13 13

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - GBW, model / transistors (kHz)
     - 8.35 / 8.30
     - 7.07 / 7.02
     - 8.84 / 8.74
     - 8.37 / 8.32
     - 8.28 / 8.23
   * - GBW error of the model (%)
     - 0.59
     - 0.63
     - 1.07
     - 0.59
     - 0.61
   * - DC loop gain, model / transistors (dB)
     - 82.6 / 82.2
     - 87.5 / 87.3
     - 72.9 / 72.4
     - 82.8 / 82.6
     - 82.2 / 81.8
   * - Phase margin, model / transistors (deg)
     - 66.3 / 65.7
     - 70.5 / 70.2
     - 64.4 / 63.7
     - 66.4 / 65.9
     - 66.4 / 65.8
   * - Supply current, model / transistors (nA)
     - 111.8 / 111.7
     - 86.0 / 86.0
     - 150.7 / 150.3
     - 112.6 / 112.5
     - 111.5 / 111.4
   * - Slew rate of the model, 10 to 90 % of a 0.1 V to vdda - 0.1 V step (V/ms)
     - 10.6
     - 7.56
     - 12.8
     - 10.6
     - 10.5
   * - Nulling resistor ``rz`` from the extracted units (MOhm)
     - 1.50
     - 1.99
     - 1.02
     - 1.50
     - 1.50
   * - Gm of the first stage (nS)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - From the expression
     - 133.9
     - 122.0
     - 133.7
     - 134.5
     - 132.7
   * - From ``.ac``
     - 133.2
     - 121.9
     - 128.1
     - 133.6
     - 131.9
   * - From ``.noise``
     - 133.1
     - 121.9
     - 127.9
     - 133.6
     - 131.9
   * - Spread (%)
     - 0.58
     - 0.06
     - 4.52
     - 0.67
     - 0.58

At ff_hot the expression reads 4.5 % high, because the recycling sinks sit near 4 UT and take part of the
signal current, which the expression counts in full. Long runs of the model (an ECG-like input of 5 s, a DC
sweep and a slow sine) are made by ``make records`` outside CI and recorded in ``doc/records.rst``. The model
is linear apart from its slew and output limits, so those records show the model's behaviour and the
simulator's floor, not the distortion of the transistors.

9 Sequencer
-----------

The sequencer is synthesised from ``rtl/wake_seq.sv`` and taken through the kit's stock OpenROAD flow by
``flow/run_flow.sh``, with the slow and fast standard-cell corners, a 5 % derate early and late, and the
32.768 kHz clock as its constraint. Its self-checking testbench ``tb/wake_seq_tb.sv`` runs in Icarus around a
reference model of the sequence. It sweeps the request across the clock period, sends pulses shorter than a
cycle, drops the request in every state, wakes back to back and resets in each state, and it fails on any
unknown output after reset. With ``eeg_req`` it changes the setting at every half cycle of a wake-up in both
directions, from a cycle before ``en_req`` to three cycles after ``ready``, and after ``ready``, back to back,
while ``en`` is low and at 800 seeded random times. Both are benches of the sign-off, and the table below
gives their figures from the CI run of commit 862359c.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Bench
   * - Testbench checks over three sets of N_INIT, N_SETTLE, N_MODE and N_EEG (4 5 70 70, 2 3 6 4, 3 2 4 7)
     - 386141
     - ``seq``
   * - Testbench failures
     - 0
     - ``seq``
   * - Setup slack, slow / fast corner
     - 30514.7 / 30515.2 ns
     - ``flow``
   * - Hold slack, slow / fast corner
     - 0.194 / 0.118 ns
     - ``flow``
   * - Violations left by the detailed router
     - 0
     - ``flow``

The flow's report (``make flow-png`` on commit d11aee0) gives 110 standard cells (1687 um2, 16 of them
flip-flops, 12 timing-repair and 5 clock buffers) on a die of 136.6 um by 136.6 um, placed at 15 % so that the
stock power grid fits. The flow writes one extraction, and both corners are timed with it. The flow's own
``make lvs`` fails as installed, so the sequencer has no LVS. The routed block is shown below.

.. image:: plots/wake_seq_routed.png

10 Layout
---------

Every block is drawn by its own short KLayout script in ``layout/`` from the kit's PCells, with its sizes in
one table that the script checks against the schematic, and with no general router. Each block has a
configuration of kind analog in ``signoff/`` that runs the kit's DRC deck, LVS, the extraction (capacitance
only) and one row on the block alone at the five corners, from a bench that loads the block with its next
stage. The table below gives each block's size and row, from ``signoff run`` on its configuration at commit
862359c (its CI run). ``level_down`` is one cell that the macro uses twice.

.. list-table::
   :header-rows: 1
   :widths: 14 18 36 32

   * - Block
     - Size
     - Row (extracted)
     - Figure, least to greatest over the corners
   * - ``bd_input``
     - 232.5 x 40.2 um, 9334 um2
     - transconductance into held summing nodes, at least 70 nS
     - 128.2 nS (ss_cold) to 142.1 nS (fs)
   * - ``fc_load``
     - 70.7 x 39.9 um, 2820 um2
     - output resistance at ``x``, at least 1.43 GOhm
     - 0.77 GOhm (ff_hot, missed) to 3.47 GOhm (ss_cold)
   * - ``classab_out``
     - 64.6 x 39.9 um, 2578 um2
     - output stage transconductance at 40 kHz, at least 1.26 uS
     - 1.44 uS (ss_cold) to 1.64 uS (ff_hot)
   * - ``bias_mirror``
     - 230.6 x 132.6 um, 30572 um2
     - start-up of the slowest line from ``en``, at most 102 us
     - 73.2 us (sf) to 121.9 us (ff_hot, missed)
   * - ``level_down``
     - 9.5 x 10.6 um, 101 um2
     - power-down leakage at ff_hot, at most 0.5 nA
     - 0.30 nA

Every block passes DRC and LVS. The two missed rows stand in ``signoff/pending`` with their reasons, each out
of reach after three recorded attempts: at ff_hot ``x`` sits 13 mV below its window, so the summing load's
cascode and the recycling sink under it are not saturated, and ``vqn`` sits 2.1 % above its settled level
through ``init``. An ``x`` raised by an output NMOS of two units in series met the first row (1.69 GOhm at
ff_hot) but cut the least gain over the input range from 43.5 to 34.8 dB there, in ``signoff run`` on a
working copy with every block extracted (``signoff/attempts/fc_load_rout_gohm_3.txt``), so it was not kept.
The project's own check of LU.b and the wide-line spacing (``scripts/kit_rules.py``) passes on every block
and on the macro.

The input stage ``bd_input`` places each bulk-driven PMOS unit in its own n-well, in one row with a dummy at
each end. MP1 and MP2 are drawn as two half units each, so that all three pairs share the centre of the row,
and the NMOS recycling mirrors are interleaved in common centroid. ``fc_load`` draws its PMOS mirror as half
units in common centroid between dummies, and each cascode pair side by side in one orientation.
``classab_out`` places Cc and Cq over its transistor rows, with Cq's bottom plate on ``x``, its two divider
diodes each in its own n-well side by side, and the 14 rhigh units of the nulling resistor side by side under
Cc, left of the rows, with one implant and salicide block over the whole group. MPO is eight fingers of the
replicas' 0.5 um unit. ``bias_mirror`` draws every series stack as one chain and interleaves the current units
of each line. The replicas of the output pair (the two vqp stacks, the two MPO stacks of vqn and the twelve
MNO units) sit in the middle of its two bottom rows between the 72 boost columns, on the south edge that faces
``classab_out`` in the macro. Its control lines run on the top tracks of each channel behind a ``vssa``
track, and a channel that carries both the enables and the ``init`` lines has a second ``vssa`` track between
the two groups.

10.1 The macro
~~~~~~~~~~~~~~

``layout/buffer_core.py`` assembles the macro ``buffer_core`` from the five drawn cells in three rows, from one table of rows,
channels, spines and pins, with straight metal and no router: Metal3 runs north to south and Metal4 east to
west. The input stage is the south row, farthest from the control lines. The output stage, mirrored so that
its pins face north, the summing load and the two level shifters form the middle row, and the bias mirror
the north row, with its replicas of the output pair facing the output stage across the wide channel. In that
channel ``x`` takes the south track beside its two cells, a ``vssa`` track lies between it and the rest,
and the control lines take the north tracks behind a second ``vssa`` track. ``vssa`` (0 to 2 um from the
edge) and ``vdda`` (3 to 5 um) form a ring of Metal3 sides and Metal4 bands, 2 um wide for a macro current
of about 0.13 uA. The macro is 250.48 x 253.425 um (63478 um2). Its pins are in section 2.

``layout/write_lef.py`` writes the abstract ``build/lef/buffer_core.lef`` from the GDS: the size, each pin with
its layer and shape from the pin shapes and labels, and on each metal from Metal1 to TopMetal1 an
obstruction of the whole box but the pins. ``signoff run signoff/macro.toml`` in the CI run of commit 862359c passes DRC
and LVS of the whole macro (every device of the five cells against ``spice/buffer_core.spice``), the extraction
and the check of the LEF, and the rows below, each on the whole extracted macro at the five corners, with the gain network beside
it as its schematic in the unity setting.

.. list-table::
   :header-rows: 1
   :widths: 46 14 20 20

   * - Row on the whole extracted macro
     - Limit
     - Least
     - Greatest
   * - DC open-loop gain (dB)
     - at least 50
     - 72.4 (ff_hot)
     - 87.3 (ss_cold)
   * - Unity-gain frequency (kHz)
     - at least 4
     - 7.02 (ss_cold)
     - 8.74 (ff_hot)
   * - Phase margin (deg)
     - at least 55
     - 63.7 (ff_hot)
     - 70.2 (ss_cold)
   * - Output within 1 % after the rise of ``en`` (us)
     - at most 400
     - 292.7 (tt)
     - 305.0 (ss_cold)
   * - ``ready`` after the rise of ``en`` (us)
     - at most 400
     - 365.73 (tt)
     - 365.82 (ss_cold)
   * - ``ready`` after the output settled (us)
     - at least 0
     - 60.8 (ss_cold)
     - 73.0 (tt)
   * - An edge of ``init``: left on ``x``, ``gp``, ``inp`` after its spike (mV)
     - at most 2
     - 1.03, 0.74, 0.007 (ss_cold)
     - 1.61, 1.50, 0.014 (ff_hot)
   * - An edge of ``en``: left on ``x``, ``gp``, ``inp`` after its spike (mV)
     - at most 2
     - 0.67, 0.55, 0.010 (ss_cold)
     - 1.28, 0.75, 0.017 (ff_hot)

The ``coupling`` bench steps ``en`` or ``init`` by 10 mV in 5 ns at the operating point and scales the
response to the full 1.2 V edge. Within the first microsecond the spike on ``x`` and ``gp`` reaches 38 mV for
an edge of ``init`` and 15 mV for one of ``en`` at ff_hot, which the loop takes back; what is left from 2 to
40 us is the figure above, against the 2 mV budget of the reset errors. The extracted coupling capacitances
at ff_hot are 1.70 fF from ``init`` to ``x``, 0.88 fF from ``init_ab`` to ``gp``, 0.71 fF from ``en`` to
``x``, 0.61 fF from ``init`` to ``gp`` and 0.44 fF from ``en_ab`` to ``x``; no control line couples to
``inp`` or ``inn``. The macro is shown below.

.. image:: plots/buffer_core_layout.png

The drawn blocks are shown below.

.. image:: plots/bd_input_layout.png

.. image:: plots/fc_load_layout.png

.. image:: plots/classab_out_layout.png

.. image:: plots/bias_mirror_layout.png

.. image:: plots/level_down_layout.png
