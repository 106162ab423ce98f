"""obt_ckinv_<drive>: clock inverter (Y = !A).

PROVISIONAL: one template-width PMOS and NMOS (0.435 / 0.385 um), only so that the benches, the
Liberty characterization, the kit-reference comparison and the block flow can be wired and tested.
The real definition (template v2, kit finger widths) replaces this module and its schematic.
"""
from ..celldef import CellDef

# router settings (tools/route_search.py): a Metal2 spine on A brings it to the pin-access rule
ROUTE = {"obt_ckinv_1": {"seed": 1, "spines": {"A": [0, -1, 2]}}}


def ckinv(drive: int) -> CellDef:
    return CellDef(
        name=f"obt_ckinv_{drive}", p_row="VDD [A] Y", n_row="VSS [A] Y",
        pins={"Y": "output", "A": "input"},
        cdl=f"obt_ckinv_{drive}.cdl", verilog="ckinv.v.j2",
        doc="clock inverter (provisional: one PMOS and one NMOS finger)",
        params={"drive": drive, "route": ROUTE.get(f"obt_ckinv_{drive}", {})},
    )


CELLS = [ckinv(1)]
