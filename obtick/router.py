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
M2_PITCH = r("Mn.a") + r("Mn.b")                              # 0.41: Metal2 in neighbouring columns
M2_ALONG_TRACKS = False      # default for the negotiated mode: Metal2 along the channel tracks
LEVEL_N, LEVEL_P = T.LEVEL_N, T.V1.level_p                   # levels of the row pads (template v1)
SUPPLIES = ("VDD", "VSS")


def level_y(lv, tp=None):
    """y of a router level in a cell of template tp (default: template v1)."""
    return (tp or T.V1).level_y(lv)


class RoutingError(RuntimeError):
    pass


class Route:
    """Result: node ownership plus the Via1 and poly-contact positions."""

    def __init__(self, cols, occ, vias, pconts, jogs=None, m2h=None, tp=None):
        self.cols, self.occ, self.vias, self.pconts = cols, occ, vias, pconts
        self.tp = tp or T.V1          # the cell's template: its levels' y (level_y)
        self.jogs = jogs or {}        # ('j', level, column) -> net: Metal1 from level to level+1
        self.m2h = m2h or {}          # ('h', level, column a, column b) -> net: Metal2 along a track

    def nodes(self, layer):
        return {k: v for k, v in self.occ.items() if k[0] == layer}


def spine_nodes(cols, spines, tp=None):
    """{Metal2 node: pin}: each pin's Metal2 spine, a vertical run in one column from level l0 to l1
    (a gate column: channel tracks only), part of the pin: the block router lands Via2 on it from Metal3,
    where a cell draws nothing.  spines: {pin: (column, l0, l1)}."""
    tp = tp or T.V1
    out = {}
    for pin, (i, l0, l1) in (spines or {}).items():
        if not 0 <= i < len(cols) or cols[i]["kind"] == "brk":
            raise RoutingError(f"Metal2 spine of {pin} {(i, l0, l1)}: no such column")
        lo, hi = (LEVEL_N, tp.level_p) if cols[i]["kind"] == "sd" else (0, tp.tracks - 1)
        if not lo <= l0 <= l1 <= hi:
            raise RoutingError(f"Metal2 spine of {pin} {(i, l0, l1)}: levels outside {lo}..{hi}")
        for lv in range(l0, l1 + 1):
            out[("m2", lv, i)] = pin
    return out


def terminals(cols, pins, spines=None, tp=None):
    """Terminal groups per net, and the nodes each net reserves (a pin's Metal2 spine is one group)."""
    tp = tp or T.V1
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
            for side, lv in (("p", tp.level_p), ("n", LEVEL_N)):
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
                grp = {("po", t, i) for t in range(tp.tracks)}
                for nd in grp:
                    reserve[nd] = c["p"]
                terms.setdefault(c["p"], []).append(grp)
            else:
                if tp.tracks < 2:
                    raise RoutingError(f"gate column {i} has P gate {c['p']} and N gate {c['n']}: a split "
                                       "gate needs 2 or more channel tracks")
                reserve[("po", tp.tracks - 1, i)] = c["p"]
                reserve[("po", 0, i)] = c["n"]
                terms.setdefault(c["p"], []).append({("po", tp.tracks - 1, i)})
                terms.setdefault(c["n"], []).append({("po", 0, i)})
    # A gate tied to a supply (e.g. an always-on transmission gate) is routed to the
    # supply's diffusion straps: reaching any one strap of that supply is enough.
    for s in SUPPLIES:
        if s in terms:
            straps = {nd for nd, net in reserve.items() if net == s and nd[0] == "m1"}
            if not straps:
                raise RoutingError(f"gate tied to {s} but the cell has no {s} diffusion strap")
            terms[s] = [straps] + terms[s]
    nodes = spine_nodes(cols, spines, tp)
    for nd, pin in nodes.items():
        if nd in reserve and reserve[nd] != pin:
            raise RoutingError(f"Metal2 spine of {pin} takes {nd}, reserved for {reserve[nd]}")
        reserve[nd] = pin
    for pin in sorted(set(nodes.values())):
        terms.setdefault(pin, []).append({nd for nd, p in nodes.items() if p == pin})
    return terms, reserve


def sd_contacted(cols, pins, tp=None):
    """(column, side) pairs that get a diffusion contact."""
    tp = tp or T.V1
    _, reserve = terminals(cols, pins, tp=tp)
    out = set()
    for i, c in enumerate(cols):
        if c["kind"] != "sd":
            continue
        for side, lv in (("p", tp.level_p), ("n", LEVEL_N)):
            if ("m1", lv, i) in reserve:
                out.add((i, side))
    return out


