"""LEF writer (kit conventions: CoreSite, SYMMETRY X Y, Metal1 pins, Metal1/Metal2 OBS)."""
from pathlib import Path

import jinja2

from .. import template as T

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                          keep_trailing_newline=True)
_env.filters["f"] = lambda v: f"{v:.3f}".rstrip("0").rstrip(".") if v != 0 else "0"


def macro(cdef, info):
    metal = info["metal"]
    pins = []
    for name, d in cdef.pins.items():
        rects = [b for (l, b, n) in metal if l == "Metal1" and n == name]
        m2 = [b for (l, b, n) in metal if l == "Metal2" and n == name]
        pins.append({"name": name, "direction": d.upper(), "use": "CLOCK" if name == "CLK" else "SIGNAL",
                     "supply": False, "antenna": info["antenna"][name], "rects": rects, "m2": m2})
    for name, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        rects = [b for (l, b, n) in metal if l == "Metal1" and n == name]
        m2 = [b for (l, b, n) in metal if l == "Metal2" and n == name]
        pins.append({"name": name, "direction": "INOUT", "use": use, "supply": True, "rects": rects, "m2": m2})
    obs = []
    for layer in ("Metal1", "Via1", "Metal2"):
        rects = [b for (l, b, n) in metal if l == layer and (layer == "Via1" or
                                                               (n not in cdef.pins and n not in ("VDD", "VSS")))]
        if rects:
            obs.append((layer, rects))
    return {"name": cdef.name, "width": info["width"], "height": T.CELL_H, "pins": pins, "obs": obs}


def write(path, macros):
    text = _env.get_template("lef_header.j2").render() + _env.get_template("lef.j2").render(macros=macros)
    Path(path).write_text(text)
    return text
