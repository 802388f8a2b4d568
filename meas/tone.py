# ==============================================================================
# tone.py : single-tone gain against the ac gain
# ==============================================================================

import os

import numpy as np

from meas.wrdata import MeasurementError, emit, guarded, read_table, run_dir, vector

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

TONE_HZ           = 6e9
PERIODS           = 12
POINTS_PER_PERIOD = 64
AC_TOLERANCE_HZ   = 1e6
STEPS_PER_PERIOD  = 12
PURE_SHARE        = 0.99

AC_FILE   = "tone_ac.txt"
TRAN_FILE = "tone_tran.txt"

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------


def ss_gain_db(frequency, vout, tone_hz=TONE_HZ):
    nearest = int(np.argmin(np.abs(frequency - tone_hz)))
    if abs(frequency[nearest] - tone_hz) > AC_TOLERANCE_HZ:
        raise MeasurementError(f"no ac point within {AC_TOLERANCE_HZ:g} Hz of {tone_hz:g} Hz "
                               f"(nearest {frequency[nearest]:g} Hz)")
    return 20 * np.log10(abs(2 * vout[nearest]))


def window_grid(time, tone_hz=TONE_HZ):
    """Uniform grid over the last PERIODS periods of the tone."""
    window = PERIODS / tone_hz
    if time[-1] - time[0] < window:
        raise MeasurementError(f"record spans {time[-1] - time[0]:g} s, "
                               f"shorter than the {window:g} s window")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not increasing")

    start = time[-1] - window
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    step = np.max(np.diff(time[first:]))
    largest = 1 / (STEPS_PER_PERIOD * tone_hz)
    if step > largest:
        raise MeasurementError(f"time step {step:g} s in the window exceeds {largest:g} s")

    count = PERIODS * POINTS_PER_PERIOD
    return start + np.arange(count) * (window / count)


def tone_frequency(frequency):
    """Frequency of the deck's single ac point, which is the source's tone."""
    if len(frequency) != 1 or not frequency[0] > 0:
        raise MeasurementError(f"expected one ac point at the tone, found {len(frequency)}")
    return float(frequency[0])


def component(samples, harmonic):
    """Peak amplitude (complex) of one harmonic of the tone over the window."""
    count = len(samples)
    bin_index = PERIODS * harmonic
    phase = np.exp(-2j * np.pi * bin_index * np.arange(count) / count)
    return 2 / count * np.sum((samples - np.mean(samples)) * phase)


def tone_figures(frequency, vout_ac, time, vsrc, vout, tone_hz=TONE_HZ):
    gain_ss = ss_gain_db(frequency, vout_ac, tone_hz)

    grid = window_grid(time, tone_hz)
    source = abs(component(np.interp(grid, time, vsrc), 1))
    output = np.interp(grid, time, vout)
    fundamental = abs(component(output, 1))
    third = abs(component(output, 3))
    if source == 0:
        raise MeasurementError(f"v(src) carries no {tone_hz / 1e9:g} GHz tone in the window")
    if source ** 2 / 2 < PURE_SHARE * np.var(np.interp(grid, time, vsrc)):
        raise MeasurementError(f"v(src) is not a pure {tone_hz / 1e9:g} GHz tone in the window")
    if fundamental == 0:
        raise MeasurementError(f"v(rfout) carries no {tone_hz / 1e9:g} GHz tone in the window")

    # v(src) is the open-circuit node, so half of it reaches a matched input
    gain_tone = 20 * np.log10(2 * fundamental / source)
    return {
        "gain_tone_db":      gain_tone,
        "gain_deviation_db": abs(gain_tone - gain_ss),
        "gain_ss_db":        gain_ss,
        "vout_tone_mv":      1e3 * fundamental,
        "hd3_dbc":           20 * np.log10(third / fundamental),
    }

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


@guarded
def main(argv):
    folder = run_dir()

    ac_path = os.path.join(folder, AC_FILE)
    frequency, ac = read_table(ac_path, complex_data=True)

    tran_path = os.path.join(folder, TRAN_FILE)
    time, tran = read_table(tran_path)

    tone_hz = tone_frequency(frequency)
    figures = tone_figures(frequency, vector(ac, "v(rfout)", ac_path), time,
                           vector(tran, "v(src)", tran_path), vector(tran, "v(rfout)", tran_path), tone_hz)
    for name, value in figures.items():
        emit(name, value)
    emit("tone_ghz", tone_hz / 1e9)


if __name__ == "__main__":
    main()
