"""Level 7: the committed Liberty (lib/obtick_<corner>.lib) against the kit, OpenSTA and ngspice.

Simulation budget (see README, "Liberty"): every corner regenerated in full (liberty.regenerate: every
cell, load column, phase and constraint index, the searches seeded from the committed values) and compared
with the committed file line by line, plus one table point per cell at typ and one off-grid point per cell
at typ and slow for the OpenSTA comparison.
"""
import concurrent.futures as cf
import dataclasses
import hashlib
import itertools
import math
import re

import pytest

from obtick import cells as C
from obtick import corners, libkit
from obtick import libcompare as LC
from obtick import libreport as LR
from obtick import liberty as LB
from obtick.charlib import char, families, sta

CORNERS = ("typ", "slow", "fast")
RESIM_TOL = LR.RESIM_TOL  # one arc per cell re-simulated by other code, and OpenSTA vs ngspice


def committed_text(name):
    p = LB.lib_path(corners.get(name))
    assert p.exists(), f"{p} is not committed"
    return p.read_text()


@pytest.fixture(scope="module")
def libs():
    return {c: committed_text(c) for c in CORNERS}


# Cells whose control inputs decide the next state in one state only: their setup/hold are measured at the
# CLK edge that samples the input (families.Check.state).  Searched here at their largest working CLK slew,
# pending or delivered (a delivered cell's committed values are also searched again by CI's regeneration).
SAMPLED = [n for n in [*C.PENDING, *C.CELLS] if any(ch.state for ch in families.of(n)[1].checks)]
PENDING_CHECKED = [(n, "typ") for n in SAMPLED]


def _pending_constraints(cell, corner, work):
    """The searches at the cell's largest working CLK slew and their edge proof (char.Run.edge_proof)."""
    from obtick import build as B
    from obtick.charlib import char
    B.build(cell, out=work / "gds", progress=lambda m: None)
    try:
        got, slew, proof = LB.constraints_at_largest_clock_slew(corners.get(corner), cell, work, lambda m: None,
                                                                gds_dir=work / "gds", proof=True)
        return got, slew, None, proof
    except char.CharError as e:
        return {}, None, e, {}


@pytest.fixture(scope="module", autouse=True)
def resim_started(request, built, libs, tmp_path_factory):
    """Every simulation of this module that takes minutes, started before the first test of the module (they
    are the longest chain of work of a CI run; the other tests of the module run beside them), in one pool:
    every corner regenerated in full (liberty.regenerate, each with as many ngspice jobs as this process has
    cores, the three corners at once), and the pending cells' constraint searches.  A deck that two of them
    share (a constraint search's arcs and the typ regeneration's of the same cell) is simulated once
    (obtick/memo.py).  Each regenerated text is kept in the run folder (liberty.WORK/<corner>_regenerated.lib).
    Started only when a selected test needs them."""
    if not any("resim" in it.fixturenames for it in request.session.items):
        yield {}
        return
    work = tmp_path_factory.mktemp("libsample")
    jobs = {("regen", c): (_regenerate, c, libs[c], work) for c in CORNERS}
    jobs.update({("pending", n, c): (_pending_constraints, n, c, work / f"pending_{n}") for n, c in PENDING_CHECKED})
    ex = cf.ThreadPoolExecutor(len(jobs))
    futs = {k: ex.submit(*v) for k, v in jobs.items()}
    yield futs
    ex.shutdown(wait=True)


def _regenerate(corner, committed, work):
    """(regenerated text, seconds, stats) of one corner; the text is kept in liberty.WORK."""
    from obtick import cores
    st = {}
    text, secs = LB.regenerate(corners.get(corner), committed, work=work, progress=lambda m: None,
                               jobs=cores.jobs(), stats=st)
    LB.WORK.mkdir(parents=True, exist_ok=True)
    (LB.WORK / f"{corner}_regenerated.lib").write_text(text)
    return text, secs, st


@pytest.fixture(scope="module")
def resim(resim_started):
    out = {k: f.result() for k, f in resim_started.items()}
    for c in CORNERS:
        text, secs, st = out[("regen", c)]
        print(f"CI regeneration {c}: {secs:.0f} s, {st['runs']} ngspice runs, {st['points']} time points")
    return out


@pytest.fixture(scope="module")
def regen(resim):
    return {c: resim[("regen", c)] for c in CORNERS}


# -- contents ---------------------------------------------------------------------------------------
def _groups(items, name):
    return [g for g in items if len(g) == 3 and g[0] == name]


def _attrs(items):
    return {g[0]: g[1] for g in items if len(g) == 2 and isinstance(g[1], str)}


def _cells(text):
    lib = _groups(LC.parse(text), "library")[0]
    return lib, {g[1][0]: g[2] for g in _groups(lib[2], "cell")}


@pytest.mark.parametrize("corner", CORNERS)
def test_header_and_templates_are_the_kits(libs, corner):
    c = corners.get(corner)
    lib, _ = _cells(libs[corner])
    assert lib[1] == [f"obtick_{c.stem}"]
    kit = libkit.header(c)
    mine = _attrs(lib[2])
    for k, v, cplx in kit["attrs"]:
        if not cplx:
            assert mine.get(k) == v.strip('"'), (k, mine.get(k), v)
    for kind, name, body in kit["templates"]:
        grp = [g for g in _groups(lib[2], kind) if g[1] == [name]]
        assert len(grp) == 1, name
        kit_idx = [libkit._floats(b) for b in body if b.startswith("index_")]
        my_idx = [LC._floats(g[1]) for g in grp[0][2] if g[0].startswith("index_")]
        assert my_idx == kit_idx, name


@pytest.mark.parametrize("corner", CORNERS)
def test_each_corner_is_made_in_one_run(libs, corner):
    """Every corner is what one `obtick lib --corner CORNER` (or `--corner all`) writes: one run with every
    cell of the library, all phases, stamped in the header by liberty.generate (with its count of ngspice
    runs and time points, never a time: the file is the same for any --jobs)."""
    made = LB.made_line(libs[corner])
    assert made is not None and made.startswith(LB.ONE_RUN), \
        f"{LB.lib_path(corners.get(corner)).name} is not made {LB.ONE_RUN}: {made}"


def test_one_run_check_and_compare_read_the_made_line(libs):
    """Damage: the slow file's Made line replaced by a partial run's, a seeded run's, or removed, fails the
    one-run check; the compare leaves out the Run line and the Made line's counts and seeded note (and only
    those: any other header change differs)."""
    text = libs["slow"]
    made = LB.made_line(text)
    c = corners.get("slow")
    assert made.startswith(LB.ONE_RUN) and not LB.regen_failures(c, text, text)
    partial = text.replace(f" Made: {made}\n", " Made: a partial run (cells obt_div2_1; phases arcs), "
                                                 "9 ngspice runs, 900 time points\n")
    seeded = text.replace(" time points)", f" time points{LC.SEEDED_NOTE})", 1)
    for bad in (partial, seeded):
        assert bad != text and any("is not made" in f for f in LB.regen_failures(c, bad, text)), bad[:300]
    assert LB.made_line(text.replace(f" Made: {made}\n", "")) is None
    # what the compare leaves out: the Run line, the Made line's counts, the seeded note
    run = LB.run_of(text)
    recounted = re.sub(r"\d+ ngspice runs, \d+ time points", "1 ngspice runs, 2 time points", text, count=1)
    assert recounted != text
    for same in (text.replace(run, "`obtick lib --corner slow` on 2026-01-01, commit 0000000"), recounted,
                 seeded):
        assert LC.regen_differences(text, same) == [], same[:300]
    for k, other in enumerate((text.replace(" Units, thresholds", " Units, limits", 1),
                               text.replace(" Made: ", " Made: (edited) ", 1),
                               text.replace(f" Run: {run}\n", "", 1))):
        assert other != text and LC.regen_differences(text, other), k


def _lef_sizes():
    text = (LB.ROOT / "lef" / "obtick.lef").read_text()
    return {m.group(1): float(m.group(2)) * float(m.group(3))
            for m in re.finditer(r"^MACRO (\S+)\s*$.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", text, re.S | re.M)}


