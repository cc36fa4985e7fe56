#------------------------------------------------------------------------------
# test_fit_model.py  known answers for the model fit
#------------------------------------------------------------------------------

import copy
import math
import os
import re
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import fit_model as fm  # noqa: E402


#------------------------------------------------------------------------------
# Synthetic blocks with a known answer
#------------------------------------------------------------------------------

CC = 2.25e-12
RZ = 1.5e6
VDD = 0.6
TEMP_C = 27.0
R_SERIES = 10e6
KMIR = 2.3
X_MIN, X_MAX = 0.006, 0.594
VO_HIGH, VO_LOW = 0.5995, 0.0125

KNOWN = {
    "gm1": 115e-9, "r1": 2.9e9, "slew_rate": 30e-9 / CC, "fp1": 24e3, "vos": -0.2e-3,
    "cin": 1.3e-12, "cc": CC, "rz": RZ, "c1": 40e-15, "vx0": 0.27, "gmn": 0.56e-6, "gmp": 1.1e-6,
    "fq": 180.0, "r2": 86e6, "vo_hi_drop": VDD - VO_HIGH, "vo_lo_drop": VO_LOW,
    "iq": 41e-9 + 36e-9 + (25.5e-9 - 5.1e-9 + 0.1e-9), "iref_nom": 5.1e-9, "vref": 0.293,
}

# fq comes from one table point and the gm of the coupled gate at the unity-gain
# frequency, where the coupling is not quite complete
TOLERANCE = {"fq": 2e-2, "gmp": 2e-3}


def decades(start, stop, per_decade=200):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def transfer(x):
    """A falling output-stage transfer between the two limits."""
    return VO_LOW + (VO_HIGH - VO_LOW) / (1 + math.exp((x - KNOWN["vx0"]) / 0.006))


def synthetic_blocks(per_decade=200):
    gm1, fp1 = KNOWN["gm1"], KNOWN["fp1"]
    thermal = math.sqrt(4 * fm.BOLTZMANN * (TEMP_C + 273.15) * R_SERIES)
    imax1 = KNOWN["slew_rate"] * CC

    first_stage = {
        "i_stage_na": 41.0, "i_x0_na": -KNOWN["vos"] * gm1 * 1e9,
        "gmb_unit_ns": gm1 / (3 * KMIR + 2) * 1e9, "i_input_na": 6.0, "i_sink_na": 14.5,
        "kmir_ss": KMIR, "rout_gohm": KNOWN["r1"] / 1e9, "x_free_min_v": X_MIN,
        "x_free_max_v": X_MAX, "i_step_pos_na": -imax1 * 1e9, "i_step_neg_na": imax1 * 1e9,
        "first_stage_done": 1.0,
    }

    frequencies = decades(0.1, 1e6, per_decade)
    gm = [-gm1 / (1 + 1j * f / fp1) * 1e9 for f in frequencies]
    inputs = [(1e-12 + 2j * math.pi * f * KNOWN["cin"]) * 1e9 for f in frequencies]
    first_stage_gm = {"scale": frequencies, "frequency": frequencies,
                      "gm_re_ns": [value.real for value in gm], "gm_im_ns": [value.imag for value in gm],
                      "yin_re_ns": [value.real for value in inputs], "yin_im_ns": [value.imag for value in inputs]}

    frequencies = decades(1.0, 100.0, 10)
    density = [gm1 * thermal / abs(1 + 1j * f / fp1) for f in frequencies]
    first_stage_noise = {"scale": frequencies, "frequency": frequencies,
                         "out_rs": density, "out_all": [3 * value for value in density]}

    frequencies = decades(0.01, 1e6, per_decade)
    shorts, x_inputs, impedances = [], [], []
    for f in frequencies:
        omega = 2 * math.pi * f
        coupling = 1j * f / KNOWN["fq"] / (1 + 1j * f / KNOWN["fq"])
        gm2 = KNOWN["gmn"] + KNOWN["gmp"] * coupling
        miller = 1 / (RZ + 1 / (1j * omega * CC))
        shorts.append((-gm2 + miller) * 1e6)
        x_inputs.append((0.5e-9 + 1j * omega * KNOWN["c1"] + miller) * 1e6)
        impedances.append(KNOWN["r2"] / (1 + 1j * omega * KNOWN["r2"] * 5e-12) / 1e6)
    output_stage_ac = {
        "scale": frequencies, "frequency": frequencies,
        "short_re_us": [value.real for value in shorts], "short_im_us": [value.imag for value in shorts],
        "xin_re_us": [value.real for value in x_inputs], "xin_im_us": [value.imag for value in x_inputs],
        "zout_re_mohm": [value.real for value in impedances],
        "zout_im_mohm": [value.imag for value in impedances],
    }

    sweep = [index * 0.002 for index in range(int(round(VDD / 0.002)) + 1)]
    output_stage_transfer = {"scale": sweep, "v-sweep": sweep, "out_c": [transfer(x) for x in sweep]}

    output_stage = {"x_q_v": KNOWN["vx0"], "out_q_v": VDD / 2, "iq_out_na": 36.0, "output_stage_done": 1.0}
    bias = {"i_bias_na": 25.5, "i_shift_na": 0.1, "i_pin_na": 5.1, "v_pin_drop": KNOWN["vref"],
            "bias_done": 1.0}
    bias.update({line + "_v": 0.3 for line in fm.BIAS_LINES})

    return {
        "first_stage": first_stage, "output_stage": output_stage, "bias": bias,
        "first_stage_gm": first_stage_gm, "first_stage_noise": first_stage_noise,
        "output_stage_ac": output_stage_ac, "output_stage_transfer": output_stage_transfer,
    }


