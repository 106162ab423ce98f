"""The one list of figures not yet met: `unmet.toml` at the top of the checkout.

Every row names a figure (a target, a cell not delivered, a criterion that does not pass), its
measured value with corner and bench, the target, the test(s) that check it and the date.  The test
behind a row runs in CI and must still fail its target, with an AssertionError whose text holds the
row's `fails_with`; the pytest plugin obtick/unmetplugin.py (loaded by pyproject.toml) reports it as UNMET.  A listed test that
passes fails as a stale row; a listed test that fails in another way fails as before; a failing test
without a row fails as before.  `obtick release` refuses while the list holds a row.

A row with `pending = "CELL"` keeps that cell out of the library (obtick.cells.CELLS): it is built
and checked by name, and joins the library when its row leaves the list.
"""
import datetime
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "unmet.toml"
FIELDS = ("id", "what", "measured", "target", "tests", "fails_with", "date")


class UnmetListError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    id: str
    what: str
    measured: str
    target: str
    tests: tuple
    fails_with: str
    date: datetime.date
    pending: str = ""                 # a cell kept out of the library by this row
    extra: dict = field(default_factory=dict)


def load(path=PATH) -> list:
    """The rows of the list, checked for form: every field present, ids unique, each test named once."""
    path = Path(path)
    if not path.exists():
        raise UnmetListError(f"{path} is missing (the list of unmet figures; a list with no [[row]] is empty)")
    text = path.read_text()
    if text and not text.endswith("\n"):   # cut short: a list cut inside its comments would read as empty
        raise UnmetListError(f"{path.name} does not end with a line end: cut short "
                             f"(last line {text.splitlines()[-1][:60]!r})")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise UnmetListError(f"{path.name}: {e}") from None
    other = sorted(set(data) - {"row"})
    if other:       # a misspelt [[row]] would otherwise read as an empty list: every figure met
        raise UnmetListError(f"{path.name}: unknown table(s) or key(s) {', '.join(other)} (rows are [[row]])")
    if not isinstance(data.get("row", []), list) or not all(isinstance(r, dict) for r in data.get("row", [])):
        raise UnmetListError(f"{path.name}: row must be an array of tables ([[row]])")
    rows, seen_id, seen_test = [], set(), {}
    for i, r in enumerate(data.get("row", [])):
        where = f"{path.name} row {i + 1} ({r.get('id', 'no id')})"
        missing = [k for k in FIELDS if k not in r or r[k] in ("", [], None)]
        if missing:
            raise UnmetListError(f"{where}: missing {', '.join(missing)}")
        unknown = set(r) - set(FIELDS) - {"pending"}
        if unknown:
            raise UnmetListError(f"{where}: unknown field(s) {', '.join(sorted(unknown))}")
        if not isinstance(r["date"], datetime.date):
            raise UnmetListError(f"{where}: date must be a TOML date (YYYY-MM-DD)")
        if not isinstance(r["tests"], list) or not all(isinstance(t, str) and "::" in t for t in r["tests"]):
            raise UnmetListError(f"{where}: tests must be a list of pytest node ids (file::test[param])")
        if r["id"] in seen_id:
            raise UnmetListError(f"{where}: id {r['id']} used twice")
        seen_id.add(r["id"])
        for t in r["tests"]:
            if t in seen_test:
                raise UnmetListError(f"{where}: test {t} is already behind row {seen_test[t]}")
            seen_test[t] = r["id"]
        rows.append(Row(r["id"], r["what"], r["measured"], r["target"], tuple(r["tests"]), r["fails_with"],
                        r["date"], r.get("pending", "")))
    return rows


def by_test(rows) -> dict:
    """pytest node id -> Row."""
    return {t: r for r in rows for t in r.tests}


def pending_cells(path=PATH) -> dict:
    """cell name -> row id, for the rows that keep a cell out of the library."""
    return {r.pending: r.id for r in load(path) if r.pending}


def table(rows, seen=None) -> str:
    """The list as CI prints it, one block per row; `seen`: node id -> what the test did in this run."""
    head = f"The list of unmet figures (unmet.toml): {len(rows)} row{'s' if len(rows) != 1 else ''}"
    if not rows:
        return head + " -- every figure is met; a release may be cut."
    L = [head]
    for r in rows:
        L += ["", f"[{r.id}] {r.what}" + (f" (keeps {r.pending} out of the library)" if r.pending else ""),
              f"    measured: {r.measured}", f"    target:   {r.target}"]
        L += [f"    test:     {t} -> {(seen or {}).get(t, 'not run')}" for t in r.tests]
        L.append(f"    since:    {r.date}")
    L += ["", f"{len(rows)} unmet figure{'s' if len(rows) != 1 else ''}: no release is cut while the list "
              f"holds a row (`obtick release` refuses)."]
    return "\n".join(L)
