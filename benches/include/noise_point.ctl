* noise_point.ctl  input noise of the loop copy
.control
if $point_ok = 0
  quit 1
end

* one decade from 10 Hz to 100 Hz, read at its ends, since meas does not read a noise
* analysis, with a summary at every point so that the plot keeps each device
set plot_before = "$curplot"
noise v(out) vin dec 10 10 100 1
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "the noise analysis made no plot"
  quit 1
end
* the spectrum is the plot before the integrated noise, which the analysis leaves current
setplot previous
strcmp same_plot "$curplot" "$plot_before"
if $same_plot = 0
  echo "the noise analysis left no spectrum"
  quit 1
end
let last = length(inoise_spectrum) - 1
let vn_10hz_uv = 1e6 * inoise_spectrum[0]
let vn_100hz_uv = 1e6 * inoise_spectrum[last]
let f_last = frequency[last]
echo "f_last_hz$point_tag = $&f_last"
echo "vn_100hz_uv$point_tag = $&vn_100hz_uv"
echo "vn_10hz_uv$point_tag = $&vn_10hz_uv"

* every device's noise at mid-rail, for the bench's post script scripts/noise_shares.py
strcmp untagged "$point_tag" ""
if $untagged = 0
  set filetype=ascii
  write noise_devices.raw
end
.endc
