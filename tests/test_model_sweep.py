import numpy as np
import pytest

from duftia import model_sweep
from duftia.model import F0, ModelError


def growing_sine(amplitude, rate, cycles=800, third=0.0):
    time = np.arange(0, cycles / F0, 1 / (F0 * 100))
    envelope = amplitude / (1 + np.exp(-rate * (time - time[-1] / 3)))
    phase = 2 * np.pi * F0 * time
    return time, envelope * (np.sin(phase) + third * np.sin(3 * phase))


def test_settled_sine_gives_amplitude_and_start():
    time, drive = growing_sine(0.125, 5e7)
    first, raw, start = model_sweep.settle(time, drive)
    assert first == pytest.approx(0.25, rel=1e-3)
    assert raw == pytest.approx(0.25, rel=1e-3)
    # logistic envelope reaches 90% at ln(9)/rate after its midpoint
    assert start == pytest.approx(time[-1] / 3 + np.log(9) / 5e7, abs=2 / F0)


def test_harmonics_raise_raw_swing_but_not_fundamental():
    time, drive = growing_sine(0.125, 5e7, third=-0.3)
    first, raw, _ = model_sweep.settle(time, drive)
    assert first == pytest.approx(0.25, rel=1e-3)
    assert raw > 1.1 * first


def test_double_amplitude_shows():
    time, drive = growing_sine(0.25, 5e7)
    assert model_sweep.settle(time, drive)[0] == pytest.approx(0.5, rel=1e-3)


def test_still_growing_is_not_settled():
    time, drive = growing_sine(0.125, 2e6)
    assert model_sweep.settle(time, drive) is None


def test_short_run_fails():
    time, drive = growing_sine(0.125, 5e7, cycles=50)
    with pytest.raises(ModelError, match="cycles"):
        model_sweep.settle(time, drive)


def test_sparse_run_fails():
    time = np.linspace(0, 400 / F0, 801)
    with pytest.raises(ModelError, match="samples"):
        model_sweep.cycle_swings(time, np.sin(2 * np.pi * F0 * time))


def test_run_length_needs_gain_above_one():
    assert model_sweep.run_length(None, 530) is None
    assert model_sweep.run_length(0.8, 530) is None
    assert model_sweep.run_length(5.0, 530) < model_sweep.run_length(1.5, 530)
    assert model_sweep.run_length(1.0001, 530) == pytest.approx(model_sweep.LONGEST_US * 1e-6)


def test_table_shows_missing_figures():
    rows = [{"trim": "00", "rm": 1500, "ibias_ua": 50.0, "loop_gain": None, "f_offset_ppm": None,
             "amp_vpp": None, "raw_vpp": None, "start_us": None, "stop_us": None}]
    text = model_sweep.table(rows, "tt")
    assert "| 00 | 1500 | 50.0 | none | none | none | none | none | none |" in text
