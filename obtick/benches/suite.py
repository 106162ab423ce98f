"""Measurements of a cell (or chain) and of the kit reference, as plain dicts for reports.

Every function takes a chain spec ("obt_div2_1", "A+B" or kitref.REF_CELL) and a corner
name and returns a JSON-serialisable dict that states the conditions it ran under.
"""
import math
import time

import concurrent.futures as cf

from .. import corners, icarus, kitref, spice
from . import celldata, criterion, dut, fmax as fmax_mod, function as F, run, selfosc as so_mod, \
    sens as sens_mod, static as static_mod, stimulus

ENERGY_FREQ = 1e9
ENERGY_PERIODS = 24
ENERGY_WINDOW = 16           # periods averaged, at the end of the run


def _work(spec, what, corner):
    return dut.MEASURE / spec.replace("+", "__") / f"{what}_{corner}"


def _tb(stages, work):
    return icarus.compile_tb(stages, work / "icarus_tb")


def conditions(corner) -> dict:
    c = corners.get(corner)
    return {"corner": c.name, "lib": c.lib, "vdd": c.vdd, "temp": c.temp,
            "load": f"input of the kit {kitref.LOAD}",
            "clock": f"PWL source with {stimulus.SOURCE_EDGE * 1e12:.0f} ps ramps through the kit "
                     f"{kitref.CLOCK_BUFFER}"}


def static(spec, corner, progress=print) -> dict:
    c = corners.get(corner)
    st = dut.chain(spec)
    progress(f"{spec} {corner}: static test (1 run)")
    t0 = time.time()
    s = static_mod.static(st, c, _work(spec, "static", corner))
    leak = [w for _, w in s.leakage]
    return {"spec": spec, **conditions(corner), "ok": s.ok, "summary": s.summary(),
            "periods": s.verdict.periods, "stalls": len(s.leakage),
            "period": stimulus.STATIC_PERIOD, "stall": stimulus.STATIC_STALL,
            "leakage": sum(leak) / len(leak), "leakage_min": min(leak), "leakage_max": max(leak),
            "seconds": round(time.time() - t0, 1)}


def energy(spec, corner, progress=print) -> dict:
    """Energy per clock period at ENERGY_FREQ over the last ENERGY_WINDOW periods: "energy" = the cell's own
    supply ("energy_supply", run.energy_per_cycle) + the charge its clock pin draws from the kit clock
    buffer x VDD ("energy_clock", run.clock_energy_per_cycle, through the deck's 0 V probe), in J; and the
    CLK pin's capacitance from the same probe ("cin_rise", "cin_fall": function.input_caps), in F."""
    c = corners.get(corner)
    st = dut.chain(spec)
    progress(f"{spec} {corner}: energy per cycle at {ENERGY_FREQ / 1e9:g} GHz (1 run)")
    T = 1 / ENERGY_FREQ
    r = run.tran(st, c, stimulus.pulses(ENERGY_FREQ, ENERGY_PERIODS), _work(spec, "energy", corner),
                 "energy", stimulus.FIRST_EDGE + (ENERGY_PERIODS - ENERGY_WINDOW - 0.25) * T, T / 200, T / 50,
                 probe=True)
    es = run.energy_per_cycle(r, c.vdd, ENERGY_WINDOW)
    ec = run.clock_energy_per_cycle(r, c.vdd, T, ENERGY_WINDOW)
    cr, cf = F.input_caps(r, c.vdd, r.windows[-ENERGY_WINDOW - 1:][0] - T / 4, T)   # the CLK pin, same periods
    return {"spec": spec, **conditions(corner), "freq": ENERGY_FREQ, "ok": r.verdict.ok,
            "summary": r.verdict.summary(), "energy": es + ec, "energy_supply": es, "energy_clock": ec,
            "cin_rise": cr, "cin_fall": cf, "periods": ENERGY_WINDOW}


def fmax(spec, corner, progress=print, loads=1) -> dict:
    c = corners.get(corner)
    st = dut.chain(spec)
    w = _work(spec, "fmax" if loads == 1 else f"fmax_{loads}x", corner)
    t0 = time.time()
    f = fmax_mod.fmax(st, c, w, _tb(st, w), progress=lambda m: progress(f"{spec} {m}"), loads=loads)
    return {"spec": spec, **conditions(corner), "loads": loads, "ok": f.ok, "fmax": f.fmax, "tgate": f.tgate,
            "bracket": list(f.bracket), "tol": fmax_mod.TOL, "sims": len(f.points) + len(f.confirm),
            "confirm": f.confirm, "clk_rise": f.clk_rise, "periods": fmax_mod.PERIODS,
            "seconds": round(time.time() - t0, 1)}


