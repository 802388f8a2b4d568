# ==============================================================================
# test_coilfit.py : coil model fit from EM S-parameters
# ==============================================================================

import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest
import skrf
from skrf.network import y2s

from em import fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQUENCY = np.linspace(0.1e9, 30e9, 300)
SPOTS = (2e9, 6e9, 10e9)

# fitted back from a known network: largest |dS| and relative L and M at the spots
DS_LIMIT = 0.01
L_LIMIT = 0.02
ESR = 2.0  # ohm, in series with every capacitance of the known networks
COUPLINGS = {"coil": (("CP1", "a", "b"),),
             "pair": (("CP1", "c", "x"), ("CP2", "n", "x"), ("CCN", "c", "n"))}


def pair_values(inductance, coupling, resistance, capacitance):
    return {"R01": resistance, "L1": inductance, "LS1": 0.08 * inductance, "RS1": 2.0 * resistance,
            "R02": 1.1 * resistance, "L2": 0.95 * inductance, "LS2": 0.08 * inductance,
            "RS2": 2.2 * resistance, "K1": coupling,
            "CP1": capacitance, "CP2": 0.9 * capacitance, "CCN": 0.5 * capacitance,
            "COXC": 4 * capacitance, "RSUBC": 250.0, "CSUBC": 3 * capacitance,
            "COXN": 4 * capacitance, "RSUBN": 260.0, "CSUBN": 3 * capacitance,
            "COXX": 5 * capacitance, "RSUBX": 240.0, "CSUBX": 3.5 * capacitance}


KNOWN = {
    "coil_lin": ("coil", {"R01": 9.1, "L1": 11.2e-9, "LS1": 0.9e-9, "RS1": 14.0, "CP1": 12e-15,
                          "COXA": 70e-15, "RSUBA": 300.0, "CSUBA": 40e-15,
                          "COXB": 60e-15, "RSUBB": 350.0, "CSUBB": 35e-15}),
    "coil_t1": ("pair", pair_values(9.0e-9, 0.76, 6.0, 8e-15)),
    "coil_t2": ("pair", pair_values(0.4e-9, 0.5, 0.8, 3e-15)),
}


# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------

