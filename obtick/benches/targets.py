"""The library's targets (report.TARGETS) as checks: each (cell, target) that report.TARGETS and report.DRIVE_LOADS
define, measured at report.TARGET_CORNER by the very benches of `obtick report` (suite.py) and
judged by report.targets(), so that the test and the report cannot disagree.  A figure that the
report finds by a search is decided here by the runs that decide the target only: fclk,max at the
target ratio times the two ends of the kit flop's bracket (suite.fmax_ratio_bracket), the chain the
same way (suite.chain_ratio_bracket), the minimum clock at its stated and its failing frequency
without the report's search for the lowest clock (suite.minclk(lowest=False)).

cases() lists them with short ids (`fmax`, `fmax_4x`, `fmax_8x`, `area`, `energy`, `fmin_slow`,
`chain`); measure() runs a cell's figure; measure_ref() one of the kit toggle flop's (the caller
measures each once); judge() returns (met, message), the message starting with the figure and holding
the measured numbers and the target, or raises BenchFailed when the bench gave no figure.
"""
from .. import cells, corners, kitref
from . import dut, report, suite

REF = kitref.REF_CELL
CORNER = report.TARGET_CORNER
# the kit reference figures a target compares with (the fmax_<n>x targets are judged against the
# kit flop at 1x load, as in report.targets)
REF_NEEDS = {"fmax": ("fmax",), "energy": ("energy",)}


class BenchFailed(RuntimeError):
    """The bench behind a target did not give a figure (a failed confirmation, a run that did not
    divide, a kit bracket that no longer holds)."""


def cell_names() -> list:
    """Delivered and pending cells, in registry order."""
    return [*cells.CELLS, *cells.PENDING]


def cases() -> list:
    """[(cell, what)] for every target of report.TARGETS (fmax into DRIVE_LOADS after fmax)."""
    out = []
    for cell in cell_names():
        for key in report._family(cell, report.TARGETS) or {}:
            out.append((cell, key))
            n = report.DRIVE_LOADS.get(cell)
            if key == "fmax" and n:
                out.append((cell, f"fmax_{n}x"))
    return out


def target_key(what: str) -> str:
    """The report.TARGETS key behind a case id (fmax_4x -> fmax)."""
    return "fmax" if what.startswith("fmax") else what


def ref_needs(whats) -> list:
    """The kit reference measurements the given case ids compare with."""
    out = []
    for w in whats:
        for m in REF_NEEDS.get(target_key(w), ()):
            if m not in out:
                out.append(m)
    return out


def measure_ref(what: str, progress=lambda m: None) -> dict:
    """One kit toggle-flop figure at CORNER: 'fmax' (its bracket around suite.REF_FMAX, 2 runs) or
    'energy', by the report's bench."""
    if what == "fmax":
        return suite.ref_fmax_bracket(CORNER, progress=progress)
    if what == "energy":
        return suite.energy(REF, CORNER, progress=progress)
    raise ValueError(f"no kit reference figure '{what}'")


def measure(cell: str, what: str, progress=lambda m: None, ref=None) -> dict:
    """The cell's figure behind case `what`, at CORNER, on its Magic-extracted netlist (built and
    extracted by dut.stage), with the report's bench; the result dict of suite.py (or
    {'area': um2}).  An fclk,max target is decided at its two points (suite.fmax_ratio_bracket; `ref`: the
    kit flop's bracket from measure_ref('fmax')), not by a bisection: the report keeps the bisection."""
    if what == "area":
        return {"area": dut.stage(cell).info["area"]}
    if what == "fmax" or what.startswith("fmax_"):
        tg = report._family(cell, report.TARGETS)["fmax"]
        loads = 1 if what == "fmax" else int(what[5:-1])
        return suite.fmax_ratio_bracket(cell, CORNER, tg, ref, progress=progress, loads=loads)
    if what == "energy":
        return suite.energy(cell, CORNER, progress=progress)
    if what == "fmin_slow":
        return suite.minclk(cell, CORNER, progress=progress, lowest=False)
    if what == "chain":
        # the full chain_fmax of both chains takes ~40 min on 2 cores: CI brackets the ratio instead
        tg = report._family(cell, report.TARGETS)["chain"]
        return suite.chain_ratio_bracket(cell, CORNER, tg, progress=progress)
    raise ValueError(f"unknown target '{what}' of {cell}")


