"""`obtick synth`: synthesize a design with and without the obtick pass and compare.

Python is only the driver here.  The work is done by
  synth/synth.tcl      Yosys flow (kit-only or with the obtick pass),
  synth/patterns/*.v   the recognition patterns (Yosys `extract` needles),
  synth/obtick_map.v   techmap from recognised patterns to obtick cells,
  synth/simmodel.tcl   Yosys: flatten a netlist with cell models for simulation,
  synth/equiv.tcl      Yosys: miter of two simulation models -> AIGER,
  synth/sta.tcl        OpenSTA worst slack,
and Icarus Verilog for the cycle-by-cycle comparison.

Everything is written under build/synth/<top>/.
"""
import importlib
import json
import math
import random
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cli, corners, kit
from .build import BUILD
from .cells import CELLS, PENDING

ROOT = Path(__file__).resolve().parent.parent
SYNTH = ROOT / "synth"
OUT = BUILD / "synth"
LIB_DIR = ROOT / "lib"

# Pattern family -> the obtick cell it maps to.  A family is used only when its
# cell is in the obtick library (Liberty for the corner) and its pattern file exists.
FAMILIES = {"div2": "obt_div2_1", "div2r": "obt_div2r_1", "div2en": "obt_div2en_1", "dm23": "obt_dm23_1",
            "dm45": "obt_dm45_1"}
CLOCK_RE = re.compile(r"^(clk|clock|ck)(_?in|_i)?$", re.I)
RESET_RE = re.compile(r"^(rst|reset|res)(_?n|_?b|_ni)?$", re.I)
DEFAULT_PERIOD = 1.0          # ns


class SynthError(RuntimeError):
    pass


def _env():
    # yosys-abc hangs with a long TMPDIR and TERM unset/dumb: a short private TMPDIR (tempfile) and TERM set
    return kit.abc_env()


HANG_GUARD = 4 * 3600    # s, each yosys/yosys-abc/sta/iverilog/vvp run (seconds here): hang guard only, never a verdict
PDR_FRAMES = 1000        # pdr -F, a count (same verdict on any machine): the project's miters prove within 33 frames
PDR_CONFLICTS = 20000    # pdr -C, conflicts per SAT call (a count): the project's miters need at most 200


def _run(cmd, log: Path, env=None, guard=HANG_GUARD, outputs=()):
    """Run a tool into `log`; returns the log's text.  `outputs`: files this run must write (removed first, so
    that a file of an earlier run is never read as this run's); a missing one is a SynthError."""
    log.parent.mkdir(parents=True, exist_ok=True)
    for o in outputs:
        Path(o).unlink(missing_ok=True)
    with open(log, "w") as f:
        p = kit.run_guarded(cmd, guard, log.parent, stdout=f, stderr=subprocess.STDOUT, env=env or _env(),
                            cwd=log.parent)
    text = log.read_text(errors="replace")
    if p.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise SynthError(f"{Path(cmd[0]).name} failed (see {log}):\n{tail}")
    missing = [Path(o).name for o in outputs if not Path(o).is_file()]
    if missing:
        raise SynthError(f"{Path(cmd[0]).name} exited 0 but wrote no {', '.join(missing)} (see {log})")
    return text


# --------------------------------------------------------------------------- libraries

def kit_liberty(corner: str) -> Path:
    p = kit.stdcell() / "lib" / f"sg13g2_stdcell_{corners.get(corner).stem}.lib"
    if not p.exists():
        raise kit.KitError(f"kit Liberty missing: {p}")
    return p


def obtick_liberty(corner: str):
    p = LIB_DIR / f"obtick_{corners.get(corner).stem}.lib"
    return p if p.exists() else None


def liberty_cells(path: Path):
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", Path(path).read_text(), re.M))


def registry(pending=False):
    """Cell name -> CellDef: the delivered cells (obtick.cells.CELLS) and, with
    `pending`, also the written-but-not-delivered cells (obtick.cells.PENDING, rows of unmet.toml),
    whose behavioural models define their function before any layout or Liberty."""
    cells = dict(CELLS)
    if pending:
        for n, c in PENDING.items():
            cells.setdefault(n, c)
    return cells


def _write_models(path: Path, cells) -> Path:
    from .views import verilog
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "".join(verilog.render(c) for c in cells)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def cell_models(out: Path, pending=False) -> Path:
    """Behavioural Verilog of every obtick cell (the project's simulation models)."""
    return _write_models(out / ("obtick_cells_pending.v" if pending else "obtick_cells.v"),
                         registry(pending).values())


def available_cells(corner: str, pending=False):
    """obtick cells the pass may map to at this corner.

    Normal use: the delivered cells that are in the obtick Liberty of the corner
    (all delivered cells if there is no obtick Liberty at all: Verilog views,
    area and timing n/a).  With `pending`, every cell of registry(pending=True)
    is usable; those without Liberty are read as Verilog views, so recognition
    and equivalence can be checked before their Liberty exists, but the area
    and slack of a netlist that uses them are reported as n/a, never guessed."""
    lib = obtick_liberty(corner)
    cells = set(CELLS)
    if lib is not None:
        cells &= liberty_cells(lib)
    if pending:
        cells |= set(registry(True))
    return cells


