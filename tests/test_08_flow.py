"""Level 8: the obtick block through OpenROAD-flow-scripts, kit DRC, kit LVS (deep) and OpenSTA.

The flow runs once per session (module fixture) into flow.default_work() (outside the repo); a result from an earlier run
there is reused only when every input (block, SDC, config, LEF, GDS, CDL, Liberty, scripts)
hashes the same and it was a full run with the real Liberty (lib/).
Negative controls show that the instance check, the LVS check, the routing-DRC count and the
STA check can fail.

The router's pin access of each cell (seconds per cell, no block flow) is stage 03
(tests/test_03_pin_access.py), before the block.
"""
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from obtick import cells, flow, lvs
from tests.faults import flow as flowfault

WORK = flow.default_work()


# --------------------------------------------------------------------------- generation (fast)

def test_generated_block_and_sdc_are_current():
    assert flow.gen(check=True) == [], "run `obtick flow gen` (or `make -C flow gen`) and commit"


def test_the_sdc_sets_the_design_rule_limits():
    """The block's SDC sets the design-rule limits (max_transition, max_capacitance, max_fanout) and the
    input transition; a row of unmet.toml until it does, from the specification's values, and sign-off STA
    fails on a violation."""
    sdc = flow.SDC.read_text()
    missing = [c for c in ("set_max_transition", "set_max_capacitance", "set_max_fanout", "set_input_transition")
               if c not in sdc]
    assert not missing, f"the block's SDC does not set {', '.join(missing)}"


def test_plan_instantiates_every_cell_with_every_pin():
    p = flow.plan()
    assert {i.cell for i in p.insts} == set(cells.CELLS)
    for i in p.insts:
        assert list(i.conns) == list(cells.get(i.cell).pins), i.name
    text = flow.BLOCK_V.read_text()
    for c in cells.CELLS:
        assert f"  {c} u_" in text, c


@dataclass
class FakeCell:
    name: str
    pins: dict


FAKE = [FakeCell("obt_ckrx_1", {"Y": "output", "A": "input"}),
        FakeCell("obt_div2_1", {"Q": "output", "CLK": "input"}),
        FakeCell("obt_div2r_1", {"Q": "output", "CLK": "input", "RESET_B": "input"}),
        FakeCell("obt_div2en_1", {"Q": "output", "CLK": "input", "EN": "input"}),
        FakeCell("obt_dm23_1", {"MODOUT": "output", "FOUT": "output", "CLK": "input",
                                "P": "input", "MODIN": "input"}),
        FakeCell("obt_dm45_1", {"Q": "output", "CLK": "input", "MODE": "input"}),
        FakeCell("obt_ckinv_1", {"Y": "output", "A": "input"}),
        FakeCell("obt_divbuf_4", {"X": "output", "A": "input"})]


