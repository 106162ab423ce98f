"""Turn a family's step sequence into one DUT instance, and read that instance back.

Every input edge is a linear ramp whose 20-80 % time is the Liberty slew (full ramp = slew / 0.6),
centred on its step time, so the 50 % time of every input edge is known exactly.
"""
from .deck import Instance
from .families import H, NOM_SLEW, parse_step
from . import measure as M

T0 = 3.0            # ns: time of step 1 (the operating point settles before it)
LO, HI = 0.2, 0.8   # slew thresholds of the kit Liberty (slew_lower/upper_threshold_pct)
FULL = 1.0 / (HI - LO)


def schedule(seq, dt=None, x=None, h=H):
    """Step times and per-pin edges: ([T_k], {pin: [(center, old, new, step)]}, initial levels)."""
    steps = [parse_step(s) for s in seq]
    init = dict(steps[0]["levels"])
    level = dict(init)
    times, edges = [0.0], {p: [] for p in init}
    t = T0
    for k, st in enumerate(steps[1:], 1):
        if k > 1:
            t += dt if st["dt"] == "pw" else (h if st["dt"] is None else float(st["dt"]))
        times.append(t)
        for pin, v in st["levels"].items():
            if pin not in level:
                raise ValueError(f"step {k} sets {pin}, which step 0 does not define")
            if v == level[pin]:
                continue
            c = t
            s = st["shift"].get(pin)
            if s is not None:
                sign = -1.0 if s.startswith("-") else 1.0
                c += sign * x
            edges[pin].append((c, level[pin], v, k))
            level[pin] = v
    return times, edges, init


def pwl(edges, init, slew):
    """PWL corners of one pin; overlapping ramps (a pulse narrower than its ramp) meet where they cross.
    slew: the 20-80 % slew of every edge, or a list with one per edge (in the order of `edges`)."""
    slews = slew if isinstance(slew, (list, tuple)) else [slew] * len(edges)
    pts = [(0.0, init)]
    for (c, old, new, _), s in sorted(zip(edges, slews)):
        r = s * FULL
        a, b = (c - r / 2, old), (c + r / 2, new)
        if pts and a[0] < pts[-1][0]:          # overlaps the previous ramp: cut both at their crossing
            p0, p1 = pts[-2], pts[-1]
            # previous ramp: p0 -> p1; this ramp: a -> b; both linear in t
            s1 = (p1[1] - p0[1]) / (p1[0] - p0[0])
            s2 = (b[1] - a[1]) / (b[0] - a[0])
            tx = (a[1] - p0[1] + s1 * p0[0] - s2 * a[0]) / (s1 - s2)
            pts[-1] = (tx, p0[1] + s1 * (tx - p0[0]))
            pts.append(b)
        else:
            pts += [a, b]
    return pts


def instance(cell, seq, slews, loads, tag, dt=None, x=None, h=H, early=None):
    """An Instance driving `seq` with steps `h` ns apart; slews: pin -> 20-80 % slew (others NOM_SLEW).
    early: {pin: step}: the pin's edges before that step at NOM_SLEW (a synchronizing word whose edges only
    set a state), so the steps before it do not depend on the pin's table slew."""
    times, edges, init = schedule(seq, dt, x, h)
    drive, ramps = {}, []
    for pin, lvl in init.items():
        s = slews.get(pin, NOM_SLEW)
        per = [NOM_SLEW if early and pin in early and k < early[pin] else s for _, _, _, k in edges[pin]]
        drive[pin] = pwl(edges[pin], lvl, per) if edges[pin] else lvl
        ramps += [(c - sl * FULL / 2, c + sl * FULL / 2, k) for (c, _, _, k), sl in zip(edges[pin], per)]
    info = {"times": times, "edges": edges, "slews": {p: slews.get(p, NOM_SLEW) for p in init}, "init": init,
            "tstop": max(times) + h, "h": h, "ramps": sorted(ramps)}
    info.update(tag)
    return Instance(cell, drive, loads, tag=info)


def out_edges(res, inst, pin, vdd):
    t = res["time"] * 1e9
    return [(tm, d, tr) for tm, d, tr in M.edges(t, res[f"v({inst.node(pin)})"], vdd, LO, HI)]


def out_glitches(res, inst, pin, vdd):
    """Mid-rail crossings of an output that are no full edge (measure.glitches): [(t, direction)]."""
    return M.glitches(res["time"] * 1e9, res[f"v({inst.node(pin)})"], vdd, LO, HI)


def supply_energy(res, inst, vdd, t0, t1):
    """Energy (pJ) drawn from the instance's VDD source between t0 and t1 (ns)."""
    t = res["time"] * 1e9
    q = M.integral(t, res[f"i({inst.supply()})"], t0, t1)      # A*ns
    return -vdd * q * 1e3                                         # V * A * ns = nJ -> pJ


def supply_current(res, inst, t0, t1):
    """Mean current (A) drawn from the instance's VDD source between t0 and t1 (ns)."""
    t = res["time"] * 1e9
    return -M.integral(t, res[f"i({inst.supply()})"], t0, t1) / (t1 - t0)


def pin_charge(res, inst, pin, t0, t1):
    """Charge (pC) delivered into `pin` by its source between t0 and t1 (ns)."""
    t = res["time"] * 1e9
    return -M.integral(t, res[f"i({inst.source(pin)})"], t0, t1) * 1e3    # A*ns = nC -> pC
