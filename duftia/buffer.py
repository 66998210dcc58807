import io
import os
import sys
from pathlib import Path

import numpy as np

from duftia.post import report, run_folder

DATA_FILE = "buffer.dat"
COLUMNS = ("time", "v(vdd)", "v(out)", "i(vbuf)")
DUTY_MIN_PCT = 45.0
DUTY_MAX_PCT = 55.0
SETTLED_CYCLES = 50
START_FRACTION = 0.9
EDGE_LOW = 0.1
EDGE_HIGH = 0.9

# The output must leave a band of 40 to 60% of vdd before an edge counts, so that
# ringing near the threshold while the supply ramps is not taken for cycles.
ARM_LOW = 0.4
ARM_HIGH = 0.6


class WaveformError(Exception):
    pass


# INPUT

def load(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: file not found")
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(name.lower() for name in header) != COLUMNS:
            raise WaveformError(f"{path}: header {' '.join(header) or '(empty)'} "
                                f"is not {' '.join(COLUMNS)}")
        rows = handle.read()
        if not rows.strip():
            raise WaveformError(f"{path}: no data rows")
        try:
            data = np.loadtxt(io.StringIO(rows), ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != len(COLUMNS):
        raise WaveformError(f"{path}: expected {len(COLUMNS)} columns and at least 3 rows, "
                            f"found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise WaveformError(f"{path}: time does not increase")

    # Printed times can repeat where the solver took a step below their resolution.
    data = data[np.concatenate((steps > 0, [True]))]
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


# EDGES

def _crossing(time, signal, level, index):
    # Linear interpolation between samples index and index + 1.
    a = signal[index] - level[index]
    b = signal[index + 1] - level[index + 1]
    return time[index] + (time[index + 1] - time[index]) * a / (a - b)


def edges(time, vdd, out):
    """Mid-level crossings as (time, +1 rising or -1 falling), with hysteresis."""
    mid = 0.5 * vdd
    state = np.zeros(len(out), dtype=int)
    # A supply at or below zero, as at a ramp's first point, arms neither level.
    powered = vdd > 0
    state[powered & (out > ARM_HIGH * vdd)] = 1
    state[powered & (out < ARM_LOW * vdd)] = -1
    known = np.flatnonzero(state)
    if len(known) == 0:
        return []
    states = state[known]
    changes = np.flatnonzero(np.diff(states)) + 1
    above = out > mid
    found = []
    for change in changes:
        start, stop = known[change - 1], known[change]
        direction = states[change]
        steps = np.flatnonzero(above[start:stop] != above[start + 1:stop + 1]) + start
        steps = [i for i in steps if above[i + 1] == (direction > 0)]
        found.append((_crossing(time, out, mid, steps[-1]), direction, steps[-1]))
    return found


def cycles(time, vdd, out):
    """Each cycle as (rise, fall, next rise) and the sample indices of its two edges."""
    found = edges(time, vdd, out)
    result = []
    for k in range(len(found) - 2):
        (rise, d0, i0), (fall, d1, i1), (next_rise, d2, _) = found[k:k + 3]
        if d0 > 0 and d1 < 0 and d2 > 0:
            result.append((rise, fall, next_rise, i0, i1))
    return result


def duty_pct(cycle):
    rise, fall, next_rise = cycle[:3]
    return 100.0 * (fall - rise) / (next_rise - rise)


def edge_time(time, vdd, out, index, rising):
    """10-90% time of the edge whose mid crossing follows sample index, or None."""
    low, high = EDGE_LOW * vdd, EDGE_HIGH * vdd
    if rising:
        before = np.flatnonzero(out[:index + 1] < low[:index + 1])
        after = np.flatnonzero(out[index:] > high[index:])
        start_level, stop_level = low, high
    else:
        before = np.flatnonzero(out[:index + 1] > high[:index + 1])
        after = np.flatnonzero(out[index:] < low[index:])
        start_level, stop_level = high, low
    if len(before) == 0 or len(after) == 0:
        return None
    first = before[-1]
    last = index + after[0] - 1
    return _crossing(time, out, stop_level, last) - _crossing(time, out, start_level, first)


# FIGURES

def start_time(time, vdd, all_cycles):
    """From 90% of the final supply to the first cycle after which every duty holds."""
    reference = START_FRACTION * vdd[-1]
    ramp_done = np.flatnonzero(vdd >= reference)
    if len(ramp_done) == 0 or not all_cycles:
        return None
    t90 = time[ramp_done[0]]
    good = [DUTY_MIN_PCT <= duty_pct(c) <= DUTY_MAX_PCT for c in all_cycles]
    bad = [k for k, ok in enumerate(good) if not ok]
    first = bad[-1] + 1 if bad else 0
    if len(all_cycles) - first < SETTLED_CYCLES:
        return None

    # The output must still toggle at the end of the record.
    periods = [c[2] - c[0] for c in all_cycles[first:]]
    if time[-1] - all_cycles[-1][2] > 2 * np.median(periods):
        return None
    return max(0.0, all_cycles[first][0] - t90)


def average_current(time, current, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (stop - start)


def measure(time, vdd, out, current):
    figures = {}
    all_cycles = cycles(time, vdd, out)
    start = start_time(time, vdd, all_cycles)
    if len(all_cycles) >= SETTLED_CYCLES:
        window = all_cycles[-SETTLED_CYCLES:]
        figures["duty_pct"] = float(np.mean([duty_pct(c) for c in window]))
        rises = [edge_time(time, vdd, out, c[3], True) for c in window]
        falls = [edge_time(time, vdd, out, c[4], False) for c in window]
        if None not in rises:
            figures["rise_ps"] = 1e12 * float(np.mean(rises))
        if None not in falls:
            figures["fall_ps"] = 1e12 * float(np.mean(falls))
        if start is not None:
            figures["t_start_us"] = 1e6 * start
        figures["buffer_ma"] = 1e3 * average_current(time, current, window[0][0], window[-1][2])
    elif start is not None:
        figures["t_start_us"] = 1e6 * start
    return figures


def main():
    folder = run_folder("duftia.buffer")
    if not folder:
        return 2
    try:
        figures = measure(*load(Path(folder) / DATA_FILE))
    except WaveformError as error:
        print(f"duftia.buffer: {error}", file=sys.stderr)
        return 2
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
