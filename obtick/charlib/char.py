"""Characterize cells at one corner: every table point simulated alone, `jobs` ngspice processes at once.

Phases:
  1. arcs:   every (slew, load) table point of every arc of every cell -> delay, transition, energy;
             the same runs give input capacitance and passive input energy.
  1b. leak:  a transient into every state, then an operating point per state from its node voltages.
  2. pulses: min_pulse_width, each entry's pass/fail boundary from a seed its neighbours predict, confirmed
             1.5 search steps each side (charlib/boundary.py, Run.search).
  3. checks: setup/hold/recovery/removal, searched the same way.
`columns` limits phase 1 to some load indices.  `seeds` (CI's regeneration of a committed corner) starts
each search at the committed value instead of the neighbours' prediction: where pass/fail is monotonic the
search finds the same boundary either way (Run.search), in fewer runs.

Each run holds one cell instance (charlib/deck.py says why), so a point's value is a function of its own
deck text: the same whether it is simulated first, last, alone or beside other work, and the same for any
number of jobs (tests/test_07_liberty.py).  A bench whose first steps only bring the cell into the state
its measured steps start from (the warm steps of an arc, the synchronizing word of a check) is split
there (`split` in an instance's tag, see Run.sim): the prefix is simulated once per distinct drive (cell,
input slews and sequence up to the split), its node voltages saved, and every point that shares it starts
from them (deck `.ic`) -- every run of a search re-runs only what follows its prefix.
"""
import concurrent.futures as cf
import math
import queue
import threading
import time
from pathlib import Path

import numpy as np

from .. import build as B
from .. import extract as X
from . import bench, boundary, families
from .deck import OPTIONS, PRECISE, SEARCH, Deck, Instance
from .families import H_SHORT, PUSHOUT
from .session import Session, count_points
from ..spice import SpiceError

GRID = 512        # search steps per range: the resolution of every min_pulse_width and constraint is range / 512
FIRST_MOVE = 1    # grid steps of a search's first move away from a seed predicted from its neighbours
PW_RANGE = (0.0, 4.0)        # ns, min_pulse_width search interval
CHECK_RANGE = (-3.0, 3.0)    # ns, setup/hold search interval
SPLIT_GUARD = 0.2            # ns: a bench is split this long before the first input ramp that follows it


class CharError(RuntimeError):
    pass


def netlists(cells, work, gds_dir=B.BUILD):
    """Extract every cell (Magic, R+C) from build/<cell>.gds: {cell: (spice path, ports)}."""
    out = {}
    for c in cells:
        p = X.extract(c, Path(gds_dir) / f"{c}.gds", Path(work) / "extract", mode="rc")
        out[c] = (str(p.resolve()), X.ports(p, c))
    return out


