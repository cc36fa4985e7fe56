* ac_point.ctl  loop gain of the loop copy
.control
if $point_ok = 0
  quit 1
end

let x = v(xdut.xbuffer.xcore.x)
let gp_error = 1e3 * (v(xdut.xbuffer.xcore.xoutput_gp) - v(xdut.xbuffer.xcore.vqp))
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
let loop = -v(fb) / v(inn)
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

