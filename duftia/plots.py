"""Datasheet plots from signoff sim run folders that `make plots` copies into one folder.

    python3 -m duftia.plots RUNS_DIR OUTPUT_DIR

RUNS_DIR holds tia_CORNER and model_CORNER for each corner of ZT_CORNERS, and loop_tt,
oscillator_tt, package_start_tt and phase_noise_tt.
"""

import sys
from pathlib import Path

import numpy as np

from duftia import edges, loop, model, phase_noise, running

ZT_CORNERS = ("tt", "ss_hot", "ff_hot")
PHASE_NOISE_TEMP_C = 27.0
CLOCK_CYCLES = 4


class PlotError(Exception):
    pass


def table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file not found")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable ({error})") from None
    if data.shape[1] < columns:
        raise PlotError(f"{path}: expected {columns} columns, found {data.shape[1]}")
    return data


def read_all(runs):
    data = {"zt": {}, "model": {}}
    for corner in ZT_CORNERS:
        data["zt"][corner] = table(runs / f"tia_{corner}" / "zt.txt", 4)
        frequency, (v_tia, _) = model.read_complex(runs / f"model_{corner}" / "model_forward.txt", 2,
                                                   min_rows=20)
        data["model"][corner] = (frequency, 20 * np.log10(np.abs(v_tia)))
    data["loop"] = loop.read_tian(runs / "loop_tt")
    data["series"] = loop.read_series(runs / "loop_tt")
    data["wave"] = table(runs / "oscillator_tt" / "oscillator.txt", 2)
    data["clock"] = edges.load(runs / "package_start_tt" / edges.DATA_FILE)
    data["drive"] = running.load(runs / "package_start_tt" / running.DATA_FILE)
    offsets = np.logspace(2, 8, 121)
    data["phase_noise"] = (offsets, phase_noise.spectrum(runs / "phase_noise_tt",
                                                         PHASE_NOISE_TEMP_C, offsets))
    return data


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs, out = (Path(argument) for argument in argv)
    out.mkdir(parents=True, exist_ok=True)
    try:
        data = read_all(runs)
    except (PlotError, loop.LoopError, model.ModelError, running.RunningError,
            phase_noise.PhaseNoiseError) as error:
        print(f"duftia.plots: {error}", file=sys.stderr)
        return 1

    # TRANSIMPEDANCE
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, color in zip(ZT_CORNERS, ("C0", "C1", "C2")):
        zt = data["zt"][corner]
        axis.semilogx(zt[:, 0], zt[:, 1], color=color, label=f"{corner}, extracted core")
        frequency, model_db = data["model"][corner]
        axis.semilogx(frequency, model_db, color=color, linestyle="--", linewidth=0.9,
                      label=f"{corner}, model")
    axis.axvline(441e6, color="gray", linewidth=0.5)
    axis.axhline(66, color="gray", linewidth=0.5, linestyle=":")
    axis.set_ylim(30, 85)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("v(tia_out) / i(res_sns) (dBohm)")
    axis.set_title("tia bench and model bench", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "transimpedance.png")
    plt.close(figure)

    # LOOP TRANSMISSION
    sweep = data["loop"]
    transmission = -loop.return_ratio(sweep)
    offset_ppm = (sweep["frequency"] / data["series"] - 1) * 1e6
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    magnitude.plot(offset_ppm, np.abs(transmission))
    magnitude.set_ylabel("|L|")
    magnitude.grid(True, linewidth=0.3)
    magnitude.set_title("loop bench, tt, extracted core", fontsize=9)
    phase.plot(offset_ppm, np.degrees(np.angle(transmission)))
    phase.axhline(0, color="gray", linewidth=0.5)
    phase.set_ylabel("phase of L (deg)")
    phase.set_xlabel("offset from series resonance (ppm)")
    phase.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop.png")
    plt.close(figure)

    # START-UP
    wave = data["wave"]
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(wave[:, 0] * 1e9, wave[:, 1], linewidth=0.3)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("v(res_drv) (V)")
    axis.set_title("oscillator bench, tt, extracted core", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "startup.png")
    plt.close(figure)

    # CLOCK AT WORKING AMPLITUDE
    time, clock, _ = data["clock"]
    drive_time, drive = data["drive"]
    start = time[-1] - CLOCK_CYCLES / model.F0
    shown = time >= start
    shown_drive = drive_time >= start
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot((time[shown] - start) * 1e9, clock[shown], label="clk_out, from vss_drv")
    axis.plot((drive_time[shown_drive] - start) * 1e9, drive[shown_drive], label="res_drv")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("package start, tt, extracted core, last cycles", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "clock.png")
    plt.close(figure)

    # PHASE-NOISE ESTIMATE
    offsets, level = data["phase_noise"]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(offsets, level, label="estimate, tt")
    axis.plot([1e3], [-85], marker="v", color="C3", linestyle="none", label="stretch row at 1 kHz")
    axis.axhline(-150, color="C3", linewidth=0.6, linestyle=":", label="stretch row, floor")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title("phase_noise bench, tt, extracted core: a Leeson-type LTI estimate", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png")
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
