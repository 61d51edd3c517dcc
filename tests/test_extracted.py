"""Extracted view (issues 6, 7): Magic RC extraction of the latch and the S/H from their
generated GDS, reduced by checks/pex.reduce_rc, then every spec line with view = "extracted" at
every corner it lists, checked like tests/test_latch.py (failures must equal tests/deviations.py).
Needs magic, ngspice and PDK_ROOT: a missing one fails (never skips).
Runtime: 5 min 23 s wall at SIM_JOBS=3 on a loaded 8-core machine (14 min CPU); SIM_JOBS sets
the process count (default: all cores)."""
from __future__ import annotations

import math
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from signlatchport import spec as specmod
from signlatchport.cells.strongarm import SIZED
from signlatchport.checks import pex
from signlatchport.results import BUILD
from signlatchport.sim import latch, sh
from signlatchport.sim.ngspice import default_jobs, run_many

import deviations

OUT = BUILD / "pex_test"
JOBS = default_jobs()
SPEC = specmod.load()
LINES = [ln for ln in SPEC.lines if ln.view == "extracted"]
SIM_MEASURES = {("latch", m) for m in ("delay_10mV", "energy", "kickback_peak", "leakage",
                                       "offset_sigma")} | {("sh", m) for m in (
    "ron_variation", "sfdr", "sfdr_50ohm", "hold_feedthrough")}


def corners(block: str) -> list[str]:
    """Every corner an extracted simulation line of this block lists, in CORNERS order."""
    want = {c for ln in LINES if (ln.block, ln.measure) in SIM_MEASURES and ln.block == block
            for c in ln.corners}
    return [c for c in specmod.CORNERS if c in want]


@pytest.fixture(scope="module")
def netlists(signoff) -> dict:
    """Both cells' reduced RC netlists from the session's sign-off (conftest.py: magic_pex of
    the generated GDS, ports checked, op run), extracted once for every test file."""
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(signoff, b) for k, b in (("latch", "strongarm"), ("sh", "bootstrap_sh"))}
        return {k: f.result()["pex"] for k, f in futs.items()}


@pytest.fixture(scope="module")
def rows(netlists) -> list:
    r = latch.run_benches("extracted", netlists["latch"], corners=tuple(corners("latch")),
                          runs=40, jobs=JOBS, out=OUT / "latch", plots=False, short=True)
    s, _ = sh.run(netlists["sh"], "extracted", corners("sh"), JOBS, SPEC, plots=False,
                  tag="_test")
    return r + s


def test_every_extracted_line_has_rows_and_meets_spec(rows):
    """Every extracted simulation line at every corner it lists has a row; failures must equal
    the known deviations (view extracted) exactly."""
    failures, detail, checked = defaultdict(set), [], 0
    for ln in LINES:
        if (ln.block, ln.measure) not in SIM_MEASURES:
            continue  # drc/lvs/area lines: tests/test_*_layout.py
        for c in ln.corners:
            hit = [r for r in rows if (r.block, r.measure, r.corner, r.view)
                   == (ln.block, ln.measure, c, "extracted")]
            assert len(hit) == 1, f"{ln.block} {ln.measure} {c}: {len(hit)} extracted rows"
            r = hit[0]
            assert r.unit == ln.unit and math.isfinite(r.value), r
            checked += 1
            if not ln.passes(r.value):
                failures[ln.block].add(("spec", ln.measure, c, "extracted"))
                detail.append(f"{ln.block} {ln.measure} {c}: {r.value:.4g} {r.unit} "
                              f"vs {ln.bound} {ln.limit}")
    assert checked == sum(len(ln.corners) for ln in LINES if (ln.block, ln.measure) in SIM_MEASURES)
    msgs = [m for b in ("latch", "sh") for m in deviations.check(failures[b], {"spec"}, "extracted", b)]
    assert not msgs, "\n".join(msgs + detail)


@pytest.mark.parametrize("block", ["latch", "sh"])
def test_reduction_keeps_devices_and_net_capacitance(netlists, block):
    """The reduced netlist has Magic's devices unchanged, fewer R and C, wire R on every net
    that had it, and the same total capacitance per net (coupling counted on both nets)."""
    red = netlists[block].read_text()
    raw = netlists[block].with_name(netlists[block].name.replace(".pex.", ".pex_full.")).read_text()
    conly = netlists[block].with_name(netlists[block].name.replace(".pex.", ".pex_c.")).read_text()
    full, _ = pex.rescale_ground(raw, pex.ground_caps(conly, pex.GROUND), pex.GROUND)
    dev = lambda t: sorted(ln for ln in t.splitlines() if ln[:1] in ("X", "x"))
    assert dev(red) == dev(full)
    count = lambda t, k: sum(ln[:1] == k for ln in t.splitlines())
    assert count(red, "R") < count(full, "R") and count(red, "C") <= count(full, "C")
    rnets = lambda t: {ln.split()[1].split(".")[0] for ln in t.splitlines() if ln[:1] == "R"}
    assert rnets(red) == rnets(full), "a net lost all its wire resistance"
    a, b = pex.caps_per_net(full), pex.caps_per_net(red)
    assert a.keys() == b.keys()
    for n in a:
        assert b[n] == pytest.approx(a[n], rel=1e-4, abs=1e-21), n


