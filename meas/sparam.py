# ==============================================================================
# sparam.py : S-parameters and Rollett stability from port voltages
# ==============================================================================

import os

import numpy as np
import skrf

from meas.wrdata import MeasurementError, emit, grid_index, guarded, read_table, run_dir, vector

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------

PORT_OHMS       = 50.0
GAIN_BAND       = (2e9, 10e9)
SUB_BAND        = (2e9, 3e9)
STABILITY_BAND  = (0.1e9, 30e9)
ABOVE_BAND      = (10e9, 30e9)
EDGE_TOLERANCE  = 1e-9

MODES = {
    "hg":   (1, "sparam_hg_p1.txt", "sparam_hg_p2.txt"),
    "lp":   (2, "sparam_lp_p1.txt", "sparam_lp_p2.txt"),
    "hgsb": (3, "sparam_hgsb_p1.txt", "sparam_hgsb_p2.txt"),
    "lpsb": (4, "sparam_lpsb_p1.txt", "sparam_lpsb_p2.txt"),
}
FULL_BAND_MODES = ("hg", "lp")
SUB_BAND_MODES  = ("hgsb", "lpsb")
BANDS = {"hg": GAIN_BAND, "lp": GAIN_BAND, "hgsb": SUB_BAND, "lpsb": SUB_BAND}

# S21 of high-gain mode with SB, below its sub-band minimum
ATTENUATION_GHZ = (4, 6, 10)

# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------


def s_matrix(port1_in, port1_out, port2_in, port2_out):
    """S matrix from the voltages at rfin and rfout with port 1, then port 2 driven.

    The driven source is 1 V open circuit behind 50 ohm, so a matched port
    sits at 0.5 V.
    """
    s = np.empty((len(port1_in), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * np.asarray(port1_in) - 1
    s[:, 1, 0] = 2 * np.asarray(port1_out)
    s[:, 0, 1] = 2 * np.asarray(port2_in)
    s[:, 1, 1] = 2 * np.asarray(port2_out) - 1
    return s


def rollett(network):
    """Rollett K and delta per frequency."""
    return network.stability, np.linalg.det(network.s)


def in_band(freq, band):
    low, high = band
    if freq.min() > low * (1 + EDGE_TOLERANCE) or freq.max() < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"grid {freq.min() / 1e9:g} to {freq.max() / 1e9:g} GHz does not cover "
            f"{low / 1e9:g} to {high / 1e9:g} GHz")
    mask = (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))
    if not mask.any():
        raise MeasurementError(f"no grid point from {low / 1e9:g} to {high / 1e9:g} GHz")
    return mask


def band_min(freq, values, band):
    """Lowest value in the band, inclusive, and its frequency."""
    mask = in_band(freq, band)
    index = np.flatnonzero(mask)[np.argmin(values[mask])]
    return values[index], freq[index]


def band_max(freq, values, band):
    """Highest value in the band, inclusive, and its frequency."""
    mask = in_band(freq, band)
    index = np.flatnonzero(mask)[np.argmax(values[mask])]
    return values[index], freq[index]


def read_mode(folder, mode):
    """Network of one mode from its two wrdata files."""
    _, port1_file, port2_file = MODES[mode]
    port1_path = os.path.join(folder, port1_file)
    port2_path = os.path.join(folder, port2_file)
    freq1, port1 = read_table(port1_path, complex_data=True)
    freq2, port2 = read_table(port2_path, complex_data=True)
    if len(freq1) != len(freq2) or not np.allclose(freq1, freq2, rtol=EDGE_TOLERANCE, atol=0):
        raise MeasurementError(f"{port1_path} and {port2_path} have different frequency grids")

    s = s_matrix(vector(port1, "v(rfin)", port1_path), vector(port1, "v(rfout)", port1_path),
                 vector(port2, "v(rfin)", port2_path), vector(port2, "v(rfout)", port2_path))
    frequency = skrf.Frequency.from_f(freq1, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=PORT_OHMS, name=mode)


