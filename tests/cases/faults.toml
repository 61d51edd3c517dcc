# Planted faults (issue 13), read by signlatchport/faults: each is made from the real block's
# own description (a device or parameter of its netlist for schematic faults, a script edit of
# its generated GDS for layout faults) and must be reported by EVERY check in caught_by.
# tests/test_faults.py plants them all; a fault a check misses fails the test and names the check.

[[fault]]
name = "latch_input_half_width"
block = "latch"
edit = "device_width"            # MINP at half its width (half its fingers: same finger width)
device = "MINP"
factor = 0.5
caught_by = ["spec:offset_mean"]

[[fault]]
name = "latch_cross_gate_open"
block = "latch"
edit = "open_gate"               # the gate poly of the cross-coupled NMOS MNN (g=lp, d=ln) cut
model = "sky130_fd_pr__nfet_01v8_lvt"
gate = "lp"
drain = "ln"
caught_by = ["lvs_unique"]

[[fault]]
name = "latch_outp_outn_short"
block = "latch"
edit = "short_pins"              # a met3 bar between the outp and outn pins
pins = ["outp", "outn"]
caught_by = ["lvs"]

[[fault]]
name = "latch_ring_gap"
block = "latch"
edit = "ring_gap"                # 0.9 um of tap and licon1 out of the p+ ring's left side,
ring = "ptap"                    # the tap layer then stored as merged polygons
length = 0.9
caught_by = ["rings"]

[[fault]]
name = "latch_ring_side"
block = "latch"
edit = "ring_side"               # every tap and contact of the n+ ring's left side removed
ring = "ntap"
caught_by = ["rings"]

[[fault]]
name = "sh_ring_gap"
block = "sh"
edit = "ring_gap"
ring = "ptap"
length = 0.9
caught_by = ["rings"]

[[fault]]
name = "sh_ring_side"
block = "sh"
edit = "ring_side"               # the n+ ring around the deep n-well
ring = "ntap"
caught_by = ["rings"]

[[fault]]
name = "latch_spacing_cut"
block = "latch"
edit = "spacing_cut"             # a met1 gap and a poly gap narrowed to half their minimum
layers = ["met1", "poly"]
caught_by = ["drc_klayout:m1.2", "drc_klayout:poly.2", "drc_magic:met1.2", "drc_magic:poly.2"]

[[fault]]
name = "sh_spacing_cut"
block = "sh"
edit = "spacing_cut"
layers = ["met1", "poly"]
caught_by = ["drc_klayout:m1.2", "drc_klayout:poly.2", "drc_magic:met1.2", "drc_magic:poly.2"]

[[fault]]
name = "sh_boost_cap_fifth"
block = "sh"
edit = "param"                   # CB side 20 -> 8.94 um: 0.200 of its area (about 1/5 of C)
field = "cb_wl"
value = 8.94
caught_by = ["spec:ron_variation", "spec:sfdr"]

[[fault]]
name = "latch_inp_antenna"
block = "latch"
edit = "pin_wire"                # a 2 mm met3 wire on the inp pin (input-pair gates only)
pin = "inp"
layer = "met3"
length = 2000.0
caught_by = ["antenna"]

[[fault]]
name = "sh_mid_shield_open"
block = "sh"
edit = "open_terminal"           # MSH's drain (mid) via1 cuts removed: the middle of the T pair,
device = "MSH"                   # the grounded shield between vin and vout in hold, floats
terminal = "d"
# planted on the T-pair variant (the one that meets the hold feed-through line extracted at tt,
# issue 19; the shipped single switch fails it, spec/unmet.toml): MSO 12 um, the g-low chain and
# the mid/bk pull-downs sized for the extracted wiring
params = {mso_w = 12.0, mgs_w = 4.0, invs_wp = 3.0, invs_wn = 3.0, msh_w = 4.0, mk2_w = 2.0}
caught_by = ["spec_extracted:hold_feedthrough", "lvs"]

# ---- double-tail latch (issue 15): the same planted faults on the second comparator --------
[[fault]]
name = "doubletail_input_half_width"
block = "doubletail"
edit = "device_width"            # MINP at half its width (half its fingers)
device = "MINP"
factor = 0.5
caught_by = ["spec:offset_mean"]

[[fault]]
name = "doubletail_outp_outn_short"
block = "doubletail"
edit = "short_pins"              # a met3 bar between the outp and outn pins
pins = ["outp", "outn"]
caught_by = ["lvs"]

[[fault]]
name = "doubletail_ring_gap"
block = "doubletail"
edit = "ring_gap"                # 0.9 um of tap and licon1 out of the p+ ring's left side
ring = "ptap"
length = 0.9
caught_by = ["rings"]

[[fault]]
name = "flash3_ladder_resistor_double"
block = "flash3"
edit = "device_length"           # RL4 (vr3 to vr4) at twice its length: 9 R instead of 8 across
device = "RL4"                   # the span, T(4) - T(3) ~ 1.8 LSB
factor = 2.0
caught_by = ["spec:dnl_max"]
note = "DNL(3) ~ +0.8 LSB; INL(4) moves by ~+0.44 LSB (reported, at the 0.5 line with the tile's own INL)"

[[fault]]
name = "flash3_encoder_gate_open"
block = "flash3"
edit = "open_gate"               # the gate poly of EB2's NMOS (input tb4, output b2) cut at both
model = "sky130_fd_pr__nfet_01v8_lvt"  # ends of its channel: B2 = T4 loses its pull-down gate
gate = "tb4"
drain = "b2"
caught_by = ["lvs_unique"]
