# ==============================================================================
# test_sparam.py : S-parameter and Rollett K measurement tests
# ==============================================================================

import numpy as np
import pytest
import skrf
from skrf.network import s2y

from meas import sparam
from meas.wrdata import MeasurementError
from common import run_post, write_table

GRID = np.concatenate([[0.05e9], np.arange(1, 321) * 0.1e9])
PAD_DB = 6.0
COIL_HENRY = 1e-9

# ------------------------------------------------------------------------------
# networks and files
# ------------------------------------------------------------------------------


def port_voltages(y):
    """Nodal solution of the bench, 1 V behind 50 ohm at each port in turn."""
    bench = y + np.eye(2) / 50
    drive = np.broadcast_to(np.eye(2) / 50, bench.shape)
    voltages = np.linalg.solve(bench, drive)
    return voltages[:, 0, 0], voltages[:, 1, 0], voltages[:, 0, 1], voltages[:, 1, 1]


def pad_admittance(freq, loss_db):
    ratio = 10 ** (loss_db / 20)
    shunt = 1 / (50 * (ratio + 1) / (ratio - 1))
    series = 1 / (50 * (ratio * ratio - 1) / (2 * ratio))
    return np.tile([[shunt + series, -series], [-series, series + shunt]], (len(freq), 1, 1))


def series_admittance(impedance):
    return (1 / impedance)[:, None, None] * np.array([[1, -1], [-1, 1]])


def coil_admittance(freq):
    return series_admittance(2j * np.pi * freq * COIL_HENRY)


def amplifier_s(freq):
    """Potentially unstable two-port with a K dip at 4 GHz and a deeper one off band."""
    s11 = np.full(len(freq), 0.9)
    s12 = np.full(len(freq), 0.05)
    s12[np.isclose(freq, 4e9)] = 0.1
    outside = (freq < 0.1e9) | (freq > 30e9)
    s11[outside] = 0.99
    s12[outside] = 0.1
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 0, 1] = s12
    s[:, 1, 0] = 2.0
    s[:, 1, 1] = s11
    return s


def amplifier_admittance(freq):
    return s2y(amplifier_s(freq), 50)


def write_port(path, freq, rfin, rfout):
    write_table(path, ["frequency", "v(rfin)", "v(rfin)", "v(rfout)", "v(rfout)"],
                [freq, rfin.real, rfin.imag, rfout.real, rfout.imag])


def write_mode(folder, mode, freq, y):
    port1_in, port1_out, port2_in, port2_out = port_voltages(y)
    write_port(folder / f"sparam_{mode}_p1.txt", freq, port1_in, port1_out)
    write_port(folder / f"sparam_{mode}_p2.txt", freq, port2_in, port2_out)


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------


def test_pad_gain_k_and_delta():
    freq = np.array([2e9, 6e9, 10e9])
    s = sparam.s_matrix(*port_voltages(pad_admittance(freq, PAD_DB)))
    gain = 10 ** (-PAD_DB / 20)

    assert 20 * np.log10(abs(s[:, 1, 0])) == pytest.approx(-PAD_DB, abs=0.01)
    assert 20 * np.log10(abs(s[:, 0, 1])) == pytest.approx(-PAD_DB, abs=0.01)
    assert np.all(abs(s[:, 0, 0]) < 1e-9) and np.all(abs(s[:, 1, 1]) < 1e-9)

    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    k, delta = sparam.rollett(network)
    assert k == pytest.approx((1 + gain ** 4) / (2 * gain ** 2), rel=1e-9)
    assert delta == pytest.approx(np.full(3, -gain ** 2), abs=1e-9)


@pytest.mark.filterwarnings("ignore:divide by zero")
def test_pad_through_files(tmp_path):
    write_mode(tmp_path, "hg", GRID, pad_admittance(GRID, PAD_DB))
    figures = sparam.mode_figures(sparam.read_mode(tmp_path, "hg"))
    gain = 10 ** (-PAD_DB / 20)
    assert figures["s21_min"] == pytest.approx(-PAD_DB, abs=0.01)
    assert figures["s21_max"] == pytest.approx(-PAD_DB, abs=0.01)
    assert figures["k_min"] == pytest.approx((1 + gain ** 4) / (2 * gain ** 2), rel=1e-6)
    assert figures["delta_max"] == pytest.approx(gain ** 2, rel=1e-6)


