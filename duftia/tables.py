"""gm/ID and inverter delay tables from kit sweeps of nfet_01v8 and pfet_01v8.

    python3 -m duftia.tables OUTPUT_DIR
    python3 -m duftia.tables lookup DEVICE L_UM CORNER GM_ID [--dir OUTPUT_DIR]
"""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "duftia.limits.toml"
DEFAULT_DIR = ROOT / "build" / "tables"

DEVICES = ("nfet", "pfet")
LENGTHS_UM = (0.15, 0.25, 0.5, 1.0, 2.0)
SWEEP_WIDTH_UM = 10.0
VGS_STEP = 0.01
GM_ID_POINTS = (5.0, 7.0, 10.0, 14.0, 18.0)
MIN_DENSITY_UA_PER_UM = 0.01

INVERTER_WIDTHS_UM = (1.0, 2.0, 4.0, 8.0)
INVERTER_L_UM = 0.15
PFET_RATIO = 2.5
FIXED_LOAD_F = 17.7e-15 + 50e-15  # sky130_fd_sc_hd__inv_8 input plus 50 fF
INPUT_EDGE_S = 50e-12  # 10-90 %
PULSE_START_S = 100e-12
PULSE_WIDTH_S = 1.5e-9
DELAY_LOADS = ("fo4", "fixed")

GMID_COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "vdsat", "gm_gds", "ft_ghz")
DELAY_COLUMNS = ("load", "w_um", "tplh_ps", "tphl_ps", "rise_ps", "fall_ps")
MAX_PARALLEL = 2


class TableError(Exception):
    pass


# CORNERS

def read_corners(path=LIMITS):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not valid TOML ({error})") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append({"name": str(entry["name"]), "process": str(entry["process"]),
                            "vdd": float(entry["vdd"]), "temp": float(entry["temp"])})
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: corner entry {entry!r} lacks {error}") from None
    if not corners:
        raise TableError(f"{path}: no [[corner]] entries")
    return corners


# DECKS

def junctions(width_um):
    # Single-finger diffusion of 0.29 um each side of the gate
    area = 0.29 * width_um
    perimeter = 2 * (width_um + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def mos(name, drain, gate, source, body, device, width_um, length_um):
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{device}_01v8 "
            f"w={width_um:g} l={length_um:g} nf=1 {junctions(width_um)}")


def kit_library(process):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"{library}: kit model library not found")
    return f".lib {library} {process}"


def gmid_deck(corner):
    vdd = corner["vdd"]
    lines = [f"gm/ID sweep, corner {corner['name']}",
             kit_library(corner["process"]),
             f".temp {corner['temp']:g}",
             "",
             "* SUPPLIES",
             f"vdd vdd 0 {vdd:g}",
             f"vmid mid 0 {vdd / 2:g}",
             "vgs gn 0 0",
             "egp vdd gp gn 0 1",
             "",
             "* DEVICES"]
    probes = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(mos(f"xn{index}", "mid", "gn", "0", "0", "nfet", SWEEP_WIDTH_UM, length))
        lines.append(mos(f"xp{index}", "mid", "gp", "vdd", "vdd", "pfet", SWEEP_WIDTH_UM, length))
        probes.append(("nfet", index, f"@m.xn{index}.msky130_fd_pr__nfet_01v8"))
        probes.append(("pfet", index, f"@m.xp{index}.msky130_fd_pr__pfet_01v8"))
    quantities = ("id", "gm", "gds", "vdsat", "cgg")
    saves = [f"{probe}[{quantity}]" for _, _, probe in probes for quantity in quantities]
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vgs 0 {vdd:g} {VGS_STEP:g}"]
    names = []
    for device, index, probe in probes:
        for quantity in quantities:
            name = f"{device}{index}_{quantity}"
            lines.append(f"let {name} = {probe}[{quantity}]")
            names.append(name)
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata gmid_{corner['name']}.txt " + " ".join(names),
              ".endc", ".end", ""]
    return "\n".join(lines)


def inverter(name, node_in, node_out, width_um):
    return [mos(f"{name}n", node_out, node_in, "0", "0", "nfet", width_um, INVERTER_L_UM),
            mos(f"{name}p", node_out, node_in, "vdd", "vdd", "pfet", PFET_RATIO * width_um,
                INVERTER_L_UM)]


