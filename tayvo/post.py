"""Entry point of the testbench post scripts: python3 -m tayvo.post BENCH."""

import os
import sys

import numpy as np

from tayvo import benches, measure

path = benches.path



# m1/m2 transconductance bench: benches/blocks/mirror_gm.sp

MIRROR_INPUTS_UA = (8.0, 10.0, 12.0)
MIRROR_CHORD_UA = 0.1
MIRROR_AMP_COLUMNS = 18
MIRROR_ALONE_COLUMNS = 10
MIRROR_VARIANTS = 4
MIRROR_TAP_NOMINAL = 125
MIRROR_TAPS = (125, 198, 313, 495)
BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def corner_rows(table, groups=None):
    """The corner's rows of a sweep. Where the deck reached each point through the temperature,
    the rows come in threes with the temperature first and the corner's row last."""
    count = table.shape[1]
    if groups is None:
        through = not np.all(np.diff(table[1]) > 0)
    else:
        if count not in (groups, 3 * groups):
            raise measure.MeasureError(f"{count} rows, expected {groups} or {3 * groups}")
        through = count == 3 * groups
    if not through:
        return table
    if count % 3:
        raise measure.MeasureError(f"{count} rows do not come in threes")
    kept = table[:, 2::3]
    if not np.allclose(kept[0], kept[0][0]):
        raise measure.MeasureError("the rows kept are not all at the corner's temperature")
    return kept


def mirror_amplifier(folder):
    """The amplifier sweep as {(code, input_ua): (low row, high row)} over named columns."""
    table = measure.read_table(path(folder, "mirror_gm_amp.txt"), MIRROR_AMP_COLUMNS)
    table = corner_rows(table, 4 * 2 * len(MIRROR_INPUTS_UA))
    names = ("scale", "code", "iin", "iout", "vin", "vg", "vx", "vc1", "vc2", "ib", "i1", "i2", "gm1", "gds1",
             "gm2", "gds2", "vdss2", "vth2")
    columns = dict(zip(names, table))
    pairs = {}
    for code in range(4):
        rows = range(6 * code, 6 * code + 6)
        if not np.allclose(columns["code"][list(rows)], code, atol=1e-6):
            raise measure.MeasureError(f"amplifier rows {rows.start} to {rows.stop - 1} are not code {code}")
        for number, input_ua in enumerate(MIRROR_INPUTS_UA):
            low, high = 6 * code + number, 6 * code + 3 + number
            expected = (input_ua - MIRROR_CHORD_UA, input_ua + MIRROR_CHORD_UA)
            found = (1e6 * columns["iin"][low], 1e6 * columns["iin"][high])
            if not np.allclose(found, expected, atol=1e-6):
                raise measure.MeasureError(f"code {code} at {input_ua:g} uA: inputs {found}, expected {expected}")
            pairs[(code, input_ua)] = (low, high)
    return columns, pairs


def mirror_terms(columns, low, high, code, tap_trim):
    """Gain error of one code and input and its terms, each as a factor less one.

    The chord gain dIOUT/dIin is split exactly into the conveyor mirror (dIOUT/dI2), the
    mirror's current ratio (dI2/dI1) and the input share (dI1/dIin), with I1 and I2 read from
    the replica. dI2/dI1 is split to first order into gm2/gm1 and the movements of IN and X
    against G, and gm2/gm1 into the drain ratio V(X)/V(IN) and the device's departure from it.
    """
    def mean(name):
        return 0.5 * (columns[name][low] + columns[name][high])

    def step(name):
        return columns[name][high] - columns[name][low]

    ideal = 10 ** (measure.GAIN_DB[code] / 20)
    gain = step("iout") / step("iin")
    if step("i2") == 0 or step("i1") == 0 or step("vg") == 0:
        raise measure.MeasureError(f"code {code}: the mirror currents or G do not move with the input")
    terms = {
        "tap_placement": MIRROR_TAPS[code] / MIRROR_TAP_NOMINAL / ideal - 1,
        "trim_step": MIRROR_TAP_NOMINAL / tap_trim - 1,
        "ladder": mean("vc2") / mean("vc1") / (MIRROR_TAPS[code] / tap_trim) - 1,
        "vc1_path": mean("vc1") / mean("vin") - 1,
        "follower": mean("vx") / mean("vc2") - 1,
        "gm_ratio": mean("gm2") / mean("gm1") / (mean("vx") / mean("vin")) - 1,
        "gate_loop": 1 / (1 + mean("gds1") * step("vin") / (mean("gm1") * step("vg"))) - 1,
        "rx": mean("gds2") * step("vx") / (mean("gm2") * step("vg")),
        "input_share": step("i1") / step("iin") - 1,
        "iout_mirror": step("iout") / step("i2") - 1,
    }
    product = float(np.prod([1 + value for value in terms.values()]))
    terms["rest"] = gain / ideal / product - 1
    return gain / ideal - 1, terms


