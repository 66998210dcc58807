from pathlib import Path

import numpy as np
import pytest

from duftia import tables

CASES = Path(__file__).parent / "cases"


def test_lookup_interpolates_on_falling_branch():
    table = tables.read_gmid_csv(CASES / "tables_gmid_synthetic.csv")
    point = tables.at_gm_id(table, 0.15, 14)
    assert point["vgs"] == pytest.approx(0.65)
    assert point["id_per_um"] == pytest.approx(3.0)
    assert point["vdsat"] == pytest.approx(0.08)
    assert point["ft_ghz"] == pytest.approx(2.5)

    # 19 is also crossed below the peak at 0.45 V, which is weak inversion and must be skipped
    assert tables.at_gm_id(table, 0.15, 19)["vgs"] == pytest.approx(0.525)


def test_lookup_selects_length_and_reports_unreached():
    table = tables.read_gmid_csv(CASES / "tables_gmid_synthetic.csv")
    assert tables.at_gm_id(table, 0.25, 14)["vdsat"] == pytest.approx(0.095)
    assert tables.at_gm_id(table, 0.15, 25) is None
    assert tables.at_gm_id(table, 0.25, 5) is None
    with pytest.raises(tables.TableError, match="L = 0.5"):
        tables.at_gm_id(table, 0.5, 10)


def test_garbled_and_missing_tables_fail():
    with pytest.raises(tables.TableError, match="tables_gmid_garbled.csv: non-numeric"):
        tables.read_gmid_csv(CASES / "tables_gmid_garbled.csv")
    with pytest.raises(tables.TableError, match="no_such.csv: file not found"):
        tables.read_gmid_csv(CASES / "no_such.csv")
    with pytest.raises(tables.TableError, match="header"):
        tables.read_gmid_csv(CASES / "tables_gmid_header.csv")


def test_edge_times_of_ramps():
    # Input rises at 1 ns and falls at 3 ns. Output falls 20 ps later over 100 ps (0-100 %)
    # and rises 50 ps later over 200 ps, so tpHL, tpLH, fall and rise all differ.
    time = np.linspace(0, 5e-9, 50001)
    stimulus = np.interp(time, np.array([0, 1.0, 1.01, 3.0, 3.01, 5.0]) * 1e-9,
                         [0, 0, 1.8, 1.8, 0, 0])
    response = np.interp(time, np.array([0, 1.025, 1.125, 2.955, 3.155, 5.0]) * 1e-9,
                         [1.8, 1.8, 0, 0, 1.8, 1.8])
    tplh, tphl, rise, fall = tables.edge_times(time, stimulus, response, 1.8)
    assert tphl == pytest.approx(70e-12, abs=0.5e-12)
    assert tplh == pytest.approx(50e-12, abs=0.5e-12)
    assert fall == pytest.approx(80e-12, abs=0.5e-12)
    assert rise == pytest.approx(160e-12, abs=0.5e-12)


def test_corners_come_from_limits():
    corners = tables.read_corners()
    names = [corner["name"] for corner in corners]
    assert "tt" in names and len(names) == 5
    assert {corner["process"] for corner in corners} <= {"tt", "ss", "ff", "sf", "fs"}


def test_leakage_points_do_not_make_a_peak():
    # The two points below 0.01 uA/um carry a spurious gm/ID of 25 to 30 from junction leakage
    table = tables.read_gmid_csv(CASES / "tables_gmid_leakage.csv")
    assert tables.at_gm_id(table, 0.15, 18) is None
    assert tables.at_gm_id(table, 0.15, 13)["vgs"] == pytest.approx(0.75)
