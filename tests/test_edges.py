import math

import numpy as np
import pytest

from duftia import edges, running

F_SERIES = 1 / (2 * math.pi * math.sqrt(210.40e-6 * 0.61904e-15))
PERIOD = 1 / F_SERIES
DURATION = 1.2e-6
FIRST_EDGE = 0.3 * PERIOD


# SYNTHETIC CLOCKS

def clock(duty=0.5, supply=1.8, rise_ps=60.0, fall_ps=60.0, skip=(), glitch=None,
          stop=None, duration=DURATION):
    """Trapezoid clock between 0 and supply with its rising crossings on the series period.

    skip holds cycles left low, glitch the time of a 30 ps pulse inside a low phase, and stop
    the time after which the clock stays low.
    """
    rise, fall = rise_ps * 1e-12, fall_ps * 1e-12
    points_t, points_v = [0.0], [0.0]
    for cycle, edge in enumerate(rising_times(duration)):
        if cycle in skip or (stop is not None and edge > stop):
            continue
        points_t += [edge - rise / 2, edge + rise / 2,
                     edge + duty * PERIOD - fall / 2, edge + duty * PERIOD + fall / 2]
        points_v += [0.0, 1.0, 1.0, 0.0]
    if glitch is not None:
        points_t += [glitch - 20e-12, glitch - 5e-12, glitch + 5e-12, glitch + 20e-12]
        points_v += [0.0, 0.7, 0.7, 0.0]
    points_t.append(duration)
    points_v.append(0.0)
    order = np.argsort(points_t)
    points_t, points_v = np.array(points_t)[order], np.array(points_v)[order]
    time = np.unique(np.concatenate((np.arange(0.0, duration, 10e-12), points_t)))
    time = time[time <= duration]
    return time, supply * np.interp(time, points_t, points_v), np.full_like(time, supply)


def rising_times(duration):
    rises = FIRST_EDGE + PERIOD * np.arange(int((duration - FIRST_EDGE) / PERIOD) + 1)
    return rises[rises < duration - 100e-12]


def edges_in_window(duration=DURATION, skip=()):
    rises = rising_times(duration)
    keep = rises >= duration - 1e-6
    return int(np.sum(keep)) - len([cycle for cycle in skip if keep[cycle]])


def write(folder, time, clk, supply, header="time clk supply"):
    with open(folder / edges.DATA_FILE, "w") as handle:
        handle.write(f" {header}\n")
        for row in zip(time, clk, supply):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    (folder / running.SERIES_FILE).write_text(f" yes fseries\n 1.0 {F_SERIES:.10e}\n")


# INTERVALS

def test_clean_clock():
    figures = edges.measure(*clock(), F_SERIES)
    assert figures["clk_interval_min"] == pytest.approx(1.0, abs=1e-6)
    assert figures["clk_interval_max"] == pytest.approx(1.0, abs=1e-6)
    assert figures["clk_edges"] == edges_in_window()
    assert figures["clk_periods"] == pytest.approx(1e-6 * F_SERIES, rel=1e-12)
    assert figures["clk_duty_pct"] == pytest.approx(50.0, abs=1e-4)


def test_glitch_is_an_edge():
    glitch = FIRST_EDGE + 300.7 * PERIOD
    figures = edges.measure(*clock(glitch=glitch), F_SERIES)
    assert figures["clk_edges"] == edges_in_window() + 1
    assert figures["clk_interval_min"] == pytest.approx(0.3, abs=0.01)
    assert figures["clk_interval_min"] < 0.9
    assert figures["clk_interval_max"] == pytest.approx(1.0, abs=1e-6)


def test_missing_edge():
    figures = edges.measure(*clock(skip=(300,)), F_SERIES)
    assert figures["clk_edges"] == edges_in_window(skip=(300,))
    assert figures["clk_interval_max"] == pytest.approx(2.0, abs=1e-6)
    assert figures["clk_interval_min"] == pytest.approx(1.0, abs=1e-6)


def test_clock_that_stops_inside_the_window():
    figures = edges.measure(*clock(stop=0.8e-6), F_SERIES)
    assert figures["clk_interval_max"] > 150


@pytest.mark.parametrize("duty, supply, rise_ps, fall_ps", [
    (0.4, 1.8, 60.0, 60.0), (0.6, 1.8, 60.0, 60.0), (0.4, 1.2, 150.0, 20.0)])
def test_duty_of_a_square_wave(duty, supply, rise_ps, fall_ps):
    figures = edges.measure(*clock(duty, supply, rise_ps, fall_ps), F_SERIES)
    assert figures["clk_duty_pct"] == pytest.approx(100 * duty, abs=0.01)


def test_crossing_follows_half_the_supply():
    time, clk, supply = clock()
    # A sagging supply moves the threshold from 0.9 V to 0.75 V, and the rise of 60 ps from
    # 0 to 1.8 V passes 0.75 V 5 ps before its middle.
    rises, _ = edges.crossings(time, clk, np.full_like(time, 1.5))
    assert rises[0] == pytest.approx(FIRST_EDGE - 5e-12, abs=1e-15)


# FAILURES

def test_record_shorter_than_the_window_fails():
    with pytest.raises(edges.EdgeError, match="shorter than the 1 us window"):
        edges.measure(*clock(duration=0.95e-6), F_SERIES)


def test_flat_clock_fails():
    time, clk, supply = clock()
    with pytest.raises(edges.EdgeError, match="0 rising edges"):
        edges.measure(time, np.zeros_like(clk), supply, F_SERIES)


# FILES

def test_figures_are_printed_from_the_run_folder(tmp_path, capsys):
    write(tmp_path, *clock(duty=0.4))
    assert edges.main([str(tmp_path)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [line[0] for line in lines] == ["clk_interval_min", "clk_interval_max", "clk_edges",
                                           "clk_periods", "clk_duty_pct"]
    values = {name: float(value) for name, value in lines}
    assert values["clk_edges"] == edges_in_window()
    assert values["clk_duty_pct"] == pytest.approx(40.0, abs=0.01)


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / running.SERIES_FILE).write_text(f" yes fseries\n 1.0 {F_SERIES:.10e}\n")
    assert edges.main([str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "clock.dat: file not found" in error
    assert len(error.splitlines()) == 1


def test_unset_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert edges.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (" time out supply\n 0 0 1.8\n", "header time out supply is not"),
    (" time clk supply\n 0 0 1.8\n 1e-11 0.1 1.8x\n", "unreadable row"),
    (" time clk supply\n 0 0 1.8\n 1e-11 0.1\n", "unreadable row"),
    (" time clk supply\n 0 0 1.8\n 1e-11 nan 1.8\n", "non-finite"),
    (" time clk supply\n 0 0 1.8\n 2e-11 0 1.8\n 1e-11 0 1.8\n", "time does not increase"),
])
def test_garbled_file_fails(tmp_path, capsys, text, message):
    write(tmp_path, *clock())
    (tmp_path / edges.DATA_FILE).write_text(text)
    assert edges.main([str(tmp_path)]) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1
    with pytest.raises(running.RunningError, match=message):
        edges.load(tmp_path / edges.DATA_FILE)
