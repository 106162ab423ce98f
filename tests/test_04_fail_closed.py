"""Level 4: the flow-level gates fail closed -- routing DRC, sign-off and synthesis OpenSTA, the block's kit
LVS, synthesis equivalence, Liberty parse and compare, ngspice output and its measurement, the list of unmet
figures.

For each gate its input is given intact (it passes), removed, and garbled (cut short, another format, its
verdict line cut): removed or garbled, the gate fails with ONE line that names the file and what was missing,
never a pass, a zero or a skip.  The inputs are real outputs of the tools, cut down and committed in
tests/cases/fail_closed/ (no block flow runs here):
  route_drc.rpt          OpenDB's marker writer (the writer of detailed_route -output_drc), two violations
  route_log.txt          ORFS 5_2_route.log of the block, cut to detailed_route's counts and closing line
                         (it ended with 0)
  sta_result_typ.txt     flow/sta.tcl's result.txt of the routed block at typ (a block run of 2026-12-20;
                         written again from a block run's signoff/sta_typ/result.txt when the plan changes)
  block_lvs_log.txt, block_lvs_console.txt   kit LVS of the routed block: KLayout's log and run_lvs.py's console
  toggles_kit.sta_typ_log.txt           synth/sta.tcl on tests/test_09's toggle-flop case, kit cells
  toggles_pdr_log.txt, toggles_vvp_log.txt   yosys-abc pdr and Icarus on the same case
  obtick_typ_ckinv.lib   lib/obtick_typ_1p20V_25C.lib cut to its header and obt_ckinv_1
  rc.cir, rc_out.dat     an ngspice deck with the benches' wrdata settings and its output, cut to 40 rows
WORK and WORK_HOME stand for the run folders the tools wrote in.  The logs are committed as *_log.txt (.gitignore
hides *.log).
"""
import datetime
import importlib.util
import io
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from obtick import corners, flow, kit, libcompare as LC, libkit, liberty, lvs, rundir, spice, synth, unmet
from obtick.benches import criterion
from obtick.benches import run as brun
from obtick.charlib import sta as csta

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fail_closed"


def one_line(exc_info, *words):
    """The failure is one non-empty line naming each of `words`."""
    msg = str(exc_info.value).strip()
    assert msg and "\n" not in msg, f"not one line: {msg!r}"
    for w in words:
        assert w in msg, f"{w!r} not in {msg!r}"
    return msg


def text(name):
    return (CASES / name).read_text()


