* noise: input-referred noise of the follower from .noise

.include $ROOT/spice/buffer.spice
.include $ROOT/benches/include/harness.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 static_drive

* the source impedance is left out here so that its own noise does not enter the figure
vin inp 0 {vdd/2} ac 1
xdut vdda 0 inp out out en init vddd buffer_loaded

.control
set num_threads=1
noise v(out) vin dec 20 1 10k
setplot noise1
meas noise vn_100hz find inoise_spectrum at=100
meas noise vn_10hz find inoise_spectrum at=10
let vn_100hz_uv = 1e6 * vn_100hz
let vn_10hz_uv = 1e6 * vn_10hz
echo "vn_100hz_uv = $&vn_100hz_uv"
echo "vn_10hz_uv = $&vn_10hz_uv"
.endc

.end
