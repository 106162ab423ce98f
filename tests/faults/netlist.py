"""DELIBERATE TEST BUGS: damaged copies of an extracted netlist, for the negative controls of the
function checks (tests/test_06_cells.py): each check must catch the damage it exists for.

- tie_pin: an input pin cut from its port and tied to a supply inside the cell (a reset that
  never resets, an enable stuck high, a programming bit stuck) -- the divider function check
  (obtick/benches/function.py, divider) must fail;
- remove_devices: transistors chosen structurally (netgraph: by gate net, kind and the nets
  their channel touches) commented out (a missing feedback path, missing fingers) -- the buffer
  balance check (function.buffer) or the receiver bias check (function.receiver_bias) must fail.
"""
from pathlib import Path

from obtick.benches.netgraph import parse


class DamageError(RuntimeError):
    pass


def tie_pin(netlist, cell, pin, supply, out_path) -> str:
    """Function fault: a copy of `netlist` where port `pin` is renamed <pin>_CUT (left open by the bench)
    and the cell's own net `pin` is tied to `supply` (VDD or VSS) by a 0 V source inside the cell.  The
    divider function check (function.divider, the model still seeing the pin move) must fail."""
    g = parse(netlist, cell)
    head = g.lines[g.start].split()
    if pin not in head[2:]:
        raise DamageError(f"{cell}: no port {pin} in {Path(netlist).name}")
    if supply not in head[2:]:
        raise DamageError(f"{cell}: no supply port {supply}")
    head = [f"{pin}_CUT" if t == pin else t for t in head]
    lines = list(g.lines)
    lines[g.start] = " ".join(head)
    lines.insert(g.start + 1, f"Vtie_{pin} {pin} {supply} 0")
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text("\n".join(lines) + "\n")
    return f"{pin} tied to {supply} inside the cell"


def remove_devices(netlist, cell, out_path, select) -> list:
    """Function fault: a copy of `netlist` without the transistors for which select(dev) is true (the
    check of what they do must fail: function.buffer for output fingers, function.receiver_bias for the
    bias feedback); dev is a netgraph device dict {'kind': 'p'|'n', 'd', 'g', 's'} with net names.  Returns the
    removed devices; at least one must match."""
    g = parse(netlist, cell)
    drop = [d for d in g.devs if select(d)]
    if not drop:
        raise DamageError(f"{cell}: no transistor matches the damage selection")
    lines = set(d["line"] for d in drop)
    text = "\n".join(("* removed: " + l) if i in lines else l for i, l in enumerate(g.lines))
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text + "\n")
    return drop
