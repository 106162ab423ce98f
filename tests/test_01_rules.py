"""Level 1: the rule table and the layer map agree with the kit's own files."""
from obtick import layers, rules


def test_rule_table_matches_kit_rule_values():
    assert rules.compare_with_kit() == []


def test_rule_check_catches_a_wrong_value():
    bad = dict(rules.RULES)
    bad["M1.b"] = (0.17, bad["M1.b"][1])
    assert any("M1.b" in m for m in rules.compare_with_kit(bad))


def test_every_rule_carries_its_kit_name_and_text():
    for name, (value, text) in rules.RULES.items():
        assert "." in name or name == "grid"
        assert text and value >= 0


def section_problems(sections=None):
    """Disagreements of rules.SECTIONS (or `sections`) with the kit: each rule's section must be a section
    of the kit's layout rules -- the kit's DRC decks keep one file per section, named by its number and
    layer (5_5_activ.drc) -- and where the kit's rule list (its DRC docs, main_rules.md) names the rule, it
    gives the same section number."""
    import os
    import re
    from pathlib import Path
    sections = rules.SECTIONS if sections is None else sections
    drc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    decks = {".".join(f.stem.split("_", 2)[:2]): f.stem.split("_", 2)[2]
             for f in (drc / "rule_decks").glob("*/*.drc") if re.match(r"\d+_\d+_", f.stem)}
    listed = {m.group(1): m.group(2) for m in re.finditer(r"^\|([\w.]+)\s*\|\s*(\d+\.\d+)\.\s",
                                                           (drc / "docs" / "main_rules.md").read_text(), re.M)}
    out, seen = [], 0
    for name in rules.RULES:
        n, title = sections[name.split(".")[0]]
        if decks.get(n) != re.sub(r"\W", "", title).lower():
            out.append(f"{name}: section {n} {title} is no section of the kit's decks ({decks.get(n)})")
        if name in listed:
            seen += 1
            if listed[name] != n:
                out.append(f"{name}: section {n}, the kit's rule list says {listed[name]}")
    return out if seen >= 10 else out + [f"only {seen} rules found in the kit's rule list"]


def test_every_rule_cites_the_section_of_the_kit_layout_rules_that_defines_it():
    assert section_problems() == []
    assert rules.cite("Act.c") == f"{rules.DOCUMENT}, 5.5 Activ, rule Act.c"
    assert any("Act.a" in m for m in section_problems(dict(rules.SECTIONS, Act=("5.8", "GatPoly"))))
    assert any("M1.a" in m for m in section_problems(dict(rules.SECTIONS, M1=("5.16", "Metal2"))))


def test_layer_map_matches_kit_lyp():
    assert layers.compare_with_kit() == []
    wrong = dict(layers.LAYERS, prBoundary=(189, 0))
    assert any("prBoundary" in m for m in layers.compare_with_kit(wrong))


# -- the specification (spec/obtick.toml, obtick/spec.py) ------------------------------------------------
import json  # noqa: E402
import os  # noqa: E402
import re  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import tomllib  # noqa: E402
from pathlib import Path  # noqa: E402

import pytest  # noqa: E402

from obtick import spec  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def _leaves(node, prefix=""):
    for k, v in node.items():
        key = f"{prefix}{k}"
        if isinstance(v, dict):
            yield from _leaves(v, key + ".")
        else:
            yield key


def test_every_value_of_the_specification_is_read_by_the_code():
    """Each value of spec/obtick.toml is read (spec.get of it or of the table that holds it) by obtick/,
    tools/ or a test file (tests/test_*.py): the file holds nothing that judges nothing."""
    code = "".join(p.read_text() for d in ("obtick", "tools") for p in (ROOT / d).rglob("*.py"))
    code += "".join(p.read_text() for p in (ROOT / "tests").glob("test_*.py") if p.name != "test_01_rules.py")
    read = set(re.findall(r'spec\.get\("([\w.]+)"\)', code))
    unread = [k for k in _leaves(spec.data()) if not any(k == r or k.startswith(r + ".") for r in read)]
    assert read and not unread, unread
    for r in read:
        spec.get(r)                          # every key the code reads is in the file


