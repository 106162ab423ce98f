"""Clock stimuli.  One source of truth for the bench timing constants.

Digital clocks are lists of (time, level) edges; the SPICE source is a PWL with
SOURCE_EDGE rise/fall that drives the cell's CLK through the kit sg13g2_buf_2
(so every cell and the reference see the same, realistic edge).  The reset (for
cells that have one, and the kit flop) is low until RESET_RELEASE, the first clock
edge comes at FIRST_EDGE.
"""
from dataclasses import dataclass, field

SOURCE_EDGE = 20e-12       # s, 0-100 % ramp of the PWL source in front of the buffer
RESET_RELEASE = 1e-9       # s
FIRST_EDGE = 2.5e-9        # s, >= 1.5 ns of reset recovery


@dataclass
class Digital:
    edges: list                                   # [(t, 0|1)], time-ordered, starts from `start`
    stalls: list = field(default_factory=list)    # [(t0, t1, level)]: intervals with the clock held
    start: int = 0                                # level at t = 0

    @property
    def stop(self) -> float:
        return self.edges[-1][0]

    def levels(self, delay: float = 0.0) -> list:
        """[(t, level)] from t = 0 (the start level) with each change at its mid-ramp + delay."""
        out, lvl = [(0.0, self.start)], self.start
        for t, v in self.edges:
            if v != lvl:
                out.append((t + SOURCE_EDGE / 2 + delay, v))
                lvl = v
        return out

    def pwl(self, vdd: float) -> list:
        pts, lvl = [(0.0, self.start * vdd)], self.start
        for t, v in self.edges:
            if v != lvl:
                pts += [(t, lvl * vdd), (t + SOURCE_EDGE, v * vdd)]
                lvl = v
        return pts


def pulses(freq: float, n: int, t0: float = FIRST_EDGE) -> Digital:
    """n periods of a 50 % clock; rising edges at t0 + k/freq; ends with a rising edge."""
    T = 1.0 / freq
    e = []
    for k in range(n):
        e += [(t0 + k * T, 1), (t0 + k * T + T / 2, 0)]
    e.append((t0 + n * T, 1))
    return Digital(e)


# static test: period and stall length; the stall sequence makes the output hold
# both levels with the clock held high and held low.
STATIC_PERIOD = 1e-6           # s (1 MHz)
STATIC_STALL = 100e-6          # s
STATIC_PLAN = (4, "high", 3, "low", 4, "high", 3, "low", 4)


def static(period: float = STATIC_PERIOD, stall: float = STATIC_STALL, plan=STATIC_PLAN) -> Digital:
    """Cycles at `period` with stalls: 'high' extends a high phase, 'low' a low phase."""
    e, st, t, half = [], [], FIRST_EDGE, period / 2
    for step in plan:
        if step == "high":
            e.append((t, 1))
            st.append((t, t + stall, 1))
            t += stall
            e.append((t, 0))
            t += half
        elif step == "low":
            e.append((t, 1))
            e.append((t + half, 0))
            st.append((t + half, t + half + stall, 0))
            t += half + stall
        else:
            for _ in range(step):
                e += [(t, 1), (t + half, 0)]
                t += period
    e.append((t, 1))
    return Digital(e, st)


@dataclass
class Sine:
    freq: float
    bias: float       # V
    amp: float        # V, peak
    periods: int

    @property
    def stop(self) -> float:
        return FIRST_EDGE + self.periods / self.freq


@dataclass
class ACSine:
    """A sine from an RS source, AC-coupled through CC into the clock pin (the pin biases itself)."""
    freq: float
    amp: float        # V, peak at the source
    periods: int
    RS = 50.0
    CC = 1e-12

    @property
    def stop(self) -> float:
        return FIRST_EDGE + self.periods / self.freq


def pattern(period: float, start: int, changes, t0: float = FIRST_EDGE) -> Digital:
    """A control waveform: `start` level, then (k, level) changes at t0 + k * period
    (k in clock periods from the first rising clock edge; k + 0.25 is inside the high
    phase, k + 0.75 inside the low phase)."""
    return Digital([(t0 + k * period, v) for k, v in changes], start=start)


@dataclass
class DCHold:
    """Clock ramped from 0 V to `bias` (RAMP), then held: the self-oscillation bench."""
    bias: float
    stop: float
    RAMP = 1e-9
