"""One datasheet per registered block, docs/datasheet_<block>.md, written by `make datasheet`
from build/summary.json: every number is a row of that file (its command is in the row), every
picture a build product copied into docs/img.

Sections: conditions; every measure min / typ / max over tt, ss, ff with the spec limit, the
brief's figure beside revised lines and the margin; schematic against extracted; information
rows (supply, cross corners, block extras); hand-over checks; the 10 mV delays and their
definitions (latch); pins; size and area; how to instantiate; open items (spec/unmet.toml);
how each measure was taken; figures.

Numbers are printed to the resolution their benches give (RESOLUTION by unit), so a rerun
that changes a figure below it does not rewrite the file.
"""
from __future__ import annotations

import math
import shutil
from pathlib import Path

from . import blocks, results, spec as specmod, unmet

ROOT = Path(__file__).resolve().parent.parent
DOCS = ROOT / "docs"
IMG = DOCS / "img"
SPEC_CORNERS = tuple(specmod.CORNERS)            # tt ss ff
# Printed resolution per unit: what the benches resolve (delay: 2 ps steps, interpolated; offset:
# 0.08 mV bisection; FFT figures: numerical floor ~0.1 dB). Other units: 3 significant digits.
RESOLUTION = {"ps": 1, "fJ": 0.1, "mV": 0.01, "dB": 0.1, "%": 0.1, "ohm": 0.1, "uW": 0.1,
              "um2": 0.1, "fF": 0.1, "V": 0.01, "GHz": 0.05, "count": 1, "bool": 1, "uV": 0.1,
              "ps/dec": 0.1, "MHz": 1}
# Findings a reader must see beside their row: (block, measures) -> cause (docs/spec.md).
FINDINGS = {
    ("sh", ("hold_feedthrough",)):
        "hold feed-through on the extracted view: Magic's C-only extraction puts 2.55 fF "
        "between vin and vout, 2.19 fF of it between the switch's own interleaved drain and "
        "source columns (tests/test_sh_layout.py extracts MS alone), 0.5 % of a 500 fF hold "
        "capacitor; at ff 125 C the schematic fails too (weak inversion when vin reaches 0 V "
        "in hold). A T pair with its middle held at vss (ShParams.mso_w) meets the line but "
        "doubles Ron (spec/unmet.toml, issue 19)",
}


def fmt(v: float | None, unit: str = "") -> str:
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "-"
    r = RESOLUTION.get(unit)
    if r is None or (v != 0 and abs(v) < 10 * r):    # 3 significant digits, no exponent >= 100
        if abs(v) >= 100:
            return f"{round(v, 2 - math.floor(math.log10(abs(v)))):.0f}"
        return f"{v:.3g}"
    x = round(v / r) * r
    dec = max(0, -math.floor(math.log10(r) + 1e-9))
    return f"{x:.{dec}f}"


def esc(text: str) -> str:
    """Text safe inside a markdown table cell."""
    return text.replace("|", "\\|").replace("\n", " ")


def _rows(rows, block, measure=None, view=None, corner=None):
    return [r for r in rows if r.block == block and (measure is None or r.measure == measure)
            and (view is None or r.view == view) and (corner is None or r.corner == corner)]


def _one(rows, block, measure, view, corner):
    hit = _rows(rows, block, measure, view, corner)
    return hit[0] if hit else None


def conditions(spec, block: str) -> list[str]:
    c = spec.cond(block)
    out = ["| condition | value |", "|---|---|"]
    out += [f"| {k} | {v:g} |" if isinstance(v, float) else f"| {k} | {v} |" for k, v in c.items()]
    out.append("| corners | " + ", ".join(f"{k} {t:g} C" for k, t in specmod.CORNERS.items())
               + " (spec); " + ", ".join(f"{k} {t:g} C" for k, t in specmod.INFO_CORNERS.items())
               + " (information) |")
    return out


def _margin(ln, vals: list[float]) -> float:
    if ln.bound == "max":
        return ln.limit - max(vals)
    if ln.bound == "abs_max":
        return ln.limit - max(abs(v) for v in vals)
    return min(vals) - ln.limit


def _brief(ln) -> str:
    b = getattr(ln, "brief", None)
    if b is None or not getattr(ln, "revised", ""):
        return "-"
    return "none" if b == "none" else f"{b:g}"


# rows of the information, reference and hand-over benches have their own sections
OWN_SECTION = ("python -m signlatchport.sim.info", "python -m signlatchport.sim.reference",
               "python -m signlatchport.handover")