def _kit_footprints():
    text = libkit.path(corners.get("typ")).read_text()
    return set(re.findall(r'cell_footprint : "([^"]+)"', text))


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cell_is_described(libs, corner):
    _, cells = _cells(libs[corner])
    assert set(cells) == set(C.CELLS), "Liberty cells differ from the cell list"
    sizes, kit_fp = _lef_sizes(), _kit_footprints()
    for name, body in cells.items():
        cdef, fam = C.get(name), families.of(name)[1]
        a = _attrs(body)
        assert abs(float(a["area"]) - sizes[name]) < 1e-3, (name, a["area"], sizes[name])
        assert a["cell_footprint"].startswith("obt_") and a["cell_footprint"] not in kit_fp
        assert float(a["cell_leakage_power"]) > 0
        pins = {g[1][0]: g[2] for g in _groups(body, "pin")}
        assert set(pins) == set(cdef.pins) | set(fam.internal), name
        for pin, f in fam.internal.items():
            assert _attrs(pins[pin]) == {"direction": "internal", "function": f}, (name, pin)
        for pin, d in cdef.pins.items():
            pa = _attrs(pins[pin])
            assert pa["direction"] == d, (name, pin)
            timing = _groups(pins[pin], "timing")
            if d == "input":
                for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    assert 0.0005 < float(pa[k]) < 0.05, (name, pin, k, pa[k])
                continue
            assert timing and _groups(pins[pin], "internal_power"), (name, pin)
            for t in timing:
                for tab in t[2]:
                    if len(tab) == 3:
                        vals = [r for r in tab[2] if r[0] == "values"][0][1]
                        assert len(vals) == 7 and all(len(LC._floats([v])) == 7 for v in vals), (name, pin)
        ffs = _groups(body, "ff")
        assert len(ffs) == len(fam.ff)
        for g, (names, want) in zip(ffs, fam.ff):
            assert g[1] == list(names) and _attrs(g[2]) == want, name
        types = {(_attrs(t[2])["related_pin"], _attrs(t[2])["timing_type"])
                 for p in pins.values() for t in _groups(p, "timing")}
        for arc in fam.arcs:
            assert (arc.related, arc.type) in types, (name, arc)
            senses = {_attrs(t[2]).get("timing_sense") for t in _groups(pins[arc.out], "timing")
                      if _attrs(t[2])["related_pin"] == arc.related and _attrs(t[2])["timing_type"] == arc.type}
            assert senses == {arc.sense}, (name, arc, senses)
        for pin, f in fam.functions.items():
            assert _attrs(pins[pin])["function"] == f, (name, pin)
        for pu in fam.pulses:
            assert (pu.pin, "min_pulse_width") in types, name
        for ch in fam.checks:
            assert (ch.related, families.timing_type(ch)) in types, (name, ch.kind)
    div2 = _attrs(_groups(cells["obt_div2_1"], "ff")[0][2])
    assert div2 == {"clocked_on": "CLK", "next_state": "IQN"}
    assert "sine" in libs[corner].split("cell (obt_ckrx_1)")[1].split("pin (")[0]


# Cells with an inverting combinational arc (obt_ckinv): cell_rise must come from the falling input.
INVERTING = [n for n in C.CELLS if any(a.type == "combinational" and a.sense == "negative_unate"
                                       for a in families.of(n)[1].arcs)]


@pytest.mark.parametrize("name", INVERTING)
def test_an_inverting_arc_times_cell_rise_from_the_falling_input(built, name, tmp_path, monkeypatch):
    """One table point of the cell at typ (seconds): its Liberty says the family's function and
    negative_unate, with cell_rise and cell_fall measured; read as positive_unate, the same benches find no
    output rise after a rising input (char.assemble pairs an output edge with the input edge of the arc's
    sense), so the tables could not come out of the wrong pairing."""
    c = corners.get("typ")
    ax = {"slew": [0.0966], "load": [0.0234], "constraint": libkit.axes(c)["constraint"]}
    fam_name, fam = families.of(name)
    text, _ = LB.generate(c, [name], out=None, work=tmp_path / "neg", progress=lambda m: None, phases=("arcs",),
                             axes=ax)
    _, cells = _cells(text)
    pins = {g[1][0]: g[2] for g in _groups(cells[name], "pin")}
    for arc in fam.arcs:
        assert _attrs(pins[arc.out])["function"] == fam.functions[arc.out] and fam.functions[arc.out].startswith("!")
        (t,) = [t for t in _groups(pins[arc.out], "timing") if _attrs(t[2])["related_pin"] == arc.related]
        assert _attrs(t[2])["timing_sense"] == "negative_unate"
        tabs = {g[0]: LC._floats([r for r in g[2] if r[0] == "values"][0][1]) for g in t[2] if len(g) == 3}
        assert 0 < tabs["cell_rise"][0] < 1 and 0 < tabs["cell_fall"][0] < 1, tabs   # ns
    wrong = dataclasses.replace(fam, arcs=tuple(dataclasses.replace(a, sense="positive_unate") for a in fam.arcs))
    monkeypatch.setitem(families.FAMILIES, fam_name, wrong)
    with pytest.raises(char.CharError, match="no measurement"):
        LB.generate(c, [name], out=None, work=tmp_path / "pos", progress=lambda m: None, phases=("arcs",), axes=ax)


# -- OpenSTA ------------------------------------------------------------------------------------
def test_sta_netlist_is_generated():
    assert sta.CASE.read_text() == sta.netlist(), "tests/cases/sta_all_cells.v is not what sta.netlist() writes"


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_opensta_reads_and_times_every_cell(corner, tmp_path):
    c = corners.get(corner)
    out, delays = sta.run(c, LB.lib_path(c), tmp_path / "sta", 0.3294, 0.0648)
    noisy = [l for l in out.splitlines() if re.match(r"\s*(Warning|Error)", l)]
    assert not noisy, noisy[:5]
    for n in C.CELLS:
        arc = families.of(n)[1].arcs[0]
        want = {"fall"} if arc.type == "clear" else {"rise", "fall"}
        assert set(delays.get(n, {})) == want, (n, delays.get(n))


def _ngspice_point(corner, slew, load, names, work):
    return LR.ngspice_point(corners.get(corner), slew, load, names, work)[0]


def _report_rows(corner):
    """(cell, edge) -> Liberty ns from the committed reports/liberty.md, section of `corner`."""
    text = LR.REPORT.read_text()
    sec = text.split(f"## {corners.get(corner).describe()}")[1].split("\n## ")[0]
    return {(m.group(1), m.group(2)): float(m.group(3))
            for m in re.finditer(r"^\| (\S+) \| \S+ \| (rise|fall) \| ([\d.]+) \|", sec, re.M)}


def _halve_around(text, key_prefix, point, ax):
    """A copy with the 4 table entries around `point` halved (key_prefix: cell/pin/timing(rel,type)/table)."""
    i = max(k for k, v in enumerate(ax["slew"]) if v <= point[0])
    j = max(k for k, v in enumerate(ax["load"]) if v <= point[1])
    for a, b in ((i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1)):
        text = _halve(text, f"{key_prefix}[{a}][{b}]")
    return text


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_opensta_agrees_with_ngspice(built, corner, tmp_path):
    """One path per cell: OpenSTA on the committed Liberty against ngspice at an off-grid point, within
    RESIM_TOL; reports/liberty.md shows these OpenSTA numbers; a Liberty with the entries around the
    point halved for one cell is caught."""
    c = corners.get(corner)
    rows, _ = LR.side_by_side(c, LB.lib_path(c), tmp_path)
    for n, arc, d, v, ref in rows:
        print(f"{corner} {n} {arc.related}->{arc.out} {d}: OpenSTA {v} ns, ngspice {ref:.4f} ns {LR.POINT}")
    assert {r[0] for r in rows} == set(C.CELLS)
    assert not LR.disagreements(rows)
    rep = _report_rows(corner)
    assert set(rep) == {(n, d) for n, _, d, _, _ in rows}, "reports/liberty.md does not list every cell"
    stale = [(n, d, rep[(n, d)], v) for n, _, d, v, _ in rows if abs(rep[(n, d)] - v) > 1.5e-4]
    assert not stale, f"reports/liberty.md is stale (run obtick lib --corner all --report): {stale[:3]}"
    # damage: one cell's table halved around the point
    n, arc = rows[0][0], rows[0][1]
    bad = tmp_path / "halved.lib"
    bad.write_text(_halve_around(LB.lib_path(c).read_text(), f"{n}/{arc.out}/timing({arc.related},{arc.type})/"
                                 f"cell_{rows[0][2]}", LR.POINT, libkit.axes(c)))
    _, delays = sta.run(c, bad, tmp_path / "sta_halved", *LR.POINT)
    damaged = [(r[0], r[1], r[2], delays[r[0]][r[2]], r[4]) for r in rows]
    assert [(r[0], r[2]) for r in LR.disagreements(damaged)] == [(n, rows[0][2])]