def test_a_missing_value_or_file_is_one_error_naming_it(tmp_path, monkeypatch):
    with pytest.raises(spec.SpecError, match="has no 'block.nokey'"):
        spec.get("block.nokey")
    monkeypatch.setenv("OBTICK_SPEC", str(tmp_path / "gone.toml"))
    with pytest.raises(spec.SpecError, match="does not exist"):
        spec.get("ci.budget_s")
    (tmp_path / "bad.toml").write_text("[ci\nbudget_s = 1\n")
    monkeypatch.setenv("OBTICK_SPEC", str(tmp_path / "bad.toml"))
    with pytest.raises(spec.SpecError, match="does not parse"):
        spec.get("ci.budget_s")


def test_the_flow_files_state_the_specifications_block():
    """The committed SDC (flow/constraint.sdc) and flow config give the specification's clock period,
    I/O delay, output load, derates (none while both are 1.0) and sign-off corners."""
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    assert f"set clk_period {spec.get('block.clock_period_ns')}\n" in sdc
    assert f"set io_delay [expr $clk_period * {spec.get('block.io_delay_of_period')}]\n" in sdc
    assert f"set_load {spec.get('block.output_load_pf')} [all_outputs]\n" in sdc
    derates = re.findall(r"^set_timing_derate -(early|late) (\S+)$", sdc, re.M)
    want = [(e, str(spec.get(f"block.derate_{e}"))) for e in ("early", "late")]
    assert derates == ([] if all(v == "1.0" for _, v in want) else want), derates
    cfg = (ROOT / "flow" / "config.mk").read_text()
    assert re.search(r"^export CORNERS = (.*)$", cfg, re.M).group(1).split() == spec.get("block.sta_corners")
    assert set(spec.get("block.sta_corners")) <= set(spec.get("block.corner_rc")), "a sign-off corner has no RC"


# One changed value of each kind, in a copy of the specification: (key, new value, the code that judges
# with it, printing its verdict as JSON).  Each verdict must differ from the one with the file as it is.
# (_TARGET_DATA's energies, relative to the kit flop's, are obt_div2_1's at slow: 0.70x in all, the clock pins
# 0.16 / 0.074 of the kit flop's total; targets.energy_ratio_max 0.65 turns its 'met' at 0.75 into 'not met'.)
_TARGET_DATA = ('data = {"ref_area": 1.0, "area": %(area)s, "corners": {"%(c)s": {"obt_div2_1": {"fmax": {"fmax": 1.4e9}, '
                '"energy": {"energy": 0.7, "energy_clock": 0.16}}, "obt_div2_2": {"fmax": {"fmax": 1.4e9}, "fmax_4x": {"fmax": 1.4e9}}, '
                '"obt_tspc2_1": {"minclk": {"ok": True, "stated": 60e6}}, "obt_dm23_1": {"chain_fmax": {"ratio": 1.25}}, '
                '"sg13g2_dfrbp_1": {"fmax": {"fmax": 1e9}, "energy": {"energy": 1.0, "energy_clock": 0.074}}}}}\n')
_TARGETS = ("from obtick.benches import report as R\n" + _TARGET_DATA % {"area": 0.7, "c": "slow"} +
            "print(json.dumps({c: R.targets(c, data) for c in ('obt_div2_1', 'obt_div2_2', 'obt_tspc2_1', 'obt_dm23_1')}))")
