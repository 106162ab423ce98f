"""`obtick flow`: a clock-generation block with every obtick cell, placed and routed by
OpenROAD-flow-scripts beside the shipped sg13g2 cells, then signed off with the kit's own
DRC and LVS decks and OpenSTA at the typ and slow corners.

The block (tests/cases/obtick_block.v) and its constraints (flow/constraint.sdc) are generated
from the cell list by `obtick flow gen`; both are committed and a test checks they are current.

Pin roles (generic over the cell list, see ``roles``):
  * a cell with a ``CLK`` pin is a clocked divider: CLK is fed by a clock, every other input is
    a control pin fed by a kit register of the config shift register, every output is a divided
    clock (a generated clock in the SDC) except the modulus outputs in DATA_OUTPUTS;
  * a cell of a RECEIVER_FAMILIES family takes the block's clock port on its first input and
    gives the block's internal clock ck0;
  * any other cell without CLK is a clock buffer or inverter on a divided clock; its first input is
    the clock, its output leaves the block on a ckout port (an inverter's output is the same clock
    inverted: OpenSTA propagates it through the negative_unate arc, no generated clock).
Cells with MODIN/MODOUT/FOUT are chained as a programmable divider (stage i+1 is clocked by
stage i's FOUT, and gives stage i its MODIN).  Every clock output also clocks a kit monitor
flop, so every divided clock reaches a timed endpoint -- except an inverter's (celldata.DRIVERS):
with a register on its output, CTS balanced the inverted branch against the registers of the same
clock and the reset's removal check failed (row block-inverted-clock-register of unmet.toml).  ORFS
clones a clock inverter next to its loads (cts.tcl repair_clock_inverters): the checks take the
clones for it (routed_names), and flow/dont_touch.tcl gives them VDD/VSS before it marks them.
"""
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import build as B
from . import cells, corners, cores, kit, rundir, spec

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
BLOCK_V = ROOT / "tests" / "cases" / "obtick_block.v"
SDC = FLOW_DIR / "constraint.sdc"
CONFIG = FLOW_DIR / "config.mk"
BUILD = B.BUILD
LEF = ROOT / "lef" / "obtick.lef"
LIB_DIR = ROOT / "lib"
TOP = "obtick_block"
PLATFORM = "ihp-sg13g2"

# the specification's (spec/obtick.toml, [block])
CLK_PERIOD = spec.get("block.clock_period_ns")      # ns, the block's input clock
IO_PCT = spec.get("block.io_delay_of_period")       # input/output delays, fraction of the period
OUTPUT_LOAD = spec.get("block.output_load_pf")      # set_load on every output
SLACK_MIN = spec.get("block.slack_min_ns")          # worst setup and hold slack at every sign-off corner
DERATE = (spec.get("block.derate_early"), spec.get("block.derate_late"))
CHAIN_STAGES = 3          # at least this many stages in the MODIN/MODOUT chain

# Generated-clock ratio of a clocked family's clock outputs.  A dual-modulus cell is given its
# smallest ratio (2 for a 2/3 cell, 4 for a 4/5 cell): the shortest period is the worst case.
DIVIDE_BY = {"obt_div2": 2, "obt_div2r": 2, "obt_div2en": 2, "obt_tspc2": 2, "obt_tspc2r": 2,
             "obt_dm23": 2, "obt_dm45": 4}
RECEIVER_FAMILIES = ("obt_ckrx",)
DATA_OUTPUTS = ("MODOUT",)
# control pins whose config bit resets to 1 (divider running, chain end MODIN high); others reset to 0
RESET_HIGH = ("RESET_B", "EN", "MODIN")
CORNERS = {c: corners.get(c).stem for c in corners.CORNERS}      # the kit Liberty's name of each corner
STA_CORNERS = tuple(spec.get("block.sta_corners"))
CORNER_RC = dict(spec.get("block.corner_rc"))
# Filler kinds that must appear in the routed CDL (FILL_CELLS in flow/config.mk): LVS covers them.
FILLER_KINDS = ("sg13g2_decap_", "sg13g2_fill_")
WORK_MARK = ".obtick_flow_work"   # written into WORK_HOME; a folder without it is never deleted
ORFS_STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")


class FlowError(RuntimeError):
    pass


def family(name):
    return re.sub(r"_\d+$", "", name)


# ---------------------------------------------------------------------------------------------
# The block plan, generated from the cell list
# ---------------------------------------------------------------------------------------------

@dataclass
class Inst:
    name: str
    cell: str
    conns: dict = field(default_factory=dict)    # pin -> net, in the cell's pin order
    clock_in: str = ""                           # the pin that takes the clock
    ck_clock: str = ""                           # name of the SDC clock at that pin


@dataclass
class Plan:
    insts: list = field(default_factory=list)
    cfg: list = field(default_factory=list)       # (net, "inst/pin") control bits
    gen_clocks: list = field(default_factory=list)   # (name, inst, src pin, out pin, ratio, master)
    monitors: list = field(default_factory=list)  # (clock net, clock name)
    ckout: list = field(default_factory=list)     # (net, clock name)
    dout: list = field(default_factory=list)      # (net, clock name)


def roles(cdef):
    """'divider' | 'receiver' | 'buffer' (a clock buffer or inverter), the clock input pin, control
    inputs, outputs."""
    ins = [p for p, d in cdef.pins.items() if d == "input"]
    outs = [p for p, d in cdef.pins.items() if d == "output"]
    if not ins or not outs:
        raise FlowError(f"{cdef.name}: needs at least one input and one output pin")
    if "CLK" in cdef.pins:
        fam = family(cdef.name)
        if fam not in DIVIDE_BY:
            raise FlowError(f"{cdef.name}: clocked family {fam} has no generated-clock ratio; "
                            f"add it to obtick.flow.DIVIDE_BY")
        return "divider", "CLK", [p for p in ins if p != "CLK"], outs
    kind = "receiver" if family(cdef.name) in RECEIVER_FAMILIES else "buffer"
    return kind, ins[0], ins[1:], outs


def inverting(cell_name):
    """An inverting clock driver (celldata.DRIVERS): its output clocks no monitor flop (module doc)."""
    from .benches import celldata
    return celldata.family(cell_name, celldata.KIND) in celldata.DRIVERS and celldata.inverting(cell_name)


def unmonitored(p):
    """Clock outputs of the plan that clock no register: [(instance, pin)]."""
    mon = {net for net, _ in p.monitors}
    out = []
    for i in p.insts:
        for pin, net in i.conns.items():
            if net.startswith(i.name + "_") and net not in mon and pin not in DATA_OUTPUTS:
                out.append((i.name, pin))
    return out


