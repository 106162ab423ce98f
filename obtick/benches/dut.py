"""Devices under test: an obtick cell or the kit reference, extracted and wired by pin name.

A chain "A+B" feeds the output of A into the clock pin of B; the last output is loaded.
"""
import re
import threading
from dataclasses import dataclass
from pathlib import Path

from .. import build, cells, extract, kitref
from ..views import verilog
from . import celldata

MEASURE = build.BUILD / "measure"


@dataclass
class Stage:
    cell: str
    netlist: Path          # Magic-extracted SPICE (one .subckt cell)
    ports: list            # Magic port order
    roles: dict            # signal pin -> role (celldata)
    verilog: list          # Verilog files holding module `cell`
    info: dict             # build info (sites, area) or {} for the kit cell

    def transistors(self) -> int:
        return sum(1 for l in self.netlist.read_text().splitlines() if l.startswith(("X", "x")))


_cache = {}
_lock = threading.RLock()        # benches call stage() from worker threads: build/extract once


def stage(name: str, mode: str = "rc") -> Stage:
    """Build (obtick cell) or copy (kit reference) the GDS under build/, then extract it."""
    with _lock:
        return _stage(name, mode)


def _stage(name, mode):
    key = (name, mode)
    if key in _cache:
        return _cache[key]
    out = MEASURE / "extract"
    if name in kitref.KIT_ROLES:
        net = kitref.ref_netlist(out, mode, name)
        st = Stage(name, net, extract.ports(net, name), dict(kitref.KIT_ROLES[name]),
                   kitref.kit_verilog(), {"area": kitref.area(name)})
    else:
        cdef = cells.get(name)
        _, info = build.build_cell(cdef)
        net = extract.extract(name, build.BUILD / f"{name}.gds", out, mode)
        st = Stage(name, net, extract.ports(net, name), celldata.roles(name),
                   [build.BUILD / f"{name}.v"], info)
    missing = set(st.roles) - set(st.ports)
    if missing:
        raise extract.ExtractError(f"{st.netlist.name}: pins {sorted(missing)} of {name} not among "
                                   f"the extracted ports {st.ports}")
    _cache[key] = st
    return st


def schematic(name: str) -> Stage:
    """The cell's hand-written CDL as a simulation netlist (for a cell not delivered yet, whose
    layout the router does not build): M devices become X calls of the kit's sg13_lv_* subckts."""
    with _lock:
        return _schematic(name)


def _schematic(name):
    key = (name, "cdl")
    if key in _cache:
        return _cache[key]
    cdef = celldata.celldef(name)
    out = MEASURE / "schematic"
    out.mkdir(parents=True, exist_ok=True)
    net = out / f"{name}_cdl.spice"
    net.write_text(spice_from_cdl(cdef.cdl_path().read_text()))
    v = out / f"{name}.v"
    v.write_text(verilog.render(cdef))
    st = Stage(name, net, extract.ports(net, name), celldata.roles(name), [v], {})
    _cache[key] = st
    return st


def spice_from_cdl(text: str) -> str:
    """A CDL schematic as a simulation netlist: its M devices become X calls of the kit's
    sg13_lv_* subckts (netgraph reads X devices only); every other line as it is."""
    return "\n".join(("X" + l[1:]) if re.match(r"^[Mm]\S*\s", l) else l for l in text.splitlines()) + "\n"


def chain(spec: str, mode: str = "rc") -> list:
    """'obt_ckrx_1+obt_div2_1' -> [Stage, Stage]."""
    names = [n.strip() for n in spec.split("+")]
    if not all(names):
        raise cells.UnknownCell(f"malformed chain '{spec}' (use A+B)")
    return [stage(n, mode) for n in names]


def with_netlist(st: Stage, netlist: Path) -> Stage:
    """The same stage simulated from another (e.g. damaged) netlist."""
    return Stage(st.cell, Path(netlist), extract.ports(netlist, st.cell), st.roles, st.verilog, st.info)


def wire(stages) -> list:
    """Per stage: signal pin -> bench node ('clk', 'n1'.., 'qout', 'vdd', 'vss', 'rst_b', 'rst',
    a control node 'ctl_<pin>' (role 'ctl'), a named node (role 'net:NAME'), or a private
    node 's<k>_<PIN>')."""
    out = []
    for k, st in enumerate(stages):
        cin = "clk" if k == 0 else f"n{k}"
        cout = "qout" if k == len(stages) - 1 else f"n{k + 1}"
        m = {}
        for pin, role in st.roles.items():
            if role == "clk":
                m[pin] = cin
            elif role == "out":
                m[pin] = cout
            elif role in ("vdd", "vss", "rst_b", "rst"):
                m[pin] = role
            elif role == "node":
                m[pin] = f"s{k}_{pin}".lower()
            elif role == "ctl":
                m[pin] = control_node(pin)
            elif role.startswith("net:"):
                m[pin] = role[4:]
            elif role.startswith("="):
                other = role[1:]
                if other not in st.roles:
                    raise celldata.BenchDataError(f"{st.cell}: role {role} names no pin")
                m[pin] = None          # resolved below
            else:
                raise celldata.BenchDataError(f"{st.cell}: unknown bench role '{role}' for {pin}")
        for pin, role in st.roles.items():
            if m[pin] is None:
                m[pin] = m[role[1:]] or f"s{k}_{role[1:]}".lower()
        out.append(m)
    return out


def control_node(pin: str) -> str:
    """Bench node of a pin driven by a control waveform (role 'ctl')."""
    return f"ctl_{pin}".lower()


def controls(wiring) -> list:
    """Control nodes (role 'ctl') of a wired chain, sorted."""
    return sorted({n for m in wiring for n in m.values() if n.startswith("ctl_")})


def uses(wiring, node: str) -> bool:
    return any(node in m.values() for m in wiring)
