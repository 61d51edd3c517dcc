"""Shared placement and routing helpers for the project's flat, hand-planned layouts.

A layout is drawn into a `Builder`: rectangles on named drawing layers (layers.py), optionally
tagged with their net so that `check_shorts` can prove no two nets touch before any DRC tool
runs. The builder mirrors what it draws (`mx`: x -> -x about the cell axis, `my`: about a
horizontal line), so a left half drawn once gives its mirror image with the same calls.

What is here (every length in um, on the 5 nm grid; kit rule names in comments):
  Builder.rect / via1 / via2 / via3 / via_stack / vertical   wires and cuts, mirror-aware
  Builder.island      one shared diffusion: S/D columns, fingers, gate bars and pads
                      (device rows with shared diffusion, dummies as extra end fingers)
  Builder.cols_m1     met1 over S/D columns, stretched to via1 landings
  Builder.band / ring tap bands (li1 only or with a met1 strap) and closed tap rings
  Builder.channel / stub   a met2 routing channel (greedy tracks) and met1 stubs down to it
  Builder.fill_notches     same-net pad notches (m2.2)
  abba_columns        column/gate nets of a common-centroid row pair (DUM A B DUM / DUM B A DUM)
  mirror_nets         net names of the mirror half (xp <-> xn ...)
  pin_grid            x of pin centres on a pitch from the lower-left corner
  fingers             finger count for a maximum finger width
  check_shorts, area_um2
Block layouts (cells/*_layout.py, layout/<block>.py) plan their floor and call these.
"""
from __future__ import annotations

import math
from contextlib import contextmanager

from .. import rules as R
from ..describe import Cell, DescriptionError, Rect, Shape
from ..devices.mos import PC_GAP, SD, _fill

G = R.GRID
PIN_GRID = 0.46        # um: signal-pin grid (met2/met3 routing pitch class of the kit)
V1, V1_E, V1_E1 = 0.15, 0.055, 0.085        # via1 size, met1/met2 enclosures (via.4a/5a, m2.4/5)
V2, V2_E, V2_E1, V2_M3 = 0.20, 0.04, 0.085, 0.065   # via2 (via2.1a/4/4a/5)
TRUNK_W = 0.14                    # met2 wire width (m2.1 minimum: less C); via pads are local
TRACK = 0.46                      # channel track pitch
M3_W = V2 + 2 * V2_M3             # 0.33 met3 vertical width
STUB_W = 0.17                     # met1 stub width
CH_MARGIN = 0.32                  # channel edge to first/last track centre
RW = 0.29                         # tap band width with met1 (licon + 2 x 0.06 across)
DT = R.DIFF_SPACE                 # 0.27 diff to tap / diff to diff
GAP_N = 0.20                      # NMOS: diffusion to gate-bar licon (licon.14 0.19)
GAP_P = R.PLICON_PDIFF_SPACE      # PMOS: 0.235 (licon.9 + psdm.5a)
XBW = 0.25                        # li1-only crossing bands: licon + 0.04 each side (licon.5a)
SBW = 0.27                        # side tap bands: licon + 0.05 each side across
HW = R.LICON_SIZE / 2


def snap(v: float) -> float:
    return round(round(v / G) * G, 4)


def up(v: float, q: float) -> float:
    return round(math.ceil(v / q - 1e-9) * q, 4)


def touch(a: Rect, b: Rect, space: float) -> bool:
    """True if rects a and b overlap or come closer than `space` (um)."""
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


def mid_x(r: Rect) -> float:
    return snap((r[0] + r[2]) / 2)


def mid_y(r: Rect) -> float:
    return snap((r[1] + r[3]) / 2)


