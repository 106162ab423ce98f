"""Level 9: `obtick synth` -- recognition of toggle flops and 2/3 cells, and the three
benchmarks: equivalent (Icarus, kit models, formal), no larger, no slower, at typ and slow.

No test skips.  Recognition and equivalence do not need a cell's layout or Liberty: they
run with every cell of the registry, pending families included, read as Verilog views
(`pending=True`; their behavioural model is their function).  Area and slack need the
cell in the obtick Liberty (lib/): the benchmark criteria tests fail, saying which cell is
missing, until it is there, and run as they are as soon as it is."""
import re
import sys
from pathlib import Path

import pytest

from obtick import kit, synth as S

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# benchmark -> (family needed, obtick cell, registers expected on it)
BENCH = {
    "ripple_16": ("div2r", "obt_div2r_1", 16),
    "divn_16_31": ("dm23", "obt_dm23_1", 4),
    "en_counter": ("div2en", "obt_div2en_1", 8),
}


def require_liberty(cell, corner):
    """Area and slack of a netlist with `cell` need its Liberty: fail (never skip) without it."""
    assert S.obtick_liberty(corner) is not None, f"no obtick Liberty for {corner} in lib/"
    assert cell in S.liberty_cell_set(corner), (
        f"{cell} is not in {S.obtick_liberty(corner).name}: its area and slack cannot be measured "
        f"until the cell and its Liberty are delivered")


def write(tmp_path, name, text):
    p = tmp_path / f"{name}.v"
    p.write_text(text)
    return p


def mapped(tmp_path, name, text, **kw):
    """Synthesize with the pass only; return {register net: obtick cell}."""
    res = S.run(write(tmp_path, name, text), top=name, compare=False, out=tmp_path / "out", pending=True, **kw)
    return {net: typ for net, typ, _ in res.obt.mapped}


def test_top_module_found(tmp_path):
    """`obtick synth DESIGN.v` without --top: the module named like the file, else the one no
    other module instantiates (comments may mention `module`), else an error."""
    for case in BENCH:
        assert S.guess_top([CASES / f"{case}.v"]) == case
    two = write(tmp_path, "x", "// module fake\nmodule a (input i);\n  b u (.i(i));\nendmodule\n"
                               "module b (input i); endmodule\n")
    assert S.guess_top([two]) == "a"
    with pytest.raises(S.SynthError):
        S.guess_top([write(tmp_path, "y", "module a (); endmodule\nmodule b (); endmodule\n")])


# --------------------------------------------------------------------------- recognition rules

TOGGLES = """
module {name} (input clk, input rst_n, input rst, input en, input t, output [9:0] q, output qn);
  reg a, b, c, d, e, f, g, h, i, j;
  always @(posedge clk) a <= ~a;                                   // div2
  always @(posedge clk) b <= ~b;                                   // div2, ~Q also used
  always @(posedge clk or negedge rst_n) if (!rst_n) c <= 0; else c <= ~c;   // div2r
  always @(posedge clk or posedge rst)   if (rst) d <= 0; else d <= ~d;      // div2r + inverter
  always @(posedge clk) if (en) e <= ~e;                           // div2en
  always @(posedge clk) f <= f ^ t;                                // div2en, EN = t
  always @(posedge clk) if (!en) g <= ~g;                          // div2en + inverter
  always @(posedge clk) h <= ~(h ^ t);                             // div2en, EN = ~t
  always @(posedge clk) if (en) i <= i ^ t;                        // div2en, EN = en & t
  always @(posedge a) j <= ~j;                                     // div2, clocked by a
  assign q = {{j, i, h, g, f, e, d, c, b, a}};
  assign qn = ~b;
endmodule
"""

EXPECT = {"a": "div2", "b": "div2", "j": "div2", "c": "div2r", "d": "div2r",
          "e": "div2en", "f": "div2en", "g": "div2en", "h": "div2en", "i": "div2en"}