def liberty_cell_set(corner: str):
    lib = obtick_liberty(corner)
    return liberty_cells(lib) if lib is not None else set()


def families(cells):
    return [f for f, c in FAMILIES.items() if c in cells and (SYNTH / "patterns" / f"{f}.v").exists()]


# --------------------------------------------------------------------------- yosys

@dataclass
class Netlist:
    mode: str
    path: Path
    json: Path
    cells: int = 0
    area: float = None
    by_type: dict = field(default_factory=dict)
    pending: bool = False                           # pending cells usable as Verilog views
    mapped: list = field(default_factory=list)      # (register net, obtick cell type, instance)
    flops: dict = field(default_factory=dict)       # instance -> pre-extraction flop cells
    sta: dict = field(default_factory=dict)
    guarded: list = field(default_factory=list)     # registers the timing guard left to kit flops


def _obt_types(net: Netlist):
    return {t for t in net.by_type if t.startswith("obt_")}


def _ports(jpath: Path, top: str):
    mod = json.loads(Path(jpath).read_text())["modules"][top]
    return {n: (p["direction"], len(p["bits"])) for n, p in mod["ports"].items()}


def _netnames(mod):
    names = {}
    for n, w in mod["netnames"].items():
        hidden = w.get("hide_name", 0)
        for k, b in enumerate(w["bits"]):
            if isinstance(b, int):
                nm = n if len(w["bits"]) == 1 else f"{n}[{k + w.get('offset', 0)}]"
                # prefer public names, then hierarchical ones (after flattening),
                # then the latest declaration: a reg is declared after the ports
                # it drives, so this picks the register's own name
                m = re.search(r":(\d+)\.", w.get("attributes", {}).get("src", ""))
                rank = (hidden, "." not in n, -int(m.group(1)) if m else 0)
                if b not in names or rank < names[b][1]:
                    names[b] = (nm, rank)
    return {b: v[0] for b, v in names.items()}


def _mapped(stem: Path, top: str, flops=None):
    """[(registers replaced, obtick cell type, instance)] from the extract matches in
    the Yosys log, the pre-extraction netlist (register names = their Q nets) and the
    final netlist (cell types).  `flops`, if given, receives instance -> the
    pre-extraction flop cells it replaced."""
    flops = {} if flops is None else flops
    pre, log, final = Path(f"{stem}.pre.json"), Path(f"{stem}.yosys.log"), Path(f"{stem}.json")
    if not pre.exists():
        return []
    mod = json.loads(pre.read_text())["modules"][top]
    names = _netnames(mod)
    cells = mod["cells"]
    fmod = json.loads(final.read_text())["modules"][top]
    out = []
    for block in re.findall(r"Match #\d+: \(needle_\S+ in haystack_\S+\)\n(.*?)new cell: (\S+)",
                            log.read_text(), re.S):
        body, new = block
        m = re.search(r"\$(\d+)$", new)
        new = f"obt_x{m.group(1)}" if m else new      # renamed so in synth.tcl
        regs = []
        for hay in re.findall(r"^\s+\S+ -> (\S+)", body, re.M):
            c = cells.get(hay)
            if c and c["type"].startswith("$_") and "Q" in c["connections"] and "DFF" in c["type"]:
                regs.append(names.get(c["connections"]["Q"][0], "?"))
                flops.setdefault(new, []).append(hay)
        typ = fmod["cells"].get(new, {}).get("type", "?")
        out.append((", ".join(sorted(regs, key=_natural)), typ, new))
    return sorted(out, key=lambda r: (_natural(r[0]), r[1]))


def _natural(s):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", s)]


