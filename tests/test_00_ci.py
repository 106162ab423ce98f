"""Level 0: the CI's own accounting -- the one list of unmet figures (unmet.toml), the pytest plugin
that reports its tests as UNMET (obtick/unmetplugin.py), the stage runner (tools/ci_stages.py), the
ban on skip/xfail markers and early returns in tests, and `obtick release`.

The synthetic stages are tests/cases/unmet/figures_case.py and two stages with a skip and an xfail
marker written by marked_case() below (made here, so that the only markers in the repository's tests
are the ones that must fail), each in a folder of its own with a list written for each case."""
import ast
import json
import importlib.util
import io
import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from obtick import cells, unmet
from obtick import release as R

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "unmet"


def marked_case(kind):
    """A synthetic stage: one test that passes and one carrying a `kind` marker (skip or xfail)."""
    marker = ".".join(("pytest", "mark", kind))
    return (f'"""A synthetic stage for tests/test_00_ci.py: a {kind} marker, which must fail CI."""\n'
            f"import pytest\n\n\ndef test_runs():\n    assert 1 + 1 == 2\n\n\n"
            f'@{marker}(reason="not ready")\ndef test_marked():\n    assert False\n')


def _ci_stages():
    spec = importlib.util.spec_from_file_location("ci_stages", ROOT / "tools" / "ci_stages.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


CI = _ci_stages()


def row(id, tests, fails_with="target >= 1.5x", pending=None):
    tests = ", ".join(f'"{t}"' for t in tests)
    text = textwrap.dedent(f"""
        [[row]]
        id = "{id}"
        what = "the speed of a synthetic figure"
        measured = "0.94x"
        target = ">= 1.5x"
        tests = [{tests}]
        fails_with = "{fails_with}"
        date = 2026-12-16
        """)
    return text + (f'pending = "{pending}"\n' if pending else "")


@pytest.fixture
def stage(tmp_path, monkeypatch):
    """A folder with tests/ holding the synthetic stages and a pytest.ini loading the plugin."""
    (tmp_path / "tests").mkdir()
    shutil.copyfile(CASES / "figures_case.py", tmp_path / "tests" / "test_figures.py")
    for kind in ("skip", "xfail"):
        (tmp_path / "tests" / f"test_{kind}.py").write_text(marked_case(kind))
    (tmp_path / "pytest.ini").write_text("[pytest]\naddopts = -p obtick.unmetplugin\n")
    monkeypatch.setenv("PYTHONPATH", str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""))
    return tmp_path


def pytest_in(folder, listed, *args):
    (folder / "unmet.toml").write_text(listed)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        f"--unmet-list={folder / 'unmet.toml'}", *args], cwd=folder, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def ci_run(folder, listed, files):
    (folder / "unmet.toml").write_text(listed)
    out = io.StringIO()
    stages = [(f, f"tests/{f}") for f in files]
    ok, passed, failed = CI.run(stages, root=folder, unmet_list=folder / "unmet.toml", out=out)
    return ok, out.getvalue()


UNMET = "tests/test_figures.py::test_unmet"
MET = "tests/test_figures.py::test_met"
BROKEN = "tests/test_figures.py::test_broken"


# -- the list --------------------------------------------------------------------------------------
def test_the_list_is_well_formed_and_names_real_tests():
    rows = unmet.load()
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", "tests"],
                       cwd=ROOT, capture_output=True, text=True)
    collected = set(l.strip() for l in p.stdout.splitlines() if "::" in l)
    assert len(collected) > 100, p.stdout[-2000:] + p.stderr[-2000:]
    for r in rows:
        for t in r.tests:
            assert t in collected, f"row {r.id}: {t} is not a test of this checkout"
        assert r.what and r.measured and r.target and r.fails_with
    pend = {r.pending for r in rows if r.pending}
    assert set(cells.PENDING) == pend and not pend & set(cells.CELLS)


