"""obt_ckinv_<drive>: clock inverter, the first cell on template v2 (obtick/template.py).

Each device at a kit finger width, L 0.13 um, `drive` fingers of each: PMOS 1.12 um (the kit
inverters' finger), NMOS 0.60 um (within the kit's 0.42-0.74 um fingers), chosen so that rise and fall
stay within the buffers' balance limits (celldata.BUFFER_BALANCE) into the kit sg13g2_inv_4 input:
at the kit inverter's 0.74 um the output rose 22 % slower than it fell at typ; at 0.60 um it is 8 % in
delay and 10 % in slew at typ, 6 % and 5 % at slow (Magic R+C extraction, 2026-12-18; 0.58 um
misses the delay limit the other way at typ, 0.64 um the slew limit).  The generator gives it the
fewest channel tracks it routes on: one (A's poly contact and its Metal1); the output Y joins its P
and N drains with Metal1 straight through the channel (`through`), over a column of diffusion contacts on each drain, and the supplies' straps carry a
column of contacts over each source.  No Metal2.  drive 1 has the kit sg13g2_inv_1's size
(3 sites); drive 2 and up need a poly strap across Y (not built: the router's poly runs only in
gate columns), so only drive 1 is in the library.
"""
from ..celldef import CellDef

N_W, P_W = 0.6, 1.12            # um, every finger (balanced rise and fall, above)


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
