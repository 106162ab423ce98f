"""One transient bench run: deck -> ngspice -> waveforms -> criterion, with the Verilog model
run in Icarus on the very clock edges seen at the cell's CLK pin."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import icarus, spice
from . import criterion, deck, stimulus


@dataclass
class Run:
    t: np.ndarray
    clk: np.ndarray
    q: np.ndarray
    idd: np.ndarray          # current out of the cell's supply (positive = drawn), A
    verdict: criterion.Verdict
    windows: np.ndarray
    work: Path
    seconds: float


def _vec(data, name):
    for k in (name, name.replace("i(", "").replace(")", "#branch")):
        if k in data:
            return data[k]
    raise spice.SpiceError(f"vector {name} not in ngspice output (have {sorted(data)})")


def clock_level(clock, vdd):
    return clock.bias if isinstance(clock, (stimulus.Sine, stimulus.DCHold)) else vdd / 2


def deck_for(stages, corner, clock, work, title, tstep, tmax):
    return deck.tran(stages, corner, clock, work, title, tstep, tmax)


def finish(res: spice.Result, stages, corner, clock, t_eval, tb=None) -> Run:
    """Evaluate an ngspice result (the pass criterion and the Icarus comparison)."""
    d = res.data
    t, clk, q = d["time"], _vec(d, "v(clk)"), _vec(d, "v(qout)")
    idd = -_vec(d, "i(vddd)")
    lvl = clock_level(clock, corner.vdd)
    win = criterion.clock_windows(t, clk, lvl, t_eval)
    if len(win) < 2:
        v = criterion.Verdict(False, ["the clock pin never crosses its threshold"], 0)
        return Run(t, clk, q, idd, v, win, res.work, res.seconds)
    edges = sorted([(x, 1) for x in criterion.crossings(t, clk, lvl, +1)] +
                   [(x, 0) for x in criterion.crossings(t, clk, lvl, -1)])
    exe = tb or icarus.compile_tb(stages, res.work / "icarus")
    model = icarus.run(exe, res.work / "icarus", edges, criterion.sample_times(win),
                       reset=stimulus.RESET_RELEASE + stimulus.SOURCE_EDGE / 2)
    v = criterion.evaluate(t, q, corner.vdd, win, model)
    return Run(t, clk, q, idd, v, win, res.work, res.seconds)


def tran(stages, corner, clock, work, title, t_eval, tstep, tmax, tb=None) -> Run:
    res = spice.run(deck_for(stages, corner, clock, work, title, tstep, tmax), work)
    return finish(res, stages, corner, clock, t_eval, tb)


def energy_per_cycle(r: Run, vdd: float, periods: int = None) -> float:
    """Average cell supply power x VDD / f over whole evaluated clock periods, in J."""
    w = r.windows if periods is None else r.windows[-periods - 1:]
    a, b = w[0], w[-1]
    sel = (r.t >= a) & (r.t <= b)
    tt = np.concatenate(([a], r.t[sel], [b]))
    ii = np.concatenate(([np.interp(a, r.t, r.idd)], r.idd[sel], [np.interp(b, r.t, r.idd)]))
    charge = np.trapezoid(ii, tt) if hasattr(np, "trapezoid") else np.trapz(ii, tt)
    return charge * vdd / (len(w) - 1)
