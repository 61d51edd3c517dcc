"""Information benches: the rows a datasheet reader looks for where no spec line exists.

python -m signlatchport.sim.info [--block latch|sh|all] [--view schematic|extracted]
                                 [--netlist PATH] [-j N]

Latch (any Comparator of sim/latch.py; its transient deck and measures):
  * supply 1.08 V and 1.32 V (tt 27 C): delay_10mV, energy, kickback_peak, leakage, as
    measures named <measure>_vdd1.08 / _vdd1.32;
  * cross corners sf and fs (27 C, spec.INFO_CORNERS): the same measures, corner sf / fs;
  * input common-mode range: +-10 mV decisions over VCM_SWEEP (tt); vcm_min / vcm_max are the
    ends of the contiguous range around the spec's vcm where both polarities decide correctly
    within the evaluation half period (plot <block>_delay_vs_vcm.png);
  * delay, energy and offset against vcm (vcm_sweep, any Comparator): VCM_POINTS at VCM_CORNERS,
    rows delay_10mV_vcm<v>, energy_vcm<v>, offset_sigma_vcm<v> (mismatch Monte Carlo, VCM_RUNS
    runs per point), plot <block>_vcm_sweep.png;
  * input capacitance of inp (small signal at CIN_FREQ): clock low (precharge) and high;
  * highest clock rate with correct decisions (tt, +-10 mV alternating every cycle): the
    fastest of FCLK_SWEEP at which, with every slower one, each decision after the first is
    right (winner > 0.9 vdd, loser < 0.1 vdd at the end of evaluation) and both outputs are
    reset below 0.1 vdd at the end of precharge.
S/H (sim/sh.py's Bench, decks and measures):
  * supply 1.08 V / 1.32 V (tt) and corners sf / fs: ron_variation, ron_mean, sfdr;
  * power: vdd supply power with the FFT bench's 1.18 Vpp sine at 24.2 MHz, 50 MS/s (tt, ss, ff);
  * acquisition time: full-scale step (0.1 <-> 1.1 V) made during hold, time from the track
    clock edge (50 %) until |vout - vin| stays below ACQ_TOL (half an LSB of 8 bits at 1.2 V);
  * size: layout boundary area (um2);
  * pedestal against vin: plotted from the hold bench's per-input pedestals (sh raw.json).
Corner identification: drain current of each MOS flavour at tt, sf, fs (device_id.cir.j2),
quoted in the notes of the sf / fs rows (the kit's header comment names them the other way).
Rows: build/results/info_<block>_<view>.json (information: no spec line, no pass mark).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import results, spec as specmod
from ..pdk import spice_lib
from . import latch as L
from . import measures as M
from . import measures_sh as ms
from . import sh as S
from .ngspice import SimError, read_wrdata, run_many

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "info"
CMD = "python -m signlatchport.sim.info"
INFO_SUPPLIES = (1.08, 1.32)          # V: 1.2 V -10 % / +10 % at tt 27 C
VCM_SWEEP = tuple(round(0.4 + 0.1 * i, 2) for i in range(9))   # 0.4 .. 1.2 V
# delay / energy / offset against vcm: where a low-vcm topology (double-tail) may win; 1.125 V is
# the top a 1.2 V NMOS-input latch still sees with its pair in saturation at ss
VCM_POINTS = (0.65, 0.7, 0.8, 0.9, 1.0, 1.125)   # V
VCM_CORNERS = ("tt", "ss")
VCM_RUNS = 40      # Monte Carlo runs per (vcm, corner), as issue 12 asks (information rows,
#                    95 % CI about -18/+29 %): 12 points x 2 decks of 20, ~50 min of CPU per
#                    comparator (make info only; the flash tile reads the latch against vcm)
CIN_FREQ = 100e6                      # Hz, small-signal frequency of the capacitance bench
FCLK_SWEEP = (0.25e9, 0.5e9, 0.75e9, 1.0e9, 1.25e9, 1.5e9, 1.75e9, 2.0e9, 2.5e9, 3.0e9)
FMAX_CYCLES = 6                       # clock cycles per clock-rate run (first one not judged)
ACQ_TOL = 1.2 / 2 ** 9                # V: half an LSB of an 8-bit 1.2 V ADC
ID_DEVICES = ({"model": "nfet_01v8_lvt", "kind": "nmos", "w": 1, "l": 0.15},
              {"model": "pfet_01v8_lvt", "kind": "pmos", "w": 1, "l": 0.35},
              {"model": "nfet_01v8", "kind": "nmos", "w": 1, "l": 0.15},
              {"model": "pfet_01v8", "kind": "pmos", "w": 1, "l": 0.15})


def _env():
    return L._env()


def _row(block, measure, corner, view, value, unit, note="") -> results.Row:
    return results.Row(block, measure, corner, specmod.temperature(corner), view, float(value),
                       unit, CMD, note=note)


# ---- corner identification ---------------------------------------------------------------
def device_id_decks(out: Path, vdd: float) -> dict[str, Path]:
    decks = {}
    for k in ("tt", *specmod.INFO_CORNERS):
        p = out / "device_id" / k / "id.cir"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(_env().get_template("device_id.cir.j2").render(
            lib=spice_lib(), corner=k, temp=specmod.temperature(k), vdd=vdd, devices=ID_DEVICES))
        decks[k] = p
    return decks


def corner_notes(res: dict[str, dict]) -> dict[str, str]:
    """corner -> 'drain current vs tt: nfet_01v8_lvt x1.08, ...' from the device_id decks."""
    out = {}
    for k in specmod.INFO_CORNERS:
        parts = [f"{d['model']} x{res[k]['id_' + d['model']] / res['tt']['id_' + d['model']]:.2f}"
                 for d in ID_DEVICES]
        out[k] = "drain current against tt (|Vgs| = |Vds| = vdd): " + ", ".join(parts)
    return out


# ---- latch -------------------------------------------------------------------------------
def fmax_ok(w: dict, vdd: float, period: float, cycles: int) -> tuple[bool, str]:
    """Judge a clock-rate run: decisions of cycles 1..cycles-1 (input sign alternates, + in
    cycle 0) right at the end of evaluation, outputs reset at the end of precharge."""
    t = w["time"]
    for k in range(1, cycles):
        te = (k + 1) * period - 0.02 * period            # just before the falling clock edge
        tp = (k + 1.5) * period - 0.02 * period          # just before the next rising edge
        win, lose = ("v(outp)", "v(outn)") if k % 2 == 0 else ("v(outn)", "v(outp)")
        vw, vl = M.value_at(t, w[win], te), M.value_at(t, w[lose], te)
        if vw < 0.9 * vdd or vl > 0.1 * vdd:
            return False, f"cycle {k}: {win} {vw:.2f} V, {lose} {vl:.2f} V at the end of evaluation"
        if k < cycles - 1:
            r = max(M.value_at(t, w["v(outp)"], tp), M.value_at(t, w["v(outn)"], tp))
            if r > 0.1 * vdd:
                return False, f"cycle {k}: outputs not reset ({r:.2f} V) at the end of precharge"
    return True, "every decision right and reset"


def latch_info(comp: L.Comparator, view: str, netlist: Path | None, jobs: int,
               out: Path = OUT) -> tuple[list[results.Row], dict]:
    spec = specmod.load()
    c = L.conditions(spec)
    blk = comp.block
    d = out / blk / view
    dut = Path(netlist) if netlist else comp.write(d / f"{comp.cell().name}.spice")
    decks: dict[str, Path] = {}
    variants = {f"vdd{v:g}": ("tt", replace(c, vdd=v)) for v in INFO_SUPPLIES}
    variants |= {k: (k, c) for k in specmod.INFO_CORNERS}
    for tag, (corner, cc) in variants.items():
        runs = [r for r in L.tran_runs(cc, False)]
        decks[tag] = L.render("latch_tran.cir.j2", d / f"tran_{tag}" / "tran.cir", runs=runs,
                              **L._base(cc, corner, dut, 1, comp=comp))
    vruns = [dict(name=f"v{i}{s}", vd=sign * c.vd, vcm=v, tstop=3 * c.period, rsrc=L.IDEAL_R,
                  csrc=L.TINY_C, hold=False)
             for i, v in enumerate(VCM_SWEEP) for s, sign in (("p", 1), ("n", -1))]
    decks["vcm"] = L.render("latch_tran.cir.j2", d / "vcm" / "tran.cir", runs=vruns,
                            **L._base(c, "tt", dut, 1, comp=comp))
    decks["cin"] = L.render("latch_cin.cir.j2", d / "cin" / "cin.cir", freq=CIN_FREQ, vd=c.vd,
                            **L._base(c, "tt", dut, 1, comp=comp))
    fruns = [dict(name=f"f{i}", period=1 / f, tstop=FMAX_CYCLES / f, tstep=min(2e-12, 0.002 / f))
             for i, f in enumerate(FCLK_SWEEP)]
    decks["fmax"] = L.render("latch_fmax.cir.j2", d / "fmax" / "fmax.cir", runs=fruns, vd=c.vd,
                             **L._base(c, "tt", dut, 1, comp=comp))
    ids = device_id_decks(d, c.vdd)
    allk = list(decks) + [f"id_{k}" for k in ids]
    res = dict(zip(allk, run_many(list(decks.values()) + list(ids.values()), jobs=jobs)))
    notes = corner_notes({k: res[f"id_{k}"] for k in ids})

    rows: list[results.Row] = []
    raw: dict = {}
    for tag, (corner, cc) in variants.items():
        m = L.measure_tran(decks[tag].parent, cc, False)
        sfx = "" if corner != "tt" else f"_{tag}"
        note = notes.get(corner, f"tt 27 C, vdd {cc.vdd:g} V (spec 1.2 V), other conditions as spec")
        rows += [_row(blk, f"delay_10mV{sfx}", corner, view, m["delay_10mV"] * 1e12, "ps", note),
                 _row(blk, f"energy{sfx}", corner, view, m["energy"] * 1e15, "fJ", note),
                 _row(blk, f"kickback_peak{sfx}", corner, view, m["kickback_peak"] * 1e3, "mV", note),
                 _row(blk, f"leakage{sfx}", corner, view, m["leakage"] * 1e9, "nA", note)]
    # input common-mode range
    dl, ok = [], []
    for i, v in enumerate(VCM_SWEEP):
        try:
            w = {s: read_wrdata(decks["vcm"].parent / f"v{i}{s}.txt") for s in "pn"}
            x = max(L.run_delay(w["p"], c, True, 2, "vcm"), L.run_delay(w["n"], c, False, 2, "vcm"))
            dl.append(x)
            ok.append(True)
        except SimError:
            dl.append(math.nan)
            ok.append(False)
    i0 = int(np.argmin(np.abs(np.array(VCM_SWEEP) - c.vcm)))
    if not ok[i0]:
        raise SimError(f"{decks['vcm']}: no correct decision at the spec's vcm {c.vcm} V")
    lo = hi = i0
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(ok) - 1 and ok[hi + 1]:
        hi += 1
    step = VCM_SWEEP[1] - VCM_SWEEP[0]
    rng = f"+-{c.vd * 1e3:g} mV decisions right within the evaluation half period, {step:g} V steps"
    rows += [_row(blk, "vcm_min", "tt", view, VCM_SWEEP[lo], "V", rng),
             _row(blk, "vcm_max", "tt", view, VCM_SWEEP[hi], "V", rng)]
    raw["vcm"] = {"vcm": list(VCM_SWEEP), "delay_ps": [x * 1e12 for x in dl], "ok": ok}
    # input capacitance
    r = res["cin"]
    rows += [_row(blk, "cin_precharge", "tt", view, r["cin_low"] * 1e15, "fF",
                  f"inp, small signal at {CIN_FREQ / 1e6:g} MHz, clock low, vcm {c.vcm:g} V"),
             _row(blk, "cin_evaluate", "tt", view, r["cin_high"] * 1e15, "fF",
                  f"inp, small signal at {CIN_FREQ / 1e6:g} MHz, clock high after a "
                  f"+{c.vd * 1e3:g} mV decision")]
    # clock rate
    passed, why = [], {}
    for i, f in enumerate(FCLK_SWEEP):
        w = read_wrdata(decks["fmax"].parent / f"f{i}.txt")
        good, msg = fmax_ok(w, c.vdd, 1 / f, FMAX_CYCLES)
        passed.append(good)
        why[f] = msg
    n_ok = next((i for i, g in enumerate(passed) if not g), len(passed))
    if n_ok == 0:
        raise SimError(f"{decks['fmax']}: wrong decisions at {FCLK_SWEEP[0] / 1e9:g} GHz already")
    fail = (f"; at {FCLK_SWEEP[n_ok] / 1e9:g} GHz {why[FCLK_SWEEP[n_ok]]}"
            if n_ok < len(passed) else "; the sweep's highest rate")
    rows.append(_row(blk, "fclk_max", "tt", view, FCLK_SWEEP[n_ok - 1] / 1e9, "GHz",
                     f"+-{c.vd * 1e3:g} mV alternating every cycle, {FMAX_CYCLES} cycles, "
                     f"{c.tedge * 1e12:g} ps edges, {c.cload * 1e15:g} fF loads{fail}"))
    raw["fmax"] = {f"{f:g}": why[f] for f in FCLK_SWEEP}
    return rows, raw


def vcm_sweep(comp: L.Comparator, view: str, netlist: Path | None, jobs: int,
              vcms=VCM_POINTS, corners=VCM_CORNERS, runs: int = VCM_RUNS, seed: int = 1,
              out: Path = OUT) -> tuple[list[results.Row], dict]:
    """Delay at +-10 mV (worse polarity), energy per decision and offset sigma (mismatch Monte
    Carlo, `runs` runs) of any Comparator at each input common mode of `vcms` and corner of
    `corners`: the spec benches (latch_tran / latch_mc decks, sim/measures.py) with only vcm
    changed. Rows <measure>_vcm<v>; a point that does not decide gives no delay/energy row
    (raw records why)."""
    c = L.conditions()
    blk = comp.block
    d = out / blk / view / "vcm_sweep"
    dut = Path(netlist) if netlist else comp.write(d / f"{comp.cell().name}.spice")
    tran, mc = {}, {}
    for k in corners:
        runs_k = [dict(name=f"v{i}{s}", vd=sign * c.vd, vcm=v, tstop=3 * c.period, rsrc=L.IDEAL_R,
                       csrc=L.TINY_C, hold=False)
                  for i, v in enumerate(vcms) for s, sign in (("p", 1), ("n", -1))]
        tran[k] = L.render("latch_tran.cir.j2", d / f"tran_{k}" / "tran.cir", runs=runs_k,
                           **L._base(c, k, dut, seed, comp=comp))
        for i, v in enumerate(vcms):
            mc[(k, i)] = L.offset_decks(replace(c, vcm=v), k, dut, runs, seed,
                                        d / f"mc_{k}_{i}", comp=comp)
    decks = list(tran.values()) + [x for g in mc.values() for x in g]
    res = dict(zip(decks, run_many(decks, jobs=jobs)))
    rows: list[results.Row] = []
    raw: dict = {"vcm": list(vcms), "corners": {}}
    note = (f"+-{c.vd * 1e3:g} mV, other conditions as the spec (sim/info.vcm_sweep; "
            f"{CMD} --vcm-sweep)")
    for k in corners:
        rk = raw["corners"][k] = {"delay_ps": [], "energy_fJ": [], "offset_mV": [], "why": []}
        for i, v in enumerate(vcms):
            why = ""
            try:
                w = {s: read_wrdata(tran[k].parent / f"v{i}{s}.txt") for s in "pn"}
                dl = max(L.run_delay(w["p"], c, True, 2, f"vcm {v}"),
                         L.run_delay(w["n"], c, False, 2, f"vcm {v}"))
                en = L.run_energy(w["p"], c)
                rows += [_row(blk, f"delay_10mV_vcm{v:g}", k, view, dl * 1e12, "ps", note),
                         _row(blk, f"energy_vcm{v:g}", k, view, en * 1e15, "fJ", note)]
            except SimError as e:
                dl = en = math.nan
                why = str(e)[-160:]
            try:
                offs = np.concatenate([L.mc_offsets(res[x], str(x)) for x in mc[(k, i)]])
                sg, lo, hi = M.sigma_ci(offs)
                rows.append(_row(blk, f"offset_sigma_vcm{v:g}", k, view, sg * 1e3, "mV",
                                 f"{offs.size} runs ({k}_mm), 95 % CI {lo * 1e3:.2f}..{hi * 1e3:.2f}"
                                 f" mV; {note}"))
            except (SimError, M.MeasureError) as e:
                sg = math.nan
                why += " " + str(e)[-160:]
            rk["delay_ps"].append(dl * 1e12)
            rk["energy_fJ"].append(en * 1e15)
            rk["offset_mV"].append(sg * 1e3)
            rk["why"].append(why.strip())
    return rows, raw


def plot_vcm_sweep(raws: dict[str, dict], path: Path) -> None:
    """Delay, energy and offset against vcm: one line per (comparator, corner); raws maps a
    comparator's title to its vcm_sweep raw dict (several comparators side by side)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 3, figsize=(13, 4))
    for name, raw in raws.items():
        for k, rk in raw["corners"].items():
            for ax, key in zip(axs, ("delay_ps", "energy_fJ", "offset_mV")):
                ax.plot(raw["vcm"], rk[key], "o-", label=f"{name} {k}")
    for ax, lab in zip(axs, ("delay at 10 mV (ps)", "energy per decision (fJ)",
                             "offset sigma (mV)")):
        ax.set(xlabel="input common mode (V)", ylabel=lab)
        ax.grid(True)
    axs[0].legend(fontsize=7)
    fig.suptitle("against input common mode (schematic)")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


