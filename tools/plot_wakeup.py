#!/usr/bin/env python3
"""Plot V(IN), V(S) and IOUT through the timed wake of the wakeup testbench."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# pd timing of benches/wakeup.sp
SLEEP = 6.0e-6
RELEASE = 8.002e-6
BAND = 0.01


def load(folder):
    path = Path(folder) / "wakeup_trace.txt"
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; run the wakeup bench first")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 4:
        raise SystemExit(f"{path}: expected four columns (time, V(IN), V(S), IOUT)")
    return table.T


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the wakeup bench at one corner")
    parser.add_argument("output", help="png to write")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", default="schematic")
    args = parser.parse_args()

    t, vin, vs, iout = load(args.folder)
    before = (t >= SLEEP - 0.5e-6) & (t <= SLEEP)
    if before.sum() < 3:
        raise SystemExit("record has no level before the second power-down")
    level = np.trapezoid(iout[before], t[before]) / (t[before][-1] - t[before][0])

    window = (t >= RELEASE - 0.5e-6) & (t <= RELEASE + 3e-6)
    time_us = (t[window] - RELEASE) * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    upper.plot(time_us, vin[window], label="V(IN)")
    upper.plot(time_us, vs[window], label="V(S)")
    upper.set_ylabel("V")
    upper.legend(loc="upper right")
    upper.grid(alpha=0.3)

    lower.plot(time_us, 1e6 * iout[window], color="tab:green", label="IOUT")
    for edge in (1 - BAND, 1 + BAND):
        lower.axhline(1e6 * level * edge, color="gray", linewidth=0.8, linestyle="--")
    lower.set_ylabel("IOUT (uA)")
    lower.set_xlabel("time from PD release (us)")
    lower.grid(alpha=0.3)

    figure.suptitle(f"wakeup testbench, {args.corner}, {args.netlist}, 12 dB, 10 uA in;"
                    f" dashed: 1 % of IOUT before power-down", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
