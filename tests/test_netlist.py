# ==============================================================================
# test_netlist.py : netlist values against their prototypes
# ==============================================================================

import re
from pathlib import Path

import pytest

from meas.transformer import convert, parse_value

ROOT = Path(__file__).resolve().parents[1]

# kit sheet and head resistance of rsil (cornerRES.lib, resistors_mod.lib)
RSIL_SHEET = 7.0
RSIL_HEAD  = 4.5e-6


def rsil_ohms(width, length):
    return RSIL_SHEET * length / (width + 0.01e-6) + 2 * RSIL_HEAD / width


def fields(line):
    """Instance parameters and the name = value pairs of its comment."""
    body, _, comment = line.partition(";")
    params = dict(re.findall(r"(\w+)=([^\s;{}]+)", body))
    notes = dict(re.findall(r"(\w+)=([^\s;]+)", comment))
    return params, notes


def instance(path, name):
    for line in (ROOT / path).read_text().splitlines():
        if line.split()[:1] == [name]:
            return line
    raise AssertionError(f"{name} not found in {path}")


@pytest.mark.parametrize("name", ["XT1", "XT2", "XT3"])
def test_coil_pairs_are_converted_prototypes(name):
    params, notes = fields(instance("cells/alfspan.spice", name))
    prototype = convert(*(parse_value(notes[key]) for key in ("LS0", "LD1", "LD2", "R1", "R2")))

    assert parse_value(params["l1"]) == pytest.approx(prototype.lp1, rel=1e-3)
    assert parse_value(params["l2"]) == pytest.approx(prototype.ls1, rel=1e-3)
    assert parse_value(params["k"]) == pytest.approx(prototype.k, rel=1e-3)


def test_r3_resistors_are_merged_prototype_resistors():
    expected = {}
    for name, stage in (("XT1", "XIN"), ("XT2", "XG2"), ("XT3", "XG3")):
        _, notes = fields(instance("cells/alfspan.spice", name))
        expected[stage] = convert(*(parse_value(notes[key]) for key in ("LS0", "LD1", "LD2", "R1", "R2"))).r3

    r3a, _ = fields(instance("cells/lna_input.spice", "XR3A"))
    assert rsil_ohms(parse_value(r3a["w"]), parse_value(r3a["l"])) == pytest.approx(expected["XIN"], rel=0.01)

    gain, _ = fields(instance("cells/lna_gain.spice", "XR3"))
    assert gain["w"] == "2u"
    for stage in ("XG2", "XG3"):
        params, _ = fields(instance("cells/alfspan_core.spice", stage))
        assert rsil_ohms(2e-6, parse_value(params["r3_l"])) == pytest.approx(expected[stage], rel=0.01)


def test_network_bench_uses_the_first_prototype():
    _, notes = fields(instance("cells/alfspan.spice", "XT1"))
    params, _ = fields(instance("benches/network.sp", "XP1"))

    for key in ("LS0", "LD1", "LD2"):
        assert parse_value(params[key.lower()]) == pytest.approx(parse_value(notes[key]))
    assert rsil_ohms(1e-6, parse_value(params["r1_l"])) == pytest.approx(parse_value(notes["R1"]), rel=0.01)
    assert rsil_ohms(1e-6, parse_value(params["r2_l"])) == pytest.approx(parse_value(notes["R2"]), rel=0.01)


@pytest.mark.parametrize("name", ["XT2", "XT3"])
def test_network_bench_keeps_the_later_networks(name):
    amplifier, _ = fields(instance("cells/alfspan.spice", name))
    bench, _ = fields(instance("benches/network.sp", name))
    for key in ("l1", "l2", "k"):
        assert parse_value(bench[key]) == pytest.approx(parse_value(amplifier[key]))
