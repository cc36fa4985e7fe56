#------------------------------------------------------------------------------
# classab_out.py  drawn class-AB output stage
#------------------------------------------------------------------------------
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_tools  # noqa: E402

#------------------------------------------------------------------------------
# Sizes and nets, as in spice/classab_out.spice
#------------------------------------------------------------------------------
DEVICES = {
    # device  PCell     w       l       ng  drain  gate      source  body
    "XMNO": ("nmos",   "0.2u", "10u",  1,  "out", "x",       "vssa", "vssa"),
    "XMPO": ("pmos",   "4u",   "0.5u", 8,  "out", "gp",      "vdda", "vdda"),
    "XMR":  ("pmos",   "0.5u", "1u",   1,  "gp",  "vqr",     "vqp",  "vqp"),
    "XMGN": ("nmosHV", "0.3u", "0.5u", 1,  "gp",  "init",    "vqg",  "vssa"),
    "XMGP": ("pmos",   "0.3u", "0.5u", 1,  "gp",  "init_ab", "vqg",  "vdda"),
    "XMGE": ("pmos",   "0.3u", "0.5u", 1,  "gp",  "en",      "vqg",  "vdda"),
    "XMXI": ("nmosHV", "0.3u", "0.5u", 1,  "x",   "init",    "vqn",  "vssa"),
    "XMXE": ("nmosHV", "0.3u", "0.5u", 1,  "x",   "en_ab",   "vqn",  "vssa"),
    "XMDS": ("pmos",   "4u",   "0.5u", 1,  "top", "init_ab", "vdda", "vdda"),
    "XMDH": ("pmos",   "12u",  "0.5u", 4,  "mid", "mid",     "top",  "top"),
    "XMDL": ("pmos",   "12u",  "0.5u", 4,  "bot", "bot",     "mid",  "mid"),
    "XMDN": ("nmosHV", "4u",   "0.5u", 1,  "bot", "init",    "vssa", "vssa"),
    "XMPC": ("nmosHV", "1u",   "0.5u", 1,  "out", "init",    "mid",  "vssa"),
    "XMCT": ("pmos",   "0.3u", "0.5u", 1,  "top", "init",    "vdda", "vdda"),
    "XMCM": ("pmos",   "0.3u", "0.5u", 1,  "mid", "init",    "vdda", "vdda"),
    "XMCB": ("pmos",   "0.3u", "0.5u", 1,  "bot", "init",    "vdda", "vdda"),
}
CAPS = {
    # device  top   bottom  w        l
    "XCC":  ("x",  "zc",   "38.7u", "38.7u"),
    "XCQ":  ("gp", "x",    "20u",   "20u"),
}
# nulling resistor: rhigh units in series from zc to out, each on the substrate
RZ_UNITS = ["zc"] + ["rz%d" % i for i in range(1, 14)] + ["out"]
RESISTORS = {"XRZ%02d" % (i + 1): (RZ_UNITS[i], RZ_UNITS[i + 1], "vssa", "0.5u", "33u")
             for i in range(len(RZ_UNITS) - 1)}
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "nmosHV": "sg13_hv_nmos"}
PORTS = "vdda vssa x out vqp vqn vqr en en_ab init init_ab vqg".split()

#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------
# left edge of each device's Activ
PMOS_ROW = {"XMDL": 18.0, "XMDH": 24.7, "XMCB": 31.4, "XMCM": 33.4, "XMCT": 35.4,
            "XMDS": 37.4, "XMPO": 39.6, "XMGE": 47.92, "XMGP": 49.92, "XMR": 54.02}
NMOS_ROW = {"XMDN": 19.0, "XMPC": 30.0, "XMNO": 38.52, "XMGN": 49.92, "XMXI": 51.92,
            "XMXE": 53.92}
VDDA_WELL = ["XMCB", "XMCM", "XMCT", "XMDS", "XMPO", "XMGE", "XMGP"]
GATE_AT = {"XMNO": 8.9}     # contact along the 10 um gate, clear of the PMOS drops above

# M2 track heights in the channel: NMOS-only nets low, PMOS-only nets high, so
# that a drop from one row never meets a drop of another net from the other
TRACKS = {"en_ab": 1.1, "vqn": 1.8, "x": 2.5, "init": 3.2, "bot": 3.9, "mid": 4.6,
          "out": 5.3, "vqg": 6.0, "gp": 6.7, "top": 7.4, "vqp": 7.4, "init_ab": 8.1,
          "en": 8.8, "vqr": 8.8}

