"""Static CMOS logic drawn as two device rows around one met2 routing channel (the latch's own
row-N / channel / row-P scheme, layout/place.py), for any list of gates of single-finger MOS.

    vdd band (n+ tap, met1)                               top
    P row: one island per PMOS, gate bars at the bottom (pfet_01v8_lvt: lvtn over the row)
    upper channel: met2 tracks of the P-row pins (met1 stubs down from the pins)
    lower channel: met2 tracks of the N-row pins (met1 stubs up); a net on both rows has a
             trunk in each, joined by one met3 riser (the two rows' stubs never cross)
    n+ tap band (li1 only) | p+ tap band (li1 only)       (under the lower channel)
    N row: one island per NMOS, gate bars on top (nfet_01v8_lvt: lvtn over the row)
    vss band (p+ tap, met1)                               bottom

Both rings are closed (side bands at the row ends): a p+ ring (vss) around every NMOS, an n+
ring (vdd) in the n-well around every PMOS. Each island is one device: S/D columns left and
right, the gate pad moved right of the drain column (PAD_CLEAR from its met1) so both columns
and the pad reach the channel straight up (N) or down (P). Supply columns run to their band.
Gates are placed left to right, each at its wanted x or just after the one before.
"""
from __future__ import annotations

from .. import rules as R
from ..describe import DescriptionError, Device
from .place import (CH_MARGIN, DT, GAP_N, GAP_P, HW, M3_W, RW, SBW, TRACK, XBW, Builder,
                    snap as _s)

PAD_CLEAR = 0.34     # um, drain-column met1 centre to gate-pad centre: 0.085 + 0.115 + m1.2
ISLAND_GAP = 0.07    # um, extra room after a pad before the next island
GATE_GAP = 0.30      # um, between two gates


def _island_geometry(L: float) -> tuple[float, float, float]:
    """(width of a one-gate island, pad_dx, pitch to the next island) for gate length L."""
    w = _s(2 * R.DIFF_ENC_LICON_1DIR + R.LICON_SIZE + L + 2 * R.LICON_GATE_SPACE + R.LICON_SIZE)
    gate_c = R.DIFF_ENC_LICON_1DIR + R.LICON_SIZE + R.LICON_GATE_SPACE + L / 2
    col_r = w - R.DIFF_ENC_LICON_1DIR - HW
    pad_c = col_r + PAD_CLEAR
    pitch = _s(pad_c + HW + R.M1_ENC_MCON + R.M1_SPACE + HW - R.LICON_SIZE / 2
               + R.DIFF_ENC_LICON_1DIR + ISLAND_GAP)
    return w, _s(pad_c - gate_c), pitch


