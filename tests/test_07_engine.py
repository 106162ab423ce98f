"""Level 7, the characterization engine (obtick/charlib/char.py, session.py): every table point is simulated
alone and its value is a function of its own deck; a bench split at a saved state gives what the whole
bench gives; the count of time points is within its budget.  (That the file is the same for any number of
jobs is shown on whole corners: CI regenerates each committed corner with two, tests/test_07_liberty.py.)

Every simulation here runs with the memo off (OBTICK_MEMO=off): a stored result would make any two runs
equal.
"""
import dataclasses
import re

import numpy as np
import pytest

from obtick import cells as C
from obtick import corners, libkit, spec
from obtick import libcompare as LC
from obtick import liberty as LB
from obtick.charlib import bench, char, families
from obtick.charlib.deck import SEARCH
from obtick.charlib.session import Session, frame

TYP = corners.get("typ")


@pytest.fixture(autouse=True)
def memo_off(monkeypatch):
    monkeypatch.setenv("OBTICK_MEMO", "off")


def _one_per_family():
    """The first delivered cell of every family."""
    out = {}
    for n in C.CELLS:
        out.setdefault(families.of(n)[0], n)
    return out


FAMILY_CELL = _one_per_family()


def _same(a, b):
    return set(a) == set(b) and all(np.array_equal(a[k], b[k]) for k in a)


def _probe_points(run, cell):
    """An arc point (split after its warm steps), a pulse-width point and, where the cell has checks, a
    constraint point (both split where their judge starts to look), each as (label, Instance)."""
    ax = run.axes
    arc = run.fam[cell].arcs[0]
    outs = [p for p, d in run.pins[cell].items() if d == "output"]
    loads = {o: ax["load"][0] for o in outs}
    loads[arc.out] = ax["load"][3]
    pts = [("arc", bench.instance(cell, arc.seq, {arc.related: ax["slew"][2]}, loads,
                                  {"cell": cell, "arc": 0, "i": 2, "j": 3,
                                   "split": (arc.warm + 1, None) if arc.warm else None}))]
    pulses = run.pulse_items({1})
    if pulses:
        pts.append(("pulse", pulses[0]["make"](0.4)))
    if run.fam[cell].checks:
        pts.append(("check", run.check_items({(1, 1)})[0]["make"](0.1)))
    return pts


# -- the session: alter and source give the same vectors ------------------------------------------------
def test_an_altered_deck_gives_the_vectors_of_a_fresh_one(built, tmp_path):
    """A deck run on a circuit already loaded with another pulse width and load (only PWL values, load
    capacitors and the .tran line differ: `alter`) gives bit for bit the vectors of the same deck sourced
    in a new ngspice; a deck that differs elsewhere is sourced."""
    cell = FAMILY_CELL["div2r"]
    run = char.Run(TYP, libkit.axes(TYP), [cell], tmp_path, progress=lambda m: None)
    with run:
        ss = run._all[0]
        it = run.pulse_items({1})[0]
        a, b = it["make"](0.9), it["make"](1.5)      # both wider than the ramp: the same PWL counts
        b.loads = {o: 0.05 for o in b.loads}
        da = run.deck(ss, a, options=SEARCH).text()
        db = run.deck(ss, b, options=SEARCH).text()
    body_a, vals_a, tran_a = frame(da)
    body_b, vals_b, tran_b = frame(db)
    assert body_a == body_b and vals_a != vals_b and any(k.startswith("c0_") for k in vals_a)
    with Session(tmp_path / "fresh") as s1:
        fresh = s1.run("a", da)
    with Session(tmp_path / "altered") as s2:
        s2.run("b", db)
        altered = s2.run("a", da)
        assert s2.sourced == 1, "the second deck was sourced, not altered"
        s2.run("c", da.replace(".temp 25", ".temp 26"))
        assert s2.sourced == 2, "a deck with another temperature was altered, not sourced"
    assert len(fresh["time"]) == len(altered["time"]) and _same(fresh, altered)


