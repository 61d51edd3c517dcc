"""Sample-and-hold benches over corners (issue 5): Ron vs input, 64-point coherent FFT (with and
without kT/C noise, from an ideal source and through the source resistance of [conditions.sh]
rsource_ohm, issue 19), .noise, pedestal, droop, hold feed-through, tracking bandwidth.

Run: python -m signlatchport.sim.sh [--view schematic|extracted] [--netlist PATH]
                                    [--corners tt,ss,ff] [-j N] [--alt] [--full]
Decks are rendered from templates/sh_*.cir.j2 into build/sh/<view>/<corner>/, run in parallel
(phase 1: ron, fft, fftr, feed, hold, noise; phase 2: fft with seeded kT/C noise sized by phase
1's .noise), and the rows go to build/results/sh_<view>.json. The extracted view runs the decks
of its spec lines only (EXTRACTED_KINDS) unless --full.
Plots: build/sh/<view>_spectrum.png, <view>_ron.png.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from .. import results, spec as specmod
from ..pdk import spice_lib
from ..results import Row
from . import measures_sh as ms
from .ngspice import SimError, run_many

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "templates"
OUT = ROOT / "build" / "sh"
CMD = "python -m signlatchport.sim.sh"
# .noise upper limit: the latch that reads vout integrates its input for >= 50 ps (phase 1 is
# 33 ps at ff, the pair keeps integrating after it), so noise above ~20 GHz averages out of a
# decision. It keeps the hold cap's kT/C (switch pole 1.5 to 3 GHz: >= 95 % of its power) and
# leaves out the wideband kT/C of the vout wiring behind its ~18 ohm of strap (pole ~300 GHz in
# the extracted view), which had read 383 uV rms to 10 THz against 91 uV of kT/(500 fF).
NOISE_FMAX = 20e9
# .noise lower limit. The static-track operating point is not boosted (g about vdd, not vin +
# vdd: a DC op holds no charge on CB), so the switches sit near threshold there and the pole of
# Ron x Chold is low: with the T pair (issue 19) 1 kHz left out 30 % of the power at ss (53 uV
# against 68 uV from 1 mHz; 1 Hz gives the same as 1 mHz). In operation the pole is ~1 GHz.
NOISE_FMIN = 1.0
# phase 1 decks; phase 2 (fftn) needs "noise". fft: ideal source; fftr: the same deck through
# the source resistance Bench.rsrc (issue 19); feed: hold feed-through (a vin move during hold)
KINDS = ("ron", "fft", "fftr", "feed", "hold", "noise")
# Extracted view: the decks of its spec lines (ron_variation, sfdr) only, the FFT with a 50 ps
# max step. Measured at tt on both views (build/pex_h): 10 -> 50 ps moved SFDR by 0.12 dB
# (schematic 65.17 -> 65.05 dB) and 0.08 dB (extracted 51.25 -> 51.17 dB); the held samples are
# read 7 ns after the sampling edge, a breakpoint the step control lands on exactly.
# `--full` runs every bench on the extracted view too (pedestal, droop, bandwidth, kT/C).
EXTRACTED_KINDS = ("ron", "fft", "fftr", "feed")
FFT_KINDS = ("fft", "fftn", "fftr")   # decks of templates/sh_fft.cir.j2
TSTEP_FFT_EXTRACTED = 50e-12


@dataclass(frozen=True)
class Bench:
    """Bench settings; the conditions come from [conditions.sh] of the spec file."""
    vdd: float = 1.2
    fs: float = 50e6
    nfft: int = 64
    sig_bin: int = 31          # coherent bin near fs/2: fin = 31/64 * 50 MHz = 24.22 MHz
    vmin: float = 0.0
    vmax: float = 1.2
    amp: float = 0.59          # sine amplitude (V): 1.18 Vpp, as the spec sfdr line states
                               # (1.1 Vpp gave 0.5-0.9 dB more SFDR)
    tedge: float = 50e-12      # clock 0-100 % edge (s)
    dv: float = 0.01           # Ron bench: voltage forced across the switch (V)
    n_ron: int = 13            # Ron points over vmin..vmax
    skip: int = 2              # FFT: sampling periods discarded before the record
    read_frac: float = 0.7     # FFT: vout read at this fraction of the hold phase (settled)
    tstep: float = 10e-12      # max transient step (s)
    reltol: float = 1e-4
    vstep: float = 0.01        # bandwidth: small input step in track (V)
    rsrc: float = 50.0         # source resistance of the fftr deck (ohm): [conditions.sh]
    ft_delay: float = 1.5e-9   # feed deck: vin moves this long after the sampling edge (s),
                               # once the held value has settled (pedestal read at 0.9 ns)
    ft_ramp: float = 0.2e-9    # feed deck: duration of the vin move (s), as the droop bench
    ft_pre: float = 0.1e-9     # feed deck: vout read this long before the move (s) ...
    ft_post: float = 0.5e-9    # ... and this long after it: the leakage droop of the read
                               # window stays small (0.94 mV per 10 ns at ff, far rail)

    @property
    def T(self) -> float:
        return 1.0 / self.fs

    @property
    def fin(self) -> float:
        return self.sig_bin / self.nfft * self.fs

    @property
    def vcm(self) -> float:
        return 0.5 * (self.vmin + self.vmax)

    @staticmethod
    def from_spec(sp) -> "Bench":
        c = sp.cond("sh")
        return Bench(vdd=c["vdd_v"], fs=c["fs_hz"], nfft=int(c["fft_points"]),
                     sig_bin=int(c["fft_points"]) // 2 - 1, vmin=c["vin_min_v"], vmax=c["vin_max_v"],
                     rsrc=float(c["rsource_ohm"]))


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _write(path: Path, text: str) -> Path:
    from ..writers import atomic_write
    return atomic_write(path, text)


def deck_params(b: Bench, netlist: Path, corner: str, temp: float, view: str) -> dict:
    th = b.T / 2
    return dict(lib=spice_lib(), corner=corner, temp=temp, netlist=Path(netlist).resolve(),
                view=view, vdd=b.vdd, reltol=b.reltol, tedge=b.tedge, t_hold=th,
                t_track=th - b.tedge, tstep=b.tstep, fs=b.fs, vcm=b.vcm, amp=b.amp, fin=b.fin)


def ron_vins(b: Bench) -> list[float]:
    return [float(v) for v in np.linspace(b.vmin, b.vmax, b.n_ron)]


def flips(b: Bench) -> list[tuple[float, float]]:
    """(held value, value vin moves to during hold): the far rail, the worst case for droop."""
    return [(v, b.vmax if v < b.vcm else b.vmin) for v in ron_vins(b)]


def feed_moves(b: Bench) -> list[tuple[float, float]]:
    """(held value, value vin moves to during hold) of the feed-through deck: full scale both
    ways, and half scale both ways from mid-range."""
    return [(b.vmin, b.vmax), (b.vmax, b.vmin), (b.vcm, b.vmax), (b.vcm, b.vmin)]


def bw_vins(b: Bench) -> list[float]:
    return [b.vmin + 0.1, b.vcm, b.vmax - 0.1]


def sample_times(b: Bench) -> list[float]:
    t0 = b.T  # first sampling (falling) edge: clock rises at T/2, falls at T
    return [t0 + k * b.T + b.read_frac * b.T / 2 for k in range(b.skip, b.skip + b.nfft)]


KTC_SEED = 7      # seed of the kT/C noise samples: the same record on every run
KTC_NT = 1e-9     # s, kT/C noise sample step
FFT_TCLK_OFF = 5e-12  # s, clock edges and tstop off the 1 ns noise grid (on it: "timestep
#                       too small" at ss)


def fft_tstop(b: Bench) -> float:
    """Stop time of the FFT decks: just after the last read."""
    return sample_times(b)[-1] + 0.37e-9


def ktc_samples(b: Bench, na: float) -> tuple[np.ndarray, np.ndarray]:
    """The FFT deck's seeded Gaussian noise (rms na [V], one sample every KTC_NT) over the
    whole deck: (t, v)."""
    t = KTC_NT * np.arange(int(math.ceil(fft_tstop(b) / KTC_NT)) + 2)
    return t, np.random.default_rng(KTC_SEED).standard_normal(t.size) * na


def ktc_at_samples(b: Bench, na: float) -> np.ndarray:
    """The injected kT/C noise [V] at each sampling instant of the FFT record (middle of the
    falling clock edge), from the very samples the deck's PWL holds: what an ideal sampler
    would add, so the bench's snr_ktc can be checked against the record it used."""
    t_edge = np.array(sample_times(b)) - b.read_frac * b.T / 2 + FFT_TCLK_OFF + b.tedge / 2
    return np.interp(t_edge, *ktc_samples(b, na))


