# Specification, milestone 1 (issue 3)

The limits live in `spec/signlatchport.toml`; this page records why each line is what it is. Every
number below comes from the hand analysis in `signlatchport/analysis/` (run
`python -m signlatchport.analysis`; it writes `build/analysis/predictions.json`). Device data are
not guessed: `python -m signlatchport.analysis.kit` measures them with ngspice from
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (corners tt 27 C, ss -40 C, ff 125 C) and
writes `signlatchport/analysis/kit_params.json`.

## Device data used (tt, W = 1 um, measured)

| flavour (L um)        | Vth V | Id(Vgs=1.2) uA/um | Ron ohm*um | Cgg fF/um | Cdb+Cgd fF/um | Avt mV*um |
|-----------------------|-------|-------------------|------------|-----------|---------------|-----------|
| nfet_01v8 (0.15)      | 0.77  | 134               | 1348       | 1.48      | 0.77          | 4.50      |
| nfet_01v8_lvt (0.15)  | 0.64  | 191               | 1109       | 1.40      | 0.68          | 5.61      |
| nfet_01v8_lvt (0.5)   | 0.53  | 92                | 3061       | 3.92      | 0.68          | 5.61      |
| pfet_01v8 (0.15)      | 0.73  | 38                | 6777       | 1.33      | 0.54          | 5.83      |
| pfet_01v8_lvt (0.35)  | 0.28  | 50                | 6995       | 2.86      | 0.49          | 11.49     |

Avt (Pelgrom, one device, sigma(Vth) = Avt / sqrt(W L)) is **measured** by a 40-run mismatch Monte
Carlo (`tt_mm`, `setseed 1`, W = L = 1 um, BSIM `vth`), not read from the slope parameters
(the mismatch files hold several slopes per bin, e.g. nfet_01v8 `vth0_slope` 3.356e-3 and
`vth0_slope1` 7.356e-3, so a single number from them would be ambiguous). Junction caps assume
ad = 0.29 W (contacted diffusion); Vth is BSIM `vth` at |Vds| = 50 mV.

## Model (latch.py) and what it leaves out

Phases after clk rises: t1 = C_x Vthn / I_half (xp/xn fall until the cross-coupled NMOS turn
on), t2 = C_l |Vthp| / I_half, gain to lp/ln A = gm/I_half (Vthn C_x/C_l + |Vthp|),
regeneration tau = C_l / (gm_n + gm_p) with both cross-coupled devices at I_half (the metastable
point), t_reg = tau ln((Vdd/2)/(A dVin)), output inverter t_inv = C_out (Vdd/2) / Idsat_p.
Currents come from the measured Id(Vgs) table, scaled 1/L from the nearest measured L; the tail is
in triode (bisection on the tail node). Offset: sigma of each pair = sqrt(2) Avt / sqrt(W L),
input pair direct, cross-coupled NMOS divided by A1 = gm/I_half Vthn, PMOS by A. Energy:
E = (2 C_x + C_l (1 + |Vthp|/Vdd) + C_out) Vdd^2 (what really swings each decision); the seed-001
form 2 (C_x + C_l + C_out) Vdd^2 is also given (`energy_seed`, an upper bound: 91 fJ for the proposed
sizing). Kickback: tail-node step (vcm - Vth_in to the evaluation tail voltage within the clock edge)
through 2/3 Cgg, and the drain fall through Cgd, each an RC-filtered ramp into Cgg + Csource behind
Rsource. Area: device footprints x 1.75, the factor that turns the seed-001 sizes into its 50.5 um2
layout. Left out: velocity-saturation detail beyond the table, the Cgs of the input pair changing
during integration, noise in regeneration, systematic layout offset. Stated tolerances (`factor`
in `predictions()`): delay 2, energy 1.5, offset 1.5, kickback 3, leakage 10, area 1.5.

## The port's starting point (seed 001 sizes at 1.2 V) and the proposed sizing

