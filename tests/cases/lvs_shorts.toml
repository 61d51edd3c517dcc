# Planted shorts for the two LVS (netgen after Magic extraction, and KLayout's kit deck):
# one extra drawn rectangle (um, cell coordinates, the LEF's frame) bridging two pins of the
# block's GDS (checks/klvs.plant_rect). Both LVS must report a mismatch. `pins` instead of
# `rect`: the bounding box of the two pins' own rectangles, on their layer (follows a redraw).

[[fault]]
cell = "strongarm"
pins = ["outp", "outn"]   # joined across the top edge (met3)
nets = ["outp", "outn"]

[[fault]]
cell = "bootstrap_sh"
layer = "met2"
rect = [-4.270, 41.145, -3.190, 41.645]  # joins the vss and vdd pins (met2, top edge)
nets = ["vss", "vdd"]

[[fault]]
cell = "doubletail"
pins = ["outp", "outn"]   # joined across the top edge (met3)
nets = ["outp", "outn"]

[[fault]]
cell = "flash3"
pins = ["b1", "b2"]       # joined across the top edge (met3)
nets = ["b1", "b2"]
