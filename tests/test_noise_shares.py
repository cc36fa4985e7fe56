#------------------------------------------------------------------------------
# test_noise_shares.py  known answers for the block shares of the input noise
#------------------------------------------------------------------------------

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import noise_shares  # noqa: E402

PREFIX = "onoise_n.xdut.xbuffer.xcore."

#------------------------------------------------------------------------------
# Small design
#------------------------------------------------------------------------------
# The pair's device is drawn as two fingers and the chain's middle node has no
# label, as in the drawn macro.

TOP = """\
.subckt buffer_core vdda vssa inp out
xinput  vdda vssa inp vbg sp pair
xload   vdda vssa sp vbg out mirror
xoutput vssa out sp chain
.ends buffer_core
"""

CELLS = {
    "pair": """\
.subckt pair vdda vssa in bias drain
xmp1 drain bias cs   in   sg13_lv_pmos w=2u l=10u ng=2 $ two fingers
xmt  cs    bias vdda vdda sg13_lv_pmos w=1u l=5u
.ends pair
""",
    "mirror": """\
.subckt mirror vdda vssa in bias out
xmn1 in  g    vssa vssa sg13_lv_nmos w=1u l=4u
xmn2 out g    vssa vssa sg13_lv_nmos w=1u l=4u
xmnb g   bias vssa vssa sg13_lv_nmos w=1u l=2u
.ends mirror
""",
    "chain": """\
.subckt chain vssa a b
xr1 a mid vssa rhigh w=0.5u l=33u
xr2 mid b vssa rhigh w=0.5u l=33u
.ends chain
""",
}

EXTRACTED = """\
* buffer_core, extracted
.subckt buffer_core vdda vssa inp out
X0 sp vbg xinput_cs inp sg13_lv_pmos ad=1p w=1u l=10u
X1 xinput_cs vbg sp inp sg13_lv_pmos ad=1p w=1u l=10u
X2 xinput_cs vbg vdda vdda sg13_lv_pmos w=1u l=5u
X3 sp xload_g vssa vssa sg13_lv_nmos w=1u l=4u
X4 out xload_g vssa vssa sg13_lv_nmos w=1u l=4u
X5 xload_g vbg vssa vssa sg13_lv_nmos
+ w=1u l=2u
X6 out net_7_12 vssa rhigh l=33u w=0.5u b=0
X7 net_7_12 sp vssa rhigh l=33u w=0.5u b=0
X8 vdda vdda vdda vdda sg13_lv_pmos w=1u l=10u
C0 sp vssa 1f
Rfloat0 net_9_3 0 1e15
C1 net_9_3 vssa 1f
.ends buffer_core
"""


def write_design(folder, top=TOP, cells=None):
    for name, text in (cells or CELLS).items():
        (folder / f"{name}.spice").write_text(text)
    path = folder / "buffer_core.spice"
    path.write_text(top)
    return str(path)


