#!/usr/bin/env python3
"""How long one corner of every cell takes to characterize on ONE core: a benchmark, never a CI gate.

    python tools/char_bench.py --corner typ                 # writes build/bench/obtick_<corner>.lib
    python tools/char_bench.py --corner typ --out lib       # the same run writes the committed file

It pins itself to one core of those it may use (the lowest, or --core N), runs `obtick lib` with one job and
the memo off (OBTICK_MEMO=off: every deck simulated, none read back), and prints one line: corner, cells,
seconds, ngspice runs, time points, the core and the machine.  The seconds depend on the machine; the
counts do not (CI gates the count of time points: liberty.POINT_BUDGET).  The README states what it printed.
"""
import argparse
import os
import platform
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def cpu_model():
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or "unknown cpu"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="typ", help="typ, slow or fast")
    ap.add_argument("--cells", help="comma-separated cells (default: every delivered cell)")
    ap.add_argument("--core", type=int, help="the core to run on (default: the lowest this process may use)")
    ap.add_argument("--out", type=Path, default=None, help="folder for the .lib (default build/bench)")
    a = ap.parse_args(argv)
    os.environ["OBTICK_MEMO"] = "off"
    allowed = sorted(os.sched_getaffinity(0))
    core = allowed[0] if a.core is None else a.core
    if core not in allowed:
        print(f"char_bench: core {core} is not one this process may use ({allowed})", file=sys.stderr)
        return 2
    os.sched_setaffinity(0, {core})            # ngspice (a child) inherits it
    from obtick import build as B
    from obtick import cells as C
    from obtick import corners
    from obtick import liberty as LB
    try:
        corner = corners.get(a.corner)
    except corners.UnknownCorner as e:
        print(f"char_bench: {e.args[0]}", file=sys.stderr)
        return 2
    names = a.cells.split(",") if a.cells else None
    out = a.out or (B.BUILD / "bench")
    t0 = time.time()
    stats = {}
    cmd = "python tools/char_bench.py " + " ".join(argv if argv is not None else sys.argv[1:])
    text, _ = LB.generate(corner, names, out=out, work=LB.WORK, jobs=1,
                             progress=lambda m: print(m, flush=True), stats=stats, command=cmd)
    secs = time.time() - t0
    runs, points = LB.made_counts(LB.made_line(text))
    n = len(names) if names else len(C.CELLS)
    print(f"char_bench: {corner.name}, {n} cells, {secs:.0f} s ({secs / 60:.1f} min) on one core (core {core}, "
          f"{cpu_model()}), {runs} ngspice runs, {points} time points, {time.strftime('%Y-%m-%d')}")
    print(breakdown(stats))
    return 0


def breakdown(stats):
    """Seconds and time points per phase (rows) and cell (the three costliest per phase): where a corner's
    time goes."""
    rows = {}
    for (ph, cell), sec in stats["seconds"].items():
        r = rows.setdefault(ph, {"s": 0.0, "p": 0, "cells": {}})
        r["s"] += sec
        r["p"] += stats["tally"].get((ph, cell), 0)
        r["cells"][cell] = r["cells"].get(cell, 0.0) + sec
    total = sum(r["s"] for r in rows.values()) or 1.0
    out = ["phase                        seconds   share   time points  costliest cells (s)"]
    for ph, r in sorted(rows.items(), key=lambda kv: -kv[1]["s"]):
        top = ", ".join(f"{c} {s:.0f}" for c, s in sorted(r["cells"].items(), key=lambda kv: -kv[1])[:3])
        out.append(f"{ph:<28} {r['s']:8.0f} {100 * r['s'] / total:6.1f} % {r['p']:12d}  {top}")
    return "\n".join(out)


if __name__ == "__main__":
    sys.exit(main())
