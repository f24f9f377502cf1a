"""Figures of each testbench, from the files its deck wrote in the run folder."""

import os

import numpy as np

from tayvo import measure


def path(folder, name):
    return os.path.join(folder, name)


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def bias_ua(folder, name):
    """IB read as the current of the ibias output cascode at the operating point the deck wrote."""
    columns = measure.read_single(path(folder, name))
    return 1e6 * abs(columns[-1])


def function(folder):
    t, iout, iin, g1, g0 = measure.read_table(path(folder, "function.txt"), 5)
    gains = measure.transient_gains(t, iout, iin, g1, g0, supply_voltage())
    errors = measure.gain_errors_pct(gains)
    for code in range(4):
        yield f"gain_code{code}", gains[code]
        yield f"error_code{code}_pct", errors[code]
    yield "gain_error_pct", abs(measure.worst_abs(errors.values()))


def ac(folder):
    f, real, imag = measure.read_table(path(folder, "ac.txt"), 3)
    response = real + 1j * imag
    yield "gain_db", 20 * np.log10(abs(response[0]))
    yield "bandwidth_mhz", measure.bandwidth_hz(f, response) / 1e6
    yield "ib_ua", bias_ua(folder, "ac_op.txt")


def thd(folder):
    t, iout = measure.read_table(path(folder, "thd.txt"), 2)
    keep = t >= t[-1] - 21e-6
    yield "thd_dbc", measure.thd_dbc(t[keep], iout[keep], 100e3, periods=2)


