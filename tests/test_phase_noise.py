import math
import re
from pathlib import Path

import numpy as np
import pytest

from duftia import phase_noise as pn

CASES = Path(__file__).parent / "cases"
OMEGA = 2 * math.pi * pn.CARRIER_HZ


# LEESON

def test_hand_computed_case():
    # 20 pA/rtHz against 100 uA: 4e-14, times (1 + 10k/1k) = 11, times 1 + (400M/(2 1000 1k))^2 = 40001
    value = pn.leeson(1e3, (20e-12) ** 2, 100e-6, 10e3, 1000, carrier_hz=400e6)
    assert value == pytest.approx(-77.545, abs=1e-3)


def test_floor_far_from_carrier():
    value = pn.leeson(1e9, (20e-12) ** 2, 100e-6, 0, 1000, carrier_hz=400e6)
    assert value == pytest.approx(-133.98, abs=0.01)


def test_double_carrier_power_is_3db_lower():
    base = pn.leeson(1e3, 4e-22, 100e-6, 10e3, 800)
    assert pn.leeson(1e3, 4e-22, 100e-6 * math.sqrt(2), 10e3, 800) == pytest.approx(base - 3.0103, abs=1e-3)


def test_double_noise_is_3db_higher():
    base = pn.leeson(1e3, 4e-22, 100e-6, 10e3, 800)
    assert pn.leeson(1e3, 8e-22, 100e-6, 10e3, 800) == pytest.approx(base + 3.0103, abs=1e-3)


def test_close_in_slope_is_30db_a_decade_below_the_flicker_corner():
    low = pn.leeson(100, 4e-22, 100e-6, 1e6, 800)
    high = pn.leeson(1e3, 4e-22, 100e-6, 1e6, 800)
    assert low - high == pytest.approx(30, abs=0.1)


def test_loaded_q():
    assert pn.loaded_q(80, 120) == pytest.approx(798.630, abs=1e-3)
    assert pn.loaded_q(120, 80) == pytest.approx(798.630, abs=1e-3)
    assert pn.loaded_q(0, 0) == pytest.approx(1100)


@pytest.mark.parametrize("arguments", [(1e3, 0, 1e-4, 0, 800), (1e3, 4e-22, 0, 0, 800),
                                       (0, 4e-22, 1e-4, 0, 800), (1e3, 4e-22, 1e-4, -1, 800),
                                       (1e3, 4e-22, 1e-4, 0, 0)])
def test_leeson_rejects_nonsense(arguments):
    with pytest.raises(pn.PhaseNoiseError):
        pn.leeson(*arguments)


# SECOND ORDER

def test_network_without_shunt_capacitance_is_first_order():
    network = pn.Network(80, 1e-18, 120, 1e-18)
    assert network.q_loaded() == pytest.approx(pn.loaded_q(80, 120), rel=1e-4)
    assert network.oscillation / OMEGA == pytest.approx(1, abs=1e-7)


def test_network_noise_gain_is_leeson_q_term():
    network = pn.Network(80, 1e-18, 120, 1e-18)
    q = pn.loaded_q(80, 120)
    for offset in (1e3, 1e5, 1e7):
        expected = 1 + (pn.CARRIER_HZ / (2 * q * offset)) ** 2
        assert network.noise_gain(offset) == pytest.approx(expected, rel=2e-3)


def test_shunt_capacitance_lowers_q():
    small = pn.Network(80, 0.5e-12, 120, 0.5e-12).q_loaded()
    large = pn.Network(80, 2e-12, 120, 2e-12).q_loaded()
    assert large < small < pn.loaded_q(80, 120)


def test_amplifier_phase_moves_phase_zero():
    lead = pn.Network(80, 1e-18, 120, 1e-18, rf_phase=0.2).oscillation / OMEGA - 1
    lag = pn.Network(80, 1e-18, 120, 1e-18, rf_phase=-0.2).oscillation / OMEGA - 1
    # tan(0.2) / (2 Q) from series resonance, in both directions
    expected = math.tan(0.2) / (2 * pn.loaded_q(80, 120))
    assert lead == pytest.approx(expected, rel=0.01)
    assert lag == pytest.approx(-expected, rel=0.01)


