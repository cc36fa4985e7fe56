#------------------------------------------------------------------------------
# bias_mirror.py  drawn bias mirror with its kick capacitors
#------------------------------------------------------------------------------
import os
import statistics
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_tools  # noqa: E402

#------------------------------------------------------------------------------
# Sizes, as in spice/bias_mirror.spice
#------------------------------------------------------------------------------
SIZES = {
    # device    model           w         l      ng
    "xmref":  ("sg13_lv_pmos", "2u",     "10u",  1),
    "xsd":    ("sg13_hv_nmos", "1u",     "0.5u", 1),
    "xsg":    ("sg13_lv_pmos", "1.92u",  "10u",  1),
    "xsnc":   ("sg13_lv_pmos", "1.2u",   "10u",  1),
    "xsbn":   ("sg13_lv_pmos", "1.2u",   "10u",  1),
    "xrbna":  ("sg13_lv_nmos", "0.45u",  "10u",  3),
    "xrbnb":  ("sg13_lv_nmos", "0.45u",  "10u",  3),
    "xrbnc":  ("sg13_lv_nmos", "0.45u",  "10u",  3),
    "xrgp":   ("sg13_lv_pmos", "20u",    "10u",  2),
    "xrga":   ("sg13_lv_nmos", "2.4u",   "10u",  4),
    "xrgb":   ("sg13_lv_nmos", "2.4u",   "10u",  4),
    "xrgc":   ("sg13_lv_nmos", "2.4u",   "10u",  4),
    "xrgd":   ("sg13_lv_nmos", "2.4u",   "10u",  4),
    "xrge":   ("sg13_lv_nmos", "2.4u",   "10u",  4),
    "xgf":    ("sg13_hv_nmos", "1u",     "0.5u", 1),
    "xcgb":   ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xrnc":   ("sg13_lv_nmos", "0.5u",   "10u",  1),
    "xrpc":   ("sg13_lv_pmos", "0.4u",   "10u",  1),
    "xkpcs":  ("sg13_hv_nmos", "0.3u",   "0.5u", 1),
    "xkpca":  ("sg13_lv_nmos", "0.45u",  "10u",  3),
    "xkpcb":  ("sg13_lv_nmos", "0.45u",  "10u",  3),
    "xkpcc":  ("sg13_lv_nmos", "0.45u",  "10u",  3),
    "xrqpa":  ("sg13_lv_pmos", "0.5u",   "0.5u", 1),
    "xrqpb":  ("sg13_lv_pmos", "0.5u",   "0.5u", 1),
    "xrqpc":  ("sg13_lv_pmos", "0.5u",   "0.5u", 1),
    "xrqpd":  ("sg13_lv_pmos", "0.5u",   "0.5u", 1),
    "xrqpe":  ("sg13_lv_pmos", "0.5u",   "0.5u", 1),
    "xrqpf":  ("sg13_lv_pmos", "0.5u",   "0.5u", 1),
    "xcrp1":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcrp2":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcrp3":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcrp4":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xkqpa":  ("sg13_lv_nmos", "0.3u",   "10u",  2),
    "xkqpb":  ("sg13_lv_nmos", "0.3u",   "10u",  2),
    "xkqpc":  ("sg13_lv_nmos", "0.3u",   "10u",  2),
    "xrqr":   ("sg13_lv_pmos", "40u",    "1u",   8),
    "xkqra":  ("sg13_lv_nmos", "0.15u",  "10u",  1),
    "xkqrb":  ("sg13_lv_nmos", "0.15u",  "10u",  1),
    "xkqrc":  ("sg13_lv_nmos", "0.15u",  "10u",  1),
    "xsqna":  ("sg13_lv_pmos", "0.5u",   "0.5u", 1),
    "xsqnb":  ("sg13_lv_pmos", "0.5u",   "0.5u", 1),
    "xsqnc":  ("sg13_lv_pmos", "0.5u",   "0.5u", 1),
    "xsqnd":  ("sg13_lv_pmos", "0.5u",   "0.5u", 1),
    "xsqne":  ("sg13_lv_pmos", "0.5u",   "0.5u", 1),
    "xsqnf":  ("sg13_lv_pmos", "0.5u",   "0.5u", 1),
    "xcsq1":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcsq2":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcsq3":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcsq4":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xrqn01": ("sg13_lv_nmos", "0.2u",   "10u",  1),
    "xrqn02": ("sg13_lv_nmos", "0.2u",   "10u",  1),
    "xrqn03": ("sg13_lv_nmos", "0.2u",   "10u",  1),
    "xrqn04": ("sg13_lv_nmos", "0.2u",   "10u",  1),
    "xrqn05": ("sg13_lv_nmos", "0.2u",   "10u",  1),
    "xrqn06": ("sg13_lv_nmos", "0.2u",   "10u",  1),
    "xrqn07": ("sg13_lv_nmos", "0.2u",   "10u",  1),
    "xrqn08": ("sg13_lv_nmos", "0.2u",   "10u",  1),
    "xrqn09": ("sg13_lv_nmos", "0.2u",   "10u",  1),
    "xrqn10": ("sg13_lv_nmos", "0.2u",   "10u",  1),
    "xrqn11": ("sg13_lv_nmos", "0.2u",   "10u",  1),
    "xrqn12": ("sg13_lv_nmos", "0.2u",   "10u",  1),
    "xbsg":   ("sg13_lv_pmos", "7.68u",  "10u",  4),
    "xwsg":   ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcsg":   ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xccsr":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xbgp":   ("sg13_lv_pmos", "80u",    "10u",  8),
    "xwbgp":  ("sg13_hv_nmos", "0.3u",   "0.5u", 1),
    "xcbgp":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xbga":   ("sg13_lv_nmos", "9.6u",   "10u",  16),
    "xbgb":   ("sg13_lv_nmos", "9.6u",   "10u",  16),
    "xbgc":   ("sg13_lv_nmos", "9.6u",   "10u",  16),
    "xbgd":   ("sg13_lv_nmos", "9.6u",   "10u",  16),
    "xbge":   ("sg13_lv_nmos", "9.6u",   "10u",  16),
    "xwbg":   ("sg13_hv_nmos", "0.3u",   "0.5u", 1),
    "xgqa":   ("sg13_lv_pmos", "6u",     "0.5u", 12),
    "xgqb":   ("sg13_lv_pmos", "6u",     "0.5u", 12),
    "xgqc":   ("sg13_lv_pmos", "6u",     "0.5u", 12),
    "xcgq1":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcgq2":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcgq3":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xwgq":   ("sg13_hv_nmos", "0.3u",   "0.5u", 1),
    "xgka":   ("sg13_lv_nmos", "2.55u",  "10u",  17),
    "xgkb":   ("sg13_lv_nmos", "2.55u",  "10u",  17),
    "xgkc":   ("sg13_lv_nmos", "2.55u",  "10u",  17),
    "xwgk":   ("sg13_hv_nmos", "0.3u",   "0.5u", 1),
    "xgt":    ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xbsqa":  ("sg13_lv_pmos", "36u",    "0.5u", 72),
    "xbsqb":  ("sg13_lv_pmos", "36u",    "0.5u", 72),
    "xbsqc":  ("sg13_lv_pmos", "36u",    "0.5u", 72),
    "xcbs1":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcbs2":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcbs3":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xwsq":   ("sg13_hv_nmos", "1u",     "0.5u", 1),
    "xbrq":   ("sg13_lv_nmos", "0.6u",   "10u",  3),
    "xwrq":   ("sg13_hv_nmos", "1u",     "0.5u", 1),
    "xcbp":   ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcbg":   ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcbpc":  ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcqp":   ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcqr":   ("sg13_lv_pmos", "0.3u",   "0.5u", 1),
    "xcnc":   ("sg13_hv_nmos", "0.3u",   "0.5u", 1),
    "xcqn":   ("sg13_hv_nmos", "0.3u",   "0.5u", 1),
    "xcbn":   ("sg13_hv_nmos", "0.3u",   "0.5u", 1),
    # kick capacitors
    "xtbp":   ("cap_cmim",     "26u",    "26u",  1),
    "xtbn":   ("cap_cmim",     "12u",    "12u",  1),
    "xtnc":   ("cap_cmim",     "10u",    "10u",  1),
    "xtpc":   ("cap_cmim",     "14u",    "14u",  1),
    "xtqp":   ("cap_cmim",     "14u",    "14u",  1),
    "xtqg":   ("cap_cmim",     "28u",    "28u",  1),
    "xtqn":   ("cap_cmim",     "36u",    "36u",  1),
}
PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV"}

