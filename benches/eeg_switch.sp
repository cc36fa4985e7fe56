* eeg_switch: wake-up in the gain setting, then a change to unity and back, with the sequencer

.include $ROOT/spice/buffer.spice
.include $ROOT/spice/buffer_core.spice
.include $ROOT/spice/gain_net.spice
.include $ROOT/benches/include/harness.spice

* Both requests rise just after a clock edge. eeg_req falls 80 cycles later, after
* the wake-up's ready, and rises again 15 cycles after that, once ready is back.
.param t_clock=30.517578u
.param t_wake={t_clock/2 + 0.5u}
.param t_to_unity={t_wake + 80*t_clock}
.param t_to_eeg={t_wake + 95*t_clock}
.param t_clock_stop={t_wake + 185*t_clock}
.param t_end={t_wake + 184*t_clock}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrequest en_req 0 pwl(0 0 {t_wake} 0 {t_wake+200n} {vddd})
vrequest_eeg eeg_req 0 pwl(0 0 {t_wake} 0 {t_wake+200n} {vddd} {t_to_unity} {vddd} {t_to_unity+200n} 0
+ {t_to_eeg} 0 {t_to_eeg+200n} {vddd})
xsequencer en_req eeg_req en init eeg eeg_b ready vddd 0 sequencer_drive

* The input 20 mV below vcm puts out at vcm - 0.2 V in the setting, the largest step
* of the output range and its slowest level.
vin in_src 0 0.28
rin in_src inp 100k
xdut vdda 0 inp out en init eeg eeg_b vddd buffer_loaded

.control
set well_buffers = ( xdut )
.endc
.include $ROOT/benches/include/well_start.ctl

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en eeg ready out
tran 1u 5.631m 0 5u
wrdata switch.dat en eeg ready out
.endc

.end
