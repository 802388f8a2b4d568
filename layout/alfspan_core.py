#!/usr/bin/env python3
# ==============================================================================
# alfspan_core.py : layout of the alfspan core from the kit's PCells
# ==============================================================================

import atexit
import math
import os
import shutil
import sys
import tempfile

# The kit's PCell code writes and removes a preprocessed module under the temp
# directory by a fixed name, so two drawings at once would clash. Each drawing
# gets its own temp directory (design notes 1.31).
tempfile.tempdir = tempfile.mkdtemp(prefix="alfspan_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path[:0] = [f"{KIT}/libs.tech/klayout/python",
                f"{KIT}/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev

# ------------------------------------------------------------------------------
# Device sizes, as in the schematic (um)
# ------------------------------------------------------------------------------

SIZES = {
    # input stage
    "XIN.XCIN1":   ("cmim",   dict(w=57.0,   l=57.0)),
    "XIN.XCIN2":   ("cmim",   dict(w=57.0,   l=57.0)),
    "XIN.XRBL":    ("rppd",   dict(w=0.5,    l=38.6)),
    "XIN.XQ1":     ("npn",    dict(nx=10)),
    "XIN.XRB1":    ("rppd",   dict(w=1.0,    l=7.47)),
    "XIN.XCB1":    ("cmim",   dict(w=57.0,   l=57.0)),
    "XIN.XCB2":    ("cmim",   dict(w=57.0,   l=57.0)),
    "XIN.XR3A":    ("rsil",   dict(w=1.0,    l=41.56)),
    "XIN.XRD1":    ("rppd",   dict(w=10.0,   l=1.3)),
    "XIN.XCD1":    ("cmim",   dict(w=57.0,   l=57.0)),
    # gain stages
    "XG2.XCC":     ("cmim",   dict(w=36.5,   l=36.5)),
    "XG2.XQ":      ("npn",    dict(nx=8)),
    "XG2.XRE":     ("rsil",   dict(w=2.0,    l=10.2)),
    "XG2.XRB":     ("rppd",   dict(w=1.0,    l=38.4)),
    "XG2.XR3":     ("rsil",   dict(w=2.0,    l=12.35)),
    "XG2.XCD":     ("cmim",   dict(w=57.0,   l=57.0)),
    "XG2.XRLP":    ("rppd",   dict(w=4.0,    l=0.83)),
    "XG2.XMB":     ("pmos",   dict(w=2000.0, l=0.45, ng=100)),
    "XG3.XCC":     ("cmim",   dict(w=36.5,   l=36.5)),
    "XG3.XQ":      ("npn",    dict(nx=10)),
    "XG3.XRE":     ("rsil",   dict(w=2.0,    l=10.2)),
    "XG3.XRB":     ("rppd",   dict(w=1.0,    l=38.4)),
    "XG3.XR3":     ("rsil",   dict(w=2.0,    l=18.38)),
    "XG3.XCD":     ("cmim",   dict(w=57.0,   l=57.0)),
    "XG3.XRLP":    ("rppd",   dict(w=4.0,    l=0.655)),
    "XG3.XMB":     ("pmos",   dict(w=2000.0, l=0.45, ng=100)),
    # output buffer
    "XBUF.XCC":    ("cmim",   dict(w=36.5,   l=36.5)),
    "XBUF.XRS":    ("rppd",   dict(w=10.0,   l=0.885)),
    "XBUF.XRF":    ("rppd",   dict(w=1.0,    l=3.6)),
    "XBUF.XCF":    ("cmim",   dict(w=36.5,   l=36.5)),
    "XBUF.XMF":    ("nmos",   dict(w=5.0,    l=0.5,  ng=1)),
    "XBUF.XRB":    ("rppd",   dict(w=1.0,    l=3.6)),
    "XBUF.XQ4":    ("npn",    dict(nx=10)),
    "XBUF.XMS":    ("nmos",   dict(w=400.0,  l=0.5,  ng=40)),
    "XBUF.XCO":    ("cmim",   dict(w=57.7,   l=57.7)),
    # bias
    "XBIAS.XMD":   ("pmos",   dict(w=100.0,  l=1.0,  ng=5)),
    "XBIAS.XCP":   ("cmim",   dict(w=20.0,   l=20.0)),
    "XBIAS.XM1":   ("pmos",   dict(w=80.0,   l=1.0,  ng=4)),
    "XBIAS.XM2A":  ("pmos",   dict(w=200.0,  l=1.0,  ng=10)),
    "XBIAS.XM2B":  ("pmos",   dict(w=200.0,  l=1.0,  ng=10)),
    "XBIAS.XM3A":  ("pmos",   dict(w=200.0,  l=1.0,  ng=10)),
    "XBIAS.XM3B":  ("pmos",   dict(w=200.0,  l=1.0,  ng=10)),
    "XBIAS.XM4":   ("pmos",   dict(w=100.0,  l=1.0,  ng=5)),
    "XBIAS.XS2":   ("pmos",   dict(w=200.0,  l=0.45, ng=10)),
    "XBIAS.XS3":   ("pmos",   dict(w=200.0,  l=0.45, ng=10)),
    "XBIAS.XQR1":  ("npn",    dict(nx=1)),
    "XBIAS.XRN1":  ("rppd",   dict(w=1.0,    l=77.1)),
    "XBIAS.XRE1":  ("rppd",   dict(w=1.0,    l=1.478)),
    "XBIAS.XQR2":  ("npn",    dict(nx=1)),
    "XBIAS.XRN2":  ("rppd",   dict(w=0.5,    l=194.0)),
    "XBIAS.XRE2":  ("rppd",   dict(w=1.0,    l=2.051)),
    "XBIAS.XCR2":  ("cmim",   dict(w=36.5,   l=36.5)),
    "XBIAS.XQR3":  ("npn",    dict(nx=2)),
    "XBIAS.XRN3":  ("rppd",   dict(w=0.5,    l=194.0)),
    "XBIAS.XRE3":  ("rppd",   dict(w=2.0,    l=1.0)),
    "XBIAS.XCR3":  ("cmim",   dict(w=36.5,   l=36.5)),
    "XBIAS.XRV3A": ("rppd",   dict(w=1.0,    l=7.47)),
    "XBIAS.XRV3B": ("rppd",   dict(w=1.0,    l=3.5)),
    "XBIAS.XMN":   ("nmos",   dict(w=5.0,    l=0.5,  ng=1)),
    "XBIAS.XRN":   ("rppd",   dict(w=1.0,    l=38.4)),
    "XBIAS.XCN":   ("cmim",   dict(w=36.5,   l=36.5)),
    # core
    "XRDC":        ("rppd",   dict(w=1.0,    l=13.27)),
    "XRDMP":       ("rsil",   dict(w=10.0,   l=8.7)),
    "XCS1":        ("cmim",   dict(w=57.7,   l=57.7)),
    "XCS2":        ("cmim",   dict(w=57.7,   l=57.7)),
    "XCS3":        ("cmim",   dict(w=57.7,   l=57.7)),
    "XCS4":        ("cmim",   dict(w=57.7,   l=57.7)),
    # sub-band switch
    "XSB.XCSB":    ("cmim",   dict(w=12.0,   l=12.0)),
    "XSB.XMSW":    ("nmos",   dict(w=100.0,  l=0.45, ng=10)),
    "XSB.XRG":     ("rppd",   dict(w=1.0,    l=38.4)),
    "XSB.XRPD":    ("rppd",   dict(w=0.5,    l=194.0)),
    "XSB.XRSW":    ("rppd",   dict(w=0.5,    l=38.6)),
}

# ------------------------------------------------------------------------------
# Kit layers and rules
# ------------------------------------------------------------------------------

GRID = 0.005

LAYERS = {
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

MIN_WIDTH = {
    "Metal1":    0.16,
    "Metal2":    0.20,
    "Metal3":    0.20,
    "Metal4":    0.20,
    "Metal5":    0.20,
    "TopMetal1": 1.64,
    "TopMetal2": 2.00,
}

# cut above each metal: size, space, enclosure below, enclosure above
CUTS = {
    "Metal1":    ("Via1",    0.19, 0.29, 0.05, 0.05),
    "Metal2":    ("Via2",    0.19, 0.29, 0.05, 0.05),
    "Metal3":    ("Via3",    0.19, 0.29, 0.05, 0.05),
    "Metal4":    ("Via4",    0.19, 0.29, 0.05, 0.05),
    "Metal5":    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 0.50, 0.50),
}

MOS_PITCH = 0.38        # finger pitch of the MOS PCells beyond the gate length
TIE_WIDTH = 0.78


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def microns(value):
    return f"{value:.3f}u"


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.kit = None
        self.variants = {}
        self.placed = {}

    def layer(self, name, datatype=None):
        number, drawn = LAYERS[name]
        return self.layout.layer(number, drawn if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2, datatype=None):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        shape = db.DBox(x1, y1, x2, y2)
        self.top.shapes(self.layer(name, datatype)).insert(shape)
        return shape

    def cuts(self, metal, x1, y1, x2, y2):
        cut, size, space, below, above = CUTS[metal]
        margin = max(below, above)
        pitch = size + space
        columns = math.floor((x2 - x1 - 2 * margin + space) / pitch + 1e-6)
        rows = math.floor((y2 - y1 - 2 * margin + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"{cut} does not fit in ({x1}, {y1}; {x2}, {y2})")
        left = max(snap((x1 + x2 - columns * pitch + space) / 2 - GRID / 2), snap(x1 + margin))
        bottom = max(snap((y1 + y2 - rows * pitch + space) / 2 - GRID / 2), snap(y1 + margin))
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                if not self.taken(cut, x, y, size):
                    self.box(cut, x, y, x + size, y + size)

    def taken(self, cut, x, y, size):
        """Whether a cut already placed overlaps this one; records it if not.
        Stacks drawn over one another would otherwise merge into oversized cuts."""
        cell = (cut, math.floor(x), math.floor(y))
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                for other in self.placed.get((cut, cell[1] + dx, cell[2] + dy), ()):
                    if abs(other[0] - x) < size + 1e-6 and abs(other[1] - y) < size + 1e-6:
                        return True
        self.placed.setdefault(cell, []).append((x, y))
        return False

    def stack(self, bottom, top, x1, y1, x2, y2):
        first, last = sorted((METALS.index(bottom), METALS.index(top)))
        for metal in METALS[first:last + 1]:
            if min(abs(x2 - x1), abs(y2 - y1)) < MIN_WIDTH[metal] - 1e-9:
                raise ValueError(f"{metal} pad narrower than its rule at ({x1}, {y1})")
            self.box(metal, x1, y1, x2, y2)
        for metal in METALS[first:last]:
            self.cuts(metal, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def kit_cell(self, name):
        if name not in self.variants:
            if self.kit is None:
                self.kit = db.Layout()
                self.kit.read(f"{KIT}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
            self.variants[name] = self.layout.create_cell(f"{name}_fixed")
            self.variants[name].copy_tree(self.kit.cell(name))
        return self.variants[name]

    def place(self, cell, x, y, rotation=0):
        trans = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def pin(self, net, metal, x1, y1, x2, y2):
        number, _ = LAYERS[metal]
        self.box(metal, x1, y1, x2, y2)
        self.box(metal, x1, y1, x2, y2, datatype=2)
        label = db.DText(net, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(number, 25)).insert(label)

    def write(self, path):
        self.top.flatten(-1, True)
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Terminals(dict):
    """Boxes of a device's terminals by name, and the device's outline."""

    def __init__(self, outline, **boxes):
        super().__init__(boxes)
        self.outline = outline


def npn(d, name, x, y):
    """HBT with its collector strip and base strip brought to Metal2 above and below."""
    nx = SIZES[name][1]["nx"]
    cell = d.kit_cell("npn13G2") if nx == 1 else d.pcell("npn13G2", Nx=nx)
    outline = d.place(cell, x, y)
    left, right = x - 0.925, x + (nx - 1) * 1.85 + 0.925
    d.box("Metal1", left, y + 1.01, right, y + 1.60)
    collector = d.stack("Metal1", "Metal2", left, y + 1.06, right, y + 1.60)
    d.box("Metal1", left - 0.05, y - 1.60, right + 0.05, y - 1.02)
    base = d.stack("Metal1", "Metal2", left - 0.05, y - 1.60, right + 0.05, y - 1.06)
    emitter = db.DBox(left, y - 0.785, right, y + 0.77)
    return Terminals(outline, c=collector, b=base, e=emitter)


def resistor(d, name, x, y, segments=1, gap=1.2, flip=False):
    """Resistor as vertical PCell segments in series, joined by Metal1 at alternate ends.
    Terminal a is the free end of the first segment (its bottom, or its top when flipped),
    b the free end of the last one."""
    kind, size = SIZES[name]
    width, length = size["w"], size["l"]
    piece = snap(length / segments)
    cell = d.pcell(kind, w=microns(width), l=microns(piece))
    head = (0.13, 0.43) if kind == "rppd" else (0.07, 0.33)
    pitch = width + gap
    for k in range(segments):
        d.place(cell, x + k * pitch, y)
    for k in range(segments - 1):
        left, right = x + k * pitch + 0.02, x + (k + 1) * pitch + width - 0.02
        if (k + flip) % 2 == 0:
            d.box("Metal1", left, y + piece + head[0], right, y + piece + head[1])
        else:
            d.box("Metal1", left, y - head[1], right, y - head[0])
    last = x + (segments - 1) * pitch
    a = db.DBox(x + 0.02, y - head[1], x + width - 0.02, y - head[0])
    if flip:
        a = db.DBox(x + 0.02, y + piece + head[0], x + width - 0.02, y + piece + head[1])
    if (segments + flip) % 2:
        b = db.DBox(last + 0.02, y + piece + head[0], last + width - 0.02, y + piece + head[1])
    else:
        b = db.DBox(last + 0.02, y - head[1], last + width - 0.02, y - head[0])
    outline = db.DBox(x - 0.2, y - head[1] - 0.2, last + width + 0.2, y + piece + head[1] + 0.2)
    return Terminals(outline, a=a, b=b)


def resistor_across(d, name, x, y):
    """Short resistor turned to lie along x: terminal a on the left, b on the right."""
    kind, size = SIZES[name]
    width, length = size["w"], size["l"]
    cell = d.pcell(kind, w=microns(width), l=microns(length))
    head = (0.13, 0.43) if kind == "rppd" else (0.07, 0.33)
    d.place(cell, x, y, rotation=270)
    # turned by 270 degrees, PCell (u, v) lands at (x + v, y - u)
    a = db.DBox(x - head[1], y - width + 0.02, x - head[0], y - 0.02)
    b = db.DBox(x + length + head[0], y - width + 0.02, x + length + head[1], y - 0.02)
    return Terminals(db.DBox(x - head[1] - 0.2, y - width - 0.2, x + length + head[1] + 0.2, y + 0.2), a=a, b=b)


def mim(d, name, x, y):
    """MIM unit with its MIM layer's lower left corner at (x, y)."""
    size = SIZES[name][1]
    width, length = size["w"], size["l"]
    d.place(d.pcell("cmim", w=microns(width), l=microns(length)), x, y)
    top = db.DBox(x + 0.15, y + 0.15, x + width - 0.15, y + length - 0.15)
    bottom = db.DBox(x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6)
    return Terminals(bottom, top=top, bottom=bottom)


def tie(d, x, y, length):
    """Substrate tie strip along x, its Metal1 returned."""
    d.place(d.pcell("ptap1", w=microns(length), l=microns(TIE_WIDTH)), x, y)
    return db.DBox(x + 0.14, y + 0.09, x + length - 0.14, y + TIE_WIDTH - 0.09)


def well_tie(d, x, y, length):
    """N-well tie strip, 1 um wide for NBL.a, its Metal1 returned."""
    d.place(d.pcell("ntap1", w=microns(length), l="1.000u"), x, y)
    return db.DBox(x + 0.08, y + 0.03, x + length - 0.08, y + 0.97)


def mos_row(d, x, y, model, length, finger, gates, strips, tracks, bus, reach=1.0, draw_tracks=True):
    """Fingers of one PCell. gates holds the net of each finger and strips the net of each
    source/drain strip. Strips on the bus net join a Metal1 bus above the row, and a finger
    whose gate is on the bus net is a dummy contacted under that bus. Other gates join
    poly bars below the row. Each net in tracks gets a Metal2 track over the fingers
    (y range relative to the row), and a via on each of its strips."""
    count = len(gates)
    pitch = length + MOS_PITCH
    kind = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV"}.get(model, "nmos")
    cell = d.pcell(kind, model=model, w=microns(finger * count), ws=microns(finger), l=microns(length), ng=count)
    d.place(cell, x, y)
    right = x + count * pitch + 0.30
    top = y + finger
    nets = {bus: [d.box("Metal1", x, top + 0.5, right, top + 0.9)]}

    # strips
    for k, net in enumerate(strips):
        left = x + 0.07 + k * pitch
        if net == bus:
            d.box("Metal1", left, top - 0.2, left + 0.16, top + 0.9)
        if net in tracks:
            low, high = tracks[net]
            d.box("Metal1", left - 0.065, y + low, left + 0.225, y + high)
            d.cuts("Metal1", left - 0.065, y + low, left + 0.225, y + high)
    for net, (low, high) in tracks.items():
        if draw_tracks:
            nets.setdefault(net, []).append(d.box("Metal2", x - reach, y + low, right + reach, y + high))

    # gates
    groups = []
    for j, net in enumerate(gates):
        if groups and groups[-1][0] == net != bus and groups[-1][2] == j - 1:
            groups[-1][2] = j
        else:
            groups.append([net, j, j])
    for net, first, last in groups:
        left, end = x + 0.34 + first * pitch, x + 0.34 + last * pitch + length
        if net == bus:
            d.box("GatPoly", left, top + 0.1, end, top + 0.9)
            middle = snap((left + end) / 2 - 0.08)
            d.box("Cont", middle, top + 0.62, middle + 0.16, top + 0.78)
            continue
        for j in range(first, last + 1):
            gate = x + 0.34 + j * pitch
            d.box("GatPoly", gate, y - 0.5, gate + length, y - 0.1)
            middle = snap(gate + length / 2 - 0.08)
            d.box("Cont", middle, y - 0.78, middle + 0.16, y - 0.62)
        d.box("GatPoly", left, y - 0.9, end, y - 0.5)
        nets.setdefault(net, []).append(d.box("Metal1", left, y - 0.83, end, y - 0.57))
    return Terminals(db.DBox(x, y - 0.9, right, top + 0.9), **{net: boxes for net, boxes in nets.items()})


def mim_plate(d, name, left, bottom):
    """MIM unit placed by the lower left corner of its Metal5 bottom plate."""
    return mim(d, name, left + 0.6, bottom + 0.6)


def plate_size(name):
    return SIZES[name][1]["w"] + 1.2


def head_pad(d, box, metal="Metal2", rise=0.0):
    """Metal1 pad over a resistor head, grown so that vias fit, stacked up to metal."""
    pad = db.DBox(box.left, min(box.bottom, box.top - 0.36 - rise), box.right, box.top + rise)
    return d.stack("Metal1", metal, pad.left, pad.bottom, pad.right, pad.top)


# ------------------------------------------------------------------------------
# Floorplan (um): rows from the top edge down
# ------------------------------------------------------------------------------

EDGE_TOP = 282.0     # pins of the coils and of the RF ports
ROW_Q    = 268.0     # HBTs and their emitter resistors
TIE_Q    = 255.0     # substrate ties under the HBT row
TOP_A    = 252.0     # top of the coupling MIMs
TOP_B    = 190.0     # top of the collector decaps
TOP_C    = 128.0     # bias row

# Ground bus on TopMetal2 across the HBT row, which returns the emitter currents
# of the gain stages. It stays under 5 um wide to keep it out of TM2.bR.
GROUND_BUS = (TIE_Q - 2.0, TIE_Q + 2.8)

X_IN     = 7.0       # left edges of the columns
X_Q1     = 69.0
X_G2     = 139.0
X_G3     = 201.0
X_B      = 267.0


# ------------------------------------------------------------------------------
# Gain stage with its mirror reference, one column 62 um wide
# ------------------------------------------------------------------------------

def gain_stage(d, stage, reference, base_feed, emitter_feed, x0):
    pins = {}

    # coupling MIM, top plate on the previous secondary
    mim_plate(d, f"{stage}.XCC", x0, TOP_A - plate_size(f"{stage}.XCC"))
    d.box("TopMetal1", x0 + 1.5, TOP_A - 6.0, x0 + 7.5, EDGE_TOP)
    pins["n"] = (x0 + 1.5, x0 + 7.5)

    # HBT, base down to the coupling MIM, collector up to its pin
    q = npn(d, f"{stage}.XQ", x0 + 14.0, ROW_Q)
    base, collector = q["b"], q["c"]
    d.stack("Metal2", "Metal5", base.left, base.bottom, base.right, base.top)
    d.box("Metal5", base.left, TOP_A - 1.0, base.right, base.top)
    d.stack("Metal2", "TopMetal1", collector.left, collector.bottom, collector.right, collector.bottom + 1.74)
    d.box("TopMetal1", collector.left, collector.bottom, collector.right, EDGE_TOP)
    pins["c"] = (collector.left, collector.right)

    # emitter degeneration and the row's substrate tie
    length = SIZES[f"{stage}.XRE"][1]["l"]
    degeneration = resistor(d, f"{stage}.XRE", x0 + 35.0, ROW_Q - length - 0.25)
    d.box("Metal2", q["e"].left, q["e"].bottom, x0 + 37.0, q["e"].top)
    head_pad(d, degeneration["b"])
    ground = tie(d, x0 + 9.0, TIE_Q, 49.0)
    foot = degeneration["a"]
    d.box("Metal1", foot.left, ground.bottom, foot.right, foot.top)
    d.stack("Metal1", "TopMetal2", foot.left - 0.3, ground.bottom, foot.right + 0.3, foot.top)

    # mirror reference beside the HBT
    r = npn(d, reference, x0 + 42.0, ROW_Q)
    length = SIZES[emitter_feed][1]["l"]
    feed_x = r.outline.right + 1.15
    feed = resistor(d, emitter_feed, feed_x, ROW_Q - length - 0.28)
    d.box("Metal2", r["e"].left, r["e"].bottom, feed_x + 1.0, r["e"].top)
    head_pad(d, feed["b"])
    foot = feed["a"]
    d.box("Metal1", foot.left, ground.bottom, foot.right, foot.top)

    # reference's base resistor, folded to end at the top
    piece = SIZES[base_feed][1]["l"] / 4
    bank = resistor(d, base_feed, x0 + 41.0, TOP_A - 2.4 - piece - 0.43, segments=4, flip=True)
    start = head_pad(d, bank["a"])
    d.box("Metal2", start.left, start.bottom, start.left + 1.3, r["b"].top)

    # stage's base feed, top on the coupling MIM's bottom plate
    length = SIZES[f"{stage}.XRB"][1]["l"]
    feed = resistor(d, f"{stage}.XRB", x0 + 38.6, TOP_A - 2.4 - length - 0.43)
    top = head_pad(d, feed["b"], "Metal5")
    d.box("Metal5", x0 + 37.0, top.bottom, top.right, top.top)

    # reference net vr, collected on Metal3 at x0 + 50
    rail = (x0 + 50.0, x0 + 51.0)
    end = head_pad(d, bank["b"], "Metal3")
    d.box("Metal3", end.left, end.bottom, rail[1], end.top)
    d.stack("Metal2", "Metal3", r["c"].left, r["c"].bottom, r["c"].right, r["c"].top)
    d.box("Metal3", r["c"].left, r["c"].bottom, rail[1], r["c"].top)
    bottom = head_pad(d, feed["a"], "Metal3")
    d.box("Metal3", bottom.left, bottom.bottom, rail[1], bottom.top)
    vr = d.box("Metal3", rail[0], TOP_C - 10.0, rail[1], r["c"].top)

    # load resistor from the tap pin down to the decap node d
    length = SIZES[f"{stage}.XR3"][1]["l"]
    load = resistor(d, f"{stage}.XR3", x0 + 53.5, EDGE_TOP - 4.0 - length - 0.33)
    head = load["b"]
    d.box("Metal1", head.left, head.bottom, head.right, head.bottom + 1.8)
    d.stack("Metal1", "TopMetal1", head.left, head.bottom, head.right, head.bottom + 1.8)
    d.box("TopMetal1", x0 + 52.5, head.bottom, x0 + 56.5, EDGE_TOP)
    pins["x"] = (x0 + 52.5, x0 + 56.5)
    foot = head_pad(d, load["a"], "Metal4")
    d.box("Metal4", foot.left, foot.bottom, x0 + 60.4, foot.top)
    node = d.box("Metal4", x0 + 59.2, TOP_C - 10.0, x0 + 60.4, foot.top)

    # collector decap
    decap = mim_plate(d, f"{stage}.XCD", x0, TOP_B - plate_size(f"{stage}.XCD"))
    joint = d.stack("Metal4", "TopMetal1", x0 + 59.0, TOP_B - 12.0, x0 + 60.7, TOP_B - 10.0)
    d.box("TopMetal1", decap["top"].right - 1.0, joint.bottom, joint.right, joint.top)

    # ground from the tie and the ground bus down to the decap's bottom plate
    d.box("Metal5", x0 + 54.0, TOP_B - 2.0, x0 + 58.2, TOP_B + 3.4)
    d.stack("Metal3", "Metal5", x0 + 56.4, TOP_B + 0.2, x0 + 57.6, TOP_B + 1.6)
    d.stack("Metal1", "Metal3", x0 + 56.4, ground.bottom, x0 + 57.6, ground.top)
    d.box("Metal3", x0 + 56.4, TOP_B + 0.2, x0 + 57.6, ground.top)
    d.stack("Metal5", "TopMetal2", x0 + 55.0, TOP_B + 1.0, x0 + 58.0, TOP_B + 3.3)
    d.box("TopMetal2", x0 + 55.0, TOP_B + 1.0, x0 + 58.0, GROUND_BUS[1])

    return Terminals(db.DBox(x0, TOP_C, x0 + 62.0, EDGE_TOP), pins=pins, vr=vr, d=node)


# ------------------------------------------------------------------------------
# Input stage, two columns: coupling MIMs, then Q1 over its base decaps
# ------------------------------------------------------------------------------

def input_stage(d, x_in, x_q):
    pins = {}
    rfin_y = TOP_A - 29.0

    # coupling MIMs, bottom plates on in, top plates on rfin
    upper = mim_plate(d, "XIN.XCIN1", x_in, TOP_A - plate_size("XIN.XCIN1"))
    lower = mim_plate(d, "XIN.XCIN2", x_in, TOP_B - plate_size("XIN.XCIN2"))
    d.box("Metal5", x_in, lower["bottom"].top - 1.0, x_in + 58.2, upper["bottom"].bottom + 1.0)
    d.box("TopMetal1", upper["top"].left, lower["top"].top - 1.0, upper["top"].left + 6.0, upper["top"].bottom + 1.0)
    d.box("TopMetal1", 0.0, rfin_y - 2.0, upper["top"].left + 2.0, rfin_y + 2.0)
    pins["rfin"] = db.DBox(0.0, rfin_y - 2.0, 3.0, rfin_y + 2.0)

    # pad bleed to ground
    length = SIZES["XIN.XRBL"][1]["l"]
    bleed = resistor(d, "XIN.XRBL", 1.5, rfin_y - 1.0 - length - 0.43)
    head = bleed["b"]
    d.stack("Metal1", "TopMetal1", 0.6, head.top - 1.8, 2.4, head.top)
    foot = head_pad(d, bleed["a"], "Metal3")
    ground = d.box("Metal3", 1.0, TOP_C - 10.0, 2.2, foot.top)

    # in, from the bottom plates up to its pin and across to Q1's emitter
    d.box("Metal5", x_in + 44.0, TOP_A - 1.0, x_in + 58.2, ROW_Q + 3.0)
    d.stack("Metal5", "TopMetal1", x_in + 45.0, ROW_Q - 1.0, x_in + 51.0, ROW_Q + 2.5)
    d.box("TopMetal1", x_in + 45.0, ROW_Q - 1.0, x_in + 51.0, EDGE_TOP)
    pins["in"] = (x_in + 45.0, x_in + 51.0)

    # Q1 over its base decaps
    xq = x_q + 40.0
    q = npn(d, "XIN.XQ1", xq, ROW_Q)
    base, collector, emitter = q["b"], q["c"], q["e"]
    d.box("Metal2", xq - 3.0, emitter.bottom, emitter.left, emitter.top)
    d.stack("Metal2", "Metal5", xq - 3.0, emitter.bottom, xq - 1.7, emitter.top)
    d.box("Metal5", x_in + 50.0, emitter.bottom, xq - 1.7, emitter.top)
    d.stack("Metal2", "TopMetal1", collector.left, collector.bottom, collector.right, collector.bottom + 1.74)
    d.box("TopMetal1", collector.left, collector.bottom, collector.right, EDGE_TOP)
    pins["c1"] = (collector.left, collector.right)
    d.stack("Metal2", "TopMetal1", base.left, base.top - 1.74, base.right, base.top)
    d.box("TopMetal1", base.left, TOP_A - 2.0, base.right, base.top)
    first = mim_plate(d, "XIN.XCB1", x_q, TOP_A - plate_size("XIN.XCB1"))
    second = mim_plate(d, "XIN.XCB2", x_q, TOP_B - plate_size("XIN.XCB2"))
    d.box("Metal5", x_q, second["bottom"].top - 1.0, x_q + 58.2, first["bottom"].bottom + 1.0)
    d.box("TopMetal1", x_q + 10.0, second["top"].top - 1.0, x_q + 48.0, first["top"].bottom + 1.0)

    # QR1 and its emitter resistor, tie row below
    tied = tie(d, x_q + 10.0, TIE_Q, 48.0)
    d.stack("Metal1", "Metal5", x_q + 11.0, TOP_A - 0.2, x_q + 13.0, tied.top)
    d.stack("Metal5", "TopMetal2", x_q + 10.5, GROUND_BUS[0], x_q + 13.0, tied.top)
    r = npn(d, "XBIAS.XQR1", x_q + 24.0, ROW_Q)
    length = SIZES["XBIAS.XRE1"][1]["l"]
    feed = resistor(d, "XBIAS.XRE1", x_q + 28.5, ROW_Q - length - 0.28)
    d.box("Metal2", r["e"].left, r["e"].bottom, x_q + 29.5, r["e"].top)
    head_pad(d, feed["b"])
    foot = feed["a"]
    d.box("Metal1", foot.left, tied.bottom, foot.right, foot.top)

    # Q1's base feed from vr1
    length = SIZES["XIN.XRB1"][1]["l"]
    feed = resistor(d, "XIN.XRB1", x_q + 32.0, ROW_Q - 2.2 - length - 0.43)
    top = head_pad(d, feed["b"], rise=0.2)
    d.box("Metal2", top.left, base.top - 1.74, base.left + 1.0, base.top - 1.1)
    d.box("Metal2", top.left, top.bottom, top.right, base.top - 1.1)
    feed_foot = head_pad(d, feed["a"], "Metal3")

    # reference's base resistor in the channel, folded to end at the top
    channel = x_q + 58.2
    bank = resistor(d, "XBIAS.XRN1", channel + 5.8, TOP_A - 2.4 - SIZES["XBIAS.XRN1"][1]["l"] / 2 - 0.43,
                    segments=2, flip=True)
    start = head_pad(d, bank["a"], "Metal3")
    d.box("Metal3", r["b"].left, TIE_Q - 3.0, start.right, TIE_Q - 2.4)
    d.box("Metal3", start.left, start.bottom, start.right, TIE_Q - 2.4)
    d.stack("Metal2", "Metal3", r["b"].left, r["b"].bottom, r["b"].right, r["b"].top)
    d.box("Metal3", r["b"].left, TIE_Q - 3.0, r["b"].left + 1.0, r["b"].top)

    # vr1 collected on Metal4 at the channel's right side
    rail = (channel + 9.6, channel + 10.6)
    end = head_pad(d, bank["b"], "Metal4")
    d.box("Metal4", end.left, end.bottom, rail[1], end.top)
    d.stack("Metal2", "Metal4", r["c"].left, r["c"].bottom, r["c"].right, r["c"].top)
    d.box("Metal4", x_q + 18.6, r["c"].bottom, r["c"].right, r["c"].top)
    d.box("Metal4", x_q + 18.6, TIE_Q - 5.0, x_q + 19.6, r["c"].top)
    d.box("Metal4", x_q + 18.6, TIE_Q - 5.0, rail[1], TIE_Q - 4.4)
    d.stack("Metal3", "Metal4", feed_foot.left, feed_foot.bottom, feed_foot.right, feed_foot.top)
    d.box("Metal4", feed_foot.left, TIE_Q - 5.0, feed_foot.right, feed_foot.top)
    vr = d.box("Metal4", rail[0], TOP_C - 10.0, rail[1], TIE_Q - 4.4)

    # load resistor in the channel, tap pin on top, decap node d1 below
    length = SIZES["XIN.XR3A"][1]["l"]
    load = resistor(d, "XIN.XR3A", channel + 3.3, ROW_Q + 4.0 - length - 0.33)
    head = load["b"]
    d.stack("Metal1", "TopMetal1", head.left - 0.4, head.bottom, head.right + 0.4, head.bottom + 1.8)
    d.box("TopMetal1", channel + 1.8, head.bottom, channel + 5.8, EDGE_TOP)
    pins["x1"] = (channel + 1.8, channel + 5.8)
    foot = head_pad(d, load["a"], "Metal4")
    d.box("Metal4", channel + 0.3, foot.bottom, foot.right, foot.top)
    node = d.box("Metal4", channel + 0.3, TOP_C - 10.0, channel + 1.5, foot.top)

    return Terminals(db.DBox(0.0, TOP_C, channel + 11.0, EDGE_TOP), pins=pins, vr=vr, d=node, vss=ground)


# ------------------------------------------------------------------------------
# Sub-band switch in the corner above the input MIMs
# ------------------------------------------------------------------------------

def subband(d, x0, y0, inlet, ground):
    """Resistors and the switch stand on one tie row at y0, with C_SB above the
    switch's right end and its top plate reaching across to the in strip."""
    y = y0 + 2.4

    # substrate tie, returned to the bleed resistor's ground line
    tied = tie(d, x0 + 3.0, y0, 37.0)
    d.stack("Metal1", "Metal4", x0 + 3.0, y0, x0 + 4.2, y0 + TIE_WIDTH)
    d.box("Metal4", x0 + 3.0, ground.top - 1.2, x0 + 4.2, y0 + TIE_WIDTH)
    d.box("Metal3", ground.left, ground.top - 1.2, x0 + 4.2, ground.top)
    d.stack("Metal3", "Metal4", x0 + 3.0, ground.top - 1.2, x0 + 4.2, ground.top)

    # pin pull-down and gate feed, both ends at the bottom
    pull = resistor(d, "XSB.XRPD", x0 + 3.0, y, segments=8)
    foot = pull["b"]
    d.box("Metal1", foot.left, tied.bottom, foot.right, foot.top)
    feed = resistor(d, "XSB.XRG", x0 + 17.0, y, segments=2)

    # sb from the left edge to both resistors
    start, end = head_pad(d, pull["a"]), head_pad(d, feed["a"])
    d.box("Metal2", x0, start.bottom, end.right, start.top)
    pin = d.stack("Metal2", "TopMetal1", x0, start.bottom - 0.5, x0 + 1.8, start.bottom + 1.3)

    # switch, drains on a Metal2 track and sources on the bus down to the tie
    size = SIZES["XSB.XMSW"][1]
    fingers = size["ng"]
    switch = mos_row(d, x0 + 23.0, y + 1.0, "sg13_hv_nmos", size["l"], size["w"] / fingers, ["g"] * fingers,
                     ["vss", "sw"] * (fingers // 2) + ["vss"], {"sw": (1.0, 6.0)}, "vss")
    bus = switch["vss"][0]
    d.box("Metal1", bus.right - 0.2, bus.bottom, bus.right + 1.0, bus.top)
    d.box("Metal1", bus.right + 0.4, tied.bottom, bus.right + 1.0, bus.top)
    outline = switch.outline
    d.box("ThickGateOx", outline.left - 0.6, outline.bottom - 0.4, outline.right + 0.6, outline.top + 0.6)

    # gate bar from the feed
    gate = switch["g"][0]
    d.box("Metal1", gate.left, gate.bottom - 0.4, gate.left + 1.2, gate.top)
    d.cuts("Metal1", gate.left, gate.bottom - 0.4, gate.left + 1.2, gate.top)
    tail = head_pad(d, feed["b"])
    d.box("Metal2", tail.left, tail.bottom, gate.left + 1.2, tail.top)
    d.box("Metal2", gate.left, tail.bottom, gate.left + 1.2, gate.top)

    # switch node: drain track out to its pull-down and up to C_SB's bottom plate
    hold = resistor(d, "XSB.XRSW", x0 + 33.4, y, segments=2)
    foot = hold["a"]
    d.box("Metal1", foot.left, tied.bottom, foot.right, foot.top)
    track = switch["sw"][0]
    head = head_pad(d, hold["b"])
    d.box("Metal2", track.right - 1.0, track.bottom, x0 + 39.0, track.top)
    d.box("Metal2", head.left, head.bottom, head.right, track.top)
    cap = mim_plate(d, "XSB.XCSB", x0 + 36.2, EDGE_TOP - 0.4 - plate_size("XSB.XCSB"))
    d.stack("Metal2", "Metal5", x0 + 37.0, track.bottom, x0 + 39.0, track.top)
    d.box("Metal5", x0 + 37.0, track.bottom, x0 + 39.0, cap["bottom"].bottom + 0.6)

    # top plate across to the in strip on TopMetal1
    d.box("TopMetal1", cap["top"].right - 1.0, cap["top"].bottom + 1.0, inlet[0] + 1.0, cap["top"].top - 1.0)

    return Terminals(db.DBox(x0, y0, cap["bottom"].right, cap["bottom"].top), sb=pin)


# ------------------------------------------------------------------------------
# PMOS splitter in common centroid, LP switches beside it
# ------------------------------------------------------------------------------

SPLIT_FINGER = 5.0       # um; every device is a whole number of finger pairs
SPLIT_ROWS   = 4
SPLIT_PITCH  = 9.6

DRAINS = {
    "XBIAS.XMD":  "iref",
    "XBIAS.XM1":  "vr1",
    "XBIAS.XM2A": "vr2",
    "XBIAS.XM2B": "s2",
    "XBIAS.XM3A": "vr3",
    "XBIAS.XM3B": "s3",
    "XBIAS.XM4":  "rn",
}

SWITCHES = [("XBIAS.XS3", "s3", "vr3"), ("XBIAS.XS2", "s2", "vr2")]


def centroid_rows():
    """Finger pairs of every splitter device over the rows. The lower half is dealt
    out evenly, and the upper half is its point reflection, so that each device's
    centroid lies on the array's centre."""
    pairs = {name: round(SIZES[name][1]["w"] / SPLIT_FINGER / 2) for name in DRAINS}
    for name, count in pairs.items():
        if count % 2:
            raise ValueError(f"{name}: an odd number of finger pairs has no common centroid")
    half = {name: count // 2 for name, count in pairs.items()}
    slots = sum(half.values())
    if slots % (SPLIT_ROWS // 2):
        raise ValueError("the splitter's pairs do not fill whole rows")
    dealt, order = dict.fromkeys(half, 0), []
    for slot in range(slots):
        name = max(half, key=lambda n: ((slot + 1) * half[n] / slots - dealt[n], half[n]))
        dealt[name] += 1
        order.append(name)
    width = slots // (SPLIT_ROWS // 2)
    lower = [order[k * width:(k + 1) * width] for k in range(SPLIT_ROWS // 2)]
    upper = [list(reversed(row)) for row in reversed(lower)]
    return lower + upper


def splitter(d, x0, y0):
    rows = centroid_rows()
    width = len(rows[0])
    length = SIZES["XBIAS.XMD"][1]["l"]
    if any(SIZES[name][1]["l"] != length for name in DRAINS):
        raise ValueError("the splitter's devices differ in length")
    switch = SIZES["XBIAS.XS2"][1]
    fingers = round(switch["w"] / SPLIT_FINGER / SPLIT_ROWS)
    tracks = {net: (0.33 + 0.62 * k, 0.63 + 0.62 * k) for k, net in enumerate(sorted(set(DRAINS.values())))}
    left_rails = ["lp", "vr3", "s3", "vr2", "s2", "vr1"]
    right_rails = ["iref", "rn"]
    rails = {net: x0 + 1.2 * k for k, net in enumerate(left_rails)}
    switch_x = [x0 + 1.2 * len(left_rails) + 1.0, 0.0]
    switch_width = fingers * (switch["l"] + MOS_PITCH) + 0.30
    switch_x[1] = switch_x[0] + switch_width + 1.5
    array_x = switch_x[1] + switch_width + 1.5
    array_right = array_x + (2 * width + 2) * (length + MOS_PITCH) + 0.30
    rails.update({net: array_right + 1.5 + 1.2 * k for k, net in enumerate(right_rails)})
    east = array_right + 1.5 + 1.2 * len(right_rails) + 0.5
    top = y0 + (SPLIT_ROWS - 1) * SPLIT_PITCH + SPLIT_FINGER

    for r, row in enumerate(rows):
        y = y0 + r * SPLIT_PITCH

        # switches, a quarter of their fingers in each row
        for (name, source, drain), x in zip(SWITCHES, switch_x):
            part = mos_row(d, x, y, "sg13_hv_pmos", SIZES[name][1]["l"], SPLIT_FINGER, ["lp"] * fingers,
                           [source, drain] * (fingers // 2) + [source], tracks, "vcc", draw_tracks=False)
            bar = part["lp"][0]
            d.box("Metal1", bar.left, y - 1.6, bar.right, bar.top)
            d.cuts("Metal1", bar.left, y - 1.6, bar.right, y - 1.2)
        d.box("Metal2", rails["lp"], y - 1.6, switch_x[1] + switch_width, y - 1.2)

        # mirror array, a dummy at each end
        strips = ["vcc", "vcc"]
        for name in row:
            strips += [DRAINS[name], "vcc"]
        strips.append("vcc")
        array = mos_row(d, array_x, y, "sg13_hv_pmos", length, SPLIT_FINGER, ["vcc"] + ["iref"] * 2 * width + ["vcc"],
                        strips, tracks, "vcc", draw_tracks=False)
        bar = array["iref"][0]
        d.box("Metal1", bar.left, y - 0.9, bar.right, bar.top)
        d.box("Metal2", bar.left, y - 0.9, rails["iref"] + 0.6, y - 0.57)
        d.cuts("Metal1", bar.left, y - 0.9, bar.right, y - 0.57)

        # drain tracks across the row, a via at each net's own rail
        for net, (low, high) in tracks.items():
            d.box("Metal2", rails["lp"], y + low, rails["rn"] + 0.6, y + high)
            d.cuts("Metal2", rails[net], y + low, rails[net] + 0.6, y + high)
        d.cuts("Metal2", rails["lp"], y - 1.6, rails["lp"] + 0.6, y - 1.2)
        d.cuts("Metal2", rails["iref"], y - 0.9, rails["iref"] + 0.6, y - 0.57)

        # source bus and well tie above the row
        d.box("Metal1", switch_x[0], y + SPLIT_FINGER + 0.5, east + 1.0, y + SPLIT_FINGER + 0.9)
        well = well_tie(d, switch_x[0], y + SPLIT_FINGER + 1.4, array_right - switch_x[0])
        for x in range(int(switch_x[0]) + 2, int(array_right), 10):
            d.box("Metal1", x, y + SPLIT_FINGER + 0.5, x + 0.5, well.bottom + 0.3)

    # rails, well and thick oxide over the block
    bottom = y0 - 1.8
    for net, x in rails.items():
        d.box("Metal3", x, bottom, x + 0.6, top + 0.5)
    vcc = d.box("Metal1", east, bottom, east + 1.0, top + 0.9)
    d.box("NWell", switch_x[0] - 1.2, y0 - 1.8, array_right + 1.2, top + 3.3)
    d.box("ThickGateOx", switch_x[0] - 1.2, y0 - 1.8, array_right + 1.2, top + 3.3)
    boxes = {net: db.DBox(x, bottom, x + 0.6, top + 0.5) for net, x in rails.items()}
    return Terminals(db.DBox(x0, bottom, east + 1.0, top + 3.3), vcc=vcc, **boxes)


# ------------------------------------------------------------------------------
# Output buffer with its sink, and the bias decaps beside it
# ------------------------------------------------------------------------------

def buffer_stage(d, x0, vcc_strap):
    pins = {}
    rails = {"iref": x0 + 102.6, "rn": x0 + 103.8, "vn": x0 + 105.0}

    # coupling MIM, top plate on n3
    coupling = mim_plate(d, "XBUF.XCC", x0, TOP_A - plate_size("XBUF.XCC"))
    d.box("TopMetal1", x0 + 1.5, TOP_A - 6.0, x0 + 7.5, EDGE_TOP)
    pins["n3"] = (x0 + 1.5, x0 + 7.5)

    # follower, its base stopper down to the coupling MIM's bottom plate
    q = npn(d, "XBUF.XQ4", x0 + 14.0, ROW_Q)
    base, collector, emitter = q["b"], q["c"], q["e"]
    stopper = resistor(d, "XBUF.XRS", x0 + 20.0, ROW_Q - 5.7)
    top = head_pad(d, stopper["b"])
    d.box("Metal2", top.left, top.bottom, top.right, base.top)
    foot = head_pad(d, stopper["a"], "Metal5")
    d.box("Metal5", foot.left, TOP_A - 1.0, foot.right, foot.top)

    # collector to the supply strap on TopMetal2
    d.stack("Metal2", "TopMetal1", collector.left, collector.bottom, collector.right, collector.bottom + 1.74)
    d.box("TopMetal1", collector.left, collector.bottom, collector.right, ROW_Q + 6.5)
    d.stack("TopMetal1", "TopMetal2", collector.left, ROW_Q + 3.5, collector.right, ROW_Q + 6.5)
    d.box("TopMetal2", vcc_strap[0], ROW_Q + 3.5, collector.right, ROW_Q + 6.5)

    # ground tie under the follower and its line down to the feed decap
    tied = tie(d, x0 + 9.0, TIE_Q, 27.0)
    ground = (x0 + 37.4, x0 + 38.2)
    d.box("Metal1", tied.right - 1.0, tied.bottom, ground[1], tied.top)
    d.stack("Metal1", "Metal3", ground[0], tied.bottom, ground[1], tied.top)

    # sink beside the follower, drains on the emitter node e4
    size = SIZES["XBUF.XMS"][1]
    fingers = size["ng"]
    sink = mos_row(d, x0 + 46.0, ROW_Q - 5.0, "sg13_lv_nmos", size["l"], size["w"] / fingers, ["vn"] * fingers,
                   ["vss", "e4"] * (fingers // 2) + ["vss"], {"e4": (0.4, 6.5), "vss": (7.1, 9.6)}, "vss")
    d.box("Metal2", emitter.right, emitter.bottom, x0 + 46.0, emitter.top)
    d.stack("Metal2", "TopMetal1", x0 + 39.0, ROW_Q - 4.0, x0 + 44.0, emitter.top)
    d.box("TopMetal1", x0 + 39.0, TOP_A - 3.0, x0 + 44.0, emitter.top)
    lid = tie(d, x0 + 46.0, ROW_Q + 6.4, 35.0)
    for x in (x0 + 47.0, x0 + 64.0, x0 + 80.0):
        d.box("Metal1", x, ROW_Q + 5.5, x + 0.6, lid.top)
    d.stack("Metal1", "Metal3", x0 + 46.2, lid.bottom, x0 + 47.4, lid.top)
    d.box("Metal3", ground[0], lid.bottom, x0 + 47.4, lid.top)
    d.box("Metal3", ground[0], TOP_B + 0.2, ground[1], lid.top)
    track = sink["vss"][-1]
    d.stack("Metal2", "TopMetal2", x0 + 70.0, track.bottom, x0 + 80.0, track.top)
    d.box("TopMetal2", x0 + 70.0, track.bottom, x0 + 102.2, track.top)
    d.box("TopMetal2", x0 + 99.6, TOP_B - 24.0, x0 + 102.2, track.top)
    bar = sink["vn"][0]
    d.box("Metal1", bar.right - 1.2, ROW_Q - 6.2, bar.right, bar.top)
    d.cuts("Metal1", bar.right - 1.2, ROW_Q - 6.2, bar.right, ROW_Q - 5.6)
    d.box("Metal2", bar.right - 1.2, ROW_Q - 6.2, rails["vn"] + 0.6, ROW_Q - 5.6)
    d.cuts("Metal2", rails["vn"], ROW_Q - 6.2, rails["vn"] + 0.6, ROW_Q - 5.6)

    # output MIM, bottom plate out to the right edge
    output = mim_plate(d, "XBUF.XCO", x0 + 40.0, TOP_A - plate_size("XBUF.XCO"))
    out_y = TOP_A - 30.0
    d.box("Metal5", output["bottom"].right - 1.0, out_y - 2.0, x0 + 102.5, out_y + 2.0)
    d.stack("Metal5", "TopMetal1", x0 + 100.0, out_y - 2.0, x0 + 102.5, out_y + 2.0)
    d.box("TopMetal1", x0 + 100.0, out_y - 2.0, x0 + 107.0, out_y + 2.0)
    pins["out"] = db.DBox(x0 + 104.0, out_y - 2.0, x0 + 107.0, out_y + 2.0)

    # base feed, XRF from the supply and XRB into the coupling MIM's bottom plate
    y = coupling["bottom"].bottom - 1.5 - 0.43 - SIZES["XBUF.XRB"][1]["l"]
    supply = resistor(d, "XBUF.XRF", x0 + 4.0, y)
    into = resistor(d, "XBUF.XRB", x0 + 30.0, y)
    top = head_pad(d, into["b"], "Metal5")
    d.box("Metal5", top.left, top.bottom, top.right, coupling["bottom"].bottom + 0.5)
    top = head_pad(d, supply["b"])
    d.stack("Metal1", "TopMetal2", vcc_strap[0] + 0.3, top.top - 2.2, vcc_strap[1] - 0.3, top.top)
    d.box("Metal2", vcc_strap[0] + 0.3, top.bottom, top.right, top.top)
    left, right = head_pad(d, supply["a"]), head_pad(d, into["a"])
    d.box("Metal2", left.left, left.bottom, right.right, left.top)

    # feed decap, top plate reached from above
    decap = mim_plate(d, "XBUF.XCF", x0 + 24.0, TOP_B - plate_size("XBUF.XCF"))
    d.box("Metal2", x0 + 26.0, TOP_B + 0.7, x0 + 29.0, left.top)
    d.stack("Metal2", "TopMetal1", x0 + 26.0, TOP_B + 0.7, x0 + 29.0, TOP_B + 2.4)
    d.box("TopMetal1", x0 + 26.0, decap["top"].top - 1.0, x0 + 29.0, TOP_B + 2.4)
    d.box("Metal5", x0 + 35.0, TOP_B - 2.0, x0 + 39.0, TOP_B + 1.6)
    d.stack("Metal3", "Metal5", ground[0], TOP_B + 0.2, ground[1], TOP_B + 1.6)

    # supply decap of the reference current, vcc on top
    bypass = mim_plate(d, "XBIAS.XCP", x0, TOP_B - plate_size("XBIAS.XCP"))
    d.stack("TopMetal1", "TopMetal2", vcc_strap[0] + 0.2, TOP_B - 7.0, vcc_strap[1] - 0.2, TOP_B - 3.0)
    d.box("TopMetal1", vcc_strap[0] + 0.2, TOP_B - 7.0, bypass["top"].left + 1.0, TOP_B - 3.0)
    bottom = bypass["bottom"]
    d.box("Metal5", x0 + 2.0, bottom.bottom - 3.0, x0 + 6.0, bottom.bottom + 0.5)
    d.stack("Metal3", "Metal5", x0 + 2.0, bottom.bottom - 3.0, x0 + 6.0, bottom.bottom - 1.6)
    d.box("Metal3", x0 + 2.0, bottom.bottom - 3.0, rails["iref"] + 0.6, bottom.bottom - 2.4)

    # vn decap, merged ground plate with the feed decap
    hold = mim_plate(d, "XBIAS.XCN", x0 + 64.0, TOP_B - plate_size("XBIAS.XCN"))
    d.box("Metal5", x0 + 61.0, hold["bottom"].bottom + 8.0, x0 + 65.0, hold["bottom"].bottom + 18.0)
    d.box("Metal5", hold["bottom"].right - 1.0, TOP_B - 24.0, x0 + 106.6, TOP_B - 20.0)
    d.stack("Metal5", "TopMetal2", x0 + 102.8, TOP_B - 24.0, x0 + 106.6, TOP_B - 20.0)
    d.box("TopMetal2", x0 + 99.6, TOP_B - 24.0, x0 + 106.6, TOP_B - 20.0)

    # sink reference and vn filter below the decaps
    strip = TOP_C + 3.0
    floor = tie(d, x0 + 24.0, strip, 76.0)
    d.box("Metal5", x0 + 30.0, TOP_C - 1.0, x0 + 33.0, floor.top)
    d.stack("Metal1", "Metal5", x0 + 30.0, floor.bottom, x0 + 33.0, floor.top)
    d.box("Metal5", x0 + 30.0, floor.bottom, x0 + 33.0, decap["bottom"].bottom + 1.0)
    lowpass = resistor_across(d, "XBIAS.XRN", x0 + 57.0, strip + 4.0)
    size = SIZES["XBIAS.XMN"][1]
    reference = mos_row(d, x0 + 99.0, strip + 7.0, "sg13_lv_nmos", size["l"], size["w"], ["rn"], ["vss", "rn"],
                        {"rn": (2.0, 3.0)}, "vss", reach=0.5)
    size = SIZES["XBUF.XMF"][1]
    feeder = mos_row(d, x0 + 44.0, strip + 7.0, "sg13_lv_nmos", size["l"], size["w"], ["vn"], ["vss", "f4"],
                     {"f4": (2.0, 3.0)}, "vss", reach=0.5)
    for row in (reference, feeder):
        bus = row["vss"][0]
        d.box("Metal1", bus.left - 0.8, bus.bottom, bus.left, bus.top)
        d.box("Metal1", bus.left - 0.8, floor.top - 0.2, bus.left - 0.3, bus.top)

    # f4 from the feed device up to the decap's top plate
    track = feeder["f4"][0]
    joint = db.DBox(track.right - 0.3, decap["bottom"].bottom - 2.4, track.right + 2.5, decap["bottom"].bottom - 0.7)
    d.stack("Metal2", "TopMetal1", joint.left, joint.bottom, joint.right, joint.top)
    d.box("Metal2", track.left, track.bottom, joint.right, joint.top)
    d.box("TopMetal1", joint.left, joint.bottom, joint.right, decap["top"].bottom + 1.0)

    # rn: reference drain, gate and the filter's right end on the rn rail
    track = reference["rn"][0]
    gate = reference["rn"][1]
    d.box("Metal1", gate.left, gate.bottom - 0.4, gate.right, gate.top)
    d.cuts("Metal1", gate.left - 0.1, gate.bottom - 0.4, gate.right + 0.1, gate.top)
    d.box("Metal2", gate.left - 0.1, gate.bottom - 0.4, rails["rn"] + 0.6, gate.top)
    d.box("Metal2", track.left, track.bottom, rails["rn"] + 0.6, track.top)
    end = head_pad(d, lowpass["b"])
    d.box("Metal2", end.left, end.bottom, rails["rn"] + 0.6, end.top)
    for box in (track, end):
        d.cuts("Metal2", rails["rn"], box.bottom, rails["rn"] + 0.6, box.top)
    d.cuts("Metal2", rails["rn"], gate.bottom - 0.4, rails["rn"] + 0.6, gate.top)

    # vn: filter's left end, feed device's gate, the decap's top plate and the rail
    end = head_pad(d, lowpass["a"], "Metal3")
    gate = feeder["vn"][0]
    d.box("Metal1", gate.left, gate.bottom - 0.4, gate.right, gate.top)
    d.stack("Metal1", "Metal3", gate.left - 0.1, gate.bottom - 0.4, gate.right + 0.1, gate.top)
    d.box("Metal3", gate.left - 0.1, end.bottom, end.right, gate.top)
    joint = db.DBox(x0 + 66.0, hold["bottom"].bottom - 2.4, x0 + 69.0, hold["bottom"].bottom - 0.7)
    d.box("Metal3", end.left, end.bottom, end.right, joint.bottom - 1.3)
    d.box("Metal3", end.left, joint.bottom - 1.9, joint.right, joint.bottom - 1.3)
    d.box("Metal3", joint.left, joint.bottom - 1.9, joint.right, joint.top)
    d.stack("Metal2", "TopMetal1", joint.left, joint.bottom, joint.right, joint.top)
    d.box("TopMetal1", joint.left, joint.bottom, joint.right, hold["top"].bottom + 1.0)
    d.box("Metal2", joint.left, joint.bottom, rails["vn"] + 0.6, joint.bottom + 0.6)
    d.cuts("Metal2", rails["vn"], joint.bottom, rails["vn"] + 0.6, joint.bottom + 0.6)

    # rails on the right edge
    boxes = {net: d.box("Metal3", x, TOP_C - 10.0, x + 0.6, ROW_Q - 5.6 if net == "vn" else TOP_B - 20.0)
             for net, x in rails.items()}
    return Terminals(db.DBox(x0, TOP_C, x0 + 107.0, EDGE_TOP), pins=pins, **boxes)


# ------------------------------------------------------------------------------
# LP bridge of a gain stage's load
# ------------------------------------------------------------------------------

def bridge(d, stage, x, y):
    """XMB in two rows of fingers, each with its drain on a Metal2 track over the lower
    half of the fingers and its source on one over the upper half, and the low-power
    resistor XRLP beside the lower row."""
    size = SIZES[f"{stage}.XMB"][1]
    fingers = size["ng"] // 2
    finger = size["w"] / size["ng"]
    pitch = finger + 4.2
    rows = []
    for k in range(2):
        bottom = y + k * pitch
        row = mos_row(d, x, bottom, "sg13_hv_pmos", size["l"], finger, ["lp"] * fingers,
                      ["vcc", "d"] * (fingers // 2) + ["vcc"], {"d": (0.5, 9.5), "vcc": (10.5, 19.5)}, "vcc")
        well = well_tie(d, x, bottom + finger + 1.4, row.outline.width())
        for step in range(0, int(row.outline.width()) - 1, 8):
            d.box("Metal1", x + step + 0.5, bottom + finger + 0.5, x + step + 1.0, well.bottom + 0.3)
        d.stack("Metal2", "TopMetal2", x + 30.0, bottom + 11.0, x + 38.0, bottom + 19.0)
        d.box("TopMetal2", x + 30.0, 0.0, x + 38.0, bottom + 19.0)
        bar = row["lp"][0]
        d.box("Metal1", x - 1.3, bar.bottom - 0.4, bar.left + 1.0, bar.top)
        d.stack("Metal1", "Metal3", x - 1.3, bar.bottom - 0.4, x - 0.3, bar.top)
        rows.append(row)
    outline = rows[0].outline
    top = y + pitch + finger

    # a well tie below the lower row too, so that no finger end is over 20 um from a tie (LU.a)
    under = well_tie(d, x, y - 2.9, outline.width())
    d.box("Metal1", outline.right + 0.3, under.bottom, outline.right + 0.9, y + finger + 0.9)
    d.box("Metal1", outline.right - 0.5, under.bottom, outline.right + 0.9, under.top)
    d.box("Metal1", outline.right - 0.5, y + finger + 0.5, outline.right + 0.9, y + finger + 0.9)
    d.box("NWell", x - 1.2, y - 3.6, outline.right + 1.2, top + 3.3)
    d.box("ThickGateOx", x - 1.2, y - 3.6, outline.right + 1.2, top + 3.3)

    length = SIZES[f"{stage}.XRLP"][1]["l"]
    low_power = resistor(d, f"{stage}.XRLP", outline.right + 2.5, y - 4.0 - length)
    head = head_pad(d, low_power["b"])
    d.box("Metal2", head.left, head.bottom, head.right, y + 1.0)
    foot = low_power["a"]
    d.stack("Metal1", "TopMetal2", foot.left, foot.top - 2.2, foot.right, foot.top)
    d.box("TopMetal2", foot.left, 0.0, foot.right, foot.top)

    # drains of both rows joined beyond the resistor
    right = low_power.outline.right + 0.5
    lower, upper = rows[0]["d"][-1], rows[1]["d"][-1]
    for drain in (lower, upper):
        d.box("Metal2", drain.left, drain.bottom, right, drain.top)
    d.box("Metal2", right - 1.2, lower.bottom, right, upper.top)
    lp = db.DBox(x - 1.3, rows[0]["lp"][0].bottom - 0.4, x - 0.3, rows[0]["lp"][0].top)
    return Terminals(outline, lp=lp, d=db.DBox(lower.right, lower.bottom, right, lower.top))


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

EDGE_RIGHT = X_B + 107.0
BUS_TOP    = 8.0         # supply bus on TopMetal2 along the bottom edge
ROW_D      = 14.0        # bias row: LP bridges, vr decaps, splitter
TRACKS     = {"vr3": 61.5, "vr2": 63.0, "vr1": 64.5, "lp": 66.0}
SPLIT_X    = 255.0
SPLIT_Y    = 22.0


def track(d, net, left, right):
    y = TRACKS[net]
    return d.box("Metal2", left, y - 0.4, right, y + 0.4)


def drop(d, metal, rail, net):
    """Rail from above ended on its Metal2 track with a via stack."""
    y = TRACKS[net]
    d.box(metal, rail.left, y - 0.4, rail.right, rail.bottom)
    d.stack("Metal2", metal, rail.left, y - 0.4, rail.right, y + 0.4)


def rise(d, box, net):
    """Splitter rail up to its Metal2 track."""
    y = TRACKS[net]
    d.box("Metal3", box.left, box.top - 0.5, box.right, y + 0.4)
    d.cuts("Metal2", box.left, y - 0.4, box.right, y + 0.4)


def core(path):
    d = Drawing("alfspan_core")
    strap = (X_B - 4.0, X_B - 1.4)
    pins = {}

    # stages along the top
    first = input_stage(d, X_IN, X_Q1)
    second = gain_stage(d, "XG2", "XBIAS.XQR2", "XBIAS.XRN2", "XBIAS.XRE2", X_G2)
    third = gain_stage(d, "XG3", "XBIAS.XQR3", "XBIAS.XRN3", "XBIAS.XRE3", X_G3)
    last = buffer_stage(d, X_B, strap)

    # sub-band switch in the corner above the input MIMs
    switch = subband(d, 0.0, TOP_A + 1.6, first["pins"]["in"], first["vss"])
    pins["sb"] = switch["sb"]

    # damper of T1's series resonance, from c1 to n1 under the x1 pin
    damper = resistor_across(d, "XRDC", X_Q1 + 57.0, EDGE_TOP - 2.5)
    c1, n1 = first["pins"]["c1"], second["pins"]["n"]
    end = damper["a"]
    d.box("Metal1", c1[1] - 2.0, end.bottom, end.right, end.top)
    d.stack("Metal1", "TopMetal1", c1[1] - 2.0, end.top - 1.8, c1[1], end.top)
    end = damper["b"]
    d.box("Metal1", end.left, end.bottom, n1[0] + 2.0, end.top)
    d.stack("Metal1", "TopMetal1", n1[0], end.top - 1.8, n1[0] + 2.0, end.top)

    # ground bus across the HBT row
    d.box("TopMetal2", X_Q1 + 8.0, GROUND_BUS[0], X_G3 + 58.0, GROUND_BUS[1])

    # ground straps from the collector decaps down to the supply decap row
    for x in (X_Q1 + 6.0, X_G2 + 6.0, X_G3 + 14.0):
        d.box("Metal5", x, TOP_C - 0.5, x + 4.0, TOP_B - 57.7)

    # supply decaps on vdmp, and Q1's load decap, in one row
    for name, x in (("XCS1", X_IN), ("XCS2", X_G2), ("XCS3", X_G3), ("XCS4", X_B)):
        mim_plate(d, name, x, TOP_C - plate_size(name))
    load = mim_plate(d, "XIN.XCD1", X_Q1, TOP_C - plate_size("XIN.XCD1"))

    # ground plates joined across the row
    for left, right in ((X_IN + 58.0, X_Q1 + 1.0), (X_Q1 + 57.5, X_G2 + 0.5), (X_G2 + 58.5, X_G3 + 0.5),
                        (X_G3 + 58.5, X_B + 0.5)):
        d.box("Metal5", left, TOP_C - 56.0, right, TOP_C - 52.0)

    # vdmp plates joined, the first pair under Q1's load decap
    d.box("TopMetal1", X_IN + 53.0, TRACKS["lp"] + 0.4, X_G2 + 6.0, TRACKS["lp"] + 2.2)
    d.box("TopMetal1", X_IN + 53.0, TRACKS["lp"] + 0.4, X_IN + 57.0, TOP_C - 57.0)
    d.box("TopMetal1", X_G2 + 1.0, TRACKS["lp"] + 0.4, X_G2 + 6.0, TOP_C - 57.0)
    for left, right in ((X_G2 + 57.0, X_G3 + 2.0), (X_G3 + 57.0, X_B + 2.0)):
        d.box("TopMetal1", left, TOP_C - 33.0, right, TOP_C - 29.0)

    # d1 onto its decap and down to the drop resistor
    node = first["d"]
    d.box("Metal4", node.left, ROW_D + 25.0, node.right, node.bottom)
    d.stack("Metal4", "TopMetal1", node.left + 0.5, TOP_C - 28.0, node.left + 2.2, TOP_C - 26.2)
    d.box("TopMetal1", load["top"].right - 1.0, TOP_C - 28.0, node.left + 2.2, TOP_C - 26.2)

    # ground pin on the left edge, joined to the bleed resistor's line
    d.box("Metal5", 0.0, TOP_C - 33.0, X_IN + 1.0, TOP_C - 22.0)
    d.stack("Metal5", "TopMetal2", 0.0, TOP_C - 33.0, 5.2, TOP_C - 22.0)
    pins["vss"] = db.DBox(0.0, TOP_C - 33.0, 3.0, TOP_C - 22.0)
    line = first["vss"]
    d.box("Metal3", line.left, TOP_C - 27.0, line.right, line.bottom)
    d.stack("Metal3", "Metal5", line.left - 0.4, TOP_C - 27.0, line.right + 0.4, TOP_C - 24.0)

    # supply bus along the bottom edge and the strap up to Q4
    d.box("TopMetal2", 0.0, 0.0, EDGE_RIGHT, BUS_TOP)
    d.box("TopMetal2", strap[0], 0.0, strap[1], ROW_Q + 6.5)
    pins["vcc"] = db.DBox(X_G3, 0.0, X_G3 + 20.0, 3.0)

    # damping resistor from the supply to vdmp
    length = SIZES["XRDMP"][1]["l"]
    damping = resistor(d, "XRDMP", X_IN + 1.0, TRACKS["vr3"] - 1.0 - length - 0.33)
    foot, head = damping["a"], damping["b"]
    d.stack("Metal1", "TopMetal2", foot.left, foot.top - 2.2, foot.right, foot.top)
    d.box("TopMetal2", foot.left, 0.0, foot.right, foot.top)
    d.box("Metal1", head.left, head.bottom, head.right, head.bottom + 1.9)
    d.stack("Metal1", "TopMetal1", head.left, head.bottom, head.right, head.bottom + 1.9)
    d.box("TopMetal1", head.left, head.bottom, head.right, TOP_C - 57.0)

    # Q1's drop resistor under its rail
    length = SIZES["XIN.XRD1"][1]["l"]
    drop_x = node.left - 4.5
    dropper = resistor(d, "XIN.XRD1", drop_x, ROW_D + 24.0 - length - 0.43)
    d.box("Metal4", drop_x + 0.02, ROW_D + 24.0 - 0.36, node.right, ROW_D + 25.0)
    head_pad(d, dropper["b"], "Metal4")
    foot = dropper["a"]
    d.stack("Metal1", "TopMetal2", foot.left, foot.top - 2.2, foot.right, foot.top)
    d.box("TopMetal2", foot.left, 0.0, foot.right, foot.top)

    # reference decaps of vr2 and vr3, ground plates joined to the row above
    holds = [mim_plate(d, name, x, SPLIT_Y) for name, x in (("XBIAS.XCR2", X_IN + 14.0), ("XBIAS.XCR3", X_IN + 54.0))]
    d.box("Metal5", X_IN + 51.0, SPLIT_Y + 8.0, X_IN + 55.0, SPLIT_Y + 18.0)
    for hold in holds:
        x = hold["bottom"].left + 3.0
        d.box("Metal5", x, hold["bottom"].top - 1.0, x + 4.0, TOP_C - 58.0)
    joints = []
    for hold in holds:
        x = hold["bottom"].right - 20.0
        joints.append(d.stack("Metal2", "TopMetal1", x, hold["bottom"].top + 0.6, x + 3.0, TRACKS["vr3"] + 0.5))
        d.box("TopMetal1", x, hold["top"].top - 1.0, x + 3.0, TRACKS["vr3"] + 0.5)
    d.box("Metal2", joints[0].left, joints[0].bottom, joints[0].left + 1.0, TRACKS["vr2"] + 0.4)

    # LP bridges under their stages
    bridges = [bridge(d, "XG2", X_G2 + 7.0, ROW_D), bridge(d, "XG3", X_G3 + 1.0, ROW_D)]

    # splitter
    split = splitter(d, SPLIT_X, SPLIT_Y)

    # supply-tracking share of QR3
    length = SIZES["XBIAS.XRV3A"][1]["l"]
    y = split["vr3"].bottom - 0.7 - length - 0.43
    x = split["vr3"].left - 0.3
    shares = [resistor(d, "XBIAS.XRV3A", x, y), resistor(d, "XBIAS.XRV3B", x + 2.2, y)]
    for share, net in zip(shares, ("vr3", "s3")):
        head, rail = head_pad(d, share["b"], "Metal3"), split[net]
        d.box("Metal3", rail.left, head.bottom, head.right, head.top)
        d.box("Metal3", rail.left, head.bottom, rail.right, rail.bottom)
    left, right = shares[0]["a"].left, shares[1]["a"].right
    d.box("Metal1", left, BUS_TOP - 1.0, right, shares[0]["a"].top)
    d.stack("Metal1", "TopMetal2", left, BUS_TOP - 1.0, right, BUS_TOP + 2.0)

    # channel tracks between the bias row and the supply decaps
    track(d, "vr3", joints[1].left, split["vr3"].right)
    track(d, "vr2", joints[0].left, split["vr2"].right)
    track(d, "vr1", first["vr"].left, split["vr1"].right)
    track(d, "lp", bridges[0]["lp"].left, EDGE_RIGHT)
    for net in ("vr3", "vr2", "vr1", "lp"):
        rise(d, split[net], net)
    drop(d, "Metal4", first["vr"], "vr1")
    drop(d, "Metal3", second["vr"], "vr2")
    drop(d, "Metal3", third["vr"], "vr3")
    for part in bridges:
        lp = part["lp"]
        d.box("Metal3", lp.left, lp.bottom, lp.left + 0.6, TRACKS["lp"] + 0.4)
        d.cuts("Metal2", lp.left, TRACKS["lp"] - 0.4, lp.left + 0.6, TRACKS["lp"] + 0.4)

    # collector decap nodes of the gain stages down to their bridges
    rail, end = second["d"], bridges[0]["d"]
    d.box("Metal4", rail.left, end.bottom, rail.right, rail.bottom)
    d.box("Metal2", end.left, end.bottom, rail.right, end.top)
    d.stack("Metal2", "Metal4", rail.left, end.bottom, rail.right, end.top)
    rail, end = third["d"], bridges[1]["d"]
    bend = TRACKS["vr1"] - 0.3
    d.box("Metal4", rail.left, bend, rail.right, rail.bottom)
    d.box("Metal4", end.right - 1.2, bend, rail.right, bend + 0.6)
    d.box("Metal4", end.right - 1.2, end.bottom, end.right, bend + 0.6)
    d.stack("Metal2", "Metal4", end.right - 1.2, end.bottom, end.right, end.top)

    # splitter supply, reference current and sink reference
    east = split["vcc"]
    d.box("Metal1", east.left, BUS_TOP + 1.0, east.right, east.bottom)
    d.stack("Metal1", "TopMetal2", east.left - 1.5, BUS_TOP - 1.0, east.right, BUS_TOP + 2.0)
    iref, rn = last["iref"], last["rn"]
    d.box("Metal3", iref.left, SPLIT_Y + 3.0, iref.right, iref.bottom)
    d.box("Metal3", rn.left, SPLIT_Y + 15.0, rn.right, rn.bottom)
    for rail, net, y in ((iref, "iref", SPLIT_Y + 5.5), (rn, "rn", SPLIT_Y + 15.0)):
        collector = split[net]
        d.box("Metal2", collector.left, y, rail.right, y + 0.6)
        d.cuts("Metal2", collector.left, y, collector.right, y + 0.6)
        d.cuts("Metal2", rail.left, y, rail.right, y + 0.6)
    d.stack("Metal3", "TopMetal1", iref.left, SPLIT_Y + 3.0, EDGE_RIGHT, SPLIT_Y + 4.8)
    pins["iref"] = db.DBox(EDGE_RIGHT - 2.0, SPLIT_Y + 3.0, EDGE_RIGHT, SPLIT_Y + 4.8)
    y = TRACKS["lp"]
    d.stack("Metal2", "TopMetal1", EDGE_RIGHT - 1.8, y - 0.9, EDGE_RIGHT, y + 0.9)
    pins["lp"] = db.DBox(EDGE_RIGHT - 1.8, y - 0.9, EDGE_RIGHT, y + 0.9)

    # pins
    for net, span in (("in", first["pins"]["in"]), ("c1", first["pins"]["c1"]), ("x1", first["pins"]["x1"]),
                      ("n1", second["pins"]["n"]), ("c2", second["pins"]["c"]), ("x2", second["pins"]["x"]),
                      ("n2", third["pins"]["n"]), ("c3", third["pins"]["c"]), ("x3", third["pins"]["x"]),
                      ("n3", last["pins"]["n3"])):
        d.pin(net, "TopMetal1", span[0], EDGE_TOP - 3.0, span[1], EDGE_TOP)
    box = first["pins"]["rfin"]
    d.pin("rfin", "TopMetal1", box.left, box.bottom, box.right, box.top)
    box = last["pins"]["out"]
    d.pin("out", "TopMetal1", box.left, box.bottom, box.right, box.top)
    for net in ("iref", "lp", "sb"):
        box = pins[net]
        d.pin(net, "TopMetal1", box.left, box.bottom, box.right, box.top)
    for net in ("vss", "vcc"):
        box = pins[net]
        d.pin(net, "TopMetal2", box.left, box.bottom, box.right, box.top)

    d.write(path)
    return d.top.dbbox()


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/alfspan_core.gds"
    outline = core(path)
    print(f"alfspan_core: {outline.width():.1f} um wide, {outline.height():.1f} um high, "
          f"{outline.width() * outline.height():.0f} um2")

    # own measurement of LU.b and wide-metal spacing on the drawing
    import rules
    try:
        figures = rules.measure(path, "alfspan_core")
    except rules.RuleError as error:
        print(f"measurement error: {error}", file=sys.stderr)
        sys.exit(2)
    for figure in figures:
        print(figure.line())
    sys.exit(rules.exit_code(figures))
