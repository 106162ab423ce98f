"""Where the kit and its tools are; clear errors when something is missing."""
import atexit
import os
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path


class KitError(RuntimeError):
    """A missing kit, tool or environment variable (message names it)."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if kit.is_dir():
        return kit
    # one line that says what IS there, so a wrong PDK_ROOT (another kit, a parent folder) is seen at once
    shown = _printable(root)
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT={shown} is not a folder (it should hold ihp-sg13g2)")
    try:
        names = sorted(_printable(p.name) for p in Path(root).iterdir())
    except OSError as e:
        raise KitError(f"PDK_ROOT={shown} cannot be read ({e.strerror}), so no ihp-sg13g2 was found") from None
    if "ihp-sg13g2" in names:
        raise KitError(f"PDK_ROOT={shown} holds ihp-sg13g2 but it is not a folder")
    if not names:
        raise KitError(f"PDK_ROOT={shown} is empty: no ihp-sg13g2 folder")
    held = ", ".join(names[:6]) + (f" and {len(names) - 6} more" if len(names) > 6 else "")
    raise KitError(f"PDK_ROOT={shown} holds {held} but no ihp-sg13g2 folder")


def _printable(text) -> str:
    """`text` with control characters (a newline in a folder name) shown as '?': errors stay one line."""
    return "".join(c if c.isprintable() else "?" for c in str(text))


def stdcell() -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell"


def eda_python() -> str:
    """The Python that has klayout.db (run_drc.py / run_lvs.py need it)."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe or not Path(exe).exists():
        raise KitError("PYTHON_EXE (the EDA python with klayout.db) is not set or missing")
    return exe


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise KitError(f"tool '{name}' not found on PATH")
    return path


def kit_script(rel: str) -> Path:
    p = pdk_root() / "libs.tech" / rel
    if not p.exists():
        raise KitError(f"kit script missing: {p}")
    return p


def drc_script() -> Path:
    return kit_script("klayout/tech/drc/run_drc.py")


def lvs_script() -> Path:
    return kit_script("klayout/tech/lvs/run_lvs.py")


def spice_env() -> dict:
    """Environment for ngspice with the kit's .spiceinit (needs PDK=ihp-sg13g2)."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["PDK"] = "ihp-sg13g2"
    return env


# --------------------------------------------------------------------------- hang guards

class HangGuard(RuntimeError):
    """A tool still running at its hang guard: killed, no result.  Never a verdict: it is not the
    error class of any tool (SpiceError, SynthError, ...), so no caller reads it as "fails"."""


def hang_guard(tool, seconds, folder) -> HangGuard:
    return HangGuard(f"hang guard: {_printable(Path(str(tool)).name)} still running after {seconds:.0f} s "
                     f"in {_printable(folder)}; killed, no result (a normal run takes a small part of that)")


def run_guarded(cmd, guard: float, folder, tool=None, **kw) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, **kw) that raises HangGuard (one line naming the tool, default cmd[0], and
    `folder`) when the tool is still running after `guard` seconds."""
    try:
        return subprocess.run(cmd, timeout=guard, **kw)
    except subprocess.TimeoutExpired:
        raise hang_guard(tool or cmd[0], guard, folder) from None


# --------------------------------------------------------------------------- yosys-abc environment

# yosys-abc hangs when TMPDIR is long and TERM is unset or dumb (measured with Yosys `abc`: TERM=dumb
# and a TMPDIR of 34 characters ran, 36 hung; TERM=xterm ran with 142).  Tools that run it (Yosys in
# `obtick synth`, ORFS synthesis) get both: a short private TMPDIR and TERM=xterm.
ABC_TMPDIR_MAX = 30          # characters of the TMPDIR path handed to those tools
_abc_tmp = None
_abc_lock = threading.Lock()


def abc_env(env=None) -> dict:
    """`env` (default os.environ) with TMPDIR = short_tmpdir() and TERM set (xterm if unset or dumb)."""
    e = dict(os.environ if env is None else env)
    e["TMPDIR"] = str(short_tmpdir())
    if e.get("TERM", "") in ("", "dumb"):
        e["TERM"] = "xterm"
    return e


def short_tmpdir() -> Path:
    """One private temporary folder per process with a path of at most ABC_TMPDIR_MAX characters,
    removed at exit: made with tempfile.mkdtemp under tempfile.gettempdir() when that is short
    enough, else under the first short writable folder of tempfile's own candidates (TMPDIR, TEMP,
    TMP, /tmp, /var/tmp, /usr/tmp, ...)."""
    global _abc_tmp
    with _abc_lock:
        if _abc_tmp is None or not _abc_tmp.is_dir():
            _abc_tmp = _make_short_tmpdir()
            atexit.register(shutil.rmtree, str(_abc_tmp), True)
        return _abc_tmp


def _make_short_tmpdir(prefix="obt_") -> Path:
    # tempfile's candidate list is private API; without it only gettempdir() is tried
    candidates = [tempfile.gettempdir()] + list(getattr(tempfile, "_candidate_tempdir_list", list)())
    for base in dict.fromkeys(os.path.abspath(b) for b in candidates):
        if len(os.path.join(base, prefix)) + 8 > ABC_TMPDIR_MAX:       # mkdtemp adds 8 characters
            continue
        try:
            return Path(tempfile.mkdtemp(prefix=prefix, dir=base))
        except OSError:
            continue
    raise KitError(f"no writable temporary folder with a path of at most {ABC_TMPDIR_MAX - 8 - len(prefix) - 1} "
                   f"characters (TMPDIR is {_printable(tempfile.gettempdir())}): yosys-abc hangs with a long "
                   f"TMPDIR; point TMPDIR at a short folder")
