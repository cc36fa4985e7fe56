#!/usr/bin/env python3
#------------------------------------------------------------------------------
# switch_measure.py  settling and ready times of the gain setting
#------------------------------------------------------------------------------
"""Reads the table that the eeg_switch bench writes and prints its figures.

The table has a time column and the columns en, eeg, ready and out. The run wakes
the buffer in the gain setting, then changes the setting after each ready. An
event is the rise of en (a wake-up) or an edge of eeg (a change), and it lasts
until the next event or the end of the run. out's settled value is its mean over
the last SETTLED_WINDOW of that span, and ready must rise within the span.
"""

import os
import sys

from wake_measure import MeasureError, crossings, digital_swing, read_table, settle_time

COLUMNS = ("time", "en", "eeg", "ready", "out")
GUARD = 1e-6


def events(columns):
    """(kind, start, stop) for the wake-up and every change of the setting.

    eeg may follow en by some cycles in a wake-up, so a change is an edge of eeg
    after the wake-up's ready."""
    time = columns["time"]
    wakes = crossings(time, columns["en"], +1)
    if len(wakes) != 1:
        raise MeasureError(f"{len(wakes)} rises of en, not one")
    first_ready = [t for t in crossings(time, columns["ready"], +1) if t > wakes[0]]
    if not first_ready:
        raise MeasureError("ready never rises after the wake-up")
    changes = [(t, "to_unity") for t in crossings(time, columns["eeg"], -1) if t > first_ready[0]]
    changes += [(t, "to_eeg") for t in crossings(time, columns["eeg"], +1) if t > first_ready[0]]
    changes.sort()
    if not any(kind == "to_unity" for _, kind in changes) or not any(kind == "to_eeg" for _, kind in changes):
        raise MeasureError("the run holds no change of the setting in both directions")
    # a span ends just before the next event, whose edge moves out within nanoseconds
    starts = [(wakes[0], "wake")] + changes
    stops = [t - GUARD for t, _ in starts[1:]] + [time[-1]]
    return [(kind, start, stop) for (start, kind), stop in zip(starts, stops)]


def measure(columns):
    for name in COLUMNS:
        if name not in columns:
            raise MeasureError(f"column {name} missing")
    time = columns["time"]
    digital_swing("en", columns["en"], max(columns["en"]))
    digital_swing("eeg", columns["eeg"], max(columns["en"]))
    ready_rises = crossings(time, columns["ready"], +1)
    results = []
    for kind, start, stop in events(columns):
        exit_time, settled = settle_time(time, columns["out"], start, stop)
        rises = [t for t in ready_rises if start < t <= stop + GUARD]
        if not rises:
            raise MeasureError(f"ready does not rise after the {kind} at {start * 1e3:.3f} ms")
        results.append((kind, exit_time - start, rises[0] - start, settled))
    return results


def main(argv):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(directory, "switch.dat")
    try:
        results = measure(read_table(path))
    except (OSError, MeasureError) as problem:
        print(f"switch_measure: {problem}", file=sys.stderr)
        return 1

    for kind, settle, ready, settled in results:
        print(f"{kind}_settle_us = {1e6 * settle:.3f}")
        print(f"{kind}_ready_us = {1e6 * ready:.3f}")
        print(f"{kind}_out_v = {settled:.5f}")
    changes = [r for r in results if r[0] != "wake"]
    wake = [r for r in results if r[0] == "wake"][0]
    print(f"eeg_switch_us = {1e6 * max(r[1] for r in changes):.3f}")
    print(f"eeg_switch_ready_us = {1e6 * max(r[2] for r in changes):.3f}")
    print(f"eeg_switch_margin_us = {1e6 * min(r[2] - r[1] for r in changes):.3f}")
    print(f"eeg_wake_us = {1e6 * wake[1]:.3f}")
    print(f"eeg_wake_ready_us = {1e6 * wake[2]:.3f}")
    print(f"eeg_wake_margin_us = {1e6 * (wake[2] - wake[1]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
