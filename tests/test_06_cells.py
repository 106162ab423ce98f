"""Level 6: the function of every cell at schematic level (the dm23 LVS damage test is in
test_03, which runs in CI).

Each cell's hand-written CDL (the LVS reference, cells/cdl/) is simulated with the kit models
(ngspice, `.lib cornerMOSlv.lib mos_tt`, 1.2 V, 25 C, the kit .spiceinit beside the deck).
Every check compares waveforms with what the cell must do (a reference model of the expected
Q, divide ratios, swing, delays), so a wrong or broken schematic fails; negative cases
(TSPC below its minimum clock) must fail the same checks.  All decks run once, up to three at
a time, in a module fixture.
"""
import re
from pathlib import Path

import numpy as np
import pytest

from obtick import cells, spice

VDD = 1.2
JOBS = 3
HI, LO = 0.9 * VDD, 0.1 * VDD


# --------------------------------------------------------------------------- deck helpers

def subckt(name: str) -> str:
    """The hand-written CDL as ngspice text: sg13_lv_* are subcircuits, so M -> X."""
    text = cells.get(name).cdl_path().read_text()
    return "\n".join(("X" + l[1:]) if re.match(r"^[Mm]\S*\s", l) else l for l in text.splitlines())


def deck(names, body, vectors, tstop, tstep, corner="mos_tt", temp=25, options=""):
    subs = "\n".join(subckt(n) for n in dict.fromkeys(names))
    vec = " ".join(f"v({v})" for v in vectors)
    return f"""* obtick test_06
.lib cornerMOSlv.lib {corner}
.temp {temp}
{options}
{subs}
Vdd VDD 0 {VDD}
Vss VSS 0 0
{body}
.tran {tstep} {tstop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.dat {vec}
quit
.endc
.end
"""


def clock_pwl(edges_hi, tr=20e-12):
    """A PWL clock from a list of (t_rise, t_fall)."""
    pts = [(0.0, 0.0)]
    for r, f in edges_hi:
        pts += [(r, 0.0), (r + tr, VDD), (f, VDD), (f + tr, 0.0)]
    return "PWL(" + " ".join(f"{t:.4e} {v:.3f}" for t, v in pts) + ")"


def step_pwl(changes, v0, tr=20e-12):
    """A PWL level from v0 and a list of (time, new level 0/1)."""
    pts, cur = [(0.0, v0 * VDD)], v0
    for t, v in changes:
        pts += [(t, cur * VDD), (t + tr, v * VDD)]
        cur = v
    return "PWL(" + " ".join(f"{t:.4e} {v:.3f}" for t, v in pts) + ")"