def test_a_session_starts_a_new_ngspice_before_it_slows(tmp_path, monkeypatch):
    """After RESTART_EVERY sourced decks the session runs a new ngspice process (each source leaves ngspice
    slower, about 2.6 ms per deck), and the results do not change."""
    from obtick.charlib import session as S
    monkeypatch.setattr(S, "RESTART_EVERY", 2)
    net = tmp_path / "rc.spice"
    net.write_text(".subckt rcsub a b\nr1 a b 1k\nc1 b 0 1p\n.ends\n")
    decks = [f"* deck {k}\n.include {net}\nv0_in in 0 PWL(0n 0 1n 0 1.01n 1)\nx1 in out rcsub\n"
             f".temp {20 + k}\n.tran 10p 3n\n.save v(out)\n.end\n" for k in range(5)]
    with Session(tmp_path / "s") as ss:
        pids = []
        got = []
        for k, d in enumerate(decks):
            got.append(ss.run(f"d{k}", d))
            pids.append(ss.proc.pid)
    assert len(set(pids)) == 3 and pids[0] == pids[1] != pids[2] == pids[3] != pids[4], pids
    with Session(tmp_path / "t") as ss:
        again = ss.run("d4", decks[4])
    assert _same(got[4], again)


# -- the extracted netlist is the same every time ----------------------------------------------------------
def test_magic_netlists_in_one_order_and_to_four_digits():
    """extract.canonical: two netlists that differ only in the order and orientation of their capacitor lines
    and in the fifth digit of a value (as Magic writes them from run to run) come out the same; a fourth-digit
    difference, a resistor or a device line is kept as it is."""
    from obtick.extract import canonical
    a = ("* x\n.subckt c A B Q\nX0 Q A VSS VSS sg13_lv_nmos w=0.385u l=0.13u\nR0 A A.t1 12.5\n"
         "C0 Q A 0.30201f\nC1 VDD B 0.25432f\nC2 A VSS 1.2f\n.ends\n")
    b = ("* x\n.subckt c A B Q\nX0 Q A VSS VSS sg13_lv_nmos w=0.385u l=0.13u\nR0 A A.t1 12.5\n"
         "C0 VSS A 1.2f\nC1 A Q 0.302f\nC2 B VDD 0.25433f\n.ends\n")
    assert canonical(a) == canonical(b)
    assert "C0 A Q 0.302f" in canonical(a) and "X0 Q A VSS VSS sg13_lv_nmos w=0.385u l=0.13u" in canonical(a)
    assert canonical(a.replace("0.30201f", "0.3031f")) != canonical(b)
    assert canonical(a.replace("R0 A A.t1 12.5", "R0 A A.t1 12.6")) != canonical(a)


# -- one point alone, whatever else runs ---------------------------------------------------------------
def test_a_point_is_the_same_first_last_or_beside_other_work(built, tmp_path):
    """obt_div2r_1's arc, pulse and check points (split benches): simulated each in a run of its own, in
    one run in reverse order after other decks, and two jobs at once beside the other points: the same
    vectors to the last bit."""
    cell = FAMILY_CELL["div2r"]
    ax = libkit.axes(TYP)
    nets = char.netlists([cell], tmp_path / "nets")          # one extraction (Magic's last digits vary)

    def results(order, jobs, work, before=()):
        run = char.Run(TYP, ax, [cell], work, progress=lambda m: None, jobs=jobs, nets=nets)
        with run:
            pts = dict(_probe_points(run, cell))
            others = [p for _, p in _probe_points(run, cell)]
            for o in before:
                run.sim(run._all[0], others[o], "other", options=SEARCH)
            got = run.map(lambda ss, k: run.sim(ss, pts[k], k, options=SEARCH if k != "arc" else char.OPTIONS),
                          order, "probe")
        return dict(zip(order, got))
    alone = {k: results([k], 1, tmp_path / f"alone_{k}")[k] for k in ("arc", "pulse", "check")}
    last = results(["check", "pulse", "arc"], 1, tmp_path / "last", before=(2, 1, 0))
    beside = results(["arc", "pulse", "check", "arc", "check"], 2, tmp_path / "beside")
    for k, v in alone.items():
        assert _same(v, last[k]), f"{k}: other when run last"
        assert _same(v, beside[k]), f"{k}: other when run beside other work"


