"""Turn a CellDef into a gdstk cell: frame, devices, router result, pins."""
import datetime
import math
import tempfile
from pathlib import Path

import gdstk

from . import access, memo
from . import template as T
from .layers import ld
from .router import LEVEL_N, M1_HALO, RoutingError, route, sd_contacted
from .rules import r

GRID = r("grid")
GDS_TIME = datetime.datetime(2026, 1, 1)     # the GDS header's date: the same cell gives the same bytes


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1, net=None, log=None):
    b = (snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle(b[:2], b[2:], **ld(layer)))
    if log is not None:
        log.append((layer, b, net))


def column_x(cols, through=()):
    """x of every column (gate, source/drain, break), centred in whole sites, and the cell width.

    through: nets whose source/drain columns carry Metal1 up through the channel (an output joining its
    P and N drains): such a column stands M1_HALO from a gate column of another net beside it, so that
    the gate's poly contact and its Metal1 fit on every track beside the column (template v2)."""
    def far(a, b):
        sd, g = (a, b) if a["kind"] == "sd" else (b, a)
        return sd["kind"] == "sd" and g["kind"] == "g" and any(
            sd[s] in through and sd[s] not in (g["p"], g["n"]) for s in ("p", "n"))
    xs, x = [], T.EDGE_MARGIN + T.ACT_END
    prev = None
    for c in cols:
        if prev is not None:
            if c["kind"] == "brk":
                x += T.ACT_END + r("Act.b") / 2
            elif prev["kind"] == "brk":
                x += T.ACT_END + r("Act.b") / 2
            elif far(prev, c):
                x += max(T.SD_TO_GATE, M1_HALO)
            else:
                x += T.SD_TO_GATE
        xs.append(x)
        prev = c
    width = math.ceil((xs[-1] + T.ACT_END + T.EDGE_MARGIN) / T.SITE_W - 1e-6) * T.SITE_W
    shift = snap((width - (xs[-1] + T.ACT_END + T.EDGE_MARGIN)) / 2)
    return [snap(x + shift) for x in xs], round(width, 3)


def frame(cell, width, log=None):
    """Rails, ties, wells, implants and boundary shared by every cell."""
    H = T.CELL_H
    rect(cell, "prBoundary", 0, 0, width, H)
    for y in (0, H):
        rect(cell, "Metal1", 0, y - T.RAIL_HW, width, y + T.RAIL_HW, "VSS" if y == 0 else "VDD", log)
        rect(cell, "Metal1.pin", 0, y - T.RAIL_HW, width, y + T.RAIL_HW)
        rect(cell, "Activ", 0, y - T.TIE_HW, width, y + T.TIE_HW)
        x = T.TIE_CONT_X0
        while x + T.CNT <= width - r("Cnt.c") + 1e-9:
            rect(cell, "Cont", x, y - T.CNT / 2, x + T.CNT, y + T.CNT / 2)
            x += T.TIE_CONT_PITCH
    cell.add(gdstk.Label("VSS", (snap(width / 2), 0), **_txt()))
    cell.add(gdstk.Label("VDD", (snap(width / 2), H), **_txt()))
    rect(cell, "pSD", -T.PSD_X_OUT, -T.PSD_TIE_HW, width + T.PSD_X_OUT, T.PSD_TIE_HW)
    rect(cell, "pSD", -T.PSD_X_OUT, T.PSD_Y0, width + T.PSD_X_OUT, T.PSD_Y1)
    rect(cell, "NWell", -T.NWELL_X_OUT, T.NWELL_Y0, width + T.NWELL_X_OUT, T.NWELL_TOP)


def _txt():
    return {"layer": 8, "texttype": 25}


def build(cdef, check_access=True):
    """Build the layout of one cell; returns (gdstk.Cell, info dict).  Raises access.AccessError where a
    pin misses the pin-access rule (check_access=False: only for searches that report it themselves).

    Made once per state of the sources (obtick/memo.py): a cell built before from the same CellDef and the
    same generator code is read back from build/memo/layout (GDS and info), a fresh gdstk.Cell each call."""
    k = memo.key("layout", repr(cdef), check_access, gdstk.__version__)
    hit = memo.load_pickle("layout", k)
    if hit is not None:
        gds, info = hit
        with tempfile.TemporaryDirectory() as d:
            f = Path(d) / "c.gds"
            f.write_bytes(gds)
            cells = {c.name: c for c in gdstk.read_gds(str(f)).cells}
        if cdef.name in cells:
            return cells[cdef.name], info
    cell, info = _build(cdef, check_access)
    with tempfile.TemporaryDirectory() as d:
        f = Path(d) / "c.gds"
        lib = gdstk.Library("obtick", unit=1e-6, precision=1e-9)
        lib.add(cell.copy(cdef.name))
        lib.write_gds(str(f), timestamp=GDS_TIME)
        memo.store_pickle("layout", k, (f.read_bytes(), info))
    return cell, info


