from pathlib import Path

import numpy as np
import pytest

from duftia import buffer, running, start

CASES = Path(__file__).parent / "cases"
FREQUENCY = 441e6
PERIOD = 1 / FREQUENCY
VDD = 1.8
RAMP_START = 10e-9
RAMP_END = 1.01e-6
FIRST_EDGE = 1.2e-6
EDGE = 60e-12


# SYNTHETIC RECORDS

def supply(time):
    return VDD * np.clip((time - RAMP_START) / (RAMP_END - RAMP_START), 0.0, 1.0)


def clock(cycles, tail=0.0):
    """Trapezoid clock from (period, duty) pairs, starting at FIRST_EDGE, on the ramped supply."""
    points_t, points_v = [0.0, FIRST_EDGE - EDGE], [0.0, 0.0]
    edge = FIRST_EDGE
    for period, duty in cycles:
        points_t += [edge - EDGE / 2, edge + EDGE / 2,
                     edge + duty * period - EDGE / 2, edge + duty * period + EDGE / 2]
        points_v += [0.0, 1.0, 1.0, 0.0]
        edge += period
    stop = edge + tail
    points_t.append(stop)
    points_v.append(0.0)
    grid = np.arange(0.0, stop, 20e-12)
    time = np.unique(np.concatenate((grid, points_t[1:])))
    vdd = supply(time)
    return time, vdd, np.interp(time, points_t, points_v) * vdd


def drive(stop, rate, seed=1e-6, limit=0.2):
    """res_drv as a tone at FREQUENCY growing at rate from seed to limit, on a drifting level."""
    time = np.arange(0.0, stop, 50e-12)
    amplitude = np.minimum(seed * np.exp(rate * time), limit)
    level = 1.2 * supply(time) / VDD + 0.01 * time / stop
    return time, level + amplitude * np.sin(2 * np.pi * FREQUENCY * time)


def record(cycles, rate=5e6, tail=0.0):
    time, vdd, out = clock(cycles, tail)
    drive_time, drive_wave = drive(time[-1], rate)
    return time, vdd, out, drive_time, drive_wave, FREQUENCY


def write_run(folder, cycles, rate=5e6):
    time, vdd, out, drive_time, drive_wave, _ = record(cycles, rate)
    with open(folder / buffer.DATA_FILE, "w") as handle:
        handle.write(" time v(vdd) v(out) i(vbuf)\n")
        for row in zip(time, vdd, out, np.full_like(time, 1e-4)):
            handle.write(" ".join(f"{value:.15g}" for value in row) + "\n")
    with open(folder / running.DATA_FILE, "w") as handle:
        handle.write(" time v(res_drv)\n")
        for row in zip(drive_time, drive_wave):
            handle.write(" ".join(f"{value:.15g}" for value in row) + "\n")
    (folder / running.SERIES_FILE).write_text(" fseries\n 0 441e6\n")
    return folder


def t90():
    return RAMP_START + 0.9 * (RAMP_END - RAMP_START)


# CLOCK START

def test_start_is_counted_from_ninety_percent_of_the_supply():
    bad = 300
    figures, _ = start.measure(*record([(PERIOD, 0.30)] * bad + [(PERIOD, 0.5)] * 100))
    expected = FIRST_EDGE + bad * PERIOD - t90()
    assert figures["t_clock_us"] == pytest.approx(1e6 * expected, abs=1e-4)


@pytest.mark.parametrize("duty", [0.40, 0.60])
def test_duty_follows_the_high_time(duty):
    _, table = start.measure(*record([(PERIOD, duty)] * 60))
    assert [row[1] for row in table] == pytest.approx([100 * duty] * 59, abs=0.05)


@pytest.mark.parametrize("late, early", [(0.57, 0.43), (0.43, 0.57)])
def test_the_last_bad_cycle_sets_the_start(late, early):
    cycles = [(PERIOD, 0.5)] * 10 + [(PERIOD, early)] + [(PERIOD, 0.5)] * 20 \
        + [(PERIOD, late)] + [(PERIOD, 0.5)] * 80
    figures, _ = start.measure(*record(cycles))
    expected = FIRST_EDGE + 32 * PERIOD - t90()
    assert figures["t_clock_us"] == pytest.approx(1e6 * expected, abs=1e-4)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_clock_off_the_resonator_frequency_never_counts(factor):
    figures, table = start.measure(*record([(factor * PERIOD, 0.5)] * 120))
    assert "t_clock_us" not in figures
    assert figures["good_cycles"] == 0
    assert table[0][2] == pytest.approx(factor, rel=1e-3)


