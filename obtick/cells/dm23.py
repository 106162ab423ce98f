"""PROVISIONAL obt_dm23_1 (rows not placed yet)."""
from ..celldef import CellDef


def dm23(drive: int = 1) -> CellDef:
    p = "VDD [CLK] CKB | VDD [CLK] ta | ta [TS] tb | tb [MODOUT] TM | tb [P] TM | VDD [CKB] tk1 | tk1 [TMB] TM | VDD [TM] TMB | VDD [CKB] ts1 | ts1 [TMB] TS | VDD [CLK] ts3 | ts3 [TSB] TS | VDD [TS] TSB | VDD [TSB] FOUT | VDD [TSB] FOUT | VDD [CLK] ma | ma [TS] MM | ma [MODIN] MM | VDD [CKB] mk1 | mk1 [MMB] MM | VDD [MM] MMB | VDD [CKB] ms1 | ms1 [MMB] MS | VDD [CLK] ms3 | ms3 [MODOUT] MS | VDD [MS] MODOUT"
    n = "VSS [CLK] CKB | VSS [CKB] tc | tc [TS] TM | td [MODOUT] TM | tc [P] td | VSS [CLK] tk2 | tk2 [TMB] TM | VSS [TM] TMB | VSS [CLK] ts2 | ts2 [TMB] TS | VSS [CKB] ts4 | ts4 [TSB] TS | VSS [TS] TSB | VSS [TSB] FOUT | VSS [TSB] FOUT | VSS [CKB] mb | mb [MODIN] mc | mc [TS] MM | VSS [CLK] mk2 | mk2 [MMB] MM | VSS [MM] MMB | VSS [CLK] ms2 | ms2 [MMB] MS | VSS [CKB] ms4 | ms4 [MODOUT] MS | VSS [MS] MODOUT"
    return CellDef(name=f"obt_dm23_{drive}", p_row=p, n_row=n, pins={'FOUT': 'output', 'MODOUT': 'output', 'CLK': 'input', 'MODIN': 'input', 'P': 'input'},
                   cdl=f"obt_dm23_{drive}.cdl", verilog="dm23.v.j2", doc="chainable divide-by-2/3 cell (Vaucher), static",
                   params={"drive": drive})


CELLS = [dm23(1)]
