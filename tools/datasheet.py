#!/usr/bin/env python3
"""Generated tables and plots of doc/datasheet.rst.

Usage: python3 tools/datasheet.py --run build/signoff/tayvo --core-run build/signoff/core
       --sims build/datasheet [--doc doc/datasheet.rst] [--figures doc]
"""

import argparse
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import plot_gain  # noqa: E402
import results_table  # noqa: E402
from tayvo import measure, trim  # noqa: E402

CONFIG = "signoff/tayvo.toml"
PENDING = "signoff/pending"
CORNERS = results_table.CORNERS
COMMAND = "make datasheet"

# files that a simulation is made from; signoff's report hashes only the netlists and decks
SOURCES = ("spice/*.spice", "benches/*.inc", "tayvo/*.py", "signoff/*.toml", "layout/*.py")

PEDESTAL = re.compile(r"^pedestal_ua_code([0-3]) = (\S+)$")


class DatasheetError(Exception):
    pass


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}")


def read_rows(root):
    """Rows of the configuration in their order, the specification's first, and its corners."""
    config = read_toml(root / CONFIG)
    if "include" not in config:
        raise DatasheetError(f"{CONFIG}: no limits file is included")
    limits = read_toml(root / config["include"])
    rows = []
    for origin, source in (("specification", limits), ("design", config)):
        for spec in source.get("spec", []):
            rows.append(dict(spec, origin=origin))
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if not rows or not corners:
        raise DatasheetError(f"{CONFIG}: no rows or no corners")
    return rows, corners


def read_pending(path):
    """{key: reason} of a pending file."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    pending = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: a key with no reason")
        pending[parts[0]] = parts[1].strip()
    return pending


# freshness

def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def read_report(run, root, sources=True):
    """report.json of a sign-off run, after checking that its inputs are the present files.

    The gds is left out of the comparison because every layout build stamps it with the time;
    its extraction is compared instead (same_netlists).
    """
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run signoff first")
    try:
        report = json.loads(path.read_text())
        inputs = report["inputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a signoff report ({error})")
    if not inputs:
        raise DatasheetError(f"{path}: lists no inputs")
    changed = []
    for name, value in sorted(inputs.items()):
        if name.endswith(".gds"):
            continue
        source = root / name
        if not source.is_file() or digest(source) != value:
            changed.append(name)
    if changed:
        raise DatasheetError(f"{run} is stale: {', '.join(changed)} changed since the run")
    if sources:
        check_fresh(path, root)
    return report


def same_netlists(run, sims):
    """The cell netlists of the run must be those of the fresh simulations (extracted core too)."""
    reference = sorted((run / "netlists").glob("*.spice"))
    if not reference:
        raise DatasheetError(f"{run}/netlists: no netlists")
    compared = set()
    for sim in sims:
        for path in reference:
            other = sim / "netlists" / path.name
            if other.is_file():
                if other.read_bytes() != path.read_bytes():
                    raise DatasheetError(f"{run} is stale: {path.name} differs from {other}")
                compared.add(path.name)
    missing = [path.name for path in reference if path.name not in compared]
    if missing:
        raise DatasheetError(f"{run}: no fresh simulation to compare {', '.join(missing)} with")


def newer_sources(made, root, patterns):
    return sorted(str(path.relative_to(root)) for pattern in patterns for path in root.glob(pattern)
                  if path.stat().st_mtime > made)


def check_fresh(path, root, deck=None):
    """A result file must be newer than every source that it was made from."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run {COMMAND}")
    newer = newer_sources(path.stat().st_mtime, root, SOURCES + ((deck,) if deck else ()))
    if newer:
        raise DatasheetError(f"{path} is stale: {', '.join(newer[:5])} changed since")


# characteristics

def summary(samples):
    """Least, typical and greatest of {where: [values]}, with the place of each end.

    Typical is the tt value of a run without mismatch, or the median of the tt samples.
    """
    points = [(value, where) for where, values in samples.items() for value in values]
    if not points:
        return None
    low = min(points, key=lambda point: point[0])
    high = max(points, key=lambda point: point[0])
    typical = samples.get("tt", [])
    middle = float(np.median(typical)) if typical else None
    return {"min": low[0], "min_at": low[1], "typ": middle, "max": high[0], "max_at": high[1]}


def read_places(path):
    """{row: {corner: [values]}} of values.csv, through the results table's reader."""
    values, units, _ = results_table.read_values(str(path))
    return values, units


