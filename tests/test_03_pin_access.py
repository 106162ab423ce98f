"""Level 3: the block router's pin access of every cell, in seconds, before the block (stage 08).

Each delivered and pending cell alone between kit sg13g2_inv_1 cells in N, FN, FS and S rows of a small
OpenROAD design (the ihp-sg13g2 platform's tech LEF, make_tracks.tcl and signal routing layers, as the
block), at the 7 Metal2 track phases of one row pair (obtick/pinaccess.py), through the detailed router's
own `pin_access -min_access_points 2`: no DRT-0073, a preferred access point on every connected pin, and
at least pinaccess.MIN_AP access points stored for every signal pin of the cell at every position.
Damaged LEF copies (tests/faults/lef.py, deliberate test bugs) show the check fails: a pin cut to a sliver,
a pin cut to one Via1 cut (one access point in N, exactly two in FN and FS: the limit on both sides), a pin
covered by a Metal2 obstruction.
"""
import pytest

from obtick import build as B
from obtick import cells, flow, pinaccess
from tests.faults import lef as leffault

PA_CELLS = [*cells.CELLS, *cells.PENDING]
ONE = ((0, 0),)                   # one placement per orientation is enough for the damage controls


@pytest.fixture(scope="module")
def pin_access(request):
    """{cell: pinaccess.Result} for the cells whose test_every_pin_has_router_access is selected,
    run side by side; a pending cell is built first (the router reads its own build/<cell>.lef)."""
    names = [it.callspec.params["name"] for it in request.session.items
             if it.originalname == "test_every_pin_has_router_access"]
    for n in names:
        if n not in cells.CELLS:
            B.build(n, progress=lambda m: None)
    return pinaccess.check_all(names)


