"""Keeper removal in a copy of an extracted netlist (the static test's damage).

How the keeper is found, structurally, on the extracted devices only (no names):
1. nets: node names joined through the netlist's R elements (union-find), so that
   Magic's "net.tN"/"net.nN" sub-nodes of the RC netlist are one net;
2. static inverters: a PMOS from VDD and an NMOS from VSS with the same gate net G and
   the same drain net Y  ->  inverter G -> Y;
3. clocked inverters: at a net X, a series PMOS pair VDD-p2-m-p1-X and a series NMOS
   pair VSS-n2-m'-n1-X (m, m' internal nets touched by nothing else), where one gate
   net D is common to the PMOS and the NMOS pair (the data input) and the other two
   gates are the clocks;
4. a keeper is a clocked inverter driving X whose data input D is an inverter output of
   X itself (X -> D static inverter exists), i.e. the latch's own inverted node fed back.
   The forward clocked inverter of the latch has a data input that is not X's inverse.
Removing a keeper deletes its four transistors (and the R/C elements of its two inner
stack nets, which would be left without a DC path); the latch node X is then dynamic
while the keeper's clock phase is active.
"""
from pathlib import Path

from .netgraph import SUPPLIES, channel, inverters, other, parse


class KeeperError(RuntimeError):
    pass


def find_keepers(netlist, cell):
    """[(latch net X, data net D, [device line indices])] of every keeper in the cell."""
    devs = parse(netlist, cell).devs
    touch = channel(devs)
    sup = {"p": "VDD", "n": "VSS"}
    inv = inverters(devs)

    def stacks(x, kind):
        out = []
        for i in touch.get(x, []):
            d1 = devs[i]
            if d1["kind"] != kind:
                continue
            m = other(d1, x)
            if m in SUPPLIES or m == x:
                continue
            others = [j for j in touch.get(m, []) if j != i]
            if len(others) != 1 or devs[others[0]]["kind"] != kind:
                continue
            d2 = devs[others[0]]
            if other(d2, m) == sup[kind]:
                out.append((i, others[0], {d1["g"], d2["g"]}))
        return out

    found = []
    for x in touch:
        if x in SUPPLIES:
            continue
        for pi, pj, pg in stacks(x, "p"):
            for ni, nj, ng in stacks(x, "n"):
                data = pg & ng
                if len(pg) != 2 or len(ng) != 2 or len(data) != 1:
                    continue
                (dnet,) = data
                if dnet in inv.get(x, set()):
                    found.append((x, dnet, sorted(devs[k]["line"] for k in (pi, pj, ni, nj))))
    return found


def remove_keepers(netlist, cell, out_path, which=None) -> list:
    """Write a copy of `netlist` without the keeper transistors (all keepers, or only the
    one at index `which` of find_keepers); return [(X, D), ...] of the removed keepers."""
    keep = find_keepers(netlist, cell)
    if not keep:
        raise KeeperError(f"{cell}: no clocked-inverter keeper found (nothing to remove)")
    if which is not None:
        if not 0 <= which < len(keep):
            raise KeeperError(f"{cell}: keeper {which} asked, {len(keep)} found")
        keep = [keep[which]]
    g = parse(netlist, cell)
    lines, devs, start, end, net = g.lines, g.devs, g.start, g.end, g.net
    drop = {i for _, _, idx in keep for i in idx}
    # the keeper's inner stack nets are left with capacitors only (no DC path): drop them too
    alive = set(lines[start].split()[2:]) | {d[k] for d in devs if d["line"] not in drop
                                            for k in ("d", "g", "s")}
    dead = {d[k] for d in devs if d["line"] in drop for k in ("d", "s")} - alive
    for i in range(start + 1, end):
        tok = lines[i].split()
        if tok and tok[0][0] in "RrCc" and len(tok) >= 3 and {net(tok[1]), net(tok[2])} & dead:
            drop.add(i)
    text = "\n".join(("* keeper removed: " + l) if i in drop else l for i, l in enumerate(lines))
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text + "\n")
    return [(x, d) for x, d, _ in keep]
