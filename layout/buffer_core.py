#------------------------------------------------------------------------------
# buffer_core.py  the drawn macro: five cells placed, joined and pinned
#------------------------------------------------------------------------------
# Reads build/gds/CELL.gds of the five drawn cells (make layout draws them first), places
# them as the table says, joins the nets between them on planned tracks and writes
# build/gds/buffer_core.gds. Metal3 runs north-south and Metal4 east-west; each pin of a cell
# is taken up to Metal3 at the point of its wire nearest to the planned column that leaves
# the cell clear of the cell's own Metal3 and of its capacitor plates. There is no router:
# a pin with no such point, or two nets closer than the track space, stops the script.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_tools  # noqa: E402

fail = cell_tools.failure("buffer_core.py")

#------------------------------------------------------------------------------
# Table: rings, rows, channels, pins
#------------------------------------------------------------------------------
# Rings, as offsets of each band from the macro's edge. The macro draws about 0.13 uA, so
# 2 um of Metal3 and Metal4 carries it with a margin of thousands.
RING = {"vssa": (0.0, 2.0), "vdda": (3.0, 5.0)}
MARGIN = 9.0        # edge to the cells and channels: the rings, then the init_ab spine
WIRE = 0.3          # every signal wire
PITCH = 0.8         # tracks and columns: 0.5 um between wires, over twice the kit's least
EDGE = 1.5          # channel edge to its outer tracks
CLEAR_M3 = {"bias_mirror": 1.2}   # a column from a cell's own Metal3: long runs beside the bias trunks
CLEAR_M3_NEAR = 0.3                # elsewhere, short runs past a via stack
CLEAR_M5 = 0.5      # a column from a kick capacitor's Metal5 plate in the bias mirror
CLEAR_M2 = 0.3      # a via pad from a cell's Metal2
CLEAR_VIA = 0.25    # a via from a cell's own via of the same layer, above the kit's 0.22 um

# Rows from south to north; each cell by the left edge of its box, in um from the macro's
# edge. The cells of a row share the row's top edge. The output stage is mirrored north to
# south so that its pins face the bias mirror, whose output-pair replicas sit along its own
# south edge; the input stage is the row farthest from the control lines.
ROWS = [
    # instance        cell           left   mirrored
    [("xinput",      "bd_input",    9.0,   False)],
    [("xoutput",     "classab_out", 9.0,   True),
     ("xload",       "fc_load",     79.6,  False),      # 6 um after the output stage: vbp and vbg spines
     ("xshift_en",   "level_down",  160.0, False),
     ("xshift_init", "level_down",  175.0, False)],
    [("xbias",       "bias_mirror", 9.0,   False)],
]

# Channels of Metal4 tracks: CHANNELS[k] lies north of row k, tracks listed south to north.
# In the wide channel, x keeps the south edge beside its two cells, a vssa track lies
# between it and the rest, and the control lines take the north edge, apart from the
# bias lines by a second vssa track.
CHANNELS = [
    ["vbg", "vbp", "vssa", "sn", "sp"],
    ["x", "vssa", "out", "vdda", "vbnc", "vbpc", "vbp", "vbg", "vqn", "vqp", "vqr", "vqg",
     "vssa", "en_ab", "en_a", "init_ab", "en", "init"],
    ["init_ab"],
]

# Spines: Metal3 columns outside the cells from one channel's track to another's.
SPINES = [
    # net        x      channels
    ("vbp",      75.6,  (0, 1)),     # between the output stage and the load
    ("vbg",      77.6,  (0, 1)),
    ("init_ab",  6.5,   (1, 2)),     # west of every cell, to the bias mirror's top row
]

