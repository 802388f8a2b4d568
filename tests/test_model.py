# ==============================================================================
# test_model.py : tests of the model's parameter fit and checks
# ==============================================================================

import re

import numpy as np
import pytest

from meas import model, noise, settle
from meas.wrdata import MeasurementError
from common import ROOT, write_table

GRID   = np.linspace(0.1e9, 30e9, 300)
VDD    = 1.5
RISE_S = 300e-9
FALL_S = 800e-9
END_S  = 1300e-9

# ------------------------------------------------------------------------------
# Synthetic responses
# ------------------------------------------------------------------------------


def known_taps(count=40, seed=3):
    """A decaying, ringing impulse response with a delay of a few samples and no DC gain."""
    index = np.arange(count)
    rng = np.random.default_rng(seed)
    taps = 3 * np.exp(-index / 8) * np.cos(2 * np.pi * index / 9) * (index >= 3)
    taps += 0.01 * rng.standard_normal(count) * (index >= 3)
    taps[3] -= taps.sum()
    return taps


def pin(time, rise=RISE_S, fall=FALL_S):
    corners = [0, rise - 0.5e-9, rise + 0.5e-9, fall - 0.5e-9, fall + 0.5e-9, time[-1]]
    return np.interp(time, corners, [0, 0, VDD, VDD, 0, 0])


def emitter(time, high, low, tau_down, tau_up, overshoot=0.0):
    """Emitter voltage with first-order edges; overshoot adds a faster term that swings past the final value."""
    slow = np.exp(-(time - RISE_S) / tau_down)
    fast = np.exp(-(time - RISE_S) / (tau_down / 5))
    down = slow + overshoot * (fast - slow) * 2
    up = np.exp(-(time - FALL_S) / tau_up)
    after_rise = low + (high - low) * down
    after_fall = high + (low - high) * up
    return np.where(time < RISE_S, high, np.where(time < FALL_S, after_rise, after_fall))


OPERATING = {"hg": {"q2": 0.2, "q3": 0.2}, "lp": {"q2": 0.1, "q3": 0.1}}

# ------------------------------------------------------------------------------
# Band fit
# ------------------------------------------------------------------------------


def test_fit_recovers_a_known_response_at_the_unseen_tone():
    taps = known_taps()
    s21 = model.response(taps, GRID)
    fitted = model.fit_taps(GRID, s21)
    tone = model.response(fitted, [model.TONE_HZ])[0]
    exact = model.response(taps, [model.TONE_HZ])[0]
    assert abs(20 * np.log10(abs(tone) / abs(exact))) < 0.01
    assert model.fit_error_db(GRID, s21, fitted)[0] < 0.05


def test_fit_never_uses_the_tone():
    taps = known_taps()
    s21 = model.response(taps, GRID)
    spoiled = s21.copy()
    spoiled[np.abs(GRID - model.TONE_HZ) < 1e6] *= 2
    assert np.count_nonzero(np.abs(GRID - model.TONE_HZ) < 1e6) == 1
    assert np.allclose(model.fit_taps(GRID, s21), model.fit_taps(GRID, spoiled))
    assert not model.fit_points(GRID)[np.abs(GRID - model.TONE_HZ) < 1e6].any()


def test_fit_holds_no_dc_gain():
    fitted = model.fit_taps(GRID, model.response(known_taps(), GRID))
    assert abs(fitted.sum()) < 0.01


def test_fit_sees_a_factor_of_two():
    taps = known_taps()
    fitted = model.fit_taps(GRID, 2 * model.response(taps, GRID))
    ratio = abs(model.response(fitted, [model.TONE_HZ])[0] / model.response(taps, [model.TONE_HZ])[0])
    assert ratio == pytest.approx(2, rel=0.002)


def test_fit_needs_the_band():
    low = np.linspace(0.1e9, 1.9e9, 50)
    with pytest.raises(MeasurementError):
        model.fit_taps(low, np.ones(len(low)))

# ------------------------------------------------------------------------------
# Noise and compression
# ------------------------------------------------------------------------------


def test_noise_density_is_a_quarter_of_the_source_referred_power():
    frequency = np.linspace(2e9, 10e9, 33)
    inoise = np.full(len(frequency), 4 * (1e-9) ** 2)
    assert model.noise_density(frequency, inoise) == pytest.approx(1e-9)


