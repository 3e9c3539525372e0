# ==============================================================================
# draw_gm_array.py -- drawn transconductor array on IHP SG13G2
# ==============================================================================
"""Draws gm_array into a GDS file.

Every cell is drawn as two copies (pga/slices.py), placed point-symmetric
about the array centre.  A copy is a slice: its n half at the bottom, its
gate drivers in the middle and its p half mirrored on top, with a channel on
one side for the cascode gate nets.  A half stacks, from its outer edge, the
substrate tie, the gate bus, the input device and the three cascodes.  The
buses of each half run along the row of slices and meet rails at both ends
of the array, and the enables come down to a band at the centre.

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

from pga.fingers import finger_counts  # noqa: E402
from pga.slices import Part, plan, read_devices  # noqa: E402

# ------------------------------------------------------------------------------
# Layers and stack
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2), "m4pin": (50, 2), "m5pin": (67, 2),
}
VIA = 0.19
CONT = 0.16
PAD_Y = -0.34
ROWS_PER_HALF = 2
SLICE_GAP = 1.2
CHANNEL = 2.4
TRACKS = {"gon": 0.9, "gsw": 1.4, "gcr": 1.9}
GATE_CONTACT_EVERY = 4

# half, um from its substrate tie
Y_PTAP = (0.0, 0.4)
Y_IN = 1.7
Y_GATE_BUS = (Y_IN + PAD_Y - 0.23, Y_IN + PAD_Y + 0.13)
Y_VSS_IN = 1.95
Y_SOURCE = 2.45
Y_CASCODE = {"gon": 3.6, "gsw": 4.9, "gcr": 6.2}
OUT_BUS = {"own": 3.81, "other": 6.41}
INPUT_MAX = 1.0
CASCODE_MAX = 0.42
OUT_WIDTH = 0.4

# drivers, um from the n half's substrate tie; row k of each kind is a pair
Y_ND = (7.5, 9.0, 10.5)
Y_PD = (17.6, 15.8, 14.0)
Y_LINES = {"offcr": 11.1, "gon": 11.65, "gsw": 12.2, "gcr": 12.75, "en": 13.3, "enb": 13.85, "offsw": 14.4}
Y_NWELL = (11.9, 19.8)
Y_NTAP = (19.0, 19.5)
LINE_WIDTH = 0.3

# slice and rows
HEIGHT = 27.0
ROW_PITCH = HEIGHT + 0.6
BAND_HALF = 0.6
BAND_PITCH = 0.42
BUS_WIDTH = 0.3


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
        return Pen(self.layout, self.cell, self.trans * trans)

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
    """Kit MOS PCell of a gm_cell device, with the places of its strips and gates."""

    cache = {}

    def __init__(self, layout, name, part):
        record = {device.name: device for device in read_devices_cached()}[name]
        kind = "pmos" if "pmos" in record.model else "nmos"
        width, count, length = part.width, part.count, record.length_um
        key = (kind, width, count, length)
        if key not in Device.cache:
            parameters = {"l": length * 1e-6, "w": width * count * 1e-6, "ng": count}
            cell = layout.create_cell(kind, "SG13_dev", parameters)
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


def m2_track(pen, xs, y):
    left = min(xs) - 0.15
    right = max(xs) + 0.15
    if right - left < 0.72:
        middle = (left + right) / 2
        left, right = middle - 0.36, middle + 0.36
    pen.box("m2", left, y - 0.1, right, y + 0.1)


def comb(pen, device, x, y):
    """Sources (even strips) joined by Metal1 above the device."""
    bottom = y + device.top + 0.2
    for sx in device.even():
        pen.box("m1", x + sx - 0.08, y + device.top - 0.05, x + sx + 0.08, bottom + 0.21)
    pen.box("m1", x + device.strips[0][0] - 0.08, bottom, x + device.strips[-1][0] + 0.08, bottom + 0.21)
    return bottom + 0.105


# ------------------------------------------------------------------------------
# Half of a copy, channel to the right of x = 0
# ------------------------------------------------------------------------------

CORE = (("in", Y_IN), ("gon", Y_CASCODE["gon"]), ("gsw", Y_CASCODE["gsw"]), ("gcr", Y_CASCODE["gcr"]))
CORE_NAMES = {"in": "xin", "gon": "xon", "gsw": "xsw", "gcr": "xcr"}


def draw_half(pen, layout, parts, half):
    """Input and cascodes of one half; own outputs on the lower Metal4 bus."""
    core = {}
    for role, y in CORE:
        name = CORE_NAMES[role] + half
        part = parts[name]
        device = Device(layout, name, part)
        if device.top > (INPUT_MAX if role == "in" else CASCODE_MAX) + 1e-9:
            raise RuntimeError(f"{name}: {device.top} um fingers do not fit the row stack")
        core[role] = device
        x = -device.width
        pen.place(device, x, y)

        if role == "in":
            # gate contacts on the bar, which the gate bus runs under
            pads = [x + gx1 + 0.32 for gx1, _, _ in device.gates[0::GATE_CONTACT_EVERY]]
            gate_bar(pen, device, x, y, pads)
            strip_vias(pen, [x + s for s in device.even()], Y_VSS_IN)
            odds = [x + s for s in device.odd()]
            joint = source_joint(device)
            for sx in odds:
                pen.box("m1", sx - 0.08, y, sx + 0.08, joint[1])
            strip_vias(pen, odds, Y_SOURCE)
            m2_track(pen, odds, Y_SOURCE)
            continue

        # cascode: sources down to the joint, gate to its channel track,
        # drains on a Metal2 track
        if role == "gon":
            for sx in device.odd():
                pen.box("m1", x + sx - 0.08, joint[0], x + sx + 0.08, Y_CASCODE["gcr"] + CASCODE_MAX)
            sources = odds + [x + s for s in device.odd()]
            pen.box("m1", min(sources) - 0.08, joint[0], max(sources) + 0.08, joint[1])
        gate_bar(pen, device, x, y, [0.29])
        track = TRACKS[role]
        pen.box("m1", 0.16, y + PAD_Y - 0.13, track + 0.15, y + PAD_Y + 0.13)
        pen.via(1, track, y + PAD_Y)
        pen.centred("via2", track, y + PAD_Y, VIA, VIA)
        middle = y + device.top / 2
        evens = [x + s for s in device.even()]
        strip_vias(pen, evens, middle)
        m2_track(pen, evens, middle)

    # output straps from the drain tracks to the Metal4 buses
    mid = {role: y + core[role].top / 2 for role, y in CORE[1:]}
    evens = [-core["gon"].width + s for s in core["gon"].even()]
    for index, sx in enumerate(evens):
        if index % 4 == 0:
            ys = (mid["gon"], mid["gsw"], OUT_BUS["own"])
            pen.box("m3", sx - 0.1, min(ys) - 0.15, sx + 0.1, max(ys) + 0.15)
            pen.centred("via2", sx, mid["gon"], VIA, VIA)
            pen.centred("via2", sx, mid["gsw"], VIA, VIA)
            pen.centred("via3", sx, OUT_BUS["own"], VIA, VIA)
        elif index % 4 == 2:
            low, high = sorted((mid["gcr"], OUT_BUS["other"]))
            pen.box("m3", sx - 0.1, min(low - 0.15, high - 0.57), sx + 0.1, high + 0.15)
            pen.centred("via2", sx, mid["gcr"], VIA, VIA)
            pen.centred("via3", sx, OUT_BUS["other"], VIA, VIA)


def source_joint(device):
    """Metal1 bar that joins the input's sources to the cascodes' between the rows.

    The cascodes are longer than the input device, so their strips do not line
    up with the input's, and each row's sources come down to this bar.
    """
    bottom = Y_IN + max(top for _, _, top in device.strips) + 0.2
    return bottom, bottom + 0.3


def half_width(parts):
    return max(width_of(parts[CORE_NAMES[role] + half], pitch_of(CORE_NAMES[role] + half))
               for role, _ in CORE for half in "pn")


# ------------------------------------------------------------------------------
# Gate drivers of a copy
# ------------------------------------------------------------------------------

DRIVERS = (
    ("xdonn", "xdonp", "vss", "gon"),
    ("xdswn", "xdswp", "offsw", "gsw"),
    ("xdcrn", "xdcrp", "offcr", "gcr"),
)

# non-overlap NORs: device names, then outer gate, inner gate, output
NORS = (
    (("xnan", "xnab"), ("xpaa", "xpab"), "en", "offcr", "offsw"),
    (("xnbn", "xnba"), ("xpbb", "xpba"), "enb", "offsw", "offcr"),
)
NOR_GAP = 1.3


def driver_pairs(parts):
    """(nmos part, pmos part, gate net, drain net, row) from the channel outwards."""
    pairs = [(n, p, gate, drain, row) for row, (n, p, gate, drain) in enumerate(DRIVERS)]
    pairs.append(("xenbn", "xenbp", "en", "enb", 0))
    return pairs


def place_drivers(layout, parts):
    """Right edges and strap places; straps of different pairs keep apart."""
    taken = [x for x in TRACKS.values()]
    placed = []
    for row, (nmos_name, pmos_name, gate, drain, _) in enumerate(driver_pairs(parts)):
        nmos = Device(layout, nmos_name, parts[nmos_name])
        pmos = Device(layout, pmos_name, parts[pmos_name])
        right = 0.1 - row * 1.0 if row < 3 else placed[0][0] - max(placed[0][1].width, placed[0][2].width) - 1.0
        for _ in range(100):
            gate_x = right + 0.29
            odd = [right - nmos.width + s for s in nmos.odd()]
            free = [x for x in reversed(odd) if all(abs(x - t) > 0.43 for t in taken + [gate_x])]
            if all(abs(gate_x - t) > 0.43 for t in taken) and free:
                break
            right -= 0.51
        else:
            raise RuntimeError("no room for the straps of a driver")
        taken += [gate_x, free[0]]
        placed.append((right, nmos, pmos, gate, drain, gate_x, free[0]))
    return placed


def place_nors(layout, parts):
    """NOR columns in row 0, left of the enable inverter."""
    drivers = place_drivers(layout, parts)
    taken = [x for *_, gate_x, drain_x in drivers for x in (gate_x, drain_x)] + list(TRACKS.values())
    right, nmos, pmos = drivers[3][:3]
    left = right - max(nmos.width, pmos.width)
    placed = []
    for nmos_names, pmos_names, outer, inner, output in NORS:
        nmos = nor_device(layout, parts, nmos_names)
        pmos = nor_device(layout, parts, pmos_names)
        right = left - NOR_GAP
        for _ in range(100):
            x = right - nmos.width
            straps = (x - 0.3, x + nmos.strips[1][0], x + nmos.strips[2][0], right + 0.29)
            if all(abs(strap - t) > 0.43 for strap in straps for t in taken):
                break
            right -= 0.51
        else:
            raise RuntimeError("no room for the straps of a NOR")
        taken += straps
        placed.append((x, nmos, pmos, (outer, inner, output), straps))
        left = x - 0.7
    return placed


def nor_device(layout, parts, names):
    """One four-finger PCell for a NOR's two two-finger devices."""
    first, second = (parts[name] for name in names)
    if first != second or first.count != 2:
        raise RuntimeError(f"{names}: NOR devices must be equal and of two fingers")
    return Device(layout, names[0], Part(first.width, 4))


