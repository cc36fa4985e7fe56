.. ----------------------------------------------------------------------------
.. crossings.rst  block benches and the loop at the crossings of the ranges
.. ----------------------------------------------------------------------------

Crossings
=========

1 Runs
------

The locked corners combine slow process with cold, low supply and low reference current, and fast process with
hot, high supply and high current. The ranges also allow the crossings below, which ``make crossings`` runs
outside CI: every block bench in ``benches/blocks`` at each crossing (``scripts/block_corner.py`` writes its
models, temperature and supplies), and the buffer's ``ac`` and ``wake`` benches through ``signoff sim ... --at``
at the three crossings of supply and temperature. The passive crossings have no sign-off corner, so only the
block benches cover them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Supply
     - iref
     - Passives
   * - ss_cold
     - ss
     - 0 C
     - 0.55 V
     - 4 nA
     - wcs
   * - ff_hot_low
     - ff
     - 70 C
     - 0.55 V
     - 6 nA
     - bcs
   * - ss_hot
     - ss
     - 70 C
     - 0.55 V
     - 4 nA
     - wcs
   * - ff_cold
     - ff
     - 0 C
     - 0.65 V
     - 6 nA
     - bcs
   * - ss_bcs
     - ss
     - 0 C
     - 0.55 V
     - 4 nA
     - bcs
   * - ff_wcs
     - ff
     - 70 C
     - 0.65 V
     - 6 nA
     - wcs

2 Buffer loop
-------------

The table below gives the buffer at the crossings of supply and temperature, from one ``make crossings`` on the
tree of this record, with ``bd_input`` extracted from its layout and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain
     - GBW
     - Phase margin
     - Settling
     - Ready margin
     - Start-up margin
   * - ff_hot_low
     - 70.8 dB
     - 8.20 kHz
     - 61.8 deg
     - 293 us
     - 72 us
     - 0 us (missed)
   * - ss_hot
     - 83.0 dB
     - 5.17 kHz
     - 62.2 deg
     - 334 us
     - 32 us
     - 45 us
   * - ff_cold
     - 81.3 dB
     - 10.1 kHz
     - 58.5 deg
     - 305 us
     - 61 us
     - 52 us

Every row of the specification holds at these crossings. The start-up margin misses its own 20 us at ff_hot_low
for the same reason as at ff_hot: vqn sits about 1.6 % above its settled level while init holds x, so it enters its
band only as init falls. It is listed in ``signoff/pending`` under that row. The slow, hot crossing is the GBW
floor of the design (5.17 kHz against the 5 kHz aim), and the least ready margin of a crossing (32 us) is found
there. The window of x misses its 20 mV aim at ff_hot_low (-14.6 mV at the low side) and at ss_hot (18.1 mV at
the high side), while the gain stays above 70 dB.

3 Block benches
---------------

Each block bench ran to its end at every crossing, and no block stopped working. The figures that move most are
below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - First-stage Gm
     - Mirror pole
     - Pseudo-resistor
     - Corner of Cq
     - Least bias start-up margin
     - Shifter current, en high
   * - ss_cold
     - 104 nS
     - 28.2 kHz
     - 0.45 nS
     - 84 Hz
     - 50 us (vqr)
     - 0.002 nA
   * - ff_hot_low
     - 110 nS
     - 30.2 kHz
     - 2.54 nS
     - 563 Hz
     - 0 us (vqn)
     - 1.40 nA
   * - ss_hot
     - 86 nS
     - 23.4 kHz
     - 0.42 nS
     - 80 Hz
     - 38 us (vqn)
     - 0.06 nA
   * - ff_cold
     - 139 nS
     - 34.3 kHz
     - 1.11 nS
     - 255 Hz
     - 55 us (vqn)
     - 0.09 nA
   * - ss_bcs
     - 104 nS
     - 28.2 kHz
     - 0.45 nS
     - 103 Hz
     - 70 us (vqr)
     - 0.002 nA
   * - ff_wcs
     - 110 nS
     - 29.9 kHz
     - 2.54 nS
     - 460 Hz
     - 0.1 us (vqn)
     - 1.45 nA

The first-stage figures come from ``first_stage.sp`` (bd_input as a schematic into fc_load, bias from bench
replicas), the pseudo-resistor and the corner of Cq from ``output_stage.sp`` (classab_out with a stand-in first
stage), the start-up margins from ``bias.sp`` and the shifter current from ``level_down.sp``. The mirror pole stays
above three times the loop's GBW at every crossing, by the least amount at ff_cold (34.3 kHz against 30.4 kHz).
The start-up margin of ``bias.sp`` at ff_hot_low and ff_wcs repeats the vqn miss of the ``wake`` bench.
