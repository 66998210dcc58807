import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from duftia import running

BOLTZMANN = 1.380649e-23
CARRIER_HZ = 441e6
MOTIONAL_R = 530.0
UNLOADED_Q = 1100.0

OFFSET_HZ = 1e3
LIVE_BIAS_A = 5e-6  # the beta-multiplier's zero-current state gives far less

STEADY_DECK = "benches/phase_noise_steady.spice"
NOISE_DECK = "benches/phase_noise_noise.spice"
PORTS_DECK = "benches/phase_noise_ports.spice"
MOTIONAL_FILE = "motional.dat"
PORT_TOLERANCE = 1e-6
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TIME_OUT_S = 3600

LABEL = "Leeson-type LTI estimate, not a periodic-noise simulation"


class PhaseNoiseError(ValueError):
    pass


# FILES

def read_table(path, min_rows=1):
    """Header of vector names and the numeric rows of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise PhaseNoiseError(f"{path}: file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise PhaseNoiseError(f"{path}: empty file")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PhaseNoiseError(f"{path}: line {number} has {len(fields)} fields, "
                                  f"the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PhaseNoiseError(f"{path}: line {number} is not numeric") from None
    if len(rows) < min_rows:
        raise PhaseNoiseError(f"{path}: {len(rows)} rows of data, {min_rows} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PhaseNoiseError(f"{path}: non-finite values")
    return names, data


def column(path, names, data, name):
    if name not in names:
        raise PhaseNoiseError(f"{path}: no vector {name}")
    return data[:, names.index(name)]


def read_bias(path):
    names, data = read_table(path)
    bias = float(column(path, names, data, "ibias")[0])
    if bias < LIVE_BIAS_A:
        raise PhaseNoiseError(f"{path}: ibias {bias * 1e6:.3g} uA, the bias is not running")
    return bias


def read_carrier_noise(path, carrier_hz=CARRIER_HZ):
    """Input-referred current noise density at the carrier, in A/rtHz."""
    names, data = read_table(path)
    frequency = column(path, names, data, "frequency")
    noise = column(path, names, data, "inoise_spectrum")
    index = int(np.argmin(abs(frequency - carrier_hz)))
    if abs(frequency[index] / carrier_hz - 1) > 0.01:
        raise PhaseNoiseError(f"{path}: no point near {carrier_hz / 1e6:g} MHz")
    if noise[index] <= 0:
        raise PhaseNoiseError(f"{path}: noise density {noise[index]:g} is not positive")
    return float(noise[index])


def read_noise_parts(path):
    """Frequency, and the flicker and total output noise power densities, from .noise parts."""
    names, data = read_table(path, min_rows=3)
    frequency = column(path, names, data, "frequency")
    total = column(path, names, data, "onoise_spectrum") ** 2
    flicker_columns = [index for index, name in enumerate(names) if name.endswith("1overf")]
    if not flicker_columns:
        raise PhaseNoiseError(f"{path}: no flicker noise parts (*1overf)")
    flicker = np.sum(data[:, flicker_columns] ** 2, axis=1)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PhaseNoiseError(f"{path}: frequency does not rise from above zero")
    if np.any(flicker > total * (1 + 1e-6)):
        raise PhaseNoiseError(f"{path}: flicker parts exceed the total noise")
    return frequency, flicker, total


def read_port(path, real_name, imaginary_name, frequency_hz):
    """Impedance of an AC point that must lie at frequency_hz, the running frequency."""
    names, data = read_table(path)
    frequency = float(column(path, names, data, "frequency")[0])
    impedance = complex(column(path, names, data, real_name)[0],
                        column(path, names, data, imaginary_name)[0])
    if abs(frequency / frequency_hz - 1) > PORT_TOLERANCE:
        raise PhaseNoiseError(f"{path}: taken at {frequency / 1e6:.6f} MHz, "
                              f"not {frequency_hz / 1e6:.6f} MHz")
    if impedance == 0:
        raise PhaseNoiseError(f"{path}: zero impedance")
    return impedance


def read_motional(path):
    """Time and current of the resonator's motional branch from the steady run."""
    names, data = read_table(path, min_rows=3)
    time = column(path, names, data, "time")
    current = column(path, names, data, "imot")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise PhaseNoiseError(f"{path}: time does not increase")
    keep = np.concatenate((steps > 0, [True]))
    return time[keep], current[keep]


