"""Level 6: the function of every cell on its Magic-extracted (R+C) netlist at typ and slow.

Generic over the registry (obtick.cells.CELLS) and the pending cells (obtick.cells.PENDING: built
from their layouts, kept out of the library by a row of unmet.toml): each cell is built and
extracted fresh into build/ and run on its extracted RC netlist through the function check of its
kind (obtick/benches/function.py, data in obtick/benches/celldata.py): dividers against their
Verilog model (with reset, enable and modulus inputs driven through both clock phases), the static
test for static dividers, the stated minimum clock for dynamic (TSPC) ones, the sense (X = A, Y = !A)
and balanced rise/fall for clock buffers and inverters, the stated amplitude range and DC bias point for the receiver, and the 4-cell 2/3 chain
(of extracted obt_dm23_1 cells).

Negative controls prove each check can fail: a control pin stuck (reset that never resets,
enable stuck high, modulus stuck), a TSPC clock far below its minimum, a chain compared with
the wrong programming word, a buffer or inverter with output PMOS fingers removed, a receiver without
its bias feedback or driven far below its minimum amplitude, and synthetic waveforms for the
glitch, level, square-wave and driver-sense checks.  (The obt_dm23_1 MODIN/CLK LVS damage test is in test_03.)

All ngspice runs (one thread each) go through one pool of OBTICK_JOBS workers (default: the cores
this process may run on, obtick/cores.py).
"""
import concurrent.futures as cf
import dataclasses
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from obtick import cells, kit, kitref, spice
from obtick.benches import celldata, criterion, dut, function as F, netgraph
from obtick.views import verilog
from tests.faults import keeper, netlist as netfault

CORNERS = ("typ", "slow")
NEG = "typ"                                   # corner of the negative controls
DELIVERED = list(cells.CELLS)
PENDING = [c.name for c in celldata.pending()]
ALL = DELIVERED + PENDING
KIND = {n: celldata.kind(n) for n in ALL}
DIVIDERS = [n for n in ALL if KIND[n] == "divider"]
DYNAMIC = [n for n in ALL if KIND[n] == "divider" and F.dynamic(n)]
STATIC = [n for n in ALL if KIND[n] == "divider" and not F.dynamic(n)]
BUFFERS = [n for n in ALL if KIND[n] in celldata.DRIVERS]      # clock buffers and inverters
RECEIVERS = [n for n in ALL if KIND[n] == "receiver"]
BESIDE = [n for n in BUFFERS if celldata.beside_kit(n)]        # compared with their kit buffer ([drivers.kit])
KIT_CORNERS = tuple(celldata.BESIDE_KIT["corners"])
CONTROLLED = [(n, p) for n in DIVIDERS for p in celldata.function_plan(n)["controls"]]
CHAIN_RUNS = [(c, tuple(g)) for c in CORNERS for g in celldata.CHAIN["groups"][c]]
W = dut.MEASURE / "test06"


def _tag(*parts):
    return "_".join(str(p).replace(".", "p") for p in parts)


# --------------------------------------------------------------------------- the runs

