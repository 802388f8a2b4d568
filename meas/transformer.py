# ==============================================================================
# transformer.py : pi-peaking prototype to one coupled coil pair
# ==============================================================================

# Conversion after H. Nam and J.-D. Park, "1-13GHz Wideband LNA utilizing a
# Transformer as a Compact Inter-stage Network in 65nm CMOS", section II.B,
# equations (1) to (4). The inductors convert exactly only for LD1 equal to
# LD2, and the merge of R1 and R2 into R3 is always an approximation.

import math
import re
from dataclasses import dataclass

from meas.wrdata import MeasurementError, emit, guarded


# ------------------------------------------------------------------------------
# conversion
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Conversion:
    k: float
    lp1: float
    ls1: float
    m: float
    r3: float

    @property
    def arm_c(self):
        return self.lp1 - self.m

    @property
    def arm_n(self):
        return self.ls1 - self.m

    @property
    def tap(self):
        return self.m


def _check(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value}")


def convert(ls0, ld1, ld2, r1, r2):
    _check(ls0=ls0, ld1=ld1, ld2=ld2, r1=r1, r2=r2)
    total = ls0 + ld1 + ld2
    k = ld1 / (ls0 + ld1)
    lp1 = ls0 * ld2 / ((1 - k) * total)
    ls1 = ls0 * ld1 / ((1 - k) * total)
    return Conversion(k=k, lp1=lp1, ls1=ls1, m=k * math.sqrt(lp1 * ls1), r3=r1 * r2 / (r1 + r2))


def star(ls0, ld1, ld2):
    """Star arms (arm_c, arm_n, tap) of the delta LD1, LS0, LD2."""
    _check(ls0=ls0, ld1=ld1, ld2=ld2)
    total = ls0 + ld1 + ld2
    return ld1 * ls0 / total, ls0 * ld2 / total, ld1 * ld2 / total


def tee(l1, l2, k, aiding=False):
    """T arms (arm_c, arm_n, tap) of a coupled pair as the netlist connects it.

    The default is L1 from ck to xk and L2 from nk to xk with both dots at
    ck and nk, which puts +M in the tap. aiding=True is the series-aiding
    tapped coil (L2 from xk to nk, dot at xk), whose tap is -M.
    """
    m = k * math.sqrt(l1 * l2)
    if aiding:
        return l1 + m, l2 + m, -m
    return l1 - m, l2 - m, m


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def parse_value(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"not a value: {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@guarded
def main(argv):
    names = ("LS0", "LD1", "LD2", "R1", "R2")
    if len(argv) != len(names):
        raise MeasurementError(f"expected {len(names)} values ({' '.join(names)}), got {len(argv)}")
    values = [parse_value(text) for text in argv]
    try:
        result = convert(*values)
    except ValueError as error:
        raise MeasurementError(str(error)) from None

    for name in ("k", "lp1", "ls1", "m", "r3"):
        emit(name, getattr(result, name))


if __name__ == "__main__":
    main()