def draw_drivers(pen, layout, parts):
    for index, (right, nmos, pmos, gate, drain, gate_x, drain_x) in enumerate(place_drivers(layout, parts)):
        row = driver_pairs(parts)[index][4]
        inverter = index == 3
        for device, y in ((nmos, Y_ND[row]), (pmos, Y_PD[row])):
            x = right - device.width
            pen.place(device, x, y)
            gate_bar(pen, device, x, y, [gate_x])
            pen.via(1, gate_x, y + PAD_Y)
            pen.centred("via2", gate_x, y + PAD_Y, VIA, VIA)
            odds = [x + s for s in device.odd()]
            strip_vias(pen, odds, y + device.top / 2)
            m2_track(pen, odds, y + device.top / 2)
            pen.centred("via2", drain_x, y + device.top / 2, VIA, VIA)
            comb_y = comb(pen, device, x, y)
            if inverter and device is pmos:
                # inverter source to the well tie, under the vcas bus
                sx = x + device.even()[0]
                pen.box("m1", sx - 0.13, comb_y, sx + 0.13, Y_NTAP[0] + 0.1)
            else:
                for sx in device.even():
                    pen.centred("via1", x + sx, comb_y, VIA, VIA)
                    pen.centred("m1", x + sx, comb_y, 0.29, 0.21)

        pen.box("m3", drain_x - 0.1, Y_ND[row] + nmos.top / 2 - 0.15, drain_x + 0.1, Y_PD[row] + pmos.top / 2 + 0.15)
        pen.centred("via3", drain_x, Y_LINES[drain], VIA, VIA)
        pen.box("m3", gate_x - 0.1, Y_ND[row] + PAD_Y - 0.15, gate_x + 0.1, Y_PD[row] + PAD_Y + 0.15)
        if gate == "vss":
            pen.centred("via2", gate_x, Y_ND[row] + 0.605, VIA, VIA)
        else:
            pen.centred("via3", gate_x, Y_LINES[gate], VIA, VIA)


