"""Level 2: geometry regression of every generated cell against the template."""
import re

import pytest

from obtick import cells, template as T
from obtick.layers import LAYERS
from obtick.rules import r

NAMES = list(cells.CELLS)


def _boxes(cell, name):
    l, d = LAYERS[name]
    return [tuple(tuple(round(v, 4) for v in pt) for pt in p.bounding_box())
            for p in cell.polygons if (p.layer, p.datatype) == (l, d)]


@pytest.mark.parametrize("name", NAMES)
def test_template(built, name):
    cdef, cell, info = built[name]
    w = info["width"]
    assert abs(w / T.SITE_W - round(w / T.SITE_W)) < 1e-9, "width must be whole CoreSites"
    assert _boxes(cell, "prBoundary") == [((0, 0), (w, T.CELL_H))]
    rails = _boxes(cell, "Metal1")
    assert ((0, -T.RAIL_HW), (w, T.RAIL_HW)) in rails
    assert ((0, round(T.CELL_H - T.RAIL_HW, 4)), (w, round(T.CELL_H + T.RAIL_HW, 4))) in rails
    act = _boxes(cell, "Activ")
    assert ((0, -T.TIE_HW), (w, T.TIE_HW)) in act, "p+ substrate tie under VSS"
    assert ((0, round(T.CELL_H - T.TIE_HW, 4)), (w, round(T.CELL_H + T.TIE_HW, 4))) in act, "n+ well tie under VDD"
    nw = _boxes(cell, "NWell")
    assert nw == [((-T.NWELL_X_OUT, T.NWELL_Y0), (round(w + T.NWELL_X_OUT, 4), T.NWELL_TOP))]
    labels = {l.text for l in cell.labels}
    assert labels == set(cdef.pins) | {"VDD", "VSS"}


@pytest.mark.parametrize("name", NAMES)
def test_on_grid_and_min_rules(built, name):
    _, cell, _ = built[name]
    g = r("grid")
    for p in cell.polygons:
        for x, y in p.points:
            assert abs(x / g - round(x / g)) < 1e-6 and abs(y / g - round(y / g)) < 1e-6
    for (x0, y0), (x1, y1) in _boxes(cell, "Cont"):
        assert round(x1 - x0, 3) == r("Cnt.a") and round(y1 - y0, 3) == r("Cnt.a")
    for (x0, y0), (x1, y1) in _boxes(cell, "Via1"):
        assert round(x1 - x0, 3) == r("V1.a") and round(y1 - y0, 3) == r("V1.a")
    for (x0, y0), (x1, y1) in _boxes(cell, "GatPoly"):
        assert round(min(x1 - x0, y1 - y0), 3) >= r("Gat.a")


@pytest.mark.parametrize("name", NAMES)
def test_transistors_match_the_schematic(built, name):
    """The rows hold as many devices as the hand-written CDL (a cheap pre-check to LVS)."""
    cdef, _, info = built[name]
    gates = sum(1 for c in info["cols"] if c["kind"] == "g")
    cdl = cdef.cdl_path().read_text()
    devices = [l for l in cdl.splitlines() if re.match(r"^M\S+\s", l)]
    assert len(devices) == 2 * gates


def test_div2_1_is_small(built):
    _, _, info = built["obt_div2_1"]
    assert info["area"] <= 30.0, "issue 2 target: at most 30 um2 (kit dfrbp_1 is 52.6 um2)"


def test_drive_is_a_parameter():
    from obtick.cells.div2 import div2
    a, b = div2(1), div2(2)
    assert a.params["drive"] == 1 and b.params["drive"] == 2
    assert b.p_row.count("Q") == 2 * a.p_row.count("Q")


def test_speed_is_a_parameter():
    """div2(drive, speed): the slave clocked inverter (MB gates besides the master keeper) and the
    SB inverter (SN gates) come in `speed` fingers; the rows hold the devices of the CDL."""
    from obtick.cells.div2 import div2
    a, f = div2(1), div2(1, speed=2)
    assert f.name == "obt_div2f_1" and f.verilog == a.verilog
    for row in ("p_row", "n_row"):
        assert getattr(a, row).count("[SN]") == 1 and getattr(f, row).count("[SN]") == 2
        assert getattr(a, row).count("[MB]") == 2 and getattr(f, row).count("[MB]") == 3
    gates = sum(1 for c in f.columns() if c["kind"] == "g")
    devices = [l for l in f.cdl_path().read_text().splitlines() if re.match(r"^M\S+\s", l)]
    assert len(devices) == 2 * gates


def test_extra_cells_are_named_but_not_in_all(monkeypatch):
    """EXTRA cells (not yet in the library) build/check/measure by name; 'all' leaves them out
    unless OBTICK_EXTRA=1."""
    from obtick.cells.div2 import div2
    x = div2(1, speed=2)
    monkeypatch.setattr(cells, "EXTRA", {x.name: x})
    monkeypatch.setattr(cells, "CELLS", {k: v for k, v in cells.CELLS.items() if k != x.name})
    assert cells.get(x.name) is x
    monkeypatch.delenv(cells.EXTRA_ENV, raising=False)
    assert x.name not in {c.name for c in cells.select("all")}
    monkeypatch.setenv(cells.EXTRA_ENV, "1")
    assert {c.name for c in cells.select("all")} == set(cells.CELLS) | {x.name}
