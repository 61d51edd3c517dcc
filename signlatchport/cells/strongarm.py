"""StrongARM latch comparator (1.2 V, SKY130): sizes with reasons, and the netlist.

Pins: clk inp inn outp outn vdd vss. clk high = evaluate, clk low = precharge.
Nodes: tail (MTAIL drain), xp/xn (input-pair drains), lp/ln (latch nodes, precharged to vdd).
outp = inverter(lp): when v(inp) > v(inn), MINP discharges xp/lp first, lp falls, outp rises.
During precharge lp = ln = vdd, so outp = outn = 0 (outputs reset LOW).

The layout helper builds its layout from the same StrongArmParams; device names are stable.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..describe import Cell, Device, Pin, check_params
from ..models import model
from . import register

NMOS = "nfet_01v8"
NLVT = "nfet_01v8_lvt"
PMOS = "pfet_01v8"
PLVT = "pfet_01v8_lvt"


@dataclass(frozen=True)
class StrongArmParams:
    """Device sizes in um (W is total width; nf fingers share it)."""
    # Input pair (nfet_01v8_lvt, fixed by the mission): its area sets most of the offset
    # (Pelgrom); 1.2 V supply and vcm 0.7 V leave little overdrive, so lvt is needed.
    w_in: float = 3.0       # um, seed-001 start; offset sigma ~ 1/sqrt(W*L)
    l_in: float = 0.5       # um, > min L to cut Vth mismatch and kickback-causing Cgd ratio
    nf_in: int = 2          # fingers: shorter diffusion, common-centroid friendly
    # Tail (nfet_01v8): clocked, sets the integration current and hence delay and energy.
    w_tail: float = 2.0     # um, seed-001 start; part of the 5 um clocked-width budget
    l_tail: float = 0.15    # um, minimum: a switch, fast turn-on
    nf_tail: int = 1        # fingers of the tail: keeps its layout row short when W grows
    # Cross-coupled PMOS (pfet_01v8_lvt, L = 0.35 = kit minimum for lvt, fixed by mission).
    w_lp: float = 1.0       # um, its mismatch is referred to the input by gm ratio
    l_lp: float = 0.35      # um, kit minimum L for pfet_01v8_lvt
    # Cross-coupled NMOS: nfet_01v8_lvt -- see strongarm() docstring for the reason.
    w_ln: float = 1.0       # um, regeneration gm with the PMOS pair
    l_ln: float = 0.15      # um, minimum: fastest regeneration
    # Precharge PMOS (pfet_01v8), four of them: reset lp/ln and xp/xn to vdd.
    w_pre: float = 0.42     # um, seed-001 start (kit minimum): 4 x 0.42 + 2 = 3.7 um clocked
    l_pre: float = 0.15     # um, minimum (0.35 = kit minimum when pre_model is the lvt PMOS)
    pre_model: str = PMOS   # precharge flavour: pfet_01v8 (seed) or pfet_01v8_lvt
    pre_x: bool = True      # MPRE3/MPRE4 precharge xp/xn too (seed); False: lp/ln only, xp/xn
    #                         reset through the cross-coupled NMOS
    w_eq: float = 0.0       # um, MEQ: a clocked PMOS (pre_model, l_pre) from lp to ln that
    #                         equalises the latch nodes during precharge; 0 = none (SIZED: why)
    # Output inverters: NMOS nfet_01v8, PMOS by invp_model. Default lvt (the seed reference bench):
    # the regular pfet_01v8 (|Vt| ~ 0.8 V) switches only when lp falls below ~0.4 V; SIZED takes the
    # regular one anyway, for the 125 C leakage and energy (measured numbers at SIZED).
    w_invn: float = 0.42    # um
    w_invp: float = 0.84    # um, 2x NMOS for roughly balanced edges
    l_inv: float = 0.15     # um, NMOS of the inverters (minimum)
    l_invp: float = 0.35    # um, PMOS of the inverters: kit minimum L for pfet_01v8_lvt
    invp_model: str = PLVT  # inverter PMOS flavour (pfet_01v8_lvt or pfet_01v8)

    def __post_init__(self):
        """A negative or sub-minimum size fails here, naming the field (describe.check_params):
        W per finger and L against the kit minimum of the field's device flavour."""
        w, l = (lambda m, nf=1: model(m).min_w * nf), (lambda m: model(m).min_l)
        check_params(self, lambda: {
            "w_in": w(NLVT, self.nf_in), "l_in": l(NLVT), "w_tail": w(NMOS, self.nf_tail),
            "l_tail": l(NMOS), "w_lp": w(PLVT), "l_lp": l(PLVT), "w_ln": w(NLVT), "l_ln": l(NLVT),
            "w_pre": w(self.pre_model), "l_pre": l(self.pre_model), "w_invn": w(NMOS),
            "l_inv": l(NMOS), "w_invp": w(self.invp_model), "l_invp": l(self.invp_model),
            "w_eq": w(self.pre_model), "nf_in": 1, "nf_tail": 1}, zero_ok=("w_eq",))

    def clocked_width(self) -> float:
        """Total clock-driven gate width in um (reference budget 5 um)."""
        return self.w_tail + (4 if self.pre_x else 2) * self.w_pre + self.w_eq


