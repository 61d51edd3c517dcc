# Planted shorts for the two LVS (netgen after Magic extraction, and KLayout's kit deck):
# one extra drawn rectangle (um, cell coordinates, the LEF's frame) bridging two pins of the
# block's GDS (checks/klvs.plant_rect). Both LVS must report a mismatch.

[[fault]]
cell = "strongarm"
layer = "met3"
rect = [-3.385, 10.110, 3.385, 10.440]   # joins the outp and outn pins (met3, top edge)
nets = ["outp", "outn"]

[[fault]]
cell = "bootstrap_sh"
layer = "met2"
rect = [-4.270, 41.145, -3.190, 41.645]  # joins the vss and vdd pins (met2, top edge)
nets = ["vss", "vdd"]

[[fault]]
cell = "flash3"
layer = "met3"
rect = [36.535, 43.960, 45.505, 44.290]  # joins the b1 and b2 pins (met3, top edge)
nets = ["b1", "b2"]
