"""Verilog-A model of the sustaining amplifier, fitted to the transistors at one corner.

    python3 -m duftia.model [--trim CODE] [--folder DIR]

As the model bench (a signoff command bench) it simulates the amplifier through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, fits model/duftia_amp.va, simulates the
fitted model in the tia and loop bench circuits, and prints both sets of figures.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from duftia.loop import LoopError, oscillator_figures, read_numeric

F0 = 441e6
PORT_C = 1e-12
FIT_BAND = (30e6, 3e9)
WEIGHT_BAND = (300e6, 600e6)
WEIGHT_NEAR_F0 = 10.0
WINDOW_CYCLES = 40
TRIM_CODES = ("00", "01", "10", "11")
OSDI = "build/model/duftia_amp.osdi"
MODEL_NAME = "duftia_amp_fit"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

TRANSIMPEDANCE_KEYS = ("zt0", "fzero", "fpole", "fpair", "qpair", "fhigh")
GAIN_KEYS = ("gain0", "fzero_gain", "fpole_gain")


class ModelError(Exception):
    pass


# FILES

def read_complex(path, count, min_rows=1):
    """Frequency and `count` complex columns of an ngspice wrdata file (wr_complex)."""
    try:
        values = read_numeric(path, 1 + 2 * count, min_rows=min_rows)
    except LoopError as error:
        raise ModelError(str(error)) from None
    frequency = values[:, 0]
    columns = [values[:, 1 + 2 * k] + 1j * values[:, 2 + 2 * k] for k in range(count)]
    return frequency, columns


def read_real(path, count, min_rows=1):
    try:
        values = read_numeric(path, 1 + count, min_rows=min_rows)
    except LoopError as error:
        raise ModelError(str(error)) from None
    return values[:, 0], [values[:, 1 + k] for k in range(count)]


# RESPONSES

def transimpedance(params, frequency):
    """tia voltage over the current in the input branch: a zero, a real pole, a complex pair, a real pole."""
    s = 2j * np.pi * np.asarray(frequency)
    w = {key: 2 * np.pi * params[key] for key in ("fzero", "fpole", "fpair", "fhigh")}
    pair = 1 + s / (params["qpair"] * w["fpair"]) + (s / w["fpair"]) ** 2
    return params["zt0"] * (1 + s / w["fzero"]) / ((1 + s / w["fpole"]) * pair * (1 + s / w["fhigh"]))


def gain_response(params, frequency):
    """Open-circuit gain of the output stage, tia to the source behind rout."""
    s = 2j * np.pi * np.asarray(frequency)
    return params["gain0"] * (1 + s / (2 * np.pi * params["fzero_gain"])) \
        / (1 + s / (2 * np.pi * params["fpole_gain"]))


def input_branch(params, frequency):
    """Impedance of the input branch whose current the transimpedance acts on: rin with lser."""
    return params["rin"] + 2j * np.pi * np.asarray(frequency) * params["lser"]


def input_admittance(params, frequency):
    return 1 / input_branch(params, frequency) + 2j * np.pi * np.asarray(frequency) * params["cin"]


# FIT

def input_parameters(admittance, frequency):
    """rin, cin and lser of the input at one frequency.

    A capacitive input is rin in parallel with cin. The boosted common-gate input is inductive,
    because the booster's gain falls with frequency, so a negative capacitance is read as rin in
    series with lser instead.
    """
    if np.isfinite(admittance) and admittance.imag >= 0:
        rin, cin = port_parameters(admittance, frequency, "input at res_sns")
        return rin, cin, 0.0
    port_parameters(admittance.real, frequency, "input at res_sns")
    impedance = 1 / admittance
    return impedance.real, 0.0, impedance.imag / (2 * np.pi * frequency)


def port_parameters(admittance, frequency, what):
    """Parallel R and C of one admittance at one frequency."""
    if not np.isfinite(admittance) or admittance.real <= 0:
        raise ModelError(f"{what}: admittance {admittance:g} has no positive conductance")
    capacitance = admittance.imag / (2 * np.pi * frequency)
    if capacitance < 0:
        raise ModelError(f"{what}: capacitance {capacitance:g} F is negative at {frequency:g} Hz")
    return 1 / admittance.real, capacitance


def band_weights(frequency):
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if np.count_nonzero(inside) < 10:
        raise ModelError(f"fewer than 10 points between {FIT_BAND[0]:g} and {FIT_BAND[1]:g} Hz")
    weight = np.where((frequency >= WEIGHT_BAND[0]) & (frequency <= WEIGHT_BAND[1]),
                      WEIGHT_NEAR_F0, 1.0)
    return inside, weight


def fit_shape(frequency, measured, shape, keys, starts):
    """Least-squares fit of log(response) in magnitude and phase over the fit band.

    The gain's sign is taken from the measured phase at the lowest frequency in the band and
    is not a free parameter, so a fit can never flip the loop's sign to match.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if frequency.shape != measured.shape or frequency.size == 0:
        raise ModelError("response and frequency differ in length or are empty")
    if not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise ModelError("response holds zero, nan or inf")
    inside, weight = band_weights(frequency)
    frequency, measured, weight = frequency[inside], measured[inside], weight[inside]
    sign = -1.0 if abs(np.angle(measured[0])) > np.pi / 2 else 1.0
    scale = abs(measured[0])

    def unpack(vector):
        params = {keys[0]: sign * scale * np.exp(vector[0])}
        params.update({key: np.exp(value) for key, value in zip(keys[1:], vector[1:])})
        return params

    def residual(vector):
        error = np.log(shape(unpack(vector), frequency) / measured)
        return np.concatenate([error.real * weight, error.imag * weight])

    best = None
    for start in starts:
        vector = np.concatenate([[0.0], np.log(start)])
        result = least_squares(residual, vector, method="lm", max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    params = unpack(best.x)
    error = shape(params, frequency) / measured
    return params, {"rms_db": float(np.sqrt(np.mean((20 * np.log10(np.abs(error))) ** 2))),
                    "rms_deg": float(np.sqrt(np.mean(np.degrees(np.angle(error)) ** 2)))}


def transimpedance_starts():
    return [(fzero, fpole, fpair, qpair, fhigh)
            for fzero in (150e6, 400e6)
            for fpole in (0.6e9, 2e9)
            for fpair in (0.8e9, 1.5e9)
            for qpair in (0.6, 1.5)
            for fhigh in (3e9, 8e9)]


def gain_starts():
    return [(fzero, fpole) for fzero in (100e6, 300e6) for fpole in (1e9, 4e9)]


def fit_small_signal(forward, reverse, forward_441):
    """Model parameters from the AC runs: input and output ports at 441 MHz, then the shapes.

    forward: frequency, v(res_sns), v(tia_out), v(res_drv), i(vsns) with current into res_sns.
    reverse: frequency, v(res_sns), v(tia_out), v(res_drv) with 1 A into res_drv.
    forward_441: the forward run at 441 MHz alone.
    """
    frequency, (v_sns, v_tia, v_drv, i_sns) = forward
    frequency_r, (_, _, v_drv_r) = reverse
    f_441, (v_sns_0, _, _, i_sns_0) = forward_441
    if not np.allclose(frequency, frequency_r):
        raise ModelError("the forward and reverse runs have different frequencies")
    if abs(f_441[0] - F0) > 1:
        raise ModelError(f"the 441 MHz run is at {f_441[0]:g} Hz")

    rin, cin, lser = input_parameters(i_sns_0[0] / v_sns_0[0], F0)
    y_drv = 1 / v_drv_r - 2j * np.pi * frequency * PORT_C
    rout, cout = port_parameters(np.interp(F0, frequency, y_drv.real)
                                 + 1j * np.interp(F0, frequency, y_drv.imag), F0,
                                 "output at res_drv")
    params = {"rin": rin, "cin": cin, "lser": lser, "rout": rout, "cout": cout}

    measured_zt = v_tia * input_branch(params, frequency) / v_sns
    zt, zt_quality = fit_shape(frequency, measured_zt, transimpedance,
                               TRANSIMPEDANCE_KEYS, transimpedance_starts())
    params.update(zt)

    s = 2j * np.pi * frequency
    measured_gain = v_drv / v_tia * (1 + rout * s * (cout + PORT_C))
    gain, gain_quality = fit_shape(frequency, measured_gain, gain_response,
                                   GAIN_KEYS, gain_starts())
    params.update(gain)
    return params, {"zt": zt_quality, "gain": gain_quality}


# LIMIT

def describing_gain(x, points=4001):
    """Fundamental of tanh(x sin t) over x: 1 for small x, 4/(pi x) for large x."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    theta = np.linspace(0, np.pi, points)
    out = np.empty_like(x)
    for index, value in enumerate(x):
        if value < 1e-6:
            out[index] = 1.0
            continue
        out[index] = 2 / np.pi * np.trapezoid(np.tanh(value * np.sin(theta)) * np.sin(theta), theta) / value
    return out


def fundamental(time, signal, frequency, start, stop):
    """Complex amplitude of the fundamental over [start, stop], any time grid."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise ModelError(f"fewer than 20 samples between {start:g} and {stop:g} s")
    t = time[inside]
    return 2 * np.trapezoid(signal[inside] * np.exp(-2j * np.pi * frequency * t), t) / (t[-1] - t[0])


def plateaus(time, envelope):
    """(end time, amplitude) of every constant stretch of the stepped sine's envelope."""
    change = np.flatnonzero(np.abs(np.diff(envelope)) > 1e-9 * np.max(np.abs(envelope)))
    ends = [time[k] for k in change] + [time[-1]]
    starts = [time[0]] + [time[k + 1] for k in change]
    steps = []
    for start, end in zip(starts, ends):
        if end - start < (WINDOW_CYCLES + 1) / F0:
            continue
        steps.append((end, float(np.interp(end, time, envelope))))
    if not steps:
        raise ModelError("the envelope has no step long enough to measure")
    return steps


def compression(large, small_gain):
    """(pin current amplitude, gain over the small-signal gain) at each envelope step.

    large: time, envelope, i(vsns), v(tia_out), v(res_drv); small_gain: v(res_drv) over the pin
    current at 441 MHz from AC.
    """
    time, (envelope, current, _, v_drv) = large
    points = []
    for end, _ in plateaus(time, envelope):
        start = end - WINDOW_CYCLES / F0
        i1 = fundamental(time, current, F0, start, end)
        v1 = fundamental(time, v_drv, F0, start, end)
        points.append((abs(i1), abs(v1 / i1) / abs(small_gain)))
    return np.array(points)


def fit_limit(points, params):
    """tanh level at tia that best matches the measured compression of the drive-port gain."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[0] < 3:
        raise ModelError("the limit fit needs at least three amplitudes")
    current, ratio = points[:, 0], points[:, 1]
    if np.any(ratio <= 0) or np.any(current <= 0):
        raise ModelError("compression points must be positive")
    share = np.abs(1 / input_branch(params, F0) / input_admittance(params, F0))
    linear = current * share * abs(transimpedance(params, F0))

    def cost(log_level):
        model = describing_gain(linear / np.exp(log_level))
        return float(np.sum(np.log(model / ratio) ** 2))

    result = minimize_scalar(cost, bounds=(np.log(1e-3), np.log(10.0)), method="bounded")
    level = float(np.exp(result.x))
    model = describing_gain(linear / level)
    return level, float(np.sqrt(np.mean((20 * np.log10(model / ratio)) ** 2)))


# DECKS

def model_card(params):
    keys = ("rin", "cin", "lser") + TRANSIMPEDANCE_KEYS + ("vlim",) + GAIN_KEYS + ("rout", "cout")
    missing = [key for key in keys if key not in params]
    if missing:
        raise ModelError(f"model card lacks {', '.join(missing)}")
    fields = " ".join(f"{key}={params[key]:.6g}" for key in keys)
    return f".model {MODEL_NAME} duftia_amp {fields}"


def write_deck(template, folder, name, lines):
    """Copy a deck, with its title first, and put `lines` right after the title."""
    text = Path(template).read_text().splitlines()
    if not text:
        raise ModelError(f"{template}: empty deck")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([text[0]] + lines + text[1:]) + "\n")
    return deck


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if result.returncode != 0 or failed:
        tail = "\n".join((failed or text.splitlines())[-5:])
        raise ModelError(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{tail}")
    return text


def trim_levels(code, vdd):
    if code not in TRIM_CODES:
        raise ModelError(f"trim code {code!r} is not one of {', '.join(TRIM_CODES)}")
    return [f".param trim1_level={vdd * int(code[0]):g} trim0_level={vdd * int(code[1]):g}"]


def transistor_lines(header, netlist):
    return [f".include {header}", f".include {netlist}"]


def model_lines(root, params):
    return [".control", f"pre_osdi {Path(root) / OSDI}", ".endc", model_card(params)]


# BENCH

def fit_corner(folder, root, header, netlist, vdd, trim="00"):
    """Simulate the transistors and fit the model; returns params, fit quality and figures."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=root))
    transistors = transistor_lines(header, netlist) + trim_levels(trim, vdd)

    run_ngspice(write_deck(Path(root) / "model/fit_ac.spice", folder, "fit_ac", transistors))
    _, (ibias,) = read_real(folder / "ibias.txt", 1)
    forward = read_complex(folder / "forward.txt", 4, min_rows=20)
    reverse = read_complex(folder / "reverse.txt", 3, min_rows=20)
    forward_441 = read_complex(folder / "forward_441.txt", 4)
    params, quality = fit_small_signal(forward, reverse, forward_441)

    run_ngspice(write_deck(Path(root) / "model/fit_large.spice", folder, "fit_large", transistors))
    large = read_real(folder / "large.txt", 4, min_rows=100)
    _, (_, _, v_drv_0, i_sns_0) = forward_441
    points = compression(large, v_drv_0[0] / i_sns_0[0])
    params["vlim"], quality["limit_rms_db"] = fit_limit(points, params)

    _, (_, v_tia_0, _, _) = forward_441
    figures = {"ibias_ua": float(ibias[0]),
               "zt_transistor_dbohm": float(20 * np.log10(abs(v_tia_0[0])))}
    return params, quality, figures, points


def model_figures(folder, root, params, rm=530):
    folder = Path(folder)
    run_ngspice(write_deck(Path(root) / "model/tia.spice", folder, "model_tia",
                           model_lines(root, params)))
    _, (v_tia, _) = read_complex(folder / "model_441.txt", 2)
    loop_folder = folder / "model_loop"
    loop_folder.mkdir(exist_ok=True)
    (loop_folder / ".spiceinit").write_text(SPICEINIT.format(root=root))
    run_ngspice(write_deck(Path(root) / "model/loop.spice", loop_folder, "model_loop",
                           model_lines(root, params) + [f".param rm={rm:g}"]))
    figures = {"zt_model_dbohm": float(20 * np.log10(abs(v_tia[0])))}
    figures.update({f"{key}_model": value for key, value in oscillator_figures(loop_folder).items()})
    return figures


def transistor_loop(folder, root, header, netlist):
    loop_folder = Path(folder) / "transistor_loop"
    loop_folder.mkdir(exist_ok=True)
    (loop_folder / ".spiceinit").write_text(SPICEINIT.format(root=root))
    run_ngspice(write_deck(Path(root) / "benches/loop.spice", loop_folder, "transistor_loop",
                           transistor_lines(header, netlist)))
    return {f"{key}_transistor": value for key, value in oscillator_figures(loop_folder).items()}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run as a signoff command bench")
    return {name: os.environ[name] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duftia.model")
    parser.add_argument("--trim", default="00", help="trim code, trim1 then trim0 (default 00)")
    options = parser.parse_args(argv)
    root = Path.cwd()
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        params, quality, figures, points = fit_corner(
            folder, root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
            float(env["SIGNOFF_VDD"]), options.trim)
        figures.update(model_figures(folder, root, params))
        figures.update(transistor_loop(folder, root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    except ModelError as error:
        print(f"duftia.model: {error}", file=sys.stderr)
        return 1
    (folder / "duftia_amp_fit.spice").write_text(model_card(params) + "\n")

    print(f"* model of the extracted core, trim code {options.trim}")
    print(f"ibias_ua = {figures['ibias_ua']:.4g}")
    print(f"zt_transistor_dbohm = {figures['zt_transistor_dbohm']:.4f}")
    print(f"zt_model_dbohm = {figures['zt_model_dbohm']:.4f}")
    print(f"zt_error_db = {abs(figures['zt_model_dbohm'] - figures['zt_transistor_dbohm']):.4f}")
    for key in ("loop_gain", "f_offset_ppm"):
        for source in ("transistor", "model"):
            name = f"{key}_{source}"
            if name in figures:
                print(f"{name} = {figures[name]:.5g}")
            else:
                print(f"* {name}: no phase zero with a positive real part")
    print(f"rin_ohm = {params['rin']:.4g}")
    print(f"cin_pf = {params['cin'] * 1e12:.4g}")
    print(f"lser_nh = {params['lser'] * 1e9:.4g}")
    print(f"zt0_ohm = {params['zt0']:.5g}")
    for key in ("fzero", "fpole", "fpair", "fhigh", "fzero_gain", "fpole_gain"):
        print(f"{key}_mhz = {params[key] / 1e6:.5g}")
    print(f"qpair = {params['qpair']:.4g}")
    print(f"gain0 = {params['gain0']:.4g}")
    print(f"vlim_v = {params['vlim']:.4g}")
    print(f"rout_ohm = {params['rout']:.4g}")
    print(f"cout_pf = {params['cout'] * 1e12:.4g}")
    print(f"fit_zt_rms_db = {quality['zt']['rms_db']:.3g}")
    print(f"fit_zt_rms_deg = {quality['zt']['rms_deg']:.3g}")
    print(f"fit_gain_rms_db = {quality['gain']['rms_db']:.3g}")
    print(f"fit_gain_rms_deg = {quality['gain']['rms_deg']:.3g}")
    print(f"fit_limit_rms_db = {quality['limit_rms_db']:.3g}")
    for current, ratio in points:
        print(f"* compression at {current * 1e6:.1f} uA: {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
