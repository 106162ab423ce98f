#!/usr/bin/env python3
"""How the rows of obt_div2f_1 (div2 with speed=2, see obtick/cells/div2.py) were found.

Blocks: the obt_div2_1 sub-rows (slave clocked inverter + slave keeper, SB inverter + master
transmission gate + master keeper, clock inverter, MB inverter), the 1-finger output and the
second fingers of the slave clocked inverter and of the SB inverter; place_search.search tries
block orders and flips, narrowest and least dense first.  One diffusion break is the minimum:
each row has four nets of odd diffusion degree (SB 3, SN 3, MB 1, Q 1), so no single
unbroken row (an Euler path) exists.  Prints the rows it routes.
Run from the worktree root: PYTHONPATH=$PWD python3 tools/place_div2f.py [seed]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import place_search as ps  # noqa: E402


def blocks():
    return [
        [("Q [SB] VDD", "Q [SB] VSS")],
        [("VDD [CKB] psa [MB] SN [SB] pj [CLK] VDD", "VSS [CLK] nsa [MB] SN [SB] nj [CKB] VSS")],
        [("VDD [SN] SB [CLK] MN [MB] pk [CKB] VDD", "VSS [SN] SB [CKB] MN [MB] nk [CLK] VSS")],
        [("VDD [CLK] CKB [CLK] VDD", "VSS [CLK] CKB [CLK] VSS")],
        [("VDD [MN] MB", "VSS [MN] MB")],
        [("VDD [CKB] psb [MB] SN", "VSS [CLK] nsb [MB] SN")],
        [("VDD [SN] SB", "VSS [SN] SB")],
    ]


if __name__ == "__main__":
    seed = int(sys.argv[1]) if len(sys.argv) > 1 else 1
    ps.search(blocks(), {"Q": "output", "CLK": "input"}, n=30000, seed=seed, tries=50,
              max_routes=120, rounds=40, m2_levels=(-1, 5))
