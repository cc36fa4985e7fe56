# Bulk-driven rail-to-rail buffer on IHP SG13G2

A hard-macro unity-gain buffer for the ECG path of a wearable chip, for a 0.55 to 0.65 V analog rail. At
0.6 V and 27 C it draws 63.5 nW and wakes from power-down with its output settled within 330 us and ready at
366 us, under a small sequencer in the 1.2 V domain, so that the front end can be duty-cycled between
heartbeats. Its input stage drives sg13_lv PMOS pairs at their n-wells, split 1:2:2, and recycles their scaled
currents through cross-connected NMOS mirrors into a folded cascode, which raises the weak bulk
transconductance without added current. A class-AB output with a quasi-floating PMOS gate drives 5 pF. Every
block is a hand-written SPICE subcircuit on the kit's devices, and the input stage is drawn.

## 1 Block diagram

The macro contains five leaf cells under the wrapper `buffer` (`spice/buffer.spice`).

```
            1.2 V domain           |              0.6 V analog macro (buffer)
                                   |
 en_req --> wake_seq --- en -------+--> level_down --> en_a, en_ab ---> clamps and start-up kicks
 clk32k --> (SV)     --- init -----+--> level_down --> init_ab -------> resets, precharge, boost copies
            ready <--              |
                                   |   iref --> bias_mirror --> vbp vbg vbnc vbpc vqp vqn vqr vqg
                                   |
                                   |   inp, inn --> bd_input --sp,sn--> fc_load --x--> classab_out --> out (5 pF)
                                   |                (drawn core)                       ^   Cc (cmim)   |
                                   |                                                   +---------------+
```

The first stage has Gm = (3K + 2) gmb1, with gmb1 the bulk transconductance of the unit input device at 2 nA
and K the gain of each recycling mirror (derived in `spice/bd_input.spice`). With the simulated gmb1 of
13.0 nS and K of 2.42 this gives 120 nS at tt, against 114 nS from the `.ac` run of
`benches/blocks/first_stage.sp` (schematic) and 120.5 nS from the `gm_ns` row of `signoff/bd_input.toml`
(extracted core). Planting a swap of the two injection wells turns the expression into (3K - 2) gmb1, 0.57 of the
nominal value, and the planted fault `swapped_injection_wells` then takes the loop's GBW to 3.62 kHz at ss_cold,
below the 4 kHz limit.

The output's PMOS gate `gp` takes its DC level from `vqp` through a pseudo-resistor whose gate sits on `vqr`, one
VSG of a wide PMOS replica below `vqp`. Its conductance therefore follows `iref` (0.45 nS at ss_cold, 2.5 nS at
ff_hot), and no simulator shunt is needed for an operating point. While `init` is high, `out` is held at mid-rail,
`gp` is reset to `vqg` (a boosted copy of `vqp`) and `x` to `vqn` through three MNO-size replicas, and each bias
line is kicked past its level by a capacitor on `en_a` or `en_ab` and then trimmed by its replica.

## 2 Results

The table below gives each row of the specification from one `signoff run signoff/buffer.toml` on this tree
(the CI run), with `bd_input` extracted from its layout (capacitance only) and the other blocks as schematics
with estimated wire loads. The model is not built yet. The open items are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Analog-supply power | at most 75 nW | 63.5 nW | | |
| Power over 30 mismatch samples (own row) | at most 75 nW | 60.5 to 69.3 nW | | |
| DC loop gain | at least 50 dB | 83.8 dB | 88.5 dB | 72.8 dB |
| Unity-gain frequency | at least 4 kHz | 7.53 kHz | 6.17 kHz | 8.28 kHz |
| Phase margin | at least 55 deg | 60.3 deg | 62.0 deg | 61.6 deg |
| Phase margin over 30 mismatch samples (own row) | at least 55 deg | 58.9 to 62.7 deg | | |
| Offset, sigma of 30 samples | at most 10 mV | 3.06 mV | | |
| Settling from enable, worst of 0.1 V, mid-rail, vdd - 0.1 V | at most 400 us | 329.2 us | 346.3 us | 299.9 us |
| Ready from enable | at most 400 us | 365.8 us | 365.8 us | 365.8 us |
| Ready minus settling | at least 0 us | 36.6 us | 19.5 us | 65.9 us |
| Bias start-up before the fall of init (own row) | at least 20 us | 62.1 us | 48.9 us | 0 us, missed |
| Power-down current | at most 10 nA | | | 3.43 nA |
| 100 Hz, 50 mV tracking error | at most 2 mV | 0.62 mV | 0.76 mV | 0.57 mV |
| 10 Hz rail-to-rail following error | at most 5 mV | 0.28 mV | | |
| Least gain over the input range (stretch) | at least 44 dB | 61.1 dB | no figure | 43.4 dB |
| Input noise at 100 Hz (stretch) | at most 3 uV/rtHz | 2.89 | 2.85 | 3.12 |
| Model GBW against the transistors | within 15 % | not built | | |

