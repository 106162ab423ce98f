"""Level 2: geometry regression of every generated cell against the template."""
import re
from pathlib import Path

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
    assert sorted(_drawn_widths(info["cols"], T.of(cdef))) == sorted(_cdl_widths(cdl))


_UNIT = {"u": 1.0, "n": 1e-3}


def _cdl_widths(cdl):
    """[(device model, W in um)] of a hand-written CDL."""
    out = []
    for line in cdl.splitlines():
        m = re.match(r"^M\S+(?:\s+\S+){4}\s+(sg13_lv_[np]mos)\s.*\bw=([0-9.]+)([un])", line)
        if m:
            out.append((m.group(1), round(float(m.group(2)) * _UNIT[m.group(3)], 3)))
    return out


def _drawn_widths(cols, tm):
    """[(device model, W in um)] the rows draw: each gate's stick width or its row's band."""
    out = []
    for c in cols:
        if c["kind"] == "g":
            out.append(("sg13_lv_pmos", c["wp"] if c["wp"] is not None else tm.p_w))
            out.append(("sg13_lv_nmos", c["wn"] if c["wn"] is not None else tm.n_w))
    return out


def test_device_widths_compare_catches_one_finger_off():
    cdl = cells.get("obt_ckinv_1").cdl_path().read_text()
    cols = cells.get("obt_ckinv_1").columns()
    tm = T.of(cells.get("obt_ckinv_1"))
    assert sorted(_drawn_widths(cols, tm)) == sorted(_cdl_widths(cdl))
    assert sorted(_drawn_widths(cols, tm)) != sorted(_cdl_widths(cdl.replace("w=640n", "w=645n")))
    assert sorted(_drawn_widths(cols, tm)) != sorted(_cdl_widths(cdl.replace("w=1.12u", "w=0.74u")))


# ---- template v2 -------------------------------------------------------------------------------
def test_template_v1_is_the_five_track_channel():
    v1 = T.template(5)
    assert v1 == T.V1 and (v1.n_w, v1.p_w) == (0.385, 0.435)
    assert v1.track_y == (1.085, 1.475, 1.865, 2.255, 2.645)
    assert (v1.n_act_top, v1.p_act_bot) == (T.N_ACT_TOP, T.P_ACT_BOT)


def test_template_v2_bands_reach_the_well_and_implant_edges_and_no_further():
    """The widest NMOS stops NW.d short of the NWell (0.96 um), the widest PMOS pSD.i / NW.c inside the
    pSD and NWell (1.24 um); one grid step past either fails, naming the rule."""
    g = r("grid")
    n_max = round(T.NWELL_Y0 - r("NW.d") - T.N_ACT_BOT, 3)
    p_max = round(T.P_ACT_TOP - max(T.PSD_Y0 + r("pSD.i"), T.NWELL_Y0 + r("NW.c")), 3)
    assert (n_max, p_max) == (0.96, 1.24)
    tm = T.template(1, n_max, p_max)
    assert (tm.n_w, tm.p_w) == (n_max, p_max)
    with pytest.raises(T.TemplateError, match="NW.d"):
        T.template(1, n_max + g, 0.74)
    with pytest.raises(T.TemplateError, match=r"NW\.c|pSD\.i"):     # the two edges coincide
        T.template(1, 0.74, p_max + g)
    T.template(1, r("Act.a"), r("Act.a"))
    with pytest.raises(T.TemplateError, match="Act.a"):
        T.template(1, round(r("Act.a") - g, 3), 0.74)
    with pytest.raises(T.TemplateError, match="Act.a"):
        T.template(1, 0.74, round(r("Act.a") - g, 3))


