"""Work that several commands and CI stages need, made once and reused, keyed by what it is made from.

A result is stored under ``build/memo/<kind>/<key>`` (``$OBTICK_MEMO`` overrides the folder), where the
key is the sha256 of every input it is made from: for what our code makes (a layout), the text of every
source file of the obtick package (``sources()``: a change to any of them makes every such key new), the
versions of the Python packages that write it, and the arguments (a cell definition by its ``repr``, which
holds every row, pin and parameter); for what a tool makes, the tool and its whole input.
A CI run starts from a fresh clone, so its store starts empty: each view is made once per run by the
first stage that needs it and read by the others.  ``OBTICK_MEMO=off`` makes everything afresh.

What is stored: a cell's layout (obtick/layout.py: GDS and build info), a Magic extraction
(obtick/extract.py: keyed by the GDS bytes, the cell, the mode, the kit's magicrc and the magic binary;
Magic writes a cell's capacitors in a different order from one run to the next, so one extraction shared
by every stage also gives every stage the same netlist), and an ngspice result of a characterization deck
(obtick/charlib/session.py: keyed by the deck text with each included netlist replaced by its digest,
the kit's .spiceinit and the ngspice binary).

Nothing is kept on a failure: a build that raises stores nothing, and a stored entry is written to a
temporary name and renamed, so a reader never sees half an entry.
"""
import contextlib
import fcntl
import hashlib
import os
import pickle
import shutil
import tempfile
import threading
from functools import lru_cache
from pathlib import Path

PKG = Path(__file__).resolve().parent
ROOT = PKG.parent
SOURCE_SUFFIXES = (".py", ".cdl", ".j2", ".tcl", ".json", ".sdc", ".mk", ".txt")


def enabled() -> bool:
    return os.environ.get("OBTICK_MEMO", "").lower() != "off"


def folder() -> Path:
    env = os.environ.get("OBTICK_MEMO", "")
    return Path(env) if env and env.lower() != "off" else ROOT / "build" / "memo"


@lru_cache(maxsize=None)
def sources() -> str:
    """sha256 over the path and text of every source file of the package."""
    h = hashlib.sha256()
    for p in sorted(q for q in PKG.rglob("*") if q.is_file() and q.suffix in SOURCE_SUFFIXES
                    and "__pycache__" not in q.parts):
        h.update(str(p.relative_to(PKG)).encode() + b"\0" + p.read_bytes() + b"\0")
    return h.hexdigest()


def key(kind: str, *parts, code=True) -> str:
    """The key of a result of `kind` made from `parts`; `code`: our own code makes it (a layout), so the text
    of every source file counts too.  A tool's result (an extraction, an ngspice run) is keyed by its whole
    input and the tool alone (code=False)."""
    h = hashlib.sha256(f"{kind}\0{sources() if code else ''}".encode())
    for p in parts:
        h.update(b"\0" + (p if isinstance(p, bytes) else repr(p).encode()))
    return h.hexdigest()[:32]


def path(kind: str, k: str, suffix: str) -> Path:
    return folder() / kind / f"{k}{suffix}"


def write_atomic(dst: Path, data: bytes):
    dst.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=dst.parent, prefix=dst.name + ".")
    try:
        with os.fdopen(fd, "wb") as f:
            f.write(data)
        os.replace(tmp, dst)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def load_pickle(kind: str, k: str):
    """The stored object, or None."""
    p = path(kind, k, ".pkl")
    if not enabled() or not p.is_file():
        return None
    try:
        return pickle.loads(p.read_bytes())
    except (pickle.UnpicklingError, EOFError, AttributeError, ImportError):
        return None                    # unreadable: made afresh and stored again


def store_pickle(kind: str, k: str, obj):
    if enabled():
        write_atomic(path(kind, k, ".pkl"), pickle.dumps(obj))


def file_digest(path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def tool_identity(path) -> str:
    """A tool by its resolved path, size and modification time (a new build of it is a new key)."""
    p = Path(path).resolve()
    st = p.stat()
    return f"{p}:{st.st_size}:{int(st.st_mtime)}"


# Two threads, or two processes (CI's stages side by side), asking for the same key: the second waits for
# the first to make it (a thread lock, then an flock on build/memo/<kind>/<key>.lock).
_locks = {}
_locks_lock = threading.Lock()


@contextlib.contextmanager
def lock(kind: str, k: str):
    with _locks_lock:
        tl = _locks.setdefault((kind, k), threading.Lock())
    with tl:
        if not enabled():
            yield
            return
        p = path(kind, k, ".lock")
        p.parent.mkdir(parents=True, exist_ok=True)
        with open(p, "a") as f:
            fcntl.flock(f, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(f, fcntl.LOCK_UN)


def load_file(kind: str, k: str, suffix: str, dst: Path, link=False) -> bool:
    """Put the stored file at dst, a copy (`link`: a hard link where the folder allows, for a file that
    its reader never writes); False if none is stored."""
    src = path(kind, k, suffix)
    if not enabled() or not src.is_file():
        return False
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.unlink(missing_ok=True)
    _put(src, dst, link)
    return True


def _put(src, dst, link):
    """dst as a hard link to src (`link`, where the folder allows), else a copy; dst must not exist."""
    if link:
        try:
            os.link(src, dst)
            return
        except OSError:
            pass
    shutil.copyfile(src, dst)


def store_file(kind: str, k: str, suffix: str, src: Path, link=False):
    """Store a finished file (an atomic copy; `link`: a hard link where the folder allows)."""
    if not enabled():
        return
    dst = path(kind, k, suffix)
    dst.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=dst.parent, prefix=dst.name + ".")
    os.close(fd)
    try:
        os.unlink(tmp)
        _put(src, tmp, link)
        os.replace(tmp, dst)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
