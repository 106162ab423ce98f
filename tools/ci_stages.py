#!/usr/bin/env python3
"""The CI run, stage by stage: rebuild the library, then each test level.

Prints a timing table per stage and fails if any stage fails, is missing, skips a
test or selects none, or if the whole run passes the 60-minute budget."""
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUDGET_S = 3600

# (stage name, command).  Every stage must run; a missing test file fails the run.
STAGES = [
    ("build all cells from source", [sys.executable, "-m", "obtick.cli", "build", "all"]),
    ("01 rule table and layer map", "tests/test_01_rules.py"),
    ("02 layout geometry", "tests/test_02_layout.py"),
    ("03 kit DRC/LVS, abutment, XOR, LEF, damages", "tests/test_03_kit_checks.py"),
    ("04 errors on bad input", "tests/test_04_errors.py"),
]
OPTIONAL_LATER = [
    ("05 extraction and divider measurements", "tests/test_05_measure.py"),
    ("06 cell functions", "tests/test_06_cells.py"),
    ("07 Liberty and OpenSTA", "tests/test_07_liberty.py"),
    ("08 OpenROAD block", "tests/test_08_flow.py"),
    ("09 synthesis mapping", "tests/test_09_synth.py"),
]


def run_stage(name, what):
    t0 = time.time()
    if isinstance(what, list):
        p = subprocess.run(what, cwd=ROOT)
        return {"ok": p.returncode == 0, "passed": 0, "failed": int(p.returncode != 0), "note": f"rc={p.returncode}",
                "s": time.time() - t0}
    if not (ROOT / what).exists():
        return {"ok": False, "passed": 0, "failed": 1, "note": f"{what} is missing", "s": 0.0}
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rs", "-p", "no:cacheprovider", what],
                       cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(p.stdout[-6000:])
    sys.stderr.write(p.stderr[-2000:])
    tail = p.stdout.strip().splitlines()[-1] if p.stdout.strip() else ""
    count = {k: int(v) for v, k in re.findall(r"(\d+) (passed|failed|skipped|error|errors)", tail)}
    passed, failed = count.get("passed", 0), count.get("failed", 0) + count.get("error", 0) + count.get("errors", 0)
    skipped = count.get("skipped", 0)
    ok = p.returncode == 0 and passed > 0 and skipped == 0
    note = tail if ok else (tail + ("; skipped tests fail the run" if skipped else "") + ("; no test ran" if not passed else ""))
    return {"ok": ok, "passed": passed, "failed": failed + (0 if ok or failed else 1), "note": note,
            "s": time.time() - t0}


def main():
    stages = STAGES + [s for s in OPTIONAL_LATER if s[0] in ENABLED]
    t0, rows = time.time(), []
    for name, what in stages:
        print(f"\n=== stage: {name} ===", flush=True)
        rows.append((name, run_stage(name, what)))
    total = time.time() - t0
    print("\n| stage | seconds | result |\n|---|---|---|")
    for name, r in rows:
        print(f"| {name} | {r['s']:.0f} | {'ok' if r['ok'] else 'FAIL'}: {r['note']} |")
    print(f"| total | {total:.0f} | budget {BUDGET_S} s |")
    for name, what in OPTIONAL_LATER:
        if name not in ENABLED:
            print(f"| {name} | - | not in CI yet ({what} does not pass yet; see the issue notes) |")
    passed = sum(r["passed"] for _, r in rows)
    failed = sum(r["failed"] for _, r in rows)
    over = total > BUDGET_S
    if over:
        print(f"FAIL: the run took {total:.0f} s, over the {BUDGET_S} s budget")
        failed += 1
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and all(r["ok"] for _, r in rows) else 1


# Stages of OPTIONAL_LATER that are part of CI (each must exist and pass once listed here).
ENABLED = {"05 extraction and divider measurements", "06 cell functions", "08 OpenROAD block"}

if __name__ == "__main__":
    sys.exit(main())