def plan(cell_list=None):
    cl = list(cell_list if cell_list is not None else cells.CELLS.values())
    if not cl:
        raise FlowError("the cell list is empty")
    p = Plan()
    byrole = {"receiver": [], "divider": [], "buffer": []}
    for c in cl:
        byrole[roles(c)[0]].append(c)

    def inst(cdef, name, clock_net, clock_name):
        kind, ckpin, ctrl, outs = roles(cdef)
        i = Inst(name=name, cell=cdef.name, clock_in=ckpin, ck_clock=clock_name)
        for pin in cdef.pins:
            if pin == ckpin:
                i.conns[pin] = clock_net
            elif pin in outs:
                i.conns[pin] = f"{name}_{pin.lower()}"
        for pin in ctrl:
            if pin not in i.conns:
                net = f"cfg[{len(p.cfg)}]"
                p.cfg.append((net, f"{name}/{pin}"))
                i.conns[pin] = net
        p.insts.append(i)
        return i

    bycell = {c.name: c for c in cl}

    def clock_outputs(i, kind):
        """Register the clock outputs of i; returns {pin: (net, clock name)}."""
        cdef = bycell[i.cell]
        res = {}
        for pin in roles(cdef)[3]:
            net = i.conns[pin]
            if kind == "divider" and pin in DATA_OUTPUTS:
                continue
            if kind == "divider":
                name = net
                p.gen_clocks.append((name, i.name, i.clock_in, pin, DIVIDE_BY[family(i.cell)], i.ck_clock))
            else:
                name = i.ck_clock          # a buffer/inverter/receiver passes its clock through
            if not inverting(i.cell):
                p.monitors.append((net, name))
            res[pin] = (net, name)
        return res

    # 1. clock receivers: the first one gives ck0
    ck0, ck0_name = "clk", "clk"
    for k, c in enumerate(byrole["receiver"]):
        i = inst(c, f"u_{c.name}", "clk", "clk")
        outs = clock_outputs(i, "receiver")
        if k == 0:
            ck0, ck0_name = next(iter(outs.values()))
    # 2. the programmable divider chain (cells with MODIN, MODOUT and FOUT)
    chain_cells = [c for c in byrole["divider"] if {"MODIN", "MODOUT", "FOUT"} <= set(c.pins)]
    stages = list(chain_cells)
    while chain_cells and len(stages) < CHAIN_STAGES:
        stages.append(chain_cells[0])
    chain = []
    ck, ckname = ck0, ck0_name
    for s, c in enumerate(stages):
        i = Inst(name=f"u_chain{s}_{c.name}", cell=c.name, clock_in="CLK", ck_clock=ckname)
        for pin in c.pins:
            i.conns[pin] = {"CLK": ck}.get(pin, f"{i.name}_{pin.lower()}")
        chain.append(i)
        ck = i.conns["FOUT"]
        ckname = ck
    for s, i in enumerate(chain):       # MODIN from the next stage; the last stage's from a register
        if s + 1 < len(chain):
            i.conns["MODIN"] = chain[s + 1].conns["MODOUT"]
    for s, i in enumerate(chain):
        c = next(x for x in chain_cells if x.name == i.cell)
        for pin in roles(c)[2]:
            if pin == "MODIN" and s + 1 < len(chain):
                continue
            net = f"cfg[{len(p.cfg)}]"
            p.cfg.append((net, f"{i.name}/{pin}"))
            i.conns[pin] = net
        p.insts.append(i)
        clock_outputs(i, "divider")
    if chain:
        p.dout.append((chain[0].conns["MODOUT"], chain[0].ck_clock))
    # 3. the bank of dividers, all clocked by ck0
    for c in byrole["divider"]:
        if c in chain_cells:
            continue
        i = inst(c, f"u_{c.name}", ck0, ck0_name)
        clock_outputs(i, "divider")
        for pin in roles(c)[3]:
            if pin in DATA_OUTPUTS:
                p.dout.append((i.conns[pin], ck0_name))
    # 4. clock buffers and inverters on the chain output (or the first divided clock) drive the ckout ports
    if chain:
        src, srcname = chain[-1].conns["FOUT"], chain[-1].conns["FOUT"]
    elif p.gen_clocks:
        src = srcname = p.gen_clocks[0][0]
    else:
        src, srcname = ck0, ck0_name
    for c in byrole["buffer"]:
        i = inst(c, f"u_{c.name}", src, srcname)
        for pin, (net, name) in clock_outputs(i, "buffer").items():
            p.ckout.append((net, name))
    missing = {c.name for c in cl} - {i.cell for i in p.insts}
    if missing:
        raise FlowError(f"the block plan lost cells: {sorted(missing)}")
    return p


def render_verilog(p):
    n_cfg, n_mon = len(p.cfg), len(p.monitors)
    L = [f"// {TOP}: clock-generation block with every obtick cell, for the ORFS flow (flow/).",
         "// GENERATED by `obtick flow gen` from the obtick cell list: do not edit by hand.",
         "// clk -> clock receiver -> ck0 -> programmable divider chain and a bank of dividers;",
         "// control pins come from a config shift register (kit flops); every divided clock",
         "// clocks a kit monitor flop (mon[]); the clock buffers and inverters drive ckout[].",
         f"module {TOP} (clk, rst_n, cfg_en, cfg_si, mon"
         + (", ckout" if p.ckout else "") + (", dout" if p.dout else "") + ");",
         "  input clk, rst_n, cfg_en, cfg_si;",
         f"  output [{n_mon - 1}:0] mon;"]
    if p.ckout:
        L.append(f"  output [{len(p.ckout) - 1}:0] ckout;")
    if p.dout:
        L.append(f"  output [{len(p.dout) - 1}:0] dout;")
    if n_cfg:
        L += [f"  reg [{n_cfg - 1}:0] cfg;",
              "  // config shift register (kit flops), one bit per control pin:"]
        L += [f"  //   cfg[{k}] -> {target}" for k, (_, target) in enumerate(p.cfg)]
        sh = f"{{cfg[{n_cfg - 2}:0], cfg_si}}" if n_cfg > 1 else "cfg_si"
        init = "".join("1" if t.split("/")[1] in RESET_HIGH else "0" for _, t in reversed(p.cfg))
        L += ["  always @(posedge clk or negedge rst_n)",
              f"    if (!rst_n) cfg <= {n_cfg}'b{init};",
              f"    else if (cfg_en) cfg <= {sh};"]
    nets = sorted({n for i in p.insts for n in i.conns.values()
                   if n not in ("clk",) and not n.startswith("cfg[")})
    if nets:
        L.append("  wire " + ", ".join(nets) + ";")
    L.append(f"  reg [{n_mon - 1}:0] mon_q;")
    L.append("  assign mon = mon_q;")
    for i in p.insts:
        conns = ", ".join(f".{pin}({net})" for pin, net in i.conns.items())
        L.append(f"  {i.cell} {i.name} ({conns});")
    for k, (net, _) in enumerate(p.monitors):
        L += [f"  always @(posedge {net} or negedge rst_n)",
              f"    if (!rst_n) mon_q[{k}] <= 1'b0; else mon_q[{k}] <= ~mon_q[{k}];"]
    for k, (net, _) in enumerate(p.ckout):
        L.append(f"  assign ckout[{k}] = {net};")
    for k, (net, _) in enumerate(p.dout):
        L.append(f"  assign dout[{k}] = {net};")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def slack_problems(corner, s):
    """One line per sign-off slack (worst setup, worst hold) under the specification's block.slack_min_ns at
    `corner`, or not found (s: the parsed STA result)."""
    out = []
    for k in ("wns_setup", "wns_hold"):
        if k not in s or abs(s[k]) > 1e6:
            out.append(f"STA {corner}: no constrained path ({k} {s.get(k)})")
        elif s[k] < SLACK_MIN:
            out.append(f"STA {corner}: slack under the specification's {SLACK_MIN} ns ({k} {s[k]} ns)")
    return out


