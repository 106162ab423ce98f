"""DELIBERATE TEST BUGS: the fixed fault patches (tests/cases/faults/*.patch) applied to a copy of the checkout.

Each tests/cases/faults/<name>.patch is a deliberate test bug (its first line says so); `obtick check` run in
the patched copy must fail, by the check each patch names (tests/test_03_kit_checks.py, FAULT_CASES).  A test
copies the checkout's package (`checkout_copy`), applies one patch to the copy (`apply`) and runs `obtick` in
the copy as a user would (`obtick`: python -m obtick.cli with the copy on PYTHONPATH and a build folder of its
own).
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

from obtick import kit, memo

from . import HEADER

ROOT = Path(__file__).resolve().parents[2]
FAULTS = ROOT / "tests" / "cases" / "faults"
# what `obtick check` reads of a checkout besides the package: the list of unmet figures (the CLI loads
# every command module), the project file, and lef/ (where `build all` writes the library LEF)
COPIED = ("obtick", "unmet.toml", "pyproject.toml", "lef", "spec")
HANG_GUARD = 1800            # s, one `obtick` command in a copy: hang guard only, never a verdict


def patches() -> list:
    return sorted(p.stem for p in FAULTS.glob("*.patch"))


def checkout_copy(dst) -> Path:
    """A copy of the checkout's package and the files `obtick` reads, in `dst` (made; must not exist)."""
    dst = Path(dst)
    dst.mkdir(parents=True)
    for name in COPIED:
        src = ROOT / name
        if src.is_dir():
            shutil.copytree(src, dst / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copyfile(src, dst / name)
    return dst


def apply(copy, name) -> str:
    """Apply tests/cases/faults/<name>.patch to `copy`; returns the patch text.  A patch that does not say
    it is a deliberate test bug in its first line, or does not apply, fails the test."""
    patch = FAULTS / f"{name}.patch"
    text = patch.read_text()
    assert text.startswith(HEADER), f"{patch.name}: its first line must say '{HEADER}'"
    # git apply outside any repository (no enclosing work tree is looked for): a plain patch
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(Path(copy).resolve().parent))
    p = subprocess.run(["git", "apply", "--whitespace=nowarn", str(patch)], cwd=copy, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.name} does not apply to the copy: {p.stderr.strip()[:300]}"
    return text


def obtick(copy, build, *args) -> subprocess.CompletedProcess:
    """`obtick ARGS` run in `copy` (its package only: PYTHONPATH is the copy) with OBTICK_BUILD=`build`; the
    memo store stays the checkout's (its keys hold the text of every source file, so a patched copy's
    layouts are keys of their own)."""
    env = dict(os.environ, PYTHONPATH=str(copy), OBTICK_BUILD=str(build),
               OBTICK_MEMO=str(memo.folder()) if memo.enabled() else "off")
    return kit.run_guarded([sys.executable, "-m", "obtick.cli", *args], HANG_GUARD, copy, tool="obtick",
                           cwd=copy, env=env, capture_output=True, text=True)
