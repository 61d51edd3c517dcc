# signlatchport

A StrongARM latch comparator (Kobayashi's current-mode latch sense amplifier) and a bootstrapped
sample-and-hold on a 500 fF MIM capacitor, ported to SKY130 at 1.2 V for small SAR and flash ADCs.
One typed description per cell (`signlatchport/cells/`) yields the SPICE netlist, the GDS and the
LEF; DRC (KLayout `sky130A_mr.drc` and Magic), LVS (netgen) and RC extraction (Magic) check the
layout; ngspice benches measure every line of the specification (`spec/signlatchport.toml`) over
corners tt 27 C, ss -40 C, ff 125 C and mismatch Monte Carlo, on schematic and extracted views.

## Two commands (fresh machine)

    make          # venv, generate, hand analysis, DRC, LVS, extraction, benches, spec check, datasheet
    make test     # the test suite (what .ci/run calls)

Both create `.venv` from `requirements.txt` themselves. They need ngspice, magic, netgen, klayout
(xschem and openvaf for the hand-over tests) on PATH and `PDK_ROOT` pointing at the folder that
holds `sky130A`; a missing one stops with one line naming it.

Other targets: `gen`, `analysis`, `drc`, `lvs`, `pex`, `sim`, `sim-pex`, `mc` (500-run Monte
Carlo), `check-spec`, `datasheet`, `clean`. `J=N` sets parallel processes, `RUNS=N` the Monte
Carlo count of `make sim`.

## Layout of the repository

    signlatchport/describe.py   Device, Pin, Shape, Label, Placement, Cell (validated at construction)
    signlatchport/models.py     kit primitives by their kit names; rules.py design rules; layers.py GDS layers
    signlatchport/devices/      project-drawn MOS (all flavours), MIM cap, xhigh_po resistor, guard rings
    signlatchport/cells/        one file per block: parameter dataclass, netlist and layout
    signlatchport/writers/      spice.py, gds.py, lef.py
    signlatchport/checks/       drc.py, lvs.py, pex.py (read the tools' real results; raise on failure)
    signlatchport/sim/          ngspice runner, benches, pure measures; templates/ holds the decks
    signlatchport/analysis/     hand analysis (phases, tau, Pelgrom offset, energy, kT/C, Ron)
    spec/signlatchport.toml     the specification; docs/spec.md its milestone-1 decisions
    docs/                       datasheet.md and port_report.md (written by `make datasheet`)

Results: every bench writes rows to `build/results/`, merged into `build/summary.json`
(block, measure, corner, temperature, view, value, unit, limit, bound, pass, command);
`make check-spec` prints the table and fails on any failing or missing spec line.

## Status

`make` ends with `make check-spec`, which exits non-zero while any spec line fails or has no row.
Today the latch fails its energy lines and the kickback line at tt and ff (the energy/offset
trade-off of this topology, docs/spec.md), and the extracted S/H and most extracted latch rows are
not produced yet. The measured figures are in docs/datasheet.md (written by `make datasheet`),
schematic against extracted in docs/postlayout.md (`make report`), the port from seed 001 in
docs/port_report.md; known deviations with their causes are listed in tests/deviations.py.