def test_template_v2_fits_the_tracks_between_the_bands_or_says_it_cannot():
    tm = T.template(2, 0.74, 1.12)
    lo = tm.n_act_top + T.PCONT_TO_ACT
    hi = tm.p_act_bot - T.PCONT_TO_ACT
    assert tm.track_y[0] >= lo - 1e-9 and tm.track_y[-1] <= hi + 1e-9
    assert abs((tm.track_y[0] - lo) - (hi - tm.track_y[-1])) <= r("grid") + 1e-9, "centred"
    assert round(tm.track_y[1] - tm.track_y[0], 3) == T.TRACK_PITCH
    with pytest.raises(T.TemplateError, match="3 channel tracks need 1.220 um"):
        T.template(3, 0.74, 1.12)
    # the edge: the PMOS band that leaves exactly room for 3 tracks passes, one grid step wider fails
    p_fit = round(T.P_ACT_TOP - (T.N_ACT_BOT + 0.74 + 2 * T.PCONT_TO_ACT + 2 * T.TRACK_PITCH), 3)
    T.template(3, 0.74, p_fit)
    with pytest.raises(T.TemplateError, match="channel tracks"):
        T.template(3, 0.74, round(p_fit + r("grid"), 3))
    with pytest.raises(T.TemplateError, match="both"):
        T.template(1, 0.74, None)


def test_a_gate_width_must_be_a_number():
    from obtick.celldef import CellDef
    with pytest.raises(ValueError, match="gate width 'wide'"):
        CellDef("x", "VDD [A:wide] Y", "VSS [A] Y", {}, "", "").columns()


