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
    (python -m signlatchport.sim.latch_sweep --block doubletail ..., schematic, vcm 0.8 V, 5 fF
    load, 250 MHz; delays at 10 mV tt/ss/ff, energy per decision; the sweep tags in the
    comments are build/sweep_size/doubletail_<tag>*). Why the figures exceed the StrongARM's,
    measured: docs/doubletail.md."""
    # Input pair (nfet_01v8_lvt, fixed by the brief): its area sets the offset (Pelgrom); the
    # StrongARM's 9.5/0.5 nf 4 (W*L 4.75 um2). Energy of the fp/fn precharge rises ~10 fJ per
    # um2 of W*L (pair 2.0 / 4.75 / 9.5 um wide: 14.7 / 29 / 53 fJ, sweep c); delay barely
    # moves with it (549 / 525 / 511 ps): the pair area is bought by the offset line alone.
    w_in: float = 9.5        # um
    l_in: float = 0.5        # um
    nf_in: int = 4           # fingers
    # Input tail (clk): integration current. 1 / 2 / 4 um: the latch must be running when
    # fp/fn cross the coupling devices' threshold; 4 um discharged fp/fn before clkb had turned
    # the latch tail on (lp/ln then rose together and stayed metastable: 747 ps; latch_sweep
    # --block doubletail --corners tt with w_tail1=4.0 on the early latch sizes);
    # 2 um is the fastest measured. nfet_01v8: the lvt tail was no faster (455 -> 464 ps tt,
    # 567 -> 616 ps ss, sweep j) and leaks more with the clock low.
    w_tail1: float = 2.0     # um
    l_tail1: float = 0.15    # um, minimum: a switch
    nf_tail1: int = 1
    tail1_model: str = NMOS
    # fp/fn precharge PMOS (clk low). pfet_01v8_lvt: the regular PMOS (|Vt| ~ 1 V at ss -40 C)
    # left fp/fn 1.29 V short of vdd at the end of reset (sweep i, ss: no decision at all).
    # 1.0 um: in reset the input device on the high input (0.95 V in the 300 mV run) keeps
    # charging tail1 from fp; at ss -40 C a 0.42 um precharge left fp at 0.81 V after the 2 ns
    # reset, the latch was not reset and the +300 mV decision failed (bench tran_ss, p300).
    # Cost: its gate charge lifts fp/fn above vdd at the clock edge (+0.2 V, sweep a).
    w_pre: float = 1.0       # um
    l_pre: float = 0.35      # um, kit minimum for pfet_01v8_lvt
    pre_model: str = PLVT
    # Coupling NMOS (gate fp/fn, drain lp/ln): hold lp/ln low in reset and while fp/fn are
    # high, and hand the fp/fn difference to the latch. lvt: with nfet_01v8 (Vt ~0.77 V at
    # L 0.15) they let go early and the decision came from a smaller fp/fn difference (1096 vs
    # 906 ps with the early weak latch, sweep a). Their width sets how strongly the fp/fn
    # difference drives the latch, so how much of the latch devices' mismatch reaches the
    # input: w_r 1 / 2 / 3 / 4 um: offset 5.95 / 4.75 / 4.40 / 4.19 mV (40 runs, sweeps o/r/s),
    # delay 455 / 469 / 490 / 512 ps, energy 115 / 123 / 130 / 137 fJ (tt, sweeps j/t). 4 um:
    # the offset line (4 mV) is the block's accuracy; the delay and energy lines fail at every
    # width (docs/doubletail.md). Longer L is worse (L 0.5: 8.54 mV, sweep p: less drive).
    w_r: float = 4.0         # um, two fingers of 2 um in the layout
    l_r: float = 0.15        # um
    r_model: str = NLVT
    # Latch cross-coupled NMOS (sources on vss). lvt: the regular NMOS does not conduct below
    # ~0.7 V, where the latch nodes sit while they separate. Minimum width: a stronger NMOS
    # fights the PMOS pull-up that separates lp/ln (w_ln 1 / 2 um: 635 / 741 ps, sweep d).
    w_ln: float = 0.42       # um
    l_ln: float = 0.15       # um
    ln_model: str = NLVT
    # Latch cross-coupled PMOS (sources on tail2): they separate lp/ln (pull-up from tail2):
    # 1 / 2 um: 495 / 455 ps (sweep f); 3 / 4 um no faster (484 / 487 ps) for +6 fJ each.
    w_lp: float = 2.0        # um
    l_lp: float = 0.35       # um, kit minimum for pfet_01v8_lvt
    lp_model: str = PLVT
    # Latch tail PMOS (gate clkb): 2 / 4 um: 530 / 485 ps (sweep e), +6 fJ of clock-inverter
    # load; 6 um did not converge (clkb timestep).
    w_tail2: float = 4.0     # um
    l_tail2: float = 0.35    # um
    tail2_model: str = PLVT
    # Clock inverter (clk -> clkb, drives MTAIL2's gate; drawn as two fingers about the axis,
    # so each W >= 0.84 um). NMOS lvt: nfet_01v8 at ss -40 C did not pull clkb down (no latch
    # current at all, sweep i). 1.0 / 2.0 um: clkb falls within ~40 ps of clk.
    w_ckn: float = 1.0       # um
    w_ckp: float = 2.0       # um
    l_ckn: float = 0.15      # um
    l_ckp: float = 0.35      # um
    ckn_model: str = NLVT
    ckp_model: str = PLVT
    # Output buffers (two inverters per side: lp -> lpb -> outp). The latch nodes reset LOW;
    # the buffer keeps the StrongARM's convention (outputs reset low, the winner rises). Taking
    # outp/outn from lp/ln directly (Schinkel's form, out_buffer=False) measured 290 ps tt but
    # the losing output rose to 541 / 431 / 577 mV (tt/ss/ff) before it fell, and at ff crossed
    # vdd/2 (a double decision, sweep k/l): the first inverter's trip point keeps that common-
    # mode rise of lp/ln away from the outputs. First inverter: lvt NMOS 1.0 um (early trip),
    # lvt PMOS 0.42 um (a regular PMOS did not reset lpb at ss -40 C, sweep n); second: regular
    # NMOS 0.42 um (weak: outp rises early), lvt PMOS 1.0 um into the 5 fF load.
    w_b1n: float = 1.0       # um
    w_b1p: float = 0.42      # um
    w_b2n: float = 0.42      # um
    w_b2p: float = 1.0       # um
    l_bn: float = 0.15       # um
    l_bp: float = 0.35       # um
    bn_model: str = NLVT
    bp_model: str = PLVT
    b1p_model: str = PLVT    # first inverter's PMOS
    b2n_model: str = NMOS    # second inverter's NMOS
    out_buffer: bool = True  # False: outp/outn are the latch nodes themselves (Schinkel's form)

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
            "w_ckn": w(self.ckn_model), "l_ckn": l(self.ckn_model), "w_ckp": w(self.ckp_model),
            "l_ckp": l(self.ckp_model), "w_b1n": w(self.bn_model), "w_b2n": w(self.bn_model),
            "l_bn": l(self.bn_model),
            "w_b1p": w(self.bp_model), "w_b2p": w(self.bp_model), "l_bp": l(self.bp_model)})
        for f in ("tail1_model", "r_model", "ln_model", "bn_model", "b2n_model", "ckn_model"):
            if model(getattr(self, f)).kind != "nmos":
                raise ValueError(f"DoubleTailParams.{f} = {getattr(self, f)}: must be an NMOS")
        for f in ("pre_model", "lp_model", "tail2_model", "ckp_model", "bp_model", "b1p_model"):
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
        _mos("MCKN", p.ckn_model, "clkb", "clk", n, n, p.w_ckn, p.l_ckn),
        _mos("MCKP", p.ckp_model, "clkb", "clk", v, v, p.w_ckp, p.l_ckp),
    ]
    if not p.out_buffer:   # the latch nodes are the outputs
        ren = {"lp": "outp", "ln": "outn"}
        return [Device(d.name, d.model, {k: ren.get(v, v) for k, v in d.terminals.items()},
                       w=d.w, l=d.l, nf=d.nf) for d in out]
    for s in ("p", "n"):
        out += [_mos(f"MB1{s.upper()}N", p.bn_model, f"l{s}b", f"l{s}", n, n, p.w_b1n, p.l_bn),
                _mos(f"MB1{s.upper()}P", p.b1p_model, f"l{s}b", f"l{s}", v, v, p.w_b1p, p.l_bp),
                _mos(f"MB2{s.upper()}N", p.b2n_model, f"out{s}", f"l{s}b", n, n, p.w_b2n, p.l_bn),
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