def spef_of(run, corner):
    """The parasitics sign-off STA reads at `corner`: the specification's block.corner_rc."""
    if corner not in CORNER_RC:
        raise FlowError(f"the specification names no parasitics for corner {corner} (block.corner_rc)")
    return run.results / CORNER_RC[corner]


def render_sdc(p):
    L = [f"# Constraints of {TOP} (tests/cases/obtick_block.v).",
         "# GENERATED by `obtick flow gen` from the obtick cell list: do not edit by hand.",
         f"current_design {TOP}",
         f"set clk_period {CLK_PERIOD}",
         f"set io_delay [expr $clk_period * {IO_PCT}]",
         "create_clock -name clk -period $clk_period [get_ports clk]",
         "# divided clocks: one generated clock per divider clock output.  -master_clock is",
         "# explicit: without it OpenSTA 3.1.0 never returns from the timing search when the",
         "# source pin has a min_pulse_width arc (seen with the characterized obtick Liberty)."]
    for name, inst, src, out, ratio, master in p.gen_clocks:
        L.append(f"create_generated_clock -name {name} -source [get_pins {inst}/{src}] "
                 f"-master_clock {master} -divide_by {ratio} [get_pins {inst}/{out}]")
    L.append("set_input_delay $io_delay -clock clk [get_ports {rst_n cfg_en cfg_si}]")
    for k, (_, clock) in enumerate(p.monitors):
        L.append(f"set_output_delay $io_delay -clock {clock} [get_ports {{mon[{k}]}}]")
    for k, (_, clock) in enumerate(p.ckout):
        L.append(f"set_output_delay $io_delay -clock {clock} [get_ports {{ckout[{k}]}}]")
    for k, (_, clock) in enumerate(p.dout):
        L.append(f"set_output_delay $io_delay -clock {clock} [get_ports {{dout[{k}]}}]")
    L.append(f"set_load {OUTPUT_LOAD} [all_outputs]")
    if DERATE != (1.0, 1.0):
        L += [f"set_timing_derate -early {DERATE[0]}", f"set_timing_derate -late {DERATE[1]}"]
    return "\n".join(L) + "\n"


def gen(check=False):
    """Write (or with check=True, compare) the block Verilog and SDC.  Returns stale paths."""
    p = plan()
    stale = []
    for path, text in ((BLOCK_V, render_verilog(p)), (SDC, render_sdc(p))):
        if not path.exists() or path.read_text() != text:
            stale.append(path)
            if not check:
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
    return stale


# ---------------------------------------------------------------------------------------------
# Running the flow
# ---------------------------------------------------------------------------------------------

def default_cores():
    """$NUM_CORES, else the cores this process may run on (obtick/cores.py), at most 3 outside CI."""
    n = cores.jobs()
    if os.environ.get("NUM_CORES"):
        return int(os.environ["NUM_CORES"])
    return n if os.environ.get("CI") else min(3, n)


def default_work():
    """WORK_HOME: $OBTICK_FLOW_WORK, else a folder under the system temp dir named after this
    checkout (so two clones never share one).  Never inside the repo (ORFS writes GBs of
    objects, logs and results there) and never under $FLOW_HOME."""
    env = os.environ.get("OBTICK_FLOW_WORK")
    if env:
        return Path(env).resolve()
    tag = hashlib.sha256(str(ROOT).encode()).hexdigest()[:10]
    return Path(tempfile.gettempdir()).resolve() / f"obtick_flow_{tag}"


def check_work(work):
    """Refuse a WORK_HOME inside the repo or under $FLOW_HOME (or containing either)."""
    work = Path(work).resolve()
    fh = os.environ.get("FLOW_HOME")
    for name, root in (("the repository", ROOT), ("$FLOW_HOME", Path(fh).resolve() if fh else None)):
        if root is not None and (work == root or root in work.parents or work in root.parents):
            raise FlowError(f"WORK_HOME {work} must be outside {name} ({root})")
    return work


def flow_home():
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "Makefile").exists():
        raise kit.KitError("FLOW_HOME is not set or has no Makefile (OpenROAD-flow-scripts/flow)")
    return Path(fh)


def lib_files(lib_dir, required=("typ", "slow")):
    """The obtick Liberty per corner.  typ and slow are required (synthesis, placement, CTS,
    routing repair and sign-off use them: CORNERS = typ slow); fast is passed to ORFS through
    ADDITIONAL_FAST_LIBS when it exists but no step reads it."""
    files = {c: Path(lib_dir) / f"obtick_{v}.lib" for c, v in CORNERS.items()}
    missing = [str(files[c]) for c in required if not files[c].exists()]
    if missing:
        raise FlowError(f"obtick Liberty missing: {missing}")
    return {c: f for c, f in files.items() if f.exists()}


