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
  edge a whole step earlier (setup, recovery) or a whole step later (hold, removal).  Moving the edge from a
  step before to a step after step `at` must change what the outputs do (charlib.char.Run.check_edges_matter).
  An input that decides the next state in one state of a count only (obt_dm23_1's MODIN and P, obt_dm45_1's
  MODE) is checked at the edge that samples it, in that state (`state`, and `when` where it shows on pins),
  reached by a synchronizing word from every power-up state (_sampled_checks, see DM23_MODIN_WORD).
"""
from dataclasses import dataclass, field

from .. import spec

H = 12.0            # ns between steps: the slowest edge at the largest load settles well inside it
H_SHORT = 6.0       # ns between steps in the min_pulse_width / constraint benches (smallest load only)
NOM_SLEW = 0.0966   # ns (20-80 %), slew of the pins that are not the one a table is indexed by
PUSHOUT = spec.get("liberty.pushout_max")   # a pulse width or constraint passes when every output delay is within this of the reference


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
    state: str = None         # the state in which the edge under test samples `pin` (words, for the Liberty
    #                           comment), for an input that decides the next state in one state only; None
    #                           where the check holds at every edge
    when: str = None          # the Liberty `when` of the timing group: that state on pins, where it shows on
    #                           them; None where it shows on no pin (then only the sequence puts the cell in it)


def timing_type(ch):
    """Liberty timing_type of a Check, e.g. setup_rising."""
    return f"{ch.kind}_{'rising' if ch.clock_edge == 'rise' else 'falling'}"


@dataclass(frozen=True)
class Family:
    footprint: str
    functions: dict                      # output pin -> Liberty function
    ff: tuple = ()                       # ((state, state_n), {"clocked_on":, "next_state":, "clear":}) ...
    internal: dict = field(default_factory=dict)   # internal pin -> Liberty function (a state variable):
    #                                      a next_state names another ff group's variable through one (see dm45)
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
    pulse: a divide-by-2 meets it once with Q rising and once with Q falling), then one rising CLK edge and
    `tail` clock periods more: a state machine may show a wrong state only some rising edges later
    (SHOW_EDGES); after the last narrow pulse both benches have 1 + tail rising edges."""
    p0 = prefix or ("CLK=0",)
    more = ("CLK=0", "CLK=1") * tail
    high = p0 + ("CLK=1", "CLK=0") + ("CLK=1", "CLK=0 dt=pw") * states + ("CLK=1",) + more
    low = p0 + ("CLK=1", "CLK=0", "CLK=1") + ("CLK=0", "CLK=1 dt=pw") * states + ("CLK=0", "CLK=1") + more
    n = len(p0)
    return Pulse("CLK", high=high, low=low, after={"high": n + 2, "low": n + 3})


def _toggle_checks(pin, base, kinds=("setup", "hold")):
    """setup/hold of `pin` (both edges) against the 2nd rising CLK edge, static pins in `base`."""
    out = []
    for kind in kinds:
        for edge in ("rise", "fall"):
            old, new = (0, 1) if edge == "rise" else (1, 0)
            sh = "-x" if kind in ("setup", "recovery") else "+x"
            s0 = " ".join(["CLK=0", f"{pin}={old}"] + [f"{k}={v}" for k, v in base.items()])
            seq = (s0, "CLK=1", "CLK=0", f"CLK=1 {pin}={new}@{sh}", "CLK=0", "CLK=1")
            out.append(Check(pin, "CLK", kind, edge, seq, at=3))
    return out


def _walk(pins, word, static=None, fast=0):
    """A CLK sequence driven by a word: step 0 with CLK low, then a rising and a falling CLK step per entry of
    `word`, each entry the levels of `pins` at that rising edge (set in the CLK-low step before it, only where
    they change).  `static`: other pins, held.  The first `fast` edges run H_SHORT apart (a synchronizing
    prefix that is not measured).  Returns (sequence, number of steps of the fast prefix)."""
    word = [w if isinstance(w, tuple) else (w,) for w in word]
    lv = lambda k: dict(zip(pins, word[k]))
    steps = [" ".join(["CLK=0"] + [f"{p}={v}" for p, v in lv(0).items()]
                      + [f"{p}={v}" for p, v in (static or {}).items()])]
    for k in range(len(word)):
        dt = f" dt={H_SHORT:g}" if 0 < k < fast else ""
        steps.append("CLK=1" + dt)
        nxt = lv(k + 1) if k + 1 < len(word) else lv(k)
        dt = f" dt={H_SHORT:g}" if k < fast else ""
        steps.append("CLK=0" + "".join(f" {p}={v}" for p, v in nxt.items() if v != lv(k)[p]) + dt)
    return tuple(steps), 2 * fast


