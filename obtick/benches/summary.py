"""reports/SUMMARY.md: one table with every cell of the registry (and the pending ones), each
beside its kit reference, from the figures the reports saved in reports/data/<cell>.json."""
import json
from pathlib import Path

from .. import cells, corners, kitref
from . import celldata, report as R, stimulus

COLS = ["cell", "kind", "area um2 (x kit)", "function typ / slow", "static test / minimum clock",
        "fclk,max typ (x kit)", "fclk,max slow (x kit)", "energy/cycle, 1 GHz, slow (x kit)",
        "leakage, slow (x kit)", "buffer / inverter: delay / slew rise, fall at its stated load, slow (kit)",
        "receiver: bias typ; min. amplitude at 1-2 GHz typ / slow", "targets at slow"]


def _ok(r):
    return "-" if not r else ("pass" if r.get("ok") else "FAIL")


def _x(a, b, unit, digits=3):
    if a is None:
        return "-"
    return R.si(a, unit, digits) + (f" ({a / b:.2f}x)" if b else "")


def _get(d, corner, spec, what, key=None):
    r = d["corners"].get(corner, {}).get(spec, {}).get(what)
    return r if key is None or not r else r.get(key)


def divider_row(cell, d):
    ref = d["ref"]
    dyn = "minclk" in d["corners"].get("slow", {}).get(cell, {})
    fn = " / ".join(_ok(_get(d, c, cell, "function")) for c in ("typ", "slow"))
    if dyn:
        m = {c: _get(d, c, cell, "minclk") for c in ("typ", "slow")}
        st = "; ".join(f"{c}: " + (f"passes at {R.si(v['stated'], 'Hz')}, fails at {R.si(v['fail_freq'], 'Hz')}, "
                                   f"lowest {R.si(v['lowest'], 'Hz')}" if v and v["ok"] else _ok(v))
                       for c, v in m.items())
    else:
        st = " / ".join(_ok(_get(d, c, cell, "static")) for c in ("typ", "slow"))
    f = {c: (_get(d, c, cell, "fmax", "fmax"), _get(d, c, ref, "fmax", "fmax")) for c in ("typ", "slow")}
    en, enr = _get(d, "slow", cell, "energy"), _get(d, "slow", ref, "energy")
    e = (R.energy_counted(en), R.energy_counted(enr))
    if R.stale("energy", en) or (e[0] is not None and R.stale("energy", enr)):
        e = (en["energy"], None)        # no ratio between figures counted differently
    lk = (_get(d, "slow", cell, "static", "leakage"), _get(d, "slow", ref, "static", "leakage"))
    tg = R.targets(cell, d)
    tgt = "; ".join(f"{w} {m} ({R.verdict(ok)})" for w, m, _, ok in tg) or "none stated"
    leak = _x(*lk, "W") + (" (clock stopped: decayed dynamic nodes draw short-circuit current)" if dyn else "")
    energy = _x(*e, "J") + (" (did not divide)" if en and not en.get("ok", True) else "") \
        + (f" ({R.SUPPLY_ONLY})" if R.stale("energy", en) else "")
    return [cell, "divider", _area(d), fn, st,
            _x(*f["typ"], "Hz", 4), _x(*f["slow"], "Hz", 4), energy, leak, "-", "-", tgt]


def buffer_row(cell, d):
    ref = d["ref"]
    load = celldata.BUFFER_LOAD[cell]
    fn = " / ".join(_ok(next((r for r in (_get(d, c, cell, "buffer", "rows") or []) if r["load"] == load), None))
                    for c in ("typ", "slow"))

    def fig(spec):
        r = next((r for r in (_get(d, "slow", spec, "buffer", "rows") or []) if r["load"] == load), None)
        return "-" if not r else (f"{r['delay_rise'] * 1e12:.0f}/{r['delay_fall'] * 1e12:.0f} ps, "
                                  f"{r['slew_rise'] * 1e12:.0f}/{r['slew_fall'] * 1e12:.0f} ps")
    tgt = (f"balanced within {celldata.BUFFER_BALANCE['delay']:.0%} / {celldata.BUFFER_BALANCE['slew']:.0%}: " + fn)
    if celldata.beside_kit(cell):
        probs = R.kit_verdict(cell, d)
        tgt += (f"; beside {ref} at {' and '.join(celldata.BESIDE_KIT['corners'])} (area, input capacitance, each "
                f"edge against its slower edge): " + ("met" if not probs else
                f"**not met** ({len(probs)} terms; first: {probs[0]}; reports/{cell}.md)"))
    return [cell, celldata.kind(cell), _area(d), fn, "-", "-", "-", "-", "-",
            f"{R.si(load, 'F')}: {fig(cell)} ({ref}: {fig(ref)})", "-", tgt]