def known_admittance(kind, values, frequency):
    """Nodal admittance of a pi network with a skin branch at its ports, vss as ground, shape (F, N, N)."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    nodes = fit.PORTS[kind]
    index = {node: number for number, node in enumerate(nodes)}
    windings = fit.WINDINGS[kind]
    y = np.zeros((len(omega), len(nodes), len(nodes)), complex)

    # series branches: R0 + jwL + (RS || jwLS), coupled through M
    branch = np.zeros((len(omega), len(windings), len(windings)), complex)
    for number in range(len(windings)):
        suffix = number + 1
        rs, ls = values[f"RS{suffix}"], values[f"LS{suffix}"]
        skin = rs * 1j * omega * ls / (rs + 1j * omega * ls)
        branch[:, number, number] = values[f"R0{suffix}"] + 1j * omega * values[f"L{suffix}"] + skin
    if len(windings) == 2:
        mutual = values["K1"] * math.sqrt(values["L1"] * values["L2"])
        branch[:, 0, 1] = branch[:, 1, 0] = 1j * omega * mutual
    incidence = np.zeros((len(nodes), len(windings)))
    for number, (start, end) in enumerate(windings):
        incidence[index[start], number] = 1
        incidence[index[end], number] = -1
    y += incidence @ np.linalg.inv(branch) @ incidence.T

    # capacitances between terminals, each with a series resistance so that the
    # network stays lossy to any frequency, as a drawn coil over its substrate is
    for name, first, second in COUPLINGS[kind]:
        part = 1 / (ESR + 1 / (1j * omega * values[name]))
        i, j = index[first], index[second]
        y[:, i, i] += part
        y[:, j, j] += part
        y[:, i, j] -= part
        y[:, j, i] -= part

    # oxide in series with the substrate, to vss
    for node in nodes:
        suffix = node.upper()
        rsub = values[f"RSUB{suffix}"]
        shunt = ESR + 1 / (1j * omega * values[f"COX{suffix}"]) \
            + rsub / (1 + 1j * omega * rsub * values[f"CSUB{suffix}"])
        y[:, index[node], index[node]] += 1 / shunt
    return y



PCELL = {"device": "inductor2", "w": "8.5u", "s": "2.1u", "d": "130.56u", "nr_r": 7, "lvs": ["w", "s", "d", "nr_r"]}


def entry(kind, values):
    found = {"kind": kind,
             "ports": [{"number": number, "pin": pin} for number, pin in enumerate(fit.PORTS[kind], start=1)],
             "windings": [{"from": start, "to": end, "dc_ohm": values[f"R0{number}"]}
                          for number, (start, end) in enumerate(fit.WINDINGS[kind], start=1)]}
    if kind == "coil":
        found["pcell"] = PCELL
    return found


def write_case(folder, known=KNOWN):
    entries = {}
    for cell, (kind, values) in known.items():
        y = known_admittance(kind, values, FREQUENCY)
        network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"),
                               s=y2s(y, z0=50.0), z0=50.0)
        network.write_touchstone(cell, dir=str(folder))
        entries[cell] = entry(kind, values)
    (folder / "coils.json").write_text(json.dumps(entries, indent=1))
    return folder / "coils.json"


def run_fit(coils, output):
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "em.fit", str(coils), str(output)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def read_models(path):
    """Element values of each subcircuit, with those of the subcircuits it calls."""
    models, calls, current = {}, {}, None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = fields[1]
            models.setdefault(current, {})
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("X"):
            calls.setdefault(current, []).append([field for field in fields if "=" not in field][-1])
        elif current is not None:
            models[current][fields[0]] = float(fields[-1])
    for name, called in calls.items():
        for other in called:
            models[name].update(models.get(other, {}))
    return models


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coilfit")
    coils = write_case(folder)
    output = folder / "coil_models.spice"
    done = run_fit(coils, output)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in done.stdout.splitlines())}
    return folder, output, figures, read_models(output)


# ------------------------------------------------------------------------------
# fit of known networks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", list(KNOWN))
def test_known_network_is_fitted_back(fitted, cell):
    folder, _, figures, _ = fitted
    kind, known = KNOWN[cell]
    assert figures[f"{cell}_ds_max"] < DS_LIMIT
    assert figures[f"{cell}_l_error_2_10ghz"] < L_LIMIT

    coil = next(coil for coil in fit.load(folder / "coils.json") if coil["cell"] == cell)
    if kind == "pair":
        coil["mutual"] = fit.check_sign(coil)
    found = fit.response(coil, fit.fit(coil), np.array(SPOTS))
    expected = known_admittance(kind, known, SPOTS)
    for number in range(len(fit.WINDINGS[kind])):
        reference = fit.inductance(np.array(SPOTS), fit.winding_impedance(kind, expected, number))
        model = fit.inductance(np.array(SPOTS), fit.winding_impedance(kind, found, number))
        assert np.max(np.abs(model / reference - 1)) < L_LIMIT
    if kind == "pair":
        reference = fit.inductance(np.array(SPOTS), fit.mutual_impedance(expected))
        model = fit.inductance(np.array(SPOTS), fit.mutual_impedance(found))
        assert np.max(np.abs(model / reference - 1)) < L_LIMIT
        assert figures[f"{cell}_m_nh"] > 0


def test_dc_resistance_is_pinned(fitted):
    _, _, figures, _ = fitted
    for cell, (kind, known) in KNOWN.items():
        for number in range(1, len(fit.WINDINGS[kind]) + 1):
            assert figures[f"{cell}_dc{number}_ohm"] == pytest.approx(known[f"R0{number}"], rel=fit.DC_MATCH)


def test_dc_pins_are_positive(fitted):
    _, _, _, models = fitted
    for values in models.values():
        assert all(value > 0 for name, value in values.items() if name.startswith(("RDC", "CDC")))


def test_header_names_the_run(fitted):
    folder, output, _, _ = fitted
    text = output.read_text()
    head = text.split(".subckt")[0]
    assert "Generated by em/fit.py" in "\n".join(text.splitlines()[:6])
    assert "Do not edit" in head
    assert fit.digest(folder / "coils.json") in head
    for cell, (kind, _) in KNOWN.items():
        assert fit.digest(folder / f"{cell}.s{len(fit.PORTS[kind])}p") in head
    assert ".subckt coil_lin_em a b vss" in text
    assert ".subckt coil_t1_em c x n vss" in text
    assert ".subckt coil_t2_em c x n vss" in text
    assert (folder / "fit.txt").is_file()


def test_drawn_cell_netlist_and_kit_device_add_up_to_the_model(fitted):
    folder, output, _, models = fitted
    sizes = "w=8.5u s=2.1u d=130.56u nr_r=7"
    text = output.read_text()
    assert f".subckt inductor2 a b sub {sizes}\nXM     a b sub coil_lin_em\n" in text
    layout = (folder / "coil_lin_layout.spice").read_text()
    assert f"XL1    a b vss inductor2 {sizes}" in layout
    wiring = read_models(folder / "coil_lin_layout.spice")["coil_lin"]
    device = models["inductor2"]
    assert sorted(wiring) == ["CWA", "CWB"] and all(value > 0 for value in wiring.values())
    for node in "AB":
        assert device[f"CN{node}"] == -wiring[f"CW{node}"]
    # at 0.1 GHz the known network's substrate resistor is far below its capacitor's
    # reactance, so a's capacitance to the substrate is its oxide capacitance
    known = KNOWN["coil_lin"][1]
    assert wiring["CWA"] == pytest.approx(known["COXA"], rel=0.01)


# ------------------------------------------------------------------------------
# refused input
# ------------------------------------------------------------------------------

def test_series_aiding_pair_is_refused(tmp_path):
    known = dict(KNOWN)
    kind, values = known["coil_t2"]
    known["coil_t2"] = (kind, dict(values, K1=-values["K1"]))
    output = tmp_path / "coil_models.spice"
    done = run_fit(write_case(tmp_path, known), output)

    assert done.returncode != 0
    assert "coil_t2" in done.stderr and "M = -" in done.stderr
    assert not output.exists()
    assert not (tmp_path / "fit.txt").exists()


def garble_touchstone(folder):
    (folder / "coil_lin.s2p").write_text("# GHz S RI R 50\n0.1 0.5 0.1 junk\n")


def drop_key(folder):
    coils = json.loads((folder / "coils.json").read_text())
    del coils["coil_t1"]["windings"][1]["dc_ohm"]
    (folder / "coils.json").write_text(json.dumps(coils))


def drop_coil(folder):
    coils = json.loads((folder / "coils.json").read_text())
    del coils["coil_t2"]
    (folder / "coils.json").write_text(json.dumps(coils))


def wrong_port_count(folder):
    (folder / "coil_t1.s3p").unlink()
    (folder / "coil_t1.s2p").write_bytes((folder / "coil_lin.s2p").read_bytes())


def insert_nan(folder):
    path = folder / "coil_t2.s3p"
    lines = path.read_text().splitlines()
    data = [number for number, line in enumerate(lines) if line and line[0] not in "!#"]
    fields = lines[data[5]].split()
    fields[1] = "nan"
    lines[data[5]] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, cell", [
    (garble_touchstone, "coil_lin"),
    (drop_key, "coil_t1"),
    (drop_coil, "coil_t2"),
    (wrong_port_count, "coil_t1"),
    (insert_nan, "coil_t2"),
])
def test_bad_input_stops_the_fit(tmp_path, damage, cell):
    coils = write_case(tmp_path)
    damage(tmp_path)
    output = tmp_path / "coil_models.spice"
    done = run_fit(coils, output)

    assert done.returncode != 0
    assert cell in done.stderr
    assert not output.exists()


def test_fit_outside_its_limit_fails(tmp_path, monkeypatch):
    coils = fit.load(write_case(tmp_path))
    lin = next(coil for coil in coils if coil["cell"] == "coil_lin")
    monkeypatch.setattr(fit, "DS_LIMIT", 0.0)
    with pytest.raises(fit.FitError, match="coil_lin: no passive vector fit"):
        fit.fit(lin)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

DECK = """\
* coil impedance at one frequency
.include {models}
.option temp=27
X1 {nodes} {subckt}
I1 0 drive dc 0 ac 1
VX ground 0 0
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
print v(drive)
.endc
.end
"""


@pytest.mark.parametrize("cell, nodes", [
    ("coil_lin", "drive ground ground"),
    ("coil_t1", "drive ground open ground"),
])
def test_written_file_runs_in_ngspice(fitted, tmp_path, cell, nodes):
    _, output, _, models = fitted
    frequency = 6e9
    deck = tmp_path / "coil.sp"
    deck.write_text(DECK.format(models=output, nodes=nodes, subckt=f"{cell}_em", frequency=frequency))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    printed = [line for line in done.stdout.splitlines() if line.startswith("v(drive) = ")]
    assert printed, done.stdout
    real, imaginary = printed[-1].split(" = ")[1].split(",")
    simulated = complex(float(real), float(imaginary))

    kind, known = KNOWN[cell]
    y = known_admittance(kind, known, [frequency])
    expected = fit.winding_impedance(kind, y, 0)[0]
    assert abs(simulated / expected - 1) < 0.02