#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------
# Series stacks, drain end first. Each column of an array is one finger of
# every device of its stack, drawn as one chain with shared diffusion.
STACKS = {
    "rbn":  ["xrbna", "xrbnb", "xrbnc"],
    "kpc":  ["xkpca", "xkpcb", "xkpcc"],
    "kqp":  ["xkqpa", "xkqpb", "xkqpc"],
    "kqr":  ["xkqra", "xkqrb", "xkqrc"],
    "gk":   ["xgka", "xgkb", "xgkc"],
    "rg":   ["xrga", "xrgb", "xrgc", "xrgd", "xrge"],
    "bg":   ["xbga", "xbgb", "xbgc", "xbgd", "xbge"],
    "rqp":  ["xrqpc", "xrqpb", "xrqpa"],
    "rqp2": ["xrqpf", "xrqpe", "xrqpd"],
    "sqn":  ["xsqnc", "xsqnb", "xsqna"],
    "sqn2": ["xsqnf", "xsqne", "xsqnd"],
    "bsq":  ["xbsqc", "xbsqb", "xbsqa"],
    "gq":   ["xgqc", "xgqb", "xgqa"],
    "ref":  ["xmref"],
    "sg":   ["xsg"],
    "snc":  ["xsnc"],
    "sbn":  ["xsbn"],
    "bsg":  ["xbsg"],
}

