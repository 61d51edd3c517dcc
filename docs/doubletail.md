# Double-tail latch (issue 15): design notes and the measured bounds

The cell: `signlatchport/cells/doubletail.py` (DoubleTailParams: every size and flavour with its
measured reason), layout `signlatchport/cells/doubletail_layout.py` (shared helpers of
`signlatchport/layout/place.py`: tail_row, abba_quad, Builder.island rows, channel_order +
Builder.channel, rings). Same pins and benches as the StrongARM (`sim/latch.py` Comparator
`doubletail`), spec lines `block = "doubletail"` with the StrongARM's limits.

Every figure below was measured by the command named with it (schematic unless said; vcm 0.8 V,
5 fF load, 250 MHz, tt 27 C / ss -40 C / ff 125 C). Sweep results are printed by
`python -m signlatchport.sim.latch_sweep --block doubletail ...` (decks in
build/sweep_size/doubletail_<tag>*; `--base` sets the base point).

## Topology as built

Schinkel's double-tail (ISSCC 2007): input stage MTAIL1 (clk) + pair MINP/MINN (drains fp/fn,
precharged by MPREP/MPREN), latch stage MTAIL2 (PMOS on clkb) + cross-coupled MLPP/MLPN and
MLNP/MLNN, coupling NMOS MRP/MRN (gate fp/fn: hold lp/ln low in reset), the clock inverter
MCKN/MCKP inside the cell, and a buffer of two inverters per side (lp -> lpb -> outp).

Why the buffer (the latch nodes reset low; a buffer keeps the StrongARM's "outputs reset low,
winner rises"): with outp/outn taken from lp/ln directly (Schinkel's form, `out_buffer=False`)
the delay was 290 ps (tt), but the losing output rose to 541 / 431 / 577 mV (tt / ss / ff, the
sweep's `loser` column) before it fell, and at ff it crossed vdd/2 (a double decision, sweeps k
and l: `--base "...,out_buffer=False"`). Both latch nodes rise together from 0 V until the
cross-coupled NMOS (lvt, Vt ~0.6 V at L 0.15) conducts; the first inverter's trip point keeps
that common-mode rise off the outputs.

## Why it is slower and costs more than the StrongARM here (measured)

- **Regeneration runs near threshold.** At the point where lp and ln separate (~0.45-0.6 V, tail2
  at ~1.15 V), the operating point printed by ngspice (`print @m.xdut.xmlpp...[id]` etc., by
  hand, on the latch_sweep deck of the 306 ps candidate, stopped at t = 10.25 ns, +10 mV run): MLPP Id 20 uA, gm 100 uS at |Vgs| 0.65 V; MLNP Id 12 nA (off). With ~12 fF on the
  node, tau ~ C/gm ~ 120 ps, against ~25 ps for the StrongARM, whose latch NMOS carry the input
  pair's current while they regenerate. At 1.2 V the lvt NMOS (Vth 0.62 V at L 0.15, 1.5 uA/um at
  Vgs 0.6 V: `ngspice` op of nfet_01v8_lvt W 1 L 0.15) is barely on at the latch's common mode.
- **Delay floor.** Over the latch-stage sizes the delay at 10 mV (tt) stayed above ~440 ps in the
  buffered form: w_lp 1..4 um x w_tail2 2..4 um: 442..548 ps (sweeps e, f); w_ln 0.42..3 um,
  L 0.15..1: 635..1845 ps (stronger NMOS is slower: it fights the PMOS pull-up that separates
  lp/ln, sweep d); w_tail1 0.6..4 um: 648..747 ps at the early sizes (with 4 um fp/fn were
  discharged before clkb turned the latch on); 40 random points over 12 sizes
  (build/sweep_size/doubletail_r1*): best 489 ps. The pair does not move
  it (2 / 4.75 / 9.5 um wide: 549 / 525 / 511 ps, sweep c).
- **Energy floor.** The fp/fn precharge re-supplies the input pair's channel charge as in the
  StrongARM (~10 fJ per um2 of pair W*L: pair 2.0 / 4.75 / 9.5 um x 0.5: 14.7 / 29 / 53 fJ of
  precharge energy, sweep c) plus a full swing on both fp and fn; the clock inverter driving
  MTAIL2 adds 11..17 fJ (w_tail2 2..4 um), the latch stage 17..45 fJ (its PMOS pull-up fights
  the coupling NMOS until fp/fn fall), the buffers ~15 fJ (the 5 fF loads). The lowest total
  seen with the StrongARM's pair at any size: 93 fJ (tt), and that point did not decide within
  the period at ss.
