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


def test_pin_sources():
    assert trim.pin_sources(2, 21) == ["alter vcode dc=2", "alter vtrim dc=21"]
    with pytest.raises(ValueError):
        trim.pin_sources(4, 16)
    with pytest.raises(ValueError):
        trim.pin_sources(0, 32)


def test_chord_gain(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("9.9e-6 20e-6 12e-6\n10.1e-6 20.8e-6 12e-6\n")
    gain, ib = trim.chord_gain(str(path))
    assert gain == pytest.approx(4.0)
    assert ib == pytest.approx(12e-6)
    path.write_text("9.9e-6 20e-6\n10.1e-6 20.8e-6\n")
    with pytest.raises(measure.MeasureError):
        trim.chord_gain(str(path))
    path.write_text("10.1e-6 20e-6 1\n9.9e-6 20.8e-6 1\n")
    with pytest.raises(measure.MeasureError):
        trim.chord_gain(str(path))


def test_search_trim_matches_full_table():
    for common, code_pct in ((4.0, (0, 0, 0, 0)), (-7.0, (0, 0, 0, 1.6)), (11.0, (0, 0, 0, -2.0)),
                             (-12.0, (0, 0, 0, 0)), (0.0, (0, 0, 0, 0))):
        table = fake_amplifier(common, code_pct)
        calls = []

        def gains_of(code_trim):
            calls.append(code_trim)
            return {0: table[code_trim][0], 3: table[code_trim][3]}

        chosen, _ = trim.search_trim(gains_of)
        assert chosen == trim.choose_trim(table)
        assert len(calls) <= 16
