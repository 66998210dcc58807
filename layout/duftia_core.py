import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build/gds/duftia_devices.gds"
OUTPUT = ROOT / "build/gds/duftia_core.gds"

# LAYERS
LI, M1, M2, M3, M4 = (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)
TAP = (65, 44)
METALS = [LI, M1, M2, M3, M4]
CUTS = {LI: ((67, 44), 0.17), M1: ((68, 44), 0.15), M2: ((69, 44), 0.2), M3: ((70, 44), 0.2)}
PADS = {LI: 0.17, M1: 0.32, M2: 0.37, M3: 0.5, M4: 0.5}
WIDTHS = {M1: 0.3, M2: 0.37, M3: 0.5, M4: 0.5}
LABELS = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PINS = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

GRID = 0.005

# ROW HEIGHTS
Y_N = 0.0     # ring bottoms of the NMOS and resistor row, on the vss rail
Y_P = 27.0    # ring bottoms of the PMOS row, on the vdd rail
Y_CAP = -13.1  # top edges of the capacitor arrays
RAIL = 1.5     # via stacks into a rail sit this far below its row
BOTTOM = [-1.6 - 0.8 * step for step in range(10)]  # channel tracks above the capacitors
MIDDLE = [19.0 + 0.8 * step for step in range(8)]  # channel tracks between the rows

core = gdstk.Cell("duftia_core")
spans = {}
library = gdstk.read_gds(str(DEVICES))
cells = {cell.name: cell for cell in library.cells}


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    corners = [snap(value) for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]
    core.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, low, high):
    """Cuts and landing pads from layer low up to layer high, centred on (x, y)."""
    first, last = METALS.index(low), METALS.index(high)
    for layer in METALS[first:last + 1]:
        if layer != LI:
            square(layer, x, y, PADS[layer])
    for layer in METALS[first:last]:
        cut, size = CUTS[layer]
        square(cut, x, y, size)


def wire(layer, points, width=None):
    """Straight segments through the points, each extended by half its width."""
    half = (width or WIDTHS[layer]) / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def link(start, end):
    """m3 up or down from start, then m4 across to end, with vias at the corner and at end."""
    (xa, ya), (xb, yb) = start, end
    via(xa, ya, M3, M3)
    wire(M3, [start, (xa, yb)])
    via(xa, yb, M3, M4)
    wire(M4, [(xa, yb), end])
    via(xb, yb, M3, M4)


def comb(track, points):
    """Joins points (on m3) by m3 drops to one m4 track."""
    xs = [x for x, _ in points]
    span = (min(xs) - 1.0, max(xs) + 1.0)
    for other in spans.setdefault(track, []):
        assert span[1] < other[0] or other[1] < span[0], f"nets overlap on the track at y {track}"
    spans[track].append(span)
    for x, y in points:
        wire(M3, [(x, y), (x, track)])
        via(x, y, M3, M3)
        via(x, track, M3, M4)
    wire(M4, [(min(xs), track), (max(xs), track)])


