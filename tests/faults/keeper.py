"""DELIBERATE TEST BUGS: keepers removed in a copy of an extracted netlist; the static test must catch it.

remove_keepers writes a copy of a static divider's extracted netlist without its keepers (every one, or
one of them); the static test (obtick/benches/function.py, static: the clock stalled in each phase at slow)
must fail on it (tests/test_05_measure.py, tests/test_06_cells.py).  find_keepers, which finds them, is
used by these tests only.

How the keepers are found, structurally, on the extracted devices only (no names):
1. nets: node names joined through the netlist's R elements (union-find), so that
   Magic's "net.tN"/"net.nN" sub-nodes of the RC netlist are one net;
2. static inverters: a PMOS from VDD and an NMOS from VSS with the same gate net G and
   the same drain net Y  ->  inverter G -> Y;
3. clocked inverters: at a net X, a series PMOS pair VDD-p2-m-p1-X and a series NMOS
   pair VSS-n2-m'-n1-X (m, m' internal nets touched by nothing else), where one gate
   net D is common to the PMOS and the NMOS pair (the data input) and the other two
   gates are the clocks;
4. a clocked-inverter keeper is a clocked inverter driving X whose data input D is an
   inverter output of X itself (X -> D static inverter exists), i.e. the latch's own
   inverted node fed back.  The forward clocked inverter of the latch has a data input
   that is not X's inverse;
5. a transmission-gate keeper is a transmission gate between X and Y -- every device whose
   channel joins the two nets (neither a supply), PMOS and NMOS both present, the PMOS all
   on one gate net and the NMOS all on another, neither gate net a supply -- where Y is
   X's double inverse (static inverters X -> A -> Y), i.e. the latch node restored by two
   inverters and fed back.  A forward transmission gate of a latch (data in, latch node
   out) has no such path.  Each gate is looked at once, as an unordered pair of nets, so
   it is reported once even if each side were the other's double inverse (then X is the
   first of the two in name order).
Each keeper is (latch net X, data net, [device line indices]): for a clocked inverter the
data net is D and the lines are its 4 devices; for a transmission gate the data net is Y
and the lines are its devices (one PMOS and one NMOS; more if the gate has parallel fingers).
Removing a keeper deletes its transistors (and, for a clocked inverter, the R/C elements of
its two inner stack nets, which would be left without a DC path; a transmission gate has no
inner net: its two nets stay driven by the rest of the latch); the latch node X is then
dynamic while the keeper's clock phase is active.
"""
from pathlib import Path

from obtick.benches.netgraph import SUPPLIES, channel, inverters, other, parse


class KeeperError(RuntimeError):
    pass


def find_keepers(netlist, cell):
    """[(latch net X, data net, [device line indices])] of every keeper in the cell: the
    clocked-inverter keepers (data net D = !X, 4 devices) first, then the transmission-gate
    keepers (data net Y = !!X, the gate's devices)."""
    devs = parse(netlist, cell).devs
    inv = inverters(devs)
    return _clocked_keepers(devs, inv) + _tg_keepers(devs, inv)


def _clocked_keepers(devs, inv):
    touch = channel(devs)
    sup = {"p": "VDD", "n": "VSS"}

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


def _tg_keepers(devs, inv):
    # every device whose channel joins two signal nets, grouped by the unordered pair of nets
    between = {}
    for i, d in enumerate(devs):
        a, b = d["d"], d["s"]
        if a != b and a not in SUPPLIES and b not in SUPPLIES:
            between.setdefault(tuple(sorted((a, b))), []).append(i)

    def double_inverse(x):
        return {y for a in inv.get(x, ()) for y in inv.get(a, ())}

    found = []
    for (a, b), idx in sorted(between.items()):
        gp = {devs[i]["g"] for i in idx if devs[i]["kind"] == "p"}
        gn = {devs[i]["g"] for i in idx if devs[i]["kind"] == "n"}
        if len(gp) != 1 or len(gn) != 1 or gp == gn or (gp | gn) & SUPPLIES:
            continue
        # one entry per gate: the first orientation in which the far net is the double inverse
        for x, y in ((a, b), (b, a)):
            if y in double_inverse(x):
                found.append((x, y, sorted(devs[i]["line"] for i in idx)))
                break
    return found


def remove_keepers(netlist, cell, out_path, which=None) -> list:
    """Static-test fault: write a copy of `netlist` without the keeper transistors (all keepers, or only
    the one at index `which` of find_keepers); return [(X, data net), ...] of the removed keepers.  The
    static test (function.static at slow) must fail on the copy: a latch node leaks away in a stall."""
    keep = find_keepers(netlist, cell)
    if not keep:
        raise KeeperError(f"{cell}: no keeper found (neither a clocked inverter fed by a latch "
                          f"node's inverse nor a transmission gate fed by its double inverse); "
                          f"nothing to remove")
    if which is not None:
        if not 0 <= which < len(keep):
            raise KeeperError(f"{cell}: keeper {which} asked, {len(keep)} found")
        keep = [keep[which]]
    g = parse(netlist, cell)
    lines, devs, start, end, net = g.lines, g.devs, g.start, g.end, g.net
    drop = {i for _, _, idx in keep for i in idx}
    # a clocked inverter's inner stack nets are left with capacitors only (no DC path): drop
    # their R/C too (a transmission gate's two nets are still touched by other devices: kept)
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
