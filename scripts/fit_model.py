#!/usr/bin/env python3
#------------------------------------------------------------------------------
# fit_model.py  buffer model parameters from block runs
#------------------------------------------------------------------------------

import argparse
import cmath
import json
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23

# The three first-stage Gm figures must agree within 5 % (largest over least,
# less one). The expression (3 kmir + 2) gmb is the current into ideal summing
# nodes. At ff_hot the recycling sinks sit near 4 UT and take about 4 % of the
# signal current from the cascodes, so the expression reads that much high.
GM_SPREAD_MAX = 0.05

# The noise Gm is read far below the pole of the series resistor with the
# input capacitance.
NOISE_FREQUENCY = 10.0

FIRST_STAGE_FIGURES = (
    "i_stage_na", "i_x0_na", "gmb_unit_ns", "i_input_na", "i_sink_na", "kmir_ss",
    "rout_gohm", "x_free_min_v", "x_free_max_v", "i_step_pos_na", "i_step_neg_na",
)
OUTPUT_STAGE_FIGURES = ("x_q_v", "out_q_v", "iq_out_na")
BIAS_LINES = ("vbp", "vbg", "vbnc", "vbpc", "vqp", "vqn", "vqr", "vqg")
BIAS_FIGURES = ("i_bias_na", "i_shift_na", "i_pin_na", "v_pin_drop") + tuple(
    line + "_v" for line in BIAS_LINES)