# seed-001 starting point (the dataclass defaults): reference bench and hand-analysis start.
SEED001 = StrongArmParams()

# Sized by simulation (sim/latch_sweep.py over tt/ss/ff; vcm 0.8 V, 5 fF load, 250 MHz), each
# field with its reason and the measured number behind it (schematic). Issue 12 (session 4): the
# brief's own flavours everywhere except the cross-coupled NMOS (lvt, see strongarm()), lp/ln-only
# precharge. Commands (base = this SIZED with the named field changed):
#   python -m signlatchport.sim.latch_sweep 'FIELD=[...]' --base ... -j 6      (delay, energy split)
#   python -m signlatchport.sim.latch_sweep offset 'FIELD=[...]' --runs 500 --corner tt|ss -j 6
# Energy is ~90 % precharge: re-supplying lp/ln (full swing), xp/xn (to vdd - Vtn through MNP/MNN)
# and the input pair's channel charge Cox W L (vcm - Vt) (~9 fJ per um2 of pair W*L at tt, ~10 at
# ff); the pair's Vth mismatch (the models' only mismatch term, delvto / sqrt(W L)) sets the offset:
# sigma^2 = 72.7 / (W L) + 0.62 mV^2 (200-run fits, this topology). The pair area is the trade.
SIZED = StrongArmParams(
    w_in=9.5, l_in=0.5, nf_in=4,   # W*L = 4.75 um2: offset 3.92 mV on 500 runs at tt (seed 1; w_ln 1.0,
    #                                sizes below); 8.5 um: 4.21 mV (200 runs), 10.5 um: 3.65 mV (500)
    #                                but +4 fJ at ff. Same area at other L (200 runs, tt): 13.6/0.35
    #                                3.89 mV 86 fJ ff 255 ps; 11.9/0.4 3.93 mV 84 fJ; 7.9/0.6 4.05 mV
    #                                78 fJ 300 ps: L 0.5 keeps the delay margin at the least energy
    w_tail=4.5,                    # delay 10 mV tt 282 ps (sweep); 5 um: -5 ps for +0.6 fJ at ff,
    #                                4 um: +12 ps for -0.5 fJ
    w_ln=1.0,                      # latch NMOS: 1.0 / 1.2 um: extracted ff 99.2 / 99.7 fJ (limit 100),
    #                                ss 689 / 697 ps (limit 700), ss history 0.05 / 0.98 mV (a smaller
    #                                MNN steals less of ln's charge filling xn); offset 3.92 / 3.86 mV
    #                                (500 runs tt). 1.5 / 2.0 um: +1.7 / +2.8 fJ at ff (schematic)
    w_lp=0.42,                     # latch PMOS (lvt, L 0.35 by the mission): 0.42 / 0.84 / 1.26 um
    #                                offset 3.99 / 4.02 / 4.07 mV (200 runs): width does not buy
    #                                offset; minimum saves energy and delay (ff 80.6 / 83.2 / 86.1 fJ)
    w_pre=2.0, l_pre=0.15, pre_model=PMOS,  # the brief's regular pfet_01v8 (was lvt): resets lp/ln at
    #                                ss -40 C when wide enough. Extracted history at ss (threshold after
    #                                a +300 mV decision minus after -300 mV, 250 MHz): 31.6 / 6.1 / 1.4 /
    #                                0.1 mV at 1.2 / 1.5 / 1.7 / 2.0 um (w_ln 1.2); at 1.2 um a +10 mV
    #                                input was decided wrong after an opposite decision. Cost: 0.8 fJ
    #                                per 0.4 um at ff. An lp-ln equaliser (w_eq) also cured it (0.1 mV
    #                                at 1.2 um) but its output glitch cost +3 fJ at ff (schematic)
    pre_x=False,                   # precharge lp/ln only: xp/xn return together through MNP/MNN
    #                                (gates ln/lp at vdd) to vdd - Vtn. Against four precharge
    #                                devices (w_pre 1.5): tt 68.7 vs 80.7 fJ, ff 83.4 vs 93.1 fJ;
    #                                offset 3.84 mV (500 runs, w_ln 1.5) vs 4.12 mV before
    w_invn=0.42, w_invp=1.2, l_invp=0.15, invp_model=PMOS,  # the brief's regular pfet_01v8 in the
    #                                output inverters (was lvt): ff energy 77.2 vs 85.0 fJ (lvt 0.84 um:
    #                                125 C leakage and crowbar of the slowly switching inverter); cost:
    #                                ss delay 418 vs 312 ps (schematic). 1.2 um: extracted ss 689 vs
    #                                ~720 ps at 1.0 um (w_ln 1.0) for +0.5 fJ at ff
)


def _mos(name: str, model: str, d: str, g: str, s: str, b: str, w: float, l: float,
         nf: int = 1) -> Device:
    return Device(name, model, {"d": d, "g": g, "s": s, "b": b}, w=w, l=l, nf=nf)


