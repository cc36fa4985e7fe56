# Bulk-driven rail-to-rail buffer on IHP SG13G2

A hard-macro unity-gain buffer for the ECG path of a wearable chip, for a 0.55 to 0.65 V analog rail, with a
second setting of gain 10 about the chip's reference `vcm` for EEG levels. At 0.6 V and 27 C it draws 67.2 nW
and wakes from power-down with its output settled within 293 us and ready at 366 us, under a small sequencer in
the 1.2 V domain, so that the front end can be duty-cycled between heartbeats (figures of the CI run of commit
862359c, transistors of the amplifier extracted from its layout). Its input stage drives sg13_lv PMOS pairs
at their n-wells, split 1:2:2, and recycles their scaled currents through cross-connected NMOS mirrors into a
folded cascode, which raises the weak bulk transconductance without added current. A class-AB output with a quasi-floating PMOS gate drives 5 pF, compensated by a Miller capacitor with
a nulling resistor. Every block is a hand-written SPICE subcircuit on the kit's devices, drawn from the kit's
PCells and signed off on its own. The macro is drawn: `layout/buffer_core.py` places the five cells, joins them on
planned tracks inside a supply ring and puts its eight pins on the edge, 250.5 x 253.4 um, and `layout/write_lef.py`
writes its abstract. The macro is the amplifier `buffer_core`; it passes DRC and LVS as a whole, and every
figure below comes from its whole extraction, with the wires between the cells extracted. The gain network is
not drawn yet and enters as its schematic with estimated wires.

## 1 Block diagram

The buffer `buffer` (`spice/buffer.spice`) is the drawn amplifier `buffer_core`, which holds the five leaf
cells, and the gain network `gain_net`, whose `fb` drives the amplifier's inverting input. With `eeg` low the
network's S_unity closes the follower from `out`; with `eeg` high S_gain takes `fb` from the tap of a 9:1
rhigh divider and S_ref ties its foot to `vcm`, so that `out` = `vcm` + 10 (`inp` - `vcm`). `gain_net` is a
schematic cell, not drawn yet, and its wires to the amplifier are estimated loads in `spice/buffer.spice`.

```
            1.2 V domain            |              0.6 V analog (buffer)
                                    |
 en_req  --> wake_seq --- en -------+--> level_down --> en_a, en_ab --> clamps and start-up kicks
 eeg_req --> (SV)     --- init -----+--> level_down --> init_ab ------> resets, precharge, boost copies
 clk32k  -->          --- eeg ------+--------------------------------------------+
             ready <- --- eeg_b ----+------------------------------------------+ |
                                    |   iref --> bias_mirror --> bias lines     | |
                                    |                                           v v
                                    |   inp --> buffer_core ----- out (5 pF) --> gain_net <-- vcm
                                    |             ^ inn                            |
                                    |             +--------------- fb -------------+
```

The first stage has Gm = (3K + 2) gmb1, with gmb1 the bulk transconductance of the unit input device at 2.4 nA
and K the gain of each recycling mirror (derived in `spice/bd_input.spice`). The `model` bench takes it three
ways at each corner, from the expression with the simulated gmb1 and K, from `.ac` and from `.noise`, and they
agree within 0.6 % at tt (133.9, 133.2 and 133.1 nS, amplifier extracted, CI run of commit 862359c). Planting a
swap of the two injection wells turns the expression into (3K - 2) gmb1, and the planted fault
`swapped_injection_wells` then takes the loop's GBW to 4.17 kHz at ss_cold, below the 5 kHz on which the
settling before `ready` is budgeted (row `gbw_settling_khz`, its fault run in the same sign-off run).

The output's PMOS gate `gp` takes its DC level from `vqp` through a pseudo-resistor whose gate sits on `vqr`,
one VSG of a wide PMOS replica below `vqp`. Its conductance therefore follows `iref` (0.45 nS at ss_cold, 2.5
nS at ff_hot in the block bench `output_stage.sp`, schematic), and no simulator shunt is needed for an
operating point. While `init` is high, `out` is held at mid-rail, `gp` is reset to `vqg` (a boosted copy of
`vqp`) and `x` to `vqn` through three MNO-size replicas, and each bias line is kicked past its level by a
capacitor on `en_a` or `en_ab` and then trimmed by its replica.

