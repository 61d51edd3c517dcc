"""StrongARM latch layout, generated from the same StrongArmParams as the netlist (drawn flat).

Floorplan (bottom to top; x = 0 is the axis of symmetry, the right half mirrors the left):

    p-tap ring bottom = vss rail (met1, full width); clk, inp, inn pins (met3) at the bottom
    tail  : MTAIL with horizontal gates (a thin row: W_tail/nf wide, 0.29 + nf_seg x (L + 0.28)
            tall). Odd nf: one segment, clk bar left, vss met1 bar right; even nf: two mirrored
            segments sharing one clk bar on the axis, vss bars outside. The top S/D strip is
            tail; its met1 runs across to every input-row tail column.
    row 1 : DUM MINP_A MINN_A DUM          one shared diffusion; dummies are the end fingers
    bars  : the inp/inn gate bars of both rows face each other; inp, inn met2 trunks over them
    row 2 : DUM MINN_B MINP_B DUM          (row 1 mirrored in y): a cross-coupled quad, so the
            P and the N centroids both sit on the axis (2-D common centroid)
            tail: each tail column is one met1 line from the tail strip through row 1, the bar
            gap (gate pads sit between the columns) and row 2 -- no tail trunk or vertical.
            xp/xn: short min-width met2 straps over their own columns only (row 1 xp at ya,
            xn at yb; row 2 xn at mir(ya), xp at mir(yb): point-symmetric, equal C); one met3
            vertical each at x = -/+ X_V (next to the axis) joins the rows and goes on up to
            MNP/MNN and MPRE3/MPRE4. clk goes up the axis on met4 (off the xp/xn verticals).
    row N : MOPN MNP | MNN MONN  (top-aligned, gate bars on top; MNP/MNN > 1.3 um: 2 fingers)
    p-tap ring top band | n-tap ring bottom band (li1 only): the met2 channel (outp|outn, lp,
            clk, ln: clk between the latch nodes) runs over them from the row-N bar level to the row-P bar level; met1 stubs
    row P : MOPP MPRE3 MPRE1 MLP | MLN MPRE2 MPRE4 MONP  (nwell, gate bars at the bottom;
            MPRE3 MPRE1 MLP share one diffusion when the precharge is lvt with MLP's W and L)
    n-tap ring top = vdd rail (met1, full width); outp/outn pins (met3) at the top

Both guard rings are closed: the p-tap ring (bottom band, side bands, top band) around every
NMOS, the n-tap ring (bottom band, side bands, vdd band) in the nwell around every PMOS.
Paired nets (inp/inn, xp/xn, lp/ln, outp/outn) get the same layers and mirrored routes.
Internal nets xp xn lp ln tail carry label-purpose text so extracted netlists name them.
Layout folding (_refold): input halves get >= 2 fingers of <= 2 um, MNP/MNN fingers <= 1.3 um,
MTAIL fingers <= 2.5 um (gate poly R); the
cell netlist carries the drawn nf (total W, L unchanged), so LVS and the device table are exact.
Pins sit on a 0.46 um grid from the lower-left corner (boundary width a multiple of 0.46).
"""
from __future__ import annotations

from dataclasses import replace

from .. import rules as R
from ..describe import Cell, DescriptionError, Device, Label, Pin
from ..devices.mos import SD, _fill
from ..layout.place import (CH_MARGIN, DT, GAP_N, GAP_P, HW, M3_W, PIN_GRID, RW, SBW, STUB_W,
                            TRUNK_W, XBW, Builder, abba_columns, area_um2, check_shorts as _check_shorts,
                            fingers as _fingers, mid_x as _cx, mid_y as _cy, snap as _s, up as _up)

G = R.GRID
TB = 0.20                         # tail: diffusion to its clk bar licon (licon.14 0.19)
PAD_DX = 0.20                     # gate pad shift from the run centre (room for drain stubs)


DRAWN = {"MTAIL", "MINP_A", "MINP_B", "MINN_A", "MINN_B", "MDUM_L", "MDUM_R", "MNP", "MNN",
         "MLP", "MLN", "MPRE1", "MPRE2", "MPRE3", "MPRE4", "MOPN", "MONN", "MOPP", "MONP"}
SWAP = {"xp": "xn", "xn": "xp", "lp": "ln", "ln": "lp", "outp": "outn", "outn": "outp",
        "inp": "inn", "inn": "inp"}


def _dummies(cell: Cell, end_net: str, wf: float) -> list[Device]:
    """The input rows end in dummy fingers sharing the end column (d = `end_net`, g = s = b =
    vss: off). Four fingers (two rows x two ends) replace MDUM_L/MDUM_R of the schematic
    split: MDUM_L/MDUM_R (row 1), MDUM_L2/MDUM_R2 (row 2); the netlist equals the drawing."""
    d0 = next(d for d in cell.devices if d.name == "MDUM_L")
    out = []
    for name, net in (("MDUM_L", end_net), ("MDUM_R", SWAP.get(end_net, end_net)),
                      ("MDUM_L2", SWAP.get(end_net, end_net)), ("MDUM_R2", end_net)):
        out.append(replace(d0, name=name, terminals={"d": net, "g": "vss", "s": "vss", "b": "vss"},
                           w=wf, nf=1))
    return out


FW_IN_MAX = 2.0     # um: widest input-pair finger drawn (wider halves are refolded)
FW_LN_MAX = 1.3     # um: widest MNP/MNN finger drawn (a wider device gets two or more fingers)
FW_TAIL_MAX = 2.5   # um: longest MTAIL gate finger drawn (poly gate resistance)
PLVT = "pfet_01v8_lvt"



