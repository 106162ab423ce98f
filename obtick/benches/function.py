"""Function checks of every cell on its Magic-extracted (R+C) netlist, delivered or pending (a
pending cell has its layout: only what it fails keeps it out of the library), at a corner: each
returns an Outcome (ok, problems, figures).  Data in celldata.py.

- divider: a clock at FUNCTION_FREQ through the kit buffer, control pins (reset, enable,
  modulus) driven by the cell's FUNCTION pattern; the pass criterion against the Verilog
  model (benches/__init__.py) including criterion.quiet (no glitch while the model holds),
  and, for an active-low reset, Q held low from RESET_SETTLE periods after each assertion to
  the release;
- min_clock: a dynamic cell (params fmin_hz) at a given clock (pass at the stated minimum,
  fail far below it);
- static: the static test (1 MHz with 100 us stalls, static.py) for static dividers;
- chain: CHAIN cells of the 2/3 cell wired as a Vaucher chain for one programming word,
  against the Verilog chain;
- buffer: a clock driver (celldata.DRIVERS): a buffer's X follows A, an inverter's Y follows !A
  (criterion over half periods, no power-up shift, against the Verilog model and against the
  sense of its kind), and balanced rise/fall (50 % delay and 20-80 % slew at the stated load);
- receiver: an AC-coupled sine (50 ohm, 1 pF) at a frequency and amplitude: one full-swing
  output edge per input half period; the input's DC bias equals its own threshold, and the
  stated bias point at its stated corner.
"""
import dataclasses
import time
from dataclasses import dataclass, field

import numpy as np

from .. import cells, corners, icarus, kitref, spice
from . import celldata, criterion, dut, run, static as static_mod, stimulus, threshold

LOGIC = spice.LOGIC_LADDER[0]       # ngspice options of the logic checks (spice.py)


@dataclass
class Outcome:
    ok: bool
    problems: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0

    def summary(self) -> str:
        return "pass" if self.ok else "FAIL: " + "; ".join(self.problems[:3])


def has_layout(name: str) -> bool:
    """Every obtick cell known by name (delivered, pending or extra) is built from its layout; the
    kit reference cells come with theirs."""
    return name in cells.CELLS or name in cells.EXTRA or name in kitref.KIT_ROLES


def source(name: str) -> str:
    """What the function checks of `name` simulate."""
    if not has_layout(name):
        raise cells.UnknownCell(f"{name}: not an obtick cell (delivered, pending, extra) or kit reference")
    return "extracted RC"


def stage(name: str) -> dut.Stage:
    """The Magic-extracted (RC) netlist of a delivered, pending or extra cell (or kit reference)."""
    source(name)
    return dut.stage(name)


def _outcome(v: criterion.Verdict, extra=(), figures=None, t0=None) -> Outcome:
    probs = list(v.reasons) + list(extra)
    return Outcome(v.ok and not extra, probs, figures or {}, time.time() - t0 if t0 else 0.0)


# ---------------------------------------------------------------------------- dividers

def controlled(st: dut.Stage, pins) -> dut.Stage:
    """The stage with `pins` driven by control waveforms (role 'ctl')."""
    return dataclasses.replace(st, roles={**st.roles, **{p: "ctl" for p in pins}})


def control_waves(plan, period) -> dict:
    return {dut.control_node(pin): stimulus.pattern(period, start, changes)
            for pin, (start, changes) in plan["controls"].items()}


def reset_intervals(wave: stimulus.Digital, period, t_end) -> list:
    """(t0, t1) where an active-low reset is held, from RESET_SETTLE periods after the
    assertion (from the first clock edge for the power-up reset) to the release."""
    out, lo_since = [], 0.0 if wave.start == 0 else None
    for t, v in wave.levels()[1:] + [(t_end, None)]:
        if lo_since is not None and v != 0:
            a = stimulus.FIRST_EDGE if lo_since == 0.0 else lo_since + celldata.RESET_SETTLE * period
            out.append((a, t))
            lo_since = None
        elif v == 0 and lo_since is None:
            lo_since = t
    return out


