"""CPU seconds of each bench at each corner, from the ngspice.cpu files of signoff's run folders.

tools/timed/ngspice writes one line per simulator process into the folder it ran in. Usage:
python3 tools/cpu_table.py build/signoff/tayvo [build/signoff/core ...]
"""

import os
import re
import sys

RUN = re.compile(r"^(?P<corner>[a-z]+(_[a-z]+)*)(_sample_\d+)?$")


class CpuError(Exception):
    pass


def read_cpu(path):
    """Sum of the cpu_s lines of one ngspice.cpu file."""
    total = 0.0
    count = 0
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 2 or fields[0] != "cpu_s":
                raise CpuError(f"{path}:{number}: not a cpu line: {line.strip()}")
            try:
                total += float(fields[1])
            except ValueError:
                raise CpuError(f"{path}:{number}: not a number: {fields[1]}")
            count += 1
    if not count:
        raise CpuError(f"{path}: empty")
    return total


def corner_of(run):
    match = RUN.match(run)
    if not match:
        raise CpuError(f"run folder {run} names no corner")
    return match.group("corner")


def bench_table(spec):
    """{(bench, corner): [runs, cpu seconds]} of one configuration's spec folder."""
    if not os.path.isdir(spec):
        raise CpuError(f"{spec}: no spec folder, signoff did not run its benches")
    table = {}
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            path = os.path.join(folder, run, "ngspice.cpu")
            if not os.path.isfile(path):
                raise CpuError(f"{os.path.join(folder, run)}: no ngspice.cpu, the run was not timed")
            entry = table.setdefault((bench, corner_of(run)), [0, 0.0])
            entry[0] += 1
            entry[1] += read_cpu(path)
    return table


def fault_seconds(faults):
    """{fault: cpu seconds} of every timed simulation under a faults folder."""
    seconds = {}
    if not os.path.isdir(faults):
        return seconds
    for fault in sorted(os.listdir(faults)):
        for folder, _, files in os.walk(os.path.join(faults, fault)):
            if "ngspice.cpu" in files:
                seconds[fault] = seconds.get(fault, 0.0) + read_cpu(os.path.join(folder, "ngspice.cpu"))
    return seconds


def report(configs):
    lines = []
    grand = 0.0
    for config in configs:
        name = os.path.basename(os.path.normpath(config))
        table = bench_table(os.path.join(config, "spec"))
        lines.append(f"{name}: bench cpu seconds (runs) by corner")
        for bench in sorted({bench for bench, _ in table}):
            cells = [f"{corner} {table[(bench, corner)][1]:.0f} ({table[(bench, corner)][0]})"
                     for b, corner in sorted(table) if b == bench]
            total = sum(table[(b, c)][1] for b, c in table if b == bench)
            lines.append(f"  {bench:<16} {total:8.0f} s   " + ", ".join(cells))
        faults = fault_seconds(os.path.join(config, "faults"))
        for fault, seconds in faults.items():
            lines.append(f"  fault {fault:<10} {seconds:8.0f} s")
        subtotal = sum(entry[1] for entry in table.values()) + sum(faults.values())
        lines.append(f"  {name} simulations: {subtotal:.0f} s of cpu")
        grand += subtotal
    lines.append(f"all simulations: {grand:.0f} s of cpu ({grand / 3600:.2f} h)")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        print(report(argv[1:]))
    except (CpuError, OSError) as error:
        print(f"cpu table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