def _build(cdef, check_access=True):
    """The cell on the first of its templates (template.choices: fewest channel tracks first) on which
    it routes and, with check_access, meets the pin-access rule."""
    last = None
    for tm in T.choices(cdef):
        try:
            return _build_on(cdef, tm, check_access)
        except (RoutingError, access.AccessError) as e:
            last = e
    raise last


def _build_on(cdef, tm, check_access):
    cols = cdef.columns()
    xs, width = column_x(cols, cdef.params.get("through", ()))
    pins = list(cdef.pins)
    rt = route(cols, xs, pins, tp=tm, **cdef.params.get("route", {}))   # router settings found with the rows
    ly = tm.level_y
    cell = gdstk.Cell(cdef.name)
    log = []
    frame(cell, width, log)
    H = T.CELL_H

    # Activ islands (split at breaks), each device at its own width from the rail-side edge
    wid = device_widths(cols, tm)
    start = 0
    for i, c in enumerate(cols + [{"kind": "brk"}]):
        if c["kind"] == "brk":
            for side in ("n", "p"):
                _island(cell, xs, wid, start, i - 1, side)
            start = i + 1

    # Diffusion contacts (a column of them up the device where Metal1 of the net covers it: the
    # supply straps, and a net's Metal1 jog from its pad row into the channel), supply straps, pads
    hw = T.CNT / 2
    for (i, side) in sorted(sd_contacted(cols, pins, tm)):
        x, net = xs[i], cols[i][side]
        reach = _contact_reach(cols, wid, tm, rt, i, side)
        if side == "n":
            cy0 = T.N_CONT_Y0
            ys = _contact_stack(cy0, reach, +1)
            for y in ys:
                rect(cell, "Cont", x - hw, y, x + hw, y + T.CNT)
            if net == "VSS":
                rect(cell, "Metal1", x - hw, 0, x + hw, ys[-1] + T.CNT + r("M1.c1"), "VSS", log)

        else:
            cy1 = T.P_CONT_Y1
            ys = _contact_stack(cy1, reach, -1)
            for y in ys:
                rect(cell, "Cont", x - hw, y - T.CNT, x + hw, y)
            if net == "VDD":
                rect(cell, "Metal1", x - hw, ys[-1] - T.CNT - r("M1.c1"), x + hw, H, "VDD", log)


    # Gates: poly lines, split where the P and N gate nets differ
    gl = T.GATE_L / 2
    po = rt.nodes("po")
    y_bot, y_top = T.N_ACT_BOT - r("Gat.c"), T.P_ACT_TOP + r("Gat.c")
    for i, c in enumerate(cols):
        if c["kind"] != "g":
            continue
        x = xs[i]
        mine = {}
        for (_, t, j), net in po.items():
            if j == i:
                mine.setdefault(net, []).append(t)
        if c["p"] == c["n"]:
            rect(cell, "GatPoly", x - gl, y_bot, x + gl, y_top)
            mine.pop(c["p"], None)
        else:
            tp = min(mine.pop(c["p"]))
            tn = max(mine.pop(c["n"]))
            rect(cell, "GatPoly", x - gl, tm.track_y[tp], x + gl, y_top)
            rect(cell, "GatPoly", x - gl, y_bot, x + gl, tm.track_y[tn])
        for net, ts in mine.items():          # poly jumpers of other nets
            rect(cell, "GatPoly", x - gl, tm.track_y[min(ts)], x + gl, tm.track_y[max(ts)])
    pp = T.POLY_PAD / 2
    for (_, t, i), net in rt.pconts.items():
        x, y = xs[i], tm.track_y[t]
        rect(cell, "GatPoly", x - pp, y - pp, x + pp, y + pp)
        rect(cell, "Cont", x - hw, y - hw, x + hw, y + hw)
        if rt.pconts.get(("c", t + 1, i)) == net:      # two pads of one net on neighbouring
            rect(cell, "GatPoly", x - pp, y, x + pp, tm.track_y[t + 1])   # tracks: fill the notch

    # Metal1 along the tracks
    m1 = rt.nodes("m1")
    ends = {}
    for (_, t, i) in rt.vias:
        ends[(t, i)] = r("V1.a") / 2 + r("V1.c1")
    for (_, t, i) in rt.pconts:
        ends.setdefault((t, i), T.CNT / 2 + r("M1.c1"))
    shapes = {}
    for t in range(LEVEL_N, tm.level_p + 1):
        run = []
        for i in range(len(cols) + 1):
            net = m1.get(("m1", t, i)) if i < len(cols) else None
            if cols[i]["kind"] == "brk" if i < len(cols) else False:
                continue
            if net in ("VDD", "VSS") and t in (LEVEL_N, tm.level_p):
                net = None                    # supply straps are drawn with the devices
            if run and (net != run[0][1]):
                _m1run(cell, xs, t, run, ends, shapes, log, rt.jogs, tm)
                run = []
            if net is not None:
                run.append((i, net))
    # Metal1 jogs from one level to the next inside a column
    for (_, t, i), net in rt.jogs.items():
        rect(cell, "Metal1", xs[i] - T.TRACK_W / 2, ly(t), xs[i] + T.TRACK_W / 2, ly(t + 1), net, log)
    # Metal2 and Via1 in source/drain columns
    m2 = rt.nodes("m2")
    for i in range(len(cols)):
        lvls = sorted((lv, net) for (_, lv, j), net in m2.items() if j == i)
        k = 0
        while k < len(lvls):
            k2 = k
            while k2 + 1 < len(lvls) and lvls[k2 + 1][1] == lvls[k][1] and lvls[k2 + 1][0] == lvls[k2][0] + 1:
                k2 += 1
            e = r("V1.a") / 2 + r("Vn.c1")
            rect(cell, "Metal2", xs[i] - r("Mn.a") / 2, ly(lvls[k][0]) - e,
                 xs[i] + r("Mn.a") / 2, ly(lvls[k2][0]) + e, lvls[k][1], log)
            k = k2 + 1
    e = r("V1.a") / 2 + r("Vn.c1")
    runs = _runs(rt.m2h)
    for t, a, b, net in runs:                         # Metal2 along a track or pad row, as tall as a via
        def end(i):                                   # landing; where it steps to the net's run on the
            step = any(n2 == net and abs(t2 - t) == 1 and a2 <= i <= b2 for t2, a2, b2, n2 in runs)
            return r("Mn.a") / 2 if step else e       # next level, it stops at the column's edge (else
        rect(cell, "Metal2", xs[a] - end(a), ly(t) - e, xs[b] + end(b), ly(t) + e, net, log)   # a notch)
    for (_, t, i), net in rt.vias.items():
        _via(cell, xs[i], ly(t), log)
        if net in ("VDD", "VSS") and t in (LEVEL_N, tm.level_p):
            _pad(cell, xs[i], ly(t), net, log)     # Via1 landing on a supply strap

    # Pins: the Metal1 of each signal net in the channel
    for p in pins:
        rs = [b for (layer, b, n) in log if layer == "Metal1" and n == p]   # every Metal1 of the pin net
        if not rs:
            raise RuntimeError(f"{cdef.name}: pin {p} has no Metal1 in the channel")
        for (x0, y0, x1, y1) in rs:
            rect(cell, "Metal1.pin", x0, y0, x1, y1)
        x0, y0, x1, y1 = max(rs, key=lambda b: b[2] - b[0])
        cell.add(gdstk.Label(p, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), **_txt()))
    info = {"width": width, "sites": round(width / T.SITE_W), "area": round(width * H, 4), "template": tm,
            "pin_shapes": shapes, "route": rt, "xs": xs, "cols": cols, "metal": log,
            "antenna": antenna(cols, xs, pins, cdef.pins, tm),
            "access": access.fewest(log, pins), "metal2": metal2_use(log, cdef.params.get("route", {}), pins, xs, tm)}
    if check_access:
        access.check(cdef.name, log, pins)      # the pin-access rule, for every cell (obtick/access.py)
    return cell, info


