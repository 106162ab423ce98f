"""Level 5: extraction and the divider measurements (lean CI part, a few minutes on 2 cores).

Runs on obt_div2_1 built and extracted fresh into build/ (nothing cached between runs):
the static test and the Verilog-model comparison at typ and slow, the keeper-removal
damage caught by the static test, fclk,max at typ and slow from the cell's bracket,
energy at 1 GHz, and negative controls proving each check can fail.

Keepers also on the committed draft schematic of the transmission-gate obt_div2_1 redesign
(tests/cases/keeper, no layout): its clocked-inverter and transmission-gate keepers found, the
forward transmission gates not, removal of the TG keeper alone, and the static test at slow
passing intact and failing without the TG keeper.

test_target: every target of the library (obtick/benches/report.py TARGETS and DRIVE_LOADS) of the
delivered and pending cells, at the slow corner with the benches of `obtick report` beside the kit
toggle flop (its figures measured once per module), decided by the runs that decide it
(obtick/benches/targets.py: fclk,max and the chain at the target ratio times both ends of the kit's
bracket, the low end first; the minimum clock without the search for the lowest one).  A target
that is not met fails here and has its row in unmet.toml.

Also: figures that fail in the committed reports, run again on the report's bench (obt_div2en_1's energy at
1 GHz, slow; the obt_ckrx_1+obt_div2_1 sensitivity re-check at 654 MHz, slow), and the measured deliverables
of the npn13G2 ECL divide-by-2 (its supply headroom, its table), not built: each has its row in unmet.toml.
"""
import dataclasses
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

from obtick import corners, extract, kitref, spice
from obtick.benches import criterion, dut, fmax, run, static, stimulus, targets
from tests.faults import keeper

CELL = "obt_div2_1"


@pytest.fixture(scope="module")
def st():
    return dut.stage(CELL)


def work(name):
    return dut.MEASURE / "pytest" / name


# ---- tables and error messages (fast) -------------------------------------------------

def test_corner_table():
    assert {k: (c.lib, c.temp, c.vdd, c.stem) for k, c in corners.CORNERS.items()} == {
        "typ": ("mos_tt", 25.0, 1.20, "typ_1p20V_25C"),
        "slow": ("mos_ss", 125.0, 1.08, "slow_1p08V_125C"),
        "fast": ("mos_ff", -40.0, 1.32, "fast_1p32V_m40C")}
    with pytest.raises(corners.UnknownCorner, match="unknown corner 'hot'"):
        corners.get("hot")


def test_extract_errors(tmp_path, st):
    with pytest.raises(extract.ExtractError, match="GDS not found"):
        extract.extract(CELL, tmp_path / "none.gds", tmp_path)
    with pytest.raises(extract.ExtractError, match="cell .nocell. is not in"):
        extract.extract("nocell", dut.build.BUILD / f"{CELL}.gds", tmp_path)
    with pytest.raises(extract.ExtractError, match="unknown extraction mode"):
        extract.extract(CELL, dut.build.BUILD / f"{CELL}.gds", tmp_path, mode="xyz")
    # Magic's port order is its own; every CDL pin is there by name
    assert sorted(st.ports) == ["CLK", "Q", "VDD", "VSS"]
    cdl = [l for l in (dut.build.BUILD / f"{CELL}.cdl").read_text().splitlines() if l.startswith("M")]
    assert st.transistors() == len(cdl) > 0
    assert any(l.startswith("R") for l in st.netlist.read_text().splitlines())      # rc mode


def test_an_extraction_is_made_once_per_gds(tmp_path, monkeypatch, st):
    """The same GDS extracted into another folder is the stored netlist (magic does not run; Magic writes
    capacitors in another order from run to run, so a shared extraction keeps every stage on one netlist);
    a GDS with other bytes is extracted afresh; OBTICK_MEMO=off runs magic every time."""
    import shutil
    import gdstk
    monkeypatch.setenv("OBTICK_MEMO", str(tmp_path / "memo"))
    gds = tmp_path / f"{CELL}.gds"
    shutil.copyfile(dut.build.BUILD / f"{CELL}.gds", gds)
    a = extract.extract(CELL, gds, tmp_path / "a")
    assert "netlist from build/memo" not in (tmp_path / "a" / f"{CELL}_rc.magic" / "magic.log").read_text()
    b = extract.extract(CELL, gds, tmp_path / "b")
    assert "netlist from build/memo" in (tmp_path / "b" / f"{CELL}_rc.magic" / "magic.log").read_text()
    assert a.read_text() == b.read_text() and a != b
    lib = gdstk.read_gds(str(gds))
    lib.cells[0].add(gdstk.rectangle((0, 0), (0.1, 0.1), layer=8, datatype=0))      # a Metal1 square
    lib.write_gds(str(gds))
    extract.extract(CELL, gds, tmp_path / "c")
    assert "netlist from build/memo" not in (tmp_path / "c" / f"{CELL}_rc.magic" / "magic.log").read_text()
    monkeypatch.setenv("OBTICK_MEMO", "off")
    extract.extract(CELL, dut.build.BUILD / f"{CELL}.gds", tmp_path / "d")
    extract.extract(CELL, dut.build.BUILD / f"{CELL}.gds", tmp_path / "e")
    assert "netlist from build/memo" not in (tmp_path / "e" / f"{CELL}_rc.magic" / "magic.log").read_text()


