"""The mirror_gm post script, on sweep files of known answer."""

import numpy as np
import pytest

from tayvo import measure, post
from tools import gen_ladder

UNIT_V = 0.24e-3
TAPS = post.MIRROR_TAPS
IDEAL = [10 ** (db / 20) for db in measure.GAIN_DB]
# gm1 dG + gds1 dIN equals the 0.2 uA step of I1, so the loop term is exactly -1 %
GM1 = 0.99e-4
GDS1 = 1e-3
R_IN = 10.0
MIRROR_K = (1.004, 0.998, 1.001, 0.995)
FOLLOWER = (2e-3, -1e-3, 5e-4, 3e-4)
GM_RATIO = (0.0, -4e-3, 6e-3, -1.2e-2)
VC1_PATH = 1e-3
SHARES = (0.02, -0.01, -0.012, -0.03)


def amplifier_rows(trim_tap=125, gm_ratio=GM_RATIO, codes=(0, 1, 2, 3), inputs=None):
    """mirror_gm_amp.txt: per code the 7.9/9.9/11.9 uA sweep, then the 8.1/10.1/12.1 uA one;
    the scale (the input), code, input, IOUT, then the levels and the replica's figures."""
    vc1 = trim_tap * UNIT_V
    vin = vc1 / (1 + VC1_PATH)
    rows = []
    for code in codes:
        vc2 = TAPS[code] * UNIT_V
        vx = vc2 * (1 + FOLLOWER[code])
        for sweep in inputs or ((7.9, 9.9, 11.9), (8.1, 10.1, 12.1)):
            for input_ua in sweep:
                iin = 1e-6 * input_ua
                vg = 0.6 + 1e4 * iin
                i1 = 12e-6 + iin
                # gm2 holds the gm ratio about the chord's mean levels
                gm2 = GM1 * vx / (vin + R_IN * 1e-6 * round(input_ua)) * (1 + gm_ratio[code])
                # m2 steps by gm2 dG, the loop's IN movement adds gds1 dIN to m1
                i2 = gm2 * (vg - 0.6) + 1e-6
                iout = MIRROR_K[code] * i2
                rows.append([iin, code, iin, iout, vin + R_IN * iin, vg, vx, vc1, vc2, -12e-6, i1, i2, GM1,
                             GDS1, gm2, 0.0, 0.3, 0.25])
    return rows


def alone_rows(variant, changed=True):
    """mirror_gm_alone{variant}.txt: scale (the gate), gate, gm1, gm2 of codes 0..3, id1, vdss, vth."""
    # drain levels of the 9.9 uA rows, as the deck sets them
    vin = 125 * UNIT_V / (1 + VC1_PATH) + R_IN * 9.9e-6
    drain_ratio = [TAPS[code] * UNIT_V * (1 + FOLLOWER[code]) / vin for code in range(4)]
    gm1 = GM1 * (1.1 if changed and variant else 1.0)
    rows = []
    for gate in np.arange(0.5, 0.8001, 0.005):
        gm2 = [gm1 * ratio * (1 + SHARES[variant]) for ratio in drain_ratio]
        rows.append([gate, gate, gm1] + gm2 + [20e-6, 0.3, 0.25])
    return rows


def write(folder, amplifier=None, alone=None):
    np.savetxt(folder / "mirror_gm_amp.txt", np.array(amplifier or amplifier_rows()))
    for variant in range(4):
        table = alone[variant] if alone else alone_rows(variant)
        np.savetxt(folder / f"mirror_gm_alone{variant}.txt", np.array(table))


@pytest.fixture
def environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def figures(folder):
    return dict(post.mirror_gm(str(folder)))


