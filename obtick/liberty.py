"""`obtick lib --corner typ|slow|fast|all`: characterize every cell and write lib/obtick_<corner>.lib."""
import json
import re
import os
import math
import time
from pathlib import Path

import jinja2
import numpy as np

from . import cli, corners, kit, libcompare as LC, libkit, spec, spice
from .build import BUILD
from . import cells as C
from . import template as T
from .charlib import bench, char, families

ROOT = Path(__file__).resolve().parent.parent
LIB_DIR = ROOT / "lib"
WORK = BUILD / "lib"


def _num(v):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "nan"
    return f"{float(v):.6g}"


_env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "views" / "templates"),
                          keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
_env.filters["num"] = _num
_env.filters["nums"] = lambda xs, sep=", ": sep.join(_num(x) for x in xs)


def lib_name(corner):
    return f"obtick_{corner.stem}"


def lib_path(corner, out=LIB_DIR):
    return Path(out) / f"{lib_name(corner)}.lib"


def area(cdef):
    """Cell area = LEF SIZE (width from the layout builder x row height)."""
    from . import layout
    _, info = layout.build(cdef)
    return round(info["width"] * T.CELL_H, 4)


def check_kit(corner, head):
    """The corner table and the bench thresholds must be the kit's, or the libraries do not match."""
    nom = head["nom"]
    if abs(nom["voltage"] - corner.vdd) > 1e-9 or abs(nom["temperature"] - corner.temp) > 1e-9:
        raise kit.KitError(f"kit Liberty {libkit.path(corner).name} is at {nom['voltage']} V {nom['temperature']} C, "
                           f"corner {corner.name} at {corner.vdd} V {corner.temp} C")
    a = {k: v for k, v, _ in head["attrs"]}
    lost = [f"{k}_{d}" for d in ("rise", "fall") for k in ("slew_lower_threshold_pct", "slew_upper_threshold_pct",
                                                              "input_threshold_pct", "output_threshold_pct")
            if f"{k}_{d}" not in a]
    if lost:
        raise kit.KitError(f"kit Liberty {libkit.path(corner).name} states no {', '.join(lost)}")
    for d in ("rise", "fall"):
        if (float(a[f"slew_lower_threshold_pct_{d}"]) / 100, float(a[f"slew_upper_threshold_pct_{d}"]) / 100) \
                != (bench.LO, bench.HI) or float(a[f"input_threshold_pct_{d}"]) != 50 \
                or float(a[f"output_threshold_pct_{d}"]) != 50:
            raise kit.KitError("kit Liberty thresholds differ from the benches' (20/50/80 %)")


# ------------------------------------------------------------------------------------------------
def _t2(rows, ax1, ax2):
    return {"index_1": ax1, "index_2": ax2, "rows": rows}


def _t1(vals, ax1):
    return {"index_1": ax1, "index_2": None, "rows": [vals]}


def _nan(v):
    return float("nan") if v is None else v


def _grid(rows):
    return [[_nan(v) for v in r] for r in rows]


