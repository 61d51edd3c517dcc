"""MIM capacitor sky130_fd_pr__cap_mim_m3_1 drawn by the project (no kit cell copied).

Terminals: c0 = top plate (capm, contacted by via3 to met4), c1 = bottom plate (met3). This is
the order of Magic's `device csubcircuit sky130_fd_pr__cap_mim_m3_1 *mimcap *m3 w=w l=l` in
sky130A.tech (first terminal on the capm node). Device W (x) and L (y) are the capm size in um.

Layout (origin at the lower-left of met3):
  met3  bottom plate: capm grown by CAPM_M3_ENC, plus a strip of C1_TAB_UM on the left that
        carries the c1 pin outside the capm (so the label sits on plain met3).
  capm  W x L.
  via3  array inside capm, enclosure CAPM_VIA3_ENC (capm.4), 0.2 um cuts at 0.2 um space.
  met4  covers capm exactly (>= 0.065 um over every via3, m4.3); c0 pin is the whole met4.
"""
from __future__ import annotations

from ..cells import register_examples
from ..describe import Cell, Device, DescriptionError, Pin, Shape, snap

MODEL = "sky130_fd_pr__cap_mim_m3_1"
CAPM_MIN_UM = 1.0        # capm.1: min capm width
CAPM_M3_ENC = 0.14       # capm.3: min met3 enclosure of capm
CAPM_VIA3_ENC = 0.14     # capm.4: min capm enclosure of via3
VIA3_UM = 0.2            # via3.1: via3 size (exact)
VIA3_SPACE = 0.2         # via3.2: min via3 spacing
M3_CAPM_SPACE = 0.5      # capm.11: capm to met3 not over capm (for the pin tab clearance)
C1_TAB_UM = 1.0          # width of the plain-met3 strip that carries the c1 pin


def _via_array(x0: float, y0: float, x1: float, y1: float) -> list[Shape]:
    """Centred via3 array filling [x0,x1]x[y0,y1] (um)."""
    pitch = VIA3_UM + VIA3_SPACE
    nx = int((x1 - x0 - VIA3_UM) / pitch + 1e-9) + 1
    ny = int((y1 - y0 - VIA3_UM) / pitch + 1e-9) + 1
    ox = snap(x0 + (x1 - x0 - (nx - 1) * pitch - VIA3_UM) / 2)
    oy = snap(y0 + (y1 - y0 - (ny - 1) * pitch - VIA3_UM) / 2)
    return [Shape.rect("via3", snap(ox + i * pitch), snap(oy + j * pitch),
                       snap(ox + i * pitch + VIA3_UM), snap(oy + j * pitch + VIA3_UM))
            for i in range(nx) for j in range(ny)]


def mim_cap(device: Device, name: str | None = None) -> Cell:
    """A Cell holding one cap_mim_m3_1 with layout; pins c0 (met4) and c1 (met3).

    The cell's pins are the device's nets (device.terminals['c0'/'c1'])."""
    if device.model != MODEL:
        raise DescriptionError(f"mim_cap: device {device.name} is {device.model}, not {MODEL}")
    if device.mult != 1:
        raise DescriptionError(f"mim_cap: device {device.name}: mult={device.mult}; draw copies instead")
    w, l = device.w, device.l
    if min(w, l) < CAPM_MIN_UM - 1e-9:
        raise DescriptionError(f"mim_cap: device {device.name}: W={w} L={l} um below capm.1 "
                               f"minimum {CAPM_MIN_UM} um")
    cx0 = snap(C1_TAB_UM + M3_CAPM_SPACE)            # capm lower-left
    cy0 = CAPM_M3_ENC
    cx1, cy1 = snap(cx0 + w), snap(cy0 + l)
    m3 = (0.0, 0.0, snap(cx1 + CAPM_M3_ENC), snap(cy1 + CAPM_M3_ENC))
    shapes = [Shape.rect("met3", *m3), Shape.rect("capm", cx0, cy0, cx1, cy1),
              Shape.rect("met4", cx0, cy0, cx1, cy1)]
    shapes += _via_array(cx0 + CAPM_VIA3_ENC, cy0 + CAPM_VIA3_ENC,
                         cx1 - CAPM_VIA3_ENC, cy1 - CAPM_VIA3_ENC)
    n0, n1 = device.terminals["c0"], device.terminals["c1"]
    pins = [Pin(n0, "inout", "analog", "met4", (cx0, cy0, cx1, cy1), "top plate (capm/met4)"),
            Pin(n1, "inout", "analog", "met3", (0.0, 0.0, C1_TAB_UM, m3[3]), "bottom plate (met3)")]
    return Cell(name or cell_name(w, l), pins, devices=[device], shapes=shapes, boundary=m3)


def cell_name(w: float, l: float) -> str:
    return f"cap_mim_m3_1_w{w:g}_l{l:g}".replace(".", "p")


def make(w: float, l: float, name: str | None = None) -> Cell:
    """A stand-alone capacitor cell with pins c0, c1."""
    return mim_cap(Device("C0", MODEL, {"c0": "c0", "c1": "c1"}, w=w, l=l), name)


# Size sweep examples: minimum, medium, large (um).
EXAMPLES = {"cap_mim_m3_1": (2.0, 2.0), "cap_mim_m3_1_min": (1.0, 1.0),
            "cap_mim_m3_1_med": (5.0, 3.0), "cap_mim_m3_1_large": (20.0, 20.0)}

register_examples(EXAMPLES, make)
