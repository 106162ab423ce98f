"""obt_tspc2_<drive>, obt_tspc2r_<drive>: true-single-phase-clock (TSPC) divide-by-2.

Yuan-Svensson TSPC flop with QB fed back to its input (9 devices, the QB pull-up doubled):
stage 1 (A = !QB while CLK is low), stage 2 (B precharged while CLK is low, B = !A while CLK
is high), stage 3 (QB = !B while CLK is high), output Q = !QB in 2*drive fingers.  Q toggles
on every rising CLK edge.  The cell is dynamic: A, B and QB float for part of the period and
leak, so it only divides above a minimum clock, params["fmin_hz"].  Schematic level the
cell still divides at 10 kHz (typ, 25 C; slow, 125 C: 100 kHz) and fails at 1 kHz (typ); the
stated minimum, 1 MHz, keeps a margin of 10x over the slow corner.

The r variant has an asynchronous active-low RESET_B: it pulls A and QB high and cuts their
pull-downs, so B evaluates low, QB stays high and Q is low whatever CLK does; the first rising
CLK edge after the release sets Q.
"""
from ..celldef import CellDef

FMIN_HZ = 1e6
# router settings (negotiated mode) that route each row order; found with the rows
ROUTE = {"obt_tspc2_1": {"greedy_tries": 0, "tries": 50, "seed": 1},
         "obt_tspc2_2": {"greedy_tries": 0, "tries": 50, "seed": 1},
         "obt_tspc2r_1": {"greedy_tries": 0, "tries": 50, "seed": 1}}


def _fingers(drive):
    """Output inverter QB -> Q: 2*drive fingers between supply diffusions (P row, N row)."""
    p, n = "VDD", "VSS"
    for k in range(2 * drive):
        p += " [QB] " + ("Q" if k % 2 == 0 else "VDD")
        n += " [QB] " + ("Q" if k % 2 == 0 else "VSS")
    return p, n


def tspc2(drive: int) -> CellDef:
    fp, fn = _fingers(drive)
    # column order from tools/place_tspc2.py: output fingers | stage 3 | stage 2 and stage 1 with
    # A, B and QB kept short (the wiring on these nodes sets fclk,max)
    p = f"VDD [B] QB [B] VDD [B] QB [B] VDD [CLK] B [CLK] VDD [QB] a2 [CLK] A [CLK] a1 [QB] {fp}"
    n = f"VSS [B] q2 [CLK] QB [CLK] q1 [B] VSS [CLK] b2 [A] B [A] b1 [CLK] VSS [QB] A [QB] {fn}"
    return CellDef(
        name=f"obt_tspc2_{drive}", p_row=p, n_row=n,
        pins={"Q": "output", "CLK": "input"},
        cdl=f"obt_tspc2_{drive}.cdl", verilog="div2.v.j2",
        doc="TSPC (dynamic) divide-by-2, Q toggles on rising CLK; "
            f"needs CLK above {FMIN_HZ / 1e6:g} MHz",
        params={"drive": drive, "fmin_hz": FMIN_HZ, "route": ROUTE.get(f"obt_tspc2_{drive}", {})},
    )


def tspc2r(drive: int) -> CellDef:
    fp, fn = _fingers(drive)
    # the obt_tspc2 order with the reset devices beside the stacks they cut
    p = f"{fp} [RESET_B] QB [B] VDD [B] QB | B [CLK] VDD [RESET_B] A [CLK] a1 [QB] VDD"
    n = f"{fn} [RESET_B] q2 [B] q1 [CLK] QB | B [A] b1 [CLK] VSS [RESET_B] a2 [QB] A"
    return CellDef(
        name=f"obt_tspc2r_{drive}", p_row=p, n_row=n,
        pins={"Q": "output", "CLK": "input", "RESET_B": "input"},
        cdl=f"obt_tspc2r_{drive}.cdl", verilog="div2r.v.j2",
        doc="TSPC (dynamic) divide-by-2 with async active-low reset, Q toggles on rising CLK; "
            f"needs CLK above {FMIN_HZ / 1e6:g} MHz",
        params={"drive": drive, "fmin_hz": FMIN_HZ, "route": ROUTE.get(f"obt_tspc2r_{drive}", {})},
    )


CELLS = [tspc2(1), tspc2(2), tspc2r(1)]