def test_known_terms(tmp_path, environment):
    write(tmp_path)
    found = figures(tmp_path)
    assert found["trim_tap"] == 125
    for code in range(4):
        for input_ua in (8, 10, 12):
            label = f"code{code}_{input_ua}ua"
            assert found[f"gm_ratio_{label}_pct"] == pytest.approx(100 * GM_RATIO[code], abs=1e-6)
            assert found[f"follower_{label}_pct"] == pytest.approx(100 * FOLLOWER[code], abs=1e-6)
            assert found[f"iout_mirror_{label}_pct"] == pytest.approx(100 * (MIRROR_K[code] - 1), abs=1e-6)
            assert found[f"tap_placement_{label}_pct"] == pytest.approx(100 * (TAPS[code] / 125 / IDEAL[code] - 1), abs=1e-9)
            assert found[f"trim_step_{label}_pct"] == 0
            assert found[f"gate_loop_{label}_pct"] == pytest.approx(-1.0, rel=1e-6)
            # the error of the chord gain: k gm2 dG / dIin against the ideal gain
            vin = 125 * UNIT_V / (1 + VC1_PATH) + R_IN * 1e-6 * input_ua
            gain = MIRROR_K[code] * GM1 * TAPS[code] * UNIT_V * (1 + FOLLOWER[code]) / vin \
                * (1 + GM_RATIO[code]) * 1e4
            assert found[f"error_{label}_pct"] == pytest.approx(100 * (gain / IDEAL[code] - 1), abs=1e-6)
            assert abs(found[f"rest_{label}_pct"]) < 1e-6
            assert found[f"mobility_{label}_pct"] == pytest.approx(3.0, abs=1e-6)
            assert found[f"velocity_{label}_pct"] == pytest.approx(0.2, abs=1e-6)
            assert found[f"series_{label}_pct"] == pytest.approx(1.8, abs=1e-6)
            assert found[f"charge_sheet_{label}_pct"] == pytest.approx(-3.0, abs=1e-6)
        assert found[f"drain_margin_code{code}_10ua_mv"] == pytest.approx(1e3 * (0.3 - TAPS[code] * UNIT_V * (1 + FOLLOWER[code])))
    assert found["drain_margin_code3_10ua_ut"] == pytest.approx((0.3 - TAPS[3] * UNIT_V * 1.0003) / 0.025852, rel=1e-3)
    assert found["overdrive_code0_10ua_mv"] == pytest.approx(1e3 * (0.7 - 0.25))
    assert found["ib_ua"] == pytest.approx(12.0)


def test_trim_step(tmp_path, environment):
    write(tmp_path, amplifier_rows(trim_tap=126))
    found = figures(tmp_path)
    assert found["trim_tap"] == 126
    assert found["trim_step_code2_10ua_pct"] == pytest.approx(100 * (125 / 126 - 1))


def test_worst_in_both_orders(tmp_path, environment):
    write(tmp_path, amplifier_rows(gm_ratio=(0.0, -2e-2, 1e-3, 1e-2)))
    assert figures(tmp_path)["gm_ratio_pct"] == pytest.approx(2.0, abs=1e-6)
    write(tmp_path, amplifier_rows(gm_ratio=(0.0, 1e-2, 1e-3, -2.5e-2)))
    assert figures(tmp_path)["gm_ratio_pct"] == pytest.approx(2.5, abs=1e-6)


def through_temperature(rows, kept):
    """Each row reached from 100 C in two steps: rows at 100 and 45 C that share the row's first
    kept columns after the scale, then the corner's at -10 C."""
    out = []
    for row in rows:
        for temp, filler in ((100.0, 9.0), (45.0, 8.0)):
            out.append([temp] + row[1:1 + kept] + [filler] * (len(row) - 1 - kept))
        out.append([-10.0] + row[1:])
    return out


def test_cold_rows_keep_the_corner(tmp_path, environment):
    """Rows reached through the temperature come in threes, the corner's last."""
    amplifier = through_temperature(amplifier_rows(), 2)
    alone = [through_temperature(alone_rows(variant), 1) for variant in range(4)]
    write(tmp_path, amplifier, alone)
    found = figures(tmp_path)
    assert found["gm_ratio_code3_12ua_pct"] == pytest.approx(100 * GM_RATIO[3], abs=1e-6)
    assert found["series_code2_8ua_pct"] == pytest.approx(1.8, abs=1e-6)

    # a group whose last row is not at the corner's temperature
    amplifier[5][0] = 45.0
    write(tmp_path, amplifier, alone)
    with pytest.raises(measure.MeasureError, match="temperature"):
        figures(tmp_path)


def test_bad_inputs_fail(tmp_path, environment):
    cases = {
        "missing code": amplifier_rows(codes=(0, 1, 2)),
        "codes out of order": amplifier_rows(codes=(0, 2, 1, 3)),
        "wrong inputs": amplifier_rows(inputs=((7.9, 9.9, 11.9), (8.1, 10.3, 12.1))),
        "between taps": amplifier_rows(trim_tap=125.5),
    }
    for name, rows in cases.items():
        write(tmp_path, rows)
        with pytest.raises(measure.MeasureError):
            figures(tmp_path)

    # altermod that found no model leaves every card the same
    write(tmp_path, alone=[alone_rows(variant, changed=False) for variant in range(4)])
    with pytest.raises(measure.MeasureError, match="altermod"):
        figures(tmp_path)

    # a device sweep that misses the working gate levels
    write(tmp_path, alone=[[row for row in alone_rows(variant) if row[0] < 0.65] for variant in range(4)])
    with pytest.raises(measure.MeasureError, match="outside"):
        figures(tmp_path)

    write(tmp_path)
    (tmp_path / "mirror_gm_alone2.txt").write_text("0.5 0.5 1 2\n0.6 0.6 1 2\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)
    (tmp_path / "mirror_gm_alone2.txt").unlink()
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_needs_the_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    write(tmp_path)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_TEMP"):
        figures(tmp_path)


def test_taps_are_the_ladders():
    assert post.MIRROR_TAPS == gen_ladder.VC2_TAPS
