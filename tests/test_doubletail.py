"""Double-tail latch (issue 15): every doubletail spec line, schematic and extracted, at every
corner it lists, against the spec file (failures must equal spec/unmet.toml exactly, as
tests/test_latch.py); the layout sign-off (KLayout and Magic DRC 0, netgen unique match, the
guard rings, the 2-D common centroid of the input quad, the mirrored pairs, pins on the grid)
from the session's sign-off fixture (conftest.py); the parameter checks; the generic benches
(sweep, vcm sweep) run on it. CI's short forms (run_benches short=True: the offset Monte Carlo
at the offset line's corner only; the extracted view without the +-300 mV runs).
Needs ngspice, magic, netgen, klayout and PDK_ROOT: a missing one fails (never skips)."""
from __future__ import annotations

import math
import re
from dataclasses import replace

import pytest

from signlatchport import spec as specmod, unmet
from signlatchport.cells.doubletail import SIZED, DoubleTailParams, doubletail
from signlatchport.checks import rings
from signlatchport.describe import DescriptionError
from signlatchport.layout.place import PIN_GRID, area_um2
from signlatchport.results import BUILD
from signlatchport.sim import latch
from signlatchport.sim.ngspice import default_jobs


SPEC = specmod.load()
COMP = latch.COMPARATORS["doubletail"]
OUT = BUILD / "doubletail_test"
SIM = ("delay_10mV", "delay_300mV", "energy", "kickback_peak", "leakage", "offset_sigma",
       "offset_mean", "offset_history", "noise_sigma", "metastability_slope")


def lines(view: str) -> list:
    return [ln for ln in SPEC.lines if ln.block == "doubletail" and ln.view == view]


def check_rows(rows, view: str, measures) -> tuple[int, list[str]]:
    """Every doubletail line of `view` among `measures`, every corner: one finite row each;
    the failures must equal spec/unmet.toml's doubletail rows of that view."""
    failures, detail, checked = set(), [], 0
    for ln in lines(view):
        if ln.measure not in measures:
            continue
        for c in ln.corners:
            hit = [r for r in rows if (r.block, r.measure, r.corner, r.view)
                   == ("doubletail", ln.measure, c, view)]
            assert len(hit) == 1, f"{ln.measure} {c} {view}: {len(hit)} rows"
            r = hit[0]
            assert r.unit == ln.unit and math.isfinite(r.value), r
            checked += 1
            if not ln.passes(r.value):
                failures.add(("spec", ln.measure, c, view))
                detail.append(f"{ln.measure} {c}: {r.value:.4g} {r.unit} vs {ln.bound} {ln.limit}")
    known = {(r.kind, r.measure, r.corner, r.view) for r in unmet.load()
             if r.block == "doubletail" and r.kind == "spec" and r.view == view
             and r.measure in measures}
    msgs = [f"new failure doubletail {k}" for k in sorted(failures - known)]
    msgs += [f"unmet row doubletail {k} no longer fails: remove it from spec/unmet.toml"
             for k in sorted(known - failures)]
    return checked, msgs + detail


# ---- schematic benches -----------------------------------------------------------------
@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return latch.run_benches("schematic", corners=("tt", "ss", "ff"), runs=40,
                             jobs=default_jobs(), short=True, comp=COMP, params=COMP.params,
                             out=tmp_path_factory.mktemp("dt"), plots=False)


def test_schematic_rows_meet_spec(rows):
    checked, msgs = check_rows(rows, "schematic", SIM)
    assert checked == sum(len(ln.corners) for ln in lines("schematic"))
    assert not [m for m in msgs if m.startswith(("new failure", "unmet row"))], "\n".join(msgs)


def test_every_measure_present(rows):
    """Every comparator measure of the shared benches, every corner (offset at the offset
    line's corner in the short form); no seed-001 reference rows (the StrongARM's only)."""
    have = {(r.measure, r.corner) for r in rows}
    want = {(m, k) for m in ("delay_10mV", "delay_300mV", "energy", "kickback_peak", "leakage",
                             "metastability_slope") for k in ("tt", "ss", "ff")}
    for k in ("tt", "ss", "ff"):   # a sigma, or the share of decisions still undecided
        assert ("noise_sigma", k) in have or ("noise_undecided", k) in have, k
    want |= {(m, k) for m in ("offset_sigma", "offset_mc_mean")
             for k in latch.spec_corners(SPEC, "offset_sigma", "schematic", "doubletail")}
    want |= {("offset_mean", k) for k in latch.spec_corners(SPEC, "offset_mean", "schematic",
                                                             "doubletail")}
    assert not want - have, f"missing rows: {sorted(want - have)}"
    assert all(r.block == "doubletail" for r in rows)
    assert not any(r.measure.startswith("ref_") for r in rows)


# ---- layout sign-off ---------------------------------------------------------------------
@pytest.fixture(scope="module")
def so(signoff):
    return signoff("doubletail")