def test_two_processes_extracting_one_gds_run_magic_once(tmp_path, st):
    """CI's stages run side by side: two processes asking for the same extraction at once, the second waits
    for the first (an flock in the memo store) and reads its netlist; magic runs once."""
    import os
    import shutil
    gds = tmp_path / f"{CELL}.gds"
    shutil.copyfile(dut.build.BUILD / f"{CELL}.gds", gds)
    env = dict(os.environ, OBTICK_MEMO=str(tmp_path / "memo"))
    code = "import sys; from obtick import extract; extract.extract(sys.argv[1], sys.argv[2], sys.argv[3])"
    procs = [subprocess.Popen([sys.executable, "-c", code, CELL, str(gds), str(tmp_path / w)], env=env,
                              cwd=dut.build.ROOT) for w in ("a", "b")]
    assert [p.wait() for p in procs] == [0, 0]
    logs = [(tmp_path / w / f"{CELL}_rc.magic" / "magic.log").read_text() for w in ("a", "b")]
    assert sorted("netlist from build/memo" in l for l in logs) == [False, True], logs
    assert (tmp_path / "a" / f"{CELL}_rc.spice").read_text() == (tmp_path / "b" / f"{CELL}_rc.spice").read_text()


def test_a_bench_deck_is_simulated_once(tmp_path, monkeypatch):
    """spice.run: the same deck text in another folder gives the stored result (memo_hit, same vectors);
    the same text including a netlist with other content runs ngspice; a failing deck stores nothing."""
    monkeypatch.setenv("OBTICK_MEMO", str(tmp_path / "memo"))
    net = tmp_path / "rc.spice"
    net.write_text(".subckt rcsub a b\nr1 a b 1k\nc1 b 0 1p\n.ends\n")
    deck = (f"* memo\n.include {net}\nv1 in 0 PWL(0n 0 1n 0 1.01n 1)\nx1 in out rcsub\n.tran 10p 3n\n"
            ".control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata out.dat v(out)\n.endc\n.end\n")
    a, b = spice.run(deck, tmp_path / "a"), spice.run(deck, tmp_path / "b")
    assert (a.memo_hit, b.memo_hit) == (False, True)
    assert np.array_equal(a.data["v(out)"], b.data["v(out)"]) and "build/memo/spice" in (tmp_path / "b" / "ngspice.log").read_text()
    net.write_text(".subckt rcsub a b\nr1 a b 2k\nc1 b 0 1p\n.ends\n")
    c = spice.run(deck, tmp_path / "c")
    assert not c.memo_hit and not np.array_equal(c.data["v(out)"], a.data["v(out)"])
    bad = deck.replace("x1 in out rcsub", "x1 in out nosuchsubckt")
    for w in ("d", "e"):
        with pytest.raises(spice.SpiceError):
            spice.run(bad, tmp_path / w)
    assert len(list((tmp_path / "memo" / "spice").glob("*.dat"))) == 2


def test_spice_error_is_one_line(tmp_path):
    with pytest.raises(spice.SpiceError) as e:
        spice.run("* broken\nX1 a b nosuchsubckt\n.tran 1p 1n\n.end\n", tmp_path)
    assert "\n" not in str(e.value)


def test_cli_unknown_cell():
    p = subprocess.run([sys.executable, "-c", "import sys; from obtick.cli import main; sys.exit(main())",
                        "static", "obt_nosuch_1"], capture_output=True, text=True)
    assert p.returncode == 2 and "unknown cell 'obt_nosuch_1'" in p.stderr


# ---- the criterion can fail (synthetic waveforms) -------------------------------------

def _div2_wave(vdd=1.2, n=30, T=1e-9, drop=None, half_swing=False):
    """Ideal clock edges and a divide-by-2 output toggling 100 ps after each rising edge."""
    t = np.linspace(0, n * T, n * 400 + 1)
    q = np.zeros_like(t)
    lvl, k = 0, 0
    for i in range(n):
        if i != drop:
            lvl ^= 1
        q[t >= i * T + 0.1e-9] = lvl * vdd
    if half_swing:
        q = np.where(q > 0, 0.8 * vdd, 0.0)
    win = np.arange(n) * T + 0.0
    return t, q, win


def _model(win, start="1"):
    m, v = [], start
    for _ in range(len(win) - 1):
        m.append(v)
        v = "0" if v == "1" else "1"
    return m


def test_criterion_passes_and_fails():
    t, q, win = _div2_wave()
    assert criterion.evaluate(t, q, 1.2, win, _model(win)).ok
    assert criterion.evaluate(t, q, 1.2, win, _model(win, "0")).ok          # other power-up state
    t, q, win = _div2_wave(drop=17)                                          # one missing toggle
    v = criterion.evaluate(t, q, 1.2, win, _model(win))
    assert not v.ok and "matches no shift" in v.reasons[0]
    t, q, win = _div2_wave(half_swing=True)
    v = criterion.evaluate(t, q, 1.2, win, _model(win))
    assert not v.ok and "not full swing" in " ".join(v.reasons)
    t, q, win = _div2_wave()
    assert not criterion.evaluate(t, q, 1.2, win, ["0"] * (len(win) - 1)).ok   # model never toggles
    # extra glitch: two crossings inside one period
    q2 = q.copy()
    sel = (t > 10.5e-9) & (t < 10.6e-9)
    q2[sel] = 1.2 - q2[sel]
    v = criterion.evaluate(t, q2, 1.2, win, _model(win))
    assert not v.ok and "wrong output crossings" in " ".join(v.reasons)


# ---- ngspice on the extracted netlist ---------------------------------------------------

@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_static_and_model_match(st, corner):
    s = static.static([st], corners.get(corner), work(f"static_{corner}"))
    assert s.ok, s.summary()
    assert s.verdict.periods >= 16 and s.verdict.shift >= 0
    assert len(s.leakage) == 4 and all(0 < w < 1e-6 for _, w in s.leakage)


