#!/usr/bin/env python3
"""Random search for a routable column order of a cell (used to find the rows stored in obtick/cells/*.py).

A cell is given as blocks; each block is a list of variants, a variant is a (P row, N row) stick pair
with the same column structure.  A candidate picks an order of the blocks, a variant and a flip
(left-right mirror) for each, and joins neighbours by sharing the diffusion when both rows end and
start on the same nets, else with a diffusion break.  Candidates are sorted by width and the
channel router is tried on the narrowest ones first.  Usage: imported by the per-cell scripts in
tools/ (e.g. `python3 tools/place_dm23.py`); prints the rows it found.
"""
import random

from obtick import layout, router
from obtick.celldef import CellDef


def _flip(row):
    return " ".join(reversed(row.split()))


def join(parts):
    p, n = parts[0]
    for q, m in parts[1:]:
        pt, nt, qt, mt = p.split(), n.split(), q.split(), m.split()
        if pt[-1] == qt[0] and nt[-1] == mt[0]:
            p, n = " ".join(pt + qt[1:]), " ".join(nt + mt[1:])
        else:
            p, n = p + " | " + q, n + " | " + m
    return p, n


def candidates(blocks, rng, fixed_first=None):
    order = list(range(len(blocks)))
    rng.shuffle(order)
    parts = []
    for k in order:
        p, n = rng.choice(blocks[k])
        if rng.random() < 0.5:
            p, n = _flip(p), _flip(n)
        parts.append((p, n))
    return join(parts)


def width(p, n, pins):
    cols = CellDef("x", p, n, pins, "", "").columns()
    return layout.column_x(cols)[1], cols


def density(cols, pins):
    """Most nets crossing one gap between columns (a lower bound on the Metal1 tracks needed)."""
    terms, _ = router.terminals(cols, list(pins))
    spans = []
    for net, groups in terms.items():
        if net in ("VDD", "VSS") or (len(groups) < 2):
            continue
        xs = [nd[2] for g in groups for nd in g]
        spans.append((min(xs), max(xs)))
    return max((sum(1 for a, b in spans if a <= i < b) for i in range(len(cols))), default=0)


def search(blocks, pins, n=20000, seed=1, tries=50, max_routes=400, rounds=15, **route_kw):
    rng = random.Random(seed)
    seen, cands = set(), []
    for _ in range(n):
        p, q = candidates(blocks, rng)
        if (p, q) in seen:
            continue
        seen.add((p, q))
        w, cols = width(p, q, pins)
        cands.append((w, density(cols, pins), p, q, cols))
    cands.sort(key=lambda c: (c[1], c[0]))          # fewest nets across a gap first, then width
    best = None
    for k, (w, nb, p, q, cols) in enumerate(cands[:max_routes]):
        xs, _ = layout.column_x(cols)
        try:
            router.route(cols, xs, list(pins), tries=tries, greedy_tries=0, rounds=rounds, **route_kw)
        except router.RoutingError:
            continue
        best = (w, p, q)
        print(f"routed: width {w} ({round(w / 0.48)} sites) after {k + 1} router runs")
        print("  P:", p)
        print("  N:", q)
        return best
    print(f"nothing routed among the {min(len(cands), max_routes)} narrowest of {len(cands)} candidates"
          f" (narrowest {cands[0][0] if cands else None})")
    return None


# --- block helpers -----------------------------------------------------------------------------
def _stacks(sup, outer_inner_pairs, out, tag):
    """Variants of two 2-high stacks from `sup` to `out` sharing `out` in the middle."""
    (a1, b1), (a2, b2) = outer_inner_pairs
    res = []
    for s1 in ((a1, b1), (b1, a1)):
        for s2 in ((a2, b2), (b2, a2)):
            for first, second in ((s1, s2), (s2, s1)):
                res.append(f"{sup} [{first[0]}] {tag}1 [{first[1]}] {out} [{second[1]}] {tag}2 [{second[0]}] {sup}")
    return res


def latch(out, d, k, ck_p, ck_n, kp_p, kp_n, foot_p="VDD", foot_n="VSS", tag="x"):
    """Clocked-inverter latch core: driver (input d) and keeper (input k) stacks on node out.
    ck_p/ck_n: clock gates of the driver's PMOS/NMOS, kp_p/kp_n: of the keeper's."""
    ps = _stacks(foot_p, ((ck_p, d), (kp_p, k)), out, tag + "p")
    ns = _stacks(foot_n, ((ck_n, d), (kp_n, k)), out, tag + "n")
    return [(p, n) for p in ps for n in ns]


