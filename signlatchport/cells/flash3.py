"""3-bit flash tile `flash3` (issue 17, seed 002): resistor ladder, seven StrongARM latches,
one NOR SR latch per latch, and the seed-002 thermometer-to-binary encoder, one cell.

Pins: vin vrefh vrefl clk b2 b1 b0 vdd vss.

    ladder   RL1..RL8 (res_xhigh_po) from vrefl to vrefh: taps vr1..vr7 = vrefl + k LSB;
             dummy resistors RLD_L / RLD_R at the row ends (every terminal on vss)
    latch k  XC<k> = strongarm(latch params): inp = vin, inn = vr<k>, outp = cp<k>, outn = cn<k>
             (outputs reset LOW while clk is low, one rises after the clock edge)
    hold k   SR<k>A = NOR(cn<k>, tb<k>) -> t<k>, SR<k>B = NOR(cp<k>, t<k>) -> tb<k>: the NOR SR
             latch holds T<k> (t<k>, complement tb<k>) while both latch outputs are low, a
             whole clock period from one decision to the next
    encoder  seed 002: B2 = T4, B1 = T6 + T2 T4', B0 = T7 + T5 T6' + T3 T4' + T1 T2', as
             EB2 = INV(tb4); EB1 = OAI21(tb2, t4, tb6) = T6 + T2 T4';
             EP = AOI21(t5, tb6, t7) = (T5 T6' + T7)'; EQ = AOI22(t3, tb4, t1, tb2) =
             (T3 T4' + T1 T2')'; EB0 = NAND2(ep, eq). Complements come free from the SR latches.
    decoupling (optional) CT<k>: MIM cap from vr<k> to vss, c_tap_wl um square (0: none).

The latch is instanced from its own generator (cells/strongarm.py): strongarm(p.latch) for the
drawn tile, strongarm(p.latch, layout=False) for the schematic the benches simulate; no latch
size or shape is copied here. The tile's layout (layout/flash3.py) is built from the same
FlashParams; this module never imports it at load time.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..describe import Cell, Device, Pin, Placement, check_params
from ..models import model
from . import register
from .gates import GateSizes, aoi21, aoi22, inv, nand2, nor2, oai21
from .strongarm import SIZED, StrongArmParams, strongarm

RES = "res_xhigh_po"
MIM = "cap_mim_m3_1"
N_BITS = 3
N_COMP = 2 ** N_BITS - 1


@dataclass(frozen=True)
class FlashParams:
    """Sizes of the tile (um) with their reasons; the latch is the signed-off StrongARM."""
    # Ladder: 8 equal res_xhigh_po (2 kOhm/sq). R per segment = 2 heads (188.2 / (Weff + 1.41)
    # ohm each, kit model) + 2000 (L - 0.0592) / (W - 0.056). Kit mismatch of the body:
    # 4.64 % / sqrt(W L): W and L set the ladder's own DNL/INL spread.
    r_w: float = 2.85          # um, a kit width bin (Magic names it res_xhigh_po_2p85)
    r_l: float = 1.33          # um, ~1 kOhm per segment (seed: 8 x 1 kOhm, 75 uA)
    # Kickback. At the clock edge each latch's 9.5/0.5 um input pair draws its channel charge
    # (~17 fC per input) from both inputs: vin carries seven of them, each tap one. Measured
    # (python -m signlatchport.sim.flash --sweep, tt): on the bare 1 kOhm ladder a tap falls by
    # ~120 mV and T(1) moves by -0.5 LSB (wrong decisions); 1 pF MIM per tap with an ideal vin
    # still +0.43 LSB at T(4); a 4 kOhm ladder does not recover in the 2 ns precharge (+0.5 LSB).
    # What works is to give every latch's inn the impedance its inp sees: the vin driver
    # ([conditions.flash]: 1 kOhm + 500 fF, the S/H hold) is, per latch, 7 kOhm and 71 fF, so
    # each tap reaches its latch through RI<k> (~5.7 kOhm + the ladder's 0.9..2 kOhm) with
    # CT<k> on the latch side: the kick is the same common-mode step on both inputs and cancels.
    # CT 6 x 6 um: INL +0.17..+0.36 LSB (taps kicked less than vin); 5 x 5 um: |INL| <= 0.105,
    # |DNL| <= 0.074 LSB (tt, second decision). No DC current flows in RI: the taps are exact.
    c_tap_wl: float = 5.0      # um, MIM side (~50 fF + fringe)
    ri_w: float = 0.35         # um, minimum width: the most ohms per area
    ri_l: float = 0.8          # um, ~5.7 kOhm (0 = no filter resistor)
    # Hold latches and encoder (both NMOS nfet_01v8_lvt 0.84 um; PMOS 3.36 um in the NOR hold
    # latches, 1.68 um in the encoder). With the minimum gates (nfet_01v8 0.42, pfet_01v8_lvt
    # 0.84) the RC-extracted tile at ss -40 C read codes outside k-1..k (0 / 2, 6 / 4 while
    # bisecting T(2) / T(4) / T(6)): when the second decision flips T<k>, the chain latch
    # output -> t<k> fall -> tb<k> rise (the NOR's series PMOS pair charging tb2/tb4/tb6, which
    # fan out to the encoder: 13 to 17 fF of extracted wire) -> encoder (min nfet_01v8 stacks
    # need the gate near 1 V at ss -40 C) took > 3.2 ns (schematic 1.14 ns): the code was still
    # in transit at the read, 3.9 ns after the edge. The chain must fit in the read time less
    # the 2 ns evaluation phase (a latch may decide at its very end): at ss, extracted, k = 6
    # (the longest): 2.0 ns with 1.68 um hold PMOS (one wrong code left in the bisection, a
    # decision 1.98 ns after the edge), 1.63 to 1.66 ns with 3.36 um (tt 1.26 to 1.30 ns).
    gates: GateSizes = field(default_factory=lambda: GateSizes(w_n=0.84, w_p=1.68,
                                                               n_model="nfet_01v8_lvt"))
    hold: GateSizes = field(default_factory=lambda: GateSizes(w_n=0.84, w_p=3.36,
                                                              n_model="nfet_01v8_lvt"))
    latch: StrongArmParams = SIZED

    def __post_init__(self):
        check_params(self, {"r_w": model(RES).min_w, "r_l": model(RES).min_l,
                            "c_tap_wl": model(MIM).min_w, "ri_w": model(RES).min_w,
                            "ri_l": model(RES).min_l}, zero_ok=("c_tap_wl", "ri_l"))

    def r_segment(self) -> float:
        """Nominal resistance of one ladder segment (ohm, kit tt model equations)."""
        return xhigh_po_ohm(self.r_w, self.r_l)


def xhigh_po_ohm(w: float, l: float) -> float:
    """Nominal res_xhigh_po resistance (ohm) of W x L um, from the kit's tt model equations."""
    weff = w - 0.056
    crowd = 0.0672 * max(0.69 - w, 0.0)
    return 2 * 188.2 / (weff - crowd + 1.41) + 2000.0 * (l - 0.0592) / (weff - crowd)


