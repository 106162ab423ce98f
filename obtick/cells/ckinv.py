"""obt_ckinv_<drive>: clock inverter, the first cell on template v2 (obtick/template.py).

Each device at a kit finger width, L 0.13 um, `drive` fingers of each: PMOS 1.12 um (the kit
inverters' finger), NMOS 0.64 um (within the kit's 0.42-0.74 um fingers; the kit sg13g2_buf_2 uses it).
The NMOS is narrower than the kit inverter's 0.74 um so that rise and fall balance into the kit
sg13g2_inv_4 input (celldata.BUFFER_BALANCE): at 0.74 um the output rose 22 % slower than it fell at
typ.  Measured on the Magic R+C extraction, 2026-12-18 (delay / slew imbalance, typ and slow):
0.60 um 7.6 % / 10.3 %, 5.5 % / 5.1 %; 0.62 um 3.5 % / 13.6 %, 3.5 % / 7.5 %; 0.64 um 0.8 % / 17.1 %,
1.2 % / 10.5 %.  Below 0.64 um the threshold sits so far above mid-rail at fast (1.32 V, -40 C) that
the Liberty delay at the slowest input and no load drops away from its neighbours (0.60 um: 0.023 ns
where they predict 0.040 ns, 0.62 um: 0.030 / 0.045 ns; the table check of stage 07 allows 30 %):
0.64 um keeps the tables smooth and the delays balanced, and misses the slew balance at typ (row
ckinv_1-slew-balance-typ of unmet.toml).  The generator gives it the
fewest channel tracks it routes on: one (A's poly contact and its Metal1); the output Y joins its P
and N drains with Metal1 straight through the channel (`through`), over a column of diffusion contacts on each drain, and the supplies' straps carry a
column of contacts over each source.  No Metal2.  drive 1 has the kit sg13g2_inv_1's size
(3 sites); drive 2 and up need a poly strap across Y (not built: the router's poly runs only in
gate columns), so only drive 1 is in the library.
"""
from ..celldef import CellDef

N_W, P_W = 0.64, 1.12           # um, every finger (the choice is explained above)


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