def yosys_synth(design, top, mode, corner, out: Path, period=DEFAULT_PERIOD, mapfile=None,
                exclude=(), pending=False) -> Netlist:
    for old in out.glob(f"{top}_{mode}.*"):
        old.unlink()              # nothing stale (e.g. a .pre.json of an earlier run) is read back
    kitlib = kit_liberty(corner)
    obtlib = obtick_liberty(corner)
    cells = available_cells(corner, pending)
    libcells = liberty_cell_set(corner)
    # cell views: the obtick Liberty, and the Verilog models of every other usable cell
    nolib = [c for n, c in registry(pending).items() if n in cells and n not in libcells]
    views = ([str(obtlib)] if obtlib else []) + \
        ([str(_write_models(out / f"{top}_{mode}.views.v", nolib))] if nolib else [])
    stem = out / f"{top}_{mode}"
    env = _env()
    env.update({
        "OBT_MODE": mode, "OBT_TOP": top, "OBT_KIT_LIB": str(kitlib), "OBT_OUT": str(stem),
        "OBT_DESIGN": " ".join(str(Path(d).resolve()) for d in design),
        "OBT_CELL_LIBS": " ".join(views),
        "OBT_FAMILIES": " ".join(families(cells)) if mode == "obtick" else "",
        "OBT_MAP": str(Path(mapfile).resolve()) if mapfile else "",
        "OBT_ABC_D": str(int(round(period * 1000))),
    })
    if exclude:
        sel = out / f"{top}_{mode}.exclude.sel"
        sel.write_text("".join(f"{top}/{c}\n" for c in sorted(exclude)))
        env["OBT_EXCLUDE"] = str(sel)
    _run([kit.tool("yosys"), "-q", "-l", f"{stem}.yosys.log", "-c", str(SYNTH / "synth.tcl")],
         out / f"{top}_{mode}.yosys.out", env=env, outputs=[f"{stem}.v", f"{stem}.json", f"{stem}.stat.txt"])
    n = Netlist(mode, Path(f"{stem}.v"), Path(f"{stem}.json"), pending=pending)
    stat = Path(f"{stem}.stat.txt").read_text()
    m = re.search(r"Chip area for (?:top )?module '\\?\S+':\s*([\d.]+)", stat)
    mod = json.loads(n.json.read_text())["modules"][top]
    for c in mod["cells"].values():
        n.by_type[c["type"]] = n.by_type.get(c["type"], 0) + 1
    # area only when every cell has a Liberty area: n/a rather than a partial sum
    if m and "is unknown" not in stat and not (_obt_types(n) - libcells):
        n.area = float(m.group(1))
    n.cells = sum(n.by_type.values())
    n.mapped = _mapped(stem, top, n.flops)
    return n


# --------------------------------------------------------------------------- STA

def sta(net: Netlist, top, clock, period, corner, slack_below=None):
    libs = [str(kit_liberty(corner))]
    obtlib = obtick_liberty(corner)
    if _obt_types(net):
        missing = _obt_types(net) - liberty_cell_set(corner)
        if missing:
            return {"slack": None, "hold": None, "note": f"no Liberty for {', '.join(sorted(missing))}"}
        libs.append(str(obtlib))
    env = _env()
    env.update({"OBT_LIBS": " ".join(libs), "OBT_NETLIST": str(net.path), "OBT_TOP": top,
                "OBT_CLOCK": clock, "OBT_PERIOD": f"{period:g}",
                "OBT_SLACK_BELOW": "" if slack_below is None else f"{slack_below:.5f}"})
    log = net.path.with_suffix(f".sta_{corner}.log")
    text = _run([kit.tool("sta"), "-no_splash", "-exit", str(SYNTH / "sta.tcl")], log, env=env)
    res = parse_sta(text, log)
    below = text.split("obtick: paths below", 1)
    res["on_paths_below"] = set(re.findall(r"\b(obt_x\d+)/", below[1])) if len(below) == 2 else set()
    # nets on those paths that a cell drives (not a port: loading a port costs no delay here)
    res["nets_below"] = set(re.findall(r"^.*\)\n\s+(\S+) \(net\)$", below[1].replace("(in)\n", "(in)\n!"),
                                       re.M)) if len(below) == 2 else set()
    return res


def parse_sta(text, log="the OpenSTA log"):
    """The numbers of one synth/sta.tcl run: {'log', 'slack', 'hold', 'generated', 'endpoints', 'pulse'}.
    SynthError (one line, naming `log`) on an OpenSTA error, a result line missing or not a number (a log cut
    short), no endpoint at all, or an endpoint (register data pin, output port) that no timed path ends at:
    a slack is read only when every endpoint it should cover was timed."""
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        raise SynthError(f"OpenSTA reported an error (see {log})")
    res = {"log": log}
    for key, head in (("generated", "obtick: generated clocks"), ("slack", "obtick: worst slack max"),
                      ("hold", "obtick: worst slack min"), ("endpoints", "obtick: endpoints timed")):
        got = re.findall(rf"^{head} (.+)$", text, re.M)
        if len(got) != 1:
            raise SynthError(f"OpenSTA log {Path(log).name}: {len(got)} '{head}' lines, not one "
                             f"(cut short, or OpenSTA stopped)")
        res[key] = got[0].strip()
    m = re.fullmatch(r"(\d+) of (\d+)", res["endpoints"])
    if not m:
        raise SynthError(f"OpenSTA log {Path(log).name}: endpoint count not understood: {res['endpoints']!r}")
    timed, total = int(m.group(1)), int(m.group(2))
    untimed = re.findall(r"^obtick: untimed endpoint (\S+)$", text, re.M)
    if total == 0:
        raise SynthError(f"OpenSTA log {Path(log).name}: no endpoint (register data pin or output) to time")
    if timed != total or untimed:
        raise SynthError(f"OpenSTA log {Path(log).name}: {total - timed} of {total} endpoints not timed "
                         f"({', '.join(untimed[:4]) or 'not named'})")
    res["endpoints"] = total
    try:
        res["generated"] = int(res["generated"])
        res["slack"], res["hold"] = float(res["slack"]), float(res["hold"])
    except ValueError:
        raise SynthError(f"OpenSTA log {Path(log).name}: a result is not a number (slack {res['slack']}, "
                         f"hold {res['hold']}, generated clocks {res['generated']})") from None
    if not all(math.isfinite(res[k]) for k in ("slack", "hold")):
        raise SynthError(f"OpenSTA log {Path(log).name}: worst slack {res['slack']} / {res['hold']}: no path timed")
    # pulse-width / period checks (report_check_types): the worst of them too
    pw = [float(x) for x in re.findall(r"^(?!.*slack).*\s(-?\d+\.\d+)\s+\((?:MET|VIOLATED)\)\s*$", text, re.M)]
    res["pulse"] = min(pw) if pw else None
    return res