def selfosc(spec, corner, progress=print) -> dict:
    c = corners.get(corner)
    st = dut.chain(spec)
    t0 = time.time()
    s = so_mod.selfosc(st, c, _work(spec, "selfosc", corner), progress=lambda m: progress(f"{spec} {m}"))
    osc = s.oscillating
    out = {"spec": spec, **conditions(corner), "clock": "DC bias (ramped from 0 V in 1 ns), no buffer",
           "vm": s.vm, "scan": s.scan_text(), "found": bool(osc), "seconds": round(time.time() - t0, 1)}
    if osc:
        out.update(window=[min(p.bias for p in osc), max(p.bias for p in osc)],
                   freq_min=min(p.freq for p in osc), freq_max=max(p.freq for p in osc),
                   swing=[min(p.swing[0] for p in osc), max(p.swing[1] for p in osc)])
    return out


def sens(spec, corner, freqs, progress=print) -> dict:
    c = corners.get(corner)
    st = dut.chain(spec)
    w = _work(spec, "sens", corner)
    t0 = time.time()
    vm, rows = sens_mod.sens(st, c, freqs, w, _tb(st, w), progress=lambda m: progress(f"{spec} {m}"))
    return {"spec": spec, **conditions(corner), "clock": f"sine around V_M straight into the clock pin",
            "vm": vm, "rows": [{"freq": r.freq, "amp": None if math.isnan(r.amp) else r.amp,
                                "checks": r.checks, "ok": r.ok} for r in rows],
            "periods": sens_mod.PERIODS, "seconds": round(time.time() - t0, 1)}


def function(spec, corner, progress=print) -> dict:
    """The function check of stage 06 (function.py) with its control waveforms."""
    progress(f"{spec} {corner}: function check (1 run)")
    o = F.divider(spec, corner, _work(spec, "function", corner))
    plan = celldata.function_plan(spec)
    return {"spec": spec, **conditions(corner), "ok": o.ok, "summary": o.summary(),
            "freq": celldata.FUNCTION_FREQ, "periods": plan["periods"],
            "controls": {p: [lv, ch] for p, (lv, ch) in plan["controls"].items()}}


def minclk(spec, corner, progress=print, ratio=1.25, lowest=True) -> dict:
    """A dynamic cell: pass at the stated minimum clock, fail at MIN_CLOCK_FAIL, and (`lowest`) the lowest
    clock that divides, by bisection in log frequency between the two to a factor `ratio`."""
    c = corners.get(corner)
    fmin = celldata.celldef(spec).params["fmin_hz"]
    w = _work(spec, "minclk", corner)
    t0 = time.time()
    ok = lambda f: F.min_clock(spec, corner, w / f"f{f:.4g}", f).ok
    progress(f"{spec} {corner}: stated minimum clock {fmin:g} Hz and {celldata.MIN_CLOCK_FAIL:g} Hz")
    at = ok(fmin)
    try:
        below = ok(celldata.MIN_CLOCK_FAIL)
    except spice.SpiceError:
        below = None             # ngspice cannot finish there (see celldata.MIN_CLOCK_SHOW_FAIL)
    lo, hi, runs = celldata.MIN_CLOCK_FAIL, fmin, 2
    if at and below is False and lowest:
        while hi / lo > ratio:
            mid = (lo * hi) ** 0.5
            runs += 1
            if ok(mid):
                hi = mid
            else:
                lo = mid
    return {"spec": spec, **conditions(corner), "stated": fmin, "pass_at_stated": at,
            "fail_freq": celldata.MIN_CLOCK_FAIL, "pass_at_fail_freq": below,
            "lowest": hi if at and below is False and lowest else None,
            "highest_failing": lo if at and below is False and lowest else None,
            "ratio": ratio, "periods": celldata.MIN_CLOCK_PERIODS, "runs": runs,
            "ok": at and (below is False or not celldata.shows_fail_below(spec)),
            "seconds": round(time.time() - t0, 1)}


BUFFER_LOADS = (10e-15, 20e-15, 40e-15, 80e-15)     # F, on the output beside the kit inv_4 input