def test_noise_figure_of_the_density():
    # F - 1 = 1 when the added density equals the source's kT R
    density = np.sqrt(noise.BOLTZMANN * noise.SOURCE_KELVIN * noise.SOURCE_OHMS)
    assert model.noise_figure_db(density) == pytest.approx(10 * np.log10(2))


def test_noise_needs_the_whole_band():
    frequency = np.linspace(2e9, 8e9, 25)
    with pytest.raises(MeasurementError):
        model.noise_density(frequency, np.full(len(frequency), 1e-18))


def test_cubic_term_from_a_known_curve():
    k3, amplitude = 120.0, 25e-3
    time = np.arange(4000) / (64 * 6e9)
    x = amplitude * np.sin(2 * np.pi * 6e9 * time)
    y = x - k3 * x ** 3
    fundamental = 2 * abs(np.mean(y * np.exp(-2j * np.pi * 6e9 * time)))
    assert model.cubic_term(fundamental / amplitude, amplitude) == pytest.approx(k3, rel=0.02)
    assert model.cubic_term(fundamental / amplitude, 2 * amplitude) == pytest.approx(k3 / 4, rel=0.02)

# ------------------------------------------------------------------------------
# Mode settling
# ------------------------------------------------------------------------------


def test_settling_fits_each_edge_in_order():
    time = np.arange(0, END_S, 0.2e-9)
    stages = {"q2": emitter(time, 0.2, 0.1, 10e-9, 40e-9), "q3": emitter(time, 0.2, 0.1, 10e-9, 40e-9)}
    edges = model.mode_settling(time, pin(time), stages, OPERATING)

    # a 3% departure is reached after tau ln(1/0.03), 3.5 tau
    assert edges["down"]["current_settle"] == pytest.approx(10e-9 * np.log(1 / 0.03), abs=1e-9)
    assert edges["up"]["current_settle"] == pytest.approx(40e-9 * np.log(1 / 0.03), abs=1e-9)
    assert edges["down"]["fit_rms"] < 0.01 and edges["up"]["fit_rms"] < 0.01

    elapsed = np.array([10e-9, 40e-9])
    assert model.departure_curve(edges["down"]["weights"], elapsed) == pytest.approx(np.exp(-elapsed / 10e-9), abs=0.01)
    assert model.departure_curve(edges["up"]["weights"], elapsed) == pytest.approx(np.exp(-elapsed / 40e-9), abs=0.01)


def test_settling_follows_a_swapped_edge():
    time = np.arange(0, END_S, 0.2e-9)
    stages = {"q2": emitter(time, 0.2, 0.1, 40e-9, 10e-9), "q3": emitter(time, 0.2, 0.1, 40e-9, 10e-9)}
    edges = model.mode_settling(time, pin(time), stages, OPERATING)
    assert edges["down"]["current_settle"] > 3 * edges["up"]["current_settle"]


def test_settling_keeps_an_overshoot():
    time = np.arange(0, END_S, 0.2e-9)
    stages = {"q2": emitter(time, 0.2, 0.1, 20e-9, 20e-9, overshoot=1.0),
              "q3": emitter(time, 0.2, 0.1, 20e-9, 20e-9, overshoot=1.0)}
    edges = model.mode_settling(time, pin(time), stages, OPERATING)
    elapsed = np.arange(0, 200e-9, 0.5e-9)
    curve = model.departure_curve(edges["down"]["weights"], elapsed)
    assert curve.min() < -0.05
    assert edges["down"]["fit_rms"] < 0.01


def test_settling_averages_both_stages_in_either_order():
    time = np.arange(0, END_S, 0.2e-9)
    slow, fast = emitter(time, 0.2, 0.1, 40e-9, 40e-9), emitter(time, 0.2, 0.1, 10e-9, 10e-9)
    first = model.mode_settling(time, pin(time), {"q2": slow, "q3": fast}, OPERATING)
    second = model.mode_settling(time, pin(time), {"q2": fast, "q3": slow}, OPERATING)
    assert first["down"]["current_settle"] == pytest.approx(second["down"]["current_settle"])
    assert 10e-9 * np.log(1 / 0.03) < first["down"]["current_settle"] < 40e-9 * np.log(1 / 0.03)


