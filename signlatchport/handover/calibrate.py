"""python -m signlatchport.handover.calibrate (make va-cal): fit the Verilog-A models on the
transistor benches (tt 27 C, schematic netlists) and write the fitted values as the defaults of
hdl/<module>.va, then refresh the committed views (views/<cell>/<module>.va is a copy).
tests/test_handover.py checks the committed defaults against the transistor benches."""
from __future__ import annotations

import argparse
import sys

from .. import blocks, views
from . import benches


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signlatchport.handover.calibrate")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--cells", default="", help="comma list: calibrate only these comparator "
                    "cells (default: every block)")
    a = ap.parse_args(argv)
    only = [c for c in a.cells.split(",") if c]
    bad = [c for c in only if blocks.by_cell(c).kind != "comparator"]
    if bad:
        ap.error(f"--cells: {bad} are not comparators")
    pars = ({c: benches.calibrate_comparator(blocks.by_cell(c), benches.tools.BUILD, a.jobs)
             for c in only} if only else benches.calibrate(jobs=a.jobs))
    for cell, values in pars.items():
        module = blocks.by_cell(cell).va_module
        if module == f"{cell}_va" or module not in {b.va_module for b in blocks.BLOCKS.values()
                                                    if b.cell != cell}:
            path = views.set_va_defaults(module, values)      # the model's own block
        else:                                                  # a reused model: its own values
            path = views.set_va_values(cell, values)
        print(f"va-cal: {path.name}: " + ", ".join(f"{k}={v:.4g}" for k, v in values.items()))
    for p in views.write_all():
        pass
    print("va-cal: views refreshed (make views)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
