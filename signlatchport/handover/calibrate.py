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
    a = ap.parse_args(argv)
    pars = benches.calibrate(jobs=a.jobs)
    for cell, values in pars.items():
        module = blocks.by_cell(cell).va_module
        path = views.set_va_defaults(module, values)
        print(f"va-cal: {path.name}: " + ", ".join(f"{k}={v:.4g}" for k, v in values.items()))
    for p in views.write_all():
        pass
    print("va-cal: views refreshed (make views)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
