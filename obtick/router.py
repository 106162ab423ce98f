"""Channel router for one cell.

Grid: every gate and source/drain column of the cell (x) times the channel
tracks (y).  Layers: Metal1 runs along the tracks (horizontal), GatPoly runs
up and down gate columns, Metal2 runs up and down source/drain columns and
reaches the diffusion pads of both rows (Via1 on the pad).  A net is routed as
a tree with Dijkstra searches from the tree to its next terminal.  Spacing is
kept by construction: a node is refused when another net sits closer than the
rule allows (distances computed from rules.py and template.py).
"""
import heapq
import itertools
import random

from . import template as T
from .rules import r

# Centre-to-centre distances below which two nets conflict on a layer.
M1_HALO = 2 * (r("V1.a") / 2 + r("V1.c1")) + r("M1.b")       # 0.47 along a track
M2_HALO = 2 * (r("V1.a") / 2 + r("Vn.c1")) + r("Mn.b")       # 0.50 along a column
PO_HALO = T.POLY_PAD + r("Gat.b")                             # 0.48 along a gate column
LEVEL_N, LEVEL_P = -1, T.N_TRACKS                            # Metal2 levels of the row pads


def level_y(lv):
    if lv == LEVEL_N:
        return T.N_VIA_Y
    if lv == LEVEL_P:
        return T.P_VIA_Y
    return T.TRACKS[lv]


class RoutingError(RuntimeError):
    pass


class Route:
    """Result: node ownership plus the Via1 and poly-contact positions."""

    def __init__(self, cols, occ, vias, pconts):
        self.cols, self.occ, self.vias, self.pconts = cols, occ, vias, pconts

    def nodes(self, layer):
        return {k: v for k, v in self.occ.items() if k[0] == layer}


def terminals(cols, pins):
    """Terminal groups per net, and the nodes each net reserves."""
    count = {}
    for c in cols:
        if c["kind"] == "sd":
            for side in ("p", "n"):
                if c[side] is not None:
                    count[c[side]] = count.get(c[side], 0) + 1
        elif c["kind"] == "g":
            for side in ("p", "n"):
                count[c[side]] = count.get(c[side], 0) + 10   # gate nets are always routed
    terms, reserve = {}, {}
    for i, c in enumerate(cols):
        if c["kind"] == "sd":
            for side, lv in (("p", LEVEL_P), ("n", LEVEL_N)):
                net = c[side]
                if net is None:
                    continue
                if net in ("VDD", "VSS"):
                    reserve[("m1", lv, i)] = net      # strap to the rail
                    continue
                if count[net] == 1 and net not in pins:
                    continue          # internal node of a series stack: no contact
                reserve[("m1", lv, i)] = net
                terms.setdefault(net, []).append({("m1", lv, i)})
        elif c["kind"] == "g":
            if c["p"] == c["n"]:
                grp = {("po", t, i) for t in range(T.N_TRACKS)}
                for nd in grp:
                    reserve[nd] = c["p"]
                terms.setdefault(c["p"], []).append(grp)
            else:
                reserve[("po", T.N_TRACKS - 1, i)] = c["p"]
                reserve[("po", 0, i)] = c["n"]
                terms.setdefault(c["p"], []).append({("po", T.N_TRACKS - 1, i)})
                terms.setdefault(c["n"], []).append({("po", 0, i)})
    return terms, reserve


def sd_contacted(cols, pins):
    """(column, side) pairs that get a diffusion contact."""
    _, reserve = terminals(cols, pins)
    out = set()
    for i, c in enumerate(cols):
        if c["kind"] != "sd":
            continue
        for side, lv in (("p", LEVEL_P), ("n", LEVEL_N)):
            if ("m1", lv, i) in reserve:
                out.add((i, side))
    return out


