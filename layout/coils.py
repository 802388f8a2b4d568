#!/usr/bin/env python3
# ==============================================================================
# coils.py : input coil and transformers with their EM views
# ==============================================================================

import atexit
import json
import math
import os
import shutil
import sys
import tempfile

# The kit's PCell code writes and removes a preprocessed module under the temp
# directory by a fixed name, so two drawings at once would clash. Each drawing
# gets its own temp directory.
tempfile.tempdir = tempfile.mkdtemp(prefix="alfspan_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path[:0] = [f"{KIT}/libs.tech/klayout/python",
                f"{KIT}/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import klayout.db as db
import numpy as np
import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev

# ------------------------------------------------------------------------------
# Coil sizes (um)
# ------------------------------------------------------------------------------

# inductor2 keeps every vertex on the 5 nm grid only for some sizes. This d is
# the first above the PCell's own minimum that does at this w and s.
LIN = dict(w="8.5u", s="2.1u", d="130.56u", nr_r=7)

T1 = dict(
    width    = 5.0,     # TM2.bR asks 5 um of space beside anything wider
    space    = 2.0,     # TM2.b
    half     = 109.8,   # centre line of the outer turn, for 9.08 nH by the filament estimate
    turns    = 4,       # full turns before the last 7/8 and the spoke
    pad      = 9.0,     # centre joint, 4 x 4 TopVia2
    underpass= 8.0,     # Metal5 width of the tap lead
)

T2 = dict(
    width    = 8.0,
    half     = 72.5,    # centre line of each loop, for 0.4 nH
    offset   = 25.0,    # TopMetal1 loop shifted left against the TopMetal2 one, for k near 0.5
    gap      = 3.0,     # between the leads at the joint
)

FRAME_SPACE  = 40.0     # coil to EM ground frame
FRAME_WIDTH  = 10.0
PORT_LENGTH  = 4.0
LANDING      = 6.0      # TopMetal1 length at a lead end, under its vias
GUARD_SPACE  = 25.0     # transformer body to ptap guard
GUARD_WIDTH  = 0.78
GUARD_GAP    = 0.5      # between the guard's strips at its corners
NOFILL_SPACE = 20.0
PIN_LENGTH   = 2.0

TARGETS = {
    "coil_lin": dict(nh=12.0,  k=None),
    "coil_t1":  dict(nh=9.081, k=0.7619),
    "coil_t2":  dict(nh=0.4,   k=0.5),
}

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------

GRID = 0.005

LAYERS = {
    "Activ":     1,
    "GatPoly":   5,
    "Cont":      6,
    "Metal1":    8,
    "Metal2":    10,
    "pSD":       14,
    "Metal3":    30,
    "Substrate": 40,
    "Metal4":    50,
    "Metal5":    67,
    "TopVia1":   125,
    "TopMetal1": 126,
    "TopVia2":   133,
    "TopMetal2": 134,
}

NOFILL = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
GUARD_LAYERS = [(1, 0), (14, 0), (6, 0), (8, 0), (8, 2), (8, 25), (40, 0)]
PORT_LAYERS = [201, 202, 203]

# cut: size, space, enclosure
CUTS = {
    "TopVia1": (0.42, 0.42, 0.42),
    "TopVia2": (0.90, 1.06, 0.50),
}

# ------------------------------------------------------------------------------
# Stackup
# ------------------------------------------------------------------------------

# conductivity (S/m), thickness and bottom height above Metal5's bottom (um),
# from gds2palace's SG13G2_FEM_200um stackup of the kit
STACK = {
    "Metal5":    (2.319e7, 0.49,   0.0),
    "TopVia1":   (2.191e6, 0.8503, 0.49),
    "TopMetal1": (2.780e7, 2.00,   1.3403),
    "TopVia2":   (3.143e6, 2.80,   3.3403),
    "TopMetal2": (3.030e7, 3.00,   6.1403),
}
STACKUP = "SG13G2_FEM_200um (gds2palace)"


def sheet(metal):
    conductivity, thickness, _ = STACK[metal]
    return 1 / (conductivity * thickness * 1e-6)


def via_ohm(cut):
    conductivity, height, _ = STACK[cut]
    size = CUTS[cut][0]
    return height * 1e-6 / (conductivity * (size * 1e-6) ** 2)


def height(metal):
    _, thickness, bottom = STACK[metal]
    return bottom + thickness / 2


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ------------------------------------------------------------------------------
# Filament estimate
# ------------------------------------------------------------------------------

MU0 = 4e-7 * math.pi
NODES, WEIGHTS = np.polynomial.legendre.leggauss(16)


class Segment:
    def __init__(self, start, end, metal, width):
        z = height(metal)
        self.start = np.array([start[0], start[1], z]) * 1e-6
        self.end = np.array([end[0], end[1], z]) * 1e-6
        self.width = width * 1e-6
        self.thickness = STACK[metal][1] * 1e-6
        self.metal = metal
        self.length = float(np.linalg.norm(self.end - self.start))


def _primitive(x, rho):
    return x * np.arcsinh(x / rho) - np.sqrt(x * x + rho * rho)


def mutual(first, second):
    u, v = first.end - first.start, second.end - second.start
    cosine = u @ v / (first.length * second.length)
    if abs(cosine) < 1e-9:
        return 0.0
    floor = 0.2235 * max(first.width + first.thickness, second.width + second.thickness)

    # parallel filaments, closed form
    if abs(abs(cosine) - 1) < 1e-9:
        axis = u / first.length
        lower, upper = (second.start - first.start) @ axis, (second.end - first.start) @ axis
        rho = max(np.linalg.norm(second.start - first.start - lower * axis), floor)
        if cosine < 0:
            lower, upper = upper, lower
        length = first.length
        value = (_primitive(length - lower, rho) + _primitive(upper, rho)
                 - _primitive(length - upper, rho) - _primitive(lower, rho))
        return math.copysign(MU0 / (4 * math.pi) * value, cosine)

    # oblique, Neumann by quadrature
    share = (NODES + 1) / 2
    points_a = first.start + np.outer(share, u)
    points_b = second.start + np.outer(share, v)
    distance = np.linalg.norm(points_a[:, None, :] - points_b[None, :, :], axis=2)
    weights = np.outer(WEIGHTS, WEIGHTS) / 4
    return MU0 / (4 * math.pi) * cosine * first.length * second.length * np.sum(weights / np.maximum(distance, floor))


def self_inductance(segment):
    # Grover, straight bar of rectangular section
    length, girth = segment.length, segment.width + segment.thickness
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / girth) + 0.5 + girth / (3 * length))


