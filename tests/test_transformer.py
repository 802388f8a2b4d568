# ==============================================================================
# test_transformer.py : pi prototype to coupled pair conversion
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from meas.transformer import convert, parse_value, star, tee

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NANO = 1e-9

# (LS0, LD1, LD2, R1, R2) with LD1 equal to LD2
EQUAL = [
    (1.0 * NANO, 1.0 * NANO, 1.0 * NANO, 500.0, 500.0),
    (0.6 * NANO, 1.2 * NANO, 1.2 * NANO, 400.0, 600.0),
    (2.2 * NANO, 0.35 * NANO, 0.35 * NANO, 1000.0, 250.0),
]


def deviation(arms, reference):
    return max(abs(a - b) / abs(b) for a, b in zip(arms, reference))


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "meas.transformer", *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# arms and resistor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", EQUAL)
def test_equal_shunts_give_star_exactly(values):
    ls0, ld1, ld2, r1, r2 = values
    result = convert(*values)
    reference = star(ls0, ld1, ld2)

    assert deviation((result.arm_c, result.arm_n, result.tap), reference) < 1e-12
    assert deviation(tee(result.lp1, result.ls1, result.k), reference) < 1e-12
    assert result.r3 == pytest.approx(1 / (1 / r1 + 1 / r2), rel=1e-12)


@pytest.mark.parametrize("values", EQUAL)
def test_aiding_connection_is_flagged(values):
    result = convert(*values)
    arms = tee(result.lp1, result.ls1, result.k, aiding=True)

    assert arms[2] == pytest.approx(-result.m, rel=1e-12)
    assert deviation(arms, star(*values[:3])) > 1.0


def test_published_expressions_unequal_shunts():
    # LS0 = 1 nH, LD1 = 2 nH, LD2 = 3 nH, sum 6 nH
    # k   = 2 / (1 + 2)                = 2/3
    # LP1 = 1 * 3 / ((1/3) * 6)        = 1.5 nH
    # LS1 = 1 * 2 / ((1/3) * 6)        = 1.0 nH
    # M   = (2/3) * sqrt(1.5 * 1.0)    = 0.816497 nH
    # R3  = 400 * 600 / (400 + 600)    = 240 ohm
    result = convert(1 * NANO, 2 * NANO, 3 * NANO, 400.0, 600.0)
    assert result.k == pytest.approx(2 / 3, rel=1e-12)
    assert result.lp1 == pytest.approx(1.5 * NANO, rel=1e-12)
    assert result.ls1 == pytest.approx(1.0 * NANO, rel=1e-12)
    assert result.m == pytest.approx(0.816497 * NANO, rel=1e-6)
    assert result.r3 == pytest.approx(240.0, rel=1e-12)

    # star arms 2/6, 3/6 and 6/6 nH against T arms 0.683503, 0.183503, 0.816497 nH
    assert star(1 * NANO, 2 * NANO, 3 * NANO) == pytest.approx((NANO / 3, NANO / 2, NANO), rel=1e-12)
    error = deviation((result.arm_c, result.arm_n, result.tap), star(1 * NANO, 2 * NANO, 3 * NANO))
    assert math.isfinite(error)
    assert error == pytest.approx(1.0505, rel=1e-3)


def test_swapped_shunts_follow_formulas():
    # LD1 = 3 nH, LD2 = 2 nH: k = 3/4, LP1 = 2 / (1.5) = 4/3 nH, LS1 = 3 / 1.5 = 2 nH
    forward = convert(1 * NANO, 2 * NANO, 3 * NANO, 400.0, 600.0)
    swapped = convert(1 * NANO, 3 * NANO, 2 * NANO, 600.0, 400.0)

    assert swapped.k == pytest.approx(0.75, rel=1e-12)
    assert swapped.lp1 == pytest.approx(4 / 3 * NANO, rel=1e-12)
    assert swapped.ls1 == pytest.approx(2.0 * NANO, rel=1e-12)
    assert swapped.lp1 != pytest.approx(forward.lp1, rel=1e-3)
    assert swapped.ls1 != pytest.approx(forward.ls1, rel=1e-3)
    assert swapped.r3 == pytest.approx(forward.r3, rel=1e-12)


@pytest.mark.parametrize("position", range(5))
@pytest.mark.parametrize("bad", [0.0, -1e-9, float("nan"), float("inf")])
def test_bad_inputs_raise(position, bad):
    values = [1 * NANO, 2 * NANO, 3 * NANO, 400.0, 600.0]
    values[position] = bad
    with pytest.raises(ValueError):
        convert(*values)
    if position < 3:
        with pytest.raises(ValueError):
            star(*values[:3])


