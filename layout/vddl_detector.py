import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes preprocessed modules under fixed names in the temporary folder,
# so two layout builds at once remove each other's files. Each build gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="flusi_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS, from sg13g2.lyp
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal3": (30, 2)}
TEXT = {"Metal3": (30, 25)}

# FLOORPLAN, um
# The divider lies at the bottom under the MIM capacitors. Above it an NMOS row and a PMOS row
# face each other across a channel of Metal3 tracks, one a net. The lower row reaches its tracks
# in Metal2, the upper row and everything under the capacitors in Metal4.
UNIT_BARS = 10              # segments of one 340 um divider unit
UNITS = 13
BAR_L = 34.0                # the straight dummy bars at the ends
# Each unit is one rhigh PCell of ten 32.94 um segments and nine bends, so the extraction holds the
# schematic's 13 units and their 14 nodes instead of 130 bars and 131. Magic reads a unit as
# 340.02 um, the schematic's length, and the kit's model, which counts each bend as 0.68 um, as
# 335.5 um, 1.3% less at the same ratio.
UNIT_SEGMENT_L = 32.94
BAR_PITCH = 0.68
JOG_Y = BAR_L + 1.2         # lowest Metal2 jog from the string's heads
JOG_STEP = 0.45
LOWER_EDGE = BAR_L + 4.0    # top of the NMOS row's active
GATE_GAP = 0.36             # active edge to gate contact centre
TRACK_PITCH = 0.42
TRACK_MARGIN = 0.9
ROW_MARGIN = 1.2
UPPER_SPACE = 0.45          # Metal4 columns, line to line
UNDER_SPACE = 0.7           # Metal4 columns with pads below the channel
# Bottom to top. The high-impedance nodes of the comparator and the VREF gate lie between quiet
# nets, away from the output gate. o2 is slow at the trip, and the falling edge of ok_b, coupled
# into it, pulled it back under the NAND's threshold, so VDDL_OK oscillated for 0.2 us at each
# rising trip. o2 now lies next to VDDH and VDDL_OK, whose edge helps it on.
# VBP runs between VDDH and a shield track tied to VDDH. Beside low_n it took 12 fF from it, and
# low_n's slow fall when VREF is found pulled VBP down by 26 mV at ss_cold, which more than
# doubled the reference current for 3 us during start-up.
NETS = [
    "tap", "VSS", "da", "tail", "db", "VREF", "ref_side", "ref_tail", "ref_bias", "VDDL",
    "vref_ok", "floor_mid", "low_n", "hold_mid", "hold", "hold_src", "BIAS_OK", "seg",
    "shield", "VBP", "VDDH", "o2", "VDDL_OK", "ok_d", "nor_mid", "nand_mid", "ok_n", "ok_b",
]
SHIELDED = "VBP"            # the shield spans this net's track and joins VDDH's columns from above
PORTS = ["VDDL", "VREF", "VBP", "BIAS_OK", "VDDL_OK", "VDDH", "VSS"]
TRACK_Y = {net: LOWER_EDGE + TRACK_MARGIN + index * TRACK_PITCH for index, net in enumerate(NETS)}
UPPER_EDGE = LOWER_EDGE + TRACK_MARGIN + (len(NETS) - 1) * TRACK_PITCH + ROW_MARGIN
CAPS = [                    # name, top plate, bottom plate, w, l, lower left corner
    ("XCTA", "tap", "VDDL", 25, 16, (2.0, 2.0)),
    ("XCTS", "tap", "VSS", 14, 12.5, (30.0, 2.0)),
    ("XCL", "low_n", "VDDH", 4, 4, (50.0, 2.0)),
    ("XCOK", "VDDL_OK", "VSS", 4, 4, (60.0, 2.0)),
    ("XCH", "hold", "ok_d", 3, 3, (4.0, 23.0)),    # near the switch, to keep the hold track short
    ("XCR", "vref_ok", "VSS", 2, 2, (80.0, 2.0)),
]

layout = db.Layout()
layout.dbu = 0.001


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[name])).insert(
        db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} {params} was not created")
    return cell


def place(parent, cell, x, y):
    parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def tap(cell, x, y, height, well):
    """A 1 um wide well or substrate tap with three contacts, lower left corner at (x, y)."""
    middle = y + height / 2
    box(cell, "Activ", x, y, x + 1.0, y + height)
    for left in (0.08, 0.42, 0.76):
        box(cell, "Cont", x + left, middle - 0.08, x + left + 0.16, middle + 0.08)
    box(cell, "Metal1", x + 0.08, middle - 0.13, x + 0.92, middle + 0.13)
    if not well:
        box(cell, "pSD", x - 0.03, y - 0.03, x + 1.03, y + height + 0.03)


