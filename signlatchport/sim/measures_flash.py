"""Pure measures of the flash3 benches (numpy arrays in, numbers out; no simulator here).

Transition T(k), k = 1..7: the vin at which the output code goes from below k to k or above.
Seed 002, equations (5) and (6):
    DNL(k) = (T(k+1) - T(k)) / LSB - 1      k = 1..6
    INL(k) = (T(k) - Tideal(k)) / LSB       k = 1..7, Tideal(k) = VREFL + k LSB
"""
from __future__ import annotations

import numpy as np

from .measures import MeasureError, average_power, kickback_peak  # noqa: F401 (one copy)


def lsb(vrefl: float, vrefh: float, bits: int = 3) -> float:
    return (vrefh - vrefl) / 2 ** bits


def ideal_transitions(vrefl: float, vrefh: float, bits: int = 3) -> np.ndarray:
    q = lsb(vrefl, vrefh, bits)
    return vrefl + q * np.arange(1, 2 ** bits)


def dnl(t: np.ndarray, q: float) -> np.ndarray:
    """DNL(k) = (T(k+1) - T(k)) / LSB - 1 (LSB), k = 1..N-1."""
    t = np.asarray(t, float)
    return np.diff(t) / q - 1.0


def inl(t: np.ndarray, vrefl: float, vrefh: float, bits: int = 3) -> np.ndarray:
    """INL(k) = (T(k) - Tideal(k)) / LSB (LSB), k = 1..N."""
    t = np.asarray(t, float)
    if t.size != 2 ** bits - 1:
        raise MeasureError(f"{t.size} transitions, expected {2 ** bits - 1}")
    return (t - ideal_transitions(vrefl, vrefh, bits)) / lsb(vrefl, vrefh, bits)


def worst(x: np.ndarray) -> float:
    """Largest |value|."""
    return float(np.max(np.abs(x)))


def percentile_abs(x: np.ndarray, p: float = 99.0) -> float:
    """The p-th percentile of |x| (x: one worst value per Monte Carlo run)."""
    return float(np.percentile(np.abs(np.asarray(x, float)), p))


def codes(b2: np.ndarray, b1: np.ndarray, b0: np.ndarray, vdd: float) -> np.ndarray:
    """Output code per sample from the three bit voltages (threshold vdd/2)."""
    h = vdd / 2
    return 4 * (np.asarray(b2) > h) + 2 * (np.asarray(b1) > h) + (np.asarray(b0) > h)


def sample_codes(t: np.ndarray, b2, b1, b0, vdd: float, t_read: np.ndarray) -> np.ndarray:
    """Codes read at the instants t_read (one per clock period, where the code is held)."""
    idx = np.clip(np.searchsorted(t, t_read), 0, len(t) - 1)
    return codes(np.asarray(b2)[idx], np.asarray(b1)[idx], np.asarray(b0)[idx], vdd)


def ramp_check(code_seq: np.ndarray, n_codes: int = 8) -> tuple[bool, str]:
    """A slow rising ramp must give every code 0..n-1 once, in order: no missing code, no
    repeated (returning) code, no step back. Returns (ok, what was seen)."""
    c = np.asarray(code_seq, int)
    if c.size == 0:
        raise MeasureError("no codes read")
    runs = [int(c[0])] + [int(b) for a, b in zip(c[:-1], c[1:]) if b != a]
    ok = runs == list(range(n_codes))
    return ok, "codes in order: " + " ".join(str(r) for r in runs)
