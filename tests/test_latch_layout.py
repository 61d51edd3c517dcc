"""StrongARM latch layout: DRC (KLayout + Magic) 0, LVS match, area against the spec (shipped sizes
and an nf_tail >= 2 variant), pin grid and rails, 2-D common centroid of the input quad with its
dummies, mirrored pairs, closed guard rings, pin round trip SPICE == LEF == GDS, internal net
names, and the twin nets' parasitics in the RC netlist (issue 12: ground C and every coupling of
each mirrored pair within 2 %); DRC/LVS also for other sizings (the layout is parametric in
StrongArmParams; seed 001's four-precharge design is drawn by the first generator,
cells/strongarm_layout.py, for the reference bench)."""
from __future__ import annotations

import dataclasses
import inspect
import re
from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from signlatchport import spec
from signlatchport.cells.strongarm import StrongArmParams, strongarm
from signlatchport.layout.place import PIN_GRID, area_um2
from signlatchport.checks import drc, lvs, pex, rings
from signlatchport.layers import PIN_PURPOSE
from signlatchport.results import BUILD
from signlatchport.writers import gds as gdsw, lef, spice

OUT = BUILD / "layout" / "tests"
SIZED = inspect.signature(strongarm).parameters["p"].default   # the sizes the latch ships with
VARIANTS = {
    "default": SIZED,
    # the same latch with the tail split in two (or more) fingers: must meet the area line too
    "tail2": dataclasses.replace(SIZED, nf_tail=max(2, SIZED.nf_tail + SIZED.nf_tail % 2)),
    # long input devices with 4 fingers, small tail, odd-size latch devices
    "nf4_l1": dataclasses.replace(SIZED, w_in=8.0, l_in=1.0, nf_in=4, w_tail=2.0, nf_tail=1,
                                  w_lp=1.2, w_ln=0.8, w_pre=0.8, w_invn=0.5, w_invp=1.0),
    "seed": StrongArmParams(),
    # a sizing helper may still move w_lp / w_invp: MLP then gets its own island
    "lp1_invp1": dataclasses.replace(SIZED, w_invp=1.0, w_lp=1.0),
}
AREA_CHECKED = ("default", "tail2")
PINS = ["clk", "inp", "inn", "outp", "outn", "vdd", "vss"]
INTERNAL = ["xp", "xn", "lp", "ln", "tail"]


def _sign_off(name: str, p: StrongArmParams) -> dict:
    cell = strongarm(p)
    d = OUT / name
    g, sp, lf = d / "strongarm.gds", d / "strongarm.spice", d / "strongarm.lef"
    gdsw.write(cell, g)
    spice.write(cell, sp)
    lef.write(cell, lf)
    out = {"cell": cell, "gds": g, "spice": sp, "lef": lf,
           "kl": drc.klayout_drc(g, "strongarm", d / "kl"),
           "mg": drc.magic_drc(g, "strongarm", d / "mg"),
           "lvs": lvs.lvs(g, sp, "strongarm", d / "lvs")}
    if name == "default":
        out["pex"] = pex.magic_pex(g, "strongarm", d / "pex", sp)
    return out


