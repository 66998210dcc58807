"""Loop transmission from Tian's two injections at a loop break.

    python3 -m duftia.loop [RUN_DIR]            oscillator loop: loop_gain, f_offset_ppm
    python3 -m duftia.loop --margin [RUN_DIR]   negative-feedback loop: pm_deg, f_unity_ghz
    python3 -m duftia.loop --package [RUN_DIR]  loops through the package: BREAK_gain for each
                                                tian_BREAK.txt, and pkg_gain, their largest
    python3 -m duftia.loop --budget RUN_DIR...  Markdown table of |L| and its phase at the
                                                budget's frequencies, drive port and booster

RUN_DIR defaults to $SIGNOFF_DIR. The deck breaks the loop between node a, where the loop
signal returns (the amplifier output), and node b, where it leaves (the resonator drive port),
and copies this pattern (tests/cases/loop_synthetic.spice):

    vtian b a dc 0 ac 1
    itian 0 a dc 0 ac 0
    .csparam lm = {lm}
    .csparam cm = {cm}
    .control
    set wr_singlescale
    set wr_vecnames
    let fseries = 1/(2*pi*sqrt(lm*cm))
    wrdata series.txt fseries
    let fstart = fseries*0.999
    let fstop = fseries*1.001
    ac lin 4001 $&fstart $&fstop
    let va1 = v(a)
    let vb1 = v(b)
    let it1 = i(vtian)
    set injection = $curplot
    alter @vtian[acmag] = 0
    alter @itian[acmag] = 1
    ac lin 4001 $&fstart $&fstop
    let va2 = v(a)
    let vb2 = v(b)
    let it2 = i(vtian)
    wrdata tian.txt {$injection}.va1 {$injection}.vb1 {$injection}.it1 va2 vb2 it2
    .endc

tian.txt holds a header line, then frequency and the real and imaginary parts of the six
vectors. series.txt holds the series-resonance frequency in its last column. The margin mode
reads only tian.txt, from any sweep (ac dec for the TIA loop).

With A = v(a) and J = i(vtian), run 1 with the voltage injection and run 2 with the current
injection, Tian's result is T = -X/(1 + X) with X = 2(J2 A1 - J1 A2) + A1 + J2. In admittance
terms at the break, T = (y12 + y21)/(y11 + y22), so it does not depend on the loop direction,
and L = -T is exactly 1 where the closed loop has a natural frequency.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

TIAN_FILE = "tian.txt"
SERIES_FILE = "series.txt"
VECTORS = ("va1", "vb1", "it1", "va2", "vb2", "it2")
PROBE_TOLERANCE = 1e-6


class LoopError(Exception):
    pass


# FILES

def read_numeric(path, columns=None, min_rows=1):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: file not found")
    lines = path.read_text(errors="replace").splitlines()
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows or number > 1:
                raise LoopError(f"{path}: line {number} is not numeric") from None
            continue  # header of vector names
    if len(rows) < min_rows:
        raise LoopError(f"{path}: needs at least {min_rows} data rows, has {len(rows)}")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or (columns is not None and widths != {columns}):
        expected = f"{columns} columns" if columns is not None else "equal rows"
        raise LoopError(f"{path}: rows have {sorted(widths)} columns, expected {expected}")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise LoopError(f"{path}: data contains nan or inf")
    return values


def read_tian(folder, name=TIAN_FILE):
    """Frequency and the six complex probe vectors of the two runs."""
    path = Path(folder) / name
    values = read_numeric(path, 1 + 2 * len(VECTORS), min_rows=2)
    frequency = values[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"{path}: frequency is not positive and rising")
    data = {"frequency": frequency}
    for index, name in enumerate(VECTORS):
        data[name] = values[:, 1 + 2 * index] + 1j * values[:, 2 + 2 * index]

    # A swapped or scaled probe would give a plausible but wrong T, so the injected
    # voltage is checked against the contract before anything is computed
    scale = 1.0 + np.max(np.abs(np.concatenate([data["va1"], data["va2"]])))
    if np.max(np.abs(data["vb1"] - data["va1"] - 1)) > PROBE_TOLERANCE * scale:
        raise LoopError(f"{path}: v(b) - v(a) is not 1 in the voltage run; "
                        "the probe must be 'vtian b a dc 0 ac 1'")
    if np.max(np.abs(data["vb2"] - data["va2"])) > PROBE_TOLERANCE * scale:
        raise LoopError(f"{path}: v(b) differs from v(a) in the current run; "
                        "vtian must have acmag 0 there")
    return data


def read_series(folder):
    path = Path(folder) / SERIES_FILE
    values = read_numeric(path)
    frequency = values[0, -1]
    if frequency <= 0:
        raise LoopError(f"{path}: series-resonance frequency {frequency:g} is not positive")
    return frequency


# TIAN

def return_ratio(data):
    """Tian's return ratio T, positive at DC for a negative-feedback loop."""
    mixed = 2 * (data["it2"] * data["va1"] - data["it1"] * data["va2"]) \
        + data["va1"] + data["it2"]
    return -mixed / (1 + mixed)