def average_tail(t, y, span):
    keep = t >= t[-1] - span
    if keep.sum() < 3:
        raise measure.MeasureError("record too short to average")
    return float(np.trapezoid(y[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def supply(folder):
    t, idd, iref, ib = measure.read_table(path(folder, "supply.txt"), 4)
    ib = np.abs(ib)
    # ngspice counts a source's current into its positive node, so a load is negative
    yield "idd_ua", -1e6 * average_tail(t, idd + iref, 1e-6)
    yield "ib_ua", 1e6 * average_tail(t, ib, 1e-6)


def powerdown(folder):
    t, idd, iref = measure.read_table(path(folder, "powerdown.txt"), 3)
    yield "idd_ua", -1e6 * average_tail(t, idd + iref, 1e-6)


def wakeup(folder):
    t, iout, vin, vpd = measure.read_table(path(folder, "wakeup.txt"), 4)
    vdd = supply_voltage()
    sleep = measure.rising_edge(t, vpd, vdd / 2, after=2e-6)
    release = measure.falling_edge(t, vpd, vdd / 2, after=sleep)
    keep = (t >= sleep - 0.5e-6) & (t <= sleep)
    before = float(np.trapezoid(iout[keep], t[keep]) / (t[keep][-1] - t[keep][0]))
    yield "iout_before_ua", 1e6 * before
    yield "settle_us", 1e6 * measure.settle_time(t, iout, release, before, 0.01)
    yield "vin_peak_v", float(vin.max())


def startup(folder):
    t, vin, vpd, vdd, ib = measure.read_table(path(folder, "startup.txt"), 5)
    ib = np.abs(ib)
    level = supply_voltage()
    sleep = measure.rising_edge(t, vpd, level / 2)
    release = measure.falling_edge(t, vpd, level / 2, after=sleep)
    window = 0.5e-6
    after_ramp = ib[(t >= sleep - window) & (t <= sleep)].mean()
    after_release = ib[t >= t[-1] - window].mean()
    if t[-1] - release < 3e-6:
        raise measure.MeasureError("record ends too soon after the release")
    yield "ib_ramp_ua", 1e6 * after_ramp
    yield "ib_release_ua", 1e6 * after_release
    yield "ib_ua", 1e6 * min(after_ramp, after_release)
    yield "vin_peak_v", float(vin.max())


def loop_cases(folder, bench):
    """Return ratio of each case a loop deck ran, keyed by (input, code)."""
    cases = {}
    prefix = bench + "_"
    for name in sorted(os.listdir(folder)):
        if not (name.startswith(prefix) and name.endswith("_v.txt")):
            continue
        input_level, code = name[len(prefix):-len("_v.txt")].rsplit("_", 1)
        f, v1r, v1i, i1r, i1i = measure.read_table(path(folder, name), 5)
        f2, v2r, v2i, i2r, i2i = measure.read_table(path(folder, name[:-6] + "_i.txt"), 5)
        if len(f2) != len(f) or not np.allclose(f, f2):
            raise measure.MeasureError(f"{name}: the two runs differ in frequency")
        # current towards the loop input is minus the current ngspice reports through vt
        loop = measure.tian_loop_gain(v1r + 1j * v1i, -(i1r + 1j * i1i),
                                      v2r + 1j * v2i, -(i2r + 1j * i2i))
        cases[(input_level, int(code))] = measure.phase_margin(f, loop)
    if not cases:
        raise measure.MeasureError(f"no {bench} data in {folder}")
    return cases


def loop_figures(folder, bench, dark=None, expected=None):
    cases = loop_cases(folder, bench)
    if expected is not None and len(cases) != expected:
        raise measure.MeasureError(f"{bench}: {len(cases)} cases, expected {expected}")
    lit = {key: value for key, value in cases.items() if key[0] != dark}
    worst = min(lit, key=lambda key: lit[key][0])
    yield "pm_deg", lit[worst][0]
    yield "ugf_mhz", lit[worst][1] / 1e6
    yield "ugf_min_mhz", min(value[1] for value in lit.values()) / 1e6
    if dark is not None:
        darks = [value for key, value in cases.items() if key[0] == dark]
        if not darks:
            raise measure.MeasureError(f"{bench}: no dark case")
        yield "pm_dark_deg", min(value[0] for value in darks)


def loop_gate(folder):
    return loop_figures(folder, "loop_gate", dark="0", expected=6)


def loop_follower(folder):
    return loop_figures(folder, "loop_follower", expected=4)


def loop_vc1(folder):
    return loop_figures(folder, "loop_vc1", expected=2)


def offset(folder):
    """Follower offset at each code. Below 0 C the deck reaches each point through a sweep of
    the temperature, so its rows come in groups, one a code, with the temperature as the first
    column and the corner's row last."""
    scale, x, y, ib, code = measure.read_table(path(folder, "offset.txt"), 5)
    if len(scale) % 4 or not len(scale):
        raise measure.MeasureError(f"offset sweep has {len(scale)} rows, not a group for each of 4 codes")
    group = len(scale) // 4
    if group > 1:
        last = np.arange(group - 1, len(scale), group)
        corner = np.isclose(scale, scale[-1])
        if not corner[last].all() or corner.sum() != 4 or np.ptp(code.reshape(4, group), axis=1).any():
            raise measure.MeasureError("offset sweep does not end each code's group at the corner's temperature")
        x, y, ib, code = x[last], y[last], ib[last], code[last]
    ib = np.abs(ib)
    if list(np.round(code)) != [0, 1, 2, 3] or not np.allclose(code, np.round(code), atol=1e-6):
        raise measure.MeasureError("offset sweep does not cover codes 0 to 3")
    offsets = 1e3 * (x - y)
    for index in range(4):
        yield f"offset_code{index}_mv", offsets[index]
    yield "follower_mv", abs(measure.worst_abs(offsets))
    yield "ib_ua", 1e6 * ib[0]


def noise(folder):
    f, density = measure.read_table(path(folder, "noise.txt"), 2)
    if not f[0] <= 1e6 <= f[-1]:
        raise measure.MeasureError("1 MHz is outside the noise sweep")
    yield "input_pa_rthz", 1e12 * float(np.exp(np.interp(np.log(1e6), np.log(f), np.log(density))))
    yield "ib_ua", bias_ua(folder, "noise_op.txt")


FIGURES = {
    "function": function,
    "ac": ac,
    "thd": thd,
    "supply": supply,
    "powerdown": powerdown,
    "wakeup": wakeup,
    "startup": startup,
    "loop_gate": loop_gate,
    "loop_follower": loop_follower,
    "loop_vc1": loop_vc1,
    "offset": offset,
    "noise": noise,
}
