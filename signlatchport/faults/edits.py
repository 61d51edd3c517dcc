"""Fault edits. Schematic faults change the block's own description (a device or a parameter);
layout faults edit the block's generated GDS with gdstk (the top cell flattened, edited, written
as a new file). Each edit raises FaultError when it cannot find what it must change."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import gdstk

from .. import rules as R
from ..checks import magic_load, run_magic
from ..layers import LAYERS, PIN_PURPOSE


class FaultError(ValueError):
    """A fault cannot be planted; the message names the fault and what is missing."""


# ---- schematic -----------------------------------------------------------------------------

def device_width(cell, device: str, factor: float, where: str):
    """The cell with one device's total width scaled by `factor`; its fingers scale with it
    (same finger width: the device stays in its model bin, only its size changes)."""
    devs = {d.name: d for d in cell.devices}
    if device not in devs:
        raise FaultError(f"{where}: device {device} not in cell {cell.name} ({sorted(devs)})")
    d = devs[device]
    nf = max(1, round(d.nf * factor))
    if abs(nf / d.nf - factor) > 1e-9:
        raise FaultError(f"{where}: {device} nf={d.nf} cannot scale by {factor} in whole fingers")
    new = dataclasses.replace(d, w=round(d.w * factor, 4), nf=nf)
    return dataclasses.replace(cell, devices=[new if x.name == device else x for x in cell.devices])


def device_length(cell, device: str, factor: float, where: str):
    """The cell with one device's length scaled by `factor` (e.g. a ladder resistor at double
    length: twice its body resistance)."""
    devs = {d.name: d for d in cell.devices}
    if device not in devs:
        raise FaultError(f"{where}: device {device} not in cell {cell.name} ({sorted(devs)})")
    new = dataclasses.replace(devs[device], l=round(devs[device].l * factor, 4))
    return dataclasses.replace(cell, devices=[new if x.name == device else x for x in cell.devices])


def param(params, field: str, value, where: str):
    """The parameter object with one field set."""
    if field not in {f.name for f in dataclasses.fields(params)}:
        raise FaultError(f"{where}: {type(params).__name__} has no field {field}")
    return dataclasses.replace(params, **{field: value})


# ---- GDS -----------------------------------------------------------------------------------

class Flat:
    """The top cell of a GDS, flattened: polygons by (layer, datatype), labels kept."""

    def __init__(self, gds: Path, cell: str):
        lib = gdstk.read_gds(str(gds))
        cells = {c.name: c for c in lib.cells}
        if cell not in cells:
            raise FaultError(f"GDS {gds}: no cell {cell}")
        top = cells[cell].copy(cell).flatten()
        self.name = cell
        self.polys: dict[tuple[int, int], list[gdstk.Polygon]] = {}
        for p in top.polygons:
            self.polys.setdefault((p.layer, p.datatype), []).append(p)
        self.labels = list(top.labels)

    def get(self, layer: str) -> list[gdstk.Polygon]:
        return self.polys.get(LAYERS[layer], [])

    def merged(self, layer: str) -> list[gdstk.Polygon]:
        return gdstk.boolean(self.get(layer), [], "or", layer=LAYERS[layer][0],
                             datatype=LAYERS[layer][1])

    def cut(self, layers: list[str], box: tuple[float, float, float, float]) -> int:
        """Remove box from the polygons of `layers` (drawing and pin purpose); returns how
        many layers lost area. Cut layers are stored merged (one polygon per connected piece)."""
        win = gdstk.rectangle(box[:2], box[2:])
        hit = 0
        for name in layers:
            keys = [LAYERS[name]] + ([PIN_PURPOSE[name]] if name in PIN_PURPOSE else [])
            for key in keys:
                old = self.polys.get(key, [])
                if not old or not gdstk.boolean(old, win, "and"):
                    continue
                hit += 1
                self.polys[key] = gdstk.boolean(old, win, "not", layer=key[0], datatype=key[1])
        return hit

    def remove(self, layer: str, box: tuple[float, float, float, float]) -> int:
        """Delete whole polygons of `layer` that overlap box (contacts are never cut in part)."""
        key, win = LAYERS[layer], gdstk.rectangle(box[:2], box[2:])
        old = self.polys.get(key, [])
        keep = [q for q in old if not gdstk.boolean(q, win, "and")]
        self.polys[key] = keep
        return len(old) - len(keep)

    def add(self, layer: str, box: tuple[float, float, float, float]) -> None:
        key = LAYERS[layer]
        self.polys.setdefault(key, []).append(
            gdstk.rectangle(box[:2], box[2:], layer=key[0], datatype=key[1]))

    def merge_layer(self, layer: str) -> None:
        """Store a layer as merged polygons (a ring becomes one polygon, as a merged layout
        would have it): the checks must not depend on how shapes were split."""
        self.polys[LAYERS[layer]] = self.merged(layer)

    def write(self, path: Path) -> Path:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        c = lib.new_cell(self.name)
        for ps in self.polys.values():
            c.add(*ps)
        c.add(*self.labels)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(str(path))
        return path


def _bbox(polys) -> tuple[float, float, float, float] | None:
    bbs = [p.bounding_box() for p in polys]
    if not bbs:
        return None
    return (min(b[0][0] for b in bbs), min(b[0][1] for b in bbs),
            max(b[1][0] for b in bbs), max(b[1][1] for b in bbs))


def _span(polys, box) -> tuple[float, float, float, float] | None:
    """Bounding box of polys clipped to box."""
    return _bbox(gdstk.boolean(polys, gdstk.rectangle(box[:2], box[2:]), "and"))


IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}
ENC = R.TAP_ENC_LICON_1DIR    # licon.7


def _cut_ring(f: Flat, box, vertical: bool, where: str) -> None:
    """Remove the ring's tap in box (on the 5 nm grid) and every contact within licon.7 of it,
    so the edit leaves no DRC error of its own: the ring check alone must see it."""
    box = tuple(round(round(v / R.GRID) * R.GRID, 4) for v in box)
    e = ENC + 0.001
    grown = (box[0], box[1] - e, box[2], box[3] + e) if vertical else \
        (box[0] - e, box[1], box[2] + e, box[3])
    n = f.remove("licon1", grown)
    if f.cut(["tap"], box) < 1 or n < 1:
        raise FaultError(f"{where}: the cut {box} missed the ring's tap or contacts")
    f.merge_layer("tap")


def ring_geometry(f: Flat, kind: str, where: str):
    """(outer bbox, left band x-range, bottom band y-range, top band y-range) of the largest
    merged `kind` tap polygon (the guard ring)."""
    if kind not in IMPLANT:
        raise FaultError(f"{where}: ring kind {kind} not in {sorted(IMPLANT)}")
    taps = gdstk.boolean(gdstk.boolean(f.get("tap"), f.get(IMPLANT[kind]), "and"), [], "or")
    if not taps:
        raise FaultError(f"{where}: no {kind} tap in cell {f.name}")
    area = lambda p: ((p.bounding_box()[1][0] - p.bounding_box()[0][0])
                      * (p.bounding_box()[1][1] - p.bounding_box()[0][1]))
    ring = max(taps, key=area)
    (x0, y0), (x1, y1) = ring.bounding_box()
    ym, xm = (y0 + y1) / 2, (x0 + x1) / 2
    left = _span([ring], (x0 - 1, ym - 0.001, xm, ym + 0.001))
    bot = _span([ring], (xm - 0.001, y0 - 1, xm + 0.001, ym))
    top = _span([ring], (xm - 0.001, ym, xm + 0.001, y1 + 1))
    if not (left and bot and top):
        raise FaultError(f"{where}: the {kind} ring of {f.name} has no left/bottom/top band")
    return (x0, y0, x1, y1), (left[0], left[2]), (bot[1], bot[3]), (top[1], top[3])


def ring_gap(f: Flat, kind: str, length: float, where: str) -> str:
    """Cut `length` um out of the ring's left side at mid-height (taps and contacts)."""
    (x0, y0, x1, y1), (lx0, lx1), _, _ = ring_geometry(f, kind, where)
    ym = round((y0 + y1) / 2, 2)
    _cut_ring(f, (lx0 - 0.005, ym - length / 2, lx1 + 0.005, ym + length / 2), True, where)
    return (f"{kind} ring: {length} um of tap removed from the left side at y={ym}, with "
            f"every contact within licon.7 of the cut")


