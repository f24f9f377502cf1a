#!/usr/bin/env python3
"""VC2 taps that centre the trimmed gain errors of the nominal amplifier.

Reads the trim testbench's figures (command.log) of runs without mismatch: one at each corner,
and one at the trim point (1.2 V, 27 C) of each process. Each gain scales with its VC2 tap and
with one over the VC1 tap, so the errors of any other taps and of the trim it would choose follow
from these runs alone. Prints the taps whose worst error over the corners, codes and inputs is
least. Usage:

    python3 tools/center_taps.py --corner tt=RUN ... --trim-point tt=RUN ss=RUN ff=RUN
"""

import argparse
import itertools
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tayvo import measure  # noqa: E402
from tools import gen_ladder  # noqa: E402

INPUTS = {"": 10.0, "_8ua": 8.0, "_12ua": 12.0}
PROCESS = {"tt": "tt", "slow_cold": "ss", "slow_hot": "ss", "fast_hot": "ff", "fast_cold": "ff"}
SPAN = 6
# design targets of the trimmed error: 2.0 % at 10 uA, the limit itself at 8 and 12 uA
TARGET_PCT = {10.0: 2.0, 8.0: 2.5, 12.0: 2.5}


def read_run(folder):
    """Trim code and {(code, input_ua): error_pct} of one trim testbench run folder."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no trim testbench log")
    values = measure.read_figures(path)
    errors = {}
    for code in range(4):
        for suffix, input_ua in INPUTS.items():
            name = f"error_code{code}{suffix}_pct"
            if name not in values:
                raise measure.MeasureError(f"{path}: {name} is missing")
            errors[(code, input_ua)] = values[name]
    if "code" not in values:
        raise measure.MeasureError(f"{path}: the trim code is missing")
    return int(values["code"]), errors


def vc1_tap(trim):
    return gen_ladder.TRIM_FIRST + trim


def retrim(point, old_taps, new_taps):
    """Trim code that the procedure would choose with new_taps, from its trim-point run."""
    trim, errors = point
    scores = {}
    for candidate in range(gen_ladder.TRIM_CODES):
        scale = vc1_tap(trim) / vc1_tap(candidate)
        worst = max(abs((1 + errors[(code, 10.0)] / 100) * new_taps[code] / old_taps[code] * scale - 1)
                    for code in (0, 3))
        scores[candidate] = worst
    return min(scores, key=lambda code: (round(scores[code], 9), abs(code - 16), code))


def errors_with(run, point, old_taps, new_taps):
    """Errors of one corner run with new_taps and the trim chosen for them, {(code, input): pct}."""
    trim, errors = run
    chosen = retrim(point, old_taps, new_taps)
    scale = vc1_tap(trim) / vc1_tap(chosen)
    return chosen, {key: 100 * ((1 + value / 100) * new_taps[key[0]] / old_taps[key[0]] * scale - 1)
                    for key, value in errors.items()}


def worst(runs, points, old_taps, new_taps):
    """Score of a tap set, with the codes chosen at each corner.

    The score is the worst |error| over every corner, code and input against its design target
    (TARGET_PCT), then the rms error, which settles the taps that the worst one leaves free.
    """
    result, squares, codes = 0.0, [], {}
    for corner, run in runs.items():
        chosen, errors = errors_with(run, points[PROCESS[corner]], old_taps, new_taps)
        codes[corner] = chosen
        result = max(result, max(abs(value) / TARGET_PCT[key[1]] for key, value in errors.items()))
        squares += [value ** 2 for value in errors.values()]
    return (round(result, 3), (sum(squares) / len(squares)) ** 0.5), codes


def search(runs, points, old_taps):
    """Taps of codes 1 to 3 within SPAN units of the present ones with the least worst error;
    code 0 keeps its tap, because trim sets the common scale."""
    best = None
    ranges = [range(tap - SPAN, tap + SPAN + 1) for tap in old_taps[1:]]
    for taps in itertools.product(*ranges):
        new_taps = (old_taps[0], *taps)
        score, codes = worst(runs, points, old_taps, new_taps)
        if best is None or score < best[0]:
            best = (score, new_taps, codes)
    return best


def pairs(items):
    result = {}
    for item in items:
        name, _, folder = item.partition("=")
        if not folder:
            raise measure.MeasureError(f"{item}: expected NAME=RUN_FOLDER")
        result[name] = folder
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/center_taps.py")
    parser.add_argument("--corner", nargs="+", required=True, metavar="CORNER=RUN")
    parser.add_argument("--trim-point", nargs="+", required=True, metavar="PROCESS=RUN")
    arguments = parser.parse_args(argv)
    try:
        runs = {corner: read_run(folder) for corner, folder in pairs(arguments.corner).items()}
        points = {process: read_run(folder) for process, folder in pairs(arguments.trim_point).items()}
        unknown = [corner for corner in runs if PROCESS.get(corner) not in points]
        if unknown:
            raise measure.MeasureError(f"no trim-point run for the process of {', '.join(unknown)}")
    except measure.MeasureError as error:
        print(f"center_taps: {error}", file=sys.stderr)
        return 1
    old_taps = gen_ladder.VC2_TAPS
    present, present_codes = worst(runs, points, old_taps, old_taps)
    score, taps, codes = search(runs, points, old_taps)
    print(f"present taps {old_taps}: worst {present[0]:.3f} of the target, rms {present[1]:.3f} %, codes {present_codes}")
    print(f"centred taps {taps}: worst {score[0]:.3f} of the target, rms {score[1]:.3f} %, codes {codes}")
    for corner, run in runs.items():
        _, errors = errors_with(run, points[PROCESS[corner]], old_taps, taps)
        text = "  ".join(f"{code}:{errors[(code, 8.0)]:+.2f}/{errors[(code, 10.0)]:+.2f}/{errors[(code, 12.0)]:+.2f}"
                         for code in range(4))
        print(f"  {corner:10s} {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