def coupled(first, second):
    """Sum of M over two paths; a segment in both counts its own inductance."""
    total = 0.0
    for a in first:
        for b in second:
            total += self_inductance(a) if a is b else mutual(a, b)
    return total


def resistance(path):
    return sum(segment.length * 1e6 / (segment.width * 1e6) * sheet(segment.metal) for segment in path)


def polyline(points, metal, width):
    return [Segment(points[i], points[i + 1], metal, width) for i in range(len(points) - 1)
            if points[i] != points[i + 1]]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def shapes(self, layer, datatype=0):
        number = LAYERS.get(layer, layer)
        return self.top.shapes(self.layout.layer(number, datatype))

    def box(self, layer, x1, y1, x2, y2, datatype=0):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.shapes(layer, datatype).insert(db.DBox(x1, y1, x2, y2))
        return db.DBox(x1, y1, x2, y2)

    def wire(self, layer, points, width):
        path = db.DPath([db.DPoint(snap(x), snap(y)) for x, y in points], width, width / 2, width / 2)
        self.shapes(layer).insert(path.polygon())

    def cuts(self, cut, area):
        size, space, enclosure = CUTS[cut]
        pitch = size + space
        columns = math.floor((area.width() - 2 * enclosure + space) / pitch + 1e-6)
        rows = math.floor((area.height() - 2 * enclosure + space) / pitch + 1e-6)
        left = snap(area.center().x - (columns * pitch - space) / 2)
        bottom = snap(area.center().y - (rows * pitch - space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(cut, x, y, x + size, y + size)
        return columns * rows

    def pin(self, net, layer, box):
        self.box(layer, box.left, box.bottom, box.right, box.top, datatype=2)
        label = db.DText(net, db.DTrans(snap(box.center().x), snap(box.center().y)))
        self.shapes(layer, 25).insert(label)

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def flatten(self):
        self.top.flatten(-1, True)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


def guard(drawing, outline):
    """ptap ring of four kit strips joined on Metal1, vss pinned on its left strip."""
    x1, y1, x2, y2 = (snap(v) for v in (outline.left, outline.bottom, outline.right, outline.top))
    side = snap(y2 - y1 - 2 * (GUARD_WIDTH + GUARD_GAP))
    strip = f"{GUARD_WIDTH:.3f}u"
    drawing.pcell("ptap1", x1, y1, w=f"{x2 - x1:.3f}u", l=strip)
    drawing.pcell("ptap1", x1, y2 - GUARD_WIDTH, w=f"{x2 - x1:.3f}u", l=strip)
    drawing.pcell("ptap1", x1, y1 + GUARD_WIDTH + GUARD_GAP, w=strip, l=f"{side:.3f}u")
    drawing.pcell("ptap1", x2 - GUARD_WIDTH, y1 + GUARD_WIDTH + GUARD_GAP, w=strip, l=f"{side:.3f}u")
    drawing.flatten()
    drawing.shapes("Metal1", 2).clear()

    # Metal1 ring
    inset, band = 0.09, GUARD_WIDTH - 0.18
    drawing.box("Metal1", x1 + inset, y1 + inset, x2 - inset, y1 + inset + band)
    drawing.box("Metal1", x1 + inset, y2 - inset - band, x2 - inset, y2 - inset)
    drawing.box("Metal1", x1 + inset, y1 + inset, x1 + inset + band, y2 - inset)
    drawing.box("Metal1", x2 - inset - band, y1 + inset, x2 - inset, y2 - inset)
    middle = (y1 + y2) / 2
    drawing.pin("vss", "Metal1", db.DBox(x1 + inset, middle - 1, x1 + inset + band, middle + 1))


def nofill(drawing, area):
    for layer in NOFILL:
        drawing.box(layer, area.left, area.bottom, area.right, area.top, datatype=23)


# ------------------------------------------------------------------------------
# Coils
# ------------------------------------------------------------------------------

class Lead:
    """A lead from the coil body straight to its pin, running up or down."""

    def __init__(self, pin, metal, x, start, end, width):
        self.pin, self.metal, self.x, self.start, self.end, self.width = pin, metal, x, start, end, width

    def draw(self, drawing, end=None):
        end = self.end if end is None else end
        drawing.box(self.metal, self.x - self.width / 2, self.start, self.x + self.width / 2, end)

    def pin_box(self):
        step = math.copysign(PIN_LENGTH, self.end - self.start)
        return db.DBox(self.x - self.width / 2, self.end - step, self.x + self.width / 2, self.end)


def lead_end(body, direction):
    """Where a lead stops: PORT_LENGTH short of the EM frame."""
    reach = FRAME_SPACE - PORT_LENGTH
    return body.top + reach if direction > 0 else body.bottom - reach


def coil_lin(drawing):
    kit = drawing.pcell("inductor2", 0, 0, **LIN)
    pins = sorted(db.Region(kit.begin_shapes_rec(drawing.layout.layer(126, 2))).each(),
                  key=lambda polygon: polygon.bbox().left)
    body = db.Region(kit.begin_shapes_rec(drawing.layout.layer(134, 0))).bbox().to_dtype(drawing.layout.dbu)
    outline = db.Region(kit.begin_shapes_rec(drawing.layout.layer(27, 0))).bbox().to_dtype(drawing.layout.dbu)
    drawing.flatten()

    width = float(LIN["w"][:-1])
    space = float(LIN["s"][:-1])
    turns = LIN["nr_r"]
    end = lead_end(body, -1)
    leads = []
    for net, polygon in zip("ab", pins):
        box = polygon.bbox().to_dtype(drawing.layout.dbu)
        leads.append(Lead(net, "TopMetal1", box.center().x, box.top, end, box.width()))
        leads[-1].draw(drawing)
    rise = turns * width + (turns - 1) * space + 30

    # turns as concentric octagons at the PCell's pitch, with the leads
    pitch = width + space + 0.01
    apothem = body.width() / 2 - width / 2
    middle = body.center().y
    path = []
    for turn in range(turns):
        radius = (apothem - turn * pitch) / math.cos(math.pi / 8)
        corners = [(radius * math.cos(math.pi / 8 + k * math.pi / 4),
                    middle + radius * math.sin(math.pi / 8 + k * math.pi / 4)) for k in range(9)]
        path += polyline(corners, "TopMetal2", width)
    path += polyline([(leads[0].x, end), (leads[0].x, rise)], "TopMetal1", width)
    path += polyline([(leads[1].x, rise), (leads[1].x, end)], "TopMetal1", width)
    estimate = coupled(path, path)

    # DC resistance from the drawn metal
    top2 = db.Region(drawing.top.begin_shapes_rec(drawing.layout.layer(134, 0))).merged()
    top1 = db.Region(drawing.top.begin_shapes_rec(drawing.layout.layer(126, 0))).merged()
    area2 = top2.area() * drawing.layout.dbu ** 2
    area1 = top1.area() * drawing.layout.dbu ** 2
    vias = db.Region(drawing.top.begin_shapes_rec(drawing.layout.layer(133, 0)))
    groups = vias.sized(600).merged()
    via_part = sum(via_ohm("TopVia2") / vias.interacting(db.Region(group)).count() for group in groups.each())
    dc = area2 / width ** 2 * sheet("TopMetal2") + area1 / width ** 2 * sheet("TopMetal1") + via_part

    return dict(
        kind="coil", body=body, leads=leads, guard=outline.enlarged(2.0, 2.0),
        windings=[dict(pin="a", to="b", metal="TopMetal2", dc_ohm=dc)],
        turns=turns, width=width, space=space, outer=body.width(),
        estimate_nh=estimate * 1e9, estimate_k=None,
        pcell=dict(LIN, device="inductor2", lvs=["w", "s", "d", "nr_r"]),
    )


def spiral(half, pitch, turns):
    """Square spiral inwards, clockwise from (-half, half), ending at the centre by a spoke."""
    points = [(-half, half)]
    for turn in range(turns + 1):
        radius = half - turn * pitch
        points += [(radius, radius), (radius, -radius), (-radius, -radius)]
        if turn < turns:
            points.append((-radius, radius - pitch))
        else:
            points += [(-radius, 0.0), (0.0, 0.0)]
    return points


def coil_t1(drawing):
    width, space, half, turns = T1["width"], T1["space"], T1["half"], T1["turns"]
    pitch = width + space
    outer = [(x, y) for x, y in spiral(half, pitch, turns)]
    inner = [(-x, -y) for x, y in outer]
    body = db.DBox(-half - width / 2, -half - width / 2, half + width / 2, half + width / 2)
    top, bottom = lead_end(body, 1), lead_end(body, -1)

    # windings
    drawing.wire("TopMetal2", outer, width)
    drawing.wire("TopMetal1", inner, width)

    # centre joint and tap underpass
    pad = T1["pad"] / 2
    joint = db.DBox(-pad, -pad, pad, pad)
    drawing.box("TopMetal2", -pad, -pad, pad, pad)
    drawing.box("TopMetal1", -pad, -pad, pad, pad)
    drawing.box("Metal5", -T1["underpass"] / 2, -pad, T1["underpass"] / 2, pad)
    joint_vias = drawing.cuts("TopVia2", joint)
    tap_vias = drawing.cuts("TopVia1", db.DBox(-T1["underpass"] / 2, -pad, T1["underpass"] / 2, pad))

    leads = [Lead("c", "TopMetal2", -half, half, top, width),
             Lead("n", "TopMetal1", half, -half, bottom, width),
             Lead("x", "Metal5", 0.0, -pad, bottom, T1["underpass"])]
    for lead in leads:
        lead.draw(drawing)
    nofill(drawing, body.enlarged(NOFILL_SPACE, NOFILL_SPACE))

    # estimate and DC resistance
    first = polyline([(-half, top)] + outer, "TopMetal2", width)
    second = polyline([(half, bottom)] + inner, "TopMetal1", width)
    tap = polyline([(0.0, 0.0), (0.0, bottom)], "Metal5", T1["underpass"])
    l1, l2, m = coupled(first + tap, first + tap), coupled(second + tap, second + tap), coupled(first + tap, second + tap)
    tap_ohm = resistance(tap) + via_ohm("TopVia1") / tap_vias
    return dict(
        kind="pair", body=body, leads=leads, guard=body.enlarged(GUARD_SPACE, GUARD_SPACE),
        windings=[dict(pin="c", to="x", metal="TopMetal2",
                       dc_ohm=resistance(first) + via_ohm("TopVia2") / joint_vias + tap_ohm),
                  dict(pin="n", to="x", metal="TopMetal1", dc_ohm=resistance(second) + tap_ohm)],
        tap_ohm=tap_ohm, turns=turns + 0.875, width=width, space=space, outer=body.width(),
        estimate_nh=[l1 * 1e9, l2 * 1e9], estimate_m_nh=m * 1e9, estimate_k=m / math.sqrt(l1 * l2),
    )


def coil_t2(drawing):
    width, half, offset, gap = T2["width"], T2["half"], T2["offset"], T2["gap"]
    joint_x = -offset / 2 + width + gap
    c_x = -offset / 2
    n_x = c_x - width - gap
    y = -half

    # windings, both clockwise towards the joint on the bottom side
    loop2 = [(c_x, y), (-half, y), (-half, half), (half, half), (half, y), (joint_x, y)]
    loop1 = [(n_x, y), (-offset - half, y), (-offset - half, half), (-offset + half, half),
             (-offset + half, y), (joint_x, y)]
    drawing.wire("TopMetal2", loop2, width)
    drawing.wire("TopMetal1", loop1, width)
    joint = db.DBox(joint_x - width / 2, y - width / 2, joint_x + width / 2, y + width / 2)
    joint_vias = drawing.cuts("TopVia2", joint)

    body = db.DBox(-offset - half - width / 2, -half - width / 2, half + width / 2, half + width / 2)
    bottom = lead_end(body, -1)
    leads = [Lead("c", "TopMetal2", c_x, y, bottom, width),
             Lead("n", "TopMetal1", n_x, y, bottom, width),
             Lead("x", "TopMetal1", joint_x, y, bottom, width)]
    for lead in leads:
        lead.draw(drawing)
    nofill(drawing, body.enlarged(NOFILL_SPACE, NOFILL_SPACE))

    # estimate and DC resistance
    first = polyline([(c_x, bottom)] + loop2, "TopMetal2", width)
    second = polyline([(n_x, bottom)] + loop1, "TopMetal1", width)
    tap = polyline([(joint_x, y), (joint_x, bottom)], "TopMetal1", width)
    l1, l2, m = coupled(first + tap, first + tap), coupled(second + tap, second + tap), coupled(first + tap, second + tap)
    tap_ohm = resistance(tap)
    return dict(
        kind="pair", body=body, leads=leads, guard=body.enlarged(GUARD_SPACE, GUARD_SPACE),
        windings=[dict(pin="c", to="x", metal="TopMetal2",
                       dc_ohm=resistance(first) + via_ohm("TopVia2") / joint_vias + tap_ohm),
                  dict(pin="n", to="x", metal="TopMetal1", dc_ohm=resistance(second) + tap_ohm)],
        tap_ohm=tap_ohm, turns=1, width=width, space=gap, outer=body.width(),
        estimate_nh=[l1 * 1e9, l2 * 1e9], estimate_m_nh=m * 1e9, estimate_k=m / math.sqrt(l1 * l2),
    )


# ------------------------------------------------------------------------------
# Plain cell and EM view
# ------------------------------------------------------------------------------

BUILDERS = {"coil_lin": coil_lin, "coil_t1": coil_t1, "coil_t2": coil_t2}


def plain(name):
    drawing = Drawing(name)
    coil = BUILDERS[name](drawing)
    guard(drawing, coil["guard"])
    for lead in coil["leads"]:
        drawing.pin(lead.pin, lead.metal, lead.pin_box())
    drawing.write(f"build/gds/{name}.gds")
    return coil


def em_view(name):
    """The coil alone in a closed TopMetal1 frame, with a port from each lead end to it."""
    drawing = Drawing(f"{name}_em")
    coil = BUILDERS[name](drawing)
    drawing.flatten()
    for layer, datatype in [(126, 2), (134, 2), (67, 2), (126, 25), (134, 25), (67, 25)]:
        drawing.top.shapes(drawing.layout.layer(layer, datatype)).clear()

    # lead ends on TopMetal1
    for lead in coil["leads"]:
        step = math.copysign(LANDING, lead.end - lead.start)
        landing = db.DBox(lead.x - lead.width / 2, lead.end - step, lead.x + lead.width / 2, lead.end)
        if lead.metal == "TopMetal2":
            drawing.box("TopMetal1", landing.left, landing.bottom, landing.right, landing.top)
            drawing.cuts("TopVia2", landing)
        elif lead.metal == "Metal5":
            drawing.box("TopMetal1", landing.left, landing.bottom, landing.right, landing.top)
            drawing.cuts("TopVia1", landing)

    # ground frame
    # gds2palace moves the edges of a polygon with a hole to whole microns, so
    # the frame is drawn there and each port reaches it
    body = coil["body"].enlarged(FRAME_SPACE, FRAME_SPACE)
    inner = db.DBox(math.floor(body.left), math.floor(body.bottom), math.ceil(body.right), math.ceil(body.top))
    outer = inner.enlarged(FRAME_WIDTH, FRAME_WIDTH)
    frame = db.Region(db.DBox(outer).to_itype(drawing.layout.dbu)) - db.Region(db.DBox(inner).to_itype(drawing.layout.dbu))
    drawing.shapes("TopMetal1").insert(frame)

    # ports
    ports = []
    for number, lead in enumerate(coil["leads"], start=1):
        edge = inner.top if lead.end > lead.start else inner.bottom
        drawing.box(PORT_LAYERS[number - 1], lead.x - lead.width / 2, lead.end, lead.x + lead.width / 2, edge)
        # every port points from the frame to its lead, so that all share one polarity
        ports.append(dict(number=number, pin=lead.pin, layer=PORT_LAYERS[number - 1],
                          target="TopMetal1", direction="-y" if lead.end > lead.start else "y"))
    drawing.write(f"build/em/gds/{name}_em.gds")
    return ports


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def entry(name, coil, ports):
    estimate = coil["estimate_nh"]
    record = {
        "kind": coil["kind"],
        "gds": f"build/gds/{name}.gds", "cell": name,
        "em_gds": f"build/em/gds/{name}_em.gds", "em_cell": f"{name}_em",
        "ports": ports,
        "windings": [{"from": w["pin"], "to": w["to"], "metal": w["metal"], "dc_ohm": round(w["dc_ohm"], 3)}
                     for w in coil["windings"]],
        "turns": coil["turns"], "width_um": coil["width"], "space_um": coil["space"],
        "outer_um": round(coil["outer"], 3),
        "target_nh": TARGETS[name]["nh"],
        "estimate_nh": round(estimate, 3) if not isinstance(estimate, list) else [round(v, 3) for v in estimate],
        "target_k": TARGETS[name]["k"],
        "estimate_k": None if coil["estimate_k"] is None else round(coil["estimate_k"], 4),
        "stackup": STACKUP,
    }
    if "tap_ohm" in coil:
        record["tap_dc_ohm"] = round(coil["tap_ohm"], 3)
        record["estimate_m_nh"] = round(coil["estimate_m_nh"], 3)
    if "pcell" in coil:
        record["pcell"] = coil["pcell"]
    return record


def main():
    coils = {}
    for name in BUILDERS:
        coil = plain(name)
        coils[name] = entry(name, coil, em_view(name))
    os.makedirs("build/em", exist_ok=True)
    with open("build/em/coils.json", "w") as handle:
        json.dump(coils, handle, indent=2)
        handle.write("\n")

    # summary
    print(f"{'coil':<10} {'turns':>6} {'w um':>6} {'s um':>6} {'outer um':>9} {'L nH':>14} {'k':>7} {'R dc ohm':>14}")
    for name, record in coils.items():
        estimate = record["estimate_nh"]
        inductance = f"{estimate:.2f}" if not isinstance(estimate, list) else "/".join(f"{v:.2f}" for v in estimate)
        coupling = "-" if record["estimate_k"] is None else f"{record['estimate_k']:.3f}"
        ohms = "/".join(f"{w['dc_ohm']:.2f}" for w in record["windings"])
        print(f"{name:<10} {record['turns']:>6} {record['width_um']:>6} {record['space_um']:>6} "
              f"{record['outer_um']:>9.1f} {inductance:>14} {coupling:>7} {ohms:>14}")


if __name__ == "__main__":
    main()