# -- a split bench gives what the whole bench gives -------------------------------------------------------
RESTART_TOL = {"delay": spec.get("liberty.restart_delay_ns"), "transition": spec.get("liberty.restart_transition_ns"),
               "energy": spec.get("liberty.restart_energy_rel")}   # ns, ns, relative: the specification's


@pytest.mark.parametrize("family", sorted(FAMILY_CELL))
def test_a_restarted_point_matches_the_whole_bench(built, tmp_path, family):
    """For one cell of every family: an arc point started from the saved state after its warm steps gives
    the delays and transitions of the whole bench within RESTART_TOL, its energies within 2 % (a
    combinational cell's arc has no warm steps and is not split); a
    pulse-width and a constraint point (where the family has them) started from the state before the
    judged steps give the whole bench's verdict."""
    cell = FAMILY_CELL[family]
    run = char.Run(TYP, libkit.axes(TYP), [cell], tmp_path, progress=lambda m: None)
    with run:
        ss = run._all[0]
        for kind, inst in _probe_points(run, cell):
            t_s = char.split_time(inst)
            if kind == "arc" and not run.fam[cell].arcs[0].warm:       # a combinational bench: nothing to skip
                assert t_s is None and all(a.warm == 0 for a in run.fam[cell].arcs) and not run.fam[cell].clock
                continue
            assert t_s is not None and t_s > bench.T0, f"{kind}: no split"
            whole = dataclasses.replace(inst, tag={k: v for k, v in inst.tag.items() if k != "split"})
            assert char.split_time(whole) is None
            opts = char.OPTIONS if kind == "arc" else SEARCH
            a, b = run.sim(ss, inst, kind, options=opts), run.sim(ss, whole, kind + "_whole", options=opts)
            assert a["time"][0] == pytest.approx(t_s * 1e-9) and b["time"][0] == 0.0
            if kind == "arc":
                ma, mb = run.measure_arc(a, inst), run.measure_arc(b, whole)
                assert ma["pattern"] == mb["pattern"]
                for d in ("rise", "fall"):
                    assert len(ma[d]) == len(mb[d]) > 0 or d == "rise" and run.fam[cell].arcs[0].type == "clear"
                    for x, y in zip(ma[d], mb[d]):
                        assert abs(x["delay"] - y["delay"]) <= RESTART_TOL["delay"], (d, x, y)
                        assert abs(x["tran"] - y["tran"]) <= RESTART_TOL["transition"], (d, x, y)
                        assert abs(x["energy"] - y["energy"]) <= RESTART_TOL["energy"] * abs(y["energy"]), (d, x, y)
            else:
                item = (run.pulse_items({1}) if kind == "pulse" else run.check_items({(1, 1)}))[0]
                ref = item["ref"]()
                ra = item["observe"](run.sim(ss, ref, "ref", options=SEARCH), ref)
                rb_inst = dataclasses.replace(ref, tag={k: v for k, v in ref.tag.items() if k != "split"})
                rb = item["observe"](run.sim(ss, rb_inst, "ref_whole", options=SEARCH), rb_inst)
                va = item["judge"](item["observe"](a, inst), ra)
                vb = item["judge"](item["observe"](b, whole), rb)
                assert va == vb, f"{kind}: {va} split, {vb} whole"


