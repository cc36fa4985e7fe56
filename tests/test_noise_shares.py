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


def test_shares_add_up_and_refer_to_the_input(tmp_path):
    path = str(tmp_path / "noise.raw")
    # output densities 3 and 4 uV: 5 uV in all at the output, 0.5 uV at the input (gain 10)
    write_plot(path, {
        "inoise_spectrum": 0.5e-6,
        PREFIX + "xinput.x1.nsg13_lv_pmos": 3e-6,
        PREFIX + "xinput.x1.nsg13_lv_pmos_idid": 2e-6,
        PREFIX + "xload.x0.nsg13_lv_pmos": 4e-6,
    })
    power = noise_shares.shares(noise_shares.read_plot(path))
    assert power["input"] == pytest.approx(0.3e-6 ** 2)
    assert power["load"] == pytest.approx(0.4e-6 ** 2)
    assert sum(power.values()) == pytest.approx(0.5e-6 ** 2)


def test_plot_without_devices_is_an_error(tmp_path, capsys):
    path = str(tmp_path / "noise.raw")
    write_plot(path, {"inoise_spectrum": 1e-6})
    assert noise_shares.main(path) == 1
    captured = capsys.readouterr()
    assert "no device noise" in captured.err and captured.out == ""


def test_missing_plot_is_an_error(tmp_path):
    assert noise_shares.main(str(tmp_path / "absent.raw")) == 1


def test_short_plot_is_an_error(tmp_path):
    path = str(tmp_path / "noise.raw")
    write_plot(path, {"inoise_spectrum": 1e-6, PREFIX + "xload.x0.nsg13_lv_pmos": 1e-6})
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError):
        noise_shares.read_plot(path)