def crossings(t, v, th=VDD / 2):
    """Times where v crosses th (either direction), linear interpolation."""
    s = v > th
    idx = np.nonzero(s[1:] != s[:-1])[0]
    return t[idx] + (th - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def rises(t, v, th=VDD / 2):
    idx = np.nonzero((v[1:] > th) & (v[:-1] <= th))[0]
    return t[idx] + (th - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def at(r, node, t):
    return float(np.interp(t, r["time"], r[f"v({node})"]))


# --------------------------------------------------------------------------- the decks

PER = 1e-9                      # 1 GHz clock for the static cells
EDGES = [0.5e-9 + k * PER for k in range(100)]


def _clk(n):
    return clock_pwl([(e, e + PER / 2) for e in EDGES[:n]])


def reset_deck(name):
    """Reset asserted from t=0 and released while CLK is high; asserted again while Q is high
    (CLK high), released while CLK is low; asserted a third time with CLK low, released with
    CLK high."""
    rb = [(6.75e-9, 1), (13.75e-9, 0), (16.2e-9, 1), (19.2e-9, 0), (20.75e-9, 1)]
    body = f"""Vclk CLK 0 {_clk(24)}
Vrb RESET_B 0 {step_pwl(rb, 0)}
X1 Q CLK RESET_B VDD VSS {name}
Cq Q 0 5f
"""
    return deck([name], body, ["clk", "reset_b", "q"], 24e-9, 5e-12), rb


def div2en_deck():
    # EN high: toggles; low (hold) for 6 edges; high: 3 toggles; low for 6 edges; high.
    # Changes land 0.25 ns (CLK high) or 0.6 ns (CLK low) after a rising edge.
    en = [(EDGES[5] + 0.25e-9, 0), (EDGES[11] + 0.6e-9, 1), (EDGES[14] + 0.25e-9, 0),
          (EDGES[20] + 0.6e-9, 1)]
    body = f"""Vclk CLK 0 {_clk(26)}
Ven EN 0 {step_pwl(en, 1)}
X1 Q CLK EN VDD VSS obt_div2en_1
Cq Q 0 5f
"""
    return deck(["obt_div2en_1"], body, ["clk", "en", "q"], 26.2e-9, 5e-12), en


def tspc_deck(name, per, n=8):
    pins = "Q CLK RESET_B" if "tspc2r" in name else "Q CLK"
    rb = "Vrb RESET_B 0 {}\n".format(VDD) if "tspc2r" in name else ""
    tr = min(per / 20, 50e-12)
    body = f"""Vclk CLK 0 PULSE(0 {VDD} {per / 4} {tr} {tr} {per / 2 - tr} {per})
{rb}X1 {pins} VDD VSS {name}
Cq Q 0 5f
"""
    # floating (dynamic) nodes: gear integration and a smaller gmin keep the step size sane
    # at slow clocks without adding any conductance of our own
    return deck([name], body, ["clk", "q"], (n + 0.25) * per, per / 200,
                options=".option method=gear gmin=1e-15")


def chain_deck(bits, tin=1e-9):
    """Four obt_dm23_1 in a chain (cell 0 at the input, cell 3's MODIN tied high)."""
    ratio = 16 + sum(b << k for k, b in enumerate(bits))
    body = f"Vclk C0 0 PULSE(0 {VDD} {tin / 2} 50p 50p {tin / 2 - 50e-12} {tin})\n"
    for k in range(4):
        modin = f"M{k + 1}" if k < 3 else "VDD"
        body += f"X{k} C{k + 1} M{k} C{k} {modin} P{k} VDD VSS obt_dm23_1\nVp{k} P{k} 0 {VDD * bits[k]}\n"
    body += "Cf C4 0 5f\n"
    return deck(["obt_dm23_1"], body, ["c0", "c4", "m0"], (3 * ratio + 6) * tin, tin / 10), ratio


def dm45_deck():
    body = f"""Vclk CLK 0 {_clk(80)}
Vmode MODE 0 {step_pwl([(EDGES[40] + 0.6e-9, 1)], 0)}
X1 Q CLK MODE VDD VSS obt_dm45_1
Cq Q 0 5f
"""
    return deck(["obt_dm45_1"], body, ["clk", "mode", "q"], 80.5e-9, 5e-12)


def slow_deck(name, per, n=24):
    """A dynamic divider alone at clock period `per`: obt_dm45_1 with MODE high (divide by 5),
    obt_dm23_1 with MODIN and P high (divide by 3)."""
    tr = min(per / 20, 50e-12)
    clk = f"Vclk CLK 0 PULSE(0 {VDD} {per / 4} {tr} {tr} {per / 2 - tr} {per})\n"
    if name == "obt_dm45_1":
        body = clk + "X1 OUT CLK VDD VDD VSS obt_dm45_1\n"
    else:
        body = clk + "X1 OUT MO CLK VDD VDD VDD VSS obt_dm23_1\nCm MO 0 2f\n"
    body += "Cq OUT 0 5f\n"
    return deck([name], body, ["clk", "out"], (n + 0.25) * per, per / 200,
                options=".option method=gear gmin=1e-15")


SLOW_RATIO = {"obt_dm45_1": 5, "obt_dm23_1": 3}


def ckrx_deck(freq, amp):
    per = 1 / freq
    body = f"""Vs S 0 SIN(0 {amp} {freq})
Rs S S1 50
Cc S1 A 1p
X1 X A VDD VSS obt_ckrx_1
Cx X 0 5f
"""
    return deck(["obt_ckrx_1"], body, ["a", "x"], 30 * per, per / 200)


def divbuf_deck(name, load):
    body = f"""Vin A 0 PULSE(0 {VDD} 0.2n 167p 167p 1.5n 3n)
X1 X A VDD VSS {name}
Cx X 0 {load}
"""
    return deck([name], body, ["a", "x"], 6e-9, 2e-12)


TSPC = ["obt_tspc2_1", "obt_tspc2_2", "obt_tspc2r_1"]
RATIO_BITS = [[(r - 16) >> k & 1 for k in range(4)] for r in range(16, 32)]
DIVBUF_LOAD = {"obt_divbuf_4": "20f", "obt_divbuf_8": "40f"}


@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    root = tmp_path_factory.mktemp("cells")
    jobs, keys = [], []

    def add(key, d):
        keys.append(key)
        jobs.append((d, root / re.sub(r"[^A-Za-z0-9_.-]", "_", str(key))))

    for name in ("obt_div2r_1", "obt_tspc2r_1"):
        add(("reset", name), reset_deck(name)[0])
    add("div2en", div2en_deck()[0])
    for name in TSPC:
        fmin = cells.get(name).params["fmin_hz"]
        for f in (1e9, fmin, 1e3):
            add(("tspc", name, f), tspc_deck(name, 1 / f))
    for bits in RATIO_BITS:
        d, ratio = chain_deck(bits)
        add(("chain", ratio), d)
    add("dm45", dm45_deck())
    for name in SLOW_RATIO:
        fmin = cells.get(name).params["fmin_hz"]
        add(("slow", name, fmin), slow_deck(name, 1 / fmin))
    for f, a in ((1e9, 0.1), (1e8, 0.6)):
        add(("ckrx", f, a), ckrx_deck(f, a))
    for name, load in DIVBUF_LOAD.items():
        add(("divbuf", name), divbuf_deck(name, load))
    res = spice.run_many(jobs, jobs=JOBS)
    return {k: r.data for k, r in zip(keys, res)}


# --------------------------------------------------------------------------- checks

def toggles_once_per_edge(r, edges, settle=2, window=0.45):
    """Q changes exactly once after every rising CLK edge (from the `settle`-th on), nowhere
    else, and swings rail to rail.  Returns a list of problems (empty: it divides by 2)."""
    t, q = r["time"], r["v(q)"]
    edges = [e for e in edges if e < t[-1] - window * (edges[1] - edges[0])]
    per = edges[1] - edges[0]
    xs = crossings(t, q)
    xs = xs[xs > edges[settle] - 0.05 * per]
    probs = []
    for e in edges[settle:]:
        n = np.count_nonzero((xs >= e) & (xs < e + window * per))
        if n != 1:
            probs.append(f"{n} Q crossings after the CLK edge at {e * 1e9:.3f} ns")
    stray = [x for x in xs if not any(e <= x < e + window * per for e in edges)]
    if stray:
        probs.append(f"Q crossings away from CLK edges at {[round(x * 1e9, 3) for x in stray[:5]]} ns")
    for e in edges[settle:]:
        v = at(r, "q", e - 0.02 * per)
        if LO < v < HI:
            probs.append(f"Q not at a rail before the edge at {e * 1e9:.3f} ns: {v:.3f} V")
            break
    return probs


def clk_rises(r):
    return list(rises(r["time"], r["v(clk)"]))


@pytest.mark.parametrize("name", ["obt_div2r_1", "obt_tspc2r_1"])
def test_reset_forces_q_low_in_both_clock_phases_and_division_resumes(sims, name):
    r = sims[("reset", name)]
    rb = reset_deck(name)[1]
    t, q = r["time"], r["v(q)"]
    edges = clk_rises(r)
    # reference model: q = 0 while reset is low; toggles on rising edges otherwise
    low = [(0.0, rb[0][0])] + [(rb[k][0], rb[k + 1][0]) for k in range(1, len(rb) - 1, 2)]

    def in_reset(x):
        return any(a <= x < b for a, b in low)

    qexp, model = 0, []
    for e in edges:
        if in_reset(e):
            qexp = 0
        else:
            qexp ^= 1
        model.append((e, qexp))
    # asserting reset pulls Q low within 0.35 ns, whatever CLK does, and holds it there
    for a, b in low[1:]:
        assert at(r, "clk", a) > HI or at(r, "clk", a) < LO
        sl = (t > a + 0.35e-9) & (t < b)
        assert q[sl].max() < LO, f"Q not held low during reset {a * 1e9:.2f}-{b * 1e9:.2f} ns"
    assert q[(t > 1e-9) & (t < low[0][1])].max() < LO
    phases = {at(r, "clk", a + 0.05e-9) > VDD / 2 for a, _ in low[1:]}
    assert phases == {True, False}, "reset must be asserted in both clock phases"
    # after each release Q stays low (no glitch) until the next rising edge, then follows the model
    for a, b in low:
        nxt = min(e for e in edges if e > b)
        sl = (t > b) & (t < nxt)
        assert q[sl].max() < LO, f"Q moved between the release at {b * 1e9:.2f} ns and the next edge"
    for e, qe in model:
        if e + 0.9e-9 > t[-1] or in_reset(e + 0.9e-9):
            continue
        v = at(r, "q", e + 0.9e-9)
        assert (v > HI) if qe else (v < LO), f"Q = {v:.2f} V after the edge at {e * 1e9:.2f} ns, expected {qe}"


def test_div2en_toggles_with_en_high_and_holds_full_swing_with_en_low(sims):
    r = sims["div2en"]
    en = div2en_deck()[1]
    t, q = r["time"], r["v(q)"]
    edges = clk_rises(r)

    def en_at(x):
        v = 1
        for tc, lv in en:
            if x >= tc:
                v = lv
        return v

    # initial state is unknown (no reset): read it before the 2nd edge, then model it
    qexp = at(r, "q", edges[1] - 0.05e-9) > VDD / 2
    xs = crossings(t, q)
    for k, e in enumerate(edges[1:-1], 1):
        if en_at(e):
            qexp = not qexp
        nxt = edges[k + 1]
        v = at(r, "q", nxt - 0.05e-9)
        assert (v > HI) if qexp else (v < LO), f"after the edge at {e * 1e9:.2f} ns Q = {v:.2f} V"
        n = np.count_nonzero((xs > e) & (xs < nxt))
        assert n == (1 if en_at(e) else 0), f"{n} Q crossings after the edge at {e * 1e9:.2f} ns"
        if n:
            x = xs[(xs > e) & (xs < nxt)][0]
            assert x < e + 0.45e-9, "Q changed late (not right after the CLK edge)"
    # holds: static and at the rails through whole EN-low windows, once high and once low
    held = []
    for (a, lv), (b, _) in zip(en, en[1:]):
        if lv == 0:
            sl = (t > min(e for e in edges if e > a)) & (t < b)     # from the first held edge
            assert q[sl].max() - q[sl].min() < 0.05, "Q moved while EN was low"
            assert q[sl].min() > VDD - 0.05 or q[sl].max() < 0.05, "Q not full swing while held"
            held.append(q[sl].mean() > VDD / 2)
    assert sorted(held) == [False, True], "the test must hold Q once high and once low"


@pytest.mark.parametrize("name", TSPC)
def test_tspc_divides_at_1ghz_and_at_its_minimum_clock(sims, name):
    fmin = cells.get(name).params["fmin_hz"]
    assert 0 < fmin <= 50e6, "stated minimum clock must be a number, at most the 50 MHz target"
    for f in (1e9, fmin):
        r = sims[("tspc", name, f)]
        probs = toggles_once_per_edge(r, clk_rises(r))
        assert probs == [], f"{name} at {f:g} Hz: {probs}"


@pytest.mark.parametrize("name", TSPC)
def test_tspc_fails_far_below_its_minimum_clock(sims, name):
    """Dynamic nodes leak: at 1 kHz (typ) the same check must report problems."""
    r = sims[("tspc", name, 1e3)]
    probs = toggles_once_per_edge(r, clk_rises(r))
    assert probs, f"{name} divided correctly at 1 kHz: the minimum-clock statement is not shown"


@pytest.mark.parametrize("ratio", list(range(16, 32)))
def test_dm23_chain_of_four_gives_every_ratio(sims, ratio):
    r = sims[("chain", ratio)]
    tin = 1e-9
    t = r["time"]
    out = rises(t, r["v(c4)"])
    mod = rises(t, r["v(m0)"])
    assert len(out) >= 3, f"only {len(out)} output edges"
    per = np.diff(out[-3:]) / tin
    assert np.all(np.abs(per - ratio) < 0.1), f"P={ratio - 16:04b}: output periods {per} clocks"
    mper = np.diff(mod[-3:]) / tin if len(mod) >= 3 else []
    assert len(mper) == 2 and np.all(np.abs(mper - ratio) < 0.1), f"MODOUT of cell 0: {mper}"


def test_dm45_divides_by_4_then_by_5(sims):
    r = sims["dm45"]
    t = r["time"]
    out = rises(t, r["v(q)"])
    switch = EDGES[40] + 0.6e-9
    before = np.diff(out[(out > 8e-9) & (out < switch)]) / PER
    after = np.diff(out[out > switch + 12e-9]) / PER
    assert len(before) >= 5 and np.all(np.abs(before - 4) < 0.1), f"MODE low: {before}"
    assert len(after) >= 4 and np.all(np.abs(after - 5) < 0.1), f"MODE high: {after}"


def divides_by(r, ratio, per):
    """Problems (empty: the output period is `ratio` clock periods after the first cycle)."""
    t = r["time"]
    out = rises(t, r["v(out)"])
    out = out[out > 2 * ratio * per]
    if len(out) < 2:
        return [f"{len(out)} output edges"]
    p = np.diff(out) / per
    bad = p[np.abs(p - ratio) > 0.1]
    return [f"output periods {np.round(p, 2)} clocks"] if len(bad) else []


@pytest.mark.parametrize("name", list(SLOW_RATIO))
def test_dynamic_prescalers_divide_at_their_stated_minimum_clock(sims, name):
    """obt_dm23_1 / obt_dm45_1 are built from TSPC flops: they must still divide at the stated
    minimum clock.  (Far below it ngspice stops on a timestep error at the leaking nodes, so
    the failing side is shown on the obt_tspc2 cells only.)"""
    fmin = cells.get(name).params["fmin_hz"]
    assert 0 < fmin <= 50e6
    assert divides_by(sims[("slow", name, fmin)], SLOW_RATIO[name], 1 / fmin) == []


@pytest.mark.parametrize("freq,amp", [(1e9, 0.1), (1e8, 0.6)])
def test_ckrx_squares_a_small_ac_coupled_sine(sims, freq, amp):
    r = sims[("ckrx", freq, amp)]
    t, x, a = r["time"], r["v(x)"], r["v(a)"]
    per = 1 / freq
    sl = t > 20 * per
    n = len(rises(t[sl], x[sl]))
    assert n == 10, f"{n} output clocks for 10 input periods"
    assert x[sl].min() < LO and x[sl].max() > HI, "output not full swing"
    p = cells.get("obt_ckrx_1").params
    assert p["amp_min_v"] <= amp <= p["amp_max_v"], "test inside the stated amplitude range"
    if amp <= 0.1:                       # small signal: A sits at the stated bias point
        bias = a[sl].mean()
        assert abs(bias - p["bias_v"]) < 0.03, f"input bias {bias:.3f} V, stated {p['bias_v']} V"


@pytest.mark.parametrize("name", list(DIVBUF_LOAD))
def test_divbuf_follows_its_input_with_balanced_rise_and_fall(sims, name):
    r = sims[("divbuf", name)]
    t, a, x = r["time"], r["v(a)"], r["v(x)"]

    def cross(v, th, rising):
        s = v > th
        i = np.nonzero((s[1:] & ~s[:-1]) if rising else (~s[1:] & s[:-1]))[0][0]
        return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])

    assert at(r, "x", 1.5e-9) > HI and at(r, "x", 3.0e-9) < LO, "X does not follow A"
    tr = cross(x, VDD / 2, True) - cross(a, VDD / 2, True)
    tf = cross(x, VDD / 2, False) - cross(a, VDD / 2, False)
    sr = cross(x, 0.8 * VDD, True) - cross(x, 0.2 * VDD, True)
    sf = cross(x, 0.2 * VDD, False) - cross(x, 0.8 * VDD, False)
    assert abs(tr - tf) < 0.1 * (tr + tf) / 2, f"delay rise {tr * 1e12:.1f} ps vs fall {tf * 1e12:.1f} ps"
    assert abs(sr - sf) < 0.15 * (sr + sf) / 2, f"slew rise {sr * 1e12:.1f} ps vs fall {sf * 1e12:.1f} ps"