# INPUTS

def motional_peak(time, current, cycles=running.CYCLES):
    """Peak of the motional current's fundamental over its last whole cycles."""
    crossings = running.rising_crossings(time, current, np.mean(current))
    if len(crossings) < cycles + 1:
        raise PhaseNoiseError(f"motional current: {len(crossings)} rising crossings, "
                              f"{cycles + 1} needed")
    start, stop = crossings[-cycles - 1], crossings[-1]
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    omega = 2 * math.pi * cycles / (stop - start)
    product = values * np.exp(-1j * omega * points)
    fundamental = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(points))
    return float(2 * abs(fundamental) / (stop - start))


def flicker_corner(frequency, flicker, total):
    """Highest frequency at which the flicker part of the output noise equals the white part."""
    white = total - flicker
    excess = np.log(np.maximum(flicker, 1e-300)) - np.log(np.maximum(white, 1e-300))
    above = np.flatnonzero(excess[:-1] >= 0)
    if len(above) == 0:
        raise PhaseNoiseError("the flicker noise never reaches the white level in the sweep")
    index = above[-1]
    if index == len(frequency) - 1 or excess[index + 1] >= 0:
        raise PhaseNoiseError("the flicker noise still exceeds the white level at the top "
                              "of the sweep")

    # Log-log interpolation between the two points that straddle the crossing.
    share = excess[index] / (excess[index] - excess[index + 1])
    return float(np.exp(np.log(frequency[index])
                        + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))))


def port(impedance, frequency=CARRIER_HZ):
    """Shunt resistance and capacitance of a port from its impedance."""
    admittance = 1 / impedance
    if admittance.real <= 0:
        raise PhaseNoiseError(f"port impedance {impedance:.4g} ohm has no positive resistance")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def transimpedance(z_sns, z_drv, z_forward):
    """Thevenin transimpedance RF of Fig. 6.6 from the open-loop forward impedance.

    With the resonator absent, res_drv over the current into res_sns is
    RF / (Rin Rout Ysns Ydrv), with Ysns and Ydrv the port admittances.
    """
    r_in, r_out = port(z_sns)[0], port(z_drv)[0]
    return z_forward * r_in * r_out / (z_sns * z_drv)


def carrier_current(drive_vpp, motional_r=MOTIONAL_R):
    """Peak short-circuit current of the resonator at series resonance (linear estimate)."""
    if not drive_vpp > 0:
        raise PhaseNoiseError(f"drive amplitude {drive_vpp:g} Vpp is not positive")
    return drive_vpp / 2 / motional_r


# LEESON, FIRST ORDER
# The model is the LTI phase-noise model for series-resonant lateral MEMS oscillators of "Design
# and Phase-Noise Modeling of Temperature-Compensated High Frequency MEMS-CMOS Reference
# Oscillators" (Miri Lavasani, 2010), chapter 6, sections 6.4.1 to 6.4.3.

def loaded_q(r_in, r_out, motional_r=MOTIONAL_R, unloaded_q=UNLOADED_Q):
    """Q loaded by the amplifier's input and output resistance, section 6.4.2."""
    return unloaded_q * motional_r / (motional_r + r_in + r_out)


def leeson(offset_hz, noise_a2, carrier_a, flicker_hz, q_loaded, carrier_hz=CARRIER_HZ):
    """Phase noise in dBc/Hz from the input noise power density and the carrier current.

    noise_a2 / carrier_a**2 is F k T / (2 Ps) of sections 6.4.1 and 6.4.2, with F k T the
    available noise power and Ps the available carrier power of the same Norton source.
    """
    for name, value in (("noise", noise_a2), ("carrier", carrier_a), ("offset", offset_hz),
                        ("loaded Q", q_loaded)):
        if not value > 0:
            raise PhaseNoiseError(f"{name} {value:g} is not positive")
    if flicker_hz < 0:
        raise PhaseNoiseError(f"flicker corner {flicker_hz:g} Hz is negative")
    floor = noise_a2 / carrier_a ** 2
    shaping = (1 + flicker_hz / offset_hz) * (1 + (carrier_hz / (2 * q_loaded * offset_hz)) ** 2)
    return 10 * math.log10(floor * shaping)


