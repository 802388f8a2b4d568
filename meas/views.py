# ==============================================================================
# views.py : Touchstone views of each corner's S-parameters
# ==============================================================================

import glob
import os
import re
import sys

from meas import sparam
from meas.wrdata import MeasurementError, guarded

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

BENCH  = "sparam"
PREFIX = "alfspan"
SAMPLE = re.compile(r"_sample_\d+$")
TABLES = [file for _, *files in sparam.MODES.values() for file in files]
NOTE   = " Written by meas/views.py from the extracted core's sparam run at the {corner} corner."

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------


def corners(run_folder):
    """Corner folders that hold every mode's tables, by name."""
    if not os.path.isdir(run_folder):
        raise MeasurementError(f"{run_folder}: no such folder")

    found = []
    for name in sorted(os.listdir(run_folder)):
        folder = os.path.join(run_folder, name)
        # Mismatch samples hold the same tables but are no corner of their own
        if not os.path.isdir(folder) or SAMPLE.search(name):
            continue
        if all(os.path.isfile(os.path.join(folder, table)) for table in TABLES):
            found.append(name)
    if not found:
        raise MeasurementError(f"{run_folder}: no corner holds all {len(TABLES)} sparam tables")
    return found


def read_corner(run_folder, corner):
    networks = {}
    for mode in sparam.MODES:
        try:
            network = sparam.read_mode(os.path.join(run_folder, corner), mode)
        except MeasurementError as error:
            raise MeasurementError(f"{corner} corner: {error}") from None
        network.name = f"{PREFIX}_{corner}_{mode}"
        network.comments = NOTE.format(corner=corner)
        networks[mode] = network
    return networks

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


@guarded
def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python -m meas.views SPEC_FOLDER OUT_FOLDER")
    spec_folder, out_folder = argv
    run_folder = os.path.join(spec_folder, BENCH)

    # Every table is read before any file is written, so a bad run leaves no partial set
    networks = [network for corner in corners(run_folder)
                for network in read_corner(run_folder, corner).values()]

    # Views of an older run go too, so that a dropped corner leaves no stale file
    os.makedirs(out_folder, exist_ok=True)
    for stale in glob.glob(os.path.join(out_folder, f"{PREFIX}_*.s2p")):
        os.remove(stale)

    for network in networks:
        path = os.path.join(out_folder, f"{network.name}.s2p")
        network.write_touchstone(path)
        print(path)


if __name__ == "__main__":
    main()