def test_network_with_no_phase_zero_fails():
    with pytest.raises(pn.PhaseNoiseError, match="phase-zero"):
        pn.Network(80, 1e-18, 120, 1e-18, rf_phase=1.5)


@pytest.mark.parametrize("side", [1, -1])
def test_running_off_the_phase_zero_halves_q(side):
    # 1 / (2 Q) from the phase zero puts 45 degrees of the resonator's phase on the amplifier.
    q = pn.loaded_q(80, 120)
    at_zero = pn.Network(80, 1e-18, 120, 1e-18)
    running = pn.Network(80, 1e-18, 120, 1e-18, running_hz=pn.CARRIER_HZ * (1 + side / (2 * q)))
    assert running.q_loaded() == pytest.approx(q / 2, rel=1e-3)
    assert running.noise_gain(1e3) == pytest.approx(2 * at_zero.noise_gain(1e3), rel=2e-3)
    assert running.zero == at_zero.oscillation


def test_running_at_the_phase_zero_changes_nothing():
    at_zero = pn.Network(80, 1e-12, 120, 1e-12, rf_phase=0.1)
    running = pn.Network(80, 1e-12, 120, 1e-12, rf_phase=0.1,
                         running_hz=at_zero.oscillation / (2 * math.pi))
    assert running.q_loaded() == pytest.approx(at_zero.q_loaded(), rel=1e-9)
    assert running.noise_gain(1e3) == pytest.approx(at_zero.noise_gain(1e3), rel=1e-9)


def test_second_order_doubles_with_noise():
    network = pn.Network(80, 1e-12, 120, 1e-12)
    base = pn.second_order(1e3, 4e-22, 1e-4, 1e5, network)
    assert pn.second_order(1e3, 8e-22, 1e-4, 1e5, network) == pytest.approx(base + 3.0103, abs=1e-3)
    assert pn.second_order(1e3, 4e-22, 1e-4 * math.sqrt(2), 1e5, network) == pytest.approx(
        base - 3.0103, abs=1e-3)


# PORTS

def shunt(resistance, capacitance):
    return 1 / (1 / resistance + 1j * OMEGA * capacitance)


def test_port_from_impedance():
    resistance, capacitance = pn.port(shunt(78.0, 1.3e-12))
    assert resistance == pytest.approx(78.0)
    assert capacitance == pytest.approx(1.3e-12)


def test_port_without_resistance_fails():
    with pytest.raises(pn.PhaseNoiseError, match="positive resistance"):
        pn.port(-50 + 10j)


def test_transimpedance_recovers_rf():
    rf = 4500 * np.exp(0.5j)
    z_sns, z_drv = shunt(78.0, 1.3e-12), shunt(117.0, 1.4e-12)
    forward = rf * z_sns * z_drv / (78.0 * 117.0)
    assert pn.transimpedance(z_sns, z_drv, forward) == pytest.approx(rf)


def test_carrier_current():
    assert pn.carrier_current(0.25) == pytest.approx(0.125 / 530)
    with pytest.raises(pn.PhaseNoiseError):
        pn.carrier_current(0.0)


# FLICKER CORNER

FREQUENCY = np.logspace(1, 9, 81)


def spectrum(corner, white=1e-14):
    flicker = white * corner / FREQUENCY
    return FREQUENCY, flicker, white + flicker


@pytest.mark.parametrize("corner", [3e6, 1.5e6, 2e4])
def test_flicker_corner(corner):
    assert pn.flicker_corner(*spectrum(corner)) == pytest.approx(corner, rel=0.01)


def test_flicker_corner_takes_the_highest_crossing():
    frequency, flicker, total = spectrum(1e3)
    bump = 1e-14 * 30 * np.exp(-np.log(frequency / 1e6) ** 2)
    flicker, total = flicker + bump, total + bump
    corner = pn.flicker_corner(frequency, flicker, total)
    assert 2e6 < corner < 2e7


def test_flicker_never_reaching_white_fails():
    frequency = FREQUENCY
    with pytest.raises(pn.PhaseNoiseError, match="never reaches"):
        pn.flicker_corner(frequency, 1e-16 * np.ones_like(frequency), 1e-14 * np.ones_like(frequency))