def _sampled_checks(pin, word, static, state, when=None, after=None):
    """setup/hold of `pin` (rise and fall) against the one rising CLK edge that samples it, in a cell whose
    next state depends on `pin` in one state only (a counter without reset).

    `word`: the level of `pin` at each rising CLK edge before the edge under test, a synchronizing word that
    brings the cell's next-state functions (its `ff` groups) from every power-up state into the one state
    in which `pin` decides the next state; None in it stands for the level the edge under test starts
    from (old: 0 for a rising `pin`, 1 for a falling one).  `static`: the other inputs, held.  `pin` changes
    in the CLK-low half before the edge it is sampled at, so only the edge under test sees a change near it;
    `after` more rising edges show the state the edge under test made (SHOW_EDGES + 1).  `state`: that state in words;
    `when`: that state on pins, if it shows on them (the Liberty `when` of the check)."""
    out = []
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            old, new = (0, 1) if edge == "rise" else (1, 0)
            steps, _ = _walk((pin,), [old if v is None else v for v in word] + [old], static)
            at = len(steps) - 2                     # the rising CLK step of the edge under test
            steps = steps[:at] + (f"CLK=1 {pin}={new}@{'-x' if kind == 'setup' else '+x'}",) + ("CLK=0", "CLK=1") * after
            out.append(Check(pin, "CLK", kind, edge, steps, at=at, state=state, when=when))
    return out