# ---- sample-and-hold ----------------------------------------------------------------------
def sh_info(view: str, netlist: Path | None, jobs: int, out: Path = OUT,
            area_um2: float | None = None) -> tuple[list[results.Row], dict]:
    sp = specmod.load()
    b0 = S.Bench.from_spec(sp)
    d = out / "sh" / view
    net = Path(netlist) if netlist else S.schematic_netlist()
    variants = {f"vdd{v:g}": ("tt", replace(b0, vdd=v)) for v in INFO_SUPPLIES}
    variants |= {k: (k, b0) for k in specmod.INFO_CORNERS}
    decks = {}
    for tag, (corner, b) in variants.items():
        p = S.deck_params(b, net, corner, specmod.temperature(corner), view)
        for kind in ("ron", "fft"):
            decks[(tag, kind)] = S.render(kind, b, p, d / tag)
    env = _env()
    th = b0.T / 2
    steps = [dict(name="up", v0=b0.vmin + 0.1, v1=b0.vmax - 0.1),
             dict(name="down", v0=b0.vmax - 0.1, v1=b0.vmin + 0.1)]
    for k in specmod.CORNERS:
        p = S.deck_params(b0, net, k, specmod.temperature(k), view)
        for kind, extra in (("power", dict(tstop=6 * b0.T)),
                            ("acq", dict(steps=steps, t_move=1.2 * b0.T, tstop=2 * b0.T))):
            f = d / f"{kind}_{k}" / f"sh_{kind}.cir"
            f.parent.mkdir(parents=True, exist_ok=True)
            f.write_text(env.get_template("sh_info.cir.j2").render(**p, kind=kind, **extra))
            decks[(k, kind)] = f
    ids = device_id_decks(d, b0.vdd)
    keys = list(decks) + [("id", k) for k in ids]
    res = dict(zip(keys, run_many(list(decks.values()) + list(ids.values()), jobs=jobs)))
    notes = corner_notes({k: res[("id", k)] for k in ids})
    rows: list[results.Row] = []
    for tag, (corner, b) in variants.items():
        vins = S.ron_vins(b)
        ron = ms.ron_ohm(b.dv, S._vals(res[(tag, "ron")], "iron", len(vins), str(decks[(tag, "ron")])))
        f0 = ms.fft_metrics(S._vals(res[(tag, "fft")], "s", b.nfft, str(decks[(tag, "fft")])), b.sig_bin)
        sfx = "" if corner != "tt" else f"_{tag}"
        note = notes.get(corner, f"tt 27 C, vdd {b.vdd:g} V (spec 1.2 V), input 0..1.2 V as spec")
        rows += [_row("sh", f"ron_variation{sfx}", corner, view, ms.ron_variation_pct(ron), "%", note),
                 _row("sh", f"ron_mean{sfx}", corner, view, ron.mean(), "ohm", note),
                 _row("sh", f"sfdr{sfx}", corner, view, f0["sfdr"], "dB", note)]
    raw = {"acq": {}}
    for k in specmod.CORNERS:
        w = read_wrdata(decks[(k, "power")].parent / "power.txt")
        pw = M.average_power(w["time"], w["isup"], b0.vdd, b0.T, b0.T, 4)
        rows.append(_row("sh", "power", k, view, pw * 1e6, "uW",
                         f"vdd supply over 4 sampling periods, {2 * b0.amp:g} Vpp sine at "
                         f"{b0.fin / 1e6:.2f} MHz, {b0.fs / 1e6:g} MS/s, 500 fF hold capacitor"))
        worst = 0.0
        for s in steps:
            w = read_wrdata(decks[(k, "acq")].parent / f"{s['name']}.txt")
            t0 = M.crossing(w["time"], w["v(clk)"], b0.vdd / 2, True, 1.5 * b0.T - 1e-9)
            m = w["time"] >= t0
            err = np.abs(w["v(vout)"][m] - w["v(vin)"][m])
            bad = np.nonzero(err > ACQ_TOL)[0]
            if bad.size and bad[-1] == err.size - 1:
                raise SimError(f"{decks[(k, 'acq')]}: {s['name']} step not acquired within the track phase")
            t_acq = (w["time"][m][bad[-1] + 1] - t0) if bad.size else 0.0
            raw["acq"][f"{k}_{s['name']}"] = t_acq
            worst = max(worst, t_acq)
        rows.append(_row("sh", "acquisition_time", k, view, worst * 1e12, "ps",
                         f"{b0.vmin + 0.1:g} <-> {b0.vmax - 0.1:g} V step made in hold; from the "
                         f"track clock edge (50 %) until |vout - vin| < {ACQ_TOL * 1e3:.2f} mV "
                         f"(half an 8-bit LSB) for the rest of the track phase; worse direction"))
    if area_um2 is not None:
        rows.append(_row("sh", "area", "tt", "extracted", area_um2, "um2",
                         "layout boundary (views/bootstrap_sh/bootstrap_sh.lef SIZE)"))
    return rows, raw