def test_flicker_above_white_at_the_top_fails():
    with pytest.raises(pn.PhaseNoiseError, match="top of the sweep"):
        pn.flicker_corner(*spectrum(1e12))


# ESTIMATE

PORTS = (shunt(80, 1.2e-12), shunt(120, 1.3e-12), 4500 + 0j)


def test_estimate_floor_by_hand():
    parts = spectrum(1e5)
    figures = pn.estimate(26e-12, parts, *PORTS, 0.25, 27.0, 0.125 / 530, pn.CARRIER_HZ)
    # (26p^2 + 4 k 300.15 K / 530) / (0.125 V / 530)^2
    assert figures["floor_dbc"] == pytest.approx(-138.957, abs=1e-3)
    assert figures["floor_linear_dbc"] == pytest.approx(-138.957, abs=1e-3)
    assert figures["imot_ua"] == pytest.approx(1e6 * 0.125 / 530)
    assert figures["noise_factor_db"] == pytest.approx(13.544, abs=1e-3)
    assert figures["flicker_khz"] == pytest.approx(100, rel=0.01)
    assert figures["q_loaded_first"] == pytest.approx(798.630, abs=1e-3)
    assert figures["l_1khz_dbc"] > figures["floor_dbc"] + 60


def test_estimate_half_amplitude_is_6db_worse():
    parts = spectrum(1e5)
    full = pn.estimate(26e-12, parts, *PORTS, 0.25, 27.0, 2e-4, pn.CARRIER_HZ)
    half_swing = pn.estimate(26e-12, parts, *PORTS, 0.125, 27.0, 2e-4, pn.CARRIER_HZ)
    half_current = pn.estimate(26e-12, parts, *PORTS, 0.25, 27.0, 1e-4, pn.CARRIER_HZ)
    for name in ("floor_linear_dbc", "l_1khz_linear_dbc"):
        assert half_swing[name] - full[name] == pytest.approx(6.0206, abs=1e-3)
        assert half_current[name] == full[name]
    for name in ("floor_dbc", "l_1khz_dbc"):
        assert half_current[name] - full[name] == pytest.approx(6.0206, abs=1e-3)
        assert half_swing[name] == full[name]


def test_estimate_at_the_phase_zero_with_the_linear_current_is_the_linear_one():
    parts = spectrum(1e5)
    probe = pn.estimate(26e-12, parts, *PORTS, 0.25, 27.0, 0.125 / 530, pn.CARRIER_HZ)
    running_hz = pn.CARRIER_HZ * (1 + probe["osc_ppm"] * 1e-6)
    figures = pn.estimate(26e-12, parts, *PORTS, 0.25, 27.0, 0.125 / 530, running_hz)
    assert figures["l_1khz_dbc"] == pytest.approx(figures["l_1khz_linear_dbc"], abs=0.01)
    assert figures["q_loaded"] == pytest.approx(figures["q_loaded_linear"], rel=1e-3)
    assert figures["run_phase_deg"] == pytest.approx(0.0, abs=0.01)


def test_estimate_running_below_the_phase_zero_is_worse():
    parts = spectrum(1e5)
    figures = pn.estimate(26e-12, parts, *PORTS, 0.25, 27.0, 0.125 / 530,
                          pn.CARRIER_HZ * (1 - 300e-6))
    assert figures["q_loaded"] < figures["q_loaded_linear"]
    assert figures["l_1khz_dbc"] > figures["l_1khz_linear_dbc"] + 0.5
    assert figures["run_phase_deg"] > 10


def test_estimate_without_motional_current_fails():
    with pytest.raises(pn.PhaseNoiseError, match="motional current"):
        pn.estimate(26e-12, spectrum(1e5), *PORTS, 0.25, 27.0, 0.0, pn.CARRIER_HZ)


