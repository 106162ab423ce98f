"""`obtick static|fmax|selfosc|sens|energy|report`: divider measurements on the extracted
netlists, each beside the kit sg13g2_dfrbp_1 toggle flop measured by the same bench.

Each command prints a table and writes a short Markdown report (default under reports/);
`obtick report CELL` runs them all at typ and slow and writes reports/<cell>.md.
Set OBTICK_JOBS (default: the cores this process may run on) for the number of parallel ngspice runs.
"""
import json
import os
import time
from pathlib import Path

from . import cli, corners, kitref
from .benches import report as R
from .benches import sens as sens_mod
from .benches import suite

REF = kitref.REF_CELL
DEFAULT_FREQS = "0.1e9:8e9"
DEFAULT_POINTS = 8


def _specs(a):
    return [a.cell] + ([] if a.no_ref or a.cell == REF else [REF])


def _emit(a, title, what, header, rows, notes=()):
    import time
    from .liberty import _commit
    run = (f"Run: `obtick {what} {a.cell} --corner {a.corner}` on {time.strftime('%Y-%m-%d')}, commit {_commit()}.")
    lines = [f"# {title}", "", run, "", *notes, "", "| " + " | ".join(header) + " |",
             "|---" * len(header) + "|", *("| " + " | ".join(map(str, r)) + " |" for r in rows), ""]
    text = "\n".join(lines)
    print(text)
    out = Path(a.out) / f"measure_{what}_{a.cell.replace('+', '__')}_{a.corner}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")


def _cond(c):
    return R.conditions_text() + f"  This run: {corners.get(c).describe()}."


def _static(a):
    res = [suite.static(s, a.corner) for s in _specs(a)]
    _emit(a, f"Static test, {a.cell}", "static", ["cell", "result", "leakage (mean)", "leakage range", "detail"],
          [(r["spec"], "pass" if r["ok"] else "FAIL", R.si(r["leakage"], "W"),
            f"{R.si(r['leakage_min'], 'W', 2)} - {R.si(r['leakage_max'], 'W', 2)}", r["summary"]) for r in res],
          [_cond(a.corner), "", R.CRITERION])
    return 0 if res[0]["ok"] else 1


def _fmax(a):
    res = [suite.fmax(s, a.corner) for s in _specs(a)]
    _emit(a, f"fclk,max, {a.cell}", "fmax", ["cell", "fclk,max", "Tgate", "CLK rise 10-90 %", "confirmed", "sims"],
          [(r["spec"], R.si(r["fmax"], "Hz", 4), R.si(r["tgate"], "s", 4), R.si(r["clk_rise"], "s"),
            "yes" if r["ok"] else "NO", r["sims"]) for r in res], [_cond(a.corner), "", R.CRITERION])
    return 0 if res[0]["ok"] else 1


def _energy(a):
    res = [suite.energy(s, a.corner) for s in _specs(a)]
    _emit(a, f"Energy per cycle at 1 GHz, {a.cell}", "energy", ["cell", "energy/cycle", "divides"],
          [(r["spec"], R.si(r["energy"], "J"), r["summary"]) for r in res], [_cond(a.corner)])
    return 0 if res[0]["ok"] else 1


def _selfosc(a):
    res = [suite.selfosc(s, a.corner) for s in _specs(a)]
    _emit(a, f"Self-oscillation, {a.cell}", "selfosc", ["cell", "V_M", "result", "scan"],
          [(r["spec"], f"{r['vm'] * 1e3:.2f} mV",
            (f"{R.si(r['freq_min'], 'Hz')} - {R.si(r['freq_max'], 'Hz')} for bias "
             f"{r['window'][0] * 1e3:.2f}-{r['window'][1] * 1e3:.2f} mV, output {r['swing'][0]:.3f}-"
             f"{r['swing'][1]:.3f} V") if r["found"] else "none found", r["scan"]) for r in res],
          [_cond(a.corner)])
    return 0


def _sens(a):
    freqs = sens_mod.parse_freqs(a.freqs, a.points)
    res = [suite.sens(s, a.corner, freqs) for s in _specs(a)]
    rows = []
    for k, f in enumerate(freqs):
        rows.append([R.si(f, "Hz")] + [("-" if r["rows"][k]["amp"] is None else
                                         f"{r['rows'][k]['amp'] * 1e3:.1f} mV"
                                         + ("" if r["rows"][k]["ok"] else " (re-check FAILED)")) for r in res])
    _emit(a, f"Input sensitivity, {a.cell}", "sens", ["f"] + [r["spec"] for r in res], rows,
          [_cond(a.corner), "", "Minimum sine amplitude (peak) around V_M "
           + ", ".join(f"{r['spec']} {r['vm'] * 1e3:.1f} mV" for r in res) + "; '-' = no division up to VDD/2.",
           "", R.CRITERION])
    return 0


