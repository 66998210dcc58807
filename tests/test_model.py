from pathlib import Path

import numpy as np
import pytest

from duftia import model
from duftia.model import ModelError

KNOWN = {"rin": 78.0, "cin": 0.31e-12, "lser": 0.0, "zt0": -2200.0, "fzero": 210e6, "fpole": 780e6,
         "fpair": 1.1e9, "qpair": 0.95, "fhigh": 2.5e9, "gain0": -0.41,
         "fzero_gain": 160e6, "fpole_gain": 1.2e9, "rout": 117.0, "cout": 0.37e-12,
         "vlim": 0.12}
FREQUENCY = np.logspace(7, 10, 151)


def db(value):
    return 20 * np.log10(abs(value))


def synthetic_runs(params=KNOWN):
    """AC runs of an ideal amplifier built from the model's own equations."""
    s = 2j * np.pi * FREQUENCY
    y_in = model.input_admittance(params, FREQUENCY)
    v_sns = 1 / (y_in + s * model.PORT_C)
    i_sns = v_sns * y_in
    v_tia = model.transimpedance(params, FREQUENCY) * v_sns / model.input_branch(params, FREQUENCY)
    v_drv = model.gain_response(params, FREQUENCY) * v_tia \
        / (1 + params["rout"] * s * (params["cout"] + model.PORT_C))
    v_drv_reverse = 1 / (1 / params["rout"] + s * (params["cout"] + model.PORT_C))
    forward = (FREQUENCY, [v_sns, v_tia, v_drv, i_sns])
    reverse = (FREQUENCY, [0 * v_sns, 0 * v_sns, v_drv_reverse])
    f0 = np.array([model.F0])
    s0 = 2j * np.pi * f0
    y0 = model.input_admittance(params, f0)
    v0 = 1 / (y0 + s0 * model.PORT_C)
    t0 = model.transimpedance(params, f0) * v0 / model.input_branch(params, f0)
    d0 = model.gain_response(params, f0) * t0 / (1 + params["rout"] * s0 * (params["cout"] + model.PORT_C))
    forward_441 = (f0, [v0, t0, d0, v0 * y0])
    return forward, reverse, forward_441


# SMALL-SIGNAL FIT

def test_known_amplifier_fits_back():
    params, quality = model.fit_small_signal(*synthetic_runs())
    for key in ("rin", "cin", "rout", "cout", "zt0", "fzero", "fpole", "fpair", "qpair",
                "fhigh", "gain0", "fzero_gain", "fpole_gain"):
        assert params[key] == pytest.approx(KNOWN[key], rel=0.01), key
    assert db(model.transimpedance(params, model.F0)) \
        == pytest.approx(db(model.transimpedance(KNOWN, model.F0)), abs=0.1)
    assert quality["zt"]["rms_db"] < 0.1


def test_poles_given_in_either_order_fit_the_same_response():
    swapped = dict(KNOWN, fpole=KNOWN["fhigh"], fhigh=KNOWN["fpole"])
    params, _ = model.fit_small_signal(*synthetic_runs(swapped))
    assert sorted([params["fpole"], params["fhigh"]]) \
        == pytest.approx(sorted([KNOWN["fpole"], KNOWN["fhigh"]]), rel=0.01)


def test_factor_of_two_in_transimpedance_shows():
    forward, reverse, forward_441 = synthetic_runs()
    forward[1][1] = 2 * forward[1][1]
    params, _ = model.fit_small_signal(forward, reverse, forward_441)
    assert params["zt0"] == pytest.approx(2 * KNOWN["zt0"], rel=0.01)
    assert params["gain0"] == pytest.approx(KNOWN["gain0"] / 2, rel=0.01)


def test_swapped_sign_shows():
    forward, reverse, forward_441 = synthetic_runs()
    forward[1][1] = -forward[1][1]
    params, _ = model.fit_small_signal(forward, reverse, forward_441)
    assert params["zt0"] == pytest.approx(-KNOWN["zt0"], rel=0.01)
    assert params["gain0"] == pytest.approx(-KNOWN["gain0"], rel=0.01)


def test_factor_of_two_in_input_current_halves_rin():
    forward, reverse, forward_441 = synthetic_runs()
    forward_441[1][3] = 2 * forward_441[1][3]
    params, _ = model.fit_small_signal(forward, reverse, forward_441)
    assert params["rin"] == pytest.approx(KNOWN["rin"] / 2, rel=0.01)


def test_inductive_input_fits_back():
    # A boosted input: 60 ohm in series with 8 nH, no parallel capacitance
    boosted = dict(KNOWN, rin=60.0, cin=0.0, lser=8e-9)
    params, quality = model.fit_small_signal(*synthetic_runs(boosted))
    assert params["rin"] == pytest.approx(60.0, rel=0.01)
    assert params["lser"] == pytest.approx(8e-9, rel=0.01)
    assert params["cin"] == 0.0
    assert params["zt0"] == pytest.approx(KNOWN["zt0"], rel=0.01)
    assert quality["zt"]["rms_db"] < 0.1


def test_capacitive_input_has_no_inductance():
    rin, cin, lser = model.input_parameters(1 / 78.0 + 2j * np.pi * model.F0 * 0.31e-12, model.F0)
    assert (rin, lser) == (pytest.approx(78.0), 0.0)
    assert cin == pytest.approx(0.31e-12)
    rin, cin, lser = model.input_parameters(1 / (78.0 + 2j * np.pi * model.F0 * 5e-9), model.F0)
    assert (rin, cin) == (pytest.approx(78.0), 0.0)
    assert lser == pytest.approx(5e-9)


