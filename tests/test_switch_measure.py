#------------------------------------------------------------------------------
# test_switch_measure.py  known answers for the mode-change measurement
#------------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import switch_measure as sm  # noqa: E402
from wake_measure import MeasureError  # noqa: E402

STEP = 1e-6


def settling(events, initial=0.3):
    """events: (time, final, tau) in order; out relaxes exponentially towards each final."""
    def value(t):
        level, start, final, tau = initial, None, initial, 1.0
        for at, target, constant in events:
            if t < at:
                break
            if start is not None:
                level = final + (level - final) * math.exp(-(at - start) / tau)
            start, final, tau = at, target, constant
        if start is None:
            return level
        return final + (level - final) * math.exp(-(t - start) / tau)
    return value


def table(en_rise, eeg_edges, ready_rises, out, length=6000):
    columns = {"time": [], "en": [], "eeg": [], "ready": [], "out": []}
    for i in range(length):
        t = i * STEP
        eeg = 0.0
        for at, level in eeg_edges:
            if t >= at:
                eeg = level
        ready = 0.0
        for rise, fall in ready_rises:
            if rise <= t < fall:
                ready = 1.2
        columns["time"].append(t)
        columns["en"].append(1.2 if t >= en_rise else 0.0)
        columns["eeg"].append(eeg)
        columns["ready"].append(ready)
        columns["out"].append(out(t))
    return columns


# wake-up in the setting at 100 us, to unity at 2.6 ms, back at 3.6 ms
EEG_EDGES = [(130e-6, 1.2), (2.6e-3, 0.0), (3.6e-3, 1.2)]
READY = [(2.4e-3, 2.6e-3), (2.8e-3, 3.6e-3), (5.9e-3, 1.0)]
OUT = settling([(300e-6, 0.1, 0.2e-3), (2.6e-3, 0.28, 30e-6), (3.6e-3, 0.1, 0.2e-3)])


def test_known_times():
    results = sm.measure(table(100e-6, EEG_EDGES, READY, OUT))
    kinds = [r[0] for r in results]
    assert kinds == ["wake", "to_unity", "to_eeg"]
    wake, unity, eeg = results
    # 1 % of 0.1 V from a 0.2 V step: tau ln(200), from 300 us, seen from en at 100 us
    assert wake[1] == pytest.approx(200e-6 + 0.2e-3 * math.log(200), abs=3e-6)
    assert wake[2] == pytest.approx(2.3e-3, abs=2e-6)
    # 0.18 V to 0.28 V within 1 %: tau ln(0.18 / 0.0028)
    assert unity[1] == pytest.approx(30e-6 * math.log(0.18 / 0.0028), abs=3e-6)
    assert eeg[1] == pytest.approx(0.2e-3 * math.log(0.18 / 0.001), abs=3e-6)


def test_ready_missing_after_a_change():
    ready = [(2.4e-3, 2.6e-3), (5.9e-3, 1.0)]
    with pytest.raises(MeasureError, match="ready does not rise"):
        sm.measure(table(100e-6, EEG_EDGES, ready, OUT))


def test_no_change_back():
    with pytest.raises(MeasureError, match="both directions"):
        sm.measure(table(100e-6, EEG_EDGES[:2], READY[:2], OUT, length=3500))


def test_missing_column():
    columns = table(100e-6, EEG_EDGES, READY, OUT)
    del columns["eeg"]
    with pytest.raises(MeasureError, match="eeg"):
        sm.measure(columns)