# the comparison with the kit buffer: every figure 100 ps at every corner, the cell's slow delay rise d ps
_KIT = ("from obtick.benches import function as F\nkit = {c: {**{f: 100e-12 for f in F.KIT_FIGURES}, 'cin_rise': 5e-15, "
        "'cin_fall': 5e-15} for c in ('slow', 'typ')}\nme = {c: dict(kit[c]) for c in kit}\n"
        "me['slow']['delay_rise'] = %(d)s * 1e-12\nme['slow']['cin_rise'] = me['slow']['cin_fall'] = %(cin)s * 1e-15\n"
        "print(json.dumps(F.kit_problems(me, kit, %(area)s, 10.0)))")
CHANGES = [
    ("targets.family.obt_div2.fmax_ratio_min", 1.3, _TARGETS),
    ("targets.family.obt_div2.area_ratio_max", 0.8, _TARGETS),
    ("targets.family.obt_div2.energy_ratio_max", 0.65, _TARGETS),
    ("targets.family.obt_tspc2.fmin_hz_max", 70e6, _TARGETS),
    ("targets.family.obt_dm23.chain_ratio_min", 1.2, _TARGETS),
    ("targets.drive_loads.obt_div2_2", 2, _TARGETS),
    ("targets.corner", "typ", _TARGETS),
    ("function.swing_hi_vdd", 0.8,
     "import numpy as np\nfrom obtick.benches import criterion\nt = np.linspace(0, 10e-9, 10001)\n"
     "q = np.where(np.sin(2 * np.pi * t / 1e-9) > 0, 0.85 * 1.2, 0.05 * 1.2)\n"
     "print(json.dumps(criterion.square(t, q, 1.2, 1e-9, 1e-9, 9e-9)))"),
    ("function.swing_lo_vdd", 0.2,
     "import numpy as np\nfrom obtick.benches import criterion\nt = np.linspace(0, 10e-9, 10001)\n"
     "q = np.where(np.sin(2 * np.pi * t / 1e-9) > 0, 1.2, 0.15 * 1.2)\n"
     "print(json.dumps(criterion.square(t, q, 1.2, 1e-9, 1e-9, 9e-9)))"),
    ("drivers.balance_delay_max", 0.2,
     "from obtick.benches import function as F\nprint(json.dumps(F.balance_problems(50e-12, 44e-12, 60e-12, 60e-12)))"),
    ("drivers.balance_slew_max", 0.2,
     "from obtick.benches import function as F\nprint(json.dumps(F.balance_problems(50e-12, 50e-12, 80e-12, 67e-12)))"),
    ("drivers.kit.area_ratio_max", 1.2, _KIT % {"area": 11.0, "d": 100, "cin": 5}),
    ("drivers.kit.cin_ratio_max", 1.2, _KIT % {"area": 10.0, "d": 100, "cin": 5.5}),
    ("drivers.kit.edge_ratio_max", 1.1, _KIT % {"area": 10.0, "d": 105, "cin": 5}),
    ("drivers.kit.corners", ["typ"], _KIT % {"area": 10.0, "d": 105, "cin": 5}),
    ("drivers.kit.families", ["obt_ckinv"],
     "from obtick.benches import celldata\nprint(json.dumps([celldata.beside_kit(c) for c in ('obt_divbuf_4', 'obt_ckinv_1')]))"),
    ("drivers.load_f.obt_divbuf_4", 10e-15,
     "from obtick.benches import celldata\nprint(json.dumps(celldata.BUFFER_LOAD))"),
    ("receiver.bias_tol_v", 0.05,
     "from obtick.benches import function as F\nprint(json.dumps(F.bias_problems('typ', 0.64, 0.64, 0.60)))"),
    ("receiver.vm_tol_v", 0.02,
     "from obtick.benches import function as F\nprint(json.dumps(F.bias_problems('slow', 0.61, 0.60, 0.0)))"),
    ("receiver.bias_corner", "slow",
     "from obtick.benches import function as F\nprint(json.dumps(F.bias_problems('typ', 0.64, 0.64, 0.60)))"),
    ("receiver.fmin_hz", 20e6,
     "from obtick.benches import function as F\nprint(json.dumps(F.receiver_points('obt_ckrx_1')))"),
    ("liberty.pushout_max", 0.15,
     "from obtick.charlib import char\nref = {'Q': [(2.0, 'rise')]}\ntest = {'Q': [(2.12, 'rise')]}\n"
     "print(json.dumps(char.same_behaviour(test, ref, 0.0, [1.0], [1.0])))"),
    ("liberty.resim_tol", 0.2,
     "from obtick import libreport as LR\nprint(json.dumps(LR.disagreements([('c', None, 'rise', 1.15, 1.0)])))"),
    ("liberty.sta_point.slew_ns", 0.3, "from obtick import libreport as LR\nprint(json.dumps(LR.POINT))"),
    ("liberty.sta_point.load_pf", 0.06, "from obtick import libreport as LR\nprint(json.dumps(LR.POINT))"),
    ("liberty.smooth_max", 0.0,
     "from obtick import corners, libcompare as LC, libkit, liberty as LB\nc = corners.get('typ')\n"
     "print(json.dumps(len(LC.rough_entries(LB.lib_path(c).read_text(), libkit.axes(c))) > 0))"),
    ("liberty.one_core_corner_s_max", 900,
     "from obtick import liberty as LB\nprint(json.dumps(LB.ONE_CORE_TARGET_S))"),
    ("liberty.point_budget_full.typ", 1_000_000,
     "from obtick import liberty as LB\nprint(json.dumps(LB.point_budget_failures('typ', LB.made_line("
     "LB.lib_path(LB.corners.get('typ')).read_text()), 'full')))"),
    ("liberty.point_budget_seeded.slow", 1_000_000,
     "from obtick import liberty as LB\nprint(json.dumps(LB.point_budget_failures('slow', "
     "f'{LB.ONE_RUN} (14 cells, 9 ngspice runs, 1068433 time points)', 'seeded')))"),
    ("liberty.restart_delay_ns", 0.004,
     "import sys\nsys.path.insert(0, 'tests')\nimport test_07_engine as E\nprint(json.dumps(E.RESTART_TOL))"),
    ("liberty.restart_transition_ns", 0.004,
     "import sys\nsys.path.insert(0, 'tests')\nimport test_07_engine as E\nprint(json.dumps(E.RESTART_TOL))"),
    ("liberty.restart_energy_rel", 0.03,
     "import sys\nsys.path.insert(0, 'tests')\nimport test_07_engine as E\nprint(json.dumps(E.RESTART_TOL))"),
    ("block.clock_period_ns", 2.0, "from obtick import flow\nprint(json.dumps(flow.render_sdc(flow.plan())))"),
    ("block.io_delay_of_period", 0.3, "from obtick import flow\nprint(json.dumps(flow.render_sdc(flow.plan())))"),
    ("block.output_load_pf", 0.02, "from obtick import flow\nprint(json.dumps(flow.render_sdc(flow.plan())))"),
    ("block.derate_late", 1.05, "from obtick import flow\nprint(json.dumps(flow.render_sdc(flow.plan())))"),
    ("block.derate_early", 0.95, "from obtick import flow\nprint(json.dumps(flow.render_sdc(flow.plan())))"),
    ("block.slack_min_ns", 0.05,
     "from obtick import flow\nprint(json.dumps(flow.slack_problems('slow', {'wns_setup': 0.5, 'wns_hold': 0.023})))"),
    ("block.sta_corners", ["typ", "slow", "fast"], "from obtick import flow\nprint(json.dumps(flow.STA_CORNERS))"),
    ("block.corner_rc.slow", "6_final_slow.spef",
     "from obtick import flow\nclass R: results = flow.Path('r')\nprint(json.dumps(str(flow.spef_of(R, 'slow'))))"),
    ("ci.budget_s", 1000,
     "import importlib.util\ns = importlib.util.spec_from_file_location('ci', 'tools/ci_stages.py')\n"
     "m = importlib.util.module_from_spec(s); s.loader.exec_module(m)\n"
     "print(json.dumps(m.budget_problem([{'start': 0.0, 'end': 1500.0}])))"),
    ("ci.two_core_target_s", 2000,
     "import importlib.util\ns = importlib.util.spec_from_file_location('ci', 'tools/ci_stages.py')\n"
     "m = importlib.util.module_from_spec(s); s.loader.exec_module(m)\nprint(json.dumps(m.TARGET_2_CORES_S))"),
]


