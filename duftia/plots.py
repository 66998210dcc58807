"""Datasheet plots from signoff sim runs at the typical corner.

    python3 -m duftia.plots TIA_RUN LOOP_RUN OSCILLATOR_RUN OUTPUT_DIR
"""

import sys
from pathlib import Path

import numpy as np

from duftia import loop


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


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tia_run, loop_run, oscillator_run, out = (Path(a) for a in argv)
    out.mkdir(parents=True, exist_ok=True)
    try:
        zt = table(tia_run / "zt.txt", 4)
        sweep = loop.read_tian(loop_run)
        frequency = sweep["frequency"]
        series = loop.read_series(loop_run)
        wave = table(oscillator_run / "oscillator.txt", 2)
    except (PlotError, loop.LoopError) as error:
        print(f"duftia.plots: {error}", file=sys.stderr)
        return 1

    # TRANSIMPEDANCE
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(zt[:, 0], zt[:, 1], label="tia_out")
    axis.semilogx(zt[:, 0], zt[:, 2], label="res_drv")
    axis.axvline(441e6, color="gray", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.set_title("tia bench, tt, extracted core", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "transimpedance.png")
    plt.close(figure)

    # LOOP TRANSMISSION
    transmission = -loop.return_ratio(sweep)
    offset_ppm = (frequency / series - 1) * 1e6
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
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(wave[:, 0] * 1e9, wave[:, 1], linewidth=0.3)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("v(res_drv) (V)")
    axis.set_title("oscillator bench, tt, extracted core", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "startup.png")
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
