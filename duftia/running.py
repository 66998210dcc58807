import sys
from pathlib import Path

import numpy as np

from duftia.post import report, run_folder

DATA_FILE = "drive.dat"
SERIES_FILE = "series.txt"
COLUMNS = ("time", "v(res_drv)")
CYCLES = 100

# A settled oscillation keeps its period within this share between the two halves of
# the window, and its swing within this share of the mean swing.
DRIFT_PPM = 20.0
SWING_SPREAD = 0.02


class RunningError(ValueError):
    pass


# INPUT

def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise RunningError(f"{path}: file not found")
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(name.lower() for name in header) != names:
            raise RunningError(f"{path}: header {' '.join(header) or '(empty)'} "
                               f"is not {' '.join(names)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RunningError(f"{path}: unreadable row ({error})") from None
    if data.size == 0 or data.shape[1] != len(names):
        raise RunningError(f"{path}: expected {len(names)} columns of data")
    if not np.all(np.isfinite(data)):
        raise RunningError(f"{path}: non-finite values")
    return data


def load(path):
    data = read_columns(path, COLUMNS)
    time, drive = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise RunningError(f"{path}: time does not increase")
    keep = np.concatenate((np.diff(time) > 0, [True]))
    return time[keep], drive[keep]


def read_series(path):
    path = Path(path)
    if not path.is_file():
        raise RunningError(f"{path}: file not found")
    try:
        values = np.loadtxt(path, ndmin=2, skiprows=1)
    except ValueError as error:
        raise RunningError(f"{path}: unreadable ({error})") from None
    if values.size == 0:
        raise RunningError(f"{path}: no series-resonance frequency")
    frequency = float(values[0, -1])
    if not np.isfinite(frequency) or frequency <= 0:
        raise RunningError(f"{path}: series-resonance frequency {frequency:g} is not positive")
    return frequency


# FREQUENCY

def rising_crossings(time, signal, level):
    below = signal < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    a = signal[index] - level
    b = signal[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * a / (a - b)


def measure(time, drive, series, cycles=CYCLES):
    """Running frequency over the last cycles of a settled drive-port waveform."""
    # The first level comes from the last quarter of the record, because a start from the
    # supply ramp leaves the early mean far below the running waveform.
    tail = time >= time[-1] - (time[-1] - time[0]) / 4
    crossings = rising_crossings(time, drive, np.mean(drive[tail]))
    if len(crossings) < cycles + 2:
        raise RunningError(f"{len(crossings)} rising crossings, {cycles + 2} needed")

    # The level is set again from the window itself, so a drifting DC level early in the
    # record cannot bias the crossings that are used.
    start = crossings[-cycles - 2]
    window = time >= start
    crossings = rising_crossings(time[window], drive[window], np.mean(drive[window]))
    if len(crossings) < cycles + 1:
        raise RunningError(f"{len(crossings)} rising crossings in the window, {cycles + 1} needed")
    crossings = crossings[-cycles - 1:]

    half = cycles // 2
    first = half / (crossings[half] - crossings[0])
    second = (cycles - half) / (crossings[-1] - crossings[half])
    if abs(second / first - 1) * 1e6 > DRIFT_PPM:
        raise RunningError(f"frequency still drifts by {(second / first - 1) * 1e6:.1f} ppm "
                           "between the halves of the window")

    swings = [np.ptp(drive[(time >= a) & (time < b)]) for a, b in zip(crossings[:-1], crossings[1:])]
    if np.ptp(swings) > SWING_SPREAD * np.mean(swings):
        raise RunningError("the amplitude has not settled in the window")

    frequency = cycles / (crossings[-1] - crossings[0])
    inside = (time >= crossings[0]) & (time <= crossings[-1])
    offset = (frequency / series - 1) * 1e6
    step = step_error_ppm(time[inside], frequency)
    return {"run_ppm": offset, "run_vpp": float(np.mean(swings)), "run_step_ppm": step,
            "run_corrected_ppm": offset - step}


def step_error_ppm(time, frequency):
    """Frequency error of trapezoidal integration over these time points, in ppm.

    Each step h lowers the frequency of a high-Q oscillation by (w h)^2/12 of itself, so the
    window as a whole is low by that share averaged over its steps by their length.
    """
    steps = np.diff(time)
    if len(steps) == 0 or np.any(steps <= 0):
        raise RunningError("no increasing time steps to judge the step error by")
    omega = 2 * np.pi * frequency
    return float(-1e6 * omega ** 2 * np.sum(steps ** 3) / (12 * np.sum(steps)))


def main():
    folder = run_folder("duftia.running")
    if not folder:
        return 2
    try:
        figures = measure(*load(Path(folder) / DATA_FILE), read_series(Path(folder) / SERIES_FILE))
    except RunningError as error:
        print(f"duftia.running: {error}", file=sys.stderr)
        return 2
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