def delay_deck(corner):
    vdd = corner["vdd"]
    ramp = INPUT_EDGE_S / 0.8
    period = 2 * (PULSE_WIDTH_S + ramp)
    stop = PULSE_START_S + period
    lines = [f"Inverter delay, corner {corner['name']}",
             kit_library(corner["process"]),
             f".temp {corner['temp']:g}",
             "",
             "* SUPPLY AND RAMP",
             f"vdd vdd 0 {vdd:g}",
             f"vin in 0 pulse(0 {vdd:g} {PULSE_START_S:g} {ramp:g} {ramp:g} "
             f"{PULSE_WIDTH_S:g} {period:g})"]
    outputs = []
    for index, width in enumerate(INVERTER_WIDTHS_UM):
        lines += ["", f"* W = {width:g} um"]
        lines += inverter(f"xf{index}", "in", f"fo{index}", width)
        lines += inverter(f"xl{index}", f"fo{index}", f"fl{index}", 4 * width)
        lines += inverter(f"xc{index}", "in", f"fx{index}", width)
        lines.append(f"cl{index} fx{index} 0 {FIXED_LOAD_F:g}")
        outputs += [f"fo{index}", f"fx{index}"]
    lines += ["", ".control", "set num_threads=1", "save in " + " ".join(outputs),
              f"tran 0.5p {stop:g} 0 1p",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata delay_{corner['name']}.txt in " + " ".join(outputs),
              ".endc", ".end", ""]
    return "\n".join(lines)


def run_decks(folder, decks):
    """Run (deck name, text) pairs with ngspice, two at a time."""

    def run(item):
        name, text = item
        deck = folder / name
        deck.write_text(text)
        log = folder / (deck.stem + ".log")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment)
        text_log = log.read_text(errors="replace")
        if result.returncode != 0 or "\nError" in text_log or "error:" in text_log.lower():
            raise TableError(f"{deck}: ngspice failed, see {log}")
        return name

    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        list(pool.map(run, decks))


# PARSING

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    try:
        values = np.array([[float(field) for field in line.split()] for line in lines[1:]
                           if line.strip()])
    except ValueError:
        raise TableError(f"{path}: non-numeric data") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise TableError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: data contains nan or inf")
    return {name: values[:, column] for column, name in enumerate(names)}


def gmid_rows(sweep, device, source=""):
    vgs = sweep["v-sweep"]
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        try:
            drain = np.abs(sweep[f"{device}{index}_id"])
            gm = np.abs(sweep[f"{device}{index}_gm"])
            gds = np.abs(sweep[f"{device}{index}_gds"])
            vdsat = np.abs(sweep[f"{device}{index}_vdsat"])
            cgg = np.abs(sweep[f"{device}{index}_cgg"])
        except KeyError as error:
            raise TableError(f"{source}: missing vector {error}") from None
        for k in range(len(vgs)):
            if drain[k] <= 0 or gds[k] <= 0 or cgg[k] <= 0:
                continue
            rows.append((length, vgs[k], drain[k] / SWEEP_WIDTH_UM * 1e6, gm[k] / drain[k],
                         vdsat[k], gm[k] / gds[k], gm[k] / (2 * math.pi * cgg[k]) / 1e9))
    return rows


