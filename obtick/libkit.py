"""What obtick's Liberty takes from the kit's sg13g2_stdcell Liberty of the same corner.

The library-level attributes (units, thresholds, defaults, nominal conditions), the operating
conditions and the table templates are read from the kit file, so obtick's Liberty loads beside it
with identical conventions; the table axes come from the templates.  Wire-load models are left out
(obtick cells are placed beside kit cells; the kit's library supplies them).
"""
import re
from pathlib import Path

from . import kit
from .corners import Corner

WIRELOAD = ("default_wire_load", "default_wire_load_area", "default_wire_load_capacitance",
            "default_wire_load_mode", "default_wire_load_resistance", "default_wire_load_selection")
SKIP = WIRELOAD + ("comment", "date", "revision", "default_operating_conditions")


def path(corner: Corner) -> Path:
    p = kit.stdcell() / "lib" / f"sg13g2_stdcell_{corner.stem}.lib"
    if not p.exists():
        raise kit.KitError(f"kit Liberty missing: {p}")
    return p


def header(corner: Corner) -> dict:
    """{'attrs': [(name, value text)], 'opcond': {...}, 'templates': [(kind, name, [lines])], 'axes': {...}}."""
    text = path(corner).read_text()
    lib = text[text.index("library ("):]
    head = lib[:lib.index("\n  cell (")]
    attrs, templates, opcond = [], [], {}
    lines = head.splitlines()[1:]
    k = 0
    while k < len(lines):
        line = lines[k]
        m = re.match(r"^  (\w+) \((.*)\) \{$", line)
        if m:                                            # a group at library level
            body = []
            k += 1
            while lines[k] != "  }":
                body.append(lines[k].strip())
                k += 1
            kind, name = m.group(1), m.group(2).strip('"')
            if kind in ("lu_table_template", "power_lut_template"):
                templates.append((kind, name, body))
            elif kind == "operating_conditions":
                opcond = dict(_attr(b) for b in body)
        else:
            m = re.match(r"^  (\w+) (\(.*\));$", line)    # complex attribute, e.g. capacitive_load_unit (1,pf)
            if m:
                attrs.append((m.group(1), m.group(2), True))
            else:
                a = _attr(line.strip())
                if a and a[0] not in SKIP:
                    attrs.append((a[0], a[1], False))
        k += 1
    axes = {}
    for kind, name, body in templates:
        idx = [_floats(b) for b in body if b.startswith("index_")]
        axes[name] = idx
    return {"attrs": attrs, "opcond": opcond, "templates": templates, "axes": axes,
            "nom": {"voltage": float(opcond["voltage"]), "temperature": float(opcond["temperature"])}}


def _attr(s):
    m = re.match(r"^(\w+) : (.*);$", s)
    return (m.group(1), m.group(2)) if m else None


def _floats(s):
    return [float(x) for x in re.search(r'"(.*)"', s).group(1).split(",")]


DELAY, POWER, CONSTRAINT, MPW, PASSIVE = ("TIMING_DELAY_7x7ds1", "POWER_7x7ds1", "CONSTRAINT_4x4",
                                          "mpw_CONSTRAINT_4x4", "passive_POWER_7x1ds1")


def axes(corner: Corner) -> dict:
    """Slew and load axes of the delay tables, and the constraint axis."""
    a = header(corner)["axes"]
    for name in (DELAY, POWER, CONSTRAINT, MPW, PASSIVE):
        if name not in a:
            raise kit.KitError(f"kit Liberty {path(corner).name} has no template {name}")
    if a[POWER] != a[DELAY] or a[PASSIVE][0] != a[DELAY][0]:
        raise kit.KitError("kit power and delay templates have different axes")
    return {"slew": a[DELAY][0], "load": a[DELAY][1], "constraint": a[CONSTRAINT][0]}