def divider(name, corner, work, st=None, tb=None) -> Outcome:
    """The function run of a divider cell (controls from celldata.FUNCTION)."""
    t0 = time.time()
    c = corners.get(corner)
    plan = celldata.function_plan(name)
    st = controlled(st or stage(name), plan["controls"])
    T = 1 / celldata.FUNCTION_FREQ
    waves = control_waves(plan, T)
    clock = stimulus.pulses(celldata.FUNCTION_FREQ, plan["periods"])
    r = run.tran([st], c, clock, work, f"function {name}",
                 stimulus.FIRST_EDGE + (celldata.FUNCTION_SETTLE - 0.25) * T, T / 200, T / 50,
                 tb=tb, controls=waves, options=LOGIC)
    extra = []
    for pin in plan["controls"]:
        if pin in celldata.ACTIVE_LOW_RESET:
            extra += criterion.level(r.t, r.q, c.vdd, reset_intervals(waves[dut.control_node(pin)], T,
                                                                      clock.stop), 0)
    return _outcome(r.verdict, extra, {"periods": r.verdict.periods, "align": r.verdict.shift}, t0)


def min_clock(name, corner, work, freq, st=None, tb=None) -> Outcome:
    """A free-running run at `freq` (a dynamic cell around its stated minimum clock)."""
    t0 = time.time()
    c = corners.get(corner)
    T = 1 / freq
    r = run.tran([st or stage(name)], c, stimulus.pulses(freq, celldata.MIN_CLOCK_PERIODS), work,
                 f"min clock {name} {freq:g} Hz",
                 stimulus.FIRST_EDGE + (celldata.MIN_CLOCK_SETTLE - 0.25) * T, T / 1000, T / 50, tb=tb,
                 options=LOGIC)
    return _outcome(r.verdict, (), {"freq": freq}, t0)


def static(name, corner, work, st=None) -> Outcome:
    t0 = time.time()
    s = static_mod.static([st or stage(name)], corners.get(corner), work, tmax=celldata.STATIC_TMAX,
                          options=LOGIC)
    leak = [w for _, w in s.leakage]
    return Outcome(s.ok, s.hold_failures + s.verdict.reasons,
                   {"leakage": sum(leak) / len(leak)}, time.time() - t0)


def dynamic(name) -> bool:
    return "fmin_hz" in celldata.celldef(name).params


# ---------------------------------------------------------------------------- the 2/3 chain

def chain_bits(ratio, n):
    lo = 2 ** n
    if not lo <= ratio < 2 * lo:
        raise ValueError(f"ratio {ratio} outside {lo}..{2 * lo - 1} for {n} cells")
    return [(ratio - lo) >> k & 1 for k in range(n)]


def chain_stages(st: dut.Stage, n, word=None) -> list:
    """Cell k (k = 0 at the input): FOUT of cell k clocks cell k+1, MODOUT of cell k+1 drives
    MODIN of cell k, the last cell's MODIN is tied high, P of cell k is control node ctl_p<k>
    (or tied to bit k of a fixed `word`)."""
    out = []
    bits = chain_bits(word, n) if word else None
    for k in range(n):
        p = f"net:ctl_p{k}" if bits is None else ("vdd" if bits[k] else "vss")
        roles = dict(st.roles, MODOUT=f"net:mod{k}", MODIN="vdd" if k == n - 1 else f"net:mod{k + 1}", P=p)
        out.append(dataclasses.replace(st, roles=roles))
    return out


def chain_waves(sched, n, period):
    """P bit waveforms (ctl_p<k>) of a schedule [(k, word)]: the first word from t = 0, each
    next one from k clock periods after the first rising edge."""
    bits = [chain_bits(w, n) for _, w in sched]
    return {f"ctl_p{j}": stimulus.pattern(period, bits[0][j], [(k, b[j]) for (k, _), b in
                                                                  list(zip(sched, bits))[1:]])
            for j in range(n)}


def _model(tb, work, sched, n, T, periods, e):
    """The Verilog chain's output sampled at the end of each clock period (ideal edges), with
    the model started e periods ahead (run.prepulses) and P following `sched`."""
    edges = [x for k in range(periods + 1) for x in ((stimulus.FIRST_EDGE + k * T, 1),
                                                     (stimulus.FIRST_EDGE + (k + 0.5) * T, 0))]
    samples = [stimulus.FIRST_EDGE + (k + 1) * T - T / 100 for k in range(periods)]
    ctl = {node: w.levels() for node, w in chain_waves(sched, n, T).items()}
    pre = run.prepulses(e, stimulus.FIRST_EDGE) if e else []
    return icarus.run(tb, work, pre + edges, samples, reset=stimulus.RESET_RELEASE, controls=ctl)