NMOS_TOP    = 0.0             # Activ top of the NMOS row
PMOS_BOTTOM = 9.8             # Activ bottom of the PMOS row
VDDA_TAP    = 14.2            # bottom of the vdda rail's taps
VSSA_TAP    = -6.0            # bottom of the vssa rail's taps
CC_AT       = (0.6, -5.5)     # lower left of each MIM, over the rows
CQ_AT       = (44.0, -5.5)
FEED_X      = {"x": 49.02, "gp": 41.6}
BRIDGE_Y    = 10.0            # bottom of the TopVia1 tab from Cc to Cq
RZ_AT       = (1.2, -4.4)     # lower left of the first resistor's body, under Cc
RZ_PITCH    = 1.1
RZ_LAYERS   = {"pSD": (14, 0), "nSD": (7, 0), "EXTBlock": (111, 0), "SalBlock": (28, 0)}

#------------------------------------------------------------------------------
# Check the table against the schematic
#------------------------------------------------------------------------------
fail = cell_tools.failure("classab_out.py")

drawn = {}
with open("spice/classab_out.spice") as spice:
    for line in spice:
        fields = line.split("$")[0].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", line.split("$")[0]))
        if fields[3] == "cap_cmim":
            drawn[fields[0]] = CAPS.get(fields[0]) == (fields[1], fields[2], values["w"], values["l"])
        elif fields[4] == "rhigh":
            drawn[fields[0]] = RESISTORS.get(fields[0]) == (*fields[1:4], values["w"], values["l"])
        else:
            entry = DEVICES.get(fields[0])
            drawn[fields[0]] = entry is not None and (MODELS[entry[0]], *entry[1:]) == (
                fields[5], values["w"], values["l"], int(values.get("ng", 1)), *fields[1:5])
for name in set(DEVICES) | set(CAPS) | set(RESISTORS):
    if not drawn.get(name):
        fail("%s differs from the schematic" % name)
for name in drawn:
    if name not in DEVICES and name not in CAPS and name not in RESISTORS:
        fail("%s of the schematic is not in the table" % name)

#------------------------------------------------------------------------------
# Layout and helpers
#------------------------------------------------------------------------------
drawing = cell_tools.Cell("classab_out")
layout, top = drawing.layout, drawing.top
rect, label, contacts, tap = drawing.rect, drawing.label, drawing.contacts, drawing.tap
spans = {}


def wire(x, y1, y2):
    rect("Metal1", x - 0.1, y1, x + 0.1, y2)


def drop(x, y_from, net):
    # Metal1 down or up to the net's track, and a via onto it
    y = TRACKS[net]
    wire(x, y_from, y)
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal1", x - 0.13, y - 0.15, x + 0.13, y + 0.15)
    spans.setdefault(net, [x, x])
    spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def boxes(cell, layer):
    # distinct shapes of one layer of a PCell, left to right
    found = {}
    for shape in cell.each_shape(cell.layout().layer(*cell_tools.LAYERS[layer])):
        box = shape.dbbox()
        found[round(box.left, 3)] = box
    return [found[key] for key in sorted(found)]