def measure_table(rows, spec, block: str) -> list[str]:
    """Every measure with rows at tt/ss/ff: min / typ (tt) / max, spec line, brief, margin."""
    out = ["| measure | view | unit | min | typ (tt) | max | spec | brief | margin | result |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    lines = {ln.key: ln for ln in spec.lines}
    corners: dict[tuple[str, str], set] = {}
    for r in rows:
        if r.block == block and r.corner in SPEC_CORNERS and not r.command.startswith(OWN_SECTION):
            corners.setdefault((r.measure, r.view), set()).add(r.corner)
    keys = sorted(k for k, cs in corners.items() if (block, *k) in lines or len(cs) > 1)
    for m, v in keys:
        rs = {r.corner: r for r in _rows(rows, block, m, v) if r.corner in SPEC_CORNERS}
        unit = next(iter(rs.values())).unit
        vals = [rs[k].value for k in SPEC_CORNERS if k in rs]
        ln = lines.get((block, m, v))
        if ln is None:
            spec_s, brief, marg, res = "information", "-", "", ""
        else:
            cs = [k for k in ln.corners]
            have = [rs[k].value for k in cs if k in rs]
            spec_s = f"{ln.bound} {ln.limit:g} ({', '.join(cs)})"
            brief = _brief(ln)
            missing = [k for k in cs if k not in rs]
            fails = [k for k in cs if k in rs and not ln.passes(rs[k].value)]
            marg = "" if not have else fmt(_margin(ln, have), unit)
            res = ("**MISSING " + ", ".join(missing) + "**" if missing else
                   "**FAIL " + ", ".join(fails) + "**" if fails else "pass")
        out.append(f"| {m} | {v} | {unit} | {fmt(min(vals), unit)} | "
                   f"{fmt(rs['tt'].value, unit) if 'tt' in rs else '-'} | {fmt(max(vals), unit)} | "
                   f"{spec_s} | {brief} | {marg} | {res} |")
    return out


def side_by_side(rows, block: str) -> list[str]:
    out = ["| measure | corner | schematic | extracted | change | unit |", "|---|---|---|---|---|---|"]
    ms = sorted({r.measure for r in rows if r.block == block and r.view == "extracted"}
                & {r.measure for r in rows if r.block == block and r.view == "schematic"})
    for m in ms:
        for k in SPEC_CORNERS + tuple(specmod.INFO_CORNERS):
            s, e = _one(rows, block, m, "schematic", k), _one(rows, block, m, "extracted", k)
            if s and e:
                big = abs(s.value) >= 10 * RESOLUTION.get(s.unit, 0)
                ch = (f"{(e.value / s.value - 1) * 100:+.0f} %" if s.value and big
                      else f"{e.value - s.value:+.3g} {s.unit}")
                out.append(f"| {m} | {k} | {fmt(s.value, s.unit)} | {fmt(e.value, e.unit)} | {ch} | "
                           f"{s.unit} |")
    return out


def info_tables(rows, block: str) -> list[str]:
    """Supply and cross-corner rows (schematic), then the block's other information rows."""
    from .sim.info import INFO_SUPPLIES
    out = []
    sup = sorted({r.measure.rsplit("_vdd", 1)[0] for r in rows if r.block == block
                  and "_vdd" in r.measure})
    if sup:
        hdr = " | ".join(f"{v:g} V" for v in (INFO_SUPPLIES[0], 1.2, INFO_SUPPLIES[1]))
        out += ["### Supply (tt 27 C, schematic)", "", f"| measure | {hdr} | unit |", "|---|---|---|---|---|"]
        for m in sup:
            a = _one(rows, block, f"{m}_vdd{INFO_SUPPLIES[0]:g}", "schematic", "tt")
            n = _one(rows, block, m, "schematic", "tt")
            b = _one(rows, block, f"{m}_vdd{INFO_SUPPLIES[1]:g}", "schematic", "tt")
            u = (a or n or b).unit
            out.append(f"| {m} | {fmt(a and a.value, u)} | {fmt(n and n.value, u)} | "
                       f"{fmt(b and b.value, u)} | {u} |")
        out.append("")
    cross = sorted({r.measure for r in rows if r.block == block and r.corner in specmod.INFO_CORNERS})
    if cross:
        ks = ("tt",) + tuple(specmod.INFO_CORNERS)
        out += ["### Cross corners (27 C, schematic)", "", "| measure | " + " | ".join(ks) + " | unit |",
                "|---|" + "---|" * (len(ks) + 1)]
        for m in cross:
            got = [_one(rows, block, m, "schematic", k) for k in ks]
            u = next(r for r in got if r).unit
            out.append(f"| {m} | " + " | ".join(fmt(r and r.value, u) for r in got) + f" | {u} |")
        notes = {r.corner: r.note for r in rows if r.block == block
                 and r.corner in specmod.INFO_CORNERS and r.note}
        out += [""] + [f"- {k}: {n}" for k, n in sorted(notes.items())] + [""]
    other = [r for r in rows if r.block == block and r.command.startswith("python -m signlatchport.sim.info")
             and r.corner in SPEC_CORNERS and "_vdd" not in r.measure
             and not r.measure.startswith("delay_10mV_vcm")]
    if other:
        out += ["### Other information rows", "", "| measure | view | corner | value | unit | how |",
                "|---|---|---|---|---|---|"]
        for r in sorted(other, key=lambda r: (r.measure, SPEC_CORNERS.index(r.corner))):
            out.append(f"| {r.measure} | {r.view} | {r.corner} | {fmt(r.value, r.unit)} | {r.unit} | "
                       f"{esc(r.note)} |")
        out.append("")
    return out


def findings(rows, block: str) -> list[str]:
    out = []
    for (b, measures), cause in FINDINGS.items():
        if b != block:
            continue
        m = next((m for m in measures if _rows(rows, block, m)), None)
        if m is None:
            continue
        rs = sorted(_rows(rows, block, m), key=lambda r: (r.view, SPEC_CORNERS.index(r.corner)
                                                          if r.corner in SPEC_CORNERS else 9))
        vals = ", ".join(f"{r.view} {r.corner} {fmt(r.value, r.unit)} {r.unit}" for r in rs)
        out.append(f"- **{m}** (measured: {vals}). Cause: {cause}.")
    return out


def handover(rows, block: str) -> list[str]:
    out = ["| check | result | note |", "|---|---|---|"]
    for m, what in (("drc_klayout", "KLayout DRC violations"), ("drc_magic", "Magic DRC violations"),
                    ("lvs_match", "LVS, netgen"), ("klayout_lvs_match", "LVS, KLayout kit deck"),
                    ("lvs_agree", "the two LVS agree"), ("openroad_pin_access",
                                                         "OpenROAD macro placement, pin access")):
        r = _one(rows, block, m, "extracted", "tt")
        if r is None:
            out.append(f"| {what} | not run | |")
            continue
        v = ("yes" if r.value else "**no**") if r.unit == "bool" else fmt(r.value, r.unit)
        out.append(f"| {what} | {v} | {esc(r.note)} |")
    return out


def delays(rows, block: str) -> list[str]:
    """The 10 mV delays of the project, each with its definition (one bench, several designs)."""
    spec_def = ("clock 50 % to the winning output 50 % in the third clock cycle (steady state), "
                "worse polarity; templates/latch_tran.cir.j2")
    items = [("delay_10mV", "schematic", "tt", f"the block, schematic netlist, spec conditions; {spec_def}"),
             ("view_delay_10mV", "schematic", "tt", "the committed view (drawn form: input pair in "
              "0.95 um fingers with end dummies), same bench; the xschem bench gives the same"),
             ("va_delay_10mV", "schematic", "tt", "the Verilog-A model with its committed defaults, same bench"),
             ("delay_10mV", "extracted", "tt", "the block, RC-extracted layout, same bench"),
             ("ref_delay_10mV", "schematic", "tt", "NOT this design: seed-001 sizes at 1.2 V, "
              "500 MHz, 1.01/1.00 V inputs (compare only)"),
             ("ref18_delay_10mV", "schematic", "tt", "NOT this design: seed-001 design at its own "
              "1.8 V, 500 MHz (seed: 153 ps)"),
             ("ref18_delay_10mV", "extracted", "tt", "NOT this design: seed-001 layout drawn here, "
              "extracted, 1.8 V, 500 MHz (seed: 287 ps)")]
    out = ["| row | view | value | what it is |", "|---|---|---|---|"]
    for m, v, k, what in items:
        r = _one(rows, block, m, v, k)
        if r:
            out.append(f"| {m} | {v} | {fmt(r.value, r.unit)} {r.unit} | {what} |")
    return out if len(out) > 2 else []


def pins(cell) -> list[str]:
    out = ["| pin | direction | use | layer | description |", "|---|---|---|---|---|"]
    out += [f"| {p.name} | {p.direction} | {p.use} | {p.layer if p.rect else '-'} | {esc(p.description)} |"
            for p in cell.pins]
    return out


def instantiate(b: blocks.Block, cell) -> list[str]:
    pn = " ".join(p.name for p in cell.pins)
    out = [f"xschem: place `views/{cell.name}/{cell.name}.sym` (transistors, subcircuit embedded)"
           + (f" or `{cell.name}_va.sym` (Verilog-A model)" if b.va_module else "")
           + f"; example bench `xschem/tb_{cell.name}.sch`. SPICE deck:", "", "```",
           ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
           f".include views/{cell.name}/{cell.name}.spice", f"x1 {pn} {cell.name}", "```", "",
           f"Details: [views/{cell.name}/README.md](../views/{cell.name}/README.md)."]
    return out


def open_items(block: str) -> list[str]:
    rows = [r for r in unmet.load() if r.block == block]
    if not rows:
        return ["None in spec/unmet.toml."]
    out = ["| kind | measure | corner | view | cause |", "|---|---|---|---|---|"]
    out += [f"| {r.kind} | {r.measure} | {r.corner} | {r.view} | {esc(r.cause)} |" for r in rows]
    return out


def notes(rows, block: str) -> list[str]:
    views: dict[tuple[str, str], list[str]] = {}
    for r in sorted((r for r in rows if r.block == block and r.corner == "tt" and r.note
                     and "_vdd" not in r.measure and "_vcm" not in r.measure),
                    key=lambda r: (r.measure, r.view != "schematic")):
        note = r.note.replace(str(ROOT) + "/", "")
        views.setdefault((r.measure, note), []).append(r.view)
    return [f"- **{m}** ({', '.join(v)}): {n}" for (m, n), v in views.items()]


def figures(b: blocks.Block, cell) -> list[str]:
    items = list(b.plots)
    if b.kind == "comparator":
        vcm = [p for p in (f"latch/schematic/delay_vs_vcm.png", f"info/{b.name}_delay_vs_vcm.png")
               if (results.BUILD / p).exists()]
        items.append(("Delay against input common mode (schematic, tt)",
                      vcm[0] if vcm else f"info/{b.name}_delay_vs_vcm.png"))
    if b.kind == "sh":
        items.append(("Pedestal against input (hold bench)", "sh/pedestal_vs_vin.png"))
    items.append(("Layout", f"layout/{cell.name}.png"))
    IMG.mkdir(parents=True, exist_ok=True)
    out = []
    for title, rel in items:
        src = results.BUILD / rel
        if src.exists():
            dst = IMG / rel.replace("/", "_")
            shutil.copyfile(src, dst)
            out += [f"### {title}", f"![{title}](img/{dst.name})", ""]
        else:
            out += [f"### {title}", f"(not produced in this run: build/{rel} missing)", ""]
    return out


def sheet(b: blocks.Block, rows, spec) -> str:
    cell = b.drawn()
    x0, y0, x1, y1 = cell.boundary
    area = _one(rows, b.name, "area", "extracted", "tt")
    L = [f"# {b.title} (`{cell.name}`): datasheet", "",
         "SKY130, 1.2 V. Every number below is a row of build/summary.json (written by `make`; "
         "the command that measured it is in the row); this file is written by `make datasheet` "
         "(signlatchport/blocksheet.py). Figures are rounded to what their benches resolve.", "",
         "## Operating conditions (spec/signlatchport.toml)", ""] + conditions(spec, b.name)
    L += ["", "## Measures over tt / ss / ff", "",
          "min / typ / max over the spec corners that have a row; `spec` gives the bound, limit "
          "and the corners it applies to; `brief` is the project brief's figure where the line was "
          "revised (else -); margin is the worst spec corner's distance to the limit.", ""]
    L += measure_table(rows, spec, b.name)
    f = findings(rows, b.name)
    if f:
        L += ["", "### Findings beside the table", ""] + f
    L += ["", "## Schematic against extracted", ""] + side_by_side(rows, b.name)
    L += ["", "## Information rows (no spec line)", ""] + info_tables(rows, b.name)
    if b.kind == "comparator":
        d = delays(rows, b.name)
        if d:
            L += ["## The 10 mV delays in this project", "",
                  "One bench definition; the rows differ by the design or view they run on.", ""] + d + [""]
    L += ["## Hand-over checks", ""] + handover(rows, b.name)
    L += ["", "## Pins", ""] + pins(cell)
    L += ["", "## Size and area", "",
          f"Boundary {x1 - x0:.3f} x {y1 - y0:.3f} um = {(x1 - x0) * (y1 - y0):.1f} um2 "
          f"(layout generator; LEF SIZE)"
          + (f"; area row {fmt(area.value, area.unit)} um2" if area else "") + "."]
    L += ["", "## How to instantiate", ""] + instantiate(b, cell)
    L += ["", "## Open items (spec/unmet.toml)", ""] + open_items(b.name)
    L += ["", "## How each measure was taken (bench notes, tt rows)", ""] + notes(rows, b.name)
    L += ["", "## Figures", ""] + figures(b, cell)
    return "\n".join(L) + "\n"


def write_all(rows, spec) -> list[Path]:
    from .writers import atomic_write
    return [atomic_write(DOCS / f"datasheet_{b.name}.md", sheet(b, rows, spec))
            for b in blocks.BLOCKS.values()]
