"""The pass/fail boundary of one min_pulse_width or constraint entry, on a grid of search steps.

A check passes at large values (a wider pulse, more setup or hold time) and fails at small ones.  `find`
returns the smallest grid index k that passes with k - 1 failing, found from a seed (the value predicted
from the table's neighbouring entries) by galloping away from it until the verdict changes, then
bisecting.  Where pass/fail is monotonic this is the one boundary a bisection over the whole range finds;
from a good seed it takes 2-4 simulations instead of 9.

Then it is confirmed (CONFIRM search steps each side, off the grid, so those are new simulations):
- inside, k + CONFIRM must pass.  If it fails, pass/fail is not monotonic above k and k is not safe: the
  search starts again above that failing point (at most ROUNDS times, then UndecidedBoundary), so the
  value written is the conservative edge.
- outside, k - CONFIRM should fail.  If it passes, pass/fail is not monotonic below k; k is still safe
  (every point tested at or above it passed) and `below_passes` says so, for the report to name.

The search is limited by count: it moves only between the range's grid limits, each move away from the
seed twice the one before, and restarts at most ROUNDS times.
Nothing here simulates; `test(k)` does (tests/test_07_engine.py drives it with made-up verdicts).
"""
from dataclasses import dataclass, field

CONFIRM = 1.5        # search steps inside (must pass) and outside (should fail) of the value found
ROUNDS = 3           # restarts above a contradicting point inside, then the boundary is undecided


class NoBoundary(RuntimeError):
    """Nothing passes up to the top of the range, or everything passes down to its bottom."""


class UndecidedBoundary(RuntimeError):
    """Pass/fail alternates above every boundary found, ROUNDS times."""


@dataclass
class Found:
    k: int                                   # smallest passing grid index found (the value written)
    tested: dict = field(default_factory=dict)   # grid index (confirm points off the grid) -> passes
    below_passes: bool = False               # k - CONFIRM passed although k - 1 failed
    restarts: list = field(default_factory=list)  # [(k that passed, k + CONFIRM that failed)]

    @property
    def runs(self):
        return len(self.tested)


def find(test, k_min, k_max, seed, first):
    """Boundary of `test` (grid index -> passes) on the integers k_min..k_max, from `seed`, first moving
    `first` grid steps away from it (then twice as far each time); with no seed, a bisection of 0..first
    (see _bisect_range).  Raises NoBoundary or UndecidedBoundary."""
    if not k_min < k_max or first < 1:
        raise ValueError(f"bad search: range {k_min}..{k_max}, first move {first}")
    got = Found(k=k_max)
    t = got.tested

    def T(k):
        if k not in t:
            t[k] = bool(test(k))
        return t[k]

    def bracket(lo, hi):                      # lo fails (maybe off the grid), hi passes: bisect between
        while True:
            m = _mid(lo, hi)
            if m is None:
                return hi
            if T(m):
                hi = m
            else:
                lo = m

    if seed is None:
        lo, hi = _bisect_range(T, k_min, k_max, first)
    else:
        lo, hi = _gallop(T, k_min, k_max, min(max(int(seed), k_min), k_max), int(first))
    hi = bracket(lo, hi)
    for r in range(ROUNDS + 1):
        inside = hi + CONFIRM
        if T(inside):
            break
        if r == ROUNDS:
            raise UndecidedBoundary(f"pass/fail alternates above every boundary found: "
                                    + ", ".join(f"{a} passes, {b} fails" for a, b in got.restarts + [(hi, inside)]))
        got.restarts.append((hi, inside))
        lo, d = inside, int(first)
        while True:                           # gallop up from the failing point inside
            if lo >= k_max:
                raise NoBoundary(f"nothing passes up to grid step {k_max} above {inside}")
            k = min(k_max, int(lo) + d)
            if T(k):
                hi = bracket(lo, k)
                break
            lo, d = k, 2 * d
    got.k = hi
    got.below_passes = T(hi - CONFIRM)
    return got


def _gallop(T, k_min, k_max, k, d):
    """(a failing index, a passing index) found by moving away from k, d steps and twice as far each time."""
    if T(k):
        hi = k
        while True:
            if hi == k_min:
                raise NoBoundary(f"everything passes down to grid step {k_min}")
            k = max(k_min, hi - d)
            if not T(k):
                return k, hi
            hi, d = k, 2 * d
    lo = k
    while True:
        if lo == k_max:
            raise NoBoundary(f"nothing passes up to grid step {k_max}")
        k = min(k_max, lo + d)
        if T(k):
            return lo, k
        lo, d = k, 2 * d


def _bisect_range(T, k_min, k_max, top):
    """No seed: a bisection of 0..top whose ends are taken as fail (0) and pass (top) without simulating
    them (the range where entries are expected); an end never simulated is then checked by galloping from
    the last index simulated on its side (so a value below 0 or above top is still found, or NoBoundary)."""
    lo, hi = 0, top
    while hi - lo > 1:
        m = (lo + hi) // 2
        if T(m):
            hi = m
        else:
            lo = m
    if hi == top and not T(top):             # every index simulated failed, the top too: look above it
        return _gallop(T, k_min, k_max, top, 1)
    if lo == 0 and T(0):                     # every index simulated passed, 0 too: look below it
        return _gallop(T, k_min, k_max, 0, top)
    return lo, hi


def _mid(lo, hi):
    """An integer strictly between lo and hi, near their middle; None if there is none."""
    m = (lo + hi) / 2
    k = int(m // 1)
    if k <= lo:
        k += 1
    return k if lo < k < hi else None


def predict(done, pos):
    """Seed for the entry at `pos` ((i,) or (i, j)) from entries `done` ({pos: grid index}) of the same
    table: the plane through the three neighbours before it, else the line through the two before it in its
    row, else the nearest one before it; None if the table has none yet."""
    if len(pos) == 1:
        (i,) = pos
        a, b = done.get((i - 1,)), done.get((i - 2,))
        if a is not None and b is not None:
            return 2 * a - b
        return a
    i, j = pos
    left, up, diag = done.get((i, j - 1)), done.get((i - 1, j)), done.get((i - 1, j - 1))
    if None not in (left, up, diag):
        return left + up - diag
    left2 = done.get((i, j - 2))
    if left is not None and left2 is not None:
        return 2 * left - left2
    if left is not None:
        return left
    up2 = done.get((i - 2, j))
    if up is not None and up2 is not None:
        return 2 * up - up2
    return up
