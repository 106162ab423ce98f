"""Per-cell bench data: pin wiring in the benches and the fclk,max bisection bracket.

Pin roles: 'clk' (clock input), 'out' (measured output, loaded by the kit sg13g2_inv_4
input), 'vdd' / 'vss' (tied), 'rst_b' (low for the first ns, then high), 'rst' (its
complement), '=PIN' (wired to the cell's own PIN), 'node' (a net left to the cell).
Defaults: an input named CLK is 'clk', the first output is 'out', other outputs are
'node'; any other input must be listed in PIN_ROLES (no silent guess).
"""
from .. import cells

PIN_ROLES = {
    # family prefix or cell name -> roles of pins the defaults do not cover
    "obt_div2r": {"RESET_B": "rst_b"},
    "obt_tspc2r": {"RESET_B": "rst_b"},
    "obt_div2en": {"EN": "vdd"},                       # enabled: divides by 2
    "obt_dm23": {"MODIN": "vdd", "P": "vdd"},          # last cell of a chain, P=1: divides by 3
    "obt_dm45": {"MODE": "vdd"},                       # divides by 5
    "obt_ckrx": {"A": "clk"},                          # clock receiver: X follows A
}

# fclk,max bisection bracket per cell, Hz (lo must divide, hi must fail, at that corner);
# re-checked at every run, and widened by factors of 1.5 if the check fails.
FMAX_BRACKET = {
    "obt_div2_1": {"typ": (2.0e9, 2.4e9), "slow": (1.2e9, 1.5e9)},
    "obt_div2f_1": {"typ": (2.6e9, 3.2e9), "slow": (1.6e9, 2.0e9)},
    "obt_tspc2_1": {"typ": (5.0e9, 5.7e9), "slow": (3.1e9, 3.5e9)},
    "obt_tspc2_2": {"typ": (4.8e9, 5.5e9), "slow": (2.9e9, 3.4e9)},
    "obt_tspc2r_1": {"typ": (4.7e9, 5.3e9), "slow": (2.85e9, 3.3e9)},
    "sg13g2_dfrbp_1": {"typ": (2.4e9, 2.9e9), "slow": (1.45e9, 1.8e9)},
}
DEFAULT_BRACKET = (0.5e9, 10e9)


def bracket(cell: str, corner: str):
    return FMAX_BRACKET.get(cell, {}).get(corner, DEFAULT_BRACKET)


def _override(name: str) -> dict:
    best = {}
    for key in sorted(PIN_ROLES, key=len):
        if name == key or name.startswith(key + "_"):
            best = PIN_ROLES[key]
    return best


class BenchDataError(RuntimeError):
    pass


def roles(name: str) -> dict:
    """Bench roles of every signal pin of an obtick cell."""
    cdef = cells.get(name)
    over = _override(name)
    out, seen_out = {}, False
    for pin, d in cdef.pins.items():
        if pin in over:
            out[pin] = over[pin]
        elif d == "input" and pin == "CLK":
            out[pin] = "clk"
        elif d == "output" and not seen_out:
            out[pin], seen_out = "out", True
        elif d == "output":
            out[pin] = "node"
        else:
            raise BenchDataError(f"{name}: no bench role for input {pin}; add it to "
                                 "obtick/benches/celldata.py PIN_ROLES")
    if sorted(out.values()).count("clk") != 1 or list(out.values()).count("out") != 1:
        raise BenchDataError(f"{name}: needs exactly one 'clk' and one 'out' pin, got {out}")
    return out
