import subprocess
import sys
from pathlib import Path

import pytest

from duftia import headroom

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def records(*rows):
    return [(path, current, vds, vdsat) for path, current, vds, vdsat in rows]


# KNOWN ANSWERS

def test_worst_device_and_margin():
    margin, path = headroom.worst(headroom.read_run(CASES / "headroom_good"))
    assert path == "xtop.xcore.xpreamp.xcg"
    assert margin == pytest.approx(220.0)


def test_pmos_magnitudes():
    rows = records(("xtop.xcore.xpreamp.xmd", -6.3e-4, -1.0, -0.3))
    assert headroom.worst(rows) == (pytest.approx(700.0), "xtop.xcore.xpreamp.xmd")


def test_triode_by_design_and_off_devices_are_not_judged():
    judged = {path: margin for path, margin, _ in headroom.margins(headroom.read_run(CASES / "headroom_good"))}
    assert judged["xtop.xcore.xtia.xh"] is None
    assert judged["xtop.xbias.xmtrim0"] is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    rows = records(("xtop.xcore.xtia.xt", 1e-3, 0.5, 0.2), ("xtop.xcore.xtia.xtp", -1e-3, -0.9, -0.25))[::order]
    assert headroom.worst(rows) == (pytest.approx(300.0), "xtop.xcore.xtia.xt")


def test_negative_margin_is_kept():
    rows = records(("xtop.xcore.xpreamp.xcg", 6e-4, 0.05, 0.08))
    assert headroom.worst(rows)[0] == pytest.approx(-30.0)


# BAD INPUT

def test_missing_run_fails():
    with pytest.raises(headroom.HeadroomError, match="not found"):
        headroom.read_run(CASES / "no_such_run")


def test_garbled_record_fails():
    with pytest.raises(headroom.HeadroomError, match="line 2"):
        headroom.read_run(CASES / "headroom_garbled")


def test_log_without_records_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: * run at tt\n")
    with pytest.raises(headroom.HeadroomError, match="no headroom records"):
        headroom.read_run(tmp_path)


def test_post_step_prints_figure_and_fails_cleanly():
    good = subprocess.run([sys.executable, "-m", "duftia.headroom", "post", str(CASES / "headroom_good")],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    assert "headroom_min_mv = 220.0" in good.stdout
    bad = subprocess.run([sys.executable, "-m", "duftia.headroom", "post", str(CASES / "no_such_run")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "not found" in bad.stderr


# DECK

def test_deck_lists_every_core_device():
    from io import StringIO
    out = StringIO()
    headroom.write_deck(out)
    deck = out.getvalue()
    assert deck.splitlines()[0].startswith("Duftia")
    for path in ("xtop.xcore.xpreamp.xcg", "xtop.xcore.xtia.xt", "xtop.xcore.xgain.xg", "xtop.xbias.xmout"):
        assert f"headroom: {path} " in deck


def test_committed_deck_is_current():
    from io import StringIO
    out = StringIO()
    headroom.write_deck(out)
    assert (ROOT / "benches" / "headroom.spice").read_text() == out.getvalue(), \
        "benches/headroom.spice is stale: run make headroom-deck"