def transistor(name, x, row):
    model, w, l, ng, drain, gate, source, body = DEVICES[name]
    cell = pcell(model, {"w": w, "l": l, "ng": str(ng)})
    activ = pya.DBox()
    for box in boxes(cell, "Activ"):
        activ += box
    y = PMOS_BOTTOM if row == "p" else NMOS_TOP - activ.top
    place(cell, x, y)
    strips = [x + box.center().x for box in boxes(cell, "Metal1")]
    fingers = [box.moved(pya.DVector(x, 0)) for box in boxes(cell, "GatPoly")]

    # source and drain strips: the body net goes to the rail or well tap, all else to the channel
    edge, far = (PMOS_BOTTOM, PMOS_BOTTOM + activ.top) if row == "p" else (NMOS_TOP, y)
    side = -1 if row == "p" else 1
    rail = []
    for i, strip in enumerate(strips):
        net = source if i % 2 == 0 else drain
        if net == body:
            rail.append(strip)
        if net != body or (net in TRACKS and len(rail) == 1):
            drop(strip, edge - side * 0.1, net)

    # gate: one contact on a poly tab on the channel side, a bar across several fingers,
    # and for a diode a short jog onto its first drain strip
    finger = fingers[1 if gate == drain else 0]
    centre = x + GATE_AT[name] if name in GATE_AT else finger.center().x
    half = 0.2 if name in GATE_AT else finger.width() / 2
    if ng > 1:
        rect("GatPoly", fingers[0].left, edge + side * 0.1, fingers[-1].right, edge + side * 0.5)
    rect("GatPoly", centre - half, edge + side * 0.1, centre + half, edge + side * 0.5)
    middle = edge + side * 0.3
    rect("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    rect("Metal1", centre - 0.13, middle - 0.13, centre + 0.13, middle + 0.13)
    if gate == drain:
        rect("Metal1", strips[1] - 0.1, middle - 0.13, centre + 0.13, middle + 0.13)
    else:
        drop(centre, middle, gate)
    return rail, far, activ.right


def up(rail, far, y):
    # from inside each strip to the rail or well tap
    for strip in rail:
        wire(strip, far - 0.1 if far < y else far + 0.1, y)


#------------------------------------------------------------------------------
# PMOS row: the vdda well, and one well for each diode and for the pseudo-resistor
#------------------------------------------------------------------------------
right = {}
for name, x in PMOS_ROW.items():
    rail, far, width = transistor(name, x, "p")
    right[name] = x + width
    if DEVICES[name][7] == "vdda":
        up(rail, far, VDDA_TAP + 0.5)
        continue
    bar = far + 0.5
    up(rail, far, bar + 0.5)
    tap(x + width / 2 - 0.5, bar, False)
    rect("Metal1", min(rail[0], x + width / 2 - 0.4), bar + 0.1,
         max(rail[-1], x + width / 2 + 0.4), bar + 0.9)
    rect("NWell", x - 0.5, PMOS_BOTTOM - 0.4, x + width + 0.5, bar + 1.4)

well_left, well_right = PMOS_ROW[VDDA_WELL[0]] - 0.5, right[VDDA_WELL[-1]] + 0.5
rect("NWell", well_left, PMOS_BOTTOM - 0.4, well_right, VDDA_TAP + 1.4)
rect("Metal1", well_left + 0.3, VDDA_TAP + 0.1, well_right - 0.3, VDDA_TAP + 0.9)
for i in range(int((well_right - well_left - 2.0) / 4.0) + 1):
    tap(well_left + 0.5 + 4.0 * i, VDDA_TAP, False)
label("Metal1", "vdda", well_left + 1.0, VDDA_TAP + 0.5)

#------------------------------------------------------------------------------
# NMOS row with the vssa rail and its substrate ties
#------------------------------------------------------------------------------
for name, x in NMOS_ROW.items():
    rail, far, width = transistor(name, x, "n")
    right[name] = x + width
    up(rail, far, VSSA_TAP + 0.5)

# The three switches share one thick-oxide region, because their own regions would
# stand 0.28 um apart, under the 0.86 um that TGO.e asks.
switches = ["XMGN", "XMXI", "XMXE"]
rect("ThickGateOx", NMOS_ROW[switches[0]] - 0.27, NMOS_TOP - 0.82,
     right[switches[-1]] + 0.27, NMOS_TOP + 0.52)

rail_left, rail_right = min(NMOS_ROW.values()) - 1.0, max(right.values()) + 1.0
rect("Metal1", rail_left, VSSA_TAP + 0.1, rail_right, VSSA_TAP + 0.9)
for i in range(int((rail_right - rail_left - 1.0) / 4.0) + 1):
    tap(rail_left + 4.0 * i, VSSA_TAP, True)
label("Metal1", "vssa", rail_left + 0.5, VSSA_TAP + 0.5)

#------------------------------------------------------------------------------
# Capacitors and their feeds
#------------------------------------------------------------------------------
# The plates lie over the rows, so x drops straight from its bottom plate to the
# channel, and Cc's bottom plate reaches zc at the head of the resistor chain. gp leaves Cq's top plate on TopMetal1 into the gap between the two
# capacitors, where no bottom plate lies under its via stack. In the same gap Cc's top
# plate meets Cq's bottom plate through one TopVia1 on a Metal5 tab of Cq.
for name, (x, y) in (("XCC", CC_AT), ("XCQ", CQ_AT)):
    w, l = CAPS[name][2:]
    place(pcell("cmim", {"w": w, "l": l}), x, y)

cc_right = CC_AT[0] + float(CAPS["XCC"][2][:-1])
tab_left, tab_right = cc_right + 1.6, CQ_AT[0] - 0.6
via_x = tab_left + 1.0
rect("Metal5", tab_left, BRIDGE_Y, tab_right, BRIDGE_Y + 2.0)
rect("TopVia1", via_x - 0.21, BRIDGE_Y + 0.79, via_x + 0.21, BRIDGE_Y + 1.21)
rect("TopMetal1", cc_right - 0.7, BRIDGE_Y, via_x + 0.63, BRIDGE_Y + 2.0)

stack = {"vn_columns": 2, "vn_rows": 2, "vt1_columns": 1, "vt1_rows": 1, "b_layer": "Metal2"}
for net, layer in (("x", "Metal5"), ("gp", "TopMetal1")):
    x, y = FEED_X[net], TRACKS[net]
    place(pcell("via_stack", dict(stack, t_layer=layer)), x, y)
    spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
rect("TopMetal1", FEED_X["gp"] - 0.82, TRACKS["gp"] - 0.82, CQ_AT[0] + 1.1, TRACKS["gp"] + 0.82)

#------------------------------------------------------------------------------
# Nulling resistor under Cc
#------------------------------------------------------------------------------
# The units stand side by side left of the rows, joined end to end by Metal1, bottom
# and top in turn. zc rises from the first unit's top to Cc's bottom plate, and out
# leaves the last unit's top on Metal2 down to its track.
length = float(RESISTORS["XRZ01"][4][:-1])
pads = []
for i, name in enumerate(sorted(RESISTORS)):
    x = RZ_AT[0] + RZ_PITCH * i
    w, l = RESISTORS[name][3:]
    place(pcell("rhigh", {"w": w, "l": l, "b": "0"}), x, RZ_AT[1])
    pads.append(x)
# one implant, salicide block and EXTBlock over the whole row, since the units' own
# would stand closer than their spacing rules allow
row_left, row_right = pads[0], pads[-1] + 0.5
for layer, grow, y1, y2 in (("pSD", 0.18, -0.61, 0.61), ("nSD", 0.18, -0.61, 0.61),
                            ("EXTBlock", 0.2, -0.61, 0.61), ("SalBlock", 0.2, 0.0, 0.0)):
    top.shapes(layout.layer(*RZ_LAYERS[layer])).insert(pya.DBox(
        row_left - grow, RZ_AT[1] + y1, row_right + grow, RZ_AT[1] + length + y2))
bottom = RZ_AT[1] - 0.41
top_pad = RZ_AT[1] + length + 0.15
for i in range(len(pads) - 1):
    y = bottom if i % 2 == 0 else top_pad
    rect("Metal1", pads[i] + 0.02, y, pads[i + 1] + 0.48, y + 0.26)

stack_y = top_pad + 1.0
rect("Metal1", pads[0] + 0.02, top_pad, pads[0] + 0.48, stack_y + 0.31)
place(pcell("via_stack", dict(stack, b_layer="Metal1", t_layer="Metal5")), pads[0] + 0.25, stack_y)

out_x = pads[-1] + 0.25
rect("Metal1", out_x - 0.23, top_pad, out_x + 0.23, top_pad + 0.26)
rect("Via1", out_x - 0.095, top_pad + 0.035, out_x + 0.095, top_pad + 0.225)
rect("Metal2", out_x - 0.15, TRACKS["out"], out_x + 0.15, top_pad + 0.26)
spans["out"] = [min(spans["out"][0], out_x), spans["out"][1]]

#------------------------------------------------------------------------------
# Tracks and port labels
#------------------------------------------------------------------------------
# a track of one via is stretched to 1 um for the Metal2 area rule (M2.d)
for net, (start, end) in spans.items():
    y = TRACKS[net]
    grow = max(0.0, 1.0 - (end - start)) / 2
    rect("Metal2", start - 0.15 - grow, y - 0.15, end + 0.15 + grow, y + 0.15)
    if net in PORTS:
        label("Metal2", net, start, y)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/classab_out.gds")
box = top.dbbox()
print("classab_out: %.2f x %.2f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))