class Run:
    """Paths of one flow run under WORK_HOME."""

    def __init__(self, work):
        self.work = Path(work).resolve()
        base = (PLATFORM, TOP, "base")
        self.results = self.work.joinpath("results", *base)
        self.reports = self.work.joinpath("reports", *base)
        self.logs = self.work.joinpath("logs", *base)
        self.signoff = self.work / "signoff"

    @property
    def final(self):
        return {k: self.results / f"6_final.{k}" for k in ("gds", "odb", "v", "sdc", "spef", "def")}


def _make(run, cores, lib_dir, masters_cdl, target, log):
    # yosys-abc (ORFS synthesis) hangs with a long TMPDIR and TERM unset/dumb: short private TMPDIR (tempfile), TERM set
    env = kit.abc_env()
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={run.work}", f"NUM_CORES={cores}", f"OBTICK_ROOT={ROOT}",
           f"OBTICK_LIB_DIR={Path(lib_dir).resolve()}", f"OBTICK_CDL={masters_cdl}",
           f"FLOW_HOME={flow_home()}", target]
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        f.flush()
        r = subprocess.run(cmd, cwd=run.work, env=env, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode:
        tail = "".join(Path(log).read_text().splitlines(True)[-25:])
        raise FlowError(f"ORFS `make {target}` failed (rc={r.returncode}); log {log}:\n{tail}")


def config_value(name):
    """The value flow/config.mk gives `name` (`export NAME = value`), or None."""
    m = re.search(rf"^\s*(?:export\s+)?{re.escape(name)}\s*[:?]?=\s*(\S+)", CONFIG.read_text(), re.M)
    return m.group(1) if m else None


def route_seed(run):
    """The -or_seed detailed_route ran with (ORFS logs the command in 5_2_route.log), or None."""
    log = run.logs / "5_2_route.log"
    m = re.search(r"^detailed_route\b.*\s-or_seed\s+(\S+)", log.read_text(errors="replace"), re.M) \
        if log.exists() else None
    return m.group(1) if m else None


# The lines of a TritonRoute DRC report (detailed_route -output_drc, OpenDB's marker writer): per violation a
# "violation type:" line, then "srcs:", an optional "comment:" or "congestion information:" line and, last, its
# "bbox = (x, y) - (x, y) on Layer L" line (tests/cases/fail_closed/route_drc.rpt).  A clean route writes an
# empty report.
_DRC_LINES = (("type", re.compile(r"^\s*violation type: (.+)$")), ("srcs", re.compile(r"^\s*srcs:(.*)$")),
              ("comment", re.compile(r"^\s*(?:comment|congestion information): (.*)$")),
              ("bbox", re.compile(r"^\s*bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) "
                                  r"on Layer \S+\s*$")))
# detailed_route's count after each iteration in its log (ORFS 5_2_route.log), and its closing line: the last
# count before the closing line is the routed result's
_DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
_DRT_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)