# --------------------------------------------------------------------------- routing DRC (obtick/flow.py)
def test_routing_drc_intact_report_counts_its_violations(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(text("route_log.txt").replace("Number of violations = 0.", "Number of violations = 2."))
    assert flow.route_violations(CASES / "route_drc.rpt", log) == 2
    clean = tmp_path / "5_route_drc.rpt"
    clean.write_text("")                       # a clean route writes an empty report; its log ends with 0
    assert flow.route_violations(clean, CASES / "route_log.txt") == 0


@pytest.mark.parametrize("gone, words", [("report", ["no routing DRC report", "5_route_drc.rpt"]),
                                         ("log", ["5_2_route.log", "is missing"])])
def test_routing_drc_removed_input_fails(tmp_path, gone, words):
    rpt, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    rpt.write_text("")
    log.write_text(text("route_log.txt"))
    (rpt if gone == "report" else log).unlink()
    with pytest.raises(flow.FlowError) as e:
        flow.route_violations(rpt, log)
    one_line(e, *words)


ROUTE_GARBLED = {
    # the report cut after the last violation's srcs line: its bbox line is gone
    "cut inside a violation": (lambda r, l: (r[:r.rindex("\tbbox")], l), "ends inside the violation"),
    "a line of another format": (lambda r, l: (r + "Segmentation fault (core dumped)\n", l), "is not part of a violation"),
    "a KLayout report instead": (lambda r, l: ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n', l),
                                 "is not part of a violation"),
    "srcs outside a violation": (lambda r, l: ("\tsrcs: net:clk\n" + r, l), "outside any violation"),
    "the log cut before the router finished": (lambda r, l: (r, l[:l.rindex("[INFO DRT-0199]")]),
                                               "states no final Number of violations"),
    "the log's closing count lost": (lambda r, l: (r, "".join(x for x in l.splitlines(True)
                                                               if "violations = 2." not in x)), "ends with 9"),
    "an emptied report, the log says 2": (lambda r, l: ("", l.replace("violations = 0.", "violations = 2.")),
                                          "lists 0 violations"),
}


@pytest.mark.parametrize("how", list(ROUTE_GARBLED))
def test_routing_drc_garbled_input_fails(tmp_path, how):
    fn, words = ROUTE_GARBLED[how]
    r, l = fn(text("route_drc.rpt"), text("route_log.txt").replace("violations = 0.", "violations = 2."))
    rpt, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    rpt.write_text(r)
    log.write_text(l)
    with pytest.raises(flow.FlowError) as e:
        flow.route_violations(rpt, log)
    one_line(e, words)


# --------------------------------------------------------------------------- sign-off STA (obtick/flow.py, flow/sta.tcl)
def sta_expected(result):
    """The pins and clocks the plan says sign-off STA must time, under the routed names the result names (an
    inverting clock driver may be routed as its clones, flow.routed_names)."""
    p = flow.plan()
    by = {i.name: i.cell for i in p.insts}
    masters = {}
    for n in {l.split()[1].split("/")[0] for l in result.splitlines() if l.startswith("PIN ")}:
        base = n if n in by else re.sub(r"_\d+$", "", n)
        if base in by:
            masters[n] = by[base]
    return flow.expected_sta(p, masters)


def test_signoff_sta_intact_result_passes():
    res = text("sta_result_typ.txt")
    pins, clocks = sta_expected(res)
    s = flow.parse_sta(res, "sta_result_typ.txt", pins, clocks)
    assert s["problems"] == [] and s["unconstrained"] == [] and s["clocks"] == clocks
    assert s["obtick_pins"] == len(pins) == len(s["pins"]) and set(s["pins"]) == pins
    assert flow.slack_problems("typ", s) == []


def test_signoff_sta_removed_result_fails(tmp_path):
    with pytest.raises(flow.FlowError) as e:
        flow.parse_sta("", "result.txt", *sta_expected(text("sta_result_typ.txt")))
    one_line(e, "result.txt", "wns_setup", "OBTICK_PINS")


def _drop_pin(t):
    pin = next(l for l in t.splitlines() if l.startswith("PIN "))
    n = int(re.search(r"^OBTICK_PINS (\d+)", t, re.M).group(1))
    return t.replace(pin + "\n", "").replace(f"OBTICK_PINS {n}", f"OBTICK_PINS {n - 1}"), pin.split()[1]


STA_GARBLED = {
    "the closing line cut": (lambda t: t[:t.rindex("OBTICK_PINS")], "no OBTICK_PINS"),
    "cut in the middle": (lambda t: t[:len(t) // 2], "no OBTICK_PINS"),
    "a planned pin not checked": (lambda t: _drop_pin(t)[0], "not checked"),
    "no pin checked": (lambda t: "".join(l for l in t.splitlines(True) if not l.startswith(("PIN", "OBTICK")))
                       + "OBTICK_PINS 0\n", "no obtick pin was checked"),
    "a number garbled": (lambda t: re.sub(r"^wns_setup (\S+)", r"wns_setup \1.7", t, flags=re.M), "not understood"),
    "the synthesis log instead": (lambda t: text("toggles_kit.sta_typ_log.txt"), "not understood"),
}


@pytest.mark.parametrize("how", list(STA_GARBLED))
def test_signoff_sta_garbled_result_fails(how):
    fn, words = STA_GARBLED[how]
    pins, clocks = sta_expected(text("sta_result_typ.txt"))
    with pytest.raises(flow.FlowError) as e:
        flow.parse_sta(fn(text("sta_result_typ.txt")), "result.txt", pins, clocks)
    msg = one_line(e, "result.txt", words)
    if how == "a planned pin not checked":
        assert _drop_pin(text("sta_result_typ.txt"))[1] in msg


def test_signoff_sta_a_lost_clock_is_a_problem():
    t = text("sta_result_typ.txt")
    pins, clocks = sta_expected(t)
    s = flow.parse_sta(re.sub(r"^CLOCKS \d+", "CLOCKS 1", t, flags=re.M), "result.txt", pins, clocks)
    assert s["problems"] == [f"1 clocks defined, the plan has {clocks} (the clock and one generated clock per "
                             f"divider clock output)"]


# --------------------------------------------------------------------------- synthesis STA (obtick/synth.py, synth/sta.tcl)
def test_synth_sta_intact_log_passes():
    r = synth.parse_sta(text("toggles_kit.sta_typ_log.txt"), "toggles_kit.sta_typ.log")
    assert (r["slack"], r["hold"], r["generated"], r["endpoints"]) == (0.6028, 0.1107, 1, 21)
    assert r["pulse"] is not None


SYNTH_STA_GARBLED = {
    "removed": (lambda t: "", "0 'obtick: generated clocks' lines"),
    "the endpoint line cut": (lambda t: t.replace("obtick: endpoints timed 21 of 21\n", ""), "endpoints timed' lines"),
    "cut after the slacks": (lambda t: t[:t.index("obtick: endpoints")], "endpoints timed' lines"),
    "an endpoint not timed": (lambda t: t.replace("obtick: endpoints timed 21 of 21",
                                                  "obtick: untimed endpoint _25_/D\nobtick: endpoints timed 20 of 21"),
                              "1 of 21 endpoints not timed (_25_/D)"),
    "no endpoint": (lambda t: t.replace("timed 21 of 21", "timed 0 of 0"), "no endpoint"),
    "no path timed": (lambda t: t.replace("worst slack max 0.6028", "worst slack max INF"), "no path timed"),
    "a slack garbled": (lambda t: t.replace("worst slack min 0.1107", "worst slack min 0.11.07"), "not a number"),
    "an OpenSTA error": (lambda t: "Error: sta.tcl, 12 cannot open 'x.lib'.\n" + t, "reported an error"),
    "the sign-off result instead": (lambda t: text("sta_result_typ.txt"), "lines, not one"),
}


@pytest.mark.parametrize("how", list(SYNTH_STA_GARBLED))
def test_synth_sta_removed_or_garbled_log_fails(how):
    fn, words = SYNTH_STA_GARBLED[how]
    with pytest.raises(synth.SynthError) as e:
        synth.parse_sta(fn(text("toggles_kit.sta_typ_log.txt")), "toggles_kit.sta_typ.log")
    one_line(e, "toggles_kit.sta_typ.log", words)


# --------------------------------------------------------------------------- Liberty STA against ngspice (obtick/libreport.py)
@pytest.fixture(scope="module")
def lib_sta(tmp_path_factory):
    c = corners.get("typ")
    return csta.run(c, liberty.lib_path(c), tmp_path_factory.mktemp("lib_sta"), 0.05, 0.01)


def test_liberty_sta_intact_output_times_every_path(lib_sta):
    out, delays = lib_sta
    assert sum(len(v) for v in delays.values()) == len(csta.expected_paths())


@pytest.mark.parametrize("how", ["removed", "cut in the middle", "a path block garbled"])
def test_liberty_sta_removed_or_garbled_output_fails(lib_sta, how):
    out = lib_sta[0]
    bad = {"removed": "", "cut in the middle": out[:len(out) // 2],
           "a path block garbled": out.replace("@@path ", "@@path x ", 1)}[how]
    with pytest.raises(RuntimeError) as e:
        csta.parse_paths(bad, "sta.log")
    one_line(e, "sta.log", "path block")


# --------------------------------------------------------------------------- block LVS (obtick/flow.py, obtick/lvs.py)
STAMP = int(datetime.datetime(2026, 12, 20, 0, 3, 27, tzinfo=datetime.timezone.utc).timestamp())   # the run's start


def test_block_lvs_intact_log_is_a_match():
    assert lvs.verdict(text("block_lvs_log.txt"), text("block_lvs_console.txt"), STAMP) is True


LVS_GARBLED = {
    "removed log": lambda g, c: ("", c),
    "removed console": lambda g, c: (g, ""),
    "the verdict line cut": lambda g, c: ("".join(l for l in g.splitlines(True) if "Netlists match" not in l), c),
    "cut before the verdict": lambda g, c: (g[:g.index("INFO : Congratulations")], c),
    "the summary cut": lambda g, c: (g, c[:c.index("| Outcome")]),
    "another format": lambda g, c: (text("route_log.txt"), c),
}


@pytest.mark.parametrize("how", list(LVS_GARBLED))
def test_block_lvs_removed_or_garbled_log_fails(how):
    g, c = LVS_GARBLED[how](text("block_lvs_log.txt"), text("block_lvs_console.txt"))
    with pytest.raises(kit.KitError) as e:
        lvs.verdict(g, c, STAMP, " for obtick_block")
    one_line(e, "obtick_block")


@pytest.mark.parametrize("how", ["removed", "garbled"])
def test_block_lvs_of_a_removed_or_garbled_layout_is_no_verdict(tmp_path, how):
    """The flow's LVS step (flow.block_lvs, the kit's run_lvs.py) on a layout that is not there or not GDS:
    no verdict, one problem line, never a match."""
    gds = tmp_path / "6_final.gds"
    if how == "garbled":
        gds.write_bytes(b"not a layout\n")
    cdl = tmp_path / "obtick_block_lvs.cdl"
    cdl.write_text(".SUBCKT obtick_block clk\n.ENDS\n")
    match, problems, mism = flow.block_lvs(gds, cdl, tmp_path / "lvs")
    assert match is None and mism is None and len(problems) == 1, problems
    assert problems[0].startswith("kit LVS gave no verdict: ") and "\n" not in problems[0], problems


# --------------------------------------------------------------------------- synthesis equivalence (obtick/synth.py)
AIG = "WORK/toggles_miter.aig"


def test_equivalence_intact_outputs_pass():
    f = synth.formal_verdict(text("toggles_pdr_log.txt"), AIG)
    assert f.ok and "proved" in f.detail, f.detail
    i = synth.icarus_verdict(text("toggles_vvp_log.txt"), 3000)
    assert i.ok and i.detail.startswith("3000 cycles, 6000 compares, 0 mismatches, 0 X"), i.detail


FORMAL_GARBLED = {
    "removed": (lambda t: "", "does not start with the command"),
    "the verdict line cut": (lambda t: t.replace("Property proved.", ""), "undecided"),
    "cut before the verdict": (lambda t: t[:t.index("Verification")], "undecided"),
    "another miter's output": (lambda t: t.replace("toggles_miter.aig", "ripple_16_miter.aig"), "not this run's"),
    "an error reading the miter": (lambda t: t.replace("Invariant", "Cannot open input file \"x.aig\".\nInvariant", 1),
                                   "error reading"),
    "a counter-example beside the proof": (lambda t: t + "Output 0 of miter \"m\" was asserted in frame 3.\n",
                                           "counter-example"),
}


@pytest.mark.parametrize("how", list(FORMAL_GARBLED))
def test_formal_equivalence_removed_or_garbled_output_fails(how):
    fn, words = FORMAL_GARBLED[how]
    f = synth.formal_verdict(fn(text("toggles_pdr_log.txt")), AIG)
    assert not f.ok and words in f.detail and "\n" not in f.detail, f.detail


ICARUS_GARBLED = {
    "removed": (lambda t: "", "0 RESULT lines"),
    "the verdict line cut": (lambda t: t.split("\n", 1)[1], "0 RESULT lines"),
    "cut inside the verdict line": (lambda t: t[:t.index(" mismatches")], "0 RESULT lines"),
    "two runs' lines": (lambda t: t + t, "2 RESULT lines"),
    "fewer cycles than asked": (lambda t: t.replace("cycles=3000", "cycles=2000"), "2000 cycles of 3000"),
}


@pytest.mark.parametrize("how", list(ICARUS_GARBLED))
def test_simulation_equivalence_removed_or_garbled_output_fails(how):
    fn, words = ICARUS_GARBLED[how]
    c = synth.icarus_verdict(fn(text("toggles_vvp_log.txt")), 3000)
    assert not c.ok and words in c.detail and "\n" not in c.detail, c.detail


def test_a_tool_that_writes_no_output_fails_and_no_earlier_output_is_read(tmp_path):
    """synth._run removes the files a run must write before it starts and requires them after: a tool that
    exits 0 without writing one is a failure, and a file of an earlier run is never read as this run's."""
    stale = tmp_path / "x_miter.aig"
    stale.write_text("an earlier run's miter\n")
    with pytest.raises(synth.SynthError) as e:
        synth._run([sys.executable, "-c", "pass"], tmp_path / "x_miter.log", env=dict(os.environ),
                   outputs=[stale])
    one_line(e, "exited 0 but wrote no x_miter.aig")
    assert not stale.exists()
    made = synth._run([sys.executable, "-c", f"open({str(stale)!r}, 'w').write('1')"], tmp_path / "x_miter.log",
                      env=dict(os.environ), outputs=[stale])
    assert made == "" and stale.read_text() == "1"


# --------------------------------------------------------------------------- Liberty parse and compare
def test_liberty_intact_snippet_parses_and_equals_itself():
    t = text("obtick_typ_ckinv.lib")
    flat = LC.flatten(t)
    assert flat["obt_ckinv_1/area"] == 5.4432 and len(flat) > 200
    assert "obt_ckinv_1/Y/timing(A,combinational)/cell_rise[6][6]" in flat
    assert LC.regen_differences(t, t) == []


def _cut_values_row(t):
    """One row of the first values table removed (a 7x7 table left with 6 rows)."""
    lines = t.splitlines(True)
    k = next(i for i, l in enumerate(lines) if l.strip().startswith("values (")) + 1
    return "".join(lines[:k] + lines[k + 1:])


LIB_GARBLED = {
    "removed": (lambda t: "", "no library group"),
    "cut short": (lambda t: t[:len(t) * 3 // 5], "cut short"),
    "a table's values cut": (_cut_values_row, "do not fill its index"),
    "the cell removed": (lambda t: t[:t.index("  cell (")] + "}\n", "holds no cell group"),
    "a stray brace": (lambda t: t + "}\n", "no group open"),
    "another format": (lambda t: text("route_drc.rpt"), "Liberty syntax"),
}


@pytest.mark.parametrize("how", list(LIB_GARBLED))
def test_liberty_removed_or_garbled_text_fails(how):
    fn, words = LIB_GARBLED[how]
    bad = fn(text("obtick_typ_ckinv.lib"))
    with pytest.raises(ValueError) as e:
        LC.flatten(bad)
    one_line(e, words)
    # the compare of a committed corner with its regeneration names it, never equal
    diff = LC.regen_differences(text("obtick_typ_ckinv.lib"), bad)
    assert any(d.startswith("the regenerated file does not parse as Liberty: ValueError") for d in diff), diff
    with pytest.raises(ValueError, match="does not parse as Liberty"):
        liberty.seeds(bad, ["obt_ckinv_1"], {"constraint": [0.1]})


def test_kit_liberty_header_intact_removed_and_garbled():
    c = corners.get("typ")
    kit_text = libkit.path(c).read_text()
    head = libkit.parse_header(kit_text)
    liberty.check_kit(c, head)
    assert libkit.DELAY in head["axes"] and head["nom"]["voltage"] == c.vdd
    cut_group = kit_text[:kit_text.index("  lu_table_template")] + "  lu_table_template (x) {\n  cell (a) {\n"
    for bad, words in (("", "no 'library (' group"),
                       (kit_text[:kit_text.index("\n  cell (")], "cut short"),
                       (cut_group, "has no closing"),
                       (re.sub(r'index_1 \("[^"]*"\)', 'index_1 ("0.1, x")', kit_text, count=1),
                        "not a quoted list of numbers")):
        with pytest.raises(ValueError) as e:
            libkit.parse_header(bad)
        one_line(e, words)
    thin = dict(head, attrs=[a for a in head["attrs"] if not a[0].startswith("slew_lower")])
    with pytest.raises(kit.KitError) as e:
        liberty.check_kit(c, thin)
    one_line(e, libkit.path(c).name, "slew_lower_threshold_pct_rise")


# --------------------------------------------------------------------------- ngspice output and its measurement
def test_ngspice_intact_output_is_read(tmp_path):
    d = spice.read_wrdata(CASES / "rc_out.dat")
    assert sorted(d) == ["time", "v(in)", "v(out)"] and len(d["time"]) == 40
    r = spice.run(text("rc.cir"), tmp_path / "rc")
    assert sorted(r.data) == ["time", "v(in)", "v(out)"] and r.data["time"][-1] == pytest.approx(1e-10)
    assert r.data["v(out)"][-1] > 0.9 * r.data["v(in)"][-1]


def test_ngspice_removed_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError) as e:
        spice.read_wrdata(tmp_path / "out.dat")
    one_line(e, "out.dat", "no wrdata file")
    with pytest.raises(spice.SpiceError) as e:        # a deck that writes no data: ngspice exits 0
        spice.run(text("rc.cir").replace("wrdata out.dat v(in) v(out)\n", ""), tmp_path / "nodata")
    one_line(e, "wrote no out.dat")


def _nan_row(t, k):
    """Row k's last value made 'nan' (what ngspice writes when a simulation diverged)."""
    lines = t.splitlines(True)
    lines[k] = re.sub(r"\S+(\s*)$", r"nan\1", lines[k])
    return "".join(lines)


WRDATA_GARBLED = {
    "empty": (lambda t: "", "empty wrdata file"),
    "the names only": (lambda t: t.splitlines(True)[0], "0 sample(s)"),
    "cut inside a row": (lambda t: t[:len(t) // 2].rstrip().rsplit(" ", 1)[0] + "\n", "malformed wrdata"),
    "the names line cut": (lambda t: "".join(t.splitlines(True)[1:]), "not the vector names"),
    "a value not a number": (lambda t: _nan_row(t, 5), "not finite"),
    "rows out of order": (lambda t: "".join([t.splitlines(True)[0]] + t.splitlines(True)[1:][::-1]), "time column goes back"),
    "another format": (lambda t: text("sta_result_typ.txt"), "first line is not the vector names"),
}


@pytest.mark.parametrize("how", list(WRDATA_GARBLED))
def test_ngspice_garbled_output_fails(tmp_path, how):
    fn, words = WRDATA_GARBLED[how]
    f = tmp_path / "out.dat"
    f.write_text(fn(text("rc_out.dat")))
    with pytest.raises(spice.SpiceError) as e:
        spice.read_wrdata(f)
    one_line(e, "out.dat", words)


def test_a_characterization_raw_file_intact_removed_and_cut(tmp_path):
    """The binary raw file a characterization session writes (charlib/raw.py): read whole; removed or cut
    short it fails in one line naming the file, never a shorter waveform."""
    from obtick.charlib import raw
    deck = text("rc.cir").replace("set wr_singlescale\n", "set filetype=binary\n").replace(
        "wrdata out.dat v(in) v(out)", "write out.raw v(in) v(out)")
    (tmp_path / "rc.cir").write_text(deck)
    p = subprocess.run([kit.tool("ngspice"), "-b", "rc.cir"], cwd=tmp_path, capture_output=True, text=True,
                       env=kit.spice_env(), timeout=600)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    d = raw.read(tmp_path / "out.raw")
    assert sorted(d) == ["time", "v(in)", "v(out)"] and len(d["time"]) > 40
    with pytest.raises(OSError):
        raw.read(tmp_path / "none.raw")
    data = (tmp_path / "out.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) - 8 * 5])
    with pytest.raises(ValueError) as e:
        raw.read(tmp_path / "cut.raw")
    one_line(e, "cut.raw", "cut short")


def test_a_bench_measurement_without_its_vector_or_clock_fails():
    """The benches read their vectors by name (benches/run.py) and judge clock periods (criterion.py): output
    without the vector a bench measures is one line naming it; a waveform with no clock period is a failed
    verdict, never a pass."""
    d = spice.read_wrdata(CASES / "rc_out.dat")
    with pytest.raises(spice.SpiceError) as e:
        brun._vec(d, "v(qout)")
    one_line(e, "v(qout)", "not in ngspice output")
    win = criterion.crossings(d["time"], d["v(in)"], 0.6, +1)          # one rising edge: no whole period
    v = criterion.evaluate(d["time"], d["v(out)"], 1.2, win, [])
    assert not v.ok and v.reasons == ["only 0 clock periods to evaluate (need 12)"], v.reasons


# --------------------------------------------------------------------------- the list of unmet figures
def test_unmet_list_intact_loads():
    rows = unmet.load()
    assert rows and all(r.tests and r.fails_with for r in rows)


UNMET_GARBLED = {
    "cut inside a row": (lambda t: t[:t.index("fails_with", t.index("\n[[row]]"))], "missing fails_with"),
    "cut inside the comment above the rows": (lambda t: t[:t.index("\n[[row]]") - 30], "cut short"),
    "cut inside a string": (lambda t: t[:t.index('what = "') + 12], "unmet.toml"),
    "the rows misspelt": (lambda t: t.replace("[[row]]", "[[rows]]"), "unknown table(s) or key(s) rows"),
    "row not a table": (lambda t: 'row = "none"\n', "array of tables"),
    "another format": (lambda t: json.dumps({"row": []}), "unmet.toml"),
}


@pytest.mark.parametrize("how", ["removed"] + list(UNMET_GARBLED))
def test_unmet_list_removed_or_garbled_fails(tmp_path, how):
    f = tmp_path / "unmet.toml"
    if how == "removed":
        words = "is missing"
    else:
        fn, words = UNMET_GARBLED[how]
        f.write_text(fn(unmet.PATH.read_text()))
    with pytest.raises(unmet.UnmetListError) as e:
        unmet.load(f)
    one_line(e, words)


def _ci_stages():
    spec = importlib.util.spec_from_file_location("ci_stages", ROOT / "tools" / "ci_stages.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_ci_fails_in_one_line_when_the_list_is_removed(tmp_path, monkeypatch, capsys):
    ci = _ci_stages()
    monkeypatch.setattr(unmet, "PATH", tmp_path / "unmet.toml")        # the list CI reads, removed
    assert ci.main() == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert out == [f"FAIL: the list of unmet figures: {tmp_path / 'unmet.toml'} is missing (the list of unmet "
                   f"figures; a list with no [[row]] is empty)"], out


def test_ci_fails_when_the_plugin_that_reports_the_list_is_missing(tmp_path, monkeypatch):
    """A stage whose pytest cannot load obtick.unmetplugin writes no record of the listed tests: the stage
    fails and the row's test counts as not run, never as met or unmet."""
    ci = _ci_stages()
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_f.py").write_text("def test_unmet():\n    assert False, 'target >= 1.5x'\n")
    (tmp_path / "pytest.ini").write_text("[pytest]\n")                # the plugin is not loaded
    (tmp_path / "unmet.toml").write_text(
        '[[row]]\nid = "speed"\nwhat = "a figure"\nmeasured = "1x"\ntarget = ">= 1.5x"\n'
        'tests = ["tests/test_f.py::test_unmet"]\nfails_with = "target >= 1.5x"\ndate = 2026-12-20\n')
    monkeypatch.setenv("PYTHONPATH", str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""))
    out = io.StringIO()
    ok, passed, failed = ci.run([("f", "tests/test_f.py")], root=tmp_path, unmet_list=tmp_path / "unmet.toml",
                                out=out)
    log = out.getvalue()
    assert not ok and failed >= 2 and passed == 0, log
    assert "FAIL: row speed: tests/test_f.py::test_unmet not run" in log, log


# --------------------------------------------------------------------------- a reused run folder (tests/test_08_flow.py)
def test_a_block_result_is_reused_only_while_its_signoff_folder_is_that_runs(tmp_path):
    """flow.reusable: test_08 takes a block result instead of running the flow only when it is a full run of
    the same inputs whose sign-off folder still holds that run's mark; a later run (even one that stopped),
    a removed or garbled result, or a sign-off-only run means the flow runs again."""
    work = tmp_path / "work"
    run = rundir.fresh(work / "signoff")
    res = {"input_hash": flow.input_hash(flow.LIB_DIR), "signoff_run": run.id, "total_s": 1.0,
           "provisional_lib": False}
    (work / "result.json").write_text(json.dumps(res))
    assert flow.reusable(work, flow.LIB_DIR) == res
    for bad in ({**res, "signoff_only": True}, {**res, "input_hash": "0" * 64}, {k: v for k, v in res.items()
                                                                               if k != "total_s"}):
        (work / "result.json").write_text(json.dumps(bad))
        assert flow.reusable(work, flow.LIB_DIR) is None, bad
    (work / "result.json").write_text(json.dumps(res)[:40])                      # garbled
    assert flow.reusable(work, flow.LIB_DIR) is None
    (work / "result.json").unlink()                                               # removed
    assert flow.reusable(work, flow.LIB_DIR) is None
    (work / "result.json").write_text(json.dumps(res))
    rundir.fresh(work / "signoff")                                                # a later sign-off run began
    os.utime(work / "result.json")
    assert flow.reusable(work, flow.LIB_DIR) is None
