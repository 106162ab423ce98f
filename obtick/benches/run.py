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
    model: list = None       # the aligned Verilog-model samples, one per evaluated period
    iin: np.ndarray = None   # current into the clock pin (deck probe), A; None without the probe


def _vec(data, name):
    for k in (name, name.replace("i(", "").replace(")", "#branch")):
        if k in data:
            return data[k]
    raise spice.SpiceError(f"vector {name} not in ngspice output (have {sorted(data)})")


def clock_level(clock, vdd, t=None, clk=None, t_eval=0.0):
    """The level at which the clock pin is read: VDD/2 for pulses, the bias of a sine or DC
    hold, and for an AC-coupled sine the mean of the pin over the evaluated part."""
    if isinstance(clock, stimulus.ACSine):
        sel = t >= t_eval
        return float(np.mean(clk[sel]))
    return clock.bias if isinstance(clock, (stimulus.Sine, stimulus.DCHold)) else vdd / 2


def deck_for(stages, corner, clock, work, title, tstep, tmax, controls=None, cload=0.0,
             options=deck.OPTIONS, loads=1, probe=False):
    return deck.tran(stages, corner, clock, work, title, tstep, tmax, controls, cload, options, loads, probe)


def prepulses(count: int, before: float) -> list:
    """`count` clock pulses for the Verilog model only, after the reset release and before
    `before`: they advance the model's start state by `count` periods (power-up alignment)."""
    if count == 0:
        return []
    a = stimulus.RESET_RELEASE + stimulus.SOURCE_EDGE
    step = (before - a) / (2 * count + 1)
    if step < 2e-12:
        raise ValueError(f"no room for {count} model pre-pulses before {before * 1e9:.3f} ns")
    return [(a + (k + 1) * step, 1 - k % 2) for k in range(2 * count)]


def finish(res: spice.Result, stages, corner, clock, t_eval, tb=None, controls=None,
           both_edges=False, max_align=criterion.MAX_SHIFT) -> Run:
    """Evaluate an ngspice result (the pass criterion and the Icarus comparison).

    controls: the control waveforms of the deck (they go to Icarus as well, and each change
    ends an evaluated period); both_edges:
    periods are the half periods between any two clock crossings (a buffer); max_align:
    power-up alignment (the unknown state a cell without reset powers up in): without
    controls the output may run 0..max_align-1 periods behind the model (criterion.py); with
    controls the model is started 0..max_align-1 periods ahead (pre-pulses before the first
    edge) and must then match exactly.  Either way the criterion.quiet check (no glitch in a
    period where the model holds) is added."""
    d = res.data
    t, clk, q = d["time"], _vec(d, "v(clk)"), _vec(d, "v(qout)")
    idd = -_vec(d, "i(vddd)")
    lvl = clock_level(clock, corner.vdd, t, clk, t_eval)
    rise = criterion.crossings(t, clk, lvl, +1)
    fall = criterion.crossings(t, clk, lvl, -1)
    win = np.sort(np.concatenate((rise, fall))) if both_edges else rise
    ctl = {n: w.levels() for n, w in (controls or {}).items()}
    if ctl:
        # an asynchronous control (a reset) changes the output inside a clock period: each
        # control change also ends a period, so the model is sampled just before it
        cut = [x for lv in ctl.values() for x, _ in lv[1:] if win[0] < x < win[-1]] if len(win) else []
        win = np.unique(np.concatenate((win, cut)))
    win = win[win >= t_eval]
    iin = _vec(d, "i(vcin)") if "i(vcin)" in d or "vcin#branch" in d else None
    if len(win) < 2:
        v = criterion.Verdict(False, ["the clock pin never crosses its threshold"], 0)
        return Run(t, clk, q, idd, v, win, res.work, res.seconds, iin=iin)
    edges = sorted([(x, 1) for x in rise] + [(x, 0) for x in fall])
    exe = tb or icarus.compile_tb(stages, res.work / "icarus")
    samples = criterion.sample_times(win)
    reset = stimulus.RESET_RELEASE + stimulus.SOURCE_EDGE / 2
    aligned = None
    if not ctl:
        # free-running: the output may run d periods behind the model (criterion.evaluate)
        model = icarus.run(exe, res.work / "icarus", edges, samples, reset=reset)
        v = criterion.evaluate(t, q, corner.vdd, win, model, max_shift=max_align)
        if v.ok:
            aligned = model[:1] * v.shift + model[:len(model) - v.shift]
            v.reasons = criterion.quiet(t, q, corner.vdd, win[v.shift:], aligned[v.shift:])
            v.ok = not v.reasons
    else:
        # controls change the state: shifting the sequence is not enough, the model must start
        # in the state the cell powered up in, so it gets 0..max_align-1 extra clock pulses
        # before the first edge and must then match without a shift
        best = None
        for e in range(max_align):
            pre = prepulses(e, edges[0][0]) if e else []
            m = icarus.run(exe, res.work / "icarus", pre + edges, samples, reset=reset, controls=ctl)
            ve = criterion.evaluate(t, q, corner.vdd, win, m, max_shift=1)
            ve.shift = e if ve.ok else -1
            if ve.ok:
                ve.reasons = criterion.quiet(t, q, corner.vdd, win, m)
                ve.ok = not ve.reasons
                best = (ve, m, 0)
                break
            miss = sum(x != y for x, y in zip(criterion.sampled(t, q, corner.vdd, win), m))
            if best is None or miss < best[2]:
                best = (ve, m, miss)
        v, aligned = best[0], best[1]
    out = Run(t, clk, q, idd, v, win, res.work, res.seconds)
    out.model = aligned if v.ok else None
    out.iin = iin
    return out