# ------------------------------------------------------------------------------
# two-port impedance
# ------------------------------------------------------------------------------

def stamp(matrix, a, b, admittance):
    # node index None is the supply, taken as AC ground
    for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
        if i is not None and j is not None:
            matrix[i, j] += sign * admittance


def prototype_z(omega, ls0, ld1, ld2, r3):
    # nodes ck, nk and the common shunt node p
    y = np.zeros((3, 3), complex)
    stamp(y, 0, 1, 1 / (1j * omega * ls0))
    stamp(y, 0, 2, 1 / (1j * omega * ld1))
    stamp(y, 1, 2, 1 / (1j * omega * ld2))
    stamp(y, 2, None, 1 / r3)
    return np.linalg.inv(y)[:2, :2]


def pair_z(omega, l1, l2, k, r3, aiding=False):
    # nodes ck, nk, xk. Each branch runs from its dotted end, so M enters with a plus sign.
    m = k * math.sqrt(l1 * l2)
    second = (2, 1) if aiding else (1, 2)
    incidence = np.zeros((3, 2))
    incidence[0, 0], incidence[2, 0] = 1, -1
    incidence[second[0], 1], incidence[second[1], 1] = 1, -1
    branch = 1j * omega * np.array([[l1, m], [m, l2]])
    y = incidence @ np.linalg.inv(branch) @ incidence.T
    stamp(y, 2, None, 1 / r3)
    return np.linalg.inv(y)[:2, :2]


def tee_z(omega, arms, r3):
    arm_c, arm_n, tap = arms
    shared = 1j * omega * tap + r3
    return np.array([[1j * omega * arm_c + shared, shared], [shared, 1j * omega * arm_n + shared]])


def relative(z, reference):
    return np.max(np.abs(z - reference) / np.abs(reference))


@pytest.mark.parametrize("frequency", [2e9, 6e9, 10e9])
@pytest.mark.parametrize("values", EQUAL)
def test_impedance_matches_prototype(values, frequency):
    ls0, ld1, ld2, _, _ = values
    omega = 2 * math.pi * frequency
    result = convert(*values)
    reference = prototype_z(omega, ls0, ld1, ld2, result.r3)

    assert relative(pair_z(omega, result.lp1, result.ls1, result.k, result.r3), reference) < 1e-12

    # R3 is common to both, so the wrong sign shows in the transfer reactance
    aiding = pair_z(omega, result.lp1, result.ls1, result.k, result.r3, aiding=True)
    assert aiding[0, 1].imag / reference[0, 1].imag == pytest.approx(-1.0, rel=1e-9)
    assert relative(aiding.imag, reference.imag) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("aiding", [False, True])
def test_tee_agrees_with_coupled_network(aiding):
    omega = 2 * math.pi * 6e9
    l1, l2, k, r3 = 1.5 * NANO, 1.0 * NANO, 0.6, 240.0
    arms = tee(l1, l2, k, aiding=aiding)
    assert relative(tee_z(omega, arms, r3), pair_z(omega, l1, l2, k, r3, aiding=aiding)) < 1e-12


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def test_cli_prints_values():
    done = run_cli("1n", "2n", "3e-9", "400", "0.6k")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(printed) == ["k", "lp1", "ls1", "m", "r3"]
    assert float(printed["k"]) == pytest.approx(2 / 3, rel=1e-5)
    assert float(printed["lp1"]) == pytest.approx(1.5e-9, rel=1e-5)
    assert float(printed["ls1"]) == pytest.approx(1.0e-9, rel=1e-5)
    assert float(printed["m"]) == pytest.approx(0.816497e-9, rel=1e-5)
    assert float(printed["r3"]) == pytest.approx(240.0, rel=1e-5)


@pytest.mark.parametrize("args", [
    (),
    ("1n", "2n", "3n", "400"),
    ("1n", "2n", "3n", "400", "600", "7"),
    ("1n", "2x", "3n", "400", "600"),
    ("1n", "", "3n", "400", "600"),
    ("1n", "2n", "nan", "400", "600"),
    ("1n", "2n", "3n", "-400", "600"),
    ("1n", "0", "3n", "400", "600"),
])
def test_cli_rejects_bad_arguments(args):
    done = run_cli(*args)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "measurement error" in done.stderr


def test_spice_suffixes():
    assert parse_value("1.2n") == pytest.approx(1.2e-9, rel=1e-12)
    assert parse_value("500") == 500.0
    assert parse_value("2MEG") == pytest.approx(2e6, rel=1e-12)
    assert parse_value("3m") == pytest.approx(3e-3, rel=1e-12)
    assert parse_value(".5p") == pytest.approx(0.5e-12, rel=1e-12)