def test_mismatched_asymmetric_network():
    # 100 ohm across port 1, then 50 ohm in series to port 2
    y = np.array([[[1 / 100 + 1 / 50, -1 / 50], [-1 / 50, 1 / 50]]])
    s = sparam.s_matrix(*port_voltages(y))
    assert s[0] == pytest.approx(np.array([[0, 0.5], [0.5, 0.25]]), abs=1e-12)


def test_series_resistor_reflection():
    s = sparam.s_matrix(*port_voltages(series_admittance(np.array([50.0]))))
    assert 20 * np.log10(abs(s[0, 0, 0])) == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)
    assert abs(s[0, 1, 0]) == pytest.approx(2 / 3, rel=1e-12)


def test_nonreciprocal_ports_not_swapped():
    freq = np.array([6e9])
    s = sparam.s_matrix(*port_voltages(amplifier_admittance(freq)))
    assert s[0] == pytest.approx(amplifier_s(freq)[0], abs=1e-12)


def test_potentially_unstable_k():
    freq = np.array([6e9])
    s = sparam.s_matrix(*port_voltages(s2y(np.array([[[0.9, 0.1], [2.0, 0.9]]]), 50)))
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    k, delta = sparam.rollett(network)
    assert k[0] == pytest.approx(-0.61975, abs=1e-9)
    assert delta[0] == pytest.approx(0.61, abs=1e-9)

# ------------------------------------------------------------------------------
# band limits
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("values, low, low_ghz, high, high_ghz", [
    ([-90, 0.5, 1.0, 0.2, 90], 0.2, 10, 1.0, 6),
    ([90, 0.2, 1.0, 0.5, -90], 0.2, 2, 1.0, 6),
    ([90, 1.0, 0.2, 0.5, -90], 0.2, 6, 1.0, 2),
    ([-90, 0.5, 0.2, 1.0, 90], 0.2, 6, 1.0, 10),
])
def test_band_edges_and_order(values, low, low_ghz, high, high_ghz):
    freq = np.array([1.9e9, 2e9, 6e9, 10e9, 10.1e9])
    values = np.array(values)
    assert sparam.band_min(freq, values, sparam.GAIN_BAND) == (low, low_ghz * 1e9)
    assert sparam.band_max(freq, values, sparam.GAIN_BAND) == (high, high_ghz * 1e9)


def test_band_not_covered():
    freq = np.array([2e9, 6e9, 9.9e9])
    with pytest.raises(MeasurementError, match="does not cover 2 to 10 GHz"):
        sparam.band_min(freq, np.zeros(3), sparam.GAIN_BAND)

# ------------------------------------------------------------------------------
# whole script
# ------------------------------------------------------------------------------


def coil_s21_db(hz):
    reactance = 2 * np.pi * np.asarray(hz) * COIL_HENRY
    return 20 * np.log10(100 / np.hypot(reactance, 100))


def coil_figures(band=sparam.GAIN_BAND):
    reactance = 2 * np.pi * np.array(band) * COIL_HENRY
    magnitude = np.hypot(reactance, 100)
    return {"s21_min": 20 * np.log10(100 / magnitude[1]),
            "s21_max": 20 * np.log10(100 / magnitude[0]),
            "s11_max": 20 * np.log10(reactance[1] / magnitude[1])}


AMPLIFIER = {"s21_min": 20 * np.log10(2), "s21_max": 20 * np.log10(2),
             "s11_max": 20 * np.log10(0.9), "k_min": -0.61975}


def write_sub_band(folder, hgsb="coil", lpsb="coil"):
    admittances = {"amplifier": amplifier_admittance, "coil": coil_admittance}
    write_mode(folder, "hgsb", GRID, admittances[hgsb](GRID))
    write_mode(folder, "lpsb", GRID, admittances[lpsb](GRID))