def test_report_lines_parse_and_say_estimate(capsys):
    figures = pn.estimate(26e-12, spectrum(1e5), *PORTS, 0.25, 27.0, 2e-4, pn.CARRIER_HZ)
    figures["run_vpp"], figures["run_ppm"], figures["ibias_ua"] = 0.25, -144.0, 50.0
    figures["run_step_ppm"] = -64.0
    pn.report(figures, "schematic core")
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(figures)
    for line in lines:
        assert re.match(r"^[a-z0-9_]+ = -?[0-9.]+(e[-+]?[0-9]+)? ", line)
        assert "estimate" in line
    assert "schematic core" in next(line for line in lines if line.startswith("run_vpp"))


def test_core_view(tmp_path):
    extracted = write(tmp_path, "a.spice", "* duftia_core, extracted by Magic\n"
                                           ".subckt duftia_core vdd vss\n.ends\n")
    schematic = write(tmp_path, "b.spice", "* duftia_core\n.subckt duftia_core vdd vss\n.ends\n")
    assert pn.core_view(extracted) == "extracted core"
    assert pn.core_view(schematic) == "schematic core"
    with pytest.raises(pn.PhaseNoiseError, match="no duftia_core"):
        pn.core_view(write(tmp_path, "c.spice", "* nothing\n"))


# FILES

def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_carrier_noise_from_file(tmp_path):
    path = write(tmp_path, "noise.txt", " frequency inoise_spectrum\n 4.40e8 2.5e-11\n"
                                        " 4.41e8 2.6e-11\n 4.42e8 2.7e-11\n")
    assert pn.read_carrier_noise(path) == pytest.approx(2.6e-11)


def test_carrier_noise_away_from_carrier_fails(tmp_path):
    path = write(tmp_path, "noise.txt", " frequency inoise_spectrum\n 1e6 2.5e-11\n")
    with pytest.raises(pn.PhaseNoiseError, match="no point near"):
        pn.read_carrier_noise(path)


@pytest.mark.parametrize("name, message", [
    ("phase_noise_missing.txt", "file not found"),
    ("phase_noise_empty.txt", "empty file"),
    ("phase_noise_garbled.txt", "line 3 is not numeric"),
    ("phase_noise_short_row.txt", "line 3 has 1 fields"),
])
def test_bad_noise_file_fails(name, message):
    with pytest.raises(pn.PhaseNoiseError, match=message):
        pn.read_carrier_noise(CASES / name)


def test_noise_parts_without_flicker_fail():
    with pytest.raises(pn.PhaseNoiseError, match="no flicker"):
        pn.read_noise_parts(CASES / "phase_noise_no_flicker.txt")


def test_noise_parts_from_file(tmp_path):
    path = write(tmp_path, "parts.txt", " frequency onoise_spectrum a.1overf b.id r_1overf\n"
                                        " 10 5 3 3 1\n 100 2 1 1.6 0.5\n 1000 1 0.1 0.99 0.1\n")
    frequency, flicker, total = pn.read_noise_parts(path)
    assert list(frequency) == [10, 100, 1000]
    assert list(flicker) == pytest.approx([10, 1.25, 0.02])
    assert list(total) == pytest.approx([25, 4, 1])


def test_dead_bias_fails():
    with pytest.raises(pn.PhaseNoiseError, match="not running"):
        pn.read_bias(CASES / "phase_noise_dead_bias.txt")


def test_port_file_without_vector_fails(tmp_path):
    path = write(tmp_path, "ports.txt", " frequency zsns_re\n 4.41e8 72.3\n")
    with pytest.raises(pn.PhaseNoiseError, match="no vector zsns_im"):
        pn.read_port(path, "zsns_re", "zsns_im", 441e6)


def test_port_file_at_the_running_frequency(tmp_path):
    path = write(tmp_path, "ports.txt", " frequency zsns_re zsns_im\n 4.40946524e+08 72.3 -20.6\n")
    assert pn.read_port(path, "zsns_re", "zsns_im", 440946524.2) == pytest.approx(72.3 - 20.6j)


@pytest.mark.parametrize("frequency", ["1e9", "4.41e8"])
def test_port_file_away_from_the_running_frequency_fails(tmp_path, frequency):
    path = write(tmp_path, "ports.txt", f" frequency zsns_re zsns_im\n {frequency} 72.3 -20.6\n")
    with pytest.raises(pn.PhaseNoiseError, match="not 440.946524 MHz"):
        pn.read_port(path, "zsns_re", "zsns_im", 440946524.2)


