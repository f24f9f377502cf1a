"""Gain model of Tayvo from the resistive-mirror expressions.

M1 and M2 share their gate, so the incremental gain is the ratio of their transconductances at
their own drain levels, times the conveyor's mirror ratio, less the loading of the gate loop and
of the follower ("CMOS controllable current amplifier optimized for opto-electronic information
and communication technologies", section 2.3, equation 6). For square-law devices it is VC2/VC1.
"""

import math

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
CODES = range(4)
INPUT_REFERENCE = 10e-6

DEVICE_KEYS = ("beta", "vt", "n", "theta")
SCALAR_KEYS = ("temp", "vc1", "ib", "iov", "vos_driver", "vos_shifter", "r_in")
CODED_KEYS = ("vc2", "vos_follower", "rx", "mirror_ratio", "mirror_offset")


class ModelError(ValueError):
    pass


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"parameter {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite: {value!r}")
    return value


def checked(params):
    """A copy of the parameters with every value a finite float, or ModelError naming the fault."""
    if not isinstance(params, dict):
        raise ModelError("parameters must be a mapping")
    out = {}
    for key in SCALAR_KEYS:
        if key not in params:
            raise ModelError(f"missing parameter {key}")
        out[key] = number(params[key], key)
    for key in CODED_KEYS:
        if key not in params:
            raise ModelError(f"missing parameter {key}")
        values = params[key]
        if not isinstance(values, (list, tuple)) or len(values) != len(CODES):
            raise ModelError(f"parameter {key} needs one value for each of the {len(CODES)} codes")
        out[key] = [number(value, f"{key}[{code}]") for code, value in enumerate(values)]
    for name in ("m1", "m2"):
        device = params.get(name)
        if not isinstance(device, dict):
            raise ModelError(f"missing parameter {name}")
        out[name] = {}
        for key in DEVICE_KEYS:
            if key not in device:
                raise ModelError(f"missing parameter {name}.{key}")
            out[name][key] = number(device[key], f"{name}.{key}")
        if out[name]["beta"] <= 0 or out[name]["n"] < 1:
            raise ModelError(f"parameter {name} is not a device: {device}")
    if out["vc1"] <= 0 or min(out["vc2"]) <= 0:
        raise ModelError("the drain levels vc1 and vc2 must be positive")
    if min(out["ib"], out["iov"]) < 0 or min(out["mirror_ratio"]) <= 0 or out["temp"] <= -273.15:
        raise ModelError("ib, iov, mirror_ratio or temp out of range")
    return out


def thermal_voltage(temp):
    """UT = k T / q, temp in degrees C."""
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def charge(vp, v, ut):
    """Inversion charge at a channel end at potential v, in volts: q = 2 UT ln(1 + exp((VP - v)/(2 UT)))."""
    return 2 * ut * np.logaddexp(0.0, (vp - v) / (2 * ut))


def occupancy(vp, v, ut):
    """dq/dVP = 1/(1 + exp(-(VP - v)/(2 UT)))."""
    return 0.5 * (1 + np.tanh((vp - v) / (4 * ut)))


def triode_current(device, vg, vd, ut):
    """ID = (beta n/2)(qs^2 - qd^2)/(1 + theta n (qs + qd)/2), with VP = (VG - VT)/n and the source at 0.

    In strong inversion this is beta((VG - VT) VD - n VD^2/2)/(1 + theta(VG - VT - n VD/2)).
    """
    beta, vt, n, theta = (device[key] for key in DEVICE_KEYS)
    vp = (vg - vt) / n
    qs = charge(vp, 0.0, ut)
    qd = charge(vp, vd, ut)
    return beta * n / 2 * (qs ** 2 - qd ** 2) / (1 + theta * n * (qs + qd) / 2)


def conductances(device, vg, vd, ut):
    """gm = dID/dVG and gds = dID/dVD of triode_current, analytically."""
    beta, vt, n, theta = (device[key] for key in DEVICE_KEYS)
    vp = (vg - vt) / n
    qs, qd = charge(vp, 0.0, ut), charge(vp, vd, ut)
    ps, pd = occupancy(vp, 0.0, ut), occupancy(vp, vd, ut)
    numerator = beta * n / 2 * (qs ** 2 - qd ** 2)
    mobility = 1 + theta * n * (qs + qd) / 2
    # dq/dVG = p/n and dqd/dVD = -pd
    d_numerator_dvg = beta * (qs * ps - qd * pd)
    d_mobility_dvg = theta * (ps + pd) / 2
    gm = (d_numerator_dvg * mobility - numerator * d_mobility_dvg) / mobility ** 2
    d_numerator_dvd = beta * n * qd * pd
    d_mobility_dvd = -theta * n * pd / 2
    gds = (d_numerator_dvd * mobility - numerator * d_mobility_dvd) / mobility ** 2
    return gm, gds


