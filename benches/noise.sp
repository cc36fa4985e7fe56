* noise: input-referred noise of the follower from .noise

.include $ROOT/spice/buffer.spice
.include $ROOT/benches/include/harness.spice

* The noise analysis runs on the sparse solver alone. With its default pivoting it
* settled on an operating point at ss_cold in which the cascodes of fc_load were cut
* off, so every pivot is chosen by magnitude.
.option pivrel=1

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 static_drive

* the source impedance is left out here so that its own noise does not enter the figure
vin inp 0 {vdd/2} ac 1
xdut vdda 0 inp out out en init vddd buffer_loaded

.control
set num_threads=1

* operating point, checked as a follower state
* From the kit's default start Newton's method failed at some corners, or settled with
* the cascodes of fc_load cut off and x left to leakage. Such a point is refused, and the
* search is made once more with the well diodes marked off, which only starts them at
* zero bias in place of their forward critical voltage.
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
      echo "attempt $attempt: no operating point"
    else
      let follower_error_mv = 1e3 * (v(out) - v(inp))
      let injection_vsd_mv = 1e3 * (v(xdut.xbuffer.xcore.xinput.cs) - max(v(xdut.xbuffer.xcore.sp), v(xdut.xbuffer.xcore.sn)))
      echo "attempt $attempt: follower error $&follower_error_mv mV, injection VSD $&injection_vsd_mv mV"
      if abs(follower_error_mv) < 5 & injection_vsd_mv > 25
        set follower = $attempt
      end
    end
  end
end
if $follower = 0
  echo "no operating point in a follower state"
  quit 1
end
echo "op_attempt = $follower"
echo "follower_error_mv = $&follower_error_mv"

* one decade from 10 Hz to 100 Hz, read at its ends, since meas does not read a noise analysis
set plot_before = "$curplot"
noise v(out) vin dec 10 10 100
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "the noise analysis made no plot"
  quit 1
end
setplot noise1
let last = length(inoise_spectrum) - 1
let vn_10hz_uv = 1e6 * inoise_spectrum[0]
let vn_100hz_uv = 1e6 * inoise_spectrum[last]
let f_last = frequency[last]
echo "f_last_hz = $&f_last"
echo "vn_100hz_uv = $&vn_100hz_uv"
echo "vn_10hz_uv = $&vn_10hz_uv"
.endc

.end