def phase_zero_crossings(frequency, transmission):
    """(frequency, |L|) at every zero crossing of the phase of L with a positive real part."""
    imaginary = transmission.imag
    real = transmission.real
    crossings = []
    for k in range(len(frequency) - 1):
        upward = imaginary[k] <= 0 < imaginary[k + 1]
        downward = imaginary[k] >= 0 > imaginary[k + 1]
        if not (upward or downward) or real[k] <= 0 or real[k + 1] <= 0:
            continue
        phase = np.angle(transmission[k:k + 2])
        fraction = 0.0 if phase[0] == phase[1] else phase[0] / (phase[0] - phase[1])
        magnitude = np.abs(transmission[k:k + 2])
        crossings.append((frequency[k] + fraction * (frequency[k + 1] - frequency[k]),
                          magnitude[0] + fraction * (magnitude[1] - magnitude[0])))
    return crossings


def oscillator_figures(folder):
    data = read_tian(folder)
    series = read_series(folder)
    transmission = -return_ratio(data)
    crossings = phase_zero_crossings(data["frequency"], transmission)
    if not crossings:
        return {}
    frequency, gain = max(crossings, key=lambda crossing: crossing[1])
    return {"loop_gain": gain, "f_offset_ppm": (frequency - series) / series * 1e6}


def unity_crossings(frequency, ratio):
    """(frequency, phase margin in degrees) at every crossing of |T| = 1.

    The margin is the distance of the phase of T from 180 degrees of lag or of lead, since a
    crossing below an AC-coupled band carries lead."""
    phase = np.unwrap(np.angle(ratio))

    # The phase is referred to the frequency of largest |T|, because an AC-coupled loop starts
    # with up to 180 degrees of lead at the bottom of the sweep. A loop with T negative there
    # (positive feedback) is placed near -180 degrees, so that it reads a margin of 0 or less
    # instead of 360.
    peak = int(np.argmax(np.abs(ratio)))
    phase -= 2 * np.pi * np.round(phase[peak] / (2 * np.pi))
    if phase[peak] > np.pi / 2:
        phase -= 2 * np.pi
    level = np.log(np.abs(ratio))
    crossings = []
    for k in range(len(frequency) - 1):
        if (level[k] >= 0) == (level[k + 1] >= 0):
            continue
        fraction = level[k] / (level[k] - level[k + 1])
        log_frequency = np.log(frequency[k]) + fraction * np.log(frequency[k + 1] / frequency[k])
        margin = 180 - abs(np.degrees(phase[k] + fraction * (phase[k + 1] - phase[k])))
        crossings.append((np.exp(log_frequency), margin))
    return crossings


def margin_figures(folder):
    data = read_tian(folder)
    crossings = unity_crossings(data["frequency"], return_ratio(data))
    if not crossings:
        return {}
    frequency, margin = min(crossings, key=lambda crossing: crossing[1])
    return {"pm_deg": margin, "f_unity_ghz": frequency / 1e9}


# PACKAGE LOOPS
# A loop through the bonds can ring wherever its phase passes zero with gain to spare. Above
# PACKAGE_FROM_HZ every such crossing counts, and the largest |L| among them is the figure.
# A break whose phase never reaches zero there gives |L| where the phase comes nearest to zero,
# so that a figure never stands for nothing.
PACKAGE_BREAKS = ("drv", "boost", "vdd", "vss", "vdd_drv", "vss_drv")
PACKAGE_FROM_HZ = 0.6e9


def package_loop(frequency, transmission, from_hz=PACKAGE_FROM_HZ):
    """(figure, frequency, crossings) of one break above from_hz."""
    band = frequency >= from_hz
    if np.count_nonzero(band) < 2:
        raise LoopError(f"the sweep has fewer than two points above {from_hz / 1e9:g} GHz")
    frequency, transmission = frequency[band], transmission[band]
    crossings = phase_zero_crossings(frequency, transmission)
    if crossings:
        where, gain = max(crossings, key=lambda crossing: crossing[1])
        return gain, where, len(crossings)
    nearest = int(np.argmin(np.abs(np.angle(transmission))))
    return float(np.abs(transmission[nearest])), float(frequency[nearest]), 0


