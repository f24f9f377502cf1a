"""Figures of the Tayvo testbenches, computed from the data files the decks write."""

import math
import os
import re

import numpy as np

GAIN_DB = (0.0, 4.0, 8.0, 12.0)


FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file (wr_singlescale) of exactly `columns` numeric columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    return table.T


def read_single(path):
    """Read the one row wrdata writes after an operating point, without its scale column."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 1 or len(rows[0]) < 2:
        raise MeasureError(f"{path}: expected one row of values")
    try:
        values = [float(field) for field in rows[0][1:]]
    except ValueError:
        raise MeasureError(f"{path}: not a number: {' '.join(rows[0])}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: non-finite value")
    return values


def read_figures(path):
    """{name: value} of the name = value lines that a bench or command printed into its log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such log")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise MeasureError(f"{path}: {match.group(1)} is not a number: {line.strip()}")
                if not math.isfinite(value):
                    raise MeasureError(f"{path}: {match.group(1)} is not finite")
                figures[match.group(1)] = value
    return figures


# transient gain per code

def plateaus(t, level, tolerance):
    """Intervals over which `level` stays within `tolerance` of a constant value."""
    spans = []
    start = 0
    for k in range(1, len(t) + 1):
        if k == len(t) or abs(level[k] - level[start]) > tolerance:
            spans.append((start, k - 1))
            start = k
    return spans


def settled_mean(t, y, first, last, share=0.25):
    """Mean of y over the last `share` of an interval, where the response has settled."""
    begin = t[first] + (1 - share) * (t[last] - t[first])
    mask = (t >= begin) & (t <= t[last])
    if mask.sum() < 3:
        raise MeasureError("interval too short to average")
    return float(np.trapezoid(y[mask], t[mask]) / (t[mask][-1] - t[mask][0]))


def code_of(g1, g0, vdd):
    return 2 * int(g1 > vdd / 2) + int(g0 > vdd / 2)


def transient_gains(t, iout, iin, g1, g0, vdd, min_span=0.5e-6):
    """Chord gain dIout/dIin for each gain code, from input steps held at two levels per code."""
    codes = np.array([code_of(a, b, vdd) for a, b in zip(g1, g0)])
    steps = {}
    for first, last in plateaus(t, codes, 0.5):
        code = int(codes[first])
        for start, stop in plateaus(t[first:last + 1], iin[first:last + 1], 1e-9):
            start += first
            stop += first
            if t[stop] - t[start] < min_span:
                continue
            steps.setdefault(code, []).append((iin[start], settled_mean(t, iout, start, stop)))
    gains = {}
    for code, points in steps.items():
        levels = sorted(points)
        if len(levels) < 2 or levels[-1][0] - levels[0][0] < 1e-9:
            raise MeasureError(f"code {code}: no input step")
        gains[code] = (levels[-1][1] - levels[0][1]) / (levels[-1][0] - levels[0][0])
    missing = [code for code in range(4) if code not in gains]
    if missing:
        raise MeasureError(f"codes {missing} have no settled input step")
    return gains


def gain_errors_pct(gains):
    return {code: 100.0 * (gain / 10 ** (GAIN_DB[code] / 20) - 1) for code, gain in gains.items()}


def worst_abs(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=abs)


# spectrum

def thd_dbc(t, y, f0, harmonics=9, periods=None):
    """THD of y over a whole number of periods of f0, in dB below the fundamental."""
    period = 1.0 / f0
    count = int(math.floor((t[-1] - t[0]) / period + 1e-9)) if periods is None else periods
    if count < 1:
        raise MeasureError("less than one period of the fundamental")
    start = t[-1] - count * period
    if start < t[0] - (t[1] - t[0]):
        raise MeasureError("record shorter than the periods asked for")
    points = 64 * (2 * harmonics + 2) * count
    grid = start + np.arange(points) * (count * period / points)
    samples = np.interp(grid, t, y)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / points
    fundamental = spectrum[count]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(sum(spectrum[count * k] ** 2 for k in range(2, harmonics + 1)))
    return 20 * math.log10(max(distortion, 1e-30) / fundamental)


# frequency response

def bandwidth_hz(f, h, reference_hz=None):
    """-3 dB frequency of |h| against its value at reference_hz (default: the lowest frequency)."""
    magnitude = np.abs(h)
    reference = magnitude[0] if reference_hz is None else float(np.interp(reference_hz, f, magnitude))
    if reference <= 0:
        raise MeasureError("zero response at the reference frequency")
    level = reference / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if reference_hz is not None:
        below = below[f[below] > reference_hz]
    if len(below) == 0:
        raise MeasureError("response never falls 3 dB within the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("response is below -3 dB at the first point")
    x0, x1 = math.log10(f[k - 1]), math.log10(f[k])
    y0, y1 = 20 * math.log10(magnitude[k - 1]), 20 * math.log10(magnitude[k])
    target = 20 * math.log10(level)
    return 10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def tian_loop_gain(v1, i1, v2, i2):
    """Return ratio of a loop broken by a series source (run 1) and a shunt current (run 2).

    v is the voltage of the node on the loop-input side of the series source, which also takes
    the injected current; i is the current through the series source towards that node.
    """
    return -(i2 + v1) * v1 / (v1 * v1 + i1 * v2)


def phase_margin(f, loop):
    """Phase margin in degrees and unity-gain frequency of a return ratio (positive at DC)."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("loop is not negative feedback at low frequency")
    crossing = np.nonzero(magnitude < 1)[0]
    if len(crossing) == 0:
        raise MeasureError("loop gain never falls below one within the sweep")
    k = crossing[0]
    x0, x1 = math.log10(f[k - 1]), math.log10(f[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = -y0 / (y1 - y0)
    unity = 10 ** (x0 + share * (x1 - x0))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(angle), unity


# settling

def settle_time(t, y, start, target, tolerance):
    """Time from `start` after which y stays within tolerance*|target| of target to the end."""
    band = abs(target) * tolerance
    outside = np.nonzero((t >= start) & (np.abs(y - target) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("never settles within the record")
    return t[last + 1] - start


def falling_edge(t, v, threshold, after=0.0):
    k = np.nonzero((t[1:] > after) & (v[:-1] >= threshold) & (v[1:] < threshold))[0]
    if len(k) == 0:
        raise MeasureError("no falling edge")
    k = k[0]
    return t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def rising_edge(t, v, threshold, after=0.0):
    return falling_edge(t, -np.asarray(v), -threshold, after)


def emit(name, value):
    print(f"{name} = {value:.6g}")