def test_drc_clean(so):
    assert so["kl"] == {}, f"KLayout DRC: {so['kl']}"
    assert so["mg"] == {}, f"Magic DRC: {so['mg']}"


def test_lvs_unique_match(so):
    r = so["lvs"]
    assert r.match and r.unique, (r.final, r.property_errors, r.pin_mismatch, r.device_table)


def test_guard_rings_closed(so):
    g = rings.ring_check(so["gds"], "doubletail", OUT / "rings")
    assert g.violations == 0, g.summary()


def test_area_line(so):
    ln = SPEC.line("doubletail", "area", "extracted")
    a = area_um2(so["cell"])
    failures = set() if ln.passes(a) else {("spec", "area", "tt", "extracted")}
    known = {(r.kind, r.measure, r.corner, r.view) for r in unmet.load()
             if r.block == "doubletail" and r.measure == "area"}
    assert failures == known, f"area {a} um2 vs {ln.limit} (unmet rows: {known})"


def test_common_centroid_and_mirror(so):
    """The input quad's A and B halves have their centroids on the axis x = 0 and at the same
    height; every mirrored pair sits at -x / +x at one height."""
    xy = so["cell"].device_xy
    for p_, n_ in (("MINP_A", "MINP_B"), ("MINN_A", "MINN_B")):
        cx = (xy[p_][0] + xy[n_][0]) / 2
        assert abs(cx) < 1e-6, (p_, n_, xy[p_], xy[n_])
    cp = ((xy["MINP_A"][1] + xy["MINP_B"][1]) / 2, (xy["MINN_A"][1] + xy["MINN_B"][1]) / 2)
    assert abs(cp[0] - cp[1]) < 1e-6
    for a, b in (("MRP", "MRN"), ("MLNP", "MLNN"), ("MLPP", "MLPN"), ("MPREP", "MPREN"),
                 ("MTAIL2_A", "MTAIL2_B"), ("MDUM_L", "MDUM_R")):
        assert abs(xy[a][0] + xy[b][0]) < 1e-6 and abs(xy[a][1] - xy[b][1]) < 1e-6, (a, b)


def test_pins_on_grid_and_rails(so):
    cell = so["cell"]
    x0, y0, x1, y1 = cell.boundary
    assert abs((x1 - x0) / PIN_GRID - round((x1 - x0) / PIN_GRID)) < 1e-6
    for p in cell.pins:
        if p.name in ("vdd", "vss"):
            assert p.layer == "met1" and abs(p.rect[2] - p.rect[0] - (x1 - x0)) < 1e-6
            continue
        cx = (p.rect[0] + p.rect[2]) / 2 - x0
        assert abs(cx / PIN_GRID - round(cx / PIN_GRID)) < 1e-6, p


def test_pair_balance_extracted(so):
    """Pair balance on the RC netlist (checks/pex.caps_per_net): the internal and output twins
    are named and carry capacitance within 10 % of each other (mirrored routes)."""
    from signlatchport.checks.pex import caps_per_net
    text = so["pex"].read_text()
    cap = caps_per_net(text)
    for n in ("fp", "fn", "lp", "ln", "tail1", "tail2", "clkb"):
        assert re.search(rf"\b{n}\b", text), f"net {n} not named in {so['pex']}"
    for a, b in (("fp", "fn"), ("lp", "ln"), ("outp", "outn"), ("inp", "inn")):
        assert cap.get(a, 0) > 0 and abs(cap[a] - cap[b]) <= 0.1 * max(cap[a], cap[b]), \
            (a, cap.get(a), b, cap.get(b))


TWINS = (("fp", "fn"), ("lp", "ln"), ("lpb", "lnb"), ("outp", "outn"), ("inp", "inn"))
SWAP = {n: m for a, b in TWINS for n, m in ((a, b), (b, a))}


def test_twin_nets_balanced(so):
    """The halves are electrically identical (as the StrongARM's, tests/test_latch_layout.py):
    each twin's C to ground and to every other net within 2 % of its mirror's, or 20 aF (the
    StrongARM's 10 aF less the one residual: inp-clkb 7.5 against inn-clkb 22.7 aF, the quad's
    gate tracks at two heights under the clock inverter). A 4 % fp/fn C imbalance (the
    channel before the crossing box) gave -5 mV of extracted systematic offset."""
    from signlatchport.checks import pex
    cap: dict[frozenset, float] = {}
    for a, b, v in pex._caps(so["pex"].read_text()):
        cap[frozenset((a, b))] = cap.get(frozenset((a, b)), 0.0) + v
    nets = {n for k in cap for n in k}
    bad = []
    for a, b in TWINS:
        for k in sorted(nets - {a, b}):
            ca, cb = cap.get(frozenset((a, k)), 0.0), cap.get(frozenset((b, SWAP.get(k, k))), 0.0)
            if abs(ca - cb) > max(0.02 * max(ca, cb), 0.02e-15):
                bad.append(f"{a}-{k} {ca * 1e15:.4f} fF vs {b}-{SWAP.get(k, k)} {cb * 1e15:.4f} fF")
    assert not bad, "twin parasitics differ: " + "; ".join(bad)


