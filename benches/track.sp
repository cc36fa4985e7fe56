* track: 100 Hz, 50 mV sine at mid-rail after wake-up

.include $ROOT/spice/buffer.spice
.include $ROOT/spice/buffer_core.spice
.include $ROOT/spice/gain_net.spice
.include $ROOT/benches/include/harness.spice

.param t_clock=30.517578u
.param t_wake={t_clock/2 + 0.5u}
.param t_clock_stop={t_wake + 14*t_clock}
.param t_sine=500u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrequest en_req 0 pwl(0 0 {t_wake} 0 {t_wake+200n} {vddd})
vrequest_eeg eeg_req 0 0
xsequencer en_req eeg_req en init eeg eeg_b ready vddd 0 sequencer_drive

vin in_src 0 sin({vdd/2} 50m 100 {t_sine})
rin in_src inp 100k
xdut vdda 0 inp out en init eeg eeg_b vddd buffer_loaded

* In power-down out is high-impedance, and the gain network and fb float on it. At sf the
* first operating point failed there, and the transient stopped at 20 ns; a first guess
* near the level that power-down leaves lets it converge.
.nodeset v(out)=0.12 v(xdut.xbuffer.fb)=0.12


.control
set well_buffers = ( xdut )
.endc
.include $ROOT/benches/include/well_start.ctl

.control
set num_threads=1
tran 2u 20.5m 0 10u
let error = v(out) - v(inp)
meas tran error_mean avg error from=10.5m to=20.5m
meas tran error_max max error from=10.5m to=20.5m
meas tran error_min min error from=10.5m to=20.5m
let above = error_max - error_mean
let below = error_mean - error_min
let err_mv = 1e3 * above
if below > above
  let err_mv = 1e3 * below
end
let offset_mv = 1e3 * error_mean
echo "err_mv = $&err_mv"
echo "offset_mv = $&offset_mv"
.endc

.end
