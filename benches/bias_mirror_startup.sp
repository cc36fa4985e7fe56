* bias_mirror_startup: start-up of the eight bias lines under their next stages
*------------------------------------------------------------------------------
* bias_mirror_startup.sp  bias line start-up from power-down
*------------------------------------------------------------------------------

.include $ROOT/benches/include/harness.spice
.include $ROOT/spice/level_down.spice
.include $ROOT/spice/bd_input.spice
.include $ROOT/spice/fc_load.spice
.include $ROOT/spice/classab_out.spice

* en and init rise together at t_on, and init falls four 32.768 kHz cycles later
.param t_clock = 30.517578u
.param t_on    = 10u
.param t_init  = {4*t_clock}

*------------------------------------------------------------------------------
* Supplies, reference and control
*------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vddd   vddd  0  {vddd}

xref   iref  0  vddd  iref_sink
xdrive en    init  vddd  0  reset_drive
xshift_en   vdda  0  en    en_a    en_ab    level_down
xshift_init vdda  0  init  init_a  init_ab  level_down

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
xdut   vdda  0  iref  en  en_a  en_ab  init  init_a  vbp  vbg  vbnc  vbpc  vqp  vqn  vqr
+ init_ab  vqg  bias_mirror

*------------------------------------------------------------------------------
* Next stages, wired as in the macro
*------------------------------------------------------------------------------
* The buffer follows a mid-rail input, so that x and gp, which vqn and vqg
* reset in init, carry the charge and the currents they carry in a wake-up.
vin    in_src  0  {vdd/2}
rin    in_src  inp  100k
xinput  vdda  0  inp  out  vbp  vbg  sp  sn  bd_input
xload   vdda  0  sp  sn  vbnc  vbpc  x  en  init  fc_load
xoutput vdda  0  x  out  vqp  vqn  vqr  en  en_ab  init  init_ab  vqg  classab_out
xwellr  vqp   0  ddnwpsub w=2u l=2u
cload   out   0  5p

*------------------------------------------------------------------------------
* Start-up of each line
*------------------------------------------------------------------------------
* A line has started once it stays within 1 % of its settled level, the mean
* over the last 20 us of the run. A line still outside its band when init
* falls reads as the whole init time.
.control
set num_threads=1
save vbp vbg vbnc vbpc vqp vqn vqr vqg
let t_on   = 10e-6
let t_fall = t_on + 4*30.517578e-6
let t_end  = 420e-6

tran 0.2u 420u 0 0.5u

* a run that stopped early leaves no figure
let finished = 0
if length(time) > 100
  if time[length(time) - 1] > t_end - 1e-9
    let finished = 1
  end
end

if finished
  let startup_us = 0
  foreach line vbp vbg vbnc vbpc vqp vqn vqr vqg
    let level_$line = 0
    meas tran level_$line avg v($line) from=400u to=420u
    let band_$line = abs(v($line) - level_$line)*(time lt t_fall) - 0.01*abs(level_$line)
    let entry_$line = t_fall
    meas tran entry_$line when band_$line=0 fall=last
    let line_us = (entry_$line - t_on)*1e6
    let startup_{$line}_us = line_us
    print startup_{$line}_us
    if line_us > startup_us
      let startup_us = line_us
    end
  end
  print startup_us
else
  echo "bias_mirror_startup: the transient stopped early, no figures"
end
.endc

.end
