"""Wrapper for the kit's run_drc.py (full deck, --no_density); counts lyrdb items by rule.

Each run starts in a fresh run folder (obtick/rundir.py) and reads only the report this run wrote:
<layout>_<topcell>_full.lyrdb, named as run_drc.py names it, no older than the run.  (It once read
whatever *_full.lyrdb the folder held first, an earlier run's when this one wrote none or another name.)"""
import collections
import subprocess
from pathlib import Path

from . import kit, rundir

COUNT_RDB = r"""
import sys, collections, klayout.rdb as rdb
db = rdb.ReportDatabase(""); db.load(sys.argv[1])
cnt = collections.Counter(db.category_by_id(it.category_id()).name().strip("'") for it in db.each_item())
for k, v in sorted(cnt.items()): print(f"{k}\t{v}")
"""


def run(gds: Path, topcell: str, run_dir: Path) -> dict:
    """Run kit DRC on one GDS top cell.  Returns {'errors': {rule: count}, 'rc': int}."""
    run = rundir.fresh(run_dir)
    run_dir = run.folder
    cmd = [kit.eda_python(), str(kit.drc_script()), f"--path={Path(gds).resolve()}",
           f"--topcell={topcell}", "--no_density", f"--run_dir={run_dir.resolve()}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(p.stdout + p.stderr)
    rdb = report_path(run_dir, gds, topcell)
    try:
        rundir.written(run, rdb)
    except rundir.RunDirError as e:
        raise kit.KitError(f"kit DRC wrote no {rdb.name} (rc={p.returncode}); see {run_dir / 'run_drc.out'} "
                           f"({e})") from None
    q = subprocess.run([kit.eda_python(), "-c", COUNT_RDB, str(rdb)], capture_output=True, text=True)
    if q.returncode:
        raise kit.KitError(f"could not read {rdb}: {q.stderr.strip()[-300:]}")
    errors = {}
    for line in q.stdout.splitlines():
        k, v = line.split("\t")
        errors[k] = int(v)
    if p.returncode not in (0, 1):
        raise kit.KitError(f"kit DRC failed to run (rc={p.returncode}); see {run_dir / 'run_drc.out'}")
    if p.returncode == 1 and not errors:
        raise kit.KitError(f"kit DRC says failed but its report is empty; see {run_dir}")
    return {"errors": errors, "rc": p.returncode, "report": str(rdb), "run": run.id}


def report_path(run_dir, gds, topcell) -> Path:
    """The merged report run_drc.py writes: <layout stem>_<topcell>_full.lyrdb in its run folder."""
    return Path(run_dir) / f"{Path(gds).stem}_{topcell}_full.lyrdb"