def test_wrong_verilog_model_is_caught(st, tmp_path):
    """The extracted-netlist run must disagree with a divide-by-4 model of the same name."""
    v = tmp_path / "wrong.v"
    v.write_text(f"`timescale 1ns/1ps\nmodule {CELL} (Q, CLK); output Q; input CLK;\n"
                 "reg [1:0] c = 0; always @(posedge CLK) c <= c + 1; assign Q = c[1];\nendmodule\n")
    wrong = dataclasses.replace(st, verilog=[v])
    c = corners.get("typ")
    r = run.tran([wrong], c, stimulus.pulses(1e9, 24), work("wrong_model"), "wrong model",
                 stimulus.FIRST_EDGE + 5.75e-9, 5e-12, 20e-12)
    assert not r.verdict.ok and "matches no shift" in r.verdict.reasons[0]
    r = run.tran([st], c, stimulus.pulses(1e9, 24), work("right_model"), "right model",
                 stimulus.FIRST_EDGE + 5.75e-9, 5e-12, 20e-12)
    assert r.verdict.ok, r.verdict.summary()
    e = run.energy_per_cycle(r, c.vdd, 16)
    assert 1e-15 < e < 1e-12


# ---- the clock pin's share of the energy per cycle (run.clock_energy_per_cycle; suite.energy) ----

def _clocked_run(pulse_at, vdd=1.2, T=1e-9, n=24, iin=True):
    """A made-up Run: a 50 % clock with 20 ps ramps, and a clock-pin current that is, for each (edge, q) of
    pulse_at, a 30 ps triangle of charge q (C; negative: charge given back) centred on each 50 % crossing of
    that edge ('rise', 'fall'), else zero; its windows the clock's rising crossings from the third period on."""
    from pathlib import Path
    t = np.linspace(0, n * T, n * 2000 + 1)
    ph = (t % T) / T
    ramp = 20e-12 / T
    clk = vdd * np.clip(np.minimum(ph / ramp, (0.5 + ramp - ph) / ramp), 0, 1)
    cur = np.zeros_like(t)
    for kind, q in pulse_at:
        for x in criterion.crossings(t, clk, vdd / 2, +1 if kind == "rise" else -1):
            cur += q / 15e-12 * np.clip(1 - np.abs(t - x) / 15e-12, 0, None)      # triangle of area q
    win = criterion.crossings(t, clk, vdd / 2, +1)
    win = win[win >= 2 * T]
    zero = np.zeros_like(t)
    return run.Run(t, clk, zero, zero, criterion.Verdict(True, [], len(win) - 1), win, Path("."), 0.0,
                   iin=cur if iin else None)


def test_clock_energy_counts_the_charge_of_each_rising_clock_edge():
    """run.clock_energy_per_cycle on made-up waveforms: a known charge into the pin at every rising edge
    costs VDD x that charge per period; the same at the falling edges (or given back there) is not counted;
    twice the charge costs twice; a run without the probe's current raises instead of giving 0."""
    vdd, T, q0 = 1.2, 1e-9, 10e-15
    e = run.clock_energy_per_cycle(_clocked_run([("rise", q0)]), vdd, T, 16)
    assert e == pytest.approx(vdd * q0, rel=1e-3, abs=0)
    assert run.clock_energy_per_cycle(_clocked_run([("rise", 2 * q0)]), vdd, T, 16) == \
        pytest.approx(2 * vdd * q0, rel=1e-3, abs=0)
    assert abs(run.clock_energy_per_cycle(_clocked_run([("fall", q0)]), vdd, T, 16)) < 1e-3 * vdd * q0
    both = _clocked_run([("rise", q0), ("fall", -q0)])          # a pin charged and discharged each period
    assert run.clock_energy_per_cycle(both, vdd, T, 16) == pytest.approx(vdd * q0, rel=1e-3, abs=0)
    # the periods averaged are those of energy_per_cycle: a pulse doubled in the last 16 periods only counts
    late = _clocked_run([("rise", q0)])
    late.iin = np.where(late.t >= late.windows[-17] - T / 4, 2 * late.iin, late.iin)
    assert run.clock_energy_per_cycle(late, vdd, T, 16) == pytest.approx(2 * vdd * q0, rel=1e-3, abs=0)
    with pytest.raises(ValueError, match="probe is off"):
        run.clock_energy_per_cycle(_clocked_run([("rise", q0)], iin=False), vdd, T, 16)


def test_energy_per_cycle_counts_the_clock_pin(st):
    """suite.energy on obt_div2_1 at typ, 1 GHz (one run, the probe on): the energy is the supply's plus the
    clock pin's, and the clock pin's lies within 0.3x-3x of C x VDD^2 with C the CLK pin capacitance of
    obt_div2_1 in the committed typ Liberty (lib/); the probe leaves the supply's share as it was: the same
    run without it gives the same supply energy within 0.1 %.  (The kit clock buffer shares its supply source
    with the load inverter in the deck, so its own supply current is no independent path here.)"""
    from obtick import libcompare
    from obtick.benches import suite
    c = corners.get("typ")
    text = (dut.build.ROOT / "lib" / f"obtick_{c.stem}.lib").read_text()
    assert "capacitive_load_unit (1,pf)" in text
    cap = libcompare.flatten(text)[f"{CELL}/CLK/capacitance"] * 1e-12
    assert 1e-15 < cap < 50e-15, cap
    e = suite.energy(CELL, "typ", progress=lambda m: None)
    assert e["ok"], e["summary"]
    assert e["energy"] == pytest.approx(e["energy_supply"] + e["energy_clock"], rel=1e-12, abs=0)
    assert 0.3 * cap * c.vdd ** 2 < e["energy_clock"] < 3 * cap * c.vdd ** 2, (e, cap)
    assert 1e-15 < e["energy_supply"] < 1e-12, e
    T = 1 / suite.ENERGY_FREQ
    r = run.tran(dut.chain(CELL), c, stimulus.pulses(suite.ENERGY_FREQ, suite.ENERGY_PERIODS), work("energy_noprobe"),
                 "energy", stimulus.FIRST_EDGE + (suite.ENERGY_PERIODS - suite.ENERGY_WINDOW - 0.25) * T, T / 200,
                 T / 50)
    assert r.iin is None and r.verdict.ok
    assert run.energy_per_cycle(r, c.vdd, suite.ENERGY_WINDOW) == pytest.approx(e["energy_supply"], rel=1e-3, abs=0)


