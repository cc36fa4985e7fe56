* noise: input-referred noise of the follower from .noise

.include $ROOT/spice/buffer.spice
.include $ROOT/spice/buffer_core.spice
.include $ROOT/spice/gain_net.spice
.include $ROOT/benches/include/harness.spice

* wake-up for the transient that finds the operating point (wake_drive)
.param t_on=20u t_init=122.07u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 wake_drive

* the source impedance is left out here so that its own noise does not enter the figure
vin inp 0 {vdd/2} ac 1
xdut vdda 0 inp out en init eeg eeg_b vddd buffer_loaded

* In power-down out is high-impedance, and the gain network and fb float on it; a first
* guess near the level that power-down leaves lets the first operating point converge.
.nodeset v(out)=0.12 v(xdut.xbuffer.fb)=0.12

* unity setting
xsetting eeg eeg_b vddd 0 unity_setting

* temperature of the run, which the copy of the loop is given
btemp temp_c 0 v = temper

.control
set well_buffers = ( xdut )
.endc
.include $ROOT/benches/include/well_start.ctl

* Each level's operating point is searched from the state that a wake-up at that level
* reaches, as in the ac bench, and noise_point.ctl measures the copy. The row reads the
* input at mid-rail; the density with the input at vdd - 0.1 V is printed beside it.
.control
set num_threads=1
let supply = @vdda[dc]
set supply = "$&supply"
foreach level mid high
  strcmp untagged "$level" "mid"
  if $untagged = 0
    let input = $supply / 2
    set point_tag = ""
  else
    let input = $supply - 0.1
    set point_tag = "_high"
  end
  alter vin dc = $&input
  set loop_input = "$&input"
  set plot_before = "$curplot"
  tran 1u 1m
  strcmp same_plot "$curplot" "$plot_before"
  if $same_plot = 0
    echo "input $level: the wake-up made no plot"
    quit 1
  end
  let last = length(time) - 1
  let wake_error_mv = 1e3 * (v(out)[last] - v(inp)[last])
  set wake_error = "$&wake_error_mv"
  let loop_temp_c = v(temp_c)[last]
  set loop_temp = "$&loop_temp_c"
  wrnodev wake_state.ic
  listing r > loop.cir
  shell sh $ROOT/benches/include/loop_point.sh $ROOT/benches/include/loop_check.ctl $ROOT/benches/include/noise_point.ctl
  source loop_point.cir
  remcirc
  shell rm -f loop.cir loop_point.cir
end
.endc

.end