def test_toggle_flops_recognised_and_equal(tmp_path):
    """Every supported form maps to its cell, and the mapped netlist is equal to the
    shipped-only one in Icarus and formally."""
    res = S.run(write(tmp_path, "toggles", TOGGLES.format(name="toggles")), top="toggles",
                out=tmp_path / "out", cycles=3000, guard=False, pending=True)
    got = {net: typ for net, typ, _ in res.obt.mapped}
    want = {r: S.FAMILIES[f] for r, f in EXPECT.items()}
    # registers are named by their Q net: the reg name or the output bit it drives
    norm = {}
    for net, typ in got.items():
        m = re.fullmatch(r"q\[(\d+)\]", net)
        norm["abcdefghij"[int(m.group(1))] if m else net] = typ
    assert norm == want, (norm, want)
    for c in res.checks:
        assert c.ok, (c.name, c.detail)
    assert {c.name for c in res.checks} >= {"icarus", "formal"}


NOT_MAPPED = {
    # reason -> module body (one register r, output q)
    "init value": "reg r = 1'b1; always @(posedge clk) r <= ~r;",
    "falling edge": "reg r; always @(negedge clk) r <= ~r;",
    "sync reset": "reg r; always @(posedge clk) if (rst) r <= 0; else r <= ~r;",
    "reset to one": "reg r; always @(posedge clk or negedge rst_n) if (!rst_n) r <= 1; else r <= ~r;",
    "reset and enable": "reg r; always @(posedge clk or negedge rst_n) if (!rst_n) r <= 0; else if (en) r <= ~r;",
    "not a toggle": "reg r; always @(posedge clk) r <= ~en;",
    "D from another flop": "reg r, s; always @(posedge clk) begin s <= ~r; r <= s; end",
    "set": "reg r; always @(posedge clk or posedge rst) if (rst) r <= 1; else r <= ~r;",
}


@pytest.mark.parametrize("why", list(NOT_MAPPED))
def test_not_recognised_left_alone(tmp_path, why):
    """Anything outside the rules stays with the normal flow (kit flops)."""
    name = "nm_" + re.sub(r"\W", "_", why)
    body = NOT_MAPPED[why]
    text = (f"module {name} (input clk, input rst, input rst_n, input en, output q);\n  {body}\n"
            f"  assign q = r;\nendmodule\n")
    assert mapped(tmp_path, name, text) == {}


def pattern_modules():
    out = []
    for fam in S.FAMILIES:
        f = ROOT / "synth" / "patterns" / f"{fam}.v"
        for mod in re.findall(r"^module (\w+)", f.read_text(), re.M):
            out.append((fam, mod))
    return out


@pytest.mark.parametrize("family,module", pattern_modules())
def test_every_pattern_maps_to_an_equal_netlist(tmp_path, family, module):
    """Each needle, synthesized as a design of its own, is replaced by one obtick cell
    (plus inverters/gates of the techmap), and that netlist is equal to the
    shipped-only one (Icarus and formal): every line of obtick_map.v is checked."""
    res = S.run(ROOT / "synth" / "patterns" / f"{family}.v", top=module, clock="C", reset="",
                out=tmp_path / "out", cycles=2000, guard=False, pending=True)
    assert [typ for _, typ, _ in res.obt.mapped] == [S.FAMILIES[family]], res.obt.mapped
    assert {c.name for c in res.checks} == {"icarus", "formal"}
    for c in res.checks:
        assert c.ok, (c.name, c.detail)


# --------------------------------------------------------------------------- timing guard

GUARD = """
module guard_case (input clk, output [2:0] q, output qn);
  reg a, b, c;
  always @(posedge clk) a <= ~a;
  always @(posedge a) b <= ~b;        // a divided-clock stage
  always @(posedge clk) c <= ~c;      // Q and ~Q both timed against clk
  assign q = {c, b, a};
  assign qn = ~c;
endmodule
"""


