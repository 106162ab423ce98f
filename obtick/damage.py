"""Damaged copies of a built cell, made by code so that they follow the cells as they change.

Each function takes a freshly built (gdstk cell, info) pair, damages the cell in place and
returns a one-line description.  The checks that must catch each damage are in tests/.
"""
import gdstk

from . import template as T
from .layers import LAYERS, ld
from .rules import r


def _same_track_pairs(info, layer):
    rects = [(b, n) for (l, b, n) in info["metal"] if l == layer]
    pairs = []
    for (a, na) in rects:
        for (b, nb) in rects:
            if na != nb and a[1] == b[1] and a[3] == b[3] and a[2] < b[0]:
                pairs.append((b[0] - a[2], a, b))
    return sorted(pairs)


def m1_spacing(cell, info):
    """Grow a Metal1 track segment until it is M1.b - 5 nm from its neighbour."""
    gap, a, b = _same_track_pairs(info, "Metal1")[0]
    new_right = round(b[0] - (r("M1.b") - 0.005), 3)
    cell.add(gdstk.rectangle((a[2] - 0.01, a[1]), (new_right, a[3]), **ld("Metal1")))
    return f"Metal1 at y={a[1]} grown to {r('M1.b') - 0.005:.3f} um from its neighbour (M1.b {r('M1.b')})"


def poly_spacing(cell, info):
    """Widen one gate line towards its neighbour so that the GatPoly space is Gat.b - 5 nm."""
    xs, cols = info["xs"], info["cols"]
    gates = [xs[i] for i, c in enumerate(cols) if c["kind"] == "g"]
    pitch, x0 = min((b - a, a) for a, b in zip(gates, gates[1:]))
    x1 = x0 + pitch
    right = round(x1 - T.GATE_L / 2 - (r("Gat.b") - 0.005), 3)
    y0 = T.P_ACT_TOP - 0.1
    cell.add(gdstk.rectangle((x0, y0), (right, T.P_ACT_TOP + r("Gat.c")), **ld("GatPoly")))
    return f"GatPoly at x={x0} widened to {r('Gat.b') - 0.005:.3f} um from the next gate (Gat.b {r('Gat.b')})"


def remove_contact(cell, info, net, side="n"):
    """Delete the diffusion contact of `net` in the `side` row (the node's only contact)."""
    xs, cols = info["xs"], info["cols"]
    hits = [i for i, c in enumerate(cols) if c["kind"] == "sd" and c.get(side) == net]
    if len(hits) != 1:
        raise ValueError(f"net {net} has {len(hits)} contacts in the {side} row, expected exactly one")
    x = xs[hits[0]]
    y = T.N_CONT_Y0 + T.CNT / 2 if side == "n" else T.P_CONT_Y1 - T.CNT / 2
    layer, dt = LAYERS["Cont"]
    victims = [p for p in cell.polygons if p.layer == layer and p.datatype == dt
               and abs((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2 - x) < 1e-3
               and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y) < 1e-3]
    if len(victims) != 1:
        raise ValueError(f"found {len(victims)} contacts for {net} at x={x}")
    cell.remove(*victims)
    return f"removed the only {side}-row contact of net {net} at x={x}"


def swap_labels(cell, info, a, b):
    """Swap the Metal1.text labels of two pins."""
    la = [l for l in cell.labels if l.text == a]
    lb = [l for l in cell.labels if l.text == b]
    if len(la) != 1 or len(lb) != 1:
        raise ValueError(f"pins {a}/{b} do not have exactly one label each")
    la[0].text, lb[0].text = b, a
    return f"swapped pin labels {a} and {b}"


def cut_via(cell, info, net):
    """Delete every Via1 of an inner net on the channel tracks, cutting the node in two."""
    xs = info["xs"]
    vias = [(t, i) for (_, t, i), n in info["route"].vias.items() if n == net]
    if not vias:
        raise ValueError(f"net {net} has no Via1 to cut")
    from .router import level_y
    layer, dt = LAYERS["Via1"]
    pts = {(round(xs[i], 3), round(level_y(t), 3)) for t, i in vias}
    victims = []
    for p in cell.polygons:
        if (p.layer, p.datatype) != (layer, dt):
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        if (round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)) in pts:
            victims.append(p)
    cell.remove(*victims)
    return f"cut inner net {net}: removed {len(victims)} Via1"