def test_a_malformed_list_is_one_clear_error(tmp_path):
    bad = tmp_path / "unmet.toml"
    bad.write_text(row("a", [UNMET]).replace('target = ">= 1.5x"\n', ""))
    with pytest.raises(unmet.UnmetListError, match=r"row 1 \(a\): missing target"):
        unmet.load(bad)
    bad.write_text(row("a", [UNMET]) + row("a", [MET]))
    with pytest.raises(unmet.UnmetListError, match="id a used twice"):
        unmet.load(bad)
    bad.write_text(row("a", [UNMET]) + row("b", [UNMET]))
    with pytest.raises(unmet.UnmetListError, match="already behind row a"):
        unmet.load(bad)
    bad.write_text(row("a", ["test_unmet"]))
    with pytest.raises(unmet.UnmetListError, match="node ids"):
        unmet.load(bad)
    with pytest.raises(unmet.UnmetListError, match="is missing"):
        unmet.load(tmp_path / "none.toml")


# -- the plugin ------------------------------------------------------------------------------------
def test_listed_failing_figure_is_unmet_and_the_run_passes(stage):
    rc, out = pytest_in(stage, row("speed", [UNMET]), "tests/test_figures.py::test_unmet", "tests/test_figures.py::test_met")
    assert rc == 0, out
    assert re.search(r"1 passed, 1 unmet", out), out
    assert "UNMET [speed] tests/test_figures.py::test_unmet: speed: 0.94x" in out


def test_listed_test_that_passes_is_a_stale_row(stage):
    rc, out = pytest_in(stage, row("speed", [MET]), "tests/test_figures.py::test_met")
    assert rc == 1 and "stale row speed" in out and "1 failed" in out, out


def test_listed_test_failing_otherwise_still_fails(stage):
    rc, out = pytest_in(stage, row("speed", [BROKEN]), "tests/test_figures.py::test_broken")
    assert rc == 1 and "1 failed" in out and "listed under row speed" in out, out
    # an assertion without the row's words is not the figure either
    rc, out = pytest_in(stage, row("speed", [UNMET], fails_with="area"), "tests/test_figures.py::test_unmet")
    assert rc == 1 and "1 failed" in out, out


def test_unlisted_failing_figure_fails(stage):
    rc, out = pytest_in(stage, "", "tests/test_figures.py::test_unmet")
    assert rc == 1 and "1 failed" in out, out


# -- CI (tools/ci_stages.py) -----------------------------------------------------------------------
def test_ci_passes_with_every_failing_figure_listed_and_prints_the_list(stage):
    (stage / "tests" / "test_figures.py").write_text(
        (CASES / "figures_case.py").read_text().replace("def test_broken", "def broken"))
    for f in ("test_skip.py", "test_xfail.py"):
        (stage / "tests" / f).unlink()
    ok, out = ci_run(stage, row("speed", [UNMET]), ["test_figures.py"])
    assert ok, out
    assert "The list of unmet figures (unmet.toml): 1 row" in out
    assert "[speed] the speed of a synthetic figure\n    measured: 0.94x\n    target:   >= 1.5x\n" \
           "    test:     tests/test_figures.py::test_unmet -> unmet\n" in out, out
    assert out.rstrip().splitlines()[-1] == "1 passed, 0 failed"


def test_ci_fails_on_a_stale_row(stage):                                     # (a)
    ok, out = ci_run(stage, row("speed", [UNMET]) + row("old", [MET]), ["test_figures.py", "test_skip.py",
                                                                         "test_xfail.py"])
    assert not ok and "stale row old" in out and "row old: tests/test_figures.py::test_met stale" in out, out


def test_ci_fails_on_an_unlisted_failing_figure(stage):                      # (b)
    ok, out = ci_run(stage, "", ["test_figures.py", "test_skip.py", "test_xfail.py"])
    assert not ok, out
    assert re.search(r"\| test_figures.py (\| \d+ ){4}\| FAIL: .*2 failed", out), out
    # each failed test is named again after the list, one line each, where the log's tail shows it
    tail = out[out.index("The list of unmet figures"):]
    for t, why in ((UNMET, "AssertionError: speed: 0.94x the reference, target >= 1.5x"),     # whole, not cut
                   (BROKEN, "RuntimeError: the bench did not run")):
        assert f"FAIL: stage test_figures.py: FAILED {t} - {why}" in tail, out
    assert "FAIL: stage test_skip.py: 1 passed, 1 skipped" in tail, out


@pytest.mark.parametrize("case", ["skip", "xfail"])
def test_ci_fails_on_a_skip_or_xfail_marker(stage, case):                    # (c)
    ok, out = ci_run(stage, row("speed", [UNMET]), [f"test_{case}.py", "test_figures.py"])
    assert not ok
    word = {"skip": "1 skipped", "xfail": "1 xfailed"}[case]
    assert re.search(rf"\| test_{case}.py (\| \d+ ){{4}}\| FAIL: 1 passed, {word}.*fails the stage", out), out


