#!/usr/bin/env python3
"""The CI run, stage by stage: rebuild the library, then every test file as a stage.

The build stage runs first and alone: it makes every cell's layout from source and stores it
(obtick/memo.py), so that no later stage makes a layout again.  The test stages then run side by side,
at most LANES at a time, each in a run folder of its own (OBTICK_BUILD=build/ci/<stage>/build, pytest's
temporary folder obtick_ci_<checkout>/<stage> in the system's temporary folder), in ORDER: the stage whose
simulations are the run's critical path (stage 07: every Liberty corner regenerated in full, the three at
once, each with the run's cores) starts first at normal priority; every
other stage runs at `nice NICE`, so it takes the cycles that stage leaves and never slows it.  Pools
inside a stage are sized by the cores the run may use (obtick/cores.py).

Prints a line when a stage starts and ends, a timing table per stage (start, end, wall and CPU
seconds), the list of unmet figures (unmet.toml) with its row count, every failed test again, one line
each (pytest's `FAILED tests/x.py::t - why`, or the stage's note when it has none), so that the tail of
the log names it, and a closing `N passed, N failed` line.  Each stage's whole output, with the time of
every test (`--durations=0`), is kept in build/ci/<stage>.out (the build's in build/ci/build.out) and the
timings in build/ci/timing.json (tools/ci_report.py writes reports/ci.md from them).  Fails if a stage
fails, is missing, runs no test, or skips, xfails, deselects or xpasses a
test; if a test file under tests/ is not a stage; if a row's test did not fail its target in this run
(stale, not run or failed another way); or if the run, from the first stage's start to the last one's
end, takes longer than BUDGET_S.
"""
import hashlib
import json
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from obtick import spec, unmet  # noqa: E402

BUDGET_S = spec.get("ci.budget_s")       # a run over this fails (the specification's, spec/obtick.toml)
# The time a whole run should take on 2 cores (a clean clone, empty HOME, `taskset -c 0,1 bash .ci/run`), the
# machine CI may have: judged by tests/test_00_ci.py on the run that reports/ci.md records.
TARGET_2_CORES_S = spec.get("ci.two_core_target_s")

# (stage name, command or test file).  Every tests/test_*.py is a stage; none is left out.
BUILD_STAGE = "build all cells from source"
STAGES = [
    (BUILD_STAGE, [sys.executable, "-m", "obtick.cli", "build", "all"]),
    ("00 CI accounting: unmet list, markers, release", "tests/test_00_ci.py"),
    ("01 rule table, layer map, specification", "tests/test_01_rules.py"),
    ("02 layout geometry", "tests/test_02_layout.py"),
    ("03 kit DRC/LVS, abutment, XOR, LEF, damages", "tests/test_03_kit_checks.py"),
    ("03 router pin access, every cell, four orientations", "tests/test_03_pin_access.py"),
    ("04 errors on bad input", "tests/test_04_errors.py"),
    ("04 fail closed: flow, STA, Liberty, benches, synthesis, unmet list", "tests/test_04_fail_closed.py"),
    ("05 extraction, divider measurements, targets", "tests/test_05_measure.py"),
    ("06 cell functions", "tests/test_06_cells.py"),
    ("07 Liberty and OpenSTA", "tests/test_07_liberty.py"),
    ("07 characterization engine: points alone, restarts, searches", "tests/test_07_engine.py"),
    ("08 OpenROAD block", "tests/test_08_flow.py"),
    ("09 synthesis mapping", "tests/test_09_synth.py"),
]
# Start order of the test stages after the build: the critical path first, then the longest.
ORDER = ["tests/test_07_liberty.py", "tests/test_08_flow.py", "tests/test_05_measure.py",
         "tests/test_06_cells.py", "tests/test_07_engine.py", "tests/test_03_pin_access.py", "tests/test_03_kit_checks.py",
         "tests/test_09_synth.py", "tests/test_02_layout.py", "tests/test_00_ci.py", "tests/test_04_errors.py",
         "tests/test_04_fail_closed.py", "tests/test_01_rules.py"]