The drawn core passes the kit's DRC deck and LVS, and its transconductance row holds at every corner (108.9 to
120.5 nS against 70 nS) in `signoff run signoff/bd_input.toml`. The start-up row misses at ff_hot because `vqn`
sits about 1.6 % above its settled level while `init` holds `x`; the output still settles before `ready` there. At
ss_cold the default sparse solver finds no operating point for the loop, so `ac` and `cmr` use ngspice's KLU
solver. One level of `cmr` still found none at ss_cold in this run, so that stretch row has no figure there.
`.noise`, which KLU does not run, converged at ss_cold with the default solver on this tree.
The crossings of the ranges are recorded in `doc/crossings.rst`.

## 3 Use

The sign-off tool `signoff` is needed, installed on the machine; only its last line SIGNOFF PASS is signed
off. It also needs ngspice with d_cosim, Icarus Verilog, KLayout with the klayout Python module in
`$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with pytest. The buffer at typical (wake-up,
loop gain and power, printed as a table) runs with

```
make typical
```

and the tests (the measurement scripts' tests, `signoff run` on every configuration in `signoff/`, then the kit
rule script on the drawn core) run with

```
make test
```

`make layout` writes the core's GDS under `build/gds/`, `make layout-png` redraws `doc/plots/bd_input_layout.png`,
`make blocks CORNER=ss_cold` runs the block benches in `benches/blocks/` at one corner or crossing outside
sign-off, and `make crossings` runs them at every crossing together with the loop's `ac` and `wake`.

## 4 Integration rules

The table below lists the pins of `buffer`.

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vdda`, `vssa` | supply | 0.55 to 0.65 V | analog supply and ground |
| `inp`, `inn` | input | rail to rail | non-inverting and inverting input, the n-wells of the input stage |
| `out` | output | rail to rail | drives up to 5 pF, high impedance in power-down |
| `iref` | input | near `vdda` | reference current, 5 nA nominal, drawn out of the pin |
| `en` | input | 0 or 1.2 V | 1 enables the bias, 0 is power-down |
| `init` | input | 0 or 1.2 V | 1 precharges `out` to mid-rail, resets both output gates and boosts the bias |

The sequencer `rtl/wake_seq.sv` raises `en` and `init` three clock cycles after `en_req`, drops `init` after
`N_INIT` = 4 cycles and raises `ready` after `N_SETTLE` = 5 more, 366 us after a request that arrives just
after a clock edge. The sequencer cannot see `vdda`, so the chip must raise `en_req` only while `vdda` is
within 0.55 to 0.65 V and drop it before `vdda` leaves that range.

## 5 Files

| Path | Contents |
|---|---|
| `spice/` | the five blocks and the wrapper `buffer` |
| `layout/` | the KLayout script of the drawn core `bd_input` and its plot |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | one ngspice deck a bench, the shared surroundings in `benches/include/`, block benches in `benches/blocks/` |
| `scripts/` | the wake measurement, the kit rule script (LU.b and the wide-line spacing), the block benches' corners |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement and rule scripts, planted faults in `tests/faults/` |
| `doc/` | the design review's table, the design failures met on the way, the crossings, the layout plot |
