* model nulling: resistance of the rhigh units of classab_out from zc to out
*------------------------------------------------------------------------------
* nulling.sp  nulling resistor of the Miller branch for the model fit
*------------------------------------------------------------------------------
* scripts/model_bench.py fills the fields in double braces: the includes, and the
* rhigh units as the netlist holds them, with vssa for their body.

{{includes}}

vzc   zc   0 1m
vout  out  0 0
vbody vssa 0 0
{{units}}

.control
set plot_before = "$curplot"
op
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "no operating point"
  quit 1
end
let rz_ohm = 1e-3 / -i(vzc)
echo "rz_ohm = $&rz_ohm"
echo "nulling_done = 1"
.endc

.end
