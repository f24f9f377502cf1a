"""Follower offset sigma split by device pair, from mismatch samples with one pair varied at a time.

Takes a run folder that signoff wrote for the core_offset bench (run.sp and the extracted core in
cells.spice), switches the kit's mismatch off (mm_ok=0) on every device outside the pair under
study, and runs the deck once per seed and pair. Prints one line a pair and writes split.csv.

    python3 benches/offset_split.py build/RUN/spec/core_offset/tt_sample_1 --samples 30 --out build/split_tt
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PREFIX = "xcc_xa_"

# pair, its devices in spice/ota.spice
PAIRS = {
    "input": ("XIA", "XIB"),
    "sink": ("XNA", "XNB"),
    "degeneration": ("XRA", "XRB"),
    "cascode": ("XCA", "XCB"),
    "booster": ("XBA", "XBB"),
    "booster_source": ("XPA", "XPB"),
    "load": ("XLA", "XLB"),
    "load_cascode": ("XKA", "XKB"),
}
OTHERS = ("ota_bias", "rest")
FIGURES = ("offset_code0_mv", "offset_code3_mv")


class SplitError(Exception):
    pass


def net(name):
    return PREFIX + name


def classify_mos(drain, gate, source):
    ends = {drain, source}
    if gate in ("Y", "XS") and net("tail") in ends:
        return "input"
    if gate == net("vgn") and ends & {net("fa"), net("fb")}:
        return "sink"
    if gate in (net("ga"), net("gb")) and ends & {net("fa"), net("fb")}:
        return "cascode"
    if gate in (net("fa"), net("fb")) and ends & {net("ga"), net("gb")}:
        return "booster"
    if gate == "IBC" and ends & {net("ga"), net("gb")}:
        return "booster_source"
    if gate == net("da") and ends & {net("ea"), net("eb")}:
        return "load"
    if gate == net("vbp") and ends & {net("ea"), net("eb")}:
        return "load_cascode"
    if any(node.startswith(PREFIX) for node in (drain, gate, source)):
        return "ota_bias"
    return "rest"


def parse_size(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SplitError(f"unreadable size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def device_lines(lines):
    """Index, nodes, model and parameters of each device line of the core subcircuit."""
    devices = []
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "core":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices.append((index, plain[:-1], plain[-1], params))
    if not devices:
        raise SplitError("no device lines in a subcircuit named core")
    return devices


def resistor_groups(devices):
    """Group of each rppd segment: a drawn resistor is a chain of segments joined at nets named net_*."""
    segments = [(index, nodes[:2]) for index, nodes, model, _ in devices if model == "rppd"]
    parent = {}

    def root(key):
        while parent.setdefault(key, key) != key:
            key = parent[key]
        return key

    for index, ends in segments:
        for node in ends:
            if node.startswith("net_"):
                parent[root(node)] = root(index)
    named = {}
    for index, ends in segments:
        named.setdefault(root(index), set()).update(node for node in ends if not node.startswith("net_"))
    groups = {}
    for index, _ in segments:
        ends = named[root(index)]
        if ends & {net("sa"), net("sb")}:
            groups[index] = "degeneration"
        elif any(node.startswith(PREFIX) for node in ends):
            groups[index] = "ota_bias"
        else:
            groups[index] = "rest"
    return groups


def classify(lines):
    """Group of each device line, and the gate or resistor area of each group in um2."""
    devices = device_lines(lines)
    resistors = resistor_groups(devices)
    groups = {}
    area = {}
    for index, nodes, model, params in devices:
        if model == "rppd":
            group = resistors[index]
        elif model.startswith("sg13_lv_"):
            if len(nodes) != 4:
                raise SplitError(f"line {index + 1}: a transistor with {len(nodes)} nodes")
            group = classify_mos(nodes[0], nodes[1], nodes[2])
        else:
            group = "rest"
        groups[index] = group
        if model == "rppd" or model.startswith("sg13_lv_"):
            size = parse_size(params["w"]) * parse_size(params["l"]) * 1e12
            area[group] = area.get(group, 0.0) + size
    return groups, area


def schematic_area(text):
    """Gate or resistor area in um2 of each pair, as spice/ota.spice sizes it."""
    sizes = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0] in {name for pair in PAIRS.values() for name in pair}:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            sizes[words[0]] = parse_size(params["w"]) * parse_size(params["l"]) * 1e12
    area = {}
    for pair, names in PAIRS.items():
        missing = [name for name in names if name not in sizes]
        if missing:
            raise SplitError(f"{', '.join(missing)} not in the ota schematic")
        area[pair] = sum(sizes[name] for name in names)
    return area


def check_areas(extracted, schematic):
    for pair, expected in schematic.items():
        found = extracted.get(pair, 0.0)
        if abs(found - expected) > 0.01 * expected:
            raise SplitError(f"{pair}: {found:.1f} um2 extracted against {expected:.1f} um2 drawn")


def varied(lines, groups, keep):
    """The netlist with mismatch switched off on every device outside the groups kept."""
    out = list(lines)
    for index, group in groups.items():
        if group not in keep:
            out[index] = out[index].rstrip("\n") + " mm_ok=0\n"
    return out


def read_figures(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SplitError(f"unreadable value in {line.strip()!r}")
            if not math.isfinite(value):
                raise SplitError(f"no finite value in {line.strip()!r}")
            values[match.group(1)] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SplitError(f"{', '.join(missing)} missing from the log")
    return {name: values[name] for name in FIGURES}


def sigma(values):
    if len(values) < 2:
        raise SplitError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def shares(sigmas):
    """Each pair's share of the summed variance."""
    total = sum(value**2 for value in sigmas.values())
    if total <= 0:
        raise SplitError("no pair varies")
    return {name: value**2 / total for name, value in sigmas.items()}


