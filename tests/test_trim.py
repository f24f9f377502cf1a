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


def write_sweep(path, gains, selects, low_ua=9.9, count=2, state=None):
    """A nested sweep file as wrdata writes it: the input inside, the select outside."""
    state = state or good_state()
    lines = []
    for value, gain in zip(selects, gains):
        for k in range(count):
            current = (low_ua + 0.2 * k) * 1e-6
            row = [current, gain * current + 1e-6 * value, state["in"], state["vc1"], state["g"],
                   state["rdy"], state["pdi"]]
            lines.append(" ".join(f"{x:.12e}" for x in row))
    path.write_text("\n".join(lines) + "\n")


def test_sweep_gains_known_answer(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, (1.0, 1.585, 2.512, 3.981), (64, 65, 66, 67))
    results = trim.sweep_gains(str(path), 2, [64, 65, 66, 67], (10.0,), 9.9)
    assert results[(64, 10.0)][0] == pytest.approx(1.0, rel=1e-6)
    assert results[(67, 10.0)][0] == pytest.approx(3.981, rel=1e-6)
    assert results[(65, 10.0)][1]["g"] == pytest.approx(0.6)
    # the select order of an odd trim runs down
    write_sweep(path, (3.981, 2.512), (60, 61))
    results = trim.sweep_gains(str(path), 2, [60, 61], (10.0,), 9.9)
    assert results[(60, 10.0)][0] == pytest.approx(3.981, rel=1e-6)


def test_sweep_gains_wrong_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, (1.0, 1.585), (64, 65))
    with pytest.raises(measure.MeasureError):
        trim.sweep_gains(str(path), 2, [64, 65, 66], (10.0,), 9.9)
    write_sweep(path, (1.0, 1.585), (64, 65), low_ua=8.0)
    with pytest.raises(measure.MeasureError):
        trim.sweep_gains(str(path), 2, [64, 65], (10.0,), 9.9)
    path.write_text("1 2 3\n")
    with pytest.raises(measure.MeasureError):
        trim.sweep_gains(str(path), 2, [64], (10.0,), 9.9)


def test_counted_refuses_a_bad_state():
    results = {(64, 10.0): (1.0, good_state())}
    assert trim.counted(results, 1.2, "test") == {(64, 10.0): 1.0}
    state = good_state()
    state["rdy"] = 0.0
    results[(62, 10.0)] = (1.585, state)
    with pytest.raises(measure.MeasureError, match="trim 15, code 1"):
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

        def fake_gains(bench, label, supply, temp, code_trim, nodes, inputs_ua):
            assert nodes == code_trim
            return {(code, 10.0): table[code_trim][code] for code in range(4)}

        monkeypatch.setattr(trim, "Wake", FakeWake)
        monkeypatch.setattr(trim, "gains_at", fake_gains)
        chosen, predicted, measured = trim.trim_search(None)
        assert chosen == trim.choose_trim(table)
        assert all(code in measured for code in trim.neighbours(chosen))
        assert len(measured) <= trim.MAX_TRIM_POINTS
