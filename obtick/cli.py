"""obtick command line."""
import argparse
import sys

from . import MissingModule, kit

CORNERS = ("typ", "slow", "fast")


def _build(a):
    from . import build
    build.build(a.cell, out=a.out) if a.out else build.build(a.cell)
    return 0


def _check(a):
    from . import check
    res = check.check(a.cell, jobs=a.jobs, gds=a.gds)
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
    p.add_argument("--gds", metavar="FILE", help="check CELL as drawn in this GDS (kit DRC and LVS read it; "
                   "nothing is built); without it CELL is built from its layout source first")
    p.set_defaults(func=_check)
    try:
        from .cells import UnknownCell            # loads every cell family module
        _load_commands()
    except MissingModule as e:
        print(f"obtick: error: {e}", file=sys.stderr)
        return 2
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
# Modules that add sub-commands (each calls cli.register); one that is not there is an error naming it.
COMMAND_MODULES = ["measure", "liberty", "synth", "flow", "release"]


def _load_commands():
    import importlib
    for m in COMMAND_MODULES:
        try:
            importlib.import_module(f"obtick.{m}")
        except ModuleNotFoundError as e:
            if e.name != f"obtick.{m}":
                raise             # the command module is there; something it imports is not
            raise MissingModule(f"command module obtick.{m} (obtick/{m}.py) is missing; "
                                f"obtick.cli.COMMAND_MODULES names it", name=e.name) from None


def register(fn):
    _EXTRA.append(fn)
    return fn


if __name__ == "__main__":
    # Run through the package module so that sub-command modules register on the same object.
    from obtick.cli import main as _main
    sys.exit(_main())