TRANSFER_FILE = "transfer.txt"
TRANSFER_BAND_HZ = (0.6e9, 2.5e9)


def rail_transfer(folder):
    """Input-referred current per volt in series with the vdd and the vss bond, in mA/V."""
    path = Path(folder) / TRANSFER_FILE
    values = read_numeric(path, 7, min_rows=2)
    frequency = values[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"{path}: frequency is not positive and rising")
    transimpedance = values[:, 1] + 1j * values[:, 2]
    if np.any(np.abs(transimpedance) == 0):
        raise LoopError(f"{path}: zero transimpedance")
    band = (frequency >= TRANSFER_BAND_HZ[0]) & (frequency <= TRANSFER_BAND_HZ[1])
    carrier = int(np.argmin(np.abs(frequency - 441e6)))
    if not np.any(band) or abs(frequency[carrier] / 441e6 - 1) > 0.02:
        raise LoopError(f"{path}: the sweep misses 441 MHz or {TRANSFER_BAND_HZ[0] / 1e9:g} "
                        f"to {TRANSFER_BAND_HZ[1] / 1e9:g} GHz")
    figures = {}
    for name, column in (("vdd", 3), ("vss", 5)):
        current = np.abs((values[:, column] + 1j * values[:, column + 1]) / transimpedance) * 1e3
        figures[f"{name}_in_ma_v_441m"] = float(current[carrier])
        figures[f"{name}_in_ma_v_max"] = float(np.max(current[band]))
    return figures


def package_figures(folder, breaks=PACKAGE_BREAKS):
    figures = {}
    for name in breaks:
        data = read_tian(folder, f"tian_{name}.txt")
        gain, where, count = package_loop(data["frequency"], -return_ratio(data))
        figures[f"{name}_gain"] = gain
        figures[f"{name}_ghz"] = where / 1e9
        figures[f"{name}_crossings"] = count
    figures["pkg_gain"] = max(figures[f"{name}_gain"] for name in breaks)
    figures.update(rail_transfer(folder))
    return figures


BUDGET_HZ = (0.44e9, 0.6e9, 1.0e9, 1.5e9, 2.0e9, 2.5e9)
BUDGET_BREAKS = ("drv", "boost")


def budget_table(folders, names=None):
    """|L| and phase of L in degrees at BUDGET_HZ, one row a run folder and break."""
    lines = ["| Run | Break | " + " | ".join(f"{f / 1e9:g} GHz" for f in BUDGET_HZ) + " |",
             "|---|---|" + "---|" * len(BUDGET_HZ)]
    for index, folder in enumerate(folders):
        name = names[index] if names else str(folder)
        for part in BUDGET_BREAKS:
            data = read_tian(folder, f"tian_{part}.txt")
            frequency, transmission = data["frequency"], -return_ratio(data)
            if frequency[0] > BUDGET_HZ[0] or frequency[-1] < BUDGET_HZ[-1]:
                raise LoopError(f"{folder}: the sweep does not span the budget's frequencies")
            cells = []
            for target in BUDGET_HZ:
                value = transmission[int(np.argmin(np.abs(np.log(frequency / target))))]
                cells.append(f"{abs(value):.2f} / {np.degrees(np.angle(value)):+.0f}")
            lines.append(f"| {name} | {part} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duftia.loop")
    parser.add_argument("--margin", action="store_true",
                        help="phase margin of a negative-feedback loop")
    parser.add_argument("--package", action="store_true",
                        help="loops through the package, one tian_BREAK.txt a break")
    parser.add_argument("--budget", nargs="+", metavar="RUN_DIR",
                        help="table of |L| and phase at the budget's frequencies")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    if options.budget:
        try:
            print(budget_table(options.budget))
        except LoopError as error:
            print(f"duftia.loop: {error}", file=sys.stderr)
            return 1
        return 0
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("duftia.loop: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if options.package:
            figures = package_figures(folder)
        elif options.margin:
            figures = margin_figures(folder)
        else:
            figures = oscillator_figures(folder)
    except LoopError as error:
        print(f"duftia.loop: {error}", file=sys.stderr)
        return 1
    if not figures:
        what = "|T| = 1" if options.margin else "phase zero of L with a positive real part"
        print(f"duftia.loop: no {what} in the sweep", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