def ring_side(f: Flat, kind: str, where: str) -> str:
    """Remove every tap and contact of the ring's left side between its bottom and top bands."""
    _, (lx0, lx1), (_, by1), (ty0, _) = ring_geometry(f, kind, where)
    _cut_ring(f, (lx0 - 0.005, by1, lx1 + 0.005, ty0), True, where)
    return f"{kind} ring: left side (y {by1:.3f}..{ty0:.3f}) without tap and contacts"


def short_pins(f: Flat, cell, pins: list[str], where: str) -> str:
    """A bar on the pins' layer joining two pins (at the overlap of their y ranges)."""
    ps = {p.name: p for p in cell.pins}
    a, b = (ps.get(n) for n in pins)
    if a is None or b is None or a.layer != b.layer:
        raise FaultError(f"{where}: pins {pins} not found on one layer in {cell.name}")
    y0, y1 = max(a.rect[1], b.rect[1]), min(a.rect[3], b.rect[3])
    if y1 - y0 <= 0:
        raise FaultError(f"{where}: pins {pins} do not face each other")
    xa, xb = sorted([(a.rect[0] + a.rect[2]) / 2, (b.rect[0] + b.rect[2]) / 2])
    bar = (xa, y0, xb, y1)
    others = [p for p in f.get(a.layer)
              if gdstk.boolean(p, gdstk.rectangle(bar[:2], bar[2:]), "and")
              and not any(gdstk.inside([((q.rect[0] + q.rect[2]) / 2, (q.rect[1] + q.rect[3]) / 2)], p)[0]
                          for q in (a, b))]
    if others:
        raise FaultError(f"{where}: a bar {bar} on {a.layer} would also touch "
                         f"{len(others)} other shape(s)")
    f.add(a.layer, bar)
    return f"{a.layer} bar {bar} joins {pins[0]} and {pins[1]}"


