# 3-bit flash tile (`flash3`): hand-over views

Written by `make views` (python -m signlatchport.views) from the cell description; `make test` fails when a file here differs from what the generators write. Measured figures: [docs/datasheet_flash3.md](../../docs/datasheet_flash3.md).

| file | what |
|---|---|
| flash3.spice | subcircuit as drawn (LVS-clean against the layout) |
| flash3.lef | abstract, 79.720 x 52.260 um |
| flash3.sym | xschem symbol, subcircuit embedded |
| flash3_va.va | Verilog-A model, calibrated defaults |
| flash3_va.spice | the model wrapped as subcircuit `flash3` |
| flash3_va.sym | xschem symbol of the model (drop-in for flash3.sym) |

## Pins

| pin | direction | use | description |
|---|---|---|---|
| vin | input | analog | analog input, 0.6 to 1.2 V (inp of every latch) |
| vrefh | input | analog | top of the ladder, 1.2 V |
| vrefl | input | analog | bottom of the ladder, 0.6 V |
| clk | input | clock | rising edge = decision; code valid one decision later, held a whole period |
| b2 | output | signal | MSB of the binary code |
| b1 | output | signal | bit 1 of the binary code |
| b0 | output | signal | LSB of the binary code |
| vdd | inout | power | 1.2 V supply |
| vss | inout | ground | ground and substrate |

## In xschem

Add this folder to the symbol path (in your xschemrc: `append XSCHEM_LIBRARY_PATH :<repo>/views/flash3`) and place `flash3.sym`. The subcircuit text is inside the symbol (`spice_sym_def`), so the netlist needs no .include. Keep the kit's `sky130_fd_pr/corner.sym` in the bench for the models. Example bench: xschem/tb_flash3.sch.

## In a SPICE deck (ngspice)

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/flash3/flash3.spice
x1 vin vrefh vrefl clk b2 b1 b0 vdd vss flash3
```

W and L are in um (the kit library sets `.option scale=1.0u`). The netlist sets `.option wnflag=1` when it holds multi-finger devices: ngspice then picks each model bin by the finger width W/nf, as the kit's own ngspice init does; without it a multi-finger device is binned by its total width (a wrong bin: the 0.95 um input fingers stop ngspice with `Pclm is not positive`).

## Verilog-A model

```
openvaf views/flash3/flash3_va.va -o flash3_va.osdi
echo 'osdi flash3_va.osdi' > .spiceinit    # beside the deck
```

Then `.include views/flash3/flash3_va.spice` in place of the transistor netlist (same subcircuit name and pins), or place `flash3_va.sym`. Calibrated parameters () are the model's defaults, fitted by `make va-cal` on the schematic transistor netlist at tt 27 C and checked by tests/test_handover.py against the transistor benches.