- **Offset.** The latch stage's mismatch reaches the input through the coupling NMOS: with the
  StrongARM's pair, w_r 1 / 2 / 3 / 4 um gave 5.95 / 4.75 / 4.40 / 4.19 mV (40 runs, tt; sweeps
  o, r, s: `python -m signlatchport.sim.latch_sweep offset --block doubletail 'w_r=[...]'`),
  delay 455 / 469 / 490 / 512 ps and energy 115 / 123 / 130 / 137 fJ (sweeps j, t). Longer
  coupling devices are worse (L 0.5: 8.54 mV, sweep p); a larger latch PMOS or NMOS does not
  help (sweeps p, q).

## Where the double-tail wins

- **Kickback**: measured on 1 kOhm + 500 fF, tt / ss / ff: 13.6 / 11.0 / 16.5 mV schematic,
  13.0 / 9.8 / 16.2 mV extracted (`python -m signlatchport.sim.latch --block doubletail --view
  schematic|extracted ...`), against the StrongARM's 16.7 / 13.7 / 19.3 mV (schematic, README):
  the latch stage's swing does not reach the input pair's drains.
- **Input common mode**: `python -m signlatchport.sim.info --vcm-sweep --block doubletail
  --vcm-runs 20 -j 2` (sim/info.vcm_sweep, any Comparator; rows info_doubletail_schematic_vcm,
  plot build/info/doubletail_vcm_sweep.png; offsets from 20 runs, so +-30 % at 95 %):

  | vcm (V) | 0.65 | 0.7 | 0.8 | 0.9 | 1.0 | 1.125 |
  |---|---|---|---|---|---|---|
  | delay 10 mV tt / ss (ps) | 604 / 801 | 547 / 653 | 521 / 617 | 529 / 662 | 541 / 708 | 549 / 734 |
  | energy tt / ss (fJ) | 148 / 139 | 142 / 126 | 142 / 124 | 148 / 130 | 156 / 138 | 167 / 149 |
  | offset sigma tt / ss (mV) | 3.83 / 3.79 | 3.92 / 3.87 | 4.53 / 5.03 | 5.74 / 6.92 | 7.02 / 9.58 | 8.03 / 11.4 |

  The offset falls with vcm (the pair's gm/Id rises, so the latch stage's share falls) and at
  0.65-0.7 V it is under the 4 mV line; the delay is flattest over 0.7..1.125 V at tt. The
  StrongARM's rows of the same sweep come from the same command with `--block latch` (the
  lead's full `make info`; build/info/comparators_schematic_vcm_sweep.png plots every
  comparator swept).
- Not shown here: setup/hold (no bench in the project measures it).

## Shipped sizing and the spec lines it does not meet

Shipped sizing (cells/doubletail.py SIZED), measured by
`python -m signlatchport.sim.latch --block doubletail --view schematic --runs 40 -j 2` and
`... --view extracted --netlist build/checks/doubletail/pex/doubletail.pex.spice --runs 40 -j 2`
(after `python -m signlatchport.checks.run drc|lvs|pex doubletail -j 2`, all clean) and
`python -m signlatchport.cells.doubletail_layout` (area):

| line | limit | schematic tt / ss / ff | extracted tt / ss / ff | result |
|---|---|---|---|---|
| delay_10mV (ps) | 300 sch tt, 700 ext | 521 / 617 / 437 | 999 / 1243 / 782 | fail |
| delay_300mV (ps) | - | 369 / 440 / 334 | 667 / 837 / 579 | info |
| energy (fJ) | 80 sch, 100 ext | 142 / 124 / 182 | 210 / 187 / 260 | fail |
| kickback_peak (mV) | 20 | 13.6 / 11.0 / 16.5 | 13.0 / 9.8 / 16.2 | pass |
| leakage (nA, tt) | 50 | 21.5 | 20.4 | pass |
| offset_sigma (mV, 40 runs) | 4 | 4.03 tt (CI 3.30..5.17), 4.41 ss | 4.97 tt | fail |
| offset_mean (mV) | 0.5 | 0.04 tt, 0.48 ss | -0.04 / +1.36 / -0.04 | pass sch; ext ss fail (dead zone, below) |
| offset_history (mV) | 2 | pass | -0.10 / +2.25 / +0.05 | ext ss fail (dead zone) |
| noise_sigma (mV) | - | 0.33 tt, 0.35 ff; ss: 19.5 % of the noise decisions still undecided at the end of evaluation (no fit) | - | info |
| metastability_slope (ps/dec) | - | 191 / 406 / 65 | - | info |
| area (um2) | 120 | - | 224.9 (15.64 x 14.38) | fail |
| DRC KLayout / Magic, LVS, rings, antenna | 0 / 0 / match / 0 / 0 | - | clean | pass |

## Symmetric layout: the crossing box (extracted systematic offset)

The first layout had -4.94 / -5.31 / -5.60 mV of extracted systematic offset (tt / ss / ff):
fp 5.78 fF against fn 6.02 fF, lp 7.33 against ln 7.53 fF (checks/pex.caps_per_net on the RC
netlist). The lp and ln tracks sat at two heights of the channel, the quad's fp/fn straps and
verticals were at different heights per side, and the single-segment tail put its clk bar on
one side; the double-tail integrates on fp/fn, so a 4 % C imbalance is a few mV.