class _Router:
    def __init__(self, cols, xs, terms, reserve, tp=None):
        self.tp = tp or T.V1
        self.cols, self.xs = cols, xs
        self.terms = terms
        self.occ = dict(reserve)
        self.vias, self.pconts = {}, {}
        self.sd = [i for i, c in enumerate(cols) if c["kind"] == "sd"]
        self.g = [i for i, c in enumerate(cols) if c["kind"] == "g"]
        self.sdset, self.gset = set(self.sd), set(self.g)
        self.jogs_ok = False
        self.gate_m2 = False          # Metal2 in gate columns (then also checked across columns)
        self.m2_levels = frozenset()  # levels where Metal2 may run along the row (tracks, pads)
        self.m2h = {}
        self.jogs = {}
        self.m2_weight = 1.0          # cost of Metal2 and Via1 steps against Metal1 ones (route setting)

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
            for l2 in range(LEVEL_N, self.tp.level_p + 1):
                o = self.occ.get(("m2", l2, i))
                if o is not None and o != net and abs(self.tp.level_y(lv) - self.tp.level_y(l2)) < M2_HALO - 1e-9:
                    return False
        elif layer == "po":
            for l2 in range(self.tp.tracks):
                o = self.occ.get(("po", l2, i))
                if o is not None and o != net and abs(self.tp.track_y[lv] - self.tp.track_y[l2]) < PO_HALO - 1e-9:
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
                yield ("m2", lv, i), 5 * self.m2_weight
            if i in self.gset and 0 <= lv < self.tp.tracks:
                yield ("po", lv, i), 3
                if self.gate_m2:
                    yield ("m2", lv, i), 5 * self.m2_weight
            if self.jogs_ok:              # Metal1 up or down to the next level in this column
                for l2 in (lv - 1, lv + 1):
                    if LEVEL_N <= l2 <= self.tp.level_p:
                        yield ("m1", l2, i), 10 * abs(self.tp.level_y(lv) - self.tp.level_y(l2))
        elif layer == "m2":
            lo, hi = (LEVEL_N, self.tp.level_p) if i in self.sdset else (0, self.tp.tracks - 1)
            for l2 in (lv - 1, lv + 1):
                if lo <= l2 <= hi:
                    yield ("m2", l2, i), 12 * self.m2_weight * abs(self.tp.level_y(lv) - self.tp.level_y(l2))
            yield ("m1", lv, i), 5 * self.m2_weight
            if lv in self.m2_levels:                      # Metal2 along a track or pad row
                for j in (i - 1, i + 1):
                    if 0 <= j < len(self.cols):
                        k = j if self.cols[j]["kind"] != "brk" else j + (j - i)
                        if 0 <= k < len(self.cols):
                            yield ("m2", lv, k), 14 * self.m2_weight * abs(self.xs[i] - self.xs[k])
        elif layer == "po":
            for l2 in (lv - 1, lv + 1):
                if 0 <= l2 < self.tp.tracks:
                    yield ("po", l2, i), 40 * T.TRACK_PITCH
            yield ("m1", lv, i), 3

    def via_ok(self, t, i):
        for (_, t2, j) in self.vias:
            if j == i and t2 != t and abs(self.tp.level_y(t) - self.tp.level_y(t2)) < r("V1.a") + r("V1.b") - 1e-9:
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
                    if net in SUPPLIES and nb[0] == nd[0] == "m1" and nb[1] in (LEVEL_N, self.tp.level_p):
                        continue      # supplies leave their straps only through Metal2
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

    def pin_stub(self, net):
        """A pin net that is a single gate: poly contact plus two Metal1 nodes on a track
        (0.515 x 0.21 um, above M1.d), so that the pin has Metal1 in the channel."""
        group = self.terms[net][0]
        if any(nd[0] == "m1" for nd in group):
            return                    # a diffusion pad already carries the pin
        dist = {nd: 0.0 for nd in group}
        prev, heap = {}, [(0.0, n) for n in group]
        heapq.heapify(heap)
        while heap:
            d, nd = heapq.heappop(heap)
            if d > dist.get(nd, 1e18):
                continue
            if nd[0] == "m1" and 0 <= nd[1] < self.tp.tracks:
                mate = next((nb for nb, _ in self.neighbours(nd)
                             if nb[0] == "m1" and self.free(nb, net)), None)
                if mate is not None:
                    path = [nd]
                    while path[-1] in prev:
                        path.append(prev[path[-1]])
                    for a, b in zip(path, path[1:]):
                        if {a[0], b[0]} == {"m1", "po"}:
                            self.pconts[("c", a[1], a[2])] = net
                    for n2 in path + [mate]:
                        self.occ[n2] = net
                    return
            for nb, cost in self.neighbours(nd):
                if nb[0] == "m2" or not self.free(nb, net):
                    continue
                if d + cost < dist.get(nb, 1e18) - 1e-12:
                    dist[nb] = d + cost
                    prev[nb] = nd
                    heapq.heappush(heap, (d + cost, nb))
        raise RoutingError(f"no room for a Metal1 stub on pin {net}")


