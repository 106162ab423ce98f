"""An ngspice process fed decks through its pipe (`ngspice -p`); a characterization runs one per job.

The kit's .spiceinit is copied beside the decks (ngspice reads it from its working directory), so the
OSDI files are loaded once.  Each `run()` simulates one deck and writes its saved vectors to a binary raw
file.  A deck that differs from the circuit already loaded only in its PWL sources, its load capacitors
(`c0_*`) and its .tran line is not sourced again: those are changed with `alter` and `tran` is run (a
source costs about 0.2 s of model setup, more than many a deck's whole run).  Both ways give the same
vectors to the last bit (tests/test_07_engine.py), so a deck's result is a function of its text alone.
ngspice grows slower with every circuit it sources (about 2.6 ms more per deck, measured); the process is
started again after RESTART_EVERY sources, so no session slows down as it goes.

A deck is simulated once (obtick/memo.py): its raw file is stored under a key made of the deck text (each
`.include` replaced by the digest of the netlist it names), the kit's .spiceinit and the ngspice binary,
and a session given the same deck again -- in this process or another -- reads the stored result (its
log says so).  A deck's result depends on what the session ran before only through the pivot order the
sparse solver keeps from the last sourced deck (the last digits of a result): charlib.char.Run.map makes every
task start by sourcing its first deck (forget), so a task's results are the same in any session and for any
number of jobs; each process starts again before it slows.
"""
import re
import shutil
import subprocess
import threading
from pathlib import Path

from .. import kit, memo, spice
from ..spice import SpiceError
from . import raw

HANG_GUARD = spice.HANG_GUARD    # s, one deck in the session: hang guard only (ngspice has no total step count)
QUIT_HANG_GUARD = 600            # s, ngspice's exit after `quit` (it exits at once): hang guard only
RESTART_EVERY = 20               # sources per ngspice process, then a new one (measured: 80 short decks 19.0 s, 24.6 s in one process)

_PWL = re.compile(r"^(v0_\w+) (\S+) 0 PWL\((.*)\)$", re.M)
_CAP = re.compile(r"^(c0_\w+) (\S+) 0 (\S+)$", re.M)
_TRAN = re.compile(r"^\.tran (\S+) (\S+)$", re.M)


def frame(deck: str):
    """(the deck with its alterable values blanked, {alterable name: value text}, .tran arguments or None):
    two decks with the same frame and the same PWL point counts differ only in what `alter` changes."""
    vals = {}
    for m in _PWL.finditer(deck):
        vals[f"@{m.group(1)}[pwl]"] = m.group(3)
    for m in _CAP.finditer(deck):
        vals[m.group(1)] = m.group(3)
    t = _TRAN.search(deck)
    body = _PWL.sub(lambda m: f"{m.group(1)} {m.group(2)} 0 PWL(#{len(m.group(3).split())})", deck)
    body = _CAP.sub(lambda m: f"{m.group(1)} {m.group(2)} 0 #", body)
    body = _TRAN.sub(".tran #", body)
    return body, vals, (t.group(1), t.group(2)) if t else None


def count_points(data):
    """Time points of a result (an operating point counts as one)."""
    return len(data["time"]) if "time" in data else 1