def number(value):
    if value is None:
        return ""
    if value != 0 and (abs(value) >= 1e4 or abs(value) < 1e-3):
        return f"{value:.3g}" if abs(value) < 1e-3 else f"{value:,.0f}"
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)}" if low == high else f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f">= {number(low)}"
    elif high is not None:
        text = f"<= {number(high)}"
    else:
        text = "printed"
    return text + (" (stretch)" if row.get("stretch") else "")


def worst_place(row, figures):
    if row.get("max") is not None and row.get("min") is None:
        return figures["max_at"]
    if row.get("min") is not None and row.get("max") is None:
        return figures["min_at"]
    return ""


def bench_source(run, bench):
    """Netlist of a bench from the cell list that signoff wrote into each of its run folders."""
    if bench == "model":
        return "model"
    files = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not files:
        raise DatasheetError(f"{run}/spec/{bench}: no run folder with a cells.spice")
    extracted = set()
    for path in files:
        for line in path.read_text().splitlines():
            if line.startswith("* ") and line.endswith(", extracted by Magic"):
                extracted.add(line[2:].split(",")[0])
    if extracted:
        return "extracted " + ", ".join(sorted(extracted))
    return "schematic"


def status_of(row, report, pending):
    """Status as signoff gave it: met, open (pending) or failed; stretch rows from its notes."""
    spec = report.get("checks", {}).get("spec", {})
    for item in spec.get("items", []):
        if item.get("name") == row["name"]:
            if item.get("status") == "pass":
                return "met"
            if f"tayvo:spec:{row['name']}" in pending or item.get("pending"):
                return "open"
            return "failed"
    if row.get("stretch"):
        for note in spec.get("notes", []):
            found = re.match(rf"stretch row {re.escape(row['name'])}, (met|missed|not measured)", note)
            if found:
                return f"stretch, {found.group(1)}"
        return "stretch"
    raise DatasheetError(f"row {row['name']} is not in the run's report; the run is stale")


def characteristics(rows, places, report, pending, run):
    """Table lines of each row: name, about, min, typ, max, limit, unit, worst at, source, status."""
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        figures = summary(places.get(row["name"], {}))
        status = status_of(row, report, pending)
        if figures is None:
            cells = ["", "", "", ""]
            source = ""
            if status == "met":
                raise DatasheetError(f"row {row['name']} is met but has no values")
        else:
            cells = [number(figures["min"]), number(figures["typ"]), number(figures["max"]),
                     worst_place(row, figures)]
            source = bench_source(run, bench)
        lines.append([row["name"], row.get("about", ""), cells[0], cells[1], cells[2],
                      limit_text(row), row.get("unit", ""), cells[3], source, status])
    return lines


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            mark = "*" if index == 0 else " "
            text.append(f"   {mark} - {cell}".rstrip() if cell != "" else f"   {mark} -")
    return "\n".join(text)


CHARACTERISTICS_HEADER = ["Row", "Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Worst at",
                          "Netlist", "Status"]


def characteristics_text(rows, places, report, pending, run, origin):
    selected = [row for row in rows if row["origin"] == origin]
    lines = characteristics(selected, places, report, pending, run)
    return list_table(CHARACTERISTICS_HEADER, lines, [12, 30, 6, 6, 6, 8, 5, 9, 8, 8])


