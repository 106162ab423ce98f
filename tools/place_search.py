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


def search(blocks, pins, n=20000, seed=1, tries=50, max_routes=400, rounds=15):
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
            router.route(cols, xs, list(pins), tries=tries, greedy_tries=0, rounds=rounds)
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


def search_devices(pdevs, ndevs, pins, n=20000, seed=1, tries=50, max_routes=300, rounds=15):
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
            router.route(cols, xs, list(pins), tries=tries, greedy_tries=0, rounds=rounds)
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
