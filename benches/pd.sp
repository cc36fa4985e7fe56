* pd: analog-supply current in power-down after a period enabled

.include $ROOT/spice/buffer.spice
.include $ROOT/benches/include/harness.spice

.param t_clock=30.517578u
.param t_wake={t_clock/2 + 0.5u}
.param t_sleep={t_clock/2 + 14*t_clock + 0.5u}
.param t_clock_stop={t_sleep + 5*t_clock}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrequest en_req 0 pwl(0 0 {t_wake} 0 {t_wake+200n} {vddd} {t_sleep} {vddd} {t_sleep+200n} 0)
xsequencer en_req en init ready vddd 0 sequencer_drive

* one supply source a block, so that each block's share is printed
vbias   vdda vdda_bias   0
vinput  vdda vdda_input  0
vload   vdda vdda_load   0
voutput vdda vdda_output 0
vshift  vdda vdda_shift  0
vin in_src 0 {vdd/2}
rin in_src inp 100k
xref iref 0 vddd iref_sink
xdut vdda_bias vdda_input vdda_load vdda_output vdda_shift 0 inp out out iref en init buffer_core
cload out 0 5p

.control
set well_buffers = ( xdut )
.endc
.include $ROOT/benches/include/well_start.ctl

.control
set num_threads=1
tran 0.5u 950u 0 2u
meas tran t_off when v(en)=0.5 fall=1
let t_start = t_off + 200u
let t_stop = t_start + 50u
meas tran i_total avg i(vdda) from=$&t_start to=$&t_stop
meas tran i_bias avg i(vbias) from=$&t_start to=$&t_stop
meas tran i_input avg i(vinput) from=$&t_start to=$&t_stop
meas tran i_load avg i(vload) from=$&t_start to=$&t_stop
meas tran i_output avg i(voutput) from=$&t_start to=$&t_stop
meas tran i_shift avg i(vshift) from=$&t_start to=$&t_stop
let i_vdda_na = -1e9 * i_total
let i_bias_na = 1e9 * i_bias
let i_input_na = 1e9 * i_input
let i_load_na = 1e9 * i_load
let i_output_na = 1e9 * i_output
let i_shift_na = 1e9 * i_shift
echo "i_vdda_na = $&i_vdda_na"
echo "i_bias_na = $&i_bias_na"
echo "i_input_na = $&i_input_na"
echo "i_load_na = $&i_load_na"
echo "i_output_na = $&i_output_na"
echo "i_shift_na = $&i_shift_na"
.endc

.end
