# ==============================================================================
# test_noise.py : noise figure and device share measurement tests
# ==============================================================================

import numpy as np
import pytest

from meas import noise
from common import run_post, write_table

SOURCE_NOISE = 4 * 1.380649e-23 * 290 * 50
GRID = np.linspace(1.75e9, 10.25e9, 35)
SUB_GRID = np.linspace(1.9e9, 3.1e9, 13)
SPOTS = np.array([2e9, 6e9, 10e9])

# Vector names as ngspice 45 writes them for the kit's npn13G2, rsil, rppd,
# sg13_hv_pmos and for plain resistors, with the percent of the output noise
# each total carries at 2, 6 and 10 GHz.
PRIMITIVES = {
    "onoise_q.xdut.xq1.qnpn13g2":      (["_1overfbe", "_ib", "_ic", "_rb", "_rbi"], (30, 35, 40)),
    "onoise_r.xdut.xq1.rsub":          (["_1overf", "_thermal"], (6, 6, 6)),
    "onoise_r.xdut.xq1.rt":            (["_1overf", "_thermal"], (4, 4, 4)),
    "onoise_n.xdut.xr1.nr1":           (["_body 1/f noise", "_body thermal noise",
                                         "_end 1 parasitic shot noise",
                                         "_end 2 resistance thermal noise"], (25, 20, 15)),
    "onoise_n.xdut.xr2.nr1":           (["_body thermal noise", "_end 1 parasitic shot noise"], (5, 5, 5)),
    "onoise_n.xdut.xmp.nsg13_hv_pmos": (["_flicker", "_flicker", "_idid", "_rgate"], (10, 10, 10)),
    "onoise_r.xdut.rb":                (["_1overf", "_thermal"], (8, 8, 8)),
    "onoise_r.xdut.re":                (["_1overf", "_thermal"], (7, 7, 7)),
    "onoise_rbi":                      (["_1overf", "_thermal"], (5, 5, 5)),
}

DEVICE_SHARES = {
    "xq1":  (40, 45, 50),
    "xr1":  (25, 20, 15),
    "xr2":  (5, 5, 5),
    "xmp":  (10, 10, 10),
    "xdut": (15, 15, 15),
    "rbi":  (5, 5, 5),
}

# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------


def noise_columns(freq, excess):
    """Columns of a wrdata all dump, excess being F - 1 per frequency."""
    onoise = 1e-16 * (1 + freq / 10e9)
    columns = {"frequency": freq, "inoise_spectrum": excess * SOURCE_NOISE}
    for total, (sources, shares) in PRIMITIVES.items():
        part = np.interp(freq, SPOTS, shares) / 100 * onoise
        columns[total] = part
        for suffix in sources:
            columns[total + suffix] = part / len(sources)
    columns["onoise_spectrum"] = onoise
    return columns


def write_noise(path, columns):
    names = ["frequency"] + list(columns)
    write_table(path, names, [columns["frequency"]] + list(columns.values()))


def write_sub_band(folder, excess=None):
    excess = np.ones(len(SUB_GRID)) if excess is None else excess
    write_noise(folder / noise.SUB_NOISE_FILE, noise_columns(SUB_GRID, excess))


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------


def test_noise_figure_known_answers():
    assert noise.noise_figure_db(SOURCE_NOISE) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert noise.noise_figure_db(2 * SOURCE_NOISE) == pytest.approx(10 * np.log10(3), abs=1e-9)
    assert noise.noise_figure_db(SOURCE_NOISE) == pytest.approx(3.01, abs=0.005)
    assert noise.noise_figure_db(2 * SOURCE_NOISE) == pytest.approx(4.77, abs=0.005)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_in_band_both_orders(tmp_path, rising):
    # 1 at 2 GHz to 2 at 10 GHz, and 5 just outside the band
    slope = (GRID - 2e9) / 8e9
    excess = 1 + (slope if rising else 1 - slope)
    excess[(GRID < 2e9) | (GRID > 10e9)] = 5
    write_noise(tmp_path / "noise.txt", noise_columns(GRID, excess))
    write_sub_band(tmp_path)

    result, figures = run_post("meas.noise", tmp_path)
    assert result.returncode == 0, result.stderr
    low, high = 10 * np.log10(2), 10 * np.log10(3)
    assert figures["nf_max_db"] == pytest.approx(high, abs=1e-5)
    assert figures["nf_2g_db"] == pytest.approx(low if rising else high, abs=1e-5)
    assert figures["nf_6g_db"] == pytest.approx(10 * np.log10(2.5), abs=1e-5)
    assert figures["nf_10g_db"] == pytest.approx(high if rising else low, abs=1e-5)
    assert figures["nf_sb_max_db"] == pytest.approx(low, abs=1e-5)


