"""Structure of an extracted netlist: devices on nets (R elements joined), static inverters.

Magic's RC netlists split a net into sub-nodes "net.tN"/"net.nN" joined by resistors;
here they are one net again (union-find over R elements), named after a port if the
net holds one.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from .. import extract

SUPPLIES = {"VDD", "VSS"}


class NetlistError(RuntimeError):
    pass


@dataclass
class Graph:
    lines: list          # netlist lines ('+' continuations joined)
    devs: list           # [{'line', 'kind' p|n, 'd', 'g', 's'}] with net names
    start: int           # index of the .subckt line
    end: int             # index of the .ends line
    net: object          # node name -> net name
    nodes: dict          # net name -> [node names]


def parse(netlist, cell) -> Graph:
    lines = extract.joined(Path(netlist).read_text())
    devs, start, end, net = _parse(lines, cell)
    nodes = {}
    for i in range(start, end):
        tok = lines[i].split()
        if not tok:
            continue
        cand = tok[2:] if i == start else tok[1:3] if tok[0][0] in "RrCc" else \
            tok[1:5] if tok[0][0] in "Xx" else []
        for n in cand:
            if "=" not in n:
                nodes.setdefault(net(n), set()).add(n)
    return Graph(lines, devs, start, end, net, {k: sorted(v) for k, v in nodes.items()})


def channel(devs):
    touch = {}
    for i, d in enumerate(devs):
        for k in ("d", "s"):
            touch.setdefault(d[k], []).append(i)
    return touch


def other(d, n):
    return d["s"] if d["d"] == n else d["d"]


def inverters(devs) -> dict:
    """gate net -> set of output nets of static inverters (PMOS from VDD, NMOS from VSS)."""
    inv = {}
    for a in devs:
        if a["kind"] == "p" and "VDD" in (a["d"], a["s"]):
            y = other(a, "VDD")
            for b in devs:
                if b["kind"] == "n" and b["g"] == a["g"] and "VSS" in (b["d"], b["s"]) \
                        and other(b, "VSS") == y:
                    inv.setdefault(a["g"], set()).add(y)
    return inv


def _parse(lines, cell):
    start = next((i for i, l in enumerate(lines)
                  if l.lower().startswith(".subckt") and l.split()[1] == cell), None)
    if start is None:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f".subckt {cell} has no .ends")
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    devs = []
    for i in range(start + 1, end):
        tok = lines[i].split()
        if not tok:
            continue
        if tok[0][0] in "Rr" and len(tok) >= 3:
            parent[find(tok[1])] = find(tok[2])
        elif tok[0][0] in "Xx" and len(tok) >= 6:
            model = tok[5]
            kind = "p" if "pmos" in model else "n" if "nmos" in model else None
            if kind:
                devs.append({"line": i, "kind": kind, "d": tok[1], "g": tok[2], "s": tok[3]})
            else:
                raise NetlistError(f"unknown device model '{model}' on line {i + 1}")
    # name each net by a port name if it holds one (ports are the only labelled nodes)
    ports = set(lines[start].split()[2:])
    label = {}
    for node in sorted(parent, key=lambda n: n not in ports):     # port names first
        label.setdefault(find(node), node)
    base = lambda n: re.sub(r"\.[tn]\d+$", "", n)

    def net(n):
        return base(label.get(find(n), n)) if n in parent else base(n)
    for d in devs:
        for k in ("d", "g", "s"):
            d[k] = net(d[k])
    return devs, start, end, net

