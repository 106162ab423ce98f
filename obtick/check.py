"""`obtick check`: kit DRC (cells batched into one GDS, plus an abutment array) and kit LVS.

`check all` takes the library (cells.CELLS) and the pending cells (cells.PENDING, each built from
its layout into build/<cell>.*): a pending cell joins the same two DRC runs and has its own LVS, as
a delivered one; only what it fails is a row of unmet.toml.  The library views (build/obtick.*,
lef/obtick.lef) are written by `build all` and hold the delivered cells only.  DRC items are also
attributed to the cell they lie in (its box in the batch, its stretch of the abutment array), so
each cell has its own DRC verdict.

Each run starts afresh: the check folder (build/check) and every DRC and LVS run folder in it are
emptied first (obtick/rundir.py), and each verdict is read from what this run wrote.  The schematic's
.SUBCKT line is checked against the cell's views that carry a port order (its definition, its built
Verilog model and LEF: obtick/lvs.py cell_views) and its *.PININFO against the definition's directions:
the kit's LVS pairs the top cell's pins by name, so a schematic with two ports swapped matches there, yet
places that instantiate the cell by position (a SPICE bench, the block flow's CDL) would wire it wrong.
The port order is part of each cell's LVS verdict (lvs.run with the cell's views): two ports swapped are
an LVS mismatch, its reason one line naming the two ports.

Which layout is checked is said first, in the output: `check CELL --gds FILE` checks the cell as drawn in
FILE (kit DRC and LVS read that file itself, the abutment array places its cell; nothing is built), and a
missing, truncated or garbled FILE, or one without the cell or its prBoundary, stops the check with one
line (obtick/gdsfile.py).  Without --gds the cell (or the library) is built from its layout source into
the build folder first, and the files written there are checked; the output says so and names them.
"""
import concurrent.futures as cf
import json
import subprocess
import time
from pathlib import Path

import gdstk

from . import build as B
from . import cells, drc, gdsfile, kit, lvs, rundir
from .celldef import SUPPLIES
from .layers import LAYERS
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


BATCH_GAP = 4.8


def batch_gds(built, path, gap=BATCH_GAP):
    top = gdstk.Cell("obtick_batch")
    x, boxes = 0.0, {}
    for name, (_, gc, info) in built.items():
        place(top, gc, x, 0, info["width"])
        boxes[name] = (x, x + info["width"])
        x += info["width"] + gap
    B.write_gds(path, [top] + [b[1] for b in built.values()])
    return boxes


def batch_regions(boxes, gap=BATCH_GAP):
    """{cell: [(x0, y0, x1, y1)]}: each cell's region of the batch (boxes from batch_gds), reaching half way
    to the next cell, for attribute()."""
    H, g = T.CELL_H, gap / 2
    return {n: [(x0 - g, -g, x1 + g, H + g)] for n, (x0, x1) in boxes.items()}


def abut_gds(built, path):
    """Two rows (N and FS); each cell beside itself mirrored and beside shipped cells.
    Returns {cell: [(x0, y0, x1, y1)]}: the stretch of each row that holds its sequence."""
    kc = kit_cells(KIT_NEIGHBOURS)
    kw = {n: kit_width(n) for n in KIT_NEIGHBOURS}
    inv, dff, fill = KIT_NEIGHBOURS
    top = gdstk.Cell("obtick_abut")
    spans = {}
    for row in (0, 1):
        x = 0.0
        for name, (_, gc, info) in built.items():
            w = info["width"]
            seq = [(kc[inv], kw[inv], False), (gc, w, False), (gc, w, True), (kc[dff], kw[dff], False),
                   (gc, w, False), (kc[fill], kw[fill], False), (gc, w, True), (kc[inv], kw[inv], True)]
            x0 = x
            for cell, cw, flip in seq:
                place(top, cell, x, row, cw, flip)
                x += cw
            # the rows' outer edges get 1 um for the wells over the cell outline
            spans.setdefault(name, []).append((x0, row * T.CELL_H - (1.0 if row == 0 else 0.0), x,
                                               (row + 1) * T.CELL_H + (1.0 if row == 1 else 0.0)))
    B.write_gds(path, [top] + [b[1] for b in built.values()] + list(kc.values()))
    return spans


