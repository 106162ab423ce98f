"""Level 3: kit DRC and LVS on every cell, the abutment array, and proof that each check
catches the damage it exists for (deliberate test bugs of tests/faults/, applied to fresh copies).

Every check runs on the delivered cells (cells.CELLS) and on the pending ones (cells.PENDING,
built from their layouts into build/<cell>.*): kit DRC alone (the same batch GDS) and in the
abutment array, kit LVS, the XOR against every kit cell and the LEF/GDS compare; the per-cell tests
are parametrized by cell name.  The library views (build/obtick.*, lef/obtick.lef) hold the
delivered cells only.

The fixed table of layout faults (tests/faults/layout.py; FAULT_TABLE: fault x cell) runs every fault on
every cell where it has a place: the DRC faults in one kit DRC run of one GDS beside the clean copies, the
LVS faults one kit LVS run per cell.  Fixed fault cases (tests/cases/faults/*.patch, each a deliberate test
bug applied to a copy of the checkout, tests/faults/planted.py) go through `obtick check` after a clean run
of the same cell in the same build folder: every one must fail it.  The schematic's ports are checked
against the cell's definition."""
import json
import importlib.util
import subprocess
from pathlib import Path

import gdstk
import pytest

from obtick import build as B
from obtick import cells, check, drc, kit, kitxor, layout, lefcheck, lvs, rundir
from tests.faults import layout as FL, planted

ROOT = Path(__file__).resolve().parent.parent
DMG = B.BUILD / "damage"
ALL = [*cells.CELLS, *cells.PENDING]          # delivered, then pending


def test_every_delivered_cell_clean_in_kit_drc_and_lvs(checked):
    """The library: every delivered cell clean in both DRC runs and matching in LVS, and no DRC
    item outside the cells' regions.  (A pending cell's DRC and LVS are its own parametrized tests
    below, so that only what it fails is a row of unmet.toml.)"""
    assert set(checked["lvs"]) == set(cells.CELLS) | set(cells.PENDING)
    for run in ("batch", "abut"):
        assert checked["drc_stray"][run] == [], (run, checked["drc_stray"][run])
        # every item of the report is attributed: the per-cell counts add up to the run's counts
        total = {}
        for n in checked["drc_cells"]:
            for rule, k in checked["drc_cells"][n][run].items():
                total[rule] = total.get(rule, 0) + k
        assert total == checked[f"drc_{run}"]["errors"], (run, total, checked[f"drc_{run}"]["errors"])
    dirty = {n: checked["drc_cells"][n] for n in cells.CELLS if checked["drc_cells"][n] != {"batch": {}, "abut": {}}}
    assert dirty == {}
    bad = [n for n in cells.CELLS if not checked["lvs"][n]["match"]]
    assert bad == []


def test_pending_cells_are_in_the_kit_check_runs(checked, built, monkeypatch, tmp_path):
    """The pending cells share the two DRC runs of the library and have an LVS run each: in the real
    run every pending cell of the list (none once every cell is delivered), and with a cell made
    pending here (obt_div2_2) the same planning puts it into the batch and the abutment array."""
    from obtick import check
    assert checked["pending"] == list(cells.PENDING)
    lib = gdstk.read_gds(str(B.BUILD / "check" / "batch.gds"))
    top = next(c for c in lib.cells if c.name == "obtick_batch")
    assert sorted(r.cell.name for r in top.references) == sorted(ALL)
    for n in cells.PENDING:
        assert n in checked["lvs"] and n in checked["drc_cells"], n
    extra = "obt_div2_2"
    monkeypatch.setattr(cells, "PENDING", {extra: cells.get(extra)})
    plan = check.with_pending({n: built[n] for n in ("obt_div2_1",)}, tmp_path)
    assert list(plan) == ["obt_div2_1", extra] and (tmp_path / f"{extra}.gds").exists()
    boxes = check.batch_gds(plan, tmp_path / "batch.gds")
    assert set(boxes) == {"obt_div2_1", extra}
    lib = gdstk.read_gds(str(tmp_path / "batch.gds"))
    top = next(c for c in lib.cells if c.name == "obtick_batch")
    assert sorted(r.cell.name for r in top.references) == sorted(["obt_div2_1", extra])


@pytest.mark.parametrize("name", ALL)
def test_kit_drc_clean_alone_and_in_the_abutment_array(checked, name):
    """DRC items attributed to the cell: in the batch (its own box) and in the abutment array
    (its stretch of each row: N and FS, beside itself mirrored and the kit neighbours)."""
    assert name in checked["drc_cells"], f"{name} is not in the kit DRC runs"
    d = checked["drc_cells"][name]
    assert d["batch"] == {}, f"{name}: kit DRC alone (batch): {d['batch']}"
    assert d["abut"] == {}, f"{name}: kit DRC in the abutment array: {d['abut']}"
    assert len(checked["regions"]["abut"][name]) == 2 and len(checked["regions"]["batch"][name]) == 1


@pytest.mark.parametrize("name", ALL)
def test_schematic_ports_agree_with_the_definition(checked, name):
    assert name in checked["ports"], f"{name}: its schematic's ports were not checked"
    assert checked["ports"][name] == [], checked["ports"][name]


def test_port_check_catches_each_way_a_subckt_line_can_be_wrong(tmp_path):
    """check.port_problems on copies of obt_div2r_1's schematic: as written it agrees; two ports swapped,
    a port missing, a direction wrong, no *.PININFO, two .SUBCKT lines of the cell, none: each a problem."""
    cdef = cells.get("obt_div2r_1")
    text = cdef.cdl_path().read_text()
    head = next(l for l in text.splitlines() if l.startswith(".SUBCKT"))
    info = next(l for l in text.splitlines() if l.startswith("*.PININFO"))
    assert head == ".SUBCKT obt_div2r_1 Q CLK RESET_B VDD VSS"
    assert check.port_problems(cdef, cdef.cdl_path()) == []
    f = tmp_path / "obt_div2r_1.cdl"
    cont = text.replace(head, ".SUBCKT obt_div2r_1 Q CLK\n+ RESET_B VDD VSS")
    f.write_text(cont)
    assert check.port_problems(cdef, f) == [], "a '+' continuation of the .SUBCKT line is the same line"
    for what, bad in {"CLK and RESET_B swapped": text.replace(head, ".SUBCKT obt_div2r_1 Q RESET_B CLK VDD VSS"),
                      "VDD and VSS swapped": text.replace(head, ".SUBCKT obt_div2r_1 Q CLK RESET_B VSS VDD"),
                      "a port missing": text.replace(head, ".SUBCKT obt_div2r_1 Q CLK VDD VSS"),
                      "a direction wrong": text.replace(info, info.replace("CLK:I", "CLK:O")),
                      "a pin missing from PININFO": text.replace(info, info.replace(" RESET_B:I", "")),
                      "no PININFO": text.replace(info, "* no pin information"),
                      "two .SUBCKT lines": text + "\n" + head + "\n.ENDS\n",
                      "no .SUBCKT line": text.replace(head, "* no subcircuit")}.items():
        f.write_text(bad)
        assert check.port_problems(cdef, f), f"{what}: not seen"


