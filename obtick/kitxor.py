"""Proof that no obtick cell is a kit cell: KLayout XOR of Activ, GatPoly and Metal1
between every obtick cell (in each of its four orientations, aligned at the origin)
and every sg13g2_stdcell cell.  A pair is 'equal' when all three XORs are empty.

Fails closed (kit.KitError, one line naming the file): a missing or garbled GDS (obtick/gdsfile.py), one
with no obtick cell to compare, a kit GDS without its cells, a KLayout run that fails or prints no whole
answer, or an answer that leaves out a cell of the file.  An empty answer is never "no cell equals a kit
cell"."""
import json
import subprocess
from pathlib import Path

from . import gdsfile, kit

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}

SCRIPT = r"""
import json, sys
import klayout.db as db
ours_path, kit_path, layers = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])
ours, kl = db.Layout(), db.Layout()
ours.read(ours_path); kl.read(kit_path)

def regions(ly, cell, trans):
    out = {}
    for name, (l, d) in layers.items():
        li = ly.find_layer(l, d)
        reg = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out[name] = reg.merged().transformed(trans)
    return out

kit_regs = {c.name: regions(kl, c, db.ICplxTrans()) for c in kl.each_cell() if c.name.startswith("sg13g2_")}
if not kit_regs:
    sys.exit(f"kit GDS {kit_path} holds no sg13g2_ cell")
res = {}
for c in ours.each_cell():
    if c.name.startswith("obtick_") or not c.is_top():
        continue
    bb = c.dbbox()
    w, h = bb.right, 3.78
    trs = {"R0": db.DCplxTrans(), "MY": db.DCplxTrans(1, 180, True, w, 0),
           "MX": db.DCplxTrans(1, 0, True, 0, h), "R180": db.DCplxTrans(1, 180, False, w, h)}
    best = None
    for tn, t in trs.items():
        mine = regions(ours, c, db.ICplxTrans(t, ours.dbu))
        for kn, kr in kit_regs.items():
            area = sum((mine[L] ^ kr[L]).area() for L in layers) * ours.dbu ** 2
            if best is None or area < best[0]:
                best = (area, kn, tn)
    res[c.name] = {"min_xor_um2": round(best[0], 4), "kit_cell": best[1], "orientation": best[2],
                   "equal": best[0] == 0}
print(json.dumps(res))
"""


def compare(gds: Path) -> dict:
    """{obtick cell: {min_xor_um2, kit_cell, orientation, equal}} for every top cell in gds."""
    kit_gds = kit.stdcell() / "gds" / "sg13g2_stdcell.gds"
    try:
        ours = [c for c in gdsfile.cells(gds)["top"] if not c.startswith("obtick_")]
        gdsfile.cells(kit_gds)
    except gdsfile.GdsError as e:
        raise kit.KitError(f"KLayout XOR not run: {e}") from None
    if not ours:
        raise kit.KitError(f"KLayout XOR not run: GDS {gds} holds no top cell to compare with the kit cells")
    p = subprocess.run([kit.eda_python(), "-c", SCRIPT, str(gds), str(kit_gds), json.dumps(LAYERS)],
                       capture_output=True, text=True)
    if p.returncode:
        why = (p.stderr.strip().splitlines() or [f"rc={p.returncode}"])[-1]
        raise kit.KitError(f"KLayout XOR of {gds} failed: {why}")
    return answer(p.stdout, ours, gds)


def answer(stdout: str, cells, gds="") -> dict:
    """The XOR script's answer (its last stdout line, JSON) for `cells`; KitError when it is missing, not
    JSON, leaves out a cell or gives a cell without its four fields."""
    lines = stdout.strip().splitlines()
    try:
        res = json.loads(lines[-1]) if lines else None
    except json.JSONDecodeError:
        res = None
    if not isinstance(res, dict):
        raise kit.KitError(f"KLayout XOR of {gds} printed no answer (last line: {lines[-1][:80] if lines else 'none'!r})")
    left = [c for c in cells if c not in res]
    if left:
        raise kit.KitError(f"KLayout XOR of {gds} gave no answer for {', '.join(left)}")
    keys = {"min_xor_um2", "kit_cell", "orientation", "equal"}
    short = [c for c, v in res.items() if not isinstance(v, dict) or not keys <= set(v)]
    if short:
        raise kit.KitError(f"KLayout XOR of {gds} answered {', '.join(short)} without {', '.join(sorted(keys))}")
    return res
