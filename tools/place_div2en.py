#!/usr/bin/env python3
"""How the rows of obt_div2en_1 were found (see obtick/cells/div2en.py).

The master driver, the master keeper and the EN inverter (7 PMOS + 7 NMOS, four nets with
both polarities: CLK/CKB, EN/ENB) are enumerated exhaustively as one block
(place_search.sub_block_variants); the other blocks are written out; place_search.search then
tries block orders and flips, narrowest and least dense first, with the negotiated router
allowed to run Metal2 along the diffusion-pad rows.  Prints the rows it routes.
Run from the worktree root: PYTHONPATH=$PWD python3 tools/place_div2en.py
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import place_search as ps  # noqa: E402

MASTER_KEEPER_P = [("EN", "VDD", "ENB"), ("CLK", "VDD", "m1"), ("ENB", "m1", "m2"), ("SN", "m2", "MN"),
                   ("CKB", "VDD", "k1"), ("EN", "VDD", "k1"), ("MB", "k1", "MN")]
MASTER_KEEPER_N = [("EN", "VSS", "ENB"), ("CKB", "VSS", "m3"), ("EN", "m3", "m4"), ("SN", "m4", "MN"),
                   ("CLK", "VSS", "k2"), ("ENB", "VSS", "k2"), ("MB", "k2", "MN")]
SHARED = {"VDD", "VSS", "ENB", "MN", "SN", "MB", "CKB", "CLK", "EN"}


def blocks():
    mk = ps.sub_block_variants(MASTER_KEEPER_P, MASTER_KEEPER_N, SHARED, keep=60)
    out = [("VDD [SN] Q [SN] VDD [SN] SB", "VSS [SN] Q [SN] VSS [SN] SB")]        # Q fingers, SB inverter
    ck = [("VDD [CLK] CKB", "VSS [CLK] CKB")]
    mbi = [("VDD [MN] MB", "VSS [MN] MB")]
    slave = [("VDD [CKB] s1 [MB] SN [CLK] s2 [SB] VDD", n) for n in
             ("VSS [CLK] s3 [MB] SN [CKB] s4 [SB] VSS", "VSS [SB] s4 [CKB] SN [MB] s3 [CLK] VSS")]
    return [out, ck, mbi, slave, mk]


if __name__ == "__main__":
    ps.search(blocks(), {"Q": "output", "CLK": "input", "EN": "input"}, n=30000, seed=1, tries=50,
              max_routes=120, rounds=40, m2_levels=(-1, 5))