def mirror_alone(folder, gates):
    """The device sweeps of the four model cards, checked to cover every working gate level.

    Returns the gate levels of the sweep and one table a model card. Where the deck reached each
    gate level through the temperature, only every third row, the corner's, is kept.
    """
    variants = []
    for variant in range(MIRROR_VARIANTS):
        table = measure.read_table(path(folder, f"mirror_gm_alone{variant}.txt"), MIRROR_ALONE_COLUMNS)
        variants.append(corner_rows(table)[1:])
    gate = variants[0][0]
    for table in variants[1:]:
        if table.shape != variants[0].shape or not np.allclose(table[0], gate):
            raise measure.MeasureError("the model cards were swept over different gate levels")
    if not np.all(np.diff(gate) > 0):
        raise measure.MeasureError("the gate levels of the device sweep do not rise")
    if np.min(gates) < gate[0] or np.max(gates) > gate[-1]:
        raise measure.MeasureError("a working gate level lies outside the device sweep")
    return gate, variants


def mirror_gm(folder):
    columns, pairs = mirror_amplifier(folder)
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    thermal = BOLTZMANN_OVER_CHARGE * (float(temp) + 273.15)

    # the trim tap from VC1 against code 0's VC2, which is tap 125
    low, high = pairs[(0, 10.0)]
    tap = MIRROR_TAP_NOMINAL * columns["vc1"][low] / columns["vc2"][low]
    tap_trim = int(round(tap))
    if abs(tap - tap_trim) > 0.1:
        raise measure.MeasureError(f"VC1 sits at {tap:.3f} taps, not on a tap")
    yield "trim_tap", tap_trim

    gates = {key: 0.5 * (columns["vg"][rows[0]] + columns["vg"][rows[1]]) for key, rows in pairs.items()}
    gate, variants = mirror_alone(folder, np.array(list(gates.values())))

    # drain levels of the device sweep: the 9.9 uA row of each code
    vd1 = columns["vin"][pairs[(0, 10.0)][0]]
    drain_ratio = [columns["vx"][pairs[(code, 10.0)][0]] / vd1 for code in range(4)]
    ratios = [[table[2 + code] / table[1] / drain_ratio[code] - 1 for code in range(4)] for table in variants]
    if np.allclose(variants[0][1], variants[1][1], rtol=5e-3):
        raise measure.MeasureError("the mobility card left gm of m1 unchanged: altermod found no model")

    worst = 0.0
    for (code, input_ua), (low, high) in pairs.items():
        label = f"code{code}_{input_ua:g}ua"
        error, terms = mirror_terms(columns, low, high, code, tap_trim)
        yield f"error_{label}_pct", 100 * error
        for name, value in terms.items():
            yield f"{name}_{label}_pct", 100 * value
        yield f"sum_{label}_pct", 100 * sum(terms.values())
        worst = max(worst, abs(terms["gm_ratio"]))

        # where the gm ratio comes from, at this code's working gate level
        shares = [float(np.interp(gates[(code, input_ua)], gate, ratio[code])) for ratio in ratios]
        yield f"alone_{label}_pct", 100 * shares[0]
        yield f"mobility_{label}_pct", 100 * (shares[0] - shares[1])
        yield f"velocity_{label}_pct", 100 * (shares[1] - shares[2])
        yield f"series_{label}_pct", 100 * (shares[2] - shares[3])
        yield f"charge_sheet_{label}_pct", 100 * shares[3]

        # m2's drain end: saturation voltage over its drain level, in mV and in UT
        margin = 0.5 * (columns["vdss2"][low] + columns["vdss2"][high]) - 0.5 * (columns["vx"][low] + columns["vx"][high])
        overdrive = gates[(code, input_ua)] - 0.5 * (columns["vth2"][low] + columns["vth2"][high])
        yield f"drain_margin_{label}_mv", 1e3 * margin
        yield f"drain_margin_{label}_ut", margin / thermal
        yield f"overdrive_{label}_mv", 1e3 * overdrive
        yield f"gate_{label}_v", gates[(code, input_ua)]
    yield "gm_ratio_pct", 100 * worst
    for code in range(1, 4):
        _, at_high = mirror_terms(columns, *pairs[(code, 12.0)], code, tap_trim)
        _, at_low = mirror_terms(columns, *pairs[(code, 8.0)], code, tap_trim)
        yield f"gm_ratio_rise_code{code}_pct", 100 * (at_high["gm_ratio"] - at_low["gm_ratio"])
    yield "ib_ua", 1e6 * abs(columns["ib"][pairs[(0, 10.0)][0]])


benches.FIGURES["mirror_gm"] = mirror_gm


def main(argv):
    if len(argv) != 2 or argv[1] not in benches.FIGURES:
        print(f"usage: python3 -m tayvo.post {{{','.join(sorted(benches.FIGURES))}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        for name, value in benches.FIGURES[argv[1]](folder):
            measure.emit(name, value)
    except measure.MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