Seed sizes: input 3/0.5 (lvt), tail 2/0.15, precharge 4 x 0.42, cross NMOS 1/0.15, cross PMOS
1/0.35 (lvt), inverters 0.42/0.84. **Proposed** (`latch.PROPOSED`; the latch helper decides final
sizes by simulation): input pair **16/0.5 nf=4** lvt, tail 2/0.15, precharge **4 x 0.6**
(clocked width 4.4 um <= 5 um), cross NMOS **1.5/0.15**, cross PMOS **1/0.5** lvt, inverters
**0.75/1.5**. Conditions as decided below (vcm 0.8 V, 5 fF load, 20 ps edge, 250 MHz).

| measure (tt unless noted)    | seed start | proposed | unit   |
|------------------------------|-----------:|---------:|--------|
| delay_10mV                   | 301        | 249      | ps     |
| delay_10mV ss / ff           | 563 / 194  | 440 / 165| ps     |
| delay_300mV                  | 253        | 218      | ps     |
| energy (tt / ss / ff)        | 33 / 36 / 30 | 69 / 75 / 63 | fJ |
| offset_sigma                 | 8.5        | 3.6 (in 2.8, ncc 1.5, pcc 1.7) | mV |
| kickback_peak tt / ff        | 3.3 / 4.7  | 10.4 / 15.2 | mV  |
| leakage tt (ff)              | 2.6 (785)  | 2.7 (849) | nA    |
| noise_sigma                  | 0.81       | 0.37     | mV     |
| metastability_slope (tau ln10) | 47       | 47       | ps/dec |
| area                         | 51         | 115      | um2    |
| precharge time (7 tau on lp) | 0.86 ns tt | 0.90 ns tt, 1.41 ns ss | (half period 2 ns) |
| ref_delay_10mV (seed bench, 500 MHz, vcm 1.0 V) | 221 (seed measured 153) | - | ps |
| ref_power (seed bench)       | 16.7 (seed measured 32.2) | - | uW |

Internal figures, proposed, tt: C_x 13.7 fF, C_l 11.4 fF, C_out 6.4 fF, I_half 97 uA, gm/Id 11.4,
t1 108 ps, t2 33 ps, A 13.8, tau 20.6 ps, t_inv 67 ps. Metastability: at 250 MHz the time left for
regeneration is about 1.7 ns = 80 tau, so an input below about 1e-39 V stays unresolved: the
probability for a uniform input over +-0.6 V is negligible; it matters only for the delay law
(47 ps more per decade less input).

The seed reference predictions differ from the seed's measured 153 ps / 32.2 uW by 1.4x / 0.5x:
its load and its inverter sizes are not stated; both within the stated factor 2 for delay, the
power not (the seed likely drove a larger load); explained, not tuned away.

## Trade-offs at 1.2 V (numbers from the analysis)

**Offset against energy, area and delay.** The 4 mV offset needs the input pair (Avt 5.6 mV*um)
at W*L of about 8 um2: input width at L = 0.5 (tt, vcm 0.8):

| w_in um | offset mV | energy fJ | area um2 | delay tt / ss ps | kickback ff mV |
|--------:|----------:|----------:|---------:|-----------------:|---------------:|
| 3       | 8.2       | 44        | 61       | 333 / 605        | 4.7            |
| 6       | 6.0       | 50        | 73       | 272 / 487        | 8.0            |
| 10      | 4.6       | 57        | 90       | 252 / 446        | 11.4           |
| 16      | 3.6       | 69        | 115      | 249 / 440        | 15.2           |
| 24      | 2.9       | 84        | 148      | 258 / 452        | 18.9           |

16 um is the smallest width that leaves margin on 4 mV (40-run MC has about 11 % sampling
error); it costs +25 fJ and +54 um2 against the seed pair. The cross-coupled pairs matter too:
at seed sizes the lvt PMOS pair alone contributes 4.9 mV; L 0.35 -> 0.5 and a larger gain A
(wider pair, higher gm/Id) bring it to 1.7 mV.

**Reset time against the 5 um clocked-width budget.** Precharge PMOS Ron = 6777 ohm*um (tt),
10591 (ss). lp/ln must reset to within 1 mV (7 tau) inside the 2 ns half period:

| w_pre um | clocked width um | t_pre tt / ss ns |
|---------:|-----------------:|-----------------:|
| 0.42     | 3.68             | 1.28 / 2.00      |
| 0.60     | 4.40             | 0.90 / 1.41      |
| 0.75     | 5.00             | 0.73 / 1.14      |

0.42 um fails at ss with the larger (proposed) lp node; 0.6 um is the chosen margin; 0.75 um
uses the whole budget for 0.3 ns. Energy changes by under 1 fJ across the three.

**Input common mode.** proposed sizing: vcm 0.7 / 0.8 / 0.9 V gives delay tt 355 / 249 / 210 ps,
ss 767 / 440 / 339 ps, offset 3.37 / 3.60 / 3.80 mV, kickback (ff) 12 / 15 / 17 mV. At 0.7 V the
lvt pair sits below its ss Vth. 0.8 V chosen. **Load:** 10 fF -> 5 fF saves 52 ps (301 -> 249 ps)
and 7 fJ. **Device flavour:** lvt input pair is needed for overdrive at 1.2 V (regular nfet_01v8 Vth
0.77 V leaves the pair in subthreshold at vcm 0.8 V); the cross-coupled NMOS stays regular Vt for
leakage (off at Vds = Vdd after the decision; lvt leaks 2x at tt, 6x at ff per um).

**Body effect against Ron variation (S/H).** Switch nfet_01v8_lvt 16/0.15, Vgs = 1.2 x 295/(295+40)
= 1.06 V: body at vss gives Ron 106 -> 138 ohm over 0..1.2 V, variation 26 % (tt), 42 % (ss),
17 % (ff), SFDR 64 / 59 / 67 dB (track-lag + injection model, 31/64 fs). Alternatives: wider switch
(does not change the ratio), larger CB (Vgs 1.2 V: 17.5 % tt, still failing), regular Vt (37 %),
**bulk bootstrapping in a deep n-well** (body follows vin): Vth constant, variation ~0 in the model,
SFDR limited by second-order terms (well and gate junction caps), taken as 75 dB. Cost: deep n-well
area and the p-well/deep-n-well junction on the input. The S/H helper's `body_follow=True` is this.

## Milestone 1 table

| line | original | decided | reason | analysis figure |
|------|----------|---------|--------|-----------------|
| latch delay_10mV tt, schematic | 300 ps max | **300 ps max (confirmed)** | half of 250 MHz period is 2 ns; 300 ps leaves room for the later extracted view | 249 ps (proposed), 301 ps (seed sizes) |
| latch delay_10mV tt/ss/ff, extracted | 700 ps max | **700 ps max (confirmed, at risk)** | > 2x margin to the 2 ns half period | 440 ps ss schematic x 1.5 layout = 660 ps; seed saw x1.9 (153 -> 287 ps) |
| latch energy, extracted | 80 fJ max | **100 fJ max (revised)** | the 4 mV offset line forces W*L ~ 8 um2 input pair: +25 fJ vs seed pair | 69 fJ tt / 75 fJ ss schematic x 1.3 wiring = 90-98 fJ |
| latch energy, schematic, all corners | (none) | **80 fJ max (added)** | check energy before layout | 69 / 75 / 63 fJ tt/ss/ff |
| latch offset_sigma tt | 4 mV max | **4 mV max (confirmed)** | below one 6-bit step; needs the 16/0.5 pair | 3.6 mV (2.8 pair, 1.5 NMOS, 1.7 PMOS); seed sizes 8.5 mV |
| latch kickback_peak | 20 mV max | **20 mV max (confirmed; source fixed to 1 kOhm + 500 fF)** | source = the 500 fF hold cap the latch reads; with 0 F the common-mode tail kick is 78 mV tt on 1 kOhm | 10.4 / 9.6 / 15.2 mV tt/ss/ff |
| latch leakage tt | 50 nA max | **50 nA max (confirmed)** | zero static power (seed): only subthreshold leakage | 2.7 nA tt (849 nA at ff 125 C, not a spec corner) |
| latch area | 120 um2 max | **120 um2 max (confirmed, at risk)** | compact layout with the offset-driven input pair | 115 um2 estimate (seed-calibrated, factor 1.5) |
| sh ron_variation | 15 % max | **15 % max (confirmed)** | requires bulk bootstrapping (deep n-well) | ~0 % with body following vin; 26 % tt / 42 % ss with body at vss |
| sh sfdr | 60 dB min | **60 dB min (confirmed)** | 64-point coherent FFT, input 31/64 fs, 1.18 V p-p | body at vss: 59 dB ss (fails); bulk bootstrapping: > 75 dB (model) |