def label(text, layer, x, y):
    square(PINS[layer], x, y, 0.3)
    core.add(gdstk.Label(text, (x, y), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def ring_width(name):
    """Width of a device cell's guard ring."""
    ring = [bbox(p) for p in cells[name].get_polygons() if (p.layer, p.datatype) == TAP]
    return max(b[2] for b in ring) - min(b[0] for b in ring)


def ring_height(name):
    ring = [bbox(p) for p in cells[name].get_polygons() if (p.layer, p.datatype) == TAP]
    return max(b[3] for b in ring) - min(b[1] for b in ring)


def bbox(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


class Device:
    """A kit device cell placed with its guard ring's lower-left corner (or its own) at (x, y)."""

    def __init__(self, name, x, y):
        cell = cells[name]
        polygons = cell.get_polygons()
        ring = [bbox(p) for p in polygons if (p.layer, p.datatype) == TAP]
        if ring:
            left, bottom = min(b[0] for b in ring), min(b[1] for b in ring)
            right, top = max(b[2] for b in ring), max(b[3] for b in ring)
        else:
            (left, bottom), (right, top) = cell.bounding_box()
        dx, dy = snap(x - left), snap(y - bottom)
        core.add(gdstk.Reference(cell, (dx, dy)))
        self.x0, self.y0, self.x1, self.y1 = left + dx, bottom + dy, right + dx, top + dy

        self.metal = {layer: sorted((b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
                                    for p in polygons if (p.layer, p.datatype) == layer for b in [bbox(p)])
                      for layer in (M1, M4)}
        tall = [b for b in self.metal[M1] if b[3] - b[1] > 0.5]
        small = [b for b in self.metal[M1] if b[3] - b[1] <= 0.5]
        self.strips = sorted(tall)
        if tall:
            low, high = min(b[1] for b in tall), max(b[3] for b in tall)
            self.gate_top = [b for b in small if b[1] > high]
            self.gate_bottom = [b for b in small if b[3] < low]

    @property
    def width(self):
        return self.x1 - self.x0

    def column(self, index):
        strip = self.strips[index]
        return (strip[0] + strip[2]) / 2

    # RESISTORS
    def ends(self, index):
        """Bottom and top terminal pad centres of one resistor segment."""
        x = self.column_pairs()[index]
        pads = [b for b in self.metal[M1] if abs((b[0] + b[2]) / 2 - x) < 0.01]
        pads.sort(key=lambda b: b[1])
        return [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in (pads[0], pads[-1])]

    def column_pairs(self):
        return sorted({round((b[0] + b[2]) / 2, 4) for b in self.metal[M1]})

    # GUARD RING
    def tie(self):
        """Contacts along the ring's bottom side, under the row's supply rail."""
        x = self.x0 + 0.35
        while x < self.x1 - 0.3:
            square(CUTS[LI][0], x, self.y0 + 0.085, 0.17)
            x += 0.5


def bars(devices, nets, heights):
    """m2 bars across the fingers of one or more devices, one a net, each with vias to its own strips."""
    strips = sorted(device.column(index) for device in devices for index in range(len(device.strips)))
    ends = {}
    for net, y in heights.items():
        xs = [x for x, name in zip(strips, nets) if name == net]
        for x in xs:
            via(x, y, M1, M2)
        wire(M2, [(min(xs), y), (max(xs), y)])
        ends[net] = (min(xs), max(xs), y)
    return ends


def out(end, x):
    """An m2 bar carried sideways to x and up to m3 there."""
    left, right, y = end
    wire(M2, [(left if x < left else right, y), (x, y)])
    via(x, y, M2, M3)
    return x, y


def gate_out(point, x):
    """A gate bar carried sideways on m1 to x and up to m3 there."""
    wire(M1, [point, (x, point[1])], 0.23)
    via(x, point[1], M1, M3)
    return x, point[1]


def ground(end, x, rail_y):
    """An m2 bar carried sideways to x, down to m1 and into the rail at rail_y."""
    left, right, y = end
    wire(M2, [(left if x < left else right, y), (x, y)])
    via(x, y, M1, M2)
    wire(M1, [(x, y), (x, rail_y)])


def fill(device):
    """Shorts a dummy: one m1 plate over its strips and gate pads, down to the rail."""
    left = min(b[0] for b in device.strips)
    right = max(b[2] for b in device.strips)
    top = max(b[3] for b in device.gate_top)
    box(M1, left, device.y0 + 0.1, right, top)


def capacitor(name, x, edge_y=Y_CAP):
    """A capacitor array hung below edge_y with its plates brought up to two buses above it.

    Returns the array and the heights of its top-plate bus (m4) and bottom-plate bus (m3)."""
    (left, bottom), (right, top) = cells[name].bounding_box()
    array = Device(name, x, edge_y - (top - bottom))
    edge = max(b[3] for b in array.metal[M4])
    near = [b for b in array.metal[M4] if b[3] > edge - 1.0]
    tops = [b for b in near if b[3] - b[1] < 2.0 or b[2] - b[0] > 5.0]
    # The bottom-plate bus keeps 1.2 um from the plates' own m3 (capm.2b).
    top_bus, bottom_bus = edge_y + 2.6, edge_y + 1.6
    for b in near:
        x_mid = (b[0] + b[2]) / 2
        if b in tops:
            wire(M4, [(x_mid, b[3] - 0.3), (x_mid, top_bus)], min(b[2] - b[0], 1.0))
        else:
            wire(M4, [(x_mid, b[3] - 0.3), (x_mid, bottom_bus)], b[2] - b[0])
            via(x_mid, bottom_bus, M3, M4)
    wire(M4, [(array.x0 + 0.5, top_bus), (array.x1 - 0.5, top_bus)])
    wire(M3, [(array.x0 + 0.5, bottom_bus), (array.x1 - 0.5, bottom_bus)])
    return array, top_bus, bottom_bus


def place(name, band):
    """The next capacitor array in the band, 3 um after the last."""
    placed = capacitor(name, band["x"])
    band["x"] = placed[0].x1 + 3.0
    return placed


def hang(name, above, top_x, bottom_x):
    """A second array hung under a shallow one, its buses carried out to risers at top_x and bottom_x.

    A riser climbs in the gap beside the upper array, 1.5 um from its edge, so that it clears the
    upper bottom plate by the 1.2 um of capm.2b."""
    placed = capacitor(name, above.x0, above.y0 - 4.2)
    array, top_bus, bottom_bus = placed
    for layer, x, y in ((M4, top_x, top_bus), (M3, bottom_x, bottom_bus)):
        wire(layer, [(min(max(x, array.x0 + 0.5), array.x1 - 0.5), y), (x, y)])
    return placed


def top_plate(placed, offset):
    array, top_bus, _ = placed
    via(array.x0 + offset, top_bus, M3, M4)
    return array.x0 + offset, top_bus


def bottom_plate(placed, offset):
    array, _, bottom_bus = placed
    return array.x0 + offset, bottom_bus


def gate(devices):
    """Joins the gate contacts of devices in a row by m1 bars above and below the fingers.

    The bottom bar is drawn even where every finger has a top contact, since a lone bottom
    contact pad is under the m1 minimum area. The side bar that joins the two is left out where
    every finger has both contacts, because it runs along the guard ring and loads the gate.
    Returns the top bar's left end."""
    first = devices[0]
    side = first.x0 + 0.085
    tops = [b for device in devices for b in device.gate_top]
    bottoms = [b for device in devices for b in device.gate_bottom]
    top = (tops[0][1] + tops[0][3]) / 2
    wire(M1, [(side, top), (max(b[2] for b in tops) - 0.115, top)], 0.23)
    if bottoms:
        bottom = (bottoms[0][1] + bottoms[0][3]) / 2
        wire(M1, [(side, bottom), (max(b[2] for b in bottoms) - 0.115, bottom)], 0.23)
        centres = [sorted(round(b[0] + b[2], 3) for b in pads) for pads in (tops, bottoms)]
        if centres[0] != centres[1]:
            wire(M1, [(side, bottom), (side, top)], 0.23)
    return side, top


def gate_down(device, index=0):
    """A via from a device's bottom gate bar up to m3, just below one of its strips."""
    x = device.column(index)
    y = (device.gate_bottom[0][1] + device.gate_bottom[0][3]) / 2 - 0.05
    via(x, y, M1, M3)
    return x, y


def diode(point, x, bar_y):
    """Gate bar at point joined to a drain bar at bar_y by an m3 drop at x."""
    y = point[1] + 0.05
    via(x, y, M1, M3)
    wire(M3, [(x, y), (x, bar_y)])
    via(x, bar_y, M2, M3)


def pad(point):
    """A resistor terminal (m1) up to m3."""
    via(*point, M1, M3)
    return point


def sink(point, rail_y):
    """A resistor terminal straight down on m1 into the vss rail."""
    wire(M1, [point, (point[0], rail_y)])


def to_vdd(point, column):
    """A resistor terminal over on m4 to column, then up on m3 into the vdd rail."""
    wire(M4, [point, (column, point[1])])
    via(*point, M1, M4)
    via(column, point[1], M3, M4)
    wire(M3, [(column, point[1]), (column, Y_P - RAIL)])
    via(column, Y_P - RAIL, M1, M3)


def rail(y, x0, x1, name):
    """A row's supply rail: m1 over the guard rings' bottom sides, strapped by m2 below them."""
    box(M1, x0, y - 2.5, x1, y + 0.23)
    box(M2, x0, y - 2.4, x1, y - 0.6)
    x = x0 + 0.5
    while x < x1 - 0.5:
        for row in (y - 2.0, y - 1.0):
            square(CUTS[M1][0], x, row, 0.15)
        x += 0.5
    label(name, M1, x0 + 1.0, y - 1.5)


def series(resistor):
    """Joins the segments of a resistor array end to end by m1; returns the two free bottom pads."""
    count = len(resistor.column_pairs())
    for index in range(count - 1):
        lower, upper = resistor.ends(index), resistor.ends(index + 1)
        end = 1 if index % 2 == 0 else 0
        wire(M1, [lower[end], upper[end]])
    return resistor.ends(0)[0], resistor.ends(count - 1)[0]


def abut(names, x, y):
    """Cells of equal height in a row, each sharing a guard-ring side with the next."""
    row = []
    for name in names:
        row.append(Device(name, x, y))
        x = row[-1].x1 - 0.17
    return row


# CHANNEL TRACKS
# Nets that share a track must not overlap in x, and comb stops the script where they do. aq runs
# beside tia_fb and ap beside tia_out, because coupling between them only adds to XCAQ and XCAP.
# The slow agc and sgf keep away from tia_out.
T_NBIAS, T_VDD, T_PBIAS, T_E2, T_SRC, T_VCG, T_SF, T_OUT, T_SGF, T_GATE = \
    BOTTOM[0], BOTTOM[6], BOTTOM[2], BOTTOM[2], BOTTOM[2], BOTTOM[3], BOTTOM[2], BOTTOM[4], BOTTOM[1], BOTTOM[5]
T_AQ, T_DG, T_AGC, T_AP, T_FB = BOTTOM[8], BOTTOM[3], BOTTOM[7], BOTTOM[5], BOTTOM[9]
T_BN, T_BP, T_CG, T_IN = BOTTOM[4], BOTTOM[5], BOTTOM[6], BOTTOM[9]
M_PBIAS, M_PD0, M_SP0, M_SP1, M_TOP, M_GB, M_SA, M_IN, M_SG, M_SGF = \
    MIDDLE[0], MIDDLE[1], MIDDLE[2], MIDDLE[3], MIDDLE[3], MIDDLE[3], MIDDLE[4], MIDDLE[5], MIDDLE[5], MIDDLE[6]
M_DB, M_DD, M_AGC, M_BP = MIDDLE[1], MIDDLE[2], MIDDLE[7], MIDDLE[4]
T_SHARE = BOTTOM[8]


def mirror(x, band, nets):
    # PMOS REFERENCE DEGENERATION
    degeneration_1 = Device("rp1", x, Y_N)
    degeneration_0 = Device("rp0", degeneration_1.x1 + 3.0, Y_N)
    for resistor, name in ((degeneration_1, "sp1"), (degeneration_0, "sp0")):
        bottom, top = resistor.ends(0)
        nets[name] = [pad(top)]
        column = resistor.x1 + 1.0
        to_vdd(bottom, column)
    nets["vdd_caps"] = [(column, bottom[1])]

    # BIAS FILTERS
    filter_p = Device("rpf", degeneration_0.x1 + 4.0, Y_N)
    pbias, pd0 = series(filter_p)
    col_pbias = filter_p.x0 - 1.5
    link((col_pbias, pbias[1]), pbias)
    via(*pbias, M1, M4)
    nets["pbias"] = [(col_pbias, pbias[1])]
    nets["pbias_cap"] = [(col_pbias, pbias[1])]
    nets["pd0"] = [pad(pd0)]
    filter_n = Device("rn", filter_p.x1 + 3.0, Y_N)
    nbias, ibias_end = series(filter_n)
    nets["nbias"] = [pad(nbias)]

    # NMOS REFERENCE
    pair = [Device("mn0", filter_n.x1 + 4.0, Y_N)]
    pair.append(Device("mn1", pair[0].x1 - 0.17, Y_N))
    ends = bars(pair, ["vss", "ibias", "vss", "vss", "pd0", "vss"],
                {"vss": Y_N + 1.5, "ibias": Y_N + 3.0, "pd0": Y_N + 4.5})
    ground(ends["vss"], pair[0].x0 - 2.0, Y_N)
    diode(gate([pair[0]]), pair[0].column(1), ends["ibias"][2])
    ibias = out(ends["ibias"], pair[0].x0 - 1.0)
    label("ibias", M3, *ibias)
    link(ibias, (ibias_end[0], ibias_end[1] - 0.5))
    via(ibias_end[0], ibias_end[1] - 0.5, M1, M4)
    nets["nbias"].append(gate_out(gate([pair[1]]), pair[1].x1 + 1.0))
    nets["pd0"].append(out(ends["pd0"], pair[1].x1 + 2.0))

    # COMMON-GATE REPLICA
    sink_replica = Device("rr", pair[1].x1 + 4.0, Y_N)
    ground_end, sr = series(sink_replica)
    sink(ground_end, Y_N)
    replica = Device("mr", sink_replica.x1 + 3.0, Y_N)
    ends = bars([replica], ["sr", "vcg"], {"sr": sr[1], "vcg": Y_N + 4.0})
    wire(M2, [sr, (ends["sr"][0], sr[1])])
    via(*sr, M1, M2)
    diode(gate([replica]), replica.column(1), ends["vcg"][2])
    col_vcg = replica.x1 + 1.5
    vcg = out(ends["vcg"], col_vcg)
    nets["vcg"] = [vcg]

    # COMMON-GATE BIAS SOURCE
    source_1 = Device("mp1", col_vcg - 1.0 - ring_width("mp1"), Y_P)
    ends = bars([source_1], ["sp1", "vcg"], {"sp1": Y_P + 1.2, "vcg": Y_P + 3.0})
    wire(M3, [vcg, out(ends["vcg"], col_vcg)])
    nets["sp1"].append(out(ends["sp1"], source_1.x0 - 1.0))
    nets["pbias"].append(gate_out(gate([source_1]), source_1.x0 - 2.0))

    # CAPACITORS
    filter_cap = place("cn", band)
    band["x"] += 1.5  # two risers from the arrays hung below
    nets["nbias"].append(top_plate(filter_cap, 6.0))
    nets["vss_caps"].append(bottom_plate(filter_cap, 16.0))
    supply_cap = place("cp", band)
    band["shallow"] = filter_cap[0], supply_cap[0]
    nets["vdd_caps"].append(top_plate(supply_cap, 6.0))
    nets["pbias_cap"].append(bottom_plate(supply_cap, 14.5))
    return [degeneration_1, degeneration_0, filter_p, filter_n, *pair, sink_replica, replica], [source_1], col_vcg


def mirror_reference(source_a, nets):
    """XMP0, the pbias reference, beside the TIA source XTPA that copies it."""
    reference = Device("mp0", source_a.x0 - 3.0 - ring_width("mp0"), Y_P)
    ends = bars([reference], ["sp0", "pd0"], {"sp0": Y_P + 1.2, "pd0": Y_P + 3.0})
    diode(gate([reference]), reference.column(1), ends["pd0"][2])
    nets["pd0"].append(out(ends["pd0"], reference.x0 - 1.0))
    nets["sp0"].append(out(ends["sp0"], reference.x0 - 2.0))
    return reference


def preamp(x, band, nets):
    # BOOSTER REPLICA
    source = Device("rp0", x, Y_N)  # XRBS, the size of XRP0
    bottom, top = source.ends(0)
    to_vdd(bottom, source.x1 + 1.0)
    sbs = pad(top)
    replica = Device("br", source.x1 + 3.0, Y_N)
    col_bnr = replica.x1 + 1.0
    bias_n = Device("rb", replica.x1 + 3.0, Y_N)  # XRBN1 to XRBN16
    bnr, bn = series(bias_n)
    ends = bars([replica], ["vss", "bnr"], {"bnr": bnr[1], "vss": Y_N + 2.8})
    ground(ends["vss"], replica.x0 - 1.0, Y_N)
    diode(gate([replica]), replica.column(1), bnr[1])
    low_bnr = out(ends["bnr"], col_bnr)
    wire(M2, [low_bnr, bnr])
    via(*bnr, M1, M2)
    nets["bn"] = [pad(bn)]
    feed = Device("bs", replica.x1 - ring_width("bs"), Y_P)  # XBS
    ends = bars([feed], ["sbs", "bnr"], {"sbs": Y_P + 1.2, "bnr": Y_P + 3.0})
    wire(M3, [sbs, out(ends["sbs"], sbs[0])])
    wire(M3, [low_bnr, out(ends["bnr"], col_bnr)])
    nets["pbias"].append(gate_out(gate([feed]), feed.x0 - 1.0))

    # BOOSTER
    pull_down = abut(["bnd", "bn", "bnd"], bias_n.x1 + 3.0, Y_N)  # XBN between its dummies
    col_out = pull_down[-1].x1 + 1.0
    feedback = Device("rb", col_out + 2.0, Y_N)  # XRBF1 to XRBF16
    boost_out, bp = series(feedback)
    amplifier = pull_down[1]
    ends = bars([amplifier], ["vss", "out"] * 5 + ["vss"], {"out": boost_out[1], "vss": Y_N + 6.0})
    for dummy in (pull_down[0], pull_down[-1]):
        fill(dummy)
    ground(ends["vss"], (pull_down[0].column(0) + pull_down[0].column(1)) / 2, Y_N)
    wire(M2, [out(ends["out"], col_out), boost_out])
    via(*boost_out, M1, M2)
    label("boost_out", M3, col_out, Y_N + 4.0)
    gate([amplifier])
    nets["bn"].append(gate_down(amplifier))

    width = 2 * ring_width("bpd") + ring_width("bp") - 0.34
    pull_up = abut(["bpd", "bp", "bpd"], col_out - 1.0 - width, Y_P)  # XBP between its dummies
    amplifier = pull_up[1]
    ends = bars([amplifier], ["vdd", "out"] * 7 + ["vdd"], {"out": Y_P + 1.5, "vdd": Y_P + 6.0})
    for dummy in (pull_up[0], pull_up[-1]):
        fill(dummy)
    ground(ends["vdd"], (pull_up[0].column(0) + pull_up[0].column(1)) / 2, Y_P)
    wire(M3, [(col_out, boost_out[1]), out(ends["out"], col_out)])
    gate([amplifier])
    nets["bp"] = [gate_down(amplifier), pad(bp)]
    nets["bp_cap"] = [bp]

    # COMMON-GATE INPUT
    gate_bias = Device("rb", feedback.x1 + 3.0, Y_N)  # XRG1 to XRG16
    vcg, cg = series(gate_bias)
    nets["vcg"].append(pad(vcg))
    nets["cg"] = [pad(cg)]
    common_gate = Device("cg", gate_bias.x1 + 3.0, Y_N)
    source_sink = Device("rs", common_gate.x1 + 3.0, Y_N)
    rs_bottom, rs_top = source_sink.ends(0)
    ends = bars([common_gate], ["in", "d1"] * 2 + ["in"], {"in": rs_bottom[1], "d1": Y_N + 6.0})
    wire(M2, [(ends["in"][1], rs_bottom[1]), rs_bottom])
    via(*rs_bottom, M1, M2)
    label("res_sns", M2, *rs_bottom)
    via(common_gate.x1 + 1.5, rs_bottom[1], M2, M3)
    nets["in"] = [(common_gate.x1 + 1.5, rs_bottom[1])]
    via(*rs_top, M1, M2)
    ground((rs_top[0], rs_top[0], rs_top[1]), source_sink.x1 + 1.0, Y_N)
    gate([common_gate])
    nets["cg"].append(gate_down(common_gate))

    # PMOS MIRROR
    # XMD's drain is the middle strip, right above XCG, so d1 is one short m3 drop.
    col_d1 = common_gate.column(2)
    loads = abut(["mdummy", "mpair", "mdummy"], col_d1 - ring_width("mpair") / 2 - ring_width("mdummy") + 0.17, Y_P)
    mirror = loads[1]
    upper = bars([mirror], ["d2", "vdd", "d2", "vdd", "d1", "vdd", "d2", "vdd", "d2"], {"d2": Y_P + 1.85, "vdd": Y_P + 3.0})
    for dummy in (loads[0], loads[-1]):
        fill(dummy)
    ground(upper["vdd"], (loads[0].column(0) + loads[0].column(1)) / 2, Y_P)
    gate([mirror])
    gate_down(mirror, 4)
    via(col_d1, Y_P + 1.25, M1, M3)
    via(col_d1, ends["d1"][2], M2, M3)
    wire(M3, [(col_d1, ends["d1"][2]), (col_d1, Y_P + 1.25)])

    # NMOS MIRROR AND ITS DEGENERATION
    degeneration = [Device("re2", source_sink.x1 + 3.0, Y_N)]  # XRE2A, XRE1, XRE2B
    degeneration.append(Device("re1", degeneration[0].x1 + 1.0, Y_N))
    degeneration.append(Device("re2", degeneration[1].x1 + 1.0, Y_N))
    right = degeneration[-1].x1
    # Rings of different height stand 1 um apart, as XSK and XDB do.
    sinks = abut(["n2", "n2"], right + 4.0, Y_N)
    sinks += abut(["n1", "n1"], sinks[-1].x1 + 1.0, Y_N)
    sinks += abut(["n2", "n2"], sinks[-1].x1 + 1.0, Y_N)
    roles = {"dummy": ["-"] * 3, "XN1": ["e1", "d2", "e1"], "XN2": ["e2", "out", "e2"]}
    order = ["dummy", "XN2", "XN1", "XN1", "XN2", "dummy"]
    ends = bars(sinks, sum((roles[name] for name in order), []),
                {"e1": Y_N + 1.2, "d2": Y_N + 2.9, "e2": Y_N + 3.75, "out": Y_N + 4.6})
    fill(sinks[0])
    fill(sinks[-1])
    for group in (sinks[1:2], sinks[2:4], sinks[4:5]):
        gate(group)
    bottom = (sinks[1].gate_bottom[0][1] + sinks[1].gate_bottom[0][3]) / 2
    wire(M1, [(sinks[1].x0 + 0.085, bottom), (sinks[4].x0 + 0.085, bottom)], 0.23)
    diode_x, diode_y = gate_down(sinks[2], 1)
    wire(M3, [(diode_x, diode_y), (diode_x, ends["d2"][2])])
    via(diode_x, ends["d2"][2], M2, M3)
    col_d2 = right + 3.0
    d2 = out(ends["d2"], col_d2)
    e1 = out(ends["e1"], right + 1.0)
    e2 = out(ends["e2"], right + 2.0)
    nets["tia_in"] = [out(ends["out"], sinks[-1].x1 + 1.5)]
    wire(M3, [d2, out(upper["d2"], col_d2)])

    pads = [resistor.ends(0) for resistor in degeneration]
    for bottom, _ in pads:
        sink(bottom, Y_N)
    link(e1, pads[1][1])
    via(*pads[1][1], M1, M3)
    link(e2, pads[2][1])
    wire(M4, [pads[2][1], pads[0][1]])
    for index in (0, 2):
        via(*pads[index][1], M1, M4)
    nets["e2"] = [e2]

    # CAPACITORS
    input_n = place("cb", band)  # XCBN
    nets["bn"].append(top_plate(input_n, 12.0))
    nets["in"].append(bottom_plate(input_n, 20.0))
    coupling = place("cbo", band)  # XCBO1, XCBO2
    nets["cg"].append(top_plate(coupling, 12.0))
    riser = col_out + 1.0
    assert coupling[0].x0 + 0.5 < riser < coupling[0].x1 - 0.5, "boost_gate riser outside XCBO"
    wire(M3, [(riser, coupling[2]), (riser, Y_N + 4.0)])
    label("boost_gate", M3, riser, Y_N + 4.0)
    input_p = place("cb", band)  # XCBP
    nets["bp_cap"].append(top_plate(input_p, 12.0))
    nets["in"].append(bottom_plate(input_p, 20.0))
    bypass = place("ce", band)
    nets["e2"].append(top_plate(bypass, 12.0))
    nets["vss_caps"].append(bottom_plate(bypass, 20.0))
    return ([source, replica, bias_n, *pull_down, feedback, gate_bias, common_gate, source_sink, *degeneration, *sinks],
            [feed, *pull_up, *loads], sinks[-1].x1)


def tia(x, band, nets):
    # GAIN DEVICE, FEEDBACK AND LOAD
    amplifier = Device("t", x, Y_N)
    line = Y_N + 1.73
    ends = bars([amplifier], ["vss", "out", "vss", "out", "vss"], {"out": line, "vss": Y_N + 6.0})
    ground(ends["vss"], x - 1.0, Y_N)
    tia_in = gate_out(gate([amplifier]), amplifier.x1 + 1.5)
    label("tia_in", M3, *tia_in)
    nets["tia_in"].append(tia_in)
    feedback = Device("rf", amplifier.x1 + 3.0, Y_N)
    load = Device("rd", feedback.x1 + 3.0, Y_N)
    column = load.x1 + 1.5
    wire(M2, [(ends["out"][1], line), (column, line)])
    for resistor in (feedback, load):
        via(resistor.ends(0)[0][0], line, M1, M2)
    fb = pad(feedback.ends(0)[1])
    label("tia_fb", M3, *fb)
    nets["fb"] = [fb]
    nets["top"] = [pad(load.ends(0)[1])]
    via(column, line, M2, M3)
    nets["tia_out"] = [(column, line)]
    # XCSF fills the band under the TIA's gain device, ahead of the arrays that the amplitude
    # control lines up with its own devices.
    filter_cap = place("csf", band)
    n_amplitude, p_amplitude, right = amplitude(load.x1 + 3.0, band, nets)

    # The gain stage's coupling capacitor is kept next to the TIA, to shorten tia_out.
    (left, _), (edge, _) = cells["cc"].bounding_box()
    band["coupling"] = band["x"]
    band["x"] += edge - left + 3.0

    # SERVO SENSE AND FILTERS
    smoothing = Device("rsf", right + 3.0, Y_N)
    first, last = series(smoothing)
    nets["tia_out"].append(pad(first))
    nets["sf"] = [pad(last)]
    sense = Device("sn", smoothing.x1 + 3.0, Y_N)
    ends = bars([sense], ["vss", "sg"], {"sg": line, "vss": Y_N + 3.5})
    ground(ends["vss"], sense.x0 - 2.0, Y_N)
    nets["sf"].append(gate_out(gate([sense]), sense.x0 - 1.0))
    gate_filter = Device("rsg", sense.x1 + 3.0, Y_N)
    bottom, top = gate_filter.ends(0)
    wire(M2, [(ends["sg"][1], line), bottom])
    via(*bottom, M1, M2)
    via(sense.x1 + 1.5, line, M2, M3)
    nets["sg"] = [(sense.x1 + 1.5, line)]
    column = gate_filter.x1 + 1.5
    wire(M4, [top, (column, top[1])])
    via(*top, M1, M4)
    via(column, top[1], M3, M4)
    nets["sgf"] = [top]
    nets["sgf_cap"] = [(column, top[1])]

    # SOURCE DEGENERATION
    degeneration = Device("rta", gate_filter.x1 + 3.0, Y_N)
    bottom, top = degeneration.ends(0)
    nets["sa"] = [pad(top)]
    to_vdd(bottom, degeneration.x1 + 1.0)

    # PMOS SOURCES AND HEADER
    col_in = tia_in[0]
    source_a = Device("tpa", col_in - 1.5 - ring_width("tpa"), Y_P)
    ends = bars([source_a], ["sa", "in"] * 2 + ["sa"], {"sa": Y_P + 3.6, "in": Y_P + 1.8})
    nets["pbias"].append(gate_out(gate([source_a]), source_a.x0 - 1.0))
    nets["sa"].append(out(ends["sa"], source_a.x0 - 2.0))
    nets["tia_in"].append(out(ends["in"], col_in))
    source_b = Device("tpb", source_a.x1 + 3.0, Y_P)
    ends = bars([source_b], ["vdd", "in", "vdd"], {"vdd": Y_P + 3.6, "in": Y_P + 1.8})
    out(ends["in"], col_in)
    ground(ends["vdd"], source_b.x1 + 1.0, Y_P)
    nets["sgf"].append(gate_out(gate([source_b]), source_a.x1 + 2.3))
    servo = Device("sd", source_b.x1 + 3.0, Y_P)
    ends = bars([servo], ["vdd", "sg"], {"vdd": Y_P + 2.0, "sg": Y_P + 4.0})
    diode(gate([servo]), servo.column(1), ends["sg"][2])
    ground(ends["vdd"], servo.x1 + 1.0, Y_P)
    nets["sg"].append(out(ends["sg"], servo.x0 - 1.0))
    header = Device("h", servo.x1 + 4.0, Y_P)
    ends = bars([header], ["vdd", "top"] * 4 + ["vdd"], {"vdd": Y_P + 2.0, "top": Y_P + 4.0})
    ground(ends["vdd"], header.x1 + 1.0, Y_P)
    nets["top"].append(out(ends["top"], header.x0 - 1.0))
    nets["pbias"].append(gate_out(gate([header]), header.x0 - 2.0))

    # CAPACITORS
    # XCAGC and XCSG hang under the mirror's bias capacitors, whose nets are slow.
    upper_n, upper_p = band["shallow"]
    control = hang("cagc", upper_n, upper_n.x1 + 1.5, upper_n.x0 - 1.5)
    nets["agc_cap"].append(top_plate(control, upper_n.x1 + 1.5 - upper_n.x0))
    nets["vss_caps"].append(bottom_plate(control, -1.5))
    nets["sf"].append(top_plate(filter_cap, 12.0))
    nets["vss_caps"].append(bottom_plate(filter_cap, 30.0))
    gate_cap = hang("csg", upper_p, upper_p.x0 - 1.5, upper_p.x1 + 1.5)
    nets["sgf_cap"].append(top_plate(gate_cap, -1.5))
    nets["vdd_caps"].append(bottom_plate(gate_cap, upper_p.x1 + 1.5 - upper_p.x0))
    return ([amplifier, feedback, load, *n_amplitude, smoothing, sense, gate_filter, degeneration],
            [source_a, source_b, servo, header, *p_amplitude], degeneration.x1 + 2.0)


def amplitude(x, band, nets):
    # DETECTOR
    bias = Device("ra", x, Y_N)  # XRDB1 to XRDB10
    db, dg = series(bias)
    nets["db"] = [pad(db)]
    nets["dg"] = [pad(dg)]
    # The rings of XSK and XDB differ in height, so their tap contacts would collide on a shared side.
    sink_n = Device("sk", bias.x1 + 4.0, Y_N)
    pair = [Device("det", sink_n.x1 + 1.0, Y_N)]
    pair.append(Device("det", pair[0].x1 - 0.17, Y_N))  # XDB, XDET
    ends = bars([sink_n, *pair], ["agc", "vss", "db", "vss", "vss", "dd"],
                {"agc": Y_N + 2.0, "db": Y_N + 2.0, "dd": Y_N + 2.0, "vss": Y_N + 3.5})
    ground(ends["vss"], sink_n.x0 - 2.0, Y_N)
    nets["agc"] = [out(ends["agc"], sink_n.x0 - 1.0)]
    reference = gate([pair[0]])
    diode(reference, pair[0].column(0), ends["db"][2])
    nets["db"].append((pair[0].column(0), reference[1] + 0.05))
    nets["dg"].append(gate_out(gate([pair[1]]), pair[1].x1 + 2.0))
    nets["dd"] = [out(ends["dd"], pair[1].x1 + 1.0)]

    # THRESHOLD SINK
    # XSK mirrors XDB through a bridge between their bottom gate bars.
    gate([sink_n])
    bottom = (sink_n.gate_bottom[0][1] + sink_n.gate_bottom[0][3]) / 2
    wire(M1, [(sink_n.gate_bottom[0][2] - 0.115, bottom), (pair[0].x0 + 0.085, bottom)], 0.23)

    # SHUNT AND ITS BIAS RESISTORS
    bias_q = Device("ra", pair[1].x1 + 3.0, Y_N)  # XRAQ10 to XRAQ1
    ground_q, aq = series(bias_q)
    sink(ground_q, Y_N)
    shunt = Device("ag", bias_q.x1 + 3.0, Y_N)
    ends = bars([shunt], ["aq", "ap"], {"aq": Y_N + 1.5, "ap": Y_N + 3.5})
    nets["aq"] = [pad(aq), out(ends["aq"], shunt.x0 - 1.0)]
    agc = gate_out(gate([shunt]), shunt.x0 - 2.0)
    nets["agc"].append(agc)
    nets["agc_cap"] = [agc]
    nets["ap"] = [out(ends["ap"], shunt.x1 + 1.0)]
    bias_p = Device("ra", shunt.x1 + 3.0, Y_N)  # XRAP1 to XRAP10
    ap, ground_p = series(bias_p)
    nets["ap"].append(pad(ap))
    sink(ground_p, Y_N)

    # DETECTOR BIAS
    degeneration = Device("rpdb", bias_p.x1 + 3.0, Y_N)
    bottom, top = degeneration.ends(0)
    wire(M1, [top, (top[0], Y_P)])
    spdb = pad(bottom)
    source = Device("pdb", bottom[0] + 1.0, Y_P)
    ends = bars([source], ["spdb", "db"], {"spdb": Y_P + 1.2, "db": Y_P + 1.8})
    wire(M3, [spdb, out(ends["spdb"], bottom[0])])
    nets["db"].append(out(ends["db"], source.x1 + 1.0))
    nets["pbias"].append(gate_out(gate([source]), source.x1 + 2.0))
    loads = Device("pm", source.x0 - 4.0 - ring_width("pm"), Y_P)  # XPM1, XPM2
    ends = bars([loads], ["vdd", "dd", "vdd", "agc", "vdd"],
                {"dd": Y_P + 1.2, "agc": Y_P + 1.2, "vdd": Y_P + 2.2})
    diode(gate([loads]), loads.column(1), ends["dd"][2])
    nets["dd"].append(out(ends["dd"], loads.x0 - 1.0))
    ground(ends["vdd"], loads.x0 - 2.0, Y_P)
    nets["agc"].append(out(ends["agc"], loads.x1 + 1.0))

    # CAPACITORS
    # XCD sits next to XCAP so that their top plates share one bus. XCAQ's bottom-plate riser
    # lines up with XAG's aq column, 2.5 um from the array's far end, so the array waits for it.
    (left, _), (edge, _) = cells["caq"].bounding_box()
    band["x"] = max(band["x"], nets["aq"][1][0] - (edge - left - 2.5))
    input_side = place("caq", band)
    nets["fb"].append(top_plate(input_side, 2.0))
    nets["aq"].append(bottom_plate(input_side, nets["aq"][1][0] - input_side[0].x0))
    detector_cap = place("cd", band)
    nets["tia_out"].append(top_plate(detector_cap, 3.0))
    nets["dg"].append(bottom_plate(detector_cap, 10.0))
    output_side = place("ca", band)
    band["output_side"] = output_side[0]
    wire(M4, [(detector_cap[0].x1 - 0.5, detector_cap[1]), (output_side[0].x0 + 0.5, output_side[1])])
    nets["ap"].append(bottom_plate(output_side, 4.0))
    return [bias, *pair, sink_n, bias_q, shunt, bias_p, degeneration], [source, loads], degeneration.x1


def gain(x, band, nets):
    # CURRENT FROM THE MIRROR
    mirror_n = Device("gn", x, Y_N)
    ends = bars([mirror_n], ["vss", "pg"] * 2 + ["vss"], {"vss": Y_N + 1.5, "pg": Y_N + 3.5})
    ground(ends["vss"], x - 1.0, Y_N)
    nets["nbias"].append(gate_out(gate([mirror_n]), x - 2.0))
    col_pg = mirror_n.x1 + 1.0
    pg = out(ends["pg"], col_pg)

    # GATE FILTER OF THE DC SHARE
    share_filter = Device("rg", mirror_n.x1 + 3.0, Y_N)  # XRSG1 to XRSG4
    nbias, share_gate = series(share_filter)
    nets["nbias"].append(pad(nbias))
    nets["share_gate"] = [pad(share_gate)]

    # GAIN DEVICE REPLICA
    # XGRK stands beside XGR, and the two sr strips face each other across the gap.
    sink_replica = Device("rgr", share_filter.x1 + 3.0, Y_N)
    share_replica = Device("grk", sink_replica.x1 + 4.0, Y_N)
    replica = Device("gr", share_replica.x1 + 3.0, Y_N)
    ends = bars([share_replica, replica], ["vss", "sr", "sr", "gb"],
                {"sr": Y_N + 1.5, "gb": Y_N + 3.5, "vss": Y_N + 4.5})
    ground(ends["vss"], share_replica.x0 - 1.0, Y_N)
    gate([share_replica])
    nets["share_gate"].append(gate_down(share_replica))
    diode(gate([replica]), replica.column(1), ends["gb"][2])
    col_gb = replica.x0 - 1.0
    gb = out(ends["gb"], col_gb)
    bottom, top = sink_replica.ends(0)
    sink(bottom, Y_N)
    link(out(ends["sr"], replica.x0 - 2.0), top)
    via(*top, M1, M4)

    # COMMON SOURCE AND DC SHARE
    # XG and XGK share one src bar, which leaves past XGK's far end for XRS and XCS.
    line = Y_N + 2.3
    amplifier = Device("g", replica.x1 + 2.0, Y_N)
    share = Device("gk", amplifier.x1 + 3.0, Y_N)
    ends = bars([amplifier, share], ["src", "out"] * 4 + ["src"] + ["vss", "src"] * 5 + ["vss"],
                {"vss": Y_N + 1.5, "out": line, "src": Y_N + 5.0})
    col_gate = amplifier.x1 + 1.0
    nets["gate"] = [gate_out(gate([amplifier]), col_gate)]
    source = out(ends["src"], share.x1 + 2.0)
    nets["src"] = [source]
    ground(ends["vss"], share.x1 + 1.0, Y_N)
    gate([share])
    nets["share_gate"].append(gate_down(share))

    bias = Device("rg", share.x1 + 3.0, Y_N)
    gb_end, gate_end = series(bias)
    low = Y_N + 1.1
    via(gb_end[0], low, M1, M3)
    nets["gb"] = [(col_gb, gb[1]), (gb_end[0], low)]
    via(gate_end[0], low, M1, M4)
    wire(M4, [(gate_end[0], low), (col_gate, low)])
    via(col_gate, low, M3, M4)

    # DRIVE SUPPLY
    # The load and the degeneration return through vdd_drv and vss_drv, two m2 straps that run
    # to the cell's right edge and meet no rail. XRS's ring stays on vss, because a tap on
    # vss_drv would join the two grounds through the substrate.
    loads = Device("rl", bias.x1 + 3.0, Y_N)
    (bottom_a, top_a), (bottom_b, _) = loads.ends(0), loads.ends(1)
    wire(M2, [(ends["out"][1], line), (bottom_b[0], line)])
    for point in (bottom_a, bottom_b):
        via(point[0], line, M1, M2)
    label("res_drv", M2, bottom_b[0], line)

    # XRS1 and XRS2 are taller than the row, so their ring sinks 0.3 um into the vss rail. The
    # bottom pads clear the rail and the top pads clear the vdd rail by 0.15 um or more.
    degeneration = Device("rsrc", loads.x1 + 4.0, Y_N - 0.3)
    pads = [degeneration.ends(index) for index in range(2)]
    wire(M1, [pads[0][1], pads[1][1]])
    link(source, pads[0][1])
    via(*pads[0][1], M1, M4)
    edge = degeneration.x1 + 2.0
    drive = {"vdd_drv": (loads, top_a[1]), "vss_drv": (degeneration, pads[0][0][1])}
    for name, (resistors, y) in drive.items():
        box(M2, resistors.x0 + 0.6, y - 0.8, edge, y + 0.8)
        for index in range(2):
            centre = resistors.ends(index)[0][0]
            for step in range(-4, 5):
                via(centre + 0.6 * step, y - 0.4, M1, M2)
                via(centre + 0.6 * step, y + 0.4, M1, M2)
        label(name, M2, edge - 0.5, y)

    # PMOS MIRROR
    pmos = [Device("gp", col_gb + 1.0, Y_P)]
    pmos.append(Device("gp", pmos[0].x1 - 0.17, Y_P))  # XGPD, XGPS
    ends = bars(pmos, ["vdd", "pg"] * 2 + ["vdd"] + ["vdd", "gb"] * 2 + ["vdd"],
                {"vdd": Y_P + 1.5, "gb": Y_P + 3.5, "pg": Y_P + 5.5})
    diode(gate(pmos), pmos[0].column(1), ends["pg"][2])
    wire(M3, [pg, out(ends["pg"], col_pg)])
    wire(M3, [gb, out(ends["gb"], col_gb)])
    ground(ends["vdd"], pmos[1].x1 + 1.0, Y_P)

    # CAPACITORS
    # XCC's top plates join XCAP's on their own bus, which keeps tia_out off the long channel track.
    coupling = capacitor("cc", band["coupling"])
    wire(M4, [(band["output_side"].x1 - 0.5, coupling[1]), (coupling[0].x0 + 0.5, coupling[1])])
    nets["gate"].append(bottom_plate(coupling, 1.5))
    band["x"] = max(band["x"], share.x0)
    share_cap = place("csg", band)  # XCSG
    nets["share_gate"].append(top_plate(share_cap, 6.0))
    nets["vss_caps"].append(bottom_plate(share_cap, 16.0))

    # XCS sits under XRS, and its bottom plates climb straight to the vss_drv strap.
    (left, _), (right, _) = cells["cs"].bounding_box()
    source_cap = capacitor("cs", max(band["x"], degeneration.x1 - (right - left)))
    nets["src"].append(top_plate(source_cap, 8.0))
    riser, bus = bottom_plate(source_cap, pads[1][0][0] - source_cap[0].x0)
    wire(M3, [(riser, bus), (riser, pads[1][0][1])], 1.5)
    for step in (-0.4, 0.4):
        via(riser + step, pads[1][0][1], M2, M3)
    band["x"] = source_cap[0].x1
    return [mirror_n, share_filter, sink_replica, share_replica, replica, amplifier, share, bias, loads,
            degeneration], pmos, degeneration.x1


def decoupling(right):
    """XDC1 to XDC8 in two columns, with their XRDC pairs between them; returns the left edge."""
    # One row of units stands between the rails and three hang below the vss rail, low enough
    # that the top gate bar keeps 0.24 um from it. Units in a column share ring sides. The right
    # unit's pair sits 7.5 um up, between the two vss bars of its row.
    pitch = ring_height("dc") - 0.17
    hung = Y_N - 2.26 - ring_height("dc")
    rows = [Y_N] + [hung - step * pitch for step in range(3)]
    middle = right - ring_width("dc") - 1.0 - ring_width("rdc")
    left = middle - 1.0 - ring_width("dc")
    ground_trunk = (middle + 1.0, middle + 6.0)
    supply_trunk = (middle + 7.2, middle + ring_width("rdc") - 1.0)
    for y in rows:
        units = [Device("dc", left, y), Device("dc", right - ring_width("dc"), y)]
        pairs = [Device("rdc", middle, y), Device("rdc", middle, y + 7.5)]

        # GATES TO THE RESISTOR PAIRS
        for unit, pair in zip(units, pairs):
            gate([unit])
            bar = (unit.gate_bottom[0][1] + unit.gate_bottom[0][3]) / 2
            (bottom_a, _), (bottom_b, _) = pair.ends(0), pair.ends(1)
            if unit.x0 < pair.x0:
                start, jog, end = unit.gate_bottom[-1][2] - 0.115, unit.x1 + 0.5, bottom_b[0]
            else:
                start, jog, end = unit.gate_bottom[0][0] + 0.115, unit.x0 - 0.5, bottom_a[0]
            wire(M1, [(start, bar), (jog, bar), (jog, bottom_a[1]), (end, bottom_a[1])], 0.23)

        # STRIPS AND RINGS TO THE VSS TRUNK
        # Two bars a row, because the strips are 20 um long.
        bar_heights = (y + 6.5, y + 16.0)
        strips = ["vss"] * sum(len(unit.strips) for unit in units)
        for height in bar_heights:
            bars(units, strips, {"vss": height})
            wire(M2, [(units[0].column(-1), height), (units[1].column(0), height)], 1.0)
        tie_heights = (y + 0.085, pairs[1].y0 + 0.085)
        wire(M1, [(units[0].x0, tie_heights[0]), (units[1].x1, tie_heights[0])], 0.23)
        wire(M1, [(pairs[1].x0, tie_heights[1]), (pairs[1].x1, tie_heights[1])], 0.23)
        for device in units + pairs:
            device.tie()
        column = ground_trunk[0] + 0.5
        while column < ground_trunk[1]:
            for height in bar_heights:
                via(column, height, M2, M3)
            for height in tie_heights:
                via(column, height, M1, M3)
            column += 1.0

        # TOP PADS TO THE VDD TRUNK
        for pair in pairs:
            (_, top_a), (_, top_b) = pair.ends(0), pair.ends(1)
            wire(M2, [(top_a[0] - 2.4, top_a[1]), (top_b[0] + 2.4, top_b[1])], 1.2)
            for centre in (top_a[0], top_b[0]):
                for step in range(-4, 5):
                    via(centre + 0.6 * step, top_a[1], M1, M2)
            column = supply_trunk[0] + 0.5
            while column < supply_trunk[1]:
                via(column, top_a[1], M2, M3)
                column += 1.0

    # TRUNKS AND THEIR VIAS INTO THE RAILS
    low = min(rows)
    box(M3, ground_trunk[0], low - 0.2, ground_trunk[1], Y_N + 16.6)
    box(M3, supply_trunk[0], low + 3.5, supply_trunk[1], Y_P - 0.5)
    for (x0, x1), rail_y in ((ground_trunk, Y_N), (supply_trunk, Y_P)):
        column = x0 + 0.5
        while column < x1:
            for y in (rail_y - 2.0, rail_y - 1.0):
                via(column, y, M2, M3)
            column += 1.0
    return left


def main():
    nets = {"vss_caps": []}
    band = {"x": 0.0}
    n_row, p_row, col_vcg = mirror(2.0, band, nets)
    rows = [n_row, p_row]
    n_row, p_row, right = preamp(col_vcg + 1.5, band, nets)
    rows += [n_row, p_row]

    n_row, p_row, right = tia(right + 5.0, band, nets)
    rows += [n_row, p_row, [mirror_reference(p_row[0], nets)]]
    n_row, p_row, right = gain(right + 4.0, band, nets)
    rows += [n_row, p_row]
    right = max(right, band["x"])
    left = decoupling(-3.0)  # clear of XCAGC's riser at x -1.5

    # SUPPLY RAILS
    rail(Y_N, left - 1.0, right + 2.0, "vss")
    rail(Y_P, left - 1.0, right + 2.0, "vdd")
    for row in rows:
        for device in row:
            device.tie()

    # ROUTES BETWEEN DEVICES
    for track, name in ((M_IN, "tia_in"), (M_PBIAS, "pbias"), (M_PD0, "pd0"), (M_SP0, "sp0"),
                        (M_SP1, "sp1"), (M_TOP, "top"), (M_SG, "sg"), (M_SGF, "sgf"), (M_SA, "sa"),
                        (M_GB, "gb"), (T_VCG, "vcg"), (T_NBIAS, "nbias"), (T_PBIAS, "pbias_cap"),
                        (T_VDD, "vdd_caps"), (T_SF, "sf"), (T_SGF, "sgf_cap"), (T_OUT, "tia_out"),
                        (T_E2, "e2"), (T_GATE, "gate"), (T_SRC, "src"),
                        (T_FB, "fb"), (T_AQ, "aq"), (T_AP, "ap"), (T_DG, "dg"), (T_AGC, "agc_cap"),
                        (M_DB, "db"), (M_DD, "dd"), (M_AGC, "agc"),
                        (T_BN, "bn"), (M_BP, "bp"), (T_BP, "bp_cap"), (T_CG, "cg"), (T_IN, "in"),
                        (T_SHARE, "share_gate")):
        comb(track, nets[name])
    for x, y in nets["vss_caps"]:
        via(x, Y_N - RAIL, M1, M3)
        wire(M3, [(x, Y_N - RAIL), (x, y)])

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    out_library = gdstk.Library("duftia_core")
    out_library.add(core, *core.dependencies(True))
    out_library.write_gds(str(OUTPUT))


if __name__ == "__main__":
    main()