# SECOND ORDER

class Network:
    """Loop of Fig. 6.6: series RLC resonator with shunt C0 at both ports, amplifier Rin, Rout.

    The amplifier's own capacitances are absorbed into C0 at each port, as in section 6.4.3.
    Its transimpedance is flat near the carrier (wide-band TIA) but keeps the phase that AC
    gives, so the loop's phase zero lands where the real amplifier puts it.

    The loop is scaled to exactly 1 at its oscillation. That is the small-signal phase zero,
    or running_hz when it is given. The amplifier's large-signal phase is then taken to make
    up the resonator's phase at the running frequency, and the noise shaping follows the
    resonator's slope there rather than at its phase zero.
    """

    def __init__(self, r_in, c_in, r_out, c_out, rf_phase=0.0, motional_r=MOTIONAL_R,
                 unloaded_q=UNLOADED_Q, series_hz=CARRIER_HZ, running_hz=None):
        self.r_in, self.c_in, self.r_out, self.c_out = r_in, c_in, r_out, c_out
        self.rf_phase = rf_phase
        self.motional_r = motional_r
        omega = 2 * math.pi * series_hz
        self.inductance = unloaded_q * motional_r / omega
        self.capacitance = 1 / (omega ** 2 * self.inductance)
        self.zero = self.phase_zero(omega)
        self.oscillation = self.zero if running_hz is None else 2 * math.pi * running_hz
        self.scale = 1 / self.raw(self.oscillation)

    def raw(self, omega):
        """Loop transmission for a unit transimpedance."""
        motional = self.motional_r + 1j * omega * self.inductance + 1 / (1j * omega * self.capacitance)
        y_in = 1 / self.r_in + 1j * omega * self.c_in
        y_out = 1 / self.r_out + 1j * omega * self.c_out
        drive = (1 / self.r_out) / (y_out + y_in / (1 + motional * y_in))
        return np.exp(1j * self.rf_phase) * drive / ((1 + motional * y_in) * self.r_in)

    def phase_zero(self, omega):
        span = np.linspace(omega * (1 - 5e-3), omega * (1 + 5e-3), 2001)
        loop = self.raw(span)
        crossing = np.flatnonzero((np.sign(loop.imag[:-1]) != np.sign(loop.imag[1:]))
                                  & (loop.real[:-1] > 0))
        if len(crossing) != 1:
            raise PhaseNoiseError(f"{len(crossing)} phase-zero crossings near series resonance")
        low, high = span[crossing[0]], span[crossing[0] + 1]
        for _ in range(60):
            middle = (low + high) / 2
            if np.sign(self.raw(middle).imag) == np.sign(self.raw(low).imag):
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def loop(self, omega):
        return self.raw(omega) * self.scale

    def noise_gain(self, offset_hz):
        """Closed-loop noise shaping 1/|1 - T|^2, the mean of both sidebands."""
        step = 2 * math.pi * offset_hz
        return float(np.mean([1 / abs(1 - self.loop(self.oscillation + side * step)) ** 2
                              for side in (-1, 1)]))

    def q_loaded(self):
        """Loaded Q from the loop's phase slope, (w/2) d(phase)/dw."""
        step = self.oscillation * 1e-7
        slope = (np.angle(self.loop(self.oscillation + step))
                 - np.angle(self.loop(self.oscillation - step))) / (2 * step)
        return float(self.oscillation / 2 * abs(slope))


def second_order(offset_hz, noise_a2, carrier_a, flicker_hz, network):
    """Phase noise in dBc/Hz with the closed loop of Fig. 6.6 in place of Leeson's Q term."""
    if not offset_hz > 0:
        raise PhaseNoiseError(f"offset {offset_hz:g} is not positive")
    floor = noise_a2 / carrier_a ** 2
    return 10 * math.log10(floor * (1 + flicker_hz / offset_hz) * network.noise_gain(offset_hz))


# ESTIMATE

