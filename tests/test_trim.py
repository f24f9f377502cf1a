import numpy as np
import pytest

from tayvo import measure, trim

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


def test_select_snakes_through_codes():
    assert [trim.select(code, 16) for code in range(4)] == [64, 65, 66, 67]
    assert [trim.select(code, 15) for code in range(4)] == [63, 62, 61, 60]
    # neighbouring selects differ in one gain step or one trim step
    assert trim.select(0, 15) + 1 == trim.select(0, 16)
    for value in range(128):
        assert trim.select(*trim.unselect(value)) == value
    with pytest.raises(ValueError):
        trim.select(4, 16)
    with pytest.raises(ValueError):
        trim.select(0, 32)


def test_read_nodes(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* written by wrnodev\n.ic v(in) = 0.0301\n.ic v(xrig.xdut.g) = 0.61\n")
    assert trim.read_nodes(str(path)) == {"in": 0.0301, "xrig.xdut.g": 0.61}
    path.write_text(".ic v(in) = 0.03\n.ic v(g) 0.61\n")
    with pytest.raises(measure.MeasureError):
        trim.read_nodes(str(path))
    path.write_text(".ic v(in) = -nan\n")
    with pytest.raises(measure.MeasureError):
        trim.read_nodes(str(path))
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        trim.read_nodes(str(path))
    with pytest.raises(measure.MeasureError):
        trim.read_nodes(str(tmp_path / "missing.txt"))


def good_state():
    return {"rdy": 1.2, "pdi": 0.0, "in": 0.0301, "vc1": 0.0300, "g": 0.6}


def test_check_state_reasons():
    assert trim.check_state(good_state(), 1.2) is None
    for name, value, word in (("rdy", 0.5, "ready"), ("pdi", 1.2, "powered down"),
                              ("in", 0.0350, "from VC1"), ("in", 0.0250, "from VC1"),
                              ("g", 1.15, "range"), ("g", 0.1, "range")):
        state = good_state()
        state[name] = value
        reason = trim.check_state(state, 1.2)
        assert reason is not None and word in reason


def path_table(points, gains, state=None, offset_ua=0.0):
    """A dc path as wrdata writes it, from an amplifier of known gain at each code."""
    state = dict(state or good_state(), x=0.03, iout=0.05)
    rows = []
    for index, (current, g1, g0) in enumerate(points):
        code = 2 * round(g1) + round(g0)
        iout = gains[code] * (current + offset_ua) * 1e-6
        rows.append([index, iout] + [state[name] for name in trim.STATE])
    return np.array(rows).T


def test_dc_path_starts_at_the_woken_state():
    points, pairs, spans = trim.dc_path(trim.GAIN_PATHS, trim.INPUTS_UA)
    assert len(spans) == len(trim.GAIN_PATHS)
    for first, _ in spans:
        assert points[first] == (trim.START_UA, 0, 0)
    assert set(pairs) == {(code, current) for code in range(4) for current in trim.INPUTS_UA}
    for (code, current), (low, high) in pairs.items():
        assert points[low][0] == pytest.approx(current - trim.STEP_UA)
        assert points[high][0] == pytest.approx(current + trim.STEP_UA)
        assert trim.gain_pins(code) == points[low][1:] == points[high][1:]
        assert any(first <= low <= last and first <= high <= last for first, last in spans)
    assert spans[-1][1] == len(points) - 1


def test_dc_path_only_raises_pins_and_moves_them_at_a_held_input():
    points, _, spans = trim.dc_path(trim.GAIN_PATHS, trim.INPUTS_UA)
    for first, last in spans:
        for before, after in zip(points[first:last], points[first + 1:last + 1]):
            assert all(a >= b for b, a in zip(before[1:], after[1:]))
            if before[1:] != after[1:]:
                assert before[0] == after[0]
    with pytest.raises(ValueError, match="lowers"):
        trim.dc_path(((0, 3, 2),), (10.0,))
    with pytest.raises(ValueError, match="woken"):
        trim.dc_path(((1, 3),), (10.0,))


def test_path_gains_known_answer():
    gains = (1.0, 1.585, 2.512, 3.981)
    points, pairs, _ = trim.dc_path(trim.GAIN_PATHS, trim.INPUTS_UA)
    results = trim.path_gains(path_table(points, gains, offset_ua=0.3), points, pairs)
    for code in range(4):
        for current in trim.INPUTS_UA:
            assert results[(code, current)][0] == pytest.approx(gains[code], rel=1e-9)
    assert results[(2, 8.0)][1]["g"] == pytest.approx(0.6)
    # codes 2 and 3 swapped in the amplifier must show as swapped gains
    swapped = trim.path_gains(path_table(points, (1.0, 1.585, 3.981, 2.512)), points, pairs)
    assert swapped[(3, 10.0)][0] == pytest.approx(2.512, rel=1e-9)


def wrdata_rows(table, first, last, temp=None):
    """The rows wrdata writes for points first to last: scale, COLUMNS, v(path); at a cold
    corner the scale is the temperature, TRIM_TEMP and the corner's in turn."""
    part = table[:, first:last + 1]
    rows = np.vstack([part[:1], part[1:], part[:1]])
    if temp is None:
        return rows
    warm = rows.copy()
    warm[1] *= 0.9
    warm[0], rows[0] = trim.TRIM_TEMP, temp
    both = np.empty((rows.shape[0], 2 * rows.shape[1]))
    both[:, 0::2], both[:, 1::2] = warm, rows
    return both


def test_sweep_joins_its_paths_and_fails_on_a_short_or_garbled_one(tmp_path):
    points, _, spans = trim.dc_path(((0, 1), (0, 2)), (10.0,))
    table = path_table(points, (1.0, 1.585, 2.512, 3.981))

    class FakeSession(trim.Session):
        """Writes what wrdata would, with the last point cut from path `short` or path
        `garbled` written as one line; path `missing` writes nothing."""

        def __init__(self, temp=None, short=None, garbled=None, missing=None):
            self.folder = str(tmp_path)
            self.temp = temp
            self.faults = {"short": short, "garbled": garbled, "missing": missing}
            self.commands = []

        def run(self, commands):
            self.commands.append(commands[0])
            first, last = (int(word) for word in commands[0].split()[-3:-1])
            number = [span[0] for span in spans].index(first) + 1
            part = tmp_path / commands[1].split()[1]
            if number == self.faults["missing"]:
                return []
            if number == self.faults["garbled"]:
                part.write_text("1 2 3\n")
                return []
            rows = wrdata_rows(table, first, last, self.temp if self.temp is not None and self.temp < 0 else None)
            cut = 1 if number == self.faults["short"] else 0
            np.savetxt(part, rows[:, :rows.shape[1] - cut].T)
            return []

    for temp in (None, 27.0, 100.0, -10.0):
        session = FakeSession(temp)
        assert np.array_equal(session.sweep("trim_x_sweep.txt", spans), table)
        # below COLD_C each point is reached from TRIM_TEMP, and only the corner's rows count
        assert all(("dc temp 27 -10 -37 " in command) == (temp == -10.0) for command in session.commands)
    for temp in (None, -10.0):
        for fault in ("short", "garbled", "missing"):
            for number in (1, 2):
                with pytest.raises(measure.MeasureError):
                    FakeSession(temp, **{fault: number}).sweep("trim_x_sweep.txt", spans)
    # a cold session whose rows hold one temperature only must fail
    class OneTemperature(FakeSession):
        def run(self, commands):
            first, last = (int(word) for word in commands[0].split()[-3:-1])
            np.savetxt(tmp_path / commands[1].split()[1], wrdata_rows(table, first, last).T)
            return []

    with pytest.raises(measure.MeasureError, match="alternate"):
        OneTemperature(-10.0).sweep("trim_x_sweep.txt", spans)


def test_agree_refuses_a_moved_state():
    points, _, spans = trim.dc_path(((0, 1), (0, 2)), (10.0,))
    table = path_table(points, (1.0, 1.585, 2.512, 3.981))
    starts = [first for first, _ in spans]
    woken = dict(good_state(), x=0.03, iout=0.05)
    trim.agree(woken, table, "test", starts)
    woken["g"] += 0.01
    with pytest.raises(measure.MeasureError, match="g at"):
        trim.agree(woken, table, "test", starts)
    # the second path must start at the woken state too
    woken["g"] -= 0.01
    table[2 + trim.STATE.index("x"), starts[1]] += 0.01
    with pytest.raises(measure.MeasureError, match="x at"):
        trim.agree(woken, table, "test", starts)


def test_counted_refuses_a_bad_state():
    results = {(0, 10.0): (1.0, good_state())}
    assert trim.counted(results, 1.2, "test") == {(0, 10.0): 1.0}
    state = good_state()
    state["rdy"] = 0.0
    results[(1, 10.0)] = (1.585, state)
    with pytest.raises(measure.MeasureError, match="code 1"):
        trim.counted(results, 1.2, "test")


def test_trim_search_matches_full_table(monkeypatch):
    for common, code_pct in ((4.0, (0, 0, 0, 0)), (-7.0, (0, 0, 0, 1.6)), (11.0, (0, 0, 0, -2.0)),
                             (-12.0, (0, 0, 0, 0)), (0.0, (0, 0, 0, 0)), (1.0, (0, 0, 0, 5.0))):
        table = fake_amplifier(common, code_pct)

        class FakeWake:
            def __init__(self, bench, label, supply, temp, code_trim, visits):
                self.state = code_trim
                self.left = visits

            def visit(self, code_trim):
                assert self.left > 0
                self.left -= 1
                return code_trim

            def close(self):
                pass

        def fake_gains(bench, label, supply, temp, code_trim, nodes, inputs_ua, paths=None):
            assert nodes == code_trim
            return {(code, 10.0): table[code_trim][code] for code in range(4)}

        monkeypatch.setattr(trim, "gains_at", fake_gains)
        chosen, predicted, measured = trim.trim_search(
            None, FakeWake(None, "trim", 1.2, 27, trim.NOMINAL_TRIM, trim.MAX_TRIM_POINTS - 1))
        assert chosen == trim.choose_trim(table)
        assert all(code in measured for code in trim.neighbours(chosen))
        assert len(measured) <= trim.MAX_TRIM_POINTS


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
