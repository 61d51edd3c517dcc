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
    # Cross-coupled PMOS (pfet_01v8_lvt, L = 0.35 = kit minimum for lvt, fixed by mission).
    w_lp: float = 1.0       # um, its mismatch is referred to the input by gm ratio
    l_lp: float = 0.35      # um, kit minimum L for pfet_01v8_lvt
    # Cross-coupled NMOS: nfet_01v8 (regular Vt) -- see strongarm() docstring for the reason.
    w_ln: float = 1.0       # um, regeneration gm with the PMOS pair
    l_ln: float = 0.15      # um, minimum: fastest regeneration
    # Precharge PMOS (pfet_01v8), four of them: reset lp/ln and xp/xn to vdd.
    w_pre: float = 0.42     # um, seed-001 start (kit minimum): 4 x 0.42 + 2 = 3.7 um clocked
    l_pre: float = 0.15     # um, minimum
    # Output inverters (regular Vt): buffer lp/ln into the 10 fF load, reset outputs low.
    w_invn: float = 0.42    # um
    w_invp: float = 0.84    # um, 2x NMOS for roughly balanced edges
    l_inv: float = 0.15     # um

    def clocked_width(self) -> float:
        """Total clock-driven gate width in um (reference budget 5 um)."""
        return self.w_tail + 4 * self.w_pre


def _mos(name: str, model: str, d: str, g: str, s: str, b: str, w: float, l: float,
         nf: int = 1) -> Device:
    return Device(name, model, {"d": d, "g": g, "s": s, "b": b}, w=w, l=l, nf=nf)


@register("strongarm")
def strongarm(p: StrongArmParams = StrongArmParams()) -> Cell:
    """Netlist of the latch.

    Cross-coupled NMOS flavour: nfet_01v8 (regular Vt). After the decision (clk high) one of
    MNP/MNN holds Vds = vdd with Vgs = 0; the regular device leaks far less than lvt, which
    keeps the static current (leakage spec, clk held high) low, and its Vt lets the input
    pair integrate longer before regeneration starts (lower offset from the latch pair).
    """
    nb, pb = "vss", "vdd"
    devs = [
        _mos("MTAIL", NMOS, "tail", "clk", "vss", nb, p.w_tail, p.l_tail),
        _mos("MINP", NLVT, "xp", "inp", "tail", nb, p.w_in, p.l_in, p.nf_in),
        _mos("MINN", NLVT, "xn", "inn", "tail", nb, p.w_in, p.l_in, p.nf_in),
        _mos("MNP", NMOS, "lp", "ln", "xp", nb, p.w_ln, p.l_ln),
        _mos("MNN", NMOS, "ln", "lp", "xn", nb, p.w_ln, p.l_ln),
        _mos("MLP", PLVT, "lp", "ln", "vdd", pb, p.w_lp, p.l_lp),
        _mos("MLN", PLVT, "ln", "lp", "vdd", pb, p.w_lp, p.l_lp),
        _mos("MPRE1", PMOS, "lp", "clk", "vdd", pb, p.w_pre, p.l_pre),
        _mos("MPRE2", PMOS, "ln", "clk", "vdd", pb, p.w_pre, p.l_pre),
        _mos("MPRE3", PMOS, "xp", "clk", "vdd", pb, p.w_pre, p.l_pre),
        _mos("MPRE4", PMOS, "xn", "clk", "vdd", pb, p.w_pre, p.l_pre),
        # output inverters: outp = not lp, outn = not ln
        _mos("MOPN", NMOS, "outp", "lp", "vss", nb, p.w_invn, p.l_inv),
        _mos("MOPP", PMOS, "outp", "lp", "vdd", pb, p.w_invp, p.l_inv),
        _mos("MONN", NMOS, "outn", "ln", "vss", nb, p.w_invn, p.l_inv),
        _mos("MONP", PMOS, "outn", "ln", "vdd", pb, p.w_invp, p.l_inv),
    ]
    pins = [Pin("clk", "input", "clock"), Pin("inp", "input", "analog"),
            Pin("inn", "input", "analog"), Pin("outp", "output"), Pin("outn", "output"),
            Pin("vdd", "inout", "power"), Pin("vss", "inout", "ground")]
    return Cell("strongarm", pins, devs, params=p)
