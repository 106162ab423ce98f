"""obt_dm23_<drive>: chainable divide-by-2/3 cell (Vaucher), two TSPC flops and static gates.

Flop T (FOUT) takes D_T = !(FOUT | MODOUT & P) from an AOI21, flop M (MODOUT) takes
D_M = FOUT & MODIN from a NAND2 and an inverter (DMB -> DM); each flop is the obt_tspc2 core
(stage 1 A = !D while CLK is low, stage 2 B precharged while CLK is low, stage 3 QB = !B while
CLK is high, QB pull-up in 2 fingers) and an output inverter QB -> FOUT (2*drive fingers) or
QB2 -> MODOUT.  T+ = !T & !(M & P), M+ = T & MODIN: in a chain (FOUT clocks the next cell,
whose MODOUT is this cell's MODIN; the last MODIN tied high) N cells divide by
2^N + sum(P_k 2^(k-1)).  The cell is dynamic: it needs CLK above params["fmin_hz"].
"""
from ..celldef import CellDef

FMIN_HZ = 1e6
# router settings (negotiated mode) that route the row order below; found with the rows
ROUTE = {"obt_dm23_1": {"greedy_tries": 0, "tries": 250, "rounds": 60, "seed": 1}}


def _fingers(drive):
    """Output inverter QB1 -> FOUT: 2*drive fingers between supply diffusions (P row, N row)."""
    p, n = "VDD", "VSS"
    for k in range(2 * drive):
        p += " [QB1] " + ("FOUT" if k % 2 == 0 else "VDD")
        n += " [QB1] " + ("FOUT" if k % 2 == 0 else "VSS")
    return p, n


def dm23(drive: int = 1) -> CellDef:
    fp, fn = _fingers(drive)
    # column order found with tools/place_search.py (anneal over the CDL devices):
    # FOUT fingers | flop T stage 3 | flop T stages 1-2 | AOI21 | MODOUT inverter, NAND2 |
    # flop M stage 3, DM inverter | flop M stages 1-2
    p = (f"{fp} [B1] QB1 [B1] VDD | B1 [CLK] VDD [DT] u1 [CLK] A1 | DT [FOUT] x1 [P] VDD [MODOUT] x1 | "
         "MODOUT [QB2] VDD [MODIN] DMB [FOUT] VDD | VDD [B2] QB2 [B2] VDD [DMB] DM | B2 [CLK] VDD | "
         "VDD [DM] u2 [CLK] A2")
    n = (f"{fn} [B1] c1 [CLK] QB1 | B1 [A1] e1 [CLK] VSS [DT] A1 | VSS [FOUT] DT [P] z1 [MODOUT] VSS | "
         "MODOUT [QB2] VSS [MODIN] z2 [FOUT] DMB | QB2 [CLK] c2 [B2] VSS [DMB] DM | VSS [DM] A2 | "
         "B2 [A2] e2 [CLK] VSS")
    name = f"obt_dm23_{drive}"
    return CellDef(
        name=name, p_row=p, n_row=n,
        pins={"FOUT": "output", "MODOUT": "output", "CLK": "input", "MODIN": "input", "P": "input"},
        cdl=f"{name}.cdl", verilog="dm23.v.j2",
        doc="chainable divide-by-2/3 cell (Vaucher, TSPC flops); "
            f"needs CLK above {FMIN_HZ / 1e6:g} MHz",
        params={"drive": drive, "fmin_hz": FMIN_HZ, "route": ROUTE.get(name, {})},
    )


CELLS = [dm23(1)]
