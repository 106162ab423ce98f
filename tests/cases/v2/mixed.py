"""A test cell on template v2 with mixed device widths in each row (read by tests/test_03_kit_checks.py).

Two inverters sharing their supply columns, A -> Y1 at NMOS 0.40 / PMOS 0.50 um and B -> Y2 at
NMOS 0.74 / PMOS 1.12 um: each row's Activ steps at the shared source column, whose contacts stay
inside the narrower device.  `reverse` draws the columns right to left (the wider device first), so
that both orders of a step are drawn.  Not a library cell; its schematic is mixed.cdl beside this file.
"""
from pathlib import Path

from obtick.celldef import CellDef

CDL = Path(__file__).with_name("mixed.cdl")


P_ROW, N_ROW = "Y1 [A:0.5] VDD [B:1.12] Y2", "Y1 [A:0.4] VSS [B:0.74] Y2"


def mixed(reverse=False) -> CellDef:
    flip = (lambda row: " ".join(reversed(row.split()))) if reverse else (lambda row: row)   # noqa: E731
    return CellDef(
        name="v2_mixed", p_row=flip(P_ROW), n_row=flip(N_ROW),
        pins={"Y1": "output", "Y2": "output", "A": "input", "B": "input"}, cdl=str(CDL), verilog="",
        params={"through": ["Y1", "Y2"], "route": {"greedy_tries": 0, "m2_weight": 10}})