def render(kind: str, b: Bench, p: dict, out: Path, na: float = 0.0, cell=None) -> Path:
    env = _env()
    th = b.T / 2
    if kind == "ron":
        extra = dict(title="S/H switch Ron vs input", vins=ron_vins(b), dv=b.dv,
                     t_meas0=th + 0.5 * th, t_meas1=th + 0.7 * th)
    elif kind in ("fft", "fftn", "fftr"):
        pwl = " ".join(f"{a:.6g} {v:.6g}" for a, v in zip(*ktc_samples(b, na))) if na else ""
        rs = b.rsrc if kind == "fftr" else 0.0
        extra = dict(title=f"S/H coherent FFT{' with kT/C noise' if na else ''}"
                     + (f", {rs:g} ohm source" if rs else ", ideal source"), nfft=b.nfft,
                     t_read=b.read_frac * th, tread=sample_times(b), tstop=fft_tstop(b),
                     na=na, nt=KTC_NT, noise_seed=KTC_SEED, noise_pwl=pwl,
                     tclk_off=FFT_TCLK_OFF, rsrc=rs)
    elif kind == "feed":
        extra = dict(title="S/H hold feed-through (vin moved during hold)", moves=feed_moves(b),
                     t_move=2 * th + b.ft_delay, t_ramp=b.ft_ramp, t_pre=b.ft_pre,
                     t_post=b.ft_post)
    elif kind == "hold":
        extra = dict(title="S/H pedestal, droop, tracking bandwidth", flips=flips(b),
                     t_ped=2 * th + 0.9e-9, t_flip=2 * th + 1e-9, t_d0=2 * th + 1.5e-9,
                     t_d1=3 * th, bw_vins=bw_vins(b), t_step=th + 0.5 * th, vstep=b.vstep,
                     tstep_fine=2e-12)
    elif kind == "noise":
        extra = dict(title="S/H kT/C noise (static track)", vn_in=b.vcm, fmin=NOISE_FMIN,
                     fmax=NOISE_FMAX)
    elif kind == "stress":
        extra = dict(title="S/H device voltage stress", amp_full=0.5 * (b.vmax - b.vmin),
                     tstep_s=b.tstep, tstop=4 * b.T, wavefile="stress.txt", nodes=stress_nodes(cell))
    else:
        raise ValueError(f"unknown S/H deck kind '{kind}'")
    text = env.get_template("sh_fft.cir.j2" if kind in FFT_KINDS else f"sh_{kind}.cir.j2").render(
        **p, **extra)
    return _write(out / f"sh_{kind}.cir", text)