@pytest.mark.parametrize("rising", [True, False])
def test_sub_band_worst_both_orders(tmp_path, rising):
    # 1 at 2 GHz to 3 at 3 GHz, and 7 just outside the sub-band
    slope = (SUB_GRID - 2e9) / 1e9
    excess = 1 + 2 * (slope if rising else 1 - slope)
    excess[(SUB_GRID < 2e9) | (SUB_GRID > 3e9)] = 7
    write_noise(tmp_path / "noise.txt", noise_columns(GRID, np.ones(len(GRID))))
    write_sub_band(tmp_path, excess)

    result, figures = run_post("meas.noise", tmp_path)
    assert result.returncode == 0, result.stderr
    low, high = 10 * np.log10(2), 10 * np.log10(4)
    assert figures["nf_sb_max_db"] == pytest.approx(high, abs=1e-5)
    assert figures["nf_sb_2g_db"] == pytest.approx(low if rising else high, abs=1e-5)
    assert figures["nf_sb_3g_db"] == pytest.approx(high if rising else low, abs=1e-5)
    assert figures["nf_max_db"] == pytest.approx(low, abs=1e-5)

# ------------------------------------------------------------------------------
# device shares
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("vector_name, device", [
    ("onoise_q.xdut.xq1.qnpn13g2", "xq1"),
    ("onoise_q.xdut.xq1.qnpn13g2_ic", "xq1"),
    ("onoise_r.xdut.xq1.rsub_thermal", "xq1"),
    ("onoise_n.xdut.xr1.nr1", "xr1"),
    ("onoise_n.xdut.xr1.nr1_body_1/f_noise", "xr1"),
    ("onoise_n.xdut.xmp.nsg13_hv_pmos_idid", "xmp"),
    ("onoise_r.xdut.rb_thermal", "xdut"),
    ("onoise_rbi", "rbi"),
    ("onoise_q.xq1.qnpn13g2_ib", "xq1"),
    ("onoise_q.xdut.xcore.xinput.xq1.qnpn13g2_ib", "xcore.xinput.xq1"),
    ("onoise_r.xdut.xcore.xcoil.rloss_thermal", "xcore.xcoil"),
])
def test_device_names(vector_name, device):
    assert noise.device_name(vector_name) == device


def test_header_with_spaces():
    fields = "frequency inoise_spectrum onoise_n.xdut.xr1.nr1 onoise_n.xdut.xr1.nr1_body 1/f noise " \
             "onoise_n.xdut.xr1.nr1_end 1 parasitic shot noise onoise_spectrum".split()
    assert noise.join_names(fields) == [
        "frequency", "inoise_spectrum", "onoise_n.xdut.xr1.nr1", "onoise_n.xdut.xr1.nr1_body_1/f_noise",
        "onoise_n.xdut.xr1.nr1_end_1_parasitic_shot_noise", "onoise_spectrum"]


def test_sources_counted_once():
    vectors = {"onoise_q.xdut.xq1.qnpn13g2": np.array([3.0]),
               "onoise_q.xdut.xq1.qnpn13g2_ic": np.array([2.0]),
               "onoise_q.xdut.xq1.qnpn13g2_ib": np.array([1.0]),
               "onoise_r.xdut.xq1.rsub": np.array([0.5]),
               "onoise_r.xdut.xq1.rsub_thermal": np.array([0.5]),
               "onoise_r.xdut.xr9.r1_thermal": np.array([0.25]),
               "onoise_spectrum": np.array([9.0])}
    assert noise.device_totals(vectors) == {"xq1": 3.5, "xr9": 0.25}