def inv(a, y, n=1, sup=("VDD", "VSS")):
    """n fingers of an inverter a -> y (alternating supply / output diffusions)."""
    p, q = sup[0], sup[1]
    for k in range(n):
        o = y if k % 2 == 0 else None
        p += f" [{a}] " + (y if k % 2 == 0 else sup[0])
        q += f" [{a}] " + (y if k % 2 == 0 else sup[1])
    return [(p, q)]


# --- device-level search: any pairing of PMOS and NMOS into columns ------------------------------
def _chain(devs, rng):
    """Random greedy diffusion chain: list of (left, gate, right) or None for a break."""
    left = list(range(len(devs)))
    rng.shuffle(left)
    out, cur = [], None
    while left:
        cands = []
        if cur is not None:
            for k in left:
                g, a, b = devs[k]
                if a == cur:
                    cands.append((k, (a, g, b)))
                if b == cur and a != b:
                    cands.append((k, (b, g, a)))
        if cands:
            k, d = rng.choice(cands)
        else:
            if out:
                out.append(None)
            k = left[0]
            g, a, b = devs[k]
            d = (a, g, b) if rng.random() < 0.5 else (b, g, a)
        left.remove(k)
        out.append(d)
        cur = d[2]
    return out


def _positions(chain):
    """Break positions as device indices (a break before device i)."""
    pos, i = set(), 0
    for d in chain:
        if d is None:
            pos.add(i)
        else:
            i += 1
    return pos


def _row(chain, breaks):
    devs = [d for d in chain if d is not None]
    toks = [devs[0][0]]
    for i, (a, g, b) in enumerate(devs):
        if i in breaks:
            toks += ["|", a]
        elif i > 0 and toks[-1] != a:
            raise AssertionError
        toks += [f"[{g}]", b]
    return " ".join(toks)


def search_devices(pdevs, ndevs, pins, n=20000, seed=1, tries=50, max_routes=300, rounds=15, **route_kw):
    """pdevs/ndevs: lists of (gate, source, drain).  Same number of each."""
    assert len(pdevs) == len(ndevs)
    rng = random.Random(seed)
    seen, cands = set(), []
    for _ in range(n):
        pc, nc = _chain(pdevs, rng), _chain(ndevs, rng)
        br = _positions(pc) | _positions(nc)
        p, q = _row(pc, br), _row(nc, br)
        if (p, q) in seen:
            continue
        seen.add((p, q))
        cands.append((len(br), p, q))
    cands.sort(key=lambda c: c[0])
    for k, (nb, p, q) in enumerate(cands[:max_routes]):
        w, cols = width(p, q, pins)
        xs, _ = layout.column_x(cols)
        try:
            router.route(cols, xs, list(pins), tries=tries, greedy_tries=0, rounds=rounds, **route_kw)
        except router.RoutingError:
            continue
        print(f"routed: width {w} ({round(w / 0.48)} sites, {nb} breaks) after {k + 1} router runs")
        print("  P:", p)
        print("  N:", q)
        return w, p, q
    print(f"nothing routed among {min(len(cands), max_routes)} of {len(cands)} (fewest breaks {cands[0][0]})")


def cdl_devices(path):
    """(PMOS, NMOS) lists of (gate, source, drain) from a hand-written CDL subcircuit."""
    p, n = [], []
    for line in open(path).read().splitlines():
        t = line.split()
        if t and t[0][:1] in "Mm":
            d, g, s = t[1], t[2], t[3]
            (p if "pmos" in line else n).append((g, s, d))
    return p, n


def search_cdl(path, pins, **kw):
    p, n = cdl_devices(path)
    return search_devices(p, n, pins, **kw)


if __name__ == "__main__":
    import argparse
    import json
    ap = argparse.ArgumentParser()
    ap.add_argument("cdl")
    ap.add_argument("pins", help='JSON, e.g. {"Q": "output", "CLK": "input"}')
    ap.add_argument("-n", type=int, default=5000)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--max-routes", type=int, default=300)
    a = ap.parse_args()
    search_cdl(a.cdl, json.loads(a.pins), n=a.n, seed=a.seed, max_routes=a.max_routes)


