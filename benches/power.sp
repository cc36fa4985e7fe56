* power: analog-supply power after ready, woken by the sequencer

.include $ROOT/spice/buffer.spice
.include $ROOT/spice/buffer_core.spice
.include $ROOT/spice/gain_net.spice
.include $ROOT/benches/include/harness.spice

.param t_clock=30.517578u
.param t_wake={t_clock/2 + 0.5u}
.param t_clock_stop={t_wake + 14*t_clock}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrequest en_req 0 pwl(0 0 {t_wake} 0 {t_wake+200n} {vddd})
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
tran 0.5u 560u 0 2u
meas tran t_ready when v(ready)=0.5 rise=1
let t_start = t_ready + 20u
let t_stop = t_start + 100u
let p_vdda = -v(vdda) * i(vdda)
meas tran p_mean avg p_vdda from=$&t_start to=$&t_stop
let p_vdda_nw = 1e9 * p_mean
echo "p_vdda_nw = $&p_vdda_nw"
.endc

.end
