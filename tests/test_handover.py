"""Hand-over views: the xschem benches netlist the committed symbols and simulate like our
own decks; the committed Verilog-A models (defaults calibrated by `make va-cal`) agree with the
transistor netlists (tt, 27 C).

Tolerances (agreement, not spec limits; the spec's limits apply to the transistor views):
  xschem bench vs python deck on the same committed view: delay within XS_DELAY_PS, Ron
  within XS_RON_REL (same stimulus, so only netlisting differences could show).
  Verilog-A vs transistor: delay at the calibration points 10 mV and 300 mV within
  VA_DELAY_REL; at 30 mV (not used by the calibration) within VA_DELAY_30_REL; offset (one
  mismatch draw, vos set from it) within VA_OFFSET_MV; Ron over 0..1.2 V within VA_RON_REL.
A failure of the Verilog-A checks after a sizing change means: run `make va-cal`.
"""
from __future__ import annotations

import pytest

from signlatchport import views
from signlatchport.handover import benches, tools
from signlatchport.pdk import tool
from signlatchport.sim.ngspice import default_jobs

XS_DELAY_PS = 1.0
XS_RON_REL = 0.001
VA_DELAY_REL = 0.03
VA_DELAY_30_REL = 0.05
VA_OFFSET_MV = 0.1
VA_RON_REL = 0.02


def test_tools_present():
    """openvaf, xschem and ngspice are required: a missing one fails here, never skips."""
    for t in ("openvaf", "xschem", "ngspice"):
        assert tool(t)


@pytest.fixture(scope="module")
def cmp() -> benches.Comparison:
    return benches.compare(jobs=default_jobs())


def test_va_compiles():
    for cell, m in tools.va_modules().items():
        assert tools.compile_va(m, src=tools.VIEWS / cell / f"{m}.va").stat().st_size > 0


def test_va_defaults_are_calibrated():
    """The shipped models carry fitted values, not the generic start values."""
    la, sw = views.va_defaults("strongarm_va"), views.va_defaults("bootstrap_sw_va")
    assert (la["t0"], la["tau"]) != (100e-12, 20e-12)
    assert sw["chold"] > 0 and sw["ron0"] != 100


def test_xschem_bench_matches_python_deck(cmp):
    for dv in (0.01, 0.3):
        assert abs(cmp.xs_tr_delay_ps[dv] - cmp.view_delay_ps[dv]) <= XS_DELAY_PS, dv
    idx = [list(cmp.vin_v).index(v) for v in (0.0, 0.6, 1.2)]
    for i, x in zip(idx, cmp.xs_tr_ron_ohm):
        assert abs(x / cmp.view_ron_ohm[i] - 1) <= XS_RON_REL


def test_xschem_bench_runs_va_model(cmp):
    for dv in (0.01, 0.3):
        assert abs(cmp.xs_va_delay_ps[dv] / cmp.va_delay_ps[dv] - 1) <= 0.01


def test_va_delay(cmp):
    for dv in (0.01, 0.3):
        assert abs(cmp.va_delay_ps[dv] / cmp.tr_delay_ps[dv] - 1) <= VA_DELAY_REL, dv
    assert abs(cmp.va_delay_ps[0.03] / cmp.tr_delay_ps[0.03] - 1) <= VA_DELAY_30_REL
    assert cmp.va_delay_ps[0.01] > cmp.va_delay_ps[0.03] > cmp.va_delay_ps[0.3]


def test_va_offset(cmp):
    assert abs(cmp.va_offset_mv - cmp.tr_offset_mv) <= VA_OFFSET_MV


def test_va_ron(cmp):
    rel = abs(cmp.va_ron_ohm / cmp.tr_ron_ohm - 1)
    assert rel.max() <= VA_RON_REL, rel
