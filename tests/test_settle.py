# ==============================================================================
# test_settle.py : tests of the mode-pin settling measurement
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from meas import settle
from common import ROOT, call_main, run_post, write_table

VDD        = 1.2
RISE_S     = 100e-9
FALL_S     = 1100e-9
END_S      = 2100e-9
HIGH_GAIN  = 1.0
LOW_POWER  = 0.5
TAU_S      = 40e-9

# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------


def uneven_time(end=END_S, seed=2):
    steps = np.random.default_rng(seed).uniform(0.05e-9, 0.3e-9, int(end / 0.05e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def pin(time, rise=RISE_S, fall=FALL_S, start_high=False):
    corners = [0, rise - 0.5e-9, rise + 0.5e-9, fall - 0.5e-9, fall + 0.5e-9, time[-1]]
    levels = np.array([0, 0, VDD, VDD, 0, 0])
    return np.interp(time, corners, VDD - levels if start_high else levels)


def stage(time, tau_rise=TAU_S, tau_fall=TAU_S, rise=RISE_S, fall=FALL_S):
    step = HIGH_GAIN - LOW_POWER
    after_rise = LOW_POWER + step * np.exp(-(time - rise) / tau_rise)
    after_fall = HIGH_GAIN - step * np.exp(-(time - fall) / tau_fall)
    return np.where(time < rise, HIGH_GAIN, np.where(time < fall, after_rise, after_fall))


def rise_error(tau):
    return 100 * (HIGH_GAIN - LOW_POWER) * np.exp(-200e-9 / tau) / LOW_POWER


def fall_error(tau):
    return 100 * (HIGH_GAIN - LOW_POWER) * np.exp(-200e-9 / tau) / HIGH_GAIN


def write_run(folder):
    time = uneven_time()
    write_table(folder / settle.SETTLE_FILE, ["time", "v(lp)", settle.STAGES["q2"], settle.STAGES["q3"]],
                [time, pin(time), stage(time), stage(time)])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_known_exponentials():
    time = uneven_time()
    figures = settle.settle_figures(time, pin(time), {"q2": stage(time), "q3": stage(time)})

    assert rise_error(TAU_S) == pytest.approx(100 * 0.5 * np.exp(-5) / 0.5)
    for name in ("q2", "q3"):
        assert figures[f"ic_error_{name}_rise_pct"] == pytest.approx(rise_error(TAU_S), rel=1e-4)
        assert figures[f"ic_error_{name}_fall_pct"] == pytest.approx(fall_error(TAU_S), rel=1e-4)
        assert figures[f"current_ratio_{name}"] == pytest.approx(LOW_POWER / HIGH_GAIN, rel=1e-4)
    assert figures["ic_error_pct"] == pytest.approx(rise_error(TAU_S), rel=1e-4)


def test_swapped_edge_order_fails():
    time = uneven_time()
    with pytest.raises(settle.MeasurementError, match="no falling edge"):
        settle.settle_figures(time, pin(time, start_high=True), {"q2": stage(time), "q3": stage(time)})


@pytest.mark.parametrize("slow", ["q2_rise", "q2_fall", "q3_rise", "q3_fall"])
def test_worst_picked(slow):
    time = uneven_time()
    taus = {key: 25e-9 for key in ("q2_rise", "q2_fall", "q3_rise", "q3_fall")}
    taus[slow] = 50e-9
    stages = {name: stage(time, taus[f"{name}_rise"], taus[f"{name}_fall"]) for name in ("q2", "q3")}
    figures = settle.settle_figures(time, pin(time), stages)

    expected = rise_error(50e-9) if slow.endswith("rise") else fall_error(50e-9)
    assert figures["ic_error_pct"] == pytest.approx(expected, rel=1e-4)
    assert figures[f"ic_error_{slow}_pct"] == figures["ic_error_pct"]
    others = [value for key, value in figures.items() if key.startswith("ic_error_q") and slow not in key]
    assert max(others) < 0.2 * expected


def test_lp_edges_missing():
    time = uneven_time()
    stages = {"q2": stage(time), "q3": stage(time)}
    with pytest.raises(settle.MeasurementError, match="no rising edge"):
        settle.settle_figures(time, np.zeros_like(time), stages)
    with pytest.raises(settle.MeasurementError, match="no falling edge"):
        settle.settle_figures(time, pin(time, fall=2 * END_S), stages)


@pytest.mark.parametrize("fall, end", [(300e-9, END_S), (FALL_S, FALL_S + 200e-9)])
def test_short_phase_fails(fall, end):
    time = uneven_time(end)
    stages = {"q2": stage(time, fall=fall), "q3": stage(time, fall=fall)}
    with pytest.raises(settle.MeasurementError, match="needed"):
        settle.settle_figures(time, pin(time, fall=fall), stages)


def test_zero_final_fails():
    time = uneven_time()
    with pytest.raises(settle.MeasurementError, match="final value is zero"):
        settle.settle_figures(time, pin(time), {"q2": stage(time), "q3": np.zeros_like(time)})


def test_command_line(tmp_path):
    write_run(tmp_path)
    result, figures = run_post("meas.settle", tmp_path)
    assert result.returncode == 0, result.stderr

    assert list(figures) == ["ic_error_pct", "ic_error_q2_rise_pct", "ic_error_q2_fall_pct",
                             "ic_error_q3_rise_pct", "ic_error_q3_fall_pct",
                             "ic_peak_q2_rise_pct", "ic_peak_q2_fall_pct",
                             "ic_peak_q3_rise_pct", "ic_peak_q3_fall_pct",
                             "current_ratio_q2", "current_ratio_q3"]
    assert figures["ic_error_pct"] == pytest.approx(rise_error(TAU_S), rel=1e-4)
    assert figures["ic_peak_q2_rise_pct"] == pytest.approx(100, rel=1e-2)
    assert figures["ic_peak_q2_fall_pct"] == pytest.approx(50, rel=1e-2)
    assert figures["current_ratio_q2"] == pytest.approx(LOW_POWER / HIGH_GAIN, rel=1e-4)


def kicked(time, up_pct, down_pct, tau=10e-9, level=0.8e-3):
    """A current kicked at each edge of the pin and back with tau, as Q1's on an SB edge."""
    up = np.where(time >= RISE_S, up_pct / 100 * np.exp(-(time - RISE_S) / tau), 0)
    down = np.where(time >= FALL_S, down_pct / 100 * np.exp(-(time - FALL_S) / tau), 0)
    return level * (1 + up + down)


@pytest.mark.parametrize("up_pct, down_pct", [(2.0, -0.5), (-0.5, 2.0)])
def test_sub_band_record(tmp_path, up_pct, down_pct):
    time = uneven_time()
    write_table(tmp_path / "sbstep.txt", ["time", "v(sb)", "q1"], [time, pin(time), kicked(time, up_pct, down_pct)])
    result, figures = run_post_with("sb", tmp_path)
    assert result.returncode == 0, result.stderr

    assert figures["ic_error_pct"] < 1e-6
    assert figures["ic_peak_q1_rise_pct"] == pytest.approx(abs(up_pct), rel=0.05)
    assert figures["ic_peak_q1_fall_pct"] == pytest.approx(abs(down_pct), rel=0.05)
    assert figures["current_ratio_q1"] == pytest.approx(1.0, abs=1e-6)


def test_unknown_record(tmp_path):
    write_run(tmp_path)
    result, _ = run_post_with("ldo", tmp_path)
    assert result.returncode == 2
    assert "usage" in result.stderr


def run_post_with(record, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "meas.settle", record], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in result.stdout.splitlines()))
    return result, figures

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------