def _refold(cell: Cell, dv: dict[str, Device]) -> None:
    """Layout folding (the cell netlist follows the drawing, so LVS and the device table stay
    exact): input-pair halves get fingers of at most FW_IN_MAX um (12 um / nf 4 = 3 um fingers
    made the two input rows 7 um tall: 3 fingers of 2 um per half instead), MNP/MNN fingers of
    at most FW_LN_MAX um (2.5 um -> 2 x 1.25 um). Total W and L are unchanged."""
    new = {}
    for n in ("MINP_A", "MINP_B", "MINN_A", "MINN_B"):
        d = dv[n]   # >= 2 fingers: room for the gate pads between the tail columns (input rows)
        new[n] = replace(d, nf=_fingers(d.w, max(2, d.nf), FW_IN_MAX))
    for n in ("MNP", "MNN"):
        d = dv[n]
        new[n] = replace(d, nf=_fingers(d.w, d.nf, FW_LN_MAX))
    d = dv["MTAIL"]   # horizontal tail gates: <= 2.5 um long (gate poly R; 5 um -> 2 x 2.5 um)
    new["MTAIL"] = replace(d, nf=_fingers(d.w, d.nf, FW_TAIL_MAX))
    if new["MNP"].nf > 2:
        raise DescriptionError(f"strongarm layout: w_ln={dv['MNP'].w} um needs "
                               f"{new['MNP'].nf} fingers; the row-N island draws 1 or 2")
    cell.devices = [new.get(d.name, d) for d in cell.devices]
    dv.update(new)


