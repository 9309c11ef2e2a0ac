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
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# FLOORPLAN, um
PITCH = 11.7
CAP_W = 2.5
CAP_L = 2.5
SLICE_BOTTOM = -0.3
Y_A = 0.95                  # VDDL PMOS, gates up
Y_B1 = 3.4                  # NMOS below the VSS rail, gates down
Y_B2 = 5.2                  # NMOS above the VSS rail, gates up
Y_C = 7.3                   # VDDH PMOS, gates down
Y_D2 = 10.0                 # keeper load, CP end
Y_D1 = 10.55                # keeper load, switch end
VDDL_RAIL = (0.0, 0.52)
VSS_RAIL = (4.45, 4.95)
VDDH_RAIL = (9.15, 9.67)
TOP_VSS = (11.01, 11.32)    # keeper gates
D_TRACK = (6.39, 6.59)
PRE_N_LINE = 5.825
ISO_LINE = 8.95
CAP_AT = (2.1, 2.8)
CM_VIA = (1.75, 2.45)       # bottom plate down to CM
CP_VIA = (3.16, 8.3)        # top plate down to CP
X_IN = 5.6                  # IN pin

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


# DEVICES
class Device:
    """A MOS PCell in a slice, with its contact strips and gate in slice coordinates."""

    def __init__(self, parent, kind, w, l, x, y):
        self.parent = parent
        self.cell = pcell(kind, w=f"{w}u", l=f"{l}u")
        self.x = x
        place(parent, self.cell, x, y)
        offset = db.DVector(x, y)
        strips = sorted((s.dbox.moved(offset) for s in self.shapes("Metal1")), key=lambda b: b.left)
        contacts = sorted(s.dbox.left + x for s in self.shapes("Cont"))
        self.left, self.right = strips[0], strips[-1]
        self.left_contact, self.right_contact = contacts[0], contacts[-1]
        self.gate = next(self.shapes("GatPoly")).dbox.moved(offset)
        self.top = max(s.dbox.top + y for s in self.shapes("Activ"))

    def shapes(self, name):
        return (s for s in self.cell.shapes(layout.layer(*LAYERS[name])).each() if s.is_box())

    def next_x(self):
        """Origin at which the next device shares this one's right contact column."""
        return self.right_contact - (self.left_contact - self.x)

    def gate_pad(self, side, shift=0.0, edge=None, metal=None):
        """Poly contact above ('up') or below ('down') the channel; returns the Metal1 pad.

        edge pushes the pad out to line up with a neighbour's, and metal narrows the Metal1
        where a strip passes closer than the poly pad allows.
        """
        centre = snap(self.gate.center().x + shift)
        if side == "up":
            y0 = max(self.left.top, self.right.top) + 0.18
            y0 = max(y0, edge) if edge is not None else y0
            y1 = y0 + 0.31
            bridge = (self.gate.top - 0.01, y1)
        else:
            y1 = min(self.left.bottom, self.right.bottom) - 0.18
            y1 = min(y1, edge) if edge is not None else y1
            y0 = y1 - 0.31
            bridge = (y0, self.gate.bottom + 0.01)
        middle = (y0 + y1) / 2
        if bridge[0] < bridge[1]:
            box(self.parent, "GatPoly", self.gate.left, bridge[0], self.gate.right, bridge[1])
        box(self.parent, "GatPoly", centre - 0.15, middle - 0.155, centre + 0.15, middle + 0.155)
        box(self.parent, "Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        left, right = metal if metal else (centre - 0.15, centre + 0.15)
        pad = db.DBox(snap(left), snap(y0), snap(right), snap(y1))
        box(self.parent, "Metal1", pad.left, pad.bottom, pad.right, pad.top)
        return pad


def chain(parent, kind, x, y, sizes):
    """Devices in a row, each sharing its right contact column with the next."""
    devices = []
    for w, l in sizes:
        devices.append(Device(parent, kind, w, l, x, y))
        x = devices[-1].next_x()
    return devices


# WIRING
def via1(cell, x, y, across=False):
    """Via1 and its landings; across puts the Metal1 end caps left and right."""
    x, y = snap(x), snap(y)
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if across:
        box(cell, "Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    else:
        box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, "Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via2(cell, x, y):
    x, y = snap(x), snap(y)
    box(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    box(cell, "Metal3", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def stack(cell, x, y, top):
    """Vias from Metal2 up to top; the inner landings are sized for the minimum area."""
    via2(cell, x, y)
    x, y = snap(x), snap(y)
    levels = [("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5")]
    for cut, lower, upper in levels[:["Metal3", "Metal4", "Metal5"].index(top)]:
        box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(cell, lower, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        box(cell, upper, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def vertical(cell, name, x, y0, y1, width=0.2):
    x = snap(x)
    box(cell, name, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, name, y, x0, x1, width=0.2):
    y = snap(y)
    box(cell, name, x0, y - width / 2, x1, y + width / 2)


def draw_cap(cell, w, l):
    """cap_cmim, with its top plate brought out in TopMetal1 to a TopVia1 off the MIM."""
    x, y = CAP_AT
    place(cell, pcell("cmim", w=f"{w}u", l=f"{l}u"), x, y)
    vx, vy = CP_VIA
    box(cell, "TopMetal1", vx - 0.82, y + l - 0.3, vx + 0.82, vy + 0.82)
    box(cell, "TopVia1", vx - 0.21, vy - 0.21, vx + 0.21, vy + 0.21)
    box(cell, "Metal5", vx - 0.31, vy - 0.31, vx + 0.31, vy + 0.31)
    stack(cell, vx, vy, "Metal5")
    stack(cell, *CM_VIA, "Metal5")


# SLICE
def draw_slice(name, cap_w=CAP_W, cap_l=CAP_L):
    """One bit; returns the cell and the x of its IN and OUT pins."""
    cell = layout.create_cell(name)

    def metal1(*corners):
        box(cell, "Metal1", *corners)

    def to_rail(strip, y):
        metal1(strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))

    # ROW A, VDDL PMOS
    mpd, mp1 = chain(cell, "pmos", 1.03, Y_A, [(0.15, 0.13), (0.15, 0.18)])
    mpi = Device(cell, "pmos", 0.7, 0.3, 3.88, Y_A)

    # ROW B1
    mn2 = Device(cell, "nmos", 0.6, 0.3, 0.3, Y_B1)
    mnc, mn1 = chain(cell, "nmos", 1.6, Y_B1, [(0.15, 0.13), (0.8, 0.5)])
    mni, mn3 = chain(cell, "nmos", 3.56, Y_B1, [(0.3, 0.5), (0.2, 0.5)])

    # ROW B2
    mnp, mns = chain(cell, "nmos", 1.565, Y_B2, [(0.3, 0.13), (0.3, 0.13)])
    mn4, mne = chain(cell, "nmos", 3.1, Y_B2, [(0.15, 0.13), (0.15, 0.13)])
    mno1, mno2 = chain(cell, "nmos", 6.07, Y_B2, [(0.5, 0.13), (0.5, 0.13)])
    mnr = Device(cell, "nmos", 0.15, 0.13, 7.7, Y_B2)

    # ROW C, VDDH PMOS
    mpk = Device(cell, "pmos", 0.15, 0.5, 0.72, Y_C)
    mp4, mp3 = chain(cell, "pmos", 2.17, Y_C, [(0.9, 0.22), (0.15, 0.22)])
    mp2, mpp = chain(cell, "pmos", 3.94, Y_C, [(0.3, 0.3), (0.15, 0.5)])
    mpo2, mpo1 = chain(cell, "pmos", 6.07, Y_C, [(1.5, 0.18), (1.5, 0.18)])
    mpr = Device(cell, "pmos", 0.15, 0.5, 7.7, Y_C)

    # ROWS D, KEEPER LOAD
    mpl2 = Device(cell, "pmos", 0.15, 10.0, 0.3, Y_D2)
    mpl1 = Device(cell, "pmos", 0.15, 10.0, 0.72, Y_D1)

    # TAPS
    # Drawn as plain boxes, the shapes of the kit's ntap1 and ptap1 without their "well" and
    # "sub!" marks. The kit's KLayout LVS takes a marked tap for a two-terminal device.
    tap(cell, 5.5, VDDL_RAIL[0], 0.52, well=True)
    tap(cell, 9.5, 4.55, 0.3, well=False)
    tap(cell, 6.5, VDDH_RAIL[0], 0.52, well=True)

    # RAILS, WELLS AND IMPLANT
    for y0, y1 in (VDDL_RAIL, VSS_RAIL, VDDH_RAIL, TOP_VSS):
        metal1(0, y0, PITCH, y1)
    box(cell, "NWell", 0, SLICE_BOTTOM, PITCH, mpi.top + 0.31)
    box(cell, "NWell", 0, Y_C - 0.31, PITCH, mpl1.top + 0.31)
    box(cell, "pSD", 0, Y_A - 0.3, PITCH, mpi.top + 0.3)
    box(cell, "pSD", 0, Y_C - 0.3, PITCH, mpo1.top + 0.3)
    box(cell, "pSD", 0, Y_D2 - 0.225, PITCH, mpl1.top + 0.225)

    # SUPPLY STRIPS
    to_rail(mp1.right, VDDL_RAIL[1])
    to_rail(mpd.left, VDDL_RAIL[1])
    mpd.gate_pad("down", shift=-0.15)
    to_rail(mpi.right, VDDL_RAIL[1])
    for strip in (mn2.left, mn1.right, mni.left):
        to_rail(strip, VSS_RAIL[0])
    for strip in (mnr.right, mno1.left, mno2.right):
        to_rail(strip, VSS_RAIL[1])
    for strip in (mpk.right, mp4.right, mp2.left, mpp.right, mpo1.right, mpr.right):
        to_rail(strip, VDDH_RAIL[0])

    # IN
    # IN stays in Metal1 between its gates and comes down in Metal2 to the right of the B track,
    # because every femtofarad between IN and B slows the core's inverter twice over.
    mpi_in = mpi.gate_pad("up")
    in_bar = [mni.gate_pad("down"), mn3.gate_pad("down", edge=Y_B1 - 0.18)]
    metal1(in_bar[0].left, min(p.bottom for p in in_bar), in_bar[1].right, max(p.top for p in in_bar))
    x_drop = snap(in_bar[1].center().x)
    x_in = X_IN
    metal1(x_drop - 0.1, mpi_in.bottom, x_drop + 0.1, in_bar[1].bottom)
    metal1(mpi_in.left, mpi_in.bottom, x_in + 0.145, mpi_in.top)
    via1(cell, x_in, mpi_in.center().y, across=True)
    vertical(cell, "Metal2", x_in, SLICE_BOTTOM, mpi_in.center().y + 0.145)

    # B
    # B leaves INV_L1 on the side away from the IN pad and crosses over row B1 to the drain that
    # XMNI and XMN3 share, so it passes over none of the IN wiring.
    x_turn = 3.75
    x_shared = mni.right.center().x
    y_over = 4.15
    via1(cell, x_turn, 1.35, across=True)
    metal1(x_turn, 1.245, mpi.left.right, 1.455)
    via1(cell, x_shared, 3.57)
    metal1(x_shared - 0.105, 3.57, x_shared + 0.105, 3.86)
    vertical(cell, "Metal2", x_turn, 1.35, y_over + 0.1)
    horizontal(cell, "Metal2", y_over, x_turn - 0.1, x_shared + 0.1)
    vertical(cell, "Metal2", x_shared, 3.57, y_over)
    via1(cell, x_turn, 2.525, across=True)
    mp1_b = mp1.gate_pad("up")
    mn1_b = mn1.gate_pad("down")
    metal1(mp1_b.left, 2.42, x_turn + 0.145, 2.63)
    metal1(mp1_b.left, mp1_b.top, mp1_b.left + 0.2, 2.42)
    metal1(mn1_b.left, 2.63, mn1_b.left + 0.2, mn1_b.bottom)

    # CM
    x_cm = mp1.left.center().x
    mn2_cm = mn2.gate_pad("down")
    via1(cell, x_cm, 1.08)
    via1(cell, x_cm, 3.065, across=True)
    via1(cell, x_cm, 3.5)
    metal1(x_cm - 0.105, 0.795, x_cm + 0.105, 1.08)
    metal1(x_cm - 0.105, 3.1, x_cm + 0.105, 3.5)
    metal1(mn2_cm.left, 2.96, x_cm + 0.145, 3.17)
    vertical(cell, "Metal2", x_cm, 1.08, 3.5)
    draw_cap(cell, cap_w, cap_l)

    # CP
    x_cp = mn1.left.center().x
    mns_cp = mns.gate_pad("up", shift=mnp.gate.right + 0.33 - mns.gate.center().x,
                          metal=(x_cp - 0.105, mns.right.left - 0.21))
    metal1(mns_cp.left, mns_cp.bottom, mns_cp.right, mns_cp.top + 0.09)
    mp2_cp = mp2.gate_pad("down", shift=-0.07)
    x_link, y_link = mp2_cp.center().x, 7.9
    x_load = mpl2.left.center().x
    via1(cell, x_cp, 3.55)
    via1(cell, x_cp, mns_cp.center().y)
    via1(cell, x_cp, 7.6)
    via1(cell, x_link, mp2_cp.center().y)
    vertical(cell, "Metal2", x_cp, 3.55, 9.85)
    horizontal(cell, "Metal2", y_link, x_cp, x_link + 0.1)
    vertical(cell, "Metal2", x_link, mp2_cp.center().y, y_link + 0.1)
    vertical(cell, "Metal2", CP_VIA[0], y_link, CP_VIA[1])
    stack(cell, x_cp, 9.85, "Metal3")
    horizontal(cell, "Metal3", 9.85, x_load - 0.145, x_cp + 0.145)
    via2(cell, x_load, 9.85)
    via1(cell, x_load, 10.15)
    metal1(x_load - 0.105, 9.86, x_load + 0.105, 10.15)
    vertical(cell, "Metal2", x_load, 9.7, 10.44)

    # M
    # The two mirror gates share one poly pad, which also takes MP3's drain.
    x_m = mn4.left.center().x
    mp4_m = mp4.gate_pad("down", shift=0.12)
    mp3_m = mp3.gate_pad("down", shift=-0.08, edge=mp4_m.top)
    box(cell, "GatPoly", mp4_m.right - 0.01, mp4_m.bottom, mp3_m.left + 0.01, mp4_m.top)
    metal1(mp4_m.left, mp4_m.bottom, mp3.right.right, mp4_m.top)
    metal1(mp3.right.left, mp4_m.top - 0.01, mp3.right.right, mp3.right.bottom + 0.01)
    via1(cell, x_m, 5.3)
    via1(cell, x_m, mp4_m.center().y)
    metal1(3.0, 5.155, x_m, 5.445)
    vertical(cell, "Metal2", x_m, 5.3, mp4_m.center().y)

    # D
    pads_up = [mn4.gate_pad("up"), mno1.gate_pad("up")]
    pads_down = [mpk.gate_pad("down"), mpo2.gate_pad("down")]
    metal1(pads_down[0].left, D_TRACK[0], pads_down[1].right, D_TRACK[1])
    for pad in pads_up:
        metal1(pad.left, pad.top, pad.left + 0.2, D_TRACK[0])
    for pad in pads_down:
        metal1(pad.left, D_TRACK[1], pad.left + 0.2, pad.bottom)
    metal1(mns.right.left, mns.right.top, mns.right.right, D_TRACK[0])
    metal1(mp2.right.left, D_TRACK[1], mp2.right.right, mp2.right.bottom)

    # PRE_N
    pads = [mnp.gate_pad("up", shift=-0.13), mne.gate_pad("up"), mpp.gate_pad("down"), mpr.gate_pad("down")]
    pads.append(mnr.gate_pad("up", shift=pads[-1].center().x - mnr.gate.center().x))
    for pad in pads:
        x, y = pad.center().x, pad.center().y
        via1(cell, x, y)
        stack(cell, x, PRE_N_LINE, "Metal3")
        vertical(cell, "Metal2", x, PRE_N_LINE - 0.145, max(y, PRE_N_LINE + 0.6))
    horizontal(cell, "Metal3", PRE_N_LINE, 0, PITCH)

    # ISO
    x_iso = snap(mno2.gate.center().x + 0.16)
    iso_pads = [mno2.gate_pad("up", shift=0.16), mpo1.gate_pad("down", shift=x_iso - mpo1.gate.center().x)]
    for pad in iso_pads:
        via1(cell, x_iso, pad.center().y)
    vertical(cell, "Metal2", x_iso, iso_pads[0].center().y, ISO_LINE)
    stack(cell, x_iso, ISO_LINE, "Metal3")
    horizontal(cell, "Metal3", ISO_LINE, 0, PITCH)

    # OUT
    x_out = snap(mno1.right.center().x)
    via1(cell, x_out, 5.45)
    via1(cell, mpo2.left.center().x, 7.5)
    vertical(cell, "Metal2", x_out, 5.45, 7.5)
    horizontal(cell, "Metal2", 7.5, mpo2.left.center().x - 0.1, x_out + 0.1, width=0.29)

    # PRE
    x_pre = mnr.left.center().x
    y_pre = 4.455
    mnc_pre = mnc.gate_pad("up", shift=-0.135)
    via1(cell, mnc_pre.center().x, mnc_pre.center().y)
    vertical(cell, "Metal2", mnc_pre.center().x, mnc_pre.bottom, y_pre + 0.145)
    stack(cell, mnc_pre.center().x, y_pre, "Metal3")
    stack(cell, x_pre, y_pre, "Metal3")
    horizontal(cell, "Metal3", y_pre, mnc_pre.center().x - 0.145, x_pre + 0.145)
    via1(cell, x_pre, 5.35)
    via1(cell, x_pre, 7.45)
    metal1(x_pre - 0.27, 5.205, x_pre, 5.495)
    metal1(x_pre - 0.105, 7.305, x_pre + 0.105, 7.75)
    vertical(cell, "Metal2", x_pre, y_pre, 7.45)

    # PD
    x_pd = mn2.right.center().x
    x_pd_top = mnp.left.center().x
    via1(cell, x_pd, 3.7)
    via1(cell, x_pd_top, 5.32)
    metal1(x_pd_top - 0.265, 5.175, x_pd_top, 5.465)
    vertical(cell, "Metal2", x_pd, 3.7, 5.05)
    horizontal(cell, "Metal2", 5.05, x_pd - 0.1, x_pd_top + 0.1)
    vertical(cell, "Metal2", x_pd_top, 5.05, 5.32)

    # EN
    x_en, x_en_top = mn3.right.center().x, mne.right.center().x
    via1(cell, x_en, 3.55)
    via1(cell, x_en_top, 5.3)
    metal1(x_en, 3.405, x_en + 0.27, 3.695)
    metal1(x_en_top, 5.155, x_en_top + 0.27, 5.445)
    vertical(cell, "Metal2", x_en, 3.55, 5.05)
    horizontal(cell, "Metal2", 5.05, x_en_top - 0.1, x_en + 0.1)
    vertical(cell, "Metal2", x_en_top, 5.05, 5.3)

    # KEEP AND KEEP_MID
    x_keep = mpk.left.center().x
    via1(cell, x_keep, 7.45)
    via1(cell, x_keep, 10.68)
    metal1(x_keep - 0.27, 7.305, x_keep, 7.595)
    metal1(x_keep - 0.27, 10.535, x_keep, 10.825)
    vertical(cell, "Metal2", x_keep, 7.45, 10.68)
    metal1(mpl2.right.left, mpl2.right.bottom, mpl1.right.right, mpl2.right.top)
    metal1(mpl1.right.left, mpl2.right.bottom, mpl1.right.right, mpl1.right.top)

    # SW AND ON, Metal1 for the minimum area only
    metal1(2.005, mns.left.bottom, 2.47, mns.left.top)
    metal1(3.545, mne.left.bottom, 4.1, mne.left.top)

    # KEEPER GATES
    box(cell, "GatPoly", mpl1.gate.left, mpl2.gate.top - 0.01, mpl2.gate.right, mpl1.gate.bottom + 0.01)
    mpl1.gate_pad("up")
    via1(cell, 11.0, sum(TOP_VSS) / 2)
    via1(cell, 11.0, sum(VSS_RAIL) / 2)
    vertical(cell, "Metal2", 11.0, sum(VSS_RAIL) / 2, sum(TOP_VSS) / 2)

    return cell, x_in, x_out


def draw_dummy(name):
    """End capacitor with both plates on VSS, so the outer slices see a neighbour like the rest."""
    cell = layout.create_cell(name)
    draw_cap(cell, CAP_W, CAP_L)
    via1(cell, CP_VIA[0], sum(TOP_VSS) / 2)
    vertical(cell, "Metal2", CP_VIA[0], CP_VIA[1], sum(TOP_VSS) / 2)
    via1(cell, CM_VIA[0], sum(VSS_RAIL) / 2)
    vertical(cell, "Metal2", CM_VIA[0], CM_VIA[1], sum(VSS_RAIL) / 2)
    return cell


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*PIN[metal])).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    for spec in (PIN[metal], TEXT[metal]):
        cell.shapes(layout.layer(*spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# ARRAY
def draw_array(bits=8):
    slice_cell, x_in, x_out = draw_slice("shifter_slice")
    dummy = draw_dummy("shifter_dummy_cap")
    top = layout.create_cell("shifter_array")
    for bit in range(bits):
        place(top, slice_cell, bit * PITCH, 0)
    for bit in (-1, bits):
        place(top, dummy, bit * PITCH, 0)

    # RAILS AND WELLS THROUGH THE END COLUMNS
    left = -PITCH + CAP_AT[0] - 0.6
    right = bits * PITCH + CAP_AT[0] + CAP_W + 0.6
    for y0, y1 in (VDDL_RAIL, VSS_RAIL, VDDH_RAIL, TOP_VSS):
        box(top, "Metal1", left, y0, right, y1)
    wells = [box_.dbox for box_ in slice_cell.shapes(layout.layer(*LAYERS["NWell"])).each()]
    for well in wells:
        box(top, "NWell", left, well.bottom, right, well.top)

    # PORTS
    for bit in range(bits):
        label(top, "Metal2", f"IN{bit}", bit * PITCH + x_in, SLICE_BOTTOM + 0.15)
        label(top, "Metal2", f"OUT{bit}", bit * PITCH + x_out, 6.0)
    label(top, "Metal3", "ISO", 0.3, ISO_LINE)
    label(top, "Metal3", "PRE_N", 0.3, PRE_N_LINE)
    label(top, "Metal1", "VDDL", 0.3, sum(VDDL_RAIL) / 2)
    label(top, "Metal1", "VSS", 0.3, sum(VSS_RAIL) / 2)
    label(top, "Metal1", "VDDH", 0.3, sum(VDDH_RAIL) / 2)
    return top


if __name__ == "__main__":
    draw_array()
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/shifter_array.gds")
