#!/usr/bin/env python3
"""Size a clock buffer obt_divbuf_<drive> against the kit's sg13g2_buf_<drive>, on the extracted cell.

    python tools/size_divbuf.py 4 [--jobs N] [--run DIR]                  # the search
    python tools/size_divbuf.py 4 --eval 2,0.37,0.84,4,0.74,1.12         # one sizing, every figure
    python tools/size_divbuf.py 4 --start 1,0.74,1.24,5,0.6,0.9          # the descent from one sizing

A sizing (obtick/cells/divbuf.py Sizing) is the predriver's fingers and NMOS / PMOS finger widths and
the output stage's.  Each sizing is laid out by the generator (template v2; where pin A misses the
pin-access rule, a Metal2 spine for A is tried in each supply column), extracted by Magic (R+C), and
run through the report's buffer bench (obtick/benches/function.py buffer(): a 250 MHz clock through the
kit sg13g2_buf_2 into A, X loaded by one kit sg13g2_inv_4 input plus the stated load of
spec/obtick.toml [drivers] load_f) at each corner of [drivers.kit] corners, beside the kit buffer on
the same bench in the same run.  A sizing meets the specification when function.kit_problems and
function.balance_problems find nothing (the verdict of tests/test_06_cells.py): its area and its input
capacitance at most the kit buffer's, each of its four figures (delay rise, delay fall, slew rise, slew
fall) at most the kit buffer's slower edge of that figure, rise and fall balanced within [drivers]
balance_delay_max / balance_slew_max.

The search: the finger split of the kit buffer's gate columns (the same cell width), then a coordinate
descent over the four widths on the kit's 5 nm grid, from the kit buffer's own widths, in steps of
SEARCH_STEPS um, each round keeping the sizing with the best score (judge(): within the balance and
input-capacitance limits first, then the worst of its figures over the kit's slower edge) until no step
improves it.  Deterministic: no random
draw.  Prints one line per sizing tried and the winning SIZES entry of obtick/cells/divbuf.py.  Every
sizing is a layout, an extraction and one ngspice run per corner (a few seconds each, --jobs at once).
"""
import argparse
import concurrent.futures as cf
import dataclasses
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from obtick import access, build, cores, extract, kitref, layout  # noqa: E402
from obtick.benches import celldata, dut, function as F  # noqa: E402
from obtick.cells import divbuf as D  # noqa: E402
from obtick.router import RoutingError  # noqa: E402
from obtick.template import TemplateError  # noqa: E402
from obtick.views import verilog  # noqa: E402

FIGURES = F.KIT_FIGURES
CIN = ("cin_rise", "cin_fall", "cin")
SEARCH_STEPS = (0.04, 0.02, 0.01)      # um, the coordinate descent's steps, coarse to fine

# um, the outer bounds of the search's widths; a width the template cannot draw beside the others (its
# bands and channel tracks, obtick/template.py) is refused by routed()
WIDTH_RANGE = {"n": (0.30, 1.20), "p": (0.30, 1.60)}


def corners():
    return list(celldata.BESIDE_KIT["corners"])


def routed(drive, s):
    """(CellDef, gdstk cell, build info) of the sizing laid out: with its own route settings, else without any,
    else with a Metal2 spine for A in each supply column (from the NMOS pad row to the highest level of the
    cell's fewest-track template); None where none routes and meets the pin-access rule."""
    bare = dataclasses.replace(s, route={})
    try:
        top = layout.T.of(D.divbuf(drive, bare)).level_p
    except TemplateError:
        return None
    supply = [i for i, c in enumerate(D.divbuf(drive, bare).columns()) if c["kind"] == "sd" and c["p"] == "VDD"]
    tries = ([dict(s.route)] if s.route else []) + [{}] + [{"spines": {"A": [i, -1, top]}} for i in supply]
    for rt in tries:
        cdef = D.divbuf(drive, dataclasses.replace(s, route=rt))
        try:
            gcell, info = layout.build(cdef, check_access=False)
        except (RoutingError, TemplateError):
            continue
        if min(info["access"].values()) >= access.MIN_AP:
            return cdef, gcell, info
    return None