def _tasks():
    """key -> callable returning an Outcome (or a tuple of Outcomes)."""
    t = {}
    for n in ALL:
        for c in CORNERS:
            w = W / n / c
            if KIND[n] == "divider":
                t[("function", n, c)] = lambda n=n, c=c, w=w: F.divider(n, c, w / "function")
            elif KIND[n] in celldata.DRIVERS:
                t[("function", n, c)] = lambda n=n, c=c, w=w: F.buffer(n, c, w / "function")
            else:
                for f, a in F.receiver_points(n):
                    t[("receiver", n, c, f, a)] = lambda n=n, c=c, w=w, f=f, a=a: \
                        F.receiver(n, c, w / _tag("rx", f, a), f, a)
                t[("bias", n, c)] = lambda n=n, c=c, w=w: F.receiver_bias(n, c, w / "bias")
    for n in BESIDE:                     # the kit buffer on the same bench, at the cell's stated load
        ref, load = kitref.DRIVER_REFS[n], celldata.BUFFER_LOAD[n]
        for c in KIT_CORNERS:
            if ("function", n, c) not in t:
                t[("function", n, c)] = lambda n=n, c=c: F.buffer(n, c, W / n / c / "function")
            t[("kit", n, c)] = lambda ref=ref, c=c, load=load, n=n: F.buffer(ref, c, W / ref / c / n, load=load)
    for n in STATIC:
        for c in CORNERS:
            t[("static", n, c)] = lambda n=n, c=c: F.static(n, c, W / n / c / "static")
    for n in DYNAMIC:
        fmin = celldata.celldef(n).params["fmin_hz"]
        for c in CORNERS:
            for f in (fmin, celldata.MIN_CLOCK_FAIL):
                t[("minclk", n, c, f)] = lambda n=n, c=c, f=f: F.min_clock(n, c, W / n / c / _tag("minclk", f), f)
    for c, g in CHAIN_RUNS:
        def chain(c=c, g=g):
            w = W / "chain" / c / _tag(*g)
            ok = F.chain(g, c, w)
            if (c, g) != CHAIN_RUNS[0]:
                return ok
            # negative control on the same run: the Verilog chain stepped through other words (bit 0 flipped)
            return ok, _against_wrong_words(ok)
        t[("chain", c, g)] = chain
    # negative controls
    for n, pin in CONTROLLED:
        t[("stuck", n, pin)] = lambda n=n, pin=pin: _stuck(n, pin)
    for n in STATIC[:1]:
        t[("no_keeper", n)] = lambda n=n: _no_keeper(n)
    for n in BUFFERS:
        t[("fewer_pmos", n)] = lambda n=n: _fewer_pmos(n)
    for n in RECEIVERS:
        t[("no_feedback", n)] = lambda n=n: _no_feedback(n)
        p = celldata.celldef(n).params
        # at slow, the corner that sets the stated minimum amplitude (at typ 1/10 of it still passes at 1 GHz)
        t[("too_small", n)] = lambda n=n, p=p: F.receiver(n, "slow", W / n / "too_small", p["fmax_hz"],
                                                           p["amp_min_v"] / 10)
    return t


def _against_wrong_words(ok):
    """A wrong model, built here (never a switch of the product): the spice run `ok` was judged on, judged
    again by the product's chain_verdict against the Verilog chain stepped through the same schedule with
    bit 0 of every word flipped.  The chain check must fail it."""
    cr = ok.run
    wrong = dataclasses.replace(cr, sched=[(k, w ^ 1) for k, w in cr.sched])
    assert [w for _, w in wrong.sched] != [w for _, w in cr.sched]
    return F.chain_verdict(wrong)


def _stuck(n, pin):
    """The control pin tied to its start level inside the cell; the model still sees it move."""
    st = F.stage(n)
    start = celldata.function_plan(n)["controls"][pin][0]
    out = W / n / "stuck" / f"{n}_{pin}_stuck.spice"
    netfault.tie_pin(st.netlist, n, pin, "VDD" if start else "VSS", out)
    return F.divider(n, NEG, out.parent / pin, st=dut.with_netlist(st, out))


def _no_keeper(n):
    """Every keeper (clocked inverter or transmission gate) removed (tests/faults/keeper.py): at slow
    (125 C) the latch nodes leak away within a 100 us stall, with the stage-06 step sizes too."""
    st = F.stage(n)
    out = W / n / "no_keeper" / f"{n}_no_keeper.spice"
    removed = keeper.remove_keepers(st.netlist, n, out)
    o = F.static(n, "slow", out.parent, st=dut.with_netlist(st, out))
    o.figures["removed"] = len(removed)
    return o


def _fewer_pmos(n):
    """Every second PMOS finger of the output stage removed: rise slower than fall."""
    st = F.stage(n)
    outp = next(p for p, r in st.roles.items() if r == "out")
    fingers = [d for d in netgraph.parse(st.netlist, n).devs if d["kind"] == "p" and outp in (d["d"], d["s"])]
    drop = {d["line"] for d in fingers[::2]}
    out = W / n / "fewer_pmos" / f"{n}_fewer_pmos.spice"
    removed = netfault.remove_devices(st.netlist, n, out, lambda d: d["line"] in drop)
    o = F.buffer(n, NEG, out.parent, st=dut.with_netlist(st, out))
    o.figures["removed"] = len(removed)
    return o


def _no_feedback(n):
    """The bias feedback (always-on devices, gates at a supply, channel at the input) removed."""
    st = F.stage(n)
    inp = next(p for p, r in st.roles.items() if r == "clk")
    out = W / n / "no_feedback" / f"{n}_no_feedback.spice"
    netfault.remove_devices(st.netlist, n, out,
                             lambda d: d["g"] in netgraph.SUPPLIES and inp in (d["d"], d["s"]))
    return F.receiver_bias(n, NEG, out.parent, st=dut.with_netlist(st, out))


