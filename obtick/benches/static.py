"""Static test: a 1 MHz clock with 100 us stalls, clock held high and held low.

Pass: the divider criterion holds over the whole run (after 2 periods of settling) and
the output stays within 10 % of a rail through every stall (criterion.hold), so it
holds its state with the clock stopped in either phase and then keeps dividing.
The cell's supply current at the end of each stall gives its leakage.
"""
from dataclasses import dataclass

import numpy as np

from . import criterion, run, stimulus

SETTLE_PERIODS = 2
TMAX = 50e-9              # s, largest time step (the stalls are 100 us long)


@dataclass
class Static:
    ok: bool
    verdict: criterion.Verdict
    hold_failures: list
    leakage: list            # W, cell supply power at the end of each stall: [(level, W)]
    run: run.Run

    def summary(self) -> str:
        if self.ok:
            return "pass"
        return "FAIL: " + "; ".join((self.hold_failures + self.verdict.reasons)[:3])


def static(stages, corner, work, clock=None, tmax=TMAX, options=None) -> Static:
    """tmax / options: the logic check of stage 06 runs with larger steps through the stalls and
    the logic options (function.py); the measurement keeps TMAX and the measurement options."""
    clock = clock or stimulus.static()
    T = stimulus.STATIC_PERIOD
    r = run.tran(stages, corner, clock, work, f"static {'+'.join(s.cell for s in stages)}",
                 t_eval=stimulus.FIRST_EDGE + SETTLE_PERIODS * T - T / 4, tstep=T / 1000, tmax=tmax,
                 **({"options": options} if options else {}))
    holds = criterion.hold(r.t, r.q, corner.vdd, clock.stalls)
    leak = []
    for t0, t1, lvl in clock.stalls:
        sel = (r.t >= t1 - 1e-6) & (r.t <= t1 - 10e-9)
        leak.append((lvl, float(np.mean(r.idd[sel])) * corner.vdd))
    # the hold check needs the evaluation to cover every stall
    ok = r.verdict.ok and not holds
    return Static(ok, r.verdict, holds, leak, r)