Now (cells/doubletail_layout.py, StrongARM's rule: the cell is its own x-mirror with the nets
swapped, and every crossing is its own point image):
- quad (abba_quad `x_v2`): each row's fp and fn straps at one height, none crossing the axis;
  four met3 verticals (row 1 fp/fn at -/+ 0.78 um, row 2 fn/fp at -/+ 2.88 um); the crossing
  gate stubs get via-less twins at their mirror x;
- channel: the lower tracks (outp/outn, lpb/lnb, clkb, tail2), then a crossing box (met2, 0.40
  pitch, bottom up: vdd shield, fp, lp, ln, fn, vdd shield; line k is the point image of line
  5 - k) where fp crosses to +2.88 and lp to its gate column at +2.40 (fn, ln mirrored); every
  stub of a box net and every fp/fn vertical spans the whole box, so a stub crosses the same
  lines as its twin; 0.60 um below the box keeps fp's line off the n-tap crossing band (vdd,
  li1), which fn's line has no counterpart of (it gave fp-vdd 0.027 fF more than fn-vdd);
- tail: MTAIL1 drawn as two mirrored segments (nf 2) with the clk bar on the axis.

Measured on the RC netlist (`python -m signlatchport.checks.run pex doubletail -j 2`, then
checks/pex.caps_per_net and the pairwise couplings as tests/test_doubletail.py::
test_twin_nets_balanced): fp / fn 8.317 / 8.318 fF, lp / ln 8.430 / 8.428, lpb / lnb 3.025 /
3.025, outp / outn 2.142 / 2.142, inp / inn 6.054 / 6.060; every coupling of each twin pair
within 2 % or 20 aF (the largest: inp-clkb 7.5 against inn-clkb 22.7 aF). Systematic offset
(`python -m signlatchport.sim.latch --block doubletail --view extracted --netlist
build/checks/doubletail/pex/doubletail.pex.spice --only offset,history --runs 40 -j 2`):
-0.04 / +1.36 / -0.04 mV (tt / ss / ff); offset_sigma 4.97 mV tt (4.87 mV before, same seeds);
offset_history -0.10 / +2.25 / +0.05 mV (-0.05 / -2.73 / +0.05 before).

The cost: fp/fn carry 2.4 fF more (the box line, the shield beside it, four verticals instead
of two) and lp/ln 1.0 fF more: extracted delay_300mV +7 % (622 / 777 / 544 -> 667 / 837 /
579 ps), energy +9 % (193 / 171 / 239 -> 210 / 187 / 260 fJ); delay_10mV fell (1045 / 1362 /
767 -> 999 / 1243 / 782 ps: the 10 mV input no longer loses 5 mV to the offset); area 206.8
-> 224.9 um2 (channel 2.91 -> 4.07 um high).

The ss offset_mean (and the ss offset_history) is a dead zone, not an imbalance: at ss -40 C
the extracted cell leaves inputs within about +-1.8 mV undecided at the read time (end of
evaluation, 1.975 ns after the edge; the sys deck, build/latch/doubletail/extracted/sys_ss/
sys.log, prints unresolved decisions at 0, 1.17, 1.32, 1.46, 1.76 mV). lp and ln are still
separating then (0.77 / 0.52 V at +1 mV input, wrdata of the deck by hand), and the falling lpb
kicks outp below 0 through MB2's gate-drain C (-18 mV) before outp rises: an undecided output
leans the wrong way, so the bisection stops at the dead zone's edge, on a side set by tiny
asymmetries (-1.36 / +1.36 / +1.50 mV for three layouts differing by < 0.03 fF). Meeting the
ss line needs the cell faster at ss (the failing delay lines), not more symmetry.

Verilog-A: the StrongARM's behavioural model (hdl/strongarm_va.va) with the double-tail's own
values t0 = 290 ps, tau = 47.7 ps, vfs = 1.2 V (hdl/va_values.json, written by
`python -m signlatchport.handover.calibrate --cells doubletail -j 2`; the wrapper
views/doubletail/doubletail_va.spice passes them). Against the transistor netlist on the
same delay bench (tests/test_doubletail.py): within 3 % at 10 and 300 mV (the calibration
points), 7.2 % at 30 mV (437.6 ps transistors, 469.1 ps model): the double-tail's delay against
ln(1 + vfs/dv) is convex, the reused law a straight line in it (the StrongARM's model meets 5 %).

Not run here: `make mc` (500 runs) for the double-tail (`python -m signlatchport.sim.latch
--block doubletail --view schematic --only offset --runs 500 -j 2`, a Makefile line of `mc`).

The unmet rows are in spec/unmet.toml with these causes; no limit was changed.