def slowed_liberty(dst: Path, cell, factor):
    """Damage: copies of lib/*.lib with every cell_rise/cell_fall value of `cell` times `factor`."""
    dst.mkdir(parents=True, exist_ok=True)
    for lib in S.LIB_DIR.glob("obtick_*.lib"):
        text = lib.read_text()
        m = re.search(rf"^\s*cell \({cell}\) {{.*?^  }}", text, re.M | re.S)
        assert m, (cell, lib)

        def scale(t):
            return re.sub(r"\d+\.\d+(?:e-?\d+)?", lambda v: f"{float(v.group(0)) * factor:g}", t.group(0))
        block = re.sub(r"(cell_rise|cell_fall) \(\w+\) {.*?values \(.*?\);", scale, m.group(0), flags=re.S)
        assert block != m.group(0)
        (dst / lib.name).write_text(text[:m.start()] + block + text[m.end():])
    return dst


def guard_runs(tmp_path, corner):
    src = write(tmp_path, "guard_case", GUARD)
    raw = S.run(src, top="guard_case", corner=corner, out=tmp_path / "raw", guard=False, formal=False,
                cycles=2000)
    res = S.run(src, top="guard_case", corner=corner, out=tmp_path / "guarded", cycles=2000)
    return raw, res


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_timing_guard(tmp_path, corner):
    """With the guard the worst slack is never below the shipped-only one, every register
    it undoes is reported, and the netlist stays equal (the committed Liberty)."""
    require_liberty("obt_div2_1", corner)
    raw, res = guard_runs(tmp_path, corner)
    ks = res.kit.sta["slack"]
    assert res.obt.sta["slack"] >= ks - 1e-9
    for c in res.checks:
        assert c.ok, (c.name, c.detail)
    if raw.obt.sta["slack"] < ks - 1e-9:
        assert res.obt.guarded and len(res.obt.mapped) < len(raw.obt.mapped)
    else:
        assert not res.obt.guarded and len(res.obt.mapped) == len(raw.obt.mapped)


def test_timing_guard_catches_a_slow_cell(tmp_path, monkeypatch):
    """Damage: obt_div2_1 made 5x slower (a Liberty copy in tmp_path).  Without the guard
    the mapped netlist is slower and the verdict says so (the slack check can fail); with
    it the slow matches are undone and reported, and the slack is the kit one's again."""
    monkeypatch.setattr(S, "LIB_DIR", slowed_liberty(tmp_path / "lib", "obt_div2_1", 5.0))
    raw, res = guard_runs(tmp_path, "typ")
    ks = res.kit.sta["slack"]
    assert raw.obt.sta["slack"] < ks - 1e-9, (raw.obt.sta, ks)
    assert S.verdicts(raw)["setup slack no worse"] is False
    assert res.obt.guarded and len(res.obt.mapped) < len(raw.obt.mapped)
    assert res.obt.sta["slack"] >= ks - 1e-9
    assert S.verdicts(res)["setup slack no worse"] is True


def test_area_check_catches_a_larger_mapping(tmp_path, monkeypatch):
    """Damage: obt_div2_1 given 10x its area.  The area verdict fails."""
    dst = tmp_path / "lib"
    dst.mkdir()
    for lib in S.LIB_DIR.glob("obtick_*.lib"):
        text = lib.read_text()
        text, n = re.subn(r"(cell \(obt_div2_1\) {\s*area : )([\d.]+)",
                          lambda m: f"{m.group(1)}{float(m.group(2)) * 10:g}", text)
        assert n == 1
        (dst / lib.name).write_text(text)
    monkeypatch.setattr(S, "LIB_DIR", dst)
    res = S.run(write(tmp_path, "guard_case", GUARD), top="guard_case", out=tmp_path / "out", guard=False,
                formal=False, cycles=500)
    assert res.obt.mapped
    assert res.obt.area > res.kit.area
    assert S.verdicts(res)["area no larger"] is False