def test_a_partial_report_names_what_its_run_measured_and_what_it_kept():
    """A report made with --resume / --reuse-ref says in its header which figures that run measured, how many
    it kept and from which run's date, and how many kit figures it took from the kit cache; a whole run says
    neither."""
    from obtick.benches import report
    base = {"date": "2026-12-19", "versions": "v", "seconds": 12.0}
    whole = report._header(CELL, base | {"command": f"obtick report {CELL}"}, "t")[2]
    assert f"Generated by `obtick report {CELL}` (2026-12-19, v, 0.2 min)." in whole and "kept" not in whole
    part = report._header(CELL, base | {"command": f"obtick report {CELL} --resume --reuse-ref", "partial": {
        "measured": ["typ obt_div2_1 energy", "slow obt_div2_1 energy"], "kept": ["a"] * 18,
        "kept_from": "2026-12-16", "reused": ["x", "y"], "reused_from": "ref_sg13g2_dfrbp_1.json"}}, "t")[2]
    assert ("That run measured typ obt_div2_1 energy, slow obt_div2_1 energy; it kept 18 figures from the run of "
            "2026-12-16" in part) and "took 2 kit figures from ref_sg13g2_dfrbp_1.json" in part, part


def test_energy_measured_before_the_clock_pin_was_counted_is_no_figure():
    """reports/data written before the clock pin was counted hold an energy without "energy_clock" (the supply
    only): report.targets() gives no ratio and no verdict for it (not 'met' against the target of the new
    count), targets.judge() raises BenchFailed, the report and summary say so, and `obtick report --resume /
    --reuse-ref` measure it again (report.stale); a result with the clock pin's share is judged as before."""
    import json
    from obtick.benches import report, summary
    old = {"energy": 37.7e-15, "ok": True, "summary": "pass", "freq": 1e9}
    new = dict(old, energy=47.6e-15, energy_supply=37.7e-15, energy_clock=9.9e-15)
    kit_old = dict(old, energy=58.2e-15)
    kit_new = dict(kit_old, energy=62.9e-15, energy_supply=58.2e-15, energy_clock=4.7e-15)

    def data(mine, kit):
        return {"ref": targets.REF, "area": 30.0, "ref_area": 52.62,
                "corners": {"slow": {"obt_div2_2": {"energy": mine}, targets.REF: {"energy": kit}}}}

    def row(d):
        return next(r for r in report.targets("obt_div2_2", d) if r[0] == "energy per cycle")
    assert row(data(new, kit_new))[1:] == ("0.76x", "<= 0.75x", False)
    for mine, kit in ((old, kit_old), (new, kit_old), (old, kit_new)):
        _, text, _, met = row(data(mine, kit))
        assert met is None and "supply only" in text, (mine, kit, text)
        with pytest.raises(targets.BenchFailed, match="without its clock pin's share"):
            targets.judge("obt_div2_2", "energy", mine, {"energy": kit, "area": 52.62})
    assert report.stale("energy", old) and not report.stale("energy", new)
    assert not report.stale("energy", {"ok": False, "error": "x"}) and not report.stale("fmax", {"fmax": 1e9})
    assert targets.judge("obt_div2_2", "energy", new, {"energy": kit_new, "area": 52.62})[0] is False
    # the summary row: no ratio between figures counted differently, the old one marked
    d = json.loads((dut.build.ROOT / "reports" / "data" / "obt_div2_2.json").read_text())
    d["corners"]["slow"]["obt_div2_2"]["energy"] = old
    d["corners"]["slow"][targets.REF]["energy"] = kit_old
    cell = summary.divider_row("obt_div2_2", d)
    assert cell[7] == f"37.7 fJ ({report.SUPPLY_ONLY})", cell[7]
    d["corners"]["slow"]["obt_div2_2"]["energy"] = new
    d["corners"]["slow"][targets.REF]["energy"] = kit_new
    assert summary.divider_row("obt_div2_2", d)[7] == "47.6 fJ (0.76x)"


def keeper_shape(g, x, d, idx) -> str:
    """What a found keeper (latch net x, data net d, device lines idx) is, judged from its devices
    on graph g: 'clocked inverter' (4 devices: a PMOS and an NMOS on data gate d, d the inverse
    of x, the channel of one of each at x), 'transmission gate' (a PMOS and an NMOS, both between
    x and d, on two gate nets, d the double inverse of x), or a line saying why it is neither."""
    inv = keeper.inverters(g.devs)
    devs = [v for v in g.devs if v["line"] in idx]
    kinds = sorted(v["kind"] for v in devs)
    if len(devs) != len(idx):
        return f"{x}: device lines {idx} are not all devices"
    if len(devs) == 4:
        on_d = sorted(v["kind"] for v in devs if v["g"] == d)
        at_x = sorted(v["kind"] for v in devs if x in (v["d"], v["s"]))
        if kinds == ["n", "n", "p", "p"] and on_d == at_x == ["n", "p"] and d in inv.get(x, set()):
            return "clocked inverter"
        return f"{x}: 4 devices but not a clocked inverter fed by its inverse ({d})"
    if len(devs) == 2:
        twice = {y for a in inv.get(x, ()) for y in inv.get(a, ())}
        if kinds == ["n", "p"] and all({v["d"], v["s"]} == {x, d} for v in devs) \
                and devs[0]["g"] != devs[1]["g"] and d in twice:
            return "transmission gate"
        return f"{x}: 2 devices but not a transmission gate from its double inverse ({d})"
    return f"{x}: {len(devs)} devices"


