from pathlib import Path

import numpy as np
import pytest

from duftia import bias_start

CASES = Path(__file__).parent / "cases"
VDD = 1.8
REFERENCE = 50e-6
RAMP_START = 10e-9
RAMP_END = 1.01e-6
T_SUPPLY = RAMP_START + 0.9 * (RAMP_END - RAMP_START)  # 0.91 us
STOP = 4.01e-6


# SYNTHETIC WAVEFORMS

def write_waveform(folder, current, startup=None, reference=REFERENCE, stop=STOP, step=1e-9):
    time = np.arange(0.0, stop + step / 2, step)
    supply = np.clip((time - RAMP_START) / (RAMP_END - RAMP_START), 0.0, 1.0) * VDD
    startup = np.zeros_like(time) if startup is None else startup(time)
    table = np.column_stack((time, supply, current(time), startup, np.full_like(time, reference)))
    path = folder / bias_start.WAVEFORM_FILE
    with open(path, "w") as stream:
        stream.write(" time v(vdd) i(vib) startup iref_col\n")
        np.savetxt(stream, table, fmt="%.10e")
    return path


def settling(t_on, tau, final=REFERENCE):
    return lambda time: np.where(time > t_on, final * (1 - np.exp(-(time - t_on) / tau)), 0.0)


def measure_file(path):
    return bias_start.measure(bias_start.read_waveform(path))


# KNOWN ANSWERS

def test_exponential_settling(tmp_path):
    # 5% band entered at t_on + tau*ln(20).
    t_on, tau = 1.2e-6, 0.1e-6
    figures = measure_file(write_waveform(tmp_path, settling(t_on, tau)))
    expected = (t_on + tau * np.log(20) - T_SUPPLY) * 1e6
    assert figures["t_start_us"] == pytest.approx(expected, rel=0.01)


def test_slower_settling_is_later(tmp_path):
    fast = measure_file(write_waveform(tmp_path, settling(1.2e-6, 0.1e-6)))["t_start_us"]
    slow = measure_file(write_waveform(tmp_path, settling(1.2e-6, 0.2e-6)))["t_start_us"]
    assert slow - fast == pytest.approx(0.1 * np.log(20), rel=0.01)


def test_settled_before_supply_point_gives_zero(tmp_path):
    figures = measure_file(write_waveform(tmp_path, settling(0.3e-6, 0.05e-6)))
    assert figures["t_start_us"] == 0


def test_overshoot_from_above(tmp_path):
    # Falls linearly from 2x to 1x between 1.5 and 2.5 us; the 5% band is reached at 2.45 us.
    def current(time):
        ramp = np.clip((time - 1.5e-6) / 1e-6, 0.0, 1.0)
        return np.where(time < 1.5e-6, 2 * REFERENCE, REFERENCE * (2 - ramp))
    figures = measure_file(write_waveform(tmp_path, current))
    assert figures["t_start_us"] == pytest.approx((2.45e-6 - T_SUPPLY) * 1e6, rel=0.01)


def test_hand_written_case():
    # Last sample outside the band at 2.0 us (60 uA), inside at 2.5 us (50 uA): entry at 2.375 us.
    figures = measure_file(CASES / "bias_start_short.txt")
    assert figures["t_start_us"] == pytest.approx(2.375 - 0.9, rel=1e-6)
    assert figures["startup_ua"] == pytest.approx(0.2)


def test_startup_current_at_window_end(tmp_path):
    figures = measure_file(write_waveform(
        tmp_path, settling(1.2e-6, 0.1e-6),
        startup=lambda time: np.where(time < 2e-6, 30e-6, 0.4e-6)))
    assert figures["startup_ua"] == pytest.approx(0.4)


# LEAVING THE BAND

def bump(center, height, half_width=0.1e-6):
    return lambda time: height * REFERENCE * np.clip(1 - np.abs(time - center) / half_width, 0.0, None)


def test_leaves_band_and_settles_again(tmp_path):
    # Settled by 1.5 us, a 10% bump peaks at 2.1 us and falls back through 5% at 2.15 us.
    base = settling(1.2e-6, 0.05e-6)
    late = bump(2.1e-6, 0.10)
    figures = measure_file(write_waveform(tmp_path, lambda time: base(time) + late(time)))
    assert figures["t_start_us"] == pytest.approx((2.15e-6 - T_SUPPLY) * 1e6, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.30, 0.10), (0.10, 0.30)])