def build(cell: Cell, p) -> Cell:
    """Return `cell` with its layout (shapes, labels, pins with rects, boundary).

    The netlist must hold the split input pair (MINP_A/B, MINN_A/B) and dummies MDUM_L/R
    (strongarm.split_input_pair); the dummies are redrawn as four end fingers (_dummies)."""
    dv = {d.name: d for d in cell.devices}
    drawn = DRAWN if p.pre_x else DRAWN - {"MPRE3", "MPRE4"}
    if set(dv) != drawn:
        raise DescriptionError(f"strongarm layout: netlist devices {sorted(set(dv) ^ drawn)} "
                               f"differ from the drawn set")
    _refold(cell, dv)
    b = Builder(cell)
    nf_h, L = dv["MINP_A"].nf, dv["MINP_A"].l
    wf = _s(dv["MINP_A"].w / nf_h)
    nft, lt = dv["MTAIL"].nf, dv["MTAIL"].l
    wt = _s(dv["MTAIL"].w / nft)
    cols1, gates1, cols2, gates2 = abba_columns(("xp", "inp"), ("xn", "inn"), "tail", nf_h)
    cell.devices = [d for d in cell.devices if not d.name.startswith("MDUM")] + _dummies(cell, cols1[1], wf)
    pos: dict[str, tuple[float, float]] = {}

    # ---- x plan: device extents -> ring x, boundary half width, pin grid ----------------------
    nseg = 2 if nft % 2 == 0 else 1      # tail segments (mirrored pair sharing the clk bar)
    if nseg == 2:                          # right segment; its clk bar licon is centred on x = 0
        xa = _s(TB + HW)
    else:                                  # bar side needs 0.605 to the tap, vss side 0.27
        xa = _s((TB + R.LICON_SIZE + R.PLICON_PDIFF_SPACE - DT - wt) / 2)
    xb = _s(xa + wt)
    tail_need = max(-xa + TB + R.LICON_SIZE + R.PLICON_PDIFF_SPACE, xb + DT)
    pitch = _s(L + SD)
    ng = 2 * nf_h + 2
    w_main = _s(2 * R.DIFF_ENC_LICON_1DIR + R.LICON_SIZE + ng * pitch)
    xl0 = _s(-w_main / 2)
    w_isl = lambda l: _s(2 * R.DIFF_ENC_LICON_1DIR + R.LICON_SIZE + _s(l + SD))
    x_mnp1 = -0.135
    nf_ln = dv["MNP"].nf
    x_mnp0 = _s(x_mnp1 - w_isl(dv["MNP"].l) - (nf_ln - 1) * _s(dv["MNP"].l + SD))
    x_mopn1 = _s(x_mnp0 - DT)
    x_mopn0 = _s(x_mopn1 - w_isl(dv["MOPN"].l))
    # MLP shares the precharge island (xp clk vdd clk lp ln vdd) when it has the same flavour,
    # W and L: one diffusion instead of two saves a diff gap and two end contacts per side
    pre, mlp = dv["MPRE1"], dv["MLP"]
    all_lvt = pre.model.endswith(PLVT) and mlp.model.endswith(PLVT) and dv["MOPP"].model.endswith(PLVT)
    merged = all_lvt and p.pre_x and abs(pre.w - mlp.w) < 1e-9 and abs(pre.l - mlp.l) < 1e-9
    # precharge island columns: MPRE3 (xp) and MPRE1 (lp) share vdd; lp/ln-only precharge: MPRE1
    pre_cols = ["xp", "vdd", "lp"] if p.pre_x else ["vdd", "lp"]
    LP_PRE = len(pre_cols) - 1             # index of the lp column in the precharge island
    x_mlp1 = -0.135
    if merged:
        x_pre1 = x_mlp1
        x_pre0 = x_mlp0 = _s(x_pre1 - (2 * R.DIFF_ENC_LICON_1DIR + R.LICON_SIZE + 3 * _s(pre.l + SD)))
    else:
        x_mlp0 = _s(x_mlp1 - w_isl(dv["MLP"].l))
        x_pre1 = _s(x_mlp0 - DT)
        x_pre0 = _s(x_pre1 - (2 * R.DIFF_ENC_LICON_1DIR + R.LICON_SIZE
                              + (len(pre_cols) - 1) * _s(dv["MPRE1"].l + SD)))
    x_opp1 = _s(x_pre0 - DT)
    x_opp0 = _s(x_opp1 - w_isl(dv["MOPP"].l))
    xin = _s(max(tail_need, -xl0 + DT, -x_mopn0 + DT))        # p-tap ring (NMOS region)
    xout = _s(xin + SBW)
    xin_n = _s(-x_opp0 + DT)                                   # n-tap ring (PMOS region)
    xout_n = _s(xin_n + SBW)
    half = _up(max(xout, xout_n + R.NWELL_ENC_NTAP), PIN_GRID / 2)
    off = 0.0 if round(2 * half / PIN_GRID) % 2 == 0 else PIN_GRID / 2   # pins at -half + k grid
    # input-row columns (row 2 = row 1 reversed: tail columns at the same x in both rows)
    ccx = [_s(xl0 + R.DIFF_ENC_LICON_1DIR + HW + k * pitch) for k in range(ng + 1)]
    tcx = [c for c, n in zip(ccx, cols1) if n == "tail"]
    # xp/xn met3 verticals at -/+ X_V (the xp column next to the axis, clear of the clk vertical)
    X_CLK = off                            # clk pin; its vertical runs up on the axis (x = 0)
    X_V = _s(max(pitch, M3_W / 2 + 0.30 + 0.19))   # 0.3 from the clk via3 met3 pad (0.38 wide)
    X_XP = -X_V
    X_INP = max(g for g in (_s(-k * PIN_GRID - off) for k in range(1, 40)) if g <= X_XP - M3_W - 0.30)

    # ---- tail: horizontal gates, segments of f fingers ----------------------------------------
    # the top S/D strip is always tail; it runs on met1 across to every input-row tail column
    # (those columns go straight down to it on met1: no tail trunks, no tail verticals)
    f = nft // nseg
    pt = _s(lt + SD)
    yt0 = _s(RW + DT)
    cy = [_s(yt0 + R.DIFF_ENC_LICON_1DIR + HW + j * pt) for j in range(f + 1)]
    tnet = lambda j: "tail" if (f - j) % 2 == 0 else "vss"
    yt_top = _s(cy[-1] + HW + R.DIFF_ENC_LICON_1DIR)
    tail_v: list[float] = []               # x of the met2 joins of several tail strips
    bar_x = []
    e = R.SDM_ENC_DIFF
    b.rect("nsdm", (-xb if nseg == 2 else xa) - e, yt0 - e, xb + e, _s(yt_top + max(DT, 1.43 - wf)) - e)
    mw = HW + R.M1_ENC_MCON
    for mirror in ((False, True) if nseg == 2 else (False,)):
        b.mx = mirror
        sg = -1 if mirror else 1
        b.rect("diff", xa, yt0, xb, yt_top)
        xt0 = _s(xa - TB - R.LICON_SIZE)          # bar licon column
        for j in range(f):
            g0 = _s(cy[j] + HW + R.LICON_GATE_SPACE)
            b.rect("poly", xt0 - R.POLY_ENC_LICON, g0, xb + R.POLY_EXT_GATE, g0 + lt)
        gtop = _s(cy[f - 1] + HW + R.LICON_GATE_SPACE + lt)
        b.rect("poly", xt0 - R.POLY_ENC_LICON, cy[0] - HW - R.POLY_ENC_LICON_1DIR,
               xt0 + R.LICON_SIZE + R.POLY_ENC_LICON, gtop)
        b.rect("licon1", xt0, cy[0] - HW, xt0 + R.LICON_SIZE, cy[0] + HW)
        b.rect("npc", xt0 - R.NPC_ENC_PLICON, cy[0] - HW - R.NPC_ENC_PLICON,
               xt0 + R.LICON_SIZE + R.NPC_ENC_PLICON, cy[0] + HW + R.NPC_ENC_PLICON)
        b.rect("li1", xt0, cy[0] - HW - R.LI_ENC_LICON_1DIR, xt0 + R.LICON_SIZE, cy[0] + HW + R.LI_ENC_LICON_1DIR)
        b.rect("mcon", xt0, cy[0] - HW, xt0 + R.LICON_SIZE, cy[0] + HW)
        b.mx = False
        bx = _s(sg * (xt0 + HW))
        bar_x.append(bx)
        b.via1(bx, cy[0], "clk", m1_long="y", m2_long="x")
        b.mx = mirror
        vbar = (xb, _s(xb + RW))
        lic = _fill(xa + R.DIFF_ENC_LICON_1DIR, xb - R.DIFF_ENC_LICON_1DIR, R.LICON_SIZE, R.LICON_SPACE)
        la, lb = _s(lic[0] - R.LI_ENC_LICON_1DIR), _s(lic[-1] + R.LICON_SIZE + R.LI_ENC_LICON_1DIR)
        # mcons keep their met1 0.14 clear of the clk pad (left) and the vss bar (right)
        mc = _fill(_s(max(la, xa + R.M1_ENC_MCON_1DIR)), _s(min(lb, xb - R.M1_SPACE - R.M1_ENC_MCON_1DIR)),
                   R.MCON_SIZE, R.MCON_SPACE)   # and on the li1 (ct.4)
        for j in range(f + 1):
            net = tnet(j)
            c = cy[j]
            b.rect("li1", la, c - HW, lb, c + HW)
            for x in lic:
                b.rect("licon1", x, c - HW, x + R.LICON_SIZE, c + HW)
            for x in mc:
                b.rect("mcon", x, c - HW, x + R.MCON_SIZE, c + HW)
            m0, m1 = _s(mc[0] - R.M1_ENC_MCON_1DIR), _s(mc[-1] + R.MCON_SIZE + R.M1_ENC_MCON_1DIR)
            b.rect("met1", m0, c - HW - R.M1_ENC_MCON, vbar[1] if net == "vss" else m1,
                   c + HW + R.M1_ENC_MCON, net)
        top_vss = max(cy[j] for j in range(f + 1) if tnet(j) == "vss")
        b.rect("met1", vbar[0], 0.0, vbar[1], top_vss + HW + R.M1_ENC_MCON, "vss")
        b.mx = False
        ts = [j for j in range(f + 1) if tnet(j) == "tail"]
        if len(ts) > 1:                   # several tail strips: short met2 joins
            xs = [_s(sg * (xa + xb) / 2)] if nseg == 2 or wt < 1.2 else [_s(xa + wt / 4), _s(xb - wt / 4)]
            for x in xs:
                tail_v.append(x)
                for j in ts:
                    b.via1(x, cy[j], "tail", m1_long="x", m2_long="x")
                b.rect("met2", x - 0.13, cy[ts[0]] - 0.13, x + 0.13, cy[ts[-1]] + 0.13, "tail")
    b.mx = False
    lo_t = min(tcx + [-xb if nseg == 2 else xa]) - mw
    hi_t = max(tcx + [xb]) + mw
    b.rect("met1", lo_t, cy[f] - mw, hi_t, cy[f] + mw, "tail")
    clk_lo = min(bar_x + [X_CLK]) - 0.16
    clk_hi = max(bar_x + [X_CLK]) + 0.16
    b.rect("met2", clk_lo, cy[0] - 0.13, clk_hi, cy[0] + 0.13, "clk")
    b.via2(0.0, cy[0], "clk")
    b.rect("met3", min(X_CLK, 0.0) - M3_W / 2, cy[0] - M3_W / 2, max(X_CLK, 0.0) + M3_W / 2,
           cy[0] + M3_W / 2, "clk")
    pos["MTAIL"] = (0.0, _s((yt0 + yt_top) / 2))

    # ---- input rows: row 1 and its y-mirror row 2 ---------------------------------------------
    r1d0 = _s(yt_top + max(DT, 1.43 - wf))
    r1top = _s(r1d0 + wf)
    # xp/xn met2 straps: row 1 xp at ya, xn at yb; row 2 (mirror) xn at mir(ya), xp at mir(yb):
    # the quad is point-symmetric for xp/xn (equal parasitics), each strap only spans its columns
    ya = _s(r1top - 0.24)
    yb = _s(ya - min(1.2, max(0.46, wf - 0.5)))
    b1 = _s(r1top + GAP_N)
    b2 = _s(b1 + 0.48)
    M = (b1 + R.LICON_SIZE + b2) / 2                       # row 2 = mirror of row 1 about y = M
    mir = lambda y: _s(2 * M - y)
    r2d0, r2top = mir(r1top), mir(r1d0)
    yb1c, yb2c = _s(b1 + HW), _s(b2 + HW)
    # gate pads between the tail columns (which cross the bar gap on met1): the inn pad of row 1
    # and the inp pad of row 2 (right half) carry the crossing stubs; the left pads mirror them
    span = (_s(ccx[nf_h + 1] + HW + R.LICON_GATE_SPACE + 0.085), _s(ccx[ng - 1] - HW - R.LICON_GATE_SPACE - 0.085))
    keep = 0.39                                            # pad/via met1 to a tail column
    free = [_s(span[0] + k * G) for k in range(int(round((span[1] - span[0]) / G)) + 1)]
    free = [x for x in free if all(abs(x - t) >= keep - 1e-9 for t in tcx)]
    xs1 = [x for x in free][:1]
    xs2 = [x for x in free if xs1 and x >= xs1[0] + 0.40 - 1e-9][:1]
    if not xs1 or not xs2:
        raise DescriptionError(f"{cell.name} layout: no room for the input gate pads between the "
                               f"tail columns (L={L}, {nf_h} fingers per half)")
    x_s1, x_s2 = xs1[0], xs2[0]
    run_c = lambda k0, k1: _s((ccx[k0] + ccx[k1]) / 2)    # run centre between columns k0, k1
    cd = run_c(nf_h + 1, ng - 1)                               # right run centre (= -left run centre)
    # dummy pads: outward, 0.39 clear of the next column (a tail column for even nf_h)
    dd = _s(min(0.0, (ccx[1] - keep) - run_c(0, 1)))
    isl1 = b.island(xl0, r1d0, wf, L, r1top, cols1, gates1,
                    pad_dx=[dd, _s(-x_s1 + cd), _s(x_s1 - cd), -dd], gap=GAP_N)
    b.my = M
    isl2 = b.island(xl0, r1d0, wf, L, r1top, cols2, gates2,
                    pad_dx=[dd, _s(-x_s2 + cd), _s(x_s2 - cd), -dd], gap=GAP_N)
    b.my = None
    m_lo, m_hi = isl1["m"]
    row_m1 = {}
    trk1 = {"xp": ya, "xn": yb}
    trk2 = {"xn": mir(ya), "xp": mir(yb)}
    for isl, cols, tr, lohi in ((isl1, cols1, trk1, (m_lo, m_hi)), (isl2, cols2, trk2, (mir(m_hi), mir(m_lo)))):
        vias = {n: [tr[n]] for n in ("xp", "xn")}
        row_m1[id(isl)] = b.cols_m1(isl["cx"], cols, lohi[0], lohi[1], vias)
    r2_m1_hi = max(r[3] for _, r in row_m1[id(isl2)])
    # tail columns: one met1 line each from the tail strip through row 1, the bar gap and row 2
    for x in tcx:
        b.rect("met1", x - mw, cy[f] - mw, x + mw, mir(m_lo), "tail")
    # xp/xn straps and the via2 landings of the verticals
    for cols, tr in ((cols1, trk1), (cols2, trk2)):
        for n, xv in (("xp", X_XP), ("xn", -X_XP)):
            xs = [c for c, m in zip(ccx, cols) if m == n] + [xv]
            b.rect("met2", min(xs) - 0.13, tr[n] - TRUNK_W / 2, max(xs) + 0.13, tr[n] + TRUNK_W / 2, n)
            b.via2(xv, tr[n], n)
    # gate pads: row-1 inp and row-2 inn land directly on their trunks, the others by a stub
    pad1 = [r for n, r in isl1["pads"]]
    pad2 = [r for n, r in isl2["pads"]]
    xin_pad = max(abs(_cx(r)) for r in pad1[1:3] + pad2[1:3]) + 0.16
    ix = max(xin_pad, -X_INP + 0.2)
    b.rect("met2", -ix, yb1c - TRUNK_W / 2, ix, yb1c + TRUNK_W / 2, "inp")
    b.rect("met2", -ix, yb2c - TRUNK_W / 2, ix, yb2c + TRUNK_W / 2, "inn")
    for r, net, y in ((pad1[1], "inp", yb1c), (pad2[1], "inn", yb2c),
                      (pad1[2], "inn", yb2c), (pad2[2], "inp", yb1c)):
        x = _cx(r)
        b.rect("met1", x - STUB_W / 2, min(y, _cy(r)), x + STUB_W / 2, max(y, _cy(r)), net)
        b.via1(x, y, net)
    b.via2(X_INP, yb1c, "inp")
    b.via2(-X_INP, yb2c, "inn")
    ybot = _s(-R.SDM_ENC_DIFF)
    b.vertical(X_INP, ybot + M3_W / 2, yb2c, "inp")
    b.vertical(-X_INP, ybot + M3_W / 2, yb2c, "inn")
    cen = lambda isl, a, z: _s(sum(g + L / 2 for g in isl["gx"][a:z]) / (z - a))
    yc1, yc2 = _s((r1d0 + r1top) / 2), _s((r2d0 + r2top) / 2)
    pos.update({"MINP_A": (cen(isl1, 1, 1 + nf_h), yc1), "MINN_A": (cen(isl1, 1 + nf_h, 1 + 2 * nf_h), yc1),
                "MINN_B": (cen(isl2, 1, 1 + nf_h), yc2), "MINP_B": (cen(isl2, 1 + nf_h, 1 + 2 * nf_h), yc2),
                "MDUM_L": (cen(isl1, 0, 1), yc1), "MDUM_R": (cen(isl1, ng - 1, ng), yc1),
                "MDUM_L2": (cen(isl2, 0, 1), yc2), "MDUM_R2": (cen(isl2, ng - 1, ng), yc2)})
    e = R.SDM_ENC_DIFF
    b.rect("nsdm", xl0 - e, r1d0 - e, -xl0 + e, r2top + e)
    b.rect("npc", xl0, b1 - R.NPC_ENC_PLICON, -xl0, b2 + R.LICON_SIZE + R.NPC_ENC_PLICON)
    ev = R.LVTN_ENC_GATE
    b.rect("lvtn", xl0 - ev, r1d0 - ev, -xl0 + ev, r2top + ev)

    # ---- row N: MOPN MNP | MNN MONN (bars on top) -----------------------------------------
    dn = {k: dv[k] for k in ("MNP", "MOPN")}
    r2_m1_top = max(r2_m1_hi, r2top + 0.08)
    # islands top-aligned at ytn (bars on top); the non-lvt MOPN keeps lvtn.3a from row 2
    fw = {k: _s(d.w / d.nf) for k, d in dn.items()}        # finger widths
    wn = max(fw.values())
    ytn = _s(max(r2_m1_top + R.M1_SPACE + 0.09 + wn, r2top + 2 * R.POLY_EXT_GATE + R.POLY_SPACE + wn,
                 r2top + R.LVTN_ENC_GATE + R.LVTN_FET_SPACE + fw["MOPN"]))
    yn0 = _s(ytn - wn)
    upper: dict[str, dict] = {}
    mnp_cols = ["xp", "lp"] if nf_ln == 1 else ["xp", "lp", "xp"]    # 2 fingers: xp both ends
    specs_n = (("MNP", x_mnp0, mnp_cols, ["ln"] * nf_ln), ("MOPN", x_mopn0, ["vss", "outp"], ["lp"]))
    for mirror in (False, True):
        b.mx = mirror
        for name, x0, cols, gates in specs_n:
            d = dv[name]
            nm = ({"MNP": "MNN", "MOPN": "MONN"}[name]) if mirror else name
            cl = [SWAP.get(c, c) for c in cols] if mirror else cols
            gl = [SWAP.get(g, g) for g in gates] if mirror else gates
            w_f = fw[name]
            # 2-finger MNP: the run centre is the lp column; the pad moves clear of its stub
            pdx = -PAD_DX if len(gl) == 1 else 0.37
            isl = b.island(x0, _s(ytn - w_f), w_f, d.l, ytn, cl, gl, pad_dx=pdx, gap=GAP_N)
            upper[nm] = {"isl": isl, "cols": cl, "mx": mirror, "w": w_f, "y0": _s(ytn - w_f)}
        b.mx = False
    b.rect("lvtn", x_mnp0 - ev, r2top + ev, -x_mnp0 + ev, ytn + ev)
    b.rect("nsdm", x_mopn0 - e, r2top + e, -x_mopn0 + e, ytn + e)
    n_ = R.NPC_ENC_PLICON
    b.rect("npc", x_mopn0, ytn + GAP_N - n_, -x_mopn0, ytn + GAP_N + R.LICON_SIZE + n_)

    # ---- ring crossing and row P geometry -----------------------------------------------------
    pad_top_n = _s(ytn + GAP_N + R.LICON_SIZE + R.M1_ENC_MCON_1DIR)
    y_pt0 = _s(ytn + GAP_N + R.LICON_SIZE + R.PLICON_PDIFF_SPACE)   # bar licon to p+ tap
    y_pt1 = _s(y_pt0 + XBW)
    y_nb0 = _s(y_pt1 + R.PTAP_NWELL_SPACE + R.NWELL_ENC_NTAP)
    y_nb1 = _s(y_nb0 + XBW)

    # row P devices (left half, axis outward): MLP, MPRE1+MPRE3 (shared vdd), MOPP
    # 2-finger MNP (pad inward): MLP flips to lp column outward, vdd column at the axis; its ln pad moves inward (the lp column
    # keeps its stub), onto the x of the MNP ln pad if near (one shared stub line)
    g_mlp = _s((x_pre0 + 2 * _s(pre.l + SD) if merged else x_mlp0) + R.DIFF_ENC_LICON_1DIR + HW
               + HW + R.LICON_GATE_SPACE + mlp.l / 2)
    dx_ln = _s(_cx(upper["MNP"]["isl"]["pads"][0][1]) - g_mlp)
    dx_ln = dx_ln if 0.1 <= dx_ln <= 0.3 else PAD_DX
    mlp_pad = _s(g_mlp + dx_ln)
    flip = merged or nf_ln > 1
    if merged:   # "MPRE" = MPRE3 MPRE1 MLP
        specs_p = (("MPRE", x_pre0, ["xp", "vdd", "lp", "vdd"], ["clk", "clk", "ln"], pre,
                    [0.0, dx_ln]),
                   ("MOPP", x_opp0, ["vdd", "outp"], ["lp"], dv["MOPP"], -PAD_DX))
    else:
        specs_p = (("MLP", x_mlp0, ["lp", "vdd"] if flip else ["vdd", "lp"], ["ln"], dv["MLP"],
                    dx_ln if flip else -PAD_DX),
                   ("MPRE", x_pre0, pre_cols, ["clk"] * (len(pre_cols) - 1), dv["MPRE1"], 0.0),
                   ("MOPP", x_opp0, ["vdd", "outp"], ["lp"], dv["MOPP"], -PAD_DX))

    # ---- channel (row N pins, row P pins, the met3 verticals) -------------------------------
    # row P is drawn after the channel (its y depends on the channel height); its pins' x are
    # known now: compute them from the island geometry
    def cols_x(x0, l, n):
        p_ = _s(l + SD)
        return [_s(x0 + R.DIFF_ENC_LICON_1DIR + HW + j * p_) for j in range(n + 1)]
    pcx = {nm: cols_x(x0, d.l, len(g)) for nm, x0, _, g, d, _ in specs_p}
    g_x = lambda nm: _cx(upper[nm]["isl"]["pads"][0][1])
    pgx = lambda nm: _s(pcx[nm][0] + HW + R.LICON_GATE_SPACE + dv[nm].l / 2 - PAD_DX)   # 1-gate pad x
    if merged:   # MLP: lp column and ln gate pad inside the "MPRE" island
        pcx["MLP"] = pcx["MPRE"][2:]
    elif not flip:
        pcx["MLP"] = pcx["MLP"][1:]
        mlp_pad = pgx("MLP")
    mcol = lambda nm, k: _s((-1 if upper[nm]["mx"] else 1) * upper[nm]["isl"]["cx"][k])
    grid = [_s(-off - k * PIN_GRID) for k in range(2, int(half / PIN_GRID) + 1)]
    X_OUTP = min((g for g in grid if abs(g - X_XP) >= 2 * PIN_GRID - 1e-6),
                 key=lambda g: abs(g - pcx["MOPP"][1]))
    ch = {   # bottom up: nets whose row-N pins overlap row-P pins of another net go lower
        "outp": [mcol("MOPN", 1), pcx["MOPP"][1], X_OUTP], "outn": [mcol("MONN", 1), -pcx["MOPP"][1], -X_OUTP],
        "lp": [mcol("MNP", 1), g_x("MNN"), g_x("MOPN"), pcx["MPRE"][LP_PRE], pcx["MLP"][0], -mlp_pad,
               pgx("MOPP")],
        "ln": [mcol("MNN", 1), g_x("MNP"), g_x("MONN"), -pcx["MPRE"][LP_PRE], -pcx["MLP"][0], mlp_pad,
               -pgx("MOPP")],
        "clk": [0.0, pcx["MPRE"][LP_PRE] - _s(dv["MPRE1"].l + SD) / 2,
                -(pcx["MPRE"][LP_PRE] - _s(dv["MPRE1"].l + SD) / 2)],
    }
    # clk between lp and ln: the latch nodes (which swing against each other) get a wider gap
    ch = {k: ch[k] for k in ("outp", "outn", "lp", "clk", "ln")}
    # the first track sits at the row-N bar centre, the last one at the row-P bar centre
    b.channel(_s(ytn + GAP_N + HW - CH_MARGIN), ch, pairs=[("lp", "ln")])
    t = b.track_y
    yp0 = _s(max(y_nb1 + GAP_P + R.LICON_SIZE + R.PLICON_DIFF_SPACE + 0.01,
                 max(t.values()) + GAP_P + HW))
    wp = max(d.w for *_, d, _ in specs_p)
    for mirror in (False, True):
        b.mx = mirror
        b.my = yp0
        for nm, x0, cols, gates, d, pdx in specs_p:
            name = {"MLP": "MLN", "MPRE": "MPRE_R", "MOPP": "MONP"}[nm] if mirror else nm
            cl = [SWAP.get(c, c) for c in cols] if mirror else cols
            gl = [SWAP.get(g, g) for g in gates] if mirror else gates
            isl = b.island(x0, _s(yp0 - d.w), d.w, d.l, yp0, cl, gl, pad_dx=pdx, gap=GAP_P)
            upper[name] = {"isl": isl, "cols": cl, "mx": mirror, "w": d.w, "y0": yp0, "p": True}
        b.my = None
        b.mx = False
    if all_lvt:   # every PMOS is lvt: one lvtn over the row
        b.rect("lvtn", x_opp0 - ev, yp0 - ev, -x_opp0 + ev, yp0 + wp + ev)
    else:         # MLP/MLN (lvt, the mission) across the axis; the rest as their flavour
        b.rect("lvtn", x_mlp0 - ev, yp0 - ev, -x_mlp0 + ev, yp0 + dv["MLP"].w + ev)
    b.rect("psdm", x_opp0 - e, yp0 - e, -x_opp0 + e, yp0 + wp + e)
    b.rect("npc", x_opp0, yp0 - GAP_P - R.LICON_SIZE - n_, -x_opp0, yp0 - GAP_P + n_)
    for sg in (1, -1) if not all_lvt and dv["MOPP"].model.endswith(PLVT) else ():
        b.rect("lvtn", sg * (x_opp0 - ev), yp0 - ev, sg * (x_opp1 + ev), yp0 + dv["MOPP"].w + ev)
    ptop = _s(yp0 + wp)
    y_vd0 = _s(ptop + DT)
    y_vd1 = _s(y_vd0 + RW)

    # ---- column met1 of rows N and P; stubs to the channel --------------------------------------
    col_rects: dict[str, list] = {}
    for name, u in upper.items():
        isl, sg = u["isl"], (-1 if u["mx"] else 1)
        m0, m1 = isl["m"]
        if u.get("p"):
            m0, m1 = _s(2 * u["y0"] - m1), _s(2 * u["y0"] - m0)
        cx = [_s(sg * c) for c in isl["cx"]]
        ext = {"vdd": (m0, y_vd0 + 0.01)}
        col_rects[name] = b.cols_m1(cx, u["cols"], m0, m1, ext=ext)
    for name, sg in (("MOPN", -1), ("MONN", 1)):          # MOPN/MONN sources to the side bands
        r = col_rects[name][0][1]
        b.rect("met1", min(r[0], sg * xin), r[1], max(r[2], sg * xin), r[3], "vss")
    for isl in (isl1, isl2):
        for net, r in isl["pads"]:
            if net == "vss":                                 # dummy gates to the side bands
                sg = -1 if _cx(r) < 0 else 1
                b.rect("met1", min(r[0], sg * xin), r[1], max(r[2], sg * xin), r[3], "vss")
    for isl in (isl1, isl2):                                 # dummy outer columns
        for net, r in row_m1[id(isl)]:
            if net == "vss":
                sg = -1 if _cx(r) < 0 else 1
                b.rect("met1", min(r[0], sg * xin), r[1], max(r[2], sg * xin), r[3], "vss")
    # MNP/MNN sources and MPRE3/MPRE4 drains: met2 jogs from the xp/xn met3 verticals
    jogs = (("MNP", 1, "xp"), ("MNN", -1, "xn")) + ((("MPRE", 1, "xp"), ("MPRE_R", -1, "xn"))
                                                   if p.pre_x else ())
    for name, sg, net in jogs:
        r = col_rects[name][0][1]
        y = _s((r[1] + r[3]) / 2)
        xs = [_cx(rc) for k, (n_, rc) in enumerate(col_rects[name]) if n_ == net and
              (k == 0 or name in ("MNP", "MNN"))]          # 2-finger MNP: both xp columns
        for x in xs:
            b.via1(x, y, net, m1_long="y")
        b.via2(sg * X_XP, y, net)
        b.rect("met2", min(xs + [sg * X_XP]), y - TRUNK_W / 2, max(xs + [sg * X_XP]), y + TRUNK_W / 2, net)
    for name, u in upper.items():
        for k, (net, r) in enumerate(col_rects[name]):
            if net in t and not (name in [j[0] for j in jogs] and k == 0):   # met2 jogs
                b.stub(r, net)
        for net, r in u["isl"]["pads"]:
            if net in t:
                b.stub(r, net)
    for sg in (1, -1):
        top = ("MPRE" if sg == 1 else "MPRE_R") if p.pre_x else ("MNP" if sg == 1 else "MNN")
        yj = _cy(col_rects[top][0][1])
        b.vertical(sg * X_XP, trk1["xp" if sg == 1 else "xn"], yj, "xp" if sg == 1 else "xn")
    b.via2(0.0, t["clk"], "clk")
    b.vertical(X_CLK, ybot + M3_W / 2, cy[0], "clk")      # pin to the tail gate level
    # up the axis on met4 (equal to xp and xn, and away from their met3 verticals)
    for y in (cy[0], t["clk"]):
        b.via3(0.0, y, "clk")
    b.rect("met4", -M3_W / 2, cy[0] - M3_W / 2, M3_W / 2, t["clk"] + M3_W / 2, "clk")
    ytop_c = _s(y_vd1 + R.NWELL_ENC_NTAP)
    for sg, net in ((1, "outp"), (-1, "outn")):
        b.via2(sg * X_OUTP, t[net], net)
        b.vertical(sg * X_OUTP, t[net], ytop_c - M3_W / 2, net)

    # ---- rings ------------------------------------------------------------------------------------
    b.band("ptap", -xout, 0.0, xout, RW, "vss")
    vss = b.rect("met1", -half, 0.0, half, RW, "vss")
    for sg in (-1, 1):
        # side bands: met1 only up to below row N's top (the channel stubs pass above it)
        y_m = _s(ytn - 0.1)
        b.band("ptap", min(sg * xin, sg * xout), RW, max(sg * xin, sg * xout), y_m, "vss")
        b.band("ptap", min(sg * xin, sg * xout), y_m, max(sg * xin, sg * xout), y_pt0, "vss",
               metal=False)
        b.band("ntap", min(sg * xin_n, sg * xout_n), y_nb1, max(sg * xin_n, sg * xout_n), y_vd0, "vdd")
    b.band("ptap", -xout, y_pt0, xout, y_pt1, "vss", metal=False)
    b.band("ntap", -xout_n, y_nb0, xout_n, y_nb1, "vdd", metal=False)
    b.band("ntap", -xout_n, y_vd0, xout_n, y_vd1, "vdd")
    vdd = b.rect("met1", -half, y_vd0, half, y_vd1, "vdd")
    b.rect("nwell", -half, y_nb0 - R.NWELL_ENC_NTAP, half, ytop_c)

    # ---- labels, pins ---------------------------------------------------------------------------
    labels = [Label("tail", "met1", tcx[len(tcx) // 2], _s((r1top + r2d0) / 2)),
              Label("xp", "met2", X_XP, trk1["xp"]), Label("xn", "met2", -X_XP, trk1["xn"]), Label("lp", "met2", _s(ch["lp"][0]), t["lp"]),
              Label("ln", "met2", _s(ch["ln"][0]), t["ln"])]
    h = M3_W / 2
    prect = {
        "clk": (X_CLK - h, ybot, X_CLK + h, ybot + M3_W),
        "inp": (X_INP - h, ybot, X_INP + h, ybot + M3_W),
        "inn": (-X_INP - h, ybot, -X_INP + h, ybot + M3_W),
        "outp": (X_OUTP - h, ytop_c - M3_W, X_OUTP + h, ytop_c),
        "outn": (-X_OUTP - h, ytop_c - M3_W, -X_OUTP + h, ytop_c),
        "vdd": vdd, "vss": vss,
    }
    cell.pins = [Pin(q.name, q.direction, q.use, "met1" if q.name in ("vdd", "vss") else "met3",
                     tuple(_s(v) for v in prect[q.name]), q.description) for q in cell.pins]
    b.fill_notches("met2")
    _check_shorts(b.tagged, cell.name)
    cell.shapes = b.shapes
    cell.placements = []
    cell.labels = labels
    cell.boundary = (-half, ybot, half, ytop_c)
    cell.validate()
    for name, u in upper.items():
        if name == "MPRE_R" or name == "MPRE":
            continue
        isl, sg = u["isl"], (-1 if u["mx"] else 1)
        gxs = [sg * (g + dv[name].l / 2) for g in isl["gx"]]
        pos[name] = (_s(sum(gxs) / len(gxs)), u["y0"])
    merged_lp = (("MLP", 2, "MPRE"), ("MLN", 2, "MPRE_R")) if merged else ()
    pres = ((("MPRE3", 0, "MPRE"), ("MPRE1", 1, "MPRE"), ("MPRE4", 0, "MPRE_R"), ("MPRE2", 1, "MPRE_R"))
            if p.pre_x else (("MPRE1", 0, "MPRE"), ("MPRE2", 0, "MPRE_R")))
    for name, k, key in pres + merged_lp:
        u = upper[key]
        sg = -1 if u["mx"] else 1
        pos[name] = (_s(sg * (u["isl"]["gx"][k] + dv[name].l / 2)), u["y0"])
    # device centres (gate centroid x, row y), for the tests: everything is drawn flat
    cell.device_xy = pos
    cell.tagged = b.tagged             # (layer, rect, net) of the routing: wiring per net (tests)
    cell.area_rows = {"tail": (yt0, yt_top), "input": (r1d0, r2top), "row_n": (yn0, ytn),
                      "channel": (pad_top_n, yp0), "row_p": (yp0, ptop), "top": (ptop, ytop_c)}
    return cell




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
    rows = "; ".join(f"{k} {v[1] - v[0]:.2f}" for k, v in cell.area_rows.items())
    note = (f"{x1 - x0:.2f} x {y1 - y0:.2f} um boundary; reference {REFERENCE_AREA_UM2} um2 "
            f"(x{a / REFERENCE_AREA_UM2:.2f}); heights um: {rows}")
    results.record("latch_area", [results.Row("latch", "area", "tt", 27.0, "extracted", a, "um2",
                                              "python -m signlatchport.cells.strongarm_layout",
                                              note=note)])
    print(f"strongarm area {a} um2 ({note}); picture {png}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
