* cmr: loop gain of the follower at five input common-mode levels

.include $ROOT/spice/buffer.spice
.include $ROOT/spice/buffer_core.spice
.include $ROOT/spice/gain_net.spice
.include $ROOT/benches/include/harness.spice

* wake-up for the transient that finds each operating point (wake_drive)
.param t_on=20u t_init=122.07u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 wake_drive

vin in_src 0 {vdd/2}
rin in_src inp 100k

* loop broken by a series test voltage between fb and inn, as in the ac bench
xdut vdda 0 inp inn fb out en init eeg eeg_b vddd buffer_opened
vtest inn fb 0 ac 1

* In power-down out is high-impedance, and the gain network and fb float on it; a first
* guess near the level that power-down leaves lets the first operating point converge.
.nodeset v(out)=0.12 v(fb)=0.12 v(inn)=0.12

* unity setting
xsetting eeg eeg_b vddd 0 unity_setting

* temperature of the run, which each copy of the loop is given
btemp temp_c 0 v = temper

.control
set well_buffers = ( xdut )
.endc
.include $ROOT/benches/include/well_start.ctl

* Each level's operating point is searched from the state that a wake-up at that level
* reaches, as in the ac bench, and cmr_point.ctl measures the copy. A failed analysis
* leaves the previous plot current, so every level checks that its own analyses made new
* plots, and a level that did not run fails the row.
.control
set num_threads=1
let supply = @vdda[dc]
set supply = "$&supply"
set gain_min = 1e3
set levels_run = 0

* levels from 0.1 V to vdd - 0.1 V in four equal steps
foreach step 0 1 2 3 4
  let level = 0.1 + $step * ($supply - 0.2) / 4
  alter vin dc = $&level
  set loop_input = "$&level"
  set plot_before = "$curplot"
  tran 1u 1m
  strcmp same_plot "$curplot" "$plot_before"
  if $same_plot = 0
    echo "level $step: the wake-up made no plot"
  else
    let last = length(time) - 1
    let wake_error_mv = 1e3 * (v(out)[last] - v(inp)[last])
    set wake_error = "$&wake_error_mv"
let loop_temp_c = v(temp_c)[last]
set loop_temp = "$&loop_temp_c"
    wrnodev wake_state.ic
    listing r > loop.cir
    set point_tag = "_level$step"
    shell sh $ROOT/benches/include/loop_point.sh $ROOT/benches/include/loop_check.ctl $ROOT/benches/include/cmr_point.ctl
    source loop_point.cir
    remcirc
    shell rm -f loop.cir loop_point.cir
  end
end
echo "levels_run = $levels_run"
if $levels_run < 5
  echo "only $levels_run of 5 levels ran, so the row has no figure"
  quit 1
end
echo "gain_min_db = $gain_min"
.endc

.end
