"""Input sensitivity: the smallest sine amplitude at which the chain divides correctly.

The sine (bias = V_M of the first cell's clock input, threshold.py; -90 deg phase so it
starts at its minimum) drives the clock pin directly, with no buffer.  Per frequency the
amplitude is bisected between 0 and VDD/2 to max(AMP_ABS, AMP_REL x amplitude); the result is re-checked
at CHECK x the minimum (capped at VDD/2), which must all pass.  Frequencies run in
parallel (one bisection each).
"""
import concurrent.futures as cf
import math
from dataclasses import dataclass, field

import numpy as np

from .. import spice
from . import run, stimulus, threshold

PERIODS = 24
SETTLE = 6
AMP_ABS = 0.2e-3         # V, bisection stops when hi - lo <= max(AMP_ABS, AMP_REL * hi)
AMP_REL = 0.02
CHECK = (1.25, 2.0)
PTS_PER_PERIOD = 200


def parse_freqs(text: str, points: int):
    """'0.1e9:8e9' -> `points` log-spaced frequencies; '1e9,2e9' -> that list."""
    try:
        if ":" in text:
            a, b = (float(x) for x in text.split(":"))
            if not 0 < a < b:
                raise ValueError
            return list(np.geomspace(a, b, points))
        return [float(x) for x in text.split(",")]
    except ValueError:
        raise ValueError(f"bad --freqs '{text}' (use FMIN:FMAX with 0 < FMIN < FMAX, or F1,F2,...)") from None


@dataclass
class Row:
    freq: float
    amp: float               # V peak, minimum passing; nan if even VDD/2 fails
    checks: list = field(default_factory=list)   # [(amp, ok)]
    runs: int = 0

    @property
    def ok(self):
        return not math.isnan(self.amp) and all(ok for _, ok in self.checks)


def _passes(stages, corner, f, vm, amp, work, tb):
    w = work / f"f{f / 1e6:.1f}M_a{amp * 1e3:.2f}mV"
    clock = stimulus.Sine(f, vm, amp, PERIODS)
    T = 1 / f
    r = run.tran(stages, corner, clock, w, f"sens {f / 1e9:.3f} GHz {amp * 1e3:.1f} mV",
                 max(stimulus.FIRST_EDGE, SETTLE * T), T / PTS_PER_PERIOD, T / 50, tb)
    return r.verdict.ok


def _one(stages, corner, f, vm, work, tb):
    hi = corner.vdd / 2
    n = 1
    if not _passes(stages, corner, f, vm, hi, work, tb):
        return Row(f, float("nan"), [(hi, False)], n)
    lo = 0.0
    while hi - lo > max(AMP_ABS, AMP_REL * hi):
        mid = (lo + hi) / 2
        n += 1
        if _passes(stages, corner, f, vm, mid, work, tb):
            hi = mid
        else:
            lo = mid
    checks = []
    for c in CHECK:
        a = min(hi * c, corner.vdd / 2)
        n += 1
        checks.append((a, _passes(stages, corner, f, vm, a, work, tb)))
    return Row(f, hi, checks, n)


def bias(stages, corner, work) -> float:
    """The sine's bias: V_M of the clock input's static inverter (threshold.py), or VDD/2 for a
    cell whose clock drives no static inverter (a TSPC stage)."""
    try:
        return threshold.threshold(stages, corner, work / "threshold")
    except threshold.ThresholdError:
        return corner.vdd / 2


def sens(stages, corner, freqs, work, tb, jobs=None, progress=print):
    jobs = jobs or spice.default_jobs()
    progress(f"{corner.name}: DC threshold of {stages[0].cell}")
    vm = bias(stages, corner, work)
    rows = []
    with cf.ThreadPoolExecutor(jobs) as ex:
        futs = {ex.submit(_one, stages, corner, f, vm, work, tb): f for f in freqs}
        for k, fu in enumerate(cf.as_completed(futs), 1):
            rows.append(fu.result())
            r = rows[-1]
            progress(f"  {corner.name}: {r.freq / 1e9:.3f} GHz -> "
                     f"{'none up to VDD/2' if math.isnan(r.amp) else '%.1f mV' % (r.amp * 1e3)} "
                     f"({len(freqs) - k} frequencies left)")
    rows.sort(key=lambda r: r.freq)
    return vm, rows
