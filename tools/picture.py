#!/usr/bin/env python3
"""A picture of cells as KLayout draws them with the kit's layer colours (sg13g2.lyp).

    python tools/picture.py CELL [CELL ...] --out FILE.png [--v1 CELL] [--px N]

Each named cell is built by the generator and drawn side by side, left to right, with its name
above it; `--v1 CELL` also draws CELL's rows on template v1 (the stick rows without widths, the
5-track channel), to show what template v2 changed.  The rendering runs in $PYTHON_EXE (KLayout).
"""
import argparse
import dataclasses
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import gdstk  # noqa: E402

from obtick import cells, kit, layout  # noqa: E402
from obtick import template as T  # noqa: E402

RENDER = r'''
import sys, klayout.lay as lay, klayout.db as db
gds, lyp, png, px = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
v = lay.LayoutView()
v.load_layout(gds, True)
v.load_layer_props(lyp)
v.max_hier()
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
v.set_config("text-visible", "true")
v.zoom_fit()
b = v.box()
v.save_image(png, px, int(px * b.height() / b.width()))
'''


def v1_of(cdef):
    """The same cell on template v1: its rows without widths, the default channel."""
    strip = lambda row: re.sub(r"\[([^]:]+):[^]]+\]", r"[\1]", row)      # noqa: E731
    params = {k: v for k, v in cdef.params.items() if k not in ("tracks", "through")}
    params["route"] = {}
    return dataclasses.replace(cdef, name=cdef.name + "_v1", p_row=strip(cdef.p_row), n_row=strip(cdef.n_row),
                               params=params)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--v1", action="append", default=[])
    ap.add_argument("--out", required=True)
    ap.add_argument("--px", type=int, default=900)
    a = ap.parse_args(argv)
    defs = [(v1_of(cells.get(n)), False) for n in a.v1] + [(cells.get(n), True) for n in a.cells]
    if not defs:
        ap.error("name at least one cell")
    lib = gdstk.Library("pictures", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("pictures")
    x = 0.0
    for d, full in defs:
        c, info = layout.build(d, check_access=full)    # a v1 copy is drawn even below the pin-access rule
        lib.add(c)
        top.add(gdstk.Reference(c, (x, 0)))
        top.add(gdstk.Label(d.name, (x + info["width"] / 2, T.CELL_H + 0.6), **{"layer": 8, "texttype": 25}))
        x += info["width"] + 1.0
    lib.add(top)
    with tempfile.TemporaryDirectory() as tmp:
        gds = Path(tmp) / "pictures.gds"
        lib.write_gds(str(gds), timestamp=layout.GDS_TIME)
        lyp = kit.pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
        subprocess.run([kit.eda_python(), "-c", RENDER, str(gds), str(lyp), a.out, str(a.px)], check=True)
    print(f"wrote {a.out} ({', '.join(d.name for d, _ in defs)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