@pytest.mark.parametrize("name", ALL)
def test_kit_lvs_matches(checked, name):
    assert name in checked["lvs"], f"{name} has no kit LVS run"
    assert checked["lvs"][name]["match"], f"{name}: kit LVS: netlists don't match ({checked['lvs'][name]['log']})"


@pytest.mark.parametrize("name", ALL)
def test_abutment_array_holds_the_cell_both_rows_and_kit_neighbours(checked, name):
    lib = gdstk.read_gds(str(B.BUILD / "check" / "abut.gds"))
    top = [c for c in lib.cells if c.name == "obtick_abut"][0]
    seen = {}
    for ref in top.references:
        key = (ref.cell.name, bool(ref.x_reflection), round(ref.rotation or 0, 3), round(ref.origin[1], 3))
        seen[key] = True
    orients = {(k[1], k[2], k[3]) for k in seen if k[0] == name}
    assert len(orients) == 4, f"{name} must appear as N, FN (row 0) and FS, S (row 1): {orients}"
    for kc in ("sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_fill_1"):
        assert any(k[0] == kc for k in seen)


def _fresh(name):
    """(CellDef, a freshly built gdstk cell, its info) of cell `name`: a copy to damage."""
    cdef = cells.get(name)
    cell, info = layout.build(cdef)
    return cdef, cell, info


def _write(cell, tag):
    path = DMG / f"{cell.name}_{tag}.gds"
    B.write_gds(path, [cell])
    return path


PLANT_CLEAN_REPORT = r"""
import sys, klayout.rdb as rdb
r = rdb.ReportDatabase("a clean report of an earlier run"); r.save(sys.argv[1])
"""


def _plant_clean_report(folder):
    """An empty (clean) *_full.lyrdb in `folder`, named to sort before any report a run writes there: the
    one an earlier version of drc.run read, whatever the run wrote."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / rundir.MARK).write_text("an earlier run\n")
    p = subprocess.run([kit.eda_python(), "-c", PLANT_CLEAN_REPORT, str(folder / "0_earlier_full.lyrdb")],
                       capture_output=True, text=True)
    assert p.returncode == 0 and (folder / "0_earlier_full.lyrdb").exists(), p.stderr[-300:]


# --------------------------------------------------------------------------- the table of layout faults
# Every layout fault of tests/faults/layout.py (each a deliberate test bug, applied to a fresh build of the
# cell: a copy, never the library's views) runs on every cell where it has a place.  FAULT_TABLE is fault x
# cell: every cell of ALL, but for the cells NOT_APPLICABLE names with the reason (and
# test_the_fault_table_leaves_out_only_cells_without_a_place proves that the fault has no place in each).
# DRC faults are batched: ONE kit DRC run of one GDS holding the clean copy of every cell and every cell
# damaged by each DRC fault (check.batch_gds, each item attributed to the copy it lies in by
# check.attribute): each damaged copy must get its rule and each clean copy no item.  Kit LVS is per cell:
# one run per (LVS fault, cell), which must not match (the clean cell matches in `checked`).
# fault -> (what must catch it: "drc RULE" or "lvs", the fault applied to (gdstk cell, info, CellDef))
LAYOUT_FAULTS = {
    "m1_spacing": ("drc M1.b", lambda c, i, d: FL.m1_spacing(c, i)),
    "poly_spacing": ("drc Gat.b", lambda c, i, d: FL.poly_spacing(c, i)),
    "contact_removed": ("lvs", lambda c, i, d: FL.remove_contact(c, i, *FL.contact_target(d, i)[:2])),
    "output_input_labels_swapped": ("lvs", lambda c, i, d: FL.swap_labels(c, i, *FL.output_input(d))),
    "two_inputs_labels_swapped": ("lvs", lambda c, i, d: FL.swap_labels(c, i, *FL.two_inputs(d))),
    "inner_via_cut": ("lvs", lambda c, i, d: FL.cut_via(c, i, FL.via_target(d, i))),
}
ONE_INPUT = ("obt_div2_1", "obt_div2_2", "obt_div2_4", "obt_tspc2_1", "obt_tspc2_2", "obt_ckrx_1", "obt_ckinv_1",
             "obt_divbuf_4", "obt_divbuf_8")
# fault -> {cell: why the fault has no place in it}
NOT_APPLICABLE = {
    "poly_spacing": {"obt_ckinv_1": "one gate column: no neighbouring gate"},
    "two_inputs_labels_swapped": {n: "one input pin" for n in ONE_INPUT},
    "inner_via_cut": {"obt_ckinv_1": "one inverter on one track: no inner net, no Via1"},
}
FAULT_TABLE = [(f, n) for f in LAYOUT_FAULTS for n in ALL if n not in NOT_APPLICABLE.get(f, {})]
DRC_TABLE = [(f, n) for f, n in FAULT_TABLE if LAYOUT_FAULTS[f][0].startswith("drc ")]
LVS_TABLE = [(f, n) for f, n in FAULT_TABLE if LAYOUT_FAULTS[f][0] == "lvs"]
SEP = "__"                   # a copy in the DRC batch is named <cell>__<fault> (or <cell>__clean)


def _copy(name, fault=None):
    """(CellDef, gdstk cell, info, description): a fresh build of `name`, damaged by `fault` (None: clean)."""
    cdef = cells.get(name)
    cell, info = layout.build(cdef)
    what = LAYOUT_FAULTS[fault][1](cell, info, cdef) if fault else "clean"
    return cdef, cell, info, what


def _drc_table(folder):
    """The one kit DRC run of the table, in a folder that held a clean report of an earlier run (named to
    be read first: the faults must still be found, from the report this run wrote).  Returns the copies'
    descriptions, each copy's {rule: count}, the items no copy holds, the run's counts and its items."""
    plan, what = {}, {}
    for fault, n in [("clean", n) for n in ALL] + DRC_TABLE:
        cdef, cell, info, what[f"{n}{SEP}{fault}"] = _copy(n, None if fault == "clean" else fault)
        cell.name = f"{n}{SEP}{fault}"
        plan[cell.name] = (cdef, cell, info)
    folder = Path(folder)
    _plant_clean_report(folder)
    gds = DMG / "drc_table.gds"
    boxes = check.batch_gds(plan, gds)
    r = drc.run(gds, "obtick_batch", folder)
    assert not (folder / "0_earlier_full.lyrdb").exists(), "the earlier run's report was left"
    items = check.drc_items(r["report"])
    per, stray = check.attribute(items, check.batch_regions(boxes), list(plan))
    return {"what": what, "per": per, "stray": stray, "errors": r["errors"], "items": items, "boxes": boxes}


def _lvs_fault(fault, name):
    """(description, match) of kit LVS on `name` damaged by `fault` (None: an undamaged fresh copy)."""
    cdef, cell, info, what = _copy(name, fault)
    path = _write(cell, fault or "undamaged")
    return what, lvs.run(path, cdef.cdl_path(), name, DMG / f"lvs_{name}_{fault or 'undamaged'}")["match"]


@pytest.fixture(scope="module", autouse=True)
def fault_table_jobs(pool, fault_jobs, v2_mixed_jobs):
    """The table's runs submitted to the pool when the module starts, after the long serial chains of the
    fault cases and the template-v2 runs (so that those start first) and the DRC run, the longest of the
    table, first; they share the cores with the `checked` runs (its abutment DRC runs alone at the end)."""
    jobs = {"drc": pool.submit(_drc_table, DMG / "drc_table")}
    jobs.update({(f, n): pool.submit(_lvs_fault, f, n) for f, n in LVS_TABLE})
    jobs["undamaged"] = pool.submit(_lvs_fault, None, "obt_div2_1")
    return jobs


@pytest.fixture(scope="module")
def drc_table(fault_table_jobs):
    return fault_table_jobs["drc"].result()


def test_the_fault_table_leaves_out_only_cells_without_a_place():
    """Every fault of the table runs on every cell but those NOT_APPLICABLE names, and in each of those the
    fault has no place (it raises NotApplicable on a fresh build); every cell of ALL is in the table."""
    assert set(NOT_APPLICABLE) <= set(LAYOUT_FAULTS)
    assert {n for _, n in FAULT_TABLE} == set(ALL)
    for fault, left in NOT_APPLICABLE.items():
        assert set(left) <= set(ALL), (fault, set(left) - set(ALL))
        for n in left:
            with pytest.raises(FL.NotApplicable):
                _copy(n, fault)
                pytest.fail(f"{fault} has a place in {n}, which the table leaves out")
    assert len(FAULT_TABLE) == len(LAYOUT_FAULTS) * len(ALL) - sum(len(v) for v in NOT_APPLICABLE.values())


@pytest.mark.parametrize("fault,name", DRC_TABLE)
def test_kit_drc_catches_the_fault_in_every_cell(drc_table, fault, name):
    rule = LAYOUT_FAULTS[fault][0].split()[1]
    copy = f"{name}{SEP}{fault}"
    got = drc_table["per"][copy]
    assert got.get(rule, 0) >= 1, f"{copy} ({drc_table['what'][copy]}): kit DRC gave {got or 'no item'}, not {rule}"


@pytest.mark.parametrize("name", ALL)
def test_the_clean_copy_in_the_drc_fault_run_has_no_item(drc_table, name):
    copy = f"{name}{SEP}clean"
    assert copy in drc_table["per"], f"{copy} is not in the DRC run of the fault table"
    assert drc_table["per"][copy] == {}, f"{copy}: {drc_table['per'][copy]}"


def test_every_item_of_the_drc_fault_run_is_attributed(drc_table):
    """No item outside every copy's region, and the copies' counts add up to the run's counts."""
    assert drc_table["stray"] == [], drc_table["stray"]
    total = {}
    for errs in drc_table["per"].values():
        for rule, k in errs.items():
            total[rule] = total.get(rule, 0) + k
    assert total == drc_table["errors"], (total, drc_table["errors"])


