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


# --------------------------------------------------------------------------- the cell gates fail closed
# Kit DRC (obtick/drc.py), kit LVS (obtick/lvs.py), the LEF/GDS compare (obtick/lefcheck.py), the XOR
# against the kit cells (obtick/kitxor.py), Magic extraction (obtick/extract.py), `obtick check`
# (obtick/check.py) and the router's pin access (obtick/pinaccess.py): each gate given a missing input, a
# garbled one (truncated, another format) or a report or log with its verdict line cut fails with one line
# that names the file and what is wrong, never a pass, a zero or a skip; the intact input passes beside it.
# The views of obt_div2_1 are built once (fixture `views`).  One `obtick check obt_div2_1 --gds FILE` of an
# intact copy (fixture `given`, about 40 s) is the intact run of the check, of kit DRC and of kit LVS; its
# run folders hold the console, report and log that the cut-verdict cases cut.  The router takes about
# 25 s a cell, so its verdict step is tested on committed outputs of real runs (tests/cases/pinaccess/);
# its full runs are tests/test_03_pin_access.py.

GATE_CELL = "obt_div2_1"
PA_CASES = ROOT / "tests" / "cases" / "pinaccess"


def one_line(exc_info, *words):
    """The exception's message: one non-empty line holding every word."""
    msg = str(exc_info.value)
    assert msg.strip() and "\n" not in msg, msg
    for w in words:
        assert str(w) in msg, (w, msg)
    return msg


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """obt_div2_1's GDS, LEF and CDL built once into a folder of this module, with garbled copies: the GDS
    cut to half its size, a LEF under a GDS name (another format), the LEF cut to half its size."""
    from obtick import build
    out = tmp_path_factory.mktemp("gate_views")
    build.build(GATE_CELL, out=out, progress=lambda m: None)
    v = {k: out / f"{GATE_CELL}.{k}" for k in ("gds", "lef", "cdl")}
    data = v["gds"].read_bytes()
    v["half.gds"] = out / "half.gds"
    v["half.gds"].write_bytes(data[:len(data) // 2])
    v["lef_as.gds"] = out / "lef_as.gds"
    v["lef_as.gds"].write_text(v["lef"].read_text())
    text = v["lef"].read_text()
    v["half.lef"] = out / "half.lef"
    v["half.lef"].write_text(text[:len(text) // 2])
    return v


def bad_gds(views, tmp_path, how):
    """(a GDS path that is `how`, words its one-line error must hold)."""
    if how == "missing":
        return tmp_path / "none.gds", ["none.gds", "not found"]
    if how == "half":
        return views["half.gds"], ["half.gds", "truncated or garbled"]
    return views["lef_as.gds"], ["lef_as.gds", "truncated or garbled"]


GDS_FAULTS = ["missing", "half", "other format"]


@pytest.fixture(scope="module")
def given(views, tmp_path_factory):
    """`obtick check obt_div2_1 --gds <intact copy>` in a build folder of its own: (process, build folder,
    the copy it was given)."""
    base = tmp_path_factory.mktemp("gate_check")
    copy = base / "given.gds"
    shutil.copyfile(views["gds"], copy)
    p = run(["check", GATE_CELL, "--gds", str(copy), "--jobs", "3"], env={"OBTICK_BUILD": str(base / "build")})
    return p, (base / "build").resolve(), copy.resolve()


# ---- obtick check

def test_obtick_check_checks_the_given_gds_and_passes_it_intact(given):
    """The intact copy passes; the output says which file was checked and that nothing was built, kit DRC
    and LVS ran on that file (their reports are named after it) and the build folder got no view."""
    p, build, copy = given
    assert p.returncode == 0 and "verdict: PASS" in p.stdout, p.stdout[-800:] + p.stderr[-800:]
    assert p.stdout.splitlines()[0].startswith(f"checking {copy} as given (cell {GATE_CELL}, nothing built)")
    assert f"checked: {copy}" in p.stdout.splitlines()
    res = json.loads((build / "check" / "results.json").read_text())
    assert res["ok"] is True and res["layouts"] == {GATE_CELL: str(copy)} and res["lvs"] == {GATE_CELL: True}
    assert (build / "check" / "drc_batch" / f"given_{GATE_CELL}_full.lyrdb").is_file()
    assert (build / "check" / f"lvs_{GATE_CELL}" / "given.log").is_file()
    assert not (build / f"{GATE_CELL}.gds").exists()


@pytest.mark.parametrize("how", GDS_FAULTS + ["without the cell"])
def test_obtick_check_fails_a_missing_or_garbled_gds_in_one_line(views, tmp_path, how):
    """`obtick check obt_div2_1 --gds FILE` with FILE missing, cut to half its size, a LEF, or a GDS of other
    cells (the kit's): exit 2, one line naming the file; the results.json an earlier check left in the same
    build folder is gone (no reader can take it for this run's)."""
    from obtick import kit, rundir
    gds, words = bad_gds(views, tmp_path, how) if how != "without the cell" else \
        (kit.stdcell() / "gds" / "sg13g2_stdcell.gds", ["sg13g2_stdcell.gds", f"holds no cell {GATE_CELL}"])
    build = tmp_path / "build"
    (build / "check").mkdir(parents=True)
    (build / "check" / rundir.MARK).write_text("an earlier run\n")
    (build / "check" / "results.json").write_text('{"ok": true}\n')
    p = run(["check", GATE_CELL, "--gds", str(gds)], env={"OBTICK_BUILD": str(build)})
    one_line_error(p, *words)
    assert p.returncode == 2 and "Traceback" not in p.stderr and "verdict" not in p.stdout, p.stdout
    assert not (build / "check" / "results.json").exists()


def test_obtick_check_without_gds_says_it_builds_first_and_which_file_it_checks(tmp_path):
    """No --gds: the first line of the output says the cell is built from its layout source first and names
    the file the check reads.  (The build is made to fail here, so the test takes a second: its GDS cannot be
    written; the clean runs of tests/test_03_kit_checks.py show the same line before a PASS.)"""
    build = tmp_path / "build"
    (build / f"{GATE_CELL}.gds.tmp").mkdir(parents=True)
    p = run(["check", GATE_CELL], env={"OBTICK_BUILD": str(build)})
    b = build.resolve()
    assert p.stdout.splitlines()[0] == (f"no GDS given: building {GATE_CELL} from its layout source into {b} "
                                        f"first; checking {b}/{GATE_CELL}.gds"), p.stdout
    one_line_error(p, "cannot write", f"{GATE_CELL}.gds")


def test_obtick_check_refuses_a_gds_for_all_cells(views):
    p = run(["check", "all", "--gds", str(views["gds"])])
    one_line_error(p, "--gds checks one cell")


# ---- kit DRC

@pytest.mark.parametrize("how", GDS_FAULTS + ["without the cell"])
def test_kit_drc_fails_a_missing_or_garbled_gds_in_one_line(views, tmp_path, how):
    from obtick import drc, kit
    gds, words = bad_gds(views, tmp_path, how) if how != "without the cell" else \
        (kit.stdcell() / "gds" / "sg13g2_stdcell.gds", [f"holds no cell {GATE_CELL}"])
    with pytest.raises(kit.KitError) as e:
        drc.run(gds, GATE_CELL, tmp_path / "drc")
    one_line(e, "kit DRC not run", *words)


def test_kit_drc_verdict_needs_summary_report_and_exit_code_to_agree(given, tmp_path):
    """The intact run's console (run_drc.out) and report give "clean"; the same console with its summary line
    cut, two summaries, an exit code or report items that disagree with it, an ERROR line of run_drc.py (a
    rule table that raised, a report it could not merge) or a Python traceback give no verdict; the report
    cut to half its size, missing, or without the deck's rules cannot be read.  A "Failed" summary with items
    and rc 1 is a verdict (False)."""
    from obtick import drc, kit
    _, build, copy = given
    folder = build / "check" / "drc_batch"
    console = (folder / "run_drc.out").read_text()
    rdb = folder / f"given_{GATE_CELL}_full.lyrdb"
    assert drc.count(rdb) == {} and drc.verdict(console, 0, {}) is True
    passed = next(l for l in console.splitlines() if drc.PASSED in l)
    failed = (passed.replace("INFO   ", "ERROR  ").replace(drc.PASSED, drc.FAILED)
              + "\n20-Dec-2026 00:20:39 | ERROR   | Violated rules are : {'M1.b'}")
    assert drc.verdict(console.replace(passed, failed), 1, {"M1.b": 2}) is False
    cut = {"summary cut": (console.replace(passed, ""), 0, {}),
           "two summaries": (console + passed + "\n", 0, {}),
           "rc 1 with Passed": (console, 1, {}),
           "items with Passed": (console, 0, {"M1.b": 1}),
           "Failed with no item": (console.replace(passed, failed), 1, {}),
           "a table raised": (console + "20-Dec-2026 00:20:39 | ERROR   | main generated an exception: boom\n", 0, {}),
           "a report not merged": (console + "20-Dec-2026 00:20:39 | ERROR   | Error parsing 'x.lyrdb': y. Skipping.\n", 0, {}),
           "traceback": (console + "Traceback (most recent call last):\n  File x\n", 0, {})}
    for what, args in cut.items():
        with pytest.raises(kit.KitError) as e:
            drc.verdict(*args, where=f" ({what})")
            pytest.fail(f"{what}: read as a verdict")
        one_line(e, "kit DRC", what)
    data = rdb.read_bytes()
    half = tmp_path / "half.lyrdb"
    half.write_bytes(data[:len(data) // 2])
    empty = tmp_path / "empty.lyrdb"
    empty.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n</report-database>\n')
    for path in (half, tmp_path / "none.lyrdb", empty):
        with pytest.raises(kit.KitError) as e:
            drc.count(path)
        one_line(e, path)


# ---- kit LVS

@pytest.mark.parametrize("how", GDS_FAULTS + ["no schematic", "empty schematic"])
def test_kit_lvs_fails_a_missing_or_garbled_input_in_one_line(views, tmp_path, how):
    from obtick import kit, lvs
    gds, cdl = views["gds"], views["cdl"]
    if how in GDS_FAULTS:
        gds, words = bad_gds(views, tmp_path, how)
    else:
        cdl = tmp_path / "obt.cdl"
        if how == "empty schematic":
            cdl.write_text("")
        words = [cdl, "empty" if how == "empty schematic" else "missing"]
    with pytest.raises(kit.KitError) as e:
        lvs.run(gds, cdl, GATE_CELL, tmp_path / "lvs")
    one_line(e, "kit LVS not run", *words)


def test_kit_lvs_verdict_cut_from_the_log_or_console_is_no_verdict(given):
    """The intact run's layout log and console match; the log with its verdict line cut, or the console
    with its 'Comparison mode' summary cut, give no verdict (one line)."""
    from obtick import kit, lvs, rundir
    _, build, _ = given
    folder = build / "check" / f"lvs_{GATE_CELL}"
    log, console = (folder / "given.log").read_text(), (folder / "run_lvs.out").read_text()
    start = int((folder / rundir.MARK).stat().st_mtime)
    assert lvs.verdict(log, console, start) is True
    no_verdict = "\n".join(l for l in log.splitlines() if lvs.MATCH not in l)
    no_summary = "\n".join(l for l in console.splitlines() if "Comparison mode" not in l)
    for what, (lg, cs) in {"verdict line cut": (no_verdict, console), "summary cut": (log, no_summary),
                           "empty log": ("", console)}.items():
        with pytest.raises(kit.KitError) as e:
            lvs.verdict(lg, cs, start, f" ({what})")
            pytest.fail(f"{what}: read as a verdict")
        one_line(e, "kit LVS", what)


# ---- LEF/GDS compare

@pytest.mark.parametrize("how", ["no LEF", "empty LEF", "LEF cut in half", "unknown statement", "no END of the macro",
                                 "no GDS", "GDS cut in half", "GDS of another format"])
def test_lef_compare_fails_a_missing_or_garbled_input_in_one_line(views, tmp_path, how):
    """An empty LEF once compared clean against its GDS; now every such input is a LefError of one line naming
    the file (the intact pair is consistent: test_lef_compare_passes_the_intact_views)."""
    from obtick import lefcheck
    lef, gds, text = views["lef"], views["gds"], views["lef"].read_text()
    bad = tmp_path / "bad.lef"
    edits = {"empty LEF": "", "unknown statement": text.replace("SYMMETRY X Y", "SYMMETRI X Y"),
             "no END of the macro": text.replace(f"END {GATE_CELL}", "")}
    if how in edits:
        bad.write_text(edits[how])
        lef, words = bad, ["bad.lef"]
    elif how == "no LEF":
        lef, words = tmp_path / "none.lef", ["none.lef", "not found"]
    elif how == "LEF cut in half":
        lef, words = views["half.lef"], ["half.lef"]
    else:
        gds, words = bad_gds(views, tmp_path, {"no GDS": "missing", "GDS cut in half": "half"}.get(how, "other"))
    with pytest.raises(lefcheck.LefError) as e:
        lefcheck.compare(lef, gds)
    one_line(e, *words)


def test_lef_compare_passes_the_intact_views_and_names_what_the_lef_lacks(views, tmp_path):
    from obtick import lefcheck
    assert lefcheck.compare(views["lef"], views["gds"]) == []
    text = views["lef"].read_text()
    bad = tmp_path / "renamed.lef"
    bad.write_text(text.replace("PIN Q\n", "PIN R\n").replace("END Q\n", "END R\n"))
    assert f"{GATE_CELL}: label Q in GDS, no PIN Q in LEF" in lefcheck.compare(bad, views["gds"])


# ---- XOR against the kit cells

@pytest.mark.parametrize("how", GDS_FAULTS)
def test_kit_xor_fails_a_missing_or_garbled_gds_in_one_line(views, tmp_path, how):
    from obtick import kit, kitxor
    gds, words = bad_gds(views, tmp_path, how)
    with pytest.raises(kit.KitError) as e:
        kitxor.compare(gds)
    one_line(e, "KLayout XOR not run", *words)


def test_kit_xor_answer_must_cover_every_cell(views):
    """The intact GDS: an answer for obt_div2_1 (no kit cell equal).  An answer cut (no line, not JSON), one
    that leaves the cell out or gives it without its fields is a KitError, never "no cell equals a kit cell"."""
    from obtick import kit, kitxor
    res = kitxor.compare(views["gds"])
    assert set(res) == {GATE_CELL} and res[GATE_CELL]["equal"] is False and res[GATE_CELL]["min_xor_um2"] > 0
    whole = json.dumps(res)
    for what, out in {"no output": "", "cut": whole[:len(whole) // 2], "cell left out": "{}",
                      "fields left out": json.dumps({GATE_CELL: {"equal": False}})}.items():
        with pytest.raises(kit.KitError) as e:
            kitxor.answer(out, [GATE_CELL], views["gds"])
            pytest.fail(f"{what}: read as an answer")
        one_line(e, "KLayout XOR", views["gds"])


# ---- Magic extraction

@pytest.mark.parametrize("how", GDS_FAULTS)
def test_extraction_fails_a_missing_or_garbled_gds_in_one_line(views, tmp_path, how):
    from obtick import extract
    gds, words = bad_gds(views, tmp_path, how)
    with pytest.raises(extract.ExtractError) as e:
        extract.extract(GATE_CELL, gds, tmp_path / "x")
    one_line(e, *words)


def test_extraction_netlist_must_be_whole_from_magic_or_the_memo(views, tmp_path, monkeypatch):
    """A memo store of this test's own: Magic extracts the intact GDS (a whole netlist); the stored netlist
    cut to half its size is refused on the next extraction (one line naming the stored file), and a netlist
    without its .ends, without its .subckt or without devices is not whole."""
    from obtick import extract, memo
    monkeypatch.setenv("OBTICK_MEMO", str(tmp_path / "memo"))
    net = extract.extract(GATE_CELL, views["gds"], tmp_path / "a", "cc")
    text = net.read_text()
    assert extract.netlist_problem(text, GATE_CELL) is None
    stored = sorted((tmp_path / "memo" / "extract").glob("*.spice"))
    assert len(stored) == 1
    stored[0].write_text(text[:len(text) // 2])
    with pytest.raises(extract.ExtractError) as e:
        extract.extract(GATE_CELL, views["gds"], tmp_path / "b", "cc")
    one_line(e, stored[0], ".ends")
    lines = text.splitlines()
    assert "expected one .subckt" in extract.netlist_problem(
        "\n".join(l for l in lines if not l.startswith(".subckt")), GATE_CELL)
    assert ".ends" in extract.netlist_problem("\n".join(l for l in lines if l != ".ends"), GATE_CELL)
    assert "no devices" in extract.netlist_problem(
        "\n".join(l for l in lines if not l.startswith("X")), GATE_CELL)


# ---- router pin access

@pytest.mark.parametrize("how", ["no LEF", "LEF cut in half", "no SIZE"])
def test_pin_access_fails_a_missing_or_garbled_lef_in_one_line(views, tmp_path, how):
    """Caught before OpenROAD runs: a missing LEF, one cut in half (its macro is not whole) and a macro
    without its SIZE."""
    from obtick import pinaccess
    if how == "no LEF":
        lef, words = tmp_path / "none.lef", ["none.lef", "not found"]
    elif how == "LEF cut in half":
        lef, words = views["half.lef"], ["half.lef", f"no MACRO {GATE_CELL}"]
    else:
        lef = tmp_path / "nosize.lef"
        lef.write_text("\n".join(l for l in views["lef"].read_text().splitlines() if "SIZE" not in l) + "\n")
        words = ["nosize.lef", "has no SIZE"]
    with pytest.raises(pinaccess.PinAccessError) as e:
        pinaccess.check(GATE_CELL, [lef], work=tmp_path / "pa", phases=((0, 0),))
    one_line(e, *words)


def _pa(case):
    return ((PA_CASES / case / "openroad_log.txt").read_text(), (PA_CASES / case / "report.txt").read_text())


def test_pin_access_verdict_needs_log_report_and_exit_code_to_agree():
    """The committed outputs of two real runs (tests/cases/pinaccess/): the clean run gives no missing pin;
    the run that stopped at DRT-0073 names CLK in each orientation.  Its report missing, cut before DONE or
    with a line cut short, the log's DRT-0166 line or a DRT-0073 line cut, another [ERROR], or an exit code
    that disagrees: a PinAccessError of one line, never "every pin has access"."""
    from obtick import pinaccess
    log, rep = _pa("clean")
    missing, r = pinaccess.outcome(0, log, rep)
    assert missing == [] and r["done"] and len(r["aps"]) == 24 and min(r["count"].values()) == 0
    nlog, nrep = _pa("no_access")
    missing, r = pinaccess.outcome(3, nlog, nrep)
    assert sorted(missing) == sorted((f"u_{o}_0", "CLK") for o in pinaccess.ORIENTS)
    ap = next(l for l in rep.splitlines() if l.startswith("AP "))
    drt73 = next(l for l in nlog.splitlines() if "DRT-0073" in l)
    cases = {"no report": (0, log, None),
             "report cut before DONE": (0, log, rep.replace("DONE\n", "")),
             "report line cut short": (0, log, rep.replace(ap, ap.rsplit(" ", 1)[0])),
             "report line of no kind": (0, log, rep.replace(ap, "APX" + ap[2:])),
             "empty report": (0, log, ""),
             "DRT-0166 cut from the log": (0, log.replace("[INFO DRT-0166] Complete pin access.", ""), rep),
             "rc 1 with DONE": (1, log, rep),
             "another ERROR": (0, log + "[ERROR GRT-0001] boom\n", rep),
             "DRT-0073 line cut": (3, nlog.replace(drt73, "[ERROR DRT-0073] No access point"), nrep),
             "DRT-0073 with rc 0": (0, nlog, nrep),
             "ERROR without a DRT-0073 line": (3, "\n".join(l for l in nlog.splitlines() if "DRT-0073" not in l), nrep)}
    for what, (rc, lg, rp) in cases.items():
        with pytest.raises(pinaccess.PinAccessError) as e:
            pinaccess.outcome(rc, lg, rp, f" ({what})")
            pytest.fail(f"{what}: read as a verdict")
        one_line(e, what)


def test_pin_access_command_line_names_a_missing_lef_in_one_line(tmp_path):
    """`python -m obtick.pinaccess` on a cell whose LEF is not there: exit 2, one line, no traceback."""
    e = dict(os.environ, OBTICK_BUILD=str(tmp_path / "build"))
    p = subprocess.run([sys.executable, "-m", "obtick.pinaccess", "obt_nosuch_1"], cwd=ROOT, env=e,
                       capture_output=True, text=True)
    assert p.returncode == 2 and "Traceback" not in p.stderr, (p.returncode, p.stderr)
    lines = p.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("pinaccess: error:") and "obt_nosuch_1.lef" in lines[0], p.stderr
