#!/usr/bin/env python3
#------------------------------------------------------------------------------
# model_bench.py  model fit and loop comparison at one corner
#------------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit_model  # noqa: E402
from fit_model import FitError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
RUN_TIMEOUT = 600         # s, one ngspice run
R_SERIES = 10e6           # Ohm, noise source of the Gm from .noise
INPUT_MARGIN = 0.1        # V, input range from either rail
OSDI_NAME = "buffer.osdi"

KIT_OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class BenchError(Exception):
    pass


#------------------------------------------------------------------------------
# Run folder and decks
#------------------------------------------------------------------------------

class Corner:
    """Corner settings and the files that every deck includes."""

    def __init__(self, header, netlist, folder, vdd, temp_c, name):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.vdd, self.temp_c, self.name = vdd, temp_c, name
        self.kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")

    @classmethod
    def from_environment(cls):
        needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                  "SIGNOFF_TEMP", "SIGNOFF_CORNER", "PDK_ROOT")
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise BenchError(f"environment lacks {', '.join(missing)}")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])

    def stdcells(self):
        return os.path.join(self.kit, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

    def includes(self, *extra, cells=True):
        # The header's cornerDIO section already holds the kit's diode library,
        # which the wrapper's well diodes need.
        lines = [f".include {self.header}"]
        if cells:
            lines.append(f".include {self.netlist}")
        lines.append(f".include {self.stdcells()}")
        lines += [f".include {path}" for path in extra]
        lines.append(f".param temp_c={self.temp_c:g}")
        return "\n".join(lines)

    def write_spiceinit(self):
        osdi = os.path.join(self.kit, "libs.tech", "ngspice", "osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {os.path.join(osdi, name)}" for name in KIT_OSDI]
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")


def fill(template_name, fields, output_name, folder):
    """Writes a deck of benches/model with its fields filled."""
    with open(os.path.join(DECKS, template_name)) as handle:
        text = handle.read()
    for key, value in fields.items():
        text = text.replace("{{" + key + "}}", value)
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise BenchError(f"{template_name}: fields left unfilled: {', '.join(left)}")
    path = os.path.join(folder, output_name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_deck(deck, folder):
    """Runs ngspice on a deck in the folder; returns its log text."""
    log_path = os.path.splitext(deck)[0] + ".log"
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{os.path.basename(deck)}: ngspice timed out after {RUN_TIMEOUT} s")
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    reasons = [line.strip() for line in text.splitlines()
               if line.startswith(("model_error", "no operating point"))]
    if result.returncode != 0 or reasons:
        reason = "; ".join(reasons) or f"exit status {result.returncode}"
        raise BenchError(f"{os.path.basename(deck)}: {reason} (see {log_path})")
    return text


#------------------------------------------------------------------------------
# Blocks
#------------------------------------------------------------------------------

def probe_fields(netlist_text, instance="xin"):
    """ngspice expressions for the unit input device and the mirror currents."""
    inputs, sinks = fit_model.input_probes(netlist_text)

    def vector(name, model, quantity):
        return f"@n.{instance}.{name}.n{model}[{quantity}]"

    currents = [vector(name, "sg13_lv_pmos", "ids") for name in inputs]
    sink_currents = [vector(name, "sg13_lv_nmos", "ids") for name in sinks]
    return {
        "gmb_unit": "(" + " + ".join(f"abs({vector(name, 'sg13_lv_pmos', 'gmb')})" for name in inputs)
                    + f") / {fit_model.DP_SIDE_UNITS}",
        "input_sum": " + ".join(f"abs({name})" for name in currents),
        "sink_sum": " + ".join(f"abs({name})" for name in sink_currents),
        "probe_vectors": " ".join(currents + sink_currents),
    }


def well_lines(net="inp"):
    """The macro's well diodes of one input, from buffer_loaded in the bench harness, to ground."""
    lines = []
    inside = False
    with open(os.path.join(ROOT, "benches", "include", "harness.spice")) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if words and words[0].lower() in (".subckt", ".ends"):
                inside = words[0].lower() == ".subckt" and words[1:2] == ["buffer_loaded"]
            elif inside and len(words) >= 4 and words[3].lower() == "ddnwpsub" and words[1] == net:
                lines.append(" ".join([words[0], net, "0", "ddnwpsub"] + words[4:]))
    if not lines:
        raise BenchError(f"no well diode of {net} in benches/include/harness.spice")
    return "\n".join(lines)


def miller_capacitance(corner, netlist_text):
    with open(corner.header) as handle:
        constants = fit_model.mim_constants(handle.read())
    width, length = fit_model.mim_size(netlist_text)
    return fit_model.mim_capacitance(width, length, constants, corner.temp_c), (width, length)


def nulling_resistance(corner, netlist_text):
    """The rhigh units of classab_out, simulated alone from zc to out at the corner."""
    units = [words for words in fit_model.subckt_lines(netlist_text, "classab_out")
             if len(words) >= 5 and words[4].lower() == "rhigh"]
    nets = [net.lower() for words in units for net in words[1:3]]
    if not units or "zc" not in nets or "out" not in nets:
        raise BenchError("classab_out has no rhigh units from zc to out")
    lines = [" ".join(["xrz%d" % index] + words[1:3] + ["vssa", "rhigh"] + words[5:])
             for index, words in enumerate(units)]
    deck = fill("nulling.sp", {"includes": corner.includes(cells=False), "units": "\n".join(lines)},
                "nulling.sp", corner.folder)
    figures = fit_model.parse_figures(run_deck(deck, corner.folder), ("rz_ohm",), "nulling_done", source=deck)
    if figures["rz_ohm"] <= 0:
        raise BenchError("the nulling resistor is not positive")
    return figures["rz_ohm"]


def run_blocks(corner, netlist_text):
    """Bias, output stage and first stage; the logs and tables stay in the folder.
    The bias block's line levels drive the other two, and the output stage's
    quiescent x holds the first stage's output."""
    folder = corner.folder
    harness = os.path.join(ROOT, "benches", "include", "harness.spice")
    deck = fill("bias.sp", {"includes": corner.includes(harness)}, "bias.sp", folder)
    bias = fit_model.parse_figures(run_deck(deck, folder), fit_model.BIAS_FIGURES, "bias_done", source=deck)
    lines = {line: f"{bias[line + '_v']:.6f}" for line in fit_model.BIAS_LINES}

    deck = fill("output_stage.sp", dict(lines, includes=corner.includes(), x_top=f"{corner.vdd:g}"),
                "output_stage.sp", folder)
    output = fit_model.parse_figures(run_deck(deck, folder), fit_model.OUTPUT_STAGE_FIGURES,
                                     "output_stage_done", source=deck)

    x_hold = output["x_q_v"]
    deck = fill("first_stage.sp", dict(
        lines,
        includes=corner.includes(),
        x_hold=f"{x_hold:.6f}",
        x_low=f"{x_hold - 0.005:.6f}",
        x_high=f"{x_hold + 0.005:.6f}",
        in_low=f"{INPUT_MARGIN:g}",
        in_high=f"{corner.vdd - INPUT_MARGIN:g}",
        in_mid_low=f"{corner.vdd / 2 - 0.001:.6f}",
        in_mid_high=f"{corner.vdd / 2 + 0.001:.6f}",
        r_series=f"{R_SERIES:g}",
        wells=well_lines(),
        **probe_fields(netlist_text),
    ), "first_stage.sp", folder)
    run_deck(deck, folder)


#------------------------------------------------------------------------------
# Loops
#------------------------------------------------------------------------------

def transistor_loop(corner, netlist_text):
    """benches/ac.sp on the whole extracted macro, with the header and standard cells.
    The netlist holds the macro, so the deck's own schematic of buffer_core is left out."""
    if not re.search(r"^\.subckt\s+buffer_core\s", netlist_text, re.IGNORECASE | re.MULTILINE):
        raise BenchError("the netlist holds no extracted buffer_core")
    with open(os.path.join(ROOT, "benches", "ac.sp")) as handle:
        lines = [line for line in handle.read().splitlines() if "spice/buffer_core.spice" not in line]
    deck = "\n".join(["* model transistor loop: benches/ac.sp at this corner", corner.includes()]
                     + lines[1:]).replace("$ROOT", ROOT)
    path = os.path.join(corner.folder, "loop_transistors.sp")
    with open(path, "w") as handle:
        handle.write(deck + "\n")
    return fit_model.parse_figures(run_deck(path, corner.folder),
                                   ("gain_db", "gbw_khz", "pm_deg", "idd_na"), source=path)


def compile_model(folder):
    target = os.path.join(folder, OSDI_NAME)
    try:
        result = subprocess.run(["openvaf", os.path.join(ROOT, "model", "buffer.va"), "-o", target],
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except FileNotFoundError:
        raise BenchError("openvaf is not installed")
    if result.returncode != 0 or not os.path.isfile(target):
        raise BenchError(f"openvaf failed: {result.stdout.strip()} {result.stderr.strip()}")
    return target


def model_loop(corner, osdi, card):
    harness = os.path.join(ROOT, "benches", "include", "harness.spice")
    deck = fill("loop_model.sp", {
        "includes": corner.includes(harness, card, cells=False),
        "osdi": osdi,
        "in_low": f"{INPUT_MARGIN:g}",
        "in_high": f"{corner.vdd - INPUT_MARGIN:g}",
        "level_10": f"{INPUT_MARGIN + 0.1 * (corner.vdd - 2 * INPUT_MARGIN):g}",
        "level_90": f"{INPUT_MARGIN + 0.9 * (corner.vdd - 2 * INPUT_MARGIN):g}",
    }, "loop_model.sp", corner.folder)
    return fit_model.parse_figures(run_deck(deck, corner.folder),
                                   ("model_idd_na", "model_gain_db", "model_gbw_khz", "model_pm_deg",
                                    "model_slew_rise_v_per_ms", "model_slew_fall_v_per_ms"),
                                   "loop_model_done", source=deck)


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def fit_in(corner, netlist_text):
    """Block runs, fit and model card in the corner's folder."""
    cc, size = miller_capacitance(corner, netlist_text)
    rz = nulling_resistance(corner, netlist_text)
    print(f"rz_mohm = {rz / 1e6:.4f}")
    run_blocks(corner, netlist_text)
    with open(os.path.join(corner.folder, "fit_inputs.json"), "w") as handle:
        json.dump({"cc": cc, "rz": rz, "vdd": corner.vdd, "temp_c": corner.temp_c, "r_series": R_SERIES,
                   "cc_w_um": size[0], "cc_l_um": size[1], "corner": corner.name}, handle, indent=2)
    blocks = fit_model.read_blocks(corner.folder)

    # Gm three ways, printed before the fit, which refuses a spread over
    # fit_model.GM_SPREAD_MAX
    gm = fit_model.gm_three_ways(blocks["first_stage"], blocks["first_stage_gm"],
                                 blocks["first_stage_noise"], R_SERIES, corner.temp_c)
    print(f"gm_expr_ns = {1e9 * gm['gm_expr']:.4f}")
    print(f"gm_ac_ns = {1e9 * gm['gm_ac']:.4f}")
    print(f"gm_noise_ns = {1e9 * gm['gm_noise']:.4f}")
    print(f"gm_spread_pct = {100 * gm['gm_spread']:.3f}")
    print(f"kmir_ss = {gm['kmir']:.4f}")
    print(f"kmir_dc = {gm['kmir_dc']:.4f}")

    params, _ = fit_model.fit_model(blocks, cc, rz, corner.vdd, corner.temp_c, R_SERIES)
    card = os.path.join(corner.folder, "buffer_model.spice")
    with open(card, "w") as handle:
        handle.write(fit_model.model_card(params))
    with open(os.path.join(corner.folder, "model_params.json"), "w") as handle:
        json.dump({"params": params, "gm": gm, "corner": corner.name}, handle, indent=2)
    return params, card


def main():
    try:
        corner = Corner.from_environment()
        os.makedirs(corner.folder, exist_ok=True)
        os.chdir(corner.folder)
        corner.write_spiceinit()
        with open(corner.netlist) as handle:
            netlist_text = handle.read()

        params, card = fit_in(corner, netlist_text)
        for name in fit_model.MODEL_PARAMETERS:
            print(f"{name} = {params[name]:.6e}")

        osdi = compile_model(corner.folder)
        transistors = transistor_loop(corner, netlist_text)
        model = model_loop(corner, osdi, card)
    except (BenchError, FitError, OSError) as error:
        print(f"model bench failed: {error}")
        return 1

    error_pct = 100 * abs(model["model_gbw_khz"] - transistors["gbw_khz"]) / transistors["gbw_khz"]
    slew = 0.5 * (model["model_slew_rise_v_per_ms"] + model["model_slew_fall_v_per_ms"])
    figures = {
        "gbw_err_pct": error_pct,
        "model_gain_db": model["model_gain_db"],
        "model_gbw_khz": model["model_gbw_khz"],
        "model_pm_deg": model["model_pm_deg"],
        "model_slew_v_per_ms": slew,
        "model_idd_na": model["model_idd_na"],
        "transistor_gain_db": transistors["gain_db"],
        "transistor_gbw_khz": transistors["gbw_khz"],
        "transistor_pm_deg": transistors["pm_deg"],
        "transistor_idd_na": transistors["idd_na"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench failed: {name} is not finite")
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
