"""DELIBERATE TEST BUGS for the cell LVS: each returns a wrong COPY of a cell's hand-written schematic text
(obtick/cells/cdl/<cell>.cdl) and is used by tests only; none is a switch in product code.
  device_size  one device's W or L changed: must be caught by kit LVS (obtick/lvs.py run: kit_match False,
               its reason one line naming the device);
  swap_ports   two ports exchanged in the cell's .SUBCKT line: must be caught by the port order of the
               cell's LVS verdict (obtick/lvs.py port_order_problems, in lvs.run given the cell's views and
               in obtick/check.py port_problems), one line naming the two ports.
"""
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$", re.I)


def um(value: str) -> float:
    """A SPICE length ('500n', '0.5u', '5e-7') in um."""
    m = VALUE.match(value)
    if not m:
        raise ValueError(f"'{value}' is not a SPICE length this fault reads")
    return float(m.group(1)) * SCALE[m.group(2).lower()] * 1e6


def device_line(text: str, device: str):
    """(index, tokens) of the line of `device` (its instance name, e.g. MN2) in a CDL text; ValueError
    unless exactly one."""
    hits = [(k, l.split()) for k, l in enumerate(text.splitlines()) if l.split() and l.split()[0] == device]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} lines of device {device}, expected 1")
    return hits[0]


def device_param(text: str, device: str, param: str) -> float:
    """The W or L of `device` in um, as the CDL states it."""
    _, toks = device_line(text, device)
    vals = [t.split("=", 1)[1] for t in toks if t.lower().startswith(param.lower() + "=")]
    if len(vals) != 1:
        raise ValueError(f"device {device} states {param} {len(vals)} times")
    return um(vals[0])


def device_size(text: str, device: str, param: str, new_um: float) -> str:
    """DELIBERATE TEST BUG (kit LVS must catch it past the deck's tolerance): `text` with the W or L of one
    device (`device`, e.g. MN2) set to `new_um` um, written in nm; every other line unchanged."""
    k, toks = device_line(text, device)
    device_param(text, device, param)                            # stated exactly once
    toks = [f"{param.lower()}={new_um * 1e3:.6g}n" if t.lower().startswith(param.lower() + "=") else t
            for t in toks]
    lines = text.splitlines()
    lines[k] = " ".join(toks)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def swap_ports(text: str, cell: str, a: str, b: str) -> str:
    """DELIBERATE TEST BUG (the cell's LVS verdict must catch it by its port order): `text` with ports `a`
    and `b` exchanged in the one-line .SUBCKT line of `cell`; every other line unchanged."""
    lines = text.splitlines()
    heads = [k for k, l in enumerate(lines) if [t.lower() for t in l.split()[:1]] == [".subckt"]
             and l.split()[1:2] == [cell]]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} .SUBCKT {cell} lines, expected 1")
    toks = lines[heads[0]].split()
    if toks.count(a) != 1 or toks.count(b) != 1 or a == b:
        raise ValueError(f".SUBCKT {cell} does not hold {a} and {b} once each on its line")
    i, j = toks.index(a), toks.index(b)
    toks[i], toks[j] = b, a
    lines[heads[0]] = " ".join(toks)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")
