"""Spectrum of the drive port over the end of a transient of the running oscillator.

The record is resampled to a uniform 5 ps step by linear interpolation, which puts the
Nyquist frequency at 100 GHz, far above the 3 GHz that is read. A line is a local maximum
of the Hann-windowed spectrum with the power of the window's main lobe (five bins) summed,
scaled so that the sum is the tone's squared peak amplitude. The sum does not depend on where
the tone falls between bins, so a level holds to about 0.01 dB.

The carrier frequency comes from the ratio of the two largest bins of its lobe, which for a
Hann window gives the offset from the larger bin exactly for a steady tone. Over the default
1 us window a bin is 1 MHz (2,268 ppm at 441 MHz), and a steady tone between bins is found
within 0.01 ppm. On a simulated record the figure is limited by the drift of the frequency
and amplitude inside the window rather than by the bin.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from duftia import running
from duftia.post import report, run_folder

WINDOW_S = 1e-6
STEP_S = 5e-12
MIN_STEPS = 1000

CARRIER_BAND_HZ = (300e6, 600e6)
HARMONICS = (2, 3, 4, 5)
SPUR_BAND_HZ = (0.6e9, 3e9)
SPUR_EXCLUDED = (2, 3, 4, 5, 6)
HARMONIC_SHARE = 0.01
LOBE_BINS = 2

# A line must stand this far above the band's floor to count as a carrier or a spur.
LINE_MARGIN_DB = 10.0


class SpectrumError(running.RunningError):
    pass


# SPECTRUM

class Spectrum:
    """Hann-windowed spectrum of the last window_s of a record, in V^2 of peak amplitude."""

    def __init__(self, time, signal, window_s=WINDOW_S, step_s=STEP_S):
        if not window_s >= MIN_STEPS * step_s:
            raise SpectrumError(f"window of {window_s * 1e6:g} us is shorter than "
                                f"{MIN_STEPS} steps of {step_s * 1e12:g} ps")
        span = time[-1] - time[0]
        if span < window_s * (1 - 1e-9):
            raise SpectrumError(f"record of {span * 1e6:.4g} us is shorter than the "
                                f"{window_s * 1e6:.4g} us window")
        count = int(round(window_s / step_s))
        grid = time[-1] - count * step_s + step_s * np.arange(count)
        samples = np.interp(grid, time, signal)
        samples -= np.mean(samples)

        # Periodic Hann window, so that a tone on a bin has a lobe of exactly three bins.
        taper = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
        self.power = 4 * np.abs(np.fft.rfft(samples * taper)) ** 2 / (count * np.sum(taper ** 2))
        self.window_s = count * step_s
        self.bin_hz = 1 / self.window_s

        # Lines
        self.lobes = np.convolve(self.power, np.ones(2 * LOBE_BINS + 1), mode="same")
        inner = np.arange(LOBE_BINS, len(self.power) - LOBE_BINS)
        peak = ((self.power[inner] > self.power[inner - 1])
                & (self.power[inner] >= self.power[inner + 1]))
        self.peaks = inner[peak]
        self.levels = self.lobes[self.peaks]
        self.frequencies = np.array([self.refine(index) for index in self.peaks])

    def refine(self, index):
        """Line frequency from the ratio of the lobe's two largest bins (Hann window)."""
        left, right = self.power[index - 1], self.power[index + 1]
        side = 1 if right > left else -1
        ratio = np.sqrt(max(right, left) / self.power[index])
        return (index + side * (2 * ratio - 1) / (1 + ratio)) * self.bin_hz

    def bins(self, low_hz, high_hz):
        index = np.arange(len(self.power))
        return (index * self.bin_hz >= low_hz) & (index * self.bin_hz <= high_hz)

    def floor(self, selected):
        """Mean reading of the line measure on the noise of the selected bins.

        Bins of noise under a Hann window follow an exponential law, so the median bin is
        ln 2 of the mean bin, and a lobe holds five bins.
        """
        if not np.any(selected):
            raise SpectrumError("no bins to take a floor from")
        return (2 * LOBE_BINS + 1) * np.median(self.power[selected]) / np.log(2)

    def lines(self, low_hz, high_hz):
        inside = (self.frequencies >= low_hz) & (self.frequencies <= high_hz)
        return self.frequencies[inside], self.levels[inside]