@pytest.mark.parametrize("hg, lp", [("amplifier", "coil"), ("coil", "amplifier")])
def test_worst_of_modes(tmp_path, hg, lp):
    admittances = {"amplifier": amplifier_admittance, "coil": coil_admittance}
    expected = {"amplifier": AMPLIFIER, "coil": coil_figures()}
    write_mode(tmp_path, "hg", GRID, admittances[hg](GRID))
    write_mode(tmp_path, "lp", GRID, admittances[lp](GRID))
    write_sub_band(tmp_path)

    result, figures = run_post("meas.sparam", tmp_path)
    assert result.returncode == 0, result.stderr

    close = {"rel": 1e-5, "abs": 1e-5}
    assert figures["s21_hg_min_db"] == pytest.approx(expected[hg]["s21_min"], **close)
    assert figures["s21_lp_min_db"] == pytest.approx(expected[lp]["s21_min"], **close)
    assert figures["s21_hg_max_db"] == pytest.approx(expected[hg]["s21_max"], **close)
    assert figures["s21_lp_max_db"] == pytest.approx(expected[lp]["s21_max"], **close)
    assert figures["s11_hg_max_db"] == pytest.approx(expected[hg]["s11_max"], **close)
    assert figures["s11_lp_max_db"] == pytest.approx(expected[lp]["s11_max"], **close)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.9), **close)

    # a lossless coil sits exactly on K = 1 with |delta| = 1
    assert figures["k_min"] == pytest.approx(-0.61975, **close)
    assert figures["k_min_freq_ghz"] == pytest.approx(4.0, **close)
    assert figures["k_min_mode"] == (1 if hg == "amplifier" else 2)
    assert figures["delta_max"] == pytest.approx(1.0, **close)
    assert figures[f"k_{'hg' if hg == 'amplifier' else 'lp'}_min"] == pytest.approx(-0.61975, **close)
    assert figures[f"k_{'lp' if hg == 'amplifier' else 'hg'}_min"] == pytest.approx(1.0, **close)
    assert figures[f"s21_{'hg' if hg == 'amplifier' else 'lp'}_peak_db"] == pytest.approx(20 * np.log10(2), **close)
    assert figures[f"s21_{'lp' if hg == 'amplifier' else 'hg'}_peak_ghz"] == pytest.approx(0.1, **close)
    coil = coil_figures()
    assert figures[f"s21_{'lp' if hg == 'amplifier' else 'hg'}_above_band_db"] == pytest.approx(
        coil["s21_min"] - coil["s21_max"], **close)
    assert figures[f"s22_{'hg' if hg == 'amplifier' else 'lp'}_max_db"] == pytest.approx(20 * np.log10(0.9), **close)
    assert figures[f"s22_{'lp' if hg == 'amplifier' else 'hg'}_max_db"] == pytest.approx(coil["s11_max"], **close)
    assert len(figures) == 49


@pytest.mark.parametrize("hgsb, lpsb", [("amplifier", "coil"), ("coil", "amplifier")])
def test_worst_of_sub_band_modes(tmp_path, hgsb, lpsb):
    write_mode(tmp_path, "hg", GRID, coil_admittance(GRID))
    write_mode(tmp_path, "lp", GRID, coil_admittance(GRID))
    write_sub_band(tmp_path, hgsb, lpsb)

    result, figures = run_post("meas.sparam", tmp_path)
    assert result.returncode == 0, result.stderr

    close = {"rel": 1e-5, "abs": 1e-5}
    expected = {"amplifier": AMPLIFIER, "coil": coil_figures(sparam.SUB_BAND)}
    assert figures["s21_hgsb_min_db"] == pytest.approx(expected[hgsb]["s21_min"], **close)
    assert figures["s21_lpsb_min_db"] == pytest.approx(expected[lpsb]["s21_min"], **close)
    assert figures["s11_sb_max_db"] == pytest.approx(20 * np.log10(0.9), **close)
    assert figures["k_sb_min"] == pytest.approx(-0.61975, **close)
    assert figures["k_sb_min_mode"] == (3 if hgsb == "amplifier" else 4)
    assert figures["delta_sb_max"] == pytest.approx(1.0, **close)

    # the full-band figures see neither SB mode
    assert figures["s21_hg_min_db"] == pytest.approx(coil_figures()["s21_min"], **close)
    assert figures["s11_max_db"] == pytest.approx(coil_figures()["s11_max"], **close)
    assert figures["k_min"] == pytest.approx(1.0, **close)