SHIPPED = FlashParams()


def inn(p: FlashParams, k: int) -> str:
    """The net on latch k's inn: the tap, or the tap filter node when there is a filter R."""
    return f"vi{k}" if p.ri_l else tap(k)


def tap(k: int) -> str:
    """Ladder node k (0 = vrefl, 8 = vrefh)."""
    return {0: "vrefl", N_COMP + 1: "vrefh"}.get(k, f"vr{k}")


def ladder(p: FlashParams) -> list[Device]:
    devs = [Device(f"RL{k}", RES, {"r0": tap(k - 1), "r1": tap(k), "sub": "vss"}, w=p.r_w, l=p.r_l)
            for k in range(1, N_COMP + 2)]
    devs += [Device(f"RLD_{e}", RES, {"r0": "vss", "r1": "vss", "sub": "vss"}, w=p.r_w, l=p.r_l,
                    dummy=True) for e in ("L", "R")]
    if p.ri_l:
        devs += [Device(f"RI{k}", RES, {"r0": tap(k), "r1": inn(p, k), "sub": "vss"}, w=p.ri_w,
                        l=p.ri_l) for k in range(1, N_COMP + 1)]
    if p.c_tap_wl:
        devs += [Device(f"CT{k}", MIM, {"c0": inn(p, k), "c1": "vss"}, w=p.c_tap_wl, l=p.c_tap_wl)
                 for k in range(1, N_COMP + 1)]
    return devs


