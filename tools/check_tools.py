#!/usr/bin/env python3
"""Check, before any test runs, that every tool and folder CI uses is there at the version the table names.

The table is tools/requirements.toml (the only place the versions are written; the README's CI table is
printed from it with --readme).  Each entry is checked in turn -- the [[folder]] entries first, then the
[[tool]] entries in table order -- and gives one line `ok NAME VERSION (PATH)` on stdout.  At the first
entry that does not hold (a tool not on PATH, a version command that fails, hangs or prints another
version, an environment variable not set, a folder missing) it prints ONE line
`check_tools: error: NAME ...: what is wrong, what was wanted, what was found` on stderr and exits 1.
A table that cannot be read (no file, not TOML, an entry without its version, ...) is the same one-line
error before anything runs: it never passes.  Each version command runs under a hang guard (the table's
`guard_s`); a command still running then is killed and is a failure.  Exit 0 only when every entry holds.

    python3 tools/check_tools.py [--table FILE]          check (what .ci/run does first)
    python3 tools/check_tools.py --readme                the README's CI table, from the table
    python3 tools/check_tools.py --write-readme          put it into README.md between its markers
    python3 tools/check_tools.py --debian-packages       the Debian packages CI installs (for .ci/run)
"""
import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = Path(__file__).resolve().parent / "requirements.toml"
README = ROOT / "README.md"
BEGIN = "<!-- begin: tools/requirements.toml (`python3 tools/check_tools.py --write-readme` writes this table) -->"
END = "<!-- end: tools/requirements.toml -->"

TOOL_KEYS = {"name": str, "command": str, "version_args": list, "pattern": str, "version": str,
             "used_for": str, "match": str, "debian": str}
TOOL_REQUIRED = ("name", "command", "version_args", "pattern", "version", "used_for")
FOLDER_KEYS = {"name": str, "env": str, "path": str, "holds": list, "used_for": str}
FOLDER_REQUIRED = tuple(FOLDER_KEYS)
MATCHES = ("exact", "prefix")


class Problem(Exception):
    """One entry (or the table) does not hold: the message is the whole error line after 'check_tools: error: '."""


def one_line(text, limit=None) -> str:
    """`text` with control characters shown as '?' (a newline would make two lines), cut at `limit`."""
    s = "".join(c if c.isprintable() else "?" for c in str(text))
    return s if limit is None or len(s) <= limit else s[:limit] + "..."


# --------------------------------------------------------------------------- the table

def load(path=TABLE) -> dict:
    """The table, checked: {"guard_s": float, "folder": [...], "tool": [...]}; raises Problem (one line)."""
    where = f"table {one_line(path)}"
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise Problem(f"{where}: cannot be read ({e.strerror}); wanted the TOML table of tools") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise Problem(f"{where}: not valid TOML ({one_line(e)}); wanted the TOML table of tools") from None
    unknown = sorted(set(data) - {"guard_s", "folder", "tool"})
    if unknown:
        raise Problem(f"{where}: unknown top-level key(s) {', '.join(unknown)}; wanted guard_s, [[folder]], [[tool]]")
    guard = data.get("guard_s", 60)
    if isinstance(guard, bool) or not isinstance(guard, (int, float)) or not guard > 0:
        raise Problem(f"{where}: guard_s is {guard!r}; wanted a number of seconds above 0")
    folders = _entries(data, "folder", FOLDER_KEYS, FOLDER_REQUIRED, where)
    tools = _entries(data, "tool", TOOL_KEYS, TOOL_REQUIRED, where)
    if not tools:
        raise Problem(f"{where}: no [[tool]] entry; wanted at least one tool to check")
    names = [e["name"] for e in folders + tools]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise Problem(f"{where}: name(s) {', '.join(dup)} given twice; wanted each entry once")
    for k, t in enumerate(tools, 1):
        what = f"{where}: [[tool]] {k} ({one_line(t['name'])})"
        if t.get("match", "exact") not in MATCHES:
            raise Problem(f"{what}: match is {t['match']!r}; wanted one of {', '.join(MATCHES)}")
        if not all(isinstance(a, str) for a in t["version_args"]):
            raise Problem(f"{what}: version_args {t['version_args']!r} holds a non-string; wanted a list of strings")
        try:
            rx = re.compile(t["pattern"], re.M)
        except re.error as e:
            raise Problem(f"{what}: pattern {t['pattern']!r} is not a regular expression ({e})") from None
        if rx.groups < 1:
            raise Problem(f"{what}: pattern {t['pattern']!r} has no group; wanted one group around the version")
    for k, f in enumerate(folders, 1):
        if not all(isinstance(h, str) and h for h in f["holds"]):
            raise Problem(f"{where}: [[folder]] {k} ({one_line(f['name'])}): holds {f['holds']!r}; "
                          f"wanted a list of paths")
    return {"guard_s": float(guard), "folder": folders, "tool": tools}


