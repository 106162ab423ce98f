#!/usr/bin/env python3
"""reports/ci.md from the timing of a CI run (build/ci/timing.json, written by tools/ci_stages.py).

    python tools/ci_report.py RUN_FOLDER --command "taskset -c 0,1 bash .ci/run" [--note TEXT] [--out FILE]

RUN_FOLDER is the checkout the run was made in (its build/ci/timing.json is read).  The report names the
run (command, date, cores), shows the stage table (start, end, wall and CPU seconds: stages run side by
side, so the wall seconds do not add up to the total), and the slowest tests of the run.
"""
import argparse
import datetime
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ReportError(RuntimeError):
    pass


def load(run_dir) -> dict:
    p = Path(run_dir) / "build" / "ci" / "timing.json"
    if not p.is_file():
        raise ReportError(f"no CI timing in {p} (run tools/ci_stages.py there first)")
    try:
        t = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise ReportError(f"{p}: not JSON ({e})") from None
    for k in ("total", "budget", "lanes", "cores", "stages"):
        if k not in t:
            raise ReportError(f"{p}: no '{k}'")
    missing = [s["name"] for s in t["stages"] if "s" not in s]
    if missing:
        raise ReportError(f"{p}: stage(s) {missing} did not run: not a whole run")
    return t


def render(t: dict, command: str, date: str, note: str = "", slowest: int = 15) -> str:
    st = t["stages"]
    passed = sum(s["passed"] for s in st)
    unmet = sum(s["unmet"] for s in st)
    failed = sum(s["failed"] for s in st)
    cpu = sum(s["cpu"] for s in st)
    L = ["# CI run time", "",
         f"Run: `{command}` on {date}, {len(t['cores'])} cores ({', '.join(map(str, t['cores']))}), test stages "
         f"{t['lanes']} at a time (tools/ci_stages.py).  {passed} passed, {unmet} listed as unmet, {failed} failed; "
         f"total {t['total']:.0f} s ({t['total'] / 60:.1f} min) of the {t['budget']} s budget, {cpu:.0f} s of CPU "
         f"in all.", ""]
    if note:
        L += [note, ""]
    L += ["| stage | start s | end s | wall s | CPU s | nice | tests (passed + unmet) | result |",
          "|---|---|---|---|---|---|---|---|"]
    for s in st:
        L.append(f"| {s['name']} | {s['start']:.0f} | {s['end']:.0f} | {s['s']:.0f} | {s['cpu']:.0f} | "
                 f"{s.get('nice', 0)} | {s['passed'] + s['unmet'] if s['what'].startswith('tests/') else '-'} | "
                 f"{'ok' if s['ok'] else 'FAIL'} |")
    L += ["", f"The {slowest} slowest test phases (pytest `--durations`; a module fixture's time falls on the "
          "first test that uses it):", "", "| s | phase | test |", "|---|---|---|"]
    every = sorted(((d, ph, nid) for s in st for d, ph, nid in s.get("durations", [])), reverse=True)
    L += [f"| {d:.0f} | {ph} | `{nid}` |" for d, ph, nid in every[:slowest]]
    return "\n".join(L) + "\n"


def machine_paths(text, run_dir):
    """A tracked report names no folder of this machine: ReportError naming the first line that holds the run
    folder, the home folder or a temporary folder (a --tail-file of the run's raw output would)."""
    import os
    import tempfile
    folders = {str(Path(run_dir).resolve()), os.path.expanduser("~"), tempfile.gettempdir()} - {"", "/"}
    for n, line in enumerate(text.splitlines(), 1):
        hit = next((f for f in folders if f in line), None)
        if hit:
            raise ReportError(f"line {n} of the report names the machine folder {hit}: {line[:120]}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir")
    ap.add_argument("--command", required=True, help="the command that made the run, as typed")
    ap.add_argument("--date", default=datetime.date.today().isoformat())
    ap.add_argument("--note", default="", help="text after the run line")
    ap.add_argument("--tail-file", help="Markdown appended at the end (e.g. the run it is compared with)")
    ap.add_argument("--out", default=str(ROOT / "reports" / "ci.md"))
    a = ap.parse_args(argv)
    try:
        text = render(load(a.run_dir), a.command, a.date, a.note)
        if a.tail_file:
            text += "\n" + Path(a.tail_file).read_text()
        machine_paths(text, a.run_dir)
    except ReportError as e:
        print(f"ci_report: error: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
