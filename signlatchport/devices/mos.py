"""Project-drawn SKY130 MOSFET layouts (all seven flavours), from a Device description.

Plan (gate_contact="top"; "bottom" is the same drawing mirrored about y=0):

    b strap (met1) over the body tap strip    <- tap=True, on the source side
    s strap (met1)         (dummy gate contacts under it, tied to s by mcon)
    | S | G | D | G | S |  fingers: vertical poly gates over one shared diffusion,
                           S/D columns of licon/li1/mcon/met1 between them
    gate bar: poly + licon + li1 (+ npc), with the g pad (met1) left of the diffusion
    d strap (met1): drain columns cross over the gate bar on met1

gate_contact="both" adds a second gate bar below the diffusion; the g pin is then a
vertical met1 bar at the left joining both bars, and the s strap/tap move below it.

Columns alternate S, D, S, ... from the left; with `dummies` > 0 extra fingers sit at each
end, their gates and outer columns tied to s (through poly contacts under the s strap), so
they are off. Dummies are listed in the cell netlist (dummy=True, same model and W per
finger as the main device): <name>_DL (left, nf=dummies) and <name>_DR (right) have every
terminal on s (body on b); when nf is odd the main device ends on a drain column, and the
right dummy finger next to it is the separate <name>_DRI with d=d, g=s, s=s.

Magic extracts each finger as its own device (W = W/nf, no nf parameter); netgen merges
parallel fingers. Latch-up: the tap is a strip on one side only, so keep W/nf below about
14 um (LU.2/LU.3, 15 um) or add a guard ring (devices/ring.py) around the device.
"""
from __future__ import annotations

import math
from dataclasses import replace

from .. import rules as R
from ..cells import register
from ..describe import Cell, DescriptionError, Device, Pin, Shape, on_grid
from ..models import model as lookup_model

G = R.GRID

# flavour -> (polarity, thick oxide, extra layers over the device)
FLAVOURS: dict[str, tuple[str, bool, tuple[str, ...]]] = {
    "sky130_fd_pr__nfet_01v8": ("n", False, ()),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", False, ("lvtn",)),
    "sky130_fd_pr__pfet_01v8": ("p", False, ()),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", False, ("lvtn",)),
    "sky130_fd_pr__nfet_03v3_nvt": ("n", True, ("lvtn", "lvid")),
    "sky130_fd_pr__nfet_g5v0d10v5": ("n", True, ()),
    "sky130_fd_pr__pfet_g5v0d10v5": ("p", True, ()),
}

# Layout pitches (um) derived from the rules (names in rules.py).
SD = 2 * R.LICON_GATE_SPACE + R.LICON_SIZE          # S/D region between two gates: 0.28
END = R.DIFF_ENC_LICON_1DIR                         # diff beyond the end licon column
PC_GAP = 0.28        # diff edge to poly-contact licon (licon.14/licon.9 need 0.235; the
#                      extra keeps the gate bar 0.21 (poly.2) from a dummy gate's end-cap)
STRAP = 0.29         # met1 strap / pad width
SDM = R.SDM_ENC_DIFF


def _fl(v: float) -> float:
    """Round down to the 5 nm grid."""
    return round(math.floor(v / G + 1e-6) * G, 4)


def _s(v: float) -> float:
    return round(round(v / G) * G, 4)


def _fill(a: float, b: float, size: float, space: float) -> list[float]:
    """Lower edges of as many `size` cuts at `size+space` pitch as fit in [a, b], centred."""
    n = int(math.floor((b - a - size) / (size + space) + 1e-6)) + 1
    if n < 1:
        return []
    used = n * size + (n - 1) * space
    x0 = a + _fl((b - a - used) / 2)
    return [_s(x0 + i * (size + space)) for i in range(n)]


