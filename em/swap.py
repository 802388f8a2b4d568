# ==============================================================================
# swap.py : rows at typical with one drawn coil at a time
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

from em.compare import simple_table

PLACES = {
    "coil_lin": "L_IN",
    "coil_t1":  "T1",
    "coil_t2":  "T2",
    "coil_t3":  "T3",
}

BENCHES = "sparam noise compress settle sbstep power headroom network bias model".split()

ROW = re.compile(r"^row (\w+), (?:met|missed)(?: on the schematic)?: (\S+) (.*?)\s*\((at (?:least|most) [^)]*)\) at (\S+)")


# ------------------------------------------------------------------------------
# configurations
# ------------------------------------------------------------------------------

def block(text, name):
    """The lines of one subcircuit, from its .subckt line to its .ends line."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\n", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SystemExit(f"swap: no subcircuit {name} found")
    return match.group(0)


def write_coils(folder, place):
    """The lumped coils with one place on its drawn coil's model, for the model bench's own deck."""
    lumped = Path("cells/coils.spice").read_text()
    drawn = Path("cells/coils_em.spice").read_text()
    path = folder / f"coils_{place}.spice"
    path.write_text(
        f"* written by em/swap.py: cells/coils.spice with {PLACES[place]} from cells/coils_em.spice\n"
        + lumped.replace(block(lumped, place), "")
        + f"\n.include {Path('cells/coil_models.spice').resolve()}\n\n"
        + block(drawn, place))
    return path


def write_config(folder, place):
    """The amplifier with one place on its drawn coil's model, the others lumped."""
    path = folder / f"alfspan_{place}.toml"
    path.write_text(
        f"# written by em/swap.py: {PLACES[place]} on its drawn coil's model, the other coils lumped\n"
        'include = ["signoff/alfspan.limits.toml", "signoff/parts/amplifier.toml"]\n\n'
        "[vars]\n"
        f'coils = "{write_coils(folder, place)}"\n\n'
        "[[cell]]\n"
        f'name      = "{place}"\n'
        'layout    = ""\n'
        'schematic = "cells/coils_em.spice"\n')
    return path


def run(config, out, jobs):
    """Every bench at typical; the rows as {name: (value, unit, bound)}."""
    command = ["signoff", "sim", str(config), *BENCHES, "--corner", "tt", "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    # A missed row also ends the run non-zero, so a failure is told by its words
    if re.search(r"gave no value|not measured|^\s*error |Traceback", result.stdout + result.stderr, re.MULTILINE):
        raise SystemExit(f"swap: {config} failed, see {out.parent / (out.name + '.log')}")

    rows = {}
    for line in result.stdout.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise SystemExit(f"swap: unparsed row line in {config}: {line}")
        name, value, unit, bound, _ = match.groups()
        rows[name] = (float(value), unit, bound, "missed" in line.split(":")[0])
    if not rows:
        raise SystemExit(f"swap: {config} printed no rows")
    return rows


# ------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------

def table(lumped, swapped):
    """A plain-text table: one row a line, one column a place."""
    places = list(swapped)
    head = ["Row", "Bound", "Lumped"] + [f"{PLACES[place]} drawn" for place in places]
    body = []
    for name, (value, unit, bound, _) in lumped.items():
        cells = []
        for place in places:
            if name not in swapped[place]:
                raise SystemExit(f"swap: row {name} missing with {place} drawn")
            other, _, _, missed = swapped[place][name]
            cells.append(f"{other:.4g}" + ("*" if missed else ""))
        body.append([name, f"{bound.replace('at least', '>=').replace('at most', '<=')} {unit}".strip(),
                     f"{value:.4g}"] + cells)
    return "\n".join(simple_table(head, body) + ["", "* missed"]) + "\n"


def main(argv):
    jobs = int(argv[1]) if len(argv) > 1 else 4
    folder = Path("build/em/swap")
    folder.mkdir(parents=True, exist_ok=True)

    lumped = run(Path("signoff/alfspan.toml"), folder / "lumped", jobs)
    swapped = {}
    for place in PLACES:
        swapped[place] = run(write_config(folder, place), folder / place, jobs)

    text = table(lumped, swapped)
    (folder / "table.rst").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv)
