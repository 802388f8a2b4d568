# ==============================================================================
# plots.py : datasheet curves from the signoff run at every corner
# ==============================================================================

import io
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from PIL import Image

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas import model, noise, settle, sparam, tone  # noqa: E402
from meas.wrdata import MeasurementError, guarded, read_table, vector  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

RUN = "build/signoff/alfspan/spec"
OUT = "doc"

SIZE    = (6, 3.6)
DPI     = 100
PALETTE = 128

CORNERS = {
    "tt":                  "black",
    "slow_cold":           "#1f4e9c",
    "slow_hot":            "#6fa8dc",
    "fast_cold":           "#b22222",
    "fast_hot":            "#f08a5d",
    "slowhbt_fastrc_cold": "#2e7d32",
    "slowhbt_fastrc_hot":  "#9ccc65",
}

MODE_NAMES = {"hg": "high-gain", "lp": "low-power", "hgsb": "high-gain with SB", "lpsb": "low-power with SB"}
MODE_STYLES = {
    "hg":   {"color": "black", "linestyle": "-"},
    "lp":   {"color": "black", "linestyle": "--"},
    "hgsb": {"color": "#b22222", "linestyle": "-"},
    "lpsb": {"color": "#b22222", "linestyle": "--"},
}

S21_FLOOR_DB     = {"hg": 11, "lp": 5}
S11_CEILING_DB   = -8
NF_CEILING_DB    = 6.5
DROP_CEILING_DB  = 1
TONE_DBM         = -22

SPAN_GHZ         = (0.1, 30)
BAND_GHZ         = (2, 10)
SUB_BAND_GHZ     = (2, 3)
SUB_SPAN_GHZ     = (0.5, 15)
MODEL_DBM        = (-40, -10)
RISE_WINDOW_NS   = (280, 520)
FALL_WINDOW_NS   = (780, 1020)

LIMIT_STYLE = {"color": "0.35", "linestyle": "--", "linewidth": 0.9}
EDGE_STYLE  = {"color": "0.6", "linestyle": ":", "linewidth": 0.8}

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------


def find_runs(bench, files):
    """Run folder of each corner that holds the files. A missing tt run is an error."""
    runs, skipped = {}, []
    for corner in CORNERS:
        folder = os.path.join(RUN, bench, corner)
        if all(os.path.isfile(os.path.join(folder, name)) for name in files):
            runs[corner] = folder
        else:
            skipped.append(corner)
    if "tt" not in runs:
        raise MeasurementError(f"{os.path.join(RUN, bench, 'tt')}: no {bench} run with "
                               f"{', '.join(files)} at tt, run the signoff first")
    if skipped:
        print(f"note: {bench} has no run at {', '.join(skipped)}, skipped")
    return runs


def find_model_runs(name):
    """Model runs are optional at every corner."""
    runs = {corner: os.path.join(RUN, "model", corner) for corner in CORNERS
            if os.path.isfile(os.path.join(RUN, "model", corner, name))}
    if not runs:
        print(f"note: no model run holds {name}, model panel left out")
    return runs


def read_cubic(path, mode="hg"):
    key = f"cubic_{mode}"
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0] == key:
                try:
                    return float(fields[1])
                except ValueError:
                    break
    raise MeasurementError(f"{path}: no {key} record")

# ------------------------------------------------------------------------------
# Figure helpers
# ------------------------------------------------------------------------------