def _par_first(pair, s, tag):
    """A parallel pair next to node s: 'x [g1] s [g2] x', returns (tokens, x)."""
    g1, g2 = pair
    return [f"{tag}", f"[{g1}]", s, f"[{g2}]", f"{tag}"], tag


def clocked_aoi21(out, single, pair, ck_p, ck_n, tag="a"):
    """out = !(single | pair[0] & pair[1]) while the clock devices conduct.
    PU: clock PMOS, single PMOS and the parallel pair PMOS in series.  PD: clock NMOS in series
    with (single NMOS || pair NMOS in series)."""
    pus = []
    for s_node, e_node in (("VDD", out), (out, "VDD")):
        for pr in (pair, pair[::-1]):
            for e2, e3 in ((single, ck_p), (ck_p, single)):
                toks, x = _par_first(pr, s_node, f"{tag}p1")
                toks += [f"[{e2}]", f"{tag}p2", f"[{e3}]", e_node]
                pus.append(" ".join(toks))
    pds = []
    for ck_side in ("VSS", out):
        other = out if ck_side == "VSS" else "VSS"
        u = f"{tag}n1"                       # node between the clock NMOS and the logic
        for pr in (pair, pair[::-1]):
            # the clock device at the start, the logic returns to u at the end
            pds.append(f"{ck_side} [{ck_n}] {u} [{single}] {other} [{pr[0]}] {tag}n2 [{pr[1]}] {u}")
            pds.append(f"{ck_side} [{ck_n}] {u} [{pr[0]}] {tag}n2 [{pr[1]}] {other} [{single}] {u}")
    return [(p, n) for p in pus for n in pds]


def clocked_nand2(out, a, b, ck_p, ck_n, tag="n"):
    """out = !(a & b) while the clock devices conduct.  PU: clock PMOS in series with (a || b);
    PD: clock, a and b NMOS in series."""
    import itertools
    pus = []
    for s_node, e_node in (("VDD", out), (out, "VDD")):
        for pr in ((a, b), (b, a)):
            toks, x = _par_first(pr, s_node, f"{tag}p1")
            toks += [f"[{ck_p}]", e_node]
            pus.append(" ".join(toks))
    pds = []
    for order in itertools.permutations((ck_n, a, b)):
        pds.append(f"VSS [{order[0]}] {tag}n1 [{order[1]}] {tag}n2 [{order[2]}] {out}")
    return [(p, n) for p in pus for n in pds]


def stack(out, d, ck_p, ck_n, tag="k"):
    """A clocked inverter d -> out alone (2 columns), both device orders."""
    ps = [f"VDD [{ck_p}] {tag}p [{d}] {out}", f"VDD [{d}] {tag}p [{ck_p}] {out}"]
    ns = [f"VSS [{ck_n}] {tag}n [{d}] {out}", f"VSS [{d}] {tag}n [{ck_n}] {out}"]
    return [(p, n) for p in ps for n in ns]


def nand2(y, a, b, tag="x"):
    """Static NAND2 y = !(a & b): PMOS in parallel, NMOS in series (2 columns)."""
    ps_ = []
    for g1, g2 in ((a, b), (b, a)):
        ps_ += [f"VDD [{g1}] {y} [{g2}] VDD", f"{y} [{g1}] VDD [{g2}] {y}"]
    ns_ = []
    for g1, g2 in ((a, b), (b, a)):
        ns_ += [f"VSS [{g1}] {tag} [{g2}] {y}", f"{y} [{g1}] {tag} [{g2}] VSS"]
    return [(p, n) for p in ps_ for n in ns_]


# --- simulated annealing over columns (PMOS/NMOS pairing, order and orientation all free) -----
def _rows_of(cols):
    """cols: list of (pdev, ndev) with oriented devices (left, gate, right).  Returns the stick
    rows with breaks where either row does not share its diffusion."""
    p, n = [cols[0][0][0]], [cols[0][1][0]]
    nb = 0
    for k, (pd, nd) in enumerate(cols):
        if k > 0:
            pp, pn = cols[k - 1]
            if not (pp[2] == pd[0] and pn[2] == nd[0]):
                p += ["|", pd[0]]
                n += ["|", nd[0]]
                nb += 1
        p += [f"[{pd[1]}]", pd[2]]
        n += [f"[{nd[1]}]", nd[2]]
    return " ".join(p), " ".join(n), nb


