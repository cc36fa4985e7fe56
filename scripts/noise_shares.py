#!/usr/bin/env python3
#------------------------------------------------------------------------------
# noise_shares.py  share of each block in the input noise at 100 Hz
#------------------------------------------------------------------------------

import collections
import math
import os
import sys

MACRO           = "buffer_core"
MACRO_INSTANCE  = "xcore"
NETWORK         = "xgain"
BLOCKS          = {"xinput":    "input", "xload":       "load",  "xoutput": "output",
                   "xshift_en": "shift", "xshift_init": "shift", "xbias":   "bias"}
MOSFETS         = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALES          = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                   "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TIE_OHMS        = 1e12
TOTAL_TOLERANCE = 1e-4

Device = collections.namedtuple("Device", "name block model nodes length")


#------------------------------------------------------------------------------
# Noise plot
#------------------------------------------------------------------------------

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


def device_totals(plot):
    # A part of a device's noise (_flicker, _idid, _rs, _body ...) is named as the
    # device's total plus a suffix, so a vector that extends another one is a part.
    # The rhigh total (nr1) has no kit model in its name, which is why the rule is not
    # a list of models.
    vectors = [name for name in plot if name.startswith("onoise_") and name != "onoise_spectrum"]
    names = set(vectors)
    totals = {}
    for name in vectors:
        stem = name
        while "_" in stem.rsplit(".", 1)[-1]:
            stem = stem.rsplit("_", 1)[0]
            if stem in names:
                break
        else:
            totals[name[len("onoise_"):]] = plot[name]
    return totals


#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------