def buffer(spec, corner, progress=print, loads=BUFFER_LOADS) -> dict:
    """50 % delay and 20-80 % slew (rise and fall) at each load and at the stated load of the clock
    buffer or inverter (or of those a kit cell stands beside: the report and summary read that row), at
    FUNCTION_FREQ."""
    t0 = time.time()
    loads = tuple(sorted(set(loads) | celldata.stated_loads(spec)))
    progress(f"{spec} {corner}: delay and slew at {len(loads)} loads")
    w = _work(spec, "buffer", corner)
    with cf.ThreadPoolExecutor(spice.default_jobs()) as ex:
        res = list(ex.map(lambda L: F.buffer(spec, corner, w / f"C{L * 1e15:g}f", load=L), loads))
    return {"spec": spec, **conditions(corner), "freq": celldata.FUNCTION_FREQ,
            "rows": [{"load": L, "ok": o.ok, "summary": o.summary(), **o.figures} for L, o in zip(loads, res)],
            "balance": celldata.BUFFER_BALANCE, "ok": all(o.ok for o in res),
            "seconds": round(time.time() - t0, 1)}


def receiver(spec, corner, freqs, progress=print, rel=0.05) -> dict:
    """Bias point and the minimum AC-coupled sine amplitude (at the source) per frequency for a
    full-swing square output (function.receiver), by bisection to `rel`, from 1 mV to VDD/2."""
    c = corners.get(corner)
    w = _work(spec, "receiver", corner)
    t0 = time.time()
    b = F.receiver_bias(spec, corner, w / "bias")
    progress(f"{spec} {corner}: bias {b.figures['bias'] * 1e3:.1f} mV; amplitude bisection at {len(freqs)} frequencies")

    def one(f):
        ok = lambda a: F.receiver(spec, corner, w / f"f{f / 1e6:.1f}M_a{a * 1e3:.2f}mV", f, a).ok
        lo, hi = 1e-3, c.vdd / 2
        if not ok(hi):
            return {"freq": f, "amp": None}
        if ok(lo):
            return {"freq": f, "amp": lo, "floor": True}
        while hi / lo > 1 + rel:
            mid = (lo * hi) ** 0.5
            if ok(mid):
                hi = mid
            else:
                lo = mid
        return {"freq": f, "amp": hi, "check_2x": ok(min(2 * hi, c.vdd / 2))}
    with cf.ThreadPoolExecutor(spice.default_jobs()) as ex:
        rows = list(ex.map(one, freqs))
        pts = list(ex.map(lambda fa: F.receiver(spec, corner, w / f"stated_{fa[0] / 1e6:g}M_{fa[1] * 1e3:g}mV",
                                                 *fa).ok, F.receiver_points(spec)))
    p = celldata.celldef(spec).params
    return {"spec": spec, **conditions(corner), "clock": f"sine from {stimulus.ACSine.RS:g} ohm through "
            f"{stimulus.ACSine.CC * 1e12:g} pF into A", "bias": b.figures["bias"], "vm": b.figures["vm"],
            "bias_ok": b.ok, "bias_summary": b.summary(), "stated": {k: p[k] for k in p},
            "rows": rows, "rel": rel, "stated_points": [[f, a, ok] for (f, a), ok in zip(F.receiver_points(spec), pts)],
            "ok": b.ok and all(pts), "seconds": round(time.time() - t0, 1)}


# CI's decision of an fclk,max target (targets.py): a target `ratio` x the kit toggle flop needs only the
# runs that decide it, not a bisection of either.  REF_FMAX_BRACKET holds a point where the kit flop (1x
# load) divides, its fclk,max by `fmax` in `obtick report` (reports/data/obt_div2_1.json: 1.6142 GHz on
# 2026-12-19; test_05 holds the two equal), and the lowest point above it where
# it fails, found by `fmax` (ROUND 2) on 2026-12-17: 1.6185 GHz.  Its edge is not monotonic within fmax.TOL
# (it fails at 1.6185 GHz and divides again at 1.6221 GHz), so the failing end is a measured point, not
# fmax * (1 + TOL).  CI re-checks both ends every run; the cell is then run at `ratio` times both ends:
# failing at the low end proves fclk,max below target; dividing at the high end and at the fmax.CONFIRM
# points below it proves it met; in between the target is not decided.
REF_FMAX_BRACKET = {"slow": (1.6141975308641975e9, 1.6185185185e9)}


def ref_fmax_bracket(corner, progress=print) -> dict:
    """The kit toggle flop re-checked at both ends of REF_FMAX_BRACKET[corner] (2 runs):
    {'lo', 'hi', 'ok_lo', 'ok_hi', 'ok'}."""
    c = corners.get(corner)
    lo, hi = REF_FMAX_BRACKET[corner]
    st = dut.chain(kitref.REF_CELL)
    w = _work(kitref.REF_CELL, "fmax_bracket", corner)
    res = fmax_mod._points(st, c, [lo, hi], w, _tb(st, w), spice.default_jobs(),
                           lambda m: progress(f"{kitref.REF_CELL} {m}"), "ref bracket")
    (_, ok_lo, _), (_, ok_hi, _) = res
    return {"spec": kitref.REF_CELL, **conditions(corner), "lo": lo, "hi": hi, "ok_lo": ok_lo, "ok_hi": ok_hi,
            "ok": ok_lo and not ok_hi}


