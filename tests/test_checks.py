"""The DRC / LVS / RC wrappers can fail: injected errors are found, bad input raises,
a missing tool raises, and a clean device passes. Tool runs share one parallel fixture."""
from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from signlatchport.checks import CheckError, magic_load, run_magic
from signlatchport.checks import drc, lvs, pex
from signlatchport.describe import Cell, Device
from signlatchport.devices.mos import mos
from signlatchport.pdk import ToolError
from signlatchport.results import BUILD
from signlatchport.writers import gds as gdsw, spice

OUT = BUILD / "checks" / "tests"
TERM = {"d": "d", "g": "g", "s": "s", "b": "b"}


def _met1_gds(path: Path, cell: str, gap_um: float | None) -> Path:
    """One 1x1 um met1 square, plus a second one `gap_um` to its right if given."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell(cell)
    c.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    if gap_um is not None:
        c.add(gdstk.rectangle((1 + gap_um, 0), (2 + gap_um, 1), layer=68, datatype=20))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path


def _schematic(cell: Cell, dev: Device, name: str) -> Path:
    """The cell's netlist with its one device replaced (same pins, same subckt name)."""
    p = OUT / "sch" / f"{name}.spice"
    spice.write(dataclasses.replace(cell, devices=[dev]), p)
    return p


