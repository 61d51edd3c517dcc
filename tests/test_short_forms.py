"""Shorter benches give the same figures (issue 18): each faster form is run here beside the
form it replaced, on the same seed, and must agree within the stated tolerance.

- Offset Monte Carlo with the clock edge at EARLY_EDGE (0.4 ns) instead of T/2: every offset
  within one bisection step (RESOLUTION, 0.08 mV).
- Noise decisions with the clock edge at EARLY_EDGE: the same seeded samples relative to the
  edge; the count of outp-high decisions per input level within 1 of 6.
- S/H FFT at 50 ps max step (CI's sh.run short=True) against 10 ps (`make sim`), tt: SFDR and
  noiseless SNDR within 0.3 dB.
"""
from __future__ import annotations

import numpy as np
import pytest

from signlatchport.cells.strongarm import SIZED
from signlatchport.sim import latch
from signlatchport.sim.ngspice import run_many


@pytest.fixture(scope="module")
def dut(tmp_path_factory):
    return latch.write_dut(SIZED, tmp_path_factory.mktemp("short") / "strongarm.spice")


def test_mc_early_edge_same_offsets(tmp_path, dut, sim_jobs):
    c = latch.conditions()
    decks = [latch.offset_decks(c, "tt", dut, 6, 1, tmp_path / name, tclk0=t0)[0]
             for name, t0 in (("half_period", c.period / 2), ("early", latch.EARLY_EDGE))]
    a, b = (latch.mc_offsets(r, str(d)) for r, d in
            zip(run_many(decks, sim_jobs, progress=False), decks))
    assert a.size == b.size == 6
    assert np.abs(a - b).max() <= latch.RESOLUTION, (a, b)


def _noise_deck(c, dut, d, edge, levels, ncyc, na, nt):
    decs = latch.noise_pwl(c, levels, ncyc, na, nt, 1, "tt", edge)
    return latch.render("latch_noise.cir.j2", d / "noise.cir", decisions=decs, ncyc=ncyc,
                        gamma=1.0, noise_na=na, noise_nt=nt, noise_lead=latch.NOISE_LEAD,
                        tstop=edge + c.period / 2 - c.trise,
                        **latch._base(c, "tt", dut, 1, nt, tclk0=edge))


def test_noise_early_edge_same_decisions(tmp_path, dut, sim_jobs):
    c = latch.conditions()
    nt, na, ncyc = 9.7e-12, 1e-3, 6        # na: the tt input pair's 4kT/gm per sample, ~1 mV
    levels = latch.noise_levels(0.4e-3)    # about the measured input-referred sigma
    a = latch.noise_pwl(c, levels, ncyc, na, nt, 1, "tt")
    b = latch.noise_pwl(c, levels, ncyc, na, nt, 1, "tt", latch.EARLY_EDGE)
    val = lambda s: [float(x) for x in s.split()[1::2]]
    assert all(val(x["p"]) == val(y["p"]) for x, y in zip(a, b))   # same samples, shifted
    decks = [_noise_deck(c, dut, tmp_path / name, edge, levels, ncyc, na, nt)
             for name, edge in (("half_period", c.period / 2), ("early", latch.EARLY_EDGE))]
    ra, rb = run_many(decks, sim_jobs, progress=False)
    for i in range(len(levels)):
        oa = latch.decisions(ra, i, ncyc, c.vdd, str(decks[0]))[0]
        ob = latch.decisions(rb, i, ncyc, c.vdd, str(decks[1]))[0]
        assert abs(oa - ob) <= 1, f"level {levels[i] * 1e3:.2f} mV: {oa} vs {ob} of {ncyc}"


def test_sh_fft_50ps_step_same_sfdr(tmp_path, sim_jobs):
    """The S/H FFT deck at the 50 ps max step CI uses (sh.run short=True) against the 10 ps of
    `make sim`, schematic at tt: SFDR and noiseless SNDR within 0.3 dB, every held sample
    within 0.5 mV (an LSB of 8 bits over 1.2 V is 4.7 mV)."""
    from signlatchport import spec as specmod
    from signlatchport.sim import measures_sh as ms, sh
    b = sh.Bench.from_spec(specmod.load())
    net = sh.schematic_netlist(name="bootstrap_sh_short.spice")
    p = sh.deck_params(b, net, "tt", specmod.CORNERS["tt"], "schematic")
    decks = [sh.render("fft", b, dict(p, tstep=ts), tmp_path / f"fft_{ts * 1e12:g}ps")
             for ts in (b.tstep, sh.TSTEP_FFT_EXTRACTED)]
    full, short = ([r[f"s{i}"] for i in range(b.nfft)]
                   for r in run_many(decks, sim_jobs, progress=False))
    fa, fb = ms.fft_metrics(np.array(full), b.sig_bin), ms.fft_metrics(np.array(short), b.sig_bin)
    assert abs(fa["sfdr"] - fb["sfdr"]) <= 0.3, (fa, fb)
    assert abs(fa["sndr"] - fb["sndr"]) <= 0.3, (fa, fb)
    assert np.abs(np.array(full) - np.array(short)).max() <= 0.5e-3
