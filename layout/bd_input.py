#------------------------------------------------------------------------------
# bd_input.py  drawn core of the bulk-driven input stage
#------------------------------------------------------------------------------
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_tools  # noqa: E402

#------------------------------------------------------------------------------
# Sizes, as in spice/bd_input.spice
#------------------------------------------------------------------------------
# A stacked device (xnd1a..xnd1e) is listed once under its stem.
SIZES = {
    # device   w       l      ng
    "xmt":  ("9.6u", "10u", 4),
    "xmp1": ("10u",  "10u", 2),
    "xmp3": ("20u",  "10u", 2),
    "xmp5": ("20u",  "10u", 2),
    "xmp2": ("10u",  "10u", 2),
    "xmp4": ("20u",  "10u", 2),
    "xmp6": ("20u",  "10u", 2),
    "xnd1": ("1.2u", "10u", 2),
    "xno1": ("3u",   "10u", 5),
    "xnd2": ("1.2u", "10u", 2),
    "xno2": ("3u",   "10u", 5),
}
STACK = 5
UNIT_LENGTH = "10u"
DUMMY_WIDTH = 10.0
MIRROR_FINGER = {"w": "0.6u", "l": "10u", "ng": "1"}

#------------------------------------------------------------------------------
# Nets and placement
#------------------------------------------------------------------------------
INPUTS = {
    # device  drain  well
    "xmp1": ("dp", "inp"),
    "xmp3": ("dp", "inp"),
    "xmp5": ("sp", "inp"),
    "xmp2": ("dn", "inn"),
    "xmp4": ("dn", "inn"),
    "xmp6": ("sn", "inn"),
}
MIRRORS = {
    # stack   gate  drain
    "xnd1": ("dp", "dp"),
    "xno1": ("dp", "sn"),
    "xnd2": ("dn", "dn"),
    "xno2": ("dn", "sp"),
}

# one unit per input finger, every pair mirrored about the centre of the row; MP1 and
# MP2 are drawn as two half units each, so that they share that centre too
INPUT_ROW = ["dummy", "xmp5", "xmp6", "xmp3", "xmp4", "xmp1", "xmp2",
             "xmp2", "xmp1", "xmp4", "xmp3", "xmp6", "xmp5", "dummy"]
# one column per mirror finger, every centroid within 0.1 pitch of the centre
MIRROR_ROW = ["xno2", "xno1", "xnd1", "xno2", "xno1", "xnd2", "xno1",
              "xno2", "xnd2", "xno1", "xno2", "xnd1", "xno1", "xno2"]

# M2 track heights: below the input row, and above the mirrors
TRACKS = {
    "input":  {"vdda": -3.0, "cs": -3.8, "inp": -4.6, "inn": -5.4,
               "dp": -6.2, "dn": -7.0, "sp": -7.8, "sn": -8.6},
    "mirror": {"sn": -10.0, "sp": -10.8, "dn": -11.6, "dp": -12.4},
}
JOG_X         = {"dp": 0.5, "dn": 1.3, "sp": 2.1, "sn": 2.9}

TAIL_X      = 4.5
UNIT_PITCH  = 13.3
FINGER      = 10.38     # source-drain pitch of an L = 10 um finger
COLUMN      = 11.2
LEVEL       = 3.3
LEVEL_A     = -14.4     # bottom of the top mirror level

#------------------------------------------------------------------------------
# Check the table against the schematic
#------------------------------------------------------------------------------
fail = cell_tools.failure("bd_input.py")

with open("spice/bd_input.spice") as spice:
    for line in spice:
        fields = line.split("$")[0].split()
        if len(fields) < 6 or not fields[5].startswith("sg13_lv_"):
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", line.split("$")[0]))
        stem = fields[0] if fields[0] in SIZES else fields[0][:-1]
        drawn = SIZES.get(stem)
        if drawn is None or drawn != (values["w"], values["l"], int(values.get("ng", 1))):
            fail("%s differs from the table" % fields[0])
