"""Measurements of a cell (or chain) and of the kit reference, as plain dicts for reports.

Every function takes a chain spec ("obt_div2_1", "A+B" or kitref.REF_CELL) and a corner
name and returns a JSON-serialisable dict that states the conditions it ran under.
"""
import math
import time

from .. import corners, icarus, kitref
from . import dut, fmax as fmax_mod, run, selfosc as so_mod, sens as sens_mod, static as static_mod, stimulus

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
    c = corners.get(corner)
    st = dut.chain(spec)
    progress(f"{spec} {corner}: energy per cycle at {ENERGY_FREQ / 1e9:g} GHz (1 run)")
    T = 1 / ENERGY_FREQ
    r = run.tran(st, c, stimulus.pulses(ENERGY_FREQ, ENERGY_PERIODS), _work(spec, "energy", corner),
                 "energy", stimulus.FIRST_EDGE + (ENERGY_PERIODS - ENERGY_WINDOW - 0.25) * T, T / 200, T / 50)
    e = run.energy_per_cycle(r, c.vdd, ENERGY_WINDOW)
    return {"spec": spec, **conditions(corner), "freq": ENERGY_FREQ, "ok": r.verdict.ok,
            "summary": r.verdict.summary(), "energy": e, "periods": ENERGY_WINDOW}


def fmax(spec, corner, progress=print) -> dict:
    c = corners.get(corner)
    st = dut.chain(spec)
    w = _work(spec, "fmax", corner)
    t0 = time.time()
    f = fmax_mod.fmax(st, c, w, _tb(st, w), progress=lambda m: progress(f"{spec} {m}"))
    return {"spec": spec, **conditions(corner), "ok": f.ok, "fmax": f.fmax, "tgate": f.tgate,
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
