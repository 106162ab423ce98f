"""Compare a LEF (pins and OBS) with the GDS it describes.

Every LEF rectangle on Metal1/Metal2 must be a drawn rectangle of the GDS on that layer,
every drawn Metal1/Metal2 rectangle must appear in the LEF (as a pin port or OBS), every
signal-pin Metal1 rectangle must be on Metal1.pin, and the pin's label must sit on one of
its rectangles; every Metal1 label and every top cell of the GDS must be in the LEF.
Returns a list of problems (empty = consistent).

Fails closed (LefError, one line naming the file): a missing or empty LEF, a LEF without a MACRO, a
line the parser does not know, a MACRO, PIN, PORT or OBS that is not closed (a truncated file), and a
missing or garbled GDS (obtick/gdsfile.py).  An empty LEF is never "consistent"."""
import re
from pathlib import Path

import gdstk

from . import gdsfile
from .layers import LAYERS

_NUM = r"(-?[0-9.]+)"
# statements of a cell LEF that carry nothing this compare reads (the parser knows them; any other is an error)
_SKIP = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SITE", "DIRECTION",
         "USE", "SHAPE", "NETEXPR", "PROPERTY", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA",
         "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALCUTAREA", "ANTENNAMAXAREACAR", "ANTENNAMAXCUTCAR"}


class LefError(ValueError):
    pass


def parse(text, where="LEF"):
    """{macro: {"size": (w, h), "pins": {name: {layer: [rects]}}, "obs": {layer: [rects]}}}

    LefError (one line: `where`, the line and what is wrong) on a line it does not know or a block left
    open at the end of the text."""
    out, macro, mname, pin, pname, layer, in_obs, in_port, in_prop = {}, None, None, None, None, None, False, False, False

    def err(ln, why, line=""):
        return LefError(f"{where} line {ln}: {why}" + (f": {line.strip()[:100]}" if line else ""))

    ln = 0
    for ln, line in enumerate(text.splitlines(), 1):
        tok = line.split()
        if not tok or tok[0].startswith("#"):
            continue
        if in_prop:
            in_prop = tok[:2] != ["END", "PROPERTYDEFINITIONS"]
        elif tok[0] == "PROPERTYDEFINITIONS":
            in_prop = True
        elif tok[0] == "MACRO" and len(tok) == 2 and macro is None:
            mname, macro = tok[1], out.setdefault(tok[1], {"size": None, "pins": {}, "obs": {}})
        elif tok[0] == "SIZE" and macro is not None and pin is None and not in_obs:
            m = re.fullmatch(rf"\s*SIZE\s+{_NUM}\s+BY\s+{_NUM}\s*;\s*", line)
            if not m:
                raise err(ln, "malformed SIZE", line)
            macro["size"] = (float(m.group(1)), float(m.group(2)))
        elif tok[0] == "PIN" and len(tok) == 2 and macro is not None and pin is None and not in_obs:
            pname, pin, layer = tok[1], macro["pins"].setdefault(tok[1], {}), None
        elif tok[0] == "PORT" and pin is not None and not in_port:
            in_port, layer = True, None
        elif tok[0] == "OBS" and macro is not None and pin is None and not in_obs:
            in_obs, layer = True, None
        elif tok[0] == "LAYER" and (in_port or in_obs):
            layer = tok[1] if len(tok) > 1 else None
        elif tok[0] == "RECT":
            m = re.match(rf"\s*RECT\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+{_NUM}\s*;\s*$", line)
            if not m or layer is None or not (in_port or in_obs):
                raise err(ln, "malformed RECT", line)
            box = tuple(round(float(v), 3) for v in m.groups())
            (macro["obs"] if in_obs else pin).setdefault(layer, []).append(box)
        elif tok == ["END"] and (in_port or in_obs):
            if in_port:
                in_port = False
            else:
                in_obs = False
            layer = None
        elif tok[0] == "END" and len(tok) == 2 and pin is not None and not in_port and tok[1] == pname:
            pin, pname, layer = None, None, None
        elif tok[0] == "END" and len(tok) == 2 and macro is not None and pin is None and not in_obs \
                and tok[1] == mname:
            macro, mname = None, None
        elif tok == ["END", "LIBRARY"] and macro is None:
            break
        elif tok[0] in _SKIP:
            pass
        else:
            raise err(ln, "unparsed line", line)
    open_ = [w for w, o in (("PROPERTYDEFINITIONS", in_prop), (f"MACRO {mname}", macro is not None),
                            (f"PIN {pname}", pin is not None), ("PORT", in_port), ("OBS", in_obs)) if o]
    if open_:
        raise err(ln, f"the text ends inside {', '.join(open_)} (truncated?)")
    if not out:
        raise LefError(f"{where} holds no MACRO")
    return out


def _rects(cell, name):
    l, d = LAYERS[name]
    out = set()
    for p in cell.get_polygons(depth=0):
        if p.layer == l and p.datatype == d:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return out


def compare(lef_path, gds_path):
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise LefError(f"LEF {lef_path} not found")
    lef = parse(lef_path.read_text(errors="replace"), f"LEF {lef_path}")
    try:
        tops = gdsfile.cells(gds_path)["top"]
    except gdsfile.GdsError as e:
        raise LefError(str(e)) from None
    lib = gdstk.read_gds(str(gds_path))
    cells = {c.name: c for c in lib.cells}
    problems = [f"{name}: top cell of the GDS, not in LEF" for name in tops if name not in lef]
    for name, m in lef.items():
        if name not in cells:
            problems.append(f"{name}: in LEF, not in GDS")
            continue
        c = cells[name]
        for layer in ("Metal1", "Metal2"):
            drawn = _rects(c, layer)
            listed = set()
            for pn, pl in m["pins"].items():
                for b in pl.get(layer, []):
                    listed.add(b)
                    if b not in drawn:
                        problems.append(f"{name}: pin {pn} {layer} rect {b} is not a drawn shape")
            for b in m["obs"].get(layer, []):
                listed.add(b)
                if b not in drawn:
                    problems.append(f"{name}: OBS {layer} rect {b} is not a drawn shape")
            for b in sorted(drawn - listed):
                problems.append(f"{name}: drawn {layer} rect {b} missing from LEF")
        pins = _rects(c, "Metal1.pin")
        labels = {lb.text: lb.origin for lb in c.labels if (lb.layer, lb.texttype) == LAYERS["Metal1.text"]}
        for lb in sorted(labels):
            if lb not in m["pins"]:
                problems.append(f"{name}: label {lb} in GDS, no PIN {lb} in LEF")
        for pn, pl in m["pins"].items():
            if pn in ("VDD", "VSS"):
                continue
            m1 = pl.get("Metal1", [])
            for b in m1:
                if b not in pins:
                    problems.append(f"{name}: pin {pn} rect {b} not on Metal1.pin")
            lb = labels.get(pn)
            if lb is None or not any(b[0] <= lb[0] <= b[2] and b[1] <= lb[1] <= b[3] for b in m1):
                problems.append(f"{name}: label {pn} missing or not on its pin")
        if m["size"] is None:
            problems.append(f"{name}: LEF has no SIZE")
    return problems
