#!/usr/bin/env python3
"""Size the static divider obt_div2_<drive> on its extracted layout, beside the kit toggle flop.

    python tools/size_div2.py 1 [--jobs N] [--run DIR]          # the search from the committed sizing
    python tools/size_div2.py 1 --eval                          # the committed sizing, every figure
    python tools/size_div2.py 1 --start '{"ck": [0.5, 0.7], ...}'  # the descent from another sizing

A sizing (obtick/cells/div2.py Sizing) is each stage's NMOS and PMOS width.  Each sizing is laid out by
the generator on the drive's rows (div2.ROWS, template v2), extracted by Magic (R+C) and measured at the
specification's target corner ([targets] corner of spec/obtick.toml) by the report's benches: fclk,max
(benches/fmax.py bisection, output into the drive's kit load inputs, [targets.drive_loads]) and the
energy per cycle at 1 GHz (suite.energy's bench: the cell's supply plus its clock pin's charge x VDD).
A sizing is admissible when it lays out (routes, meets the pin-access rule) and its area and energy
ratios to the kit sg13g2_dfrbp_1 toggle flop (the same energy bench) meet the family's targets
([targets.family.obt_div2] area_ratio_max, energy_ratio_max); among those the highest fclk,max wins.

The search: a coordinate descent from the start sizing, each move one stage's NMOS and PMOS width both
scaled by (1 +- step) on the kit's 5 nm grid (at the finest step also one side alone), steps
SEARCH_STEPS coarse to fine, each round keeping the best admissible sizing of the round's moves until
none improves fclk,max by more than the bisection's tolerance.  A start that misses only the energy target
(obt_div2_2 / _4 with drive 1's widths) walks toward it first: while no move of a round is admissible, the
move of lowest energy among those that lower it and keep the start's fclk,max (tolerance) is kept, until one is
admissible or none lowers the energy so (the run then ends on that sizing, its energy miss printed).  The
area does not rank (see better()).  Deterministic: no random draw.  Prints
one line per sizing tried, the winner as a SIZES entry of obtick/cells/div2.py, and the run's wall and
CPU seconds.
"""
import argparse
import concurrent.futures as cf
import dataclasses
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from obtick import access, build, cores, corners, extract, layout  # noqa: E402
from obtick.benches import celldata, dut, fmax as fmax_mod, report, run as run_mod, stimulus, suite, targets  # noqa: E402
from obtick.cells import div2 as D  # noqa: E402
from obtick.router import RoutingError  # noqa: E402
from obtick.template import TemplateError  # noqa: E402
from obtick.views import verilog  # noqa: E402

SEARCH_STEPS = (0.16, 0.08, 0.04)      # relative steps, coarse to fine
WIDTH_MIN = 0.30                       # um, the narrowest finger the search draws
BRACKET = (1.5e9, 2.6e9)               # Hz, the fclk,max bisection's start at the target corner (widened
                                       # by benches/fmax.py where fclk,max lies outside)


def _loads(drive):
    return 1 if drive == 1 else report.DRIVE_LOADS[f"obt_div2_{drive}"]


def laid_out(drive, s):
    """(CellDef, gdstk cell, info) of the sizing, or None where it does not route or misses pin access."""
    cdef = D.div2(drive, s)
    try:
        g, info = layout.build(cdef, check_access=True)
    except (RoutingError, TemplateError, access.AccessError):
        return None
    return cdef, g, info


def tag(s):
    return "_".join(f"{a:g}-{b:g}" for a, b in s.widths().values()).replace(".", "p")