def test_drc_items_are_attributed_to_the_cell_they_lie_in(drc_table):
    """The M1.b items of obt_div2_1 damaged by m1_spacing are read with their positions: reported in the
    cell they belong to it; reported in a top cell they belong to the cell whose region holds them, and
    to none when no region does."""
    victim = f"obt_div2_1{SEP}m1_spacing"
    items = [it for it in drc_table["items"] if it[1] == victim]
    n = drc_table["per"][victim].get("M1.b", 0)
    assert n >= 1 and sum(1 for it in items if it[0] == "M1.b") == n
    assert all(len(it) == 6 for it in items), items
    names = [victim, "obt_dm23_1"]
    per, stray = check.attribute(items, {}, names)
    assert per[victim].get("M1.b") == n and per["obt_dm23_1"] == {} and stray == []
    w = _copy("obt_div2_1")[2]["width"]
    in_top = [["M1.b", "obtick_batch", *it[2:]] for it in items if it[0] == "M1.b"]
    here = {victim: [(0.0, 0.0, w, 3.78)], "obt_dm23_1": [(w + 4.8, 0.0, w + 30, 3.78)]}
    per, stray = check.attribute(in_top, here, names)
    assert per == {victim: {"M1.b": n}, "obt_dm23_1": {}} and stray == []
    away = {victim: [(w + 4.8, 0.0, w + 9, 3.78)], "obt_dm23_1": [(-9.0, 0.0, -4.8, 3.78)]}
    per, stray = check.attribute(in_top, away, names)
    assert per == {victim: {}, "obt_dm23_1": {}} and len(stray) == n


@pytest.mark.parametrize("fault,name", LVS_TABLE)
def test_kit_lvs_catches_the_fault_in_every_cell(checked, fault_table_jobs, fault, name):
    """The damaged copy must not match; the clean cell, through the same kit LVS in `checked`, matches."""
    what, match = fault_table_jobs[(fault, name)].result()
    assert match is False, f"{name} with {what}: kit LVS matches"
    assert checked["lvs"][name]["match"] is True, f"{name}: the clean cell does not match either"


def test_lvs_passes_an_undamaged_fresh_copy(fault_table_jobs):
    """The damaged copies go through the same path as this one, which matches."""
    assert fault_table_jobs["undamaged"].result()[1] is True


