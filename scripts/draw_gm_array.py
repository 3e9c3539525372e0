# ==============================================================================
# draw_gm_array.py -- drawn transconductor array on IHP SG13G2
# ==============================================================================
"""Draws gm_array into a GDS file.

Every cell is drawn as two copies (pga/slices.py), placed point-symmetric
about the array centre.  A copy is a slice of two columns, p and n, mirrored
about a channel that carries the cascode gate nets.  Each column stacks, from
the bottom: substrate tie, gate buses, input device, the three cascodes, the
NMOS and PMOS gate drivers and the well tie.  Row buses run along the slices
and meet rails at both ends of the array; the enables come down to a band at
the centre.

Run with KLAYOUT_PATH set to the kit's klayout folder.
"""

import argparse
import os
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

from pga.slices import plan, read_devices  # noqa: E402
from pga.fingers import finger_counts  # noqa: E402

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2), "m4pin": (50, 2), "m5pin": (67, 2),
}
VIA = 0.19
CONT = 0.16
ROWS_PER_HALF = 4
SLICE_GAP = 1.2
CHANNEL = 2.6

# row stack, um from the substrate tie of the row
Y_PTAP = (0.0, 0.4)
Y_GP = 0.9
Y_GN = 1.5
Y_IN = 2.3
Y_VSS_IN = 2.55
Y_SOURCE = 3.05
Y_ON, Y_SW, Y_CR = 4.2, 5.5, 6.8
Y_ND = 8.1
Y_VSS_ND = 8.705
Y_LINES = {"gon": 9.4, "gsw": 9.95, "gcr": 10.5, "en": 11.05, "enb": 11.6}
Y_NWELL = 9.8
Y_PD = 12.55
Y_VCAS = 13.455
Y_NTAP = (14.0, 14.5)
Y_TOP = 14.8
ROW_PITCH = 15.6
BAND_HALF = 0.6
OUT_BUS = {"upper": 7.01, "lower": 4.41}
PAD_Y = -0.34
LINE_WIDTH = 0.3
BUS_WIDTH = 0.3
OUT_WIDTH = 0.8


def um(value):
    return round(value * 1000) / 1000


