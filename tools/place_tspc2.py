#!/usr/bin/env python3
"""How the rows of obt_tspc2_<drive> and obt_tspc2r_<drive> (obtick/cells/tspc2.py) were found.

fclk,max of the TSPC divider is set by the wiring on its dynamic nodes: at schematic level
(slow, no wiring) the 14-device obt_tspc2_1 divided up to ~3.9 GHz, extracted with its first
row order (A spanning the whole cell) 2.24 GHz.  place_search.anneal is run on the cell's CDL
with a wire-length cost weighted per net (QB, A, B: the nodes of the CLK-rise -> B-fall ->
QB-rise and the A-rise paths), the results are routed best-first, built, Magic-extracted and
measured with the fclk,max bench at slow; it prints each candidate with its extracted fclk,max.
The stored rows: obt_tspc2_1 `16 21 5`, first candidate (3.27 GHz); obt_tspc2r_1 `16 21 4`,
fourth candidate (3.04 GHz).
Run from the worktree root: PYTHONPATH=$PWD python3 tools/place_tspc2.py CELL [runs] [seed] [measured]
"""
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import place_search as ps  # noqa: E402
from obtick import build, corners, extract, layout, router  # noqa: E402
from obtick.benches import celldata, dut, fmax as fm, suite  # noqa: E402
from obtick.celldef import CellDef  # noqa: E402

WEIGHT = {"A": 3.0, "B": 3.0, "QB": 5.0, "CLK": 1.0}      # other nets 0.5


def cost(cols, pins, wb=3.0, wd=4.0, free_tracks=3, ww=0.08, wc=0.3):
    """place_search._cost with the wire length weighted per net and a width term."""
    p, n, nb = ps._rows_of(cols)
    ccols = CellDef("x", p, n, pins, "", "").columns()
    terms, _ = router.terminals(ccols, list(pins))
    spans, wl = [], 0.0
    for net, groups in terms.items():
        if net in ("VDD", "VSS") or len(groups) < 2:
            continue
        xs = [nd[2] for g in groups for nd in g]
        spans.append((min(xs), max(xs)))
        wl += WEIGHT.get(net, 0.5) * (max(xs) - min(xs))
    cut = [0] * len(ccols)
    for a, b in spans:
        for x in range(a, b):
            cut[x] += 1
    over = sum(max(0, c - free_tracks) ** 2 for c in cut)
    return wb * nb + wd * over / 4 + ww * wl + wc * len(ccols), (p, n, nb, max(cut, default=0))


def routes(p, n, pins, seeds=(1, 2, 3)):
    cols = CellDef("x", p, n, pins, "", "").columns()
    xs, _ = layout.column_x(cols)
    for s in seeds:
        try:
            router.route(cols, xs, list(pins), seed=s, tries=50, greedy_tries=0)
            return {"greedy_tries": 0, "tries": 50, "seed": s}
        except router.RoutingError:
            pass
    return None


def fmax_slow(ref, p, n, route, work):
    name = ref.name
    cd = CellDef(name, p, n, ref.pins, ref.cdl, ref.verilog, params={"drive": 1, "route": route})
    _, info = build.build_cell(cd, work)
    net = extract.extract(name, work / f"{name}.gds", work, "rc")
    st = dut.Stage(name, net, extract.ports(net, name), celldata.roles(name), [work / f"{name}.v"], info)
    r = fm.fmax([st], corners.get("slow"), work / "fmax", suite._tb([st], work / "fmax"), progress=lambda m: None)
    return info["sites"], r.fmax


if __name__ == "__main__":
    from obtick import cells
    ref = cells.get(sys.argv[1] if len(sys.argv) > 1 else "obt_tspc2_1")
    args = [int(x) for x in sys.argv[2:]]
    runs, seed, top = (args + [16, 21, 5][len(args):])[:3]
    ps._cost = cost
    pd, nd = ps.cdl_devices(ref.cdl_path())
    found = {}
    for k in range(runs):
        c, _, (p, n, nb, dens) = ps.anneal(pd, nd, ref.pins, iters=40000, seed=seed + k)
        found[(p, n)] = round(c, 2)
    work = Path(tempfile.mkdtemp(prefix="place_tspc2_"))
    for k, ((p, n), c) in enumerate(sorted(found.items(), key=lambda x: x[1])[:top]):
        r = routes(p, n, ref.pins)
        if r is None:
            print(f"cost {c}: does not route")
            continue
        sites, f = fmax_slow(ref, p, n, r, work / str(k))
        print(f"cost {c}: {sites} sites, fclk,max {f / 1e9:.3f} GHz at slow, route {r}\n  P: {p}\n  N: {n}",
              flush=True)
