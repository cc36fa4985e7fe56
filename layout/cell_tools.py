#------------------------------------------------------------------------------
# cell_tools.py  drawing helpers shared by the cell scripts
#------------------------------------------------------------------------------
import itertools
import re
import sys

import pya

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0),
          "Metal2.text": (10, 25), "pSD": (14, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0)}


def failure(script):
    """A check's exit for one script. klayout -zz ends with status 0 on SystemExit, so
    the message goes to stderr and the run ends with status 1."""
    def fail(message):
        sys.stderr.write("%s: %s\n" % (script, message))
        sys.exit(1)
    return fail


def read_schematic(path):
    """Ports of the subcircuit, and its transistors and MIM capacitors with their nets,
    model and parameters."""
    ports, devices = [], {}
    with open(path) as spice:
        for line in spice:
            body = line.split("$")[0]
            fields = body.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0] == ".subckt":
                ports = fields[2:]
                continue
            positional = list(itertools.takewhile(lambda field: "=" not in field, fields))
            if len(positional) < 3 or not positional[-1].startswith(("sg13_", "cap_")):
                continue
            devices[fields[0]] = {"nets": positional[1:-1], "model": positional[-1],
                                  "values": dict(re.findall(r"(\w+)=(\S+)", body))}
    return ports, devices


def check_sizes(path, sizes, fail):
    """Every transistor and capacitor of the schematic against the table (model, w, l, ng),
    both ways."""
    _, devices = read_schematic(path)
    for name, device in devices.items():
        values = device["values"]
        drawn = sizes.get(name)
        if drawn is None or drawn != (device["model"], values["w"], values["l"], int(values.get("ng", 1))):
            fail("%s differs from the table" % name)
    if set(devices) != set(sizes):
        fail("%s not in the schematic" % ", ".join(sorted(set(sizes) - set(devices))))


class Cell:
    """Top cell of one block, with the layers the scripts draw on."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        # rect and label draw into target, which a script can point at a subcell
        self.target = self.top

    def rect(self, layer, x1, y1, x2, y2):
        self.target.shapes(self.layer[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.target.shapes(self.layer[layer + ".text"]).insert(pya.DText(text, pya.DTrans(x, y)))

    def contacts(self, x1, y1, x2, y2):
        # a centred grid of contacts at the kit's pitch
        columns = int((x2 - x1 + 0.18) / 0.34 + 1e-6)
        rows = int((y2 - y1 + 0.18) / 0.34 + 1e-6)
        x0 = (x1 + x2 - columns * 0.34 + 0.18) / 2
        y0 = (y1 + y2 - rows * 0.34 + 0.18) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + 0.34 * i, y0 + 0.34 * j
                self.rect("Cont", x, y, x + 0.16, y + 0.16)

    def tap(self, x, y, substrate):
        self.rect("Activ", x, y, x + 1.0, y + 1.0)
        self.contacts(x + 0.2, y + 0.2, x + 0.8, y + 0.8)
        self.rect("Metal1", x + 0.1, y + 0.1, x + 0.9, y + 0.9)
        if substrate:
            self.rect("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)