@pytest.fixture(scope="module")
def runs() -> dict:
    """Every tool run of this file, in parallel threads (each tool is its own process)."""
    OUT.mkdir(parents=True, exist_ok=True)
    bad = _met1_gds(OUT / "m1gap.gds", "m1gap", 0.05)     # m1.2: spacing 0.14 um
    good = _met1_gds(OUT / "m1ok.gds", "m1ok", 0.5)
    dev = Device("M1", "sky130_fd_pr__nfet_01v8", TERM, w=2.0, l=0.15, nf=2)
    nmos = mos(dev, name="chk_nmos")
    ngds = OUT / "chk_nmos.gds"
    gdsw.write(nmos, ngds)
    sch = {"ok": _schematic(nmos, dev, "ok"),
           "wrong_w": _schematic(nmos, dataclasses.replace(dev, w=3.0), "wrong_w"),
           "swapped": _schematic(nmos, dataclasses.replace(dev, terminals={**TERM, "d": "g", "g": "d"}),
                                 "swapped"),
           "wrong_nf": _schematic(nmos, dataclasses.replace(dev, nf=1), "wrong_nf")}
    lay = lvs.magic_extract(ngds, "chk_nmos", OUT / "nmos_lvs")
    jobs = {
        "kl_bad": (drc.klayout_drc, bad, "m1gap", OUT / "kl_bad"),
        "mg_bad": (drc.magic_drc, bad, "m1gap", OUT / "mg_bad"),
        "kl_good": (drc.klayout_drc, good, "m1ok", OUT / "kl_good"),
        "mg_good": (drc.magic_drc, good, "m1ok", OUT / "mg_good"),
        "kl_nmos": (drc.klayout_drc, ngds, "chk_nmos", OUT / "kl_nmos"),
        "mg_nmos": (drc.magic_drc, ngds, "chk_nmos", OUT / "mg_nmos"),
        "pex": (pex.magic_pex, ngds, "chk_nmos", OUT / "nmos_pex", sch["ok"]),
    }
    for k, s in sch.items():
        jobs[f"lvs_{k}"] = (lvs.netgen_lvs, lay, s, "chk_nmos", OUT / f"lvs_{k}")
    with ThreadPoolExecutor(max_workers=4) as ex:
        futs = {k: ex.submit(f, *a) for k, (f, *a) in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    res.update(layout=lay, sch=sch, gds=ngds, bad=bad)
    return res


# ---- DRC ---------------------------------------------------------------------------------

def test_spacing_error_found_by_both_decks(runs):
    assert runs["kl_bad"].get("m1.2", 0) >= 1, runs["kl_bad"]
    assert any("met1.2" in why and n >= 1 for why, n in runs["mg_bad"].items()), runs["mg_bad"]


def test_clean_structures_pass_both_decks(runs):
    for k in ("kl_good", "mg_good", "kl_nmos", "mg_nmos"):
        assert runs[k] == {}, (k, runs[k])


# ---- LVS ---------------------------------------------------------------------------------

def test_lvs_match_and_device_table(runs):
    r = runs["lvs_ok"]
    assert r.match and r.unique and not r.property_errors and not r.pin_mismatch, r
    assert lvs.device_table_check(runs["layout"], runs["sch"]["ok"], "chk_nmos") == []
    t = lvs.device_table(runs["layout"], "chk_nmos")["sky130_fd_pr__nfet_01v8"]
    assert t["count"] == 2 and abs(t["w"] - 2.0) < 1e-6 and t["l"] == [0.15, 0.15]


def test_lvs_wrong_w_found(runs):
    r = runs["lvs_wrong_w"]
    assert not r.match and r.property_errors, r
    assert any("total W" in d for d in lvs.device_table_check(runs["layout"], runs["sch"]["wrong_w"]))


def test_lvs_swapped_net_found(runs):
    r = runs["lvs_swapped"]
    assert not r.match and (r.pin_mismatch or not r.unique), r


def test_wrong_nf_passes_netgen_but_not_device_table(runs):
    # the kit setup merges parallel fingers (W adds), so netgen alone cannot see nf
    assert runs["lvs_wrong_nf"].match, runs["lvs_wrong_nf"]
    diffs = lvs.device_table_check(runs["layout"], runs["sch"]["wrong_nf"], "chk_nmos")
    assert any("fingers" in d for d in diffs), diffs


def test_device_table_reads_magic_and_hierarchy():
    lay = ("* magic\n.subckt top a b\nX0 a b a b sky130_fd_pr__nfet_01v8 ad=0.1 w=1 l=0.15\n"
           "X1 b a b a sky130_fd_pr__nfet_01v8 w=1e-06 l=1.5e-07\n"
           "X2 a b VSUBS sky130_fd_pr__res_xhigh_po_0p35 l=5\n.ends\n")
    sch = (".subckt leaf d g s b\nXM d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 mult=1\n.ends\n"
           ".subckt top a b\nX1 a b a b leaf\nX2 b a b a leaf\n"
           "XR a b VSUBS sky130_fd_pr__res_xhigh_po W=0.35 L=5 mult=1\n.ends top\n")
    assert lvs.device_table_check_text(lay, sch, "top") == []
    assert lvs.device_table_check_text(lay, sch.replace("L=5", "L=6"), "top")


def test_res_rename_hook():
    m, p = lvs.magic_res_name("sky130_fd_pr__res_xhigh_po", {"W": "0.35", "L": "2"})
    assert m == "sky130_fd_pr__res_xhigh_po_0p35" and p == {"L": "2"}
    assert lvs.magic_res_name("sky130_fd_pr__nfet_01v8", {"W": "1"})[0] == "sky130_fd_pr__nfet_01v8"


# ---- RC extraction -----------------------------------------------------------------------

def test_pex_ports_and_rc(runs):
    p = runs["pex"]
    assert lvs.subckt_ports(p, "chk_nmos") and sorted(lvs.subckt_ports(p, "chk_nmos")) == ["b", "d", "g", "s"]
    text = p.read_text()
    assert any(ln.startswith("R") for ln in text.splitlines())
    assert any(ln.startswith("C") for ln in text.splitlines())


def test_pex_port_mismatch_raises(runs):
    other = OUT / "sch" / "other_ports.spice"
    other.write_text(".subckt chk_nmos d g s x\n.ends\n")
    with pytest.raises(CheckError, match="ports"):
        pex.magic_pex(runs["gds"], "chk_nmos", OUT / "pex_bad", other, simulate=False)


# ---- bad input and missing tools ---------------------------------------------------------

@pytest.mark.parametrize("fn", [drc.klayout_drc, drc.magic_drc, lvs.magic_extract, pex.magic_pex])
def test_empty_gds_and_missing_cell_raise(runs, fn):
    empty = OUT / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(CheckError, match="empty"):
        fn(empty, "m1gap", OUT / "bad_input")
    with pytest.raises(CheckError, match="nosuchcell"):
        fn(runs["bad"], "nosuchcell", OUT / "bad_input")


def test_magic_guard_catches_missing_cell(runs):
    # bypass the Python-side check: the Tcl guard itself must fail
    with pytest.raises(CheckError, match="not found"):
        run_magic(magic_load(runs["bad"], "nosuchcell"), OUT / "guard", "guard", "nosuchcell")


def test_klayout_report_proofs(runs):
    rep = OUT / "kl_bad" / "m1gap.lyrdb"
    assert drc.parse_lyrdb(rep, "m1gap") == runs["kl_bad"]
    with pytest.raises(CheckError, match="top cell"):
        drc.parse_lyrdb(rep, "other")
    no_feol = OUT / "no_feol.lyrdb"
    no_feol.write_text(rep.read_text().replace("<name>poly.1a</name>", "<name>x</name>"))
    with pytest.raises(CheckError, match="feol"):
        drc.parse_lyrdb(no_feol, "m1gap")


@pytest.mark.parametrize("fn,tool", [(drc.klayout_drc, "klayout"), (drc.magic_drc, "magic"),
                                     (lvs.magic_extract, "magic")])
def test_missing_tool_raises(runs, monkeypatch, tmp_path, fn, tool):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match=f"'{tool}' not found"):
        fn(runs["bad"], "m1gap", OUT / "no_tool")


def test_missing_netgen_raises(runs, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="'netgen' not found"):
        lvs.netgen_lvs(runs["layout"], runs["sch"]["ok"], "chk_nmos", OUT / "no_tool")
