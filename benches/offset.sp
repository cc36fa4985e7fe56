* offset: untrimmed input offset of the follower, one mismatch sample a run

.include $ROOT/spice/buffer.spice
.include $ROOT/benches/include/harness.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 static_drive

vin in_src 0 {vdd/2}
rin in_src inp 100k
xdut vdda 0 inp out out en init vddd buffer_loaded

.control
set num_threads=1
tran 2u 300u
meas tran out_mean avg v(out) from=250u to=300u
meas tran in_mean avg v(inp) from=250u to=300u
let vos_mv = 1e3 * (out_mean - in_mean)
echo "vos_mv = $&vos_mv"
.endc

.end
