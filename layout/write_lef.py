#------------------------------------------------------------------------------
# write_lef.py  abstract of the hard macro, written from its GDS
#------------------------------------------------------------------------------
# Usage: write_lef.py build/gds/buffer_core.gds build/lef/buffer_core.lef
#
# Size from the top cell's box, which starts at the origin; each pin from its shape on
# the metal's pin layer and the label over it; an obstruction on every metal layer that
# the macro uses, over the whole macro but its pins. Generated, never committed.
import os
import sys

import klayout.db as db

# GDS layer of each LEF layer: drawing, pin and text
METALS = {
    "Metal1":    ((8, 0),   (8, 2),   (8, 25)),
    "Metal2":    ((10, 0),  (10, 2),  (10, 25)),
    "Metal3":    ((30, 0),  (30, 2),  (30, 25)),
    "Metal4":    ((50, 0),  (50, 2),  (50, 25)),
    "Metal5":    ((67, 0),  (67, 2),  (67, 25)),
    "TopMetal1": ((126, 0), (126, 2), (126, 25)),
}

# Each port of the macro, as spice/buffer_core.spice lists them
PINS = {
    "vdda": ("INOUT", "POWER"),
    "vssa": ("INOUT", "GROUND"),
    "inp":  ("INPUT", "SIGNAL"),
    "inn":  ("INPUT", "SIGNAL"),
    "out":  ("OUTPUT", "SIGNAL"),
    "iref": ("INPUT", "SIGNAL"),
    "en":   ("INPUT", "SIGNAL"),
    "init": ("INPUT", "SIGNAL"),
}


def fail(message):
    sys.stderr.write("write_lef.py: %s\n" % message)
    sys.exit(1)


def um(value):
    return "%.3f" % value


def main(gds, lef):
    if not os.path.isfile(gds):
        fail("no layout at %s" % gds)
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    if abs(box.left) > 1e-9 or abs(box.bottom) > 1e-9:
        fail("the macro's box starts at %.3f, %.3f, not at the origin" % (box.left, box.bottom))

    pins = {name: [] for name in PINS}
    used = []
    for name, (drawing, pin, text) in METALS.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*drawing)))
        if metal.is_empty():
            continue
        used.append(name)
        labels = [(shape.text_string, shape.text.trans.disp) for shape in top.shapes(layout.layer(*text)).each()
                  if shape.is_text()]
        for shape in top.shapes(layout.layer(*pin)).each():
            rect = shape.bbox()
            named = [label for label, point in labels if rect.contains(point)]
            if len(named) != 1 or named[0] not in PINS:
                fail("pin shape %s on %s carries labels %s" % (rect.to_dtype(layout.dbu), name, named))
            pins[named[0]].append((name, rect))
    missing = [name for name, shapes in pins.items() if not shapes]
    if missing:
        fail("no pin shape for %s" % ", ".join(missing))

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO %s" % top.name, "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN %s 0 0 ;" % top.name,
             "  SIZE %s BY %s ;" % (um(box.width()), um(box.height())), "  SYMMETRY X Y ;"]
    for name, (direction, use) in PINS.items():
        lines += ["  PIN %s" % name, "    DIRECTION %s ;" % direction, "    USE %s ;" % use, "    PORT"]
        for layer_name, rect in pins[name]:
            r = rect.to_dtype(layout.dbu)
            lines += ["      LAYER %s ;" % layer_name,
                      "        RECT %s %s %s %s ;" % (um(r.left), um(r.bottom), um(r.right), um(r.top))]
        lines += ["    END", "  END %s" % name]

    # each used metal obstructed everywhere but at its pins, in rectangles
    lines.append("  OBS")
    for name in used:
        free = db.Region(top.bbox())
        for layer_name, rect in (shape for shapes in pins.values() for shape in shapes):
            if layer_name == name:
                free -= db.Region(rect)
        lines.append("    LAYER %s ;" % name)
        for polygon in free.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            r = polygon.bbox().to_dtype(layout.dbu)
            if not polygon.is_box():
                fail("obstruction on %s is not rectangular at %s" % (name, r))
            lines.append("      RECT %s %s %s %s ;" % (um(r.left), um(r.bottom), um(r.right), um(r.top)))
    lines += ["  END", "END %s" % top.name, "", "END LIBRARY", ""]

    os.makedirs(os.path.dirname(lef) or ".", exist_ok=True)
    with open(lef, "w") as handle:
        handle.write("\n".join(lines))
    print("write_lef.py: %s, %s x %s um, %d pins, obstructions on %s" % (
        lef, um(box.width()), um(box.height()), len(PINS), " ".join(used)))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: write_lef.py GDS LEF")
    main(sys.argv[1], sys.argv[2])