def test_last_excursion_counts_whatever_its_size(tmp_path, first, second):
    # Excursions peak at 1.8 and 2.6 us; the later one re-enters at 2.6 + 0.1*(1 - 0.05/h) us.
    base = settling(1.2e-6, 0.05e-6)
    early, late = bump(1.8e-6, first), bump(2.6e-6, second)
    figures = measure_file(write_waveform(tmp_path, lambda time: base(time) + early(time) + late(time)))
    entry = 2.6e-6 + 0.1e-6 * (1 - 0.05 / second)
    assert figures["t_start_us"] == pytest.approx((entry - T_SUPPLY) * 1e6, rel=0.01)


# NO START

def test_never_settles(tmp_path):
    figures = measure_file(write_waveform(tmp_path, settling(1.2e-6, 0.1e-6, final=0.8 * REFERENCE)))
    assert "t_start_us" not in figures
    assert "startup_ua" in figures


def test_leaves_band_at_the_end(tmp_path):
    base = settling(1.2e-6, 0.05e-6)
    figures = measure_file(write_waveform(
        tmp_path, lambda time: base(time) * np.where(time > 3.9e-6, 1.2, 1.0)))
    assert "t_start_us" not in figures


def test_dead_bias_at_leakage(tmp_path):
    figures = measure_file(write_waveform(tmp_path, lambda time: np.full_like(time, 1e-10)))
    assert "t_start_us" not in figures


def test_dead_reference_gives_no_start(tmp_path):
    # An operating point on the zero-current state must not pass a bias that sits at its leakage.
    figures = measure_file(write_waveform(
        tmp_path, lambda time: np.full_like(time, 1e-10), reference=1e-10))
    assert "t_start_us" not in figures


def test_reversed_current_gives_no_start(tmp_path):
    figures = measure_file(write_waveform(tmp_path, lambda time: -settling(1.2e-6, 0.1e-6)(time)))
    assert "t_start_us" not in figures


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(bias_start.WaveformError, match="no such"):
        bias_start.read_waveform(tmp_path / "absent.txt")


def test_garbled_file():
    with pytest.raises(bias_start.WaveformError):
        bias_start.read_waveform(CASES / "bias_start_garbled.txt")


def test_missing_column():
    with pytest.raises(bias_start.WaveformError, match="iref_col"):
        bias_start.read_waveform(CASES / "bias_start_no_reference.txt")


def test_empty_file(tmp_path):
    path = tmp_path / bias_start.WAVEFORM_FILE
    path.write_text("")
    with pytest.raises(bias_start.WaveformError, match="empty"):
        bias_start.read_waveform(path)


def test_window_cut_short(tmp_path):
    path = write_waveform(tmp_path, settling(1.2e-6, 0.1e-6), stop=3e-6)
    with pytest.raises(bias_start.WaveformError, match="before the window ends"):
        measure_file(path)