# one column per unit, the units of each line interdigitated
VBN_ARRAY = ["gk", "gk", "kpc", "gk", "gk", "rbn", "gk", "kqp", "gk", "gk", "gk", "gk", "rbn",
             "kqr", "kpc", "gk", "gk", "gk", "kqp", "gk", "rbn", "gk", "kpc", "gk", "gk", "gk"]
VBG_ARRAY = ["bg", "bg", "rg", "bg", "bg", "bg", "bg", "rg", "bg", "bg",
             "bg", "bg", "rg", "bg", "bg", "bg", "bg", "rg", "bg", "bg"]
VBP_ARRAY = ["bsg", "snc", "bsg", "ref", "sg", "bsg", "sbn", "bsg"]
VQP_ARRAY = ["bsq"] * 36 + ["rqp", "sqn", "sqn2", "rqp2"] + ["bsq"] * 36
VQG_ARRAY = ["gq"] * 12

# Finger rows: one device name per finger, neighbours share a diffusion.
PAIR_ROW = ["xbgp", "xbgp", "xbgp", "xbgp", "xrgp", "xrgp", "xbgp", "xbgp", "xbgp", "xbgp"]
RQN_ROW = ["xrqn%02d" % k for k in range(1, 13)]

# The output-pair replicas (xrqp, xsqn, each two stacks, xrqn, and the boost copies xbsq and
# xbrq) sit in the two bottom rows, so the south edge faces classab_out.
ROWS = [
    [("fingers", ["xbrq"]), ("fingers", RQN_ROW), ("fingers", ["xbrq", "xbrq"]),
     ("fingers", ["xwsq", "xwrq"]), ("fingers", ["xcqn", "xcnc"])],
    [("columns", VQP_ARRAY), ("fingers", ["xcrp1", "xcrp2"]), ("fingers", ["xcrp3", "xcrp4"]),
     ("fingers", ["xcsq1", "xcsq2"]), ("fingers", ["xcsq3", "xcsq4"]), ("fingers", ["xcbs1", "xcbs2"]),
     ("fingers", ["xcbs3", "xcqp"]), ("fingers", ["xgt"]), ("columns", VQG_ARRAY),
     ("fingers", ["xcgq1", "xcgq2"]), ("fingers", ["xcgq3", "xcqr"]), ("fingers", ["xrqr"] * 8)],
    [("columns", VBN_ARRAY), ("columns", VBG_ARRAY), ("fingers", ["xrnc"]),
     ("fingers", ["xwgq", "xwgk"]), ("fingers", ["xwbgp", "xwbg"]), ("fingers", ["xsd"]),
     ("fingers", ["xgf"]), ("fingers", ["xkpcs"]), ("fingers", ["xcbn"])],
    [("columns", VBP_ARRAY), ("fingers", ["xrpc"]), ("fingers", ["xcgb", "xcsg"]),
     ("fingers", ["xccsr", "xcbgp"]), ("fingers", ["xcbp", "xcbg"]), ("fingers", ["xcbpc"]),
     ("fingers", ["xwsg"]), ("fingers", PAIR_ROW)],
]
# Capacitors stand on the floor of a row, from the end of the element named by
# its index, and take their plates down to the channel below the row.
ROW_CAPS = {
    1: (11, ["xtqp", "xtbn", "xtnc"]),
    2: (1, ["xtqn", "xtqg", "xtbp", "xtpc"]),
}

GRID       = 0.005
ELEMENT    = 3.0      # space between elements of a row
TRACK      = 0.5      # pitch of M2 tracks in a channel
TRUNK      = 0.6      # pitch of M3 trunks
LANE       = 0.45     # pitch of M1 lanes and side wires
WIRE       = 0.22     # M1 pin wire
STRIP      = 0.26     # M2 track and M3 trunk width
CAP_GAP    = 2.5

#------------------------------------------------------------------------------
# Schematic, checked against the table
#------------------------------------------------------------------------------
fail = cell_tools.failure("bias_mirror.py")

cell_tools.check_sizes("spice/bias_mirror.spice", SIZES, fail)
ports, devices = cell_tools.read_schematic("spice/bias_mirror.spice")


def microns(text):
    return float(text.rstrip("u"))


def terminals(name):
    drain, gate, source, body = devices[name]["nets"]
    return drain, gate, source, body


# every finger of every device is drawn exactly once
drawn = {}
for row in ROWS:
    for kind, items in row:
        if kind == "fingers":
            for name in items:
                drawn[name] = drawn.get(name, 0) + 1
        else:
            for stack in items:
                for name in STACKS[stack]:
                    drawn[name] = drawn.get(name, 0) + 1