def attenuation(network, ghz=ATTENUATION_GHZ):
    """S21 at each spot below the lowest S21 of the sub-band, in dB."""
    s21 = network.s_db[:, 1, 0]
    floor, _ = band_min(network.f, s21, SUB_BAND)
    return {spot_ghz: floor - s21[grid_index(network.f, spot_ghz * 1e9, EDGE_TOLERANCE)] for spot_ghz in ghz}


def mode_figures(network, band=GAIN_BAND):
    freq = network.f
    k, delta = rollett(network)
    try:
        s21_min, _ = band_min(freq, network.s_db[:, 1, 0], band)
        s21_max, _ = band_max(freq, network.s_db[:, 1, 0], band)
        s11_max, _ = band_max(freq, network.s_db[:, 0, 0], band)
        s22_max, _ = band_max(freq, network.s_db[:, 1, 1], band)
        k_min, k_freq = band_min(freq, k, STABILITY_BAND)
        delta_max, _ = band_max(freq, abs(delta), STABILITY_BAND)
        peak, peak_freq = band_max(freq, network.s_db[:, 1, 0], STABILITY_BAND)
        above, _ = band_max(freq, network.s_db[:, 1, 0], ABOVE_BAND)
    except MeasurementError as error:
        raise MeasurementError(f"{network.name} mode: {error}") from None
    return {"s21_min": s21_min, "s21_max": s21_max, "s11_max": s11_max, "s22_max": s22_max,
            "k_min": k_min, "k_freq": k_freq, "delta_max": delta_max,
            "peak": peak, "peak_freq": peak_freq, "above_band": above - s21_max}

# ------------------------------------------------------------------------------
# entry point
# ------------------------------------------------------------------------------


@guarded
def main(argv):
    folder = run_dir()
    networks = {mode: read_mode(folder, mode) for mode in MODES}
    figures = {mode: mode_figures(networks[mode], BANDS[mode]) for mode in MODES}
    hg, lp, hgsb, lpsb = figures["hg"], figures["lp"], figures["hgsb"], figures["lpsb"]
    worst = min(FULL_BAND_MODES, key=lambda mode: figures[mode]["k_min"])
    worst_sb = min(SUB_BAND_MODES, key=lambda mode: figures[mode]["k_min"])

    # full band, SB low
    emit("s21_hg_min_db", hg["s21_min"])
    emit("s21_lp_min_db", lp["s21_min"])
    emit("s11_max_db", max(hg["s11_max"], lp["s11_max"]))
    emit("k_min", figures[worst]["k_min"])
    emit("delta_max", max(hg["delta_max"], lp["delta_max"]))

    # sub-band, SB high
    emit("s21_hgsb_min_db", hgsb["s21_min"])
    emit("s21_lpsb_min_db", lpsb["s21_min"])
    emit("s11_sb_max_db", max(hgsb["s11_max"], lpsb["s11_max"]))
    emit("k_sb_min", figures[worst_sb]["k_min"])
    emit("delta_sb_max", max(hgsb["delta_max"], lpsb["delta_max"]))
    for ghz, value in attenuation(networks["hgsb"]).items():
        emit(f"attenuation_{ghz}g_db", value)

    # record
    emit("k_min_freq_ghz", figures[worst]["k_freq"] / 1e9)
    emit("k_min_mode", MODES[worst][0])
    emit("k_sb_min_freq_ghz", figures[worst_sb]["k_freq"] / 1e9)
    emit("k_sb_min_mode", MODES[worst_sb][0])
    for mode in MODES:
        emit(f"s21_{mode}_max_db", figures[mode]["s21_max"])
        emit(f"s11_{mode}_max_db", figures[mode]["s11_max"])
        emit(f"s22_{mode}_max_db", figures[mode]["s22_max"])
        emit(f"k_{mode}_min", figures[mode]["k_min"])
        emit(f"k_{mode}_min_freq_ghz", figures[mode]["k_freq"] / 1e9)
        emit(f"s21_{mode}_peak_db", figures[mode]["peak"])
        emit(f"s21_{mode}_peak_ghz", figures[mode]["peak_freq"] / 1e9)
        emit(f"s21_{mode}_above_band_db", figures[mode]["above_band"])


if __name__ == "__main__":
    main()