def _enable_checks(pin):
    """An enable that opens a master latch while CLK is low (the master follows only while CLK is low and
    `pin` is high, and keeps what it took): a rising `pin` must come setup before the rising CLK edge to
    toggle (setup_rising; hold_rising: a later rise waits for the next cycle), and a falling `pin` must
    come before the falling CLK edge to hold (setup_falling: after it the open master has already taken
    the toggle; a fall later in the cycle changes nothing, so it has no hold against either edge)."""
    (su, ho) = _toggle_checks(pin, {}, kinds=("setup",))[0], _toggle_checks(pin, {}, kinds=("hold",))[0]
    fall = Check(pin, "CLK", "setup", "fall", (f"CLK=0 {pin}=1", "CLK=1", "CLK=0", "CLK=1", f"CLK=0 {pin}=0@-x",
                                              "CLK=1"), at=4, clock_edge="fall")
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
# What the setup/hold of a dual-modulus cell's control input is checked against.  Such an input changes
# the next state at one CLK edge of the count only, so a check against an arbitrary edge has no edge to fail
# on (obt_dm45_1's MODE hold against "the 2nd rising CLK edge" passed down to -9 ns at typ with a 2.5 ns CLK
# slew; obt_dm23_1's MODIN setup fall passed nowhere below 3 ns -- at that slew neither cell counts right
# either, see the arc benches below, so those entries are now extrapolated).  Each check is measured at the
# rising CLK edge that samples the input, in the state where the input decides the next state, and each
# bench reaches that state from every power-up state (the cells have no reset) by a synchronizing word
# on the input itself (tests/test_07_liberty.py runs the ff groups' next_state over every power-up state).
#   obt_dm23_1 (T+ = !T & !(M & P), M+ = T & MODIN; FOUT = T, MODOUT = M):
#     MODIN decides M+ only with T = 1: `when : "FOUT"`; P decides T+ only with T = 0 and M = 1:
#     `when : "!FOUT&MODOUT"`.  Both states show on the output pins.
#   obt_dm45_1 (Q1+ = !(Q2 | Q3 & MODE), Q2+ = Q1, Q3+ = Q2; Q = Q2): MODE decides Q1+ only in
#     (Q1, Q2, Q3) = (0, 0, 1), the edge after Q fell; Q is also low in (1, 0, 0) and (0, 0, 0), so no pin
#     shows that state and the check has no `when`: the bench sequence alone puts the cell in it.
# OpenSTA 3.1.0 (measured on a two-cell library: a setup_rising/hold_rising group with `when : "FOUT"` and
# one with `when : "!FOUT&MODOUT"`, conditions on output pins): read_liberty reads them without a warning,
# report_edges lists them as "Condition: FOUT", and report_checks applies the group at every CLK edge --
# a `when` only disables its arc when set_case_analysis makes it false, and with two groups for one
# pin pair (when "E" 0.5 ns, when "!E" 0.9 ns) it took the larger unless a case was set.  So STA checks
# these inputs against every CLK edge with the value of the sampling edge (the other edges have no
# constraint at all: conservative), and the `when` documents the edge for tools and readers.
# The words (level of the input at each rising CLK edge before the edge under test; None = the level that
# edge starts from), found by a breadth-first search over the sets of power-up states:
DM23_MODIN_WORD = (0, 1, 0, None)         # P = 1: (T, M) = (0, 0) after 3 edges, (1, 0) after the 4th
DM23_P_WORD = (0, 1, 0, None)             # MODIN = 1: (1, 0) after 3 edges, (0, 1) after the 4th
DM45_SYNC = (0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0)    # MODE: (Q1, Q2, Q3) = (1, 0, 0) after 13 edges
DM45_MODE_WORD = DM45_SYNC + (None,) * 3  # then (1, 1, 0), (0, 1, 1), (0, 0, 1) whatever MODE is
# How many rising CLK edges after an edge that left a counter in a wrong state the state needs to show on the
# output pins -- or to merge with the right one, which then needs no showing: from every reachable state,
# with the benches' input levels (tests/test_07_liberty.py computes it from the ff groups).  Keyed by the pin
# whose timing is marginal: a narrow CLK pulse may leave any state in place of the right one; a late input
# only flips the state bits whose next_state reads it.  obt_dm23_1's two bits are its two outputs; obt_dm45_1's
# Q1 (the only bit MODE feeds) reaches Q one edge later, and Q3 reaches Q1 one edge before that.  The pulse and
# setup/hold benches watch one rising edge more than this after such an edge (the margin), and no longer:
# every edge watched costs every run of a search (the benches watched 3 to 5 edges more before).
SHOW_EDGES = {"div2": {"CLK": 0}, "div2r": {"CLK": 0, "RESET_B": 0}, "div2en": {"CLK": 0, "EN": 0},
              "tspc2": {"CLK": 0}, "tspc2r": {"CLK": 0, "RESET_B": 0},
              "dm23": {"CLK": 0, "MODIN": 0, "P": 0}, "dm45": {"CLK": 2, "MODE": 1}}
# The arc benches: a cell "works" at an input slew when its outputs make, step by step, the edges they make
# at the fastest slew (charlib.char.Run.run_arcs), so the arcs must see every CLK edge in every reachable
# state with every input level (the counters fail in some of them only: at typ with a 2.5 ns CLK slew,
# obt_dm45_1 divided by 3 with MODE low, and obt_dm23_1's MODOUT pulsed at an edge with FOUT high and MODIN
# low).  Each bench: a synchronizing word (not measured, edges H_SHORT apart), then the shortest word that
# takes the cell through every (state, input levels) pair it can reach.
DM23_SYNC = ((1, 0), (0, 1))              # (MODIN, P): (T, M) = (0, 0) after 2 edges
DM23_COVER = ((0, 0), (1, 0), (0, 0), (0, 0), (1, 0), (1, 0), (1, 0), (1, 1), (1, 1), (1, 1), (1, 1),
              (0, 1), (0, 1), (0, 1))     # from (0, 0): the 3 states x 4 input levels