def measure(drive, s, run):
    """{"sizing", "area", "sites", "tracks", "metal2", "fmax", "energy", "energy_clock"} of one sizing, or
    with "error" where it does not lay out."""
    got = laid_out(drive, s)
    out = {"sizing": {k: list(v) for k, v in s.widths().items()}}
    if got is None:
        return out | {"error": "does not route or misses the pin-access rule"}
    cdef, g, info = got
    name = cdef.name
    w = Path(run) / tag(s)
    build.write_gds(w / f"{name}.gds", [g])
    net = extract.extract(name, w / f"{name}.gds", w, "rc")
    (w / f"{name}.v").write_text(verilog.render(cdef))
    st = dut.Stage(name, net, extract.ports(net, name), celldata.roles(name), [w / f"{name}.v"], info)
    c = corners.get(targets.CORNER)
    tb = suite._tb([st], w)
    f = fmax_mod.fmax([st], c, w / "fmax", tb, jobs=1, progress=lambda m: None, bracket=BRACKET,
                      loads=_loads(drive))
    T = 1 / suite.ENERGY_FREQ
    r = run_mod.tran([st], c, stimulus.pulses(suite.ENERGY_FREQ, suite.ENERGY_PERIODS), w / "energy", "energy",
                     stimulus.FIRST_EDGE + (suite.ENERGY_PERIODS - suite.ENERGY_WINDOW - 0.25) * T, T / 200,
                     T / 50, tb=tb, probe=True)
    es = run_mod.energy_per_cycle(r, c.vdd, suite.ENERGY_WINDOW)
    ec = run_mod.clock_energy_per_cycle(r, c.vdd, T, suite.ENERGY_WINDOW)
    return out | {"area": info["area"], "sites": info["sites"], "tracks": info["template"].tracks,
                  "metal2": info["metal2"]["shapes"], "fmax": f.fmax if f.ok else float("nan"),
                  "energy": es + ec, "energy_clock": ec, "divides_1ghz": r.verdict.ok}


def kit_figures():
    """The kit toggle flop at the target corner: its area, its fclk,max (the report's, suite.REF_FMAX_BRACKET)
    and its energy per cycle by the same bench (one run)."""
    e = suite.energy(targets.REF, targets.CORNER, progress=lambda m: None)
    return {"area": dut.stage(targets.REF).info["area"], "fmax": suite.REF_FMAX_BRACKET[targets.CORNER][0],
            "energy": e["energy"], "energy_clock": e["energy_clock"]}


def judge(m, kit, area=True):
    """(problems, fclk,max ratio): the problems against the family's area and energy targets (the area's
    left out with area=False)."""
    if "error" in m:
        return [m["error"]], float("nan")
    tg = report._family("obt_div2_1", report.TARGETS)
    probs = []
    if area and m["area"] / kit["area"] > tg["area"]:
        probs.append(f"area {m['area'] / kit['area']:.3f}x > {tg['area']}x")
    if m["energy"] / kit["energy"] > tg["energy"]:
        probs.append(f"energy {m['energy'] / kit['energy']:.3f}x > {tg['energy']}x")
    if not m["divides_1ghz"]:
        probs.append("does not divide at 1 GHz")
    if m["fmax"] != m["fmax"]:
        probs.append("no fclk,max")
    return probs, m["fmax"] / kit["fmax"]


def better(a, b, kit):
    """a beats b: admissible and faster by more than the bisection's tolerance.  The area does not rank:
    every sizing of a drive lays out on the drive's rows (div2.ROWS; the sites are the rows', a width
    outside the template's band does not lay out), so no move changes it; a drive whose rows miss the area
    target (obt_div2_2 and _4) is still sized, the miss printed on every line and in the run's verdict."""
    pa, ra = judge(a, kit, area=False)
    pb, rb = judge(b, kit, area=False)
    if pa:
        return False
    return bool(pb) or ra > rb * (1 + fmax_mod.TOL)


def energy_only(m, kit):
    """m misses the energy target and nothing else the descent ranks (the area aside)."""
    probs = judge(m, kit, area=False)[0]
    return bool(probs) and all(p.startswith("energy ") for p in probs)


def closer(a, b, start, kit):
    """While no sizing of the round meets the energy target: a is nearer it than b (lower energy) and no
    slower than the run's start sizing `start` (fclk,max within the bisection's tolerance; the start, not
    the round's, so that the walk does not drift down a tolerance per round), so that the walk toward the
    target never trades fclk,max for energy."""
    return (energy_only(a, kit) and a["energy"] < b["energy"]
            and a["fmax"] >= start["fmax"] * (1 - fmax_mod.TOL))


def line(m, kit):
    head = " ".join(f"{k} {a:.3f}/{b:.3f}" for k, (a, b) in m["sizing"].items())
    if "error" in m:
        return f"{head}: {m['error']}"
    probs, ratio = judge(m, kit)
    return (f"{head}  {m['sites']} sites {m['tracks']} tr {m['metal2']} M2  fmax {m['fmax'] / 1e9:.3f} GHz "
            f"{ratio:.3f}x  energy {m['energy'] * 1e15:.1f} fJ ({m['energy_clock'] * 1e15:.1f} clock) "
            f"{m['energy'] / kit['energy']:.3f}x  {'ok' if not probs else '; '.join(probs)}")


