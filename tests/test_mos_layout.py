"""Project-drawn MOSFETs (devices/mos.py) and guard rings (devices/ring.py): a size sweep per
flavour through KLayout DRC (sky130A_mr.drc, FEOL+BEOL), Magic DRC (full), Magic extraction
+ netgen LVS, and the extracted model / W / L / finger count; plus a planted error that
both DRC decks must find, the pin round trip of the registered examples and bad input.

Pass marks: zero DRC violations, an LVS match and the intended extracted device are absolute
criteria (the spec file has no DRC/LVS lines). A missing tool raises, nothing is skipped.
The cases run as parallel processes (tool-bound); build products go to build/mos/."""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from signlatchport.cells import generate, load_all
from signlatchport.checks import drc, lvs
from signlatchport.describe import Cell, DescriptionError, Device, Pin, Shape
from signlatchport.devices.mos import FLAVOURS, mos
from signlatchport.devices.ring import guard_ring, ringed
from signlatchport.layers import PIN_PURPOSE
from signlatchport.models import model
from signlatchport.writers import gds, lef, spice

BUILD = Path(__file__).resolve().parent.parent / "build" / "mos" / "test"
TERMS = {"d": "d", "g": "g", "s": "s", "b": "b"}


def _lmin(short: str) -> float:
    return model(short).min_l


# (cell name, short model, W um, L um, nf, gate_contact, dummies): min size, multi-finger,
# large. Cell names stay short: netgen's report cuts names at 31 characters.
SWEEP: list[tuple] = []
for _i, _m in enumerate(sorted(FLAVOURS)):
    _s = _m.removeprefix("sky130_fd_pr__")
    _l = _lmin(_s)
    SWEEP += [(f"t{_i}_min", _s, 0.42, _l, 1, "top", 0),
              (f"t{_i}_mf", _s, 3.0, _l, 6, "both", 0),
              (f"t{_i}_big", _s, 40.0, 1.0, 8, "bottom", 1)]
RINGS = [("r_nfet", "nfet_01v8", "ptap", False), ("r_pfet_hv", "pfet_g5v0d10v5", "ntap", True)]


def _build(case: tuple) -> Cell:
    name, short, w, l, nf, gc, dm = case
    dev = Device("M1", short, TERMS, w=w, l=l, nf=nf)
    return mos(dev, gate_contact=gc, dummies=dm, name=name)


def _ring_cell(case: tuple) -> Cell:
    name, short, kind, mv = case
    dev = Device("M1", short, TERMS, w=2.0, l=_lmin(short), nf=2)
    return ringed(mos(dev, tap=False, dummies=1, name=name), kind, mv=mv)


def _check(cell: Cell) -> dict:
    d = BUILD / cell.name
    d.mkdir(parents=True, exist_ok=True)
    g, sp = d / f"{cell.name}.gds", d / f"{cell.name}.spice"
    gds.write(cell, g)
    spice.write(cell, sp)
    r = lvs.lvs(g, sp, cell.name, d)
    return {"klayout": drc.klayout_drc(g, cell.name, d, threads=1),
            "magic": drc.magic_drc(g, cell.name, d),
            "lvs": r, "table": lvs.device_table(d / f"{cell.name}.lvs.spice", cell.name)}


@pytest.fixture(scope="module")
def results() -> dict[str, tuple[Cell, dict]]:
    cells = [_build(c) for c in SWEEP] + [_ring_cell(c) for c in RINGS]
    with ThreadPoolExecutor(max(2, min(4, os.cpu_count() or 2))) as ex:
        res = list(ex.map(_check, cells))
    return {c.name: (c, r) for c, r in zip(cells, res)}


