# ==============================================================================
# compare.py : each row's worst figure on lumped and on drawn coils
# ==============================================================================

import csv
import sys
import tomllib
from pathlib import Path

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

LIMITS   = ["signoff/alfspan.limits.toml", "signoff/parts/amplifier.toml"]
BINDING  = "build/signoff/alfspan/spec/values.csv"
DRAWN    = "build/signoff/alfspan_em/spec/values.csv"

# The corner columns, in the datasheet's order and with its short names
CORNERS  = [("tt", "tt"), ("slow_cold", "s.c"), ("slow_hot", "s.h"), ("fast_cold", "f.c"),
            ("fast_hot", "f.h"), ("slowhbt_fastrc_cold", "x.c"), ("slowhbt_fastrc_hot", "x.h")]


class CompareError(Exception):
    pass

# ------------------------------------------------------------------------------
# Rows, limits and values
# ------------------------------------------------------------------------------


def rows():
    found = []
    for path in LIMITS:
        with open(path, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def values(path):
    table = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                table.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    except (OSError, KeyError, ValueError) as error:
        raise CompareError(f"{path}: {error}") from None
    return table


def margin(row, value):
    """Distance to the nearer bound, negative when missed."""
    found = []
    if "min" in row:
        found.append(value - row["min"])
    if "max" in row:
        found.append(row["max"] - value)
    return min(found)


def worst(row, found):
    return min(found, key=lambda item: margin(row, item[1]))


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------


def cell(row, found):
    if not found:
        raise CompareError(f"{row['name']}: no value")
    where, value = worst(row, found)
    status = "" if margin(row, value) >= 0 else ", missed"
    return f"{value:.4g} ({where}{status})"


def table(binding, drawn):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 14 28 28", "",
             "   * - Row", "     - Limit", "     - Lumped coils, worst", "     - Drawn coils, worst"]
    for row in rows():
        unit = f" {row['unit']}" if row.get("unit") else ""
        stretch = " (stretch)" if row.get("stretch") else ""
        lines += [f"   * - {row['name']}{stretch}", f"     - {limit(row)}{unit}",
                  f"     - {cell(row, binding.get(row['name'], []))}",
                  f"     - {cell(row, drawn.get(row['name'], []))}"]
    return lines


def corner_cell(row, found, corner):
    """The worst value at one corner (over its samples and supplies), '-' where none ran."""
    here = [item for item in found if item[0].split()[0] == corner]
    if not here:
        return "-"
    where, value = worst(row, here)
    return f"{value:.4g}" + ("" if margin(row, value) >= 0 else "*")


def corner_table(binding, drawn):
    """Every row at every corner on drawn coils, beside its worst on lumped ones."""
    head = ["Row", "Limit", "Lumped"] + [short for _, short in CORNERS] + ["Unit"]
    body = []
    for row in rows():
        found = drawn.get(row["name"], [])
        if not found:
            raise CompareError(f"{row['name']}: no value")
        lumped = binding.get(row["name"], [])
        if not lumped:
            raise CompareError(f"{row['name']}: no value on lumped coils")
        unknown = {where.split()[0] for where, _ in found} - {corner for corner, _ in CORNERS}
        if unknown:
            raise CompareError(f"{row['name']}: no column for {', '.join(sorted(unknown))}")
        body.append([row["name"], limit(row), f"{worst(row, lumped)[1]:.4g}"]
                    + [corner_cell(row, found, corner) for corner, _ in CORNERS] + [row.get("unit", "")])
    return simple_table(head, body)


def simple_table(head, body):
    """A reStructuredText simple table, each column as wide as its widest cell."""
    widths = [max(len(line[index]) for line in [head] + body) for index in range(len(head))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    return lines + [rule]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    corners = "--corners" in argv
    argv = [item for item in argv if item != "--corners"]
    binding, drawn = (argv + [BINDING, DRAWN][len(argv):])[:2]
    build = corner_table if corners else table
    try:
        print("\n".join(build(values(Path(binding)), values(Path(drawn)))))
    except CompareError as error:
        sys.exit(f"em.compare: {error}")


if __name__ == "__main__":
    main()