def cell_model(cdef, data, axes, cell_area):
    fam_name, fam = families.of(cdef.name)
    sl, ld, cs = axes["slew"], axes["load"], axes["constraint"]
    outs = [p for p, d in cdef.pins.items() if d == "output"]
    ins = [p for p, d in cdef.pins.items() if d == "input"]
    pins = []
    for o in outs:
        timing, power = [], []
        for a in data["arcs"]:
            arc, tab = a["arc"], a["tables"]
            if arc.out != o:
                continue
            which = ["fall"] if arc.type == "clear" else ["rise"] if arc.type == "preset" else ["rise", "fall"]
            tables = []
            for d in which:
                tables.append((f"cell_{d}", libkit.DELAY, _t2(_grid(tab[f"cell_{d}"]), sl, ld)))
                tables.append((f"{d}_transition", libkit.DELAY, _t2(_grid(tab[f"{d}_transition"]), sl, ld)))
            timing.append({"related_pin": arc.related, "timing_sense": arc.sense, "timing_type": arc.type, "when": None,
                           "tables": tables})
            if arc.power:
                power.append({"related_pin": arc.related, "tables": [
                    (f"{d}_power", libkit.POWER, _t2(_grid(tab[f"{d}_power"]), sl, ld)) for d in which]})
        pins.append({"name": o, "direction": "output", "clock": False, "function": fam.functions.get(o),
                     "min_capacitance": ld[0], "max_capacitance": ld[-1], "timing": timing, "power": power})
    for p in ins:
        caps = data["caps"].get(p)
        if caps is None:
            raise char.CharError(f"{cdef.name}: no bench measures the capacitance of input {p}")
        rise = [caps["rise"].get(i) for i in range(len(sl))]
        fall = [caps["fall"].get(i) for i in range(len(sl))]
        rv, fv = [v for v in rise if v is not None], [v for v in fall if v is not None]
        last = data["max_slew"].get(p)
        pin = {"name": p, "direction": "input", "clock": p == fam.clock, "function": None,
               "max_transition": sl[-1] if last is None else sl[last],
               "rise_capacitance": float(np.mean(rv)) if rv else None,
               "fall_capacitance": float(np.mean(fv)) if fv else None,
               "rise_range": (min(rv), max(rv)) if rv else (None, None),
               "fall_range": (min(fv), max(fv)) if fv else (None, None), "timing": [], "power": []}
        pin["capacitance"] = (pin["rise_capacitance"] + pin["fall_capacitance"]) / 2 if rv and fv else None
        for pu in fam.pulses:                       # tables of nan when this run did not search them
            if pu.pin != p:
                continue
            tables = []
            for pol, d in (("high", "rise"), ("low", "fall")):
                if getattr(pu, pol) is not None:
                    vals = data["mpw"].get((p, pol)) or [None] * len(cs)
                    tables.append((f"{d}_constraint", libkit.MPW, _t1([_nan(v) for v in vals], cs)))
            pin["timing"].append({"related_pin": p, "timing_sense": None, "timing_type": "min_pulse_width", "when": None,
                                  "tables": tables})
        groups = {}
        for k_i, ch in enumerate(fam.checks):
            if ch.pin != p:
                continue
            tab = data.get("check_tab", {}).get(k_i)
            g = groups.setdefault((ch.related, families.timing_type(ch), ch.when), [])
            g.append((f"{ch.edge}_constraint", libkit.CONSTRAINT,
                      _t2(_grid(tab) if tab else [[float("nan")] * len(cs) for _ in cs], cs, cs)))
        for (rel, ttype, when), tables in groups.items():
            pin["timing"].append({"related_pin": rel, "timing_sense": None, "timing_type": ttype, "when": when,
                                  "tables": sorted(tables)})
        pas = {d: data["passive"].get((p, d)) for d in ("rise", "fall")}
        if any(pas.values()):
            pin["power"].append({"related_pin": None, "tables": [
                (f"{d}_power", libkit.PASSIVE, _t1([_nan(pas[d].get(i)) for i in range(len(sl))], sl))
                for d in ("rise", "fall") if pas[d]]})
        pins.append(pin)
    for p, f in fam.internal.items():               # state variables that other ff groups name
        if p in cdef.pins:
            raise char.CharError(f"{cdef.name}: internal pin {p} is also a port")
        pins.append({"name": p, "direction": "internal", "clock": False, "function": f, "timing": [], "power": []})
    states = []
    order = ins + outs
    for key, vals in sorted(data["leak"].items(), key=lambda kv: [dict(kv[0]).get(p, 0) for p in order]):
        st = dict(key)
        states.append(("&".join(p if st[p] else f"!{p}" for p in order if p in st), float(np.mean(vals))))
    ff = [{"names": ",".join(names), "attrs": dict(attrs)} for names, attrs in fam.ff]
    comments = [fam.comment.format(H=families.H, **cdef.params)] if fam.comment else []
    for p in ins:
        for st in sorted({ch.state for ch in fam.checks if ch.pin == p and ch.state}):
            ch = next(ch for ch in fam.checks if ch.pin == p and ch.state == st)
            comments.append(f"{p} setup/hold: measured at the rising {ch.related} edge that samples {p}, {st}"
                            + (f' (when : "{ch.when}")' if ch.when else "")
                            + f"; OpenSTA applies them at every {ch.related} edge")
    for n in data.get("nonmonotonic", []):
        k = n["key"]
        if len(k) == 4 and isinstance(k[2], str):       # (cell, pulse, "high"|"low", i)
            pu = fam.pulses[k[1]]
            what = f"{pu.pin} min_pulse_width {k[2]} at constraint index {k[3]}"
        else:                                           # (cell, check, i, j)
            ch = fam.checks[k[1]]
            what = f"{ch.pin} {ch.kind} {ch.edge} at constraint index ({k[2]}, {k[3]})"
        comments.append(f"search: {what}: pass/fail not monotonic ({char.describe_nonmonotonic(n)})")
    for p, last in sorted(data["max_slew"].items()):
        comments.append(f"{p} slews above {sl[last]:g} ns make the output glitch or miss an edge: max_transition "
                        f"of {p} is {sl[last]:g} ns; table rows above it are extrapolated from the two below")
    return {"name": cdef.name, "area": cell_area, "footprint": fam.footprint,
            "leakage": float(np.mean([v for _, v in states])) if states else float("nan"),
            "leakage_states": states, "ff": ff, "pins": pins,
            "comments": comments}