def test_settling_needs_both_modes_apart():
    time = np.arange(0, END_S, 0.2e-9)
    stages = {"q2": emitter(time, 0.2, 0.1, 10e-9, 10e-9), "q3": emitter(time, 0.2, 0.1, 10e-9, 10e-9)}
    same = {"hg": {"q2": 0.2, "q3": 0.2}, "lp": {"q2": 0.2, "q3": 0.1}}
    with pytest.raises(MeasurementError):
        model.mode_settling(time, pin(time), stages, same)


def test_operating_lines():
    text = "noise\noperating hg 0.19 0.2\nother\noperating lp 0.09 0.1\n"
    assert model.read_operating(text) == {"hg": {"q2": 0.19, "q3": 0.2}, "lp": {"q2": 0.09, "q3": 0.1}}
    with pytest.raises(MeasurementError):
        model.read_operating("operating hg 0.19 0.2\n")
    with pytest.raises(MeasurementError):
        model.read_operating("operating hg 0.19 x\noperating lp 0.09 0.1\n")

# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------


def model_record(gain_hg=4.0, gain_lp=2.0, tau_down=10e-9, tau_up=30e-9, amplitude=5e-3, seed=4):
    down, up, stop = 100e-9, 500e-9, 900e-9
    time = np.arange(0, stop, 1e-12 * 25 / 3)
    gain = np.where(time < down, gain_hg,
                    np.where(time < up, gain_lp + (gain_hg - gain_lp) * np.exp(-(time - down) / tau_down),
                             gain_hg + (gain_lp - gain_hg) * np.exp(-(time - up) / tau_up)))
    noise = 1e-5 * np.random.default_rng(seed).standard_normal(len(time))
    rfout = gain * amplitude * np.sin(2 * np.pi * model.TONE_HZ * time) + noise
    return time, rfout, (time >= down) & (time < up), down, up, stop


def test_model_gain_and_settling_from_a_known_record():
    time, rfout, lp, down, up, stop = model_record()
    gain, settle_down, settle_up = model.model_figures(time, rfout, lp, 5e-3, down, up, stop)
    assert gain["hg"] == pytest.approx(4.0, rel=0.002)
    assert gain["lp"] == pytest.approx(2.0, rel=0.002)

    # the amplitude reaches 3% of its final value after tau ln(step / 3%)
    assert settle_down == pytest.approx(10e-9 * np.log(1 / 0.03), abs=1.5e-9)
    assert settle_up == pytest.approx(30e-9 * np.log(0.5 / 0.03), abs=1.5e-9)


def test_model_settling_follows_a_swapped_edge():
    time, rfout, lp, down, up, stop = model_record(tau_down=30e-9, tau_up=10e-9)
    _, settle_down, settle_up = model.model_figures(time, rfout, lp, 5e-3, down, up, stop)
    assert settle_down == pytest.approx(30e-9 * np.log(1 / 0.03), abs=1.5e-9)
    assert settle_up == pytest.approx(10e-9 * np.log(0.5 / 0.03), abs=1.5e-9)


def test_model_record_with_a_misplaced_edge_fails():
    time, rfout, lp, down, up, stop = model_record()
    with pytest.raises(MeasurementError):
        model.model_figures(time, rfout, lp, 5e-3, down + 5e-9, up, stop)
    with pytest.raises(MeasurementError):
        model.model_figures(time, rfout, np.zeros(len(time)), 5e-3, down, up, stop)


def test_model_that_never_settles_fails():
    time, rfout, lp, down, up, stop = model_record(tau_down=300e-9)
    with pytest.raises(MeasurementError):
        model.model_figures(time, rfout, lp, 5e-3, down, up, stop)


def test_model_output_columns(tmp_path):
    path = tmp_path / "model_out.txt"
    path.write_text("time_ps rfout lp sb\n0.0 1.0e-3 0 1\n8.333 -2.0e-3 1 1\n")
    time, rfout, lp, sb = model.read_model_table(str(path))
    assert time == pytest.approx([0.0, 8.333e-12])
    assert rfout == pytest.approx([1e-3, -2e-3])
    assert list(lp) == [0, 1] and list(sb) == [1, 1]
    assert len(model.read_model_output(str(path))) == 3


