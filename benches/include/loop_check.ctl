* loop_check.ctl  operating point of the loop copy, checked against its wake-up
.control
* The search starts from the wake-up's node voltages. The point is taken only if out
* lies within 5 mV of where the wake-up left it and the injection devices are
* saturated, which the unstable points with the cascodes of fc_load cut off are not.
set point_ok = 0

* The listing that the copy is made of holds no temperature, so the run's is set here.
option temp = $loop_temp

* the input level of the wake-up, where the deck altered it, since the copy holds the
* source as it was written
if $?loop_input
  alter vin dc = $loop_input
end

set plot_before = "$curplot"
op
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "no operating point$point_tag"
else
  let follower_error_mv = 1e3 * (v(out) - v(inp))
  let wake_difference_mv = follower_error_mv - $wake_error
  let injection_vsd_mv = 1e3 * (v(xdut.xbuffer.xcore.xinput_cs) - max(v(xdut.xbuffer.xcore.sp), v(xdut.xbuffer.xcore.sn)))
  echo "follower_error_mv$point_tag = $&follower_error_mv"
  echo "wake_difference_mv$point_tag = $&wake_difference_mv"
  echo "injection_vsd_mv$point_tag = $&injection_vsd_mv"
  if abs(wake_difference_mv) < 5 & injection_vsd_mv > 25
    set point_ok = 1
  else
    echo "the operating point$point_tag is not the state that the wake-up reached"
  end
end
.endc