class Run:
    """Shared state of one corner's characterization; `with run:` holds its `jobs` ngspice sessions."""

    def __init__(self, corner, axes, cells, work, progress=print, columns=None, nets=None, jobs=1):
        self.c, self.axes, self.cells = corner, axes, list(cells)
        self.work = Path(work)
        self.progress = progress
        self.columns = columns
        if int(jobs) < 1:
            raise CharError(f"jobs must be at least 1, not {jobs}")
        self.jobs = int(jobs)
        self.nets = nets or netlists(self.cells, self.work / corner.name)
        self.fam = {c: families.of(c)[1] for c in self.cells}
        from .. import cells as C
        self.pins = {c: C.get(c).pins for c in self.cells}
        self.max_slew = {}                     # (cell, pin) -> largest slew index without a glitch
        self.states = {}                       # (cell, input levels) -> {node: V}, see initial_state
        self.saved = {}                        # prefix deck text -> {node: V} at its end, see Run.sim
        self.whole = []                        # split runs that stopped and were simulated whole (Run.sim)
        self.nonmonotonic = []                 # search entries whose pass/fail is not monotonic (Run.search)
        self.search_runs = {}                  # search label -> runs (reference runs included)
        self.phase = "-"                       # the label of the current Run.map (for tally)
        self.tally = {}                        # (phase, cell) -> time points simulated
        self.seconds = {}                      # (phase, cell) -> seconds of ngspice runs (a report, never a gate)
        self._lock = threading.Lock()
        self._key_locks = {}
        self._sessions = None
        self._all = []
        self.t0 = time.time()

    # -- sessions -----------------------------------------------------------------------------
    def __enter__(self):
        self._all = [Session(self.work / self.c.name / f"job{k}") for k in range(self.jobs)]
        self._sessions = queue.Queue()
        for s in self._all:
            self._sessions.put(s)
        return self

    def __exit__(self, *exc):
        for s in self._all:
            s.close(quiet=exc[0] is not None)
        self._sessions = None

    @property
    def decks_run(self):
        """Runs (a saved prefix or an initial state counts once, however many points start from it)."""
        return sum(s.n for s in self._all)

    @property
    def points(self):
        """Time points of every run (memo hits too): the count CI budgets (never seconds)."""
        return sum(s.points for s in self._all)

    def map(self, fn, items, label):
        """[fn(session, item) for item in items], `jobs` at a time, each call on a session of its own;
        results in the order of items."""
        items = list(items)
        if not items:
            return []
        self.phase = label
        t0, done, every = time.time(), [0], max(1, len(items) // 10)

        def task(it):
            ss = self._sessions.get()
            try:
                ss.forget()                    # the task's decks run as they would in a session of their own
                return fn(ss, it)
            finally:
                self._sessions.put(ss)
                with self._lock:
                    done[0] += 1
                    if done[0] % every == 0 or done[0] == len(items):
                        self.progress(f"  {self.c.name}: {label.replace('_', ' ')}: {done[0]}/{len(items)}, "
                                      f"{time.time() - t0:.0f} s ({time.time() - self.t0:.0f} s so far)")
        if self.jobs == 1:
            return [task(it) for it in items]
        with cf.ThreadPoolExecutor(self.jobs) as ex:
            return list(ex.map(task, items))

    def _once(self, store, key, make):
        """store[key], made by make() once (other threads that need it wait for it)."""
        with self._lock:
            if key in store:
                return store[key]
            lk = self._key_locks.setdefault((id(store), key), threading.Lock())
        with lk:
            with self._lock:
                if key in store:
                    return store[key]
            v = make()
            with self._lock:
                store[key] = v
            return v

    # -- running -----------------------------------------------------------------------------
    def initial_state(self, session, cell, levels):
        """Node voltages of `cell` at rest with the input `levels`, the same in every deck.

        A cell without reset has no defined power-up state, and an operating point alone may put it in one
        state or another.  Every bench therefore starts from this state, given as a .nodeset of all its
        nodes: it comes from one transient of the cell alone (two clock cycles, if it has a clock, then
        H ns at rest), the same deck text every time."""
        key = (cell, tuple(sorted(levels.items())))

        def make():
            clk = self.fam[cell].clock
            s0 = " ".join(f"{p}={v}" for p, v in sorted(levels.items()))
            seq = (s0,) + ((f"{clk}=1", f"{clk}=0") * 2 if clk and levels.get(clk) == 0 else ())
            loads = {o: self.axes["load"][0] for o, d in self.pins[cell].items() if d == "output"}
            inst = bench.instance(cell, seq, {}, loads, {})
            dk = Deck(self.c, self.nets, tstop=inst.tag["tstop"], save_all=True)
            dk.add(inst)
            session.forget()                    # sourced afresh: the same whichever task makes it
            res = self._run(session, f"state_{cell}", dk.text(), cell)
            return _node_voltages(res, inst)
        return self._once(self.states, key, make)

    def deck(self, session, inst, **kw):
        """A transient deck of `inst` alone, starting from its cell's initial_state."""
        dk = Deck(self.c, self.nets, tstop=inst.tag["tstop"], **kw)
        dk.add(inst)
        dk.nodeset.update(self.initial_state(session, inst.cell, inst.tag["init"]))
        return dk

    def sim(self, session, inst, label="run", options=OPTIONS, **kw):
        """Simulate `inst` alone; its vectors on the bench's own time axis.

        With tag["split"] = (step, judged or None), the bench is split before the first input ramp of that
        step (and before the time a search's judge looks from, see split_time), where every input is at
        rest: the part before is simulated once per distinct prefix deck (Run.saved), and this run starts
        from its final node voltages (.ic), so what it returns starts at the split."""
        t_s = split_time(inst)
        if t_s is None:
            return self._whole(session, inst, label, options, **kw)
        pre = _cut(inst, t_s, {o: self.axes["load"][0] for o in inst.loads})
        pdk = self.deck(session, pre, options=options, save_all=True)
        text = pdk.text()

        def make():                             # sourced afresh: the state is the same whichever task makes it
            session.forget()
            return _node_voltages(self._run(session, f"{label}_prefix", text, inst.cell), pre)
        state = self._once(self.saved, text, make)
        post = _shift(inst, t_s)
        dk = Deck(self.c, self.nets, tstop=round(inst.tag["tstop"] - t_s, 6), options=options, ic=state, **kw)
        dk.add(post)
        try:
            res = dict(self._run(session, label, dk.text(), inst.cell))
        except SpiceError as e:
            if "timestep too small" not in str(e).lower():
                raise
            # Stated fallback (a function of the deck, so still the same in any order): a run that starts
            # from a saved state and stops on "timestep too small" (seen once in a typ corner, obt_tspc2r_1's
            # recovery bench, 21 ns after its start) is simulated whole from t = 0, and the run reports it.
            with self._lock:
                self.whole.append(f"{label} ({inst.cell}): whole")
            return self._whole(session, inst, label + "_whole", options, **kw)
        res["time"] = res["time"] + t_s * 1e-9
        return res

    def _whole(self, session, inst, label, options, **kw):
        """`inst` simulated from t = 0.  Stated fallback: a run that stops on "timestep too small" is run
        again with Gear integration (seen at fast: obt_div2r_1's recovery bench with RESET_B rising right at
        the CLK edge stopped 21 ns in under the trapezoidal rule), and the run reports it."""
        try:
            return self._run(session, label, self.deck(session, inst, options=options, **kw).text(), inst.cell)
        except SpiceError as e:
            if "timestep too small" not in str(e).lower() or "method=gear" in options:
                raise
        with self._lock:
            self.whole.append(f"{label} ({inst.cell}): Gear")
        return self._run(session, label + "_gear", self.deck(session, inst, options=options + " method=gear",
                                                              **kw).text(), inst.cell)

    def _run(self, session, label, text, cell):
        t0 = time.time()
        res = session.run(label, text)
        with self._lock:
            k = (self.phase, cell)
            self.tally[k] = self.tally.get(k, 0) + count_points(res)
            self.seconds[k] = self.seconds.get(k, 0.0) + time.time() - t0
        return res

    def vdd(self):
        return self.c.vdd

    # -- phase 1 -------------------------------------------------------------------------------
    def arc_instances(self):
        """Groups of arc and capacitance instances, each run in a row on one session: the points of the arcs
        that share a bench (see arc_instance), from the fastest slew up, each slew's loads in a row (only the
        load capacitors change between them; a slew at which the cell does not work ends the group, see
        run_arcs).  An arc bench is split after its warm steps (if it has any), a capacitance bench after its
        clock cycles (Run.sim)."""
        slews, loads = self.axes["slew"], self.axes["load"]
        cols = self.columns if self.columns is not None else range(len(loads))
        groups = {}
        for c in self.cells:
            outs = [p for p, d in self.pins[c].items() if d == "output"]
            for i in range(len(slews)):
                for j in cols:
                    for a_i, arc in enumerate(self.fam[c].arcs):
                        groups.setdefault((c, arc.seq, arc.related), []).append(self.arc_instance(c, a_i, i, j))
        for c in self.cells:
            outs = [p for p, d in self.pins[c].items() if d == "output"]
            for pin, seq, first in self.toggle_sequences(c):
                for i in range(len(slews)):
                    inst = bench.instance(c, seq, {pin: slews[i]}, {o: loads[0] for o in outs},
                                          {"cell": c, "cap_pin": pin, "i": i, "j": 0, "split": (first, None)})
                    groups.setdefault((c, "cap", pin), []).append(inst)
        return list(groups.values())

    def arc_instance(self, c, a_i, i, j):
        """The bench of arc a_i of cell c at slew index i and load index j: the arc's output at that load, and
        so is every output of an arc with the same
        bench (sequence and related pin: obt_dm23_1's FOUT and MODOUT), so one run gives all their tables
        (loading the other output too moved obt_dm23_1's delays by 0.15 % at most); the other outputs at
        the smallest load."""
        arc = self.fam[c].arcs[a_i]
        slew, loads = self.axes["slew"][i], self.axes["load"]
        ld = {o: loads[0] for o, d in self.pins[c].items() if d == "output"}
        for a in self.fam[c].arcs:
            if (a.seq, a.related) == (arc.seq, arc.related):
                ld[a.out] = loads[j]
        return bench.instance(c, arc.seq, {arc.related: slew}, ld,
                              {"cell": c, "arc": a_i, "i": i, "j": j, "split": (arc.warm + 1, None) if arc.warm else None})

    def toggle_sequences(self, c):
        """[(pin, sequence, step of the pin's first edge)] for every input no arc starts from: two clock
        cycles (a dynamic cell's nodes are only defined once the clock has run), then `pin` toggled with
        the clock held low and the other pins as in step 0 of the first arc."""
        fam = self.fam[c]
        rel = {a.related for a in fam.arcs}
        clk = (f"{fam.clock}=1", f"{fam.clock}=0") * 2 if fam.clock else ()
        out = []
        for pin in [p for p, d in self.pins[c].items() if d == "input" and p not in rel]:
            s0 = " ".join(t for t in fam.arcs[0].seq[0].split() if not t.startswith(pin + "=")) + f" {pin}=0"
            out.append((pin, (s0,) + clk + (f"{pin}=1", f"{pin}=0", f"{pin}=1", f"{pin}=0"), 1 + len(clk)))
        return out

    def run_arcs(self):
        """Every arc and capacitance point up to the first slew at which the cell does not work (the table rows
        above it are extrapolated, see assemble).  Arcs of one bench (obt_dm23_1's FOUT and MODOUT, see
        arc_instance) at one slew and load are the same deck: one task simulates it once and measures it for
        each."""
        groups = self.arc_instances()

        def task(ss, insts):
            out, fastest, last = [], {}, (None, None)
            for inst in insts:
                t = inst.tag
                label = f"arc_{t['cell']}_{t.get('arc', t.get('cap_pin'))}_{t['i']}_{t['j']}"
                k = _same_run(inst)             # the arcs of one bench at one point: one run, measured for each
                res = last[1] if last[0] == k else self.sim(ss, inst, label)
                last = (k, res)
                m = self.measure_cap(res, inst) if "cap_pin" in t else self.measure_arc(res, inst)
                out.append((inst, m))
                if "arc" in t:
                    fastest.setdefault((t["arc"], t["j"]), m["pattern"])
                    if not self._works(inst, m, fastest[(t["arc"], t["j"])]):
                        break                  # the cell does not work at this slew: the larger slews are not simulated
            return out
        results = [r for grp in self.map(task, groups, "arcs") for r in grp]
        fastest = {(i.tag["cell"], i.tag["arc"], i.tag["j"]): m["pattern"] for i, m in results
                   if "arc" in i.tag and i.tag["i"] == 0}
        for inst, m in results:
            if "arc" in inst.tag:
                key = (inst.tag["cell"], self.fam[inst.tag["cell"]].arcs[inst.tag["arc"]].related)
                last = self.max_slew.get(key, len(self.axes["slew"]) - 1)
                arc = self.fam[inst.tag["cell"]].arcs[inst.tag["arc"]]
                ref = fastest.get((inst.tag["cell"], inst.tag["arc"], inst.tag["j"]), m["pattern"])
                if not self._works(inst, m, ref):
                    last = min(last, inst.tag["i"] - 1)
                    if last < 0:
                        raise CharError(f"{key[0]}: {arc.out} glitches or misses an edge even at the fastest "
                                        f"{key[1]} slew ({self.axes['load'][inst.tag['j']]} pF)")
                self.max_slew[key] = last
        return results

    def _works(self, inst, m, fastest_pattern):
        """An arc point shows the cell working: no output glitch, every edge the arc type needs, and the
        outputs' edges step by step as at the fastest slew (same load)."""
        arc = self.fam[inst.tag["cell"]].arcs[inst.tag["arc"]]
        need = ["fall"] if arc.type == "clear" else ["rise"] if arc.type == "preset" else ["rise", "fall"]
        return not m.get("glitch") and all(m[d] for d in need) and m["pattern"] == fastest_pattern

    def slew_ok(self, cell, pin, slew):
        """False when `slew` is above the largest table slew at which `pin` works (no output glitch,
        no missed output edge, and every output makes in every step the edges it makes at the fastest
        slew: a counter that counts differently does not work)."""
        i = self.max_slew.get((cell, pin))
        return i is None or slew <= self.axes["slew"][i] + 1e-12

    def measure_arc(self, res, inst):
        c = inst.tag["cell"]
        arc = self.fam[c].arcs[inst.tag["arc"]]
        vdd = self.vdd()
        times, edges = inst.tag["times"], inst.tag["edges"]
        rel = edges[arc.related]
        r_rel = inst.tag["slews"][arc.related] * bench.FULL
        outs = {o: bench.out_edges(res, inst, o, vdd) for o, d in self.pins[c].items() if d == "output"}
        runts = [g[0] for o, d in self.pins[c].items() if d == "output" for g in bench.out_glitches(res, inst, o, vdd)]
        meas = {"rise": [], "fall": [], "passive": {"rise": [], "fall": []}, "cap": {"rise": [], "fall": []},
                "glitch": False}
        # every step window: [start of its first ramp, start of the next step's first ramp)
        starts = []
        for k in range(1, len(times)):
            rs = [cc - inst.tag["slews"][p] * bench.FULL / 2
                  for p, es in edges.items() for (cc, _, _, st) in es if st == k]
            starts.append(min(rs) if rs else times[k] - 0.5)
        starts.append(inst.tag["tstop"])
        for k in range(1, len(times)):
            w0, w1 = starts[k - 1] - 0.05, starts[k] - 0.05
            e_rel = [e for e in rel if e[3] == k]
            if not e_rel:
                continue
            cen, old, new, _ = e_rel[0]
            d = "rise" if new > old else "fall"
            if k <= arc.warm:
                continue
            if any(w0 <= g < w1 for g in runts):   # an output crosses mid-rail and turns back: a glitch
                meas["glitch"] = True
            # input charge of the related pin over its ramp
            qin = bench.pin_charge(res, inst, arc.related, cen - r_rel / 2 - 0.02, cen + r_rel / 2 + 0.05)
            meas["cap"][d].append(abs(qin) / vdd)
            energy = bench.supply_energy(res, inst, vdd, w0, w1)
            oe = [e for e in outs[arc.out] if w0 <= e[0] < w1]
            if not any(w0 <= e[0] < w1 for es in outs.values() for e in es):
                meas["passive"][d].append(energy)
                continue
            if not self._edge_kind(arc.type, d) or not oe:
                continue
            if len(oe) > 1:                    # the output glitches: this input slew is too slow for the cell
                meas["glitch"] = True
                continue
            tm, od, tr = oe[0]
            od = "rise" if od > 0 else "fall"
            # internal energy: the supply's, less what charged the load of every output that rose in this step
            e_int = energy - sum(inst.loads[o] * vdd * vdd for o, es in outs.items()
                                 for e in es if w0 <= e[0] < w1 and e[1] > 0)   # pF*V^2 = pJ
            meas[od].append({"delay": tm - cen, "tran": tr, "energy": e_int, "in": d})
        # what the outputs do, step by step after the warm steps (run_arcs compares it with the fastest slew)
        meas["pattern"] = tuple(
            tuple((o, tuple(e[1] > 0 for e in es if starts[k - 1] - 0.05 <= e[0] < starts[k] - 0.05))
                  for o, es in sorted(outs.items()))
            for k in range(arc.warm + 1, len(times)))
        return meas

    def measure_cap(self, res, inst):
        """Input charge and supply energy of every edge of a pin that changes no output (the pin's first
        edge is left out of the energy: the state before it may not be settled)."""
        c, pin, vdd = inst.tag["cell"], inst.tag["cap_pin"], self.vdd()
        r = inst.tag["slews"][pin] * bench.FULL
        meas = {"rise": [], "fall": [], "passive": {"rise": [], "fall": []}, "cap": {"rise": [], "fall": []}}
        outs = [e for o, d in self.pins[c].items() if d == "output" for e in bench.out_edges(res, inst, o, vdd)]
        outs += [g for o, d in self.pins[c].items() if d == "output" for g in bench.out_glitches(res, inst, o, vdd)]
        for n, (cen, old, new, k) in enumerate(inst.tag["edges"][pin]):
            d = "rise" if new > old else "fall"
            w0 = cen - r / 2 - 0.05
            w1 = w0 + inst.tag["h"]
            if any(w0 <= e[0] < w1 for e in outs):
                raise CharError(f"{c}: toggling {pin} with the clock low changed an output")
            meas["cap"][d].append(abs(bench.pin_charge(res, inst, pin, w0 + 0.03, cen + r / 2 + 0.05)) / vdd)
            if n > 0:
                meas["passive"][d].append(bench.supply_energy(res, inst, vdd, w0, w1))
        return meas

    @staticmethod
    def _edge_kind(kind, d):
        return {"rising_edge": d == "rise", "falling_edge": d == "fall", "clear": d == "fall",
                "preset": d == "fall", "combinational": True}.get(kind, False)

    @staticmethod
    def _levels(inst, k):
        lv = {}
        for p, d in inst.drive.items():
            if isinstance(d, (int, float)):
                lv[p] = int(d)
            else:
                es = [e for e in inst.tag["edges"][p] if e[3] <= k]
                lv[p] = es[-1][2] if es else int(d[0][1])
        return lv

    # -- leakage ---------------------------------------------------------------------------------
    def run_leak(self):
        """Static power in every state the arc sequences (and toggle_sequences) pass through.  One
        transient per arc runs its sequence twice round (so every state is visited); at the end of each
        rest (REST_GUARD before the next step's first ramp) the instance's node voltages start an
        operating point of the cell alone, which gives the settled supply current (a transient's own
        current is not accurate to pA); the first rest in a state (in the order of the benches) gives it.
        Dynamic cells: see _leak_dynamic."""
        insts = []
        for c in self.cells:
            loads = {o: self.axes["load"][0] for o, d in self.pins[c].items() if d == "output"}
            for a_i, arc in enumerate(self.fam[c].arcs):
                seq = arc.seq + arc.seq[arc.warm + 1:]
                insts.append(bench.instance(c, seq, {}, loads, {"cell": c, "from": arc.warm + 1}))
            for pin, seq, _ in self.toggle_sequences(c):          # and the levels of the other inputs
                insts.append(bench.instance(c, seq, {}, loads, {"cell": c, "from": 1}))
        dyn = [i for i in insts if self.fam[i.cell].dynamic]
        insts = [i for i in insts if not self.fam[i.cell].dynamic]
        out = self._leak_dynamic(dyn) if dyn else []
        if not insts:
            return out
        vdd = self.vdd()

        def rests(ss, i):
            r = self.sim(ss, i, f"leak_tran_{i.cell}", save_all=True)
            t = r["time"] * 1e9
            rows = []
            for k, tk in _rests(i):
                at = {name: float(np.interp(tk, t, v)) for name, v in r.items() if name.startswith(("v(x0.", "v(n0_"))}
                rows.append((k, self._levels(i, k), tuple(at[f"v({i.node(o)})"] > vdd / 2 for o in i.loads), at))
            return rows
        per = self.map(rests, insts, "leakage_transients")
        first = {}
        for i, rows in zip(insts, per):
            for k, state, outs, at in rows:
                first.setdefault((i.cell, tuple(sorted(state.items())), outs), (i, k, state, outs, at))

        def op(ss, item):
            i, k, state, outs, at = item
            one = bench.instance(i.cell, (" ".join(f"{p}={v}" for p, v in sorted(state.items())),), {}, i.loads, {})
            dk = Deck(self.c, self.nets, tstop=0, analysis="op")
            dk.nodeset = {n[2:-1]: v for n, v in at.items()}
            dk.add(one)
            dc = self._run(ss, f"leak_op_{i.cell}", dk.text(), i.cell)
            for o, before in zip(i.loads, outs):
                if (dc[f"v(n0_{o.lower()})"][-1] > vdd / 2) != before:
                    raise CharError(f"{i.cell}: the operating point lost the state of {o} (step {k})")
            return -float(dc["i(v0_vdd)"][-1]) * vdd * 1e12          # pW
        power = dict(zip(first, self.map(op, list(first.values()), "leakage_operating_points")))
        for i, rows in zip(insts, per):
            for k, state, outs, at in rows:
                p = power[(i.cell, tuple(sorted(state.items())), outs)]
                out.append((i.cell, dict(state, **{o: int(b) for o, b in zip(i.loads, outs)}), p))
        self.progress(f"  {self.c.name}: leakage: {len(out)} states ({len(first)} distinct)")
        return out

    def _leak_dynamic(self, insts):
        """Dynamic cells have no DC state with the clock stopped (floating nodes drift to a crowbar):
        their static power is the quiet supply current in the last 2 ns of each rest of H ns (ending
        REST_GUARD before the next step), from a transient with tight tolerances, per input state
        (outputs left out)."""
        got = self.map(lambda ss, i: self._quiet_power(self.sim(ss, i, f"leak_dynamic_{i.cell}", options=PRECISE), [i]),
                       insts, "leakage_of_dynamic_cells")
        return [x for r in got for x in r]

    def _quiet_power(self, res, insts):
        out = []
        for i in insts:
            for k, tk in _rests(i):
                p = bench.supply_current(res, i, tk - 2.0, tk) * self.vdd() * 1e12
                out.append((i.cell, self._levels(i, k), p))
        return out

    # -- searches (phases 2 and 3) --------------------------------------------------------------
    def sim_groups(self, groups, label, options=SEARCH):
        """[[results of a group's instances]]: each group run in a row on one session."""
        return self.map(lambda ss, g: [self.sim(ss, i, label, options=options) for i in g], groups, label)

    def search(self, items, rng, label, seeds=None):
        """Smallest passing value of every item, on the grid of step(rng) from rng[0] (charlib/boundary.py):
        {key: value}.  Items of one table (same it["table"]) run in a row on one session, in their order,
        each seeded from the entries before it (boundary.predict); the first entry of a table is a bisection
        of rng.  Every item has a reference run (items of a table whose reference decks are the same share it).
        The search may go one range length below rng[0] (a hold time at a very slow clock edge); the
        value found passes CONFIRM steps inside, and where it does not fail CONFIRM steps outside, the entry
        is listed in self.nonmonotonic.  No boundary, or none that holds after ROUNDS restarts, is a
        CharError.

        seeds: {key: ns} -- an item with a (non-nan) value here starts at it instead of the prediction, FIRST_MOVE
        steps away, and is bisected and confirmed as any other: the value is the grid index where pass turns
        to fail, found from any seed where pass/fail is monotonic (boundary.find); a wrong seed only costs
        runs.  CI seeds from the committed file, so a committed value off the boundary is not written again.

        item: {"key", "table", "pos": (i,) or (i, j), "ref": () -> Instance, "make": value -> Instance,
               "judge": (obs, ref_obs) -> bool, "observe": (res, inst) -> obs}."""
        s = step(rng)
        k_min, k_max = -GRID, GRID
        tables = {}
        for it in items:
            tables.setdefault(it["table"], []).append(it)

        def chain(ss, its):
            done, out, refs = {}, [], {}
            for it in its:
                r = it["ref"]()
                k = _same_run(r)                 # entries of a table may share their reference run
                if k not in refs:
                    refs[k] = it["observe"](self.sim(ss, r, label, options=SEARCH), r)
                ref = refs[k]

                def test(k, it=it, ref=ref):
                    inst = it["make"](round(rng[0] + k * s, 6))
                    return it["judge"](it["observe"](self.sim(ss, inst, label, options=SEARCH), inst), ref)
                seed = boundary.predict(done, it["pos"])
                v0 = (seeds or {}).get(it["key"])
                if v0 is not None and not math.isnan(v0):
                    seed = round((v0 - rng[0]) / s)
                try:
                    f = boundary.find(test, k_min, k_max, seed, GRID if seed is None else FIRST_MOVE)
                except (boundary.NoBoundary, boundary.UndecidedBoundary) as e:
                    raise CharError(f"{label} {it['key']}: {e} (grid step {s:g} ns from {rng[0]} ns)") from None
                done[it["pos"]] = f.k
                out.append((it["key"], f))
            return out, len(refs)
        per = self.map(chain, list(tables.values()), label)
        got = [r for rs, _ in per for r in rs]
        self.search_runs[label] = self.search_runs.get(label, 0) + sum(n for _, n in per)
        out = {}
        for key, f in got:
            v = round(rng[0] + f.k * s, 6)
            out[key] = v
            self.search_runs[label] = self.search_runs.get(label, 0) + f.runs
            if f.below_passes or f.restarts:
                self.nonmonotonic.append({"label": label, "key": key, "value": v, "step": s,
                                          "below_passes": f.below_passes,
                                          "restarts": [(round(rng[0] + a * s, 6), round(rng[0] + b * s, 6))
                                                       for a, b in f.restarts]})
        return out

    def observer(self, cell, causes):
        """observe(res, inst): output edges, output glitches (mid-rail crossings that are no full edge), and
        the times of the input edges that may cause them (causes: [(pin, 'rise'|'fall')])."""
        vdd, pins = self.vdd(), self.pins[cell]

        def observe(res, inst):
            out = {o: [(tm, dd) for tm, dd, _ in bench.out_edges(res, inst, o, vdd)]
                   for o, d in pins.items() if d == "output"}
            runts = {o: bench.out_glitches(res, inst, o, vdd) for o, d in pins.items() if d == "output"}
            act = sorted(c for pin, edge in causes for c, old, new, _ in inst.tag["edges"].get(pin, [])
                         if (new > old) == (edge == "rise"))
            return {"out": out, "glitch": runts, "act": act, "times": inst.tag["times"]}
        return observe

    def _causes(self, c, pin, edge):
        clk = self.fam[c].clock
        return [(pin, edge)] + ([(clk, "rise")] if clk and clk != pin else [])

    def run_pulses(self, seeds=None):
        items = self.pulse_items()
        return self.search(items, PW_RANGE, "pulses", seeds) if items else {}

    def pulse_items(self, only=None):
        """Search items for every min_pulse_width entry (only: constraint-axis indices to include)."""
        idx = self.axes["constraint"]
        items = []
        for c in self.cells:
            loads = {o: self.axes["load"][0] for o, d in self.pins[c].items() if d == "output"}
            for p_i, pu in enumerate(self.fam[c].pulses):
                for pol in ("high", "low"):
                    seq = getattr(pu, pol)
                    if seq is None:
                        continue
                    for i, s in enumerate(idx):
                        if only is not None and i not in only or not self.slew_ok(c, pu.pin, s):
                            continue
                        tag = (c, p_i, pol, i)
                        split = (pu.after[pol], pu.after[pol])   # split where the judge starts to look

                        # the settling edges before the first narrow pulse at NOM_SLEW: one saved state serves
                        # every slew of the table
                        early = {pu.pin: pu.after[pol]}

                        def mk(v, c=c, seq=seq, s=s, pin=pu.pin, tag=tag, loads=loads, split=split, early=early):
                            return bench.instance(c, seq, {pin: s}, loads, {"key": tag, "split": split}, dt=v, h=H_SHORT,
                                                  early=early)
                        items.append({"key": tag, "table": tag[:3], "pos": (i,), "make": mk, "ref": (lambda mk=mk: mk(H_SHORT)),
                                      "observe": self.observer(c, self._causes(c, pu.pin, pu.active)),
                                      "judge": _judge_from(pu.after[pol])})
        return items

    def check_edges_matter(self):
        """Each check's edge under test must change what the outputs do: its sequence with `pin`'s change a
        whole step earlier and a whole step later (both edges of `pin` at NOM_SLEW) must differ after the
        step before it, or the check has no boundary to find.  Raises CharError naming the check."""
        insts, plan = [], []
        for c in self.cells:
            loads = {o: self.axes["load"][0] for o, d in self.pins[c].items() if d == "output"}
            for k_i, ch in enumerate(self.fam[c].checks):
                pair = [bench.instance(c, _moved(ch.seq, ch.pin, ch.at, by), {}, loads,
                                       {"split": (ch.at - 1, ch.at - 1)}, h=H_SHORT) for by in (-1, +1)]
                insts += pair
                plan.append((c, k_i, pair))
        if not insts:
            return
        res = [r for g in self.sim_groups([p[2] for p in plan], "checks_edges") for r in g]
        got = {id(i): r for i, r in zip(insts, res)}
        for c, k_i, (early, late) in plan:
            ch = self.fam[c].checks[k_i]
            ob = self.observer(c, self._causes(c, ch.related, "rise"))
            a, b = ob(got[id(early)], early), ob(got[id(late)], late)
            if _alike(a, b, a["times"][ch.at - 1] - H_SHORT / 2):
                raise CharError(f"{c}: {ch.kind} of {ch.pin} {ch.edge}: moving its edge from before to after "
                                f"the {ch.related} edge of step {ch.at} changes nothing (not the edge that samples it)")

    def run_checks(self, seeds=None):
        items = self.check_items()
        return self.search(items, CHECK_RANGE, "checks", seeds) if items else {}

    def check_items(self, only=None):
        """Search items for every setup/hold/recovery/removal entry (only: (i, j) pairs to include)."""
        idx = self.axes["constraint"]
        if not any(self.fam[c].checks for c in self.cells):
            return []
        self.check_edges_matter()
        items = []
        for c in self.cells:
            loads = {o: self.axes["load"][0] for o, d in self.pins[c].items() if d == "output"}
            for k_i, ch in enumerate(self.fam[c].checks):
                seq, at = ch.seq, ch.at
                ref_seq = _moved(seq, ch.pin, at, -1 if ch.kind in ("setup", "recovery") else +1)
                # related (clock) slew outer: the entries of one clock slew share the saved state before the split
                # (see early below), so a search's runs and the next entry's are the same circuit, altered
                for j, sr in enumerate(idx):           # related pin slew
                    for i, sc in enumerate(idx):       # constrained pin slew
                        if only is not None and (i, j) not in only or not self.slew_ok(c, ch.related, sr) \
                                or not self.slew_ok(c, ch.pin, sc):
                            continue
                        sl = {ch.pin: sc, ch.related: sr}
                        tag = {"key": (c, k_i, i, j), "split": (at - 1, at - 1)}   # split where the judge looks

                        # the pin's edges of the synchronizing word (before step at - 1) at NOM_SLEW: the
                        # saved state before the split then serves every constrained-pin slew of the table
                        early = {ch.pin: at - 1}

                        def mk(v, c=c, seq=seq, sl=sl, tag=tag, loads=loads, early=early):
                            return bench.instance(c, seq, sl, loads, tag, x=v, h=H_SHORT, early=early)

                        # the reference: the pin's change a whole step away, at NOM_SLEW (so far from the clock
                        # edge its slew changes no output): one reference run serves every pin slew of a clock slew
                        def ref(c=c, rs=ref_seq, rel=ch.related, sr=sr, tag=tag, loads=loads, early=early):
                            return bench.instance(c, rs, {rel: sr}, loads, tag, h=H_SHORT, early=early)
                        items.append({"key": tag["key"], "table": (c, k_i), "pos": (i, j), "make": mk, "ref": ref,
                                      "observe": self.observer(c, self._causes(c, ch.related, "rise")),
                                      "judge": _judge_from(at - 1)})
        return items

    def edge_proof(self, items, values, margin, label="edge_proof"):
        """That each check is measured to the CLK edge that samples its pin, on its own bench at the item's
        slews: for each item (key with a searched value v), v + margin passes and v - margin fails, and the
        pin's change moved (as a plain level change, no offset) from one step before to one step after a
        rising CLK edge changes what the outputs do at the edge under test (step `at`) but not at the
        rising edges before and after it (steps at - 2 and at + 2).
        Returns {key: {"inside": passes, "outside": passes, "edges": {step offset: changes the outputs}}}."""
        plan = []
        for it in items:
            if it["key"] not in values:
                continue
            c, k_i = it["key"][:2]
            ch = self.fam[c].checks[k_i]
            v = values[it["key"]]
            ref = it["ref"]()
            sl, loads = it["make"](v).tag["slews"], ref.loads
            plan += [(it, "ref", ref), (it, "inside", it["make"](v + margin)), (it, "outside", it["make"](v - margin))]
            # two clock periods more than the bench has, so the pin's change can move to the step after the
            # rising edge two steps later and that edge's outputs still be watched
            longer = ch.seq + (f"{ch.related}=0", f"{ch.related}=1") * 2
            for e in (-2, 0, 2):
                for by in (-1, +1):
                    seq = _moved(longer, ch.pin, ch.at, e + by)
                    plan.append((it, (e, by), bench.instance(c, seq, sl, loads, {"key": it["key"], "split": (
                        ch.at + e - 1, ch.at + e - 1)}, h=H_SHORT, early={ch.pin: ch.at + e - 2})))
        if not plan:
            return {}
        res = self._plan_results(plan, label)
        obs = {(it["key"], w): it["observe"](r, inst) for (it, w, inst), r in zip(plan, res)}
        out = {}
        for it in {id(p[0]): p[0] for p in plan}.values():
            k = it["key"]
            ch = self.fam[k[0]].checks[k[1]]
            ref = obs[(k, "ref")]
            edges = {}
            for e in (-2, 0, 2):
                a, b = obs[(k, (e, -1))], obs[(k, (e, +1))]
                t_from = a["times"][ch.at + e - 1] - H_SHORT / 2
                edges[e] = not _alike(a, b, t_from)
            out[k] = {"inside": it["judge"](obs[(k, "inside")], ref), "outside": it["judge"](obs[(k, "outside")], ref),
                      "edges": edges}
        return out

    def _plan_results(self, plan, label):
        """Results of plan [(item, what, instance)], in its order; one item's runs in a row on one session."""
        groups = {}
        for p in plan:
            groups.setdefault(id(p[0]), []).append(p[2])
        got = dict(zip(groups, self.sim_groups(list(groups.values()), label)))
        seen = {k: 0 for k in groups}
        out = []
        for p in plan:
            out.append(got[id(p[0])][seen[id(p[0])]])
            seen[id(p[0])] += 1
        return out


REST_GUARD = 0.2     # ns: a rest ends this long before the next step's first ramp starts (NOM_SLEW ramps)


def _rests(inst):
    """[(step, time)] at the end of each rest of a leakage instance, from step tag['from'] on."""
    times = inst.tag["times"] + [inst.tag["tstop"]]
    return [(k, times[k + 1] - REST_GUARD) for k in range(inst.tag["from"], len(times) - 1)]


def _judge_from(step):
    """The functional criterion of a pulse width or constraint: from H_SHORT / 2 before step `step` on, the
    outputs make the reference's full edges (each from the 20 % to the 80 % threshold or back, between
    mid-rail crossings), caused by the same input edges and no more than PUSHOUT later, and no glitch (no
    mid-rail crossing that is no full edge)."""
    def judge(obs, ref):
        t_from = obs["times"][step] - H_SHORT / 2
        if any(t >= t_from for gs in obs["glitch"].values() for t, _ in gs):
            return False
        return same_behaviour(obs["out"], ref["out"], t_from, obs["act"], ref["act"])
    return judge


def _moved(seq, pin, at, by):
    """The sequence with `pin`'s change taken out of step `at` and put into step `at + by` (no offset)."""
    steps = list(seq)
    toks = steps[at].split()
    mine = [t for t in toks if t.split("=")[0] == pin]
    steps[at] = " ".join(t for t in toks if t.split("=")[0] != pin)
    steps[at + by] = (steps[at + by] + " " + mine[0].split("@")[0]).strip()
    return tuple(steps)


def _alike(a, b, t_from):
    """Two observations make the same full edges (same_behaviour) and the same glitches after t_from."""
    g = lambda o: {p: [d for t, d in gs if t >= t_from] for p, gs in o["glitch"].items()}
    return same_behaviour(a["out"], b["out"], t_from, a["act"], b["act"]) and g(a) == g(b)


def same_behaviour(test, ref, t_from, act_test, act_ref):
    """True when every output has, after t_from, the same edges as in ref, each caused by the same input
    edge (counted in act_*: the times of the edges that may cause output edges) and no later after it
    than the reference delay times 1 + PUSHOUT."""
    for o in ref:
        a = [e for e in test[o] if e[0] >= t_from]
        b = [e for e in ref[o] if e[0] >= t_from]
        if [d for _, d in a] != [d for _, d in b]:
            return False
        for (ta, _), (tb, _) in zip(a, b):
            na = sum(1 for x in act_test if x <= ta)
            nb = sum(1 for x in act_ref if x <= tb)
            if na != nb or na == 0:
                return False
            if ta - act_test[na - 1] > (tb - act_ref[nb - 1]) * (1 + PUSHOUT):
                return False
    return True


def step(rng):
    """Resolution of a search over rng (its grid step)."""
    return (rng[1] - rng[0]) / GRID


def characterize(corner, axes, cells, work, progress=print, columns=None,
                 phases=("arcs", "leak", "pulses", "checks"), seeds=None, jobs=1, stats=None, nets=None):
    """All measurements of `cells` at `corner`, `jobs` ngspice processes at once: ({cell: data}, seconds).
    The data do not depend on `jobs` (each point is simulated alone, see the module text).

    seeds: {"pulses": {key: ns}, "checks": {key: ns}} -- values each search starts from (Run.search); the
    values found do not depend on them where pass/fail is monotonic.  stats: a dict that gets the count of
    runs ("runs") and of simulated time points ("points").  nets: extracted netlists (see netlists), else
    extracted here."""
    run = Run(corner, axes, cells, work, progress, columns, nets=nets, jobs=jobs)
    t0 = time.time()
    with run:
        arcs = run.run_arcs() if "arcs" in phases else []
        leak = run.run_leak() if "leak" in phases else []
        seeds = seeds or {}
        pulses = run.run_pulses(seeds.get("pulses")) if "pulses" in phases else {}
        checks = run.run_checks(seeds.get("checks")) if "checks" in phases else {}
        runs, points = run.decks_run, run.points
        memo_hits = sum(ss.memo_hits for ss in run._all)
        tally, seconds = dict(run.tally), dict(run.seconds)
    for n in run.nonmonotonic:
        progress(f"  {corner.name}: {n['label']} {n['key']}: pass/fail is not monotonic near {n['value']:g} ns "
                 f"({describe_nonmonotonic(n)})")
    progress(f"  {corner.name}: {runs} ngspice runs, {points} time points, {jobs} job(s), {time.time() - t0:.0f} s"
             + (f"; {len(run.whole)} run(s) stopped on 'timestep too small' and were simulated again (whole from "
                f"t = 0, or with Gear integration): {', '.join(run.whole)}" if run.whole else ""))
    if stats is not None:
        stats.update(runs=runs, points=points, tally=tally, seconds=seconds, search_runs=dict(run.search_runs),
                     memo_hits=memo_hits,
                     nonmonotonic=list(run.nonmonotonic))
    return assemble(run, arcs, leak, pulses, checks), time.time() - t0


def describe_nonmonotonic(n):
    """What a search saw where pass/fail is not monotonic (an entry of Run.nonmonotonic), in words."""
    s = n["step"]
    out = [f"{b:g} ns failed above {a:g} ns that passed; searched again above it" for a, b in n["restarts"]]
    if n["below_passes"]:
        out.append(f"{n['value'] - boundary.CONFIRM * s:g} ns passes, {n['value'] - s:g} ns fails")
    return "; ".join(out) + f"; written: {n['value']:g} ns, above which every tested value passes"


def _extrapolate(rows, axis, last):
    """Rows above index `last` (slews the cell does not work at) from the line through rows last-1, last."""
    if last < 1:
        raise CharError("cannot extrapolate a table from a single slew")
    a, b = last - 1, last
    for i in range(last + 1, len(rows)):
        f = (axis[i] - axis[b]) / (axis[b] - axis[a])
        rows[i] = [vb + (vb - va) * f if va is not None and vb is not None else None
                   for va, vb in zip(rows[a], rows[b])]


def _extrapolate_2d(tab, axis):
    """Fill the missing corner of a constraint table (rows and columns the slew limits skipped)."""
    n = len(tab)
    if all(v is not None for r in tab for v in r):
        return
    last_i = max(i for i in range(n) if tab[i][0] is not None)
    last_j = max(j for j in range(n) if tab[0][j] is not None)
    for i in range(last_i + 1):                          # columns (related slew) first
        row = [[v] for v in tab[i]]
        _extrapolate(row, axis, last_j)
        tab[i] = [r[0] for r in row]
    _extrapolate(tab, axis, last_i)


def _mean(xs, what):
    if not xs:
        raise CharError(f"no measurement of {what}")
    return float(np.mean(xs))


def assemble(run, arcs, leak, pulses, checks):
    ns, nl = len(run.axes["slew"]), len(run.axes["load"])
    nc = len(run.axes["constraint"])
    out = {}
    for c in run.cells:
        fam = run.fam[c]
        cell = {"arcs": [], "caps": {}, "passive": {}, "leak": {}, "mpw": {}, "max_slew": {},
                "nonmonotonic": [n for n in run.nonmonotonic if n["key"][0] == c]}
        mine = [(i, m) for i, m in arcs if i.tag["cell"] == c and "arc" in i.tag]
        for inst, m in arcs:
            if inst.tag["cell"] == c and "cap_pin" in inst.tag:
                p, i = inst.tag["cap_pin"], inst.tag["i"]
                for d in ("rise", "fall"):
                    cell["caps"].setdefault(p, {"rise": {}, "fall": {}})[d][i] = _mean(m["cap"][d], f"{c}.{p} charge")
                    if m["passive"][d]:
                        cell["passive"].setdefault((p, d), {})[i] = float(np.mean(m["passive"][d]))
        for a_i, arc in enumerate(fam.arcs):
            am = [(i, m) for i, m in mine if i.tag["arc"] == a_i]
            if not am:
                continue
            tab = {k: [[None] * nl for _ in range(ns)] for k in
                   ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
            last = run.max_slew.get((c, arc.related), ns - 1)
            j_cap = min(inst.tag["j"] for inst, _ in am)      # capacitance and passive power at the smallest load
            for inst, m in am:
                i, j = inst.tag["i"], inst.tag["j"]
                if i > last:                   # above the slew the cell works at: extrapolated below
                    continue
                where = f"{c} {arc.related}->{arc.out} at ({run.axes['slew'][i]} ns, {run.axes['load'][j]} pF)"
                for od in ("rise", "fall"):
                    if arc.type in ("clear",) and od == "rise" or arc.type == "preset" and od == "fall":
                        continue
                    ev = m[od]
                    if arc.sense == "positive_unate":
                        ev = [e for e in ev if e["in"] == od]
                    elif arc.sense == "negative_unate" and arc.type == "combinational":
                        ev = [e for e in ev if e["in"] != od]
                    tab[f"cell_{od}"][i][j] = _mean([e["delay"] for e in ev], f"{od} delay of {where}")
                    tab[f"{od}_transition"][i][j] = _mean([e["tran"] for e in ev], f"{od} transition of {where}")
                    tab[f"{od}_power"][i][j] = _mean([e["energy"] for e in ev], f"{od} energy of {where}")
                if j == j_cap:
                    for d in ("rise", "fall"):
                        cell["caps"].setdefault(arc.related, {"rise": {}, "fall": {}})[d][i] = \
                            _mean(m["cap"][d], f"{d} input charge of {c}.{arc.related}")
                        if m["passive"][d]:
                            cell["passive"].setdefault((arc.related, d), {})[i] = float(np.mean(m["passive"][d]))
            if last < ns - 1:
                cell["max_slew"][arc.related] = last
                for t in tab.values():
                    _extrapolate(t, run.axes["slew"], last)
                pas = cell["passive"]
                for d in ("rise", "fall"):
                    if (arc.related, d) in pas:
                        col = [[pas[(arc.related, d)].get(i)] for i in range(ns)]
                        _extrapolate(col, run.axes["slew"], last)
                        pas[(arc.related, d)] = {i: col[i][0] for i in range(ns)}
            cell["arcs"].append({"arc": arc, "tables": tab})
        for cc, state, p in leak:
            if cc == c:
                cell["leak"].setdefault(tuple(sorted(state.items())), []).append(p)
        for key, v in pulses.items():
            if key[0] == c:
                _, p_i, pol, i = key
                cell["mpw"].setdefault((fam.pulses[p_i].pin, pol), [None] * nc)[i] = v
        for key, v in checks.items():
            if key[0] == c:
                _, k_i, i, j = key
                cell.setdefault("check_tab", {}).setdefault(k_i, [[None] * nc for _ in range(nc)])[i][j] = v
        cax = run.axes["constraint"]
        for (pin, pol), vals in cell["mpw"].items():
            ok = [i for i, v in enumerate(vals) if v is not None]
            if ok and ok[-1] < nc - 1 and len(ok) == ok[-1] + 1:
                row = [[v] for v in vals]
                _extrapolate(row, cax, ok[-1])
                cell["mpw"][(pin, pol)] = [r[0] for r in row]
        for tab in cell.get("check_tab", {}).values():
            _extrapolate_2d(tab, cax)
        out[c] = cell
    return out


def split_time(inst):
    """Where Run.sim splits `inst` (tag["split"] = (step, judged or None)): SPLIT_GUARD before the first
    input ramp of `step`, or before H_SHORT / 2 ahead of step `judged` (where a search's judge starts to
    compare outputs), whichever is earlier, rounded down to 1 ps; None where the bench has no split or an
    input ramp runs at that time (then it is simulated whole)."""
    sp = inst.tag.get("split")
    if not sp:
        return None
    step, judged = sp
    times = inst.tag["times"]
    ramps = inst.tag.get("ramps") or [(c - inst.tag["slews"][p] * bench.FULL / 2, c + inst.tag["slews"][p] * bench.FULL / 2, k)
                                      for p, es in inst.tag["edges"].items() for (c, _, _, k) in es]
    first = [a for a, _, k in ramps if k == step] or [times[step]]
    if judged is not None:
        first.append(times[judged] - H_SHORT / 2)
    t = math.floor((min(first) - SPLIT_GUARD) * 1000) / 1000
    if t <= 0 or any(a <= t <= b for a, b, _ in ramps):
        return None
    return t


def _same_run(inst):
    """What a run of `inst` depends on: two instances with the same key give the same deck."""
    return (inst.cell, repr(sorted(inst.drive.items())), repr(sorted(inst.loads.items())), inst.tag.get("split"),
            inst.tag.get("tstop"))


def _level_at(pts, t):
    return [v for tt, v in pts if tt <= t][-1]


def _cut(inst, t, loads):
    """The bench up to time t (every input at rest there), with `loads`."""
    drive = {p: d if isinstance(d, (int, float)) else [x for x in d if x[0] < t] + [(t, _level_at(d, t))]
             for p, d in inst.drive.items()}
    return Instance(inst.cell, drive, loads, tag={"tstop": t, "init": inst.tag["init"]})


def _shift(inst, t):
    """The bench from time t on, on a time axis that starts at t."""
    drive = {p: d if isinstance(d, (int, float)) else [(0.0, _level_at(d, t))] + [(x - t, v) for x, v in d if x > t]
             for p, d in inst.drive.items()}
    return Instance(inst.cell, drive, inst.loads, tag=inst.tag)


def _node_voltages(res, inst):
    """{node: V} at the last time point of a save-all run of `inst` (instance 0), inputs and supply left out."""
    ins = {inst.node(p) for p in inst.drive} | {"n0_vdd"}
    return {name[2:-1]: float(v[-1]) for name, v in res.items()
            if name.startswith(("v(x0.", "v(n0_")) and name[2:-1] not in ins}
