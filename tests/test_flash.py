"""flash3 (issue 17): the tile's netlist, its layout sign-off (DRC, LVS, rings, antenna on the
whole tile), the pure measures with planted errors, the transition-point bench at tt (CI's
short form: nominal tt only; `make` runs tt/ss/ff, the Monte Carlo and the transient benches),
and the Verilog-A model against the transistor tile's codes."""
from __future__ import annotations

import numpy as np
import pytest

from signlatchport import spec as specmod
from signlatchport.cells.flash3 import N_COMP, SHIPPED, code_of, flash3
from signlatchport.cells.strongarm import strongarm
from signlatchport.sim import flash, measures_flash as MF

SPEC = specmod.load()


def test_encoder_equations_give_the_count_of_ones():
    """Seed 002's equations on every bubble-free thermometer code give its count of ones."""
    for n in range(8):
        assert code_of([k < n for k in range(N_COMP)]) == n


def test_tile_netlist():
    c = flash3(layout=False)
    assert [q.name for q in c.pins] == ["vin", "vrefh", "vrefl", "clk", "b2", "b1", "b0", "vdd", "vss"]
    # seven instances of the latch's own schematic form (nothing copied), inn on its filter node
    lat = strongarm(SHIPPED.latch, layout=False)
    assert len(c.placements) == N_COMP
    for k, pl in enumerate(c.placements, 1):
        assert pl.cell.devices == lat.devices and pl.connections["inp"] == "vin"
        assert pl.connections["inn"] == f"vi{k}"
    rl = [d for d in c.devices if d.name.startswith("RL") and not d.dummy]
    assert len(rl) == 8 and len({(d.w, d.l) for d in rl}) == 1
    assert [d.name for d in c.devices if d.dummy] == ["RLD_L", "RLD_R"]
    assert SHIPPED.r_segment() == pytest.approx(1000, rel=0.01)


def test_measures_and_their_planted_errors():
    c = flash.conditions()
    ti = MF.ideal_transitions(c.vrefl, c.vrefh)
    assert np.allclose(ti, [0.675, 0.75, 0.825, 0.9, 0.975, 1.05, 1.125])
    assert MF.worst(MF.dnl(ti, c.lsb)) < 1e-9 and MF.worst(MF.inl(ti, c.vrefl, c.vrefh)) < 1e-9
    bad = ti.copy()
    bad[3] += 0.5 * c.lsb                                # T(4) half an LSB late
    assert MF.dnl(bad, c.lsb)[2] == pytest.approx(0.5) and MF.dnl(bad, c.lsb)[3] == pytest.approx(-0.5)
    assert MF.inl(bad, c.vrefl, c.vrefh)[3] == pytest.approx(0.5)
    assert MF.ramp_check(np.repeat(np.arange(8), 4))[0]
    assert not MF.ramp_check(np.repeat([0, 1, 2, 4, 5, 6, 7], 4))[0]      # missing code
    assert not MF.ramp_check(np.array([0, 1, 2, 3, 2, 3, 4, 5, 6, 7]))[0]  # returning code
    assert MF.percentile_abs(np.linspace(0, 1, 101), 99) == pytest.approx(0.99)


def test_layout_is_drawn_around_the_latch_cell():
    """The floorplan comes from the latch cell's boundary: seven latches on one pitch, at least
    LATCH_GAP apart (wider where a tap filter under a latch needs it: layout/flash3.py)."""
    from signlatchport.layout.flash3 import LATCH_GAP
    c = flash3()
    lat = [pl for pl in c.placements if pl.connections]
    w = lat[0].cell.boundary[2] - lat[0].cell.boundary[0]
    assert len(lat) == N_COMP
    pitch = np.diff([pl.x for pl in lat])
    assert np.allclose(pitch, pitch[0]) and pitch[0] >= w + LATCH_GAP - 1e-9, (pitch, w)
    a = (c.boundary[2] - c.boundary[0]) * (c.boundary[3] - c.boundary[1])
    assert SPEC.line("flash3", "area", "extracted").passes(a), a


def test_signoff_whole_tile(signoff, tmp_path):
    from signlatchport.checks import antenna, drc, rings
    s = signoff("flash3")
    assert drc.total(s["kl"]) == 0, s["kl"]
    assert drc.total(s["mg"]) == 0, s["mg"]
    assert s["lvs"].match, (s["lvs"].final, s["lvs"].device_table)
    r = rings.ring_check(s["gds"], "flash3", tmp_path / "rings")
    assert r.violations == 0, r.summary()
    assert antenna.magic_antenna(s["gds"], "flash3", tmp_path / "antenna").count == 0


@pytest.fixture(scope="module")
def tp_tt(sim_jobs, tmp_path_factory):
    return flash.run_benches("schematic", corners=("tt",), only=("tp",), jobs=sim_jobs,
                             out=tmp_path_factory.mktemp("flash_tp"), record=False)


@pytest.mark.parametrize("measure", ["dnl_max", "inl_max"])
def test_transition_points_tt_meet_spec(tp_tt, measure):
    row = next(r for r in tp_tt if r.measure == measure and r.corner == "tt")
    assert SPEC.line("flash3", measure, "schematic").passes(row.value), row
    t = [next(r.value for r in tp_tt if r.measure == f"t{k}") for k in range(1, N_COMP + 1)]
    assert np.all(np.diff(t) > 0)   # monotonic: no missing code


def test_va_model_codes_equal_the_transistor_tile(tmp_path):
    """The committed Verilog-A model and the transistor tile read the same code on every step
    of the mid-code staircase at 250 MHz (tt)."""
    from signlatchport import views
    from signlatchport.handover import tools
    c = flash.conditions()
    run = flash.steps_run(c, "va", c.period, flash.FMAX_CYCLES)
    cell = flash3(layout=False)
    dut = flash.write_dut(cell, tmp_path / "tr" / "flash3.spice")
    d_tr = flash.tran_deck(c, "tt", dut, cell, tmp_path / "tr", [run])
    wrap = tmp_path / "va" / "flash3.spice"
    wrap.parent.mkdir(parents=True)
    wrap.write_text(views.va_wrapper(cell, "flash3_va"))
    tools.load_all_va(wrap.parent)
    d_va = flash.tran_deck(c, "tt", wrap, cell, tmp_path / "va", [run])
    flash.run_many([d_tr, d_va], jobs=2, progress=False)
    for d in (d_tr, d_va):
        ok, what = flash.steps_ok(flash.read_wrdata(d.parent / "va.txt"), c, run)
        assert ok, (d, what)