def parse_value(text):
    for suffix in sorted(SCALES, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * SCALES[suffix]
            except ValueError:
                break
    return float(text)


def read_subckts(text, source):
    # logical lines, lower case
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{source}:{number}: continuation without a line")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)

    # ports and element lines of each subckt
    subckts = {}
    current = None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            current = fields[1]
            subckts[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(fields)
    return subckts


def split_instance(fields, source):
    nodes = [field for field in fields[1:] if "=" not in field]
    if len(nodes) < 2:
        raise ValueError(f"{source}: unparsed instance {' '.join(fields)}")
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if "l" not in parameters:
        raise ValueError(f"{source}: {fields[0]} has no length")
    return fields[0], nodes[:-1], nodes[-1], parameters


def schematic_devices(path):
    """Devices of the macro's schematic, with nets named as the extraction names them.

    A port of a cell takes the net that the macro connects to it, and a net inside a
    cell becomes INSTANCE_NET. Each cell is read from CELL.spice beside the schematic.
    """
    with open(path) as handle:
        top = read_subckts(handle.read(), path)
    if MACRO not in top:
        raise ValueError(f"{path}: no subckt {MACRO}")

    devices = []
    for fields in top[MACRO][1]:
        instance = fields[0]
        nets = [field for field in fields[1:-1] if "=" not in field]
        cell = fields[-1]
        if instance not in BLOCKS:
            raise ValueError(f"{path}: instance {instance} belongs to no block")

        cell_path = os.path.join(os.path.dirname(path), cell + ".spice")
        with open(cell_path) as handle:
            cells = read_subckts(handle.read(), cell_path)
        if cell not in cells:
            raise ValueError(f"{cell_path}: no subckt {cell}")
        ports, elements = cells[cell]
        if len(ports) != len(nets):
            raise ValueError(f"{path}: {instance} has {len(nets)} nets for {len(ports)} ports of {cell}")

        connection = dict(zip(ports, nets))
        for element in elements:
            name, nodes, model, parameters = split_instance(element, cell_path)
            mapped = tuple(connection.get(node, f"{instance}_{node}") for node in nodes)
            devices.append(Device(f"{instance}.{name}", BLOCKS[instance], model, mapped,
                                  parse_value(parameters["l"])))
    return devices


#------------------------------------------------------------------------------
# Attribution of the extracted devices
#------------------------------------------------------------------------------

def matches(nodes, device, known, present):
    # A net that the extraction names must be the same net. A generated name (net_...)
    # can stand for any schematic net whose name the extraction does not carry, which
    # is how the inner nodes of the rhigh chain come out.
    orders = [device.nodes]
    if device.model in MOSFETS:
        first, second = 0, 2
    elif device.model.startswith("r"):
        first, second = 0, 1
    else:
        first = second = None
    if first is not None and len(device.nodes) > second:
        swapped = list(device.nodes)
        swapped[first], swapped[second] = swapped[second], swapped[first]
        orders.append(tuple(swapped))

    return any(len(order) == len(nodes) and all(
        net == wanted if net in known else wanted not in present
        for net, wanted in zip(nodes, order)) for order in orders)


def attribute(cells_text, devices, source="cells.spice"):
    """Block of each element of the extracted macro, keyed by its lower-case name."""
    subckts = read_subckts(cells_text, source)
    if MACRO not in subckts:
        raise ValueError(f"{source}: no subckt {MACRO}")
    ports, elements = subckts[MACRO]

    # net names on both sides
    known = {net for device in devices for net in device.nodes}
    present = set(ports)
    terminals = set()
    for fields in elements:
        if fields[0].startswith("x"):
            terminals.update(split_instance(fields, source)[1])
        present.update(fields[1:3])
    present.update(terminals)

    blocks = {}
    for fields in elements:
        kind = fields[0][0]
        if kind == "c":
            continue

        # The extracted netlist ties each net that no device touches to ground through
        # 1e15 Ohm (rfloat), which gives the operating point a path to it. Such a tie is in
        # no schematic, so it is booked apart.
        if kind == "r":
            if (len(fields) < 4 or fields[2] != "0" or fields[1] in terminals
                    or parse_value(fields[3]) < TIE_OHMS):
                raise ValueError(f"{source}: resistor {fields[0]} is not the tie of a floating net")
            blocks[fields[0]] = "floating"
            continue
        if kind != "x":
            raise ValueError(f"{source}: unexpected element {fields[0]} in {MACRO}")

        name, nodes, model, parameters = split_instance(fields, source)
        length = parse_value(parameters["l"])
        found = [device for device in devices
                 if device.model == model and math.isclose(device.length, length, rel_tol=1e-6)
                 and matches(nodes, device, known, present)]
        owners = sorted({device.block for device in found})

        # The dummies at the ends of matched rows have every terminal on one net (vdda),
        # so they pass no signal and are in no schematic.
        if not owners and len(set(nodes)) == 1:
            blocks[name] = "dummies"
            continue

        if not owners:
            raise ValueError(f"{source}: {name} ({model} {' '.join(nodes)}) matches no schematic device")
        if len(owners) > 1:
            names = ", ".join(device.name for device in found)
            raise ValueError(f"{source}: {name} matches devices of several blocks ({names})")
        blocks[name] = owners[0]
    return blocks


#------------------------------------------------------------------------------
# Shares
#------------------------------------------------------------------------------

def block_of(path, blocks):
    # The bench's surroundings hold the well diodes (xwell*), the reference sink and
    # the drivers of en and init; the gain network stands beside the amplifier.
    fields = path.split(".")[1:]
    if NETWORK in fields[:-1]:
        return "network"
    if MACRO_INSTANCE not in fields[:-1]:
        return "wells" if any(field.startswith("xwell") for field in fields[:-1]) else "harness"

    element = fields[fields.index(MACRO_INSTANCE) + 1]
    if element not in blocks:
        raise ValueError(f"device {path} is not in the extracted netlist")
    return blocks[element]


def shares(plot, blocks):
    devices = device_totals(plot)
    if not devices:
        raise ValueError("no device noise in the plot")
    output = sum(value * value for value in devices.values())

    # totals against the output noise
    if "onoise_spectrum" not in plot:
        raise ValueError("no onoise_spectrum in the plot")
    if not math.isclose(output, plot["onoise_spectrum"] ** 2, rel_tol=TOTAL_TOLERANCE):
        raise ValueError(f"device totals give {output ** 0.5:.6e} V/rtHz at the output, "
                         f"onoise_spectrum {plot['onoise_spectrum']:.6e}")

    gain = output ** 0.5 / plot["inoise_spectrum"]
    power = collections.defaultdict(float)
    for path, value in devices.items():
        power[block_of(path, blocks)] += (value / gain) ** 2
    return power


def main(plot_path, cells_path, schematic_path):
    try:
        plot = read_plot(plot_path)
        with open(cells_path) as handle:
            blocks = attribute(handle.read(), schematic_devices(schematic_path), cells_path)
        power = shares(plot, blocks)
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
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sys.exit(main(plot_path, os.path.join(os.path.dirname(plot_path), "cells.spice"),
                  os.path.join(root, "spice", "buffer_core.spice")))
