"""The obtick cell list.

Each module in this package defines one cell family and a module-level list
``CELLS`` of CellDef objects (one per drive strength / variant).  Modules are
listed in FAMILIES so that the library order is stable; a module FAMILIES names that is not
there is an error naming it (obtick.MissingModule), never a family skipped.
"""
import importlib
import os

from .. import MissingModule, unmet

FAMILIES = ["div2", "div2r", "div2en", "tspc2", "dm23", "dm45", "ckrx", "ckinv", "divbuf"]
# Cells a family module lists in EXTRA (beside CELLS) are built, checked and measured when named
# (`obtick build|check|fmax CELL`) but are not part of the library: "all" leaves them out
# (so Liberty, the block flow and the CI stages do not see them) unless OBTICK_EXTRA=1.
EXTRA_ENV = "OBTICK_EXTRA"


class UnknownCell(KeyError):
    pass


def _load(attr="CELLS", families=None):
    out = {}
    for fam in FAMILIES if families is None else families:
        try:
            mod = importlib.import_module(f"{__name__}.{fam}")
        except ModuleNotFoundError as e:
            if e.name == f"{__name__}.{fam}":
                raise MissingModule(f"cell family module {e.name} (obtick/cells/{fam}.py) is missing; "
                                    f"obtick.cells.FAMILIES names it", name=e.name) from None
            raise                 # the family module is there; something it imports is not
        for c in getattr(mod, attr, []):
            out[c.name] = c
    return out


# A cell is pending (written, built and checked by name, not in the library) while a row of the one
# list of unmet figures (unmet.toml, obtick/unmet.py) names it with `pending = "CELL"`: the reason is
# there, with its measured value and the test that still fails.  Removing the row delivers the cell.
_ALL = _load()
PENDING = {n: c for n, c in _ALL.items() if n in unmet.pending_cells()}
CELLS = {n: c for n, c in _ALL.items() if n not in PENDING}
# pending cells are addressable by name like EXTRA cells (built and checked when named)
EXTRA = {**_load("EXTRA"), **PENDING}


def get(name):
    try:
        return CELLS[name] if name in CELLS else EXTRA[name]
    except KeyError:
        raise UnknownCell(f"unknown cell '{name}' (known: {', '.join([*CELLS, *EXTRA])})") from None


def select(name):
    if name != "all":
        return [get(name)]
    extra = list(EXTRA.values()) if os.environ.get(EXTRA_ENV) == "1" else []
    return list(CELLS.values()) + extra