@pytest.fixture(scope="module")
def res():
    """Every run of this file, spice.default_jobs() at a time; exceptions are kept and raised by the test."""
    # netlists first (layout build + Magic extraction), one per cell, so no two runs race
    with cf.ThreadPoolExecutor(spice.default_jobs()) as ex:
        list(ex.map(F.stage, ALL))
    tasks = _tasks()
    # long runs first for a tight packing of the pool
    order = sorted(tasks, key=lambda k: (k[0] != "chain", k[0] != "static"))
    out = {}
    with cf.ThreadPoolExecutor(spice.default_jobs()) as ex:
        futs = {ex.submit(tasks[k]): k for k in order}
        for f in cf.as_completed(futs):
            try:
                out[futs[f]] = f.result()
            except Exception as e:          # noqa: BLE001 - shown by the test that needs it
                out[futs[f]] = e
    W.mkdir(parents=True, exist_ok=True)
    (W / "seconds.txt").write_text("".join(
        f"{getattr(v[0] if isinstance(v, tuple) else v, 'seconds', 0):7.1f}  {k}\n" for k, v in out.items()))
    return out


def get(res, key):
    r = res[key]
    if isinstance(r, Exception):
        raise r
    return r


# --------------------------------------------------------------------------- per cell

def test_registry_and_pending_cells_all_have_a_function_check():
    assert DELIVERED, "no delivered cells"
    assert set(KIND.values()) <= {"divider", "receiver", *celldata.DRIVERS}
    assert not set(DELIVERED) & set(PENDING)
    assert set(PENDING) == set(cells.PENDING)


@pytest.mark.parametrize("name", ALL)
def test_function_runs_on_the_extracted_netlist(res, name):
    """Delivered and pending cells alike: the netlist of every run is Magic's extraction of the
    cell's layout (build/<cell>.gds), with every signal pin a port."""
    st = F.stage(name)
    assert F.source(name) == "extracted RC"
    assert st.netlist == dut.MEASURE / "extract" / f"{name}_rc.spice", st.netlist
    assert st.info.get("sites", 0) > 0, st.info          # built from its layout
    assert set(cells.get(name).pins) <= set(st.ports), (st.ports, cells.get(name).pins)
    assert st.transistors() > 0


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", DIVIDERS + BUFFERS)
def test_function_matches_model(res, name, corner):
    """Dividers: the criterion against the Verilog model with the cell's control waveforms
    (a reset also holds Q low while asserted); buffers: X follows A, inverters: Y follows !A (against
    the model and the sense of the kind), and rise/fall balance."""
    o = get(res, ("function", name, corner))
    assert o.ok, f"{name} ({F.source(name)}) at {corner}: {o.summary()}"
    if KIND[name] == "divider":
        assert o.figures["periods"] >= 20
    else:
        assert set(o.figures) >= {"delay_rise", "delay_fall", "slew_rise", "slew_fall"}


@pytest.mark.parametrize("name", BESIDE)
def test_buffer_no_bigger_and_no_edge_slower_than_its_kit_buffer(res, name):
    """The specification's [drivers.kit]: the cell's area and, at each of its corners, the four figures at the
    stated load against the kit buffer of the same drive, on the same bench in this run (function.kit_problems,
    the verdict of tools/size_divbuf.py and of the report)."""
    ref = kitref.DRIVER_REFS[name]
    me = {c: get(res, ("function", name, c)).figures for c in KIT_CORNERS}
    kit = {c: get(res, ("kit", name, c)).figures for c in KIT_CORNERS}
    assert all(me[c]["load"] == kit[c]["load"] == celldata.BUFFER_LOAD[name] for c in KIT_CORNERS)
    probs = F.kit_problems(me, kit, F.stage(name).info["area"], kitref.area(ref), ref)
    assert not probs, f"{name}: " + "; ".join(probs)


def _kit_figs(rise=100e-12, fall=100e-12, cin=5e-15):
    return {c: {"delay_rise": rise, "delay_fall": fall, "slew_rise": rise, "slew_fall": fall,
                "cin_rise": cin, "cin_fall": cin} for c in KIT_CORNERS}


