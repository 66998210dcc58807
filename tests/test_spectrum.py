import math

import numpy as np
import pytest

from duftia import running, spectrum

F_SERIES = 1 / (2 * math.pi * math.sqrt(210.40e-6 * 0.61904e-15))
CARRIER_HZ = 441e6
AMPLITUDE = 0.05


# SYNTHETIC WAVES

def record(tones, duration=1.2e-6, step=20e-12, noise=1e-6, seed=1):
    """Drive-port voltage as (frequency, level in dB against AMPLITUDE, phase) tones."""
    time = np.arange(0.0, duration, step)
    wave = np.full_like(time, 1.39)
    for frequency, level_db, phase in tones:
        wave += AMPLITUDE * 10 ** (level_db / 20) * np.sin(2 * np.pi * frequency * time + phase)
    wave += noise * np.random.default_rng(seed).standard_normal(len(time))
    return time, wave


def carrier(frequency=CARRIER_HZ):
    return (frequency, 0.0, 0.3)


def measure(tones, **options):
    figures, _ = spectrum.measure(*record(tones, **options), F_SERIES)
    return figures


def write_run(folder, time, wave, header="time v(res_drv)"):
    with open(folder / running.DATA_FILE, "w") as handle:
        handle.write(f" {header}\n")
        for row in zip(time, wave):
            handle.write(f" {row[0]:.10e} {row[1]:.10e}\n")
    (folder / running.SERIES_FILE).write_text(f" yes fseries\n 1.0 {F_SERIES:.10e}\n")


# LEVELS

def test_carrier_harmonic_and_spur():
    figures = measure([carrier(), (3 * CARRIER_HZ, -20.0, 1.0), (1.7e9, -35.0, 0.2)])
    assert figures["carrier_mhz"] == pytest.approx(441.0, abs=1e-5)
    assert figures["carrier_ppm"] == pytest.approx((CARRIER_HZ / F_SERIES - 1) * 1e6, abs=0.01)
    assert figures["carrier_dbv"] == pytest.approx(20 * math.log10(AMPLITUDE), abs=0.1)
    assert figures["h3_dbc"] == pytest.approx(-20.0, abs=0.5)
    assert figures["harmonic_dbc"] == figures["h3_dbc"]
    for order in (2, 4, 5):
        assert figures[f"h{order}_dbc"] < -100
    assert figures["spur_dbc"] == pytest.approx(-35.0, abs=0.5)
    assert figures["spur_ghz"] == pytest.approx(1.7, abs=1e-4)
    assert figures["window_us"] == pytest.approx(1.0)
    assert figures["bin_mhz"] == pytest.approx(1.0)


def test_spur_stronger_than_the_harmonic():
    figures = measure([carrier(), (3 * CARRIER_HZ, -35.0, 1.0), (1.7e9, -20.0, 0.2)])
    assert figures["harmonic_dbc"] == pytest.approx(-35.0, abs=0.5)
    assert figures["spur_dbc"] == pytest.approx(-20.0, abs=0.5)
    assert figures["spur_ghz"] == pytest.approx(1.7, abs=1e-4)


@pytest.mark.parametrize("second, fourth", [(-30.0, -25.0), (-25.0, -30.0)])
def test_worst_harmonic(second, fourth):
    figures = measure([carrier(), (2 * CARRIER_HZ, second, 0.4), (4 * CARRIER_HZ, fourth, 0.9)])
    assert figures["h2_dbc"] == pytest.approx(second, abs=0.5)
    assert figures["h4_dbc"] == pytest.approx(fourth, abs=0.5)
    assert figures["harmonic_dbc"] == pytest.approx(-25.0, abs=0.5)


@pytest.mark.parametrize("first, second", [(-40.0, -30.0), (-30.0, -40.0)])
def test_worst_spur(first, second):
    figures = measure([carrier(), (1.2e9, first, 0.4), (2.1e9, second, 0.9)])
    assert figures["spur_dbc"] == pytest.approx(-30.0, abs=0.5)
    assert figures["spur_ghz"] == pytest.approx(1.2 if first > second else 2.1, abs=1e-4)