@pytest.fixture(scope="module")
def div2_lef(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    B.build("obt_div2_1", out=out, progress=lambda m: None)
    return out / "obt_div2_1.lef"


def test_pin_access_covers_every_delivered_and_pending_cell():
    assert set(PA_CELLS) == set(cells.CELLS) | set(cells.PENDING) and len(PA_CELLS) == len(set(PA_CELLS))
    assert pinaccess.lef_of("obt_div2_1") == flow.LEF                      # the block's LEF
    assert set(pinaccess.ORIENTS) == {"N", "FN", "FS", "S"}
    assert pinaccess.MIN_AP == 2 and len(pinaccess.PHASES) == 7


@pytest.mark.parametrize("name", PA_CELLS)
def test_every_pin_has_router_access(pin_access, name):
    """Every signal pin has MIN_AP or more detailed-router access points at every position."""
    r = pin_access[name]
    assert r.ok, r.message()
    pins = list(cells.get(name).pins)
    want = {(o, p) for o in pinaccess.ORIENTS for p in pins}
    assert set(r.aps) == want, f"{name}: pins analysed {sorted(r.aps)}, expected {sorted(want)}"
    assert len(r.counts) == len(want) * len(pinaccess.PHASES)
    assert min(r.aps.values()) >= pinaccess.MIN_AP, r.aps
    assert r.runs == 1


def test_the_access_point_limit_on_both_sides():
    """shortfalls() flags a pin with MIN_AP - 1 access points at one position and not one with MIN_AP."""
    m = pinaccess.MIN_AP
    counts = {("N", 0, "A"): m, ("N", 1, "A"): m - 1, ("FN", 0, "A"): m, ("FN", 1, "A"): m, ("S", 0, "B"): 0}
    assert pinaccess.shortfalls(counts, 2) == [("N", "A", f"{m - 1} at the fewest, 1 of 2 positions"),
                                               ("S", "B", "0 at the fewest, 1 of 2 positions")]
    assert pinaccess.shortfalls({k: m for k in counts}, 2) == []


def test_pin_access_catches_a_pin_cut_to_a_sliver(div2_lef, tmp_path):
    """obt_div2_1's CLK port replaced by a 0.02 um square between Metal2 tracks (no via fits): DRT-0073
    for CLK in every orientation, Q still reached; the same build's undamaged LEF passes."""
    text, sq = leffault.sliver_pin(div2_lef.read_text(), "obt_div2_1", "CLK")
    assert round(sq[2] - sq[0], 3) == 0.02 and text != div2_lef.read_text()
    bad = tmp_path / "sliver.lef"
    bad.write_text(text)
    r = pinaccess.check("obt_div2_1", [bad], phases=ONE)
    assert not r.ok
    msg = r.message()
    assert msg == "obt_div2_1: no access point for CLK in N, FN, FS, S (DRT-0073)", msg
    assert {(m[0], m[2]) for m in r.missing} == {(o, "CLK") for o in pinaccess.ORIENTS}
    assert {p for _, p in r.aps} == {"Q"} and min(r.aps.values()) >= pinaccess.MIN_AP
    # the parser misses no DRT-0073 line of the real log
    raw = [l for l in r.logs[0].splitlines() if "DRT-0073" in l]
    assert len(raw) == 4 and len(pinaccess.parse_log(r.logs[0])) == 4
    good = pinaccess.check("obt_div2_1", [div2_lef], phases=ONE)
    assert good.ok and min(good.aps.values()) >= pinaccess.MIN_AP, good.message()


def test_pin_access_counts_a_pin_cut_to_one_via(div2_lef, tmp_path):
    """CLK cut to one Via1 cut (0.19 um square): the router finds one access point for it in N and FN
    (fails, just past the limit) and exactly MIN_AP in FS and S (pass, at the limit)."""
    text, sq = leffault.sliver_pin(div2_lef.read_text(), "obt_div2_1", "CLK", side=0.19)
    bad = tmp_path / "onevia.lef"
    bad.write_text(text)
    r = pinaccess.check("obt_div2_1", [bad], phases=ONE)
    got = {o: r.counts[(o, 0, "CLK")] for o in pinaccess.ORIENTS}
    assert got == {"N": pinaccess.MIN_AP - 1, "FN": pinaccess.MIN_AP - 1,
                   "FS": pinaccess.MIN_AP, "S": pinaccess.MIN_AP}, got
    assert r.message() == (f"obt_div2_1: fewer than {pinaccess.MIN_AP} access points for CLK in N, FN "
                           f"(1 at the fewest, 1 of 1 positions)"), r.message()


def test_pin_access_catches_a_pin_covered_by_an_obstruction(div2_lef, tmp_path):
    """A Metal2 obstruction over every Metal1 rectangle of CLK: no access point in any orientation."""
    bad = tmp_path / "covered.lef"
    bad.write_text(leffault.cover_pin(div2_lef.read_text(), "obt_div2_1", "CLK"))
    r = pinaccess.check("obt_div2_1", [bad], phases=ONE)
    assert r.message() == "obt_div2_1: no access point for CLK in N, FN, FS, S (DRT-0073)", r.message()


def test_pin_access_log_parser_reads_every_drt_0073_line():
    log = ("[INFO DRT-0165] Start pin access.\n"
           "[ERROR DRT-0073] No access point for u_N_0/MODIN (obt_dm23_1__N_0).\n"
           "[INFO DRT-0078]   Complete 12 pins.\n"
           "some text [ERROR DRT-0073] No access point for il_FS_0/A.\n"
           "[ERROR DRT-0073] No access point for u_S_0/P (obt_dm23_1__S_0).")
    assert pinaccess.parse_log(log) == [("u_N_0", "MODIN"), ("il_FS_0", "A"), ("u_S_0", "P")]
    assert pinaccess.parse_log("[INFO DRT-0166] Complete pin access.\n") == []
    with pytest.raises(pinaccess.PinAccessError, match="unreadable DRT-0073"):
        pinaccess.parse_log("[ERROR DRT-0073] No access point.\n")
    r = pinaccess.Result("obt_x_1", [], missing=[(o, f"u_{o}_0", "A", "DRT-0073") for o in ("S", "N")])
    assert r.message() == "obt_x_1: no access point for A in N, S (DRT-0073)"


def test_each_position_has_its_own_macro_copy(div2_lef):
    """The access points are stored per master pin: every placed cell instance has its own copy of the
    macro (same geometry, renamed), so one position's count is not mixed with another's."""
    d = pinaccess.design("obt_div2_1", div2_lef)
    assert len(set(d.masters.values())) == len(d.masters) == len(pinaccess.ORIENTS) * len(pinaccess.PHASES)
    text = pinaccess.copy_macros(div2_lef.read_text(), "obt_div2_1", sorted(d.masters.values()))
    ms = pinaccess.macros(text)
    assert set(ms) == set(d.masters.values())
    assert all(m["size"] == pinaccess.macros(div2_lef.read_text())["obt_div2_1"]["size"] for m in ms.values())
    body = lambda t, n: t.split(f"MACRO {n}\n", 1)[1].split(f"END {n}\n", 1)[0].replace(n, "X")
    one = sorted(d.masters.values())[0]
    assert body(text, one) == body(div2_lef.read_text(), "obt_div2_1")
