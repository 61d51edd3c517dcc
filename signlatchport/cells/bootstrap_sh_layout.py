"""Layout of the bootstrapped sample-and-hold (issue 7), parametric in ShParams.

Built from the same Cell as the netlist: every MOS of cell.devices is drawn by devices/mos.py
(tap=True, no dummies, so the extracted device list equals the schematic one), the two MIM
caps by devices/mim.py. Floorplan (x to the right, um):

    pins vin clk vdd vss (met2, top edge)            CB (boost cap, top/bot)
    channel: one met3 track per net, met2 stubs      |
    -------------------- p+ guard ring (vss) ------------------------------------------
    | MX3 MIPD MIP | MG3 MG1 MX1 MIN MIND MB1 MK2 | MG2 | MB3 MB2 | [dnwell: MX4 MK1 MB4 MS] |
    | n-well (vdd) |   core NMOS (substrate, vss) | nvt | n-well  |  n+ ring (vdd)           |
    |              |                              |     | (top)   |                          |
    |     |  (top)  |              |                              |                 vout  CH (hold
    ------------------------------------------------------------------------------------  cap)
                                                                   vout pin (met2, bottom edge)

Groups are derived from each MOS Device (_group_key: polarity, thick oxide, lvt for NMOS,
body net): thick NMOS (MG2, hvi/hvntm/lvid), PMOS with n-well on top (MB3 lvt + MB2 core,
one merged n-well), PMOS on vdd, core NMOS, and the isolated p-well (every device with body
bk). Each group shares one well and one body net: its body taps (b straps, centred on
y = 0) are joined by a met1 bar with one met2 stub. PMOS groups get one n-well over the
group, an nsdm bar over the abutted taps, and an n+ tap strip beyond the far finger end
(LU.3: the 16 um single-finger MIP is longer than 15 um from its own tap). Every other
terminal has its own met2 stub (0.28 um wide) straight up to its net's met3 track (only the
nets in use get a track). The switch devices sit in an isolated p-well (body bk): deep
n-well with an n+ tap ring in an nwell band tied to vdd (nwell 0.45 outside and 1.15 inside
the dnwell edge, nwell.5a / nwell.6), p+ tap = bk. Fingers follow Device.nf (the LVS device
table counts them), so the 12 um single-finger MG1/MG2/MG3 set the row height.

Switch nets (issue 7, extracted Ron and SFDR): every device on the gate net g (MG2, MB3, MB2
and the iso group) sits in one span; g is a short met3 bus just above the iso group with
short met2 stubs (MG2's drain jogs right on met3 first), no channel track. top (MB3/MB2) uses
short stubs to a met3 bus and one met4 riser to its track. vin reaches MS through a via stack
on every drain column and one wide met4 strap to the vin pin above the channel; vout leaves
through a via1 on every source column, a tall met2 bar and a via2/via3 pair to CH.

Hold node shield: vout never enters the channel. It leaves MS's source strap on met2 to
the right (crossing only the vdd n-ring and the vss p-ring, both met1), climbs to met4 and
lands on CH's top plate; CH's bottom plate (met3) is vss and lies under it, and the vout pin
runs down to the bottom edge. No clk/clkb/clkbd shape comes within CLK_VOUT_MIN_UM of a vout shape
(checked by clock_clearance(); tests/test_sh_layout.py asserts it).

Hold-cap ground (Kelvin): CH's bottom plate reaches the vss pin by its own met3 strap (under the
row, up the left edge, into the widened vss riser just below the pin); no other vss current
shares it (through the p+ ring it shared ~13 ohm with MG1's input-dependent g discharge: HD2).
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

from ..describe import Cell, DescriptionError, Label, Pin, Placement, Rect, Shape, snap
from ..devices.mim import mim_cap
from ..devices.mos import mos
from ..devices.ring import RING_WIDTH, guard_ring
from ..layout.place import bbox as _bbox, grow as _grow

# Routing sizes (um): kit rule names in comments.
V1, V2, V3 = 0.15, 0.20, 0.20      # via.1a, via2.1a, via3.1 cut sizes
M2W = 0.28                         # met2 stub width: via1 enc 0.065 (m2.4), via2 enc 0.04 (via2.4)
TRACK_W, TRACK_PITCH = 0.40, 0.80  # met3 tracks: m3.1 0.3, m3.2 0.3; via2 enc 0.1 (m3.4)
PAD3 = 0.50                        # met3 landing pad (m3.6 min area 0.24 um^2)
CLK_VOUT_MIN_UM = 2.0              # required clearance of clock nets from the hold node
VIN_VOUT_MAX_F = 20e-18            # T pair: most vin-to-vout capacitance the extraction may show
                                   # (F), 1/8 of the 160 aF a -70 dB hold feed-through allows
STRAP_MAX_F = 0.5e-15              # single switch: most the vin/vout straps may add to the
STRAP_SHARE_MIN = 0.8              # switch's own drain-source coupling, and its least share
                                   # (measured 0.36 of 2.55 fF: 2.19 fF is MS's own columns)

# Device groups are derived from each MOS device (see _groups): one group per (polarity,
# oxide, lvt for NMOS, body net); the switch group (body bk) is the isolated p-well.
# Groups left to right (key order), devices inside a group in PREFER order (MS last: vout
# leaves its source to the right).
# hvn (MG2) and lvp_top (MB3, MB2) sit next to iso: every device on the gate net g is in
# one span of about 15 um, joined by a short local bus (no channel track for g).
# "shunt" (MSH, mid to vss) sits just left of the iso group: its mid stub is short.
# The g-low sense chain is kept short (issue 19: on long tracks gl rose 1 ns late in the
# extracted view): MGS (hvn, left end) | MIPS (lvp_vdd, right end) | MINS MB1 MK2 (lvn, right end).
GROUP_ORDER = ["lvp", "lvn", "lvtn", "lvp_vdd", "hvn", "lvp_top", "shunt", "iso"]
PREFER = ["MIPD", "MX3", "MIP", "MIPS", "MG3", "MG1", "MX1", "MIN", "MIND", "MINS", "MB1",
          "MK2", "MGS", "MG2", "MB3", "MB2", "MSH", "MX4", "MK1", "MB4", "MS", "MSO"]
SHUNT = ("MSH",)                   # NMOS on vss placed in the "shunt" group
GAP_IN = {"hvn": 0.8, "lvn": 0.4, "lvtn": 0.4, "iso": 0.5}   # p groups abut (one n-well)
GROUP_GAP = {"hvn": 2.1, "lvp_top": 2.1, "lvp_vdd": 1.4, "lvp": 1.4, "lvn": 1.0, "lvtn": 1.0,
             "shunt": 1.0, "iso": 0.8}
TRACKS = ["vss", "vdd", "clk", "clkb", "clkbd", "gl", "gs", "x", "m", "n", "bk", "mid", "vin",
          "bot", "top"]                                                   # bottom to top
CLOCKS = ("clk", "clkb", "clkbd", "gl")   # gl switches at each clock edge (g-low sense)
# internal nets named by label-purpose text on their track; "g" gets its text on its local
# bus (the mos sub-cells' gate pin is renamed GATE so that its text cannot merge with it)
INTERNAL = ("top", "bot", "x", "bk", "clkb", "clkbd", "m", "n", "mid", "gs", "gl")
GATE = "gate"
GBUS_W = 0.40                      # g bus (met3): via2 enclosure 0.1 (m3.4); short, not wide
VIN_W = 1.60                       # vin strap (met4) from the pin to MS's drain columns
KELVIN_W, KELVIN_H = 1.0, 1.5      # CH bottom-plate strap to the vss pin (met3): left, bottom
RISER_VSS_W = 1.0                  # vss riser (met2) width, widened to the left
VOUT_H = 0.80                      # vout bar (met2) over MS's source strap to the CH via stack


def _group_key(d) -> str:
    """Group name of a MOS device from its model and body net."""
    from ..devices.mos import FLAVOURS
    pol, thick, extra = FLAVOURS[d.model]
    body = d.terminals["b"]
    if body == "bk":
        return "iso"
    if thick:
        if body != "vss" or pol != "n":
            raise DescriptionError(f"bootstrap_sh layout: thick device {d.name} ({d.model}, "
                                   f"body {body}) has no floorplan slot")
        return "hvn"
    if pol == "p":
        return {"top": "lvp_top", "vdd": "lvp_vdd"}.get(body, "lvp")
    if body != "vss":
        raise DescriptionError(f"bootstrap_sh layout: NMOS {d.name} body {body} not vss or bk")
    if d.name in SHUNT:
        return "shunt"
    return "lvtn" if "lvtn" in extra else "lvn"


def _groups(devices) -> list[tuple[str, list[str], float]]:
    """(group, device names left to right, gap inside the group um) for every MOS device."""
    mos_devs = [d for d in devices if d.kind != "cap"]
    rank = {n: i for i, n in enumerate(PREFER)}
    out = []
    for g in GROUP_ORDER:
        names = sorted((d.name for d in mos_devs if _group_key(d) == g),
                       key=lambda n: (rank.get(n, len(PREFER)), n))
        if names:
            out.append((g, names, GAP_IN.get(g, 0.0)))
    return out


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


STRIP_W = 0.41                     # n+ tap strip: licon 0.17 + 2 x 0.12 (licon.5)


def _moved(pl: Placement, q: Shape) -> Rect:
    b = q.bbox()
    return (pl.x + b[0], pl.y + b[1], pl.x + b[2], pl.y + b[3])


def _ntap_strip(x0: float, y0: float, x1: float, y1: float) -> list[Shape]:
    """Horizontal n+ tap (tap, nsdm, licon1, li1); it joins the n-well it sits in."""
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    out = [Shape.rect("tap", x0, y0, x1, y1),
           Shape.rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125),
           Shape.rect("li1", x0 + 0.04, y0 + 0.08, x1 - 0.04, y1 - 0.08)]
    cy = snap((y0 + y1) / 2 - 0.085)
    n = int((x1 - x0 - 0.24 - 0.17) // 0.34) + 1
    for i in range(n):
        cx = snap(x0 + 0.12 + i * 0.34)
        out.append(Shape.rect("licon1", cx, cy, cx + 0.17, cy + 0.17))
    return out


def _mos(dev, name: str) -> Cell:
    """mos() cell with its gate pin (and net) named GATE instead of "g"."""
    from dataclasses import replace as rp
    c = mos(dev, tap=True, name=name)
    ren = lambda n: GATE if n == "g" else n
    return Cell(c.name, [rp(q, name=ren(q.name)) for q in c.pins],
                devices=[rp(d, terminals={k: ren(v) for k, v in d.terminals.items()})
                         for d in c.devices],
                shapes=c.shapes, boundary=c.boundary, params=c.params)


def build(cell: Cell, p) -> Layout:
    """The layout of `cell` (the bootstrap_sh netlist Cell built from ShParams `p`)."""
    devs = {d.name: d for d in cell.devices}
    where = f"bootstrap_sh layout"
    # the switch: MS's drain is vin; the vout device is MSO of the T pair (drain vout, source
    # mid) or MS alone (source vout)
    sw_out = "MSO" if "MSO" in devs else "MS"
    out_term = "d" if sw_out == "MSO" else "s"
    if devs.get("MS") is None or devs["MS"].terminals["d"] != "vin" or \
            devs[sw_out].terminals[out_term] != "vout":
        raise DescriptionError(f"{where}: MS drain must be vin and {sw_out}.{out_term} vout")
    r = _Router()
    placements: list[Placement] = []
    shapes: list[Shape] = []
    stubs: list[tuple[str, float, float]] = []          # (net, x, y of via1) -> up to track
    x = 0.0
    prev_nwell_right = None                              # right edge of the last LV n-well
    row_boxes: list[Rect] = []
    ms_info = None
    gvias: list[tuple[float, float, float]] = []        # via1 of every g terminal, device right
    iso_top = None                                       # top of the iso group's devices
    for gname, names, gap_in in _groups(cell.devices):
        cells = [_mos(devs[n], f"bootstrap_sh_{n}") for n in names]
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
                pr = _pin(c, GATE if term == "g" else term, x, ddy)
                cx, cy = _c(pr)
                if term == "g":      # via left of the gate pad (keeps 0.14 to the s stub)
                    cx = snap(cx - 0.2)
                    r.rect(t["g"], "met1", cx - 0.16, pr[1], pr[2], pr[3])
                elif term == "s":    # first source column
                    cx = snap(pr[0] + 0.115)
                else:                # first drain column
                    cx = snap(pr[0] + 0.115)
                if n == sw_out and term == out_term:
                    ms_info = (pr, cy)
                    continue
                if n == "MS" and term == "d":
                    ms_d = pr
                    continue
                r.via1(t[term], cx, cy)
                if t[term] == "g":
                    gvias.append((cx, cy, snap(x + b[2])))
                else:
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
        if gname.startswith("lvp"):
            prev_nwell_right = gbox[2]
            taps = [_moved(pl, q) for pl in placements[-len(names):] for q in pl.cell.shapes
                    if q.layer == "nsdm"]
            shapes.append(Shape.rect("nsdm", *_bbox([t for t in taps if t[1] < 0 < t[3]])))
            # one n-well over the whole group (abutted device wells, lvt and core PMOS)
            pls = placements[-len(names):]
            wells = [_moved(pl, q) for pl in pls for q in pl.cell.shapes if q.layer == "nwell"]
            stuff = _bbox([_moved(pl, q) for pl in pls for q in pl.cell.shapes
                           if q.layer not in ("nwell", "hvi")])
            # n+ tap strip beyond the far end of the fingers (LU.3: p+ diff within 15 um of
            # an n-tap; a tall single-finger PMOS such as MIP is longer than that)
            up = stuff[3] > -stuff[1]
            y0 = snap(stuff[3] + 0.5) if up else snap(stuff[1] - 0.5 - STRIP_W)
            strip = _ntap_strip(pls[0].x + 0.3, y0, pls[-1].x + pls[-1].cell.boundary[2] - 0.3,
                                 y0 + STRIP_W)
            shapes += strip
            wells.append(_grow(_bbox([q.bbox() for q in strip if q.layer == "tap"]), 0.18))
            well = _bbox(wells)
            shapes.append(Shape.rect("nwell", *well))
            gbox = _bbox([gbox, well])
        if gname == "iso":
            iso_top = max(q[3] for q in gboxes)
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

    # gate net g: a short met3 bus just above the iso group, met2 stubs up or down to it from
    # each g terminal (MG2 and MB3 drains, MB2 gate, the iso gates): no channel track, so the
    # boost charge sees little wiring capacitance
    if not gvias or iso_top is None:
        raise DescriptionError(f"{where}: no g terminals or no iso group")
    gy_bus = snap(iso_top + 0.5)
    for gxv, gyv, right in gvias:
        if gyv > gy_bus + 3.0:   # tall device (MG2): met3 right into the gap, then down, so
            jx = snap(right + 1.0)  # no long g stub runs beside the device's own m/vdd stubs
            r.via2("g", gxv, gyv, pad3=True)
            r.rect("g", "met3", gxv - PAD3 / 2, gyv - GBUS_W / 2, jx + GBUS_W / 2, gyv + GBUS_W / 2)
            r.rect("g", "met3", jx - GBUS_W / 2, gy_bus, jx + GBUS_W / 2, gyv + GBUS_W / 2)
            continue
        r.vline2("g", gxv, gyv, gy_bus)
        r.via2("g", gxv, gy_bus)
    gx0 = min(v[0] if v[1] <= gy_bus + 3.0 else snap(v[2] + 1.0) for v in gvias)
    gx1 = max(v[0] for v in gvias)
    r.rect("g", "met3", gx0 - 0.2, gy_bus - GBUS_W / 2, gx1 + 0.2, gy_bus + GBUS_W / 2)

    # top (MB3 source, MB2 drain, their n-well): short met2 stubs to a met3 bus below the g
    # bus, one met4 riser from it to the top track (not one long met2 stub per terminal)
    tv = [(sx, sy) for n, sx, sy in stubs if n == "top"]
    stubs = [q for q in stubs if q[0] != "top"]
    ty_bus = snap(gy_bus - 1.0)
    if any(sy > ty_bus - 0.3 for _, sy in tv):
        raise DescriptionError(f"{where}: a top terminal lies above its bus y={ty_bus}")
    for sx, sy in tv:
        r.vline2("top", sx, sy - 0.16, ty_bus)
        r.via2("top", sx, ty_bus)
    trx = snap(sum(sx for sx, _ in tv) / len(tv))
    r.rect("top", "met3", min(sx for sx, _ in tv) - 0.25, ty_bus - TRACK_W / 2,
           max(sx for sx, _ in tv) + 0.25, ty_bus + TRACK_W / 2)
    r.via3("top", trx, ty_bus)

    # channel: tracks (only the nets used) and stubs
    used = {n for n, _, _ in stubs} | {"vin", "clk", "vdd", "vss", "top", "bot"}
    yt = {n: snap(ro[3] + 0.8 + i * TRACK_PITCH)
          for i, n in enumerate(t for t in TRACKS if t in used)}
    xs = {}
    for net, sx, sy in stubs:
        if net not in yt:
            raise DescriptionError(f"{where}: net {net} has no channel track")
        r.vline2(net, sx, sy - 0.16, yt[net] + V2 / 2 + 0.085)
        r.via2(net, sx, yt[net])
        xs.setdefault(net, []).append(sx)
    # pins at the top edge: risers left of every stub
    xl = snap(min(ro[0], min(s[1] for s in stubs)) - 0.6)
    top_pins = ["clk", "vdd", "vss"]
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
    # below the channel, and low enough that the vout source row (y = ms_info[1]) lands on CH's
    # top plate 1 um above the plate's lower edge (tall devices raise the channel)
    ch_y = snap(min(ch_top - ch.boundary[3], ms_info[1] - ch.pin("c0").rect[1] - 1.0))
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
    xs.setdefault("top", []).extend([tx, trx])
    r.via3("top", trx, yt["top"])
    r.rect("top", "met4", trx - PAD3 / 2, ty_bus, trx + PAD3 / 2, yt["top"])
    r.rect("top", "met3", tx - PAD3 / 2, yt["top"] - TRACK_W / 2, tx + PAD3 / 2, yt["top"] + TRACK_W / 2)
    r.rect("top", "via3", tx - V3 / 2, yt["top"] - V3 / 2, tx + V3 / 2, yt["top"] + V3 / 2)
    r.rect("top", "met4", tx - PAD3 / 2, yt["top"] - PAD3 / 2, cb_c0[0] + 1.0, yt["top"] + PAD3 / 2)

    # vin: a via1..via3 stack on every MS drain column, one wide met4 strap from them straight
    # up over the channel (via3 onto the vin track for MB4/MK1) to a via stack above the top
    # track, met2 from there to the vin pin on the top edge
    pitch2 = snap(2 * (devs["MS"].l + 0.28))             # same-kind column pitch (mos.py)
    dxs = [snap(ms_d[0] + 0.115 + k * pitch2) for k in range(devs["MS"].nf // 2)]
    dy_ = _c(ms_d)[1]
    for cx in dxs:
        r.via1("vin", cx, dy_)
        r.via2("vin", cx, dy_)
        r.via3("vin", cx, dy_)
    vx0, vx1 = snap(dxs[0] - PAD3 / 2), snap(max(dxs[-1] + PAD3 / 2, dxs[0] - PAD3 / 2 + VIN_W))
    vy_top = snap(max(yt.values()) + 1.2)
    if vx1 > tx - PAD3 / 2 - 0.5:
        raise DescriptionError(f"{where}: vin strap x={vx1} runs into the top strap at {tx}")
    r.rect("vin", "met4", vx0, dy_ - PAD3 / 2, vx1, vy_top + PAD3 / 2)
    vcs = [snap(vx0 + PAD3 / 2 + k * 0.45) for k in range(int((vx1 - vx0 - PAD3) / 0.45) + 1)]
    for cx in vcs:
        r.via3("vin", cx, yt["vin"])
        r.via3("vin", cx, vy_top)
        r.via2("vin", cx, vy_top)
    xs["vin"] += vcs
    r.rect("vin", "met3", vx0, vy_top - PAD3 / 2, vx1, vy_top + PAD3 / 2)
    for net, xx in xs.items():
        y = yt[net]
        r.rect(net, "met3", min(xx) - (PAD3 / 2 if net == "top" else 0.25), y - TRACK_W / 2,
               max(xx) + 0.25, y + TRACK_W / 2)

    # vout: a via1 on every vout column (MSO's drain columns on the top strap; MS's source
    # columns on the bottom strap without the T pair), a met2 bar right to a via2/via3 pair, a
    # wide met4 strap onto CH's top plate. The bar is VOUT_H tall, growing away from the row's
    # other strap side (down over the fingers from the top strap, up from the bottom one).
    spr, sy = ms_info
    ncol = devs[sw_out].nf // 2 + (1 if out_term == "s" else 0)
    sxs = [snap(spr[0] + 0.115 + k * pitch2) for k in range(ncol)]
    for cx in sxs:
        r.via1("vout", cx, sy)
    vy0 = sy + 0.16 - VOUT_H if out_term == "d" else sy - 0.16
    r.rect("vout", "met2", sxs[0] - M2W / 2, vy0, xv + M2W / 2, vy0 + VOUT_H)
    y2 = snap(sy - 0.4) if out_term == "d" else snap(sy + 0.4)   # second via, inside the bar
    for yy in (sy, y2):
        r.via2("vout", xv, yy)
        r.via3("vout", xv, yy)
    if not ch_c0[1] + 0.3 <= sy <= ch_c0[3] - 1.0:
        raise DescriptionError(f"{where}: vout row y={sy} outside CH top plate {ch_c0}")
    r.rect("vout", "met4", xv - PAD3 / 2, min(sy, y2) - PAD3 / 2, ch_c0[0] + 1.0,
           max(sy, y2) + PAD3 / 2)
    # mid (the T pair, issue 19): the switch current from MS's source columns to MSO's source
    # columns (both bottom straps) takes one met2 bar with a via1 on every column (on the
    # channel track alone it added ~170 ohm to the extracted Ron); the generic stubs join mid
    # to MSH.
    if sw_out == "MSO":
        pl = {q.name: q for q in placements}
        cols = []
        for name in ("MS", "MSO"):
            q = pl[f"L_{name}"]
            ps = _pin(q.cell, "s", q.x, q.y)
            cols += [(snap(ps[0] + 0.115 + k * pitch2), _c(ps)[1])
                     for k in range(devs[name].nf // 2 + 1)]
        if len({y for _, y in cols}) != 1:
            raise DescriptionError(f"{where}: MS and MSO source straps not on one row")
        for cx, cy in cols:
            r.via1("mid", cx, cy)
        r.rect("mid", "met2", cols[0][0] - M2W / 2, cols[0][1] - 0.16, cols[-1][0] + M2W / 2,
               cols[0][1] + 0.16)
    # vss of the hold cap (Kelvin, issue 7 round 2): CH's bottom plate has its own met3 path
    # to the vss pin and nothing else joins it on the way. Through the p+ ring (old link) it
    # shared ~13 ohm with the g pull-down current (MG1), which grows with g = vin + vdd: the
    # plate bounced by an input-dependent amount at the sampling edge (HD2, ff 60.0 dB).
    # Path: CH's c1 tab extended down, a strap over the ring's bottom side, up the left edge
    # (left of every track), into the vss riser just below the pin.
    kx1 = snap(riser["vss"] - 0.25 - 0.35)               # left of the vss track end (m3.2)
    kx0 = snap(kx1 - KELVIN_W)
    ky0, ky1 = snap(ro[1]), snap(ro[1] + KELVIN_H)
    kyt = snap(cb_y + cb.boundary[3] - 1.0)               # join, below the top edge
    r.rect("vss", "met3", ch_c1[0], ky0, ch_c1[2], ch_c1[1] + 0.5)
    r.rect("vss", "met3", kx0, ky0, ch_c1[2], ky1)
    r.rect("vss", "met3", kx0, ky0, kx1, kyt + 0.5)
    rcx = snap(riser["vss"] - (RISER_VSS_W - M2W) / 2)   # centre of the wide vss riser
    r.rect("vss", "met3", kx0, kyt - 0.5, rcx + 0.4, kyt + 0.5)
    for ddx in (-0.2, 0.2):
        for ddy in (-0.2, 0.2):
            r.rect("vss", "via2", rcx + ddx - V2 / 2, kyt + ddy - V2 / 2,
                   rcx + ddx + V2 / 2, kyt + ddy + V2 / 2)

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
        if n == "vss":     # widened to the left: low R from the track and the CH join to the pin
            r.rect(n, "met2", rx + M2W / 2 - RISER_VSS_W, yt[n] - 0.2, rx + M2W / 2, top_y)
        pins.append((n, (snap(rx - M2W / 2), snap(top_y - 0.5), snap(rx + M2W / 2), top_y)))
    r.rect("vin", "met2", vx0, vy_top - PAD3 / 2, vx1, top_y)
    pins.append(("vin", (vx0, snap(top_y - 0.5), vx1, top_y)))
    r.vline2("vout", xv, sy, bot_y)
    pins.append(("vout", (snap(xv - M2W / 2), bot_y, snap(xv + M2W / 2), snap(bot_y + 0.5))))
    rects = dict(pins)
    newpins = [Pin(q.name, q.direction, q.use, "met2", rects[q.name], q.description)
               for q in cell.pins]
    labels = [Label(n, "met3", snap(min(xs[n]) + 0.1), yt[n]) for n in INTERNAL
              if n in xs] + [Label("g", "met3", snap(gx0), gy_bus)]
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


if __name__ == "__main__":  # `make layout`: picture of the generated GDS for the datasheet
    from pathlib import Path
    _root = Path(__file__).resolve().parents[2] / "build"
    render_png(_root / "gen" / "bootstrap_sh.gds", _root / "layout" / "bootstrap_sh.png")
    print(f"bootstrap_sh picture {_root / 'layout' / 'bootstrap_sh.png'}")
