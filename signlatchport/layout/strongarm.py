"""StrongARM latch layout (issue 12): drawn from the same StrongArmParams as the netlist, flat,
every paired net electrically identical to its twin.

Symmetry. The cell is the mirror image of itself about x = 0 with the nets swapped (xp <-> xn,
lp <-> ln, outp <-> outn, inp <-> inn): the left half is drawn once, the right half by the
same calls under the builder's x mirror (Builder.mx) with SWAP. Two nets that change sides must
cross somewhere, and a crossing cannot be its own mirror image; so every crossing here is a pair
of tracks whose surroundings are mirror images of each other:
  * input quad (2-D common centroid, row 1 = N_A | P_A, row 2 = P_B | N_B, dummies at the ends):
    its gate tracks (inp, inn) and drain straps (xp, xn) are mirror images about the quad's
    mid line y = M (a y mirror with the swap), and every wire that leaves the quad (the input
    pin verticals, the xp/xn verticals) is an x-mirror pair spanning the whole quad height;
  * latch channel (between the NMOS and PMOS rows): lp crosses to the right on its own met2
    track and ln to the left on another, each between grounded met2 shields, and every met3
    vertical through the channel spans all of it (the crossing box).
tests/test_latch_layout.py checks the extracted ground C and every coupling of each twin pair.

Floorplan (bottom up):
    vss rail = bottom band of the p-tap ring; clk, inn, inp pins (met3) on the bottom edge
    tail   MTAIL, horizontal gates, two mirrored segments sharing the clk bar on the axis
    quad   row 1: DUM N_A | P_A DUM   (gate bars face each other across the bar gap, where the
           row 2: DUM P_B | N_B DUM    inp/inn tracks run); xp/xn verticals up at -/+ x_xv
    row N  MONN MNP | MNN MOPN        (bars on top; MNP + MONN gates share one poly bar: both ln)
    p-tap band (met1 strap), crossing box (met2: vss | lp | ln | vss), n-tap band (strap)
    row P  MONP MLP MPRE1 | MPRE2 MLN MOPP   (nwell; bars at the bottom; MLP + MONP gates: ln)
    vdd rail = top band of the n-tap ring; outn, outp pins (met3) on the top edge
Each output inverter sits on the side of the latch node that drives it through its gate: outp =
not lp is drawn on the right, next to MNN/MLN whose gates are lp, so each side holds the drains
of one latch node and every gate of the other, and lp is one drain vertical (left), one gate
vertical (right) and one crossing. The clock reaches the precharge gates from the met4 spine
on the axis above the crossing box.

Layout folding (_refold): input halves get fingers of at most FW_IN_MAX um, MNP/MNN of at most
FW_LN_MAX, MTAIL of at most FW_TAIL_MAX; the cell netlist carries the drawn nf (total W and L
unchanged), so LVS and the device table are exact. Pins sit on a 0.46 um grid from the lower-left
corner (boundary half width a multiple of 0.46, so the axis is on the grid).
"""
from __future__ import annotations

from dataclasses import replace

from .. import rules as R
from ..describe import Cell, DescriptionError, Device, Label, Pin
from ..devices.mos import SD, _fill
from .place import (DT, GAP_N, GAP_P, HW, M3_W, PIN_GRID, RW, SBW, TRUNK_W, Builder, abba_columns,
                    area_um2, check_shorts, fingers, mid_x, snap as _s, up as _up)

G = R.GRID
TB = 0.20            # tail: diffusion to its clk bar licon (licon.14 0.19)
FW_IN_MAX = 2.4      # um: widest input-pair finger (W 9.5 nf 4: 2.375 um fingers, 2 per half)
FW_LN_MAX = 1.3      # um: widest MNP/MNN finger (one finger per device is drawn)
FW_TAIL_MAX = 2.5    # um: longest MTAIL gate finger (gate poly R)
X_NEAR = 0.66        # near-lp / near-ln met3 verticals at -/+ X_NEAR (0.3 clear of the clk stack)
X_QUAD = 0.46        # row-1 xp (+) / xn (-) met3 verticals to the drain crossing box
FAR_GAP = 0.63       # near (drain) to far (gate) vertical of the other latch node: lp and ln run
#                      side by side over the channel height there (0.63 = m3.2 minimum)
SHIELD_W = 0.14      # met2 shield width in the crossing box (m2.1)
BOX_PITCH = 0.35     # crossing-box line pitch: a via2 pad (0.28 tall) 0.14 clear of a shield
PLVT = "pfet_01v8_lvt"
SWAP = {"xp": "xn", "xn": "xp", "lp": "ln", "ln": "lp", "outp": "outn", "outn": "outp",
        "inp": "inn", "inn": "inp"}
DRAWN = {"MTAIL", "MINP_A", "MINP_B", "MINN_A", "MINN_B", "MDUM_L", "MDUM_R", "MNP", "MNN",
         "MLP", "MLN", "MPRE1", "MPRE2", "MOPN", "MONN", "MOPP", "MONP"}


def sw(n: str) -> str:
    return SWAP.get(n, n)


def _dummies(cell: Cell, end_net: str, wf: float) -> list[Device]:
    """Four end fingers (two rows x two ends: d = the column they share, g = s = b = vss, off)
    replace MDUM_L/MDUM_R of the schematic split; the netlist equals the drawing."""
    d0 = next(d for d in cell.devices if d.name == "MDUM_L")
    return [replace(d0, name=name, terminals={"d": net, "g": "vss", "s": "vss", "b": "vss"},
                    w=wf, nf=1)
            for name, net in (("MDUM_L", end_net), ("MDUM_R", sw(end_net)),
                              ("MDUM_L2", sw(end_net)), ("MDUM_R2", end_net))]


