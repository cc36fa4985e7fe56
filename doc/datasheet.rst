.. ----------------------------------------------------------------------------
.. datasheet.rst  datasheet of the bulk-driven rail-to-rail buffer
.. ----------------------------------------------------------------------------

Bulk-driven rail-to-rail buffer, IHP SG13G2
===========================================

1 Description
-------------

The buffer is a hard-macro unity-gain amplifier for the ECG path of a wearable chip. It runs from a 0.55 to
0.65 V analog rail, draws 68.5 nW at 0.6 V and 27 C (section 4), drives 5 pF rail to rail, and wakes from
power-down under a small sequencer in the 1.2 V domain, so that the front end can be duty-cycled between
heartbeats.

The input stage drives three pairs of sg13_lv PMOS at their n-wells, split 1:2:2, and recycles the scaled
currents of the outer pairs through cross-connected NMOS mirrors into a folded summing load. Its
transconductance is (3K + 2) gmb1, with gmb1 the bulk transconductance of a unit device and K = 2.5 the gain
of each recycling mirror, so the weak bulk transconductance is raised about ninefold without added current. A
class-AB output with a quasi-floating PMOS gate follows, with a 2.25 pF Miller capacitor in series with a
1.5 MOhm nulling resistor, which moves the capacitor's zero into the left half-plane. Every block is a
hand-written SPICE subcircuit on the kit's devices, and every block is drawn from the kit's PCells (section 10).

The block diagram below shows the five leaf cells under the wrapper ``buffer`` and the sequencer.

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

The macro ``buffer`` (``spice/buffer.spice``) has the pins below, in the order of its subcircuit.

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
   * - ``inn``
     - input
     - rail to rail
     - inverting input, tied to ``out`` in the follower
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
   * - ``en``, ``init``
     - output
     - to the pins of the same names of ``buffer``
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
``signoff run signoff/buffer.toml``, the sign-off run of commit 3f48835. Least and greatest are over the five corners, or
over 30 mismatch samples where the row says so, and the typical figure is the one at tt. The transistor rows
simulate all five blocks extracted from their layouts (capacitance only). The wires between the blocks are
still estimated loads in ``buffer_core``, and the well junctions of the inputs and the pseudo-resistor stand
in the wrapper, because the extraction carries none. The sequencer's rows come from Icarus and from the routed
layout of the stock flow. Rows marked stretch gate nothing, and a row marked missed stands in
``signoff/pending`` with its reason.

.. include:: datasheet_table.rst

The input noise at 100 Hz is set by the first stage. The ``noise`` bench prints each block's share, and at
ff_hot, the noisiest corner, the input stage carries 75.5 % of the noise power, the summing load 24.1 %, the
output stage 0.3 % and the bias 0.1 % (``signoff sim signoff/buffer.toml noise --corner ff_hot``, all five
blocks extracted).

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

In the ``wake`` bench of the same run, every bias line is within 1 % of its settled level at least 43.0 us
before ``init`` falls at tt, ss_cold, sf and fs, but not at ff_hot. There ``vqn`` sits about 1.6 % above its
settled level while ``init`` holds ``x``, so it enters its band only as ``init`` falls. This row of the
project's own stands in ``signoff/pending``, and the output still settles before ``ready`` at every corner.

6 Power-down
------------

With ``en`` low the reference branch is opened, every bias line is clamped to a rail, the mirror gates of
the summing load are pulled to ``vdda``, and ``out`` is high impedance. The next wake-up therefore starts from
the same state every time. The power-down current at ff_hot, the corner with the most leakage, is plotted by
block below, from the ``pd`` bench of the same run.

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

The table below compares the model with the transistors in the loop of the ``ac`` bench, from the ``model``
bench of the sign-off run of commit 3f48835. The transistor figures are those of the five blocks extracted.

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
     - 8.58 / 8.65
     - 7.08 / 7.14
     - 9.41 / 9.44
     - 8.60 / 8.67
     - 8.51 / 8.58
   * - GBW error of the model (%)
     - 0.78
     - 0.86
     - 0.26
     - 0.77
     - 0.78
   * - DC loop gain, model / transistors (dB)
     - 83.1 / 82.7
     - 87.5 / 87.3
     - 73.8 / 73.4
     - 83.4 / 83.2
     - 82.3 / 81.9
   * - Phase margin, model / transistors (deg)
     - 68.0 / 68.5
     - 71.7 / 72.3
     - 65.8 / 66.3
     - 68.2 / 68.7
     - 68.0 / 68.6
   * - Supply current, model / transistors (nA)
     - 114.1 / 114.1
     - 84.7 / 84.7
     - 158.4 / 158.1
     - 115.1 / 115.0
     - 113.8 / 113.7
   * - Slew rate of the model, 10 to 90 % of a 0.1 V to vdda - 0.1 V step (V/ms)
     - 10.7
     - 7.46
     - 13.4
     - 10.7
     - 10.6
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
     - 136.3
     - 121.4
     - 141.0
     - 136.9
     - 135.0
   * - From ``.ac``
     - 135.6
     - 121.4
     - 135.4
     - 136.1
     - 134.4
   * - From ``.noise``
     - 135.6
     - 121.4
     - 135.2
     - 136.1
     - 134.4
   * - Spread (%)
     - 0.52
     - 0.00
     - 4.31
     - 0.61
     - 0.51