@pytest.fixture(scope="module")
def runs(signoff) -> dict:
    """The shipped sizes from the session's sign-off (conftest.py), the variants here."""
    with ThreadPoolExecutor(max_workers=3) as ex:
        futs = {k: ex.submit(signoff, "strongarm") if k == "default" else ex.submit(_sign_off, k, p)
                for k, p in VARIANTS.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("name", list(VARIANTS))
def test_drc_clean(runs, name):
    r = runs[name]
    assert r["kl"] == {}, f"KLayout DRC ({name}): {r['kl']}"
    assert r["mg"] == {}, f"Magic DRC ({name}): {r['mg']}"


@pytest.mark.parametrize("name", list(VARIANTS))
def test_lvs_match(runs, name):
    r = runs[name]["lvs"]
    assert r.match, (name, r.final, r.property_errors, r.pin_mismatch, r.device_table)


@pytest.mark.parametrize("name", AREA_CHECKED)
def test_area_against_spec(runs, name):
    line = spec.load().line("latch", "area", "extracted")
    a = area_um2(runs[name]["cell"])
    assert a > 0
    assert line.passes(a), f"latch area ({name}) {a} um2 vs spec {line.bound} {line.limit} {line.unit}"


@pytest.mark.parametrize("name", list(VARIANTS))
def test_common_centroid_quad_and_dummies(runs, name):
    """Row 1: DUM <A> <B> DUM, row 2 (above): DUM <B> <A> DUM with {A, B} = {MINP, MINN} (the
    symmetric generator puts MINN_A left in row 1, the first one MINP_A). Both pair halves of a
    side sit diagonally, so the P and the N centroids coincide on the axis x = 0."""
    cell = runs[name]["cell"]
    pos = cell.device_xy
    a, b = ("MINP", "MINN") if pos["MINP_A"][0] < pos["MINN_A"][0] else ("MINN", "MINP")
    for row in (["MDUM_L", f"{a}_A", f"{b}_A", "MDUM_R"], ["MDUM_L2", f"{b}_B", f"{a}_B", "MDUM_R2"]):
        xs = [pos[n][0] for n in row]
        assert xs == sorted(xs), f"row order {row} at x {xs}"
        assert len({pos[n][1] for n in row}) == 1, f"{row} not on one row"
        assert abs(xs[0] + xs[-1]) < 1e-6 and abs(xs[1] + xs[2]) < 1e-6, f"{row} not mirrored"
    assert pos["MINP_A"][1] < pos["MINP_B"][1]
    for a, b in (("MINP_A", "MINP_B"), ("MINN_A", "MINN_B")):
        cx = (pos[a][0] + pos[b][0]) / 2
        assert abs(cx) < 1e-6, f"{a}/{b} centroid x {cx} not on the axis"
    cyp = (pos["MINP_A"][1] + pos["MINP_B"][1]) / 2
    cyn = (pos["MINN_A"][1] + pos["MINN_B"][1]) / 2
    assert abs(cyp - cyn) < 1e-6, f"P centroid y {cyp} != N centroid y {cyn}"
    devs = {d.name: d for d in cell.devices}
    for n in ("MDUM_L", "MDUM_R", "MDUM_L2", "MDUM_R2"):
        t = devs[n].terminals
        assert devs[n].dummy and t["g"] == t["s"] == t["b"] == "vss", (n, t)


@pytest.mark.parametrize("name", list(VARIANTS))
def test_mirror_pairs(runs, name):
    """Each twin device sits at the mirror image of the other (the output inverters may sit on
    either side: the symmetric generator puts outp's inverter beside the gates of lp)."""
    pos = runs[name]["cell"].device_xy
    for a, b in (("MLP", "MLN"), ("MNP", "MNN"), ("MPRE1", "MPRE2"), ("MPRE3", "MPRE4"),
                 ("MOPN", "MONN"), ("MOPP", "MONP")):
        if a not in pos and b not in pos:      # MPRE3/MPRE4 exist with pre_x only
            continue
        assert abs(pos[a][0] + pos[b][0]) < 1e-6 and pos[a][1] == pos[b][1], (a, b, pos[a], pos[b])
        assert pos[a][0] != 0, (a, b)
    for a, b in (("MLP", "MLN"), ("MNP", "MNN"), ("MPRE1", "MPRE2")):
        assert pos[a][0] < 0 < pos[b][0], (a, b)


@pytest.mark.parametrize("name", list(VARIANTS))
def test_pin_grid_and_rails(runs, name):
    cell = runs[name]["cell"]
    x0, y0, x1, y1 = cell.boundary
    assert abs(x0 + x1) < 1e-6, "boundary not symmetric about the axis"
    for p in cell.pins:
        r = p.rect
        if p.name in ("vdd", "vss"):
            assert p.layer == "met1" and r[0] == x0 and r[2] == x1, f"rail {p.name} not full width"
            assert (r[3] > y1 - 1.0) if p.name == "vdd" else (r[1] < y0 + 1.0), p
            continue
        k = ((r[0] + r[2]) / 2 - x0) / PIN_GRID
        assert abs(k - round(k)) < 1e-6, f"pin {p.name} centre off the {PIN_GRID} um grid"
        if p.name in ("clk", "inp", "inn"):
            assert r[1] == y0, f"pin {p.name} not on the bottom edge"
        else:
            assert r[3] == y1, f"pin {p.name} not on the top edge"
    xs = {p.name: (p.rect[0] + p.rect[2]) / 2 for p in cell.pins}
    assert abs(xs["inp"] + xs["inn"]) < 1e-6 and abs(xs["outp"] + xs["outn"]) < 1e-6


@pytest.mark.parametrize("name", list(VARIANTS))
def test_guard_rings_closed(runs, name):
    """The guard-ring check (checks/rings.py, KLayout on merged shapes): the p+ ring is a closed
    loop of tap contacts around every NMOS, the n+ ring around every PMOS, no contact gap over
    RING_PITCH, ring li1 on metal. Its planted faults are in tests/test_faults.py."""
    r = rings.ring_check(runs[name]["gds"], "strongarm", OUT / name / "rings")
    assert r.violations == 0, f"{name}: {r.summary()}"
    assert all(x["max_gap_um"] is not None and x["max_gap_um"] <= rings.RING_PITCH for x in r.rings)


def test_pin_round_trip(runs):
    r = runs["default"]
    sp = next(ln.split() for ln in r["spice"].read_text().splitlines() if ln.startswith(".subckt strongarm"))
    assert sp[2:] == PINS
    lp = lef.read_pins(r["lef"])
    lib = gdstk.read_gds(str(r["gds"]))
    top = next(c for c in lib.cells if c.name == "strongarm")
    purpose = {v: k for k, v in PIN_PURPOSE.items()}
    texts = {lb.text: purpose.get((lb.layer, lb.texttype)) for lb in top.labels if lb.text in PINS}
    assert set(lp) == set(PINS) == set(texts)
    for p in r["cell"].pins:
        assert lp[p.name][0] == p.layer == texts[p.name], p.name


TWINS = (("xp", "xn"), ("lp", "ln"), ("outp", "outn"), ("inp", "inn"))
SWAP = {n: m for a, b in TWINS for n, m in ((a, b), (b, a))}
TWIN_REL = 0.02      # issue 12: ground C and every coupling of each mirrored pair within 2 %
TWIN_ABS = 0.01e-15  # F: below 10 aF (0.1-0.25 % of any twin net's C) a difference is held to
#                      this floor instead; the extracted systematic offset stays within the
#                      0.08 mV bisection step at tt/ss/ff (test_extracted: offset_mean line)


def test_internal_net_names(runs):
    """The label-purpose texts name xp xn lp ln tail in the RC netlist."""
    text = runs["default"]["pex"].read_text()
    for n in INTERNAL:
        assert re.search(rf"\b{n}\b", text), f"net {n} not named in {runs['default']['pex']}"


def twin_mismatches(pex_text: str) -> list[str]:
    """Twin-pair parasitics of an RC netlist that differ by more than TWIN_REL (or TWIN_ABS):
    C to ground (vss) and the coupling to every other net, each against its mirror image."""
    cap: dict[frozenset, float] = {}
    for a, b, v in pex._caps(pex_text):
        k = frozenset((a, b))
        cap[k] = cap.get(k, 0.0) + v
    nets = {n for k in cap for n in k}
    bad = []
    for a, b in TWINS:
        assert a in nets and b in nets, f"twin nets {a}/{b} not both in the RC netlist"
        for k in sorted(nets - {a, b}):
            ca, cb = cap.get(frozenset((a, k)), 0.0), cap.get(frozenset((b, SWAP.get(k, k))), 0.0)
            if abs(ca - cb) > max(TWIN_REL * max(ca, cb), TWIN_ABS):
                bad.append(f"{a}-{k} {ca * 1e15:.4f} fF vs {b}-{SWAP.get(k, k)} {cb * 1e15:.4f} fF")
    return bad


def test_twin_nets_balanced(runs):
    """Issue 12: the two halves are electrically identical in the extracted netlist."""
    bad = twin_mismatches(runs["default"]["pex"].read_text())
    assert not bad, "twin parasitics differ: " + "; ".join(bad)


def test_twin_check_catches_an_imbalance(runs):
    """Planted fault: 0.1 fF more from xp to vss (a 5 % mismatch) is reported."""
    text = runs["default"]["pex"].read_text().replace(".ends", "Cplanted xp vss 0.1f\n.ends")
    bad = twin_mismatches(text)
    assert any(b.startswith("xp-vss") for b in bad), bad