def measure(drive, s, run, jobs=1):
    """Every figure of one sizing: {"sizing", "area", "sites", "metal2", corner: {figure: s}} or with
    "error" where it does not lay out."""
    got = routed(drive, s)
    if got is None:
        return {"sizing": s, "error": "does not route or misses the pin-access rule"}
    cdef, gcell, info = got
    name = cdef.name
    tag = f"{s.pre}_{s.pre_n:g}_{s.pre_p:g}_{s.out}_{s.out_n:g}_{s.out_p:g}".replace(".", "p")
    w = Path(run) / tag
    build.write_gds(w / f"{name}.gds", [gcell])
    net = extract.extract(name, w / f"{name}.gds", w, "rc")
    (w / f"{name}.v").write_text(verilog.render(cdef))
    st = dut.Stage(name, net, extract.ports(net, name), celldata.roles(name), [w / f"{name}.v"], info)
    load = celldata.BUFFER_LOAD[name]
    out = {"sizing": cdef.params["sizing"], "route": cdef.params.get("route", {}), "area": info["area"],
           "sites": info["sites"], "tracks": info["template"].tracks, "metal2": info["metal2"]["shapes"]}
    with cf.ThreadPoolExecutor(jobs) as ex:
        res = dict(zip(corners(), ex.map(lambda c: F.buffer(name, c, w / c, st=st, load=load), corners())))
    for c, o in res.items():
        out[c] = {k: o.figures[k] for k in FIGURES + CIN}
        out[c]["ok"] = o.ok
        out[c]["problems"] = o.problems
    return out


def kit_figures(drive, run, jobs=1):
    ref = kitref.DRIVER_REFS[f"obt_divbuf_{drive}"]
    load = celldata.BUFFER_LOAD[f"obt_divbuf_{drive}"]
    with cf.ThreadPoolExecutor(jobs) as ex:
        res = dict(zip(corners(), ex.map(lambda c: F.buffer(ref, c, Path(run) / ref / c, load=load), corners())))
    return {"cell": ref, "area": kitref.area(ref), **{c: {k: o.figures[k] for k in FIGURES + CIN} for c, o in res.items()}}


def judge(m, kit):
    """(problems, score) of one sizing against the kit buffer: the problems are function.kit_problems' and
    balance_problems' (the verdict of tests/test_06_cells.py); the score (lower is better) is the pair
    (the excess over their limits of the balance terms and of the input capacitance, summed; the worst of
    the four figures over the kit's slower edge of that figure): a sizing within those limits beats every
    other."""
    if "error" in m:
        return [m["error"]], (float("inf"), float("inf"))
    lim = celldata.BUFFER_BALANCE
    probs = F.kit_problems({c: m[c] for c in corners()}, {c: kit[c] for c in corners()}, m["area"], kit["area"],
                           kit["cell"])
    excess, worst = 0.0, 0.0
    for c in corners():
        probs += [f"{c} {p}" for p in F.balance_problems(*(m[c][f] for f in FIGURES))]
        for kind in ("delay", "slew"):
            excess += max(0.0, F.imbalance(m[c][f"{kind}_rise"], m[c][f"{kind}_fall"]) - lim[kind])
            slower = max(kit[c][f"{kind}_rise"], kit[c][f"{kind}_fall"])
            worst = max(worst, m[c][f"{kind}_rise"] / slower, m[c][f"{kind}_fall"] / slower)
        excess += max(0.0, m[c]["cin"] / kit[c]["cin"] - celldata.BESIDE_KIT["cin_ratio_max"])
    return probs, (round(excess, 6), worst)


def line(m, kit):
    probs, score = judge(m, kit)
    s = m["sizing"]
    s = s if isinstance(s, dict) else dataclasses.asdict(s)
    head = (f"pre {s['pre']} x {s['pre_n']:.3f}/{s['pre_p']:.3f}  out {s['out']} x {s['out_n']:.3f}/"
            f"{s['out_p']:.3f}")
    if "error" in m:
        return f"{head}: {m['error']}"
    figs = "  ".join(f"{c} " + "/".join(f"{m[c][f] * 1e12:.1f}" for f in FIGURES) + f" {m[c]['cin'] * 1e15:.2f}fF"
                     for c in corners())
    return f"{head}  {m['area']:.2f} um2 {m.get('tracks', '-')} tr {m.get('metal2', '-')} M2  {figs}  score {score[0]:.3f} {score[1]:.3f}  {'MEETS' if not probs else '; '.join(probs[:2])}"


def kit_widths(ref):
    """{(stage, kind): total width in um} of a kit buffer from the kit's SPICE netlist: stage "pre" the devices
    gated by A, "out" the others; kind "n" / "p"."""
    out = {}
    for ln in kitref.kit_subckts([ref]).splitlines():
        f = ln.split()
        if not f or not f[0].upper().startswith(("X", "M")):
            continue
        w = next(x for x in f if x.lower().startswith("w=")).split("=")[1]
        um = float(re.sub(r"[a-z]+$", "", w)) * {"u": 1, "n": 1e-3}[re.search(r"[a-z]$", w).group(0)]
        key = ("pre" if f[2] == "A" else "out", "p" if "pmos" in ln else "n")
        out[key] = out.get(key, 0.0) + um
    return out


def snap5(v, side):
    lo, hi = WIDTH_RANGE[side]
    return round(min(max(round(v / 0.005) * 0.005, lo), hi), 3)