def estimate(amplifier_noise, noise_parts, z_sns, z_drv, z_forward, drive_vpp, temperature_c,
             motional_a, running_hz, series_hz=CARRIER_HZ):
    """Figures of the estimate; the port impedances include the bench's 1 pF at each port.

    The figures named linear keep the earlier inputs: the carrier current from drive_vpp and
    the loop at its small-signal phase zero.
    """
    kelvin = temperature_c + 273.15
    if not kelvin > 0:
        raise PhaseNoiseError(f"temperature {temperature_c:g} C is below absolute zero")
    if not motional_a > 0:
        raise PhaseNoiseError(f"motional current {motional_a:g} A is not positive")
    source_a2 = 4 * BOLTZMANN * kelvin / MOTIONAL_R
    noise_a2 = amplifier_noise ** 2 + source_a2
    corner = flicker_corner(*noise_parts)
    r_in, c_in = port(z_sns, running_hz)
    r_out, c_out = port(z_drv, running_hz)
    rf = transimpedance(z_sns, z_drv, z_forward)
    linear = Network(r_in, c_in, r_out, c_out, rf_phase=np.angle(rf), series_hz=series_hz)
    network = Network(r_in, c_in, r_out, c_out, rf_phase=np.angle(rf), series_hz=series_hz,
                      running_hz=running_hz)
    linear_a = carrier_current(drive_vpp)
    carrier_w = motional_a ** 2 * MOTIONAL_R / 8
    return {
        "l_1khz_dbc": second_order(OFFSET_HZ, noise_a2, motional_a, corner, network),
        "floor_dbc": 10 * math.log10(noise_a2 / motional_a ** 2),
        "l_1khz_linear_dbc": second_order(OFFSET_HZ, noise_a2, linear_a, corner, linear),
        "floor_linear_dbc": 10 * math.log10(noise_a2 / linear_a ** 2),
        "l_1khz_first_dbc": leeson(OFFSET_HZ, noise_a2, motional_a, corner, loaded_q(r_in, r_out)),
        "imot_ua": motional_a * 1e6,
        "imot_linear_ua": linear_a * 1e6,
        "in_pa": amplifier_noise * 1e12,
        "noise_factor_db": 10 * math.log10(noise_a2 / source_a2),
        "flicker_khz": corner / 1e3,
        "r_in_ohm": r_in,
        "c0_sns_pf": c_in * 1e12,
        "r_out_ohm": r_out,
        "c0_drv_pf": c_out * 1e12,
        "rf_kohm": abs(rf) / 1e3,
        "rf_phase_deg": math.degrees(np.angle(rf)),
        "q_loaded_first": loaded_q(r_in, r_out),
        "q_loaded": network.q_loaded(),
        "q_loaded_linear": linear.q_loaded(),
        "loop_gain": abs(rf) * abs(linear.raw(linear.zero)),
        "osc_ppm": (linear.zero / (2 * math.pi * series_hz) - 1) * 1e6,
        "run_phase_deg": math.degrees(np.angle(linear.loop(network.oscillation))),
        "carrier_dbm": 10 * math.log10(carrier_w / 1e-3),
    }