def metal2_use(log, route_settings, pins, xs, tm=T.V1):
    """What the cell's Metal2 is for, in shapes: {"shapes", "via1", "spines": {pin: n}, "pins": n,
    "nets": n, "supply": n}.  A spine (route setting `spines`) is Metal2 of a pin laid for the block
    router's Via2; "pins" is the rest of the pins' Metal2 (straps joining a pin's P and N diffusion),
    "nets" that of internal nets and "supply" the Via1 landings on supply straps: Metal2 that carries a net
    across Metal1 of other nets where the channel's Metal1 cannot."""
    m2 = [n for layer, _, n in log if layer == "Metal2"]
    out = {"shapes": len(m2), "via1": sum(1 for layer, _, _ in log if layer == "Via1"),
           "spines": {}, "pins": 0, "nets": 0, "supply": 0}
    spine_shapes = set()
    for pin, (i, l0, l1) in spines_of(route_settings).items():
        for layer, b, n in log:
            if layer == "Metal2" and n == pin and abs((b[0] + b[2]) / 2 - xs[i]) < 1e-6 \
                    and b[1] <= tm.level_y(l0) and b[3] >= tm.level_y(l1):
                spine_shapes.add(b)
    for layer, b, n in log:
        if layer != "Metal2":
            continue
        if b in spine_shapes:
            out["spines"][n] = out["spines"].get(n, 0) + 1
        elif n in ("VDD", "VSS"):
            out["supply"] += 1
        elif n in pins:
            out["pins"] += 1
        else:
            out["nets"] += 1
    return out


