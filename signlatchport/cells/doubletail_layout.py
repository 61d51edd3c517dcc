"""Double-tail latch layout, generated from the same DoubleTailParams as the netlist (flat).
Built from the shared placement helpers of layout/place.py: tail_row (clocked tail, horizontal
gates), abba_quad (2-D common-centroid input pair with dummies), Builder.island rows, the met2
channel with met1 stubs, closed tap rings.

Floorplan (bottom to top; x = 0 is the axis of symmetry, the right half mirrors the left):

    p-tap ring bottom = vss rail (met1); clk, inp, inn pins (met3) at the bottom
    tail  : MTAIL1 (tail_row: horizontal clk gates, top strip tail1)
    quad  : DUM MINP_A MINN_A DUM / DUM MINN_B MINP_B DUM (abba_quad x_v2), fp/fn met2 straps
            (one y per row) to four met3 verticals: row 1 fp/fn at -/+ X_V, row 2
            fn/fp at -/+ X_V2 (x-mirror pairs, no strap crosses the axis); clk up the axis (met4)
    vss bus (met1, side band to side band): the row-N sources come down to it
    row N : MB2PN MB1PN MLNP MRP | MCKN | MRN MLNN MB1NN MB2NN   (bars on top)
    p-tap ring top band | n-tap ring bottom band (li1 only): the met2 channel runs over them:
            lower tracks (outp/outn, lpb/lnb, clkb, tail2), then the crossing box (met2, bottom
            up: vdd shield, fp, lp, ln, fn, vdd shield; point-symmetric, each box net's stubs
            span it, the quad's verticals too), then the clk track
    row P : MB2PP MB1PP MPREP MLPP MTAIL2_A | MCKP | MTAIL2_B MLPN MPREN MB1NP MB2NP
            (nwell, bars at the bottom; vdd sources up to the rail)
    n-tap ring top = vdd rail (met1); outp/outn pins (met3) at the top

Both guard rings are closed (checks/rings.py BLOCK_RINGS["doubletail"]). Paired nets (fp/fn,
lp/ln, lpb/lnb, outp/outn, inp/inn) are electrically identical: the cell is its own x-mirror
with the nets swapped except where twins cross, and each crossing is its own point image (the
quad's gate gap, the channel's crossing box), as in the StrongARM (layout/strongarm.py). The
clocked tail is drawn as two mirrored segments (MTAIL1 nf >= 2). The centre devices
MCKN, MCKP (clock inverter) are drawn as two fingers about the axis; MTAIL2 as two halves
MTAIL2_A/B (one per side). The cell netlist carries the drawn fingers and halves (total W and
L unchanged), so LVS and the device table are exact. Pins sit on a 0.46 um grid from the
lower-left corner.
"""
from __future__ import annotations

from dataclasses import replace

from .. import rules as R
from ..describe import Cell, DescriptionError, Device, Label, Pin
from ..devices.mos import SD
from ..layout.place import (CH_MARGIN, abba_columns, DT, GAP_N, GAP_P, HW, M3_W, PIN_GRID, RW, SBW, XBW,
                            STUB_W, TRUNK_W, V2, V2_E1,
                            Builder, abba_quad, area_um2, channel_order, check_shorts, fingers, mid_x,
                            mid_y,
                            snap as _s, tail_plan, tail_row, up as _up)

BOX_GAP = 0.40       # box top shield to the clk track (via pads 0.14 clear)
BOX_LO = 0.60        # last lower track to the box's bottom shield: fp's line then clears the
#                      n-tap crossing band (li1, vdd) below, which fn's line has not near it
BOX_PITCH = 0.40     # crossing-box line pitch: via pads on two adjacent lines 0.14 apart
# crossing box (met2, bottom up): vdd shield, fp, lp, ln, fn, vdd shield: point-symmetric about
# its centre (line k <-> line 5 - k, x -> -x, nets swapped), every stub of a box net spans it
BOX_LINES = {"fp": 1, "lp": 2, "ln": 3, "fn": 4}
PAD_DX = 0.20        # gate pad shift from the run centre towards the source column
FW_IN_MAX = 2.0      # um: widest input-pair finger drawn (wider halves are refolded)
FW_MAX = 2.0         # um: widest finger of the row devices (wider: two fingers d s d)
FW_TAIL_MAX = 2.5    # um: longest MTAIL1 gate finger drawn (gate poly R)
SWAP = {"fp": "fn", "fn": "fp", "lp": "ln", "ln": "lp", "lpb": "lnb", "lnb": "lpb",
        "outp": "outn", "outn": "outp", "inp": "inn", "inn": "inp"}