def receiver_row(cell, d):
    rx = {c: _get(d, c, cell, "receiver") or {} for c in ("typ", "slow")}
    fn = " / ".join(("pass" if rx[c].get("ok") else "FAIL") if rx[c] else "-" for c in ("typ", "slow"))

    def amp(c, f):
        r = next((r for r in rx[c].get("rows", []) if abs(r["freq"] - f) / f < 0.3), None)
        return "-" if not r else ("none up to VDD/2" if r["amp"] is None else f"{r['amp'] * 1e3:.0f} mV")
    fr = sorted({r["freq"] for r in rx["typ"].get("rows", [])})
    near = [f for f in fr if 0.9e9 <= f <= 2.5e9]
    am = "; ".join(f"{R.si(f, 'Hz')}: {amp('typ', f)} / {amp('slow', f)}" for f in near) or "-"
    bias = f"{rx['typ']['bias'] * 1e3:.0f} mV" if rx["typ"] else "-"
    return [cell, "receiver", _area(d, kit=False), fn + " (stated range and bias)", "-", "-", "-", "-", "-", "-",
            f"bias {bias}; {am}", "none stated"]


def _area(d, kit=True):
    return f"{d['area']:.2f}" + (f" ({d['area'] / d['ref_area']:.2f}x)" if kit and d.get("ref_area") else "")


def summary(data_dir) -> str:
    data_dir = Path(data_dir)
    rows, missing, dates, partial = [], [], {}, {}
    for name in cells.CELLS:
        p = data_dir / f"{name}.json"
        if not p.exists():
            missing.append(name)
            continue
        d = json.loads(p.read_text())
        dates[name] = d.get("date", "not stated")
        if d.get("partial", {}).get("kept"):  # a --resume run: what it measured, and the run it kept the rest from
            part = d["partial"]
            whats = sorted({m.split()[-1] for m in part["measured"]})
            partial[name] = f"{name} ({', '.join(whats) or 'nothing'} measured; {len(part['kept'])} figures kept from {part['kept_from']})"
        kind = celldata.kind(name)
        rows.append((divider_row if kind == "divider" else buffer_row if kind in celldata.DRIVERS
                     else receiver_row)(name, d))
    refs = []
    for ref in [kitref.REF_CELL, *kitref.DRIVER_REFS.values()]:
        p = data_dir / f"ref_{ref}.json"
        if not p.exists():
            continue
        c = json.loads(p.read_text())
        g = lambda corner, what, key: (c.get(corner, {}).get(what) or {}).get(key)
        if ref == kitref.REF_CELL:
            refs.append([f"{ref} (toggle, D = Q_N)", "kit reference", f"{kitref.area(ref):.2f}", "-",
                         " / ".join(_ok(c.get(x, {}).get("static")) for x in ("typ", "slow")),
                         R.si(g("typ", "fmax", "fmax"), "Hz", 4), R.si(g("slow", "fmax", "fmax"), "Hz", 4),
                         R.si(g("slow", "energy", "energy"), "J")
                         + (f" ({R.SUPPLY_ONLY})" if R.stale("energy", c.get("slow", {}).get("energy")) else ""),
                         R.si(g("slow", "static", "leakage"), "W"),
                         "-", "-", "-"])
        else:
            refs.append([ref, "kit reference", f"{kitref.area(ref):.2f}"] + ["-"] * 9)
    pend = [c.name for c in celldata.pending()]
    L = ["# obtick: summary of the measured cells", "",
         "One row per delivered cell, from `obtick report CELL` (reports/<cell>.md has every figure and its "
         "bench), written by `obtick summary`.  All figures: Magic RC extraction of our GDS and of the kit cell, "
         "ngspice with the kit models.  " + ", ".join(corners.get(c).describe() for c in ("typ", "slow")) + ".  "
         f"Load: the input of the kit {kitref.LOAD} (buffers and inverters: plus the stated capacitance); clock: "
         f"PWL with {stimulus.SOURCE_EDGE * 1e12:.0f} ps ramps through the kit {kitref.CLOCK_BUFFER}.  Dividers are "
         f"compared with the kit {kitref.REF_CELL} wired as a toggle flop, buffers and inverters with the kit cell "
         f"of the same function ({', '.join(f'{a} - {b}' for a, b in kitref.DRIVER_REFS.items())}).  "
         "'x kit' = cell / kit "
         "reference on the same bench.", "",
         f"Runs: each row comes from `obtick report CELL` (all corners) on the day its reports/data/<cell>.json "
         f"states: " + "; ".join(f"{d}: {', '.join(partial.get(n, n) for n in dates if dates[n] == d)}"
                                 for d in sorted(set(dates.values())))
         + f".  The newest is {max(dates.values()) if dates else 'none'}.", "",
         "| " + " | ".join(COLS) + " |", "|---" * len(COLS) + "|"]
    L += ["| " + " | ".join(map(str, r)) + " |" for r in rows + refs]
    L.append("")
    if missing:
        L.append(f"Not measured yet (no reports/data/<cell>.json): {', '.join(missing)}.")
    if pend:
        L.append(f"Pending (not in the library yet; the reason, measured value and test are their rows in "
                 f"unmet.toml): {', '.join(pend)}.")
    L += ["", f"Targets (slow corner, beside the kit toggle flop): "
          + "; ".join(f"{fam}_*: " + ", ".join(f"{k} {R.si(v, 'Hz') if k == 'fmin_slow' else f'{v}x'}"
                                                for k, v in t.items()) for fam, t in R.TARGETS.items())
          + f"; the _2/_4 drives keep fclk,max into {'/'.join(f'{n}x' for n in R.DRIVE_LOADS.values())} load.  "
          "Every target not met is a row of the one list, unmet.toml, which CI prints and re-measures "
          "(tests/test_05_measure.py::test_target).", ""]
    return "\n".join(L)
