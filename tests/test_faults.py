"""Planted faults on the real blocks (issue 13): every fault of tests/cases/faults.toml is made
from the block's own description and must be reported by every check it names; a fault a check
misses fails here, naming the check. Also: the new checks pass the shipped blocks, the spec's
brief/revised keys and abs_max bound, check-spec's and CI's print of the unmet list, and
`make release-check`. Tools run once per session, at most two processes at a time (KLayout
with one thread; the S/H bench runs its two decks in parallel)."""
from __future__ import annotations

import io
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from signlatchport import faults, results, spec as specmod, unmet
from signlatchport.checks import CheckError, antenna, rings
from signlatchport.faults import FaultError
from signlatchport.results import BUILD
from signlatchport.writers import gds as gdsw

ROOT = Path(__file__).resolve().parents[1]
OUT = BUILD / "faults_test"
FAULTS = faults.load()


@pytest.fixture(scope="session")
def detected() -> dict:
    """fault name -> Planted (with .checks filled), all faults planted and checked once."""
    planted = [faults.plant(f, OUT) for f in FAULTS]
    # the two simulations first (longest), then the layout checks
    planted.sort(key=lambda p: p.fault.layout)
    with ThreadPoolExecutor(max_workers=2) as ex:
        list(ex.map(lambda p: faults.detect(p, OUT), planted))
    return {p.fault.name: p for p in planted}


@pytest.mark.parametrize("name", [f.name for f in FAULTS])
def test_fault_is_caught(detected, name):
    p = detected[name]
    assert set(p.checks) == set(p.fault.caught_by)
    missed = [f"fault {name} ({p.what}) was NOT caught by check {c}: {detail}"
              for c, (caught, detail) in p.checks.items() if not caught]
    assert not missed, "\n".join(missed)


def test_fault_list_covers_the_brief():
    """Each fault of the issue is planted on each block it names."""
    have = {(f.block, f.edit, c.split(":")[0]) for f in FAULTS for c in f.caught_by}
    for want in [("latch", "device_width", "spec"), ("latch", "open_gate", "lvs_unique"),
                 ("latch", "short_pins", "lvs"), ("latch", "pin_wire", "antenna"),
                 ("sh", "param", "spec"), ("sh", "open_terminal", "spec_extracted")] + [
            (b, e, "rings") for b in ("latch", "sh") for e in ("ring_gap", "ring_side")] + [
            (b, "spacing_cut", c) for b in ("latch", "sh") for c in ("drc_klayout", "drc_magic")]:
        assert want in have, f"no planted fault {want}"
    sh = next(f for f in FAULTS if f.name == "sh_boost_cap_fifth")
    assert set(sh.caught_by) == {"spec:ron_variation", "spec:sfdr"}
    assert sh.args["value"] ** 2 / faults.BLOCKS["sh"]().params().cb_wl ** 2 == pytest.approx(0.2, abs=0.002)


def test_bad_fault_list_raises(tmp_path):
    f = tmp_path / "f.toml"
    f.write_text('[[fault]]\nname = "x"\nblock = "latch"\nedit = "ring_gap"\ncaught_by = ["drc"]\n')
    with pytest.raises(FaultError, match=r"f.toml: \[\[fault\]\] #1 \(x\).*check 'drc'"):
        faults.load(f)
    f.write_text('[[fault]]\nname = "x"\nblock = "adc"\nedit = "ring_gap"\ncaught_by = ["rings"]\n')
    with pytest.raises(FaultError, match="block 'adc'"):
        faults.load(f)


# ---- the new checks on the shipped blocks -----------------------------------------------------

@pytest.fixture(scope="session")
def shipped() -> dict:
    out = {}
    for b in ("latch", "sh"):
        blk = faults.BLOCKS[b]()
        g = OUT / "shipped" / f"{blk.cell}.gds"
        gdsw.write(blk.layout(), g)
        out[b] = (blk.cell, g)
    return out


@pytest.mark.parametrize("block", ["latch", "sh"])
def test_shipped_rings_and_antenna_clean(shipped, block):
    cell, g = shipped[block]
    r = rings.ring_check(g, cell, OUT / "shipped" / f"rings_{block}")
    assert r.violations == 0, r.summary()
    assert len(r.rings) == len(rings.BLOCK_RINGS[cell])
    for x in r.rings:
        assert x["n_guarded"] > 0 and x["n_contacts"] > 0 and x["n_tap_rings"] >= 1, x
        assert x["max_gap_um"] is not None and x["max_gap_um"] <= rings.RING_PITCH, x
    a = antenna.magic_antenna(g, cell, OUT / "shipped" / f"antenna_{block}")
    assert a.count == 0 and a.feedback == 0, a.violations


