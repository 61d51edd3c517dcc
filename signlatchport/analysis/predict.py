"""predictions(params) -> {measure: (value, unit, factor)}: what benches compare simulation to.

A simulated value v agrees with a prediction p when p / factor <= v <= p * factor (for dB
measures and offset_mean: |v - p| <= factor, stated in ADDITIVE). Corner suffixes: "delay_10mV@ss".
"""
from __future__ import annotations

import math

from .. import spec as specmod
from . import latch as L
from . import sh as S

DB_MEASURES = {"sfdr", "sfdr_50ohm", "sndr", "snr_ktc", "hold_feedthrough"}  # factor is an additive tolerance in dB
ADDITIVE = DB_MEASURES | {"offset_mean", "offset_history"}  # factor additive (measure's unit)
SFDR_CAP_DB = 75.0  # the first-order model has no distortion with the body following vin; 75 dB
#                     stands for the second-order terms it leaves out (well/gate junction caps)


def _latch_cond(spec, corner: str) -> L.Cond:
    return L.cond_from_spec(spec.cond("latch"), corner)


def latch_predictions(params=None, spec=None) -> dict[str, tuple[float, str, float]]:
    spec = spec or specmod.load()
    s = L.sizes(params)
    out: dict[str, tuple[float, str, float]] = {}
    for k, temp in specmod.CORNERS.items():
        c = _latch_cond(spec, k)
        sfx = "" if k == "tt" else f"@{k}"
        out["delay_10mV" + sfx] = (L.delay(s, c, 0.01) * 1e12, "ps", 2.0)
        out["delay_300mV" + sfx] = (L.delay(s, c, 0.3) * 1e12, "ps", 2.0)
        out["energy" + sfx] = (L.energy(s, c) * 1e15, "fJ", 1.5)
        out["kickback_peak" + sfx] = (L.kickback(s, c)["peak"] * 1e3, "mV", 3.0)
        out["leakage" + sfx] = (L.leakage(s, c) * 1e9, "nA", 10.0)
        out["noise_sigma" + sfx] = (L.noise_sigma(s, c, temp) * 1e3, "mV", 2.0)
        out["metastability_slope" + sfx] = (L.phases(s, c)["tau"] * math.log(10) * 1e12,
                                            "ps/dec", 2.0)
        # history: none if the precharge (7 tau on lp/ln, 3 on xp/xn: phases t_pre) fits in the
        # half period, else the model cannot say how much (a full-scale 1.2 V stands for that);
        # tolerance +-1 mV
        t_pre = L.phases(s, c)["t_pre"]
        out["offset_history" + sfx] = (0.0 if t_pre < 0.5 / c.fclk else 1200.0, "mV", 1.0)
    c = _latch_cond(spec, "tt")
    out["offset_sigma"] = (L.offset(s, c)["total"] * 1e3, "mV", 1.5)
    # systematic offset of the symmetric schematic: 0; tolerance +-0.1 mV (the bench's
    # bisection step is 0.08 mV)
    out["offset_mean"] = (0.0, "mV", 0.1)
    out["area"] = (L.area(s) * 1e12, "um2", 1.5)
    # seed-001 reference bench: seed sizes, vcm 1.0 V (1.01 V / 1.0 V inputs), 500 MHz, 10 ps edge
    ref = L.Cond(vdd=c.vdd, fclk=500e6, vcm=1.0, cload=c.cload, tedge=10e-12, corner="tt")
    seed = L.LatchSizes()
    out["ref_delay_10mV"] = (L.delay(seed, ref, 0.01) * 1e12, "ps", 2.0)
    out["ref_power"] = (L.energy(seed, ref) * ref.fclk * 1e6, "uW", 1.5)
    return out


def sh_predictions(params=None, spec=None) -> dict[str, tuple[float, str, float]]:
    import numpy as np
    spec = spec or specmod.load()
    s = S.sizes(params)
    out: dict[str, tuple[float, str, float]] = {}
    for k, temp in specmod.CORNERS.items():
        c = S.cond_from_spec(spec.cond("sh"), k, temp)
        sfx = "" if k == "tt" else f"@{k}"
        v = np.linspace(c.vin_min, c.vin_max, 25)
        sfdr, sndr = S.sfdr_sndr(s, c)
        out["ron_mean" + sfx] = (float(S.ron(s, c, v).mean()), "ohm", 1.5)
        # variation: predicted fraction; with body following vin the model gives ~0, so the
        # comparison is against an absolute floor (factor applies to max(pred, 2 %))
        out["ron_variation" + sfx] = (max(S.ron_variation(s, c) * 100, 2.0), "%", 3.0)
        out["sfdr" + sfx] = (min(sfdr, SFDR_CAP_DB), "dB", 10.0)
        # no source resistance in the behavioural model: the same figure (issue 19)
        out["sfdr_50ohm" + sfx] = (min(sfdr, SFDR_CAP_DB), "dB", 10.0)
        out["sndr" + sfx] = (min(sndr, SFDR_CAP_DB), "dB", 10.0)
        out["snr_ktc" + sfx] = (S.snr_ktc(c), "dB", 3.0)
        out["ktc_noise" + sfx] = (S.ktc_noise(c.chold, temp) * 1e6, "uV", 1.3)
        out["droop" + sfx] = (S.droop(s, c) * 1e3, "mV", 10.0)
        out["pedestal" + sfx] = (float(np.abs(S.pedestal(s, c, v)).max()) * 1e3, "mV", 2.0)
        out["hold_feedthrough" + sfx] = (S.feedthrough_db(s, c), "dB", 10.0)
        out["bandwidth" + sfx] = (S.bandwidth(s, c) / 1e6, "MHz", 2.0)
    return out


def predictions(params=None, spec=None) -> dict[str, tuple[float, str, float]]:
    """Predictions for one block's params (StrongArmParams/LatchSizes or ShParams/ShSizes);
    None gives both blocks with the proposed latch sizing, keys prefixed 'latch.'/'sh.'."""
    if params is None:
        a = {f"latch.{k}": v for k, v in latch_predictions(L.PROPOSED, spec).items()}
        b = {f"sh.{k}": v for k, v in sh_predictions(None, spec).items()}
        return {**a, **b}
    if hasattr(params, "ms_w"):
        return sh_predictions(params, spec)
    return latch_predictions(params, spec)


def agrees(measure: str, predicted: float, factor: float, simulated: float) -> bool:
    """True when a simulated value is within the stated factor (additive dB for DB_MEASURES)."""
    base = measure.split("@")[0].split(".")[-1]
    if base in ADDITIVE:
        return abs(simulated - predicted) <= factor
    if predicted == 0 or simulated == 0:
        return predicted == simulated
    r = simulated / predicted
    return 1 / factor <= r <= factor
