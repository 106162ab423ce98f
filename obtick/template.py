"""The obtick cell template: the vertical stack every cell shares, derived from the rule table.

Cells sit in the kit's 3.78 um rows (CoreSite 0.48 x 3.78).  From bottom to top:
VSS rail + p+ substrate tie | NMOS row | routing channel (5 Metal1 tracks, poly
contacts) | PMOS row | n+ well tie + VDD rail.  All numbers below are computed
from rules.py so that a rule change moves the template, not a hand-edited number.
"""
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
# NMOS gates keep pSD.j from the tie pSD; PMOS gates are enclosed by pSD.i.
N_ACT_BOT = round(PSD_TIE_HW + r("pSD.j"), 3)                     # 0.48
P_ACT_TOP = round(PSD_Y1 - r("pSD.i"), 3)                         # 3.30

# Diffusion contacts: one per source/drain, held against the rail-side Activ edge.
N_CONT_Y0 = round(N_ACT_BOT + r("Cnt.c"), 3)
P_CONT_Y1 = round(P_ACT_TOP - r("Cnt.c"), 3)

# Metal1 pad on a diffusion contact, also a Via1 landing: 0.30 x 0.30 meets M1.d
# (0.09 um2), covers a Via1 with V1.c1 on every side, and is not wider than M1.e_w.
PAD_W = 0.30
PAD_H = 0.30
N_VIA_Y = round(N_CONT_Y0 - r("M1.c1") + PAD_H / 2, 3)
P_VIA_Y = round(P_CONT_Y1 + r("M1.c1") - PAD_H / 2, 3)

# --- routing channel -------------------------------------------------------
TRACK_W = round(r("V1.a") + 2 * r("V1.c"), 3)              # 0.21: a Via1 fits with V1.c
TRACK_PITCH = round(TRACK_W + r("M1.b"), 3)                # 0.39
N_TRACKS = 5
TRACK_Y0 = round(N_VIA_Y + PAD_H / 2 + r("M1.b") + TRACK_W / 2, 3)
TRACKS = [round(TRACK_Y0 + k * TRACK_PITCH, 3) for k in range(N_TRACKS)]
# The device widths are what is left between the pads/tracks and the poly contacts (Cnt.e).
N_ACT_TOP = round(TRACK_Y0 - CNT / 2 - r("Cnt.e"), 3)
P_ACT_BOT = round(TRACKS[-1] + CNT / 2 + r("Cnt.e"), 3)
N_W = round(N_ACT_TOP - N_ACT_BOT, 3)
P_W = round(P_ACT_TOP - P_ACT_BOT, 3)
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
NWELL_Y0 = 1.75
NWELL_X_OUT = 0.24            # NWell past the cell's left/right edges (kit cells)
NWELL_TOP = round(CELL_H + 0.39, 3)
assert P_ACT_BOT - NWELL_Y0 >= r("NW.c") - 1e-9
assert NWELL_Y0 - N_ACT_TOP >= r("NW.d") - 1e-9
assert NWELL_TOP - (CELL_H + TIE_HW) >= r("NW.e") - 1e-9
assert P_ACT_BOT - PSD_Y0 >= r("pSD.i") - 1e-9
assert PSD_Y0 - N_ACT_TOP >= r("pSD.j") - 1e-9
assert PSD_Y1 - P_ACT_TOP >= r("pSD.c") - 1e-9
assert (CELL_H - TIE_HW) - PSD_Y1 >= r("pSD.d1") - 1e-9
