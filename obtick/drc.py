"""Wrapper for the kit's run_drc.py (full deck, --no_density); counts lyrdb items by rule.

Each run starts in a fresh run folder (obtick/rundir.py) and reads only the report this run wrote:
<layout>_<topcell>_full.lyrdb, named as run_drc.py names it, no older than the run.  (It once read
whatever *_full.lyrdb the folder held first, an earlier run's when this one wrote none or another name.)

Fails closed: a missing or garbled GDS (obtick/gdsfile.py) or a top cell it lacks stops the run before
the kit's; the verdict is the report's items only when the kit's console holds exactly one summary
("KLayout DRC Check Passed" / "... Failed") that agrees with its exit code and with the report, and no
ERROR line of its own (run_drc.py logs a rule table that raised, or a report it could not merge, as an
ERROR and goes on without it).  Anything else is a KitError of one line, never a clean count."""
import re
import subprocess
from pathlib import Path

from . import gdsfile, kit, rundir

COUNT_RDB = r"""
import sys, collections, klayout.rdb as rdb
db = rdb.ReportDatabase(""); db.load(sys.argv[1])
cnt = collections.Counter(db.category_by_id(it.category_id()).name().strip("'") for it in db.each_item())
for k, v in sorted(cnt.items()): print(f"{k}\t{v}")
print(f"END-OF-COUNT {sum(1 for _ in db.each_category())}")
"""
PASSED = "KLayout DRC Check Passed"
FAILED = "KLayout DRC Check Failed"
# run_drc.py's own ERROR lines that belong to a "Failed" summary (the banner and the list of rules)
_FAIL_LINES = re.compile(r"\| ERROR\s+\| (=+|.*KLayout DRC Check Failed.*|Violated rules are : .*)\s*$")
_ERROR = re.compile(r"\| ERROR\s+\| (.*)$")


def run(gds: Path, topcell: str, run_dir: Path) -> dict:
    """Run kit DRC on one GDS top cell.  Returns {'errors': {rule: count}, 'rc': int}."""
    run = rundir.fresh(run_dir)
    run_dir = run.folder
    try:
        gdsfile.require(gds, topcell, "kit DRC")
    except gdsfile.GdsError as e:
        raise kit.KitError(f"kit DRC not run: {e}") from None
    cmd = [kit.eda_python(), str(kit.drc_script()), f"--path={Path(gds).resolve()}",
           f"--topcell={topcell}", "--no_density", f"--run_dir={run_dir.resolve()}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    out = run_dir / "run_drc.out"
    out.write_text(p.stdout + p.stderr)
    rdb = report_path(run_dir, gds, topcell)
    try:
        rundir.written(run, rdb)
    except rundir.RunDirError as e:
        raise kit.KitError(f"kit DRC wrote no {rdb.name} (rc={p.returncode}); see {out} "
                           f"({e})") from None
    errors = count(rdb)
    verdict(p.stdout + p.stderr, p.returncode, errors, f" for {topcell}; see {out}")
    return {"errors": errors, "rc": p.returncode, "report": str(rdb), "run": run.id}


def count(rdb) -> dict:
    """{rule: items} of a kit DRC report database; KitError when it cannot be read whole or lists no rule
    of the deck (a report without its categories is no clean run)."""
    q = subprocess.run([kit.eda_python(), "-c", COUNT_RDB, str(rdb)], capture_output=True, text=True)
    if q.returncode:
        why = (q.stderr.strip().splitlines() or ["no message"])[-1][-300:]
        raise kit.KitError(f"could not read kit DRC report {rdb}: {why}")
    lines = q.stdout.splitlines()
    end = re.fullmatch(r"END-OF-COUNT (\d+)", lines[-1]) if lines else None
    if not end:
        raise kit.KitError(f"reading kit DRC report {rdb} ended early (no END-OF-COUNT line)")
    if int(end.group(1)) == 0:
        raise kit.KitError(f"kit DRC report {rdb} lists no rule (no <categories>): not a report of the deck")
    errors = {}
    for line in lines[:-1]:
        m = re.fullmatch(r"(.+)\t(\d+)", line)
        if not m:
            raise kit.KitError(f"unparsed line reading kit DRC report {rdb}: {line[:120]!r}")
        errors[m.group(1)] = int(m.group(2))
    return errors


def verdict(console: str, rc: int, errors: dict, where="") -> bool:
    """True (clean) / False (items) when run_drc.py's console, exit code and report agree: exactly one
    summary line, rc 0 with "Passed" and no item, rc 1 with "Failed" and items, no ERROR line of the run
    itself.  KitError (one line) otherwise."""
    for line in console.splitlines():
        m = _ERROR.search(line)
        if m and not _FAIL_LINES.search(line):
            raise kit.KitError(f"kit DRC logged an error{where}: {m.group(1).strip()[:160]}")
    if "Traceback (most recent call last)" in console:
        raise kit.KitError(f"kit DRC raised a Python exception{where}")
    said = [s for line in console.splitlines() for s in (PASSED, FAILED) if s in line]
    if len(said) != 1:
        raise kit.KitError(f"kit DRC printed {len(said)} 'KLayout DRC Check Passed/Failed' summaries, "
                           f"not one (rc={rc}){where}")
    clean = said[0] == PASSED
    if (rc, bool(errors)) != ((0, False) if clean else (1, True)):
        raise kit.KitError(f"kit DRC says {'Passed' if clean else 'Failed'} with rc={rc} and "
                           f"{sum(errors.values())} report item(s){where}")
    return clean


def report_path(run_dir, gds, topcell) -> Path:
    """The merged report run_drc.py writes: <layout stem>_<topcell>_full.lyrdb in its run folder."""
    return Path(run_dir) / f"{Path(gds).stem}_{topcell}_full.lyrdb"
