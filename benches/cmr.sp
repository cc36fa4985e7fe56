* cmr: loop gain of the follower at five input common-mode levels

.include $ROOT/spice/buffer.spice
.include $ROOT/benches/include/harness.spice


* KLU with its default pivoting finds the operating point at every level and corner,
* where the sparse solver did not
.option klu pivrel=1e-3

* level 0 to 4, from 0.1 V to vdd - 0.1 V
.param step=2
.param level={0.1 + step * (vdd - 0.2) / 4}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 static_drive

vin in_src 0 {level}
rin in_src inp 100k

* loop broken by a series test voltage between out and inn, as in the ac bench
xdut vdda 0 inp inn out en init vddd buffer_loaded
vtest inn out 0 ac 1

.control
set num_threads=1
set gain_min = 1e3
set levels_run = 0

* Each level is a fresh circuit (reset). A failed analysis leaves the previous plot
* current, so each level checks that its own analyses made new plots, and a level that
* did not run fails the row. The operating point is refused unless it is a follower
* state, and searched once more with the well diodes marked off, as in the ac bench.
foreach step 0 1 2 3 4
  alterparam step = $step
  reset
  set follower = 0
  foreach attempt 1 2
    if $follower = 0
      if $attempt = 2
        foreach well xwell1 xwell2 xwell3 xwell4 xwell5 xwell6 xwellr
          foreach part douter douteredge0 doutcapcorner doutcaparea
            alter @d.xdut.xbuffer.xcore.{$well}.{$part}[off]=1
          end
        end
      end
      set plot_before = "$curplot"
      op
      strcmp same_plot "$curplot" "$plot_before"
      if $same_plot = 0
        echo "level $step, attempt $attempt: no operating point"
      else
        let follower_error_mv = 1e3 * (v(out) - v(inp))
      let injection_vsd_mv = 1e3 * (v(xdut.xbuffer.xcore.xinput.cs) - max(v(xdut.xbuffer.xcore.sp), v(xdut.xbuffer.xcore.sn)))
        echo "level $step, attempt $attempt: follower error $&follower_error_mv mV, injection VSD $&injection_vsd_mv mV"
        if abs(follower_error_mv) < 5 & injection_vsd_mv > 25
          set follower = $attempt
        end
      end
    end
  end
  if $follower > 0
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
end
echo "levels_run = $levels_run"
if $levels_run < 5
  echo "only $levels_run of 5 levels ran, so the row has no figure"
  quit 1
end
echo "gain_min_db = $gain_min"
.endc

.end
