* ac: loop gain of the follower, broken at inn

.include $ROOT/spice/buffer.spice
.include $ROOT/benches/include/harness.spice


* KLU with its default pivoting finds the operating point at every corner, where the
* sparse solver did not
.option klu pivrel=1e-3

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 static_drive

* input at mid-rail through the source impedance
vin in_src 0 {vdd/2}
rin in_src inp 100k

* loop broken by a series test voltage between out and inn, exact while the
* inn well draws far less current than out can give
xdut vdda 0 inp inn out en init vddd buffer_loaded
vtest inn out 0 ac 1

* thermal voltage at the bench temperature
but ut 0 v = 8.617333e-5 * (temper + 273.15)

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
let x = v(xdut.xbuffer.xcore.x)
let gp_error = 1e3 * (v(xdut.xbuffer.xcore.xoutput.gp) - v(xdut.xbuffer.xcore.vqp))
let x_low_margin = 1e3 * (x - 8 * v(ut))
let x_high_margin = 1e3 * (v(vdda) - 8 * v(ut) - x)
let idd = -1e9 * i(vdda)
let vqr_v = v(xdut.xbuffer.xcore.vqr)
let replica_vsg_mv = 1e3 * (v(xdut.xbuffer.xcore.vqp) - vqr_v)
echo "x_v = $&x"
echo "x_low_margin_mv = $&x_low_margin"
echo "x_high_margin_mv = $&x_high_margin"
echo "gp_minus_vqp_mv = $&gp_error"
echo "idd_na = $&idd"
echo "vqr_v = $&vqr_v"
echo "replica_vsg_mv = $&replica_vsg_mv"

set plot_before = "$curplot"
ac dec 20 0.01 1meg
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "the ac analysis made no plot"
  quit 1
end
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop.dat loop_db loop_phase
meas ac gain_db find loop_db at=0.01
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase when loop_db=0 fall=1
let gbw_khz = f_unity / 1000
let pm_deg = 180 + phase_unity
echo "gbw_khz = $&gbw_khz"
echo "pm_deg = $&pm_deg"
.endc

.end
