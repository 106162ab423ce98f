"""The measured reference: the kit's sg13g2_dfrbp_1 wired as a toggle flop.

Its layout is read from the kit GDS into build/ (never into the library) and
extracted by the same Magic flow as the obtick cells, so it goes through the very
same benches.  Wiring: D = Q_N, RESET_B held low for the first ns, then released
(high) for the rest of every run; Q is the measured output.  Also serves the kit
cells used by the benches (clock buffer, load inverter) from the kit SPICE netlist.
"""
import re
from pathlib import Path

import gdstk

from . import extract, kit
from .layout import GDS_TIME

REF_CELL = "sg13g2_dfrbp_1"
REF_ROLES = {"CLK": "clk", "Q": "out", "D": "=Q_N", "Q_N": "node", "RESET_B": "rst_b"}
# kit cells measured as references, with their bench roles: the toggle flop beside every
# divider, the kit buffer or inverter of the same function beside each obtick clock driver
# (celldata.DRIVERS: buffers and inverters); A is the clock, the output (X of a kit buffer,
# Y of a kit inverter) is measured
DRIVER_REFS = {"obt_divbuf_4": "sg13g2_buf_4", "obt_divbuf_8": "sg13g2_buf_8", "obt_ckinv_1": "sg13g2_inv_1"}
_DRIVER_OUT = {"sg13g2_buf": "X", "sg13g2_inv": "Y"}
KIT_ROLES = {REF_CELL: REF_ROLES,
             **{k: {"A": "clk", _DRIVER_OUT[k.rsplit("_", 1)[0]]: "out"} for k in DRIVER_REFS.values()}}
CLOCK_BUFFER = "sg13g2_buf_2"      # drives the clock pin in the pulse benches
LOAD = "sg13g2_inv_4"              # its input loads the output of every cell and of the reference


def kit_gds() -> Path:
    p = kit.stdcell() / "gds" / "sg13g2_stdcell.gds"
    if not p.exists():
        raise kit.KitError(f"kit GDS missing: {p}")
    return p


def kit_verilog() -> list:
    d = kit.stdcell() / "verilog"
    files = [d / "sg13g2_udp.v", d / "sg13g2_stdcell.v"]
    for f in files:
        if not f.exists():
            raise kit.KitError(f"kit Verilog missing: {f}")
    return files


def ref_gds(out_dir, name=REF_CELL) -> Path:
    """Copy kit cell `name` (and any cells it calls) from the kit GDS into out_dir."""
    out = Path(out_dir) / f"{name}.gds"
    if out.exists():
        return out
    lib = gdstk.read_gds(str(kit_gds()))
    byname = {c.name: c for c in lib.cells}
    if name not in byname:
        raise kit.KitError(f"kit GDS has no {name}")
    top = byname[name]
    new = gdstk.Library("kitref", unit=lib.unit, precision=lib.precision)
    new.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    new.write_gds(str(tmp), timestamp=GDS_TIME)       # the same cell gives the same bytes
    tmp.replace(out)
    return out


def ref_netlist(out_dir, mode="rc", name=REF_CELL) -> Path:
    """Magic extraction of a kit cell, same flow as the library cells."""
    out_dir = Path(out_dir)
    return extract.extract(name, ref_gds(out_dir, name), out_dir, mode)


def area(name) -> float:
    """Area of a kit cell from the kit LEF (um2)."""
    lef = kit.stdcell() / "lef" / "sg13g2_stdcell.lef"
    m = re.search(rf"MACRO {re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    if not m:
        raise kit.KitError(f"kit LEF has no MACRO {name}")
    return float(m.group(1)) * float(m.group(2))


def kit_subckts(names) -> str:
    """The .subckt blocks of `names` from the kit's stdcell SPICE netlist."""
    path = kit.stdcell() / "spice" / "sg13g2_stdcell.spice"
    if not path.exists():
        raise kit.KitError(f"kit SPICE netlist missing: {path}")
    text = path.read_text()
    out = []
    for n in names:
        m = re.search(rf"^\.subckt\s+{re.escape(n)}\s.*?^\.ends.*?$", text, re.M | re.S | re.I)
        if not m:
            raise kit.KitError(f"kit SPICE netlist has no .subckt {n}")
        out.append(m.group(0))
    return "\n".join(out) + "\n"