def route_violations(rpt, log=None):
    """Number of violations in a TritonRoute DRC report; FlowError when the report is missing, holds a line
    that is not part of a violation, or ends inside one (its bbox line cut).  With `log` (detailed_route's log,
    ORFS 5_2_route.log) the count must be the log's last 'Number of violations = N' (DRT-0199) before its closing
    'Complete detail routing' (DRT-0198): an empty or cut report is 0 only when the router said 0."""
    rpt = Path(rpt)
    if not rpt.is_file():
        raise FlowError(f"no routing DRC report {rpt}")
    count, open_ = 0, None
    for k, line in enumerate(rpt.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        kind = next((kd for kd, rx in _DRC_LINES if rx.match(line)), None)
        if kind is None:
            raise FlowError(f"routing DRC report {rpt.name} line {k} is not part of a violation: {line.strip()[:100]!r}")
        if kind == "type":
            if open_ is not None:
                raise FlowError(f"routing DRC report {rpt.name}: the violation of line {open_} has no bbox line")
            count, open_ = count + 1, k
        elif open_ is None:
            raise FlowError(f"routing DRC report {rpt.name} line {k} ({kind}) is outside any violation")
        elif kind == "bbox":
            open_ = None
    if open_ is not None:
        raise FlowError(f"routing DRC report {rpt.name} ends inside the violation of line {open_} (no bbox line)")
    if log is not None:
        log = Path(log)
        if not log.is_file():
            raise FlowError(f"detailed_route log {log.name} is missing: the count of {rpt.name} cannot be confirmed")
        text = log.read_text(errors="replace")
        done = list(_DRT_DONE.finditer(text))
        said = _DRT_COUNT.findall(text[:done[-1].start()]) if done else []
        if not said:
            raise FlowError(f"detailed_route log {log.name} states no final Number of violations (DRT-0199) before "
                            f"'Complete detail routing' (DRT-0198): cut short, or the router stopped")
        if int(said[-1]) != count:
            raise FlowError(f"routing DRC report {rpt.name} lists {count} violations, detailed_route's log "
                            f"{log.name} ends with {said[-1]}")
    return count


def parse_odb_report(path):
    """Lines from flow/post.tcl: INST name master status / PIN inst pin net terms wired /
    PWR inst pin net (supply pins come back as pins with terms -1)."""
    insts, pins = {}, []
    for line in Path(path).read_text().splitlines():
        f = line.split()
        if f and f[0] == "INST":
            insts[f[1]] = {"master": f[2], "status": f[3]}
        elif f and f[0] == "PIN":
            pins.append({"inst": f[1], "pin": f[2], "net": f[3], "terms": int(f[4]), "wired": f[5] == "1"})
        elif f and f[0] == "PWR":
            pins.append({"inst": f[1], "pin": f[2], "net": f[3], "terms": -1, "wired": True})
    return insts, pins


def routed_names(p, masters):
    """{planned instance: [its names in the routed block]}: its own name, or for an inverting clock driver
    the clones ORFS made of it (cts.tcl repair_clock_inverters replaces a clock inverter by one copy next
    to each load, named <name>_<n>, same master).  masters: {routed instance: master}."""
    out = {}
    for i in p.insts:
        if i.name in masters:
            out[i.name] = [i.name]
        elif inverting(i.cell):
            out[i.name] = sorted(n for n, m in masters.items()
                                 if m == i.cell and re.fullmatch(re.escape(i.name) + r"_\d+", n))
        else:
            out[i.name] = []
    return out


def check_instances(p, insts, pins, cell_names=None):
    """Problems (list of str): a planned obtick instance missing (an inverting clock driver may be
    there as its clones, routed_names) or of another master, a cell of the library never placed, a
    signal pin unconnected or not routed, a supply pin not on its net."""
    problems = []
    cell_names = set(cell_names if cell_names is not None else cells.CELLS)
    names = routed_names(p, {k: v["master"] for k, v in insts.items()})
    for i in p.insts:
        if not names[i.name]:
            problems.append(f"instance {i.name} ({i.cell}) missing from the routed block")
        for n in names[i.name]:
            got = insts[n]
            if got["master"] != i.cell:
                problems.append(f"instance {n} is {got['master']}, expected {i.cell}")
            elif got["status"] not in ("PLACED", "FIRM", "LOCKED", "FIXED"):
                problems.append(f"instance {n} is {got['status']}")
    placed = {v["master"] for v in insts.values()}
    for c in sorted(cell_names - placed):
        problems.append(f"cell {c} has no instance in the routed block")
    seen = {(q["inst"], q["pin"]) for q in pins}
    for i in p.insts:
        for n in names[i.name]:
            for pin in i.conns:
                if (n, pin) not in seen:
                    problems.append(f"pin {n}/{pin} has no net")
            for sup in ("VDD", "VSS"):
                if (n, sup) not in seen:
                    problems.append(f"supply pin {n}/{sup} missing from the odb report")
    for q in pins:
        if q["terms"] == -1:
            if q["net"] != q["pin"]:
                problems.append(f"supply pin {q['inst']}/{q['pin']} is on net {q['net']}, not {q['pin']}")
        elif q["net"] == "-" or q["terms"] < 2:
            problems.append(f"pin {q['inst']}/{q['pin']} is not connected (net {q['net']}, {q['terms']} terms)")
        elif not q["wired"]:
            problems.append(f"pin {q['inst']}/{q['pin']} net {q['net']} has no routed wire")
    return problems


def _metrics(run):
    """Cell count, area, utilisation from the ORFS final report metrics."""
    js = run.logs / "6_report.json"
    m = json.loads(js.read_text()) if js.exists() else {}
    out = {}
    for key, name in (("finish__design__instance__count", "instances"),
                      ("finish__design__instance__count__stdcell", "stdcells"),
                      ("finish__design__instance__area", "cell_area_um2"),
                      ("finish__design__instance__area__stdcell", "stdcell_area_um2"),
                      ("finish__design__instance__utilization", "utilisation"),
                      ("finish__design__die__area", "die_area_um2"),
                      ("finish__design__core__area", "core_area_um2")):
        if key in m:
            out[name] = m[key]
    return out


def _netlist_counts(vfile):
    """Instances by master in the routed Verilog (fillers excluded, they are not in the .v)."""
    counts = {}
    for m in re.finditer(r"^\s*(sg13g2_\w+|obt_\w+)\s+\S+\s*\(", Path(vfile).read_text(), re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


def filler_counts(cdl):
    """Instances per filler/decap master in the routed CDL (written by post.tcl)."""
    counts = {}
    for m in re.finditer(r"^X\S*\s.*?\b((?:%s)\w+)\s*$" % "|".join(FILLER_KINDS),
                         Path(cdl).read_text(), re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


def filler_problems(counts):
    return [f"the routed CDL has no {kind}* instance (FILL_CELLS)" for kind in FILLER_KINDS
            if not any(k.startswith(kind) for k in counts)]


def write_masters_cdl(out):
    kit_cdl = kit.stdcell() / "cdl" / "sg13g2_stdcell.cdl"
    ob = BUILD / "obtick.cdl"
    Path(out).write_text(kit_cdl.read_text() + "\n" + ob.read_text() + "\n")
    return Path(out)


def netlist_masters(path):
    """{instance: master} of the obtick instances of a routed Verilog netlist."""
    return dict((n, m) for m, n in re.findall(r"^\s*(obt_\w+)\s+(\S+)\s*\(", Path(path).read_text(), re.M))


STA_HANG_GUARD = 2 * 3600      # s, one sign-off OpenSTA run (it takes seconds): hang guard only, never a verdict


def sta_corner(run, corner, lib_dir, out_dir, sdc=SDC):
    """OpenSTA on the routed netlist with SPEF; returns the parsed result dict.  Each planned obtick
    instance is checked under its routed names (routed_names: an inverter's clones)."""
    p = plan()
    names = routed_names(p, netlist_masters(run.final["v"]))
    routed = [(i, n) for i in p.insts for n in (names[i.name] or [i.name])]   # a missing one stays named
    run_sta = rundir.fresh(out_dir)        # a run folder of its own: result.txt is this run's or missing
    out_dir = run_sta.folder
    kit_lib = kit.stdcell() / "lib" / f"sg13g2_stdcell_{CORNERS[corner]}.lib"
    env = dict(os.environ)
    env.update({
        "OBT_LIBS": f"{kit_lib} {lib_files(lib_dir)[corner]}",
        "OBT_NETLIST": str(run.final["v"]), "OBT_TOP": TOP,
        "OBT_SDC": str(sdc), "OBT_SPEF": str(spef_of(run, corner)),
        "OBT_INSTS": " ".join(n for _, n in routed),
        "OBT_CLOCK_PINS": " ".join(f"{n}/{i.clock_in}" for i, n in routed),
        "OBT_GEN_CLOCKS": " ".join(g[0] for g in p.gen_clocks),
        "OBT_OUT": str(out_dir / "result.txt"),
    })
    log = out_dir / "sta.log"
    with open(log, "w") as f:
        r = kit.run_guarded([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "sta.tcl")],
                            STA_HANG_GUARD, out_dir, env=env, stdout=f, stderr=subprocess.STDOUT)
    res_file = out_dir / "result.txt"
    if r.returncode or not res_file.exists():
        raise FlowError(f"OpenSTA ({corner}) failed rc={r.returncode}; see {log}")
    rundir.written(run_sta, res_file)
    pins, clocks = expected_sta(p, netlist_masters(run.final["v"]))
    return parse_sta(res_file.read_text(), str(res_file), pins, clocks)


def expected_sta(p=None, masters=None):
    """(pins, clocks) sign-off STA must time: every signal pin of every planned obtick instance under its routed
    names (routed_names; masters: {routed instance: master}, default the plan's own names), and the block's
    clock with one generated clock per divider clock output."""
    p = p or plan()
    names = routed_names(p, masters if masters is not None else {i.name: i.cell for i in p.insts})
    pins = {f"{n}/{pin}" for i in p.insts for n in (names[i.name] or [i.name]) for pin in cells.get(i.cell).pins}
    return pins, 1 + len(p.gen_clocks)


STA_KEYS = ("wns_setup", "wns_hold", "tns_setup", "tns_hold", "CLOCKS", "OBTICK_PINS")


def parse_sta(text, where="result.txt", pins=None, clocks=None):
    """The result lines of flow/sta.tcl.  FlowError (one line) when a line is not one of its kinds or its number
    does not parse, when a result line is missing (OBTICK_PINS is written last: a cut file has none), when no
    obtick pin was checked, or when a pin of `pins` (expected_sta) was not checked.  A clock count other than
    `clocks` is a problem of the result (the SDC lost a clock), not an unreadable file."""
    res = {"problems": [], "unconstrained": [], "pins": []}
    for k, line in enumerate(text.splitlines(), 1):
        f = line.split(None, 1)
        if not f:
            continue
        try:
            if f[0] in ("wns_setup", "wns_hold", "tns_setup", "tns_hold"):
                res[f[0]] = float(f[1])
            elif f[0] in ("CLOCKS", "OBTICK_PINS"):
                res[{"CLOCKS": "clocks", "OBTICK_PINS": "obtick_pins"}[f[0]]] = int(f[1])
            elif f[0] in ("PROBLEM", "UNCONSTRAINED", "PIN") and len(f) == 2:
                res[{"PROBLEM": "problems", "UNCONSTRAINED": "unconstrained", "PIN": "pins"}[f[0]]].append(f[1])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise FlowError(f"STA result {where} line {k} not understood: {line.strip()[:100]!r}") from None
    lost = [k for k in STA_KEYS if {"CLOCKS": "clocks", "OBTICK_PINS": "obtick_pins"}.get(k, k) not in res]
    if lost:
        raise FlowError(f"STA result {where} has no {', '.join(lost)} line (cut short, or OpenSTA stopped)")
    if not res["obtick_pins"] or not res["pins"]:
        raise FlowError(f"STA result {where}: no obtick pin was checked (OBTICK_PINS {res['obtick_pins']})")
    if res["obtick_pins"] != len(res["pins"]):
        raise FlowError(f"STA result {where}: OBTICK_PINS {res['obtick_pins']} but {len(res['pins'])} PIN lines")
    missing = sorted(set(pins or ()) - set(res["pins"]))
    if missing:
        said = f"; OpenSTA said: {res['problems'][0]}" if res["problems"] else ""
        raise FlowError(f"STA result {where}: {len(missing)} obtick pin(s) not checked: {', '.join(missing[:6])}{said}")
    if clocks is not None and res["clocks"] != clocks:
        res["problems"].append(f"{res['clocks']} clocks defined, the plan has {clocks} (the clock and one "
                               f"generated clock per divider clock output)")
    return res


LVSDB_XREF = r"""
import sys, klayout.db as db
l = db.LayoutVsSchematic(); l.read(sys.argv[1]); x = l.xref(); X = db.NetlistCrossReference
ok = (X.Match, X.MatchWithWarning)
def nm(a, b):
    return "/".join(str(o.expanded_name() if hasattr(o, "expanded_name") else o.name) if o else "-" for o in (a, b))
for cp in x.each_circuit_pair():
    if cp.status() in ok:
        continue
    print(f"circuit {nm(cp.first(), cp.second())}: {cp.status()}")
    for kind, it in (("net", x.each_net_pair), ("device", x.each_device_pair), ("instance", x.each_subcircuit_pair)):
        for q in it(cp):
            if q.status() not in ok:
                print(f"  {kind} {nm(q.first(), q.second())} (layout/schematic): {q.status()}")
"""


def block_lvs(gds, cdl, out):
    """Kit LVS (deep) of the routed block: (True | False | None, problem lines, mismatches or None).  A run
    that gives no verdict of its own (obtick/lvs.py: no log, no verdict line, one of an earlier run, a
    summary that disagrees) is None with one problem line: a failure, never a match."""
    from . import lvs
    try:
        lv = lvs.run(gds, cdl, TOP, out, deep=True)
    except (kit.KitError, rundir.RunDirError) as e:
        return None, [f"kit LVS gave no verdict: {e}"], None
    if lv["match"] is True:
        return True, [], None
    dbs = sorted(Path(out).glob("*.lvsdb"))
    mism = lvs_mismatches(dbs[0]) if dbs else ["no lvsdb written"]
    return False, ["kit LVS: netlists don't match: " + "; ".join(x.strip() for x in mism[:8])], mism


def lvs_mismatches(lvsdb, limit=40):
    """Unmatched circuits, nets, devices and instances of a kit LVS database (for the report)."""
    r = subprocess.run([kit.eda_python(), "-c", LVSDB_XREF, str(lvsdb)], capture_output=True, text=True)
    lines = (r.stdout or r.stderr).splitlines()
    return lines[:limit] + ([f"... {len(lines) - limit} more"] if len(lines) > limit else [])


def views_current(lib_dir):
    """Every cell of the registry is in the LEF, the merged GDS and CDL and every Liberty corner."""
    names = set(cells.CELLS)
    lef = set(re.findall(r"^MACRO (\S+)", LEF.read_text(), re.M))
    cdl = set(re.findall(r"^\.SUBCKT (\S+)", (BUILD / "obtick.cdl").read_text(), re.M | re.I))
    gds = set(re.findall(rb"obt_\w+", (BUILD / "obtick.gds").read_bytes()))
    gds = {g.decode() for g in gds}
    bad = []
    for what, have in (("lef/obtick.lef", lef), ("build/obtick.cdl", cdl), ("build/obtick.gds", gds)):
        if names - have:
            bad.append(f"{what} lacks {sorted(names - have)}")
    for corner, f in lib_files(lib_dir).items():
        have = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", f.read_text(), re.M))
        if names - have:
            bad.append(f"{f.name} lacks {sorted(names - have)}")
    if bad:
        raise FlowError("views out of date with the cell list (run `obtick build all` and the "
                        "Liberty generation): " + "; ".join(bad))


def input_hash(lib_dir):
    """Hash of everything the flow reads from the repo (to reuse a run in the tests)."""
    h = hashlib.sha256()
    for f in sorted([BLOCK_V, SDC, CONFIG, LEF, BUILD / "obtick.gds", BUILD / "obtick.cdl",
                     FLOW_DIR / "post.tcl", FLOW_DIR / "sta.tcl", FLOW_DIR / "dont_touch.tcl",
                     FLOW_DIR / "dont_touch_release.tcl", Path(__file__)]
                    + sorted(Path(lib_dir).glob("obtick_*.lib"))):
        h.update(str(f.name).encode())
        h.update(f.read_bytes() if f.exists() else b"<missing>")
    return h.hexdigest()


def run_flow(work=None, cores=None, lib_dir=None, stop_after=None, signoff_only=False, progress=print):
    """The whole flow; returns the result dict (also in WORK/result.json).
    signoff_only: keep the ORFS results already in WORK and redo only the sign-off steps."""
    t_all, t_wall = time.monotonic(), time.time()
    cores = cores or default_cores()
    lib_dir = Path(lib_dir or LIB_DIR).resolve()
    work = check_work(work or default_work())
    res = {"cores": cores, "lib_dir": str(lib_dir), "steps": {}, "problems": [],
           "provisional_lib": lib_dir != LIB_DIR.resolve(),
           "lib_corners": sorted(lib_files(lib_dir))}
    stale = gen(check=True)
    if stale:
        raise FlowError(f"stale generated files {[str(s.relative_to(ROOT)) for s in stale]}: "
                        f"run `obtick flow gen`")
    if not all((BUILD / f).exists() for f in ("obtick.gds", "obtick.cdl")) or not LEF.exists():
        from . import build
        build.build("all", progress=lambda s: None)
    views_current(lib_dir)
    run = Run(work)
    if signoff_only:
        if not run.final["odb"].exists():
            raise FlowError(f"signoff_only: no ORFS results in {run.work}")
        for f in ("result.json", "block.md"):      # a run that stops midway leaves no result of an earlier one
            (run.work / f).unlink(missing_ok=True)
        shutil.rmtree(run.signoff, ignore_errors=True)
        res["signoff_only"] = True
    elif run.work.exists():
        if any(run.work.iterdir()) and not (run.work / WORK_MARK).exists():
            raise FlowError(f"WORK_HOME {run.work} exists and is not an obtick flow folder "
                            f"(no {WORK_MARK}); not deleting it")
        shutil.rmtree(run.work)
    run.work.mkdir(parents=True, exist_ok=True)
    (run.work / WORK_MARK).write_text(str(ROOT) + "\n")
    res["signoff_run"] = rundir.fresh(run.signoff).id      # reusable() takes the result only with this mark
    res["input_hash"] = input_hash(lib_dir)
    masters = write_masters_cdl(run.signoff / "masters.cdl")

    def step(name, fn):
        t = time.monotonic()
        progress(f"[flow] {name} ...")
        out = fn()
        dt = round(time.monotonic() - t, 1)
        res["steps"][name] = dt
        progress(f"[flow] {name}: {dt} s")
        return out

    for s in ORFS_STEPS if not signoff_only else ():
        step(f"orfs_{s}", lambda s=s: _make(run, cores, lib_dir, masters, s, run.signoff / f"make_{s}.log"))
        if stop_after == s:
            return res
    touched = [str(p) for p in _walk_files(flow_home()) if p.stat().st_mtime > t_wall]
    res["flow_home_touched"] = touched[:20]
    if touched:
        res["problems"].append(f"files under $FLOW_HOME changed during the run: {touched[:5]}")

    # OR_SEED of flow/config.mk reaches OpenROAD through the environment of every ORFS sub-make
    res["or_seed"] = route_seed(run)
    if res["or_seed"] != config_value("OR_SEED"):
        res["problems"].append(f"detailed_route ran with -or_seed {res['or_seed']}, flow/config.mk sets "
                               f"OR_SEED={config_value('OR_SEED')} (see {run.logs / '5_2_route.log'})")

    try:
        res["route_violations"] = route_violations(run.reports / "5_route_drc.rpt", run.logs / "5_2_route.log")
    except FlowError as e:
        res["route_violations"] = None
        res["problems"].append(f"routing DRC: {e}")
    if res["route_violations"]:
        res["problems"].append(f"routing ends with {res['route_violations']} DRC violations")

    cdl = run.signoff / f"{TOP}.cdl"
    odb_rpt = run.signoff / "obtick_insts.txt"

    def post():
        env = dict(os.environ, OBT_ODB=str(run.final["odb"]), OBT_MASTERS=str(masters),
                   OBT_CDL=str(cdl), OBT_REPORT=str(odb_rpt))
        with open(run.signoff / "post.log", "w") as f:
            r = subprocess.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit",
                                str(FLOW_DIR / "post.tcl")], env=env, stdout=f, stderr=subprocess.STDOUT)
        if r.returncode or not cdl.exists() or not odb_rpt.exists():
            raise FlowError(f"openroad post.tcl failed rc={r.returncode}; see {run.signoff / 'post.log'}")
    step("cdl_and_pins", post)
    res["fillers"] = filler_counts(cdl)
    res["problems"] += filler_problems(res["fillers"])
    p = plan()
    insts, pins = parse_odb_report(odb_rpt)
    res["obtick_instances"] = {k: v["master"] for k, v in insts.items()}
    probs = check_instances(p, insts, pins)
    res["instance_problems"] = probs
    res["problems"] += probs

    from . import drc, lvs
    d = step("kit_drc", lambda: drc.run(run.final["gds"], TOP, run.signoff / "drc"))
    res["drc"] = {"errors": d["errors"], "rc": d["rc"]}
    if d["errors"] or d["rc"]:
        res["problems"].append(f"kit DRC: {d['errors']} (rc={d['rc']})")
    full_cdl = run.signoff / f"{TOP}_lvs.cdl"
    full_cdl.write_text(masters.read_text() + "\n" + cdl.read_text())
    res["lvs_match"], lvs_problems, mism = step("kit_lvs", lambda: block_lvs(run.final["gds"], full_cdl,
                                                                           run.signoff / "lvs"))
    res["problems"] += lvs_problems
    if mism is not None:
        res["lvs_mismatches"] = mism
    res["sta"] = {}
    for corner in STA_CORNERS:
        try:
            s = step(f"sta_{corner}", lambda c=corner: sta_corner(run, c, lib_dir, run.signoff / f"sta_{c}"))
        except (FlowError, rundir.RunDirError) as e:
            s = {"problems": [f"not signed off: {e}"], "unconstrained": []}
        res["sta"][corner] = s
        res["problems"] += [f"STA {corner}: {x}" for x in s["problems"]]
        res["problems"] += slack_problems(corner, s)
        res["problems"] += [f"STA {corner}: unconstrained obtick endpoint {x}" for x in s["unconstrained"]]
    res["metrics"] = _metrics(run)
    res["netlist_counts"] = _netlist_counts(run.final["v"])
    res["total_s"] = round(time.monotonic() - t_all, 1)
    res["ok"] = not res["problems"]
    (run.work / "result.json").write_text(json.dumps(res, indent=1))
    (run.work / "block.md").write_text(report_md(res))
    return res


