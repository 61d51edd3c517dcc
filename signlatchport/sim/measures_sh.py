"""Pure sample-and-hold measures (no simulator): Ron statistics, coherent FFT metrics, kT/C.

Units are in the names: _ohm, _v, _db, _pct, _hz, _s.
"""
from __future__ import annotations

import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K


def ron_ohm(dv_v: float, i_a: np.ndarray) -> np.ndarray:
    """Ron from the forced voltage dv across the switch and the measured current through it."""
    i_a = np.asarray(i_a, float)
    if np.any(i_a <= 0):
        raise ValueError(f"switch current not positive ({i_a.min():.3g} A): switch not on")
    return dv_v / i_a


def ron_variation_pct(ron: np.ndarray) -> float:
    """(max - min) / mean over the input range, in percent."""
    ron = np.asarray(ron, float)
    return float((ron.max() - ron.min()) / ron.mean() * 100.0)


def harmonic_bins(sig_bin: int, n: int, count: int = 5) -> list[int]:
    """Bins (0..n/2) where harmonics 2..count+1 of sig_bin alias to."""
    out = []
    for h in range(2, count + 2):
        b = (h * sig_bin) % n
        out.append(min(b, n - b))
    return out


def spectrum(samples: np.ndarray) -> np.ndarray:
    """One-sided power per bin (V^2 of the sine rms), rectangular window (coherent input)."""
    x = np.asarray(samples, float)
    n = len(x)
    if n < 8 or n % 2:
        raise ValueError(f"need an even number >= 8 of samples, got {n}")
    X = np.fft.rfft(x) / n
    p = np.abs(X) ** 2
    p[1:n // 2] *= 2.0
    return p


def fft_metrics(samples: np.ndarray, sig_bin: int, n_harm: int = 5) -> dict[str, float]:
    """SFDR, SNDR and SNR (dB) of a coherently sampled sine at sig_bin. DC (bin 0) excluded;
    SNR also excludes the first n_harm harmonics (aliased)."""
    p = spectrum(samples)
    n = len(samples)
    if not 0 < sig_bin < n // 2 + 1:
        raise ValueError(f"signal bin {sig_bin} outside 1..{n // 2}")
    ps = p[sig_bin]
    others = np.delete(np.arange(len(p)), [0, sig_bin])
    spur = p[others].max()
    nd = p[others].sum()
    harm = [b for b in set(harmonic_bins(sig_bin, n, n_harm)) if b not in (0, sig_bin)]
    noise_bins = [b for b in others if b not in harm]
    pn = p[noise_bins].sum()
    tiny = 1e-30
    return {"sfdr": float(10 * np.log10(ps / max(spur, tiny))),
            "sndr": float(10 * np.log10(ps / max(nd, tiny))),
            "snr": float(10 * np.log10(ps / max(pn, tiny))),
            "signal_v2": float(ps)}


def largest_spur_bin(samples: np.ndarray, sig_bin: int) -> int:
    """Bin (1..n/2, not the signal) of the largest spur: which harmonic limits the SFDR."""
    p = spectrum(samples)
    p[[0, sig_bin]] = -1.0
    return int(np.argmax(p))


def feedthrough_db(dvout_v: np.ndarray, dvin_v: np.ndarray) -> np.ndarray:
    """Hold feed-through [dB] per case: 20 log10 |held-output change / input move|."""
    dvin_v = np.asarray(dvin_v, float)
    if np.any(dvin_v == 0):
        raise ValueError("feed-through: an input move of 0 V")
    ratio = np.abs(np.asarray(dvout_v, float) / dvin_v)
    return 20 * np.log10(np.maximum(ratio, 1e-12))


def ktc_equivalent_f(vn_rms_v: float, temp_c: float) -> float:
    """Capacitance (F) whose kT/C equals the measured rms noise."""
    return K_BOLTZMANN * (temp_c + 273.15) / vn_rms_v ** 2


def bandwidth_hz(tau_s: float) -> float:
    """-3 dB tracking bandwidth of a single pole with time constant tau."""
    if tau_s <= 0:
        raise ValueError(f"time constant {tau_s} s not positive")
    return 1.0 / (2 * np.pi * tau_s)


MOS_PAIRS = (("g", "s"), ("g", "d"), ("d", "s"), ("g", "b"))


def stress_v(devices, waves: dict[str, np.ndarray]) -> dict[str, dict[str, float]]:
    """Largest |V| (V) across each terminal pair of each device over a transient.

    devices: describe.Device list; waves: net name -> voltage samples (all the same length).
    MOS: gs, gd, ds, gb (oxide and channel); capacitors: c0-c1. Junction pairs (db, sb) are
    left out: reverse biased junctions stand far more than 2 x vdd."""
    out: dict[str, dict[str, float]] = {}
    for d in devices:
        t = d.terminals
        missing = [n for n in t.values() if n not in waves]
        if missing:
            raise KeyError(f"device {d.name}: no waveform for nets {missing}")
        pairs = MOS_PAIRS if set(t) == {"d", "g", "s", "b"} else (("c0", "c1"),)
        out[d.name] = {a + b: float(np.max(np.abs(waves[t[a]] - waves[t[b]]))) for a, b in pairs}
    return out