def test_keepers_found_structurally(st):
    """Either kind of keeper: each is a clocked inverter of 4 devices whose data input is the
    latch node's inverse, or a transmission gate of 2 devices whose far net is its double inverse."""
    ks = keeper.find_keepers(st.netlist, CELL)
    assert len(ks) == 2                       # master and slave latch
    g = keeper.parse(st.netlist, CELL)
    shapes = [keeper_shape(g, x, d, idx) for x, d, idx in ks]
    assert set(shapes) <= {"clocked inverter", "transmission gate"}, shapes
    # the slave latch node reaches the output through one or two inverters (SN -> SB -> Q, or SN -> Q)
    inv = keeper.inverters(g.devs)
    latch = {x for x, _, _ in ks}
    assert any("Q" in inv.get(x, set()) or any("Q" in inv.get(y, set()) for y in inv.get(x, set()))
               for x in latch)


@pytest.mark.parametrize("which", [0, 1])
def test_keeper_removed_fails_static(st, which):
    """Removing either keeper makes the static test fail at slow (125 C, where leakage
    discharges the dynamic node within the 100 us stall; at typ it holds that long)."""
    out = work(f"nokeeper{which}") / f"{CELL}_nokeeper.spice"
    own = len(keeper.find_keepers(st.netlist, CELL)[which][2])      # 4 (clocked inverter) or 2 (TG)
    removed = keeper.remove_keepers(st.netlist, CELL, out, which)
    assert len(removed) == 1
    text = out.read_text()
    assert text.count("* keeper removed: X") == own
    s = static.static([dut.with_netlist(st, out)], corners.get("slow"), out.parent / "slow")
    assert not s.ok
    assert s.hold_failures, s.summary()


# ---- keepers of the draft transmission-gate obt_div2_1 (its schematic, a committed test case) ----
# tests/cases/keeper/obt_div2_1_tg_draft.cdl: master TG D <-> MN, inverter MN -> MB, master keeper
# clocked inverter MB -> MN; slave TG MB <-> SN, inverter SN -> SB, slave keeper TG SN <-> D,
# inverter SB -> D, output inverter SN -> Q.

DRAFT = Path(__file__).resolve().parent / "cases" / "keeper" / "obt_div2_1_tg_draft.cdl"


def draft(tmp_path, edit=lambda lines: lines, name="draft.spice") -> Path:
    """The draft schematic as a netlist netgraph reads (M devices as X calls, dut.spice_from_cdl),
    after `edit` on its lines."""
    lines = dut.spice_from_cdl(DRAFT.read_text()).splitlines()
    p = tmp_path / name
    p.write_text("\n".join(edit(lines)) + "\n")
    return p


def named(g, idx):
    return sorted(g.lines[i].split()[0] for i in idx)


def test_draft_keepers_clocked_inverter_and_transmission_gate(tmp_path):
    """Exactly the 2 keepers: the master's clocked inverter MB -> MN (4 devices) and the slave's
    transmission gate D <-> SN (2 devices, found once); the master TG D <-> MN and the slave TG
    MB <-> SN are not keepers: neither side of either is the other side's double inverse."""
    net = draft(tmp_path)
    ks = keeper.find_keepers(net, CELL)
    g = keeper.parse(net, CELL)
    assert [(x, d, named(g, idx)) for x, d, idx in ks] == [
        ("MN", "MB", ["XN3", "XN4", "XP3", "XP4"]), ("SN", "D", ["XN7", "XP7"])]
    assert [keeper_shape(g, x, d, idx) for x, d, idx in ks] == ["clocked inverter", "transmission gate"]
    inv = keeper.inverters(g.devs)
    twice = lambda x: {y for a in inv.get(x, ()) for y in inv.get(a, ())}
    assert twice("SN") == {"D"} and twice("D") == set()          # one orientation only
    for a, b in (("D", "MN"), ("MB", "SN")):                      # the forward TGs
        assert b not in twice(a) and a not in twice(b)
    found = {i for _, _, idx in ks for i in idx}
    tgs = [v for v in g.devs if {v["d"], v["s"]} in ({"D", "MN"}, {"MB", "SN"})]
    assert len(tgs) == 4 and not {v["line"] for v in tgs} & found


def test_draft_tg_keeper_removed_alone(tmp_path):
    """remove_keepers(which=1) comments out exactly the TG keeper's 2 lines; every other line stays."""
    net = draft(tmp_path)
    out = tmp_path / "no_tg_keeper.spice"
    assert keeper.remove_keepers(net, CELL, out, 1) == [("SN", "D")]
    a, b = net.read_text().splitlines(), out.read_text().splitlines()
    assert len(a) == len(b)
    changed = [(x, y) for x, y in zip(a, b) if x != y]
    assert sorted(y.split()[3] for _, y in changed) == ["XN7", "XP7"]
    assert all(y == "* keeper removed: " + x for x, y in changed)
    assert [(x, d) for x, d, _ in keeper.find_keepers(out, CELL)] == [("MN", "MB")]


