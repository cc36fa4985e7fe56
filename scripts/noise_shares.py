#!/usr/bin/env python3
#------------------------------------------------------------------------------
# noise_shares.py  share of each block in the input noise at 100 Hz
#------------------------------------------------------------------------------
"""Runs after the noise bench as its post script. Reads the ascii noise plot that
benches/include/noise_point.ctl writes into $SIGNOFF_DIR (or the path given) and
prints, for each block of buffer_core, the input-referred noise at the last
frequency and its share of the total power, as share_BLOCK_uv and
share_BLOCK_pct. Every device total is an onoise_ vector whose last name
field is a kit model (a MOSFET) or a diode or resistor without a suffix.
"""

import collections
import os
import sys

MODELS = ("nsg13_lv_nmos", "nsg13_lv_pmos", "nsg13_hv_nmos", "nsg13_hv_pmos")
BLOCKS = {"xinput": "input", "xload": "load", "xoutput": "output", "xbias": "bias",
          "xshift_en": "shift", "xshift_init": "shift"}


def read_plot(path):
    with open(path) as handle:
        lines = handle.read().split("\n")
    start = lines.index("Variables:") + 1
    end = next(i for i in range(start, len(lines)) if lines[i].startswith("Values:"))
    names = [line.split()[1] for line in lines[start:end] if line.split()]
    points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
    tokens = " ".join(lines[end + 1:]).split()
    # each point is its index followed by one value a vector
    width = len(names) + 1
    if len(tokens) != points * width:
        raise ValueError(f"{path}: {len(tokens)} values for {points} points of {len(names)} vectors")
    last = tokens[(points - 1) * width + 1:points * width]
    return dict(zip(names, (float(value) for value in last)))


def shares(plot):
    devices = {}
    for name, value in plot.items():
        if not name.startswith("onoise_"):
            continue
        last = name.split(".")[-1]
        if last in MODELS or (last[:1] in "dr" and "_" not in last):
            devices[name[len("onoise_"):]] = value
    if not devices:
        raise ValueError("no device noise in the plot")
    output = sum(value * value for value in devices.values())
    gain = output ** 0.5 / plot["inoise_spectrum"]
    power = collections.defaultdict(float)
    for name, value in devices.items():
        fields = name.split(".")
        block = BLOCKS.get(fields[4], "wells") if len(fields) > 5 else "wells"
        power[block] += (value / gain) ** 2
    return power


def main(path):
    try:
        power = shares(read_plot(path))
    except (OSError, ValueError, KeyError, StopIteration) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    total = sum(power.values())
    for block in sorted(power, key=power.get, reverse=True):
        print(f"share_{block}_uv = {1e6 * power[block] ** 0.5:.4f}")
        print(f"share_{block}_pct = {100 * power[block] / total:.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1:
        plot_path = sys.argv[1]
    else:
        plot_path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_devices.raw")
    sys.exit(main(plot_path))
