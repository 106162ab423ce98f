"""Wrapper for the kit's run_lvs.py.  The verdict comes from this run's log, never its exit code
(run_lvs.py exits 0 on a mismatch) and never from a file an earlier run left.

Each run starts in a fresh run folder (obtick/rundir.py): KLayout appends to its layout log
(<layout>.log), and the kit's own summary takes "Netlists match" from anywhere in that text, so in a
reused folder the first clean run decided every later one.  Here the log must be this run's file, hold
exactly one verdict line stamped no earlier than the run's start, and agree with the kit's summary
("Comparison mode: PASS/FAIL") of this run's console; anything else is a KitError, never a verdict.

The kit's LVS pairs the top cell's pins by name, so it never sees the ORDER of the schematic's .SUBCKT
ports; yet every netlist that instantiates the cell takes its nets by that order (the block flow's CDL:
OpenROAD's write_cdl reads the port order from the masters' .SUBCKT lines; a SPICE bench).  So a run given
the cell's views that carry a port order (cell_views: its definition, its Verilog model, its LEF) also
compares the .SUBCKT line with them (port_order_problems), and a disagreement is a mismatch of this LVS
run, with one line naming the ports.  The order every view is written in is the kit's: the signal ports
in the Verilog module's order, then VDD, VSS (the kit's CDL and Verilog of sg13g2_stdcell agree so in 83
of their 84 cells).  Liberty carries no positional interface (every reader pairs its pins by name).

On a mismatch the run's reason is one line read from the run's LVS database (mismatch_reason): the
devices paired with other parameters (W, L), else the nets, devices and instances left unpaired.

deck_size_tolerance reads what the kit's deck allows between a MOS device's W and L in the layout and in
the schematic (tolerance statements of the deck run_lvs.py runs, and of every rule deck it includes).

A missing or garbled GDS (obtick/gdsfile.py), one without the top cell, or a missing or empty schematic
stops the run before the kit's, in one line naming the file.
"""
import re
import subprocess
from datetime import datetime
from pathlib import Path

from . import gdsfile, kit, rundir
from .celldef import SUPPLIES
from .extract import joined             # netlist lines with '+' continuations joined

MATCH = "Congratulations! Netlists match"
MISMATCH = "Netlists don't match"
STAMP = re.compile(r"^(\d{4}-\d\d-\d\d \d\d:\d\d:\d\d [+-]\d{4}):")        # KLayout's log line time
SUMMARY = re.compile(r"Comparison mode: (PASS|FAIL)\b")


def layout_log(gds) -> str:
    """The name of the log KLayout writes for `gds` (run_lvs.py: the layout's base name up to its first dot)."""
    return Path(gds).name.split(".")[0] + ".log"


def verdict(log_text: str, console: str, start_s: int, where="") -> bool:
    """True (match) or False (mismatch) from one run's layout log and console; KitError when the two do
    not give exactly one verdict of this run (no verdict line, a line older than start_s, two verdicts,
    a line without its time, no kit summary or a summary that says otherwise)."""
    lines = [l for l in log_text.splitlines() if MATCH in l or MISMATCH in l]
    if not lines:
        raise kit.KitError(f"kit LVS gave no verdict{where}")
    for line in lines:
        m = STAMP.match(line)
        if not m:
            raise kit.KitError(f"kit LVS verdict line without its time{where}: {line.strip()[:120]}")
        t = datetime.strptime(m.group(1), "%Y-%m-%d %H:%M:%S %z").timestamp()
        if t < start_s:
            raise kit.KitError(f"kit LVS log holds a verdict of an earlier run ({m.group(1)}){where}")
    if len(lines) != 1:
        raise kit.KitError(f"kit LVS log holds {len(lines)} verdicts for one run{where}")
    match = MATCH in lines[0]
    said = SUMMARY.findall(console)
    if len(said) != 1:
        raise kit.KitError(f"kit LVS printed {len(said)} 'Comparison mode: PASS/FAIL' summaries, not one{where}")
    if (said[0] == "PASS") != match:
        raise kit.KitError(f"kit LVS summary says {said[0]} but its log says "
                           f"{'match' if match else 'no match'}{where}")
    return match