# --------------------------------------------------------------------------- equivalence

def sim_model(net: Netlist, top, corner, name: str, tag: str) -> Path:
    """Flat simulation model: kit cells from the kit Liberty functions, obtick
    cells from their Verilog models, every flop starting at 0."""
    out = net.path.parent / f"{top}_{tag}.sim.v"
    env = _env()
    env.update({"OBT_KIT_LIB": str(kit_liberty(corner)),
                "OBT_MODELS": str(cell_models(net.path.parent, net.pending)),
                "OBT_NETLIST": str(net.path), "OBT_TOP": top, "OBT_NAME": name, "OBT_OUT": str(out)})
    _run([kit.tool("yosys"), "-q", "-c", str(SYNTH / "simmodel.tcl")], out.with_suffix(".log"), env=env,
         outputs=[out])
    return out


def detect_ports(ports, clock=None, reset=None):
    ins = [n for n, (d, w) in ports.items() if d == "input"]
    if clock is None:
        cands = [n for n in ins if CLOCK_RE.match(n) and ports[n][1] == 1]
        if len(cands) != 1:
            raise SynthError(f"cannot tell the clock port among {ins}: give --clock")
        clock = cands[0]
    if clock not in ins:
        raise SynthError(f"clock port '{clock}' is not an input of the design")
    if reset is None:
        cands = [n for n in ins if RESET_RE.match(n) and ports[n][1] == 1]
        reset = cands[0] if len(cands) == 1 else None
    reset = reset or None
    active_low = bool(reset and re.search(r"(n|b|ni)$", reset, re.I))
    data = [n for n in ins if n not in (clock, reset)]
    outs = [n for n, (d, w) in ports.items() if d == "output"]
    return clock, reset, active_low, data, outs


def testbench(top, ports, gold, gate, clock, reset, active_low, data, outs, cycles, seed, hold):
    """Cycle-by-cycle comparison of two models of `top` (module names gold/gate).

    Stimulus, in order: reset (if any) for 4 cycles; every value of the data
    inputs held `hold` cycles (when they are 12 bits or fewer); then the rest
    of `cycles` in three equal parts: random data every cycle, random data
    held 1..40 cycles, random data held 50..3000 cycles each followed by a
    2-cycle reset pulse (asserted between clock edges, asynchronously).  Data
    change 3 time units before the rising edge.  Outputs are compared 3 units
    after the rising edge and 4 units after the falling edge of every cycle
    (from the first reset release on, or from cycle 0 without reset); any X or
    Z in either model fails.
    """
    rnd = random.Random(seed)
    w = {n: ports[n][1] for n in ports}
    dw = sum(w[n] for n in data)
    steps = []          # (cycles, data value or None, reset asserted)
    if reset:
        steps.append((4, 0, True))
    if dw and dw <= 12:
        for v in range(1 << dw):
            steps.append((hold, v, False))
    n = sum(s[0] for s in steps)
    rest = max(cycles - n, 0)
    a, b = rest // 3, rest // 3
    for _ in range(a):
        steps.append((1, rnd.getrandbits(dw) if dw else 0, False))
    left = b
    while left > 0:
        k = min(left, rnd.randint(1, 40))
        steps.append((k, rnd.getrandbits(dw) if dw else 0, False))
        left -= k
    left = rest - a - b
    while left > 0:
        k = min(left, rnd.randint(50, 3000))
        steps.append((k, rnd.getrandbits(dw) if dw else 0, False))
        left -= k
        if reset and left > 0:
            steps.append((2, rnd.getrandbits(dw) if dw else 0, True))
            left -= 2
    rl = "1'b0" if active_low else "1'b1"
    rh = "1'b1" if active_low else "1'b0"
    decl = [f"  reg {clock} = 1'b0;"]
    if reset:
        decl.append(f"  reg {reset} = {rl};")
    for n_ in data:
        decl.append(f"  reg [{w[n_] - 1}:0] {n_} = 0;")
    for n_ in outs:
        decl.append(f"  wire [{w[n_] - 1}:0] {n_}_g, {n_}_m;")
    conn_g = ", ".join([f".{p}({p})" for p in [clock] + ([reset] if reset else []) + data] +
                       [f".{p}({p}_g)" for p in outs])
    conn_m = conn_g.replace("_g)", "_m)")
    og = "{" + ", ".join(f"{p}_g" for p in outs) + "}"
    om = "{" + ", ".join(f"{p}_m" for p in outs) + "}"
    # data vector (MSB first in the order of `data`)
    dvec = "{" + ", ".join(data) + "}" if data else None
    body = []
    for k, v, r in steps:
        body.append(f"    step({k}, {dw if dw else 1}'d{v}, {1 if r else 0});")
    checked = "1'b1" if not reset else "armed"
    return f"""`timescale 1ns/1ps
module tb;
{chr(10).join(decl)}
  reg armed = {"1'b0" if reset else "1'b1"};
  integer cyc = 0, errors = 0, xs = 0, compared = 0;
  {gold} g ({conn_g});
  {gate} m ({conn_m});
  task check;
    begin
      if ({checked}) begin
        compared = compared + 1;
        if ((^{og} === 1'bx) || (^{om} === 1'bx)) begin
          xs = xs + 1;
          if (xs <= 5) $display("X at cycle %0d: gold %b mapped %b", cyc, {og}, {om});
        end else if ({og} !== {om}) begin
          errors = errors + 1;
          if (errors <= 5) $display("MISMATCH at cycle %0d: gold %b mapped %b", cyc, {og}, {om});
        end
      end
    end
  endtask
  task step(input integer n, input [{max(dw, 1) - 1}:0] v, input r);
    integer i;
    begin
      for (i = 0; i < n; i = i + 1) begin
        #2;
        {f"{dvec} = v;" if dvec else ""}
        {f"if (r) {reset} = {rl};" if reset else ""}
        #3 {clock} = 1'b1;
        #2;
        {f"if (!r && {reset} === {rl}) begin {reset} = {rh}; armed = 1'b1; end" if reset else ""}
        #1 check;
        #2 {clock} = 1'b0;
        #4 check;
        #1 ;
        cyc = cyc + 1;
      end
    end
  endtask
  initial begin
{chr(10).join(body)}
    $display("RESULT cycles=%0d compared=%0d mismatches=%0d x=%0d", cyc, compared, errors, xs);
    $finish;
  end
endmodule
"""