def _v2_mixed(reverse):
    """The template-v2 test cell of mixed widths (tests/cases/v2/mixed.py) through kit DRC and LVS."""
    spec = importlib.util.spec_from_file_location("v2_mixed", ROOT / "tests" / "cases" / "v2" / "mixed.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    cdef = mod.mixed(reverse)
    cell, _ = layout.build(cdef)
    tag = "v2_mixed_rev" if reverse else "v2_mixed"
    path = _write(cell, tag)
    return (drc.run(path, cdef.name, DMG / f"drc_{tag}")["errors"],
            lvs.run(path, cdef.cdl_path(), cdef.name, DMG / f"lvs_{tag}")["match"])


@pytest.fixture(scope="module", autouse=True)
def v2_mixed_jobs(pool):
    return {rev: pool.submit(_v2_mixed, rev) for rev in (False, True)}


@pytest.mark.parametrize("reverse", [False, True])
def test_template_v2_mixed_widths_clean_in_kit_drc_and_lvs(v2_mixed_jobs, reverse):
    """Devices of unequal width in each row (the step both ways round): kit DRC clean, kit LVS match,
    so each device is drawn at the width its schematic gives."""
    errors, match = v2_mixed_jobs[reverse].result()
    assert errors == {}, errors
    assert match is True


@pytest.fixture(scope="module")
def xor(checked, tmp_path_factory):
    """One KLayout XOR run over the library GDS (build/obtick.gds) and every pending cell's GDS."""
    lib = gdstk.read_gds(str(B.BUILD / "obtick.gds"))
    gcs = list(lib.top_level())
    for n in cells.PENDING:
        gcs += gdstk.read_gds(str(B.BUILD / f"{n}.gds")).top_level()
    path = tmp_path_factory.mktemp("xor") / "library_and_pending.gds"
    B.write_gds(path, gcs)
    return kitxor.compare(path)


def test_xor_covers_the_library_and_the_pending_cells(xor):
    assert set(xor) == set(cells.CELLS) | set(cells.PENDING)


@pytest.mark.parametrize("name", ALL)
def test_no_obtick_cell_equals_a_kit_cell(xor, name):
    assert name in xor, f"{name} was not compared with the kit cells"
    v = xor[name]
    assert not v["equal"] and v["min_xor_um2"] > 0, f"{name} equals kit cell {v['kit_cell']} ({v['orientation']})"


def test_xor_catches_a_renamed_kit_cell(tmp_path):
    from obtick import kit
    lib = gdstk.read_gds(str(kit.stdcell() / "gds" / "sg13g2_stdcell.gds"))
    inv = [c for c in lib.cells if c.name == "sg13g2_nand2_1"][0].copy("obt_fake_1")
    path = tmp_path / "fake.gds"
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(inv)
    out.write_gds(str(path))
    res = kitxor.compare(path)
    assert res["obt_fake_1"]["equal"] and res["obt_fake_1"]["kit_cell"] == "sg13g2_nand2_1"


def test_lef_agrees_with_gds(built):
    assert lefcheck.compare(B.BUILD / "obtick.lef", B.BUILD / "obtick.gds") == []


@pytest.mark.parametrize("name", ALL)
def test_cell_lef_agrees_with_its_gds(checked, name):
    """build/<cell>.lef against build/<cell>.gds (written by `check all` for a pending cell)."""
    lef = lefcheck.parse((B.BUILD / f"{name}.lef").read_text())
    assert list(lef) == [name]
    assert set(lef[name]["pins"]) == set(cells.get(name).pins) | {"VDD", "VSS"}
    assert lefcheck.compare(B.BUILD / f"{name}.lef", B.BUILD / f"{name}.gds") == []


def test_library_views_hold_the_delivered_cells_only(checked):
    import re
    for lef in (B.BUILD / "obtick.lef", ROOT / "lef" / "obtick.lef"):
        assert re.findall(r"^MACRO (\S+)", lef.read_text(), re.M) == list(cells.CELLS), lef
    tops = {c.name for c in gdstk.read_gds(str(B.BUILD / "obtick.gds")).top_level()}
    assert tops == set(cells.CELLS)
    cdl = re.findall(r"^\.SUBCKT (\S+)", (B.BUILD / "obtick.cdl").read_text(), re.M | re.I)
    assert cdl == list(cells.CELLS)


def test_lef_compare_catches_a_moved_pin(built, tmp_path):
    text = (B.BUILD / "obt_div2_1.lef").read_text()
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.strip() == "PIN CLK")
    j = next(i for i in range(k, len(lines)) if lines[i].strip().startswith("RECT"))
    v = lines[j].split()
    v[1] = f"{float(v[1]) + 0.1:.3f}"
    v[3] = f"{float(v[3]) + 0.1:.3f}"
    lines[j] = "        " + " ".join(v)
    bad = tmp_path / "bad.lef"
    bad.write_text("\n".join(lines) + "\n")
    problems = lefcheck.compare(bad, B.BUILD / "obt_div2_1.gds")
    assert any("pin CLK" in p for p in problems)


def test_committed_lef_equals_regenerated(built):
    committed = subprocess.run(["git", "show", "HEAD:lef/obtick.lef"], cwd=ROOT, capture_output=True, text=True)
    assert committed.returncode == 0, "lef/obtick.lef is not committed"
    assert committed.stdout == (B.BUILD / "obtick.lef").read_text()


ECL = "obt_ecl2_1"          # the npn13G2 ECL divide-by-2 of the later work (row ecl2-lef-block of unmet.toml)


def test_ecl_divider_is_shipped_as_a_lef_block():
    """Later work: the ECL divide-by-2 is shipped as a LEF block (not a row cell of lef/obtick.lef), committed
    as lef/obt_ecl2_1.lef: one MACRO of that name, CLASS BLOCK, with a SIZE and pins."""
    import re
    lef = ROOT / "lef" / f"{ECL}.lef"
    assert lef.exists(), f"no LEF block for {ECL}: lef/{lef.name} is not there"
    text = lef.read_text()
    assert re.findall(r"^MACRO\s+(\S+)", text, re.M) == [ECL], f"lef/{lef.name}: not one MACRO {ECL}"
    assert re.search(r"^\s*CLASS\s+BLOCK\s*;", text, re.M), f"lef/{lef.name}: MACRO {ECL} is not CLASS BLOCK"
    assert re.search(r"^\s*SIZE\s+[0-9.]+\s+BY\s+[0-9.]+\s*;", text, re.M) and re.search(r"^\s*PIN\s+", text, re.M)


# --------------------------------------------------------------------------- every check run afresh
# `obtick check` once passed a schematic with a device removed: kit LVS ran in the folder of an earlier
# run, KLayout appended to that run's log, and "Netlists match" was read from the old lines.  Each fixed
# fault case below (tests/cases/faults/<name>.patch, a deliberate test bug) is applied to a copy of the
# checkout and checked with `obtick check` in a build folder that holds a clean run of the same cell (its
# DRC reports and its matching LVS log): the check must fail, and for the reason the fault is about.
# fault case -> (cell, what must catch it: "lvs", "drc" with the kit rule, or "ports")
FAULT_CASES = {
    "tspc2r_1_finger_deleted": ("obt_tspc2r_1", "lvs"),
    "tspc2r_1_ports_vdd_vss_swapped": ("obt_tspc2r_1", "ports"),
    "divbuf_4_ports_vdd_x_swapped": ("obt_divbuf_4", "ports"),
    "tie_contacts_too_close": ("obt_tspc2r_1", "drc Cnt.b"),
}


