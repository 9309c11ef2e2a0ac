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
    "Via1": (19, 0), "Metal2": (10, 0), "NWell": (31, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25)}

# FLOORPLAN, um
# Each column is a PMOS over an NMOS on one poly gate, with the gate contact on the left
# of the gap between the rows and the drains joined on the right.
PITCH = 1.3
X_FIRST = 0.4
PMOS_SHIFT = -0.06          # lines the PMOS gate up with the NMOS gate
Y_NMOS = 1.1
Y_PMOS = 3.3
VSS_RAIL = (0.0, 0.5)
VDDH_RAIL = (5.0, 5.5)
WELL_TOP = 5.8
TRACKS = (2.2, 2.75)        # Metal2 across the gap, at the gate contacts
MID_LINE = (0.72, 0.9)      # NAND stack node, between the NMOS row and VSS
PAD_X = 0.24                # gate contact, from the column's origin
DRAIN_X = (0.58, 0.80)      # drain strap, from the column's origin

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


def via1(cell, x, y):
    x, y = snap(x), snap(y)
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, "Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*PIN[metal])).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    for spec in (PIN[metal], TEXT[metal]):
        cell.shapes(layout.layer(*spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# DEVICES
class Device:
    """A MOS PCell with its contact strips and gate in the parent's coordinates."""

    def __init__(self, parent, kind, w, l, x, y):
        self.cell = pcell(kind, w=f"{w}u", l=f"{l}u")
        place(parent, self.cell, x, y)
        offset = db.DVector(x, y)
        strips = sorted((s.dbox.moved(offset) for s in self.shapes("Metal1")), key=lambda b: b.left)
        self.left, self.right = strips[0], strips[-1]
        self.gate = next(self.shapes("GatPoly")).dbox.moved(offset)

    def shapes(self, name):
        return (s for s in self.cell.shapes(layout.layer(*LAYERS[name])).each() if s.is_box())


class Column:
    """PMOS over NMOS on one gate; the gate contact sits on a Metal2 track between the rows."""

    def __init__(self, cell, index, nmos, pmos, track):
        self.cell = cell
        self.x = X_FIRST + index * PITCH
        self.n = Device(cell, "nmos", *nmos, self.x, Y_NMOS)
        self.p = Device(cell, "pmos", *pmos, self.x + PMOS_SHIFT, Y_PMOS)
        self.pad = (snap(self.x + PAD_X), TRACKS[track])
        self.drain = snap(self.x + sum(DRAIN_X) / 2)

        # gate, poly from row to row and a contact on the left
        box(cell, "GatPoly", self.n.gate.left, self.n.gate.top - 0.01, self.n.gate.right, self.p.gate.bottom + 0.01)
        x, y = self.pad
        box(cell, "GatPoly", x - 0.15, y - 0.155, x + 0.15, y + 0.155)
        box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(cell, "Metal1", x - 0.15, y - 0.155, x + 0.15, y + 0.155)

    def join_drains(self):
        box(self.cell, "Metal1", self.x + DRAIN_X[0], Y_NMOS, self.x + DRAIN_X[1], Y_PMOS + 0.3)

    def to_vss(self, strip):
        box(self.cell, "Metal1", strip.left, VSS_RAIL[1], strip.right, strip.bottom)

    def to_vddh(self, strip):
        box(self.cell, "Metal1", strip.left, strip.top, strip.right, VDDH_RAIL[0])

    def inverter(self):
        self.to_vss(self.n.left)
        self.to_vddh(self.p.left)
        self.join_drains()


def link(cell, driver, load, track):
    """Metal2 from a column's drains to another column's gate contact."""
    y = TRACKS[track]
    via1(cell, driver.drain, y)
    via1(cell, *load.pad)
    box(cell, "Metal2", driver.drain - 0.1, y - 0.1, load.pad[0] + 0.1, y + 0.1)


# CLAMP
def draw_clamp():
    top = layout.create_cell("iso_clamp")

    # COLUMNS
    stby_inv = Column(top, 0, (0.3, 0.13), (0.3, 0.25), 0)      # XMN1, XMP1
    nand_stby = Column(top, 1, (0.6, 0.13), (0.3, 0.25), 1)     # XMN2, XMP2
    nand_ok = Column(top, 2, (0.6, 0.13), (0.3, 0.25), 0)       # XMN3, XMP3
    iso_pre = Column(top, 3, (0.3, 0.13), (0.5, 0.25), 1)       # XMN4, XMP4
    iso_out = Column(top, 4, (0.8, 0.13), (1.5, 0.25), 1)       # XMN5, XMP5
    pre_pre = Column(top, 5, (0.3, 0.13), (0.5, 0.25), 0)       # XMN6, XMP6
    pre_out = Column(top, 6, (0.8, 0.13), (1.5, 0.25), 1)       # XMN7, XMP7

    for column in (stby_inv, iso_pre, iso_out, pre_pre, pre_out):
        column.inverter()

    # NAND
    # XMN2 and XMN3 meet below the NMOS row, so the stack node passes under XMN2's drain strip.
    nand_stby.to_vddh(nand_stby.p.left)
    nand_stby.join_drains()
    nand_ok.to_vss(nand_ok.n.right)
    nand_ok.to_vddh(nand_ok.p.right)
    for strip in (nand_stby.n.left, nand_ok.n.left):
        box(top, "Metal1", strip.left, MID_LINE[0], strip.right, strip.bottom)
    box(top, "Metal1", nand_stby.n.left.left, MID_LINE[0], nand_ok.n.left.right, MID_LINE[1])
    box(top, "Metal1", nand_stby.p.right.left, Y_PMOS, nand_ok.p.left.right, Y_PMOS + 0.3)

    # SIGNALS
    link(top, stby_inv, nand_stby, 1)
    link(top, nand_stby, iso_pre, 1)
    link(top, iso_pre, iso_out, 1)
    link(top, pre_pre, pre_out, 1)
    for column in (nand_ok, pre_pre):
        via1(top, *column.pad)
    y_ok = TRACKS[0]
    box(top, "Metal2", nand_ok.pad[0] - 0.1, y_ok - 0.1, pre_pre.pad[0] + 0.1, y_ok + 0.1)

    # TAPS
    # Drawn as plain boxes, as in the shifter array, because the kit's KLayout LVS takes a marked
    # tap for a two-terminal device.
    x_tap = pre_out.x + 1.5
    width = x_tap + 1.3
    tap(top, x_tap, VSS_RAIL[0] + 0.1, 0.3, well=False)
    tap(top, x_tap, VDDH_RAIL[0], 0.5, well=True)

    # RAILS, WELL AND IMPLANT
    for y0, y1 in (VSS_RAIL, VDDH_RAIL):
        box(top, "Metal1", 0, y0, width, y1)
    box(top, "NWell", 0, Y_PMOS - 0.31, width, WELL_TOP)
    box(top, "pSD", 0, Y_PMOS - 0.3, pre_out.x + PMOS_SHIFT + 1.11, Y_PMOS + 1.8)

    # PORTS
    label(top, "Metal1", "STBY", *stby_inv.pad)
    label(top, "Metal2", "VDDL_OK", (nand_ok.pad[0] + pre_pre.pad[0]) / 2, y_ok)
    label(top, "Metal1", "ISO", iso_out.drain, Y_PMOS - 0.3)
    label(top, "Metal1", "PRE_N", pre_out.drain, Y_PMOS - 0.3)
    label(top, "Metal1", "VDDH", 0.3, sum(VDDH_RAIL) / 2)
    label(top, "Metal1", "VSS", 0.3, sum(VSS_RAIL) / 2)
    return top


if __name__ == "__main__":
    draw_clamp()
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/iso_clamp.gds")
