#------------------------------------------------------------------------------
# test_coupling_table.py  known answers for the coupling table
#------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import coupling_table as ct  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "coupling_table.py")

INVERTER = """\
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 A Y 5e-15
.ends sg13g2_inv_1
"""

# every net of CONTROLS and VICTIMS, each on a device
DEVICES = """\
X1 xoutput_gp init vqg vssa sg13_hv_nmos w=0.3u l=0.5u
X2 x init vqn vssa sg13_hv_nmos w=0.3u l=0.5u
X3 en_ab en_a vdda vdda sg13_lv_pmos w=0.5u l=0.5u
X4 init_ab init_a vdda vdda sg13_lv_pmos w=0.5u l=0.5u
"""


def netlist(capacitors, devices=DEVICES, ports="vdda vssa inp inn out iref en init"):
    return (f"* cells\n{INVERTER}\n.subckt buffer_core {ports}\n{devices}{capacitors}"
            ".ends buffer_core\n")


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def table(tmp_path, capacitors, **options):
    nets, pairs = ct.read_cell(write(tmp_path, netlist(capacitors, **options)))
    return {(control, victim): farads for control, victim, farads in ct.coupling_table(nets, pairs)}


def run(path=None, directory=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if directory is not None:
        environment["SIGNOFF_DIR"] = directory
    command = [sys.executable, SCRIPT] + ([path] if path else [])
    return subprocess.run(command, capture_output=True, text=True, env=environment)


# ---- Values ----

@pytest.mark.parametrize("text, farads", [
    ("1.5f", 1.5e-15),
    ("20a", 20e-18),
    ("2p", 2e-12),
    ("3e-15", 3e-15),
    ("0.5fF", 0.5e-15),
    ("1meg", 1e6),
    ("4.7E-16", 4.7e-16),
    (".25p", 0.25e-12),
])
def test_spice_value(text, farads):
    assert ct.spice_value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["", "f", "1.2.3", "{cval}", "c=1f"])
def test_spice_value_rejects(text):
    with pytest.raises(ValueError):
        ct.spice_value(text)


# ---- Sums ----

def test_sum_over_both_orders_and_lines(tmp_path):
    result = table(tmp_path, "Cw0 init x 1f\nCw1 x init 0.5f\nCw2 INIT X 250a\nCw3 init vdda 9f\n")
    assert result[("init", "x")] == pytest.approx(1.75e-15)


def test_suffixes_in_one_pair(tmp_path):
    result = table(tmp_path, "C1 init_ab xoutput_gp 1e-15\nC2 xoutput_gp init_ab 0.002p\n"
                             "C3 init_ab xoutput_gp 300a\n")
    assert result[("init_ab", "xoutput_gp")] == pytest.approx(3.3e-15)


def test_pair_without_capacitor_is_zero(tmp_path):
    result = table(tmp_path, "Cw0 init x 1f\n")
    assert result[("en_a", "inp")] == 0.0
    assert len(result) == len(ct.CONTROLS) * len(ct.VICTIMS)


def test_other_cells_are_not_read(tmp_path):
    other = ".subckt probe en x\nCw0 en x 7f\n.ends probe\n"
    path = write(tmp_path, other + netlist("Cw0 en x 2f\n"))
    nets, pairs = ct.read_cell(path)
    assert pairs[frozenset(("en", "x"))] == pytest.approx(2e-15)


def test_continuation_and_inline_comment(tmp_path):
    result = table(tmp_path, "Cw0 en\n+ x 2f $ wire\nCw1 en x 1f ; via\n")
    assert result[("en", "x")] == pytest.approx(3e-15)


# ---- Failures ----

def test_missing_file(tmp_path):
    with pytest.raises(ct.TableError):
        ct.read_cell(str(tmp_path / "cells.spice"))


def test_no_buffer_subckt(tmp_path):
    with pytest.raises(ct.TableError):
        ct.read_cell(write(tmp_path, INVERTER))


def test_missing_net(tmp_path):
    devices = DEVICES.replace("init_ab init_a", "init_b init_a")
    with pytest.raises(ct.TableError, match="init_ab"):
        table(tmp_path, "Cw0 init x 1f\n", devices=devices)


@pytest.mark.parametrize("line", ["Cw0 init x\n", "Cw0 init x cap_cmim w=1u l=1u\n", "Cw0 init x 1..5f\n"])
def test_bad_capacitor_line(tmp_path, line):
    with pytest.raises(ct.TableError, match="capacitor"):
        table(tmp_path, line)


# ---- Command line ----

def test_prints_figures(tmp_path):
    write(tmp_path, netlist("Cw0 init_ab xoutput_gp 0.7230f\nCw1 xoutput_gp init_ab 1e-17\n"))
    result = run(directory=str(tmp_path))
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert len(figures) == 24
    assert float(figures["c_init_ab_xoutput_gp_ff"]) == pytest.approx(0.733)
    assert float(figures["c_en_inn_ff"]) == 0.0


@pytest.mark.parametrize("text", [None, INVERTER, netlist("Cw0 init x bad\n")])
def test_exits_with_one_line(tmp_path, text):
    if text is not None:
        write(tmp_path, text)
    result = run(directory=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_needs_a_netlist():
    result = run()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