def test_ring_check_refuses_to_check_nothing(shipped):
    cell, g = shipped["latch"]
    with pytest.raises(CheckError, match="no dnwell_diff shapes"):
        rings.ring_check(g, cell, OUT / "shipped" / "rings_none", rings=(("ntap", "dnwell_diff"),))
    lib = gdstk.Library()
    lib.new_cell("norings").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    lib.write_gds(str(OUT / "norings.gds"))
    with pytest.raises(CheckError, match="cell norings declares no guard rings"):
        rings.ring_check(OUT / "norings.gds", "norings", OUT / "shipped" / "rings_none")


def test_antenna_rules_in_the_tech_file():
    r = antenna.antenna_rules()
    assert any(x.startswith("antenna m1") for x in r) and "model partial" in r


# ---- spec: brief, revised, abs_max -----------------------------------------------------------

def test_every_spec_line_states_the_brief():
    for ln in specmod.load().lines:
        assert ln.brief is not None, f"{ln.key}: no 'brief'"
        if ln.brief == "none" or ln.brief != ln.limit:
            assert ln.revised, ln.key
    e = specmod.load().line("latch", "energy", "extracted")
    assert e.brief == 80 and e.limit == 100 and "milestone 1" in e.revised


def _spec_file(tmp_path, extra: str) -> Path:
    f = tmp_path / "s.toml"
    f.write_text('[[line]]\nblock = "latch"\nmeasure = "m"\nbound = "abs_max"\nlimit = 0.5\n'
                 'unit = "mV"\ncorners = ["tt"]\nview = "schematic"\nreason = "r"\n' + extra)
    return f


def test_brief_keys_validated(tmp_path):
    ln = specmod.load(_spec_file(tmp_path, "brief = 0.5\n")).lines[0]
    assert ln.passes(-0.4) and ln.passes(0.5) and not ln.passes(-0.6) and not ln.passes(0.7)
    for extra, msg in (('brief = "eighty"\n', "brief must be a number"),
                       ("brief = 0.4\n", "'revised' must give the reason"),
                       ('brief = "none"\n', "'revised' must give the reason"),
                       ('revised = "x"\n', "'revised' given without 'brief'"),
                       ('brief = 1\nrevised = 3\n', "revised must be a string"),
                       ("breif = 1\n", "unknown keys")):
        with pytest.raises(specmod.SpecError, match=r"s.toml: \[\[line\]\] #1 \(latch/m\)") as e:
            specmod.load(_spec_file(tmp_path, extra))
        assert msg in str(e.value), (extra, str(e.value))


def test_check_spec_prints_brief_and_unmet(tmp_path, monkeypatch, capsys):
    out = io.StringIO()
    results.check(specmod.load(), tmp_path / "none.json", out)
    text = out.getvalue()
    line = next(x for x in text.splitlines() if x.startswith("latch      energy") and "extracted" in x)
    assert "max 100 fJ" in line and "80 fJ" in line and "80 -> 100 fJ at milestone 1" in line
    monkeypatch.setattr(results, "RESULTS", tmp_path / "r")
    monkeypatch.setattr(results, "SUMMARY", tmp_path / "summary.json")
    assert results.main() == 1
    printed = capsys.readouterr().out
    assert "unmet list" in printed and f"{len(unmet.load())} row(s)" in printed


def test_release_check_fails_while_the_list_holds_rows():
    p = subprocess.run(["make", "-s", "release-check"], cwd=ROOT, capture_output=True, text=True)
    assert unmet.load(), "the list is empty: this test must then expect success"
    assert p.returncode != 0 and "unmet list" in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("result, rc", [("exit 3", 3), ("true", 0)])
def test_ci_prints_unmet_list_whatever_the_result(tmp_path, result, rc):
    """.ci/run with its `make test` replaced by a failing / passing command."""
    (tmp_path / ".ci").mkdir()
    text = (ROOT / ".ci" / "run").read_text()
    assert text.count("\nmake test\n") == 1
    (tmp_path / ".ci" / "run").write_text(text.replace("\nmake test\n", f"\n{result}\n"))
    for name in ("signlatchport", ".venv"):
        os.symlink(ROOT / name, tmp_path / name)
    p = subprocess.run(["bash", str(tmp_path / ".ci" / "run")], capture_output=True, text=True)
    assert p.returncode == rc, p.stdout + p.stderr
    assert "figures not yet met" in p.stdout and "unmet list" in p.stdout
