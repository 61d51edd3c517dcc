"""StrongARM latch layout, generated from the same StrongArmParams as the netlist.

Floorplan (bottom to top; x = 0 is the axis of symmetry, right half = mirror (MY) of left):

    vss rail = p-tap band (met1, full width); clk, inp, inn pins (met3) at the bottom edge
    row A : DUM | MINP_A MINN_A | MTAIL | MINN_B MINP_B | DUM   drawn flat (island()):
            each |..| is one shared diffusion (ABBA halves share their tail column), dummies
            are own islands tied to vss; xp, xn, tail trunks (met2) run over the diffusion,
            gate bars (poly/li1) above it
    channel: inp inn clk xp|xn lp ln outp|outn trunks (met2), stubs (met1) from both rows
    row B : MOPN MNP [nwell: MOPP MPRE3 MPRE1 MLP | MLN MPRE2 MPRE4 MONP] MNN MONN
            (devices/mos.py cells with gate_contact="bottom": gates/drains face the channel,
            sources face the rail: PMOS straight up, MOPN/MONN to the side bands)
    vdd rail = n-tap band in an nwell strip (full width); outp/outn pins (met3) at the top
    p-tap side bands close the substrate ring between the two rails.

Paired trunks (inp/inn, xp/xn, lp/ln, outp/outn) get the same x extent, so both sides have
the same lengths and layers. Signal pins sit on a 0.46 um grid from the lower-left corner.
Area is dominated by the channel (~7 tracks) and by MTAIL's finger width (nf_tail=1 makes a
W_tail-tall diffusion in row A): see the h12 report.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .. import rules as R
from ..describe import Cell, DescriptionError, Label, Pin, Placement, Rect, Shape
from ..devices.mos import PC_GAP, SD, _fill, mos
from ..devices.ring import RING_WIDTH, guard_ring

G = R.GRID
PIN_GRID = 0.46        # um: signal-pin grid (met2/met3 routing pitch class of the kit)
PIN_PITCH = 2 * PIN_GRID
CELL_GAP = 0.10        # um between neighbouring device boundaries in a row
IN_GAP = 0.35          # um in the input row: a gate stub and the drain stub of the neighbour
#                        pass each other's via1 pads (0.085 + 0.14 + 0.13)
RING_GAP = 0.25        # um between device boundaries and the ring opening
RING_RING = 0.40       # um between the p-tap ring and the n-tap ring (nwell 0.18 + 0.13, implants)
# via1 (0.15): met1/met2 enclosure 0.055 all round, 0.085 on one pair of sides (via.4a/5a, m2.4/5)
V1, V1_E, V1_E1 = 0.15, 0.055, 0.085
# via2 (0.20): met2 enclosure 0.04 / 0.085 one pair (via2.1a/4/4a); met3 enclosure 0.065 (via2.5)
V2, V2_E, V2_E1, V2_M3 = 0.20, 0.04, 0.085, 0.065
TRUNK_W = V2 + 2 * V2_E           # 0.28 met2 trunk width
TRACK = 0.46                      # track pitch: via1 met1 pads (0.32 tall) of adjacent tracks 0.14 apart
M3_W = V2 + 2 * V2_M3             # 0.33 met3 vertical width
STUB_W = 0.17                     # met1 stub width
CH_MARGIN = 0.32                  # row edge to first/last track centre (via1 met1 pad 0.16 + 0.14 + slack)


def _s(v: float) -> float:
    return round(round(v / G) * G, 4)


def _up(v: float, q: float) -> float:
    return round(math.ceil(v / q - 1e-9) * q, 4)


def _xf(orient: str, px: float, py: float, r: Rect) -> Rect:
    """Rect of a sub-cell in parent coordinates (orientations R0, MY, MX)."""
    x0, y0, x1, y1 = r
    if orient == "MY":
        x0, x1 = -x1, -x0
    elif orient == "MX":
        y0, y1 = -y1, -y0
    return (_s(x0 + px), _s(y0 + py), _s(x1 + px), _s(y1 + py))


@dataclass
class Inst:
    name: str          # device name
    cell: Cell
    orient: str
    x: float = 0.0
    y: float = 0.0

    def bbox(self) -> Rect:
        return _xf(self.orient, self.x, self.y, self.cell.boundary)

    def layer_bbox(self, layer: str) -> Rect | None:
        """Bounding box of the sub-cell's shapes on `layer`, in parent coordinates."""
        bbs = [sh.bbox() for sh in self.cell.shapes if sh.layer == layer]
        if not bbs:
            return None
        r = (min(q[0] for q in bbs), min(q[1] for q in bbs), max(q[2] for q in bbs), max(q[3] for q in bbs))
        return _xf(self.orient, self.x, self.y, r)

    def pin(self, p: str) -> Rect:
        return _xf(self.orient, self.x, self.y, self.cell.pin(p).rect)


