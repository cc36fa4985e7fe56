#------------------------------------------------------------------------------
# kit_rules.py  own measurement of LU.b and wide-line spacing
#------------------------------------------------------------------------------
import math
import sys

import klayout.db as db

# GDS layers, as in the kit's KLayout layer definitions
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (6, 0)

LATCHUP_DISTANCE = 20.0     # um, LU.b

WIDE_LINE = [
    # layer        gds        wider than  run above  space
    ("Metal1",    (8, 0),     0.30,       1.0,       0.22),
    ("Metal1",    (8, 0),     10.0,       10.0,      0.60),
    ("Metal2",    (10, 0),    0.39,       1.0,       0.24),
    ("Metal2",    (10, 0),    10.0,       10.0,      0.60),
    ("Metal3",    (30, 0),    0.39,       1.0,       0.24),
    ("Metal3",    (30, 0),    10.0,       10.0,      0.60),
    ("Metal4",    (50, 0),    0.39,       1.0,       0.24),
    ("Metal4",    (50, 0),    10.0,       10.0,      0.60),
    ("Metal5",    (67, 0),    0.39,       1.0,       0.24),
    ("Metal5",    (67, 0),    10.0,       10.0,      0.60),
    ("TopMetal2", (134, 0),   5.0,        50.0,      5.00),
]


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disk(radius, dbu):
    # inscribed polygon, so that a covered point is never farther than radius
    sides = 256
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * i / sides)),
                       round(radius / dbu * math.sin(2 * math.pi * i / sides)))
              for i in range(sides)]
    return db.Polygon(points)


def latchup(layout, cell):
    get = lambda number: region(layout, cell, number)
    pwell = cell.bbox().enlarged(1, 1)
    pwell = db.Region(pwell) - get(NWELL) - get(PWELL_BLOCK)
    n_active = (get(ACTIV) - get(PSD) - get(NSD_BLOCK)) & pwell
    ties = (get(ACTIV) & get(PSD) & pwell).interacting(get(CONT))
    if n_active.is_empty():
        return True, "no N+ active outside an n-well"
    if ties.is_empty():
        return False, "%d N+ areas and no substrate tie" % n_active.count()

    far = n_active - ties.minkowski_sum(disk(LATCHUP_DISTANCE, layout.dbu))
    # farthest N+ point: bisection on the radius, to 10 nm
    low, high = 0.0, LATCHUP_DISTANCE
    if not far.is_empty():
        high = math.hypot(n_active.bbox().width(), n_active.bbox().height()) * layout.dbu \
            + LATCHUP_DISTANCE
    while high - low > 0.01:
        middle = (low + high) / 2
        if (n_active - ties.minkowski_sum(disk(middle, layout.dbu))).is_empty():
            high = middle
        else:
            low = middle
    text = "farthest N+ active %.2f um from a substrate tie (limit %.0f um), %d N+ areas, %d ties" % (
        high, LATCHUP_DISTANCE, n_active.count(), ties.count())
    if not far.is_empty():
        box = far.bbox().to_dtype(layout.dbu)
        text += ", %d areas beyond, first near (%.2f, %.2f)" % (far.count(), box.left, box.bottom)
    return far.is_empty(), text


def wide_line(layout, cell):
    worst = None
    violations = 0
    for name, number, width, run, space in WIDE_LINE:
        metal = region(layout, cell, number)
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # look a little beyond the limit so that a passing layout reports its margin
        reach = round((space + 1.0) / layout.dbu)
        pairs = metal.separation_check(wide, reach, False, db.Metrics.Euclidian, None,
                                       round(run / layout.dbu) + 1, None)
        for pair in pairs.each():
            distance = pair.distance() * layout.dbu
            if distance < space - 1e-9:
                violations += 1
            margin = distance - space
            if worst is None or margin < worst[0]:
                box = pair.bbox().to_dtype(layout.dbu)
                worst = (margin, distance, name, width, run, space, box.left, box.bottom)
    if worst is None:
        return True, "no line near a wide line over a long enough run " \
                     "(searched to 1 um past each limit)"
    margin, distance, name, width, run, space, x, y = worst
    text = "least space %.3f um beside %s wider than %.2f um over a run above %.0f um " \
           "(limit %.2f um) near (%.2f, %.2f), %d violations" % (
               distance, name, width, run, space, x, y, violations)
    return violations == 0, text


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: kit_rules.py GDS [TOPCELL]")
    layout = db.Layout()
    try:
        layout.read(sys.argv[1])
    except Exception as error:
        sys.exit("kit_rules: cannot read %s: %s" % (sys.argv[1], error))
    if len(sys.argv) == 3:
        cell = layout.cell(sys.argv[2])
    else:
        tops = layout.top_cells()
        cell = tops[0] if len(tops) == 1 else None
    if cell is None:
        sys.exit("kit_rules: no single top cell in %s" % sys.argv[1])

    failed = False
    for rule, check in (("LU.b", latchup), ("wide-line spacing", wide_line)):
        passed, text = check(layout, cell)
        print("%-18s %s  %s" % (rule, "pass" if passed else "FAIL", text))
        failed |= not passed
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