def spines_of(route_settings):
    return {p: tuple(s) for p, s in route_settings.get("spines", {}).items()}


def _runs(m2h):
    """Metal2 steps along a level merged into runs: [(level, first column, last column, net)]."""
    steps = sorted((net, t, a, b) for (_, t, a, b), net in m2h.items())
    out = []
    for net, t, a, b in steps:
        if out and out[-1][3] == net and out[-1][0] == t and a <= out[-1][2]:
            out[-1][2] = max(out[-1][2], b)
        else:
            out.append([t, a, b, net])
    return [tuple(x) for x in out]


def _pad(cell, x, y, net=None, log=None):
    rect(cell, "Metal1", x - T.PAD_W / 2, y - T.PAD_H / 2, x + T.PAD_W / 2, y + T.PAD_H / 2, net, log)


def _via(cell, x, y, log=None):
    v = r("V1.a") / 2
    rect(cell, "Via1", x - v, y - v, x + v, y + v, None, log)


def _m1run(cell, xs, t, run, ends, shapes, log, jogs=(), tm=T.V1):
    i0, net = run[0]
    i1 = run[-1][0]
    if t in (LEVEL_N, tm.level_p):               # diffusion pad level
        dflt, h = T.PAD_W / 2, T.PAD_H
    else:
        dflt, h = T.CNT / 2 + r("M1.c1"), T.TRACK_W
    x0 = xs[i0] - max(ends.get((t, i0), 0), dflt)
    x1 = xs[i1] + max(ends.get((t, i1), 0), dflt)
    y = tm.level_y(t)
    b = (snap(x0), snap(y - h / 2), snap(x1), snap(y + h / 2))
    if t not in (LEVEL_N, tm.level_p) and (b[2] - b[0]) * (b[3] - b[1]) < r("M1.d") - 1e-9 \
            and not any(k[2] in (i0, i1) and k[1] in (t, t - 1) for k in jogs):
        raise RuntimeError(f"internal: Metal1 of {net} on track {t} below M1.d")
    rect(cell, "Metal1", *b, net, log)
    shapes.setdefault(net, []).append(b)


def antenna(cols, xs, pins, dirs, tm=T.V1):
    """ANTENNAGATEAREA of inputs (W*L of gates on the pin) and ANTENNADIFFAREA of outputs
    (Activ area of the source/drain regions on the pin), in um2."""
    wid = device_widths(cols, tm)
    out = {}
    for p in pins:
        area = 0.0
        for i, c in enumerate(cols):
            if c["kind"] == "g":
                area += (wid[i]["p"] if c["p"] == p else 0) * T.GATE_L + (wid[i]["n"] if c["n"] == p else 0) * T.GATE_L
            elif c["kind"] == "sd":
                left = xs[i - 1] + T.GATE_L / 2 if i > 0 and cols[i - 1]["kind"] == "g" else xs[i] - T.ACT_END
                right = xs[i + 1] - T.GATE_L / 2 if i + 1 < len(cols) and cols[i + 1]["kind"] == "g" else xs[i] + T.ACT_END
                if dirs[p] == "output":
                    for side in ("p", "n"):
                        if c[side] != p:
                            continue
                        # each half of the region at the width of the device beside it
                        if left < xs[i]:
                            area += (xs[i] - left) * _side_w(cols, wid, i, i - 1, side)
                        if right > xs[i]:
                            area += (right - xs[i]) * _side_w(cols, wid, i, i + 1, side)
        out[p] = round(area, 4)
    return out


