"""`obtick build`: GDS, CDL, LEF and Verilog of each cell under build/, merged views."""
import os
import shutil
from pathlib import Path

import gdstk

from . import cells, layout
from .views import lef, verilog

ROOT = Path(__file__).resolve().parent.parent
# Every view and run folder of a command goes under BUILD; $OBTICK_BUILD gives a process a folder of its
# own (CI runs its stages side by side, each in build/ci/<stage>/build).  The memo store
# (obtick/memo.py) stays shared.
BUILD = Path(os.environ.get("OBTICK_BUILD") or ROOT / "build").resolve()
LEF_OUT = ROOT / "lef" / "obtick.lef"


class BuildError(RuntimeError):
    pass


def write_gds(path: Path, gcells):
    """Write atomically: a failed write never destroys what was built before."""
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    lib = gdstk.Library("obtick", unit=1e-6, precision=1e-9)
    for c in gcells:
        lib.add(c)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(tmp, "wb"):            # fail here, cleanly, before gdstk prints its own error
            pass
        lib.write_gds(str(tmp), timestamp=layout.GDS_TIME)
        os.replace(tmp, path)
    except OSError as e:
        if tmp.is_file():
            tmp.unlink()
        raise BuildError(f"cannot write {path}: {e.strerror or e}") from None


def build_cell(cdef, out=BUILD):
    out = Path(out)
    gcell, info = layout.build(cdef)
    write_gds(out / f"{cdef.name}.gds", [gcell])
    shutil.copyfile(cdef.cdl_path(), out / f"{cdef.name}.cdl")
    lef.write(out / f"{cdef.name}.lef", [lef.macro(cdef, info)])
    (out / f"{cdef.name}.v").write_text(verilog.render(cdef))
    return gcell, info


def _layout(name):
    layout.build(cells.get(name))          # stored in the memo for the parent to read
    return name


def prefill(names, jobs=None):
    """Make the layouts of `names` side by side (one process per core given) into the memo store, so that
    the cells' own build reads them; nothing to do with the memo off, one core, or other threads running
    in this process (a fork beside them is not safe: the build is then one cell after the other)."""
    import threading
    from . import cores, memo
    jobs = jobs or cores.jobs()
    if jobs < 2 or len(names) < 2 or not memo.enabled() or threading.active_count() > 1:
        return
    import concurrent.futures as cf
    import multiprocessing
    with cf.ProcessPoolExecutor(min(jobs, len(names)), mp_context=multiprocessing.get_context("fork")) as ex:
        list(ex.map(_layout, names))


def build(name="all", out=BUILD, progress=print, jobs=None):
    sel = cells.select(name)
    out = Path(out)
    prefill([c.name for c in sel], jobs)
    built = {}
    for k, cdef in enumerate(sel, 1):
        gcell, info = build_cell(cdef, out)
        built[cdef.name] = (cdef, gcell, info)
        progress(f"[{k}/{len(sel)}] {cdef.name}: {info['sites']} sites, {info['area']} um2")
    if name == "all":
        write_gds(out / "obtick.gds", [b[1] for b in built.values()])
        (out / "obtick.cdl").write_text("".join(b[0].cdl_path().read_text() + "\n" for b in built.values()))
        (out / "obtick.v").write_text("".join(verilog.render(b[0]) for b in built.values()))
        text = lef.write(out / "obtick.lef", [lef.macro(b[0], b[2]) for b in built.values()])
        if out.resolve() == BUILD.resolve():          # the committed view follows the default build
            LEF_OUT.parent.mkdir(exist_ok=True)
            tmp = LEF_OUT.with_name(f"{LEF_OUT.name}.{os.getpid()}.tmp")
            tmp.write_text(text)
            os.replace(tmp, LEF_OUT)             # a reader never sees half a file
    return built
