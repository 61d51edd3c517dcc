"""Shared placement helpers (signlatchport/layout/place.py): a small block drawn only with them
(a mirrored pair of NMOS islands, inside a closed p-tap ring with met1
straps, a via stack, pins) is DRC clean (KLayout and Magic) and matches its netlist (LVS);
the common-centroid column plan puts both centroids on the axis; the short check catches
two nets that touch (planted fault); bad input raises."""
from __future__ import annotations

import pytest

from signlatchport import rules as R
from signlatchport.checks import drc, lvs
from signlatchport.describe import Cell, DescriptionError, Device, Pin
from signlatchport.layout.place import (GAP_N, HW, RW, Builder, abba_columns, check_shorts,
                                        mid_x, mirror_nets, pin_grid, snap)
from signlatchport.results import BUILD
from signlatchport.writers import gds as gdsw, spice

OUT = BUILD / "layout" / "tests" / "place"
SWAP = {"a": "b", "b": "a", "ga": "gb", "gb": "ga"}


def _block() -> Cell:
    """MA (d a, g ga) and MB (d b, g gb) mirrored about x = 0, one finger each,
    source on the ring side, drain towards the axis, in a p-tap ring with met1 on
    all four sides; drain a goes up a via stack to met3."""
    devs = [Device("MA", "nfet_01v8", {"d": "a", "g": "ga", "s": "vss", "b": "vss"}, w=0.5, l=0.15, nf=1),
            Device("MB", "nfet_01v8", {"d": "b", "g": "gb", "s": "vss", "b": "vss"}, w=0.5, l=0.15, nf=1)]
    cell = Cell("placetest", [Pin(n) for n in ("a", "b", "ga", "gb", "vss")], devs)
    b = Builder(cell)
    wf, L = 0.5, 0.15
    x0 = -2.2
    got = {}
    for mx in (False, True):
        sw = SWAP if mx else {}
        with b.mirrored(mx=mx):
            cols, gates = mirror_nets(["vss", "a"], sw), mirror_nets(["ga"], sw)
            isl = b.island(x0, 0.0, wf, L, wf, cols, gates, gap=GAP_N)
            got[gates[0]] = (isl, b.cols_m1(isl["cx"], cols, *isl["m"]))
    isl = got["ga"][0]
    e = R.SDM_ENC_DIFF
    b.rect("nsdm", x0 - e, -e, -x0 + e, wf + e)
    yb0, yb1 = isl["bar"]
    b.rect("npc", x0, yb0 - R.NPC_ENC_PLICON, -x0, yb1 + R.NPC_ENC_PLICON)
    xi = snap(-x0 + R.DIFF_SPACE)
    outer = b.ring("ptap", -xi, snap(-R.DIFF_SPACE - 0.2), xi, snap(yb1 + 0.5), "vss")
    for _, m1 in got.values():      # source columns: met1 across to the ring sides
        for n, r in m1:
            if n == "vss":
                sg = 1 if mid_x(r) > 0 else -1
                b.rect("met1", min(r[0], sg * xi), r[1], max(r[2], sg * xi), snap(r[1] + 0.3), "vss")
    ra = b.via_stack(isl["cx"][1], snap(wf / 2), "a", top="met3")     # drain a up to met3
    rb = next(r for n, r in got["gb"][1] if n == "b")
    pads = {n: b.min_area("met1", r, n) for i, _ in got.values() for n, r in i["pads"]}
    cell.pins = [Pin("a", layer="met3", rect=ra), Pin("b", layer="met1", rect=rb),
                 Pin("ga", layer="met1", rect=pads["ga"]), Pin("gb", layer="met1", rect=pads["gb"]),
                 Pin("vss", layer="met1", rect=(outer[0], outer[1], outer[2], snap(outer[1] + RW)))]
    check_shorts(b.tagged, cell.name)
    cell.shapes = b.shapes
    cell.boundary = outer
    cell.validate()
    return cell


@pytest.fixture(scope="module")
def signed():
    cell = _block()
    g, sp = OUT / "placetest.gds", OUT / "placetest.spice"
    gdsw.write(cell, g)
    spice.write(cell, sp)
    return {"cell": cell, "kl": drc.klayout_drc(g, cell.name, OUT / "kl"),
            "mg": drc.magic_drc(g, cell.name, OUT / "mg"), "lvs": lvs.lvs(g, sp, cell.name, OUT / "lvs")}


def test_block_drc_clean(signed):
    assert signed["kl"] == {} and signed["mg"] == {}, (signed["kl"], signed["mg"])


def test_block_lvs(signed):
    r = signed["lvs"]
    assert r.match, (r.final, r.property_errors, r.pin_mismatch, r.device_table)


def test_mirror_is_exact(signed):
    """Every left-half drain pad has its mirror image on the right (x -> -x)."""
    cell = signed["cell"]
    ga = next(p.rect for p in cell.pins if p.name == "ga")
    gb = next(p.rect for p in cell.pins if p.name == "gb")
    assert abs(mid_x(ga) + mid_x(gb)) < 1e-9 and ga[1] == gb[1]


def test_abba_centroids():
    for nf in (1, 2, 3, 4):
        c1, g1, c2, g2 = abba_columns(("xp", "inp"), ("xn", "inn"), "tail", nf)
        assert len(c1) == len(g1) + 1 == 2 * nf + 3
        xs = {n: [k + 0.5 for k, g in enumerate(g1) if g == n] for n in ("inp", "inn")}
        xs2 = {n: [k + 0.5 for k, g in enumerate(g2) if g == n] for n in ("inp", "inn")}
        axis = len(g1) / 2
        for n in ("inp", "inn"):   # per device: row-1 half and row-2 half mirror about the axis
            cen = (sum(xs[n]) + sum(xs2[n])) / (len(xs[n]) + len(xs2[n]))
            assert abs(cen - axis) < 1e-9, (nf, n, cen)
        assert c1[0] == c1[-1] == "vss" and g1[0] == g1[-1] == "vss"
        assert c1[nf + 1] == "tail"          # the two devices share their source column


def test_pin_grid():
    xs = pin_grid(-2.3, 2.3, 0.46)
    assert xs[0] == -1.84 and xs[-1] == 2.3 and len(xs) == 10
    assert pin_grid(-2.3, 2.3, 0.46, margin=0.5)[0] == -1.38


def test_check_shorts_catches_touching_nets():
    """Planted fault: two nets 0.1 um apart on met1 (rule 0.14) must raise."""
    tagged = [("met1", (0.0, 0.0, 1.0, 0.2), "a"), ("met1", (1.1, 0.0, 2.0, 0.2), "b")]
    with pytest.raises(DescriptionError, match="spacing/short"):
        check_shorts(tagged, "t")
    check_shorts([tagged[0], ("met1", (1.14, 0.0, 2.0, 0.2), "b")], "t")   # at the rule: fine


def test_bad_input_raises():
    cell = Cell("x", [Pin("a")])
    b = Builder(cell)
    with pytest.raises(DescriptionError, match="island needs"):
        b.island(0.0, 0.0, 0.5, 0.15, 0.5, ["a", "b"], ["g", "g"])
    with pytest.raises(DescriptionError, match="via_stack top"):
        b.via_stack(0.0, 0.0, "a", top="met5")
    with pytest.raises(DescriptionError, match="nf=0"):
        abba_columns(("a", "g"), ("b", "h"), "s", 0)
    assert HW == R.LICON_SIZE / 2