def expected():
    answer = dict(KNOWN)
    answer["vo_hi_drop"] = VDD - transfer(X_MIN)
    answer["vo_lo_drop"] = transfer(X_MAX)
    return answer


def mismatches(params, cc=CC):
    """Names of the fitted parameters that miss the known answer."""
    answer = expected()
    answer["slew_rate"] = KNOWN["slew_rate"] * CC / cc
    answer["cc"] = cc
    return [name for name in fm.MODEL_PARAMETERS
            if not math.isclose(params[name], answer[name], rel_tol=TOLERANCE.get(name, 1e-3), abs_tol=1e-12)]


def fit(blocks, cc=CC):
    return fm.fit_model(blocks, cc, RZ, VDD, TEMP_C, R_SERIES)


#------------------------------------------------------------------------------
# Known answer
#------------------------------------------------------------------------------

def test_fit_gives_back_the_known_parameters():
    params, gm = fit(synthetic_blocks())
    assert mismatches(params) == []
    assert gm["gm_spread"] == pytest.approx(0.0, abs=1e-6)
    assert gm["kmir"] == KMIR
    assert gm["kmir_dc"] == pytest.approx(14.5 / 6.0)


def test_fit_lists_every_parameter_of_the_model():
    with open(os.path.join(ROOT, "model", "buffer.va")) as handle:
        declared = re.findall(r"^parameter\s+real\s+(\w+)", handle.read(), re.M)
    assert set(fm.MODEL_PARAMETERS) <= set(declared)
    assert "slew_rate" in declared and "slew" not in declared


def test_model_card_names_every_parameter():
    params, _ = fit(synthetic_blocks())
    card = fm.model_card(params)
    assert ".subckt buffer_core vdda vssa inp inn out iref en init" in card
    for name in fm.MODEL_PARAMETERS:
        assert re.search(rf"^\+ {name}\s+= ", card, re.M)


#------------------------------------------------------------------------------
# A factor of 2 or a swapped sign is rejected or detected
#------------------------------------------------------------------------------

def scale(table, names, factor):
    for name in names:
        table[name] = [factor * value for value in table[name]]


def double_figure(block, name):
    def mutate(blocks):
        blocks[block][name] *= 2
    return mutate


def double_columns(block, *names):
    def mutate(blocks):
        scale(blocks[block], names, 2)
    return mutate


def negate_columns(block, *names):
    def mutate(blocks):
        scale(blocks[block], names, -1)
    return mutate


def swap_steps(blocks):
    figures = blocks["first_stage"]
    figures["i_step_pos_na"], figures["i_step_neg_na"] = figures["i_step_neg_na"], figures["i_step_pos_na"]


def reverse_transfer(blocks):
    blocks["output_stage_transfer"]["out_c"].reverse()