def _set(text, key, value):
    """The TOML text with the value at dotted `key` replaced (a line `name = value` in its table, or an
    inline table's field)."""
    data = tomllib.loads(text)
    node = data
    *path, last = key.split(".")
    for p in path:
        node = node[p]
    node[last] = value
    return data


def _dump(data):
    """TOML text of nested dicts of numbers, strings and lists (what spec/obtick.toml holds)."""
    def val(v):
        if isinstance(v, str):
            return json.dumps(v)
        if isinstance(v, bool):
            return "true" if v else "false"
        if isinstance(v, list):
            return "[" + ", ".join(val(x) for x in v) + "]"
        return repr(v)
    out = []

    def table(node, name):
        flat = {k: v for k, v in node.items() if not isinstance(v, dict)}
        if name and flat:
            out.append(f"[{name}]")
        out.extend(f"{k} = {val(v)}" for k, v in flat.items())
        for k, v in node.items():
            if isinstance(v, dict):
                table(v, f"{name}.{k}" if name else k)
    table(data, "")
    return "\n".join(out) + "\n"


def _verdict(code, spec_file):
    env = dict(os.environ, OBTICK_SPEC=str(spec_file), PYTHONPATH=str(ROOT))
    p = subprocess.run([sys.executable, "-c", "import json\n" + code], cwd=ROOT, env=env, capture_output=True,
                       text=True, timeout=300)
    assert p.returncode == 0, p.stderr[-2000:]
    return json.loads(p.stdout.strip().splitlines()[-1])


