"""StrongARM latch layout: DRC (KLayout + Magic) 0, LVS match, area against the spec, pin grid
and rails, ABBA order and mirror symmetry, pin round trip SPICE == LEF == GDS; the same checks
for two other sizings (the layout is parametric in StrongArmParams)."""
from __future__ import annotations

import dataclasses
import inspect
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from signlatchport import spec
from signlatchport.cells.strongarm import StrongArmParams, strongarm
from signlatchport.cells.strongarm_layout import PIN_GRID, area_um2
from signlatchport.checks import drc, lvs
from signlatchport.layers import PIN_PURPOSE
from signlatchport.results import BUILD
from signlatchport.writers import gds as gdsw, lef, spice

OUT = BUILD / "layout" / "tests"
SIZED = inspect.signature(strongarm).parameters["p"].default   # the sizes the latch ships with
VARIANTS = {
    "default": SIZED,
    "seed": StrongArmParams(),
    "big": dataclasses.replace(StrongArmParams(), w_in=4.0, l_in=0.3, w_tail=3.0, w_lp=1.5,
                               w_ln=1.5, w_pre=0.6, w_invp=1.2, w_invn=0.6),
    "nf4": dataclasses.replace(StrongArmParams(), w_in=4.0, nf_in=4, w_tail=1.5, l_lp=0.5),
}
PINS = ["clk", "inp", "inn", "outp", "outn", "vdd", "vss"]


def _sign_off(name: str, p: StrongArmParams) -> dict:
    cell = strongarm(p)
    d = OUT / name
    g, sp, lf = d / "strongarm.gds", d / "strongarm.spice", d / "strongarm.lef"
    gdsw.write(cell, g)
    spice.write(cell, sp)
    lef.write(cell, lf)
    return {"cell": cell, "gds": g, "spice": sp, "lef": lf,
            "kl": drc.klayout_drc(g, "strongarm", d / "kl"),
            "mg": drc.magic_drc(g, "strongarm", d / "mg"),
            "lvs": lvs.lvs(g, sp, "strongarm", d / "lvs")}


@pytest.fixture(scope="module")
def runs() -> dict:
    with ThreadPoolExecutor(max_workers=3) as ex:
        futs = {k: ex.submit(_sign_off, k, p) for k, p in VARIANTS.items()}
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


def test_area_against_spec(runs):
    line = spec.load().line("latch", "area", "extracted")
    a = area_um2(runs["default"]["cell"])
    assert a > 0
    assert line.passes(a), f"latch area {a} um2 vs spec {line.bound} {line.limit} {line.unit}"


def _placements(cell):
    return {pl.name[2:]: pl for pl in cell.placements}


@pytest.mark.parametrize("name", list(VARIANTS))
def test_abba_row_and_dummies(runs, name):
    """The input pair and dummies are one shared-diffusion row drawn flat in the top cell;
    build() records each device's gate-centroid x and row y in cell.input_row."""
    cell = runs[name]["cell"]
    row = ["MDUM_L", "MINP_A", "MINN_A", "MINN_B", "MINP_B", "MDUM_R"]
    pos = cell.input_row
    xs = [pos[n][0] for n in row]
    assert xs == sorted(xs), f"input row order {row} at x {xs}"
    assert len({pos[n][1] for n in row}) == 1, "input row devices not on one row"
    cp = (pos["MINP_A"][0] + pos["MINP_B"][0]) / 2
    cn = (pos["MINN_A"][0] + pos["MINN_B"][0]) / 2
    assert abs(cp) < 1e-6 and abs(cn) < 1e-6, f"centroids MINP {cp}, MINN {cn} not on the axis x=0"
    assert abs(pos["MDUM_L"][0] + pos["MDUM_R"][0]) < 1e-6, "dummies not mirrored"
    devs = {d.name: d for d in cell.devices}
    assert devs["MDUM_L"].dummy and devs["MDUM_R"].dummy
    assert set(devs["MDUM_L"].terminals.values()) == {"vss"}


@pytest.mark.parametrize("name", list(VARIANTS))
def test_mirror_pairs(runs, name):
    pl = _placements(runs[name]["cell"])
    for a, b in (("MLP", "MLN"), ("MNP", "MNN"), ("MPRE1", "MPRE2"), ("MPRE3", "MPRE4"),
                 ("MOPN", "MONN"), ("MOPP", "MONP")):
        assert abs(pl[a].x + pl[b].x) < 1e-6 and pl[a].y == pl[b].y, (a, b, pl[a], pl[b])
        assert {pl[a].orientation, pl[b].orientation} == {"R0", "MY"}, (a, b)
        assert pl[a].cell.boundary == pl[b].cell.boundary, (a, b)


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


def test_pin_round_trip(runs):
    r = runs["default"]
    sp = next(ln.split() for ln in r["spice"].read_text().splitlines() if ln.startswith(".subckt strongarm"))
    assert sp[2:] == PINS
    lp = lef.read_pins(r["lef"])
    lib = gdstk.read_gds(str(r["gds"]))
    top = next(c for c in lib.cells if c.name == "strongarm")
    purpose = {v: k for k, v in PIN_PURPOSE.items()}
    texts = {lb.text: purpose.get((lb.layer, lb.texttype)) for lb in top.labels}
    assert set(lp) == set(PINS) == set(texts)
    for p in r["cell"].pins:
        assert lp[p.name][0] == p.layer == texts[p.name], p.name
