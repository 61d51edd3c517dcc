"""Latch benches against the spec file and the hand-analysis predictions (CI-sized: 40 MC runs
at tt and ss). Runs ngspice; a missing tool fails (never skips)."""
from __future__ import annotations

import numpy as np
import pytest

from signlatchport import spec as specmod
from signlatchport.cells.strongarm import SIZED
from signlatchport.sim import latch, measures as M
from signlatchport.sim.ngspice import SimError, run


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return latch.run_benches("schematic", corners=("tt", "ss", "ff"), runs=40, jobs=4,
                             out=tmp_path_factory.mktemp("latch"), plots=False)


def test_rows_meet_spec(rows):
    spec = specmod.load()
    checked = 0
    for ln in spec.lines:
        if ln.block != "latch" or ln.view != "schematic":
            continue
        for c in ln.corners:
            hit = [r for r in rows if (r.measure, r.corner) == (ln.measure, c)]
            assert hit, f"no row for {ln.measure} at {c}"
            for r in hit:
                assert ln.passes(r.value), f"{ln.measure} {c}: {r.value:.4g} {r.unit} vs {ln.bound} {ln.limit}"
                checked += 1
    assert checked


def test_rows_agree_with_hand_analysis(rows):
    from signlatchport.analysis.predict import agrees, latch_predictions
    pred = latch_predictions(SIZED)
    bad = []
    for r in rows:
        key = r.measure if r.corner == "tt" else f"{r.measure}@{r.corner}"
        if key in pred and not r.measure.startswith("ref_"):
            p, unit, f = pred[key]
            if not agrees(key, p, f, r.value):
                bad.append(f"{key}: sim {r.value:.4g} vs predicted {p:.4g} {unit} (x{f})")
    assert not bad, "\n".join(bad)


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
