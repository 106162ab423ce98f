"""Per-cell bench data: pin wiring in the benches and the fclk,max bisection bracket.

Pin roles: 'clk' (clock input), 'out' (measured output, loaded by the kit sg13g2_inv_4
input), 'vdd' / 'vss' (tied), 'rst_b' (low for the first ns, then high), 'rst' (its
complement), '=PIN' (wired to the cell's own PIN), 'node' (a net left to the cell).
Defaults: an input named CLK is 'clk', the first output is 'out', other outputs are
'node'; any other input must be listed in PIN_ROLES (no silent guess).
"""
from .. import cells, kitref, spec

PIN_ROLES = {
    # family prefix or cell name -> roles of pins the defaults do not cover
    "obt_div2r": {"RESET_B": "rst_b"},
    "obt_tspc2r": {"RESET_B": "rst_b"},
    "obt_div2en": {"EN": "vdd"},                       # enabled: divides by 2
    "obt_dm23": {"MODIN": "vdd", "P": "vdd"},          # last cell of a chain, P=1: divides by 3
    "obt_dm45": {"MODE": "vdd"},                       # divides by 5
    "obt_ckrx": {"A": "clk"},                          # clock receiver: X follows A
    "obt_ckinv": {"A": "clk"},                         # inverter: Y follows !A
    "obt_divbuf": {"A": "clk"},                        # buffer: X follows A
}

# fclk,max bisection bracket per cell, Hz (lo must divide, hi must fail, at that corner);
# re-checked at every run, and widened by factors of 1.5 if the check fails.
FMAX_BRACKET = {
    "obt_div2_1": {"typ": (3.0e9, 3.4e9), "slow": (1.9e9, 2.1e9)},
    "obt_tspc2_1": {"typ": (5.0e9, 5.7e9), "slow": (3.1e9, 3.5e9)},
    "obt_tspc2_2": {"typ": (4.8e9, 5.5e9), "slow": (2.9e9, 3.4e9)},
    "obt_tspc2r_1": {"typ": (4.7e9, 5.3e9), "slow": (2.85e9, 3.3e9)},
    "sg13g2_dfrbp_1": {"typ": (2.4e9, 2.9e9), "slow": (1.45e9, 1.8e9)},
}
DEFAULT_BRACKET = (0.5e9, 10e9)


def bracket(cell: str, corner: str):
    return FMAX_BRACKET.get(cell, {}).get(corner, DEFAULT_BRACKET)


def _override(name: str) -> dict:
    return family(name, PIN_ROLES, {})


class BenchDataError(RuntimeError):
    pass


def celldef(name: str):
    """The CellDef of a delivered cell (cells.CELLS) or of one still pending (cells.PENDING:
    a row of unmet.toml keeps it out of the library)."""
    if name in cells.CELLS:
        return cells.CELLS[name]
    for c in pending():
        if c.name == name:
            return c
    return cells.get(name)          # raises UnknownCell


def pending() -> list:
    """CellDefs of the pending cells (rows of unmet.toml with `pending`), not in the registry."""
    return list(cells.PENDING.values())


def roles(name: str) -> dict:
    """Bench roles of every signal pin of an obtick cell."""
    cdef = celldef(name)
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


# ---- function checks (benches/function.py, tests/test_06_cells.py) ----------------------
# What each family is: 'divider' (clocked, compared with its Verilog model), 'buffer' (X
# follows A, balanced rise and fall), 'inverter' (Y follows !A, balanced rise and fall),
# 'receiver' (self-biased input stage for an AC-coupled sine).  A family missing here fails
# the function test (no silent guess).
KIND = {"obt_div2": "divider", "obt_div2r": "divider", "obt_div2en": "divider",
        "obt_tspc2": "divider", "obt_tspc2r": "divider", "obt_dm23": "divider",
        "obt_dm45": "divider", "obt_ckrx": "receiver", "obt_ckinv": "inverter",
        "obt_divbuf": "buffer"}
# The clock drivers (one clock input A, one output): the kinds that run the buffer bench
# (function.buffer) with one load table and one set of balance limits, each with its sense:
# does the output invert A?  The bench checks the sense from this table, apart from the
# cell's Verilog model, so a model of the wrong sense cannot make a wrong cell pass.
DRIVERS = {"buffer": False, "inverter": True}

FUNCTION_FREQ = 250e6        # Hz, clock of the function runs (dividers, buffers): a control
                             # change 0.4 period after an edge stays clear of clk->Q (0.73 ns
                             # for obt_div2r_1 at slow)

# Control waveforms of the function run: pin -> (start level, [(k, level)]) with k in clock
# periods from the first rising edge (k + 0.4 lies late in the high phase, after clk->Q has
# settled even at slow; k + 0.75 in the low phase); 'periods' is the length of the run.  A reset is asserted and released in both
# clock phases, with clock edges while it is held; an enable drops and returns in both
# phases; a modulus input switches once.
_RESET = (0, [(3.4, 1), (8.4, 0), (11.4, 1), (14.75, 0), (18.75, 1)])
FUNCTION = {
    "obt_div2r": {"periods": 28, "controls": {"RESET_B": _RESET}},
    "obt_tspc2r": {"periods": 28, "controls": {"RESET_B": _RESET}},
    "obt_div2en": {"periods": 28, "controls": {"EN": (1, [(5.4, 0), (11.75, 1), (14.4, 0), (20.75, 1)])}},
    "obt_dm45": {"periods": 60, "controls": {"MODE": (0, [(24.75, 1)])}},
    "obt_dm23": {"periods": 60, "controls": {"P": (1, [(20.75, 0), (40.4, 1)]),
                                             "MODIN": (1, [(30.4, 0), (50.75, 1)])}},
}
FUNCTION_DEFAULT = {"periods": 24, "controls": {}}
FUNCTION_SETTLE = 2          # clock periods not evaluated
ACTIVE_LOW_RESET = ("RESET_B",)     # Q must be low while this pin is low
RESET_SETTLE = 0.3           # clock periods from asserting the reset to Q checked low