def _entries(data, kind, keys, required, where):
    entries = data.get(kind, [])
    if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
        raise Problem(f"{where}: {kind} is not an array of tables; wanted [[{kind}]] entries")
    for k, e in enumerate(entries, 1):
        what = f"{where}: [[{kind}]] {k}" + (f" ({one_line(e['name'])})" if isinstance(e.get("name"), str) else "")
        for key in required:
            if key not in e:
                raise Problem(f"{what}: no '{key}'; wanted {', '.join(required)}")
        for key, v in e.items():
            if key not in keys:
                raise Problem(f"{what}: unknown key '{one_line(key)}'; wanted {', '.join(keys)}")
            if not isinstance(v, keys[key]):
                raise Problem(f"{what}: '{key}' is {v!r}; wanted a {keys[key].__name__}")
            if keys[key] is str and not v.strip():
                raise Problem(f"{what}: '{key}' is empty; wanted a value")
    return entries


# --------------------------------------------------------------------------- the checks

def wanted(t) -> str:
    return t["version"] + (".x" if t.get("match", "exact") == "prefix" else "")


def version_ok(t, found) -> bool:
    want = t["version"]
    return found == want or (t.get("match", "exact") == "prefix" and found.startswith(want + "."))


def shown(t) -> str:
    """The version command as one would type it."""
    return " ".join([t["command"], shlex.join(t["version_args"])]).strip()


def resolve(t, env) -> str:
    """The executable of tool entry `t`: a name looked up on PATH, or a path starting with $VAR."""
    cmd, name = t["command"], one_line(t["name"])
    m = re.fullmatch(r"\$(\w+)(.*)", cmd)
    if m:
        var, rest = m.groups()
        if not env.get(var):
            raise Problem(f"{name}: ${var} is not set: wanted {wanted(t)} at {one_line(cmd)}, "
                          f"found no {var} in the environment")
        path = os.path.normpath(env[var] + rest)          # as ORFS's $(abspath ...) spells it
        if not os.path.isfile(path):
            raise Problem(f"{name}: {one_line(path)} (from {one_line(cmd)}, {var}={one_line(env[var])}) is missing: "
                          f"wanted {wanted(t)} there, found no file")
        if not os.access(path, os.X_OK):
            raise Problem(f"{name}: {one_line(path)} (from {one_line(cmd)}) is not executable: wanted {wanted(t)} "
                          f"there, found a file without execute permission")
        return path
    path = shutil.which(cmd, path=env.get("PATH", os.defpath))
    if not path:
        raise Problem(f"{name}: `{one_line(cmd)}` not found on PATH: wanted {wanted(t)} ({one_line(t['used_for'])}), "
                      f"found none in PATH={one_line(env.get('PATH', ''))}")
    return path


def check_tool(t, guard, env=None) -> str:
    """The ok line of tool entry `t`, or Problem."""
    env = dict(os.environ if env is None else env)
    name = one_line(t["name"])
    path = resolve(t, env)
    where = f"{name} ({one_line(path)})"
    cmd = shown(t)
    try:
        p = subprocess.run([path, *t["version_args"]], stdin=subprocess.DEVNULL, capture_output=True, text=True,
                           errors="replace", env=env, timeout=guard)
    except subprocess.TimeoutExpired:
        raise Problem(f"{where}: `{one_line(cmd)}` still running after {guard:g} s (hang guard): killed, no version "
                      f"read; wanted {wanted(t)}") from None
    except OSError as e:
        raise Problem(f"{where}: `{one_line(cmd)}` cannot be run ({e.strerror}); wanted {wanted(t)}") from None
    out = p.stdout + p.stderr
    first = next((l.strip() for l in out.splitlines() if l.strip("* \t")), "")
    if p.returncode != 0:
        raise Problem(f"{where}: `{one_line(cmd)}` exited {p.returncode}: wanted exit 0 and version {wanted(t)}, "
                      f"found output '{one_line(first, 120)}'")
    m = re.search(t["pattern"], out, re.M)
    if not m or not m.group(1):
        raise Problem(f"{where}: `{one_line(cmd)}` printed no version: wanted {wanted(t)} matching "
                      f"'{one_line(t['pattern'])}', found '{one_line(first, 120)}'")
    found = m.group(1)
    if not version_ok(t, found):
        line = out[out.rfind("\n", 0, m.start()) + 1:].split("\n", 1)[0].strip()     # the line the version is on
        raise Problem(f"{where}: wrong version: wanted {wanted(t)}, found {one_line(found)} "
                      f"(`{one_line(cmd)}` printed '{one_line(line, 120)}')")
    return f"ok {name} {one_line(found)} ({one_line(path)})"


