"""Run folders of the checks: kit DRC and LVS, Magic extraction, OpenSTA, pin access, the block's sign-off.

Every run starts in an empty folder of its own.  `fresh(folder)` removes what an earlier run left there and
makes the folder anew, with a mark (`.obtick_run`) that holds this run's id; the mark's time is the run's
start.  A verdict is read only from what this run wrote: `written(run, path)` refuses a file that is missing
or older than the mark, so no log, report or result of an earlier run can decide a later one (a kit LVS log
that KLayout appends to once made a damaged schematic pass `obtick check`).

A folder is removed only when it is obtick's: it holds the mark, it is empty, or it lies in the build
tree (run folders made before the mark existed).  Any other folder is refused with one line, never
emptied.
"""
import os
import shutil
import time
import uuid
from dataclasses import dataclass
from pathlib import Path

MARK = ".obtick_run"


class RunDirError(RuntimeError):
    """A run folder that cannot be made fresh, or a file that this run did not write."""


@dataclass(frozen=True)
class Run:
    folder: Path
    id: str            # UTC start time, process id and a random part
    start: float       # the mark's modification time (the file system's clock, as the tools' files)
    start_s: int       # the run's start in whole seconds (UTC), for tools that stamp lines by the second


def _ours(folder: Path) -> bool:
    if (folder / MARK).is_file() or not any(folder.iterdir()):
        return True
    from . import build
    trees = {build.BUILD.resolve(), (build.ROOT / "build").resolve()}
    here = folder.resolve()
    return any(here != t and t in here.parents for t in trees)


def fresh(folder) -> Run:
    """Empty `folder` of everything an earlier run left (or make it) and mark it as this run's."""
    folder = Path(folder)
    if folder.is_symlink() or (folder.exists() and not folder.is_dir()):
        raise RunDirError(f"run folder {folder} is a file or a link; not removing it")
    if folder.exists():
        if not _ours(folder):
            raise RunDirError(f"run folder {folder} holds files that no obtick run made (no {MARK}); "
                              f"not removing them: give an empty or new folder")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    t0 = time.time()
    rid = f"{time.strftime('%Y%m%dT%H%M%SZ', time.gmtime(t0))}-{os.getpid()}-{uuid.uuid4().hex[:8]}"
    mark = folder / MARK
    mark.write_text(rid + "\n")
    return Run(folder, rid, mark.stat().st_mtime, int(t0))


def written(run: Run, path) -> Path:
    """`path`, if this run wrote it (it exists and is no older than the run's mark); else RunDirError."""
    path = Path(path)
    if not path.is_file():
        raise RunDirError(f"{path.name} was not written by this run (run {run.id} in {run.folder})")
    if path.stat().st_mtime < run.start:
        raise RunDirError(f"{path} is older than this run (run {run.id}): a file of an earlier run")
    if (run.folder / MARK).read_text().strip() != run.id:
        raise RunDirError(f"run folder {run.folder} was taken over by another run during run {run.id}")
    return path
