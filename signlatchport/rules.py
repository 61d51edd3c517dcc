"""SKY130 design rules used by the project's own layouts (um), each with its kit rule name.

Values are from the kit's periphery rules as coded in the two decks we check against:
$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc and the DRC section of
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (Magic names the rule in each message).
Where the generators keep a margin above a rule, they say so at the use site.
"""

GRID = 0.005              # x.1b manufacturing grid

# --- diffusion / tap ---------------------------------------------------------------
DIFF_WIDTH = 0.15         # difftap.1 min diff/tap width
GATE_WIDTH_MIN = 0.42     # difftap.2 min transistor width (diff under poly)
DIFF_SPACE = 0.27         # difftap.3 min diff/tap spacing (LV)
TAP_BUTT_LEN = 0.29       # difftap.4 min butting tap length
NWELL_ENC_PDIFF = 0.18    # difftap.8 nwell enclosure of p+ diff
NDIFF_NWELL_SPACE = 0.34  # difftap.9 n+ diff spacing to nwell
NWELL_ENC_NTAP = 0.18     # difftap.10 nwell enclosure of n+ tap
PTAP_NWELL_SPACE = 0.13   # difftap.11 p+ tap spacing to nwell
MV_DIFF_WIDTH = 0.29      # difftap.14 min thick-oxide diff width
MV_DIFF_SPACE = 0.30      # difftap.15a min thick-oxide diff spacing
MV_NDIFF_PTAP_SPACE = 0.37  # difftap.15b thick-oxide n+ diff to p+ tap spacing
NWELL_ENC_MV_PDIFF = 0.33  # difftap.17 nwell enclosure of thick-oxide p+ diff
NWELL_ENC_MV_NTAP = 0.33   # difftap.19 nwell enclosure of thick-oxide n+ tap
MV_PDIFF_PTAP_SPACE = 0.76  # difftap.20 (+17,19) thick-oxide diff in nwell to p+ tap
TAP_AREA_MIN = 0.07011    # nsd.10b / psd.10b min tap area (um^2)
LATCHUP_TAP_DIST = 15.0   # LU.2 / LU.3 max diff distance to a tap

# --- poly --------------------------------------------------------------------------
POLY_WIDTH = 0.15         # poly.1a min poly width (LV gate length)
PFET_LVT_L_MIN = 0.35     # poly.1b min gate length of pfet_01v8_lvt
POLY_SPACE = 0.21         # poly.2 min poly spacing
POLY_DIFF_SPACE = 0.075   # poly.4 field poly spacing to diff
POLY_TAP_SPACE = 0.055    # poly.5 field poly spacing to tap
GATE_BUTT_TAP_SPACE = 0.30  # poly.6 butting tap spacing to gate
DIFF_EXT_GATE = 0.25      # poly.7 diff extension beyond gate (S/D)
POLY_EXT_GATE = 0.13      # poly.8 poly end-cap beyond diff
MV_GATE_L_MIN = 0.50      # poly.13 min thick-oxide gate length

# --- licon (contact to diff/tap/poly) ------------------------------------------------
LICON_SIZE = 0.17         # licon.1 exact licon width
LICON_SPACE = 0.17        # licon.2 min licon spacing
LICON_NPC_SPACE = 0.09    # licon.4 licon on diff/tap spacing to npc
DIFF_ENC_LICON = 0.04     # licon.5a diff enclosure of licon
DIFF_ENC_LICON_1DIR = 0.06  # licon.5c diff enclosure of licon in one direction
TAP_ENC_LICON_1DIR = 0.12   # licon.7 tap enclosure of licon in one direction
POLY_ENC_LICON = 0.05     # licon.8 poly enclosure of licon
POLY_ENC_LICON_1DIR = 0.08  # licon.8a poly enclosure of licon in one direction
PLICON_PDIFF_SPACE = 0.235  # licon.9 + psdm.5a poly licon spacing to p+ diff (Magic)
LICON_GATE_SPACE = 0.055  # licon.11 diff licon spacing to gate
PLICON_DIFF_SPACE = 0.19  # licon.14 poly licon spacing to diff
NPC_ENC_PLICON = 0.10     # licon.15 npc enclosure of poly licon

# --- npc / implants / Vt adjust / thick oxide -----------------------------------------
NPC_WIDTH = 0.27          # npc.1 min npc width
NPC_SPACE = 0.27          # npc.2 min npc spacing
NSDM_WIDTH = 0.38         # nsd.1 (psd.1) min n+/p+ implant width
NSDM_SPACE = 0.38         # nsd.2 (psd.2) min implant spacing
SDM_ENC_DIFF = 0.125      # nsd.5a / psd.5a implant enclosure of diff/tap
LVTN_WIDTH = 0.38         # lvtn.1a min lvtn width
LVTN_SPACE = 0.38         # lvtn.2 min lvtn spacing
LVTN_ENC_GATE = 0.18      # lvtn.4b lvtn enclosure of gate
LVTN_FET_SPACE = 0.36     # lvtn.3a lvtn spacing to a non-lvt gate (Magic value)
NWELL_WIDTH = 0.84        # nwell.1 min nwell width
NWELL_SPACE = 1.27        # nwell.2a min nwell spacing
HVI_WIDTH = 0.60          # hvi.1 min hvi width
HVI_SPACE = 0.70          # hvi.2a min hvi spacing (and hvi.5 to LV nwell)
HVI_ENC_DIFF = 0.185      # hvi.4 hvi enclosure of thick-oxide diff/tap (Magic output grow)
MV_DIFF_LV_NWELL_SPACE = 0.825  # hvi.5 + nsd.5 thick-oxide diff to LV nwell
HVNTM_WIDTH = 0.70        # hvntm.1 min hvntm width
HVNTM_SPACE = 0.70        # hvntm.2 min hvntm spacing
HVNTM_ENC_NDIFF = 0.185   # hvntm.3 hvntm enclosure of thick-oxide n+ diff

# --- local interconnect, mcon, met1 --------------------------------------------------
LI_WIDTH = 0.17           # li.1 min li1 width
LI_SPACE = 0.17           # li.3 min li1 spacing
LI_ENC_LICON_1DIR = 0.08  # li.5 li1 enclosure of licon on two opposite sides
LI_AREA_MIN = 0.0561      # li.6 min li1 area (um^2)
MCON_SIZE = 0.17          # ct.1 exact mcon width
MCON_SPACE = 0.19         # ct.2 min mcon spacing
M1_WIDTH = 0.14           # m1.1 min met1 width
M1_SPACE = 0.14           # m1.2 min met1 spacing
M1_WIDE_SPACE = 0.28      # m1.3ab met1 spacing next to met1 wider than 3 um
M1_ENC_MCON = 0.03        # m1.4 met1 enclosure of mcon
M1_ENC_MCON_1DIR = 0.06   # m1.5 met1 enclosure of mcon on two opposite sides
M1_AREA_MIN = 0.083       # m1.6 min met1 area (um^2)

# --- upper metals (minimum areas; widths/spacings and via enclosures are named at their use
# site in layout/place.py) --------------------------------------------------------------------
M2_AREA_MIN = 0.0676      # m2.6 min met2 area (um^2)
M3_AREA_MIN = 0.24        # m3.6 min met3 area (um^2)
M4_AREA_MIN = 0.24        # m4.4a min met4 area (um^2)
AREA_MIN = {"li1": LI_AREA_MIN, "met1": M1_AREA_MIN, "met2": M2_AREA_MIN, "met3": M3_AREA_MIN,
            "met4": M4_AREA_MIN}