class _Router:
    def __init__(self, cols, xs, terms, reserve):
        self.cols, self.xs = cols, xs
        self.terms = terms
        self.occ = dict(reserve)
        self.vias, self.pconts = {}, {}
        self.sd = [i for i, c in enumerate(cols) if c["kind"] == "sd"]
        self.g = [i for i, c in enumerate(cols) if c["kind"] == "g"]
        self.sdset, self.gset = set(self.sd), set(self.g)

    # --- spacing by construction -------------------------------------------
    def free(self, node, net):
        own = self.occ.get(node)
        if own is not None:
            return own == net
        layer, lv, i = node
        if layer == "m1":
            for j in (i - 2, i - 1, i + 1, i + 2):
                o = self.occ.get(("m1", lv, j))
                if o is not None and o != net and abs(self.xs[i] - self.xs[j]) < M1_HALO - 1e-9:
                    return False
        elif layer == "m2":
            for l2 in range(LEVEL_N, LEVEL_P + 1):
                o = self.occ.get(("m2", l2, i))
                if o is not None and o != net and abs(level_y(lv) - level_y(l2)) < M2_HALO - 1e-9:
                    return False
        elif layer == "po":
            for l2 in range(T.N_TRACKS):
                o = self.occ.get(("po", l2, i))
                if o is not None and o != net and abs(T.TRACKS[lv] - T.TRACKS[l2]) < PO_HALO - 1e-9:
                    return False
        return True

    def neighbours(self, node):
        layer, lv, i = node
        if layer == "m1":
            for j in (i - 1, i + 1):
                if 0 <= j < len(self.cols) and self.cols[j]["kind"] != "brk":
                    yield ("m1", lv, j), 10 * abs(self.xs[i] - self.xs[j])
                elif 0 <= j < len(self.cols):     # step over a diffusion break
                    k = j + (j - i)
                    yield ("m1", lv, k), 10 * abs(self.xs[i] - self.xs[k])
            if i in self.sdset:
                yield ("m2", lv, i), 5
            if i in self.gset and 0 <= lv < T.N_TRACKS:
                yield ("po", lv, i), 3
        elif layer == "m2":
            for l2 in (lv - 1, lv + 1):
                if LEVEL_N <= l2 <= LEVEL_P:
                    yield ("m2", l2, i), 12 * abs(level_y(lv) - level_y(l2))
            yield ("m1", lv, i), 5
        elif layer == "po":
            for l2 in (lv - 1, lv + 1):
                if 0 <= l2 < T.N_TRACKS:
                    yield ("po", l2, i), 40 * T.TRACK_PITCH
            yield ("m1", lv, i), 3

    def via_ok(self, t, i):
        for (_, t2, j) in self.vias:
            if j == i and t2 != t and abs(level_y(t) - level_y(t2)) < r("V1.a") + r("V1.b") - 1e-9:
                return False
        return True

    def route_net(self, net):
        groups = [set(g) for g in self.terms[net]]
        tree = set(groups.pop(0))
        while groups:
            targets = {}
            for gi, g in enumerate(groups):
                for nd in g:
                    targets[nd] = gi
            dist = {nd: 0.0 for nd in tree}
            prev = {}
            heap = [(0.0, n) for n in tree]
            heapq.heapify(heap)
            hit = None
            while heap:
                d, nd = heapq.heappop(heap)
                if d > dist.get(nd, 1e18):
                    continue
                if nd in targets and nd not in tree:
                    hit = nd
                    break
                for nb, cost in self.neighbours(nd):
                    if not self.free(nb, net):
                        continue
                    if {nd[0], nb[0]} == {"m1", "m2"} and not self.via_ok(nd[1], nd[2]):
                        continue
                    nd2 = d + cost
                    if nd2 < dist.get(nb, 1e18) - 1e-12:
                        dist[nb] = nd2
                        prev[nb] = nd
                        heapq.heappush(heap, (nd2, nb))
            if hit is None:
                raise RoutingError(f"no path for net {net}")
            path = [hit]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            for a, b in zip(path, path[1:]):
                ls = {a[0], b[0]}
                if ls == {"m1", "m2"}:
                    self.vias[("v", a[1], a[2])] = net
                elif ls == {"m1", "po"}:
                    self.pconts[("c", a[1], a[2])] = net
            for nd in path:
                self.occ[nd] = net
                tree.add(nd)
            g = groups.pop(targets[hit])
            tree |= g


def route(cols, xs, pins, seed=1, tries=400):
    """Route all nets of a cell; returns a Route or raises RoutingError."""
    terms, reserve = terminals(cols, pins)
    nets = [n for n in terms if len(terms[n]) > 1 or n in pins]
    # pin nets that are a single gate still need Metal1: they get one contact + stub later
    order = sorted(nets, key=lambda n: -_span(cols, terms[n]))
    rng = random.Random(seed)
    last = None
    for k in range(tries):
        rt = _Router(cols, xs, terms, reserve)
        try:
            for n in order:
                if len(terms[n]) > 1:
                    rt.route_net(n)
            _check_vias(rt)
            return Route(cols, rt.occ, rt.vias, rt.pconts)
        except RoutingError as e:
            last = e
            rng.shuffle(order)
    raise RoutingError(f"router gave up after {tries} orders: {last}")


def _check_vias(rt):
    for (_, t, i) in rt.vias:
        for (_, t2, j) in rt.vias:
            if j == i and t < t2 and level_y(t2) - level_y(t) < r("V1.a") + r("V1.b") - 1e-9:
                raise RoutingError(f"Via1 too close at column {i} levels {t},{t2}")


def _span(cols, groups):
    xs = [nd[2] for g in groups for nd in g]
    return max(xs) - min(xs)
