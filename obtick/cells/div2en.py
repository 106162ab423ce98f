"""PROVISIONAL obt_div2en_1 (rows not placed yet)."""
from ..celldef import CellDef


def div2en(drive: int = 1) -> CellDef:
    p = "VDD [CLK] CKB | VDD [EN] ENB | SN [ENB] X | SB [EN] X | VDD [CLK] m2 | m2 [X] MN | VDD [CKB] m1 | m1 [MB] MN | VDD [MN] MB | VDD [CKB] s1 | s1 [MB] SN | VDD [SB] s2 | s2 [CLK] SN | VDD [SN] SB | VDD [SN] Q | VDD [SN] Q"
    n = "VSS [CLK] CKB | VSS [EN] ENB | SN [EN] X | SB [ENB] X | VSS [CKB] m3 | m3 [X] MN | VSS [CLK] m4 | m4 [MB] MN | VSS [MN] MB | VSS [CLK] s3 | s3 [MB] SN | VSS [SB] s4 | s4 [CKB] SN | VSS [SN] SB | VSS [SN] Q | VSS [SN] Q"
    return CellDef(name=f"obt_div2en_{drive}", p_row=p, n_row=n, pins={'Q': 'output', 'CLK': 'input', 'EN': 'input'},
                   cdl=f"obt_div2en_{drive}.cdl", verilog="div2en.v.j2", doc="static divide-by-2 with clock enable, Q toggles on rising CLK while EN is high",
                   params={"drive": drive})


CELLS = [div2en(1)]