DOUBLED = {
    "gmb of the unit device": double_figure("first_stage", "gmb_unit_ns"),
    "mirror gain": double_figure("first_stage", "kmir_ss"),
    "ac Gm": double_columns("first_stage_gm", "gm_re_ns", "gm_im_ns"),
    "noise of the series resistor": double_columns("first_stage_noise", "out_rs"),
    "first-stage output resistance": double_figure("first_stage", "rout_gohm"),
    "saturated step currents": lambda blocks: (double_figure("first_stage", "i_step_pos_na")(blocks),
                                               double_figure("first_stage", "i_step_neg_na")(blocks)),
    "offset current": double_figure("first_stage", "i_x0_na"),
    "input admittance": double_columns("first_stage_gm", "yin_re_ns", "yin_im_ns"),
    "output-stage short-circuit current": double_columns("output_stage_ac", "short_re_us", "short_im_us"),
    "output impedance": double_columns("output_stage_ac", "zout_re_mohm", "zout_im_mohm"),
    "quiescent x": double_figure("output_stage", "x_q_v"),
    "output-stage supply current": double_figure("output_stage", "iq_out_na"),
    "reference current": double_figure("bias", "i_pin_na"),
    "reference pin drop": double_figure("bias", "v_pin_drop"),
}

SWAPPED = {
    "ac Gm": negate_columns("first_stage_gm", "gm_re_ns", "gm_im_ns"),
    "step currents": swap_steps,
    "output-stage short-circuit current": negate_columns("output_stage_ac", "short_re_us", "short_im_us"),
    "output-stage transfer": reverse_transfer,
    "input admittance": negate_columns("first_stage_gm", "yin_re_ns", "yin_im_ns"),
    "output impedance": negate_columns("output_stage_ac", "zout_re_mohm", "zout_im_mohm"),
}


def rejected_or_detected(blocks, cc=CC):
    try:
        params, _ = fit(blocks, cc)
    except fm.FitError:
        return True
    return bool(mismatches(params))


@pytest.mark.parametrize("name", sorted(DOUBLED))
def test_doubled_block_figure_is_caught(name):
    blocks = synthetic_blocks()
    DOUBLED[name](blocks)
    assert rejected_or_detected(blocks)


@pytest.mark.parametrize("name", sorted(SWAPPED))
def test_swapped_sign_is_caught(name):
    blocks = synthetic_blocks()
    SWAPPED[name](blocks)
    assert rejected_or_detected(blocks)


@pytest.mark.parametrize("name", ["gmb of the unit device", "ac Gm", "noise of the series resistor"])
def test_doubled_gm_figure_is_rejected_by_the_spread(name):
    blocks = synthetic_blocks()
    DOUBLED[name](blocks)
    with pytest.raises(fm.FitError, match="spread"):
        fit(blocks)


@pytest.mark.parametrize("name", ["ac Gm", "step currents", "output-stage short-circuit current",
                                  "output-stage transfer"])
def test_swapped_sign_is_rejected_by_the_fit(name):
    blocks = synthetic_blocks()
    SWAPPED[name](blocks)
    with pytest.raises(fm.FitError, match="sign|wrong way|does not fall"):
        fit(blocks)


def test_doubled_miller_capacitor_is_detected():
    assert rejected_or_detected(synthetic_blocks(), cc=2 * CC)


def test_spread_just_inside_the_tolerance_passes():
    blocks = synthetic_blocks()
    blocks["first_stage"]["gmb_unit_ns"] *= 1.04
    params, gm = fit(blocks)
    assert gm["gm_spread"] == pytest.approx(0.04, rel=1e-5)
    assert mismatches(params) == []


def test_spread_just_outside_the_tolerance_is_rejected():
    blocks = synthetic_blocks()
    blocks["first_stage"]["gmb_unit_ns"] *= 1.06
    with pytest.raises(fm.FitError, match="spread"):
        fit(blocks)


#------------------------------------------------------------------------------
# Missing or garbled block runs
#------------------------------------------------------------------------------

def write_figures(path, figures):
    with open(path, "w") as handle:
        handle.write("Circuit: synthetic block\n")
        for name, value in figures.items():
            handle.write(f"{name} = {value!r}\n")