@dataclass
class Check:
    name: str
    ok: bool
    detail: str


def icarus_check(top, ports, gold_model, gate_model, gold, gate, out: Path, clock, reset, active_low,
                 data, outs, cycles, seed=1, hold=80, extra=()):
    tb = out / f"{top}_tb_{gold}_{gate}.v"
    tb.write_text(testbench(top, ports, gold, gate, clock, reset, active_low, data, outs, cycles, seed, hold))
    exe = tb.with_suffix(".vvp")
    _run([kit.tool("iverilog"), "-g2012", "-o", str(exe), str(tb), str(gold_model), str(gate_model), *extra],
         tb.with_suffix(".iverilog.log"), outputs=[exe])
    text = _run([kit.tool("vvp"), "-n", str(exe)], tb.with_suffix(".vvp.log"))
    return icarus_verdict(text, cycles)


def icarus_verdict(text, cycles=None):
    """The verdict of one Icarus comparison from its output: only one RESULT line with at least `cycles` cycles
    run (when given), at least one compare, no mismatch and no X passes; no RESULT line fails."""
    got = re.findall(r"^RESULT cycles=(\d+) compared=(\d+) mismatches=(\d+) x=(\d+)$", text, re.M)
    if len(got) != 1:
        return Check("icarus", False, f"{len(got)} RESULT lines in the simulation output, not one")
    cyc, comp, mis, xs = map(int, got[0])
    lines = [l for l in text.splitlines() if l.startswith(("MISMATCH", "X at"))][:3]
    short = cycles is not None and cyc < cycles
    ok = mis == 0 and xs == 0 and comp > 0 and not short
    det = f"{cyc} cycles{f' of {cycles}' if short else ''}, {comp} compares, {mis} mismatches, {xs} X"
    return Check("icarus", ok, det + ("; " + "; ".join(lines) if lines else ""))


def formal_check(top, gold_model, gate_model, out: Path, frames=PDR_FRAMES, conflicts=PDR_CONFLICTS):
    """Sequential equivalence from the all-zero state, every input sequence
    (clock and reset are free inputs, clk2fflogic): miter -> AIGER -> yosys-abc pdr,
    bounded by `frames` time frames and `conflicts` per SAT call.  Only "Property proved" passes;
    a counter-example or an undecided run (a bound reached) fails."""
    aig = out / f"{top}_miter.aig"
    env = _env()
    env.update({"OBT_GOLD": str(gold_model), "OBT_GATE": str(gate_model), "OBT_TOP": top, "OBT_OUT": str(aig)})
    _run([kit.tool("yosys"), "-q", "-c", str(SYNTH / "equiv.tcl")], out / f"{top}_miter.log", env=env,
         outputs=[aig])
    log = out / f"{top}_pdr.log"
    text = _run([kit.tool("yosys-abc"), "-c", f"read_aiger {aig}; strash; pdr -F {frames} -C {conflicts}"], log)
    return formal_verdict(text, aig)