def run_one(folder, deck, env):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise SplitError(f"{folder / deck}: ngspice exit {result.returncode}")
    if re.search(r"transient op", log, re.I):
        raise SplitError(f"{folder / deck}: operating point through the transient fallback")
    return read_figures(log)


def seeded(deck, seed):
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", deck, flags=re.M)


def nodesets(text):
    """wrnodev's .ic lines as .nodeset lines, leaving out the deck's own G and IN."""
    out = []
    for line in text.splitlines():
        match = re.match(r"^\.ic v\((\S+)\) = (\S+)$", line.strip())
        if match and match.group(1) not in ("g", "in"):
            out.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not out:
        raise SplitError("no node voltages from the nominal run")
    return "\n".join(out) + "\n"


def spice_init(out):
    """Kit start-up file with one thread, for ngspice runs outside signoff."""
    folder = (out / "spiceinit").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    return env


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="signoff run folder of core_offset")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--ota", type=Path, default=Path("spice/ota.spice"))
    args = parser.parse_args(argv)

    deck_path = args.run / "run.sp"
    cells_path = args.run / "cells.spice"
    for path in (deck_path, cells_path, args.ota):
        if not path.is_file():
            raise SplitError(f"{path} not found")
    deck = deck_path.read_text()
    if (".include cells.spice" not in deck or ".control\n" not in deck
            or not re.search(r"^\.option seed=\d+", deck, re.M)):
        raise SplitError(f"{deck_path} has no cells include, control block or seed option")
    lines = cells_path.read_text().splitlines(keepends=True)
    groups, area = classify(lines)
    check_areas(area, schematic_area(args.ota.read_text()))

    args.out.mkdir(parents=True, exist_ok=True)
    env = spice_init(args.out)

    # nominal devices first; their operating point seeds every sample, since a cold start
    # of the extracted core fails now and then under mismatch
    folder = args.out / "none"
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text("".join(varied(lines, groups, set())))
    (folder / "seed1.sp").write_text(seeded(deck, 1).replace(".control\n", ".control\nop\nwrnodev nodes.txt\n", 1))
    results = [("none", run_one(folder, "seed1.sp", env))]
    (args.out / "nodeset.inc").write_text(nodesets((folder / "nodes.txt").read_text()))

    cases = list(PAIRS) + list(OTHERS) + ["all", "none"]
    jobs = []
    for case in cases[:-1]:
        keep = set(PAIRS) | set(OTHERS) if case == "all" else {case}
        folder = args.out / case
        folder.mkdir(exist_ok=True)
        (folder / "cells.spice").write_text("".join(varied(lines, groups, keep)))
        for seed in range(1, args.samples + 1):
            name = f"seed{seed}.sp"
            text = seeded(deck, seed).replace(".control\n", ".include ../nodeset.inc\n.control\n", 1)
            (folder / name).write_text(text)
            jobs.append((case, folder, name))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results += list(pool.map(lambda job: (job[0], run_one(job[1], job[2], env)), jobs))

    values = {case: {name: [] for name in FIGURES} for case in cases}
    for case, figures in results:
        for name in FIGURES:
            values[case][name].append(figures[name])
    nominal = {name: values["none"][name][0] for name in FIGURES}
    parts = [case for case in cases if case not in ("all", "none")]
    rows = []
    for name in FIGURES:
        part_sigma = {case: sigma(values[case][name]) for case in parts}
        part_share = shares(part_sigma)
        for case in parts + ["all"]:
            value = sigma(values[case][name])
            mean = sum(values[case][name]) / len(values[case][name])
            rows.append({"figure": name, "pair": case, "sigma_mv": f"{value:.4f}",
                         "share": f"{part_share[case]:.3f}" if case in part_share else "",
                         "mean_mv": f"{mean:.4f}", "nominal_mv": f"{nominal[name]:.4f}",
                         "area_um2": f"{area.get(case, 0.0):.1f}" if case in area else ""})
        root_sum = math.sqrt(sum(value**2 for value in part_sigma.values()))
        rows.append({"figure": name, "pair": "root_sum_square", "sigma_mv": f"{root_sum:.4f}",
                     "share": "", "mean_mv": "", "nominal_mv": "", "area_um2": ""})
    with open(args.out / "split.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['figure']} {row['pair']:16s} sigma {row['sigma_mv']} mV  share {row['share']:5s}"
              f"  mean {row['mean_mv']}  area {row['area_um2']}")
    print(f"samples = {args.samples}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SplitError as error:
        print(f"offset_split: {error}", file=sys.stderr)
        sys.exit(1)
