"""flash3 tile layout from FlashParams (cells/flash3.py). Every distance to the latch comes from
the latch cell's own boundary and pin rectangles (the latch is placed, never copied), so a
redrawn latch drops in.

Floorplan (bottom to top; x from the left edge):

    ladder   RLD_L RL1 .. RL8 RLD_R: res_xhigh_po side by side (poly 0.5 apart, one urpm/psdm/npc
             over the array), a serpentine (even ones mirrored: RL_k and RL_k+1 share a head
             strap), dummies' heads on vss; a p+ ring (vss) around the array ties the substrate
    channel T  met2 tracks vr1..vr7: met3 risers from the ladder's head straps and down from
             the filters' bottom heads; vrefl / vrefh leave the end heads on met3 to the bottom edge
    vss band p+ tap with met1 (substrate of the filter resistors, bottom plates of the MIMs)
    filters  per latch k, under its inn pin: RI<k> (vertical) and CT<k> (MIM) to its right;
             vi<k> runs on met3 from RI<k>'s top head up to the latch's inn pin, met4 to CT<k>
    channel B  met2 tracks vin and clk; met3 risers up to each latch's inp / clk pin; the two
             tracks end at the left edge in the vin / clk pins (met3)
    latches  XC1..XC7 in a row, LATCH_GAP apart; their met1 vss / vdd rails are joined across the
             gaps and run to the spines
    logic    hold latches and encoder: layout/logic.cmos_rows (its own p+ and n+ rings); cp<k> /
             cn<k> rise on met3 from the latch's outp / outn pins to their channel tracks; b2 b1 b0
             rise on met3 from their tracks to the top edge (pins)
    spines   vdd (met4) and vss (met4) along the right edge, via stacks to every rail (pins)
"""
from __future__ import annotations

from dataclasses import replace

from .. import rules as R
from ..cells.flash3 import N_COMP, FlashParams, inn, tap
from ..describe import Cell, DescriptionError, Label, Pin, Placement, Rect
from ..devices.mim import mim_cap
from ..devices.res import xhigh_po
from .logic import _free_x, cmos_rows
from .place import (M3_W, RW, TRACK, TRUNK_W, Builder, area_um2, check_shorts, snap as _s)

LATCH_GAP = 1.40     # um between latch boundaries: nwell.2a 1.27 if their wells face each other
SPINE_W = 1.20       # um, vdd / vss met4 spines
SPINE_GAP = 0.60     # um, between the spines and from the cells
RES_SPACE = 0.50     # um, poly to poly in the ladder (poly.9 resistor to poly 0.48)
EDGE = 0.50          # um, margin inside the boundary
PIN = 0.33           # um, met3 pin square side
RI_CT_GAP = 0.90     # um, filter resistor cell to its MIM cell
CAPM_CLEAR = 1.40    # um, MIM (capm) edge to an unrelated met3 riser: capm.11 1.34 (kit rule)


def _moved(r: Rect, dx: float, dy: float, mx: bool = False, h: float = 0.0) -> Rect:
    """A sub-cell rect in the parent: mirrored about the cell's horizontal middle (cell height h)
    when mx, then moved by (dx, dy)."""
    y0, y1 = (h - r[3], h - r[1]) if mx else (r[1], r[3])
    return (_s(r[0] + dx), _s(y0 + dy), _s(r[2] + dx), _s(y1 + dy))


def _pins(c: Cell) -> dict[str, Rect]:
    return {q.name: q.rect for q in c.pins if q.rect is not None}


def _cx(r: Rect) -> float:
    return _s((r[0] + r[2]) / 2)


def _cy(r: Rect) -> float:
    return _s((r[1] + r[3]) / 2)


def gate_order(cell: Cell, xs_latch: list[float]) -> list[tuple[str, list, float | None]]:
    """Gates left to right: hold latch k centred over latch k, the encoder gates in the gaps
    between them near the hold latches they read."""
    devs: dict[str, list] = {}
    for d in cell.devices:
        if d.kind in ("nmos", "pmos"):
            devs.setdefault(d.name.rsplit("_", 1)[0], []).append(d)
    after = {2: ["EQ"], 3: ["EB1"], 4: ["EB2", "EB0"], 5: ["EP"]}
    out = []
    for k in range(1, N_COMP + 1):
        out += [(f"SR{k}A", devs.pop(f"SR{k}A"), _s(xs_latch[k - 1] - 3.4)),
                (f"SR{k}B", devs.pop(f"SR{k}B"), None)]
        out += [(g, devs.pop(g), None) for g in after.get(k, [])]
    if devs:
        raise DescriptionError(f"flash3 layout: gates {sorted(devs)} have no place")
    return out


