"""The obtick cell list.

Each module in this package defines one cell family and a module-level list
``CELLS`` of CellDef objects (one per drive strength / variant).  Modules are
listed in FAMILIES so that the library order is stable.
"""
import importlib
import os

FAMILIES = ["div2", "div2r", "div2en", "tspc2", "ckrx", "divbuf"]
# Written but not yet delivered (they join FAMILIES when they pass every gate).  dm45: its layout
# passes kit DRC/LVS and its slow and fast Liberty were characterized, but at typ the MODE hold
# search at a 2.5 ns CLK slew passes down to -9 ns (no defined hold), so it has no typ Liberty yet.
# dm23: kit DRC/LVS clean and characterized at every corner, but in the OpenROAD block the
# detailed router finds no access point on its MODIN pin (DRT-0073 on 3 of the 4 chain cells).
PENDING = ["dm23", "dm45"]
# Cells a family module lists in EXTRA (beside CELLS) are built, checked and measured when named
# (`obtick build|check|fmax obt_div2f_1`) but are not part of the library: "all" leaves them out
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
                continue          # family not written yet
            raise
        for c in getattr(mod, attr, []):
            out[c.name] = c
    return out


CELLS = _load()
# pending families' cells are addressable by name like EXTRA cells (built and checked when named)
EXTRA = {**_load("EXTRA"), **_load("CELLS", PENDING)}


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
