"""Datasheet and port report, regenerated from build/summary.json (no number typed by hand).

python -m signlatchport.datasheet  ->  docs/datasheet.md, docs/port_report.md, docs/img/*.png
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

from . import results, spec as specmod
from .writers import atomic_write

ROOT = Path(__file__).resolve().parent.parent
DOCS = ROOT / "docs"
IMG = DOCS / "img"
PLOTS = {  # figure title -> build product copied into docs/img
    "Latch delay against input difference (schematic)": "latch/schematic/delay_vs_input.png",
    "Latch offset histogram (Monte Carlo, schematic)": "latch/schematic/offset_hist.png",
    "Latch decision waveform (schematic)": "latch/schematic/decision_waveform.png",
    "Held-output spectrum, 64-point coherent FFT (schematic)": "sh/schematic_spectrum.png",
    "Held-output spectrum, 64-point coherent FFT (extracted)": "sh/extracted_spectrum.png",
    "Switch Ron against input (schematic)": "sh/schematic_ron.png",
    "Latch layout": "layout/strongarm.png",
    "Sample-and-hold layout": "layout/bootstrap_sh.png",
}
BLOCK_CELL = {"latch": "strongarm", "sh": "bootstrap_sh"}
SOURCE = "measured by `make` (rows of build/summary.json; command per row in that file)"


def _fmt(v) -> str:
    return "-" if v is None else f"{v:.4g}"


def margin(row: results.Row) -> str:
    if row.limit is None or row.bound is None:
        return ""
    m = {"max": row.limit - row.value, "abs_max": row.limit - abs(row.value)}.get(
        row.bound, row.value - row.limit)
    return f"{m:+.3g}"


def pin_table(block: str) -> list[str]:
    from .cells import load_all
    reg = load_all()
    name = BLOCK_CELL[block]
    if name not in reg:
        return [f"(cell {name} not registered)"]
    cell = reg[name]()
    out = ["| pin | direction | use | description |", "|---|---|---|---|"]
    out += [f"| {p.name} | {p.direction} | {p.use} | {p.description} |" for p in cell.pins]
    return out


def spec_table(rows: list[results.Row], spec: specmod.Spec, block: str) -> list[str]:
    out = ["| measure | view | corner | value | unit | bound | limit | margin | result |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted((r for r in rows if r.block == block),
                    key=lambda r: (r.measure, r.view, list(specmod.CORNERS).index(r.corner)
                                   if r.corner in specmod.CORNERS else 9)):
        if r.passed is None:  # no spec line at this corner/view: information only
            out.append(f"| {r.measure} | {r.view} | {r.corner} ({r.temperature:g} C) | {_fmt(r.value)} | "
                       f"{r.unit} | info | - | | |")
            continue
        res = "pass" if r.passed else "**FAIL**"
        out.append(f"| {r.measure} | {r.view} | {r.corner} ({r.temperature:g} C) | {_fmt(r.value)} | "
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


def conditions(spec: specmod.Spec, block: str) -> list[str]:
    c = spec.cond(block)
    return ["| condition | value |", "|---|---|"] + [f"| {k} | {v:g} |" if isinstance(v, float)
                                                   else f"| {k} | {v} |" for k, v in c.items()]


def copy_plots() -> list[str]:
    IMG.mkdir(parents=True, exist_ok=True)
    out = []
    for title, rel in PLOTS.items():
        src = results.BUILD / rel
        if src.exists():
            dst = IMG / rel.replace("/", "_")
            shutil.copyfile(src, dst)
            out += [f"### {title}", f"![{title}](img/{dst.name})", ""]
        else:
            out += [f"### {title}", f"(not produced in this run: build/{rel} missing)", ""]
    return out


def datasheet(rows, spec) -> str:
    L = ["# signlatchport datasheet", "",
         "StrongARM latch comparator and bootstrapped sample-and-hold, SKY130 at 1.2 V.",
         f"Every number below is {SOURCE}; this file is written by `make datasheet`.", ""]
    for block, title in (("latch", "StrongARM latch (`strongarm`)"),
                         ("sh", "Bootstrapped sample-and-hold (`bootstrap_sh`)")):
        L += [f"## {title}", "", "### Pins", ""] + pin_table(block)
        L += ["", "### Operating conditions (spec/signlatchport.toml)", ""] + conditions(spec, block)
        L += ["", "### Measured against the specification", ""] + spec_table(rows, spec, block) + [""]
        L += ["### How each measure was taken (bench notes, tt rows)", ""] + notes(rows, block) + [""]
    others = sorted({r.block for r in rows} - set(BLOCK_CELL))
    for b in others:
        L += [f"## Checks: {b}", ""] + spec_table(rows, spec, b) + [""]
    L += ["## Figures", ""] + copy_plots()
    return "\n".join(L) + "\n"


def main() -> int:
    spec = specmod.load()
    if results.RESULTS.exists():
        results.merge()
    if not results.SUMMARY.exists():
        print(f"datasheet: {results.SUMMARY} missing; run `make sim` first", file=sys.stderr)
        return 2
    rows = results.load_rows()
    atomic_write(DOCS / "datasheet.md", datasheet(rows, spec))
    print(f"datasheet: wrote {DOCS / 'datasheet.md'} from {len(rows)} rows")
    try:
        from .port_report import write as write_port
        write_port(rows)
    except ImportError:
        pass
    return 0


if __name__ == "__main__":
    sys.exit(main())
