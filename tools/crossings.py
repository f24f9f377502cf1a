"""Run benches at the crossings of the specification's ranges that the five corners leave out.

Writes build/crossings/crossings.toml (the project's configuration plus the crossing corners),
runs each bench once at each crossing without mismatch, and prints an RST table of the rows each
run met and missed. Usage: python3 tools/crossings.py [-j JOBS] [BENCH ...]
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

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


def run(config, bench, corner):
    out = os.path.join(FOLDER, f"{corner}.{bench}")
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
                             "--out", out], capture_output=True, text=True)
    rows = []
    for line in result.stdout.splitlines():
        match = ROW.match(line)
        if match and corner in match.group("text"):
            rows.append((match.group("row"), match.group("verdict"), match.group("text")))
    first = result.stdout.splitlines()[0] if result.stdout else result.stderr.strip()
    return bench, corner, result.returncode, first, rows


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args(argv[1:])
    config = write_config()
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run, config, bench, corner[0])
                   for corner in CROSSINGS for bench in args.benches]
        results = [future.result() for future in futures]
    failed = 0
    print(".. list-table::\n   :header-rows: 1\n\n   * - Crossing\n     - Bench\n     - Result")
    for bench, corner, code, first, rows in results:
        missed = [row for row in rows if row[1] in ("missed", "not measured")]
        failed += bool(missed) or code != 0
        text = "; ".join(f"{row}: {verdict}, {detail}" for row, verdict, detail in rows) or first
        if code != 0 and not rows:
            text = f"run failed: {first}"
        print(f"   * - {corner}\n     - {bench}\n     - {text}")
    print(f"\n{failed} of {len(results)} runs missed a row or failed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