def cmos_rows(b: Builder, gates: list[tuple[str, list[Device], float | None]], x0: float,
              y0: float, external: dict[str, list[tuple[float, float]]] | None = None) -> dict:
    """Draw the gates (name, devices, wanted x or None) from (x0, y0) up. external: net ->
    points (x, y) of met3 risers drawn here from y (below the rows) to the net's lower trunk;
    y None: a via2 on the upper trunk only (the caller's riser goes up from b.track_y). Returns the geometry: ring x, band and track y."""
    nmos = [d for _, ds, _ in gates for d in ds if d.kind == "nmos"]
    pmos = [d for _, ds, _ in gates for d in ds if d.kind == "pmos"]
    for d in nmos + pmos:
        if d.nf != 1 or d.mult != 1:
            raise DescriptionError(f"{b.cell.name} logic: {d.name} nf={d.nf} mult={d.mult}: "
                                   f"one-finger devices only")
    wn, wp = max(d.w for d in nmos), max(d.w for d in pmos)
    ln, lp = {d.l for d in nmos}, {d.l for d in pmos}
    if len(ln) != 1 or len(lp) != 1:
        raise DescriptionError(f"{b.cell.name} logic: one gate length per row (N {ln}, P {lp})")
    (ln,), (lp,) = ln, lp
    wi_n, dx_n, pitch_n = _island_geometry(ln)
    wi_p, dx_p, pitch_p = _island_geometry(lp)

    # ---- y plan ------------------------------------------------------------------------
    y_vss1 = _s(y0 + RW)
    ytn = _s(y_vss1 + DT + wn)                      # N islands top-aligned, bars above
    y_pt0 = _s(ytn + GAP_N + R.LICON_SIZE + R.PLICON_PDIFF_SPACE)
    y_pt1 = _s(y_pt0 + XBW)
    y_nb0 = _s(y_pt1 + R.PTAP_NWELL_SPACE + R.NWELL_ENC_NTAP)
    y_nb1 = _s(y_nb0 + XBW)

    # ---- x plan: islands ---------------------------------------------------------------------
    xs_n, xs_p = [], []                              # (device, island x0)
    cur = _s(x0 + SBW + DT)
    for name, ds, want in gates:
        start = _s(max(cur, want if want is not None else cur))
        n_ds = [d for d in ds if d.kind == "nmos"]
        p_ds = [d for d in ds if d.kind == "pmos"]
        xs_n += [(d, _s(start + i * pitch_n)) for i, d in enumerate(n_ds)]
        xs_p += [(d, _s(start + i * pitch_p)) for i, d in enumerate(p_ds)]
        cur = _s(start + max(len(n_ds) * pitch_n, len(p_ds) * pitch_p) + GATE_GAP)
    x_last = _s(cur - GATE_GAP)
    xin_l, xin_r = _s(x0 + SBW), _s(x_last + DT)
    xout_l, xout_r = _s(x0), _s(xin_r + SBW)

    # ---- N row -------------------------------------------------------------------------------
    isl: list[tuple[Device, dict, list[str], bool]] = []
    for d, x in xs_n:
        cols = [d.terminals["s"], d.terminals["d"]]
        i = b.island(x, _s(ytn - d.w), d.w, d.l, ytn, cols, [d.terminals["g"]], pad_dx=dx_n,
                     gap=GAP_N)
        isl.append((d, i, cols, False))
    e = R.SDM_ENC_DIFF
    b.rect("nsdm", xs_n[0][1] - e, _s(ytn - wn) - e, xs_n[-1][1] + wi_n + e, ytn + e)
    if all(d.model.endswith("_lvt") for d in nmos):   # nfet_01v8_lvt: lvtn over the N row
        ev = R.LVTN_ENC_GATE
        b.rect("lvtn", xs_n[0][1] - ev, _s(ytn - wn) - ev, xs_n[-1][1] + wi_n + ev, ytn + ev)
    n_ = R.NPC_ENC_PLICON
    b.rect("npc", xs_n[0][1], ytn + GAP_N - n_, xs_n[-1][1] + wi_n, ytn + GAP_N + R.LICON_SIZE + n_)

    # ---- channels: N pins stub up into the lower one, P pins down into the upper one ----------
    supplies = ("vss", "vdd")
    n_land: dict[str, list[float]] = {}
    p_land: dict[str, list[float]] = {}
    for d, i, cols, _ in isl:
        for c, n in zip(i["cx"], cols):
            if n not in supplies:
                n_land.setdefault(n, []).append(_s(c))
        for n, r in i["pads"]:
            n_land.setdefault(n, []).append(_s((r[0] + r[2]) / 2))
    pad_p = []   # P-row pins are known before drawing the row (same island geometry)
    for d, x in xs_p:
        cols = [d.terminals["s"], d.terminals["d"]]
        cx = [_s(x + R.DIFF_ENC_LICON_1DIR + HW), _s(x + wi_p - R.DIFF_ENC_LICON_1DIR - HW)]
        for c, n in zip(cx, cols):
            if n not in supplies:
                p_land.setdefault(n, []).append(c)
        gate_c = x + R.DIFF_ENC_LICON_1DIR + R.LICON_SIZE + R.LICON_GATE_SPACE + lp / 2
        p_land.setdefault(d.terminals["g"], []).append(_s(gate_c + dx_p))
        pad_p.append((d, x, cols))
    ext = external or {}
    below = lambda y: y is not None and y < ytn
    for n, pts in ext.items():            # (x, y): a riser from below (N side) or, y None, above
        for x, y in pts:
            (n_land if below(y) else p_land).setdefault(n, []).append(_s(x))
    both = sorted(set(n_land) & set(p_land))
    for n in both:                        # joined nets: both trunks cover the whole span
        span = n_land[n] + p_land[n]
        n_land[n] = p_land[n] = [min(span), max(span)] + n_land[n]
    order = lambda d: dict(sorted(d.items(), key=lambda kv: (kv[0] in both, min(kv[1]))))
    y_ch = _s(ytn + GAP_N + HW - CH_MARGIN)
    y_ch1 = b.channel(y_ch, order(n_land))
    t_n = dict(b.track_y)
    # P channel: joined nets first (lowest), so their risers stay short
    order_p = lambda d: dict(sorted(d.items(), key=lambda kv: (kv[0] not in both, min(kv[1]))))
    y_ch2 = b.channel(_s(y_ch1 - CH_MARGIN + TRACK), order_p(p_land))
    t_p = dict(b.track_y)
    yp0 = _s(max(y_nb1 + GAP_P + R.LICON_SIZE + R.PLICON_DIFF_SPACE + 0.01,
                 max(t_p.values()) + GAP_P + HW))

    # ---- P row (drawn mirrored about yp0: bars below the diffusion) ---------------------------
    b.my = yp0
    for d, x, cols in pad_p:
        i = b.island(x, _s(yp0 - d.w), d.w, d.l, yp0, cols, [d.terminals["g"]], pad_dx=dx_p,
                     gap=GAP_P)
        isl.append((d, i, cols, True))
    b.my = None
    ptop = _s(yp0 + wp)
    b.rect("psdm", xs_p[0][1] - e, yp0 - e, xs_p[-1][1] + wi_p + e, ptop + e)
    ev = R.LVTN_ENC_GATE
    if all(d.model.endswith("_lvt") for d in pmos):
        b.rect("lvtn", xs_p[0][1] - ev, yp0 - ev, xs_p[-1][1] + wi_p + ev, ptop + ev)
    b.rect("npc", xs_p[0][1], yp0 - GAP_P - R.LICON_SIZE - n_, xs_p[-1][1] + wi_p, yp0 - GAP_P + n_)
    y_vd0 = _s(ptop + DT)
    y_vd1 = _s(y_vd0 + RW)

    # ---- column met1, supply columns to their band, stubs to the channels ---------------------
    for d, i, cols, is_p in isl:
        m0, m1 = i["m"]
        if is_p:
            m0, m1 = _s(2 * yp0 - m1), _s(2 * yp0 - m0)
            ext_m = {"vdd": (m0, _s(y_vd0 + 0.01))}
        else:
            ext_m = {"vss": (_s(y_vss1 - 0.01), m1)}
        b.track_y = t_p if is_p else t_n
        rects = b.cols_m1(i["cx"], cols, m0, m1, ext=ext_m)
        for n, r in rects:
            if n in b.track_y:
                b.stub(r, n)
        for n, r in i["pads"]:
            b.stub(r, n)
    # risers (met3): the external ones going up first (to the vdd band; the caller goes on),
    # then the joins of the two trunks (placed clear of them), then the ones from below
    for n, pts in ext.items():
        for x, y in pts:
            if y is None:
                b.via2(x, t_p[n], n)
                b.vertical(x, t_p[n], y_vd1, n)
    # a joined net with a riser from below: that riser goes on up to the upper trunk; the other
    # joins keep off the risers from below (drawn next, at the caller's x)
    h = M3_W / 2
    up_from = {n: x for n, pts in ext.items() for x, y in pts if below(y)}
    later = [(x - h, min(y, t_n[n]) - h, x + h, max(y, t_p[n] if n in both else t_n[n]) + h)
             for n, pts in ext.items() for x, y in pts if below(y)]
    for n in both:
        if n in up_from:
            x = up_from[n]
        else:
            lo, hi = n_land[n][0], n_land[n][1]
            x = _free_x(b, _s((lo + hi) / 2), lo, hi, t_n[n], t_p[n], later)
            b.via2(x, t_n[n], n)
        b.via2(x, t_p[n], n)
        b.vertical(x, t_n[n], t_p[n], n)
    for n, pts in ext.items():
        for x, y in pts:
            if y is not None:
                yt = t_n[n] if below(y) else t_p[n]
                b.via2(x, yt, n)
                b.vertical(x, y, yt, n)
    t = {**t_p, **t_n}

    # ---- rings -----------------------------------------------------------------------------------
    b.band("ptap", xout_l, y0, xout_r, y_vss1, "vss")
    for xa, xb_ in ((xout_l, xin_l), (xin_r, xout_r)):   # side bands: one piece each, so the
        b.band("ptap", xa, y_vss1, xb_, y_pt0, "vss")    # contact rows have no gap at a joint
        b.band("ntap", xa, y_nb1, xb_, y_vd0, "vdd")
    b.band("ptap", xout_l, y_pt0, xout_r, y_pt1, "vss", metal=False)
    b.band("ntap", xout_l, y_nb0, xout_r, y_nb1, "vdd", metal=False)
    b.band("ntap", xout_l, y_vd0, xout_r, y_vd1, "vdd")
    ytop = _s(y_vd1 + R.NWELL_ENC_NTAP)
    b.rect("nwell", xout_l - R.NWELL_ENC_NTAP, y_nb0 - R.NWELL_ENC_NTAP,
           xout_r + R.NWELL_ENC_NTAP, ytop)
    return {"x0": xout_l, "x1": xout_r, "y0": y0, "vss": (y0, y_vss1), "vdd": (y_vd0, y_vd1),
            "ytop": ytop, "yp0": yp0, "ytn": ytn, "tracks": t, "tracks_n": t_n, "tracks_p": t_p}


def _free_x(b: Builder, x0: float, lo: float, hi: float, y0: float, y1: float,
            reserved: list | None = None) -> float:
    """An x in [lo, hi] nearest x0 (0.05 um steps) where a met3 riser from y0 to y1 with its
    via2 pads keeps m3.2 (0.3 um) from every met3 of another net drawn so far and from the
    reserved rects (met3 of other nets still to be drawn)."""
    from .place import touch
    h = M3_W / 2
    m3 = [(r, n) for la, r, n in b.tagged if la == "met3"] + [(r, "") for r in reserved or []]
    for k in range(0, 2 * int((hi - lo) / 0.05) + 3):
        x = _s(x0 + (k + 1) // 2 * 0.05 * (1 if k % 2 else -1))
        if not lo - 0.2 <= x <= hi + 0.2:
            continue
        box = (x - h, min(y0, y1) - h, x + h, max(y0, y1) + h)
        if not any(touch(box, r, 0.30 - 1e-6) for r, _ in m3):
            return x
    raise DescriptionError(f"{b.cell.name} logic: no free x for a met3 riser in [{lo}, {hi}]")