def _check_in_copy(tmp, tag, cell, build, fault=None):
    """`obtick check CELL` in a fresh copy of the checkout (with `fault` applied) and build folder `build`;
    returns what it printed, its exit code, the results.json of that run and the schematic it checked."""
    copy = planted.checkout_copy(tmp / f"copy_{tag}")
    if fault:
        planted.apply(copy, fault)
    p = planted.obtick(copy, build, "check", cell, "--jobs", "3")
    res = build / "check" / "results.json"
    return {"rc": p.returncode, "out": p.stdout + p.stderr,
            "results": json.loads(res.read_text()) if res.exists() else None,
            "cdl": (build / f"{cell}.cdl").read_text() if (build / f"{cell}.cdl").exists() else ""}


def _cell_chain(tmp, cell):
    """A clean `obtick check CELL`, then each fault case of CELL in a copy of that clean build folder."""
    import shutil
    clean_build = tmp / f"build_clean_{cell}"
    out = {"clean": _check_in_copy(tmp, f"clean_{cell}", cell, clean_build)}
    for fault, (c, _) in FAULT_CASES.items():
        if c != cell:
            continue
        build = tmp / f"build_{fault}"
        shutil.copytree(clean_build, build)
        old = build / "check" / f"lvs_{cell}" / f"{cell}.log"
        planted_match = old.exists() and lvs.MATCH in old.read_text()
        out[fault] = dict(_check_in_copy(tmp, fault, cell, build, fault), planted_match=planted_match)
    return out


@pytest.fixture(scope="module", autouse=True)
def fault_jobs(pool, tmp_path_factory):
    """One chain per cell of the fault cases, submitted when the module starts (before the fault table's jobs)."""
    tmp = tmp_path_factory.mktemp("faults")
    return {cell: pool.submit(_cell_chain, tmp, cell) for cell in dict.fromkeys(c for c, _ in FAULT_CASES.values())}


@pytest.fixture(scope="module")
def fault_runs(fault_jobs):
    """{cell: {"clean": run, fault: run}} of every chain."""
    return {cell: f.result() for cell, f in fault_jobs.items()}


def test_the_fault_cases_are_the_fixed_list_and_each_says_it_is_a_test_bug():
    assert planted.patches() == sorted(FAULT_CASES), "tests/cases/faults holds other patches than FAULT_CASES"
    for name in FAULT_CASES:
        head = (planted.FAULTS / f"{name}.patch").read_text().splitlines()[0]
        assert head.startswith(planted.HEADER), (name, head)


@pytest.mark.parametrize("cell", sorted({c for c, _ in FAULT_CASES.values()}))
def test_obtick_check_passes_the_clean_copy_first(fault_runs, cell):
    r = fault_runs[cell]["clean"]
    assert r["rc"] == 0 and "verdict: PASS" in r["out"], r["out"][-800:]
    assert f"no GDS given: building {cell} from its layout source into " in r["out"].splitlines()[0], r["out"][:300]
    assert r["results"]["ok"] is True and r["results"]["lvs"] == {cell: True}


@pytest.mark.parametrize("fault", list(FAULT_CASES))
def test_obtick_check_fails_a_fault_after_a_clean_run(fault_runs, fault):
    """The fault applied to the copy, checked in a copy of the clean run's build folder (which holds that
    run's matching LVS log and clean DRC reports): exit 1, verdict FAIL, caught by the check it is about."""
    cell, by = FAULT_CASES[fault]
    r = fault_runs[cell][fault]
    assert r["planted_match"], "the build folder did not hold the clean run's matching LVS log"
    text = (planted.FAULTS / f"{fault}.patch").read_text()
    if f"+++ b/obtick/cells/cdl/{cell}.cdl" in text:      # a schematic fault: the checked CDL is the damaged one
        added = [l[1:] for l in text.splitlines() if l.startswith("+") and not l.startswith("+++")]
        assert added and all(l in r["cdl"].splitlines() for l in added), "the check read another schematic"
    assert r["rc"] == 1 and "verdict: FAIL" in r["out"], r["out"][-800:]
    res = r["results"]
    assert res["ok"] is False
    if by == "lvs":
        assert res["lvs"][cell] is False and f"| MISMATCH |" in r["out"], r["out"][-800:]
    elif by == "ports":
        assert res["ports"][cell] and f"ports {cell}:" in r["out"], r["out"][-800:]
        assert res["drc_batch"] == {} and res["drc_abut"] == {}
    else:
        rule = by.split()[1]
        assert res["drc_cells"][cell]["batch"].get(rule, 0) >= 1, res["drc_cells"][cell]


@pytest.mark.parametrize("fault", [f for f, (_, by) in FAULT_CASES.items() if by == "ports"])
def test_kit_lvs_alone_fails_two_ports_swapped(fault_runs, fault):
    """The kit's LVS pairs the top cell's pins by name, so a schematic with two ports swapped in its .SUBCKT
    line matches there; the cell's LVS verdict in obtick check (lvs.run with the cell's views) compares the
    port order too and fails it."""
    cell = FAULT_CASES[fault][0]
    match = fault_runs[cell][fault]["results"]["lvs"][cell]
    assert match is False, f"kit LVS alone passes {cell} with two ports swapped ({fault})"


def test_lvs_verdict_is_this_runs_one_line():
    """lvs.verdict on made-up logs: one verdict line stamped in this run decides; an earlier run's line, two
    verdicts, a line without its time, no line, no kit summary, or a summary that contradicts the log
    (the kit's own symptom in a reused folder: PASS with 'Netlists don't match' above it) is no verdict."""
    start = 1_800_000_000                                           # 2027-01-15 08:00:00 UTC
    now, before = "2027-01-15 08:00:00 +0000", "2027-01-15 07:59:59 +0000"
    line = lambda t, ok: (f"{t}: Memory Usage (1K) : INFO : Congratulations! Netlists match." if ok
                          else f"{t}: Memory Usage (1K) : ERROR : Netlists don't match")
    pas, fail = "| Comparison mode: PASS (netlists match). |", "| Comparison mode: FAIL (netlists do not match). |"
    assert lvs.verdict(line(now, True), pas, start) is True
    assert lvs.verdict(line(now, False), fail, start) is False
    assert lvs.verdict("x\n" + line("2027-01-15 08:00:07 +0000", False) + "\ny", fail, start) is False
    bad = {"earlier run": (line(before, True) + "\n" + line(now, False), pas),
           "earlier run only": (line(before, True), pas),
           "two verdicts": (line(now, True) + "\n" + line(now, True), pas),
           "no time": ("INFO : Congratulations! Netlists match.", pas),
           "no verdict": ("2027-01-15 08:00:00 +0000: LVS done", pas),
           "no summary": (line(now, True), "Comparison mode: outcome unknown"),
           "two summaries": (line(now, True), pas + "\n" + pas),
           "summary says PASS": (line(now, False), pas),
           "summary says FAIL": (line(now, True), fail)}
    for what, (log, console) in bad.items():
        with pytest.raises(kit.KitError):
            lvs.verdict(log, console, start)
            pytest.fail(f"{what}: read as a verdict")


