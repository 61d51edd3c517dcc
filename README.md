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

Other targets: `gen`, `analysis`, `drc`, `lvs`, `pex`, `sim`, `sim-pex`, `attribution` (which
extracted parasitic moves the latch delay and energy), `mc` (500-run Monte Carlo), `report`,
`check-spec`, `release-check`, `datasheet`, `clean`. `J=N` sets parallel processes, `RUNS=N` the Monte
Carlo count of `make sim`.

## Layout of the repository

    signlatchport/describe.py   Device, Pin, Shape, Label, Placement, Cell (validated at construction)
    signlatchport/models.py     kit primitives by their kit names; rules.py design rules; layers.py GDS layers
    signlatchport/devices/      project-drawn MOS (all flavours), MIM cap, xhigh_po resistor, guard rings
    signlatchport/cells/        one file per block: parameter dataclass, netlist and layout
    signlatchport/writers/      spice.py, gds.py, lef.py
    signlatchport/checks/       drc.py, lvs.py, pex.py (read the tools' real results; raise on failure),
                                rings.py (guard rings on merged shapes), antenna.py (Magic antennacheck)
    signlatchport/faults/       planted faults (tests/cases/faults.toml): each must be caught by its checks
    signlatchport/sim/          ngspice runner, benches, pure measures; templates/ holds the decks
    signlatchport/analysis/     hand analysis (phases, tau, Pelgrom offset, energy, kT/C, Ron)
    spec/signlatchport.toml     the specification; docs/spec.md its milestone-1 decisions
    docs/                       datasheet.md and port_report.md (written by `make datasheet`)

`make drc` runs, per block, KLayout and Magic DRC, the guard-ring check (each declared ring a
closed loop of tap contacts, no gap over 0.7 um, around every device it guards) and Magic's
antenna check. Every check has a planted fault on the real block (tests/test_faults.py): half
an input device (systematic offset line), an opened cross-coupled gate and an outp/outn short
(netgen), a ring gap and a ring side without taps (ring check), met1 and poly spacing cuts
(both DRC decks), a one-fifth boost capacitor (S/H Ron variation and SFDR) and a long wire on
an input gate (antenna).

Results: every bench writes rows to `build/results/`, merged into `build/summary.json`
(block, measure, corner, temperature, view, value, unit, limit, bound, pass, command);
`make check-spec` prints the table (each line beside the brief's figure and the reason it was
revised) and the list of unmet figures, and fails on any failing or missing spec line.

Figures not yet met live in one list, `spec/unmet.toml` (block, kind, measure, corner, view,
cause); the tests require the set of failures to equal it, and `.ci/run` prints it at the end of
every run. **No release is tagged while that list holds a row:** `make release-check` prints it
and exits non-zero until it is empty.

## Status

`make` ends with `make check-spec`, which exits non-zero while any spec line fails or has no row.
Measured by `make` on main (build/summary.json): every schematic and extracted line has a row at
every corner; all pass except the latch energy lines (schematic 85 / 110 fJ at tt / ff against
80 fJ, extracted 108 / 134 fJ against 100 fJ). That is the energy/offset conflict of this
topology at vcm 0.8 V (the input pair's channel charge, ~10 fJ per um2 of pair area, against
Pelgrom offset), recorded with a decision asked of the spec owner in docs/spec.md; no limit was
changed. The offset line passes in CI's 40 runs (3.58 mV) but `make mc` (500 runs, seed 1) gives
4.12 mV: the true sigma is at the 4 mV limit. The measured figures are in docs/datasheet.md
(written by `make datasheet`), schematic against extracted in docs/postlayout.md (`make report`),
the port from seed 001 in docs/port_report.md; known deviations with their causes are listed in
spec/unmet.toml.

Since session 3 every bench is reproducible from its seed, noise included: ngspice's trnoise
ignores `setseed`, so the latch noise bench and the S/H kT/C FFT inject seeded numpy samples as
PWL sources (docs/spec.md, session 3). The parasitic behind the latch's extracted delay shift is
measured by `make attribution` and tabled in docs/postlayout.md (lp/ln wiring C is the largest).

Wall times on the 8-core development machine: `make` 13 min 51 s at J=8 (88 min of CPU);
`make test` 16 min 45 s on a clean clone (`.ci/run`, 177 tests, nothing else running; 78 min
of CPU, so about 40 to 45 min on 2 cores); `make mc` (500 runs at tt and ss, 50 decks of 20 runs)
12 min 5 s at J=3 (session 2), against 1 min 49 s for the whole schematic latch bench set with
40 runs at J=4; Monte Carlo time grows linearly with the run count (decks of 20 runs each, run
in parallel).
