#------------------------------------------------------------------------------
# test_wake_measure.py  known answers for the wake measurement
#------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tempfile

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wake_measure as wm  # noqa: E402

STEP = 1e-6


def trace(length, function):
    return [function(i * STEP) for i in range(length)]


def edge(at, high=1.2):
    return lambda t: high if t >= at else 0.0


def exponential(start, initial, final, tau):
    def value(t):
        if t < start:
            return initial
        return final + (initial - final) * math.exp(-(t - start) / tau)
    return value


def table(wakes, length=1000, outputs=None, lines=None):
    """wakes: list of (request, ready, en_fall, init_fall); outputs and lines: name -> function of t.

    Every case named by an out_ column gets settled bias lines, x and gp unless lines gives
    them, so that each table is complete.
    """
    def request(t):
        return 1.2 if any(w[0] <= t < w[2] for w in wakes) else 0.0

    def enable(t):
        return 1.2 if any(w[0] + 3e-6 <= t < w[2] for w in wakes) else 0.0

    def ready(t):
        return 1.2 if any(w[1] <= t < w[2] for w in wakes) else 0.0

    def init(t):
        return 1.2 if any(w[0] + 3e-6 <= t < w[3] for w in wakes) else 0.0

    columns = {
        "time": trace(length, lambda t: t),
        "en_req": trace(length, request),
        "en": trace(length, enable),
        "init": trace(length, init),
        "ready": trace(length, ready),
    }
    for name, function in (outputs or {}).items():
        columns[name] = trace(length, function)
        case = name[len("out_"):]
        for node in wm.LINES + wm.RESETS:
            columns[f"{node}_{case}"] = trace(length, lambda t: 0.25)
    for name, function in (lines or {}).items():
        columns[name] = trace(length, function)
    return columns


def write(columns, path):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[n] for n in names)):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def test_exponential_settling_known_answer():
    # 0.3 V to 0.1 V with tau = 20 us from 100 us: 1 % of 0.1 V is reached after tau ln(200)
    out = exponential(100e-6, 0.3, 0.1, 20e-6)
    columns = table([(10e-6, 400e-6, 990e-6, 200e-6)], outputs={"out_low": out})
    (result,) = wm.measure(columns)
    expected = 100e-6 + 20e-6 * math.log(200) - 10e-6
    assert result["t_settle"] == pytest.approx(expected, abs=1.5e-6)
    assert result["t_ready"] == pytest.approx(390e-6, abs=1.5e-6)
    assert result["margin"] == pytest.approx(390e-6 - expected, abs=3e-6)


def test_rising_and_falling_approach_alike():
    falling = exponential(50e-6, 0.5, 0.3, 10e-6)
    rising = exponential(50e-6, 0.1, 0.3, 10e-6)
    columns = table([(10e-6, 300e-6, 990e-6, 200e-6)], outputs={"out_a": falling, "out_b": rising})
    a, b = wm.measure(columns)
    assert a["t_settle"] == pytest.approx(b["t_settle"], abs=1e-6)


def test_early_ready_gives_negative_margin():
    out = exponential(100e-6, 0.3, 0.1, 20e-6)
    columns = table([(10e-6, 150e-6, 990e-6, 100e-6)], outputs={"out_low": out})
    (result,) = wm.measure(columns)
    assert result["margin"] < -30e-6


