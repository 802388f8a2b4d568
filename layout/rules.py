# ==============================================================================
# rules.py : own cross-check of latch-up and wide-metal spacing on a layout
# ==============================================================================

# The kit's deck flags only N+ that no grown tie reaches and, on small drawn
# cases, reported none of the wide-metal spacing faults, so LU.b is measured
# here as the farthest point from a tie and the spacing between different
# merged shapes over the rule's parallel run.

import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db


class RuleError(Exception):
    pass


# (layer, datatype) of the drawing layers, as the deck's layer definitions give
LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "Ind": (27, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Digisub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_MAX_UM = 20.0
LU_B_TOLERANCE_UM = 0.01
DISC_SIDES = 128
SEARCH_FACTOR = 5   # spaces are looked for up to this many times the rule value


@dataclass(frozen=True)
class WideRule:
    figure: str
    layer: str
    rule: str
    width: float       # a line must be wider than this (um)
    run: float         # over a parallel run above this (um)
    space: float       # least space (um)
    skip_ind: bool = False


def _metal_rules():
    rules = [WideRule("metal1_wide_space_min_um", "Metal1", "M1.e", 0.30, 1.0, 0.22),
             WideRule("metal1_wide10_space_min_um", "Metal1", "M1.f", 10.0, 10.0, 0.60)]
    for number in range(2, 6):
        layer = f"Metal{number}"
        rules.append(WideRule(f"metal{number}_wide_space_min_um", layer, f"M{number}.e", 0.39, 1.0, 0.24))
        rules.append(WideRule(f"metal{number}_wide10_space_min_um", layer, f"M{number}.f", 10.0, 10.0, 0.60))
    rules.append(WideRule("topmetal2_wide_space_min_um", "TopMetal2", "TM2.bR", 5.0, 50.0, 5.0, skip_ind=True))
    return tuple(rules)


WIDE_RULES = _metal_rules()


@dataclass(frozen=True)
class Figure:
    name: str
    value: float | None   # None: no value (see text)
    limit: float
    rule: str             # e.g. "LU.b, at most 20 um"
    passed: bool
    measured: bool        # False: the check could not run, which fails
    text: str

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        if self.value is None:
            shown = "none" if self.measured else "not measured"
            return f"{self.name} = {shown} ({self.text})  ({self.rule})  {verdict}"
        return f"{self.name} = {self.value:.3f}  ({self.rule})  {verdict}, {self.text}"


# ------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------

def load(path, top):
    """The layout and its top cell; a file that cannot be read raises RuleError."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read as a layout: {str(error).splitlines()[0]}") from None
    cell = layout.cell(top)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise RuleError(f"{path}: no cell {top!r} (top cells: {names})")
    return layout, cell


def shapes(layout, cell, layer):
    """The merged, flattened shapes of one drawing layer (empty if absent)."""
    index = layout.find_layer(db.LayerInfo(*LAYERS[layer]))
    if index is None or index < 0:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _dbu(layout, microns):
    return int(round(microns / layout.dbu))


def _where(layout, box):
    centre = box.center()
    return f"near ({centre.x * layout.dbu:.2f}, {centre.y * layout.dbu:.2f}) um"


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def wells(layout, cell):
    """N+ Activ in PWell and the ptap ties, derived as the deck does."""
    activ = shapes(layout, cell, "Activ")
    psd = shapes(layout, cell, "pSD")
    digisub = shapes(layout, cell, "Digisub")
    # PWell is everything not under NWell, PWell:block or the Digisub outline
    digisub_gap = digisub - digisub.sized(-max(1, _dbu(layout, 0.001)))
    not_pwell = shapes(layout, cell, "NWell") + shapes(layout, cell, "PWell:block") + digisub_gap
    nactiv = activ - (psd + shapes(layout, cell, "nSD:block"))
    nact = (nactiv - not_pwell).merged()
    ptap = ((activ & psd) - not_pwell).merged()
    return nact, ptap


def _disc(radius):
    """A regular polygon inside the circle of the radius (dbu) about the origin."""
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * (k + 0.5) / DISC_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def _uncovered(nact, ptap, radius):
    """The part of nact farther than the radius (dbu) from every tie."""
    if radius <= 0:
        return nact
    near = ptap.interacting(nact.sized(radius))
    return nact - near.minkowski_sum(_disc(radius))


def farthest_from_tie(nact, ptap, tolerance, first):
    """Bisection for the smallest disc radius (dbu) whose grown ties cover nact.

    Returns (radius, a box about the farthest point). Each step works on the
    N+ still uncovered at the lower bound and on the ties within reach of it,
    as what a larger disc leaves uncovered lies inside that part.
    """
    tolerance = max(1, tolerance)
    span = nact.bbox() + ptap.bbox()
    limit = 2 * int(math.hypot(span.width(), span.height())) + 2 * DISC_SIDES
    lo, hi, rest = 0, max(tolerance, first), nact
    while True:
        left = _uncovered(rest, ptap, hi)
        if left.is_empty():
            break
        if hi >= limit:
            raise RuleError("the grown ties never cover the N+ area")
        lo, rest, hi = hi, left, min(2 * hi, limit)
    while hi - lo > tolerance:
        mid = (lo + hi) // 2
        left = _uncovered(rest, ptap, mid)
        if left.is_empty():
            hi = mid
        else:
            lo, rest = mid, left
    return hi, rest.bbox()


def latchup(layout, cell):
    rule = f"LU.b, at most {LU_B_MAX_UM:g} um"
    name = "lu_b_max_um"
    nact, ptap = wells(layout, cell)
    if nact.is_empty():
        return Figure(name, None, LU_B_MAX_UM, rule, False, False,
                      "no N+ Activ in PWell, so no distance to a tie")
    if ptap.is_empty():
        return Figure(name, None, LU_B_MAX_UM, rule, False, True,
                      "N+ Activ in PWell but no substrate tie at all")
    try:
        radius, spot = farthest_from_tie(nact, ptap, _dbu(layout, LU_B_TOLERANCE_UM), _dbu(layout, 1.0))
    except RuleError as error:
        return Figure(name, None, LU_B_MAX_UM, rule, False, False, str(error))
    value = radius * layout.dbu
    return Figure(name, value, LU_B_MAX_UM, rule, radius <= _dbu(layout, LU_B_MAX_UM), True,
                  f"farthest N+ {_where(layout, spot)}")


# ------------------------------------------------------------------------------
# wide-metal spacing
# ------------------------------------------------------------------------------

def _numbered(region):
    """One polygon a merged shape, each with an own number as its property."""
    out = db.Region()
    for number, polygon in enumerate(region.each_merged()):
        out.insert(db.PolygonWithProperties(polygon, {1: number}))
    return out


def wide_space(layout, rule, metal, ind):
    """The narrowest space beside a wide line of one layer (ind: the Ind marker)."""
    label = f"{rule.rule}, at least {rule.space:g} um"
    wide_text = f"line wider than {rule.width:g} um"
    if metal.is_empty():
        return Figure(rule.figure, None, rule.space, label, True, True, f"no {rule.layer} shapes")

    numbered = _numbered(metal)
    base = numbered
    if rule.skip_ind:
        base = numbered.not_(ind, db.Region.NoPropertyConstraint)
    half = _dbu(layout, rule.width / 2)
    wide = base.sized(-half).sized(half)
    if wide.is_empty():
        return Figure(rule.figure, None, rule.space, label, True, True, f"no {wide_text}")

    window = _dbu(layout, SEARCH_FACTOR * rule.space)
    pairs = numbered.separation_check(
        wide, window, False, db.Metrics.Euclidian, None, _dbu(layout, rule.run) + 1, None, True,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False, db.Region.DifferentPropertiesConstraint)
    if pairs.is_empty():
        return Figure(rule.figure, None, rule.space, label, True, True,
                      f"no other shape within {SEARCH_FACTOR * rule.space:g} um of a {wide_text}"
                      f" over a run above {rule.run:g} um")
    worst = min(pairs.each(), key=lambda pair: pair.distance())
    value = worst.distance() * layout.dbu
    passed = worst.distance() >= _dbu(layout, rule.space)
    return Figure(rule.figure, value, rule.space, label, passed, True,
                  f"beside a {wide_text}, {_where(layout, worst.bbox())}")


# ------------------------------------------------------------------------------
# all figures
# ------------------------------------------------------------------------------

def measure(path, top):
    """Every figure of the layout's top cell; an unreadable layout raises RuleError."""
    layout, cell = load(path, top)
    figures = [latchup(layout, cell)]
    metals = {}
    ind = shapes(layout, cell, "Ind")
    for rule in WIDE_RULES:
        if rule.layer not in metals:
            metals[rule.layer] = shapes(layout, cell, rule.layer)
        figures.append(wide_space(layout, rule, metals[rule.layer], ind))
    return figures


def exit_code(figures):
    """0 when every figure is measured and passes, 2 when one is not measured, else 1."""
    if not figures or any(not figure.measured for figure in figures):
        return 2
    return 0 if all(figure.passed for figure in figures) else 1


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m layout.rules GDS TOP", file=sys.stderr)
        return 2
    try:
        figures = measure(*args)
    except RuleError as error:
        print(f"measurement error: {error}", file=sys.stderr)
        return 2
    for figure in figures:
        print(figure.line())
    return exit_code(figures)


if __name__ == "__main__":
    sys.exit(main())