def test_draft_tg_keeper_through_rc_subnodes(tmp_path):
    """Magic's RC netlist splits nets into sub-nodes joined by resistors: the TG keeper's ends on
    SN.t7 and D.n3 (R to SN and D, a capacitor on each) are still the TG SN <-> D, found once;
    removing it keeps the R and C elements (SN and D are still driven)."""
    def split(lines):
        out = []
        for l in lines:
            tok = l.split()
            if tok and tok[0] in ("XN7", "XP7"):
                tok[1], tok[3] = "SN.t7", "D.n3"
                l = " ".join(tok)
            out.append(l)
        k = next(i for i, l in enumerate(out) if l.upper().startswith(".ENDS"))
        return out[:k] + ["R1 SN SN.t7 12.5", "R2 D.n3 D 8.0", "C1 SN.t7 VSS 0.2f", "C2 D.n3 VSS 0.1f"] + out[k:]
    net = draft(tmp_path, split)
    ks = keeper.find_keepers(net, CELL)
    g = keeper.parse(net, CELL)
    assert [(x, d, named(g, idx)) for x, d, idx in ks][1:] == [("SN", "D", ["XN7", "XP7"])]
    assert len(ks) == 2
    out = tmp_path / "no_tg_keeper.spice"
    keeper.remove_keepers(net, CELL, out, 1)
    gone = [l for l in out.read_text().splitlines() if l.startswith("* keeper removed: ")]
    assert sorted(l.split()[3] for l in gone) == ["XN7", "XP7"]


def _drop(*names):
    return lambda lines: [l for l in lines if not (l.split() and l.split()[0] in names)]


def _regate(name, gate):
    def edit(lines):
        return [" ".join(t[:2] + [gate] + t[3:]) if t and t[0] == name else l
                for l, t in ((l, l.split()) for l in lines)]
    return edit


def _single_inverse(lines):
    """D driven by an inverter of SN (SN -> D) instead of SB -> D: D is SN's inverse, not its double inverse."""
    return _regate("XP8", "SN")(_regate("XN8", "SN")(lines))


@pytest.mark.parametrize("case,edit", [
    ("inverter SB -> D removed", _drop("XN8", "XP8")),
    ("D driven by an inverter of SN", _single_inverse),
    ("D driven by a PMOS pull-up only", _drop("XN8")),
    ("TG keeper PMOS gate at VSS", _regate("XP7", "VSS")),
    ("TG keeper NMOS and PMOS on one gate net", _regate("XP7", "CKB"))],
    ids=["no_SB_D_inverter", "D_single_inverse", "D_not_an_inverter", "gate_at_supply", "one_gate_net"])
def test_draft_tg_is_not_a_keeper_without_its_double_inverse(tmp_path, case, edit):
    net = draft(tmp_path, edit)
    ks = keeper.find_keepers(net, CELL)
    assert [(x, d) for x, d, _ in ks] == [("MN", "MB")], case


def test_tg_between_two_mutual_double_inverses_is_one_keeper(tmp_path):
    """A transmission gate between X and Y where each is the other's double inverse (X -> A -> Y and
    Y -> B -> X) is one keeper, not one per orientation."""
    inv = lambda n, a, y: [f"XP{n} {y} {a} VDD VDD sg13_lv_pmos w=1u l=130n",
                           f"XN{n} {y} {a} VSS VSS sg13_lv_nmos w=1u l=130n"]
    lines = [".subckt ring Q CLK CKB VDD VSS", *inv(1, "X", "A"), *inv(2, "A", "Y"), *inv(3, "Y", "B"),
             *inv(4, "B", "X"), *inv(5, "A", "Q"),
             "XP9 X CLK Y VDD sg13_lv_pmos w=1u l=130n", "XN9 X CKB Y VSS sg13_lv_nmos w=1u l=130n", ".ends"]
    net = tmp_path / "ring.spice"
    net.write_text("\n".join(lines) + "\n")
    ks = keeper.find_keepers(net, "ring")
    assert [(x, d, len(idx)) for x, d, idx in ks] == [("X", "Y", 2)]


def test_no_keeper_is_an_error(tmp_path):
    net = draft(tmp_path, _drop("XN3", "XN4", "XP3", "XP4", "XN8", "XP8"))
    with pytest.raises(keeper.KeeperError, match=f"{CELL}: no keeper found"):
        keeper.remove_keepers(net, CELL, tmp_path / "out.spice")


def test_draft_tg_keeper_removed_fails_static_at_slow():
    """The draft schematic (no parasitics, no layout) passes the static test at slow; without its TG
    keeper it fails in the clock-low stalls (the slave latch node SN left dynamic while CLK is low)."""
    from obtick import extract
    from obtick.benches import celldata
    from obtick.views import verilog
    w = work("draft_tg")
    w.mkdir(parents=True, exist_ok=True)
    net = draft(w, name="obt_div2_1_tg_draft.spice")
    v = w / f"{CELL}.v"
    v.write_text(verilog.render(celldata.celldef(CELL)))
    sch = dut.Stage(CELL, net, extract.ports(net, CELL), celldata.roles(CELL), [v], {})
    slow = corners.get("slow")
    s = static.static([sch], slow, w / "intact")
    assert s.ok, s.summary()
    out = w / "no_tg_keeper.spice"
    assert keeper.remove_keepers(net, CELL, out, 1) == [("SN", "D")]
    s = static.static([dut.with_netlist(sch, out)], slow, w / "no_tg_keeper")
    assert not s.ok and s.hold_failures, s.summary()
    assert all("clock-low stall" in h for h in s.hold_failures), s.hold_failures


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_fmax(st, corner):
    c = corners.get(corner)
    w = work(f"fmax_{corner}")
    from obtick import icarus
    r = fmax.fmax([st], c, w, icarus.compile_tb([st], w / "icarus"), progress=lambda m: None)
    assert r.ok, r.confirm
    assert all(ok for _, ok in r.confirm) and len(r.confirm) == len(fmax.CONFIRM)
    passing = [f for f, ok in r.points if ok]
    failing = [f for f, ok in r.points if not ok]
    assert max(passing) == r.fmax
    assert min(f for f in failing if f > r.fmax) <= r.fmax * (1 + fmax.TOL) + 1
    assert r.tgate == pytest.approx(1 / (2 * r.fmax))
    assert 0 < r.clk_rise < 0.5 / r.fmax