def test_missing_file(tmp_path, monkeypatch, capsys):
    code, out, err = call_main(settle.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert settle.SETTLE_FILE in err and "not found" in err


def test_empty_file(tmp_path, monkeypatch, capsys):
    (tmp_path / settle.SETTLE_FILE).write_text("")
    code, out, err = call_main(settle.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert "no data rows" in err


def test_garbled_line(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    path = tmp_path / settle.SETTLE_FILE
    lines = path.read_text().splitlines()
    lines[300] = " 5.0e-8 0.0 1.0 one"
    path.write_text("\n".join(lines) + "\n")
    code, out, err = call_main(settle.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert "not a number" in err


def test_missing_vector(tmp_path, monkeypatch, capsys):
    time = uneven_time()
    write_table(tmp_path / settle.SETTLE_FILE, ["time", "v(lp)", settle.STAGES["q2"]], [time, pin(time), stage(time)])
    code, out, err = call_main(settle.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert f"{settle.STAGES['q3']} missing" in err


# ------------------------------------------------------------------------------
# Slow pin edge
# ------------------------------------------------------------------------------


def rc_pin(time, tau):
    """v(lp) behind the source resistor and the switches' gate capacitance."""
    charged = VDD * (1 - np.exp(-np.clip(time - RISE_S, 0, None) / tau))
    at_fall = VDD * (1 - np.exp(-(FALL_S - RISE_S) / tau))
    return np.where(time < FALL_S, charged, at_fall * np.exp(-(time - FALL_S) / tau))


def test_slow_pin_edge_keeps_the_final_window_clear():
    tau_pin = 8e-9
    time = uneven_time()
    figures = settle.settle_figures(time, rc_pin(time, tau_pin), {"q2": stage(time), "q3": stage(time)})

    # The stages move from the source's edge, before the pin's half-swing crossing
    half_delay = tau_pin * np.log(2)
    expected = 100 * (HIGH_GAIN - LOW_POWER) * np.exp(-(200e-9 + half_delay) / TAU_S) / LOW_POWER
    assert figures["ic_error_q3_rise_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["current_ratio_q3"] == pytest.approx(LOW_POWER / HIGH_GAIN, rel=1e-4)
