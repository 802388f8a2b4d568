# ==============================================================================
# plots.py : datasheet curves from the typical signoff run
# ==============================================================================

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas import noise, sparam  # noqa: E402

RUN = "build/signoff/alfspan/spec"
OUT = "doc"


def db(values):
    return 20 * np.log10(np.abs(values))


def main():
    folder = os.path.join(RUN, "sparam", "tt")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for mode, label in (("hg", "high-gain"), ("lp", "low-power")):
        network = sparam.read_mode(folder, mode)
        ghz = network.f / 1e9
        axis.plot(ghz, db(network.s[:, 1, 0]), label=f"S21 {label}")
        axis.plot(ghz, db(network.s[:, 0, 0]), "--", label=f"S11 {label}")
    axis.axvspan(2, 10, color="0.92")
    axis.set_xlim(0, 20)
    axis.set_ylim(-30, 25)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("S-parameters, extracted core, tt 1.5 V 27 C")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "s_parameters.png"))

    path = os.path.join(RUN, "noise", "tt", noise.NOISE_FILE)
    frequency, vectors = noise.read_noise(path)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(frequency / 1e9, noise.noise_figure_db(vectors["inoise_spectrum"]))
    axis.axhline(6.5, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_ylim(0, 8)
    axis.set_title("Noise figure, high-gain, extracted core, tt 1.5 V 27 C")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "noise_figure.png"))


if __name__ == "__main__":
    main()