ONE_RUN = "in one run of obtick lib with every cell of the library"
# Simulation budget of a corner, as a count of ngspice time points (never seconds: the count is the same on
# any machine and for any --jobs; charlib.char counts every run's points, a saved state once).  "full": a whole
# corner (the Made line of lib/obtick_<corner>.lib); "seeded": CI's regeneration of it (regenerate: the
# searches seeded from the committed values).  The specification's (liberty.point_budget_*): a change to the
# engine or the benches that simulates more must raise them there, in sight.
POINT_BUDGET = {"full": dict(spec.get("liberty.point_budget_full")),
                "seeded": dict(spec.get("liberty.point_budget_seeded"))}
# One corner of every cell on one core (tools/char_bench.py, recorded in reports/liberty.md): a target, judged
# on the recorded run, never timed in CI.
ONE_CORE_TARGET_S = spec.get("liberty.one_core_corner_s_max")
_POINTS = re.compile(r"\b(\d+) ngspice runs, (\d+) time points\b")


def made_counts(made):
    """(runs, time points) stated in a Made line, or None."""
    m = _POINTS.search(made or "")
    return (int(m.group(1)), int(m.group(2))) if m else None


def point_budget_failures(corner, made, kind):
    """One line if the Made line's count of time points is over POINT_BUDGET[kind][corner], or states none."""
    got = made_counts(made)
    if got is None:
        return [f"{corner}: the Made line states no count of time points: {made!r}"]
    budget = POINT_BUDGET[kind][corner]
    if got[1] > budget:
        return [f"{corner}: {got[1]} time points ({kind}), over the budget of {budget} (liberty.POINT_BUDGET)"]
    return []


def made_line(text):
    """The 'Made:' line of a Liberty header: how the file was characterized."""
    m = re.search(r"^ Made: (.*)$", text, re.M)
    return m.group(1) if m else None


def run_line(corner, cell_names=None, command=None):
    """The header's Run line: the command (default: the obtick lib command, without --jobs: the file is the
    same for any number), the day and the commit it ran on (liberty.made_line says how much it simulated)."""
    cmd = command or f"obtick lib --corner {corner.name}" + (f" --cells {','.join(cell_names)}" if cell_names else "")
    return f"`{cmd}` on {time.strftime('%Y-%m-%d')}, commit {_commit()}"


def _commit():
    """The checkout's commit, '+changes' where its files differ from it, or 'unknown' outside a git checkout."""
    import subprocess
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=60)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def run_of(text):
    """The 'Run:' line of a Liberty header, or None."""
    m = re.search(r"^ Run: (.*)$", text, re.M)
    return m.group(1) if m else None


CELL_GROUP = re.compile(r"^  cell \((\S+)\) \{\n.*?^  \}\n", re.M | re.S)