def write_table(path, table):
    names = [name for name in table if name != "scale"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_blocks(folder, blocks):
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    for key, (name, _, marker) in fm.BLOCK_FILES.items():
        writer = write_figures if marker else write_table
        writer(os.path.join(folder, name), blocks[key])
    with open(os.path.join(folder, "fit_inputs.json"), "w") as handle:
        handle.write(f'{{"cc": {CC!r}, "rz": {RZ!r}, "vdd": {VDD!r}, "temp_c": {TEMP_C!r}, "r_series": {R_SERIES!r}}}\n')


# Run folders are written with coarse tables, and their fit is compared with
# the fit of the same tables in memory.
FOLDER_DENSITY = 20


def test_fit_from_a_run_folder(tmp_path):
    folder = str(tmp_path / "fit_run")
    blocks = synthetic_blocks(FOLDER_DENSITY)
    write_blocks(folder, blocks)
    from_files, _ = fm.fit_folder(folder)
    in_memory, _ = fit(blocks)
    for name in fm.MODEL_PARAMETERS:
        assert from_files[name] == pytest.approx(in_memory[name], rel=1e-8), name


def test_missing_block_run_raises(tmp_path):
    folder = str(tmp_path / "fit_run_missing")
    write_blocks(folder, synthetic_blocks(FOLDER_DENSITY))
    os.remove(os.path.join(folder, "bias.log"))
    with pytest.raises(fm.FitError, match="missing"):
        fm.fit_folder(folder)


def test_garbled_table_raises(tmp_path):
    folder = str(tmp_path / "fit_run_garbled")
    write_blocks(folder, synthetic_blocks(FOLDER_DENSITY))
    path = os.path.join(folder, "output_stage_ac.txt")
    with open(path) as handle:
        lines = handle.readlines()
    lines[40] = lines[40].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(fm.FitError, match="not numeric"):
        fm.fit_folder(folder)


def test_unfinished_run_raises():
    text = "gmb_unit_ns = 13.0\n"
    with pytest.raises(fm.FitError, match="did not finish"):
        fm.parse_figures(text, ("gmb_unit_ns",), "first_stage_done")


def test_garbled_figure_raises():
    text = "gmb_unit_ns = 1.2.3\nfirst_stage_done = 1\n"
    with pytest.raises(fm.FitError, match="not a number"):
        fm.parse_figures(text, ("gmb_unit_ns",), "first_stage_done")


def test_empty_figure_raises():
    text = "gbw_khz = \ngain_db = 83.8\n"
    with pytest.raises(fm.FitError, match="not a number"):
        fm.parse_figures(text, ("gbw_khz", "gain_db"))


def test_missing_figure_raises():
    text = "first_stage_done = 1\n"
    with pytest.raises(fm.FitError, match="missing figures gmb_unit_ns"):
        fm.parse_figures(text, ("gmb_unit_ns",), "first_stage_done")


def test_nan_figure_raises():
    text = "gmb_unit_ns = nan\nfirst_stage_done = 1\n"
    with pytest.raises(fm.FitError, match="nan"):
        fm.parse_figures(text, ("gmb_unit_ns",), "first_stage_done")


def test_short_table_row_raises():
    text = "frequency out_rs\n1 2\n2 3\n3\n"
    with pytest.raises(fm.FitError, match="fields"):
        fm.parse_table(text, ("out_rs",))


def test_table_without_its_column_raises():
    text = "frequency out_all\n1 2\n2 3\n"
    with pytest.raises(fm.FitError, match="missing columns out_rs"):
        fm.parse_table(text, ("out_rs",))


def test_noise_table_without_its_frequency_raises():
    blocks = synthetic_blocks()
    noise = blocks["first_stage_noise"]
    keep = [index for index, f in enumerate(noise["scale"]) if f > 30]
    for name in list(noise):
        noise[name] = [noise[name][index] for index in keep]
    with pytest.raises(fm.FitError, match="no row near"):
        fit(blocks)


#------------------------------------------------------------------------------
# Netlists and the kit's MIM capacitance
#------------------------------------------------------------------------------

SCHEMATIC = """
.subckt bd_input vdda vssa inp inn vbp vbg sp sn
xmp1  dp   vbg  cs   inp  sg13_lv_pmos w=10u l=10u ng=1 $ unit
xmp3  dp   vbg  cs   inp  sg13_lv_pmos w=20u l=10u ng=2
xmp5  sp   vbg  cs   inp  sg13_lv_pmos w=20u l=10u ng=2
xmp2  dn   vbg  cs   inn  sg13_lv_pmos w=10u l=10u ng=1
xno1a sn   dp   no11 vssa sg13_lv_nmos w=3u l=10u ng=5
xno2a sp   dn   no21 vssa sg13_lv_nmos w=3u l=10u ng=5
.ends bd_input
"""

EXTRACTED = """
.subckt bd_input vdda vssa inp inn vbp vbg sp sn
X9 dp vbg cs inp sg13_lv_pmos ad=3.4p w=10u l=10u
X37 cs vbg dp inp sg13_lv_pmos ad=3.4p w=10u l=10u
X47 sp vbg cs inp sg13_lv_pmos ad=3.4p w=10u l=10u
X4 sn dp no11 vssa sg13_lv_nmos w=0.6u l=10u
X57 no11 dp sn vssa sg13_lv_nmos w=0.6u l=10u
X5 sp dn no21 vssa sg13_lv_nmos w=0.6u l=10u
Cw1 cs dp 1.6e-15
.ends bd_input
"""


def test_input_devices_found_by_their_nets_in_the_schematic():
    inputs, sinks = fm.input_probes(SCHEMATIC)
    assert inputs == ["xmp1", "xmp3"]
    assert sinks == ["xno1a"]


def test_input_devices_found_by_their_nets_in_the_extraction():
    inputs, sinks = fm.input_probes(EXTRACTED)
    assert inputs == ["x9", "x37"]
    assert sinks == ["x4", "x57"]


def test_input_devices_missing_raises():
    with pytest.raises(fm.FitError, match="not found"):
        fm.input_probes(SCHEMATIC.replace(" inp  sg13_lv_pmos", " inn  sg13_lv_pmos"))


def test_miller_capacitor_size_from_the_project_netlist():
    with open(os.path.join(ROOT, "spice", "classab_out.spice")) as handle:
        width, length = fm.mim_size(handle.read())
    assert (width, length) == pytest.approx((38.7, 38.7))


def test_miller_capacitor_found_by_its_nets_in_the_extraction():
    netlist = ".subckt classab_out x out gp\nX11 gp x cap_cmim l=20u w=20u\nX1 x zc cap_cmim l=38.7u w=38.7u\n.ends classab_out\n"
    assert fm.mim_size(netlist) == pytest.approx((38.7, 38.7))


def test_miller_capacitor_missing_raises():
    netlist = ".subckt classab_out x out gp\nX11 gp x cap_cmim l=20u w=20u\n.ends classab_out\n"
    with pytest.raises(fm.FitError, match="no capacitor"):
        fm.mim_size(netlist)


def test_miller_capacitor_that_is_no_mim_raises():
    netlist = ".subckt classab_out x out\nXCC x zc cparasitic c=2p\n.ends classab_out\n"
    with pytest.raises(fm.FitError, match="not a cap_cmim"):
        fm.mim_size(netlist)


KIT_CORNERS = """
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.include capacitors_mod.lib
.ENDL cap_typ
.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.include capacitors_mod.lib
.ENDL cap_wcs
"""
KIT_MODELS = ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n"


def kit_reader(path):
    return {"/kit/cornerCAP.lib": KIT_CORNERS, "/kit/capacitors_mod.lib": KIT_MODELS}[path]


def test_mim_constants_follow_the_corner_section():
    constants = fm.mim_constants(".lib /kit/cornerCAP.lib cap_wcs\n", kit_reader)
    assert constants["carea"] == pytest.approx(1.65e-15)
    assert constants["cperi"] == pytest.approx(40e-18)
    capacitance = fm.mim_capacitance(38.7, 38.7, constants, 27.0)
    assert capacitance == pytest.approx(1.65e-15 * 38.7 ** 2 + 40e-18 * 4 * 38.7)


def test_mim_capacitance_uses_the_temperature_coefficients():
    constants = fm.mim_constants(".lib /kit/cornerCAP.lib cap_typ\n", kit_reader)
    cold = fm.mim_capacitance(10, 10, constants, 0.0)
    warm = fm.mim_capacitance(10, 10, constants, 27.0)
    assert cold / warm == pytest.approx(1 - 3.6e-6 * 27 + 2e-9 * 27 ** 2)


def test_header_without_capacitor_corner_raises():
    with pytest.raises(fm.FitError, match="cornerCAP"):
        fm.mim_constants(".lib /kit/cornerMOSlv.lib mos_tt\n", kit_reader)


def test_unknown_capacitor_corner_raises():
    with pytest.raises(fm.FitError, match="no .lib section"):
        fm.mim_constants(".lib /kit/cornerCAP.lib cap_nokit\n", kit_reader)


def test_mim_constants_of_the_installed_kit():
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    constants = fm.mim_constants(f".lib {models}/cornerCAP.lib cap_typ\n")
    assert constants["carea"] == pytest.approx(1.5e-15)
    assert constants["cperi"] == pytest.approx(40e-18)


def test_spice_numbers():
    assert fm.parse_number("38.7u") == pytest.approx(38.7e-6)
    assert fm.parse_number("10meg") == pytest.approx(1e7)
    assert fm.parse_number("2") == 2.0
    with pytest.raises(fm.FitError):
        fm.parse_number("u38")


def test_known_answer_does_not_depend_on_a_copy():
    blocks = synthetic_blocks()
    before = copy.deepcopy(blocks)
    fit(blocks)
    assert blocks == before
