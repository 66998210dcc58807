import math

import numpy as np
import pytest

from duftia import running

LM, CM = 210.40e-6, 0.61904e-15
F_SERIES = 1 / (2 * math.pi * math.sqrt(LM * CM))


# SYNTHETIC WAVES

def drive(offset_ppm, cycles=150, amplitude=0.47, level=1.39, harmonic=0.1, drift_ppm=0.0,
          growth=0.0, seed=1):
    """Drive-port sine on an uneven solver-like time grid, with an optional chirp or growth."""
    frequency = F_SERIES * (1 + offset_ppm * 1e-6)
    duration = cycles / frequency
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 5e-12, int(duration / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= duration]

    # Frequency moves linearly by drift_ppm and amplitude by growth over the record
    phase = 2 * np.pi * frequency * (time + drift_ppm * 1e-6 * time ** 2 / (2 * duration))
    swing = amplitude * (1 + growth * time / duration)
    wave = level + swing * (np.sin(phase) + harmonic * np.sin(2 * phase + 0.7))
    return time, wave


def write_drive(folder, time, wave, header="time v(res_drv)"):
    path = folder / running.DATA_FILE
    with open(path, "w") as handle:
        handle.write(f" {header}\n")
        for row in zip(time, wave):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def write_series(folder, text=f" yes fseries\n 1.0000000000e+00 {F_SERIES:.10e}\n"):
    path = folder / running.SERIES_FILE
    path.write_text(text)
    return path


# FREQUENCY

@pytest.mark.parametrize("offset_ppm", [300.0, -300.0])
def test_offset_from_series_resonance(offset_ppm):
    figures = running.measure(*drive(offset_ppm), F_SERIES)
    assert figures["run_ppm"] == pytest.approx(offset_ppm, abs=0.5)


def test_swing_is_peak_to_peak():
    figures = running.measure(*drive(0.0, amplitude=0.47, harmonic=0.0), F_SERIES)
    assert figures["run_vpp"] == pytest.approx(0.94, rel=1e-4)
    assert figures["run_ppm"] == pytest.approx(0.0, abs=0.5)


# STEP ERROR

def step_ppm(step):
    return -1e6 * (2 * math.pi * 441e6 * step) ** 2 / 12


@pytest.mark.parametrize("step, expected", [(5e-12, -16.0), (10e-12, -64.0)])
def test_step_error_of_an_even_grid(step, expected):
    time = np.arange(0, 200e-9, step)
    assert running.step_error_ppm(time, 441e6) == pytest.approx(expected, abs=0.05)


def test_step_error_is_weighted_by_time_not_by_count():
    # Equal spans at 5 and 10 ps: by time the mean h^2 is 62.5 ps^2, by count it would be 50.
    time = np.concatenate((np.arange(0, 100e-9, 5e-12), np.arange(100e-9, 200e-9 + 1e-15, 10e-12)))
    assert running.step_error_ppm(time, 441e6) == pytest.approx(
        (step_ppm(5e-12) + step_ppm(10e-12)) / 2, rel=1e-3)


def test_step_error_of_the_measured_window():
    figures = running.measure(*drive(0.0), F_SERIES)
    # Steps drawn evenly from 1 to 5 ps have a mean h^3 over mean h of 13 ps^2.
    assert figures["run_step_ppm"] == pytest.approx(step_ppm(math.sqrt(13) * 1e-12), rel=0.02)


@pytest.mark.parametrize("time", [np.array([1e-9]), np.array([0.0, 5e-12, 5e-12, 10e-12]),
                                  np.array([0.0, 10e-12, 5e-12])])
def test_step_error_without_increasing_steps_fails(time):
    with pytest.raises(running.RunningError, match="no increasing time steps"):
        running.step_error_ppm(time, 441e6)


def test_drifting_frequency_fails():
    with pytest.raises(running.RunningError, match="still drifts"):
        running.measure(*drive(0.0, drift_ppm=200.0), F_SERIES)


def test_growing_amplitude_fails():
    with pytest.raises(running.RunningError, match="amplitude has not settled"):
        running.measure(*drive(0.0, growth=0.2), F_SERIES)


