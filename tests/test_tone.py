# ==============================================================================
# test_tone.py : tests of the single-tone gain
# ==============================================================================

import os

import numpy as np
import pytest

from meas import tone
from common import call_main, run_post, write_table


SOURCE_V  = 0.100
OUTPUT_V  = 0.150
GAIN_DB   = 20 * np.log10(2 * OUTPUT_V / SOURCE_V)
HD3_DBC   = -40.0

# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------


def uneven_time(span, shortest=0.3e-12, longest=1.2e-12, seed=1):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(span / shortest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= span]


def tran_record(time, output=OUTPUT_V, hd3_dbc=HD3_DBC, tone_hz=tone.TONE_HZ):
    omega = 2 * np.pi * tone_hz
    vsrc = SOURCE_V * np.sin(omega * time)
    third = output * 10 ** (hd3_dbc / 20)
    vout = 0.3 + output * np.sin(omega * time + 0.7) + third * np.sin(3 * omega * time - 1.1)
    return vsrc, vout


def ac_record(gain_db, points=(tone.TONE_HZ,)):
    frequency = np.array(points)
    vout = np.full(len(frequency), 10 ** (gain_db / 20) / 2 * np.exp(-0.4j))
    return frequency, vout


def write_run(folder, gain_db=GAIN_DB, output=OUTPUT_V, span=4e-9, time=None, points=(tone.TONE_HZ,),
              tone_hz=tone.TONE_HZ):
    frequency, ac = ac_record(gain_db, points)
    write_table(folder / tone.AC_FILE, ["frequency", "v(rfout)", "v(rfout)"],
                [frequency, ac.real, ac.imag])
    time = uneven_time(span) if time is None else time
    vsrc, vout = tran_record(time, output, tone_hz=tone_hz)
    write_table(folder / tone.TRAN_FILE, ["time", "v(src)", "v(rfout)"], [time, vsrc, vout])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_known_tone():
    time = uneven_time(4e-9)
    vsrc, vout = tran_record(time)
    frequency, ac = ac_record(GAIN_DB)
    figures = tone.tone_figures(frequency, ac, time, vsrc, vout)

    assert GAIN_DB == pytest.approx(9.542, abs=1e-3)
    assert figures["gain_tone_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["gain_ss_db"] == pytest.approx(GAIN_DB, abs=1e-6)
    assert figures["gain_deviation_db"] < 0.01
    assert figures["vout_tone_mv"] == pytest.approx(150, rel=2e-3)
    assert figures["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.1)


@pytest.mark.parametrize("offset_db", [0.5, -0.5])
def test_deviation_both_directions(offset_db):
    time = uneven_time(4e-9)
    vsrc, vout = tran_record(time)
    frequency, ac = ac_record(GAIN_DB + offset_db)
    figures = tone.tone_figures(frequency, ac, time, vsrc, vout)

    assert figures["gain_ss_db"] == pytest.approx(GAIN_DB + offset_db, abs=1e-6)
    assert figures["gain_deviation_db"] == pytest.approx(0.5, abs=0.01)


def test_double_amplitude_caught():
    time = uneven_time(4e-9)
    vsrc, vout = tran_record(time, output=2 * OUTPUT_V)
    frequency, ac = ac_record(GAIN_DB)
    figures = tone.tone_figures(frequency, ac, time, vsrc, vout)

    assert figures["vout_tone_mv"] == pytest.approx(300, rel=2e-3)
    assert figures["gain_deviation_db"] == pytest.approx(20 * np.log10(2), abs=0.01)


@pytest.mark.parametrize("tone_hz", [2.5e9, 6e9])
def test_two_frequencies(tone_hz):
    time = uneven_time(12 / tone_hz + 1e-9)
    vsrc, vout = tran_record(time, output=2 * OUTPUT_V, tone_hz=tone_hz)
    frequency, ac = ac_record(GAIN_DB, points=(tone_hz,))
    figures = tone.tone_figures(frequency, ac, time, vsrc, vout, tone_hz)

    assert figures["vout_tone_mv"] == pytest.approx(300, rel=2e-3)
    assert figures["gain_tone_db"] == pytest.approx(GAIN_DB + 20 * np.log10(2), abs=0.01)
    assert figures["gain_deviation_db"] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.1)


def test_window_follows_frequency():
    time = uneven_time(6e-9)
    assert tone.window_grid(time, 2.5e9)[0] == pytest.approx(time[-1] - 12 / 2.5e9)
    assert tone.window_grid(time, 6e9)[0] == pytest.approx(time[-1] - 12 / 6e9)


@pytest.mark.parametrize("tone_hz", [2.5e9, 6e9])
def test_command_line(tmp_path, tone_hz):
    write_run(tmp_path, span=12 / tone_hz + 1e-9, points=(tone_hz,), tone_hz=tone_hz)
    result, figures = run_post("meas.tone", tmp_path)
    assert result.returncode == 0, result.stderr

    assert list(figures) == ["gain_tone_db", "gain_deviation_db", "gain_ss_db", "vout_tone_mv", "hd3_dbc",
                             "tone_ghz"]
    assert figures["gain_tone_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["tone_ghz"] == pytest.approx(tone_hz / 1e9)

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("missing", [tone.AC_FILE, tone.TRAN_FILE])
def test_missing_file(tmp_path, monkeypatch, capsys, missing):
    write_run(tmp_path)
    os.remove(tmp_path / missing)
    code, out, err = call_main(tone.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert missing in err and "not found" in err


def test_empty_file(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / tone.TRAN_FILE).write_text("")
    code, out, err = call_main(tone.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert "no data rows" in err


def test_garbled_line(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    path = tmp_path / tone.TRAN_FILE
    lines = path.read_text().splitlines()
    lines[40] = " 3.1e-11 0.02x 0.1"
    path.write_text("\n".join(lines) + "\n")
    code, out, err = call_main(tone.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert "not a number" in err


def test_record_too_short(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, span=1.5e-9)
    code, out, err = call_main(tone.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert "shorter than" in err


def test_coarse_steps(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, time=np.arange(0, 4e-9, 20e-12))
    code, out, err = call_main(tone.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert "time step" in err


def test_no_tone_ac_point():
    time = uneven_time(4e-9)
    vsrc, vout = tran_record(time)
    frequency, ac = ac_record(GAIN_DB, points=(5e9, 6.002e9, 7e9))
    with pytest.raises(tone.MeasurementError, match="no ac point"):
        tone.tone_figures(frequency, ac, time, vsrc, vout, 6e9)


def test_several_ac_points(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, points=(5e9, 6e9, 7e9))
    code, out, err = call_main(tone.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert "expected one ac point" in err


def test_source_off_the_ac_frequency(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, span=6e-9, points=(2.5e9,), tone_hz=6e9)
    code, out, err = call_main(tone.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert "not a pure 2.5 GHz tone" in err
