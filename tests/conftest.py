"""Fixtures shared by the test files. `signoff(block)` gives a block's views (GDS, SPICE, LEF)
and its DRC (KLayout, Magic), LVS and RC extraction, made once per test session whichever
file asks first (issue 18: test_extracted, test_latch_layout and test_sh_layout had each
generated and extracted the same cells). `sim_jobs` is the ngspice process count ($SIM_JOBS,
set by the Makefile from J; else the cores this process may use)."""
from __future__ import annotations

import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from signlatchport.results import BUILD
from signlatchport.sim.ngspice import default_jobs

SIGNOFF = BUILD / "test_signoff"


def _cell(block: str):
    if block == "strongarm":
        from signlatchport.cells.strongarm import SIZED, strongarm
        return strongarm(SIZED)
    if block == "doubletail":
        from signlatchport.cells.doubletail import SIZED, doubletail
        return doubletail(SIZED)
    if block == "bootstrap_sh":
        from signlatchport.cells.bootstrap_sh import bootstrap_sh
        return bootstrap_sh()
    if block == "flash3":
        from signlatchport.cells.flash3 import flash3
        return flash3()
    raise KeyError(f"signoff: unknown block '{block}' (known: strongarm, doubletail, bootstrap_sh, flash3)")


def sign_off(cell, out: Path, jobs: int) -> dict:
    """Views of `cell` in out/, then KLayout DRC, Magic DRC, LVS and Magic RC extraction as
    parallel tool runs: dict cell, gds, spice, lef, kl, mg, lvs, pex (reduced netlist)."""
    from signlatchport.cells import generate
    from signlatchport.checks import drc, lvs, pex
    paths = {p.suffix: p for p in generate(cell, out)}
    g, s, name = paths[".gds"], paths[".spice"], cell.name
    with ThreadPoolExecutor(max(1, min(4, jobs))) as ex:
        futs = {"kl": ex.submit(drc.klayout_drc, g, name, out / "drc_klayout"),
                "mg": ex.submit(drc.magic_drc, g, name, out / "drc_magic"),
                "lvs": ex.submit(lvs.lvs, g, s, name, out / "lvs"),
                "pex": ex.submit(pex.magic_pex, g, name, out / "pex", s)}
        res = {k: f.result() for k, f in futs.items()}
    return dict(cell=cell, gds=g, spice=s, lef=paths[".lef"], **res)


class SignOff:
    """block -> sign_off result, computed on first use, once per session (thread-safe)."""

    def __init__(self, out: Path, jobs: int):
        self.out, self.jobs, self._done = out, jobs, {}
        self._lock = threading.Lock()
        self._locks: dict[str, threading.Lock] = {}

    def __call__(self, block: str) -> dict:
        with self._lock:
            lock = self._locks.setdefault(block, threading.Lock())
        with lock:
            if block not in self._done:
                self._done[block] = sign_off(_cell(block), self.out / block, self.jobs)
            return self._done[block]


@pytest.fixture(scope="session")
def sim_jobs() -> int:
    return default_jobs()


@pytest.fixture(scope="session")
def signoff(sim_jobs) -> SignOff:
    return SignOff(SIGNOFF, sim_jobs)
