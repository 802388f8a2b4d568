# ==============================================================================
# test_iip3.py : tests of the two-tone intercept
# ==============================================================================

import numpy as np
import pytest

from meas import iip3
from common import call_main, run_post, write_table

A1        = 3.0
A3        = 400.0
A_IIP3    = np.sqrt(4 * A1 / (3 * A3))
IIP3_DBM  = 10 * np.log10(A_IIP3 ** 2 / (2 * 50) / 1e-3)
BACKOFF   = 10 ** (-25 / 20)
SPAN_S    = 24e-9

# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------


def uneven_time(span=SPAN_S, shortest=0.3e-12, longest=1.2e-12, seed=3):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(span / shortest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= span]


def two_tones(time, amplitude):
    """Tones at the amplifier input; the open-circuit source is twice this when matched."""
    return (amplitude * np.cos(2 * np.pi * iip3.TONE_LOW_HZ * time + 0.3)
            + amplitude * np.cos(2 * np.pi * iip3.TONE_HIGH_HZ * time - 1.2))


def cubic_record(time, amplitude=A_IIP3 * BACKOFF):
    tones = two_tones(time, amplitude)
    return 2 * tones, 0.4 + A1 * tones - A3 * tones ** 3


def lopsided_record(time, low, high, amplitude=1e-3):
    """Linear gain A1 plus third-order lines of chosen size, in volts."""
    tones = two_tones(time, amplitude)
    vout = (A1 * tones + low * np.sin(2 * np.pi * iip3.IM3_LOW_HZ * time)
            + high * np.cos(2 * np.pi * iip3.IM3_HIGH_HZ * time + 0.5))
    return 2 * tones, vout


def write_record(folder, time, vsrc, vout):
    write_table(folder / iip3.TRAN_FILE, ["time", "v(src)", "v(rfout)"], [time, vsrc, vout])

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_cubic_intercept():
    time = uneven_time()
    figures = iip3.iip3_figures(time, *cubic_record(time))

    assert IIP3_DBM == pytest.approx(-10.0, abs=1e-9)
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert figures["pin_dbm"] == pytest.approx(IIP3_DBM - 25, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(A1), abs=0.1)
    assert figures["im3_low_dbc"] == pytest.approx(-50, abs=0.2)
    assert figures["im3_high_dbc"] == pytest.approx(figures["im3_low_dbc"], abs=0.01)
    assert figures["floor_dbc"] < -100


def test_cubic_slope():
    time = uneven_time()
    low = iip3.iip3_figures(time, *cubic_record(time, A_IIP3 * BACKOFF))
    high = iip3.iip3_figures(time, *cubic_record(time, A_IIP3 * BACKOFF * 10 ** (5 / 20)))

    assert high["pin_dbm"] - low["pin_dbm"] == pytest.approx(5, abs=0.01)
    assert high["im3_low_dbc"] - low["im3_low_dbc"] == pytest.approx(10, abs=0.2)


@pytest.mark.parametrize("low, high", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_worse_side(low, high):
    time = uneven_time()
    figures = iip3.iip3_figures(time, *lopsided_record(time, low, high))

    fundamental = A1 * 1e-3
    worse = 20 * np.log10(max(low, high) / fundamental)
    assert figures["im3_low_dbc"] == pytest.approx(20 * np.log10(low / fundamental), abs=0.05)
    assert figures["im3_high_dbc"] == pytest.approx(20 * np.log10(high / fundamental), abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(figures["pin_dbm"] - worse / 2, abs=0.03)


def test_command_line(tmp_path):
    time = uneven_time()
    write_record(tmp_path, time, *cubic_record(time))
    result, figures = run_post("meas.iip3", tmp_path)
    assert result.returncode == 0, result.stderr

    assert list(figures) == ["iip3_dbm", "pin_dbm", "gain_db", "im3_low_dbc", "im3_high_dbc", "floor_dbc"]
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------


def test_record_too_short(tmp_path, monkeypatch, capsys):
    time = uneven_time(span=19e-9)
    write_record(tmp_path, time, *cubic_record(time))
    code, out, err = call_main(iip3.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert "shorter than" in err


def test_coarse_steps(tmp_path, monkeypatch, capsys):
    time = np.arange(0, SPAN_S, 8e-12)
    write_record(tmp_path, time, *cubic_record(time))
    code, out, err = call_main(iip3.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert "time step" in err


def test_missing_file(tmp_path, monkeypatch, capsys):
    code, out, err = call_main(iip3.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert iip3.TRAN_FILE in err and "not found" in err


def test_garbled_line(tmp_path, monkeypatch, capsys):
    time = uneven_time()
    write_record(tmp_path, time, *cubic_record(time))
    path = tmp_path / iip3.TRAN_FILE
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, out, err = call_main(iip3.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert "not a number" in err


def test_missing_vector(tmp_path, monkeypatch, capsys):
    time = uneven_time()
    write_record(tmp_path, time, *cubic_record(time))
    path = tmp_path / iip3.TRAN_FILE
    path.write_text(path.read_text().replace("v(src)", "v(in) "))
    code, out, err = call_main(iip3.main, tmp_path, monkeypatch, capsys)
    assert code == 2 and out == ""
    assert "vector v(src) missing" in err
