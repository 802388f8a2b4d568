# ==============================================================================
# test_views.py : tests of the Touchstone views
# ==============================================================================

import numpy as np
import pytest
import skrf

from meas import views
from common import write_table

FREQ      = np.arange(1, 301) * 0.1e9
DELAY_S   = 85e-12
GAIN      = 7.0
CHECK_HZ  = (2e9, 5.3e9, 10e9, 27.1e9)

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def known_s(freq, gain=GAIN):
    """A lossy delay with gain, mismatched at both ports."""
    delay = np.exp(-2j * np.pi * freq * DELAY_S)
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.2 * delay
    s[:, 0, 1] = 0.01 * delay
    s[:, 1, 0] = gain * delay
    s[:, 1, 1] = -0.3 + 0.1j
    return s


def write_port(path, freq, rfin, rfout):
    write_table(path, ["frequency", "v(rfin)", "v(rfin)", "v(rfout)", "v(rfout)"],
                [freq, rfin.real, rfin.imag, rfout.real, rfout.imag])


def write_corner(folder, s_by_mode):
    folder.mkdir(parents=True)
    for mode, s in s_by_mode.items():
        # inverse of the bench's port voltages, 1 V behind 50 ohm on the driven side
        write_port(folder / f"sparam_{mode}_p1.txt", FREQ, (s[:, 0, 0] + 1) / 2, s[:, 1, 0] / 2)
        write_port(folder / f"sparam_{mode}_p2.txt", FREQ, s[:, 0, 1] / 2, (s[:, 1, 1] + 1) / 2)


def every_mode(hg, lp, hgsb, lpsb):
    return {"hg": hg, "lp": lp, "hgsb": hgsb, "lpsb": lpsb}


def write_run(spec):
    write_corner(spec / "sparam" / "tt", every_mode(known_s(FREQ), known_s(FREQ, gain=3.0),
                                                    known_s(FREQ, gain=5.0), known_s(FREQ, gain=2.0)))
    write_corner(spec / "sparam" / "slow_hot", every_mode(*[known_s(FREQ)] * 4))


def run_views(spec, out, capsys):
    with pytest.raises(SystemExit) as stop:
        views.main([str(spec), str(out)])
    return stop.value.code, capsys.readouterr().err

# ------------------------------------------------------------------------------
# Known network
# ------------------------------------------------------------------------------


def test_known_network_read_back(tmp_path):
    spec, out = tmp_path / "spec", tmp_path / "views"
    write_run(spec)
    (spec / "sparam" / "tt_sample_1").mkdir()
    write_corner(spec / "sparam" / "tt_sample_2", every_mode(*[known_s(FREQ)] * 4))
    (spec / "sparam" / "half").mkdir()
    (spec / "sparam" / "half" / "sparam_hg_p1.txt").write_text("")
    views.main([str(spec), str(out)])

    assert sorted(path.name for path in out.iterdir()) == [
        f"alfspan_{corner}_{mode}.s2p" for corner in ("slow_hot", "tt") for mode in ("hg", "hgsb", "lp", "lpsb")]

    for mode, gain in (("hg", GAIN), ("lp", 3.0), ("hgsb", 5.0), ("lpsb", 2.0)):
        network = skrf.Network(str(out / f"alfspan_tt_{mode}.s2p"))
        expected = known_s(FREQ, gain)
        for frequency in CHECK_HZ:
            index = int(np.argmin(abs(network.f - frequency)))
            assert network.f[index] == pytest.approx(frequency, rel=1e-12)
            read = network.s[index, 1, 0]
            assert abs(read) == pytest.approx(abs(expected[index, 1, 0]), abs=1e-6)
            assert np.angle(read) == pytest.approx(np.angle(expected[index, 1, 0]), abs=1e-6)
        assert network.s == pytest.approx(expected, abs=1e-6)


def test_comment_names_writer_and_corner(tmp_path):
    spec, out = tmp_path / "spec", tmp_path / "views"
    write_run(spec)
    views.main([str(spec), str(out)])

    header = (out / "alfspan_slow_hot_lp.s2p").read_text().splitlines()[0]
    assert header.startswith("!")
    assert "meas/views.py" in header and "slow_hot corner" in header


def test_stale_view_removed(tmp_path):
    spec, out = tmp_path / "spec", tmp_path / "views"
    out.mkdir()
    (out / "alfspan_fast_cold_hg.s2p").write_text("old")
    write_run(spec)
    views.main([str(spec), str(out)])
    assert not (out / "alfspan_fast_cold_hg.s2p").exists()

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------


def test_missing_run_folder(tmp_path, capsys):
    code, err = run_views(tmp_path / "spec", tmp_path / "views", capsys)
    assert code == 2
    assert "no such folder" in err


def test_no_corner(tmp_path, capsys):
    spec = tmp_path / "spec"
    write_corner(spec / "sparam" / "tt_sample_1", every_mode(*[known_s(FREQ)] * 4))
    write_corner(spec / "sparam" / "tt", {"hg": known_s(FREQ), "lp": known_s(FREQ)})
    code, err = run_views(spec, tmp_path / "views", capsys)
    assert code == 2
    assert "no corner" in err
    assert not (tmp_path / "views").exists()


def test_garbled_table(tmp_path, capsys):
    spec, out = tmp_path / "spec", tmp_path / "views"
    write_run(spec)
    path = spec / "sparam" / "slow_hot" / "sparam_lp_p2.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")

    code, err = run_views(spec, out, capsys)
    assert code == 2
    assert "slow_hot corner" in err and "sparam_lp_p2.txt:8: not a number" in err
    assert not out.exists()