def merge(old, new):
    """`old` (a whole corner) with the cell groups of `new` (a run of some cells) put in place of its own, or
    added after them; the Made and Run lines say which cells came from which run.  Returns (text, replaced
    cells, added cells)."""
    got = {m.group(1): m.group(0) for m in CELL_GROUP.finditer(new)}
    if not got:
        raise ValueError("the new run holds no cell")
    have = [m.group(1) for m in CELL_GROUP.finditer(old)]
    if not have:
        raise ValueError("the file to merge into holds no cell")
    text = CELL_GROUP.sub(lambda m: got.get(m.group(1), m.group(0)), old)
    added = [c for c in got if c not in have]
    if added:
        last = list(CELL_GROUP.finditer(text))[-1]
        text = text[:last.end()] + "".join(got[c] for c in added) + text[last.end():]
    replaced = [c for c in got if c in have]
    made = (f"merged: cells {', '.join(got)} from {made_line(new)}; every other cell from {made_line(old)}")
    run = f"{run_of(new)}; every other cell: {run_of(old) or 'not stated'}"
    text = re.sub(r"^ Made: .*$", lambda m: f" Made: {made}", text, count=1, flags=re.M)
    if run_of(text) is not None:
        text = re.sub(r"^ Run: .*$", lambda m: f" Run: {run}", text, count=1, flags=re.M)
    else:
        text = re.sub(r"^( Made: .*)$", lambda m: m.group(1) + f"\n Run: {run}", text, count=1, flags=re.M)
    return text, replaced, added


def render(corner, models, head, made="not stated", run="not stated"):
    lib = {"name": lib_name(corner), "corner": corner.describe(), "corner_name": corner.name, "made": made,
           "run": run,
           "models": f"cornerMOSlv.lib {corner.lib}", "kit": libkit.path(corner).name,
           "attrs": head["attrs"], "opcond": head["opcond"], "templates": head["templates"], "cells": models}
    return _env.get_template("liberty.lib.j2").render(lib=lib)


def generate(corner, cell_names=None, out=LIB_DIR, work=WORK, progress=print, columns=None,
             phases=("arcs", "leak", "pulses", "checks"), axes=None, jobs=1, nets=None, stats=None,
             command=None, seed_from=None):
    """Characterize and render one corner with `jobs` ngspice processes (the text does not depend on
    `jobs`); returns (text, seconds).  Writes the file unless out is None.  stats: a dict that gets the
    counts of char.characterize (runs, points, and points and seconds per phase and cell).  seed_from: a
    Liberty text whose min_pulse_width and constraint values seed the searches (seeds); such a run never
    writes lib/ (the committed files come from unseeded runs) and its Made line says it was seeded."""
    if seed_from is not None and out is not None:
        raise ValueError("a run seeded from a committed file does not write lib/: give out=None")
    head = libkit.header(corner)
    check_kit(corner, head)
    axes = axes or libkit.axes(corner)
    sel = [C.get(n) for n in cell_names] if cell_names else list(C.CELLS.values())
    progress(f"{corner.name}: characterizing {len(sel)} cells ({corner.describe()})")
    run = run_line(corner, cell_names, command)  # the commit as the run starts (it may write lib/ itself)
    stats = {} if stats is None else stats
    seeded = seeds(seed_from, [c.name for c in sel], axes) if seed_from is not None else None
    data, secs = char.characterize(corner, axes, [c.name for c in sel], Path(work), progress, columns,
                                   phases, seeded, jobs=jobs, stats=stats, nets=nets)
    models = [cell_model(c, data[c.name], axes, area(c)) for c in sel]
    if cell_names or columns is not None or len(phases) < 4:
        made = (f"a partial run (cells {', '.join(c.name for c in sel)}; phases {', '.join(phases)}"
                f"{'; load columns ' + str(tuple(columns)) if columns is not None else ''}), "
                f"{stats['runs']} ngspice runs, {stats['points']} time points"
                f"{LC.SEEDED_NOTE if seeded is not None else ''}")
    else:
        made = (f"{ONE_RUN} ({len(sel)} cells, {stats['runs']} ngspice runs, {stats['points']} time points"
                f"{LC.SEEDED_NOTE if seeded is not None else ''})")
    text = render(corner, models, head, made, run)
    if stats.get("memo_hits"):
        progress(f"{corner.name}: {stats['memo_hits']} of {stats['runs']} runs read back from the memo (build/memo: the "
                 "same decks simulated before, by this command stopped midway or by another)")
    if out is not None:
        p = lib_path(corner, out)
        p.parent.mkdir(parents=True, exist_ok=True)
        if cell_names and columns is None and len(phases) == 4 and p.exists():
            text, replaced, added = merge(p.read_text(), text)
            progress(f"{corner.name}: {p.name}: replaced cells {', '.join(replaced) or '-'}"
                     + (f", added {', '.join(added)}" if added else "") + "; every other cell kept as it was")
        p.write_text(text)
        progress(f"{corner.name}: wrote {p.relative_to(ROOT) if p.is_relative_to(ROOT) else p} in {secs:.0f} s")
        if columns is None and not cell_names:      # a full run: its time goes in the report
            from . import libreport
            Path(work).mkdir(parents=True, exist_ok=True)
            (Path(work) / f"{corner.name}_time.json").write_text(json.dumps(
                {"corner": corner.name, "seconds": secs, "cells": len(sel), "cpus": libreport.cpus(), "jobs": jobs,
                 "runs": stats["runs"], "points": stats["points"],
                 "points_by_phase_and_cell": {f"{ph}/{c}": n for (ph, c), n in sorted(stats["tally"].items())},
                 "seconds_by_phase_and_cell": {f"{ph}/{c}": round(n, 1) for (ph, c), n in sorted(stats["seconds"].items())},
                 "load_1min_at_end": round(os.getloadavg()[0], 1)}))
    return text, secs


