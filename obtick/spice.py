"""Run ngspice decks with the kit's .spiceinit beside them; parse wrdata output.

Each deck runs in its own work directory (under build/) holding a copy of the kit
.spiceinit, with PDK=ihp-sg13g2 and PDK_ROOT in the environment (kit.spice_env()).
"""
import concurrent.futures as cf
import os
import shutil
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cores, kit, memo

DATA = "out.dat"
# Simulator options, first entry used by every bench deck (its ".options" line): Gear
# integration (trapezoidal rings in the supply current during long stalls) with
# reltol 1e-4.  When a run stops with "timestep too small" (seen with sine clocks
# near the threshold, where the cell is close to self-oscillation) it is rerun with
# the next entry; the entry that ran is recorded in Result.options.
OPTION_LADDER = ("method=gear reltol=1e-4",
                 "method=gear reltol=1e-4 abstol=1e-14",
                 "method=trap reltol=1e-4",
                 "method=gear reltol=1e-5")
# Logic-only checks (benches/function.py: output crossings, rail levels, delay balance, no
# supply current) run at ngspice's default reltol, then fall back to the ladder above.
# Measured on the 4-cell obt_dm23_1 chain: half the run time of OPTION_LADDER[0].
LOGIC_LADDER = ("method=gear reltol=1e-3",) + OPTION_LADDER
LADDERS = (OPTION_LADDER, LOGIC_LADDER)
# One ngspice thread per run (decks say "set num_threads"), parallelism comes from running
# `jobs` decks at once.  Measured: ngspice-45's default of 2 OpenMP threads with spinning
# waits made two concurrent runs on 2 cores take 277 s each instead of 4.8 s.
THREADS = 1
# log lines that make a run invalid even when ngspice exits 0 and wrote data
FATAL = ("error", "aborted", "timestep too small", "non-increasing pwl")          # the name every deck template writes with wrdata


# Hang guard of one ngspice run (s), never a verdict: ngspice has no total step count (ITL5 is parsed and ignored).
HANG_GUARD = 4 * 3600


class SpiceError(RuntimeError):
    pass


def spiceinit() -> Path:
    p = kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not p.exists():
        raise kit.KitError(f"kit .spiceinit missing: {p}")
    return p


def default_jobs() -> int:
    """Parallel ngspice runs (THREADS threads each): the cores this process may use (obtick/cores.py);
    OBTICK_JOBS overrides."""
    try:
        return cores.jobs()
    except cores.CoresError as e:
        raise SpiceError(str(e)) from None


@dataclass
class Result:
    work: Path
    data: dict            # vector name (lower case) -> numpy array; 'time' or the sweep vector
    seconds: float
    options: str = ""     # the OPTION_LADDER entry the run used
    memo_hit: bool = False  # read from the memo store (the same deck was simulated before), not run


def run(deck: str, work_dir, guard: float = HANG_GUARD) -> Result:
    """Write `deck` to work_dir/deck.cir, run ngspice -b, parse work_dir/out.dat.

    A deck whose ".options" line is the first entry of a ladder (LADDERS) is retried down
    that ladder when ngspice stops with "timestep too small"."""
    ladder = next((l for l in LADDERS if f".options {l[0]}\n" in deck), (None,))
    first = f".options {ladder[0]}\n"
    for k, opt in enumerate(ladder):
        text = deck if opt is None else deck.replace(first, f".options {opt}\n")
        try:
            res = _run(text, work_dir, guard)
            res.options = opt or ""
            return res
        except SpiceError as e:
            if "timestep too small" not in str(e).lower() or k == len(ladder) - 1:
                raise


_digests = {}
_digests_lock = threading.Lock()


def _digest(path) -> str:
    """The digest of an included file, once per (path, size, mtime)."""
    p = Path(path)
    st = p.stat()
    k = (str(p.resolve()), st.st_size, st.st_mtime_ns)
    with _digests_lock:
        if k not in _digests:
            _digests[k] = memo.file_digest(p)
        return _digests[k]


def deck_key(deck: str) -> str:
    """The memo key of a deck (obtick/memo.py): its text with every `.include PATH` made the digest of that
    file, the kit's .spiceinit and the ngspice binary.  Every other line counts as written."""
    lines = [f".include sha256:{_digest(l.split(None, 1)[1].strip())}" if l.lower().startswith(".include ")
             else l for l in deck.splitlines()]
    return memo.key("deck", "\n".join(lines), memo.file_digest(spiceinit()),
                    memo.tool_identity(kit.tool("ngspice")), code=False)


