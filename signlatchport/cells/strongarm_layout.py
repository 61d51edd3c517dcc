"""StrongARM latch layout, generated from the same StrongArmParams as the netlist.

Floorplan (bottom to top; x = 0 is the axis of symmetry, right half = mirror (MY) of left):

    vdd rail = top side of the n-tap ring (met1, full cell width); outp/outn pins (met3) at top
    C_top : trunks lp, ln, clk, xp, xn, outp, outn (met2)
    row P : MOPP MPRE3 MPRE1 MLP | MLN MPRE2 MPRE4 MONP     (sources on the ring below)
    n-tap ring (in the nwell, vdd)  /  p-tap ring top side (vss)
    C2P   : trunks lp, ln, outp, outn;  MTAIL source strap runs up to the ring on met1
    row N2: MOPN MNP [MTAIL, flipped MX] MNN MONN
    C12   : trunks inp, inn, xp, xn, tail, clk
    row N1: DUM MINP_A MINN_A | MINN_B MINP_B DUM  (common-centroid ABBA, dummies tied to vss)
            sources joined by one met1 bar (tail)
    vss rail = bottom side of the p-tap ring; clk, inp, inn pins (met3) at the bottom

Wiring: device pins (met1, devices/mos.py) reach a horizontal met2 trunk of their channel
through a met1 stub and via1; trunks of different channels join through vertical met3 wires
(via2). Paired trunks (inp/inn, xp/xn) get the same x extent, so both sides have the same
lengths and layers; the other pairs are mirror images of each other. Signal pins sit on a 0.46 um grid (0.92 um between pins) measured from
the boundary's lower-left corner.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .. import rules as R
from ..describe import Cell, DescriptionError, Label, Pin, Placement, Rect, Shape
from ..devices.mos import mos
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
    def mk(self, name: str, orient: str = "R0") -> Inst:
        if name not in self.dev:
            raise DescriptionError(f"strongarm layout: device {name} missing from the netlist")
        c = mos(self.dev[name], gate_contact="top", tap=False, name=f"{self.cell.name}_{name}")
        inst = Inst(name, c, orient)
        self.insts[name] = inst
        return inst

    def row(self, left: list[str], y0: float, center: str | None = None,
            gap: float = CELL_GAP) -> list[Inst]:
        """Place a mirrored row with bottoms at y0: `left` from the outside in (R0); the right
        half is the MY mirror of the same list with the twin names given by _twin()."""
        out = []
        edge = -gap / 2
        if center:
            c = self.mk(center, "MX")
            b = c.cell.boundary
            # centre the diffusion on the axis; flipped so drain and gate face down
            c.x = _s(-(b[0] + b[2]) / 2)
            c.y = _s(y0 + b[3])
            out.append(c)
            edge = c.bbox()[0] - gap
        for name in reversed(left):
            a = self.mk(name, "R0")
            b = a.cell.boundary
            a.x, a.y = _s(edge - b[2]), _s(y0 - b[1])
            m = self.mk(_twin(name), "MY")
            m.x, m.y = -a.x, a.y
            out += [a, m]
            edge = a.bbox()[0] - gap
        return out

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


def build(cell: Cell, p) -> Cell:
    """Return `cell` with its layout (placements, shapes, labels, pins with rects, boundary).

    The netlist must hold the split input pair (MINP_A/B, MINN_A/B) and dummies MDUM_L/R
    (see strongarm.py); every device listed here is drawn, every drawn device is listed."""
    b = Builder(cell, p)
    drawn = {"MTAIL", "MINP_A", "MINP_B", "MINN_A", "MINN_B", "MDUM_L", "MDUM_R", "MNP", "MNN",
             "MLP", "MLN", "MPRE1", "MPRE2", "MPRE3", "MPRE4", "MOPN", "MONN", "MOPP", "MONP"}
    if set(b.dev) != drawn:
        raise DescriptionError(f"strongarm layout: netlist devices {sorted(set(b.dev) ^ drawn)} "
                               f"differ from the drawn set")
    # x of the met3 verticals (left half; right half mirrored). Non-overlapping y spans share.
    X_CLK, X_INP, X_LP = 0.0, -PIN_PITCH, -PIN_PITCH
    X_TAIL, X_OUTP = -2 * PIN_PITCH, -2 * PIN_PITCH
    X_XP = -3 * PIN_PITCH

    # ---- p-tap ring bottom side and row N1 ---------------------------------------------------
    yr0 = 0.0                                   # outer bottom edge of the p-tap ring
    yo0 = _s(yr0 + RING_WIDTH)                  # its opening
    y_n1 = _s(yo0 + RING_GAP)
    n1 = b.row(["MDUM_L", "MINP_A", "MINN_A"], y_n1, gap=IN_GAP)
    i = b.insts
    n1_top = max(x.bbox()[3] for x in n1)

    # tail bar joining the sources of the four input halves (one met1 bar, row N1 bottom)
    sa, sb = i["MINP_A"].pin("s"), i["MINP_B"].pin("s")
    b.rect("met1", sa[0], sa[1], sb[2], sa[3], "tail")
    y_tail0 = _cy(sa)

    # ---- channel C12 --------------------------------------------------------------------------
    # row N2 is placed after the channel height is known; pins of N2 are needed for the x
    # of the landing points, so place N2 at a provisional y and shift it afterwards.
    n2 = b.row(["MOPN", "MNP"], 0.0, center="MTAIL")
    gA, gB = i["MINP_A"].pin("g"), i["MINN_A"].pin("g")
    gA2, gB2 = i["MINP_B"].pin("g"), i["MINN_B"].pin("g")
    dA, dA2 = i["MINP_A"].pin("d"), i["MINP_B"].pin("d")
    dB, dB2 = i["MINN_A"].pin("d"), i["MINN_B"].pin("d")
    c12 = {
        "inp": [_cx(gA), _cx(gA2), X_INP], "inn": [_cx(gB), _cx(gB2), -X_INP],
        "xp": [_cx(dA), _cx(dA2), _cx(i["MNP"].pin("s")), X_XP],
        "xn": [_cx(dB), _cx(dB2), _cx(i["MNN"].pin("s")), -X_XP],
        "tail": [_cx(i["MTAIL"].pin("d")), X_TAIL, -X_TAIL],
        "clk": [_cx(i["MTAIL"].pin("g")), X_CLK],
    }
    y_c12 = n1_top
    n2_y0 = b.channel(y_c12, c12, pairs=[("inp", "inn"), ("xp", "xn")])
    for x in n2:
        x.y = _s(x.y + n2_y0)
    for pin, net in ((gA, "inp"), (gA2, "inp"), (gB, "inn"), (gB2, "inn"), (dA, "xp"),
                     (dA2, "xp"), (dB, "xn"), (dB2, "xn"), (i["MNP"].pin("s"), "xp"),
                     (i["MNN"].pin("s"), "xn"), (i["MTAIL"].pin("d"), "tail"),
                     (i["MTAIL"].pin("g"), "clk")):
        b.stub(pin, net)
    t12 = dict(b.track_y)
    for x in (X_TAIL, -X_TAIL):   # tail: C12 trunk down to the source bar
        b.via2(x, t12["tail"], "tail")
        b.vertical(x, y_tail0, t12["tail"], "tail")
        b.via1(x, y_tail0, "tail", m1_long="x")
        b.via2(x, y_tail0, "tail")
    for x, net in ((X_XP, "xp"), (-X_XP, "xn"), (X_INP, "inp"), (-X_INP, "inn"), (X_CLK, "clk")):
        b.via2(x, t12[net], net)
    n2_top = max(x.bbox()[3] for x in n2)

    # ---- channel C2P ----------------------------------------------------------------------------
    c2p = {
        "lp": [_cx(i["MNP"].pin("d")), _cx(i["MNN"].pin("g")), _cx(i["MOPN"].pin("g")), X_LP],
        "ln": [_cx(i["MNN"].pin("d")), _cx(i["MNP"].pin("g")), _cx(i["MONN"].pin("g")), -X_LP],
        "outp": [_cx(i["MOPN"].pin("d")), X_OUTP], "outn": [_cx(i["MONN"].pin("d")), -X_OUTP],
    }
    yo1 = b.channel(n2_top, c2p)   # lp/ln, outp/outn: mirror twins, equal by construction
    for pin, net in ((i["MNP"].pin("d"), "lp"), (i["MNN"].pin("g"), "lp"), (i["MOPN"].pin("g"), "lp"),
                     (i["MNN"].pin("d"), "ln"), (i["MNP"].pin("g"), "ln"), (i["MONN"].pin("g"), "ln"),
                     (i["MOPN"].pin("d"), "outp"), (i["MONN"].pin("d"), "outn")):
        b.stub(pin, net)
    t2p = dict(b.track_y)
    for x, net in ((X_LP, "lp"), (-X_LP, "ln"), (X_OUTP, "outp"), (-X_OUTP, "outn")):
        b.via2(x, t2p[net], net)

    # ---- n-tap ring, row P ------------------------------------------------------------------------
    yn0 = _s(yo1 + RING_WIDTH + RING_RING)             # n-tap ring outer bottom edge
    yno0 = _s(yn0 + RING_WIDTH)
    y_p = _s(yno0 + RING_GAP)
    prow = b.row(["MOPP", "MPRE3", "MPRE1", "MLP"], y_p)
    p_top = max(x.bbox()[3] for x in prow)
    ctop = {
        "xp": [_cx(i["MPRE3"].pin("d")), X_XP], "xn": [_cx(i["MPRE4"].pin("d")), -X_XP],
        "lp": [_cx(i["MOPP"].pin("g")), _cx(i["MPRE1"].pin("d")), _cx(i["MLP"].pin("d")),
               _cx(i["MLN"].pin("g")), X_LP],
        "ln": [_cx(i["MONP"].pin("g")), _cx(i["MPRE2"].pin("d")), _cx(i["MLN"].pin("d")),
               _cx(i["MLP"].pin("g")), -X_LP],
        "clk": [_cx(i[m].pin("g")) for m in ("MPRE1", "MPRE2", "MPRE3", "MPRE4")] + [X_CLK],
        "outp": [_cx(i["MOPP"].pin("d")), X_OUTP], "outn": [_cx(i["MONP"].pin("d")), -X_OUTP],
    }
    yno1 = b.channel(p_top, ctop)  # every pair here is a mirror twin
    for m, pn, net in (("MPRE3", "d", "xp"), ("MPRE4", "d", "xn"), ("MOPP", "g", "lp"),
                       ("MPRE1", "d", "lp"), ("MLP", "d", "lp"), ("MLN", "g", "lp"),
                       ("MONP", "g", "ln"), ("MPRE2", "d", "ln"), ("MLN", "d", "ln"),
                       ("MLP", "g", "ln"), ("MPRE1", "g", "clk"), ("MPRE2", "g", "clk"),
                       ("MPRE3", "g", "clk"), ("MPRE4", "g", "clk"), ("MOPP", "d", "outp"),
                       ("MONP", "d", "outn")):
        b.stub(i[m].pin(pn), net)
    ttop = dict(b.track_y)
    for x, net in ((X_XP, "xp"), (-X_XP, "xn"), (X_LP, "lp"), (-X_LP, "ln"), (X_CLK, "clk"),
                   (X_OUTP, "outp"), (-X_OUTP, "outn")):
        b.via2(x, ttop[net], net)

    # ---- rings, rails, boundary -------------------------------------------------------------------
    xin = max(max(abs(x.bbox()[0]), abs(x.bbox()[2])) for x in b.insts.values()) + RING_GAP
    xin = _s(xin)
    xout = xin + RING_WIDTH
    half = _up(xout + R.NWELL_ENC_NTAP + 0.05, PIN_GRID)   # boundary half width on the pin grid
    yt = _s(yno1 + RING_WIDTH)                          # n-tap ring outer top edge
    ybot = _s(yr0 - R.SDM_ENC_DIFF)
    ytop = _s(yt + R.NWELL_ENC_NTAP)
    b.shapes += guard_ring(-xin, yo0, xin, yo1, "ptap")
    b.shapes += guard_ring(-xin, yno0, xin, yno1, "ntap")
    vss = b.rect("met1", -half, yr0, half, yo0, "vss")      # rails: full width, abut
    vdd = b.rect("met1", -half, yno1, half, yt, "vdd")
    for r in (("vss", (-xin, yo1, xin, yo1 + RING_WIDTH)), ("vdd", (-xin, yn0, xin, yno0)),
              ("vss", (-xout, yr0, -xin, yo1 + RING_WIDTH)), ("vss", (xin, yr0, xout, yo1 + RING_WIDTH)),
              ("vdd", (-xout, yn0, -xin, yt)), ("vdd", (xin, yn0, xout, yt))):
        b.tagged.append(("met1", r[1], r[0]))

    # one implant (and lvtn) rectangle per row: no notches or slivers between neighbours
    for insts, layers in ((n1, ("nsdm", "lvtn")), (n2, ("nsdm",)), (prow, ("psdm",)),
                          ([i["MLP"], i["MLN"]], ("lvtn",))):
        for lay in layers:
            bbs = [r for r in (x.layer_bbox(lay) for x in insts) if r]
            b.rect(lay, min(r[0] for r in bbs), min(r[1] for r in bbs),
                   max(r[2] for r in bbs), max(r[3] for r in bbs))

    # sources to the rings: PMOS sources down to the n-tap ring, MTAIL source up to the p-tap ring
    for m in ("MOPP", "MPRE3", "MPRE1", "MLP", "MONP", "MPRE4", "MPRE2", "MLN"):
        s = i[m].pin("s")
        x = _cx(s)
        b.rect("met1", x - STUB_W / 2, yno0 - 0.01, x + STUB_W / 2, s[3], "vdd")
    s = i["MTAIL"].pin("s")
    b.rect("met1", s[0], s[1], s[2], yo1 + 0.01, "vss")
    # inverter NMOS sources sideways to the ring sides
    for m, sgn in (("MOPN", -1), ("MONN", 1)):
        s = i[m].pin("s")
        if sgn < 0:
            b.rect("met1", -xin - 0.01, s[1], s[2], s[3], "vss")
        else:
            b.rect("met1", s[0], s[1], xin + 0.01, s[3], "vss")
    # dummies: gate, drain and source tied to vss (ring side and bottom)
    for m, sgn in (("MDUM_L", -1), ("MDUM_R", 1)):
        for pn in ("g", "d"):
            r = i[m].pin(pn)
            if sgn < 0:
                b.rect("met1", -xin - 0.01, r[1], r[2], r[3], "vss")
            else:
                b.rect("met1", r[0], r[1], xin + 0.01, r[3], "vss")
        s = i[m].pin("s")
        b.rect("met1", s[0], yo0 - 0.01, s[2], s[3], "vss")

    # verticals between channels and to the pins
    b.vertical(X_CLK, ybot, ttop["clk"], "clk")
    for sgn, sfx in ((1, "p"), (-1, "n")):
        b.vertical(sgn * X_INP, ybot, t12["in" + sfx], "in" + sfx)
        b.vertical(sgn * X_XP, t12["x" + sfx], ttop["x" + sfx], "x" + sfx)
        b.vertical(sgn * X_LP, t2p["l" + sfx], ttop["l" + sfx], "l" + sfx)
        b.vertical(sgn * X_OUTP, t2p["out" + sfx], ytop, "out" + sfx)

    # ---- pins ---------------------------------------------------------------------------------------
    h = M3_W / 2
    prect = {
        "clk": (X_CLK - h, ybot, X_CLK + h, ybot + M3_W),
        "inp": (X_INP - h, ybot, X_INP + h, ybot + M3_W),
        "inn": (-X_INP - h, ybot, -X_INP + h, ybot + M3_W),
        "outp": (X_OUTP - h, ytop - M3_W, X_OUTP + h, ytop),
        "outn": (-X_OUTP - h, ytop - M3_W, -X_OUTP + h, ytop),
        "vdd": vdd, "vss": vss,
    }
    pins = [Pin(q.name, q.direction, q.use, "met1" if q.name in ("vdd", "vss") else "met3",
                tuple(_s(v) for v in prect[q.name]), q.description) for q in cell.pins]
    boundary = (-half, ybot, half, ytop)
    _check_shorts(b.tagged + b.inst_met1(), cell.name)
    placements = [Placement(f"L_{x.name}", x.cell, x.x, x.y, x.orient) for x in b.insts.values()]
    cell.shapes = b.shapes
    cell.placements = placements
    cell.pins = pins
    cell.boundary = tuple(_s(v) for v in boundary)
    cell.labels = []
    cell.validate()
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