def reusable(work, lib_dir=None):
    """The result of the last run in `work` when a test may take it instead of running the flow again: a full
    run (not sign-off only) with the real Liberty, of inputs that hash the same as now, finished (its total
    time stated), and its sign-off folder still that run's (the mark rundir.fresh wrote holds the id the
    result names, and the result is no older than it).  Else None: the flow runs again."""
    work = Path(work)
    prev, mark = work / "result.json", work / "signoff" / rundir.MARK
    if not prev.is_file() or not mark.is_file():
        return None
    try:
        old = json.loads(prev.read_text())
    except ValueError:
        return None
    if (old.get("input_hash") != input_hash(lib_dir or LIB_DIR) or old.get("signoff_only")
            or old.get("provisional_lib") or "total_s" not in old or not old.get("signoff_run")
            or mark.read_text().strip() != old["signoff_run"] or prev.stat().st_mtime < mark.stat().st_mtime):
        return None
    return old


def _walk_files(root):
    for dirpath, dirs, files in os.walk(root):
        for f in files:
            p = Path(dirpath) / f
            if not p.is_symlink():
                yield p


def summary(res):
    L = [f"obtick flow ({TOP}, NUM_CORES={res['cores']}, lib {res['lib_dir']}"
         + (", PROVISIONAL Liberty" if res.get("provisional_lib") else "") + ")"]
    for k, v in res["steps"].items():
        L.append(f"  {k:<16} {v:8.1f} s")
    if "total_s" in res:
        L.append(f"  {'total':<16} {res['total_s']:8.1f} s")
    m = res.get("metrics", {})
    if m:
        L.append("  " + ", ".join(f"{k} {v}" for k, v in m.items()))
    if "route_violations" in res:
        L.append(f"  routing DRC violations: {res['route_violations']}")
    if "drc" in res:
        L.append(f"  kit DRC (--no_density): {sum(res['drc']['errors'].values())} items {res['drc']['errors']}")
    if "lvs_match" in res:
        L.append(f"  kit LVS (deep): {'match' if res['lvs_match'] else 'MISMATCH' if res['lvs_match'] is False else 'NO VERDICT'}")
    for c, s in res.get("sta", {}).items():
        L.append(f"  STA {c}: WNS setup {s.get('wns_setup')} ns, hold {s.get('wns_hold')} ns, "
                 f"{s.get('clocks')} clocks, unconstrained obtick endpoints {len(s['unconstrained'])}")
    if "obtick_instances" in res:
        L.append(f"  obtick instances: {len(res['obtick_instances'])} "
                 f"({len(set(res['obtick_instances'].values()))} cells of {len(cells.CELLS)})")
    for pr in res.get("problems", []):
        L.append(f"  PROBLEM: {pr}")
    L.append("  RESULT: " + ("PASS" if res.get("ok") else "FAIL"))
    return "\n".join(L)


