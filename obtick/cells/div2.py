"""obt_div2_<drive>: fully static divide-by-2.

Master latch (transparent while CLK is low) and slave latch (transparent while
CLK is high), each a clocked inverter with a clocked-inverter keeper, so the
state holds with the clock stopped in either phase.  The slave node SN is fed
back to the master input (inverted feedback), Q = !SN through an output
inverter of `2*drive` fingers so that the load does not slow the latch.
Q toggles on every rising CLK edge.
"""
from ..celldef import CellDef


def _out(drive, supply):
    """Output inverter: 2*drive fingers between two supply contacts."""
    s = supply
    for k in range(2 * drive):
        s += " [SN] " + ("Q" if k % 2 == 0 else supply)
    return s


def div2(drive: int) -> CellDef:
    # Column order found by the placement search (tools/placement notes in README):
    # CK inverter | slave latch | SB inverter || master latch | output fingers | MB inverter
    p = ("CKB [CLK] VDD [CKB] s1 [MB] SN [CLK] s2 [SB] VDD [SN] SB | "
         "VDD [CKB] m1 [MB] MN [SN] m2 [CLK] " + _out(drive, "VDD") + " [MN] MB")
    n = ("CKB [CLK] VSS [CLK] s3 [MB] SN [CKB] s4 [SB] VSS [SN] SB | "
         "VSS [CKB] m3 [SN] MN [MB] m4 [CLK] " + _out(drive, "VSS") + " [MN] MB")
    return CellDef(
        name=f"obt_div2_{drive}", p_row=p, n_row=n,
        pins={"Q": "output", "CLK": "input"},
        cdl=f"obt_div2_{drive}.cdl", verilog="div2.v.j2",
        doc="static master-slave divide-by-2, Q toggles on rising CLK",
        params={"drive": drive},
    )


CELLS = [div2(1), div2(2), div2(4)]
