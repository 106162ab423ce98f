"""obt_ckrx_1: self-biased clock receiver (AC-coupled small sine in, full-swing square out).

The input inverter A -> X1 (2 fingers) is biased at its own switching threshold by a feedback
pseudo-resistor from X1 back to A: two always-on minimum transmission gates in series (PMOS
gates on VSS, NMOS gates on VDD; one gate alone loads X1 too much and the stage folds a large
input back onto itself).  X1 -> X2 (2 fingers) -> X3 -> X (2 fingers) square the amplified
signal; X is in phase with A.

Input bias point: A sits at the inverter threshold, 0.59 V at typ (1.2 V, 25 C) with no signal;
the source must be AC-coupled (e.g. 1 pF from a 50 ohm source).  Stated input amplitude
(measured on the Magic RC extracted netlist, 1 pF / 50 ohm source, X into a kit sg13g2_inv_4;
typ and slow corners, reports/obt_ckrx_1.md): 100 to 600 mV peak up to 1 GHz.  The first
statement (schematic level, 5 fF load: 50 mV up to 2 GHz) did not hold after extraction: at
slow, 1.22 GHz needs 85.5 mV and 2.29 GHz is not reached at any amplitude.  With no input the stage sits at its threshold and X follows noise: gate
the clock downstream if the source can stop.
"""
from ..celldef import CellDef


def ckrx() -> CellDef:
    # column order found with tools/place_search.py (search_devices)
    p = "A [VSS] fp [VSS] X1 [A] VDD [X1] X2 [X1] VDD [X3] X [X3] VDD [A] X1 | VDD [X2] X3"
    n = "A [VDD] fn [VDD] X1 [A] VSS [X1] X2 [X1] VSS [X3] X [X3] VSS [A] X1 | X3 [X2] VSS"
    return CellDef(
        name="obt_ckrx_1", p_row=p, n_row=n,
        pins={"X": "output", "A": "input"},
        cdl="obt_ckrx_1.cdl", verilog="divbuf.v.j2",
        doc="self-biased clock receiver, AC-coupled sine in (bias 0.59 V), square clock out",
        params={"bias_v": 0.59, "amp_min_v": 0.1, "amp_max_v": 0.6, "fmax_hz": 1e9},
    )


CELLS = [ckrx()]
