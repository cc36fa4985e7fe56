* model records: the fitted model as a follower in the surroundings of the ac bench
*------------------------------------------------------------------------------
* records_follower.sp  follower runs of the model for the long records
*------------------------------------------------------------------------------
* scripts/records.py fills the fields in double braces: the includes (kit
* header, standard cells, the bench harness, the buffer on the model and the
* input source), the compiled model and the analysis with its outputs.

{{includes}}

.option klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdrive en init vddd 0 static_drive

* input through the source impedance of the ac bench, 5 pF load in model_loaded
rin in_src inp 100k
xdut vdda 0 inp out out en init vddd model_loaded

.control
pre_osdi {{osdi}}
set num_threads=1
set wr_singlescale
set wr_vecnames
set plot_before = "$curplot"
{{analysis}}
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "model_error: the analysis made no plot"
  quit 1
end
{{outputs}}
echo "records_done = 1"
.endc

.end
