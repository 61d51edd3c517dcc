"""Latch benches against the spec file and the hand-analysis predictions (CI-sized: 40 MC runs
at tt and ss). Runs ngspice; a missing tool fails (never skips)."""
from __future__ import annotations

import numpy as np
import pytest

from signlatchport import spec as specmod
from signlatchport.cells.strongarm import SIZED
from signlatchport.sim import latch, measures as M
from signlatchport.sim.ngspice import SimError, default_jobs, run

import deviations


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    """CI's short form (run_benches short=True): the offset Monte Carlo at the offset line's
    corner only; `make sim` runs the full set (ss too)."""
    return latch.run_benches("schematic", corners=("tt", "ss", "ff"), runs=40, jobs=default_jobs(),
                             short=True,
                             out=tmp_path_factory.mktemp("latch"), plots=False)


def test_rows_meet_spec(rows):
    """Every schematic latch line at every corner it lists; failures must equal the known
    deviations (tests/deviations.py) exactly."""
    spec = specmod.load()
    checked, failures, detail = 0, set(), []
    for ln in spec.lines:
        if ln.block != "latch" or ln.view != "schematic":
            continue
        for c in ln.corners:
            hit = [r for r in rows if (r.measure, r.corner) == (ln.measure, c)]
            assert hit, f"no row for {ln.measure} at {c}"
            for r in hit:
                checked += 1
                if not ln.passes(r.value):
                    failures.add(("spec", ln.measure, c, "schematic"))
                    detail.append(f"{ln.measure} {c}: {r.value:.4g} {r.unit} vs {ln.bound} {ln.limit}")
    assert checked
    msgs = deviations.check(failures, {"spec"}, "schematic")
    assert not msgs, "\n".join(msgs + detail)


def test_rows_agree_with_hand_analysis(rows):
    from signlatchport.analysis.predict import agrees, latch_predictions
    pred = latch_predictions(SIZED)
    bad, detail, checked = [], [], 0
    for r in rows:
        key = r.measure if r.corner == "tt" else f"{r.measure}@{r.corner}"
        if key not in pred:
            continue
        p, unit, f = pred[key]
        checked += 1
        ok = agrees(key, p, f, r.value)
        if not ok:
            bad.append(("analysis", r.measure, r.corner, "schematic"))
            detail.append(f"{key}: sim {r.value:.4g} vs predicted {p:.4g} {unit} (x{f})")
    assert checked
    msgs = deviations.check(set(bad), {"analysis"}, "schematic")
    assert not msgs, "\n".join(msgs + detail)


def test_every_measure_present(rows):
    """Every latch measure of the shared naming exists for every corner (ref_* at tt only;
    offset at the Monte Carlo corners)."""
    have = {(r.measure, r.corner) for r in rows}
    per_corner = ("delay_10mV", "delay_300mV", "energy", "kickback_peak", "leakage",
                  "noise_sigma", "metastability_slope")
    want = {(m, k) for m in per_corner for k in ("tt", "ss", "ff")}
    sp = specmod.load()
    mc = latch.spec_corners(sp, "offset_sigma", "schematic")  # short form: tt
    want |= {(m, k) for m in ("offset_sigma", "offset_mc_mean") for k in mc}
    want |= {("offset_mean", k) for k in latch.spec_corners(sp, "offset_mean", "schematic")}
    want |= {("ref_delay_10mV", "tt"), ("ref_power", "tt")}
    assert not want - have, f"missing rows: {sorted(want - have)}"


def test_double_decision_raises():
    """Both outputs high during evaluation (the losing one crosses vdd/2) is not a delay."""
    t = np.linspace(0, 4e-9, 401)
    clk = np.where(t > 2e-9, 1.2, 0.0)
    win = np.where(t > 2.3e-9, 1.2, 0.0)
    lose = np.where((t > 2.3e-9) & (t < 2.6e-9), 0.8, 0.0)  # glitch above vdd/2
    with pytest.raises(M.MeasureError, match="double decision"):
        M.decision_delay(t, clk, win, lose, 1.2, 0.0, 4e-9, True)


def test_unresolved_output_raises():
    t = np.linspace(0, 4e-9, 401)
    clk = np.where(t > 2e-9, 1.2, 0.0)
    flat = np.full_like(t, 0.6 - 1e-3)  # metastable: never crosses vdd/2
    with pytest.raises(M.MeasureError):
        M.decision_delay(t, clk, flat, flat, 1.2, 0.0, 4e-9, True)


def test_nonconverging_deck_raises(tmp_path):
    from signlatchport.pdk import spice_lib
    deck = tmp_path / "bad.cir"
    deck.write_text(f"* bad\n.lib {spice_lib()} tt\nv1 a 0 1\n"
                    "x1 a a 0 0 sky130_fd_pr__nfet_01v8 W=1u L=0.15\n"  # W=1u: no valid model
                    ".control\nop\necho RESULT done 1\n.endc\n.end\n")
    with pytest.raises(SimError):
        run(deck)


def test_noise_samples_seeded_and_sized():
    """The noise deck's PWL sources: the same seed gives the same text, another seed another;
    the samples have the set rms, start NOISE_LEAD before the clock edge, and the two gates
    carry vcm +- level/2."""
    c = latch.conditions()
    a = latch.noise_pwl(c, [0.0, 1e-3], 3, 1e-3, 10e-12, seed=1, corner="tt")
    assert a == latch.noise_pwl(c, [0.0, 1e-3], 3, 1e-3, 10e-12, seed=1, corner="tt")
    assert a != latch.noise_pwl(c, [0.0, 1e-3], 3, 1e-3, 10e-12, seed=2, corner="tt")
    assert len(a) == 6 and a[0]["p"] != a[1]["p"]
    v = np.array([float(x) for d in a[:3] for x in d["p"].split()[1::2]])
    t = np.array([float(x) for x in a[0]["p"].split()[0::2]])
    assert t[1] == pytest.approx(c.period / 2 - latch.NOISE_LEAD)
    assert np.std(v[v != c.vcm] - c.vcm) == pytest.approx(1e-3, rel=0.1)
    hi = np.array([float(x) for x in a[3]["p"].split()[1::2]])
    lo = np.array([float(x) for x in a[3]["n"].split()[1::2]])
    assert hi[0] - lo[0] == pytest.approx(1e-3)