DESCRIPTIONS = {
    "l_1khz_dbc": ("dBc/Hz", "at 1 kHz offset, second-order LTI (section 6.4.3), carrier imot_ua, "
                             "loop at the running frequency"),
    "floor_dbc": ("dBc/Hz", "far-out floor F k T / 2 Ps, carrier imot_ua"),
    "l_1khz_linear_dbc": ("dBc/Hz", "at 1 kHz offset as l_1khz_dbc but linear: carrier "
                                    "imot_linear_ua, loop at its small-signal phase zero"),
    "floor_linear_dbc": ("dBc/Hz", "far-out floor as floor_dbc but linear: carrier "
                                   "imot_linear_ua"),
    "l_1khz_first_dbc": ("dBc/Hz", "at 1 kHz offset, first-order LTI (section 6.4.2), carrier "
                                   "imot_ua"),
    "imot_ua": ("uA", "input: peak of the motional current's fundamental over the last 100 "
                      "cycles of the transient"),
    "imot_linear_ua": ("uA", "input, linear: run_vpp / 2 / 530 ohm, the short-circuit current "
                             "at series resonance"),
    "in_pa": ("pA/rtHz", "input: amplifier input noise at 441 MHz, 530 ohm source, .noise"),
    "noise_factor_db": ("dB", "input: F over the 530 ohm motional resistance's own noise"),
    "flicker_khz": ("kHz", "input: flicker corner, where the 1/f part of the output noise "
                           "meets the white part, .noise"),
    "r_in_ohm": ("ohm", "input: amplifier input resistance at res_sns, AC at the running "
                        "frequency"),
    "c0_sns_pf": ("pF", "input: C0 at res_sns, 1 pF port plus the amplifier's own, AC"),
    "r_out_ohm": ("ohm", "input: amplifier output resistance at res_drv, AC at the running "
                         "frequency"),
    "c0_drv_pf": ("pF", "input: C0 at res_drv, 1 pF port plus the amplifier's own, AC"),
    "rf_kohm": ("kohm", "input: amplifier transimpedance RF of Fig. 6.6, AC at the running "
                        "frequency"),
    "rf_phase_deg": ("deg", "input: phase of RF, kept in the loop of Fig. 6.6"),
    "q_loaded_first": ("", "input: Q loaded by Rin and Rout (section 6.4.2)"),
    "q_loaded": ("", "input: Q from the phase slope of the Fig. 6.6 loop with C0 at the running "
                     "frequency"),
    "q_loaded_linear": ("", "input, linear: Q as q_loaded at the loop's small-signal phase zero"),
    "loop_gain": ("", "check: small-signal loop gain of the Fig. 6.6 loop at its phase zero"),
    "osc_ppm": ("ppm", "check: phase-zero frequency of the Fig. 6.6 loop from series resonance"),
    "run_phase_deg": ("deg", "check: phase of the small-signal loop at the running frequency, "
                             "made up by the amplifier's large-signal phase"),
    "carrier_dbm": ("dBm", "input: available carrier power Ps from imot_ua"),
    "run_vpp": ("V", "input: res_drv amplitude over the last 100 cycles, {core}, transient of "
                     "the whole oscillator"),
    "run_ppm": ("ppm", "check: running frequency of that transient from series resonance, "
                       "uncorrected for its step error"),
    "run_step_ppm": ("ppm", "check: trapezoidal step error of run_ppm, -(w h)^2/12 over the "
                            "window's steps, taken off for the running frequency"),
    "ibias_ua": ("uA", "input check: ibias at the operating point of the .noise run"),
}


def report(figures, core="extracted core"):
    lines = []
    for name, value in figures.items():
        unit, words = DESCRIPTIONS[name]
        # signoff reads a number only when a space follows it, so the words go in parentheses.
        number = f"{value:.6g} {unit}".rstrip()
        lines.append(f"{name} = {number} ({words.format(core=core)}; {LABEL})")
    print("\n".join(lines))


def core_view(netlist):
    """Whether signoff handed over the extracted core or its schematic."""
    path = Path(netlist)
    if not path.is_file():
        raise PhaseNoiseError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    if ".subckt duftia_core " not in text:
        raise PhaseNoiseError(f"{path}: no duftia_core")
    return "extracted core" if "* duftia_core, extracted" in text else "schematic core"


# SIMULATION

def kit_cell(name):
    """One subcircuit from the kit's standard-cell netlist."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise PhaseNoiseError("PDK_ROOT is not set, so the clock load can't be found")
    path = Path(kit) / KIT_CELLS
    if not path.is_file():
        raise PhaseNoiseError(f"{path}: file not found")
    lines, keep = [], False
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            keep = True
        if keep:
            lines.append(line)
            if fields[:1] == [".ends"]:
                return "\n".join(lines)
    raise PhaseNoiseError(f"{path}: no subcircuit {name}")


def prepare(deck, folder, header, netlist, parameters=None):
    """Copy of a bench deck with the corner's header, netlist and parameters after its title."""
    text = Path(deck).read_text().splitlines()
    if not text:
        raise PhaseNoiseError(f"{deck}: empty deck")
    body = text[1:]
    extra = []
    for cell in ("sky130_fd_sc_hd__inv_8",):
        if any(cell in line.split() for line in body if not line.startswith("*")):
            extra.append(kit_cell(cell))
    values = [f".param {name}={value:.12g}" for name, value in (parameters or {}).items()]
    lines = [text[0], f".include {header}", f".include {netlist}", *values, *extra, *body]
    path = Path(folder) / (Path(deck).stem + ".sp")
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(deck, folder):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=TIME_OUT_S)
        except subprocess.TimeoutExpired:
            raise PhaseNoiseError(f"{deck.name}: ngspice ran longer than {TIME_OUT_S} s") from None
        except FileNotFoundError:
            raise PhaseNoiseError("ngspice not found") from None

    # ngspice exits with 0 after an error inside .control, so its log is read as well.
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if "error" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise PhaseNoiseError(f"{deck.name}: simulation failed ({detail}), see {log}")


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        value = os.environ.get(name)
        if not value:
            raise PhaseNoiseError(f"{name} is not set; run this as a signoff command bench")
        values[name] = value
    try:
        values["SIGNOFF_TEMP"] = float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise PhaseNoiseError(f"SIGNOFF_TEMP {values['SIGNOFF_TEMP']!r} is not a number") from None
    return values


