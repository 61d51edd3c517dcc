"""P+ poly precision resistor sky130_fd_pr__res_xhigh_po drawn by the project (no kit cell copied).

Terminals r0 (bottom head), r1 (top head), sub (p-tap beside the body). W is the poly width (x),
L the poly.res (66/13) length (y) between the two contact heads, both in um.

Geometry follows how Magic's sky130A.tech reads it back:
  uhrpoly = urpm & poly.res & poly & npc, minus the contact region xpc (poly outside poly.res,
  grown 0.08 into it). So Magic measures L - 0.16 and adds 0.16 back (`l=l+0.16`): the extracted
  L equals the drawn poly.res length. Each head is poly 2.08 um long holding licon slots
  0.19 x 2.0 um (licon.1b/1c) that touch the poly.res edge; xpc is then 2.16 um long (Magic
  rule "poly contact extends poly resistor by 2.16"). li1 covers the xpc region, mcon to met1.
  urpm = poly grown 0.2 (at least 1.27 wide, urpm.1a), psdm = poly + 0.11, npc = poly + 0.095
  (the sizes Magic itself writes for this device).
Magic names the extracted device by width bin (see magic_name).
"""
from __future__ import annotations

import math

from ..cells import register_examples
from ..describe import Cell, Device, DescriptionError, Pin, Shape, snap

MODEL = "sky130_fd_pr__res_xhigh_po"
W_MIN_UM = 0.35
BINS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)   # kit widths with their own Magic device name
HEAD_UM = 2.08          # poly beyond poly.res at each end (licon 2.0 + 0.08 poly enclosure)
LICON_W, LICON_L = 0.19, 2.0   # licon.1b / licon.1c: precision-resistor contact slot
LICON_SEP = 0.52        # slot spacing (Magic's choice; licon.2b min is 0.35)
POLY_LICON_ENC = 0.08   # poly (xpc) enclosure of the slot
LI_EXT = 0.08           # li1 over the slot ends (li.5), = Magic xpc extent
MCON, MCON_SPACE = 0.17, 0.19   # ct.1, ct.2
M1_MCON_ENC = 0.06      # m1.5: met1 enclosure of mcon on two adjacent edges
URPM_GROW, URPM_MIN = 0.2, 1.27   # urpm over poly; urpm.1a min width
PSDM_GROW, NPC_GROW = 0.11, 0.095
TAP_UM = 0.41           # p-tap square: licon 0.17 + 2 x 0.12 enclosure
TAP_PSDM_ENC = 0.125    # psd.5a
RES_DIFF_SPACE = 0.48   # poly.9: poly resistor to diffusion/tap
PSDM_SPACE = 0.38       # psd.2: psdm spacing (resistor psdm to tap psdm)
L_MIN_UM = 0.51         # Magic "uhrpoly width >= 0.35" on the body L - 0.16 (kit model min is 0.5)


def magic_name(device: Device) -> str:
    """The model name Magic's extraction gives this resistor (binned kit widths get a suffix),
    e.g. W=0.35 -> sky130_fd_pr__res_xhigh_po_0p35; other widths keep the generic name."""
    for b in BINS_UM:
        if abs(device.w - b) < 0.005:
            return f"{MODEL}_{b:.2f}".replace(".", "p")
    return MODEL


def _slots(x0: float, x1: float, size: float, sep: float, margin: float) -> list[float]:
    """Left edges of a centred row of cuts of `size` at spacing `sep` inside [x0+margin, x1-margin]."""
    span = x1 - x0 - 2 * margin
    n = max(1, int((span + sep) / (size + sep) + 1e-9))
    start = x0 + (x1 - x0 - (n * size + (n - 1) * sep)) / 2
    return [snap(start + i * (size + sep)) for i in range(n)]


def _head(px0: float, px1: float, y0: float, y1: float, ly0: float, ly1: float) -> list[Shape]:
    """Contact head on poly [px0,px1]x[y0,y1] with licon slots in [ly0,ly1]: licon, li1, mcon, met1."""
    s = [Shape.rect("licon1", x, ly0, snap(x + LICON_W), ly1)
         for x in _slots(px0, px1, LICON_W, LICON_SEP, POLY_LICON_ENC)]
    s.append(Shape.rect("li1", px0, snap(ly0 - LI_EXT), px1, snap(ly1 + LI_EXT)))
    s.append(Shape.rect("met1", px0, y0, px1, y1))
    for x in _slots(px0, px1, MCON, MCON_SPACE, M1_MCON_ENC):
        for y in _slots(y0, y1, MCON, MCON_SPACE, M1_MCON_ENC):
            s.append(Shape.rect("mcon", x, y, snap(x + MCON), snap(y + MCON)))
    return s