# Pins of the cells. Each leaves its cell to the north (N) or south (S) on a Metal3 column,
# whose x is searched outward from the preferred one, in um from the left edge of the cell's
# box. A column ends on its net's track in the channel on that side, on its ring, or at the
# macro's edge for a pin of the macro. A pin on Metal1 that has no room for its via pad
# takes a Metal1 jog west to the given x first.
PINS = [
    # instance       port       side  x       jog
    ("xinput",      "sp",      "N",  3.5,    None),
    ("xinput",      "sn",      "N",  5.5,    None),
    ("xinput",      "vbp",     "N",  20.0,   None),
    ("xinput",      "vbg",     "N",  70.0,   None),
    ("xinput",      "inp",     "S",  182.0,  None),    # south of the bottom rows, on its own
    ("xinput",      "inn",     "S",  176.0,  None),
    ("xinput",      "vdda",    "S",  224.0,  None),
    ("xinput",      "vssa",    "S",  100.0,  None),
    ("xload",       "sp",      "S",  33.0,   None),
    ("xload",       "sn",      "S",  40.0,   None),
    ("xload",       "vssa",    "S",  44.0,   None),
    ("xload",       "x",       "N",  30.0,   None),
    ("xload",       "en",      "N",  48.8,   None),
    ("xload",       "init",    "N",  26.5,   None),
    ("xload",       "vbpc",    "N",  36.0,   None),
    ("xload",       "vbnc",    "N",  38.0,   None),
    ("xload",       "vdda",    "N",  10.0,   None),
    # the seven pins at the east end of the output stage sit within 8 um, so their columns
    # are planned one pitch apart; x's own stack to Cq sits between en and vqg
    ("xoutput",     "en",      "N",  48.02,  None),
    ("xoutput",     "vqg",     "N",  49.87,  None),
    ("xoutput",     "x",       "N",  50.67,  None),
    ("xoutput",     "vqn",     "N",  52.12,  None),
    ("xoutput",     "vqp",     "N",  53.67,  None),
    ("xoutput",     "en_ab",   "N",  54.47,  None),
    ("xoutput",     "vqr",     "N",  55.27,  None),
    ("xoutput",     "out",     "N",  20.0,   None),
    ("xoutput",     "init",    "N",  30.0,   None),
    ("xoutput",     "init_ab", "N",  40.0,   None),
    ("xoutput",     "vdda",    "N",  33.0,   None),
    ("xoutput",     "vssa",    "N",  25.0,   None),
    ("xshift_en",   "in",      "N",  -0.7,   -1.0),
    ("xshift_en",   "out",     "N",  7.5,    None),
    ("xshift_en",   "outb",    "N",  4.0,    None),
    ("xshift_en",   "vdda",    "N",  0.5,    None),
    ("xshift_en",   "vssa",    "N",  9.0,    None),
    ("xshift_init", "in",      "N",  -0.7,   -1.0),
    ("xshift_init", "outb",    "N",  4.0,    None),    # its out, init_a, drives a port of the bias mirror that nothing inside uses
    ("xshift_init", "vdda",    "N",  0.5,    None),
    ("xshift_init", "vssa",    "N",  9.0,    None),
    ("xbias",       "vssa",    "S",  20.0,   None),
    ("xbias",       "vdda",    "S",  16.0,   None),
    ("xbias",       "vqn",     "S",  24.0,   None),
    ("xbias",       "vbp",     "S",  100.0,  None),
    ("xbias",       "vbg",     "S",  40.0,   None),
    ("xbias",       "vbnc",    "S",  70.0,   None),
    ("xbias",       "vbpc",    "S",  104.0,  None),
    ("xbias",       "vqp",     "S",  66.0,   None),
    ("xbias",       "vqr",     "S",  64.0,   None),
    ("xbias",       "vqg",     "S",  80.0,   None),
    ("xbias",       "en",      "S",  56.0,   None),
    ("xbias",       "en_a",    "S",  115.0,  None),
    ("xbias",       "en_ab",   "S",  135.0,  None),
    ("xbias",       "init",    "S",  90.0,   None),
    ("xbias",       "init_ab", "N",  65.4,   None),
    ("xbias",       "iref",    "N",  82.0,   None),
]

# Nets of the level shifters' outputs, as the schematic joins them
SHIFTER_NETS = {("xshift_en", "out"): "en_a", ("xshift_en", "outb"): "en_ab",
                ("xshift_en", "in"): "en", ("xshift_init", "out"): "init_a",
                ("xshift_init", "outb"): "init_ab", ("xshift_init", "in"): "init"}

# Pins of the macro: a net's track taken to the west or east edge, or a column to the
# south or north edge; vdda leaves its ring on a Metal4 stub and vssa's ring is at the edge.
MACRO_PINS = {"inp": "S", "inn": "S", "iref": "N", "out": "W", "en": "E", "init": "E",
              "vdda": "W", "vssa": "W"}