for name, (w, l, ng) in SIZES.items():
    count = INPUT_ROW.count(name) or MIRROR_ROW.count(name) or 1
    if count != ng and name != "xmt":
        fail("%s has %d units, not %d" % (name, count, ng))

# every input pair on the centre of the row, as the offset budget assumes
centre = (len(INPUT_ROW) - 1) / 2
for name in INPUT_ROW[1:-1]:
    places = [i for i, entry in enumerate(INPUT_ROW) if entry == name]
    if abs(sum(places) / len(places) - centre) > 1e-9:
        fail("%s is not centred on the row" % name)

#------------------------------------------------------------------------------
# Layout and helpers
#------------------------------------------------------------------------------
drawing = cell_tools.Cell("bd_input")
layout, top = drawing.layout, drawing.top
rect, label, contacts, tap = drawing.rect, drawing.label, drawing.contacts, drawing.tap
spans = {}


def wire(x, y1, y2):
    rect("Metal1", x - 0.15, y1, x + 0.15, y2)


def via(x, y, track):
    # every track spans its own vias only
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    spans.setdefault(track, [y, x, x])
    spans[track][1:] = min(spans[track][1], x), max(spans[track][2], x)


def drop(x, y_from, net, channel):
    wire(x, TRACKS[channel][net], y_from)
    via(x, TRACKS[channel][net], (channel, net))


def gate_head(x, y, fingers):
    # a contacted poly tab above each finger, one Metal1 bar over all of them
    for i in range(fingers):
        left = x + FINGER * i
        rect("GatPoly", left + 4.49, y, left + 6.19, y + 0.75)
        contacts(left + 4.56, y + 0.42, left + 6.12, y + 0.58)
    rect("Metal1", x + 4.5, y + 0.37, x + FINGER * (fingers - 1) + 6.18, y + 0.63)


def place(params, x, y):
    # PCells are generated one at a time, each variant once
    key = tuple(sorted(params.items()))
    if key not in place.cells:
        place.cells[key] = layout.create_cell(params["model"], "SG13_dev",
                                              {k: v for k, v in params.items() if k != "model"})
    top.insert(pya.DCellInstArray(place.cells[key].cell_index(), pya.DTrans(x, y)))


place.cells = {}

#------------------------------------------------------------------------------
# Tail source: one device of four fingers in its own well
#------------------------------------------------------------------------------
w, l, ng = SIZES["xmt"]
tail_width = FINGER * ng + 0.3
finger_width = float(w[:-1]) / ng
place({"model": "pmos", "w": w, "l": l, "ng": str(ng)}, TAIL_X, 0)
rect("NWell", TAIL_X - 0.31, -2.3, TAIL_X + tail_width + 0.31, finger_width + 0.31)
gate_head(TAIL_X, finger_width, ng)
label("Metal1", "vbp", TAIL_X + 5.0, finger_width + 0.5)
for i in range(ng + 1):
    drop(TAIL_X + FINGER * i + 0.15, 0.3, "cs" if i % 2 else "vdda", "input")
for i in range(ng):
    tap(TAIL_X + FINGER * i + 4.84, -2.0, False)
    drop(TAIL_X + FINGER * i + 5.34, -1.5, "vdda", "input")