def test_too_few_cycles_fail():
    with pytest.raises(running.RunningError, match="rising crossings"):
        running.measure(*drive(0.0, cycles=80), F_SERIES)


def test_flat_waveform_fails():
    time = np.linspace(0, 300e-9, 1000)
    with pytest.raises(running.RunningError, match="rising crossings"):
        running.measure(time, np.full_like(time, 1.39), F_SERIES)


# FILES

def test_figures_are_printed_from_the_run_folder(tmp_path, monkeypatch, capsys):
    write_drive(tmp_path, *drive(-300.0, harmonic=0.0))
    write_series(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert running.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["run_ppm"]) == pytest.approx(-300.0, abs=0.5)
    assert float(lines["run_vpp"]) == pytest.approx(0.94, rel=1e-4)
    assert float(lines["run_step_ppm"]) == pytest.approx(step_ppm(math.sqrt(13) * 1e-12), rel=0.02)


def test_missing_drive_file_fails(tmp_path, monkeypatch, capsys):
    write_series(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert running.main() == 2
    assert "drive.dat: file not found" in capsys.readouterr().err
    with pytest.raises(running.RunningError, match="file not found"):
        running.load(tmp_path / running.DATA_FILE)


def test_unset_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert running.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("", r"header \(empty\)"),
    (" time v(res_sns)\n 0 1.39\n 1e-12 1.40\n", "header time v\\(res_sns\\) is not"),
    (" time v(res_drv) v(out)\n 0 1.39 0\n", "header"),
    (" time v(res_drv)\n 0 1.39\n 1e-12 1.4x\n", "unreadable row"),
    (" time v(res_drv)\n 0 1.39\n 1e-12\n", "unreadable row"),
    (" time v(res_drv)\n", "expected 2 columns of data"),
    (" time v(res_drv)\n 0 1.39\n 1e-12 nan\n", "non-finite"),
    (" time v(res_drv)\n 0 1.39\n 2e-12 1.40\n 1e-12 1.41\n", "time does not increase"),
])
@pytest.mark.filterwarnings("ignore:loadtxt. input contained no data")
def test_bad_drive_file_fails(tmp_path, text, message):
    path = tmp_path / running.DATA_FILE
    path.write_text(text)
    with pytest.raises(running.RunningError, match=message) as error:
        running.load(path)
    assert str(path) in str(error.value)


def test_missing_series_file_fails(tmp_path, monkeypatch, capsys):
    write_drive(tmp_path, *drive(0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert running.main() == 2
    assert "series.txt: file not found" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (" yes fseries\n 1.0 0.0\n", "is not positive"),
    (" yes fseries\n 1.0 -4.41e8\n", "is not positive"),
    (" yes fseries\n 1.0 nan\n", "is not positive"),
    (" yes fseries\n", "no series-resonance frequency"),
    (" yes fseries\n 1.0 4.41e8x\n", "unreadable"),
])
@pytest.mark.filterwarnings("ignore:loadtxt. input contained no data")
def test_bad_series_file_fails(tmp_path, text, message):
    path = write_series(tmp_path, text)
    with pytest.raises(running.RunningError, match=message) as error:
        running.read_series(path)
    assert str(path) in str(error.value)


def test_start_from_a_ramp_is_measured():
    # A supply ramp first: 1 us near 0.3 V, then the running waveform near 1.6 V
    time, wave = drive(-200.0, cycles=700, level=1.6, amplitude=0.06)
    ramp = time < 1e-6
    wave = np.where(ramp, 0.3, wave)
    figures = running.measure(time, wave, F_SERIES)
    assert figures["run_ppm"] == pytest.approx(-200.0, abs=1.0)


def test_corrected_offset_removes_the_step_error():
    figures = running.measure(*drive(150.0), F_SERIES)
    assert figures["run_step_ppm"] < 0
    assert figures["run_corrected_ppm"] == pytest.approx(
        figures["run_ppm"] - figures["run_step_ppm"], abs=1e-9)
