"""Cell definitions as data: the transistor rows of a cell and its pins.

A row is written as the kit's layout designers read a stick diagram:
``VDD [SN] a [CLK] MN`` is source/drain net, [gate net], source/drain net ...
``|`` breaks the diffusion.  The P row and N row of a cell must have the same
column structure; each gate column holds one PMOS above one NMOS.

A gate may carry its device width in um: ``[A:1.12]`` (template v2, obtick/template.py).  A
gate without one is drawn at the full band of its row: the widest device of that row in the
cell, or in a cell with no widths at all (template v1) the band its channel leaves.
"""
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


@dataclass
class CellDef:
    name: str
    p_row: str
    n_row: str
    pins: dict                    # signal pin -> 'input' | 'output', in CDL order
    cdl: str                      # file name of the hand-written schematic in cells/cdl/
    verilog: str                  # behavioural model body (jinja2 template name)
    doc: str = ""
    params: dict = field(default_factory=dict)

    def columns(self):
        """Parse both rows into a list of columns.

        Returns a list of dicts: {'kind': 'sd', 'p': net|None, 'n': net|None}, {'kind': 'brk'}
        or {'kind': 'g', 'p': net, 'n': net, 'wp': um|None, 'wn': um|None} (None: the row's band).
        """
        p, n = _tokens(self.p_row), _tokens(self.n_row)
        if [k for k, _ in p] != [k for k, _ in n]:
            raise ValueError(f"{self.name}: P row and N row have different column structure")
        cols = []
        for (kind, pn), (_, nn) in zip(p, n):
            if kind == "brk":
                cols.append({"kind": "brk"})
            elif kind == "g":
                (pn, wp), (nn, wn) = _gate(pn, self.name), _gate(nn, self.name)
                cols.append({"kind": kind, "p": pn, "n": nn, "wp": wp, "wn": wn})
            else:
                cols.append({"kind": kind, "p": pn, "n": nn})
        return cols

    def widths(self):
        """(widest NMOS, widest PMOS) the rows give in um, or (None, None) for a cell without widths."""
        gs = [c for c in self.columns() if c["kind"] == "g"]
        wn = [c["wn"] for c in gs if c["wn"] is not None]
        wp = [c["wp"] for c in gs if c["wp"] is not None]
        return (max(wn) if wn else None), (max(wp) if wp else None)

    def cdl_path(self) -> Path:
        return Path(__file__).parent / "cells" / "cdl" / self.cdl


def _gate(tok, cell):
    """'A' -> ('A', None); 'A:0.74' -> ('A', 0.74)."""
    net, _, w = tok.partition(":")
    if not w:
        return net, None
    try:
        return net, round(float(w), 3)
    except ValueError:
        raise ValueError(f"{cell}: gate width '{w}' of [{tok}] is not a number in um") from None


def _tokens(row: str):
    out = []
    for tok in row.split():
        if tok == "|":
            out.append(("brk", None))
        elif tok.startswith("[") and tok.endswith("]"):
            out.append(("g", tok[1:-1]))
        else:
            out.append(("sd", tok))
    # sanity: alternate sd / g, breaks between two sd
    prev = None
    for kind, _ in out:
        if kind == prev and kind != "brk":
            raise ValueError(f"malformed row (two {kind} in a row): {row}")
        prev = kind if kind != "brk" else "g"
    if out[0][0] != "sd" or out[-1][0] != "sd":
        raise ValueError(f"malformed row (must start and end with a source/drain): {row}")
    return out
