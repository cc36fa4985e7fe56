#!/usr/bin/env python3
#------------------------------------------------------------------------------
# block_corner.py  corner and cell include for the block benches
#------------------------------------------------------------------------------
"""Writes the models, temperature, supplies and cells of one corner or crossing.

The block benches in benches/blocks run outside sign-off, so each one includes
setup.spice from its run folder. Corners are read from the locked limits; the
crossings that the ranges allow are defined here on top of them.
"""

import os
import sys
import tomllib

LIMITS = "signoff/buffer.limits.toml"

# crossing: (base corner, changes); the slow and fast corners at the other ends of the
# supply and temperature ranges, and the passives against the transistors
CROSSINGS = {
    "ss_low_hot":   ("ss_cold", {"temp": 70}),
    "ss_high_cold": ("ss_cold", {"vdd": 0.65}),
    "ss_high_hot":  ("ss_cold", {"vdd": 0.65, "temp": 70}),
    "ff_low_cold":  ("ff_hot",  {"vdd": 0.55, "temp": 0}),
    "ff_low_hot":   ("ff_hot",  {"vdd": 0.55}),
    "ff_high_cold": ("ff_hot",  {"temp": 0}),
    "ss_bcs":       ("ss_cold", {"res": "bcs", "cap": "bcs"}),
    "ff_wcs":       ("ff_hot",  {"res": "wcs", "cap": "wcs"}),
}

PASSIVE = {None: "typ", "typ": "typ", "wcs": "wcs", "bcs": "bcs"}

# the kit's diodes have no skewed corners, so sf and fs take the typical ones
DIODE = {"ss": "ss", "ff": "ff"}

CELLS = ["level_down", "bias_mirror", "bd_input", "fc_load", "classab_out", "gain_net"]


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {entry["name"]: entry for entry in table.get("corner", [])}
    if not found:
        raise SystemExit(f"block_corner: no corner in {path}")
    return found


def resolve(name, known):
    if name in known:
        return dict(known[name])
    if name in CROSSINGS:
        base, changes = CROSSINGS[name]
        corner = dict(known[base])
        corner.update(changes)
        corner["name"] = name
        return corner
    raise SystemExit(f"block_corner: unknown corner {name}")


def include_text(corner, root):
    process = corner["process"]
    params = corner.get("params", {})
    for key in ("vddd", "iref"):
        if key not in params:
            raise SystemExit(f"block_corner: corner {corner['name']} has no {key}")
    lines = [
        f"* corner {corner['name']}, written by scripts/block_corner.py",
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerMOShv.lib mos_{process}",
        f".lib cornerCAP.lib cap_{PASSIVE[corner.get('cap')]}",
        f".lib cornerRES.lib res_{PASSIVE[corner.get('res')]}",
        f".lib cornerDIO.lib dio_{DIODE.get(process, 'tt')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} vddd={params['vddd']} iref={params['iref']} temp_c={corner['temp']}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ]
    lines += [f".include {os.path.join(root, 'spice', cell + '.spice')}" for cell in CELLS]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: block_corner.py CORNER > setup.spice", file=sys.stderr)
        return 2
    if "PDK_ROOT" not in os.environ:
        print("block_corner: PDK_ROOT is not set", file=sys.stderr)
        return 2
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sys.stdout.write(include_text(resolve(argv[1], corners(os.path.join(root, LIMITS))), root))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