def chain_schedule(words, tb, work, n, T, e):
    """When to switch the words, from the Verilog chain started e periods ahead: each word is
    set half a clock period after the clock period in which the output fell (mid-cycle: the 2/3
    cells sample P at the end of a cycle), and its cycle is the one that ends at the next output
    rise (if the model shows that cycle mixed, the next whole one).  Returns the schedule
    [(k, word)], the checked cycles [(word, k_rise_a, k_rise_b)] in clock periods, and the
    length of the run in clock periods."""
    sched, checks = [(0, words[0])], []
    for i, w in enumerate(words):
        k0 = sched[-1][0]
        horizon = int(k0) + 3 * max(words) + 8
        s = _model(tb, work, sched, n, T, horizon, e)
        rises = [k for k in range(1, horizon) if s[k - 1] == "0" and s[k] == "1"]
        falls = [k for k in range(1, horizon) if s[k - 1] == "1" and s[k] == "0"]
        if i == 0:
            ra = next(k for k in rises if k >= celldata.FUNCTION_SETTLE)
        else:
            ra = max(k for k in rises if k < k0)
        rb = next(k for k in rises if k > ra)
        if rb - ra != w:                      # the cycle around the change was mixed: take the next
            ra, rb = rb, next(k for k in rises if k > rb)
        if rb - ra != w:
            raise RuntimeError(f"the Verilog chain does not divide by {w} after the change at period {k0}")
        checks.append((w, ra, rb))
        if i + 1 < len(words):
            sched.append((next(k for k in falls if k > rb) + 0.5, words[i + 1]))
    return sched, checks, checks[-1][2] + 2


@dataclass
class ChainRun:
    """What a chain run's verdict is read from: the spice `result` of the chain stepping through `words`,
    its stages, corner, clock, evaluation start and Verilog testbench, the schedule [(k, word)] on which
    P switched (the Verilog chain is stepped through the same one), the checked cycles [(word, k_rise_a,
    k_rise_b)] and the chain's length n and clock period T."""
    result: object
    stages: list
    corner: object
    clock: object
    t_eval: float
    tb: object
    sched: list
    checks: list
    words: tuple
    n: int
    T: float


def chain(words, corner, work, st=None) -> Outcome:
    """The chain stepping through programming words `words` in one run, P switched mid-cycle
    (chain_schedule), compared with the Verilog chain stepping through the same words at the same
    times (chain_verdict).  Each word's cycle must last exactly `word` input clocks.  The Outcome
    carries the ChainRun it was judged from (`.run`)."""
    t0 = time.time()
    c = corners.get(corner)
    cell, n, f = celldata.CHAIN["cell"], celldata.CHAIN["cells"], celldata.CHAIN["freq"]
    stages = chain_stages(st or stage(cell), n)
    T = 1 / f
    tb = icarus.compile_tb(stages, work / "icarus_tb")
    t_eval = stimulus.FIRST_EDGE + (celldata.FUNCTION_SETTLE - 0.25) * T
    # the schedule depends on the state the cells power up in: a short run of the first
    # word alone (the same circuit up to the first change: ngspice is deterministic) finds
    # how many periods ahead of the model they start
    w0 = words[0]
    pre = stimulus.pulses(f, celldata.FUNCTION_SETTLE + 2 * w0 + 4)
    res0 = spice.run(run.deck_for(stages, c, pre, work / "powerup", f"{n}-cell chain, word {w0}",
                                  T / 200, T / 10, controls=chain_waves([(0, w0)], n, T),
                                  options=LOGIC), work / "powerup")
    r0 = run.finish(res0, stages, c, pre, t_eval, tb, controls=chain_waves([(0, w0)], n, T),
                    max_align=w0 + 1)
    if not r0.verdict.ok:
        return _outcome(r0.verdict, [f"word {w0} alone does not match the model"], {}, t0)
    e = r0.verdict.shift
    sched, checks, periods = chain_schedule(words, tb, work / "schedule", n, T, e)
    clock = stimulus.pulses(f, periods)
    result = spice.run(run.deck_for(stages, c, clock, work, f"{n}-cell chain, words {list(words)}",
                                    T / 200, T / 10, controls=chain_waves(sched, n, T), options=LOGIC), work)
    out = chain_verdict(ChainRun(result, stages, c, clock, t_eval, tb, sched, checks, tuple(words), n, T))
    out.seconds = time.time() - t0
    return out