def test_plan_is_generic_over_the_families(tmp_path):
    """The families being added (receiver, chain, control pins, buffers, inverters) get the intended roles."""
    p = flow.plan(FAKE)
    by = {i.name: i for i in p.insts}
    assert {i.cell for i in p.insts} == {c.name for c in FAKE}
    rx = by["u_obt_ckrx_1"]
    assert rx.conns["A"] == "clk"
    ck0 = rx.conns["Y"]
    chain = [by[f"u_chain{s}_obt_dm23_1"] for s in range(flow.CHAIN_STAGES)]
    assert chain[0].conns["CLK"] == ck0
    for a, b in zip(chain, chain[1:]):
        assert b.conns["CLK"] == a.conns["FOUT"] and a.conns["MODIN"] == b.conns["MODOUT"]
    assert chain[-1].conns["MODIN"].startswith("cfg[")
    assert by["u_obt_div2r_1"].conns["RESET_B"].startswith("cfg[")
    assert by["u_obt_div2en_1"].conns["EN"].startswith("cfg[")
    assert by["u_obt_dm45_1"].conns["MODE"].startswith("cfg[")
    for drv in ("u_obt_divbuf_4", "u_obt_ckinv_1"):           # clock buffer and inverter alike
        assert by[drv].conns["A"] == chain[-1].conns["FOUT"]
    # each drives a ckout port with the clock it takes (in the cell list's order)
    assert p.ckout == [(by[i].conns[pin], chain[-1].conns["FOUT"]) for i, pin in
                       (("u_obt_ckinv_1", "Y"), ("u_obt_divbuf_4", "X"))]
    gen = {g[0]: g for g in p.gen_clocks}
    assert gen[by["u_obt_dm45_1"].conns["Q"]][4] == 4
    assert gen[chain[1].conns["FOUT"]][4] == 2
    assert all(i.conns["MODOUT"] not in gen for i in chain)
    # every clock output is monitored; the data output of stage 0 leaves on dout
    assert len(p.monitors) == len(p.gen_clocks) + 2        # + receiver and buffer outputs (not the inverter's)
    assert flow.unmonitored(p) == [("u_obt_ckinv_1", "Y")]
    assert p.dout == [(chain[0].conns["MODOUT"], chain[0].ck_clock)]
    # the Verilog is accepted by Yosys with the cells as black boxes
    stubs = "".join(f"(* blackbox *) module {c.name}(" + ", ".join(c.pins) + ");"
                    + "".join(f" {d} {n};" for n, d in c.pins.items()) + " endmodule\n" for c in FAKE)
    v = tmp_path / "fake_block.v"
    v.write_text(stubs + flow.render_verilog(p))
    r = subprocess.run(["yosys", "-q", "-p", f"read_verilog {v}; hierarchy -check -top obtick_block; "
                        "proc; check -assert"], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    sdc = flow.render_sdc(p)
    assert sdc.count("create_generated_clock") == len(p.gen_clocks)


def test_an_inverter_may_be_routed_as_its_clones_and_nothing_else_may():
    """ORFS clones a clock inverter next to its loads (repair_clock_inverters) and drops the original: the
    checks take u_obt_ckinv_1_<n> of the same master for it; a buffer's clone, a clone of another master or a
    name that merely starts alike is no stand-in."""
    p = flow.plan()
    routed = {i.name: i.cell for i in p.insts if i.name != "u_obt_ckinv_1"}
    assert flow.routed_names(p, {**routed, "u_obt_ckinv_1_37": "obt_ckinv_1"})["u_obt_ckinv_1"] == ["u_obt_ckinv_1_37"]
    assert flow.routed_names(p, {**routed, "u_obt_ckinv_1_3": "obt_ckinv_1", "u_obt_ckinv_1_40": "obt_ckinv_1"}
                             )["u_obt_ckinv_1"] == ["u_obt_ckinv_1_3", "u_obt_ckinv_1_40"]
    assert flow.routed_names(p, {**routed, "u_obt_ckinv_1_37": "obt_divbuf_4"})["u_obt_ckinv_1"] == []
    assert flow.routed_names(p, {**routed, "u_obt_ckinv_1_x": "obt_ckinv_1"})["u_obt_ckinv_1"] == []
    no_buf = {k: v for k, v in routed.items() if k != "u_obt_divbuf_4"}
    assert flow.routed_names(p, {**no_buf, "u_obt_divbuf_4_3": "obt_divbuf_4"})["u_obt_divbuf_4"] == []
    insts = {n: {"master": m, "status": "PLACED"} for n, m in {**routed, "u_obt_ckinv_1_37": "obt_ckinv_1"}.items()}
    pins = [{"inst": n, "pin": q, "net": "x", "terms": 2, "wired": True}
            for i in p.insts for n in ([i.name] if i.name in insts else ["u_obt_ckinv_1_37"]) for q in i.conns]
    pins += [{"inst": n, "pin": q, "net": q, "terms": -1, "wired": True} for n in insts for q in ("VDD", "VSS")]
    assert flow.check_instances(p, insts, pins) == []
    unpowered = [q if q["inst"] != "u_obt_ckinv_1_37" or q["terms"] != -1 else {**q, "net": "-"} for q in pins]
    assert flow.check_instances(p, insts, unpowered) == ["supply pin u_obt_ckinv_1_37/VDD is on net -, not VDD",
                                                         "supply pin u_obt_ckinv_1_37/VSS is on net -, not VSS"]


def test_every_clock_output_clocks_a_register_in_the_block():
    """A library user clocks registers from every clock output; the block does so for each one (row
    block-inverted-clock-register of unmet.toml while an inverter's output clocks none)."""
    missing = flow.unmonitored(flow.plan())
    assert not missing, ("no register in the block is clocked by " +
                         ", ".join(f"{i}/{pin}" for i, pin in missing))


def test_plan_refuses_a_clocked_family_without_ratio():
    with pytest.raises(flow.FlowError, match="DIVIDE_BY"):
        flow.plan([FakeCell("obt_div7_1", {"Q": "output", "CLK": "input"})])


def test_route_violation_count(tmp_path):
    """The count of a report OpenDB's marker writer made (tests/cases/fail_closed/route_drc.rpt); a missing, cut
    or garbled report is tests/test_04_fail_closed.py's."""
    tmp = tmp_path
    (tmp / "empty.rpt").write_text("")
    assert flow.route_violations(tmp / "empty.rpt") == 0
    assert flow.route_violations(flow.ROOT / "tests" / "cases" / "fail_closed" / "route_drc.rpt") == 2
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp / "missing.rpt")