def near_harmonic(frequency, carrier, orders):
    return np.any([np.abs(frequency - order * carrier) <= HARMONIC_SHARE * order * carrier
                   for order in orders], axis=0)


def decibels(ratio):
    return 10 * np.log10(ratio)


# FIGURES

def measure(time, signal, series, window_s=WINDOW_S):
    """Carrier, harmonics and largest spur, with a note when the spur band holds no line."""
    spectrum = Spectrum(time, signal, window_s)

    # Carrier
    frequencies, levels = spectrum.lines(*CARRIER_BAND_HZ)
    threshold = spectrum.floor(spectrum.bins(*CARRIER_BAND_HZ)) * 10 ** (LINE_MARGIN_DB / 10)
    above = levels > threshold
    if not np.any(above):
        raise SpectrumError(f"no carrier line between {CARRIER_BAND_HZ[0] / 1e6:g} and "
                            f"{CARRIER_BAND_HZ[1] / 1e6:g} MHz")
    strongest = np.flatnonzero(above)[np.argmax(levels[above])]
    carrier, carrier_level = frequencies[strongest], levels[strongest]
    figures = {"carrier_mhz": carrier / 1e6,
               "carrier_ppm": (carrier / series - 1) * 1e6,
               "carrier_dbv": decibels(carrier_level)}

    # Harmonics
    # A zone without a local maximum holds only the skirts of other lines, and its largest
    # lobe reading is taken instead, so the figure is still an upper bound.
    for order in HARMONICS:
        low, high = (1 - HARMONIC_SHARE) * order * carrier, (1 + HARMONIC_SHARE) * order * carrier
        _, levels = spectrum.lines(low, high)
        if len(levels):
            level = np.max(levels)
        else:
            zone = spectrum.bins(low, high)
            if not np.any(zone):
                raise SpectrumError(f"harmonic {order} lies beyond the spectrum")
            level = np.max(spectrum.lobes[zone])
        figures[f"h{order}_dbc"] = decibels(level / carrier_level)
    figures["harmonic_dbc"] = max(figures[f"h{order}_dbc"] for order in HARMONICS)

    # Spur
    band = spectrum.bins(*SPUR_BAND_HZ)
    index = np.arange(len(spectrum.power))
    band &= ~near_harmonic(index * spectrum.bin_hz, carrier, SPUR_EXCLUDED)
    floor = spectrum.floor(band)
    frequencies, levels = spectrum.lines(*SPUR_BAND_HZ)
    free = ~near_harmonic(frequencies, carrier, SPUR_EXCLUDED)
    frequencies, levels = frequencies[free], levels[free]
    note = None
    if len(levels) and np.max(levels) > floor * 10 ** (LINE_MARGIN_DB / 10):
        worst = np.argmax(levels)
        figures["spur_dbc"] = decibels(levels[worst] / carrier_level)
        figures["spur_ghz"] = frequencies[worst] / 1e9
    else:
        figures["spur_dbc"] = decibels(floor / carrier_level)
        note = (f"no line above the floor between {SPUR_BAND_HZ[0] / 1e9:g} and "
                f"{SPUR_BAND_HZ[1] / 1e9:g} GHz, so spur_dbc is the floor and spur_ghz is not given")
    figures["spur_floor_dbc"] = decibels(floor / carrier_level)

    figures["window_us"] = spectrum.window_s * 1e6
    figures["bin_mhz"] = spectrum.bin_hz / 1e6
    return figures, note


def main(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m duftia.spectrum")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--window-us", type=float, default=WINDOW_S * 1e6,
                        help="span at the end of the record, in us (default 1)")
    options = parser.parse_args(argv)
    folder = options.folder or run_folder("duftia.spectrum")
    if not folder:
        return 2
    try:
        time, drive = running.load(Path(folder) / running.DATA_FILE)
        series = running.read_series(Path(folder) / running.SERIES_FILE)
        figures, note = measure(time, drive, series, options.window_us * 1e-6)
    except running.RunningError as error:
        print(f"duftia.spectrum: {error}", file=sys.stderr)
        return 2
    report(figures)
    if note:
        print(f"duftia.spectrum: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
