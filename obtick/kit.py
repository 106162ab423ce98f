"""Where the kit and its tools are; clear errors when something is missing."""
import os
import shutil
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