# ---- the targets at the slow corner (report.TARGETS; one test per target; unmet.toml lists the unmet) ----

TARGET_CASES = targets.cases()


class KitReference:
    """The kit toggle flop's figures at the target corner, each measured once per module (on the
    first test that needs it) by the report's bench: its energy, and its fclk,max bracket around
    suite.REF_FMAX (2 runs)."""

    def __init__(self):
        self._lock = threading.Lock()
        self._figs = {"area": kitref.area(targets.REF)}

    def figures(self, what) -> dict:
        with self._lock:
            for m in targets.ref_needs([what]):
                if m not in self._figs:
                    self._figs[m] = targets.measure_ref(m)
            return dict(self._figs)


@pytest.fixture(scope="module")
def kit_ref():
    return KitReference()


@pytest.mark.parametrize("cell,what", TARGET_CASES, ids=[f"{c}-{w}" for c, w in TARGET_CASES])
def test_target(kit_ref, cell, what):
    """The target of report.TARGETS / DRIVE_LOADS measured freshly at report.TARGET_CORNER on the
    cell's extracted netlist (built fresh), beside the kit toggle flop measured by the same bench,
    judged by report.targets(); fclk,max and the chain decided at the target ratio times the kit's
    bracket (targets.py)."""
    ref = kit_ref.figures(what)
    mine = targets.measure(cell, what, ref=ref.get("fmax"))
    met, msg = targets.judge(cell, what, mine, ref)
    assert met, msg


def test_kit_fmax_reference_is_the_reports():
    """The low end of suite.REF_FMAX_BRACKET, where CI re-checks that the kit flop divides, is the fclk,max
    that `obtick report` measured for it (reports/data), so the two cannot drift apart; the high end lies
    within the bisection's tolerance above it."""
    import json
    from obtick.benches import suite
    d = json.loads((dut.build.ROOT / "reports" / "data" / "obt_div2_1.json").read_text())
    ref = d["corners"][targets.CORNER][targets.REF]["fmax"]
    assert ref["ok"] and ref["loads"] == 1 and ref["tol"] == fmax.TOL
    lo, hi = suite.REF_FMAX_BRACKET[targets.CORNER]
    assert lo == ref["fmax"] and lo < hi <= lo * (1 + fmax.TOL)


def _fmax_case(ok_lo, ok_hi, confirm=True, kit=(True, False), ratio=1.5, lo=1.6e9):
    hi = lo * (1 + fmax.TOL)
    ref = {"fmax": {"lo": lo, "hi": hi, "ok_lo": kit[0], "ok_hi": kit[1], "ok": kit[0] and not kit[1]}}
    conf = [(ratio * hi * k, confirm) for k in fmax.CONFIRM[1:]] if ok_lo and ok_hi else []
    mine = {"at_lo": ratio * lo, "ok_lo": ok_lo, "at_hi": ratio * hi, "ok_hi": ok_hi, "confirm": conf,
            "ok": all(ok for _, ok in conf), "met": (False if not ok_lo else True if ok_hi and confirm else None)}
    return mine, ref


def test_fmax_target_decision():
    """targets.judge on made-up bracket results: failing at the low end is an unmet target, dividing at the
    high end and the points below it a met one; undecided, a failing point below, or a kit bracket that no
    longer holds is no figure (BenchFailed), never a pass."""
    met, msg = targets.judge("obt_div2_1", "fmax", *_fmax_case(False, False))
    assert met is False and msg.startswith("fclk,max at slow: the cell fails at 2.400 GHz = 1.5x"), msg
    met, msg = targets.judge("obt_div2_2", "fmax_4x", *_fmax_case(False, False))
    assert met is False and msg.startswith("fclk,max into 4x load at slow: the cell fails"), msg
    met, msg = targets.judge("obt_div2_1", "fmax", *_fmax_case(True, True))
    assert met is True and "divides at 2.412 GHz = 1.5x the kit flop's high end and at the points below" in msg
    for case, words in ((_fmax_case(True, False), "not decided"),
                        (_fmax_case(True, True, confirm=False), "FAILED"),
                        (_fmax_case(False, False, kit=(True, True)), "kit toggle flop bracket FAILED"),
                        (_fmax_case(True, True, kit=(False, False)), "kit toggle flop bracket FAILED")):
        with pytest.raises(targets.BenchFailed, match=words):
            targets.judge("obt_div2_1", "fmax", *case)


def _chain_case(cell_lo, cell_hi=None, kit_lo=True, kit_hi=None, scan=True, ratio=1.5, k=0.83e9, m=0.02):
    met = False if not cell_lo else (scan if cell_hi else None)
    cell = {"at_lo": ratio * k * (1 - m), "ok_lo": cell_lo, "at_hi": ratio * k * (1 + m), "ok_hi": cell_hi}
    return {"word": 31, "cells": 4, "target_ratio": ratio, "kit_ref": k, "margin": m, "met": met,
            "kit": {"ok_lo": kit_lo, "ok_hi": kit_hi}, "kit_bracket_ok": kit_lo and not kit_hi, "cell": cell}, {}


