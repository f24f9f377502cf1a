import math

import numpy as np
import pytest

from tayvo import measure


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return str(path)


def step_record(gains, order=(0, 1, 2, 3), vdd=1.2, tau=50e-9):
    t = np.arange(0, 16e-6, 5e-9)
    iin = np.where((t // 2e-6) % 2 == 0, 9e-6, 11e-6)
    code = np.array([order[int(k)] for k in np.minimum(t // 4e-6, 3)])
    target = np.array([gains[c] for c in code]) * iin + 20e-6
    iout = np.empty_like(t)
    iout[0] = target[0]
    for k in range(1, len(t)):
        iout[k] = target[k] + (iout[k - 1] - target[k]) * math.exp(-(t[k] - t[k - 1]) / tau)
    g1 = vdd * (code >> 1)
    g0 = vdd * (code & 1)
    return t, iout, iin, g1, g0


def test_transient_gains_known_answer():
    gains = {0: 1.01, 1: 1.55, 2: 2.6, 3: 3.9}
    found = measure.transient_gains(*step_record(gains), 1.2)
    for code in range(4):
        assert found[code] == pytest.approx(gains[code], rel=1e-4)


def test_transient_gains_codes_in_reverse_order():
    gains = {0: 1.0, 1: 1.6, 2: 2.5, 3: 4.1}
    found = measure.transient_gains(*step_record(gains, order=(3, 2, 1, 0)), 1.2)
    assert found[3] == pytest.approx(4.1, rel=1e-4)
    assert found[0] == pytest.approx(1.0, rel=1e-4)


def test_transient_gains_missing_code_fails():
    t, iout, iin, g1, g0 = step_record({0: 1, 1: 1.6, 2: 2.5, 3: 4}, order=(0, 1, 2, 2))
    with pytest.raises(measure.MeasureError):
        measure.transient_gains(t, iout, iin, g1, g0, 1.2)


def test_gain_errors_sign():
    errors = measure.gain_errors_pct({0: 0.98, 3: 10 ** 0.6 * 1.03})
    assert errors[0] == pytest.approx(-2.0)
    assert errors[3] == pytest.approx(3.0)


def test_worst_abs_both_orders():
    assert measure.worst_abs([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst_abs([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst_abs([-1.0, 3.0]) == 3.0
    assert measure.worst_abs([3.0, -1.0]) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([])


def test_thd_known_answer():
    t = np.linspace(0, 20e-6, 4001)
    w = 2 * math.pi * 100e3
    y = 2e-6 * np.sin(w * t) + 20e-9 * np.sin(2 * w * t) + 10e-6
    assert measure.thd_dbc(t, y, 100e3, periods=2) == pytest.approx(-40.0, abs=0.1)
    y = 2e-6 * np.sin(w * t) + 40e-9 * np.cos(3 * w * t)
    assert measure.thd_dbc(t, y, 100e3, periods=2) == pytest.approx(-33.98, abs=0.1)


def test_thd_short_record_fails():
    t = np.linspace(0, 5e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(t, np.sin(t), 100e3)


def test_bandwidth_single_pole():
    f = np.logspace(4, 9, 201)
    h = 4.0 / (1 + 1j * f / 12e6)
    assert measure.bandwidth_hz(f, h) == pytest.approx(12e6, rel=0.01)


def test_bandwidth_never_falls_fails():
    f = np.logspace(4, 6, 21)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_hz(f, np.ones_like(f))


def tian_runs(f, gm, ga, ca, gb, cb):
    """Solve the broken loop by nodal analysis: node a driven by -gm*v(b), series source a->b."""
    v1, i1, v2, i2 = [], [], [], []
    for frequency in f:
        s = 2j * math.pi * frequency
        ya, yb = ga + s * ca, gb + s * cb
        # unknowns v_a, v_b, i (through the series source from a to b)
        for vt, it, v_out, i_out in ((1, 0, v1, i1), (0, 1, v2, i2)):
            matrix = np.array([[ya, gm, 1], [0, yb, -1], [-1, 1, 0]], dtype=complex)
            rhs = np.array([0, it, vt], dtype=complex)
            va, vb, i = np.linalg.solve(matrix, rhs)
            v_out.append(vb)
            i_out.append(i)
    return [np.array(x) for x in (v1, i1, v2, i2)]


def test_tian_matches_return_ratio():
    f = np.logspace(3, 10, 141)
    gm, ga, ca, gb, cb = 1e-3, 1e-6, 1e-12, 2e-6, 3e-12
    loop = measure.tian_loop_gain(*tian_runs(f, gm, ga, ca, gb, cb))
    expected = gm / (ga + gb + 2j * math.pi * f * (ca + cb))
    assert np.allclose(loop, expected, rtol=1e-9)


def test_phase_margin_two_poles():
    f = np.logspace(3, 10, 1401)
    s = 2j * math.pi * f
    p1, p2, gain = 2 * math.pi * 1e5, 2 * math.pi * 50e6, 1000.0
    loop = gain / ((1 + s / p1) * (1 + s / p2))
    w = np.logspace(6, 10, 200001) * 2 * math.pi
    magnitude = gain / np.abs((1 + 1j * w / p1) * (1 + 1j * w / p2))
    wu = w[np.argmin(abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(wu / p1) + math.atan(wu / p2))
    margin, unity = measure.phase_margin(f, loop)
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(wu / (2 * math.pi), rel=0.01)


def test_phase_margin_positive_feedback_fails():
    f = np.logspace(3, 9, 61)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, -100 / (1 + 1j * f / 1e6))


def test_settle_time_exponential():
    t = np.linspace(0, 10e-6, 100001)
    y = np.where(t < 1e-6, 0.0, 1 - np.exp(-(t - 1e-6) / 0.2e-6))
    assert measure.settle_time(t, y, 1e-6, 1.0, 0.01) == pytest.approx(0.2e-6 * math.log(100), rel=1e-3)


def test_settle_time_never_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, 0.5 * np.ones_like(t), 0.0, 1.0, 0.01)


def test_edges():
    t = np.linspace(0, 10, 1001)
    v = np.where((t > 2) & (t < 6), 1.2, 0.0)
    assert measure.rising_edge(t, v, 0.6) == pytest.approx(2.0, abs=0.02)
    assert measure.falling_edge(t, v, 0.6, after=3) == pytest.approx(6.0, abs=0.02)


def test_read_table(tmp_path):
    path = write(tmp_path / "a.txt", [[0, 1, 2], [1, 3, 4]])
    t, a, b = measure.read_table(path, 3)
    assert list(b) == [2, 4]
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 4)
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "missing.txt"), 3)
    garbled = tmp_path / "g.txt"
    garbled.write_text("0 1 2\n1 nan x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(garbled), 3)


def test_read_single(tmp_path):
    path = write(tmp_path / "op.txt", [[0, 0.5, 1e-5]])
    assert measure.read_single(path) == [0.5, 1e-5]
    path = write(tmp_path / "two.txt", [[0, 1], [1, 2]])
    with pytest.raises(measure.MeasureError):
        measure.read_single(path)


def test_read_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("Circuit: tayvo\ncode = 17\nerror_code3_pct = -1.25e-1\ntrim tt: code=17, cpu_s=20\n")
    assert measure.read_figures(str(log)) == {"code": 17.0, "error_code3_pct": -0.125}


def test_read_figures_bad(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such log"):
        measure.read_figures(str(tmp_path / "missing.log"))
    log = tmp_path / "command.log"
    log.write_text("code = seventeen\n")
    with pytest.raises(measure.MeasureError, match="code is not a number"):
        measure.read_figures(str(log))
    log.write_text("error_code0_pct = nan\n")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.read_figures(str(log))