@pytest.mark.parametrize("case", SWEEP + RINGS, ids=lambda c: f"{c[0]}-{c[1]}")
def test_drc_lvs_and_extracted_device(results, case):
    cell, r = results[case[0]]
    assert r["klayout"] == {}, f"{cell.name}: KLayout DRC {r['klayout']}"
    assert r["magic"] == {}, f"{cell.name}: Magic DRC {r['magic']}"
    assert r["lvs"].match, f"{cell.name}: LVS {r['lvs'].final} {r['lvs'].property_errors} " \
                           f"{r['lvs'].device_table}"
    full = model(case[1]).name
    # Magic writes one device per finger (W = W/nf, no nf): count, total W and L per model
    want_n = sum(d.nf for d in cell.devices)
    want_w = round(sum(d.w for d in cell.devices), 4)
    assert set(r["table"]) == {full}, f"{cell.name}: extracted models {sorted(r['table'])}"
    t = r["table"][full]
    assert t["count"] == want_n, f"{cell.name}: {t['count']} fingers extracted, {want_n} drawn"
    assert abs(t["w"] - want_w) < 1e-3, f"{cell.name}: total W {t['w']} != {want_w}"
    assert set(t["l"]) == {cell.devices[0].l}, f"{cell.name}: L {set(t['l'])}"


def test_planted_poly_spacing_error_found_by_both_decks():
    """A poly stub 0.1 um from the first gate (poly.2 needs 0.21) must be reported."""
    cell = _build(("neg_poly", "nfet_01v8", 1.0, 0.15, 2, "top", 0))
    gate = next(s for s in cell.shapes if s.layer == "poly")
    x0, y0, _, y1 = gate.bbox()
    bad = Cell(cell.name, cell.pins, devices=cell.devices, boundary=cell.boundary,
               shapes=cell.shapes + [Shape.rect("poly", x0 - 0.25, y0, x0 - 0.1, y1)])
    d = BUILD / bad.name
    d.mkdir(parents=True, exist_ok=True)
    g = d / f"{bad.name}.gds"
    gds.write(bad, g)
    k, m = drc.klayout_drc(g, bad.name, d, threads=1), drc.magic_drc(g, bad.name, d)
    assert k.get("poly.2", 0) >= 1, f"KLayout missed the poly.2 error: {k}"
    assert any("poly.2" in why for why in m), f"Magic missed the poly.2 error: {m}"


@pytest.mark.parametrize("short", sorted(s.removeprefix("sky130_fd_pr__") for s in FLAVOURS))
def test_registered_example_pin_round_trip(short, tmp_path):
    cell = load_all()[short]()
    generate(cell, tmp_path)
    sp = lvs.subckt_ports(tmp_path / f"{short}.spice", short)
    lp = list(lef.read_pins(tmp_path / f"{short}.lef"))
    g = {c.name: c for c in gdstk.read_gds(str(tmp_path / f"{short}.gds")).cells}[short]
    gp = [lb.text for lb in g.labels if (lb.layer, lb.texttype) in set(PIN_PURPOSE.values())]
    assert sorted(sp) == sorted(lp) == sorted(gp) == ["b", "d", "g", "s"]
    assert cell.boundary[:2] == (0.0, 0.0)


def test_mos_bad_input():
    dev = Device("M1", "nfet_01v8", TERMS, w=2.0, l=0.15, nf=3)   # 0.6667 um per finger
    with pytest.raises(DescriptionError, match=r"M9.*W/nf.*off the 5 nm grid"):
        mos(dev, name="M9")
    ok = Device("M1", "nfet_01v8", TERMS, w=1.0, l=0.15, nf=2)
    with pytest.raises(DescriptionError, match="gate_contact='left'"):
        mos(ok, gate_contact="left")
    with pytest.raises(DescriptionError, match="dummies need a free side"):
        mos(ok, gate_contact="both", dummies=1)
    with pytest.raises(DescriptionError, match="dummies=-1"):
        mos(ok, dummies=-1)
    cap = Device("C1", "cap_mim_m3_1", {"c0": "a", "c1": "b"}, w=2.0, l=2.0)
    with pytest.raises(DescriptionError, match="has no MOS layout"):
        mos(cap)


def test_ring_bad_input():
    with pytest.raises(DescriptionError, match="kind must be"):
        guard_ring(0, 0, 2, 2, kind="deep")
    with pytest.raises(DescriptionError, match="width 0.2 um below"):
        guard_ring(0, 0, 2, 2, width=0.2)
    with pytest.raises(DescriptionError, match="off the 5 nm grid"):
        guard_ring(0, 0, 2.001, 2)
    bare = Cell("x", [Pin("b")])
    with pytest.raises(DescriptionError, match="no layout boundary"):
        ringed(bare, "ptap")
