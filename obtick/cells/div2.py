"""obt_div2_<drive>: fully static divide-by-2.

Master latch (transparent while CLK is low): a transmission gate from SB onto MN, the
inverter MN -> MB, and a clocked-inverter keeper MB -> MN (on while CLK is high).
Slave latch (transparent while CLK is high): a clocked inverter MB -> SN and a
clocked-inverter keeper SB -> SN (on while CLK is low).  The inverter SN -> SB closes
the toggle loop SB -> MN -> MB -> SN -> SB and drives the output inverter SB -> Q of
`2*drive` fingers, so the load on Q stays out of the loop.  The clock inverter
CLK -> CKB has 2 fingers.  Every node is driven, or held by a keeper, in both clock
phases, so the state holds with the clock stopped high or low.  Q toggles on every
rising CLK edge.

Why this topology (schematic study at slow, mos_ss 1.08 V 125 C, load kit inv_4, clock
through kit buf_2): with the template's 0.385/0.435 um devices a transmission-gate
master fed by an inverter output beat the clocked-inverter master of the first version
(extracted 1.53 vs 1.34 GHz).  A second SB-inverter finger (16 sites) gives 1.58 GHz but
36 fJ per cycle at 1 GHz, above the energy target of then (0.6x the kit flop, 34.9 fJ, supplies
only: the energy now counted adds the clock pin's charge, spec/obtick.toml).
Clocked stacks keep the clock device at the supply (the clock device next to the
output was slower).

speed=2 (obt_div2f_<drive>): the slave clocked inverter MB -> SN and the inverter SN -> SB in
2 fingers each, the output inverter in `drive` fingers (1 for obt_div2f_1).  Schematic study
at slow (load kit inv_4): 1.93 GHz with a 1-finger output, 1.88 GHz with 2 (SB drives the
loop and Q, so a smaller Q inverter speeds the loop).  Its rows need one diffusion break:
each row has four nets of odd diffusion degree (SB, SN, MB, Q), so no unbroken row exists.
"""
from ..celldef import CellDef


def _out(drive, supply):
    """Output inverter SB -> Q: 2*drive fingers between supply contacts."""
    s = supply
    for k in range(2 * drive):
        s += " [SB] " + ("Q" if k % 2 == 0 else supply)
    return s


# per speed: name prefix and the router settings that route its rows
SPEED = {
    1: {"prefix": "obt_div2", "route": {}},
    # rows found with tools/place_div2f.py (negotiated mode, Metal2 also along the pad rows)
    2: {"prefix": "obt_div2f",
        "route": {"greedy_tries": 0, "tries": 50, "rounds": 40, "seed": 1, "m2_levels": [-1, 5]}},
}


def _rows(drive, speed):
    if speed == 1:
        return _rows_1(drive)
    if speed == 2 and drive == 1:
        # MB inverter | master keeper, master TG, SB inverter | slave CI finger a, slave keeper |
        # clock inverter | slave CI finger b || output inverter | SB inverter finger b
        p = ("MB [MN] VDD [CKB] pk [MB] MN [CLK] SB [SN] VDD [CKB] psa [MB] SN [SB] pj [CLK] VDD"
             " [CLK] CKB [CLK] VDD [CKB] psb [MB] SN | Q [SB] VDD [SN] SB")
        n = ("MB [MN] VSS [CLK] nk [MB] MN [CKB] SB [SN] VSS [CLK] nsa [MB] SN [SB] nj [CKB] VSS"
             " [CLK] CKB [CLK] VSS [CLK] nsb [MB] SN | Q [SB] VSS [SN] SB")
        return p, n
    raise ValueError(f"div2: no routed rows for drive {drive}, speed {speed}")


def div2(drive: int, speed: int = 1) -> CellDef:
    """speed: fingers of the slave clocked inverter and of the SB inverter."""
    sp = SPEED[speed]
    p, n = _rows(drive, speed)
    name = f"{sp['prefix']}_{drive}"
    return CellDef(
        name=name, p_row=p, n_row=n,
        pins={"Q": "output", "CLK": "input"},
        cdl=f"{name}.cdl", verilog="div2.v.j2",
        doc="static master-slave divide-by-2, Q toggles on rising CLK",
        params={"drive": drive, "speed": speed, "route": sp["route"]},
    )


def _rows_1(drive):
    # Column order: one unbroken diffusion per row, found with a random Euler-path search
    # over both rows (all clocked stacks with the clock device at the supply) that the
    # channel router accepts.
    # Q fingers | slave CI / slave keeper | SB inverter | master TG | master keeper |
    # CK inverter (2 fingers) | MB inverter.  Routes for drive 1, 2 and 4.
    p = (_out(drive, "VDD") + " [CKB] ps [MB] SN [SB] pj [CLK] VDD [SN] SB [CLK] MN [MB] pk [CKB] VDD"
         " [CLK] CKB [CLK] VDD [MN] MB")
    n = (_out(drive, "VSS") + " [CKB] nj [SB] SN [MB] ns [CLK] VSS [SN] SB [CKB] MN [MB] nk [CLK] VSS"
         " [CLK] CKB [CLK] VSS [MN] MB")
    return p, n


CELLS = [div2(1), div2(2), div2(4)]
# addressable by name (build/check/measure) but not yet in the library: see cells/__init__.py
EXTRA = [div2(1, speed=2)]