def check_folder(f, env=None) -> str:
    """The ok line of folder entry `f`, or Problem."""
    env = os.environ if env is None else env
    name, var = one_line(f["name"]), f["env"]
    base = env.get(var)
    want = f"${var}/{f['path']}" if f["path"] != "." else f"${var}"
    if not base:
        raise Problem(f"{name}: ${var} is not set: wanted {want} ({one_line(f['used_for'])}), "
                      f"found no {var} in the environment")
    folder = Path(base) / f["path"]
    if not folder.is_dir():
        found = "a file" if folder.exists() else "nothing"
        raise Problem(f"{name}: {want} is not a folder: wanted {one_line(folder)} ({var}={one_line(base)}), "
                      f"found {found} there")
    missing = [h for h in f["holds"] if not (folder / h).exists()]
    if missing:
        raise Problem(f"{name} ({one_line(folder)}): {len(missing)} of {len(f['holds'])} wanted paths missing: "
                      f"found no {', '.join(one_line(m) for m in missing)} in {want}")
    return f"ok {name} folder ({one_line(folder.resolve())})"


def check(table, out=sys.stdout, env=None):
    """Check every entry in order, printing its ok line; raises Problem at the first that does not hold."""
    for f in table["folder"]:
        print(check_folder(f, env), file=out, flush=True)
    for t in table["tool"]:
        print(check_tool(t, table["guard_s"], env), file=out, flush=True)


# --------------------------------------------------------------------------- the README's table

def readme_block(table) -> str:
    """The README's CI table, with its markers."""
    rows = [BEGIN, "", "| what | checked with | version | used for |", "|---|---|---|---|"]
    for f in table["folder"]:
        where = f"${f['env']}/{f['path']}" if f["path"] != "." else f"${f['env']}"
        rows.append(f"| {f['name']} | `{where}` holds {', '.join(f'`{h}`' for h in f['holds'])} | (folder) "
                    f"| {f['used_for']} |")
    for t in table["tool"]:
        deb = f" (Debian package `{t['debian']}`, installed by `.ci/run`)" if t.get("debian") else ""
        rows.append(f"| {t['name']} | `{shown(t)}` | {wanted(t)} | {t['used_for']}{deb} |")
    return "\n".join(rows + ["", END])


def write_readme(table, readme=README):
    text = Path(readme).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise Problem(f"{one_line(readme)}: wanted one '{BEGIN}' line and one '{END}' line, found "
                      f"{text.count(BEGIN)} and {text.count(END)}")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    Path(readme).write_text(head + readme_block(table) + tail)


def debian_packages(table):
    return list(dict.fromkeys(t["debian"] for t in table["tool"] if t.get("debian")))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--table", default=str(TABLE), help="the table to read (default tools/requirements.toml)")
    what = ap.add_mutually_exclusive_group()
    what.add_argument("--readme", action="store_true", help="print the README's CI table")
    what.add_argument("--write-readme", action="store_true", help="write it into README.md between its markers")
    what.add_argument("--debian-packages", action="store_true", help="print the Debian packages CI installs")
    a = ap.parse_args(argv)
    try:
        table = load(a.table)
        if a.readme:
            print(readme_block(table))
        elif a.write_readme:
            write_readme(table)
        elif a.debian_packages:
            print(" ".join(debian_packages(table)))
        else:
            check(table)
    except Problem as e:
        sys.stdout.flush()
        print(f"check_tools: error: {e}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
