"""obt_ckinv_<drive>: clock inverter, the first cell on template v2 (obtick/template.py).

Each device at the kit's own finger widths: NMOS 0.74 um, PMOS 1.12 um (the PMOS/NMOS ratio of the
kit's inverters), L 0.13 um, `drive` fingers of each.  The generator gives it the fewest channel
tracks it routes on: one (A's poly contact and its Metal1); the output Y joins its P and N drains with Metal1 straight through the channel
(`through`), over a column of diffusion contacts on each drain, and the supplies' straps carry a
column of contacts over each source.  No Metal2.  drive 1 has the kit sg13g2_inv_1's size
(3 sites); drive 2 and up need a poly strap across Y (not built: the router's poly runs only in
gate columns), so only drive 1 is in the library.
"""
from ..celldef import CellDef

N_W, P_W = 0.74, 1.12            # um, every finger (the kit's inverter widths)


def _rows(drive):
    p, n = ["VDD"], ["VSS"]
    for k in range(drive):
        p += [f"[A:{P_W}]", "Y" if p[-1] == "VDD" else "VDD"]
        n += [f"[A:{N_W}]", "Y" if n[-1] == "VSS" else "VSS"]
    return " ".join(p), " ".join(n)


def ckinv(drive: int) -> CellDef:
    p, n = _rows(drive)
    return CellDef(
        name=f"obt_ckinv_{drive}", p_row=p, n_row=n,
        pins={"Y": "output", "A": "input"},
        cdl=f"obt_ckinv_{drive}.cdl", verilog="ckinv.v.j2",
        doc=f"clock inverter, {drive} finger(s) of NMOS {N_W} / PMOS {P_W} um",
        params={"drive": drive, "through": ["Y"],
                # the negotiated router (its Metal1 jogs) with Metal2 priced out: Y goes through on Metal1
                "route": {"greedy_tries": 0, "m2_weight": 10}},
    )


CELLS = [ckinv(1)]