def formal_verdict(text, aig=None):
    """The verdict of one pdr run from yosys-abc's output: it passes only when it read the miter (`aig`, when
    given, named on its command line), read it without an error, and says "Property proved" and nothing
    that contradicts it; a counter-example, an error or an undecided run (a bound reached, the output cut)
    fails."""
    head = re.search(r'^=+ ABC command line "read_aiger (\S+);', text, re.M)
    if head is None or (aig is not None and head.group(1) != str(aig)):
        return Check("formal", False, f"pdr: the output does not start with the command that reads "
                                      f"{Path(aig).name if aig else 'the miter'} (not this run's, or cut)")
    if re.search(r"^\*\* cmd error|^error|cannot open|error reading", text, re.M | re.I):
        return Check("formal", False, "pdr: yosys-abc reported an error reading the miter")
    proved = re.search(r"^Property proved", text, re.M)
    cex = re.search(r"Output \d+ of miter .* was asserted|asserted in frame|Counter-example", text, re.I)
    if proved and not cex:
        return Check("formal", True, "pdr: property proved (miter outputs never differ)")
    if cex:
        return Check("formal", False, "pdr: counter-example found")
    last = text.strip().splitlines()[-1] if text.strip() else "no output"
    limit = re.search(r"^Reached .*$", text, re.M)
    return Check("formal", False, "pdr: undecided (" + (limit.group(0) + " " if limit else "") + last + ")")


# --------------------------------------------------------------------------- driver

@dataclass
class Result:
    top: str
    corner: str
    period: float
    clock: str
    kit: Netlist
    obt: Netlist
    checks: list
    unavailable: dict = field(default_factory=dict)  # family -> cell the pass could not use here


def run(design, top=None, corner="typ", period=DEFAULT_PERIOD, compare=True, clock=None, reset=None,
        mapfile=None, check=True, formal=True, cycles=None, seed=1, hold=80, out=None, guard=True,
        pending=False):
    design = [Path(d) for d in (design if isinstance(design, (list, tuple)) else [design])]
    for d in design:
        if not d.exists():
            raise SynthError(f"design file not found: {d}")
    top = top or guess_top(design)
    corners.get(corner)
    outdir = (Path(out) if out else OUT / top).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    modes = ["kit", "obtick"] if compare else ["obtick"]
    cell_models(outdir, pending)  # written once here, before the parallel runs read it
    with ThreadPoolExecutor(2) as ex:
        futs = {m: ex.submit(yosys_synth, design, top, m, corner, outdir, period, mapfile, (), pending)
                for m in modes}
        nets = {m: f.result() for m, f in futs.items()}
    ports = _ports(nets["obtick"].json, top)
    clock, reset, active_low, data, outs = detect_ports(ports, clock, reset)
    with ThreadPoolExecutor(2) as ex:
        futs = {m: ex.submit(sta, n, top, clock, period, corner) for m, n in nets.items()}
        for m, f in futs.items():
            nets[m].sta = f.result()
    if compare and guard:
        nets["obtick"] = timing_guard(nets["kit"], nets["obtick"], design, top, corner, outdir, period, mapfile,
                                      clock, pending)
    checks = []
    if compare and check:
        gold = sim_model(nets["kit"], top, corner, f"{top}_kit", "kit")
        gate = sim_model(nets["obtick"], top, corner, f"{top}_obtick", "obtick")
        if cycles is None:
            cycles = default_cycles(ports, outs)
        checks.append(icarus_check(top, ports, gold, gate, f"{top}_kit", f"{top}_obtick", outdir, clock, reset,
                                   active_low, data, outs, cycles, seed, hold))
        if reset:
            checks.append(kit_model_check(nets, top, ports, outdir, clock, reset, active_low, data, outs,
                                          cycles, seed, hold))
        if formal:
            checks.append(formal_check(top, gold, gate, outdir))
    usable = available_cells(corner, pending)
    missing = {f: c for f, c in FAMILIES.items() if c not in usable}
    return Result(top, corner, period, clock, nets.get("kit"), nets["obtick"], checks, missing)


def guess_top(design):
    """The module named like the first file, else the one module no other module instantiates."""
    text = "\n".join(Path(d).read_text() for d in design)
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    mods = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if design[0].stem in mods:
        return design[0].stem
    used = {m for m in mods if re.search(rf"^\s*{m}\s+(#\s*\(.*?\)\s*)?\w+\s*\(", text, re.M | re.S)}
    tops = [m for m in mods if m not in used]
    if len(tops) != 1:
        raise SynthError(f"cannot tell the top module among {mods}: give --top")
    return tops[0]


GUARD_ROUNDS = 20


