"""flash3 benches (issue 17) on the same runner as the latch (sim/ngspice.run_many: parse once,
run many; parallel decks; a progress line per deck):

  tp      transition points T(1..7) by bisection of vin on the whole tile (ladder, seven
          latches, hold latches and encoder in circuit, so the kickback on the taps is in it),
          at tt/ss/ff on the nominal models -> DNL, INL (templates/flash_tp.cir.j2)
  mc      the same bisection over mismatch Monte Carlo ({corner}_mm), decks of MC_CHUNK runs
  ramp    function: a slow ramp over VREFL..VREFH, one code read per clock period: every code
          0..7 once and in order (templates/flash_tran.cir.j2)
  fmax    the highest clock rate with all eight codes right: one vin per code (mid-code),
          a clock-rate sweep; the code read just before each rising edge
  power   supply power at 100 and 250 MHz split into ladder, comparators, encoder + hold
          latches (a netlist with the three supplies split, same devices)
  kick    peak disturbance of the ladder taps over a clock period (steady state)

python -m signlatchport.sim.flash [--view schematic|extracted] [--netlist PATH]
    [--corners tt,ss,ff] [--runs N] [--seed S] [--only tp,mc,ramp,fmax,power,kick] [-j N]

Conditions: spec [conditions.flash]. Measures: the pure functions of sim/measures_flash.py.
Rows: results.record("flash3_<view>").
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import results, spec as specmod
from ..cells.flash3 import N_COMP, SHIPPED, FlashParams, flash3, inn
from ..describe import Cell, Pin
from ..writers import spice
from . import measures_flash as MF
from .latch import CLK_C, CLK_R, render
from .ngspice import SimError, read_wrdata, run_many

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "flash3"
BLOCK = "flash3"
BENCHES = ("tp", "mc", "ramp", "fmax", "power", "kick")
MC_CHUNK = 5              # Monte Carlo runs per deck (a whole-tile run is ~7 bisections x 7)
RESOLUTION = 0.2e-3       # V, bisection stops below this (0.0027 LSB)
TP_HALF_RANGE = 0.5       # LSB: nominal bisection over Tideal(k) +- this
MC_HALF_RANGE = 2.5       # LSB: Monte Carlo bisection over the nominal T(k) + ladder shift +- this
#                           (make sim, 40 runs at tt: T(7) sigma 66 mV, one run beyond 2.5 LSB)
TMAX = 10e-12             # s, max time step of the bisection transients (see tests/test_flash.py)


@dataclass(frozen=True)
class Cond:
    vdd: float
    fclk: float
    vrefl: float
    vrefh: float
    rvin: float
    cvin: float
    cload: float
    tedge: float
    f_power: tuple[float, ...]
    t_read: float

    @property
    def period(self) -> float:
        return 1 / self.fclk

    @property
    def trise(self) -> float:
        return self.tedge / 0.8

    @property
    def lsb(self) -> float:
        return MF.lsb(self.vrefl, self.vrefh)


def conditions(spec=None) -> Cond:
    c = (spec or specmod.load()).cond("flash")
    return Cond(c["vdd_v"], c["fclk_hz"], c["vrefl_v"], c["vrefh_v"], c["rvin_ohm"], c["cvin_f"],
                c["cload_f"], c["tclk_edge_s"], tuple(c["fclk_power_hz"]), c["t_read_s"])


def instance(cell: Cell, name: str = "xdut") -> str:
    """The bench's instance line, the tile's pins in order (vss is the bench ground)."""
    return f"{name} {' '.join('0' if q.name == 'vss' else q.name for q in cell.pins)} {cell.name}"


def split_supplies(cell: Cell) -> Cell:
    """The same tile with three supply pins instead of vdd: vddl (ladder: none, it draws from
    vrefh), vddc (the seven latches), vddd (hold latches and encoder). Power bench only."""
    devs = [replace(d, terminals={t: ("vddd" if n == "vdd" else n) for t, n in d.terminals.items()})
            for d in cell.devices]
    pls = [replace(p, connections={q: ("vddc" if n == "vdd" else n) for q, n in p.connections.items()})
           for p in cell.placements]
    pins = [q for q in cell.pins if q.name != "vdd"] + [Pin("vddc", "inout", "power"),
                                                        Pin("vddd", "inout", "power")]
    return Cell(cell.name, pins, devs, placements=pls, params=cell.params)


def _base(c: Cond, corner: str, dut: Path, cell: Cell, tclk0: float, period: float | None = None,
          **kw) -> dict:
    per = period or c.period
    return dict(corner=corner, temp=specmod.temperature(corner), dut=Path(dut).resolve(),
                vdd=c.vdd, vrefh=c.vrefh, vrefl=c.vrefl, tclk0=tclk0, trise=c.trise, period=per,
                rclk=CLK_R, cclk=CLK_C, rvin=c.rvin, cvin=c.cvin, cload=c.cload,
                xdut=instance(cell), **kw)


# ---- transition points ----------------------------------------------------------------------
EDGE0 = 0.1e-9   # s, first rising edge of a bisection transient (the op point is precharged)
CYCLES = 2       # decisions per bisection transient: the second sees the first one's kickback
#                  history (tap filters and vin settle with tau <= 0.5 ns, e^-4 in the 2 ns
#                  precharge, so a third decision reads the same; tests/test_flash.py)
TP_GROUPS = ((1, 2, 3, 4), (5, 6, 7))   # transitions per nominal deck (two decks per corner)
TP_RELTOL = 1e-3  # reltol of the bisection transients (1e-4 elsewhere): the same T(k) within
TP_TMAX = 20e-12  # one bisection step (tests/test_flash.py), at half the CPU time


def tp_deck(c: Cond, corner: str, dut: Path, cell: Cell, folder: Path, brackets,
            runs: int = 1, mc: bool = False, seed: int = 1, cycles: int = CYCLES,
            track: bool = False, reltol: float = TP_RELTOL, tmax: float = TP_TMAX) -> Path:
    """One deck bisecting T(k) for every (k, centre, half, tap node, its nominal V) of
    brackets, `runs` times (mismatch Monte Carlo when mc; track: each run moves the centre by
    its tap's shift at the operating point). cycles: rising edges at vin = mid before the read."""
    tstop = EDGE0 + (cycles - 1) * c.period + c.t_read
    return render("flash_tp.cir.j2", Path(folder) / "tp.cir", runs=runs, mc=mc, seed=seed,
                  brackets=[(k, f"{ce:.6g}", f"{h:.6g}", n, f"{v:.6g}") for k, ce, h, n, v in brackets],
                  track=track, resolution=RESOLUTION, tstep=2e-12, tmax=tmax, tstop=tstop,
                  tread=c.t_read, cycles=cycles, reltol=reltol,
                  **{**_base(c, corner, dut, cell, EDGE0, vin0=c.vrefl),
                     **({"corner": f"{corner}_mm"} if mc else {})})   # the kit's mismatch section


def tap_node(k: int) -> str:
    return f"xdut.vr{k}"


def nominal_brackets(c: Cond, ks=None, half: float = TP_HALF_RANGE) -> list:
    ti = MF.ideal_transitions(c.vrefl, c.vrefh)
    ks = ks or range(1, N_COMP + 1)
    return [(k, ti[k - 1], half * c.lsb, tap_node(k), ti[k - 1]) for k in ks]


def mc_brackets(c: Cond, t_nom: np.ndarray) -> list:
    """Around the nominal T(k) of the corner, moved by the run's ladder shift (track)."""
    ti = MF.ideal_transitions(c.vrefl, c.vrefh)
    return [(k, t_nom[k - 1], MC_HALF_RANGE * c.lsb, tap_node(k), ti[k - 1])
            for k in range(1, N_COMP + 1)]


def transitions(res: dict, runs: int, where: str, ks=None) -> np.ndarray:
    """(runs, len(ks)) array of T(k) from a tp deck's results. SimError on a code outside
    k-1..k during a nominal bisection (a bubble or an encoder fault; the Monte Carlo decks'
    wide brackets cross the neighbours' transitions, so they do not report it). Clipped
    transitions: at_edge / check_brackets."""
    ks = list(ks or range(1, N_COMP + 1))
    bad = {k: v for k, v in res.items() if k.startswith("wrongcode_")}
    if bad:
        raise SimError(f"{where}: codes outside k-1..k during the bisection: "
                       f"{dict(list(bad.items())[:5])}")
    out = np.full((runs, len(ks)), np.nan)
    for r in range(runs):
        for j, k in enumerate(ks):
            key, lo = f"t_{r * 100 + k}", f"lo_{r * 100 + k}"
            if key not in res or lo not in res:
                raise SimError(f"{where}: no result {key}")
            out[r, j] = res[key]
    return out


def at_edge(t: np.ndarray, res: dict, c: Cond, half: float, ks=None) -> list[tuple[int, int]]:
    """(run, k) of every T(k) within two bisection steps of its bracket edge: the transition
    lies outside the bracket and the value is a clip."""
    ks = list(ks or range(1, N_COMP + 1))
    out = []
    for r in range(t.shape[0]):
        for j, k in enumerate(ks):
            lo = res[f"lo_{r * 100 + k}"]
            if min(abs(t[r, j] - lo), abs(t[r, j] - (lo + 2 * half * c.lsb))) < 2 * RESOLUTION:
                out.append((r, k))
    return out


def check_brackets(t: np.ndarray, res: dict, c: Cond, half: float, where: str, ks=None) -> None:
    """SimError on a clipped T(k) (a nominal bracket must hold every transition)."""
    for r, k in at_edge(t, res, c, half, ks):
        raise SimError(f"{where}: run {r} T({k}) at its bisection bracket edge (width "
                       f"{2 * half:g} LSB): widen the bracket")


def write_dut(cell: Cell, path: Path) -> Path:
    spice.write(cell, path)
    return path


def dnl_inl_rows(t: np.ndarray, c: Cond) -> tuple[np.ndarray, np.ndarray]:
    return MF.dnl(t, c.lsb), MF.inl(t, c.vrefl, c.vrefh)


# ---- transient benches (ramp, fmax, kick, power) --------------------------------------------
RAMP_CYCLES_PER_CODE = 4     # clock periods per code of the function ramp (seed 002: ~12)
FMAX_RATES = (250e6, 400e6, 500e6, 625e6, 800e6, 1e9)   # Hz, clock rates of the speed sweep
FMAX_CYCLES = 3              # periods per code step; the last two decisions are checked


def ramp_run(c: Cond) -> dict:
    """vin from half an LSB below VREFL to half an LSB above VREFH, RAMP_CYCLES_PER_CODE
    periods per code; decisions at every rising edge."""
    T, q = c.period, c.lsb
    n = 9 * RAMP_CYCLES_PER_CODE          # 8 codes plus half a code of margin at each end
    v0, v1 = c.vrefl - q / 2, c.vrefh + q / 2
    t0, t1 = T, T + n * T
    return dict(name="ramp", period=T, tclk0=T / 2, tstop=t1 + T, tmax=20e-12,
                pwl=f"0 {v0:.6g} {t0:.6g} {v0:.6g} {t1:.6g} {v1:.6g} {t1 + T:.6g} {v1:.6g}")


def ramp_codes(x: dict, c: Cond, run: dict) -> np.ndarray:
    """The code held before each rising edge (the previous decision), from the second edge."""
    T = run["period"]
    edges = run["tclk0"] + T * np.arange(1, int((run["tstop"] - run["tclk0"]) / T) + 1)
    edges = edges[edges < x["time"][-1]]
    return MF.sample_codes(x["time"], x["v(b2)"], x["v(b1)"], x["v(b0)"], c.vdd,
                           edges - c.trise)


def steps_run(c: Cond, name: str, period: float, cycles: int) -> dict:
    """vin at the middle of code 0, 1, ..., 7 in turn, `cycles` periods each; each step
    starts in the middle of a precharge half period (vin settles before the next edge)."""
    q, T = c.lsb, period
    tclk0 = T / 2
    pts = []
    for j in range(8):
        v = c.vrefl + (j + 0.5) * q
        ts = tclk0 - T / 4 + j * cycles * T
        pts += [(max(ts, 0.0), v), (ts + cycles * T - 20e-12, v)]
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
    return dict(name=name, period=T, tclk0=tclk0, tstop=tclk0 + (8 * cycles + 0.5) * T,
                tmax=min(20e-12, T / 100), pwl=pwl, cycles=cycles)


def steps_ok(x: dict, c: Cond, run: dict) -> tuple[bool, str]:
    """Every code step must read its code after its last two decisions (read before the
    next rising edge)."""
    T, n = run["period"], run["cycles"]
    bad = []
    for j in range(8):
        for e in (n - 2, n - 1):       # decisions at these edges of step j, read one period on
            t_read = run["tclk0"] + (j * n + e + 1) * T - c.trise
            got = int(MF.sample_codes(x["time"], x["v(b2)"], x["v(b1)"], x["v(b0)"], c.vdd,
                                      np.array([t_read]))[0])
            if got != j:
                bad.append(f"code {j}: read {got}")
    return not bad, "; ".join(bad[:4]) or "all 8 codes right"


def kick_run(c: Cond) -> dict:
    """vin DC at the middle of code 3 (half an LSB below the middle tap), four periods."""
    v = c.vrefl + 3.5 * c.lsb
    return dict(name="kick", period=c.period, tclk0=c.period / 2, tstop=4.5 * c.period,
                tmax=5e-12, pwl=f"0 {v:.6g} 1 {v:.6g}")


def power_run(c: Cond, f: float) -> dict:
    r = steps_run(c, f"power{int(f / 1e6)}", 1 / f, 2)
    r["tmax"] = 20e-12
    return r


# ---- the bench set ---------------------------------------------------------------------------
MC_CORNERS = ("tt",)     # mismatch Monte Carlo at the corner of its spec lines
EXTRACTED_BENCHES = ("tp",)


def tran_deck(c: Cond, corner: str, dut: Path, cell: Cell, folder: Path, runs: list[dict],
              probes=(), split: bool = False) -> Path:
    return render("flash_tran.cir.j2", Path(folder) / "tran.cir", runs=runs, probes=list(probes),
                  split=split, tstep=2e-12, **_base(c, corner, dut, cell, runs[0]["tclk0"],
                                                    runs[0]["period"], vin0=c.vrefl))


def run_benches(view: str = "schematic", netlist: Path | None = None, corners=("tt", "ss", "ff"),
                runs: int = 40, seed: int = 1, jobs: int = 2, params: FlashParams = SHIPPED,
                out: Path = BUILD, only: tuple[str, ...] | None = None,
                record: bool = True, half_range: float = TP_HALF_RANGE) -> list[results.Row]:
    """Run the flash3 benches named in `only` (BENCHES; default all for the schematic,
    EXTRACTED_BENCHES for the extracted view) and return their rows (recorded to
    build/results/flash3_<view>.json unless record=False: CI's short forms)."""
    t_start = time.time()
    ext = view == "extracted"
    only = tuple(only or (EXTRACTED_BENCHES if ext else BENCHES))
    bad = [b for b in only if b not in BENCHES]
    if bad:
        raise ValueError(f"flash benches: unknown {bad} (known: {BENCHES})")
    spec = specmod.load()
    c = conditions(spec)
    out = Path(out) / view
    cell = flash3(params, layout=False)
    dut = Path(netlist) if netlist else write_dut(cell, out / "flash3.spice")
    if not dut.exists():
        raise FileNotFoundError(f"flash3 bench: netlist {dut} not found")
    cmd = (f"python -m signlatchport.sim.flash --view {view} --runs {runs} --seed {seed} "
           f"--only {','.join(only)}")
    need_nominal = "tp" in only or "mc" in only
    tp_corners = [k for k in specmod.CORNERS if need_nominal and (k in corners or
                  ("mc" in only and k in MC_CORNERS))]
    tp = {(k, g): tp_deck(c, k, dut, cell, out / f"tp_{k}" / f"g{g}",
                          nominal_brackets(c, ks, half_range))
          for k in tp_corners for g, ks in enumerate(TP_GROUPS)}
    tr = {}
    for k in corners:
        rr = ([ramp_run(c)] if "ramp" in only else []) + ([kick_run(c)] if "kick" in only else [])
        if rr:
            tr[k] = tran_deck(c, k, dut, cell, out / f"tran_{k}", rr,
                              probes=[f"xdut.vr{j}" for j in range(1, N_COMP + 1)]
                              + [f"xdut.{inn(params, j)}" for j in range(1, N_COMP + 1)])
    fm = {k: tran_deck(c, k, dut, cell, out / f"fmax_{k}",
                       [steps_run(c, f"f{int(f / 1e6)}", 1 / f, FMAX_CYCLES) for f in FMAX_RATES])
          for k in corners if "fmax" in only}
    pw = {}
    if "power" in only and "tt" in corners:
        sdut = write_dut(split_supplies(cell), out / "split" / "flash3.spice")
        pw["tt"] = tran_deck(c, "tt", sdut, split_supplies(cell), out / "power_tt",
                             [power_run(c, f) for f in c.f_power], split=True)
    wave1 = list(tp.values()) + list(tr.values()) + list(fm.values()) + list(pw.values())
    print(f"flash3 benches ({view}): {len(wave1)} decks, -j {jobs}", flush=True)
    res = dict(zip(wave1, run_many(wave1, jobs=jobs)))
    rows: list[results.Row] = []

    def row(measure, corner, value, unit, note=""):
        rows.append(results.Row(BLOCK, measure, corner, specmod.temperature(corner), view,
                                float(value), unit, cmd, note=note))

    t_nom = {}
    for k in tp_corners:
        t = np.concatenate([transitions(res[tp[(k, g)]], 1, str(tp[(k, g)]), ks)[0]
                            for g, ks in enumerate(TP_GROUPS)])
        for g, ks in enumerate(TP_GROUPS):
            check_brackets(t[None, [j - 1 for j in ks]], res[tp[(k, g)]], c, half_range,
                           str(tp[(k, g)]), ks)
        t = t[None, :]
        t_nom[k] = t[0]
        if k not in corners:
            continue
        dn, il = dnl_inl_rows(t[0], c)
        tt = " ".join(f"{v:.4f}" for v in t[0])
        row("dnl_max", k, MF.worst(dn), "LSB", f"max |DNL(k)|, k=1..6; DNL {np.round(dn, 3).tolist()}")
        row("inl_max", k, MF.worst(il), "LSB", f"max |INL(k)|, k=1..7; T(k) V: {tt}")
        for j, v in enumerate(t[0], 1):
            row(f"t{j}", k, v * 1e3, "mV", "transition point (information; seed 002 Table III)")
    if "mc" in only:
        mdecks = {}
        for k in MC_CORNERS:
            n = max(1, math.ceil(runs / MC_CHUNK))
            sizes = [runs // n + (i < runs % n) for i in range(n)]
            for i, m in enumerate(sizes):
                mdecks[(k, i, m)] = tp_deck(c, k, dut, cell, out / f"mc_{k}" / f"mc{i}",
                                            mc_brackets(c, t_nom[k]), runs=m, mc=True,
                                            seed=seed * 1000 + i, track=True)
        mres = dict(zip(mdecks, run_many(list(mdecks.values()), jobs=jobs)))
        for k in MC_CORNERS:
            ts, clipped = [], 0
            for (kk, i, m), d in mdecks.items():
                if kk == k:
                    t = transitions(mres[(kk, i, m)], m, str(d))
                    # a sample whose T(k) lies beyond the +-MC_HALF_RANGE bracket (a missing
                    # code within it) keeps the clipped value: its |DNL|, |INL| are lower bounds
                    clipped += len(at_edge(t, mres[(kk, i, m)], c, MC_HALF_RANGE))
                    ts.append(t)
            t = np.concatenate(ts)
            dw = np.array([MF.worst(MF.dnl(x, c.lsb)) for x in t])
            iw = np.array([MF.worst(MF.inl(x, c.vrefl, c.vrefh)) for x in t])
            note = f"{t.shape[0]} runs ({k}_mm), seed {seed}" + (
                f"; {clipped} T(k) beyond +-{MC_HALF_RANGE:g} LSB of nominal (clipped: the worst "
                f"is a lower bound)" if clipped else "")
            row("dnl_mc_worst", k, dw.max(), "LSB", f"worst |DNL| over {note}")
            row("inl_mc_worst", k, iw.max(), "LSB", f"worst |INL| over {note}")
            row("dnl_mc_p99", k, MF.percentile_abs(dw), "LSB", f"99th percentile of the per-run worst |DNL|, {note}")
            row("inl_mc_p99", k, MF.percentile_abs(iw), "LSB", f"99th percentile of the per-run worst |INL|, {note}")
            np.save(out / f"mc_{k}" / "transitions.npy", t)
    for k, d in tr.items():
        if "ramp" in only:
            r = ramp_run(c)
            x = read_wrdata(d.parent / "ramp.txt")
            ok, what = MF.ramp_check(ramp_codes(x, c, r))
            row("function_ok", k, 1.0 if ok else 0.0, "bool", f"slow ramp, {RAMP_CYCLES_PER_CODE} "
                f"periods per code at {c.fclk / 1e6:g} MHz: {what}")
        if "kick" in only:
            x = read_wrdata(d.parent / "kick.txt")
            T = c.period
            # steady state: the fourth period; DC of each node = its value just before the edge
            t0, t1 = 3.5 * T - 0.05 * T, 4.5 * T - 0.05 * T
            pre = lambda v: float(np.interp(3.5 * T - 0.02e-9, x["time"], v))
            vr = [MF.kickback_peak(x["time"], x[f"v(xdut.vr{j})"], pre(x[f"v(xdut.vr{j})"]), t0, t1)
                  for j in range(1, N_COMP + 1)]
            vi = [MF.kickback_peak(x["time"], x[f"v(xdut.{inn(params, j)})"],
                                   pre(x[f"v(xdut.{inn(params, j)})"]), t0, t1)
                  for j in range(1, N_COMP + 1)]
            vn = MF.kickback_peak(x["time"], x["v(vin)"], pre(x["v(vin)"]), t0, t1)
            row("kickback_peak", k, max(vr) * 1e3, "mV", "max |v(vr_k) - its value before the edge| "
                f"over the 4th period, ladder taps k=1..7, vin mid code 3: {np.round(np.array(vr) * 1e3, 2).tolist()}")
            row("kickback_latch_inn", k, max(vi) * 1e3, "mV", "same at the latches' inn (after the "
                f"tap filters; information): {np.round(np.array(vi) * 1e3, 1).tolist()}; vin {vn * 1e3:.1f} mV")
    for k, d in fm.items():
        good, notes = [], []
        for f in FMAX_RATES:
            r = steps_run(c, f"f{int(f / 1e6)}", 1 / f, FMAX_CYCLES)
            ok, what = steps_ok(read_wrdata(d.parent / f"{r['name']}.txt"), c, r)
            notes.append(f"{f / 1e6:g} MHz {'ok' if ok else what}")
            if ok and len(good) == len(notes) - 1:
                good.append(f)
        row("fmax", k, (good[-1] if good else 0.0) / 1e6, "MHz", "highest rate of "
            f"{[f / 1e6 for f in FMAX_RATES]} MHz with every rate below it right too, "
            f"mid-code vin, {FMAX_CYCLES} periods per code: " + "; ".join(notes))
    for k, d in pw.items():
        for f in c.f_power:
            r = power_run(c, f)
            x = read_wrdata(d.parent / f"{r['name']}.txt")
            T, t0 = r["period"], r["tclk0"]
            n = 8 * r["cycles"] - 1
            p = {"ladder": MF.average_power(x["time"], x["irh"], c.vrefh, t0, T, n)
                 + MF.average_power(x["time"], x["irl"], c.vrefl, t0, T, n),
                 "comparators": MF.average_power(x["time"], x["ic"], c.vdd, t0, T, n),
                 "encoder": MF.average_power(x["time"], x["id"], c.vdd, t0, T, n)}
            tag = f"{int(f / 1e6)}MHz"
            for part, v in p.items():
                row(f"power_{part}_{tag}", k, v * 1e6, "uW", f"{part} (vin steps through every "
                    f"code, 2 periods each); encoder = hold latches + encoder")
            row(f"power_total_{tag}", k, sum(p.values()) * 1e6, "uW",
                "ladder (vrefh and vrefl sources) + comparators + hold latches and encoder; the "
                "vin driver's power is the bench's")
    _plots(out, t_nom if not ext else {}, tr if "ramp" in only else {}, c, corners)
    if record:
        results.record(f"flash3_{view}", _merge_old(rows, view), spec)
    print(f"flash3 benches ({view}) done in {time.time() - t_start:.1f} s", flush=True)
    return rows


def _plots(out: Path, t_nom: dict, tr: dict, c: Cond, corners) -> None:
    """staircase.png (code against vin, slow ramp, tt) and dnl_inl.png (nominal corners)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if "tt" in tr:
        r = ramp_run(c)
        x = read_wrdata(tr["tt"].parent / "ramp.txt")
        T = r["period"]
        edges = r["tclk0"] + T * np.arange(1, int((r["tstop"] - r["tclk0"]) / T) + 1)
        edges = edges[edges < x["time"][-1]]
        codes = ramp_codes(x, c, r)
        vin = np.interp(edges - T, x["time"], x["v(vin)"])   # vin at the decision read
        fig, ax = plt.subplots()
        ax.step(vin, codes, where="post", label="tile (schematic, tt)")
        ti = MF.ideal_transitions(c.vrefl, c.vrefh)
        ax.step(np.concatenate([[c.vrefl - c.lsb / 2], ti]), np.arange(8), where="post",
                ls="--", label="ideal")
        ax.set(xlabel="vin (V)", ylabel="code", title="flash3: code against vin (slow ramp)")
        ax.legend()
        fig.savefig(out / "staircase.png", dpi=120)
        plt.close(fig)
    ks = [k for k in specmod.CORNERS if k in t_nom and k in corners]
    if ks:
        fig, (a1, a2) = plt.subplots(2, 1, sharex=True)
        for k in ks:
            dn, il = dnl_inl_rows(t_nom[k], c)
            a1.plot(range(1, 7), dn, "o-", label=k)
            a2.plot(range(1, 8), il, "o-", label=k)
        for a, n in ((a1, "DNL"), (a2, "INL")):
            a.axhline(0.5, ls="--", color="k")
            a.axhline(-0.5, ls="--", color="k")
            a.set(ylabel=f"{n} (LSB)")
            a.grid(True)
        a2.set(xlabel="k")
        a1.legend()
        a1.set(title="flash3 DNL / INL (nominal, transition points by bisection)")
        fig.savefig(out / "dnl_inl.png", dpi=120)
        plt.close(fig)


def _merge_old(rows: list, view: str) -> list:
    """Rows of this run plus the earlier rows (same file) of measures not rerun."""
    f = results.RESULTS / f"flash3_{view}.json"
    if not f.exists():
        return rows
    new = {(r.measure, r.corner) for r in rows}
    return [r for r in results.load_rows(f) if (r.measure, r.corner) not in new] + rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signlatchport.sim.flash")
    ap.add_argument("--view", choices=specmod.VIEWS, default="schematic")
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--runs", type=int, default=40)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--only", default=None, help=f"comma list of {','.join(BENCHES)}")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    only = None if a.only is None else tuple(x.strip() for x in a.only.split(",") if x.strip())
    if only and any(b not in BENCHES for b in only):
        ap.error(f"--only: unknown bench in {only} (known: {BENCHES})")
    corners = tuple(x.strip() for x in a.corners.split(",") if x.strip())
    if any(k not in specmod.CORNERS for k in corners):
        ap.error(f"--corners: unknown in {corners} (known: {list(specmod.CORNERS)})")
    if a.view == "extracted" and not a.netlist:
        ap.error("--view extracted needs --netlist PATH (the tile's subckt, same pins)")
    rows = run_benches(a.view, a.netlist, corners, a.runs, a.seed, a.jobs, only=only)
    for r in rows:
        flag = "" if r.passed is None else ("pass" if r.passed else "FAIL")
        print(f"{r.measure:26} {r.corner:3} {r.value:10.4g} {r.unit:5} {flag}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