def test_a_run_folder_is_emptied_and_only_this_runs_files_count(tmp_path, monkeypatch):
    """rundir.fresh removes what an earlier run left (its own mark or an empty folder), refuses a folder
    that no obtick run made, a file or a link; rundir.written refuses a missing file and an older one."""
    import os
    import time
    f = tmp_path / "run"
    (f / "sub").mkdir(parents=True)
    (f / "sub" / "old.log").write_text("Congratulations! Netlists match.\n")
    with pytest.raises(rundir.RunDirError, match="no obtick run made"):
        rundir.fresh(f)                                  # unmarked, not in the build tree: kept
    assert (f / "sub" / "old.log").exists()
    (f / rundir.MARK).write_text("an earlier run\n")
    run = rundir.fresh(f)
    assert sorted(p.name for p in f.iterdir()) == [rundir.MARK] and run.id in (f / rundir.MARK).read_text()
    again = rundir.fresh(f)
    assert again.id != run.id
    with pytest.raises(rundir.RunDirError, match="taken over"):
        (f / "new.txt").write_text("x")
        rundir.written(run, f / "new.txt")               # the folder is another run's now
    assert rundir.written(again, f / "new.txt") == f / "new.txt"
    old = f / "old.txt"
    old.write_text("x")
    os.utime(old, (again.start - 10, again.start - 10))
    with pytest.raises(rundir.RunDirError, match="older than this run"):
        rundir.written(again, old)
    with pytest.raises(rundir.RunDirError, match="not written by this run"):
        rundir.written(again, f / "missing.txt")
    (tmp_path / "file").write_text("x")
    with pytest.raises(rundir.RunDirError, match="file or a link"):
        rundir.fresh(tmp_path / "file")
    (tmp_path / "link").symlink_to(f)
    with pytest.raises(rundir.RunDirError, match="file or a link"):
        rundir.fresh(tmp_path / "link")
    inside = B.BUILD / "check_rundir_test"                 # a folder of the build tree made before the mark
    (inside / "x").mkdir(parents=True, exist_ok=True)
    rundir.fresh(inside)
    assert [p.name for p in inside.iterdir()] == [rundir.MARK]
    import shutil
    shutil.rmtree(inside)


def test_the_check_verdict_fails_on_any_one_term_of_any_one_cell():
    """check.passes over three cells: all clean passes; one DRC item in the batch or the abutment array,
    one cell's LVS mismatch or one cell's port problem fails it alone, the first cell's or the last's."""
    names = ["obt_div2_1", "obt_tspc2r_1", "obt_divbuf_4"]
    lvs_ok, ports_ok = {n: True for n in names}, {n: [] for n in names}
    assert check.passes({}, {}, lvs_ok, ports_ok) is True
    assert check.passes({"Cnt.b": 1}, {}, lvs_ok, ports_ok) is False
    assert check.passes({}, {"M1.b": 1}, lvs_ok, ports_ok) is False
    for n in (names[0], names[-1]):
        assert check.passes({}, {}, {**lvs_ok, n: False}, ports_ok) is False, n
        assert check.passes({}, {}, lvs_ok, {**ports_ok, n: ["VDD and VSS swapped"]}) is False, n


def test_a_garbled_gds_gives_no_drc_and_no_lvs_verdict(built, tmp_path):
    """The first 300 bytes of obt_div2_1's GDS: each wrapper raises before the kit runs (never a clean count
    or a match); the one line names the file (obtick/gdsfile.py)."""
    bad = tmp_path / "garbled.gds"
    bad.write_bytes((B.BUILD / "obt_div2_1.gds").read_bytes()[:300])
    with pytest.raises(kit.KitError, match=r"kit DRC not run: GDS .*garbled\.gds is truncated or garbled"):
        drc.run(bad, "obt_div2_1", tmp_path / "drc")
    with pytest.raises(kit.KitError, match=r"kit LVS not run: GDS .*garbled\.gds is truncated or garbled"):
        lvs.run(bad, cells.get("obt_div2_1").cdl_path(), "obt_div2_1", tmp_path / "lvs")


def test_a_file_counts_from_the_run_start_on(tmp_path):
    """rundir.written at its edge: a file stamped at the run's start counts, one stamped 1 ms before
    does not."""
    import os
    run = rundir.fresh(tmp_path / "run")
    at, before = tmp_path / "run" / "at.txt", tmp_path / "run" / "before.txt"
    ns = (tmp_path / "run" / rundir.MARK).stat().st_mtime_ns             # the run's start (run.start)
    for f, t in ((at, ns), (before, ns - 1_000_000)):
        f.write_text("x")
        os.utime(f, ns=(t, t))
    assert rundir.written(run, at) == at
    with pytest.raises(rundir.RunDirError, match="older than this run"):
        rundir.written(run, before)


# --------------------------------------------------------------------------- LVS alone: sizes and port order
# Faults of tests/faults/lvs.py (deliberate test bugs) on COPIES of a cell's schematic.  A device of the wrong
# size must fail kit LVS by itself (its layout is the same GDS, clean in kit DRC), named in one line; two
# ports swapped in the .SUBCKT line must fail the cell's LVS verdict by its port order, for every cell.
import re                                               # noqa: E402

from tests.faults import lvs as lvs_faults              # noqa: E402

# obt_div2_1 stands for the library here: its devices are drawn at the widths its schematic gives (template v2,
# widths per gate), each in one finger with no parallel twin (so the kit's device combining cannot fold a
# wrong device into a right one; checked below), of both kinds (sg13_lv_nmos and sg13_lv_pmos); MN2, its
# master inverter's NMOS, has the W and L of six other NMOS, so only the pairing by connections can tell it.
SIZE_CELL, SIZE_DEVICE = "obt_div2_1", "MN2"


