"""python -m signlatchport.handover: run the model-vs-transistor comparison and print it;
the calibrated Verilog-A parameters go to build/handover/va_params.json."""
import json
from pathlib import Path

from ..checks.lef import compare as lef_compare, read_back
from . import benches, tools

GEN = Path(__file__).resolve().parents[2] / "build" / "gen"


def main() -> None:
    for cell in ("strongarm", "bootstrap_sh"):   # LEF read back by KLayout, against the GDS
        views = read_back(GEN / f"{cell}.lef", GEN / f"{cell}.gds", cell, tools.BUILD / "lef")
        lef_compare(views, cell)
        print(f"LEF {cell}: KLayout read {len(views['lef']['pins'])} pins, size "
              f"{views['lef']['size'][0]:.3f} x {views['lef']['size'][1]:.3f} um, equal to the GDS")
    c = benches.compare()
    (tools.BUILD / "va_params.json").write_text(
        json.dumps({"strongarm_va": c.latch_pars, "bootstrap_sw_va": c.switch_pars}, indent=1))
    for dv in sorted(c.tr_delay_ps):
        print(f"delay {dv * 1e3:5.0f} mV: transistor {c.tr_delay_ps[dv]:8.1f} ps  "
              f"Verilog-A {c.va_delay_ps[dv]:8.1f} ps")
    print(f"offset: transistor {c.tr_offset_mv:.3f} mV  Verilog-A {c.va_offset_mv:.3f} mV")
    for v, a, b in zip(c.vin_v, c.tr_ron_ohm, c.va_ron_ohm):
        print(f"Ron at {v:.1f} V: transistor {a:7.2f} ohm  Verilog-A {b:7.2f} ohm")
    for dv in (0.01, 0.3):
        print(f"xschem bench {dv * 1e3:.0f} mV: transistor {c.xs_tr_delay_ps[dv]:.1f} ps "
              f"(python deck {c.py_tr_delay_ps[dv]:.1f}), Verilog-A {c.xs_va_delay_ps[dv]:.1f} ps")
    print(f"parameters: {c.latch_pars} {c.switch_pars}")


main()