@pytest.mark.parametrize("block", ["latch", "sh"])
def test_ground_c_follows_the_c_only_extraction(netlists, block):
    """Magic's extresist adds each coupling C once more to ground (magic #550); after
    rescale_ground every net's C to vss equals the C-only extraction, couplings are unchanged,
    and the raw netlist really had more ground C (the correction did something)."""
    d = netlists[block]
    raw = d.with_name(d.name.replace(".pex.", ".pex_full.")).read_text()
    conly = d.with_name(d.name.replace(".pex.", ".pex_c.")).read_text()
    target = pex.ground_caps(conly, pex.GROUND)
    fixed, scale = pex.rescale_ground(raw, target, pex.GROUND)
    got = pex.ground_caps(fixed, pex.GROUND)
    for n, v in target.items():
        if n in scale:
            assert got[n] == pytest.approx(v, rel=1e-4), n
    assert min(scale.values()) < 0.5   # at least one net lost more than half: the double count

    def coupling(text):
        out = defaultdict(float)
        for t in (ln.split() for ln in text.splitlines()):
            if t and t[0][:1] == "C":
                a, b = sorted((pex.net_of(t[1]), pex.net_of(t[2])))
                if pex.GROUND not in (a, b) and a != b:
                    out[(a, b)] += pex._num(t[3])
        return out
    ca, cb = coupling(conly), coupling(fixed)
    assert ca.keys() == cb.keys()
    for k in ca:
        assert cb[k] == pytest.approx(ca[k], rel=1e-3, abs=1e-19), k


def test_reduce_rc_is_exact_for_resistors():
    """Chain a - n1 - n2 - b (zero-C inner nodes) becomes one series R; a star of three
    resistors becomes its mesh; capacitance moves to the neighbours by conductance."""
    net = (".subckt t a b c\nX1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
           "R1 a a.n1 10\nR2 a.n1 a.n2 20\nR3 a.n2 b 30\n"
           "R4 c c.n1 100\nR5 c.n1 a 100\nR6 c.n1 b 200\nC1 c.n1 b 1f\n.ends\n")
    text, st = pex.reduce_rc(net, tau_max=1e-9)
    r = {tuple(sorted(t.split()[1:3])): float(t.split()[3]) for t in text.splitlines() if t[0] == "R"}
    # series 60 ohm in parallel with the mesh arm a-b of the star (100*200/(1/100+1/100+1/200)...)
    g = {"c": 1 / 100, "a": 1 / 100, "b": 1 / 200}
    gs = sum(g.values())
    assert 1 / r[("a", "b")] == pytest.approx(1 / 60 + g["a"] * g["b"] / gs, rel=1e-5)
    assert r[("a", "c")] == pytest.approx(gs / (g["a"] * g["c"]), rel=1e-5)
    caps = {tuple(sorted(t.split()[1:3])): pex._num(t.split()[3]) for t in text.splitlines() if t[0] == "C"}
    assert caps == pytest.approx({("b", "c"): 1e-15 * g["c"] / gs, ("a", "b"): 1e-15 * g["a"] / gs})
    assert st["nodes_eliminated"] == 3 and "X1 a b c c" in text


def test_extracted_mc_step_matches_2ps_on_schematic(tmp_path):
    """MC_TSTEP_EXTRACTED gives the same offsets as the schematic's 2 ps step (same seed, 8
    runs): within two bisection steps."""
    c = latch.conditions(SPEC)
    dut = latch.write_dut(SIZED, tmp_path / "strongarm.spice")
    decks = [latch.offset_decks(c, "tt", dut, 8, 1, tmp_path / f"mc_{ts:g}", ts)[0]
             for ts in (2e-12, latch.MC_TSTEP_EXTRACTED)]
    a, b = (latch.mc_offsets(r, str(d)) for r, d in zip(run_many(decks, 2, progress=False), decks))
    assert np.abs(a - b).max() <= 2 * latch.RESOLUTION, (a, b)


# CI runs these attribution variants (make attribution runs all six): the unchanged netlist,
# the largest effect (lp/ln, docs/postlayout.md) and the one that once failed to converge (clk).
ATTRIBUTION_CI = ("as extracted", "no C on lp/ln", "no C on clk")


def test_attribution_variants(netlists, rows):
    """sim/attribution.py on the same extracted latch: its unchanged variant reproduces the
    bench's tt delay and energy, and removing a net group's wiring C makes the latch no
    slower (but for clk: the delay's own reference) and no hungrier (what docs/postlayout.md's
    attribution table relies on). The deck
    zeroes by alter exactly the C elements strip() removes."""
    from signlatchport.sim import attribution
    text = netlists["latch"].read_text()
    for nets in attribution.VARIANTS.values():
        stripped = attribution.strip(text, nets)
        assert not any(t.split()[0][:1] in "Cc" and {pex.net_of(t.split()[1]), pex.net_of(t.split()[2])}
                       & set(nets) for t in stripped.splitlines() if len(t.split()) >= 4)
        gone = {ln.split()[0].lower() for ln in text.splitlines() if ln[:1] in "Cc"} - \
            {ln.split()[0].lower() for ln in stripped.splitlines() if ln[:1] in "Cc"}
        assert gone == set(attribution.caps_of(text, nets)), nets
        assert bool(gone) == bool(nets), nets
    var = {v["variant"]: v for v in attribution.run(netlists["latch"], JOBS, OUT / "attribution",
                                                    ATTRIBUTION_CI)}
    assert set(var) == set(ATTRIBUTION_CI)
    got = {(r.measure, r.corner): r.value for r in rows}
    base = var["as extracted"]
    assert base["delay_10mV"] == pytest.approx(got[("delay_10mV", "tt")], abs=0.5)
    assert base["energy"] == pytest.approx(got[("energy", "tt")], abs=0.2)
    for name, v in var.items():
        # the delay counts from the clk pin's 50 % crossing: without its C the pin's edge comes
        # earlier and sharper, which moves the reference itself (measured +4 ps), so the clk
        # variant is held on energy only
        if name != "no C on clk":
            assert v["delay_10mV"] <= base["delay_10mV"] + 1.0, name
        assert v["energy"] <= base["energy"] + 0.2, name
