#!/usr/bin/env python3
#------------------------------------------------------------------------------
# wake_measure.py  settling and ready times of the wake bench
#------------------------------------------------------------------------------
"""Reads the table that the wake bench writes and prints its figures.

The table has one time column and named columns: en_req, en, init, ready, and
for each device under test k: out_k, x_k, gp_k and one column for each bias
line in LINES (vbp_k and so on). Every wake-up starts at a rising edge of
en_req and ends where en falls, or at the end of the run. A signal's settled
value is its mean over the last SETTLED_WINDOW of that span.
"""

import math
import os
import sys

SETTLED_WINDOW = 20e-6
TOLERANCE = 0.01
LINES = ("vbp", "vbg", "vbnc", "vbpc", "vqp", "vqn", "vqr")
RESETS = ("x", "gp")
# Switches and clamps act while en is still above half its swing, so a wake-up is
# cut where its falling edge begins.
EDGE = 0.9
# The bias lines and the resets are read where init starts to fall, at 99 % of its
# swing. Within its 5 ns edge, the reset switches' charge moves x, gp and with them
# vqp and vqr by millivolts, and at 90 % of the swing on the assembled macro that had
# already taken vqr (45 mV at ss_cold) out of its 1 % band, which it had kept for 43 us.
INIT_EDGE = 0.99


class MeasureError(Exception):
    pass