@pytest.mark.parametrize("other_db", [-8.0, 8.0])
def test_strongest_line_in_the_band_is_the_carrier(other_db):
    figures = measure([carrier(), (350e6, other_db, 0.5)])
    assert figures["carrier_mhz"] == pytest.approx(441.0 if other_db < 0 else 350.0, abs=1e-5)
    level = max(0.0, other_db) + 20 * math.log10(AMPLITUDE)
    assert figures["carrier_dbv"] == pytest.approx(level, abs=0.1)


@pytest.mark.parametrize("offset_bins", [0.25, 0.5, 0.75])
def test_tone_between_bins(offset_bins):
    frequency = CARRIER_HZ + offset_bins * 1e6
    figures = measure([carrier(frequency), (3 * frequency + 0.37e6, -20.0, 1.0)])
    assert figures["carrier_ppm"] == pytest.approx((frequency / F_SERIES - 1) * 1e6, abs=0.01)
    assert figures["carrier_dbv"] == pytest.approx(20 * math.log10(AMPLITUDE), abs=0.1)
    assert figures["h3_dbc"] == pytest.approx(-20.0, abs=0.5)


def test_harmonic_within_one_percent_and_line_three_percent_away():
    near = 3 * CARRIER_HZ * 1.0095
    far = 3 * CARRIER_HZ * 1.03
    figures = measure([carrier(), (near, -30.0, 1.0), (far, -40.0, 0.2)])
    assert figures["h3_dbc"] == pytest.approx(-30.0, abs=0.5)
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.5)
    assert figures["spur_ghz"] == pytest.approx(far / 1e9, abs=1e-4)


def test_clean_band_gives_the_floor_not_zero():
    figures, note = spectrum.measure(*record([carrier()], noise=1e-5), F_SERIES)
    assert "spur_ghz" not in figures
    assert figures["spur_dbc"] == figures["spur_floor_dbc"]
    # 1e-5 V rms of white noise spread over 25 GHz, summed over five 1 MHz bins and counted
    # as a squared peak amplitude (twice the power)
    expected = 10 * math.log10(2 * 5 * 1e6 * 1e-10 / 25e9 / AMPLITUDE ** 2)
    assert figures["spur_dbc"] == pytest.approx(expected, abs=1.0)
    assert "floor" in note


# FAILURES

def test_record_shorter_than_the_window_fails():
    with pytest.raises(spectrum.SpectrumError, match="shorter than the 1 us window"):
        measure([carrier()], duration=0.9e-6)


def test_no_carrier_between_300_and_600_mhz_fails():
    with pytest.raises(spectrum.SpectrumError, match="no carrier line between 300 and 600 MHz"):
        measure([(200e6, 0.0, 0.3), (1.7e9, -20.0, 0.2)])


# FILES

def test_figures_are_printed_from_the_run_folder(tmp_path, capsys):
    write_run(tmp_path, *record([carrier(), (3 * CARRIER_HZ, -20.0, 1.0), (1.7e9, -35.0, 0.2)]))
    assert spectrum.main([str(tmp_path)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    names = [line[0] for line in lines]
    assert names == ["carrier_mhz", "carrier_ppm", "carrier_dbv", "h2_dbc", "h3_dbc", "h4_dbc",
                     "h5_dbc", "harmonic_dbc", "spur_dbc", "spur_ghz", "spur_floor_dbc",
                     "window_us", "bin_mhz"]
    values = {name: float(value) for name, value in lines}
    assert values["spur_dbc"] == pytest.approx(-35.0, abs=0.5)


def test_run_folder_from_the_environment(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, *record([carrier()]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main([]) == 0
    assert "carrier_mhz = 441" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / running.SERIES_FILE).write_text(f" yes fseries\n 1.0 {F_SERIES:.10e}\n")
    assert spectrum.main([str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "drive.dat: file not found" in error
    assert len(error.splitlines()) == 1


@pytest.mark.parametrize("header, row, message", [
    ("time v(res_sns)", None, "header time v\\(res_sns\\) is not"),
    ("time v(res_drv)", " 1.2e-6 1.4x\n", "unreadable row"),
    ("time v(res_drv)", " 1.2e-6 inf\n", "non-finite"),
])
def test_garbled_file_fails(tmp_path, capsys, header, row, message):
    write_run(tmp_path, *record([carrier()]), header=header)
    if row:
        with open(tmp_path / running.DATA_FILE, "a") as handle:
            handle.write(row)
    assert spectrum.main([str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1
    with pytest.raises(running.RunningError, match=message):
        running.load(tmp_path / running.DATA_FILE)