def test_ci_fails_when_a_row_test_does_not_run_or_a_test_file_is_no_stage(stage):
    ok, out = ci_run(stage, row("speed", [UNMET]), ["test_skip.py", "test_xfail.py"])
    assert not ok and "row speed: tests/test_figures.py::test_unmet not run" in out, out
    assert "tests/test_figures.py is not a CI stage" in out


def test_the_budget_is_judged_at_its_edge():
    """A made-up stage table: stages one after another summing to one second over the budget fail, one
    second under pass; side by side, the run's span (first start to last end) is judged, not the sum."""
    def serial(walls):
        rows, t = [], 0.0
        for w in walls:
            rows.append({"start": t, "end": t + w})
            t += w
        return rows
    b = CI.BUDGET_S
    assert b == 3600
    over, under = serial([85, 1200, 2316]), serial([85, 1200, 2314])
    assert CI.span(over) == b + 1 and CI.span(under) == b - 1
    assert CI.budget_problem(over) == f"the run took {b + 1} s, over the {b} s budget"
    assert CI.budget_problem(under) is None
    side = [{"start": 0, "end": 85}, {"start": 85, "end": b - 1}, {"start": 85, "end": 2000}, {"start": 90, "end": 3000}]
    assert sum(r["end"] - r["start"] for r in side) > b and CI.budget_problem(side) is None
    side[2]["end"] = b + 1
    assert CI.budget_problem(side) == f"the run took {b + 1} s, over the {b} s budget"


def test_side_by_side_stages_each_have_a_run_folder_and_the_same_verdicts(stage):
    """lanes=2: the synthetic stages run at once, each with OBTICK_BUILD in build/ci/<stage>/, pytest's
    tmp_path in a folder of its own outside the checkout, and at nice 10 (neither is the critical stage), and the verdicts are those of the
    serial run (a stale row still fails)."""
    (stage / "tests" / "test_folder.py").write_text(
        "import os\nfrom pathlib import Path\n\n\ndef test_own_folder(tmp_path):\n"
        "    b = Path(os.environ['OBTICK_BUILD'])\n    assert b.parts[-3:] == ('ci', 'test_folder', 'build')\n"
        "    assert 'test_folder' in tmp_path.parts and Path.cwd() not in tmp_path.parents\n"
        "    assert os.nice(0) == 10          # not the critical stage: it runs at nice 10\n")
    (stage / "tests" / "test_figures.py").write_text(
        (CASES / "figures_case.py").read_text().replace("def test_broken", "def broken"))
    for f in ("test_skip.py", "test_xfail.py"):
        (stage / "tests" / f).unlink()
    files = ["test_figures.py", "test_folder.py"]
    stages = [(f, f"tests/{f}") for f in files]
    for listed, want, n in ((row("speed", [UNMET]), True, 2), (row("speed", [UNMET]) + row("old", [MET]), False, 1)):
        (stage / "unmet.toml").write_text(listed)
        out = io.StringIO()
        ok, passed, _ = CI.run(stages, root=stage, unmet_list=stage / "unmet.toml", out=out, lanes=2)
        assert ok is want and passed == n, out.getvalue()
        assert out.getvalue().count("=== stage started:") == 2
    assert "row old: tests/test_figures.py::test_met stale" in out.getvalue()
    assert (stage / "build" / "ci" / "test_folder.out").exists()


# Every stage of CI and the fewest tests it may hold: the counts of 2026-12-17 (main 7e73f24: 431 in all, 415
# passed and 16 listed as unmet on 2 cores).  Making CI faster drops no test: a stage may grow, never shrink.
FLOOR_2026_12_17 = {
    "tests/test_00_ci.py": 17, "tests/test_01_rules.py": 4, "tests/test_02_layout.py": 73,
    "tests/test_03_kit_checks.py": 82, "tests/test_03_pin_access.py": 20, "tests/test_04_errors.py": 7,
    "tests/test_05_measure.py": 31, "tests/test_06_cells.py": 90, "tests/test_07_liberty.py": 42,
    "tests/test_08_flow.py": 20, "tests/test_09_synth.py": 45,
}
BEFORE = 431                 # tests of the stages above when CI first ran its stages side by side
MIN_TESTS = dict(FLOOR_2026_12_17)
# stages added since, with their own minimum, and stages that grew since (a floor only rises)
MIN_TESTS.update({"tests/test_07_engine.py": 22,
                  "tests/test_03_kit_checks.py": 201,     # 2026-12-18: the fault cases of obtick check;
                                                          # 2026-12-20: the layout fault table, every cell
                  "tests/test_00_ci.py": 27,              # 2026-12-20: no fault code in the product
                  "tests/test_07_liberty.py": 60,         # 2026-12-18: every corner regenerated in full, damages
                  "tests/test_01_rules.py": 42,           # 2026-12-18: the specification, one change of each kind
                  "tests/test_04_fail_closed.py": 85})    # 2026-12-20: each flow-level gate intact, removed, garbled


