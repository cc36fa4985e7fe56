* level_down block testbench: transfer, delay, static current
*------------------------------------------------------------------------------
* level_down.sp  block bench of the down-level shifter
*------------------------------------------------------------------------------
.include setup.spice
.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* supplies and drive
*------------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vddd  vddd  0 {vddd}
vmeas vdda  vdda_dut 0

* transient: kit inverter on vddd, so in = not(req)
vreq  req 0 pwl(0 0 100u 0 100.01u {vddd} 200u {vddd} 200.01u 0)
xinv  in_t req vddd 0 sg13g2_inv_1
xdut  vdda_dut 0 in_t out_t outb_t level_down
* en_a and en_ab carry the coarse-start caps of bias_mirror
cl1   out_t  0 2.5p
cl2   outb_t 0 2.5p

* dc transfer from an ideal input, separate copy
vin   in_dc 0 0
vdda2 vdda2 0 {vdd}
xdc   vdda2 0 in_dc out_dc outb_dc level_down

*------------------------------------------------------------------------------
* runs
*------------------------------------------------------------------------------
.control
set num_threads=1
dc vin 0 1.32 2m
meas dc vin_rise when v(out_dc)=0.3 rise=1
meas dc vin_fall when v(outb_dc)=0.3 fall=1
let out_lo = v(out_dc)[0]
let outb_hi = v(outb_dc)[0]
let out_hi = v(out_dc)[length(v(out_dc))-1]
let outb_lo = v(outb_dc)[length(v(outb_dc))-1]
print out_lo outb_hi out_hi outb_lo

tran 50n 300u 0 50n
let vh = v(vdda)/2
let vhd = v(vddd)/2
meas tran t_in_r when v(in_t)=vhd rise=1
meas tran t_out_r when v(out_t)=vh rise=1
meas tran t_outb_f when v(outb_t)=vh fall=1
meas tran t_in_f when v(in_t)=vhd fall=1
meas tran t_out_f when v(out_t)=vh fall=1
meas tran t_outb_r when v(outb_t)=vh rise=1
let tpd_out_rise_ns = (t_out_r - t_in_r)*1e9
let tpd_outb_fall_ns = (t_outb_f - t_in_r)*1e9
let tpd_out_fall_ns = (t_out_f - t_in_f)*1e9
let tpd_outb_rise_ns = (t_outb_r - t_in_f)*1e9
print tpd_out_rise_ns tpd_outb_fall_ns tpd_out_fall_ns tpd_outb_rise_ns
meas tran i_in1_avg avg i(vmeas) from=80u to=100u
meas tran i_in0_avg avg i(vmeas) from=180u to=200u
let i_static_in1_na = i_in1_avg*1e9
let i_static_in0_na = i_in0_avg*1e9
print i_static_in0_na i_static_in1_na
.endc
.end