def test_model_output_garbled(tmp_path):
    path = tmp_path / "model_out.txt"
    path.write_text("time_ps rfout lp sb\n0.0 1.0e-3 0 0\n8.333 x 0 0\n")
    with pytest.raises(MeasurementError):
        model.read_model_output(str(path))
    path.write_text("time_ps rfout lp\n0.0 1.0e-3 0\n8.333 1.0e-3 0\n")
    with pytest.raises(MeasurementError):
        model.read_model_output(str(path))
    path.write_text("time_ps rfout lp sb\n0.0 nan 0 0\n8.333 1e-3 0 0\n")
    with pytest.raises(MeasurementError):
        model.read_model_output(str(path))
    path.write_text("time_ps rfout lp sb\n0.0 1e-3 0\n8.333 1e-3 0\n")
    with pytest.raises(MeasurementError):
        model.read_model_output(str(path))


def test_garbled_transistor_run_fails(tmp_path):
    write_table(tmp_path / "model_ac_hg.txt", ["frequency", "v(rfout)"], [GRID, np.ones(len(GRID))])
    with pytest.raises(MeasurementError):
        model.fit_parameters(str(tmp_path), "operating hg 0.2 0.2\noperating lp 0.1 0.1\n")


def parameters():
    params = {"settle_down": np.full(len(model.SETTLE_TAUS_S), 1 / len(model.SETTLE_TAUS_S)),
              "settle_up": np.full(len(model.SETTLE_TAUS_S), 1 / len(model.SETTLE_TAUS_S))}
    for number, mode in enumerate(model.MODES + model.SB_MODES):
        params[f"gain_{mode}"] = np.full(3, number + 1.0)
        params[f"noise_{mode}"] = (number + 1) * 1e-9
        params[f"cubic_{mode}"] = (number + 1) * 100.0
    return params


def test_parameter_text_order():
    keys = [line.split()[0] for line in model.parameter_text(parameters()).splitlines()]
    assert keys == ["sample_ps", "taps", "gain_hg", "gain_lp", "gain_hgsb", "gain_lpsb",
                    "noise_hg", "noise_lp", "noise_hgsb", "noise_lpsb",
                    "cubic_hg", "cubic_lp", "cubic_hgsb", "cubic_lpsb", "settle_down", "settle_up"]


def test_parameter_text_follows_the_model_reader():
    source = (ROOT / "model" / "alfspan.sv").read_text()
    read = re.findall(r'expect_key\("(\w+)"\)', source)
    text = model.parameter_text(parameters())
    assert [line.split()[0] for line in text.splitlines()] == read
    values = {line.split()[0]: line.split()[1:] for line in text.splitlines()}
    assert [float(value) for value in values["gain_lpsb"]] == [4.0, 4.0, 4.0]
    assert float(values["cubic_hgsb"][0]) == 300.0

# ------------------------------------------------------------------------------
# Sub-band
# ------------------------------------------------------------------------------


def test_sub_band_fit_never_uses_its_window():
    s21 = model.response(known_taps(), GRID)
    window = np.abs(GRID - model.SB_TONE_HZ) <= 0.25e9
    assert np.count_nonzero(window) == 5
    spoiled = s21.copy()
    spoiled[window] *= 2
    assert np.allclose(model.fit_taps(GRID, s21, check_hz=model.SB_TONE_HZ),
                       model.fit_taps(GRID, spoiled, check_hz=model.SB_TONE_HZ))

    edges = np.array([2.2e9, 2.25e9, 2.5e9, 2.75e9, 2.8e9])
    assert list(model.fit_points(edges, model.SB_TONE_HZ)) == [True, False, False, False, True]
    assert model.fit_points(edges).all()
    assert not model.fit_points(GRID, model.SB_TONE_HZ)[window].any()
    assert model.fit_points(GRID, model.SB_TONE_HZ)[(GRID >= 1e9) & ~window].all()


