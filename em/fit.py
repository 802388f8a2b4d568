# ==============================================================================
# fit.py : models of the drawn coils from their EM data
# ==============================================================================

# Each coil's S-parameters are vector fitted by scikit-rf, with passivity
# enforced, and written as a SPICE state-space circuit. The EM band starts at
# 0.1 GHz, where the solver's surface conductor model reads less resistance
# than the drawn metal has at DC, so each winding's DC resistance is pinned to
# the layout's by a series resistor bypassed by a capacitor, whose corner lies
# below the EM band. A pair whose mutual inductance, the tap branch of its
# T-equivalent, is not positive is refused.

import hashlib
import json
import math
import os
import sys
import tempfile
import warnings
from pathlib import Path

import numpy as np
import skrf
from skrf.network import s2y, y2s
from skrf.vectorFitting import VectorFitting

from em.figures import open_pair, self_resonance

# ------------------------------------------------------------------------------
# cells and model pins
# ------------------------------------------------------------------------------

CELLS     = {"coil_lin": "coil", "coil_t1": "pair", "coil_t2": "pair"}
PORTS     = {"coil": ("a", "b"),        "pair": ("c", "n", "x")}
PINS      = {"coil": ("a", "b", "vss"), "pair": ("c", "x", "n", "vss")}
WINDINGS  = {"coil": (("a", "b"),),     "pair": (("c", "x"), ("n", "x"))}

Z0          = 50.0
BELOW       = 0.8          # L and Q errors are taken below this fraction of self-resonance
AMPLIFIER   = (2e9, 10e9)  # and again over the amplifier's band
CORNER      = 20e6         # of each DC pin's bypass, well below the EM band
PASSIVITY   = 400          # samples of the passivity enforcement
DS_LIMIT    = 0.01         # largest error of any S entry over the EM band
ORDERS      = [(1, 2), (2, 3), (2, 4), (3, 6), (4, 8), (6, 12), (8, 16)]  # real and complex pole pairs tried
DC_MATCH    = 1e-3         # a fit this near the drawn DC resistance needs no pin


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# helpers on admittance matrices
# ------------------------------------------------------------------------------

def winding_impedance(kind, y, number):
    """Input impedance of one winding, its far end grounded and the other port open."""
    if kind == "coil":
        return 1 / y[:, 0, 0]
    return open_pair(y)[:, number, number]


def mutual_impedance(y):
    """Z between c and n with x grounded."""
    return open_pair(y)[:, 0, 1]


def inductance(frequency, impedance):
    return impedance.imag / (2 * np.pi * frequency)


def quality(impedance):
    return impedance.imag / impedance.real


# ------------------------------------------------------------------------------
# input
# ------------------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def require(entry, key, cell, where="entry"):
    if not isinstance(entry, dict) or key not in entry:
        raise FitError(f"{cell}: {where} has no key {key!r}")
    return entry[key]


