"""MIM capacitor and xhigh_po resistor: size sweep through KLayout DRC, Magic DRC, Magic
extraction + netgen LVS, and the SPICE/LEF/GDS pin round trip (with a negative test).

Pass marks: zero DRC violations, an LVS match and the intended extracted device/size are
absolute criteria (the spec file holds no DRC/LVS lines); nothing here is skipped when a tool
is missing: the wrappers raise ToolError."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import gdstk
import pytest

from signlatchport.cells import generate, load_all
from signlatchport.checks import drc, lvs
from signlatchport.describe import DescriptionError, Device
from signlatchport.devices import mim, res
from signlatchport.layers import PIN_PURPOSE
from signlatchport.writers import lef

BUILD = Path(__file__).resolve().parent.parent / "build" / "passives"
SWEEP = [n for n in list(mim.EXAMPLES) + list(res.EXAMPLES) if n.endswith(("_min", "_med", "_large"))]


def pin_views(d: Path, cell: str) -> dict[str, list[str]]:
    """Pin names of one cell as written in its .spice, .lef and .gds (pin-purpose texts)."""
    spice = lvs.subckt_ports(d / f"{cell}.spice", cell)
    lefp = list(lef.read_pins(d / f"{cell}.lef"))
    pin_dt = set(PIN_PURPOSE.values())
    g = {c.name: c for c in gdstk.read_gds(str(d / f"{cell}.gds")).cells}[cell]
    gdsp = [lb.text for lb in g.labels if (lb.layer, lb.texttype) in pin_dt]
    return {"spice": spice, "lef": lefp, "gds": gdsp}


def roundtrip_errors(views: dict[str, list[str]]) -> list[str]:
    """Differences between the three views' pin names and counts (empty = consistent)."""
    ref = views["spice"]
    errs = []
    for k, names in views.items():
        if len(names) != len(set(names)):
            errs.append(f"{k}: duplicate pins {names}")
        if sorted(names) != sorted(ref):
            errs.append(f"{k} pins {sorted(names)} != spice pins {sorted(ref)}")
    return errs


@pytest.fixture(scope="module")
def views():
    """Generate every swept cell once into build/passives/<cell>/."""
    reg = load_all()
    out = {}
    for name in SWEEP:
        cell = reg[name]()
        d = BUILD / name
        generate(cell, d)
        out[name] = (cell, d)
    return out


def _extracted_device(path: Path, cell: str) -> tuple[str, dict[str, float]]:
    """(model, {param: value}) of the single device line in Magic's extracted subckt."""
    devs = [ln.split() for ln in path.read_text().splitlines() if ln[:1] in ("x", "X")]
    assert len(devs) == 1, f"{cell}: expected one extracted device, got {devs}"
    pos = [t for t in devs[0][1:] if "=" not in t]
    return pos[-1], {k.lower(): float(v) for k, v in (t.split("=") for t in devs[0] if "=" in t)}


def _tool_runs(cell, d: Path) -> dict:
    gds = d / f"{cell.name}.gds"
    return {"klayout": drc.klayout_drc(gds, cell.name, d / "drc_klayout", threads=1),
            "magic": drc.magic_drc(gds, cell.name, d / "drc_magic"),
            "lvs": lvs.lvs(gds, d / f"{cell.name}.spice", cell.name, d / "lvs")}


@pytest.fixture(scope="module")
def checked(views, sim_jobs):
    """KLayout DRC, Magic DRC and LVS of every swept cell, as parallel tool runs (one per
    core: the tests below only read them)."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max(1, sim_jobs)) as ex:
        futs = {n: ex.submit(_tool_runs, *views[n]) for n in SWEEP}
        return {n: f.result() for n, f in futs.items()}


@pytest.mark.parametrize("name", SWEEP)
def test_drc_clean(checked, name):
    k, m = checked[name]["klayout"], checked[name]["magic"]
    assert drc.total(k) == 0, f"{name}: KLayout sky130A_mr.drc violations {k}"
    assert drc.total(m) == 0, f"{name}: Magic drc(full) violations {m}"


@pytest.mark.parametrize("name", SWEEP)
def test_extraction_and_lvs(views, checked, name):
    cell, d = views[name]
    dev = cell.devices[0]
    r = checked[name]["lvs"]
    assert r.match, f"{name}: LVS {r.final} {r.property_errors} {r.pin_mismatch} {r.device_table}"
    model, p = _extracted_device(d / "lvs" / f"{cell.name}.lvs.spice", cell.name)
    if dev.model == mim.MODEL:
        assert model == mim.MODEL
        assert p["w"] == pytest.approx(dev.w, abs=1e-3) and p["l"] == pytest.approx(dev.l, abs=1e-3)
    else:
        assert model == res.magic_name(dev)
        assert p["l"] == pytest.approx(dev.l, abs=1e-3)
        w = p.get("w") or float(re.search(r"_(\d)p(\d\d)$", model).group(0)[1:].replace("p", "."))
        assert w == pytest.approx(dev.w, abs=1e-3)


@pytest.mark.parametrize("name", SWEEP)
def test_pin_roundtrip(views, name):
    cell, d = views[name]
    v = pin_views(d, cell.name)
    assert roundtrip_errors(v) == [], v
    assert sorted(v["spice"]) == sorted(p.name for p in cell.pins)


def test_roundtrip_detects_wrong_pin_name(views, tmp_path):
    """A LEF pin and a GDS pin text renamed after writing must be caught against the SPICE."""
    cell, d = views["cap_mim_m3_1_min"]
    generate(cell, tmp_path)
    lp = tmp_path / f"{cell.name}.lef"
    lp.write_text(re.sub(r"\b(PIN|END) c0\b", r"\1 c0_typo", lp.read_text()))
    gp = tmp_path / f"{cell.name}.gds"
    lib = gdstk.read_gds(str(gp))
    for lb in lib.cells[0].labels:
        if lb.text == "c1":
            lb.text = "c1_typo"
    lib.write_gds(str(gp))
    errs = roundtrip_errors(pin_views(tmp_path, cell.name))
    assert any(e.startswith("lef") and "c0_typo" in e for e in errs), errs
    assert any(e.startswith("gds") and "c1_typo" in e for e in errs), errs
    assert not any(e.startswith("spice") for e in errs), errs


def test_magic_name_bins():
    mk = lambda w: Device("R", res.MODEL, {"r0": "a", "r1": "b", "sub": "s"}, w=w, l=2.0)
    assert res.magic_name(mk(0.35)) == "sky130_fd_pr__res_xhigh_po_0p35"
    assert res.magic_name(mk(5.73)) == "sky130_fd_pr__res_xhigh_po_5p73"
    assert res.magic_name(mk(1.0)) == "sky130_fd_pr__res_xhigh_po"


def test_bad_input():
    with pytest.raises(DescriptionError, match="below kit minimum"):
        mim.mim_cap(Device("C", mim.MODEL, {"c0": "a", "c1": "b"}, w=0.5, l=2.0))
    with pytest.raises(DescriptionError, match="not sky130_fd_pr__cap_mim_m3_1"):
        mim.mim_cap(Device("R", res.MODEL, {"r0": "a", "r1": "b", "sub": "s"}, w=0.35, l=2.0))
    with pytest.raises(DescriptionError, match=r"L 0.5 um below kit minimum 0.51"):
        res.make(0.35, 0.5)
    with pytest.raises(DescriptionError, match="W per finger"):  # kit minimum (models.py)
        res.make(0.3, 2.0)
    with pytest.raises(DescriptionError, match="off the 5 nm grid"):
        res.make(0.352, 2.0)