# The supply pins, 4 um long on the west edge beside the output stage's row, where no
# channel runs: vssa on its ring, vdda on a stub across it.
POWER_PIN_Y = {"vssa": 64.0, "vdda": 72.0}

#------------------------------------------------------------------------------
# Layers
#------------------------------------------------------------------------------
LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Metal4.pin": (50, 2),
          "Metal4.text": (50, 25)}
TEXT = {(8, 25): (8, 0), (10, 25): (10, 0)}
DBU = 0.001


def um(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


#------------------------------------------------------------------------------
# Cells, placed
#------------------------------------------------------------------------------
layout = pya.Layout()
layout.dbu = DBU
top = layout.create_cell("buffer_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

sources = {}
for row in ROWS:
    for _, cell, _, _ in row:
        if cell in sources:
            continue
        path = "build/gds/%s.gds" % cell
        if not os.path.isfile(path):
            fail("no %s; make layout draws the cells first" % path)
        source = pya.Layout()
        source.read(path)
        copy = layout.create_cell(cell)
        copy.copy_tree(source.top_cell())
        sources[cell] = (source, copy)

inst = {}          # instance -> (cell name, transformation into the macro)
boxes = {}
row_top = []
y = MARGIN
for k, row in enumerate(ROWS):
    height = 0.0
    for _, cell, _, mirrored in row:
        bbox = sources[cell][0].top_cell().dbbox()
        height = max(height, bbox.height())
    for name, cell, left, mirrored in row:
        bbox = sources[cell][0].top_cell().dbbox()
        if mirrored:
            # y -> -y, then the top of the mirrored box on the row's top
            trans = pya.DTrans(pya.DTrans.M0, pya.DVector(left - bbox.left, y + height + bbox.bottom))
        else:
            trans = pya.DTrans(pya.DVector(left - bbox.left, y + height - bbox.top))
        top.insert(pya.DCellInstArray(sources[cell][1].cell_index(), trans))
        inst[name] = (cell, trans)
        boxes[name] = trans * bbox
    row_top.append(y + height)
    y += height + 2 * EDGE + PITCH * (len(CHANNELS[k]) - 1)

# channel k spans from the top of row k to the bottom of row k+1
track_y = []
for k, tracks in enumerate(CHANNELS):
    y0 = row_top[k] + EDGE
    track_y.append([y0 + PITCH * i for i in range(len(tracks))])
width = max(b.right for b in boxes.values()) + MARGIN
height = track_y[-1][-1] + EDGE + RING["vdda"][1] + 1.0


def track(k, net):
    if net not in CHANNELS[k]:
        return None
    return track_y[k][CHANNELS[k].index(net)]


#------------------------------------------------------------------------------
# Obstacles of each cell, in the macro's coordinates
#------------------------------------------------------------------------------
# The plates of Cc and Cq cover the whole output stage and are its own x and zc, so only the
# bias mirror's kick capacitors are kept clear of; a column under a plate is extracted.
PLATES_AVOIDED = {"bias_mirror"}
obstacle = {name: pya.Region() for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Metal5")}
clear_m3 = pya.Region()     # the cells' Metal3, each grown by its clearance
for name, (cell, trans) in inst.items():
    source = sources[cell][0]
    itrans = pya.ICplxTrans(trans.to_itype(DBU))
    for layer_name in obstacle:
        if layer_name == "Metal5" and cell not in PLATES_AVOIDED:
            continue
        shapes = pya.Region(source.top_cell().begin_shapes_rec(source.layer(*LAYERS[layer_name])))
        obstacle[layer_name] += shapes.transformed(itrans)
        if layer_name == "Metal3":
            clear_m3 += shapes.merged().transformed(itrans).sized(um(CLEAR_M3.get(cell, CLEAR_M3_NEAR)))
for layer_name in obstacle:
    obstacle[layer_name].merge()


def pin_region(instance, port):
    """The drawn wire under the port's label in the cell, in the macro's coordinates."""
    cell, trans = inst[instance]
    source = sources[cell][0]
    itrans = pya.ICplxTrans(trans.to_itype(DBU))
    found = []
    for text_layer, draw_layer in TEXT.items():
        for shape in source.top_cell().shapes(source.layer(*text_layer)).each():
            if shape.is_text() and shape.text_string == port:
                point = shape.text.trans.disp
                wires = pya.Region(source.top_cell().begin_shapes_rec(source.layer(*draw_layer))).merged()
                touch = wires.interacting(pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
                found.append(("Metal1" if draw_layer == (8, 0) else "Metal2", touch.transformed(itrans)))
    if len(found) != 1 or found[0][1].is_empty():
        fail("%s of %s: %d labels on drawn metal" % (port, instance, len(found)))
    return found[0]


#------------------------------------------------------------------------------
# Drawing, with every new shape kept by net
#------------------------------------------------------------------------------
drawn = {}     # (layer, net) -> Region


def draw(layer_name, net, shape):
    top.shapes(layer[layer_name]).insert(shape)
    drawn.setdefault((layer_name, net), pya.Region())
    drawn[(layer_name, net)].insert(shape)


def via(layer_name, x, y, net):
    draw(layer_name, net, box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))


def column(net, x, y1, y2):
    # Metal3 from y1 to y2, 0.2 um past each end for the vias' enclosure
    draw("Metal3", net, box(x - WIRE / 2, min(y1, y2) - 0.2, x + WIRE / 2, max(y1, y2) + 0.2))


def row_wire(net, y, x1, x2):
    draw("Metal4", net, box(min(x1, x2) - 0.2, y - WIRE / 2, max(x1, x2) + 0.2, y + WIRE / 2))


def taken(layer_name, net):
    """Shapes of every other net on a layer, as drawn so far."""
    region = pya.Region()
    for (other_layer, other_net), shapes in drawn.items():
        if other_layer == layer_name and other_net != net:
            region += shapes
    return region


#------------------------------------------------------------------------------
# Rings and the supply pins
#------------------------------------------------------------------------------
def ring(net):
    a, b = RING[net]
    for x1, x2 in ((a, b), (width - b, width - a)):
        draw("Metal3", net, box(x1, a, x2, height - a))
    for y1, y2 in ((a, b), (height - b, height - a)):
        draw("Metal4", net, box(a, y1, width - a, y2))
    for x in ((a + b) / 2, width - (a + b) / 2):
        for y in ((a + b) / 2, height - (a + b) / 2):
            via_array(x, y, net, b - a)


def via_array(x, y, net, size):
    # Via3 on a 0.5 um grid over a square of the given size, 0.3 um inside its edge
    n = int((size - 0.6 - 0.19) / 0.5) + 1
    start = -(n - 1) * 0.25
    for i in range(n):
        for j in range(n):
            via("Via3", x + start + 0.5 * i, y + start + 0.5 * j, net)


for net in RING:
    ring(net)

#------------------------------------------------------------------------------
# Columns from the cells' pins
#------------------------------------------------------------------------------
ends = {}      # (channel, net) -> xs of the columns that end on that track


def destination(net, side, row):
    """y where a column from a cell in the given row ends, and what it ends on."""
    k = row if side == "N" else row - 1
    if 0 <= k < len(CHANNELS) and track(k, net) is not None:
        return track(k, net), ("track", k)
    if net in RING:
        a, b = RING[net]
        return ((a + b) / 2 if side == "S" else height - (a + b) / 2), ("ring", None)
    if MACRO_PINS.get(net) == side:
        # the column's end, 0.2 um past this, is the edge
        return (0.2 if side == "S" else height - 0.2), ("edge", None)
    fail("%s leaves row %d to the %s and finds no track, ring or edge" % (net, row, side))


def row_of(instance):
    return next(k for k, row in enumerate(ROWS) for entry in row if entry[0] == instance)


def net_of(instance, port):
    return SHIFTER_NETS.get((instance, port), port)


def search(instance, port, side, preferred, jog):
    layer_name, pin = pin_region(instance, port)
    net = net_of(instance, port)
    left = boxes[instance].left
    end_y, end = destination(net, side, row_of(instance))
    # a cell's Metal3 over the pin's own wire is the pin's own via stack
    blocked_m3 = clear_m3.not_interacting(pin) \
        + obstacle["Metal5"].sized(um(CLEAR_M5)) \
        + taken("Metal3", net).sized(um(PITCH - WIRE))
    blocked_m2 = obstacle["Metal2"].sized(um(CLEAR_M2)) + taken("Metal2", net).sized(um(CLEAR_M2))
    if jog is not None:
        # Metal1 west along the pin's middle to the given x, then the via stack there
        b = pin.bbox()
        y = (b.bottom + b.top) / 2 * DBU
        x = left + preferred
        jog_box = box(left + jog, y - 0.15, b.left * DBU + 0.15, y + 0.15)
        others = obstacle["Metal1"].not_interacting(pin).sized(um(CLEAR_M2))
        line = pya.Region(box(x - WIRE / 2, min(y, end_y) - 0.2, x + WIRE / 2, max(y, end_y) + 0.2))
        pad = pya.Region(box(x - 0.195, y - 0.195, x + 0.195, y + 0.195))
        if not (pya.Region(jog_box) & others).is_empty() or not (line & blocked_m3).is_empty() \
                or not (pad & blocked_m2).is_empty():
            fail("%s of %s: the jog to %.2f is not clear" % (port, instance, x))
        return layer_name, net, [(x, y)], end_y, end, jog_box
    b = pin.bbox()
    candidates = sorted(range(b.left, b.right + 1, um(0.05)), key=lambda v: abs(v - um(left + preferred)))
    enclosure = (0.21, 0.29) if layer_name == "Metal1" else (0.2, 0.29)
    reasons = []
    for xi in candidates:
        x = xi * DBU
        piece = pin & pya.Region(box(x - 0.15, b.bottom * DBU, x + 0.15, b.top * DBU))
        for polygon in piece.each():
            pb = polygon.bbox()
            # the via as near the side it leaves by as its enclosure allows
            edge = pb.top * DBU if side == "N" else pb.bottom * DBU
            step = -1 if side == "N" else 1
            y = None
            for w, h in (enclosure, enclosure[::-1]):
                trial = edge + step * (h / 2 + 0.005)
                if (pya.Region(box(x - w / 2, trial - h / 2, x + w / 2, trial + h / 2)) - pin).is_empty():
                    y = trial if y is None or step * (trial - y) < 0 else y
            if y is None:
                reasons.append("%.2f: no room for the via" % x)
                continue
            # a via of the cell's own stack on the pin's wire would merge with a new one beside
            # it, so the column starts on that via instead, with its Metal3 over the cell's
            cut = pya.Region(box(x - 0.095, y - 0.095, x + 0.095, y + 0.095)).sized(um(CLEAR_VIA))
            own = (obstacle["Via2"] & pin.sized(um(0.3))).interacting(cut) if layer_name == "Metal2" \
                else pya.Region()
            if own.count() == 1:
                centre = own.bbox().center()
                x, y = centre.x * DBU, centre.y * DBU
            elif not own.is_empty() or (layer_name == "Metal1" and not (cut & obstacle["Via1"]).is_empty()) \
                    or not (cut & obstacle["Via2"]).is_empty() and own.is_empty():
                reasons.append("%.2f: beside the cell's vias" % x)
                continue
            line = pya.Region(box(x - WIRE / 2, min(y, end_y) - 0.2, x + WIRE / 2, max(y, end_y) + 0.2))
            if not (line & blocked_m3).is_empty():
                reasons.append("%.2f: Metal3 blocked at %s" % (x, (line & blocked_m3).bbox().to_dtype(DBU)))
                continue
            if layer_name == "Metal1":
                pad = pya.Region(box(x - 0.195, y - 0.195, x + 0.195, y + 0.195))
                if not (pad & blocked_m2).is_empty():
                    reasons.append("%.2f: Metal2 pad blocked at %s" % (x, (pad & blocked_m2).bbox().to_dtype(DBU)))
                    continue
            return layer_name, net, [(x, y)], end_y, end, None
    fail("%s of %s: no clear column to the %s (%s)" % (port, instance, side, "; ".join(reasons[:4])))


for instance, port, side, preferred, jog in PINS:
    layer_name, net, ((x, y),), end_y, end, jog_box = search(instance, port, side, preferred, jog)
    # BUFFER_SITES=1 lists where each column leaves its cell
    if os.environ.get("BUFFER_SITES"):
        print("%-12s %-8s %s x %.2f (cell %.2f) y %.2f to %.2f" % (instance, port, side, x, x - boxes[instance].left, y, end_y))
    if jog_box is not None:
        draw("Metal1", net, jog_box)
        layer_name = "Metal1"
    if layer_name == "Metal1":
        via("Via1", x, y, net)
        draw("Metal2", net, box(x - 0.195, y - 0.195, x + 0.195, y + 0.195))
    via("Via2", x, y, net)
    column(net, x, y, end_y)
    kind, k = end
    if kind == "track":
        via("Via3", x, end_y, net)
        ends.setdefault((k, net), []).append(x)
    elif kind == "ring":
        via("Via3", x, end_y, net)
    else:
        ends.setdefault(("edge", net), []).append(x)

#------------------------------------------------------------------------------
# Spines
#------------------------------------------------------------------------------
for net, x, (k1, k2) in SPINES:
    y1, y2 = track(k1, net), track(k2, net)
    column(net, x, y1, y2)
    for k, y in ((k1, y1), (k2, y2)):
        via("Via3", x, y, net)
        ends.setdefault((k, net), []).append(x)

#------------------------------------------------------------------------------
# Tracks: each from its westmost to its eastmost column; supplies from ring to ring, and
# the macro's pins to their edge
#------------------------------------------------------------------------------
for k, nets in enumerate(CHANNELS):
    for i, net in enumerate(nets):
        y = track_y[k][i]
        xs = ends.get((k, net), [])
        if net in RING:
            a, b = RING[net]
            west, east = (a + b) / 2, width - (a + b) / 2
            for x in (west, east):
                via("Via3", x, y, net)
        elif not xs:
            fail("track %s of channel %d has no column" % (net, k))
        else:
            west, east = min(xs), max(xs)
            if MACRO_PINS.get(net) == "W" and net not in RING:
                west = 0.2
            if MACRO_PINS.get(net) == "E":
                east = width - 0.2
        row_wire(net, y, west, east)

#------------------------------------------------------------------------------
# Pins of the macro, on metal at its edge, with labels
#------------------------------------------------------------------------------
def edge_pin(net, layer_name, x1, y1, x2, y2, text_x, text_y):
    top.shapes(layer[layer_name + ".pin"]).insert(box(x1, y1, x2, y2))
    top.shapes(layer[layer_name + ".text"]).insert(pya.Text(net, pya.Trans(um(text_x), um(text_y))))


for net, side in sorted(MACRO_PINS.items()):
    if net == "vssa":
        a, b = RING[net]
        y = POWER_PIN_Y[net]
        edge_pin(net, "Metal3", a, y - 2.0, b, y + 2.0, (a + b) / 2, y)
    elif net == "vdda":
        a, b = RING[net]
        y = POWER_PIN_Y[net]
        draw("Metal4", net, box(0.0, y - 2.0, b, y + 2.0))
        via_array((a + b) / 2, y, net, b - a)
        edge_pin(net, "Metal4", 0.0, y - 2.0, 2.0, y + 2.0, 1.0, y)
    elif side in "SN":
        (x,) = ends[("edge", net)]
        y1, y2 = (0.0, 2.0) if side == "S" else (height - 2.0, height)
        edge_pin(net, "Metal3", x - WIRE / 2, y1, x + WIRE / 2, y2, x, (y1 + y2) / 2)
    else:
        k = next(k for k in range(len(CHANNELS)) if net in CHANNELS[k])
        y = track(k, net)
        x1, x2 = (0.0, 2.0) if side == "W" else (width - 2.0, width)
        edge_pin(net, "Metal4", x1, y - WIRE / 2, x2, y + WIRE / 2, (x1 + x2) / 2, y)

#------------------------------------------------------------------------------
# Checks: nets apart on every new layer, and clear of the cells' own wires
#------------------------------------------------------------------------------
for layer_name in ("Metal2", "Metal3", "Metal4"):
    nets = [net for (name, net) in drawn if name == layer_name]
    for i, net in enumerate(nets):
        mine = drawn[(layer_name, net)].merged()
        for other in nets[i + 1:]:
            theirs = drawn[(layer_name, other)].merged()
            near = mine.separation_check(theirs, um(0.5 if layer_name != "Metal2" else CLEAR_M2))
            if not near.is_empty():
                fail("%s: %s and %s closer than the track space near %s" % (
                    layer_name, net, other, near.bbox().to_dtype(DBU)))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/buffer_core.gds")
print("buffer_core: %.2f x %.2f um, %.0f um2" % (width, height, width * height))