# POST STEP

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_waveform(tmp_path, settling(1.2e-6, 0.1e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_start.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"t_start_us", "startup_ua"}
    assert float(lines["t_start_us"]) == pytest.approx((1.2e-6 + 0.1e-6 * np.log(20) - T_SUPPLY) * 1e6,
                                                       rel=0.01)


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_start.main() != 0
    assert "no such" in capsys.readouterr().err


# EN EDGE AT STEADY SUPPLY

EN_START = 0.5e-6
EN_RISE = 0.2e-6  # slow enough that the 50% and 90% points differ by 80 ns
T_ENABLE = EN_START + 0.5 * EN_RISE
ENABLE_STOP = 3.8e-6


def en_ramp(start=EN_START, rise=EN_RISE, low=0.0, high=VDD):
    return lambda time: low + (high - low) * np.clip((time - start) / rise, 0.0, 1.0)


def write_enable_waveform(folder, current, en=None, supply=None, stop=ENABLE_STOP, step=1e-9,
                          reference=REFERENCE):
    time = np.arange(0.0, stop + step / 2, step)
    en = en_ramp() if en is None else en
    supply = np.full_like(time, VDD) if supply is None else supply(time)
    table = np.column_stack((time, supply, en(time), current(time), np.zeros_like(time),
                             np.full_like(time, reference)))
    path = folder / bias_start.WAVEFORM_FILE
    with open(path, "w") as stream:
        stream.write(" time v(vdd) v(en) i(vib) startup iref_col\n")
        np.savetxt(stream, table, fmt="%.10e")
    return path


def measure_enable(path):
    waveform = bias_start.read_waveform(path, bias_start.COLUMNS + (bias_start.ENABLE_COLUMN,))
    return bias_start.measure(waveform, enable=True)


def test_enable_exponential_settling(tmp_path):
    t_on, tau = 0.8e-6, 0.15e-6
    figures = measure_enable(write_enable_waveform(tmp_path, settling(t_on, tau)))
    expected = (t_on + tau * np.log(20) - T_ENABLE) * 1e6
    assert figures["t_start_us"] == pytest.approx(expected, rel=0.005)


def test_enable_counts_from_half_of_vdd(tmp_path):
    # The same current against a later en edge gives a start shorter by the shift.
    current = settling(1.0e-6, 0.1e-6)
    early = measure_enable(write_enable_waveform(tmp_path, current))["t_start_us"]
    late = measure_enable(write_enable_waveform(
        tmp_path, current, en=en_ramp(start=EN_START + 0.1e-6)))["t_start_us"]
    assert early - late == pytest.approx(0.1, rel=0.01)


def test_enable_ignores_a_sagging_supply_within_one_percent(tmp_path):
    sag = lambda time: VDD * (1 - 0.005 * (time > EN_START))
    figures = measure_enable(write_enable_waveform(tmp_path, settling(0.8e-6, 0.1e-6), supply=sag))
    assert figures["t_start_us"] == pytest.approx((0.8e-6 + 0.1e-6 * np.log(20) - T_ENABLE) * 1e6,
                                                  rel=0.005)


@pytest.mark.parametrize("first, second", [(0.30, 0.10), (0.10, 0.30)])
def test_enable_last_excursion_counts(tmp_path, first, second):
    base = settling(0.8e-6, 0.05e-6)
    early, late = bump(1.4e-6, first), bump(2.2e-6, second)
    figures = measure_enable(write_enable_waveform(
        tmp_path, lambda time: base(time) + early(time) + late(time)))
    entry = 2.2e-6 + 0.1e-6 * (1 - 0.05 / second)
    assert figures["t_start_us"] == pytest.approx((entry - T_ENABLE) * 1e6, rel=0.01)


def test_enable_dead_bias_gives_no_start(tmp_path):
    figures = measure_enable(write_enable_waveform(tmp_path, lambda time: np.full_like(time, 1e-10)))
    assert "t_start_us" not in figures


def test_enable_falling_edge_fails(tmp_path):
    path = write_enable_waveform(tmp_path, settling(0.8e-6, 0.1e-6), en=en_ramp(low=VDD, high=0.0))
    with pytest.raises(bias_start.WaveformError, match="en starts"):
        measure_enable(path)


def test_enable_never_high_fails(tmp_path):
    path = write_enable_waveform(tmp_path, settling(0.8e-6, 0.1e-6), en=en_ramp(high=0.4 * VDD))
    with pytest.raises(bias_start.WaveformError, match="en never reaches"):
        measure_enable(path)


def test_enable_supply_ramp_fails(tmp_path):
    ramp = lambda time: VDD * np.clip(time / 1e-6, 0.0, 1.0)
    path = write_enable_waveform(tmp_path, settling(0.8e-6, 0.1e-6), supply=ramp)
    with pytest.raises(bias_start.WaveformError, match="not steady"):
        measure_enable(path)


def test_enable_window_cut_short(tmp_path):
    path = write_enable_waveform(tmp_path, settling(0.8e-6, 0.1e-6), stop=3.5e-6)
    with pytest.raises(bias_start.WaveformError, match="before the window ends"):
        measure_enable(path)


def test_enable_needs_en_column(tmp_path):
    path = write_waveform(tmp_path, settling(1.2e-6, 0.1e-6))
    with pytest.raises(bias_start.WaveformError, match="v\\(en\\)"):
        measure_enable(path)


def test_supply_ramp_starting_high_fails(tmp_path):
    path = write_enable_waveform(tmp_path, settling(0.8e-6, 0.1e-6))
    with pytest.raises(bias_start.WaveformError, match="supply starts"):
        measure_file(path)


def test_main_enable_prints_figures(tmp_path, monkeypatch, capsys):
    write_enable_waveform(tmp_path, settling(0.8e-6, 0.1e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_start.main(["--enable"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["t_start_us"]) == pytest.approx((0.8e-6 + 0.1e-6 * np.log(20) - T_ENABLE) * 1e6,
                                                       rel=0.005)


def test_main_enable_fails_without_en(tmp_path, monkeypatch, capsys):
    write_waveform(tmp_path, settling(1.2e-6, 0.1e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_start.main(["--enable"]) != 0
    assert "v(en)" in capsys.readouterr().err
