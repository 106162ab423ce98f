"""obt_div2_<drive>: fully static divide-by-2 on template v2, Q toggles on every rising CLK edge.

Schematic (20 devices for drive 1; the stage names are the keys of Sizing):
  ck  clock inverter CLK -> CKB (the cell's only local clock);
  mt  master transmission gate D -> MN, on while CLK is low (NMOS gate CKB, PMOS gate CLK);
  mi  master inverter MN -> MB;
  mk  master keeper, a clocked inverter MB -> MN on while CLK is high (clock devices at the supplies);
  st  slave transmission gate MB -> SN, on while CLK is high (NMOS gate CLK, PMOS gate CKB);
  si  slave inverter SN -> SB;
  sk  slave keeper, a transmission gate D <-> SN on while CLK is low: D = !SB = SN while the slave holds,
      so the loop's own inverter pair SN -> SB -> D keeps SN (no clocked inverter needed);
  di  inverter SB -> D, which feeds the master and the slave keeper;
  qi  output inverter SN -> Q (drive 1);
  for drive 2 and 4 the output is buffered off the loop instead: qa an inverter SB -> QB, then qi the
  output inverter QB -> Q in `drive` fingers (Q = SB = !SN either way), so that the loop carries one
  small gate whatever the drive.
Every node is driven, or held by a keeper, in both clock phases, so the state holds with the clock stopped
high or low (the static test).  Why this schematic: the schematic study of the shared notes (static divide-
by-2 study: a TG master-slave with one local clock inverter, a clocked-inverter master keeper and a TG slave
keeper, about 17 sites), beside the clocked-inverter slave of the first version (1.53 GHz at slow extracted).

Layout: the stick rows of ROWS name each gate's stage ("[CLK:mt]": the gate is on net CLK, its width is the
stage mt's, the NMOS width in the N row and the PMOS width in the P row), so the column order and the sizes
are separate data.  Every column has one gate net (no split gate): each PMOS on CLK / CKB is paired with an
NMOS on the same clock.  The rows were found by an annealed column search with the channel router
(tools/place_search.py anneal, split gates weighted out) on the fewest-track template the sizes allow.
The sizes are the result of tools/size_div2.py (a search on the Magic-extracted cell at the specification's
target corner); the run that chose them is named beside SIZES.  Every stage of drive 1 sits at the 4-track
band (N 0.5 / P 0.7 um) or below: the band, not the search, bounds its fclk,max.  Measured beside it
(2026-12-19, slow, extracted, size_div2's bench): a second finger on mi and on di (rows found the same way,
18 sites) reached 2.107 GHz = 1.305x the kit toggle flop, at 0.62x its area and 0.775x its energy, past the
specification's 0.6x and 0.75x; with only one of the two fingered, no rows routed (12 anneals each).
The hand-written schematics
(cells/cdl/obt_div2_<drive>.cdl) hold the same devices.
"""
import re
from dataclasses import asdict, dataclass, field, fields

from ..celldef import CellDef

STAGES = ("ck", "mt", "mi", "mk", "st", "si", "sk", "di", "qi", "qa")


@dataclass(frozen=True)
class Sizing:
    """Each stage's (NMOS, PMOS) width in um; a keeper's or a clocked stack's width is each device's."""
    ck: tuple
    mt: tuple
    mi: tuple
    mk: tuple
    st: tuple
    si: tuple
    sk: tuple
    di: tuple
    qi: tuple
    qa: tuple = None          # drive 2 and 4: the inverter SB -> QB before the output fingers
    route: dict = field(default_factory=dict, hash=False, compare=False)   # router settings (router.route)

    def widths(self) -> dict:
        return {f.name: tuple(getattr(self, f.name)) for f in fields(self)
                if f.name != "route" and getattr(self, f.name) is not None}


