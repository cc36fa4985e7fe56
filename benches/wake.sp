* wake: two wake-ups from en_req with the sequencer, at three input levels

.include $ROOT/spice/buffer.spice
.include $ROOT/spice/buffer_core.spice
.include $ROOT/spice/gain_net.spice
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
vrequest_eeg eeg_req 0 0
xsequencer en_req eeg_req en init eeg eeg_b ready vddd 0 sequencer_drive

* followers at 0.1 V, mid-rail and vdd - 0.1 V
vin_low in_low_src 0 0.1
rin_low in_low_src in_low 100k
xlow vdda 0 in_low out_low en init eeg eeg_b vddd buffer_loaded
vin_mid in_mid_src 0 {vdd/2}
rin_mid in_mid_src in_mid 100k
xmid vdda 0 in_mid out_mid en init eeg eeg_b vddd buffer_loaded
vin_high in_high_src 0 {vdd - 0.1}
rin_high in_high_src in_high 100k
xhigh vdda 0 in_high out_high en init eeg eeg_b vddd buffer_loaded

* the corner's iref in nA, against which the sink of the mid-rail buffer is read
biref_set iref_set 0 v = {iref*1e9}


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
save xlow.xbuffer.xcore.vbp xlow.xbuffer.xcore.vbg xlow.xbuffer.xcore.vbnc xlow.xbuffer.xcore.vbpc xlow.xbuffer.xcore.vqp xlow.xbuffer.xcore.vqn xlow.xbuffer.xcore.vqr xlow.xbuffer.xcore.x xlow.xbuffer.xcore.xoutput_gp
save xmid.xbuffer.xcore.vbp xmid.xbuffer.xcore.vbg xmid.xbuffer.xcore.vbnc xmid.xbuffer.xcore.vbpc xmid.xbuffer.xcore.vqp xmid.xbuffer.xcore.vqn xmid.xbuffer.xcore.vqr xmid.xbuffer.xcore.x xmid.xbuffer.xcore.xoutput_gp
save xhigh.xbuffer.xcore.vbp xhigh.xbuffer.xcore.vbg xhigh.xbuffer.xcore.vbnc xhigh.xbuffer.xcore.vbpc xhigh.xbuffer.xcore.vqp xhigh.xbuffer.xcore.vqn xhigh.xbuffer.xcore.vqr xhigh.xbuffer.xcore.x xhigh.xbuffer.xcore.xoutput_gp
save iref_set v.xmid.xref.vmeter#branch
tran 0.5u 1.66m 0 2u

* current of the reference sink, settled after the first ready and before en falls
let iref_pin_avg = 0
meas tran iref_pin_avg avg i(v.xmid.xref.vmeter) from=480u to=580u
let iref_err_pct = 100 * (1e9 * iref_pin_avg / v(iref_set)[0] - 1)
echo "iref_err_pct = $&iref_err_pct"

let vbp_low = v(xlow.xbuffer.xcore.vbp)
let vbg_low = v(xlow.xbuffer.xcore.vbg)
let vbnc_low = v(xlow.xbuffer.xcore.vbnc)
let vbpc_low = v(xlow.xbuffer.xcore.vbpc)
let vqp_low = v(xlow.xbuffer.xcore.vqp)
let vqn_low = v(xlow.xbuffer.xcore.vqn)
let vqr_low = v(xlow.xbuffer.xcore.vqr)
let x_low = v(xlow.xbuffer.xcore.x)
let gp_low = v(xlow.xbuffer.xcore.xoutput_gp)

let vbp_mid = v(xmid.xbuffer.xcore.vbp)
let vbg_mid = v(xmid.xbuffer.xcore.vbg)
let vbnc_mid = v(xmid.xbuffer.xcore.vbnc)
let vbpc_mid = v(xmid.xbuffer.xcore.vbpc)
let vqp_mid = v(xmid.xbuffer.xcore.vqp)
let vqn_mid = v(xmid.xbuffer.xcore.vqn)
let vqr_mid = v(xmid.xbuffer.xcore.vqr)
let x_mid = v(xmid.xbuffer.xcore.x)
let gp_mid = v(xmid.xbuffer.xcore.xoutput_gp)

let vbp_high = v(xhigh.xbuffer.xcore.vbp)
let vbg_high = v(xhigh.xbuffer.xcore.vbg)
let vbnc_high = v(xhigh.xbuffer.xcore.vbnc)
let vbpc_high = v(xhigh.xbuffer.xcore.vbpc)
let vqp_high = v(xhigh.xbuffer.xcore.vqp)
let vqn_high = v(xhigh.xbuffer.xcore.vqn)
let vqr_high = v(xhigh.xbuffer.xcore.vqr)
let x_high = v(xhigh.xbuffer.xcore.x)
let gp_high = v(xhigh.xbuffer.xcore.xoutput_gp)

wrdata wake.dat en_req en init ready out_low out_mid out_high vbp_low vbg_low vbnc_low vbpc_low vqp_low vqn_low vqr_low x_low gp_low vbp_mid vbg_mid vbnc_mid vbpc_mid vqp_mid vqn_mid vqr_mid x_mid gp_mid vbp_high vbg_high vbnc_high vbpc_high vqp_high vqn_high vqr_high x_high gp_high
.endc

.end
