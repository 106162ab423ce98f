#!/usr/bin/env python3
"""How the rows of obt_div2_<drive> (obtick/cells/div2.py ROWS) were found.

    PYTHONPATH=$PWD python3 tools/place_div2.py 1 [--runs 16] [--seed 6000] [--split 10] [--free 5]

The devices of the schematic (div2.py's docstring; the stage tags of Sizing) go to the annealed column
search of tools/place_search.py (anneal: pairing of PMOS and NMOS into columns, order and orientation all
free; cost: diffusion breaks, channel density over `free` tracks, wire length, and `split` per column
whose PMOS and NMOS gates are on different nets), `runs` anneals from seeds seed, seed+1, ...; the
results are laid out best-first with the committed sizing's widths (so on its template) and the router
settings of div2.ROUTE, and the first that routes and meets the pin-access rule is printed as ROWS with
stage tags.  Deterministic for a given seed.  The committed rows of drive 1: `... 1` with the defaults
(2026-12-19); of drive 2: `... 2 --split 2` (18 sites, 3 breaks: the fewest for 12 columns without a split
gate; `... 2` with the defaults routes a 4-break order, 19 sites; every split-gate order tried, `--split
0.5` / `--split 1 --free 4`, failed to route on 4 tracks); of drive 4: `... 4` with the defaults (21 sites,
4 breaks; no 3-break order routed, see SIZES_RUN in obtick/cells/div2.py).
"""
import argparse
import dataclasses
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import place_search as ps  # noqa: E402
from obtick import access, layout  # noqa: E402
from obtick.cells import div2 as D  # noqa: E402
from obtick.router import RoutingError  # noqa: E402
from obtick.template import TemplateError  # noqa: E402

PINS = {"Q": "output", "CLK": "input"}


def devices(drive):
    """(PMOS, NMOS): lists of (gate, source, drain, stage) of the schematic."""
    p, n = [], []

    def both(stage, pg, pa, pb, ng, na, nb):
        p.append((pg, pa, pb, stage))
        n.append((ng, na, nb, stage))
    both("ck", "CLK", "VDD", "CKB", "CLK", "VSS", "CKB")
    both("mt", "CLK", "D", "MN", "CKB", "D", "MN")
    both("mi", "MN", "VDD", "MB", "MN", "VSS", "MB")
    both("mk", "CKB", "VDD", "pk", "CLK", "VSS", "nk")
    both("mk", "MB", "pk", "MN", "MB", "nk", "MN")
    both("st", "CKB", "MB", "SN", "CLK", "MB", "SN")
    both("si", "SN", "VDD", "SB", "SN", "VSS", "SB")
    both("sk", "CLK", "D", "SN", "CKB", "D", "SN")
    both("di", "SB", "VDD", "D", "SB", "VSS", "D")
    if drive == 1:
        both("qi", "SN", "VDD", "Q", "SN", "VSS", "Q")
    else:
        both("qa", "SB", "VDD", "QB", "SB", "VSS", "QB")
        for _ in range(drive):
            both("qi", "QB", "VDD", "Q", "QB", "VSS", "Q")
    return p, n


def sizing(drive):
    """The committed sizing of the drive, else drive 1's with the output stages of SIZES_NEW."""
    if drive in D.SIZES:
        return dataclasses.replace(D.SIZES[drive], route={})
    return dataclasses.replace(D.SIZES[1], route={}, **SIZES_NEW)


SIZES_NEW = {"qa": (0.5, 0.7), "qi": (0.5, 0.7)}


def tagged_rows(state, p, n):
    """The stick rows of an anneal state [(pmos index, flipped, nmos index, flipped)] with stage tags."""
    def orient(d, f):
        g, a, b, t = d
        return (b, f"{g}:{t}", a) if f else (a, f"{g}:{t}", b)
    cols = [(orient(p[a], fa), orient(n[b], fb)) for a, fa, b, fb in state]
    return ps._rows_of(cols)[:2]


def untagged(row):
    return re.sub(r"\[(\w+):\w+\]", r"[\1]", row)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("drive", type=int)
    ap.add_argument("--runs", type=int, default=16)
    ap.add_argument("--seed", type=int, default=6000)
    ap.add_argument("--split", type=float, default=10.0)
    ap.add_argument("--free", type=int, default=5)
    ap.add_argument("--iters", type=int, default=30000)
    a = ap.parse_args(argv)
    p, n = devices(a.drive)
    pg, ng = [d[:3] for d in p], [d[:3] for d in n]
    found = []
    for k in range(a.runs):
        cost, state, (_, _, nb, dens) = ps.anneal(pg, ng, PINS, iters=a.iters, seed=a.seed + k, ws=a.split,
                                                 free_tracks=a.free)
        found.append((round(cost, 2), nb, dens, *tagged_rows(state, p, n)))
        print(f"anneal {k}: cost {cost:.2f}, {nb} breaks, density {dens}", flush=True)
    found.sort()
    tried = set()
    for cost, nb, dens, prow, nrow in found:
        if (prow, nrow) in tried:
            continue
        tried.add((prow, nrow))
        rows = dict(D.ROWS)
        rows[a.drive] = (prow, nrow)
        D.ROWS, saved = rows, D.ROWS
        try:
            layout.build(D.div2(a.drive, sizing(a.drive)), check_access=True)
        except (RoutingError, TemplateError, access.AccessError) as e:
            print(f"cost {cost}: {str(e)[:100]}", flush=True)
            continue
        finally:
            D.ROWS = saved
        print(f"routed: cost {cost}, {nb} breaks, density {dens}\n    {a.drive}: ({prow!r},\n        {nrow!r}),")
        return 0
    print("nothing routed")
    return 1


if __name__ == "__main__":
    sys.exit(main())
