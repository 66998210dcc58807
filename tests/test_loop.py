import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from duftia import loop

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]

LM, CM, RM = 210.40e-6, 0.61904e-15, 530.0
F_SERIES = 1 / (2 * math.pi * math.sqrt(LM * CM))

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not found")


def run_deck(name, folder, edits=(), **params):
    """Run a synthetic deck from tests/cases in its own folder with some .param values changed."""
    text = (CASES / name).read_text()
    for key, value in params.items():
        pattern = rf"(?m)^(\.param\s(?:.*\s)?){key}=\S+"
        text, count = re.subn(pattern, rf"\g<1>{key}={value}", text)
        assert count == 1, key
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_measure(folder, *options):
    return subprocess.run([sys.executable, "-m", "duftia.loop", *options, str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


def write_synthetic(folder, frequency, transmission, series=F_SERIES):
    """Probe files for a chosen L(f), as an ideal amplifier output at a would give them."""
    voltage = transmission / (1 - transmission)
    zero = np.zeros_like(voltage)
    columns = [frequency]
    for vector in (voltage, voltage + 1, zero, zero, zero, zero):
        columns += [vector.real, vector.imag]
    header = "frequency " + " ".join(f"{name} {name}" for name in loop.VECTORS)
    np.savetxt(folder / "tian.txt", np.column_stack(columns), header=header, comments="")
    (folder / "series.txt").write_text(f"fseries\n1 {series!r}\n")
    return folder


# OSCILLATOR LOOP

@needs_ngspice
def test_gain_of_three_at_series_resonance(tmp_path):
    folder = run_deck("loop_synthetic.spice", tmp_path)
    result = run_measure(folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["loop_gain"] == pytest.approx(3.0, rel=0.01)
    assert values["f_offset_ppm"] == pytest.approx(0.0, abs=5)

    # Whole sweep against rt/Zm, which a sign or orientation slip would break
    data = loop.read_tian(folder)
    omega = 2 * math.pi * data["frequency"]
    expected = 1590 / (RM + 1j * omega * LM + 1 / (1j * omega * CM))
    assert np.allclose(-loop.return_ratio(data), expected, rtol=1e-4)


@needs_ngspice
def test_inverted_loop_has_no_loop_gain(tmp_path):
    folder = run_deck("loop_synthetic.spice", tmp_path, rt=-1590)
    result = run_measure(folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == ""
    assert "no phase zero" in result.stderr


@needs_ngspice
def test_phase_lag_moves_crossing_below_resonance(tmp_path):
    # 70 ohm sense port and 80 ohm drive port, port capacitances left out (1 aF)
    lag = math.radians(10)
    resistance = RM + 70 + 80
    folder = run_deck("loop_synthetic.spice", tmp_path, rt=3 * resistance, rin=70, rout=80,
                      cport="1a", fpole=f"{F_SERIES / math.tan(lag):.10g}")
    values = figures(run_measure(folder).stdout)
    loaded_q = 2 * math.pi * F_SERIES * LM / resistance
    assert values["f_offset_ppm"] == pytest.approx(-math.tan(lag) / (2 * loaded_q) * 1e6,
                                                   rel=0.05)
    assert values["loop_gain"] == pytest.approx(3 * math.cos(lag) ** 2, rel=0.01)


@pytest.mark.parametrize("slope", [1e-3, -1e-3])
def test_largest_of_two_crossings(tmp_path, slope):
    # Phase zero at -300 and +400 ppm, gain 3 + slope * ppm, so the larger one swaps sides
    ppm = np.linspace(-1000, 1000, 4001)
    phase = 2e-6 * (ppm + 300) * (ppm - 400)
    transmission = (3 + slope * ppm) * np.exp(1j * phase)
    write_synthetic(tmp_path, F_SERIES * (1 + ppm * 1e-6), transmission)
    values = loop.oscillator_figures(tmp_path)
    expected_ppm = 400 if slope > 0 else -300
    assert values["f_offset_ppm"] == pytest.approx(expected_ppm, abs=0.5)
    assert values["loop_gain"] == pytest.approx(3 + slope * expected_ppm, rel=1e-4)


def test_crossing_with_negative_real_part_is_ignored(tmp_path):
    ppm = np.linspace(-1000, 1000, 4001)
    transmission = -2 * np.exp(1j * 1e-3 * ppm)
    write_synthetic(tmp_path, F_SERIES * (1 + ppm * 1e-6), transmission)
    assert loop.oscillator_figures(tmp_path) == {}


# FAULTY INPUT

def test_missing_file_fails(tmp_path):
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "tian.txt: file not found" in result.stderr


def test_garbled_file_fails():
    result = run_measure(CASES / "loop_garbled")
    assert result.returncode != 0
    assert "loop_garbled/tian.txt" in result.stderr
    assert "line 4 is not numeric" in result.stderr


def test_truncated_row_fails(tmp_path):
    ppm = np.linspace(-1000, 1000, 11)
    write_synthetic(tmp_path, F_SERIES * (1 + ppm * 1e-6), 2 * np.exp(-1j * 1e-3 * ppm))
    path = tmp_path / "tian.txt"
    path.write_text(path.read_text().rsplit(" ", 3)[0] + "\n")
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "tian.txt: rows have" in result.stderr


@needs_ngspice
def test_reversed_probe_fails(tmp_path):
    folder = run_deck("loop_synthetic.spice", tmp_path,
                      edits=[("vtian b a dc 0 ac 1", "vtian a b dc 0 ac 1")])
    result = run_measure(folder)
    assert result.returncode != 0
    assert "v(b) - v(a) is not 1" in result.stderr


# TIA LOOP MARGIN

def two_pole_margin(gain, pole1, pole2):
    ratio = lambda f: gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))
    low, high = math.log(pole1), math.log(1e3 * pole2)
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if abs(ratio(math.exp(middle))) > 1 else (low, middle)
    unity = math.exp(low)
    return 180 + math.degrees(np.angle(ratio(unity))), unity


@needs_ngspice
def test_two_pole_margin(tmp_path):
    folder = run_deck("loop_margin_synthetic.spice", tmp_path)
    result = run_measure(folder, "--margin")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    margin, unity = two_pole_margin(100 * 1000 / 1100, 1e6, 131.5e6)
    assert margin == pytest.approx(60, abs=1)
    assert values["pm_deg"] == pytest.approx(margin, abs=1)
    assert values["f_unity_ghz"] == pytest.approx(unity / 1e9, rel=0.01)


@needs_ngspice
def test_low_gain_loop_has_no_margin(tmp_path):
    folder = run_deck("loop_margin_synthetic.spice", tmp_path, t0=0.5)
    result = run_measure(folder, "--margin")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == ""


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_unity_crossings(tmp_path, order):
    # |T| passes 1 at 10 and 100 MHz with 20 and 70 degrees of lag, in either order
    frequency = np.logspace(6.5, 8.5, 401)
    decades = np.log10(frequency / 1e6)
    magnitude = np.exp(-np.sin(math.pi * (decades - 1)) * 2)
    lag = np.interp(decades, [1, 2], [20, 70][::order])
    ratio = magnitude * np.exp(-1j * np.radians(lag))
    write_synthetic(tmp_path, frequency, -ratio)
    values = loop.margin_figures(tmp_path)
    assert values["pm_deg"] == pytest.approx(110, abs=0.1)
    expected = 1e8 if order == 1 else 1e7
    assert values["f_unity_ghz"] == pytest.approx(expected / 1e9, rel=1e-3)


def test_positive_feedback_reads_no_margin_above_zero(tmp_path):
    frequency = np.logspace(6, 9, 301)
    ratio = -10 / (1 + 1j * frequency / 1e7)
    write_synthetic(tmp_path, frequency, -ratio)
    assert loop.margin_figures(tmp_path)["pm_deg"] <= 0


def test_ac_coupled_loop_margin(tmp_path):
    # Two 1 MHz high-pass corners, a gain of 10 and poles at 0.3 and 3 GHz. In the band it is an
    # ordinary negative-feedback loop, but its phase starts near +180 degrees. The lower
    # crossing (near 0.33 MHz, 143 degrees of lead, margin 37) is worse than the upper one
    # (near 0.9 GHz, about 88 degrees of lag, margin 92).
    frequency = np.logspace(4, 11, 1401)
    s = 1j * frequency
    ratio = 10 * (s / 1e6) ** 2 / (1 + s / 1e6) ** 2 / ((1 + s / 3e8) * (1 + s / 3e9))
    write_synthetic(tmp_path, frequency, -ratio)
    values = loop.margin_figures(tmp_path)
    lower = 1e6 / math.sqrt(9)
    assert values["pm_deg"] == pytest.approx(180 - 2 * math.degrees(math.atan(1e6 / lower)), abs=1)
    assert values["f_unity_ghz"] == pytest.approx(lower / 1e9, rel=0.02)


# PACKAGE LOOPS

def write_package(folder, transmissions, frequency, transfer=None):
    """One tian_BREAK.txt a break, and a transfer.txt with a flat 1 kohm transimpedance."""
    for name, transmission in transmissions.items():
        write_synthetic(folder, frequency, transmission)
        (folder / "tian.txt").rename(folder / f"tian_{name}.txt")
    if transfer is None:
        transfer = (np.full_like(frequency, 1e3), np.full_like(frequency, 2.0),
                    np.full_like(frequency, 5.0))
    columns = [frequency]
    for vector in transfer:
        vector = np.asarray(vector, dtype=complex)
        columns += [vector.real, vector.imag]
    np.savetxt(folder / "transfer.txt", np.column_stack(columns),
               header="frequency z z from_vdd from_vdd from_vss from_vss", comments="")
    return folder


def resonant_loop(frequency, gain, centre, q=3.0):
    """A band-pass loop whose phase passes zero at centre with |L| = gain there."""
    ratio = frequency / centre
    return gain / (1 + 1j * q * (ratio - 1 / ratio))


PACKAGE_SWEEP = np.logspace(8, 10, 801)


def quiet_loop(frequency):
    return 0.01 * np.exp(1j * np.pi / 2) * np.ones_like(frequency)


def test_package_crossing_gain(tmp_path):
    loops = {name: quiet_loop(PACKAGE_SWEEP) for name in loop.PACKAGE_BREAKS}
    loops["boost"] = resonant_loop(PACKAGE_SWEEP, 0.8, 1.5e9)
    values = loop.package_figures(write_package(tmp_path, loops, PACKAGE_SWEEP))
    assert values["boost_gain"] == pytest.approx(0.8, rel=0.01)
    assert values["boost_ghz"] == pytest.approx(1.5, rel=0.01)
    assert values["boost_crossings"] == 1
    assert values["pkg_gain"] == pytest.approx(0.8, rel=0.01)


def test_package_crossing_below_band_is_ignored(tmp_path):
    loops = {name: quiet_loop(PACKAGE_SWEEP) for name in loop.PACKAGE_BREAKS}
    loops["drv"] = resonant_loop(PACKAGE_SWEEP, 3.0, 0.3e9, q=20)
    values = loop.package_figures(write_package(tmp_path, loops, PACKAGE_SWEEP))
    assert values["drv_crossings"] == 0
    assert values["drv_gain"] < 0.2


@pytest.mark.parametrize("order", [("drv", "boost"), ("boost", "drv")])
def test_package_worst_break(tmp_path, order):
    loops = {name: quiet_loop(PACKAGE_SWEEP) for name in loop.PACKAGE_BREAKS}
    loops[order[0]] = resonant_loop(PACKAGE_SWEEP, 0.3, 1.2e9)
    loops[order[1]] = resonant_loop(PACKAGE_SWEEP, 0.6, 2.4e9)
    values = loop.package_figures(write_package(tmp_path, loops, PACKAGE_SWEEP))
    assert values["pkg_gain"] == pytest.approx(0.6, rel=0.01)
    assert values[f"{order[1]}_ghz"] == pytest.approx(2.4, rel=0.01)


def test_package_no_crossing_reads_nearest(tmp_path):
    # Phase held at +60 degrees: no zero crossing, so the figure is |L| where it comes nearest
    loops = {name: quiet_loop(PACKAGE_SWEEP) for name in loop.PACKAGE_BREAKS}
    loops["vss"] = 0.7 * np.exp(1j * np.radians(60)) * np.ones_like(PACKAGE_SWEEP)
    values = loop.package_figures(write_package(tmp_path, loops, PACKAGE_SWEEP))
    assert values["vss_crossings"] == 0
    assert values["vss_gain"] == pytest.approx(0.7, rel=1e-6)
    assert values["pkg_gain"] == pytest.approx(0.7, rel=1e-6)


def test_rail_transfer(tmp_path):
    loops = {name: quiet_loop(PACKAGE_SWEEP) for name in loop.PACKAGE_BREAKS}
    ramp = np.where(PACKAGE_SWEEP < 1e9, 3.0, 9.0)
    transfer = (np.full_like(PACKAGE_SWEEP, 2e3), ramp, np.full_like(PACKAGE_SWEEP, 4.0))
    values = loop.package_figures(write_package(tmp_path, loops, PACKAGE_SWEEP, transfer))
    # res_drv over the transimpedance, in mA per volt
    assert values["vdd_in_ma_v_441m"] == pytest.approx(1.5, rel=1e-6)
    assert values["vdd_in_ma_v_max"] == pytest.approx(4.5, rel=1e-6)
    assert values["vss_in_ma_v_max"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("missing", [f"tian_{loop.PACKAGE_BREAKS[-1]}.txt", "transfer.txt"])
def test_package_missing_file_fails(tmp_path, missing):
    loops = {name: quiet_loop(PACKAGE_SWEEP) for name in loop.PACKAGE_BREAKS}
    write_package(tmp_path, loops, PACKAGE_SWEEP)
    (tmp_path / missing).unlink()
    result = run_measure(tmp_path, "--package")
    assert result.returncode != 0
    assert f"{missing}: file not found" in result.stderr


def test_package_garbled_transfer_fails(tmp_path):
    loops = {name: quiet_loop(PACKAGE_SWEEP) for name in loop.PACKAGE_BREAKS}
    write_package(tmp_path, loops, PACKAGE_SWEEP)
    (tmp_path / "transfer.txt").write_text("frequency z\n1e8 oops\n")
    result = run_measure(tmp_path, "--package")
    assert result.returncode != 0


def test_budget_table(tmp_path):
    loops = {name: quiet_loop(PACKAGE_SWEEP) for name in loop.PACKAGE_BREAKS}
    loops["boost"] = resonant_loop(PACKAGE_SWEEP, 0.8, 1.5e9)
    write_package(tmp_path, loops, PACKAGE_SWEEP)
    table = loop.budget_table([tmp_path], ["tt"])
    row = [line for line in table.splitlines() if line.startswith("| tt | boost")][0]
    cells = [cell.strip() for cell in row.strip("|").split("|")][2:]
    assert len(cells) == len(loop.BUDGET_HZ)
    gain, phase = cells[loop.BUDGET_HZ.index(1.5e9)].split(" / ")
    assert float(gain) == pytest.approx(0.80, abs=0.01)
    assert abs(float(phase)) <= 2
    assert float(cells[0].split(" / ")[0]) < 0.1
