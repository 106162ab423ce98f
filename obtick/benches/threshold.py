"""DC switching threshold of a cell's clock input, on a non-toggling (DC) instance.

The clock pin's input stage is found structurally (netgraph: the static inverter whose
gate is the clock net).  The non-toggling instance is a copy of the extracted netlist
that keeps only that stage's transistors (plus every R and C) and brings its output out
as an extra port PROBE: at DC the rest of the cell only loads that node with gates, so
its transfer curve is the same, while the latches -- which make a DC sweep of the whole
cell unstable near the threshold -- are gone.  A DC sweep of the clock then finds where
the stage's output equals its input (V_M).  At V_M the clocked devices of both latches are equally on, which is
where a master-slave divider can self-oscillate, and it is the bias of the sine clock
in the sensitivity bench.
"""
import re
from pathlib import Path


from .. import spice
from . import criterion, deck, dut, netgraph

STEP = 0.5e-3          # V, DC sweep step (V_M is interpolated between steps)
PROBE = "PROBE"


class ThresholdError(RuntimeError):
    pass


def input_stage(st: dut.Stage, out: Path) -> dut.Stage:
    """Copy of the stage's netlist with only the clock input stage, its output as port PROBE."""
    clk = next(p for p, r in st.roles.items() if r == "clk")
    g = netgraph.parse(st.netlist, st.cell)
    outs = netgraph.inverters(g.devs).get(clk, set())
    if len(outs) != 1:
        raise ThresholdError(f"{st.cell}: the clock pin {clk} drives {len(outs)} static inverters "
                             "(need exactly one input stage to find the threshold)")
    (net,) = outs
    node = g.nodes[net][0]
    keep = {d["line"] for d in g.devs if d["g"] == clk and net in (d["d"], d["s"])}
    pat = re.compile(rf"(?<=\s){re.escape(node)}(?=\s|$)")
    lines = []
    for i, l in enumerate(g.lines):
        if g.start < i < g.end and l.startswith(("X", "x")) and i not in keep:
            l = "* not in the input stage: " + l
        l = pat.sub(PROBE, l)
        if i == g.start:
            l += f" {PROBE}"
        lines.append(l)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    s = dut.with_netlist(st, out)
    s.roles = dict(st.roles, **{PROBE: "node"})
    return s


def threshold(stages, corner, work) -> float:
    """V_M of the first stage's clock input at `corner`, V."""
    work = Path(work)
    chain = [input_stage(stages[0], work / f"{stages[0].cell}_input_stage.spice")]
    node = dut.wire(chain)[0][PROBE]
    res = spice.run(deck.dc(chain, corner, work, f"threshold {stages[0].cell}", 0.0, corner.vdd, STEP,
                            extra=[f"v({node})"]), work)
    v, y = res.data["v(clk)"], res.data[f"v({node})"]
    x = criterion.crossings(v, y - v, 0.0, -1)
    if len(x) != 1:
        raise ThresholdError(f"{stages[0].cell}: the input stage output crosses its input {len(x)} times")
    return float(x[0])