def limit_words(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"exactly {number(low)}{unit}" if low == high else \
            f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    return "printed only"


def open_rows_text(rows, places, report, pending):
    """Stretch rows and rows that are not met, with their worst figures and pending reasons."""
    items = []
    for row in rows:
        key = f"tayvo:spec:{row['name']}"
        status = status_of(row, report, pending)
        if not (row.get("stretch") or key in pending or status in ("open", "failed")):
            continue
        figures = summary(places.get(row["name"], {}))
        kind = "stretch" if row.get("stretch") else "binding"
        text = f"* ``{row['name']}`` ({kind}, {limit_words(row)}): {status.replace('stretch, ', '')}"
        if figures is None:
            text += ", no value in this run."
        else:
            end = worst_place(row, figures) or figures["max_at"]
            worst = figures["max"] if end == figures["max_at"] else figures["min"]
            text += f", worst {number(worst)} {row.get('unit', '')} at {end}.".replace(" .", ".")
        reason = pending.get(key)
        if reason:
            text += f" {reason[0].upper()}{reason[1:]}" + ("" if reason.endswith(".") else ".")
        items.append(text)
    return "\n".join(items)


# simulation folders of make datasheet

def run_folder(sim, bench, name):
    folder = sim / "spec" / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    return folder


def printed(path, name):
    """A figure that a bench printed as 'name = number', exactly once."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = [line.split("=")[1] for line in path.read_text().splitlines()
             if line.split("=")[0].strip() == name and line.count("=") == 1]
    if len(found) != 1:
        raise DatasheetError(f"{path}: {name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: {name} is not a number")


def ac_responses(sim, corner):
    """{code: (f, h)} of an ac run swept over the gain code.

    signoff holds every code to the 12 dB bandwidth row and exits non-zero where a lower code
    misses it, so each code's response is checked here against what its own post script printed.
    """
    responses = {}
    for code in range(4):
        folder = run_folder(sim, "ac", f"{corner}_code_{code:.1f}")
        try:
            f, real, imag = measure.read_table(str(folder / "ac.txt"), 3)
            response = real + 1j * imag
            width = measure.bandwidth_hz(f, response) / 1e6
        except measure.MeasureError as error:
            raise DatasheetError(f"{folder}: {error}")
        expected = printed(folder / "post.log", "bandwidth_mhz")
        if abs(width / expected - 1) > 1e-3:
            raise DatasheetError(f"{folder}: bandwidth {width:.4g} MHz against {expected:.4g} printed")
        responses[code] = (f, response)
    return responses


def spectrum(t, y, f0, periods):
    """Amplitude spectrum over the last whole periods, on the grid that measure.thd_dbc uses."""
    period = 1.0 / f0
    start = t[-1] - periods * period
    if start < t[0]:
        raise DatasheetError("record shorter than the periods asked for")
    points = 64 * 20 * periods
    grid = start + np.arange(points) * (periods * period / points)
    samples = np.interp(grid, t, y)
    amplitude = 2 * np.abs(np.fft.rfft(samples - samples.mean())) / points
    frequency = np.arange(len(amplitude)) / (periods * period)
    return frequency, amplitude


def pedestals(run):
    """{corner: {code: uA}} printed by the model bench in the sign-off run, or None."""
    folders = sorted((run / "spec" / "model").glob("*/command.log"))
    if not folders:
        return None
    table = {}
    for path in folders:
        corner = path.parent.name
        codes = {}
        for line in path.read_text().splitlines():
            found = PEDESTAL.match(line.strip())
            if found:
                codes[int(found.group(1))] = float(found.group(2))
        if sorted(codes) != [0, 1, 2, 3]:
            raise DatasheetError(f"{path}: the pedestal of every code is not printed")
        table[corner] = codes
    return table


# plots

def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_ac(responses, corner, output, source):
    plt = plot_setup()
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    widths = {}
    for code, (f, h) in sorted(responses.items()):
        try:
            widths[code] = measure.bandwidth_hz(f, h) / 1e6
        except measure.MeasureError as error:
            raise DatasheetError(f"code {code}: {error}")
        axis.semilogx(f, 20 * np.log10(np.abs(h)),
                      label=f"{measure.GAIN_DB[code]:g} dB, -3 dB at {widths[code]:.1f} MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("IOUT / IN (dB)")
    axis.set_ylim(-20, 16)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"ac testbench, signoff sim ac --corner {corner} --at code=0,1,2,3\n"
                   f"{source}, 10 uA", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return widths


def plot_thd(folder, corner, output, source):
    try:
        t, iout = measure.read_table(str(folder / "thd.txt"), 2)
        keep = t >= t[-1] - 21e-6
        value = measure.thd_dbc(t[keep], iout[keep], 100e3, periods=2)
    except measure.MeasureError as error:
        raise DatasheetError(str(error))
    f, amplitude = spectrum(t[keep], iout[keep], 100e3, 2)
    fundamental = amplitude[2]
    harmonics = [amplitude[2 * k] for k in range(2, 10)]
    check = 20 * math.log10(math.sqrt(sum(level ** 2 for level in harmonics)) / fundamental)
    if abs(check - value) > 0.1:
        raise DatasheetError(f"spectrum gives {check:.2f} dBc against the bench's {value:.2f} dBc")
    plt = plot_setup()
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    floor = -140
    level = np.maximum(20 * np.log10(np.maximum(amplitude[2:20:2], 1e-30) / fundamental), floor)
    axis.bar(f[2:20:2] / 1e3, level - floor, bottom=floor, width=30)
    axis.set_ylim(floor, 5)
    axis.set_xticks(f[2:20:2] / 1e3)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("harmonic of IOUT (dBc)")
    axis.grid(alpha=0.3, axis="y")
    axis.set_title(f"thd testbench, signoff sim thd --corner {corner}, {source}\n"
                   f"12 dB, 2 uA peak at 100 kHz on 10 uA: THD {value:.1f} dBc", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return value


def plot_noise(folder, corner, output, source):
    try:
        f, density = measure.read_table(str(folder / "noise.txt"), 2)
    except measure.MeasureError as error:
        raise DatasheetError(str(error))
    at_1mhz = float(np.interp(6.0, np.log10(f), density)) * 1e12
    plt = plot_setup()
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.semilogx(f, density * 1e12)
    axis.set_ylim(bottom=0)
    axis.axvline(1e6, color="gray", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.set_title(f"noise testbench, signoff sim noise --corner {corner}, {source}\n"
                   f".noise estimate at 12 dB, 10 uA: {at_1mhz:.1f} pA/rtHz at 1 MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return at_1mhz


# document

def replace_block(text, name, body):
    begin = f".. begin generated {name}\n"
    end = f".. end generated {name}\n"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the document has no single '{begin.strip()}' block")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + body.strip() + "\n\n" + end + tail


def gain_text(codes):
    header = ["Corner", "Trim code"] + [f"{db:g} dB" for db in measure.GAIN_DB]
    lines = []
    for corner, (code, table) in codes.items():
        cells = []
        for gain_code in range(4):
            gain = dict(table[gain_code])[10.0]
            cells.append(f"{gain:.4f} ({trim.error_pct(gain, gain_code):+.2f} %)")
        lines.append([corner, str(code)] + cells)
    return list_table(header, lines)


def bandwidth_text(widths, corner):
    header = ["Gain code"] + [f"{db:g} dB" for db in measure.GAIN_DB]
    return list_table(header, [[f"-3 dB bandwidth at {corner} (MHz)"]
                               + [f"{widths[code]:.1f}" for code in range(4)]])


def pedestal_text(table):
    if table is None:
        return ("Not yet run: the sign-off run has no model bench, so the pedestal of each code is"
                " not given.")
    header = ["Corner"] + [f"{db:g} dB (uA)" for db in measure.GAIN_DB]
    lines = [[corner] + [f"{codes[code]:.3f}" for code in range(4)]
             for corner, codes in sorted(table.items())]
    return list_table(header, lines)


def area_text(core_run, root, sims):
    report = read_report(core_run, root, sources=False)
    same_netlists(core_run, sims)
    figures = report.get("figures", {})
    if "core.area_um2" not in figures:
        raise DatasheetError(f"{core_run}/report.json: no core.area_um2")
    return (f"The core covers {figures['core.area_um2']:,.0f} um2 as LVS reports it, with"
            f" {figures.get('core.wiring_fF', float('nan')):,.0f} fF of extracted wiring capacitance"
            f" (``signoff run signoff/core.toml``, verdict {report.get('verdict', 'unknown')}).")


def provenance(run):
    return (f"Generated by ``{COMMAND}`` (``python3 tools/datasheet.py``) from"
            f" ``{run.relative_to(ROOT) if run.is_relative_to(ROOT) else run}/spec/values.csv``"
            " of ``signoff run signoff/tayvo.toml``.")


def check_run(run, core_run, root):
    """Everything that the tables need from the sign-off runs, before any simulation."""
    rows, _ = read_rows(root)
    pending = read_pending(root / PENDING)
    report = read_report(run, root)
    places, _ = read_places(run / "spec" / "values.csv")
    for row in rows:
        status_of(row, report, pending)
    read_report(core_run, root, sources=False)
    return rows, pending, report, places


def build(args):
    root = ROOT
    run, core_run, sims = Path(args.run), Path(args.core_run), Path(args.sims)
    figures = Path(args.figures)
    rows, pending, report, places = check_run(run, core_run, root)
    if args.check:
        print(f"datasheet: {run} and {core_run} are fresh")
        return

    # every folder that make datasheet simulates, the wake-up trace's too
    names = [f"trim_{corner}" for corner in args.gain_corners]
    names += [f"ac_{args.ac_corner}", f"thd_{args.thd_corner}", "noise_tt",
              f"wakeup_{args.wakeup_corner}"]
    simulations = {}
    for name in names:
        bench = name.split("_")[0]
        deck = f"benches/{bench}.sp" if bench != "trim" else None
        check_fresh(sims / name / "spec" / "values.csv", root, deck)
        simulations[name] = sims / name
    same_netlists(run, simulations.values())
    # the wake-up picture is drawn by tools/plot_wakeup.py, whose title names the netlist
    if bench_source(simulations[f"wakeup_{args.wakeup_corner}"], "wakeup") != args.wakeup_netlist:
        raise DatasheetError(f"the wakeup run is not on the {args.wakeup_netlist}")

    blocks = {}
    for block, origin in (("characteristics", "specification"), ("margins", "design")):
        blocks[block] = provenance(run) + "\n\n" + characteristics_text(
            rows, places, report, pending, run, origin)
    blocks["open"] = (provenance(run) + " Reasons are those of the pending list.\n\n"
                      + open_rows_text(rows, places, report, pending))

    codes = {}
    for corner in args.gain_corners:
        path = simulations[f"trim_{corner}"] / "gain.csv"
        check_fresh(path, root)
        try:
            table, found, code = plot_gain.read_gains(path)
        except plot_gain.SweepError as error:
            raise DatasheetError(str(error))
        if found != corner:
            raise DatasheetError(f"{path}: made at {found}, not {corner}")
        codes[corner] = (code, table)
    source = bench_source(simulations[names[0]], "trim")
    blocks["gain"] = (f"Generated by ``{COMMAND}`` from ``signoff sim signoff/tayvo.toml trim"
                      " --corner CORNER --samples 0`` and the dc path of ``tools/plot_gain.py``"
                      f" at each corner ({source}).\n\n" + gain_text(codes))

    ac_sim = simulations[f"ac_{args.ac_corner}"]
    source = bench_source(ac_sim, "ac")
    widths = plot_ac(ac_responses(ac_sim, args.ac_corner), args.ac_corner, figures / "ac.png",
                     source)
    blocks["bandwidth"] = (f"Generated by ``{COMMAND}`` from ``signoff sim signoff/tayvo.toml ac"
                           f" --corner {args.ac_corner} --samples 0 --at code=0,1,2,3``"
                           f" ({source}).\n\n" + bandwidth_text(widths, args.ac_corner))

    thd_sim = simulations[f"thd_{args.thd_corner}"]
    thd = plot_thd(run_folder(thd_sim, "thd", args.thd_corner), args.thd_corner,
                   figures / "thd.png", bench_source(thd_sim, "thd"))
    noise_sim = simulations["noise_tt"]
    noise = plot_noise(run_folder(noise_sim, "noise", "tt"), "tt", figures / "noise.png",
                       bench_source(noise_sim, "noise"))

    blocks["pedestal"] = (f"Generated by ``{COMMAND}`` from the model bench of"
                          " ``signoff run signoff/tayvo.toml``.\n\n" + pedestal_text(pedestals(run)))
    blocks["layout"] = area_text(core_run, root, simulations.values())

    document = Path(args.doc)
    text = document.read_text()
    for name, body in blocks.items():
        text = replace_block(text, name, body)
    document.write_text(text)
    print(f"datasheet: {document} written; THD {thd:.2f} dBc at {args.thd_corner},"
          f" noise {noise:.2f} pA/rtHz at 1 MHz")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables and plots of the datasheet.")
    parser.add_argument("--run", default="build/signoff/tayvo")
    parser.add_argument("--core-run", default="build/signoff/core")
    parser.add_argument("--sims", default="build/datasheet")
    parser.add_argument("--doc", default="doc/datasheet.rst")
    parser.add_argument("--figures", default="doc")
    parser.add_argument("--ac-corner", default="slow_hot")
    parser.add_argument("--thd-corner", default="fast_cold")
    parser.add_argument("--wakeup-corner", default="slow_hot")
    parser.add_argument("--wakeup-netlist", default="extracted core")
    parser.add_argument("--check", action="store_true",
                        help="check the sign-off runs only, before the simulations")
    parser.add_argument("--gain-corners", nargs="+", default=["tt", "slow_hot", "fast_hot"])
    args = parser.parse_args(argv)
    try:
        build(args)
    except (DatasheetError, results_table.TableError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
