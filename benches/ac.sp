* ac: loop gain of the follower, broken at inn

.include $ROOT/spice/buffer.spice
.include $ROOT/spice/buffer_core.spice
.include $ROOT/spice/gain_net.spice
.include $ROOT/benches/include/harness.spice

* wake-up for the transient that finds the operating point (wake_drive)
.param t_on=20u t_init=122.07u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 wake_drive

* input at mid-rail through the source impedance
vin in_src 0 {vdd/2}
rin in_src inp 100k

* loop broken by a series test voltage between fb and inn, exact while the
* inn wells draw far less current than the network can give
xdut vdda 0 inp inn fb out en init eeg eeg_b vddd buffer_opened
vtest inn fb 0 ac 1

* In power-down out is high-impedance, and the gain network and fb float on it; a first
* guess near the level that power-down leaves lets the first operating point converge.
.nodeset v(out)=0.12 v(fb)=0.12 v(inn)=0.12

* unity setting
xsetting eeg eeg_b vddd 0 unity_setting

* thermal voltage and temperature of the run
but ut 0 v = 8.617333e-5 * (temper + 273.15)
btemp temp_c 0 v = temper

.control
set well_buffers = ( xdut )
.endc
.include $ROOT/benches/include/well_start.ctl

* The DC search from the kit's default start failed at some corners and mismatch
* samples, or settled on unstable points with the cascodes of fc_load cut off. The loop
* is therefore woken from power-down first, as the sequencer does it, and the search
* starts from the state that the wake-up reaches: its node voltages become nodesets of
* an expanded copy of this circuit (same mismatch sample), which ac_point.ctl measures.
.control
set num_threads=1
tran 1u 1m
let last = length(time) - 1
let wake_error_mv = 1e3 * (v(out)[last] - v(inp)[last])
set wake_error = "$&wake_error_mv"
let loop_temp_c = v(temp_c)[last]
set loop_temp = "$&loop_temp_c"
wrnodev wake_state.ic
listing r > loop.cir
set point_tag = ""
shell sh $ROOT/benches/include/loop_point.sh $ROOT/benches/include/loop_check.ctl $ROOT/benches/include/ac_point.ctl
source loop_point.cir
remcirc
shell rm -f loop.cir loop_point.cir
.endc

.end
