"""The pass criterion of a divider run (see benches/__init__.py) on ngspice waveforms.

Power-up alignment: cells without reset power up in an unknown state while the
Verilog model starts from its initial value, so the sampled output must equal the
model's sequence delayed by one fixed d in 0..MAX_SHIFT-1 periods (for a divide-by-2,
d=1 is the complementary power-up state); the first d evaluated periods then only
settle.  A single missing or extra toggle anywhere breaks every shift, so the
comparison stays exact.
"""
from dataclasses import dataclass, field

import numpy as np

from .. import spec

SWING_HI = spec.get("function.swing_hi_vdd")     # fraction of VDD a high output half must reach (spec/obtick.toml)
SWING_LO = spec.get("function.swing_lo_vdd")     # fraction of VDD a low output half must reach
MAX_SHIFT = 8


def crossings(t, v, level, direction=0):
    """Times where v crosses level (linear interpolation); direction +1 rising, -1 falling, 0 both."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if direction > 0 else
                     (s[:-1] > 0) & (s[1:] <= 0) if direction < 0 else
                     np.signbit(s[:-1]) != np.signbit(s[1:]))[0]
    f = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


def level_at(t, v, when):
    return np.interp(when, t, v)


@dataclass
class Verdict:
    ok: bool
    reasons: list = field(default_factory=list)
    periods: int = 0          # evaluated clock periods
    shift: int = -1           # model alignment found
    toggles: int = 0          # output crossings in the evaluated periods

    def summary(self) -> str:
        return "pass" if self.ok else "FAIL: " + "; ".join(self.reasons[:3])


def sample_times(windows, eps=1e-12):
    """One sample per window, eps before the next rising edge."""
    return [b - max(eps, 1e-3 * (b - a)) for a, b in zip(windows[:-1], windows[1:])]


def evaluate(t, q, vdd, windows, model, min_periods=4, max_shift=MAX_SHIFT, model_name="the Verilog model") -> Verdict:
    """t, q: output waveform; windows: rising clock edge times (evaluated part);
    model: Icarus output sampled at sample_times(windows) (Icarus ran the whole stimulus), or another
    expected sequence named by model_name in the reasons (follower: a clock driver's sense).
    max_shift=1 compares without any shift (the model was aligned by run.finish)."""
    reasons = []
    n = len(windows) - 1
    if n < min_periods + max_shift:
        return Verdict(False, [f"only {max(n, 0)} clock periods to evaluate "
                               f"(need {min_periods + max_shift})"], max(n, 0))
    if len(model) != n:
        raise ValueError(f"model has {len(model)} samples for {n} periods")
    cr = crossings(t, q, vdd / 2)
    cr = cr[(cr >= windows[0]) & (cr < windows[-1])]
    counts = np.histogram(cr, bins=windows)[0]
    sim = ["1" if v > vdd / 2 else "0" for v in level_at(t, q, sample_times(windows))]
    m = list(model)
    # sim[k] must equal m[k - d]: the cell runs d periods ahead of the model's start state
    shift = next((d for d in range(max_shift) if sim[d:] == m[:n - d]), -1)
    if shift < 0:
        reasons.append(f"output sequence {''.join(sim[:16])}... matches no shift of "
                       f"{model_name} {''.join(m[:16])}...")
    else:
        # crossings expected in window k: the model changes between samples k-1 and k
        bad = [k for k in range(shift + 1, n)
               if counts[k] != int(m[k - shift] != m[k - shift - 1])]
        if bad:
            k = bad[0]
            reasons.append(f"{len(bad)} of {n} clock periods with wrong output crossings "
                           f"(first: period {k} at {windows[k] * 1e9:.3f} ns, {counts[k]} crossings, "
                           f"expected {int(m[k - shift] != m[k - shift - 1])})")
    # swing of every complete output half inside the evaluated part
    pts = np.concatenate(([windows[0]], cr, [windows[-1]]))
    low_fail = high_fail = 0
    for a, b in zip(pts[:-1], pts[1:]):
        if a == windows[0] or b == windows[-1]:
            continue                       # incomplete half at the ends
        sel = (t > a) & (t < b)
        seg = q[sel]
        if seg.size == 0:
            continue
        mid = level_at(t, q, (a + b) / 2)
        if mid > vdd / 2 and seg.max() < SWING_HI * vdd:
            high_fail += 1
        if mid <= vdd / 2 and seg.min() > SWING_LO * vdd:
            low_fail += 1
    if high_fail or low_fail:
        reasons.append(f"output halves not full swing: {high_fail} high halves < {SWING_HI} VDD, "
                       f"{low_fail} low halves > {SWING_LO} VDD")
    if len(cr) == 0:
        reasons.append("output never crosses VDD/2")
    return Verdict(not reasons, reasons, n, shift, int(len(cr)))


def sampled(t, q, vdd, windows) -> list:
    """The output sampled at sample_times(windows), as '0'/'1'."""
    return ["1" if v > vdd / 2 else "0" for v in level_at(t, q, sample_times(windows))]


def follower(t, a, level, windows, invert=False) -> list:
    """The sequence a clock buffer (or, with invert, a clock inverter) must give, from its input
    alone (no Verilog model): per window between two input crossings, the input's level at the
    window's middle, complemented for an inverter; '0'/'1' per window, as evaluate() takes a model."""
    windows = np.asarray(windows)
    high = level_at(t, a, (windows[:-1] + windows[1:]) / 2) > level
    return ["1" if h != invert else "0" for h in high]


def quiet(t, q, vdd, windows, model) -> list:
    """No glitch: in every clock period where the (aligned) model does not change, the output
    never moves away from its rail by more than SWING_LO VDD (the tail of a transition that
    crossed VDD/2 in the period before may still settle towards the rail).  Failure strings."""
    bad = []
    for k in range(1, len(windows) - 1):
        if model[k] != model[k - 1]:
            continue
        seg = q[(t >= windows[k]) & (t < windows[k + 1])]
        if seg.size == 0:
            continue
        off = seg if model[k] == "0" else vdd - seg          # distance from the rail
        rise = float(np.max(off - np.minimum.accumulate(off)))
        if rise > SWING_LO * vdd:
            bad.append((k, rise))
    if bad:
        k, rise = max(bad, key=lambda b: b[1])
        return [f"output glitch in {len(bad)} periods where the model holds (worst: {rise * 1e3:.0f} mV "
                f"away from the rail in the period at {windows[k] * 1e9:.3f} ns)"]
    return []


def square(t, q, vdd, period, t0, t1, jitter=0.1) -> list:
    """A clock squarer (no logic): between t0 and t1 the output is a square wave of the input
    `period` whatever its latency: one rising VDD/2 crossing per period (every spacing within
    `jitter` of the period, as many rises as input periods in the span, +-1 at the ends) and
    every half between crossings reaches >= SWING_HI / <= SWING_LO VDD.  Failure strings."""
    sel = (t >= t0) & (t <= t1)
    tt, qq = t[sel], q[sel]
    up = crossings(tt, qq, vdd / 2, +1)
    n = (t1 - t0) / period
    out = []
    if len(up) < 2:
        return [f"{len(up)} rising output crossings in {n:.0f} input periods"]
    if abs(len(up) - n) > 1:
        out.append(f"{len(up)} rising output crossings in {n:.1f} input periods")
    sp = np.diff(up) / period
    if np.any(np.abs(sp - 1) > jitter):
        out.append(f"output periods {np.round(sp.min(), 3)}..{np.round(sp.max(), 3)} x the expected "
                   f"{period * 1e9:.4g} ns")
    cr = crossings(tt, qq, vdd / 2)
    hi = lo = 0
    for a, b in zip(cr[:-1], cr[1:]):
        seg = qq[(tt > a) & (tt < b)]
        if seg.size == 0:
            continue
        if level_at(tt, qq, (a + b) / 2) > vdd / 2:
            hi += seg.max() < SWING_HI * vdd
        else:
            lo += seg.min() > SWING_LO * vdd
    if hi or lo:
        out.append(f"output halves not full swing: {hi} high halves < {SWING_HI} VDD, "
                   f"{lo} low halves > {SWING_LO} VDD")
    return out


def level(t, q, vdd, intervals, want) -> list:
    """The output is at rail `want` (0 or 1, within SWING_LO / SWING_HI) throughout each
    (t0, t1) interval.  Failure strings."""
    out = []
    for t0, t1 in intervals:
        seg = q[(t >= t0) & (t <= t1)]
        if seg.size == 0:
            out.append(f"no samples in {t0 * 1e9:.3f}-{t1 * 1e9:.3f} ns")
        elif want and seg.min() < SWING_HI * vdd or not want and seg.max() > SWING_LO * vdd:
            out.append(f"output not held {'high' if want else 'low'} in {t0 * 1e9:.3f}-{t1 * 1e9:.3f} ns "
                       f"(min {seg.min():.3f} V, max {seg.max():.3f} V)")
    return out


def hold(t, q, vdd, stalls, settle=10e-9) -> list:
    """Static test: the output stays within 10 % of a rail through each stall.
    Returns a list of failure strings (empty: holds)."""
    out = []
    for t0, t1, lvl in stalls:
        sel = (t >= t0 + settle) & (t <= t1)
        seg = q[sel]
        if seg.size == 0:
            out.append(f"no samples in stall at {t0 * 1e6:.1f} us")
            continue
        hi, lo = seg.min() >= SWING_HI * vdd, seg.max() <= SWING_LO * vdd
        if not (hi or lo):
            out.append(f"output left the rails in the clock-{'high' if lvl else 'low'} stall "
                       f"{t0 * 1e6:.1f}-{t1 * 1e6:.1f} us (min {seg.min():.3f} V, max {seg.max():.3f} V)")
    return out