def fmax_ratio_bracket(spec, corner, ratio, ref, progress=print, loads=1) -> dict:
    """Whether `spec`'s fclk,max into `loads` kit loads reaches `ratio` x the kit flop's (ref: from
    ref_fmax_bracket), by the bench of `fmax` at 2 points, and at the fmax.CONFIRM points below the high one
    when both divide: {'met': True|False|None, 'at_lo', 'ok_lo', 'at_hi', 'ok_hi', 'confirm', 'ok'}."""
    c = corners.get(corner)
    st = dut.chain(spec)
    w = _work(spec, "fmax_target" if loads == 1 else f"fmax_{loads}x_target", corner)
    tb = _tb(st, w)
    lo, hi = ratio * ref["lo"], ratio * ref["hi"]
    say = lambda m: progress(f"{spec} {m}")
    # the low end first: failing there decides the target (not met) without the high end
    [(_, ok_lo, _)] = fmax_mod._points(st, c, [lo], w, tb, spice.default_jobs(), say, "target", loads)
    ok_hi = False
    if ok_lo:
        [(_, ok_hi, _)] = fmax_mod._points(st, c, [hi], w, tb, spice.default_jobs(), say, "target", loads)
    out = {"spec": spec, **conditions(corner), "loads": loads, "ratio": ratio, "at_lo": lo, "ok_lo": ok_lo,
           "at_hi": hi, "ok_hi": ok_hi if ok_lo else None, "confirm": [], "ok": True}
    met = False if not ok_lo else None
    if ok_lo and ok_hi:
        conf = fmax_mod._points(st, c, [hi * k for k in fmax_mod.CONFIRM[1:]], w, tb, spice.default_jobs(), say,
                                "confirm", loads)
        out["confirm"] = [(f, ok) for f, ok, _ in conf]
        out["ok"] = all(ok for _, ok in out["confirm"])      # a failing point below: no fclk,max, an error
        met = True if out["ok"] else None
    out["met"] = met
    return out


CHAIN_WORD = 31                    # every cell swallows: the longest logic path of the chain
CHAIN_BRACKET = (0.3e9, 6e9)       # scan start and limit
CHAIN_SCAN = 1.1                   # the kit chain has a failing band below a passing one (typ:
                                   # divides by 30 at 1.38 GHz, by 31 at 1.65-1.84 GHz), so the
                                   # chain's clock is found climbing from below


def _chain_bench(c, word):
    """The chain bench's run length and pass criterion (chain_fmax, chain_ratio_bracket)."""
    settle, ev = word + 4, 2 * word + 6
    return dict(periods=settle + ev, settle=settle, max_align=word + 1,
                judge=lambda t, q, fr, t0, t1: criterion.square(t, q, c.vdd, word / fr, t0, t1, jitter=0.1 / word))


# CI's bracket of the chain ratio (chain_fmax, the full scan of both chains, takes about 40 minutes on
# 2 cores): the kit chain's fclk,max is re-checked around CHAIN_KIT_FMAX (from chain_fmax) and our chain
# is run at the target ratio times the bracket's ends.  Below target: the kit chain divides at the low end
# (1 - CHAIN_MARGIN) x CHAIN_KIT_FMAX and ours fails at the ratio times it.  Met: ours divides at the ratio
# times the high end (1 + CHAIN_MARGIN) x CHAIN_KIT_FMAX, where the kit chain fails, and at every scan point
# below it.  The high end is run only when ours divides at the low end (a verdict below target needs no
# bound on the kit chain from above); between the two the ratio is not proven met.
CHAIN_KIT_FMAX = {"slow": 0.830e9}     # chain_fmax of the kit chain, word 31, slow, 2026-12-16
CHAIN_MARGIN = 0.02