capacitors = sorted(name for name, size in SIZES.items() if size[0] == "cap_cmim")
for name, (model, w, l, ng) in SIZES.items():
    if name not in capacitors and drawn.get(name, 0) != ng:
        fail("%s has %d fingers drawn, not %d" % (name, drawn.get(name, 0), ng))
if sorted(n for _, names in ROW_CAPS.values() for n in names) != capacitors:
    fail("the capacitors placed differ from the table")

#------------------------------------------------------------------------------
# Layout and helpers
#------------------------------------------------------------------------------
drawing = cell_tools.Cell("bias_mirror")
layout, top = drawing.layout, drawing.top

# A channel that holds both groups of control lines gets a second vssa track between
# them. With en_ab beside init, 9.5 fF passed the fall of init onto every line through
# the start-up caps, and with en between them en itself dipped 35 mV.
CONTROLS = ["en", "en_a", "en_ab", "init", "init_a", "init_ab"]
GROUPS   = {"en": "enable", "en_a": "enable", "en_ab": "enable", "init": "init", "init_a": "init",
            "init_ab": "init"}
SHIELD = "vssa"
SPLIT  = "vssa split"


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    drawing.rect(layer, snap(x1), snap(y1), snap(x2), snap(y2))


def square(layer, x, y, size):
    # The centre is snapped before the edges. Edges snapped apart can round a cut
    # to 0.165 um, which the rule deck reads as a contact bar.
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vertical(layer, x, y1, y2, width=WIRE):
    rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def horizontal(layer, y, x1, x2, width=WIRE):
    rect(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def spread(start, end):
    # centres of 0.16 contacts along a strip, at a pitch under 0.5 um
    count = max(1, int((end - start - 0.16) / 0.4) + 1)
    if count == 1:
        return [(start + end) / 2]
    step = (end - start - 0.16) / (count - 1)
    return [start + 0.08 + step * i for i in range(count)]


def via1(x, y):
    square("Via1", x, y, 0.19)


def via2(x, y):
    square("Via2", x, y, 0.19)


cells = {}


def pcell(model, params):
    # PCells are generated one at a time, each variant once
    key = (model, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(model, "SG13_dev", params)
        if cells[key] is None:
            fail("the kit has no PCell %s" % model)
    return cells[key]


def boxes(cell, layer, transform):
    found = set()
    for shape in cell.shapes(drawing.layer[layer]).each():
        if not shape.is_text():
            box = shape.dbbox().transformed(transform)
            found.add((box.left, box.bottom, box.right, box.top))
    return sorted(pya.DBox(*box) for box in found)


def place(cell, transform):
    drawing.target.insert(pya.DCellInstArray(cell.cell_index(), transform))


#------------------------------------------------------------------------------
# Net use
#------------------------------------------------------------------------------
# A net needs a pin on its element when it reaches another element or a port.
element_of = {}
for index, row in enumerate(ROWS):
    for number, (kind, items) in enumerate(row):
        names = items if kind == "fingers" else [n for stack in items for n in STACKS[stack]]
        for name in names:
            element_of.setdefault(name, set()).add((index, number))
for index, (_, names) in ROW_CAPS.items():
    for name in names:
        element_of.setdefault(name, set()).add((index, "caps"))
users = {}
for name, device in devices.items():
    for net in device["nets"]:
        users.setdefault(net, set()).update(element_of[name])


def external(net, element):
    return net in ports or users.get(net, set()) - {element}


#------------------------------------------------------------------------------
# Taps
#------------------------------------------------------------------------------
def tap_strip(x1, y1, x2, y2, well, skip=0.0):
    # an Activ strip with a contact line and Metal1, p+ outside a well
    rect("Activ", x1, y1, x2, y2)
    if x2 - x1 > y2 - y1:
        for x in spread(x1 + 0.07, x2 - 0.07):
            square("Cont", x, (y1 + y2) / 2, 0.16)
        rect("Metal1", x1, (y1 + y2) / 2 - 0.13, x2, (y1 + y2) / 2 + 0.13)
    else:
        for y in spread(y1 + skip + 0.07, y2 - 0.07):
            square("Cont", (x1 + x2) / 2, y, 0.16)
        rect("Metal1", (x1 + x2) / 2 - 0.13, y1, (x1 + x2) / 2 + 0.13, y2)
    if not well:
        rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


#------------------------------------------------------------------------------
# Finger row: one PCell, a poly comb and a tap strip below
#------------------------------------------------------------------------------
def diffusion_nets(fingers):
    for first in range(2):
        drain, _, source, _ = terminals(fingers[0])
        nets = [(drain, source)[first], (source, drain)[first]]
        for name in fingers[1:]:
            drain, _, source, _ = terminals(name)
            if nets[-1] not in (drain, source):
                break
            nets.append(source if nets[-1] == drain else drain)
        else:
            return nets
    fail("the fingers %s share no diffusion" % " ".join(fingers))


def finger_row(x0, y0, fingers, element):
    model, w, l, ng = SIZES[fingers[0]]
    gates = {terminals(name)[1] for name in fingers}
    wells = {terminals(name)[3] for name in fingers}
    if len(gates) != 1 or len(wells) != 1 or {SIZES[n][0] for n in fingers} != {model}:
        fail("the fingers %s differ in gate or kind" % " ".join(fingers))
    gate, well = gates.pop(), wells.pop()
    nets = diffusion_nets(fingers)
    unit = microns(w) / ng
    params = {"w": "%gu" % (unit * len(fingers)), "l": l, "ng": str(len(fingers))}
    cell = pcell(PCELL[model], params)
    x_device, y_device = x0 + 1.1, y0 + 1.3
    transform = pya.DTrans(x_device, y_device)
    place(cell, transform)
    strips = boxes(cell, "Metal1", transform)
    polys = boxes(cell, "GatPoly", transform)
    active = pya.DBox()
    for box in boxes(cell, "Activ", transform):
        active += box
    if len(strips) != len(nets):
        fail("%s drawn with %d strips" % (fingers[0], len(strips)))

    # poly comb over the fingers, contacted at its left end
    comb = max(box.top for box in polys)
    rect("GatPoly", x_device - 0.6, comb - 0.05, polys[-1].right, comb + 0.36)
    square("Cont", x_device - 0.42, comb + 0.18, 0.16)
    rect("Metal1", x_device - 0.55, comb + 0.05, x_device - 0.29, comb + 0.31)
    height = comb + 0.36 + 0.5 - y0
    pins = [(x_device - 0.42, comb + 0.1, gate)]

    # diffusions up to the channel
    counts = {net: nets.count(net) for net in nets}
    for box, net in zip(strips, nets):
        if external(net, element) or counts[net] > 1:
            pins.append((snap(box.center().x), box.top - 0.1, net))
        else:
            rect("Metal1", box.left, box.bottom, box.right, box.top + 0.35)

    # tap strip below, and the well around everything
    right = max(active.right, x_device + 0.3) + 0.3
    pmos = model.endswith("pmos")
    tap_strip(x0, y0, right, y0 + 0.3, pmos)
    pins.append((x0 + 0.15, y0 + 0.02, well if pmos else "vssa"))
    if pmos:
        rect("NWell", x0 - 0.31, y0 - 0.31, right + 0.31, active.top + 0.31)
    return right - x0, height, pins


#------------------------------------------------------------------------------
# Column array: one chain a column, gates joined by poly bars
#------------------------------------------------------------------------------
def stack_nets(stack):
    names = STACKS[stack]
    if len(names) == 1:
        drain, _, source, _ = terminals(names[0])
        return [drain, source]
    nets = []
    for upper, lower in zip(names, names[1:]):
        shared = set(terminals(upper)[0::2]) & set(terminals(lower)[0::2])
        if len(shared) != 1:
            fail("%s and %s share no node" % (upper, lower))
        nets.append(shared.pop())
    first = [n for n in terminals(names[0])[0::2] if n != nets[0]][0]
    last = [n for n in terminals(names[-1])[0::2] if n != nets[-1]][0]
    return [first] + nets + [last]


def column_array(x0, y0, order, element):
    names = [name for stack in order for name in STACKS[stack]]
    model, _, length, _ = SIZES[names[0]]
    gates = {terminals(name)[1] for name in names}
    wells = {terminals(name)[3] for name in names}
    chain = {len(STACKS[stack]) for stack in order}
    if len(gates) != 1 or len(wells) != 1 or len(chain) != 1:
        fail("array of %s mixes gates, wells or stack lengths" % order[0])
    if {(SIZES[n][0], SIZES[n][2]) for n in names} != {(model, length)}:
        fail("array of %s mixes device kinds" % order[0])
    gate, well, depth = gates.pop(), wells.pop(), chain.pop()
    pmos = model.endswith("pmos")
    long_gate = microns(length) > 2

    # gap nets shared by several columns get an M2 track of the array
    columns = [stack_nets(stack) for stack in order]
    shared = [{} for _ in range(depth + 1)]
    for stack, nets in zip(order, columns):
        for level in range(1, depth):
            shared[level].setdefault(nets[level], []).append(stack)
    tracked = [[net for net, users_of in gap.items() if len(users_of) > 1] for gap in shared]
    if not long_gate and max(len(gap) for gap in tracked) > 1:
        fail("short-gate array of %s needs offset tracks" % order[0])

    def laned(net, level):
        return net not in tracked[level] and external(net, element)

    # columns left to right, each followed by its lanes
    x, y_base = x0 + 1.6, y0 + 1.2
    placed = []
    for stack, nets in zip(order, columns):
        _, w, l, ng = SIZES[STACKS[stack][0]]
        unit = microns(w) / ng
        params = {"w": "%gu" % (unit * depth), "l": l, "ng": str(depth)}
        cell = pcell(PCELL[model], params)
        extent = pya.DBox()
        for box in boxes(cell, "Activ", pya.DTrans(pya.DTrans.R90, pya.DVector(0, 0))):
            extent += box
        transform = pya.DTrans(pya.DTrans.R90, pya.DVector(snap(x - extent.left), y_base))
        place(cell, transform)
        strips = boxes(cell, "Metal1", transform)[::-1]
        polys = boxes(cell, "GatPoly", transform)
        centre = snap(x + extent.width() / 2)
        lanes = [level for level in range(1, depth) if laned(nets[level], level)]
        placed.append((stack, nets, strips, polys, centre, x, x + extent.width(), lanes))
        x += extent.width() + LANE * len(lanes) + 0.6
    right = x - 0.6 + 0.2
    top_strip = placed[0][2][0]
    bottom_strip = placed[0][2][-1]
    height = top_strip.top + 1.3 - y0
    pins = []

    # top pads and lanes up to the channel
    for stack, nets, strips, polys, centre, left, edge, lanes in placed:
        pins.append((centre, strips[0].bottom, nets[0]))
        for lane, level in enumerate(lanes):
            lane_x = snap(edge + 0.35 + LANE * lane)
            y = snap(strips[level].center().y)
            horizontal("Metal1", y, centre, lane_x)
            pins.append((lane_x, y - WIRE / 2, nets[level]))

    # a gap pad that nothing else reaches gets enough Metal1 for its area
    for stack, nets, strips, polys, centre, left, edge, lanes in placed:
        for level in range(1, depth):
            if nets[level] not in tracked[level] and level not in lanes:
                y = snap(strips[level].center().y)
                rect("Metal1", centre - 0.145, y - 0.16, centre + 0.145, y + 0.16)

    # shared gap nets: M2 tracks at the gap, or jogged into the gate for a long gate
    sides = []
    for level in range(1, depth):
        for slot, net in enumerate(sorted(tracked[level])):
            offset = (0, 0.6, -0.6, 1.2, -1.2, 1.8, -1.8)[slot]
            xs = []
            for stack, nets, strips, polys, centre, left, edge, lanes in placed:
                if nets[level] != net:
                    continue
                y = snap(strips[level].center().y)
                if offset:
                    vertical("Metal1", centre, y, y + offset + (0.145 if offset > 0 else -0.145))
                else:
                    rect("Metal1", centre - 0.145, y - 0.16, centre + 0.145, y + 0.16)
                via1(centre, y + offset)
                xs.append(centre)
            y_track = snap(placed[0][2][level].center().y + offset)
            end = max(xs)
            if external(net, element):
                end = snap(right + 0.3 + LANE * len(sides))
                via1(end, y_track)
                pins.append((end, y_track - 0.145, net))
                sides.append(net)
            horizontal("Metal2", y_track, min(xs) - 0.15, end + 0.15, STRIP)

    # bottom pads on one bar, to the taps or to a side wire
    bottom = {nets[-1] for _, nets, *_ in placed}
    if len(bottom) != 1:
        fail("array of %s has several bottom nets" % order[0])
    bottom = bottom.pop()
    tap_net = well if pmos else "vssa"
    y_bar = snap(bottom_strip.center().y)
    side_end = snap(right + 0.3 + LANE * len(sides))
    width = side_end + (0.6 if bottom != tap_net else 0.3) + 0.3 - x0
    if bottom == tap_net:
        horizontal("Metal1", y_bar, x0, x0 + width)
    else:
        horizontal("Metal1", y_bar, placed[0][4], side_end)
        pins.append((side_end, y_bar - WIRE / 2, bottom))

    # gate bars, a strap on the left and its contact above the top pads
    levels = sorted({(box.bottom, box.top) for _, _, _, polys, *_ in placed for box in polys})
    last = max(box.right for _, _, _, polys, *_ in placed for box in polys)
    for bottom_y, top_y in levels:
        rect("GatPoly", x0 + 0.8, bottom_y, last, top_y)
    gate_y = top_strip.top + 0.6
    rect("GatPoly", x0 + 0.8, levels[0][0], x0 + 1.2, gate_y + 0.2)
    square("Cont", x0 + 1.0, gate_y, 0.16)
    rect("Metal1", x0 + 0.87, gate_y - 0.13, x0 + 1.13, gate_y + 0.13)
    pins.append((x0 + 1.0, gate_y - 0.13, gate))

    # taps on three sides
    tap_top = top_strip.top
    tap_strip(x0, y0, x0 + width, y0 + 0.3, pmos)
    tap_strip(x0, y0, x0 + 0.3, tap_top, pmos, skip=0.45)
    tap_strip(x0 + width - 0.3, y0, x0 + width, tap_top, pmos, skip=0.45)
    pins.append((x0 + 0.15, y0 + 0.02, tap_net))
    if bottom != tap_net:
        pins.append((x0 + width - 0.15, tap_top - 0.1, tap_net))
    if pmos:
        rect("NWell", x0 - 0.31, y0 - 0.31, x0 + width + 0.31, tap_top + 0.31)
    return width, height, pins


#------------------------------------------------------------------------------
# Kick capacitors: cmim, both plates taken down to M3
#------------------------------------------------------------------------------
def stack_down(x, y):
    # Via4 and Via3 side by side, so that no via sits on another
    square("Via4", x, y + 0.3, 0.19)
    rect("Metal4", x - 0.25, y - 0.55, x + 0.25, y + 0.55)
    square("Via3", x, y - 0.3, 0.19)
    rect("Metal3", x - 0.25, y - 0.55, x + 0.25, y - 0.05)


def capacitor(x0, y0, name):
    w, l = (microns(value) for value in SIZES[name][1:3])
    top_net, bottom_net = devices[name]["nets"]
    cell = pcell("cmim", {"w": "%gu" % w, "l": "%gu" % l})
    x_mim, y_mim = x0 + 0.6, y0 + 4.0
    place(cell, pya.DTrans(x_mim, y_mim))

    # bottom plate: a Metal5 tab at the lower left
    rect("Metal5", x_mim + 0.2, y_mim - 2.6, x_mim + 1.2, y_mim - 0.5)
    stack_down(x_mim + 0.7, y_mim - 1.9)

    # top plate: a TopMetal1 strap down to its own Metal5 pad
    centre = snap(x_mim + max(w / 2, 3.2))
    rect("TopMetal1", centre - 0.82, y_mim + 0.5, centre + 0.82, y_mim - 3.3)
    rect("Metal5", centre - 0.82, y_mim - 3.3, centre + 0.82, y_mim - 1.66)
    square("TopVia1", centre, y_mim - 2.48, 0.42)
    stack_down(centre, y_mim - 2.2)
    pins = [(x_mim + 0.7, y_mim - 2.4, bottom_net), (centre, y_mim - 2.7, top_net)]
    return w + 1.2, l + 4.6, pins


#------------------------------------------------------------------------------
# Rows, each with its channel of M2 tracks above
#------------------------------------------------------------------------------
# Every element is drawn in a cell of its own and hung from the top of its row,
# so that no pin wire runs far beside another.
def element(name, draw, *arguments):
    cell = layout.create_cell(name)
    drawing.target = cell
    result = draw(0.0, 0.0, *arguments)
    drawing.target = top
    return cell, result


def add_span(channel, net, x):
    span = channel["spans"].setdefault(net, [x, x])
    channel["spans"][net] = [min(span[0], x), max(span[1], x)]


def lay_channel(base, pins, extra=()):
    # control lines on the top tracks, behind a track of vssa over the whole channel
    nets = sorted({net for _, _, net in pins} | set(extra) | {SHIELD})
    groups = {GROUPS[net] for net in nets if net in CONTROLS}
    separated = {"enable", "init"} <= groups
    enables = [net for net in CONTROLS if net in nets and GROUPS[net] == "enable"]
    inits = [net for net in CONTROLS if net in nets and GROUPS[net] == "init"]
    others = [net for net in nets if net not in CONTROLS and net != SHIELD]
    order = others + [SHIELD] + enables + ([SPLIT] if separated else []) + inits
    channel = {"tracks": {net: snap(base + TRACK * (i + 0.5)) for i, net in enumerate(order)},
               "spans": {}}
    for x, y_start, net in pins:
        vertical("Metal1", x, y_start, channel["tracks"][net] + 0.145)
        via1(x, channel["tracks"][net])
        add_span(channel, net, x)

    # the split runs the whole channel and meets the vssa track on a Metal3 jumper left of it
    if separated:
        left = min(span[0] for span in channel["spans"].values())
        right = max(span[1] for span in channel["spans"].values())
        jumper = snap(left - 0.6)
        channel["spans"][SPLIT] = [jumper, right]
        add_span(channel, SHIELD, jumper)
        vertical("Metal3", jumper, channel["tracks"][SHIELD] - 0.15, channel["tracks"][SPLIT] + 0.15,
                 STRIP)
        via2(jumper, channel["tracks"][SHIELD])
        via2(jumper, channel["tracks"][SPLIT])
    return channel, snap(base + TRACK * len(order) + 0.3)


unused = [port for port in ports if port not in users]
channels, stubs, y, width = [], [], 0.0, 0.0
for index, row in enumerate(ROWS):
    drawn_row = []
    for number, (kind, items) in enumerate(row):
        draw = finger_row if kind == "fingers" else column_array
        drawn_row.append(element("bias_mirror_%d_%d" % (index, number), draw, items, (index, number)))
    after, cap_names = ROW_CAPS.get(index, (None, []))
    drawn_caps = [element("bias_mirror_" + name, capacitor, name) for name in cap_names]

    # elements hang from the row top, capacitors stand on its floor
    x, starts = 0.0, []
    for cell, (element_width, element_height, element_pins) in drawn_row:
        starts.append(x)
        x += element_width + ELEMENT
    width = max(width, x - ELEMENT)
    x_cap = starts[after] + drawn_row[after][1][0] + ELEMENT if cap_names else 0.0
    cap_starts = []
    for cell, (cap_width, cap_height, cap_pins) in drawn_caps:
        cap_starts.append(x_cap)
        x_cap += cap_width + CAP_GAP
    width = max(width, x_cap - CAP_GAP)
    row_height = max(result[1] for _, result in drawn_row)
    for start, (cell, (cap_width, cap_height, _)) in zip(cap_starts, drawn_caps):
        above = [result[1] for begin, (_, result) in zip(starts, drawn_row)
                 if begin < start + cap_width and begin + result[0] > start]
        row_height = max(row_height, cap_height + max(above, default=-1.0) + 1.0)

    pins = []
    for start, (cell, (element_width, element_height, element_pins)) in zip(starts, drawn_row):
        y_element = snap(y + row_height - element_height)
        place(cell, pya.DTrans(snap(start), y_element))
        pins += [(snap(start + px), y_element + py, net) for px, py, net in element_pins]
    for start, (cell, (cap_width, cap_height, cap_pins)) in zip(cap_starts, drawn_caps):
        place(cell, pya.DTrans(snap(start), snap(y)))
        below = channels[-1]
        for px, py, net in cap_pins:
            pin_x, y_start = snap(start + px), snap(y + py)
            vertical("Metal3", pin_x, y_start, below["tracks"][net] - 0.145, STRIP)
            via2(pin_x, below["tracks"][net])
            add_span(below, net, pin_x)
            stubs.append(pin_x)

    following = ROW_CAPS.get(index + 1, (None, []))[1]
    extra = [net for name in following for net in devices[name]["nets"]]
    if index == len(ROWS) - 1:
        extra += unused
    channel, y = lay_channel(y + row_height + 0.5, pins, extra)
    channels.append(channel)
    y += 1.0
for net in unused:
    channels[-1]["spans"][net] = [0.3, 1.3]

#------------------------------------------------------------------------------
# M3 trunks join the tracks of a net in several channels
#------------------------------------------------------------------------------
# Control trunks are placed first, two pitches from every other trunk and three from the
# other group of control lines. After init vqg is held only by its tie to vqp, so its
# trunk keeps eight pitches from the init lines. At two pitches the fall of init left
# vqg 2.3 mV low for the rest of the run at ss_cold, outside its 1 % band.
QUIET = {"vqg": 8}
taken = [(stub, None) for stub in stubs]
crossing = {}
for channel in channels:
    for net in (set(channel["spans"]) | {SHIELD}) - {SPLIT}:
        crossing.setdefault(net, []).append(channel)
for net in sorted(crossing, key=lambda n: (n not in CONTROLS, -len(crossing[n]), n)):
    if len(crossing[net]) < 2:
        continue
    centres = [sum(c["spans"][net]) / 2 for c in crossing[net] if net in c["spans"]]
    target_x = statistics.median(centres)
    slots = sorted((snap(0.3 + TRUNK * k) for k in range(int(width / TRUNK))),
                   key=lambda slot: abs(slot - target_x))

    def free(slot):
        for other, kind in taken:
            if not kind or GROUPS.get(kind) == GROUPS.get(net):
                apart = TRUNK
            elif GROUPS.get(kind) == "init" and net in QUIET:
                apart = QUIET[net] * TRUNK
            elif GROUPS.get(net) == "init" and kind in QUIET:
                apart = QUIET[kind] * TRUNK
            elif kind in CONTROLS and net in CONTROLS:
                apart = 3 * TRUNK
            else:
                apart = 2 * TRUNK
            if abs(slot - other) < apart - 1e-6:
                return False
        return True

    trunk_x = next(slot for slot in slots if free(slot))
    taken.append((trunk_x, net))
    ys = []
    for channel in crossing[net]:
        add_span(channel, net, trunk_x)
        via2(trunk_x, channel["tracks"][net])
        ys.append(channel["tracks"][net])
    vertical("Metal3", trunk_x, min(ys) - 0.15, max(ys) + 0.15, STRIP)

#------------------------------------------------------------------------------
# Tracks and port labels
#------------------------------------------------------------------------------
for channel in channels:
    left = min(span[0] for span in channel["spans"].values())
    right = max(span[1] for span in channel["spans"].values())
    channel["spans"][SHIELD] = [left, right]
    for net, (left, right) in channel["spans"].items():
        right = max(right, left + 0.3)
        horizontal("Metal2", channel["tracks"][net], left - 0.15, right + 0.15, STRIP)
for port in ports:
    channel = next(c for c in channels if port in c["spans"])
    drawing.label("Metal2", port, channel["spans"][port][0], channel["tracks"][port])

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/bias_mirror.gds")
box = top.dbbox()
print("bias_mirror: %.2f x %.2f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))
