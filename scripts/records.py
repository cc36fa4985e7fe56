#!/usr/bin/env python3
#------------------------------------------------------------------------------
# records.py  long runs of the fitted model at tt
#------------------------------------------------------------------------------

import argparse
import cmath
import datetime
import json
import math
import os
import shutil
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit_model  # noqa: E402
import model_bench  # noqa: E402
from fit_model import FitError  # noqa: E402
from model_bench import BenchError, ROOT  # noqa: E402

CORNER = "tt"
CELLS = ("level_down", "bias_mirror", "bd_input", "fc_load", "classab_out")
ECG_CASE = os.path.join(ROOT, "tests", "cases", "ecg_1p2hz.pwl")
DOC = os.path.join(ROOT, "doc", "records.rst")

DC_STEP = 0.002           # V
SINE_FREQUENCY = 10.0     # Hz
SINE_AMPLITUDE = 0.2      # V
SINE_PERIODS = 5          # the first is left out
SINE_STEP = 10e-6         # s
HARMONICS = 9
ECG_STEP = 0.5e-3         # s


class RecordError(Exception):
    pass


#------------------------------------------------------------------------------
# Model at tt
#------------------------------------------------------------------------------

def corner_settings():
    with open(os.path.join(ROOT, "signoff", "buffer.limits.toml"), "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if CORNER not in corners:
        raise RecordError(f"the limits define no corner {CORNER}")
    return corners[CORNER]


def write_header(path, corner):
    """A header like the sign-off's, with the kit's corner libraries by full path."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    process = corner["process"]
    passive = {None: "typ", "wcs": "wcs", "bcs": "bcs"}
    params = corner["params"]
    lines = [
        f"* {corner['name']}, written by scripts/records.py",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive[corner.get('res')]}",
        f".lib {models}/cornerCAP.lib cap_{passive[corner.get('cap')]}",
        f".lib {models}/cornerHBT.lib hbt_{passive[corner.get('hbt')]}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        ".option method=gear reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vddd={params['vddd']}",
        f".param iref={params['iref']}",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def fit_afresh(folder):
    """Block runs and fit at tt on the schematics of the five cells."""
    corner = corner_settings()
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    write_header(header, corner)
    text = ""
    for cell in CELLS:
        with open(os.path.join(ROOT, "spice", cell + ".spice")) as handle:
            text += handle.read() + "\n"
    with open(netlist, "w") as handle:
        handle.write(text)
    setup = model_bench.Corner(header, netlist, folder, corner["vdd"], corner["temp"], CORNER)
    setup.write_spiceinit()
    _, card = model_bench.fit_in(setup, text)
    return header, card


def from_run(run, folder):
    """The header and model card of a tt run folder of the model bench."""
    with open(os.path.join(run, "model_params.json")) as handle:
        corner = json.load(handle).get("corner")
    if corner != CORNER:
        raise RecordError(f"{run} is a run at {corner}, not at {CORNER}")
    for name in ("header.spice", "buffer_model.spice", "model_params.json"):
        shutil.copy(os.path.join(run, name), os.path.join(folder, name))
    model_bench.Corner(os.path.join(folder, "header.spice"), None, folder, 0.0, 0.0, CORNER).write_spiceinit()
    return os.path.join(folder, "header.spice"), os.path.join(folder, "buffer_model.spice")


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def run_follower(name, folder, header, card, osdi, source, analysis, outputs):
    """One follower deck; returns the table that its outputs wrote."""
    source_file = os.path.join(folder, f"{name}_source.spice")
    with open(source_file, "w") as handle:
        handle.write(source + "\n")
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                            "sg13g2_stdcell.spice")
    harness = os.path.join(ROOT, "benches", "include", "harness.spice")
    includes = "\n".join(f".include {path}" for path in (header, stdcells, harness, card, source_file))
    deck = model_bench.fill("records_follower.sp", {
        "includes": includes, "osdi": osdi, "analysis": analysis,
        "outputs": "\n".join(outputs + [f"wrdata {name}.txt vin vout"]),
    }, f"{name}.sp", folder)
    fit_model.parse_figures(model_bench.run_deck(deck, folder), (), "records_done", source=deck)
    with open(os.path.join(folder, f"{name}.txt")) as handle:
        return fit_model.parse_table(handle.read(), ("vin", "vout"), os.path.join(folder, f"{name}.txt"))


def read_case(path):
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("*"):
                continue
            try:
                time, value = (float(field) for field in line.split())
            except ValueError:
                raise RecordError(f"{path}: line {number} is not a time and a value")
            points.append((time, value))
    if len(points) < 2:
        raise RecordError(f"{path}: no waveform")
    return points


def ecg_record(folder, header, card, osdi):
    points = read_case(ECG_CASE)
    duration = points[-1][0]
    source = "vin in_src 0 pwl(\n" + "\n".join(f"+ {time:.6g} {value:.7f}" for time, value in points) + ")"
    table = run_follower("ecg", folder, header, card, osdi, source,
                         f"tran {ECG_STEP:g} {duration:g} 0 {ECG_STEP:g}",
                         ["linearize", "let vin = v(in_src)", "let vout = v(out)"])
    error = [out - source for source, out in zip(table["vin"], table["vout"])]
    mean = sum(error) / len(error)
    centred = [value - mean for value in error]
    return {
        "duration_s": duration,
        "points": len(error),
        "input_span_mv": 1e3 * (max(table["vin"]) - min(table["vin"])),
        "error_rms_uv": 1e6 * math.sqrt(sum(value ** 2 for value in error) / len(error)),
        "error_peak_uv": 1e6 * max(abs(value) for value in error),
        "error_mean_uv": 1e6 * mean,
        "error_rms_centred_uv": 1e6 * math.sqrt(sum(value ** 2 for value in centred) / len(centred)),
        "error_peak_centred_uv": 1e6 * max(abs(value) for value in centred),
    }


def line_fit(xs, ys):
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    return slope, mean_y - slope * mean_x


def dc_record(folder, header, card, osdi, vdd):
    low, high = model_bench.INPUT_MARGIN, vdd - model_bench.INPUT_MARGIN
    table = run_follower("dc", folder, header, card, osdi, f"vin in_src 0 dc {vdd / 2:g}",
                         f"dc vin {low:g} {high:g} {DC_STEP:g}",
                         ["let vin = v(in_src)", "let vout = v(out)"])
    slope, intercept = line_fit(table["vin"], table["vout"])
    deviation = [out - (slope * source + intercept) for source, out in zip(table["vin"], table["vout"])]
    middle = min(range(len(table["vin"])), key=lambda i: abs(table["vin"][i] - vdd / 2))
    return {
        "low_v": low, "high_v": high, "points": len(deviation),
        "gain_error_ppm": 1e6 * (slope - 1),
        "offset_mid_uv": 1e6 * (table["vout"][middle] - table["vin"][middle]),
        "deviation_peak_uv": 1e6 * max(abs(value) for value in deviation),
        "deviation_rms_uv": 1e6 * math.sqrt(sum(value ** 2 for value in deviation) / len(deviation)),
    }


def sine_record(folder, header, card, osdi, vdd):
    period = 1 / SINE_FREQUENCY
    stop = SINE_PERIODS * period
    source = f"vin in_src 0 dc {vdd / 2:g} sin({vdd / 2:g} {SINE_AMPLITUDE:g} {SINE_FREQUENCY:g})"
    table = run_follower("sine", folder, header, card, osdi, source,
                         f"tran {SINE_STEP:g} {stop:g} 0 {SINE_STEP:g}",
                         ["linearize", "let vin = v(in_src)", "let vout = v(out)"])

    # whole periods after the first
    samples = [(time, out) for time, out in zip(table["scale"], table["vout"]) if time >= period - 1e-12]
    count = int(round((SINE_PERIODS - 1) * period / SINE_STEP))
    if len(samples) < count:
        raise RecordError(f"sine: {len(samples)} samples, {count} needed")
    samples = samples[:count]
    amplitudes = []
    for harmonic in range(1, HARMONICS + 1):
        total = sum(out * cmath.exp(-2j * math.pi * harmonic * SINE_FREQUENCY * time) for time, out in samples)
        amplitudes.append(2 * abs(total) / count)
    distortion = math.sqrt(sum(value ** 2 for value in amplitudes[1:])) / amplitudes[0]
    return {
        "frequency_hz": SINE_FREQUENCY, "amplitude_v": SINE_AMPLITUDE,
        "fundamental_v": amplitudes[0],
        "harmonics_uv": [1e6 * value for value in amplitudes[1:]],
        "thd_pct": 100 * distortion,
        "thd_db": 20 * math.log10(distortion) if distortion > 0 else float("-inf"),
    }


#------------------------------------------------------------------------------
# Document
#------------------------------------------------------------------------------

def table_lines(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def write_doc(path, commands, source, params, results, failures):
    title = "Long records of the buffer model"
    lines = [".. Generated by scripts/records.py (make records); do not edit.", "", title, "=" * len(title), ""]
    lines += [
        "The records run the Verilog-A model of the buffer, fitted from block runs at the typical",
        "corner (0.6 V, 27 C), as a unity-gain follower in the surroundings of the loop bench: the",
        "bench reference sink and enable drive, 100 kOhm of source impedance and a 5 pF load. They",
        "are too long for the continuous integration and are made on demand.",
        "",
        f"The parameters come from {source}.",
        "",
    ]

    lines += ["1 Model parameters", "------------------", "",
              "The table below lists the fitted parameters that the records use.", ""]
    rows = [(name, f"{params[name]:.4e}") for name in fit_model.MODEL_PARAMETERS] if params else []
    lines += table_lines(("Parameter", "Value (SI)"), rows) if rows else ["No parameters were fitted."]
    lines.append("")

    lines += ["2 Results", "---------", ""]
    ecg = results.get("ecg")
    lines += ["2.1 ECG input", "~~~~~~~~~~~~~", ""]
    if ecg:
        lines += [
            f"The input is {ecg['duration_s']:g} s of an ECG-like waveform (PQRST at 1.2 Hz around mid-rail,",
            f"{ecg['input_span_mv']:.2f} mV from its lowest to its highest point, with baseline wander).",
            "The follower error is the output less the source voltage. The table below gives it as",
            "simulated and with its mean taken out. The mean is the fitted input offset, which the",
            "model takes from the first stage's current at the output stage's quiescent x.",
            "",
        ]
        lines += table_lines(("Figure", "Value"), [
            ("Error, RMS", f"{ecg['error_rms_uv']:.4g} uV"),
            ("Error, peak", f"{ecg['error_peak_uv']:.4g} uV"),
            ("Error, mean", f"{ecg['error_mean_uv']:.4g} uV"),
            ("Error less its mean, RMS", f"{ecg['error_rms_centred_uv']:.3g} uV"),
            ("Error less its mean, peak", f"{ecg['error_peak_centred_uv']:.3g} uV"),
        ])
    else:
        lines.append("No result: the run failed (see section 4).")
    lines.append("")

    dc = results.get("dc")
    lines += ["2.2 DC linearity", "~~~~~~~~~~~~~~~~", ""]
    if dc:
        lines += [
            f"The input is swept from {dc['low_v']:g} V to {dc['high_v']:g} V in {1e3 * DC_STEP:g} mV steps, and a",
            "straight line is fitted to the output by least squares. The table below gives the",
            "deviation from that line, its slope less one and the offset at mid-rail.",
            "",
        ]
        lines += table_lines(("Figure", "Value"), [
            ("Deviation from the line, peak", f"{dc['deviation_peak_uv']:.3g} uV"),
            ("Deviation from the line, RMS", f"{dc['deviation_rms_uv']:.3g} uV"),
            ("Gain error", f"{dc['gain_error_ppm']:.4g} ppm"),
            ("Offset at mid-rail", f"{dc['offset_mid_uv']:.4g} uV"),
        ])
    else:
        lines.append("No result: the run failed (see section 4).")
    lines.append("")

    sine = results.get("sine")
    lines += ["2.3 Distortion of a slow sine", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    if sine:
        lines += [
            f"The input is a {sine['frequency_hz']:g} Hz sine of {sine['amplitude_v']:g} V amplitude around"
            " mid-rail.",
            f"The first period is left out, and the harmonics up to the {HARMONICS}th are read from the",
            f"next {SINE_PERIODS - 1} periods. The table below gives the total harmonic distortion.",
            "",
        ]
        lines += table_lines(("Figure", "Value"), [
            ("Fundamental at the output", f"{sine['fundamental_v']:.6f} V"),
            ("Largest harmonic", f"{max(sine['harmonics_uv']):.3g} uV"),
            ("THD", f"{sine['thd_pct']:.3g} % ({sine['thd_db']:.1f} dB)"),
        ])
        lines += [
            "",
            "The model is linear apart from its slew and output limits, so the deviation of",
            "section 2.2 and this distortion show the numerical floor of the simulation, not the",
            "distortion of the transistors.",
        ]
    else:
        lines.append("No result: the run failed (see section 4).")
    lines.append("")

    lines += ["3 Commands", "----------", "",
              "The records were made with the commands below, from the project's root.", "", "::", ""]
    lines += [f"    {command}" for command in commands]
    lines.append("")

    lines += ["4 Failures", "----------", ""]
    if failures:
        lines += ["The runs below failed, and their figures are missing above.", ""]
        lines += table_lines(("Run", "Reason"), failures)
    else:
        lines.append("No run failed.")
    lines.append("")

    with open(path, "w") as handle:
        handle.write("\n".join(lines))


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="long records of the fitted model at tt")
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--run", help="tt run folder of the model bench (spec/model/tt under --out of signoff sim)")
    choice.add_argument("--fit", action="store_true", help="fit afresh at tt on the schematics")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "records", "runs"), help="run folder")
    parser.add_argument("--doc", default=DOC, help="document to write")
    args = parser.parse_args(argv)

    if "PDK_ROOT" not in os.environ:
        print("records: PDK_ROOT is not set", file=sys.stderr)
        return 2
    folder = os.path.abspath(args.out)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)

    commands = ["python3 scripts/make_ecg_case.py"]
    if args.run:
        run = os.path.relpath(os.path.abspath(args.run), ROOT)
        bench_out = run[:-len("/spec/model/tt")] if run.endswith("/spec/model/tt") else "OUT"
        commands.insert(0, f"signoff sim signoff/buffer.toml model --corner tt --samples 0 --out {bench_out}")
        commands.append(f"python3 scripts/records.py --run {run}")
        source = "a run of the model bench at tt, with the input core extracted"
    else:
        commands.append("python3 scripts/records.py --fit")
        source = "block runs at tt made by the records themselves, on the schematics of the five cells"

    params, results, failures = None, {}, []
    try:
        header, card = from_run(os.path.abspath(args.run), folder) if args.run else fit_afresh(folder)
        with open(os.path.join(folder, "model_params.json")) as handle:
            params = json.load(handle)["params"]
        osdi = model_bench.compile_model(folder)
    except (RecordError, BenchError, FitError, OSError, KeyError, ValueError) as error:
        failures.append(("fit and compile", str(error)))
        osdi = None

    vdd = corner_settings()["vdd"]
    if osdi:
        for name, record in (("ecg", lambda: ecg_record(folder, header, card, osdi)),
                             ("dc", lambda: dc_record(folder, header, card, osdi, vdd)),
                             ("sine", lambda: sine_record(folder, header, card, osdi, vdd))):
            try:
                results[name] = record()
            except (RecordError, BenchError, FitError, OSError) as error:
                failures.append((name, str(error)))

    with open(os.path.join(folder, "records.json"), "w") as handle:
        json.dump({"made": datetime.date.today().isoformat(), "results": results,
                   "failures": failures}, handle, indent=2)
    write_doc(args.doc, commands, source, params, results, failures)

    for name, values in results.items():
        for key, value in values.items():
            if isinstance(value, float):
                print(f"{name}_{key} = {value:.6g}")
    for name, reason in failures:
        print(f"records: {name} failed: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
