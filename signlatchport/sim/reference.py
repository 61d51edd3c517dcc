"""The reference design (seed 001) at its own conditions, schematic and extracted, so the
flow can be checked against the seed's figures (153 / 287 ps, 32.2 / 58.4 uW).

python -m signlatchport.sim.reference [-j N]

Design: the comparator's ref_params (cells/strongarm.SEED001: the seed's widths, the port's
device flavours), drawn by the same layout generator, extracted by the same Magic RC flow.
Conditions (seed 001 text): 1.8 V supply, 500 MHz clock with 10 ps to 50 % (a 20 ps linear
ramp), inputs 1.01 V and 1.00 V; the load is not stated: the spec's 5 fF per output.
Measures (sim/measures.py, latch transient deck): delay = clock 50 % to the winning output
50 % in the third cycle (the seed calls it "rise time ... time until 0.5 Vdd"), power = vdd
supply power averaged over periods 2 and 3. Rows: build/results/latch_reference.json,
measures ref18_delay_10mV and ref18_power (information: compared, never pass marks).
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .. import results
from ..checks import lvs as lvsmod
from ..checks.pex import magic_pex
from ..writers import gds, spice
from . import latch as L
from .ngspice import run_many

OUT = L.ROOT / "build" / "reference"
VDD, FCLK, VIN_P, VIN_N, T50 = 1.8, 500e6, 1.01, 1.00, 10e-12   # seed 001
CMD = "python -m signlatchport.sim.reference"


def conditions() -> L.Cond:
    c = L.conditions()
    # 10 ps to 50 % of a linear ramp = 20 ps 0-100 % = 16 ps 10-90 %
    return L.Cond(VDD, FCLK, (VIN_P + VIN_N) / 2, c.cload, 0.8 * 2 * T50, c.rsource, c.csource,
                  VIN_P - VIN_N)


def extracted(comp: L.Comparator, out: Path) -> tuple[Path, Path, dict]:
    """Draw the reference design, LVS it (netgen) and extract it; (schematic, pex, area)."""
    cell = comp.factory(comp.ref_params)           # drawn form (layout=True)
    d = out / "layout"
    d.mkdir(parents=True, exist_ok=True)
    g, sp = d / f"{cell.name}.gds", d / f"{cell.name}.spice"
    gds.write(cell, g)
    spice.write(cell, sp)
    r = lvsmod.lvs(g, sp, cell.name, d / "lvs")
    if not r.match:
        raise RuntimeError(f"reference layout LVS failed: {r.final.splitlines()[0]} ({r.report})")
    pex = magic_pex(g, cell.name, d / "pex", sp)
    x0, y0, x1, y1 = cell.boundary
    return sp, pex, {"w": x1 - x0, "h": y1 - y0}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signlatchport.sim.reference")
    ap.add_argument("--block", default="latch", choices=sorted(L.COMPARATORS))
    ap.add_argument("-j", "--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    comp = L.COMPARATORS[a.block]
    if comp.ref_params is None:
        ap.error(f"{a.block}: no reference design (Comparator.ref_params)")
    t0 = time.time()
    c = conditions()
    sch = comp.write(OUT / "schematic" / f"{comp.cell().name}.spice", comp.ref_params)
    _, pex, size = extracted(comp, OUT)
    runs = [dict(name="ref", vd=c.vd, tstop=3 * c.period, rsrc=L.IDEAL_R, csrc=L.TINY_C, hold=False)]
    decks = {v: L.render("latch_tran.cir.j2", OUT / v / "tran.cir", runs=runs,
                         **L._base(c, "tt", n, 1, comp=comp))
             for v, n in (("schematic", sch), ("extracted", pex))}
    run_many(list(decks.values()), jobs=a.jobs, progress=False)
    rows = []
    for view, d in decks.items():
        m = L.measure_ref(d.parent, c)
        note = (f"seed-001 design (SEED001 sizes, drawn {size['w']:.2f} x {size['h']:.2f} um) at "
                f"{VDD} V, {FCLK / 1e6:g} MHz, {VIN_P}/{VIN_N} V inputs, 10 ps to 50 %, "
                f"{c.cload * 1e15:g} fF loads: compare only")
        rows += [results.Row(comp.block, "ref18_delay_10mV", "tt", 27.0, view,
                             m["ref_delay_10mV"] * 1e12, "ps", CMD, note=note),
                 results.Row(comp.block, "ref18_power", "tt", 27.0, view, m["ref_power"] * 1e6,
                             "uW", CMD, note=note)]
    rows.append(results.Row(comp.block, "ref18_area", "tt", 27.0, "extracted",
                            size["w"] * size["h"], "um2", CMD,
                            note="seed-001 sizes drawn by this project's layout generator"))
    results.record(f"{comp.block}_reference", rows)
    for r in rows:
        print(f"{r.measure:18} {r.view:10} {r.value:9.4g} {r.unit}")
    print(f"reference done in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
