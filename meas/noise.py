# ==============================================================================
# noise.py : noise figure and device shares from .noise
# ==============================================================================

import os
import tempfile

import numpy as np

from meas.wrdata import MeasurementError, emit, grid_index, guarded, read_table, run_dir, vector

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------

BOLTZMANN        = 1.380649e-23
SOURCE_KELVIN    = 290.0
SOURCE_OHMS      = 50.0
NOISE_FILE       = "noise.txt"
BAND             = (2e9, 10e9)
SPOTS_GHZ        = (2, 6, 10)
SUB_NOISE_FILE   = "noise_sb.txt"
SUB_BAND         = (2e9, 3e9)
SUB_SPOTS_GHZ    = (2, 3)
TOP              = "xdut"
SHARE_TOLERANCE  = 1.0
GRID_TOLERANCE   = 1e-6

# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------


def join_names(fields):
    """Header fields rejoined into vector names, spaces turned into underscores."""
    names = []
    for field in fields:
        if names and not field.startswith(("onoise_", "inoise_", "frequency")):
            names[-1] += "_" + field
        else:
            names.append(field)
    return names


def read_noise(path):
    # OSDI models name their noise sources with spaces (nr1_body 1/f noise),
    # which the shared reader would split into extra header fields. A copy
    # with the names rejoined is read instead.
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: file not found")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if lines:
        lines[0] = " ".join(join_names(lines[0].split()))

    with tempfile.TemporaryDirectory() as folder:
        copy = os.path.join(folder, NOISE_FILE)
        with open(copy, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        try:
            return read_table(copy)
        except MeasurementError as error:
            raise MeasurementError(str(error).replace(copy, path)) from None

# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------


def noise_figure_db(inoise):
    """NF from the input-referred noise in V^2/Hz, source at 290 K."""
    return 10 * np.log10(1 + inoise / (4 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHMS))


def device_name(vector_name):
    """Device of a per-device vector (onoise_q.xdut.xq1.qnpn13g2_ic gives xq1)."""
    path = vector_name.removeprefix("onoise_")
    segments = path.split(".")

    # a top-level primitive carries no type letter (onoise_rbi)
    if len(segments) == 1:
        return path
    segments = segments[1:]
    if len(segments) > 1:
        segments = segments[:-1]
    if segments[0] == TOP and len(segments) > 1:
        segments = segments[1:]
    return ".".join(segments)


def device_totals(vectors):
    """Output noise per device, each noise source counted once."""
    noise = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in noise:
        # ngspice writes a total beside the sources of every device
        # (onoise_q.x1.q1 beside onoise_q.x1.q1_ic), so a source is skipped
        # when its total is present.
        if any(name.startswith(other + "_") for other in noise):
            continue
        device = device_name(name)
        totals[device] = totals.get(device, 0) + vectors[name]
    return totals


def shares(totals, onoise, index):
    """Percent of the output noise per device at one grid point."""
    return {device: values[index] / onoise[index] * 100 for device, values in totals.items()}

def run_figures(path, band, spots_ghz, prefix):
    """Highest noise figure in the band, the figure at each spot and each device's share there."""
    freq, vectors = read_noise(path)
    nf = noise_figure_db(vector(vectors, "inoise_spectrum", path))
    onoise = vector(vectors, "onoise_spectrum", path)
    totals = device_totals(vectors)

    spots = {}
    for ghz in spots_ghz:
        index = grid_index(freq, ghz * 1e9, GRID_TOLERANCE)
        spots[ghz] = (index, shares(totals, onoise, index))
        added = sum(spots[ghz][1].values())
        if not abs(added - 100) <= SHARE_TOLERANCE:
            raise MeasurementError(f"{path}: device shares at {ghz} GHz add up to {added:.3g} percent")

    inside = (freq >= band[0] * (1 - GRID_TOLERANCE)) & (freq <= band[1] * (1 + GRID_TOLERANCE))
    figures = {f"{prefix}_max_db": nf[inside].max()}
    for ghz in spots_ghz:
        figures[f"{prefix}_{ghz}g_db"] = nf[spots[ghz][0]]
    for ghz in spots_ghz:
        for device, share in sorted(spots[ghz][1].items()):
            figures[f"{prefix}_share_{device.replace('.', '_')}_{ghz}g"] = share
    return figures

# ------------------------------------------------------------------------------
# entry point
# ------------------------------------------------------------------------------


@guarded
def main(argv):
    folder = run_dir()
    full = run_figures(os.path.join(folder, NOISE_FILE), BAND, SPOTS_GHZ, "nf")
    sub = run_figures(os.path.join(folder, SUB_NOISE_FILE), SUB_BAND, SUB_SPOTS_GHZ, "nf_sb")
    for name, value in full.items():
        emit(name, value)
    emit("nf_share_sum_6g", sum(value for name, value in full.items()
                                if name.startswith("nf_share_") and name.endswith("_6g")))
    for name, value in sub.items():
        emit(name, value)


if __name__ == "__main__":
    main()
