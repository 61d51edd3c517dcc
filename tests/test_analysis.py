"""Hand-analysis module: kit table sanity, physics relations, and predictions vs the spec file."""
import math

import pytest

import deviations

from signlatchport import spec as specmod
from signlatchport.analysis import kit, latch as L, sh as S
from signlatchport.sim.ngspice import default_jobs
from signlatchport.analysis.predict import ADDITIVE, agrees, latch_predictions, predictions, sh_predictions


def test_kit_table_measured_and_physical():
    p = kit.params()
    assert "signlatchport.analysis.kit" in p["command"]
    for f in kit.FLAVOURS:
        tt, ff = kit.dev(f, "tt"), kit.dev(f, "ff")
        assert 0.0 < tt["vth_v"] < 1.0
        ids = tt["id_vgs_a_per_um"]
        assert all(b >= a for a, b in zip(ids, ids[1:])), f"{f}: Id not monotonic in Vgs"
        assert ff["ileak_a_per_um"] > tt["ileak_a_per_um"]
        assert 0.5e-15 < tt["cgg_on_f_per_um"] < 5e-15
        assert 2e-3 < p["devices"][f]["avt_v_um"] < 20e-3
    with pytest.raises(KeyError, match="no flavour"):
        kit.dev("nfet_bogus")


def test_kit_table_reproduces_with_ngspice():
    """Re-measure one number live: the committed table must match the kit (fails without ngspice)."""
    t = kit.measure(jobs=default_jobs(), flavours=["nfet_01v8_lvt"], corners=["tt"],
                    mismatch=False)
    got, ref = t["devices"]["nfet_01v8_lvt"]["tt"], kit.dev("nfet_01v8_lvt", "tt")
    assert got["vth_v"] == pytest.approx(ref["vth_v"], rel=1e-3)
    assert got["ron_ohm_um"] == pytest.approx(ref["ron_ohm_um"], rel=1e-3)


def test_latch_relations():
    s, c = L.PROPOSED, L.Cond(vcm=0.8, cload=5e-15, csource=500e-15)
    # delay falls with input (log law) and the slope per decade is tau * ln 10
    d1, d2 = L.delay(s, c, 1e-3), L.delay(s, c, 1e-2)
    assert d1 - d2 == pytest.approx(L.phases(s, c)["tau"] * math.log(10), rel=1e-6)
    # Pelgrom: quadrupling input-pair area halves its contribution
    o1 = L.offset(s, c)["in"]
    o4 = L.offset(L.with_(s, w_in=4 * s.w_in), c)["in"]
    assert o4 == pytest.approx(o1 / 2, rel=1e-9)
    # energy grows with the load; seed formula is an upper bound of the refined one
    assert L.energy(s, L.Cond(cload=10e-15)) > L.energy(s, c)
    assert L.energy_seed(s, c) > L.energy(s, c)
    # more source capacitance, less kickback
    assert L.kickback(s, L.Cond(csource=0.0))["peak"] > L.kickback(s, c)["peak"]
    dv_min, p_fail, unresolved = L.metastability(s, c, [1e-60, 0.1])
    assert 1e-60 < dv_min < 1e-6 and 0 <= p_fail < 1e-6 and list(unresolved) == [True, False]


def test_sh_relations():
    c = S.ShCond()
    assert S.ktc_noise(500e-15) == pytest.approx(91.0e-6, rel=0.01)
    body0, follow = S.ShSizes(body_follow=False), S.ShSizes(body_follow=True)
    assert S.ron_variation(follow, c) < 0.01 < S.ron_variation(body0, c)
    assert S.sfdr_sndr(follow, c)[0] > S.sfdr_sndr(body0, c)[0]
    assert S.bandwidth(S.ShSizes(ms_w=32), c) > S.bandwidth(S.ShSizes(ms_w=16), c)


def test_proposed_sizing_against_spec_by_analysis():
    """The proposed sizing (milestone 1) against every latch/sh spec line by hand analysis (limits
    from the spec). The lines it misses must equal tests/deviations.py (kind "analysis-spec")."""
    spec = specmod.load()
    lp, sp = latch_predictions(L.PROPOSED, spec), sh_predictions(None, spec)
    layout = {"schematic": 1.0, "extracted": 1.3}  # stated layout parasitic factor (docs/spec.md)
    misses, checked = set(), 0
    for ln in spec.lines:
        if ln.unit in ("count", "bool"):
            continue  # sign-off lines (DRC/LVS) have no hand-analysis prediction
        if ln.block not in ("latch", "sh"):
            continue  # blocks without a hand analysis (doubletail: measured only)
        preds = lp if ln.block == "latch" else sp
        for corner in ln.corners:
            key = ln.measure if corner == "tt" else f"{ln.measure}@{corner}"
            if key not in preds:
                key = ln.measure
            v, unit, _ = preds[key]
            assert unit == ln.unit, (ln.key, unit)
            scale = layout[ln.view] if ln.measure in ("delay_10mV", "energy") else 1.0
            if ln.measure == "delay_10mV" and ln.view == "extracted":
                scale = 1.5
            checked += 1
            if not ln.passes(v * scale):
                misses.add(("analysis-spec", f"{ln.block}.{ln.measure}", corner, ln.view))
    assert checked > 20
    # rows name the measure "block.measure"; the list's block field is the block itself
    msgs = [m for v in ("schematic", "extracted") for b in ("latch", "sh")
            for m in deviations.check({x for x in misses if x[3] == v and x[1].startswith(b + ".")},
                                      {"analysis-spec"}, v, b)]
    assert not msgs, "\n".join(msgs)


def test_predictions_shape_and_agreement():
    p = predictions()
    assert "latch.delay_10mV" in p and "sh.sfdr" in p
    for k, (v, u, f) in p.items():
        # multiplicative factors are >= 1; additive tolerances (dB, offset_mean mV) are > 0
        assert math.isfinite(v) and u and (f >= 1 or (f > 0 and k.split(".")[-1] in ADDITIVE)), k
    assert agrees("delay_10mV", 200, 2, 390) and not agrees("delay_10mV", 200, 2, 410)
    assert agrees("sfdr", 65, 10, 58) and not agrees("sfdr", 65, 5, 58)


def test_bad_params_named():
    with pytest.raises(KeyError, match="no kit table"):
        L.ids("nfet_bogus", 1, 0.15, 1.0, "tt")
