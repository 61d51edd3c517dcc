"""Layout of the bootstrapped sample-and-hold (issue 7), parametric in ShParams.

Built from the same Cell as the netlist: every MOS of cell.devices is drawn by devices/mos.py
(tap=True, no dummies, so the extracted device list equals the schematic one), the two MIM
caps by devices/mim.py. Floorplan (x to the right, um):

    pins vin clk vdd vss (met2, top edge)            CB (boost cap, top/bot)
    channel: one met3 track per net, met2 stubs      |
    -------------------- p+ guard ring (vss) ----------------------------------
    | MG1 MX1 | MB3 MX2 MX3 | MB2 | MIP | MIN MB1 MK2 | [dnwell: MK1 MB4 MS] |  vout  CH
    |  HV n   |  HV p (top) | top | vdd |   LV n      |  n+ ring (vdd)       |  stack (hold
    --------------------------------------------------------------------------  cap, 500 fF)
                                                                   vout pin (met2, bottom edge)

Each device row group shares one well and one body net: its body taps (b straps, centred on
y = 0) are joined by a met1 bar with one met2 stub. Every other terminal has its own met2
stub (0.28 um wide) straight up to its net's met3 track. The switch MS, MB4 and MK1 sit in an
isolated p-well (body bk): deep n-well with an n+ tap ring in an nwell band tied to vdd
(nwell 0.45 outside and 1.15 inside the dnwell edge, nwell.5a / nwell.6), p+ tap = bk.

Hold node shield: vout never enters the channel. It leaves MS's source strap on met2 to
the right (crossing only the vdd n-ring and the vss p-ring, both met1), climbs to met4 and
lands on CH's top plate; CH's bottom plate (met3) is vss and lies under it, and the vout pin
runs down to the bottom edge. No clk/clkb shape comes within CLK_VOUT_MIN_UM of a vout shape
(checked by clock_clearance(); tests/test_sh_layout.py asserts it).
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

from ..describe import Cell, DescriptionError, Label, Pin, Placement, Rect, Shape, snap
from ..devices.mim import mim_cap
from ..devices.mos import mos
from ..devices.ring import RING_WIDTH, guard_ring

# Routing sizes (um): kit rule names in comments.
V1, V2, V3 = 0.15, 0.20, 0.20      # via.1a, via2.1a, via3.1 cut sizes
M2W = 0.28                         # met2 stub width: via1 enc 0.065 (m2.4), via2 enc 0.04 (via2.4)
TRACK_W, TRACK_PITCH = 0.40, 0.80  # met3 tracks: m3.1 0.3, m3.2 0.3; via2 enc 0.1 (m3.4)
PAD3 = 0.50                        # met3 landing pad (m3.6 min area 0.24 um^2)
CLK_VOUT_MIN_UM = 2.0              # required clearance of clock nets from the hold node

ORDER = [  # (group, devices left to right, gap inside the group um)
    ("hvn", ["MG1", "MX1"], 0.8),          # thick NMOS, substrate (vss); hvntm.2 0.7
    ("hvp", ["MB3", "MX2", "MX3"], 0.0),   # thick PMOS, one n-well (top): abutted wells merge
    ("lvp_top", ["MB2"], 0.0),             # PMOS, own n-well (top)
    ("lvp_vdd", ["MIP"], 0.0),             # PMOS, n-well (vdd)
    ("lvn", ["MIN", "MB1", "MK2"], 0.4),   # NMOS, substrate (vss)
    ("iso", ["MK1", "MB4", "MS"], 0.5),    # NMOS lvt, isolated p-well (bk) in deep n-well
]
GROUP_GAP = {"hvp": 1.2, "lvp_top": 2.1, "lvp_vdd": 1.4, "lvn": 1.0, "iso": 0.8}
TRACKS = ["vss", "vdd", "clk", "clkb", "x", "g", "bk", "vin", "bot", "top"]  # bottom to top
CLOCKS = ("clk", "clkb")
# internal nets named by label-purpose text on their track ("g" is left out: the flattened
# mos sub-cells keep pin texts that equal a top-level text, and their gate pins are "g")
INTERNAL = ("top", "bot", "x", "bk", "clkb")


@dataclass
class Layout:
    shapes: list[Shape]
    placements: list[Placement]
    labels: list[Label]
    pins: list[Pin]
    boundary: Rect
    routes: list[tuple[str, Shape]] = field(default_factory=list)  # net-tagged routing shapes


class _Router:
    """Net-tagged rectangles (the routing drawn at the top level)."""

    def __init__(self):
        self.items: list[tuple[str, Shape]] = []

    def rect(self, net: str, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.items.append((net, Shape.rect(layer, snap(x0), snap(y0), snap(x1), snap(y1))))

    def via1(self, net: str, x: float, y: float) -> None:
        """met1 pad 0.32 x 0.26 (via.4a/5a), cut, met2 pad 0.28 x 0.32 (m2.4/m2.5)."""
        h = V1 / 2
        self.rect(net, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect(net, "via", x - h, y - h, x + h, y + h)
        self.rect(net, "met2", x - M2W / 2, y - 0.16, x + M2W / 2, y + 0.16)

    def via2(self, net: str, x: float, y: float, pad3: bool = False) -> None:
        h = V2 / 2
        self.rect(net, "met2", x - M2W / 2, y - h - 0.085, x + M2W / 2, y + h + 0.085)
        self.rect(net, "via2", x - h, y - h, x + h, y + h)
        if pad3:
            self.rect(net, "met3", x - PAD3 / 2, y - PAD3 / 2, x + PAD3 / 2, y + PAD3 / 2)

    def via3(self, net: str, x: float, y: float) -> None:
        h = V3 / 2
        self.rect(net, "met3", x - PAD3 / 2, y - PAD3 / 2, x + PAD3 / 2, y + PAD3 / 2)
        self.rect(net, "via3", x - h, y - h, x + h, y + h)
        self.rect(net, "met4", x - PAD3 / 2, y - PAD3 / 2, x + PAD3 / 2, y + PAD3 / 2)

    def vline2(self, net: str, x: float, y0: float, y1: float) -> None:
        self.rect(net, "met2", x - M2W / 2, min(y0, y1), x + M2W / 2, max(y0, y1))


def _pin(cell: Cell, name: str, dx: float, dy: float) -> Rect:
    r = cell.pin(name).rect
    return (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)


def _c(r: Rect) -> tuple[float, float]:
    return snap((r[0] + r[2]) / 2), snap((r[1] + r[3]) / 2)


def _bbox(rs: list[Rect]) -> Rect:
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def _grow(r: Rect, d: float) -> Rect:
    return (snap(r[0] - d), snap(r[1] - d), snap(r[2] + d), snap(r[3] + d))


def build(cell: Cell, p) -> Layout:
    """The layout of `cell` (the bootstrap_sh netlist Cell built from ShParams `p`)."""
    devs = {d.name: d for d in cell.devices}
    where = f"bootstrap_sh layout"
    r = _Router()
    placements: list[Placement] = []
    shapes: list[Shape] = []
    stubs: list[tuple[str, float, float]] = []          # (net, x, y of via1) -> up to track
    iso = "MK1" in devs                                  # body_follow: isolated p-well
    x = 0.0
    prev_nwell_right = None                              # right edge of the last LV n-well
    row_boxes: list[Rect] = []
    ms_info = None
    for gname, names, gap_in in ORDER:
        names = [n for n in names if n in devs]
        if not names:
            continue
        if gname == "iso" and not iso:                   # body = vss: a plain substrate group
            gname = "lvn_sw"
        cells = [mos(devs[n], tap=True, name=f"bootstrap_sh_{n}") for n in names]
        dy = [-_c(c.pin("b").rect)[1] for c in cells]   # b strap centre on y = 0
        x += GROUP_GAP.get(gname, 1.0) if placements else 0.0
        if gname == "iso":   # ring + wells on the left, and nwell.7: 4.5 um n-well to dnwell
            x = snap(x + 0.52 + 0.6 + 1.6)
            if prev_nwell_right is not None:
                x = max(x, snap(prev_nwell_right + 4.55 - 0.45 + 0.52 + 0.6 + 1.6))
        x0 = x
        body = {devs[n].terminals["b"] for n in names}
        if len(body) != 1:
            raise DescriptionError(f"{where}: group {gname} mixes body nets {sorted(body)}")
        bnet = body.pop()
        gboxes = []
        for c, n, ddy in zip(cells, names, dy):
            ddy = snap(ddy)
            placements.append(Placement(f"L_{n}", c, snap(x), ddy))
            b = c.boundary
            gboxes.append((x + b[0], ddy + b[1], x + b[2], ddy + b[3]))
            t = devs[n].terminals
            for term in ("g", "d", "s"):
                pr = _pin(c, term, x, ddy)
                cx, cy = _c(pr)
                if term == "g":      # via left of the gate pad (keeps 0.14 to the s stub)
                    cx = snap(cx - 0.2)
                    r.rect(t["g"], "met1", cx - 0.16, pr[1], pr[2], pr[3])
                elif term == "s":    # first source column
                    cx = snap(pr[0] + 0.115)
                else:                # first drain column
                    cx = snap(pr[0] + 0.115)
                if n == "MS" and term == "s":
                    ms_info = (pr, cy)
                    continue
                r.via1(t[term], cx, cy)
                stubs.append((t[term], cx, cy))
            x = snap(x + b[2] + gap_in)
        # body bar joining the b straps, via at its left end
        bl = _pin(cells[0], "b", x0, snap(dy[0]))
        br = _pin(cells[-1], "b", gboxes[-1][0], snap(dy[-1]))
        r.rect(bnet, "met1", x0 - 0.52, -0.145, br[2], 0.145)
        r.via1(bnet, x0 - 0.35, 0.0)
        stubs.append((bnet, snap(x0 - 0.35), 0.0))
        gboxes.append((x0 - 0.52, -0.145, br[2], 0.145))
        gbox = _bbox(gboxes)
        x = gbox[2]
        if gname in ("lvp_top", "lvp_vdd"):
            prev_nwell_right = gbox[2]
        if gname == "iso":
            inner = _grow(gbox, 0.6)                     # nwell inner edge (n+ diff 0.34 away)
            outer = _grow(inner, 1.6)
            dn = _grow(inner, 1.15)
            shapes.append(Shape.rect("dnwell", *dn))
            shapes += [Shape.rect("nwell", outer[0], outer[1], outer[2], inner[1]),
                       Shape.rect("nwell", outer[0], inner[3], outer[2], outer[3]),
                       Shape.rect("nwell", outer[0], inner[1], inner[0], inner[3]),
                       Shape.rect("nwell", inner[2], inner[1], outer[2], inner[3])]
            opening = _grow(inner, 0.2)
            shapes += guard_ring(*opening, kind="ntap", fill_well=False)
            # vdd stub from the ring's top side, right end
            vx, vy = snap(opening[2] - 0.3), snap(opening[3] + RING_WIDTH / 2)
            r.via1("vdd", vx, vy)
            stubs.append(("vdd", vx, vy))
            gbox = outer
            x = outer[2]
        row_boxes.append(gbox)
    if ms_info is None:
        raise DescriptionError(f"{where}: device MS not found")

    # outer p+ guard ring (vss) around the whole transistor row
    row = _bbox(row_boxes)
    ring_open = _grow(row, 1.0)
    shapes += guard_ring(*ring_open, kind="ptap")
    ro = _grow(ring_open, RING_WIDTH)                    # ring outer edge
    gx, gy = snap(ring_open[0] + 0.3), snap(ring_open[3] + RING_WIDTH / 2)
    r.via1("vss", gx, gy)
    stubs.append(("vss", gx, gy))

    # channel: tracks and stubs
    yt = {n: snap(ro[3] + 0.8 + i * TRACK_PITCH) for i, n in enumerate(TRACKS)}
    xs = {}
    for net, sx, sy in stubs:
        if net not in yt:
            raise DescriptionError(f"{where}: net {net} has no channel track")
        r.vline2(net, sx, sy - 0.16, yt[net] + V2 / 2 + 0.085)
        r.via2(net, sx, yt[net])
        xs.setdefault(net, []).append(sx)
    # pins at the top edge: risers left of every stub
    xl = snap(min(ro[0], min(s[1] for s in stubs)) - 0.6)
    top_pins = ["vin", "clk", "vdd", "vss"]
    riser = {n: snap(xl - 0.8 * i) for i, n in enumerate(top_pins)}
    for n, rx in riser.items():
        r.via2(n, rx, yt[n])
        xs.setdefault(n, []).append(rx)

    # hold capacitor CH right of the row, boost capacitor CB right of the channel
    # sub-cell pins named c0/c1 (not net names): the GDS writer drops their texts on flattening
    plate = {"c0": "c0", "c1": "c1"}
    ch = mim_cap(replace(devs["CH"], terminals=plate), name="bootstrap_sh_CH")
    cb = mim_cap(replace(devs["CB"], terminals=plate), name="bootstrap_sh_CB")
    xv = snap(ro[2] + 0.6)                               # vout via stack
    cap_x = snap(xv + PAD3 / 2 + 0.5)
    ch_top = snap(yt[TRACKS[0]] - TRACK_W / 2 - 1.2)
    ch_y = snap(ch_top - ch.boundary[3])
    cb_y = snap(yt[TRACKS[0]] - TRACK_W / 2)
    placements += [Placement("L_CH", ch, cap_x, ch_y), Placement("L_CB", cb, cap_x, cb_y)]
    ch_c0, ch_c1 = _pin(ch, "c0", cap_x, ch_y), _pin(ch, "c1", cap_x, ch_y)
    cb_c0, cb_c1 = _pin(cb, "c0", cap_x, cb_y), _pin(cb, "c1", cap_x, cb_y)
    if devs["CH"].terminals != {"c0": "vout", "c1": "vss"} or \
            devs["CB"].terminals != {"c0": "top", "c1": "bot"}:
        raise DescriptionError(f"{where}: CH/CB terminals changed; the cap wiring assumes "
                               f"CH vout/vss and CB top/bot")
    for net, pr in (("top", cb_c0), ("bot", cb_c1)):
        if not pr[1] + 0.5 <= yt[net] <= pr[3] - 0.5:
            raise DescriptionError(f"{where}: track {net} y={yt[net]} outside CB plate {pr}")
    # bot: met3 track runs into CB's bottom-plate tab
    xs["bot"].append(snap(cb_c1[0] + 0.5))
    # top: track ends 0.35 before the tab; met4 strap from CB's top plate to a via3 on it
    tx = snap(cap_x - 0.7)                       # 0.45 from the tab (m3.3d 0.4)
    xs["top"].append(tx)
    r.rect("top", "met3", tx - PAD3 / 2, yt["top"] - TRACK_W / 2, tx + PAD3 / 2, yt["top"] + TRACK_W / 2)
    r.rect("top", "via3", tx - V3 / 2, yt["top"] - V3 / 2, tx + V3 / 2, yt["top"] + V3 / 2)
    r.rect("top", "met4", tx - PAD3 / 2, yt["top"] - PAD3 / 2, cb_c0[0] + 1.0, yt["top"] + PAD3 / 2)
    for net, xx in xs.items():
        y = yt[net]
        r.rect(net, "met3", min(xx) - (PAD3 / 2 if net == "top" else 0.25), y - TRACK_W / 2,
               max(xx) + 0.25, y + TRACK_W / 2)

    # vout: MS source strap -> met2 right -> via2/via3 -> met4 strap onto CH top plate
    spr, sy = ms_info
    sx = snap(spr[2] - 0.115)                             # last source column
    r.via1("vout", sx, sy)
    r.rect("vout", "met2", sx, sy - 0.16, xv + M2W / 2, sy + 0.16)
    r.via2("vout", xv, sy)
    r.via3("vout", xv, sy)
    if not ch_c0[1] + 0.3 <= sy <= ch_c0[3] - 0.3:
        raise DescriptionError(f"{where}: MS source y={sy} outside CH top plate {ch_c0}")
    r.rect("vout", "met4", xv - PAD3 / 2, sy - PAD3 / 2, ch_c0[0] + 1.0, sy + PAD3 / 2)
    # vss: outer ring right side -> met2 -> CH bottom-plate tab
    ly = snap(sy + 1.5)
    if not (ch_c1[1] + 0.5 <= ly <= ch_c1[3] - 0.5 and ring_open[1] < ly < ring_open[3]):
        raise DescriptionError(f"{where}: vss link y={ly} misses the ring or CH's tab")
    rxm = snap(ring_open[2] + RING_WIDTH / 2)
    r.via1("vss", rxm, ly)
    tabx = snap((ch_c1[0] + ch_c1[2]) / 2)
    r.rect("vss", "met2", rxm, ly - 0.16, tabx, ly + 0.16)
    r.via2("vss", tabx, ly)

    # boundary = bbox of everything; pins reach its edge
    allr = [s.bbox() for s in shapes] + [s.bbox() for _, s in r.items]
    allr += [(pl.x + pl.cell.boundary[0], pl.y + pl.cell.boundary[1],
              pl.x + pl.cell.boundary[2], pl.y + pl.cell.boundary[3]) for pl in placements]
    bx = _bbox(allr)
    top_y = snap(bx[3] + 0.5)
    bot_y = snap(bx[1] - 0.5)
    bx = (snap(bx[0] - 0.5), bot_y, snap(bx[2] + 0.5), top_y)
    pins = []
    for n, rx in riser.items():
        r.vline2(n, rx, yt[n], top_y)
        pins.append((n, (snap(rx - M2W / 2), snap(top_y - 0.5), snap(rx + M2W / 2), top_y)))
    r.vline2("vout", xv, sy, bot_y)
    pins.append(("vout", (snap(xv - M2W / 2), bot_y, snap(xv + M2W / 2), snap(bot_y + 0.5))))
    rects = dict(pins)
    newpins = [Pin(q.name, q.direction, q.use, "met2", rects[q.name], q.description)
               for q in cell.pins]
    labels = [Label(n, "met3", snap(min(xs[n]) + 0.1), yt[n]) for n in INTERNAL
              if n in xs]
    return Layout(shapes + [s for _, s in r.items], placements, labels, newpins, bx, r.items)


def clock_clearance(routes: list[tuple[str, Shape]], victim: str = "vout") -> float:
    """Smallest distance (um, any metal layer, projected) between a clock-net routing shape
    and a `victim` routing shape; 0 if they overlap (cross) in plan view."""
    import math
    best = math.inf
    vs = [s.bbox() for n, s in routes if n == victim]
    cs = [s.bbox() for n, s in routes if n in CLOCKS]
    for a in vs:
        for b in cs:
            dx = max(0.0, b[0] - a[2], a[0] - b[2])
            dy = max(0.0, b[1] - a[3], a[1] - b[3])
            best = min(best, math.hypot(dx, dy))
    return best


def attach(cell: Cell, p) -> Cell:
    """Fill `cell`'s layout fields (shapes, placements, labels, pin rects, boundary)."""
    lay = build(cell, p)
    cell.shapes, cell.placements, cell.labels = lay.shapes, lay.placements, lay.labels
    cell.pins, cell.boundary = lay.pins, lay.boundary
    cell.validate()
    return cell