def draw_nors(pen, layout, parts):
    """Gates A B B A: the outer fingers go to pads left and right of the
    device, the inner pair to a pad under the centre strip. The series PMOS
    join their two middle strips above the device."""
    y_n, y_p = Y_ND[0], Y_PD[0]
    for x, nmos, pmos, (outer, inner, output), straps in place_nors(layout, parts):
        left_x, drain_x, centre_x, right_x = straps
        for device, y in ((nmos, y_n), (pmos, y_p)):
            pen.place(device, x, y)
            gates = device.gates
            for gx1, gx2, gy in gates:
                pen.box("poly", x + gx1, y - 0.31, x + gx2, y + gy)
            pen.box("poly", left_x - 0.15, y - 0.31, x + gates[0][1], y - 0.18)
            pen.box("poly", x + gates[1][0], y - 0.31, x + gates[2][1], y - 0.18)
            pen.box("poly", x + gates[3][0], y - 0.31, right_x + 0.15, y - 0.18)
            for pad in (left_x, centre_x, right_x):
                pen.box("poly", pad - 0.15, y + PAD_Y - 0.16, pad + 0.15, y - 0.18)
                pen.centred("cont", pad, y + PAD_Y, CONT, CONT)
                pen.box("m1", pad - 0.13, y + PAD_Y - 0.23, pad + 0.13, y + PAD_Y + 0.13)
                pen.via(1, pad, y + PAD_Y)
                pen.centred("via2", pad, y + PAD_Y, VIA, VIA)

        # parallel NMOS: sources to the vss bus, drains to the output strap
        odds = [x + s for s in nmos.odd()]
        strip_vias(pen, odds, y_n + nmos.top / 2)
        m2_track(pen, odds, y_n + nmos.top / 2)
        pen.centred("via2", drain_x, y_n + nmos.top / 2, VIA, VIA)
        comb_y = comb(pen, nmos, x, y_n)
        for sx in nmos.even():
            pen.centred("via1", x + sx, comb_y, VIA, VIA)
            pen.centred("m1", x + sx, comb_y, 0.29, 0.21)

        # series PMOS: outer strips to the well tie, centre strip to the output
        top = y_p + pmos.top
        middle = y_p + pmos.top / 2
        for sx in (pmos.strips[0][0], pmos.strips[4][0]):
            pen.box("m1", x + sx - 0.13, top - 0.1, x + sx + 0.13, Y_NTAP[0] + 0.1)
        mids = [x + pmos.strips[k][0] for k in (1, 3)]
        for sx in mids:
            pen.box("m1", sx - 0.08, top - 0.05, sx + 0.08, top + 0.41)
        pen.box("m1", mids[0] - 0.08, top + 0.2, mids[1] + 0.08, top + 0.41)
        out_x = x + pmos.strips[2][0]
        strip_vias(pen, [out_x], middle)
        pen.box("m2", drain_x - 0.15, middle - 0.1, out_x + 0.15, middle + 0.1)
        pen.centred("via2", drain_x, middle, VIA, VIA)

        pen.box("m3", drain_x - 0.1, y_n + nmos.top / 2 - 0.15, drain_x + 0.1, middle + 0.15)
        pen.centred("via3", drain_x, Y_LINES[output], VIA, VIA)
        for strap, net in ((left_x, outer), (centre_x, inner), (right_x, outer)):
            pen.box("m3", strap - 0.1, y_n + PAD_Y - 0.15, strap + 0.1, y_p + PAD_Y + 0.15)
            pen.centred("via3", strap, Y_LINES[net], VIA, VIA)