def corner_legend(figure, corners, extra=()):
    handles = [Line2D([], [], color=CORNERS[corner], linewidth=1.2) for corner in corners]
    handles += [handle for handle, _ in extra]
    labels = list(corners) + [label for _, label in extra]
    figure.legend(handles, labels, loc="lower center", ncol=min(5, len(labels)),
                  fontsize=7, frameon=False, handlelength=1.8, columnspacing=1.2)
    return -(-len(labels) // 5)


def style(axis):
    axis.grid(True, linewidth=0.3)
    axis.set_axisbelow(True)
    axis.tick_params(labelsize=7)
    axis.xaxis.label.set_size(8)
    axis.yaxis.label.set_size(8)
    axis.title.set_size(8)


def save(figure, name, legend_rows):
    figure.tight_layout(rect=(0, 0.055 * legend_rows, 1, 1), pad=0.4, w_pad=0.8)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # A palette image is about a third the size of the RGBA one and looks the same.
    path = os.path.join(OUT, name)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
    print(f"{path}: {os.path.getsize(path) // 1024} kB")


def db(values):
    return 20 * np.log10(np.abs(values))

# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------


def plot_sparam(networks, row, column, name, title, limits, limit_name, ylim):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, mode in zip(axes, sparam.FULL_BAND_MODES):
        axis.axvspan(*BAND_GHZ, color="0.92", linewidth=0)
        for corner, modes in networks.items():
            network = modes[mode]
            axis.plot(network.f / 1e9, db(network.s[:, row, column]),
                      color=CORNERS[corner], linewidth=0.9)
        axis.axhline(limits[mode], **LIMIT_STYLE)
        axis.set_xlim(*SPAN_GHZ)
        axis.set_ylim(*ylim)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(f"{MODE_NAMES[mode]} mode")
        style(axis)
    axes[0].set_ylabel(f"{title} (dB)")
    figure.suptitle(f"{title} of the extracted core, 2 to 10 GHz shaded", fontsize=9)
    rows = corner_legend(figure, networks, [(Line2D([], [], **LIMIT_STYLE), limit_name)])
    save(figure, name, rows)


def plot_s_parameters(runs):
    networks = {corner: {mode: sparam.read_mode(folder, mode) for mode in sparam.MODES}
                for corner, folder in runs.items()}
    plot_sparam(networks, 1, 0, "s21.png", "|S21|", S21_FLOOR_DB, "floor", (-30, 25))
    ceiling = {mode: S11_CEILING_DB for mode in sparam.MODES}
    plot_sparam(networks, 0, 0, "s11.png", "|S11|", ceiling, "ceiling", (-35, 0))


def plot_sub_band(folder):
    """S21 and S11 at tt in the four combinations of LP and SB."""
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, (row, column, title, ylim) in zip(axes, ((1, 0, "|S21|", (-10, 25)), (0, 0, "|S11|", (-35, 0)))):
        axis.axvspan(*BAND_GHZ, color="0.94", linewidth=0)
        axis.axvspan(*SUB_BAND_GHZ, color="0.85", linewidth=0)
        for mode in sparam.MODES:
            network = sparam.read_mode(folder, mode)
            axis.plot(network.f / 1e9, db(network.s[:, row, column]), linewidth=1.0, **MODE_STYLES[mode])
        axis.set_xlim(*SUB_SPAN_GHZ)
        axis.set_ylim(*ylim)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(f"{title} (dB)")
        style(axis)
    figure.suptitle("Extracted core at tt in each mode, 2 to 3 GHz shaded dark, 2 to 10 GHz light", fontsize=9)
    handles = [Line2D([], [], linewidth=1.0, **MODE_STYLES[mode]) for mode in sparam.MODES]
    figure.legend(handles, [MODE_NAMES[mode] for mode in sparam.MODES], loc="lower center", ncol=4,
                  fontsize=7, frameon=False, handlelength=2.4, columnspacing=1.2)
    save(figure, "subband.png", 1)

# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------


def plot_noise(runs):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in runs.items():
        path = os.path.join(folder, noise.NOISE_FILE)
        frequency, vectors = noise.read_noise(path)
        figure_db = noise.noise_figure_db(vector(vectors, "inoise_spectrum", path))
        band = ((frequency >= noise.BAND[0] * (1 - noise.GRID_TOLERANCE))
                & (frequency <= noise.BAND[1] * (1 + noise.GRID_TOLERANCE)))
        axis.plot(frequency[band] / 1e9, figure_db[band], color=CORNERS[corner], linewidth=1.0)
    axis.axhline(NF_CEILING_DB, **LIMIT_STYLE)
    axis.set_xlim(*BAND_GHZ)
    axis.set_ylim(0, 8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    style(axis)
    figure.suptitle("Noise figure of the extracted core, high-gain mode", fontsize=9)
    rows = corner_legend(figure, runs, [(Line2D([], [], **LIMIT_STYLE), "ceiling")])
    save(figure, "noise_figure.png", rows)

# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------


def tone_drop_db(folder):
    ac_path = os.path.join(folder, tone.AC_FILE)
    tran_path = os.path.join(folder, tone.TRAN_FILE)
    frequency, ac = read_table(ac_path, complex_data=True)
    time, tran = read_table(tran_path)
    figures = tone.tone_figures(frequency, vector(ac, "v(rfout)", ac_path), time,
                                vector(tran, "v(src)", tran_path), vector(tran, "v(rfout)", tran_path),
                                tone.tone_frequency(frequency))
    return figures["gain_ss_db"] - figures["gain_tone_db"]


def model_drop_db(cubic, amplitude):
    """Fundamental gain drop of x - k3 x^3 held at its peak.

    The held part is taken by a numerical Fourier sum, so the curve carries
    on past the clamp, where 1 - 3/4 k3 A^2 no longer holds.
    """
    phase = 2 * np.pi * (np.arange(1024) + 0.5) / 1024
    x = np.outer(amplitude, np.sin(phase))
    peak = 1 / np.sqrt(3 * cubic)
    y = np.where(np.abs(x) <= peak, x - cubic * x ** 3, np.sign(x) * 2 * peak / 3)
    fundamental = 2 * np.mean(y * np.sin(phase), axis=1)
    return -db(fundamental / amplitude)


def plot_compression(runs):
    drops = {corner: tone_drop_db(folder) for corner, folder in runs.items()}
    models = {corner: read_cubic(os.path.join(folder, "model_params.txt"))
              for corner, folder in find_model_runs("model_params.txt").items()}

    figure, axes = plt.subplots(1, 2 if models else 1, figsize=SIZE, squeeze=False,
                                gridspec_kw={"width_ratios": [1, 1.3]} if models else None)
    axis = axes[0, 0]
    positions = np.arange(len(drops))
    axis.bar(positions, list(drops.values()), width=0.6,
             color=[CORNERS[corner] for corner in drops])
    axis.axhline(DROP_CEILING_DB, **LIMIT_STYLE)
    axis.set_xticks(positions)
    axis.set_xticklabels(list(drops), rotation=35, ha="right")
    axis.set_xlim(-0.6, len(drops) - 0.4)
    axis.set_ylim(0, 1.2)
    axis.set_ylabel(f"gain drop at {TONE_DBM} dBm (dB)")
    axis.set_title("transistors, high-gain mode")
    style(axis)

    if models:
        axis = axes[0, 1]
        power_dbm = np.linspace(*MODEL_DBM, 301)
        amplitude = np.sqrt(2 * sparam.PORT_OHMS * 1e-3 * 10 ** (power_dbm / 10))
        for corner, cubic in models.items():
            axis.plot(power_dbm, model_drop_db(cubic, amplitude), color=CORNERS[corner], linewidth=1.0)
        for corner, drop in drops.items():
            axis.plot(TONE_DBM, drop, "o", color=CORNERS[corner], markersize=4,
                      markeredgecolor="white", markeredgewidth=0.5)
        axis.axhline(DROP_CEILING_DB, **LIMIT_STYLE)
        axis.set_xlim(*MODEL_DBM)
        axis.set_ylim(0, 3)
        axis.set_xlabel("available input power (dBm)")
        axis.set_ylabel("gain drop (dB)")
        axis.set_title("model from K3 (lines), transistors (dots)")
        style(axis)
        figure.suptitle("6 GHz gain compression of the extracted core and its model, high-gain mode", fontsize=9)
        rows = corner_legend(figure, list(dict.fromkeys([*drops, *models])),
                             [(Line2D([], [], **LIMIT_STYLE), "ceiling")])
        save(figure, "compression.png", rows)
    else:
        figure.suptitle(f"6 GHz gain drop of the extracted core with a {TONE_DBM} dBm tone "
                        "(no model runs found)", fontsize=9)
        axis.legend([Line2D([], [], **LIMIT_STYLE)], ["ceiling"], fontsize=7, loc="upper right")
        save(figure, "compression.png", legend_rows=0)

# ------------------------------------------------------------------------------
# Mode settling
# ------------------------------------------------------------------------------


def model_envelope(folder):
    time, rfout, lp = model.read_model_output(os.path.join(folder, "model_out.txt"))
    # The first block is left out because the model's delay line is still filling.
    centres, amplitude = model.envelope(time, rfout, model.ENVELOPE_S, time[-1])
    rising = np.flatnonzero((lp[1:] > 0.5) & (lp[:-1] <= 0.5))
    falling = np.flatnonzero((lp[1:] <= 0.5) & (lp[:-1] > 0.5))
    edges = time[np.concatenate([rising, falling]) + 1]
    return centres, amplitude, edges


def plot_settling(runs):
    models = {corner: model_envelope(folder)
              for corner, folder in find_model_runs("model_out.txt").items()}

    figure, axes = plt.subplots(1, 3 if models else 2, figsize=SIZE)
    windows = ((axes[0], RISE_WINDOW_NS, "LP rising, to low-power"),
               (axes[1], FALL_WINDOW_NS, "LP falling, to high-gain"))
    for corner, folder in runs.items():
        path = os.path.join(folder, settle.SETTLE_FILE)
        time, vectors = read_table(path)
        time_ns = time * 1e9
        for axis, window, _ in windows:
            inside = (time_ns >= window[0]) & (time_ns <= window[1])
            for stage, linestyle in (("q2", "-"), ("q3", "--")):
                emitter = vector(vectors, settle.STAGES[stage], path)
                axis.plot(time_ns[inside], 1e3 * emitter[inside], color=CORNERS[corner],
                          linestyle=linestyle, linewidth=0.9)
    for axis, window, title in windows:
        axis.set_xlim(*window)
        axis.set_ylim(0, 250)
        axis.set_xlabel("time (ns)")
        axis.set_title(title)
        style(axis)
    axes[0].set_ylabel("emitter voltage (mV)")
    axes[1].tick_params(labelleft=False)

    if models:
        axis = axes[2]
        for corner, (centres, amplitude, edges) in models.items():
            axis.plot(centres * 1e9, 1e3 * amplitude, color=CORNERS[corner], linewidth=0.9)
            for edge in edges:
                axis.axvline(edge * 1e9, **EDGE_STYLE)
        axis.set_ylim(bottom=0)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("model 6 GHz output (mV peak)")
        axis.set_title("model, 5 mV input tone")
        style(axis)
        title = "Mode change, Q2 and Q3 emitters of the extracted core and the model's output"
    else:
        title = "Mode change, Q2 and Q3 emitters of the extracted core (no model runs found)"

    figure.suptitle(title, fontsize=9)
    stages = [(Line2D([], [], color="0.3", linestyle="-", linewidth=0.9), "Q2"),
              (Line2D([], [], color="0.3", linestyle="--", linewidth=0.9), "Q3")]
    rows = corner_legend(figure, list(dict.fromkeys([*runs, *models])), stages)
    save(figure, "settling.png", rows)

# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------


@guarded
def main(argv):
    sparam_files = [name for _, *files in sparam.MODES.values() for name in files]
    runs = {
        "sparam":   find_runs("sparam", sparam_files),
        "noise":    find_runs("noise", [noise.NOISE_FILE]),
        "compress": find_runs("compress", [tone.AC_FILE, tone.TRAN_FILE]),
        "settle":   find_runs("settle", [settle.SETTLE_FILE]),
    }

    plot_s_parameters(runs["sparam"])
    plot_sub_band(runs["sparam"]["tt"])
    plot_noise(runs["noise"])
    plot_compression(runs["compress"])
    plot_settling(runs["settle"])


if __name__ == "__main__":
    main()
