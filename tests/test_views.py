"""Committed hand-over views (views/<cell>/): golden regression against the generators, a
reproducible GDS (two generator runs, empty KLayout XOR), OpenROAD macro placement with pin
access, and the second LVS (KLayout's kit deck) beside netgen; each check with its planted fault
(tests/cases/openroad_moved_pins.toml, tests/cases/lvs_shorts.toml)."""
from __future__ import annotations

import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from signlatchport import blocks, views
from signlatchport.checks import klvs, lvs, openroad
from signlatchport.writers import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = [b.cell for b in blocks.BLOCKS.values()]


def test_views_equal_generators():
    """Golden regression: regenerate every view, compare byte for byte (`make views` to refresh)."""
    assert views.differences() == []


def test_golden_check_catches_an_edit(tmp_path):
    """Planted fault: one changed character in a committed view is reported."""
    views.write_all(tmp_path)
    lef = tmp_path / CELLS[0] / f"{CELLS[0]}.lef"
    lef.write_text(lef.read_text().replace("SIZE", "SIZE ", 1))
    msgs = views.differences(tmp_path)
    assert len(msgs) == 1 and f"{CELLS[0]}.lef: differs" in msgs[0]


def test_views_have_no_absolute_paths():
    for f in (ROOT / "views").rglob("*"):
        if f.is_file():
            assert str(ROOT) not in f.read_text() and "/opt/" not in f.read_text(), f


@pytest.fixture(scope="module")
def two_gds(tmp_path_factory) -> dict[str, tuple[Path, Path]]:
    """Every block's GDS from two separate generator processes."""
    d = tmp_path_factory.mktemp("gds")
    for run in ("a", "b"):
        for c in CELLS:
            subprocess.run([sys.executable, "-m", "signlatchport", "gen", c, "-o", str(d / run)],
                           cwd=ROOT, check=True, capture_output=True)
    return {c: (d / "a" / f"{c}.gds", d / "b" / f"{c}.gds") for c in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_gds_reproducible(two_gds, cell, tmp_path):
    a, b = two_gds[cell]
    r = klvs.gds_xor(a, b, cell, tmp_path)
    assert r["total"] == 0, r
    assert len(r["layers"]) > 5   # the XOR saw the layers, not an empty file


def test_gds_xor_sees_one_rectangle(two_gds, tmp_path):
    a, _ = two_gds[CELLS[0]]
    b = klvs.plant_rect(a, tmp_path / "x.gds", CELLS[0], "met2", (0.0, 0.0, 0.5, 0.5))
    assert klvs.gds_xor(a, b, CELLS[0], tmp_path)["total"] >= 1


@pytest.mark.parametrize("cell", CELLS)
def test_openroad_macro_pin_access(cell, tmp_path):
    c = blocks.by_cell(cell).drawn()
    r = openroad.macro_check(views.VIEWS / cell / f"{cell}.lef", c, tmp_path)
    assert r.ok, r
    assert r.no_access == 0 and r.access_points >= r.signal_pins > 0


FAULTS = tomllib.loads((CASES / "openroad_moved_pins.toml").read_text())["fault"]


@pytest.mark.parametrize("f", FAULTS, ids=[f"{f['cell']}-{f['pin']}" for f in FAULTS])
def test_openroad_fails_on_moved_pin(f, tmp_path):
    c = blocks.by_cell(f["cell"]).drawn()
    lef = tmp_path / f"{c.name}.lef"
    lef.write_text(openroad.move_pin((views.VIEWS / c.name / f"{c.name}.lef").read_text(),
                                     f["pin"], f["dx"], f["dy"]))
    r = openroad.macro_check(lef, c, tmp_path)
    assert not r.ok
    caught = {"no_access": r.no_access > 0 or any("DRT-0073" in e for e in r.errors),
              "outside": f["pin"] in r.outside,
              "shorts": any(f["pin"] in s for s in r.shorts)}
    assert caught[f["expect"]], r


SHORTS = {f["cell"]: f for f in tomllib.loads((CASES / "lvs_shorts.toml").read_text())["fault"]}


def _short_rect(cell: str, f: dict) -> tuple[str, tuple]:
    """(layer, rect) of a planted short: given, or the bounding box of two named pins."""
    if "pins" not in f:
        return f["layer"], tuple(f["rect"])
    pins = {p.name: p for p in blocks.by_cell(cell).drawn().pins}
    a, b = (pins[n] for n in f["pins"])
    assert a.layer == b.layer, f"{cell}: pins {f['pins']} on different layers"
    return a.layer, (min(a.rect[0], b.rect[0]), min(a.rect[1], b.rect[1]),
                     max(a.rect[2], b.rect[2]), max(a.rect[3], b.rect[3]))


def _both_lvs(cell: str, gds: Path, d: Path):
    c = blocks.by_cell(cell).drawn()
    sp = d / f"{cell}.spice"
    spice.write(c, sp)
    return lvs.lvs(gds, sp, cell, d / "netgen"), klvs.klayout_lvs(gds, c, d / "klayout")


@pytest.fixture(scope="module")
def lvs_runs(two_gds, tmp_path_factory):
    """(cell, planted) -> (netgen result, KLayout result), all runs in parallel."""
    d = tmp_path_factory.mktemp("lvs")
    jobs = {}
    for cell in CELLS:
        jobs[(cell, False)] = two_gds[cell][0]
        layer, rect = _short_rect(cell, SHORTS[cell])
        jobs[(cell, True)] = klvs.plant_rect(two_gds[cell][0], d / "short" / f"{cell}.gds", cell,
                                             layer, rect)
    with ThreadPoolExecutor(max_workers=3) as ex:
        futs = {k: ex.submit(_both_lvs, k[0], g, d / ("short" if k[1] else "clean") / k[0])
                for k, g in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("cell", CELLS)
def test_klayout_lvs_agrees_with_netgen(lvs_runs, cell):
    n, k = lvs_runs[(cell, False)]
    assert n.match and k.match, (n.final, k.log)


@pytest.mark.parametrize("cell", CELLS)
def test_planted_short_fails_both_lvs(lvs_runs, cell):
    n, k = lvs_runs[(cell, True)]
    assert not n.match and not k.match


def test_klayout_lvs_states_mapped_bodies(lvs_runs):
    """The kit deck has no isolated p-well: the S/H devices in bk are listed, the latch has none."""
    assert lvs_runs[("strongarm", False)][1].bulk_mapped == []
    from signlatchport.cells.bootstrap_sh import bootstrap_sh_netlist
    iso = {d.name for d in bootstrap_sh_netlist().devices if d.terminals.get("b") == "bk"}
    assert iso >= {"MS", "MB4", "MK1", "MX4"}
    assert set(lvs_runs[("bootstrap_sh", False)][1].bulk_mapped) == iso


@pytest.mark.parametrize("cell", CELLS)
def test_xschem_bench_netlists_without_include(cell, tmp_path):
    """The shipped symbol carries its subcircuit: the bench netlist has no .include of a build
    or repo path, and the instance line lists the cell's pins in order."""
    from signlatchport.handover import tools
    net = tools.netlist_xschem(f"tb_{cell}", tmp_path).read_text()
    body = [ln for ln in net.splitlines() if not ln.startswith("*")]
    assert not any(ln.lower().startswith(".include") for ln in body)
    assert f".subckt {cell} " in net
    c = blocks.by_cell(cell).drawn()
    inst = next(ln for ln in body if ln.startswith("x1 "))
    assert inst.split()[-1] == cell and len(inst.split()) == len(c.pins) + 2
