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
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 1.66m 0 2u
let x_low = v(xlow.xbuffer.xcore.x)
let vqn_low = v(xlow.xbuffer.xcore.vqn)
let gp_low = v(xlow.xbuffer.xcore.xoutput.gp)
let vqp_low = v(xlow.xbuffer.xcore.vqp)
let x_mid = v(xmid.xbuffer.xcore.x)
let vqn_mid = v(xmid.xbuffer.xcore.vqn)
let gp_mid = v(xmid.xbuffer.xcore.xoutput.gp)
let vqp_mid = v(xmid.xbuffer.xcore.vqp)
let x_high = v(xhigh.xbuffer.xcore.x)
let vqn_high = v(xhigh.xbuffer.xcore.vqn)
let gp_high = v(xhigh.xbuffer.xcore.xoutput.gp)
let vqp_high = v(xhigh.xbuffer.xcore.vqp)
wrdata wake.dat en_req en init ready out_low out_mid out_high x_low vqn_low gp_low vqp_low x_mid vqn_mid gp_mid vqp_mid x_high vqn_high gp_high vqp_high
.endc

.end
