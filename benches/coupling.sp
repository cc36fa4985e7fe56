* coupling: edges of en and init on x, gp and the input wells of the follower

.include $ROOT/spice/buffer.spice
.include $ROOT/spice/buffer_core.spice
.include $ROOT/spice/gain_net.spice
.include $ROOT/benches/include/harness.spice

* wake-up for the transient that finds the operating point (wake_drive)
.param t_on=20u t_init=122.07u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en_drive init_drive vddd 0 wake_drive

* step sources between the drive and the control pins, set by coupling_point.ctl
vstep_en   en   en_drive   0
vstep_init init init_drive 0

* follower, input at mid-rail through the source impedance
vin in_src 0 {vdd/2}
rin in_src inp 100k
xdut vdda 0 inp out en init eeg eeg_b vddd buffer_loaded

* unity setting
xsetting eeg eeg_b vddd 0 unity_setting

* temperature of the run
btemp temp_c 0 v = temper

.control
set well_buffers = ( xdut )
.endc
.include $ROOT/benches/include/well_start.ctl

* The operating point is found as in ac.sp: the node voltages of a wake-up from
* power-down become nodesets of an expanded copy, which loop_check.ctl verifies. The
* wake-up's own fall of init is measured from its plot by coupling_point.ctl.
.control
set num_threads=1
tran 1u 1m
set wake_plot = "$curplot"
let last = length(time) - 1
let wake_error_mv = 1e3 * (v(out)[last] - v(inp)[last])
set wake_error = "$&wake_error_mv"
let loop_temp_c = v(temp_c)[last]
set loop_temp = "$&loop_temp_c"
wrnodev wake_state.ic
listing r > loop.cir
set point_tag = ""
shell sh $ROOT/benches/include/loop_point.sh $ROOT/benches/include/loop_check.ctl $ROOT/benches/include/coupling_point.ctl
source loop_point.cir
remcirc
shell rm -f loop.cir loop_point.cir
.endc

.end