PINS = ("vin", "vout", "clk", "vdd", "vss")


def stress_nodes(cell) -> list[str]:
    """Every net of the cell as a bench node name (internal nets through the instance XDUT)."""
    if cell is None:
        raise ValueError("stress deck needs the cell description (schematic view only)")
    nets = sorted({n for d in cell.devices for n in d.terminals.values()})
    return [n if n in PINS else f"xdut.{n}" for n in nets]


def run_stress(cell, netlist: Path, corners: list[str], jobs: int, sp=None,
               tag: str = "") -> dict[str, dict[str, dict[str, float]]]:
    """Largest voltage across every device terminal pair over 4 full-scale sine periods of
    the clock, per corner. Written to build/sh/stress<tag>.json."""
    from ..sim.ngspice import read_wrdata
    sp = sp or specmod.load()
    b = Bench.from_spec(sp)
    base = OUT / ("stress" + tag)
    decks = {c: render("stress", b, deck_params(b, netlist, c, specmod.CORNERS[c], "schematic"),
                       base / c, cell=cell) for c in corners}
    run_many(list(decks.values()), jobs, progress=False)
    out = {}
    for c, d in decks.items():
        w = read_wrdata(d.parent / "stress.txt")
        waves = {k[2:-1].split(".")[-1] if k.startswith("v(") else k: v for k, v in w.items()}
        out[c] = ms.stress_v(cell.devices, waves)
    _write(OUT / f"stress{tag}.json", json.dumps(out, indent=1))
    return out