def _size_copies(gds):
    """{(param, "past"|"inside"): (value um, schematic text)} of SIZE_DEVICE against the kit deck's tolerance
    (lvs.deck_size_tolerance, read now), and what was read: past is one database unit of `gds` beyond the
    tolerance, inside the last database unit within it (the value unchanged when the deck compares exactly)."""
    import math
    text = cells.get(SIZE_CELL).cdl_path().read_text()
    model = lvs_faults.device_line(text, SIZE_DEVICE)[1][5]
    tol = lvs.deck_size_tolerance(model)
    step = round(gdstk.gds_units(str(gds))[1] / 1e-6, 9)           # the layout's database unit in um
    copies = {}
    for param in ("W", "L"):
        v = lvs_faults.device_param(text, SIZE_DEVICE, param)
        t = max(tol[param][0], tol[param][1] * v)
        units = lambda x: round(x / step)                            # on the database grid
        inside = (units(v) + math.floor(t / step + 1e-9)) * step
        past = inside + step
        copies[(param, "past")] = (round(past, 6), lvs_faults.device_size(text, SIZE_DEVICE, param, past))
        copies[(param, "inside")] = (round(inside, 6), lvs_faults.device_size(text, SIZE_DEVICE, param, inside))
    return copies, {"model": model, "tolerance": tol, "step": step, "text": text}


def _size_runs():
    """The fresh layout of SIZE_CELL written once; kit DRC of it once; kit LVS of it against each size copy
    (copies with the same text share one run)."""
    cdef, cell, info = _fresh(SIZE_CELL)
    gds = _write(cell, "sizes")
    copies, read = _size_copies(gds)
    runs, by_text = {}, {}
    for key, (value, text) in copies.items():
        if text not in by_text:
            tag = f"size_{len(by_text)}"
            path = DMG / f"{tag}.cdl"
            path.write_text(text)
            by_text[text] = lvs.run(gds, path, SIZE_CELL, DMG / f"lvs_{tag}")
        runs[key] = {"value": value, "changed": text != read["text"], **by_text[text]}
    return {"gds": gds, "read": read, "runs": runs, "lvs_runs": len(by_text),
            "drc": drc.run(gds, SIZE_CELL, DMG / "drc_sizes")}


def _port_swap_run():
    """obt_div2r_1 with Q and CLK swapped in its .SUBCKT line, through lvs.run with the cell's views (its
    definition and its Verilog model, rendered from the template): one kit LVS run."""
    cdef, cell, info = _fresh("obt_div2r_1")
    gds = _write(cell, "port_swap")
    bad = DMG / "port_swap.cdl"
    bad.write_text(lvs_faults.swap_ports(cdef.cdl_path().read_text(), cdef.name, "Q", "CLK"))
    return lvs.run(gds, bad, cdef.name, DMG / "lvs_port_swap", views=lvs.cell_views(cdef))


@pytest.fixture(scope="module", autouse=True)
def lvs_alone_jobs(pool):
    """Submitted when the module starts, beside the damage jobs."""
    return {"sizes": pool.submit(_size_runs), "port_swap": pool.submit(_port_swap_run)}


def test_the_size_cell_has_no_device_with_a_parallel_twin():
    """What makes SIZE_CELL fit the size faults: no two devices of one model share gate and source/drain nets,
    and SIZE_DEVICE shares its W and L with other devices of its model."""
    text = cells.get(SIZE_CELL).cdl_path().read_text()
    devs = [l.split() for l in text.splitlines() if l.split() and l.split()[0][0] in "Mm"]
    keys = [(d[5], d[2], frozenset((d[1], d[3]))) for d in devs]
    assert len(devs) >= 2 and len(set(keys)) == len(keys), "two devices in parallel"
    me = lvs_faults.device_line(text, SIZE_DEVICE)[1]
    same = [d[0] for d in devs if d[0] != SIZE_DEVICE and d[5] == me[5] and
            all(lvs_faults.device_param(text, d[0], p) == lvs_faults.device_param(text, SIZE_DEVICE, p) for p in "WL")]
    assert same, f"{SIZE_DEVICE} is the only device of its size: a wrong size would be told by its value alone"


@pytest.mark.parametrize("param", ["W", "L"])
def test_kit_lvs_alone_catches_one_device_of_the_wrong_size(lvs_alone_jobs, param):
    """SIZE_DEVICE's W (then, separately, its L) in a copy of the schematic: one database unit past the kit
    deck's tolerance fails kit LVS with one line naming the device and both values; the last value within the
    tolerance matches.  The tolerance is read from the deck at test time (lvs.deck_size_tolerance: the deck
    run_lvs.py runs and its rule decks; a KitError if it cannot be read).  Today the deck sets a tolerance
    for inductors (5 %) and diodes (1 %) only, none for sg13_lv_nmos / sg13_lv_pmos: KLayout compares their W
    and L as they are, so "past" is one database unit (1 nm) and "inside" the value unchanged.  The layout
    is one GDS, clean in kit DRC (run once on that file): the catch is LVS's alone."""
    r = lvs_alone_jobs["sizes"].result()
    tol, step = r["read"]["tolerance"][param], r["read"]["step"]
    said = (f"kit deck tolerance of {r['read']['model']} {param}: absolute {tol[0]} um, relative {tol[1]} "
            f"({len(r['read']['tolerance']['files'])} deck files); step {step} um")
    assert r["drc"]["errors"] == {} and r["drc"]["rc"] == 0, (said, r["drc"])
    past, inside = r["runs"][(param, "past")], r["runs"][(param, "inside")]
    assert past["changed"] and past["match"] is False and past["kit_match"] is False, (said, past)
    line = past["reason"]
    assert "\n" not in line and f"device {SIZE_DEVICE} " in line, (said, line)
    assert re.search(rf"\b{param} {past['value']:g} um in the schematic, [0-9.]+ um in the layout", line), (said, line)
    assert inside["match"] is True and inside["kit_match"] is True and inside["reason"] == "", (said, inside)
    if tol == (0.0, 0.0):
        assert not inside["changed"], said                  # exact compare: inside is the value unchanged
        assert abs(past["value"] - lvs_faults.device_param(r["read"]["text"], SIZE_DEVICE, param) - step) < 1e-9
    assert r["lvs_runs"] <= 4


