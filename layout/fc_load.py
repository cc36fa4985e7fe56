#------------------------------------------------------------------------------
# fc_load.py  drawn folded-cascode summing load
#------------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_tools  # noqa: E402

#------------------------------------------------------------------------------
# Sizes, as in spice/fc_load.spice
#------------------------------------------------------------------------------
SIZES = {
    # device   model           w       l      ng
    "xmnc1": ("sg13_lv_nmos", "20u",  "4u",   2),
    "xmnc2": ("sg13_lv_nmos", "20u",  "4u",   2),
    "xmpc1": ("sg13_lv_pmos", "20u",  "1.5u", 4),
    "xmpc2": ("sg13_lv_pmos", "20u",  "1.5u", 4),
    "xmpm1": ("sg13_lv_pmos", "20u",  "10u",  1),
    "xmpm2": ("sg13_lv_pmos", "20u",  "10u",  1),
    "xmtie": ("sg13_hv_nmos", "0.3u", "0.5u", 1),
    "xmpd":  ("sg13_lv_pmos", "0.3u", "1u",   1),
}
PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV"}

# mirror devices split into half units, common centroid between dummies
MIRROR_ROW = ["dummy", "xmpm1", "xmpm2", "xmpm2", "xmpm1", "dummy"]
MIRROR_DRAIN = {"xmpm1": "xm", "xmpm2": "ym", "dummy": "vdda"}
HALF_UNIT = {"w": "10u", "l": "10u", "ng": "1"}
HALF_WIDTH = float(HALF_UNIT["w"][:-1])

#------------------------------------------------------------------------------
# Placement, um
#------------------------------------------------------------------------------
UNIT_PITCH  = 11.6      # mirror units, 0.92 um between actives
FINGER_LONG = 10.38     # source-drain pitch of an L = 10 um finger
CENTRE      = 2 * UNIT_PITCH + 10.68 + 0.46     # between the two middle mirror units
PAIR_GAP    = 2.0       # between the two devices of a cascode pair
ROW_B       = -10.8     # PMOS cascodes
ROW_C       = -22.3     # NMOS cascodes
ROW_TIE     = -26.3     # summing node tie
ROW_TAP     = -29.0     # substrate ties

# M2 tracks
TRACKS = {"vdda": -3.0, "xm": -3.8, "ym": -4.6, "vbpc": ROW_B + 5.4, "y": ROW_B - 0.45,
          "vbnc": ROW_C - 0.4, "sp": ROW_C - 1.2, "sn": ROW_C - 2.0}

#------------------------------------------------------------------------------
# Check the table against the schematic
#------------------------------------------------------------------------------
fail = cell_tools.failure("fc_load.py")

cell_tools.check_sizes("spice/fc_load.spice", SIZES, fail)
for name in ("xmpm1", "xmpm2"):
    if (MIRROR_ROW.count(name) * float(HALF_UNIT["w"][:-1]) != float(SIZES[name][1][:-1])
            or HALF_UNIT["l"] != SIZES[name][2]):
        fail("the half units of %s do not make up its size" % name)

#------------------------------------------------------------------------------
# Layout and helpers
#------------------------------------------------------------------------------
drawing = cell_tools.Cell("fc_load")
layout, top = drawing.layout, drawing.top
rect, label, contacts, tap = drawing.rect, drawing.label, drawing.contacts, drawing.tap
spans = {}


def wire(x, y1, y2):
    rect("Metal1", x - 0.15, y1, x + 0.15, y2)


def via(x, y, track):
    # every M2 track spans its own vias only
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    spans.setdefault(track, [y, x, x])
    spans[track][1:] = min(spans[track][1], x), max(spans[track][2], x)


def drop(x, y_from, net):
    wire(x, TRACKS[net], y_from)
    via(x, TRACKS[net], net)


def gate_tabs(x, y, length, pitch, fingers, up):
    # Contacted poly tab on each finger, above the active (up) or below it. The
    # contact row is kept short, so that its pad clears the wires beside it.
    columns = max(1, min(5, int((length - 0.5 + 0.18) / 0.34)))
    half = (columns * 0.34 - 0.18) / 2
    centres = []
    for i in range(fingers):
        left = x + 0.34 + pitch * i
        edge = y if up else y - 0.75
        middle = y + 0.4 if up else y - 0.4
        centre = left + length / 2
        rect("GatPoly", left, edge, left + length, edge + 0.75)
        contacts(centre - half, middle - 0.08, centre + half, middle + 0.08)
        pad = max(half + 0.05, 0.15)
        rect("Metal1", centre - pad, middle - 0.15, centre + pad, middle + 0.15)
        centres.append((centre, middle))
    return centres


def place(model, params, x, y):
    # PCells are generated one at a time, each variant once
    key = (model,) + tuple(sorted(params.items()))
    if key not in place.cells:
        place.cells[key] = layout.create_cell(model, "SG13_dev", params)
    top.insert(pya.DCellInstArray(place.cells[key].cell_index(), pya.DTrans(x, y)))


place.cells = {}


def device(name):
    model, w, l, ng = SIZES[name]
    return PCELL[model], {"w": w, "l": l, "ng": str(ng)}, float(l[:-1]), float(l[:-1]) + 0.38


#------------------------------------------------------------------------------
# PMOS mirror
#------------------------------------------------------------------------------
for i, name in enumerate(MIRROR_ROW):
    x = UNIT_PITCH * i
    place("pmos", HALF_UNIT, x, 0)
    gate_tabs(x, HALF_WIDTH, 10.0, FINGER_LONG, 1, True)
    tap(x + 4.84, -2.0, False)
    drop(x + 5.34, -1.5, "vdda")
    drop(x + 0.15, 0.3, "vdda")
    drop(x + 10.53, 0.3, MIRROR_DRAIN[name])
    if name == "dummy":
        # gate, source, drain and well all on vdda
        rect("Metal1", x + 4.5, HALF_WIDTH + 0.27, x + 10.68, HALF_WIDTH + 0.53)
        rect("Metal1", x + 10.38, 0, x + 10.68, HALF_WIDTH + 0.53)
