"""PROVISIONAL obt_div2r_1 (rows not placed yet)."""
from ..celldef import CellDef


def div2r(drive: int = 1) -> CellDef:
    p = "VDD [CLK] CKB | VDD [CLK] m2 | m2 [SN] MN | VDD [CKB] m1 | m1 [MB] MN | VDD [MN] MB | VDD [RESET_B] MB | VDD [CKB] s1 | s1 [MB] SN | VDD [SB] s2 | s2 [CLK] SN | VDD [SN] SB | VDD [RESET_B] SB | VDD [SB] Q | VDD [SB] Q"
    n = "VSS [CLK] CKB | VSS [CKB] m3 | m3 [SN] MN | VSS [CLK] m4 | m4 [MB] MN | rm [MN] MB | VSS [RESET_B] rm | VSS [CLK] s3 | s3 [MB] SN | VSS [SB] s4 | s4 [CKB] SN | rs [SN] SB | VSS [RESET_B] rs | VSS [SB] Q | VSS [SB] Q"
    return CellDef(name=f"obt_div2r_{drive}", p_row=p, n_row=n, pins={'Q': 'output', 'CLK': 'input', 'RESET_B': 'input'},
                   cdl=f"obt_div2r_{drive}.cdl", verilog="div2r.v.j2", doc="static divide-by-2 with async active-low reset, Q toggles on rising CLK",
                   params={"drive": drive})


CELLS = [div2r(1)]