def test_split_time_is_before_the_step_and_the_judged_window():
    """split_time: SPLIT_GUARD before the first ramp of the split step, or before the judged step's window
    (H_SHORT / 2 before that step), whichever comes first; None with no split or inside a ramp."""
    tag = {"times": [0.0, 3.0, 9.0, 15.0], "slews": {"CLK": 0.6},
           "edges": {"CLK": [(3.0, 0, 1, 1), (9.0, 1, 0, 2), (15.0, 0, 1, 3)]}}
    r = 0.6 * bench.FULL / 2
    inst = lambda split: bench.Instance("x", {}, {}, tag=dict(tag, split=split))
    assert char.split_time(inst((3, None))) == pytest.approx(round(15.0 - r - char.SPLIT_GUARD, 3), abs=1e-3)
    assert char.split_time(inst((3, 3))) == pytest.approx(15.0 - families.H_SHORT / 2 - char.SPLIT_GUARD, abs=1e-3)
    assert char.split_time(inst((2, 3))) == pytest.approx(round(9.0 - r - char.SPLIT_GUARD, 3), abs=1e-3)
    assert char.split_time(bench.Instance("x", {}, {}, tag=dict(tag))) is None
    wide = dict(tag, slews={"CLK": 6.0}, split=(3, None))       # ramps of 10 ns overlap the split time
    assert char.split_time(bench.Instance("x", {}, {}, tag=wide)) is None


# -- jobs --------------------------------------------------------------------------------------------------
SMALL_AXES = {"slew": [0.0186, 0.3294], "load": [0.001, 0.0648], "constraint": [0.0186, 0.174]}


def test_a_shared_arc_bench_is_one_task(built, tmp_path):
    """obt_dm23_1's arcs (FOUT and MODOUT share one bench, simulated once per point by one task) on a 2 x 2
    grid with two jobs: the FOUT and MODOUT points come from 2 x 2 runs of the bench, not 2 x 2 x 2.  (That
    the text is the same for any number of jobs is shown on whole corners: CI regenerates each committed
    corner with two jobs, tests/test_07_liberty.py.)"""
    cell = "obt_dm23_1"
    nets = char.netlists([cell], tmp_path / "nets")
    st = {}
    text = LB.generate(TYP, [cell], out=None, work=tmp_path / "j2", progress=lambda m: None,
                       axes=SMALL_AXES, jobs=2, nets=nets, phases=("arcs",), stats=st)[0]
    arc_runs = [f for f in (tmp_path / "j2" / "typ").glob("job*/arc_obt_dm23_1_*.cir")
                if re.fullmatch(r"arc_obt_dm23_1_\d+_\d+_\d+\.cir", f.name)]
    assert sorted(f.name for f in arc_runs) == sorted(f"arc_obt_dm23_1_0_{i}_{k}.cir" for i in (0, 1) for k in (0, 1))
    flat = LC.flatten(text)
    for pin in ("FOUT", "MODOUT"):
        assert [k for k in flat if k.startswith(f"{cell}/{pin}/timing(") and "cell_" in k], pin


def test_jobs_below_one_is_an_error(tmp_path):
    with pytest.raises(char.CharError, match="jobs must be at least 1"):
        char.Run(TYP, libkit.axes(TYP), [FAMILY_CELL["div2"]], tmp_path, nets={"x": None}, jobs=0)


# -- the count of time points, against its budget -----------------------------------------------------------
@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_each_committed_corner_is_within_its_time_point_budget(corner):
    """The Made line of every committed corner states its runs and time points (a count, the same on any
    machine), and the count is within liberty.POINT_BUDGET."""
    made = LB.made_line(LB.lib_path(corners.get(corner)).read_text())
    fails = LB.point_budget_failures(corner, made, "full")
    assert not fails, fails