def running_point(folder):
    """Amplitude and frequency figures of the steady run, and its running frequency in Hz.

    The running frequency is taken with the trapezoidal step error removed.
    """
    folder = Path(folder)
    try:
        series = running.read_series(folder / running.SERIES_FILE)
        swing = running.measure(*running.load(folder / running.DATA_FILE), series)
    except running.RunningError as error:
        raise PhaseNoiseError(f"running point: {error}") from None
    return swing, series, series * (1 + (swing["run_ppm"] - swing["run_step_ppm"]) * 1e-6)


def read_run(folder):
    """Inputs of the estimate from the files that the three decks wrote in a run folder."""
    folder = Path(folder)
    bias = read_bias(folder / "noise_bias.txt")
    swing, series, running_hz = running_point(folder)
    inputs = {"amplifier_noise": read_carrier_noise(folder / "noise_carrier.txt"),
              "noise_parts": read_noise_parts(folder / "noise_parts.txt"),
              "z_sns": read_port(folder / "ports_sns.txt", "zsns_re", "zsns_im", running_hz),
              "z_drv": read_port(folder / "ports_drv.txt", "zdrv_re", "zdrv_im", running_hz),
              "z_forward": read_port(folder / "ports_sns.txt", "zt_re", "zt_im", running_hz),
              "drive_vpp": swing["run_vpp"],
              "motional_a": motional_peak(*read_motional(folder / MOTIONAL_FILE)),
              "running_hz": running_hz,
              "series_hz": series}
    return inputs, swing, bias


def spectrum(folder, temperature_c, offsets_hz):
    """Second-order estimate at each offset, from a finished run folder (datasheet plot)."""
    inputs, _, _ = read_run(folder)
    kelvin = temperature_c + 273.15
    noise_a2 = inputs["amplifier_noise"] ** 2 + 4 * BOLTZMANN * kelvin / MOTIONAL_R
    corner = flicker_corner(*inputs["noise_parts"])
    r_in, c_in = port(inputs["z_sns"], inputs["running_hz"])
    r_out, c_out = port(inputs["z_drv"], inputs["running_hz"])
    rf = transimpedance(inputs["z_sns"], inputs["z_drv"], inputs["z_forward"])
    network = Network(r_in, c_in, r_out, c_out, rf_phase=np.angle(rf),
                      series_hz=inputs["series_hz"], running_hz=inputs["running_hz"])
    return np.array([second_order(offset, noise_a2, inputs["motional_a"], corner, network)
                     for offset in offsets_hz])


def run():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]

    # The steady run goes first, because the ports are taken at its running frequency.
    simulate(prepare(STEADY_DECK, folder, header, netlist), folder)
    running_hz = running_point(folder)[2]
    simulate(prepare(NOISE_DECK, folder, header, netlist), folder)
    simulate(prepare(PORTS_DECK, folder, header, netlist, {"running_hz": running_hz}), folder)

    inputs, swing, bias = read_run(folder)
    figures = estimate(temperature_c=settings["SIGNOFF_TEMP"], **inputs)
    figures["run_vpp"] = swing["run_vpp"]
    figures["run_ppm"] = swing["run_ppm"]
    figures["run_step_ppm"] = swing["run_step_ppm"]
    figures["ibias_ua"] = bias * 1e6
    return figures, core_view(settings["SIGNOFF_NETLIST"])


def main():
    try:
        figures, core = run()
    except PhaseNoiseError as error:
        print(f"duftia.phase_noise: {error}", file=sys.stderr)
        return 2
    report(figures, core)
    return 0


if __name__ == "__main__":
    sys.exit(main())
