"""obt_divbuf_<drive>: clock buffer for divided clocks, with balanced rise and fall.

Two inverters A -> XB -> X.  Every device has the template width (NMOS 0.385, PMOS 0.435 um),
so the PMOS/NMOS strength ratio is set by finger counts: about 1.5 PMOS fingers per NMOS
finger (1.6 in the predriver), which matches the rise and fall delays and slews (schematic
level, typ: within 5 %).  The NMOS row positions under the extra PMOS fingers hold tied-off
NMOS (gate and source at VSS, drain on the stage output: off, they only add leakage).  Output: 2*drive NMOS / 3*drive PMOS fingers, so drive 4
has about the NMOS width of the kit's sg13g2_buf_4 (8 x 0.385 = 3.08 um vs 2.96 um).
"""
import math

from ..celldef import CellDef


def _rows(gate, out, pattern, p_start):
    """P and N stick rows of one inverter stage; diffusions alternate supply / output in both
    rows.  pattern: one letter per column, 'r' a real NMOS finger, 'd' a tied-off NMOS (gate
    and source at VSS, drain on the output); every column has a real PMOS finger."""
    p, n = [p_start], ["VSS" if p_start == "VDD" else out]
    for k in pattern:
        p += [f"[{gate}]", out if p[-1] == "VDD" else "VDD"]
        n += [f"[{gate}]" if k == "r" else "[VSS]", out if n[-1] == "VSS" else "VSS"]
    return " ".join(p), " ".join(n)


def _pattern(n_real, n_dummy):
    """Spread the tied-off NMOS evenly among the real fingers."""
    out, acc = [], 0.0
    for k in range(n_real + n_dummy):
        acc += n_dummy / (n_real + n_dummy)
        if acc >= 1 - 1e-9:
            out.append("d"); acc -= 1
        else:
            out.append("r")
    return "".join(out)


def divbuf(drive: int) -> CellDef:
    out_n, out_p = 2 * drive, 3 * drive
    pre_n = math.ceil(3 * drive / 8)
    pre_p = round(1.6 * pre_n)
    p1, n1 = _rows("A", "XB", _pattern(pre_n, pre_p - pre_n), "XB" if pre_p % 2 else "VDD")
    p2, n2 = _rows("XB", "X", _pattern(out_n, out_p - out_n), "VDD")
    p = p1 + " " + " ".join(p2.split()[1:])
    n = n1 + " " + " ".join(n2.split()[1:])
    return CellDef(
        name=f"obt_divbuf_{drive}", p_row=p, n_row=n,
        pins={"X": "output", "A": "input"},
        cdl=f"obt_divbuf_{drive}.cdl", verilog="divbuf.v.j2",
        doc=f"clock buffer, balanced rise/fall, {out_p}/{out_n} output fingers",
        params={"drive": drive, "fingers": {"pre_p": pre_p, "pre_n": pre_n, "out_p": out_p, "out_n": out_n}},
    )


CELLS = [divbuf(4), divbuf(8)]