def hold_latches(s: GateSizes) -> list[Device]:
    out = []
    for k in range(1, N_COMP + 1):
        out += nor2(s, f"SR{k}A", f"cn{k}", f"tb{k}", f"t{k}")
        out += nor2(s, f"SR{k}B", f"cp{k}", f"t{k}", f"tb{k}")
    return out


def encoder(s: GateSizes) -> list[Device]:
    """Seed 002's equations (2)-(4) as static CMOS gates (module docstring)."""
    return (inv(s, "EB2", "tb4", "b2") + oai21(s, "EB1", "tb2", "t4", "tb6", "b1")
            + aoi21(s, "EP", "t5", "tb6", "t7", "ep") + aoi22(s, "EQ", "t3", "tb4", "t1", "tb2", "eq")
            + nand2(s, "EB0", "ep", "eq", "b0"))


PINS = (Pin("vin", "input", "analog", description="analog input, 0.6 to 1.2 V (inp of every latch)"),
        Pin("vrefh", "input", "analog", description="top of the ladder, 1.2 V"),
        Pin("vrefl", "input", "analog", description="bottom of the ladder, 0.6 V"),
        Pin("clk", "input", "clock", description="rising edge = decision; code valid one "
                                                 "decision later, held a whole period"),
        Pin("b2", "output", description="MSB of the binary code"),
        Pin("b1", "output", description="bit 1 of the binary code"),
        Pin("b0", "output", description="LSB of the binary code"),
        Pin("vdd", "inout", "power", description="1.2 V supply"),
        Pin("vss", "inout", "ground", description="ground and substrate"))


def flash3_netlist(p: FlashParams = SHIPPED, latch_cell: Cell | None = None) -> Cell:
    """The tile's netlist: devices of the ladder, hold latches and encoder, and seven instances
    of `latch_cell` (default: the latch's schematic form, what the benches simulate)."""
    lc = latch_cell or strongarm(p.latch, layout=False)
    comps = [Placement(f"C{k}", lc, connections={
        "clk": "clk", "inp": "vin", "inn": inn(p, k), "outp": f"cp{k}", "outn": f"cn{k}",
        "vdd": "vdd", "vss": "vss"}) for k in range(1, N_COMP + 1)]
    devs = ladder(p) + hold_latches(p.hold) + encoder(p.gates)
    return Cell("flash3", list(PINS), devs, placements=comps, params=p)


@register("flash3")
def flash3(p: FlashParams = SHIPPED, layout: bool = True) -> Cell:
    """The tile as drawn (layout/flash3.py), or with layout=False its schematic netlist."""
    if not layout:
        return flash3_netlist(p)
    from ..layout.flash3 import build
    return build(flash3_netlist(p, strongarm(p.latch)), p)


def code_of(thermometer: list[bool]) -> int:
    """Seed 002's encoder on a thermometer code T1..T7 (behavioural reference)."""
    t = [None] + list(thermometer)
    b2 = t[4]
    b1 = t[6] or (t[2] and not t[4])
    b0 = t[7] or (t[5] and not t[6]) or (t[3] and not t[4]) or (t[1] and not t[2])
    return 4 * b2 + 2 * b1 + b0
