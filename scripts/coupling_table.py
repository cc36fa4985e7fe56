#!/usr/bin/env python3
#------------------------------------------------------------------------------
# coupling_table.py  coupling capacitance from control nets in the macro
#------------------------------------------------------------------------------

import os
import re
import sys

CELL = "buffer_core"
CONTROLS = ("en", "init", "en_a", "en_ab", "init_a", "init_ab")
VICTIMS = ("x", "xoutput_gp", "inp", "inn")

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
INLINE_COMMENT = re.compile(r"\s[$;]")
SCALES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class TableError(Exception):
    pass


def spice_value(text):
    """A SPICE number with its scale suffix (1.5f, 20a, 2p, 3e-15, 1meg)."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    if suffix and suffix[0] in SCALES:
        return value * SCALES[suffix[0]]
    # letters that are no scale factor are a unit, as in SPICE
    return value


def logical_lines(path):
    """Lines of a netlist with continuations joined, comments dropped, and their numbers."""
    joined = []
    with open(path) as handle:
        for number, raw in enumerate(handle, start=1):
            line = INLINE_COMMENT.split(raw, maxsplit=1)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not joined:
                    raise TableError(f"{path}:{number}: continuation without a line")
                joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            else:
                joined.append((number, line))
    return joined


def element_nets(fields):
    kind = fields[0][0].lower()
    if kind == "x":
        nodes = []
        for field in fields[1:]:
            if "=" in field:
                break
            nodes.append(field)
        return nodes[:-1]
    if kind == "m":
        return fields[1:5]
    if kind == "q":
        return fields[1:4]
    if kind in "crldvi":
        return fields[1:3]
    return []


def read_cell(path, cell=CELL):
    """Nets of the cell and the summed capacitance of each unordered pair of them."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    nets, pairs = set(), {}
    inside = found = False
    for number, line in logical_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) > 1 and fields[1].lower() == cell:
                if found:
                    raise TableError(f"{path}:{number}: second subckt {cell}")
                inside = found = True
                nets.update(net.lower() for net in fields[2:] if "=" not in net)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        nets.update(net.lower() for net in element_nets(fields))
        if keyword[0] != "c":
            continue
        try:
            if len(fields) < 4:
                raise ValueError(line)
            first, second = fields[1].lower(), fields[2].lower()
            value = spice_value(fields[3])
        except ValueError:
            raise TableError(f"{path}:{number}: capacitor not understood: {line}")
        if first != second:
            pair = frozenset((first, second))
            pairs[pair] = pairs.get(pair, 0.0) + value
    if not found:
        raise TableError(f"{path}: no subckt {cell}")
    if inside:
        raise TableError(f"{path}: subckt {cell} has no .ends")
    return nets, pairs


def coupling_table(nets, pairs, controls=CONTROLS, victims=VICTIMS):
    """(control, victim, farads) for every pair, zero where no capacitor joins them."""
    missing = [net for net in controls + victims if net not in nets]
    if missing:
        raise TableError(f"no net {', '.join(missing)} in subckt {CELL}")
    return [(control, victim, pairs.get(frozenset((control, victim)), 0.0))
            for control in controls for victim in victims]


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "cells.spice")
    else:
        print("coupling_table: SIGNOFF_DIR is not set and no netlist was given", file=sys.stderr)
        return 1
    try:
        nets, pairs = read_cell(path)
        table = coupling_table(nets, pairs)
    except (OSError, UnicodeDecodeError, TableError) as problem:
        print(f"coupling_table: {problem}", file=sys.stderr)
        return 1

    for control, victim, farads in table:
        print(f"c_{control}_{victim}_ff = {1e15 * farads:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