class _Draw:
    """Collects rectangles; mirror about y=0 when drawing the "bottom" variant."""

    def __init__(self, flip: bool):
        self.flip = flip
        self.shapes: list[Shape] = []

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> tuple:
        if self.flip:
            y0, y1 = -y1, -y0
        r = tuple(_s(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        self.shapes.append(Shape.rect(layer, *r))
        return r


def _cuts_rect(d: _Draw, layer: str, x0: float, y0: float, x1: float, y1: float,
               size: float, space: float) -> None:
    """An array of square cuts filling [x0,x1]x[y0,y1] (cut edges inside the box)."""
    for y in _fill(y0, y1, size, space):
        for x in _fill(x0, x1, size, space):
            d.rect(layer, x, y, x + size, y + size)


def mos(device: Device, gate_contact: str = "top", dummies: int = 0, tap: bool = True,
        name: str | None = None) -> Cell:
    """Layout + netlist Cell of one MOSFET (W total, W/nf per finger, shared diffusion).

    The layout starts at (0, 0) (boundary = bbox of all shapes, wells included).
    Pins d, g, s, b are met1 rects (b has no rect when tap=False: the parent must supply a
    tap or guard ring). Terminal nets of `device` are ignored: the cell's nets are d/g/s/b."""
    cname = name or device.name
    where = f"mos cell {cname}"
    if device.model not in FLAVOURS:
        raise DescriptionError(f"{where}: model {device.model} has no MOS layout "
                               f"(known: {', '.join(sorted(FLAVOURS))})")
    if gate_contact not in ("top", "bottom", "both"):
        raise DescriptionError(f"{where}: gate_contact='{gate_contact}' not top/bottom/both")
    if dummies < 0:
        raise DescriptionError(f"{where}: dummies={dummies} must be >= 0")
    if dummies and gate_contact == "both":
        raise DescriptionError(f"{where}: dummies need a free side for their gate ties; "
                               f"use gate_contact='top' or 'bottom'")
    if device.mult != 1:
        raise DescriptionError(f"{where}: mult={device.mult}: draw copies as separate cells")
    pol, mv, extra = FLAVOURS[device.model]
    nf, L = device.nf, device.l
    wf = _s(device.w / nf)
    if not on_grid(device.w / nf):
        raise DescriptionError(f"{where}: W/nf = {device.w}/{nf} = {device.w / nf:.5f} um "
                               f"is off the 5 nm grid")
    if mv and L < R.MV_GATE_L_MIN - 1e-9:
        raise DescriptionError(f"{where}: L={L} below thick-oxide minimum {R.MV_GATE_L_MIN} (poly.13)")
    if device.model.endswith("pfet_01v8_lvt") and L < R.PFET_LVT_L_MIN - 1e-9:
        raise DescriptionError(f"{where}: L={L} below {R.PFET_LVT_L_MIN} (poly.1b)")

    d = _Draw(flip=gate_contact == "bottom")
    nt = nf + 2 * dummies                 # gates drawn
    pitch = _s(L + SD)
    cx0 = END + R.LICON_SIZE / 2
    cx = [_s(cx0 + i * pitch) for i in range(nt + 1)]       # S/D column centres
    gx = [_s(c + R.LICON_SIZE / 2 + R.LICON_GATE_SPACE) for c in cx[:-1]]  # gate left edges
    dx1 = _s(cx[-1] + R.LICON_SIZE / 2 + END)

    # nets of the S/D columns and of the gates
    def col_net(j: int) -> str:
        k = j - dummies
        if k < 0 or k > nf:
            return "s"
        return "s" if k % 2 == 0 else "d"
    nets = [col_net(j) for j in range(nt + 1)]
    real = range(dummies, dummies + nf)

    # --- diffusion, gates ------------------------------------------------------------
    d.rect("diff", 0, 0, dx1, wf)
    both = gate_contact == "both"
    top_row = (_s(wf + PC_GAP), _s(wf + PC_GAP + R.LICON_SIZE))   # poly-contact rows
    bot_row = (_s(-PC_GAP - R.LICON_SIZE), _s(-PC_GAP))
    pe = R.POLY_ENC_LICON
    for i in range(nt):
        is_real = i in real
        top = top_row[1] + pe if is_real else wf + R.POLY_EXT_GATE
        bot = bot_row[0] - pe if (both or not is_real) else -R.POLY_EXT_GATE
        d.rect("poly", gx[i], bot, gx[i] + L, top)

    def gate_bar(gates: list[int], row: tuple[float, float]) -> tuple[float, float]:
        """Poly bar + licons + npc joining `gates` at licon row `row`; returns the x range
        a li1 bar over it must cover (end licons plus li.5)."""
        a, b = gx[gates[0]], gx[gates[-1]] + L
        ext = max(0.0, _s((R.LICON_SIZE + 2 * R.POLY_ENC_LICON_1DIR - (b - a)) / 2))
        a, b = _s(a - ext), _s(b + ext)
        lo, hi = row
        d.rect("poly", a, lo - pe, b, hi + pe)
        xs = _fill(a + R.POLY_ENC_LICON_1DIR, b - R.POLY_ENC_LICON_1DIR, R.LICON_SIZE, R.LICON_SPACE)
        for x in xs:
            d.rect("licon1", x, lo, x + R.LICON_SIZE, hi)
        n = R.NPC_ENC_PLICON
        d.rect("npc", min(a, xs[0] - n), lo - n, max(b, xs[-1] + R.LICON_SIZE + n), hi + n)
        return _s(xs[0] - R.LI_ENC_LICON_1DIR), _s(xs[-1] + R.LICON_SIZE + R.LI_ENC_LICON_1DIR)

    # --- S/D columns ---------------------------------------------------------------------
    lic = _fill(R.DIFF_ENC_LICON_1DIR, wf - R.DIFF_ENC_LICON_1DIR, R.LICON_SIZE, R.LICON_SPACE)
    li_lo, li_hi = lic[0] - R.LI_ENC_LICON_1DIR, lic[-1] + R.LICON_SIZE + R.LI_ENC_LICON_1DIR
    grow = max(0.0, _s((R.LI_AREA_MIN / R.LICON_SIZE - (li_hi - li_lo)) / 2 + G))
    li_lo, li_hi = _s(li_lo - grow), _s(li_hi + grow)
    mc = _fill(li_lo, li_hi, R.MCON_SIZE, R.MCON_SPACE)
    m_lo, m_hi = mc[0] - R.M1_ENC_MCON_1DIR, mc[-1] + R.MCON_SIZE + R.M1_ENC_MCON_1DIR
    hw = R.LICON_SIZE / 2
    mw = hw + R.M1_ENC_MCON

    # --- vertical plan: g pads (met1) on the licon rows, straps outside them ----------------
    pad = R.M1_ENC_MCON_1DIR
    d_lo = _s(max(top_row[1] + pad, m_hi) + R.M1_SPACE)
    d_hi = _s(d_lo + STRAP)
    if both:
        s_hi = _s(bot_row[0] - pad - R.M1_SPACE)
    else:
        s_hi = _s(min(bot_row[1] + R.M1_ENC_MCON, m_lo - R.M1_SPACE))
    s_lo = _s(min(s_hi - STRAP, bot_row[0] - R.M1_ENC_MCON))

    for j, c in enumerate(cx):
        d.rect("li1", c - hw, li_lo, c + hw, li_hi)
        for y in lic:
            d.rect("licon1", c - hw, y, c + hw, y + R.LICON_SIZE)
        for y in mc:
            d.rect("mcon", c - hw, y, c + hw, y + R.MCON_SIZE)
        lo, hi = (s_lo, m_hi) if nets[j] == "s" else (m_lo, d_hi)
        d.rect("met1", c - mw, lo, c + mw, hi)

    # gate bar(s); the g pad sits left of the diffusion on the li1 bar
    pad_x1 = _s(cx[0] - mw - R.M1_SPACE)
    pad_x0 = _s(pad_x1 - STRAP)
    mx = _s(pad_x0 + (STRAP - R.MCON_SIZE) / 2)
    for row in ((top_row, bot_row) if both else (top_row,)):
        _, b = gate_bar(list(real), row)
        d.rect("li1", mx, row[0], b, row[1])
        d.rect("mcon", mx, row[0], mx + R.MCON_SIZE, row[1])
    g_lo = (bot_row[0] if both else top_row[0]) - pad
    g_rect = d.rect("met1", pad_x0, g_lo, pad_x1, top_row[1] + pad)

    # dummy gate ties: poly bar + licon + li1 + mcon under the s strap
    for grp in ([list(range(dummies)), list(range(nf + dummies, nt))] if dummies else []):
        a, b = gate_bar(grp, bot_row)
        d.rect("li1", a, bot_row[0], b, bot_row[1])
        for x in _fill(a, b, R.MCON_SIZE, R.MCON_SPACE):
            d.rect("mcon", x, bot_row[0], x + R.MCON_SIZE, bot_row[1])

    s_cols = [c for c, n in zip(cx, nets) if n == "s"]
    d_cols = [c for c, n in zip(cx, nets) if n == "d"]
    s_rect = d.rect("met1", s_cols[0] - mw, s_lo, s_cols[-1] + mw, s_hi)
    d_rect = d.rect("met1", d_cols[0] - mw, d_lo, d_cols[-1] + mw, d_hi)

    # --- implants, Vt / oxide layers over the device ---------------------------------------
    sd_impl, tap_impl = ("nsdm", "psdm") if pol == "n" else ("psdm", "nsdm")
    d.rect(sd_impl, -SDM, -SDM, dx1 + SDM, wf + SDM)
    if "lvtn" in extra:
        e = R.LVTN_ENC_GATE
        d.rect("lvtn", -e, -e - R.POLY_EXT_GATE, dx1 + e, wf + e + R.POLY_EXT_GATE)
    if pol == "n" and mv:
        e = R.HVNTM_ENC_NDIFF
        d.rect("hvntm", -e, -e, dx1 + e, wf + e)
    if "lvid" in extra:
        e = R.HVNTM_ENC_NDIFF
        d.rect("lvid", -e, -e, dx1 + e, wf + e)

    # --- body tap strip (source side) ---------------------------------------------------------
    x_lo, x_hi = pad_x0, max(dx1, d_rect[2], s_rect[2])
    b_rect = None
    tap_box = None
    if tap:
        half = R.LICON_SIZE / 2 + R.TAP_ENC_LICON_1DIR          # tap half height
        sp = R.MV_NDIFF_PTAP_SPACE if mv else R.DIFF_SPACE
        c = min(s_lo - R.M1_SPACE - STRAP / 2, -sp - half)
        if dummies or both:   # poly contacts below the diffusion: licon.9/14, poly.5, and
            #                   keep the tap implant (0.125 beyond the tap) off that poly
            c = min(c, bot_row[0] - R.PLICON_PDIFF_SPACE - half,
                    bot_row[0] - pe - max(R.POLY_TAP_SPACE, SDM) - half)
        c = _fl(c)
        t0, t1 = _s(c - half), _s(c + half)
        d.rect("tap", x_lo, t0, x_hi, t1)
        d.rect(tap_impl, x_lo - SDM, t0 - SDM, x_hi + SDM, t1 + SDM)
        lo, hi = _s(c - R.LICON_SIZE / 2), _s(c + R.LICON_SIZE / 2)
        xs = _fill(x_lo + R.TAP_ENC_LICON_1DIR, x_hi - R.TAP_ENC_LICON_1DIR, R.LICON_SIZE, R.LICON_SPACE)
        for x in xs:
            d.rect("licon1", x, lo, x + R.LICON_SIZE, hi)
        la, lb = xs[0] - R.LI_ENC_LICON_1DIR, xs[-1] + R.LICON_SIZE + R.LI_ENC_LICON_1DIR
        d.rect("li1", la, lo, lb, hi)
        for x in _fill(la, lb, R.MCON_SIZE, R.MCON_SPACE):
            d.rect("mcon", x, lo, x + R.MCON_SIZE, hi)
        b_rect = d.rect("met1", x_lo, c - STRAP / 2, x_hi, c + STRAP / 2)
        tap_box = (x_lo, t0, x_hi, t1)

    # --- wells and thick oxide --------------------------------------------------------------
    well = None
    if pol == "p":
        e = R.NWELL_ENC_MV_PDIFF if mv else R.NWELL_ENC_PDIFF
        et = R.NWELL_ENC_MV_NTAP if mv else R.NWELL_ENC_NTAP
        boxes = [(-e, -e, dx1 + e, wf + e)]
        if tap_box:
            boxes.append((tap_box[0] - et, tap_box[1] - et, tap_box[2] + et, tap_box[3] + et))
        well = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))
        d.rect("nwell", *well)
    if mv:
        e = R.HVI_ENC_DIFF
        boxes = [(-e, -e, dx1 + e, wf + e)]
        if tap_box:
            boxes.append((tap_box[0] - e, tap_box[1] - e, tap_box[2] + e, tap_box[3] + e))
        if well:
            boxes.append(well)
        d.rect("hvi", min(b[0] for b in boxes), min(b[1] for b in boxes),
               max(b[2] for b in boxes), max(b[3] for b in boxes))

    # --- netlist, pins, boundary ------------------------------------------------------------
    devs = [Device(device.name, device.model, {"d": "d", "g": "g", "s": "s", "b": "b"},
                   w=device.w, l=L, nf=nf)]
    if dummies:  # dummy fingers: every terminal on s, except the right inner one (see top)
        tie = {"g": "s", "s": "s", "b": "b"}
        right_d = nets[dummies + nf] == "d"
        n_sss = {"_DL": dummies, "_DR": dummies - 1 if right_d else dummies}
        if right_d:
            devs.append(Device(f"{device.name}_DRI", device.model, {"d": "d", **tie},
                               w=wf, l=L, nf=1, dummy=True))
        for suffix, n in n_sss.items():
            if n:
                devs.append(Device(f"{device.name}{suffix}", device.model, {"d": "s", **tie},
                                   w=_s(wf * n), l=L, nf=n, dummy=True))
    body_use = "ground" if pol == "n" else "power"
    pins = [Pin("d", "inout", "signal", "met1", d_rect, "drain"),
            Pin("g", "input", "signal", "met1", g_rect, "gate"),
            Pin("s", "inout", "signal", "met1", s_rect, "source"),
            Pin("b", "inout", body_use, "met1", b_rect, "body (tap)")]
    return to_origin(Cell(cname, pins, devices=devs, shapes=d.shapes,
                          params={"gate_contact": gate_contact, "dummies": dummies, "tap": tap}))