def _run(deck: str, work_dir, guard: float) -> Result:
    """One ngspice run; a deck simulated before (same key, deck_key) gives its stored out.dat instead."""
    exe = kit.tool("ngspice")
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit(), work / ".spiceinit")
    (work / DATA).unlink(missing_ok=True)
    (work / "deck.cir").write_text(deck)
    k = deck_key(deck)
    with memo.lock("spice", k):
        if memo.load_file("spice", k, ".dat", work / DATA):
            try:
                data = read_wrdata(work / DATA)
            except SpiceError:
                (work / DATA).unlink(missing_ok=True)        # unreadable: simulated afresh below
            else:
                (work / "ngspice.log").write_text(f"* the result of this deck text from build/memo/spice/{k}.dat\n")
                return Result(work, data, 0.0, memo_hit=True)
        res = _simulate(exe, work, guard)
        memo.store_file("spice", k, ".dat", work / DATA)
        return res


def _simulate(exe, work, guard) -> Result:
    t0 = time.time()
    env = kit.spice_env()
    env["OMP_WAIT_POLICY"] = "passive"          # no spinning threads if a deck runs more than one
    # ngspice ends a non-converging transient by count (ITL4 iterations per time point, then "timestep too small")
    p = kit.run_guarded([exe, "-b", "deck.cir"], guard, work, cwd=work, env=env, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (work / "ngspice.log").write_text(log)
    bad = [l.strip() for l in log.splitlines()
           if any(k in l.lower() for k in FATAL)]
    if p.returncode != 0 or bad or not (work / DATA).exists():
        why = bad[0] if bad else f"rc={p.returncode}" if p.returncode else f"it exited 0 but wrote no {DATA}"
        raise SpiceError(f"ngspice failed in {work}: {why}")
    return Result(work, read_wrdata(work / DATA), time.time() - t0)


def run_many(jobs_list, jobs=None, progress=None):
    """Run [(deck, work_dir), ...] in parallel; results in the input order.

    progress(done, total, work_dir) is called as runs finish.
    """
    jobs = jobs or default_jobs()
    out = [None] * len(jobs_list)
    with cf.ThreadPoolExecutor(jobs) as ex:
        futs = {ex.submit(run, d, w): i for i, (d, w) in enumerate(jobs_list)}
        for n, f in enumerate(cf.as_completed(futs), 1):
            i = futs[f]
            out[i] = f.result()
            if progress:
                progress(n, len(jobs_list), jobs_list[i][1])
    return out


def read_wrdata(path) -> dict:
    """Parse wrdata written with `set wr_singlescale` and `set wr_vecnames`.  SpiceError (one line, naming the
    file) when it is missing or empty, its first line is no vector names, a row is cut or not numbers, it holds
    no sample or fewer than two, a value is not finite, or time goes back."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no wrdata file (ngspice wrote none)")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SpiceError(f"{path}: empty wrdata file")
    names = [n.lower() for n in lines[0].split()]
    if not names or any(_is_number(n) for n in names):
        raise SpiceError(f"{path}: the first line is not the vector names (deck must set wr_vecnames)")
    rows = [l for l in lines[1:] if l.strip()]
    if len(rows) < 2:
        raise SpiceError(f"{path}: {len(rows)} sample(s) of {', '.join(names)}: no waveform")
    try:
        arr = np.loadtxt(rows, ndmin=2)
    except ValueError as e:
        raise SpiceError(f"{path}: malformed wrdata ({e})") from None
    if arr.shape[1] != len(names):
        raise SpiceError(f"{path}: {len(names)} names but {arr.shape[1]} columns "
                         "(deck must set wr_singlescale and wr_vecnames)")
    if not np.all(np.isfinite(arr)):
        raise SpiceError(f"{path}: {int(np.sum(~np.isfinite(arr)))} values are not finite numbers")
    if names[0] == "time" and np.any(np.diff(arr[:, 0]) < 0):
        raise SpiceError(f"{path}: the time column goes back (rows out of order)")
    return {n: arr[:, i] for i, n in enumerate(names)}


def _is_number(s):
    try:
        float(s)
    except ValueError:
        return False
    return True
