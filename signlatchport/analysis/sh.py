"""Bootstrapped sample-and-hold hand analysis (SI units). Node names: cells/bootstrap_sh.py.

Switch MS (nfet_01v8_lvt) with Vgs = Vdd * CB / (CB + Cpar) in track; body either at vss
(body effect: Vth rises with vin) or following vin in a deep-n-well isolated p-well. With
mso_w > 0 the switch is a T pair (issue 19): MS (vin -> mid) and MSO (mid -> vout) on the same
boosted gate in series, mid held at vss in hold: Ron adds, MSO's charge sets the pedestal, MSO's
leakage (Vgs = 0 to mid = 0 whatever vin) sets the droop, and vin reaches vout in hold only
through the wiring.
Ron(vin) comes from the measured kit table (Vgs = 1.2 V) and is rescaled for a smaller Vgs by
Ron ~ 1 / (Vgs - Vth(vsb)) (first order, stated).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import kit

K_B = 1.380649e-23
SW = "nfet_01v8_lvt"


@dataclass(frozen=True)
class ShSizes:
    """Same names as cells/bootstrap_sh.ShParams (um); cpar_f: parasitic on the boosted gate."""
    ms_w: float = 16.0
    ms_l: float = 0.15
    mso_w: float = 0.0        # vout-side switch of the T pair (0: MS alone, vin -> vout)
    body_follow: bool = True
    cb_f: float = 295e-15     # boost cap (helper measured ~295 fF for cb_wl = 12)
    cpar_f: float = 40e-15    # gate-node parasitic (helper's estimate)


def sizes(params=None) -> ShSizes:
    """ShSizes from a ShParams (or any object with the same fields), or defaults."""
    from .latch import from_params
    return from_params(ShSizes, params)


@dataclass(frozen=True)
class ShCond:
    vdd: float = 1.2
    fs: float = 50e6
    chold: float = 500e-15
    vin_min: float = 0.0
    vin_max: float = 1.2
    fft_points: int = 64
    corner: str = "tt"
    temp_c: float = 27.0


def cond_from_spec(c: dict, corner: str = "tt", temp_c: float = 27.0) -> ShCond:
    return ShCond(c["vdd_v"], c["fs_hz"], c["chold_f"], c["vin_min_v"], c["vin_max_v"],
                  int(c["fft_points"]), corner, temp_c)


def ktc_noise(chold: float, temp_c: float = 27.0) -> float:
    """sqrt(kT/C) [V rms]."""
    return math.sqrt(K_B * (temp_c + 273.15) / chold)


def snr_ktc(c: ShCond) -> float:
    """SNR [dB] of a full-range sine (amplitude (vmax-vmin)/2) against kT/C alone."""
    a = (c.vin_max - c.vin_min) / 2
    return 10 * math.log10(a * a / 2 / ktc_noise(c.chold, c.temp_c) ** 2)


def vgs_boot(s: ShSizes, c: ShCond) -> float:
    return c.vdd * s.cb_f / (s.cb_f + s.cpar_f)


def ron(s: ShSizes, c: ShCond, vin: np.ndarray | float) -> np.ndarray:
    """On-resistance [ohm] of the switch vs input."""
    d = kit.dev(SW, c.corner)
    grid = np.array(d["vgs_grid_v"])  # 0..1.2 V, also the vin and Vsb grids of the table
    vin = np.asarray(vin, float)
    tab = d["ron_boot_bs_ohm_um"] if s.body_follow else d["ron_boot_b0_ohm_um"]
    r12 = np.interp(vin, grid, tab)
    vt = np.full_like(vin, d["vth_v"]) if s.body_follow else np.interp(vin, grid, d["vth_vsb_v"])
    vg = vgs_boot(s, c)
    per_um = r12 * (1.2 - vt) / np.maximum(vg - vt, 1e-3) * (s.ms_l / 0.15)
    return per_um / s.ms_w + (per_um / s.mso_w if s.mso_w else 0.0)


def out_w(s: ShSizes) -> float:
    """Width [um] of the switch whose terminal is vout (MSO of the T pair, else MS)."""
    return s.mso_w or s.ms_w


def ron_variation(s: ShSizes, c: ShCond, n: int = 25) -> float:
    """(max - min) / mean of Ron over vin_min..vin_max [fraction]."""
    r = ron(s, c, np.linspace(c.vin_min, c.vin_max, n))
    return float((r.max() - r.min()) / r.mean())


def bandwidth(s: ShSizes, c: ShCond) -> float:
    """Tracking bandwidth [Hz] at mid input: 1 / (2 pi Ron C)."""
    return 1 / (2 * math.pi * float(ron(s, c, (c.vin_min + c.vin_max) / 2)) * c.chold)


def settling_bits(s: ShSizes, c: ShCond) -> float:
    """Settling accuracy reached in half a sample period, in bits: t / (tau ln 2)."""
    tau = float(ron(s, c, c.vin_max)) * c.chold
    return 0.5 / c.fs / (tau * math.log(2))


def channel_charge(s: ShSizes, c: ShCond, vin: np.ndarray | float) -> np.ndarray:
    """Channel charge [C] at turn-off: Cgg * (Vgs - Vth(vin))."""
    d = kit.dev(SW, c.corner)
    vin = np.asarray(vin, float)
    vt = (np.full_like(vin, d["vth_v"]) if s.body_follow
          else np.interp(vin, d["vgs_grid_v"], d["vth_vsb_v"]))
    cg = d["cgg_on_f_per_um"] * out_w(s) * s.ms_l / 0.15
    return cg * np.maximum(vgs_boot(s, c) - vt, 0.0)


def pedestal(s: ShSizes, c: ShCond, vin: np.ndarray | float) -> np.ndarray:
    """Hold step [V] (negative): half the channel charge of the vout-side switch plus gate
    overlap feed-through of the gate swing (vin + Vgs -> 0) onto the hold capacitor."""
    vin = np.asarray(vin, float)
    cov = kit.dev(SW, c.corner)["cgd_off_f_per_um"] * out_w(s)
    q = 0.5 * channel_charge(s, c, vin)
    return -(q + cov * (vin + vgs_boot(s, c))) / (c.chold + cov)


def droop(s: ShSizes, c: ShCond) -> float:
    """Hold droop [V] over half a period from the off-switch leakage at |Vds| = Vdd (the T
    pair: MSO at Vgs = 0 to mid = 0 in every hold; MS alone: with vin at the far rail)."""
    i = kit.dev(SW, c.corner)["ileak_a_per_um"] * out_w(s)
    return i * 0.5 / c.fs / c.chold


FEED_WINDOW_S = 0.8e-9   # the feed-through bench's read window (sim/sh.py: 0.1 + 0.2 + 0.5 ns)


def feedthrough_db(s: ShSizes, c: ShCond) -> float:
    """Hold-mode input feed-through [dB] for a full-scale vin move. MS alone: 20 log(Cds_off /
    Chold), Cds_off taken as 10 % of the gate-drain overlap (no direct model quantity; rough,
    factor 3). T pair: mid is held at vss, so the settled feed-through is the wiring's only; the
    bench's read window then sees the droop over FEED_WINDOW_S against the move (an upper
    bound, the wiring term left out)."""
    full = c.vin_max - c.vin_min
    if s.mso_w:
        i = kit.dev(SW, c.corner)["ileak_a_per_um"] * s.mso_w
        return 20 * math.log10(max(i * FEED_WINDOW_S / c.chold, 1e-12) / full)
    cds = 0.1 * kit.dev(SW, c.corner)["cgd_off_f_per_um"] * s.ms_w
    return 20 * math.log10(cds / c.chold)


def held_samples(s: ShSizes, c: ShCond, cycles: int | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Behavioural samples of a coherent sine near fs/2: track lag Ron(v)*C*dv/dt (tau << T)
    plus the signal-dependent pedestal. Returns (input samples, held samples)."""
    n = c.fft_points
    cycles = cycles or (n // 2 - 1 if (n // 2 - 1) % 2 else n // 2 - 3)  # odd, near fs/2
    fin = cycles * c.fs / n
    t = np.arange(n) / c.fs
    a, mid = (c.vin_max - c.vin_min) / 2 * 0.98, (c.vin_max + c.vin_min) / 2
    w = 2 * math.pi * fin
    v = mid + a * np.sin(w * t)
    dv = a * w * np.cos(w * t)
    held = v - ron(s, c, v) * c.chold * dv + pedestal(s, c, v)
    return v, held


def sfdr_sndr(s: ShSizes, c: ShCond) -> tuple[float, float]:
    """SFDR and SNDR [dB] of the behavioural held samples (no noise), coherent FFT."""
    _, y = held_samples(s, c)
    spec = np.abs(np.fft.rfft(y - y.mean())) ** 2
    k = int(np.argmax(spec))
    sig, rest = spec[k], np.delete(spec[1:], k - 1)
    worst = rest.max() if rest.size else 1e-300
    return 10 * math.log10(sig / max(worst, 1e-300)), 10 * math.log10(sig / max(rest.sum(), 1e-300))