CRITICAL = {"tests/test_07_liberty.py"}      # runs at normal priority; the others at `nice NICE`
NICE = 10
LANES = 4                                    # test stages at once
# outcomes in pytest's closing line that fail a stage whatever the exit code
FORBIDDEN = ("skipped", "xfailed", "xpassed", "deselected")
COUNTED = ("passed", "failed", "errors", "error", "unmet") + FORBIDDEN


def closing_counts(stdout):
    """{outcome: n} from pytest's closing line ('3 passed, 1 unmet, 2 skipped in 4.0s')."""
    lines = [l for l in stdout.strip().splitlines() if re.search(r"\b(passed|failed|error|errors|no tests ran)\b", l)]
    tail = lines[-1] if lines else ""
    return tail.strip("= "), {k: int(v) for v, k in re.findall(r"(\d+) (" + "|".join(COUNTED) + r")\b", tail)}


def failed_lines(stdout):
    """pytest's one-line verdicts of the tests that failed or errored ('FAILED tests/x.py::t - why'), from
    the short summary that `-rfE` prints, in order."""
    block = stdout.split("short test summary info", 1)[1] if "short test summary info" in stdout else ""
    return [l.strip() for l in block.splitlines() if re.match(r"(FAILED|ERROR) ", l.strip())]


def durations(stdout):
    """[(seconds, phase, node id)] from pytest's '--durations' block."""
    block = stdout.split("slowest durations", 1)[1] if "slowest durations" in stdout else ""
    return [(float(s), ph, nid) for s, ph, nid in re.findall(r"^([\d.]+)s (setup|call|teardown)\s+(\S+)$", block, re.M)]


