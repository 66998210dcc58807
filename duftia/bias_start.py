import argparse
import math
import os
import sys

import numpy as np

from duftia.post import report, run_folder

WAVEFORM_FILE = "bias_start.txt"
COLUMNS = ("time", "v(vdd)", "i(vib)", "startup", "iref_col")
ENABLE_COLUMN = "v(en)"

BAND = 0.05  # settled within 5% of the reference
SUPPLY_FRACTION = 0.9
ENABLE_FRACTION = 0.5
RAMP_END_FRACTION = 0.99
WINDOW = 3e-6  # s after the end of the ramp or en edge
STEADY = 0.01  # largest supply dip, as a fraction, in the enable case

# A reference below this is the zero-current state, not a running bias.
LIVE_REFERENCE = 1e-6


class WaveformError(ValueError):
    pass


def read_waveform(path, columns=COLUMNS):
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such waveform file") from None
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: header lacks {', '.join(missing)}")

    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(row)} fields, header has {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: non-numeric data") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: data holds nan or inf")

    waveform = {name: table[:, header.index(name)] for name in columns}
    if np.any(np.diff(waveform["time"]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return waveform


def first_crossing(time, signal, level):
    """Interpolated time at which signal first reaches level from below, or None."""
    above = np.nonzero(signal >= level)[0]
    if above.size == 0:
        return None
    index = above[0]
    if index == 0:
        return float(time[0])
    t0, t1 = time[index - 1], time[index]
    y0, y1 = signal[index - 1], signal[index]
    return float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))


def settle_time(time, current, reference, start, stop, band=BAND):
    """Time after which current stays within band of reference over [start, stop], or None."""
    if not math.isfinite(reference) or reference < LIVE_REFERENCE:
        return None
    inside = (time >= start) & (time <= stop)
    window_time = time[inside]
    error = np.abs(current[inside] - reference) - band * reference
    if window_time.size < 2 or error[-1] > 0:
        return None

    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return float(start)
    last = outside[-1]
    t0, t1 = window_time[last], window_time[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + e0 * (t1 - t0) / (e0 - e1))


def event_times(time, signal, final, fraction, name):
    """Times at which signal passes fraction and the ramp-end fraction of final, rising from below."""
    level = fraction * final
    if signal[0] >= level:
        raise WaveformError(f"{name} starts at {signal[0]:.4g} V, above its {fraction:.0%} point")
    start = first_crossing(time, signal, level)
    end = first_crossing(time, signal, RAMP_END_FRACTION * final)
    if start is None or end is None:
        raise WaveformError(f"{name} never reaches {RAMP_END_FRACTION:.0%} of {final:.4g} V")
    return start, end


def measure(waveform, enable=False, window=WINDOW):
    time = waveform["time"]
    supply = waveform["v(vdd)"]
    final = supply[-1]
    if final <= 0:
        raise WaveformError("supply never rises")

    if enable:
        if np.min(supply) < (1 - STEADY) * final:
            raise WaveformError(f"supply dips to {np.min(supply):.4g} V, not steady at {final:.4g} V")
        t_event, t_end = event_times(time, waveform[ENABLE_COLUMN], final, ENABLE_FRACTION, "en")
    else:
        t_event, t_end = event_times(time, supply, final, SUPPLY_FRACTION, "supply")
    stop = t_end + window
    if time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"waveform ends at {time[-1]:.4g} s, before the window ends at {stop:.4g} s")

    figures = {}
    reference = float(waveform["iref_col"][-1])
    settled = settle_time(time, waveform["i(vib)"], reference, t_event, stop)
    if settled is not None:
        figures["t_start_us"] = (settled - t_event) * 1e6
    end = np.nonzero(time <= stop)[0][-1]
    figures["startup_ua"] = float(waveform["startup"][end]) * 1e6
    return figures


def main(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m duftia.bias_start")
    parser.add_argument("--enable", action="store_true",
                        help="time from en crossing half of vdd, at a steady supply")
    options = parser.parse_args(argv)
    folder = run_folder("bias_start")
    if not folder:
        return 2
    columns = COLUMNS + (ENABLE_COLUMN,) if options.enable else COLUMNS
    try:
        waveform = read_waveform(os.path.join(folder, WAVEFORM_FILE), columns)
        figures = measure(waveform, enable=options.enable)
    except WaveformError as error:
        print(f"bias_start: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
