* level_down_leak: vdda current of one level shifter in power-down
*------------------------------------------------------------------------------
* level_down_leak.sp  power-down leakage of level_down with its macro loads
*------------------------------------------------------------------------------

vdda   vdda   0      {vdd}
vddd   vddd   0      {vddd}
vlines lines  0      {vdd}

*------------------------------------------------------------------------------
* 1.2 V drive
*------------------------------------------------------------------------------
* enabled for 50 us, then power-down
vreq   req    0      pwl(0 0 50u 0 50.2u {vddd})
xdrive in     req    vddd   0      sg13g2_inv_1
cwire  in     0      20f

xdut   vdda   0      in     en_a   en_ab  level_down

*------------------------------------------------------------------------------
* en_a loads: kick caps of bias_mirror
*------------------------------------------------------------------------------
* The lines under the caps are clamped to their rails in power-down, so their plates
* are held by ideal sources apart from vdda.
xtbn   0      en_a   cap_cmim w=12u l=12u
xtnc   0      en_a   cap_cmim w=10u l=10u
xtqn   0      en_a   cap_cmim w=36u l=36u

*------------------------------------------------------------------------------
* en_ab loads: kick caps of bias_mirror and sg13_hv clamp gates
*------------------------------------------------------------------------------
xtbp   lines  en_ab  cap_cmim w=24u l=24u
xtpc   lines  en_ab  cap_cmim w=14u l=14u
xtqp   lines  en_ab  cap_cmim w=14u l=14u
xtqg   lines  en_ab  cap_cmim w=28u l=28u
xcnc   0      en_ab  0      0      sg13_hv_nmos w=0.3u l=0.5u
xcqn   0      en_ab  0      0      sg13_hv_nmos w=0.3u l=0.5u
xcbn   0      en_ab  0      0      sg13_hv_nmos w=0.3u l=0.5u
xmxe   0      en_ab  0      0      sg13_hv_nmos w=0.3u l=0.5u

*------------------------------------------------------------------------------
* Mean vdda current, 200 to 250 us after power-down
*------------------------------------------------------------------------------
.control
set num_threads=1
set plot_before = "$curplot"
tran 10n 300u 0 100n
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "the transient made no plot"
  quit 1
end
let supply = v(vdda)[0]
let en_a_enabled = -1
let en_a_off = -1
let i_mean = 1
meas tran en_a_enabled find v(en_a) at=49u
meas tran en_a_off find v(en_a) at=250u
meas tran i_mean avg i(vdda) from=250u to=300u
if en_a_enabled < 0.9 * supply
  echo "en_a did not rise while enabled"
  quit 1
end
if en_a_off < 0 or en_a_off > 0.05 * supply
  echo "en_a did not fall in power-down"
  quit 1
end
if i_mean = 1
  echo "no mean current"
  quit 1
end
let i_leak_na = -1e9 * i_mean
echo "i_leak_na = $&i_leak_na"
.endc

.end