def test_the_time_point_budget_is_judged_at_its_edge():
    """A made-up Made line with the budget's count passes, one point more fails, a line without a count
    fails (a count that cannot be read is never within budget)."""
    for kind in ("full", "seeded"):
        b = LB.POINT_BUDGET[kind]["typ"]
        line = f"{LB.ONE_RUN} (13 cells, 9 ngspice runs, {b} time points)"
        assert LB.point_budget_failures("typ", line, kind) == []
        over = LB.point_budget_failures("typ", line.replace(f"{b} time", f"{b + 1} time"), kind)
        assert len(over) == 1 and str(b + 1) in over[0] and str(b) in over[0]
        assert LB.point_budget_failures("typ", line.replace(" time points", ""), kind)
        assert LB.point_budget_failures("typ", None, kind)


# -- one corner on one core: the recorded benchmark against its target ---------------------------------------
def one_core_failures(text):
    from obtick import libreport as LR
    runs = LR.one_core_runs(text)
    if not runs:
        return ["reports/liberty.md records no corner run with one job on one core (tools/char_bench.py)"]
    return [f"a corner on one core took {s:.0f} s ({s / 60:.1f} min, {c}), target <= {LB.ONE_CORE_TARGET_S} s"
            for c, s in runs if s > LB.ONE_CORE_TARGET_S]


def test_a_corner_on_one_core_within_its_target():
    """The benchmark run recorded in reports/liberty.md (tools/char_bench.py: one corner of every cell, one
    job, one core) took no longer than liberty.ONE_CORE_TARGET_S."""
    from obtick import libreport as LR
    fails = one_core_failures(LR.REPORT.read_text())
    assert not fails, fails


def test_the_one_core_target_is_judged_at_its_edge():
    """A made-up time table: a one-core row at the target passes, one second over fails, a row with two jobs
    or two cores is not the benchmark, no benchmark row fails, an unreadable row is an error."""
    head = ("## Characterization time per corner\n\n| corner | cells | jobs | seconds | minutes | ngspice runs | "
            "time points | CPUs the process was allowed | machine load (1 min) at the end |\n|---|---|---|---|---|---|---|---|---|\n")
    row = "| typ | 13 | {j} | {s} | 20.0 | 4589 | 2255528 | {c} | 1.0 |\n"
    t = LB.ONE_CORE_TARGET_S
    assert one_core_failures(head + row.format(j=1, s=t, c="3")) == []
    over = one_core_failures(head + row.format(j=1, s=t + 1, c="3"))
    assert len(over) == 1 and f"{t + 1} s" in over[0]
    assert one_core_failures(head + row.format(j=1, s=t + 1, c="3,4") + row.format(j=2, s=t + 1, c="3")) == \
        ["reports/liberty.md records no corner run with one job on one core (tools/char_bench.py)"]
    assert one_core_failures(head) == ["reports/liberty.md records no corner run with one job on one core "
                                       "(tools/char_bench.py)"]
    with pytest.raises(ValueError, match="unreadable time row"):
        one_core_failures(head + row.format(j=1, s="fast", c="3"))
    with pytest.raises(ValueError, match="no 'Characterization time per corner' section"):
        one_core_failures("# nothing here\n")


# -- the pass/fail boundary of a search (charlib/boundary.py), on made-up verdicts ------------------------------
from obtick.charlib import boundary as BD     # noqa: E402


def _find(passes, seed, first=1, k_min=-512, k_max=512):
    return BD.find(passes, k_min, k_max, seed, first)


@pytest.mark.parametrize("b", [-300, -1, 0, 1, 7, 255, 511, 512])
def test_a_search_finds_the_one_boundary_from_any_seed(b):
    """Monotonic verdicts (pass at b and above): the same boundary from no seed (bisection), the exact seed,
    seeds above and below it, and a seed at the bottom of the range; confirmed 1.5 steps each side."""
    for seed in (None, b, b + 1, b - 1, b + 13, b - 40, -512):
        f = _find(lambda k: k >= b, seed, 512 if seed is None else 1)
        assert f.k == b, (b, seed)
        assert f.tested[b] and not f.tested[b - 1] and f.tested[b + BD.CONFIRM] and not f.tested[b - BD.CONFIRM]
        assert not f.below_passes and not f.restarts


