# Bootstrapped sample-and-hold (`bootstrap_sh`): hand-over views

Written by `make views` (python -m signlatchport.views) from the cell description; `make test` fails when a file here differs from what the generators write. Measured figures: [docs/datasheet_sh.md](../../docs/datasheet_sh.md).

| file | what |
|---|---|
| bootstrap_sh.spice | subcircuit as drawn (LVS-clean against the layout) |
| bootstrap_sh.lef | abstract, 79.170 x 46.210 um |
| bootstrap_sh.sym | xschem symbol, subcircuit embedded |
| bootstrap_sw_va.va | Verilog-A model, calibrated defaults |
| bootstrap_sh_va.spice | the model wrapped as subcircuit `bootstrap_sh` |
| bootstrap_sh_va.sym | xschem symbol of the model (drop-in for bootstrap_sh.sym) |

## Pins

| pin | direction | use | description |
|---|---|---|---|
| vin | input | analog | analog input |
| vout | output | analog | hold-capacitor node |
| clk | input | clock | high = track, low = hold |
| vdd | inout | power | 1.2 V supply |
| vss | inout | ground | ground and substrate |

## In xschem

Add this folder to the symbol path (in your xschemrc: `append XSCHEM_LIBRARY_PATH :<repo>/views/bootstrap_sh`) and place `bootstrap_sh.sym`. The subcircuit text is inside the symbol (`spice_sym_def`), so the netlist needs no .include. Keep the kit's `sky130_fd_pr/corner.sym` in the bench for the models. Example bench: xschem/tb_bootstrap_sh.sch.

## In a SPICE deck (ngspice)

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/bootstrap_sh/bootstrap_sh.spice
x1 vin vout clk vdd vss bootstrap_sh
```

W and L are in um (the kit library sets `.option scale=1.0u`). The netlist sets `.option wnflag=1` when it holds multi-finger devices: ngspice then picks each model bin by the finger width W/nf, as the kit's own ngspice init does; without it a multi-finger device is binned by its total width (a wrong bin: the 0.95 um input fingers stop ngspice with `Pclm is not positive`).

## Verilog-A model

```
openvaf views/bootstrap_sh/bootstrap_sw_va.va -o bootstrap_sw_va.osdi
echo 'osdi bootstrap_sw_va.osdi' > .spiceinit    # beside the deck
```

Then `.include views/bootstrap_sh/bootstrap_sh_va.spice` in place of the transistor netlist (same subcircuit name and pins), or place `bootstrap_sh_va.sym`. Calibrated parameters (ron0, k, k2, chold) are the model's defaults, fitted by `make va-cal` on the schematic transistor netlist at tt 27 C and checked by tests/test_handover.py against the transistor benches.
