# Planted faults for the OpenROAD macro check (signlatchport/checks/openroad.py): one pin of
# the committed LEF moved by (dx, dy) um with checks/openroad.move_pin, a LEF edit by script.
# Each must fail the check; `expect` names the part of the check that catches it.

[[fault]]
cell = "strongarm"
pin = "inp"
dx = -1.84         # onto clk (same met3 row: inp at +1.84, clk at 0 um): the two pins short
dy = 0.0
expect = "no_access"   # DRT-0073: no access point for clk

[[fault]]
cell = "strongarm"
pin = "outp"
dx = 0.0
dy = 15.0          # 15 um above the macro: outside its outline
expect = "outside"

[[fault]]
cell = "bootstrap_sh"
pin = "clk"
dx = -0.8          # onto the vdd pin (met2, 0.8 um pitch): power pins get no access
dy = 0.0            # points, so the pin-shape overlap check catches it
expect = "shorts"

[[fault]]
cell = "doubletail"
pin = "inp"
dx = 3.68          # onto clk (same met3 row, 3.68 um apart: inputs outside the fp/fn verticals): the two pins short
dy = 0.0
expect = "no_access"
