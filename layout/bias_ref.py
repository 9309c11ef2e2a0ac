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
PIN = {"Metal1": (8, 2), "Metal2": (10, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25)}

# FLOORPLAN, um
BARS = 48                   # rhigh bars of the source resistor, 2640 um in all
BAR_L = 55.0
BAR_PITCH = 0.68
VSS_RAIL = (56.3, 56.8)
N_TOP = 65.3                # top of both NMOS stacks
N_FIRST = 0.3
N_STEP = 0.51               # series devices share a contact column
VBN_LINE = (65.5, 65.76)
GATE_BAR = (65.44, 65.82)
P_BOTTOM = 67.0
VBP_LINE = (66.53, 66.79)
P_GATE_BAR = (66.48, 66.84)
WELL = (66.2, 70.4)
VDDH_RAIL = (69.5, 70.0)
OK_TRACK = 66.0             # BIAS_OK in Metal2
VBN_TRACK = 67.9            # vbn to XMS3 in Metal3
CN_AT = (2.0, 38.0)         # XCN, 12 x 12
CS_AT = (20.0, 44.0)        # XCS, 3 x 3
WIDTH = 33.0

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


def via1(cell, x, y, across=False):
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


def stack(cell, x, y):
    """Vias from Metal2 up to Metal5."""
    via2(cell, x, y)
    x, y = snap(x), snap(y)
    for cut, lower, upper in (("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5")):
        box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(cell, lower, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        box(cell, upper, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def vertical(cell, name, x, y0, y1, width=0.2):
    x = snap(x)
    box(cell, name, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, name, y, x0, x1, width=0.2):
    y = snap(y)
    box(cell, name, x0, y - width / 2, x1, y + width / 2)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*PIN[metal])).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    for spec in (PIN[metal], TEXT[metal]):
        cell.shapes(layout.layer(*spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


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

    def shapes(self, name):
        return (s for s in self.cell.shapes(layout.layer(*LAYERS[name])).each() if s.is_box())

    def strip_to(self, strip, y):
        """Runs a contact strip on in Metal1 up or down to y."""
        box(self.parent, "Metal1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))

    def gate_contact(self, y0, y1):
        """Poly from the gate end to a contact centred between y0 and y1; returns the Metal1 pad centre."""
        x = snap(self.gate.center().x)
        middle = snap((y0 + y1) / 2)
        box(self.parent, "GatPoly", self.gate.left, min(y0, self.gate.bottom + 0.01), self.gate.right,
            max(y1, self.gate.top - 0.01))
        box(self.parent, "GatPoly", x - 0.15, middle - 0.15, x + 0.15, middle + 0.15)
        box(self.parent, "Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        box(self.parent, "Metal1", x - 0.16, middle - 0.15, x + 0.16, middle + 0.15)
        return x, middle


def stack_row(parent, w, x, y):
    """Eight series NMOS, each sharing its right contact column with the next."""
    devices = []
    for _ in range(8):
        devices.append(Device(parent, "nmos", w, 0.13, x, y))
        x += N_STEP
    return devices


def draw_cap(cell, w, x, y, top_via):
    """cap_cmim with its top plate brought out in TopMetal1 to a TopVia1 above the MIM; returns
    the Metal2 points of the top plate and of the bottom plate."""
    place(cell, pcell("cmim", w=f"{w}u", l=f"{w}u"), x, y)
    vx, vy = x + w / 2, y + w + top_via
    box(cell, "TopMetal1", vx - 0.82, y + w - 1.0, vx + 0.82, vy + 0.82)
    box(cell, "TopVia1", vx - 0.21, vy - 0.21, vx + 0.21, vy + 0.21)
    box(cell, "Metal5", vx - 0.31, vy - 0.31, vx + 0.31, vy + 0.31)
    stack(cell, vx, vy)
    bottom = (x + w + 0.35, y + w + 0.35)
    stack(cell, *bottom)
    return (vx, vy), bottom


# SOURCE RESISTOR
def draw_string(top):
    """Bars joined in Metal1 at alternate ends; the first bar's top is src and the last one's VSS."""
    bar = pcell("rhigh", w="0.5u", l=f"{BAR_L}u", b="0", ps="0.18u")
    heads = []
    for index in range(BARS):
        x = index * BAR_PITCH
        place(top, bar, x, 0)
        heads.append(x)
    for index in range(BARS - 1):
        y0, y1 = (-0.41, -0.15) if index % 2 == 0 else (BAR_L + 0.15, BAR_L + 0.41)
        box(top, "Metal1", heads[index] + 0.02, y0, heads[index + 1] + 0.48, y1)
    return (heads[0] + 0.25, BAR_L + 0.28), (heads[-1] + 0.25, BAR_L + 0.28)


def draw_bias():
    top = layout.create_cell("bias_ref")
    src_head, vss_head = draw_string(top)

    # CAPACITORS OVER THE STRING
    cn_top, cn_bottom = draw_cap(top, 12, *CN_AT, top_via=3.0)
    cs_top, cs_bottom = draw_cap(top, 3, *CS_AT, top_via=3.0)

    # NMOS ROW
    # dummy, XMN2, XMN1, dummy, aligned at the top for one gate bar
    dummy_n8 = Device(top, "nmos", 8, 0.13, N_FIRST, N_TOP - 8)
    xmn2 = stack_row(top, 8, N_FIRST + 1.2, N_TOP - 8)
    x_mn1 = xmn2[-1].right.right + 0.5
    xmn1 = stack_row(top, 2, x_mn1 - 0.07, N_TOP - 2)
    dummy_n2 = Device(top, "nmos", 2, 0.13, xmn1[-1].right.right + 0.5, N_TOP - 2)
    xms2 = Device(top, "nmos", 0.15, 0.13, dummy_n2.right.right + 0.8, 58.0)

    # PMOS ROW
    # dummy, XMP1, XMP2, XMS1, dummy, then XMS3
    x = 0.5
    pmos = []
    for w, l in ((2, 2), (2, 2), (2, 2), (0.5, 2), (0.5, 2), (0.15, 1)):
        pmos.append(Device(top, "pmos", w, l, x, P_BOTTOM))
        x = pmos[-1].right.right + 0.5
    dummy_p2a, xmp1, xmp2, xms1, dummy_p05, xms3 = pmos

    # One pSD box covers the row, because the gaps between the PCells' own pSD are under the
    # notch rule.
    x_psd = dummy_p2a.left.left - 0.25
    box(top, "pSD", x_psd, P_BOTTOM - 0.3, xmp2.right.right + 0.25, P_BOTTOM + 2.3)
    box(top, "pSD", x_psd, P_BOTTOM - 0.3, xms3.right.right + 0.25, P_BOTTOM + 0.8)

    # VSS
    box(top, "Metal1", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    for x_tap in (13.0, 17.0, 26.0, 31.0):
        tap(top, x_tap, VSS_RAIL[0] + 0.1, 0.3, well=False)
    top_strip = vss_head
    box(top, "Metal1", top_strip[0] - 0.23, BAR_L + 0.15, top_strip[0] + 0.23, VSS_RAIL[1])
    for device in (dummy_n8, dummy_n2):
        device.strip_to(device.left, VSS_RAIL[1])
        device.strip_to(device.right, VSS_RAIL[1])
        x_pad, y_pad = device.gate_contact(*GATE_BAR)
        box(top, "Metal1", device.left.left, y_pad - 0.15, device.right.right, y_pad + 0.15)
        device.strip_to(device.left, y_pad)
        device.strip_to(device.right, y_pad)
    xmn1[0].strip_to(xmn1[0].left, VSS_RAIL[1])
    xms2.strip_to(xms2.right, VSS_RAIL[1])
    x_pad, y_pad = xms2.gate_contact(57.25, 57.55)
    box(top, "Metal1", x_pad - 0.13, VSS_RAIL[1], xms2.right.right, y_pad + 0.15)
    for point in (cn_bottom, cs_bottom):
        vertical(top, "Metal2", point[0], point[1], sum(VSS_RAIL) / 2)
        via1(top, point[0], sum(VSS_RAIL) / 2)

    # VBN
    first_gate = xmn2[0].gate.left - 0.1
    box(top, "GatPoly", first_gate, GATE_BAR[0], xmn1[-1].gate.right + 0.1, GATE_BAR[1])
    for device in xmn2 + xmn1:
        x_gate = snap(device.gate.center().x)
        y_gate = sum(GATE_BAR) / 2
        box(top, "Cont", x_gate - 0.08, y_gate - 0.08, x_gate + 0.08, y_gate + 0.08)
    box(top, "Metal1", first_gate, VBN_LINE[0], xmn1[-1].right.right, VBN_LINE[1])
    xmn1[-1].strip_to(xmn1[-1].right, VBN_LINE[1])
    y_vbn = sum(VBN_LINE) / 2
    x_cn = cn_top[0]
    vertical(top, "Metal2", x_cn, cn_top[1], y_vbn)
    via1(top, x_cn, y_vbn, across=True)
    x_mp2 = xmp2.right.center().x
    via1(top, x_mp2, P_BOTTOM + 0.3)
    vertical(top, "Metal2", x_mp2, y_vbn, VBN_TRACK)
    via1(top, x_mp2, y_vbn, across=True)
    via2(top, x_mp2, VBN_TRACK)
    x_ms3 = xms3.right.center().x
    box(top, "Metal1", x_ms3 - 0.105, P_BOTTOM, x_ms3 + 0.105, P_BOTTOM + 0.45)
    via1(top, x_ms3, P_BOTTOM + 0.15)
    vertical(top, "Metal2", x_ms3, P_BOTTOM + 0.15, VBN_TRACK)
    via2(top, x_ms3, VBN_TRACK)
    horizontal(top, "Metal3", VBN_TRACK, x_mp2 - 0.145, x_ms3 + 0.145)

    # SRC
    x_src = xmn2[0].left.center().x
    via1(top, *src_head, across=True)
    horizontal(top, "Metal2", src_head[1], src_head[0] - 0.1, x_src + 0.1)
    vertical(top, "Metal2", x_src, src_head[1], N_TOP - 7.7)
    via1(top, x_src, N_TOP - 7.7)

    # VBP
    mirror = (xmp1, xmp2, xms1)
    box(top, "GatPoly", xmp1.gate.left, P_GATE_BAR[0], xms1.gate.right, P_GATE_BAR[1])
    for device in mirror:
        for x_gate in (device.gate.left + 0.5, device.gate.right - 0.5):
            y_gate = sum(P_GATE_BAR) / 2
            box(top, "Cont", x_gate - 0.08, y_gate - 0.08, x_gate + 0.08, y_gate + 0.08)
    box(top, "Metal1", xmp1.gate.left, VBP_LINE[0], xms1.gate.right, VBP_LINE[1])
    xmp1.strip_to(xmp1.right, VBP_LINE[1])
    x_mn2 = xmn2[-1].right.center().x
    y_vbp = sum(VBP_LINE) / 2
    via1(top, x_mn2, N_TOP - 0.3)
    vertical(top, "Metal2", x_mn2, N_TOP - 0.3, y_vbp)
    via1(top, x_mn2, y_vbp, across=True)

    # BIAS_OK
    x_ms1 = xms1.right.center().x
    via1(top, x_ms1, P_BOTTOM + 0.25)
    vertical(top, "Metal2", x_ms1, OK_TRACK, P_BOTTOM + 0.25)
    x_ms2 = xms2.left.center().x
    xms2.strip_to(xms2.left, 58.6)
    via1(top, x_ms2, 58.45)
    vertical(top, "Metal2", x_ms2, 58.45, OK_TRACK)
    x_gate, y_gate = xms3.gate_contact(*P_GATE_BAR)
    via1(top, x_gate, y_gate)
    vertical(top, "Metal2", x_gate, OK_TRACK, y_gate)
    vertical(top, "Metal2", cs_top[0], cs_top[1], OK_TRACK)
    horizontal(top, "Metal2", OK_TRACK, x_ms1 - 0.1, cs_top[0] + 0.1)

    # VDDH
    box(top, "Metal1", 0, VDDH_RAIL[0], WIDTH, VDDH_RAIL[1])
    for x_tap in (dummy_p05.gate.center().x - 0.5, 24.0):
        tap(top, x_tap, VDDH_RAIL[0], 0.5, well=True)
    box(top, "NWell", 0, WELL[0], 25.5, WELL[1])
    for device in (xmp1, xmp2, xms1, xms3):
        device.strip_to(device.left, VDDH_RAIL[0])
    for device in (dummy_p2a, dummy_p05):
        device.strip_to(device.left, VDDH_RAIL[0])
        device.strip_to(device.right, VDDH_RAIL[0])
        x_pad, y_pad = device.gate_contact(device.gate.top - 0.05, device.gate.top + 0.25)
        box(top, "Metal1", x_pad - 0.16, y_pad, x_pad + 0.16, VDDH_RAIL[0])

    # PORTS
    label(top, "Metal1", "VBP", xmp1.gate.left + 0.2, y_vbp)
    label(top, "Metal2", "BIAS_OK", (x_ms1 + cs_top[0]) / 2, OK_TRACK)
    label(top, "Metal1", "VDDH", 0.3, sum(VDDH_RAIL) / 2)
    label(top, "Metal1", "VSS", 0.3, sum(VSS_RAIL) / 2)
    return top


if __name__ == "__main__":
    draw_bias()
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/bias_ref.gds")
