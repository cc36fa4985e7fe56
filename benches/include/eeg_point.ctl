* eeg_point.ctl  closed-loop gain and window of x in the gain setting
.control
if $point_ok = 0
  quit 1
end

* the top of the output range, from the operating point that the check left current
let rail_high = v(vdda) - 0.1
set rail_high = "$&rail_high"

* gain at 10 Hz and the -3 dB frequency
set plot_before = "$curplot"
ac dec 20 1 100k
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "the ac analysis made no plot"
  quit 1
end
let gain_db = db(v(out) / v(in_src))
meas ac eeg_gain_db find gain_db at=10
let band_excess = gain_db - eeg_gain_db + 3
meas ac eeg_band_hz when band_excess=0 fall=1
wrdata eeg_gain.dat gain_db

* Window of x at the edges of the output range, vcm - 0.2 V and vcm + 0.2 V but no
* nearer a rail than 0.1 V, with vcm at either end of its range. Each point starts from
* the wake-up's nodesets. Where the output stage cannot hold out at its level, out's
* error is printed with the point, and the largest as a figure. The least margin is
* kept in a variable, since each op makes a plot of its own.
set x_margin_least = 1e3
set out_error_most = 0
foreach vcm_level 0.25 0.35
  foreach out_step -0.2 0.2
    alter @v.xdut.xvcm.vvcm[dc] = $vcm_level
    let out_level = min(max($vcm_level + $out_step, 0.1), $rail_high)
    let input_level = $vcm_level + (out_level - $vcm_level) / 10
    alter vin dc = $&input_level
    set out_level = "$&out_level"
    set plot_before = "$curplot"
    op
    strcmp same_plot "$curplot" "$plot_before"
    if $same_plot = 0
      echo "no operating point at vcm $vcm_level, out step $out_step"
      quit 1
    end
    let out_error = 1e3 * abs(v(out) - $out_level)
    if out_error > $out_error_most
      set out_error_most = "$&out_error"
    end
    let x = v(xdut.xbuffer.xcore.x)
    let x_low = 1e3 * (x - 8 * v(ut))
    let x_high = 1e3 * (v(vdda) - 8 * v(ut) - x)
    echo "vcm $vcm_level V, out at $out_level V: x $&x V, window margins $&x_low and $&x_high mV, out $&out_error mV off"
    let x_least = min(x_low, x_high)
    if x_least < $x_margin_least
      set x_margin_least = "$&x_least"
    end
  end
end
echo "eeg_out_error_mv = $out_error_most"
echo "eeg_x_margin_mv = $x_margin_least"
.endc
