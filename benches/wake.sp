* wake: two wake-ups from en_req with the sequencer, at three input levels

.include $ROOT/spice/buffer.spice
.include $ROOT/benches/include/harness.spice

* en_req rises just after a clock edge, so the synchroniser takes its full time;
* the second wake-up follows about 200 us of power-down
.param t_clock=30.517578u
.param t_wake1={t_clock/2 + 0.5u}
.param t_sleep={t_clock/2 + 19*t_clock + 0.5u}
.param t_wake2={t_clock/2 + 29*t_clock + 0.5u}
.param t_clock_stop={t_wake2 + 14*t_clock}
.param t_end={t_wake2 + 750u}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrequest en_req 0 pwl(0 0 {t_wake1} 0 {t_wake1+200n} {vddd} {t_sleep} {vddd} {t_sleep+200n} 0
+ {t_wake2} 0 {t_wake2+200n} {vddd})
xsequencer en_req en init ready vddd 0 sequencer_drive

* followers at 0.1 V, mid-rail and vdd - 0.1 V
vin_low in_low_src 0 0.1
rin_low in_low_src in_low 100k
xlow vdda 0 in_low out_low out_low en init vddd buffer_loaded
vin_mid in_mid_src 0 {vdd/2}
rin_mid in_mid_src in_mid 100k
xmid vdda 0 in_mid out_mid out_mid en init vddd buffer_loaded
vin_high in_high_src 0 {vdd - 0.1}
rin_high in_high_src in_high 100k
xhigh vdda 0 in_high out_high out_high en init vddd buffer_loaded

.control
set well_buffers = ( xlow xmid xhigh )
.endc
.include $ROOT/benches/include/well_start.ctl

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* only the measured nodes are kept
save en_req en init ready out_low out_mid out_high
save xlow.xbuffer.vbp xlow.xbuffer.vbg xlow.xbuffer.vbnc xlow.xbuffer.vbpc xlow.xbuffer.vqp xlow.xbuffer.vqn xlow.xbuffer.vqr xlow.xbuffer.x xlow.xbuffer.xoutput_gp
save xmid.xbuffer.vbp xmid.xbuffer.vbg xmid.xbuffer.vbnc xmid.xbuffer.vbpc xmid.xbuffer.vqp xmid.xbuffer.vqn xmid.xbuffer.vqr xmid.xbuffer.x xmid.xbuffer.xoutput_gp
save xhigh.xbuffer.vbp xhigh.xbuffer.vbg xhigh.xbuffer.vbnc xhigh.xbuffer.vbpc xhigh.xbuffer.vqp xhigh.xbuffer.vqn xhigh.xbuffer.vqr xhigh.xbuffer.x xhigh.xbuffer.xoutput_gp
tran 0.5u 1.66m 0 2u

let vbp_low = v(xlow.xbuffer.vbp)
let vbg_low = v(xlow.xbuffer.vbg)
let vbnc_low = v(xlow.xbuffer.vbnc)
let vbpc_low = v(xlow.xbuffer.vbpc)
let vqp_low = v(xlow.xbuffer.vqp)
let vqn_low = v(xlow.xbuffer.vqn)
let vqr_low = v(xlow.xbuffer.vqr)
let x_low = v(xlow.xbuffer.x)
let gp_low = v(xlow.xbuffer.xoutput_gp)

let vbp_mid = v(xmid.xbuffer.vbp)
let vbg_mid = v(xmid.xbuffer.vbg)
let vbnc_mid = v(xmid.xbuffer.vbnc)
let vbpc_mid = v(xmid.xbuffer.vbpc)
let vqp_mid = v(xmid.xbuffer.vqp)
let vqn_mid = v(xmid.xbuffer.vqn)
let vqr_mid = v(xmid.xbuffer.vqr)
let x_mid = v(xmid.xbuffer.x)
let gp_mid = v(xmid.xbuffer.xoutput_gp)

let vbp_high = v(xhigh.xbuffer.vbp)
let vbg_high = v(xhigh.xbuffer.vbg)
let vbnc_high = v(xhigh.xbuffer.vbnc)
let vbpc_high = v(xhigh.xbuffer.vbpc)
let vqp_high = v(xhigh.xbuffer.vqp)
let vqn_high = v(xhigh.xbuffer.vqn)
let vqr_high = v(xhigh.xbuffer.vqr)
let x_high = v(xhigh.xbuffer.x)
let gp_high = v(xhigh.xbuffer.xoutput_gp)

wrdata wake.dat en_req en init ready out_low out_mid out_high vbp_low vbg_low vbnc_low vbpc_low vqp_low vqn_low vqr_low x_low gp_low vbp_mid vbg_mid vbnc_mid vbpc_mid vqp_mid vqn_mid vqr_mid x_mid gp_mid vbp_high vbg_high vbnc_high vbpc_high vqp_high vqn_high vqr_high x_high gp_high
.endc

.end
