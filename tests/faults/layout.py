"""DELIBERATE TEST BUGS: damaged copies of a built cell's layout; kit DRC or kit LVS must catch each.

Each fault takes a freshly built (gdstk cell, info) pair of one cell (obtick.layout.build: a copy made for
the test, never the library's views), damages the cell in place and returns a one-line description.  The
faults find their place in the cell from its build info (columns, tracks, routed nets), so that they follow
the cells as they change; a fault that has no place in a cell raises NotApplicable, naming why.
tests/test_03_kit_checks.py runs the table of these faults over every cell where they apply:

  m1_spacing     Metal1 grown to M1.b - 5 nm from its neighbour          kit DRC must report M1.b
  poly_spacing   a gate line widened to Gat.b - 5 nm from the next gate   kit DRC must report Gat.b
  remove_contact the diffusion contacts of one source/drain column cut    kit LVS must not match
                 (in most cells the node's only contact in its row)
  swap_labels    two pin labels swapped (an output and an input, or two   kit LVS must not match
                 inputs of a cell that is not symmetric in them)
  cut_via        every Via1 of an inner net cut (the node split in two)   kit LVS must not match
"""
import gdstk

from obtick import template as T
from obtick.celldef import SUPPLIES
from obtick.layers import LAYERS, ld
from obtick.rules import r


class NotApplicable(ValueError):
    """The fault has no place in this cell (the reason is the message)."""


def _same_track_pairs(info, layer):
    rects = [(b, n) for (l, b, n) in info["metal"] if l == layer]
    pairs = []
    for (a, na) in rects:
        for (b, nb) in rects:
            if na != nb and a[1] == b[1] and a[3] == b[3] and a[2] < b[0]:
                pairs.append((b[0] - a[2], a, b))
    return sorted(pairs)


def m1_spacing(cell, info):
    """DRC fault: the nearest pair of Metal1 segments of two nets on one track; the left one grown until it
    is M1.b - 5 nm from its neighbour.  Kit DRC must report M1.b in the cell."""
    pairs = _same_track_pairs(info, "Metal1")
    if not pairs:
        raise NotApplicable("no two nets' Metal1 segments share a track")
    gap, a, b = pairs[0]
    new_right = round(b[0] - (r("M1.b") - 0.005), 3)
    cell.add(gdstk.rectangle((a[2] - 0.01, a[1]), (new_right, a[3]), **ld("Metal1")))
    return f"Metal1 at y={a[1]} grown to {r('M1.b') - 0.005:.3f} um from its neighbour (M1.b {r('M1.b')})"


def poly_spacing(cell, info):
    """DRC fault: of the two closest gate columns, the left gate line widened at the PMOS row's top until
    the GatPoly space to the next gate is Gat.b - 5 nm.  Kit DRC must report Gat.b in the cell."""
    xs, cols = info["xs"], info["cols"]
    gates = [xs[i] for i, c in enumerate(cols) if c["kind"] == "g"]
    if len(gates) < 2:
        raise NotApplicable(f"{len(gates)} gate column(s): no neighbouring gate")
    pitch, x0 = min((b - a, a) for a, b in zip(gates, gates[1:]))
    x1 = x0 + pitch
    right = round(x1 - T.GATE_L / 2 - (r("Gat.b") - 0.005), 3)
    y0 = T.P_ACT_TOP - 0.1
    cell.add(gdstk.rectangle((x0, y0), (right, T.P_ACT_TOP + r("Gat.c")), **ld("GatPoly")))
    return f"GatPoly at x={x0} widened to {r('Gat.b') - 0.005:.3f} um from the next gate (Gat.b {r('Gat.b')})"


def contact_target(cdef, info):
    """(column index, row, net) of the remove_contact fault: in the NMOS row, the net (not a supply) with the
    fewest source/drain columns there, an inner net before a pin, then by name; its first column from the
    left.  (In most cells that net has one column: the fault takes the node's only contact in the row.)"""
    cols = {}
    for i, c in enumerate(info["cols"]):
        if c["kind"] == "sd" and c.get("n") and c["n"] not in SUPPLIES:
            cols.setdefault(c["n"], []).append(i)
    if not cols:
        raise NotApplicable("no source/drain column of a signal net in the NMOS row")
    net = min(cols, key=lambda n: (len(cols[n]), n in cdef.pins, n))
    return cols[net][0], "n", net


