"""One ngspice process per corner, fed decks through its pipe (`ngspice -p`).

The kit's .spiceinit is copied beside the decks (ngspice reads it from its working directory), so the
models and OSDI files are loaded once; each `run()` sources a new circuit, runs it, writes the saved
vectors to a binary raw file and drops the circuit.

A deck is simulated once (obtick/memo.py): its raw file is stored under a key made of the deck text (each
`.include` replaced by the digest of the netlist it names), the kit's .spiceinit and the ngspice binary,
and a session given the same deck again -- in this process or another -- reads the stored result (its
log says so).  A deck's result does not depend on what the session ran before: every deck is sourced
afresh and dropped (`remcirc`), and the committed Liberty and CI's sample rely on that already.
"""
import shutil
import subprocess
import threading
from pathlib import Path

from .. import kit, memo, spice
from ..spice import SpiceError
from . import raw

HANG_GUARD = spice.HANG_GUARD    # s, one deck in the session: hang guard only (ngspice has no total step count)
QUIT_HANG_GUARD = 600            # s, ngspice's exit after `quit` (it exits at once): hang guard only


class Session:
    def __init__(self, workdir: Path):
        self.dir = Path(workdir)
        self.dir.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spice.spiceinit(), self.dir / ".spiceinit")
        self.log = open(self.dir / "ngspice.log", "w")
        env = kit.spice_env()
        env["OMP_WAIT_POLICY"] = "passive"       # see spice.THREADS: no spinning OpenMP threads
        self.proc = subprocess.Popen([kit.tool("ngspice"), "-p"], cwd=self.dir, env=env,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.n = 0
        self.memo_hits = 0
        self._cmd([f"set num_threads={spice.THREADS}"], "@@obtick_ready")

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
                    self.log.write(f"* {name}: the result of this deck text from build/memo/deck/{k}.raw\n")
                    return data
            out = self._cmd([f"source {cir.name}", "run", f"write {rawf.name}", "remcirc"], f"@@obtick_done_{self.n}")
            bad = [l.strip() for l in out if any(k_ in l.lower() for k_ in spice.FATAL)]
            if bad or not rawf.exists():
                raise SpiceError(f"{name}: {bad[0] if bad else 'no output'} (see {self.dir / 'ngspice.log'})")
            data = raw.read(rawf)
            memo.store_file("deck", k, ".raw", rawf, link=True)
            return data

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

