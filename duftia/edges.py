"""Clock edges of the running oscillator over the end of the steady transient.

Every rising crossing of half the buffer's supply is an edge, with no hysteresis, so a glitch
that crosses counts. Intervals are given in periods of the resonator's series resonance from
series.txt rather than of the running carrier. The carrier runs within 500 ppm of series
resonance, which is negligible against the 10% margins on the interval, and the reference then
depends on neither the clock nor the drive waveform.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from duftia import running
from duftia.post import report, run_folder

DATA_FILE = "clock.dat"
COLUMNS = ("time", "clk", "supply")
WINDOW_S = 1e-6


class EdgeError(running.RunningError):
    pass


# INPUT

def load(path):
    data = running.read_columns(path, COLUMNS)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise EdgeError(f"{path}: time does not increase")
    data = data[np.concatenate((steps > 0, [True]))]
    return data[:, 0], data[:, 1], data[:, 2]


# EDGES

def crossings(time, clock, supply):
    """Rising and falling crossings of half the supply, interpolated between samples."""
    offset = clock - 0.5 * supply
    below = offset < 0
    found = []
    for index in (np.flatnonzero(below[:-1] & ~below[1:]), np.flatnonzero(~below[:-1] & below[1:])):
        a, b = offset[index], offset[index + 1]
        found.append(time[index] + (time[index + 1] - time[index]) * a / (a - b))
    return found


def measure(time, clock, supply, frequency, window_s=WINDOW_S):
    span = time[-1] - time[0]
    if span < window_s * (1 - 1e-9):
        raise EdgeError(f"record of {span * 1e6:.4g} us is shorter than the "
                        f"{window_s * 1e6:.4g} us window")
    start, stop = time[-1] - window_s, time[-1]
    rises, falls = crossings(time, clock, supply)
    rises = rises[rises >= start]
    falls = falls[falls >= start]
    if len(rises) < 2:
        raise EdgeError(f"{len(rises)} rising edges in the last {window_s * 1e6:g} us, "
                        "two are needed for an interval")

    # The stretches before the first edge and after the last are parts of intervals, so they
    # bound the longest one from below. They catch a clock that stops inside the window.
    intervals = np.diff(rises) * frequency
    ends = np.array([rises[0] - start, stop - rises[-1]]) * frequency

    # Crossings of one level alternate, so each rise but the last is followed by its fall.
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return {"clk_interval_min": float(np.min(intervals)),
            "clk_interval_max": float(max(np.max(intervals), np.max(ends))),
            "clk_edges": len(rises),
            "clk_periods": window_s * frequency,
            "clk_duty_pct": 100 * float(np.sum(high) / (rises[-1] - rises[0]))}


def main(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m duftia.edges")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    folder = options.folder or run_folder("duftia.edges")
    if not folder:
        return 2
    try:
        frequency = running.read_series(Path(folder) / running.SERIES_FILE)
        figures = measure(*load(Path(folder) / DATA_FILE), frequency)
    except running.RunningError as error:
        print(f"duftia.edges: {error}", file=sys.stderr)
        return 2
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
