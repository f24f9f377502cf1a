"""Run benches at the crossings of the specification's ranges that the five corners leave out.

Writes build/crossings/crossings.toml (the project's configuration plus the crossing corners),
runs each bench once at each crossing, without mismatch unless --samples is given, and prints an
RST table of the rows each run met and missed. A trim run also prints each code's error at 8, 10
and 12 uA, worst over its samples.

Usage: python3 tools/crossings.py [-j JOBS] [--samples N] [BENCH ...]
       python3 tools/crossings.py --trim-table FOLDER ...   (per-code table of finished trim runs)
"""

import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tayvo import measure  # noqa: E402

CROSSINGS = (
    # name, process, vdd, temp, passives
    ("slow_cold_high", "ss", 1.32, -10, "wcs"),
    ("fast_hot_low", "ff", 1.08, 100, "bcs"),
    ("slow_mos_bcs", "ss", 1.08, 100, "bcs"),
    ("fast_mos_wcs", "ff", 1.32, -10, "wcs"),
)

BENCHES = ("function", "wakeup", "startup", "supply_dip", "loop_gate", "loop_follower",
           "loop_vc1", "loop_ibias", "ota_dc", "offset", "window", "ac")

FOLDER = "build/crossings"
ROW = re.compile(r"^row (?P<row>\S+), (?P<verdict>met|missed|measured|not measured)[^:]*: (?P<text>.*)$")

TRIM_INPUTS = ((8.0, "_8ua"), (10.0, ""), (12.0, "_12ua"))
TRIM_CODES = range(4)
GAIN_DB = (0, 4, 8, 12)


class TrimError(Exception):
    pass


def trim_figures(path):
    """Figures a trim sample printed, {name: value}; a sample that printed none failed."""
    try:
        figures = measure.read_figures(path)
    except measure.MeasureError as error:
        raise TrimError(str(error))
    names = ["code"] + [f"error_code{code}{suffix}_pct" for _, suffix in TRIM_INPUTS for code in TRIM_CODES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise TrimError(f"{path}: no {', '.join(missing)}")
    return figures


def sample_name(folder):
    return os.path.basename(os.path.normpath(folder)).replace("_sample_", " sample ")


def trim_samples(folder):
    """{sample: figures} of every sample folder of one trim run, and [(sample, reason)] of those
    that gave no value."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", "trim", "*", "command.log")),
                  key=lambda path: [int(part) if part.isdigit() else part
                                    for part in re.split(r"(\d+)", path)])
    if not logs:
        raise TrimError(f"{folder}: no trim samples")
    samples, failed = {}, []
    for path in logs:
        name = sample_name(os.path.dirname(path))
        try:
            samples[name] = trim_figures(path)
        except TrimError as error:
            failed.append((name, str(error)))
    return samples, failed


def worst_by_code(samples):
    """{(input_ua, code): (signed error of largest magnitude, sample)} over the samples."""
    worst = {}
    for input_ua, suffix in TRIM_INPUTS:
        for code in TRIM_CODES:
            name = f"error_code{code}{suffix}_pct"
            worst[(input_ua, code)] = max(((figures[name], sample) for sample, figures in samples.items()),
                                          key=lambda item: (abs(item[0]), item[1]))
    return worst


def trim_table(folders, limit_pct=2.5):
    """RST table of each code's worst error at 8, 10 and 12 uA for each trim run folder."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Run", "     - Samples",
             "     - Codes chosen", "     - Input"]
    lines += [f"     - {GAIN_DB[code]} dB" for code in TRIM_CODES]
    failures = []
    for folder in folders:
        samples, failed = trim_samples(folder)
        failures += [(folder, sample, reason) for sample, reason in failed]
        if not samples:
            raise TrimError(f"{folder}: no sample gave a value")
        worst = worst_by_code(samples)
        codes = [int(figures["code"]) for figures in samples.values()]
        for input_ua, _ in TRIM_INPUTS:
            lines += [f"   * - {os.path.normpath(folder)}", f"     - {len(samples)} of {len(samples) + len(failed)}",
                      f"     - {min(codes)} to {max(codes)}", f"     - {input_ua:g} uA"]
            for code in TRIM_CODES:
                value, sample = worst[(input_ua, code)]
                mark = " (over)" if abs(value) > limit_pct else ""
                lines.append(f"     - {value:+.2f} % ({sample}){mark}")
    return "\n".join(lines), failures


def write_config():
    os.makedirs(FOLDER, exist_ok=True)
    path = os.path.join(FOLDER, "crossings.toml")
    with open(path, "w") as handle:
        handle.write('include = "signoff/tayvo.toml"\n')
        for name, process, vdd, temp, passives in CROSSINGS:
            handle.write(f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\n'
                         f'temp = {temp}\nres = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n'
                         'params = {vref = 0.5}\n')
    return path


def run(config, bench, corner, samples=0, jobs=1):
    out = os.path.join(FOLDER, f"{corner}.{bench}")
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples),
                             "-j", str(jobs), "--out", out], capture_output=True, text=True)
    rows = []
    for line in result.stdout.splitlines():
        match = ROW.match(line)
        if match and corner in match.group("text"):
            rows.append((match.group("row"), match.group("verdict"), match.group("text")))
    first = result.stdout.splitlines()[0] if result.stdout else result.stderr.strip()
    return bench, corner, result.returncode, first, rows, out


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples for the rows that have any (0 leaves those rows out)")
    parser.add_argument("--trim-table", nargs="+", metavar="FOLDER",
                        help="print the per-code table of finished trim runs and run nothing")
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args(argv[1:])
    if args.samples == 1 or args.samples < 0:
        parser.error("a mismatch run takes 2 samples or more")
    if args.trim_table:
        return print_trim_table(args.trim_table)
    config = write_config()
    # a run with samples spreads them over the jobs itself, one run at a time
    runs, jobs = (1, args.jobs) if args.samples else (args.jobs, 1)
    with concurrent.futures.ThreadPoolExecutor(runs) as pool:
        futures = [pool.submit(run, config, bench, corner[0], args.samples, jobs)
                   for corner in CROSSINGS for bench in args.benches]
        results = [future.result() for future in futures]
    failed = 0
    print(".. list-table::\n   :header-rows: 1\n\n   * - Crossing\n     - Bench\n     - Result")
    for bench, corner, code, first, rows, _ in results:
        missed = [row for row in rows if row[1] in ("missed", "not measured")]
        failed += bool(missed) or code != 0
        text = "; ".join(f"{row}: {verdict}, {detail}" for row, verdict, detail in rows) or first
        if code != 0 and not rows:
            text = f"run failed: {first}"
        print(f"   * - {corner}\n     - {bench}\n     - {text}")
    print(f"\n{failed} of {len(results)} runs missed a row or failed", file=sys.stderr)
    trims = [out for bench, _, _, _, _, out in results if bench == "trim"]
    if trims:
        print()
        return print_trim_table(trims)
    return 0


def print_trim_table(folders):
    try:
        text, failures = trim_table(folders)
    except TrimError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(text)
    for folder, sample, reason in failures:
        print(f"{folder}: {sample} gave no value: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