def tran(stages, corner, clock, work, title, t_eval, tstep, tmax, tb=None, controls=None,
         cload=0.0, both_edges=False, max_align=criterion.MAX_SHIFT, options=deck.OPTIONS, probe=False) -> Run:
    res = spice.run(deck_for(stages, corner, clock, work, title, tstep, tmax, controls, cload, options,
                             probe=probe), work)
    return finish(res, stages, corner, clock, t_eval, tb, controls, both_edges, max_align)


def energy_per_cycle(r: Run, vdd: float, periods: int = None) -> float:
    """Average cell supply power x VDD / f over whole evaluated clock periods, in J: the cell's own supply
    (i(vddd)) only; clock_energy_per_cycle adds what its clock pin draws from the driver."""
    w = r.windows if periods is None else r.windows[-periods - 1:]
    a, b = w[0], w[-1]
    sel = (r.t >= a) & (r.t <= b)
    tt = np.concatenate(([a], r.t[sel], [b]))
    ii = np.concatenate(([np.interp(a, r.t, r.idd)], r.idd[sel], [np.interp(b, r.t, r.idd)]))
    charge = np.trapezoid(ii, tt) if hasattr(np, "trapezoid") else np.trapz(ii, tt)
    return charge * vdd / (len(w) - 1)


def pin_charge(r: Run, x: float, half: float) -> float:
    """The charge into the clock pin (Run.iin, the deck's probe) from x - half to x + half, C."""
    if r.iin is None:
        raise ValueError("no clock-pin current in this run (the deck's probe is off)")
    sel = (r.t >= x - half) & (r.t <= x + half)
    tr = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    return float(tr(r.iin[sel], r.t[sel]))


def clock_energy_per_cycle(r: Run, vdd: float, period: float, periods: int = None) -> float:
    """The energy per clock period that the clock pin costs its driver, in J: VDD x the charge the pin draws
    (Run.iin, the deck's probe) within a quarter period either side of the 50 % rising crossing that opens
    each period energy_per_cycle averages over (the same `periods`), the mean over those periods.  The
    driver's supply pays that charge; what the pin gives back on a falling edge flows to the driver's
    ground and is not counted.  The windows must be the clock's rising crossings (a bench without
    controls) and `period` its period.  Raises ValueError in a run without the probe."""
    w = r.windows if periods is None else r.windows[-periods - 1:]
    if len(w) < 2:
        raise ValueError("no whole clock period evaluated in this run")
    return vdd * sum(pin_charge(r, x, period / 4) for x in w[:-1]) / (len(w) - 1)