def test_sub_band_fit_recovers_the_unseen_check():
    taps = known_taps()
    exact = model.response(taps, [model.SB_TONE_HZ])[0]
    for scale in (1, 2):
        fitted = model.fit_taps(GRID, scale * model.response(taps, GRID), check_hz=model.SB_TONE_HZ)
        ratio = abs(model.response(fitted, [model.SB_TONE_HZ])[0] / exact)
        assert 20 * np.log10(ratio) == pytest.approx(20 * np.log10(scale), abs=0.05)


def test_fit_error_over_the_sub_band_in_either_order():
    taps = known_taps()
    s21 = model.response(taps, GRID)
    low, high = np.argmin(np.abs(GRID - 2e9)), np.argmin(np.abs(GRID - 3e9))
    for first, second in ((low, high), (high, low)):
        spoiled = s21.copy()
        spoiled[first] *= 10 ** (-0.3 / 20)
        spoiled[second] *= 10 ** (0.1 / 20)
        assert model.fit_error_db(GRID, spoiled, taps, model.SUB_BAND)[0] == pytest.approx(0.3, abs=1e-9)

    outside = s21.copy()
    outside[np.argmin(np.abs(GRID - 3.5e9))] *= 2
    assert model.fit_error_db(GRID, outside, taps, model.SUB_BAND)[0] < 1e-9
    assert model.fit_error_db(GRID, outside, taps)[0] == pytest.approx(20 * np.log10(2), abs=1e-9)
    with pytest.raises(MeasurementError):
        model.fit_error_db(GRID[GRID > 5e9], s21[GRID > 5e9], taps, model.SUB_BAND)


def test_sub_band_noise_density():
    frequency = np.linspace(2e9, 3e9, 11)
    inoise = np.where(frequency < 2.5e9, 4 * (1e-9) ** 2, 4 * (3e-9) ** 2)
    expected = np.sqrt(np.mean(np.where(frequency < 2.5e9, 1e-18, 9e-18)))
    assert model.noise_density(frequency, inoise, model.SUB_BAND) == pytest.approx(expected)
    assert model.noise_density(frequency, inoise[::-1], model.SUB_BAND) == pytest.approx(
        np.sqrt(np.mean(np.where(frequency > 2.5e9, 1e-18, 9e-18))))
    with pytest.raises(MeasurementError):
        model.noise_density(frequency, inoise)
    with pytest.raises(MeasurementError):
        model.noise_density(frequency[:-2], inoise[:-2], model.SUB_BAND)


def sub_band_tone_run(k3=120.0, amplitude=25e-3, gain=7.0, step=10e-12):
    """A 2.5 GHz tone run through gain (x - k3 x^3), with its ac point."""
    time = np.arange(0, 10e-9 + step / 2, step)
    incident = amplitude * np.sin(2 * np.pi * model.SB_TONE_HZ * time)
    vout = gain * (incident - k3 * incident ** 3)
    return np.array([model.SB_TONE_HZ]), np.array([gain / 2 + 0j]), time, 2 * incident, vout


def test_sub_band_cubic_term_from_a_known_tone():
    frequency, vout_ac, time, vsrc, vout = sub_band_tone_run()
    amplitude, ratio = model.tone_run(frequency, vout_ac, time, vsrc, vout, model.SB_TONE_HZ)
    assert amplitude == pytest.approx(25e-3, rel=5e-3)
    assert model.cubic_term(ratio, amplitude) == pytest.approx(120.0, rel=0.02)

    # a source read as the incident wave halves the amplitude and doubles the gain
    amplitude, ratio = model.tone_run(frequency, vout_ac, time, vsrc / 2, vout, model.SB_TONE_HZ)
    assert amplitude == pytest.approx(12.5e-3, rel=5e-3)
    assert ratio == pytest.approx(2 * (1 - 0.75 * 120.0 * 25e-3 ** 2), rel=0.005)


def test_sub_band_tone_needs_its_own_point_and_steps():
    frequency, vout_ac, time, vsrc, vout = sub_band_tone_run()
    with pytest.raises(MeasurementError):
        model.tone_run(np.array([6e9]), vout_ac, time, vsrc, vout, model.SB_TONE_HZ)
    frequency, vout_ac, time, vsrc, vout = sub_band_tone_run(step=50e-12)
    with pytest.raises(MeasurementError):
        model.tone_run(frequency, vout_ac, time, vsrc, vout, model.SB_TONE_HZ)