def _vals(res: dict, prefix: str, n: int, deck: str) -> np.ndarray:
    try:
        return np.array([res[f"{prefix}{i}"] for i in range(n)])
    except KeyError as e:
        raise SimError(f"{deck}: result {e} missing (measure failed)") from None


def run(netlist: Path, view: str, corners: list[str], jobs: int, sp=None,
        plots: bool = True, tag: str = "", kinds: tuple[str, ...] | None = None,
        short: bool = False) -> tuple[list[Row], dict]:
    """Run the benches `kinds` (default KINDS; EXTRACTED_KINDS on the extracted view) per corner
    and return their rows. short (CI's form of the schematic view): the FFT decks with the
    extracted view's 50 ps max step (tests/test_short_forms.py: SFDR within 0.3 dB of the
    10 ps deck at tt). "noise" needs "fft" (its SNDR row notes the noiseless run)."""
    sp = sp or specmod.load()
    b = Bench.from_spec(sp)
    t0 = time.time()
    base = OUT / (view + tag)
    ext = view == "extracted"
    kinds = tuple(kinds or (EXTRACTED_KINDS if ext else KINDS))
    if not kinds or set(kinds) - set(KINDS) or ("noise" in kinds and "fft" not in kinds):
        raise ValueError(f"sh.run: kinds {kinds} must be some of {KINDS} (noise needs fft)")
    ps = {c: deck_params(b, netlist, c, specmod.CORNERS[c], view) for c in corners}
    pf = {c: dict(ps[c], tstep=TSTEP_FFT_EXTRACTED) if ext or short else ps[c] for c in corners}
    decks = {(c, k): render(k, b, pf[c] if k in FFT_KINDS else ps[c], base / c) for c in corners
             for k in kinds}
    print(f"sh[{view}{tag}]: phase 1, {len(decks)} decks, -j {jobs}", flush=True)
    res = dict(zip(decks, run_many(list(decks.values()), jobs)))
    ktc = {}
    for c in (corners if "noise" in kinds else ()):
        vn = math.sqrt(res[(c, "noise")]["onoise_total"] ** 2) if "onoise_total" in res[(c, "noise")] \
            else None
        if vn is None:
            raise SimError(f"{decks[(c, 'noise')]}: onoise_total missing")
        ktc[c] = vn
    d2 = {(c, "fftn"): render("fftn", b, pf[c], base / c, na=ktc[c]) for c in ktc}
    if d2:
        print(f"sh[{view}{tag}]: phase 2, {len(d2)} decks (kT/C noise)", flush=True)
        res.update(dict(zip(d2, run_many(list(d2.values()), jobs))))

    rows: list[Row] = []
    raw: dict = {"bench": b.__dict__, "corners": {}}
    step = f", max step {TSTEP_FFT_EXTRACTED * 1e12:g} ps" if ext or short else ""
    for c in corners:
        T = specmod.CORNERS[c]
        r = lambda m, v, u, note="": rows.append(Row("sh", m, c, T, view, float(v), u, CMD, note=note))
        raw["corners"][c] = rc = {}
        if "ron" in kinds:
            vins = ron_vins(b)
            ron = ms.ron_ohm(b.dv, _vals(res[(c, "ron")], "iron", len(vins), decks[(c, "ron")]))
            r("ron_variation", ms.ron_variation_pct(ron), "%", f"(max-min)/mean, {len(vins)} points "
              f"{b.vmin}..{b.vmax} V, {b.dv * 1e3:g} mV forced mid-track")
            r("ron_mean", ron.mean(), "ohm", f"min {ron.min():.1f} max {ron.max():.1f}")
            rc.update(vin=vins, ron=ron.tolist())
        sig = f"fin bin {b.sig_bin}/{b.nfft} ({b.fin / 1e6:.2f} MHz), {2 * b.amp:g} Vpp about {b.vcm:g} V"
        if "fft" in kinds:
            s0 = _vals(res[(c, "fft")], "s", b.nfft, decks[(c, "fft")])
            f0 = ms.fft_metrics(s0, b.sig_bin)
            r("sfdr", f0["sfdr"], "dB", f"ideal source, noiseless run, {sig}{step}")
            r("snr_noiseless", f0["snr"], "dB", "no noise source: limited by numerical error")
            rc.update(samples=s0.tolist())
        if "fftr" in kinds:
            s2 = _vals(res[(c, "fftr")], "s", b.nfft, decks[(c, "fftr")])
            f2 = ms.fft_metrics(s2, b.sig_bin)
            r("sfdr_50ohm", f2["sfdr"], "dB", f"{b.rsrc:g} ohm in series with the ideal source "
              f"(bench part), noiseless run, {sig}{step}; largest spur at bin "
              f"{ms.largest_spur_bin(s2, b.sig_bin)}")
            rc.update(samples_rs=s2.tolist(), rsrc=b.rsrc)
        if "feed" in kinds:
            mv = feed_moves(b)
            fd = _vals(res[(c, "feed")], "fd", len(mv), decks[(c, "feed")])
            ft = ms.feedthrough_db(fd, np.array([v1 - v0 for v0, v1 in mv]))
            r("hold_feedthrough", ft.max(), "dB", "held-output change / vin move during hold, worst "
              "of " + ", ".join(f"{v0:g}->{v1:g} V ({x:.1f})" for (v0, v1), x in zip(mv, ft))
              + f"; move {b.ft_ramp * 1e9:g} ns long, {b.ft_delay * 1e9:g} ns after the sampling "
              f"edge, vout read {b.ft_pre * 1e9:g} ns before and {b.ft_post * 1e9:g} ns after")
            rc.update(feed_dv=fd.tolist(), feed_db=ft.tolist())
        if "hold" in kinds:
            h = res[(c, "hold")]
            fl = flips(b)
            ped = _vals(h, "ped", len(fl), decks[(c, "hold")]) - np.array([v for v, _ in fl])
            droop = _vals(h, "dr", len(fl), decks[(c, "hold")])
            droop_per_hold = droop * (b.T / 2) / (b.T / 2 - 1.5e-9)  # scaled to a full hold phase
            taus = _vals(h, "bt", len(bw_vins(b)), "hold") - (b.T / 2 + 0.5 * b.T / 2)
            bw = min(ms.bandwidth_hz(t) for t in taus)
            r("droop", np.abs(droop_per_hold).max() * 1e3, "mV", "worst over held value, vin moved "
              "to the far rail during hold, per 10 ns hold phase")
            r("pedestal", np.abs(ped).max() * 1e3, "mV", f"worst |vout - vin| after sampling; "
              f"range {ped.min() * 1e3:.2f}..{ped.max() * 1e3:.2f} mV")
            r("bandwidth", bw / 1e6, "MHz", "1/(2 pi tau), 10 mV step in track, worst of "
              f"{', '.join(f'{v:g}' for v in bw_vins(b))} V")
            rc.update(pedestal=ped.tolist(), droop=droop_per_hold.tolist(), tau=taus.tolist())
        if "noise" in kinds:
            s1 = _vals(res[(c, "fftn")], "s", b.nfft, d2[(c, "fftn")])
            f1 = ms.fft_metrics(s1, b.sig_bin)
            r("sndr", f1["sndr"], "dB", f"with kT/C noise (seeded PWL); noiseless {f0['sndr']:.1f} dB")
            drawn = float(np.std(ktc_at_samples(b, ktc[c])) / ktc[c])
            r("snr_ktc", f1["snr"], "dB", "seeded Gaussian noise of the .noise rms on vin (PWL), one "
              f"64-point record; its noise at the sampling instants is {drawn:.2f} x that rms "
              f"(a draw of 64: SNR {-20 * math.log10(drawn):+.1f} dB from the expected)")
            r("ktc_noise", ktc[c] * 1e6, "uV", f".noise integrated {NOISE_FMIN:g} Hz..{NOISE_FMAX / 1e9:g} GHz on vout, "
              f"equivalent C {ms.ktc_equivalent_f(ktc[c], T) * 1e15:.0f} fF")
            rc.update(samples_noisy=s1.tolist())
    print(f"sh[{view}{tag}]: done in {time.time() - t0:.0f} s", flush=True)
    _write(base / "raw.json", json.dumps(raw, indent=1))
    if plots:
        plot(raw, b, OUT / f"{view}{tag}")
    return rows, raw