def test_kit_comparison_fails_one_term_just_past_its_limit():
    """function.kit_problems on made-up figures: equal to the kit passes; each figure at each corner alone,
    the input capacitance at each corner alone and the area alone, just past the limit, fail naming that
    term and no other, just inside pass; a corner or a figure missing on either side fails."""
    lim = celldata.BESIDE_KIT
    kit = _kit_figs()
    copy = lambda: {c: dict(kit[c]) for c in kit}
    assert F.kit_problems(copy(), kit, 10.0, 10.0) == []
    for c in KIT_CORNERS:
        for f in F.KIT_FIGURES:
            for k, fails in ((1 + 1e-3, True), (1 - 1e-3, False)):
                me = copy()
                me[c][f] = 100e-12 * lim["edge_ratio_max"] * k
                got = F.kit_problems(me, kit, 10.0, 10.0)
                if fails:
                    assert len(got) == 1 and got[0].startswith(f"{c} {f.replace('_', ' ')} "), (c, f, got)
                else:
                    assert got == [], (c, f, got)
        for k, fails in ((1 + 1e-3, True), (1 - 1e-3, False)):
            me = copy()
            me[c]["cin_rise"] = me[c]["cin_fall"] = 5e-15 * lim["cin_ratio_max"] * k
            got = F.kit_problems(me, kit, 10.0, 10.0)
            assert (len(got) == 1 and got[0].startswith(f"{c} input capacitance")) if fails else got == [], (c, got)
    for k, n in ((1 + 1e-3, 1), (1 - 1e-3, 0)):
        got = F.kit_problems(copy(), kit, 10.0 * lim["area_ratio_max"] * k, 10.0)
        assert len(got) == n and all(g.startswith("area ") for g in got), got
    me = copy()
    del me[KIT_CORNERS[-1]]
    assert any("not measured for the cell" in g for g in F.kit_problems(me, kit, 10.0, 10.0))
    k2 = copy()
    del k2[KIT_CORNERS[0]]["slew_fall"]
    assert F.kit_problems(copy(), k2, 10.0, 10.0) == [f"{KIT_CORNERS[0]} slew_fall: not measured for the kit buffer"]


def test_kit_comparison_fails_a_figure_the_bench_could_not_measure():
    """A figure the bench gave as NaN (no edge found, no input current integrated), on either side, fails the
    comparison naming that corner; it never passes as a number would."""
    for side in ("cell", "kit"):
        for f in F.KIT_FIGURES + ("cin_rise",):
            me, kit = _kit_figs(), _kit_figs()
            (me if side == "cell" else kit)[KIT_CORNERS[0]][f] = float("nan")
            got = F.kit_problems(me, kit, 10.0, 10.0)
            assert got and all(g.startswith(KIT_CORNERS[0]) for g in got), (side, f, got)


@pytest.mark.parametrize("kit_rise,kit_fall", [(100e-12, 90e-12), (90e-12, 100e-12)])
def test_kit_comparison_takes_the_kit_buffers_slower_edge(kit_rise, kit_fall):
    """Each edge of the cell is judged against the kit buffer's slower edge of that figure (the greater of
    its rise and fall), in both orders: a cell at 95 ps on both edges passes beside a kit at 100 / 90 ps
    and at 90 / 100 ps (against the faster edge it would fail), and at 101 ps fails on that edge alone."""
    kit = _kit_figs(kit_rise, kit_fall)
    assert F.kit_problems(_kit_figs(95e-12, 95e-12), kit, 10.0, 10.0) == []
    for f in F.KIT_FIGURES:
        me = _kit_figs(95e-12, 95e-12)
        me[KIT_CORNERS[0]][f] = 101e-12
        got = F.kit_problems(me, kit, 10.0, 10.0)
        assert len(got) == 1 and f.replace("_", " ") in got[0] and "100.0 ps" in got[0], (f, got)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", STATIC)
def test_static_divider_holds_with_clock_stopped(res, name, corner):
    o = get(res, ("static", name, corner))
    assert o.ok, f"{name} at {corner}: {o.summary()}"
    assert 0 < o.figures["leakage"] < 1e-6


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", DYNAMIC)
def test_dynamic_divider_passes_at_its_stated_minimum_clock(res, name, corner):
    fmin = celldata.celldef(name).params["fmin_hz"]
    assert 0 < fmin <= 50e6, "stated minimum clock must be at most the 50 MHz target"
    at = get(res, ("minclk", name, corner, fmin))
    assert at.ok, f"{name} at its stated minimum {fmin:g} Hz, {corner}: {at.summary()}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", [n for n in DYNAMIC if celldata.shows_fail_below(n)])
def test_tspc_divider_fails_far_below_its_minimum_clock(res, name, corner):
    assert celldata.MIN_CLOCK_FAIL < celldata.celldef(name).params["fmin_hz"]
    below = get(res, ("minclk", name, corner, celldata.MIN_CLOCK_FAIL))
    assert not below.ok, f"{name} divided at {celldata.MIN_CLOCK_FAIL:g} Hz ({corner}): the minimum is not shown"