SUITE_KEY = {"fmax": "fmax", "energy": "energy", "fmin_slow": "minclk", "chain": "chain_fmax"}


def data_for(cell, what, mine, ref) -> dict:
    """The report's data dict (measure._report shape) holding just these figures."""
    me, rf = {}, {k: v for k, v in ref.items() if k != "area"}
    area = None
    if what == "area":
        area = mine["area"]
    elif what.startswith("fmax_"):
        me[what] = mine
    else:
        me[SUITE_KEY[what]] = mine
    return {"ref": REF, "area": area, "ref_area": ref.get("area"),
            "corners": {CORNER: {cell: me, REF: rf}}}


def _row(cell, what, rows):
    """The report.targets() row of case `what` (rows in report order: fmax, fmax into Nx load,
    area, energy, chain, minimum clock)."""
    pick = {"fmax": lambda w: w == "fclk,max",
            "area": lambda w: w == "area",
            "energy": lambda w: w.startswith("energy per cycle"),
            "chain": lambda w: "-cell chain fclk,max" in w,
            "fmin_slow": lambda w: w.startswith("stated minimum clock")}
    if what.startswith("fmax_"):
        n = what[5:-1]
        f = lambda w: w.startswith(f"fclk,max into {n}x load")
    else:
        f = pick[what]
    hit = [r for r in rows if f(r[0])]
    if len(hit) != 1:
        raise ValueError(f"{cell} {what}: report.targets() has {len(hit)} matching rows in {[r[0] for r in rows]}")
    return hit[0]


def _ghz(f):
    return f"{f / 1e9:.3f} GHz"


