"""Compare a LEF (pins and OBS) with the GDS it describes.

Every LEF rectangle on Metal1/Metal2 must be a drawn rectangle of the GDS on that layer,
every drawn Metal1/Metal2 rectangle must appear in the LEF (as a pin port or OBS), every
signal-pin Metal1 rectangle must be on Metal1.pin, and the pin's label must sit on one of
its rectangles.  Returns a list of problems (empty = consistent)."""
import re
from pathlib import Path

import gdstk

from .layers import LAYERS

_NUM = r"(-?[0-9.]+)"


class LefError(ValueError):
    pass


def parse(text):
    """{macro: {"size": (w, h), "pins": {name: {layer: [rects]}}, "obs": {layer: [rects]}}}"""
    out, macro, pin, layer, in_obs, in_prop = {}, None, None, None, False, False
    for ln, line in enumerate(text.splitlines(), 1):
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "PROPERTYDEFINITIONS":
            in_prop = True
        elif in_prop:
            in_prop = tok[:2] != ["END", "PROPERTYDEFINITIONS"]
        elif tok[0] == "MACRO":
            macro = out.setdefault(tok[1], {"size": None, "pins": {}, "obs": {}})
        elif tok[0] == "SIZE" and macro is not None:
            macro["size"] = (float(tok[1]), float(tok[3]))
        elif tok[0] == "PIN" and macro is not None:
            pin, in_obs = macro["pins"].setdefault(tok[1], {}), False
        elif tok[0] == "OBS":
            in_obs, pin = True, None
        elif tok[0] == "LAYER" and macro is not None and (pin is not None or in_obs):
            layer = tok[1]
        elif tok[0] == "RECT":
            m = re.match(rf"\s*RECT\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+{_NUM}\s*;", line)
            if not m or layer is None:
                raise LefError(f"malformed RECT on line {ln}: {line.strip()}")
            box = tuple(round(float(v), 3) for v in m.groups())
            (macro["obs"] if in_obs else pin).setdefault(layer, []).append(box)
        elif tok[0] == "END" and len(tok) > 1 and macro is not None and tok[1] in macro["pins"]:
            pin, layer = None, None
        elif tok[0] == "END" and len(tok) == 1 and in_obs:
            in_obs, layer = False, None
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
    lef = parse(Path(lef_path).read_text())
    lib = gdstk.read_gds(str(gds_path))
    cells = {c.name: c for c in lib.cells}
    problems = []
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
        bb = c.bounding_box()
        if m["size"] is None:
            problems.append(f"{name}: LEF has no SIZE")
    return problems