def timing_guard(kit_net, obt, design, top, corner, outdir, period, mapfile, clock, pending=False):
    """Keep the worst setup slack no worse than the shipped-only netlist's.

    While the mapped netlist's worst slack is below the kit one's, every
    obtick instance on a path (data or expanded clock path) whose slack is
    below the kit's worst slack is undone: its registers are excluded from the
    pass and the design is synthesized again.  If no obtick instance is on
    those paths, every match is undone, which is the shipped-only flow; so the
    loop ends with a netlist no slower than the shipped-only one."""
    ks = kit_net.sta.get("slack")
    excluded, guarded = set(), []
    for _ in range(GUARD_ROUNDS):
        os_ = obt.sta.get("slack")
        if ks is None or os_ is None or os_ >= ks - 1e-9 or not obt.flops:
            break
        res = sta(obt, top, clock, period, corner, slack_below=ks - 5e-5)
        # obtick instances on those paths; else those loading a net of them (their
        # input capacitance slows a kit cell on the path); else every match
        culprits = (res["on_paths_below"] & set(obt.flops)
                    or loading(obt, res["nets_below"]) & set(obt.flops)
                    or set(obt.flops))
        for net, typ, inst in obt.mapped:
            if inst in culprits:
                guarded.append((net, typ))
                excluded.update(obt.flops[inst])
        obt = yosys_synth(design, top, "obtick", corner, outdir, period, mapfile, exclude=excluded,
                          pending=pending)
        obt.sta = sta(obt, top, clock, period, corner)
    os_ = obt.sta.get("slack")
    if ks is not None and os_ is not None and os_ < ks - 1e-9 and obt.flops:
        raise SynthError(f"timing guard did not converge in {GUARD_ROUNDS} rounds")
    obt.guarded = guarded
    return obt


