"""Bootstrapped NMOS sample-and-hold, 1.2 V, 50 MS/s, 500 fF MIM hold capacitor (issue 5).

Issue 19 (the S/H driven through 50 ohm): MB1 (bot) and MK2 (body bk) are gated by gl, "g is
low": MGS (native, gate vdd) copies g into the core-safe gs = min(g, ~vdd + |Vth,nvt|), MIPS/MINS
invert it. Before, MK2 (gate clkb) and MB1 (gate clkbd, fast rising at the hold edge) pulled bk
and bot to vss while g was still high, so vin -> MK1 -> bk -> MK2 -> vss and vin -> MB4 -> bot
-> MB1 -> vss drew a current proportional to vin at the sampling instant: through 50 ohm, vin
dipped 15 mV (vin 0.1 V) to 30 mV (1.05 V) 0.1 ns after the edge (ff), HD2. With gl they start
only once the switch is off, at every corner. `python -m signlatchport.sim.sh` (schematic, 10 ps):
  sfdr_50ohm  66.8 / 66.2 / 63.2 dB -> 74.7 / 70.5 / 71.7 dB (tt / ss / ff)
  sfdr        65.4 / 65.2 / 64.4 dB -> 64.7 / 64.8 / 63.9 dB (ideal source: the trade)
  ron_variation 6.2 / 6.3 / 7.0 % -> 7.4 / 7.6 / 8.1 %; ktc_noise 80 / 68 / 96 uV
The slow inverter (MIPD/MIND, clkbd) is gone (gl_sense=False brings it back). Optional T pair
(mso_w > 0): MS vin -> mid, MSO mid <- vout, MSH mid -> vss on gl: vin and vout share < 1 aF in
the extraction (hold feed-through -92 dB schematic ff), but Ron doubles (271 ohm schematic,
390 ohm extracted) and the extracted Ron variation (14.7 %) and SFDR (58.4 dB tt) fail: not
shipped (sim/sh.py ALTERNATIVES, `--alt`). The hold feed-through lines fail (spec/unmet.toml).

Pins: vin vout clk vdd vss. clk high = track, low = hold. vout is the hold-capacitor node.

Circuit (every element a kit device; nets top, bot, g, x, bk, m, n, clkb, clkbd):
  hold  (clk=0): MB1 (gate gl) pulls bot to vss, MB2 (PMOS, gate g = 0) charges top to vdd:
                 the boost cap CB holds vdd. MG2-MG3-MG1 pull the switch gate g to vss. MX3
                 holds x (gate of MB3) at vdd = top, so MB3 is off. MK2 (gate gl) ties the
                 body bk to vss once g is low.
  track (clk=1): MX1 (gate clk) pulls x to bot, MB3 (PMOS top -> g, n-well on top) turns on,
                 g rises, MB4 (gate g) connects bot to vin and MX4 (gate g) keeps x = bot,
                 so MB3 has Vgs = -vdd whatever vin and g = vin + vdd*CB/(CB+Cpar).
                 MK1 (gate g) ties the isolated p-well bk of MS/MB4/MK1/MX4 to vin: no body
                 effect, Ron flat over 0..1.2 V.
  g pull-down: MG2 (native nfet_03v3_nvt, gate vdd) - MG3 (nfet_01v8, gate vdd) - MG1
                 (nfet_01v8, gate clkb): the native cascode takes the 2 x vdd of g, m floats to
                 about vdd + |Vth,nvt| (~1.2-1.5 V), MG3 drops it to n <= vdd - Vth; no pair of
                 the three sees more than ~1.3 V. The cascode also keeps the clkb edge off g
                 (with a single thick MG1 the clkb edge kicked g to -0.4 V).
  MB1's gate clkbd comes from a slow inverter (MIND 0.42/2.0 um): bot stays at vss while g
  rises at the track start, which cut the negative dip of the floating top/bot pair (charge
  drawn by g from CB's parasitics) from -0.55 V to about -0.2 V.
  MIP/MIN make clkb from clk (drives MG1, MK2).

Why the old version failed at ss -40 C: MB3 was a thick pfet_g5v0d10v5 with |Vgs| = vdd:
measured 1.5 uA/um at ss -40 C (|Vth| 1.05 V) against 37 uA/um for pfet_01v8_lvt (L 0.35),
and the clkb edge kicked g to -0.4 V through the 16 um thick MG1: g reached only 0.5 V.

Device table: largest |V| across each pair, measured by `python -m signlatchport.sim.sh`
(build/sh/stress.json: full-scale 0..1.2 V sine at 24.2 MHz, 4 clock periods, worst of tt/ss/ff,
transients included). Core 1.8 V devices are rated 1.8 V nominal (1.95 V max, models.py);
steady state every core pair is <= vdd; the values above vdd are edge transients.
  name  flavour           gs    gd    ds    gb   where it comes from / why it is safe
  MS    nfet_01v8_lvt     1.25  1.27  1.19  1.11 g - vin = Vboost in track; bk follows vin
  MB4   nfet_01v8_lvt     1.27  1.06  1.41  1.11 ds 1.41: bot dips to -0.2 V at track start
  MK1   nfet_01v8_lvt     1.11  1.27  1.27  1.11 isolated p-well (bk), like MS
  MX4   nfet_01v8_lvt     1.06  1.27  1.26  1.11 gate g, x and bot both follow vin
  MK2   nfet_01v8         1.35  1.34  1.23  1.35 bk in 0..1.2 V, gate clkb
  MB1   nfet_01v8         1.61  1.59  1.20  1.61 bot in 0..1.2 V; clkbd (slow node) is kicked
                                                 by bot's edges (to 1.6 V / -0.4 V, ~100 ps)
  MB2   pfet_01v8         1.27  1.27  1.05  1.27 n-well on top; gate g = top in track, 0 in hold
  MB3   pfet_01v8_lvt     1.15  1.27  1.27  1.15 n-well on top; gate x = bot (track) or vdd =
                                                 top (hold): never 2 x vdd on a pair
  MX1   nfet_01v8         1.41  1.41  1.26  1.20 x, bot <= vdd; 1.41 from the bot dip
  MX3   pfet_01v8         1.20  1.41  1.41  1.20 x in -0.2..1.2 V, n-well vdd
  MG2   nfet_03v3_nvt     1.27  1.27  1.03  1.20 drain g up to 2.4 V to vss: 3.3 V native device
  MG3   nfet_01v8         1.28  1.27  1.25  1.20 between m (<= ~1.5 V) and n
  MG1   nfet_01v8         1.35  1.35  0.99  1.35 n <= vdd - Vth
  MIP   pfet_01v8         1.20  1.20  1.37  1.20 clock inverter, 1.2 V domain
  MIN   nfet_01v8         1.20  1.20  1.35  1.20 clock inverter
  MGS   nfet_03v3_nvt     1.26  1.26  1.05  1.20 drain g (to 2.4 V), gate vdd: 3.3 V native device
  MIPS  pfet_01v8         1.26  1.64  1.37  1.20 gate gs up to vdd + |Vth,nvt| (1.64 V < 1.8)
  MINS  nfet_01v8         1.64  1.64  1.29  1.64   (issue 19 values, MB1 1.29/1.43, MK2 1.29)
  (issue 7 slow inverter MIPD/MIND only with gl_sense=False: ds 1.75 / 1.61 V when clkbd was kicked)
  CB    cap_mim_m3_1      1.20 across; plates at vin..2.4 V (MIM rated 5 V)
  CH    cap_mim_m3_1      1.20 across
Junctions: the n-wells of MB2/MB3 sit at top (vdd..2.4 V) over the grounded substrate and the
deep n-well (vdd) around bk: reverse biased. bot dips to about -0.2 V at the track start
(n+ to substrate junction of MB1/MX1: below forward conduction).

Results (schematic, `python -m signlatchport.sim.sh -j 4`, 1.18 Vpp at 31/64 fs; about 45 s for
three corners with 4 jobs on an idle machine):
  corner  Ron mean  Ron var  SFDR    SNDR(kT/C)  SNR kT/C  pedestal  droop     bandwidth
  tt 27   123 ohm   6.2 %    65.2 dB 65.5 dB     74.2 dB   28.4 mV   0.002 mV  2.52 GHz
  ss -40  110 ohm   6.3 %    64.8 dB 63.8 dB     78.5 dB   28.0 mV   0.000 mV  2.81 GHz
  ff 125  149 ohm   7.0 %    64.2 dB 63.8 dB     73.4 dB   28.8 mV   0.94 mV   2.09 GHz
  (at 1.1 Vpp, the previous bench amplitude: SFDR 65.7 / 65.4 / 65.1 dB)
Alternatives tried (SFDR tt/ss/ff dB at 1.1 Vpp, Ron variation %):
  previous circuit (thick MB3/MX1-3/MG1 16 um): tt 61.2 / 5.5 %; ss: switch never on
  core MB3 + nvt MG2 8 um over core MG1 8 um:     65.2/64.9/64.6, 4.3-4.8 %; MG1 sees 1.86 V
  thick MG2 16 um cascode over core MG1:          55.8/55.2/55.2 (slow g fall: HD2)
  core lvt MG2 cascode over core MG1:             65.6/65.4/64.5, 3.2-3.6 %; MG2 ds 1.73 V
                                                  steady in track (core device > vdd)
  nvt MG2 over thick MG1 16 um:                   56.7/55.6/56.5 (weak thick pull-down)
  3-stack 8/8/8 um: 64.1/64.6/62.2; 4/4/4 um: 58.3/61.1/54.6; 8 um + CB 24 um: 63.6/64.2/61.5
  3-stack 12/12/12 um, no slow inverter:          65.1/64.9/64.3, 6.2-7.2 %; bot dip -0.6 V
                                                  (MX1/MX3/MB4 pairs 1.83 V)
  same + slow inverter 1.0/2.0 um (chosen 0.42/2.0): 65.5/65.4/64.7 but clkbd kicked to 1.82 V
  body of MS/MB4/MK1/MX4 tied to vss (--alt, tt, 1.18 Vpp): Ron 139 ohm, variation 28.8 %,
  SFDR 60.6 dB, SNDR 60.5 dB, pedestal 18.5 mV (build/sh/alternatives.json): fails the 15 % line.
SFDR is set by HD2 from the input-dependent turn-off: the faster the g fall (stronger MG
stack), the higher the SFDR; at the hold edge MB3 stays on for vin > |Vth| until top falls, so
part of CB's charge is drained through MG (known limit, no 2 x vdd device to avoid it).
Pedestal: -12 to -28 mV over 0..1.2 V (charge injection grows with vin); no spec line covers it.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..describe import Cell, Device, Pin, check_params
from ..models import model
from . import register

NL = "sky130_fd_pr__nfet_01v8_lvt"


@dataclass(frozen=True)
class ShParams:
    """Sizes in um. W is the total width (nf fingers)."""
    ms_w: float = 12.0      # vin-side switch of the T pair (vin -> mid)
    ms_l: float = 0.15      # minimum L: lowest Ron for the gate charge the boost cap must supply
    ms_nf: int = 6          # fingers: 2 um each, short gate for the layout
    mso_w: float = 0.0      # vout-side switch of a T pair (vout <- mid), same gate g, body bk;
                            # 0: absent, MS alone from vin to vout (shipped: the T pair meets the
                            # hold feed-through line but not Ron variation and SFDR extracted,
                            # issue 19, sim/sh.py ALTERNATIVES)
    mso_nf: int = 6
    msh_w: float = 2.0      # mid to vss in hold: the middle of the T is quiet, so a vin move in
                            # hold reaches vout only through the wiring (hold feed-through)
    gl_sense: bool = True   # MB1, MK2, MSH gated by gl = "g is low" (MGS senses g, MIPS/MINS
                            # invert it): they turn on only once the switches are off, at every
                            # corner; False: MB1 on clkbd (slow inverter), MK2 on clkb, MSH on
                            # clkbd (issue 7 timing, input-dependent kick-back into the source)
    mgs_w: float = 1.0      # native g sense (gate vdd): gs = min(g, about vdd), a core-safe copy
    mgs_l: float = 0.5      # kit minimum L for nfet_03v3_nvt
    invs_wp: float = 1.0    # gs -> gl inverter PMOS
    invs_wn: float = 1.0    # gs -> gl inverter NMOS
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
    mg1_w: float = 12.0     # g pull-down (gate clkb), core device below the cascode MG2
    mg2_model: str = "nfet_03v3_nvt"
    mg2_w: float = 12.0     # native cascode, gate vdd: keeps MG1 below vdd, shields g from clkb
    mg2_l: float = 0.5      # kit minimum L for nfet_03v3_nvt
    mg3_w: float = 12.0     # core cascode between MG2 and MG1, gate vdd (0: absent)
    invd_wn: float = 0.42   # slow inverter making clkbd (only without gl_sense; 0: MB1 gate = clkb)
    invd_ln: float = 2.0
    invd_wp: float = 1.0
    inv_wn: float = 8.0     # clock inverter NMOS
    inv_wp: float = 16.0    # clock inverter PMOS (2x for mobility)
    cb_wl: float = 20.0     # boost MIM cap side: about 810 fF
    ch_wl: float = 15.65    # hold MIM cap side: 500 fF (measured by ngspice AC, tt; 15.4 -> 484 fF)
    body_follow: bool = True  # True: MS/MSO/MB4/MK1/MX4 body = switched well bk; False: body = vss

    def __post_init__(self):
        """A negative or sub-minimum size fails here, naming the field (describe.check_params);
        mg3_w, invd_wn and mso_w = 0 mean "absent"."""
        w, l = (lambda m, nf=1: model(m).min_w * nf), (lambda m: model(m).min_l)
        n, p, c, v = "nfet_01v8", "pfet_01v8", "cap_mim_m3_1", "nfet_03v3_nvt"
        check_params(self, lambda: {
            "ms_w": w(NL, self.ms_nf), "ms_l": l(NL), "mso_w": w(NL, self.mso_nf), "msh_w": w(n),
            "mgs_w": w(v), "mgs_l": l(v), "invs_wp": w(p), "invs_wn": w(n),
            "mb4_w": w(NL), "mk1_w": w(NL),
            "mk2_w": w(n), "mb1_w": w(n), "mb2_w": w(p), "mb2_l": l(p),
            "mb3_w": w(self.mb3_model), "mb3_l": l(self.mb3_model), "mx1_w": w(n),
            "mx4_w": w(NL), "mx3_w": w(p), "mg1_w": w(self.mg1_model), "mg1_l": l(self.mg1_model),
            "mg2_w": w(self.mg2_model), "mg2_l": l(self.mg2_model), "mg3_w": w(n),
            "invd_wn": w(n), "invd_ln": l(n), "invd_wp": w(p), "inv_wn": w(n), "inv_wp": w(p),
            "cb_wl": w(c), "ch_wl": w(c), "ms_nf": 1, "mso_nf": 1},
            zero_ok=("mg3_w", "invd_wn", "mso_w"))

    @property
    def t_switch(self) -> bool:
        return self.mso_w > 0


def _m(name, model, d, g, s, b, w, l=0.15, nf=1) -> Device:
    return Device(name, model, {"d": d, "g": g, "s": s, "b": b}, w, l, nf)


def bootstrap_sh_netlist(p: ShParams = ShParams()) -> Cell:
    """The circuit only (no layout): what the schematic benches simulate."""
    pre = "sky130_fd_pr__"
    bk = "bk" if p.body_follow else "vss"
    slow = not p.gl_sense and p.invd_wn         # the issue-7 slow inverter (clkbd)
    late = "gl" if p.gl_sense else ("clkbd" if slow else "clkb")   # "after the switch is off"
    devs = [
        _m("MS", NL, "vin", "g", "mid" if p.t_switch else "vout", bk, p.ms_w, p.ms_l, p.ms_nf),
        _m("MB4", NL, "bot", "g", "vin", bk, p.mb4_w),
        _m("MB1", pre + "nfet_01v8", "bot", late, "vss", "vss", p.mb1_w),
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
    if p.t_switch:
        # MSO's drain is vout: its source columns (mid) are the outer ones and flank every
        # vout column, and mid joins MS's source strap on the same (bottom) side
        devs += [_m("MSO", NL, "vout", "g", "mid", bk, p.mso_w, p.ms_l, p.mso_nf),
                 _m("MSH", pre + "nfet_01v8", "mid", late, "vss", "vss", p.msh_w)]
    if p.gl_sense:
        devs += [_m("MGS", pre + "nfet_03v3_nvt", "g", "vdd", "gs", "vss", p.mgs_w, p.mgs_l),
                 _m("MIPS", pre + "pfet_01v8", "gl", "gs", "vdd", "vdd", p.invs_wp),
                 _m("MINS", pre + "nfet_01v8", "gl", "gs", "vss", "vss", p.invs_wn)]
    if slow:
        devs += [_m("MIPD", pre + "pfet_01v8", "clkbd", "clk", "vdd", "vdd", p.invd_wp),
                 _m("MIND", pre + "nfet_01v8", "clkbd", "clk", "vss", "vss", p.invd_wn, p.invd_ln)]
    if p.mg3_w:
        devs.append(_m("MG3", pre + "nfet_01v8", "m", "vdd", "n", "vss", p.mg3_w))
    if p.body_follow:
        devs += [_m("MK1", NL, "vin", "g", "bk", "bk", p.mk1_w),
                 _m("MK2", pre + "nfet_01v8", "bk", late if p.gl_sense else "clkb", "vss", "vss",
                    p.mk2_w)]
    pins = [Pin("vin", "input", "analog", description="analog input"),
            Pin("vout", "output", "analog", description="hold-capacitor node"),
            Pin("clk", "input", "clock", description="high = track, low = hold"),
            Pin("vdd", "inout", "power", description="1.2 V supply"),
            Pin("vss", "inout", "ground", description="ground and substrate")]
    return Cell("bootstrap_sh", pins, devs, params=p)


@register("bootstrap_sh")
def bootstrap_sh(p: ShParams = ShParams()) -> Cell:
    """Circuit plus layout (layout drawn from the same devices, issue 7)."""
    from .bootstrap_sh_layout import attach
    return attach(bootstrap_sh_netlist(p), p)