def _cost(cols, pins, wb=3.0, wd=4.0, ww=0.08, free_tracks=3, ws=0.0):
    """ws: weight of a split gate column (P and N gates on different nets: two poly contacts
    pinned to the outer tracks instead of one poly line reachable from every track)."""
    p, n, nb = _rows_of(cols)
    split = sum(1 for pd, nd in cols if pd[1] != nd[1])
    ccols = CellDef("x", p, n, pins, "", "").columns()
    terms, _ = router.terminals(ccols, list(pins))
    spans = []
    for net, groups in terms.items():
        if net in ("VDD", "VSS") or len(groups) < 2:
            continue
        xs = [nd[2] for g in groups for nd in g]
        spans.append((min(xs), max(xs)))
    m = len(ccols)
    cut = [0] * m
    for a, b in spans:
        for x in range(a, b):
            cut[x] += 1
    dens = max(cut) if cut else 0
    over = sum(max(0, c - free_tracks) ** 2 for c in cut)
    wl = sum(b - a for a, b in spans)
    return wb * nb + wd * over / 4 + ww * wl + ws * split, (p, n, nb, dens)


def anneal(pdevs, ndevs, pins, iters=60000, seed=1, t0=3.0, t1=0.02, **ckw):
    import math
    rng = random.Random(seed)
    P = [list(d) for d in pdevs]
    N = [list(d) for d in ndevs]
    def orient(d, f):
        g, a, b = d
        return (b, g, a) if f else (a, g, b)
    # state: list of (pi, pflip, ni, nflip)
    st = [(i, rng.random() < .5, i, rng.random() < .5) for i in range(len(P))]
    rng.shuffle(st)
    def cols_of(s):
        return [(orient(P[a], fa), orient(N[b], fb)) for a, fa, b, fb in s]
    cur, info = _cost(cols_of(st), pins, **ckw)
    best = (cur, list(st), info)
    n = len(st)
    for it in range(iters):
        T = t0 * (t1 / t0) ** (it / iters)
        s2 = list(st)
        m = rng.random()
        i, j = rng.randrange(n), rng.randrange(n)
        if m < 0.25:                                   # swap columns
            s2[i], s2[j] = s2[j], s2[i]
        elif m < 0.4:                                  # swap the PMOS of two columns
            a = s2[i]; b = s2[j]
            s2[i], s2[j] = (b[0], b[1], a[2], a[3]), (a[0], a[1], b[2], b[3])
        elif m < 0.55:                                 # swap the NMOS of two columns
            a = s2[i]; b = s2[j]
            s2[i], s2[j] = (a[0], a[1], b[2], b[3]), (b[0], b[1], a[2], a[3])
        elif m < 0.7:                                  # flip one device
            a = s2[i]
            s2[i] = (a[0], not a[1], a[2], a[3]) if rng.random() < .5 else (a[0], a[1], a[2], not a[3])
        elif m < 0.85:                                 # reverse a segment (mirror it)
            lo, hi = min(i, j), max(i, j) + 1
            s2[lo:hi] = [(a, not fa, b, not fb) for a, fa, b, fb in reversed(s2[lo:hi])]
        else:                                          # move a column
            c = s2.pop(i)
            s2.insert(j, c)
        c2, inf2 = _cost(cols_of(s2), pins, **ckw)
        if c2 <= cur or rng.random() < math.exp((cur - c2) / T):
            st, cur, info = s2, c2, inf2
            if cur < best[0]:
                best = (cur, list(st), info)
    return best


def anneal_route(pdevs, ndevs, pins, runs=20, seed=1, iters=60000, tries=50, rounds=20, keep=None, **route_kw):
    """Anneal `runs` times from different seeds; route the results best-first; return the first
    that routes (width, P, N)."""
    res = []
    for k in range(runs):
        cost, st, (p, n, nb, dens) = anneal(pdevs, ndevs, pins, iters=iters, seed=seed + k)
        w, _ = width(p, n, pins)
        res.append((round(cost, 2), w, nb, dens, p, n))
        print(f"anneal {k}: cost {cost:.2f} width {w} breaks {nb} density {dens}", flush=True)
    res.sort(key=lambda r: (r[0], r[1]))
    for cost, w, nb, dens, p, n in res:
        _, cols = width(p, n, pins)
        xs, _ = layout.column_x(cols)
        try:
            router.route(cols, xs, list(pins), tries=tries, greedy_tries=0, rounds=rounds, **route_kw)
        except router.RoutingError as e:
            print(f"  cost {cost} width {w}: {e}")
            continue
        print(f"routed: width {w} ({round(w / 0.48)} sites, {nb} breaks, density {dens})")
        print("  P:", p)
        print("  N:", n)
        return w, p, n
    return None


