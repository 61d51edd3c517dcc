"""Second LVS: the kit's KLayout deck (libs.tech/klayout/lvs/sky130.lvs) beside netgen.

Deck variables (read from the deck): input (GDS), schematic (netlist), report (.lvsdb),
target_netlist (extracted netlist), lvs_sub (substrate net name, default sky130_gnd), thr,
run_mode (flat/deep), schematic_simplify (joins parallel schematic devices: our fingers).
The deck exits 1 and logs "Netlists don't match" on a mismatch, 0 and "Netlists match" on a
match; anything else raises CheckError.

Two inputs are adapted, both stated in the result:
  * labels: the deck connects net names from text on the label purpose (e.g. met1 68/5);
    the cells carry them on the pin purpose (68/16, which Magic needs), so the deck reads a
    copy of the GDS with every pin-purpose text duplicated on the label purpose.
  * NMOS bodies: the deck extracts the body of every NMOS as the substrate (lvs_sub = the
    cell's ground pin); it has no isolated p-well in deep n-well. Devices whose body is
    another net (bootstrap_sh's bk) are compared with their body on the substrate net and
    listed in `bulk_mapped`; netgen checks those bodies."""
from __future__ import annotations

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..describe import Cell
from ..pdk import tech, tool
from ..writers import cdl
from . import CheckError, gds_cell

PIN_PURPOSE, LABEL_PURPOSE = 16, 5


@dataclass
class KlvsResult:
    match: bool
    bulk_mapped: list[str] = field(default_factory=list)   # devices compared with body on vss
    report: Path | None = None
    log: Path | None = None
    extracted: Path | None = None


def relabel(gds: Path, out: Path) -> Path:
    """Copy of gds with every pin-purpose text also on the label purpose of its layer."""
    lib = gdstk.read_gds(str(gds))
    for c in lib.cells:
        for lb in list(c.labels):
            if lb.texttype == PIN_PURPOSE:
                c.add(gdstk.Label(lb.text, lb.origin, layer=lb.layer, texttype=LABEL_PURPOSE))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def substrate(cell: Cell) -> str:
    g = [p.name for p in cell.pins if p.use == "ground"]
    if len(g) != 1:
        raise CheckError(f"klayout lvs: cell {cell.name} needs one ground pin for the substrate, has {g}")
    return g[0]


def klayout_lvs(gds: Path, cell: Cell, workdir: Path, timeout: float = 600) -> KlvsResult:
    gds_cell(gds, cell.name)
    deck = tech("klayout", "lvs", "sky130.lvs")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sub = substrate(cell)
    bodies = {d.terminals["b"] for c in cell.subcells() + [cell] for d in c.devices
              if d.kind == "nmos"} - {sub}
    mapped = sorted(d.name for c in cell.subcells() + [cell] for d in c.devices
                    if d.kind == "nmos" and d.terminals["b"] in bodies)
    sch = cdl.write(cell, workdir / f"{cell.name}.cdl", {b: sub for b in bodies})
    lay = relabel(Path(gds), workdir / f"{cell.name}.klvs.gds")
    report, ext, log = (workdir / f"{cell.name}.lvsdb", workdir / f"{cell.name}.klvs.cir",
                        workdir / f"{cell.name}.klvs.log")
    for f in (report, ext):
        f.unlink(missing_ok=True)
    args = [tool("klayout"), "-b", "-r", str(deck)]
    for k, v in (("input", lay.resolve()), ("schematic", Path(sch).resolve()),
                 ("report", report.resolve()), ("target_netlist", ext.resolve()),
                 ("lvs_sub", sub), ("thr", 1), ("run_mode", "flat"),
                 ("schematic_simplify", "true")):
        args += ["-rd", f"{k}={v}"]
    try:
        p = subprocess.run(args, cwd=workdir, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CheckError(f"klayout: LVS of cell {cell.name} timed out after {timeout} s") from None
    text = p.stdout + "\n" + p.stderr
    log.write_text(text)
    if p.returncode == 0 and "Netlists match" in text:
        match = True
    elif p.returncode == 1 and "Netlists don't match" in text:
        match = False
    else:
        raise CheckError(f"klayout: LVS deck on cell {cell.name} ended without a verdict "
                         f"(exit {p.returncode}; log {log}): {text.strip()[-300:]}")
    if not report.is_file() or not ext.is_file():
        raise CheckError(f"klayout: LVS of cell {cell.name} wrote no report {report} or netlist {ext}")
    if f".SUBCKT {cell.name}" not in ext.read_text():
        raise CheckError(f"klayout: extracted netlist {ext} has no cell {cell.name}")
    return KlvsResult(match, mapped, report, log, ext)


def plant_rect(gds: Path, out: Path, cell: str, layer: str, rect: tuple[float, float, float, float]) -> Path:
    """Copy of gds with one extra drawn rectangle (um, cell coordinates) on a named layer of
    `cell`: a planted fault (tests/cases/lvs_shorts.toml)."""
    from ..layers import gds as gds_layer
    lib = gdstk.read_gds(str(gds))
    top = {c.name: c for c in lib.cells}.get(cell)
    if top is None:
        raise CheckError(f"plant_rect: cell {cell} not in {gds}")
    ln, dt = gds_layer(layer)
    top.add(gdstk.rectangle(rect[:2], rect[2:], layer=ln, datatype=dt))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def gds_xor(a: Path, b: Path, cell: str, workdir: Path, timeout: float = 300) -> dict:
    """KLayout XOR of two GDS files (layer by layer, texts too): {'layers', 'texts', 'total'}."""
    import json
    script = Path(__file__).with_name("klayout") / "xor.py"
    for f in (a, b):
        gds_cell(f, cell)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / f"{cell}.xor.json"
    out.unlink(missing_ok=True)
    args = [tool("klayout"), "-b", "-r", str(script)]
    for k, v in (("a", Path(a).resolve()), ("b", Path(b).resolve()), ("cell", cell), ("out", out.resolve())):
        args += ["-rd", f"{k}={v}"]
    p = subprocess.run(args, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    if p.returncode != 0 or "XOR_DONE" not in p.stdout or not out.is_file():
        raise CheckError(f"klayout: XOR of {a} and {b} (cell {cell}) failed (exit {p.returncode}): "
                         f"{(p.stderr or p.stdout).strip()[-300:]}")
    return json.loads(out.read_text())
