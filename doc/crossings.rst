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
models, temperature and supplies), and the buffer's ``ac``, ``wake``, ``eeg_ac`` and ``eeg_switch`` benches through ``signoff sim ...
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
crossings`` on commit e6dd459 with the crossings target of commit d11aee0 (the amplifier extracted, the gain
network as its schematic, in the unity setting); the wake-up at the slow crossings was run again alone with
the same command, after the first run of it was held up. The window of x gives the margins of x to 8 UT
above vssa and below vdda.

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
     - 7.02 kHz
     - 71.7 deg
     - 306 us
     - 59.7 us
     - 21.5 us
     - 146/28 mV
   * - ss_low_hot
     - 81.9 dB
     - 5.86 kHz
     - 67.7 deg
     - 329 us
     - 36.8 us (missed)
     - 28.8 us
     - 59/18 mV
   * - ss_high_cold
     - 88.2 dB
     - 7.12 kHz
     - 72.5 deg
     - 308 us
     - 57.5 us
     - 38.2 us
     - 149/125 mV
   * - ss_high_hot
     - 83.0 dB
     - 5.85 kHz
     - 68.2 deg
     - 332 us
     - 33.6 us (missed)
     - 19.98 us (missed)
     - 60/117 mV
   * - ff_low_cold
     - 79.0 dB
     - 11.2 kHz
     - 64.9 deg
     - 271 us
     - 94.5 us
     - 51.5 us
     - 53/120 mV
   * - ff_low_hot
     - 71.6 dB
     - 9.19 kHz
     - 65.4 deg
     - 290 us
     - 75.9 us
     - -0.003 us (missed)
     - -14/91 mV
   * - ff_high_cold
     - 80.2 dB
     - 11.2 kHz
     - 65.4 deg
     - 273 us
     - 93.0 us
     - 0.001 us (missed)
     - 55/219 mV
   * - ff_hot
     - 73.1 dB
     - 9.26 kHz
     - 65.4 deg
     - 295 us
     - 70.7 us
     - -0.004 us (missed)
     - -13/190 mV

Every row of the specification but the input-noise stretch row holds at these crossings, and so do the
project's rows on the phase margin (60 deg) and the GBW of the settling budget (5 kHz). The input-noise stretch
row fails at slow process and 70 C at both supplies. The least phase margin is 64.9 deg at fast process, 0 C
and 0.55 V, and the least GBW 5.85 kHz at slow process, 70 C and 0.65 V. With the gain network's S_unity and
capacitance in the loop the output settles later at slow process and 70 C, and the time from the settled
output to ``ready`` falls to 33.6 us at 0.65 V and 36.8 us at 0.55 V, below the 40 us of the project's row
(46.1 and 47.6 us before the network); ``ready`` still rises after the output settles. The project's start-up
margin misses its 20 us at four crossings, each on vqn, which sits above its settled level while init holds
x: by 1.9 to 2.0 % at fast process and 70 C, by 0.93 to 0.99 % at fast process, 0 C and 0.65 V, where it
enters its band just as init falls, and at slow process, 70 C and 0.65 V, where it enters 19.98 us before. At
commit 3f48835 only the two crossings with fast process at 70 C missed; the replicas at half their density
(``doc/failures.rst``, 7.9 and 7.10) moved the level of vqn in init up by about 0.4 % at fast process. Both
rows stand in ``signoff/pending``. The window of x misses its 20 mV aim at fast process and 70 C (-14 mV at
the low side) and at slow process, 70 C and 0.55 V (18 mV at the high side), while the gain stays above 70 dB.
No size of the output NMOS fits both (``doc/failures.rst``, 2.8).

3 Gain setting
--------------