# The statement of work: TSPC cells must fail below their stated minimum clock, and the report shows it.  The
# dynamic cells outside celldata.MIN_CLOCK_SHOW_FAIL (obt_dm23_1 and obt_dm45_1, built from TSPC flops) show
# nothing there yet: ngspice stops on "timestep too small" (rows dm23_1-fail-below-minimum-clock and
# dm45_1-fail-below-minimum-clock of unmet.toml).  A cell joins MIN_CLOCK_SHOW_FAIL (and leaves this test) once
# its run far below the minimum gives a verdict.
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", [n for n in DYNAMIC if not celldata.shows_fail_below(n)])
def test_dynamic_divider_shows_it_fails_far_below_its_minimum_clock(res, name, corner):
    f = celldata.MIN_CLOCK_FAIL
    assert f < celldata.celldef(name).params["fmin_hz"]
    try:
        below = get(res, ("minclk", name, corner, f))
    except spice.SpiceError as e:
        raise AssertionError(f"{name} at {corner}: no verdict at {f:g} Hz, far below its stated minimum clock: "
                             f"ngspice stopped ({e})") from None
    assert not below.ok, f"{name} divided at {f:g} Hz ({corner}): the minimum is not shown"


@pytest.mark.parametrize("corner,words", CHAIN_RUNS, ids=[f"{c}-{'_'.join(map(str, g))}" for c, g in CHAIN_RUNS])
def test_dm23_chain_gives_every_word(res, corner, words):
    r = get(res, ("chain", corner, words))
    o = r[0] if isinstance(r, tuple) else r
    assert o.ok, f"chain of {celldata.CHAIN['cells']} {celldata.CHAIN['cell']} at {corner}: {o.summary()}"
    per = o.figures["periods"]
    assert sorted(per) == sorted(words) and all(abs(per[w] - w) <= 0.1 for w in words), per


def test_chain_words_cover_every_ratio_at_typ():
    n = celldata.CHAIN["cells"]
    typ = sorted(w for g in celldata.CHAIN["groups"]["typ"] for w in g)
    assert typ == list(range(2 ** n, 2 ** (n + 1)))
    slow = {w for g in celldata.CHAIN["groups"]["slow"] for w in g}
    assert {2 ** n, 2 ** (n + 1) - 1} <= slow
    assert all(any(F.chain_bits(w, n)[k] for w in slow) and not all(F.chain_bits(w, n)[k] for w in slow)
               for k in range(n)), "every P bit must be 0 and 1 in the slow words"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", RECEIVERS)
def test_receiver_squares_its_stated_amplitude_range(res, name, corner):
    bad = []
    for f, a in F.receiver_points(name):
        o = get(res, ("receiver", name, corner, f, a))
        if not o.ok:
            bad.append(f"{f / 1e6:g} MHz, {a * 1e3:g} mV: {o.summary()}")
    assert not bad, f"{name} ({F.source(name)}) at {corner}: " + " | ".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", RECEIVERS)
def test_receiver_bias_point(res, name, corner):
    o = get(res, ("bias", name, corner))
    assert o.ok, f"{name} at {corner}: {o.summary()}"


# --------------------------------------------------------------------------- negative controls

@pytest.mark.parametrize("name,pin", CONTROLLED)
def test_stuck_control_pin_is_caught(res, name, pin):
    o = get(res, ("stuck", name, pin))
    assert not o.ok, f"{name} with {pin} stuck passed the function check"


@pytest.mark.parametrize("name", STATIC[:1])
def test_static_test_catches_missing_keepers(res, name):
    o = get(res, ("no_keeper", name))
    assert o.figures["removed"] >= 2
    assert not o.ok and any("stall" in p for p in o.problems), o.summary()


def test_chain_against_wrong_words_is_caught(res):
    ok, wrong = get(res, ("chain",) + CHAIN_RUNS[0])
    assert ok.ok and not wrong.ok


@pytest.mark.parametrize("name", BUFFERS)
def test_buffer_with_fewer_pmos_fingers_is_unbalanced(res, name):
    o = get(res, ("fewer_pmos", name))
    assert o.figures["removed"] >= 1
    assert not o.ok and any("delay rise" in p or "slew rise" in p for p in o.problems), o.summary()


@pytest.mark.parametrize("name", RECEIVERS)
def test_receiver_without_bias_feedback_is_caught(res, name):
    o = get(res, ("no_feedback", name))
    assert not o.ok and "not at the input threshold" in o.problems[0], o.summary()


@pytest.mark.parametrize("name", RECEIVERS)
def test_receiver_far_below_its_minimum_amplitude_fails(res, name):
    assert not get(res, ("too_small", name)).ok


# --------------------------------------------------------------------------- the checks themselves