def test_clock_check_catches_a_cell_not_seen_as_register(tmp_path, monkeypatch):
    """Damage: obt_div2_1 described as a buffer (ff group and Q function gone, CLK->Q
    combinational): OpenSTA no longer sees Q as a register output and the stage it clocks
    would go untimed.  The clock verdict fails."""
    dst = tmp_path / "lib"
    dst.mkdir()
    for lib in S.LIB_DIR.glob("obtick_*.lib"):
        text = lib.read_text()
        m = re.search(r"^  cell \(obt_div2_1\) {.*?^  }", text, re.M | re.S)
        block = re.sub(r"\n    ff \(IQ,IQN\) {.*?}|\n *function : \"IQ\";", "", m.group(0), flags=re.S)
        block = block.replace("timing_sense : non_unate;", "timing_sense : positive_unate;") \
                     .replace("timing_type : rising_edge;", "timing_type : combinational;")
        assert block.count("combinational") == 1 and "ff (" not in block
        (dst / lib.name).write_text(text[:m.start()] + block + text[m.end():])
    monkeypatch.setattr(S, "LIB_DIR", dst)
    res = S.run(write(tmp_path, "guard_case", GUARD), top="guard_case", out=tmp_path / "out", guard=False,
                formal=False, cycles=500)
    assert res.obt.mapped
    assert res.kit.sta["generated"] == 1 and res.obt.sta["generated"] == 0, (res.kit.sta, res.obt.sta)
    assert S.verdicts(res)["same clocks timed"] is False


# --------------------------------------------------------------------------- wrong mapping is caught

def wrong_map(tmp_path, module, old, new):
    src = (ROOT / "synth" / "obtick_map.v").read_text()
    m = re.search(rf"module {module} \(.*?endmodule", src, re.S)
    assert m and old in m.group(0)
    bad = src[:m.start()] + m.group(0).replace(old, new) + src[m.end():]
    p = tmp_path / "wrong_map.v"
    p.write_text(bad)
    return p


@pytest.mark.parametrize("module,old,new,case", [
    ("obtx_div2r_n", ".RESET_B(R)", ".RESET_B(1'b1)", "ripple_16"),
    ("obtx_div2en_et", ".EN(en)", ".EN(E)", "en_counter"),
    ("obtx_dm23", ".P(P), .MODIN(MI)", ".P(MI), .MODIN(P)", "divn_16_31"),
])
def test_wrong_mapping_is_caught(tmp_path, module, old, new, case):
    """A deliberately wrong techmap (reset dropped / carry dropped from the enable / P and
    MODIN swapped) gives a netlist that the Icarus comparison and the formal check both
    reject."""
    bad = wrong_map(tmp_path, module, old, new)
    res = S.run(CASES / f"{case}.v", top=case, mapfile=bad, out=tmp_path / "out", cycles=4000, guard=False,
                pending=True)
    assert res.obt.mapped, "the wrong map must have been applied"
    by = {c.name: c for c in res.checks}
    assert not by["icarus"].ok and "MISMATCH" in by["icarus"].detail, by["icarus"].detail
    assert not by["formal"].ok and "counter-example" in by["formal"].detail, by["formal"].detail
    assert S.verdicts(res)["equivalent"] is False


def test_formal_bounds_are_counts_and_undecided_fails(tmp_path):
    """The proof is bounded by counts (pdr -F frames, -C conflicts per SAT call), not seconds: with
    the defaults the ripple_16 miter (the one that needs the most conflicts, 200) proves; with 10
    conflicts per call the same miter is undecided, and undecided is a failure, never a pass."""
    res = S.run(CASES / "ripple_16.v", top="ripple_16", out=tmp_path, guard=False, pending=True, formal=False,
                cycles=500)
    assert [c.name for c in res.checks if c.name == "formal"] == []
    gold, gate = tmp_path / "ripple_16_kit.sim.v", tmp_path / "ripple_16_obtick.sim.v"
    assert gold.exists() and gate.exists()
    ok = S.formal_check("ripple_16", gold, gate, tmp_path)
    assert ok.ok and "proved" in ok.detail, ok.detail
    assert f"pdr -F {S.PDR_FRAMES} -C {S.PDR_CONFLICTS}" in (tmp_path / "ripple_16_pdr.log").read_text()
    low = S.formal_check("ripple_16", gold, gate, tmp_path, conflicts=10)
    assert not low.ok and "undecided" in low.detail and "conflict limit" in low.detail, low.detail
    shallow = S.formal_check("ripple_16", gold, gate, tmp_path, frames=2)
    assert not shallow.ok and "undecided" in shallow.detail and "timeframes" in shallow.detail, shallow.detail