DATA = R.ROOT / "reports" / "data"      # measured figures behind each report (JSON, committed)
RX_CHAIN = "obt_div2_1"                 # the divider behind the receiver in its sensitivity run


def _ref_cache(ref):
    p = DATA / f"ref_{ref}.json"
    return p, (json.loads(p.read_text()) if p.exists() else {})


def _measure(spec, corner, what, a):
    """One measurement of the report: what in static, energy, fmax, fmax_<n>x, selfosc, sens,
    minclk, function, buffer, receiver."""
    if what.startswith("fmax_"):
        return suite.fmax(spec, corner, loads=int(what[5:-1]))
    if what in ("sens", "receiver"):
        freqs = sens_mod.parse_freqs(a.freqs, a.points)
        return suite.sens(spec, corner, freqs) if what == "sens" else suite.receiver(spec, corner, freqs)
    return getattr(suite, what)(spec, corner)


def plan(cell, a) -> dict:
    """{spec: [what, ...]} of a cell's report (cell and its kit reference)."""
    from .benches import celldata
    kind = celldata.kind(cell)
    if kind in celldata.DRIVERS:
        return {cell: ["buffer"], kitref.DRIVER_REFS[cell]: ["buffer"]}
    if kind == "receiver":
        return {cell: ["receiver"], **({} if a.no_sens else {f"{cell}+{RX_CHAIN}": ["sens"]})}
    dyn = "fmin_hz" in celldata.celldef(cell).params
    loads = R.DRIVE_LOADS.get(cell)
    mine = ["function", "static", "energy", "fmax"] + ([f"fmax_{loads}x"] if loads else []) + \
        (["minclk"] if dyn else ["selfosc"]) + ([] if a.no_sens else ["sens"]) + \
        (["chain_fmax"] if cell == celldata.CHAIN["cell"] else [])
    ref = ["static", "energy", "fmax"] + ([f"fmax_{loads}x"] if loads else []) + ["selfosc"] + \
        ([] if a.no_sens else ["sens"])
    return {cell: mine, REF: ref}


def _render(a):
    """Rewrite reports/<cell>.md from reports/data/<cell>.json (no simulation)."""
    data = json.loads((DATA / f"{a.cell}.json").read_text())
    text = R.cell_report(a.cell, data)
    out = Path(a.out) / f"{a.cell}.md"
    out.write_text(text)
    print(f"wrote {out}")
    return 0


def _report(a):
    from .benches import celldata
    if a.render:
        return _render(a)
    cs = [c.strip() for c in a.corners.split(",")]
    for c in cs:
        corners.get(c)
    t0 = time.time()
    kind = celldata.kind(a.cell)
    pl = plan(a.cell, a)
    ref = next((s for s in pl if s in kitref.KIT_ROLES), None)
    cache_path, cache = _ref_cache(ref) if ref else (None, {})
    data = {"cell": a.cell, "kind": kind, "ref": ref, "corners": {c: {} for c in cs}}
    old = json.loads((DATA / f"{a.cell}.json").read_text()) if a.resume and (DATA / f"{a.cell}.json").exists() \
        else {"corners": {}}
    kept, reused, measured = [], [], []
    for c in cs:
        for spec, whats in pl.items():
            d = data["corners"][c].setdefault(spec, {})
            for w in whats:
                prev = old["corners"].get(c, {}).get(spec, {}).get(w)
                if prev and "error" not in prev and not R.stale(w, prev):
                    d[w] = prev
                    kept.append(f"{c} {spec} {w}")
                    print(f"== {c}: {spec} {w}: kept from reports/data/{a.cell}.json")
                    continue
                if spec == ref and a.reuse_ref and w in cache.get(c, {}) and not R.stale(w, cache[c][w]):
                    d[w] = cache[c][w]
                    reused.append(f"{c} {spec} {w}")
                    print(f"== {c}: {spec} {w}: reused from {cache_path.name}")
                    continue
                measured.append(f"{c} {spec} {w}")
                print(f"== {c}: {spec} {w}", flush=True)
                try:
                    d[w] = _measure(spec, c, w, a)
                except Exception as e:          # noqa: BLE001 - the report shows it, the rest still runs
                    print(f"== {c}: {spec} {w}: ERROR {e}", flush=True)
                    msg = str(e).replace(f"{R.ROOT}/", "")   # committed data names paths from the checkout
                    d[w] = {"spec": spec, "ok": False, "error": f"{type(e).__name__}: {msg}"}
                    continue
                if spec == ref:
                    cache.setdefault(c, {})[w] = d[w]
                    R.save_json(cache, cache_path)
    st = suite.dut.stage(a.cell)
    data.update(area=st.info["area"], ref_area=kitref.area(ref) if ref else None,
                chain=next((s for s in pl if "+" in s), None), seconds=time.time() - t0,
                date=time.strftime("%Y-%m-%d"), versions=R.versions(),
                command=" ".join(["obtick report", a.cell] + (["--resume"] if a.resume else [])
                                 + (["--reuse-ref"] if a.reuse_ref else [])))
    if kept or reused:        # a partial run: the report says which figures it made and which it kept
        data["partial"] = {"measured": measured, "kept": kept, "kept_from": old.get("date"),
                           "reused": reused, "reused_from": cache_path.name if cache_path else None}
    R.save_json(data, DATA / f"{a.cell}.json")
    text = R.cell_report(a.cell, data)
    out = Path(a.out) / f"{a.cell}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    print(f"wrote {out}")
    mine = data["corners"]
    ok = all(v.get("ok", True) for c in cs for w, v in mine[c].get(a.cell, {}).items()
             if w not in ("static",) or "fmin_hz" not in celldata.celldef(a.cell).params)
    return 0 if ok else 1


