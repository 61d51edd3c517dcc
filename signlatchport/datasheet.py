"""Datasheets and port report, regenerated from build/summary.json (no number typed by hand).

python -m signlatchport.datasheet  ->  docs/datasheet_<block>.md (one per registered block,
signlatchport/blocksheet.py), docs/datasheet.md (index and every row), docs/port_report.md,
docs/img/*.png
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import blocks, blocksheet, results, spec as specmod
from .writers import atomic_write

ROOT = Path(__file__).resolve().parent.parent
DOCS = ROOT / "docs"
SOURCE = "measured by `make` (rows of build/summary.json; command per row in that file)"


def _fmt(v, unit: str = "") -> str:
    return blocksheet.fmt(v, unit)


def margin(row: results.Row) -> str:
    if row.limit is None or row.bound is None:
        return ""
    m = {"max": row.limit - row.value, "abs_max": row.limit - abs(row.value)}.get(
        row.bound, row.value - row.limit)
    t = _fmt(m, row.unit)
    return t if t.startswith("-") else "+" + t


def spec_table(rows: list[results.Row], spec: specmod.Spec, block: str) -> list[str]:
    out = ["| measure | view | corner | value | unit | bound | limit | margin | result |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted((r for r in rows if r.block == block),
                    key=lambda r: (r.measure, r.view, list(specmod.CORNERS).index(r.corner)
                                   if r.corner in specmod.CORNERS else 9)):
        if r.passed is None:  # no spec line at this corner/view: information only
            out.append(f"| {r.measure} | {r.view} | {r.corner} ({r.temperature:g} C) | {_fmt(r.value, r.unit)} | "
                       f"{r.unit} | info | - | | |")
            continue
        res = "pass" if r.passed else "**FAIL**"
        out.append(f"| {r.measure} | {r.view} | {r.corner} ({r.temperature:g} C) | {_fmt(r.value, r.unit)} | "
                   f"{r.unit} | {r.bound} | {_fmt(r.limit)} | {margin(r)} | {res} |")
    return out


def notes(rows: list[results.Row], block: str) -> list[str]:
    """How each measure was taken: the bench's note of its tt rows, one line per measure and
    note (views that share a note are listed together); paths shown relative to the repo."""
    views: dict[tuple[str, str], list[str]] = {}
    for r in sorted((r for r in rows if r.block == block and r.corner == "tt" and r.note),
                    key=lambda r: (r.measure, r.view != "schematic")):
        note = r.note.replace(str(ROOT) + "/", "")
        views.setdefault((r.measure, note), []).append(r.view)
    return [f"- **{m}** ({', '.join(v)}): {n}" for (m, n), v in views.items()]


COMPARE = ("delay_10mV", "delay_300mV", "energy", "kickback_peak", "leakage", "offset_sigma",
           "offset_mean", "offset_history", "noise_sigma", "metastability_slope", "area")


def comparators_side_by_side(rows: list[results.Row], spec: specmod.Spec) -> list[str]:
    """Every comparator block (same pins, same benches) in one table: measure, view and
    corner per line, one column per block, the spec limit of the first block's line."""
    names = [b.name for b in blocks.BLOCKS.values() if b.kind == "comparator"]
    val = {(r.block, r.measure, r.view, r.corner): r for r in rows if r.block in names}
    out = ["| measure | view | corner | " + " | ".join(names) + " | limit |",
           "|---|---|---|" + "---|" * (len(names) + 1)]
    for m in COMPARE:
        for v in specmod.VIEWS:
            for k in specmod.CORNERS:
                got = [val.get((n, m, v, k)) for n in names]
                if not any(got):
                    continue
                ln = next((ln for ln in spec.lines if (ln.block, ln.measure, ln.view) ==
                           (names[0], m, v) and k in ln.corners), None)
                unit = next(r.unit for r in got if r)
                cells = ["-" if r is None else f"{_fmt(r.value, unit)} {unit}"
                         + (" **fail**" if r.passed is False else "") for r in got]
                lim = f"{ln.bound} {_fmt(ln.limit)} {unit}" if ln else "info"
                out.append(f"| {m} | {v} | {k} | " + " | ".join(cells) + f" | {lim} |")
    return out


def index(rows, spec) -> str:
    L = ["# signlatchport datasheets", "",
         "SKY130 decision cells at 1.2 V. One datasheet per block (written by `make datasheet`):", ""]
    for b in blocks.BLOCKS.values():
        lines = [ln for ln in spec.lines if ln.block == b.name]
        bad = sum(1 for ln in lines for k in ln.corners
                  if not any(r.passed for r in rows if (r.block, r.measure, r.view, r.corner)
                             == (*ln.key, k)))
        L.append(f"- [{b.title} (`{b.cell}`)](datasheet_{b.name}.md): {len(lines)} spec lines, "
                 f"{bad} line-corner(s) failing or missing")
    L += ["", "## The comparators side by side", "",
          "Same pins and the same benches (sim/latch.py, vcm 0.8 V, 5 fF load, 250 MHz; offsets "
          "from the 40-run sample of `make`); the vcm sweep of both is plotted in "
          "img/info_comparators_schematic_vcm_sweep.png.", ""] + comparators_side_by_side(rows, spec)
    L += ["", "The port from the reference design: [port_report.md](port_report.md).", "",
          f"## Every row", "", f"Every number below is {SOURCE}.", ""]
    for b in sorted({r.block for r in rows}, key=lambda x: (x not in blocks.BLOCKS, x)):
        L += [f"### {b}", ""] + spec_table(rows, spec, b) + [""]
    return "\n".join(L) + "\n"


def main() -> int:
    spec = specmod.load()
    if results.RESULTS.exists():
        results.merge()
    if not results.SUMMARY.exists():
        print(f"datasheet: {results.SUMMARY} missing; run `make sim` first", file=sys.stderr)
        return 2
    rows = results.load_rows()
    atomic_write(DOCS / "datasheet.md", index(rows, spec))
    for p in blocksheet.write_all(rows, spec):
        print(f"datasheet: wrote {p.relative_to(ROOT)}")
    print(f"datasheet: wrote {DOCS / 'datasheet.md'} from {len(rows)} rows")
    try:
        from .port_report import write as write_port
        write_port(rows)
    except ImportError:
        pass
    return 0


if __name__ == "__main__":
    sys.exit(main())
