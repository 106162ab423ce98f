"""Markdown reports of the measurements (cell beside the kit toggle flop)."""
import json
import math
import re
import subprocess
import time
from pathlib import Path

from .. import access, build, cells, corners, kit, kitref, spec
from . import celldata, criterion, dut, fmax as fmax_mod, function as F, selfosc as so_mod, sens as sens_mod, stimulus

ROOT = build.ROOT
REF = kitref.REF_CELL
VERSION_HANG_GUARD = 600     # s, one `tool --version` probe: hang guard only


def si(v, unit, digits=3):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "-"
    if v == 0:
        return f"0 {unit}"
    for f, p in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, ""), (1e3, "k"),
                 (1e6, "M"), (1e9, "G")):
        if abs(v) < f * 1000 or p == "G":
            x = v / f
            dec = max(0, digits - 1 - int(math.floor(math.log10(abs(x)))))
            return f"{x:.{dec}f} {p}{unit}"


def versions() -> str:
    out = []
    for exe, arg, pat in (("ngspice", "-v", r"ngspice-\S+"), ("magic", "--version", r"\S+"),
                          ("iverilog", "-V", r"version \S+")):
        try:
            tool = kit.tool(exe)
        except kit.KitError:
            out.append(f"{exe} ?")
            continue
        # hang guard only (a version probe answers at once): raises kit.HangGuard, never reads as "?"
        p = kit.run_guarded([tool, arg], VERSION_HANG_GUARD, Path.cwd(), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
        m = re.search(pat, p.stdout + p.stderr)
        out.append(f"{exe} {m.group(0) if m else '?'}")
    return ", ".join(out)


def layout_line(cell: str) -> str:
    st = dut.stage(cell)
    cdl = sum(1 for l in cells.get(cell).cdl_path().read_text().splitlines() if l.startswith(("M", "m")))
    n = st.transistors()
    agree = "CDL and extraction agree" if cdl == n else f"CDL has {cdl}: MISMATCH"
    return (f"**Layout:** {st.info['sites']} sites, {st.info['width']:.2f} um x 3.78 um = "
            f"{st.info['area']:.2f} um2, {n} transistors ({agree}).\n\n" + metal2_line(st.info))


def metal2_line(info) -> str:
    """In-cell Metal2 by what it is for, and the pin-access rule's count per pin (obtick/access.py)."""
    m = info["metal2"]
    spines = ", ".join(f"{p} {n}" for p, n in m["spines"].items()) or "none"
    acc = ", ".join(f"{p} {n}" for p, n in info["access"].items())
    return (f"**Metal2 and pin access:** {m['shapes']} Metal2 shapes and {m['via1']} Via1: pin spines "
            f"(Via2 landings for the block router) {spines}; pin straps {m['pins']}; internal nets "
            f"{m['nets']}; supply-strap landings {m['supply']}.  Router access positions per pin at the worst "
            f"track phase (generator rule, at least {access.MIN_AP}; the OpenROAD check is stage 03): {acc}."
            + metal2_crossings(info))


def crossings(info) -> list:
    """[(net, (x0, y0, x1, y1), [other nets whose Metal1 it passes over])] for every in-cell Metal2 shape."""
    m1 = [(b, n) for layer, b, n in info["metal"] if layer == "Metal1"]
    out = []
    for layer, b, n in info["metal"]:
        if layer != "Metal2":
            continue
        over = sorted({m for q, m in m1 if m != n and q[0] < b[2] and b[0] < q[2] and q[1] < b[3] and b[1] < q[3]})
        out.append((n, tuple(b), over))
    return out


def metal2_crossings(info) -> str:
    """Each Metal2 shape, where it lies and the Metal1 of other nets it crosses (the reason a cell has it)."""
    xs = crossings(info)
    if not xs:
        return "  No Metal2 in the cell."
    items = [f"{n} x {b[0]:.3f}-{b[2]:.3f}, y {b[1]:.3f}-{b[3]:.3f} um: "
             + (f"crosses {', '.join(o)}" if o else "crosses no Metal1 of another net") for n, b, o in xs]
    return "  Metal2 shapes (net, extent, the Metal1 of other nets it crosses): " + "; ".join(items) + "."


def check_line() -> str:
    p = build.BUILD / "check" / "results.json"
    if not p.exists():
        return "**DRC/LVS:** no build/check/results.json (run `obtick check all`)."
    try:
        r = json.loads(p.read_text())
    except (OSError, ValueError):
        return "**DRC/LVS:** build/check/results.json unreadable."

    def drc(x):
        errs = x.get("errors") if isinstance(x, dict) else x
        return "clean" if not errs else f"{errs}"
    lvs = r.get("lvs", {})
    lv = ", ".join(f"{k} {'match' if (v.get('match') if isinstance(v, dict) else v) else 'MISMATCH'}"
                   for k, v in lvs.items())
    return (f"**DRC/LVS** (kit decks, build/check/results.json): verdict {'PASS' if r.get('ok') else 'FAIL'}; "
            f"DRC batch {drc(r.get('drc_batch'))}, abutment array {drc(r.get('drc_abut'))}; LVS {lv}.")


def conditions_text() -> str:
    cs = ", ".join(c.describe() for c in corners.CORNERS.values())
    return (f"Corners: {cs} (the kit's Liberty corners).  Netlists: Magic extraction with R and C "
            f"(extresist) from the GDS, the kit flop from the kit GDS the same way.  Load: the input of the kit "
            f"{kitref.LOAD} on the output of every cell and of the reference.  Pulse clocks: PWL with "
            f"{stimulus.SOURCE_EDGE * 1e12:.0f} ps ramps through the kit {kitref.CLOCK_BUFFER} into CLK.  "
            f"Reference: {REF} with D = Q_N, RESET_B low for the first {stimulus.RESET_RELEASE * 1e9:g} ns and "
            f"then released; Q measured.  Energy per cycle counts the cell's supply plus the charge its clock "
            f"pin draws from the kit {kitref.CLOCK_BUFFER} x VDD (through a 0 V probe), for the cell and the "
            f"reference alike.")


CRITERION = (f"Pass criterion (every bench): after settling, the output crosses VDD/2 exactly once per clock "
             f"period (in general: as often as the Verilog model changes), every output half reaches "
             f">= {criterion.SWING_HI} VDD / <= {criterion.SWING_LO} VDD, and the output sampled at the end of each "
             f"clock period equals the cell's Verilog model run in Icarus on the same clock edges (up to the "
             f"unknown power-up state), and where the model holds the output never moves more than "
             f"{criterion.SWING_LO} VDD away from its rail (no glitch).")


# The library's targets, beside the kit toggle flop (ratios cell / kit), at the target corner: the
# specification's (spec/obtick.toml, [targets]), by family prefix; the short names are the target ids of
# the report and of tests/test_05_measure.py::test_target.
SPEC_NAMES = {"fmax_ratio_min": "fmax", "area_ratio_max": "area", "energy_ratio_max": "energy",
              "fmin_hz_max": "fmin_slow", "chain_ratio_min": "chain"}
TARGETS = {fam: {SPEC_NAMES[k]: v for k, v in t.items()} for fam, t in spec.get("targets.family").items()}
# the higher drives keep fclk,max into this many kit load inputs
DRIVE_LOADS = dict(spec.get("targets.drive_loads"))
TARGET_CORNER = spec.get("targets.corner")


def _family(cell, table):
    return celldata.family(cell, table, {})


# An energy bench result without "energy_clock" was measured before the energy per cycle counted the clock
# pin (reports/data written before 2026-12-19: the cell's supply only); it is never compared with one that
# counts it, nor judged against the target, and `obtick report --resume / --reuse-ref` measure it again.
SUPPLY_ONLY = "supply only: measured before the clock pin was counted; re-run `obtick report`"


def energy_counted(r):
    """The energy per cycle (J) of an energy bench result as the target counts it (supply + clock pin), or
    None for no result, an error, or a result measured before the clock pin was counted."""
    return r.get("energy") if r and "error" not in r and "energy_clock" in r else None


def stale(what, r) -> bool:
    """A saved measurement that the current bench would give another meaning (an energy without its
    clock pin's share): to be measured again, not kept."""
    return what == "energy" and bool(r) and "error" not in r and "energy_clock" not in r


def ratio(a, b):
    try:
        return a / b if a is not None and b else None
    except TypeError:
        return None


def fx(x):
    return "-" if x is None else f"{x:.2f}x"


def targets(cell, data) -> list:
    """[(what, measured ratio/value text, target text, met: bool|None)] at TARGET_CORNER."""
    tg = _family(cell, TARGETS)
    c = data["corners"].get(TARGET_CORNER, {})
    me, ref = c.get(cell, {}), c.get(data.get("ref") or REF, {})
    out = []
    if "fmax" in tg:
        r = ratio(me.get("fmax", {}).get("fmax"), ref.get("fmax", {}).get("fmax"))
        out.append(("fclk,max", fx(r), f">= {tg['fmax']}x", None if r is None else r >= tg["fmax"]))
        n = DRIVE_LOADS.get(cell)
        if n:
            r = ratio(me.get(f"fmax_{n}x", {}).get("fmax"), ref.get("fmax", {}).get("fmax"))
            out.append((f"fclk,max into {n}x load (vs kit at 1x)", fx(r), f">= {tg['fmax']}x",
                        None if r is None else r >= tg["fmax"]))
    if "area" in tg:
        r = ratio(data.get("area"), data.get("ref_area"))
        out.append(("area", fx(r), f"<= {tg['area']}x", None if r is None else r <= tg["area"]))
    if "energy" in tg:
        r = ratio(energy_counted(me.get("energy")), energy_counted(ref.get("energy")))
        old = r is None and any(stale("energy", x.get("energy")) for x in (me, ref))
        out.append(("energy per cycle", f"- ({SUPPLY_ONLY})" if old else fx(r), f"<= {tg['energy']}x",
                    None if r is None else r <= tg["energy"]))
    if "chain" in tg:
        ch = me.get("chain_fmax", {})
        r = ch.get("ratio") if "error" not in ch else None
        out.append((f"{ch.get('cells', 4)}-cell chain fclk,max (word {ch.get('word', '-')}) vs the chain of kit "
                    f"flops and gates", fx(r), f">= {tg['chain']}x", None if r is None else r >= tg["chain"]))
    if "fmin_slow" in tg:
        m = me.get("minclk", {})
        ok = m.get("ok")
        out.append(("stated minimum clock, shown at slow", si(m.get("stated"), "Hz"),
                    f"<= {si(tg['fmin_slow'], 'Hz')}", None if ok is None else ok and m["stated"] <= tg["fmin_slow"]))
    return out


def verdict(met):
    return "-" if met is None else ("met" if met else "**not met**")


def _header(cell, data, title):
    cmd = data.get("command", f"obtick report {cell}")
    made = f"Generated by `{cmd}` ({data['date']}, {data['versions']}, {data['seconds'] / 60:.1f} min)."
    part = data.get("partial")
    if part:
        said = ([f"kept {len(part['kept'])} figures from the run of {part['kept_from']} (reports/data/{cell}.json)"]
                if part["kept"] else []) + \
               ([f"took {len(part['reused'])} kit figures from {part['reused_from']}"] if part["reused"] else [])
        made += f"  That run measured {', '.join(part['measured']) or 'nothing'}; it {' and '.join(said)}."
    return [f"# {cell}: {title}", "", f"{cells.get(cell).doc}.  {made}", "", layout_line(cell), "", check_line(), ""]


def cell_report(cell: str, data: dict) -> str:
    kind = celldata.kind(cell)
    if kind in celldata.DRIVERS:
        return buffer_report(cell, data)
    if kind == "receiver":
        return receiver_report(cell, data)
    return divider_report(cell, data)


def divider_report(cell: str, data: dict) -> str:
    """data['corners'][corner][spec][what] -> dict from suite.  Two columns per corner."""
    cs = list(data["corners"])
    D = data["corners"]
    tied = {p: r for p, r in celldata.roles(cell).items() if r in ("vdd", "vss", "rst_b")}
    tie = ("  Other inputs in the static, fclk,max, energy and self-oscillation benches: " +
           ", ".join(f"{p} = {'VDD' if r == 'vdd' else 'VSS' if r == 'vss' else 'low for the first ns, then high'}"
                     for p, r in tied.items()) + "." if tied else "")
    L = _header(cell, data, "measured beside the kit toggle flop") + [conditions_text() + tie, "", CRITERION, ""]
    head = "| | " + " | ".join(f"{c}: {cell} | {c}: {REF} (toggle)" for c in cs) + " |"
    L += [head, "|---" * (1 + 2 * len(cs)) + "|"]

    def row(name, what, f, only=None, absent=None):
        """absent: text in the cell's columns when the cell has no such measurement."""
        vals = []
        for c in cs:
            for spec in (cell, REF):
                r = D[c].get(spec, {}).get(what)
                if r and "error" in r:
                    vals.append(f"ERROR ({r['error'][:80]})")
                    continue
                if not r and spec == cell and absent:
                    vals.append(absent)
                    continue
                vals.append(f(r) if r and (only is None or spec == only) else "-")
        if any(v != "-" for v in vals):
            L.append(f"| {name} | " + " | ".join(vals) + " |")
    L.append(f"| area | {data['area']:.2f} um2 | {data['ref_area']:.2f} um2 |" + " - |" * (2 * len(cs) - 2))
    dyn = "fmin_hz" in cells.get(cell).params
    ctl = ", ".join(celldata.function_plan(cell)["controls"]) or "none"
    row(f"function check (stage 06 bench, controls: {ctl}, {si(celldata.FUNCTION_FREQ, 'Hz')})", "function",
        lambda r: r["summary"], only=cell)
    row("static test (1 MHz, 100 us stalls high and low)", "static",
        lambda r: ("pass" if r["ok"] else "FAIL") + ("" if not (dyn and r["spec"] == cell) else
                                                     " (dynamic cell: expected)" if not r["ok"] else
                                                     " (dynamic cell, yet it holds 100 us here)"))
    row("stated minimum clock", "minclk", lambda r: si(r["stated"], "Hz"), only=cell)
    row("divides at the stated minimum", "minclk", lambda r: "pass" if r["pass_at_stated"] else "FAIL", only=cell)
    row("divides far below it", "minclk",
        lambda r: f"{si(r['fail_freq'], 'Hz')}: " + ("ngspice stops (timestep too small)" if r["pass_at_fail_freq"] is None
                                                     else "divides (minimum not shown)" if r["pass_at_fail_freq"]
                                                     else "fails, as it must"),
        only=cell)
    row("lowest clock that divides (measured)", "minclk",
        lambda r: "-" if r["lowest"] is None else f"{si(r['lowest'], 'Hz')} (fails at {si(r['highest_failing'], 'Hz')})",
        only=cell)
    row("fclk,max", "fmax", lambda r: si(r["fmax"], "Hz", 4) + ("" if r["ok"] else " (confirm FAILED)"))
    n = DRIVE_LOADS.get(cell)
    if n:
        row(f"fclk,max into {n}x load ({n} kit {kitref.LOAD} inputs)", f"fmax_{n}x",
            lambda r: si(r["fmax"], "Hz", 4) + ("" if r["ok"] else " (confirm FAILED)"))
    row("Tgate = 1/(2 fclk,max)", "fmax", lambda r: si(r["tgate"], "s", 4))
    row("4-cell chain fclk,max, word 31 (kit: chain of kit_dm23 = 2 dfrbp_1 + a21oi_1 + and2_1 per cell)",
        "chain_fmax", lambda r: f"{si(r['cell']['fmax'], 'Hz', 4)} (kit chain {si(r['kit']['fmax'], 'Hz', 4)}, "
        f"{r['ratio']:.2f}x)", only=cell)
    row("CLK 10-90 % rise at fclk,max", "fmax", lambda r: si(r["clk_rise"], "s", 3))
    row("energy per cycle at 1 GHz (supply + clock pin)", "energy",
        lambda r: si(r["energy"], "J", 3) + ("" if r["ok"] else " (did not divide)")
        + ("" if "energy_clock" in r else " (supply only: measured before the clock pin was counted)"))
    row("  of which clock pin", "energy", lambda r: si(r["energy_clock"], "J", 3) if "energy_clock" in r else "-")
    row("CLK pin capacitance, rising / falling clock (charge of a whole transition / VDD, in the 1 GHz run)",
        "energy", lambda r: f"{r['cin_rise'] * 1e15:.2f} / {r['cin_fall'] * 1e15:.2f} fF" if "cin_rise" in r else "-")
    row("leakage (mean of 4 stalls, clock stopped)" + (" - for this dynamic cell: supply power once its "
                                                      "floating nodes have decayed (short-circuit current)" if dyn else ""),
        "static", lambda r: si(r["leakage"], "W", 3))
    row("leakage range over the stalls", "static",
        lambda r: f"{si(r['leakage_min'], 'W', 2)} - {si(r['leakage_max'], 'W', 2)}")
    na = "not applicable (TSPC: no static latch pair to hold at a threshold)" if dyn else None
    row("clock threshold V_M (DC)", "selfosc", lambda r: f"{r['vm'] * 1e3:.2f} mV", absent=na and "-")
    row("self-oscillation", "selfosc",
        lambda r: (f"{si(r['freq_min'], 'Hz', 3)} - {si(r['freq_max'], 'Hz', 3)} in "
                   f"{r['window'][0] * 1e3:.2f}-{r['window'][1] * 1e3:.2f} mV" if r["found"] else "none found"),
        absent=na)
    L.append("")
    tg = targets(cell, data)
    if tg:
        L += [f"## Targets ({TARGET_CORNER} corner, beside the kit toggle flop)", "",
              "| target | measured | wanted | |", "|---|---|---|---|"]
        L += [f"| {w} | {m} | {t} | {verdict(ok)} |" for w, m, t, ok in tg]
        L.append("")
    L.append(f"fclk,max: bisection on the extracted netlist to {fmax_mod.TOL * 100:g} % from the bracket in "
             f"obtick/benches/celldata.py (re-checked every run), {fmax_mod.PERIODS} clock periods per point, "
             f"{fmax_mod.SETTLE} not evaluated; confirmed at {', '.join(f'{c:g}' for c in fmax_mod.CONFIRM)} x "
             f"fclk,max (all must pass).")
    if any("selfosc" in D[c].get(s, {}) for c in cs for s in (cell, REF)):
        L.append(f"Self-oscillation scan (each corner and cell): {so_mod.COARSE_SPAN * 1e3:g} mV around V_M in "
                 f"{so_mod.COARSE * 1e3:g} mV steps, then +-{so_mod.FINE_SPAN * 1e3:g} mV in "
                 f"{so_mod.FINE * 1e3:g} mV steps around the bias with most output crossings; clock ramped to "
                 f"the bias in 1 ns and held {so_mod.HOLD * 1e9:g} ns; oscillation = >= {so_mod.MIN_RISE} "
                 f"rising output crossings in the second half.")
    L.append(f"Static: {stimulus.STATIC_PLAN} (cycles at {stimulus.STATIC_PERIOD * 1e6:g} us, stalls of "
             f"{stimulus.STATIC_STALL * 1e6:g} us); the output must stay within 10 % of a rail through each stall "
             f"and the criterion hold over the whole run; leakage = cell supply power in the last us of each stall.")
    m = next((D[c][cell]["minclk"] for c in cs if "periods" in D[c].get(cell, {}).get("minclk", {})), None)
    if m:
        L.append(f"Minimum clock: {m['periods']} clock periods through the kit buffer, pass criterion as above; "
                 f"lowest clock by bisection in log frequency between {si(m['fail_freq'], 'Hz')} and the stated "
                 f"minimum to a factor {m['ratio']:g}.")
    if any("sens" in D[c].get(s, {}) for c in cs for s in (cell, REF)):
        L += sens_section(cell, REF, D, cs)
    L.append("")
    return "\n".join(L)


def sens_section(cell, ref, D, cs, title="Input sensitivity"):
    L = ["", f"## {title}", "",
         f"Minimum sine amplitude (peak, around V_M of the clock input, or VDD/2 where the clock drives "
         f"no static inverter; no buffer) for correct division, "
         f"{sens_mod.PERIODS} periods per point; bisection to max({sens_mod.AMP_ABS * 1e3:g} mV, "
         f"{sens_mod.AMP_REL * 100:g} %), re-checked at {', '.join(f'{c:g}' for c in sens_mod.CHECK)} x. "
         f"'-' = does not divide even at VDD/2.", ""]
    specs = [s for s in (cell, ref) if s]
    L.append("| f | " + " | ".join(f"{c}: {s}" for c in cs for s in specs) + " |")
    L.append("|---" * (1 + len(specs) * len(cs)) + "|")
    freqs = sorted({r["freq"] for c in cs for s in specs
                    for r in D[c].get(s, {}).get("sens", {}).get("rows", [])})
    for f in freqs:
        vals = []
        for c in cs:
            for s in specs:
                rows = [r for r in D[c].get(s, {}).get("sens", {}).get("rows", []) if r["freq"] == f]
                if not rows:
                    vals.append("-")
                    continue
                r = rows[0]
                vals.append("-" if r["amp"] is None else
                            f"{r['amp'] * 1e3:.1f} mV" + ("" if r["ok"] else " (re-check FAILED)"))
        L.append(f"| {si(f, 'Hz', 3)} | " + " | ".join(vals) + " |")
    return L


def buffer_report(cell: str, data: dict) -> str:
    """A clock buffer or inverter (celldata.DRIVERS) beside its kit cell (kitref.DRIVER_REFS)."""
    ref = data["ref"]
    cs = list(data["corners"])
    D = data["corners"]
    out = next(p for p, r in celldata.roles(cell).items() if r == "out")
    inv = celldata.inverting(cell)
    pair = (f"A falling 50 % to {out} rising 50 % (rise), A rising to {out} falling (fall)" if inv
            else f"A 50 % to {out} 50 %")
    L = _header(cell, data, f"delay and slew beside the kit {ref}")
    L += [f"Conditions: Magic RC extraction of both cells; input A driven by a PWL clock at "
          f"{si(celldata.FUNCTION_FREQ, 'Hz')} ({stimulus.SOURCE_EDGE * 1e12:.0f} ps ramps) through the kit "
          f"{kitref.CLOCK_BUFFER}; load on {out} = the input of one kit {kitref.LOAD} plus the capacitance in the "
          f"first column.  Delay: {pair}; slew: {out} 20-80 %; mean of the evaluated edges.  Balance "
          f"limit of stage 06: |rise - fall| / mean <= {celldata.BUFFER_BALANCE['delay']:.0%} (delay), "
          f"{celldata.BUFFER_BALANCE['slew']:.0%} (slew) at the cell's stated load "
          f"{si(celldata.BUFFER_LOAD[cell], 'F')}.", "",
          f"Area: {cell} {data['area']:.2f} um2, {ref} {data['ref_area']:.2f} um2 ({fx(ratio(data['area'], data['ref_area']))}).", ""]
    if celldata.beside_kit(cell):
        L += kit_section(cell, data)
    for c in cs:
        L += [f"### {corners.get(c).describe()}", "",
              f"| load | {cell} delay rise / fall | {cell} slew rise / fall | {cell} balance | "
              f"{ref} delay rise / fall | {ref} slew rise / fall |", "|---|---|---|---|---|---|"]
        rows = {s: {r["load"]: r for r in D[c].get(s, {}).get("buffer", {}).get("rows", [])} for s in (cell, ref)}
        for load in sorted(rows[cell]):
            a, b = rows[cell][load], rows[ref].get(load)
            ps = lambda r, k: f"{r[k] * 1e12:.1f}"
            L.append(f"| {si(load, 'F')} | {ps(a, 'delay_rise')} / {ps(a, 'delay_fall')} ps | "
                     f"{ps(a, 'slew_rise')} / {ps(a, 'slew_fall')} ps | "
                     f"{imb(a['delay_rise'], a['delay_fall'])} / {imb(a['slew_rise'], a['slew_fall'])} | " +
                     (f"{ps(b, 'delay_rise')} / {ps(b, 'delay_fall')} ps | {ps(b, 'slew_rise')} / {ps(b, 'slew_fall')} ps |"
                      if b else "- | - |"))
        L.append("")
    return "\n".join(L)


def stated_rows(cell, data):
    """({corner: figures of the cell}, {corner: figures of its kit cell}) at the cell's stated load."""
    load = celldata.BUFFER_LOAD[cell]
    keys = F.KIT_FIGURES + ("cin_rise", "cin_fall")
    pick = lambda c, s: next(({k: r.get(k) for k in keys} for r in data["corners"].get(c, {}).get(s, {})
                              .get("buffer", {}).get("rows", []) if r["load"] == load), {})
    return ({c: pick(c, cell) for c in data["corners"]}, {c: pick(c, data["ref"]) for c in data["corners"]})


def kit_verdict(cell, data) -> list:
    """function.kit_problems of the report's own runs: [] when the cell meets [drivers.kit]."""
    me, kit = stated_rows(cell, data)
    return F.kit_problems(me, kit, data["area"], data["ref_area"], data["ref"])


def kit_section(cell, data) -> list:
    lim, ref = celldata.BESIDE_KIT, data["ref"]
    me, kit = stated_rows(cell, data)
    probs = kit_verdict(cell, data)
    ps = lambda v: "-" if v is None else f"{v * 1e12:.1f} ps"
    L = [f"## Beside the kit {ref} (specification: spec/obtick.toml [drivers.kit])", "",
         f"Target: area at most {lim['area_ratio_max']:g} x the kit buffer's; at {' and '.join(lim['corners'])}, "
         f"input capacitance at most {lim['cin_ratio_max']:g} x the kit buffer's, and each delay and slew edge at "
         f"the stated load {si(celldata.BUFFER_LOAD[cell], 'F')} at most {lim['edge_ratio_max']:g} x the kit "
         f"buffer's slower edge of that figure; all from this report's runs.  Verdict: "
         + ("**met**." if not probs else "**not met**: " + "; ".join(probs) + "."), "",
         f"| corner | figure | {cell} | {ref} (its slower edge) | ratio |", "|---|---|---|---|---|",
         f"| - | area | {data['area']:.2f} um2 | {data['ref_area']:.2f} um2 | {fx(ratio(data['area'], data['ref_area']))} |"]
    for c in lim["corners"]:
        m, k = me.get(c, {}), kit.get(c, {})
        a, b = F.input_cap(m), F.input_cap(k)
        L.append(f"| {c} | input capacitance | {'-' if a is None else f'{a * 1e15:.2f} fF'} | "
                 f"{'-' if b is None else f'{b * 1e15:.2f} fF'} | {fx(ratio(a, b))} |")
        for f in F.KIT_FIGURES:
            kind = f.split("_")[0]
            both = [k.get(f"{kind}_rise"), k.get(f"{kind}_fall")]
            slower = None if None in both else max(both)
            L.append(f"| {c} | {f.replace('_', ' ')} | {ps(m.get(f))} | {ps(k.get(f))} ({ps(slower)}) | "
                     f"{fx(ratio(m.get(f), slower))} |")
    return L + ["", "Input capacitance: the charge into A over a whole input transition (a quarter period either "
                "side of its 50 % crossing, gate and Miller charge alike) over VDD, rise and fall averaged, on the "
                "bench below; it is larger than a Liberty pin capacitance, which counts the input ramp only, and is "
                "compared here with the kit buffer's on the same bench.", ""]


def imb(a, b):
    return f"{abs(a - b) / ((a + b) / 2) * 100:.1f} %"


def receiver_report(cell: str, data: dict) -> str:
    cs = list(data["corners"])
    D = data["corners"]
    p = cells.get(cell).params
    L = _header(cell, data, "bias point, minimum amplitude, and the receiver + divider sensitivity")
    L += [f"Stated (obtick/cells, schematic level): input bias {p['bias_v'] * 1e3:.0f} mV at typ; amplitude "
          f"{p['amp_min_v'] * 1e3:.0f}-{p['amp_max_v'] * 1e3:.0f} mV peak up to {si(p['fmax_hz'], 'Hz')}.", "",
          f"Conditions: Magic RC extraction; sine from a {stimulus.ACSine.RS:g} ohm source through "
          f"{stimulus.ACSine.CC * 1e12:g} pF into A (the cell biases A itself); X loaded by the input of the kit "
          f"{kitref.LOAD}.  Pass: after the settling periods X is a square wave at the input frequency (one rising "
          f"crossing per input period, spacing within 10 %) and every half reaches >= {criterion.SWING_HI} VDD / "
          f"<= {criterion.SWING_LO} VDD.  Amplitude (peak, at the source) by bisection in log amplitude to 5 % "
          f"between 1 mV and VDD/2; '-' = no pass even at VDD/2.", "",
          "| | " + " | ".join(cs) + " |", "|---" * (1 + len(cs)) + "|"]
    rx = {c: D[c].get(cell, {}).get("receiver", {}) for c in cs}
    L.append("| input bias (DC, no signal) | " + " | ".join(f"{rx[c]['bias'] * 1e3:.1f} mV" if rx[c] else "-" for c in cs) + " |")
    L.append("| threshold of the input inverter | " + " | ".join(f"{rx[c]['vm'] * 1e3:.1f} mV" if rx[c] else "-" for c in cs) + " |")
    L.append("| bias check (stage 06) | " + " | ".join(rx[c].get("bias_summary", "-") for c in cs) + " |")
    freqs = sorted({r["freq"] for c in cs for r in rx[c].get("rows", [])})
    for f in freqs:
        vals = []
        for c in cs:
            r = next((r for r in rx[c].get("rows", []) if r["freq"] == f), None)
            floor = r and r["amp"] is not None and r["amp"] <= 1e-3 + 1e-12
            vals.append("-" if not r or r["amp"] is None else
                        f"<= {r['amp'] * 1e3:.1f} mV (the lowest tried)" if floor else
                        f"{r['amp'] * 1e3:.1f} mV" + ("" if r.get("check_2x", True) else " (2x re-check FAILED)"))
        L.append(f"| minimum amplitude at {si(f, 'Hz', 3)} | " + " | ".join(vals) + " |")
    chain = data.get("chain")
    if chain:
        L += sens_section(chain, None, D, cs, title=f"`obtick sens {chain}` (sine around the receiver's V_M "
                                                    f"straight into A, output of the divider)")
    L.append("")
    return "\n".join(L)


def save_json(data, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, default=float))
