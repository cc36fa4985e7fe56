* cmr: loop gain of the follower at five input common-mode levels

.include $ROOT/spice/buffer.spice
.include $ROOT/benches/include/harness.spice

* KLU finds the operating point at ss_cold, where the default sparse solver does not
.option klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 static_drive

vin in_src 0 {vdd/2}
rin in_src inp 100k

* loop broken by a series test voltage between out and inn, as in the ac bench
xdut vdda 0 inp inn out en init vddd buffer_loaded
vtest inn out 0 ac 1

.control
set num_threads=1
op
let supply = v(vdda)
set supply = "$&supply"
set gain_min = 1e3
set levels_run = 0

* levels from 0.1 V to vdd - 0.1 V in four equal steps
* A failed analysis leaves the previous plot current, so each level checks that its own
* ac made a new plot before it is read, and a level that did not run fails the row.
foreach step 0 1 2 3 4
  let level = 0.1 + $step * ($supply - 0.2) / 4
  alter vin dc = $&level
  set plot_before = "$curplot"
  ac dec 10 0.01 1
  strcmp same_plot "$curplot" "$plot_before"
  if $same_plot = 0
    echo "level $step: the ac analysis made no plot"
  else
    let loop_db = db(-v(out) / v(inn))
    let gain_cm = -1000
    meas ac gain_cm find loop_db at=0.01
    echo "gain_db_level$step = $&gain_cm"
    if gain_cm < $gain_min
      set gain_min = "$&gain_cm"
    end
    let levels_run = $levels_run + 1
    set levels_run = "$&levels_run"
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