_PNG_SCRIPT = """
import pya
lv = pya.LayoutView()
lv.load_layout(GDS, True)
lv.max_hier()
colors = {(64,18):0x8080ff,(64,20):0xa0a0ff,(65,20):0x00c000,(65,44):0x008000,(66,20):0xff0000,
          (67,20):0xb080ff,(68,20):0x0060ff,(69,20):0xff00ff,(70,20):0x00c0c0,(71,20):0xc08000,
          (89,44):0x404040,(75,20):0xffff00,(125,20):0xff8000,(125,44):0x80ff80}
it = lv.begin_layers()
while not it.at_end():
    p = it.current()
    c = colors.get((p.source_layer, p.source_datatype))
    if c is None:
        p.visible = False
    else:
        p.fill_color = c; p.frame_color = c; p.dither_pattern = 5 if p.source_layer in (64, 89) else 1
    lv.set_layer_properties(it, p)
    it.next()
lv.set_config("background-color", "#ffffff")
lv.zoom_fit()
lv.save_image(PNG, 1600, 900)
"""


def render_png(gds, png) -> None:
    """Layout picture (KLayout batch, selected layers), e.g. build/layout/bootstrap_sh.png."""
    import subprocess
    from pathlib import Path
    from ..pdk import tool
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    script = png.with_suffix(".klayout.py")
    script.write_text(f"GDS = {str(Path(gds).resolve())!r}\nPNG = {str(png.resolve())!r}\n" + _PNG_SCRIPT)
    p = subprocess.run([tool("klayout"), "-b", "-r", str(script)], capture_output=True, text=True,
                       timeout=300, stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not png.is_file():
        raise RuntimeError(f"klayout: picture of {gds} failed (exit {p.returncode}): {p.stderr[-500:]}")