def test_work_home_is_outside_the_repo_and_flow_home(monkeypatch, tmp_path):
    monkeypatch.delenv("OBTICK_FLOW_WORK", raising=False)
    w = flow.default_work()
    assert flow.ROOT not in w.parents and flow.check_work(w) == w
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs" / "flow"))
    for bad in (flow.ROOT / "build" / "flow", flow.ROOT, flow.ROOT.parent, tmp_path / "orfs" / "flow" / "w",
                tmp_path / "orfs"):
        with pytest.raises(flow.FlowError, match="must be outside"):
            flow.check_work(bad)
    monkeypatch.setenv("OBTICK_FLOW_WORK", str(tmp_path / "mine"))
    assert flow.default_work() == (tmp_path / "mine").resolve()


def test_run_refuses_to_delete_a_foreign_work_folder(tmp_path):
    (tmp_path / "precious.txt").write_text("x")
    with pytest.raises(flow.FlowError, match="not deleting"):
        flow.run_flow(work=tmp_path, cores=1)
    assert (tmp_path / "precious.txt").exists()


# --------------------------------------------------------------------------- the real flow

@pytest.fixture(scope="module")
def result():
    flow.lib_files(flow.LIB_DIR)            # the real Liberty is required (no provisional one)
    old = flow.reusable(WORK, flow.LIB_DIR)  # the last full run of the same inputs, its sign-off folder its own
    if old is not None:
        return old
    res = flow.run_flow(work=WORK)
    print(flow.summary(res))
    return res


def test_flow_uses_real_liberty(result):
    assert not result["provisional_lib"]
    assert Path(result["lib_dir"]) == flow.LIB_DIR.resolve()


def test_routing_has_no_violations(result):
    assert result["route_violations"] == 0


def test_every_obtick_cell_is_placed_and_routed(result):
    assert result["instance_problems"] == []
    assert set(result["obtick_instances"].values()) == set(cells.CELLS)
    names = flow.routed_names(flow.plan(), result["obtick_instances"])
    assert all(names.values()), names                          # each planned instance, or its clones
    assert set(result["obtick_instances"]) == {n for ns in names.values() for n in ns}


def test_kit_drc_clean(result):
    assert result["drc"]["errors"] == {} and result["drc"]["rc"] == 0


