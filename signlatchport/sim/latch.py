"""Comparator benches over corners and mismatch Monte Carlo, for any cell with the pins
clk inp inn outp outn vdd vss (StrongARM, double-tail, trimmed latch): a `Comparator` names the
spec block, the cell factory and its parameters; extra pins (trim bits) are tied by the bench.

python -m signlatchport.sim.latch [--block latch] [--view schematic|extracted] [--netlist PATH]
    [--corners tt,ss,ff] [--runs N] [--seed S] [-j N]

Decks come from templates/latch_*.cir.j2 (named substitutions: corner, temp, seed, dut, sizes,
conditions from spec [conditions.latch]); each deck parses the kit once and runs many analyses;
independent decks run as parallel processes (sim/ngspice.run_many). Measures are the pure
functions of sim/measures.py over the written waveforms. Rows: results.record("latch_<view>").
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

import jinja2
import numpy as np

from .. import results, spec as specmod
from ..cells.doubletail import SIZED as DT_SIZED, doubletail
from ..cells.strongarm import SEED001, SIZED, StrongArmParams, strongarm
from ..pdk import spice_lib
from ..writers import spice
from . import measures as M
from .ngspice import SimError, read_wrdata, run_many

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "templates"
BUILD = ROOT / "build" / "latch"
MC_CORNERS = ("tt", "ss")      # Monte Carlo at tt and the worst corner for offset (ss, -40 C)
# V, delay vs input difference, 2 mV to 300 mV (4 points <= 10 mV for the slope fit).
# Why not lower: at ff 125 C both latch nodes fall together during integration and the output
# inverters (lvt PMOS, trip ~0.6 V) switch before regeneration has separated lp/ln, so below
# ~1 mV the losing output glitches up to 0.8 V (0.3 mV) / 0.51 V (1 mV) before it falls back
# (measured, h14). That is the normal metastable behaviour of a StrongARM, not a wrong decision;
# the sizing remedy (inverter PMOS 1.5 -> 1.0 um) cost ~20 ps at 10 mV tt (over the 15 ps
# allowance) and did not clear 0.3 mV at ff. So the sweep starts where every corner decides
# cleanly (loser < 0.36 V at 2 mV, ff) and the glitch is measured at GLITCH_VD as information.
# A double decision at 10 mV or 300 mV still raises (decision_delay).
SWEEP_VD = np.logspace(math.log10(2e-3), math.log10(0.3), 12)
GLITCH_VD = 3e-4               # V, input of the informational glitch run (losing-output peak)
NOISE_GAMMA = 1.0              # channel thermal-noise factor (same as analysis/latch.py GAMMA)
VRANGE = 0.05                  # V, offset bisection range +-
RESOLUTION = 0.08e-3           # V, bisection stops below this (< 0.1 mV)
SYS_VRANGE = 0.3               # V, +- range of the systematic-offset bisection (nominal models):
#                                wide enough to measure, not clip, a grossly asymmetric pair
MC_CHUNK = 20                  # Monte Carlo runs per deck (seed * 1000 + deck index); 500 runs = 25 decks
BENCHES = ("tran", "noise", "offset", "history", "ref")
# Extracted view: only what its spec lines need (delay_10mV, energy, kickback_peak, leakage at
# every corner; offset_sigma at tt). Noise, the delay sweep and the seed reference are schematic
# information: they would triple the extracted run time and add no spec row.
EXTRACTED_BENCHES = ("tran", "offset", "history")
# Offset Monte Carlo on the extracted view: max time step 10 ps instead of 2 ps. Each run only
# reads the sign of v(outp) - v(outn) 1.2 ns after the clock edge, when the outputs are at the
# rails; the local-error control (reltol 1e-4) still refines the step at the clock edge
# (a breakpoint) and during regeneration. Checked on the schematic: same 40 offsets within the
# 0.08 mV bisection resolution (see tests/test_extracted.py).
MC_TSTEP_EXTRACTED = 10e-12
# Leakage run on the extracted view: max step 20 ps (2 ps elsewhere). 40 ns of a static state
# (clock held high) took 20000 steps; the decision edge is still resolved by the local-error
# control and the current is averaged over the last 5 ns (checked in tests/test_extracted.py).
LEAK_TMAX_EXTRACTED = 20e-12
# Bench clock (templates/latch_common.cir.j2): a clock buffer's output, CLK_R of output
# resistance with its drain capacitance CLK_C a tenth of the way in (ramp -> CLK_R/10 -> CLK_C
# -> 0.9 CLK_R -> pin). With the ideal ramp straight on the pin, the extracted deck with no
# wiring C on clk stopped at "timestep too small ... vclk#branch" at the second clock edge
# (issue 18); a bare series R did the same on the schematic deck for R >= 100 ohm (8 of 12
# decks, R 60..200 ohm, +-10 mV), this two-section form in none of them (measured, h18).
# 100 ohm times the cell's clock load (~20 fF) is 2 ps, a tenth of the 20 ps edge; delays
# are read from v(clk) at the pin.
CLK_R = 100.0   # ohm
CLK_C = 10e-15  # F
# s, first rising clock edge of the offset Monte Carlo and noise decks (T/2 in the others).
# Each of their transients starts from the precharged operating point (clock low, inputs DC),
# which the first T/2 of precharge only held at a 2 ps (noise: 9.7 ps) step: starting the
# edge 0.4 ns in halves their work for the same figures (tests/test_short_forms.py: the same
# offsets and noise decisions as with the edge at T/2).
EARLY_EDGE = 0.4e-9


@dataclass(frozen=True)
class Cond:
    vdd: float
    fclk: float
    vcm: float
    cload: float
    tedge: float
    rsource: float
    csource: float
    vd: float

    @property
    def period(self) -> float:
        return 1 / self.fclk

    @property
    def trise(self) -> float:
        """0-100 % linear ramp time (s) giving the 10-90 % edge."""
        return self.tedge / 0.8


def conditions(spec=None) -> Cond:
    c = (spec or specmod.load()).cond("latch")
    try:
        return Cond(c["vdd_v"], c["fclk_hz"], c["vcm_v"], c["cload_f"], c["tclk_edge_s"],
                    c["rsource_ohm"], c["csource_f"], c.get("vin_diff_v", 0.01))
    except KeyError as e:
        raise specmod.SpecError(f"spec [conditions.latch] lacks {e}") from None


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template: str, path: Path, **kw) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(_env().get_template(template).render(lib=spice_lib(), **kw))
    return path


BENCH_NETS = {"vss": "0"}  # cell pin -> bench net where they differ (vss is the bench ground)
COMPARATOR_PINS = ("clk", "inp", "inn", "outp", "outn", "vdd", "vss")


@dataclass(frozen=True)
class Comparator:
    """A device under test for these benches: a cell with pins clk inp inn outp outn vdd vss.

    block: spec block of its rows ("latch", "doubletail", "latch_trim"); factory(params,
    layout=False) returns its Cell; ties: extra pins -> bench net ("vdd" or "0"), e.g. trim bits;
    ref_params: a reference design (seed 001) run once at its own conditions, or None;
    title: its name in plots and tables; supply_groups: (device, group) pairs whose vdd
    current the sizing sweep (sim/latch_sweep.py) measures on its own; reset_nodes: (internal
    node, level "vdd" or "0") the sweep checks at the end of the reset phase."""
    block: str
    factory: Callable
    params: object
    ties: tuple[tuple[str, str], ...] = ()
    ref_params: object = None
    title: str = ""
    supply_groups: tuple[tuple[str, str], ...] = ()
    reset_nodes: tuple[tuple[str, str], ...] = ()

    def cell(self, params=None):
        return self.factory(params if params is not None else self.params, layout=False)

    def instance(self, name: str = "xdut") -> str:
        """The bench's instance line, pins in the cell's order."""
        c = self.cell()
        missing = [p for p in COMPARATOR_PINS if p not in {q.name for q in c.pins}]
        if missing:
            raise ValueError(f"{c.name}: not a comparator, lacks pins {missing}")
        ties = dict(self.ties)
        extra = [q.name for q in c.pins if q.name not in COMPARATOR_PINS and q.name not in ties]
        if extra:
            raise ValueError(f"{c.name}: pins {extra} need a tie (Comparator.ties)")
        nets = [ties.get(q.name, BENCH_NETS.get(q.name, q.name)) for q in c.pins]
        return f"{name} {' '.join(nets)} {c.name}"

    def input_device(self):
        """The device whose gate is inp (the input transistor; gm bench and noise)."""
        for d in self.cell().devices:
            if d.terminals.get("g") == "inp":
                return d
        raise ValueError(f"{self.block}: no device with its gate on inp")

    def write(self, path: Path, params=None) -> Path:
        spice.write(self.cell(params), path)
        return path


STRONGARM = Comparator("latch", strongarm, SIZED, ref_params=SEED001, title="StrongARM latch",
                       supply_groups=(("MPRE1", "prel"), ("MPRE2", "prel"), ("MPRE3", "prex"),
                                      ("MPRE4", "prex"), ("MLP", "lat"), ("MLN", "lat"),
                                      ("MOPP", "inv"), ("MONP", "inv")),
                       reset_nodes=(("lp", "vdd"), ("ln", "vdd"), ("xp", "vdd"), ("xn", "vdd")))
DOUBLETAIL = Comparator("doubletail", doubletail, DT_SIZED, title="double-tail latch",
                        supply_groups=(("MPREP", "pre"), ("MPREN", "pre"), ("MTAIL2", "lat"),
                                       ("MCKP", "ck"), ("MB1PP", "buf"), ("MB1NP", "buf"),
                                       ("MB2PP", "buf"), ("MB2NP", "buf")),
                        reset_nodes=(("fp", "vdd"), ("fn", "vdd"), ("lp", "0"), ("ln", "0")))
# Every comparator the benches serve, by spec block (a new latch adds one line here).
COMPARATORS: dict[str, Comparator] = {"latch": STRONGARM, "doubletail": DOUBLETAIL}


def write_dut(params: StrongArmParams, path: Path) -> Path:
    """The StrongARM netlist with these sizes (schematic form) at path."""
    return STRONGARM.write(path, params)


def _base(c: Cond, corner: str, dut: Path, seed: int, tstep: float = 2e-12,
          comp: Comparator = STRONGARM, tclk0: float | None = None) -> dict:
    """Template values of every latch deck; tclk0: first clock edge (default T/2)."""
    return dict(corner=corner, temp=specmod.temperature(corner), dut=dut.resolve(), seed=seed,
                tclk0=c.period / 2 if tclk0 is None else tclk0,
                vdd=c.vdd, vcm=c.vcm, cload=c.cload, period=c.period, trise=c.trise, tstep=tstep,
                xdut=comp.instance(), rclk=CLK_R, cclk=CLK_C)


IDEAL_R, TINY_C = 1.0, 1e-16  # ohm, F: "no source impedance" (RC 0.1 fs) in the ideal-source runs


def tran_runs(c: Cond, full: bool = True, short: bool = False, leak: bool = True) -> list[dict]:
    """Runs of one corner's transient deck; full=False (extracted view) keeps those of the spec
    lines: +-10 mV and +-300 mV decisions, kickback, leakage (no delay sweep, no glitch run).
    short (CI's extracted form): not the +-300 mV runs (no extracted spec line); leak=False:
    no leakage run (a corner the leakage line does not list)."""
    T, vd = c.period, c.vd
    r = [dict(name="p10", vd=vd, tstop=3 * T), dict(name="n10", vd=-vd, tstop=3 * T),
         dict(name="p300", vd=0.3, tstop=3 * T), dict(name="n300", vd=-0.3, tstop=3 * T),
         dict(name="kick", vd=vd, tstop=3 * T, rsrc=c.rsource, csrc=max(c.csource, TINY_C)),
         dict(name="leak", vd=vd, tstop=T / 2 + 40e-9, hold=True)]
    # sweep: first cycle from the precharged op point (no memory of an earlier decision)
    if not full:  # extracted: the static part of the leakage run with a 20 ps max step
        next(x for x in r if x["name"] == "leak")["tmax"] = LEAK_TMAX_EXTRACTED
    if full:
        r += [dict(name=f"sw{i}", vd=float(v), tstop=T) for i, v in enumerate(SWEEP_VD)]
        r.append(dict(name="glitch", vd=GLITCH_VD, tstop=T))
    r = [x for x in r if not (short and x["name"] in ("p300", "n300"))
         and (leak or x["name"] != "leak")]
    for x in r:
        x.setdefault("rsrc", IDEAL_R)
        x.setdefault("csrc", TINY_C)
        x.setdefault("hold", False)
    return r


def run_delay(x: dict, c: Cond, positive: bool, cycle: int, where: str) -> float:
    """Clock-to-output delay [s] of one wrdata run in clock cycle `cycle` (SimError if none)."""
    T = c.period
    try:
        return M.decision_delay(x["time"], x["v(clk)"], x["v(outp)"], x["v(outn)"], c.vdd,
                                cycle * T, cycle * T + T, positive)
    except M.MeasureError as e:
        raise SimError(f"{where}: {e}") from None


def run_energy(x: dict, c: Cond) -> float:
    """Energy per decision [J] of one wrdata run: vdd charge over periods 1..2 (two decisions)."""
    return M.energy_per_decision(x["time"], x["isup"], c.vdd, c.period, c.period, 2)


def measure_tran(d: Path, c: Cond, full: bool = True, short: bool = False,
                 leak: bool = True) -> dict:
    """All transient measures of one corner deck's waveforms (SI units); full=False: the runs
    of tran_runs(c, False), without sweep, metastability slope and glitch; short/leak: as
    tran_runs (no delay_300mV / no leakage)."""
    T = c.period
    w = {r["name"]: read_wrdata(d / f"{r['name']}.txt") for r in tran_runs(c, full, short, leak)}

    def delay(name, positive, cycle):
        return run_delay(w[name], c, positive, cycle, f"{d}: run {name}")

    out = {"delay_10mV": max(delay("p10", True, 2), delay("n10", False, 2))}
    if not short:
        out["delay_300mV"] = max(delay("p300", True, 2), delay("n300", False, 2))
    out["energy"] = run_energy(w["p10"], c)
    x = w["kick"]
    delay("kick", True, 2)  # the kickback run must still decide correctly
    out["kickback_peak"] = max(
        M.kickback_peak(x["time"], x["v(inp)"], c.vcm + c.vd / 2, 2 * T, 3 * T),
        M.kickback_peak(x["time"], x["v(inn)"], c.vcm - c.vd / 2, 2 * T, 3 * T))
    if leak:
        x = w["leak"]
        delay("leak", True, 0)
        out["leakage"] = M.static_current(x["time"], x["isup"], x["time"][-1] - 5e-9,
                                          x["time"][-1])
    out["wave"] = w["p10"]
    if not full:
        return out
    sw = np.array([delay(f"sw{i}", True, 0) for i in range(len(SWEEP_VD))])
    out["sweep"] = (SWEEP_VD, sw)
    out["metastability_slope"] = M.metastability_slope(SWEEP_VD, sw)
    x = w["glitch"]  # information only: peak of the losing output (outn) while clk is high
    hi = (x["time"] >= T / 2) & (x["time"] <= T)
    out["glitch"] = float(np.max(x["v(outn)"][hi]))
    return out


def measure_ref(d: Path, c: Cond) -> dict:
    T = c.period
    x = read_wrdata(d / "ref.txt")
    try:
        dl = M.decision_delay(x["time"], x["v(clk)"], x["v(outp)"], x["v(outn)"], c.vdd,
                              2 * T, 3 * T, True)
    except M.MeasureError as e:
        raise SimError(f"{d}: seed-001 reference run: {e}") from None
    return {"ref_delay_10mV": dl, "ref_power": M.average_power(x["time"], x["isup"], c.vdd,
                                                                T, T, 2)}


def mc_offsets(res: dict, where: str) -> np.ndarray:
    if any(k.startswith("unresolved") for k in res):
        pass  # near-balance runs inside the bisection: the sign still decides (see report)
    offs = np.array([v for k, v in sorted(res.items(), key=lambda kv: kv[0])
                     if k.startswith("off_")])
    if offs.size == 0:
        raise SimError(f"{where}: no offset results")
    edge = np.abs(offs) > VRANGE - 2 * RESOLUTION
    if edge.any():
        raise SimError(f"{where}: {edge.sum()} offset(s) at the +-{VRANGE} V bisection limit")
    return offs


def noise_levels(sig_guess: float) -> list[float]:
    return [float(k * sig_guess) for k in (-2, -1, -0.5, 0, 0.5, 1, 2)]


NOISE_LEAD = 0.3e-9  # s, noise starts this long before the clock's rising edge


def noise_pwl(c: Cond, levels: list[float], ncyc: int, na: float, nt: float, seed: int,
              corner: str, t_edge: float | None = None) -> list[dict]:
    """PWL value lists of the two gate sources for every decision: vcm +- level/2 plus
    Gaussian samples (rms na, one every nt) from NOISE_LEAD before the clock edge (t_edge,
    default T/2) to the end of the evaluation half period. Seeded by (seed, corner, level,
    decision): reproducible, the same samples whatever t_edge."""
    t0 = (c.period / 2 if t_edge is None else t_edge) - NOISE_LEAD
    n = int(math.ceil((c.period / 2 + NOISE_LEAD) / nt)) + 1
    t = np.concatenate([[0.0], t0 + nt * np.arange(n)])
    ci = list(specmod.CORNERS).index(corner)
    out = []
    for li, lvl in enumerate(levels):
        for k in range(ncyc):
            rng = np.random.default_rng([seed, ci, li, k])
            z = rng.standard_normal((2, t.size)) * na
            z[:, :2] = 0.0  # flat until the noise starts
            fmt = lambda v: " ".join(f"{a:.6g} {b:.7g}" for a, b in zip(t, v))
            out.append(dict(level=li, k=k, p=fmt(c.vcm + lvl / 2 + z[0]),
                            n=fmt(c.vcm - lvl / 2 + z[1])))
    return out


def decisions(res: dict, level: int, ncyc: int, vdd: float, where: str) -> tuple[int, int, int]:
    """Count outp-high decisions of one input level from the noise deck's echoed results
    (RESULT dec_<level>_<k> = v(outp) - v(outn) at the end of the evaluation half period).
    Returns (ones, total, unresolved). A decision still below vdd/2 apart at the end of the
    evaluation is a metastable event (noise nearly cancels the input, expected near 50 %): it
    is counted by its sign. More than 10 % of them at one level means the bench is wrong: raise."""
    ones = unres = 0
    for k in range(ncyc):
        dv = res.get(f"dec_{level}_{k}")
        if dv is None:
            raise SimError(f"{where}: noise decision {level}/{k} missing")
        unres += abs(dv) < vdd / 2
        ones += dv > 0
    if unres > 0.1 * ncyc:
        raise SimError(f"{where}: noise level {level}: {unres}/{ncyc} decisions unresolved "
                       f"(|v(outp) - v(outn)| < vdd/2 at the end of evaluation)")
    return ones, ncyc, unres


def read_after(c: Cond) -> float:
    """s after the rising clock edge at which the offset, systematic and history decks read the
    decision: the end of the evaluation half period (the start of the falling edge), which is
    when a user of the comparator reads it. An earlier read (1.2 ns, before issue 12) counted
    near-threshold decisions that were still resolving by the sign of outp - outn, which the
    lp/ln fall kicks negative on the faster side: +0.48 mV of false systematic offset on the
    extracted latch at ss -40 C, where a 0.3 mV input takes 1.6 ns to resolve."""
    return c.period / 2 - c.trise


def offset_decks(c: Cond, corner: str, dut: Path, runs: int, seed: int, d: Path,
                 tstep: float = 2e-12, comp: Comparator = STRONGARM,
                 tclk0: float = EARLY_EDGE) -> list[Path]:
    """Mismatch Monte Carlo decks ({corner}_mm): MC_CHUNK runs each, deck i seeded
    seed * 1000 + i, so a seed gives the same offsets whatever -j is. Clock edge at tclk0,
    decision read read_after(c) later."""
    nchunk = max(1, math.ceil(runs / MC_CHUNK))
    sizes = [runs // nchunk + (i < runs % nchunk) for i in range(nchunk)]
    out = []
    for i, n in enumerate(sizes):
        b = _base(c, corner, dut, seed * 1000 + i, tstep, comp, tclk0)
        b["corner"] = f"{corner}_mm"
        out.append(render("latch_mc.cir.j2", d / f"mc{i}" / "mc.cir", runs=n, vrange=VRANGE,
                          resolution=RESOLUTION, tstop=tclk0 + read_after(c), **b))
    return out


def systematic_deck(c: Cond, corner: str, dut: Path, d: Path, tstep: float = 2e-12,
                    comp: Comparator = STRONGARM) -> Path:
    """One bisection of the input offset on the nominal model section (`corner`, no mismatch):
    the systematic offset of the netlist, deterministic. Same deck as the Monte Carlo (1 run)."""
    return render("latch_mc.cir.j2", d / "sys.cir", runs=1, vrange=SYS_VRANGE,
                  resolution=RESOLUTION, tstop=c.period / 2 + read_after(c),
                  **_base(c, corner, dut, 1, tstep, comp))


HIST_VPREV = 0.3   # V, input of the first decision of the history bench (either sign)


def history_deck(c: Cond, corner: str, dut: Path, d: Path, tstep: float = 2e-12,
                 comp: Comparator = STRONGARM) -> Path:
    """Decision threshold after a previous decision of either sign (templates/latch_history):
    the first decision on +-HIST_VPREV, the input steps to the level under test an eighth of a
    period into the following precharge (as a SAR DAC settles), the second decision is bisected.
    At the bench's clock rate: a latch that does not reset fully in its half period remembers."""
    T = c.period
    return render("latch_history.cir.j2", d / "hist.cir", vprev=HIST_VPREV, vrange=VRANGE,
                  resolution=RESOLUTION, hist_t=T + T / 8, tread=read_after(c),
                  tstop=1.5 * T + read_after(c), **_base(c, corner, dut, 1, tstep, comp))


def history_value(res: dict, where: str) -> float:
    """History offset [V]: threshold after a positive first decision minus after a negative."""
    if "th_pos" not in res or "th_neg" not in res:
        raise SimError(f"{where}: no history thresholds")
    th = [float(res["th_pos"]), float(res["th_neg"])]
    if any(abs(v) > VRANGE - 2 * RESOLUTION for v in th):
        raise SimError(f"{where}: history threshold at the +-{VRANGE} V bisection limit: {th}")
    return th[0] - th[1]


def systematic_value(res: dict, where: str) -> float:
    """The systematic offset [V] from a systematic_deck's results (SimError at the range edge)."""
    if "off_0" not in res:
        raise SimError(f"{where}: no systematic offset result")
    v = float(res["off_0"])
    if abs(v) > SYS_VRANGE - 2 * RESOLUTION:
        raise SimError(f"{where}: systematic offset at the +-{SYS_VRANGE} V bisection limit")
    return v


def systematic_offset(netlist: Path, corner: str = "tt", out: Path = BUILD / "systematic",
                      comp: Comparator = STRONGARM) -> float:
    """Systematic input offset [V] of a comparator netlist at one corner (one ngspice run)."""
    deck = systematic_deck(conditions(), corner, Path(netlist), Path(out) / corner, comp=comp)
    return systematic_value(run_many([deck], jobs=1, progress=False)[0], str(deck))


def run_benches(view: str = "schematic", netlist: Path | None = None, corners=("tt", "ss", "ff"),
                runs: int = 40, seed: int = 1, jobs: int = 4, params: StrongArmParams = SIZED,
                out: Path = BUILD, plots: bool = True, noise_cycles: int = 30,
                only: tuple[str, ...] | None = None,
                comp: Comparator | None = None, short: bool = False) -> list[results.Row]:
    """Run the latch benches named in `only` (BENCHES: tran noise offset ref; default all of
    them for the schematic, EXTRACTED_BENCHES for the extracted view); return rows (also
    recorded to build/results/latch_<view>.json, merged with rows of other benches).
    The extracted view runs the short transient set (tran_runs full=False), the offset Monte
    Carlo only at the corners of its spec line, with MC_TSTEP_EXTRACTED.
    short (CI): the offset Monte Carlo only at the corners of the offset_sigma line (schematic:
    tt; ss is information), and on the extracted view the fewest decisions that measure each
    spec line: no +-300 mV runs, the leakage run only at the leakage line's corners. Its rows
    are returned, not recorded (build/results holds the full benches of `make` only)."""
    comp = comp or replace(STRONGARM, params=params)
    blk = comp.block
    ext = view == "extracted"
    if only is None:
        only = EXTRACTED_BENCHES if ext else BENCHES
    bad = [b for b in only if b not in BENCHES]
    if bad:
        raise ValueError(f"run_benches(only=...): unknown bench {bad} (known: {BENCHES})")
    t_start = time.time()
    spec = specmod.load()
    c = conditions(spec)
    out = Path(out) / view if blk == "latch" else Path(out) / blk / view   # latch: its old place
    dut = Path(netlist) if netlist else comp.write(out / f"{comp.cell().name}.spice")
    if not dut.exists():
        raise FileNotFoundError(f"{blk} bench: netlist {dut} not found")
    cmd = f"python -m signlatchport.sim.latch --block {blk} --view {view} --runs {runs} --seed {seed}"
    dev = comp.input_device()
    decks: list[Path] = []
    gm_decks = {}
    short_ext = short and ext
    leak_at = spec_corners(spec, "leakage", view, blk) if short_ext else tuple(corners)
    for k in (corners if ("tran" in only or "noise" in only) else ()):
        decks.append(render("latch_tran.cir.j2", out / f"tran_{k}" / "tran.cir",
                            runs=tran_runs(c, not ext, short_ext, k in leak_at),
                            **_base(c, k, dut, seed, comp=comp)))
        gm_decks[k] = render("latch_gm.cir.j2", out / f"gm_{k}" / "gm.cir",
                             in_model=dev.model.removeprefix("sky130_fd_pr__"),
                             w_in=dev.w, l_in=dev.l, nf_in=dev.nf,
                             **_base(c, k, dut, seed, comp=comp))
    mc_decks = {}
    mc_corners = spec_corners(spec, "offset_sigma", view, blk) if ext or short else MC_CORNERS
    sys_decks = {}
    # systematic offset (one nominal bisection): at the MC corners and every corner of the
    # offset_mean line of this view
    sys_corners = set(mc_corners) | set(spec_corners(spec, "offset_mean", view, blk))
    for k in [m for m in specmod.CORNERS if m in sys_corners and m in corners and "offset" in only]:
        if k in mc_corners:
            for i, d in enumerate(offset_decks(c, k, dut, runs, seed, out / f"mc_{k}",
                                               MC_TSTEP_EXTRACTED if ext else 2e-12, comp)):
                mc_decks[(k, i)] = d
        sys_decks[k] = systematic_deck(c, k, dut, out / f"sys_{k}",
                                       MC_TSTEP_EXTRACTED if ext else 2e-12, comp)
    # history: the threshold after a previous decision of either sign, at every corner of its
    # line (all three when there is none)
    hist_decks = {k: history_deck(c, k, dut, out / f"hist_{k}",
                                  MC_TSTEP_EXTRACTED if ext else 2e-12, comp)
                  for k in (spec_corners(spec, "offset_history", view, blk) or corners)
                  if k in corners and "history" in only}
    if comp.ref_params is None:
        only = tuple(b for b in only if b != "ref")
    else:
        seed_dut = comp.write(out / "seed001" / f"{comp.cell().name}.spice", comp.ref_params)
        # seed: 10 ps to 50 % = 20 ps 0-100 % ramp = 16 ps 10-90 %; inputs 1.01 / 1.00 V
        ref = Cond(c.vdd, 500e6, 1.005, c.cload, 16e-12, c.rsource, c.csource, 0.01)
        ref_deck = render("latch_tran.cir.j2", out / "ref" / "tran.cir",
                          runs=[dict(name="ref", vd=0.01, tstop=3 * ref.period, rsrc=IDEAL_R,
                                     csrc=TINY_C, hold=False)],
                          **_base(ref, "tt", seed_dut, seed, comp=comp))
    all_decks = ((list(gm_decks.values()) if "noise" in only else [])  # gm: for noise only
                 + (decks if "tran" in only else [])
                 + list(mc_decks.values()) + list(sys_decks.values()) + list(hist_decks.values())
                 + ([ref_deck] if "ref" in only else []))
    print(f"{blk} benches ({view}): {len(all_decks)} decks, {runs} MC runs per MC corner, "
          f"-j {jobs}", flush=True)
    res = dict(zip(all_decks, run_many(all_decks, jobs=jobs)))

    # noise decks need gm first (second wave)
    noise = {}
    for k in (corners if "noise" in only else ()):
        gm = res[gm_decks[k]].get("gm")
        if not gm or gm <= 0:
            raise SimError(f"{gm_decks[k]}: no gm")
        temp = specmod.CORNERS[k]
        nt = 9.7e-12  # s, noise sample step; not commensurate with the clock edges (breakpoints)
        na = math.sqrt(4 * 1.380649e-23 * (temp + 273.15) * NOISE_GAMMA / gm / (2 * nt))
        # guess of the input-referred sigma: sqrt(2) x the gate noise in a 1/(2 x 100 ps) band
        guess = math.sqrt(2 * 4 * 1.380649e-23 * (temp + 273.15) / gm / (2 * 100e-12))
        lv = noise_levels(guess)
        decs = noise_pwl(c, lv, noise_cycles, na, nt, seed, k, EARLY_EDGE)
        noise[k] = (render("latch_noise.cir.j2", out / f"noise_{k}" / "noise.cir",
                           decisions=decs, ncyc=noise_cycles, gamma=NOISE_GAMMA, noise_na=na,
                           noise_nt=nt, noise_lead=NOISE_LEAD,
                           # decision read at the start of the falling clock edge, before
                           # precharge begins to reset the outputs
                           tstop=EARLY_EDGE + c.period / 2 - c.trise,
                           **_base(c, k, dut, seed, nt, comp, EARLY_EDGE)), lv)
    nres = dict(zip(noise, run_many([d for d, _ in noise.values()], jobs=jobs)))

    rows: list[results.Row] = []

    def row(measure, corner, value, unit, note=""):
        rows.append(results.Row(blk, measure, corner, specmod.CORNERS[corner], view,
                                float(value), unit, cmd, note=note))

    tr = {}
    for k, d in zip(corners, decks if "tran" in only else []):
        m = tr[k] = measure_tran(d.parent, c, not ext, short_ext, k in leak_at)
        row("delay_10mV", k, m["delay_10mV"] * 1e12, "ps", "worse of both polarities, 3rd cycle")
        if "delay_300mV" in m:
            row("delay_300mV", k, m["delay_300mV"] * 1e12, "ps", "worse of both polarities")
        row("energy", k, m["energy"] * 1e15, "fJ", "vdd supply over 2 whole periods / 2, 10 mV")
        row("kickback_peak", k, m["kickback_peak"] * 1e3, "mV",
            f"max |v(in) - DC| in cycle 3, {c.rsource:g} ohm + {c.csource:g} F source")
        if "leakage" in m:
            row("leakage", k, m["leakage"] * 1e9, "nA",
                "mean vdd current 35-40 ns after decision, clk high")
        if ext:
            continue
        row("metastability_slope", k, m["metastability_slope"] * 1e12, "ps/dec",
            f"fit of delay vs log10(vd), {SWEEP_VD[0] * 1e3:g} to 10 mV (4 points); info: at "
            f"{GLITCH_VD * 1e3:g} mV the losing output peaks at {m['glitch']:.3f} V "
            f"(metastable glitch; not a delay point)")
    for k, (d_n, lv) in noise.items():
        try:
            ones, tot, unres = zip(*(decisions(nres[k], i, noise_cycles, c.vdd, str(d_n))
                                     for i in range(len(lv))))
        except SimError as e:
            # the comparator itself is still undecided at the end of evaluation in more than
            # 10 % of one level's decisions (slow regeneration at this corner): no sigma can be
            # fitted; the share of undecided decisions is the row, the cause its note
            und = [abs(v) < c.vdd / 2 for n_, v in nres[k].items() if n_.startswith("dec_")]
            row("noise_undecided", k, 100 * sum(und) / max(1, len(und)), "%",
                f"no noise_sigma: {e}")
            print(f"{blk} noise {k}: {e}", flush=True)
            continue
        sig, mu = M.probit_sigma(np.array(lv), np.array(ones), np.array(tot))
        # sampling: relative standard error of a probit sigma ~ 1/sqrt(decisions near 50 %)
        row("noise_sigma", k, sig * 1e3, "mV", "transient noise: input-pair thermal noise "
            f"(4kT/gm, gamma {NOISE_GAMMA}) as seeded PWL noise at the gates, other devices and "
            f"flicker not included; each decision a fresh transient from the precharged op "
            f"point; probit fit over {noise_cycles} decisions x {len(lv)} levels "
            f"(about +-{100 / math.sqrt(noise_cycles * 3):.0f} % one sigma); "
            f"{sum(unres)} metastable decision(s) counted by sign")
    offsets = {}
    for k in sorted({k for k, _ in mc_decks}):
        offs = np.concatenate([mc_offsets(res[d], str(d)) for (kk, _), d in mc_decks.items()
                               if kk == k])
        offsets[k] = offs
        s, lo, hi = M.sigma_ci(offs)
        row("offset_sigma", k, s * 1e3, "mV", f"{offs.size} runs ({k}_mm), 95 % CI "
            f"{lo * 1e3:.3f}..{hi * 1e3:.3f} mV, bisection to {RESOLUTION * 1e3:.2f} mV")
        row("offset_mc_mean", k, float(np.mean(offs)) * 1e3, "mV", f"{offs.size} runs ({k}_mm), "
            f"information (sampling error sigma/sqrt(runs))")
    for k, d in sys_decks.items():
        row("offset_mean", k, systematic_value(res[d], str(d)) * 1e3, "mV",
            f"systematic: bisection on the nominal models ({k}, no mismatch) to "
            f"{RESOLUTION * 1e3:.2f} mV")
    for k, d in hist_decks.items():
        row("offset_history", k, history_value(res[d], str(d)) * 1e3, "mV",
            f"threshold after a +{HIST_VPREV * 1e3:g} mV decision minus after a "
            f"-{HIST_VPREV * 1e3:g} mV one, input stepped T/8 into the precharge between them, "
            f"{c.fclk / 1e6:g} MHz, bisection to {RESOLUTION * 1e3:.2f} mV")
    if "ref" in only:
        r = measure_ref(ref_deck.parent, ref)
        row("ref_delay_10mV", "tt", r["ref_delay_10mV"] * 1e12, "ps",
            "seed-001 sizes, 500 MHz, 1.01/1.00 V inputs, 10 ps edge, 1.2 V: compare only")
        row("ref_power", "tt", r["ref_power"] * 1e6, "uW", "seed-001 reference bench: compare only")
    if not short:  # the CI form's rows are returned only: never sign-off rows
        results.record(f"{blk}_{view}", _merge_old(rows, view, blk)
                       if set(only) != set(EXTRACTED_BENCHES if ext else BENCHES)
                       else rows, spec)
    if plots:
        _plots(out, tr, offsets, c, comp.title or blk)
    print(f"{blk} benches ({view}) done in {time.time() - t_start:.1f} s", flush=True)
    return rows


def spec_corners(spec, measure: str, view: str, block: str = "latch") -> tuple[str, ...]:
    """Corners of the block's spec line(s) of this measure and view."""
    return tuple(k for k in specmod.CORNERS
                 if any(ln.block == block and ln.measure == measure and ln.view == view
                        and k in ln.corners for ln in spec.lines))


def _merge_old(rows: list, view: str, block: str = "latch") -> list:
    """Rows of this partial run plus the earlier rows (same file) of measures not rerun."""
    f = results.RESULTS / f"{block}_{view}.json"
    if not f.exists():
        return rows
    new = {(r.measure, r.corner) for r in rows}
    old = [r for r in results.load_rows(f) if (r.measure, r.corner) not in new]
    return old + rows


def _plots(out: Path, tr: dict, offsets: dict, c: Cond, title: str = "StrongARM latch") -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if any("sweep" in m for m in tr.values()):
        fig, ax = plt.subplots()
        for k, m in tr.items():
            if "sweep" not in m:
                continue
            vd, dl = m["sweep"]
            ax.semilogx(vd * 1e3, dl * 1e12, "o-", label=k)
        ax.set(xlabel="input difference (mV)", ylabel="clock-to-output delay (ps)",
               title=f"{title}: delay vs input")
        ax.grid(True, which="both")
        ax.legend()
        fig.savefig(out / "delay_vs_input.png", dpi=120)
        plt.close(fig)
    if offsets:
        fig, ax = plt.subplots()
        for k, o in offsets.items():
            mu, sg = np.mean(o) * 1e3, np.std(o, ddof=1) * 1e3
            _, edges, patches = ax.hist(o * 1e3, bins=20, alpha=0.6,
                                        label=f"{k}: {o.size} runs, sigma {sg:.2f} mV")
            x = np.linspace(edges[0] - sg, edges[-1] + sg, 200)   # Gaussian fit, same area
            ax.plot(x, o.size * (edges[1] - edges[0]) / (sg * math.sqrt(2 * math.pi))
                    * np.exp(-0.5 * ((x - mu) / sg) ** 2), color=patches[0].get_facecolor()[:3],
                    label=f"{k}: Gaussian fit, mean {mu:.2f} mV")
        ax.set(xlabel="input offset (mV)", ylabel="runs", title=f"{title}: offset, mismatch Monte Carlo")
        ax.legend()
        fig.savefig(out / "offset_hist.png", dpi=120)
        plt.close(fig)
    if "tt" in tr:
        x = tr["tt"]["wave"]
        fig, ax = plt.subplots()
        t = x["time"] * 1e9
        for n in ("v(clk)", "v(outp)", "v(outn)"):
            ax.plot(t, x[n], label=n)
        ax.set(xlabel="time (ns)", ylabel="V", title=f"{title}: decision, +{c.vd * 1e3:g} mV, tt")
        ax.legend()
        fig.savefig(out / "decision_waveform.png", dpi=120)
        plt.close(fig)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signlatchport.sim.latch")
    ap.add_argument("--block", choices=sorted(COMPARATORS), default="latch",
                    help="which comparator (spec block) to bench")
    ap.add_argument("--view", choices=specmod.VIEWS, default="schematic")
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--runs", type=int, default=40)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("-j", "--jobs", type=int, default=4)
    ap.add_argument("--only", default=None,
                    help=f"comma list of benches to run, of {','.join(BENCHES)} (default: all "
                         f"for schematic, {','.join(EXTRACTED_BENCHES)} for extracted)")
    ap.add_argument("--noise-decisions", type=int, default=30)
    a = ap.parse_args(argv)
    only = None if a.only is None else tuple(x.strip() for x in a.only.split(",") if x.strip())
    if only is not None and any(b not in BENCHES for b in only):
        ap.error(f"--only: unknown bench in {only} (known: {BENCHES})")
    corners = tuple(x.strip() for x in a.corners.split(",") if x.strip())
    bad = [k for k in corners if k not in specmod.CORNERS]
    if bad:
        ap.error(f"--corners: unknown {bad} (known: {list(specmod.CORNERS)})")
    if a.view == "extracted" and not a.netlist:
        ap.error("--view extracted needs --netlist PATH (the cell's subckt, same pins)")
    comp = COMPARATORS[a.block]
    rows = run_benches(a.view, a.netlist, corners, a.runs, a.seed, a.jobs,
                       noise_cycles=a.noise_decisions, only=only, comp=comp, params=comp.params)
    for r in rows:
        flag = "" if r.passed is None else ("pass" if r.passed else "FAIL")
        print(f"{r.measure:22} {r.corner:3} {r.value:10.4g} {r.unit:7} {flag}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