def chain_ratio_bracket(spec, corner, ratio, progress=print, word=CHAIN_WORD) -> dict:
    """Whether our CHAIN['cells']-cell chain reaches `ratio` x the kit chain's fclk,max, by the bench of
    chain_fmax at a few points (see CHAIN_KIT_FMAX): {'met': True|False|None, ...}."""
    from . import kitchain
    c = corners.get(corner)
    n = celldata.CHAIN["cells"]
    k = CHAIN_KIT_FMAX[corner]
    k_lo, k_hi = k * (1 - CHAIN_MARGIN), k * (1 + CHAIN_MARGIN)
    out = {"word": word, "cells": n, "target_ratio": ratio, "kit_ref": k, "margin": CHAIN_MARGIN, **conditions(corner)}
    t0 = time.time()
    runs = {}

    def points(tag, st, freqs):
        stages = F.chain_stages(st, n, word)
        w = _work(spec, f"chain{n}_w{word}_{tag}_bracket", corner)
        res = fmax_mod._points(stages, c, freqs, w, _tb(stages, w), spice.default_jobs(),
                               lambda m: progress(f"{spec} chain {tag} {m}"), "bracket", **_chain_bench(c, word))
        runs[tag] = {f: ok for f, ok, _ in res}
    def both(kit_f, cell_f, tag):
        with cf.ThreadPoolExecutor(2) as ex:
            futs = [ex.submit(points, f"kit{tag}", kitchain.stage(), [kit_f]),
                    ex.submit(points, f"cell{tag}", dut.stage(spec), [cell_f])]
            for f in futs:
                f.result()
        return runs[f"kit{tag}"][kit_f], runs[f"cell{tag}"][cell_f]
    kit_lo, lo_ok = both(k_lo, ratio * k_lo, "")
    kit_hi = hi_ok = None
    if lo_ok:            # ours failing at the low end decides it (below the ratio) without the high end
        kit_hi, hi_ok = both(k_hi, ratio * k_hi, "_hi")
    out["kit"] = {"passes_at": k_lo, "ok_lo": kit_lo, "fails_at": k_hi, "ok_hi": kit_hi}
    out["kit_bracket_ok"] = kit_lo and not kit_hi
    out["cell"] = {"at_lo": ratio * k_lo, "ok_lo": lo_ok, "at_hi": ratio * k_hi, "ok_hi": hi_ok}
    met = False if not lo_ok else None
    if lo_ok and hi_ok:
        # met only if every scan point of chain_fmax below the high end divides too
        scan = [CHAIN_BRACKET[0] * CHAIN_SCAN ** i for i in range(200) if CHAIN_BRACKET[0] * CHAIN_SCAN ** i < ratio * k_hi]
        points("cell_scan", dut.stage(spec), scan)
        out["cell"]["scan_ok"] = all(runs["cell_scan"].values())
        met = out["cell"]["scan_ok"]
    out["met"] = met
    out["seconds"] = round(time.time() - t0, 1)
    return out


def chain_fmax(spec, corner, progress=print, word=CHAIN_WORD) -> dict:
    """fclk,max of a CHAIN['cells']-cell chain of `spec` (the 2/3 cell) at a fixed word, beside
    the same chain of kit_dm23 (kit flops and gates, kitchain.py), same bench: the highest clock
    below which every point of a 10 % scan from 300 MHz divides, refined by bisection.  Pass: after
    settling, every output period is `word` clock periods (within 0.1) and every output half
    is full swing (criterion.square).  The output of a ripple chain comes several gate delays
    after the clock edge that causes it, often more than a clock period at these rates, so the
    per-period sampling of the divider criterion would read transitions mid-way (the logic
    against the model is checked at the function clock by stage 06)."""
    from . import kitchain
    c = corners.get(corner)
    n = celldata.CHAIN["cells"]
    bench = _chain_bench(c, word)
    out = {"word": word, "cells": n, "periods": bench["periods"], "settle": bench["settle"], **conditions(corner),
           "criterion": "every output period = word clock periods (+-0.1), full swing"}
    for tag, st in (("cell", dut.stage(spec)), ("kit", kitchain.stage())):
        stages = F.chain_stages(st, n, word)
        w = _work(spec, f"chain{n}_w{word}_{tag}", corner)
        t0 = time.time()
        f = fmax_mod.fmax(stages, c, w, _tb(stages, w), progress=lambda m: progress(f"{spec} chain {tag} {m}"),
                          bracket=CHAIN_BRACKET, scan=CHAIN_SCAN, **bench)
        out[tag] = {"fmax": f.fmax, "ok": f.ok, "confirm": f.confirm, "sims": len(f.points) + len(f.confirm),
                    "seconds": round(time.time() - t0, 1), "area": sum(s.info.get("area", 0) for s in stages)}
    out["ok"] = out["cell"]["ok"] and out["kit"]["ok"]
    out["ratio"] = out["cell"]["fmax"] / out["kit"]["fmax"]
    return out