def test_attenuation_of_a_low_pass(tmp_path):
    write_mode(tmp_path, "hgsb", GRID, coil_admittance(GRID))
    attenuation = sparam.attenuation(sparam.read_mode(tmp_path, "hgsb"))
    floor = coil_s21_db(3e9)
    assert list(attenuation) == [4, 6, 10]
    for ghz, value in attenuation.items():
        assert value == pytest.approx(floor - coil_s21_db(ghz * 1e9), abs=1e-6)
    assert attenuation[10] > attenuation[6] > attenuation[4] > 0


def test_attenuation_of_a_high_pass_is_negative():
    freq = np.arange(1, 301) * 0.1e9
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 1, 0] = np.where(freq > 3.5e9, 4.0, 2.0)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50, name="hgsb")
    assert sparam.attenuation(network)[6] == pytest.approx(-20 * np.log10(2), abs=1e-9)


def test_attenuation_needs_its_spots():
    freq = np.concatenate([np.arange(1, 100) * 0.1e9, [10.05e9]])
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"),
                           s=np.ones((len(freq), 2, 2)), z0=50, name="hgsb")
    with pytest.raises(MeasurementError, match="no grid point at 10 GHz"):
        sparam.attenuation(network)

# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------


def missing_file(folder):
    (folder / "sparam_lp_p2.txt").unlink()


def missing_sub_band_file(folder):
    (folder / "sparam_hgsb_p1.txt").unlink()


def empty_file(folder):
    (folder / "sparam_hg_p1.txt").write_text("")


def garbled_line(folder):
    path = folder / "sparam_lp_p1.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def missing_vector(folder):
    path = folder / "sparam_hg_p2.txt"
    path.write_text(path.read_text().replace("v(rfout)", "v(out)"))


def mismatched_grids(folder):
    port1_in, port1_out, _, _ = port_voltages(coil_admittance(GRID))
    write_port(folder / "sparam_hg_p1.txt", GRID * 1.001, port1_in, port1_out)


def short_of_gain_band(folder):
    write_mode(folder, "lp", GRID[GRID <= 8e9], coil_admittance(GRID[GRID <= 8e9]))


def short_of_stability_band(folder):
    write_mode(folder, "hg", GRID[GRID <= 20e9], coil_admittance(GRID[GRID <= 20e9]))


@pytest.mark.parametrize("damage, message", [
    (missing_file, "sparam_lp_p2.txt: file not found"),
    (missing_sub_band_file, "sparam_hgsb_p1.txt: file not found"),
    (empty_file, "sparam_hg_p1.txt: no data rows"),
    (garbled_line, "sparam_lp_p1.txt:4: not a number"),
    (missing_vector, "vector v(rfout) missing"),
    (mismatched_grids, "different frequency grids"),
    (short_of_gain_band, "lp mode: grid 0.05 to 8 GHz does not cover 2 to 10 GHz"),
    (short_of_stability_band, "hg mode: grid 0.05 to 20 GHz does not cover 0.1 to 30 GHz"),
])
def test_bad_input_fails(tmp_path, damage, message):
    write_mode(tmp_path, "hg", GRID, coil_admittance(GRID))
    write_mode(tmp_path, "lp", GRID, amplifier_admittance(GRID))
    write_sub_band(tmp_path)
    damage(tmp_path)

    result, _ = run_post("meas.sparam", tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# resonance above the band
# ------------------------------------------------------------------------------


def peaked_network(peak_ghz):
    freq = np.arange(1, 301) * 0.1e9
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 1, 0] = 2.0
    s[:, 0, 1] = 0.01
    s[np.isclose(freq, peak_ghz * 1e9), 1, 0] = 4.0
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50, name="hg")


@pytest.mark.parametrize("peak_ghz, above", [(18.0, 20 * np.log10(2)), (5.0, -20 * np.log10(2))])
def test_peak_above_band(peak_ghz, above):
    figures = sparam.mode_figures(peaked_network(peak_ghz))
    assert figures["peak"] == pytest.approx(20 * np.log10(4), abs=1e-9)
    assert figures["peak_freq"] == pytest.approx(peak_ghz * 1e9)
    assert figures["above_band"] == pytest.approx(above, abs=1e-9)
