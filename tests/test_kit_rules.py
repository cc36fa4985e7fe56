#------------------------------------------------------------------------------
# test_kit_rules.py  known geometries around each kit-rule limit
#------------------------------------------------------------------------------

import json
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "kit_rules.py")
# The klayout module lives in the EDA interpreter, not in the one running pytest.
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "")

DRAW = """
import json, sys
import klayout.db as db
for path, boxes in json.load(open(sys.argv[1])).items():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)
"""

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def box(layer, x1, y1, x2, y2):
    return [layer[0], layer[1], x1, y1, x2, y2]


def tie(x, y=0.0):
    return [box(ACTIV, x, y, x + 1, y + 1), box(PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def latchup_pair(far_y, near_y):
    # two N+ areas 100 um apart, one 20.1 um and one 10 um from its own tie
    far = [box(ACTIV, 0, far_y, 1, far_y + 1)] + tie(20.1, far_y)
    near = [box(ACTIV, 0, near_y, 1, near_y + 1)] + tie(10.0, near_y)
    return far + near if far_y < near_y else near + far


def pair(layer, width, run, space, y=0.0):
    # a line of the given width and, above it, a narrow line of the given run
    return [box(layer, 0, y, run + 2, y + width),
            box(layer, 1, y + width + space, 1 + run, y + width + space + 0.2)]


# ---- Cases ----

# N+ active from (0, 0) to (1, 1): its far edge lies x from the tie at x
CASES = {
    "lu_inside":        ([box(ACTIV, 0, 0, 1, 1)] + tie(19.9), True, 19.9),
    "lu_outside":       ([box(ACTIV, 0, 0, 1, 1)] + tie(20.1), False, 20.1),
    "lu_no_contact":    ([box(ACTIV, 0, 0, 1, 1)] + tie(5)[:2], False, None),
    "lu_in_nwell":      ([box(ACTIV, 0, 0, 1, 1), box(NWELL, -1, -1, 2, 2)] + tie(30), True, None),
    "lu_worst_first":   (latchup_pair(far_y=0, near_y=100), False, 20.1),
    "lu_worst_last":    (latchup_pair(far_y=100, near_y=0), False, 20.1),
    "m1_inside":        (pair(METAL1, 0.4, 2.0, 0.23), True, 0.23),
    "m1_outside":       (pair(METAL1, 0.4, 2.0, 0.21), False, 0.21),
    "m1_narrow":        (pair(METAL1, 0.3, 2.0, 0.2), True, None),
    "m1_just_wide":     (pair(METAL1, 0.31, 2.0, 0.2), False, 0.2),
    "m1_short_run":     (pair(METAL1, 0.4, 1.0, 0.2), True, None),
    "m1_long_run":      (pair(METAL1, 0.4, 1.1, 0.2), False, 0.2),
    "m2_inside":        (pair(METAL2, 0.5, 2.0, 0.25), True, 0.25),
    "m2_outside":       (pair(METAL2, 0.5, 2.0, 0.23), False, 0.23),
    "m2_narrow":        (pair(METAL2, 0.39, 2.0, 0.22), True, None),
    "m5_outside":       (pair(METAL5, 0.5, 2.0, 0.23), False, 0.23),
    "m3_wide_inside":   (pair(METAL3, 12.0, 12.0, 0.61), True, 0.61),
    "m3_wide_outside":  (pair(METAL3, 12.0, 12.0, 0.59), False, 0.59),
    "m3_wide_short":    (pair(METAL3, 12.0, 10.0, 0.3), True, 0.3),
    "tm2_inside":       (pair(TOPMETAL2, 6.0, 60.0, 5.05), True, 5.05),
    "tm2_outside":      (pair(TOPMETAL2, 6.0, 60.0, 4.95), False, 4.95),
    "tm2_short_run":    (pair(TOPMETAL2, 6.0, 50.0, 2.0), True, None),
    "worst_first":      (pair(METAL2, 0.5, 2.0, 0.23) + pair(METAL1, 0.4, 2.0, 0.25, y=10),
                         False, 0.23),
    "worst_last":       (pair(METAL1, 0.4, 2.0, 0.25) + pair(METAL2, 0.5, 2.0, 0.23, y=10),
                         False, 0.23),
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    assert KLAYOUT_PYTHON, "PYTHON_EXE must name an interpreter with the klayout module"
    folder = tmp_path_factory.mktemp("kit_rules")
    paths = {name: str(folder / (name + ".gds")) for name in CASES}
    spec = folder / "cases.json"
    spec.write_text(json.dumps({paths[name]: CASES[name][0] for name in CASES}))
    subprocess.run([KLAYOUT_PYTHON, "-c", DRAW, str(spec)], check=True)
    return paths, folder


def run(path):
    result = subprocess.run([KLAYOUT_PYTHON, SCRIPT, path], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# ---- Known answers ----

@pytest.mark.parametrize("name", list(CASES))
def test_case(drawn, name):
    paths, _ = drawn
    _, passes, figure = CASES[name]
    code, output = run(paths[name])
    lines = [line for line in output.splitlines() if line.strip()]
    assert len(lines) == 2, output
    assert (code == 0) == passes, output
    if figure is not None:
        rule = lines[0] if name.startswith("lu") else lines[1]
        value = float(re.search(r"(?:farthest N\+ active|least space) ([0-9.]+) um", rule).group(1))
        assert value == pytest.approx(figure, abs=0.011), rule


def test_missing_gds(drawn):
    _, folder = drawn
    code, output = run(str(folder / "absent.gds"))
    assert code != 0, output


def test_garbled_gds(drawn):
    _, folder = drawn
    garbled = folder / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    code, output = run(str(garbled))
    assert code != 0, output
