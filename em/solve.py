# ==============================================================================
# solve.py : EM solve of one drawn coil with gds2palace and Palace
# ==============================================================================

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import skrf
from gds2palace import gds_reader, simulation_setup, stackup_reader, utilities

from em import figures

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

ROOT     = Path(__file__).resolve().parent.parent
COILS    = "build/em/coils.json"
OUT      = "build/em"
STACKUP  = "SG13G2_FEM_200um.xml"
PINS     = {"coil": ["a", "b"], "pair": ["c", "n", "x"]}
LIMIT_GB = 13.0        # summed over all ranks
SAMPLE_S = 1.0         # interval of the memory samples

# Mesh near the trace width, sized so that every solve stays under LIMIT_GB
CELLSIZE_UM = {"coil_lin": 4.0, "coil_t1": 4.0, "coil_t2": 3.0}

REAL  = dict(fstart=0.1e9, fstop=30e9, fstep=0.1e9, ranks=4)
TRIAL = dict(fstart=0.5e9, fstop=12e9, fstep=0.1e9, ranks=2, cellsize_um=8.0)

MODEL = {
    "unit":                     1e-6,
    "margin":                   100.0,
    "air_around":               100.0,
    "conductor_model":          "surface",
    "boundary":                 ["ABC"] * 6,
    "order":                    2,
    "cells_per_wavelength":     10,
    "meshsize_max":             70.0,
    "adaptive_mesh_iterations": 0,
    "adaptive_sweep":           True,
    "no_gui":                   True,
    "no_preview":               True,
}

MERGE_UM = 2.0
PURPOSE  = [0]


class SolveError(Exception):
    pass

# ------------------------------------------------------------------------------
# Interface
# ------------------------------------------------------------------------------


def read_coil(coils_path, name):
    try:
        with open(coils_path) as handle:
            coils = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise SolveError(f"{coils_path}: {error}") from None
    if name not in coils:
        raise SolveError(f"{coils_path}: no coil {name}")

    entry = coils[name]
    for key in ("kind", "em_gds", "em_cell", "ports", "windings"):
        if key not in entry:
            raise SolveError(f"{coils_path}: {name} has no {key}")
    if entry["kind"] not in PINS:
        raise SolveError(f"{name}: kind {entry['kind']} is neither coil nor pair")
    ports = sorted(entry["ports"], key=lambda port: port["number"])
    pins = [port["pin"] for port in ports]
    numbers = [port["number"] for port in ports]
    if pins != PINS[entry["kind"]] or numbers != list(range(1, len(pins) + 1)):
        raise SolveError(f"{name}: ports {list(zip(numbers, pins))} do not follow the {entry['kind']} order")
    entry["ports"] = ports
    return entry


def dc_resistances(name, entry):
    windings = {winding["from"]: winding["dc_ohm"] for winding in entry["windings"]}
    starts = ["a"] if entry["kind"] == "coil" else ["c", "n"]
    if sorted(windings) != starts:
        raise SolveError(f"{name}: windings start at {sorted(windings)}, expected {starts}")
    if entry["kind"] == "coil":
        return {"dc_ohm": windings["a"]}
    return {"dc1_ohm": windings["c"], "dc2_ohm": windings["n"]}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------


def build_model(entry, folder, band, cellsize):
    """Mesh and Palace configuration of the coil's EM drawing, in folder."""
    gds = ROOT / entry["em_gds"]
    if not gds.is_file():
        raise SolveError(f"{gds}: no such file")

    ports = simulation_setup.all_simulation_ports()
    for port in entry["ports"]:
        ports.add_port(simulation_setup.simulation_port(
            portnumber=port["number"], voltage=1, port_Z0=50, source_layernum=port["layer"],
            target_layername=port["target"], direction=port["direction"]))

    materials, dielectrics, metals = stackup_reader.read_substrate(utilities.get_stackup_path(STACKUP))
    layers = metals.getlayernumbers()
    layers.extend(ports.portlayers)
    polygons = gds_reader.read_gds(
        str(gds), layers, purposelist=PURPOSE, metals_list=metals, preprocess=True,
        merge_polygon_size=MERGE_UM, gds_boundary_layers=dielectrics.get_boundary_layers(),
        cellname=entry["em_cell"])

    settings = dict(MODEL)
    settings.update(
        fstart=band["fstart"], fstop=band["fstop"], fstep=band["fstep"], refined_cellsize=cellsize,
        simulation_ports=ports, materials_list=materials, dielectrics_list=dielectrics,
        metals_list=metals, layernumbers=layers, allpolygons=polygons,
        sim_path=str(folder), model_basename=entry["em_cell"])
    config, output = simulation_setup.create_palace(ports.all_active_excitations(), settings)

    # The error estimator takes nearly half a run without mesh refinement unless
    # it gets its own multigrid and a looser tolerance
    with open(config) as handle:
        data = json.load(handle)
    data["Solver"]["Linear"]["EstimatorMG"] = True
    data["Solver"]["Linear"]["EstimatorTol"] = 1e-4
    with open(config, "w") as handle:
        json.dump(data, handle, indent=4)
    return Path(config), folder / output