def drivers_width(layout, parts):
    placed = place_drivers(layout, parts)
    width = max(max(nmos.width, pmos.width) - right for right, nmos, pmos, *_ in placed)
    return max(width, *[-x + 0.7 for x, *_ in place_nors(layout, parts)])


def pitch_of(name):
    """Finger pitch of a core device: the kit's contacted gate pitch."""
    length = {device.name: device for device in read_devices_cached()}[name].length_um
    return length + 0.38


def width_of(part, pitch=0.51):
    return part.count * pitch + 0.3


_DEVICES = []


def read_devices_cached():
    if not _DEVICES:
        _DEVICES.extend(read_devices())
    return _DEVICES


# ------------------------------------------------------------------------------
# Copy, dummies and row buses
# ------------------------------------------------------------------------------


def mirrored():
    """Frame of the p half: mirrored about the copy's horizontal middle."""
    return db.DTrans(db.DTrans.M0, db.DVector(0, HEIGHT))


def slice_width(layout, parts):
    return max(half_width(parts), drivers_width(layout, parts)) + CHANNEL + SLICE_GAP


def draw_slice(pen, layout, parts, left):
    """One copy with its channel's right edge at x = CHANNEL; left is its outer edge."""
    draw_half(pen, layout, parts, "n")
    draw_half(pen.moved(mirrored()), layout, parts, "p")
    draw_drivers(pen, layout, parts)
    draw_nors(pen, layout, parts)

    # cascode gate tracks from the n half through the drivers to the p half
    for role, x in TRACKS.items():
        low = Y_CASCODE[role] + PAD_Y
        pen.box("m3", x - 0.1, low - 0.15, x + 0.1, HEIGHT - low + 0.15)
        pen.centred("via3", x, Y_LINES[role], VIA, VIA)

    for y in Y_LINES.values():
        pen.box("m4", left, y - LINE_WIDTH / 2, CHANNEL + SLICE_GAP / 2 - 0.3, y + LINE_WIDTH / 2)


