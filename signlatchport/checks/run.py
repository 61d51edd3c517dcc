"""python -m signlatchport.checks.run {drc,lvs,pex} [CELL ...] [-j N]

Runs a check on registered cells (all by default) in parallel processes. Views are written
to build/checks/<cell>/, results to build/results/checks_<kind>.json. Exit 1 on any
violation, mismatch or failure."""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import results
from ..pdk import ToolError

OUT = results.BUILD / "checks"
BLOCK = {"strongarm": "latch", "bootstrap_sh": "sh"}  # cell -> spec block name
# rows of `drc`: both DRC decks, the guard-ring check (checks/rings.py), Magic's antennacheck
DRC_MEASURES = ("drc_klayout", "drc_magic", "guard_ring_gaps", "antenna_magic")


def _views(name: str) -> tuple[str, Path, Path] | None:
    """Generate the cell's views; (cell name, gds, spice) or None if it has no layout."""
    from ..cells import load_all
    from ..writers import gds, spice
    cell = load_all()[name]()
    if cell.boundary is None:
        return None
    d = OUT / cell.name
    sp, gd = d / f"{cell.name}.spice", d / f"{cell.name}.gds"
    spice.write(cell, sp)
    gds.write(cell, gd)
    return cell.name, gd, sp


def check_one(kind: str, name: str) -> dict:
    """One cell, one check kind -> {'cell', 'rows': [(measure, value, unit)], 'ok', 'note', 's'}."""
    from . import antenna, drc, lvs, pex, rings
    t0 = time.time()
    v = _views(name)
    if v is None:  # nothing was checked: that is a failure, never a clean result
        return {"cell": name, "rows": [], "ok": False, "note": "cell has no layout to check", "s": 0.0}
    cell, gd, sp = v
    d = OUT / cell
    rows, note = [], ""
    try:
        if kind == "drc":
            k = drc.klayout_drc(gd, cell, d / "drc_klayout")
            m = drc.magic_drc(gd, cell, d / "drc_magic")
            g = rings.ring_check(gd, cell, d / "rings")
            a = antenna.magic_antenna(gd, cell, d / "antenna")
            rows = [("drc_klayout", drc.total(k), "count"), ("drc_magic", drc.total(m), "count"),
                    ("guard_ring_gaps", g.violations, "count"), ("antenna_magic", a.count, "count")]
            note = "; ".join([f"{r}:{n}" for r, n in sorted({**k, **m}.items())]
                             + [f"rings: {g.summary()}"]
                             + [f"antenna {pl} ratio {x:g} > {lim:g}" for pl, x, lim in a.violations])
            ok = not k and not m and not g.violations and not a.count
        elif kind == "lvs":
            r = lvs.lvs(gd, sp, cell, d / "lvs")
            rows = [("lvs_match", 1.0 if r.match else 0.0, "bool")]
            ok = r.match
            note = "" if ok else "; ".join([r.final.splitlines()[0]] + r.property_errors[:3]
                                            + r.pin_mismatch[:3] + r.device_table[:3])
        else:
            p = pex.magic_pex(gd, cell, d / "pex", sp)
            rows = [("pex_ok", 1.0, "bool")]
            ok, note = True, str(p)
    except ToolError as e:  # CheckError included: the check could not prove its result
        ok, note = False, str(e)
        rows = ([(m_, float("nan"), "count") for m_ in DRC_MEASURES] if kind == "drc" else
                [({"lvs": "lvs_match", "pex": "pex_ok"}[kind], 0.0, "bool")])
    return {"cell": cell, "rows": rows, "ok": ok, "note": note, "s": time.time() - t0}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="signlatchport.checks.run")
    ap.add_argument("kind", choices=("drc", "lvs", "pex"))
    ap.add_argument("cells", nargs="*", help="registered cell names (default: all)")
    ap.add_argument("-j", "--jobs", type=int, default=4)
    a = ap.parse_intermixed_args(argv)
    from ..cells import load_all
    reg = load_all()
    names = a.cells or sorted(n for n in reg if reg[n]().boundary is not None)
    bad = [n for n in names if n not in reg]
    if bad:
        print(f"checks: unknown cells {bad} (known: {', '.join(sorted(reg))})", file=sys.stderr)
        return 2
    if not names:
        print("checks: no registered cells", file=sys.stderr)
        return 2
    out = []
    with ProcessPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = {ex.submit(check_one, a.kind, n): n for n in names}
        for f in as_completed(futs):
            try:
                out.append(f.result())
            except Exception as e:  # a generator error: report it against the cell, do not hide it
                out.append({"cell": futs[f], "rows": [], "ok": False, "note": f"{type(e).__name__}: {e}",
                            "s": 0.0})
            r = out[-1]
            vals = " ".join(f"{m}={v:g}" for m, v, _ in r["rows"])
            print(f"  {a.kind:3} {r['cell']:32} {'ok ' if r['ok'] else 'BAD'} {vals:36} "
                  f"{r['s']:5.1f}s {r['note'] if not r['ok'] else ''}", flush=True)
    cmd = f"python -m signlatchport.checks.run {a.kind}"
    for r in out:  # one results file per cell and kind, so partial runs do not erase others
        rows = [results.Row(BLOCK.get(r["cell"], r["cell"]), m, "tt", 27.0, "extracted", v, u,
                            f"{cmd} {r['cell']}", note=r["note"][:300]) for m, v, u in r["rows"]]
        results.record(f"checks_{a.kind}_{r['cell']}", rows)
    nbad = sum(not r["ok"] for r in out)
    print(f"checks {a.kind}: {len(out) - nbad}/{len(out)} cells clean")
    return 1 if nbad else 0


if __name__ == "__main__":
    sys.exit(main())
