# ==============================================================================
# iip3.py : two-tone third-order intercept at 5 GHz
# ==============================================================================

import os

import numpy as np

from meas.wrdata import MeasurementError, emit, guarded, read_table, run_dir, vector

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

TONE_LOW_HZ     = 5.0e9
TONE_HIGH_HZ    = 5.1e9
BEAT_HZ         = TONE_HIGH_HZ - TONE_LOW_HZ
IM3_LOW_HZ      = 2 * TONE_LOW_HZ - TONE_HIGH_HZ
IM3_HIGH_HZ     = 2 * TONE_HIGH_HZ - TONE_LOW_HZ
BEAT_PERIODS    = 2
WINDOW_S        = BEAT_PERIODS / BEAT_HZ
POINTS_PER_BEAT = 10000
MAX_STEP_S      = 4e-12
STEP_TOLERANCE  = 1e-6
PORT_OHMS       = 50.0
FLOOR_BAND      = (4.5e9, 5.6e9)

# Fixed steps of 1, 2 and 4 ps gave the same products within 0.01 dB on the
# extracted core at typical, with the idle bins 40 dB below them.

TRAN_FILE = "iip3_tran.txt"

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------


def window_grid(time):
    if time[-1] - time[0] < WINDOW_S:
        raise MeasurementError(f"record spans {time[-1] - time[0]:g} s, "
                               f"shorter than the {WINDOW_S:g} s window")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")

    start = time[-1] - WINDOW_S
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    step = np.max(np.diff(time[first:]))
    if step > MAX_STEP_S * (1 + STEP_TOLERANCE):
        raise MeasurementError(f"time step {step:g} s in the window exceeds {MAX_STEP_S:g} s")

    count = BEAT_PERIODS * POINTS_PER_BEAT
    return start + np.arange(count) * (WINDOW_S / count)


def component(samples, frequency):
    """Peak amplitude of one line, which must fall on a bin of the window."""
    count = len(samples)
    bin_index = int(round(frequency * WINDOW_S))
    phase = np.exp(-2j * np.pi * bin_index * np.arange(count) / count)
    return abs(2 / count * np.sum((samples - np.mean(samples)) * phase))


def dbm(peak_volts):
    return 10 * np.log10(peak_volts ** 2 / (2 * PORT_OHMS) / 1e-3)

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------


def iip3_figures(time, vsrc, vout):
    grid = window_grid(time)
    source = np.interp(grid, time, vsrc)
    output = np.interp(grid, time, vout)

    tones = (TONE_LOW_HZ, TONE_HIGH_HZ)
    source_lines = [component(source, frequency) for frequency in tones]
    output_lines = [component(output, frequency) for frequency in tones]
    if min(source_lines) == 0:
        raise MeasurementError("v(src) lacks a tone at 5.0 or 5.1 GHz in the window")
    if min(output_lines) == 0:
        raise MeasurementError("v(rfout) lacks a tone at 5.0 or 5.1 GHz in the window")

    # v(src) is the open-circuit node, so the available power is that of half of it
    pin = np.mean([dbm(line / 2) for line in source_lines])
    fundamental = np.mean([dbm(line) for line in output_lines])
    im3_low = dbm(component(output, IM3_LOW_HZ)) - fundamental
    im3_high = dbm(component(output, IM3_HIGH_HZ)) - fundamental

    # Half-beat bins carry no product once settled, so they show what the record adds
    bins = range(round(FLOOR_BAND[0] * WINDOW_S), round(FLOOR_BAND[1] * WINDOW_S) + 1)
    idle = [index / WINDOW_S for index in bins if index % BEAT_PERIODS]
    floor = max(dbm(component(output, frequency)) for frequency in idle) - fundamental

    return {
        "iip3_dbm":     pin - max(im3_low, im3_high) / 2,
        "pin_dbm":      pin,
        "gain_db":      fundamental - pin,
        "im3_low_dbc":  im3_low,
        "im3_high_dbc": im3_high,
        "floor_dbc":    floor,
    }

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


@guarded
def main(argv):
    path = os.path.join(run_dir(), TRAN_FILE)
    time, tran = read_table(path)
    figures = iip3_figures(time, vector(tran, "v(src)", path), vector(tran, "v(rfout)", path))
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main()
