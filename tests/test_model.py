# ==============================================================================
# test_model.py : tests of the model's parameter fit and checks
# ==============================================================================

import numpy as np
import pytest

from meas import model, noise, settle
from meas.wrdata import MeasurementError
from common import write_table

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


def test_model_output_garbled(tmp_path):
    path = tmp_path / "model_out.txt"
    path.write_text("time_ps rfout lp\n0.0 1.0e-3 0\n8.333 x 0\n")
    with pytest.raises(MeasurementError):
        model.read_model_output(str(path))
    path.write_text("time rfout\n0.0 1.0e-3\n")
    with pytest.raises(MeasurementError):
        model.read_model_output(str(path))
    path.write_text("time_ps rfout lp\n0.0 nan 0\n8.333 1e-3 0\n")
    with pytest.raises(MeasurementError):
        model.read_model_output(str(path))


def test_garbled_transistor_run_fails(tmp_path):
    write_table(tmp_path / "model_ac_hg.txt", ["frequency", "v(rfout)"], [GRID, np.ones(len(GRID))])
    with pytest.raises(MeasurementError):
        model.fit_parameters(str(tmp_path), "operating hg 0.2 0.2\noperating lp 0.1 0.1\n")


def test_parameter_text_order():
    params = {"gain_hg": np.ones(3), "gain_lp": np.ones(3), "noise_hg": 1e-9, "noise_lp": 1e-9,
              "cubic_hg": 100.0, "cubic_lp": 200.0,
              "settle_down": np.full(len(model.SETTLE_TAUS_S), 1 / len(model.SETTLE_TAUS_S)),
              "settle_up": np.full(len(model.SETTLE_TAUS_S), 1 / len(model.SETTLE_TAUS_S))}
    keys = [line.split()[0] for line in model.parameter_text(params).splitlines()]
    assert keys == ["sample_ps", "taps", "gain_hg", "gain_lp", "noise_hg", "noise_lp",
                    "cubic_hg", "cubic_lp", "settle_down", "settle_up"]