class Session:
    def __init__(self, workdir: Path):
        self.dir = Path(workdir)
        self.dir.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spice.spiceinit(), self.dir / ".spiceinit")
        self.log = open(self.dir / "ngspice.log", "w")
        self.n = 0
        self.memo_hits = 0
        self.sourced = 0             # decks sourced (the rest were altered)
        self.points = 0              # time points of every result returned (memo hits too)
        self.proc = None
        self._start()

    def _start(self):
        if self.proc is not None and self.proc.poll() is None:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=QUIT_HANG_GUARD)
        env = kit.spice_env()
        env["OMP_WAIT_POLICY"] = "passive"       # see spice.THREADS: no spinning OpenMP threads
        self.proc = subprocess.Popen([kit.tool("ngspice"), "-p"], cwd=self.dir, env=env,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.loaded = None           # frame() of the circuit ngspice holds, when its last run succeeded
        self.holds = False           # ngspice holds a circuit (remcirc before the next source)
        self.since_start = 0
        self._cmd([f"set num_threads={spice.THREADS}"], f"@@obtick_ready_{self.n}")

    def _cmd(self, lines, marker):
        self.proc.stdin.write("\n".join(lines) + f"\necho {marker}\n")
        self.proc.stdin.flush()
        out, done = [], False
        hung = threading.Event()

        def kill():                 # the hang guard: ngspice is killed, its stdout ends, the loop stops
            hung.set()
            self.proc.kill()
        timer = threading.Timer(HANG_GUARD, kill)
        timer.daemon = True
        timer.start()
        try:
            for line in self.proc.stdout:
                self.log.write(line)
                if line.strip().endswith(marker) and "echo" not in line:
                    done = True
                    break
                out.append(line)
        finally:
            timer.cancel()
        if hung.is_set():
            raise kit.hang_guard("ngspice", HANG_GUARD, self.dir)
        if done:
            return out
        raise SpiceError(f"ngspice ended early (see {self.dir / 'ngspice.log'})")

    def run(self, name: str, deck: str) -> dict:
        """Simulate one deck (text with a .tran line and .save lines); return its vectors."""
        self.n += 1
        cir = self.dir / f"{name}.cir"
        rawf = self.dir / f"{name}.raw"
        cir.write_text(deck)
        rawf.unlink(missing_ok=True)
        k = spice.deck_key(deck)
        with memo.lock("deck", k):
            if memo.load_file("deck", k, ".raw", rawf, link=True):
                try:
                    data = raw.read(rawf)
                except (ValueError, OSError, IndexError):
                    rawf.unlink(missing_ok=True)      # unreadable: simulated afresh below
                else:
                    self.memo_hits += 1
                    self.points += count_points(data)
                    self.log.write(f"* {name}: the result of this deck text from build/memo/deck/{k}.raw\n")
                    return data
            body, vals, tran = frame(deck)
            if self.loaded is not None and tran and self.loaded[0] == body:
                cmds = [f"alter {n} = [ {v} ]" if n.startswith("@") else f"alter {n} = {v}"
                        for n, v in vals.items() if self.loaded[1].get(n) != v]
                cmds += [f"tran {tran[0]} {tran[1]}", f"write {rawf.name}", "destroy all"]
            else:
                if self.since_start >= RESTART_EVERY:
                    self._start()
                cmds = (["remcirc"] if self.holds else []) + [f"source {cir.name}", "run", f"write {rawf.name}",
                                                               "destroy all"]
                self.holds = True
                self.sourced += 1
                self.since_start += 1
            self.loaded = None               # until this deck is known to have run
            out = self._cmd(cmds, f"@@obtick_done_{self.n}")
            bad = [l.strip() for l in out if any(k_ in l.lower() for k_ in spice.FATAL)]
            if bad or not rawf.exists():
                raise SpiceError(f"{name}: {bad[0] if bad else 'no output'} (see {self.dir / 'ngspice.log'})")
            self.loaded = (body, vals)
            data = raw.read(rawf)
            self.points += count_points(data)
            memo.store_file("deck", k, ".raw", rawf, link=True)
            return data

    def forget(self):
        """The next deck is sourced, whatever circuit ngspice holds.  ngspice's sparse solver keeps the pivot
        order of the first solution after a source for every run it `alter`s, so a run's last digits depend on
        which deck was sourced before it; a task that starts with forget() gives the same digits in any
        session and after any other task (charlib.char.Run.map)."""
        self.loaded = None

    def close(self, quiet=False):
        """Quit ngspice; past QUIT_HANG_GUARD it is killed and HangGuard raised (unless `quiet`: an
        error is already on its way)."""
        hung = False
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=QUIT_HANG_GUARD)
            except OSError:
                self.proc.kill()
            except subprocess.TimeoutExpired:
                self.proc.kill()
                hung = True
        self.log.close()
        if hung and not quiet:
            raise kit.hang_guard("ngspice", QUIT_HANG_GUARD, self.dir)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close(quiet=exc[0] is not None)

