# ==============================================================================
# settle.py : bias settling after mode-pin edges
# ==============================================================================

import os

import numpy as np

from meas.wrdata import MeasurementError, emit, guarded, read_table, run_dir, vector

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

SETTLE_S  = 200e-9
FINAL_S   = 20e-9
EDGE_S    = 1e-9
DEPARTURE = 0.1

SETTLE_FILE = "settle.txt"
STAGES      = {"q2": "v(xdut.xcore.e2)", "q3": "v(xdut.xcore.e3)"}

# pin, its record and the currents watched: LP moves the gain stages, SB Q1
RECORDS = {
    "lp": (SETTLE_FILE, "v(lp)", STAGES),
    "sb": ("sbstep.txt", "v(sb)", {"q1": "q1"}),
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------


def crossing(time, signal, level, rising, after=-np.inf):
    above = signal >= level
    edges = np.flatnonzero(above[1:] != above[:-1]) + 1
    for index in edges:
        if above[index] != rising or time[index] <= after:
            continue
        fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
        return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def find_edges(time, lp):
    half = (np.min(lp) + np.max(lp)) / 2
    rise = crossing(time, lp, half, rising=True)
    if rise is None:
        raise MeasurementError("the pin has no rising edge")
    fall = crossing(time, lp, half, rising=False, after=rise)
    if fall is None:
        raise MeasurementError("the pin has no falling edge after the rising edge")
    return rise, fall


def departure(time, lp, edge):
    """Last time before a falling edge at which the pin still sits within 10% of its high level.

    The switches' gates load the pin, so its edge is slower than the
    source's and the stages move before the half-swing crossing.
    """
    low, high = np.min(lp), np.max(lp)
    settled = np.flatnonzero((lp >= high - DEPARTURE * (high - low)) & (time <= edge))
    if len(settled) == 0:
        raise MeasurementError("the pin never reaches its high level before the falling edge")
    return time[settled[-1]]


def mean_over(time, signal, start, stop):
    grid = np.linspace(start, stop, 401)
    return np.mean(np.interp(grid, time, signal))


def settle_error(time, signal, edge, stop, name):
    """Error 200 ns after the edge, the largest error after it, both in percent, and the final value."""
    if stop - edge < SETTLE_S + FINAL_S:
        raise MeasurementError(f"{name}: {stop - edge:g} s from the edge at {edge:g} s to the end of the phase, "
                               f"{SETTLE_S + FINAL_S:g} s needed")

    final = mean_over(time, signal, stop - FINAL_S, stop)
    if final == 0:
        raise MeasurementError(f"{name}: final value is zero")
    after = (time >= edge) & (time <= stop)
    peak = 100 * np.max(np.abs(signal[after] - final)) / abs(final)
    return 100 * abs(np.interp(edge + SETTLE_S, time, signal) - final) / abs(final), peak, final


def settle_figures(time, lp, stages):
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not increasing")
    rise, fall = find_edges(time, lp)

    errors = {}
    peaks = {}
    ratios = {}
    for stage, signal in stages.items():
        # The pin-high window stops one edge width short of the fall's start to keep the edge out of the mean
        errors[f"{stage}_rise"], peaks[f"{stage}_rise"], high = settle_error(
            time, signal, rise, departure(time, lp, fall) - EDGE_S, f"{stage} rise")
        errors[f"{stage}_fall"], peaks[f"{stage}_fall"], low = settle_error(
            time, signal, fall, time[-1], f"{stage} fall")
        ratios[stage] = high / low

    figures = {"ic_error_pct": max(errors.values())}
    figures.update({f"ic_error_{key}_pct": value for key, value in errors.items()})
    figures.update({f"ic_peak_{key}_pct": value for key, value in peaks.items()})
    figures.update({f"current_ratio_{stage}": value for stage, value in ratios.items()})
    return figures

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


@guarded
def main(argv):
    record = argv[0] if argv else "lp"
    if record not in RECORDS or len(argv) > 1:
        raise MeasurementError(f"usage: python -m meas.settle [{' | '.join(RECORDS)}]")
    file_name, pin, watched = RECORDS[record]
    path = os.path.join(run_dir(), file_name)
    time, vectors = read_table(path)

    stages = {stage: vector(vectors, name, path) for stage, name in watched.items()}
    figures = settle_figures(time, vector(vectors, pin, path), stages)
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main()
