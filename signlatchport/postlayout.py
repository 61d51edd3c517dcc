"""Schematic against extracted: one table per block from build/summary.json, the wiring
capacitance per net read from the RC-extracted netlist, and (latch) the parasitic behind the
largest shift, measured by sim/attribution.py (build/attribution/latch.json).

python -m signlatchport.postlayout  ->  docs/postlayout.md"""
from __future__ import annotations

import json
import sys
from collections import defaultdict
from pathlib import Path

from . import results
from .checks.pex import caps_per_net, net_of
from .writers import atomic_write

ROOT = Path(__file__).resolve().parent.parent
PEX = {"latch": ("strongarm", results.BUILD / "checks/strongarm/pex/strongarm.pex.spice"),
       "doubletail": ("doubletail", results.BUILD / "checks/doubletail/pex/doubletail.pex.spice"),
       "sh": ("bootstrap_sh", results.BUILD / "checks/bootstrap_sh/pex/bootstrap_sh.pex.spice")}
ATTRIBUTION = results.BUILD / "attribution/latch.json"


def net_capacitance(pex: Path) -> dict[str, float]:
    """Total extracted capacitance (F) on each net: coupling caps count on both nets."""
    return caps_per_net(Path(pex).read_text())


def net_resistance(pex: Path) -> dict[str, float]:
    """Sum of extracted wire resistance (Ohm) per net (a size indication, not a path value)."""
    tot: dict[str, float] = defaultdict(float)
    for line in Path(pex).read_text().splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][:1] in "Rr" and net_of(tok[1]) == net_of(tok[2]):
            tot[net_of(tok[1])] += float(tok[3])
    return dict(tot)


def compare(rows, block: str) -> list[str]:
    by = defaultdict(dict)
    for r in rows:
        if r.block == block and r.unit not in ("count", "bool"):
            by[(r.measure, r.corner)][r.view] = r
    out = ["| measure | corner | schematic | extracted | shift | unit | limit (extracted) |",
           "|---|---|---|---|---|---|---|"]
    for (m, c), v in sorted(by.items()):
        s, e = v.get("schematic"), v.get("extracted")
        shift = f"{(e.value / s.value - 1) * 100:+.0f} %" if s and e and s.value else ""
        lim = f"{e.bound} {e.limit:g}" if e and e.limit is not None else ""
        out.append(f"| {m} | {c} | {s.value:.4g} | " if s else f"| {m} | {c} | - | ")
        out[-1] += (f"{e.value:.4g} | {shift} | {(e or s).unit} | {lim} |" if e
                    else f"- | | {s.unit} | |")
    return out


def attribution(rows, path: Path = ATTRIBUTION) -> list[str]:
    """Table of the attribution variants and the group that explains most of the delay shift."""
    if not path.exists():
        return [f"(no {path.relative_to(ROOT)}: run `make attribution`)", ""]
    var = json.loads(path.read_text())
    stale = sorted({v.get("run") or "none" for v in var} - {results.current_run()})
    if stale:  # written by an earlier run: say so instead of showing it as current
        return [f"(STALE: {path.relative_to(ROOT)} is from run {', '.join(stale)}, not the current "
                f"run {results.current_run()}: run `make attribution`)", ""]
    base = next(v for v in var if v["variant"] == "as extracted")
    sch = next((r.value for r in rows if (r.block, r.measure, r.corner, r.view)
                == ("latch", "delay_10mV", "tt", "schematic")), None)
    out = ["Which parasitic explains the shift (`python -m signlatchport.sim.attribution`: the",
           "extracted netlist at tt with one group of nets' wiring C removed, coupling included):", "",
           "| variant | delay_10mV (ps) | change | energy (fJ) | change |", "|---|---|---|---|---|"]
    for v in var:
        out.append(f"| {v['variant']} | {v['delay_10mV']:.1f} | {v['delay_10mV'] - base['delay_10mV']:+.1f} "
                   f"| {v['energy']:.1f} | {v['energy'] - base['energy']:+.1f} |")
    top = min((v for v in var if v is not base), key=lambda v: v["delay_10mV"])
    if sch is not None:
        out += ["", f"Largest: {'/'.join(top['nets'])} wiring C, {base['delay_10mV'] - top['delay_10mV']:.0f} ps "
                f"of the {base['delay_10mV'] - sch:.0f} ps delay shift at tt "
                f"({base['energy'] - top['energy']:.1f} fJ of energy)."]
    return out + [""]


def report(rows) -> str:
    L = ["# Schematic against extracted", "",
         "Written by `make report` (signlatchport/postlayout.py) from build/summary.json and the",
         "Magic RC-extracted netlists (`make pex`). Shift = extracted / schematic - 1.", ""]
    for block, (cell, pex) in PEX.items():
        L += [f"## {block} ({cell})", ""] + compare(rows, block) + [""]
        if not pex.exists():
            L += [f"(no extracted netlist at {pex.relative_to(ROOT)}: run `make pex`)", ""]
            continue
        caps = net_capacitance(pex)
        full = pex.with_name(pex.name.replace(".pex.", ".pex_full."))  # before reduce_rc
        res = net_resistance(full if full.exists() else pex)
        top = sorted(caps.items(), key=lambda kv: -kv[1])[:12]
        L += ["Extracted wiring capacitance per net (C elements on the net after the ground-C",
              "correction, coupling counted on both nets; largest first) and the sum of Magic's wire",
              "resistors on the net before reduction (a size indication, not a path resistance):",
              "", "| net | C (fF) | wire R sum (Ohm) |", "|---|---|---|"]
        L += [f"| {n} | {c * 1e15:.2f} | {res.get(n, 0):.0f} |" for n, c in top] + [""]
        if block == "latch":
            L += attribution(rows)
    return "\n".join(L) + "\n"


def main() -> int:
    if results.RESULTS.exists():
        results.merge()
    if not results.SUMMARY.exists():
        print(f"postlayout: {results.SUMMARY} missing; run `make sim sim-pex` first", file=sys.stderr)
        return 2
    path = ROOT / "docs" / "postlayout.md"
    atomic_write(path, report(results.load_rows()))
    print(f"postlayout: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
