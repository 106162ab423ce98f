"""obt_tspc2_<drive>, obt_tspc2r_<drive>: true-single-phase-clock (TSPC) divide-by-2.

Yuan-Svensson TSPC flop with QB fed back to its input: stage 1 (A = !QB while CLK is low),
stage 2 (B precharged while CLK is low, B = !A while CLK is high), stage 3 (QB = !B while CLK
is high), output Q = !QB in 2*drive fingers.  Q toggles on every rising CLK edge.  Every core
device is doubled: the stage-1 pull-up and the stage-2 and stage-3 pull-down stacks are two
stacks in parallel, the stage-1 pull-down and stage-2 pull-up two fingers, the stage-3 pull-up
four.  Why: the dynamic nodes A, B, QB carry mostly wiring capacitance (extracted obt_tspc2_1 of
the 14-device version: ~0.6-2.8 fF per node); at slow (mos_ss, 1.08 V, 125 C) that version
reached 2.24 GHz with its first row order and 2.75 GHz with A, B, QB kept short, the doubled
core 3.27 GHz (tools/place_tspc2.py).  The rows are unbroken: stage 3 | stage 2 | stage 1 |
output fingers.

The cell is dynamic: A, B and QB float for part of the period and leak, so it only divides
above a minimum clock, params["fmin_hz"].  Schematic level the 14-device version still divided
at 10 kHz (typ, 25 C; slow, 125 C: 100 kHz) and failed at 1 kHz (typ); the stated minimum,
1 MHz, kept a margin of 10x over the slow corner.  The doubled core divides at 1 MHz on the
extracted netlist at slow and fails at 1 kHz (typ, tests/test_06_cells.py).

The r variant has an asynchronous active-low RESET_B: it pulls A and QB high and cuts the
pull-downs of A, so B evaluates low, QB stays high and Q is low whatever CLK does; the first
rising CLK edge after the release sets Q.  The stage-3 pull-down is not cut (placed variants with
a reset device in those stacks measured 1.98-2.16 GHz extracted at slow, this one 3.04 GHz):
with A held high, B is low whenever CLK is high, so the stacks only conduct for the moment B
takes to fall after a rising CLK edge, against the pull-ups.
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
    # column order from tools/place_tspc2.py (wire length weighted on A, B and QB)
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
    # from tools/place_tspc2.py on obt_tspc2r_1.cdl: the obt_tspc2 order, one stage-1 stack
    # and its reset devices after a break
    p = (f"{fp} [B] QB [B] VDD [B] QB [B] VDD [CLK] B [CLK] VDD [QB] a2 [CLK] A"
         " | VDD [RESET_B] A [CLK] a1 [QB] VDD [RESET_B] QB")
    n = (f"{fn} [B] q2 [CLK] QB [CLK] q1 [B] VSS [CLK] b2 [A] B [A] b1 [CLK] VSS"
         " | VSS [RESET_B] ra2 [QB] A [QB] ra [RESET_B] VSS")
    return CellDef(
        name=f"obt_tspc2r_{drive}", p_row=p, n_row=n,
        pins={"Q": "output", "CLK": "input", "RESET_B": "input"},
        cdl=f"obt_tspc2r_{drive}.cdl", verilog="div2r.v.j2",
        doc="TSPC (dynamic) divide-by-2 with async active-low reset, Q toggles on rising CLK; "
            f"needs CLK above {FMIN_HZ / 1e6:g} MHz",
        params={"drive": drive, "fmin_hz": FMIN_HZ, "route": ROUTE.get(f"obt_tspc2r_{drive}", {})},
    )


CELLS = [tspc2(1), tspc2(2), tspc2r(1)]