def test_a_seeded_search_costs_few_runs():
    """From the exact seed a search takes 4 runs (the seed, one step below, the two confirmations); from a
    seed one step off, at most 6; a bisection of the range, 11 (9 and the confirmations)."""
    b = 40
    assert _find(lambda k: k >= b, b).runs == 4
    assert _find(lambda k: k >= b, b - 1).runs == 4 and _find(lambda k: k >= b, b + 1).runs == 6
    assert _find(lambda k: k >= b, None, 512).runs == 11


def test_a_search_raises_where_there_is_no_boundary():
    """Nothing passing up to the top, or everything passing down to the bottom, is an error, not a value at
    an end of the range (both orders of seed)."""
    for seed in (None, 0, 500, -500):
        with pytest.raises(BD.NoBoundary, match="nothing passes up to grid step 512"):
            _find(lambda k: False, seed, 512 if seed is None else 1)
        with pytest.raises(BD.NoBoundary, match="everything passes down to grid step -512"):
            _find(lambda k: True, seed, 512 if seed is None else 1)


def test_a_search_moves_above_a_failure_just_inside():
    """Pass at 10 and 11, fail from 11.5 to 14, pass from 15: 10 is not safe (11.5 fails), so the search
    starts again above the failure and writes 15, saying where it went up."""
    f = _find(lambda k: 10 <= k <= 11 or k >= 15, 10)
    assert f.k == 15 and f.restarts == [(10, 11.5)] and not f.below_passes
    assert f.tested[15] and not f.tested[14] and f.tested[15 + BD.CONFIRM]


def test_a_search_says_where_a_pass_lies_just_outside():
    """Pass at 10 and above, fail at 9, pass at 8.5 and below 9: 10 is still safe (written), and the search
    says that 1.5 steps outside passes."""
    f = _find(lambda k: k >= 10 or k <= 8.5, 10)
    assert f.k == 10 and f.below_passes and not f.restarts


def test_a_search_that_never_settles_is_undecided():
    """Every grid point from 0 up passes and every point between them fails, so 1.5 steps inside of any
    boundary fails: after ROUNDS restarts the search stops with an error naming the points, never a value."""
    with pytest.raises(BD.UndecidedBoundary, match=r"alternates.*0 passes, 1.5 fails, 2 passes, 3.5 fails"):
        _find(lambda k: k == int(k) and k >= 0, 0)


@pytest.mark.parametrize("done,pos,want", [
    ({}, (0,), None), ({(0,): 5}, (1,), 5), ({(0,): 5, (1,): 8}, (2,), 11), ({(0,): 8, (1,): 5}, (2,), 2),
    ({}, (0, 0), None), ({(0, 0): 4}, (0, 1), 4), ({(0, 0): 4, (0, 1): 6}, (0, 2), 8),
    ({(0, 0): 6, (0, 1): 4}, (0, 2), 2), ({(0, 0): 4}, (1, 0), 4), ({(0, 0): 4, (1, 0): 9}, (2, 0), 14),
    ({(0, 0): 4, (0, 1): 6, (1, 0): 9}, (1, 1), 11), ({(0, 0): 6, (0, 1): 4, (1, 0): 1}, (1, 1), -1)])
def test_the_seed_follows_the_neighbours_in_both_orders(done, pos, want):
    """The seed: the plane through the three entries before (left + up - diagonal), else the line through
    two, else the one entry before; rising and falling neighbours give different seeds."""
    assert BD.predict(done, pos) == want


