"""Static CMOS gates drawn by the project (no kit standard cell): each gate is a list of kit MOS
devices (one finger each) named <gate>_<role>, with its pull-down and pull-up networks.

    inv(a)            y = a'
    nor2(a, b)        y = (a + b)'
    nand2(a, b)       y = (a b)'
    aoi21(a, b, c)    y = (a b + c)'
    aoi22(a, b, c, d) y = (a b + c d)'
    oai21(a, b, c)    y = ((a + b) c)'

Internal series nodes are named <gate>_x (pull-down) and <gate>_y (pull-up). Sizes come from a
GateSizes object (one per block), so the netlist and the layout read the same numbers.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..describe import Device, check_params
from ..models import model

NMOS = "nfet_01v8"
PLVT = "pfet_01v8_lvt"


@dataclass(frozen=True)
class GateSizes:
    """Device sizes of the logic gates (um)."""
    # NMOS nfet_01v8 at the minimum: the gates drive a few fF (next gate, 5 fF output load);
    # the same flavour and L as the latch's output inverter NMOS.
    w_n: float = 0.42
    l_n: float = 0.15
    # PMOS pfet_01v8_lvt: the regular pfet_01v8 has |Vt| ~ 0.8 to 1 V (ss -40 C) and barely
    # conducts at 1.2 V (strongarm.py, the output inverter note); lvt needs L >= 0.35 (poly.1b).
    # 2x the NMOS width for roughly balanced edges at L 0.35.
    w_p: float = 0.84
    l_p: float = 0.35
    n_model: str = NMOS
    p_model: str = PLVT

    def __post_init__(self):
        check_params(self, lambda: {"w_n": model(self.n_model).min_w, "l_n": model(self.n_model).min_l,
                                    "w_p": model(self.p_model).min_w, "l_p": model(self.p_model).min_l})


def _n(s: GateSizes, name: str, d: str, g: str, src: str) -> Device:
    return Device(name, s.n_model, {"d": d, "g": g, "s": src, "b": "vss"}, w=s.w_n, l=s.l_n)


def _p(s: GateSizes, name: str, d: str, g: str, src: str) -> Device:
    return Device(name, s.p_model, {"d": d, "g": g, "s": src, "b": "vdd"}, w=s.w_p, l=s.l_p)


def inv(s: GateSizes, g: str, a: str, y: str) -> list[Device]:
    return [_n(s, f"{g}_NA", y, a, "vss"), _p(s, f"{g}_PA", y, a, "vdd")]


def nor2(s: GateSizes, g: str, a: str, b: str, y: str) -> list[Device]:
    x = f"{g}_y"
    return [_n(s, f"{g}_NA", y, a, "vss"), _n(s, f"{g}_NB", y, b, "vss"),
            _p(s, f"{g}_PA", x, a, "vdd"), _p(s, f"{g}_PB", y, b, x)]


def nand2(s: GateSizes, g: str, a: str, b: str, y: str) -> list[Device]:
    x = f"{g}_x"
    return [_n(s, f"{g}_NA", y, a, x), _n(s, f"{g}_NB", x, b, "vss"),
            _p(s, f"{g}_PA", y, a, "vdd"), _p(s, f"{g}_PB", y, b, "vdd")]


def aoi21(s: GateSizes, g: str, a: str, b: str, c: str, y: str) -> list[Device]:
    x, z = f"{g}_x", f"{g}_y"
    return [_n(s, f"{g}_NA", y, a, x), _n(s, f"{g}_NB", x, b, "vss"), _n(s, f"{g}_NC", y, c, "vss"),
            _p(s, f"{g}_PA", z, a, "vdd"), _p(s, f"{g}_PB", z, b, "vdd"), _p(s, f"{g}_PC", y, c, z)]


def aoi22(s: GateSizes, g: str, a: str, b: str, c: str, d: str, y: str) -> list[Device]:
    x1, x2, z = f"{g}_x", f"{g}_x2", f"{g}_y"
    return [_n(s, f"{g}_NA", y, a, x1), _n(s, f"{g}_NB", x1, b, "vss"),
            _n(s, f"{g}_NC", y, c, x2), _n(s, f"{g}_ND", x2, d, "vss"),
            _p(s, f"{g}_PA", z, a, "vdd"), _p(s, f"{g}_PB", z, b, "vdd"),
            _p(s, f"{g}_PC", y, c, z), _p(s, f"{g}_PD", y, d, z)]


def oai21(s: GateSizes, g: str, a: str, b: str, c: str, y: str) -> list[Device]:
    x, z = f"{g}_x", f"{g}_y"
    return [_n(s, f"{g}_NA", x, a, "vss"), _n(s, f"{g}_NB", x, b, "vss"), _n(s, f"{g}_NC", y, c, x),
            _p(s, f"{g}_PA", z, a, "vdd"), _p(s, f"{g}_PB", y, b, z), _p(s, f"{g}_PC", y, c, "vdd")]


def truth(kind: str, *ins: bool) -> bool:
    """The logic function of a gate kind (for the tests and the behavioural model)."""
    f = {"inv": lambda a: not a, "nor2": lambda a, b: not (a or b), "nand2": lambda a, b: not (a and b),
         "aoi21": lambda a, b, c: not (a and b or c), "aoi22": lambda a, b, c, d: not (a and b or c and d),
         "oai21": lambda a, b, c: not ((a or b) and c)}
    return f[kind](*ins)


KINDS = {"inv": inv, "nor2": nor2, "nand2": nand2, "aoi21": aoi21, "aoi22": aoi22, "oai21": oai21}