def to_origin(cell: Cell) -> Cell:
    """Set the boundary to the bbox of all shapes and move the layout so that it starts at
    (0, 0) (shapes and pin rects shift together)."""
    pts = [p for s in cell.shapes for p in s.points]
    x0, y0 = min(p[0] for p in pts), min(p[1] for p in pts)
    x1, y1 = max(p[0] for p in pts), max(p[1] for p in pts)
    shapes = [Shape(s.layer, tuple((_s(x - x0), _s(y - y0)) for x, y in s.points))
              for s in cell.shapes]
    pins = [replace(p, rect=None if p.rect is None else
                    (_s(p.rect[0] - x0), _s(p.rect[1] - y0), _s(p.rect[2] - x0), _s(p.rect[3] - y0)))
            for p in cell.pins]
    return Cell(cell.name, pins, devices=list(cell.devices), placements=list(cell.placements),
                shapes=shapes, labels=list(cell.labels), boundary=(0.0, 0.0, _s(x1 - x0), _s(y1 - y0)),
                params=cell.params)


# ---- registered examples, one per flavour (named like the short kit name) -----------------

def _example(short: str, w: float, l: float, nf: int) -> Cell:
    m = lookup_model(short)
    dev = Device("M1", m.name, {"d": "d", "g": "g", "s": "s", "b": "b"}, w=w, l=l, nf=nf)
    return mos(dev, name=short)


for _short, _w, _l, _nf in (("nfet_01v8", 2.0, 0.15, 2), ("nfet_01v8_lvt", 2.0, 0.15, 2),
                            ("pfet_01v8", 2.0, 0.15, 2), ("pfet_01v8_lvt", 2.0, 0.35, 2),
                            ("nfet_03v3_nvt", 2.0, 0.5, 2), ("nfet_g5v0d10v5", 2.0, 0.5, 2),
                            ("pfet_g5v0d10v5", 2.0, 0.5, 2)):
    register(_short)(lambda s=_short, w=_w, l=_l, n=_nf: _example(s, w, l, n))