def gate_voltage(device, current, vd, ut):
    """VG at which triode_current equals current at drain level vd (bisection; ID rises with VG)."""
    if current <= 0 or vd <= 0:
        raise ModelError(f"no gate level for {current:g} A at {vd:g} V")
    low, high = device["vt"] - 1.0, device["vt"] + 1.0
    while triode_current(device, high, vd, ut) < current:
        high = device["vt"] + 2 * (high - device["vt"])
        if high - device["vt"] > 1e4:
            raise ModelError(f"{current:g} A at {vd:g} V is beyond the fitted device")
    for _ in range(200):
        middle = (low + high) / 2
        if triode_current(device, middle, vd, ut) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def m1_drain(p, iin):
    """V(IN) = VC1 + Vos,driver + Vos,shifter + R_IN Iin."""
    return p["vc1"] + p["vos_driver"] + p["vos_shifter"] + p["r_in"] * iin


def m1_current(p, iin):
    """I1 = IB + IOV + Iin: the bias flows through M3 into IN, and the overdrive current straight
    into IN, and both on through M1 beside the input."""
    return p["ib"] + p["iov"] + iin


def m2_current(p, code, vg, ut):
    """I2 = ID(VG, V(X)) with V(X) = VC2 + Vos,follower - RX I2, by fixed-point iteration."""
    current = 0.0
    for _ in range(50):
        previous = current
        current = float(triode_current(p["m2"], vg, m2_drain(p, code, current), ut))
        if abs(current - previous) <= 1e-15 + 1e-12 * abs(current):
            return current
    raise ModelError(f"code {code}: the M2 current does not settle; RX {p['rx'][code]:g} ohm is too large")


def m2_drain(p, code, i2):
    """V(X) = VC2 + Vos,follower - RX I2."""
    return p["vc2"][code] + p["vos_follower"][code] - p["rx"][code] * i2


def operating_point(p, code, iin):
    """Gate level, drain levels and currents of M1 and M2 at input current iin."""
    ut = thermal_voltage(p["temp"])
    v1 = m1_drain(p, iin)
    i1 = m1_current(p, iin)
    vg = gate_voltage(p["m1"], i1, v1, ut)
    i2 = m2_current(p, code, vg, ut)
    return {"ut": ut, "vg": vg, "v1": v1, "i1": i1, "v2": m2_drain(p, code, i2), "i2": i2}


def incremental_gain(params, code, iin=INPUT_REFERENCE):
    """dIOUT/dIin = k (gm2/gm1)(1 - gds1 R_IN)/(1 + gds2 RX).

    IN rises by R_IN per ampere of input, which M1 carries through gds1 with no change of gate
    level, and X falls by RX per ampere of I2, which takes gds2 RX of the M2 current back.
    """
    p = checked(params)
    point = operating_point(p, code, iin)
    gm1, gds1 = conductances(p["m1"], point["vg"], point["v1"], point["ut"])
    gm2, gds2 = conductances(p["m2"], point["vg"], point["v2"], point["ut"])
    return float(p["mirror_ratio"][code] * gm2 / gm1 * (1 - gds1 * p["r_in"]) / (1 + gds2 * p["rx"][code]))


def output_current(params, code, iin):
    """IOUT = k I2 + I0, the mirror's ratio and its offset current at zero input."""
    p = checked(params)
    point = operating_point(p, code, iin)
    return p["mirror_ratio"][code] * point["i2"] + p["mirror_offset"][code]


def pedestal(params, code):
    """IOUT at zero input: k I2(I1 = IB + IOV) + I0, the second term of I2 = (VC2/VC1) I1 - beta VC2 (VC2 - VC1)/2 and its kin."""
    return output_current(params, code, 0.0)


def ideal_gain(params, code):
    """VC2/VC1, the square-law gain."""
    p = checked(params)
    return p["vc2"][code] / p["vc1"]


def delta_db(model_gain, transistor_gain):
    """20 log10(G_model/G_transistors)."""
    if model_gain <= 0 or transistor_gain <= 0:
        raise ModelError(f"gains must be positive: {model_gain!r}, {transistor_gain!r}")
    return 20 * math.log10(model_gain / transistor_gain)