def pin_wire(f: Flat, cell, pin: str, layer: str, length: float, where: str) -> str:
    """A straight wire of `length` um on `layer` from the pin outward (below the cell)."""
    ps = {p.name: p for p in cell.pins}
    if pin not in ps or ps[pin].layer != layer:
        raise FaultError(f"{where}: pin {pin} on {layer} not in {cell.name}")
    x0, y0, x1, y1 = ps[pin].rect
    f.add(layer, (x0, y0 - length, x1, y1))
    return f"{layer} wire {length} um long, {x1 - x0:.3f} um wide, from pin {pin}"


MIN_SPACE = {"met1": R.M1_SPACE, "poly": R.POLY_SPACE}   # m1.2, poly.2
KEEP_OFF = {"poly": ("diff", "tap", "licon1"), "met1": ("mcon", "via")}
# widest gap narrowed, above the minimum: the S/H's closest free poly gap is 1.44 um (its
# gate fingers face diffusion, its device heads are one merged piece with their fingers)
MAX_GAP_OVER = 1.5


def spacing_cut(f: Flat, layer: str, where: str) -> str:
    """Narrow a real gap between two shapes of `layer` to half its minimum spacing: the first
    pair (smallest gap) of facing rectangles of different merged pieces, 0.2 um of common
    span, gap between the minimum and minimum + MAX_GAP_OVER, nothing else of the layer (or
    the layers of KEEP_OFF) in between. One shape is widened into the gap by a 0.2 um wide
    rectangle."""
    smin = MIN_SPACE[layer]
    target = round(smin / 2, 3)
    half = 0.1                                     # the added shape is 0.2 um wide (>= min width)
    rects = [p.bounding_box() for p in f.get(layer) if len(p.points) == 4]
    merged = f.merged(layer)

    def piece(pt):
        for i, m in enumerate(merged):
            if gdstk.inside([pt], m)[0]:
                return i
        return -1

    keep = [q for n in KEEP_OFF[layer] for q in f.get(n)] + f.get(layer)
    best = None
    for (a0, a1) in rects:
        for (b0, b1) in rects:
            for axis in (0, 1):
                o = 1 - axis
                gap = b0[axis] - a1[axis]
                lo, hi = max(a0[o], b0[o]), min(a1[o], b1[o])
                if not (smin + 0.005 <= gap <= smin + MAX_GAP_OVER) or hi - lo < 2 * half:
                    continue
                mid = round((lo + hi) / 2, 3)
                win = [0.0] * 4
                win[axis], win[axis + 2] = a1[axis], b0[axis]
                win[o], win[o + 2] = mid - half, mid + half
                wr = gdstk.rectangle((win[0] + 1e-4, win[1] + 1e-4), (win[2] - 1e-4, win[3] - 1e-4))
                if any(gdstk.boolean(q, wr, "and") for q in keep):
                    continue
                pa = [(a0[0] + a1[0]) / 2, (a0[1] + a1[1]) / 2]
                pb = [(b0[0] + b1[0]) / 2, (b0[1] + b1[1]) / 2]
                if piece(pa) == piece(pb):
                    continue
                cand = (round(gap, 4), round(win[0], 4), round(win[1], 4), axis, win)
                if best is None or cand[:4] < best[:4]:
                    best = cand
    if best is None:
        raise FaultError(f"{where}: no {layer} gap between {smin} and {smin + MAX_GAP_OVER} um "
                         f"to narrow")
    gap, _, _, axis, win = best
    grow = list(win)
    grow[axis + 2] = win[axis + 2] - target       # widen shape A up to `target` from B
    f.add(layer, tuple(round(v, 3) for v in grow))
    return (f"{layer}: a gap of {gap} um narrowed to {target} um (min {smin}) at "
            f"{tuple(round(v, 3) for v in win)}")