def chain_verdict(cr: ChainRun) -> Outcome:
    """The verdict on a chain run: its output against the Verilog chain stepped through the run's
    schedule (cr.sched: the words P took, at the times it took them), and each checked word's cycle
    exactly `word` input clocks long."""
    t0 = time.time()
    mw = chain_waves(cr.sched, cr.n, cr.T)
    r = run.finish(cr.result, cr.stages, cr.corner, cr.clock, cr.t_eval, cr.tb, controls=mw,
                   max_align=max(cr.words) + 1)
    rises = criterion.crossings(r.t, r.q, cr.corner.vdd / 2, +1)
    extra, per = [], {}
    for w, ra, rb in cr.checks:
        at = lambda k: next((x for x in rises if x >= stimulus.FIRST_EDGE + k * cr.T), None)
        xa, xb = at(ra), at(rb)
        per[w] = round(float((xb - xa) / cr.T), 2) if xa is not None and xb is not None else None
        if per[w] is None or abs(per[w] - w) > 0.1:
            extra.append(f"word {w}: output cycle {per[w]} input clocks")
    periods = cr.checks[-1][2] + 2
    out = _outcome(r.verdict, extra, {"periods": per, "clocks": periods, "align": r.verdict.shift}, t0)
    out.run = cr
    return out


# ---------------------------------------------------------------------------- buffers

def edge_times(t, v, vdd):
    """(50 % rises, 50 % falls, 20-80 % rise times, 80-20 % fall times) of a waveform."""
    cr = lambda lvl, d: criterion.crossings(t, v, lvl * vdd, d)
    r50, f50 = cr(0.5, +1), cr(0.5, -1)
    r20, r80, f80, f20 = cr(0.2, +1), cr(0.8, +1), cr(0.8, -1), cr(0.2, -1)
    rs = [b - a for a in r20 for b in r80[r80 > a][:1]]
    fs = [b - a for a in f80 for b in f20[f20 > a][:1]]
    return r50, f50, rs, fs


def delays(r, vdd, t_from, invert=False):
    """Mean 50 % delays from the input to the output's rise and fall, mean output slews, over the
    edges after t_from.  An output rise follows a rising input (a buffer) or, with invert, a
    falling one (an inverter); likewise the fall."""
    cr50, cf50, _, _ = edge_times(r.t, r.clk, vdd)
    xr50, xf50, xrs, xfs = edge_times(r.t, r.q, vdd)
    pick = lambda a, b: [y - x for x in a[a >= t_from] for y in b[b > x][:1]]
    to_rise, to_fall = (cf50, cr50) if invert else (cr50, cf50)
    dr, df = pick(to_rise, xr50), pick(to_fall, xf50)
    tail = lambda s: s[-4:] if s else [float("nan")]
    return (float(np.mean(dr)) if dr else float("nan"), float(np.mean(df)) if df else float("nan"),
            float(np.mean(tail(xrs))), float(np.mean(tail(xfs))))


KIT_FIGURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")


def input_cap(figs):
    """The input capacitance of a buffer run's figures: the mean of cin_rise and cin_fall; None where either
    is missing."""
    r, f = figs.get("cin_rise"), figs.get("cin_fall")
    return None if r is None or f is None else (r + f) / 2