# ------------------------------------------------------------------------------------------------
# CI regenerates every committed corner in full (every cell, load column, phase and constraint index) with
# each search seeded from the committed value, and compares the text with the committed file line by line
# (libcompare.regen_differences): a stale, hand-edited or damaged file fails.
def seeds(text, cell_names, axes):
    """The committed min_pulse_width and constraint values of `text`, keyed as the searches key them
    (char.Run.pulse_items, check_items): {"pulses": {(cell, pulse, 'high'|'low', i): ns},
    "checks": {(cell, check, i, j): ns}}; entries that are nan or absent give no seed."""
    try:
        flat = LC.flatten(text)
    except (ValueError, IndexError) as e:
        raise ValueError(f"the file to seed from does not parse as Liberty: {type(e).__name__}: {e}") from None
    n = len(axes["constraint"])
    pulses, checks = {}, {}
    for c in cell_names:
        fam = families.of(c)[1]
        for p_i, pu in enumerate(fam.pulses):
            for pol, d in (("high", "rise"), ("low", "fall")):
                for i in range(n):
                    v = flat.get(f"{c}/{pu.pin}/timing({pu.pin},min_pulse_width)/{d}_constraint[0][{i}]")
                    if getattr(pu, pol) is not None and v is not None and not math.isnan(v):
                        pulses[(c, p_i, pol, i)] = v
        for k_i, ch in enumerate(fam.checks):
            for i in range(n):
                for j in range(n):
                    v = flat.get(f"{c}/{ch.pin}/timing({ch.related},{families.timing_type(ch)})/{ch.edge}_constraint[{i}][{j}]")
                    if v is not None and not math.isnan(v):
                        checks[(c, k_i, i, j)] = v
    return {"pulses": pulses, "checks": checks}


def regenerate(corner, committed, work=WORK, progress=print, jobs=1, stats=None, nets=None):
    """CI's regeneration of a committed corner: every cell, load column, phase and constraint index, the
    searches seeded from `committed`; returns (text, seconds)."""
    return generate(corner, None, out=None, work=work, progress=progress, jobs=jobs, stats=stats, nets=nets,
                    seed_from=committed)


def regen_failures(corner, committed, regenerated):
    """One line per way the committed corner is not what a full run writes: not made in one run
    (made_line), or any line of it not equal to the regenerated text (libcompare.regen_differences)."""
    made = made_line(committed)
    fails = [] if made and made.startswith(ONE_RUN) and LC.SEEDED_NOTE not in made else \
        [f"{corner.name}: the committed file is not made {ONE_RUN} (unseeded): Made: {made}"]
    return fails + [f"{corner.name}: {d}" for d in LC.regen_differences(committed, regenerated)]