# ---- extracted benches -------------------------------------------------------------------
@pytest.fixture(scope="module")
def ext_rows(so):
    ks = tuple(k for k in specmod.CORNERS if any(k in ln.corners for ln in lines("extracted")
                                                  if ln.measure in SIM))
    return latch.run_benches("extracted", so["pex"], corners=ks, runs=40, jobs=default_jobs(),
                             short=True, comp=COMP, params=COMP.params, out=OUT / "ext",
                             plots=False)


def test_extracted_rows_meet_spec(ext_rows):
    checked, msgs = check_rows(ext_rows, "extracted", SIM)
    assert checked == sum(len(ln.corners) for ln in lines("extracted") if ln.measure in SIM)
    assert not [m for m in msgs if m.startswith(("new failure", "unmet row"))], "\n".join(msgs)


# ---- parameters, generic tools -----------------------------------------------------------
def test_bad_params_name_the_field():
    with pytest.raises(DescriptionError, match=r"DoubleTailParams\.w_r"):
        DoubleTailParams(w_r=0.2)
    with pytest.raises(DescriptionError, match=r"DoubleTailParams\.lp_model"):
        DoubleTailParams(lp_model="pfet_99")
    with pytest.raises(ValueError, match=r"DoubleTailParams\.r_model.*NMOS"):
        DoubleTailParams(r_model="pfet_01v8")


def test_schematic_and_drawn_agree():
    """The drawn netlist holds the schematic's W per device (halves and fingers summed)."""
    sch = {d.name: d for d in doubletail(SIZED, layout=False).devices}
    drawn = [d for d in doubletail(SIZED).devices if not d.dummy]
    tot: dict[str, float] = {}
    for d in drawn:
        base = re.sub(r"_[AB]$", "", d.name)
        tot[base] = tot.get(base, 0.0) + d.w
    assert set(tot) == set(sch)
    for n, d in sch.items():
        assert abs(tot[n] - d.w) < 1e-6, (n, tot[n], d.w)


def test_sweep_is_generic(tmp_path):
    """sim/latch_sweep.py runs any Comparator: the double-tail's supply split adds up."""
    from signlatchport.sim import latch_sweep as S
    res = S.run_sweep(COMP, [COMP.params], ["tt"], S._cond(None), "t", 1)
    (_, _, m), = res
    assert not isinstance(m, str), m
    parts = sum(m[f"e_i{g}_p10"] for g in S.groups(COMP))
    assert 0 < parts < m["e_isup_p10"]
    assert m["d_p10"] > 0 and m["reset"] < 50


def test_vcm_sweep_is_generic(tmp_path):
    """sim/info.vcm_sweep on the double-tail (two points, tt, 3 Monte Carlo runs): a delay,
    an energy and an offset row per point, the delay lower at the higher common mode."""
    from signlatchport.sim import info
    rows, raw = info.vcm_sweep(COMP, "schematic", None, default_jobs(), vcms=(0.65, 1.0),
                               corners=("tt",), runs=3, out=tmp_path)
    got = {(r.measure, r.corner) for r in rows}
    for v in ("0.65", "1"):
        for m in ("delay_10mV", "energy", "offset_sigma"):
            assert (f"{m}_vcm{v}", "tt") in got, (m, v, sorted(got))
    d = raw["corners"]["tt"]["delay_ps"]
    assert d[0] > d[1] > 0


VA_DELAY_30_REL = 0.08   # measured 7.2 %: the double-tail's delay against ln(1 + vfs/dv) is
#                          convex (the integration phase), the reused law is a straight line in
#                          it; the StrongARM's own model meets 5 % (tests/test_handover.py)


def test_verilog_a_model_matches_transistors(tmp_path):
    """The reused StrongARM Verilog-A model with the double-tail's own calibrated values
    (hdl/va_values.json, `make va-cal`) against the double-tail's transistor netlist on the
    same delay bench: within 3 % at the calibration points 10 and 300 mV (as
    tests/test_handover.py), VA_DELAY_30_REL at 30 mV (not a calibration point)."""
    from signlatchport import blocks, views
    from signlatchport.handover import benches
    assert views.va_values("doubletail"), "no calibrated values for doubletail: run make va-cal"
    tr, va = benches.comparator_delays(blocks.BLOCKS["doubletail"], tmp_path, default_jobs())
    for dv in (0.01, 0.3):
        assert abs(va[dv] / tr[dv] - 1) <= 0.03, (dv, va[dv], tr[dv])
    assert abs(va[0.03] / tr[0.03] - 1) <= VA_DELAY_30_REL, (va[0.03], tr[0.03])
    assert va[0.01] > va[0.03] > va[0.3]
