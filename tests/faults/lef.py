"""DELIBERATE TEST BUGS: damaged copies of a cell's LEF text; the router pin-access check must catch each.

tests/test_03_pin_access.py writes each damaged text to a file of its own and runs the pin-access check
(obtick/pinaccess.py, check) on it: the check must report the damaged pin (DRT-0073, or fewer access points
than pinaccess.MIN_AP), while the same build's undamaged LEF passes.
"""
import re

from obtick.pinaccess import PinAccessError, _m2_pitch


def _macro_pin(text, cell, pin):
    """(the MACRO `cell` block of a LEF text, the match of its PIN `pin` block)."""
    m = re.search(rf"^(\s*MACRO\s+{cell}\s*$.*?^\s*END\s+{cell}\s*$)", text, re.M | re.S)
    if not m:
        raise PinAccessError(f"no MACRO {cell}")
    macro = m.group(1)
    p = re.search(rf"^\s*PIN\s+{pin}\s*$.*?^\s*END\s+{pin}\s*$", macro, re.M | re.S)
    if not p:
        raise PinAccessError(f"{cell} has no PIN {pin}")
    return macro, p


def sliver_pin(text, cell, pin, side=0.02) -> tuple:
    """Pin-access fault: the LEF text with every port rectangle of `cell`/`pin` replaced by one `side` x
    `side` um square centred between two vertical Metal2 tracks (cell at a site index = 0 modulo the track
    period), inside the pin's first rectangle.  At the default side no via fits on it: the pin-access check
    must report DRT-0073 for the pin in every orientation; at 0.19 um (one Via1 cut) it must count fewer
    than pinaccess.MIN_AP access points where the tracks allow one.  Returns (new text, the square)."""
    macro, p = _macro_pin(text, cell, pin)
    rects = re.findall(r"^(\s*)RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;\s*$", p.group(0), re.M)
    if not rects:
        raise PinAccessError(f"{cell}/{pin} has no RECT")
    indent, x0, y0, x1, y1 = rects[0][0], *map(float, rects[0][1:])
    pitch = _m2_pitch()
    xs = [(k + 0.5) * pitch for k in range(int(x0 / pitch), int(x1 / pitch) + 1)]
    x = next((v for v in xs if x0 + side / 2 <= v <= x1 - side / 2), None)
    if x is None:
        raise PinAccessError(f"{cell}/{pin}: first rectangle spans no point between Metal2 tracks")
    y = (y0 + y1) / 2
    sq = (round(x - side / 2, 3), round(y - side / 2, 3), round(x + side / 2, 3), round(y + side / 2, 3))
    body, first = [], True
    for line in p.group(0).splitlines(True):
        if re.match(r"^\s*RECT\s", line):
            if first:
                body.append(f"{indent}RECT {sq[0]:g} {sq[1]:g} {sq[2]:g} {sq[3]:g} ;\n")
                first = False
            continue
        body.append(line)
    new_macro = macro.replace(p.group(0), "".join(body))
    return text.replace(macro, new_macro), sq


def cover_pin(text, cell, pin, layer="Metal2") -> str:
    """Pin-access fault: the LEF text with an obstruction on `layer` drawn over every Metal1 rectangle of
    `cell`/`pin` (the pin kept as it is, but no Via1 can land on it).  The pin-access check must report
    DRT-0073 for the pin in every orientation."""
    macro, p = _macro_pin(text, cell, pin)
    rects = re.findall(r"^\s*RECT\s+([-0-9.]+\s+[-0-9.]+\s+[-0-9.]+\s+[-0-9.]+)\s*;", p.group(0), re.M)
    obs = re.search(r"^(\s*)OBS\s*$", macro, re.M)
    if not rects or not obs:
        raise PinAccessError(f"{cell}/{pin}: no RECT, or the macro has no OBS")
    add = f"{obs.group(0)}\n    LAYER {layer} ;\n" + "".join(f"      RECT {r} ;\n" for r in rects)
    return text.replace(macro, macro.replace(obs.group(0) + "\n", add, 1))