def report_md(res):
    """Markdown tables of a run (the numbers for reports/block.md)."""
    m, sta = res.get("metrics", {}), res.get("sta", {})
    counts = res.get("netlist_counts", {})
    ob = sum(v for k, v in counts.items() if k.startswith("obt_"))
    L = ["| item | value |", "|---|---|",
         f"| NUM_CORES | {res['cores']} |",
         f"| Liberty | {'PROVISIONAL ' if res.get('provisional_lib') else ''}{Path(res['lib_dir']).name}/ |",
         f"| instances (no fillers) | {m.get('instances')} ({ob} obtick, {sum(counts.values()) - ob} kit) |",
         f"| cell area | {m.get('cell_area_um2')} um2 |",
         f"| core / die area | {m.get('core_area_um2')} / {m.get('die_area_um2')} um2 |",
         f"| utilisation | {m.get('utilisation', 0) * 100:.1f} % |"]
    for c, s in sta.items():
        L.append(f"| worst slack {c} setup / hold | {s.get('wns_setup')} / {s.get('wns_hold')} ns |")
    L += [f"| routing DRC violations | {res.get('route_violations')} |",
          f"| kit DRC --no_density | {sum(res['drc']['errors'].values()) if 'drc' in res else '-'} items |",
          f"| kit LVS --run_mode=deep | {'match' if res.get('lvs_match') else 'MISMATCH' if res.get('lvs_match') is False else 'no verdict'} |",
          f"| problems | {len(res.get('problems', []))} |", "",
          "| step | seconds |", "|---|---|"]
    L += [f"| {k} | {v} |" for k, v in res["steps"].items()]
    L.append(f"| total | {res.get('total_s')} |")
    L += ["", "| cell | instances |", "|---|---|"]
    L += [f"| {k} | {v} |" for k, v in sorted(counts.items())]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------------------------

