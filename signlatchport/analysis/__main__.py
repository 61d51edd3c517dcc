"""python -m signlatchport.analysis: print the predictions table (seed-001 start and the proposed
sizing) and write build/analysis/predictions.json."""
from __future__ import annotations

import json
import sys
from pathlib import Path

from ..writers import atomic_write
from . import latch as L
from .predict import latch_predictions, sh_predictions

OUT = Path(__file__).resolve().parents[2] / "build" / "analysis" / "predictions.json"


def main() -> int:
    seed, prop = latch_predictions(L.LatchSizes()), latch_predictions(L.PROPOSED)
    shp = sh_predictions()
    print(f"{'latch measure':28} {'seed-001 start':>16} {'proposed':>12}  unit    factor")
    for k in prop:
        print(f"{k:28} {seed[k][0]:16.4g} {prop[k][0]:12.4g}  {prop[k][1]:6}  {prop[k][2]:g}")
    print(f"\n{'sh measure':28} {'predicted':>12}  unit    factor")
    for k, (v, u, f) in shp.items():
        print(f"{k:28} {v:12.4g}  {u:6}  {f:g}")
    data = {"command": "python -m signlatchport.analysis",
            "latch_seed001": seed, "latch_proposed": prop, "sh": shp,
            "proposed_sizes": L.PROPOSED.__dict__}
    atomic_write(OUT, json.dumps(data, indent=1))
    print(f"\nwrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
