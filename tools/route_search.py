#!/usr/bin/env python3
"""Find the router settings of a cell that meet the pin-access rule, fastest first, then least Metal2.

    python tools/route_search.py obt_dm23_1 [--seeds 1-8] [--weights 1,2,3] [--spines 3] [--fmax slow]

1. Every signal pin below the rule (obtick/access.py: MIN_AP access positions at the worst track phase)
   needs a Metal2 spine (router setting `spines`).  Candidates: the pin's gate columns and their
   neighbours up to 3 columns away, four levels long (a Metal2 run over four channel levels holds two
   Metal3 tracks at every row phase), then three (one or two Metal3 tracks, plus the pin's own Via1
   positions).  Up to --spines candidates per pin that route (with the first seed
   that routes) and bring the pin to the rule are kept.
2. Every spine choice x seed x Metal2 weight (router settings `seed`, `m2_weight`; the cell's own seed
   is always tried) is routed; the routes that meet the rule are the candidates.
3. With --fmax CORNER, each candidate's fclk,max is measured on its extracted netlist at that corner
   (the report's bench, obtick/benches/suite.fmax); the fastest wins, ties (within the bench's 0.5 %
   bisection) to the fewest Metal2 shapes.  Without it, the fewest Metal2 shapes win.

Prints one line per try and the winning `ROUTE` entry to paste into the cell's family module.  Every
try is a full route of the cell (seconds) and, with --fmax, an extraction and a bisection (a minute);
the search is deterministic (the router's own seeds).  It rebuilds build/<cell>.* as it goes: run
`obtick build all` afterwards.
"""
import argparse
import dataclasses
import itertools
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from obtick import access, cells, layout  # noqa: E402
from obtick import template as T  # noqa: E402
from obtick.router import LEVEL_N, RoutingError  # noqa: E402

SPINE_LEVELS = (4, 3)     # spine lengths tried: 4 levels always hold 2 Metal3 tracks; 3 hold 1 or 2, enough
#                           where the pin's own Metal1 adds a Via1 position (the rule counts both)
FMAX_TIE = 0.005          # fclk,max within this fraction counts as equal (the bench's bisection step)


def attempt(cdef, settings):
    """(fewest access positions per pin, Metal2 shapes, Via1) of the cell routed with `settings`, or
    None where the router gives up."""
    c2 = dataclasses.replace(cdef, params=dict(cdef.params, route=settings))
    try:
        _, info = layout.build(c2, check_access=False)
    except RoutingError:
        return None
    return info["access"], info["metal2"]["shapes"], info["metal2"]["via1"]


def meets(got):
    return got is not None and min(got[0].values()) >= access.MIN_AP


def fmax(cdef, settings, corner):
    """fclk,max (Hz) of the cell routed with `settings`, on its extracted netlist at `corner`."""
    from obtick.benches import dut, suite
    saved = cdef.params["route"]
    cdef.params["route"] = settings          # dut.stage builds the registered definition
    try:
        dut._cache.clear()
        return suite.fmax(cdef.name, corner)["fmax"]
    finally:
        cdef.params["route"] = saved
        dut._cache.clear()


def spine_candidates(cols, pin, tm=T.V1):
    gates = [i for i, c in enumerate(cols) if c["kind"] == "g" and pin in (c["p"], c["n"])]
    out = []
    for g in gates:
        for d in (0, -1, 1, -2, 2, -3, 3):
            i = g + d
            if not 0 <= i < len(cols) or cols[i]["kind"] == "brk":
                continue
            lo, hi = (LEVEL_N, tm.level_p) if cols[i]["kind"] == "sd" else (0, tm.tracks - 1)
            for n in SPINE_LEVELS:
                for l0 in range(lo, hi - n + 2):
                    if [i, l0, l0 + n - 1] not in out:
                        out.append([i, l0, l0 + n - 1])
    return out


def _ints(text):
    out = []
    for part in text.split(","):
        lo, _, hi = part.partition("-")
        out += list(range(int(lo), int(hi or lo) + 1))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--seeds", default="1-8", help="router seeds, e.g. 1-8 or 1,3,13")
    ap.add_argument("--weights", default="1,2,3", help="Metal2 weights")
    ap.add_argument("--spines", type=int, default=3, help="spine candidates kept per pin")
    ap.add_argument("--fmax", choices=("typ", "slow", "fast"), help="rank by fclk,max at this corner")
    a = ap.parse_args(argv)
    cdef = cells.get(a.cell)
    own = cdef.params.get("route", {})
    base = {k: v for k, v in own.items() if k not in ("spines", "m2_weight")}
    seeds = sorted(set(_ints(a.seeds)) | {own.get("seed", 1)})
    weights = [float(w) for w in a.weights.split(",")]
    cols = cdef.columns()
    t0 = time.time()
    first = next((got for s in seeds if (got := attempt(cdef, dict(base, seed=s)))), None)
    if first is None:
        print(f"{a.cell}: routes with none of the seeds {seeds} even without spines")
        return 1
    low = [p for p in cdef.pins if first[0][p] < access.MIN_AP]
    print(f"{a.cell}: without spines {first and first[0]}; pins below {access.MIN_AP}: {low or 'none'}", flush=True)
    choices = {}
    for pin in low:
        choices[pin] = []
        for cand in spine_candidates(cols, pin, T.of(cdef)):
            got = next((g for s in seeds if (g := attempt(cdef, dict(base, seed=s, spines={pin: cand})))), None)
            ok = got is not None and got[0][pin] >= access.MIN_AP
            print(f"  spine {pin} {cand}: {got if got else 'does not route'}{'' if ok else ' (rejected)'}", flush=True)
            if ok:
                choices[pin].append(cand)
                if len(choices[pin]) >= a.spines:
                    break
        if not choices[pin]:
            print(f"{a.cell}: no spine found for {pin}")
            return 1
    cands = []
    for combo in itertools.product(*[[(p, s) for s in choices[p]] for p in low]):
        for w in weights:
            for s in seeds:
                settings = dict(base, seed=s, **({"m2_weight": w} if w != 1.0 else {}),
                                **({"spines": dict(combo)} if combo else {}))
                got = attempt(cdef, settings)
                print(f"  {dict(combo)} seed {s} m2_weight {w:g}: " +
                      (f"Metal2 {got[1]}, Via1 {got[2]}, access {got[0]}" if got else "does not route") +
                      ("" if meets(got) else " (rejected)"), flush=True)
                if meets(got):
                    cands.append((settings, got))
    if not cands:
        print(f"{a.cell}: nothing routes with the rule met")
        return 1
    if a.fmax:
        ranked = []
        for settings, got in cands:
            f = fmax(cdef, settings, a.fmax)
            print(f"  fclk,max {a.fmax} {f / 1e9:.4f} GHz: {settings}", flush=True)
            ranked.append((f, settings, got))
        top = max(f for f, _, _ in ranked)
        near = [x for x in ranked if x[0] >= top * (1 - FMAX_TIE)]
        f, settings, got = min(near, key=lambda x: (x[2][1], x[2][2], -x[0]))
        tail = f", fclk,max {a.fmax} {f / 1e9:.4f} GHz (fastest {top / 1e9:.4f})"
    else:
        settings, got = min(cands, key=lambda x: (x[1][1], x[1][2]))
        tail = ""
    print(f"{a.cell}: chosen Metal2 {got[1]}, Via1 {got[2]}, access {got[0]}{tail} ({time.time() - t0:.0f} s)")
    print(f'ROUTE = {{"{a.cell}": {settings}}}')
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
