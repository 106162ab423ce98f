"""The obtick cell template: the vertical stack every cell shares, derived from the rule table.

Cells sit in the kit's 3.78 um rows (CoreSite 0.48 x 3.78).  From bottom to top:
VSS rail + p+ substrate tie | NMOS row | routing channel (Metal1 tracks, poly contacts) |
PMOS row | n+ well tie + VDD rail.  The frame (rails, ties, NWell, pSD) is the same in every
cell, so that it abuts the kit's cells; the channel and the two device bands are chosen per
cell (template(), of(): template v2; a cell without device widths keeps template v1, the
5-track channel).  All numbers are computed from rules.py so that a rule change moves the
template, not a hand-edited number.
"""
from dataclasses import dataclass

from .rules import r

SITE_W = 0.48                 # CoreSite width (kit LEF)
CELL_H = 3.78                 # CoreSite height (kit LEF)
RAIL_HW = 0.22                # half width of the 0.44 um Metal1 rails (kit cells)
TIE_HW = 0.15                 # half height of the tie Activ strips (kit cells)
TIE_CONT_X0, TIE_CONT_PITCH = 0.16, 0.48   # tie contacts, as in the kit cells

CNT = r("Cnt.a")
GATE_L = r("Gat.a")

# --- device rows ------------------------------------------------------------
PSD_TIE_HW = 0.18             # pSD over the VSS tie strip (kit cells)
PSD_Y0, PSD_Y1, PSD_X_OUT = 1.76, 3.60, 0.07     # PMOS pSD (kit cells)
NWELL_Y0 = 1.75              # NWell bottom edge (kit cells)
NWELL_X_OUT = 0.24            # NWell past the cell's left/right edges (kit cells)
NWELL_TOP = round(CELL_H + 0.39, 3)
# NMOS gates keep pSD.j from the tie pSD; PMOS gates are enclosed by pSD.i.
N_ACT_BOT = round(PSD_TIE_HW + r("pSD.j"), 3)                     # 0.48
P_ACT_TOP = round(PSD_Y1 - r("pSD.i"), 3)                         # 3.30

# Diffusion contacts: the first of each source/drain held against the rail-side Activ edge.
N_CONT_Y0 = round(N_ACT_BOT + r("Cnt.c"), 3)
P_CONT_Y1 = round(P_ACT_TOP - r("Cnt.c"), 3)

# Metal1 pad on a diffusion contact, also a Via1 landing: 0.30 x 0.30 meets M1.d
# (0.09 um2), covers a Via1 with V1.c1 on every side, and is not wider than M1.e_w.
PAD_W = 0.30
PAD_H = 0.30
N_VIA_Y = round(N_CONT_Y0 - r("M1.c1") + PAD_H / 2, 3)
P_VIA_Y = round(P_CONT_Y1 + r("M1.c1") - PAD_H / 2, 3)

# --- routing channel and device bands (per cell: template()) ------------------
TRACK_W = round(r("V1.a") + 2 * r("V1.c"), 3)              # 0.21: a Via1 fits with V1.c
TRACK_PITCH = round(TRACK_W + r("M1.b"), 3)                # 0.39
# lowest / highest channel track whose Metal1 keeps M1.b from the diffusion-pad rows
TRACK_LO = round(N_VIA_Y + PAD_H / 2 + r("M1.b") + TRACK_W / 2, 3)
TRACK_HI = round(P_VIA_Y - PAD_H / 2 - r("M1.b") - TRACK_W / 2, 3)
# a poly contact on a track keeps Cnt.e from the Activ of both rows
PCONT_TO_ACT = round(CNT / 2 + r("Cnt.e"), 3)              # 0.22
LEVEL_N = -1                                               # router level of the NMOS pad row


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    """The vertical stack of one cell: its channel tracks and its two device bands.

    n_act_top / p_act_bot are the channel-side Activ edges of the widest NMOS / PMOS the cell
    draws (every device grows from the rail-side edge N_ACT_BOT / P_ACT_TOP); n_w / p_w the
    band widths; track_y the channel tracks (router levels 0 .. tracks-1; LEVEL_N and level_p
    are the diffusion-pad rows)."""
    tracks: int
    n_w: float
    p_w: float
    track_y: tuple
    n_act_top: float
    p_act_bot: float

    @property
    def level_p(self):
        return self.tracks

    def level_y(self, lv):
        if lv == LEVEL_N:
            return N_VIA_Y
        if lv == self.level_p:
            return P_VIA_Y
        return self.track_y[lv]


def _snap(v):
    g = r("grid")
    return round(round(v / g) * g, 3)


