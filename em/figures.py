# ==============================================================================
# figures.py : inductance, Q and coupling from a coil's S-parameters
# ==============================================================================

import math
import sys

import numpy as np
import skrf

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SPOTS_GHZ    = (2.0, 6.0, 10.0)
FLAT_SEARCH  = 0.6     # fraction of the self-resonance searched for the flattest L
FLAT_WINDOW  = 0.2     # GHz each side of a point for the slope of L
ABOVE        = "above self-resonance"
NONE_IN_BAND = "none in band"

# ------------------------------------------------------------------------------
# Impedances
# ------------------------------------------------------------------------------


def coil_impedance(network):
    """Impedance at a with b grounded."""
    if network.nports != 2:
        raise ValueError(f"{network.name}: a coil has 2 ports, found {network.nports}")
    return 1.0 / network.y[:, 0, 0]


def open_pair(y):
    """Open-circuit Z of c and n with x grounded, from a pair's admittance matrices."""
    return np.linalg.inv(y[:, :2, :2])


def pair_impedance(network):
    """Open-circuit Z of c and n with x grounded, as an array of 2 by 2 matrices."""
    if network.nports != 3:
        raise ValueError(f"{network.name}: a pair has 3 ports, found {network.nports}")
    return open_pair(network.y)

# ------------------------------------------------------------------------------
# Helpers on sampled curves
# ------------------------------------------------------------------------------


def self_resonance(frequency, impedance):
    """First frequency where Im(Z) falls through zero, or None within the band."""
    reactance = impedance.imag
    for index in range(1, len(frequency)):
        if reactance[index - 1] > 0 >= reactance[index]:
            low, high = reactance[index - 1], reactance[index]
            share = low / (low - high)
            return frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
    return None


def interpolate(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at / 1e9:g} GHz lies outside the band")
    return np.interp(at, frequency, values.real) + 1j * np.interp(at, frequency, values.imag)


def flattest_index(frequency, inductances, stop):
    """Index below stop where every curve of L(f) has its smallest relative slope.

    A slope is taken over FLAT_WINDOW each side, so that sampling noise at the
    low end of the band does not pass for a flat stretch.
    """
    span = FLAT_WINDOW * 1e9
    best, best_slope = None, math.inf
    for index, centre in enumerate(frequency):
        if centre - span < frequency[0] or centre + span > stop:
            continue
        low = np.searchsorted(frequency, centre - span)
        high = np.searchsorted(frequency, centre + span, side="right") - 1
        if high - low < 2:
            continue
        slopes = []
        for curve in inductances:
            if min(curve[low], curve[index], curve[high]) <= 0:
                break
            slopes.append(abs(curve[high] - curve[low]) / curve[index] / (frequency[high] - frequency[low]))
        else:
            if max(slopes) < best_slope:
                best, best_slope = index, max(slopes)
    if best is None:
        raise ValueError("no stretch of positive inductance below the self-resonance")
    return best


def search_limit(frequency, resonances):
    found = [value for value in resonances if value is not None]
    return FLAT_SEARCH * min(found) if found else frequency[-1]


def own_capacitance(resonance, inductance):
    if resonance is None:
        return None
    omega = 2 * math.pi * resonance
    return 1.0 / (omega ** 2 * inductance)


def spot_label(ghz):
    return f"{ghz:g}GHz"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def winding_figures(omega, impedance):
    if impedance.imag <= 0:
        return ABOVE, ABOVE
    return impedance.imag / omega * 1e9, impedance.imag / impedance.real