def tspc_flop(k, d):
    """A TSPC flop (input d, output QB<k> = !d after the rising CLK edge) as one block: the
    obt_tspc2 core, stage 3 pull-up in 2 fingers, the stage-2 PMOS / stage-1 NMOS column after a
    diffusion break."""
    A, B, QB, u, c, e = f"A{k}", f"B{k}", f"QB{k}", f"u{k}", f"c{k}", f"e{k}"
    out = []
    for nrow in (f"{QB} [CLK] {c} [{B}] VSS [CLK] {e} [{A}] {B}", f"{B} [{A}] {e} [CLK] VSS [{B}] {c} [CLK] {QB}"):
        out.append((f"{A} [CLK] {u} [{d}] VDD [{B}] {QB} [{B}] VDD | VDD [CLK] {B}", f"{nrow} | {A} [{d}] VSS"))
        out.append((f"VDD [CLK] {B} | {A} [CLK] {u} [{d}] VDD [{B}] {QB} [{B}] VDD", f"{A} [{d}] VSS | {nrow}"))
    return out


# --- exhaustive sub-block variants: every diffusion chain of a few devices ----------------------
def _all_chains(devs):
    """{(gate sequence, break positions): [stick row, ...]} over every order and orientation of
    `devs` (gate, source, drain); neighbours share the diffusion when they can, else break."""
    from collections import defaultdict
    out = defaultdict(list)
    n = len(devs)

    def rec(used, cur, toks, gates, brks):
        if len(gates) == n:
            out[(tuple(gates), tuple(brks))].append(" ".join(toks))
            return
        for k in range(n):
            if used >> k & 1:
                continue
            g, a, b = devs[k]
            for s, d in ((a, b), (b, a)):
                if cur is None:
                    rec(used | 1 << k, d, [s, f"[{g}]", d], gates + [g], brks)
                elif s == cur:
                    rec(used | 1 << k, d, toks + [f"[{g}]", d], gates + [g], brks)
                else:
                    rec(used | 1 << k, d, toks + ["|", s, f"[{g}]", d], gates + [g], brks + [len(gates)])
    rec(0, None, [], [], [])
    return out


def _dup_cost(row, supply, shared):
    """Cost of the internal nodes a row has to route: a node on both sides of one gate or
    break is cheap, one whose copies only have the supply between them (Metal2 along the pad
    row) costs 1, any other 3.  `shared`: nets routed anyway (not counted)."""
    from collections import defaultdict
    toks = row.split()
    pos = defaultdict(list)
    for k, t in enumerate(toks):
        if t != "|" and not t.startswith("["):
            pos[t].append(k)
    c = 0.0
    for net, ps_ in pos.items():
        if net in shared or len(ps_) < 2:
            continue
        lo, hi = min(ps_), max(ps_)
        if hi - lo == 2:
            c += 0.5
        elif all(toks[j] in (supply, "|") or toks[j].startswith("[") for j in range(lo + 1, hi)):
            c += 1.0
        else:
            c += 3.0
    return c


def sub_block_variants(pdevs, ndevs, shared, keep=60, max_breaks=3):
    """The `keep` best (P row, N row) pairs of a small group of devices, scored by split gate
    columns + breaks + internal nodes to route (exhaustive: use for up to ~8 devices a row)."""
    from collections import defaultdict
    sp, sn = _all_chains(pdevs), _all_chains(ndevs)
    bybrk = defaultdict(list)
    for (g, b), rows in sn.items():
        bybrk[b].append((g, rows))
    res = []
    for (gp, b), prows in sp.items():
        if len(b) > max_breaks:
            continue
        bp = min(prows, key=lambda r: _dup_cost(r, "VDD", shared))
        cp = _dup_cost(bp, "VDD", shared)
        for gn, nrows in bybrk[b]:
            split = sum(1 for x, y in zip(gp, gn) if x != y)
            bn = min(nrows, key=lambda r: _dup_cost(r, "VSS", shared))
            res.append((split + len(b) + cp + _dup_cost(bn, "VSS", shared), split, len(b), bp, bn))
    res.sort()
    return [(p, n) for *_, p, n in res[:keep]]
