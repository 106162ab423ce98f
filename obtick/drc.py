"""Wrapper for the kit's run_drc.py (full deck, --no_density); counts lyrdb items by rule."""
import collections
import subprocess
from pathlib import Path

from . import kit

COUNT_RDB = r"""
import sys, collections, klayout.rdb as rdb
db = rdb.ReportDatabase(""); db.load(sys.argv[1])
cnt = collections.Counter(db.category_by_id(it.category_id()).name().strip("'") for it in db.each_item())
for k, v in sorted(cnt.items()): print(f"{k}\t{v}")
"""


def run(gds: Path, topcell: str, run_dir: Path) -> dict:
    """Run kit DRC on one GDS top cell.  Returns {'errors': {rule: count}, 'rc': int}."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit.eda_python(), str(kit.drc_script()), f"--path={Path(gds).resolve()}",
           f"--topcell={topcell}", "--no_density", f"--run_dir={run_dir.resolve()}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(p.stdout + p.stderr)
    rdbs = sorted(run_dir.glob("*_full.lyrdb"))
    if not rdbs:
        raise kit.KitError(f"kit DRC wrote no *_full.lyrdb in {run_dir} (rc={p.returncode}); "
                           f"see {run_dir / 'run_drc.out'}")
    q = subprocess.run([kit.eda_python(), "-c", COUNT_RDB, str(rdbs[0])], capture_output=True, text=True)
    if q.returncode:
        raise kit.KitError(f"could not read {rdbs[0]}: {q.stderr.strip()}")
    errors = {}
    for line in q.stdout.splitlines():
        k, v = line.split("\t")
        errors[k] = int(v)
    if p.returncode not in (0, 1):
        raise kit.KitError(f"kit DRC failed to run (rc={p.returncode}); see {run_dir / 'run_drc.out'}")
    if p.returncode == 1 and not errors:
        raise kit.KitError(f"kit DRC says failed but its report is empty; see {run_dir}")
    return {"errors": errors, "rc": p.returncode, "report": str(rdbs[0])}
