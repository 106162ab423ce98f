"""The obtick cell list: one entry per cell, built from its definition."""
from .div2 import div2

CELLS = {c.name: c for c in (div2(1), div2(2), div2(4))}


class UnknownCell(KeyError):
    pass


def get(name):
    try:
        return CELLS[name]
    except KeyError:
        raise UnknownCell(f"unknown cell '{name}' (known: {', '.join(sorted(CELLS))})") from None


def select(name):
    return list(CELLS.values()) if name == "all" else [get(name)]