## 2 Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification with its least, typical and greatest
figure over the corners, the wake-up timing, the model's agreement with the transistors and the sequencer's
figures, each from a named run. Its table and plots are written by `make datasheet` from the folder of a
`signoff run`. All figures there come from the CI run of commit 862359c, with the amplifier `buffer_core`
extracted from its layout (capacitance only) and the gain network as its schematic. `signoff/macro.toml` signs
off the drawn amplifier as one: DRC and LVS of the whole, the extraction, the LEF, the loop's gain, GBW and
phase margin, the wake-up's three times, and what an edge of `en` or `init` leaves on `x`, `gp` and the input
wells (at most 1.61 mV, against the 2 mV of the reset errors' budget, at ff_hot).

Every row of the specification is met at each of the five corners, with S_unity of the gain network in the
loop. The open items are listed in `signoff/pending`. Three rows of the project's own miss at ff_hot and are
out of reach after their recorded attempts: the start-up row of the buffer and the start-up row of the drawn
`bias_mirror`, because `vqn` sits 2.1 % above its settled level through `init`, and the output resistance of
the drawn `fc_load`, because `x` sits 13 mV below its window in the block bench (17 mV in the `ac` bench).
Raising `x` met that row but cost the input range 9 dB at the same corner
(`signoff/attempts/fc_load_rout_gohm_3.txt`). Both stretch rows are met at every corner, with 2.92 uV/rtHz of
noise (input at mid-rail) and 44.2 dB of least gain over the input range at ff_hot, and the row
`noise_corners_uv` of the project's own holds the same 3 uV/rtHz at every corner. The noise density rises
toward the upper end of the input range, to 3.19 uV/rtHz with the input at `vdda` - 0.1 V at ff_hot, and at
slow process and 70 C it exceeds 3 uV/rtHz (`doc/crossings.rst`). The phase margin is 63.7 deg or more at
every corner and 63.1 deg or more in every one of 30 mismatch samples, the power is 72.1 nW or less in every
one of the 30 samples at tt, and the output settles at least 60.8 us before `ready` at every corner. Rows of
the project's own hold the two at 60 deg and 40 us. Every bench draws `iref` through the cascode NMOS sink of
`benches/include/harness.spice`, which the row `iref_sink_err_pct` holds within 1 % of the corner's value
(-0.32 to 0.22 %). Every planted fault is
caught: `swapped_injection_wells` and `inverted_recycling_ratio` in the circuit's transistor rows,
`miller_cap_long_side` (the Miller capacitor drawn ten times too long) in the model's GBW,
`swapped_injection_taps` in the layout's LVS, `ready_early` in the sequencer's testbench and
`gain_tap_one_unit_off` (the network's tap one unit too high) in the gain of the setting.

The rows of the gain setting, from the same run, are below. Each is a row of the project's own in
`signoff/buffer.toml`, at every corner unless the table names one.

| Row | Limit | Least | Greatest |
|---|---|---|---|
| `eeg_gain_db`, closed-loop gain at 10 Hz | 19.9 to 20.1 dB | 19.908 dB (ff_hot) | 19.972 dB (ss_cold) |
| `eeg_gain_mismatch_db`, the same over 30 samples at tt | 19.9 to 20.1 dB | 19.903 dB | 19.994 dB |
| `eeg_band_hz`, -3 dB frequency | at least 400 Hz | 858 Hz (ss_cold) | 1075 Hz (ff_hot) |
| `eeg_pm_deg`, loop broken between `fb` and `inn` | at least 55 deg | 85.1 deg (tt) | 86.4 deg (ff_hot) |
| `eeg_x_margin_mv`, window of `x` at the edges of the range | at least 0 mV | -34.2 mV (ff_hot, missed) | 68.1 mV (sf) |
| `eeg_power_nw`, at tt with `inp` at `vcm` | at most 75 nW | 67.1 nW | |
| `eeg_switch_us`, change of setting settled | at most 2500 us | 849.4 us (tt) | 1422.6 us (ff_hot) |
| `eeg_switch_margin_us`, `ready` after the settled output | at least 0 us | 78.7 us (fs) | 100.1 us (ss_cold) |
| `eeg_wake_us`, wake-up in the setting settled | at most 2500 us | 988.2 us (fs) | 1659.5 us (ff_hot) |
| `eeg_wake_ready_us`, `ready` after `en` | at most 2500 us | 2258.2 us | 2258.3 us |
| `eeg_wake_margin_us`, `ready` after the settled output | at least 0 us | 598.8 us (ff_hot) | 1270.1 us (fs) |
| `eeg_offset_mv`, input-referred, sigma of 30 samples at tt | at most 10 mV | 2.34 mV | |

The window of `x` misses at ff_hot, where `x` already sits 17 mV below it in the follower and the network's
current comes out of MNO's share; it stands in `signoff/pending` (`doc/failures.rst`, 8.5). At the crossing
of fast process, 70 C and 0.55 V the gain of the setting is 19.899 dB, 0.001 dB outside its row
(`doc/crossings.rst`, section 3), and that miss is listed there too.

The loop benches (`ac`, `noise`, `cmr`) wake the buffer from power-down first, and search their operating point
from the state that the wake-up reaches, because a search from the simulator's default start settled on
unstable points at some corners and mismatch samples (`doc/failures.rst`, 4.10).

## 3 Use

The sign-off tool `signoff` is needed, installed on the machine; only its last line SIGNOFF PASS is signed
off. It also needs ngspice with d_cosim, Icarus Verilog, OpenVAF, the stock OpenROAD flow under `$FLOW_HOME`
with its Yosys and OpenROAD, KLayout with the klayout Python module in `$PYTHON_EXE`, the IHP SG13G2 kit under
`$PDK_ROOT` and Python 3 with pytest (and matplotlib for `make datasheet`). The buffer at typical (wake-up,
loop gain and power, printed as a table) runs with

```
make typical
```

and the tests (the measurement scripts' tests, `signoff run` on every configuration in `signoff/`, then the
kit rule script on every drawn block) run with

```
make test
```

`make records` runs the long records of the model (`doc/records.rst`), `make datasheet RUN=DIR` redraws the
datasheet's table and plots from the folder of a sign-off run, `make layout` writes the GDS of every drawn block
and of the macro under `build/gds/` and the macro's LEF under `build/lef/` (each KLayout run in a temporary
directory of its own, so that builds can run side by side), `make layout-png` redraws the layout plots in
`doc/plots/`,
`make blocks CORNER=ss_cold` runs the block benches in `benches/blocks/` at one corner or crossing outside
sign-off, and `make crossings` runs them at every crossing together with the loop's `ac` and `wake`.

The buffer's benches simulate the whole extracted macro, and the loop benches probe nets inside it by the
names of the flat extraction (`xoutput_gp`, `xinput_cs`), so `signoff sim --schematic` does not run them: a
schematic run of a loop bench stops at its first probe. The block benches in `benches/blocks/` are the
schematic view.

## 4 Integration rules

The table below lists the pins of `buffer`.

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vdda`, `vssa` | supply | 0.55 to 0.65 V | analog supply and ground |
| `inp` | input | rail to rail | non-inverting input, the n-wells of one side of the input stage |
| `out` | output | rail to rail | drives up to 5 pF, high impedance in power-down |
| `iref` | input | near `vdda` | reference current, 5 nA nominal, drawn out of the pin |
| `en` | input | 0 or 1.2 V | 1 enables the bias, 0 is power-down |
| `init` | input | 0 or 1.2 V | 1 precharges `out` to mid-rail, resets both output gates and boosts the bias |
| `vcm` | input | 0.25 to 0.35 V | reference of the gain setting, driven through at most 10 kOhm; it sinks or sources (`out` - `vcm`) / 40 MOhm |
| `eeg`, `eeg_b` | input | 0 or 1.2 V | 1 and 0 select the gain of 10 about `vcm`, 0 and 1 the follower |

The drawn macro `buffer_core` has the pins of the amplifier, `inn` in place of the network's pins, at the
places on its edge that its LEF gives (origin at the south-west corner, 250.48 x 253.425 um). Signal pins are
0.3 um wide and 2 um deep.

| Pin | Edge, layer, place |
|---|---|
| `vdda` | west, Metal4, y 70 to 74 um, a stub to the ring 3 to 5 um inside the edge |
| `vssa` | west, Metal3, y 62 to 66 um, on the outer ring, 0 to 2 um |
| `inp` | south, Metal3, x 190.98 um |
| `inn` | south, Metal3, x 184.98 um |
| `out` | west, Metal4, y 98.35 um |
| `iref` | north, Metal3, x 91.0 um |
| `en` | east, Metal4, y 109.55 um |
| `init` | east, Metal4, y 110.35 um |

The sequencer `rtl/wake_seq.sv` raises `en` and `init` three clock cycles after `en_req`, drops `init` after
`N_INIT` = 4 cycles and raises `ready` after `N_SETTLE` = 5 more, 366 us after a request that arrives just
after a clock edge. With `eeg_req` high the wake-up counts `N_EEG` = 70 cycles after `init` instead, and
every change of the synchronised `eeg_req` drops `ready`, switches `eeg` and `eeg_b` and counts `N_MODE` = 70
cycles into the gain setting or `N_SETTLE` back to the follower, also during a wake-up. `eeg` stays low while
`en` is low. The sequencer cannot see `vdda`, so the chip must raise `en_req` only while `vdda` is within 0.55
to 0.65 V and drop it before `vdda` leaves that range. No wire of the chip may cross the macro: its LEF
(`build/lef/buffer_core.lef`, written by `make layout`) obstructs Metal1 to TopMetal1 over the whole box but
the pins, because `x`, `gp` and the bias lines run on Metal3 and Metal4 without a shield.

The load on `out` and the reference current may leave their nominal values within the ranges below, over
which the wake-up rows of the specification (output within 1 % and `ready` within 400 us, `ready` no earlier)
and its phase margin of 55 deg hold, from `make ranges` at commit 862359c (whole amplifier extracted).

| Quantity | Range | Worst figures at the end of the range | Beyond it |
|---|---|---|---|
| Load capacitance on `out` | up to 10 pF, every corner | phase margin 57.6 deg (ff_hot), output settled at 345.8 us and 20.0 us before `ready` (ss_cold) | at 15 pF the phase margin is 52.3 deg (tt) and `ready` rises 1.8 us before the output settles (ss_cold) |
| Reference current `iref` | 3 nA at ss_cold to 8 nA at ff_hot | at 3 nA output settled at 332.8 us, 33.0 us before `ready`; at 8 nA phase margin 62.9 deg | not run |

The project's own margins, 60 deg of phase margin and 40 us from the settled output to `ready`, hold up to
7.5 pF (60.5 deg at ff_hot, 40.1 us at fs) and from 3.5 nA; at 3 nA the output settles 33.0 us before `ready`.

## 5 Files

| Path | Contents |
|---|---|
| `spice/` | the five blocks, the drawn amplifier `buffer_core`, the gain network `gain_net` and the buffer `buffer` |
| `layout/` | one KLayout script a drawn block, their shared helpers, the macro's assembly (`buffer.py`), its LEF writer (`write_lef.py`) and the plot script |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `tb/` | the sequencer's self-checking testbench and the script of the `seq` bench |
| `flow/` | the sequencer through the kit's stock OpenROAD flow, the script of the `flow` bench |
| `model/` | the Verilog-A model of the buffer |
| `benches/` | one ngspice deck a bench (the gain setting's in `eeg_*.sp`), the shared surroundings and the default load in `benches/include/`, block benches in `benches/blocks/`, the model bench's decks in `benches/model/` |
| `scripts/` | the wake and mode-change measurements, the noise shares, the coupling table of the extracted macro, the kit rule script (LU.b and the wide-line spacing), the block benches' corners, the model's fit, bench and records, the datasheet's table and plots |
| `signoff/` | the buffer's configuration, the macro's configuration (`macro.toml`: DRC, LVS, LEF, loop, wake-up and coupling of the whole), one configuration a drawn block, the locked limits, the records of the out-of-reach rows and the pending list |
| `tests/` | tests of the measurement, rule, fit and testbench scripts, planted faults in `tests/faults/`, the ECG-like record input in `tests/cases/` |
| `doc/` | the datasheet and its plots, the design review's table, the design failures met on the way, the crossings, the model's records |
