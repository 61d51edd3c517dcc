"""StrongARM latch comparator (1.2 V, SKY130): sizes with reasons, and the netlist.

Pins: clk inp inn outp outn vdd vss. clk high = evaluate, clk low = precharge.
Nodes: tail (MTAIL drain), xp/xn (input-pair drains), lp/ln (latch nodes, precharged to vdd).
outp = inverter(lp): when v(inp) > v(inn), MINP discharges xp/lp first, lp falls, outp rises.
During precharge lp = ln = vdd, so outp = outn = 0 (outputs reset LOW).

The layout helper builds its layout from the same StrongArmParams; device names are stable.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..describe import Cell, Device, Pin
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
    # Output inverters: NMOS nfet_01v8, PMOS pfet_01v8_lvt. The regular pfet_01v8 has |Vt| ~ 0.8 V
    # (32 nA/um at Vgs = -0.6 V, tt): at 1.2 V it switched only when lp fell below ~0.4 V and
    # cost ~150 ps of delay; the lvt PMOS moves the trip point to ~0.6 V.
    w_invn: float = 0.42    # um
    w_invp: float = 0.84    # um, 2x NMOS for roughly balanced edges
    l_inv: float = 0.15     # um, NMOS of the inverters (minimum)
    l_invp: float = 0.35    # um, PMOS of the inverters: kit minimum L for pfet_01v8_lvt

    def clocked_width(self) -> float:
        """Total clock-driven gate width in um (reference budget 5 um)."""
        return self.w_tail + 4 * self.w_pre


# seed-001 starting point (the dataclass defaults): reference bench and hand-analysis start.
SEED001 = StrongArmParams()

# Sized by simulation (sim/latch_sweep.py over tt/ss/ff; vcm 0.8 V, 5 fF load), each field with
# its reason and the measured number behind it. The spec set is NOT met in full: the energy
# (<= 80 fJ every corner) and kickback (<= 20 mV every corner) lines conflict with the 4 mV
# offset line in this topology (see the h11 report): energy grows ~6 fJ (tt) / 7 fJ (ff) per
# um2 of input-pair W*L (the pair's channel charge dumped into the tail node every cycle).
SIZED = StrongArmParams(
    w_in=12.0, l_in=0.5, nf_in=4,  # W*L = 6 um2: offset sigma 3.7 mV (40 runs tt_mm, CI 3.0..4.8)
    #                                against 3.2..3.8 mV at 8 um2; energy tt 98 fJ vs 113 (16/0.5),
    #                                ff 124 vs 140; kickback tt 20.7 vs 26 mV. nf 4 = 3 um fingers
    w_tail=5.0,                    # delay 10 mV tt 289 ps at 5 um (305 ps at 4 um), 277 at 6 um;
    #                                clocked width 5 + 4 x 0.6 = 7.4 um > 5 um budget: the 300 ps
    #                                tt line needs it with the 6 um2 pair (tail 3 um did not converge
    #                                reliably in the sweep and is slower)
    w_ln=2.5,                      # latch NMOS pair: offset 3.98 -> 3.70 mV vs 1.5 um (40 runs);
    #                                costs +15 ps and +4.6 fJ (tt)
    w_lp=0.6,                      # small PMOS latch pair: less lp/ln cap (offset unchanged at 4 um)
    w_pre=0.6, l_pre=0.35, pre_model=PLVT,  # pfet_01v8 0.42 um: ss -40 C lp/outputs not reset
    #                                (outn never resolves); pfet_01v8 0.6 um: 10 mV ok but with a
    #                                300 mV input at ss the outputs stay high through precharge
    #                                (|Vt| ~ 1 V at -40 C). lvt 0.6/0.35 has the overdrive at -40 C
    w_invn=0.75, w_invp=1.5,       # drive 5 fF; 0.5/1.0 was 16 ps slower (tail 4 um: 305 vs 290)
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
        _mos("MPRE3", p.pre_model, "xp", "clk", "vdd", pb, p.w_pre, p.l_pre),
        _mos("MPRE4", p.pre_model, "xn", "clk", "vdd", pb, p.w_pre, p.l_pre),
        # output inverters: outp = not lp, outn = not ln
        _mos("MOPN", NMOS, "outp", "lp", "vss", nb, p.w_invn, p.l_inv),
        _mos("MOPP", PLVT, "outp", "lp", "vdd", pb, p.w_invp, p.l_invp),
        _mos("MONN", NMOS, "outn", "ln", "vss", nb, p.w_invn, p.l_inv),
        _mos("MONP", PLVT, "outn", "ln", "vdd", pb, p.w_invp, p.l_invp),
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
    from .strongarm_layout import build
    return build(Cell("strongarm", pins, devs, params=p), p)