def run(gds: Path, cdl: Path, topcell: str, run_dir: Path, deep=False, views=None) -> dict:
    """Kit LVS of `topcell` (layout `gds`, schematic `cdl`) in a fresh run folder.  `views` ({view: port
    order}, from cell_views) given: the .SUBCKT port order of `topcell` in `cdl` is compared with them too.
    Returns match (the kit's match and, with views, no port-order problem), kit_match, ports (the
    port-order problems, one line each), reason (one line: why it does not match; "" when it does), the
    log and the run id."""
    run = rundir.fresh(run_dir)
    run_dir = run.folder
    try:
        gdsfile.require(gds, topcell, "kit LVS")
    except gdsfile.GdsError as e:
        raise kit.KitError(f"kit LVS not run: {e}") from None
    if not Path(cdl).is_file() or Path(cdl).stat().st_size == 0:
        raise kit.KitError(f"kit LVS not run: schematic {cdl} is {'empty' if Path(cdl).is_file() else 'missing'}")
    ports = port_order_problems(Path(cdl).read_text(errors="replace"), topcell, views, Path(cdl).name) \
        if views is not None else []
    cmd = [kit.eda_python(), str(kit.lvs_script()), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--topcell={topcell}", f"--run_dir={run_dir.resolve()}"]
    if deep:
        cmd.append("--run_mode=deep")
    p = subprocess.run(cmd, capture_output=True, text=True)
    out = p.stdout + p.stderr
    (run_dir / "run_lvs.out").write_text(out)
    where = f" for {topcell} (rc={p.returncode}); see {run_dir}"
    log = run_dir / layout_log(gds)
    try:
        rundir.written(run, log)
    except rundir.RunDirError as e:
        raise kit.KitError(f"kit LVS wrote no layout log {log.name}{where} ({e})") from None
    kit_match = verdict(log.read_text(errors="replace"), out, run.start_s, where)
    reason = "" if kit_match else "kit LVS: " + mismatch_reason(run_dir / (Path(gds).name.split(".")[0] + ".lvsdb"))
    if ports:
        reason = "; ".join([*ports, *([reason] if reason else [])])
    return {"match": kit_match and not ports, "kit_match": kit_match, "ports": ports, "reason": reason,
            "log": str(log), "run": run.id}


# KLayout: one line saying why a kit LVS database does not match: the device pairs whose primary
# parameters differ (the schematic's name with its SPICE element letter, both values), else the items left
# unpaired.  Prints "ERROR: ..." when the database holds no mismatch it can name.
LVSDB_REASON = r"""
import sys, klayout.db as db
l = db.LayoutVsSchematic(); l.read(sys.argv[1]); x = l.xref(); X = db.NetlistCrossReference
ok = (X.Match, X.MatchWithWarning)
def name(o):
    return "-" if o is None else str(o.expanded_name())
sizes, loose = [], []
for cp in x.each_circuit_pair():
    if cp.status() in ok:
        continue
    for q in x.each_device_pair(cp):
        a, b = q.first(), q.second()
        if a is not None and b is not None:
            dc = b.device_class()
            mos = isinstance(dc, (db.DeviceClassMOS3Transistor, db.DeviceClassMOS4Transistor))
            um = lambda p: " um" if p.name in ("W", "L") else ""
            diff = [f"{p.name} {b.parameter(p.name):.6g}{um(p)} in the schematic, "
                    f"{a.parameter(p.name):.6g}{um(p)} in the layout"
                    for p in dc.parameter_definitions() if p.is_primary
                    and abs(a.parameter(p.name) - b.parameter(p.name)) > 1e-9 * max(1.0, abs(b.parameter(p.name)))]
            if diff:
                sizes.append(f"device {'M' if mos else ''}{name(b)} ({dc.name}, layout {name(a)}): " + ", ".join(diff))
                continue
        if q.status() not in ok:
            loose.append(f"device {name(b)}/{name(a)}")
    for kind, it in (("net", x.each_net_pair), ("instance", x.each_subcircuit_pair)):
        for q in it(cp):
            if q.status() not in ok:
                loose.append(f"{kind} {name(q.second())}/{name(q.first())}")
    if not sizes and not loose:
        loose.append(f"circuit {name(cp.second())}/{name(cp.first())}: {cp.status()}")
if sizes:
    print("; ".join(sizes))
elif loose:
    more = f" and {len(loose) - 8} more" if len(loose) > 8 else ""
    print("not paired (schematic/layout): " + ", ".join(loose[:8]) + more)
else:
    print("ERROR: no mismatch found in the database")
"""


def mismatch_reason(lvsdb) -> str:
    """One line: why the kit LVS database `lvsdb` does not match.  The run's verdict is its log's; when the
    database is missing or names no mismatch, the line says so (the verdict stays a mismatch)."""
    if not Path(lvsdb).is_file():
        return f"no LVS database {Path(lvsdb).name} to say why"
    p = subprocess.run([kit.eda_python(), "-c", LVSDB_REASON, str(lvsdb)], capture_output=True, text=True)
    lines = p.stdout.strip().splitlines()
    if p.returncode or not lines or lines[-1].startswith("ERROR"):
        why = lines[-1] if lines else (p.stderr.strip().splitlines() or ["no output"])[-1]
        return f"{Path(lvsdb).name} names no mismatch ({why.strip()[:160]})"
    return lines[-1]


# ------------------------------------------------------------------------------------------- port order
def subckt_heads(text: str, name: str) -> list:
    """The port lists of every .SUBCKT line of `name` in a CDL text (parameters 'k=v' left out)."""
    heads = [l.split() for l in joined(text)]
    return [[t for t in h[2:] if "=" not in t] for h in heads
            if len(h) > 1 and h[0].lower() == ".subckt" and h[1] == name]


MODULE = re.compile(r"^\s*module\s+(\S+)\s*\(([^)]*)\)\s*;", re.M)


def verilog_ports(text: str, name: str):
    """The port list of `module name (...)` in a Verilog text; None unless exactly one such module."""
    mods = [m.group(2) for m in MODULE.finditer(text) if m.group(1) == name]
    if len(mods) != 1:
        return None
    return [p.strip() for p in mods[0].split(",") if p.strip()]


def lef_pins(text: str, name: str):
    """The PIN names of MACRO `name` in a LEF text, in their order; None unless exactly one such MACRO."""
    blocks = re.findall(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if len(blocks) != 1:
        return None
    return re.findall(r"^\s*PIN\s+(\S+)", blocks[0], re.M)


def cell_views(cdef, folder=None) -> dict:
    """{view: port order} of the views of `cdef` that carry a port order: its definition (signal pins in
    their order, then VDD, VSS), its Verilog model (the module's ports, then VDD, VSS: the kit's CDL order)
    and its LEF (PIN order).  From the cell's built views in `folder` (<cell>.v, <cell>.lef, written by
    `obtick build`), or with no folder from the definition and the Verilog model rendered from its template
    (no LEF).  KitError (one line naming the file) when a view is missing or holds no such cell."""
    from .views import verilog
    name = cdef.name
    views = {"its definition": [*cdef.pins, *SUPPLIES]}
    if folder is None:
        text, vname = verilog.render(cdef), f"template {cdef.verilog}"
    else:
        vpath = Path(folder) / f"{name}.v"
        if not vpath.is_file():
            raise kit.KitError(f"no Verilog model {vpath.name} in {folder}: the port order of {name} cannot be compared")
        text, vname = vpath.read_text(errors="replace"), vpath.name
    ports = verilog_ports(text, name)
    if ports is None:
        raise kit.KitError(f"Verilog model {vname} holds no one 'module {name} (...);' line")
    views[f"its Verilog model {vname}"] = [*ports, *SUPPLIES]
    if folder is not None:
        lpath = Path(folder) / f"{name}.lef"
        if not lpath.is_file():
            raise kit.KitError(f"no LEF {lpath.name} in {folder}: the port order of {name} cannot be compared")
        pins = lef_pins(lpath.read_text(errors="replace"), name)
        if pins is None:
            raise kit.KitError(f"LEF {lpath.name} holds no one MACRO {name}")
        views[f"its LEF {lpath.name}"] = pins
    return views


def swapped(got: list, want: list):
    """(a, b) when `got` is `want` with exactly the two ports a, b exchanged; else None."""
    diff = [k for k, (g, w) in enumerate(zip(got, want)) if g != w]
    if len(got) == len(want) and len(diff) == 2:
        i, j = diff
        if got[i] == want[j] and got[j] == want[i]:
            return got[i], got[j]
    return None


def port_order_problems(cdl_text: str, name: str, views: dict, where="the schematic") -> list:
    """The .SUBCKT line of `name` against each view's port order ({view: order}); one line per order the
    views give that the line does not follow ([] when it follows them all).  Two ports exchanged are named
    as such: '... has CLK and Q swapped ...'."""
    heads = subckt_heads(cdl_text, name)
    if len(heads) != 1:
        return [f"{where}: {len(heads)} .SUBCKT {name} lines, expected 1"]
    got = heads[0]
    orders = {}
    for view, order in views.items():
        orders.setdefault(tuple(order), []).append(view)
    probs = []
    for want, which in orders.items():
        if list(want) == got:
            continue
        by = " and ".join([", ".join(which[:-1]), which[-1]] if len(which) > 1 else which)
        pair = swapped(got, list(want))
        if pair:
            probs.append(f"{where}: .SUBCKT {name} has {pair[0]} and {pair[1]} swapped: ports {' '.join(got)}; "
                         f"{by} give{'s' if len(which) == 1 else ''} {' '.join(want)}")
        else:
            probs.append(f"{where}: .SUBCKT {name} ports {' '.join(got)}; {by} give{'s' if len(which) == 1 else ''} "
                         f"{' '.join(want)}")
    return probs


# ------------------------------------------------------------------------------ the deck's size tolerance
INCLUDE = re.compile(r"^\s*#\s*%include\s+(\S+)", re.M)
# a statement that sets how a device class compares its parameters
COMPARE = re.compile(r"EqualDeviceParameters|GenericDeviceParameterCompare|equal_parameters\s*=|\btolerance\s*\("
                     r"|\b(?:enable|disable|ignore)_parameter\s*\(")
CLASS = re.compile(r"^(class|module)\s+(\w+)(?:\s*<\s*(\S+))?")
MOS_BASES = ("RBA::DeviceClassMOS3Transistor", "RBA::DeviceClassMOS4Transistor")
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![.\w])"        # a literal number, no unit


def deck_files() -> list:
    """The LVS deck run_lvs.py runs (the one '<name>.lvs' it names) and every rule deck it includes
    ('# %include'), each once.  KitError when run_lvs.py names no one deck or an included file is missing."""
    script = kit.lvs_script()
    names = sorted(set(re.findall(r"[\"'](\w+\.lvs)[\"']", script.read_text(errors="replace"))))
    if len(names) != 1:
        raise kit.KitError(f"{script.name} names {len(names)} LVS decks ({', '.join(names) or 'none'}), not one")
    files, todo = [], [script.parent / names[0]]
    while todo:
        f = todo.pop(0)
        if f in files:
            continue
        if not f.is_file():
            raise kit.KitError(f"the kit LVS deck needs {f}, which is missing")
        files.append(f)
        todo += [f.parent / inc for inc in INCLUDE.findall(f.read_text(errors="replace"))]
    return files


def deck_statements(files=None) -> list:
    """Every statement of the deck files that sets how device parameters are compared, as
    {"file", "line", "text", "scope"}: scope is (class name, its base) of the Ruby class it lies in (a
    class or module opened in column 0, closed by 'end' in column 0), or None outside every class."""
    out = []
    for f in files if files is not None else deck_files():
        scope = None
        for k, line in enumerate(f.read_text(errors="replace").splitlines(), 1):
            m = CLASS.match(line)
            if m:
                scope = (m.group(2), m.group(3))
            elif re.match(r"^end\b", line):
                scope = None
            code = line.split("#", 1)[0]
            if COMPARE.search(code):
                out.append({"file": f.name, "line": k, "text": code.strip(), "scope": scope})
    return out


EQUAL = re.compile(r"EqualDeviceParameters::new\(\s*(?:parameter_id\(\s*['\"](\w+)['\"]\s*\)|[\w:]*::PARAM_(\w+))"
                   r"\s*(?:,\s*" + NUM + r")?\s*(?:,\s*" + NUM + r")?\s*\)")
DSL = re.compile(r"^(tolerance|enable_parameter|disable_parameter|ignore_parameter)\(\s*['\"]([^'\"]+)['\"]\s*,"
                 r"\s*['\"](\w+)['\"]\s*(.*)\)\s*$")
BY_NAME = re.compile(r"device_class_by_name\(\s*['\"]([^'\"]+)['\"]\s*\)")


def deck_size_tolerance(device="sg13_lv_nmos") -> dict:
    """What the kit's LVS deck allows between the W and the L of `device` in the layout and in the
    schematic: {"W": (absolute um, relative), "L": (...), "files": [deck files read], "extractor": the
    deck's statement that extracts the device, "statements": every compare statement of the deck, "mos":
    those that apply to the device}.  (0.0, 0.0) for a parameter no statement of the deck loosens: a MOS
    class of KLayout with no comparer of its own compares its primary parameters W and L as they are.
    KitError (one line naming the file and line) when the deck cannot be read so: the device not extracted
    by one mos4(...) statement, or a statement that may set the compare of the device in a form not read
    here (a statement outside every class naming no device, a custom comparer, W or L left out of the
    compare, a tolerance not given as literal numbers)."""
    files = deck_files()
    ext = [f"{f.name}: {m.group(0)}" for f in files
           for m in re.finditer(rf"\bmos4\(\s*['\"]{re.escape(device)}['\"]\s*\)", f.read_text(errors="replace"))]
    if len(ext) != 1:
        raise kit.KitError(f"the kit LVS deck ({len(files)} files) extracts {device} with {len(ext)} mos4(...) "
                           f"statements, not one: its compare cannot be read")
    tol = {"W": (0.0, 0.0), "L": (0.0, 0.0)}
    stmts, mine = deck_statements(files), []
    for s in stmts:
        where, text = f"{s['file']}:{s['line']}", s["text"]
        dsl, byname = DSL.match(text), BY_NAME.search(text)
        if s["scope"] is not None:
            if s["scope"][1] not in MOS_BASES:
                continue                             # in a class of another kind of device (its base says so)
        elif dsl or byname:
            if (dsl.group(2) if dsl else byname.group(1)) != device:
                continue                             # names another device class
        else:
            raise kit.KitError(f"kit LVS deck {where}: '{text[:80]}' sets a parameter compare of a class "
                               f"this reader cannot tell")
        mine.append(s)
        eq = EQUAL.search(text)
        if "GenericDeviceParameterCompare" in text:
            raise kit.KitError(f"kit LVS deck {where}: a custom parameter comparer applies to {device}")
        if dsl and dsl.group(1) != "tolerance":
            if dsl.group(3).upper() in tol and dsl.group(1) != "enable_parameter":
                raise kit.KitError(f"kit LVS deck {where}: '{text[:80]}' leaves {dsl.group(3)} of {device} out of "
                                   f"the compare")
        elif dsl:
            a = re.search(r":absolute\s*=>\s*" + NUM, dsl.group(4))
            r = re.search(r":relative\s*=>\s*" + NUM, dsl.group(4))
            if dsl.group(3).upper() in tol:
                if not (a or r):
                    raise kit.KitError(f"kit LVS deck {where}: '{text[:80]}': no literal :absolute or :relative")
                tol[dsl.group(3).upper()] = (float(a.group(1)) if a else 0.0, float(r.group(1)) if r else 0.0)
        elif eq:
            par = (eq.group(1) or eq.group(2)).upper()
            if par in tol:
                tol[par] = (float(eq.group(3) or 0.0), float(eq.group(4) or 0.0))
        elif re.search(r"enable_parameter\(\s*['\"](\w+)['\"]\s*,\s*true\s*\)", text) or \
                re.search(r"equal_parameters\s*=\s*\w+\s*$", text):
            continue                                 # W, L kept in the compare; a comparer built above
        else:
            raise kit.KitError(f"kit LVS deck {where}: '{text[:80]}': how it sets the compare of {device} is "
                               f"not read")
    return {**tol, "files": [str(f) for f in files], "extractor": ext[0], "statements": stmts, "mos": mine}