# KLayout: every item of a DRC report database as [rule, cell, x0, y0, x1, y1] (bbox of its shapes,
# in the coordinates of `cell`; no bbox when it has no shape)
RDB_ITEMS = r"""
import sys, json, klayout.rdb as rdb, klayout.db as db
r = rdb.ReportDatabase(""); r.load(sys.argv[1])
out = []
for it in r.each_item():
    bb = db.DBox()
    for v in it.each_value():
        for k in ("box", "polygon", "edge_pair", "edge", "path", "text"):
            if getattr(v, "is_" + k)():
                bb += getattr(v, k)().bbox()
    rule = r.category_by_id(it.category_id()).name().strip("'")
    cell = r.cell_by_id(it.cell_id()).name()
    out.append([rule, cell] + ([] if bb.empty() else [bb.left, bb.bottom, bb.right, bb.top]))
print(json.dumps(out))
"""


def drc_items(report):
    """[[rule, cell, x0, y0, x1, y1]] of a kit DRC report database (*_full.lyrdb)."""
    p = subprocess.run([kit.eda_python(), "-c", RDB_ITEMS, str(report)], capture_output=True, text=True)
    if p.returncode:
        raise kit.KitError(f"could not read {report}: {p.stderr.strip()[-400:]}")
    return json.loads(p.stdout.strip().splitlines()[-1])


def attribute(items, regions, names):
    """{cell: {rule: count}} for every cell of `names` (empty when clean), and the items no cell
    holds.  An item reported inside an obtick cell (deep mode) belongs to it; an item of the top
    cell belongs to the cell whose region (regions: cell -> [(x0, y0, x1, y1)]) holds its centre."""
    per = {n: {} for n in names}
    stray = []
    for it in items:
        rule, cell = it[0], it[1]
        owner = cell if cell in per else None
        if owner is None and len(it) == 6:
            cx, cy = (it[2] + it[4]) / 2, (it[3] + it[5]) / 2
            owner = next((n for n, rs in regions.items() for (x0, y0, x1, y1) in rs
                          if x0 <= cx <= x1 and y0 <= cy <= y1), None)
        if owner is None:
            stray.append(it)
        else:
            per[owner][rule] = per[owner].get(rule, 0) + 1
    return per, stray


def with_pending(built, out):
    """`built` plus every pending cell, each built into `out` (build/<cell>.*) on its own."""
    built = dict(built)
    for n, cdef in cells.PENDING.items():
        if n not in built:
            gc, info = B.build_cell(cdef, out)
            built[n] = (cdef, gc, info)
    return built


PININFO_DIR = {"input": "I", "output": "O"}


def port_problems(cdef, cdl_path, views=None) -> list:
    """What the schematic's .SUBCKT line says against the cell's views: its ports must be in the order of
    every view that carries one (`views`, {view: order} from lvs.cell_views; by default the definition's
    signal pins in their order, then VDD, VSS, and the Verilog model rendered from its template), two ports
    swapped named in one line (lvs.port_order_problems), and its *.PININFO must give each the definition's
    direction (supplies B).  [] when they agree."""
    text = Path(cdl_path).read_text(errors="replace")
    heads = lvs.subckt_heads(text, cdef.name)
    if len(heads) != 1:
        return [f"{Path(cdl_path).name}: {len(heads)} .SUBCKT {cdef.name} lines, expected 1"]
    probs = lvs.port_order_problems(text, cdef.name, lvs.cell_views(cdef) if views is None else views,
                                    Path(cdl_path).name)
    info = [l.split()[1:] for l in text.splitlines() if l.upper().startswith("*.PININFO")]
    if len(info) != 1:
        probs.append(f"{len(info)} *.PININFO lines, expected 1")
    else:
        dirs = dict(tok.split(":", 1) for tok in info[0] if ":" in tok)
        wdirs = {**{n: PININFO_DIR[d] for n, d in cdef.pins.items()}, **{n: "B" for n in SUPPLIES}}
        if dirs != wdirs or len(info[0]) != len(wdirs):
            probs.append(f"*.PININFO {' '.join(info[0])}; its definition gives "
                         f"{' '.join(f'{n}:{d}' for n, d in wdirs.items())}")
    return probs


