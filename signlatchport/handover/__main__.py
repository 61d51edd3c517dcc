"""python -m signlatchport.handover (make handover): for every registered block
  1. the committed views equal what the generators write (views/, golden regression);
  2. KLayout reads the LEF back (with the kit's tech LEF) and finds the GDS pins;
  3. OpenROAD places the LEF as a macro and its pin access passes (checks/openroad.py);
  4. LVS twice: netgen (Magic extraction) and the kit's KLayout deck, and whether they agree;
then the Verilog-A models against the transistor benches and the xschem benches (benches.py).
Rows go to build/results/handover.json; exit 1 when any check fails."""
from __future__ import annotations

import sys
from pathlib import Path

from .. import blocks, results, views
from ..checks import klvs, lvs, openroad
from ..checks.lef import compare as lef_compare, read_back
from ..writers import spice
from . import benches, tools

GEN = Path(__file__).resolve().parents[2] / "build" / "gen"
CMD = "python -m signlatchport.handover"


def layout_checks(b: blocks.Block, rows: list) -> bool:
    cell = b.drawn()
    name, out = cell.name, tools.BUILD / cell.name
    gds = GEN / f"{name}.gds"
    ok = True

    def row(measure, value, unit, note=""):
        rows.append(results.Row(b.name, measure, "tt", 27.0, "extracted", float(value), unit, CMD,
                                note=note))
    v = read_back(views.VIEWS / name / f"{name}.lef", gds, name, out / "lef")
    lef_compare(v, name)
    print(f"{name}: LEF read by KLayout: {len(v['lef']['pins'])} pins, "
          f"{v['lef']['size'][0]:.3f} x {v['lef']['size'][1]:.3f} um, equal to the GDS")
    o = openroad.macro_check(views.VIEWS / name / f"{name}.lef", cell, out / "openroad")
    ok &= o.ok
    note = (f"{o.signal_pins} signal pins, {o.access_points} access points, {o.no_access} pins "
            f"without; off the routing grid at this placement (DRT-0418, reached off-grid): "
            f"{', '.join(o.offgrid) or 'none'}")
    row("openroad_pin_access", o.ok, "bool", note)
    print(f"{name}: OpenROAD macro placement + pin access {'pass' if o.ok else 'FAIL'}: {note}"
          + ("" if o.ok else f"; {o.errors[:2]} outside {o.outside} shorts {o.shorts}"))
    sp = out / "lvs" / f"{name}.spice"
    spice.write(cell, sp)
    n = lvs.lvs(gds, sp, name, out / "lvs")
    k = klvs.klayout_lvs(gds, cell, out / "klvs")
    agree = n.match == k.match
    ok &= n.match and k.match
    row("klayout_lvs_match", k.match, "bool",
        "kit deck sky130.lvs" + (f"; bodies of {', '.join(k.bulk_mapped)} compared on the substrate "
                                 "net (the deck has no isolated p-well)" if k.bulk_mapped else ""))
    row("lvs_agree", agree, "bool", f"netgen {'match' if n.match else 'mismatch'}, KLayout "
        f"{'match' if k.match else 'mismatch'}")
    print(f"{name}: LVS netgen {'match' if n.match else 'MISMATCH'}, KLayout "
          f"{'match' if k.match else 'MISMATCH'}: {'agree' if agree else 'DISAGREE'}"
          + (f" (KLayout: bodies of {', '.join(k.bulk_mapped)} on {klvs.substrate(cell)})"
             if k.bulk_mapped else ""))
    return ok


def main() -> int:
    diffs = views.differences()
    for m in diffs:
        print(m)
    print(f"views: {len(diffs)} difference(s) from the generators")
    rows: list[results.Row] = []
    ok = not diffs
    for b in blocks.BLOCKS.values():
        ok &= layout_checks(b, rows)
    c = benches.compare()

    def row(block, measure, value, unit, note=""):
        rows.append(results.Row(block, measure, "tt", 27.0, "schematic", float(value), unit, CMD,
                                note=note))
    for dv in sorted(c.tr_delay_ps):
        tag = f"{dv * 1e3:g}mV"
        row("latch", f"va_delay_{tag}", c.va_delay_ps[dv], "ps",
            f"Verilog-A model (committed defaults); transistor {c.tr_delay_ps[dv]:.1f} ps")
        print(f"delay {dv * 1e3:5.0f} mV: transistor {c.tr_delay_ps[dv]:8.1f} ps  "
              f"Verilog-A {c.va_delay_ps[dv]:8.1f} ps  drawn view {c.view_delay_ps[dv]:8.1f} ps")
    row("latch", "view_delay_10mV", c.view_delay_ps[0.01], "ps",
        "committed view (drawn form: 0.95 um input fingers, dummies), datasheet bench")
    print(f"offset (one draw): transistor {c.tr_offset_mv:.3f} mV  Verilog-A {c.va_offset_mv:.3f} mV")
    for v, a, m in zip(c.vin_v, c.tr_ron_ohm, c.va_ron_ohm):
        print(f"Ron at {v:.1f} V: transistor {a:7.2f} ohm  Verilog-A {m:7.2f} ohm")
    for dv in (0.01, 0.3):
        print(f"xschem bench {dv * 1e3:.0f} mV: view symbol {c.xs_tr_delay_ps[dv]:.1f} ps "
              f"(python deck on the view {c.view_delay_ps[dv]:.1f}), Verilog-A symbol "
              f"{c.xs_va_delay_ps[dv]:.1f} ps")
    results.record("handover", rows)
    print(f"handover: {'all checks pass' if ok else 'a check FAILED'}; rows in "
          f"{results.RESULTS / 'handover.json'}")
    return 0 if ok else 1


sys.exit(main())