def kit_problems(figs, kit, area, kit_area, ref="the kit buffer"):
    """One line per term of the comparison with the kit buffer ([drivers.kit] of the specification) over
    its limit: the area; and at each corner of celldata.BESIDE_KIT the input capacitance (the mean of
    cin_rise and cin_fall) against the kit buffer's, and each of the four figures against the kit buffer's
    slower edge of the same figure (delay: the greater of its delay rise and fall; slew likewise).
    figs, kit: {corner: {figure: value}}; a corner or figure missing from either, or NaN, is a line of its
    own, never a pass (max() would otherwise take a kit buffer's NaN edge for its other edge)."""
    lim = celldata.BESIDE_KIT
    out = []
    if not area <= kit_area * lim["area_ratio_max"] + 1e-9:
        out.append(f"area {area:.2f} um2 > {lim['area_ratio_max']:g} x {ref}'s {kit_area:.2f} um2")
    for c in lim["corners"]:
        me, k = figs.get(c, {}), kit.get(c, {})
        gone = lambda v: v is None or v != v                  # not there, or NaN (the bench found no edge)
        missing = [f"{c} {f}: not measured for {'the cell' if gone(me.get(f)) else ref}"
                   for f in KIT_FIGURES + ("cin_rise", "cin_fall") if gone(me.get(f)) or gone(k.get(f))]
        if missing:
            out += missing
            continue
        cin, kcin = input_cap(me), input_cap(k)
        if not cin <= kcin * lim["cin_ratio_max"] * (1 + 1e-12):
            out.append(f"{c} input capacitance {cin * 1e15:.2f} fF > {lim['cin_ratio_max']:g} x {ref}'s "
                       f"{kcin * 1e15:.2f} fF")
        for f in KIT_FIGURES:
            kind = f.split("_")[0]
            worst = max(k[f"{kind}_rise"], k[f"{kind}_fall"])
            if not me[f] <= worst * lim["edge_ratio_max"] * (1 + 1e-12):
                out.append(f"{c} {f.replace('_', ' ')} {me[f] * 1e12:.1f} ps > {lim['edge_ratio_max']:g} x {ref}'s "
                           f"slower {kind} edge {worst * 1e12:.1f} ps")
    return out


def imbalance(a, b):
    return abs(a - b) / ((a + b) / 2)


def sense_problems(r, vdd, invert) -> list:
    """The output against the sense of the driver's kind (celldata.DRIVERS), from the input alone:
    a buffer's follows A, an inverter's follows !A, in every half period (no power-up shift)."""
    want = "!A (inverter)" if invert else "A (buffer)"
    v = criterion.evaluate(r.t, r.q, vdd, r.windows, criterion.follower(r.t, r.clk, vdd / 2, r.windows, invert),
                           max_shift=1, model_name=f"the sequence of {want}")
    return [] if v.ok else [f"output does not follow {want}: {v.reasons[0]}"]


def buffer(name, corner, work, st=None, load=None, freq=None) -> Outcome:
    """A clock buffer or inverter (celldata.DRIVERS), or the kit cell measured beside one."""
    t0 = time.time()
    c = corners.get(corner)
    f = freq or celldata.FUNCTION_FREQ
    T = 1 / f
    inv = celldata.inverting(name)
    load = celldata.BUFFER_LOAD[name] if load is None else load
    t_eval = stimulus.FIRST_EDGE + 2 * T - T / 4
    r = run.tran([st or stage(name)], c, stimulus.pulses(f, celldata.BUFFER_PERIODS), work,
                 f"{'inverter' if inv else 'buffer'} {name}", t_eval, T / 400, T / 100, cload=load,
                 both_edges=True, max_align=1, options=LOGIC, probe=True)
    dr, df, sr, sf = delays(r, c.vdd, t_eval, inv)
    cr, cf = input_caps(r, c.vdd, t_eval, T)
    extra = sense_problems(r, c.vdd, inv) + balance_problems(dr, df, sr, sf)
    return _outcome(r.verdict, extra, {"load": load, "delay_rise": dr, "delay_fall": df,
                                       "slew_rise": sr, "slew_fall": sf, "cin_rise": cr, "cin_fall": cf,
                                       "cin": input_cap({"cin_rise": cr, "cin_fall": cf})}, t0)


def input_caps(r, vdd, t_from, period):
    """(rise, fall) input capacitance of the clock pin, F: the charge the pin draws (rising input) or gives
    back (falling input) within a quarter period either side of each input 50 % crossing after t_from, over
    VDD, the mean over those edges: the charge of a whole input transition, gate and Miller alike (more
    than a Liberty pin capacitance, which counts the input ramp only)."""
    if r.iin is None:
        raise ValueError("no input current in this run (the deck's probe is off)")
    cr50, cf50, _, _ = edge_times(r.t, r.clk, vdd)
    q = lambda x: run.pin_charge(r, x, period / 4)
    rise = [q(x) / vdd for x in cr50 if x >= t_from and x + period / 4 <= r.t[-1]]
    fall = [-q(x) / vdd for x in cf50 if x >= t_from and x + period / 4 <= r.t[-1]]
    mean = lambda v: float(np.mean(v)) if v else float("nan")
    return mean(rise), mean(fall)