def test_the_copy_of_the_specification_reads_as_the_file(tmp_path):
    """The test's own TOML writer gives back the same values (so a changed copy differs in one value only)."""
    data = tomllib.loads(spec.path().read_text())
    assert tomllib.loads(_dump(data)) == data


@pytest.mark.parametrize("key,value,code", CHANGES, ids=[c[0] for c in CHANGES])
def test_one_changed_value_changes_the_verdict_that_uses_it(key, value, code, tmp_path):
    """A copy of the specification with one value changed: the check that reads it gives another verdict
    on the same made-up inputs (so the value is read from the file, and read by that check)."""
    same, changed = tmp_path / "same.toml", tmp_path / "changed.toml"
    data = tomllib.loads(spec.path().read_text())
    same.write_text(_dump(data))
    changed.write_text(_dump(_set(spec.path().read_text(), key, value)))
    a, b = _verdict(code, same), _verdict(code, changed)
    assert a != b, (key, a)


def _kind(key):
    """What a value is: a family target by its name (fmax_ratio_min of any family), a field of a table
    keyed by cell or corner by its table, any other value by its key."""
    parts = key.split(".")
    if parts[:2] == ["targets", "family"]:
        return "targets.family.*." + parts[-1]
    if parts[-2] in ("drive_loads", "load_f", "corner_rc", "point_budget_full",
                     "point_budget_seeded"):
        return ".".join(parts[:-1])
    return key


def test_every_kind_of_value_has_a_changed_copy():
    """Every kind of value of the specification (_kind) is changed by a case of CHANGES."""
    changed = {_kind(k) for k, _, _ in CHANGES}
    missing = sorted({_kind(k) for k in _leaves(spec.data())} - changed)
    assert not missing, missing
    assert _kind("targets.family.obt_tspc2r.fmin_hz_max") == _kind("targets.family.obt_tspc2.fmin_hz_max")