def test_shares_of_real_names(tmp_path):
    write_noise(tmp_path / "noise.txt", noise_columns(GRID, np.ones(len(GRID))))
    write_sub_band(tmp_path)

    result, figures = run_post("meas.noise", tmp_path)
    assert result.returncode == 0, result.stderr
    for device, shares in DEVICE_SHARES.items():
        for ghz, share in zip((2, 6, 10), shares):
            assert figures[f"nf_share_{device}_{ghz}g"] == pytest.approx(share, abs=1e-4)
    assert figures["nf_share_sum_6g"] == pytest.approx(100, abs=1e-4)
    for device, shares in DEVICE_SHARES.items():
        assert figures[f"nf_sb_share_{device}_2g"] == pytest.approx(shares[0], abs=1e-4)
        assert figures[f"nf_sb_share_{device}_3g"] == pytest.approx(
            np.interp(3e9, SPOTS, shares), abs=1e-4)
    assert len(figures) == 4 + 3 * len(DEVICE_SHARES) + 1 + 3 + 2 * len(DEVICE_SHARES)

# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------


def missing_group(columns):
    for name in [name for name in columns if name.startswith("onoise_n.xdut.xr2.")]:
        del columns[name]


def double_group(columns):
    columns["onoise_r.xdut.xcopy.r1"] = columns["onoise_r.xdut.rb"]


def missing_spot(columns):
    keep = ~np.isclose(columns["frequency"], 6e9)
    for name in columns:
        columns[name] = columns[name][keep]


def missing_inoise(columns):
    del columns["inoise_spectrum"]


@pytest.mark.parametrize("damage, message", [
    (missing_group, "device shares at 2 GHz add up to 95 percent"),
    (double_group, "device shares at 2 GHz add up to 108 percent"),
    (missing_spot, "no grid point at 6 GHz"),
    (missing_inoise, "vector inoise_spectrum missing"),
])
def test_bad_content_fails(tmp_path, damage, message):
    columns = noise_columns(GRID, np.ones(len(GRID)))
    damage(columns)
    write_noise(tmp_path / "noise.txt", columns)
    write_sub_band(tmp_path)

    result, _ = run_post("meas.noise", tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_sub_band_file_fails(tmp_path):
    write_noise(tmp_path / "noise.txt", noise_columns(GRID, np.ones(len(GRID))))
    result, _ = run_post("meas.noise", tmp_path)
    assert result.returncode == 2
    assert f"{tmp_path}/noise_sb.txt: file not found" in result.stderr
    assert result.stdout == ""


def test_sub_band_short_of_3_ghz_fails(tmp_path):
    write_noise(tmp_path / "noise.txt", noise_columns(GRID, np.ones(len(GRID))))
    short = SUB_GRID[SUB_GRID < 2.95e9]
    write_noise(tmp_path / noise.SUB_NOISE_FILE, noise_columns(short, np.ones(len(short))))
    result, _ = run_post("meas.noise", tmp_path)
    assert result.returncode == 2
    assert "no grid point at 3 GHz" in result.stderr


def test_missing_file_fails(tmp_path):
    result, _ = run_post("meas.noise", tmp_path)
    assert result.returncode == 2
    assert f"{tmp_path}/noise.txt: file not found" in result.stderr


def test_empty_file_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("")
    result, _ = run_post("meas.noise", tmp_path)
    assert result.returncode == 2
    assert f"{tmp_path}/noise.txt: no data rows" in result.stderr


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "noise.txt"
    write_noise(path, noise_columns(GRID, np.ones(len(GRID))))
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")

    result, _ = run_post("meas.noise", tmp_path)
    assert result.returncode == 2
    assert f"{tmp_path}/noise.txt:5: not a number" in result.stderr
    assert result.stdout == ""