# -- one arc per cell re-simulated by other code (runs while CI's regeneration, started first, is simulated) --
def _point(name, text):
    """The table point this test re-simulates for a cell: fixed per cell (a hash of its name), at an input slew the cell works at (rows above its related pin's max_transition are marked in the
    file as extrapolated from the two below: the cell glitches or misses an edge there, and STA flags the
    slew, so no simulation can confirm them)."""
    h = int(hashlib.sha256(name.encode()).hexdigest(), 16)
    cols = list(range(7))
    related = families.of(name)[1].arcs[0].related
    pins = {g[1][0]: _attrs(g[2]) for g in _groups(_cells(text)[1][name], "pin")}
    mt = float(pins[related].get("max_transition", "inf"))
    rows = max(i for i, v in enumerate(libkit.axes(corners.get("typ"))["slew"]) if v <= mt + 1e-9)
    return min(1 + h % 6, rows), cols[(h // 7) % len(cols)]


def resim_failures(text, measured, tol=RESIM_TOL):
    """measured: {cell: (i, j, tables)}; each re-simulated delay within tol of the Liberty entry."""
    flat = LC.flatten(text)
    out = []
    for n, (i, j, tab) in measured.items():
        arc = families.of(n)[1].arcs[0]
        for d in (["fall"] if arc.type == "clear" else ["rise", "fall"]):
            key = f"{n}/{arc.out}/timing({arc.related},{arc.type})/cell_{d}[{i}][{j}]"
            lib, sim = flat[key], tab[f"cell_{d}"][0][0]
            if abs(lib - sim) > tol * sim:
                out.append(f"{key}: Liberty {lib:.4g} ns, ngspice {sim:.4g} ns")
    return out


def test_one_arc_per_cell_resimulated_within_10_percent(built, libs, tmp_path):
    ax = libkit.axes(corners.get("typ"))
    measured = {}
    for n in C.CELLS:
        i, j = _point(n, libs["typ"])
        measured[n] = (i, j, _ngspice_point("typ", ax["slew"][i], ax["load"][j], [n], tmp_path / n)[n])
    fails = resim_failures(libs["typ"], measured)
    assert not fails, fails
    n = next(iter(C.CELLS))
    i, j, _ = measured[n]
    arc = families.of(n)[1].arcs[0]
    d = "fall" if arc.type == "clear" else "rise"
    key = f"{n}/{arc.out}/timing({arc.related},{arc.type})/cell_{d}[{i}][{j}]"
    assert any(key in f for f in resim_failures(_halve(libs["typ"], key), measured))


# -- regeneration -----------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_ci_regenerates_every_corner_in_full(regen, libs, corner):
    """The statement of work asks CI to show that the committed Liberty equals a regenerated one: CI's run
    is one run of every cell (its Made line, with the seeded note), and every number of the committed file --
    every load column, phase and constraint index -- is a number in it too, none left out as nan."""
    text, _, st = regen[corner]
    made = LB.made_line(text)
    assert made.startswith(LB.ONE_RUN) and made.endswith(f"{LC.SEEDED_NOTE})"), made
    assert LC.cell_names(text) == LC.cell_names(libs[corner]) == list(C.CELLS)
    fa, fb = LC.flatten(libs[corner]), LC.flatten(text)
    left = [k for k, v in fa.items() if not math.isnan(v) and (k not in fb or math.isnan(fb[k]))]
    assert not left, f"{len(left)} committed numbers not regenerated: {left[:5]}"
    assert {ph for ph, _ in st["tally"]} >= {"arcs", "pulses", "checks"}, sorted(st["tally"])


@pytest.mark.parametrize("corner", CORNERS)
def test_the_ci_regeneration_is_within_its_time_point_budget(regen, corner):
    """The count of time points of CI's seeded regeneration (its Made line: a count, never seconds) is
    within liberty.POINT_BUDGET["seeded"]; the edge of that budget is tested in tests/test_07_engine.py."""
    fails = LB.point_budget_failures(corner, LB.made_line(regen[corner][0]), "seeded")
    assert not fails, fails


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_equals_regenerated(regen, libs, corner):
    """Every line of the committed corner equals CI's regeneration of it but the Run line and the Made
    line's counts (libcompare.regen_differences); the regenerated file is kept in the run folder."""
    fails = LB.regen_failures(corners.get(corner), libs[corner], regen[corner][0])
    assert not fails, f"{len(fails)} difference(s) (regenerated file: {LB.WORK / (corner + '_regenerated.lib')}): " \
                      + "; ".join(fails[:20])


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_tables_are_smooth(libs, corner):
    """Every committed delay/transition entry is predicted by its neighbours within libcompare.SMOOTH (a
    physical check beside the compare: it holds for the file however it was made)."""
    bad = LC.rough_entries(libs[corner], libkit.axes(corners.get(corner)))
    assert not bad, bad[:10]


def _edit(text, key, fn):
    """A copy of the Liberty text with the table entry `key` (as libcompare.flatten names it:
    cell/pin/timing(related,type)/table[i][j] or cell/pin/power(related,when)/table[i][j]) set to
    fn(its value), written as the file writes numbers."""
    cell, pin, grp, tab = key.split("/")
    kind, inner = grp[:-1].split("(", 1)
    rel, typ = inner.split(",")
    name, i, j = re.match(r"(\w+)\[(\d+)\]\[(\d+)\]", tab).groups()
    a = text.index(f"pin ({pin})", text.index(f"  cell ({cell})"))
    head = "timing ()" if kind == "timing" else "internal_power ()"
    while True:
        a = text.index(head, a + 1)
        depth, b = 0, text.index("{", a)
        for b in range(b, len(text)):
            depth += {"{": 1, "}": -1}.get(text[b], 0)
            if depth == 0:
                break
        body = text[a:b]
        if f'related_pin : "{rel}";' in body and (kind != "timing" or f"timing_type : {typ};" in body):
            break
    t = body.index("values", body.index(f"{name} ("))
    t_end = body.index(");", t)
    rows = re.findall(r'"([^"]*)"', body[t:t_end])
    vals = [v.strip() for v in rows[int(i)].split(",")]
    vals[int(j)] = LB._num(fn(float(vals[int(j)])))
    seg = body[t:t_end].replace(f'"{rows[int(i)]}"', f'"{", ".join(vals)}"', 1)
    return text[:a] + body[:t] + seg + body[t_end:] + text[b:]


def _halve(text, key):
    return _edit(text, key, lambda v: v / 2)


def _damages(text):
    """(name, damaged copy, what a failure line must name) for each damage CI's compare exists to catch."""
    delay = "obt_div2_1/Q/timing(CLK,rising_edge)/cell_rise[3][4]"          # an inner table point
    energy = "obt_div2_1/Q/power(CLK,)/rise_power[3][4]"
    assert LC.flatten(text)[delay] > 0 and LC.flatten(text)[energy] != 0
    group = LB.CELL_GROUP.search(text[text.index("  cell (obt_tspc2_1)"):]).group(0)
    number = re.search(r'values \("([\d.]+)', text[text.index("  cell (obt_div2r_1)"):]).group(1)
    k = text.index(f'"{number}', text.index("  cell (obt_div2r_1)"))
    return [("delay 3 % high", _edit(text, delay, lambda v: v * 1.03), delay),
            ("delay 3 % low", _edit(text, delay, lambda v: v * 0.97), delay),
            ("energy doubled", _edit(text, energy, lambda v: v * 2), energy),
            ("cell group removed", text.replace(group, "", 1), "cell obt_tspc2_1"),
            ("truncated", text[:len(text) * 2 // 3], "does not parse"),
            ("number replaced by text", text[:k + 1] + "fast" + text[k + 1 + len(number):], "obt_div2r_1")]


def test_every_damage_fails_the_compare(regen, libs):
    """Each damaged copy of the committed typ corner -- one delay 3 % high and one 3 % low at an inner table
    point, one energy entry doubled, a cell group removed, the file truncated, a number replaced by text --
    fails CI's compare against the regeneration with a line naming what is wrong, in either order of the
    two files; the undamaged copy passes."""
    c, text = corners.get("typ"), regen["typ"][0]
    assert not LB.regen_failures(c, libs["typ"], text)
    for name, bad, named in _damages(libs["typ"]):
        assert bad != libs["typ"], name
        for fails in (LB.regen_failures(c, bad, text), LC.regen_differences(text, bad)):
            assert fails and any(named in f for f in fails), (name, fails[:5])


def test_the_compare_catches_a_one_digit_change_anywhere():
    """A made-up two-cell file: the last digit of any one number changed fails the compare, naming its key
    (a factor of 2 or a swapped sense would fail the same way)."""
    text = LB.lib_path(corners.get("typ")).read_text()
    head = text[:text.index("  cell (")]
    cells = [m.group(0) for m in LB.CELL_GROUP.finditer(text)][:2]
    small = head + "".join(cells) + "}\n"
    assert not LC.regen_differences(small, small)
    nums = list(re.finditer(r"(?<=[\s\"(,])\d+\.\d*[1-8](?=[\s\",)])", small[len(head):]))
    assert len(nums) > 100
    for m in nums[::37]:
        at = len(head) + m.end() - 1
        bad = small[:at] + str(int(small[at]) + 1) + small[at + 1:]
        fails = LC.regen_differences(small, bad)
        assert fails and (any("committed" in f and "regenerated" in f for f in fails)), m.group(0)


SEARCH_CELLS = {"dynamic": "obt_tspc2r_1", "static": "obt_div2r_1"}


def _search_keys(text, cell):
    """{key: ns} of every min_pulse_width and constraint entry of `cell` in a Liberty text."""
    return {k: v for k, v in LC.flatten(text).items() if k.startswith(cell + "/") and "_constraint[" in k}


def _searched(cell, work, seed_from=None):
    """(text, runs the searches simulated) of a typ run of `cell`: its arcs at load column 0 only (the searches
    use the arcs only to know which slews work), its pulse widths and constraints, seeded from `seed_from`."""
    st = {}
    text, _ = LB.generate(corners.get("typ"), [cell], out=None, work=work, progress=lambda m: None,
                          columns=(0,), phases=("arcs", "pulses", "checks"), stats=st, seed_from=seed_from)
    return text, st["search_runs"].get("pulses", 0) + st["search_runs"].get("checks", 0)


@pytest.fixture(scope="module")
def searched(built, libs, tmp_path_factory):
    """Each cell of SEARCH_CELLS searched at typ unseeded, and seeded from the committed file."""
    work = tmp_path_factory.mktemp("searched")
    return {(cell, how): _searched(cell, work / f"{cell}_{how}", libs["typ"] if how == "seeded" else None)
            for cell in SEARCH_CELLS.values() for how in ("unseeded", "seeded")}


@pytest.mark.parametrize("kind", sorted(SEARCH_CELLS))
def test_seeded_and_unseeded_searches_write_the_same_values(regen, searched, kind):
    """On every min_pulse_width and constraint table of one dynamic and one static cell at typ, an unseeded
    search of this code, a search seeded from the committed file and CI's seeded regeneration write the
    same values; the seeded search simulates fewer runs (it starts at the seed, so the seeds are used)."""
    cell = SEARCH_CELLS[kind]
    (plain_text, plain_runs), (seeded_text, seeded_runs) = searched[(cell, "unseeded")], searched[(cell, "seeded")]
    assert LC.SEEDED_NOTE not in LB.made_line(plain_text) and LC.SEEDED_NOTE in LB.made_line(seeded_text)
    plain, seeded, ci = (_search_keys(t, cell) for t in (plain_text, seeded_text, regen["typ"][0]))
    assert len(plain) > 10 and set(plain) == set(seeded) == set(ci), (len(plain), set(plain) ^ set(ci))
    diff = {k: (plain[k], seeded[k], ci[k]) for k in plain if not plain[k] == seeded[k] == ci[k]}
    assert not diff, diff
    assert seeded_runs < 0.8 * plain_runs, (seeded_runs, plain_runs)


@pytest.mark.parametrize("steps", [-2, +2])
def test_a_constraint_off_its_boundary_is_not_written_again(searched, libs, steps, tmp_path):
    """A copy of the committed typ corner with one obt_tspc2r_1 constraint two search steps too low, or too
    high: the search seeded from it moves back to the committed boundary, in more runs than from the
    committed file, so CI's compare of the copy with what is regenerated from it fails on that entry."""
    cell = "obt_tspc2r_1"
    keys = sorted(k for k in _search_keys(libs["typ"], cell) if "min_pulse_width" not in k)
    key = keys[len(keys) // 2]
    v = LC.flatten(libs["typ"])[key]
    bad = _edit(libs["typ"], key, lambda x: x + steps * char.step(char.CHECK_RANGE))
    assert LC.flatten(bad)[key] == pytest.approx(v + steps * char.step(char.CHECK_RANGE), abs=1e-6), key
    text, runs = _searched(cell, tmp_path, seed_from=bad)
    got = _search_keys(text, cell)
    assert got[key] == v, (key, v, got[key])
    assert got == _search_keys(searched[(cell, "seeded")][0], cell)
    assert runs > searched[(cell, "seeded")][1], (runs, searched[(cell, "seeded")][1])
    regenerated = _edit(bad, key, lambda x: got[key])        # the copy with what its seeded search wrote
    fails = LC.regen_differences(bad, regenerated)
    assert any(f.startswith(key) for f in fails), fails[:5]


# -- constraints at the edge that samples the input ----------------------------------------------------
@pytest.mark.parametrize("cell,corner", PENDING_CHECKED, ids=[f"{n}-{c}" for n, c in PENDING_CHECKED])
def test_pending_cell_constraints_are_defined(resim, cell, corner):
    """The setup/hold searches of a cell whose control input is sampled in one state only (obt_dm23_1,
    obt_dm45_1; pending or delivered), at its largest working clock slew of the kit's constraint template
    and the fastest constrained slew -- where obt_dm45_1's MODE hold against an arbitrary CLK edge passed
    down to the bottom of the extended range -- each find a pass/fail boundary, as a full characterization
    must."""
    from obtick.charlib import char
    got, slew, err, _ = resim[("pending", cell, corner)]
    fam = families.of(cell)[1]
    assert err is None, (f"{cell} at {corner}: no defined constraint at its largest working CLK slew "
                         f"({', '.join(f'{k.kind} of {k.pin} {k.edge}' for k in fam.checks)}): {err}")
    assert sorted(k[1] for k in got) == list(range(len(fam.checks))), (slew, got)
    lo, hi = char.CHECK_RANGE
    assert all(2 * lo - hi <= v <= hi for v in got.values()), (slew, got)


@pytest.mark.parametrize("cell,corner", PENDING_CHECKED, ids=[f"{n}-{c}" for n, c in PENDING_CHECKED])
def test_constraints_are_measured_at_the_sampling_edge(resim, cell, corner):
    """On each check's own bench, at the slews searched above: the value found plus 1.5 search steps passes
    and minus 1.5 steps fails when re-simulated, and the input's change moved from a step before to a step
    after a rising CLK edge changes the outputs at the edge under test but nothing at the rising edges just
    before and after it (those do not sample the input, so the constraint cannot be measured to them)."""
    got, slew, err, proof = resim[("pending", cell, corner)]
    assert err is None and got, err
    fam = families.of(cell)[1]
    assert set(proof) == set(got), (set(got) - set(proof))
    bad = []
    for k, r in sorted(proof.items()):
        ch = fam.checks[k[1]]
        what = f"{ch.kind} of {ch.pin} {ch.edge} ({got[k]:.4g} ns at CLK slew {slew} ns)"
        if not r["inside"]:
            bad.append(f"{what}: 1.5 steps inside does not pass")
        if r["outside"]:
            bad.append(f"{what}: 1.5 steps outside still passes")
        if not r["edges"][0]:
            bad.append(f"{what}: its edge under test does not sample {ch.pin}")
        for e in (-2, 2):
            if r["edges"][e]:
                bad.append(f"{what}: the rising edge {e:+d} steps away also samples {ch.pin}")
    assert not bad, bad


# The logic of the benches, from the Liberty ff groups (next_state) of each family: no simulation.
def _expr(text, env):
    py = re.sub(r"[A-Za-z_]\w*", lambda m: f"env[{m.group(0)!r}]", text)
    return int(eval(py.replace("!", " not ").replace("&", " and ").replace("|", " or "), {"env": env}))


def _env(fam, state, levels):
    env = dict(levels)
    env.update(state)
    env.update({names[1]: 1 - state[names[0]] for names, _ in fam.ff if names[0] in state})
    env.update({o: state[f] for o, f in fam.functions.items()})
    env.update({p: state[f] for p, f in fam.internal.items()})
    return env


def _next(fam, state, levels):
    env = _env(fam, state, levels)
    return tuple(sorted((names[0], _expr(a["next_state"], env)) for names, a in fam.ff))


def _power_up(fam):
    names = [names[0] for names, _ in fam.ff]
    return [tuple(sorted(zip(names, bits))) for bits in itertools.product((0, 1), repeat=len(names))]


def _edges(seq, clk="CLK"):
    """[(step, input levels)] at every rising CLK step (the constrained pin at its level before any offset
    change of that step)."""
    steps = [families.parse_step(t) for t in seq]
    lv, out = dict(steps[0]["levels"]), []
    for k, st in enumerate(steps[1:], 1):
        rising = st["levels"].get(clk) == 1 and lv[clk] == 0
        new = {p: v for p, v in st["levels"].items() if p not in st["shift"]}
        lv.update(new)
        if rising:
            out.append((k, {p: v for p, v in lv.items() if p != clk}))
        lv.update(st["levels"])
    return out


def _run(fam, state, edges):
    states = []
    for _, levels in edges:
        states.append(state)
        state = _next(fam, dict(state), levels)
    return states, state


def _decides(fam, state, pin, others):
    """The input `pin` changes the next state from `state`, for some levels of the other inputs."""
    return any(_next(fam, dict(state), {**dict(zip(others, o)), pin: 0})
               != _next(fam, dict(state), {**dict(zip(others, o)), pin: 1})
               for o in itertools.product((0, 1), repeat=len(others)))


def _reachable(fam, inputs):
    """The states the cell can be in however long it has run (the image of every state under every input,
    taken until it stops shrinking): the states of its count, not the ones only power-up can give."""
    seen = set(_power_up(fam))
    while True:
        img = {_next(fam, dict(s), dict(zip(inputs, lv))) for s in seen
               for lv in itertools.product((0, 1), repeat=len(inputs))}
        if img == seen:
            return seen
        seen = img


def _inputs(cell, fam):
    return [p for p, d in C.get(cell).pins.items() if d == "input" and p != fam.clock]


def sampled_bench_failures(cell, fam, ch):
    """What is wrong with a check's bench (and its `when`), by the family's next-state logic: the rising edge
    under test must find the cell, from every power-up state, in one state in which `pin` decides the next
    state; the rising edges 2 steps before and after it must not sample `pin`; `when` (if any) must hold in
    exactly the reachable states in which `pin` decides the next state; without `when`, no pin may show it."""
    ins = _inputs(cell, fam)
    others = [p for p in ins if p != ch.pin]
    edges = _edges(ch.seq)
    steps = [k for k, _ in edges]
    if ch.at not in steps:
        return [f"step {ch.at} is no rising CLK edge"]
    i = steps.index(ch.at)
    out = []
    at = {_run(fam, s, edges[:i])[1] for s in _power_up(fam)}
    if len(at) != 1:
        return [f"{len(at)} states at the edge under test, depending on the power-up state"]
    (s,) = at
    if not _decides(fam, s, ch.pin, others):
        out.append(f"{ch.pin} does not decide the next state at the edge under test ({s})")
    before = {_run(fam, p, edges[:i - 1])[1] for p in _power_up(fam)}       # at the rising edge before
    after = _run(fam, s, edges[i:i + 1])[1]          # at the one after (the edge under test took the old level)
    for k, sts in ((-2, before), (2, {after})):
        for st in sts:
            if _decides(fam, st, ch.pin, others):
                out.append(f"the rising edge {k:+d} steps away also samples {ch.pin} ({st})")
    reach = _reachable(fam, ins)
    if ch.when:
        wrong = [r for r in reach if bool(_expr(ch.when, _env(fam, dict(r), {p: 0 for p in ins})))
                 != _decides(fam, r, ch.pin, others)]
        if wrong:
            out.append(f"when '{ch.when}' is not the state in which {ch.pin} decides: {wrong}")
    else:
        outs = lambda r: tuple(dict(r)[f] for f in fam.functions.values())
        shows = {}
        for r in reach:
            shows.setdefault(outs(r), set()).add(_decides(fam, r, ch.pin, others))
        if all(len(v) == 1 for v in shows.values()):
            out.append(f"the outputs show the state in which {ch.pin} decides: the check needs a `when`")
    return out


@pytest.mark.parametrize("cell", SAMPLED)
def test_sampled_check_benches_reach_the_sampling_state(cell):
    """Every setup/hold bench of the cell puts it, from every power-up state, into the one state where the
    constrained input decides the next state before the edge under test, and its `when` is that state.
    Damage: the 'second rising CLK edge' benches of before (families._toggle_checks), a `when` that names
    another state, and a `when` taken off a dm23 check, are each caught."""
    fam = families.of(cell)[1]
    sampled = [ch for ch in fam.checks if ch.state]
    assert sampled
    for ch in sampled:
        assert ch.related == fam.clock and ch.clock_edge == "rise"
        assert not sampled_bench_failures(cell, fam, ch), (ch.kind, ch.pin, ch.edge, sampled_bench_failures(cell, fam, ch))
    base = {p: 1 for p in _inputs(cell, fam)}
    for ch in sampled:
        old = next(o for o in families._toggle_checks(ch.pin, {k: v for k, v in base.items() if k != ch.pin})
                   if (o.kind, o.edge) == (ch.kind, ch.edge))
        old = dataclasses.replace(old, state=ch.state, when=ch.when)
        assert sampled_bench_failures(cell, fam, old), ("the old bench passes", ch.pin, ch.kind, ch.edge)
        if ch.when:
            assert sampled_bench_failures(cell, fam, dataclasses.replace(ch, when=f"!({ch.when})"))
            assert sampled_bench_failures(cell, fam, dataclasses.replace(ch, when=None))


@pytest.mark.parametrize("cell", SAMPLED)
def test_arc_benches_see_every_state(cell):
    """The arc benches of a cell with sampled inputs (whose slews 'work' only where the outputs repeat the
    fastest slew's edges, charlib.char.Run.run_arcs) reach one state from every power-up state by their warm
    steps and then take a rising CLK edge in every reachable (state, input levels) pair.  Damage: the arc
    bench of before (a CLK train with the inputs held) misses pairs."""
    fam = families.of(cell)[1]
    ins = _inputs(cell, fam)
    want = {(r, lv) for r in _reachable(fam, ins) for lv in itertools.product((0, 1), repeat=len(ins))}

    def missing(seq, warm):
        edges = _edges(seq)
        n = sum(1 for k, _ in edges if k <= warm)
        start = {_run(fam, s, edges[:n])[1] for s in _power_up(fam)}
        if len(start) != 1:
            return f"{len(start)} states after the warm steps"
        states, _ = _run(fam, next(iter(start)), edges[n:])
        seen = {(st, tuple(lv[p] for p in ins)) for st, (_, lv) in zip(states, edges[n:])}
        return want - seen
    for arc in fam.arcs:
        assert not missing(arc.seq, arc.warm), (arc.out, missing(arc.seq, arc.warm))
    held = families._train(11, **{p: 1 for p in ins})
    assert missing(held, 4)


def _outs(fam, st):
    return tuple(dict(st)[f] for f in fam.functions.values())


def _bits_read_by(fam, pin):
    """The state bits whose next_state reads `pin` (through its name; the clock: every bit)."""
    if pin == fam.clock:
        return {names[0] for names, _ in fam.ff}
    return {names[0] for names, a in fam.ff
            if any(pin in re.findall(r"[A-Za-z_]\w*", a.get(k, "")) for k in ("next_state", "clear", "preset"))}


def show_edges(fam, levels, bits):
    """Rising edges after an edge that left the cell in a wrong state (the right one with any of `bits`
    flipped) until that state shows on the output pins or merges with the right one, at the worst over every
    reachable right state, with the inputs at `levels`; None if it never does."""
    worst = 0
    wrong = [set(c) for n in range(1, len(bits) + 1) for c in itertools.combinations(sorted(bits), n)]
    for s in _reachable(fam, list(levels)):
        for flipped in wrong:
            a, b, r = s, tuple(sorted((k, v ^ (k in flipped)) for k, v in s)), 0
            while a != b and _outs(fam, a) == _outs(fam, b):
                a, b, r = _next(fam, dict(a), levels), _next(fam, dict(b), levels), r + 1
                if r > 2 ** len(fam.ff):
                    return None
            worst = max(worst, r)
    return worst


def _risings_after(seq, step):
    return sum(1 for k, _ in _edges(seq) if k > step)


def watch_failures(fam, need):
    """Pulse and setup/hold benches that watch fewer than need[pin] + 1 rising edges after the last narrow
    pulse or after the edge under test."""
    out = []
    for pu in fam.pulses:
        for pol in ("high", "low"):
            seq = getattr(pu, pol)
            if seq is not None:
                last = max(k for k, t in enumerate(seq) if "dt=pw" in t)
                if _risings_after(seq, last) < need[pu.pin] + 1:
                    out.append(f"{pu.pin} {pol} pulse bench: {_risings_after(seq, last)} rising edges after the last narrow pulse")
    for ch in fam.checks:
        if _risings_after(ch.seq, ch.at) < need[ch.pin] + 1:
            out.append(f"{ch.kind} {ch.pin} {ch.edge}: {_risings_after(ch.seq, ch.at)} rising edges after the edge under test")
    return out


@pytest.mark.parametrize("name", sorted(families.SHOW_EDGES))
def test_benches_watch_long_enough_for_a_wrong_state_to_show(name):
    """families.SHOW_EDGES is what the ff groups give (the worst over the input levels of the benches; CLK may
    leave any wrong state, an input only flips the bits whose next_state reads it), and every pulse and
    setup/hold bench of the family watches SHOW_EDGES + 1 rising edges after the last narrow pulse or the edge
    under test.  Each bench cut to SHOW_EDGES rising edges there is caught, cut to SHOW_EDGES + 1 it passes;
    dm45 with Q3 taken out of Q1's next state gives another count, and dm45's MODE, taken to flip any bit,
    needs more edges than it does flipping Q1 alone."""
    fam = families.FAMILIES[name]
    seqs = [q for pu in fam.pulses for q in (pu.high, pu.low) if q] + [ch.seq for ch in fam.checks]
    ins = sorted({p for q in seqs for p in families.parse_step(q[0])["levels"]} - {fam.clock})
    got = {pin: max(show_edges(fam, dict(zip(ins, lv)), _bits_read_by(fam, pin))
                    for lv in itertools.product((0, 1), repeat=len(ins))) for pin in [fam.clock] + ins}
    assert got == families.SHOW_EDGES[name], (name, got)
    assert not watch_failures(fam, got), watch_failures(fam, got)

    def cut(seq, start, keep):                  # seq up to its keep-th rising edge after step `start`
        ks = [k for k, _ in _edges(seq) if k > start]
        return seq[:ks[keep - 1] + 1] if keep else seq[:start + 1]
    for pu in fam.pulses:
        for pol in ("high", "low"):
            seq = getattr(pu, pol)
            if seq is None:
                continue
            last = max(k for k, t in enumerate(seq) if "dt=pw" in t)
            for keep, caught in ((got[pu.pin] + 1, False), (got[pu.pin], True)):
                f = dataclasses.replace(fam, checks=(), pulses=(dataclasses.replace(pu, **{pol: cut(seq, last, keep)}),))
                assert bool(watch_failures(f, got)) == caught, (name, pol, keep)
    for ch in fam.checks:
        for keep, caught in ((got[ch.pin] + 1, False), (got[ch.pin], True)):
            f = dataclasses.replace(fam, pulses=(), checks=(dataclasses.replace(ch, seq=cut(ch.seq, ch.at, keep)),))
            assert bool(watch_failures(f, got)) == caught, (name, ch.kind, ch.pin, ch.edge, keep)
    if name == "dm45":
        ff = ((fam.ff[0][0], {**fam.ff[0][1], "next_state": "!Q"}),) + fam.ff[1:]
        assert show_edges(dataclasses.replace(fam, ff=ff), {"MODE": 1}, {"Q1", "Q2", "Q3"}) != got["CLK"]
        assert max(show_edges(fam, {"MODE": m}, {"Q1", "Q2", "Q3"}) for m in (0, 1)) > got["MODE"]


@pytest.mark.parametrize("cell", SAMPLED)
def test_sampled_checks_state_their_edge_in_the_liberty(cell):
    """The Liberty model of the cell: each sampled check's timing group carries its `when` (dm23: FOUT for
    MODIN, !FOUT&MODOUT for P; none for dm45's MODE, whose state shows on no pin), one group per
    (related pin, timing type, when), and a cell comment names the state of the sampling edge."""
    cdef, fam = C.get(cell), families.of(cell)[1]
    ins = [p for p, d in cdef.pins.items() if d == "input"]
    data = {"arcs": [], "caps": {p: {"rise": {0: 1e-3}, "fall": {0: 1e-3}} for p in ins}, "passive": {},
            "leak": {}, "mpw": {}, "max_slew": {}}
    model = LB.cell_model(cdef, data, libkit.axes(corners.get("typ")), 1.0)
    for ch in fam.checks:
        if not ch.state:
            continue
        pin = next(p for p in model["pins"] if p["name"] == ch.pin)
        groups = [t for t in pin["timing"] if t["timing_type"] == families.timing_type(ch)]
        assert [t["when"] for t in groups] == [ch.when], (ch.pin, groups)
        assert f"{ch.edge}_constraint" in [name for name, _, _ in groups[0]["tables"]]
        assert any(c.startswith(f"{ch.pin} setup/hold: measured at the rising CLK edge that samples {ch.pin}, "
                                f"{ch.state}") for c in model["comments"]), model["comments"]
    want = {"obt_dm23_1": {"MODIN": "FOUT", "P": "!FOUT&MODOUT"}, "obt_dm45_1": {"MODE": None}}.get(cell)
    if want:
        assert {ch.pin: ch.when for ch in fam.checks} == want
    # the written text: every timing group carries the model's `when` as `when : "..."`, and only those
    c = corners.get("typ")
    text = LB.render(c, [model], libkit.header(c))
    assert written_whens(text, cell) == model_whens(model)
    assert any(w for w in model_whens(model).values()) == any(ch.when for ch in fam.checks)


def model_whens(model):
    """{(pin, related_pin, timing_type): when} of every timing group of a cell model."""
    return {(p["name"], t["related_pin"], t["timing_type"]): t["when"] for p in model["pins"] for t in p["timing"]}


def written_whens(text, cell):
    """{(pin, related_pin, timing_type): `when` attribute or None} of every timing group of `cell` in the
    Liberty text."""
    _, cells = _cells(text)
    out = {}
    for pin in _groups(cells[cell], "pin"):
        for t in _groups(pin[2], "timing"):
            a = _attrs(t[2])
            key = (pin[1][0], a["related_pin"], a["timing_type"])
            assert key not in out, key
            out[key] = a.get("when")
    return out


def test_liberty_writes_when_of_timing_groups():
    """Damage for the check above: obt_div2en_1's model (no `when` anywhere) is written without one, and the
    same model with a `when` set on its EN setup group is written with it, as the reader sees it."""
    cdef = C.get("obt_div2en_1")
    data = {"arcs": [], "caps": {p: {"rise": {0: 1e-3}, "fall": {0: 1e-3}} for p, d in cdef.pins.items()
                                 if d == "input"}, "passive": {}, "leak": {}, "mpw": {}, "max_slew": {}}
    c = corners.get("typ")
    model = LB.cell_model(cdef, data, libkit.axes(c), 1.0)
    assert all(w is None for w in model_whens(model).values())
    plain = written_whens(LB.render(c, [model], libkit.header(c)), cdef.name)
    assert plain == model_whens(model)
    en = next(p for p in model["pins"] if p["name"] == "EN")
    en["timing"][0]["when"] = "!CLK"
    assert written_whens(LB.render(c, [model], libkit.header(c)), cdef.name) == model_whens(model) != plain


_WHEN_LIB = """library (twhen) {
  delay_model : table_lookup; time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA";
  capacitive_load_unit (1,pf); pulling_resistance_unit : "1kohm"; leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50; output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50; slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.2; nom_temperature : 25; nom_process : 1;
  cell (c23) {
    area : 1;
    ff (T, TN) { clocked_on : "CLK"; next_state : "!FOUT&!(MODOUT&P)"; }
    ff (M, MN) { clocked_on : "CLK"; next_state : "FOUT&MODIN"; }
    pin (FOUT) { direction : output; function : "T"; %(arc)s }
    pin (MODOUT) { direction : output; function : "M"; %(arc)s }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (MODIN) { direction : input; capacitance : 0.002;
      timing () { related_pin : "CLK"; timing_type : setup_rising; when : "FOUT"; sdf_cond : "FOUT";
        rise_constraint (scalar) { values ("0.333"); } fall_constraint (scalar) { values ("0.444"); } }
      timing () { related_pin : "CLK"; timing_type : hold_rising; when : "FOUT"; sdf_cond : "FOUT";
        rise_constraint (scalar) { values ("0.055"); } fall_constraint (scalar) { values ("0.066"); } } }
    pin (P) { direction : input; capacitance : 0.002;
      timing () { related_pin : "CLK"; timing_type : setup_rising; when : "!FOUT&MODOUT";
        rise_constraint (scalar) { values ("0.211"); } fall_constraint (scalar) { values ("0.222"); } } }
  }
  cell (c2in) {
    area : 1;
    ff (T, TN) { clocked_on : "CLK"; next_state : "D&E"; }
    pin (Q) { direction : output; function : "T"; %(arc)s }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (E) { direction : input; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002;
      timing () { related_pin : "CLK"; timing_type : setup_rising; when : "E";
        rise_constraint (scalar) { values ("0.5"); } fall_constraint (scalar) { values ("0.5"); } }
      timing () { related_pin : "CLK"; timing_type : setup_rising; when : "!E";
        rise_constraint (scalar) { values ("0.9"); } fall_constraint (scalar) { values ("0.9"); } } }
  }
}
""" % {"arc": 'timing () { related_pin : "CLK"; timing_type : rising_edge; cell_rise (scalar) { values ("0.1"); } '
              'cell_fall (scalar) { values ("0.1"); } rise_transition (scalar) { values ("0.05"); } '
              'fall_transition (scalar) { values ("0.05"); } }'}


def _setup_time(out, tag):
    block = out.split(f"@@{tag}\n")[1].split("@@")[0]
    return float(re.search(r"(-?[\d.]+)\s+[-\d.]+\s+library setup time", block).group(1))


def test_opensta_reads_when_on_setup_hold_and_applies_it_at_every_edge(tmp_path):
    """The fact families.py states for the `when` of a setup/hold group (OpenSTA on PATH): read without a
    warning (also on output pins, with sdf_cond), listed by report_edges as the arc's condition, and applied
    at every CLK edge unless set_case_analysis makes it false (two groups for one pin pair: the larger, or
    the one whose condition the case leaves true)."""
    from obtick import kit
    (tmp_path / "t.lib").write_text(_WHEN_LIB)
    (tmp_path / "t.v").write_text("module top (clk, modin, p, d, e, fout, modout, q);\n"
                                  "  input clk, modin, p, d, e; output fout, modout, q;\n"
                                  "  c23 u1 (.FOUT(fout), .MODOUT(modout), .CLK(clk), .MODIN(modin), .P(p));\n"
                                  "  c2in u2 (.Q(q), .CLK(clk), .D(d), .E(e));\nendmodule\n")
    (tmp_path / "t.tcl").write_text("\n".join([
        "read_liberty t.lib", "read_verilog t.v", "link_design top", "create_clock -name clk -period 2 [get_ports clk]",
        "set_input_delay 1.0 -clock clk [get_ports {modin p d e}]",
        'puts "@@modin"', "report_checks -to [get_pins u1/MODIN] -fall_to [get_pins u1/MODIN] -digits 3",
        'puts "@@edges"', "report_edges -from [get_pins u1/CLK] -to [get_pins u1/MODIN]",
        'puts "@@d"', "report_checks -to [get_pins u2/D] -digits 3",
        "set_case_analysis 1 [get_ports e]", 'puts "@@d_e1"', "report_checks -to [get_pins u2/D] -digits 3",
        'puts "@@end"', "exit", ""]))
    p = kit.run_guarded([kit.tool("sta"), "-no_init", "-no_splash", "-exit", "t.tcl"], sta.HANG_GUARD, tmp_path,
                        cwd=tmp_path, capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not [l for l in out.splitlines() if re.match(r"\s*(Warning|Error)", l)], out
    assert "Condition: FOUT" in out.split("@@edges\n")[1].split("@@")[0]
    assert _setup_time(out, "modin") == pytest.approx(-0.444)
    assert _setup_time(out, "d") == pytest.approx(-0.9)
    assert _setup_time(out, "d_e1") == pytest.approx(-0.5)


# -- ff groups that name each other: internal pins ------------------------------------------------------
MULTI_FF = [n for n in C.CELLS if len(families.of(n)[1].ff) > 1]


def _direct(fam):
    """The family with every pin in its next_state functions replaced by the state variable it shows
    (output and internal pins), and no internal pins: the form that names other ff groups' variables."""
    subs = {**fam.functions, **fam.internal}
    ff = tuple((names, {k: re.sub(r"[A-Za-z_]\w*", lambda m: subs.get(m.group(0), m.group(0)), v) if k == "next_state"
                        else v for k, v in a.items()}) for names, a in fam.ff)
    return dataclasses.replace(fam, ff=ff, internal={})


def _tiny_liberty(cell, corner="typ"):
    """The Liberty of one cell as liberty.render writes it, with constant tables (no simulation)."""
    cdef, fam = C.get(cell), families.of(cell)[1]
    c = corners.get(corner)
    ins = [p for p, d in cdef.pins.items() if d == "input"]
    t7 = lambda v: [[v] * 7 for _ in range(7)]
    data = {"arcs": [{"arc": a, "tables": {"cell_rise": t7(0.1), "cell_fall": t7(0.1), "rise_transition": t7(0.05),
                                           "fall_transition": t7(0.05), "rise_power": t7(1e-3), "fall_power": t7(1e-3)}}
                     for a in fam.arcs],
            "caps": {p: {"rise": {0: 1e-3}, "fall": {0: 1e-3}} for p in ins}, "passive": {},
            "leak": {tuple((p, 0) for p in ins): [1.0]}, "max_slew": {},
            "mpw": {(pu.pin, pol): [0.1] * 4 for pu in fam.pulses for pol in ("high", "low") if getattr(pu, pol)},
            "check_tab": {k: [[0.05] * 4 for _ in range(4)] for k in range(len(fam.checks))}}
    return LB.render(c, [LB.cell_model(cdef, data, libkit.axes(c), 1.0)], libkit.header(c))


def _one_instance(cell, folder):
    """A module `top` with one instance of `cell`, each pin on a port of its own name (lower case)."""
    pins = C.get(cell).pins
    ports = [p.lower() for p in pins]
    decl = [f"  {'output' if d == 'output' else 'input'} {p.lower()};" for p, d in pins.items()]
    (folder / "top.v").write_text("\n".join([f"module top ({', '.join(ports)});", *decl,
                                             f"  {cell} u1 ({', '.join(f'.{p}({p.lower()})' for p in pins)});",
                                             "endmodule", ""]))


@pytest.mark.parametrize("cell", MULTI_FF)
def test_internal_pins_keep_the_state_machine(cell):
    """A next_state names a state bit of another ff group through a pin (an output or an internal pin whose
    function is that bit), never through the bit itself; the functions mean, state by state and input by
    input, the same as naming the bits directly (obt_dm45_1: Q1+ = !(Q2 | Q3 & MODE), Q2+ = Q1, Q3+ = Q2)."""
    fam = families.of(cell)[1]
    bits = {names[0] for names, _ in fam.ff}
    pins = set(C.get(cell).pins) | set(fam.internal)
    assert set(fam.internal.values()) <= bits and not set(fam.internal) & set(C.get(cell).pins)
    for names, a in fam.ff:
        used = set(re.findall(r"[A-Za-z_]\w*", a["next_state"]))
        assert used <= pins, (names, used - pins)
    direct = _direct(fam)
    ins = _inputs(cell, fam)
    for s in _power_up(fam):
        for lv in itertools.product((0, 1), repeat=len(ins)):
            assert _next(fam, dict(s), dict(zip(ins, lv))) == _next(direct, dict(s), dict(zip(ins, lv)))
    if cell == "obt_dm45_1":
        assert [a["next_state"] for _, a in direct.ff] == ["!(Q2|(Q3&MODE))", "Q1", "Q2"]
        assert fam.internal == {"IQ1": "Q1", "IQ3": "Q3"}


def _tool(cmd, folder):
    from obtick import kit
    p = kit.run_guarded(cmd, sta.HANG_GUARD, folder, cwd=folder, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


_POWER_TCL = ["read_verilog top.v", "link_design top", "create_clock -name clk -period 1 [get_ports clk]",
              "set_input_transition 0.1 [all_inputs]", "set_power_activity -input -activity 0.5",
              'puts "@@power"', "report_power", 'puts "@@end"', "exit", ""]


@pytest.mark.parametrize("cell", MULTI_FF)
def test_opensta_and_openroad_read_ff_groups_and_report_power(built, cell, tmp_path):
    """OpenSTA (sta) and OpenROAD read the cell's Liberty as liberty.render writes it without a warning, and
    report_power runs on a one-instance design (OpenROAD: kit technology and cell LEF, build/<cell>.lef).
    Damage: the same cell with next_state naming the other groups' bits directly (no internal pins) makes
    both warn 1130 (unknown port) and crash in report_power (OpenSTA 3.1.0, OpenROAD 26Q2)."""
    from obtick import build as B
    from obtick import kit
    fam = families.of(cell)[1]
    for form in ("pins", "direct"):
        d = tmp_path / form
        d.mkdir()
        if form == "direct":
            with pytest.MonkeyPatch.context() as mp:
                mp.setitem(families.FAMILIES, families.of(cell)[0], _direct(fam))
                (d / "c.lib").write_text(_tiny_liberty(cell))
        else:
            (d / "c.lib").write_text(_tiny_liberty(cell))
        _one_instance(cell, d)
        lefs = [kit.stdcell() / "lef" / "sg13g2_tech.lef", kit.stdcell() / "lef" / "sg13g2_stdcell.lef",
                B.BUILD / f"{cell}.lef"]
        (d / "sta.tcl").write_text("\n".join(["read_liberty c.lib"] + _POWER_TCL))
        (d / "or.tcl").write_text("\n".join([f"read_lef {p}" for p in lefs] + ["read_liberty c.lib"] + _POWER_TCL))
        for tool, cmd in (("sta", [kit.tool("sta"), "-no_init", "-no_splash", "-exit", "sta.tcl"]),
                          ("openroad", [kit.tool("openroad"), "-no_init", "-no_splash", "-exit", "or.tcl"])):
            rc, out = _tool(cmd, d)
            warn = [l for l in out.splitlines() if re.match(r"\s*(\[?(WARNING|ERROR)|Warning|Error)", l)]
            if form == "pins":
                assert rc == 0 and not warn, (tool, rc, warn or out[-2000:])
                power = out.split("@@power\n")[1].split("@@end")[0]
                assert re.search(r"^Total\s+(\S+\s+){3}[\d.e+-]+", power, re.M) and "1.00e-12" in power, (tool, power)
            else:
                assert any("1130" in w for w in warn) and rc != 0 and "@@end" not in out, (tool, rc, out[-2000:])


def test_yosys_reads_internal_pins_as_no_ports(tmp_path):
    """Yosys reads obt_dm45_1's Liberty as ORFS (scripts/synth_stdcells.tcl: -lib, then -unit_delay -wb
    -ignore_miss_func -ignore_buses, both with -overwrite -setattr liberty_cell) and obtick synth
    (synth/synth.tcl: -lib -ignore_miss_func) read it: the cell's ports are CLK, MODE and Q, never IQ1/IQ3;
    in the whitebox, IQ1 and IQ3 are wires that carry the ff bits Q1 and Q3 (and the cell is not dropped
    for a missing function)."""
    import json
    from obtick import kit
    cell = "obt_dm45_1"
    (tmp_path / "c.lib").write_text(_tiny_liberty(cell))
    reads = {"orfs_lib": "-overwrite -setattr liberty_cell -lib",
             "orfs_wb": "-overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses",
             "obtick": "-lib -ignore_miss_func"}
    (tmp_path / "r.ys").write_text("".join(f"design -reset\nread_liberty {a} c.lib\nwrite_json {k}.json\n"
                                           for k, a in reads.items()))
    rc, out = _tool([kit.tool("yosys"), "-q", "-l", "r.log", "-s", "r.ys"], tmp_path)
    log = (tmp_path / "r.log").read_text()
    assert rc == 0 and not re.search(r"(?i)warning|error|ignoring", log), out + log[-2000:]
    for k in reads:
        m = json.loads((tmp_path / f"{k}.json").read_text())["modules"][cell]
        assert {p: v["direction"] for p, v in m["ports"].items()} == {"CLK": "input", "MODE": "input", "Q": "output"}, k
    nets = json.loads((tmp_path / "orfs_wb.json").read_text())["modules"][cell]["netnames"]
    assert nets["IQ1"]["bits"] == nets["Q1"]["bits"] and nets["IQ3"]["bits"] == nets["Q3"]["bits"]
    assert nets["Q"]["bits"] == nets["Q2"]["bits"] and nets["Q1"]["bits"] != nets["Q3"]["bits"]


# -- a deck is simulated once (obtick/memo.py via charlib/session.py) ----------------------------------
_RC_DECK = """* memo test deck
.include {net}
v1 in 0 PWL(0n 0 1n 0 1.01n 1)
x1 in out rcsub
.tran 10p 3n
.save v(out)
.end
"""


def test_a_deck_is_simulated_once_and_keyed_by_what_it_includes(tmp_path, monkeypatch):
    """The same deck text in a second session is read from the memo (the same vectors, no ngspice run);
    the same text including a netlist with other content, or a stored result that is garbled, is simulated
    afresh; OBTICK_MEMO=off simulates every time."""
    import numpy as np
    from obtick.charlib.session import Session
    monkeypatch.setenv("OBTICK_MEMO", str(tmp_path / "memo"))
    net = tmp_path / "rc.spice"
    net.write_text(".subckt rcsub a b\nr1 a b 1k\nc1 b 0 1p\n.ends\n")
    deck = _RC_DECK.format(net=net)
    runs = []
    for k in range(2):
        with Session(tmp_path / f"s{k}") as ss:
            runs.append((ss.run("rc", deck), ss.memo_hits))
    (a, hits_a), (b, hits_b) = runs
    assert (hits_a, hits_b) == (0, 1)
    assert set(a) == set(b) and all(np.array_equal(a[v], b[v]) for v in a)
    assert "from build/memo/deck/" in (tmp_path / "s1" / "ngspice.log").read_text()
    net.write_text(".subckt rcsub a b\nr1 a b 2k\nc1 b 0 1p\n.ends\n")        # same deck text, other netlist
    with Session(tmp_path / "s2") as ss:
        c = ss.run("rc", deck)
        assert ss.memo_hits == 0
    assert not np.allclose(c["v(out)"][-50:], a["v(out)"][-50:]) or len(c["time"]) != len(a["time"])
    stored = list((tmp_path / "memo" / "deck").glob("*.raw"))
    assert len(stored) == 2
    for f in stored:
        f.write_bytes(b"garbled")
    with Session(tmp_path / "s3") as ss:
        d = ss.run("rc", deck)
        assert ss.memo_hits == 0 and np.array_equal(d["v(out)"], c["v(out)"])
    monkeypatch.setenv("OBTICK_MEMO", "off")
    with Session(tmp_path / "s4") as ss:
        ss.run("rc", deck)
        ss.run("rc", deck)
        assert ss.memo_hits == 0
