"""StrongARM latch hand analysis (SI units in, SI units out).

Node names follow signlatchport/cells/strongarm.py: tail, xp/xn (input-pair drains, "P/Q" in
Razavi 2015), lp/ln (latch nodes "X/Y"), outp/outn (output inverters into the load).
Device data come from kit.py (measured by ngspice); each approximation is stated where it is made.

Phases after clk rises (Razavi, SSC Magazine 2015):
 1. xp/xn discharge by the input-pair current until the cross-coupled NMOS turn on (drop Vthn):
    t1 = C_x * Vthn / I_half.
 2. lp/ln discharge until the cross-coupled PMOS turn on (drop |Vthp|): t2 = C_l * |Vthp| / I_half.
    Gain to lp/ln by then (differential charge gm*dVin*(t1+t2) ends on C_l):
    A = gm/I_half * (Vthn * C_x/C_l + |Vthp|).
 3. Regeneration: tau = C_l / (gm_n + gm_p), both cross-coupled devices at the metastable
    current I_half; t_reg = tau * ln((Vdd/2) / (A * dVin)), 0 when A*dVin already exceeds Vdd/2.
 Output inverter: t_inv = C_out * (Vdd/2) / Idsat_p (rising output, the one that is timed).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, fields, replace

import numpy as np

from . import kit

K_B = 1.380649e-23
GAMMA = 1.0          # channel thermal-noise factor taken for short-channel devices (stated)
AREA_PITCH_UM = 0.55  # contacted-diffusion pitch per gate edge (licon 0.17 + 2 x 0.055 + poly gap)
AREA_ROUTING = 1.75   # layout area / device area: seed-001 sizes give 50.5 um2 (its layout) with 1.75


@dataclass(frozen=True)
class LatchSizes:
    """Sizes in um (same field names as cells/strongarm.StrongArmParams)."""
    w_in: float = 3.0
    l_in: float = 0.5
    nf_in: int = 2
    w_tail: float = 2.0
    l_tail: float = 0.15
    w_lp: float = 1.0
    l_lp: float = 0.35
    w_ln: float = 1.0
    l_ln: float = 0.15
    w_pre: float = 0.42
    l_pre: float = 0.15
    w_invn: float = 0.42
    w_invp: float = 0.84
    l_inv: float = 0.15
    l_invp: float = 0.35            # inverter PMOS (pfet_01v8_lvt: kit minimum L 0.35)
    pre_model: str = "pfet_01v8"    # precharge flavour, as StrongArmParams.pre_model
    pre_x: bool = True              # xp/xn precharged to vdd (False: to vdd - Vthn via MNP/MNN)
    invp_model: str = "pfet_01v8_lvt"   # inverter PMOS flavour, as StrongArmParams.invp_model


def from_params(cls, params=None):
    """An instance of the sizes dataclass `cls` from a cell's params object (fields of the same
    name are taken), or its defaults when params is None."""
    if params is None:
        return cls()
    if isinstance(params, cls):
        return params
    return cls(**{f.name: getattr(params, f.name) for f in fields(cls) if hasattr(params, f.name)})


def sizes(params=None) -> LatchSizes:
    """LatchSizes from a StrongArmParams (or any object with the same fields), or defaults."""
    return from_params(LatchSizes, params)


@dataclass(frozen=True)
class Cond:
    """Operating conditions (spec [conditions.latch])."""
    vdd: float = 1.2         # V
    fclk: float = 250e6      # Hz
    vcm: float = 0.7         # V input common mode
    cload: float = 10e-15    # F on each output
    tedge: float = 20e-12    # s clock 10-90 %
    rsource: float = 1e3     # ohm, kickback bench
    csource: float = 0.0     # F, kickback bench
    corner: str = "tt"


def cond_from_spec(c: dict, corner: str = "tt") -> Cond:
    return Cond(vdd=c["vdd_v"], fclk=c["fclk_hz"], vcm=c["vcm_v"], cload=c["cload_f"],
                tedge=c["tclk_edge_s"], rsource=c["rsource_ohm"], csource=c["csource_f"],
                corner=corner)


# ---- device helpers (per instance, from per-um tables; L scaling stated) -------------------
def _key(model: str, l_um: float) -> str:
    """Table with the nearest measured L for this kit model."""
    cands = [k for k, v in kit.FLAVOURS.items() if v[0] == model]
    if not cands:
        raise KeyError(f"no kit table for model '{model}'")
    return min(cands, key=lambda k: abs(math.log(kit.FLAVOURS[k][2] / l_um)))


def _scale_l(model: str, l_um: float) -> tuple[str, float]:
    k = _key(model, l_um)
    return k, kit.FLAVOURS[k][2] / l_um   # current ~ 1/L (first-order, stated)


def ids(model: str, w: float, l: float, vgs: float, corner: str) -> float:
    """Saturation current [A] of one device, Id ~ W/L scaled from the nearest table."""
    k, s = _scale_l(model, l)
    return w * s * kit.id_per_um(k, vgs, corner)


def gm_at_current(model: str, w: float, l: float, i: float, corner: str) -> float:
    """gm [S] of a device carrying i [A] (table inverted for Vgs)."""
    k, s = _scale_l(model, l)
    d = kit.dev(k, corner)
    vg = np.array(d["vgs_grid_v"])
    idv = np.maximum.accumulate(np.array(d["id_vgs_a_per_um"]) * w * s)
    v = float(np.interp(i, idv, vg))
    return w * s * kit.gm_per_um(k, v, corner)


def cgg(model: str, w: float, l: float, corner: str = "tt") -> float:
    """Gate capacitance in inversion [F], scaled with W*L from the table."""
    k = _key(model, l)
    return kit.dev(k, corner)["cgg_on_f_per_um"] * w * l / kit.FLAVOURS[k][2]


def cdb(model: str, w: float, corner: str = "tt") -> float:
    """Drain junction + overlap capacitance [F] (ad = 0.29 W, stated in kit.py)."""
    d = kit.dev(_key(model, 0.15), corner)
    return (d["cdb_f_per_um"] + d["cgd_off_f_per_um"]) * w


def vth(model: str, l: float, corner: str) -> float:
    return kit.dev(_key(model, l), corner)["vth_v"]


def avt(model: str) -> float:
    """Pelgrom coefficient [V*um] of one device, measured by mismatch MC in kit.py."""
    return kit.params()["devices"][_key(model, 1.0)]["avt_v_um"]


# Flavours as the cell draws them (cells/strongarm.py); the precharge and inverter-PMOS
# flavours are s.pre_model and s.invp_model (PINV: the default, seed 001's bench).
NIN, NCC, PCC, NINV, PINV, NTAIL = ("nfet_01v8_lvt", "nfet_01v8_lvt", "pfet_01v8_lvt",
                                    "nfet_01v8", "pfet_01v8_lvt", "nfet_01v8")


# ---- node capacitances ----------------------------------------------------------------------
def node_caps(s: LatchSizes, c: Cond) -> dict[str, float]:
    """C_x (xp), C_l (lp), C_out (outp incl. load), per side [F]."""
    k = c.corner
    c_x = (cdb(NIN, s.w_in, k) + (cdb(s.pre_model, s.w_pre, k) if s.pre_x else 0.0)
           + cdb(NCC, s.w_ln, k) + 2 / 3 * cgg(NCC, s.w_ln, s.l_ln, k))
    c_l = (cdb(NCC, s.w_ln, k) + cdb(PCC, s.w_lp, k) + cdb(s.pre_model, s.w_pre, k)
           + cgg(NCC, s.w_ln, s.l_ln, k) + cgg(PCC, s.w_lp, s.l_lp, k)
           + cgg(NINV, s.w_invn, s.l_inv, k) + cgg(s.invp_model, s.w_invp, s.l_invp, k))
    c_out = c.cload + cdb(NINV, s.w_invn, k) + cdb(s.invp_model, s.w_invp, k)
    return {"c_x": c_x, "c_l": c_l, "c_out": c_out}


def bias(s: LatchSizes, c: Cond) -> dict[str, float]:
    """Tail node voltage and currents at the start of evaluation (tail in triode, pair saturated)."""
    k = c.corner
    r_tail = kit.dev(_key(NTAIL, s.l_tail), k)["ron_ohm_um"] / s.w_tail
    i_sat = ids(NTAIL, s.w_tail, s.l_tail, c.vdd, k)
    lo, hi = 0.0, c.vcm
    for _ in range(60):  # bisection: pair current = tail current
        vt = 0.5 * (lo + hi)
        i_pair = 2 * ids(NIN, s.w_in, s.l_in, c.vcm - vt, k)
        lo, hi = (vt, hi) if i_pair > min(vt / r_tail, i_sat) else (lo, vt)
    i_half = ids(NIN, s.w_in, s.l_in, c.vcm - vt, k)
    gm = gm_at_current(NIN, s.w_in, s.l_in, i_half, k)
    return {"v_tail": vt, "i_half": i_half, "gm_in": gm, "gm_over_id": gm / i_half}


def phases(s: LatchSizes, c: Cond) -> dict[str, float]:
    """Times [s], gain and tau of the three phases plus output inverter and precharge."""
    k = c.corner
    cap, b = node_caps(s, c), bias(s, c)
    vthn, vthp = vth(NCC, s.l_ln, k), vth(PCC, s.l_lp, k)
    ih = b["i_half"]
    t1 = cap["c_x"] * vthn / ih
    t2 = cap["c_l"] * vthp / ih
    a1 = b["gm_in"] / ih * vthn
    a_l = b["gm_in"] / ih * (vthn * cap["c_x"] / cap["c_l"] + vthp)
    gm_n = gm_at_current(NCC, s.w_ln, s.l_ln, ih, k)
    gm_p = gm_at_current(PCC, s.w_lp, s.l_lp, ih, k)
    tau = cap["c_l"] / (gm_n + gm_p)
    t_inv = cap["c_out"] * c.vdd / 2 / ids(s.invp_model, s.w_invp, s.l_invp, c.vdd, k)
    # precharge, linear Ron of one precharge PMOS: lp/ln carry the differential memory of the
    # last decision (one at 0, one at vdd): 7 tau leaves 1.1 mV of 1.2 V (exp(-7) * 1.2 V).
    # xp/xn both fall to ~0 every cycle (common mode): 3 tau (5 %) is enough there.
    r_pre = kit.dev(_key(s.pre_model, s.l_pre), k)["ron_ohm_um"] / s.w_pre
    t_pre = max(7 * r_pre * cap["c_l"], 3 * r_pre * cap["c_x"])
    return {**cap, **b, "t1": t1, "t2": t2, "a1": a1, "a_l": a_l, "gm_n": gm_n, "gm_p": gm_p,
            "tau": tau, "t_inv": t_inv, "r_pre": r_pre, "t_pre": t_pre}


def delay(s: LatchSizes, c: Cond, dvin: float) -> float:
    """Clock (50 %) to output (50 %) delay [s] for an input difference dvin [V]."""
    p = phases(s, c)
    v0 = p["a_l"] * abs(dvin)
    t_reg = p["tau"] * math.log(c.vdd / 2 / v0) if v0 < c.vdd / 2 else 0.0
    return c.tedge / 2 + p["t1"] + p["t2"] + t_reg + p["t_inv"]


def energy_seed(s: LatchSizes, c: Cond) -> float:
    """Energy per decision [J], seed 001: E = 2 C Vdd^2, C = C_x + C_l + C_out of one side.

    An upper bound: the winning lp and one output do not swing fully. Clock-driver energy is
    not in it (the bench measures the vdd supply only)."""
    cap = node_caps(s, c)
    return 2 * (cap["c_x"] + cap["c_l"] + cap["c_out"]) * c.vdd ** 2


def energy_parts(s: LatchSizes, c: Cond) -> dict[str, float]:
    """Energy per decision [J] drawn from vdd, by where the charge goes:
    - nodes: both xp/xn (to ~0), the losing lp fully, the winning lp by |Vthp|, one output;
    - tail: in precharge the tail node and the input-pair sources follow the gates up to
      vcm - Vth_in through the pair (drains at vdd); at evaluation the pair's inverted channel
      (2/3 Cgg per device, the source share) and those junctions return to v_tail: charge
      C_t * (vcm - Vth_in - v_tail) from vdd to ground every cycle;
    - static: leakage after the decision (clk high, half a period) at vdd."""
    cap, k = node_caps(s, c), c.corner
    vthp = vth(PCC, s.l_lp, k)
    # xp/xn return to vdd (pre_x) or to vdd - Vthn through MNP/MNN (lp/ln-only precharge)
    v_x = c.vdd if s.pre_x else c.vdd - vth(NCC, s.l_ln, k)
    nodes = (2 * cap["c_x"] * v_x + (cap["c_l"] * (1 + vthp / c.vdd) + cap["c_out"]) * c.vdd) * c.vdd
    c_t = cdb(NTAIL, s.w_tail, k) + 2 * cdb(NIN, s.w_in, k) + 2 * 2 / 3 * cgg(NIN, s.w_in, s.l_in, k)
    swing = max(c.vcm - vth(NIN, s.l_in, k) - bias(s, c)["v_tail"], 0.0)
    static = leakage(s, c) * c.vdd * 0.5 / c.fclk
    return {"nodes": nodes, "tail": c_t * swing * c.vdd, "static": static}


def energy(s: LatchSizes, c: Cond) -> float:
    """Energy per decision [J] drawn from vdd (sum of energy_parts)."""
    return sum(energy_parts(s, c).values())


def offset(s: LatchSizes, c: Cond) -> dict[str, float]:
    """Pelgrom sigma [V] of each pair (sqrt(2) * Avt / sqrt(W L)), referred to the input."""
    p = phases(s, c)
    pair = lambda m, w, l: math.sqrt(2) * avt(m) / math.sqrt(w * l)
    s_in = pair(NIN, s.w_in, s.l_in)
    s_n = pair(NCC, s.w_ln, s.l_ln) / p["a1"]
    s_p = pair(PCC, s.w_lp, s.l_lp) / p["a_l"]
    return {"in": s_in, "ncc": s_n, "pcc": s_p, "total": math.sqrt(s_in**2 + s_n**2 + s_p**2)}


def t_integrate(s: LatchSizes, c: Cond) -> float:
    """Noise integration window [s]: the input pair integrates (signal and noise alike) while
    it stays in saturation, until xp/xn fall to vcm - Vth_in. Phase 1 takes xp/xn down by
    Vthn (t1, on C_x); after that the cross-coupled NMOS conduct and xp/xn fall with lp/ln,
    so the rest of the drop is on C_x + C_l at the same current."""
    p, k = phases(s, c), c.corner
    rest = max(c.vdd - (c.vcm - vth(NIN, s.l_in, k)) - vth(NCC, s.l_ln, k), 0.0)
    return p["t1"] + (p["c_x"] + p["c_l"]) * rest / p["i_half"]


def noise_sigma(s: LatchSizes, c: Cond, temp_c: float = 27.0) -> float:
    """Input-referred noise [V rms] of the pair's thermal noise integrated on the drain nodes:
    sigma^2 = 4 k T gamma / (gm T_int), T_int from t_integrate (was t1 alone, which gave 2.2x
    the transient-noise bench at ff)."""
    p = phases(s, c)
    return math.sqrt(4 * K_B * (temp_c + 273.15) * GAMMA / (p["gm_in"] * t_integrate(s, c)))


def _rc_ramp_peak(cc: float, cin: float, dv: float, tr: float, r: float) -> float:
    """Peak of a ramp dv (duration tr) coupled by cc onto a node cin held by r [V]."""
    tau = r * cin
    return cc / cin * dv * (tau / tr) * (1 - math.exp(-tr / tau))


def kickback(s: LatchSizes, c: Cond) -> dict[str, float]:
    """Peak single-ended disturbance [V] on an input behind Rs (Cs added to the gate)."""
    p = phases(s, c)
    k = c.corner
    cg = cgg(NIN, s.w_in, s.l_in, k)
    cgd = kit.dev(_key(NIN, s.l_in), k)["cgd_off_f_per_um"] * s.w_in
    cin = cg + c.csource
    # tail node: floats near vcm - Vth_in in precharge, falls to v_tail with the clock edge
    dv_t = max(c.vcm - vth(NIN, s.l_in, k) - p["v_tail"], 0.0)
    tail = _rc_ramp_peak(2 / 3 * cg, cin, dv_t, c.tedge, c.rsource)
    drain = _rc_ramp_peak(cgd, cin, c.vdd, p["t1"] + p["t2"], c.rsource)
    return {"tail": tail, "drain": drain, "peak": max(tail, drain)}


def leakage(s: LatchSizes, c: Cond) -> float:
    """Static supply current [A] after the decision, clk high: every off device with Vds = Vdd."""
    il = lambda m, w: (kit.dev(_key(m, 0.35 if m.endswith("pfet_01v8_lvt") else 0.15), c.corner)
                       ["ileak_a_per_um"] * w)
    return (il(NCC, s.w_ln) + il(PCC, s.w_lp) + (3 if s.pre_x else 1) * il(s.pre_model, s.w_pre)
            + il(NINV, s.w_invn) + il(s.invp_model, s.w_invp))


def devices(s: LatchSizes) -> list[tuple[float, float, int]]:
    """(W, L, nf) of the 15 devices."""
    return ([(s.w_tail, s.l_tail, 1)] + [(s.w_in, s.l_in, s.nf_in)] * 2 + [(s.w_ln, s.l_ln, 1)] * 2
            + [(s.w_lp, s.l_lp, 1)] * 2 + [(s.w_pre, s.l_pre, 1)] * 4
            + [(s.w_invn, s.l_inv, 1), (s.w_invp, s.l_invp, 1)] * 2)


def area(s: LatchSizes) -> float:
    """Layout area estimate [m^2]: device footprints x AREA_ROUTING."""
    a = sum((w / nf + 2 * 0.18) * (nf * l + (nf + 1) * AREA_PITCH_UM) for w, l, nf in devices(s))
    return a * AREA_ROUTING * 1e-12


def metastability(s: LatchSizes, c: Cond, dvin: np.ndarray | float, vfs: float = 0.6):
    """Return (dv_min [V], P_fail): an input below dv_min is unresolved after half a period;
    P_fail is the probability for an input uniform over +-vfs. Also P(|dvin| unresolved)=1/0."""
    p = phases(s, c)
    t_avail = 0.5 / c.fclk - c.tedge / 2 - p["t1"] - p["t2"] - p["t_inv"]
    dv_min = c.vdd / 2 / p["a_l"] * math.exp(-max(t_avail, 0.0) / p["tau"])
    unresolved = np.abs(np.asarray(dvin, float)) < dv_min
    return dv_min, min(dv_min / vfs, 1.0), unresolved


def clocked_width(s: LatchSizes) -> float:
    return s.w_tail + 4 * s.w_pre


def with_(s: LatchSizes, **kw) -> LatchSizes:
    return replace(s, **kw)


# Proposed sizing (milestone 1, docs/spec.md): the latch helper decides final sizes by simulation.
PROPOSED = LatchSizes(w_in=16.0, l_in=0.5, nf_in=4, w_tail=2.0, l_tail=0.15, w_lp=1.0, l_lp=0.5,
                      w_ln=1.5, l_ln=0.15, w_pre=0.6, l_pre=0.15, w_invn=0.75, w_invp=1.5,
                      l_inv=0.15)