# --------------------------------------------------------------------------- Verilog models

def _icarus(tmp_path, models, tb):
    import subprocess
    from obtick import kit
    from obtick.views import verilog
    files = []
    for n in models:
        f = tmp_path / f"{n}.v"
        f.write_text(verilog.render(cells.get(n)))
        files.append(str(f))
    (tmp_path / "tb.v").write_text(tb)
    exe = tmp_path / "tb.vvp"
    p = subprocess.run([kit.tool("iverilog"), "-o", str(exe), str(tmp_path / "tb.v"), *files],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    p = subprocess.run([kit.tool("vvp"), "-n", str(exe)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return p.stdout


def test_dm23_verilog_chain_gives_every_ratio(tmp_path):
    tb = """`timescale 1ns/1ps
module tb;
  reg clk = 0; reg [3:0] p = 0;
  wire [4:0] c; wire [3:0] m;
  assign c[0] = clk;
  genvar k;
  generate for (k = 0; k < 4; k = k + 1) begin : g
    obt_dm23_1 u (.FOUT(c[k+1]), .MODOUT(m[k]), .CLK(c[k]), .MODIN(k == 3 ? 1'b1 : m[k+1]), .P(p[k]));
  end endgenerate
  always #0.5 clk = ~clk;
  integer n = 0, last = -1, r;
  always @(posedge clk) n = n + 1;
  always @(posedge c[4]) begin if (last >= 0) $display("R %0d %0d", p, n - last); last = n; end
  initial begin
    for (r = 0; r < 16; r = r + 1) begin p = r; last = -1; #(4 * 32); end
    $finish;
  end
endmodule
"""
    out = _icarus(tmp_path, ["obt_dm23_1"], tb)
    seen = {}
    for line in out.splitlines():
        if line.startswith("R "):
            _, p, per = line.split()
            seen.setdefault(int(p), []).append(int(per))
    for p in range(16):
        assert seen.get(p) and seen[p][-1] == 16 + p, f"P={p}: periods {seen.get(p)}"


def test_reset_enable_and_dm45_verilog_models(tmp_path):
    tb = """`timescale 1ns/1ps
module tb;
  reg clk = 0, rb = 0, en = 1, mode = 0;
  wire qr, qe, q45, qt;
  obt_div2r_1 a (.Q(qr), .CLK(clk), .RESET_B(rb));
  obt_tspc2r_1 t (.Q(qt), .CLK(clk), .RESET_B(rb));
  obt_div2en_1 b (.Q(qe), .CLK(clk), .EN(en));
  obt_dm45_1 c (.Q(q45), .CLK(clk), .MODE(mode));
  always #0.5 clk = ~clk;
  integer n = 0, last = -1;
  always @(posedge clk) n = n + 1;
  always @(posedge q45) begin if (last >= 0) $display("P %0d %0d", mode, n - last); last = n; end
  initial begin
    #3.2 $display("RESET %b %b", qr, qt);
    rb = 1; #0.1 $display("RELEASE %b %b", qr, qt);
    #1.0 $display("EDGE1 %b %b", qr, qt);
    #1.0 $display("EDGE2 %b %b", qr, qt);
    en = 0; #0.3 $display("HOLD0 %b", qe); #5 $display("HOLD1 %b", qe);
    en = 1; #1 $display("RUN %b", qe);
    #30 mode = 1; #40 $finish;
  end
endmodule
"""
    out = _icarus(tmp_path, ["obt_div2r_1", "obt_tspc2r_1", "obt_div2en_1", "obt_dm45_1"], tb)
    lines = dict(l.split(" ", 1) for l in out.splitlines() if not l.startswith("P "))
    assert lines["RESET"] == "0 0" and lines["RELEASE"] == "0 0"
    assert lines["EDGE1"] == "1 1" and lines["EDGE2"] == "0 0"
    assert lines["HOLD0"] == lines["HOLD1"] and lines["RUN"] != lines["HOLD1"]
    per = [tuple(map(int, l.split()[1:])) for l in out.splitlines() if l.startswith("P ")]
    assert (0, 4) in per and (1, 5) in per and per[-1] == (1, 5), per
