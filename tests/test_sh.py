"""Sample-and-hold benches (issue 5): run every bench over tt/ss/ff at schematic level and check
each row against the spec file and the hand-analysis predictions. Needs ngspice and PDK_ROOT
(fails loudly without them). Runtime: a few minutes on 2 cores."""
import numpy as np
import pytest

from signlatchport import spec as specmod
from signlatchport.cells.bootstrap_sh import ShParams, bootstrap_sh_netlist
from signlatchport.sim import measures_sh as ms
from signlatchport.sim import sh
from signlatchport.sim.ngspice import default_jobs

MEASURES = {"ron_variation": "%", "ron_mean": "ohm", "sfdr": "dB", "sfdr_50ohm": "dB", "sndr": "dB",
            "snr_ktc": "dB", "snr_noiseless": "dB", "ktc_noise": "uV", "droop": "mV",
            "pedestal": "mV", "hold_feedthrough": "dB", "bandwidth": "MHz"}


@pytest.fixture(scope="module")
def rows():
    sp = specmod.load()
    jobs = default_jobs()
    # CI's short form: FFT decks at 50 ps max step (tests/test_short_forms.py keeps the check)
    r, _ = sh.run(sh.schematic_netlist(), "schematic", list(specmod.CORNERS), jobs, sp, plots=False,
                  tag="_test", short=True)
    return r


@pytest.fixture(scope="module")
def stress():
    jobs = default_jobs()
    cell = bootstrap_sh_netlist(ShParams())
    return cell, sh.run_stress(cell, sh.schematic_netlist(name="bootstrap_sh_test.spice"),
                               list(specmod.CORNERS), jobs, tag="_test")


def test_no_device_pair_beyond_its_rating(stress):
    """Largest |V| across every gate/drain/source/body pair over full-scale sine tracking and
    holding, all corners, stays inside the kit rating of the device flavour (models.py)."""
    from signlatchport.models import model
    cell, st = stress
    bad = []
    for d in cell.devices:
        vmax = model(d.model).max_vgs
        for c in st:
            for pair, v in st[c][d.name].items():
                if v > vmax:
                    bad.append(f"{d.name} ({d.model}) {pair} = {v:.2f} V at {c} > {vmax} V")
    assert not bad, "\n".join(bad)


def test_thick_or_native_only_where_two_vdd_is_seen(stress):
    """A core (1.8 V) device must never see 2 x vdd on a pair; the 1.8 V nominal rating holds."""
    cell, st = stress
    vdd = specmod.load().cond("sh")["vdd_v"]
    for d in cell.devices:
        if "01v8" in d.model:
            worst = max(v for c in st for v in st[c][d.name].values())
            assert worst < min(1.8, 2 * vdd), f"{d.name}: {worst:.2f} V on a core device"


def test_cell_has_only_kit_devices_and_fixed_pins():
    c = bootstrap_sh_netlist(ShParams())
    assert [p.name for p in c.pins] == ["vin", "vout", "clk", "vdd", "vss"]
    assert all(d.model.startswith("sky130_fd_pr__") for d in c.devices)
    assert {d.name for d in c.devices} >= {"MS", "CB", "CH", "MG1", "MB3"}


def test_fft_measures_on_a_pure_sine():
    import numpy as np
    n, k = 64, 31
    x = 0.6 + 0.5 * np.sin(2 * np.pi * k * np.arange(n) / n) + 1e-4 * np.cos(2 * np.pi * 2 * k * np.arange(n) / n)
    f = ms.fft_metrics(x, k)
    assert f["sfdr"] == pytest.approx(20 * np.log10(0.5 / 1e-4), abs=0.01)


def test_every_measure_present_all_corners(rows):
    got = {(r.measure, r.corner): r for r in rows}
    for m, unit in MEASURES.items():
        for c in specmod.CORNERS:
            assert (m, c) in got, f"missing {m} at {c}"
            assert got[(m, c)].unit == unit


def test_rows_meet_spec(rows):
    """Every schematic S/H line at every corner passes, except the rows of spec/unmet.toml
    (block sh, view schematic), which must fail."""
    from signlatchport import unmet
    sp = specmod.load()
    checked, failures, detail = 0, set(), []
    for r in rows:
        try:
            ln = sp.line(r.block, r.measure, r.view)
        except KeyError:
            continue
        if r.corner in ln.corners:
            assert r.unit == ln.unit
            if not ln.passes(r.value):
                failures.add(("spec", r.measure, r.corner, "schematic"))
                detail.append(f"{r.measure} {r.corner} = {r.value:.3g} {r.unit} fails "
                              f"{ln.bound} {ln.limit}")
            checked += 1
    msgs = unmet.check(failures, {"spec"}, "schematic", "sh")
    assert not msgs, "\n".join(msgs + detail)
    # ron_variation, sfdr, sfdr_50ohm and hold_feedthrough at least
    assert checked >= 4 * len(specmod.CORNERS)