def quietly(function, log, *args):
    """Run function with its own and gmsh's output sent to log."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = [os.dup(1), os.dup(2)]
    with open(log, "w") as handle:
        os.dup2(handle.fileno(), 1)
        os.dup2(handle.fileno(), 2)
        try:
            return function(*args)
        except SystemExit as stop:
            raise SolveError(f"model building stopped ({stop.code}), see {log}") from None
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            for number, copy in enumerate(saved, start=1):
                os.dup2(copy, number)
                os.close(copy)

# ------------------------------------------------------------------------------
# Palace run
# ------------------------------------------------------------------------------


def process_tree(root):
    children = {}
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            with open(f"/proc/{name}/stat") as handle:
                parent = int(handle.read().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            continue
        children.setdefault(parent, []).append(int(name))

    found, queue = [], [root]
    while queue:
        pid = queue.pop()
        found.append(pid)
        queue.extend(children.get(pid, []))
    return found


def peak_resident_kb(pid):
    try:
        with open(f"/proc/{pid}/status") as handle:
            for line in handle:
                if line.startswith("VmHWM:"):
                    return int(line.split()[1])
    except OSError:
        pass
    return 0


def run_palace(config, ranks, log):
    """Run Palace on ranks processes and return wall time (s) and peak memory (GB).

    The memory is the sum over every process of the run of its own peak
    resident size, which the kernel keeps, so samples between peaks lose nothing.
    """
    palace = Path(sys.executable).parent / "palace"
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    peaks = {}
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen([str(palace), "--np", str(ranks), config.name], cwd=config.parent,
                                   stdout=handle, stderr=subprocess.STDOUT, env=environment,
                                   start_new_session=True)
        while process.poll() is None:
            for pid in process_tree(process.pid):
                peaks[pid] = max(peaks.get(pid, 0), peak_resident_kb(pid))
            total = sum(peaks.values()) * 1024 / 1e9
            if total > LIMIT_GB:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                raise SolveError(f"Palace passed {LIMIT_GB:g} GB ({total:.1f} GB) and was stopped, see {log}")
            time.sleep(SAMPLE_S)
    wall = time.monotonic() - start
    if process.returncode != 0:
        raise SolveError(f"Palace exited with {process.returncode}, see {log}")
    return wall, sum(peaks.values()) * 1024 / 1e9


def unknowns(log):
    """Unknowns of the Nedelec space of the system matrices, from Palace's log."""
    with open(log) as handle:
        text = handle.read()
    found = re.search(r"number of global unknowns:\s*\n.*\bND \(p = \d+\): (\d+)", text)
    if not found:
        raise SolveError(f"{log}: no count of global unknowns")
    return int(found.group(1))


def palace_report(output):
    """Mesh elements and Palace's own memory total, where its report gives them."""
    path = output / "palace.json"
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError):
        return {}
    found = {}
    elements = data.get("Problem", {}).get("MeshElements")
    if elements is not None:
        found["mesh_elements"] = int(elements)
    memory = data.get("PeakMemoryMegabytes", {}).get("Total")
    if memory is not None:
        found["palace_peak_memory_gb"] = round(memory * 2 ** 20 / 1e9, 2)
    return found

# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------