def test_ckinv_is_drawn_at_the_kit_finger_widths(built):
    """Activ of each device at its stick width from the rail-side edge (NMOS 0.64, PMOS 1.12 um); a column of contacts under the
    output's Metal1 and each supply strap; no Metal2; the kit sg13g2_inv_1's 3 sites."""
    cdef, cell, info = built["obt_ckinv_1"]
    act = sorted(b for b in _boxes(cell, "Activ") if T.TIE_HW < b[0][1] < T.CELL_H - T.TIE_HW)
    assert [(b[0][1], b[1][1]) for b in act] == [(T.N_ACT_BOT, round(T.N_ACT_BOT + 0.64, 4)),
                                                  (round(T.P_ACT_TOP - 1.12, 4), T.P_ACT_TOP)]
    conts = [b for b in _boxes(cell, "Cont") if T.TIE_HW < b[0][1] < T.CELL_H - T.TIE_HW]
    n_conts = [b for b in conts if b[1][1] <= T.N_ACT_BOT + 0.64]
    p_conts = [b for b in conts if b[0][1] >= T.P_ACT_TOP - 1.12]
    def fit(w):                # contacts in a column across a device of width w (Cnt.c at both ends)
        return int((w - 2 * r("Cnt.c") + r("Cnt.b")) // (T.CNT + r("Cnt.b")) + 1e-9)
    assert (fit(0.64), fit(1.12)) == (2, 3)
    assert len(n_conts) == 2 * fit(0.64) and len(p_conts) == 2 * fit(1.12), (n_conts, p_conts)
    assert info["metal2"]["shapes"] == 0 and info["sites"] == 3
    assert info["antenna"]["A"] == round((0.64 + 1.12) * T.GATE_L, 4)


def _mixed_module():
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location("mixed", Path(__file__).parent / "cases" / "v2" / "mixed.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_a_v2_cell_takes_the_fewest_tracks_it_routes_on():
    """The channel is as tall as the routing needs: obt_ckinv_1 on 1 track; the mixed test cell on 2,
    because on 1 it does not route (named, 1 track fails; named, 2 gives the same cell)."""
    import dataclasses
    from obtick import layout
    from obtick.router import RoutingError
    assert layout.build(cells.get("obt_ckinv_1"))[1]["template"].tracks == 1
    cdef = _mixed_module().mixed()
    assert [t.tracks for t in T.choices(cdef)] == [1, 2]          # 3 do not fit between 0.74 and 1.12 um
    cell, info = layout.build(cdef)
    assert info["template"].tracks == 2
    with pytest.raises(RoutingError):
        layout.build(dataclasses.replace(cdef, params={**cdef.params, "tracks": 1}))
    named = layout.build(dataclasses.replace(cdef, params={**cdef.params, "tracks": 2}))[0]

    def nm(c):          # shapes in whole nm: a cell from the memo was read back from GDS, a fresh one is floats
        return sorted((p.layer, p.datatype, tuple(tuple(int(round(v * 1000)) for v in pt) for pt in p.points))
                      for p in c.polygons)
    assert nm(named) == nm(cell)


@pytest.mark.parametrize("reverse", [False, True])
def test_mixed_widths_step_act_c_past_the_wider_gate(reverse):
    """tests/cases/v2/mixed.py: the Activ of each row steps where the wider device's diffusion has run
    Act.c past its gate, which is Gat.d or more from the narrower gate."""
    from obtick import layout
    cdef = _mixed_module().mixed(reverse)
    cell, info = layout.build(cdef)
    xs = info["xs"]
    l, d = LAYERS["Activ"]
    polys = [p for p in cell.polygons if (p.layer, p.datatype) == (l, d)
             and T.TIE_HW < p.bounding_box()[0][1] < T.CELL_H - T.TIE_HW]
    assert len(polys) == 2
    wide, narrow, sense = (1, 3, +1) if reverse else (3, 1, -1)     # B, the wider gate in both rows
    step = round(xs[wide] + sense * (T.GATE_L / 2 + r("Act.c")), 4)
    for p in polys:
        assert step in {round(x, 4) for x, _ in p.points}, p.points
        assert abs(step - xs[narrow]) - T.GATE_L / 2 >= r("Gat.d") - 1e-9


def test_div2_1_is_small(built):
    _, _, info = built["obt_div2_1"]
    assert info["area"] <= 30.0, "target: at most 30 um2 (kit dfrbp_1 is 52.6 um2)"


def test_drive_is_a_parameter(monkeypatch):
    """div2(drive, sizing): one definition; the stage tags of ROWS become the sizing's widths (NMOS in the N
    row, PMOS in the P row); a sizing without a stage the rows name is refused with a line naming it."""
    import dataclasses
    from obtick.cells import div2 as D
    for d in sorted(D.SIZES):
        c = D.div2(d)
        assert c.name == f"obt_div2_{d}" and c.params["drive"] == d
        assert not re.search(r"\[\w+:[a-z]{2}\]", c.p_row + c.n_row), "a stage tag left in the rows"
    s = D.SIZES[1]
    wider = dataclasses.replace(s, ck=(s.ck[0] - 0.05, s.ck[1] - 0.1))
    a, b = D.div2(1), D.div2(1, wider)
    assert a.p_row.count(f"[CLK:{s.ck[1]:g}]") - b.p_row.count(f"[CLK:{s.ck[1]:g}]") == 1
    assert f"[CLK:{s.ck[1] - 0.1:g}]" in b.p_row and f"[CLK:{s.ck[0] - 0.05:g}]" in b.n_row
    assert s.qa is None
    p, n = D.ROWS[1]
    monkeypatch.setitem(D.ROWS, 1, (p + " [SB:qa] QB", n + " [SB:qa] QB"))
    with pytest.raises(ValueError, match="the rows name stage 'qa', which Sizing does not have"):
        D.rows(1, s)


def test_div2_rows_hold_the_devices_of_the_schematic():
    """Each obt_div2 cell's stick rows hold exactly the devices of its hand-written schematic: the same
    multiset of (type, gate net, unordered source/drain nets, width)."""
    from obtick.cells import div2 as D
    for c in D.CELLS:
        if "sizing" not in c.params:
            continue
        rows = []
        for kind, row in (("p", c.p_row), ("n", c.n_row)):
            tok = row.split()
            for i, t in enumerate(tok):
                if t.startswith("["):
                    net, w = t[1:-1].split(":")
                    left = tok[i - 1] if tok[i - 1] != "|" else tok[i - 2]
                    rows.append((kind, net, tuple(sorted((left, tok[i + 1]))), round(float(w), 3)))
        cdl = []
        for ln in c.cdl_path().read_text().splitlines():
            f = ln.split()
            if f and re.match(r"^M", f[0]):
                w = f[[k for k, x in enumerate(f) if x.startswith("w=")][0]][2:]
                um = float(w[:-1]) * (1e-3 if w.endswith("n") else 1.0)
                cdl.append(("p" if "pmos" in ln else "n", f[2], tuple(sorted((f[1], f[3]))), round(um, 3)))
        assert sorted(rows) == sorted(cdl), c.name


def test_extra_cells_are_named_but_not_in_all(monkeypatch):
    """EXTRA cells (not yet in the library) build/check/measure by name; 'all' leaves them out
    unless OBTICK_EXTRA=1."""
    import dataclasses
    from obtick.cells.div2 import div2
    x = dataclasses.replace(div2(1), name="obt_div2x_1")           # a made-up extra cell
    monkeypatch.setattr(cells, "EXTRA", {x.name: x})
    monkeypatch.setattr(cells, "CELLS", {k: v for k, v in cells.CELLS.items() if k != x.name})
    assert cells.get(x.name) is x
    monkeypatch.delenv(cells.EXTRA_ENV, raising=False)
    assert x.name not in {c.name for c in cells.select("all")}
    monkeypatch.setenv(cells.EXTRA_ENV, "1")
    assert {c.name for c in cells.select("all")} == set(cells.CELLS) | {x.name}


# -- the pin-access rule (obtick/access.py) ----------------------------------------------------------
@pytest.mark.parametrize("name", [*cells.CELLS, *cells.PENDING])
def test_every_pin_meets_the_access_rule(name):
    from obtick import access, layout
    cdef = cells.get(name)
    _, info = layout.build(cdef)                  # raises access.AccessError below the rule
    assert set(info["access"]) == set(cdef.pins)
    assert min(info["access"].values()) >= access.MIN_AP, info["access"]
    m2 = info["metal2"]
    assert m2["shapes"] == sum(m2["spines"].values()) + m2["pins"] + m2["nets"] + m2["supply"]
    assert set(m2["spines"]) == set(cdef.params.get("route", {}).get("spines", {}))


def _pin_log(*rects, other=()):
    """A metal log (layer, box, net) with Metal1 rectangles of pin A and Metal2 of another net."""
    return [("Metal1", b, "A") for b in rects] + [("Metal2", b, "N") for b in other]


def test_access_rule_limit_on_both_sides():
    """A Metal1 rectangle exactly one Via1 Metal1 pad long (0.29 um) gives one position at every phase:
    one such pin fails the rule (MIN_AP - 1), two far apart pass (MIN_AP).  Another net's Metal2 one grid
    step closer than Mn.b to the via's Metal2 pad takes a position away; at Mn.b it does not."""
    from obtick import access
    assert access.MIN_AP == 2
    w, h = 2 * access.V1_M1[0][0], 2 * access.V1_M1[0][1]
    a, b = (1.0, 1.0, 1.0 + w, 1.0 + h), (3.0, 1.0, 3.0 + w, 1.0 + h)
    assert access.fewest(_pin_log(a), ["A"]) == {"A": 1}
    with pytest.raises(access.AccessError, match=r"obt_x: pin access below 2 positions .*: A 1"):
        access.check("obt_x", _pin_log(a), ["A"])
    assert access.fewest(_pin_log(a, b), ["A"]) == {"A": 2}
    access.check("obt_x", _pin_log(a, b), ["A"])
    pad_x1 = round((a[0] + a[2]) / 2 + access.V1_M2[0], 4)        # right edge of the via's Metal2 pad
    g = r("grid")
    for gap, want in ((r("Mn.b") - g, 1), (r("Mn.b"), 2)):
        x0 = round(pad_x1 + gap, 4)
        near = (x0, 0.5, x0 + 0.2, 2.0)
        assert access.fewest(_pin_log(a, b, other=[near]), ["A"]) == {"A": want}, gap


def test_access_rule_counts_via2_on_a_pins_metal2():
    """A pin's own vertical Metal2 gives one Via2 position per Metal3 track it spans: 4 levels (spine)
    hold 2 at every row phase."""
    from obtick import access
    from obtick.router import level_y
    e = access.V2_M2_HALF_H
    spine = (1.0, round(level_y(0) - e, 4), 1.2, round(level_y(3) + e, 4))
    log = [("Metal2", spine, "A")]
    assert access.fewest(log, ["A"]) == {"A": 2}
    short = (1.0, round(level_y(0) - e, 4), 1.2, round(level_y(1) + e, 4))
    assert access.fewest([("Metal2", short, "A")], ["A"]) == {"A": 0}


def test_a_pin_without_its_spine_fails_the_build():
    """obt_dm23_1 routed without Metal2 spines at seed 13, Metal2 weight 1 (the route the cell had before
    its pins were given spines) boxes MODIN in: the access rule stops the build. (At the delivered seed 5,
    weight 3 the route happens to leave MODIN and P reachable without spines: 4 candidates each.)"""
    import dataclasses
    from obtick import access, layout
    cdef = cells.get("obt_dm23_1")
    route = {k: v for k, v in cdef.params["route"].items() if k != "spines"}
    route.update(seed=13, m2_weight=1.0)
    bare = dataclasses.replace(cdef, params=dict(cdef.params, route=route))
    with pytest.raises(access.AccessError, match=r"obt_dm23_1: pin access below 2 .*MODIN 0"):
        layout.build(bare)


# -- geometry regression: every cell is the layout its digest says ------------------------------------
def _digest_tool():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "tools" / "layout_digest.py"
    spec = importlib.util.spec_from_file_location("layout_digest", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("name", [*cells.CELLS, *cells.PENDING])
def test_layout_is_the_committed_geometry(name):
    """A layout change shows here first (tests/cases/layout_digest.json, tools/layout_digest.py --write
    after a change you meant); a cell whose digest holds keeps its checks and characterization."""
    import json
    from obtick import layout
    tool = _digest_tool()
    committed = json.loads(tool.FILE.read_text())
    gcell, _ = layout.build(cells.get(name))
    assert tool.digest(gcell) == committed.get(name), f"{name}: layout changed; see tools/layout_digest.py"


def test_layout_digest_sees_one_grid_step():
    import gdstk
    from obtick import layout
    tool = _digest_tool()
    gcell, _ = layout.build(cells.get("obt_div2_1"))
    moved = gdstk.Cell("obt_div2_1")
    for k, p in enumerate(gcell.polygons):
        q = p.copy()
        if k == 0:
            q.translate(r("grid"), 0)
        moved.add(q)
    for l in gcell.labels:
        moved.add(l.copy())
    assert tool.digest(moved) != tool.digest(gcell)
    same = gdstk.Cell("obt_div2_1")
    for p in gcell.polygons:
        same.add(p.copy())
    for l in gcell.labels:
        same.add(l.copy())
    assert tool.digest(same) == tool.digest(gcell)


# -- the layout memo (obtick/memo.py): a layout is made once per state of the sources ----------------
def _plain(x):
    """x as dicts, lists and values (objects by their attributes), for comparing build infos."""
    if isinstance(x, dict):
        return {k: _plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_plain(v) for v in x]
    if isinstance(x, (set, frozenset)):
        return sorted(repr(_plain(v)) for v in x)
    if hasattr(x, "__dict__"):
        return {"__class__": type(x).__name__, **_plain(vars(x))}
    return x


def test_layout_memo_is_keyed_by_the_cell_and_the_sources(tmp_path, monkeypatch):
    """The same CellDef gives the stored layout back (a fresh gdstk cell each call, equal to one made with
    the memo off); a changed parameter or a changed source text is another key; a garbled entry is made
    afresh; OBTICK_MEMO=off stores nothing."""
    import dataclasses
    import gdstk
    from obtick import layout, memo
    tool = _digest_tool()
    monkeypatch.setenv("OBTICK_MEMO", str(tmp_path / "memo"))
    cdef = cells.get("obt_divbuf_4")
    a, info_a = layout.build(cdef)
    stored = list((tmp_path / "memo" / "layout").glob("*.pkl"))
    assert len(stored) == 1
    b, info_b = layout.build(cdef)
    same = lambda x, y: _plain(x) == _plain(y)                              # info holds the router's Route
    assert a is not b and same(info_a, info_b) and tool.digest(a) == tool.digest(b)
    b.add(gdstk.rectangle((0, 0), (1, 1), layer=8, datatype=0))           # a caller's change stays its own
    assert tool.digest(layout.build(cdef)[0]) == tool.digest(a)
    monkeypatch.setenv("OBTICK_MEMO", "off")
    fresh, info_f = layout.build(cdef)
    assert tool.digest(fresh) == tool.digest(a) and same(info_f, info_a)
    monkeypatch.setenv("OBTICK_MEMO", str(tmp_path / "memo"))
    other = dataclasses.replace(cdef, params={**cdef.params, "drive": -1})
    assert memo.key("layout", repr(other)) != memo.key("layout", repr(cdef))
    memo.sources.cache_clear()
    k0 = memo.key("layout", repr(cdef))
    monkeypatch.setattr(memo, "PKG", tmp_path / "pkg")
    (tmp_path / "pkg").mkdir()
    (tmp_path / "pkg" / "x.py").write_text("A = 1\n")
    memo.sources.cache_clear()
    k1 = memo.key("layout", repr(cdef))
    (tmp_path / "pkg" / "x.py").write_text("A = 2\n")
    memo.sources.cache_clear()
    assert len({k0, k1, memo.key("layout", repr(cdef))}) == 3
    monkeypatch.undo()
    memo.sources.cache_clear()
    monkeypatch.setenv("OBTICK_MEMO", str(tmp_path / "memo"))
    stored[0].write_bytes(stored[0].read_bytes()[:40])                     # garbled: made afresh
    again, _ = layout.build(cdef)
    assert tool.digest(again) == tool.digest(a) and len(stored[0].read_bytes()) > 40
    monkeypatch.setenv("OBTICK_MEMO", "off")
    assert not memo.enabled() and memo.load_pickle("layout", "x") is None


def test_the_committed_buffer_sizes_are_what_the_sizing_tool_lays_out():
    """tools/size_divbuf.py lays out each committed sizing (obtick/cells/divbuf.py SIZES) with the route settings
    the cell carries, in the kit buffer's width (8 and 13 sites), and the hand-written schematic holds the same
    devices: each finger of each stage at its SIZES width."""
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "tools" / "size_divbuf.py"
    spec_ = importlib.util.spec_from_file_location("size_divbuf", path)
    tool = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(tool)
    from obtick.cells import divbuf as D
    for drive, sites in ((4, 8), (8, 13)):
        s = D.SIZES[drive]
        cdef, _, info = tool.routed(drive, s)
        assert cdef.params.get("route", {}) == cells.get(f"obt_divbuf_{drive}").params.get("route", {}), drive
        assert info["sites"] == sites, (drive, info["sites"])
        want = sorted([("p", "A", s.pre_p)] * s.pre + [("n", "A", s.pre_n)] * s.pre +
                      [("p", "XB", s.out_p)] * s.out + [("n", "XB", s.out_n)] * s.out)
        got = []
        for line in cells.get(f"obt_divbuf_{drive}").cdl_path().read_text().splitlines():
            m = re.match(r"M\S+ \S+ (\S+) \S+ \S+ sg13_lv_([np])mos .*w=([\d.]+)([un])", line)
            if m:
                got.append((m.group(2), m.group(1), round(float(m.group(3)) * (1 if m.group(4) == "u" else 1e-3), 3)))
        assert sorted(got) == want, (drive, sorted(got), want)


def _size_div2_tool():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "tools" / "size_div2.py"
    spec_ = importlib.util.spec_from_file_location("size_div2", path)
    tool = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(tool)
    return tool


def test_the_committed_divider_sizes_are_what_the_sizing_tool_lays_out():
    """tools/size_div2.py lays out each committed sizing (obtick/cells/div2.py SIZES) as the library cell: the
    same stick rows, route settings and template, drive 1 in at most 17 sites (0.6x the kit flop)."""
    from obtick.cells import div2 as D
    tool = _size_div2_tool()
    for drive, s in D.SIZES.items():
        cdef, _, info = tool.laid_out(drive, s)
        lib = cells.get(f"obt_div2_{drive}")
        assert (cdef.p_row, cdef.n_row, cdef.params) == (lib.p_row, lib.n_row, lib.params), drive
        assert info["template"].tracks == D.TRACKS
    assert tool.laid_out(1, D.SIZES[1])[2]["sites"] <= 17


def test_divider_sizing_verdict_fails_each_term_just_past_its_limit():
    """size_div2.judge on made-up figures against the family's targets (spec/obtick.toml [targets.family.
    obt_div2]): area and energy just inside pass, each just past fails naming that term alone; a run that does
    not divide or has no fclk,max is no admissible sizing.  better() prefers the faster admissible sizing in
    either order, never an inadmissible one nor a gain within the bisection's tolerance, and does not rank the
    area (the rows fix it); closer() walks toward the energy target only without losing fclk,max."""
    from obtick.benches import report
    tool = _size_div2_tool()
    tg = report._family("obt_div2_1", report.TARGETS)
    kit = {"area": 50.0, "fmax": 1.6e9, "energy": 60e-15}
    ok = {"sizing": {}, "area": 50.0 * tg["area"] * 0.999, "energy": 60e-15 * tg["energy"] * 0.999, "fmax": 2e9,
          "divides_1ghz": True}
    assert tool.judge(ok, kit) == ([], 2e9 / 1.6e9)
    big = ok | {"area": 50.0 * tg["area"] * 1.001}
    hot = ok | {"energy": 60e-15 * tg["energy"] * 1.001}
    assert [p.split()[0] for p in tool.judge(big, kit)[0]] == ["area"] and tool.judge(big, kit, area=False)[0] == []
    assert [p.split()[0] for p in tool.judge(hot, kit)[0]] == ["energy"]
    assert tool.judge(ok | {"divides_1ghz": False}, kit)[0] == ["does not divide at 1 GHz"]
    assert tool.judge(ok | {"fmax": float("nan")}, kit)[0] == ["no fclk,max"]
    assert tool.judge({"sizing": {}, "error": "does not route"}, kit)[0] == ["does not route"]
    fast = ok | {"fmax": 2.1e9}
    assert tool.better(fast, ok, kit) and not tool.better(ok, fast, kit)
    assert not tool.better(ok | {"fmax": 2e9 * (1 + tool.fmax_mod.TOL / 2)}, ok, kit)     # within the bisection
    assert not tool.better(hot | {"fmax": 3e9}, ok, kit) and tool.better(ok, hot | {"fmax": 3e9}, kit)
    assert tool.better(big | {"fmax": 2.1e9}, ok, kit)                                  # the area does not rank
    hotter = hot | {"energy": hot["energy"] * 1.1}                     # both past the target: a walk
    assert tool.closer(hot, hotter, hotter, kit) and not tool.closer(hotter, hot, hotter, kit)
    assert not tool.closer(hot | {"fmax": 2e9 * (1 - 2 * tool.fmax_mod.TOL)}, hotter, hotter, kit)