def coil_figures(network):
    """L, Q, self-resonance and own capacitance of a two-port coil."""
    frequency = network.f
    impedance = coil_impedance(network)
    inductance = impedance.imag / (2 * np.pi * frequency)
    resonance = self_resonance(frequency, impedance)

    result = {}
    for ghz in SPOTS_GHZ:
        omega = 2 * math.pi * ghz * 1e9
        value = interpolate(frequency, impedance, ghz * 1e9)
        result[f"L_{spot_label(ghz)}_nH"], result[f"Q_{spot_label(ghz)}"] = winding_figures(omega, value)

    flat = flattest_index(frequency, [inductance], search_limit(frequency, [resonance]))
    result["flat_GHz"] = frequency[flat] / 1e9
    result["L_flat_nH"] = inductance[flat] * 1e9
    result["Q_flat"] = impedance[flat].imag / impedance[flat].real
    result["self_resonance_GHz"] = resonance / 1e9 if resonance else NONE_IN_BAND
    capacitance = own_capacitance(resonance, inductance[flat])
    result["own_capacitance_fF"] = capacitance * 1e15 if capacitance else NONE_IN_BAND
    return result


def pair_spot(omega, matrix):
    """L1, L2, M, k and both Q of one 2 by 2 impedance matrix."""
    first, first_q = winding_figures(omega, matrix[0, 0])
    second, second_q = winding_figures(omega, matrix[1, 1])
    mutual = matrix[0, 1].imag / omega * 1e9
    if ABOVE in (first, second):
        coupling = ABOVE
    else:
        coupling = mutual / math.sqrt(first * second)
    return {"L1": first, "L2": second, "M": mutual, "k": coupling, "Q1": first_q, "Q2": second_q}


def pair_figures(network):
    """Both windings' L, Q and self-resonance, with M and k, of a three-port pair.

    Winding 1 runs from c to x and winding 2 from n to x. A positive M means
    that currents into c and n towards x add their flux.
    """
    frequency = network.f
    matrices = pair_impedance(network)
    omegas = 2 * np.pi * frequency
    first = matrices[:, 0, 0].imag / omegas
    second = matrices[:, 1, 1].imag / omegas
    resonances = [self_resonance(frequency, matrices[:, 0, 0]), self_resonance(frequency, matrices[:, 1, 1])]

    result = {}
    spots = [(spot_label(ghz), ghz * 1e9) for ghz in SPOTS_GHZ]
    for label, at in spots:
        matrix = np.array([[interpolate(frequency, matrices[:, row, column], at) for column in range(2)]
                           for row in range(2)])
        for name, value in pair_spot(2 * math.pi * at, matrix).items():
            unit = "_nH" if name[0] in "LM" else ""
            result[f"{name}_{label}{unit}"] = value

    flat = flattest_index(frequency, [first, second], search_limit(frequency, resonances))
    result["flat_GHz"] = frequency[flat] / 1e9
    for name, value in pair_spot(omegas[flat], matrices[flat]).items():
        unit = "_nH" if name[0] in "LM" else ""
        result[f"{name}_flat{unit}"] = value
    result["k_sign"] = "positive" if result["M_flat_nH"] > 0 else "negative"

    for number, (resonance, curve) in enumerate(zip(resonances, [first, second]), start=1):
        result[f"self_resonance{number}_GHz"] = resonance / 1e9 if resonance else NONE_IN_BAND
        capacitance = own_capacitance(resonance, curve[flat])
        result[f"own_capacitance{number}_fF"] = capacitance * 1e15 if capacitance else NONE_IN_BAND
    return result


def network_figures(network):
    if network.nports == 2:
        return coil_figures(network)
    if network.nports == 3:
        return pair_figures(network)
    raise ValueError(f"{network.name}: {network.nports} ports, neither a coil nor a pair")

# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------


def lines(name, figures):
    result = []
    for key, value in figures.items():
        if isinstance(value, float):
            value = f"{value:.4g}"
        result.append(f"{name}.{key} = {value}")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python -m em.figures TOUCHSTONE")
    try:
        network = skrf.Network(argv[0])
        figures = network_figures(network)
    except (OSError, ValueError, np.linalg.LinAlgError) as error:
        sys.exit(f"{argv[0]}: {error}")
    for line in lines(network.name, figures):
        print(line)


if __name__ == "__main__":
    main()