def _cmd(a):
    if a.action == "gen":
        stale = gen(check=a.check)
        for s in stale:
            print(("stale: " if a.check else "wrote: ") + str(s.relative_to(ROOT)))
        return 1 if (a.check and stale) else 0
    if a.action == "plan":
        p = plan()
        for i in p.insts:
            print(f"{i.name:<28} {i.cell:<14} " + " ".join(f"{k}={v}" for k, v in i.conns.items()))
        return 0
    res = run_flow(work=a.work, cores=a.cores, lib_dir=a.lib_dir, stop_after=a.stop_after,
                   signoff_only=a.signoff_only)
    print(summary(res))
    return 0 if res.get("ok") else 1


from . import cli  # noqa: E402


@cli.register
def add(sub):
    p = sub.add_parser("flow", help="ORFS block with every cell, kit DRC/LVS, OpenSTA (see flow/)")
    p.add_argument("action", choices=["run", "gen", "plan"], nargs="?", default="run")
    p.add_argument("--check", action="store_true", help="gen: fail if the generated files are stale")
    p.add_argument("--cores", type=int, default=None, help="NUM_CORES (default: $NUM_CORES, nproc in CI, else <=3)")
    p.add_argument("--work", default=None, help="WORK_HOME (default $OBTICK_FLOW_WORK, else obtick_flow_<hash> under the system "
                        "temp dir; refused inside the repo or $FLOW_HOME)")
    p.add_argument("--lib-dir", default=None, help="folder of obtick_<corner>.lib (default lib/)")
    p.add_argument("--stop-after", choices=ORFS_STEPS, default=None)
    p.add_argument("--signoff-only", action="store_true",
                   help="reuse the ORFS results in --work, redo CDL/DRC/LVS/STA")
    p.set_defaults(func=_cmd)
