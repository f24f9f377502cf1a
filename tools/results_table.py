"""Markdown table of signoff's values.csv: one line a row, one column a corner.

A corner run with mismatch samples shows the least and greatest value of its samples.
Usage: python3 tools/results_table.py build/signoff/tayvo/spec/values.csv
"""

import csv
import sys

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
HEADER = ("row", "where", "value", "unit", "netlist")


class TableError(Exception):
    pass


def read_values(path):
    """{row: {corner: [values]}}, {row: unit} and {row: netlist} of a values.csv file."""
    values, units, netlists = {}, {}, {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if tuple(next(reader, ())) != HEADER:
            raise TableError(f"{path}: not a signoff values file")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(HEADER):
                raise TableError(f"{path}:{number}: {len(fields)} fields")
            row, where, value, unit, netlist = fields
            corner = where.split(" sample ")[0]
            if corner not in CORNERS:
                raise TableError(f"{path}:{number}: unknown corner in '{where}'")
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: not a number: {value}")
            values.setdefault(row, {}).setdefault(corner, []).append(number_value)
            units[row] = unit
            netlists.setdefault(row, set()).add(netlist)
    if not values:
        raise TableError(f"{path}: no values")
    return values, units, netlists


def cell(samples):
    if not samples:
        return ""
    low, high = min(samples), max(samples)
    if len(samples) == 1:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def table(path):
    values, units, netlists = read_values(path)
    lines = ["| row | unit | " + " | ".join(CORNERS) + " | netlist |",
             "|---" * (len(CORNERS) + 3) + "|"]
    for row in sorted(values):
        cells = [cell(values[row].get(corner, [])) for corner in CORNERS]
        lines.append(f"| {row} | {units[row]} | " + " | ".join(cells)
                     + f" | {', '.join(sorted(netlists[row]))} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        print(table(argv[1]))
    except (TableError, OSError) as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