def positive(value, cell, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise FitError(f"{cell}: {what} must be a positive number, got {value!r}")
    return float(value)


def read_touchstone(cell, kind, folder):
    ports = len(PORTS[kind])
    path = folder / f"{cell}.s{ports}p"
    if not path.is_file():
        others = sorted(folder.glob(f"{cell}.s*p"))
        if not others:
            raise FitError(f"{cell}: no Touchstone {path}")
        path = others[0]
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise FitError(f"{cell}: {path} is not a readable Touchstone ({error})") from None
    if network.nports != ports:
        raise FitError(f"{cell}: {path} has {network.nports} ports, a {kind} needs {ports}")

    frequency = np.asarray(network.f, float)
    if not (np.all(np.isfinite(network.s)) and np.all(np.isfinite(frequency))
            and np.all(np.isfinite(network.z0))):
        raise FitError(f"{cell}: {path} holds non-finite values")
    if len(frequency) < 10 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{cell}: {path} needs at least 10 rising, positive frequencies")
    y = network.y
    if not np.all(np.isfinite(y)):
        raise FitError(f"{cell}: {path} has no finite admittance matrix")
    return path, frequency, y, np.asarray(network.s)


def read_coil(cell, entry, folder):
    kind = require(entry, "kind", cell)
    if kind not in PORTS:
        raise FitError(f"{cell}: kind {kind!r} is neither coil nor pair")
    if cell in CELLS and CELLS[cell] != kind:
        raise FitError(f"{cell}: kind {kind!r}, expected {CELLS[cell]!r}")

    ports = require(entry, "ports", cell)
    if not isinstance(ports, list) or len(ports) != len(PORTS[kind]):
        raise FitError(f"{cell}: a {kind} needs {len(PORTS[kind])} ports")
    for number, (port, pin) in enumerate(zip(ports, PORTS[kind]), start=1):
        found = (require(port, "number", cell, "port"), require(port, "pin", cell, "port"))
        if found != (number, pin):
            raise FitError(f"{cell}: port {number} must be pin {pin}, got {found}")

    windings = require(entry, "windings", cell)
    if not isinstance(windings, list) or len(windings) != len(WINDINGS[kind]):
        raise FitError(f"{cell}: a {kind} needs {len(WINDINGS[kind])} windings")
    resistance = []
    for winding, (start, end) in zip(windings, WINDINGS[kind]):
        found = (require(winding, "from", cell, "winding"), require(winding, "to", cell, "winding"))
        if found != (start, end):
            raise FitError(f"{cell}: winding must run from {start} to {end}, got {found}")
        resistance.append(positive(require(winding, "dc_ohm", cell, "winding"), cell,
                                   f"dc_ohm of winding {start}-{end}"))

    path, frequency, y, scattering = read_touchstone(cell, kind, folder)
    solve = {}
    report = folder / f"{cell}.json"
    if report.is_file():
        try:
            settings = json.loads(report.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise FitError(f"{cell}: {report} is not readable ({error})") from None
        if isinstance(settings, dict):
            solve = {key: value for key, value in settings.items()
                     if isinstance(value, (int, float, str)) and not isinstance(value, bool)}
    found = {"cell": cell, "kind": kind, "path": path, "hash": digest(path), "solve": solve,
             "frequency": frequency, "y": y, "s": scattering, "dc_ohm": resistance}
    pcell = entry.get("pcell")
    if kind == "coil" and pcell:
        try:
            found["pcell"] = {"device": str(pcell["device"]),
                              "params": " ".join(f"{key}={pcell[key]}" for key in pcell["lvs"])}
        except (KeyError, TypeError) as error:
            raise FitError(f"{cell}: pcell entry without device or lvs sizes ({error})") from None
    return found


def load(coils_path):
    coils_path = Path(coils_path)
    try:
        data = json.loads(coils_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{coils_path}: not readable ({error})") from None
    if not isinstance(data, dict):
        raise FitError(f"{coils_path}: expected an object of coils")
    for cell in CELLS:
        if cell not in data:
            raise FitError(f"{cell}: missing from {coils_path}")
    return [read_coil(cell, entry, coils_path.parent) for cell, entry in data.items()]


# ------------------------------------------------------------------------------
# sign check
# ------------------------------------------------------------------------------

def low_mutual(coil):
    frequency, y = coil["frequency"], coil["y"]
    resonances = [self_resonance(frequency, winding_impedance("pair", y, n)) for n in range(2)]
    resonances = [value for value in resonances if value]
    limit = 0.25 * min(resonances) if resonances else 0.25 * frequency[-1]
    low = frequency <= max(limit, frequency[min(4, len(frequency) - 1)])
    return float(np.median(inductance(frequency[low], mutual_impedance(y[low]))))


def check_sign(coil):
    mutual = low_mutual(coil)
    if not mutual > 0:
        raise FitError(f"{coil['cell']}: M = {mutual:.4g} H at low frequency is not positive, "
                       "the windings are connected series-aiding")
    return mutual



# ------------------------------------------------------------------------------
# fit
# ------------------------------------------------------------------------------

def vector_fit(coil):
    """The lowest model order that fits within DS_LIMIT and is passive, or made so."""
    frequency, s = coil["frequency"], coil["s"]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=coil["cell"])
    tried = []
    for real, complex_poles in ORDERS:
        for spacing in ("lin", "log"):
            model = VectorFitting(network)
            with warnings.catch_warnings(record=True) as caught:
                warnings.simplefilter("always")
                try:
                    model.vector_fit(n_poles_real=real, n_poles_cmplx=complex_poles, init_pole_spacing=spacing)
                    if not model.is_passive():
                        model.passivity_enforce(n_samples=PASSIVITY)
                except (ValueError, np.linalg.LinAlgError) as error:
                    tried.append(f"{real}+{complex_poles} {spacing}: {error}")
                    continue
            passive, error = model.is_passive(), s_error(model, network)
            if passive and error <= DS_LIMIT:
                notes = sorted({str(item.message).split(".")[0] for item in caught})
                return model, notes
            tried.append(f"{real}+{complex_poles} {spacing}: {'passive' if passive else 'not passive'}, "
                         f"|dS| {error:.3g}")
    raise FitError(f"{coil['cell']}: no passive vector fit within |dS| {DS_LIMIT:g} ({'; '.join(tried)})")


def s_error(model, network):
    ports = network.nports
    return max(float(np.max(np.abs(model.get_model_response(i, j, network.f) - network.s[:, i, j])))
               for i in range(ports) for j in range(ports))


def model_y(model, frequency):
    """Admittance of the vector-fitted ports, shape (F, N, N)."""
    ports = model.network.nports
    s = np.zeros((len(frequency), ports, ports), complex)
    for i in range(ports):
        for j in range(ports):
            s[:, i, j] = model.get_model_response(i, j, np.asarray(frequency, float))
    return s2y(s, z0=Z0)


def pins(coil, model):
    """Series resistors that take each winding's DC resistance to the drawn one."""
    y = model_y(model, np.array([0.0]))
    found = []
    for number in range(len(WINDINGS[coil["kind"]])):
        fitted = winding_impedance(coil["kind"], y, number)[0].real
        extra = coil["dc_ohm"][number] - fitted
        if abs(extra) <= DC_MATCH * coil["dc_ohm"][number]:
            found.append(None)
            continue
        if not extra > 0:
            raise FitError(f"{coil['cell']}: the fit's DC resistance of winding {number + 1} is "
                           f"{fitted:.4g} ohm, at or over the drawn {coil['dc_ohm'][number]:.4g} ohm")
        found.append((extra, 1 / (2 * math.pi * CORNER * extra)))
    return found


def pinned_y(kind, y, dc_pins, frequency):
    """Ports behind the DC pins: a series resistor with its bypass at c and n, or at a."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    ports = y.shape[1]
    g = np.full((len(omega), ports), 1e9, complex)
    for number, pin in enumerate(dc_pins):
        if pin:
            g[:, number] = 1 / pin[0] + 1j * omega * pin[1]
    series = np.zeros_like(y)
    for port in range(ports):
        series[:, port, port] = g[:, port]
    return series - series @ np.linalg.inv(series + y) @ series


def fit(coil):
    model, notes = vector_fit(coil)
    dc_pins = pins(coil, model)
    return {"model": model, "pins": dc_pins, "notes": notes}


def response(coil, result, frequency):
    return pinned_y(coil["kind"], model_y(result["model"], frequency), result["pins"], frequency)


def worst(found, expected):
    return float(np.max(np.abs(found - expected) / np.abs(expected)))


def errors(coil, result):
    kind, frequency, target = coil["kind"], coil["frequency"], coil["y"]
    model = response(coil, result, frequency)
    figures = {"ds": float(np.max(np.abs(y2s(model, z0=Z0) - coil["s"]))),
               "l_error": 0.0, "q_error": 0.0, "l_error_band": 0.0, "q_error_band": 0.0, "srf": []}
    for number in range(len(WINDINGS[kind])):
        measured = winding_impedance(kind, target, number)
        fitted = winding_impedance(kind, model, number)
        srf = self_resonance(frequency, measured)
        figures["srf"].append(srf)
        band = frequency < BELOW * srf if srf else np.ones(len(frequency), bool)
        if not band.any():
            continue
        figures["l_error"] = max(figures["l_error"], worst(inductance(frequency[band], fitted[band]),
                                                           inductance(frequency[band], measured[band])))
        figures["q_error"] = max(figures["q_error"], worst(quality(fitted[band]), quality(measured[band])))
        band &= (frequency >= AMPLIFIER[0]) & (frequency <= AMPLIFIER[1])
        if band.any():
            figures["l_error_band"] = max(figures["l_error_band"], worst(inductance(frequency[band], fitted[band]),
                                                                         inductance(frequency[band], measured[band])))
            figures["q_error_band"] = max(figures["q_error_band"], worst(quality(fitted[band]), quality(measured[band])))
    dc = response(coil, result, np.array([0.0]))
    figures["dc_ohm"] = [float(winding_impedance(kind, dc, n)[0].real) for n in range(len(WINDINGS[kind]))]
    return figures


# ------------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------------

def state_space(coil, result):
    """scikit-rf's circuit of the fit, renamed, with a reference pin for each port."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "model.sp"
        result["model"].write_spice_subcircuit_s(str(path), fitted_model_name=f"{coil['cell']}_vf",
                                                 create_reference_pins=True)
        lines = path.read_text().splitlines()
    kept = []
    for line in lines:
        if not line.strip() or line.startswith(("* EQUIVALENT", "* Created")):
            continue
        fields = line.split()
        # ngspice raises a resistor under 1e-12 ohm to that value, which moves every
        # pole above 160 GHz, so a pole's resistor becomes the conductance it is
        if fields[0].startswith("Rp") and len(fields) == 4:
            name, first, second, value = fields
            line = f"G{name[1:]}_g {first} {second} {first} {second} {1 / float(value):.16g}"
        kept.append(line)
    return kept


def netlist(coil, result):
    kind, cell = coil["kind"], coil["cell"]
    ports = PORTS[kind]
    inner = {node: f"{node}i" for node, pin in zip(ports, result["pins"]) if pin}
    calls = " ".join(f"{inner.get(node, node)} vss" for node in ports)
    lines = [f".subckt {cell}_em {' '.join(PINS[kind])}",
             f"* state-space circuit of the fit, port order {' '.join(ports)}",
             f"XVF    {calls} {cell}_vf",
             "* each winding's DC resistance pinned to the drawn one"]
    for node, pin in zip(ports, result["pins"]):
        if not pin:
            lines.append(f"* {node}: the fit holds the drawn DC resistance itself")
            continue
        resistance, capacitance = pin
        lines.append(f"{'RDC' + node.upper():<7}{node:<6}{inner[node]:<6}{resistance:.9e}")
        lines.append(f"{'CDC' + node.upper():<7}{node:<6}{inner[node]:<6}{capacitance:.9e}")
    lines.append(f".ends {cell}_em")
    lines += [""] + state_space(coil, result)
    pcell = coil.get("pcell")
    if pcell:
        lines += ["", "* the kit device at the one drawn size, for the drawn cell's own netlist, which carries",
                  "* the coil's capacitance to the substrate as wiring: it is taken back out here",
                  f".subckt {pcell['device']} a b sub {pcell['params']}",
                  f"{'XM':<7}a b sub {cell}_em"]
        for node, value in zip(ports, substrate_capacitance(coil)):
            lines.append(f"{'CN' + node.upper():<7}{node:<6}{'sub':<6}{-value:.9e}")
        lines.append(f".ends {pcell['device']}")
    return lines


def substrate_capacitance(coil):
    """Each terminal's capacitance to the frame at the EM band's lowest frequency."""
    y, omega = coil["y"][0], 2 * math.pi * coil["frequency"][0]
    found = [float(np.sum(y[number]).imag / omega) for number in range(len(PORTS[coil["kind"]]))]
    if not all(value > 0 for value in found):
        raise FitError(f"{coil['cell']}: no positive capacitance to the substrate at the lowest frequency")
    return found


def layout_netlist(coil, header):
    """The drawn cell as the kit's LVS deck reads it: the device, and its capacitance to the substrate."""
    cell, pcell = coil["cell"], coil["pcell"]
    lines = [f"* {line}".rstrip() for line in header] + ["", f".subckt {cell} a b vss",
             f"{'XL1':<7}a b vss {pcell['device']} {pcell['params']}",
             "* capacitance to the substrate from the EM solve at its lowest frequency"]
    for node, value in zip(PORTS[coil["kind"]], substrate_capacitance(coil)):
        lines.append(f"{'CW' + node.upper():<7}{node:<6}{'vss':<6}{value:.9e}")
    lines.append(f".ends {cell}")
    return lines


def shown(path):
    relative = os.path.relpath(path)
    return str(path) if relative.startswith("..") else relative


def summary(coils_path, coils, results):
    lines = ["Generated by em/fit.py from the EM run below. Do not edit, fit again instead.", "",
             f"{'coils':<10} {shown(coils_path)}  sha256 {digest(coils_path)}"]
    for coil in coils:
        lines.append(f"{coil['cell']:<10} {shown(coil['path'])}  sha256 {coil['hash']}")
        if coil["solve"]:
            settings = ", ".join(f"{key} {value}" for key, value in coil["solve"].items())
            lines.append(f"{'':<10} solve: {settings}")

    lines += ["", f"Fit error over the EM band, L and Q below {BELOW:g} of self-resonance, and within that"
              f" from {AMPLIFIER[0] / 1e9:g} to {AMPLIFIER[1] / 1e9:g} GHz:", "",
              f"{'cell':<10} {'band (GHz)':>12} {'|dS| max':>9} {'L error':>8} {'Q error':>8} "
              f"{'L 2-10':>8} {'Q 2-10':>8} {'SRF (GHz)':>12} {'poles':>6} {'DC ohm':>12}"]
    for coil in coils:
        result, figures = results[coil["cell"]]
        band = f"{coil['frequency'][0] / 1e9:g}-{coil['frequency'][-1] / 1e9:g}"
        resonances = "/".join(f"{value / 1e9:.2f}" if value else "-" for value in figures["srf"])
        ohms = "/".join(f"{value:.3f}" for value in figures["dc_ohm"])
        lines.append(f"{coil['cell']:<10} {band:>12} {figures['ds']:>9.4f} "
                     f"{100 * figures['l_error']:>7.2f}% {100 * figures['q_error']:>7.2f}% "
                     f"{100 * figures['l_error_band']:>7.2f}% {100 * figures['q_error_band']:>7.2f}% "
                     f"{resonances:>12} {len(result['model'].poles):>6} {ohms:>12}")
    for coil in coils:
        for note in results[coil["cell"]][0]["notes"]:
            lines.append(f"{coil['cell']}: scikit-rf warned on the way: {note}")
    lines.append("Every model passes scikit-rf's passivity test after the fit and any enforcement.")
    return lines


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    os.replace(temporary, path)


def figures_of(coil, result, figures):
    cell = coil["cell"]
    printed = {f"{cell}_ds_max": figures["ds"], f"{cell}_l_error": figures["l_error"],
               f"{cell}_q_error": figures["q_error"], f"{cell}_l_error_2_10ghz": figures["l_error_band"],
               f"{cell}_q_error_2_10ghz": figures["q_error_band"], f"{cell}_poles": len(result["model"].poles)}
    for number, value in enumerate(figures["dc_ohm"], start=1):
        printed[f"{cell}_dc{number}_ohm"] = value
    if coil["kind"] == "pair":
        printed[f"{cell}_m_nh"] = coil["mutual"] * 1e9
    return printed


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def run(coils_path, output_path):
    coils = load(coils_path)
    for coil in coils:
        if coil["kind"] == "pair":
            coil["mutual"] = check_sign(coil)

    results = {}
    for coil in coils:
        result = fit(coil)
        results[coil["cell"]] = (result, errors(coil, result))

    header = summary(coils_path, coils, results)
    rule = "* " + "=" * 78
    text = [rule, f"* {Path(output_path).name} : generated EM models of the drawn coils", rule, ""]
    text += [f"* {line}".rstrip() for line in header]
    for coil in coils:
        text += [""] + netlist(coil, results[coil["cell"]][0])
    write_atomic(output_path, "\n".join(text) + "\n")
    for coil in coils:
        if "pcell" in coil:
            title = [rule, f"* {coil['cell']}_layout.spice : generated netlist of the drawn {coil['cell']}", rule, ""]
            write_atomic(Path(output_path).with_name(f"{coil['cell']}_layout.spice"),
                         "\n".join(title + layout_netlist(coil, header)) + "\n")

    report = header + [""]
    printed = {}
    for coil in coils:
        result, figures = results[coil["cell"]]
        report += ["", f"{coil['cell']}_em: {len(result['model'].poles)} poles, DC pins "
                   + ", ".join(f"{pin[0]:.4g} ohm with {pin[1]:.4g} F" if pin else "none" for pin in result["pins"])]
        printed.update(figures_of(coil, result, figures))
    write_atomic(Path(coils_path).parent / "fit.txt", "\n".join(report) + "\n")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m em.fit COILS_JSON OUTPUT_SPICE", file=sys.stderr)
        sys.exit(2)
    try:
        run(Path(argv[0]), Path(argv[1]))
    except FitError as error:
        print(f"fit error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
