"""Pure measurement functions over latch waveforms (SI units in, SI units out).

Waveforms are numpy arrays sampled on a common time axis t (s). A measurement that cannot be
made (an output never crosses, a decision goes the wrong way) raises MeasureError, so no bench
reports a number for an unresolved run.
"""
from __future__ import annotations

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform does not contain what the measurement needs; message says what and where."""


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, t_from: float = 0.0,
             t_to: float = math.inf) -> float:
    """First time in [t_from, t_to] at which v crosses level in the given direction (linear
    interpolation). Raises MeasureError if there is none."""
    m = (t >= t_from) & (t <= t_to)
    tt, vv = t[m], v[m]
    d = vv - level
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) if rising else (d[:-1] > 0) & (d[1:] <= 0))[0]
    if idx.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.4g} V in [{t_from:.4g}, {t_to:.4g}] s")
    i = idx[0]
    return float(tt[i] + (level - vv[i]) * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i]))


def value_at(t: np.ndarray, v: np.ndarray, at: float) -> float:
    return float(np.interp(at, t, v))


def decision_delay(t, clk, outp, outn, vdd: float, t_edge: float, t_end: float,
                   positive: bool) -> float:
    """Clock-to-output delay (s): clk rising 50 % (first after t_edge) to the 50 % rising
    crossing of the output that should win (outp for positive input). The other output must
    stay below vdd/2 until t_end, else the decision was wrong: MeasureError."""
    half = vdd / 2
    tc = crossing(t, clk, half, True, t_edge)
    win, lose = (outp, outn) if positive else (outn, outp)
    name = "outp" if positive else "outn"
    try:
        to = crossing(t, win, half, True, tc, t_end)
    except MeasureError as e:
        raise MeasureError(f"{name} did not resolve: {e}") from None
    m = (t >= tc) & (t <= t_end)
    if np.max(lose[m]) >= half:
        raise MeasureError(f"wrong or double decision: the losing output reached vdd/2 "
                           f"(expected {name} high)")
    return to - tc


def energy_per_decision(t, i_supply, vdd: float, t0: float, period: float, n: int) -> float:
    """Energy (J) from the supply over n whole clock periods starting at t0, per decision.
    i_supply is the current delivered by the supply (positive out of its + terminal)."""
    t1 = t0 + n * period
    if t[-1] < t1 - 1e-15:
        raise MeasureError(f"waveform ends at {t[-1]:.4g} s, before {n} periods from {t0:.4g} s")
    tg = np.linspace(t0, t1, 20001)
    q = np.trapezoid(np.interp(tg, t, i_supply), tg)
    return vdd * q / n


def average_power(t, i_supply, vdd: float, t0: float, period: float, n: int) -> float:
    """Average supply power (W) over n whole periods from t0."""
    return energy_per_decision(t, i_supply, vdd, t0, period, n) / period


def kickback_peak(t, v, v_dc: float, t0: float, t1: float) -> float:
    """Peak |v - v_dc| (V) in [t0, t1]."""
    m = (t >= t0) & (t <= t1)
    if not m.any():
        raise MeasureError(f"no samples in [{t0:.4g}, {t1:.4g}] s")
    return float(np.max(np.abs(v[m] - v_dc)))


def static_current(t, i_supply, t0: float, t1: float) -> float:
    """Mean supply current (A) over [t0, t1] (leakage once the latch has settled)."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise MeasureError(f"too few samples in [{t0:.4g}, {t1:.4g}] s for a static current")
    return float(np.trapezoid(i_supply[m], t[m]) / (t[m][-1] - t[m][0]))


def metastability_slope(vd: np.ndarray, delay: np.ndarray, vd_max: float = 1e-2) -> float:
    """Delay increase (s) per decade of decreasing input difference, fitted (least squares)
    over |vd| <= vd_max where the latch is in regeneration: delay = a - slope*log10(vd)."""
    vd, delay = np.abs(np.asarray(vd, float)), np.asarray(delay, float)
    m = vd <= vd_max
    if m.sum() < 3:
        raise MeasureError(f"need >= 3 points with |vd| <= {vd_max} V for the slope, got {m.sum()}")
    k, _ = np.polyfit(np.log10(vd[m]), delay[m], 1)
    return float(-k)


def sigma_ci(x: np.ndarray, conf: float = 0.95) -> tuple[float, float, float]:
    """Sample standard deviation and its two-sided confidence interval (chi-square)."""
    from scipy.stats import chi2
    x = np.asarray(x, float)
    n = x.size
    if n < 3:
        raise MeasureError(f"need >= 3 samples for a sigma, got {n}")
    s = float(np.std(x, ddof=1))
    a = 1 - conf
    lo = s * math.sqrt((n - 1) / chi2.ppf(1 - a / 2, n - 1))
    hi = s * math.sqrt((n - 1) / chi2.ppf(a / 2, n - 1))
    return s, lo, hi


def probit_sigma(vd: np.ndarray, ones: np.ndarray, total: np.ndarray) -> tuple[float, float]:
    """Fit P(decision = 1) = Phi((vd - mu)/sigma) by maximum likelihood to counts of ones out
    of total at each input difference vd. Returns (sigma, mu) in the units of vd."""
    from scipy.optimize import minimize
    from scipy.stats import norm
    vd, k, n = (np.asarray(a, float) for a in (vd, ones, total))
    frac = k / n
    if not ((frac > 0) & (frac < 1)).any():
        raise MeasureError("noise bench: every input level decided all-0 or all-1; widen the "
                           "input range or the cycle count (no sigma can be fitted)")
    scale = float(np.ptp(vd)) or 1.0

    def nll(p):
        mu, ls = p
        q = np.clip(norm.cdf((vd - mu * scale) / (math.exp(ls) * scale)), 1e-12, 1 - 1e-12)
        return -float(np.sum(k * np.log(q) + (n - k) * np.log(1 - q)))

    r = minimize(nll, [0.0, math.log(0.2)], method="Nelder-Mead",
                 options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 4000})
    mu, ls = r.x
    return math.exp(ls) * scale, mu * scale