# Row devices of the left half in slots, from the axis outward: (row-N device, row-P device),
# each (name, S/D columns left to right, gate net[, gate pad shift]) or None. A slot's two islands are right-
# aligned, so the same net sits above and below (lp over lp, lpb over lpb ...) and the channel
# stubs of a slot do not cross; the right half is the mirror (names in MIRROR, nets via SWAP).
SLOTS = ((None, ("MTAIL2_A", ["tail2", "vdd"], "clkb")),
         (("MLNP", ["lp", "vss"], "ln"), ("MLPP", ["lp", "tail2"], "ln", 0.3)),
         (("MRP", ["vss", "lp"], "fp"), ("MPREP", ["fp", "vdd"], "clk")),
         (("MB1PN", ["vss", "lpb"], "lp"), ("MB1PP", ["vdd", "lpb"], "lp")),
         (("MB2PN", ["vss", "outp"], "lpb"), ("MB2PP", ["vdd", "outp"], "lpb")))
# MLPP's source and MTAIL2_A's drain (tail2) face each other across one diffusion gap: a met1
# bridge joins them (one channel stub per side for tail2)
BRIDGE = ("MLPP", "MTAIL2_A", "tail2")
MIRROR = {"MRP": "MRN", "MLNP": "MLNN", "MB1PN": "MB1NN", "MB2PN": "MB2NN", "MTAIL2_A": "MTAIL2_B",
          "MLPP": "MLPN", "MPREP": "MPREN", "MB1PP": "MB1NP", "MB2PP": "MB2NP"}
SUPPLY = ("vss", "vdd")


