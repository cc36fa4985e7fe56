# Bulk-driven rail-to-rail buffer on IHP SG13G2

A hard-macro unity-gain buffer for the ECG path of a wearable chip, for a 0.55 to 0.65 V analog rail. At
0.6 V and 27 C it draws 52.5 nW and wakes from power-down within 323 us, with ready at 366 us, under a small
sequencer in the 1.2 V domain, so that the front end can be duty-cycled between heartbeats. The slow, cold
corner is not working yet (section 2). Its input stage drives sg13_lv PMOS pairs at their
n-wells, split 1:2:2, and recycles their scaled currents through cross-connected NMOS mirrors into a folded
cascode, which raises the weak bulk transconductance without added current. A class-AB output with a
quasi-floating PMOS gate drives 5 pF. Every block is a hand-written SPICE subcircuit on the kit's devices.

## 1 Block diagram

The macro contains five leaf cells under the wrapper `buffer` (`spice/buffer.spice`).

```
            1.2 V domain           |              0.6 V analog macro (buffer)
                                   |
 en_req --> wake_seq --- en -------+--> level_down --> en_a, en_ab ---> clamps in every block
 clk32k --> (SV)     --- init -----+--> level_down --> init_a, init_ab --> resets, precharge, boost
            ready <--              |
                                   |   iref --> bias_mirror --> vbp vbg vbnc vbpc vqp vqn
                                   |
                                   |   inp, inn --> bd_input --sp,sn--> fc_load --x--> classab_out --> out (5 pF)
                                   |                (n-well inputs)                    ^   Cc (cmim)   |
                                   |                                                   +---------------+
```

The first stage has Gm = (3K + 2) gmb1, with gmb1 the bulk transconductance of the unit input device at
1.5 nA and K = 5/2 the gain of each recycling mirror (derived in `spice/bd_input.spice`). With the simulated
gmb1 of 9.7 nS and K of 2.44 this gives 90.6 nS, against 87.3 nS from the `.ac` run of
`benches/blocks/first_stage.sp` at tt. Planting a swap of the two injection wells turns the expression into
(3K - 2) gmb1, 0.57 of the nominal value, and `signoff sim signoff/buffer.toml ac --corner tt` on a
patched copy then gives 3.12 kHz against 5.36 kHz (0.58).

## 2 Results

The table below gives each row of the specification as the schematic meets it, from one
`signoff run signoff/buffer.toml` on this tree. Every figure comes from the schematic with estimated wire
loads; no layout is drawn yet and the model is not built. A dash marks a corner that the row does not name or
that gave no figure, and the open items are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Analog-supply power | at most 75 nW | 52.5 nW | | | `power` |
| DC loop gain | at least 50 dB | 81.2 dB | no operating point | 69.2 dB | `ac` |
| Unity-gain frequency | at least 4 kHz | 5.36 kHz | no operating point | 5.74 kHz | `ac` |
| Phase margin | at least 55 deg | 67.9 deg | no operating point | 70.0 deg | `ac` |
| Offset, sigma of 30 samples | at most 10 mV | 2.91 mV | | | `offset` |
| Settling from enable, worst of 0.1 V, mid-rail, vdd - 0.1 V | at most 400 us | 323 us | does not settle | 328 us | `wake` |
| Ready from enable | at most 400 us | 366 us | no figure | 366 us | `wake` |
| Ready minus settling | at least 0 us | 43 us | no figure | 38 us | `wake` |
| Power-down current | at most 10 nA | | | 9.49 nA | `pd` |
| 100 Hz, 50 mV tracking error | at most 2 mV | 0.89 mV | 1.11 mV | 0.84 mV | `track` |
| 10 Hz rail-to-rail following error | at most 5 mV | 0.37 mV | | | `follow` |
| Least gain over the input range (stretch) | at least 44 dB | 63.1 dB | no operating point | 38.9 dB | `cmr` |
| Input noise at 100 Hz (stretch) | at most 3 uV/rtHz | 3.25 | no operating point | 3.56 | `noise` |
| Model GBW against the transistors | within 15 % | not built | | | |

At ss_cold the DC level of the quasi-floating gate is set by leakage, because the pseudo-resistor passes
femtoamps when cold, so the `.ac` benches find no operating point, and in the `wake` bench the output stage
loses its pull-up after the release of init. Both are open design items.

## 3 Use

The sign-off tool `signoff` is needed, installed on the machine; only its last line SIGNOFF PASS is signed
off. It also needs ngspice with d_cosim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3
with pytest. The buffer at typical (wake-up, loop gain and power, printed as a table) runs with

```
make typical
```

and the tests (the measurement scripts' tests, then `signoff run` on every configuration in `signoff/`) run
with

```
make test
```

`make blocks` runs the block benches in `benches/blocks/` at tt outside sign-off.

## 4 Integration rules

The table below lists the pins of `buffer`.

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vdda`, `vssa` | supply | 0.55 to 0.65 V | analog supply and ground |
| `inp`, `inn` | input | rail to rail | non-inverting and inverting input, the n-wells of the input stage |
| `out` | output | rail to rail | drives up to 5 pF, high impedance in power-down |
| `iref` | input | near `vdda` | reference current, 5 nA nominal, drawn out of the pin |
| `en` | input | 0 or 1.2 V | 1 enables the bias, 0 is power-down |
| `init` | input | 0 or 1.2 V | 1 precharges `out` to mid-rail and resets both output gates |

The sequencer `rtl/wake_seq.sv` raises `en` and `init` three clock cycles after `en_req`, drops `init` after
`N_INIT` = 4 cycles and raises `ready` after `N_SETTLE` = 5 more, 366 us after a request that arrives just
after a clock edge. The sequencer cannot see `vdda`, so the chip must raise `en_req` only while `vdda` is
within 0.55 to 0.65 V and drop it before `vdda` leaves that range.

## 5 Files

| Path | Contents |
|---|---|
| `spice/` | the five blocks and the wrapper `buffer` |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | one ngspice deck a bench, the shared surroundings in `benches/include/`, block benches in `benches/blocks/` |
| `scripts/` | the wake measurement |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, planted faults in `tests/faults/` |
| `doc/` | the design review's table and the design failures met on the way |