# -- what a table's points share, and the arc step --------------------------------------------------------------
def test_a_check_table_shares_its_saved_state_and_reference(tmp_path):
    """obt_dm23_1's MODIN setup at one clock slew: the part before the split (the synchronizing word, its MODIN
    edges at NOM_SLEW) and the reference run are the same for every MODIN slew, so they are simulated once;
    the runs under test differ; another clock slew gives another saved state."""
    run = char.Run(TYP, libkit.axes(TYP), ["obt_dm23_1"], tmp_path, nets={"obt_dm23_1": None})
    run.check_edges_matter = lambda: None                   # a logic check that simulates; not what this tests
    items = [it for it in run.check_items() if it["key"][1] == 0]
    by = {it["pos"]: it for it in items}
    loads = {o: 0.001 for o in ("FOUT", "MODOUT")}

    def prefix(it):
        inst = it["make"](0.2)
        return char._cut(inst, char.split_time(inst), loads).drive
    j = 1
    col = [by[(i, j)] for i in range(4) if (i, j) in by]
    assert len(col) >= 2
    assert all(prefix(it) == prefix(col[0]) for it in col)
    assert len({char._same_run(it["ref"]()) for it in col}) == 1
    assert len({char._same_run(it["make"](0.2)) for it in col}) == len(col)
    assert prefix(by[(0, 0)]) != prefix(by[(0, 1)])
    # the edge under test keeps the table slew; only the word's edges before it are at NOM_SLEW
    inst = col[-1]["make"](0.2)
    at = run.fam["obt_dm23_1"].checks[0].at
    assert all(abs(b - a - families.NOM_SLEW * bench.FULL) < 1e-9 for a, b, k in inst.tag["ramps"]
               if k < at - 1 and any(e[3] == k for e in inst.tag["edges"]["MODIN"]) and b - a < 0.5)
    under = [(a, b) for a, b, k in inst.tag["ramps"] if k == at and (a + b) / 2 != inst.tag["times"][at]]
    assert len(under) == 1 and under[0][1] - under[0][0] == pytest.approx(inst.tag["slews"]["MODIN"] * bench.FULL)


# -- a run of some cells merges into the corner's file; a run that stops resumes from the memo ---------------------
def test_a_run_of_some_cells_merges_into_the_corner_file():
    """liberty.merge on the committed typ file and a made-up run of obt_div2_1 (its area changed) and of a cell
    the file lacks: obt_div2_1's group is replaced in place, the new cell added after the others, every other
    group kept byte for byte, and the Made and Run lines name both runs, so the one-run check fails for the
    merged file.  A run without cells is an error."""
    old = LB.lib_path(TYP).read_text()
    groups = {m.group(1): m.group(0) for m in LB.CELL_GROUP.finditer(old)}
    assert len(groups) == len(C.CELLS)
    mine = groups["obt_div2_1"].replace("    area : ", "    area : 1", 1)
    extra = groups["obt_div2_2"].replace("cell (obt_div2_2)", "cell (obt_new_1)", 1)
    head = old[:LB.CELL_GROUP.search(old).start()]
    head = re.sub(r"^ (Made|Run): .*\n", "", head, flags=re.M).replace(
        " Units, thresholds", " Made: a partial run (cells obt_div2_1, obt_new_1; phases arcs, leak, pulses, checks), 9 "
        "ngspice runs, 900 time points\n Run: `obtick lib --corner typ --cells obt_div2_1,obt_new_1` on 2026-12-18, "
        "commit abc1234\n Units, thresholds", 1)
    new = head + mine + extra + "}\n"
    text, replaced, added = LB.merge(old, new)
    got = [m.group(1) for m in LB.CELL_GROUP.finditer(text)]
    assert got == list(groups) + ["obt_new_1"] and replaced == ["obt_div2_1"] and added == ["obt_new_1"]
    after = {m.group(1): m.group(0) for m in LB.CELL_GROUP.finditer(text)}
    assert after["obt_div2_1"] == mine and all(after[c] == g for c, g in groups.items() if c != "obt_div2_1")
    assert LB.made_line(text).startswith("merged: cells obt_div2_1, obt_new_1 from a partial run")
    assert LB.ONE_RUN in LB.made_line(text) and not LB.made_line(text).startswith(LB.ONE_RUN)
    assert "--cells obt_div2_1,obt_new_1" in LB.run_of(text) and f"every other cell: {LB.run_of(old) or 'not stated'}" \
        in LB.run_of(text)
    with pytest.raises(ValueError, match="holds no cell"):
        LB.merge(old, head + "}\n")