def crossings(time, wave, level, rising):
    """Times at which the wave crosses a level in the given direction, linearly interpolated."""
    above = wave >= level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[hits]) / (wave[hits + 1] - wave[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def first_after(times, moment):
    later = times[times > moment]
    return later[0] if len(later) else None


def last_before(times, moment):
    earlier = times[times <= moment]
    return earlier[-1] if len(earlier) else None


def edge_times(time, stimulus, response, vdd):
    """tpLH, tpHL, rise and fall (10-90 %) in seconds for an inverting stage."""
    half, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd
    input_rise = first_after(crossings(time, stimulus, half, True), time[0])
    input_fall = first_after(crossings(time, stimulus, half, False), time[0])
    if input_rise is None or input_fall is None:
        raise TableError("input ramp has no full pulse")
    output_fall = first_after(crossings(time, response, half, False), input_rise)
    output_rise = first_after(crossings(time, response, half, True), input_fall)
    if output_fall is None or output_rise is None:
        raise TableError("output does not switch")

    # Edges are taken around the output's own 50 % point, because a fast stage can pass
    # 10 % before its input reaches 50 %
    fall_start = last_before(crossings(time, response, high, False), output_fall)
    fall_end = first_after(crossings(time, response, low, False), output_fall)
    rise_start = last_before(crossings(time, response, low, True), output_rise)
    rise_end = first_after(crossings(time, response, high, True), output_rise)
    if None in (fall_start, fall_end, rise_start, rise_end):
        raise TableError("output does not reach 10 % and 90 % of the supply")
    return (output_rise - input_fall, output_fall - input_rise,
            rise_end - rise_start, fall_end - fall_start)


def delay_rows(waves, vdd, source=""):
    rows = []
    try:
        time, stimulus = waves["time"], waves["in"]
    except KeyError as error:
        raise TableError(f"{source}: missing vector {error}") from None
    for load, prefix in (("fo4", "fo"), ("fixed", "fx")):
        for index, width in enumerate(INVERTER_WIDTHS_UM):
            node = f"{prefix}{index}"
            if node not in waves:
                raise TableError(f"{source}: missing vector {node}")
            try:
                times = edge_times(time, stimulus, waves[node], vdd)
            except TableError as error:
                raise TableError(f"{source}: {node}: {error}") from None
            rows.append((load, width) + tuple(value * 1e12 for value in times))
    return rows


# CSV

def write_csv(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(value if isinstance(value, str) else f"{value:.6g}"
                                  for value in row) + "\n")


def read_gmid_csv(path):
    """Read a gm/ID table into a dict of float arrays, one per column."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or tuple(lines[0].strip().split(",")) != GMID_COLUMNS:
        raise TableError(f"{path}: header is not {','.join(GMID_COLUMNS)}")
    try:
        values = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise TableError(f"{path}: non-numeric data") from None
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != len(GMID_COLUMNS):
        raise TableError(f"{path}: needs at least two rows of {len(GMID_COLUMNS)} columns")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: data contains nan or inf")
    return {name: values[:, column] for column, name in enumerate(GMID_COLUMNS)}


# LOOKUP

def at_gm_id(table, length_um, target):
    """VGS, current density, vdsat, fT and gm/gds at a gm/ID, or None if it is never reached.

    The curve is read from its gm/ID peak towards strong inversion, where gm/ID falls with VGS.
    Points below a floor of current density are left out, because junction leakage gives
    them a spurious gm/ID.
    """
    rows = np.isclose(table["l_um"], length_um, rtol=0, atol=1e-6)
    if not np.any(rows):
        lengths = ", ".join(f"{value:g}" for value in sorted(set(table["l_um"])))
        raise TableError(f"L = {length_um:g} um is not in the table (has {lengths})")
    rows &= table["id_per_um"] >= MIN_DENSITY_UA_PER_UM
    order = np.argsort(table["vgs"][rows])
    columns = {name: table[name][rows][order] for name in GMID_COLUMNS}
    if len(order) < 2:
        return None
    gm_id = columns["gm_id"]
    peak = int(np.argmax(gm_id))
    falling = gm_id[peak:]
    hits = np.nonzero((falling[:-1] >= target) & (falling[1:] < target))[0]
    if len(hits) == 0:
        return None
    k = peak + hits[0]
    fraction = (gm_id[k] - target) / (gm_id[k] - gm_id[k + 1])
    result = {}
    for name in ("vgs", "id_per_um", "vdsat", "ft_ghz", "gm_gds"):
        result[name] = columns[name][k] + fraction * (columns[name][k + 1] - columns[name][k])
    return result


# SUMMARY

def summary(folder, corners):
    lines = ["# gm/ID and delay tables", "",
             f"Kit sweeps of nfet_01v8 and pfet_01v8 at W = {SWEEP_WIDTH_UM:g} um, nf = 1, "
             "VDS = vdd/2, body at the source rail. PMOS VGS and vdsat are magnitudes. "
             "Current density is in uA/um and fT is gm/(2 pi Cgg). A dash marks a gm/ID that "
             "the device does not reach.", ""]
    for device in DEVICES:
        for corner in corners:
            table = read_gmid_csv(folder / f"gmid_{device}_{corner['name']}.csv")
            lines += [f"## {device}, {corner['name']}", "",
                      "| L (um) | gm/ID (1/V) | VGS (V) | ID/W (uA/um) | vdsat (V) | fT (GHz) "
                      "| gm/gds |",
                      "|---|---|---|---|---|---|---|"]
            for length in LENGTHS_UM:
                for target in GM_ID_POINTS:
                    point = at_gm_id(table, length, target)
                    if point is None:
                        lines.append(f"| {length:g} | {target:g} | - | - | - | - | - |")
                    else:
                        lines.append(f"| {length:g} | {target:g} | {point['vgs']:.3f} "
                                     f"| {point['id_per_um']:.3g} | {point['vdsat']:.3f} "
                                     f"| {point['ft_ghz']:.3g} | {point['gm_gds']:.3g} |")
            lines.append("")
    lines += ["## Inverter delay", "",
              f"Inverters at L = {INVERTER_L_UM:g} um with the pfet {PFET_RATIO:g} times the "
              "nfet width, driven by a ramp of 50 ps (10-90 %). The fo4 load is one inverter "
              "four times larger with its output open. The fixed load is 67.7 fF "
              "(sky130_fd_sc_hd__inv_8 input plus 50 fF). Times are in ps.", "",
              "| Corner | Load | W (um) | tpLH | tpHL | rise | fall |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for row in read_delay_csv(folder / f"delay_{corner['name']}.csv"):
            lines.append(f"| {corner['name']} | {row[0]} | {row[1]:g} | {row[2]:.1f} "
                         f"| {row[3]:.1f} | {row[4]:.1f} | {row[5]:.1f} |")
    lines.append("")
    (folder / "tables.md").write_text("\n".join(lines))


def read_delay_csv(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split(",")) != DELAY_COLUMNS:
        raise TableError(f"{path}: header is not {','.join(DELAY_COLUMNS)}")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        try:
            rows.append((fields[0],) + tuple(float(field) for field in fields[1:]))
        except ValueError:
            raise TableError(f"{path}: non-numeric data") from None
        if len(fields) != len(DELAY_COLUMNS) or fields[0] not in DELAY_LOADS:
            raise TableError(f"{path}: bad row {line!r}")
    return rows


# BUILD

def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners = read_corners()
    decks = []
    for corner in corners:
        decks.append((f"gmid_{corner['name']}.spice", gmid_deck(corner)))
        decks.append((f"delay_{corner['name']}.spice", delay_deck(corner)))
    for stale in [folder / f"{stem}_{corner['name']}.txt" for corner in corners
                  for stem in ("gmid", "delay")]:
        stale.unlink(missing_ok=True)
    run_decks(folder, decks)

    for corner in corners:
        name = corner["name"]
        source = folder / f"gmid_{name}.txt"
        sweep = read_wrdata(source)
        for device in DEVICES:
            write_csv(folder / f"gmid_{device}_{name}.csv", GMID_COLUMNS,
                      gmid_rows(sweep, device, source))
        source = folder / f"delay_{name}.txt"
        write_csv(folder / f"delay_{name}.csv", DELAY_COLUMNS,
                  delay_rows(read_wrdata(source), corner["vdd"], source))
    summary(folder, corners)


def lookup(device, length_um, corner, target, folder):
    if device not in DEVICES:
        raise TableError(f"device must be one of {', '.join(DEVICES)}, not {device!r}")
    table = read_gmid_csv(Path(folder) / f"gmid_{device}_{corner}.csv")
    point = at_gm_id(table, length_um, target)
    if point is None:
        raise TableError(f"{device} at L = {length_um:g} um, {corner}, "
                         f"never reaches gm/ID = {target:g}")
    return point


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] == "lookup":
            parser = argparse.ArgumentParser(prog="python3 -m duftia.tables lookup")
            parser.add_argument("device", choices=DEVICES)
            parser.add_argument("length_um", type=float)
            parser.add_argument("corner")
            parser.add_argument("gm_id", type=float)
            parser.add_argument("--dir", default=str(DEFAULT_DIR))
            options = parser.parse_args(argv[1:])
            point = lookup(options.device, options.length_um, options.corner, options.gm_id,
                           options.dir)
            print(f"vgs = {point['vgs']:.4f}")
            print(f"id_per_um = {point['id_per_um']:.4g}")
            print(f"vdsat = {point['vdsat']:.4f}")
            print(f"ft_ghz = {point['ft_ghz']:.4g}")
            print(f"gm_gds = {point['gm_gds']:.4g}")
            return 0
        parser = argparse.ArgumentParser(prog="python3 -m duftia.tables")
        parser.add_argument("folder", nargs="?", default=str(DEFAULT_DIR))
        options = parser.parse_args(argv)
        build(options.folder)
        return 0
    except TableError as error:
        print(f"duftia.tables: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