def template(tracks=5, n_w=None, p_w=None) -> Template:
    """The template of a cell with `tracks` channel tracks.

    Without widths (template v1, every cell before v2): the tracks are packed from the NMOS pad
    row up and each band is what is left between its pad row and the channel (NMOS 0.385, PMOS
    0.435 um with 5 tracks).  With widths (template v2): the bands are the cell's widest NMOS
    and PMOS and the tracks sit centred in what is left between them; a TemplateError (one line)
    where the tracks do not fit or a band crosses a well or implant edge."""
    if tracks < 1:
        raise TemplateError(f"a cell needs at least 1 channel track, got {tracks}")
    need = (tracks - 1) * TRACK_PITCH
    if n_w is None and p_w is None:
        y0 = TRACK_LO
        n_top = round(y0 - PCONT_TO_ACT, 3)
        p_bot = round(y0 + need + PCONT_TO_ACT, 3)
    else:
        if n_w is None or p_w is None:
            raise TemplateError("template v2 needs both the NMOS and the PMOS band width")
        n_top, p_bot = round(N_ACT_BOT + n_w, 3), round(P_ACT_TOP - p_w, 3)
        lo = max(TRACK_LO, n_top + PCONT_TO_ACT)
        hi = min(TRACK_HI, p_bot - PCONT_TO_ACT)
        if hi - lo < need - 1e-9:
            raise TemplateError(f"{tracks} channel tracks need {need + 2 * PCONT_TO_ACT:.3f} um between "
                                f"NMOS {n_w:g} um and PMOS {p_w:g} um; the rows leave "
                                f"{hi - lo + 2 * PCONT_TO_ACT:.3f} um")
        y0 = _snap(lo + (hi - lo - need) / 2)
    n_w, p_w = round(n_top - N_ACT_BOT, 3), round(P_ACT_TOP - p_bot, 3)
    for ok, what in ((n_w >= r("Act.a") - 1e-9, f"NMOS band {n_w:g} um below Act.a"),
                     (p_w >= r("Act.a") - 1e-9, f"PMOS band {p_w:g} um below Act.a"),
                     (NWELL_Y0 - n_top >= r("NW.d") - 1e-9, f"NMOS band to {n_top:g} um breaks NW.d"),
                     (PSD_Y0 - n_top >= r("pSD.j") - 1e-9, f"NMOS band to {n_top:g} um breaks pSD.j"),
                     (p_bot - NWELL_Y0 >= r("NW.c") - 1e-9, f"PMOS band from {p_bot:g} um breaks NW.c"),
                     (p_bot - PSD_Y0 >= r("pSD.i") - 1e-9, f"PMOS band from {p_bot:g} um breaks pSD.i")):
        if not ok:
            raise TemplateError(what)
    ys = tuple(round(y0 + k * TRACK_PITCH, 3) for k in range(tracks))
    return Template(tracks, n_w, p_w, ys, n_top, p_bot)


# template v1: the 5-track channel of every cell drawn before template v2
V1 = template(5)
N_TRACKS = V1.tracks
TRACK_Y0 = V1.track_y[0]
TRACKS = list(V1.track_y)
N_ACT_TOP, P_ACT_BOT = V1.n_act_top, V1.p_act_bot
N_W, P_W = V1.n_w, V1.p_w
assert P_VIA_Y - PAD_H / 2 - r("M1.b") >= TRACKS[-1] + TRACK_W / 2 - 1e-9
assert N_VIA_Y - PAD_H / 2 - r("M1.b") >= RAIL_HW - 1e-9
assert P_VIA_Y + PAD_H / 2 + r("M1.b") <= CELL_H - RAIL_HW + 1e-9
assert N_ACT_BOT - r("Gat.c") - r("Gat.d") >= TIE_HW - 1e-9
assert P_ACT_TOP + r("Gat.c") + r("Gat.d") <= CELL_H - TIE_HW + 1e-9

POLY_PAD = round(CNT + 2 * r("Cnt.d"), 3)                  # 0.30 square poly contact pad

# --- horizontal pitches ------------------------------------------------------
SD_TO_GATE = round(CNT / 2 + r("Cnt.f") + GATE_L / 2, 3)    # 0.255: contacted half pitch
ACT_END = round(CNT / 2 + r("Cnt.c"), 3)                    # contact centre to Activ end
EDGE_MARGIN = 0.115           # cell edge to Activ: pSD (0.07 past the edge) must enclose P+ by pSD.c
assert EDGE_MARGIN + 0.07 >= r("pSD.c") - 1e-9
assert 2 * EDGE_MARGIN >= r("Act.b") - 1e-9                # cell abutting its own mirror

# --- wells and implants (kit extents, checked against the rules) -------------
assert P_ACT_BOT - NWELL_Y0 >= r("NW.c") - 1e-9
assert NWELL_Y0 - N_ACT_TOP >= r("NW.d") - 1e-9
assert NWELL_TOP - (CELL_H + TIE_HW) >= r("NW.e") - 1e-9
assert P_ACT_BOT - PSD_Y0 >= r("pSD.i") - 1e-9
assert PSD_Y0 - N_ACT_TOP >= r("pSD.j") - 1e-9
assert PSD_Y1 - P_ACT_TOP >= r("pSD.c") - 1e-9
assert (CELL_H - TIE_HW) - PSD_Y1 >= r("pSD.d1") - 1e-9


def of(cdef, tracks=None) -> Template:
    """The template of a cell with `tracks` channel tracks (default: the number its params name, else 5
    for template v1 and 1 for template v2), its bands those of its widest NMOS and PMOS as its stick rows
    give them (CellDef.widths); a cell without widths is template v1."""
    tracks = tracks or cdef.params.get("tracks")
    wn, wp = cdef.widths()
    if wn is None and wp is None:
        tracks = tracks or N_TRACKS
        return V1 if tracks == N_TRACKS else template(tracks)
    try:
        return template(tracks or 1, wn, wp)
    except TemplateError as e:
        raise TemplateError(f"{cdef.name}: {e}") from None


def choices(cdef) -> list:
    """The templates a cell may be drawn on, in the order the generator tries them: the one with the
    tracks its params name; else, for template v2, every track count from 1 up that its bands leave room
    for (the channel is as tall as the cell's routing needs: the first on which it routes and meets the
    pin-access rule); else template v1."""
    wn, wp = cdef.widths()
    if "tracks" in cdef.params or (wn is None and wp is None):
        return [of(cdef)]
    out = [of(cdef, 1)]
    while True:
        try:
            out.append(template(out[-1].tracks + 1, wn, wp))
        except TemplateError:
            return out
