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
extracted parasitic moves the latch delay and energy), `mc` (500-run Monte Carlo), `info`
(information rows), `reference` (seed 001 at 1.8 V), `handover`, `views`, `va-cal`, `report`,
`check-spec`, `release-check`, `datasheet`, `clean`. `J=N` sets parallel processes (of `make test`
too, through SIM_JOBS; default: the cores `make` may use), `RUNS=N` the Monte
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
    signlatchport/blocks.py     block registry (spec block, cell, bench kind, Verilog-A model): a new
                                block adds one register(Block(...)) line
    signlatchport/handover/     hand-over benches: Verilog-A against transistors, xschem benches
    views/<cell>/               committed views (SPICE, LEF, xschem symbol, Verilog-A model) + README
    docs/                       datasheet_<block>.md, datasheet.md (index), port_report.md
                                (written by `make datasheet`)

## Hand-over (views/, `make handover`)

Each block's views are committed under `views/<cell>/`: the drawn netlist (`<cell>.spice`), the
LEF, an xschem symbol with the subcircuit embedded (no `.include` path; `xschem/tb_<cell>.sch`
simulate as shipped), the Verilog-A model with defaults fitted on the transistor benches
(`make va-cal` rewrites them in `hdl/*.va`), its SPICE wrapper and symbol, and a README showing
how to instantiate it. `make views` rewrites them; the tests fail while a committed view differs
from what the generators write. The GDS stays a build product: two generator runs must give an
empty KLayout XOR. `make handover` also places each LEF as a macro in OpenROAD (the kit's tech
LEF read from `PDK_ROOT`; check_placement and the detailed router's pin access), runs the kit's
KLayout LVS deck beside netgen and reports whether they agree; planted faults (a moved pin, a
short) are in tests/cases/ and must fail them.

Netlists with multi-finger devices set `.option wnflag=1`: ngspice otherwise picks a model bin by
the total width while evaluating it at the finger width (the drawn latch's 0.95 um input fingers
stopped ngspice with `Pclm is not positive`; the schematic's 2.375 um fingers ran 11.5 % strong).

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

`make` ends with `make check-spec`, which exits non-zero while any spec line fails or has no row;
every failing line is in spec/unmet.toml with its measured cause (the tests require the set of
failures to equal that list). Measured by `make` on main (session 5, build/summary.json; latch
tt / ss / ff, 40-run offsets):

- **StrongARM** (`strongarm`): schematic delay 10 mV 277 ps (tt), energy 64.8 / 55.6 / 78.2 fJ,
  kickback 14.3 / 10.9 / 17.8 mV, offset 3.34 mV (500 runs by `make mc`: 3.92 mV), systematic
  0.04 mV, history within 0.15 mV; extracted delay 486 / 689 / 379 ps, energy 81.9 / 70.5 /
  99.2 fJ, area 114.8 um2, DRC/LVS/rings/antenna clean. One line fails: the extracted offset,
  4.79 mV on 40 runs and 4.50 mV on 200 against 4 mV (cause measured device by device in
  docs/spec.md, session 5: the lp/ln wiring raises the latch NMOS share).
- **Double-tail** (`doubletail`): kickback 13.6 / 11.0 / 16.5 mV (lower than the StrongARM's);
  delay, energy, area and offset lines fail with sweep bounds in docs/doubletail.md; its layout
  halves are electrically identical (extracted systematic offset -0.04 mV at tt and ff).
- **Bootstrapped S/H** (`bootstrap_sh`): Ron variation, SFDR (ideal and 50 ohm source) and kT/C
  lines pass at every corner and view; hold feed-through fails extracted (-41.6 / -40.9 /
  -46.2 dB against -70 dB) and schematic at ff (-66.2 dB).
- **Flash tile** (`flash3`): nominal DNL/INL, function, speed and power pass at tt/ss/ff; over
  mismatch (40 runs) T(1..5) stay within 0.34 LSB but T(6) and T(7) (latch common mode 1.05 and
  1.125 V) spread by 15.9 and 75.5 mV (the lone latch: 5.6 and 9.1 mV at 1.0 and 1.125 V), so
  the Monte Carlo DNL/INL lines fail. The extracted tile read wrong codes at ss: the hold
  latches and encoder were too slow after extraction, now resized (cells/flash3.py, the measured
  chain in its comment); the extracted transition-point bench was not run to its end on the
  resized tile this session, so the extracted DNL/INL rows are missing.

The figures per block are in docs/datasheet_<block>.md (written by `make datasheet`), schematic
against extracted in docs/postlayout.md (`make report`), the port from seed 001 in
docs/port_report.md.

Every bench is reproducible from its seed, noise included: ngspice's trnoise ignores
`setseed`, so the latch noise bench and the S/H kT/C FFT inject seeded numpy samples as PWL
sources (docs/spec.md, session 3). The parasitic behind the latch's extracted delay shift is
measured by `make attribution` and tabled in docs/postlayout.md (lp/ln wiring C is the largest).

Wall times (session 5, clean clones of main, `time taskset ... bash .ci/run`): 310 tests passed
in 14 min 49 s on 8 cores (main at c945139, the final code), and, on main at ff3c55d (before
the flash tile's logic resize), in 26 min 34 s on 2 cores (`taskset -c 0,1`, the benches of `make` pinned to the other six;
45.6 min of CPU), 23 min 11 s on 4 cores (0-3, `make` on the other four; 50.7 min of CPU). The flash
tile's 40-run Monte Carlo in `make sim` takes about 45 min of CPU (8 decks of 5 runs, 280 to
350 s each); `make` was not timed in one piece this session.

## Flow speed and robustness (issue 18)

Measured on the shared 8-core machine (load average 20 to 30 from other work during all of
these runs: wall times are stretched several times, CPU times are the comparable figure).

**One ngspice thread, passive wait** (signlatchport/sim/ngspice.py writes `set num_threads=1`
into the deck folder's `.spiceinit` and sets OMP_NUM_THREADS=1, OMP_WAIT_POLICY=passive).
Thread count of a latch transient deck sampled from /proc: 2 threads with no `.spiceinit`
(also with OMP_NUM_THREADS=1 alone: ngspice sets its own count), 1 thread with the runner's
`.spiceinit`. Two copies pinned with `taskset -c 0,1`: 10.0 s wall (7.4 and 7.7 s CPU) with
the runner's settings against 7.4 s for one alone; 20.6 s (14.9 and 11.7 s CPU) with the
defaults (load 12). `tests/test_ngspice_threads.py` runs one deck, the pinned pair and one
deck again in the same test: 6.3 / 8.2 s alone, 10.8 s pair (12.3 s CPU), 1 thread; the pair
must stay within 2x; its planted fault (runner settings removed) must show more than one
thread. A deck's limit is 1 h of CPU time (RLIMIT_CPU), not wall time.

**Convergent decks.** The attribution variant v5 (no C on clk) failed on main in CI too
(`tests/test_extracted.py::test_attribution_variants`: `Timestep too small; time = 6e-09 ...
xdut.clk.t2`, the second clock edge). A plain series resistor did not cure it: with 60..200 ohm
between the ramp and the pin, 8 of 12 schematic decks (R >= 100 ohm, +-10 mV) stopped the same
way. The bench clock is now a buffer's output (templates/latch_common.cir.j2, sim/latch.py
CLK_R, CLK_C): ramp -> 10 ohm -> 10 fF -> 90 ohm -> pin; 0 of the same 12 decks failed, and
every latch deck (schematic, extracted, all six attribution variants) runs. What moved
(`python -m signlatchport.sim.latch --view schematic|extracted -j 3`, before = main at d56d9bd):

| figure | schematic before -> after (tt / ss / ff) | extracted before -> after (tt / ss / ff) |
|---|---|---|
| delay_10mV (ps) | 280.0 / 342.2 / 267.5 -> 280.0 / 342.1 / 267.7 | 471.1 / 611.7 / 397.3 -> 471.8 / 612.2 / 398.2 |
| delay_300mV (ps) | 205.5 / 245.0 / 197.3 -> 205.5 / 245.0 / 197.5 | 316.8 / 387.5 / 277.1 -> 317.5 / 387.9 / 278.1 |
| energy (fJ) | 85.44 / 76.66 / 109.7 -> 85.36 / 76.57 / 109.6 | 107.5 / 97.74 / 134.2 -> 107.5 / 97.77 / 134.1 |
| kickback_peak (mV) | 16.69 / 13.70 / 19.27 unchanged | 15.92 / 12.68 / 19.29 -> 15.91 / 12.68 / 19.28 |
| leakage (nA) | unchanged | unchanged |
| offset_sigma tt (mV) | 3.583 -> 3.584 | 3.899 -> 3.900 |
| noise_sigma (mV) | 0.362 / 0.248 / 0.373 -> 0.371 / 0.257 / 0.361 (within the probit's +-11 %) | - |

Attribution (`python -m signlatchport.sim.attribution -j 3`): every variant's delay +0.4 to
+0.8 ps, energy within 0.1 fJ (as extracted 471.1 -> 471.8 ps, no C on clk 459.4 -> 459.8 ps).

**Parse once, run many.** Attribution: all variants in min(J, 6) decks, each variant's wiring
C set to 0 F by `alter` (the same figures as deleting the C lines: v5 459.4 ps / 103.6 fJ both
ways); 4 min 23 s -> 4 min 01 s of CPU at -j 2. The latch gm decks run only with the noise
bench (the extracted view ran three for nothing, 7 s CPU each). The kit re-measure test runs one
deck (nfet_01v8_lvt, tt) instead of 20. Offset Monte Carlo and noise decks start the clock
edge 0.4 ns after the precharged operating point instead of T/2: a 20-run MC deck 46.7 ->
30.3 s CPU, a noise deck 39.4 -> 33.9 s CPU (tests/test_short_forms.py: same offsets within one
bisection step, same decisions within 1 of 6 per level).

**CI's short forms** (tests only; `make` runs the full set): the latch offset Monte Carlo only
at the offset line's corner (tt); the extracted latch without the +-300 mV runs (no extracted
line) and with the leakage run only at tt (its line's corner); three of the six attribution
variants (as extracted, lp/ln, clk); the S/H FFT decks at 50 ps max step (kept test: SFDR and
noiseless SNDR within 0.3 dB of 10 ps at tt, every sample within 0.5 mV). Layout, DRC, LVS and
extraction of the two blocks run once per session (`signoff` fixture in tests/conftest.py),
shared by test_extracted, test_latch_layout, test_sh_layout and test_lef.

**Honest progress.** Each finished deck prints `[n/N] bench/view/corner/deck  wall s (CPU s)
(elapsed, ~left)`; `make test` runs `pytest -v --durations=15` (a line per test); every process
count follows `J` through SIM_JOBS (no fixed jobs=4 in tests; default: the cores the process
may use, so a `taskset` pin is respected).

**No stale results.** Every row carries the id of the run that wrote it (build/run_id; `make`
starts a new run first). `make check-spec` counts a row of another run as failing (STALE) and
`results.merge()` names its file; the report marks an attribution table of another run.
`gen` removes a cell's old views first and moves the new ones in only when all were written.

**Bad input.** `describe.check_params` (called from StrongArmParams/ShParams `__post_init__`)
names `Class.field` of a negative, zero or sub-minimum size and of an unknown model; a missing
`[conditions]` key names the spec file and section (tests/test_bad_input.py).

**CI time** (`git clone /work/wt/h18 /tmp/ci_h18b && cd /tmp/ci_h18b && /usr/bin/time taskset -c 0,1
.ci/run`, venv creation included; the machine's load average was 28 during the before run
and 21 during the after run, so both wall times are stretched by other work):

| | tests | result | wall | CPU (user + sys) |
|---|---|---|---|---|
| before (main at d56d9bd, `make test`, pinned to 0,1) | 177 | 1 failed (attribution v5: timestep too small) | 78 min 36 s | 40 min 36 s |
| after (h18 at dda6f7a) | 237 | 237 passed | 27 min 52 s | 31 min 25 s |

The after run holds 60 more tests (planted faults of issue 13, the tests above). At 31.4 min of
CPU, two idle cores need at least 15.7 min: the 15 min target is not yet shown. The ten slowest
tests before, and the same tests after (pytest --durations, wall s; "< 24" = not among the 15
slowest after):

| test | before | after |
|---|---|---|
| test_extracted.py::test_every_extracted_line_has_rows_and_meets_spec (setup: PEX + extracted benches) | 1296.0 | 505.6 |
| test_sh.py::test_every_measure_present_all_corners (setup: S/H schematic benches) | 718.4 | 170.4 |
| test_latch.py::test_rows_meet_spec (setup: latch schematic benches) | 511.7 | 222.6 |
| test_mos_layout.py::test_drc_lvs_and_extracted_device[t0_min] (setup: MOS sweep) | 443.0 | 129.4 |
| test_extracted.py::test_attribution_variants | 428.8 (failed) | 122.0 |
| test_latch_layout.py::test_drc_clean[default] (setup) | 197.1 | 28.8 |
| test_analysis.py::test_kit_table_reproduces_with_ngspice | 179.7 | < 24 |
| test_sh.py::test_no_device_pair_beyond_its_rating (setup: stress decks) | 109.0 | < 24 |
| test_handover.py::test_xschem_bench_matches_python_deck (setup) | 88.2 | 44.1 |
| test_extracted.py::test_extracted_mc_step_matches_2ps_on_schematic | 74.7 | 24.2 |

`make` at J=8 on a fresh clone was not timed in this session (the machine was shared).