def read_port_s(path, count):
    """Complex S matrices and frequencies (Hz) from Palace's port-S table."""
    if not path.is_file():
        raise SolveError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line for line in handle.read().splitlines() if line.strip()]
    if len(rows) < 2:
        raise SolveError(f"{path}: no data rows")

    header = [field.strip() for field in rows[0].split(",")]
    if not re.fullmatch(r"f \(GHz\)", header[0]):
        raise SolveError(f"{path}: header starts with {header[0]!r}, not the frequency in GHz")
    columns = {}
    for index in range(1, len(header), 2):
        magnitude = re.fullmatch(r"\|S\[(\d+)\]\[(\d+)\]\| \(dB\)", header[index])
        phase = re.fullmatch(r"arg\(S\[(\d+)\]\[(\d+)\]\) \(deg\.\)", header[index + 1]) \
            if index + 1 < len(header) else None
        if not magnitude or not phase or magnitude.groups() != phase.groups():
            raise SolveError(f"{path}: unexpected columns {header[index:index + 2]}")
        row, column = (int(value) - 1 for value in magnitude.groups())
        columns[index] = (row, column)
    if sorted(columns.values()) != [(row, column) for row in range(count) for column in range(count)]:
        raise SolveError(f"{path}: columns do not hold the full {count}-port matrix")

    # Each excitation may write its own rows, with NULL in the columns of the others
    matrices = {}
    for number, line in enumerate(rows[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise SolveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            frequency = float(fields[0]) * 1e9
            matrix = matrices.setdefault(frequency, np.full((count, count), np.nan, dtype=complex))
            for index, (row, column) in columns.items():
                if fields[index] == "NULL":
                    continue
                magnitude = 10 ** (float(fields[index]) / 20)
                matrix[row, column] = magnitude * np.exp(1j * np.radians(float(fields[index + 1])))
        except ValueError:
            raise SolveError(f"{path}:{number}: not a number: {line}") from None

    frequencies = np.array(sorted(matrices))
    s = np.array([matrices[frequency] for frequency in frequencies])
    if not np.all(np.isfinite(s)):
        raise SolveError(f"{path}: missing or non-finite S-parameters")
    return frequencies, s


def write_touchstone(name, frequencies, s, folder, note):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=50, name=name)
    network.comments = note
    network.write_touchstone(filename=name, dir=str(folder))
    return network, folder / f"{name}.s{s.shape[1]}p"

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def solve(name, coils_path, out, trial, cellsize):
    entry = read_coil(coils_path, name)
    band = TRIAL if trial else REAL
    if cellsize is None:
        cellsize = TRIAL["cellsize_um"] if trial else CELLSIZE_UM.get(name, 4.0)
    folder = out / name

    # Results of an earlier run go first, so that a failed solve leaves none behind
    for stale in [out / f"{name}.json", *out.glob(f"{name}.s?p"), folder / "palace.log", folder / "model.log"]:
        stale.unlink(missing_ok=True)
    shutil.rmtree(folder / "output", ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    config, output = quietly(build_model, folder / "model.log", entry, folder, band, cellsize)
    model_time = time.monotonic() - start
    wall, memory = run_palace(config, band["ranks"], folder / "palace.log")
    count = len(entry["ports"])
    frequencies, s = read_port_s(output / "port-S.csv", count)

    note = (f" Palace EM solve of {name} ({entry['em_cell']}), {band['ranks']} ranks, order {MODEL['order']},"
            f" {cellsize:g} um mesh, {MODEL['conductor_model']} conductors")
    network, touchstone = write_touchstone(name, frequencies, s, out, note)
    try:
        found = figures.network_figures(network)
    except (ValueError, np.linalg.LinAlgError) as error:
        raise SolveError(f"{touchstone}: {error}") from None
    found.update(dc_resistances(name, entry))

    result = {
        "coil":           name,
        "touchstone":     str(touchstone.relative_to(ROOT) if touchstone.is_relative_to(ROOT) else touchstone),
        "trial":          trial,
        "wall_time_s":    round(wall, 1),
        "model_time_s":   round(model_time, 1),
        "unknowns":       unknowns(folder / "palace.log"),
        "peak_memory_gb": round(memory, 2),
        "ranks":          band["ranks"],
        "cellsize_um":    cellsize,
        "order":          MODEL["order"],
        "conductor":      MODEL["conductor_model"],
        "band_ghz":       [band["fstart"] / 1e9, band["fstop"] / 1e9],
    }
    result.update(palace_report(output))
    result["figures"] = found
    with open(out / f"{name}.json", "w") as handle:
        json.dump(result, handle, indent=2)
        handle.write("\n")

    scalars = {key: value for key, value in result.items() if key not in ("coil", "figures")}
    for line in figures.lines(name, scalars) + figures.lines(name, found):
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m em.solve", description="EM solve of one drawn coil")
    parser.add_argument("coil", help="coil_lin, coil_t1 or coil_t2")
    parser.add_argument("--trial", action="store_true", help="coarse mesh, short band and 2 ranks")
    parser.add_argument("--coils", default=COILS, help=f"coil table (default {COILS})")
    parser.add_argument("--out", default=OUT, help=f"result folder (default {OUT})")
    parser.add_argument("--cellsize", type=float, help="mesh size at the conductors (um)")
    args = parser.parse_args(argv)

    try:
        solve(args.coil, ROOT / args.coils, ROOT / args.out, args.trial, args.cellsize)
    except SolveError as error:
        sys.exit(f"em.solve {args.coil}: {error}")


if __name__ == "__main__":
    main()