class Builder:
    """Flat drawing with optional mirrors (mx: x -> -x, my: y -> 2 my - y) applied in rect()."""

    def __init__(self, cell: Cell):
        self.cell = cell
        self.shapes: list[Shape] = []
        self.tagged: list[tuple[str, Rect, str]] = []   # (layer, rect, net): short check, stubs
        self.v1: list[tuple[float, float, str]] = []    # via1 centres
        self.mx, self.my = False, None

    def rect(self, layer: str, x0, y0, x1, y1, net: str = "") -> Rect:
        if self.mx:
            x0, x1 = -x0, -x1
        if self.my is not None:
            y0, y1 = 2 * self.my - y0, 2 * self.my - y1
        r = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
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

    def via3(self, x: float, y: float, net: str) -> None:
        """via3 0.2 with met3 0.09 (x) / 0.22 (y) and met4 0.065 enclosure (via3.1/4/4a, m4.3)."""
        h = 0.1
        self.rect("via3", x - h, y - h, x + h, y + h)
        self.rect("met3", x - h - 0.09, y - 0.32, x + h + 0.09, y + 0.32, net)   # 0.24 um2 (m3.6)
        self.rect("met4", x - h - 0.065, y - h - 0.065, x + h + 0.065, y + h + 0.065, net)

    def vertical(self, x: float, y0: float, y1: float, net: str) -> Rect:
        h = M3_W / 2
        return self.rect("met3", x - h, min(y0, y1) - h, x + h, max(y0, y1) + h, net)

    def band(self, kind: str, x0: float, y0: float, x1: float, y1: float, net: str,
             metal: bool = True) -> None:
        """Solid tap band (tap, implant, licon, li1 and, with metal, mcon + met1); contacts
        keep 0.25 um from the band ends (abutting bands)."""
        self.rect("tap", x0, y0, x1, y1)
        e = R.SDM_ENC_DIFF
        self.rect("psdm" if kind == "ptap" else "nsdm", x0 - e, y0 - e, x1 + e, y1 + e)
        self.rect("li1", x0, y0, x1, y1)
        cuts = [("licon1", R.LICON_SIZE, R.LICON_SPACE)]
        if metal:
            self.rect("met1", x0, y0, x1, y1, net)
            cuts.append(("mcon", R.MCON_SIZE, R.MCON_SPACE))
        horiz = (x1 - x0) >= (y1 - y0)
        for cut, size, space in cuts:
            if horiz:
                c0 = snap((y0 + y1 - size) / 2)
                for x in _fill(x0 + 0.25, x1 - 0.25, size, space):
                    self.rect(cut, x, c0, x + size, c0 + size)
            else:
                c0 = snap((x0 + x1 - size) / 2)
                for y in _fill(y0 + 0.25, y1 - 0.25, size, space):
                    self.rect(cut, c0, y, c0 + size, y + size)

    def island(self, x0: float, yd0: float, wf: float, L: float, ytop: float,
               cols: list[str], gates: list[str], pad_dx=0.0, gap: float = PC_GAP,
               contact: bool = True) -> dict:
        """One shared diffusion (implants/Vt layers drawn by the caller) from x0, bottom yd0,
        finger width wf, gate length L: S/D columns `cols` (licon/li1/mcon; met1 by cols_m1),
        vertical gates `gates`, joined per run of equal gate nets by a poly bar at licon row
        [ytop + gap, + licon] with li1 over it and one mcon + met1 pad at the run centre
        shifted by pad_dx (one value or one per run). Returns drawing coordinates (before the
        builder's mirrors): column x, gate x, pads (net, rect after mirrors), column m1 range.
        contact=False: the poly bars only (the caller contacts a bar shared with another island)."""
        n = len(gates)
        if len(cols) != n + 1:
            raise DescriptionError(f"{self.cell.name} layout: island needs {n + 1} columns, got {cols}")
        pitch = snap(L + SD)
        cx = [snap(x0 + R.DIFF_ENC_LICON_1DIR + HW + j * pitch) for j in range(n + 1)]
        gx = [snap(c + HW + R.LICON_GATE_SPACE) for c in cx[:-1]]
        x1 = snap(cx[-1] + HW + R.DIFF_ENC_LICON_1DIR)
        yd1 = snap(yd0 + wf)
        self.rect("diff", x0, yd0, x1, yd1)
        yb0 = snap(ytop + gap)
        yb1 = snap(yb0 + R.LICON_SIZE)
        for g in gx:
            self.rect("poly", g, yd0 - R.POLY_EXT_GATE, g + L, yb1 + R.POLY_ENC_LICON)
        lic = _fill(yd0 + R.DIFF_ENC_LICON_1DIR, yd1 - R.DIFF_ENC_LICON_1DIR, R.LICON_SIZE, R.LICON_SPACE)
        li_lo, li_hi = lic[0] - R.LI_ENC_LICON_1DIR, lic[-1] + R.LICON_SIZE + R.LI_ENC_LICON_1DIR
        grow = max(0.0, snap((R.LI_AREA_MIN / R.LICON_SIZE - (li_hi - li_lo)) / 2 + G))
        li_lo, li_hi = snap(li_lo - grow), snap(li_hi + grow)
        # mcons within the licon rows: column met1 ends inside the diffusion (room for the bar
        # pads 0.14 above it); short columns grow away from the bar for m1.6
        mc = _fill(lic[0], lic[-1] + R.LICON_SIZE, R.MCON_SIZE, R.MCON_SPACE)
        m_lo, m_hi = snap(mc[0] - R.M1_ENC_MCON_1DIR), snap(mc[-1] + R.MCON_SIZE + R.M1_ENC_MCON_1DIR)
        m_lo = min(m_lo, snap(m_hi - up(R.M1_AREA_MIN / (R.LICON_SIZE + 2 * R.M1_ENC_MCON), G)))
        for c in cx:
            self.rect("li1", c - HW, li_lo, c + HW, li_hi)
            for y in lic:
                self.rect("licon1", c - HW, y, c + HW, y + R.LICON_SIZE)
            for y in mc:
                self.rect("mcon", c - HW, y, c + HW, y + R.MCON_SIZE)
        pads = []
        k = run = 0
        while k < n:
            j = k
            while j + 1 < n and gates[j + 1] == gates[k]:
                j += 1
            a, b = gx[k], gx[j] + L
            ext = max(0.0, snap((R.LICON_SIZE + 2 * R.POLY_ENC_LICON_1DIR - (b - a)) / 2))
            if j - k + 1 < n and ext > snap((SD - R.POLY_SPACE) / 2) + 1e-9:
                raise DescriptionError(f"{self.cell.name} layout: gate bar of L={L} um needs "
                                       f"{ext} um poly overhang between runs; use L >= 0.33 um")
            a, b = snap(a - ext), snap(b + ext)
            self.rect("poly", a, yb0 - R.POLY_ENC_LICON, b, yb1 + R.POLY_ENC_LICON)
            if not contact:
                k, run = j + 1, run + 1
                continue
            xs = _fill(a + R.POLY_ENC_LICON_1DIR, b - R.POLY_ENC_LICON_1DIR, R.LICON_SIZE, R.LICON_SPACE)
            for x in xs:
                self.rect("licon1", x, yb0, x + R.LICON_SIZE, yb1)
            dx = pad_dx[run] if isinstance(pad_dx, (list, tuple)) else pad_dx
            mx = snap((a + b) / 2 - R.MCON_SIZE / 2 + dx)
            self.rect("li1", min(xs[0] - R.LI_ENC_LICON_1DIR, mx), yb0,
                      max(xs[-1] + R.LICON_SIZE + R.LI_ENC_LICON_1DIR, mx + R.MCON_SIZE), yb1)
            self.rect("mcon", mx, yb0, mx + R.MCON_SIZE, yb1)
            pad = self.rect("met1", mx - R.M1_ENC_MCON, yb0 - R.M1_ENC_MCON_1DIR,
                            mx + R.MCON_SIZE + R.M1_ENC_MCON, yb1 + R.M1_ENC_MCON_1DIR, gates[k])
            pads.append((gates[k], pad))
            k, run = j + 1, run + 1
        return {"x0": x0, "x1": x1, "cx": cx, "gx": gx, "pads": pads, "m": (m_lo, m_hi),
                "bar": (yb0, yb1), "yd": (yd0, yd1)}

    def bar_pad(self, x: float, yb0: float, net: str) -> Rect:
        """Contact on a poly gate bar whose licon row is [yb0, yb0 + licon] (an island drawn
        with pads=False, or a bar shared by two islands): licon, li1 (licon.8a / li.5 / li.6),
        mcon and a met1 pad (m1.4 / m1.5) centred at x. Returns the met1 pad."""
        h, yb1 = R.LICON_SIZE / 2, snap(yb0 + R.LICON_SIZE)
        self.rect("licon1", x - h, yb0, x + h, yb1)
        e = R.LI_ENC_LICON_1DIR
        self.rect("li1", x - h - e, yb0, x + h + e, yb1)
        self.rect("mcon", x - h, yb0, x + h, yb1)
        return self.rect("met1", x - h - R.M1_ENC_MCON, yb0 - R.M1_ENC_MCON_1DIR,
                         x + h + R.M1_ENC_MCON, yb1 + R.M1_ENC_MCON_1DIR, net)

    def cols_m1(self, cx: list[float], cols: list[str], lo: float, hi: float,
                vias: dict[str, list[float]] | None = None, ext: dict[str, tuple] | None = None) -> list:
        """met1 of S/D columns at x `cx` over [lo, hi] (absolute y), stretched to the via1 at
        y in vias[net] and to ext[net] = (y_lo, y_hi). Returns (net, rect) per column."""
        out = []
        mw = HW + R.M1_ENC_MCON
        for c, net in zip(cx, cols):
            a, b = lo, hi
            for y in (vias or {}).get(net, []):
                a, b = min(a, y - 0.16), max(b, y + 0.16)
            if ext and net in ext:
                a, b = min(a, ext[net][0]), max(b, ext[net][1])
            out.append((net, self.rect("met1", c - mw, a, c + mw, b, net)))
            for y in (vias or {}).get(net, []):
                self.via1(c, y, net)
        return out

    def fill_notches(self, layer: str = "met2", gap: float = 0.3) -> None:
        """Via pads of one net closer than `gap` side by side (on min-width wires): fill the
        slot between them (m2.2 counts same-net notches)."""
        pads = [(r, n) for la, r, n in self.tagged if la == layer
                and r[2] - r[0] <= 0.4 + 1e-9 and r[3] - r[1] <= 0.4 + 1e-9]
        for k, (a, na) in enumerate(pads):
            for c, nc in pads[k + 1:]:
                if na != nc:
                    continue
                y0, y1 = max(a[1], c[1]), min(a[3], c[3])
                x0, x1 = max(a[0], c[0]), min(a[2], c[2])
                if y1 > y0 and 0 < max(a[0], c[0]) - min(a[2], c[2]) < gap:
                    self.rect(layer, min(a[2], c[2]), y0, max(a[0], c[0]), y1, na)
                elif x1 > x0 and 0 < max(a[1], c[1]) - min(a[3], c[3]) < gap:
                    self.rect(layer, x0, min(a[3], c[3]), x1, max(a[1], c[1]), na)

    # ---- routing ----------------------------------------------------------------------------
    def channel(self, y_lo: float, nets: dict[str, list[float]], pairs=(),
                below: dict[str, set[str]] | None = None) -> float:
        """Tracks (greedy by x interval, insertion order bottom up) for the trunks of a channel
        from y_lo; draw them; return the channel top. nets: net -> x of its landing points.
        below (optional, channel_order): net -> nets whose track must lie below its own (a
        stub from below and one from above at the same x); insert nets in that order."""
        span = {n: [min(xs), max(xs)] for n, xs in nets.items()}
        for a, b in pairs:  # twins get the same extent
            lo, hi = min(span[a][0], span[b][0]), max(span[a][1], span[b][1])
            span[a] = span[b] = [lo, hi]
        ext = V2 / 2 + V2_E1
        tracks: list[list[tuple[float, float]]] = []
        self.track_y: dict[str, float] = {}
        self._track_i: dict[str, int] = {}
        for n in nets:
            lo, hi = span[n][0] - ext, span[n][1] + ext
            first = 1 + max((self._track_i[m] for m in (below or {}).get(n, ()) if m in nets),
                            default=-1)
            for i, used in enumerate(tracks):
                if i >= first and all(hi + 0.3 <= a or lo - 0.3 >= b for a, b in used):
                    used.append((lo, hi))
                    break
            else:
                while len(tracks) < first:
                    tracks.append([])
                tracks.append([(lo, hi)])
                i = len(tracks) - 1
            self._track_i[n] = i
            y = snap(y_lo + CH_MARGIN + i * TRACK)
            self.track_y[n] = y
            self.rect("met2", lo, y - TRUNK_W / 2, hi, y + TRUNK_W / 2, n)
        self.ntracks = len(tracks)
        return snap(y_lo + 2 * CH_MARGIN + max(0, len(tracks) - 1) * TRACK)

    def stub(self, pin: Rect, net: str) -> float:
        """met1 stub from a pin (vertically) to the net's trunk, via1 at the trunk. It leaves
        the pin centre or the nearest x (0.05 um steps, mirror-true, tab on the pin level)
        that keeps 0.14 um from every other net on met1 and met2."""
        y = self.track_y[net]
        c = snap((pin[0] + pin[2]) / 2)
        h = STUB_W / 2
        others = [t for t in self.tagged if t[2] != net]
        for k in range(0, 41):
            x = snap(c + (k + 1) // 2 * 0.05 * (1 if k % 2 else -1) * (1 if c <= 0 else -1))
            cand = [("met1", (x - h, min(y, pin[1]), x + h, max(y, pin[3]))),
                    ("met1", (min(x - h, c), pin[1], max(x + h, c), pin[3])),
                    ("met1", (x - 0.13, y - 0.16, x + 0.13, y + 0.16)),
                    ("met2", (x - 0.16, y - 0.13, x + 0.16, y + 0.13))]
            near_via = any(vy == y and 0 < abs(vx - x) < V1 + 0.17 for vx, vy, _ in self.v1)
            if not near_via and not any(la == lb and touch(ra, rb, R.M1_SPACE - 1e-6)
                                        for la, ra in cand for lb, rb, _ in others):
                break
        else:
            # no free x for a via of its own: join a via1 of the same net already on the trunk
            # (e.g. a stub from the other side of the channel) if one is in reach
            for vx, vy, vn in sorted(self.v1, key=lambda v: abs(v[0] - c)):
                if vn != net or vy != y or abs(vx - c) > 1.0:
                    continue
                # a jog at the pin level to the via's x, or straight up and a jog at the trunk
                for cand in ([("met1", (vx - h, min(y, pin[1]), vx + h, max(y, pin[3]))),
                              ("met1", (min(vx - h, c), pin[1], max(vx + h, c), pin[3]))],
                             [("met1", (c - h, min(y, pin[1]), c + h, max(y, pin[3]))),
                              ("met1", (min(vx, c) - 0.13, y - 0.16, max(vx, c) + 0.13, y + 0.16))]):
                    if not any(la == lb and touch(ra, rb, R.M1_SPACE - 1e-6)
                               for la, ra in cand for lb, rb, _ in others):
                        for la, ra in cand:
                            self.rect(la, *ra, net)
                        return vx
            x = c
            cand = [("met1", (x - h, min(y, pin[1]), x + h, max(y, pin[3])))]
            hit = [(lb, rb, nb) for la, ra in cand for lb, rb, nb in others
                   if la == lb and touch(ra, rb, R.M1_SPACE - 1e-6)]
            raise DescriptionError(f"{self.cell.name} layout: no free x for the {net} stub from "
                                   f"pin {pin} to its trunk at y={y} (straight path hits {hit[:4]})")
        self.rect("met1", x - h, min(y, pin[1]), x + h, max(y, pin[3]), net)
        if x != c:
            self.rect("met1", min(x - h, c), pin[1], max(x + h, c), pin[3], net)
        for vx, vy, vn in list(self.v1):   # close pads of the same net: fill the notch (m1.2)
            if vn == net and vy == y and 0 < abs(vx - x) < 0.40:
                self.rect("met1", min(vx, x) - 0.13, y - 0.16, max(vx, x) + 0.13, y + 0.16, net)
        self.via1(x, y, net)
        return x


    # ---- generic additions (mirrors, stacks, rings) ---------------------------------------
    @contextmanager
    def mirrored(self, mx: bool = False, my: float | None = None):
        """Draw the body with x -> -x (mx) and/or y -> 2 my - y (my) applied; restores after."""
        old = self.mx, self.my
        self.mx, self.my = mx, my
        try:
            yield self
        finally:
            self.mx, self.my = old

    def via_stack(self, x: float, y: float, net: str, top: str = "met3") -> Rect:
        """via1 (and via2, via3) at one point: met1 up to `top` (met2, met3 or met4), whose
        landing pad meets the layer's minimum area on its own (a pin can sit on it).
        Returns the top pad."""
        order = ("met2", "met3", "met4")
        if top not in order:
            raise DescriptionError(f"{self.cell.name} layout: via_stack top {top!r} not in {order}")
        self.via1(x, y, net)
        if top != "met2":
            self.via2(x, y, net)
        if top == "met4":
            self.via3(x, y, net)
        pad = [r for la, r, n in self.tagged if la == top and n == net
               and r[0] <= x <= r[2] and r[1] <= y <= r[3]][-1]
        return self.min_area(top, pad, net)

    def min_area(self, layer: str, r: Rect, net: str) -> Rect:
        """Grow rect r (absolute coordinates, already drawn) along its longer side, about its
        centre, to the layer's minimum area (rules.AREA_MIN); draws the grown rect if needed."""
        w, h = r[2] - r[0], r[3] - r[1]
        need = R.AREA_MIN[layer]
        if w * h >= need - 1e-9:
            return r
        if h >= w:
            d = up((need / w - h) / 2, G)
            g = (r[0], snap(r[1] - d), r[2], snap(r[3] + d))
        else:
            d = up((need / h - w) / 2, G)
            g = (snap(r[0] - d), r[1], snap(r[2] + d), r[3])
        old = self.mx, self.my
        self.mx, self.my = False, None      # r is absolute: draw without the mirrors
        try:
            return self.rect(layer, *g, net)
        finally:
            self.mx, self.my = old

    def ring(self, kind: str, x0: float, y0: float, x1: float, y1: float, net: str,
             width: float = RW, side_width: float | None = None,
             metal: tuple[str, ...] = ("bottom", "top", "left", "right")) -> Rect:
        """Closed tap ring of four bands around the opening (x0, y0)-(x1, y1): bottom and top
        `width` wide over the full outer width, the sides `side_width` (default `width`)
        between them. Sides named in `metal` get mcon + a met1 strap (>= RW wide), the others
        li1 only (a routing channel may cross them on met1). Returns the outer rect."""
        sw = width if side_width is None else side_width
        X0, X1, Y0, Y1 = snap(x0 - sw), snap(x1 + sw), snap(y0 - width), snap(y1 + width)
        for side, r in (("bottom", (X0, Y0, X1, y0)), ("top", (X0, y1, X1, Y1)),
                        ("left", (X0, y0, x0, y1)), ("right", (x1, y0, X1, y1))):
            self.band(kind, *r, net, metal=side in metal)
        return (X0, Y0, X1, Y1)


def abba_columns(a: tuple[str, str], b: tuple[str, str], shared: str, nf: int,
                 dummy: str = "vss") -> tuple[list[str], list[str], list[str], list[str]]:
    """S/D column nets and gate nets of a common-centroid row pair (a 2-D ABBA quad).

    a, b = (drain net, gate net) of the two devices, each split in halves of `nf` fingers that
    share their source `shared`; one dummy finger (gate, outer column on `dummy`) at each end.
    Row 1: DUM A B DUM, row 2: the reverse, DUM B A DUM (draw it above row 1 with the same x
    plan: the A and B centroids then coincide on the axis in x and between the rows in y).
    Returns (cols1, gates1, cols2, gates2); len(cols) = len(gates) + 1 = 2 nf + 3."""
    if nf < 1:
        raise DescriptionError(f"abba_columns: nf={nf} must be >= 1")
    pa = [shared if (nf - i) % 2 == 0 else a[0] for i in range(nf + 1)]   # ends on shared
    pb = [shared if i % 2 == 0 else b[0] for i in range(nf + 1)]          # starts on shared
    cols1 = [dummy] + pa + pb[1:] + [dummy]
    gates1 = [dummy] + [a[1]] * nf + [b[1]] * nf + [dummy]
    return cols1, gates1, cols1[::-1], gates1[::-1]


def channel_order(from_below: list[tuple[str, float]], from_above: list[tuple[str, float]],
                  nets: list[str], clear: float = 0.36, twins=(),
                  swap: dict[str, str] | None = None) -> tuple[list[str], dict[str, set[str]]]:
    """Track order of a two-sided channel (vertical constraints): a stub coming up from below
    at x and one of another net coming down from above within `clear` of x cross unless the
    lower pin's net has the lower track. twins: pairs (a, b) of mirrored nets that are to share
    one track height (their constraints are joined, with the nets below seen through `swap`).
    Returns (nets in an order that respects every constraint, keeping the given order where
    free; net -> nets that must lie below it) for Builder.channel; DescriptionError names a
    cycle (no track order exists: move a pin)."""
    below: dict[str, set[str]] = {n: set() for n in nets}
    for nb, xb in from_below:
        for na, xa in from_above:
            if na != nb and abs(xa - xb) < clear and na in below and nb in below:
                below[na].add(nb)
    sw = swap or {}
    for a, c in twins:
        if a in below and c in below:
            u = below[a] | below[c]
            u |= {sw.get(n, n) for n in u}
            below[a] = below[c] = {n for n in u if n in below} - {a, c}
    order, done = [], set()
    while len(order) < len(nets):
        ready = [n for n in nets if n not in done and below[n] <= done]
        if not ready:
            left = [n for n in nets if n not in done]
            raise DescriptionError(f"channel: no track order for {left} (vertical constraints "
                                   f"{ {n: sorted(below[n] - done) for n in left} })")
        order.append(ready[0])
        done.add(ready[0])
    return order, below


def mirror_nets(nets, swap: dict[str, str]):
    """Net names seen by the mirror half: each name through `swap` (xp -> xn ...)."""
    return [swap.get(n, n) for n in nets]


def pin_grid(x0: float, x1: float, pitch: float, margin: float = 0.0) -> list[float]:
    """x of pin centres k * pitch from x0 (the cell's lower-left corner), inside
    [x0 + margin, x1 - margin]."""
    n = int(math.floor((x1 - x0) / pitch + 1e-9))
    return [snap(x0 + k * pitch) for k in range(1, n + 1)
            if x0 + margin - 1e-9 <= x0 + k * pitch <= x1 - margin + 1e-9]


def fingers(w: float, nf: int, fw_max: float) -> int:
    """Smallest finger count >= nf with fingers <= fw_max um wide and on the 5 nm grid."""
    n = nf
    while n < 64 and (w / n > fw_max + 1e-9 or abs(w / n - snap(w / n)) > 1e-9):
        n += 1
    return n if abs(w / n - snap(w / n)) < 1e-9 else nf


def check_shorts(tagged: list[tuple[str, Rect, str]], cell: str) -> None:
    """Different nets on the same layer must not touch or come closer than the min spacing."""
    space = {"met1": R.M1_SPACE, "met2": 0.14, "met3": 0.30, "met4": 0.30}
    bad = []
    for k, (la, ra, na) in enumerate(tagged):
        for lb, rb, nb in tagged[k + 1:]:
            if la != lb or na == nb:
                continue
            if touch(ra, rb, space[la] - 1e-6):
                bad.append(f"{la}: {na} {ra} vs {nb} {rb}")
    if bad:
        raise DescriptionError(f"{cell} layout: {len(bad)} spacing/short conflicts, e.g. "
                               + "; ".join(bad[:6]))


def area_um2(cell: Cell) -> float:
    x0, y0, x1, y1 = cell.boundary
    return round((x1 - x0) * (y1 - y0), 3)




def bbox(rs: list[Rect]) -> Rect:
    """Bounding box of rectangles."""
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def grow(r: Rect, d: float) -> Rect:
    """Rectangle r grown by d on every side (on the grid)."""
    return (snap(r[0] - d), snap(r[1] - d), snap(r[2] + d), snap(r[3] + d))


# ---- generic blocks of a latch floor: clocked tail row, 2-D common-centroid input quad --------
TAIL_BAR_GAP = 0.20               # tail: diffusion to its gate-bar licon (licon.14 0.19)


def tail_plan(w: float, nf: int) -> dict:
    """x plan of a clocked tail with horizontal gates (tail_row): nf fingers of w / nf um, one
    segment (odd nf: gate bar left, ground bar right) or two mirrored segments sharing one gate
    bar on the axis (even nf). Returns nseg, xa/xb (diffusion x of the right segment), wt
    (finger width) and need (half width from the axis to the inner edge of a side tap band)."""
    nseg = 2 if nf % 2 == 0 else 1
    wt = snap(w / nf)
    if nseg == 2:                          # right segment; its gate-bar licon centred on x = 0
        xa = snap(TAIL_BAR_GAP + HW)
    else:                                  # bar side needs 0.605 to the tap, ground side 0.27
        xa = snap((TAIL_BAR_GAP + R.LICON_SIZE + R.PLICON_PDIFF_SPACE - DT - wt) / 2)
    xb = snap(xa + wt)
    need = max(-xa + TAIL_BAR_GAP + R.LICON_SIZE + R.PLICON_PDIFF_SPACE, xb + DT)
    return {"nseg": nseg, "xa": xa, "xb": xb, "wt": wt, "nf": nf, "need": snap(need)}


def tail_row(b: "Builder", tp: dict, l: float, y0: float, gate: str, shared: str, ground: str,
             strip_x: list[float], pin_x: float, implant_top: float) -> dict:
    """Draw the clocked tail of tail_plan `tp` (gate length l) from y0 up: horizontal gates,
    S/D strips alternating ground / shared from the top (the top strip is always `shared`; its
    met1 runs across every x of strip_x, where the input rows' shared columns come down to it);
    ground strips reach a met1 bar at the segment's outer end that goes down to y = 0 (the tap
    band); the gate bar(s) join on met2 at the bar's strip y and reach met3 at x = 0 and at
    pin_x. nsdm covers the row up to implant_top (the input rows above share it).
    Returns cy (strip y), top (diffusion top), bar_x, gate_y."""
    nseg, xa, xb, wt = tp["nseg"], tp["xa"], tp["xb"], tp["wt"]
    f = tp["nf"] // nseg
    pt = snap(l + SD)
    cy = [snap(y0 + R.DIFF_ENC_LICON_1DIR + HW + j * pt) for j in range(f + 1)]
    tnet = lambda j: shared if (f - j) % 2 == 0 else ground
    top = snap(cy[-1] + HW + R.DIFF_ENC_LICON_1DIR)
    bar_x = []
    e = R.SDM_ENC_DIFF
    b.rect("nsdm", (-xb if nseg == 2 else xa) - e, y0 - e, xb + e, implant_top - e)
    mw = HW + R.M1_ENC_MCON
    for mirror in ((False, True) if nseg == 2 else (False,)):
        b.mx = mirror
        sg = -1 if mirror else 1
        b.rect("diff", xa, y0, xb, top)
        xt0 = snap(xa - TAIL_BAR_GAP - R.LICON_SIZE)          # bar licon column
        for j in range(f):
            g0 = snap(cy[j] + HW + R.LICON_GATE_SPACE)
            b.rect("poly", xt0 - R.POLY_ENC_LICON, g0, xb + R.POLY_EXT_GATE, g0 + l)
        gtop = snap(cy[f - 1] + HW + R.LICON_GATE_SPACE + l)
        b.rect("poly", xt0 - R.POLY_ENC_LICON, cy[0] - HW - R.POLY_ENC_LICON_1DIR,
               xt0 + R.LICON_SIZE + R.POLY_ENC_LICON, gtop)
        b.rect("licon1", xt0, cy[0] - HW, xt0 + R.LICON_SIZE, cy[0] + HW)
        b.rect("npc", xt0 - R.NPC_ENC_PLICON, cy[0] - HW - R.NPC_ENC_PLICON,
               xt0 + R.LICON_SIZE + R.NPC_ENC_PLICON, cy[0] + HW + R.NPC_ENC_PLICON)
        b.rect("li1", xt0, cy[0] - HW - R.LI_ENC_LICON_1DIR, xt0 + R.LICON_SIZE,
               cy[0] + HW + R.LI_ENC_LICON_1DIR)
        b.rect("mcon", xt0, cy[0] - HW, xt0 + R.LICON_SIZE, cy[0] + HW)
        b.mx = False
        bx = snap(sg * (xt0 + HW))
        bar_x.append(bx)
        b.via1(bx, cy[0], gate, m1_long="y", m2_long="x")
        b.mx = mirror
        vbar = (xb, snap(xb + RW))
        lic = _fill(xa + R.DIFF_ENC_LICON_1DIR, xb - R.DIFF_ENC_LICON_1DIR, R.LICON_SIZE, R.LICON_SPACE)
        la, lb = snap(lic[0] - R.LI_ENC_LICON_1DIR), snap(lic[-1] + R.LICON_SIZE + R.LI_ENC_LICON_1DIR)
        # mcons keep their met1 0.14 clear of the gate pad (left) and the ground bar (right)
        mc = _fill(snap(max(la, xa + R.M1_ENC_MCON_1DIR)),
                   snap(min(lb, xb - R.M1_SPACE - R.M1_ENC_MCON_1DIR)), R.MCON_SIZE, R.MCON_SPACE)
        for j in range(f + 1):
            net, c = tnet(j), cy[j]
            b.rect("li1", la, c - HW, lb, c + HW)
            for x in lic:
                b.rect("licon1", x, c - HW, x + R.LICON_SIZE, c + HW)
            for x in mc:
                b.rect("mcon", x, c - HW, x + R.MCON_SIZE, c + HW)
            m0, m1 = snap(mc[0] - R.M1_ENC_MCON_1DIR), snap(mc[-1] + R.MCON_SIZE + R.M1_ENC_MCON_1DIR)
            b.rect("met1", m0, c - HW - R.M1_ENC_MCON, vbar[1] if net == ground else m1,
                   c + HW + R.M1_ENC_MCON, net)
        top_g = max(cy[j] for j in range(f + 1) if tnet(j) == ground)
        b.rect("met1", vbar[0], 0.0, vbar[1], top_g + HW + R.M1_ENC_MCON, ground)
        b.mx = False
        ts = [j for j in range(f + 1) if tnet(j) == shared]
        if len(ts) > 1:                   # several shared strips: short met2 joins
            xs = [snap(sg * (xa + xb) / 2)] if nseg == 2 or wt < 1.2 else [snap(xa + wt / 4), snap(xb - wt / 4)]
            for x in xs:
                for j in ts:
                    b.via1(x, cy[j], shared, m1_long="x", m2_long="x")
                b.rect("met2", x - 0.13, cy[ts[0]] - 0.13, x + 0.13, cy[ts[-1]] + 0.13, shared)
    b.mx = False
    lo_t = min(strip_x + [-xb if nseg == 2 else xa]) - mw
    hi_t = max(strip_x + [xb]) + mw
    b.rect("met1", lo_t, cy[f] - mw, hi_t, cy[f] + mw, shared)
    b.rect("met2", min(bar_x + [pin_x]) - 0.16, cy[0] - 0.13, max(bar_x + [pin_x]) + 0.16, cy[0] + 0.13, gate)
    b.via2(0.0, cy[0], gate)
    b.rect("met3", min(pin_x, 0.0) - M3_W / 2, cy[0] - M3_W / 2, max(pin_x, 0.0) + M3_W / 2,
           cy[0] + M3_W / 2, gate)
    return {"cy": cy, "top": top, "bar_x": bar_x, "gate_y": cy[0], "f": f}


def abba_quad(b: "Builder", xl0: float, y0: float, wf: float, L: float, nf_h: int,
              a: tuple[str, str], c: tuple[str, str], shared: str, x_v: float, x_in: float,
              y_pin: float, shared_y: float, dummy: str = "vss", pad_keep: float = 0.39,
              x_v2: float | None = None) -> dict:
    """A 2-D common-centroid input quad (abba_columns): row 1 DUM A B DUM from (xl0, y0) with
    its gate bars on top, row 2 its y-mirror above (bars facing), so A's and B's centroids
    both sit on the axis x = 0. a, c = (drain, gate) nets; every `shared` column is one met1
    line from shared_y (a met1 strip of that net below, e.g. tail_row's top strip) through
    both rows. Drains: min-width met2 straps over their own columns (row 1 a at ya, c at yb;
    row 2 c at mir(ya), a at mir(yb): point-symmetric), each to a via2 on its met3 vertical
    at -x_v (a) / +x_v (c) (the caller draws the verticals up from trk1). Gates: a met2 trunk
    per net at each bar centre, met1 stubs from the pads, via2 + met3 vertical at -x_in / +x_in
    (sign: a left) from y_pin (the pin's bottom) up. Returns the geometry the caller routes on:
    isl1/isl2 (Builder.island results), cols1/cols2, row_m1 (column met1 per row), trk1/trk2
    (drain strap y), rows (r1d0, r1top, r2d0, r2top), bars (yb1c, yb2c), ccx (column x),
    shared_x, centroids (name -> (x, y) of A/B halves and dummies).
    x_v2 (opt-in, x-mirror drains): every strap at one y per row (no strap crosses the axis),
    row 1 a to -x_v / c to +x_v, row 2 c to -x_v2 / a to +x_v2 (the caller draws four verticals
    and joins them), and each crossing gate stub gets a via-less twin at its mirror x."""
    cols1, gates1, cols2, gates2 = abba_columns(a, c, shared, nf_h, dummy)
    ng = 2 * nf_h + 2
    pitch = snap(L + SD)
    ccx = [snap(xl0 + R.DIFF_ENC_LICON_1DIR + HW + k * pitch) for k in range(ng + 1)]
    tcx = [x for x, n in zip(ccx, cols1) if n == shared]
    r1d0, r1top = snap(y0), snap(y0 + wf)
    ya = snap(r1top - 0.24)
    yb = snap(ya - min(1.2, max(0.46, wf - 0.5)))
    b1 = snap(r1top + GAP_N)
    b2 = snap(b1 + 0.48)
    M = (b1 + R.LICON_SIZE + b2) / 2                       # row 2 = mirror of row 1 about y = M
    mir = lambda y: snap(2 * M - y)
    r2d0, r2top = mir(r1top), mir(r1d0)
    yb1c, yb2c = snap(b1 + HW), snap(b2 + HW)
    # gate pads between the shared columns (which cross the bar gap on met1)
    span = (snap(ccx[nf_h + 1] + HW + R.LICON_GATE_SPACE + 0.085),
            snap(ccx[ng - 1] - HW - R.LICON_GATE_SPACE - 0.085))
    free = [snap(span[0] + k * G) for k in range(int(round((span[1] - span[0]) / G)) + 1)]
    free = [x for x in free if all(abs(x - t) >= pad_keep - 1e-9 for t in tcx)]
    xs1 = free[:1]
    xs2 = [x for x in free if xs1 and x >= xs1[0] + 0.40 - 1e-9][:1]
    if not xs1 or not xs2:
        raise DescriptionError(f"{b.cell.name} layout: no room for the input gate pads between "
                               f"the {shared} columns (L={L}, {nf_h} fingers per half)")
    x_s1, x_s2 = xs1[0], xs2[0]
    run_c = lambda k0, k1: snap((ccx[k0] + ccx[k1]) / 2)
    cd = run_c(nf_h + 1, ng - 1)
    dd = snap(min(0.0, (ccx[1] - pad_keep) - run_c(0, 1)))   # dummy pads outward
    isl1 = b.island(xl0, r1d0, wf, L, r1top, cols1, gates1,
                    pad_dx=[dd, snap(-x_s1 + cd), snap(x_s1 - cd), -dd], gap=GAP_N)
    b.my = M
    isl2 = b.island(xl0, r1d0, wf, L, r1top, cols2, gates2,
                    pad_dx=[dd, snap(-x_s2 + cd), snap(x_s2 - cd), -dd], gap=GAP_N)
    b.my = None
    m_lo, m_hi = isl1["m"]
    if x_v2 is not None:
        yb = ya
    trk1, trk2 = {a[0]: ya, c[0]: yb}, {c[0]: mir(ya), a[0]: mir(yb)}
    row_m1 = {}
    for k, (isl, cols, tr, lohi) in enumerate(((isl1, cols1, trk1, (m_lo, m_hi)),
                                               (isl2, cols2, trk2, (mir(m_hi), mir(m_lo))))):
        row_m1[k] = b.cols_m1(isl["cx"], cols, lohi[0], lohi[1], {n: [tr[n]] for n in (a[0], c[0])})
    mw = HW + R.M1_ENC_MCON
    for x in tcx:                  # shared columns: one met1 line each through both rows
        b.rect("met1", x - mw, shared_y - mw, x + mw, mir(m_lo), shared)
    row2_x = {a[0]: -x_v, c[0]: x_v} if x_v2 is None else {a[0]: x_v2, c[0]: -x_v2}
    for cols, tr, xvr in ((cols1, trk1, {a[0]: -x_v, c[0]: x_v}), (cols2, trk2, row2_x)):
        for n, xv in ((a[0], xvr[a[0]]), (c[0], xvr[c[0]])):
            xs = [x for x, m in zip(ccx, cols) if m == n] + [xv]
            b.rect("met2", min(xs) - 0.13, tr[n] - TRUNK_W / 2, max(xs) + 0.13, tr[n] + TRUNK_W / 2, n)
            b.via2(xv, tr[n], n)
    pad1 = [r for _, r in isl1["pads"]]
    pad2 = [r for _, r in isl2["pads"]]
    ix = max(max(abs(mid_x(r)) for r in pad1[1:3] + pad2[1:3]) + 0.16, x_in + 0.2)
    b.rect("met2", -ix, yb1c - TRUNK_W / 2, ix, yb1c + TRUNK_W / 2, a[1])
    b.rect("met2", -ix, yb2c - TRUNK_W / 2, ix, yb2c + TRUNK_W / 2, c[1])
    for r, net, y in ((pad1[1], a[1], yb1c), (pad2[1], c[1], yb2c),
                      (pad1[2], c[1], yb2c), (pad2[2], a[1], yb1c)):
        x = mid_x(r)
        b.rect("met1", x - STUB_W / 2, min(y, mid_y(r)), x + STUB_W / 2, max(y, mid_y(r)), net)
        b.via1(x, y, net)
    if x_v2 is not None:          # twins of the crossing stubs (x-mirror, net swapped, no via)
        for r, net, y in ((pad1[1], a[1], yb2c), (pad2[1], c[1], yb1c)):
            x = mid_x(r)
            b.rect("met1", x - STUB_W / 2, min(y, mid_y(r)), x + STUB_W / 2, max(y, mid_y(r)), net)
            b.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
    b.via2(-x_in, yb1c, a[1])
    b.via2(x_in, yb2c, c[1])
    b.vertical(-x_in, y_pin + M3_W / 2, yb2c, a[1])
    b.vertical(x_in, y_pin + M3_W / 2, yb2c, c[1])
    cen = lambda isl, i, j: snap(sum(g + L / 2 for g in isl["gx"][i:j]) / (j - i))
    yc1, yc2 = snap((r1d0 + r1top) / 2), snap((r2d0 + r2top) / 2)
    e = R.SDM_ENC_DIFF
    b.rect("nsdm", xl0 - e, r1d0 - e, -xl0 + e, r2top + e)
    b.rect("npc", xl0, b1 - R.NPC_ENC_PLICON, -xl0, b2 + R.LICON_SIZE + R.NPC_ENC_PLICON)
    return {"isl1": isl1, "isl2": isl2, "cols1": cols1, "cols2": cols2, "row_m1": row_m1,
            "trk1": trk1, "trk2": trk2, "rows": (r1d0, r1top, r2d0, r2top), "bars": (yb1c, yb2c),
            "ccx": ccx, "shared_x": tcx, "m_top": max(r[3] for _, r in row_m1[1]),
            "centroids": {"A1": (cen(isl1, 1, 1 + nf_h), yc1), "B1": (cen(isl1, 1 + nf_h, 1 + 2 * nf_h), yc1),
                          "B2": (cen(isl2, 1, 1 + nf_h), yc2), "A2": (cen(isl2, 1 + nf_h, 1 + 2 * nf_h), yc2),
                          "DL1": (cen(isl1, 0, 1), yc1), "DR1": (cen(isl1, ng - 1, ng), yc1),
                          "DL2": (cen(isl2, 0, 1), yc2), "DR2": (cen(isl2, ng - 1, ng), yc2)}}
