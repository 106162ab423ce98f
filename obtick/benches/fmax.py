"""fclk,max: the highest clock frequency at which the divider criterion holds.

The clock is a PWL with 20 ps source ramps driving the cell's CLK through the kit
sg13g2_buf_2 (stimulus.py).  The search starts from the cell's bracket (celldata.py),
re-checks it (lo must pass, hi must fail; widened by 1.5x per side otherwise), then
narrows it with ROUND points per round until (hi - lo) / lo <= TOL (a fixed count: the points
tried, and so the figure, do not depend on how many cores run them).
fclk,max is the last passing frequency; it is then confirmed together with the
points CONFIRM x fclk,max below it, all of which must pass.  Tgate = 1 / (2 fclk,max).
"""
import math
from dataclasses import dataclass, field

from .. import spice
from . import celldata, run, stimulus
from . import criterion
from .criterion import crossings

TOL = 0.005
PERIODS = 24               # simulated clock periods per point
SETTLE = 6                 # periods not evaluated
CONFIRM = (1.0, 0.97, 0.9, 0.75, 0.5)
WIDEN = 1.5
MAX_WIDEN = 4
ROUND = 2                  # points per scan or bisection round (the committed figures were made with 2)


class FmaxError(RuntimeError):
    pass


@dataclass
class Fmax:
    fmax: float
    tgate: float
    bracket: tuple                      # as given
    points: list = field(default_factory=list)     # [(f, ok)] in run order
    confirm: list = field(default_factory=list)    # [(f, ok)]
    clk_rise: float = 0.0               # 10-90 % rise time at the cell's CLK pin at fclk,max, s
    ok: bool = True


def _deck(stages, corner, f, work, loads=1, periods=PERIODS):
    clock = stimulus.pulses(f, periods)
    T = 1 / f
    return run.deck_for(stages, corner, clock, work, f"fmax point {f / 1e9:.4f} GHz", T / 200, T / 50,
                        loads=loads), clock


def _points(stages, corner, freqs, work, tb, jobs, progress, label, loads=1, periods=PERIODS,
            settle=SETTLE, max_align=None, judge=None):
    jl, clocks = [], []
    for f in freqs:
        d, c = _deck(stages, corner, f, work / f"f{f / 1e6:.3f}M", loads, periods)
        jl.append((d, work / f"f{f / 1e6:.3f}M"))
        clocks.append(c)
    res = spice.run_many(jl, jobs)
    out = []
    for f, r, c in zip(freqs, res, clocks):
        t_eval = stimulus.FIRST_EDGE + (settle - 0.25) / f
        if judge:
            d = r.data
            t, q = d["time"], run._vec(d, "v(qout)")
            probs = judge(t, q, f, t_eval, c.stop)
            rr = run.Run(t, run._vec(d, "v(clk)"), q, -run._vec(d, "i(vddd)"),
                         criterion.Verdict(not probs, probs), None, r.work, r.seconds)
        else:
            rr = run.finish(r, stages, corner, c, t_eval, tb,
                            **({} if max_align is None else {"max_align": max_align}))
        out.append((f, rr.verdict.ok, rr))
        progress(f"  {label}: {f / 1e9:.4f} GHz {'divides' if rr.verdict.ok else 'fails'}")
    return out


def rise_time(r, vdd):
    """Mean 10-90 % rise time of the last 5 clock edges at the cell's CLK pin."""
    a = crossings(r.t, r.clk, 0.1 * vdd, +1)
    b = crossings(r.t, r.clk, 0.9 * vdd, +1)
    pairs = [(x, next((y for y in b if y > x), None)) for x in a[-5:]]
    d = [y - x for x, y in pairs if y is not None]
    return sum(d) / len(d) if d else float("nan")