def _refold(cell: Cell, dv: dict[str, Device]) -> None:
    """Finger counts of the drawing (total W and L unchanged; the netlist follows)."""
    new = {n: replace(dv[n], nf=fingers(dv[n].w, max(2, dv[n].nf), FW_IN_MAX))   # >= 2: pad room
           for n in ("MINP_A", "MINP_B", "MINN_A", "MINN_B")}
    for n in ("MNP", "MNN"):
        new[n] = replace(dv[n], nf=fingers(dv[n].w, dv[n].nf, FW_LN_MAX))
        if new[n].nf > 1:
            raise DescriptionError(f"strongarm layout: w_ln={dv[n].w} um needs {new[n].nf} "
                                   f"fingers of <= {FW_LN_MAX} um; row N draws one")
    new["MTAIL"] = replace(dv["MTAIL"], nf=fingers(dv["MTAIL"].w, dv["MTAIL"].nf, FW_TAIL_MAX))
    cell.devices = [new.get(d.name, d) for d in cell.devices]
    dv.update(new)


def island_width(l: float, ngates: int) -> float:
    """Diffusion width of an island of `ngates` gates of length l (um)."""
    return _s(2 * R.DIFF_ENC_LICON_1DIR + R.LICON_SIZE + ngates * _s(l + SD))


def build(cell: Cell, p) -> Cell:
    """Return `cell` with its layout. The netlist must hold the split input pair and MDUM_L/R
    (strongarm.split_input_pair) and the lp/ln-only precharge (p.pre_x False)."""
    dv = {d.name: d for d in cell.devices}
    if p.pre_x:
        raise DescriptionError("strongarm layout: draws the lp/ln-only precharge (pre_x=False); "
                               "the four-device precharge of seed 001 has no layout here")
    if set(dv) != DRAWN:
        raise DescriptionError(f"strongarm layout: netlist devices {sorted(set(dv) ^ DRAWN)} "
                               f"differ from the drawn set")
    _refold(cell, dv)
    b = Builder(cell)
    L = _Layout(b, cell, dv)
    L.draw()
    return L.finish()