def collected(path):
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", path],
                       cwd=ROOT, capture_output=True, text=True)
    m = re.search(r"^(\d+) tests? collected", p.stdout, re.M)
    assert p.returncode == 0 and m, f"{path}: collection failed: {p.stdout[-1000:]}{p.stderr[-1000:]}"
    return int(m.group(1))


def shortfalls(got, minimum=MIN_TESTS):
    """{stage: (collected, minimum)} for every stage that holds fewer tests than its minimum."""
    return {f: (got.get(f, 0), n) for f, n in minimum.items() if got.get(f, 0) < n}


def test_the_stages_hold_no_fewer_tests_than_before():
    """The stages are the test files of MIN_TESTS, each collecting at least its count (431 in all before CI
    ran its stages side by side)."""
    assert {w for _, w in CI.STAGES if isinstance(w, str)} == set(MIN_TESTS)
    assert sum(FLOOR_2026_12_17.values()) == BEFORE
    assert all(MIN_TESTS[f] >= n for f, n in FLOOR_2026_12_17.items())
    short = shortfalls({f: collected(f) for f in MIN_TESTS})
    assert not short, f"stages with fewer tests than before (collected, minimum): {short}"


def test_a_stage_one_test_short_is_caught():
    at = dict(MIN_TESTS)
    assert shortfalls(at) == {}
    for f in MIN_TESTS:
        one_short = {**at, f: at[f] - 1}
        assert shortfalls(one_short) == {f: (at[f] - 1, at[f])}
    assert shortfalls({k: v for k, v in at.items() if k != "tests/test_07_liberty.py"}) == \
        {"tests/test_07_liberty.py": (0, MIN_TESTS["tests/test_07_liberty.py"])}


def test_every_test_file_is_a_stage():
    assert CI.unstaged(CI.STAGES) == []
    assert len([s for s in CI.STAGES if isinstance(s[1], str)]) == len(list((ROOT / "tests").glob("test_*.py")))


# -- no skips, xfails or early returns in the tests ------------------------------------------------
BANNED = {"skip", "skipif", "xfail", "importorskip", "skipTest"}


def banned_in(path):
    """(line, what) for every skip/xfail marker or call, and every `return` inside a test function."""
    tree = ast.parse(Path(path).read_text())
    out = [(n.lineno, n.attr) for n in ast.walk(tree) if isinstance(n, ast.Attribute) and n.attr in BANNED]
    for f in ast.walk(tree):
        if isinstance(f, ast.FunctionDef) and f.name.startswith("test"):
            for n in ast.walk(f):
                if isinstance(n, ast.Return) and not any(
                        isinstance(g, (ast.FunctionDef, ast.Lambda)) and g is not f and n in ast.walk(g)
                        for g in ast.walk(f)):
                    out.append((n.lineno, f"return in {f.name}"))
    return out


def test_no_test_skips_xfails_or_returns_early():
    found = {str(p.relative_to(ROOT)): banned_in(p) for p in [*(ROOT / "tests").glob("*.py"),
                                                              *(ROOT / "tests" / "faults").glob("*.py")]}
    assert {k: v for k, v in found.items() if v} == {}


def test_the_scan_finds_skips_xfails_and_early_returns(tmp_path):
    for kind in ("skip", "xfail"):
        case = tmp_path / f"{kind}_case.py"
        case.write_text(marked_case(kind))
        assert [w for _, w in banned_in(case)] == [kind]
    early = tmp_path / "early_return.py"
    early.write_text("def test_a():\n    if True:\n        return\n    assert False\n\n"
                     "def test_b():\n    def helper():\n        return 1\n    assert helper() == 1\n")
    assert [w for _, w in banned_in(early)] == ["return in test_a"]