At ff_hot the expression reads 4.3 % high, because the recycling sinks sit near 4 UT and take part of the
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
unknown output after reset. Both are benches of the sign-off, and the table below gives their figures from
the sign-off run of commit 3f48835.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Bench
   * - Testbench checks, N_INIT 4 and N_SETTLE 5 with N_INIT 2 and N_SETTLE 3
     - 13704
     - ``seq``
   * - Testbench failures
     - 0
     - ``seq``
   * - Setup slack, slow / fast corner
     - 30514.8 / 30515.3 ns
     - ``flow``
   * - Hold slack, slow / fast corner
     - 0.197 / 0.125 ns
     - ``flow``
   * - Violations left by the detailed router
     - 0
     - ``flow``

The flow's report in the same run gives 40 standard cells (637 um2, 7 of them flip-flops) on a die of 96.5 um
by 96.5 um, placed at 15 % so that the stock power grid fits. The flow writes one extraction, and both corners
are timed with it. The flow's own ``make lvs`` fails as installed, so the sequencer has no LVS. The routed
block is shown below.

.. image:: plots/wake_seq_routed.png

10 Layout
---------

Every block is drawn by its own short KLayout script in ``layout/`` from the kit's PCells, with its sizes in
one table that the script checks against the schematic, and with no general router. Each block has a
configuration of kind analog in ``signoff/`` that runs the kit's DRC deck, LVS, the extraction (capacitance
only) and one row on the block alone at the five corners, from a bench that loads the block with its next
stage. The table below gives each block's size and row, from ``signoff run`` on its configuration at commit
3f48835. ``level_down`` is one cell that the macro uses twice.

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
     - 70.7 x 35.1 um, 2481 um2
     - output resistance at ``x``, at least 1.43 GOhm
     - 0.77 GOhm (ff_hot, missed) to 3.46 GOhm (ss_cold)
   * - ``classab_out``
     - 64.6 x 39.9 um, 2578 um2
     - output stage transconductance at 40 kHz, at least 1.26 uS
     - 1.44 uS (ss_cold) to 1.63 uS (ff_hot)
   * - ``bias_mirror``
     - 181.3 x 130.6 um, 23676 um2
     - start-up of the slowest line from ``en``, at most 102 us
     - 66.6 us (sf) to 121.9 us (ff_hot, missed)
   * - ``level_down``
     - 9.5 x 10.6 um, 101 um2
     - power-down leakage at ff_hot, at most 0.5 nA
     - 0.30 nA

Every block passes DRC and LVS. The two missed rows stand in ``signoff/pending`` with their reasons, each out
of reach after three recorded attempts: at ff_hot ``x`` sits 13 mV below its window, so the summing load's
cascode and the recycling sink under it are not saturated, and ``vqn`` sits 1.6 % above its settled level
through ``init``. An ``x`` raised by an output NMOS of two units in series met the first row (1.69 GOhm at
ff_hot) but cut the least gain over the input range from 43.5 to 34.8 dB there, in ``signoff run`` on a
working copy with every block extracted (``signoff/attempts/fc_load_rout_gohm_3.txt``), so it was not kept.
The project's own check of LU.b and the wide-line spacing (``scripts/kit_rules.py``) passes on every block.

The input stage ``bd_input`` places each bulk-driven PMOS unit in its own n-well, in one row with a dummy at
each end. MP1 and MP2 are drawn as two half units each, so that all three pairs share the centre of the row,
and the NMOS recycling mirrors are interleaved in common centroid. ``fc_load`` draws its PMOS mirror as half
units in common centroid between dummies, and each cascode pair side by side in one orientation.
``classab_out`` places Cc and Cq over its transistor rows, with Cq's bottom plate on ``x``, its two divider
diodes each in its own n-well side by side, and the 14 rhigh units of the nulling resistor side by side under
Cc, left of the rows, with one implant and salicide block over the whole group. ``bias_mirror`` draws every
series stack as one chain, interleaves the current units of each line, and keeps the replicas of the output
pair on its bottom edge, which will face ``classab_out``. Its control lines run on the top tracks of each
channel behind a ``vssa`` track, and a channel that carries both the enables and the ``init`` lines has a
second ``vssa`` track between the two groups. The drawn blocks are shown below.

.. image:: plots/bd_input_layout.png

.. image:: plots/fc_load_layout.png

.. image:: plots/classab_out_layout.png

.. image:: plots/bias_mirror_layout.png

.. image:: plots/level_down_layout.png
