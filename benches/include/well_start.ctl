* well_start.ctl  well diodes of the buffer start Newton at zero bias
.control
* The kit's well diode starts Newton's method forward-biased at its critical voltage, which
* drove the operating point into a failed iteration at some corners and input levels. The
* off flag only sets that first guess, so the solution is not constrained by it.
foreach buffer $well_buffers
  foreach well xwell1 xwell2 xwell3 xwell4 xwell5 xwell6 xwellr
    foreach part douter douteredge0 doutcapcorner doutcaparea
      alter @d.{$buffer}.{$well}.{$part}[off]=1
    end
  end
end
.endc