def constraints_at_largest_clock_slew(corner, cell, work=WORK, progress=print, gds_dir=None, proof=False, jobs=1):
    """The setup/hold/recovery/removal searches of one cell, as a full characterization runs them, at the
    fastest constrained slew and the largest constraint-axis related (clock) slew at which the cell's arcs
    work (the arcs are simulated at load column 0 to find it, as a full run limits its slews).  Returns
    ({(cell, check index, i, j): ns}, related slew in ns), and with `proof` also
    charlib.char.Run.edge_proof of every value found (1.5 search steps inside and outside, and the
    rising edges before and after the edge under test).  Raises charlib.char.CharError where a search
    finds no pass/fail boundary."""
    axes = libkit.axes(corner)
    fam = families.of(cell)[1]
    nets = char.netlists([cell], Path(work) / corner.name, **({"gds_dir": gds_dir} if gds_dir else {}))
    with char.Run(corner, axes, [cell], Path(work), progress, columns=(0,), nets=nets, jobs=jobs) as run:
        run.run_arcs()
        idx = axes["constraint"]
        j = max(k for k, sr in enumerate(idx) if all(run.slew_ok(cell, ch.related, sr) for ch in fam.checks))
        items = run.check_items({(0, j)})
        got = run.search(items, char.CHECK_RANGE, "checks") if items else {}
        if not proof:
            return got, idx[j]
        return got, idx[j], run.edge_proof(items, got, 1.5 * char.step(char.CHECK_RANGE))


def _cmd(a):
    names = list(corners.CORNERS) if a.corner == "all" else [a.corner]
    try:
        sel = [corners.get(n) for n in names]
    except corners.UnknownCorner as e:
        raise RuntimeError(e.args[0]) from None
    cells = a.cells.split(",") if a.cells else None
    if cells:
        for n in cells:
            C.get(n)
    if a.jobs is None:
        a.jobs = spice.default_jobs()
    if a.jobs < 1:
        raise RuntimeError(f"--jobs {a.jobs}: give 1 or more ngspice processes")
    t0 = time.time()
    if a.report:
        from . import libreport
        bad = libreport.write(names, WORK)
        return 1 if any(libreport.disagreements(r) for r in bad.values()) else 0
    if a.check:
        bad = 0
        if cells:
            raise RuntimeError("--check regenerates whole corners: give no --cells")
        for c in sel:
            p = lib_path(c, a.out)
            if not p.exists():
                raise RuntimeError(f"{p} does not exist (run 'obtick lib --corner {c.name}')")
            committed = p.read_text()
            try:
                text, secs = regenerate(c, committed, jobs=a.jobs)
            except ValueError as e:             # a committed file that cannot seed a run cannot pass either
                print(f"{c.name}: FAIL: {p.name}: {e}")
                bad += 1
                continue
            kept = WORK / f"{c.name}_regenerated.lib"
            kept.parent.mkdir(parents=True, exist_ok=True)
            kept.write_text(text)
            fails = regen_failures(c, committed, text)
            for f in fails[:20]:
                print(f)
            if len(fails) > 20:
                print(f"{c.name}: {len(fails) - 20} more differences (regenerated file: {kept})")
            print(f"{c.name}: {'PASS' if not fails else 'FAIL'}: {p.name} regenerated in full in {secs:.0f} s, "
                  f"{'equal' if not fails else f'{len(fails)} difference(s)'} (kept in {kept})")
            bad += len(fails)
        return 1 if bad else 0
    for c in sel:
        generate(c, cells, a.out, jobs=a.jobs)
    print(f"obtick lib: {', '.join(names)} in {time.time() - t0:.0f} s")
    return 0


@cli.register
def add(sub):
    p = sub.add_parser("lib", help="characterize every cell with ngspice and write lib/obtick_<corner>.lib")
    p.add_argument("--corner", required=True, help="typ, slow, fast or all")
    p.add_argument("--cells", help="comma-separated cell names (default: every cell)")
    p.add_argument("--out", type=Path, default=LIB_DIR, help="folder for the .lib files (default lib/)")
    p.add_argument("--jobs", type=int, default=None,
                   help="ngspice processes per corner (default: the cores this process may use); the file is "
                        "the same for any number")
    p.add_argument("--check", action="store_true",
                   help="do not write: regenerate each corner in full (searches seeded from the committed values) "
                        "and compare it with the committed file, line by line")
    p.add_argument("--report", action="store_true",
                   help="do not characterize: time one path per cell with OpenSTA and ngspice, write reports/liberty.md")
    p.set_defaults(func=_cmd)
