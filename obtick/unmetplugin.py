"""pytest plugin: the tests behind the rows of unmet.toml (see obtick/unmet.py).

A test named by a row must fail its target: an AssertionError whose text holds the row's `fails_with`.
Such a failure is reported as UNMET (letter U, closing line "N unmet") and does not fail the run.
A listed test that passes fails as a stale row; a listed test that fails in any other way fails as
before, with a note naming the row.  Tests that no row names are untouched.

Options: --unmet-list FILE (default: unmet.toml of this checkout), --unmet-seen FILE (write what
every listed test did in this run as JSON, for tools/ci_stages.py).
"""
import json
from pathlib import Path

import pytest

from obtick import unmet

KEY = pytest.StashKey[dict]()


def pytest_addoption(parser):
    g = parser.getgroup("unmet", "the list of unmet figures (unmet.toml)")
    g.addoption("--unmet-list", default=None, help="the list of unmet figures (default: unmet.toml)")
    g.addoption("--unmet-seen", default=None, help="write the outcome of every listed test here (JSON)")


def pytest_configure(config):
    path = config.getoption("--unmet-list") or unmet.PATH
    try:
        rows = unmet.load(path)
    except unmet.UnmetListError as e:
        raise pytest.UsageError(str(e)) from None
    config.stash[KEY] = {"rows": unmet.by_test(rows), "seen": {}}


def _first_line(text, n=300):
    line = next((l for l in str(text).splitlines() if l.strip()), "")
    return line[:n]


@pytest.hookimpl(wrapper=True)
def pytest_runtest_makereport(item, call):
    rep = yield
    st = item.config.stash[KEY]
    row = st["rows"].get(item.nodeid)
    if row is None:
        return rep
    seen = st["seen"]
    if rep.when in ("setup", "teardown") and not rep.passed:
        seen[item.nodeid] = {"row": row.id, "outcome": "error" if rep.failed else "skipped",
                             "message": _first_line(rep.longreprtext)}
        return rep
    if rep.when != "call":
        return rep
    if rep.failed:
        exc = call.excinfo
        msg = str(exc.value) if exc is not None else rep.longreprtext
        if exc is not None and exc.errisinstance(AssertionError) and row.fails_with in msg:
            rep.outcome = "passed"
            rep.unmet = row.id
            seen[item.nodeid] = {"row": row.id, "outcome": "unmet", "message": _first_line(msg)}
        else:
            rep.sections.append(("unmet.toml", f"listed under row {row.id}, but it did not fail with an "
                                               f"AssertionError holding {row.fails_with!r}: a failure of "
                                               f"another kind is not the unmet figure"))
            seen[item.nodeid] = {"row": row.id, "outcome": "failed otherwise", "message": _first_line(msg)}
    elif rep.skipped:
        seen[item.nodeid] = {"row": row.id, "outcome": "skipped", "message": ""}
    else:
        rep.outcome = "failed"
        rep.longrepr = (f"stale row {row.id} in unmet.toml: {item.nodeid} passed, so the figure "
                        f"'{row.what}' is now met; remove the row (and say what was measured)")
        seen[item.nodeid] = {"row": row.id, "outcome": "stale", "message": "passed"}
    return rep


def pytest_report_teststatus(report, config):
    if report.when == "call" and getattr(report, "unmet", None):
        return "unmet", "U", ("UNMET", {"yellow": True})
    return None


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    seen = config.stash[KEY]["seen"]
    if not seen:
        return
    terminalreporter.section("unmet figures (unmet.toml)")
    for node, s in seen.items():
        terminalreporter.line(f"{s['outcome'].upper()} [{s['row']}] {node}: {s['message']}")


def pytest_sessionfinish(session, exitstatus):
    out = session.config.getoption("--unmet-seen")
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(json.dumps(session.config.stash[KEY]["seen"], indent=1))
