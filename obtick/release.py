"""`obtick release [--out DIR]`: cut a release folder of the library views, only when every figure is met.

Refuses (one line, exit 1) while unmet.toml holds a row.  Otherwise builds every delivered cell
fresh and writes DIR/obtick-<version>/ with the merged GDS, CDL, Verilog and LEF, the Liberty of
every corner, and MANIFEST.txt (sha256 of each file, the git commit).  It also refuses when the
committed lef/obtick.lef is not what the build writes, or a Liberty does not hold exactly the
delivered cells.
"""
import hashlib
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from . import cli, corners, unmet
from .build import BUILD
from . import cells as C

ROOT = Path(__file__).resolve().parent.parent
OUT = BUILD / "release"


class ReleaseRefused(RuntimeError):
    pass


def version():
    return tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["version"]


def _commit():
    p = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return p.stdout.strip() if p.returncode == 0 else "unknown (not a git checkout)"


def release(out=OUT, list_path=unmet.PATH, lib_dir=None, progress=print) -> Path:
    rows = unmet.load(list_path)
    if rows:
        raise ReleaseRefused(f"release refused: {Path(list_path).name} holds {len(rows)} unmet figure"
                             f"{'s' if len(rows) != 1 else ''} ({', '.join(r.id for r in rows)}); "
                             f"no release is cut while the list holds a row")
    from . import build, liberty, synth
    lib_dir = Path(lib_dir) if lib_dir else liberty.LIB_DIR
    dest = Path(out) / f"obtick-{version()}"
    if dest.exists():
        raise ReleaseRefused(f"release refused: {dest} exists (remove it first)")
    libs = {}
    for name in corners.CORNERS:
        p = liberty.lib_path(corners.get(name), lib_dir)
        if not p.exists():
            raise ReleaseRefused(f"release refused: {p} is missing")
        got = synth.liberty_cells(p)
        if got != set(C.CELLS):
            raise ReleaseRefused(f"release refused: {p.name} holds {sorted(got)}, the library is {sorted(C.CELLS)}")
        libs[name] = p
    with tempfile.TemporaryDirectory(prefix="obtick_release_") as tmp:
        build.build("all", out=Path(tmp), progress=lambda m: None)
        lef = (Path(tmp) / "obtick.lef").read_text()
        if lef != build.LEF_OUT.read_text():
            raise ReleaseRefused("release refused: lef/obtick.lef is not what `obtick build all` writes")
        dest.mkdir(parents=True)
        for ext in ("gds", "cdl", "v", "lef"):
            shutil.copyfile(Path(tmp) / f"obtick.{ext}", dest / f"obtick.{ext}")
    for p in libs.values():
        shutil.copyfile(p, dest / p.name)
    files = sorted(f for f in dest.iterdir() if f.is_file())
    lines = [f"obtick {version()}, commit {_commit()}, cells: {', '.join(C.CELLS)}"]
    lines += [f"{hashlib.sha256(f.read_bytes()).hexdigest()}  {f.name}" for f in files]
    (dest / "MANIFEST.txt").write_text("\n".join(lines) + "\n")
    progress(f"obtick release: wrote {dest} ({len(files)} files)")
    return dest


def _cmd(a):
    try:
        release(a.out)
    except (ReleaseRefused, unmet.UnmetListError) as e:
        print(f"obtick: error: {e}", file=sys.stderr)
        return 1
    return 0


@cli.register
def add(sub):
    p = sub.add_parser("release", help="cut a release of the library views (refused while unmet.toml holds a row)")
    p.add_argument("--out", type=Path, default=OUT, help="folder for obtick-<version>/ (default build/release)")
    p.set_defaults(func=_cmd)