def draw_dummy(pen, layout, x):
    """Core rows of two fingers at a row end, every terminal on vss."""
    devices = {device.name: device for device in read_devices_cached()}
    for role, y in CORE:
        name = CORE_NAMES[role] + "n"
        device = Device(layout, name, Part(devices[name].size(2)[0], 2))
        pen.place(device, x, y)
        pad = x + device.width + 0.29
        gate_bar(pen, device, x, y, [pad])
        middle = Y_VSS_IN if role == "in" else y + device.top / 2
        pen.box("m1", pad - 0.13, y + PAD_Y, pad + 0.13, middle + 0.1)
        xs = [x + strip[0] for strip in device.strips] + [pad]
        strip_vias(pen, xs, middle)
        pen.box("m1", xs[0] - 0.16, middle - 0.15, xs[-1] + 0.16, middle + 0.15)
        pen.box("m2", xs[0] - 0.15, middle - 0.1, xs[-1] + 0.15, middle + 0.1)
        if role != "in":
            strap = x + device.strips[1][0]
            pen.centred("via2", strap, middle, VIA, VIA)
    pen.box("m3", strap - 0.1, Y_VSS_IN - 0.15, strap + 0.1, middle + 0.15)
    pen.centred("via2", strap, Y_VSS_IN, VIA, VIA)


