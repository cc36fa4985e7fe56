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
crossings`` at commit 8f75390, on the whole macro extracted from its layout. The window of x gives the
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
     - 87.3 dB
     - 7.14 kHz
     - 72.5 deg
     - 298 us
     - 68.1 us
     - 21.5 us
     - 146/28 mV
   * - ss_low_hot
     - 81.9 dB
     - 5.97 kHz
     - 68.6 deg
     - 318 us
     - 47.6 us
     - 28.7 us
     - 59/18 mV
   * - ss_high_cold
     - 88.2 dB
     - 7.25 kHz
     - 73.2 deg
     - 300 us
     - 66.2 us
     - 38.1 us
     - 149/125 mV
   * - ss_high_hot
     - 83.0 dB
     - 5.96 kHz
     - 69.2 deg
     - 320 us
     - 46.1 us
     - 19.8 us (missed)
     - 60/117 mV
   * - ff_low_cold
     - 79.0 dB
     - 11.5 kHz
     - 65.5 deg
     - 268 us
     - 97.6 us
     - 51.4 us
     - 53/120 mV
   * - ff_low_hot
     - 71.7 dB
     - 9.35 kHz
     - 66.2 deg
     - 277 us
     - 88.9 us
     - -0.003 us (missed)
     - -14/91 mV
   * - ff_high_cold
     - 80.3 dB
     - 11.4 kHz
     - 66.1 deg
     - 284 us
     - 82.1 us
     - 0.001 us (missed)
     - 55/219 mV
   * - ff_hot
     - 73.2 dB
     - 9.42 kHz
     - 66.2 deg
     - 278 us
     - 87.6 us
     - -0.004 us (missed)
     - -13/190 mV

Every row of the specification holds at these crossings, and so do the project's rows on the phase margin
(60 deg), the GBW of the settling budget (5 kHz) and the time from a settled output to ``ready`` (40 us). The
least phase margin is 65.5 deg at fast process, 0 C and 0.55 V, the least GBW 5.96 kHz at slow process, 70 C
and 0.65 V, and the least ready margin 46.1 us at the same crossing. The project's start-up margin misses its
20 us at four crossings, each on vqn, which sits above its settled level while init holds x: by 1.9 to 2.0 %
at fast process and 70 C, by 0.93 to 0.99 % at fast process, 0 C and 0.65 V, where it enters its band just as
init falls, and at slow process, 70 C and 0.65 V, where it enters 19.8 us before. At commit 3f48835 only the
two crossings with fast process at 70 C missed; the replicas at half their density (``doc/failures.rst``,
7.9 and 7.10) moved the level of vqn in init up by about 0.4 % at fast process. That row stands in
``signoff/pending``. The window of x misses its 20 mV aim at fast process and 70 C (-14 mV at the low side) and
at slow process, 70 C and 0.55 V (18 mV at the high side), while the gain stays above 70 dB. No size of the
output NMOS fits both (``doc/failures.rst``, 2.8).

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
     - 122 nS
     - 30.9 kHz
     - 0.45 nS
     - 81 Hz
     - 40.49 us (vqr)
     - 0.002 nA
   * - ss_low_hot
     - 100 nS
     - 25.8 kHz
     - 0.42 nS
     - 77 Hz
     - 25.99 us (vqn)
     - 0.060 nA
   * - ss_high_cold
     - 121 nS
     - 31.4 kHz
     - 0.45 nS
     - 81 Hz
     - 42.73 us (vqr)
     - 0.002 nA
   * - ss_high_hot
     - 99 nS
     - 25.9 kHz
     - 0.42 nS
     - 77 Hz
     - 36.09 us (vqn)
     - 0.063 nA
   * - ff_low_cold
     - 161 nS
     - 36.8 kHz
     - 1.12 nS
     - 255 Hz
     - 0.05 us (vqn)
     - 0.088 nA
   * - ff_low_hot
     - 126 nS
     - 32.8 kHz
     - 2.54 nS
     - 545 Hz
     - 0.06 us (vqn)
     - 1.403 nA
   * - ff_high_cold
     - 158 nS
     - 36.9 kHz
     - 1.11 nS
     - 251 Hz
     - 0.01 us (vqn)
     - 0.094 nA
   * - ff_hot
     - 125 nS
     - 32.4 kHz
     - 2.54 nS
     - 542 Hz
     - 0.04 us (vqn)
     - 1.454 nA
   * - ss_bcs
     - 122 nS
     - 30.9 kHz
     - 0.45 nS
     - 99 Hz
     - 66.58 us (vqr)
     - 0.002 nA
   * - ff_wcs
     - 125 nS
     - 32.4 kHz
     - 2.54 nS
     - 443 Hz
     - 0.07 us (vqn)
     - 1.454 nA

The first-stage figures come from ``first_stage.sp`` (bd_input as a schematic into fc_load, bias from bench
replicas), the pseudo-resistor and the corner of Cq from ``output_stage.sp`` (classab_out with a stand-in first
stage), the start-up margins from ``bias.sp`` and the shifter current from ``level_down.sp``, all from the same
``make crossings``. The mirror pole stays above three times the loop's GBW at every crossing, by the least
amount at fast process and 0 C (36.8 kHz against 34.5 kHz at 0.55 V). The start-up margin of ``bias.sp`` at
fast process repeats the vqn miss of the ``wake`` bench, now also at 0 C, where the block bench's schematic
without wire loads puts vqn nearer the edge of its band than the extracted macro does at 0.55 V.