def build(cell: Cell, p: FlashParams) -> Cell:
    """Return `cell` (flash3_netlist with the drawn latch) with its layout."""
    b = Builder(cell)
    latch = cell.placements[0].cell
    if latch.boundary is None:
        raise DescriptionError("flash3 layout: the latch cell has no layout")
    lx0, ly0, lx1, ly1 = latch.boundary
    lp = _pins(latch)
    dv = {d.name: d for d in cell.devices}
    labels: list[Label] = []
    sub_pl: list[Placement] = []
    x_left = EDGE

    # ---- ladder row (bottom) -----------------------------------------------------------------
    res_cells = {}
    for n in ["RLD_L"] + [f"RL{k}" for k in range(1, N_COMP + 2)] + ["RLD_R"]:
        d = dv[n]   # layout-only sub-cell: its pins need distinct names (a dummy is all vss)
        d = replace(d, terminals={"r0": "a", "r1": "b", "sub": "sub"})
        res_cells[n] = xhigh_po(d, name=f"{cell.name}_{n}", tap=False)
    rc = res_cells["RL1"]
    rw, rh = rc.boundary[2], rc.boundary[3]
    r_pins = _pins(rc)
    poly_x0 = r_pins[next(iter(r_pins))][0]          # poly left edge inside the cell
    urpm_x = poly_x0
    res_pitch = _s(rw - 2 * urpm_x + RES_SPACE)
    ring_in = 0.6                                      # ring opening to the array (poly.9 0.48 to tap)
    y_ring0 = EDGE + 0.4                               # room for the vrefl / vrefh pins below
    y_arr = _s(y_ring0 + RW + ring_in)
    x_arr = _s(x_left + RW + ring_in)
    names = list(res_cells)
    heads: dict[str, dict[str, Rect]] = {}
    for i, n in enumerate(names):
        mx = n.startswith("RL") and not n.startswith("RLD") and int(n[2:]) % 2 == 0
        x = _s(x_arr + i * res_pitch)
        y = _s(y_arr + rh) if mx else y_arr
        sub_pl.append(Placement(f"P_{n}", res_cells[n], x, y, "MX" if mx else "R0"))
        hp = _pins_by_term(res_cells[n])
        heads[n] = {t: _moved(hp[t], x, y_arr, mx, rh) for t in ("r0", "r1")}
    arr_x1 = _s(x_arr + (len(names) - 1) * res_pitch + rw)
    arr_y1 = _s(y_arr + rh)
    for lay, g in (("urpm", 0.0), ("psdm", 0.11 - urpm_x), ("npc", 0.095 - urpm_x)):
        b.rect(lay, x_arr - g if g < 0 else x_arr, y_arr, arr_x1 + (g if g < 0 else 0), arr_y1)
    ring = b.ring("ptap", _s(x_arr - ring_in), _s(y_arr - ring_in), _s(arr_x1 + ring_in),
                  _s(arr_y1 + ring_in), "vss")
    # head straps: the serpentine, dummies to the ring sides
    for k in range(1, N_COMP + 1):
        a, c = heads[f"RL{k}"], heads[f"RL{k + 1}"]
        ra, rb = a["r1"], c["r0"]
        b.rect("met1", min(ra[0], rb[0]), max(ra[1], rb[1]), max(ra[2], rb[2]), min(ra[3], rb[3]),
               tap(k))
    for n, side in (("RLD_L", ring[0]), ("RLD_R", ring[2])):
        for t in ("r0", "r1"):
            r = heads[n][t]
            b.rect("met1", min(r[0], side), r[1], max(r[2], side), r[3], "vss")
    for n, t, net in (("RL1", "r0", "vrefl"), ("RL8", "r1", "vrefh")):
        r = heads[n][t]
        b.rect("met1", *r, net)

    # ---- channel T: ladder taps to the filters ------------------------------------------------
    y_t0 = _s(ring[3] + 0.5)
    t_y = {tap(k): _s(y_t0 + (k - 1) * TRACK) for k in range(1, N_COMP + 1)}
    y_vssf0 = _s(y_t0 + (N_COMP - 1) * TRACK + 0.6)
    y_vssf1 = _s(y_vssf0 + RW)

    # ---- latch x positions and the filter row ------------------------------------------------------
    y_filt0 = _s(y_vssf1 + 0.8)
    ri_cells = {k: xhigh_po(replace(dv[f"RI{k}"], terminals={"r0": "a", "r1": "b", "sub": "sub"}),
                            name=f"{cell.name}_RI{k}", tap=False)
                for k in range(1, N_COMP + 1)}
    ct_cells = {k: mim_cap(replace(dv[f"CT{k}"], terminals={"c0": "top", "c1": "bot"}),
                           name=f"{cell.name}_CT{k}") for k in range(1, N_COMP + 1)}
    ri_h = ri_cells[1].boundary[3]
    ct_h = ct_cells[1].boundary[3]
    # latch pitch: LATCH_GAP between latches, or wider when a filter (RI, RI_CT_GAP, CT) and
    # CAPM_CLEAR to the next latch's vi riser do not fit under one latch
    r1 = _pins_by_term(ri_cells[1])["r1"]
    ct_right = ri_cells[1].boundary[2] - _cx(r1) + RI_CT_GAP + ct_cells[1].boundary[2]
    pitch = _s(max(lx1 - lx0 + LATCH_GAP, ct_right + CAPM_CLEAR + M3_W / 2))
    y_filt1 = _s(y_filt0 + max(ri_h, ct_h))
    y_vin = _s(y_filt1 + 1.8)      # capm.2b_a: 1.2 um from the MIM bottom plates
    y_clk = _s(y_vin + 2 * TRACK)
    y_latch = _s(y_clk + 0.9 - ly0)                    # latch origin y
    x_latch0 = _s(x_left - lx0 + 1.0)                  # latch 1 origin x (room for the left pins)
    xs = [_s(x_latch0 + i * pitch) for i in range(N_COMP)]
    lat = lambda k, pin: _moved(lp[pin], xs[k - 1], y_latch)
    for k in range(1, N_COMP + 1):
        pl = cell.placements[k - 1]
        cell.placements[k - 1] = replace(pl, x=xs[k - 1], y=y_latch)
    x_row1 = _s(xs[-1] + lx1)
    # filters
    for k in range(1, N_COMP + 1):
        ri, ct = ri_cells[k], ct_cells[k]
        rp = _pins_by_term(ri)
        x_inn = _cx(lat(k, "inn"))
        xr = _s(x_inn - _cx(rp["r1"]))
        sub_pl.append(Placement(f"P_RI{k}", ri, xr, y_filt0))
        top, bot = _moved(rp["r1"], xr, y_filt0), _moved(rp["r0"], xr, y_filt0)
        vi = inn(p, k)
        # vi: via stack on the top head, met3 up to the latch's inn pin
        b.via_stack(x_inn, _s(top[3] - 0.35), vi, "met3")
        b.vertical(x_inn, _s(top[3] - 0.35), _cy(lat(k, "inn")), vi)
        labels.append(Label(vi, "met3", x_inn, _s(y_filt1 + 0.2)))
        # CT to the right of RI: met4 top plate to a via3 on the vi riser
        xc = _s(xr + ri.boundary[2] + RI_CT_GAP)
        sub_pl.append(Placement(f"P_CT{k}", ct, xc, y_filt0))
        cp = _pins(ct)
        c0 = _moved(cp["top"], xc, y_filt0)
        c1 = _moved(cp["bot"], xc, y_filt0)
        yv = _s(min(top[3] - 0.35 + 0.4, c0[3] - 0.4))   # on the vi riser, over the plate
        b.via3(x_inn, yv, vi)
        b.rect("met4", x_inn - 0.165, yv - 0.165, c0[0] + 0.5, yv + 0.165, vi)
        # bottom plate to the vss band below: met3 tab -> via2/via1 -> met1 down to the band
        xb = _cx(c1)
        b.via2(xb, _s(c1[1] + 0.3), "vss")
        b.via1(xb, _s(c1[1] + 0.3), "vss")
        b.rect("met1", xb - 0.13, y_vssf0, xb + 0.13, _s(c1[1] + 0.46), "vss")
        # bottom head to its ladder track: via stack, met3 down across the vss band
        b.via_stack(x_inn, _s(bot[1] + 0.35), tap(k), "met3")
        b.vertical(x_inn, t_y[tap(k)], _s(bot[1] + 0.35), tap(k))
        b.via2(x_inn, t_y[tap(k)], tap(k))
    # ladder tap risers: from the head straps up to channel T
    tap_x = {}
    for k in range(1, N_COMP + 1):
        a, c = heads[f"RL{k}"], heads[f"RL{k + 1}"]
        r = a["r1"]
        y = _cy(r)
        x = _free_x(b, _s((r[0] + c["r0"][2]) / 2), _s(r[0] + 0.4), _s(c["r0"][2] - 0.4), y,
                    t_y[tap(k)])
        tap_x[k] = x
        b.via_stack(x, y, tap(k), "met3")
        b.vertical(x, y, t_y[tap(k)], tap(k))
        b.via2(x, t_y[tap(k)], tap(k))
    for k in range(1, N_COMP + 1):
        xa = min(tap_x[k], _cx(lat(k, "inn")))
        xb_ = max(tap_x[k], _cx(lat(k, "inn")))
        b.rect("met2", xa - 0.185, t_y[tap(k)] - TRUNK_W / 2, xb_ + 0.185, t_y[tap(k)] + TRUNK_W / 2,
               tap(k))
        labels.append(Label(tap(k), "met2", _s((xa + xb_) / 2), t_y[tap(k)]))
    # vrefl / vrefh: via stack on the end heads, met3 down to the bottom edge (pins)
    pin_rects: dict[str, Rect] = {}
    for n, t, net in (("RL1", "r0", "vrefl"), ("RL8", "r1", "vrefh")):
        r = heads[n][t]
        x, y = _cx(r), _cy(r)
        b.via_stack(x, y, net, "met3")
        b.vertical(x, 0.0 + M3_W / 2, y, net)
        pin_rects[net] = (_s(x - PIN / 2), 0.0, _s(x + PIN / 2), PIN)

    # ---- vss band under the filters, channel B (vin, clk) ---------------------------------------
    x_right_cells = _s(max(x_row1, xs[-1] + 12.0, ring[2]))
    b.band("ptap", x_left, y_vssf0, x_right_cells, y_vssf1, "vss")
    for net, y, pin in (("vin", y_vin, "inp"), ("clk", y_clk, "clk")):
        xs_p = [_cx(lat(k, pin)) for k in range(1, N_COMP + 1)]
        b.rect("met2", x_left, y - TRUNK_W / 2, max(xs_p) + 0.185, y + TRUNK_W / 2, net)
        for x in xs_p:
            b.via2(x, y, net)
            b.vertical(x, y, _cy(lat(xs_p.index(x) + 1, pin)), net)
        b.via2(_s(x_left + 0.3), y, net)
        pin_rects[net] = (0.0, _s(y - PIN / 2), _s(x_left + 0.3 + PIN / 2), _s(y + PIN / 2))
        b.rect("met3", *pin_rects[net], net)

    # ---- latch rails ----------------------------------------------------------------------------
    rail = {n: _moved(lp[n], 0.0, y_latch) for n in ("vss", "vdd")}
    x_sp_vdd = _s(x_right_cells + SPINE_GAP)
    x_sp_vss = _s(x_sp_vdd + SPINE_W + SPINE_GAP)
    x_end = _s(x_sp_vss + SPINE_W + EDGE)
    for n in ("vss", "vdd"):
        r = rail[n]
        x1 = x_sp_vss + SPINE_W if n == "vss" else x_sp_vdd + SPINE_W
        b.rect("met1", xs[0] + lx0, r[1], x1, r[3], n)

    # ---- logic above the latches --------------------------------------------------------------
    y_log0 = _s(y_latch + ly1 + 0.8)
    ext = {}
    for k in range(1, N_COMP + 1):
        ext[f"cp{k}"] = [(_cx(lat(k, "outp")), _cy(lat(k, "outp")))]
        ext[f"cn{k}"] = [(_cx(lat(k, "outn")), _cy(lat(k, "outn")))]
    gates = gate_order(cell, xs)
    bx = {"b2": _s(xs[3] + 1.0), "b1": _s(xs[2] + 4.0), "b0": _s(xs[3] + 4.6)}
    for n, x in bx.items():
        ext[n] = [(x, None)]
    g = cmos_rows(b, gates, x_left, y_log0, ext)
    t = g["tracks"]
    y_top = _s(g["ytop"] + EDGE)
    for n, x in bx.items():
        b.vertical(x, g["tracks_p"][n], _s(y_top - M3_W / 2), n)
        pin_rects[n] = (_s(x - PIN / 2), _s(y_top - PIN), _s(x + PIN / 2), y_top)
    for n in ("vss", "vdd"):
        y0, y1 = g[n]
        x1 = x_sp_vss + SPINE_W if n == "vss" else x_sp_vdd + SPINE_W
        b.rect("met1", g["x1"], y0, x1, y1, n)
    tracks = {**g["tracks_p"], **g["tracks_n"]}   # internal nets named on a track (extraction:
    for net, y in tracks.items():                 # the RC and C-only runs must name them alike)
        if net not in ("b0", "b1", "b2"):
            labels.append(Label(net, "met2", _label_x(b, net, y), y))

    # ---- spines (met4) and their via stacks ------------------------------------------------------
    y_sp0, y_sp1 = EDGE, _s(y_top - EDGE)
    for n, x in (("vdd", x_sp_vdd), ("vss", x_sp_vss)):
        b.rect("met4", x, y_sp0, x + SPINE_W, y_sp1, n)
        pin_rects[n] = (x, y_sp0, _s(x + SPINE_W), y_sp1)
    for n, y in (("vss", _cy(rail["vss"])), ("vdd", _cy(rail["vdd"])),
                 ("vss", _s(sum(g["vss"]) / 2)), ("vdd", _s(sum(g["vdd"]) / 2))):
        xsp = x_sp_vss if n == "vss" else x_sp_vdd
        for dx in (0.25, 0.95):
            b.via_stack(_s(xsp + dx), y, n, "met4")
    # the filter vss band and the ladder ring reach the vss spine on met1 (under the vdd spine)
    b.rect("met1", x_right_cells, y_vssf0, x_sp_vss + SPINE_W, y_vssf1, "vss")
    b.rect("met1", ring[2] - RW, ring[1], x_sp_vss + SPINE_W, _s(ring[1] + RW), "vss")
    for y in (_s(sum((y_vssf0, y_vssf1)) / 2), _s(ring[1] + RW / 2)):
        for dx in (0.25, 0.95):
            b.via_stack(_s(x_sp_vss + dx), y, "vss", "met4")

    # ---- pins, labels, boundary ---------------------------------------------------------------------
    pins = []
    for q in cell.pins:
        layer = "met4" if q.name in ("vdd", "vss") else "met3"
        pins.append(Pin(q.name, q.direction, q.use, layer, pin_rects[q.name], q.description))
    cell.pins = pins
    b.fill_notches("met2")
    check_shorts(b.tagged, cell.name)
    cell.shapes = b.shapes
    cell.labels = labels
    cell.placements = list(cell.placements) + sub_pl
    cell.boundary = (0.0, 0.0, x_end, y_top)
    cell.validate()
    cell.area_rows = {"ladder": (0.0, y_t0), "filters": (y_vssf0, y_clk), "latches":
                      (y_latch + ly0, y_latch + ly1), "logic": (y_log0, y_top)}
    return cell


