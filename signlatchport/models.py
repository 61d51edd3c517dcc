"""Kit primitives this project draws, named exactly as sky130_fd_pr names them.

Minimum W/L are the kit's device minima (model bins and the difftap/poly rules); the
SPICE writer emits W/L in um without suffix because the combined library sets scale=1u.
"""
from dataclasses import dataclass

PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Model:
    name: str                 # full kit name, e.g. sky130_fd_pr__nfet_01v8_lvt
    kind: str                 # "nmos", "pmos", "cap", "res"
    terminals: tuple[str, ...]
    min_w: float              # um
    min_l: float              # um
    max_vgs: float            # V, safe operating gate-source/drain-source voltage
    note: str = ""


def _mos(short, kind, min_l, vmax, note):
    return Model(PREFIX + short, kind, ("d", "g", "s", "b"), 0.42, min_l, vmax, note)


MODELS: dict[str, Model] = {m.name: m for m in (
    _mos("nfet_01v8", "nmos", 0.15, 1.95, "1.8 V core NMOS"),
    _mos("nfet_01v8_lvt", "nmos", 0.15, 1.95, "1.8 V low-Vt NMOS (lvtn implant)"),
    _mos("pfet_01v8", "pmos", 0.15, 1.95, "1.8 V core PMOS"),
    _mos("pfet_01v8_lvt", "pmos", 0.35, 1.95, "1.8 V low-Vt PMOS; kit minimum L is 0.35"),
    _mos("pfet_01v8_hvt", "pmos", 0.15, 1.95, "1.8 V high-Vt PMOS"),
    _mos("nfet_03v3_nvt", "nmos", 0.5, 3.6, "3.3 V native NMOS (thick oxide, nvt)"),
    _mos("nfet_g5v0d10v5", "nmos", 0.5, 5.5, "5 V gate thick-oxide NMOS"),
    _mos("pfet_g5v0d10v5", "pmos", 0.5, 5.5, "5 V gate thick-oxide PMOS"),
    Model(PREFIX + "cap_mim_m3_1", "cap", ("c0", "c1"), 1.0, 1.0, 5.0, "MIM cap, capm over met3, ~2 fF/um^2"),
    Model(PREFIX + "res_xhigh_po", "res", ("r0", "r1", "sub"), 0.35, 0.51, 5.0,
          "P+ poly precision resistor, ~2 kOhm/sq; min L 0.51: Magic measures the body as L - 0.16 >= 0.35"),
)}


def model(name: str) -> Model:
    """Look up a kit model by full or short name; raises ValueError naming it."""
    full = name if name.startswith(PREFIX) else PREFIX + name
    if full not in MODELS:
        raise ValueError(f"unknown device model '{name}' (known: {', '.join(sorted(MODELS))})")
    return MODELS[full]
