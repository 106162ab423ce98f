"""What to characterize for each cell family, as data.

A family lists its Liberty state (an ``ff`` group and pin functions) and its benches.  Every bench is
a *sequence* of steps; a step sets pin levels (``"CLK=1 EN=0"``) and starts `H` ns after the previous
one (``dt=pw`` makes it start after the pulse width under test instead).  An edge can be moved off its
step time with ``PIN=v@-x`` (before) or ``PIN=v@+x`` (after) by the constraint offset under test.
Step 0 holds the levels at t=0 (the operating point).

- ``Arc``: the NLDM tables of `out` against `related`.  Every step in which `related` makes the edge the
  timing type names (rising CLK for ``rising_edge``, a falling RESET_B for ``clear``, any edge for
  ``combinational``) is measured, except the first `warm` steps; the output edges in that step give
  cell_rise/cell_fall and rise/fall_transition, and the supply energy gives internal_power.
- ``Pulse``: min_pulse_width of `pin`.  `high`/`low` are sequences whose step ``dt=pw`` sets the width;
  the width passes when the outputs behave as they do with a wide pulse (same edges, delays within
  `PUSHOUT`).
- ``Check``: setup/hold (or recovery/removal) of `pin` against the rising edge of `related`.  The
  sequence moves `pin` by the offset in step `at`; the offset passes when the outputs behave as with the
  edge a whole step earlier (setup, recovery) or a whole step later (hold, removal).
"""
from dataclasses import dataclass

H = 12.0            # ns between steps: the slowest edge at the largest load settles well inside it
H_SHORT = 8.0       # ns between steps in the min_pulse_width / constraint benches (smallest load only)
NOM_SLEW = 0.0966   # ns (20-80 %), slew of the pins that are not the one a table is indexed by
PUSHOUT = 0.10      # a pulse width or constraint passes when every output delay is within 10 % of the reference


@dataclass(frozen=True)
class Arc:
    related: str
    out: str
    type: str                 # rising_edge | combinational | clear | preset
    sense: str                # non_unate | positive_unate | negative_unate
    seq: tuple
    warm: int = 2             # steps not measured (the power-up state may be anything)
    power: bool = True        # internal_power of `out` from this arc


@dataclass(frozen=True)
class Pulse:
    pin: str
    high: tuple               # sequence with a high pulse of width pw
    low: tuple                # sequence with a low pulse of width pw
    after: int = 2            # behaviour compared from this step on
    active: str = "rise"      # the edge of `pin` that output delays are counted from


@dataclass(frozen=True)
class Check:
    pin: str
    related: str
    kind: str                 # setup | hold | recovery | removal
    edge: str                 # rise | fall: the edge of `pin` being constrained
    seq: tuple                # `pin` changes in step `at` as ``PIN=v@-x`` (setup) or ``PIN=v@+x`` (hold)
    at: int


@dataclass(frozen=True)
class Family:
    footprint: str
    functions: dict                      # output pin -> Liberty function
    ff: dict = None                      # {"clocked_on":, "next_state":, "clear":...} on (IQ, IQN)
    arcs: tuple = ()
    pulses: tuple = ()
    checks: tuple = ()
    comment: str = ""
    clock: str = None                    # the pin with `clock : true`


_DIV2_TRAIN = ("CLK=0", "CLK=1", "CLK=0", "CLK=1", "CLK=0", "CLK=1", "CLK=0")

FAMILIES = {
    "div2": Family(
        footprint="obt_div2",
        clock="CLK",
        ff={"clocked_on": "CLK", "next_state": "IQN"},
        functions={"Q": "IQ"},
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", _DIV2_TRAIN, warm=2),),
        pulses=(Pulse("CLK",
                      high=("CLK=0", "CLK=1", "CLK=0", "CLK=1", "CLK=0 dt=pw", "CLK=1", "CLK=0"),
                      low=("CLK=0", "CLK=1", "CLK=0", "CLK=1", "CLK=0", "CLK=1 dt=pw", "CLK=0", "CLK=1"),
                      after=3),),
    ),
}


def of(cell_name: str) -> tuple:
    """(family name, Family) of a cell, from the cell module that defines it."""
    import importlib
    from .. import cells
    for fam in cells.FAMILIES:
        try:
            mod = importlib.import_module(f"obtick.cells.{fam}")
        except ModuleNotFoundError:
            continue
        if any(c.name == cell_name for c in mod.CELLS):
            if fam not in FAMILIES:
                raise KeyError(f"cell family '{fam}' ({cell_name}) has no characterization data in "
                               "obtick/charlib/families.py")
            return fam, FAMILIES[fam]
    raise KeyError(f"unknown cell '{cell_name}'")


def parse_step(text: str) -> dict:
    """'CLK=1 EN=0@-x dt=pw' -> {'levels': {...}, 'shift': {'EN': '-x'}, 'dt': 'pw'|None}."""
    levels, shift, dt = {}, {}, None
    for tok in text.split():
        k, v = tok.split("=", 1)
        if k == "dt":
            dt = v
            continue
        if "@" in v:
            v, s = v.split("@", 1)
            shift[k] = s
        levels[k] = int(v)
    return {"levels": levels, "shift": shift, "dt": dt}