def passes(drc_batch: dict, drc_abut: dict, lvs_match: dict, ports: dict) -> bool:
    """The verdict of a check run: no DRC item in the batch or the abutment array, every cell's LVS a
    match ({cell: bool}) and no port problem in any cell ({cell: [problem]})."""
    return (not drc_batch and not drc_abut and all(lvs_match.values())
            and not any(ports.values()))


class CheckError(RuntimeError):
    """A check that cannot run as asked (message: one line)."""


def given_cell(gds, name):
    """(gdstk cell `name`, info {width, sites, area}) of a GDS the user gives; GdsError or CheckError (one
    line naming the file) when the file is missing, not whole, lacks the cell or its prBoundary (the cell's
    outline: one rectangle from the origin, CELL_H high, whole sites wide)."""
    gdsfile.require(gds, name, "check")
    lib = gdstk.read_gds(str(gds))
    gc = next(c for c in lib.cells if c.name == name)
    if gc.references:
        gc = gc.copy(name).flatten()
    boxes = [p.bounding_box() for p in gc.get_polygons(layer=LAYERS["prBoundary"][0],
                                                        datatype=LAYERS["prBoundary"][1])]
    if len(boxes) != 1 or abs(boxes[0][0][0]) > 1e-6 or abs(boxes[0][0][1]) > 1e-6 \
            or abs(boxes[0][1][1] - T.CELL_H) > 1e-6:
        raise CheckError(f"GDS {gds}: cell {name} has {len(boxes)} prBoundary shape(s), not one from (0, 0) "
                         f"{T.CELL_H} um high: its outline is unknown")
    w = round(boxes[0][1][0], 4)
    sites = round(w / T.SITE_W)
    if abs(sites * T.SITE_W - w) > 1e-6 or sites < 1:
        raise CheckError(f"GDS {gds}: cell {name} is {w} um wide, not a whole number of {T.SITE_W} um sites")
    return gc, {"width": w, "sites": sites, "area": round(w * T.CELL_H, 4)}


