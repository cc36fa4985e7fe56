*------------------------------------------------------------------------------
* coupling_point.ctl  edges of en and init on the loop copy
*------------------------------------------------------------------------------
.control
if $point_ok = 0
  quit 1
end

* ---- Operating point ----

set point_plot = "$curplot"
let edge_swing_v = v(vddd)
set edge_swing = "$&edge_swing_v"
let x = v(xdut.xbuffer.xcore.x)

* ---- Fall of init in the wake-up ----

* The full edge, with the level shifters and the charge of the reset switches, which a
* small step at the operating point does not pass. Only its spike is taken, against the
* level just before the edge, because the wake-up is still settling its reset errors
* afterwards.
setplot $wake_plot
let x = v(xdut.xbuffer.xcore.x)
let gp = v(xdut.xbuffer.xcore.xoutput_gp)
let inn = v(xdut.xbuffer.fb)
let half_swing = $edge_swing / 2
let t_fall = vecmax(time * (v(init) gt half_swing))
if t_fall < 1u | t_fall > vecmax(time) - 10u
  echo "init does not fall in the wake-up"
  quit 1
end
let before = (time ge t_fall - 5u) * (time lt t_fall - 20n)
let spike = (time ge t_fall - 20n) * (time le t_fall + 1u)
if vecmax(before) = 0 | vecmax(spike) = 0
  echo "a window around the fall of init holds no point"
  quit 1
end

* Each figure is unset first, so that a failed expression cannot print an old value.
foreach node x gp inp inn
  unlet level spike_mv
  let level = mean($node * before) / mean(before)
  let spike_mv = 1e3 * vecmax(abs($node - level) * spike)
  echo "{$node}_fall_spike_mv = $&spike_mv"
end

* ---- Steps at the operating point ----

* A 10 mV fall in 5 ns at one pin, the other pin held, scaled to the edge swing. The
* drive is held at its operating levels, because its wake-up waveform would otherwise
* be repeated by each run.
alter @v.xdrive.ven_b[pwl] = [ 0 0 1 0 ]
alter @v.xdrive.vinit_b[pwl] = [ 0 $edge_swing 1 $edge_swing ]

foreach pin init en
  alter @vstep_init[pwl] = [ 0 0 1 0 ]
  alter @vstep_en[pwl] = [ 0 0 1 0 ]
  alter @vstep_{$pin}[pwl] = [ 0 0 1u 0 1.005u -10m ]

  set plot_before = "$curplot"
  tran 50n 41u 0 200n
  strcmp same_plot "$curplot" "$plot_before"
  if $same_plot = 0
    echo "the step run from $pin made no plot"
    quit 1
  end

  let x = v(xdut.xbuffer.xcore.x)
  let gp = v(xdut.xbuffer.xcore.xoutput_gp)
  let inn = v(xdut.xbuffer.fb)
  let start_error = abs(x[0] - {$point_plot}.x)
  if start_error > 0.1m
    echo "the step run from $pin did not start at the operating point"
    quit 1
  end

  * spike up to 1 us after the edge, the rest from 2 us on
  let spike = (time ge 1u) * (time le 2u)
  let late = time ge 3u
  let scale = 1e3 * $edge_swing / 10m
  foreach node x gp inp inn
    unlet trace spike_mv late_mv
    let trace = $node
    let spike_mv = scale * vecmax(abs(trace - trace[0]) * spike)
    let late_mv = scale * vecmax(abs(trace - trace[0]) * late)
    echo "{$node}_{$pin}_spike_mv = $&spike_mv"
    echo "{$node}_{$pin}_mv = $&late_mv"
  end
end
.endc