# -- fault code lives with the tests ---------------------------------------------------------------
# A planted fault (a deliberate test bug) is a function of tests/faults/ or a patch of tests/cases/faults/,
# applied by a test to a copy; the product (obtick/) holds none, and no switch of a product function makes its
# own check wrong.  Each fault module and patch says so in its first line.
FAULTS = ROOT / "tests" / "faults"
FAULT_PATCHES = ROOT / "tests" / "cases" / "faults"
FAULT_HEADER = "DELIBERATE TEST BUG"
# a module of fault code by its name; a function or class by a word of its name
FAULT_MODULE = re.compile(r"damage|planted|fault|keeper|sliver", re.I)
FAULT_WORD = re.compile(r"(^|_)(damage|damaged|damages|planted|plant|sliver|faulty)(_|$)", re.I)
# switches that once made a product check compare against a wrong model (now built by the test itself)
WRONG_MODEL_SWITCHES = {"model_words"}


def fault_names(folder=FAULTS):
    """The names every module of tests/faults defines at its top level (functions and classes)."""
    return {n.name for p in sorted(Path(folder).glob("*.py")) for n in ast.parse(p.read_text()).body
            if isinstance(n, (ast.FunctionDef, ast.ClassDef))}


def fault_code_in(pkg, names):
    """'path:line: what' for every sign of fault code in the package folder `pkg`: a module named like fault
    code, the deliberate-test-bug header anywhere in a file, a function or class named like fault code or
    named as one of tests/faults (`names`), and a parameter that switches a check to a wrong model."""
    pkg, out = Path(pkg), []
    for p in sorted(q for q in pkg.rglob("*") if q.is_file() and "__pycache__" not in q.parts):
        rel = p.relative_to(pkg.parent)
        if p.suffix == ".py" and FAULT_MODULE.search(p.stem):
            out.append(f"{rel}: a module named like fault code")
        text = p.read_text(errors="replace")
        for k, line in enumerate(text.splitlines(), 1):
            if FAULT_HEADER.lower() in line.lower():
                out.append(f"{rel}:{k}: says '{FAULT_HEADER}'")
        if p.suffix != ".py":
            continue
        for n in ast.walk(ast.parse(text)):
            if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                if n.name in names or FAULT_WORD.search(n.name):
                    out.append(f"{rel}:{n.lineno}: {n.name} is fault code")
            if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)):
                a = n.args
                for arg in [*a.posonlyargs, *a.args, *a.kwonlyargs]:
                    if arg.arg in WRONG_MODEL_SWITCHES:
                        out.append(f"{rel}:{n.lineno}: {n.name}({arg.arg}=...) switches its check to a wrong model")
    return out


def headerless(folder=FAULTS, patches=FAULT_PATCHES):
    """Fault modules and patches whose first line does not say they are a deliberate test bug (a module: its
    docstring's first line)."""
    files = sorted(Path(folder).glob("*.py")) + sorted(Path(patches).glob("*.patch"))
    heads = {p: (p.read_text().splitlines() or [""])[0] for p in files}
    return [p.name for p, h in heads.items() if not h.lstrip('"').startswith(FAULT_HEADER)]


def test_no_product_module_holds_fault_code():
    """obtick/ holds no fault code; tests/faults holds the fault functions (the ones that moved out of the
    product among them), and each of its modules and each fault patch starts with the header."""
    names = fault_names()
    assert {"m1_spacing", "poly_spacing", "remove_contact", "swap_labels", "cut_via", "tie_pin",
            "remove_devices", "remove_keepers", "find_keepers", "sliver_pin", "cover_pin", "lvs_damage",
            "drc_damage"} <= names, names
    assert fault_code_in(ROOT / "obtick", names) == []
    assert len(list(FAULTS.glob("*.py"))) >= 6 and list(FAULT_PATCHES.glob("*.patch"))
    assert headerless() == []


