"""Level 3: kit DRC and LVS on every cell, the abutment array, and proof that each check
catches the damage it exists for (damages applied by code to fresh copies).

Every check runs on the delivered cells (cells.CELLS) and on the pending ones (cells.PENDING,
built from their layouts into build/<cell>.*): kit DRC alone (the same batch GDS) and in the
abutment array, kit LVS, the XOR against every kit cell and the LEF/GDS compare; the per-cell tests
are parametrized by cell name.  The library views (build/obtick.*, lef/obtick.lef) hold the
delivered cells only."""
import subprocess
from pathlib import Path

import gdstk
import pytest

from obtick import build as B
from obtick import cells, check, damage, drc, kitxor, layout, lefcheck, lvs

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
    pending here (the extra obt_div2f_1) the same planning puts it into the batch and the abutment array."""
    from obtick import check
    assert checked["pending"] == list(cells.PENDING)
    lib = gdstk.read_gds(str(B.BUILD / "check" / "batch.gds"))
    top = next(c for c in lib.cells if c.name == "obtick_batch")
    assert sorted(r.cell.name for r in top.references) == sorted(ALL)
    for n in cells.PENDING:
        assert n in checked["lvs"] and n in checked["drc_cells"], n
    extra = "obt_div2f_1"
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
def test_kit_lvs_matches(checked, name):
    assert name in checked["lvs"], f"{name} has no kit LVS run"
    assert checked["lvs"][name]["match"], f"{name}: kit LVS: netlists don't match ({checked['lvs'][name]['log']})"


def test_drc_items_are_attributed_to_the_cell_they_lie_in(damaged):
    """The M1.b items of the damaged obt_div2_1 are read with their positions: reported in the cell
    they belong to it; reported in a top cell they belong to the cell whose region holds them, and
    to none when no region does."""
    what, errors, report = damaged["m1"]
    items = check.drc_items(report)
    n = errors["M1.b"]
    assert n >= 1 and sum(1 for it in items if it[0] == "M1.b") == n
    assert all(len(it) == 6 for it in items), items
    names = ["obt_div2_1", "obt_dm23_1"]
    per, stray = check.attribute(items, {}, names)
    assert per["obt_div2_1"].get("M1.b") == n and per["obt_dm23_1"] == {} and stray == []
    w = _fresh("obt_div2_1")[2]["width"]
    in_top = [["M1.b", "obtick_batch", *it[2:]] for it in items if it[0] == "M1.b"]
    here = {"obt_div2_1": [(0.0, 0.0, w, 3.78)], "obt_dm23_1": [(w + 4.8, 0.0, w + 30, 3.78)]}
    per, stray = check.attribute(in_top, here, names)
    assert per == {"obt_div2_1": {"M1.b": n}, "obt_dm23_1": {}} and stray == []
    away = {"obt_div2_1": [(w + 4.8, 0.0, w + 9, 3.78)], "obt_dm23_1": [(-9.0, 0.0, -4.8, 3.78)]}
    per, stray = check.attribute(in_top, away, names)
    assert per == {"obt_div2_1": {}, "obt_dm23_1": {}} and len(stray) == n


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
    cdef = cells.get(name)
    cell, info = layout.build(cdef)
    return cdef, cell, info


def _write(cell, tag):
    path = DMG / f"{cell.name}_{tag}.gds"
    B.write_gds(path, [cell])
    return path


def _drc(name, fn, tag):
    cdef, cell, info = _fresh(name)
    what = fn(cell, info)
    path = _write(cell, tag)
    r = drc.run(path, name, DMG / f"drc_{tag}")
    return what, r["errors"], r["report"]


def _lvs(name, fn, tag):
    cdef, cell, info = _fresh(name)
    what = fn(cell, info)
    path = _write(cell, tag)
    return what, lvs.run(path, cdef.cdl_path(), name, DMG / f"lvs_{tag}")["match"]


@pytest.fixture(scope="module", autouse=True)
def damage_jobs(pool):
    """Every damaged copy submitted to the pool when the module starts, so that the damage runs
    share the cores with the `checked` runs (its abutment DRC runs alone at the end)."""
    return {
        "m1": pool.submit(_drc, "obt_div2_1", damage.m1_spacing, "m1"),
        "poly": pool.submit(_drc, "obt_div2_1", damage.poly_spacing, "poly"),
        "contact": pool.submit(_lvs, "obt_div2_1",
                               lambda c, i: damage.remove_contact(c, i, "SB", "n"), "contact"),
        "labels": pool.submit(_lvs, "obt_div2_1", lambda c, i: damage.swap_labels(c, i, "CLK", "Q"), "labels"),
        "inputs": pool.submit(_lvs, "obt_div2r_1",
                              lambda c, i: damage.swap_labels(c, i, "CLK", "RESET_B"), "inputs"),
        "cut": pool.submit(_lvs, "obt_div2_1", lambda c, i: damage.cut_via(c, i, "MN"), "cut"),
        "undamaged": pool.submit(_lvs, "obt_div2_1", lambda c, i: "none", "undamaged"),
        "modin_clk": pool.submit(_lvs, "obt_dm23_1",
                                 lambda c, i: damage.swap_labels(c, i, "MODIN", "CLK"), "modin_clk"),
    }


@pytest.fixture(scope="module")
def damaged(damage_jobs):
    """The results of every damaged copy through its check."""
    return {k: f.result() for k, f in damage_jobs.items()}


def test_drc_catches_metal1_spacing_cut(damaged):
    what, errors, _ = damaged["m1"]
    assert "M1.b" in errors, (what, errors)


def test_drc_catches_poly_spacing_cut(damaged):
    what, errors, _ = damaged["poly"]
    assert "Gat.b" in errors, (what, errors)


def test_lvs_catches_removed_only_contact_of_feedback_inverter_output(damaged):
    what, match = damaged["contact"]
    assert match is False, what


def test_lvs_catches_swapped_pin_labels(damaged):
    what, match = damaged["labels"]
    assert match is False, what


def test_lvs_catches_two_inputs_of_an_asymmetric_cell_swapped(damaged):
    """CLK and RESET_B of obt_div2r_1 swapped: both are inputs, the cell is not symmetric in them."""
    what, match = damaged["inputs"]
    assert match is False, what


def test_lvs_catches_cut_inner_node(damaged):
    what, match = damaged["cut"]
    assert match is False, what


def test_dm23_lvs_catches_modin_and_clk_swapped(checked, damaged):
    """Mod-in and clock swapped on obt_dm23_1 must make LVS fail (the undamaged cell, built
    the same way, matches in `checked`, pending or not)."""
    assert checked["lvs"]["obt_dm23_1"]["match"] is True
    what, match = damaged["modin_clk"]
    assert match is False, what


def test_lvs_passes_an_undamaged_fresh_copy(damaged):
    """The damaged copies go through the same path as this one, which matches."""
    assert damaged["undamaged"][1] is True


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