def split_for_layout(cell: Cell) -> Cell:
    """The drawn form of the netlist: input pair split in ABBA halves with four end dummies,
    MTAIL2 in two halves (one per side), MCKN/MCKP in two fingers, fingers of the refold."""
    dv = {d.name: d for d in cell.devices}
    out = [d for d in cell.devices if d.name not in ("MINP", "MINN", "MTAIL2")]
    pin = dv["MINP"]
    nf_h = max(1, pin.nf // 2) if pin.nf > 1 else 1
    if pin.nf > 1 and pin.nf % 2:
        raise DescriptionError(f"doubletail layout: nf_in={pin.nf}: the ABBA split needs an even nf (or 1)")
    w_h = _s(pin.w / 2)
    nf_h = fingers(w_h, max(2, nf_h), FW_IN_MAX)
    wf = _s(w_h / nf_h)
    for side, d in (("P", dv["MINP"]), ("N", dv["MINN"])):
        for half in ("A", "B"):
            out.append(replace(d, name=f"MIN{side}_{half}", w=w_h, nf=nf_h))
    t2 = dv["MTAIL2"]
    out += [replace(t2, name=f"MTAIL2_{h}", w=_s(t2.w / 2), nf=1) for h in ("A", "B")]
    out = [replace(d, nf=2) if d.name in ("MCKN", "MCKP") else d for d in out]
    out = [replace(d, nf=fingers(d.w, 1, FW_MAX)) if d.name in MIRROR or d.name in MIRROR.values()
           else d for d in out]
    t1 = next(d for d in out if d.name == "MTAIL1")
    # even nf: two mirrored tail segments about the axis (clk bar on it), so the tail couples
    # to fp and fn alike
    out = [replace(d, nf=fingers(d.w, max(2, d.nf), FW_TAIL_MAX)) if d is t1 else d for d in out]
    # four dummy end fingers of the quad (abba_quad): each between an outer vss column and the
    # end column of its row (fp, fn or tail1 by abba_columns), g = s = b = vss (off)
    end = abba_columns(("fp", "inp"), ("fn", "inn"), "tail1", nf_h)[0][1]
    for name, net in (("MDUM_L", end), ("MDUM_R", SWAP.get(end, end)),
                      ("MDUM_L2", SWAP.get(end, end)), ("MDUM_R2", end)):
        out.append(Device(name, pin.model, {"d": net, "g": "vss", "s": "vss", "b": "vss"},
                          w=wf, l=pin.l, nf=1, dummy=True))
    return Cell(cell.name, cell.pins, out, params=cell.params)


def _isl_w(l: float, ngates: int) -> float:
    return _s(2 * R.DIFF_ENC_LICON_1DIR + R.LICON_SIZE + ngates * _s(l + SD))


def _plan(dv: dict, x_c: float) -> tuple[list[dict], list[dict]]:
    """x plan of rows N and P, left half (drawing coordinates, negative x), slots from the axis
    outward after the centre devices' half width x_c; one finger (columns as SLOTS) or two
    (d s d) when wider than FW_MAX."""
    rows: tuple[list, list] = ([], [])
    x1 = _s(-x_c - DT)
    for slot in SLOTS:
        items = []
        for k, spec in enumerate(slot):
            if spec is None:
                continue
            name, cols, g = spec[:3]
            d = dv[name]
            sup = [c for c in cols if c in SUPPLY]
            if d.nf == 2:
                dn = next(c for c in cols if c not in SUPPLY) if sup else cols[1]
                cols = [dn, sup[0] if sup else cols[0], dn]
            quiet = SUPPLY + ((BRIDGE[2],) if name == BRIDGE[0] else ())   # columns with no stub
            pdx = 0.0 if d.nf > 1 else (spec[3] if len(spec) > 3 else -PAD_DX if cols[0] in quiet
                                        else PAD_DX if cols[-1] in quiet else 0.0)
            items.append((k, {"name": name, "dev": d, "cols": cols, "gates": [g] * d.nf,
                              "wf": _s(d.w / d.nf), "pdx": pdx, "w": _isl_w(d.l, d.nf)}))
        w = max(x["w"] for _, x in items)
        for k, x in items:
            x["x0"] = _s(x1 - x["w"])
            rows[k].append(x)
        x1 = _s(x1 - w - DT)
    return rows[0], rows[1]


def crossing_box(b: Builder, ch: dict, y0: float, xs: float) -> list[float]:
    """Draw the crossing box from y0: the twin lines over their landings (ch), vdd shields
    over [-xs, xs] joined by met2 at the ends and via1 to the n-tap side bands (met1 at +-xs).
    Each line spans its own landings (mirrored landings: fp's line is fn's x-mirror, on the
    mirror line of the box), so the box is its own point image. Returns the line y."""
    box = [_s(y0 + k * BOX_PITCH) for k in range(6)]
    e = V2 / 2 + V2_E1
    for net, k in BOX_LINES.items():
        b.rect("met2", min(ch[net]) - e, box[k] - TRUNK_W / 2, max(ch[net]) + e, box[k] + TRUNK_W / 2, net)
    for y in (box[0], box[-1]):
        b.rect("met2", -xs - 0.16, y - TRUNK_W / 2, xs + 0.16, y + TRUNK_W / 2, "vdd")
    for sg in (-1, 1):
        b.rect("met2", sg * xs - 0.07, box[0] - TRUNK_W / 2, sg * xs + 0.07, box[-1] + TRUNK_W / 2, "vdd")
        b.via1(sg * xs, box[-1], "vdd")
    return box


def box_stubs(b: Builder, todo: list, box: list[float]) -> None:
    """Stubs of the box nets (Builder.stub), each stretched over the whole box height (so a
    stub crosses the same lines as its twin's); same-net stretches closer than m1.2 merge."""
    lo, hi = _s(box[0] - TRUNK_W / 2), _s(box[-1] + TRUNK_W / 2)
    xs: dict[str, list[float]] = {}
    h = STUB_W / 2
    for r, net in sorted(todo, key=lambda rn: rn[1] in ("lp", "ln")):   # fp/fn first
        x = b.stub(r, net)
        b.rect("met1", x - h, lo, x + h, hi, net)
        xs.setdefault(net, []).append(x)
    for net, v in xs.items():
        v = sorted(set(v))
        for x0, x1 in zip(v, v[1:]):
            if x1 - x0 < 2 * h + R.M1_SPACE:
                b.rect("met1", x0 - h, lo, x1 + h, hi, net)


def lvtn_row(b: Builder, row: dict, y0: float, y1: float) -> None:
    """lvtn over the lvt islands of one row (y0..y1 its diffusion span): each run of adjacent
    lvt islands (no other island between) under one rectangle, so no lvtn gap narrower than
    lvtn.2 is left between them; a non-lvt island keeps lvtn.3a from the rectangle's edge."""
    ev = R.LVTN_ENC_GATE
    spans = []
    for u in row.values():
        isl = u["isl"]
        x0, x1 = (isl["x0"], isl["x1"]) if not u["mx"] else (-isl["x1"], -isl["x0"])
        spans.append((x0, x1, u["dev"].model.endswith("lvt")))
    spans.sort()
    run: list = []
    for x0, x1, lvt in spans + [(None, None, False)]:
        if lvt:
            run.append((x0, x1))
            continue
        if run:
            b.rect("lvtn", run[0][0] - ev, y0 - ev, run[-1][1] + ev, y1 + ev)
            run = []


def build(cell: Cell, p) -> Cell:
    """Return `cell` (schematic devices) drawn: devices split for layout (split_for_layout),
    shapes, labels, pins with rects, boundary."""
    cell = split_for_layout(cell)
    dv = {d.name: d for d in cell.devices}
    b = Builder(cell)
    pos: dict[str, tuple[float, float]] = {}
    ev, e = R.LVTN_ENC_GATE, R.SDM_ENC_DIFF
    # ---- x plan ---------------------------------------------------------------------------
    qa = dv["MINP_A"]
    nf_h, L, wf = qa.nf, qa.l, _s(qa.w / qa.nf)
    pitch = _s(L + SD)
    ng = 2 * nf_h + 2
    w_quad = _s(2 * R.DIFF_ENC_LICON_1DIR + R.LICON_SIZE + ng * pitch)
    xl0 = _s(-w_quad / 2)
    tp = tail_plan(dv["MTAIL1"].w, dv["MTAIL1"].nf)
    ckn, ckp = dv["MCKN"], dv["MCKP"]
    if min(ckn.w, ckp.w) < 2 * 0.42 - 1e-9:
        raise DescriptionError(f"doubletail layout: the clock inverter is drawn as two fingers "
                               f"about the axis: w_ckn, w_ckp >= 0.84 um (got {ckn.w}, {ckp.w})")
    xc_n = _s(_isl_w(ckn.l, 2) / 2)
    xc_p = _s(_isl_w(ckp.l, 2) / 2)
    plan_n, plan_p = _plan(dv, max(xc_n, xc_p))
    xin = _s(max(tp["need"], -xl0 + DT, -min(x["x0"] for x in plan_n) + DT))  # p-tap ring
    xout = _s(xin + SBW)
    xin_n = _s(-min(x["x0"] for x in plan_p) + DT)                                 # n-tap ring inner edge
    xout_n = _s(xin_n + SBW)
    half = _up(max(xout, xout_n + R.NWELL_ENC_NTAP), PIN_GRID / 2)
    off = 0.0 if round(2 * half / PIN_GRID) % 2 == 0 else PIN_GRID / 2
    X_CLK = off
    X_V = _s(max(pitch, M3_W / 2 + 0.30 + 0.19))       # row-1 fp/fn verticals, clear of the clk via3
    # row-2 fn/fp verticals: 2.1 um from the row-1 ones (fp-fn C), their box via2 pads clear of
    # the lp/ln gate-column pads on the next box line (check_shorts)
    X_V2 = _s(X_V + 2.1)
    X_IN = -max(g for g in (_s(-k * PIN_GRID - off) for k in range(1, 40)) if g <= -X_V2 - M3_W - 0.30)
    ybot = _s(-R.SDM_ENC_DIFF)

    # ---- tail and quad ----------------------------------------------------------------------
    yt0 = _s(RW + DT)
    ccx = [_s(xl0 + R.DIFF_ENC_LICON_1DIR + HW + k * pitch) for k in range(ng + 1)]
    cols1 = abba_columns(("fp", "inp"), ("fn", "inn"), "tail1", nf_h)[0]
    tcx = [c for c, n in zip(ccx, cols1) if n == "tail1"]
    # the tail's height first (its top sets the quad's bottom)
    f_t = tp["nf"] // tp["nseg"]
    lt = dv["MTAIL1"].l
    yt_top = _s(yt0 + 2 * R.DIFF_ENC_LICON_1DIR + R.LICON_SIZE + f_t * _s(lt + SD))
    r1d0 = _s(yt_top + max(DT, 1.43 - wf))
    tr = tail_row(b, tp, lt, yt0, "clk", "tail1", "vss", tcx, X_CLK, r1d0)
    assert abs(tr["top"] - yt_top) < 1e-6, (tr["top"], yt_top)
    q = abba_quad(b, xl0, r1d0, wf, L, nf_h, ("fp", "inp"), ("fn", "inn"), "tail1", X_V, X_IN,
                  ybot, tr["cy"][-1], x_v2=X_V2)
    r1d0, r1top, r2d0, r2top = q["rows"]
    b.rect("lvtn", xl0 - ev, r1d0 - ev, -xl0 + ev, r2top + ev)
    pos["MTAIL1"] = (0.0, _s((yt0 + yt_top) / 2))
    cen = q["centroids"]
    pos.update({"MINP_A": cen["A1"], "MINN_A": cen["B1"], "MINN_B": cen["B2"], "MINP_B": cen["A2"],
                "MDUM_L": cen["DL1"], "MDUM_R": cen["DR1"], "MDUM_L2": cen["DL2"], "MDUM_R2": cen["DR2"]})
    # dummies: end columns' drains (vss) and gate pads to the side bands
    for isl, k in ((q["isl1"], 0), (q["isl2"], 1)):
        for net, r in isl["pads"]:
            if net == "vss":
                sg = -1 if mid_x(r) < 0 else 1
                b.rect("met1", min(r[0], sg * xin), r[1], max(r[2], sg * xin), r[3], "vss")
        for net, r in q["row_m1"][k]:
            if net == "vss":
                sg = -1 if mid_x(r) < 0 else 1
                b.rect("met1", min(r[0], sg * xin), r[1], max(r[2], sg * xin), r[3], "vss")

    # ---- row N (bars on top), vss bus below it -----------------------------------------------
    mw = HW + R.M1_ENC_MCON
    y_bus0 = _s(max(q["m_top"], r2top + 0.08) + R.M1_SPACE)
    y_bus1 = _s(y_bus0 + RW)
    wn = max([x["wf"] for x in plan_n] + [_s(ckn.w / 2)])
    nonlvt_n = any(not x["dev"].model.endswith("lvt") for x in plan_n) or not ckn.model.endswith("lvt")
    ytn = _s(max(y_bus1 + R.M1_SPACE + 0.09 + wn,
                 r2top + 2 * R.POLY_EXT_GATE + R.POLY_SPACE + wn,
                 (r2top + R.LVTN_ENC_GATE + R.LVTN_FET_SPACE + wn) if nonlvt_n else 0.0))
    upper: dict[str, dict] = {}

    def draw_row(plan, centre, xc, top, gap, mirror_y=None):
        """Islands of a row: centre device, then the left half and its mirror."""
        c = dv[centre]
        cw = _s(c.w / 2)
        cols_c = {"MCKN": ["clkb", "vss", "clkb"], "MCKP": ["clkb", "vdd", "clkb"]}[centre]
        b.my = mirror_y
        isl = b.island(-xc, _s(top - cw), cw, c.l, top, cols_c, ["clk", "clk"], pad_dx=0.0, gap=gap)
        upper[centre] = {"isl": isl, "cols": cols_c, "mx": False, "dev": c, "wf": cw}
        for mirror in (False, True):
            b.mx = mirror
            for x in plan:
                nm = MIRROR[x["name"]] if mirror else x["name"]
                cl = [SWAP.get(n, n) for n in x["cols"]] if mirror else x["cols"]
                gl = [SWAP.get(n, n) for n in x["gates"]] if mirror else x["gates"]
                isl = b.island(x["x0"], _s(top - x["wf"]), x["wf"], x["dev"].l, top, cl, gl,
                               pad_dx=x["pdx"], gap=gap)
                upper[nm] = {"isl": isl, "cols": cl, "mx": mirror, "dev": dv[nm], "wf": x["wf"]}
            b.mx = False
        b.my = None

    draw_row(plan_n, "MCKN", xc_n, ytn, GAP_N)
    x_rn = min(x["x0"] for x in plan_n)
    b.rect("nsdm", x_rn - e, r2top + e, -x_rn + e, ytn + e)
    b.rect("npc", x_rn, ytn + GAP_N - R.NPC_ENC_PLICON, -x_rn, ytn + GAP_N + R.LICON_SIZE + R.NPC_ENC_PLICON)
    lvtn_row(b, upper, _s(ytn - wn), ytn)
    row_n = dict(upper)
    upper.clear()

    # ---- ring crossing, channel, row P ------------------------------------------------------
    y_pt0 = _s(ytn + GAP_N + R.LICON_SIZE + R.PLICON_PDIFF_SPACE)
    y_pt1 = _s(y_pt0 + XBW)
    y_nb0 = _s(y_pt1 + R.PTAP_NWELL_SPACE + R.NWELL_ENC_NTAP)
    y_nb1 = _s(y_nb0 + XBW)

    def cols_x(isl_x0, l, n):
        p_ = _s(l + SD)
        return [_s(isl_x0 + R.DIFF_ENC_LICON_1DIR + HW + j * p_) for j in range(n + 1)]

    def gate_x(isl_x0, l, n, pdx):
        cx = cols_x(isl_x0, l, n)
        return _s((cx[0] + HW + R.LICON_GATE_SPACE + cx[-1] - HW - R.LICON_GATE_SPACE) / 2 + pdx)

    ch: dict[str, list[float]] = {}
    sides: dict[str, list] = {"N": [], "P": []}

    def land(net, x, side=None, stub=True):
        if net not in SUPPLY:
            ch.setdefault(net, []).append(_s(x))
            if side and stub:
                sides[side].append((net, _s(x)))

    bridged = {BRIDGE[0], MIRROR[BRIDGE[0]]}
    for name, u in row_n.items():
        sg = -1 if u["mx"] else 1
        for net, x in zip(u["cols"], u["isl"]["cx"]):
            land(net, sg * x, "N")
        for net, r in u["isl"]["pads"]:
            land(net, mid_x(r), "N")
    # row P: x known from the plan (drawn after the channel)
    pinfo = []
    for x in [{"name": "MCKP", "dev": ckp, "x0": -xc_p, "cols": ["clkb", "vdd", "clkb"],
               "gates": ["clk", "clk"], "wf": _s(ckp.w / 2), "pdx": 0.0}] + plan_p:
        for mirror in ((False, True) if x["name"] != "MCKP" else (False,)):
            sg = -1 if mirror else 1
            cl = [SWAP.get(n, n) for n in x["cols"]] if mirror else x["cols"]
            gl = [SWAP.get(n, n) for n in x["gates"]] if mirror else x["gates"]
            nm = MIRROR.get(x["name"], x["name"]) if mirror else x["name"]
            for net, cx in zip(cl, cols_x(x["x0"], x["dev"].l, len(gl))):
                land(net, sg * cx, "P", not (nm in bridged and net == BRIDGE[2]))
            land(gl[0], sg * gate_x(x["x0"], x["dev"].l, len(gl), x["pdx"]), "P")
    X_OUT = None
    grid = [_s(-off - k * PIN_GRID) for k in range(2, int(half / PIN_GRID) + 1)]
    mb2 = [x for x in plan_p if x["name"] == "MB2PP"][0]
    x_mb2 = cols_x(mb2["x0"], mb2["dev"].l, 1)[1]
    X_OUT = min((g for g in grid if abs(g + X_V) >= 2 * PIN_GRID - 1e-6), key=lambda g: abs(g - x_mb2))
    ch["outp"].append(X_OUT)
    ch["outn"].append(-X_OUT)
    ch["fp"] += [-X_V, X_V2]
    ch["fn"] += [X_V, -X_V2]
    ch.setdefault("clk", []).append(0.0)
    # lower tracks (greedy, twins lpb|lnb, outp|outn at one height), then the crossing box
    low = [k for k in ("outp", "outn", "lpb", "lnb", "clkb", "tail2") if k in ch]
    order, below = channel_order([s_ for s_ in sides["N"] if s_[0] in low],
                                 [s_ for s_ in sides["P"] if s_[0] in low], low,
                                 twins=(("lpb", "lnb"), ("outp", "outn")), swap=SWAP)
    b.channel(_s(ytn + GAP_N + HW - CH_MARGIN), {k: ch[k] for k in order}, below=below)
    t = dict(b.track_y)
    box = crossing_box(b, ch, _s(max(t.values()) + BOX_LO), _s(xin_n + SBW / 2))
    t.update({n: box[k] for n, k in BOX_LINES.items()})
    t["clk"] = _s(box[-1] + BOX_GAP)          # clk: P stubs at -/+ x, the met4 spine on the axis
    ext = V2 / 2 + V2_E1
    b.rect("met2", min(ch["clk"]) - ext, t["clk"] - TRUNK_W / 2, max(ch["clk"]) + ext,
           t["clk"] + TRUNK_W / 2, "clk")
    b.track_y = t
    yp0 = _s(max(y_nb1 + GAP_P + R.LICON_SIZE + R.PLICON_DIFF_SPACE + 0.01, max(t.values()) + GAP_P + HW))
    draw_row(plan_p, "MCKP", xc_p, yp0, GAP_P, mirror_y=yp0)
    wp = max(u["wf"] for u in upper.values())
    x_rp = min(x["x0"] for x in plan_p)
    b.rect("psdm", x_rp - e, yp0 - e, -x_rp + e, yp0 + wp + e)
    b.rect("npc", x_rp, yp0 - GAP_P - R.LICON_SIZE - R.NPC_ENC_PLICON, -x_rp, yp0 - GAP_P + R.NPC_ENC_PLICON)
    lvtn_row(b, upper, yp0, _s(yp0 + wp))
    row_p = dict(upper)
    ptop = _s(yp0 + wp)
    y_vd0 = _s(ptop + DT)
    y_vd1 = _s(y_vd0 + RW)
    ytop_c = _s(y_vd1 + R.NWELL_ENC_NTAP)

    # ---- column met1, supply connections, stubs ---------------------------------------------
    col_rects: dict[str, list] = {}
    for name, u in list(row_n.items()) + list(row_p.items()):
        isl, sg = u["isl"], (-1 if u["mx"] else 1)
        m0, m1 = isl["m"]
        p_row = name in row_p
        if p_row:
            m0, m1 = _s(2 * yp0 - m1), _s(2 * yp0 - m0)
        cx = [_s(sg * c) for c in isl["cx"]]
        ext = {"vdd": (m0, y_vd0 + 0.01)} if p_row else {"vss": (y_bus1 - 0.01, m1)}
        col_rects[name] = b.cols_m1(cx, u["cols"], m0, m1, ext=ext)
    todo = [(r, net) for name, rects in col_rects.items() for net, r in rects
            if net in t and not (name in bridged and net == BRIDGE[2])]
    for a_, c_ in ((BRIDGE[0], BRIDGE[1]), (MIRROR[BRIDGE[0]], MIRROR[BRIDGE[1]])):
        ra = next(r for n, r in col_rects[a_] if n == BRIDGE[2])
        rc = next(r for n, r in col_rects[c_] if n == BRIDGE[2])
        y0_, y1_ = max(ra[1], rc[1]), min(ra[3], rc[3])
        b.rect("met1", min(ra[0], rc[0]), y0_, max(ra[2], rc[2]), y1_, BRIDGE[2])
    todo += [(r, net) for u in list(row_n.values()) + list(row_p.values())
             for net, r in u["isl"]["pads"] if net in t]
    box_stubs(b, [x for x in todo if x[1] in BOX_LINES], box)
    for r, net in todo:
        if net not in BOX_LINES:
            b.stub(r, net)
    # fp/fn: the quad's four met3 verticals (row 1 at -/+ X_V, row 2 at -/+ X_V2: x-mirror
    # pairs), each from its strap over the whole box
    for x, net, trk in ((-X_V, "fp", "trk1"), (X_V, "fn", "trk1"), (X_V2, "fp", "trk2"), (-X_V2, "fn", "trk2")):
        b.vertical(x, q[trk][net], box[-1], net)
        b.via2(x, t[net], net)
    # clk: up the axis on met4 from the tail's gate level to its track
    gy = tr["gate_y"]
    b.vertical(X_CLK, ybot + M3_W / 2, gy, "clk")
    b.via2(0.0, t["clk"], "clk")
    for y in (gy, t["clk"]):
        b.via3(0.0, y, "clk")
    b.rect("met4", -M3_W / 2, gy - M3_W / 2, M3_W / 2, t["clk"] + M3_W / 2, "clk")
    for sg, net in ((1, "outp"), (-1, "outn")):
        b.via2(sg * X_OUT, t[net], net)
        b.vertical(sg * X_OUT, t[net], ytop_c - M3_W / 2, net)

    # ---- rings ------------------------------------------------------------------------------
    b.band("ptap", -xout, 0.0, xout, RW, "vss")
    vss = b.rect("met1", -half, 0.0, half, RW, "vss")
    b.rect("met1", -xin, y_bus0, xin, y_bus1, "vss")                  # vss bus of row N
    y_m = _s(ytn - 0.1)
    for sg in (-1, 1):
        b.band("ptap", min(sg * xin, sg * xout), RW, max(sg * xin, sg * xout), y_m, "vss")
        b.band("ptap", min(sg * xin, sg * xout), y_m, max(sg * xin, sg * xout), y_pt0, "vss",
               metal=False)
        b.band("ntap", min(sg * xin_n, sg * xout_n), y_nb1, max(sg * xin_n, sg * xout_n), y_vd0, "vdd")
    b.band("ptap", -xout, y_pt0, xout, y_pt1, "vss", metal=False)
    b.band("ntap", -xout_n, y_nb0, xout_n, y_nb1, "vdd", metal=False)
    b.band("ntap", -xout_n, y_vd0, xout_n, y_vd1, "vdd")
    vdd = b.rect("met1", -half, y_vd0, half, y_vd1, "vdd")
    b.rect("nwell", -half, y_nb0 - R.NWELL_ENC_NTAP, half, ytop_c)

    # ---- labels, pins -----------------------------------------------------------------------
    labels = [Label("tail1", "met1", q["shared_x"][len(q["shared_x"]) // 2], _s((r1top + r2d0) / 2)),
              Label("fp", "met2", -X_V, q["trk1"]["fp"]), Label("fn", "met2", X_V, q["trk1"]["fn"])]
    for net in ("lp", "ln", "lpb", "lnb", "clkb", "tail2"):
        labels.append(Label(net, "met2", _s(min(ch[net]) if net != "ln" else max(ch[net])), t[net]))
    h = M3_W / 2
    prect = {"clk": (X_CLK - h, ybot, X_CLK + h, ybot + M3_W),
             "inp": (-X_IN - h, ybot, -X_IN + h, ybot + M3_W),
             "inn": (X_IN - h, ybot, X_IN + h, ybot + M3_W),
             "outp": (X_OUT - h, ytop_c - M3_W, X_OUT + h, ytop_c),
             "outn": (-X_OUT - h, ytop_c - M3_W, -X_OUT + h, ytop_c),
             "vdd": vdd, "vss": vss}
    cell.pins = [Pin(q_.name, q_.direction, q_.use, "met1" if q_.name in SUPPLY else "met3",
                     tuple(_s(v) for v in prect[q_.name]), q_.description) for q_ in cell.pins]
    b.fill_notches("met2")
    check_shorts(b.tagged, cell.name)
    cell.shapes = b.shapes
    cell.placements = []
    cell.labels = labels
    cell.boundary = (-half, ybot, half, ytop_c)
    cell.validate()
    for rows, yy in ((row_n, ytn), (row_p, yp0)):
        for name, u in rows.items():
            sg = -1 if u["mx"] else 1
            gxs = [sg * (g + u["dev"].l / 2) for g in u["isl"]["gx"]]
            pos[name] = (_s(sum(gxs) / len(gxs)), yy)
    cell.device_xy = pos
    cell.area_rows = {"tail": (yt0, yt_top), "input": (r1d0, r2top), "row_n": (y_bus0, ytn),
                      "channel": (ytn, yp0), "row_p": (yp0, ptop), "top": (ptop, ytop_c)}
    return cell


def main() -> int:
    """Write build/layout/doubletail.{gds,spice,png} and the `area` row (doubletail_area.json)."""
    from .. import results
    from ..checks.picture import render
    from ..writers import gds, spice
    from .doubletail import doubletail
    cell = doubletail()
    out = results.BUILD / "layout"
    gds.write(cell, out / f"{cell.name}.gds")
    spice.write(cell, out / f"{cell.name}.spice")
    png = render(out / f"{cell.name}.gds", cell.name, out / f"{cell.name}.png")
    a = area_um2(cell)
    x0, y0, x1, y1 = cell.boundary
    rows = "; ".join(f"{k} {v[1] - v[0]:.2f}" for k, v in cell.area_rows.items())
    note = f"{x1 - x0:.2f} x {y1 - y0:.2f} um boundary; heights um: {rows}"
    results.record("doubletail_area", [results.Row("doubletail", "area", "tt", 27.0, "extracted", a,
                                                   "um2", "python -m signlatchport.cells.doubletail_layout",
                                                   note=note)])
    print(f"doubletail area {a} um2 ({note}); picture {png}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