def snap(v):
    return round(max(WIDTH_MIN, round(v / 0.005) * 0.005), 3)


def neighbours(s, step, sides=False):
    """Each stage scaled by (1 +- step) on both sides; with `sides` also one side alone."""
    out = []
    for k, (wn, wp) in s.widths().items():
        for f in (1 - step, 1 + step):
            moves = [(snap(wn * f), snap(wp * f))] + ([(snap(wn * f), wp), (wn, snap(wp * f))] if sides else [])
            for new in moves:
                if new != (wn, wp):
                    out.append(dataclasses.replace(s, **{k: new}))
    seen, uniq = set(), []
    for x in out:
        key = tuple(x.widths().items())
        if key not in seen:
            seen.add(key)
            uniq.append(x)
    return uniq


def search(drive, run, jobs, start=None, progress=print, steps=SEARCH_STEPS):
    kit = kit_figures()
    progress(f"kit {targets.REF} at {targets.CORNER}: {kit['area']:.2f} um2, fclk,max {kit['fmax'] / 1e9:.4f} GHz, "
             f"energy {kit['energy'] * 1e15:.1f} fJ ({kit['energy_clock'] * 1e15:.1f} clock pin)")
    seen = {}

    def key(s):
        return tuple(s.widths().items())

    def batch(ss):
        new = [s for s in ss if key(s) not in seen]
        with cf.ThreadPoolExecutor(jobs) as ex:
            for s, m in zip(new, ex.map(lambda s: measure(drive, s, run), new)):
                seen[key(s)] = m
                progress(line(m, kit))
        return [seen[key(s)] for s in ss]

    cur = start or D.SIZES[drive]
    best = first = batch([cur])[0]
    for step in steps:
        while True:
            cand = batch(neighbours(cur, step, sides=step == steps[-1]))
            top = best
            for m in cand:
                if better(m, top, kit):
                    top = m
            if top is best and energy_only(best, kit):
                for m in cand:
                    if closer(m, top, first, kit):
                        top = m
            if top is best:
                break
            best = top
            cur = D.Sizing(**{k: tuple(v) for k, v in best["sizing"].items()})
            progress(f"step {step}: now {line(best, kit)}")
    progress("best: " + line(best, kit))
    progress(f"SIZES[{drive}] = Sizing(" + ", ".join(f"{k}=({a:g}, {b:g})" for k, (a, b) in best["sizing"].items()) + ")")
    return best, kit


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("drive", type=int, choices=sorted(D.SIZES))
    ap.add_argument("--eval", action="store_true", help="measure the committed sizing (or --start) alone")
    ap.add_argument("--start", help="a sizing as JSON {stage: [wn, wp], ...}")
    ap.add_argument("--steps", default=",".join(f"{x:g}" for x in SEARCH_STEPS),
                    help="the descent's relative steps, coarse to fine (default %(default)s)")
    ap.add_argument("--jobs", type=int, default=cores.jobs())
    ap.add_argument("--run", default=str(build.BUILD / "size_div2"))
    a = ap.parse_args(argv)
    run = Path(a.run) / str(a.drive)
    start = D.Sizing(**{k: tuple(v) for k, v in json.loads(a.start).items()}) if a.start else None
    t0, c0 = time.time(), os.times()
    if a.eval:
        kit = kit_figures()
        m = measure(a.drive, start or D.SIZES[a.drive], run)
        print(line(m, kit))
        ok = not judge(m, kit)[0]
    else:
        best, kit = search(a.drive, run, a.jobs, start, steps=[float(x) for x in a.steps.split(',')])
        ok = not judge(best, kit)[0]
    c1 = os.times()
    cpu = (c1.children_user + c1.children_system + c1.user + c1.system
           - (c0.children_user + c0.children_system + c0.user + c0.system))
    print(f"{time.time() - t0:.0f} s wall, {cpu:.0f} s CPU (this process and its ngspice and magic runs), "
          f"load average {os.getloadavg()[0]:.1f} at the end")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