def test_the_fault_code_scan_finds_a_planted_case(tmp_path):
    """A copy of a product module with a fault function added, a module named like fault code, a product
    function with a wrong-model switch, the header in a product file, and a fault module or patch without
    the header: each is found; the unchanged copy is not."""
    names = fault_names()
    pkg = tmp_path / "obtick"
    pkg.mkdir()
    src = (ROOT / "obtick" / "pinaccess.py").read_text()
    add = lambda code: (pkg / "pinaccess.py").write_text(src + "\n\n" + code)
    found = lambda what: [x for x in fault_code_in(pkg, names) if what in x]
    (pkg / "pinaccess.py").write_text(src)
    assert fault_code_in(pkg, names) == []
    add("def sliver_pin(text, cell, pin):\n    return text\n")
    assert found("sliver_pin is fault code"), fault_code_in(pkg, names)
    add("def grow_metal(cell):\n    return cell\n")
    assert fault_code_in(pkg, names) == [], "a new name alone is no fault code"
    add('def shrink_pin(text):\n    """DELIBERATE TEST BUG: the pin cut."""\n    return text\n')
    assert found("says"), fault_code_in(pkg, names)
    add("def chain(words, model_words=None):\n    return words\n")
    assert found("wrong model"), fault_code_in(pkg, names)
    add("def lef_damage(text):\n    return text\n")
    assert found("lef_damage is fault code"), fault_code_in(pkg, names)
    (pkg / "pinaccess.py").write_text(src)
    (pkg / "damage.py").write_text('"""Damaged copies."""\n')
    assert fault_code_in(pkg, names) == ["obtick/damage.py: a module named like fault code"]
    (pkg / "damage.py").unlink()
    faults, patches = tmp_path / "faults", tmp_path / "patches"
    shutil.copytree(FAULTS, faults, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(FAULT_PATCHES, patches)
    assert headerless(faults, patches) == []
    (faults / "extra.py").write_text('"""Damaged copies of a cell."""\n')
    (patches / "extra.patch").write_text("A fault.\n--- a/x\n+++ b/x\n")
    assert headerless(faults, patches) == ["extra.py", "extra.patch"]


# -- release ---------------------------------------------------------------------------------------
def test_release_refuses_while_the_list_holds_a_row(tmp_path):              # (d)
    assert unmet.load(), "the list is empty: this test must then show a release being cut instead"
    p = subprocess.run([sys.executable, "-c", "import sys; from obtick.cli import main; sys.exit(main())",
                        "release", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("obtick: error: release refused: unmet.toml holds"), p.stderr
    assert list(tmp_path.iterdir()) == []
    listed = tmp_path / "one.toml"
    listed.write_text(row("speed", [UNMET]))
    with pytest.raises(R.ReleaseRefused, match="holds 1 unmet figure "):
        R.release(tmp_path / "out", listed)


def test_release_is_cut_when_the_list_is_empty(tmp_path):
    empty = tmp_path / "unmet.toml"
    empty.write_text("# every figure met\n")
    dest = R.release(tmp_path / "out", empty, progress=lambda m: None)
    names = sorted(f.name for f in dest.iterdir())
    assert names == sorted(["MANIFEST.txt", "obtick.gds", "obtick.cdl", "obtick.v", "obtick.lef",
                            "obtick_typ_1p20V_25C.lib", "obtick_slow_1p08V_125C.lib", "obtick_fast_1p32V_m40C.lib"])
    man = (dest / "MANIFEST.txt").read_text().splitlines()
    assert all(c in man[0] for c in cells.CELLS) and len(man) == len(names)
    with pytest.raises(R.ReleaseRefused, match="exists"):
        R.release(tmp_path / "out", empty)


# -- the run time on 2 cores (reports/ci.md) ---------------------------------------------------------
CI_REPORT = ROOT / "reports" / "ci.md"


def recorded_run(text):
    """(cores, total s, command, date) of the run reports/ci.md records (tools/ci_report.py's first line)."""
    m = re.search(r"^Run: `([^`]+)` on (\d{4}-\d\d-\d\d), (\d+) cores \([^)]*\).*?total (\d+) s", text, re.M | re.S)
    assert m, "reports/ci.md names no run (tools/ci_report.py writes it)"
    return int(m.group(3)), int(m.group(4)), m.group(1), m.group(2)


def test_recorded_run_is_read_or_refused():
    line = ("Run: `taskset -c 0,1 bash .ci/run` on 2026-12-17, 2 cores (0, 1), test stages 4 at a time "
            "(tools/ci_stages.py).  431 passed, 0 listed as unmet, 0 failed; total 2699 s (45.0 min)")
    assert recorded_run(line) == (2, 2699, "taskset -c 0,1 bash .ci/run", "2026-12-17")
    for bad in ("", line.replace("Run: ", "Ran: "), line.replace("total 2699 s", "total s")):
        with pytest.raises(AssertionError, match="names no run"):
            recorded_run(bad)


def test_ci_on_two_cores_within_its_target():
    """The last measured CI run (reports/ci.md) was on 2 cores and took no longer than TARGET_2_CORES_S."""
    cores, total, command, date = recorded_run(CI_REPORT.read_text())
    assert cores == 2, f"reports/ci.md records a run on {cores} cores, not 2"
    assert total <= CI.TARGET_2_CORES_S, (f"CI on 2 cores took {total} s ({total / 60:.1f} min; `{command}`, {date}), "
                                          f"target <= {CI.TARGET_2_CORES_S} s")


def test_a_stage_that_cannot_start_fails_the_run(stage, monkeypatch):
    """A stage whose process cannot be started (here: no such Python) is a failed stage with its reason in
    the table, side by side or one at a time; the other stages still run."""
    (stage / "tests" / "test_figures.py").write_text(
        (CASES / "figures_case.py").read_text().replace("def test_broken", "def broken"))
    for f in ("test_skip.py", "test_xfail.py"):
        (stage / "tests" / f).unlink()
    (stage / "unmet.toml").write_text(row("speed", [UNMET]))
    stages = [("build", [str(stage / "no_such_python"), "-c", "pass"]), ("test_figures.py", "tests/test_figures.py")]
    for lanes in (1, 2):
        out = io.StringIO()
        ok, passed, failed = CI.run(stages, root=stage, unmet_list=stage / "unmet.toml", out=out, lanes=lanes)
        text = out.getvalue()
        assert not ok and failed >= 1 and passed == 1, text
        assert re.search(r"\| build (\| \d+ ){4}\| FAIL: the stage could not run: FileNotFoundError", text), text


def _ci_report():
    spec = importlib.util.spec_from_file_location("ci_report", ROOT / "tools" / "ci_report.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_ci_report_names_its_run_and_refuses_a_partial_one(tmp_path):
    """tools/ci_report.py: the report's first line names the command, date and cores (read back by
    recorded_run); a missing, garbled or partial timing.json is one clear error, never a report."""
    rep = _ci_report()
    timing = {"total": 2000.0, "budget": 3600, "lanes": 4, "cores": [0, 1], "stages": [
        {"name": "build", "what": "-m obtick.cli build all", "start": 0, "end": 40, "s": 40, "cpu": 40, "nice": 0,
         "passed": 0, "unmet": 0, "failed": 0, "ok": True, "note": "rc=0", "durations": []},
        {"name": "07", "what": "tests/test_07_liberty.py", "start": 40, "end": 2000, "s": 1960, "cpu": 3500,
         "nice": 0, "passed": 40, "unmet": 3, "failed": 0, "ok": True, "note": "",
         "durations": [[1500.0, "setup", "tests/test_07_liberty.py::test_a"], [3.0, "call", "tests/x::b"]]}]}
    ci = tmp_path / "run" / "build" / "ci"
    ci.mkdir(parents=True)
    (ci / "timing.json").write_text(json.dumps(timing))
    text = rep.render(rep.load(tmp_path / "run"), "taskset -c 0,1 bash .ci/run", "2026-12-17")
    assert recorded_run(text) == (2, 2000, "taskset -c 0,1 bash .ci/run", "2026-12-17")
    assert "| 07 | 40 | 2000 | 1960 | 3500 | 0 | 43 | ok |" in text and "| 1500 | setup |" in text
    for bad in ("{", json.dumps({**timing, "stages": timing["stages"][:1] + [{"name": "07"}]}),
                json.dumps({k: v for k, v in timing.items() if k != "cores"})):
        (ci / "timing.json").write_text(bad)
        with pytest.raises(rep.ReportError):
            rep.load(tmp_path / "run")
    (ci / "timing.json").unlink()
    with pytest.raises(rep.ReportError, match="no CI timing"):
        rep.load(tmp_path / "run")
    rep.machine_paths(text, tmp_path / "run")                      # the report itself names no machine folder
    with pytest.raises(rep.ReportError, match="line 2 of the report names the machine folder"):
        rep.machine_paths(f"x\nfailed in {(tmp_path / 'run').resolve()}/build/ci\n", tmp_path / "run")