def read_table(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, not {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric")
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds nan")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time goes backwards")
    return columns


def crossings(time, signal, direction, fraction=0.5):
    """Times where signal crosses a fraction of its full swing, rising (+1) or falling (-1)."""
    low, high = min(signal), max(signal)
    if high - low <= 0:
        return []
    level = low + fraction * (high - low)
    found = []
    for i in range(1, len(signal)):
        before, after = signal[i - 1] - level, signal[i] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before >= 0 > after:
            fraction = before / (before - after)
            found.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return found


def digital_swing(name, signal, full_scale):
    """Rejects a control trace that never reaches its high level."""
    if max(signal) - min(signal) < 0.5 * full_scale:
        raise MeasureError(f"{name} never switches")


def mean_between(time, signal, start, stop):
    values = [v for t, v in zip(time, signal) if start <= t <= stop]
    if not values:
        raise MeasureError(f"no samples between {start} and {stop}")
    return sum(values) / len(values)


def value_at(time, signal, at):
    for i in range(1, len(time)):
        if time[i] >= at:
            span = time[i] - time[i - 1]
            fraction = 0.0 if span == 0 else (at - time[i - 1]) / span
            return signal[i - 1] + fraction * (signal[i] - signal[i - 1])
    raise MeasureError(f"no sample at {at}")


def settle_time(time, out, start, stop):
    """Last time within [start, stop] that out lies outside 1 % of its settled value."""
    settled = mean_between(time, out, stop - SETTLED_WINDOW, stop)
    band = TOLERANCE * abs(settled)
    last_out = None
    for i in range(len(time)):
        if start <= time[i] <= stop and abs(out[i] - settled) > band:
            last_out = i
    if last_out is None:
        return start, settled
    if last_out + 1 >= len(time):
        raise MeasureError("output never settles")
    # interpolate the exit from the band between the last sample outside and the next one
    before, after = abs(out[last_out] - settled) - band, abs(out[last_out + 1] - settled) - band
    if after > 0:
        raise MeasureError("output outside its band at the end of the wake-up")
    fraction = before / (before - after)
    exit_time = time[last_out] + fraction * (time[last_out + 1] - time[last_out])
    if exit_time > stop - SETTLED_WINDOW:
        raise MeasureError("output still moving in its settled window")
    return exit_time, settled


def spans(columns):
    """(start, stop) of each wake-up: en_req rises, en falls or the run ends."""
    time = columns["time"]
    requests = crossings(time, columns["en_req"], +1)
    if not requests:
        raise MeasureError("en_req never rises")
    en_falls = crossings(time, columns["en"], -1, EDGE)
    found = []
    for start in requests:
        stops = [t for t in en_falls if t > start]
        found.append((start, stops[0] if stops else time[-1]))
    return found


def measure(columns):
    for name in ("en_req", "en", "ready"):
        if name not in columns:
            raise MeasureError(f"column {name} missing")
    time = columns["time"]
    full_scale = max(columns["en_req"])
    for name in ("en_req", "en", "ready"):
        digital_swing(name, columns[name], full_scale)
    outputs = sorted(name for name in columns if name.startswith("out_"))
    if not outputs:
        raise MeasureError("no out_ column")

    ready_rises = crossings(time, columns["ready"], +1)
    results = []
    for number, (start, stop) in enumerate(spans(columns), start=1):
        readies = [t for t in ready_rises if start < t < stop]
        if not readies:
            raise MeasureError(f"wake {number}: ready never rises")
        t_ready = readies[0] - start
        for name in outputs:
            exit_time, settled = settle_time(time, columns[name], start, stop)
            results.append({
                "wake": number,
                "case": name[len("out_"):],
                "t_settle": exit_time - start,
                "t_ready": t_ready,
                "margin": t_ready - (exit_time - start),
                "settled": settled,
            })
    return results


def entry_before(time, signal, start, fall, settled):
    """How long before fall the signal came within TOLERANCE of settled.

    The answer is negative when the signal is still outside its band at fall,
    by the time it then takes to enter it.
    """
    band = TOLERANCE * abs(settled)

    def outside(i):
        return abs(signal[i] - settled) > band

    def crossing(i):
        before = abs(signal[i - 1] - settled) - band
        after = abs(signal[i] - settled) - band
        fraction = before / (before - after)
        return time[i - 1] + fraction * (time[i] - time[i - 1])

    if abs(value_at(time, signal, fall) - settled) <= band:
        last_out = None
        for i in range(len(time)):
            if time[i] > fall:
                break
            if time[i] >= start and outside(i):
                last_out = i
        if last_out is None:
            return fall - start
        return fall - crossing(last_out + 1)
    for i in range(1, len(time)):
        if time[i] > fall and outside(i - 1) and not outside(i):
            return fall - crossing(i)
    raise MeasureError("signal never within its band after init falls")


def startup(columns):
    """Start-up margin of every bias line and reset error of x and gp, each wake-up and case."""
    if "init" not in columns:
        raise MeasureError("column init missing")
    time = columns["time"]
    digital_swing("init", columns["init"], max(columns["en_req"]))
    init_falls = crossings(time, columns["init"], -1, INIT_EDGE)
    cases = sorted(name[len("out_"):] for name in columns if name.startswith("out_"))
    margins, errors = [], []
    for number, (start, stop) in enumerate(spans(columns), start=1):
        falls = [t for t in init_falls if start < t < stop]
        if not falls:
            raise MeasureError(f"wake {number}: init never falls")
        fall = falls[0]
        for case in cases:
            for node in LINES + RESETS:
                name = f"{node}_{case}"
                if name not in columns:
                    raise MeasureError(f"column {name} missing")
                signal = columns[name]
                settled = mean_between(time, signal, stop - SETTLED_WINDOW, stop)
                if node in LINES:
                    try:
                        margin = entry_before(time, signal, start, fall, settled)
                    except MeasureError as problem:
                        raise MeasureError(f"wake {number}, {name}: {problem}")
                    margins.append((number, case, node, margin))
                else:
                    errors.append((number, case, node, value_at(time, signal, fall) - settled))
    return margins, errors


def main(argv):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(directory, "wake.dat")
    try:
        columns = read_table(path)
        results = measure(columns)
        margins, errors = startup(columns)
    except (OSError, MeasureError) as problem:
        print(f"wake_measure: {problem}", file=sys.stderr)
        return 1

    for r in results:
        print(f"wake{r['wake']}_{r['case']}_settle_us = {1e6 * r['t_settle']:.3f}")
    for number, case, node, margin in margins:
        print(f"wake{number}_{case}_{node}_startup_us = {1e6 * margin:.3f}")
    for number, case, node, error in errors:
        print(f"wake{number}_{case}_{node}_reset_mv = {1e3 * error:.3f}")
    print(f"t_settle_us = {1e6 * max(r['t_settle'] for r in results):.3f}")
    print(f"t_ready_us = {1e6 * max(r['t_ready'] for r in results):.3f}")
    print(f"ready_margin_us = {1e6 * min(r['margin'] for r in results):.3f}")
    print(f"startup_margin_us = {1e6 * min(m[3] for m in margins):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