def test_a_run_that_stops_resumes_from_the_memo(built, tmp_path, monkeypatch):
    """obt_div2r_1 on a 2 x 2 grid with the memo in a folder of its own: a run stopped after 40 ngspice runs,
    then the same command again, reads those runs back from the memo (it says how many) and writes the
    file an uninterrupted run with the memo off writes."""
    cell = FAMILY_CELL["div2r"]
    nets = char.netlists([cell], tmp_path / "nets")
    plain = LB.generate(TYP, [cell], out=None, work=tmp_path / "plain", progress=lambda m: None, axes=SMALL_AXES,
                        nets=nets)[0]
    monkeypatch.setenv("OBTICK_MEMO", str(tmp_path / "memo"))
    real, calls = Session.run, [0]

    def stop_after_40(self, name, deck):
        calls[0] += 1
        if calls[0] > 40:
            raise KeyboardInterrupt("stopped midway (deliberate test stop)")
        return real(self, name, deck)
    monkeypatch.setattr(Session, "run", stop_after_40)
    with pytest.raises(KeyboardInterrupt):
        LB.generate(TYP, [cell], out=None, work=tmp_path / "first", progress=lambda m: None, axes=SMALL_AXES, nets=nets)
    monkeypatch.setattr(Session, "run", real)
    said, st = [], {}
    again = LB.generate(TYP, [cell], out=None, work=tmp_path / "again", progress=said.append, axes=SMALL_AXES,
                        nets=nets, stats=st)[0]
    assert st["memo_hits"] >= 35, st["memo_hits"]
    assert any("read back from the memo" in m for m in said)
    assert again == plain


# -- the functional criterion: a full edge, or a glitch (charlib/measure.py, char._judge_from) ----------------------
def _pulse(peak, vdd=1.2):
    """A waveform at 0 V with one pulse of `peak` x vdd from 5 to 6 ns (0.1 ns ramps)."""
    t = np.linspace(0.0, 10.0, 2001)
    return t, np.interp(t, [0, 4.95, 5.05, 5.95, 6.05, 10], [0, 0, peak * vdd, peak * vdd, 0, 0])


def test_a_glitch_is_a_mid_rail_crossing_that_is_no_full_edge():
    """A pulse to 0.49 x VDD crosses nothing; to 0.51 or 0.79 it crosses mid-rail without reaching 80 %: two
    glitches and no edge; to 0.81 it is a full rise and a full fall, no glitch."""
    from obtick.charlib import measure as M
    for peak, n_edges, n_glitches in ((0.49, 0, 0), (0.51, 0, 2), (0.79, 0, 2), (0.81, 2, 0)):
        t, v = _pulse(peak)
        assert (len(M.edges(t, v, 1.2)), len(M.glitches(t, v, 1.2))) == (n_edges, n_glitches), peak


def test_a_glitch_after_the_judged_step_fails_a_search_point():
    """The judge of a pulse width or constraint: the reference's edges alone pass; the same edges with a glitch
    on an output from the judged window on fail; a glitch before the window is not judged."""
    judge = char._judge_from(1)
    times = [0.0, 10.0, 20.0]
    ref = {"out": {"Q": [(21.0, 1)]}, "glitch": {"Q": []}, "act": [20.0], "times": times}
    t_from = times[1] - families.H_SHORT / 2
    assert judge(ref, ref)
    assert not judge(dict(ref, glitch={"Q": [(t_from, 1)]}), ref)
    assert judge(dict(ref, glitch={"Q": [(t_from - 0.01, 1)]}), ref)
