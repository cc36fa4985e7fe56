* model bias: bias_mirror and both level_down shifters, for the model's fit
*------------------------------------------------------------------------------
* bias.sp  supply and reference-pin figures for the model fit
*------------------------------------------------------------------------------
* scripts/model_bench.py fills the field in double braces with the includes.
* The drive and the reference sink are those of the loop bench.

{{includes}}

vbias  vdda_b 0 {vdd}
vshift vdda_s 0 {vdd}
vddd   vddd   0 {vddd}
xdrive en init vddd 0 static_drive
xref   irefs  0 vddd iref_sink
vpin   iref   irefs 0

xshift_en   vdda_s 0 en   en_a   en_ab   level_down
xshift_init vdda_s 0 init init_a init_ab level_down
xbias vdda_b 0 iref en en_a en_ab init init_a vbp vbg vbnc vbpc vqp vqn vqr init_ab vqg bias_mirror

.control
set num_threads=1
set plot_before = "$curplot"
op
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the operating point made no plot"
  quit 1
end
let i_bias_na  = -1e9*i(vbias)
let i_shift_na = -1e9*i(vshift)
let i_pin_na   = 1e9*i(vpin)
let v_pin_drop = v(vdda_b) - v(iref)
echo "i_bias_na = $&i_bias_na"
echo "i_shift_na = $&i_shift_na"
echo "i_pin_na = $&i_pin_na"
echo "v_pin_drop = $&v_pin_drop"
let vbp_v  = v(vbp)
let vbg_v  = v(vbg)
let vbnc_v = v(vbnc)
let vbpc_v = v(vbpc)
let vqp_v  = v(vqp)
let vqn_v  = v(vqn)
let vqr_v  = v(vqr)
let vqg_v  = v(vqg)
echo "vbp_v = $&vbp_v"
echo "vbg_v = $&vbg_v"
echo "vbnc_v = $&vbnc_v"
echo "vbpc_v = $&vbpc_v"
echo "vqp_v = $&vqp_v"
echo "vqn_v = $&vqn_v"
echo "vqr_v = $&vqr_v"
echo "vqg_v = $&vqg_v"
echo "bias_done = 1"
.endc

.end