def remove_contact(cell, info, column, side="n"):
    """LVS fault: every diffusion contact (Cont) of source/drain column `column` in the `side` row ("n":
    NMOS, "p": PMOS) deleted, so that the devices beside it lose their connection to the column's net.  Kit
    LVS must not match."""
    xs, c = info["xs"], info["cols"][column]
    if c["kind"] != "sd" or not c.get(side):
        raise ValueError(f"column {column} is no source/drain column with a net in the {side} row")
    x = xs[column]
    tp = info["route"].tp
    lo, hi = (T.N_ACT_BOT, tp.n_act_top) if side == "n" else (tp.p_act_bot, T.P_ACT_TOP)
    layer, dt = LAYERS["Cont"]
    victims = []
    for p in cell.polygons:
        if (p.layer, p.datatype) != (layer, dt):
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        if abs((x0 + x1) / 2 - x) < 1e-3 and lo <= (y0 + y1) / 2 <= hi:
            victims.append(p)
    if not victims:
        raise ValueError(f"found no contact of {c[side]} at x={x} in the {side} row")
    cell.remove(*victims)
    others = sum(1 for k in info["cols"] if k["kind"] == "sd" and k.get(side) == c[side]) - 1
    return (f"removed the {len(victims)} {side}-row contact(s) of net {c[side]} at x={x} "
            f"({others} other column(s) of the net in the row)")


def output_input(cdef):
    """The pins of the first label swap: the cell's first output and its first input."""
    outs = [p for p, d in cdef.pins.items() if d == "output"]
    ins = [p for p, d in cdef.pins.items() if d == "input"]
    if not outs or not ins:
        raise NotApplicable(f"{len(outs)} output(s), {len(ins)} input(s): no output and input to swap")
    return outs[0], ins[0]


def two_inputs(cdef):
    """The pins of the second label swap: the cell's first two inputs (no cell is symmetric in two of its
    inputs: each has one clock and other controls)."""
    ins = [p for p, d in cdef.pins.items() if d == "input"]
    if len(ins) < 2:
        raise NotApplicable(f"{len(ins)} input pin: no two inputs to swap")
    return ins[0], ins[1]


def swap_labels(cell, info, a, b):
    """LVS fault: the Metal1.text labels of pins `a` and `b` swapped (the kit's LVS names the layout's nets
    by them).  Kit LVS must not match."""
    la = [l for l in cell.labels if l.text == a]
    lb = [l for l in cell.labels if l.text == b]
    if len(la) != 1 or len(lb) != 1:
        raise ValueError(f"pins {a}/{b} do not have exactly one label each")
    la[0].text, lb[0].text = b, a
    return f"swapped pin labels {a} and {b}"


def via_target(cdef, info):
    """The net of the cut_via fault: the inner net (not a pin, not a supply) with the most Via1 on the
    channel tracks (first by name on a tie)."""
    count = {}
    for _, n in info["route"].vias.items():
        if n not in SUPPLIES and n not in cdef.pins:
            count[n] = count.get(n, 0) + 1
    if not count:
        raise NotApplicable("no inner net has a Via1")
    return min(count, key=lambda n: (-count[n], n))


def cut_via(cell, info, net):
    """LVS fault: every Via1 of inner net `net` on the channel tracks deleted, cutting the node in two
    (its Metal2 no longer joins its Metal1 pieces).  Kit LVS must not match."""
    xs = info["xs"]
    vias = [(t, i) for (_, t, i), n in info["route"].vias.items() if n == net]
    if not vias:
        raise NotApplicable(f"net {net} has no Via1 to cut")
    tp = info["route"].tp
    layer, dt = LAYERS["Via1"]
    pts = {(round(xs[i], 3), round(tp.level_y(t), 3)) for t, i in vias}
    victims = []
    for p in cell.polygons:
        if (p.layer, p.datatype) != (layer, dt):
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        if (round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)) in pts:
            victims.append(p)
    if not victims:
        raise ValueError(f"found none of the {len(pts)} Via1 of net {net} in the cell")
    cell.remove(*victims)
    return f"cut inner net {net}: removed {len(victims)} Via1"
