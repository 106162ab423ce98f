"""Testbench decks: a DUT instance with its own supply source (so its energy and leakage are measured
alone), its own input sources (PWL ramps or static levels) and its own loads; VSS is the global ground.

The characterization simulates one instance per deck (charlib/char.py: a deck of several instances steps
every one of them on the union of their time steps, 1.6-2.3x the time of each alone, and near a boundary
an instance's edges moved with what else was in its deck).  A deck may start from saved node voltages
(`ic`: `.ic` of every node, so the first operating point keeps them) instead of from rest.
"""
from dataclasses import dataclass, field

# Accuracy: measured against tstep=2 ps at (0.0186 ns, 1 fF) .. (2.5074 ns, 0.3 pF) on obt_div2_1 (typ):
# delays within 1 ps and 20-80 % transitions within 3 % at a quarter of the run time of a 10 ps cap.
OPTIONS = "trtol=1 reltol=1e-4 noinit"
# Pass/fail runs of the min_pulse_width and constraint searches: the same as the tables.  ngspice's
# default truncation-error tolerance (trtol 7, 30 % less run time) was used here until an output edge of
# obt_tspc2r_1 (typ, CLK high pulse bench at a 2.5 ns CLK slew) moved by 46 ps with the time steps alone:
# the reference run and a run that differed from it only after that edge came out 21.431 and 21.477 ns,
# or the other way round when both started from a saved state, so the 10 % push-out verdict was decided
# by the time steps.  Under trtol 1 the same runs agree within 1 ps, whole or split.
SEARCH = OPTIONS
# Quiet supply current of a dynamic cell (no DC state to solve for): tight tolerances and Gear
# integration, so capacitor currents from numerical noise stay near 10 pA.
PRECISE = "reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear noinit"


@dataclass
class Instance:
    cell: str
    drive: dict                      # pin -> list of (t_ns, level 0/1) ramp corners, or 0/1 for a static pin
    loads: dict                      # output pin -> load in pF
    tag: object = None               # what the caller needs to read the result back
    k: int = 0                       # index in the deck (set by Deck.add)

    def node(self, pin):
        return f"n{self.k}_{pin.lower()}"

    def supply(self):
        return f"v{self.k}_vdd"

    def source(self, pin):
        return f"v{self.k}_{pin.lower()}"


@dataclass
class Deck:
    corner: object                   # corners.Corner
    netlists: dict                   # cell -> (path of the extracted subckt, [port names in order])
    tstop: float                     # ns
    tstep: float = 0.2               # ns, also the largest time step (ngspice caps the step at it)
    insts: list = field(default_factory=list)
    analysis: str = "tran"           # "tran", or "op" (static inputs: their first level)
    nodeset: dict = field(default_factory=dict)   # node -> volts, a starting point for "op"
    ic: dict = field(default_factory=dict)        # node -> volts held in the first operating point (.ic)
    save_all: bool = False
    options: str = OPTIONS

    def add(self, inst: Instance) -> Instance:
        inst.k = len(self.insts)
        self.insts.append(inst)
        return inst

    def text(self) -> str:
        c = self.corner
        used = sorted({i.cell for i in self.insts})
        out = [f"* obtick characterization deck: corner {c.describe()}, {len(self.insts)} instances",
               f".lib cornerMOSlv.lib {c.lib}", f".temp {c.temp:g}", f".option klu {self.options}"]
        out += [f".include {self.netlists[n][0]}" for n in used]
        save = []
        for i in self.insts:
            vdd = f"n{i.k}_vdd"
            out.append(f"{i.supply()} {vdd} 0 {c.vdd:g}")
            save.append(f"i({i.supply()})")
            ports = []
            for p in self.netlists[i.cell][1]:
                ports.append("0" if p == "VSS" else vdd if p == "VDD" else i.node(p))
            out.append(f"x{i.k} {' '.join(ports)} {i.cell}")
            for pin, d in i.drive.items():
                if self.analysis == "op" and not isinstance(d, (int, float)):
                    d = d[-1][1]                 # op: the pin's final level
                if isinstance(d, (int, float)):
                    out.append(f"{i.source(pin)} {i.node(pin)} 0 {c.vdd * d:g}")
                else:
                    pts = " ".join(f"{t:.6g}n {c.vdd * v:g}" for t, v in d)
                    out.append(f"{i.source(pin)} {i.node(pin)} 0 PWL({pts})")
                    save += [f"v({i.node(pin)})", f"i({i.source(pin)})"]
            for pin, cl in i.loads.items():
                out.append(f"c{i.k}_{pin.lower()} {i.node(pin)} 0 {cl:g}p")
                save.append(f"v({i.node(pin)})")
        out += [f".nodeset v({n})={v:.6g}" for n, v in self.nodeset.items()]
        out += [f".ic v({n})={v:.9g}" for n, v in sorted(self.ic.items())]
        if not self.save_all:
            out.append(".save " + " ".join(save))
        out.append(f".tran {self.tstep:g}n {self.tstop:g}n" if self.analysis == "tran" else ".op")
        out.append(".end")
        return "\n".join(out) + "\n"