#------------------------------------------------------------------------------
# Input units, each in its own well with its own tap
#------------------------------------------------------------------------------
row_x = TAIL_X + tail_width + 2.0 + 0.62
active = [i for i, name in enumerate(INPUT_ROW) if name != "dummy"]
for i, name in enumerate(INPUT_ROW):
    x = row_x + UNIT_PITCH * i
    if name == "dummy":
        width = DUMMY_WIDTH
    else:
        w, l, ng = SIZES[name]
        width = float(w[:-1]) / ng
    place({"model": "pmos", "w": "%gu" % width, "l": UNIT_LENGTH, "ng": "1"}, x, 0)
    rect("NWell", x - 0.31, -2.3, x + 10.99, width + 0.31)
    tap(x + 4.84, -2.0, False)
    gate_head(x, width, 1)
    if width < DUMMY_WIDTH:
        # a half unit's gate rises to the vbg bar of the full units
        rect("Metal1", x + 5.19, width + 0.37, x + 5.49, 10.63)
    if name == "dummy":
        # gate, source, drain and well all on vdda
        rect("Metal1", x + 10.38, 0, x + 10.68, 10.63)
        rect("Metal1", x + 6.0, 10.37, x + 10.68, 10.63)
        drain, well, source = "vdda", "vdda", "vdda"
    else:
        (drain, well), source = INPUTS[name], "cs"
    drop(x + 0.15, 0.3, source, "input")
    drop(x + 10.53, 0.3, drain, "input")
    drop(x + 5.34, -1.5, well, "input")
first, last = row_x + UNIT_PITCH * active[0], row_x + UNIT_PITCH * active[-1]
rect("Metal1", first + 4.5, 10.37, last + 6.18, 10.63)
label("Metal1", "vbg", first + 5.0, 10.5)

#------------------------------------------------------------------------------
# Recycling mirrors: five levels of single fingers, one column per finger
#------------------------------------------------------------------------------
# A column is one finger of one stack. Its gate poly runs through all five
# levels, and its source and drain strips alternate sides from level to level,
# so each series node is a short link between two levels. The M2 track of each
# stack in that gap joins the fingers of one device. The poly crosses a gap as a
# narrow strap to keep its field area, and the diode nodes' load, small.
array_end = TAIL_X + COLUMN * (len(MIRROR_ROW) - 1) + 10.68
stacks = list(MIRRORS)
levels = [LEVEL_A - LEVEL * k for k in range(STACK)]

for i, name in enumerate(MIRROR_ROW):
    x = TAIL_X + COLUMN * i
    gate, drain = MIRRORS[name]
    for y in levels:
        place(dict(MIRROR_FINGER, model="nmos"), x, y)

    # drain and gate up to the tracks
    drop(x + 10.53, levels[0] + 0.3, drain, "mirror")
    gate_head(x, levels[0] + 0.6, 1)
    drop(x + 5.34, levels[0] + 1.1, gate, "mirror")

    # series nodes between levels
    for k in range(STACK - 1):
        side = 0.15 if k % 2 == 0 else 10.53
        wire(x + side, levels[k + 1] + 0.3, levels[k] + 0.3)
        via(x + side, levels[k] - 0.45 - 0.6 * stacks.index(name), (k, name))
        rect("GatPoly", x + 4.84, levels[k + 1] + 0.6, x + 5.84, levels[k])

    # source of the bottom level to vssa, with a substrate tie below each column
    wire(x + 0.15, levels[-1] - 1.0, levels[-1] + 0.3)
    tap(x + 4.84, levels[-1] - 1.6, True)

rect("Metal1", TAIL_X - 0.5, levels[-1] - 1.8, array_end + 0.5, levels[-1] - 0.3)
label("Metal1", "vssa", TAIL_X + 2.0, levels[-1] - 1.0)

#------------------------------------------------------------------------------
# Tracks, jogs between the two channels, port labels
#------------------------------------------------------------------------------
for net, x in JOG_X.items():
    drop(x, TRACKS["input"][net], net, "mirror")
    via(x, TRACKS["input"][net], ("input", net))
for y, left, right in spans.values():
    rect("Metal2", left - 0.15, y - 0.15, right + 0.15, y + 0.15)

for channel, net in [("input", "vdda"), ("input", "inp"), ("input", "inn"),
                     ("mirror", "sp"), ("mirror", "sn")]:
    y, left, right = spans[channel, net]
    label("Metal2", net, left, y)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/bd_input.gds")
box = top.dbbox()
print("bd_input: %.2f x %.2f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))
