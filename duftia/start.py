import sys
from pathlib import Path

import numpy as np

from duftia import buffer, running
from duftia.post import report, run_folder

# A cycle counts only near the resonator's period, so that chatter of the self-biased
# buffer before the oscillation has grown is not taken for the clock.
PERIOD_TOLERANCE = 0.01

ENVELOPE_PERIODS = 20
SAMPLES_PER_PERIOD = 32
RAMP_END_FRACTION = 0.99

# The growth rate is fitted where the amplitude is well above the seed and well below
# limiting.
FIT_LOW = 0.01
FIT_HIGH = 0.3
FIT_WINDOWS = 3


class StartError(ValueError):
    pass


# CLOCK

def supply_time(time, vdd, fraction):
    reached = np.flatnonzero(vdd >= fraction * vdd[-1])
    if vdd[-1] <= 0 or len(reached) == 0:
        raise StartError("the supply never rises")
    return time[reached[0]]


def clock_cycles(time, vdd, out, frequency):
    """Each clock cycle as (rise, duty_pct, period over the resonator's, good)."""
    table = []
    for cycle in buffer.cycles(time, vdd, out):
        duty = buffer.duty_pct(cycle)
        ratio = (cycle[2] - cycle[0]) * frequency
        good = (buffer.DUTY_MIN_PCT <= duty <= buffer.DUTY_MAX_PCT
                and abs(ratio - 1) <= PERIOD_TOLERANCE)
        table.append((cycle[0], duty, ratio, good))
    return table


def clock_start(time, vdd, table, frequency):
    """From 90% of the final supply to the first cycle after which every cycle is good."""
    if not table:
        return None
    bad = [k for k, row in enumerate(table) if not row[3]]
    first = bad[-1] + 1 if bad else 0
    if len(table) - first < buffer.SETTLED_CYCLES:
        return None

    # The clock must still run at the end of the record.
    if time[-1] - (table[-1][0] + table[-1][2] / frequency) > 2 / frequency:
        return None
    return table[first][0] - supply_time(time, vdd, buffer.START_FRACTION)


# DRIVE ENVELOPE

def envelope(time, drive, frequency, start, periods=ENVELOPE_PERIODS):
    """Window centres and peak amplitude of the resonator's tone in res_drv, after start."""
    span = periods / frequency
    count = int((time[-1] - start) // span)
    if count < 1:
        raise StartError(f"the record holds no {periods}-cycle window after the ramp")
    centres, amplitudes = [], []
    points = periods * SAMPLES_PER_PERIOD
    for k in range(count):
        t = start + k * span + np.arange(points) * span / points
        v = np.interp(t, time, drive)

        # A straight line is taken out and a Hann window applied, since the DC level still
        # drifts after the ramp and would leak into the tone.
        v = v - np.polyval(np.polyfit(t, v, 1), t)
        window = np.hanning(points)
        tone = np.sum(window * v * np.exp(-2j * np.pi * frequency * t)) / np.sum(window)
        centres.append(t[0] + span / 2)
        amplitudes.append(2 * abs(tone))
    return np.array(centres), np.array(amplitudes)


def growth_rate(centres, amplitudes):
    """Exponential growth rate in 1/s from the windows between FIT_LOW and FIT_HIGH of the end."""
    final = amplitudes[-1]
    inside = np.flatnonzero((amplitudes > FIT_LOW * final) & (amplitudes < FIT_HIGH * final))
    if len(inside) < FIT_WINDOWS:
        return None

    # Only the last unbroken run is fitted, because the seed can dip before it grows.
    run = np.split(inside, np.flatnonzero(np.diff(inside) > 1) + 1)[-1]
    if len(run) < FIT_WINDOWS:
        return None
    return float(np.polyfit(centres[run], np.log(amplitudes[run]), 1)[0])


# FIGURES

def measure(time, vdd, out, drive_time, drive, frequency):
    table = clock_cycles(time, vdd, out, frequency)
    figures = {"clock_cycles": len(table), "good_cycles": sum(row[3] for row in table)}
    start = clock_start(time, vdd, table, frequency)
    if start is not None:
        figures["t_clock_us"] = 1e6 * start
    if len(table) >= buffer.SETTLED_CYCLES:
        figures["duty_end_pct"] = float(np.mean([row[1] for row in table[-buffer.SETTLED_CYCLES:]]))

    # The first window opens one window after the ramp, so that the ramp's own corner
    # is not read as a tone.
    ramp_end = supply_time(time, vdd, RAMP_END_FRACTION) + ENVELOPE_PERIODS / frequency
    centres, amplitudes = envelope(drive_time, drive, frequency, ramp_end)
    figures["drive_vpp_end"] = 2 * float(amplitudes[-1])
    figures["drive_growth"] = float(amplitudes[-1] / amplitudes[0])
    rate = growth_rate(centres, amplitudes)
    if rate is not None:
        figures["growth_per_us"] = 1e-6 * rate
    return figures, table


def load_run(folder):
    folder = Path(folder)
    time, vdd, out, _ = buffer.load(folder / buffer.DATA_FILE)
    drive_time, drive = running.load(folder / running.DATA_FILE)
    frequency = running.read_series(folder / running.SERIES_FILE)
    return time, vdd, out, drive_time, drive, frequency


def write_cycles(path, table):
    with open(path, "w") as handle:
        handle.write("rise_us duty_pct period_ratio good\n")
        for rise, duty, ratio, good in table:
            handle.write(f"{1e6 * rise:.6f} {duty:.3f} {ratio:.6f} {int(good)}\n")


# TABLE OF CORNERS

COLUMNS = [
    ("t_clock_us", "Clock from 90% vdd (us)", "{:.3f}"),
    ("duty_end_pct", "Duty, last 50 cycles (%)", "{:.1f}"),
    ("good_cycles", "Good cycles", "{:d}"),
    ("clock_cycles", "Clock cycles", "{:d}"),
    ("drive_vpp_end", "res_drv at end (Vpp)", "{:.3f}"),
    ("drive_growth", "Growth after the ramp", "{:.3g}"),
    ("growth_per_us", "Growth rate (1/us)", "{:.2f}"),
]


def table(folders):
    lines = ["| Corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for folder in folders:
        figures, _ = measure(*load_run(folder))
        cells = [form.format(figures[name]) if name in figures else "none"
                 for name, _, form in COLUMNS]
        lines.append(f"| {Path(folder).name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    errors = (StartError, buffer.WaveformError, running.RunningError)
    if argv[:1] == ["table"]:
        if len(argv) < 2:
            print("duftia.start: table needs run folders", file=sys.stderr)
            return 2
        try:
            print(table(argv[1:]))
        except errors as error:
            print(f"duftia.start: {error}", file=sys.stderr)
            return 2
        return 0

    folder = run_folder("duftia.start")
    if not folder:
        return 2
    try:
        figures, cycles = measure(*load_run(folder))
    except errors as error:
        print(f"duftia.start: {error}", file=sys.stderr)
        return 2
    write_cycles(Path(folder) / "cycles.txt", cycles)
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