def judge(cell: str, what: str, mine: dict, ref: dict):
    """(met, message): the verdict of report.targets() on these figures (and the bench's own
    pass flag: a confirmation that failed or a run that did not divide is no figure), and a
    message that starts with the figure and holds the measured numbers and the target."""
    tg = report._family(cell, report.TARGETS)[target_key(what)]
    met = None
    if not (what.startswith("fmax") or what == "chain"):       # those two are decided by their brackets
        _, _, _, met = _row(cell, what, report.targets(cell, data_for(cell, what, mine, ref)))
    ok = True
    c = corners.get(CORNER)
    if what == "fmax" or what.startswith("fmax_"):
        # decided at two points (suite.fmax_ratio_bracket), not report.targets()'s ratio: judged here
        rf = ref["fmax"]
        ok = mine["ok"] and rf["ok"]
        met = mine["met"]
        load = "" if what == "fmax" else f" into {what[5:]} load"
        vs = "" if what == "fmax" else " at 1x load"
        lo, hi = mine["at_lo"], mine["at_hi"]
        if not mine["ok_lo"]:
            verdict = f"fails at {_ghz(lo)} = {tg}x the kit flop's low end, so below {tg}x"
        elif not mine["ok_hi"]:
            verdict = f"divides at {_ghz(lo)} but fails at {_ghz(hi)}: {tg}x not decided"
        else:
            verdict = (f"divides at {_ghz(hi)} = {tg}x the kit flop's high end"
                       + (" and at the points below it" if mine["ok"] else ""))
        msg = (f"fclk,max{load} at {CORNER}: the cell {verdict}; the kit toggle flop{vs} divides at "
               f"{_ghz(rf['lo'])} and fails at {_ghz(rf['hi'])}, target >= {tg}x")
        if not rf["ok"]:
            msg = (f"kit toggle flop bracket FAILED at {CORNER}: divides at {_ghz(rf['lo'])}: {rf['ok_lo']}, at "
                   f"{_ghz(rf['hi'])}: {rf['ok_hi']} -- re-measure suite.REF_FMAX_BRACKET with `obtick report obt_div2_1`")
        elif not mine["ok"]:
            msg += f"; but a point below {_ghz(hi)} FAILED: {mine['confirm']}"
        elif met is None:
            ok = False                  # an undecided target is never a pass and never an unmet figure
    elif what == "area":
        r = mine["area"] / ref["area"]
        msg = (f"area: {r:.2f}x the kit toggle flop ({mine['area']:.2f} / {ref['area']:.2f} um2), "
               f"target <= {tg}x")
    elif what == "energy":
        rf = ref["energy"]
        if report.stale("energy", mine) or report.stale("energy", rf):
            raise BenchFailed(f"energy per cycle at {CORNER}: a figure without its clock pin's share "
                              f"({report.SUPPLY_ONLY}), not judged")
        r = mine["energy"] / rf["energy"]
        ok = mine["ok"] and rf["ok"]
        msg = (f"energy per cycle at {mine['freq'] / 1e9:g} GHz, {CORNER}: {r:.2f}x the kit toggle flop "
               f"({mine['energy'] * 1e15:.1f} fJ / {rf['energy'] * 1e15:.1f} fJ, each its supply plus its clock "
               f"pin: {mine['energy_clock'] * 1e15:.1f} / {rf['energy_clock'] * 1e15:.1f} fJ), target <= {tg}x")
        if not ok:
            msg += f"; the run did not divide (cell: {mine['summary']}; kit: {rf['summary']})"
    elif what == "chain":
        # a bracket (suite.chain_ratio_bracket), not report.targets()'s ratio: judged here
        ok = mine["kit_bracket_ok"]
        met = mine["met"]
        k, m, r = mine["kit_ref"], mine["margin"], mine["target_ratio"]
        lo, hi = mine["cell"]["at_lo"], mine["cell"]["at_hi"]
        verdict = {False: f"fails at {_ghz(lo)} = {r}x the bracket's low end, so below {r}x",
                   None: f"divides at {_ghz(lo)} but fails at {_ghz(hi)}: not proven {r}x",
                   True: f"divides at every scan point up to {_ghz(hi)} = {r}x the bracket's high end"}[met]
        kit = (f"divides at {_ghz(k * (1 - m))}" if mine["kit"]["ok_hi"] is None else
               f"divides at {_ghz(k * (1 - m))} and fails at {_ghz(k * (1 + m))}")
        msg = (f"{mine['cells']}-cell chain fclk,max at {CORNER} (word {mine['word']}): our chain {verdict}; "
               f"the chain of kit flops and gates is re-checked: it {kit}, target >= {tg}x")
        if not ok:
            msg = (f"kit chain bracket FAILED at {CORNER}: divides at {_ghz(k * (1 - m))}: "
                   f"{mine['kit']['ok_lo']}, at {_ghz(k * (1 + m))}: {mine['kit']['ok_hi']} -- re-measure "
                   f"suite.CHAIN_KIT_FMAX with `obtick report obt_dm23_1` (chain_fmax)")
    elif what == "fmin_slow":
        ok = mine["ok"]
        below = {True: "divides (minimum not shown)", False: "fails",
                 None: "ngspice stops (timestep too small)"}[mine["pass_at_fail_freq"]]
        low = ("" if mine["lowest"] is None else
               f"; lowest clock that divides {report.si(mine['lowest'], 'Hz')}")
        msg = (f"stated minimum clock at {CORNER}: {report.si(mine['stated'], 'Hz')} (divides there: "
               f"{'yes' if mine['pass_at_stated'] else 'NO'}; at {report.si(mine['fail_freq'], 'Hz')}: {below}"
               f"{low}), target <= {report.si(tg, 'Hz')}")
    else:
        raise ValueError(f"unknown target '{what}'")
    msg += f" [{c.describe()}]"
    if not ok:
        # no figure: a bench that did not work is an error, never an unmet target
        raise BenchFailed(msg)
    return bool(met), msg
