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
crossings`` on commit 862359c (the amplifier extracted, the gain network as its schematic, in the unity
setting). The window of x gives the margins of x to 8 UT above vssa and below vdda.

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
     - 70.2 deg
     - 305 us
     - 60.8 us
     - 42.8 us
     - 146/27 mV
   * - ss_low_hot
     - 81.9 dB
     - 5.77 kHz
     - 65.9 deg
     - 330 us
     - 36.3 us (missed)
     - 21.5 us
     - 58/19 mV
   * - ss_high_cold
     - 88.2 dB
     - 7.03 kHz
     - 70.8 deg
     - 308 us
     - 57.7 us
     - 34.1 us
     - 148/125 mV
   * - ss_high_hot
     - 83.0 dB
     - 5.69 kHz
     - 66.5 deg
     - 334 us
     - 31.8 us (missed)
     - 14.4 us (missed)
     - 58/119 mV
   * - ff_low_cold
     - 79.1 dB
     - 11.0 kHz
     - 63.0 deg
     - 290 us
     - 75.9 us
     - 44.9 us
     - 52/122 mV
   * - ff_low_hot
     - 71.1 dB
     - 8.76 kHz
     - 63.7 deg
     - 295 us
     - 70.9 us
     - -0.003 us (missed)
     - -17/94 mV
   * - ff_high_cold
     - 80.3 dB
     - 10.9 kHz
     - 63.6 deg
     - 293 us
     - 72.5 us
     - 0.000 us (missed)
     - 52/221 mV
   * - ff_hot
     - 72.4 dB
     - 8.74 kHz
     - 63.7 deg
     - 301 us
     - 64.7 us
     - -0.004 us (missed)
     - -17/194 mV

Every row of the specification but the input-noise stretch row holds at these crossings, and so do the
project's rows on the phase margin (60 deg) and the GBW of the settling budget (5 kHz). The input-noise stretch
row fails at slow process and 70 C at both supplies. The least phase margin is 63.0 deg at fast process, 0 C
and 0.55 V, and the least GBW 5.69 kHz at slow process, 70 C and 0.65 V. With the gain network's S_unity and
capacitance in the loop the output settles later at slow process and 70 C, and the time from the settled
output to ``ready`` falls to 31.8 us at 0.65 V and 36.3 us at 0.55 V, below the 40 us of the project's row;
``ready`` still rises after the output settles. The project's start-up margin misses its 20 us at four
crossings, each on vqn, which sits above its settled level while init holds x: at fast process and 70 C at
both supplies and at fast process, 0 C and 0.65 V, where vqn enters its band only as init falls, and at
slow process, 70 C and 0.65 V, where it enters 14.4 us before. Both rows stand in ``signoff/pending``. The
window of x misses its 20 mV aim at fast process and 70 C (-17 mV at the low side) and at slow process, 70 C
and 0.55 V (19 mV at the high side), while the gain stays above 70 dB. No size of the output NMOS fits both
(``doc/failures.rst``, 2.8).

The ``noise`` bench was run at the same crossings on commit 862359c (``signoff sim signoff/buffer.toml
noise --corner ss_cold --at vdd=0.55,0.65 --at temp=0,70``, and the same from ff_hot). The table below gives
the input noise density at 100 Hz with the input at mid-rail and at vdda - 0.1 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Input at mid-rail
     - Input at vdda - 0.1 V
   * - ss_cold
     - 2.61 uV/rtHz
     - 2.90 uV/rtHz
   * - ss_low_hot
     - 3.10 uV/rtHz (missed)
     - 3.37 uV/rtHz
   * - ss_high_cold
     - 2.65 uV/rtHz
     - 2.93 uV/rtHz
   * - ss_high_hot
     - 3.17 uV/rtHz (missed)
     - 3.51 uV/rtHz
   * - ff_low_cold
     - 2.38 uV/rtHz
     - 2.57 uV/rtHz
   * - ff_low_hot
     - 2.87 uV/rtHz
     - 3.07 uV/rtHz
   * - ff_high_cold
     - 2.43 uV/rtHz
     - 2.67 uV/rtHz
   * - ff_hot
     - 2.92 uV/rtHz
     - 3.19 uV/rtHz

At slow process and 70 C the first stage runs on the slow corner's 4 nA of iref at the temperature of the
fast corner, so its thermal noise is the highest of the ranges. The miss stands in ``signoff/pending``.

3 Gain setting
--------------