# fitted parameters of model/buffer.va, in its order
MODEL_PARAMETERS = (
    "gm1", "r1", "slew_rate", "fp1", "vos", "cin", "cc", "rz", "c1", "vx0", "gmn", "gmp",
    "fq", "r2", "vo_hi_drop", "vo_lo_drop", "iq", "iref_nom", "vref",
)

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(.*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class FitError(Exception):
    pass


#------------------------------------------------------------------------------
# Logs and tables
#------------------------------------------------------------------------------

def parse_figures(text, required, marker=None, source="log"):
    """Figures of a log; the run's end marker, if named, and every required name must be there."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line.strip())
        if not found:
            continue
        name, value = found.group(1), found.group(2).strip()
        try:
            figures[name] = float(value.split()[0])
        except (IndexError, ValueError):
            raise FitError(f"{source}: figure {name} is not a number: {value!r}")
        if not math.isfinite(figures[name]):
            raise FitError(f"{source}: figure {name} is {value}")
    if marker and figures.get(marker) != 1.0:
        raise FitError(f"{source}: the run did not finish ({marker} missing)")
    missing = [name for name in required if name not in figures]
    if missing:
        raise FitError(f"{source}: missing figures {', '.join(missing)}")
    return figures


def parse_table(text, columns, source="table"):
    """Columns of a wrdata table written with wr_vecnames and wr_singlescale."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise FitError(f"{source}: no data")
    names = rows[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise FitError(f"{source}: missing columns {', '.join(missing)}")
    table = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise FitError(f"{source}: line {number} has {len(row)} fields, not {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise FitError(f"{source}: line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{source}: line {number} holds nan or inf")
        for name, value in zip(names, values):
            table[name].append(value)
    table["scale"] = table[names[0]]
    if any(later <= earlier for earlier, later in zip(table["scale"], table["scale"][1:])):
        raise FitError(f"{source}: {names[0]} does not rise")
    return table


#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------

def parse_number(text):
    """A SPICE number with its scale suffix (38.7u, 10meg)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not found:
        raise FitError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def subckt_lines(text, name):
    """Instance lines of one subcircuit as word lists, continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(words)
    raise FitError(f"no subcircuit {name} in the netlist")


def instance_parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def mim_size(netlist, cell="classab_out", nets=("x", "zc")):
    """Drawn w and l of the cap_cmim between two nets, in um, schematic or extracted alike."""
    capacitors = ("cap_cmim", "cap_rfcmim", "cparasitic")
    for words in subckt_lines(netlist, cell):
        if len(words) < 4 or {net.lower() for net in words[1:3]} != set(nets):
            continue
        if words[3].lower() not in capacitors and not words[0].lower().startswith("c"):
            continue
        if words[3].lower() != "cap_cmim":
            raise FitError(f"{cell}: the capacitor from {nets[0]} to {nets[1]} is not a cap_cmim")
        parameters = instance_parameters(words[4:])
        if "w" not in parameters or "l" not in parameters:
            raise FitError(f"{cell}: the cap_cmim from {nets[0]} to {nets[1]} has no w or l")
        return parse_number(parameters["w"]) * 1e6, parse_number(parameters["l"]) * 1e6
    raise FitError(f"{cell}: no capacitor from {nets[0]} to {nets[1]}")


# MP1 and MP3 feed the dp diode, one and two units of the stage's 1:2:2 split
DP_SIDE_UNITS = 3


def input_probes(netlist, cell="bd_input"):
    """bd_input devices found by their nets, schematic or extracted alike.

    Returns every input device that feeds the dp diode (drain dp, gate vbg, source
    cs, well inp), which together hold DP_SIDE_UNITS units however their fingers
    are drawn, and every device of the recycling sink from sn, whose gate is dp.
    """
    inputs, sinks = [], []
    for words in subckt_lines(netlist, cell):
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        name = words[0].lower()
        drain, gate, source, bulk = (net.lower() for net in words[1:5])
        model = words[5].lower()
        if model == "sg13_lv_pmos" and gate == "vbg" and bulk == "inp" and {drain, source} == {"dp", "cs"}:
            inputs.append(name)
        if model == "sg13_lv_nmos" and gate == "dp" and "sn" in (drain, source):
            sinks.append(name)
    if not inputs or not sinks:
        raise FitError(f"{cell}: the input devices or the recycling sink were not found by their nets")
    return inputs, sinks


#------------------------------------------------------------------------------
# MIM capacitance from the kit
#------------------------------------------------------------------------------

def evaluate(expression, names):
    """Arithmetic of a kit parameter value: numbers, names, + - * / and parentheses."""
    tokens = re.findall(r"\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?|[A-Za-z_]\w*|[-+*/()]",
                        expression)
    if "".join(tokens) != re.sub(r"\s+", "", expression):
        raise FitError(f"cannot read the kit expression {expression!r}")
    text = []
    for token in tokens:
        if re.match(r"[A-Za-z_]", token):
            if token.lower() not in names:
                raise FitError(f"unknown name {token} in {expression!r}")
            text.append(repr(names[token.lower()]))
        else:
            text.append(token)
    try:
        return float(eval("".join(text), {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError):
        raise FitError(f"cannot evaluate the kit expression {expression!r}")


def library_section(text, section):
    """.param values of one .lib section."""
    names, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
        elif keyword == ".endl" and inside:
            return names
        elif inside and keyword == ".param":
            assignments = line.split(None, 1)[1]
            for name, value in re.findall(r"(\w+)\s*=\s*(.+?)(?=\s+\w+\s*=|$)", assignments):
                names[name.lower()] = evaluate(value, names)
    raise FitError(f"no .lib section {section} in the kit's capacitor corners")


def mim_constants(header, read=None):
    """cmim_core's area and edge capacitance and temperature coefficients, from
    the kit's capacitor files that the deck header names."""
    read = read or (lambda path: open(path).read())
    for line in header.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and os.path.basename(words[1]) == "cornerCAP.lib":
            corner_file, section = words[1], words[2]
            break
    else:
        raise FitError("the header names no cornerCAP.lib section")
    names = library_section(read(corner_file), section)
    models = read(os.path.join(os.path.dirname(corner_file), "capacitors_mod.lib"))
    found = re.search(r"^\.model\s+cmim_core\s+c\s*\((.*?)\)", models, re.I | re.M)
    if not found:
        raise FitError("no cmim_core model in the kit's capacitor models")
    fields = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([^\s)]+)", found.group(1))}
    if "cj" not in fields or "cjsw" not in fields:
        raise FitError("cmim_core has no CJ or CJSW")
    return {
        "carea": evaluate(fields["cj"], names),
        "cperi": evaluate(fields["cjsw"], names),
        "tc1": evaluate(fields.get("tc1", "0"), names),
        "tc2": evaluate(fields.get("tc2", "0"), names),
        "tnom": evaluate(fields.get("tnom", "27"), names),
    }


def mim_capacitance(width_um, length_um, constants, temp_c):
    """CJ W L + CJSW 2 (W + L), with the kit's temperature coefficients."""
    if width_um <= 0 or length_um <= 0:
        raise FitError("a MIM capacitor must have a positive size")
    plate = constants["carea"] * width_um * length_um + constants["cperi"] * 2 * (width_um + length_um)
    delta = temp_c - constants["tnom"]
    return plate * (1 + constants["tc1"] * delta + constants["tc2"] * delta ** 2)


#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

def interpolate_complex(table, real_name, imag_name, frequency):
    """Complex table value at a frequency, linear in log frequency."""
    scale = table["scale"]
    if not scale[0] <= frequency <= scale[-1]:
        raise FitError(f"{frequency:.4g} Hz is outside the table ({scale[0]:.4g} to {scale[-1]:.4g} Hz)")
    for index in range(len(scale) - 1):
        low, high = scale[index], scale[index + 1]
        if low <= frequency <= high:
            weight = math.log(frequency / low) / math.log(high / low)
            real = table[real_name][index] + weight * (table[real_name][index + 1] - table[real_name][index])
            imag = table[imag_name][index] + weight * (table[imag_name][index + 1] - table[imag_name][index])
            return complex(real, imag)
    raise FitError(f"{frequency:.4g} Hz not found in the table")


def interpolate(xs, ys, x):
    if not min(xs) <= x <= max(xs):
        raise FitError(f"{x:.4g} is outside the swept range")
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise FitError(f"{x:.4g} not found in the sweep")


def value_at(table, name, frequency):
    """Table value at a row within 10 % of a frequency."""
    scale = table["scale"]
    index = min(range(len(scale)), key=lambda i: abs(math.log(scale[i] / frequency)))
    if abs(math.log(scale[index] / frequency)) > math.log(1.1):
        raise FitError(f"the table has no row near {frequency:g} Hz")
    return table[name][index]


def spread(values):
    low, high = min(values), max(values)
    if low <= 0:
        raise FitError("a Gm figure is not positive")
    return high / low - 1


#------------------------------------------------------------------------------
# Fits
#------------------------------------------------------------------------------

def gm_three_ways(figures, gm_table, noise_table, r_series, temp_c):
    """First-stage Gm from the expression, from .ac and from .noise, in S."""
    if figures["i_input_na"] <= 0 or figures["gmb_unit_ns"] <= 0:
        raise FitError("first stage: input current or gmb not positive")
    kmir = figures["kmir_ss"]
    if kmir <= 0:
        raise FitError("first stage: the recycling mirror's gain is not positive")
    expression = (3 * kmir + 2) * figures["gmb_unit_ns"] * 1e-9

    # current into x falls as inp rises
    if gm_table["gm_re_ns"][0] >= 0:
        raise FitError("first stage: the current into x does not fall as inp rises (sign)")
    small_signal = -gm_table["gm_re_ns"][0] * 1e-9

    # series resistor's noise at the held x over its own density
    thermal = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * r_series)
    from_noise = value_at(noise_table, "out_rs", NOISE_FREQUENCY) / thermal

    return {"kmir": kmir, "kmir_dc": figures["i_sink_na"] / figures["i_input_na"],
            "gm_expr": expression, "gm_ac": small_signal, "gm_noise": from_noise,
            "gm_spread": spread([expression, small_signal, from_noise])}


def fit_first_stage(figures, gm_table, noise_table, cc, r_series, temp_c):
    gm = gm_three_ways(figures, gm_table, noise_table, r_series, temp_c)
    if gm["gm_spread"] > GM_SPREAD_MAX:
        raise FitError(f"first stage: the Gm figures spread {100 * gm['gm_spread']:.1f} %, "
                       f"more than {100 * GM_SPREAD_MAX:.0f} % (expression {1e9 * gm['gm_expr']:.1f}, "
                       f"ac {1e9 * gm['gm_ac']:.1f}, noise {1e9 * gm['gm_noise']:.1f} nS)")
    gm1 = gm["gm_ac"]

    # excess phase at the unity-gain frequency as one pole
    f_unity = gm1 / (2 * math.pi * cc)
    lag = -cmath.phase(-interpolate_complex(gm_table, "gm_re_ns", "gm_im_ns", f_unity))
    if not 0 < lag < math.pi / 2:
        raise FitError("first stage: Gm shows no single-pole lag at the unity-gain frequency")
    fp1 = f_unity / math.tan(lag)

    # input capacitance, wells included
    input_admittance = interpolate_complex(gm_table, "yin_re_ns", "yin_im_ns", f_unity) * 1e-9
    cin = input_admittance.imag / (2 * math.pi * f_unity)
    if cin <= 0:
        raise FitError("first stage: input capacitance not positive")

    # large steps drive x against the input
    rising, falling = figures["i_step_pos_na"], figures["i_step_neg_na"]
    if rising >= 0 or falling <= 0:
        raise FitError("first stage: a large input step drives x the wrong way (sign)")
    imax1 = 0.5 * (falling - rising) * 1e-9
    if imax1 <= abs(figures["i_x0_na"]) * 1e-9:
        raise FitError("first stage: saturated current below the offset current")

    r1 = figures["rout_gohm"] * 1e9
    if r1 <= 0:
        raise FitError("first stage: output resistance not positive")
    if figures["x_free_max_v"] <= figures["x_free_min_v"]:
        raise FitError("first stage: x has no range")

    return dict(gm, gm1=gm1, r1=r1, fp1=fp1, cin=cin, imax1=imax1, slew_rate=imax1 / cc,
                vos=-figures["i_x0_na"] * 1e-9 / gm1, i_stage=figures["i_stage_na"] * 1e-9,
                x_min=figures["x_free_min_v"], x_max=figures["x_free_max_v"], f_unity=f_unity)


def miller_admittance(frequency, cc, rz):
    """Admittance of the Miller branch, cc in series with rz."""
    return 1 / (rz + 1 / (2j * math.pi * frequency * cc))


def fit_output_stage(figures, ac_table, transfer_table, cc, rz, vdd, x_min, x_max, f_unity):
    if abs(figures["out_q_v"] - vdd / 2) > 0.005:
        raise FitError(f"output stage: the follower sits at {figures['out_q_v']:.4f} V, not mid-rail")

    # gm less the Miller branch's own current
    def gm_at(index):
        frequency = ac_table["scale"][index]
        short = complex(ac_table["short_re_us"][index], ac_table["short_im_us"][index]) * 1e-6
        return -short + miller_admittance(frequency, cc, rz)

    gmn = gm_at(0).real
    if gmn <= 0:
        raise FitError("output stage: out does not fall as x rises (sign)")
    short = interpolate_complex(ac_table, "short_re_us", "short_im_us", f_unity) * 1e-6
    gm_high = abs(-short + miller_admittance(f_unity, cc, rz))
    if gm_high < 0.95 * gmn:
        raise FitError("output stage: gm at the unity-gain frequency is below its DC value")
    gmp = gm_high - gmn

    # corner of the gate coupling from the point nearest the middle level
    if gmp > 0.05 * gmn:
        middle = 0.5 * (gmn + gm_high)
        below = [index for index, frequency in enumerate(ac_table["scale"]) if frequency < f_unity]
        index = min(below, key=lambda i: abs(abs(gm_at(i)) - middle))
        level = abs(gm_at(index))
        if not gmn < level < gm_high:
            raise FitError("output stage: gm does not rise between its two levels")
        ratio = math.sqrt((level ** 2 - gmn ** 2) / (gm_high ** 2 - level ** 2))
        fq = ac_table["scale"][index] / ratio
    else:
        gmp, fq = 0.0, f_unity

    r2 = ac_table["zout_re_mohm"][0] * 1e6
    if r2 <= 0:
        raise FitError("output stage: output resistance not positive")

    # x on the output-stage side, less the Miller branch
    x_admittance = interpolate_complex(ac_table, "xin_re_us", "xin_im_us", f_unity) * 1e-6
    c1 = max((x_admittance - miller_admittance(f_unity, cc, rz)).imag / (2 * math.pi * f_unity), 0.0)

    # output limits at the ends of x's range
    xs, outs = transfer_table["scale"], transfer_table["out_c"]
    if outs[0] <= outs[-1]:
        raise FitError("output stage: the transfer from x to out does not fall (sign)")
    out_high = interpolate(xs, outs, x_min)
    out_low = interpolate(xs, outs, x_max)
    if not 0 < out_low < figures["out_q_v"] < out_high < vdd:
        raise FitError("output stage: the output limits do not bracket mid-rail")

    return {"gmn": gmn, "gmp": gmp, "fq": fq, "r2": r2, "c1": c1, "vx0": figures["x_q_v"],
            "vo_hi_drop": vdd - out_high, "vo_lo_drop": out_low, "iq_out": figures["iq_out_na"] * 1e-9}


def fit_bias(figures):
    if figures["i_pin_na"] <= 0 or figures["v_pin_drop"] <= 0:
        raise FitError("bias: no reference current through the pin")
    return {"iref_nom": figures["i_pin_na"] * 1e-9, "vref": figures["v_pin_drop"],
            "i_bias": (figures["i_bias_na"] - figures["i_pin_na"] + figures["i_shift_na"]) * 1e-9}


def fit_model(blocks, cc, rz, vdd, temp_c, r_series):
    """Model parameters and the Gm figures from parsed block results.

    blocks holds the figures of first_stage, output_stage and bias, and the
    tables first_stage_gm, first_stage_noise, output_stage_ac and
    output_stage_transfer.
    """
    first = fit_first_stage(blocks["first_stage"], blocks["first_stage_gm"],
                            blocks["first_stage_noise"], cc, r_series, temp_c)
    output = fit_output_stage(blocks["output_stage"], blocks["output_stage_ac"],
                              blocks["output_stage_transfer"], cc, rz, vdd,
                              first["x_min"], first["x_max"], first["f_unity"])
    bias = fit_bias(blocks["bias"])

    params = {name: first[name] for name in ("gm1", "r1", "slew_rate", "fp1", "vos", "cin")}
    params.update({name: output[name] for name in ("c1", "vx0", "gmn", "gmp", "fq", "r2",
                                                   "vo_hi_drop", "vo_lo_drop")})
    params["cc"] = cc
    params["rz"] = rz
    params["iq"] = first["i_stage"] + output["iq_out"] + bias["i_bias"]
    params["iref_nom"] = bias["iref_nom"]
    params["vref"] = bias["vref"]
    for name, value in params.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
    gm = {name: first[name] for name in ("kmir", "kmir_dc", "gm_expr", "gm_ac", "gm_noise", "gm_spread")}
    return {name: params[name] for name in MODEL_PARAMETERS}, gm


#------------------------------------------------------------------------------
# Model card and run folders
#------------------------------------------------------------------------------

def model_card(params, osdi_module="buffer_model"):
    """The amplifier buffer_core on the compiled model."""
    lines = [
        "* buffer_core on its Verilog-A model, parameters from scripts/fit_model.py",
        ".subckt buffer_core vdda vssa inp inn out iref en init",
        "nmodel vdda vssa inp inn out iref en init buffer_fit",
        ".ends buffer_core",
        f".model buffer_fit {osdi_module}",
    ]
    lines += [f"+ {name:<11} = {params[name]:.6e}" for name in MODEL_PARAMETERS]
    return "\n".join(lines) + "\n"


BLOCK_FILES = {
    "first_stage": ("first_stage.log", FIRST_STAGE_FIGURES, "first_stage_done"),
    "output_stage": ("output_stage.log", OUTPUT_STAGE_FIGURES, "output_stage_done"),
    "bias": ("bias.log", BIAS_FIGURES, "bias_done"),
    "first_stage_gm": ("first_stage_gm.txt", ("gm_re_ns", "gm_im_ns", "yin_re_ns", "yin_im_ns"), None),
    "first_stage_noise": ("first_stage_noise.txt", ("out_rs",), None),
    "output_stage_ac": ("output_stage_ac.txt",
                        ("short_re_us", "short_im_us", "xin_re_us", "xin_im_us", "zout_re_mohm"), None),
    "output_stage_transfer": ("output_stage_transfer.txt", ("out_c",), None),
}


def read_blocks(folder):
    """Parsed block results of a run folder."""
    blocks = {}
    for key, (name, required, marker) in BLOCK_FILES.items():
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise FitError(f"{path}: missing")
        with open(path, errors="replace") as handle:
            text = handle.read()
        if marker:
            blocks[key] = parse_figures(text, required, marker, path)
        else:
            blocks[key] = parse_table(text, required, path)
    return blocks


def fit_folder(folder):
    """Fits from a run folder that holds the block results and fit_inputs.json."""
    path = os.path.join(folder, "fit_inputs.json")
    try:
        with open(path) as handle:
            inputs = json.load(handle)
        settings = [float(inputs[key]) for key in ("cc", "rz", "vdd", "temp_c", "r_series")]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FitError(f"{path}: {error}")
    return fit_model(read_blocks(folder), *settings)


def main(argv):
    parser = argparse.ArgumentParser(description="fit the buffer model from a folder of block results")
    parser.add_argument("folder", help="run folder of the model bench (block logs, tables, fit_inputs.json)")
    args = parser.parse_args(argv)
    try:
        params, gm = fit_folder(args.folder)
    except FitError as error:
        print(f"fit_model: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(args.folder, "model_params.json"), "w") as handle:
        json.dump({"params": params, "gm": gm}, handle, indent=2)
    with open(os.path.join(args.folder, "buffer_model.spice"), "w") as handle:
        handle.write(model_card(params))
    for name in MODEL_PARAMETERS:
        print(f"{name} = {params[name]:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
