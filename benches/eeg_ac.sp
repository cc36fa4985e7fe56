* eeg_ac: gain of 10 about vcm, closed loop, with its band, power and window of x

.include $ROOT/spice/buffer.spice
.include $ROOT/spice/buffer_core.spice
.include $ROOT/spice/gain_net.spice
.include $ROOT/benches/include/harness.spice

* wake-up for the transient that finds the operating point (wake_drive)
.param t_on=20u t_init=122.07u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 wake_drive

* input at vcm through the source impedance
vin in_src 0 0.3 ac 1
rin in_src inp 100k
xdut vdda 0 inp out en init eeg eeg_b vddd buffer_loaded

* gain setting
xsetting eeg eeg_b vddd 0 eeg_setting

* thermal voltage and temperature of the run
but ut 0 v = 8.617333e-5 * (temper + 273.15)
btemp temp_c 0 v = temper

.control
set well_buffers = ( xdut )
.endc
.include $ROOT/benches/include/well_start.ctl

* The closed loop of gain 10 settles about ten times slower than the follower, so the
* wake-up that gives the operating point runs 2 ms. Its last 200 us give the power and
* the input-referred offset.
.control
set num_threads=1
tran 1u 2m
let last = length(time) - 1
meas tran i_vdda_avg avg i(vdda) from=1.8m to=2m
let eeg_power_nw = -1e9 * i_vdda_avg * v(vdda)[last]
echo "eeg_power_nw = $&eeg_power_nw"
meas tran out_mean avg v(out) from=1.8m to=2m
meas tran in_mean avg v(inp) from=1.8m to=2m
meas tran vcm_mean avg v(xdut.vcm) from=1.8m to=2m
let eeg_offset_mv = 1e3 * ((out_mean - vcm_mean) / 10 - (in_mean - vcm_mean))
echo "eeg_offset_mv = $&eeg_offset_mv"
let wake_error_mv = 1e3 * (v(out)[last] - v(inp)[last])
set wake_error = "$&wake_error_mv"
let loop_temp_c = v(temp_c)[last]
set loop_temp = "$&loop_temp_c"
wrnodev wake_state.ic
listing r > loop.cir
set point_tag = ""
shell sh $ROOT/benches/include/loop_point.sh $ROOT/benches/include/loop_check.ctl $ROOT/benches/include/eeg_point.ctl
source loop_point.cir
remcirc
shell rm -f loop.cir loop_point.cir
.endc

.end
