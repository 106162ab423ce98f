"""Detailed-router pin access of one cell in the kit rows, in seconds (no block flow).

A small OpenROAD design (the ihp-sg13g2 platform's tech LEF, kit cell LEF, make_tracks.tcl and
signal routing layers, as in the ORFS block of obtick/flow.py) holds the cell in each of the four
row orientations, each instance alone between two kit sg13g2_inv_1 cells (in the orientation of
their row: N in even rows, FS in odd ones), every signal pin on a net; then the router's own
`pin_access` (flow/pin_access.tcl, as ORFS global_route.tcl calls it).  OpenROAD stops at the first
pin without an access point ([ERROR DRT-0073] No access point for INST/PIN); that pin is then left
without a net (pins without a net are not analysed) and the run repeated, so that every pin without
access is found, in every orientation.  A pass means every connected signal pin has a preferred
access point in the odb.  The LEFs are the platform's (ORFS reads these, not the kit's copies);
OpenROAD runs with one thread (pin_access takes no seed; ORFS passes OR_SEED to detailed_route only).

Each orientation is placed at PHASES (site index modulo the Metal2 track period of 7 sites, row
pair): the vertical Metal2/Metal4 tracks (0.42 um) and the horizontal Metal1/Metal3 tracks
(0.48 um, rows 3.78 um) fall differently on a cell at other sites and rows.  CI takes every Metal2
phase in one row pair (PHASES, 7 positions per orientation: obt_div2en_1's EN has no access point at
site index 1 mod 7 in N/FS and 3 mod 7 in FN/S, in every row pair); ALL_PHASES (7 x 4 positions per
orientation, minutes per cell) is for `python -m obtick.pinaccess --all-phases`.

Fails closed (PinAccessError, one line naming the file): a missing LEF or one without the cell's MACRO
or SIZE; a run whose report (report.txt, written by this run: obtick/rundir.py) is missing, holds a line
it does not know, or does not end as its exit code and log say (DONE with rc 0 and the router's "Complete
pin access" line, or ERROR with rc 3 and the DRT-0073 lines that name each pin); any other [ERROR] line of
OpenROAD.  `python -m obtick.pinaccess` prints such a failure as one line and exits 2.
"""
import concurrent.futures as cf
import os
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import build as B
from . import cells, cores, flow, kit, rundir

TCL = flow.FLOW_DIR / "pin_access.tcl"
NEIGHBOUR = "sg13g2_inv_1"
# orientation in the row -> (OpenROAD orientation, row parity: 0 = an N row, 1 = an FS row)
ORIENTS = {"N": ("R0", 0), "FN": ("MY", 0), "FS": ("MX", 1), "S": ("R180", 1)}
ROW_ORIENT = {0: "R0", 1: "MX"}
# positions of each orientation: (site index of the cell modulo the Metal2 track period, row pair)
PHASES = tuple((x, 0) for x in range(7))
ALL_PHASES = tuple((x, y) for x in range(7) for y in range(4))
GAP_SITES = 2                  # free sites between two inv | cell | inv groups
NO_AP = "DRT-0073"
# every signal pin needs this many access points (OpenROAD's pin_access -min_access_points) at every
# position: one access point leaves the router no choice when a neighbour's wire takes it
MIN_AP = 2
_DRT73 = re.compile(r"No access point for (?P<inst>[^\s/]+)/(?P<pin>[^\s.(]+)")


class PinAccessError(RuntimeError):
    pass


# --------------------------------------------------------------------------- inputs

def platform_dir() -> Path:
    p = flow.flow_home() / "platforms" / flow.PLATFORM
    if not p.is_dir():
        raise kit.KitError(f"no {flow.PLATFORM} platform in $FLOW_HOME ({p})")
    return p


def platform_var(name) -> str:
    """A plain `export NAME ?= value` of the platform's config.mk."""
    text = (platform_dir() / "config.mk").read_text()
    m = re.search(rf"^export\s+{name}\s*\??=\s*(\S+)\s*$", text, re.M)
    if not m:
        raise kit.KitError(f"{flow.PLATFORM} config.mk sets no {name}")
    return m.group(1)


def routing_layers() -> str:
    return f"{platform_var('MIN_ROUTING_LAYER')}-{platform_var('MAX_ROUTING_LAYER')}"