def cut(cell, name, x, y, half=0.095):
    box(cell, name, x - half, y - half, x + half, y + half)


def via1(cell, x, y, across=False):
    x, y = snap(x), snap(y)
    cut(cell, "Via1", x, y)
    if across:
        box(cell, "Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    else:
        box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, "Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def stack_to_metal4(cell, x, y):
    """Via1 to Via3 on one spot; the Metal2 and Metal3 pads are long enough for the area rule."""
    x, y = snap(x), snap(y)
    via1(cell, x, y)
    box(cell, "Metal2", x - 0.1, y - 0.38, x + 0.1, y + 0.38)
    box(cell, "Metal3", x - 0.1, y - 0.38, x + 0.1, y + 0.38)
    cut(cell, "Via2", x, y)
    cut(cell, "Via3", x, y)
    box(cell, "Metal4", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def vertical(cell, name, x, y0, y1, width=0.2):
    x = snap(x)
    box(cell, name, x - width / 2, y0, x + width / 2, y1)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*PIN[metal])).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    for spec in (PIN[metal], TEXT[metal]):
        cell.shapes(layout.layer(*spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# NETS
class Channel:
    """Collects the columns that drop onto the Metal3 tracks and draws them at the end."""

    def __init__(self, cell):
        self.cell = cell
        self.reach = {net: [] for net in NETS}
        self.upper = []         # Metal4 columns from the PMOS row
        self.under = []         # Metal4 columns from the string and the capacitors

    def from_lower(self, net, x, y):
        """Metal2 up from a via on the NMOS row."""
        via1(self.cell, x, y)
        track = TRACK_Y[net]
        vertical(self.cell, "Metal2", x, y - 0.145, track + 0.145)
        cut(self.cell, "Via2", x, track)
        self.reach[net].append(x)

    def from_upper(self, net, x, y):
        """Metal4 down from a via stack on the PMOS row."""
        stack_to_metal4(self.cell, x, y)
        track = TRACK_Y[net]
        vertical(self.cell, "Metal4", x, track - 0.145, y + 0.145)
        cut(self.cell, "Via3", x, track)
        self.reach[net].append(x)
        self.upper.append(x)

    def free(self, x, low, high):
        """The nearest column to x within [low, high] that clears every Metal4 column so far."""
        taken = self.upper + self.under
        for step in range(400):
            for candidate in (x + step * 0.05, x - step * 0.05):
                candidate = snap(candidate)
                if (low <= candidate <= high
                        and all(abs(candidate - other) >= UPPER_SPACE for other in self.upper)
                        and all(abs(candidate - other) >= UNDER_SPACE for other in self.under)):
                    return candidate
        raise RuntimeError(f"no free column near {x}: {sorted(o for o in taken if low - 1 < o < high + 1)}")

    def from_under(self, net, x, y):
        """Metal4 up from a Metal4 pad at (x, y) below the NMOS row."""
        track = TRACK_Y[net]
        vertical(self.cell, "Metal4", x, y - 0.195, track + 0.145)
        cut(self.cell, "Via3", x, track)
        self.reach[net].append(x)
        self.under.append(x)

    def draw(self):
        for net, columns in self.reach.items():
            if not columns:
                continue
            y = TRACK_Y[net]
            box(self.cell, "Metal3", min(columns) - 0.2, y - 0.1, max(columns) + 0.2, y + 0.1)
            if net in PORTS:
                label(self.cell, "Metal3", net, min(columns), y)
        # the shield: VDDH's columns from the PMOS row go on down past VBP's track to it
        left, right = min(self.reach[SHIELDED]) - 0.2, max(self.reach[SHIELDED]) + 0.2
        y = TRACK_Y["shield"]
        box(self.cell, "Metal3", left, y - 0.1, right, y + 0.1)
        joins = [x for x in self.reach["VDDH"] if x in self.upper and left + 0.1 <= x <= right - 0.1]
        if not joins:
            raise RuntimeError("no VDDH column from the PMOS row crosses the shield")
        for x in joins:
            vertical(self.cell, "Metal4", x, y - 0.145, TRACK_Y["VDDH"] + 0.145)
            cut(self.cell, "Via3", x, y)


# DEVICES
class Device:
    """A MOS PCell with its contact strips and gate in the parent's coordinates."""

    def __init__(self, parent, kind, w, l, x, y):
        self.parent = parent
        self.cell = pcell(kind, w=f"{w}u", l=f"{l}u")
        place(parent, self.cell, x, y)
        offset = db.DVector(x, y)
        strips = sorted((s.dbox.moved(offset) for s in self.shapes("Metal1")), key=lambda b: b.left)
        self.left, self.right = strips[0], strips[-1]
        self.gate = next(self.shapes("GatPoly")).dbox.moved(offset)
        self.active = max((s.dbox.moved(offset) for s in self.shapes("Activ")), key=lambda b: b.width())

    def shapes(self, name):
        return (s for s in self.cell.shapes(layout.layer(*LAYERS[name])).each() if s.is_box())


class Row:
    """Devices side by side with their active edges in line on the channel side."""

    def __init__(self, cell, channel, upper):
        self.cell = cell
        self.channel = channel
        self.upper = upper
        self.edge = UPPER_EDGE if upper else LOWER_EDGE
        self.sign = -1 if upper else 1
        self.x = 0.5
        self.pmos = []

    def connect(self, net, x, y):
        if self.upper:
            self.channel.from_upper(net, x, y)
        else:
            self.channel.from_lower(net, x, y)

    def lengthen(self, strip):
        """Metal1 strips of narrow devices fall under the area rule; each is drawn 0.6 um long."""
        if self.upper:
            box(self.cell, "Metal1", strip.left, self.edge, strip.right, self.edge + 0.6)
        else:
            box(self.cell, "Metal1", strip.left, self.edge - 0.6, strip.right, self.edge)

    def strip_y(self):
        return self.edge - self.sign * 0.145

    def gate_y(self):
        return self.edge + self.sign * GATE_GAP

    def device(self, kind, w, l):
        height = max(w, 0.3)
        y = self.edge if self.upper else self.edge - height
        device = Device(self.cell, kind, w, l, self.x - 0.15, y)
        if kind == "pmos":
            self.pmos.append(device)
        return device

    def gate_pad(self, device):
        x = snap(device.gate.center().x)
        y = self.gate_y()
        if self.upper:
            box(self.cell, "GatPoly", device.gate.left, y, device.gate.right, device.gate.bottom + 0.01)
        else:
            box(self.cell, "GatPoly", device.gate.left, device.gate.top - 0.01, device.gate.right, y)
        box(self.cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        cut(self.cell, "Cont", x, y, 0.08)
        box(self.cell, "Metal1", x - 0.16, y - 0.15, x + 0.16, y + 0.15)
        return x, y

    def mos(self, kind, w, l, drain, gate, source):
        device = self.device(kind, w, l)
        x_gate, y_gate = self.gate_pad(device)
        if l < 0.8:
            # short gate: the contact is too close to the strips for a column of its own
            x_column = snap(device.right.center().x + 0.5)
            box(self.cell, "Metal1", x_gate, y_gate - 0.15, x_column + 0.105, y_gate + 0.15)
            self.x = x_column + 0.5
        else:
            x_column = x_gate
            self.x = device.right.center().x + 0.55
        self.lengthen(device.left)
        self.lengthen(device.right)
        self.connect(drain, device.left.center().x, self.strip_y())
        self.connect(gate, x_column, y_gate)
        self.connect(source, device.right.center().x, self.strip_y())
        return device

    def dummy(self, kind, w, l, net):
        device = self.device(kind, w, l)
        x_gate, y_gate = self.gate_pad(device)
        box(self.cell, "Metal1", device.left.left, y_gate - 0.15, device.right.right, y_gate + 0.15)
        for strip in (device.left, device.right):
            box(self.cell, "Metal1", strip.left, min(strip.bottom, y_gate), strip.right, max(strip.top, y_gate))
        if l < 0.8:
            self.connect(net, device.left.center().x, self.strip_y())
        else:
            self.connect(net, x_gate, y_gate)
        self.x = device.right.center().x + 0.55
        return device

    def nmos_stack(self, w, drain, gate, source):
        """Eight series NMOS sharing contact columns, one poly bar over every gate."""
        devices = []
        for index in range(8):
            devices.append(Device(self.cell, "nmos", w, 0.13, self.x - 0.15 + index * 0.51,
                                  self.edge - max(w, 0.3)))
        first, last = devices[0].gate.left - 0.1, devices[-1].gate.right + 0.1
        box(self.cell, "GatPoly", first, self.edge + 0.14, last, self.edge + 0.52)
        for device in devices:
            cut(self.cell, "Cont", snap(device.gate.center().x), self.edge + 0.33, 0.08)
            self.lengthen(device.left)
            self.lengthen(device.right)
        box(self.cell, "Metal1", first, self.edge + 0.2, last, self.edge + 0.46)
        x_drain = devices[0].left.center().x
        x_source = devices[-1].right.center().x
        self.connect(drain, x_drain, self.strip_y())
        via1(self.cell, (x_drain + x_source) / 2, self.edge + 0.33, across=True)
        self.channel.from_lower(gate, snap((x_drain + x_source) / 2), self.edge + 0.33)
        self.connect(source, x_source, self.strip_y())
        self.x = x_source + 0.55
        return devices

    def implant(self):
        """One pSD over the PMOS since the last tap, since the gaps between the devices' own
        are under the notch rule."""
        if self.upper and self.pmos:
            left = min(device.active.left for device in self.pmos) - 0.3
            right = max(device.active.right for device in self.pmos) + 0.3
            box(self.cell, "pSD", left, self.edge - 0.3, right, self.edge + 2.3)
        self.pmos = []

    def tap(self, net, well):
        self.implant()
        y = self.edge if self.upper else self.edge - 0.3
        x = self.x + 0.3
        tap(self.cell, x, y, 0.3, well)
        self.connect(net, x + 0.5, y + 0.15)
        self.x = x + 1.0 + 0.7
        return x

    def space(self, gap):
        self.x += gap


# DIVIDER
def draw_string(cell, channel):
    """The units side by side, each a bent PCell turned so that both its ends are at the top, joined
    there in Metal1, and a dummy of two segments tied to VSS at each end. The segments of the units
    keep one pitch. The PCell's second end has a notch of SalBlock, which may face another notch but
    not a plain end, so the units alternate between the two turns that put both ends at the top. The
    dummies' ends are plain, so the right one, beside the last unit's notch, stands a pitch further off."""
    unit = pcell("rhigh", w="0.5u", l=f"{UNIT_SEGMENT_L}u", b=str(UNIT_BARS - 1), ps="0.18u")
    dummy = pcell("rhigh", w="0.5u", l=f"{UNIT_SEGMENT_L}u", b="1", ps="0.18u")
    pieces = [(dummy, 2, True)] + [(unit, UNIT_BARS, index % 2 == 1) for index in range(UNITS)] + [(dummy, 2, True)]
    firsts, x = [], 0.0
    for number, (piece, segments, turned) in enumerate(pieces):
        if number == len(pieces) - 1:
            x += BAR_PITCH  # the last unit ends notched, and the plain end of a dummy may not face it
        width = (segments - 1) * BAR_PITCH + 0.5
        turn = db.DTrans(db.DTrans.R180, db.DVector(x + width, BAR_L)) if turned else \
            db.DTrans(db.DTrans.M0, db.DVector(x, BAR_L))
        cell.insert(db.DCellInstArray(piece.cell_index(), turn))
        firsts.append(x)
        x += segments * BAR_PITCH
    lasts = [first + (segments - 1) * BAR_PITCH for first, (_, segments, _) in zip(firsts, pieces)]
    for left in range(1, len(pieces) - 1):      # units in series, the last one into the right dummy
        box(cell, "Metal1", lasts[left] + 0.02, BAR_L + 0.2, firsts[left + 1] + 0.48, BAR_L + 0.41)
    for index in (0, len(pieces) - 1):          # each dummy's two ends together
        box(cell, "Metal1", firsts[index] + 0.02, BAR_L + 0.2, lasts[index] + 0.48, BAR_L + 0.41)

    def node(index):
        """The top joint after unit index."""
        return (lasts[index + 1] + firsts[index + 2] + 0.5) / 2

    points = [
        ("VSS", firsts[0] + 0.25),
        ("VDDL", firsts[1] + 0.25),
        ("seg", node(3)),
        ("tap", node(4)),
        ("VSS", lasts[-1] + 0.25),
    ]
    for index, (net, x) in enumerate(points):
        y = BAR_L + 0.28
        jog = JOG_Y + index * JOG_STEP
        via1(cell, x, y, across=True)
        column = channel.free(x, 0.3, lasts[-1] + 0.2)
        vertical(cell, "Metal2", x, y - 0.105, jog + 0.1)
        # as tall as the pad, so that a column close beside the drop leaves no notch under the jog
        box(cell, "Metal2", min(x, column) - 0.1, jog - 0.195, max(x, column) + 0.1, jog + 0.195)
        box(cell, "Metal2", column - 0.195, jog - 0.195, column + 0.195, jog + 0.195)
        cut(cell, "Via2", column, jog)
        box(cell, "Metal3", column - 0.195, jog - 0.195, column + 0.195, jog + 0.195)
        cut(cell, "Via3", column, jog)
        box(cell, "Metal4", column - 0.195, jog - 0.195, column + 0.195, jog + 0.195)
        channel.from_under(net, column, jog)
    return lasts[-1] + 0.7


def draw_cap(cell, channel, top_net, bottom_net, w, l, x, y):
    """cap_cmim, its top plate brought out in TopMetal1 to a TopVia1 above the MIM, each plate
    taken down to Metal4 at a column clear of the PMOS row's."""
    place(cell, pcell("cmim", w=f"{w}u", l=f"{l}u"), x, y)
    vy = y + l + 3.0
    middle = x + w / 2
    vx = channel.free(middle, x - 4.0, x + w + 4.0)
    # the 2 um cell's own top plate is narrower than the TopMetal1 rule, so the strip covers it
    bottom = y + 0.37 if w < 3 else y + l - 1.0
    box(cell, "TopMetal1", middle - 0.82, bottom, middle + 0.82, vy + 0.82)
    box(cell, "TopMetal1", min(middle, vx) - 0.82, vy - 0.82, max(middle, vx) + 0.82, vy + 0.82)
    box(cell, "TopVia1", vx - 0.21, vy - 0.21, vx + 0.21, vy + 0.21)
    box(cell, "Metal5", vx - 0.31, vy - 0.31, vx + 0.31, vy + 0.31)
    cut(cell, "Via4", vx, vy)
    box(cell, "Metal4", vx - 0.195, vy - 0.195, vx + 0.195, vy + 0.195)
    channel.from_under(top_net, vx, vy)

    by = y + l + 0.35
    bx = channel.free(x + w + 0.35, x - 3.0, x + w + 3.0)
    box(cell, "Metal5", min(bx - 0.25, x), by - 0.25, max(bx + 0.25, x + w), by + 0.25)
    cut(cell, "Via4", bx, by)
    box(cell, "Metal4", bx - 0.195, by - 0.195, bx + 0.195, by + 0.195)
    channel.from_under(bottom_net, bx, by)


def draw_detector():
    top = layout.create_cell("vddl_detector")
    channel = Channel(top)

    # PMOS ROW
    upper = Row(top, channel, upper=True)
    first_tap = upper.tap("VDDH", well=True)
    upper.space(0.2)
    upper.mos("pmos", 0.3, 0.25, "ok_b", "VDDL_OK", "VDDH")           # XMBP
    upper.mos("pmos", 0.3, 0.25, "ok_d", "ok_b", "VDDH")              # XMDP
    upper.mos("pmos", 0.15, 0.13, "hold", "ok_b", "hold_src")         # XMHP
    upper.mos("pmos", 0.15, 8, "hold_src", "VBP", "VDDH")             # XMHS
    upper.tap("VDDH", well=True)

    # input pair with its tails, A B A between dummies
    upper.dummy("pmos", 2, 2, "VDDH")
    upper.mos("pmos", 2, 2, "tail", "VBP", "VDDH")                    # XMT
    upper.mos("pmos", 2, 2, "da", "tap", "tail")                      # XMA1
    upper.mos("pmos", 2, 2, "db", "VREF", "tail")                     # XMB
    upper.mos("pmos", 2, 2, "da", "tap", "tail")                      # XMA2
    upper.mos("pmos", 2, 2, "tail", "VBP", "VDDH")                    # XMT2
    upper.dummy("pmos", 2, 2, "VDDH")

    upper.mos("pmos", 0.8, 4, "da", "VBP", "VDDH")                    # XMKA
    upper.mos("pmos", 0.8, 4, "db", "VBP", "VDDH")                    # XMKB
    upper.mos("pmos", 2, 1, "o2", "VBP", "VDDH")                      # XMP5
    upper.mos("pmos", 0.7, 2, "low_n", "VBP", "VDDH")                 # XMP9
    upper.tap("VDDH", well=True)

    # VREF gate pair, four units around the one on VSS
    upper.mos("pmos", 0.5, 2, "ref_tail", "VBP", "VDDH")              # XMRT
    upper.mos("pmos", 1, 2, "ref_side", "VREF", "ref_tail")           # XMRA1
    upper.mos("pmos", 1, 2, "ref_side", "VREF", "ref_tail")           # XMRA2
    upper.mos("pmos", 1, 2, "VSS", "VSS", "ref_tail")                 # XMRB
    upper.mos("pmos", 1, 2, "ref_side", "VREF", "ref_tail")           # XMRA3
    upper.mos("pmos", 1, 2, "ref_side", "VREF", "ref_tail")           # XMRA4
    upper.mos("pmos", 0.5, 2, "vref_ok", "VBP", "VDDH")               # XMRP

    # output gate
    upper.mos("pmos", 0.3, 0.25, "ok_n", "o2", "VDDH")                # XMP6
    upper.mos("pmos", 0.3, 0.25, "ok_n", "BIAS_OK", "VDDH")           # XMP7
    upper.mos("pmos", 0.5, 0.25, "nor_mid", "low_n", "VDDL_OK")       # XMP10
    upper.mos("pmos", 0.5, 0.25, "nor_mid", "ok_n", "VDDH")           # XMP8
    upper.space(0.2)
    last_tap = upper.tap("VDDH", well=True)

    box(top, "NWell", first_tap - 0.4, UPPER_EDGE - 0.75, last_tap + 1.4, UPPER_EDGE + 2.4)

    # NMOS ROW
    lower = Row(top, channel, upper=False)
    lower.tap("VSS", well=False)
    lower.mos("nmos", 0.3, 0.13, "seg", "hold", "tap")                # XMSW
    lower.mos("nmos", 0.3, 0.13, "ok_b", "VDDL_OK", "VSS")            # XMBN
    lower.mos("nmos", 0.3, 0.13, "ok_d", "ok_b", "VSS")               # XMDN
    lower.mos("nmos", 0.15, 0.13, "hold", "ok_b", "hold_mid")         # XMHN1
    lower.mos("nmos", 0.15, 0.13, "hold_mid", "ok_b", "VSS")          # XMHN2
    lower.mos("nmos", 0.3, 0.13, "floor_mid", "vref_ok", "VSS")       # XMN11
    lower.mos("nmos", 0.3, 0.13, "vref_ok", "ref_side", "VSS")        # XMRN
    lower.mos("nmos", 0.3, 0.13, "ok_n", "o2", "nand_mid")            # XMN6
    lower.mos("nmos", 0.3, 0.13, "nand_mid", "BIAS_OK", "VSS")        # XMN7
    lower.mos("nmos", 0.3, 0.13, "VSS", "da", "o2")                   # XMN5, o2 between VSS and da
    lower.mos("nmos", 0.3, 0.13, "VDDL_OK", "ok_n", "VSS")            # XMN8
    lower.mos("nmos", 0.3, 0.13, "VSS", "low_n", "VDDL_OK")           # XMN10
    lower.tap("VSS", well=False)

    # load mirror between dummies, then the diodes and the VREF gate's mirror
    lower.dummy("nmos", 2, 0.13, "VSS")
    lower.nmos_stack(2, "da", "db", "VSS")                            # XLA
    lower.nmos_stack(2, "db", "db", "VSS")                            # XLB
    lower.dummy("nmos", 2, 0.13, "VSS")
    lower.tap("VSS", well=False)
    lower.nmos_stack(0.3, "db", "db", "VSS")                          # XGB
    lower.nmos_stack(0.3, "da", "da", "VSS")                          # XGA
    lower.nmos_stack(0.6, "ref_bias", "ref_bias", "VSS")              # XLRB
    lower.nmos_stack(0.4, "ref_side", "ref_bias", "VSS")              # XLRA
    lower.tap("VSS", well=False)
    lower.mos("nmos", 0.5, 10, "low_n", "VDDL", "floor_mid")          # XMN9

    # XMRS sits in a well of its own at the end of the NMOS row
    lower.space(1.0)
    xmrs = lower.mos("pmos", 0.5, 8, "ref_bias", "VBP", "VDDH")       # XMRS
    lower.space(0.3)
    well_tap = lower.tap("VDDH", well=True)
    box(top, "NWell", xmrs.active.left - 0.31, LOWER_EDGE - 0.9, well_tap + 1.4, LOWER_EDGE + 0.75)

    # STRING AND CAPACITORS
    draw_string(top, channel)
    for name, top_net, bottom_net, w, l, (x, y) in CAPS:
        draw_cap(top, channel, top_net, bottom_net, w, l, x, y)

    channel.draw()
    return top


if __name__ == "__main__":
    draw_detector()
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/vddl_detector.gds")