The table below gives the gain setting at the same eight crossings, from the ``eeg_ac`` and ``eeg_switch``
benches of the same ``make crossings`` on commit 862359c (the amplifier extracted, ``gain_net`` as its
schematic). The window of x is its least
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
     - 858 Hz
     - 16.3 mV
     - 985 us
     - 100.1 us
     - 1098 us
   * - ss_low_hot
     - 19.964 dB
     - 694 Hz
     - -1.4 mV (missed)
     - 1267 us
     - 48.0 us
     - 1370 us
   * - ss_high_cold
     - 19.973 dB
     - 882 Hz
     - 113.1 mV
     - 973 us
     - 100.5 us
     - 1126 us
   * - ss_high_hot
     - 19.965 dB
     - 699 Hz
     - 41.0 mV
     - 1275 us
     - 50.2 us
     - 1433 us
   * - ff_low_cold
     - 19.948 dB
     - 1413 Hz
     - 37.4 mV
     - 637 us
     - 94.6 us
     - 782 us
   * - ff_low_hot
     - 19.899 dB (missed)
     - 1068 Hz
     - -34.3 mV (missed)
     - 1335 us
     - 80.8 us
     - 1563 us
   * - ff_high_cold
     - 19.949 dB
     - 1425 Hz
     - 37.6 mV
     - 645 us
     - 94.9 us
     - 823 us
   * - ff_hot
     - 19.908 dB
     - 1075 Hz
     - -34.2 mV (missed)
     - 1423 us
     - 81.1 us
     - 1660 us

The gain holds within 0.1 dB of 20 dB at every crossing but fast process, 70 C and 0.55 V, where it is
19.899 dB against the row's 19.9 dB. The benches' reference sink drew 6 % more there before, and the gain
was 19.904 dB at that crossing in the ``make crossings`` of commit e6dd459. The band stays above 690 Hz, and
every change and wake-up settles before ``ready`` and within 2.5 ms, 1.66 ms at the most. The window of x
misses at fast process and 70 C, as at ff_hot, and by 1.4 mV at slow process, 70 C and 0.55 V, where out at
0.45 V leaves x near its high side. ``signoff/pending`` holds these misses.

4 Block benches
---------------

Each block bench ran to its end at every crossing, and no block stopped working. The block benches simulate
the schematics without wire loads. The figures that move most are below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - First-stage Gm
     - First-stage pole
     - Pseudo-resistor
     - Corner of Cq
     - Least bias start-up margin
     - Shifter current, en high
   * - ss_cold
     - 122 nS
     - 27.4 kHz
     - 0.45 nS
     - 81 Hz
     - 27.62 us (vqr)
     - 0.002 nA
   * - ss_low_hot
     - 100 nS
     - 22.8 kHz
     - 0.42 nS
     - 77 Hz
     - 21.25 us (vqn)
     - 0.060 nA
   * - ss_high_cold
     - 121 nS
     - 28.1 kHz
     - 0.45 nS
     - 81 Hz
     - 39.04 us (vqr)
     - 0.002 nA
   * - ss_high_hot
     - 99 nS
     - 22.8 kHz
     - 0.42 nS
     - 77 Hz
     - 32.98 us (vqn)
     - 0.063 nA
   * - ff_low_cold
     - 161 nS
     - 33.5 kHz
     - 1.12 nS
     - 255 Hz
     - 0.04 us (vqn)
     - 0.088 nA
   * - ff_low_hot
     - 126 nS
     - 29.3 kHz
     - 2.54 nS
     - 545 Hz
     - 0.03 us (vqn)
     - 1.403 nA
   * - ff_high_cold
     - 158 nS
     - 33.6 kHz
     - 1.11 nS
     - 251 Hz
     - 0.02 us (vqn)
     - 0.094 nA
   * - ff_hot
     - 126 nS
     - 29.1 kHz
     - 2.54 nS
     - 542 Hz
     - 0.02 us (vqn)
     - 1.454 nA
   * - ss_bcs
     - 122 nS
     - 27.4 kHz
     - 0.45 nS
     - 99 Hz
     - 40.93 us (vqr)
     - 0.002 nA
   * - ff_wcs
     - 126 nS
     - 29.1 kHz
     - 2.54 nS
     - 443 Hz
     - 0.07 us (vqn)
     - 1.454 nA

The first-stage figures come from ``first_stage.sp`` (bd_input as a schematic into fc_load, bias from bench
replicas), the pseudo-resistor and the corner of Cq from ``output_stage.sp`` (classab_out with a stand-in first
stage), the start-up margins from ``bias.sp`` and the shifter current from ``level_down.sp``, all from the same
``make crossings`` on commit 862359c, but for ``bias.sp``, which was run again at every crossing (``make
blocks``) once it took the benches' reference sink in place of its plain mirror. The first stage's pole
stays above three times the loop's GBW at every crossing, by the least amount at fast process, 0 C and 0.55 V
(33.5 kHz against 33.0 kHz), since the summing load's mirror of 200 um2 lowered it from 36.8 kHz. The
start-up margin of ``bias.sp`` at fast process repeats the vqn miss of the ``wake`` bench, now also at 0 C, where the block bench's schematic
without wire loads puts vqn nearer the edge of its band than the extracted macro does at 0.55 V. After its
power-down ``bias.sp`` also starts the lines once with ``init`` held low, which the sequencer never does.
There vqn does not enter its band by the end of the run at ff_hot and ff_wcs (1.4 % high 360 us after ``en``
at ff_hot), so that figure is not printed at those two crossings.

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

