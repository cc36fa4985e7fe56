* pd: analog-supply current in power-down after a period enabled, the macro on one vdda pin

.include $ROOT/spice/buffer.spice
.include $ROOT/spice/buffer_core.spice
.include $ROOT/spice/gain_net.spice
.include $ROOT/benches/include/harness.spice

.param t_clock=30.517578u
.param t_wake={t_clock/2 + 0.5u}
.param t_sleep={t_clock/2 + 14*t_clock + 0.5u}
.param t_clock_stop={t_sleep + 5*t_clock}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrequest en_req 0 pwl(0 0 {t_wake} 0 {t_wake+200n} {vddd} {t_sleep} {vddd} {t_sleep+200n} 0)
vrequest_eeg eeg_req 0 0
xsequencer en_req eeg_req en init eeg eeg_b ready vddd 0 sequencer_drive

vin in_src 0 {vdd/2}
rin in_src inp 100k
xdut vdda 0 inp out en init eeg eeg_b vddd buffer_loaded


.control
set well_buffers = ( xdut )
.endc
.include $ROOT/benches/include/well_start.ctl

.control
set num_threads=1
tran 0.5u 950u 0 2u
meas tran t_off when v(en)=0.5 fall=1
let t_start = t_off + 200u
let t_stop = t_start + 50u
meas tran i_total avg i(vdda) from=$&t_start to=$&t_stop
let i_vdda_na = -1e9 * i_total
echo "i_vdda_na = $&i_vdda_na"

* supply current through the fall of en, for the datasheet's plot
let i_supply_na = -1e9 * i(vdda)
wrdata pd_current.dat i_supply_na
.endc

.end