def _wave(levels, T=1e-9, pts=200, vdd=1.2, glitch=None):
    """A sampled output taking levels[k] 0.1 T after the start of period k; glitch=(k, height)
    adds a dip / bump late in period k."""
    t = np.linspace(0, len(levels) * T, len(levels) * pts + 1)
    q = np.array([levels[min(max(int(x / T - 0.1), 0), len(levels) - 1)] * vdd for x in t], float)
    if glitch:
        k, h = glitch
        sel = (t > (k + 0.4) * T) & (t < (k + 0.5) * T)
        q[sel] = abs(q[sel] - h)
    return t, q, np.arange(len(levels) + 1) * T


def test_quiet_check_catches_a_glitch_below_the_crossing_level():
    lv = [0, 1, 1, 1, 0, 0, 0, 1]
    model = [str(x) for x in lv]
    t, q, win = _wave(lv)
    assert criterion.quiet(t, q, 1.2, win, model) == []
    t, q, win = _wave(lv, glitch=(2, 0.3))                  # 300 mV dip while the model holds 1
    assert criterion.quiet(t, q, 1.2, win, model)
    t, q, win = _wave(lv, glitch=(5, 0.1))                  # 100 mV bump: within SWING_LO
    assert criterion.quiet(t, q, 1.2, win, model) == []
    v = criterion.evaluate(t, q, 1.2, win, model, min_periods=1, max_shift=1)
    assert v.ok, "the dip does not cross VDD/2: only the quiet check sees it"


def test_level_check_catches_an_output_not_held_low():
    t, q, _ = _wave([0, 0, 1, 0])
    assert criterion.level(t, q, 1.2, [(0.1e-9, 1.9e-9)], 0) == []
    assert criterion.level(t, q, 1.2, [(0.1e-9, 2.5e-9)], 0)


def test_square_check_catches_missing_edges_and_half_swing():
    T = 1e-9
    t = np.linspace(0, 20 * T, 20001)
    sq = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * t / T))
    assert criterion.square(t, sq, 1.2, T, 2 * T, 18 * T) == []
    half = 0.6 + 0.4 * np.sign(np.sin(2 * np.pi * t / T))
    assert any("full swing" in p for p in criterion.square(t, half, 1.2, T, 2 * T, 18 * T))
    slow = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * t / (2 * T)))   # divides by 2
    assert criterion.square(t, slow, 1.2, T, 2 * T, 18 * T)


def _driver_run(invert, d_rise=30e-12, d_fall=20e-12, T=2e-9, n=12, vdd=1.2):
    """A synthetic clock-driver run: input A a square wave of half period T, the output a buffer's
    (invert=False) or an inverter's, each output rise d_rise after the input edge that causes it, each
    fall d_fall after its; ideal steps."""
    t = np.linspace(0, 2 * n * T, 2 * n * 4000 + 1)
    edges = np.arange(1, 2 * n) * T                        # input edges, rising first
    a = np.array([vdd * (np.searchsorted(edges, x, side="right") % 2) for x in t])
    out_edges = [(e + (d_rise if (k % 2 == 0) != invert else d_fall), (k % 2 == 0) != invert)
                 for k, e in enumerate(edges)]
    q = np.full(t.shape, 0.0 if not invert else vdd)
    for x, up in out_edges:
        q[t >= x] = vdd if up else 0.0
    return SimpleNamespace(t=t, clk=a, q=q, windows=edges[1:])      # evaluated from the second input edge


def test_driver_sense_check_tells_a_buffer_from_an_inverter():
    """The sense check of the buffer bench (function.sense_problems, criterion.follower): an output that
    follows A passes as a buffer and fails as an inverter, an output that follows !A the other way round."""
    buf, inv = _driver_run(False), _driver_run(True)
    assert F.sense_problems(buf, 1.2, invert=False) == []
    assert F.sense_problems(inv, 1.2, invert=True) == []
    bad = F.sense_problems(buf, 1.2, invert=True)
    assert bad and "does not follow !A" in bad[0], bad
    bad = F.sense_problems(inv, 1.2, invert=False)
    assert bad and "does not follow A" in bad[0], bad
    # the same waveforms against a model of the other sense fail the Verilog-model criterion as well
    for r, invert in ((buf, True), (inv, False)):
        model = criterion.follower(r.t, r.clk, 0.6, r.windows, invert)
        assert not criterion.evaluate(r.t, r.q, 1.2, r.windows, model, max_shift=1).ok


