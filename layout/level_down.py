#------------------------------------------------------------------------------
# level_down.py  drawn down-level shifter
#------------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_tools  # noqa: E402

#------------------------------------------------------------------------------
# Sizes, as in spice/level_down.spice
#------------------------------------------------------------------------------
SIZES = {
    # device  model           w       l      ng
    "xmp1": ("sg13_lv_pmos", "0.5u", "0.5u", 1),
    "xmn1": ("sg13_hv_nmos", "2.4u", "0.5u", 1),
    "xmp2": ("sg13_lv_pmos", "0.5u", "0.5u", 1),
    "xmn2": ("sg13_lv_nmos", "0.3u", "4u",   1),
}
PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV"}

# inverters as input, output, PMOS and NMOS, one column each
STAGES = [("in", "outb", "xmp1", "xmn1"), ("outb", "out", "xmp2", "xmn2")]

#------------------------------------------------------------------------------
# Placement, um
#------------------------------------------------------------------------------
# Each row stands on the widest device below it: the two gate tabs and their gap
# take 3.2 um between the rows.
WIDEST_N = max(float(w[:-1]) for model, w, l, ng in SIZES.values() if model.endswith("nmos"))
WIDEST_P = max(float(w[:-1]) for model, w, l, ng in SIZES.values() if model.endswith("pmos"))
STAGE_X  = [1.0, 5.5]
ROW_N    = 0.0
ROW_P    = ROW_N + WIDEST_N + 3.2
RAIL_N   = ROW_N - 2.3      # bottom of the substrate ties
RAIL_P   = ROW_P + WIDEST_P + 0.8     # bottom of the well ties
OUTB_Y   = 1.9              # M2 from the first drain to the second gate
WIDTH    = 9.5

#------------------------------------------------------------------------------
# Check the table against the schematic
#------------------------------------------------------------------------------
fail = cell_tools.failure("level_down.py")

cell_tools.check_sizes("spice/level_down.spice", SIZES, fail)

#------------------------------------------------------------------------------
# Layout and helpers
#------------------------------------------------------------------------------
drawing = cell_tools.Cell("level_down")
layout, top = drawing.layout, drawing.top
rect, label, contacts, tap = drawing.rect, drawing.label, drawing.contacts, drawing.tap


def wire(layer, x, y1, y2):
    rect(layer, x - 0.15, y1, x + 0.15, y2)


def via(x, y):
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def gate_tab(x, y, length, up):
    # contacted poly tab above the active (up) or below it
    columns = max(1, min(5, int((length - 0.5 + 0.18) / 0.34)))
    half = (columns * 0.34 - 0.18) / 2
    left = x + 0.34
    edge = y if up else y - 0.75
    middle = y + 0.4 if up else y - 0.4
    centre = left + length / 2
    rect("GatPoly", left, edge, left + length, edge + 0.75)
    contacts(centre - half, middle - 0.08, centre + half, middle + 0.08)
    rect("Metal1", centre - max(half + 0.05, 0.15), middle - 0.15,
         centre + max(half + 0.05, 0.15), middle + 0.15)
    return centre, middle


def place(model, params, x, y):
    # PCells are generated one at a time, each variant once
    key = (model,) + tuple(sorted(params.items()))
    if key not in place.cells:
        place.cells[key] = layout.create_cell(model, "SG13_dev", params)
    top.insert(pya.DCellInstArray(place.cells[key].cell_index(), pya.DTrans(x, y)))


place.cells = {}


def device(name):
    model, w, l, ng = SIZES[name]
    length = float(l[:-1])
    return PCELL[model], {"w": w, "l": l, "ng": str(ng)}, length, float(w[:-1])


#------------------------------------------------------------------------------
# Two inverters, gates joined on Metal1, drains joined on Metal2
#------------------------------------------------------------------------------
gates = {}
gate_y = {}
drains = {}
for x, (gate, drain, pmos, nmos) in zip(STAGE_X, STAGES):
    model, params, length, width = device(pmos)
    place(model, params, x, ROW_P)
    p_gate = gate_tab(x, ROW_P, length, False)
    p_drain = x + length + 0.53
    wire("Metal1", x + 0.15, ROW_P + width - 0.3, RAIL_P + 0.5)

    # NMOS shifted so that both gates sit on one vertical
    model, params, length, width = device(nmos)
    x_n = p_gate[0] - 0.34 - length / 2
    place(model, params, x_n, ROW_N)
    n_gate = gate_tab(x_n, ROW_N + width, length, True)
    n_drain = x_n + length + 0.53
    wire("Metal1", x_n + 0.15, RAIL_N + 0.5, ROW_N + 0.3)
    if model == "nmosHV":
        # the thick oxide also covers the contacted tab
        rect("ThickGateOx", x_n - 0.27, ROW_N - 0.52, x_n + length + 0.95, ROW_N + width + 1.1)

    wire("Metal1", p_gate[0], n_gate[1], p_gate[1])
    gates[gate] = p_gate[0]
    gate_y[gate] = (n_gate[1] + p_gate[1]) / 2

    # drains joined on Metal2
    via(p_drain, ROW_P + 0.25)
    via(n_drain, ROW_N + 0.15)
    rect("Metal2", p_drain - 0.15, ROW_P + 0.1, n_drain + 0.15, ROW_P + 0.4)
    wire("Metal2", n_drain, ROW_N, ROW_P + 0.4)
    drains[drain] = n_drain

via(gates["outb"], OUTB_Y)
rect("Metal2", drains["outb"] - 0.15, OUTB_Y - 0.15, gates["outb"] + 0.15, OUTB_Y + 0.15)

#------------------------------------------------------------------------------
# Rails with their ties, wells
#------------------------------------------------------------------------------
for x in (2.7, 7.2):
    tap(x, RAIL_P, False)
    tap(x, RAIL_N, True)
rect("Metal1", 0, RAIL_P + 0.1, WIDTH, RAIL_P + 0.9)
rect("Metal1", 0, RAIL_N + 0.1, WIDTH, RAIL_N + 0.9)
rect("NWell", 0, ROW_P - 1.0, WIDTH, RAIL_P + 1.3)

#------------------------------------------------------------------------------
# Port labels
#------------------------------------------------------------------------------
label("Metal1", "vdda", 0.5, RAIL_P + 0.5)
label("Metal1", "vssa", 0.5, RAIL_N + 0.5)
label("Metal1", "in", gates["in"], gate_y["in"])
label("Metal2", "outb", drains["outb"], OUTB_Y)
label("Metal2", "out", drains["out"], OUTB_Y)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/level_down.gds")
box = top.dbbox()
print("level_down: %.2f x %.2f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))