DM45_COVER = (0,) * 7 + (1,) * 6 + (0,)   # MODE, from (1, 0, 0): the 5 states x 2 levels
_DM23_ARC, _DM23_WARM = _walk(("MODIN", "P"), DM23_SYNC + DM23_COVER, fast=len(DM23_SYNC))
_DM45_ARC, _DM45_WARM = _walk(("MODE",), DM45_SYNC + DM45_COVER, fast=len(DM45_SYNC))
# Two ff groups: each next_state names the other state bit through its output pin (FOUT = T,
# MODOUT = M), because OpenSTA does not know another group's variables (warning 1130, then
# report_power crashed on the unresolved name in ORFS floorplan).
FAMILIES["dm23"] = Family(
    footprint="obt_dm23", clock="CLK", dynamic=True, comment=FAMILIES["tspc2"].comment,
    ff=((("T", "TN"), {"clocked_on": "CLK", "next_state": "!FOUT&!(MODOUT&P)"}),
        (("M", "MN"), {"clocked_on": "CLK", "next_state": "FOUT&MODIN"})),
    functions={"FOUT": "T", "MODOUT": "M"},
    arcs=(Arc("CLK", "FOUT", "rising_edge", "non_unate", _DM23_ARC, warm=_DM23_WARM),
          Arc("CLK", "MODOUT", "rising_edge", "non_unate", _DM23_ARC, warm=_DM23_WARM)),
    pulses=(_pulses(("CLK=0 MODIN=1 P=1",), tail=SHOW_EDGES["dm23"]["CLK"], states=3),),
    checks=tuple(_sampled_checks("MODIN", DM23_MODIN_WORD, {"P": 1}, "with FOUT high (M+ = T & MODIN)", when="FOUT",
                                 after=SHOW_EDGES["dm23"]["MODIN"] + 1)
                 + _sampled_checks("P", DM23_P_WORD, {"MODIN": 1}, "with FOUT low and MODOUT high "
                                   "(T+ = !T & !(M & P))", when="!FOUT&MODOUT", after=SHOW_EDGES["dm23"]["P"] + 1)),
)
# Three ff groups: Q2 shows on Q, Q1 and Q3 on no pin, so they are named through internal pins
# (pin (IQ1) { direction : internal; function : "Q1"; }): with a next_state naming Q2/Q3 directly,
# OpenSTA 3.1.0 warns 1130 (unknown port or pin) for every group; through IQ1/IQ3 and Q it reads the cell
# without a warning and report_power runs, and Yosys (read_liberty -lib, as ORFS and obtick synth read
# it) gives the cell the ports CLK, MODE, Q only (tests/test_07_liberty.py shows each).
FAMILIES["dm45"] = Family(
    footprint="obt_dm45", clock="CLK", dynamic=True, comment=FAMILIES["tspc2"].comment,
    ff=((("Q1", "Q1N"), {"clocked_on": "CLK", "next_state": "!(Q|(IQ3&MODE))"}),
        (("Q2", "Q2N"), {"clocked_on": "CLK", "next_state": "IQ1"}),
        (("Q3", "Q3N"), {"clocked_on": "CLK", "next_state": "Q"})),
    functions={"Q": "Q2"}, internal={"IQ1": "Q1", "IQ3": "Q3"},
    arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", _DM45_ARC, warm=_DM45_WARM),),
    pulses=(_pulses(("CLK=0 MODE=1",), tail=SHOW_EDGES["dm45"]["CLK"], states=5),),
    checks=tuple(_sampled_checks("MODE", DM45_MODE_WORD, {}, "the edge after the one at which Q fell, in "
                                 "(Q1, Q2, Q3) = (0, 0, 1) (Q1+ = !(Q2 | Q3 & MODE)); no pin shows that state",
                                 after=SHOW_EDGES["dm45"]["MODE"] + 1)),
)
# The clock drivers and the receiver: A toggles, every edge of it measured (a combinational arc).  An
# inverter's arc is negative_unate: char.assemble pairs its cell_rise with the falling A edges.
_A_TOGGLE = ("A=0", "A=1", "A=0", "A=1", "A=0")
FAMILIES["ckrx"] = Family(
    footprint="obt_ckrx", functions={"X": "A"},
    arcs=(Arc("A", "X", "combinational", "positive_unate", _A_TOGGLE, warm=0),),
    comment="intended input: an AC-coupled sine on A, {amp_min_v:g} to {amp_max_v:g} V amplitude, up to "
            "{fmax_hz:.3g} Hz (the cell biases A at its own threshold, about {bias_v:g} V); the arcs below are "
            "for a full-swing square input on A",
)
FAMILIES["ckinv"] = Family(
    footprint="obt_ckinv", functions={"Y": "!A"},
    arcs=(Arc("A", "Y", "combinational", "negative_unate", _A_TOGGLE, warm=0),),
)
FAMILIES["divbuf"] = Family(
    footprint="obt_divbuf", functions={"X": "A"},
    arcs=(Arc("A", "X", "combinational", "positive_unate", _A_TOGGLE, warm=0),),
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