def plot(raw: dict, b: Bench, stem: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cs = list(raw["corners"])
    if all("ron" in raw["corners"][c] for c in cs):
        fig, ax = plt.subplots(figsize=(6, 4))
        for c in cs:
            ax.plot(raw["corners"][c]["vin"], raw["corners"][c]["ron"], "o-", label=c)
        ax.set_xlabel("input (V)"), ax.set_ylabel("Ron (ohm)"), ax.grid(True), ax.legend()
        ax.set_title("bootstrapped switch Ron vs input (track)")
        fig.tight_layout(), fig.savefig(f"{stem}_ron.png", dpi=120), plt.close(fig)
    traces = (("samples", "ideal source", "o-"), ("samples_rs", f"{b.rsrc:g} ohm source", "s-"),
              ("samples_noisy", "ideal source with kT/C", "x--"))
    fig, axs = plt.subplots(len(cs), 1, figsize=(7, 2.6 * len(cs)), squeeze=False)
    for ax, c in zip(axs[:, 0], cs):
        for key, lab, style in traces:
            if key not in raw["corners"][c]:
                continue
            s = np.array(raw["corners"][c][key])
            p = ms.spectrum(s)
            db = 10 * np.log10(np.maximum(p / p[b.sig_bin], 1e-20))
            sfdr = ms.fft_metrics(s, b.sig_bin)["sfdr"]
            ax.plot(np.arange(len(p)), db, style, ms=3, label=f"{lab} (SFDR {sfdr:.1f} dB)")
        ax.set_ylim(-140, 5), ax.grid(True), ax.legend(fontsize=7)
        ax.set_ylabel("dBc"), ax.set_title(f"{c}: {b.nfft}-point spectrum, fin bin {b.sig_bin}")
    axs[-1, 0].set_xlabel("bin (fs/64)")
    fig.tight_layout(), fig.savefig(f"{stem}_spectrum.png", dpi=120), plt.close(fig)


# Design alternatives (issue 19: the trade taken), `--alt`: name -> (ShParams fields changed from
# the shipped sizing, corners or None for all, what it is). Schematic, 50 ps FFT step (CI's).
ALTERNATIVES = {
    "shipped": ({}, None, "T pair MS + MSO 12/12 um, mid shunt MSH, MB1/MK2/MSH on gl"),
    "issue7": (dict(mso_w=0, gl_sense=False), None,
               "single 12 um switch, MB1 on clkbd (slow inverter), MK2 on clkb (issue 7)"),
    "single_gl": (dict(mso_w=0), None, "single 12 um switch, MB1/MK2 on gl (self-timed)"),
    "tpair_clocked": (dict(gl_sense=False), None,
                      "T pair 12/12 um, MB1/MSH on clkbd, MK2 on clkb (clock-timed, no gl)"),
    "tpair_24": (dict(ms_w=24.0, ms_nf=12, mso_w=24.0, mso_nf=12), None,
                 "T pair 24/24 um (the series Ron of one 12 um switch), MB1/MK2/MSH on gl"),
    "body_vss": (dict(body_follow=False), ["tt"], "shipped with the switch bodies at vss"),
}
ALT_KINDS = ("ron", "fft", "fftr", "feed", "noise")
ALT_MEASURES = ("ron_variation", "ron_mean", "sfdr", "sfdr_50ohm", "hold_feedthrough", "ktc_noise")


def run_alternatives(corners: list[str], jobs: int) -> dict:
    """Every ALTERNATIVES entry on the schematic bench: {name: {corner: {measure: value}}},
    written to build/sh/alternatives.json, one table line per name and corner printed."""
    import dataclasses
    from ..cells.bootstrap_sh import ShParams
    out: dict = {}
    for name, (change, only, what) in ALTERNATIVES.items():
        net = schematic_netlist(dataclasses.replace(ShParams(), **change), f"bootstrap_sh_{name}.spice")
        cs = [c for c in corners if only is None or c in only]
        rows, _ = run(net, "schematic", cs, jobs, plots=False, tag=f"_alt_{name}",
                      kinds=ALT_KINDS, short=True)
        out[name] = {"what": what, "change": change,
                     **{c: {r.measure: r.value for r in rows if r.corner == c} for c in cs}}
    _write(OUT / "alternatives.json", json.dumps(out, indent=1))
    print("alternative     corner " + " ".join(f"{m:>16}" for m in ALT_MEASURES))
    for name, d in out.items():
        for c in corners:
            if c in d:
                print(f"{name:15} {c:6} " + " ".join(f"{d[c].get(m, float('nan')):16.2f}"
                                                    for m in ALT_MEASURES))
    print(f"wrote {OUT / 'alternatives.json'}")
    return out


def schematic_netlist(params=None, name: str = "bootstrap_sh.spice") -> Path:
    from ..cells.bootstrap_sh import ShParams, bootstrap_sh_netlist
    from ..writers import spice
    path = OUT / name
    spice.write(bootstrap_sh_netlist(params or ShParams()), path)
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--view", default="schematic", choices=specmod.VIEWS)
    ap.add_argument("--netlist", type=Path, help="DUT netlist with subckt bootstrap_sh "
                    "(default: schematic from the cell description)")
    ap.add_argument("--corners", default=",".join(specmod.CORNERS))
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--full", action="store_true", help="extracted view: run every bench "
                    f"(default there: {','.join(EXTRACTED_KINDS)})")
    ap.add_argument("--alt", action="store_true", help="also run the design alternatives of "
                    "ALTERNATIVES (schematic, CI's 50 ps FFT step), written to "
                    "build/sh/alternatives.json and printed, not recorded")
    a = ap.parse_args(argv)
    corners = [c.strip() for c in a.corners.split(",") if c.strip()]
    bad = [c for c in corners if c not in specmod.CORNERS]
    if bad:
        ap.error(f"unknown corners {bad} (known: {list(specmod.CORNERS)})")
    if a.netlist is not None and not a.netlist.is_file():
        ap.error(f"--netlist {a.netlist} does not exist")
    if a.view == "extracted" and a.netlist is None:
        ap.error("--view extracted needs --netlist")
    netlist = a.netlist or schematic_netlist()
    rows, _ = run(netlist, a.view, corners, a.j, kinds=KINDS if a.full else None)
    path = results.record(f"sh_{a.view}", rows)
    for r in rows:
        flag = "" if r.passed is None else ("pass" if r.passed else "FAIL")
        print(f"  {r.corner:3} {r.measure:14} {r.value:10.3f} {r.unit:4} {flag}")
    print(f"wrote {path}")
    if a.view == "schematic" and a.netlist is None:
        from ..cells.bootstrap_sh import ShParams, bootstrap_sh_netlist
        st = run_stress(bootstrap_sh_netlist(ShParams()), netlist, corners, a.j)
        for d in st[corners[0]]:
            w = {k: max(st[c][d][k] for c in st) for k in st[corners[0]][d]}
            print(f"  stress {d:5} " + " ".join(f"{k} {v:.2f}" for k, v in w.items()))
        print(f"wrote {OUT / 'stress.json'}")
    if a.alt:
        run_alternatives(corners, a.j)
    return 0


if __name__ == "__main__":
    sys.exit(main())