def check(name="all", out=B.BUILD, progress=print, jobs=4, pending=True, gds=None):
    """Kit DRC (batch and abutment array) and LVS of `name`; "all" is the library and, unless
    pending=False, every pending cell.  `gds`: check cell `name` as drawn in that file (nothing built)."""
    out = Path(out)
    chk = rundir.fresh(out / "check").folder      # first: no results.json of an earlier check is left behind
    kit.eda_python(), kit.drc_script(), kit.lvs_script()
    t0 = time.time()
    if gds is None:
        where = f"{out}/{name}.gds" if name != "all" else f"each cell's {out}/<cell>.gds"
        progress(f"no GDS given: building {name} from its layout source into {out} first; checking {where}")
        built = B.build(name, out, progress=lambda m: None)
        if name == "all" and pending:
            built = with_pending(built, out)
        layouts = {n: out / f"{n}.gds" for n in built}
        schematics = {n: out / f"{n}.cdl" for n in built}
    else:
        if name == "all":
            raise CheckError("--gds checks one cell: name it (obtick check CELL --gds FILE), not all")
        cdef = cells.get(name)
        gds = Path(gds).resolve()
        gc, info = given_cell(gds, name)
        built = {name: (cdef, gc, info)}
        layouts, schematics = {name: gds}, {name: cdef.cdl_path()}
        progress(f"checking {gds} as given (cell {name}, nothing built); schematic {schematics[name]}")
    if gds is None:
        boxes = batch_gds(built, chk / "batch.gds")
        batch = (chk / "batch.gds", "obtick_batch")
    else:                                 # kit DRC on the given file itself, the cell at its own origin
        boxes, batch = {name: (0.0, built[name][2]["width"])}, (gds, name)
    spans = abut_gds(built, chk / "abut.gds")
    # the views that carry a port order: those `build` just wrote, or with --gds (nothing built) the
    # definition and the Verilog model rendered from its template
    views = {n: lvs.cell_views(b[0], out if gds is None else None) for n, b in built.items()}
    results = {"drc_batch": None, "drc_abut": None, "lvs": {}, "layouts": {n: str(p) for n, p in layouts.items()},
               "ports": {n: port_problems(b[0], schematics[n], views[n]) for n, b in built.items()}}
    for n, probs in results["ports"].items():
        for x in probs:
            progress(f"ports {n}: {x}")
    with cf.ThreadPoolExecutor(jobs) as ex:
        f_batch = ex.submit(drc.run, *batch, chk / "drc_batch")
        f_abut = ex.submit(drc.run, chk / "abut.gds", "obtick_abut", chk / "drc_abut")
        f_lvs = {n: ex.submit(lvs.run, layouts[n], schematics[n], n, chk / f"lvs_{n}", views=views[n])
                 for n in built}
        for n, f in f_lvs.items():
            results["lvs"][n] = f.result()
            progress(f"LVS {n}: {'match' if results['lvs'][n]['match'] else 'MISMATCH: ' + results['lvs'][n]['reason']}")
        results["drc_batch"] = f_batch.result()
        label = f"batch ({len(built)} cells)" if gds is None else f"of {gds}"
        progress(f"DRC {label}: {_fmt(results['drc_batch']['errors'])}")
        results["drc_abut"] = f_abut.result()
        progress(f"DRC abutment array: {_fmt(results['drc_abut']['errors'])}")
    regions = {"batch": batch_regions(boxes), "abut": spans}
    results["drc_cells"], results["drc_stray"] = {}, {}
    for run in ("batch", "abut"):
        per, stray = attribute(drc_items(results[f"drc_{run}"]["report"]), regions[run], built)
        results["drc_stray"][run] = stray
        for n, errs in per.items():
            results["drc_cells"].setdefault(n, {})[run] = errs
    results["pending"] = [n for n in built if n in cells.PENDING]
    results["regions"] = regions
    results["ok"] = passes(results["drc_batch"]["errors"], results["drc_abut"]["errors"],
                           {n: v["match"] for n, v in results["lvs"].items()}, results["ports"])
    results["seconds"] = round(time.time() - t0, 1)
    results["cells"] = {n: b[2] for n, b in built.items()}
    (chk / "results.json").write_text(json.dumps({
        "ok": results["ok"], "seconds": results["seconds"], "layouts": results["layouts"],
        "drc_batch": results["drc_batch"]["errors"], "drc_abut": results["drc_abut"]["errors"],
        "drc_cells": results["drc_cells"], "pending": results["pending"],
        "lvs": {n: v["match"] for n, v in results["lvs"].items()},
        "lvs_reason": {n: v["reason"] for n, v in results["lvs"].items() if not v["match"]},
        "kit_lvs": {n: v["kit_match"] for n, v in results["lvs"].items()}, "ports": results["ports"],
        "cells": {n: {"sites": i["sites"], "area": i["area"], "width": i["width"]}
                  for n, i in results["cells"].items()}}, indent=1))
    return results


def _fmt(errs):
    return "clean" if not errs else ", ".join(f"{k}: {v}" for k, v in sorted(errs.items()))


def report(results):
    lines = ["| cell | sites | area um2 | DRC (batch) | DRC (abutment) | LVS | ports |",
             "|---|---|---|---|---|---|---|"]
    for n, info in results["cells"].items():
        d = results["drc_cells"][n]
        lines.append(f"| {n}{' (pending)' if n in results['pending'] else ''} | {info['sites']} | "
                     f"{info['area']} | {_fmt(d['batch'])} | {_fmt(d['abut'])} | "
                     f"{'match' if results['lvs'][n]['match'] else 'MISMATCH'} | "
                     f"{'as defined' if not results['ports'][n] else 'WRONG'} |")
    lines.append("")
    lines.append(f"checked: {', '.join(results['layouts'].values())}")
    lines.append(f"DRC batch: {_fmt(results['drc_batch']['errors'])}")
    lines.append(f"DRC abutment array (N and FS rows, self-mirrored, beside {', '.join(KIT_NEIGHBOURS)}): "
                 f"{_fmt(results['drc_abut']['errors'])}")
    for n, probs in results["ports"].items():
        lines += [f"ports {n}: {x}" for x in probs]
    for n, v in results["lvs"].items():
        if not v["match"]:
            lines.append(f"LVS {n}: {v['reason']}")
    for run, stray in results["drc_stray"].items():
        if stray:
            lines.append(f"DRC {run}: {len(stray)} item(s) outside every cell's region")
    lines.append(f"verdict: {'PASS' if results['ok'] else 'FAIL'} ({results['seconds']} s)")
    return "\n".join(lines)