def test_chatter_before_the_clock_is_not_taken_for_it():
    chatter = [(3.1 * PERIOD, 0.5)] * 40
    figures, _ = start.measure(*record(chatter + [(PERIOD, 0.5)] * 80))
    expected = FIRST_EDGE + 40 * 3.1 * PERIOD - t90()
    assert figures["t_clock_us"] == pytest.approx(1e6 * expected, abs=1e-4)


def test_too_few_good_cycles_at_the_end_give_no_start():
    figures, _ = start.measure(*record([(PERIOD, 0.3)] * 100 + [(PERIOD, 0.5)] * 20))
    assert "t_clock_us" not in figures


def test_a_clock_that_stops_has_no_start():
    figures, _ = start.measure(*record([(PERIOD, 0.5)] * 100, tail=40 * PERIOD))
    assert "t_clock_us" not in figures


# DRIVE ENVELOPE

@pytest.mark.parametrize("rate", [4e6, 8e6])
def test_growth_rate_is_fitted_from_the_envelope(rate):
    figures, _ = start.measure(*record([(PERIOD, 0.5)] * 2000, rate=rate))
    assert figures["growth_per_us"] == pytest.approx(1e-6 * rate, rel=0.03)
    assert figures["drive_vpp_end"] == pytest.approx(0.4, rel=0.01)


def test_a_drive_that_does_not_grow_gives_no_rate():
    figures, _ = start.measure(*record([(PERIOD, 0.5)] * 2000, rate=0.0))
    assert "growth_per_us" not in figures
    assert figures["drive_growth"] == pytest.approx(1.0, rel=0.05)
    assert figures["drive_vpp_end"] == pytest.approx(2e-6, rel=0.05)


# FILES

def test_figures_and_cycles_are_written_from_the_run_folder(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(PERIOD, 0.3)] * 100 + [(PERIOD, 0.5)] * 100)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert start.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = FIRST_EDGE + 100 * PERIOD - t90()
    assert float(printed["t_clock_us"]) == pytest.approx(1e6 * expected, abs=1e-4)
    rows = (tmp_path / "cycles.txt").read_text().splitlines()
    assert rows[0] == "rise_us duty_pct period_ratio good"
    assert len(rows) == 200


def test_table_names_each_corner_and_says_none(tmp_path, capsys):
    for corner in ("tt", "ss_cold"):
        (tmp_path / corner).mkdir()
    good = write_run(tmp_path / "tt", [(PERIOD, 0.5)] * 100)
    bad = write_run(tmp_path / "ss_cold", [(PERIOD, 0.3)] * 100)
    assert start.main(["table", str(good), str(bad)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("| tt | ")
    assert lines[3].startswith("| ss_cold | none | ")


@pytest.mark.parametrize("name", ["buffer.dat", "drive.dat", "series.txt"])
def test_a_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    write_run(tmp_path, [(PERIOD, 0.5)] * 60)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert start.main([]) == 2
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("buffer_empty.dat", "header"),
    ("buffer_garbled.dat", "unreadable row"),
    ("buffer_header_only.dat", "no data rows"),
])
def test_a_bad_clock_record_fails(tmp_path, monkeypatch, capsys, case, message):
    write_run(tmp_path, [(PERIOD, 0.5)] * 60)
    (tmp_path / buffer.DATA_FILE).write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert start.main([]) == 2
    assert message in capsys.readouterr().err


def test_a_garbled_drive_record_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(PERIOD, 0.5)] * 60)
    (tmp_path / running.DATA_FILE).write_text((CASES / "start_drive_garbled.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert start.main([]) == 2
    assert "unreadable row" in capsys.readouterr().err


def test_a_record_that_ends_with_the_ramp_fails(tmp_path):
    time, vdd, out = clock([(PERIOD, 0.5)] * 10)
    drive_time, drive_wave = drive(1.0e-6, 5e6)
    with pytest.raises(start.StartError, match="no 20-cycle window"):
        start.measure(time, vdd, out, drive_time, drive_wave, FREQUENCY)


def test_a_table_without_folders_fails(capsys):
    assert start.main(["table"]) == 2
    assert "run folders" in capsys.readouterr().err
