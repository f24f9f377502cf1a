"""VC1 trim procedure of Tayvo.

The trim code is chosen from the gains at 0 and 12 dB measured at 1.2 V and 27 C: a prediction
from the gains at nominal trim, then measured neighbours until the best code has both of its
neighbours measured. The testbench that produces these gains in simulation is tayvo.trim_bench.

On measured parts, `python3 -m tayvo.trim --measured FILE` chooses the code from a CSV of
trim code, gain code and gain.
"""

import argparse
import csv
import os
import sys

import numpy as np

from tayvo import measure

TRIM_CODES = range(32)
NOMINAL_TRIM = 16
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
MAX_TRIM_POINTS = 12

# tap counts of spice/ladder.spice: VC1 sits at tap TAP_FIRST + trim, nominal TAP_NOMINAL
TAP_FIRST = 109
TAP_NOMINAL = 125


def ideal_gain(code):
    return 10 ** (measure.GAIN_DB[code] / 20)


def error_pct(gain, code):
    return 100.0 * (gain / ideal_gain(code) - 1)


def worst_error_pct(gains):
    """Signed error of the code with the largest error magnitude."""
    return measure.worst_abs(error_pct(gain, code) for code, gain in gains.items())


def code_margin(trim):
    """Distance of a trim code from the nearer end of its range."""
    if trim not in TRIM_CODES:
        raise measure.MeasureError(f"trim code {trim} is out of its range")
    return min(trim - TRIM_CODES[0], TRIM_CODES[-1] - trim)


def choose_trim(table):
    """Trim code whose worse error of the 0 and 12 dB gains is smallest.

    table maps trim code to {gain code: measured gain}; a tie goes to the code nearer nominal.
    """
    if not table:
        raise measure.MeasureError("empty trim table")
    scores = {}
    for trim, gains in table.items():
        if 0 not in gains or 3 not in gains:
            raise measure.MeasureError(f"trim {trim}: the 0 or 12 dB gain is missing")
        scores[trim] = max(abs(error_pct(gains[0], 0)), abs(error_pct(gains[3], 3)))
    return min(scores, key=lambda trim: (round(scores[trim], 9), abs(trim - NOMINAL_TRIM), trim))


def predict_trim(gains):
    """Trim code expected to balance the 0 and 12 dB errors, from the gains at nominal trim.

    Every gain scales as 1/VC1 and VC1 as the tap count, so scaling the gains by s leaves the
    errors s*r0 - 1 and s*r3 - 1, where r is the gain over its ideal value. Their worse magnitude
    is smallest at s = 2/(r0 + r3), reached at the tap TAP_NOMINAL*(r0 + r3)/2.
    """
    if 0 not in gains or 3 not in gains:
        raise measure.MeasureError("the 0 or 12 dB gain at nominal trim is missing")
    ratios = [gains[code] / ideal_gain(code) for code in (0, 3)]
    if min(ratios) <= 0:
        raise measure.MeasureError(f"gain at nominal trim is not positive: {gains}")
    tap = TAP_NOMINAL * sum(ratios) / 2
    return int(min(max(round(tap) - TAP_FIRST, TRIM_CODES[0]), TRIM_CODES[-1]))


def neighbours(trim):
    return [code for code in (trim - 1, trim, trim + 1) if code in TRIM_CODES]


def search(gains_at_trim):
    """Trim code from the 0 and 12 dB gains at nominal trim, checked against its neighbours.

    gains_at_trim(trim) returns {0: gain, 3: gain} at that trim code. Returns the chosen code,
    the predicted one and {trim: gains} of every code measured; the chosen code always has
    both of its neighbours measured.
    """
    table = {NOMINAL_TRIM: gains_at_trim(NOMINAL_TRIM)}
    predicted = predict_trim(table[NOMINAL_TRIM])
    chosen = predicted
    while len(table) < MAX_TRIM_POINTS:
        missing = [trim for trim in neighbours(chosen) if trim not in table]
        if not missing:
            break
        for trim in missing:
            table[trim] = gains_at_trim(trim)
        chosen = choose_trim(table)
    return chosen, predicted, table


def read_measured(path):
    """Measured gains of a CSV with rows of trim code, gain code, gain; {trim: {code: gain}}.

    A header row trim,code,gain is allowed. Every trim listed needs its 0 and 12 dB gains.
    """
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    table = {}
    with open(path, newline="") as handle:
        rows = [(number, row) for number, row in enumerate(csv.reader(handle), 1)
                if any(field.strip() for field in row)]
    if rows and [field.strip().lower() for field in rows[0][1]] == ["trim", "code", "gain"]:
        rows = rows[1:]
    if not rows:
        raise measure.MeasureError(f"{path}: no measured gains")
    for number, row in rows:
        try:
            if len(row) != 3:
                raise ValueError
            trim, code, gain = int(row[0]), int(row[1]), float(row[2])
            if trim not in TRIM_CODES or not 0 <= code <= 3 or not np.isfinite(gain) or gain <= 0:
                raise ValueError
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a trim code, gain code and positive gain: {','.join(row)}")
        if code in table.setdefault(trim, {}):
            raise measure.MeasureError(f"{path}:{number}: trim {trim}, code {code} is given twice")
        table[trim][code] = gain
    for trim, gains in sorted(table.items()):
        missing = [str(code) for code in (0, 3) if code not in gains]
        if missing:
            raise measure.MeasureError(f"{path}: trim {trim} has no gain for code {' or '.join(missing)}")
    return table


def trim_measured(path):
    """Chosen trim code and the worst error of the codes measured at it."""
    table = read_measured(path)
    chosen = choose_trim(table)
    gains = table[chosen]
    return chosen, worst_error_pct(gains), sorted(gains)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tayvo.trim", description="Choose Tayvo's trim code.")
    parser.add_argument("--measured", metavar="FILE", required=True,
                        help="CSV of trim code, gain code (0 to 3 for 0 to 12 dB) and measured gain")
    args = parser.parse_args(argv)
    try:
        chosen, worst, codes = trim_measured(args.measured)
    except measure.MeasureError as error:
        print(f"trim error: {error}", file=sys.stderr)
        return 1
    print(f"trim code: {chosen}")
    print(f"expected worst error: {worst:+.2f} % (gain codes {', '.join(map(str, codes))} at that trim)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
