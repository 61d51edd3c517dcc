"""Bootstrapped NMOS sample-and-hold, 1.2 V, 50 MS/s, 500 fF MIM hold capacitor (issue 5).

Pins: vin vout clk vdd vss. clk high = track, low = hold. vout is the hold-capacitor node.

Circuit (Abo-Gray style bootstrap, every element a kit device):
  hold  (clk=0, clkb=1): MB1 pulls bot to vss, MB2 (PMOS, gate = g = 0) charges top to vdd,
                         so the boost cap CB holds vdd; MG1 pulls the switch gate g to vss;
                         MK2 ties the switch body bk to vss (switch off, body not following vin).
  track (clk=1, clkb=0): MB3 (PMOS, gate clkb) connects top to g; MB4 (gate g) connects bot to
                         vin, so g = vin + vdd*CB/(CB+Cpar): the switch Vgs is about constant.
                         MK1 (gate g) ties the body bk of MS/MB4/MK1 to vin (deep n-well isolated
                         p-well), which removes the body effect: Ron is then flat over 0..1.2 V.
  MB3's gate x: MX1 ties x to bot in track (MB3 Vgs = -vdd whatever vin); at the hold edge MX3
  pulls x to vdd and MX2 (gate g) to top, so MB3 turns off and MG1 discharges only the gate node,
  not CB (without MX1..MX3, gate x = clkb: MB3 stayed on in hold and the switch never opened).
  INV (MIP/MIN) makes clkb from clk.

Device table: the largest voltage each device sees (V), at vdd = 1.2 V, vin in 0..1.2 V.
  name  flavour            Vgs/Vgd max   Vds max  Vgb max  why the flavour is safe
  MS    nfet_01v8_lvt      1.2           1.2      1.2      body bk follows vin in track and is at 0 in
                                                           hold; g-bk <= vdd: core 1.8 V oxide is fine
  MB4   nfet_01v8_lvt      1.2           1.2      1.2      same isolated p-well (bk) as MS
  MK1   nfet_01v8_lvt      1.2           1.2      1.2      same isolated p-well (bk) as MS
  MK2   nfet_01v8          1.2           1.2      1.2      bk <= 1.2 V, gate clkb in 0..1.2 V
  MB1   nfet_01v8          1.2           1.2      1.2      bot in 0..1.2 V, gate clkb
  MB2   pfet_01v8          1.2           1.2      1.2      n-well tied to top (vdd..2.4 V); gate g;
                                                           g-top = 0 in track, -1.2 in hold;
                                                           drain vdd to gate g at most 1.2 V
  MB3   pfet_g5v0d10v5     2.4           1.2      2.4      gate x ~ bot while source top = 2.4 V:
                                                           needs thick oxide (5 V device)
  MX1   nfet_g5v0d10v5     2.4           2.4      2.4      x reaches top (2.4 V) at the hold edge
                                                           with gate clk = 0: thick oxide
  MX2   pfet_g5v0d10v5     2.4           1.2      2.4      gate g = 0 while source top = 2.4 V
  MX3   pfet_g5v0d10v5     2.4           1.2      1.2      drain x up to 2.4 V against gate clk = 0;
                                                           n-well tied to top (never forward biased)
  MG1   nfet_g5v0d10v5     2.4           2.4      2.4      drain g at 2.4 V against gate clkb = 0
                                                           and body vss: thick oxide (5 V device)
  MIP   pfet_01v8          1.2           1.2      1.2      clock inverter in the 1.2 V domain
  MIN   nfet_01v8          1.2           1.2      1.2      clock inverter in the 1.2 V domain
  CB    cap_mim_m3_1       1.2 across    -        -        MIM; plates at vin..2.4 V, rated 5 V
  CH    cap_mim_m3_1       1.2 across    -        -        hold capacitor vout to vss
The n-wells of MB2/MB3 sit at top (up to 2.4 V) against the grounded substrate: a reverse
biased junction, far below its breakdown. The isolated p-well bk (deep n-well tied to vdd) is
at most vdd below the deep n-well: reverse biased. The kit models take any body net, so the
schematic simulates the isolated well directly; the layout must draw the deep n-well.

Alternatives tried (tt 27 C, schematic; Ron variation over 0..1.2 V, SFDR at bin 31/64):
  MS 16 um, CB 12 um (295 fF), MG1 8 um, MX3 2 um, inverter 4/8 um:   Ron 102 ohm, 15.1 %, 57.6 dB
  same, MG1 16, MX3 4, MX2 1.0 um:            switch never turned on (MX2 beat MX1): 129 %, 40 dB
  MS 16, CB 16 um, MG1 16, MX3 4, inv 8/16:   Ron  90 ohm, 10.1 %, 60.0 dB
  MS 16, CB 20 um (810 fF), same:             Ron  83 ohm,  6.0 %, 60.4 dB
  MS 24 (nf 12), CB 20, MG1 24:               Ron  58 ohm,  6.9 %, 59.0 dB
  MS 12 (nf 6), CB 20, MG1 16  (chosen):      Ron 110 ohm,  5.5 %, 61.2 dB
  body of MS/MB4/MK1 tied to vss (body_follow=False): `python -m signlatchport.sim.sh --alt`
  writes build/sh/alternatives.json (numbers in the helper report / datasheet).
HD2 dominates the spectrum: it falls with a smaller switch, so it comes from the input-dependent
turn-off (gate charge and the g fall), not from Ron.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..describe import Cell, Device, Pin
from . import register

NL = "sky130_fd_pr__nfet_01v8_lvt"


@dataclass(frozen=True)
class ShParams:
    """Sizes in um. W is the total width (nf fingers)."""
    ms_w: float = 12.0      # switch width
    ms_l: float = 0.15      # minimum L: lowest Ron for the gate charge the boost cap must supply
    ms_nf: int = 6          # fingers: 2 um each, short gate for the layout
    mb4_w: float = 4.0      # bot-to-vin switch
    mk1_w: float = 2.0      # body switch to vin: only charges the well capacitance
    mk2_w: float = 1.0      # body pull-down in hold
    mb1_w: float = 2.0      # bot pull-down in hold (recharges CB)
    mb2_w: float = 2.0      # top pull-up (PMOS) in hold (recharges CB)
    mb2_l: float = 0.15
    mb3_model: str = "pfet_01v8_lvt"
    mb3_w: float = 8.0      # PMOS top-to-g: sets the switch turn-on speed
    mb3_l: float = 0.35     # kit minimum L for pfet_01v8_lvt
    mx1_w: float = 1.0      # x to bot at track start (gate clk)
    mx4_w: float = 1.0      # x to bot during track (gate g)
    mx3_w: float = 1.0      # x to vdd in hold (gate clk)
    mg1_model: str = "nfet_01v8"
    mg1_l: float = 0.15
    mg1_w: float = 8.0      # g pull-down (gate clkb), core device below the cascode MG2
    mg2_model: str = "nfet_03v3_nvt"
    mg2_w: float = 8.0      # native cascode, gate vdd: keeps MG1 below vdd, shields g from clkb
    mg2_l: float = 0.5      # kit minimum L for nfet_03v3_nvt
    mg3_w: float = 0.0      # core cascode between MG2 and MG1, gate vdd (0: absent)
    inv_wn: float = 8.0     # clock inverter NMOS
    inv_wp: float = 16.0    # clock inverter PMOS (2x for mobility)
    cb_wl: float = 20.0     # boost MIM cap side: about 810 fF
    ch_wl: float = 15.65    # hold MIM cap side: 500 fF (measured by ngspice AC, tt; 15.4 -> 484 fF)
    body_follow: bool = True  # True: MS/MB4/MK1/MX4 body = switched well bk; False: body = vss


def _m(name, model, d, g, s, b, w, l=0.15, nf=1) -> Device:
    return Device(name, model, {"d": d, "g": g, "s": s, "b": b}, w, l, nf)


def bootstrap_sh_netlist(p: ShParams = ShParams()) -> Cell:
    """The circuit only (no layout): what the schematic benches simulate."""
    pre = "sky130_fd_pr__"
    bk = "bk" if p.body_follow else "vss"
    devs = [
        _m("MS", NL, "vin", "g", "vout", bk, p.ms_w, p.ms_l, p.ms_nf),
        _m("MB4", NL, "bot", "g", "vin", bk, p.mb4_w),
        _m("MB1", pre + "nfet_01v8", "bot", "clkb", "vss", "vss", p.mb1_w),
        _m("MB2", pre + "pfet_01v8", "top", "g", "vdd", "top", p.mb2_w, p.mb2_l),
        _m("MB3", pre + p.mb3_model, "g", "x", "top", "top", p.mb3_w, p.mb3_l),
        _m("MX1", pre + "nfet_01v8", "x", "clk", "bot", "vss", p.mx1_w),
        _m("MX4", NL, "x", "g", "bot", bk, p.mx4_w),
        _m("MX3", pre + "pfet_01v8", "x", "clk", "vdd", "vdd", p.mx3_w),
        _m("MG2", pre + p.mg2_model, "g", "vdd", "m", "vss", p.mg2_w, p.mg2_l),
        _m("MG1", pre + p.mg1_model, "n" if p.mg3_w else "m", "clkb", "vss", "vss", p.mg1_w, p.mg1_l),
        _m("MIP", pre + "pfet_01v8", "clkb", "clk", "vdd", "vdd", p.inv_wp),
        _m("MIN", pre + "nfet_01v8", "clkb", "clk", "vss", "vss", p.inv_wn),
        Device("CB", pre + "cap_mim_m3_1", {"c0": "top", "c1": "bot"}, p.cb_wl, p.cb_wl),
        Device("CH", pre + "cap_mim_m3_1", {"c0": "vout", "c1": "vss"}, p.ch_wl, p.ch_wl),
    ]
    if p.mg3_w:
        devs.append(_m("MG3", pre + "nfet_01v8", "m", "vdd", "n", "vss", p.mg3_w))
    if p.body_follow:
        devs += [_m("MK1", NL, "vin", "g", "bk", "bk", p.mk1_w),
                 _m("MK2", pre + "nfet_01v8", "bk", "clkb", "vss", "vss", p.mk2_w)]
    pins = [Pin("vin", "input", "analog", description="analog input"),
            Pin("vout", "output", "analog", description="hold-capacitor node"),
            Pin("clk", "input", "clock", description="high = track, low = hold"),
            Pin("vdd", "inout", "power"), Pin("vss", "inout", "ground")]
    return Cell("bootstrap_sh", pins, devs, params=p)


@register("bootstrap_sh")
def bootstrap_sh(p: ShParams = ShParams()) -> Cell:
    """Circuit plus layout (layout drawn from the same devices, issue 7)."""
    from .bootstrap_sh_layout import attach
    return attach(bootstrap_sh_netlist(p), p)