def split_input_pair(p: StrongArmParams) -> list[Device]:
    """Layout form of MINP/MINN (common-centroid ABBA row, strongarm_layout.py): each device
    split into halves _A/_B of W/2 with max(1, nf/2) fingers, plus one dummy at each row end
    (MDUM_L/MDUM_R: same flavour, W/2 per half-finger, L; every terminal on vss, so off).
    Electrically equal to MINP/MINN for even nf (nf = 1 gives 2 fingers of W/2 each)."""
    if p.nf_in > 1 and p.nf_in % 2:
        raise ValueError(f"StrongArmParams.nf_in={p.nf_in}: the ABBA split needs an even nf (or 1)")
    nf_h = max(1, p.nf_in // 2)
    w_h, wf = p.w_in / 2, p.w_in / 2 / nf_h
    out = []
    for side, x in (("P", "xp"), ("N", "xn")):
        for half in ("A", "B"):
            out.append(_mos(f"MIN{side}_{half}", NLVT, x, "in" + side.lower(), "tail", "vss",
                            round(w_h, 4), p.l_in, nf_h))
    for end in ("L", "R"):
        out.append(Device(f"MDUM_{end}", NLVT, {"d": "vss", "g": "vss", "s": "vss", "b": "vss"},
                          w=round(wf, 4), l=p.l_in, nf=1, dummy=True))
    return out


@register("strongarm")
def strongarm(p: StrongArmParams = SIZED, layout: bool = True) -> Cell:
    """Netlist of the latch.

    Cross-coupled NMOS flavour: nfet_01v8_lvt. At 1.2 V the NMOS/PMOS latch pair has
    Vtn + |Vtp| close to vdd; with the regular nfet_01v8 (source at xp, body effect) the
    regeneration started late: 10 mV delay 772 -> 715 ps (tt, seed sizes, 10 fF; measured,
    build/latch exploration). Its extra leakage after the decision is small against the 50 nA
    line (measured by the leakage bench).
    """
    nb, pb = "vss", "vdd"
    devs = [
        _mos("MTAIL", NMOS, "tail", "clk", "vss", nb, p.w_tail, p.l_tail, p.nf_tail),
        _mos("MINP", NLVT, "xp", "inp", "tail", nb, p.w_in, p.l_in, p.nf_in),
        _mos("MINN", NLVT, "xn", "inn", "tail", nb, p.w_in, p.l_in, p.nf_in),
        _mos("MNP", NLVT, "lp", "ln", "xp", nb, p.w_ln, p.l_ln),
        _mos("MNN", NLVT, "ln", "lp", "xn", nb, p.w_ln, p.l_ln),
        _mos("MLP", PLVT, "lp", "ln", "vdd", pb, p.w_lp, p.l_lp),
        _mos("MLN", PLVT, "ln", "lp", "vdd", pb, p.w_lp, p.l_lp),
        _mos("MPRE1", p.pre_model, "lp", "clk", "vdd", pb, p.w_pre, p.l_pre),
        _mos("MPRE2", p.pre_model, "ln", "clk", "vdd", pb, p.w_pre, p.l_pre),
        *([_mos("MPRE3", p.pre_model, "xp", "clk", "vdd", pb, p.w_pre, p.l_pre),
           _mos("MPRE4", p.pre_model, "xn", "clk", "vdd", pb, p.w_pre, p.l_pre)] if p.pre_x else []),
        *([_mos("MEQ", p.pre_model, "lp", "clk", "ln", pb, p.w_eq, p.l_pre)] if p.w_eq else []),
        # output inverters: outp = not lp, outn = not ln
        _mos("MOPN", NMOS, "outp", "lp", "vss", nb, p.w_invn, p.l_inv),
        _mos("MOPP", p.invp_model, "outp", "lp", "vdd", pb, p.w_invp, p.l_invp),
        _mos("MONN", NMOS, "outn", "ln", "vss", nb, p.w_invn, p.l_inv),
        _mos("MONP", p.invp_model, "outn", "ln", "vdd", pb, p.w_invp, p.l_invp),
    ]
    pins = [Pin("clk", "input", "clock", description="high = evaluate, low = precharge (outputs low)"),
            Pin("inp", "input", "analog", description="positive input (gate of MINP)"),
            Pin("inn", "input", "analog", description="negative input (gate of MINN)"),
            Pin("outp", "output", description="high when v(inp) > v(inn) after the clock rises"),
            Pin("outn", "output", description="high when v(inn) > v(inp) after the clock rises"),
            Pin("vdd", "inout", "power", description="1.2 V supply"),
            Pin("vss", "inout", "ground", description="ground and substrate")]
    if not layout:  # plain netlist (MINP/MINN as single devices)
        return Cell("strongarm", pins, devs, params=p)
    # with the layout: the netlist equals the drawing device for device (input pair split)
    devs = [d for d in devs if d.name not in ("MINP", "MINN")] + split_input_pair(p)
    if p.pre_x:   # seed 001's four precharge devices: the first generator draws them (its
        #           reference design, sim/reference.py); the shipped latch has the symmetric one
        from .strongarm_layout import build
    else:
        from ..layout.strongarm import build
    return build(Cell("strongarm", pins, devs, params=p), p)