class Pen:
    """Draws boxes and kit devices in one cell through a transformation."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DTrans()
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def moved(self, trans):
        pen = Pen(self.layout, self.cell, self.trans * trans)
        return pen

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(self.trans * box)

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, self.trans * db.DTrans(db.DVector(x, y))))

    def place(self, device, x, y):
        self.cell.insert(db.DCellInstArray(device.cell.cell_index(), self.trans * db.DTrans(db.DVector(x, y))))

    # --------------------------------------------------------------------------
    # Vias with their landing pads
    # --------------------------------------------------------------------------

    def via(self, level, x, y, horizontal=True, upper=True):
        """One via from metal level to level + 1, with pads of minimum area."""
        long, short = (0.29, 0.21) if level == 1 else (0.72, 0.2)
        self.centred(f"via{level}", x, y, VIA, VIA)
        self.centred(f"m{level}", x, y, *((long, short) if horizontal else (short, long)))
        if upper:
            self.centred(f"m{level + 1}", x, y, *((0.72, 0.2) if horizontal else (0.2, 0.72)))


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------


class Device:
    """A kit MOS PCell with the places of its strips and gates."""

    cache = {}

    def __init__(self, layout, model, width, count):
        kind = "pmos" if "pmos" in model else "nmos"
        key = (kind, width, count)
        if key not in Device.cache:
            cell = layout.create_cell(kind, "SG13_dev", {"l": 0.13e-6, "w": width * count * 1e-6, "ng": count})
            if cell is None:
                raise RuntimeError(f"kit PCell {kind} not found")
            Device.cache[key] = cell
        self.cell = Device.cache[key]
        self.count = count
        activ = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["activ"]))).bbox()
        dbu = layout.dbu
        self.width = activ.width() * dbu
        self.top = activ.top * dbu
        strips = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["m1"]))).merged()
        self.strips = sorted((box.center().x * dbu, box.bottom * dbu, box.top * dbu) for box in (p.bbox() for p in strips.each()))
        gates = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["poly"]))).merged()
        self.gates = sorted((p.bbox().left * dbu, p.bbox().right * dbu, p.bbox().bottom * dbu) for p in gates.each())
        if len(self.strips) != count + 1 or len(self.gates) != count:
            raise RuntimeError(f"unexpected PCell {kind} w={width} ng={count}")

    def even(self):
        return [strip[0] for strip in self.strips[0::2]]

    def odd(self):
        return [strip[0] for strip in self.strips[1::2]]


def gate_bar(pen, device, x, y, pads):
    """Poly bar under the gates, with contacted pads at the given x places."""
    left = x + device.gates[0][0]
    right = x + device.gates[-1][1]
    for gx1, gx2, gy in device.gates:
        pen.box("poly", x + gx1, y - 0.31, x + gx2, y + gy)
    pen.box("poly", left, y - 0.31, max(right, *[p + 0.15 for p in pads]), y - 0.18)
    for pad in pads:
        pen.box("poly", pad - 0.15, y + PAD_Y - 0.16, pad + 0.15, y - 0.18)
        pen.centred("cont", pad, y + PAD_Y, CONT, CONT)
        pen.box("m1", pad - 0.13, y + PAD_Y - 0.23, pad + 0.13, y + PAD_Y + 0.13)


def strip_vias(pen, xs, y):
    for sx in xs:
        pen.centred("via1", sx, y, VIA, VIA)
        pen.centred("m1", sx, y, 0.32, 0.3)


def m2_track(pen, xs, y, width=0.2, extend=(0, 0)):
    left = min(xs) - 0.15 + extend[0]
    right = max(xs) + 0.15 + extend[1]
    if right - left < 0.72:
        middle = (left + right) / 2
        left, right = middle - 0.36, middle + 0.36
    pen.box("m2", left, y - width / 2, right, y + width / 2)


def comb(pen, device, x, y, net_via=True):
    """Sources (even strips) joined by Metal1 above the device."""
    bottom = y + device.top + 0.2
    for sx in device.even():
        pen.box("m1", x + sx - 0.08, y + device.top - 0.05, x + sx + 0.08, bottom + 0.21)
    pen.box("m1", x + device.strips[0][0] - 0.08, bottom, x + device.strips[-1][0] + 0.08, bottom + 0.21)
    return bottom + 0.105


# ------------------------------------------------------------------------------
# One column of a copy, drawn with the channel on its right at x = 0
# ------------------------------------------------------------------------------


def draw_column(pen, layout, parts, drivers, half, out_nets):
    """half is 'p' or 'n'; drivers is a list of (name, nmos part, pmos part)."""
    devices = read_devices_cached()
    models = {d.name: d.model for d in devices}
    core = {}
    for role in ("in", "on", "sw", "cr"):
        name = {"in": f"xin{half}", "on": f"xon{half}", "sw": f"xsw{half}", "cr": f"xcr{half}"}[role]
        part = parts[name]
        core[role] = Device(layout, models[name], part.width, part.count)

    rows = {"in": Y_IN, "on": Y_ON, "sw": Y_SW, "cr": Y_CR}
    for role, device in core.items():
        x = -device.width
        y = rows[role]
        pen.place(device, x, y)

        if role == "in":
            # gate contacts every two fingers, down to the gate bus
            pads = [x + gx1 + 0.065 + 0.255 for gx1, _, _ in device.gates[0::2]]
            gate_bar(pen, device, x, y, pads)
            bus = Y_GP if half == "p" else Y_GN
            for pad in pads:
                pen.box("m1", pad - 0.13, bus, pad + 0.13, y + PAD_Y)
                pen.via(1, pad, bus, horizontal=False, upper=False)
            strip_vias(pen, [x + s for s in device.even()], Y_VSS_IN)
            odds = [x + s for s in device.odd()]
            for sx in odds:
                pen.box("m1", sx - 0.08, y, sx + 0.08, Y_CR + core["cr"].top)
            strip_vias(pen, odds, Y_SOURCE)
            m2_track(pen, odds, Y_SOURCE)
            continue

        # cascode: gate pad at the channel end, drains on a Metal2 track
        pad = 0.29
        gate_bar(pen, device, x, y, [pad])
        middle = y + device.top / 2
        evens = [x + s for s in device.even()]
        strip_vias(pen, evens, middle)
        m2_track(pen, evens, middle)

    # output straps: Metal3 from the tracks to the Metal4 buses
    evens = [-core["on"].width + s for s in core["on"].even()]
    own, other = out_nets
    own_bus = "lower" if own == "outp" else "upper"
    other_bus = "lower" if other == "outp" else "upper"
    mid = {role: rows[role] + core[role].top / 2 for role in ("on", "sw", "cr")}
    for index, sx in enumerate(evens):
        if index % 4 == 0:
            ys = [mid["on"], mid["sw"], OUT_BUS[own_bus]]
            pen.box("m3", sx - 0.1, min(ys) - 0.15, sx + 0.1, max(ys) + 0.15)
            pen.centred("via2", sx, mid["on"], VIA, VIA)
            pen.centred("via2", sx, mid["sw"], VIA, VIA)
            pen.centred("via3", sx, OUT_BUS[own_bus], VIA, VIA)
        elif index % 4 == 2:
            ys = [mid["cr"], OUT_BUS[other_bus]]
            pen.box("m3", sx - 0.1, min(ys) - 0.57, sx + 0.1, max(ys) + 0.15)
            pen.centred("via2", sx, mid["cr"], VIA, VIA)
            pen.centred("via3", sx, OUT_BUS[other_bus], VIA, VIA)

    draw_drivers(pen, layout, drivers)


def draw_drivers(pen, layout, drivers):
    """Driver pairs side by side from the channel outwards."""
    x_right = -0.6
    for name, nmos_part, pmos_part, gate_net, drain_net in drivers:
        nmos = Device(layout, "sg13_lv_nmos", nmos_part.width, nmos_part.count)
        pmos = Device(layout, "sg13_lv_pmos", pmos_part.width, pmos_part.count)
        for device, y, source_bus in ((nmos, Y_ND, Y_VSS_ND), (pmos, Y_PD, Y_VCAS)):
            x = x_right - device.width
            pen.place(device, x, y)
            pad = x_right + 0.29
            gate_bar(pen, device, x, y, [pad])
            pen.via(1, pad, y + PAD_Y)
            pen.centred("via2", pad, y + PAD_Y, VIA, VIA)
            middle = y + device.top / 2
            odds = [x + s for s in device.odd()]
            strip_vias(pen, odds, middle)
            m2_track(pen, odds, middle)
            comb_y = comb(pen, device, x, y)
            if name == "inverter" and device is pmos:
                # inverter source goes to vdd, under the vcas bus
                sx = x + device.even()[0]
                pen.box("m1", sx - 0.13, comb_y, sx + 0.13, Y_NTAP[0] + 0.1)
            else:
                for sx in device.even():
                    pen.via(1, x + sx, comb_y, upper=False)
        # drains of the pair, one strap to their line
        drain_x = x_right - nmos.width + nmos.odd()[len(nmos.odd()) // 2]
        n_mid = Y_ND + nmos.top / 2
        p_mid = Y_PD + pmos.top / 2
        pen.box("m3", drain_x - 0.1, n_mid - 0.15, drain_x + 0.1, p_mid + 0.15)
        pen.centred("via2", drain_x, n_mid, VIA, VIA)
        pen.centred("via2", drain_x, p_mid, VIA, VIA)
        pen.centred("via3", drain_x, Y_LINES[drain_net], VIA, VIA)
        # gates of the pair, one strap
        gate_x = x_right + 0.29
        pen.box("m3", gate_x - 0.1, Y_ND + PAD_Y - 0.15, gate_x + 0.1, Y_PD + PAD_Y + 0.15)
        if gate_net == "vss":
            pen.centred("via2", gate_x, Y_VSS_ND, VIA, VIA)
        else:
            pen.centred("via3", gate_x, Y_LINES[gate_net], VIA, VIA)
        x_right -= max(nmos.width, pmos.width) + 1.0


def driver_span(drivers):
    total = 0.6
    for _, nmos_part, pmos_part, _, _ in drivers:
        total += max(Device.width_of(nmos_part, 0.57 if nmos_part.width < 0.3 else 0.51),
                     Device.width_of(pmos_part)) + 1.0
    return total


def width_of(part, pitch=0.51):
    return part.count * pitch + 0.3


Device.width_of = staticmethod(width_of)

_DEVICES = []


def read_devices_cached():
    if not _DEVICES:
        _DEVICES.extend(read_devices())
    return _DEVICES


# ------------------------------------------------------------------------------
# Copies, rows and the array
# ------------------------------------------------------------------------------

DRIVERS = (
    ("cr", "xdcrn", "xdcrp", "en", "gcr"),
    ("sw", "xdswn", "xdswp", "enb", "gsw"),
    ("on", "xdonn", "xdonp", "vss", "gon"),
)


def column_drivers(parts, half):
    """Driver pairs of one column: the first column takes the larger share."""
    from pga.slices import column_parts

    drivers = []
    for name, nmos_name, pmos_name, gate, drain in DRIVERS:
        nmos_p, nmos_n = column_parts(parts[nmos_name])
        pmos_p, pmos_n = column_parts(parts[pmos_name])
        nmos_part, pmos_part = (nmos_p, pmos_p) if half == "p" else (nmos_n, pmos_n)
        if nmos_part is not None:
            drivers.append((name, nmos_part, pmos_part, gate, drain))
    if half == "p":
        drivers.append(("inverter", parts["xenbn"], parts["xenbp"], "en", "enb"))
    return drivers


def slice_width(parts):
    widths = []
    for half in ("p", "n"):
        core = width_of(parts[f"xin{half}"])
        widths.append(max(core, driver_span(column_drivers(parts, half))) + SLICE_GAP / 2)
    return max(widths)


def draw_slice(pen, layout, parts, column):
    """Two mirrored columns about a channel centred at x = 0."""
    half_channel = CHANNEL / 2
    sides = (("p", ("outp", "outn"), db.DTrans(db.DVector(-half_channel, 0))),
             ("n", ("outn", "outp"), db.DTrans(db.DTrans.M90, db.DVector(half_channel, 0))))
    for half, outs, trans in sides:
        draw_column(pen.moved(trans), layout, parts, column_drivers(parts, half), half, outs)

    # cascode gates of both columns joined across the channel
    tracks = {"gon": -0.55, "gsw": 0.0, "gcr": 0.55}
    for role, y in (("gon", Y_ON), ("gsw", Y_SW), ("gcr", Y_CR)):
        pen.box("m1", -half_channel + 0.16, y + PAD_Y - 0.13, half_channel - 0.16, y + PAD_Y + 0.13)
        x = tracks[role]
        pen.via(1, x, y + PAD_Y)
        pen.centred("via2", x, y + PAD_Y, VIA, VIA)
        pen.box("m3", x - 0.1, y + PAD_Y - 0.15, x + 0.1, Y_LINES[role] + 0.15)
        pen.centred("via3", x, Y_LINES[role], VIA, VIA)

    # driver lines across the copy
    for net, y in Y_LINES.items():
        pen.box("m4", -column, y - LINE_WIDTH / 2, column, y + LINE_WIDTH / 2)


def draw_dummy(pen, layout, x):
    """Core rows of two fingers at a row end, every terminal on vss."""
    for y, width in ((Y_IN, 1.0), (Y_ON, 0.42), (Y_SW, 0.42), (Y_CR, 0.42)):
        device = Device(layout, "sg13_lv_nmos", width, 2)
        pen.place(device, x, y)
        pad = x + device.width + 0.29
        gate_bar(pen, device, x, y, [pad])
        middle = y + device.top / 2 if y != Y_IN else Y_VSS_IN
        pen.box("m1", pad - 0.13, y + PAD_Y, pad + 0.13, middle + 0.1)
        xs = [x + s for s in (device.strips[0][0], device.strips[1][0], device.strips[2][0])] + [pad]
        strip_vias(pen, xs, middle)
        pen.box("m1", xs[0] - 0.16, middle - 0.15, xs[-1] + 0.16, middle + 0.15)
        pen.box("m2", xs[0] - 0.15, middle - 0.1, xs[-1] + 0.15, middle + 0.1)
    strap = x + Device(layout, "sg13_lv_nmos", 0.42, 2).strips[1][0]
    pen.box("m3", strap - 0.1, Y_VSS_IN - 0.15, strap + 0.1, Y_CR + 0.21 + 0.15)
    for y in (Y_VSS_IN, Y_ON + 0.21, Y_SW + 0.21, Y_CR + 0.21):
        pen.centred("via2", strap, y, VIA, VIA)
    return 0.51 * 2 + 0.3 + 0.6


def draw_row_buses(pen, left, right):
    # substrate tie
    pen.box("activ", left, Y_PTAP[0], right, Y_PTAP[1])
    pen.box("psd", left - 0.1, Y_PTAP[0] - 0.1, right + 0.1, Y_PTAP[1] + 0.1)
    pen.box("m1", left, Y_PTAP[0], right, Y_PTAP[1])
    # well tie
    pen.box("activ", left, Y_NTAP[0], right, Y_NTAP[1])
    pen.box("m1", left, Y_NTAP[0], right, Y_NTAP[1])
    pen.box("nwell", left - 0.4, Y_NWELL, right + 0.4, Y_TOP)
    x = left + 0.2
    while x + 0.2 < right:
        pen.centred("cont", x, sum(Y_PTAP) / 2, CONT, CONT)
        pen.centred("cont", x, sum(Y_NTAP) / 2, CONT, CONT)
        x += 0.5
    x = left + 0.5
    while x + 0.5 < right:
        pen.centred("via1", x, sum(Y_PTAP) / 2, VIA, VIA)
        pen.centred("via1", x, sum(Y_NTAP) / 2, VIA, VIA)
        x += 2.0
    for y in (sum(Y_PTAP) / 2, sum(Y_NTAP) / 2):
        pen.box("m2", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
    for y in (Y_GP, Y_GN, Y_VSS_IN):
        pen.box("m2", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
    for y in (Y_VSS_ND, Y_VCAS):
        pen.box("m2", left, y - 0.1, right, y + 0.1)
    for y in OUT_BUS.values():
        pen.box("m4", left, y - OUT_WIDTH / 2, right, y + OUT_WIDTH / 2)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------


def arrange(widths, rows):
    """Slices into rows of about equal length, largest first."""
    order = sorted(range(len(widths)), key=lambda k: -widths[k])
    content = [[] for _ in range(rows)]
    lengths = [0.0] * rows
    for cell in order:
        row = min(range(rows), key=lambda r: lengths[r])
        content[row].append(cell)
        lengths[row] += widths[cell]
    return content


def build(counts, path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("gm_array")
    pen = Pen(layout, top)

    cells = plan(counts)
    widths = [2 * slice_width(copies[0]) + CHANNEL for copies in cells]
    rows = arrange(widths, ROWS_PER_HALF)
    dummy = 0.51 * 2 + 0.3 + 1.2
    length = max(sum(widths[k] for k in row) for row in rows) + 2 * dummy
    left, right = -length / 2, length / 2

    en_x = {}
    taken = []
    for r, row in enumerate(rows):
        base = BAND_HALF + r * ROW_PITCH
        row_width = sum(widths[k] for k in row)
        x = -row_width / 2
        for index, cell in enumerate(row):
            centre = x + widths[cell] / 2
            for copy_index, rotation in ((0, db.DTrans()), (1, db.DTrans(db.DTrans.R180))):
                placed = pen.moved(rotation * db.DTrans(db.DVector(centre, base)))
                draw_slice(placed, layout, cells[cell][copy_index], widths[cell] / 2 - SLICE_GAP / 2)
            # enable riser: a free place inside the copy, clear of its mirror image
            candidate = centre - widths[cell] / 2 + 1.0
            while any(abs(candidate - t) < 0.8 or abs(candidate + t) < 0.8 for t in taken) or abs(candidate) < 0.8:
                candidate += 0.4
            taken.append(candidate)
            en_x[cell] = (candidate, base + Y_LINES["en"])
            x += widths[cell]
        for rotation in (db.DTrans(), db.DTrans(db.DTrans.R180)):
            placed = pen.moved(rotation * db.DTrans(db.DVector(0, base)))
            draw_row_buses(placed, left, right)
            draw_dummy(placed, layout, left + 0.6)
            draw_dummy(placed.moved(db.DTrans(db.DTrans.M90)), layout, -right + 0.6)

    # enable band at the centre
    pitch = 0.48
    band = {k: (k - (len(counts) - 1) / 2) * pitch for k in range(len(counts))}
    for cell, y in band.items():
        pen.box("m4", left - 4.0, y - 0.13, right, y + 0.13)
        for sign in (1, -1):
            x, y_line = en_x[cell]
            x, y_line = sign * x, sign * y_line
            pen.box("m5", x - 0.15, min(y, y_line) - 0.2, x + 0.15, max(y, y_line) + 0.2)
            pen.centred("via4", x, y, VIA, VIA)
            pen.centred("via4", x, y_line, VIA, VIA)
        pen.label("m4pin", f"en{cell}", left - 3.8, y)
        pen.box("m4pin", left - 4.0, y - 0.13, left - 3.6, y + 0.13)

    # rails at both ends, Metal3 for the Metal2 buses and Metal5 for the outputs
    height = BAND_HALF + ROWS_PER_HALF * ROW_PITCH
    rails = {"vss": [sum(Y_PTAP) / 2, Y_VSS_IN, Y_VSS_ND], "gp": [Y_GP], "gn": [Y_GN],
             "vcas": [Y_VCAS], "vdd": [sum(Y_NTAP) / 2]}
    outputs = {"outp": OUT_BUS["lower"], "outn": OUT_BUS["upper"]}
    rail_x = {net: length / 2 + 0.8 + index * 0.8 for index, net in enumerate(rails)}
    rail_x.update({net: length / 2 + 5.2 + index * 1.4 for index, net in enumerate(outputs)})
    bases = [sign * (BAND_HALF + r * ROW_PITCH) for r in range(ROWS_PER_HALF) for sign in (1, -1)]
    for side in (-1, 1):
        for net, ys in rails.items():
            x = side * rail_x[net]
            pen.box("m3", x - 0.25, -height, x + 0.25, height)
            for base in bases:
                for y in ys:
                    y = base + y if base > 0 else base - y
                    pen.box("m2", x + side * 0.3, y - BUS_WIDTH / 2, side * length / 2, y + BUS_WIDTH / 2)
                    pen.centred("via2", x, y, VIA, VIA)
        for net, y_bus in outputs.items():
            x = side * rail_x[net]
            pen.box("m5", x - 0.5, -height, x + 0.5, height)
            for base in bases:
                y = base + y_bus if base > 0 else base - y_bus
                pen.box("m4", x + side * 0.6, y - OUT_WIDTH / 2, side * length / 2, y + OUT_WIDTH / 2)
                pen.centred("via4", x, y, VIA, VIA)

    # ports at the lower end of the left rails
    for net in rails:
        x = -rail_x[net]
        pen.box("m3pin", x - 0.25, -height, x + 0.25, -height + 1.0)
        pen.label("m3pin", net, x, -height + 0.5)
    for net in outputs:
        x = -rail_x[net]
        pen.box("m5pin", x - 0.5, -height, x + 0.5, -height + 1.0)
        pen.label("m5pin", net, x, -height + 0.5)
    layout.write(str(path))
    return top.dbbox()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=pathlib.Path)
    args = parser.parse_args()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    box = build(finger_counts(), args.gds)
    print(f"{args.gds}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
