"""Level 4: clear one-line errors on bad input, and nothing already built is lost."""
import os
import subprocess
import sys
from pathlib import Path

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
