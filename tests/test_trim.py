import subprocess
import sys
from pathlib import Path

import pytest

from tayvo import measure, trim

ROOT = Path(__file__).resolve().parent.parent
TAPS = (125, 198, 314, 498)


def fake_amplifier(common_pct, code_pct):
    """Gains of an amplifier whose VC1 tap is 109 + trim and whose errors are known."""
    table = {}
    for code_trim in trim.TRIM_CODES:
        tap = 109 + code_trim
        table[code_trim] = {
            code: TAPS[code] / tap * (1 + common_pct / 100) * (1 + code_pct[code] / 100)
            for code in range(4)
        }
    return table


def test_choose_trim_removes_common_error():
    # 4 % high on every code: the tap must rise by 4 %, from 125 to 130 units
    assert trim.choose_trim(fake_amplifier(4.0, (0, 0, 0, 0))) == 21
    assert trim.choose_trim(fake_amplifier(-4.0, (0, 0, 0, 0))) == 11


def test_choose_trim_balances_code_errors():
    # 12 dB sits 1.6 % above 0 dB: the best trim splits the difference
    table = fake_amplifier(0.0, (0.0, 0, 0, 1.6))
    chosen = trim.choose_trim(table)
    errors = [trim.error_pct(table[chosen][code], code) for code in (0, 3)]
    assert max(abs(e) for e in errors) == pytest.approx(0.868, abs=0.01)
    assert chosen == 17


def test_choose_trim_tie_goes_to_nominal():
    flat = {t: {0: 1.0, 3: 10 ** 0.6} for t in (14, 16, 18)}
    assert trim.choose_trim(flat) == 16
    flat = {t: {0: 1.0, 3: 10 ** 0.6} for t in (18, 14)}
    assert trim.choose_trim(flat) == 14


def test_choose_trim_missing_gain_fails():
    with pytest.raises(measure.MeasureError):
        trim.choose_trim({16: {0: 1.0}})
    with pytest.raises(measure.MeasureError):
        trim.choose_trim({})


def test_worst_error_both_orders():
    gains = {0: 1.01, 3: 10 ** 0.6 * 0.97}
    assert trim.worst_error_pct(gains) == pytest.approx(-3.0)
    gains = {3: 10 ** 0.6 * 0.97, 0: 1.01}
    assert trim.worst_error_pct(gains) == pytest.approx(-3.0)


def test_predict_trim_from_tap_arithmetic():
    # 4 % high at both ends: the tap rises from 125 to 130, code 21
    assert trim.predict_trim({0: 1.04, 3: 10 ** 0.6 * 1.04}) == 21
    # 0 dB 1 % high, 12 dB 3 % low: tap 125 * 0.99 = 123.75, code 15
    assert trim.predict_trim({0: 1.01, 3: 10 ** 0.6 * 0.97}) == 15
    # far off: clipped to the trim range
    assert trim.predict_trim({0: 2.0, 3: 10 ** 0.6 * 2.0}) == 31
    assert trim.predict_trim({0: 0.5, 3: 10 ** 0.6 * 0.5}) == 0
    with pytest.raises(measure.MeasureError):
        trim.predict_trim({0: 1.0})
    with pytest.raises(measure.MeasureError):
        trim.predict_trim({0: -1.0, 3: 4.0})


def test_search_matches_full_table():
    for common, code_pct in ((4.0, (0, 0, 0, 0)), (-7.0, (0, 0, 0, 1.6)), (11.0, (0, 0, 0, -2.0)),
                             (-12.0, (0, 0, 0, 0)), (0.0, (0, 0, 0, 0)), (1.0, (0, 0, 0, 5.0))):
        table = fake_amplifier(common, code_pct)
        asked = []

        def gains_at_trim(code_trim):
            asked.append(code_trim)
            return {code: table[code_trim][code] for code in (0, 3)}

        chosen, predicted, measured = trim.search(gains_at_trim)
        assert chosen == trim.choose_trim(table)
        assert predicted == trim.predict_trim(table[trim.NOMINAL_TRIM])
        assert asked[0] == trim.NOMINAL_TRIM and len(asked) == len(set(asked)) == len(measured)
        assert all(code in measured for code in trim.neighbours(chosen))
        assert len(measured) <= trim.MAX_TRIM_POINTS


def test_code_margin_from_either_end():
    assert [trim.code_margin(code) for code in (0, 1, 2, 16, 29, 30, 31)] == [0, 1, 2, 15, 2, 1, 0]
    assert trim.code_margin(10) == trim.code_margin(21) == 10
    for code in (-1, 32):
        with pytest.raises(measure.MeasureError):
            trim.code_margin(code)


def test_procedure_imports_no_simulator_code():
    script = ("import sys, tayvo.trim; "
              "print(' '.join(sorted(name for name in sys.modules if name.startswith('tayvo'))))")
    loaded = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                            check=True, cwd=ROOT).stdout.split()
    assert loaded == ["tayvo", "tayvo.measure", "tayvo.trim"]


def test_measured_example_known_answer(capsys):
    assert trim.main(["--measured", "tests/cases/trim_measured.csv"]) == 0
    printed = capsys.readouterr().out
    # trim 20: 0 dB at -0.65 %, 4 dB at -0.63 %, 8 dB at -0.40 %, 12 dB at +0.88 %
    assert "trim code: 20" in printed
    assert "+0.88 %" in printed


def write_csv(path, rows):
    path.write_text("".join(f"{row}\n" for row in rows))
    return str(path)


def test_measured_picks_the_smaller_worst_in_both_orders(tmp_path):
    rows = ["10,0,1.02", "10,3,3.90", "11,0,1.00", "11,3,4.10"]
    # trim 10: +2.0 and -2.0 %; trim 11: 0 and +3.0 %
    for order in (rows, rows[::-1]):
        chosen, worst, codes = trim.trim_measured(write_csv(tmp_path / "m.csv", order))
        assert chosen == 10
        assert abs(worst) == pytest.approx(2.0, abs=0.05)
        assert codes == [0, 3]


def test_measured_bad_files_fail_and_print_nothing(tmp_path, capsys):
    cases = {
        "empty": [],
        "header only": ["trim,code,gain"],
        "missing 12 dB": ["16,0,1.0", "17,0,1.0", "17,3,4.0"],
        "garbled": ["16,0,1.0", "16,3,four"],
        "short line": ["16,0", "16,3,4.0"],
        "code out of range": ["16,0,1.0", "16,3,4.0", "16,4,6.3"],
        "trim out of range": ["32,0,1.0", "32,3,4.0"],
        "negative gain": ["16,0,-1.0", "16,3,4.0"],
        "twice": ["16,0,1.0", "16,0,1.01", "16,3,4.0"],
    }
    for name, rows in cases.items():
        path = write_csv(tmp_path / "bad.csv", rows)
        assert trim.main(["--measured", path]) == 1, name
        captured = capsys.readouterr()
        assert captured.out == "", name
        assert "trim error" in captured.err, name
    assert trim.main(["--measured", str(tmp_path / "missing.csv")]) == 1
