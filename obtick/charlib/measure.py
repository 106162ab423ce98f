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
    """Full output edges: [(t50, direction, transition 20-80 %)] for each completed mid-rail crossing."""
    mids = crossings(t, v, 0.5 * vdd)
    lows = crossings(t, v, lo * vdd)
    highs = crossings(t, v, hi * vdd)
    out = []
    for tm, d in mids:
        a = [x for x, dd in (lows if d > 0 else highs) if dd == d and x <= tm]
        b = [x for x, dd in (highs if d > 0 else lows) if dd == d and x >= tm]
        if a and b:
            out.append((tm, d, b[0] - a[-1]))
    return out


def integral(t, y, t0, t1):
    """Integral of y over [t0, t1] (trapezoid on the simulator's own time points)."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.interp(tt, t, y)
    return float(np.trapezoid(yy, tt))