Other S/H predictions (not spec lines; for the benches): kT/C 91 uV (SNR_ktc 73.4 dB tt for a
0.6 V sine), Ron 106 ohm, bandwidth 3.0 GHz, settling far beyond 12 bits in 10 ns, pedestal up to
34 mV (linear in vin: gain/offset error, not distortion), droop 0.9 uV tt / 0.23 mV ff per half
period, hold feed-through about -59 dB (rough: Cds taken as 10 % of Cgd overlap, factor 10).

## Fixed conditions (spec/signlatchport.toml [conditions.*])

- **Input common mode 0.8 V** (was 0.7): see the vcm sweep above.
- **Output load 5 fF per output** (was 10): a SAR logic flip-flop input plus wire.
- **Clock edge 20 ps 10-90 %** (kept), clock 250 MHz, clk high = evaluate, 10 mV input difference.
- **Kickback**: 1 kOhm from an ideal DC source to each input pin and 500 fF from the pin to vss;
  measured as the worse of max |v(inp) - DC| and max |v(inn) - DC| over one full clock period in
  steady state (third cycle), at 10 mV input.
- **Energy**: vdd supply charge x vdd over whole periods per decision; clock-source energy excluded.
- S/H: 1.2 V, 50 MS/s, 500 fF, input 0..1.2 V, 64-point coherent FFT.
- Corners tt 27 C, ss -40 C, ff 125 C; Monte Carlo 40 fixed-seed runs in CI, 500 by `make mc`.

## After milestone 1: what the benches found (2026-12-16, no limit changed)

The schematic benches (`python -m signlatchport.sim.latch --view schematic --runs 40 -j 8`)
showed that milestone 1's energy figure left out one term: every precharge, the input pair
charges the tail node from 0 V to about vcm - Vth (0.34 V tt, 0.44 V ff), and that channel and
tail charge is dumped to ground at the next evaluation. Measured in the sizing sweeps
(`python -m signlatchport.sim.latch_sweep`), it costs about 6 fJ (tt) to 7 fJ (ff) per um2 of
input-pair W*L, and it also sets the common-mode kickback (Cgs x tail swing on the 500 fF source).
Offset scales as 1/sqrt(W*L), so energy x sigma^2 is bounded below in this topology:

| input pair (lvt) | energy tt/ss/ff (fJ) | kickback tt/ss/ff (mV) | offset sigma tt (mV, 40 runs) |
|---|---|---|---|
| 16/0.5 nf8 (W*L 8) | 113 / 91 / 140 | 26 / 17 / 32 | 3.82 |
| 12/0.5 nf4 (W*L 6, shipped) | 99 / 89 / 128 | 20.2 / 16.4 / 23.1 | 3.46 (95 % CI 2.84..4.45) |
| 10/0.5 nf4 (W*L 5) | 79 / 70 / 98 | 17 / 13 / 20.5 | not run (pair alone ~3.5) |

So the schematic energy line (80 fJ) and the kickback line (20 mV at ff) cannot be met together
with the 4 mV offset line by sizing this latch. The limits stay as decided: a user who asked
for a low-offset cell keeps the offset line, and the failing lines are reported as FAIL by
`make check-spec` and listed with their causes in `tests/deviations.py`. The remedies are
architectural and belong to phase 2: the double-tail latch (the input stage does not charge the
regenerating nodes) and a capacitive offset trim (lets the input pair shrink to W*L ~ 2 um2).
The hand analysis now counts this term (`signlatchport/analysis/latch.py` energy_parts(): tail
and channel charge, and the static current after the decision) and the latch test checks its
energy both ways again.

## Session 2 (2026-12-16): the re-sized latch and a decision for the spec owner (no limit changed)

