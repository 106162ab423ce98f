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
    """{'attrs': [(name, value text)], 'opcond': {...}, 'templates': [(kind, name, [lines])], 'axes': {...}}.
    KitError (one line, naming the file) when the kit file's header cannot be read as written."""
    p = path(corner)
    try:
        return parse_header(p.read_text())
    except ValueError as e:
        raise kit.KitError(f"kit Liberty {p.name}: {e}") from None


def parse_header(text) -> dict:
    """header() of a kit Liberty text; ValueError (one line) on a missing library group, cell, closing brace of a
    header group, operating conditions, or an index that is not a quoted list of numbers."""
    if "library (" not in text:
        raise ValueError("no 'library (' group")
    lib = text[text.index("library ("):]
    if "\n  cell (" not in lib:
        raise ValueError("no '  cell (' group after the header (cut short)")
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
            while k < len(lines) and lines[k] != "  }":
                body.append(lines[k].strip())
                k += 1
            if k == len(lines):
                raise ValueError(f"header group {m.group(1)} ({m.group(2)}) has no closing '  }}' line")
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
    lost = [k for k in ("voltage", "temperature") if k not in opcond]
    if lost:
        raise ValueError(f"the operating conditions state no {' and no '.join(lost)}")
    return {"attrs": attrs, "opcond": opcond, "templates": templates, "axes": axes,
            "nom": {"voltage": float(opcond["voltage"]), "temperature": float(opcond["temperature"])}}


def _attr(s):
    m = re.match(r"^(\w+) : (.*);$", s)
    return (m.group(1), m.group(2)) if m else None


def _floats(s):
    m = re.search(r'"(.*)"', s)
    try:
        return [float(x) for x in m.group(1).split(",")]
    except (AttributeError, ValueError):
        raise ValueError(f"not a quoted list of numbers: {s.strip()[:80]!r}") from None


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
