"""Sample-and-hold benches (issue 5): run every bench over tt/ss/ff at schematic level and check
each row against the spec file and the hand-analysis predictions. Needs ngspice and PDK_ROOT
(fails loudly without them). Runtime: a few minutes on 2 cores."""
import os

import pytest

from signlatchport import spec as specmod
from signlatchport.cells.bootstrap_sh import ShParams, bootstrap_sh_netlist
from signlatchport.sim import measures_sh as ms
from signlatchport.sim import sh

MEASURES = {"ron_variation": "%", "ron_mean": "ohm", "sfdr": "dB", "sndr": "dB", "snr_ktc": "dB",
            "snr_noiseless": "dB", "ktc_noise": "uV", "droop": "mV", "pedestal": "mV",
            "feedthrough": "dB", "bandwidth": "MHz"}


@pytest.fixture(scope="module")
def rows():
    sp = specmod.load()
    jobs = int(os.environ.get("SH_JOBS", os.cpu_count() or 2))
    r, _ = sh.run(sh.schematic_netlist(), "schematic", list(specmod.CORNERS), jobs, sp, plots=False,
                  tag="_test")
    return r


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
    sp = specmod.load()
    checked = 0
    for r in rows:
        try:
            ln = sp.line(r.block, r.measure, r.view)
        except KeyError:
            continue
        if r.corner in ln.corners:
            assert r.unit == ln.unit
            assert ln.passes(r.value), f"{r.measure} {r.corner} = {r.value:.3g} {r.unit} " \
                                       f"fails {ln.bound} {ln.limit}"
            checked += 1
    assert checked >= 2 * len(specmod.CORNERS)  # ron_variation and sfdr at least


def test_rows_agree_with_hand_analysis(rows):
    from signlatchport.analysis import predict  # written by the hand-analysis helper
    pred = predict.predictions(ShParams())
    bad = []
    for r in rows:
        key = r.measure if r.corner == "tt" else f"{r.measure}@{r.corner}"
        if key not in pred:
            continue
        p, unit, factor = pred[key]
        assert unit == r.unit, f"{key}: prediction in {unit}, row in {r.unit}"
        if not predict.agrees(key, p, factor, r.value):
            bad.append(f"{key}: simulated {r.value:.4g} vs predicted {p:.4g} {unit} (factor {factor})")
    assert not bad, "disagreement with hand analysis:\n" + "\n".join(bad)
