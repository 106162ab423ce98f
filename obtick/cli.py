"""obtick command line."""
import argparse
import sys

from . import kit
from .cells import UnknownCell

CORNERS = ("typ", "slow", "fast")


def _build(a):
    from . import build
    build.build(a.cell, out=a.out) if a.out else build.build(a.cell)
    return 0


def _check(a):
    from . import check
    res = check.check(a.cell, jobs=a.jobs)
    print(check.report(res))
    return 0 if res["ok"] else 1


def main(argv=None):
    ap = argparse.ArgumentParser(prog="obtick", description="clock-divider standard cells for IHP SG13G2")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("build", help="write GDS, CDL, LEF, Verilog under build/")
    p.add_argument("cell", help="cell name or 'all'")
    p.add_argument("--out", help="output folder (default build/)")
    p.set_defaults(func=_build)
    p = sub.add_parser("check", help="kit DRC (batched + abutment array) and kit LVS")
    p.add_argument("cell", help="cell name or 'all'")
    p.add_argument("--jobs", type=int, default=4)
    p.set_defaults(func=_check)
    _load_commands()
    for extra in _EXTRA:
        extra(sub)
    a = ap.parse_args(argv)
    try:
        return a.func(a)
    except (UnknownCell, kit.KitError) as e:
        print(f"obtick: error: {e.args[0] if e.args else e}", file=sys.stderr)
        return 2
    except RuntimeError as e:
        print(f"obtick: error: {e}", file=sys.stderr)
        return 2


_EXTRA = []          # other modules register their sub-commands here
# Modules that add sub-commands (each calls cli.register); a module not written yet is skipped.
COMMAND_MODULES = ["measure", "liberty", "synth", "flow", "release"]


def _load_commands():
    import importlib
    import importlib.util
    for m in COMMAND_MODULES:
        if importlib.util.find_spec(f"obtick.{m}") is not None:
            importlib.import_module(f"obtick.{m}")


def register(fn):
    _EXTRA.append(fn)
    return fn


if __name__ == "__main__":
    # Run through the package module so that sub-command modules register on the same object.
    from obtick.cli import main as _main
    sys.exit(_main())