def fit_triode(vg, vd, current, gm, temp, iterations=200):
    """beta, VT, n and theta of triode_current, fitted to currents and transconductances.

    The residuals are relative, current and transconductance with equal weight, so the fit holds
    the ratio of transconductances at two drain levels that the gain depends on. Levenberg-Marquardt
    over log(beta), VT, log(n - 1) and theta.
    """
    vg, vd, current, gm = (np.asarray(array, dtype=float) for array in (vg, vd, current, gm))
    if not (vg.shape == vd.shape == current.shape == gm.shape) or vg.size < 8:
        raise ModelError("triode fit needs at least 8 points of vg, vd, current and gm")
    if not np.all(np.isfinite(np.concatenate([vg, vd, current, gm]))) or np.min(current) <= 0 \
            or np.min(gm) <= 0:
        raise ModelError("triode fit data must be finite with positive current and gm")
    ut = thermal_voltage(temp)

    def unpack(q):
        return {"beta": math.exp(q[0]), "vt": q[1], "n": 1 + math.exp(q[2]), "theta": q[3]}

    def residuals(q):
        device = unpack(q)
        model_gm, _ = conductances(device, vg, vd, ut)
        return np.concatenate([triode_current(device, vg, vd, ut) / current - 1, model_gm / gm - 1])

    # start from the square law through the two ends of the gate window at the lowest drain level
    q = np.array([math.log(max(np.max(gm / vd), 1e-9)), float(np.min(vg)) - 0.3, math.log(0.3), 0.1])
    damping = 1e-2
    error = residuals(q)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = np.empty((error.size, q.size))
        for k in range(q.size):
            step = np.zeros(q.size)
            step[k] = 1e-7
            jacobian[:, k] = (residuals(q + step) - error) / 1e-7
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        move = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal)), -gradient, rcond=None)[0]
        trial = residuals(q + move)
        trial_cost = float(trial @ trial)
        if np.isfinite(trial_cost) and trial_cost < cost:
            converged = cost - trial_cost < 1e-14 * max(cost, 1e-30)
            q, error, cost = q + move, trial, trial_cost
            damping = max(damping / 3, 1e-12)
            if converged:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break
    device = unpack(q)
    rms = math.sqrt(cost / error.size)
    return device, rms


def fit_line(x, y):
    """Slope and intercept of a least-squares line."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape or np.ptp(x) <= 0:
        raise ModelError("a line needs two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def worst_delta_db(model_gains, transistor_gains):
    """Largest |20 log10(G_model/G_transistors)| over the codes."""
    model_gains, transistor_gains = list(model_gains), list(transistor_gains)
    if not model_gains or len(model_gains) != len(transistor_gains):
        raise ModelError("worst delta needs one transistor gain for each model gain")
    return max(abs(delta_db(a, b)) for a, b in zip(model_gains, transistor_gains))


NOISE_AT_IN = ("vc1_tap", "vc1_driver", "m3_m4")
NOISE_AT_X = ("follower",)
NOISE_CURRENT = ("ib_source",)


def input_noise(contributions, i1, v_in, v_x):
    """Input-referred current noise density in A/rtHz from the noise of each block.

    in^2 = (I1/V(IN))^2 sum(vIN^2) + (I1/V(X))^2 sum(vX^2) + iIB^2

    contributions maps each name of NOISE_AT_IN to its noise voltage at IN, each of NOISE_AT_X
    to its noise voltage at X (both V/rtHz) and each of NOISE_CURRENT to its current noise at the
    input (A/rtHz). Deep in triode gds1 = I1/V(IN), so a voltage at IN changes the M1 current by
    I1/V(IN) per volt at a fixed gate level, and the gate loop makes that up as an input current
    would. A voltage at X moves I2 by I2/V(X) per volt, which is I1/V(X) per volt at the input
    once divided by the gain I2/I1. IB flows through M3 into M1 beside the input, so its noise
    adds as it is. The sources are taken as uncorrelated.
    """
    if not isinstance(contributions, dict):
        raise ModelError("noise contributions must be a mapping")
    i1, v_in, v_x = (number(value, name) for value, name in ((i1, "i1"), (v_in, "v_in"), (v_x, "v_x")))
    if i1 <= 0 or v_in <= 0 or v_x <= 0:
        raise ModelError(f"I1, V(IN) and V(X) must be positive: {i1:g} A, {v_in:g} V, {v_x:g} V")
    densities = {}
    for name in NOISE_AT_IN + NOISE_AT_X + NOISE_CURRENT:
        if name not in contributions:
            raise ModelError(f"missing noise contribution {name}")
        densities[name] = number(contributions[name], name)
        if densities[name] < 0:
            raise ModelError(f"noise contribution {name} is negative: {densities[name]:g}")
    at_in = sum(densities[name] ** 2 for name in NOISE_AT_IN)
    at_x = sum(densities[name] ** 2 for name in NOISE_AT_X)
    current = sum(densities[name] ** 2 for name in NOISE_CURRENT)
    return math.sqrt((i1 / v_in) ** 2 * at_in + (i1 / v_x) ** 2 * at_x + current)
