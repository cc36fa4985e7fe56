#!/usr/bin/env python3
#------------------------------------------------------------------------------
# datasheet_table.py  electrical characteristics table from values.csv
#------------------------------------------------------------------------------
"""Usage: datasheet_table.py RUN_DIR RUN_NAME > doc/datasheet_table.rst

Reads the rows of signoff/buffer.toml and the figures of one sign-off run, and
writes the table of electrical characteristics that doc/datasheet.rst includes.
A row that the run left without a figure, because one of its corners failed, takes
the corners that did print from their logs, and names the corner that did not.
"""

import csv
import os
import re
import statistics
import sys
import tomllib

CONFIG = "signoff/buffer.toml"

# ---- Parameter names and sources ----

TRANSISTORS = "transistors, whole macro extracted"
ROWS = {
    "power_nw":                 ("Analog-supply power, enabled and settled", TRANSISTORS),
    "power_mismatch_nw":        ("Analog-supply power, 30 mismatch samples", TRANSISTORS),
    "gain_db":                  ("DC loop gain", TRANSISTORS),
    "gbw_khz":                  ("Unity-gain frequency", TRANSISTORS),
    "pm_deg":                   ("Phase margin", TRANSISTORS),
    "pm_mismatch_deg":          ("Phase margin, 30 mismatch samples", TRANSISTORS),
    "offset_sigma_mv":          ("Input offset, sigma of 30 samples", TRANSISTORS),
    "wake_settle_us":           ("Settling from enable, worst input level", TRANSISTORS),
    "wake_settle_low_input_us": ("Settling from enable, input at 0.1 V", TRANSISTORS),
    "wake_ready_us":            ("Ready from enable", TRANSISTORS),
    "ready_after_settle_us":    ("Ready minus settling", TRANSISTORS),
    "startup_margin_us":        ("Bias lines settled before init falls", TRANSISTORS),
    "pd_current_na":            ("Power-down current", TRANSISTORS),
    "track_err_mv":             ("Tracking error, 100 Hz, 50 mV", TRANSISTORS),
    "follow_err_mv":            ("Following error, 10 Hz, rail to rail", TRANSISTORS),
    "gain_cm_min_db":           ("Least gain over the input range", TRANSISTORS),
    "noise_100hz_uv":           ("Input noise density at 100 Hz, input at mid-rail", TRANSISTORS),
    "model_gbw_err_pct":        ("Model GBW against the transistors", "model and transistors"),
    "model_gbw_khz":            ("Model unity-gain frequency", "model"),
    "noise_corners_uv":         ("Input noise density at 100 Hz, input at mid-rail, every corner", TRANSISTORS),
    "iref_sink_err_pct":        ("Current of the benches' reference sink against iref", TRANSISTORS),
    "seq_failures":             ("Sequencer bench failures", "logic (Icarus)"),
    "seq_checks":               ("Sequencer bench checks", "logic (Icarus)"),
    "flow_setup_slack_ns":      ("Sequencer setup slack, slow and fast", "routed layout"),
    "flow_hold_slack_ns":       ("Sequencer hold slack, slow and fast", "routed layout"),
    "flow_violations":          ("Sequencer routing violations", "routed layout"),
}


def load_rows():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    for include in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        with open(include, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    rows += config.get("spec", [])
    return rows


def load_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def corners():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(config["include"], "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def figures_from_logs(run, row):
    """Figures of a voided row, read from the log of each corner's run."""
    bench, name = row["figure"].split(".")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    figures, missing = [], []
    for corner in row.get("corners", corners()):
        log = os.path.join(run, "spec", bench, corner, "run.log")
        text = ""
        if os.path.isfile(log):
            with open(log) as handle:
                text = handle.read()
        values = [float(match.group(1)) for match in map(pattern.match, text.splitlines()) if match]

        # a run that ngspice voided has no figure, whatever it printed
        if len(values) != 1 or "Error" in text:
            missing.append(corner)
        else:
            figures.append((corner, values[0]))
    return figures, missing


def number(value):
    value += 0.0
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']} {unit}")
    if "max" in row:
        parts.append(f"at most {row['max']} {unit}")
    text = ", ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def table_row(row, figures, missing=()):
    name = row["name"]
    label, source = ROWS.get(name, (row.get("about", name), TRANSISTORS))
    bench = row["figure"].split(".")[0]
    if missing:
        bench += f" (no figure at {', '.join(missing)})"
    if not figures:
        return [label, limit_text(row), "no figure", "", "", source, bench]
    values = [value for _, value in figures]
    typical = [value for where, value in figures if where == "tt"]
    if typical:
        typical_text = number(typical[0])
    elif all(where.startswith("tt sample") for where, _ in figures):
        typical_text = f"{number(statistics.mean(values))} (mean)"
    else:
        typical_text = ""
    least, greatest = min(values), max(values)
    least_where = next(where for where, value in figures if value == least)
    greatest_where = next(where for where, value in figures if value == greatest)
    if "min" in row and least < row["min"]:
        least_where += ", missed"
    if "max" in row and greatest > row["max"]:
        greatest_where += ", missed"
    if len(values) == 1:
        only = typical_text if typical_text and "missed" not in least_where + greatest_where \
            else f"{number(least)} ({least_where})"
        return [label, limit_text(row), "", only, "", source, bench]
    return [label, limit_text(row), f"{number(least)} ({least_where})", typical_text,
            f"{number(greatest)} ({greatest_where})", source, bench]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run = argv[1]
    values = load_values(os.path.join(run, "spec", "values.csv"))
    print(f".. Generated by scripts/datasheet_table.py from the values.csv of {argv[2]}; do not edit.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print("   :widths: 30 16 14 10 14 14 8")
    print()
    header = ["Parameter", "Limit", "Least", "Typical", "Greatest", "Source", "Bench"]
    lines = [header]
    for row in load_rows():
        if row["name"] in values:
            lines.append(table_row(row, values[row["name"]]))
        else:
            lines.append(table_row(row, *figures_from_logs(run, row)))
    for row in lines:
        print("   * - " + row[0])
        for cell in row[1:]:
            print("     - " + cell if cell else "     -")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