def test_worst_case_picked_in_both_orders(tmp_path, capsys):
    slow = exponential(100e-6, 0.3, 0.1, 30e-6)
    fast = exponential(100e-6, 0.3, 0.5, 5e-6)
    for order in (("out_a", "out_b"), ("out_b", "out_a")):
        outputs = {order[0]: slow, order[1]: fast}
        path = tmp_path / f"wake_{order[0]}.dat"
        write(table([(10e-6, 400e-6, 990e-6, 200e-6)], outputs=outputs), path)
        assert wm.main(["wake_measure", str(path)]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        expected = 100e-6 + 30e-6 * math.log(200) - 10e-6
        assert float(printed["t_settle_us"]) == pytest.approx(1e6 * expected, abs=1.5)


def test_two_wakes_worse_one_printed(tmp_path, capsys):
    def out(t):
        if t < 500e-6:
            return exponential(100e-6, 0.3, 0.1, 10e-6)(t)
        return exponential(700e-6, 0.3, 0.1, 25e-6)(t)
    for wakes in ([(10e-6, 300e-6, 480e-6, 100e-6), (600e-6, 900e-6, 1990e-6, 690e-6)],):
        path = tmp_path / "two.dat"
        write(table(wakes, length=2000, outputs={"out_low": out}), path)
        assert wm.main(["wake_measure", str(path)]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        second = 700e-6 + 25e-6 * math.log(200) - 600e-6
        assert float(printed["t_settle_us"]) == pytest.approx(1e6 * second, abs=1.5)
        assert float(printed["t_ready_us"]) == pytest.approx(300.0, abs=1.5)


def test_ready_missing_fails():
    out = exponential(100e-6, 0.3, 0.1, 20e-6)
    columns = table([(10e-6, 2e-3, 990e-6, 200e-6)], outputs={"out_low": out})
    with pytest.raises(wm.MeasureError):
        wm.measure(columns)


def test_output_that_never_settles_fails():
    columns = table([(10e-6, 400e-6, 990e-6, 200e-6)], outputs={"out_low": lambda t: 0.3 + 0.05 * math.sin(t * 1e5)})
    with pytest.raises(wm.MeasureError):
        wm.measure(columns)


@pytest.mark.parametrize("content", [
    "",
    "time en_req en ready out_a\n0 0 0 0 0.1\n",
    "time en_req en ready out_a\n0 0 0 0 0.1\n1e-6 0 0 0 abc\n2e-6 0 0 0 0.1\n",
    "time en_req en ready out_a\n0 0 0 0 0.1\n1e-6 0 0 0\n2e-6 0 0 0 0.1\n",
    "time en_req en out_a\n0 0 0 0.1\n1e-6 1.2 0 0.1\n2e-6 1.2 0 0.1\n",
])
def test_garbled_or_missing_input_fails(tmp_path, content):
    path = tmp_path / "bad.dat"
    path.write_text(content)
    assert wm.main(["wake_measure", str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert wm.main(["wake_measure", str(tmp_path / "absent.dat")]) == 1


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_line_startup_known_answer(tmp_path, capsys):
    # vbp falls from 0.55 V to 0.2 V with tau = 10 us from 13 us; 1 % of 0.2 V is reached
    # after tau ln(0.35 / 0.002), and init falls at 200 us
    def vbp(t):
        return 0.55 if t < 13e-6 else 0.2 + 0.35 * math.exp(-(t - 13e-6) / 10e-6)
    out = exponential(250e-6, 0.3, 0.1, 10e-6)
    columns = table([(10e-6, 400e-6, 990e-6, 200e-6)], outputs={"out_low": out}, lines={"vbp_low": vbp})
    path = tmp_path / "line.dat"
    write(columns, path)
    assert wm.main(["wake_measure", str(path)]) == 0
    printed = printed_figures(capsys)
    entered = 13e-6 + 10e-6 * math.log(0.35 / 0.002)
    assert float(printed["wake1_low_vbp_startup_us"]) == pytest.approx(1e6 * (200e-6 - entered), abs=1.5)
    assert float(printed["startup_margin_us"]) == pytest.approx(1e6 * (200e-6 - entered), abs=1.5)


def test_rising_line_known_answer():
    # vbnc rises from 0 to 0.1 V with tau = 5 us from 20 us: within 1 % after tau ln(100)
    def vbnc(t):
        return 0.0 if t < 20e-6 else 0.1 - 0.1 * math.exp(-(t - 20e-6) / 5e-6)
    out = exponential(250e-6, 0.3, 0.1, 10e-6)
    columns = table([(10e-6, 400e-6, 990e-6, 200e-6)], outputs={"out_low": out}, lines={"vbnc_low": vbnc})
    margins, _ = wm.startup(columns)
    (margin,) = [m for _, case, node, m in margins if node == "vbnc"]
    assert margin == pytest.approx(200e-6 - (20e-6 + 5e-6 * math.log(100)), abs=1.5e-6)


def test_line_late_gives_negative_margin():
    # vqr is still 10 % off when init falls at 200 us and enters its band 30 us later
    def vqr(t):
        if t < 230e-6:
            return 0.05 + 0.005 * (230e-6 - t) / 30e-6 + 0.0005
        return 0.05
    out = exponential(250e-6, 0.3, 0.1, 10e-6)
    columns = table([(10e-6, 400e-6, 990e-6, 200e-6)], outputs={"out_low": out}, lines={"vqr_low": vqr})
    margins, _ = wm.startup(columns)
    (margin,) = [m for _, case, node, m in margins if node == "vqr"]
    assert margin == pytest.approx(-30e-6, abs=1.5e-6)


def test_reset_error_against_settled_level():
    # x is held 10 mV below its settled level until 10 us after init falls; gp 4 mV above
    out = exponential(250e-6, 0.3, 0.1, 10e-6)
    lines = {
        "x_low": lambda t: 0.30 if t < 210e-6 else 0.31,
        "gp_low": lambda t: 0.204 if t < 210e-6 else 0.2,
    }
    columns = table([(10e-6, 400e-6, 990e-6, 200e-6)], outputs={"out_low": out}, lines=lines)
    _, errors = wm.startup(columns)
    found = {node: error for _, _, node, error in errors}
    assert found["x"] == pytest.approx(-10e-3, abs=0.3e-3)
    assert found["gp"] == pytest.approx(4e-3, abs=0.3e-3)


def test_least_startup_margin_picked_in_both_orders(tmp_path, capsys):
    def early(t):
        return 0.55 if t < 13e-6 else 0.2 + 0.35 * math.exp(-(t - 13e-6) / 5e-6)

    def late(t):
        return 0.55 if t < 13e-6 else 0.2 + 0.35 * math.exp(-(t - 13e-6) / 20e-6)
    out = exponential(250e-6, 0.3, 0.1, 10e-6)
    least = 200e-6 - (13e-6 + 20e-6 * math.log(0.35 / 0.002))
    for order in (("low", "mid"), ("mid", "low")):
        lines = {f"vbg_{order[0]}": late, f"vbg_{order[1]}": early}
        outputs = {f"out_{order[0]}": out, f"out_{order[1]}": out}
        path = tmp_path / f"order_{order[0]}.dat"
        write(table([(10e-6, 400e-6, 990e-6, 200e-6)], outputs=outputs, lines=lines), path)
        assert wm.main(["wake_measure", str(path)]) == 0
        printed = printed_figures(capsys)
        assert float(printed["startup_margin_us"]) == pytest.approx(1e6 * least, abs=1.5)


@pytest.mark.parametrize("drop", ["init", "vqn_low", "gp_low"])
def test_missing_startup_column_fails(tmp_path, drop):
    out = exponential(250e-6, 0.3, 0.1, 10e-6)
    columns = table([(10e-6, 400e-6, 990e-6, 200e-6)], outputs={"out_low": out})
    del columns[drop]
    path = tmp_path / "short.dat"
    write(columns, path)
    assert wm.main(["wake_measure", str(path)]) == 1


def test_init_that_never_falls_fails():
    out = exponential(250e-6, 0.3, 0.1, 10e-6)
    columns = table([(10e-6, 400e-6, 990e-6, 995e-6)], outputs={"out_low": out})
    with pytest.raises(wm.MeasureError):
        wm.startup(columns)


def test_line_that_never_enters_its_band_fails():
    out = exponential(250e-6, 0.3, 0.1, 10e-6)
    # vbp alternates 10 mV either side of its mean at every sample, so it is never within 1 %
    columns = table([(10e-6, 400e-6, 990e-6, 200e-6)], outputs={"out_low": out},
                    lines={"vbp_low": lambda t: 0.21 if round(t / STEP) % 2 else 0.19})
    with pytest.raises(wm.MeasureError):
        wm.startup(columns)


def test_lines_read_where_init_starts_to_fall():
    # init ramps down over 10 us from 200 us; vqr settled at 50 mV from 100 us and is kicked
    # 2 mV (4 %) down from 200.5 us, while init is still above 90 % of its swing, until 260 us
    def vqr(t):
        if t < 100e-6:
            return 0.2
        if 200.5e-6 <= t < 260e-6:
            return 0.048
        return 0.05
    out = exponential(250e-6, 0.3, 0.1, 10e-6)
    columns = table([(10e-6, 400e-6, 990e-6, 200e-6)], outputs={"out_low": out}, lines={"vqr_low": vqr})

    def init(t):
        if t < 13e-6:
            return 0.0
        if t < 200e-6:
            return 1.2
        return max(0.0, 1.2 * (1 - (t - 200e-6) / 10e-6))
    columns["init"] = trace(1000, init)
    margins, _ = wm.startup(columns)
    (margin,) = [m for _, case, node, m in margins if node == "vqr"]
    assert margin == pytest.approx(100e-6, abs=1.5e-6)
