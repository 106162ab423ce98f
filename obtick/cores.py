"""The cores this process may run on: every pool of parallel tool runs is sized by them.

`os.cpu_count()` counts the machine (8 on an 8-core machine under `taskset -c 0,1`); the affinity mask
counts what the scheduler gives this process.  $OBTICK_JOBS, where set, overrides (a positive integer).
"""
import os


class CoresError(ValueError):
    pass


def available() -> int:
    """Cores in this process's affinity mask (at least 1)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):           # no affinity call on this system: the machine's count
        return max(1, os.cpu_count() or 1)


def jobs() -> int:
    """Parallel tool runs (one thread each): $OBTICK_JOBS if set, else available()."""
    env = os.environ.get("OBTICK_JOBS", "").strip()
    if not env:
        return available()
    try:
        n = int(env)
    except ValueError:
        raise CoresError(f"OBTICK_JOBS must be a positive integer, not '{env}'") from None
    if n < 1:
        raise CoresError(f"OBTICK_JOBS must be a positive integer, not '{env}'")
    return n