def test_routed_cdl_has_fillers_and_decaps(result, tmp_path):
    """Kit LVS covers the filler and decap cells: they are in the routed CDL it compares."""
    assert flow.filler_problems(result["fillers"]) == []
    cdl = WORK / "signoff" / f"{flow.TOP}.cdl"
    assert flow.filler_counts(cdl) == result["fillers"]
    no_decap = tmp_path / "no_decap.cdl"      # negative control: a CDL written without decaps
    no_decap.write_text("".join(l for l in cdl.read_text().splitlines(True) if "decap" not in l))
    assert flow.filler_problems(flow.filler_counts(no_decap)) == [
        "the routed CDL has no sg13g2_decap_* instance (FILL_CELLS)"]


def test_kit_lvs_matches(result):
    assert result["lvs_match"] is True


def test_sta_typ_and_slow(result):
    for corner in flow.STA_CORNERS:
        s = result["sta"][corner]
        assert s["problems"] == [] and s["unconstrained"] == [], corner
        assert s["clocks"] == 1 + len(flow.plan().gen_clocks), corner
        assert s["wns_setup"] >= 0 and s["wns_hold"] >= 0, (corner, s)


def test_flow_home_untouched(result):
    assert result["flow_home_touched"] == []


def test_no_problem_at_all(result):
    assert result["problems"] == [] and result["ok"]


# --------------------------------------------------------------------------- negative controls

def test_instance_check_catches_a_missing_instance_and_an_unrouted_pin(result):
    insts, pins = flow.parse_odb_report(WORK / "signoff" / "obtick_insts.txt")
    p = flow.plan()
    assert flow.check_instances(p, insts, pins) == []
    victim = p.insts[-1].name
    insts2 = {k: v for k, v in insts.items() if k != victim}
    first_sig = next(q for q in pins if q["terms"] >= 0 and q["inst"] != victim)
    pins2 = [dict(q, wired=False) if q is first_sig else q for q in pins if q["inst"] != victim]
    sup = next(k for k, q in enumerate(pins2) if q["terms"] == -1)
    pins2[sup] = dict(pins2[sup], net="-")               # a supply pin left off the power net
    probs = flow.check_instances(p, insts2, pins2)
    assert any(victim in x and "missing" in x for x in probs), probs
    assert any("no routed wire" in x for x in probs), probs
    assert any(x.startswith("supply pin") for x in probs), probs


def test_lvs_check_catches_a_swapped_connection(result, tmp_path):
    sign = WORK / "signoff"
    neg = tmp_path
    victim = flow.plan().insts[0].name
    what = flowfault.lvs_damage(sign / f"{flow.TOP}.cdl", neg / "damaged.cdl", victim)
    full = neg / "full.cdl"
    full.write_text((sign / "masters.cdl").read_text() + "\n" + (neg / "damaged.cdl").read_text())
    gds = flow.Run(WORK).final["gds"]
    r = lvs.run(gds, full, flow.TOP, neg / "lvs", deep=True)
    assert r["match"] is False, what
    # and the mismatch is the damaged instance (meaningful even if the real LVS failed too)
    mism = flow.lvs_mismatches(next((neg / "lvs").glob("*.lvsdb")), limit=10000)
    assert any(victim.upper() in x.upper() and x.strip().startswith("instance") for x in mism), mism


def test_sta_check_catches_missing_generated_clocks(result, tmp_path):
    neg = tmp_path
    sdc = neg / "no_generated.sdc"
    sdc.write_text("".join(l for l in flow.SDC.read_text().splitlines(True)
                           if not l.startswith("create_generated_clock") and "-clock u_" not in l))
    s = flow.sta_corner(flow.Run(WORK), "typ", flow.LIB_DIR, neg / "sta", sdc=sdc)
    assert s["unconstrained"], s          # the divided-clock outputs are no longer timed


def test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell(result, tmp_path):
    from obtick import drc
    gds = tmp_path / "damaged.gds"
    cell, what = flowfault.drc_damage(flow.Run(WORK).final["gds"], gds)
    assert cell.startswith("obt_")
    d = drc.run(gds, flow.TOP, tmp_path / "drc")
    assert d["rc"] == 1, what
    for rule in what:                 # each damage is found, by its own rule
        assert d["errors"].get(rule, 0) >= 1, (rule, what, d["errors"])