DUMMY = 2 * 0.58 + 0.3 + 0.6 + 0.6


def tie_strip(pen, left, right, band):
    """A substrate or well tie: Activ and Metal1 contacted every 0.5 um, under
    a Metal2 rail joined every 2 um."""
    y = sum(band) / 2
    pen.box("activ", left, band[0], right, band[1])
    pen.box("m1", left, band[0], right, band[1])
    x = left + 0.2
    while x + 0.2 < right:
        pen.centred("cont", x, y, CONT, CONT)
        x += 0.5
    x = left + 0.5
    while x + 0.5 < right:
        pen.centred("via1", x, y, VIA, VIA)
        x += 2.0
    pen.box("m2", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)


def draw_half_buses(pen, left, right):
    """Row buses of one half; the gate bus stops short of the dummies."""
    pen.box("psd", left - 0.1, Y_PTAP[0] - 0.1, right + 0.1, Y_PTAP[1] + 0.1)
    tie_strip(pen, left, right, Y_PTAP)
    pen.box("m2", left, Y_VSS_IN - BUS_WIDTH / 2, right, Y_VSS_IN + BUS_WIDTH / 2)

    # gate bus: Metal1 under the bars, Metal2 past the dummies
    gate_y = sum(Y_GATE_BUS) / 2
    inner_left, inner_right = left + DUMMY, right - DUMMY
    pen.box("m1", inner_left, Y_GATE_BUS[0], inner_right, Y_GATE_BUS[1])
    for x in (inner_left + 0.2, inner_right - 0.2):
        pen.centred("via1", x, gate_y, VIA, VIA)
    pen.box("m2", left, gate_y - 0.1, inner_left + 0.4, gate_y + 0.1)
    pen.box("m2", inner_right - 0.4, gate_y - 0.1, right, gate_y + 0.1)

    for y in OUT_BUS.values():
        pen.box("m4", left, y - OUT_WIDTH / 2, right, y + OUT_WIDTH / 2)


def draw_driver_buses(pen, left, right):
    for y in Y_ND:
        pen.box("m2", left, y + 0.605 - 0.1, right, y + 0.605 + 0.1)
    for y in Y_PD:
        pen.box("m2", left, y + 0.905 - 0.1, right, y + 0.905 + 0.1)
    pen.box("nwell", left - 0.4, Y_NWELL[0], right + 0.4, Y_NWELL[1])
    tie_strip(pen, left, right, Y_NTAP)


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


def rail_nets():
    """Rails at both ends: net, metal of the row bus, heights in a row."""
    halves = lambda y: (y, HEIGHT - y)  # noqa: E731
    return {
        "vss": (2, [*halves(sum(Y_PTAP) / 2), *halves(Y_VSS_IN), *[y + 0.605 for y in Y_ND]]),
        "gn": (2, [sum(Y_GATE_BUS) / 2]),
        "gp": (2, [HEIGHT - sum(Y_GATE_BUS) / 2]),
        "vcas": (2, [y + 0.905 for y in Y_PD]),
        "vdd": (2, [sum(Y_NTAP) / 2]),
    }