def sub_band_record(gain_hgsb=3.0, gain_lpsb=1.0, tau=10e-9, amplitude=5e-3, seed=5):
    down, stop = 100e-9, 500e-9
    time = np.arange(0, stop, 1e-12 * 25 / 3)
    gain = np.where(time < down, gain_hgsb, gain_lpsb + (gain_hgsb - gain_lpsb) * np.exp(-(time - down) / tau))
    noise = 1e-5 * np.random.default_rng(seed).standard_normal(len(time))
    rfout = gain * amplitude * np.sin(2 * np.pi * model.SB_TONE_HZ * time) + noise
    return time, rfout, (time >= down).astype(float), np.ones(len(time)), down, stop


def test_sub_band_model_gains_in_either_order():
    time, rfout, lp, sb, down, stop = sub_band_record()
    gain, settle_down = model.sub_band_figures(time, rfout, lp, sb, 5e-3, down, stop)
    assert gain["hgsb"] == pytest.approx(3.0, rel=0.002)
    assert gain["lpsb"] == pytest.approx(1.0, rel=0.002)
    assert settle_down == pytest.approx(10e-9 * np.log(2 / 0.03), abs=1.5e-9)

    time, rfout, lp, sb, down, stop = sub_band_record(gain_hgsb=1.0, gain_lpsb=3.0)
    gain, settle_down = model.sub_band_figures(time, rfout, lp, sb, 5e-3, down, stop)
    assert gain["hgsb"] == pytest.approx(1.0, rel=0.002)
    assert gain["lpsb"] == pytest.approx(3.0, rel=0.002)
    assert settle_down == pytest.approx(10e-9 * np.log(2 / 3 / 0.03), abs=1.5e-9)