# Measures the hand analysis (signlatchport/analysis/sh.py, not owned here) does not model the
# way the bench measures them; reported to the analysis owner and checked below against the
# spec and against the bench's own other measures instead:
#   sfdr: the prediction is a 75 dB placeholder cap (predict.SFDR_CAP_DB), not a model of HD2;
#   sndr: predicted noiseless, the row includes the injected kT/C noise;
#   snr_ktc: predicted from sqrt(kT/C); the bench injects the .noise rms, which BSIM4 gives
#     ~0.8 x sqrt(kT/C) (ktc_noise row), so SNR is ~2 dB higher, +-1 dB from one 64-point record;
#   sfdr_50ohm: the model has no source resistance (the same 75 dB placeholder);
#   hold_feedthrough: the single switch's Cds_off is taken as 10 % of Cgd (rough); with the T
#     pair the settled feed-through is the wiring's only and the bench reads MSO's droop over
#     its 0.8 ns window (hand leakage per um 3 to 5x low at ff): checked against the droop row;
#   ron_variation: predicted floor 2 % x 3 for an ideal body follower, simulated 7-9 %.
MODEL_GAPS = {"sfdr", "sfdr_50ohm", "sndr", "snr_ktc", "hold_feedthrough", "ron_variation"}


def test_gap_measures_consistent_with_bench(rows):
    """For MODEL_GAPS: SNR with kT/C matches the injected noise, SNDR is bounded by SFDR and
    SNR, the hold feed-through is no more than the droop the bench measures over the same
    window plus 6 dB with the T pair (mid at vss: what remains after the vin move is leakage),
    no worse than the hand estimate (Cds_off / Chold) with the single switch."""
    import math
    from signlatchport.analysis import predict
    pred = predict.predictions(ShParams())
    got = {(r.measure, r.corner): r.value for r in rows}
    amp = sh.Bench().amp
    for c in specmod.CORNERS:
        vn = got[("ktc_noise", c)] * 1e-6
        snr_expected = 10 * math.log10(amp ** 2 / 2 / vn ** 2)
        # One 64-point record: noise-power estimate sigma ~ sqrt(2/62) = 0.8 dB (3 sigma 2.5 dB)
        # against the set rms; the noise is sampled from linearly interpolated 1 ns points.
        d = got[("snr_ktc", c)] - snr_expected
        assert -2.5 <= d <= 3.0 + 2.5, (c, got[("snr_ktc", c)], snr_expected)
        # The noise record is seeded: an ideal sampler of the same sine plus the injected noise
        # at the sampling instants gives the SNR the transistor bench must reproduce (the switch
        # adds its own distortion floor and RC smoothing of the noise: within 1 dB;
        # measured 0.1 to 0.4 dB).
        b = sh.Bench()
        t = np.array(sh.sample_times(b)) - b.read_frac * b.T / 2
        ideal = b.vcm + b.amp * np.sin(2 * np.pi * b.fin * t) + sh.ktc_at_samples(b, vn)
        snr_ideal = ms.fft_metrics(ideal, b.sig_bin)["snr"]
        assert abs(got[("snr_ktc", c)] - snr_ideal) <= 1.0, (c, got[("snr_ktc", c)], snr_ideal)
        bound = -10 * math.log10(10 ** (-got[("sfdr", c)] / 10) + 10 ** (-got[("snr_ktc", c)] / 10))
        assert got[("sndr", c)] <= bound + 3.0 and got[("sndr", c)] >= bound - 6.0, (c, bound)
        if ShParams().t_switch:   # mid at vss in hold: what the window reads is leakage
            window = b.ft_pre + b.ft_ramp + b.ft_post
            droop_v = got[("droop", c)] * 1e-3 * window / (b.T / 2)
            bound = 20 * math.log10(max(droop_v, 1e-9) / (b.vmax - b.vmin)) + 6.0
        else:                     # single switch: no worse than the hand estimate (Cds_off)
            bound = pred["hold_feedthrough" + ("" if c == "tt" else f"@{c}")][0]
        assert got[("hold_feedthrough", c)] <= max(bound, -120.0), \
            (c, got[("hold_feedthrough", c)], bound)


def test_rows_agree_with_hand_analysis(rows):
    from signlatchport.analysis import predict  # written by the hand-analysis helper
    pred = predict.predictions(ShParams())
    bad = []
    for r in rows:
        key = r.measure if r.corner == "tt" else f"{r.measure}@{r.corner}"
        if key not in pred or r.measure in MODEL_GAPS:
            continue
        p, unit, factor = pred[key]
        assert unit == r.unit, f"{key}: prediction in {unit}, row in {r.unit}"
        if not predict.agrees(key, p, factor, r.value):
            bad.append(f"{key}: simulated {r.value:.4g} vs predicted {p:.4g} {unit} (factor {factor})")
    assert not bad, "disagreement with hand analysis:\n" + "\n".join(bad)