def device_widths(cols, tm):
    """{gate column: {"n": um, "p": um}}: each device's width, its stick width or its row's band."""
    return {i: {"n": c["wn"] if c.get("wn") is not None else tm.n_w,
                "p": c["wp"] if c.get("wp") is not None else tm.p_w}
            for i, c in enumerate(cols) if c["kind"] == "g"}


def _side_w(cols, wid, i, j, side):
    """Width of the diffusion of source/drain column i on the side of column j: that of the gate at j,
    or at an island end that of the gate on i's other side."""
    if 0 <= j < len(cols) and cols[j]["kind"] == "g":
        return wid[j][side]
    k = 2 * i - j
    return wid[k][side]


def _island(cell, xs, wid, a, b, side):
    """The Activ of one row of the island of columns a..b: each gate's device at its width.  Where two
    devices of unequal width share a source/drain, the step lies Act.c past the wider gate (its
    diffusion extends that far at its full width) and so Gat.d or more from the narrower gate's poly;
    one rectangle where every device of the island has the same width."""
    ws = [wid[i][side] for i in range(a, b + 1) if i in wid]

    def band(w):
        return (T.N_ACT_BOT, T.N_ACT_BOT + w) if side == "n" else (T.P_ACT_TOP - w, T.P_ACT_TOP)
    x0, x1 = xs[a] - T.ACT_END, xs[b] + T.ACT_END
    if len(set(ws)) == 1:
        rect(cell, "Activ", x0, band(ws[0])[0], x1, band(ws[0])[1])
        return
    reach = T.GATE_L / 2 + r("Act.c")
    gates = [i for i in range(a, b + 1) if i in wid]
    edge = {}                                   # (left gate, right gate) -> x of the step between them
    for i, j in zip(gates, gates[1:]):
        k = (i + j) // 2
        wi, wj = wid[i][side], wid[j][side]
        x = xs[k] if wi == wj else max(xs[k], xs[i] + reach) if wi > wj else min(xs[k], xs[j] - reach)
        narrow = j if wi > wj else i
        if wi != wj and abs(x - xs[narrow]) - T.GATE_L / 2 < r("Gat.d") - 1e-9:
            raise RuntimeError(f"internal: a width step at x={x:.3f} breaks Gat.d")
        edge[(i, j)] = x
    parts = []
    for n, i in enumerate(gates):
        left = edge[(gates[n - 1], i)] if n > 0 else x0
        right = edge[(i, gates[n + 1])] if n + 1 < len(gates) else x1
        y0, y1 = band(wid[i][side])
        parts.append(gdstk.rectangle((snap(left), snap(y0)), (snap(right), snap(y1))))
    for poly in gdstk.boolean(parts, [], "or", **ld("Activ")):
        cell.add(poly)


def _contact_reach(cols, wid, tm, rt, i, side):
    """How far from its rail-side edge the contacts of source/drain column i may go (a y): inside the
    narrower device beside it (Cnt.c), and where Metal1 of the column's own net covers them: a supply
    strap up to M1.b short of a channel track's Metal1, a signal net as far as its Metal1 jog from the
    pad row into the channel reaches; a signal net without a jog keeps its one contact."""
    ws = [wid[j][side] for j in (i - 1, i + 1) if j in wid]
    w = min(ws)
    net = cols[i][side]
    if side == "n":
        act = T.N_ACT_BOT + w - r("Cnt.c")
        if net in ("VDD", "VSS"):
            return min(act, tm.track_y[0] - T.TRACK_W / 2 - r("M1.b") - r("M1.c1"))
        if rt.jogs.get(("j", LEVEL_N, i)) == net:
            return act
        return T.N_CONT_Y0 + T.CNT
    act = T.P_ACT_TOP - w + r("Cnt.c")
    if net in ("VDD", "VSS"):
        return max(act, tm.track_y[-1] + T.TRACK_W / 2 + r("M1.b") + r("M1.c1"))
    if rt.jogs.get(("j", tm.tracks - 1, i)) == net:
        return act
    return T.P_CONT_Y1 - T.CNT


def _contact_stack(y_first, reach, sense):
    """Contact edges from the rail-side one (y_first: its bottom for +1, its top for -1) towards the
    channel at the Cnt.a + Cnt.b pitch while a contact ends within reach; always the first one."""
    ys, pitch = [y_first], T.CNT + r("Cnt.b")
    while True:
        y = ys[-1] + sense * pitch
        far_edge = y + T.CNT if sense > 0 else y - T.CNT
        if (far_edge - reach) * sense > 1e-9:
            return [snap(v) for v in ys]
        ys.append(y)