def open_terminal(f: Flat, cell, device: str, terminal: str, where: str) -> str:
    """Disconnect one terminal of a drawn device from its net: every via1 cut over the
    terminal's met1 strap (placement L_<device>) is removed, so the strap and the met2 stub
    above it no longer touch (no shape is left narrower or closer than before: DRC-clean)."""
    pls = {pl.name: pl for pl in cell.placements}
    pl = pls.get(f"L_{device}")
    if pl is None:
        raise FaultError(f"{where}: no placement L_{device} in {cell.name}")
    pins = {q.name: q for q in pl.cell.pins}
    if terminal not in pins:
        raise FaultError(f"{where}: device {device} has no terminal {terminal} ({sorted(pins)})")
    if pl.orientation != "R0":
        raise FaultError(f"{where}: placement L_{device} is {pl.orientation}, only R0 handled")
    r = pins[terminal].rect
    box = (pl.x + r[0], pl.y + r[1], pl.x + r[2], pl.y + r[3])
    n = f.remove("via", box)
    if n < 1:
        raise FaultError(f"{where}: no via1 over terminal {terminal} of {device} at {box}")
    net = next((d.terminals[terminal] for d in cell.devices if d.name == device), "?")
    return f"{n} via1 cut(s) removed over {device}.{terminal} (net {net}): the terminal floats"


# ---- devices located by Magic's extraction --------------------------------------------------

_DEV = re.compile(r'^device \S+ (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ .*?"([^"]*)" "([^"]*)" \S+ \S+ '
                  r'"([^"]*)" \S+ \S+ "([^"]*)"', re.M)


def devices_at(gds: Path, cell: str, workdir: Path) -> list[tuple[str, float, float, dict]]:
    """(model, x um, y um, {g, t1, t2}) of every MOS of the cell, from Magic's .ext file."""
    text = run_magic(magic_load(gds, cell) + "extract all\n", workdir, f"{cell}.locate", cell)
    ext = Path(workdir) / f"{cell}.ext"
    if not ext.is_file():
        raise FaultError(f"magic: no {ext} written ({text[-200:]})")
    t = ext.read_text()
    m = re.search(r"^scale (\d+) (\d+) (\d+)", t, re.M)
    if not m:
        raise FaultError(f"magic: {ext} has no scale line")
    unit = int(m.group(3)) / 1e8        # um per unit (500000 -> 0.005 um, Magic's internal grid)
    out = []
    for model, x, y, _sub, g, t1, t2 in _DEV.findall(t):
        out.append((model, int(x) * unit, int(y) * unit, {"g": g, "t1": t1, "t2": t2}))
    if not out:
        raise FaultError(f"magic: no devices parsed from {ext}")
    return out


def open_gate(f: Flat, gds: Path, workdir: Path, model: str, gate: str, drain: str,
              where: str) -> str:
    """Disconnect the gate poly of every finger of the device (model, gate net, drain net):
    the poly is cut on both sides of its channel, just outside the diffusion."""
    found = [(x, y) for m, x, y, n in devices_at(gds, f.name, workdir)
             if m == model and n["g"] == gate and drain in (n["t1"], n["t2"])]
    if not found:
        raise FaultError(f"{where}: no {model} with gate {gate} and drain {drain} in {f.name}")
    poly, diff = f.merged("poly"), f.merged("diff")
    for x, y in found:
        ch = gdstk.boolean([p for p in poly if gdstk.inside([(x, y)], p)[0]],
                           [p for p in diff if gdstk.inside([(x, y)], p)[0]], "and")
        ch = [c for c in ch if gdstk.inside([(x, y)], c)[0]]
        if not ch:
            raise FaultError(f"{where}: no channel at ({x}, {y})")
        (cx0, cy0), (cx1, cy1) = ch[0].bounding_box()
        # the gate crosses diff along its width; cut beyond both diff edges of that direction
        vertical = (cy1 - cy0) >= (cx1 - cx0)
        for s in (-1, 1):
            if vertical:
                yb = cy1 + 0.03 if s > 0 else cy0 - 0.09
                box = (cx0 - 0.02, yb, cx1 + 0.02, yb + 0.06)
            else:
                xb = cx1 + 0.03 if s > 0 else cx0 - 0.09
                box = (xb, cy0 - 0.02, xb + 0.06, cy1 + 0.02)
            f.cut(["poly"], box)
    return f"gate poly of {len(found)} finger(s) of {model} (g={gate}, d={drain}) cut at both ends"