def test_sub_band_model_record_must_hold_its_pins():
    time, rfout, lp, sb, down, stop = sub_band_record()
    low = sb.copy()
    low[len(low) // 2] = 0
    with pytest.raises(MeasurementError):
        model.sub_band_figures(time, rfout, lp, low, 5e-3, down, stop)
    with pytest.raises(MeasurementError):
        model.sub_band_figures(time, rfout, lp, sb, 5e-3, down + 5e-9, stop)
    falls = lp.copy()
    falls[-100:] = 0
    with pytest.raises(MeasurementError):
        model.sub_band_figures(time, rfout, falls, sb, 5e-3, down, stop)
    with pytest.raises(MeasurementError):
        model.sub_band_figures(time, rfout, np.zeros(len(time)), sb, 5e-3, down, stop)


def write_sub_band_runs(folder):
    """Transistor files of both SB modes: taps' response, a 2.5 GHz point, noise and a tone.

    High-gain mode's sweep is doubled within 0.25 GHz of 2.5 GHz, where the
    fit must never look.
    """
    window = np.abs(GRID - model.SB_TONE_HZ) <= 0.25e9
    for mode, scale in (("hgsb", 1.0), ("lpsb", 0.5)):
        vout = scale * model.response(known_taps(), GRID) / 2
        if mode == "hgsb":
            vout[window] *= 2
        write_table(folder / f"model_ac_{mode}.txt", ["frequency", "v(rfout)", "v(rfout)"],
                    [GRID, vout.real, vout.imag])
        spot = scale * model.response(known_taps(), [model.SB_TONE_HZ]) / 2
        write_table(folder / f"model_ac2g5_{mode}.txt", ["frequency", "v(rfout)", "v(rfout)"],
                    [[model.SB_TONE_HZ], spot.real, spot.imag])
        frequency = np.linspace(2e9, 3e9, 11)
        write_table(folder / f"model_noise_{mode}.txt", ["frequency", "inoise_spectrum"],
                    [frequency, np.full(11, 4 * (scale * 1e-9) ** 2)])
    gain = abs(model.response(known_taps(), [model.SB_TONE_HZ])[0])
    _, _, time, vsrc, vout = sub_band_tone_run(gain=gain)
    write_table(folder / "model_tone_hgsb.txt", ["time", "v(src)", "v(rfout)"], [time, vsrc, vout])


def test_sub_band_parameters_from_known_runs(tmp_path):
    write_sub_band_runs(tmp_path)
    params, record = {"cubic_lp": 360.0}, {}
    model.fit_sub_band(str(tmp_path), params, record)

    exact = abs(model.response(known_taps(), [model.SB_TONE_HZ])[0])
    assert record["s21_hgsb_2g5_db"] == pytest.approx(20 * np.log10(exact), abs=1e-6)
    assert record["s21_lpsb_2g5_db"] == pytest.approx(20 * np.log10(exact / 2), abs=1e-6)
    for mode, scale in (("hgsb", 1.0), ("lpsb", 0.5)):
        tone = abs(model.response(params[f"gain_{mode}"], [model.SB_TONE_HZ])[0])
        assert 20 * np.log10(tone / (scale * exact)) == pytest.approx(0, abs=0.05)
        assert params[f"noise_{mode}"] == pytest.approx(scale * 1e-9)

    # the fit error is judged over the whole sub-band, its window too
    assert record["fit_hgsb_max_db"] == pytest.approx(20 * np.log10(2), abs=0.05)
    assert record["fit_lpsb_max_db"] < 0.05
    assert params["cubic_hgsb"] == pytest.approx(120.0, rel=0.02)
    assert params["cubic_lpsb"] == 360.0


@pytest.mark.parametrize("name", ["model_ac_lpsb.txt", "model_ac2g5_hgsb.txt", "model_noise_lpsb.txt",
                                  "model_tone_hgsb.txt"])
def test_sub_band_run_missing_fails(tmp_path, name):
    write_sub_band_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        model.fit_sub_band(str(tmp_path), {"cubic_lp": 360.0}, {})


def test_sub_band_run_garbled_fails(tmp_path):
    write_sub_band_runs(tmp_path)
    path = tmp_path / "model_tone_hgsb.txt"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        model.fit_sub_band(str(tmp_path), {"cubic_lp": 360.0}, {})


@pytest.mark.parametrize("model_db, expected", [(17.3, 0.3), (16.8, 0.2)])
def test_sub_band_error_figure(tmp_path, monkeypatch, capsys, model_db, expected):
    params = parameters()
    record = {"s21_hg_6g_db": 16.0, "s21_lp_6g_db": 13.0, "s21_hgsb_2g5_db": 17.0, "s21_lpsb_2g5_db": 14.0,
              "current_settle_down_ns": 80.0, "current_settle_up_ns": 70.0,
              "settle_fit_down_rms": 0.01, "settle_fit_up_rms": 0.01}
    for mode in model.MODES + model.SB_MODES:
        record[f"fit_{mode}_max_db"] = 0.01
    full_band = {"hg": 10 ** (16.1 / 20), "lp": 10 ** (13 / 20)}
    sub_band = {"hgsb": 10 ** (model_db / 20), "lpsb": 10 ** (14.5 / 20)}
    monkeypatch.setattr(model, "simulate", lambda folder, coils: "")
    monkeypatch.setattr(model, "fit_parameters", lambda folder, log_text: (params, record))
    monkeypatch.setattr(model, "run_model", lambda folder, params: (full_band, 60e-9, 40e-9))
    monkeypatch.setattr(model, "run_model_sub_band", lambda folder, params: (sub_band, 50e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    model.main([])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["s21_sb_error_db"]) == pytest.approx(expected)
    assert float(figures["s21_lpsb_error_db"]) == pytest.approx(0.5)
    assert float(figures["s21_error_db"]) == pytest.approx(0.1)
    assert float(figures["settle_ns"]) == pytest.approx(60.0)
    assert float(figures["s21_transistor_hgsb_db"]) == 17.0
    assert float(figures["cubic_lpsb"]) == 400.0


def test_coil_file_defaults_to_the_lumped_coils_and_refuses_other_arguments():
    assert model.coil_file([]) == "cells/coils.spice"
    assert model.coil_file(["--coils", "cells/coils_em.spice"]) == "cells/coils_em.spice"
    with pytest.raises(MeasurementError):
        model.coil_file(["cells/coils_em.spice"])
    with pytest.raises(MeasurementError):
        model.coil_file(["--coils"])