def plot_vcm(raw: dict, path: Path, block: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    v = np.array(raw["vcm"]["vcm"])
    dl = np.array(raw["vcm"]["delay_ps"], float)
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.plot(v, dl, "o-")
    ax.set(xlabel="input common mode (V)", ylabel="delay at 10 mV (ps)",
           title=f"{block}: delay against vcm (tt, schematic)")
    ax.grid(True)
    fig.tight_layout()
    fig.savefig(path, dpi=120)
    plt.close(fig)


def plot_pedestal(path: Path) -> bool:
    """Pedestal against vin from the S/H hold bench (build/sh/<view>/raw.json), if it ran."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4))
    drawn = False
    for view in ("schematic", "extracted"):
        f = S.OUT / view / "raw.json"
        if not f.is_file():
            continue
        raw = json.loads(f.read_text())
        for k, c in raw["corners"].items():
            if "pedestal" in c:
                ax.plot(c["vin"], np.array(c["pedestal"]) * 1e3, "o-" if view == "schematic" else "x--",
                        label=f"{view} {k}")
                drawn = True
    if drawn:
        ax.set(xlabel="input held (V)", ylabel="pedestal vout - vin (mV)",
               title="S/H pedestal against input")
        ax.grid(True)
        ax.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(path, dpi=120)
    plt.close(fig)
    return drawn


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signlatchport.sim.info")
    ap.add_argument("--block", default="all", help="latch, sh or all (comparators: "
                    f"{', '.join(L.COMPARATORS)})")
    ap.add_argument("--view", choices=specmod.VIEWS, default="schematic")
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--vcm-sweep", action="store_true", help="only the delay/energy/offset "
                    f"against vcm sweep ({', '.join(f'{v:g}' for v in VCM_POINTS)} V at "
                    f"{', '.join(VCM_CORNERS)}) of the comparator(s)")
    ap.add_argument("--vcm-runs", type=int, default=VCM_RUNS)
    a = ap.parse_args(argv)
    if a.view == "extracted" and not a.netlist:
        ap.error("--view extracted needs --netlist")
    names = list(L.COMPARATORS) + ["sh"] if a.block == "all" else [a.block]
    t0 = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    if a.vcm_sweep:
        comps = [n for n in names if n in L.COMPARATORS]
        if not comps:
            ap.error("--vcm-sweep: no comparator among the blocks")
        for n in comps:
            rows, raw = vcm_sweep(L.COMPARATORS[n], a.view, a.netlist, a.jobs, runs=a.vcm_runs)
            (OUT / f"{n}_{a.view}_vcm_sweep.json").write_text(json.dumps(raw, indent=1, default=float))
            plot_vcm_sweep({n: raw}, OUT / f"{n}_vcm_sweep.png")
            results.record(f"info_{n}_{a.view}_vcm", rows)
            for r in rows:
                print(f"{r.block:10} {r.measure:26} {r.corner:3} {r.value:10.4g} {r.unit}")
        # side by side, every comparator swept so far (the datasheet's comparison figure)
        done = {L.COMPARATORS[m].title or m: json.loads(f.read_text()) for m in L.COMPARATORS
                if (f := OUT / f"{m}_{a.view}_vcm_sweep.json").exists()}
        plot_vcm_sweep(done, OUT / f"comparators_{a.view}_vcm_sweep.png")
        print(f"vcm sweep done in {time.time() - t0:.0f} s")
        return 0
    for n in names:
        if n == "sh":
            from .. import blocks
            cell = blocks.by_cell("bootstrap_sh").drawn()
            x0, y0, x1, y1 = cell.boundary
            rows, raw = sh_info(a.view, a.netlist, a.jobs, area_um2=(x1 - x0) * (y1 - y0))
            plot_pedestal(S.OUT / "pedestal_vs_vin.png")
        elif n in L.COMPARATORS:
            rows, raw = latch_info(L.COMPARATORS[n], a.view, a.netlist, a.jobs)
            plot_vcm(raw, OUT / f"{n}_delay_vs_vcm.png", n)
        else:
            ap.error(f"--block: unknown '{n}'")
        (OUT / f"{n}_{a.view}.json").write_text(json.dumps(raw, indent=1, default=float))
        results.record(f"info_{n}_{a.view}", rows)
        for r in rows:
            print(f"{r.block:6} {r.measure:26} {r.corner:3} {r.value:10.4g} {r.unit}")
    print(f"info benches done in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
