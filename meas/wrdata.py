# ==============================================================================
# wrdata.py : reader for ngspice wrdata tables
# ==============================================================================

import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return folder


def read_table(path, complex_data=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of vectors by name. Complex vectors appear
    twice in the header (real, imaginary) and come back as complex arrays.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: file not found")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")

    scale = data[:, 0]
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if complex_data:
            if column + 1 >= len(names) or names[column + 1] != name:
                raise MeasurementError(f"{path}: {name} has no imaginary column")
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return scale, vectors


def vector(vectors, name, path):
    if name not in vectors:
        raise MeasurementError(f"{path}: vector {name} missing")
    return vectors[name]


def grid_index(scale, hz, rtol):
    """Index of the grid point on hz, within a relative tolerance."""
    matches = np.flatnonzero(np.isclose(scale, hz, rtol=rtol, atol=0))
    if len(matches) == 0:
        raise MeasurementError(f"no grid point at {hz / 1e9:g} GHz")
    return matches[0]


def emit(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def guarded(main):
    """Run a post script, turning a measurement error into a clear failure."""
    def wrapper(argv=None):
        try:
            main(sys.argv[1:] if argv is None else argv)
        except MeasurementError as error:
            print(f"measurement error: {error}", file=sys.stderr)
            sys.exit(2)
    return wrapper
