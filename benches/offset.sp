* offset: untrimmed input offset of the follower, one mismatch sample a run

.include $ROOT/spice/buffer.spice
.include $ROOT/spice/buffer_core.spice
.include $ROOT/spice/gain_net.spice
.include $ROOT/benches/include/harness.spice

.param t_on=10u t_init=150u
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 reset_drive

vin in_src 0 {vdd/2}
rin in_src inp 100k
xdut vdda 0 inp out en init eeg eeg_b vddd buffer_loaded

* unity setting
xsetting eeg eeg_b vddd 0 unity_setting

.control
set well_buffers = ( xdut )
.endc
.include $ROOT/benches/include/well_start.ctl

.control
set num_threads=1
* woken from power-down, because an operating point enabled often fails to converge with mismatch
tran 1u 450u 0 2u
meas tran out_mean avg v(out) from=400u to=450u
meas tran in_mean avg v(inp) from=400u to=450u
let vos_mv = 1e3 * (out_mean - in_mean)
echo "vos_mv = $&vos_mv"
.endc

.end
