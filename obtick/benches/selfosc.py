"""Self-oscillation: the clock input held at a DC bias near its threshold.

The clock is ramped from 0 V to the bias in 1 ns (so the cell starts from a defined
state) and held for HOLD; the output oscillates if it rises through VDD/2 at least
MIN_RISE times in the second half of the hold (frequency from the rising crossings).  The scan: COARSE steps over
+-COARSE_SPAN around V_M (threshold.py), then FINE steps over +-FINE_SPAN around the
bias with the most output crossings (around V_M when none oscillates).
"""
from dataclasses import dataclass, field

import numpy as np

from .. import spice
from . import criterion, run, stimulus, threshold

HOLD = 200e-9
COARSE_SPAN, COARSE = 20e-3, 2.5e-3
FINE_SPAN, FINE = 2e-3, 0.1e-3
MIN_RISE = 3              # rising output crossings in the second half of the hold
TSTEP, TMAX = 1e-12, 10e-12


@dataclass
class Point:
    bias: float
    crossings: int
    freq: float          # Hz, output oscillation frequency (0 if none)
    swing: tuple         # (min, max) output voltage in the second half


@dataclass
class SelfOsc:
    vm: float
    points: list = field(default_factory=list)

    @property
    def oscillating(self):
        return [p for p in self.points if p.freq > 0]

    def scan_text(self) -> str:
        return (f"V_M {self.vm * 1e3:.2f} mV; bias V_M +-{COARSE_SPAN * 1e3:.0f} mV in {COARSE * 1e3:.1f} mV "
                f"steps, then +-{FINE_SPAN * 1e3:.1f} mV in {FINE * 1e3:.2f} mV steps; {HOLD * 1e9:.0f} ns hold "
                f"per point, {len(self.points)} points")


def _point(res, vdd, bias) -> Point:
    d = res.data
    t, q = d["time"], run._vec(d, "v(qout)")
    t1 = stimulus.DCHold.RAMP + HOLD
    half = t >= t1 - HOLD / 2
    cr = criterion.crossings(t[half], q[half], vdd / 2)
    up = criterion.crossings(t[half], q[half], vdd / 2, +1)
    sw = (float(q[half].min()), float(q[half].max()))
    if len(up) >= MIN_RISE:
        return Point(bias, len(cr), (len(up) - 1) / (up[-1] - up[0]), sw)
    return Point(bias, len(cr), 0.0, sw)


def _scan(stages, corner, biases, work, jobs, progress, label):
    jl = []
    for b in biases:
        w = work / f"b{b * 1e3:.3f}mV"
        clock = stimulus.DCHold(b, stimulus.DCHold.RAMP + HOLD)
        jl.append((run.deck_for(stages, corner, clock, w, f"selfosc bias {b:.5f} V", TSTEP, TMAX), w))
    res = spice.run_many(jl, jobs, lambda n, tot, w: progress(f"  {label}: {n}/{tot} ({tot - n} left)")
                         if n % 5 == 0 or n == tot else None)
    return [_point(r, corner.vdd, b) for r, b in zip(res, biases)]


def selfosc(stages, corner, work, jobs=None, progress=print) -> SelfOsc:
    progress(f"{corner.name}: DC threshold of {stages[0].cell}")
    vm = threshold.threshold(stages, corner, work / "threshold")
    out = SelfOsc(vm)
    coarse = list(vm + np.arange(-COARSE_SPAN, COARSE_SPAN + COARSE / 2, COARSE))
    progress(f"{corner.name}: coarse scan, {len(coarse)} biases")
    out.points += _scan(stages, corner, coarse, work, jobs, progress, "coarse")
    best = max(out.points, key=lambda p: p.crossings)
    centre = best.bias if best.crossings else vm
    fine = [b for b in centre + np.arange(-FINE_SPAN, FINE_SPAN + FINE / 2, FINE)
            if all(abs(b - p.bias) > 1e-6 for p in out.points)]
    progress(f"{corner.name}: fine scan around {centre * 1e3:.2f} mV, {len(fine)} biases")
    out.points += _scan(stages, corner, fine, work, jobs, progress, "fine")
    out.points.sort(key=lambda p: p.bias)
    return out
