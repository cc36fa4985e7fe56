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
models, temperature and supplies), and the buffer's ``ac`` and ``wake`` benches through ``signoff sim ...
--at vdd=0.55,0.65 --at temp=0,70`` at every combination of slow or fast process with either end of the supply
and temperature ranges. Each crossing keeps the reference current, digital supply and passives of its base
corner. The passive crossings have no sign-off corner, so only the block benches cover them.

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
   * - ss_low_hot
     - ss
     - 70 C
     - 0.55 V
     - 4 nA
     - wcs
   * - ss_high_cold
     - ss
     - 0 C
     - 0.65 V
     - 4 nA
     - wcs
   * - ss_high_hot
     - ss
     - 70 C
     - 0.65 V
     - 4 nA
     - wcs
   * - ff_low_cold
     - ff
     - 0 C
     - 0.55 V
     - 6 nA
     - bcs
   * - ff_low_hot
     - ff
     - 70 C
     - 0.55 V
     - 6 nA
     - bcs
   * - ff_high_cold
     - ff
     - 0 C
     - 0.65 V
     - 6 nA
     - bcs
   * - ff_hot
     - ff
     - 70 C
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

The table below gives the buffer at the eight crossings of process, supply and temperature, from one ``make
crossings`` at commit 0024abf, with all five blocks extracted from their layouts. The window of x gives the
margins of x to 8 UT above vssa and below vdda.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain
     - GBW
     - Phase margin
     - Settling
     - Ready margin
     - Start-up margin
     - Window of x
   * - ss_cold
     - 88.6 dB
     - 6.16 kHz
     - 61.9 deg
     - 347 us
     - 18.5 us
     - 40.2 us
     - 144 / 29 mV
   * - ss_low_hot
     - 83.1 dB
     - 5.16 kHz
     - 62.1 deg
     - 334 us
     - 31.7 us
     - 37.5 us
     - 59 / 18 mV
   * - ss_high_cold
     - 89.5 dB
     - 6.22 kHz
     - 62.9 deg
     - 350 us
     - 15.5 us
     - 45.9 us
     - 149 / 125 mV
   * - ss_high_hot
     - 84.3 dB
     - 5.14 kHz
     - 62.6 deg
     - 337 us
     - 29.0 us
     - 32.8 us
     - 60 / 117 mV
   * - ff_low_cold
     - 81.3 dB
     - 10.1 kHz
     - 57.9 deg
     - 303 us
     - 62.7 us
     - 62.6 us
     - 54 / 119 mV
   * - ff_low_hot
     - 71.4 dB
     - 8.19 kHz
     - 61.7 deg
     - 294 us
     - 71.8 us
     - 0 us (missed)
     - -14 / 91 mV
   * - ff_high_cold
     - 81.8 dB
     - 10.1 kHz
     - 58.5 deg
     - 305 us
     - 60.8 us
     - 51.1 us
     - 55 / 218 mV
   * - ff_hot
     - 73.3 dB
     - 8.26 kHz
     - 61.6 deg
     - 301 us
     - 65.2 us
     - 0 us (missed)
     - -13 / 190 mV

Every row of the specification holds at these crossings. The least phase margin is 57.9 deg at fast process,
0 C and 0.55 V, and the GBW floor of the design is 5.14 kHz at slow process and 70 C. The least ready margin is
15.5 us at slow process, 0 C and 0.65 V. The project's start-up margin misses its 20 us at the two crossings
with fast process at 70 C, where vqn sits about 1.6 % above its settled level while init holds x. That row
stands in ``signoff/pending``. The window of x misses its 20 mV aim at fast process and 70 C (-14 mV at the
low side) and at slow process, 70 C and 0.55 V (18 mV at the high side), while the gain stays above 70 dB.

3 Block benches
---------------

Each block bench ran to its end at every crossing, and no block stopped working. The block benches simulate
the schematics without wire loads. The figures that move most are below.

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
     - 105 nS
     - 28.5 kHz
     - 0.45 nS
     - 85 Hz
     - 50 us (vqr)
     - 0.002 nA
   * - ss_low_hot
     - 86 nS
     - 23.6 kHz
     - 0.42 nS
     - 80 Hz
     - 38 us (vqn)
     - 0.06 nA
   * - ss_high_cold
     - 103 nS
     - 28.9 kHz
     - 0.45 nS
     - 85 Hz
     - 49 us (vqr)
     - 0.002 nA
   * - ss_high_hot
     - 84 nS
     - 23.7 kHz
     - 0.42 nS
     - 80 Hz
     - 33 us (vqn)
     - 0.06 nA
   * - ff_low_cold
     - 141 nS
     - 34.5 kHz
     - 1.11 nS
     - 260 Hz
     - 59 us (vqn)
     - 0.09 nA
   * - ff_low_hot
     - 110 nS
     - 30.5 kHz
     - 2.54 nS
     - 567 Hz
     - 0.09 us (vqn)
     - 1.40 nA
   * - ff_high_cold
     - 139 nS
     - 34.6 kHz
     - 1.11 nS
     - 257 Hz
     - 56 us (vqn)
     - 0.09 nA
   * - ff_hot
     - 110 nS
     - 30.2 kHz
     - 2.54 nS
     - 564 Hz
     - 0.01 us (vqn)
     - 1.45 nA
   * - ss_bcs
     - 105 nS
     - 28.5 kHz
     - 0.45 nS
     - 103 Hz
     - 71 us (vqr)
     - 0.002 nA
   * - ff_wcs
     - 110 nS
     - 30.2 kHz
     - 2.54 nS
     - 464 Hz
     - 0.01 us (vqn)
     - 1.45 nA

The first-stage figures come from ``first_stage.sp`` (bd_input as a schematic into fc_load, bias from bench
replicas), the pseudo-resistor and the corner of Cq from ``output_stage.sp`` (classab_out with a stand-in first
stage), the start-up margins from ``bias.sp`` and the shifter current from ``level_down.sp``. The mirror pole
stays above three times the loop's GBW at every crossing, by the least amount at fast process and 0 C (34.5 kHz
against 30.4 kHz at 0.55 V). The start-up margin of ``bias.sp`` at fast process and 70 C repeats the vqn miss
of the ``wake`` bench.
