"""Level 4: clear one-line errors on bad input, and nothing already built is lost."""
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(args, env=None, **kw):
    e = dict(os.environ)
    e.update(env or {})
    for k, v in list(e.items()):
        if v is None:
            del e[k]
    return subprocess.run([sys.executable, "-m", "obtick.cli", *args], cwd=ROOT, env=e,
                          capture_output=True, text=True, **kw)


def one_line_error(p, *words):
    assert p.returncode != 0
    lines = [l for l in p.stderr.splitlines() if l.strip()]
    assert len(lines) == 1, p.stderr
    assert lines[0].startswith("obtick: error:")
    for w in words:
        assert w in lines[0], (w, lines[0])


def test_unknown_cell(tmp_path):
    one_line_error(run(["build", "obt_nosuch_1", "--out", str(tmp_path)]), "obt_nosuch_1", "unknown cell")


def test_missing_pdk_root():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run([sys.executable, "-m", "obtick.cli", "check", "obt_div2_1"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    one_line_error(p, "PDK_ROOT")


def test_pdk_root_without_the_kit(tmp_path):
    """PDK_ROOT points at a folder that holds only another kit (`nokit/`): `obtick check` (it needs
    the kit's DRC/LVS scripts) stops with exactly one line on stderr that names the missing
    ihp-sg13g2, the PDK_ROOT folder and what it holds; exit code 2, no traceback."""
    root = tmp_path / "pdk"
    (root / "nokit").mkdir(parents=True)
    env = dict(os.environ, PDK_ROOT=str(root))
    cmd = [sys.executable, "-c", "import sys; from obtick.cli import main; sys.exit(main())",
           "check", "obt_div2_1"]
    p = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert "Traceback" not in p.stdout + p.stderr, p.stderr
    lines = p.stderr.splitlines()
    assert len(lines) == 1, p.stderr
    assert lines[0].startswith("obtick: error:"), lines[0]
    for word in ("ihp-sg13g2", f"PDK_ROOT={root}", "nokit"):
        assert word in lines[0], (word, lines[0])
    assert not (root / "ihp-sg13g2").exists()          # nothing was created in its place


def test_hang_guard_is_one_loud_line(tmp_path):
    """A tool still running at its hang guard is killed and reported in one line that says it is the
    hang guard and names the tool and the run folder; for ngspice it is not a SpiceError (which a
    bench could read as "the cell fails there")."""
    from obtick import kit, spice
    import pytest
    with pytest.raises(kit.HangGuard) as e:
        kit.run_guarded(["sleep", "30"], 0.5, tmp_path)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith("hang guard: sleep ") and str(tmp_path) in msg, msg
    deck = ("* rc, far more steps than the guard allows\nV1 in 0 PULSE(0 1 0 1n 1n 10n 20n)\nR1 in out 1k\n"
            "C1 out 0 1p\n.tran 1f 10m 0 1f\n.control\nrun\nwrdata out.dat v(out)\nquit\n.endc\n.end\n")
    with pytest.raises(kit.HangGuard) as e:
        spice.run(deck, tmp_path / "ng", guard=1)
    assert not isinstance(e.value, spice.SpiceError)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith("hang guard: ngspice ") and str(tmp_path / "ng") in msg, msg


def test_missing_kit_python(tmp_path):
    p = run(["check", "obt_div2_1"], env={"PYTHON_EXE": str(tmp_path / "no_python")})
    one_line_error(p, "PYTHON_EXE")


def test_gds_write_failure_keeps_what_was_built(tmp_path):
    assert run(["build", "obt_div2_1", "--out", str(tmp_path)]).returncode == 0
    gds = tmp_path / "obt_div2_1.gds"
    before = gds.read_bytes()
    (tmp_path / "obt_div2_1.gds.tmp").mkdir()          # the next write cannot create its file
    p = run(["build", "obt_div2_1", "--out", str(tmp_path)])
    one_line_error(p, "cannot write", "obt_div2_1.gds")
    assert gds.read_bytes() == before


def test_malformed_row_is_named():
    from obtick.celldef import CellDef
    import pytest
    with pytest.raises(ValueError, match="malformed row"):
        CellDef("x", "VDD [A] [B] Y", "VSS [A] [B] Y", {}, "", "").columns()


# --------------------------------------------------------------------------- a module a list names is missing
# obtick.cells.FAMILIES names the cell family modules, obtick.cli.COMMAND_MODULES the modules that add
# sub-commands.  One that is not there is an error naming it (obtick.MissingModule, one line), never a
# family or a command silently left out.

def test_the_registry_loader_names_a_missing_family_module():
    from obtick import MissingModule, cells
    with pytest.raises(MissingModule) as e:
        cells._load(families=["div2", "nofamily", "divbuf"])
    msg = str(e.value)
    assert "\n" not in msg, msg
    assert msg.startswith("cell family module obtick.cells.nofamily (obtick/cells/nofamily.py) is missing"), msg
    assert "obtick.cells.FAMILIES" in msg and e.value.name == "obtick.cells.nofamily"
    # the same loader with the families that are there loads their cells
    assert {"obt_div2_1", "obt_divbuf_8"} <= set(cells._load(families=["div2", "divbuf"]))


def _package_copy(tmp_path, edit):
    """A copy of the package (and the unmet list it reads) with one module list edited: (file, old, new)."""
    shutil.copytree(ROOT / "obtick", tmp_path / "obtick", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copyfile(ROOT / "unmet.toml", tmp_path / "unmet.toml")
    shutil.copytree(ROOT / "spec", tmp_path / "spec")
    path, old, new = edit
    f = tmp_path / "obtick" / path
    text = f.read_text()
    assert text.count(old) == 1, (path, old)
    f.write_text(text.replace(old, new))
    return tmp_path


@pytest.mark.parametrize("edit, words", [
    (("cells/__init__.py", 'FAMILIES = ["div2", ', 'FAMILIES = ["div2", "nofamily", '),
     ("cell family module obtick.cells.nofamily", "obtick/cells/nofamily.py", "is missing", "FAMILIES")),
    (("cli.py", 'COMMAND_MODULES = ["measure", ', 'COMMAND_MODULES = ["measure", "nocommand", '),
     ("command module obtick.nocommand", "obtick/nocommand.py", "is missing", "COMMAND_MODULES")),
], ids=["family", "command"])
def test_obtick_names_a_missing_module_in_one_line(tmp_path, edit, words):
    """The command line on a copy of the package whose list names a module that is not there: exit 2, one
    line on stderr naming it, no traceback (the copy is what runs: the clean package has no such error)."""
    copy = _package_copy(tmp_path, edit)
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    env["PYTHONPATH"] = str(copy)
    p = subprocess.run([sys.executable, "-c", "import sys; from obtick.cli import main; sys.exit(main())",
                        "build", "obt_div2_1", "--out", str(tmp_path / "out")], cwd=copy, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 2 and "Traceback" not in p.stderr, (p.returncode, p.stderr)
    one_line_error(p, *words)
    assert not (tmp_path / "out").exists()              # nothing was built

# --------------------------------------------------------------------------- tools/check_tools.py
# Before any test, .ci/run runs tools/check_tools.py: every tool and folder of tools/requirements.toml at
# the version it names, or one line naming what is wrong.  These tests show it passes on this machine and
# fails, in one line, for a missing tool, a wrong version, a hang and a garbled table.

CHECK_TOOLS = ROOT / "tools" / "check_tools.py"
TOOL_TABLE = ROOT / "tools" / "requirements.toml"


def _check_tools_module():
    spec = importlib.util.spec_from_file_location("check_tools", CHECK_TOOLS)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


CT = _check_tools_module()
TABLE = CT.load(TOOL_TABLE)
TOOLS = {t["name"]: t for t in TABLE["tool"]}
ENTRIES = [f["name"] for f in TABLE["folder"]] + [t["name"] for t in TABLE["tool"]]
# tools looked up on PATH that are not in /usr/bin or /bin (which stay on the stripped PATH below): linked
LINKED = [n for n, t in TOOLS.items() if not t["command"].startswith("$")
          and os.path.dirname(shutil.which(t["command"]) or "") not in ("/usr/bin", "/bin")]
# ... and of those, the ones with no other copy in /usr/bin or /bin (here klayout's binary is /usr/bin/klayout
# behind the /usr/local/bin wrapper, and python3, iverilog and vvp have other copies there)
PATH_TOOLS = [n for n in LINKED if not shutil.which(TOOLS[n]["command"], path="/usr/bin:/bin")]


def check_tools(*args, env=None):
    return subprocess.run([sys.executable, str(CHECK_TOOLS), *map(str, args)], cwd=ROOT,
                          env=dict(os.environ) if env is None else env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)


def tool_error(p, *words):
    """check_tools failed (exit 1) with exactly one line on stderr, holding every word; returns it."""
    assert p.returncode == 1, (p.returncode, p.stdout, p.stderr)
    assert "Traceback" not in p.stdout + p.stderr, p.stderr
    lines = p.stderr.splitlines()
    assert len(lines) == 1, p.stderr
    assert lines[0].startswith("check_tools: error: "), lines[0]
    for w in words:
        assert w in lines[0], (w, lines[0])
    return lines[0]


def ok_lines(p):
    """{name: (version, path)} from check_tools' ok lines; every stdout line must be one."""
    out = {}
    for line in p.stdout.splitlines():
        m = re.fullmatch(r"ok (\S+) (\S+) \((/.*)\)", line)
        assert m, line
        out[m.group(1)] = (m.group(2), m.group(3))
    return out


def edited(name, key, value, text=None):
    """The table's text with `key = ...` of entry `name` set to `value` (a TOML value as text), or the
    line removed when `value` is None."""
    lines, cur, hits = [], None, 0
    for line in (TOOL_TABLE.read_text() if text is None else text).splitlines():
        m = re.match(r'name = "(.*)"$', line)
        if line.startswith("[["):
            cur = None
        elif m:
            cur = m.group(1)
        if cur == name and re.match(rf"{re.escape(key)} = ", line):
            hits += 1
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    assert hits == 1, (name, key, hits)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def here():
    """check_tools on this machine, with the committed table."""
    return check_tools()


def test_check_tools_passes_here_with_an_ok_line_for_every_entry(here):
    assert here.returncode == 0 and here.stderr == "", (here.returncode, here.stdout, here.stderr)
    ok = ok_lines(here)
    assert list(ok) == ENTRIES, (list(ok), ENTRIES)              # one line each, in table order
    for name, t in TOOLS.items():
        found, path = ok[name]
        want = t["version"]
        assert found == want or (t.get("match") == "prefix" and found.startswith(want + ".")), (name, found, want)
        assert os.access(path, os.X_OK), (name, path)
    for f in TABLE["folder"]:
        assert ok[f["name"]][0] == "folder" and Path(ok[f["name"]][1]).is_dir()


@pytest.mark.parametrize("name", PATH_TOOLS)
def test_check_tools_names_the_one_tool_missing_from_path(tmp_path, name):
    """PATH = a folder with links to every tool of the table but `name`, then /usr/bin:/bin: exactly one
    stderr line naming `name`, not found on that PATH; no ok line for it, an ok line for every entry before it."""
    bin_ = linked(tmp_path, but=name)
    p = check_tools(env=dict(os.environ, PATH=f"{bin_}:/usr/bin:/bin"))
    tool_error(p, f"check_tools: error: {name}: `{TOOLS[name]['command']}` not found on PATH: "
                  f"wanted {CT.wanted(TOOLS[name])} (", f"found none in PATH={bin_}:/usr/bin:/bin")
    assert list(ok_lines(p)) == ENTRIES[:ENTRIES.index(name)]


def linked(tmp_path, but):
    """A folder with links to every tool of LINKED but `but`."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for n in LINKED:
        if n != but:
            exe = shutil.which(TOOLS[n]["command"])
            assert exe, n
            (bin_ / TOOLS[n]["command"]).symlink_to(exe)
    return bin_


def test_check_tools_names_another_copy_of_a_tool_at_another_version(tmp_path):
    """The first `magic` on PATH is another one, at 7.0.0: one line naming magic, its path, the wanted
    and the found version."""
    bin_ = linked(tmp_path, but="magic")
    fake = bin_ / "magic"
    fake.write_text("#!/bin/sh\necho 7.0.0\n")
    fake.chmod(0o755)
    p = check_tools(env=dict(os.environ, PATH=f"{bin_}:/usr/bin:/bin"))
    tool_error(p, f"check_tools: error: magic ({fake}): wrong version: wanted {TOOLS['magic']['version']}, found 7.0.0 ")
    assert list(ok_lines(p)) == ENTRIES[:ENTRIES.index("magic")]


@pytest.mark.parametrize("name", list(TOOLS))
def test_check_tools_names_a_version_that_is_not_installed(tmp_path, here, name):
    """A copy of the table that wants version 0.0.0-nosuch of one tool: one line naming the tool, the
    wanted and the found version (the one this machine has, as the committed table's run shows)."""
    table = tmp_path / "requirements.toml"
    table.write_text(edited(name, "version", '"0.0.0-nosuch"'))
    p = check_tools("--table", table)
    found = ok_lines(here)[name][0]
    tool_error(p, f"check_tools: error: {name} (", "wrong version", "wanted 0.0.0-nosuch", f"found {found} ")
    assert list(ok_lines(p)) == ENTRIES[:ENTRIES.index(name)]


LAST = list(TOOLS)[-1]
GARBLED = {
    "not TOML": lambda t: t.replace("\n[[tool]]\n", "\n[[tool]\n", 1),
    "no version": lambda t: edited(LAST, "version", None, t),
    "empty version": lambda t: edited(LAST, "version", '""', t),
    "version not a string": lambda t: edited(LAST, "version", "2.47", t),
    "pattern without a group": lambda t: edited(LAST, "pattern", r"'\S+'", t),
    "misspelt key": lambda t: edited(LAST, "version", '"2.47"\nverison = "2.47"', t),
    "no tool": lambda t: t.split("[[tool]]", 1)[0],
    "empty file": lambda t: "",
}


@pytest.mark.parametrize("how", list(GARBLED) + ["no file"])
def test_a_garbled_table_fails_in_one_line_before_any_check(tmp_path, how):
    """Whatever is wrong with the table, one line naming the table, nothing checked, never a pass."""
    table = tmp_path / "requirements.toml"
    if how != "no file":
        table.write_text(GARBLED[how](TOOL_TABLE.read_text()))
    p = check_tools("--table", table)
    tool_error(p, f"check_tools: error: table {table}: ")
    assert p.stdout == "", p.stdout


@pytest.mark.parametrize("how, args, words", [
    ("hangs", ["-c", "import time; time.sleep(60)"], ["still running after 1 s (hang guard)", "wanted 1.0"]),
    ("fails", ["-c", "print('Thing 1.0'); raise SystemExit(3)"], ["exited 3", "wanted exit 0 and version 1.0"]),
    ("prints no version", ["-c", "print('Thing')"], ["printed no version", "wanted 1.0", "found 'Thing'"]),
])
def test_a_version_command_that_hangs_fails_or_says_nothing_is_a_failure(tmp_path, how, args, words):
    table = tmp_path / "t.toml"
    table.write_text(f'guard_s = 1\n\n[[tool]]\nname = "thing"\ncommand = "$THING_EXE"\n'
                     f"version_args = {json.dumps(args)}\npattern = 'Thing (\\S+)'\nversion = \"1.0\"\n"
                     f'used_for = "a test"\n')
    t0 = time.time()
    p = check_tools("--table", table, env=dict(os.environ, THING_EXE=sys.executable))
    assert time.time() - t0 < 30
    tool_error(p, f"check_tools: error: thing ({sys.executable})", *words)
    assert p.stdout == ""


def test_the_readme_names_every_tool_at_the_tables_version():
    """README's CI section: a row per tool with the table's version, and the whole table as
    `check_tools.py --readme` prints it (one source: tools/requirements.toml)."""
    readme = (ROOT / "README.md").read_text()
    ci = readme.split("\n## CI\n", 1)[1].split("\n## ", 1)[0]
    for name, t in TOOLS.items():
        assert re.search(rf"^\| {re.escape(name)} \| .* \| {re.escape(CT.wanted(t))} \| ", ci, re.M), name
    p = check_tools("--readme")
    assert p.returncode == 0 and p.stdout.strip() in ci, p.stdout


def test_ci_installs_the_tables_debian_packages_and_checks_the_tools_before_the_tests():
    p = check_tools("--debian-packages")
    assert p.returncode == 0 and p.stdout.split() == [t["debian"] for t in TABLE["tool"] if t.get("debian")]
    assert set(p.stdout.split()) >= {"make", "git"}
    run_sh = (ROOT / ".ci" / "run").read_text()
    calls = [l.strip() for l in run_sh.splitlines() if l.strip() and not l.strip().startswith("#")]
    assert "set -euo pipefail" in calls
    at = {what: next((k for k, l in enumerate(calls) if re.search(rx, l)), None)
          for what, rx in (("packages", r"tools/check_tools\.py\"? --debian-packages"), ("update", r"apt-get update"),
                           ("install", r"apt-get install"), ("deps", r"^(if ! )?make deps\b"),
                           ("check", r'^python3 "?tools/check_tools\.py"?$'), ("test", r"^make test$"))}
    assert None not in at.values(), at
    assert at["packages"] < at["update"] < at["install"] < at["deps"] < at["check"] < at["test"], at
