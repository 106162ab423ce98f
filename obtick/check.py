"""`obtick check`: kit DRC (cells batched into one GDS, plus an abutment array) and kit LVS."""
import concurrent.futures as cf
import time
from pathlib import Path

import gdstk

from . import build as B
from . import cells, drc, kit, lvs
from . import template as T

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_fill_1")


def kit_cells(names):
    lib = gdstk.read_gds(str(kit.stdcell() / "gds" / "sg13g2_stdcell.gds"))
    byname = {c.name: c for c in lib.cells}
    missing = [n for n in names if n not in byname]
    if missing:
        raise kit.KitError(f"kit GDS lacks {missing}")
    return {n: byname[n] for n in names}


def kit_width(name):
    """Cell width from the kit LEF (the GDS bbox includes the overhanging wells)."""
    text = (kit.stdcell() / "lef" / "sg13g2_stdcell.lef").read_text()
    blk = text.split(f"MACRO {name}\n", 1)[1]
    return float(blk.split("SIZE", 1)[1].split()[0])


def place(top, cell, x, row, w, flip=False):
    """Place in row `row` (even: N, odd: FS); flip mirrors in x (FN / S)."""
    H = T.CELL_H
    y0 = row * H
    if row % 2 == 0:
        ref = gdstk.Reference(cell, (x + w, y0), rotation=3.141592653589793, x_reflection=True) if flip \
            else gdstk.Reference(cell, (x, y0))
    else:
        ref = gdstk.Reference(cell, (x + w, y0 + H), rotation=3.141592653589793) if flip \
            else gdstk.Reference(cell, (x, y0 + H), x_reflection=True)
    top.add(ref)


def batch_gds(built, path, gap=4.8):
    top = gdstk.Cell("obtick_batch")
    x, boxes = 0.0, {}
    for name, (_, gc, info) in built.items():
        place(top, gc, x, 0, info["width"])
        boxes[name] = (x, x + info["width"])
        x += info["width"] + gap
    B.write_gds(path, [top] + [b[1] for b in built.values()])
    return boxes


def abut_gds(built, path):
    """Two rows (N and FS); each cell beside itself mirrored and beside shipped cells."""
    kc = kit_cells(KIT_NEIGHBOURS)
    kw = {n: kit_width(n) for n in KIT_NEIGHBOURS}
    inv, dff, fill = KIT_NEIGHBOURS
    top = gdstk.Cell("obtick_abut")
    for row in (0, 1):
        x = 0.0
        for name, (_, gc, info) in built.items():
            w = info["width"]
            seq = [(kc[inv], kw[inv], False), (gc, w, False), (gc, w, True), (kc[dff], kw[dff], False),
                   (gc, w, False), (kc[fill], kw[fill], False), (gc, w, True), (kc[inv], kw[inv], True)]
            for cell, cw, flip in seq:
                place(top, cell, x, row, cw, flip)
                x += cw
    B.write_gds(path, [top] + [b[1] for b in built.values()] + list(kc.values()))


def check(name="all", out=B.BUILD, progress=print, jobs=4):
    kit.eda_python(), kit.drc_script(), kit.lvs_script()
    t0 = time.time()
    built = B.build(name, out, progress=lambda m: None)
    out = Path(out)
    chk = out / "check"
    boxes = batch_gds(built, chk / "batch.gds")
    abut_gds(built, chk / "abut.gds")
    results = {"drc_batch": None, "drc_abut": None, "lvs": {}}
    with cf.ThreadPoolExecutor(jobs) as ex:
        f_batch = ex.submit(drc.run, chk / "batch.gds", "obtick_batch", chk / "drc_batch")
        f_abut = ex.submit(drc.run, chk / "abut.gds", "obtick_abut", chk / "drc_abut")
        f_lvs = {n: ex.submit(lvs.run, out / f"{n}.gds", out / f"{n}.cdl", n, chk / f"lvs_{n}")
                 for n in built}
        for n, f in f_lvs.items():
            results["lvs"][n] = f.result()
            progress(f"LVS {n}: {'match' if results['lvs'][n]['match'] else 'MISMATCH'}")
        results["drc_batch"] = f_batch.result()
        progress(f"DRC batch ({len(built)} cells): {_fmt(results['drc_batch']['errors'])}")
        results["drc_abut"] = f_abut.result()
        progress(f"DRC abutment array: {_fmt(results['drc_abut']['errors'])}")
    results["ok"] = (not results["drc_batch"]["errors"] and not results["drc_abut"]["errors"]
                     and all(v["match"] for v in results["lvs"].values()))
    results["seconds"] = round(time.time() - t0, 1)
    results["cells"] = {n: b[2] for n, b in built.items()}
    import json
    (chk / "results.json").write_text(json.dumps({
        "ok": results["ok"], "seconds": results["seconds"],
        "drc_batch": results["drc_batch"]["errors"], "drc_abut": results["drc_abut"]["errors"],
        "lvs": {n: v["match"] for n, v in results["lvs"].items()},
        "cells": {n: {"sites": i["sites"], "area": i["area"], "width": i["width"]}
                  for n, i in results["cells"].items()}}, indent=1))
    return results


def _fmt(errs):
    return "clean" if not errs else ", ".join(f"{k}: {v}" for k, v in sorted(errs.items()))


def report(results):
    lines = ["| cell | sites | area um2 | DRC (batch) | LVS |", "|---|---|---|---|---|"]
    batch = "clean" if not results["drc_batch"]["errors"] else "errors (see below)"
    for n, info in results["cells"].items():
        lines.append(f"| {n} | {info['sites']} | {info['area']} | {batch} | "
                     f"{'match' if results['lvs'][n]['match'] else 'MISMATCH'} |")
    lines.append("")
    lines.append(f"DRC batch: {_fmt(results['drc_batch']['errors'])}")
    lines.append(f"DRC abutment array (N and FS rows, self-mirrored, beside {', '.join(KIT_NEIGHBOURS)}): "
                 f"{_fmt(results['drc_abut']['errors'])}")
    lines.append(f"verdict: {'PASS' if results['ok'] else 'FAIL'} ({results['seconds']} s)")
    return "\n".join(lines)