The table below gives the gain setting at the same eight crossings, from the ``eeg_ac`` and ``eeg_switch``
benches of one ``make crossings`` on commit e6dd459 with the crossings target of commit d11aee0, which adds
those two benches (the amplifier extracted, ``gain_net`` as its schematic). The window of x is its least
margin with out at either edge of the setting's range and vcm at 0.25 or 0.35 V; the change is the slower of
the two directions, and its margin the time from the settled output to ``ready``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain at 10 Hz
     - Band
     - Window of x
     - Change settled
     - Ready after it
     - Wake-up settled
   * - ss_cold
     - 19.972 dB
     - 851 Hz
     - 16.6 mV
     - 992 us
     - 95.7 us
     - 1106 us
   * - ss_low_hot
     - 19.965 dB
     - 701 Hz
     - -2.1 mV (missed)
     - 1250 us
     - 57.0 us
     - 1354 us
   * - ss_high_cold
     - 19.973 dB
     - 888 Hz
     - 112.6 mV
     - 965 us
     - 96.6 us
     - 1119 us
   * - ss_high_hot
     - 19.966 dB
     - 715 Hz
     - 42.9 mV
     - 1242 us
     - 63.6 us
     - 1401 us
   * - ff_low_cold
     - 19.949 dB
     - 1435 Hz
     - 38.8 mV
     - 626 us
     - 97.4 us
     - 771 us
   * - ff_low_hot
     - 19.904 dB
     - 1118 Hz
     - -31.4 mV (missed)
     - 1245 us
     - 86.9 us
     - 1493 us
   * - ff_high_cold
     - 19.949 dB
     - 1466 Hz
     - 39.8 mV
     - 626 us
     - 98.4 us
     - 804 us
   * - ff_hot
     - 19.913 dB
     - 1138 Hz
     - -30.4 mV (missed)
     - 1323 us
     - 87.8 us
     - 1586 us

The gain holds within 0.1 dB of 20 dB at every crossing, 19.904 dB at the least (fast process, 70 C,
0.55 V), the band stays above 700 Hz, and every change and wake-up settles before ``ready`` and within
2.5 ms, 1.59 ms at the most. The window of x misses at fast process and 70 C, as at ff_hot, and by 2.1 mV at
slow process, 70 C and 0.55 V, where out at 0.45 V leaves x near its high side; ``signoff/pending`` holds the
row with both.

4 Block benches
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

The gain network's block bench ``gain_net.sp`` ran at the same crossings, and its worst figures are below:
the largest resistance of S_unity over out from 0.1 V to vdda - 0.1 V, the largest off leakage of S_unity or
S_gain, the unit Ru, the ratio Rf / Ru and the error of the divider's slope against 0.1.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S_unity on
     - Switch leakage
     - Ru
     - Rf / Ru
     - Slope error
   * - ss_cold
     - 0.105 MOhm
     - 0.49 pA
     - 5.32 MOhm
     - 8.998
     - 0.043 %
   * - ss_low_hot
     - 0.027 MOhm
     - 6.07 pA
     - 4.53 MOhm
     - 9.005
     - 0.010 %
   * - ss_high_cold
     - 0.138 MOhm
     - 0.57 pA
     - 5.32 MOhm
     - 8.999
     - 0.043 %
   * - ss_high_hot
     - 0.033 MOhm
     - 7.17 pA
     - 4.53 MOhm
     - 9.011
     - 0.010 %
   * - ff_low_cold
     - 0.001 MOhm
     - 10.22 pA
     - 3.19 MOhm
     - 8.988
     - 0.012 %
   * - ff_low_hot
     - 0.001 MOhm
     - 25.07 pA
     - 2.72 MOhm
     - 8.988
     - 0.021 %
   * - ff_high_cold
     - 0.002 MOhm
     - 10.28 pA
     - 3.19 MOhm
     - 8.989
     - 0.011 %
   * - ff_hot
     - 0.002 MOhm
     - 26.65 pA
     - 2.72 MOhm
     - 8.994
     - 0.021 %
   * - ss_bcs
     - 0.105 MOhm
     - 0.49 pA
     - 3.19 MOhm
     - 8.999
     - 0.073 %
   * - ff_wcs
     - 0.002 MOhm
     - 26.65 pA
     - 4.53 MOhm
     - 8.989
     - 0.036 %

S_unity stays below 0.2 MOhm at every crossing, 0.138 MOhm at slow process, 0 C and 0.65 V. The leakage of
the open switches is above the 1 pA aim at every crossing but slow process at 0 C (``doc/failures.rst``, 8.4).

