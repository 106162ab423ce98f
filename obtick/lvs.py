"""Wrapper for the kit's run_lvs.py.  The verdict comes from this run's log, never its exit code
(run_lvs.py exits 0 on a mismatch) and never from a file an earlier run left.

Each run starts in a fresh run folder (obtick/rundir.py): KLayout appends to its layout log
(<layout>.log), and the kit's own summary takes "Netlists match" from anywhere in that text, so in a
reused folder the first clean run decided every later one.  Here the log must be this run's file, hold
exactly one verdict line stamped no earlier than the run's start, and agree with the kit's summary
("Comparison mode: PASS/FAIL") of this run's console; anything else is a KitError, never a verdict.
A missing or garbled GDS (obtick/gdsfile.py), one without the top cell, or a missing or empty schematic
stops the run before the kit's, in one line naming the file.
"""
import re
import subprocess
from datetime import datetime
from pathlib import Path

from . import gdsfile, kit, rundir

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


def run(gds: Path, cdl: Path, topcell: str, run_dir: Path, deep=False) -> dict:
    run = rundir.fresh(run_dir)
    run_dir = run.folder
    try:
        gdsfile.require(gds, topcell, "kit LVS")
    except gdsfile.GdsError as e:
        raise kit.KitError(f"kit LVS not run: {e}") from None
    if not Path(cdl).is_file() or Path(cdl).stat().st_size == 0:
        raise kit.KitError(f"kit LVS not run: schematic {cdl} is {'empty' if Path(cdl).is_file() else 'missing'}")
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
    return {"match": verdict(log.read_text(errors="replace"), out, run.start_s, where), "log": str(log),
            "run": run.id}