# --------------------------------------------------------------------------- benchmarks

@pytest.mark.parametrize("case", list(BENCH))
def test_benchmark_recognised_and_equivalent(case):
    """Every register of the benchmark is recognised (all cells as views, no guard) and the
    mapped netlist is equal to the shipped-only one: Icarus over every ratio / enable
    pattern with the Liberty-function models (and with the kit's own Verilog models when
    the design has a reset), plus a formal proof."""
    family, cell, count = BENCH[case]
    res = S.run(CASES / f"{case}.v", top=case, guard=False, pending=True,
                out=S.OUT / case / "views")
    got = [typ for _, typ, _ in res.obt.mapped]
    assert got.count(cell) == count, res.obt.mapped
    names = {c.name for c in res.checks}
    assert {"icarus", "formal"} <= names
    assert ("icarus-kit-models" in names) == (case == "ripple_16")
    for c in res.checks:
        assert c.ok, (c.name, c.detail)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("case", list(BENCH))
def test_benchmark(case, corner):
    """The statement of work's three criteria with the committed Liberty, as `obtick synth --compare`
    runs them (timing guard on): equal (Icarus, formal), area no larger, OpenSTA worst setup
    slack no worse; and the pass did map: every register is either on its obtick cell or
    reported as left to a kit flop by the timing guard, and at least one is mapped."""
    family, cell, count = BENCH[case]
    require_liberty(cell, corner)
    res = S.run(CASES / f"{case}.v", top=case, corner=corner)
    got = [typ for _, typ, _ in res.obt.mapped]
    guarded = [typ for _, typ in res.obt.guarded]
    assert got.count(cell) >= 1 and got.count(cell) + guarded.count(cell) == count, \
        (res.obt.mapped, res.obt.guarded)
    for c in res.checks:
        assert c.ok, (c.name, c.detail)
    assert "formal" in {c.name for c in res.checks}
    assert res.kit.area is not None and res.obt.area is not None
    assert res.obt.area <= res.kit.area, (res.obt.area, res.kit.area)
    assert res.kit.sta["slack"] is not None and res.obt.sta["slack"] is not None
    assert res.obt.sta["slack"] >= res.kit.sta["slack"], (res.obt.sta, res.kit.sta)
    assert all(S.verdicts(res).values())


def test_cli_compare_divn():
    """The statement of work's command prints the table and exits 0 (mapped no larger, no slower)."""
    require_liberty("obt_dm23_1", "typ")
    # `obtick` of this checkout (python -m obtick.cli would register sub-commands on a
    # second copy of the cli module)
    cmd = [sys.executable, "-c", "import sys; from obtick.cli import main; sys.exit(main())"]
    # hang guard only (kit.HangGuard names it): every tool inside has its own, the run takes seconds
    p = kit.run_guarded(cmd + ["synth", "tests/cases/divn_16_31.v", "--compare"], S.HANG_GUARD,
                        S.OUT / "divn_16_31", tool="obtick synth", cwd=ROOT,
                        capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    for word in ("cells", "area (um^2)", "worst setup slack", "period 1 ns", "obt_dm23_1:",
                 "area no larger: yes", "setup slack no worse: yes", "equivalent: yes"):
        assert word in p.stdout, (word, p.stdout)
    assert (S.OUT / "divn_16_31" / "divn_16_31_kit.v").exists()
    assert (S.OUT / "divn_16_31" / "divn_16_31_obtick.v").exists()