def test_deck_size_tolerance_reads_a_tolerance_and_refuses_what_it_cannot_read(monkeypatch, tmp_path):
    """lvs.deck_size_tolerance on copies of the kit deck files with one statement added: a DSL tolerance of
    the device is read (absolute and relative), one of another device is not its, an EqualDeviceParameters
    in a MOS class is read; a compare it cannot attribute or read, W left out of the compare, a tolerance
    with a unit, no deck file, and the device not extracted are each a KitError."""
    real_deck_files = lvs.deck_files
    files = lvs.deck_files()
    base = lvs.deck_size_tolerance("sg13_lv_nmos")
    assert base["W"] == base["L"] == (0.0, 0.0) and base["mos"] == [] and len(base["files"]) == len(files) > 1

    def deck(extra, drop_extractor=False):
        out = []
        for f in files:
            t = f.read_text(errors="replace")
            if drop_extractor:
                t = t.replace("mos4('sg13_lv_nmos')", "mos4('sg13_other')")
            out.append(tmp_path / f"{len(out)}_{f.name}")
            out[-1].write_text(t + ("\n" + extra + "\n" if len(out) == 1 else ""))
        monkeypatch.setattr(lvs, "deck_files", lambda: out)
        return lvs.deck_size_tolerance("sg13_lv_nmos")

    got = deck('tolerance("sg13_lv_nmos", "W", :absolute => 0.01, :relative => 0.02)')
    assert got["W"] == (0.01, 0.02) and got["L"] == (0.0, 0.0) and len(got["mos"]) == 1
    assert deck('tolerance("sg13_lv_pmos", "W", :absolute => 0.01)')["W"] == (0.0, 0.0)
    got = deck("class MyMos < RBA::DeviceClassMOS4Transistor\n  def initialize\n"
               "    self.equal_parameters = RBA::EqualDeviceParameters::new("
               "RBA::DeviceClassMOS4Transistor::PARAM_L, 0.02, 0.0)\n"
               "  end\nend")
    assert got["L"] == (0.02, 0.0) and got["W"] == (0.0, 0.0)
    for what, extra in {"unattributed": "dc.equal_parameters = RBA::EqualDeviceParameters::new(0, 0.01, 0.0)",
                        "W left out": 'disable_parameter("sg13_lv_nmos", "W")',
                        "a unit": 'tolerance("sg13_lv_nmos", "W", :absolute => 1.nm)',
                        "custom": "class M2 < RBA::DeviceClassMOS4Transistor\n  def initialize\n"
                                  "    self.equal_parameters = MyCompare::new  # GenericDeviceParameterCompare\n"
                                  "    x = GenericDeviceParameterCompare::new\n  end\nend"}.items():
        with pytest.raises(kit.KitError):
            deck(extra)
            pytest.fail(f"{what}: read as a tolerance")
    with pytest.raises(kit.KitError, match="mos4"):
        deck("", drop_extractor=True)
    script = tmp_path / "kit" / "run_lvs.py"                   # a run_lvs.py whose deck is not there
    script.parent.mkdir()
    script.write_text('deck = "sg13g2.lvs"\n')
    monkeypatch.setattr(lvs, "deck_files", real_deck_files)
    monkeypatch.setattr(kit, "lvs_script", lambda: script)
    with pytest.raises(kit.KitError, match="sg13g2.lvs, which is missing"):
        lvs.deck_size_tolerance("sg13_lv_nmos")
    script.write_text("no deck named here\n")
    with pytest.raises(kit.KitError, match="names 0 LVS decks"):
        lvs.deck_size_tolerance("sg13_lv_nmos")


# the two ports each cell's table swaps: two signal ports (two inputs where it has two, else its first output
# with its first input), and its supplies
def _swap_pairs(name):
    pins = cells.get(name).pins
    ins, outs = [p for p, d in pins.items() if d == "input"], [p for p, d in pins.items() if d == "output"]
    return {"signal": tuple(ins[:2]) if len(ins) >= 2 else (outs[0], ins[0]), "supply": ("VDD", "VSS")}


@pytest.mark.parametrize("name,kind", [(n, k) for n in ALL for k in ("signal", "supply")])
def test_two_ports_swapped_in_the_subckt_line_fail_the_cells_lvs_verdict(built, tmp_path, name, kind):
    """Every cell: its built views that carry a port order (lvs.cell_views: definition, build/<cell>.v,
    build/<cell>.lef) agree with its schematic's .SUBCKT line; a copy with two ports swapped gives one line
    naming both, the same from lvs.port_order_problems (the port part of lvs.run's verdict) and from
    check.port_problems; the unswapped copy gives none.  No kit run."""
    cdef = cells.get(name)
    views = lvs.cell_views(cdef, B.BUILD)
    assert list(views) == ["its definition", f"its Verilog model {name}.v", f"its LEF {name}.lef"]
    text = cdef.cdl_path().read_text()
    a, b = _swap_pairs(name)[kind]
    f = tmp_path / f"{name}.cdl"
    f.write_text(text)
    assert lvs.port_order_problems(text, name, views, f.name) == [] and check.port_problems(cdef, f, views) == []
    bad = lvs_faults.swap_ports(text, name, a, b)
    f.write_text(bad)
    probs = lvs.port_order_problems(bad, name, views, f.name)
    assert len(probs) == 1 and "\n" not in probs[0], probs
    assert re.search(rf"has ({a} and {b}|{b} and {a}) swapped", probs[0]), probs
    assert all(v in probs[0] for v in views), probs               # every view gives the other order
    assert check.port_problems(cdef, f, views) == probs


def test_lvs_run_with_the_cells_views_fails_q_and_clk_swapped(lvs_alone_jobs):
    """obt_div2r_1 with Q and CLK swapped in its .SUBCKT line: the kit's LVS pairs pins by name and matches,
    the LVS run given the cell's views does not, its reason one line naming Q and CLK."""
    r = lvs_alone_jobs["port_swap"].result()
    assert r["kit_match"] is True, r
    assert r["match"] is False and len(r["ports"]) == 1, r
    assert "\n" not in r["reason"] and re.search(r"has (CLK and Q|Q and CLK) swapped", r["reason"]), r


def test_kit_cdl_takes_its_port_order_from_the_verilog_model():
    """The order cell_views gives the Verilog model (its ports, then VDD, VSS) is the kit's: in the kit's
    sg13g2_stdcell CDL and Verilog every cell with ports but one (sg13g2_slgcp_1) has it."""
    k = kit.stdcell()
    cdl = (k / "cdl" / "sg13g2_stdcell.cdl").read_text()
    ver = (k / "verilog" / "sg13g2_stdcell.v").read_text()
    heads = {h[1]: h[2:] for h in (l.split() for l in lvs.joined(cdl)) if h[:1] and h[0].lower() == ".subckt"}
    with_ports = {n: p for n, p in heads.items() if p != ["VDD", "VSS"]}
    other = sorted(n for n, p in with_ports.items() if p != [*(lvs.verilog_ports(ver, n) or ["?"]), "VDD", "VSS"])
    assert len(with_ports) > 70 and other == ["sg13g2_slgcp_1"], other
