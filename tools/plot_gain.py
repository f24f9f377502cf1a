#!/usr/bin/env python3
"""Incremental gain of each code against input current, after trim, and its plot.

Usage: python3 tools/plot_gain.py OUTPUT.png TRIM_RUN [TRIM_RUN ...]

Each TRIM_RUN is the --out folder of `signoff sim signoff/tayvo.toml trim --corner C
--samples 0`. The amplifier is woken again at the trim code that the run chose, at the corner's
supply and temperature, with the run's own models and netlist, and a dc path of the trim
procedure walks the input from 8 to 12 uA at every code. The gains are written to gain.csv in
the run folder.
"""

import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tayvo import measure, trim, trim_bench  # noqa: E402

INPUTS_UA = tuple(round(8.0 + 0.2 * k, 1) for k in range(21))
HEADER = ("corner", "trim", "code", "input_ua", "gain")


class SweepError(Exception):
    pass


def corner_of(run):
    folders = [path for path in (Path(run) / "spec" / "trim").iterdir() if path.is_dir()]
    if len(folders) != 1:
        raise SweepError(f"{run}: expected one corner folder of the trim bench")
    return folders[0]


def chosen_trim(folder):
    """Trim code that the bench printed once as 'code = N'."""
    path = folder / "command.log"
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    found = [line.split("=")[1] for line in path.read_text().splitlines()
             if line.replace(" ", "").startswith("code=")]
    if len(found) != 1:
        raise SweepError(f"{path}: the trim code is printed {len(found)} times")
    return int(float(found[0]))


def corner_conditions(folder):
    """Supply and temperature from the header that signoff wrote for the run."""
    supply = temp = None
    for line in (folder / "header.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == ".temp":
            temp = float(fields[1])
        if len(fields) == 2 and fields[0] == ".param" and fields[1].startswith("vdd="):
            supply = float(fields[1][4:])
    if supply is None or temp is None:
        raise SweepError(f"{folder}/header.spice: no supply or temperature")
    return supply, temp


def sweep(run):
    """Rows (corner, trim, code, input_ua, gain) of one trim run, also written to gain.csv."""
    folder = corner_of(run)
    code = chosen_trim(folder)
    supply, temp = corner_conditions(folder)
    work = Path(run) / "gain"
    work.mkdir(exist_ok=True)
    os.environ["SPICE_USERINIT_DIR"] = str((Path(run) / "spice").resolve())
    bench = trim_bench.Bench(str(work), str((folder / "header.spice").resolve()),
                       str((folder / "cells.spice").resolve()), str(ROOT))
    wake = trim_bench.Wake(bench, "gain", supply, temp, code, 1)
    try:
        gains = trim_bench.gains_at(bench, "gain", supply, temp, code, wake.state, INPUTS_UA)
    finally:
        wake.close()
    rows = [(folder.name, code, gain_code, input_ua, gains[(gain_code, input_ua)])
            for gain_code in range(4) for input_ua in INPUTS_UA]
    with open(Path(run) / "gain.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows(rows)
    return rows


def read_gains(path):
    """{code: [(input_ua, gain)]}, corner and trim code of a gain.csv file."""
    table, corners, trims = {}, set(), set()
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            if tuple(next(reader, ())) != HEADER:
                raise SweepError(f"{path}: not a gain table")
            for number, fields in enumerate(reader, 2):
                if len(fields) != len(HEADER):
                    raise SweepError(f"{path}:{number}: {len(fields)} fields")
                corners.add(fields[0])
                trims.add(int(fields[1]))
                table.setdefault(int(fields[2]), []).append((float(fields[3]), float(fields[4])))
    except ValueError as error:
        raise SweepError(f"{path}: {error}")
    if sorted(table) != [0, 1, 2, 3] or len(corners) != 1 or len(trims) != 1:
        raise SweepError(f"{path}: not one corner, one trim code and four gain codes")
    return {code: sorted(points) for code, points in table.items()}, corners.pop(), trims.pop()


def netlist_of(run):
    text = (corner_of(run) / "cells.spice").read_text()
    return "extracted core" if "* core, extracted by Magic" in text else "schematic"


def plot(tables, output, netlist):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(tables), sharey=True, figsize=(7.2, 3.1), dpi=100,
                                squeeze=False)
    for axis, (table, corner, code) in zip(axes[0], tables):
        for gain_code, points in sorted(table.items()):
            axis.plot([point[0] for point in points],
                      [trim.error_pct(point[1], gain_code) for point in points],
                      marker=".", label=f"{measure.GAIN_DB[gain_code]:g} dB")
        for edge in (-2.5, 2.5):
            axis.axhline(edge, color="gray", linewidth=0.8, linestyle="--")
        axis.set_title(f"{corner}, trim {code}", fontsize=9)
        axis.set_xlabel("IN (uA)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("incremental gain error (%)")
    axes[0][-1].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"trim testbench state and dc path (signoff sim trim --samples 0, then"
                    f" tools/plot_gain.py),\n{netlist}, after trim, 0.2 uA chords;"
                    " dashed: 2.5 %", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        tables = []
        for run in argv[2:]:
            sweep(run)
            tables.append(read_gains(Path(run) / "gain.csv"))
        plot(tables, argv[1], netlist_of(argv[2]))
    except (SweepError, measure.MeasureError, OSError) as error:
        print(f"plot_gain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
