"""Wrapper for the kit's run_lvs.py.  The verdict comes from its log, never its exit code
(run_lvs.py exits 0 on a mismatch)."""
import subprocess
from pathlib import Path

from . import kit

MATCH = "Congratulations! Netlists match"


def run(gds: Path, cdl: Path, topcell: str, run_dir: Path, deep=False) -> dict:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit.eda_python(), str(kit.lvs_script()), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--topcell={topcell}", f"--run_dir={run_dir.resolve()}"]
    if deep:
        cmd.append("--run_mode=deep")
    p = subprocess.run(cmd, capture_output=True, text=True)
    out = p.stdout + p.stderr
    (run_dir / "run_lvs.out").write_text(out)
    log = run_dir / f"{topcell}.log"
    text = out + (log.read_text() if log.exists() else "")
    if "Status" not in text and MATCH not in text and "don't match" not in text:
        raise kit.KitError(f"kit LVS gave no verdict for {topcell} (rc={p.returncode}); see {run_dir}")
    return {"match": MATCH in text, "log": str(log)}