first, last = UNIT_PITCH, UNIT_PITCH * (len(MIRROR_ROW) - 2)
rect("Metal1", first + 4.5, HALF_WIDTH + 0.27, last + 6.18, HALF_WIDTH + 0.53)

# mirror gate bus down the centre to the y track
wire(CENTRE, TRACKS["y"], HALF_WIDTH + 0.53)
via(CENTRE, TRACKS["y"], "y")

#------------------------------------------------------------------------------
# PMOS cascodes and the y pull-up
#------------------------------------------------------------------------------
PAIR_B = {"xmpc1": ("xm", CENTRE - PAIR_GAP / 2 - 7.82), "xmpc2": ("ym", CENTRE + PAIR_GAP / 2)}
bar_centre = {}
for name, (source, x) in PAIR_B.items():
    model, params, length, pitch = device(name)
    place(model, params, x, ROW_B)
    for centre, middle in gate_tabs(x, ROW_B + 5.0, length, pitch, 4, True):
        via(centre, middle, "vbpc")
    for strip in (0, 2, 4):
        wire(x + 0.15 + pitch * strip, ROW_B + 4.7, TRACKS[source])
        via(x + 0.15 + pitch * strip, TRACKS[source], source)
    for strip in (1, 3):
        wire(x + 0.15 + pitch * strip, ROW_B - 0.6, ROW_B + 0.3)
    rect("Metal1", x + pitch, ROW_B - 0.6, x + 3 * pitch + 0.3, ROW_B - 0.3)
    bar_centre[name] = x + 2 * pitch + 0.15
via(bar_centre["xmpc2"], TRACKS["y"], "y")

# power-down pull-up of y, gate on en
model, params, length, pitch = device("xmpd")
x_pd = UNIT_PITCH * 4 + 0.6
y_pd = ROW_B + 2.0
place(model, params, x_pd, y_pd)
centre, middle = gate_tabs(x_pd, y_pd + 0.3, length, pitch, 1, True)[0]
label("Metal1", "en", centre, middle)
wire(x_pd + 0.15, y_pd, TRACKS["vdda"])
via(x_pd + 0.15, TRACKS["vdda"], "vdda")
drop(x_pd + pitch + 0.15, y_pd + 0.3, "y")

rect("NWell", -1.0, ROW_B - 0.5, UNIT_PITCH * (len(MIRROR_ROW) - 1) + 11.68, HALF_WIDTH + 0.8)

#------------------------------------------------------------------------------
# NMOS cascodes
#------------------------------------------------------------------------------
PAIR_C = {"xmnc1": ("sp", "xmpc1"), "xmnc2": ("sn", "xmpc2")}
for name, (source, partner) in PAIR_C.items():
    model, params, length, pitch = device(name)
    x = bar_centre[partner] - pitch - 0.15
    place(model, params, x, ROW_C)
    for centre, middle in gate_tabs(x, ROW_C, length, pitch, 2, False):
        via(centre, middle, "vbnc")
    for strip in (0, 2):
        drop(x + 0.15 + pitch * strip, ROW_C + 0.3, source)
    # drain straight up to the bar under its PMOS partner, which keeps x short
    wire(bar_centre[partner], ROW_C + 9.7, ROW_B - 0.3)
label("Metal1", "x", bar_centre["xmpc1"], ROW_B - 0.45)

#------------------------------------------------------------------------------
# Summing node tie
#------------------------------------------------------------------------------
model, params, length, pitch = device("xmtie")
# left strip under that of xmnc1, so that both reach sp through one via
x_tie = bar_centre["xmpc1"] - 4.53
place(model, params, x_tie, ROW_TIE)
centre, middle = gate_tabs(x_tie, ROW_TIE, length, pitch, 1, False)[0]
# the thick oxide also covers the contacted tab
rect("ThickGateOx", x_tie - 0.27, ROW_TIE - 1.1, x_tie + length + 0.95, ROW_TIE + 0.82)
label("Metal1", "init", centre, middle)
drop(x_tie + 0.15, ROW_TIE + 0.3, "sp")
drop(x_tie + pitch + 0.15, ROW_TIE + 0.3, "sn")

#------------------------------------------------------------------------------
# Substrate ties
#------------------------------------------------------------------------------
tap_left = PAIR_B["xmpc1"][1] - 2.0
tap_right = PAIR_B["xmpc2"][1] + 9.0
taps = int((tap_right - tap_left) / 3.0) + 1
for i in range(taps):
    tap(tap_left + (tap_right - tap_left) * i / (taps - 1), ROW_TAP, True)
rect("Metal1", tap_left, ROW_TAP + 0.1, tap_right + 1.0, ROW_TAP + 0.9)
label("Metal1", "vssa", tap_left + 0.5, ROW_TAP + 0.5)

#------------------------------------------------------------------------------
# Tracks and port labels
#------------------------------------------------------------------------------
for track, (y, left, right) in spans.items():
    rect("Metal2", left - 0.15, y - 0.15, right + 0.15, y + 0.15)
for net in ("vdda", "vbpc", "vbnc", "sp", "sn"):
    y, left, right = spans[net]
    label("Metal2", net, left, y)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/fc_load.gds")
box = top.dbbox()
print("fc_load: %.2f x %.2f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))
