"""Loop gain, running amplitude and start-up time on the fitted model against Rm.

    python3 -m duftia.model_sweep [--rm 300,530,...] [--trim 00,01,10,11]

A signoff command bench of a record configuration: at its corner it fits the model at each trim
code (duftia.model), then runs the model with the resonator at each Rm. It writes sweep.md in
$SIGNOFF_DIR and prints the table.
"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from duftia import model
from duftia.model import ModelError

RM_OHM = (300, 530, 700, 900, 1100, 1300, 1500)
Q_UNLOADED = 1100.0
RM_NOMINAL = 530.0
SEED_V = 1e-3
SETTLED_CYCLES = 50
SETTLED_SPREAD = 0.02
START_FRACTION = 0.9
LONGEST_US = 40.0


# WAVEFORM

def cycle_swings(time, drive, frequency=model.F0):
    """(cycle end time, peak-to-peak) for every whole cycle of the drive port."""
    period = 1 / frequency
    count = int((time[-1] - time[0]) / period)
    if count < 2 * SETTLED_CYCLES:
        raise ModelError(f"the run holds {count} cycles, fewer than {2 * SETTLED_CYCLES}")
    index = np.searchsorted(time, time[0] + period * np.arange(count + 1))
    ends, swings = [], []
    for start, stop in zip(index[:-1], index[1:]):
        if stop - start < 4:
            raise ModelError("fewer than 4 samples in a cycle")
        piece = drive[start:stop]
        ends.append(time[stop - 1])
        swings.append(piece.max() - piece.min())
    return np.array(ends), np.array(swings)


def settle(time, drive):
    """Settled swing and the time it first reaches 90% of it, or None if still moving.

    Returns twice the fundamental's amplitude, the raw peak-to-peak and the start time. The
    model's tanh squares the wave and the gain stage's lead lifts its harmonics, so the raw
    peak-to-peak overstates the swing that the transistors show, and the fundamental is compared.
    """
    ends, swings = cycle_swings(time, drive)
    last = swings[-SETTLED_CYCLES:].mean()
    before = swings[-2 * SETTLED_CYCLES:-SETTLED_CYCLES].mean()
    if last <= 0 or abs(last - before) > SETTLED_SPREAD * last:
        return None
    reached = np.flatnonzero(swings >= START_FRACTION * last)
    window = (ends[-SETTLED_CYCLES - 1], ends[-1])
    first = 2 * abs(model.fundamental(time, drive, model.F0, *window))
    return float(first), float(last), float(ends[reached[0]])


def run_length(loop_gain, rm):
    """Transient length from the growth rate pi f0 (G - 1) / Q_loaded, in seconds."""
    if loop_gain is None or loop_gain <= 1:
        return None
    q_loaded = Q_UNLOADED * RM_NOMINAL / rm
    rate = math.pi * model.F0 * (loop_gain - 1) / q_loaded
    return min(LONGEST_US * 1e-6, 2 * math.log(0.3 / SEED_V) / rate + 0.5e-6)


# RUNS

def model_loop(folder, root, params, rm):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(model.SPICEINIT.format(root=root))
    model.run_ngspice(model.write_deck(Path(root) / "model/loop.spice", folder, "model_loop",
                                       model.model_lines(root, params) + [f".param rm={rm:g}"]))
    return model.oscillator_figures(folder)


def model_start(folder, root, params, rm, stop):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(model.SPICEINIT.format(root=root))
    model.run_ngspice(model.write_deck(Path(root) / "model/start.spice", folder, "model_start",
                                       model.model_lines(root, params)
                                       + [f".param rm={rm:g} stop={stop:.4g}"]))
    time, (drive,) = model.read_real(folder / "start.txt", 1, min_rows=100)
    return settle(time, drive)


def sweep_trim(folder, root, env, trim, rm_values):
    folder = Path(folder) / f"trim{trim}"
    folder.mkdir(parents=True, exist_ok=True)
    params, _, figures, _ = model.fit_corner(folder, root, env["SIGNOFF_HEADER"],
                                             env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]), trim)
    rows = []
    for rm in rm_values:
        run = folder / f"rm{rm:g}"
        loop = model_loop(run, root, params, rm)
        gain = loop.get("loop_gain")
        stop = run_length(gain, rm)
        settled = model_start(run, root, params, rm, stop) if stop else None
        rows.append({"trim": trim, "rm": rm, "ibias_ua": figures["ibias_ua"], "loop_gain": gain,
                     "f_offset_ppm": loop.get("f_offset_ppm"),
                     "amp_vpp": settled[0] if settled else None,
                     "raw_vpp": settled[1] if settled else None,
                     "start_us": settled[2] * 1e6 if settled else None,
                     "stop_us": stop * 1e6 if stop else None})
    return rows


def table(rows, corner):
    def show(value, form):
        return "none" if value is None else format(value, form)
    lines = [f"Model sweep at {corner} (model fitted to the extracted core at each trim code)", "",
             "| Trim | Rm (ohm) | ibias (uA) | Loop gain | Phase zero (ppm) | Drive port, fundamental (Vpp) | Drive port, raw (Vpp) | Start (us) | Run (us) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['trim']} | {row['rm']:g} | {row['ibias_ua']:.1f} | {show(row['loop_gain'], '.2f')} "
                     f"| {show(row['f_offset_ppm'], '.0f')} | {show(row['amp_vpp'], '.3f')} | {show(row['raw_vpp'], '.3f')} "
                     f"| {show(row['start_us'], '.2f')} | {show(row['stop_us'], '.1f')} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duftia.model_sweep")
    parser.add_argument("--rm", default=",".join(str(value) for value in RM_OHM))
    parser.add_argument("--trim", default=",".join(model.TRIM_CODES))
    options = parser.parse_args(argv)
    root = Path.cwd()
    try:
        env = model.environment()
        rm_values = [float(value) for value in options.rm.split(",")]
        trims = options.trim.split(",")
        for trim in trims:
            model.trim_levels(trim, 1.8)
        folder = Path(env["SIGNOFF_DIR"])
        # One folder and one single-threaded ngspice run for each trim code
        with ThreadPoolExecutor(max_workers=len(trims)) as pool:
            results = list(pool.map(lambda trim: sweep_trim(folder, root, env, trim, rm_values), trims))
    except (ModelError, ValueError) as error:
        print(f"duftia.model_sweep: {error}", file=sys.stderr)
        return 1
    rows = [row for result in results for row in result]
    text = table(rows, os.environ.get("SIGNOFF_CORNER", "this corner"))
    (folder / "sweep.md").write_text(text)
    for line in text.splitlines():
        print(f"* {line}" if line else "*")
    nominal = [row for row in rows if row["trim"] == "00" and row["rm"] == min(rm_values, key=lambda rm: abs(rm - RM_NOMINAL))]
    if nominal and nominal[0]["amp_vpp"] is not None:
        print(f"amp_vpp_nominal = {nominal[0]['amp_vpp']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
