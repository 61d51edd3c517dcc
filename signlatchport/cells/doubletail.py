"""Double-tail latch comparator (Schinkel et al., ISSCC 2007; seed 002), 1.2 V SKY130:
sizes with reasons, and the netlist. Same pins as the StrongARM (cells/strongarm.py), so it
replaces it wherever that is used.

Pins: clk inp inn outp outn vdd vss. clk high = evaluate, clk low = reset (outputs LOW).
Input stage (clk): MTAIL1 (NMOS tail on clk, node tail1), input pair MINP/MINN (drains fp/fn:
the integration nodes), MPREP/MPREN (PMOS on clk: precharge fp/fn to vdd while clk is low).
Latch stage (clkb): MTAIL2 (PMOS tail on clkb, node tail2), cross-coupled PMOS MLPP/MLPN
(sources on tail2) and NMOS MLNP/MLNN (sources on vss) over the latch nodes lp/ln, and the
coupling NMOS MRP/MRN (gate fp/fn, drain lp/ln, source vss): while fp/fn are precharged high
they hold lp/ln at 0 (the latch reset); in evaluation the side whose fp/fn falls first
releases its latch node first, and that node wins (v(inp) > v(inn): fp falls faster, lp rises).
Clock inverter MCKN/MCKP: clkb = not clk, inside the cell (its energy is in the cell's figure).
Output buffers (two inverters per side, MB1*/MB2*): lp -> lpb -> outp, ln -> lnb -> outn. The
latch nodes reset LOW, so a buffer (not a single inverter) keeps the StrongARM's convention of
outputs reset low and one output rising to decide.

The layout (cells/doubletail_layout.py) is built from the same DoubleTailParams.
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
class DoubleTailParams:
    """Device sizes in um (W is the total width; nf fingers share it) and device flavours.
    The defaults are the shipped sizing (SIZED); each reason quotes the measurement behind it
    (sim/latch_sweep.py --block doubletail, vcm 0.8 V, 5 fF load, 250 MHz, schematic)."""
    # Input pair (nfet_01v8_lvt, fixed by the brief): its area sets the offset (Pelgrom).
    w_in: float = 9.5        # um
    l_in: float = 0.5        # um
    nf_in: int = 4           # fingers
    # Input tail (clk): the integration current; delay against energy.
    w_tail1: float = 5.0     # um
    l_tail1: float = 0.15    # um, minimum: a switch
    nf_tail1: int = 1
    tail1_model: str = NMOS
    # fp/fn precharge PMOS (clk low): reset the integration nodes within the 2 ns reset phase.
    w_pre: float = 0.42      # um
    l_pre: float = 0.15      # um
    pre_model: str = PMOS
    # Coupling NMOS (gate fp/fn, drain lp/ln): reset the latch nodes, hand over the decision.
    w_r: float = 0.42        # um
    l_r: float = 0.15        # um
    r_model: str = NMOS
    # Latch cross-coupled NMOS (sources on vss).
    w_ln: float = 0.42       # um
    l_ln: float = 0.15       # um
    ln_model: str = NMOS
    # Latch cross-coupled PMOS (sources on tail2).
    w_lp: float = 0.42       # um
    l_lp: float = 0.35       # um
    lp_model: str = PLVT
    # Latch tail PMOS (gate clkb).
    w_tail2: float = 1.0     # um
    l_tail2: float = 0.35    # um
    tail2_model: str = PLVT
    # Clock inverter (clk -> clkb), drives MTAIL2's gate.
    w_ckn: float = 0.42      # um
    w_ckp: float = 0.84      # um
    l_ckn: float = 0.15      # um
    l_ckp: float = 0.35      # um
    ckp_model: str = PLVT
    # Output buffers: first inverter (on the latch node: small, light load on lp/ln), second
    # inverter drives the 5 fF load.
    w_b1n: float = 0.42      # um
    w_b1p: float = 0.42      # um
    w_b2n: float = 0.42      # um
    w_b2p: float = 1.0       # um
    l_bn: float = 0.15       # um
    l_bp: float = 0.35       # um
    bn_model: str = NMOS
    bp_model: str = PLVT

    def __post_init__(self):
        """A negative or sub-minimum size or an unknown flavour fails here, naming the field
        (describe.check_params): W per finger and L against the kit minima of its flavour."""
        w, l = (lambda m, nf=1: model(m).min_w * nf), (lambda m: model(m).min_l)
        check_params(self, lambda: {
            "w_in": w(NLVT, self.nf_in), "l_in": l(NLVT), "nf_in": 1,
            "w_tail1": w(self.tail1_model, self.nf_tail1), "l_tail1": l(self.tail1_model),
            "nf_tail1": 1, "w_pre": w(self.pre_model), "l_pre": l(self.pre_model),
            "w_r": w(self.r_model), "l_r": l(self.r_model), "w_ln": w(self.ln_model),
            "l_ln": l(self.ln_model), "w_lp": w(self.lp_model), "l_lp": l(self.lp_model),
            "w_tail2": w(self.tail2_model), "l_tail2": l(self.tail2_model),
            "w_ckn": w(NMOS), "l_ckn": l(NMOS), "w_ckp": w(self.ckp_model),
            "l_ckp": l(self.ckp_model), "w_b1n": w(self.bn_model), "w_b2n": w(self.bn_model),
            "l_bn": l(self.bn_model),
            "w_b1p": w(self.bp_model), "w_b2p": w(self.bp_model), "l_bp": l(self.bp_model)})
        for f in ("tail1_model", "r_model", "ln_model", "bn_model"):
            if model(getattr(self, f)).kind != "nmos":
                raise ValueError(f"DoubleTailParams.{f} = {getattr(self, f)}: must be an NMOS")
        for f in ("pre_model", "lp_model", "tail2_model", "ckp_model", "bp_model"):
            if model(getattr(self, f)).kind != "pmos":
                raise ValueError(f"DoubleTailParams.{f} = {getattr(self, f)}: must be a PMOS")


SIZED = DoubleTailParams()


def _mos(name: str, mdl: str, d: str, g: str, s: str, b: str, w: float, l: float,
         nf: int = 1) -> Device:
    return Device(name, mdl, {"d": d, "g": g, "s": s, "b": b}, w=w, l=l, nf=nf)


def devices(p: DoubleTailParams) -> list[Device]:
    """The schematic devices (input pair as two single devices)."""
    n, v = "vss", "vdd"
    out = [
        _mos("MTAIL1", p.tail1_model, "tail1", "clk", n, n, p.w_tail1, p.l_tail1, p.nf_tail1),
        _mos("MINP", NLVT, "fp", "inp", "tail1", n, p.w_in, p.l_in, p.nf_in),
        _mos("MINN", NLVT, "fn", "inn", "tail1", n, p.w_in, p.l_in, p.nf_in),
        _mos("MPREP", p.pre_model, "fp", "clk", v, v, p.w_pre, p.l_pre),
        _mos("MPREN", p.pre_model, "fn", "clk", v, v, p.w_pre, p.l_pre),
        _mos("MRP", p.r_model, "lp", "fp", n, n, p.w_r, p.l_r),
        _mos("MRN", p.r_model, "ln", "fn", n, n, p.w_r, p.l_r),
        _mos("MLNP", p.ln_model, "lp", "ln", n, n, p.w_ln, p.l_ln),
        _mos("MLNN", p.ln_model, "ln", "lp", n, n, p.w_ln, p.l_ln),
        _mos("MLPP", p.lp_model, "lp", "ln", "tail2", v, p.w_lp, p.l_lp),
        _mos("MLPN", p.lp_model, "ln", "lp", "tail2", v, p.w_lp, p.l_lp),
        _mos("MTAIL2", p.tail2_model, "tail2", "clkb", v, v, p.w_tail2, p.l_tail2),
        _mos("MCKN", NMOS, "clkb", "clk", n, n, p.w_ckn, p.l_ckn),
        _mos("MCKP", p.ckp_model, "clkb", "clk", v, v, p.w_ckp, p.l_ckp),
    ]
    for s in ("p", "n"):
        out += [_mos(f"MB1{s.upper()}N", p.bn_model, f"l{s}b", f"l{s}", n, n, p.w_b1n, p.l_bn),
                _mos(f"MB1{s.upper()}P", p.bp_model, f"l{s}b", f"l{s}", v, v, p.w_b1p, p.l_bp),
                _mos(f"MB2{s.upper()}N", p.bn_model, f"out{s}", f"l{s}b", n, n, p.w_b2n, p.l_bn),
                _mos(f"MB2{s.upper()}P", p.bp_model, f"out{s}", f"l{s}b", v, v, p.w_b2p, p.l_bp)]
    return out


PINS = [Pin("clk", "input", "clock", description="high = evaluate, low = reset (outputs low)"),
        Pin("inp", "input", "analog", description="positive input (gate of MINP)"),
        Pin("inn", "input", "analog", description="negative input (gate of MINN)"),
        Pin("outp", "output", description="high when v(inp) > v(inn) after the clock rises"),
        Pin("outn", "output", description="high when v(inn) > v(inp) after the clock rises"),
        Pin("vdd", "inout", "power", description="1.2 V supply"),
        Pin("vss", "inout", "ground", description="ground and substrate")]


@register("doubletail")
def doubletail(p: DoubleTailParams = SIZED, layout: bool = True) -> Cell:
    """The double-tail latch: schematic netlist (layout=False) or the drawn cell."""
    cell = Cell("doubletail", list(PINS), devices(p), params=p)
    if not layout:
        return cell
    from .doubletail_layout import build
    return build(cell, p)
