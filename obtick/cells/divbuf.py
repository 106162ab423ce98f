"""obt_divbuf_<drive>: clock buffer for divided clocks, rise and fall balanced, on template v2.

Two inverters A -> XB -> X, each a row of fingers at one width per stage (Sizing: fingers and the
NMOS / PMOS finger widths of the predriver and of the output stage).  The rows share every source
with the neighbouring stage: the predriver is laid out from its shared supply column outwards (an odd
finger count puts an XB drain at the cell's left edge), so a cell of G gate columns is as wide as the
kit's buffer of G columns (6 columns: 8 sites, 11 columns: 13 sites).  The sizes are the result of
tools/size_divbuf.py (a search on the Magic-extracted cell against the kit's sg13g2_buf_<drive> at the
specification's corners, [drivers.kit] of spec/obtick.toml); the run that chose them is named beside SIZES.
The hand-written schematics (cells/cdl/obt_divbuf_<drive>.cdl) hold the same devices.
"""
from dataclasses import asdict, dataclass, field

from ..celldef import CellDef


@dataclass(frozen=True)
class Sizing:
    pre: int                  # predriver fingers (A -> XB)
    pre_n: float              # um, each predriver NMOS finger
    pre_p: float              # um, each predriver PMOS finger
    out: int                  # output fingers (XB -> X)
    out_n: float
    out_p: float
    route: dict = field(default_factory=dict, hash=False)   # router settings (obtick/router.py route())


def _stage(gate, out, fingers, wn, wp):
    """P and N stick rows of one inverter stage from its supply column outwards: the diffusions alternate
    supply / output."""
    p, n = ["VDD"], ["VSS"]
    for _ in range(fingers):
        p += [f"[{gate}:{wp:g}]", out if p[-1] == "VDD" else "VDD"]
        n += [f"[{gate}:{wn:g}]", out if n[-1] == "VSS" else "VSS"]
    return p, n


def rows(s: Sizing):
    """(P row, N row): the predriver (mirrored, so that it ends on the supply the output stage starts
    from), then the output stage."""
    p1, n1 = _stage("A", "XB", s.pre, s.pre_n, s.pre_p)
    p2, n2 = _stage("XB", "X", s.out, s.out_n, s.out_p)
    return " ".join(p1[::-1] + p2[1:]), " ".join(n1[::-1] + n2[1:])


# Chosen by `python tools/size_divbuf.py 4 --jobs 4` and `... 8 --jobs 4` on 2026-12-19 (the search and its
# bench: that tool's docstring; the figures: reports/obt_divbuf_4.md, _8.md).
SIZES = {
    4: Sizing(2, 0.34, 0.69, 4, 0.59, 1.21, {"spines": {"A": [0, -1, 1]}}),
    8: Sizing(3, 0.65, 1.08, 8, 0.74, 1.14, {"spines": {"A": [2, -1, 1]}}),
}


def divbuf(drive: int, s: Sizing = None) -> CellDef:
    s = s or SIZES[drive]
    p, n = rows(s)
    return CellDef(
        name=f"obt_divbuf_{drive}", p_row=p, n_row=n,
        pins={"X": "output", "A": "input"},
        cdl=f"obt_divbuf_{drive}.cdl", verilog="divbuf.v.j2",
        doc=(f"clock buffer, balanced rise/fall: predriver {s.pre} x {s.pre_n:g} / {s.pre_p:g} um, "
             f"output {s.out} x {s.out_n:g} / {s.out_p:g} um (NMOS / PMOS fingers)"),
        params={"drive": drive, "sizing": {k: v for k, v in asdict(s).items() if k != "route"}, **({"route": dict(s.route)} if s.route else {})},
    )


CELLS = [divbuf(4), divbuf(8)]