@dataclass
class _Net:
    """Connections of one net in one channel: x of the stubs/verticals that land on its trunk."""
    xs: list[float] = field(default_factory=list)
    y: float = 0.0


class Builder:
    def __init__(self, cell: Cell, p):
        self.cell, self.p = cell, p
        self.dev = {d.name: d for d in cell.devices}
        self.shapes: list[Shape] = []
        self.tagged: list[tuple[str, Rect, str]] = []   # (layer, rect, net) for the short check
        self.insts: dict[str, Inst] = {}
        self.v1: list[tuple[float, float]] = []             # via1 centres drawn so far

    # ---- drawing primitives -----------------------------------------------------------------
    def rect(self, layer: str, x0, y0, x1, y1, net: str = "") -> Rect:
        r = (_s(min(x0, x1)), _s(min(y0, y1)), _s(max(x0, x1)), _s(max(y0, y1)))
        self.shapes.append(Shape.rect(layer, *r))
        if net:
            self.tagged.append((layer, r, net))
        return r

    def via1(self, x: float, y: float, net: str, m1_long: str = "y", m2_long: str = "x") -> None:
        h = V1 / 2
        self.v1.append((x, y, net))
        self.rect("via", x - h, y - h, x + h, y + h)
        for lay, long in (("met1", m1_long), ("met2", m2_long)):
            ex, ey = (V1_E1, V1_E) if long == "x" else (V1_E, V1_E1)
            self.rect(lay, x - h - ex, y - h - ey, x + h + ex, y + h + ey, net)

    def via2(self, x: float, y: float, net: str) -> None:
        h = V2 / 2
        self.rect("via2", x - h, y - h, x + h, y + h)
        self.rect("met2", x - h - V2_E1, y - h - V2_E, x + h + V2_E1, y + h + V2_E, net)
        self.rect("met3", x - h - V2_M3, y - h - V2_M3, x + h + V2_M3, y + h + V2_M3, net)

    # ---- devices ----------------------------------------------------------------------------
    def mk(self, name: str, orient: str = "R0", gate_contact: str = "bottom") -> Inst:
        if name not in self.dev:
            raise DescriptionError(f"strongarm layout: device {name} missing from the netlist")
        c = mos(self.dev[name], gate_contact=gate_contact, tap=False, name=f"{self.cell.name}_{name}")
        inst = Inst(name, c, orient)
        self.insts[name] = inst
        return inst

    def row(self, left: list[tuple[str, float]], y0: float, gap0: float) -> list[Inst]:
        """Mirrored row of mos cells, boundary bottoms at y0: `left` = (name, gap to the next
        cell towards the axis) from the outside in (R0); the right half is the MY mirror
        (twin names from _twin()). gap0: space between the two innermost cells."""
        out = []
        edge = -gap0 / 2
        for name, gap in reversed(left):
            a = self.mk(name, "R0")
            b = a.cell.boundary
            a.x, a.y = _s(edge - b[2]), _s(y0 - b[1])
            m = self.mk(_twin(name), "MY")
            m.x, m.y = -a.x, a.y
            out += [a, m]
            edge = a.bbox()[0] - gap
        return out

    def band(self, kind: str, x0: float, y0: float, x1: float, y1: float, net: str) -> Rect:
        """A solid tap band (tap, implant, licon, li1, mcon, met1) filling the rectangle;
        contacts along its long axis keep 0.25 um from its ends (abutting bands)."""
        self.rect("tap", x0, y0, x1, y1)
        e = R.SDM_ENC_DIFF
        self.rect("psdm" if kind == "ptap" else "nsdm", x0 - e, y0 - e, x1 + e, y1 + e)
        self.rect("li1", x0, y0, x1, y1)
        r = self.rect("met1", x0, y0, x1, y1, net)
        horiz = (x1 - x0) >= (y1 - y0)
        for cut, size, space in (("licon1", R.LICON_SIZE, R.LICON_SPACE),
                                 ("mcon", R.MCON_SIZE, R.MCON_SPACE)):
            if horiz:
                c0 = _s((y0 + y1 - size) / 2)
                for x in _fill(x0 + 0.25, x1 - 0.25, size, space):
                    self.rect(cut, x, c0, x + size, c0 + size)
            else:
                c0 = _s((x0 + x1 - size) / 2)
                for y in _fill(y0 + 0.25, y1 - 0.25, size, space):
                    self.rect(cut, c0, y, c0 + size, y + size)
        return r

    def island(self, x0: float, yd0: float, wf: float, L: float, ytop: float,
               cols: list[str], gates: list[str]) -> dict:
        """One shared diffusion (n+ ; implants/lvtn drawn by the caller) from x0, bottom yd0,
        finger width wf, gate length L: S/D columns with nets `cols` (contacted licon/li1/
        mcon/met1), vertical gates with nets `gates`, joined per run of equal gate nets by a
        poly bar at licon row y [ytop + PC_GAP, +licon] (li1 over it, one mcon + met1 pad at
        the run centre). Returns column x/met1 rects, gate x, pads (net, rect, gate idx)."""
        n = len(gates)
        if len(cols) != n + 1:
            raise DescriptionError(f"{self.cell.name} layout: island needs {n + 1} columns, got {cols}")
        pitch = _s(L + SD)
        hw = R.LICON_SIZE / 2
        cx = [_s(x0 + R.DIFF_ENC_LICON_1DIR + hw + j * pitch) for j in range(n + 1)]
        gx = [_s(c + hw + R.LICON_GATE_SPACE) for c in cx[:-1]]
        x1 = _s(cx[-1] + hw + R.DIFF_ENC_LICON_1DIR)
        yd1 = _s(yd0 + wf)
        self.rect("diff", x0, yd0, x1, yd1)
        yb0 = _s(ytop + PC_GAP)
        yb1 = _s(yb0 + R.LICON_SIZE)
        for g in gx:
            self.rect("poly", g, yd0 - R.POLY_EXT_GATE, g + L, yb1 + R.POLY_ENC_LICON)
        # S/D columns
        lic = _fill(yd0 + R.DIFF_ENC_LICON_1DIR, yd1 - R.DIFF_ENC_LICON_1DIR, R.LICON_SIZE, R.LICON_SPACE)
        li_lo, li_hi = lic[0] - R.LI_ENC_LICON_1DIR, lic[-1] + R.LICON_SIZE + R.LI_ENC_LICON_1DIR
        grow = max(0.0, _s((R.LI_AREA_MIN / R.LICON_SIZE - (li_hi - li_lo)) / 2 + G))
        li_lo, li_hi = _s(li_lo - grow), _s(li_hi + grow)
        mc = _fill(li_lo, li_hi, R.MCON_SIZE, R.MCON_SPACE)
        m_lo, m_hi = _s(mc[0] - R.M1_ENC_MCON_1DIR), _s(mc[-1] + R.MCON_SIZE + R.M1_ENC_MCON_1DIR)
        mw = hw + R.M1_ENC_MCON
        for c in cx:
            self.rect("li1", c - hw, li_lo, c + hw, li_hi)
            for y in lic:
                self.rect("licon1", c - hw, y, c + hw, y + R.LICON_SIZE)
            for y in mc:
                self.rect("mcon", c - hw, y, c + hw, y + R.MCON_SIZE)
        # gate bars, one per run of equal gate nets
        pads = []
        k = 0
        while k < n:
            j = k
            while j + 1 < n and gates[j + 1] == gates[k]:
                j += 1
            a, b = gx[k], gx[j] + L
            ext = max(0.0, _s((R.LICON_SIZE + 2 * R.POLY_ENC_LICON_1DIR - (b - a)) / 2))
            if j - k + 1 < n and ext > _s((SD - R.POLY_SPACE) / 2) + 1e-9:
                raise DescriptionError(f"{self.cell.name} layout: gate bar of L={L} um needs "
                                       f"{ext} um poly overhang; use L >= 0.33 um in the input row")
            a, b = _s(a - ext), _s(b + ext)
            self.rect("poly", a, yb0 - R.POLY_ENC_LICON, b, yb1 + R.POLY_ENC_LICON)
            xs = _fill(a + R.POLY_ENC_LICON_1DIR, b - R.POLY_ENC_LICON_1DIR, R.LICON_SIZE, R.LICON_SPACE)
            for x in xs:
                self.rect("licon1", x, yb0, x + R.LICON_SIZE, yb1)
            self.rect("li1", xs[0] - R.LI_ENC_LICON_1DIR, yb0, xs[-1] + R.LICON_SIZE + R.LI_ENC_LICON_1DIR, yb1)
            mx = _s((a + b) / 2 - R.MCON_SIZE / 2)
            self.rect("mcon", mx, yb0, mx + R.MCON_SIZE, yb1)
            pad = self.rect("met1", mx - R.M1_ENC_MCON, yb0 - R.M1_ENC_MCON_1DIR,
                            mx + R.MCON_SIZE + R.M1_ENC_MCON, yb1 + R.M1_ENC_MCON_1DIR, gates[k])
            pads.append((gates[k], pad, list(range(k, j + 1))))
            k = j + 1
        return {"x1": x1, "cx": cx, "gx": gx, "pads": pads, "m": (m_lo, m_hi), "mw": mw,
                "bar": (yb0, yb1)}

    def columns_met1(self, isl: dict, cols: list[str], track: dict[str, float],
                     down_to: dict[str, float]) -> None:
        """met1 of the S/D columns: over the contacts, stretched to the via1 at the column's
        net track (track[net]) or down to y (down_to[net], e.g. the vss rail)."""
        m_lo, m_hi = isl["m"]
        mw = isl["mw"]
        for c, net in zip(isl["cx"], cols):
            lo, hi = m_lo, m_hi
            if net in track:
                lo, hi = min(lo, track[net] - 0.16), max(hi, track[net] + 0.16)
            if net in down_to:
                lo = min(lo, down_to[net])
            self.rect("met1", c - mw, lo, c + mw, hi, net)
            if net in track:
                self.via1(c, track[net], net)

    # ---- routing ----------------------------------------------------------------------------
    def channel(self, y_lo: float, nets: dict[str, list[float]], pairs=()) -> float:
        """Assign tracks (greedy by x interval) for the trunks of a channel starting at y_lo;
        draw them; return the channel top. nets: net -> x of its landing points."""
        span = {n: [min(xs), max(xs)] for n, xs in nets.items()}
        for a, b in pairs:  # twins get the same extent
            if a in span and b in span:
                lo, hi = min(span[a][0], span[b][0]), max(span[a][1], span[b][1])
                span[a] = span[b] = [lo, hi]
        ext = V2 / 2 + V2_E1
        tracks: list[list[tuple[float, float]]] = []
        self.track_y: dict[str, float] = {}
        for n in nets:  # insertion order = preferred order bottom to top
            lo, hi = span[n][0] - ext, span[n][1] + ext
            for i, used in enumerate(tracks):
                if all(hi + R.M1_SPACE <= a or lo - R.M1_SPACE >= b for a, b in used):
                    used.append((lo, hi))
                    break
            else:
                tracks.append([(lo, hi)])
                i = len(tracks) - 1
            y = _s(y_lo + CH_MARGIN + i * TRACK)
            self.track_y[n] = y
            self.rect("met2", lo, y - TRUNK_W / 2, hi, y + TRUNK_W / 2, n)
        self.ntracks = getattr(self, "ntracks", []) + [len(tracks)]
        return _s(y_lo + 2 * CH_MARGIN + max(0, len(tracks) - 1) * TRACK)

    def inst_met1(self) -> list[tuple[str, Rect, str]]:
        """All met1 of the placed devices, each with the net of the pin it touches."""
        out = []
        for x in self.insts.values():
            pins = {pn: x.pin(pn) for pn in ("d", "g", "s")}
            terms = self.dev[x.name].terminals
            for k, sh in enumerate(q for q in x.cell.shapes if q.layer == "met1"):
                r = _xf(x.orient, x.x, x.y, sh.bbox())
                net = next((terms[pn] for pn, pr in pins.items() if _touch(r, pr, 0.0)),
                           f"?{x.name}{k}")
                out.append(("met1", r, net))
        return out

    def stub(self, pin: Rect, net: str) -> float:
        """met1 stub from a device pin (vertically) to the net's trunk, via1 at the trunk.
        The stub leaves the pin centre, or the nearest x (5 nm steps of 0.05 um, tab on the pin
        level) that keeps 0.14 um from every other net on met1 and met2."""
        y = self.track_y[net]
        c = _s((pin[0] + pin[2]) / 2)
        h = STUB_W / 2
        others = [t for t in self.tagged + self.inst_met1() if t[2] != net]
        for k in range(0, 17):
            x = _s(c + (k + 1) // 2 * 0.05 * (1 if k % 2 else -1) * (1 if c <= 0 else -1))  # mirror-true
            cand = [("met1", (x - h, min(y, pin[1]), x + h, max(y, pin[3]))),
                    ("met1", (min(x - h, c), pin[1], max(x + h, c), pin[3])),
                    ("met1", (x - 0.13, y - 0.16, x + 0.13, y + 0.16)),
                    ("met2", (x - 0.16, y - 0.13, x + 0.16, y + 0.13))]
            near_via = any(vy == y and 0 < abs(vx - x) < V1 + 0.17 for vx, vy, _ in self.v1)  # via.2
            if not near_via and not any(la == lb and _touch(ra, rb, R.M1_SPACE - 1e-6)
                                        for la, ra in cand for lb, rb, _ in others):
                break
        else:
            raise DescriptionError(f"{self.cell.name} layout: no free x for the {net} stub from "
                                   f"pin {pin} to its trunk at y={y}")
        if y > pin[3]:
            self.rect("met1", x - h, pin[1], x + h, y, net)
        else:
            self.rect("met1", x - h, y, x + h, pin[3], net)
        if x != c:
            self.rect("met1", min(x - h, c), pin[1], max(x + h, c), pin[3], net)
            self.rect("met2", min(x, c), y - TRUNK_W / 2, max(x, c), y + TRUNK_W / 2, net)
        for vx, vy, vn in list(self.v1):   # close pads of the same net: fill the notch (m1.2)
            if vn == net and vy == y and 0 < abs(vx - x) < 0.40:
                self.rect("met1", min(vx, x) - 0.13, y - 0.16, max(vx, x) + 0.13, y + 0.16, net)
        self.via1(x, y, net)
        return x

    def vertical(self, x: float, y0: float, y1: float, net: str) -> None:
        h = M3_W / 2
        self.rect("met3", x - h, min(y0, y1) - h, x + h, max(y0, y1) + h, net)


def _twin(name: str) -> str:
    pairs = {"MINP_A": "MINP_B", "MINN_A": "MINN_B", "MDUM_L": "MDUM_R", "MNP": "MNN",
             "MLP": "MLN", "MPRE1": "MPRE2", "MPRE3": "MPRE4", "MOPN": "MONN", "MOPP": "MONP"}
    inv = {v: k for k, v in pairs.items()}
    return pairs.get(name) or inv[name]


def _touch(a: Rect, b: Rect, space: float) -> bool:
    """True if rects a and b overlap or come closer than `space` (um)."""
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


def _cx(r: Rect) -> float:
    return _s((r[0] + r[2]) / 2)


def _cy(r: Rect) -> float:
    return _s((r[1] + r[3]) / 2)


RW = 0.29                 # um tap band width (ring.MIN_WIDTH: licon + 2 x 0.06 across)
NW_BELOW = _s(R.NWELL_WIDTH - RW - R.NWELL_ENC_NTAP)   # 0.37 nwell below the vdd band (nwell.1)
DIFF_TAP = R.DIFF_SPACE   # 0.27 diff to tap band (difftap.3)
ISL_GAP = R.DIFF_SPACE    # 0.27 between islands of the input row
ROWB_NP_GAP = 0.25        # um between the row-B NMOS and the first PMOS cell (lvtn.2 0.38
#                           n+ diff to nwell 0.34; their lvtn is one rectangle)


def _input_cols(nf_h: int) -> tuple[list[str], list[str]]:
    """Columns (left to right) of MINP_A and MINN_A; both end on tail at their shared column."""
    pa = ["tail" if (nf_h - i) % 2 == 0 else "xp" for i in range(nf_h + 1)]
    na = ["tail" if i % 2 == 0 else "xn" for i in range(nf_h + 1)]
    return pa, na


def build(cell: Cell, p) -> Cell:
    """Return `cell` with its layout (placements, shapes, pins with rects, boundary).

    The netlist must hold the split input pair (MINP_A/B, MINN_A/B) and dummies MDUM_L/R
    (see strongarm.py); every device listed here is drawn, every drawn device is listed."""
    b = Builder(cell, p)
    drawn = {"MTAIL", "MINP_A", "MINP_B", "MINN_A", "MINN_B", "MDUM_L", "MDUM_R", "MNP", "MNN",
             "MLP", "MLN", "MPRE1", "MPRE2", "MPRE3", "MPRE4", "MOPN", "MONN", "MOPP", "MONP"}
    if set(b.dev) != drawn:
        raise DescriptionError(f"strongarm layout: netlist devices {sorted(set(b.dev) ^ drawn)} "
                               f"differ from the drawn set")
    dv = b.dev
    nf_h, wf, L = dv["MINP_A"].nf, _s(dv["MINP_A"].w / dv["MINP_A"].nf), dv["MINP_A"].l
    wd = dv["MDUM_L"].w
    nft, wt, lt = dv["MTAIL"].nf, _s(dv["MTAIL"].w / dv["MTAIL"].nf), dv["MTAIL"].l
    if abs(wd - wf) > 1e-9:
        raise DescriptionError(f"strongarm layout: dummy W {wd} != input finger W {wf}")
    X_CLK, X_INP, X_XPA = 0.0, -PIN_PITCH, -2 * PIN_PITCH

    # ---- row A: DUM | MINP_A MINN_A | MTAIL | MINN_B MINP_B | DUM (bottom-aligned islands) ----
    yd0 = _s(max(RW + DIFF_TAP, RW + R.M1_SPACE - (wf - 1.28)))
    ytop = _s(yd0 + max(wf, wt))
    yc = _s(yd0 + wf)
    trk = {"xp": _s(yc - 0.20), "xn": _s(yc - 0.66), "tail": _s(yc - 1.12)}
    pa, na = _input_cols(nf_h)
    colsL = pa + na[1:]
    gatesL = ["inp"] * nf_h + ["inn"] * nf_h
    colsR, gatesR = colsL[::-1], gatesL[::-1]
    colsT = ["vss" if i % 2 == 0 else "tail" for i in range(nft + 1)]
    w_isl = lambda n, l: _s(2 * R.DIFF_ENC_LICON_1DIR + R.LICON_SIZE + n * _s(l + SD))
    xt0 = _s(-w_isl(nft, lt) / 2)
    xl1 = _s(xt0 - ISL_GAP)
    xl0 = _s(xl1 - w_isl(2 * nf_h, L))
    xd0 = _s(xl0 - ISL_GAP - w_isl(1, L))
    isl = {
        "T": (b.island(xt0, yd0, wt, lt, ytop, colsT, ["clk"] * nft), colsT),
        "L": (b.island(xl0, yd0, wf, L, ytop, colsL, gatesL), colsL),
        "R": (b.island(-xl1, yd0, wf, L, ytop, colsR, gatesR), colsR),
        "DL": (b.island(xd0, yd0, wf, L, ytop, ["vss", "vss"], ["vss"]), ["vss", "vss"]),
        "DR": (b.island(_s(-xd0 - w_isl(1, L)), yd0, wf, L, ytop, ["vss", "vss"], ["vss"]),
               ["vss", "vss"]),
    }
    for k, (d, cols) in isl.items():
        b.columns_met1(d, cols, {n: trk[n] for n in ("xp", "xn", "tail") if n in cols}, {"vss": RW})
    for n in ("xp", "xn", "tail"):   # trunks over the row, equal extent for xp/xn
        b.rect("met2", xl0, trk[n] - TRUNK_W / 2, -xl0, trk[n] + TRUNK_W / 2, n)
    yb0, yb1 = isl["L"][0]["bar"]
    xr_a = _s(-xd0)                                           # row A half width (diff)
    b.rect("npc", xd0, yb0 - R.NPC_ENC_PLICON, -xd0, yb1 + R.NPC_ENC_PLICON)
    b.rect("nsdm", xd0 - R.SDM_ENC_DIFF, yd0 - R.SDM_ENC_DIFF, -xd0 + R.SDM_ENC_DIFF,
           ytop + R.SDM_ENC_DIFF)
    e = R.LVTN_ENC_GATE
    for sg in (1, -1):
        b.rect("lvtn", sg * (xd0 - e), yd0 - e - R.POLY_EXT_GATE, sg * (xl1 + e),
               yc + e + R.POLY_EXT_GATE)
    pads = {}
    for k in ("T", "L", "R", "DL", "DR"):
        for net, r, gi in isl[k][0]["pads"]:
            pads[(k, net)] = r
    gxL, gxR = isl["L"][0]["gx"], isl["R"][0]["gx"]
    cen = lambda xs, l: _s(sum(x + l / 2 for x in xs) / len(xs))
    info = {"MDUM_L": cen(isl["DL"][0]["gx"], L), "MDUM_R": cen(isl["DR"][0]["gx"], L),
            "MINP_A": cen(gxL[:nf_h], L), "MINN_A": cen(gxL[nf_h:], L),
            "MINN_B": cen(gxR[:nf_h], L), "MINP_B": cen(gxR[nf_h:], L), "MTAIL": 0.0}

    # ---- row B (placed at y 0 first; shifted above the channel afterwards) -----------------
    rowb = b.row([("MOPN", CELL_GAP), ("MNP", ROWB_NP_GAP), ("MOPP", CELL_GAP),
                  ("MPRE3", CELL_GAP), ("MPRE1", CELL_GAP), ("MLP", 0)], 0.0, CELL_GAP)
    i = b.insts
    X_XPB = _cx(i["MNP"].pin("s"))
    grid = [k * PIN_GRID for k in range(-80, 1)]
    x_o = _cx(i["MOPP"].pin("d"))
    X_OUTP = min((g for g in grid if abs(g - X_XPB) > 0.7 and abs(g) > 3 * PIN_PITCH),
                 key=lambda g: abs(g - x_o))
    ch = {
        "inn": [_cx(pads[("L", "inn")]), _cx(pads[("R", "inn")]), -X_INP],
        "inp": [_cx(pads[("L", "inp")]), _cx(pads[("R", "inp")]), X_INP],
        "clk": [_cx(pads[("T", "clk")]), X_CLK] + [_cx(i[m].pin("g")) for m in
                                                   ("MPRE1", "MPRE2", "MPRE3", "MPRE4")],
        "xp": [X_XPA, _cx(i["MPRE3"].pin("d")), X_XPB],
        "xn": [-X_XPA, _cx(i["MPRE4"].pin("d")), -X_XPB],
        "lp": [_cx(i[m].pin(q)) for m, q in (("MNP", "d"), ("MNN", "g"), ("MOPN", "g"), ("MOPP", "g"),
                                             ("MPRE1", "d"), ("MLP", "d"), ("MLN", "g"))],
        "ln": [_cx(i[m].pin(q)) for m, q in (("MNN", "d"), ("MNP", "g"), ("MONN", "g"), ("MONP", "g"),
                                             ("MPRE2", "d"), ("MLN", "d"), ("MLP", "g"))],
        "outp": [_cx(i["MOPN"].pin("d")), _cx(i["MOPP"].pin("d")), X_OUTP],
        "outn": [_cx(i["MONN"].pin("d")), _cx(i["MONP"].pin("d")), -X_OUTP],
    }
    y_b = b.channel(_s(yb1 + R.M1_ENC_MCON_1DIR), ch,
                    pairs=[("inp", "inn"), ("xp", "xn"), ("lp", "ln"), ("outp", "outn")])
    for x in rowb:
        x.y = _s(x.y + y_b)
    t = dict(b.track_y)
    for k, net in (("L", "inp"), ("R", "inp"), ("L", "inn"), ("R", "inn"), ("T", "clk")):
        b.stub(pads[(k, net)], net)
    for m, q, net in (("MPRE1", "g", "clk"), ("MPRE2", "g", "clk"), ("MPRE3", "g", "clk"),
                      ("MPRE4", "g", "clk"), ("MPRE3", "d", "xp"), ("MPRE4", "d", "xn"),
                      ("MNP", "d", "lp"), ("MNN", "g", "lp"), ("MOPN", "g", "lp"), ("MOPP", "g", "lp"),
                      ("MPRE1", "d", "lp"), ("MLP", "d", "lp"), ("MLN", "g", "lp"),
                      ("MNN", "d", "ln"), ("MNP", "g", "ln"), ("MONN", "g", "ln"), ("MONP", "g", "ln"),
                      ("MPRE2", "d", "ln"), ("MLN", "d", "ln"), ("MLP", "g", "ln"),
                      ("MOPN", "d", "outp"), ("MOPP", "d", "outp"),
                      ("MONN", "d", "outn"), ("MONP", "d", "outn")):
        b.stub(i[m].pin(q), net)
    for x, net in ((X_INP, "inp"), (-X_INP, "inn"), (X_CLK, "clk"), (X_XPA, "xp"), (-X_XPA, "xn"),
                   (X_XPB, "xp"), (-X_XPB, "xn"), (X_OUTP, "outp"), (-X_OUTP, "outn")):
        b.via2(x, t[net], net)
    for x, net in ((X_XPA, "xp"), (-X_XPA, "xn")):     # row-A drain trunks up to the channel
        b.via2(x, trk[net], net)
        b.vertical(x, trk[net], t[net], net)
    for m, x, net in (("MNP", X_XPB, "xp"), ("MNN", -X_XPB, "xn")):   # MNP/MNN source (top)
        y = _cy(i[m].pin("s"))
        b.via1(x, y, net, m1_long="x")
        b.via2(x, y, net)
        b.vertical(x, t[net], y, net)

    # ---- top: n-tap band (vdd rail) in an nwell strip; p-tap bands bottom and sides ---------
    pm = ("MOPP", "MPRE3", "MPRE1", "MLP", "MONP", "MPRE4", "MPRE2", "MLN")
    nm = ("MOPN", "MNP", "MONN", "MNN")
    ptop = max(i[m].layer_bbox("diff")[3] for m in pm)
    ntop = max(i[m].layer_bbox("diff")[3] for m in nm)
    m1top = max([i[x].layer_bbox("met1")[3] for x in nm] + [_cy(i["MNP"].pin("s")) + 0.16])
    s_mopn = i["MOPN"].pin("s")
    y_nb0 = _s(max(ptop + DIFF_TAP, ntop + R.NDIFF_NWELL_SPACE + NW_BELOW,
                   m1top + R.M1_SPACE, s_mopn[3] + R.PTAP_NWELL_SPACE + NW_BELOW + 0.06))
    y_nb1 = _s(y_nb0 + RW)
    y_side1 = _s(y_nb0 - NW_BELOW - R.PTAP_NWELL_SPACE - 0.06)
    xa = max([xr_a + DIFF_TAP] + [max(abs(x.bbox()[0]), abs(x.bbox()[2])) + 0.15 for x in rowb])
    xin = _s(xa)
    xout = _s(xin + RW)
    half = _up(xout + R.NWELL_ENC_NTAP, PIN_GRID)
    ybot = _s(-R.SDM_ENC_DIFF)
    ytop_c = _s(y_nb1 + R.NWELL_ENC_NTAP)
    b.band("ptap", -xout, 0.0, xout, RW, "vss")
    vss = b.rect("met1", -half, 0.0, half, RW, "vss")
    for sg in (-1, 1):
        b.band("ptap", min(sg * xin, sg * xout), RW, max(sg * xin, sg * xout), y_side1, "vss")
    b.band("ntap", -xout, y_nb0, xout, y_nb1, "vdd")
    vdd = b.rect("met1", -half, y_nb0, half, y_nb1, "vdd")
    b.rect("nwell", -half, y_nb0 - NW_BELOW, half, ytop_c)
    wells = [i[m].layer_bbox("nwell") for m in pm]
    b.rect("nwell", min(r[0] for r in wells), min(r[1] for r in wells), max(r[2] for r in wells), y_nb0)
    for insts, lay in (((i["MOPN"], i["MNP"]), "nsdm"), ((i["MONN"], i["MNN"]), "nsdm"),
                       ([i[m] for m in pm], "psdm"), ((i["MLP"], i["MLN"]), "lvtn"),
                       ((i["MNP"], i["MOPP"]), "lvtn"), ((i["MNN"], i["MONP"]), "lvtn")):
        bbs = [r for r in (x.layer_bbox(lay) for x in insts) if r]
        b.rect(lay, min(r[0] for r in bbs), min(r[1] for r in bbs), max(r[2] for r in bbs),
               max(r[3] for r in bbs))
    for m in pm:                                   # PMOS sources up into the vdd band
        s = i[m].pin("s")
        b.rect("met1", s[0], s[1], s[2], y_nb0 + 0.01, "vdd")
    for m, sg in (("MOPN", -1), ("MONN", 1)):      # inverter NMOS sources to the side bands
        s = i[m].pin("s")
        b.rect("met1", min(s[0], sg * xin), s[1], max(s[2], sg * xin), s[3], "vss")
    for k, sg in (("DL", -1), ("DR", 1)):          # dummy gates to the side bands
        r = pads[(k, "vss")]
        b.rect("met1", min(r[0], sg * xin), r[1], max(r[2], sg * xin), r[3], "vss")
    b.vertical(X_CLK, ybot, t["clk"], "clk")
    for sg, sfx in ((1, "p"), (-1, "n")):
        b.vertical(sg * X_INP, ybot, t["in" + sfx], "in" + sfx)
        b.vertical(sg * X_OUTP, t["out" + sfx], ytop_c, "out" + sfx)
    for sg in (1, -1):    # side bands to the rails (tagged for the short check)
        b.tagged.append(("met1", (min(sg * xin, sg * xout), RW, max(sg * xin, sg * xout), y_side1), "vss"))

    # ---- pins --------------------------------------------------------------------------------
    h = M3_W / 2
    prect = {
        "clk": (X_CLK - h, ybot, X_CLK + h, ybot + M3_W),
        "inp": (X_INP - h, ybot, X_INP + h, ybot + M3_W),
        "inn": (-X_INP - h, ybot, -X_INP + h, ybot + M3_W),
        "outp": (X_OUTP - h, ytop_c - M3_W, X_OUTP + h, ytop_c),
        "outn": (-X_OUTP - h, ytop_c - M3_W, -X_OUTP + h, ytop_c),
        "vdd": vdd, "vss": vss,
    }
    pins = [Pin(q.name, q.direction, q.use, "met1" if q.name in ("vdd", "vss") else "met3",
                tuple(_s(v) for v in prect[q.name]), q.description) for q in cell.pins]
    _check_shorts(b.tagged + b.inst_met1(), cell.name)
    cell.shapes = b.shapes
    cell.placements = [Placement(f"L_{x.name}", x.cell, x.x, x.y, x.orient) for x in b.insts.values()]
    cell.pins = pins
    cell.boundary = (-half, ybot, half, ytop_c)
    cell.labels = []
    cell.validate()
    # where the shared-diffusion input row put each device (gate centroid x, diffusion y), for
    # the tests: these devices are drawn flat in the top cell, not as placements
    cell.input_row = {k: (v, yd0) for k, v in info.items()}
    return cell

def _check_shorts(tagged: list[tuple[str, Rect, str]], cell: str) -> None:
    """Different nets on the same layer must not touch or come closer than the min spacing."""
    space = {"met1": R.M1_SPACE, "met2": 0.14, "met3": 0.30}
    bad = []
    for k, (la, ra, na) in enumerate(tagged):
        for lb, rb, nb in tagged[k + 1:]:
            if la != lb or na == nb:
                continue
            if _touch(ra, rb, space[la] - 1e-6):
                bad.append(f"{la}: {na} {ra} vs {nb} {rb}")
    if bad:
        raise DescriptionError(f"{cell} layout: {len(bad)} spacing/short conflicts, e.g. "
                               + "; ".join(bad[:6]))


def area_um2(cell: Cell) -> float:
    x0, y0, x1, y1 = cell.boundary
    return round((x1 - x0) * (y1 - y0), 3)


REFERENCE_AREA_UM2 = 50.54   # seed-001 reference latch (compared only, never a pass mark)


def main() -> int:
    """Write build/layout/strongarm.{gds,spice,png} and the `area` row (latch_area.json)."""
    from .. import results
    from ..checks.picture import render
    from ..writers import gds, spice
    from .strongarm import strongarm
    cell = strongarm()
    out = results.BUILD / "layout"
    gds.write(cell, out / f"{cell.name}.gds")
    spice.write(cell, out / f"{cell.name}.spice")
    png = render(out / f"{cell.name}.gds", cell.name, out / f"{cell.name}.png")
    a = area_um2(cell)
    x0, y0, x1, y1 = cell.boundary
    note = (f"{x1 - x0:.2f} x {y1 - y0:.2f} um boundary; reference {REFERENCE_AREA_UM2} um2 "
            f"(x{a / REFERENCE_AREA_UM2:.2f})")
    results.record("latch_area", [results.Row("latch", "area", "tt", 27.0, "extracted", a, "um2",
                                              "python -m signlatchport.cells.strongarm_layout",
                                              note=note)])
    print(f"strongarm area {a} um2 ({note}); picture {png}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