def test_input_capacitance_is_the_charge_of_each_input_transition_over_vdd():
    """function.input_caps on a synthetic run: the pin draws C_r dV/dt on rising and C_f dV/dt on falling
    input edges (50 ps ramps): it gives back C_r for rise and C_f for fall, in both orders (rise and fall
    are not swapped), and refuses a run without the probe."""
    T, vdd = 2e-9, 1.2
    t = np.linspace(0, 12 * T, 12 * 4000 + 1)
    edges = np.arange(1, 24) * T / 2
    clk = np.zeros_like(t)
    for k, e in enumerate(edges):
        up = k % 2 == 0
        ramp = np.clip((t - e) / 50e-12, 0, 1) * vdd
        clk = np.where(t >= e, ramp if up else vdd - ramp, clk)
    dv = np.gradient(clk, t)
    for c_r, c_f in ((6e-15, 4e-15), (4e-15, 6e-15)):
        r = SimpleNamespace(t=t, clk=clk, iin=np.where(dv > 0, c_r, c_f) * dv)
        got = F.input_caps(r, vdd, T, T)
        assert got == pytest.approx((c_r, c_f), rel=0.01), (c_r, c_f, got)
    with pytest.raises(ValueError, match="probe"):
        F.input_caps(SimpleNamespace(t=t, clk=clk, iin=None), vdd, T, T)


def test_driver_delays_pair_the_output_edge_with_its_cause():
    """Buffer: an output rise is timed from the rising input; inverter: from the falling input."""
    for invert in (False, True):
        r = _driver_run(invert, d_rise=30e-12, d_fall=20e-12)
        dr, df, _, _ = F.delays(r, 1.2, r.windows[0], invert)
        assert dr == pytest.approx(30e-12, abs=1e-12) and df == pytest.approx(20e-12, abs=1e-12), (invert, dr, df)
        # paired the other way, an inverter's delays are a half period off
        wrong = F.delays(r, 1.2, r.windows[0], not invert)
        assert wrong[0] > 1e-9 and wrong[1] > 1e-9, (invert, wrong)


def test_every_driver_has_a_kit_cell_of_its_sense():
    """Each clock buffer and inverter has its load, and its kit cell (kitref.DRIVER_REFS) has the same
    output pin and is measured with the same sense; a non-driver has no sense."""
    for n in BUFFERS:
        ref = kitref.DRIVER_REFS[n]
        assert n in celldata.BUFFER_LOAD
        # the report's bench (suite.buffer) measures the kit cell at the driver's stated load too
        mates = [c for c, r in kitref.DRIVER_REFS.items() if r == ref]
        assert celldata.stated_loads(ref) == {celldata.BUFFER_LOAD[c] for c in mates}
        assert celldata.stated_loads(n) == {celldata.BUFFER_LOAD[n]} <= celldata.stated_loads(ref)
        assert celldata.inverting(ref) == celldata.inverting(n) == celldata.DRIVERS[KIND[n]]
        assert kitref.KIT_ROLES[ref] == celldata.roles(n), (n, ref)
    assert celldata.inverting("obt_ckinv_1") and not celldata.inverting("obt_divbuf_4")
    with pytest.raises(celldata.BenchDataError):
        celldata.inverting(DIVIDERS[0])


def test_reset_intervals_follow_the_control_pattern():
    T = 1 / celldata.FUNCTION_FREQ
    w = F.control_waves({"controls": {"RESET_B": celldata.FUNCTION["obt_div2r"]["controls"]["RESET_B"]}}, T)
    iv = F.reset_intervals(w["ctl_reset_b"], T, 100 * T)
    assert len(iv) == 3 and all(a < b for a, b in iv)


# --------------------------------------------------------------------------- Verilog models