The energy split by clock phase and device group (`python -m signlatchport.sim.latch_sweep`,
new) showed where the charge goes: of 99 fJ (tt, 12/0.5 pair), 82 fJ is drawn in precharge,
61.5 fJ of it through the xp/xn precharge devices. At the end of evaluation tail, xp and xn are at
0 V under gates at 0.8 V, so the pair's channel is fully inverted; the precharge re-supplies
Cox W L (vcm - Vt) from vdd: ~10 fJ (tt) / 11 fJ (ff) per um2 of pair W*L. The latch devices'
own mismatch is negligible (MNP/MNN L 0.15 -> 0.3: sigma unchanged); the 40-run fit over 4, 6
and 12 um2 pairs is sigma^2 = 66.3 / (W L) + 0.92 mV^2. Widths that help the pair's gain during
integration (latch NMOS, precharge) buy offset at 0.35..0.6 mV^2 per fJ, more cheaply than area.

Shipped sizing (cells/strongarm.py SIZED, pair 9.5/0.5): schematic tt/ss/ff energy 85 / 77 / 110 fJ,
kickback 16.7 / 13.7 / 19.3 mV (now passing), offset 3.58 mV (40 runs, CI seed) and 4.12 mV
(500 runs, `make mc`), delay 280 ps tt
(`python -m signlatchport.sim.latch --view schematic --runs 40`). What is left:

- 80 fJ at tt needs W*L ~ 4.25 um2, sigma ~ 4.1 mV; 80 fJ at ff needs ~3.5 um2 (sigma ~4.5 mV):
  with vcm 0.8 V and the kit's Avt and Cox, the energy lines and the 4 mV offset line exclude
  each other in this topology, by ~5 fJ at tt and ~30 fJ at ff.
- Decision asked of the spec owner (not taken here): either (a) keep offset 4 mV and set the
  schematic energy line from the measured bound (~86 fJ tt, ~112 fJ ff, extracted +22 fJ), or
  (b) keep 80 fJ and accept offset ~4.5 mV with a trim (phase 2), or (c) a lower vcm (less
  channel charge, slower at ss). Until then the lines stay and report FAIL.

## Session 3 (2026-12-16): one more sizing option measured, and reproducible noise benches (no limit changed)

**xp/xn precharge removed** (MPRE3/MPRE4 out; xp/xn then reset to vdd - Vthn through the
cross-coupled NMOS; all else SIZED), measured with the spec benches on a hand-edited netlist
(`run_benches('schematic', <netlist>, only=('tran', 'offset'), runs=40)`), against SIZED:

| variant | energy tt/ss/ff (fJ) | delay 10 mV tt/ss/ff (ps) | kickback tt/ss/ff (mV) | offset tt / ss (mV, 40 runs) |
|---|---|---|---|---|
| SIZED (4 precharge lvt 1.5/0.35) | 85 / 77 / 110 | 280 / 342 / 268 | 16.7 / 13.7 / 19.3 | 3.58 / 3.47 |
| xp/xn precharge 0.42/0.35 | 83 / 74 / 105 | 273 / 334 / 260 | 16.5 / 13.4 / 19.1 | 3.67 / 3.52 |
| no xp/xn precharge | 72 / 62 / 96 | 253 / 302 / 243 | 14.8 / 11.7 / 17.7 | 4.32 / 4.31 |

Removing the xp/xn precharge saves C_x x Vthn x vdd per side (~13 fJ) and shortens phase 1, but
the shorter integration refers the latch pairs' mismatch with less gain: offset 4.32 mV, and the
ff energy (96 fJ) still fails. It moves the conflict, it does not remove it, so SIZED stays and
the decision asked above stands. (The 0.42 um xp/xn precharge row is the same trade, smaller.)