def test_chain_target_decision():
    """targets.judge on made-up chain results: ours failing at the low end where the kit chain divides is
    below target without the high end run; met needs the kit chain failing at the high end; a kit chain that
    fails at the low end, or still divides at the high end, is no figure."""
    met, msg = targets.judge("obt_dm23_1", "chain", *_chain_case(False))
    assert met is False and msg.startswith("4-cell chain fclk,max at slow (word 31): our chain fails at 1.220 GHz")
    assert "it divides at 0.813 GHz, target" in msg, msg
    met, msg = targets.judge("obt_dm23_1", "chain", *_chain_case(True, True, kit_hi=False))
    assert met is True and "it divides at 0.813 GHz and fails at 0.847 GHz" in msg, msg
    for case in (_chain_case(False, kit_lo=False), _chain_case(True, True, kit_hi=True)):
        with pytest.raises(targets.BenchFailed, match="kit chain bracket FAILED"):
            targets.judge("obt_dm23_1", "chain", *case)


# ---- figures of the committed reports that fail, run again on the report's bench (rows of unmet.toml) ----

def test_div2en_energy_at_1ghz_slow_is_measured_on_a_dividing_cell():
    """reports/obt_div2en_1.md: the energy per cycle at 1 GHz, slow, comes from a run in which the cell does not
    divide (its fclk,max at slow is 0.995 GHz): the report's bench (suite.energy), one run."""
    from obtick.benches import suite
    e = suite.energy("obt_div2en_1", "slow", progress=lambda m: None)
    assert e["ok"], (f"energy per cycle at 1 GHz, slow: obt_div2en_1 did not divide at 1 GHz, so its "
                     f"{e['energy'] * 1e15:.1f} fJ is no figure ({e['summary']})")
    assert 1e-15 < e["energy"] < 1e-12, e


def test_ckrx_chain_sensitivity_at_654_mhz_slow_holds_above_its_minimum():
    """reports/obt_ckrx_1.md, `obtick sens obt_ckrx_1+obt_div2_1` at slow: at the report's fourth frequency
    (654 MHz) the bisected minimum amplitude divides but a re-check at 1.25x or 2x of it does not (the chain
    divides at a minimum only if it also divides above it); the report's bench (suite.sens), one frequency."""
    from obtick import measure
    from obtick.benches import sens, suite
    f = sens.parse_freqs(measure.DEFAULT_FREQS, measure.DEFAULT_POINTS)[3]
    s = suite.sens("obt_ckrx_1+obt_div2_1", "slow", [f], progress=lambda m: None)
    r = s["rows"][0]
    assert r["amp"] is not None, f"obt_ckrx_1+obt_div2_1 at slow, {f / 1e6:.0f} MHz: does not divide even at VDD/2"
    bad = [f"{a * 1e3:.1f} mV" for a, ok in r["checks"] if not ok]
    assert not bad, (f"input sensitivity of obt_ckrx_1+obt_div2_1 at slow, {f / 1e6:.0f} MHz: divides at "
                     f"{r['amp'] * 1e3:.1f} mV but the re-check FAILED at {', '.join(bad)}")


# ---- the npn13G2 ECL divide-by-2 of the later work: not built (rows ecl2-* of unmet.toml) ----
ECL = "obt_ecl2_1"
ECL_CORNERS = ("typ", "slow")


def kit_hbt_vce_max(device="npn13G2") -> float:
    """The rated collector-emitter voltage of a kit HBT: vce_max of its model card in the kit's
    sg13g2_hbt_mod.lib (1.6 V for npn13G2, the BVCEO target of the kit's process specification)."""
    import re
    from obtick import kit
    text = (kit.pdk_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    m = re.search(rf"^\.subckt\s+{device}\s.*?^\+\s*vce_max\s*=\s*([0-9.]+)", text, re.M | re.S | re.I)
    assert m, f"no vce_max for {device} in the kit's sg13g2_hbt_mod.lib"
    return float(m.group(1))


def _ecl_data():
    import json
    return dut.build.ROOT / "reports" / "data" / f"{ECL}.json", json


def test_ecl_stated_supply_has_headroom_below_the_hbt_bvceo():
    """Later work: a stated supply with headroom checked against the HBT's breakdown.  The cell states its
    supply (params['vcc_v']); at that supply the largest collector-emitter voltage of any of its HBTs,
    measured at typ and slow (reports/data, `obtick report`), stays at or below the kit's rated vce_max."""
    limit = kit_hbt_vce_max("npn13G2")
    assert 1.0 < limit < 5.0, limit
    from obtick import cells
    assert ECL in cells.CELLS, f"no stated supply for {ECL}: it is not in the cell registry (obtick.cells.CELLS)"
    vcc = cells.CELLS[ECL].params.get("vcc_v")
    assert vcc, f"no stated supply for {ECL}: its definition states no params['vcc_v']"
    path, json = _ecl_data()
    assert path.exists(), f"no measured headroom for {ECL}: {path.name} is not in reports/data"
    d = json.loads(path.read_text())
    for c in ECL_CORNERS:
        h = d["corners"][c][ECL]["headroom"]
        assert h["vcc"] == vcc, (c, h, vcc)
        assert h["vce_max"] <= limit, f"{ECL} at {c}, {vcc} V: VCE reaches {h['vce_max']} V, above {limit} V"


def test_ecl_measured_table_of_swing_current_and_fclk_max():
    """Later work: shipped with a measured table of swing, current and maximum clock, at typ and slow
    (reports/data/obt_ecl2_1.json, written by `obtick report`)."""
    path, json = _ecl_data()
    assert path.exists(), f"no measured table for {ECL}: reports/data/{path.name} is not there (`obtick report {ECL}`)"
    d = json.loads(path.read_text())
    for c in ECL_CORNERS:
        m = d["corners"][c][ECL]
        for what in ("swing", "current", "fmax"):
            assert m.get(what, {}).get("ok"), f"{ECL} at {c}: no {what} in the measured table"
