* cmr_point.ctl  DC loop gain of the loop copy at one input level
.control
if $point_ok = 1
  set plot_before = "$curplot"
  ac dec 10 0.01 1
  strcmp same_plot "$curplot" "$plot_before"
  if $same_plot = 0
    echo "level $step: the ac analysis made no plot"
  else
    let loop_db = db(-v(fb) / v(inn))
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
.endc