def balance_problems(dr, df, sr, sf):
    """One line per balance over the specification's limit (celldata.BUFFER_BALANCE): |rise - fall| / mean
    of the 50 % delay (dr, df) and of the 20-80 % output slew (sr, sf), in s."""
    lim, out = celldata.BUFFER_BALANCE, []
    if not imbalance(dr, df) <= lim["delay"]:
        out.append(f"delay rise {dr * 1e12:.1f} ps vs fall {df * 1e12:.1f} ps (limit {lim['delay']:.0%})")
    if not imbalance(sr, sf) <= lim["slew"]:
        out.append(f"slew rise {sr * 1e12:.1f} ps vs fall {sf * 1e12:.1f} ps (limit {lim['slew']:.0%})")
    return out


# ---------------------------------------------------------------------------- receiver

def receiver_points(name):
    """(frequency, amplitude) points of the stated range: both amplitude ends at the top
    frequency, the smallest amplitude at the bottom of the band."""
    p = celldata.celldef(name).params
    return [(celldata.RECEIVER_FMIN, p["amp_min_v"]), (p["fmax_hz"], p["amp_min_v"]),
            (p["fmax_hz"], p["amp_max_v"])]


def receiver(name, corner, work, freq, amp, st=None) -> Outcome:
    """An AC-coupled sine: after RECEIVER_SETTLE periods the output is a full-swing square wave
    at the input frequency (criterion.square; no logic, so no model and any latency)."""
    t0 = time.time()
    c = corners.get(corner)
    T = 1 / freq
    clock = stimulus.ACSine(freq, amp, celldata.RECEIVER_PERIODS)
    res = spice.run(run.deck_for([st or stage(name)], c, clock, work,
                                 f"receiver {name} {freq:g} Hz {amp * 1e3:g} mV", T / 200, T / 50,
                                 options=LOGIC), work)
    t, q = res.data["time"], res.data["v(qout)"]
    probs = criterion.square(t, q, c.vdd, T, stimulus.FIRST_EDGE + celldata.RECEIVER_SETTLE * T, clock.stop)
    return Outcome(not probs, probs, {"freq": freq, "amp": amp, "bias": float(res.data["v(clk)"][0])},
                   time.time() - t0)


def bias_problems(corner, bias, vm, stated):
    """The receiver's input bias (V) against its own threshold vm (the specification's receiver.vm_tol_v,
    every corner) and against the stated bias point (receiver.bias_tol_v at receiver.bias_corner)."""
    probs = []
    if abs(bias - vm) > celldata.RECEIVER_VM_TOL:
        probs.append(f"input bias {bias * 1e3:.1f} mV is not at the input threshold {vm * 1e3:.1f} mV")
    if corner == celldata.RECEIVER_BIAS_CORNER and abs(bias - stated) > celldata.RECEIVER_BIAS_TOL:
        probs.append(f"input bias {bias * 1e3:.1f} mV, stated {stated * 1e3:.0f} mV at {corner}")
    return probs


def receiver_bias(name, corner, work, st=None) -> Outcome:
    """DC: the input's operating point (no signal) equals the threshold of its own input
    inverter (threshold.py), and the stated bias point at its corner."""
    t0 = time.time()
    c = corners.get(corner)
    st = st or stage(name)
    vm = threshold.threshold([st], c, work / "threshold")
    clock = stimulus.ACSine(1e9, 0.0, 2)
    res = spice.run(run.deck_for([st], c, clock, work / "op", f"bias {name}", 1e-11, 1e-10), work / "op")
    bias = float(res.data["v(clk)"][0])
    probs = bias_problems(corner, bias, vm, celldata.celldef(name).params["bias_v"])
    return Outcome(not probs, probs, {"bias": bias, "vm": vm}, time.time() - t0)