def _summary(a):
    from .benches import summary
    text = summary.summary(DATA)
    out = Path(a.out) / "SUMMARY.md"
    out.write_text(text)
    print(text)
    print(f"wrote {out}")
    return 0


def _jobs(fn):
    def wrapped(a):
        if a.jobs:
            os.environ["OBTICK_JOBS"] = str(a.jobs)
        return fn(a)
    return wrapped


@cli.register
def add(sub):
    ch = list(corners.CORNERS)
    specs = [("static", _static, "static test: 1 MHz clock with 100 us stalls high and low"),
             ("fmax", _fmax, "fclk,max by bisection on the extracted netlist, and Tgate"),
             ("energy", _energy, "energy per clock cycle at 1 GHz"),
             ("selfosc", _selfosc, "self-oscillation with the clock held at its threshold"),
             ("sens", _sens, "input sensitivity: minimum sine amplitude vs frequency (CELL or A+B)")]
    for name, fn, hlp in specs:
        p = sub.add_parser(name, help=hlp)
        p.add_argument("cell", help="cell name, a chain A+B (sens), or " + REF)
        p.add_argument("--corner", choices=ch, default="typ")
        p.add_argument("--no-ref", action="store_true", help=f"skip the {REF} reference")
        p.add_argument("--out", default=str(R.ROOT / "reports"), help="folder of the Markdown report")
        p.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default OBTICK_JOBS, else the cores given)")
        if name == "sens":
            p.add_argument("--freqs", default=DEFAULT_FREQS, help="FMIN:FMAX (log-spaced) or F1,F2,...")
            p.add_argument("--points", type=int, default=DEFAULT_POINTS)
        p.set_defaults(func=_jobs(fn))
    p = sub.add_parser("report", help="all measurements of a cell beside the kit flop -> reports/<cell>.md")
    p.add_argument("cell")
    p.add_argument("--corners", default="typ,slow")
    p.add_argument("--freqs", default=DEFAULT_FREQS)
    p.add_argument("--points", type=int, default=DEFAULT_POINTS)
    p.add_argument("--out", default=str(R.ROOT / "reports"))
    p.add_argument("--jobs", type=int, default=0)
    p.add_argument("--no-sens", action="store_true", help="leave out the input-sensitivity runs")
    p.add_argument("--render", action="store_true", help="only rewrite the Markdown from reports/data/CELL.json")
    p.add_argument("--resume", action="store_true",
                   help="keep the measurements reports/data/CELL.json already holds (without errors)")
    p.add_argument("--reuse-ref", action="store_true",
                   help="take kit-reference figures from reports/data/ref_<kit cell>.json where present")
    p.set_defaults(func=_jobs(_report))
    p = sub.add_parser("summary", help="reports/SUMMARY.md: one table with every cell (from reports/data)")
    p.add_argument("--out", default=str(R.ROOT / "reports"))
    p.set_defaults(func=_summary)