def route(cols, xs, pins, seed=1, tries=400, greedy_tries=400, rounds=30, m2_levels=None, spines=None,
          m2_weight=1.0, tp=None):
    """Route all nets of a cell; returns a Route or raises RoutingError.

    First up to `greedy_tries` net orders of the plain sequential router (each net takes
    what is free); if none completes, up to tries // 50 runs of negotiated congestion
    routing (_PathFinder), each from another net order.  m2_levels: the levels (channel
    tracks 0..tracks-1, LEVEL_N / level_p for the diffusion-pad rows) on which the
    negotiated mode may run Metal2 along the row; None: the tracks if M2_ALONG_TRACKS.
    spines: {pin: [column, first level, last level]}, each pin's Metal2 spine (spine_nodes);
    m2_weight: the cost of Metal2 and Via1 steps over their default (1): above 1 the negotiated mode takes
    Metal2 only where Metal1 cannot cross.  tp: the cell's template (obtick/template.py; default v1)."""
    tp = tp or T.V1
    spines = {p: tuple(w) for p, w in (spines or {}).items()}
    unknown = set(spines) - set(pins)
    if unknown:
        raise RoutingError(f"Metal2 spines for pins the cell does not have: {', '.join(sorted(unknown))}")
    terms, reserve = terminals(cols, pins, spines, tp)
    nets = [n for n in terms if len(terms[n]) > 1 or n in pins]
    # pin nets that are a single gate still need Metal1: they get one contact + stub later
    order = sorted(nets, key=lambda n: -_span(cols, terms[n]))
    rng = random.Random(seed)
    last = None
    for k in range(min(tries, greedy_tries)):
        rt = _Router(cols, xs, terms, reserve, tp)
        rt.m2_weight = m2_weight
        try:
            for n in order:
                if len(terms[n]) > 1:
                    rt.route_net(n)
                else:
                    rt.pin_stub(n)
            _check_vias(rt)
            return Route(cols, rt.occ, rt.vias, rt.pconts, tp=tp)
        except RoutingError as e:
            last = e
            rng.shuffle(order)
    for k in range(max(0, tries - greedy_tries) and max(1, tries // 50)):
        rt = _PathFinder(cols, xs, terms, reserve, tp)
        rt.m2_weight = m2_weight
        if m2_levels is not None:
            rt.m2_levels = frozenset(m2_levels)
        try:
            rt.run(order, rng, rounds)
            rt.verify()
            _check_vias(rt)
            return Route(cols, rt.occ, rt.vias, rt.pconts, rt.jogs, rt.m2h, tp)
        except RoutingError as e:
            last = e
            rng.shuffle(order)
    raise RoutingError(f"router gave up after {tries} orders: {last}")


def _check_vias(rt):
    for (_, t, i) in rt.vias:
        for (_, t2, j) in rt.vias:
            if j == i and t < t2 and rt.tp.level_y(t2) - rt.tp.level_y(t) < r("V1.a") + r("V1.b") - 1e-9:
                raise RoutingError(f"Via1 too close at column {i} levels {t},{t2}")


def _span(cols, groups):
    xs = [nd[2] for g in groups for nd in g]
    return max(xs) - min(xs)


class _Negotiator(_Router):
    """Rip-up and reroute: a net may take nodes that conflict with nets routed before it (at a
    cost that grows each time the node is fought over); the nets it displaces are removed and
    queued again.  Terminal reservations (diffusion pads, gate contacts) are never taken.
    Spacing is still by construction: a committed net never conflicts with another."""

    PENALTY = 25.0
    PRES_GROWTH = 1.3
    HIST_W = 5.0

    def __init__(self, cols, xs, terms, reserve, tp=None):
        super().__init__(cols, xs, terms, reserve, tp)
        self.reserve = dict(reserve)
        self.hist = {}
        self.jogs_ok = True

    def blockers(self, node, net):
        """(hard, soft): hard if a reservation of another net is in the way, soft = routed nets."""
        soft = set()
        own = self.occ.get(node)
        if own is not None and own != net:
            if node in self.reserve:
                return True, soft
            soft.add(own)
        layer, lv, i = node
        near = []
        if layer == "m1":
            near = [(("m1", lv, j), abs(self.xs[i] - self.xs[j]) < M1_HALO - 1e-9)
                    for j in (i - 2, i - 1, i + 1, i + 2) if 0 <= j < len(self.xs)]
        elif layer == "m2":
            near = [(("m2", l2, i), abs(self.tp.level_y(lv) - self.tp.level_y(l2)) < M2_HALO - 1e-9)
                    for l2 in range(LEVEL_N, self.tp.level_p + 1) if l2 != lv]
            near += [(("m2", l2, j), abs(self.tp.level_y(lv) - self.tp.level_y(l2)) < M2_HALO - 1e-9)
                     for j in (i - 1, i + 1) if 0 <= j < len(self.xs)
                     and abs(self.xs[i] - self.xs[j]) < M2_PITCH - 1e-9
                     for l2 in range(LEVEL_N, self.tp.level_p + 1)]
        elif layer == "po":
            near = [(("po", l2, i), abs(self.tp.track_y[lv] - self.tp.track_y[l2]) < PO_HALO - 1e-9)
                    for l2 in range(self.tp.tracks) if l2 != lv]
        for nd, close in near:
            o = self.occ.get(nd)
            if close and o is not None and o != net:
                if nd in self.reserve:
                    return True, soft
                soft.add(o)
        return False, soft

    def via_blockers(self, lv, i, net):
        soft = set()
        for (_, t2, j), o in self.vias.items():
            if j == i and (t2 == lv or abs(self.tp.level_y(lv) - self.tp.level_y(t2)) < r("V1.a") + r("V1.b") - 1e-9):
                if o == net and t2 == lv:
                    continue
                if o == net:
                    return True, soft
                soft.add(o)
        return False, soft

    def verify(self):
        """Independent of how the routes were found: no node or via conflicts with another net."""
        for nd, net in self.occ.items():
            hard, soft = self.blockers(nd, net)
            if hard or soft:
                raise RoutingError(f"internal: {net} at {nd} conflicts with {soft or 'a reservation'}")
        for (_, t, i), net in self.vias.items():
            hard, soft = self.via_blockers(t, i, net)
            if hard or soft:
                raise RoutingError(f"internal: Via1 of {net} at level {t} column {i} too close to another")

    def ripup(self, net):
        for nd in [nd for nd, o in self.occ.items() if o == net and nd not in self.reserve]:
            del self.occ[nd]
        for d in (self.vias, self.pconts, self.jogs):
            for k in [k for k, o in d.items() if o == net]:
                del d[k]

    def _search(self, net, sources, done):
        """Dijkstra from `sources`; done(node) says whether a node ends the search.
        Returns (path from the hit back to a source, nets in conflict)."""
        dist = {nd: 0.0 for nd in sources}
        prev, heap = {}, [(0.0, n) for n in sources]
        heapq.heapify(heap)
        while heap:
            d, nd = heapq.heappop(heap)
            if d > dist.get(nd, 1e18):
                continue
            if done(nd):
                path = [nd]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path
            for nb, cost in self.neighbours(nd):
                if net in SUPPLIES and nb[0] == nd[0] == "m1" and nb[1] in (LEVEL_N, self.tp.level_p):
                    continue
                hard, soft = self.blockers(nb, net)
                if hard:
                    continue
                if {nd[0], nb[0]} == {"m1", "m2"} and self.vias.get(("v", nd[1], nd[2])) != net:
                    vh, vs = self.via_blockers(nd[1], nd[2], net)
                    if vh:
                        continue
                    soft |= vs
                    if nd[0] == "m2":           # a Metal2 segment of one step: vias too close
                        p1 = prev.get(nd)
                        if p1 and p1[0] == "m2" and prev.get(p1, ("",))[0] == "m1" and \
                                abs(self.tp.level_y(p1[1]) - self.tp.level_y(nd[1])) < r("V1.a") + r("V1.b") - 1e-9:
                            continue
                if soft:
                    cost += self.PENALTY * len(soft) * (1 + self.hist.get(nb, 0))
                nd2 = d + cost
                if nd2 < dist.get(nb, 1e18) - 1e-12:
                    dist[nb] = nd2
                    prev[nb] = nd
                    heapq.heappush(heap, (nd2, nb))
        return None

    def _commit(self, net, path, extra=()):
        """Take the path's nodes (ripping up the nets in the way); returns the ripped nets."""
        ripped = set()
        nodes = list(path) + list(extra)
        for nd in nodes:
            ripped |= self.blockers(nd, net)[1]
        for a, b in zip(path, path[1:]):
            if {a[0], b[0]} == {"m1", "m2"} and self.vias.get(("v", a[1], a[2])) != net:
                ripped |= self.via_blockers(a[1], a[2], net)[1]
        for o in ripped:
            self.ripup(o)
        for nd in nodes:
            if ripped:
                self.hist[nd] = self.hist.get(nd, 0) + 1
            self.occ[nd] = net
        for a, b in zip(path, path[1:]):
            ls = {a[0], b[0]}
            if ls == {"m1", "m2"}:
                self.vias[("v", a[1], a[2])] = net
            elif ls == {"m1", "po"}:
                self.pconts[("c", a[1], a[2])] = net
            elif a[0] == b[0] == "m1" and a[2] == b[2]:
                self.jogs[("j", min(a[1], b[1]), a[2])] = net
        return ripped

    def route_one(self, net):
        groups = [set(g) for g in self.terms[net]]
        ripped = set()
        if len(groups) == 1:
            if any(nd[0] == "m1" for nd in groups[0]):
                return ripped
            def done(nd):
                return nd[0] == "m1" and 0 <= nd[1] < self.tp.tracks and self._mate(nd, net) is not None
            path = self._search(net, groups[0], done)
            if path is None:
                raise RoutingError(f"no room for a Metal1 stub on pin {net}")
            return self._commit(net, path, [self._mate(path[0], net)])
        tree = set(groups.pop(0))
        while groups:
            targets = {nd: gi for gi, g in enumerate(groups) for nd in g}
            path = self._search(net, tree, lambda nd: nd in targets and nd not in tree)
            if path is None:
                raise RoutingError(f"no path for net {net}")
            ripped |= self._commit(net, path)
            tree |= set(path) | groups.pop(targets[path[0]])
        return ripped

    def _mate(self, nd, net):
        best = None
        for nb, _ in self.neighbours(nd):
            if nb[0] != "m1":
                continue
            hard, soft = self.blockers(nb, net)
            if not hard and (best is None or len(soft) < best[0]):
                best = (len(soft), nb)
        return best and best[1]

    def run(self, order, rng, max_rounds=None):
        queue = list(order)
        limit = max_rounds or 12 * len(order)
        rounds = 0
        while queue:
            rounds += 1
            if rounds > limit:
                raise RoutingError(f"rip-up did not converge in {limit} rounds (left: {', '.join(queue)})")
            net = queue.pop(0)
            ripped = self.route_one(net)
            for o in sorted(ripped):
                if o not in queue:
                    queue.insert(rng.randrange(len(queue) + 1), o)


class _PathFinder(_Negotiator):
    """Negotiated congestion (PathFinder): every round re-routes every net against the others,
    which may overlap at a price that grows with the round (present congestion) and with how
    often a node was overused before (history).  Stops when no net conflicts with another;
    the result is then checked like any other route (verify)."""

    def __init__(self, cols, xs, terms, reserve, tp=None):
        super().__init__(cols, xs, terms, reserve, tp)
        self.users = {}           # node -> set of nets (routed nodes, reservations excluded)
        self.via_users = {}       # (level, column) -> set of nets
        self.mine = {}            # net -> (nodes, vias, pconts, jogs)
        self.pres = 0.5
        self.gate_m2 = True
        self.m2_levels = frozenset(range(self.tp.tracks)) if M2_ALONG_TRACKS else frozenset()

    # conflicts against routed nets are counted from `users`, reservations stay hard
    def _soft(self, node, net):
        hard, soft = False, set()
        if node in self.reserve and self.reserve[node] != net:
            return True, soft
        soft |= self.users.get(node, set()) - {net}
        layer, lv, i = node
        if layer == "m1":
            near = [("m1", lv, j) for j in (i - 2, i - 1, i + 1, i + 2)
                    if 0 <= j < len(self.xs) and abs(self.xs[i] - self.xs[j]) < M1_HALO - 1e-9]
        elif layer == "m2":
            near = [("m2", l2, i) for l2 in range(LEVEL_N, self.tp.level_p + 1)
                    if l2 != lv and abs(self.tp.level_y(lv) - self.tp.level_y(l2)) < M2_HALO - 1e-9]
            near += [("m2", l2, j) for j in (i - 1, i + 1) if 0 <= j < len(self.xs)
                     and abs(self.xs[i] - self.xs[j]) < M2_PITCH - 1e-9
                     for l2 in range(LEVEL_N, self.tp.level_p + 1)
                     if abs(self.tp.level_y(lv) - self.tp.level_y(l2)) < M2_HALO - 1e-9]
        else:
            near = [("po", l2, i) for l2 in range(self.tp.tracks)
                    if l2 != lv and abs(self.tp.track_y[lv] - self.tp.track_y[l2]) < PO_HALO - 1e-9]
        if layer == "m2":            # even the net's own Metal2 may not run in the next column
            for nd in near:           # (hard for the search; the conflicts below are still
                if nd[2] != i and net in self.users.get(nd, ()):      # counted for _conflicts)
                    hard = True
        for nd in near:
            o = self.reserve.get(nd)
            if o is not None and o != net:
                return True, soft
            soft |= self.users.get(nd, set()) - {net}
        return hard, soft

    def _via_soft(self, lv, i, net, own_new=()):
        soft = set()
        for l2 in range(LEVEL_N, self.tp.level_p + 1):
            if l2 == lv:
                soft |= self.via_users.get((l2, i), set()) - {net}
                continue
            if abs(self.tp.level_y(lv) - self.tp.level_y(l2)) < r("V1.a") + r("V1.b") - 1e-9:
                us = self.via_users.get((l2, i), set())
                if net in us or (l2, i) in own_new:
                    return True, soft
                soft |= us - {net}
        return False, soft

    def _cost(self, nd, soft):
        h = self.hist.get(nd, 0)
        return self.HIST_W * h + (self.pres * 12.0 * (1 + h) * len(soft) if soft else 0.0)

    def _search2(self, net, sources, done):
        """Dijkstra over (node, how it was entered): a Metal1 node entered through a via or a
        poly contact may not be left through another one (that Metal1 would be one via landing,
        below M1.d), so the two ways of reaching a node are kept apart."""
        start = [(nd, "h") for nd in sources]
        dist = {st: 0.0 for st in start}
        prev, heap = {}, [(0.0, st) for st in start]
        heapq.heapify(heap)
        while heap:
            d, st = heapq.heappop(heap)
            if d > dist.get(st, 1e18):
                continue
            nd, how = st
            if done(nd):
                path = [st]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return [x[0] for x in path]
            for nb, cost in self.neighbours(nd):
                if net in SUPPLIES and nb[0] == nd[0] == "m1" and nb[1] in (LEVEL_N, self.tp.level_p):
                    continue
                vertical = nd[0] != nb[0]
                if nd[0] == "m1" and vertical and how == "v":
                    continue              # Metal1 used only between a via and a contact: below M1.d
                if nd[0] == nb[0] == "m1" and nd[2] == nb[2]:      # a jog: none of this net
                    lv0 = min(nd[1], nb[1])                      # beside it (M1.b notch)
                    mj = self.mine.get(net, (None, None, None, set()))[3]
                    if (lv0, nd[2] - 1) in mj or (lv0, nd[2] + 1) in mj:
                        continue
                hard, soft = self._soft(nb, net)
                if hard:
                    continue
                if {nd[0], nb[0]} == {"m1", "m2"} and net not in self.via_users.get((nd[1], nd[2]), ()):
                    vh, vs = self._via_soft(nd[1], nd[2], net)
                    if vh:
                        continue
                    soft = soft | vs
                    if nd[0] == "m2":
                        p1 = prev.get(st)
                        p2 = prev.get(p1) if p1 else None
                        if p1 and p1[0][0] == "m2" and p2 and p2[0][0] == "m1" and \
                                abs(self.tp.level_y(p1[0][1]) - self.tp.level_y(nd[1])) < r("V1.a") + r("V1.b") - 1e-9:
                            continue
                s2 = (nb, "v" if vertical else "h")
                nd2 = d + cost + self._cost(nb, soft)
                if nd2 < dist.get(s2, 1e18) - 1e-12:
                    dist[s2] = nd2
                    prev[s2] = st
                    heapq.heappush(heap, (nd2, s2))
        return None

    def _take(self, net, path, extra=()):
        nodes, vias, pconts, jogs = self.mine.setdefault(net, (set(), set(), set(), set()))
        for nd in list(path) + list(extra):
            if nd not in self.reserve:
                nodes.add(nd)
                self.users.setdefault(nd, set()).add(net)
        for a, b in zip(path, path[1:]):
            ls = {a[0], b[0]}
            if ls == {"m1", "m2"}:
                vias.add((a[1], a[2]))
                self.via_users.setdefault((a[1], a[2]), set()).add(net)
            elif ls == {"m1", "po"}:
                pconts.add((a[1], a[2]))
            elif a[0] == b[0] == "m1" and a[2] == b[2]:
                jogs.add((min(a[1], b[1]), a[2]))
            elif a[0] == b[0] == "m2" and a[1] == b[1]:
                jogs.add(("h", a[1], min(a[2], b[2]), max(a[2], b[2])))

    def _drop(self, net):
        nodes, vias, pconts, jogs = self.mine.pop(net, (set(), set(), set(), set()))
        for nd in nodes:
            self.users[nd].discard(net)
        for v in vias:
            self.via_users[v].discard(net)

    def _route(self, net):
        self._drop(net)
        groups = [set(g) for g in self.terms[net]]
        if len(groups) == 1:
            if any(nd[0] == "m1" for nd in groups[0]):
                return
            def done(nd):
                return nd[0] == "m1" and 0 <= nd[1] < self.tp.tracks and self._mate2(nd, net) is not None
            path = self._search2(net, groups[0], done)
            if path is None:
                raise RoutingError(f"no room for a Metal1 stub on pin {net}")
            self._take(net, path, [self._mate2(path[0], net)])
            return
        tree = set(groups.pop(0))
        while groups:
            targets = {nd: gi for gi, g in enumerate(groups) for nd in g}
            path = self._search2(net, tree, lambda nd: nd in targets and nd not in tree)
            if path is None:
                raise RoutingError(f"no path for net {net}")
            self._take(net, path)
            tree |= set(path) | groups.pop(targets[path[0]])

    def _mate2(self, nd, net):
        best = None
        for nb, _ in self.neighbours(nd):
            if nb[0] != "m1" or nb[1] != nd[1]:
                continue
            hard, soft = self._soft(nb, net)
            if not hard and (best is None or len(soft) < best[0]):
                best = (len(soft), nb)
        return best and best[1]

    def _conflicts(self):
        bad = set()
        for net, (nodes, vias, _, _) in self.mine.items():
            for nd in nodes:
                if self._soft(nd, net)[1]:
                    bad.add(nd)
            for (lv, i) in vias:
                if self._via_soft(lv, i, net)[1]:
                    bad.add(("m1", lv, i))
        return bad

    def run(self, order, rng, rounds=30):
        order = list(order)
        for k in range(rounds):
            for net in order:
                self._route(net)
            bad = self._conflicts()
            if not bad:
                self._finish()
                return
            for nd in bad:
                self.hist[nd] = self.hist.get(nd, 0) + 1
            self.pres = min(self.pres * self.PRES_GROWTH, 1e4)
            rng.shuffle(order)
        raise RoutingError(f"negotiation left {len(bad)} conflicting nodes after {rounds} rounds")

    def _finish(self):
        self.occ = dict(self.reserve)
        self.vias, self.pconts, self.jogs = {}, {}, {}
        for net, (nodes, vias, pconts, jogs) in self.mine.items():   # sets: sorted, so that the
            for nd in sorted(nodes):                                 # result (and the LEF) does
                self.occ[nd] = net                                   # not follow string hashing
            for (lv, i) in sorted(vias):
                self.vias[("v", lv, i)] = net
            for (lv, i) in sorted(pconts):
                self.pconts[("c", lv, i)] = net
            for jg in sorted(jogs, key=repr):
                if jg[0] == "h":
                    self.m2h[jg] = net
                else:
                    self.jogs[("j", jg[0], jg[1])] = net