**Noise benches made reproducible.** ngspice 45's trnoise ignores `setseed` and `.option seed`
(measured: two runs of one deck gave ff latch noise 0.467 and 0.373 mV, and that spread made one
CI run fail the hand-analysis check). The latch noise bench and the S/H kT/C FFT now inject
numpy Gaussian samples (seeded) as PWL sources, with the same rms per sample and the same linear
interpolation as trnoise; a seed gives the same rows on every run. The S/H test now also checks
the bench's kT/C SNR against an ideal sampler fed the very same noise samples (within 1 dB).
The latch noise hand analysis integrates the pair's noise while the pair stays in saturation
(`analysis/latch.py` t_integrate: t1 plus the fall of xp/xn with lp/ln to vcm - Vth_in), not
over t1 alone; prediction / bench is now 1.1 / 1.2 / 1.5 at tt / ss / ff (was 1.5 / 1.5 / 2.2).

**S/H kT/C on the extracted view.** `.noise` on the vout pin is now integrated to 20 GHz, the
bandwidth the reading latch can see (it integrates its input for >= 50 ps), not to 10 THz: the
vout wiring behind ~18 ohm of strap has its own wideband kT/C (pole ~300 GHz), which had read
383 uV rms (tt) against 91 uV of kT/(500 fF). Now 80 / 65 / 96 uV schematic and 96 / 76 / 113 uV
extracted (tt / ss / ff; `python -m signlatchport.sim.sh`). No spec line reads it.

**Finding, no spec line: S/H hold feed-through on the extracted view is -46.5 dB** (schematic
-90 dB tt). The extraction puts 2.55 fF between vin and vout (C-only netlist, one
lumped element: not yet split by shape; the switch's interleaved source/drain columns and the
vin via stacks next to the vout bar are the likely places); with 500 fF that is 0.5 % of the input's change during hold. In a SAR whose input moves during
conversion that is ~1.3 LSB at 8 bits. The FFT line does not see it (linear, it lands in the
signal bin). Remedies for a later issue: fewer, longer switch fingers or a grounded shield
between the vin and vout straps; a feed-through line in the spec if the ADC team needs one.

## Issue 13 (no limit changed): the lines every planted fault must trip