def _pins_by_term(c: Cell) -> dict[str, Rect]:
    """r0 / r1 head rects of a resistor cell by terminal (its pins are named by nets)."""
    rects = [q.rect for q in c.pins if q.rect is not None]
    # xhigh_po lists the pins r0, r1 (, sub) in that order
    return {"r0": rects[0], "r1": rects[1]}


def _label_x(b: Builder, net: str, y: float) -> float:
    xs = [r for la, r, n in b.tagged if la == "met2" and n == net and r[1] <= y <= r[3]]
    return _s((xs[0][0] + xs[0][2]) / 2)


def main() -> int:
    from .. import results
    from ..cells.flash3 import flash3
    from ..checks.picture import render
    from ..writers import gds
    cell = flash3()
    out = results.BUILD / "layout"
    gds.write(cell, out / f"{cell.name}.gds")
    png = render(out / f"{cell.name}.gds", cell.name, out / f"{cell.name}.png")
    a = area_um2(cell)
    x0, y0, x1, y1 = cell.boundary
    rows = "; ".join(f"{k} {v[1] - v[0]:.2f}" for k, v in cell.area_rows.items())
    note = f"{x1 - x0:.2f} x {y1 - y0:.2f} um boundary; heights um: {rows}"
    results.record("flash3_area", [results.Row("flash3", "area", "tt", 27.0, "extracted", a, "um2",
                                               "python -m signlatchport.layout.flash3", note=note)])
    print(f"flash3 area {a} um2 ({note}); picture {png}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
