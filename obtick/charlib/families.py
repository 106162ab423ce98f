"""What to characterize for each cell family, as data.

A family lists its Liberty state (an ``ff`` group and pin functions) and its benches.  Every bench is
a *sequence* of steps; a step sets pin levels (``"CLK=1 EN=0"``) and starts `H` ns after the previous
one (``dt=pw`` makes it start after the pulse width under test instead).  An edge can be moved off its
step time with ``PIN=v@-x`` (before) or ``PIN=v@+x`` (after) by the constraint offset under test.
Step 0 holds the levels at t=0 (the operating point).

- ``Arc``: the NLDM tables of `out` against `related`.  The measured steps see every edge of `related` in
  every state the cell cycles through (a divide-by-2: rising and falling CLK with Q low and with Q high),
  so input capacitance and power are averaged over the states.  Every step in which `related` makes the edge the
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
H_SHORT = 6.0       # ns between steps in the min_pulse_width / constraint benches (smallest load only)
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
    high: tuple = None        # sequence with a high pulse of width pw (rise_constraint), or None
    low: tuple = None         # sequence with a low pulse of width pw (fall_constraint), or None
    after: dict = None        # {"high": step, "low": step}: behaviour compared from this step on
    active: str = "rise"      # the edge of `pin` that output delays are counted from


@dataclass(frozen=True)
class Check:
    pin: str
    related: str
    kind: str                 # setup | hold | recovery | removal
    edge: str                 # rise | fall: the edge of `pin` being constrained
    seq: tuple                # `pin` changes in step `at` as ``PIN=v@-x`` (setup) or ``PIN=v@+x`` (hold)
    at: int
    clock_edge: str = "rise"  # the edge of `related` the constraint is measured to (Liberty <kind>_rising/_falling)
    variants: int = 1         # also try the sequence with 1..variants-1 extra clock cycles after step 0,
    #                           and use the first in which the edge under test changes what the outputs do
    #                           (a cell without reset starts in an unknown state)


def timing_type(ch):
    """Liberty timing_type of a Check, e.g. setup_rising."""
    return f"{ch.kind}_{'rising' if ch.clock_edge == 'rise' else 'falling'}"


@dataclass(frozen=True)
class Family:
    footprint: str
    functions: dict                      # output pin -> Liberty function
    ff: tuple = ()                       # ((state, state_n), {"clocked_on":, "next_state":, "clear":}) ...
    arcs: tuple = ()
    pulses: tuple = ()
    checks: tuple = ()
    comment: str = ""
    clock: str = None                    # the pin with `clock : true`
    dynamic: bool = False                # dynamic nodes: leakage is given per input state only


def _train(n, **static):
    """Step 0 with CLK low and the static pins, then n clock edges (rise first)."""
    s0 = " ".join(["CLK=0"] + [f"{k}={v}" for k, v in static.items()])
    return (s0,) + tuple("CLK=1" if k % 2 == 0 else "CLK=0" for k in range(n))


def _pulses(prefix=(), tail=0, states=2):
    """CLK high and low pulse sequences: two settling clock periods, then `states` narrow pulses in a row
    (each pulse's active edge finds the cell in the next state of its count, so every state meets a narrow
    pulse: a divide-by-2 meets it once with Q rising and once with Q falling), one more clock period, and
    `tail` more (a state machine may show a corrupted state only some cycles later)."""
    p0 = prefix or ("CLK=0",)
    more = ("CLK=0", "CLK=1") * tail
    high = p0 + ("CLK=1", "CLK=0") + ("CLK=1", "CLK=0 dt=pw") * states + ("CLK=1", "CLK=0", "CLK=1") + more
    low = p0 + ("CLK=1", "CLK=0", "CLK=1") + ("CLK=0", "CLK=1 dt=pw") * states + ("CLK=0", "CLK=1") + more
    n = len(p0)
    return Pulse("CLK", high=high, low=low, after={"high": n + 2, "low": n + 3})


def _toggle_checks(pin, base, kinds=("setup", "hold"), variants=1):
    """setup/hold of `pin` (both edges) against the 2nd rising CLK edge, static pins in `base`."""
    out = []
    for kind in kinds:
        for edge in ("rise", "fall"):
            old, new = (0, 1) if edge == "rise" else (1, 0)
            sh = "-x" if kind in ("setup", "recovery") else "+x"
            s0 = " ".join(["CLK=0", f"{pin}={old}"] + [f"{k}={v}" for k, v in base.items()])
            seq = (s0, "CLK=1", "CLK=0", f"CLK=1 {pin}={new}@{sh}", "CLK=0", "CLK=1")
            out.append(Check(pin, "CLK", kind, edge, seq, at=3, variants=variants))
    return out


def _enable_checks(pin):
    """An enable that opens a master latch while CLK is low (the master follows only while CLK is low and
    `pin` is high, and keeps what it took): a rising `pin` must come setup before the rising CLK edge to
    toggle (setup_rising; hold_rising: a later rise waits for the next cycle), and a falling `pin` must
    come before the falling CLK edge to hold (setup_falling: after it the open master has already taken
    the toggle; a fall later in the cycle changes nothing, so it has no hold against either edge)."""
    (su, ho) = _toggle_checks(pin, {}, kinds=("setup",))[0], _toggle_checks(pin, {}, kinds=("hold",))[0]
    fall = Check(pin, "CLK", "setup", "fall", (f"CLK=0 {pin}=1", "CLK=1", "CLK=0", "CLK=1", f"CLK=0 {pin}=0@-x",
                                              "CLK=1", "CLK=0", "CLK=1"), at=4, clock_edge="fall")
    return [su, ho, fall]


_RST = "CLK=0 RESET_B=0"

FAMILIES = {
    "div2": Family(
        footprint="obt_div2", clock="CLK",
        ff=((("IQ", "IQN"), {"clocked_on": "CLK", "next_state": "IQN"}),),
        functions={"Q": "IQ"},
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", _train(6), warm=2),),
        pulses=(_pulses(),),
    ),
    "div2r": Family(
        footprint="obt_div2r", clock="CLK",
        ff=((("IQ", "IQN"), {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "IQN"}),),
        functions={"Q": "IQ"},
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", (_RST, "RESET_B=1", "CLK=1", "CLK=0", "CLK=1", "CLK=0"), warm=1),
              Arc("RESET_B", "Q", "clear", "positive_unate",
                  (_RST, "RESET_B=1", "CLK=1", "CLK=0", "RESET_B=0", "RESET_B=1"), warm=3)),
        pulses=(_pulses((_RST, "RESET_B=1")),
                Pulse("RESET_B", low=(_RST, "RESET_B=1", "CLK=1", "CLK=0", "RESET_B=0", "RESET_B=1 dt=pw", "CLK=1"),
                      after={"low": 4}, active="fall")),
        checks=(Check("RESET_B", "CLK", "recovery", "rise",
                      (_RST, "CLK=1", "CLK=0", "CLK=1 RESET_B=1@-x", "CLK=0", "CLK=1"), at=3),
                Check("RESET_B", "CLK", "removal", "rise",
                      (_RST, "CLK=1", "CLK=0", "CLK=1 RESET_B=1@+x", "CLK=0", "CLK=1"), at=3)),
    ),
    "div2en": Family(
        footprint="obt_div2en", clock="CLK",
        ff=((("IQ", "IQN"), {"clocked_on": "CLK", "next_state": "(EN&IQN)|(!EN&IQ)"}),),
        functions={"Q": "IQ"},
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", _train(6, EN=1), warm=2),),
        pulses=(_pulses(("CLK=0 EN=1",)),),
        checks=tuple(_enable_checks("EN")),
    ),
}
FAMILIES["tspc2"] = Family(
    footprint="obt_tspc2", clock="CLK", dynamic=True,
    ff=FAMILIES["div2"].ff, functions={"Q": "IQ"},
    arcs=FAMILIES["div2"].arcs, pulses=FAMILIES["div2"].pulses,
    comment="dynamic (TSPC): divides only with CLK above {fmin_hz:.3g} Hz; leakage is the quiet current "
            "{H:g} ns after the last edge, per input level")
FAMILIES["tspc2r"] = Family(
    footprint="obt_tspc2r", clock="CLK", dynamic=True,
    ff=FAMILIES["div2r"].ff, functions={"Q": "IQ"},
    arcs=FAMILIES["div2r"].arcs, pulses=FAMILIES["div2r"].pulses, checks=FAMILIES["div2r"].checks,
    comment=FAMILIES["tspc2"].comment)
# Two ff groups: each next_state names the other state bit through its output pin (FOUT = T,
# MODOUT = M), because OpenSTA does not know another group's variables (warning 1130, then
# report_power crashed on the unresolved name in ORFS floorplan).
FAMILIES["dm23"] = Family(
    footprint="obt_dm23", clock="CLK", dynamic=True, comment=FAMILIES["tspc2"].comment,
    ff=((("T", "TN"), {"clocked_on": "CLK", "next_state": "!FOUT&!(MODOUT&P)"}),
        (("M", "MN"), {"clocked_on": "CLK", "next_state": "FOUT&MODIN"})),
    functions={"FOUT": "T", "MODOUT": "M"},
    arcs=(Arc("CLK", "FOUT", "rising_edge", "non_unate", _train(7, MODIN=1, P=0), warm=2),
          Arc("CLK", "MODOUT", "rising_edge", "non_unate", _train(7, MODIN=1, P=0), warm=2)),
    pulses=(_pulses(("CLK=0 MODIN=1 P=1",), tail=3, states=3),),
    checks=tuple(_toggle_checks("MODIN", {"P": 1}, variants=2) + _toggle_checks("P", {"MODIN": 1}, variants=3)),
)
FAMILIES["dm45"] = Family(
    footprint="obt_dm45", clock="CLK", dynamic=True, comment=FAMILIES["tspc2"].comment,
    ff=((("Q1", "Q1N"), {"clocked_on": "CLK", "next_state": "!(Q2|(Q3&MODE))"}),
        (("Q2", "Q2N"), {"clocked_on": "CLK", "next_state": "Q1"}),
        (("Q3", "Q3N"), {"clocked_on": "CLK", "next_state": "Q2"})),
    functions={"Q": "Q2"},
    arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", _train(11, MODE=0), warm=4),),
    pulses=(_pulses(("CLK=0 MODE=1",), tail=5, states=5),),
    checks=tuple(_toggle_checks("MODE", {}, variants=5)),
)
FAMILIES["ckrx"] = Family(
    footprint="obt_ckrx", functions={"X": "A"},
    arcs=(Arc("A", "X", "combinational", "positive_unate", ("A=0", "A=1", "A=0", "A=1", "A=0"), warm=0),),
    comment="intended input: an AC-coupled sine on A, {amp_min_v:g} to {amp_max_v:g} V amplitude, up to "
            "{fmax_hz:.3g} Hz (the cell biases A at its own threshold, about {bias_v:g} V); the arcs below are "
            "for a full-swing square input on A",
)
FAMILIES["divbuf"] = Family(
    footprint="obt_divbuf", functions={"X": "A"},
    arcs=(Arc("A", "X", "combinational", "positive_unate", ("A=0", "A=1", "A=0", "A=1", "A=0"), warm=0),),
)


def of(cell_name: str) -> tuple:
    """(family name, Family) of a cell: obt_<family>_<drive> (a cell module may define several families)."""
    from .. import cells
    cells.get(cell_name)
    fam = cell_name[len("obt_"):].rsplit("_", 1)[0] if cell_name.startswith("obt_") else None
    if fam not in FAMILIES:
        raise KeyError(f"cell family '{fam}' ({cell_name}) has no characterization data in "
                       "obtick/charlib/families.py")
    return fam, FAMILIES[fam]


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