def xhigh_po(device: Device, name: str | None = None, tap: bool = True) -> Cell:
    """A Cell holding one res_xhigh_po with layout; pins r0, r1 on met1 and sub on a p-tap (met1).

    The cell's pins are the device's nets (device.terminals). tap=False: no p-tap of its own
    (an array in a guard ring: the sub pin then has no shape, the parent ties the substrate)."""
    if device.model != MODEL:
        raise DescriptionError(f"xhigh_po: device {device.name} is {device.model}, not {MODEL}")
    if device.mult != 1:
        raise DescriptionError(f"xhigh_po: device {device.name}: mult={device.mult}; draw copies instead")
    w, l = device.w, device.l
    if w < W_MIN_UM - 1e-9:
        raise DescriptionError(f"xhigh_po: device {device.name}: W={w} um below {W_MIN_UM} um")
    urpm_x = snap(math.ceil(max(URPM_GROW, (URPM_MIN - w) / 2) / 0.005) * 0.005)
    if l < L_MIN_UM - 1e-9:
        raise DescriptionError(f"xhigh_po: device {device.name}: L={l} um below {L_MIN_UM} um "
                               f"(Magic reads the body as L - 0.16 and needs >= 0.35)")
    gap = snap(max(RES_DIFF_SPACE, urpm_x + 0.3,        # tap edge to poly edge
                   PSDM_SPACE + PSDM_GROW + TAP_PSDM_ENC))
    tx0 = TAP_PSDM_ENC                                     # tap at the left, bottom-aligned
    px0 = snap(tx0 + TAP_UM + gap) if tap else urpm_x
    px1 = snap(px0 + w)
    yb = snap(max(URPM_GROW, (URPM_MIN - (l + 2 * HEAD_UM)) / 2) + 0.0)  # poly bottom
    yr0 = snap(yb + HEAD_UM)          # poly.res bottom
    yr1 = snap(yr0 + l)               # poly.res top
    yt = snap(yr1 + HEAD_UM)          # poly top
    s = [Shape.rect("poly", px0, yb, px1, yt), Shape.rect("poly.res", px0, yr0, px1, yr1),
         Shape.rect("urpm", px0 - urpm_x, yb - URPM_GROW, px1 + urpm_x, yt + URPM_GROW),
         Shape.rect("psdm", px0 - PSDM_GROW, yb - PSDM_GROW, px1 + PSDM_GROW, yt + PSDM_GROW),
         Shape.rect("npc", px0 - NPC_GROW, yb - NPC_GROW, px1 + NPC_GROW, yt + NPC_GROW)]
    s += _head(px0, px1, yb, yr0, snap(yr0 - LICON_L), yr0)
    s += _head(px0, px1, yr1, yt, yr1, snap(yr1 + LICON_L))
    t = device.terminals
    if not tap:
        pins = [Pin(t["r0"], "inout", "analog", "met1", (px0, yb, px1, yr0), "resistor end r0"),
                Pin(t["r1"], "inout", "analog", "met1", (px0, yr1, px1, yt), "resistor end r1"),
                Pin(t["sub"], "inout", "ground", description="substrate (no tap of its own)")]
        return Cell(name or cell_name(w, l), pins, devices=[device], shapes=s,
                    boundary=(0.0, 0.0, snap(px1 + urpm_x), snap(yt + URPM_GROW)))
    # p-tap for the sub terminal
    ty0 = yb
    tap = (tx0, ty0, snap(tx0 + TAP_UM), snap(ty0 + TAP_UM))
    c = snap((TAP_UM - MCON) / 2)
    s += [Shape.rect("tap", *tap),
          Shape.rect("psdm", tx0 - TAP_PSDM_ENC, ty0 - TAP_PSDM_ENC,
                     tap[2] + TAP_PSDM_ENC, tap[3] + TAP_PSDM_ENC),
          Shape.rect("licon1", snap(tx0 + c), snap(ty0 + c), snap(tx0 + c + MCON), snap(ty0 + c + MCON)),
          Shape.rect("li1", *tap), Shape.rect("mcon", snap(tx0 + c), snap(ty0 + c),
                                              snap(tx0 + c + MCON), snap(ty0 + c + MCON)),
          Shape.rect("met1", *tap)]
    t = device.terminals
    pins = [Pin(t["r0"], "inout", "analog", "met1", (px0, yb, px1, yr0), "resistor end r0"),
            Pin(t["r1"], "inout", "analog", "met1", (px0, yr1, px1, yt), "resistor end r1"),
            Pin(t["sub"], "inout", "ground", "met1", tap, "substrate tap")]
    boundary = (0.0, 0.0, snap(px1 + urpm_x), snap(yt + URPM_GROW))
    return Cell(name or cell_name(w, l), pins, devices=[device], shapes=s, boundary=boundary)


def cell_name(w: float, l: float) -> str:
    return f"res_xhigh_po_w{w:g}_l{l:g}".replace(".", "p")


def make(w: float, l: float, name: str | None = None) -> Cell:
    """A stand-alone resistor cell with pins r0, r1, sub."""
    return xhigh_po(Device("R0", MODEL, {"r0": "r0", "r1": "r1", "sub": "sub"}, w=w, l=l), name)


# Size sweep examples: minimum, medium, large (um).
EXAMPLES = {"res_xhigh_po": (0.35, 2.0), "res_xhigh_po_min": (0.35, 0.51),
            "res_xhigh_po_med": (1.41, 5.0), "res_xhigh_po_large": (5.73, 20.0)}

register_examples(EXAMPLES, make)
