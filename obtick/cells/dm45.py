"""obt_dm45_<drive>: divide-by-4/5 dual-modulus prescaler from three TSPC flops.

D1 = !(Q | Q3 & MODE) (static AOI21), D2 = Q1, D3 = Q, output Q = Q2 (2*drive fingers).  Each
flop is the obt_tspc2 core (stage 1 A = !D while CLK is low, stage 2 B precharged while CLK is
low, stage 3 QB = !B while CLK is high, QB pull-up in 2 fingers) and an output inverter.
MODE low: Q1/Q form a 2-bit Johnson counter (divide by 4); MODE high: 5 states (divide by 5).
The cell is dynamic: it needs CLK above params["fmin_hz"].
"""
from ..celldef import CellDef

FMIN_HZ = 1e6
# router settings (negotiated mode) that route the row order below; found with the rows
ROUTE = {"obt_dm45_1": {"greedy_tries": 0, "tries": 250, "rounds": 60, "seed": 1}}


def dm45(drive: int = 1) -> CellDef:
    # column order found with tools/place_search.py (anneal over the CDL devices):
    # flop 1 | flop 2 stage 1 | flop 2 stages 2-3, Q fingers | AOI21 | flop 3
    # the Q fingers after the first one, each on its own diffusion
    qp, qn = " | VDD [QB2] Q" * (2 * drive - 1), " | Q [QB2] VSS" * (2 * drive - 1)
    p = ("VDD [B1] QB1 [B1] VDD [QB1] Q1 | VDD [Q1] u2 [CLK] A2 | B1 [CLK] VDD | "
         f"A1 [CLK] u1 [D1] VDD [CLK] B2 | VDD [B2] QB2 [B2] VDD [QB2] Q{qp} | "
         "D1 [Q] x1 [MODE] VDD [Q3] x1 | Q3 [QB3] VDD | VDD [B3] QB3 [B3] VDD [CLK] B3 | A3 [CLK] u3 [Q] VDD")
    n = ("QB1 [CLK] c1 [B1] VSS [QB1] Q1 | A2 [Q1] VSS [CLK] e1 | e1 [A1] B1 | "
         f"A1 [D1] VSS [CLK] e2 [A2] B2 | Q [QB2] VSS [B2] c2 [CLK] QB2{qn} | "
         "VSS [Q] D1 [MODE] z1 [Q3] VSS | Q3 [QB3] VSS | QB3 [CLK] c3 [B3] VSS [Q] A3 | B3 [A3] e3 [CLK] VSS")
    name = f"obt_dm45_{drive}"
    return CellDef(
        name=name, p_row=p, n_row=n,
        pins={"Q": "output", "CLK": "input", "MODE": "input"},
        cdl=f"{name}.cdl", verilog="dm45.v.j2",
        doc="divide-by-4/5 dual-modulus prescaler (TSPC flops), MODE high divides by 5; "
            f"needs CLK above {FMIN_HZ / 1e6:g} MHz",
        params={"drive": drive, "fmin_hz": FMIN_HZ, "route": ROUTE.get(name, {})},
    )


CELLS = [dm45(1)]