def loading(net: Netlist, nets):
    """obtick instances of the written netlist with an input on one of `nets`."""
    text = net.path.read_text()
    cells = registry(net.pending)
    out = set()
    for typ, inst, body in re.findall(r"^\s*(obt_\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        for pin, sig in re.findall(r"\.(\w+)\(\s*\\?([^()]*?)\s*\)", body):
            if sig in nets and cells[typ].pins.get(pin) == "input":
                out.add(inst)
    return out


def default_cycles(ports, outs):
    """Long enough for the slowest output of a ripple chain to toggle twice
    (2 * 2^n cycles for n output bits, n <= 16), at least 20000."""
    nout = sum(ports[o][1] for o in outs)
    return max(20000, 2 * (1 << min(nout, 16)) + 2000)


def kit_model_check(nets, top, ports, outdir, clock, reset, active_low, data, outs, cycles, seed, hold):
    """The same comparison on the netlists themselves, with the kit's own
    Verilog (UDP) models and the obtick models: starts in X, compared from the
    first reset on."""
    sc = kit.stdcell() / "verilog"
    models = [sc / "sg13g2_stdcell.v", sc / "sg13g2_udp.v", cell_models(outdir, nets["obtick"].pending)]
    renamed = []
    for m, n in nets.items():
        p = outdir / f"{top}_{m}.net_renamed.v"
        txt = n.path.read_text()
        txt = re.sub(rf"^module\s+{re.escape(top)}\b", f"module {top}_{m}_net", txt, flags=re.M)
        p.write_text(txt)
        renamed.append(p)
    c = icarus_check(top, ports, renamed[0], renamed[1], f"{top}_kit_net", f"{top}_obtick_net", outdir, clock,
                     reset, active_low, data, outs, cycles, seed, hold, extra=[str(x) for x in models])
    c.name = "icarus-kit-models"
    return c


def _f(x, nd=3):
    return "n/a" if x is None else f"{x:.{nd}f}"


def table(res: Result) -> str:
    k, o = res.kit, res.obt
    rows = [("", "shipped cells only", "with obtick pass")]
    rows.append(("cells", str(k.cells) if k else "-", str(o.cells)))
    rows.append(("area (um^2)", _f(k.area if k else None, 2), _f(o.area, 2)))
    rows.append((f"worst setup slack (ns) @ {res.period:g} ns", _f(k.sta.get("slack") if k else None),
                 _f(o.sta.get("slack"))))
    rows.append(("worst hold slack (ns)", _f(k.sta.get("hold") if k else None), _f(o.sta.get("hold"))))
    rows.append(("worst pulse-width/period slack (ns)", _f(k.sta.get("pulse") if k else None),
                 _f(o.sta.get("pulse"))))
    if o.sta.get("note"):
        rows.append(("obtick STA", "", o.sta["note"]))
    rows.append(("netlist", str(_rel(k.path)) if k else "-", str(_rel(o.path))))
    w0 = max(len(r[0]) for r in rows)
    w1 = max(len(r[1]) for r in rows)
    lines = [f"obtick synth {res.top}: corner {corners.get(res.corner).describe()}, clock {res.clock} "
             f"period {res.period:g} ns"]
    for r in rows:
        lines.append(f"  {r[0]:<{w0}}  {r[1]:<{w1}}  {r[2]}")
    if o.mapped:
        lines.append(f"  mapped registers ({len(o.mapped)}):")
        by = {}
        for net, typ, inst in o.mapped:
            by.setdefault(typ, []).append("{" + net + "}" if "," in net else net)
        for typ, nets in sorted(by.items()):
            lines.append(f"    {typ}: {', '.join(nets)}")
    else:
        lines.append("  mapped registers: none")
    if res.unavailable:
        lines.append("  not mapped here, cell not in the library at this corner: "
                     + ", ".join(f"{f} ({c})" for f, c in res.unavailable.items()))
    if o.guarded:
        lines.append(f"  left to kit flops by the timing guard ({len(o.guarded)}): "
                     + ", ".join(f"{{{n}}} ({t})" for n, t in o.guarded))
    for c in res.checks:
        lines.append(f"  equivalence {c.name}: {'PASS' if c.ok else 'FAIL'} ({c.detail})")
    verdict = verdicts(res)
    if verdict:
        lines.append("  " + "; ".join(f"{k_}: {'yes' if v else 'NO'}" for k_, v in verdict.items()))
    return "\n".join(lines)


def verdicts(res: Result):
    k, o = res.kit, res.obt
    if k is None:
        return {}
    v = {}
    if k.area is not None and o.area is not None:
        v["area no larger"] = o.area <= k.area + 1e-9
    ks, os_ = k.sta.get("slack"), o.sta.get("slack")
    if ks is not None and os_ is not None:
        v["setup slack no worse"] = os_ >= ks - 1e-9
    kg, og = k.sta.get("generated"), o.sta.get("generated")
    if kg is not None and og is not None:
        # the same divided clocks were found in both: no path left unconstrained by a
        # cell whose Liberty hides that its output is a register
        v["same clocks timed"] = og == kg
    if res.checks:
        v["equivalent"] = all(c.ok for c in res.checks)
    return v


def _rel(p: Path):
    try:
        return Path(p).resolve().relative_to(ROOT)
    except ValueError:
        return p


@cli.register
def add(sub):
    p = sub.add_parser("synth", help="synthesize a design with Yosys, with and without obtick cells")
    p.add_argument("design", nargs="+", help="Verilog file(s)")
    p.add_argument("--top", help="top module (default: first file's name)")
    p.add_argument("--corner", choices=["typ", "slow"], default="typ")
    p.add_argument("--period", type=float, default=DEFAULT_PERIOD, help="clock period in ns (default 1.0)")
    p.add_argument("--clock", help="clock port (default: the input named clk/clock)")
    p.add_argument("--reset", help="reset port (default: the input named rst_n/reset/...)")
    p.add_argument("--compare", action="store_true", help="also synthesize with shipped cells only, compare, "
                   "and check equivalence")
    p.add_argument("--no-formal", action="store_true", help="skip the formal equivalence check")
    p.add_argument("--cycles", type=int, help="simulation cycles of the Icarus comparison")
    p.add_argument("--no-guard", action="store_true", help="keep every match even where it makes the worst "
                   "slack worse (default: undo those, see timing_guard)")
    p.add_argument("--pending-views", action="store_true", help="also map to cells without Liberty "
                   "(pending families included) as Verilog views, to check recognition and equivalence; "
                   "area and slack of such a netlist are n/a")
    p.add_argument("--map", help=argparse_suppress(), default=None)
    p.set_defaults(func=_main)


def argparse_suppress():
    import argparse
    return argparse.SUPPRESS


def _main(a):
    res = run(a.design, top=a.top, corner=a.corner, period=a.period, compare=a.compare, clock=a.clock,
              reset=a.reset, mapfile=a.map, formal=not a.no_formal, cycles=a.cycles, guard=not a.no_guard,
              pending=a.pending_views)
    print(table(res))
    v = verdicts(res)
    return 0 if all(v.values()) else 1


def markdown(results) -> str:
    """One markdown table row per (benchmark, corner) result, for reports/synth.md."""
    head = ("| benchmark | corner | period (ns) | cells kit / obtick | area um^2 kit / obtick | "
            "worst setup slack ns kit / obtick | worst hold slack ns kit / obtick | generated clocks kit / obtick | "
            "mapped | left to kit flops by the guard | equivalence |\n"
            "|---|---|---|---|---|---|---|---|---|---|---|\n")
    rows = []

    def count(items):
        by = {}
        for typ in items:
            by[typ] = by.get(typ, 0) + 1
        return ", ".join(f"{n} x {t}" for t, n in sorted(by.items())) or "none"
    for r in results:
        eq = "; ".join(f"{c.name} {'pass' if c.ok else 'FAIL'}" for c in r.checks)
        gk, go = r.kit.sta.get("generated"), r.obt.sta.get("generated")
        rows.append(f"| {r.top} | {r.corner} | {r.period:g} | {r.kit.cells} / {r.obt.cells} | "
                    f"{_f(r.kit.area, 2)} / {_f(r.obt.area, 2)} | {_f(r.kit.sta.get('slack'))} / "
                    f"{_f(r.obt.sta.get('slack'))} | {_f(r.kit.sta.get('hold'))} / {_f(r.obt.sta.get('hold'))} | "
                    f"{_f(gk, 0)} / {_f(go, 0)} | {count(t for _, t, _ in r.obt.mapped)} | "
                    f"{count(t for _, t in r.obt.guarded)} | {eq} |")
    return head + "\n".join(rows) + "\n"
