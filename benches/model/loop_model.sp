* model loop: the Verilog-A model in the loop of benches/ac.sp, and its slew
*------------------------------------------------------------------------------
* loop_model.sp  loop gain and slew of the fitted model
*------------------------------------------------------------------------------
* scripts/model_bench.py fills the fields in double braces: the includes (kit
* header, standard cells, the bench harness and the buffer on the model), the
* compiled model and the step levels.

{{includes}}

* as in benches/ac.sp
.option klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 static_drive

* input at mid-rail through the source impedance; in the transient it steps
* between 0.1 V from either rail
vin in_src 0 dc {vdd/2} pwl(0 {vdd/2} 200u {vdd/2} 201u {{in_low}} 2m {{in_low}} 2.001m {{in_high}} 4m {{in_high}} 4.001m {{in_low}} 6m {{in_low}})
rin in_src inp 100k

* loop broken by a series test voltage between out and inn, as in benches/ac.sp
xdut vdda 0 inp inn out en init vddd model_loaded
vtest inn out 0 ac 1

.control
pre_osdi {{osdi}}
set num_threads=1
set plot_before = "$curplot"
op
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: no operating point"
  quit 1
end
let idd_na = -1e9 * i(vdda)
echo "model_idd_na = $&idd_na"

set plot_before = "$curplot"
ac dec 20 0.01 1meg
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the ac analysis made no plot"
  quit 1
end
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac gain_db find loop_db at=0.01
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase when loop_db=0 fall=1
let gbw_khz = f_unity / 1000
let pm_deg = 180 + phase_unity
echo "model_gain_db = $&gain_db"
echo "model_gbw_khz = $&gbw_khz"
echo "model_pm_deg = $&pm_deg"

* mean slope from 10 % to 90 % of each step
set plot_before = "$curplot"
tran 0.5u 6m
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the transient made no plot"
  quit 1
end
meas tran rise_10 when v(out)={{level_10}} rise=1 from=2m
meas tran rise_90 when v(out)={{level_90}} rise=1 from=2m
meas tran fall_90 when v(out)={{level_90}} fall=1 from=4m
meas tran fall_10 when v(out)={{level_10}} fall=1 from=4m
let slew_rise = 0.8 * ({{in_high}} - {{in_low}}) / (rise_90 - rise_10) / 1000
let slew_fall = 0.8 * ({{in_high}} - {{in_low}}) / (fall_10 - fall_90) / 1000
echo "model_slew_rise_v_per_ms = $&slew_rise"
echo "model_slew_fall_v_per_ms = $&slew_fall"
echo "loop_model_done = 1"
.endc

.end