# Stick rows per drive: "[NET:stage]" is a gate on NET of the stage's width (N row: NMOS, P row: PMOS).
ROWS = {
    1: ("MB [MN:mi] VDD [CLK:ck] CKB | D [CLK:mt] MN [MB:mk] pk [CKB:mk] VDD [SB:di] D | MB [CKB:st] SN [CLK:sk] D"
        " | SB [SN:si] VDD [SN:qi] Q",
        "MB [MN:mi] VSS [CLK:ck] CKB | VSS [CLK:mk] nk [MB:mk] MN [CKB:mt] D [SB:di] VSS | D [CKB:sk] SN [CLK:st] MB"
        " | SB [SN:si] VSS [SN:qi] Q"),
    2: ("QB [SB:qa] VDD [QB:qi] Q [QB:qi] VDD [SN:si] SB | MB [CKB:st] SN [CLK:sk] D | D [SB:di] VDD [CKB:mk] pk"
        " [MB:mk] MN [CLK:mt] D | CKB [CLK:ck] VDD [MN:mi] MB",
        "QB [SB:qa] VSS [QB:qi] Q [QB:qi] VSS [SN:si] SB | D [CKB:sk] SN [CLK:st] MB | VSS [SB:di] D [CKB:mt] MN"
        " [MB:mk] nk [CLK:mk] VSS | CKB [CLK:ck] VSS [MN:mi] MB"),
    4: ("CKB [CLK:ck] VDD [MN:mi] MB | VDD [CKB:mk] pk [MB:mk] MN [CLK:mt] D | MB [CKB:st] SN [CLK:sk] D | D [SB:di]"
        " VDD [SN:si] SB | QB [SB:qa] VDD [QB:qi] Q [QB:qi] VDD [QB:qi] Q [QB:qi] VDD",
        "CKB [CLK:ck] VSS [MN:mi] MB | D [CKB:mt] MN [MB:mk] nk [CLK:mk] VSS | D [CKB:sk] SN [CLK:st] MB | D [SB:di]"
        " VSS [SN:si] SB | QB [SB:qa] VSS [QB:qi] Q [QB:qi] VSS [QB:qi] Q [QB:qi] VSS"),
}
# the channel tracks the rows are routed on (a sizing whose bands leave fewer is refused), and the router
# settings that route them (obtick/router.py route(): negotiated mode, Metal2 allowed along every level)
TRACKS = 4
ROUTE = {"greedy_tries": 0, "tries": 100, "rounds": 40, "seed": 1, "m2_levels": [-1, 0, 1, 2, 3, 4]}

# Chosen by tools/size_div2.py (SIZES_RUN names each run).  Drive 1 from the routed draft, every stage at the
# 4-track band, N 0.5 / P 0.7 um: the keepers down to the search's narrowest finger, the output inverter
# narrower; no stage could grow past the band.  Drives 2 and 4 from drive 1's core.  Figures: reports/.
SIZES = {
    1: Sizing(ck=(0.5, 0.7), mt=(0.5, 0.7), mi=(0.5, 0.7), mk=(0.3, 0.3), st=(0.5, 0.7), si=(0.5, 0.7),
              sk=(0.3, 0.3), di=(0.5, 0.7), qi=(0.42, 0.59)),
    2: Sizing(ck=(0.5, 0.59), mt=(0.5, 0.7), mi=(0.5, 0.7), mk=(0.3, 0.3), st=(0.5, 0.7), si=(0.5, 0.7),
              sk=(0.3, 0.3), di=(0.5, 0.7), qi=(0.5, 0.7), qa=(0.42, 0.59)),
    4: Sizing(ck=(0.5, 0.59), mt=(0.5, 0.7), mi=(0.5, 0.7), mk=(0.3, 0.3), st=(0.5, 0.7), si=(0.5, 0.7),
              sk=(0.3, 0.3), di=(0.5, 0.7), qi=(0.5, 0.7), qa=(0.5, 0.7)),
}
SIZES_RUN = {1: "tools/size_div2.py 1 --jobs 4, 2026-12-19",
             2: "tools/size_div2.py 2 --jobs 3 --steps 0.16 --start <drive 1's sizing, qi 0.5/0.7, qa 0.42/0.59>,"
                " 2026-12-19, stopped after its first round (a walk toward the energy target: no sizing met it)",
             4: "tools/size_div2.py 4 --jobs 3 --steps 0.16 --start <drive 1's sizing, qi and qa 0.5/0.7>,"
                " 2026-12-19, stopped after its first round (a walk toward the energy target: no sizing met it)"}


def rows(drive: int, s: Sizing):
    """(P row, N row) of the drive's stick rows with every stage tag replaced by its width."""
    w = s.widths()

    def fill(row, k):
        def sub(m):
            net, tag = m.group(1), m.group(2)
            if tag not in w:
                raise ValueError(f"obt_div2_{drive}: the rows name stage '{tag}', which Sizing does not have")
            return f"[{net}:{w[tag][k]:g}]"
        return re.sub(r"\[(\w+):(\w+)\]", sub, row)
    p, n = ROWS[drive]
    return fill(p, 1), fill(n, 0)


def div2(drive: int, s: Sizing = None) -> CellDef:
    s = s or SIZES[drive]
    p, n = rows(drive, s)
    route = s.route or ROUTE
    return CellDef(
        name=f"obt_div2_{drive}", p_row=p, n_row=n,
        pins={"Q": "output", "CLK": "input"},
        cdl=f"obt_div2_{drive}.cdl", verilog="div2.v.j2",
        doc="static master-slave divide-by-2, Q toggles on rising CLK",
        params={"drive": drive, "tracks": TRACKS, "sizing": {k: list(v) for k, v in s.widths().items()}, "route": dict(route)},
    )


CELLS = [div2(d) for d in sorted(SIZES)]