def build(counts, path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("gm_array")
    pen = Pen(layout, top)

    cells = plan(counts)
    # the two copies of a cell can place their straps differently; the wider sets the slice
    widths = [max(slice_width(layout, copy) for copy in copies) for copies in cells]
    rows = arrange(widths, ROWS_PER_HALF)
    length = max(sum(widths[k] for k in row) for row in rows) + 2 * DUMMY
    left, right = -length / 2, length / 2
    bases = [BAND_HALF + r * ROW_PITCH for r in range(ROWS_PER_HALF)]

    # copies, copy b the image of copy a through the centre
    risers = {}
    for r, row in enumerate(rows):
        x = -sum(widths[k] for k in row) / 2
        for cell in row:
            edge = x + widths[cell] - SLICE_GAP / 2 - CHANNEL
            for copy_index, rotation in ((0, db.DTrans()), (1, db.DTrans(db.DTrans.R180))):
                placed = pen.moved(rotation * db.DTrans(db.DVector(edge, bases[r])))
                draw_slice(placed, layout, cells[cell][copy_index], x - edge + SLICE_GAP / 2)
            risers[cell] = (x + 0.8, bases[r] + Y_LINES["en"])
            x += widths[cell]

    for base in bases:
        for rotation in (db.DTrans(), db.DTrans(db.DTrans.R180)):
            row_pen = pen.moved(rotation * db.DTrans(db.DVector(0, base)))
            for half_pen in (row_pen, row_pen.moved(mirrored())):
                draw_half_buses(half_pen, left, right)
                draw_dummy(half_pen, layout, left + 0.6)
                draw_dummy(half_pen.moved(db.DTrans(db.DTrans.M90)), layout, -right + 0.6)
            draw_driver_buses(row_pen, left, right)

    # enable band at the centre, risers on Metal5 from each copy's line
    taken = []
    for cell in range(len(counts)):
        y = (cell - (len(counts) - 1) / 2) * BAND_PITCH
        pen.box("m4", left - 4.2, y - 0.1, right, y + 0.1)
        x, y_line = risers[cell]
        for _ in range(200):
            if all(abs(abs(x) - t) >= 0.8 for t in taken) and abs(x) >= 0.8:
                break
            x += 0.4
        else:
            raise RuntimeError(f"no room for the riser of en{cell}")
        taken.append(abs(x))
        for sign in (1, -1):
            pen.box("m5", sign * x - 0.15, min(y, sign * y_line) - 0.2, sign * x + 0.15, max(y, sign * y_line) + 0.2)
            pen.centred("via4", sign * x, y, VIA, VIA)
            pen.centred("via4", sign * x, sign * y_line, VIA, VIA)
        pen.box("m4pin", left - 4.2, y - 0.1, left - 3.8, y + 0.1)
        pen.label("m4pin", f"en{cell}", left - 4.0, y)

    # rails at both ends: Metal3 for the Metal2 buses, Metal5 for the outputs
    height = BAND_HALF + ROWS_PER_HALF * ROW_PITCH
    rails = rail_nets()
    outputs = {"outn": (OUT_BUS["own"], HEIGHT - OUT_BUS["other"]), "outp": (OUT_BUS["other"], HEIGHT - OUT_BUS["own"])}
    offsets = {"vdd": 0.8, "vcas": 1.6, "gp": 2.8, "vss": 4.0, "gn": 5.2, "outp": 7.0, "outn": 9.5}
    rail_x = {net: length / 2 + offset for net, offset in offsets.items()}
    rail_width = {"gp": 0.3, "gn": 0.3}
    for side in (-1, 1):
        for net, (_, ys) in rails.items():
            x = side * rail_x[net]
            half = rail_width.get(net, 0.5) / 2
            pen.box("m3", x - half, -height, x + half, height)
            for base in bases:
                for y in ys:
                    for sign in (1, -1):
                        at = sign * (base + y)
                        pen.box("m2", x + side * 0.3, at - 0.1, side * length / 2, at + 0.1)
                        pen.centred("via2", x, at, VIA, VIA)
        for net, ys in outputs.items():
            x = side * rail_x[net]
            pen.box("m5", x - 0.5, -height, x + 0.5, height)
            for base in bases:
                for y in ys:
                    for sign in (1, -1):
                        at = sign * (base + y)
                        pen.box("m4", x + side * 0.6, at - OUT_WIDTH / 2, side * length / 2, at + OUT_WIDTH / 2)
                        pen.centred("via4", x, at, VIA, VIA)

    # ports at the lower end of the left rails
    for net in rails:
        x = -rail_x[net]
        half = rail_width.get(net, 0.5) / 2
        pen.box("m3pin", x - half, -height, x + half, -height + 1.0)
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
