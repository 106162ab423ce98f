"""DELIBERATE TEST BUGS: damaged copies of the block's routed views; the block's LVS and DRC must catch them.

tests/test_08_flow.py applies these to copies of a finished block run (its routed CDL and final GDS, never
the run's own files) and runs the kit LVS and DRC on the copies.
"""
from pathlib import Path

import gdstk

from obtick.flow import TOP, FlowError
from obtick.layers import LAYERS, ld
from obtick.rules import r


def lvs_damage(cdl_in, cdl_out, inst):
    """Block-LVS fault: a copy of the routed CDL `cdl_in` with the first two nets of instance `inst`
    swapped, written to `cdl_out`.  The kit LVS of the block against it must not match, and name the
    instance among the mismatches."""
    lines = Path(cdl_in).read_text().splitlines()
    for k, line in enumerate(lines):
        f = line.split()
        if f and f[0].lstrip("X").lower() in (inst.lower(), inst.lower().replace("/", "_")) \
                and f[0].upper().startswith("X"):
            # continuation lines ('+') are not used by write_cdl for short instance lines
            f[1], f[2] = f[2], f[1]
            lines[k] = " ".join(f)
            Path(cdl_out).write_text("\n".join(lines) + "\n")
            return f"swapped the first two nets of {inst} in the routed CDL"
    raise FlowError(f"instance {inst} not found in {cdl_in}")


def drc_damage(gds_in, gds_out):
    """Block-DRC fault: a copy of the block's GDS `gds_in`, written to `gds_out`, with two damages, each of
    a different rule, so that a check that skipped the top cell or the obtick subcells misses one of them:
      * in the top cell, outside the core: a Metal1 line of half the M1.a width  -> M1.a;
      * inside the first obtick master the block uses: a Via1 cut of half the V1.a size, put
        where the cell has no Via1 within 0.5 um                                    -> V1.a.
    The kit DRC of the copy must report each rule.  Returns (the damaged obtick master, {rule: description})."""
    lib = gdstk.read_gds(str(gds_in))
    top = next(c for c in lib.top_level() if c.name == TOP)
    cell = sorted((c for c in lib.cells if c.name.startswith("obt_")), key=lambda c: c.name)[0]
    w = round(r("M1.a") / 2, 3)
    top.add(gdstk.rectangle((2.0, 2.0), (2.0 + w, 4.0), **ld("Metal1")))
    v = round(r("V1.a") / 2, 3)
    vias = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS["Via1"]]
    (x0, y0), (x1, y1) = cell.bounding_box()

    def far(x, y):
        return all(x < a[0] - 0.5 or x > b[0] + 0.5 or y < a[1] - 0.5 or y > b[1] + 0.5 for a, b in vias)
    spots = [(x0 + 0.05 * i, y0 + 0.05 * j) for i in range(int((x1 - x0) / 0.05))
             for j in range(int((y1 - y0) / 0.05))]
    x, y = next((round(x, 3), round(y, 3)) for x, y in spots if far(x, y) and far(x + v, y + v))
    cell.add(gdstk.rectangle((x, y), (x + v, y + v), **ld("Via1")))
    lib.write_gds(str(gds_out))
    return cell.name, {"M1.a": f"Metal1 line {w} um wide in {TOP} at (2, 2)",
                       "V1.a": f"Via1 cut {v} um square in {cell.name} at ({x}, {y})"}
