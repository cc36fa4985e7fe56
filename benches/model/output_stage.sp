* model output_stage: classab_out in a follower, for the model's fit
*------------------------------------------------------------------------------
* output_stage.sp  output-stage figures for the model fit
*------------------------------------------------------------------------------
* scripts/model_bench.py fills the fields in double braces: the includes, the
* bias levels from the bias block and the top of the sweep of x. en is high
* and init low throughout.

{{includes}}

* Norton stand-in of the first stage, as in benches/blocks/output_stage.sp
.param gm1=100n   imax1=15n   rout1=2g

*------------------------------------------------------------------------------
* Supplies and control levels
*------------------------------------------------------------------------------
vdda_a vdda_a 0 {vdd}
vdda_b vdda_b 0 {vdd}
vdda_c vdda_c 0 {vdd}
ven    en     0 {vddd}
ven_ab en_ab  0 0
vinit  init   0 0
vinitb init_ab 0 {vdd}

*------------------------------------------------------------------------------
* Bias lines at the levels of the bias block
*------------------------------------------------------------------------------
vqp    vqp    0      {{vqp}}
vqn    vqn    0      {{vqn}}
vqr    vqr    0      {{vqr}}
vqg    vqg    0      {{vqg}}

*------------------------------------------------------------------------------
* Copy a: follower on the stand-in; x driven and out shorted in ac
*------------------------------------------------------------------------------
* The 1 F couplings act in ac alone, so the DC loop still sets x and out.
vinp   inp    0      {vdd/2}
bgm_a  xa     0      i={imax1*tanh(gm1*(v(inp)-v(outa))/imax1)}
rout_a xa     vqn    {rout1}
vxac   xsrc   0      dc 0 ac 1
cxac   xsrc   xa     1
xdut_a vdda_a 0 xa outa vqp vqn vqr en en_ab init init_ab vqg classab_out
vsha   outa   outs   0
csha   outs   0      1

*------------------------------------------------------------------------------
* Copy b: the same follower; x shorted and out driven by a current in ac
*------------------------------------------------------------------------------
bgm_b  xb     0      i={imax1*tanh(gm1*(v(inp)-v(outb))/imax1)}
rout_b xb     vqn    {rout1}
cxb    xb     0      1
iout_b 0      outb   dc 0 ac 1n
xdut_b vdda_b 0 xb outb vqp vqn vqr en en_ab init init_ab vqg classab_out

*------------------------------------------------------------------------------
* Copy c: x held by a source and swept, out unloaded
*------------------------------------------------------------------------------
vxc    xc     0      0.27
xdut_c vdda_c 0 xc outc vqp vqn vqr en en_ab init init_ab vqg classab_out

*------------------------------------------------------------------------------
* Analyses
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point of the followers
set plot_before = "$curplot"
op
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the operating point made no plot"
  quit 1
end
let x_q_v   = v(xa)
let out_q_v = v(outa)
let gp_q_v  = v(xdut_a.gp)
let vqp_v   = v(vqp)
let vqn_v   = v(vqn)
let iq_out_na = -1e9*i(vdda_a)
echo "x_q_v = $&x_q_v"
echo "out_q_v = $&out_q_v"
echo "gp_q_v = $&gp_q_v"
echo "vqp_v = $&vqp_v"
echo "vqn_v = $&vqn_v"
echo "iq_out_na = $&iq_out_na"

* transconductance of copy a and output impedance of copy b
set plot_before = "$curplot"
ac dec 20 10m 1meg
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the ac analysis made no plot"
  quit 1
end
let short_re_us = 1e6*real(i(vsha)/v(xa))
let short_im_us = 1e6*imag(i(vsha)/v(xa))
let xin_re_us   = -1e6*real(i(vxac)/v(xa))
let xin_im_us   = -1e6*imag(i(vxac)/v(xa))
let zout_re_mohm = 1e3*real(v(outb))
let zout_im_mohm = 1e3*imag(v(outb))
wrdata output_stage_ac.txt short_re_us short_im_us xin_re_us xin_im_us zout_re_mohm zout_im_mohm

* transfer of copy c over the whole range of x
set plot_before = "$curplot"
dc vxc 0 {{x_top}} 0.002
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the dc sweep of x made no plot"
  quit 1
end
let out_c = v(outc)
wrdata output_stage_transfer.txt out_c
echo "output_stage_done = 1"
.endc

.end
