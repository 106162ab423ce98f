"""PROVISIONAL obt_dm45_1 (rows not placed yet)."""
from ..celldef import CellDef


def dm45(drive: int = 1) -> CellDef:
    p = "VDD [CLK] CKB | VDD [CLK] ta | ta [Q2] tb | tb [Q3] F1M | tb [MODE] F1M | VDD [CKB] tk1 | tk1 [F1MB] F1M | VDD [F1M] F1MB | VDD [CKB] S1p1 | S1p1 [F1MB] Q1 | VDD [CLK] S1p2 | S1p2 [F1SB] Q1 | VDD [Q1] F1SB | VDD [CLK] M2p1 | M2p1 [F1SB] F2M | VDD [CKB] M2p2 | M2p2 [F2MB] F2M | VDD [F2M] F2MB | VDD [CKB] S2p1 | S2p1 [F2MB] Q2 | VDD [CLK] S2p2 | S2p2 [F2SB] Q2 | VDD [Q2] F2SB | VDD [CLK] M3p1 | M3p1 [F2SB] F3M | VDD [CKB] M3p2 | M3p2 [F3MB] F3M | VDD [F3M] F3MB | VDD [CKB] S3p1 | S3p1 [F3MB] Q3 | VDD [CLK] S3p2 | S3p2 [F3SB] Q3 | VDD [Q3] F3SB | VDD [F2SB] Q | VDD [F2SB] Q"
    n = "VSS [CLK] CKB | VSS [CKB] tc | tc [Q2] F1M | td [Q3] F1M | tc [MODE] td | VSS [CLK] tk2 | tk2 [F1MB] F1M | VSS [F1M] F1MB | VSS [CLK] S1n1 | S1n1 [F1MB] Q1 | VSS [CKB] S1n2 | S1n2 [F1SB] Q1 | VSS [Q1] F1SB | VSS [CKB] M2n1 | M2n1 [F1SB] F2M | VSS [CLK] M2n2 | M2n2 [F2MB] F2M | VSS [F2M] F2MB | VSS [CLK] S2n1 | S2n1 [F2MB] Q2 | VSS [CKB] S2n2 | S2n2 [F2SB] Q2 | VSS [Q2] F2SB | VSS [CKB] M3n1 | M3n1 [F2SB] F3M | VSS [CLK] M3n2 | M3n2 [F3MB] F3M | VSS [F3M] F3MB | VSS [CLK] S3n1 | S3n1 [F3MB] Q3 | VSS [CKB] S3n2 | S3n2 [F3SB] Q3 | VSS [Q3] F3SB | VSS [F2SB] Q | VSS [F2SB] Q"
    return CellDef(name=f"obt_dm45_{drive}", p_row=p, n_row=n, pins={'Q': 'output', 'CLK': 'input', 'MODE': 'input'},
                   cdl=f"obt_dm45_{drive}.cdl", verilog="dm45.v.j2", doc="divide-by-4/5 dual-modulus prescaler, MODE high divides by 5",
                   params={"drive": drive})


CELLS = [dm45(1)]
