"""The kit reference of the 2/3 chain: a Vaucher 2/3 cell built from kit cells, each taken
from the kit GDS and extracted by the same Magic flow as our cells.

kit_dm23 (same pins and Verilog model as obt_dm23_1):
  flop T: sg13g2_dfrbp_1, D = DT, Q = FOUT;  DT = sg13g2_a21oi_1(A1 = MODOUT, A2 = P, B1 = FOUT)
  flop M: sg13g2_dfrbp_1, D = DM, Q = MODOUT; DM = sg13g2_and2_1(A = FOUT, B = MODIN)
  both RESET_B tied to VDD (a chain has no reset; the obtick cell has none either),
so T+ = !T & !(M & P), M+ = T & MODIN, exactly the obt_dm23 model.
"""
import dataclasses
from pathlib import Path

from .. import extract, kitref
from ..views import verilog
from . import celldata, dut

NAME = "kit_dm23"
# instance -> (kit cell, {kit pin: wrapper net})
INSTANCES = {
    "T": ("sg13g2_dfrbp_1", {"CLK": "CLK", "D": "DT", "Q": "FOUT", "Q_N": "tqn", "RESET_B": "VDD"}),
    "M": ("sg13g2_dfrbp_1", {"CLK": "CLK", "D": "DM", "Q": "MODOUT", "Q_N": "mqn", "RESET_B": "VDD"}),
    "G1": ("sg13g2_a21oi_1", {"Y": "DT", "A1": "MODOUT", "A2": "P", "B1": "FOUT"}),
    "G2": ("sg13g2_and2_1", {"X": "DM", "A": "FOUT", "B": "MODIN"}),
}
PORTS = ["FOUT", "MODOUT", "CLK", "MODIN", "P", "VDD", "VSS"]


def stage(mode="rc") -> dut.Stage:
    """A dut.Stage of kit_dm23 (roles of obt_dm23_1, so the chain benches take it as is)."""
    out = dut.MEASURE / "extract"
    text, seen = [], set()
    for inst, (cell, pins) in INSTANCES.items():
        net = kitref.ref_netlist(out, mode, cell)
        if cell not in seen:
            text.append(net.read_text())
            seen.add(cell)
    lines = [f".subckt {NAME} {' '.join(PORTS)}"]
    for inst, (cell, pins) in INSTANCES.items():
        ports = extract.ports(kitref.ref_netlist(out, mode, cell), cell)
        conn = {**pins, "VDD": "VDD", "VSS": "VSS"}
        missing = set(ports) - set(conn)
        if missing:
            raise extract.ExtractError(f"{cell}: extracted ports {sorted(missing)} not wired in {NAME}")
        lines.append(f"X{inst} {' '.join(conn[p] for p in ports)} {cell}")
    lines.append(".ends")
    path = out / f"{NAME}_{mode}.spice"
    path.write_text("\n".join(text) + "\n" + "\n".join(lines) + "\n")
    v = out / f"{NAME}.v"
    cdef = dataclasses.replace(celldata.celldef(celldata.CHAIN["cell"]), name=NAME)
    v.write_text(verilog.render(cdef))
    roles = dut.stage(celldata.CHAIN["cell"], mode).roles
    return dut.Stage(NAME, Path(path), PORTS, dict(roles), [v],
                     {"area": sum(kitref.area(c) for c, _ in INSTANCES.values())})