def write_plot(path, vectors, points=2):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{100.0 + point:e}")
        lines += [f"\t{value:e}" for value in vectors.values()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def attribute(folder, extracted=EXTRACTED, **design):
    return noise_shares.attribute(extracted, noise_shares.schematic_devices(write_design(folder, **design)))


#------------------------------------------------------------------------------
# Attribution
#------------------------------------------------------------------------------

def test_schematic_nets_take_the_extracted_names(tmp_path):
    devices = {device.name: device for device in noise_shares.schematic_devices(write_design(tmp_path))}
    assert devices["xinput.xmp1"].nodes == ("sp", "vbg", "xinput_cs", "inp")
    assert devices["xinput.xmp1"].length == pytest.approx(10e-6)
    assert devices["xload.xmn2"].nodes == ("out", "xload_g", "vssa", "vssa")
    assert devices["xoutput.xr2"].nodes == ("xoutput_mid", "sp", "vssa")
    assert devices["xoutput.xr2"].block == "output"


def test_every_extracted_device_gets_its_block(tmp_path):
    assert attribute(tmp_path) == {
        "x0": "input", "x1": "input", "x2": "input",
        "x3": "load", "x4": "load", "x5": "load",
        "x6": "output", "x7": "output",
        "x8": "dummies", "rfloat0": "floating"}


def test_fingers_and_swapped_ends_match(tmp_path):
    # X0 and X1 are the two fingers of xmp1, X1 with drain and source exchanged
    blocks = attribute(tmp_path)
    assert blocks["x0"] == blocks["x1"] == "input"

    devices = noise_shares.schematic_devices(write_design(tmp_path))
    device = next(device for device in devices if device.name == "xinput.xmp1")
    nets = {net for each in devices for net in each.nodes}
    assert noise_shares.matches(("xinput_cs", "vbg", "sp", "inp"), device, nets, nets)
    assert not noise_shares.matches(("vbg", "sp", "xinput_cs", "inp"), device, nets, nets)
    assert not noise_shares.matches(("sp", "inp", "xinput_cs", "vbg"), device, nets, nets)


def test_length_tells_devices_on_the_same_nets_apart(tmp_path):
    # a device of xmn1's nets but xmnb's length is none of the two
    extracted = EXTRACTED.replace("X3 sp xload_g vssa vssa sg13_lv_nmos w=1u l=4u",
                                  "X3 sp xload_g vssa vssa sg13_lv_nmos w=1u l=2u")
    with pytest.raises(ValueError, match=r"x3 \(sg13_lv_nmos sp xload_g vssa vssa\) matches no"):
        attribute(tmp_path, extracted)


def test_unmatched_device_is_an_error(tmp_path):
    extracted = EXTRACTED.replace(".ends buffer_core", "X9 out vbg vssa vssa sg13_lv_nmos w=1u l=4u\n.ends buffer_core")
    with pytest.raises(ValueError, match="x9 .* matches no schematic device"):
        attribute(tmp_path, extracted)


def test_generated_net_name_cannot_stand_for_a_labelled_net(tmp_path):
    # vbg is in the extraction by name, so net_5_1 cannot be it
    extracted = EXTRACTED.replace("X5 xload_g vbg", "X5 xload_g net_5_1")
    with pytest.raises(ValueError, match="x5 .* matches no schematic device"):
        attribute(tmp_path, extracted)


def test_ambiguous_device_is_an_error(tmp_path):
    # the same cell twice on the same top nets
    top = """\
.subckt buffer_core vdda a b
xinput vdda a b half
xload  vdda a b half
.ends buffer_core
"""
    cells = {"half": ".subckt half vdda in out\nxm out in vdda vdda sg13_lv_pmos w=1u l=1u\n.ends half\n"}
    extracted = ".subckt buffer_core vdda a b\nX0 b a vdda vdda sg13_lv_pmos w=1u l=1u\n.ends buffer_core\n"
    with pytest.raises(ValueError, match=r"x0 matches devices of several blocks \(xinput.xm, xload.xm\)"):
        attribute(tmp_path, extracted, top=top, cells=cells)


def test_resistor_that_is_no_tie_is_an_error(tmp_path):
    extracted = EXTRACTED.replace("Rfloat0 net_9_3 0 1e15", "Rfloat0 sp 0 1e15")
    with pytest.raises(ValueError, match="rfloat0 is not the tie of a floating net"):
        attribute(tmp_path, extracted)


#------------------------------------------------------------------------------
# Shares
#------------------------------------------------------------------------------

def test_device_totals_leave_out_the_parts():
    plot = {"inoise_spectrum": 1.0, "onoise_spectrum": 1.0,
            PREFIX + "x0.nsg13_lv_pmos": 1.0, PREFIX + "x0.nsg13_lv_pmos_flicker": 1.0,
            PREFIX + "x6.nr1": 2.0, PREFIX + "x6.nr1_body": 2.0,
            "onoise_d.xdut.xwell1.douter": 3.0, "onoise_d.xdut.xwell1.douter_rs": 3.0,
            "onoise_d.xdut.xwell1.douteredge0": 4.0}
    assert noise_shares.device_totals(plot) == {
        "n.xdut.xbuffer.xcore.x0.nsg13_lv_pmos": 1.0, "n.xdut.xbuffer.xcore.x6.nr1": 2.0,
        "d.xdut.xwell1.douter": 3.0, "d.xdut.xwell1.douteredge0": 4.0}


def test_shares_add_up_and_refer_to_the_input(tmp_path):
    path = str(tmp_path / "noise.raw")
    # output densities: 2 and 2 uV from the two fingers, 4 uV from the load, 1 uV from a
    # well, 5 uV in all at the output and 0.5 uV at the input (gain 10)
    write_plot(path, {
        "inoise_spectrum": 0.5e-6,
        "onoise_spectrum": 5e-6,
        PREFIX + "x0.nsg13_lv_pmos": 2e-6,
        PREFIX + "x0.nsg13_lv_pmos_idid": 1.5e-6,
        PREFIX + "x1.nsg13_lv_pmos": 2e-6,
        PREFIX + "x3.nsg13_lv_nmos": 4e-6,
        "onoise_d.xdut.xwell1.douter": 1e-6,
    })
    power = noise_shares.shares(noise_shares.read_plot(path), attribute(tmp_path))
    assert power["input"] == pytest.approx(0.08e-12)
    assert power["load"] == pytest.approx(0.16e-12)
    assert power["wells"] == pytest.approx(0.01e-12)
    assert sum(power.values()) == pytest.approx(0.5e-6 ** 2)


def test_devices_outside_the_macro_are_the_harness(tmp_path):
    blocks = attribute(tmp_path)
    assert noise_shares.block_of("n.xdut.xref.xdiode1.nsg13_lv_nmos", blocks) == "harness"
    assert noise_shares.block_of("n.xdrive.xen.x0.nsg13_lv_pmos", blocks) == "harness"
    assert noise_shares.block_of("d.xdut.xwell3.doutcaparea", blocks) == "wells"
    assert noise_shares.block_of("r.xdut.xbuffer.xcore.rfloat0", blocks) == "floating"
    assert noise_shares.block_of("n.xdut.xbuffer.xcore.x7.nr1", blocks) == "output"


def test_the_gain_network_is_booked_apart(tmp_path):
    blocks = attribute(tmp_path)
    assert noise_shares.block_of("r.xdut.xbuffer.xgain.xrf1.rrhigh", blocks) == "network"


def test_device_missing_from_the_extraction_is_an_error(tmp_path):
    with pytest.raises(ValueError, match="x42"):
        noise_shares.block_of("n.xdut.xbuffer.xcore.x42.nsg13_lv_nmos", attribute(tmp_path))


def test_totals_that_miss_the_output_noise_are_an_error(tmp_path):
    plot = {"inoise_spectrum": 0.5e-6, "onoise_spectrum": 5e-6, PREFIX + "x3.nsg13_lv_nmos": 4e-6}
    with pytest.raises(ValueError, match="device totals give"):
        noise_shares.shares(plot, attribute(tmp_path))


#------------------------------------------------------------------------------
# Post script
#------------------------------------------------------------------------------

def run_files(folder, vectors):
    plot = folder / "noise.raw"
    write_plot(str(plot), vectors)
    cells = folder / "cells.spice"
    cells.write_text(EXTRACTED)
    return str(plot), str(cells), write_design(folder)


def test_main_prints_each_share(tmp_path, capsys):
    paths = run_files(tmp_path, {"inoise_spectrum": 0.5e-6, "onoise_spectrum": 5e-6,
                                 PREFIX + "x0.nsg13_lv_pmos": 3e-6,
                                 PREFIX + "x3.nsg13_lv_nmos": 4e-6})
    assert noise_shares.main(*paths) == 0
    assert capsys.readouterr().out.split("\n") == [
        "share_load_uv = 0.4000", "share_load_pct = 64.00",
        "share_input_uv = 0.3000", "share_input_pct = 36.00", ""]


def test_plot_without_devices_is_an_error(tmp_path, capsys):
    paths = run_files(tmp_path, {"inoise_spectrum": 1e-6})
    assert noise_shares.main(*paths) == 1
    captured = capsys.readouterr()
    assert "no device noise" in captured.err and captured.out == ""


def test_unmatched_device_fails_the_post_script(tmp_path, capsys):
    plot, cells, schematic = run_files(tmp_path, {"inoise_spectrum": 1e-6, "onoise_spectrum": 1e-6,
                                                  PREFIX + "x3.nsg13_lv_nmos": 1e-6})
    with open(cells, "w") as handle:
        handle.write(EXTRACTED.replace("X4 out xload_g", "X4 out vbg"))
    assert noise_shares.main(plot, cells, schematic) == 1
    captured = capsys.readouterr()
    assert "x4" in captured.err and captured.out == ""


def test_missing_cells_netlist_is_an_error(tmp_path):
    plot, _, schematic = run_files(tmp_path, {"inoise_spectrum": 1e-6})
    assert noise_shares.main(plot, str(tmp_path / "absent.spice"), schematic) == 1


def test_missing_plot_is_an_error(tmp_path):
    _, cells, schematic = run_files(tmp_path, {"inoise_spectrum": 1e-6})
    assert noise_shares.main(str(tmp_path / "absent.raw"), cells, schematic) == 1


def test_short_plot_is_an_error(tmp_path):
    path = str(tmp_path / "noise.raw")
    write_plot(path, {"inoise_spectrum": 1e-6, PREFIX + "x3.nsg13_lv_nmos": 1e-6})
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError):
        noise_shares.read_plot(path)