def fmax(stages, corner, work, tb, jobs=None, progress=print, loads=1, periods=PERIODS, settle=SETTLE,
         max_align=None, bracket=None, judge=None, scan=None) -> Fmax:
    """loads: the output drives this many kit LOAD inputs (1 everywhere but the drive check);
    periods / settle / max_align: longer runs and a wider power-up alignment for a chain whose
    output period is many clock periods; bracket: overrides celldata's; judge(t, q, f, t0, t1)
    -> failure strings replaces the model comparison (a ripple chain whose output latency spans
    clock periods: see benches/suite.chain_fmax); scan: a step factor (e.g. 1.1): instead of
    re-checking the bracket, climb from bracket[0] by that factor (ROUND points at a time) to
    the first failing clock, so fclk,max is the highest clock below which every scanned point
    divides (for a circuit with a failing band below a passing one).  `jobs`: ngspice runs at once
    (default: the cores given)."""
    jobs = jobs or spice.default_jobs()
    lo, hi = br = bracket or celldata.bracket(stages[0].cell, corner.name)   # the first cell sees the clock
    pts = []
    if scan:
        f = lo
        while True:
            freqs = [f * scan ** k for k in range(ROUND)]
            progress(f"{corner.name}: scanning up from {f / 1e9:.3f} GHz")
            res = _points(stages, corner, freqs, work, tb, jobs, progress, "scan", loads, periods, settle,
                          max_align, judge)
            pts += [(x, ok) for x, ok, _ in res]
            bad = [x for x, ok, _ in res if not ok]
            if bad:
                hi = min(bad)
                passing = [x for x, ok in pts if ok and x < hi]
                if not passing:
                    raise FmaxError(f"{stages[-1].cell} fails at the lowest scanned clock {hi / 1e9:.3f} GHz")
                lo = max(passing)
                break
            f = freqs[-1] * scan
            if f > br[1]:
                raise FmaxError(f"{stages[-1].cell} still divides at {freqs[-1] / 1e9:.3f} GHz (scan limit)")
    for w in range(MAX_WIDEN + 1):
        if scan:
            break                      # the scan found the bracket
        progress(f"{corner.name}: re-checking bracket {lo / 1e9:.3f}-{hi / 1e9:.3f} GHz")
        (fl, okl, _), (fh, okh, _) = _points(stages, corner, [lo, hi], work, tb, jobs, progress, "bracket",
                                             loads, periods, settle, max_align, judge)
        pts += [(fl, okl), (fh, okh)]
        if okl and not okh:
            break
        lo, hi = (lo if okl else lo / WIDEN), (hi if not okh else hi * WIDEN)
    else:
        raise FmaxError(f"no bracket found for {stages[-1].cell} at {corner.name} "
                        f"(last {lo / 1e9:.3f}-{hi / 1e9:.3f} GHz)")
    best = None
    while (hi - lo) / lo > TOL:
        n = ROUND
        freqs = [lo + (hi - lo) * (k + 1) / (n + 1) for k in range(n)]
        left = max(0, math.ceil(math.log((hi - lo) / lo / TOL, n + 1)) - 1)
        progress(f"{corner.name}: bracket {lo / 1e9:.4f}-{hi / 1e9:.4f} GHz, "
                 f"~{left * n} simulations left after these {n}")
        res = _points(stages, corner, freqs, work, tb, jobs, progress, "bisect",
                      loads, periods, settle, max_align, judge)
        pts += [(f, ok) for f, ok, _ in res]
        passing = [f for f, ok, _ in res if ok]
        failing = [f for f, ok, _ in res if not ok]
        # the bracket keeps the highest passing point below the lowest failing one
        first_fail = min(failing) if failing else hi
        below = [f for f in passing if f < first_fail]
        lo = max(below) if below else lo
        hi = first_fail
    f0 = lo
    progress(f"{corner.name}: confirming {f0 / 1e9:.4f} GHz and points below")
    conf = _points(stages, corner, [f0 * c for c in CONFIRM], work, tb, jobs, progress, "confirm",
                   loads, periods, settle, max_align, judge)
    rt = rise_time(conf[0][2], corner.vdd)
    result = Fmax(f0, 1 / (2 * f0), br, pts, [(f, ok) for f, ok, _ in conf], rt)
    result.ok = all(ok for _, ok, _ in conf)
    return result