def neighbours(s, step):
    """Every sizing one step away in one width, or in two widths at once (either sign each): a minimax
    score has corners that single steps cannot leave."""
    keys = (("pre_n", "n"), ("pre_p", "p"), ("out_n", "n"), ("out_p", "p"))
    moves = [{k: d} for k, _ in keys for d in (-step, step)]
    moves += [{a: da, b: db} for i, (a, _) in enumerate(keys) for b, _ in keys[i + 1:]
              for da in (-step, step) for db in (-step, step)]
    out = []
    for mv in moves:
        ch = {}
        for k, d in mv.items():
            v = round(round((getattr(s, k) + d) / 0.005) * 0.005, 3)
            lo, hi = WIDTH_RANGE[dict(keys)[k]]
            if not lo - 1e-9 <= v <= hi + 1e-9:
                break
            ch[k] = v
        else:
            out.append(dataclasses.replace(s, **ch, route={}))
    return out


def parse(text):
    v = text.split(",")
    return D.Sizing(int(v[0]), float(v[1]), float(v[2]), int(v[3]), float(v[4]), float(v[5]))


def search(drive, run, jobs, progress=print, start=None):
    kit = kit_figures(drive, run, jobs)
    progress(f"kit {kit['cell']}: {kit['area']:.2f} um2  " + "  ".join(
        f"{c} " + "/".join(f"{kit[c][f] * 1e12:.1f}" for f in FIGURES) + f" {kit[c]['cin'] * 1e15:.2f}fF"
        for c in corners()) + "  (delay rise/fall, slew rise/fall in ps, input capacitance)")
    ref = kitref.DRIVER_REFS[f"obt_divbuf_{drive}"]
    seen = {}

    def key(s):
        return (s.pre, s.pre_n, s.pre_p, s.out, s.out_n, s.out_p)

    def batch(ss):
        ss = [s for s in ss if key(s) not in seen]
        with cf.ThreadPoolExecutor(jobs) as ex:
            for s, m in zip(ss, ex.map(lambda s: measure(drive, s, run), ss)):
                seen[key(s)] = m
                progress(line(m, kit))
    # starts: the committed sizing, and the kit buffer's own finger widths at every split of its gate columns
    k0 = D.SIZES[drive]
    cols = k0.pre + k0.out
    kw = kit_widths(ref)
    starts = [start] if start else [dataclasses.replace(k0, route={})] + [
        D.Sizing(p, snap5(kw["pre", "n"] / p, "n"), snap5(kw["pre", "p"] / p, "p"), cols - p,
                 snap5(kw["out", "n"] / (cols - p), "n"), snap5(kw["out", "p"] / (cols - p), "p"))
        for p in range(1, cols // 2 + 1)]
    batch(starts)
    best = min((seen[key(s)] for s in starts), key=lambda m: judge(m, kit)[1])
    for step in SEARCH_STEPS:
        while True:
            cur = D.Sizing(**{k: best["sizing"][k] for k in ("pre", "pre_n", "pre_p", "out", "out_n", "out_p")})
            batch(neighbours(cur, step))
            cand = min([seen[key(s)] for s in neighbours(cur, step)] + [best], key=lambda m: judge(m, kit)[1])
            if not judge(cand, kit)[1] < judge(best, kit)[1]:
                break
            best = cand
    progress("best: " + line(best, kit))
    progress(f"SIZES[{drive}] = D.Sizing({', '.join(repr(best['sizing'][k]) for k in ('pre', 'pre_n', 'pre_p', 'out', 'out_n', 'out_p'))}, {best['route']!r})")
    return best, kit, judge(best, kit)[0]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("drive", type=int, choices=sorted(D.SIZES))
    ap.add_argument("--eval", help="one sizing: pre,pre_n,pre_p,out,out_n,out_p")
    ap.add_argument("--start", help="descend from this sizing (pre,pre_n,pre_p,out,out_n,out_p) alone")
    ap.add_argument("--jobs", type=int, default=cores.jobs())
    ap.add_argument("--run", default=str(build.BUILD / "size_divbuf"))
    a = ap.parse_args(argv)
    run = Path(a.run) / str(a.drive)
    t0, c0 = time.time(), os.times()
    if a.eval:
        s = parse(a.eval)
        kit = kit_figures(a.drive, run, a.jobs)
        print(line(kit | {"sizing": {"pre": 0, "pre_n": 0, "pre_p": 0, "out": 0, "out_n": 0, "out_p": 0}}, kit))
        m = measure(a.drive, s, run, a.jobs)
        print(line(m, kit))
        ok = not judge(m, kit)[0]
    else:
        _, _, probs = search(a.drive, run, a.jobs, start=parse(a.start) if a.start else None)
        ok = not probs
    c1 = os.times()
    cpu = c1.children_user + c1.children_system + c1.user + c1.system - (c0.children_user + c0.children_system + c0.user + c0.system)
    print(f"{time.time() - t0:.0f} s wall, {cpu:.0f} s CPU (this process and its ngspice and magic runs), "
          f"load average {os.getloadavg()[0]:.1f} at the end")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