Five lines were added; each states its reason in `spec/signlatchport.toml`, and every line now
carries `brief` (the brief's figure, or "none") and `revised` (why it departs), printed by
`make check-spec`.

- **latch offset_mean, schematic, tt and ss, |value| <= 0.5 mV (bound abs_max).** The
  systematic offset: one bisection on the nominal models (no mismatch). The drawn circuit is
  symmetric, so it measures 0.04 mV (half the 0.08 mV bisection step) at tt and ss
  (`python -m signlatchport.sim.latch --view schematic --only offset`); an input device at half
  width measures +60.3 mV. The Monte Carlo mean is kept as `offset_mc_mean` (information: with
  40 runs its sampling error is sigma/sqrt(40) ~ 0.6 mV, too coarse for a 0.5 mV bound).
  Measured, not a line yet: the extracted netlist gives -1.87 mV at tt (same bisection, 2 ps
  step), so layout asymmetry, not sampling, sets the extracted mean.
- **guard_ring_gaps, latch and S/H, 0.** The ring check (`signlatchport/checks/rings.py`).
- **antenna_magic, latch and S/H, 0.** Magic's antennacheck; inside these cells only the input
  and clock gates lack a diffusion, so the rule really applies at chip level, where those pins
  are routed (see `signlatchport/checks/antenna.py`).

## Issue 19 (no limit changed): the S/H through 50 ohm, and its hold feed-through

Four lines were added (block sh, schematic and extracted, tt/ss/ff), each with its reason,
brief = "none" and revised: `sfdr_50ohm` (the FFT bench with [conditions.sh] rsource_ohm = 50 ohm
in series with the ideal source, 60 dB min) and `hold_feedthrough` (held-output change against a
vin move during hold, 20 log |dvout / dvin|, worst of 0 -> 1.2, 1.2 -> 0, 0.6 -> 1.2 and
0.6 -> 0 V, moved 1.5 ns after the sampling edge in 0.2 ns, read 0.1 ns before and 0.5 ns after;
at most -70 dB). Benches: templates/sh_fft.cir.j2 (substitution `rsrc`), templates/sh_feed.cir.j2;
`make sim`, `make sim-pex` and CI's tests/test_sh.py and tests/test_extracted.py run them.

**Kick-back into the source, fixed by design.** The spur with 50 ohm was HD2 from the body and
bottom-plate pull-downs: MK2 (gate clkb) and MB1 (gate clkbd, which rises as fast as clkb at
the hold edge) pulled bk and bot to vss while g was still high, so vin -> MK1 -> bk -> MK2 and
vin -> MB4 -> bot -> MB1 drew a current proportional to vin at the sampling instant (vin dipped
15 to 30 mV through 50 ohm, 0.1 ns after the edge, ff). MB1 and MK2 are now gated by gl ("g is
low", a native copy of g inverted), so they start once the switch is off at every corner; the
slow inverter is gone. Measured by `python -m signlatchport.sim.sh` (schematic) and
`python -m signlatchport.sim.sh --view extracted --full --netlist ...` (see the cell docstring
and the issue-19 report for the numbers).

**Hold feed-through: not met.** The 2.55 fF from vin to vout in the extraction is 2.19 fF of the
switch's own interleaved drain and source columns (MS extracted alone, tests/test_sh_layout.py)
and 0.36 fF of straps: separating and shielding the straps cannot reach the 160 aF a -70 dB line
allows. At ff 125 C the schematic fails too (-66 dB: weak inversion of the lvt switch when vin
reaches 0 V in hold). A T pair (ShParams.mso_w: MS vin -> mid, MSO vout -> mid, MSH mid -> vss
on gl) meets the line (< 1 aF, -92 dB schematic ff) but doubles Ron, and its extracted Ron
variation and SFDR fail their lines; it is kept as a parameter with a planted fault (its shield
opened: tests/cases/faults.toml sh_mid_shield_open) and the rows are in spec/unmet.toml.

The .noise lower limit moved from 1 kHz to 1 Hz (the static-track operating point is not
boosted, so the switch pole is low there), and the droop and feed-through decks echo differences
(ngspice prints 6 digits: 10 uV at 1 V).

## Issue 12 (session 4, no limit changed): the StrongARM re-sized, and three new lines

The spec owner's answer stands: no limit moved. The latch now meets every schematic line and
every extracted line but one with the brief's own flavours except the cross-coupled NMOS (lvt,
reason in the cell): the regular pfet_01v8 precharge on lp/ln only (xp/xn return through MNP/MNN)
and a regular-Vt PMOS in the output inverters. The line it misses is the extracted offset sigma:
4.50 mV on 200 runs at tt (schematic 3.92 mV on 500), in spec/unmet.toml with its cause. The measured trades are the comments of `cells/strongarm.py` SIZED
(`python -m signlatchport.sim.latch_sweep`, its `offset` and `extracted` modes).

New lines (each a found problem, not a relaxation):

* **offset_mean, extracted, tt/ss/ff, |value| <= 0.5 mV** (the issue asked for it). The layout is
  now its own mirror image with the twin nets swapped (`layout/strongarm.py`); the crossings that
  cannot be mirrored are pairs of shielded tracks with identical surroundings.
  `tests/test_latch_layout.py::test_twin_nets_balanced` holds the extracted ground C and every
  coupling of xp/xn, lp/ln, outp/outn and inp/inn within 2 % (an absolute floor of 10 aF for the
  smallest couplings, 0.1 to 0.25 % of a twin net's C).
* **offset_history, schematic and extracted, tt/ss/ff, |value| <= 2 mV**: the decision threshold
  after a +300 mV decision minus after a -300 mV one at 250 MHz (`templates/latch_history.cir.j2`).
  With a 1.2 um regular precharge the extracted latch did not reset lp/ln at ss -40 C within the
  2 ns precharge (the losing node dips while MNN fills xn from it): the next decision leaned away
  from the previous one by 31.6 mV, and a +10 mV input was decided wrong in the second cycle of
  the delay bench. The shipped 2.0 um precharge with 1.0 um MNP/MNN gives 0.05 mV.
* The offset, systematic and history decks now read the decision at the end of the evaluation
  half period (`sim/latch.read_after`), not 1.2 ns after the edge: at ss -40 C the extracted
  latch takes 1.6 ns to resolve 0.3 mV, and the lp/ln fall kicks outp - outn negative while it
  resolves, which read as +0.48 mV of systematic offset (a bench artefact: the mirrored netlist
  gave the same sign).

## Session 5 (no limit changed): why the extracted latch offset is higher, and the flash tile's spread

**Extracted offset.** The extracted latch reads 4.50 mV on 200 runs at tt (`python -m
signlatchport.sim.latch --view extracted --netlist build/checks/strongarm/pex/strongarm.pex.spice
--only offset --corners tt --runs 200`), the schematic 3.92 mV on 500. A per-device sensitivity
(a DC source in series with each gate, shifted by that device's own +-1 sigma of the models'
delvto, the offset bisected to 0.01 mV; linear to 2 sigma: 0.1175 at 0.25 sigma, 0.1179 at 2)
splits the variance:

| expected offset (mV^2) | schematic (layout-form netlist) | extracted RC |
|---|---|---|
| input pair | 12.56 | 12.53 |
| MNP/MNN (latch NMOS) | 3.23 (sensitivity 0.090) | 5.50 (0.118) |
| precharge | 0.11 | 0.07 |
| expected sigma | 3.99 mV | 4.25 mV |

The seed-1 draws read back from ngspice predict 4.54 mV with this linear model (4.50 measured,
correlation 0.9995): the rest of the gap is that sample. What raises the latch NMOS share is the
lp/ln wiring, above all the 1.12 fF lp-ln coupling: with only that capacitor removed the
sensitivity is back at 0.092, moved to ground 0.1035; with no C on lp/ln 0.061; extra C on xp/xn
lowers it (0.152 without xp/xn C). Within 100 fJ at ff and 700 ps at ss the best sizing on this
layout is w_ln 1.3 um, w_tail 3.4 um: 3.95 mV expected (3.91 mV on 200 runs) at 295.4 ps
schematic delay (limit 300) and 99.6 fJ extracted ff energy. That is not taken: it passes by
the sample, not by the design. The remedy is a floorplan with much less lp/ln wiring C and
coupling (without it the extracted latch would also sit at 87.8 fJ ff and 480 ps ss).

**Flash tile Monte Carlo.** The first full `make sim` of the tile's Monte Carlo (40 runs, tt;
its decks had never run: the mismatch section and the tap-shift variables were broken) shows the
transition spread growing with each latch's input common mode: sigma of T(1..7) 4.4 / 4.5 / 4.6 /
5.2 / 4.6 / 15.9 / 75.5 mV at 0.675 .. 1.125 V (on the tile with the resized hold latches and
encoder; 3.5 / 4.6 / 4.7 / 5.5 / 5.7 / 17.8 / 65.7 mV before), so DNL and INL over mismatch miss
0.5 LSB at T(6) and T(7) (2.54 / 2.68 LSB worst) while T(1..5) stay within 0.34 LSB in every run
(spec/unmet.toml). The nominal tile passes (tests/test_flash.py). The lone StrongARM's offset
grows with common mode too, but far less (`make info`, vcm sweep, 40 runs, tt: 3.34 / 4.11 /
5.55 / 9.14 mV at 0.8 / 0.9 / 1.0 / 1.125 V; docs/datasheet_latch.md), so the tile's spread at
T(6) and T(7) is not the latch's offset alone; the input networks under each latch's kickback
at high common mode are the suspect, not yet analysed.

A redraw tried this session and not shipped (measured on a branch, same commands): gate
verticals of the cross-coupled pair on met4 at +-1.8 um instead of met3 at +-1.34 um, the clock
spine on the axis between the drain verticals, no met1 vss floor under the crossing box, lp/ln
drain columns strapped in met1 at one contact. The lp-ln coupling fell from 1.12 to 0.82 fF, the
latch NMOS sensitivity from 0.118 to 0.1045, the extracted offset from 4.50 to 4.36 mV (200
runs), the ss delay from 689 to 653 ps, while the ff energy rose from 99.23 to 99.34 fJ (the
clock now couples 0.43 fF into each of lp/ln). It does not reach 4 mV: with no lp/ln wiring at
all the linear estimate is 3.75 mV, so the lever left is the pair's area, which needs energy
room at ff (~10 fJ per um2 of pair).