# MOTIONAL CURRENT

def motional(peak=180e-6, cycles=150, seed=2):
    """Sine with a third harmonic and an offset on an uneven solver-like grid."""
    frequency = 440.95e6
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 10e-12, int(cycles / frequency / 5e-12)))))
    time = time[time <= cycles / frequency]
    phase = 2 * np.pi * frequency * time + 0.4
    return time, 3e-6 + peak * np.sin(phase) + 0.05 * peak * np.sin(3 * phase)


@pytest.mark.parametrize("peak", [180e-6, 90e-6])
def test_motional_peak_of_a_known_sine(peak):
    assert pn.motional_peak(*motional(peak)) == pytest.approx(peak, rel=1e-3)


def test_motional_current_from_file(tmp_path):
    time, current = motional()
    rows = "".join(f" {t:.10e} {i:.10e}\n" for t, i in zip(time, current))
    path = write(tmp_path, "motional.dat", " time imot\n" + rows)
    assert pn.motional_peak(*pn.read_motional(path)) == pytest.approx(180e-6, rel=1e-3)


def test_motional_file_without_the_current_fails(tmp_path):
    path = write(tmp_path, "motional.dat", " time v(res_drv)\n 0 1\n 1e-12 2\n 2e-12 3\n")
    with pytest.raises(pn.PhaseNoiseError, match="no vector imot"):
        pn.read_motional(path)


def test_missing_motional_file_fails(tmp_path):
    with pytest.raises(pn.PhaseNoiseError, match="file not found"):
        pn.read_motional(tmp_path / "motional.dat")


def test_too_few_motional_cycles_fail():
    with pytest.raises(pn.PhaseNoiseError, match="rising crossings"):
        pn.motional_peak(*motional(cycles=60))


# RUNNING POINT

def test_running_frequency_has_the_step_error_taken_off(tmp_path):
    series = 441e6
    frequency = series * (1 - 200e-6)
    time = np.arange(0.0, 150 / frequency, 10e-12)
    rows = "".join(f" {t:.12e} {1.39 + 0.05 * math.sin(2 * math.pi * frequency * t):.12e}\n"
                   for t in time)
    write(tmp_path, "drive.dat", " time v(res_drv)\n" + rows)
    write(tmp_path, "series.txt", f" yes fseries\n 1.0 {series:.10e}\n")
    swing, found_series, running_hz = pn.running_point(tmp_path)
    assert found_series == series
    assert swing["run_ppm"] == pytest.approx(-200.0, abs=0.5)
    # A 10 ps grid gives -(w h)^2/12 = -64 ppm, which is added back.
    assert swing["run_step_ppm"] == pytest.approx(-64.0, abs=0.1)
    assert running_hz == pytest.approx(series * (1 - 136e-6), rel=1e-6)


def test_running_point_without_drive_fails(tmp_path):
    write(tmp_path, "series.txt", " yes fseries\n 1.0 4.41e8\n")
    with pytest.raises(pn.PhaseNoiseError, match="running point: .*drive.dat: file not found"):
        pn.running_point(tmp_path)


def test_prepared_deck_carries_the_running_frequency(tmp_path):
    deck = write(tmp_path, "ports.spice", "title\n.ac lin 1 {running_hz} {running_hz}\n.end\n")
    path = pn.prepare(deck, tmp_path, "header.spice", "netlist.spice",
                      {"running_hz": np.float64(440946524.237)})
    lines = path.read_text().splitlines()
    assert lines[:4] == ["title", ".include header.spice", ".include netlist.spice",
                         ".param running_hz=440946524.237"]


# COMMAND

def test_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert pn.main() == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR is not set" in captured.err


def test_failed_simulation_fails(tmp_path, monkeypatch):
    deck = write(tmp_path, "broken.sp", "broken deck\n.control\nlet x = nosuchvector\n.endc\n.end\n")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(pn.PhaseNoiseError, match="simulation failed"):
        pn.simulate(deck, tmp_path)