def _icarus(tmp_path, models, tb):
    files = []
    for n in models:
        f = tmp_path / f"{n}.v"
        f.write_text(verilog.render(celldata.celldef(n)))
        files.append(str(f))
    (tmp_path / "tb.v").write_text(tb)
    exe = tmp_path / "tb.vvp"
    p = subprocess.run([kit.tool("iverilog"), "-o", str(exe), str(tmp_path / "tb.v"), *files],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    p = subprocess.run([kit.tool("vvp"), "-n", str(exe)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return p.stdout


def test_dm23_verilog_chain_gives_every_ratio(tmp_path):
    tb = """`timescale 1ns/1ps
module tb;
  reg clk = 0; reg [3:0] p = 0;
  wire [4:0] c; wire [3:0] m;
  assign c[0] = clk;
  genvar k;
  generate for (k = 0; k < 4; k = k + 1) begin : g
    obt_dm23_1 u (.FOUT(c[k+1]), .MODOUT(m[k]), .CLK(c[k]), .MODIN(k == 3 ? 1'b1 : m[k+1]), .P(p[k]));
  end endgenerate
  always #0.5 clk = ~clk;
  integer n = 0, last = -1, r;
  always @(posedge clk) n = n + 1;
  always @(posedge c[4]) begin if (last >= 0) $display("R %0d %0d", p, n - last); last = n; end
  initial begin
    for (r = 0; r < 16; r = r + 1) begin p = r; last = -1; #(4 * 32); end
    $finish;
  end
endmodule
"""
    out = _icarus(tmp_path, ["obt_dm23_1"], tb)
    seen = {}
    for line in out.splitlines():
        if line.startswith("R "):
            _, p, per = line.split()
            seen.setdefault(int(p), []).append(int(per))
    for p in range(16):
        assert seen.get(p) and seen[p][-1] == 16 + p, f"P={p}: periods {seen.get(p)}"


def test_reset_enable_and_dm45_verilog_models(tmp_path):
    tb = """`timescale 1ns/1ps
module tb;
  reg clk = 0, rb = 0, en = 1, mode = 0;
  wire qr, qe, q45, qt;
  obt_div2r_1 a (.Q(qr), .CLK(clk), .RESET_B(rb));
  obt_tspc2r_1 t (.Q(qt), .CLK(clk), .RESET_B(rb));
  obt_div2en_1 b (.Q(qe), .CLK(clk), .EN(en));
  obt_dm45_1 c (.Q(q45), .CLK(clk), .MODE(mode));
  always #0.5 clk = ~clk;
  integer n = 0, last = -1;
  always @(posedge clk) n = n + 1;
  always @(posedge q45) begin if (last >= 0) $display("P %0d %0d", mode, n - last); last = n; end
  initial begin
    #3.2 $display("RESET %b %b", qr, qt);
    rb = 1; #0.1 $display("RELEASE %b %b", qr, qt);
    #1.0 $display("EDGE1 %b %b", qr, qt);
    #1.0 $display("EDGE2 %b %b", qr, qt);
    en = 0; #0.3 $display("HOLD0 %b", qe); #5 $display("HOLD1 %b", qe);
    en = 1; #1 $display("RUN %b", qe);
    #30 mode = 1; #40 $finish;
  end
endmodule
"""
    out = _icarus(tmp_path, ["obt_div2r_1", "obt_tspc2r_1", "obt_div2en_1", "obt_dm45_1"], tb)
    lines = dict(l.split(" ", 1) for l in out.splitlines() if not l.startswith("P "))
    assert lines["RESET"] == "0 0" and lines["RELEASE"] == "0 0"
    assert lines["EDGE1"] == "1 1" and lines["EDGE2"] == "0 0"
    assert lines["HOLD0"] == lines["HOLD1"] and lines["RUN"] != lines["HOLD1"]
    per = [tuple(map(int, l.split()[1:])) for l in out.splitlines() if l.startswith("P ")]
    assert (0, 4) in per and (1, 5) in per and per[-1] == (1, 5), per


# --------------------------------------------------------------------------- cells not built yet
# Cells of the statement of work that are not in the registry, each behind a row of unmet.toml: the test
# fails while the cell is missing and passes (its row then stale) once it is delivered.  Phase 2 asks for x8
# drives: the x8 of each divide-by-2 family offered in more than one drive (obt_div2: 1/2/4, obt_tspc2: 1/2),
# and a 2/3 cell with a retimed output (a name of our choosing); later work: the npn13G2 ECL divide-by-2.
X8_DRIVES = ["obt_div2_8", "obt_tspc2_8"]
RETIMED_23 = "obt_dm23rt_1"
ECL = "obt_ecl2_1"


@pytest.mark.parametrize("name", X8_DRIVES + [RETIMED_23, ECL])
def test_statement_of_work_cell_is_delivered(name):
    assert name in cells.CELLS, f"{name} is not in the cell registry (obtick.cells.CELLS): not built yet"
    if name in X8_DRIVES:
        assert cells.CELLS[name].params.get("drive") == 8, cells.CELLS[name].params


def test_ecl_divider_is_checked_for_its_stated_swing():
    """Statement of work, CI: current-mode and HBT cells also reach their stated swing.  The ECL divide-by-2
    must be a cell of this stage that states its swing and has a swing run at typ and slow."""
    assert ECL in ALL, f"no swing check for {ECL}: it is not a cell of this stage (not in obtick.cells)"
    swing = celldata.celldef(ECL).params.get("swing_v")
    assert swing, f"no swing check for {ECL}: its definition states no swing (params['swing_v'])"
    runs = {k[2] for k in _tasks() if k[:2] == ("swing", ECL)}
    assert runs == set(CORNERS), f"no swing check for {ECL} at {sorted(set(CORNERS) - runs)} in this stage's runs"
