"""Waveform measurements: threshold crossings, edge delays, 20-80 % transitions, charge."""
import numpy as np


def crossings(t, v, level):
    """Times where v crosses `level`, linearly interpolated, with direction (+1 rising, -1 falling)."""
    d = v - level
    idx = np.nonzero((d[:-1] < 0) != (d[1:] < 0))[0]
    out = []
    for i in idx:
        f = d[i] / (d[i] - d[i + 1])
        out.append((t[i] + f * (t[i + 1] - t[i]), 1 if d[i + 1] > d[i] else -1))
    return out


def edges(t, v, vdd, lo=0.2, hi=0.8):
    """Full output edges: [(t50, direction, transition 20-80 %)] for each mid-rail crossing that swings from
    the lo threshold to the hi one (or back) between the mid-rail crossings before and after it."""
    return _classify(t, v, vdd, lo, hi)[0]


def glitches(t, v, vdd, lo=0.2, hi=0.8):
    """Mid-rail crossings that are no full edge: [(t, direction)] (a pulse that crosses half the supply but
    turns back before the 80 % / 20 % threshold, or an edge that does not complete)."""
    return _classify(t, v, vdd, lo, hi)[1]


def _classify(t, v, vdd, lo, hi):
    mids = crossings(t, v, 0.5 * vdd)
    lows = crossings(t, v, lo * vdd)
    highs = crossings(t, v, hi * vdd)
    full, part = [], []
    for n, (tm, d) in enumerate(mids):
        prev = mids[n - 1][0] if n else -np.inf
        nxt = mids[n + 1][0] if n + 1 < len(mids) else np.inf
        a = [x for x, dd in (lows if d > 0 else highs) if dd == d and prev < x <= tm]
        b = [x for x, dd in (highs if d > 0 else lows) if dd == d and tm <= x < nxt]
        if a and b:
            full.append((tm, d, b[0] - a[-1]))
        else:
            part.append((tm, d))
    return full, part


def integral(t, y, t0, t1):
    """Integral of y over [t0, t1] (trapezoid on the simulator's own time points)."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.interp(tt, t, y)
    return float(np.trapezoid(yy, tt))
