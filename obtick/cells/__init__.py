"""The obtick cell list.

Each module in this package defines one cell family and a module-level list
``CELLS`` of CellDef objects (one per drive strength / variant).  Modules are
listed in FAMILIES so that the library order is stable.
"""
import importlib

FAMILIES = ["div2", "div2r", "div2en", "tspc2", "ckrx", "divbuf", "dm23", "dm45"]
# Written but not yet delivered (they join FAMILIES when they pass every gate): none now.
PENDING = []


class UnknownCell(KeyError):
    pass


def _load():
    out = {}
    for fam in FAMILIES:
        try:
            mod = importlib.import_module(f"{__name__}.{fam}")
        except ModuleNotFoundError as e:
            if e.name == f"{__name__}.{fam}":
                continue          # family not written yet
            raise
        for c in mod.CELLS:
            out[c.name] = c
    return out


CELLS = _load()


def get(name):
    try:
        return CELLS[name]
    except KeyError:
        raise UnknownCell(f"unknown cell '{name}' (known: {', '.join(CELLS)})") from None


def select(name):
    return list(CELLS.values()) if name == "all" else [get(name)]
