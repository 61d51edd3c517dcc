# Double-tail latch comparator (`doubletail`): hand-over views

Written by `make views` (python -m signlatchport.views) from the cell description; `make test` fails when a file here differs from what the generators write. Measured figures: [docs/datasheet_doubletail.md](../../docs/datasheet_doubletail.md).

| file | what |
|---|---|
| doubletail.spice | subcircuit as drawn (LVS-clean against the layout) |
| doubletail.lef | abstract, 15.640 x 14.380 um |
| doubletail.sym | xschem symbol, subcircuit embedded |
| strongarm_va.va | Verilog-A model, calibrated defaults |
| doubletail_va.spice | the model wrapped as subcircuit `doubletail` |
| doubletail_va.sym | xschem symbol of the model (drop-in for doubletail.sym) |

## Pins

| pin | direction | use | description |
|---|---|---|---|
| clk | input | clock | high = evaluate, low = reset (outputs low) |
| inp | input | analog | positive input (gate of MINP) |
| inn | input | analog | negative input (gate of MINN) |
| outp | output | signal | high when v(inp) > v(inn) after the clock rises |
| outn | output | signal | high when v(inn) > v(inp) after the clock rises |
| vdd | inout | power | 1.2 V supply |
| vss | inout | ground | ground and substrate |

## In xschem

Add this folder to the symbol path (in your xschemrc: `append XSCHEM_LIBRARY_PATH :<repo>/views/doubletail`) and place `doubletail.sym`. The subcircuit text is inside the symbol (`spice_sym_def`), so the netlist needs no .include. Keep the kit's `sky130_fd_pr/corner.sym` in the bench for the models. Example bench: xschem/tb_doubletail.sch.

## In a SPICE deck (ngspice)

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/doubletail/doubletail.spice
x1 clk inp inn outp outn vdd vss doubletail
```

W and L are in um (the kit library sets `.option scale=1.0u`). The netlist sets `.option wnflag=1` when it holds multi-finger devices: ngspice then picks each model bin by the finger width W/nf, as the kit's own ngspice init does; without it a multi-finger device is binned by its total width (a wrong bin: the 0.95 um input fingers stop ngspice with `Pclm is not positive`).

## Verilog-A model

```
openvaf views/doubletail/strongarm_va.va -o strongarm_va.osdi
echo 'osdi strongarm_va.osdi' > .spiceinit    # beside the deck
```

Then `.include views/doubletail/doubletail_va.spice` in place of the transistor netlist (same subcircuit name and pins), or place `doubletail_va.sym`. Calibrated parameters (t0, tau, vfs) are the model's defaults, fitted by `make va-cal` on the schematic transistor netlist at tt 27 C and checked by tests/test_handover.py against the transistor benches.