def tech_lef() -> Path:
    return platform_dir() / "lef" / "sg13g2_tech.lef"


def kit_lef() -> Path:
    return platform_dir() / "lef" / "sg13g2_stdcell.lef"


def macros(text) -> dict:
    """{macro: {"size": (w, h), "site": str, "signal": [pins], "supply": [pins]}} of a LEF."""
    out = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        body = m.group(2)
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", body, re.M)
        site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
        sig, sup = [], []
        for p in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
            use = re.search(r"^\s*USE\s+(\w+)", p.group(2), re.M)
            (sup if use and use.group(1).upper() in ("POWER", "GROUND") else sig).append(p.group(1))
        out[m.group(1)] = {"size": (float(size.group(1)), float(size.group(2))) if size else None,
                           "site": site.group(1) if site else None, "signal": sig, "supply": sup}
    return out


def lef_of(name) -> Path:
    """The LEF the router reads for a cell: the library's lef/obtick.lef for a delivered cell, its
    own build/<cell>.lef for a pending (or extra) one."""
    return flow.LEF if name in cells.CELLS else B.BUILD / f"{name}.lef"


def site() -> tuple:
    """(name, width, height) of the platform's PLACE_SITE, from the LEF that defines it."""
    name = platform_var("PLACE_SITE")
    for path in (tech_lef(), kit_lef()):
        m = re.search(rf"^\s*SITE\s+{name}\s*$(.*?)^\s*END\s+{name}", path.read_text(), re.M | re.S)
        if m:
            break
    else:
        raise kit.KitError(f"no SITE {name} in {tech_lef()} or {kit_lef()}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(1))
    return name, float(size.group(1)), float(size.group(2))


# --------------------------------------------------------------------------- the design

@dataclass
class Design:
    cell: str
    verilog: str
    places: list                    # (inst, x, y, orientation)
    die: tuple
    groups: dict                    # cell inst -> (row orientation name, site index, row)
    neighbours: dict                # kit inst -> cell inst it stands beside
    pins: dict                      # inst -> signal pins on a net
    masters: dict                   # cell inst -> its own copy of the cell's macro (see design())


def position_master(cell, oname, k) -> str:
    return f"{cell}__{oname}_{k}"


def design(cell, lef, drop=(), phases=PHASES) -> Design:
    """inv | cell | inv groups, one per (orientation, phase); `drop`: (inst, pin) left without a net.

    Each cell instance has its own master, a copy of the cell's macro under position_master()
    (written by copy_macros into the run folder): the router stores its access points per master
    pin, so the count of each pin at each position is read without mixing positions."""
    _, sw, sh = site()
    kitm = macros(kit_lef().read_text())
    ours = macros(Path(lef).read_text())
    if cell not in ours:
        raise PinAccessError(f"{lef} has no MACRO {cell}")
    if ours[cell]["size"] is None:
        raise PinAccessError(f"{lef}: MACRO {cell} has no SIZE")
    if NEIGHBOUR not in kitm:
        raise kit.KitError(f"{kit_lef()} has no MACRO {NEIGHBOUR}")
    cw = round(ours[cell]["size"][0] / sw)
    iw = round(kitm[NEIGHBOUR]["size"][0] / sw)
    x_period = _track_period(sw)
    rows = 2 * (1 + max(r for _, r in phases))
    cursor = {r: 0 for r in range(rows)}
    places, groups, neigh, pins, masters = [], {}, {}, {}, {}
    insts = []
    for oname, (orient, parity) in ORIENTS.items():
        for k, (phase, pair) in enumerate(phases):
            row = 2 * pair + parity
            start = cursor[row]
            # the cell's site index = phase modulo the Metal2 track period in sites (7)
            cell_site = start + iw
            cell_site += (phase - cell_site) % x_period
            start = cell_site - iw
            u, il, ir = (f"u_{oname}_{k}", f"il_{oname}_{k}", f"ir_{oname}_{k}")
            y = round(row * sh, 4)
            places += [(il, start * sw, y, ROW_ORIENT[parity]), (u, cell_site * sw, y, orient),
                       (ir, (cell_site + cw) * sw, y, ROW_ORIENT[parity])]
            groups[u] = (oname, cell_site, row)
            masters[u] = position_master(cell, oname, k)
            neigh[il] = neigh[ir] = u
            insts += [(NEIGHBOUR, il, kitm[NEIGHBOUR]["signal"]), (masters[u], u, ours[cell]["signal"]),
                      (NEIGHBOUR, ir, kitm[NEIGHBOUR]["signal"])]
            cursor[row] = cell_site + cw + iw + GAP_SITES
    width = (max(cursor.values()) + GAP_SITES) * sw
    nets, lines = [], []
    for master, inst, sig in insts:
        conns = []
        for p in sig:
            if (inst, p) in drop:
                continue
            n = f"n_{inst}_{p}"
            nets.append(n)
            conns.append(f".{p}({n})")
            pins.setdefault(inst, []).append(p)
        lines.append(f"  {master} {inst} ({', '.join(conns)});")
    top = f"pa_{cell}"
    v = [f"module {top} ();"] + ([f"  wire {', '.join(nets)};"] if nets else []) + lines + ["endmodule", ""]
    places = [(i, round(x, 4), y, o) for i, x, y, o in places]
    return Design(cell, "\n".join(v), places, (0.0, 0.0, round(width, 4), round(rows * sh, 4)),
                  groups, neigh, pins, masters)


def _track_period(sw):
    """Sites after which the vertical Metal2 tracks fall on the cell the same way again."""
    pitch = _m2_pitch()
    for n in range(1, 100):
        if abs(round(n * sw / pitch) * pitch - n * sw) < 1e-6:
            return n
    raise kit.KitError(f"site {sw} and Metal2 pitch {pitch} have no common period below 100 sites")


def copy_macros(text, cell, names) -> str:
    """The LEF text with the macro of `cell` replaced by one copy under each of `names` (same
    geometry, renamed MACRO / FOREIGN / END lines)."""
    m = re.search(rf"^\s*MACRO\s+{cell}\s*$.*?^\s*END\s+{cell}\s*$\n?", text, re.M | re.S)
    if not m:
        raise PinAccessError(f"no MACRO {cell}")
    body = m.group(0)
    copies = []
    for n in names:
        c = re.sub(rf"^(\s*MACRO\s+){cell}(\s*)$", rf"\g<1>{n}\2", body, count=1, flags=re.M)
        c = re.sub(rf"^(\s*FOREIGN\s+){cell}(\s)", rf"\g<1>{n}\2", c, count=1, flags=re.M)
        c = re.sub(rf"^(\s*END\s+){cell}(\s*)$", rf"\g<1>{n}\2", c, count=1, flags=re.M)
        copies.append(c if c.endswith("\n") else c + "\n")
    return text[:m.start()] + "".join(copies) + text[m.end():]


# --------------------------------------------------------------------------- running OpenROAD

def parse_log(text, where="") -> list:
    """(inst, pin) of every DRT-0073 (no access point) line.  A DRT-0073 line that does not name
    an inst/pin is an error, never a pass."""
    out = []
    for line in text.splitlines():
        if NO_AP not in line:
            continue
        m = _DRT73.search(line)
        if not m:
            raise PinAccessError(f"unreadable {NO_AP} line{where}: {line.strip()[:120]}")
        out.append((m.group("inst"), m.group("pin")))
    return out


REPORT_FIELDS = {"ROW": 3, "INST": 6, "AP": 4, "APN": 4, "DONE": 1}     # fields of each report line
DONE_LINE = "DRT-0166"              # OpenROAD's "[INFO DRT-0166] Complete pin access." when pin access ends


def parse_report(text, where="report") -> dict:
    """The ROW / INST / AP / APN / ERROR / DONE lines of flow/pin_access.tcl's report.  PinAccessError (one
    line: `where`, the line number and the line) on a line of another kind or with fields missing or
    unreadable, or a line after DONE or ERROR (the report's last line)."""
    rep = {"rows": [], "insts": {}, "aps": {}, "count": {}, "error": None, "done": False}
    for ln, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f:
            continue
        if rep["done"] or rep["error"] is not None:
            raise PinAccessError(f"{where} line {ln}: a line after {'DONE' if rep['done'] else 'ERROR'}: {line[:80]}")
        try:
            if f[0] == "ERROR":
                rep["error"] = line[6:].strip() or "(no message)"
                continue
            if REPORT_FIELDS.get(f[0]) != len(f):
                raise ValueError
            if f[0] == "ROW":
                rep["rows"].append((float(f[1]), f[2]))
            elif f[0] == "INST":
                rep["insts"][f[1]] = (f[2], f[3], float(f[4]), float(f[5]))
            elif f[0] == "AP":
                rep["aps"][(f[1], f[2])] = int(f[3])
            elif f[0] == "APN":                 # every access point the router stored, per master pin
                rep["count"][(f[1], f[2])] = int(f[3])
            else:
                rep["done"] = True
        except ValueError:
            raise PinAccessError(f"{where} line {ln}: unparsed line: {line.strip()[:80]}") from None
    return rep


def outcome(rc, log_text, report_text, where="") -> tuple:
    """(DRT-0073 pins, report) of one OpenROAD run when its exit code, log and report agree; else
    PinAccessError (one line).  A run either ends with DONE (rc 0, DRT-0166 "Complete pin access" in the
    log, no DRT-0073) or with the router's error (rc 3, ERROR in the report, a DRT-0073 line naming each
    pin in the log); the report must place every row and instance (checked by the caller)."""
    if report_text is None:
        raise PinAccessError(f"openroad wrote no report (rc={rc}){where}: {_last(log_text)}")
    rep = parse_report(report_text, f"report{where}")
    missing = parse_log(log_text, where)
    other = [l for l in log_text.splitlines() if l.startswith("[ERROR") and NO_AP not in l]
    if other:
        raise PinAccessError(f"openroad error (rc={rc}){where}: {other[0].strip()[:160]}")
    if rep["done"]:
        if rc != 0 or missing or DONE_LINE not in log_text:
            raise PinAccessError(f"report DONE but rc={rc}, {len(missing)} {NO_AP} line(s) and "
                                 f"{'a' if DONE_LINE in log_text else 'no'} {DONE_LINE} line in the log{where}")
    elif rep["error"] is not None:
        if rc != 3 or not missing or NO_AP not in rep["error"]:
            raise PinAccessError(f"openroad stopped (rc={rc}, report ERROR {rep['error'][:80]!r}) with "
                                 f"{len(missing)} {NO_AP} line(s) naming a pin{where}")
    else:
        raise PinAccessError(f"report ends without DONE or ERROR (rc={rc}, cut?){where}: {_last(log_text)}")
    return missing, rep


def _last(text) -> str:
    """The log's last non-empty line (the reason of a failed run, in one line)."""
    lines = [l.strip() for l in (text or "").splitlines() if l.strip()]
    return f"log ends {lines[-1][:160]!r}" if lines else "empty log"


def run_once(d: Design, lefs, work: Path) -> dict:
    run = rundir.fresh(work)               # a run folder of its own: report.txt is this run's or missing
    (work / "top.v").write_text(d.verilog)
    (work / "place.txt").write_text("".join(f"{i} {x} {y} {o}\n" for i, x, y, o in d.places))
    run_lefs = []
    for k, p in enumerate(lefs):          # the cell's macro as one copy per position (design())
        text = Path(p).read_text()
        if d.cell in macros(text):
            p = work / f"cell{k}.lef"
            p.write_text(copy_macros(text, d.cell, sorted(set(d.masters.values()))))
        run_lefs.append(p)
    env = dict(os.environ, OBT_LEFS=" ".join(str(p) for p in [tech_lef(), kit_lef(), *run_lefs]),
               OBT_MIN_AP=str(MIN_AP),
               OBT_VERILOG=str(work / "top.v"), OBT_TOP=f"pa_{d.cell}", OBT_SITE=site()[0],
               OBT_DIE=" ".join(str(v) for v in d.die), OBT_TRACKS=str(platform_dir() / "make_tracks.tcl"),
               OBT_PLACE=str(work / "place.txt"), OBT_LAYERS=routing_layers(),
               OBT_REPORT=str(work / "report.txt"))
    log = work / "openroad.log"
    with open(log, "w") as f:
        r = subprocess.run([kit.tool("openroad"), "-threads", "1", "-no_init", "-no_splash", "-exit", str(TCL)],
                           env=env, stdout=f, stderr=subprocess.STDOUT, cwd=work)
    text = rundir.written(run, log).read_text(errors="replace")
    report = work / "report.txt"
    try:
        report_text = rundir.written(run, report).read_text(errors="replace")
    except rundir.RunDirError:
        report_text = None
    missing, rep = outcome(r.returncode, text, report_text, f" of {d.cell} in {work}")
    _check_placement(d, rep)
    return {"missing": missing, "aps": rep["aps"], "count": rep["count"], "rc": r.returncode, "log": text}


def _check_placement(d, rep):
    """The rows alternate N / FS from the bottom and every instance sits where it was put."""
    for y, o in rep["rows"]:
        want = ROW_ORIENT[round(y / (d.die[3] / len(rep["rows"]))) % 2]
        if o != want:
            raise PinAccessError(f"row at y={y} is {o}, expected {want}")
    for inst, x, y, o in d.places:
        got = rep["insts"].get(inst)
        if got is None or got[1] != o or abs(got[2] - x) > 1e-3 or abs(got[3] - y) > 1e-3:
            raise PinAccessError(f"{inst} placed as {got}, expected {o} at ({x}, {y})")


@dataclass
class Result:
    cell: str
    lefs: list
    missing: list = field(default_factory=list)   # (orientation, inst, pin, how)
    aps: dict = field(default_factory=dict)       # (orientation, pin) -> fewest access points over phases
    counts: dict = field(default_factory=dict)    # (orientation, phase index, pin) -> access points
    runs: int = 0
    seconds: float = 0.0
    logs: list = field(default_factory=list, repr=False)   # the OpenROAD log text of each run

    @property
    def ok(self):
        return not self.missing

    def message(self) -> str:
        """'obt_x: no access point for PIN in N, FN, FS, S (DRT-0073)' or 'obt_x: fewer than 2
        access points for PIN in N, FS (1 at the fewest)' per pin, '; '-joined."""
        if self.ok:
            return (f"{self.cell}: every pin has {MIN_AP} or more access points in {', '.join(ORIENTS)} "
                    f"(fewest: {min(self.aps.values()) if self.aps else 'none'})")
        by = {}
        for o, inst, pin, how in self.missing:
            who = pin if inst.startswith("u_") else f"{NEIGHBOUR} {inst}/{pin} beside the cell"
            by.setdefault((who, how), [])
            if o not in by[(who, how)]:
                by[(who, how)].append(o)
        out = []
        for (who, how), os_ in by.items():
            where = ", ".join(o for o in ORIENTS if o in os_)
            if how == NO_AP:
                out.append(f"{self.cell}: no access point for {who} in {where} ({how})")
            else:
                out.append(f"{self.cell}: fewer than {MIN_AP} access points for {who} in {where} ({how})")
        return "; ".join(out)


def shortfalls(counts, positions) -> list:
    """[(orientation, pin, how)] for each pin with fewer than MIN_AP access points at some position of an
    orientation; counts: {(orientation, position, pin): access points}."""
    short = {}
    for (o, k, pin), n in counts.items():
        if n < MIN_AP:
            short.setdefault((o, pin), []).append(n)
    return [(o, pin, f"{min(ns)} at the fewest, {len(ns)} of {positions} positions")
            for (o, pin), ns in sorted(short.items())]


def check(cell, lefs=None, work=None, phases=PHASES) -> Result:
    """Pin access of `cell` (default LEF: lef_of(cell)) in every orientation and phase: no DRT-0073,
    a preferred access point on every connected signal pin (the cell's and its neighbours'), and
    MIN_AP or more access points on every signal pin of the cell at every position."""
    t0 = time.time()
    lefs = [Path(p) for p in (lefs or [lef_of(cell)])]
    for p in [*lefs, TCL]:
        if not p.is_file():
            raise PinAccessError(f"pin access of {cell}: {p} not found")
    cell_lef = next((p for p in lefs if cell in macros(p.read_text())), None)
    if cell_lef is None:
        raise PinAccessError(f"no MACRO {cell} in {[str(p) for p in lefs]}")
    res = Result(cell, [str(p) for p in lefs])
    with _work(work, cell) as w:
        drop = set()
        d = design(cell, cell_lef, drop, phases)
        limit = 1 + sum(len(v) for v in d.pins.values())       # every pin dropped at most once
        for k in range(limit):
            d = design(cell, cell_lef, drop, phases)
            out = run_once(d, lefs, Path(w) / f"run{k}")
            res.runs += 1
            res.logs.append(out["log"])
            if out["missing"]:
                for inst, pin in out["missing"]:
                    if (inst, pin) in drop:
                        raise PinAccessError(f"{inst}/{pin} reported again after its net was removed")
                    drop.add((inst, pin))
                    u = inst if inst in d.groups else d.neighbours.get(inst)
                    if u is None:
                        raise PinAccessError(f"{NO_AP} names {inst}, not an instance of the design")
                    res.missing.append((d.groups[u][0], inst, pin, NO_AP))
                continue
            for (inst, pin), n in out["aps"].items():
                u = inst if inst in d.groups else d.neighbours[inst]
                if n < 1:
                    res.missing.append((d.groups[u][0], inst, pin, "0 preferred access points"))
            for u, master in d.masters.items():
                o = d.groups[u][0]
                k_pos = int(u.rsplit("_", 1)[1])
                for pin in d.pins.get(u, []):
                    n = out["count"].get((master, pin))
                    if n is None:
                        raise PinAccessError(f"no access-point count for {master}/{pin}")
                    res.counts[(o, k_pos, pin)] = n
                    res.aps[(o, pin)] = min(n, res.aps.get((o, pin), n))
            for o, pin, how in shortfalls(res.counts, len(phases)):
                res.missing.append((o, next(u for u, g in d.groups.items() if g[0] == o), pin, how))
            seen = {(i, p) for i, p in out["aps"]}
            lost = [(i, p) for i, ps in d.pins.items() for p in ps if (i, p) not in seen]
            if lost:
                raise PinAccessError(f"pins on a net with no access-point report: {lost[:5]}")
            break
        else:
            raise PinAccessError(f"{cell}: pin access did not settle in {limit} runs")
    res.missing.sort(key=lambda m: (list(ORIENTS).index(m[0]), m[1], m[2]))
    res.seconds = round(time.time() - t0, 1)
    return res


class _work:
    """A run folder made with tempfile (outside the repo and $FLOW_HOME, flow.check_work), removed
    afterwards; or the given folder, kept."""

    def __init__(self, work, cell):
        self.given, self.cell, self.tmp = work, cell, None

    def __enter__(self):
        if self.given is not None:
            return flow.check_work(self.given)
        self.tmp = tempfile.TemporaryDirectory(prefix=f"obtick_pinaccess_{self.cell}_")
        return flow.check_work(self.tmp.name)

    def __exit__(self, *exc):
        if self.tmp is not None:
            self.tmp.cleanup()
        return False


def _m2_pitch():
    text = (platform_dir() / "make_tracks.tcl").read_text()
    m = re.search(r"make_tracks\s+Metal2\s.*-x_pitch\s+([0-9.]+)", text)
    if not m:
        raise kit.KitError("make_tracks.tcl sets no Metal2 -x_pitch")
    return float(m.group(1))


def default_jobs():
    return cores.jobs()


def check_all(names, jobs=None, work=None, phases=PHASES) -> dict:
    """{cell: Result} for cells run side by side (one OpenROAD thread each)."""
    with cf.ThreadPoolExecutor(jobs or default_jobs()) as ex:
        futs = {n: ex.submit(check, n, None, None if work is None else Path(work) / n, phases) for n in names}
        return {n: f.result() for n, f in futs.items()}


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cell names (default: every delivered and pending cell)")
    ap.add_argument("--work", default=None, help="keep the runs in this folder (outside the repo)")
    ap.add_argument("--all-phases", action="store_true", help="every Metal2 x Metal1 track phase (slow)")
    a = ap.parse_args(argv)
    names = a.cells or [*cells.CELLS, *cells.PENDING]
    bad = 0
    try:
        results = check_all(names, work=a.work, phases=ALL_PHASES if a.all_phases else PHASES)
    except (PinAccessError, kit.KitError, rundir.RunDirError, flow.FlowError) as e:
        print(f"pinaccess: error: {e}", file=sys.stderr)
        return 2
    for n, r in results.items():
        print(f"{r.message()}  [{r.runs} run(s), {r.seconds} s]")
        bad += not r.ok
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