def _spawn(cmd, root, env, nice):
    """Run `cmd`; returns (rc, stdout, stderr, cpu seconds of it and every process it waited for)."""
    p = subprocess.Popen(cmd, cwd=root, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if nice:
        # set from here, not by a preexec_fn (not safe beside other threads): pytest starts no tool in its
        # first milliseconds, and every process it starts later inherits the priority
        os.setpriority(os.PRIO_PROCESS, p.pid, nice)
    out, err = [], []
    readers = [threading.Thread(target=lambda s=s, b=b: b.append(s.read()), daemon=True)
               for s, b in ((p.stdout, out), (p.stderr, err))]
    for t in readers:
        t.start()
    _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    for t in readers:
        t.join()
    return p.returncode, "".join(out), "".join(err), ru.ru_utime + ru.ru_stime


def stage_dir(root, what):
    return Path(root) / "build" / "ci" / Path(what).stem


def stage_tmp(root, what):
    """pytest's temporary folder of a stage: outside the checkout (the block flow refuses a WORK_HOME inside
    it), in the system's temporary folder, named after the checkout and the stage."""
    tag = hashlib.sha256(str(Path(root).resolve()).encode()).hexdigest()[:10]
    return Path(tempfile.gettempdir()) / f"obtick_ci_{tag}" / Path(what).stem


def run_stage(name, what, root=ROOT, seen_dir=None, unmet_list=None, out=sys.stdout, nice=0, isolate=False):
    """Run one stage; returns its row of the stage table (ok, counts, note, seconds, cpu, output)."""
    t0 = time.time()
    env = dict(os.environ)
    env["COLUMNS"] = "400"                  # pytest cuts its FAILED lines at the terminal's width; keep them whole
    if isinstance(what, list):
        rc, so, se, cpu = _spawn(what, root, env, nice)
        return {"ok": rc == 0, "passed": 0, "failed": int(rc != 0), "unmet": 0, "note": f"rc={rc}",
                "s": time.time() - t0, "cpu": cpu, "seen": {}, "stdout": so, "stderr": se, "durations": []}
    if not (Path(root) / what).exists():
        return {"ok": False, "passed": 0, "failed": 1, "unmet": 0, "note": f"{what} is missing", "s": 0.0,
                "cpu": 0.0, "seen": {}, "stdout": "", "stderr": "", "durations": []}
    own = stage_dir(root, what)
    seen_file = Path(seen_dir or own.parent) / (Path(what).stem + "_unmet.json")
    seen_file.parent.mkdir(parents=True, exist_ok=True)
    seen_file.unlink(missing_ok=True)
    cmd = [sys.executable, "-m", "pytest", "-q", "-rfEsxX", "-p", "no:cacheprovider", "--durations=0",
           f"--unmet-seen={seen_file}"]
    if isolate:
        # a run folder of its own: views, measurements, Liberty work, pytest's tmp_path
        (own / "build").mkdir(parents=True, exist_ok=True)
        env["OBTICK_BUILD"] = str(own / "build")
        stage_tmp(root, what).parent.mkdir(parents=True, exist_ok=True)     # pytest makes the last level only
        cmd.append(f"--basetemp={stage_tmp(root, what)}")
    if unmet_list:
        cmd.append(f"--unmet-list={unmet_list}")
    rc, so, se, cpu = _spawn(cmd + [what], root, env, nice)
    tail, count = closing_counts(so)
    passed = count.get("passed", 0)
    failed = count.get("failed", 0) + count.get("error", 0) + count.get("errors", 0)
    bad = [f"{count[k]} {k}" for k in FORBIDDEN if count.get(k)]
    ok = rc == 0 and passed + count.get("unmet", 0) > 0 and not bad and not failed
    note = tail
    if bad:
        note += f"; {', '.join(bad)}: a skipped, xfailed, xpassed or deselected test fails the stage"
    if not passed + count.get("unmet", 0):
        note += "; no test ran"
    seen = json.loads(seen_file.read_text()) if seen_file.exists() else {}
    return {"ok": ok, "passed": passed, "failed": failed + (0 if ok or failed else 1), "unmet": count.get("unmet", 0),
            "note": note, "s": time.time() - t0, "cpu": cpu, "seen": seen, "stdout": so, "stderr": se,
            "durations": durations(so)}


def unstaged(stages, root=ROOT):
    """Test files under tests/ that no stage runs."""
    staged = {w for _, w in stages if isinstance(w, str)}
    return sorted(str(p.relative_to(root)) for p in (Path(root) / "tests").glob("test_*.py")
                  if str(p.relative_to(root)) not in staged)


def span(rows):
    """Seconds from the first stage's start to the last stage's end (rows: dicts with 'start', 'end')."""
    return max(r["end"] for r in rows) - min(r["start"] for r in rows) if rows else 0.0


def budget_problem(rows, budget=BUDGET_S):
    """The budget verdict on a stage table: a line when the run's span is over `budget`, else None."""
    t = span(rows)
    return f"the run took {t:.0f} s, over the {budget} s budget" if t > budget else None


def schedule(stages, order=ORDER):
    """The test stages in start order: those named in `order` first, in its order, then the rest as listed."""
    tests = [s for s in stages if isinstance(s[1], str)]
    rank = {w: k for k, w in enumerate(order)}
    return sorted(tests, key=lambda s: rank.get(s[1], len(order)))


def run(stages=STAGES, root=ROOT, unmet_list=None, budget=BUDGET_S, out=sys.stdout, lanes=1, isolate=None,
        critical=CRITICAL, nice=NICE, order=ORDER):
    """Run the stages (commands first, one at a time; then the test files, `lanes` at a time); returns
    (ok, passed, failed).  Prints the stage table, the list and the closing line."""
    rows_list = unmet.load(unmet_list or unmet.PATH)
    isolate = lanes > 1 if isolate is None else isolate
    t0 = time.time()
    rows, lock = {}, threading.Lock()
    ci_dir = Path(root) / "build" / "ci"
    ci_dir.mkdir(parents=True, exist_ok=True)

    def one(name, what, prio):
        with lock:
            out.write(f"=== stage started: {name} (at {time.time() - t0:.0f} s"
                      f"{', nice ' + str(prio) if prio else ''}) ===\n")
            out.flush()
        start = time.time() - t0
        try:
            r = run_stage(name, what, root, unmet_list=unmet_list, out=out, nice=prio,
                          isolate=isolate and isinstance(what, str))
        except Exception as e:              # noqa: BLE001 - a stage that cannot run is a failed stage
            r = {"ok": False, "passed": 0, "failed": 1, "unmet": 0, "s": time.time() - t0 - start, "cpu": 0.0,
                 "note": f"the stage could not run: {type(e).__name__}: {e}", "seen": {}, "stdout": "",
                 "stderr": "", "durations": []}
        r.update(start=start, end=time.time() - t0, nice=prio)
        (ci_dir / f"{_stem(stages, name)}.out").write_text(r["stdout"] + "\n--- stderr ---\n" + r["stderr"])
        with lock:
            rows[name] = r
            out.write(f"\n=== stage: {name} ({r['s']:.0f} s, {r['cpu']:.0f} s CPU) ===\n")
            out.write(r["stdout"][-8000:])
            out.write(r["stderr"][-2000:])
            out.flush()

    for name, what in stages:
        if not isinstance(what, str):
            one(name, what, 0)
    queue = list(schedule(stages, order))
    running = []
    while queue or running:
        running = [t for t in running if t.is_alive()]
        while queue and len(running) < max(1, lanes):
            name, what = queue.pop(0)
            prio = 0 if (what in critical or lanes == 1) else nice
            t = threading.Thread(target=one, args=(name, what, prio))
            t.start()
            running.append(t)
        time.sleep(0.2)
    total = time.time() - t0
    table = [(name, rows[name]) for name, _ in stages if name in rows]
    out.write("\n| stage | start s | end s | wall s | CPU s | result |\n|---|---|---|---|---|---|\n")
    for name, r in table:
        out.write(f"| {name} | {r['start']:.0f} | {r['end']:.0f} | {r['s']:.0f} | {r['cpu']:.0f} | "
                  f"{'ok' if r['ok'] else 'FAIL'}: {r['note']} |\n")
    out.write(f"| total | 0 | {total:.0f} | {total:.0f} | {sum(r['cpu'] for _, r in table):.0f} | "
              f"budget {budget} s, {lanes} stage(s) at a time |\n")
    (ci_dir / "timing.json").write_text(json.dumps(
        {"total": total, "budget": budget, "lanes": lanes, "cores": _cores(),
         "stages": [{"name": n, "what": w if isinstance(w, str) else " ".join(w[1:]),
                     **{k: rows[n][k] for k in ("start", "end", "s", "cpu", "nice", "passed", "unmet", "failed",
                                                 "ok", "note", "durations") if n in rows}}
                    for n, w in stages]}, indent=1))
    failed = sum(r["failed"] for _, r in table)
    passed = sum(r["passed"] for _, r in table)
    problems = []
    for f in unstaged(stages, root):
        problems.append(f"{f} is not a CI stage (every test file runs)")
    seen = {k: v for _, r in table for k, v in r["seen"].items()}
    outcome = {t: seen[t]["outcome"] if t in seen else "not run" for r in rows_list for t in r.tests}
    for r in rows_list:
        for t in r.tests:
            if outcome[t] != "unmet":
                problems.append(f"row {r.id}: {t} {outcome[t]} (a row's test must run and still fail its target)")
    over = budget_problem([{"start": 0.0, "end": total}] + [r for _, r in table], budget)
    if over:
        problems.append(over)
    out.write("\n" + unmet.table(rows_list, outcome) + "\n\n")
    # every failed test again, one line each, last, where a reader of the log's tail sees it
    for name, r in table:
        if not r["ok"]:
            lines = failed_lines(r["stdout"]) or [r["note"]]
            for l in lines:
                out.write(f"FAIL: stage {name}: {l}  (whole output: build/ci/{_stem(stages, name)}.out)\n")
    for p in problems:
        out.write(f"FAIL: {p}\n")
    failed += len(problems)
    ok = failed == 0 and all(r["ok"] for _, r in table) and len(table) == len(stages)
    n_unmet = sum(1 for v in outcome.values() if v == "unmet")
    out.write(f"unmet figures: {len(rows_list)} rows ({n_unmet} tests still failing their targets, as listed)\n")
    out.write(f"{passed} passed, {failed} failed\n")
    out.flush()
    return ok, passed, failed


def _stem(stages, name):
    what = dict(stages)[name]
    return Path(what).stem if isinstance(what, str) else "build"


def _cores():
    try:
        return sorted(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        return []


def main():
    try:
        ok, _, _ = run(lanes=LANES)
    except unmet.UnmetListError as e:       # the list cannot be read: no stage's verdict counts
        print(f"FAIL: the list of unmet figures: {e}")
        return 1
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
