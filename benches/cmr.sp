* cmr: loop gain of the follower at five input common-mode levels

.include $ROOT/spice/buffer.spice
.include $ROOT/benches/include/harness.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 static_drive

* five followers from 0.1 V to vdd - 0.1 V, each loop broken at inn as in the ac bench
vin0 in_src0 0 {0.1 + 0 * (vdd - 0.2) / 4}
rin0 in_src0 inp0 100k
xdut0 vdda 0 inp0 inn0 out0 en init vddd buffer_loaded
vtest0 inn0 out0 0 ac 1

vin1 in_src1 0 {0.1 + 1 * (vdd - 0.2) / 4}
rin1 in_src1 inp1 100k
xdut1 vdda 0 inp1 inn1 out1 en init vddd buffer_loaded
vtest1 inn1 out1 0 ac 1

vin2 in_src2 0 {0.1 + 2 * (vdd - 0.2) / 4}
rin2 in_src2 inp2 100k
xdut2 vdda 0 inp2 inn2 out2 en init vddd buffer_loaded
vtest2 inn2 out2 0 ac 1

vin3 in_src3 0 {0.1 + 3 * (vdd - 0.2) / 4}
rin3 in_src3 inp3 100k
xdut3 vdda 0 inp3 inn3 out3 en init vddd buffer_loaded
vtest3 inn3 out3 0 ac 1

vin4 in_src4 0 {0.1 + 4 * (vdd - 0.2) / 4}
rin4 in_src4 inp4 100k
xdut4 vdda 0 inp4 inn4 out4 en init vddd buffer_loaded
vtest4 inn4 out4 0 ac 1

.control
set num_threads=1
ac dec 10 0.01 1
let loop0_db = db(-v(out0) / v(inn0))
meas ac gain0_db find loop0_db at=0.01
let loop1_db = db(-v(out1) / v(inn1))
meas ac gain1_db find loop1_db at=0.01
let loop2_db = db(-v(out2) / v(inn2))
meas ac gain2_db find loop2_db at=0.01
let loop3_db = db(-v(out3) / v(inn3))
meas ac gain3_db find loop3_db at=0.01
let loop4_db = db(-v(out4) / v(inn4))
meas ac gain4_db find loop4_db at=0.01
let gain_min_db = gain0_db
if gain1_db < gain_min_db
  let gain_min_db = gain1_db
end
if gain2_db < gain_min_db
  let gain_min_db = gain2_db
end
if gain3_db < gain_min_db
  let gain_min_db = gain3_db
end
if gain4_db < gain_min_db
  let gain_min_db = gain4_db
end
echo "gain_min_db = $&gain_min_db"
.endc

.end
