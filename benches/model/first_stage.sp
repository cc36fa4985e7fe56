* model first_stage: bd_input into fc_load with x held, for the model's fit
*------------------------------------------------------------------------------
* first_stage.sp  first-stage figures for the model fit
*------------------------------------------------------------------------------
* scripts/model_bench.py fills the fields in double braces: the includes, the
* bias levels from the bias block, the level that holds x (the output stage's
* quiescent x), the series resistor of the noise copy, the macro's well diodes
* of inp, and the probes of the unit input device and the recycling mirror,
* found by their nets.

{{includes}}

.param vxdc = {{x_hold}}
.param rs   = {{r_series}}
.param vstep = {vdd/2 - 0.1}

*------------------------------------------------------------------------------
* Supplies and inputs
*------------------------------------------------------------------------------
vsup   vdda   0      {vdd}
vtail  vdda   vddin  0
vload  vdda   vddfc  0
vinp   inp    0      dc {vdd/2} ac 1
vinn   inn    0      dc {vdd/2}
ven    en     0      {vddd}
vinit  init   0      0

*------------------------------------------------------------------------------
* Bias lines at the levels of the bias block
*------------------------------------------------------------------------------
vbp    vbp    0      {{vbp}}
vbg    vbg    0      {{vbg}}
vbnc   vbnc   0      {{vbnc}}
vbpc   vbpc   0      {{vbpc}}

*------------------------------------------------------------------------------
* Copy 1: x held, for the operating point, Gm, Rout, the offset and the input
* capacitance, with the macro's well diodes of inp
*------------------------------------------------------------------------------
xin    vddin  0      inp    inn    vbp    vbg    sp     sn     bd_input
{{wells}}
xfc    vddfc  0      sp     sn     vbnc   vbpc   x      en     init   fc_load
vxs    x      xh     0
vx     xh     0      {vxdc}

*------------------------------------------------------------------------------
* Copy 2: x held, input through a resistor whose noise is the test signal
*------------------------------------------------------------------------------
vinp2  src2   0      dc {vdd/2} ac 1
rs2    src2   inp2   {rs}
xin2   vdda   0      inp2   inn    vbp    vbg    sp2    sn2    bd_input
xfc2   vdda   0      sp2    sn2    vbnc   vbpc   x2     en     init   fc_load
vxs2   x2     xh     0
hsens2 nsc2   0      vxs2   1

*------------------------------------------------------------------------------
* Copy 3: x held, steps of the input difference from mid-rail to 0.1 V from
* either rail, the largest step of a follower over the input range
*------------------------------------------------------------------------------
vinp3  inp3   0      pwl(0 {vdd/2} 10u {vdd/2} 11u {vdd/2+vstep} 200u {vdd/2+vstep} 201u {vdd/2-vstep} 400u {vdd/2-vstep})
vinn3  inn3   0      pwl(0 {vdd/2} 10u {vdd/2} 11u {vdd/2-vstep} 200u {vdd/2-vstep} 201u {vdd/2+vstep} 400u {vdd/2+vstep})
xin3   vdda   0      inp3   inn3   vbp    vbg    sp3    sn3    bd_input
xfc3   vdda   0      sp3    sn3    vbnc   vbpc   x3     en     init   fc_load
vxs3   x3     xh     0

*------------------------------------------------------------------------------
* Copy 4: x free, for its range
*------------------------------------------------------------------------------
vinp4  inp4   0      {vdd/2}
xin4   vdda   0      inp4   inn    vbp    vbg    sp4    sn4    bd_input
xfc4   vdda   0      sp4    sn4    vbnc   vbpc   x4     en     init   fc_load

*------------------------------------------------------------------------------
* Analyses
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point, held x
set plot_before = "$curplot"
op
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the operating point made no plot"
  quit 1
end
let i_stage_na = 1e9*(i(vtail) + i(vload))
let i_x0_na    = 1e9*i(vxs)
let vsp_v      = v(sp)
let vsn_v      = v(sn)
let gmb_unit_ns = 1e9*{{gmb_unit}}
let i_input_na  = 1e9*({{input_sum}})
let i_sink_na   = 1e9*({{sink_sum}})
echo "i_stage_na = $&i_stage_na"
echo "i_x0_na = $&i_x0_na"
echo "vsp_v = $&vsp_v"
echo "vsn_v = $&vsn_v"
echo "gmb_unit_ns = $&gmb_unit_ns"
echo "i_input_na = $&i_input_na"
echo "i_sink_na = $&i_sink_na"

* incremental mirror gain from +-1 mV on inp
* The ratio of the DC currents also carries the mirror's leakage, 2.47 against
* 2.24 at ff_hot, so the gain for the Gm expression is taken from this step.
save all {{probe_vectors}}
set plot_before = "$curplot"
dc vinp {{in_mid_low}} {{in_mid_high}} 0.001
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the dc step of inp made no plot"
  quit 1
end
let i_input_step = {{input_sum}}
let i_sink_step  = {{sink_sum}}
let kmir_ss = (i_sink_step[2] - i_sink_step[0])/(i_input_step[2] - i_input_step[0])
echo "kmir_ss = $&kmir_ss"

* output resistance from +-5 mV on x
set plot_before = "$curplot"
dc vx {{x_low}} {{x_high}} 0.005
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the dc sweep of x made no plot"
  quit 1
end
let ix = i(vxs)
let rout_gohm = 1e-9*abs(0.01/(ix[2] - ix[0]))
echo "rout_gohm = $&rout_gohm"

* range of the free x over the input range
set plot_before = "$curplot"
dc vinp4 {{in_low}} {{in_high}} 0.01
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the dc sweep of the input made no plot"
  quit 1
end
let x_free_min_v = vecmin(v(x4))
let x_free_max_v = vecmax(v(x4))
echo "x_free_min_v = $&x_free_min_v"
echo "x_free_max_v = $&x_free_max_v"

* short-circuit Gm over frequency, current into x over the inp voltage
set plot_before = "$curplot"
ac dec 20 0.1 1meg
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the ac analysis made no plot"
  quit 1
end
let gm_re_ns = 1e9*real(i(vxs)/v(inp))
let gm_im_ns = 1e9*imag(i(vxs)/v(inp))
let yin_re_ns = -1e9*real(i(vinp)/v(inp))
let yin_im_ns = -1e9*imag(i(vinp)/v(inp))
wrdata first_stage_gm.txt gm_re_ns gm_im_ns yin_re_ns yin_im_ns

* noise of the series resistor at the held x; KLU is not used, since it breaks .noise
set plot_before = "$curplot"
noise v(nsc2) vinp2 dec 10 1 100 1
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the noise analysis made no plot"
  quit 1
end
* the integrated noise is the current plot, and the densities the one before it
setplot previous
let out_rs = onoise_rs2
let out_all = onoise_spectrum
wrdata first_stage_noise.txt out_rs out_all

* large steps of the input difference, current into the held x
set plot_before = "$curplot"
tran 1u 400u
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the transient made no plot"
  quit 1
end
meas tran i_pos avg i(vxs3) from=180u to=200u
meas tran i_neg avg i(vxs3) from=380u to=400u
let i_step_pos_na = 1e9*i_pos
let i_step_neg_na = 1e9*i_neg
echo "i_step_pos_na = $&i_step_pos_na"
echo "i_step_neg_na = $&i_step_neg_na"
echo "first_stage_done = 1"
.endc

.end