def test_input_without_conductance_fails():
    with pytest.raises(ModelError, match="conductance"):
        model.input_parameters(-1e-3 - 1e-3j, model.F0)


def test_port_without_conductance_fails():
    with pytest.raises(ModelError, match="conductance"):
        model.port_parameters(-1e-3 + 1e-3j, model.F0, "input")


def test_response_with_nan_fails():
    forward, reverse, forward_441 = synthetic_runs()
    forward[1][1][10] = np.nan
    with pytest.raises(ModelError, match="nan"):
        model.fit_small_signal(forward, reverse, forward_441)


def test_wrong_single_frequency_fails():
    forward, reverse, (f0, columns) = synthetic_runs()
    with pytest.raises(ModelError, match="441 MHz run"):
        model.fit_small_signal(forward, reverse, (f0 * 2, columns))


# LIMIT

def test_describing_gain_known_values():
    assert model.describing_gain(1e-9)[0] == pytest.approx(1.0)
    assert model.describing_gain(0.1)[0] == pytest.approx(1 - 0.1 ** 2 / 4, rel=1e-3)
    assert model.describing_gain(1000.0)[0] == pytest.approx(4 / (np.pi * 1000), rel=0.01)


def test_fundamental_of_known_sine():
    time = np.linspace(0, 100 / model.F0, 40001)
    signal = 0.3 * np.cos(2 * np.pi * model.F0 * time - 0.5) + 0.7
    value = model.fundamental(time, signal, model.F0, time[0], time[-1])
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(-0.5, abs=1e-3)


def stepped(levels, gain_of, step=200e-9):
    time = np.arange(0, step * len(levels), 5e-12)
    envelope = np.array(levels)[np.minimum((time // step).astype(int), len(levels) - 1)]
    current = envelope * np.sin(2 * np.pi * model.F0 * time)
    gains = {level: gain_of(level) for level in levels}
    v_drv = np.array([gains[level] for level in envelope]) * current
    return time, [envelope, current, 0 * time, v_drv]


def test_limit_level_fits_back():
    share = abs(1 / model.input_branch(KNOWN, model.F0) / model.input_admittance(KNOWN, model.F0))
    linear = share * abs(model.transimpedance(KNOWN, model.F0))
    levels = [5e-6, 30e-6, 60e-6, 120e-6, 200e-6, 300e-6]
    large = stepped(levels, lambda level: 500 * model.describing_gain(level * linear / KNOWN["vlim"])[0])
    points = model.compression(large, 500.0)
    assert points[:, 0] == pytest.approx(levels, rel=1e-3)
    level, error = model.fit_limit(points, KNOWN)
    assert level == pytest.approx(KNOWN["vlim"], rel=0.01)
    assert error < 0.05


def test_limit_with_double_gain_doubles_level():
    share = abs(1 / model.input_branch(KNOWN, model.F0) / model.input_admittance(KNOWN, model.F0))
    linear = share * abs(model.transimpedance(KNOWN, model.F0))
    levels = [30e-6, 60e-6, 120e-6, 200e-6]
    points = np.array([(level, model.describing_gain(level * linear / 0.24)[0]) for level in levels])
    level, _ = model.fit_limit(points, KNOWN)
    assert level == pytest.approx(0.24, rel=0.01)


def test_envelope_without_steps_fails():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ModelError, match="no step"):
        model.plateaus(time, np.full_like(time, 1e-5))


def test_limit_with_two_points_fails():
    with pytest.raises(ModelError, match="three amplitudes"):
        model.fit_limit([[1e-5, 1.0], [2e-5, 0.9]], KNOWN)


# FILES AND RUNS

def test_missing_output_fails(tmp_path):
    with pytest.raises(ModelError, match="not found"):
        model.read_complex(tmp_path / "forward.txt", 4)


def test_empty_output_fails(tmp_path):
    path = tmp_path / "forward.txt"
    path.write_text("")
    with pytest.raises(ModelError, match="at least"):
        model.read_complex(path, 4)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "forward.txt"
    path.write_text("frequency a b\n1e7 1 2 3 4 5 6 7 8\n2e7 1 2 x 4 5 6 7 8\n")
    with pytest.raises(ModelError, match="not numeric"):
        model.read_complex(path, 4)


def test_short_row_fails(tmp_path):
    path = tmp_path / "forward.txt"
    path.write_text("1e7 1 2 3 4 5 6 7 8\n2e7 1 2 3 4 5 6 7\n")
    with pytest.raises(ModelError, match="columns"):
        model.read_complex(path, 4)


def test_model_card_needs_every_parameter():
    partial = dict(KNOWN)
    del partial["vlim"]
    with pytest.raises(ModelError, match="vlim"):
        model.model_card(partial)
    assert model.model_card(KNOWN).startswith(".model duftia_amp_fit duftia_amp rin=78")


def test_unknown_trim_code_fails():
    with pytest.raises(ModelError, match="trim code"):
        model.trim_levels("12", 1.8)
    assert model.trim_levels("10", 1.8) == [".param trim1_level=1.8 trim0_level=0"]


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_failed_simulation_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\nxmissing a b nosuchcell\n.op\n.end\n")
    with pytest.raises(ModelError, match="ngspice failed"):
        model.run_ngspice(deck)


def test_model_decks_hold_no_param_defaults():
    # ngspice keeps the last .param of a name, so a default in a deck would override the
    # trim levels, Rm and run length that the bench puts after the title
    for deck in ("fit_ac", "fit_large", "tia", "loop", "start"):
        lines = (Path(__file__).parents[1] / "model" / f"{deck}.spice").read_text().splitlines()
        assert not [line for line in lines if line.lower().startswith(".param")], deck