# the static test as a logic check: largest time step through the 100 us stalls (the
# measurement keeps static.TMAX = 50 ns for its leakage figures)
STATIC_TMAX = 1e-6

# dynamic cells (params['fmin_hz']): a run at the stated minimum clock must divide, and for
# the families in MIN_CLOCK_SHOW_FAIL (the TSPC dividers, whose targets ask for it) one far
# below it must not (leakage at the floating nodes); MIN_CLOCK_PERIODS clock periods each.
# obt_dm23_1 / obt_dm45_1 at 1 kHz stop ngspice with "timestep too small" down the whole
# option ladder (typ and slow), so a run there shows nothing either way (rows
# dm23_1-fail-below-minimum-clock and dm45_1-fail-below-minimum-clock of unmet.toml).
MIN_CLOCK_FAIL = 1e3         # Hz
MIN_CLOCK_SHOW_FAIL = ("obt_tspc2", "obt_tspc2r")
MIN_CLOCK_PERIODS = 20
MIN_CLOCK_SETTLE = 4

# the Vaucher chain test: `cells` cells of the 2/3 cell stepping through programming words,
# one run per group, each word switched mid-cycle so that the next output cycle is the new
# word's (function.chain_schedule), clocked at FUNCTION_FREQ (a logic check: the chain's
# fclk,max is a measurement).  Every word at typ; at slow the two ends, every P bit 0 and 1
# (the logic is the same; the typ groups are 174 and 246 clock periods of 4 extracted cells).
CHAIN = {"cell": "obt_dm23_1", "cells": 4, "freq": FUNCTION_FREQ,
         "groups": {"typ": [tuple(range(16, 24)), tuple(range(24, 32))], "slow": [(16, 31)]}}

# clock drivers (buffers and inverters): extra load on the output beside the kit inv_4 input
# (F) and the balance limits, as |rise - fall| / mean for the 50 % delay and the 20-80 %
# output slew.  obt_ckinv_1 gets no extra load: the kit inv_4 input alone (11.2 fF in the kit
# Liberty, typ) is already about four inputs of the kit sg13g2_inv_1 (2.9 fF), the usual
# fanout-of-4 load of a drive-1 inverter.
BUFFER_LOAD = dict(spec.get("drivers.load_f"))                  # the specification's (spec/obtick.toml)
BUFFER_BALANCE = {"delay": spec.get("drivers.balance_delay_max"), "slew": spec.get("drivers.balance_slew_max")}
BUFFER_PERIODS = 12
# the clock buffers judged beside their kit buffer (function.kit_problems): families, corners, limits
BESIDE_KIT = dict(spec.get("drivers.kit"))


def beside_kit(name: str) -> bool:
    """A clock driver of a family the specification compares with its kit buffer ([drivers.kit])."""
    return family(name, {f: True for f in BESIDE_KIT["families"]}, False)

# receiver: its run points (frequency, amplitude) come from the cell's stated range
# (params amp_min_v, amp_max_v, fmax_hz; RECEIVER_FMIN the low end of the stated band);
# the stated bias point (params bias_v) holds at RECEIVER_BIAS_CORNER within
# RECEIVER_BIAS_TOL, and at every corner the input sits at its own switching threshold
# within RECEIVER_VM_TOL.
RECEIVER_FMIN = spec.get("receiver.fmin_hz")
RECEIVER_PERIODS = 30
RECEIVER_SETTLE = 10
RECEIVER_BIAS_CORNER = spec.get("receiver.bias_corner")
RECEIVER_BIAS_TOL = spec.get("receiver.bias_tol_v")
RECEIVER_VM_TOL = spec.get("receiver.vm_tol_v")


def family(name: str, table: dict, default=None):
    """The entry of `table` for the longest family prefix (or name) of `name`."""
    best = default
    for key in sorted(table, key=len):
        if name == key or name.startswith(key + "_"):
            best = table[key]
    return best


def kind(name: str) -> str:
    k = family(name, KIND)
    if k is None:
        raise BenchDataError(f"{name}: no function kind; add its family to obtick/benches/celldata.py KIND")
    return k


def _drivers_of(name: str) -> list:
    """The obtick clock drivers whose data serve `name` in the buffer bench: the cell itself, or the
    obtick cells a kit cell is measured beside (kitref.DRIVER_REFS)."""
    return [c for c, r in kitref.DRIVER_REFS.items() if r == name] or [name]


def stated_loads(name: str) -> set:
    """The stated loads (BUFFER_LOAD) of a clock driver, or of the drivers a kit cell is measured beside."""
    return {BUFFER_LOAD[c] for c in _drivers_of(name)}


def inverting(name: str) -> bool:
    """The sense of a clock driver in the buffer bench: of an obtick buffer or inverter from its
    kind, of a kit cell from the obtick cells it is measured beside (kitref.DRIVER_REFS)."""
    mine = _drivers_of(name)
    senses = {DRIVERS.get(kind(c)) for c in mine}
    if len(senses) != 1 or None in senses:
        raise BenchDataError(f"{name}: not a clock buffer or inverter of one sense ({mine}: {senses})")
    return senses.pop()


def shows_fail_below(name: str) -> bool:
    return family(name, {f: True for f in MIN_CLOCK_SHOW_FAIL}, False)


def function_plan(name: str) -> dict:
    return family(name, FUNCTION, FUNCTION_DEFAULT)