class _Layout:
    """The drawing, section by section (bottom up); attributes carry the plan between them."""

    def __init__(self, b: Builder, cell: Cell, dv: dict[str, Device]):
        self.b, self.cell, self.dv = b, cell, dv
        self.pos: dict[str, tuple[float, float]] = {}
        self.labels: list[Label] = []
        self.rows: dict[str, tuple[float, float]] = {}

    def draw(self) -> None:
        self.plan_x()
        self.tail()
        self.quad()
        self.row_n()
        self.channel()
        self.row_p()
        self.route()
        self.rings()

    # ---- x plan --------------------------------------------------------------------------
    def plan_x(self) -> None:
        dv = self.dv
        self.nf_h, self.L = dv["MINP_A"].nf, dv["MINP_A"].l
        self.wf = _s(dv["MINP_A"].w / self.nf_h)
        self.nft, self.lt = dv["MTAIL"].nf, dv["MTAIL"].l
        self.wt = _s(dv["MTAIL"].w / self.nft)
        # quad columns: row 1 = N_A | P_A (x-mirror with swap), row 2 its reverse
        self.cols1, self.gates1, self.cols2, self.gates2 = abba_columns(
            ("xn", "inn"), ("xp", "inp"), "tail", self.nf_h)
        ng = len(self.gates1)
        self.pitch = _s(self.L + SD)
        w_main = island_width(self.L, ng)
        self.xl0 = _s(-w_main / 2)
        self.ccx = [_s(self.xl0 + R.DIFF_ENC_LICON_1DIR + HW + k * self.pitch) for k in range(ng + 1)]
        self.tcx = [c for c, n in zip(self.ccx, self.cols1) if n == "tail"]
        # tail segments: even nf -> two mirrored segments sharing the clk bar on the axis
        self.nseg = 2 if self.nft % 2 == 0 else 1
        if self.nseg == 2:
            self.xa = _s(TB + HW)
        else:
            self.xa = _s((TB + R.LICON_SIZE + R.PLICON_PDIFF_SPACE - DT - self.wt) / 2)
        self.xb = _s(self.xa + self.wt)
        tail_need = max(-self.xa + TB + R.LICON_SIZE + R.PLICON_PDIFF_SPACE, self.xb + DT)
        # upper rows (left half, from the axis outward; the right half mirrors with SWAP):
        #   row P: precharge island [lp | clk | vdd | clk | ln] on the axis (MPRE1, MPRE2 share
        #          vdd), MLP [lp | ln | vdd], MONP [outn | ln | vdd]   (MLP + MONP gates: ln)
        #   row N: MNP [xp | ln | lp], MONN [outn | ln | vss]           (MNP + MONN gates: ln)
        #   lp drains: MNP (row N) under the near-lp vertical at -X_NEAR, MLP and MPRE1 (row P,
        #   joined on met1); outn drains of MONN and MONP at one x (a straight vertical)
        pre, mlp, onp, mnp = dv["MPRE1"], dv["MLP"], dv["MONP"], dv["MNP"]
        self.x_pre0 = _s(-island_width(pre.l, 2) / 2)
        self.x_mlp0 = _s(self.x_pre0 - DT - island_width(mlp.l, 1))
        self.x_onp0 = _s(self.x_mlp0 - DT - island_width(onp.l, 1))
        c0 = R.DIFF_ENC_LICON_1DIR + HW               # diffusion edge to its end column centre
        self.x_outn = _s(self.x_onp0 + c0)
        self.x_onn0 = self.x_onp0 if abs(dv["MONN"].l - onp.l) < 1e-9 else _s(self.x_outn - c0)
        # MNP's lp column (inner) under the near-lp vertical: 0.655 from the axis clears the
        # clock via stack on it (met3 pad 0.38 wide, m3.2 0.3)
        self.x_near = X_NEAR
        self.x_mnp0 = _s(-X_NEAR - c0 - _s(mnp.l + SD))
        self.x_xv = _s(-(self.x_mnp0 + c0))            # xp/xn verticals (quad to MNP/MNN xp)
        if self.x_onn0 + island_width(dv["MONN"].l, 1) + DT > self.x_mnp0 + 1e-9:
            raise DescriptionError(f"{self.cell.name} layout: MONN overlaps MNP in row N")
        x_left = min(self.xl0, self.x_onp0, self.x_onn0)
        self.xin = _s(max(tail_need, -self.xl0 + DT, -self.x_onn0 + DT))   # p-tap ring inner x
        self.xout = _s(self.xin + SBW)
        self.xin_n = _s(-self.x_onp0 + DT)                                 # n-tap ring inner x
        self.xout_n = _s(self.xin_n + SBW)
        half = max(self.xout, self.xout_n + R.NWELL_ENC_NTAP, -x_left)
        self.half = _up(half, PIN_GRID)        # the axis and the pins on the 0.46 um grid
        self.x_in_pin = self._pin_x(self.x_xv + M3_W + 0.30)   # inp right, inn left (met3)

    def _pin_x(self, at_least: float) -> float:
        """Smallest grid x >= at_least (grid from the lower-left corner, axis on it)."""
        return _up(at_least, PIN_GRID)

    # ---- tail ------------------------------------------------------------------------------
    def tail(self) -> None:
        b, xa, xb, wt, lt = self.b, self.xa, self.xb, self.wt, self.lt
        f = self.nft // self.nseg
        pt = _s(lt + SD)
        yt0 = _s(RW + DT)
        cy = [_s(yt0 + R.DIFF_ENC_LICON_1DIR + HW + j * pt) for j in range(f + 1)]
        tnet = lambda j: "tail" if (f - j) % 2 == 0 else "vss"
        yt_top = _s(cy[-1] + HW + R.DIFF_ENC_LICON_1DIR)
        e = R.SDM_ENC_DIFF
        b.rect("nsdm", (-xb if self.nseg == 2 else xa) - e, yt0 - e, xb + e,
               _s(yt_top + max(DT, 1.43 - self.wf)) - e)
        bar_x = []
        for mirror in ((False, True) if self.nseg == 2 else (False,)):
            b.mx = mirror
            b.rect("diff", xa, yt0, xb, yt_top)
            xt0 = _s(xa - TB - R.LICON_SIZE)
            for j in range(f):
                g0 = _s(cy[j] + HW + R.LICON_GATE_SPACE)
                b.rect("poly", xt0 - R.POLY_ENC_LICON, g0, xb + R.POLY_EXT_GATE, g0 + lt)
            gtop = _s(cy[f - 1] + HW + R.LICON_GATE_SPACE + lt)
            b.rect("poly", xt0 - R.POLY_ENC_LICON, cy[0] - HW - R.POLY_ENC_LICON_1DIR,
                   xt0 + R.LICON_SIZE + R.POLY_ENC_LICON, gtop)
            b.rect("licon1", xt0, cy[0] - HW, xt0 + R.LICON_SIZE, cy[0] + HW)
            b.rect("npc", xt0 - R.NPC_ENC_PLICON, cy[0] - HW - R.NPC_ENC_PLICON,
                   xt0 + R.LICON_SIZE + R.NPC_ENC_PLICON, cy[0] + HW + R.NPC_ENC_PLICON)
            b.rect("li1", xt0, cy[0] - HW - R.LI_ENC_LICON_1DIR, xt0 + R.LICON_SIZE,
                   cy[0] + HW + R.LI_ENC_LICON_1DIR)
            b.rect("mcon", xt0, cy[0] - HW, xt0 + R.LICON_SIZE, cy[0] + HW)
            b.mx = False
            bx = _s((-1 if mirror else 1) * (xt0 + HW))
            bar_x.append(bx)
            b.via1(bx, cy[0], "clk", m1_long="y", m2_long="x")
            b.mx = mirror
            lic = _fill(xa + R.DIFF_ENC_LICON_1DIR, xb - R.DIFF_ENC_LICON_1DIR, R.LICON_SIZE,
                        R.LICON_SPACE)
            la, lb = _s(lic[0] - R.LI_ENC_LICON_1DIR), _s(lic[-1] + R.LICON_SIZE + R.LI_ENC_LICON_1DIR)
            mc = _fill(_s(max(la, xa + R.M1_ENC_MCON_1DIR)),
                       _s(min(lb, xb - R.M1_SPACE - R.M1_ENC_MCON_1DIR)), R.MCON_SIZE, R.MCON_SPACE)
            for j in range(f + 1):
                net, c = tnet(j), cy[j]
                b.rect("li1", la, c - HW, lb, c + HW)
                for x in lic:
                    b.rect("licon1", x, c - HW, x + R.LICON_SIZE, c + HW)
                for x in mc:
                    b.rect("mcon", x, c - HW, x + R.MCON_SIZE, c + HW)
                m0, m1 = _s(mc[0] - R.M1_ENC_MCON_1DIR), _s(mc[-1] + R.MCON_SIZE + R.M1_ENC_MCON_1DIR)
                b.rect("met1", m0, c - HW - R.M1_ENC_MCON, _s(xb + RW) if net == "vss" else m1,
                       c + HW + R.M1_ENC_MCON, net)
            top_vss = max(cy[j] for j in range(f + 1) if tnet(j) == "vss")
            b.rect("met1", xb, 0.0, _s(xb + RW), top_vss + HW + R.M1_ENC_MCON, "vss")
            b.mx = False
            ts = [j for j in range(f + 1) if tnet(j) == "tail"]
            if len(ts) > 1:                   # several tail strips: short met2 joins
                sg = -1 if mirror else 1
                x = _s(sg * (xa + xb) / 2)
                for j in ts:
                    b.via1(x, cy[j], "tail", m1_long="x", m2_long="x")
                b.rect("met2", x - 0.13, cy[ts[0]] - 0.13, x + 0.13, cy[ts[-1]] + 0.13, "tail")
        mw = HW + R.M1_ENC_MCON
        lo_t = min(self.tcx + [-xb if self.nseg == 2 else xa]) - mw
        hi_t = max(self.tcx + [xb]) + mw
        b.rect("met1", lo_t, cy[f] - mw, hi_t, cy[f] + mw, "tail")
        b.rect("met2", min(bar_x + [0.0]) - 0.16, cy[0] - 0.13, max(bar_x + [0.0]) + 0.16,
               cy[0] + 0.13, "clk")
        b.via2(0.0, cy[0], "clk")
        b.via3(0.0, cy[0], "clk")
        self.y_clk0, self.cy_tail_top, self.yt_top = cy[0], cy[f], yt_top
        self.pos["MTAIL"] = (0.0, _s((yt0 + yt_top) / 2))
        self.rows["tail"] = (yt0, yt_top)

    # ---- input quad ---------------------------------------------------------------------------
    def quad(self) -> None:
        b, L, wf, nf_h = self.b, self.L, self.wf, self.nf_h
        ccx, tcx, ng = self.ccx, self.tcx, len(self.gates1)
        self.cell.devices = ([d for d in self.cell.devices if not d.name.startswith("MDUM")]
                             + _dummies(self.cell, self.cols1[1], wf))
        r1d0 = _s(self.yt_top + max(DT, 1.43 - wf))
        r1top = _s(r1d0 + wf)
        b1 = _s(r1top + GAP_N)
        b2 = _s(b1 + 0.48)
        M = (b1 + R.LICON_SIZE + b2) / 2                 # row 2 = mirror of row 1 about y = M
        mir = lambda y: _s(2 * M - y)
        r2d0, r2top = mir(r1top), mir(r1d0)
        yb1c, yb2c = _s(b1 + HW), _s(b2 + HW)            # inp track (row-1 bar), inn (row-2 bar)
        # xp/xn straps (met2): row 1 at ys, row 2 at mir(ys); none crosses the axis: xp of row
        # 1 (right) rises at +X1 and xp of row 2 (left) at -X2 to the drain crossing box above
        # row 2, where xp crosses to the left (xn mirrored)
        ys = _s(r1top - 0.32)                   # via pads inside the column met1 (no stub)
        # gate pads between the tail columns (0.39 clear of them): row 1 at -/+ x_s1, row 2 at
        # -/+ x_s2, so the crossing stubs (row-1 inn pad up, row-2 inp pad down, both left)
        # pass beside each other. Where a run has a drain column inside it, the two pads sit
        # 0.2 um either side of it: each stub then has the other row's drain column of its
        # twin net (xn for inp, xp for inn) and the tail columns at the same distances
        keep = 0.39
        drains = sorted(c for c, n in zip(ccx, self.cols1) if n == "xp")
        span = (_s(ccx[nf_h + 1] + HW + R.LICON_GATE_SPACE + 0.085),
                _s(ccx[ng - 1] - HW - R.LICON_GATE_SPACE - 0.085))
        free = [_s(span[0] + k * G) for k in range(int(round((span[1] - span[0]) / G)) + 1)]
        free = [x for x in free if all(abs(x - t) >= keep - 1e-9 for t in tcx)]
        xs1 = free[:1]
        xs2 = [x for x in free if xs1 and x >= xs1[0] + 0.40 - 1e-9][:1]
        if not xs1 or not xs2:
            raise DescriptionError(f"{self.cell.name} layout: no room for the input gate pads "
                                   f"between the tail columns (L={L}, {nf_h} fingers per half)")
        x_s1, x_s2 = xs1[0], xs2[0]
        c_d = drains[0] if drains else None
        if c_d is not None and all(abs(x - t) >= keep - 1e-9 for x in (c_d - 0.2, c_d + 0.2)
                                   for t in tcx) and span[0] <= c_d - 0.2 and c_d + 0.2 <= span[1]:
            x_s1, x_s2 = _s(c_d - 0.2), _s(c_d + 0.2)
        run_c = lambda k0, k1: _s((ccx[k0] + ccx[k1]) / 2)
        cd = run_c(nf_h + 1, ng - 1)
        dd = _s(min(0.0, (ccx[1] - keep) - run_c(0, 1)))
        isl1 = b.island(self.xl0, r1d0, wf, L, r1top, self.cols1, self.gates1,
                        pad_dx=[dd, _s(-x_s1 + cd), _s(x_s1 - cd), -dd], gap=GAP_N)
        b.my = M
        isl2 = b.island(self.xl0, r1d0, wf, L, r1top, self.cols2, self.gates2,
                        pad_dx=[dd, _s(-x_s2 + cd), _s(x_s2 - cd), -dd], gap=GAP_N)
        b.my = None
        m_lo, m_hi = isl1["m"]
        strap = {1: ys, 2: mir(ys)}
        row_m1 = {1: b.cols_m1(isl1["cx"], self.cols1, m_lo, m_hi, {"xp": [ys], "xn": [ys]}),
                  2: b.cols_m1(isl2["cx"], self.cols2, mir(m_hi), mir(m_lo),
                               {"xp": [mir(ys)], "xn": [mir(ys)]})}
        mw = HW + R.M1_ENC_MCON
        for x in tcx:   # tail columns: one met1 line each from the tail strip through both rows
            b.rect("met1", x - mw, self.cy_tail_top - mw, x + mw, mir(m_lo), "tail")
        E = max(abs(c) for c in ccx) + 0.13
        X1, X2 = X_QUAD, self.x_xv
        for sg, (n1, n2) in ((1, ("xp", "xn")), (-1, ("xn", "xp"))):
            with b.mirrored(mx=sg < 0):          # drawn for the right half, mirrored left
                b.rect("met2", X1 - 0.185, strap[1] - TRUNK_W / 2, E, strap[1] + TRUNK_W / 2, n1)
                # row 2's strap reaches as far in as row 1's (past its own vertical at X2, over
                # the twin's row-1 vertical): the two rows stay y-mirror images
                b.rect("met2", X1 - 0.185, strap[2] - TRUNK_W / 2, E, strap[2] + TRUNK_W / 2, n2)
            b.via2(sg * X1, strap[1], n1)
            b.via2(sg * X2, strap[2], n2)
        self.strap, self.ys2 = strap, mir(ys)
        # gate tracks: inp on T1 (row-1 bar), inn on T2 (row-2 bar), both over [-Ein, Ein]
        Ein = max(self.x_in_pin + 0.185, x_s2 + 0.2)
        b.rect("met2", -Ein, yb1c - TRUNK_W / 2, Ein, yb1c + TRUNK_W / 2, "inp")
        b.rect("met2", -Ein, yb2c - TRUNK_W / 2, Ein, yb2c + TRUNK_W / 2, "inn")
        pad1 = [r for _, r in isl1["pads"]]
        pad2 = [r for _, r in isl2["pads"]]
        # row 1: inn pad left (stub up to T2), inp pad right (on T1); row 2: inp left (stub down
        # to T1), inn right (on T2)
        for r, net, y in ((pad1[1], "inn", yb2c), (pad1[2], "inp", yb1c),
                          (pad2[1], "inp", yb1c), (pad2[2], "inn", yb2c)):
            x = mid_x(r)
            b.rect("met1", x - 0.085, min(y, (r[1] + r[3]) / 2), x + 0.085, max(y, (r[1] + r[3]) / 2), net)
            b.via1(x, y, net)
        # both crossing stubs are on the left (a track's net reaches its other row's pad there);
        # each gets a twin on the right from the direct pad of the other net across the other
        # track, without a via: every stub has its x mirror image, net swapped
        for r, net, y in ((pad1[2], "inp", yb2c), (pad2[2], "inn", yb1c)):
            x, yc = mid_x(r), (r[1] + r[3]) / 2
            b.rect("met1", x - 0.085, min(y, yc), x + 0.085, max(y, yc), net)
            b.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)     # as a via1 pad
        # input verticals: inp at +X_IN, inn at -X_IN, both from the bottom edge to above T2
        yq_top = _s(yb2c + 0.3)
        for net, sg, y in (("inp", 1, yb1c), ("inn", -1, yb2c)):
            b.via2(sg * self.x_in_pin, y, net)
            b.vertical(sg * self.x_in_pin, -R.SDM_ENC_DIFF + M3_W / 2, yq_top, net)
        for isl, rm in ((isl1, row_m1[1]), (isl2, row_m1[2])):   # dummies to the side bands
            for net, r in list(isl["pads"]) + list(rm):
                if net == "vss":
                    sg = -1 if mid_x(r) < 0 else 1
                    b.rect("met1", min(r[0], sg * self.xin), r[1], max(r[2], sg * self.xin), r[3], "vss")
        cen = lambda isl, a, z: _s(sum(g + L / 2 for g in isl["gx"][a:z]) / (z - a))
        yc1, yc2 = _s((r1d0 + r1top) / 2), _s((r2d0 + r2top) / 2)
        self.pos.update({
            "MINN_A": (cen(isl1, 1, 1 + nf_h), yc1), "MINP_A": (cen(isl1, 1 + nf_h, 1 + 2 * nf_h), yc1),
            "MINP_B": (cen(isl2, 1, 1 + nf_h), yc2), "MINN_B": (cen(isl2, 1 + nf_h, 1 + 2 * nf_h), yc2),
            "MDUM_L": (cen(isl1, 0, 1), yc1), "MDUM_R": (cen(isl1, ng - 1, ng), yc1),
            "MDUM_L2": (cen(isl2, 0, 1), yc2), "MDUM_R2": (cen(isl2, ng - 1, ng), yc2)})
        e = R.SDM_ENC_DIFF
        b.rect("nsdm", self.xl0 - e, r1d0 - e, -self.xl0 + e, r2top + e)
        b.rect("npc", self.xl0, b1 - R.NPC_ENC_PLICON, -self.xl0, b2 + R.LICON_SIZE + R.NPC_ENC_PLICON)
        ev = R.LVTN_ENC_GATE
        b.rect("lvtn", self.xl0 - ev, r1d0 - ev, -self.xl0 + ev, r2top + ev)
        self.labels.append(Label("tail", "met1", tcx[len(tcx) // 2], _s((r1top + r2d0) / 2)))
        self.r2top, self.r2_m1_top = r2top, max(r[3] for _, r in row_m1[2])
        self.rows["input"] = (r1d0, r2top)
        self.drain_box()

    def drain_box(self) -> None:
        """xp/xn crossing box above row 2 (met2 bottom up: vss shield, xp, xn, vss shield):
        xp from its row-1 vertical (+X1) to its row-2 vertical (-X2, which goes on up to MNP),
        xn the mirror image; every vertical through the box spans all of it."""
        b, X1, X2 = self.b, X_QUAD, self.x_xv
        y0 = _s(self.r2_m1_top + R.M1_SPACE + SHIELD_W / 2 + 0.06)
        self.qbox = bx = [_s(y0 + k * BOX_PITCH) for k in range(4)]
        for sg, n in ((1, "xp"), (-1, "xn")):
            with b.mirrored(mx=sg < 0):
                y = bx[1] if n == "xp" else bx[2]
                b.rect("met2", -X2 - 0.185, y - TRUNK_W / 2, X1 + 0.185, y + TRUNK_W / 2, n)
            y = bx[1] if n == "xp" else bx[2]
            b.via2(sg * X1, y, n)
            b.via2(-sg * X2, y, n)
            b.vertical(sg * X1, self.strap[1], _s(bx[3] + SHIELD_W / 2), n)
        Xs = _s(self.xin + 0.135)
        for y in (bx[0], bx[3]):
            b.rect("met2", -Xs - 0.16, y - SHIELD_W / 2, Xs + 0.16, y + SHIELD_W / 2, "vss")
        for sg in (1, -1):      # shields tied to the p-tap side bands (met1) at their ends
            x0, x1 = sorted((sg * (Xs - 0.16), sg * (Xs + 0.16)))
            b.rect("met2", x0, bx[0] - SHIELD_W / 2, x1, bx[3] + SHIELD_W / 2, "vss")
            for y in (bx[0], bx[3]):
                b.via1(sg * Xs, y, "vss", m1_long="x", m2_long="x")

    # ---- row N: MONN MNP | MNN MOPN, bars on top --------------------------------------------
    def row_n(self) -> None:
        b, dv = self.b, self.dv
        w_ln, w_inv = dv["MNP"].w, dv["MONN"].w
        ev = R.LVTN_ENC_GATE
        # top-aligned at ytn, as close to row 2 as the gate end caps allow (poly.8, poly.2) and
        # tall enough for the xp landing 0.65 below the lp landing (route)
        ytn = _s(max(self.r2top + 2 * R.POLY_EXT_GATE + R.POLY_SPACE + max(w_ln, w_inv, 0.85),
                     # the xp landing (route: y_x) and its met2 pad 0.14 clear of the box
                     self.qbox[3] + SHIELD_W / 2 + R.M1_SPACE + 0.14 + max(w_ln - 0.15, 0.85)))
        self.ytn = ytn
        self.upper: dict[str, dict] = {}
        for mirror in (False, True):
            with b.mirrored(mx=mirror):
                for name, x0, cols, w in (("MNP", self.x_mnp0, ["xp", "lp"], w_ln),
                                          ("MONN", self.x_onn0, ["outn", "vss"], w_inv)):
                    nm = {"MNP": "MNN", "MONN": "MOPN"}[name] if mirror else name
                    cl = [sw(c) for c in cols] if mirror else cols
                    isl = b.island(x0, _s(ytn - w), w, dv[nm].l, ytn, cl, [sw("ln") if mirror else "ln"],
                                   gap=GAP_N, contact=False)
                    self.upper[nm] = {"isl": isl, "cols": cl, "mx": mirror, "w": w}
        self.y_bar_n = self.upper["MNP"]["isl"]["bar"][0]
        self._join_bars(("MNP", "MONN"), ("MNN", "MOPN"), self.y_bar_n)
        yn0 = _s(ytn - max(w_ln, w_inv))
        # lvtn and nsdm of row N reach down to the quad's (merged: no lvtn.2 / nsdm.2 gap)
        b.rect("lvtn", self.x_mnp0 - ev, self.r2top, -self.x_mnp0 + ev, ytn + ev)
        e = R.SDM_ENC_DIFF
        b.rect("nsdm", self.x_onn0 - e, self.r2top, -self.x_onn0 + e, ytn + e)
        n_ = R.NPC_ENC_PLICON
        b.rect("npc", self.x_onn0, ytn + GAP_N - n_, -self.x_onn0, ytn + GAP_N + R.LICON_SIZE + n_)
        self.rows["row_n"] = (yn0, ytn)

    def _join_bars(self, left: tuple[str, str], right: tuple[str, str], yb0: float) -> None:
        """One poly bar over the gates of two islands of a row (both gates on the same net)."""
        b = self.b
        for mirror, (inner, outer) in ((False, left), (True, right)):
            gi, go = self.upper[inner]["isl"]["gx"][0], self.upper[outer]["isl"]["gx"][0]
            with b.mirrored(mx=mirror):
                b.rect("poly", go, yb0 - R.POLY_ENC_LICON, gi + self.dv[inner].l,
                       _s(yb0 + R.LICON_SIZE + R.POLY_ENC_LICON))

    def col(self, name: str, net: str) -> float:
        """Absolute x of the S/D column of `net` in device `name`."""
        u = self.upper[name]
        x = u["isl"]["cx"][u["cols"].index(net)]
        return _s(-x if u["mx"] else x)

    # ---- channel: p-tap band, crossing box, n-tap band --------------------------------------
    def channel(self) -> None:
        self.y_pt0 = _s(self.ytn + GAP_N + R.LICON_SIZE + R.PLICON_PDIFF_SPACE)
        self.y_pt1 = _s(self.y_pt0 + RW)
        # box lines (met2) bottom up: vss shield on the p-tap band strap, lp, ln, vss shield, all
        # over one met1 vss floor (the band strap, extended) that reaches as far above ln as it
        # reaches below lp; the n-tap band strap (vdd) 0.14 beyond it
        y0 = _s((self.y_pt0 + self.y_pt1) / 2)
        self.box = [_s(y0 + k * BOX_PITCH) for k in range(4)]
        below = (self.box[1] - TRUNK_W / 2) - self.y_pt0
        self.y_floor1 = _s(self.box[2] + TRUNK_W / 2 + below)
        self.y_nb0 = _s(self.y_floor1 + R.M1_SPACE)
        self.y_nb1 = _s(self.y_nb0 + RW)
        if self.y_nb0 - R.NWELL_ENC_NTAP - self.y_pt1 < R.PTAP_NWELL_SPACE - 1e-9:
            raise DescriptionError(f"{self.cell.name} layout: crossing box too short for the "
                                   f"p-tap to nwell space (difftap.11)")

    # ---- row P: MONP MLP [MPRE1 MPRE2] MLN MOPP, bars at the bottom ----------------------------
    def row_p(self) -> None:
        b, dv = self.b, self.dv
        # bar licon GAP_P + 0.02 above the n-tap band: its via1 pad (0.32 tall) 0.14 clear
        yp0 = _s(self.y_nb1 + GAP_P + R.LICON_SIZE + R.PLICON_DIFF_SPACE + 0.03)
        with b.mirrored(my=yp0):     # the precharge pair, one island across the axis
            pre = dv["MPRE1"]
            isl = b.island(self.x_pre0, _s(yp0 - pre.w), pre.w, pre.l, yp0, ["lp", "vdd", "ln"],
                           ["clk", "clk"], gap=GAP_P)
        for nm, k, mx in (("MPRE1", 0, False), ("MPRE2", 1, True)):
            self.upper[nm] = {"isl": isl, "cols": ["lp", "vdd", "ln"], "mx": False, "w": pre.w,
                              "p": True, "gate": k}
        specs = (("MLP", self.x_mlp0, ["vdd", "lp"], "ln"), ("MONP", self.x_onp0, ["outn", "vdd"], "ln"))
        for mirror in (False, True):
            with b.mirrored(mx=mirror, my=yp0):
                for name, x0, cols, gate in specs:
                    nm = {"MLP": "MLN", "MONP": "MOPP"}[name] if mirror else name
                    cl = [sw(c) for c in cols] if mirror else cols
                    d = dv[nm]
                    isl = b.island(x0, _s(yp0 - d.w), d.w, d.l, yp0, cl, [sw(gate) if mirror else gate],
                                   gap=GAP_P, contact=False)
                    self.upper[nm] = {"isl": isl, "cols": cl, "mx": mirror, "w": d.w, "p": True}
        self.yp0 = yp0
        # bar licon rows sit below the diffusion (drawn mirrored about yp0)
        self.y_bar_p = _s(2 * yp0 - self.upper["MLP"]["isl"]["bar"][1])
        self._join_bars(("MLP", "MONP"), ("MLN", "MOPP"), self.y_bar_p)
        wp = max(dv[k].w for k in ("MPRE1", "MLP", "MONP"))
        ev, e, n_ = R.LVTN_ENC_GATE, R.SDM_ENC_DIFF, R.NPC_ENC_PLICON
        x_mlp1 = _s(self.x_mlp0 + island_width(dv["MLP"].l, 1))
        for sg in (1, -1):      # MLP / MLN only (the rest of the row is regular Vt)
            x0, x1 = sorted((sg * (self.x_mlp0 - ev), sg * (x_mlp1 + ev)))
            b.rect("lvtn", x0, yp0 - ev, x1, yp0 + dv["MLP"].w + ev)
        b.rect("psdm", self.x_onp0 - e, yp0 - e, -self.x_onp0 + e, yp0 + wp + e)
        b.rect("npc", self.x_onp0, self.y_bar_p - n_, -self.x_onp0, self.y_bar_p + R.LICON_SIZE + n_)
        self.ptop = _s(yp0 + wp)
        self.rows["row_p"] = (yp0, self.ptop)

    # ---- upper routing: columns, verticals, crossing box, clock --------------------------------
    def _cols(self, name: str, lo: float, hi: float, vias: dict, ext: dict | None = None) -> list:
        """Column met1 of an upper device (absolute y range), via1 at vias[net] (absolute y)."""
        u, b = self.upper[name], self.b
        with b.mirrored(mx=u["mx"]):
            return b.cols_m1(u["isl"]["cx"], u["cols"], lo, hi, vias, ext)

    def _m_abs(self, name: str) -> tuple[float, float]:
        u = self.upper[name]
        m0, m1 = u["isl"]["m"]
        if u.get("p"):
            return _s(2 * self.yp0 - m1), _s(2 * self.yp0 - m0)
        return m0, m1

    def route(self) -> None:
        b, dv = self.b, self.dv
        ytn, yp0 = self.ytn, self.yp0
        self.y_vd0 = _s(self.ptop + DT)
        self.y_vd1 = _s(self.y_vd0 + RW)
        self.ytop = _s(self.y_vd1 + R.NWELL_ENC_NTAP)
        xn_, xv = self.x_near, self.x_xv
        if abs(self.col("MNP", "lp") + xn_) > 1e-9 or abs(self.col("MONN", "outn") - self.x_outn) > 1e-9:
            raise DescriptionError(f"{self.cell.name} layout: row N columns off their verticals")
        y_l = _s(ytn - 0.2)                                # near-lp landing in row N (top)
        y_x = _s(min(ytn - dv["MNP"].w + 0.15, y_l - 0.65))   # xp landing 0.3 below (met3)
        y_o = _s(ytn - 0.2)                                # outn landing in row N
        y_v = y_x                                          # MONN source jog (below MONN)
        y_j = _s(yp0 + min(dv["MLP"].w, dv["MPRE1"].w) / 2)   # row P lp join, near-lp landing
        y_op = _s(yp0 + min(dv["MONP"].w / 2, 0.2))
        # row N columns: MNP lp (top) and xp (bottom) landings; MONN outn landing, vss jog
        lo, hi = self._m_abs("MNP")
        self._cols("MNP", lo, hi, {"lp": [y_l], "xp": [y_x]})
        self._cols("MNN", lo, hi, {"ln": [y_l], "xn": [y_x]})
        lo, hi = self._m_abs("MONN")
        for nm, sg in (("MONN", -1), ("MOPN", 1)):
            on = "outn" if sg < 0 else "outp"
            self._cols(nm, lo, hi, {on: [y_o], "vss": [y_v]})
            xs = self.col(nm, "vss")                 # over the outn column on met2, to the band
            b.rect("met2", min(xs, sg * (self.xin + 0.135)) - 0.16 if sg < 0 else xs - 0.16,
                   y_v - TRUNK_W / 2, xs + 0.16 if sg < 0 else sg * (self.xin + 0.135) + 0.16,
                   y_v + TRUNK_W / 2, "vss")
            b.via1(sg * (self.xin + 0.135), y_v, "vss")
        # row P columns: vdd up to the rail; MLP lp joined to MPRE1 lp on met1 at y_j
        ext = {"vdd": (yp0, _s(self.y_vd0 + 0.01))}
        lo, hi = self._m_abs("MPRE1")
        self._cols("MPRE1", lo, hi, {}, ext)
        for nm in ("MLP", "MLN", "MONP", "MOPP"):
            lo, hi = self._m_abs(nm)
            on = {"MONP": "outn", "MOPP": "outp"}.get(nm)
            self._cols(nm, lo, hi, {on: [y_op]} if on else {}, ext)
        mw = HW + R.M1_ENC_MCON
        for sg, nm, net in ((1, "MLP", "lp"), (-1, "MLN", "ln")):
            xa_, xb_ = sorted((self.col(nm, net), self.col("MPRE1", net)))
            b.rect("met1", xa_ - mw, y_j - 0.16, xb_ + mw, y_j + 0.16, net)
        # gate contacts on the shared bars at -/+ x_g (ln left, lp right); clk on the axis
        x_g = _s(-max(xn_ + FAR_GAP, -self.col("MLP", "lp") + 0.35))
        yc_n, yc_p = _s(self.y_bar_n + HW), _s(self.y_bar_p + HW)
        for sg, net in ((1, "ln"), (-1, "lp")):
            b.bar_pad(sg * x_g, self.y_bar_n, net)
            b.bar_pad(sg * x_g, self.y_bar_p, net)
        b.via1(0.0, yc_p, "clk")
        b.via2(0.0, yc_p, "clk")
        b.via3(0.0, yc_p, "clk")
        b.rect("met4", -M3_W / 2, self.y_clk0 - M3_W / 2, M3_W / 2, yc_p + M3_W / 2, "clk")
        # verticals (met3), mirror pairs: xp/xn, near lp/ln, far ln/lp, outn/outp
        for sg, (xn_net, nn, fn, on) in ((-1, ("xp", "lp", "ln", "outn")), (1, ("xn", "ln", "lp", "outp"))):
            b.via2(sg * xv, y_x, xn_net)
            b.vertical(sg * xv, self.ys2, y_x, xn_net)
            for y in (y_l, y_j):
                b.via2(sg * xn_, y, nn)
            b.via1(sg * xn_, y_j, nn)
            b.vertical(sg * xn_, y_l, y_j, nn)
            for y in (yc_n, yc_p):
                b.via1(-sg * x_g, y, fn)
                b.via2(-sg * x_g, y, fn)
            b.vertical(-sg * x_g, yc_n, yc_p, fn)
            for y in (y_o, y_op):
                b.via2(sg * -self.x_outn, y, on)
            b.vertical(sg * -self.x_outn, y_o, self.ytop - M3_W / 2, on)
        # the crossing box: lp from its drains (left) to its gates (right) on box[1], ln the
        # mirror image on box[2]; vss shields on box[0] (p-tap band) and box[3] (n-tap band)
        bx = self.box
        b.rect("met2", -xn_ - 0.185, bx[1] - TRUNK_W / 2, -x_g + 0.185, bx[1] + TRUNK_W / 2, "lp")
        b.rect("met2", x_g - 0.185, bx[2] - TRUNK_W / 2, xn_ + 0.185, bx[2] + TRUNK_W / 2, "ln")
        for x, y, net in ((-xn_, bx[1], "lp"), (-x_g, bx[1], "lp"), (x_g, bx[2], "ln"), (xn_, bx[2], "ln")):
            b.via2(x, y, net)
        Xs = _s(-x_g + 0.185 + 0.14 + 0.3)
        for y in (bx[0], bx[3]):
            b.rect("met2", -Xs, y - SHIELD_W / 2, Xs, y + SHIELD_W / 2, "vss")
        b.rect("met1", -self.xout, self.y_pt1 - 0.01, self.xout, self.y_floor1, "vss")   # floor
        for sg in (1, -1):      # both shields tied to the p-tap band strap at their ends
            x0, x1 = sorted((sg * Xs, sg * (Xs - 0.15)))
            b.rect("met2", x0, bx[0] - SHIELD_W / 2, x1, bx[3] + SHIELD_W / 2, "vss")
            b.via1(sg * (Xs - 0.075), bx[0], "vss", m1_long="x", m2_long="y")
        self.x_g = x_g
        self.labels += [Label("xp", "met3", -xv, self.ys2 + 0.3), Label("xn", "met3", xv, self.ys2 + 0.3),
                        Label("lp", "met2", -xn_, bx[1]), Label("ln", "met2", xn_, bx[2])]

    # ---- rings, rails -------------------------------------------------------------------------
    def rings(self) -> None:
        b = self.b
        xin, xout, xin_n, xout_n, half = self.xin, self.xout, self.xin_n, self.xout_n, self.half
        b.band("ptap", -xout, 0.0, xout, RW, "vss")
        self.vss = b.rect("met1", -half, 0.0, half, RW, "vss")
        for sg in (-1, 1):
            b.band("ptap", min(sg * xin, sg * xout), RW, max(sg * xin, sg * xout), self.y_pt0, "vss")
            b.band("ntap", min(sg * xin_n, sg * xout_n), self.y_nb1, max(sg * xin_n, sg * xout_n),
                   self.y_vd0, "vdd")
        b.band("ptap", -xout, self.y_pt0, xout, self.y_pt1, "vss")          # strapped (met1)
        b.band("ntap", -xout_n, self.y_nb0, xout_n, self.y_nb1, "vdd")      # strapped (met1)
        b.band("ntap", -xout_n, self.y_vd0, xout_n, self.y_vd1, "vdd")
        self.vdd = b.rect("met1", -half, self.y_vd0, half, self.y_vd1, "vdd")
        b.rect("nwell", -half, self.y_nb0 - R.NWELL_ENC_NTAP, half, self.ytop)

    def finish(self) -> Cell:
        b, cell = self.b, self.cell
        ybot = _s(-R.SDM_ENC_DIFF)
        h = M3_W / 2
        # clk pin on the axis: met3 from the bottom edge to the tail bar (via2/3 there)
        b.vertical(0.0, ybot + h, self.y_clk0, "clk")
        # outputs: from the outn/outp verticals to the nearest grid x at the top edge
        x_op = _up(-self.x_outn, PIN_GRID) if abs(-self.x_outn / PIN_GRID - round(-self.x_outn / PIN_GRID)) > 1e-6 else -self.x_outn
        for sg, net in ((1, "outp"), (-1, "outn")):
            x0, x1 = sorted((sg * -self.x_outn, sg * x_op))
            b.rect("met3", x0 - h, self.ytop - M3_W, x1 + h, self.ytop, net)
        prect = {
            "clk": (-h, ybot, h, ybot + M3_W),
            "inp": (self.x_in_pin - h, ybot, self.x_in_pin + h, ybot + M3_W),
            "inn": (-self.x_in_pin - h, ybot, -self.x_in_pin + h, ybot + M3_W),
            "outp": (x_op - h, self.ytop - M3_W, x_op + h, self.ytop),
            "outn": (-x_op - h, self.ytop - M3_W, -x_op + h, self.ytop),
            "vdd": self.vdd, "vss": self.vss,
        }
        cell.pins = [Pin(q.name, q.direction, q.use, "met1" if q.name in ("vdd", "vss") else "met3",
                         tuple(_s(v) for v in prect[q.name]), q.description) for q in cell.pins]
        b.fill_notches("met2")
        check_shorts(b.tagged, cell.name)
        cell.shapes = b.shapes
        cell.placements = []
        cell.labels = self.labels
        cell.boundary = (-self.half, ybot, self.half, self.ytop)
        cell.validate()
        for name, u in self.upper.items():
            gx = u["isl"]["gx"][u.get("gate", 0)] + self.dv[name].l / 2
            y = self.yp0 if u.get("p") else self.ytn
            self.pos[name] = (_s(-gx if u["mx"] else gx), y)
        cell.device_xy = self.pos
        cell.tagged = b.tagged
        self.rows.update({"channel": (self.ytn, self.yp0), "top": (self.ptop, self.ytop)})
        cell.area_rows = self.rows
        return cell


REFERENCE_AREA_UM2 = 50.54   # seed-001 reference latch (compared only, never a pass mark)


def main() -> int:
    """Write build/layout/strongarm.{gds,spice,png} and the `area` row (latch_area.json)."""
    from .. import results
    from ..cells.strongarm import strongarm
    from ..checks.picture import render
    from ..writers import gds, spice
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
                                              "python -m signlatchport.layout.strongarm",
                                              note=note)])
    print(f"strongarm area {a} um2 ({note}); picture {png}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
