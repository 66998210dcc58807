from pathlib import Path

import numpy as np
import pytest

from duftia import buffer

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 441e6
VDD = 1.8


# SYNTHETIC WAVES

def clock(duties, rise_ps=80.0, fall_ps=80.0, ramp_end=100e-9, first_edge=50e-9, tail=0.0,
          current=None):
    """Trapezoid clock with one duty per cycle, 10-90% edges as given, on a linear supply ramp."""
    rise = rise_ps * 1e-12 / 0.8
    fall = fall_ps * 1e-12 / 0.8
    points_t, points_v = [0.0], [0.0]
    for k, duty in enumerate(duties):
        start = first_edge + k * PERIOD
        points_t += [start - rise / 2, start + rise / 2,
                     start + duty * PERIOD - fall / 2, start + duty * PERIOD + fall / 2]
        points_v += [0.0, 1.0, 1.0, 0.0]
    stop = first_edge + len(duties) * PERIOD + tail
    points_t.append(stop)
    points_v.append(0.0)
    grid = np.arange(0.0, stop, 50e-12)
    time = np.unique(np.concatenate((grid, points_t, [ramp_end])))
    vdd = VDD * np.clip(time / ramp_end, 0.0, 1.0)
    out = np.interp(time, points_t, points_v) * vdd
    if current is None:
        current = np.full_like(time, 0.2e-3)
    else:
        current = current(time)
    return time, vdd, out, current


def write(path, columns, header="time v(vdd) v(out) i(vbuf)"):
    with open(path, "w") as handle:
        handle.write(f" {header}\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.17g}" for value in row) + "\n")
    return path


# DUTY AND EDGES

@pytest.mark.parametrize("duty", [0.40, 0.60])
def test_duty_follows_the_high_time(duty):
    figures = buffer.measure(*clock([duty] * 80))
    assert figures["duty_pct"] == pytest.approx(100 * duty, abs=0.05)


@pytest.mark.parametrize("rise_ps, fall_ps", [(60.0, 120.0), (120.0, 60.0)])
def test_rise_and_fall_are_kept_apart(rise_ps, fall_ps):
    figures = buffer.measure(*clock([0.5] * 80, rise_ps=rise_ps, fall_ps=fall_ps))
    assert figures["rise_ps"] == pytest.approx(rise_ps, abs=0.5)
    assert figures["fall_ps"] == pytest.approx(fall_ps, abs=0.5)


def test_edges_that_miss_a_rail_give_no_edge_time():
    time, vdd, out, current = clock([0.5] * 80)
    figures = buffer.measure(time, vdd, 0.15 * vdd + 0.7 * out, current)
    assert "rise_ps" not in figures and "fall_ps" not in figures
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.05)


def test_supply_below_zero_at_the_ramp_start_arms_no_edge():
    time, vdd, out, current = clock([0.5] * 80)
    # Taken from a ramp whose first steps left vdd at -1e-17 V: the second point lies
    # below 0.4 vdd and above 0.5 vdd at once.
    vdd[1:3] = [-6.04e-19, -7.96e-18]
    out[1:3] = [8.44e-19, -3.67e-18]
    figures = buffer.measure(time, vdd, out, current)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.05)


def test_supply_current_is_averaged_over_the_settled_cycles():
    def current(time):
        return 0.1e-3 + 0.05e-3 * np.sin(2 * np.pi * time / PERIOD) + 1e-3 * (time < 100e-9)

    figures = buffer.measure(*clock([0.5] * 120, current=current))
    assert figures["buffer_ma"] == pytest.approx(0.1, rel=0.01)


# START TIME

def test_start_is_counted_from_ninety_percent_of_the_supply():
    bad = 40
    figures = buffer.measure(*clock([0.30] * bad + [0.5] * 60))
    t90 = 0.9 * 100e-9
    expected = 50e-9 + bad * PERIOD - t90
    assert figures["t_start_us"] == pytest.approx(1e6 * expected, abs=1e-4)


def test_last_bad_cycle_sets_the_start():
    duties = [0.5] * 10 + [0.56] + [0.5] * 20 + [0.44] + [0.5] * 60
    figures = buffer.measure(*clock(duties))
    expected = 50e-9 + 32 * PERIOD - 90e-9
    assert figures["t_start_us"] == pytest.approx(1e6 * expected, abs=1e-4)


def test_a_clock_good_from_the_first_cycle_starts_at_zero():
    figures = buffer.measure(*clock([0.5] * 80))
    assert figures["t_start_us"] == 0.0


def test_a_clock_that_never_settles_has_no_start():
    figures = buffer.measure(*clock([0.5, 0.30] * 60))
    assert "t_start_us" not in figures
    assert "duty_pct" in figures


def test_too_few_good_cycles_give_no_start():
    figures = buffer.measure(*clock([0.30] * 60 + [0.5] * 20))
    assert "t_start_us" not in figures


def test_a_clock_that_stops_has_no_start():
    figures = buffer.measure(*clock([0.5] * 80, tail=40 * PERIOD))
    assert "t_start_us" not in figures


# FILES

def test_figures_are_printed_from_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / buffer.DATA_FILE, clock([0.40] * 80, rise_ps=60.0, fall_ps=120.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert buffer.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["duty_pct"]) == pytest.approx(40.0, abs=0.05)
    assert float(lines["rise_ps"]) == pytest.approx(60.0, abs=0.5)
    assert float(lines["fall_ps"]) == pytest.approx(120.0, abs=0.5)
    assert "t_start_us" not in lines
    assert float(lines["buffer_ma"]) == pytest.approx(0.2, rel=1e-3)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert buffer.main() == 2
    assert "file not found" in capsys.readouterr().err
    with pytest.raises(buffer.WaveformError, match="file not found"):
        buffer.load(tmp_path / "none.dat")


def test_unset_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert buffer.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("buffer_garbled.dat", "unreadable row"),
    ("buffer_wrong_header.dat", "header"),
    ("buffer_short_row.dat", "unreadable row"),
    ("buffer_empty.dat", "header"),
    ("buffer_header_only.dat", "no data rows"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(buffer.WaveformError, match=message):
        buffer.load(CASES / name)


def test_non_finite_values_fail(tmp_path):
    time, vdd, out, current = clock([0.5] * 5)
    out[10] = np.nan
    with pytest.raises(buffer.WaveformError, match="non-finite"):
        buffer.load(write(tmp_path / "nan.dat", (time, vdd, out, current)))


def test_time_going_backwards_fails(tmp_path):
    time, vdd, out, current = clock([0.5] * 5)
    time[20], time[21] = time[21], time[20]
    with pytest.raises(buffer.WaveformError, match="time does not increase"):
        buffer.load(write(tmp_path / "backwards.dat", (time, vdd, out, current)))
