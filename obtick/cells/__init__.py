"""The obtick cell list.

Each module in this package defines one cell family and a module-level list
``CELLS`` of CellDef objects (one per drive strength / variant).  Modules are
listed in FAMILIES so that the library order is stable.
"""
import importlib

FAMILIES = ["div2", "div2r", "tspc2", "ckrx", "divbuf", "dm23", "dm45"]
# Written but not yet delivered (the router does not yet find a route for them; see the
# issue notes): div2en.  They join FAMILIES when they pass every gate.
PENDING = ["div2en"]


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
