"""Level 3: kit DRC and LVS on every cell, the abutment array, and proof that each check
catches the damage it exists for (damages applied by code to fresh copies)."""
import subprocess
from pathlib import Path

import gdstk
import pytest

from obtick import build as B
from obtick import cells, damage, drc, kitxor, layout, lefcheck, lvs

ROOT = Path(__file__).resolve().parent.parent
DMG = B.BUILD / "damage"


def test_every_cell_clean_in_kit_drc_and_lvs(checked):
    assert checked["drc_batch"]["errors"] == {}, checked["drc_batch"]
    assert checked["drc_abut"]["errors"] == {}, checked["drc_abut"]
    assert set(checked["lvs"]) == set(cells.CELLS)
    bad = [n for n, v in checked["lvs"].items() if not v["match"]]
    assert bad == []
    assert checked["ok"]


def test_abutment_array_holds_every_cell_both_rows_and_kit_neighbours(checked):
    lib = gdstk.read_gds(str(B.BUILD / "check" / "abut.gds"))
    top = [c for c in lib.cells if c.name == "obtick_abut"][0]
    seen = {}
    for ref in top.references:
        key = (ref.cell.name, bool(ref.x_reflection), round(ref.rotation or 0, 3), round(ref.origin[1], 3))
        seen[key] = True
    for name in cells.CELLS:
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
    return what, drc.run(path, name, DMG / f"drc_{tag}")["errors"]


def _lvs(name, fn, tag):
    cdef, cell, info = _fresh(name)
    what = fn(cell, info)
    path = _write(cell, tag)
    return what, lvs.run(path, cdef.cdl_path(), name, DMG / f"lvs_{tag}")["match"]


@pytest.fixture(scope="module")
def damaged(pool):
    """Run every damaged copy through its check concurrently."""
    jobs = {
        "m1": pool.submit(_drc, "obt_div2_1", damage.m1_spacing, "m1"),
        "poly": pool.submit(_drc, "obt_div2_1", damage.poly_spacing, "poly"),
        "contact": pool.submit(_lvs, "obt_div2_1",
                               lambda c, i: damage.remove_contact(c, i, "SB", "n"), "contact"),
        "labels": pool.submit(_lvs, "obt_div2_1", lambda c, i: damage.swap_labels(c, i, "CLK", "Q"), "labels"),
        "inputs": pool.submit(_lvs, "obt_div2r_1",
                              lambda c, i: damage.swap_labels(c, i, "CLK", "RESET_B"), "inputs"),
        "cut": pool.submit(_lvs, "obt_div2_1", lambda c, i: damage.cut_via(c, i, "MN"), "cut"),
        "undamaged": pool.submit(_lvs, "obt_div2_1", lambda c, i: "none", "undamaged"),
        "dm23_undamaged": pool.submit(_lvs, "obt_dm23_1", lambda c, i: "none", "dm23_undamaged"),
        "modin_clk": pool.submit(_lvs, "obt_dm23_1",
                                 lambda c, i: damage.swap_labels(c, i, "MODIN", "CLK"), "modin_clk"),
    }
    return {k: f.result() for k, f in jobs.items()}


def test_drc_catches_metal1_spacing_cut(damaged):
    what, errors = damaged["m1"]
    assert "M1.b" in errors, (what, errors)


def test_drc_catches_poly_spacing_cut(damaged):
    what, errors = damaged["poly"]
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


def test_dm23_lvs_catches_modin_and_clk_swapped(damaged):
    """Issue 4: mod-in and clock swapped on obt_dm23_1 must make LVS fail (a fresh undamaged copy
    matches; obt_dm23_1 is pending, so it is not in `checked`)."""
    assert damaged["dm23_undamaged"][1] is True
    what, match = damaged["modin_clk"]
    assert match is False, what


def test_lvs_passes_an_undamaged_fresh_copy(damaged):
    """The damaged copies go through the same path as this one, which matches."""
    assert damaged["undamaged"][1] is True


def test_no_obtick_cell_equals_a_kit_cell(built):
    res = kitxor.compare(B.BUILD / "obtick.gds")
    assert set(res) == set(cells.CELLS)
    assert [n for n, v in res.items() if v["equal"]] == []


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
