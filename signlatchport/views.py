"""Committed hand-over views, one folder per block: views/<cell>/

  <cell>.spice        the drawn netlist (LVS-clean against the GDS; kit model names, W/L in um)
  <cell>.lef          abstract for place and route (sky130 tech LEF layer names)
  <cell>.sym          xschem symbol, the subcircuit embedded (no .include path needed)
  <module>.va         Verilog-A model, defaults calibrated on the transistor benches
  <cell>_va.spice     SPICE wrapper of that model with the same subcircuit name and pins
  <cell>_va.sym       xschem symbol of the wrapper (drop-in for <cell>.sym)
  README.md           how to instantiate (xschem, SPICE deck, Verilog-A)

python -m signlatchport.views [--check] [--out DIR]
  default: (re)write views/ from the generators; --check: regenerate into a temporary folder
  and list every file that differs from the committed one (exit 1), the golden regression.
The Verilog-A defaults come from hdl/<module>.va, written by `make va-cal`
(python -m signlatchport.handover.calibrate); the views copy it.
The GDS is a build product (build/gen), never committed: tests check two runs give an
empty KLayout XOR (checks/klayout/xor.py).
"""
from __future__ import annotations

import argparse
import filecmp
import re
import sys
import tempfile
from pathlib import Path

from . import blocks
from .writers import atomic_write, lef as lefw, spice as spicew
from .writers.xschem_sym import symbol

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
HDL = ROOT / "hdl"
VA_PARAM = re.compile(r"^(\s*parameter\s+real\s+(\w+)\s*=\s*)([^\s;]+)(.*)$")


def va_defaults(module: str, path: Path | None = None) -> dict[str, float]:
    """Parameter defaults (real) of hdl/<module>.va."""
    path = path or HDL / f"{module}.va"
    if not path.is_file():
        raise FileNotFoundError(f"Verilog-A source {path} not found")
    out = {}
    for ln in path.read_text().splitlines():
        m = VA_PARAM.match(ln)
        if m:
            out[m.group(2)] = float(m.group(3))
    return out


def set_va_defaults(module: str, values: dict[str, float], path: Path | None = None) -> Path:
    """Rewrite the defaults of the named real parameters in hdl/<module>.va (4 significant
    digits: the calibration's own agreement is a few %)."""
    path = path or HDL / f"{module}.va"
    text = path.read_text().splitlines()
    seen = set()
    for i, ln in enumerate(text):
        m = VA_PARAM.match(ln)
        if m and m.group(2) in values:
            text[i] = f"{m.group(1)}{values[m.group(2)]:.4g}{m.group(4)}"
            seen.add(m.group(2))
    missing = sorted(set(values) - seen)
    if missing:
        raise KeyError(f"{path}: no real parameter(s) {missing}")
    return atomic_write(path, "\n".join(text) + "\n")


VA_VALUES = HDL / "va_values.json"   # cell -> calibrated values, for a block that reuses
#                                      another block's model (its defaults are the owner's)


def va_values(cell: str, path: Path = VA_VALUES) -> dict[str, float] | None:
    """The calibrated model values of `cell` (make va-cal), or None (the module's defaults)."""
    import json
    if not path.is_file():
        return None
    return json.loads(path.read_text()).get(cell)


def set_va_values(cell: str, values: dict[str, float], path: Path = VA_VALUES) -> Path:
    import json
    data = json.loads(path.read_text()) if path.is_file() else {}
    data[cell] = {k: float(f"{v:.4g}") for k, v in values.items()}
    return atomic_write(path, json.dumps(data, indent=1, sort_keys=True) + "\n")


def va_wrapper(cell, module: str, params: dict[str, float] | None = None) -> str:
    """Subcircuit <cell> (same pins) holding the Verilog-A model; params override defaults."""
    pins = " ".join(p.name for p in cell.pins)
    p = " ".join(f"{k}={v:.6g}" for k, v in (params or {}).items())
    return (f"* {cell.name}: Verilog-A model {module} (hdl/{module}.va, defaults calibrated on the\n"
            f"* transistor benches). Compile: openvaf {module}.va -o {module}.osdi; load it before\n"
            f"* the deck is parsed (.spiceinit beside the deck: osdi {module}.osdi).\n"
            f".subckt {cell.name} {pins}\nN1 {pins} {module}_model\n"
            f".model {module}_model {module}{' ' + p if p else ''}\n.ends {cell.name}\n")


def readme(b: blocks.Block, cell) -> str:
    sig = [p for p in cell.pins]
    pins = " ".join(p.name for p in sig)
    x, y = ((cell.boundary[2] - cell.boundary[0]), (cell.boundary[3] - cell.boundary[1])) \
        if cell.boundary else (0, 0)
    L = [f"# {b.title} (`{cell.name}`): hand-over views",
         "",
         f"Written by `make views` (python -m signlatchport.views) from the cell description; "
         f"`make test` fails when a file here differs from what the generators write. "
         f"Measured figures: [docs/datasheet_{b.name}.md](../../docs/datasheet_{b.name}.md).",
         "",
         "| file | what |", "|---|---|",
         f"| {cell.name}.spice | subcircuit as drawn (LVS-clean against the layout) |",
         f"| {cell.name}.lef | abstract, {x:.3f} x {y:.3f} um |",
         f"| {cell.name}.sym | xschem symbol, subcircuit embedded |"]
    if b.va_module:
        L += [f"| {b.va_module}.va | Verilog-A model, calibrated defaults |",
              f"| {cell.name}_va.spice | the model wrapped as subcircuit `{cell.name}` |",
              f"| {cell.name}_va.sym | xschem symbol of the model (drop-in for {cell.name}.sym) |"]
    L += ["", "## Pins", "", "| pin | direction | use | description |", "|---|---|---|---|"]
    L += [f"| {p.name} | {p.direction} | {p.use} | {p.description} |" for p in cell.pins]
    L += ["", "## In xschem", "",
          "Add this folder to the symbol path (in your xschemrc: "
          f"`append XSCHEM_LIBRARY_PATH :<repo>/views/{cell.name}`) and place "
          f"`{cell.name}.sym`. The subcircuit text is inside the symbol (`spice_sym_def`), so the "
          "netlist needs no .include. Keep the kit's `sky130_fd_pr/corner.sym` in the bench for "
          "the models. Example bench: xschem/tb_" + cell.name + ".sch.",
          "", "## In a SPICE deck (ngspice)", "", "```",
          ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
          f".include views/{cell.name}/{cell.name}.spice",
          f"x1 {pins} {cell.name}", "```", "",
          "W and L are in um (the kit library sets `.option scale=1.0u`). The netlist sets "
          "`.option wnflag=1` when it holds multi-finger devices: ngspice then picks each model "
          "bin by the finger width W/nf, as the kit's own ngspice init does; without it a "
          "multi-finger device is binned by its total width (a wrong bin: the 0.95 um input "
          "fingers stop ngspice with `Pclm is not positive`)."]
    if b.va_module:
        L += ["", "## Verilog-A model", "", "```",
              f"openvaf views/{cell.name}/{b.va_module}.va -o {b.va_module}.osdi",
              f"echo 'osdi {b.va_module}.osdi' > .spiceinit    # beside the deck",
              "```", "",
              f"Then `.include views/{cell.name}/{cell.name}_va.spice` in place of the transistor "
              f"netlist (same subcircuit name and pins), or place `{cell.name}_va.sym`. "
              f"Calibrated parameters ({', '.join(b.va_params)}) are the model's defaults, fitted "
              "by `make va-cal` on the schematic transistor netlist at tt 27 C and checked by "
              "tests/test_handover.py against the transistor benches."]
    return "\n".join(L) + "\n"


def write_block(b: blocks.Block, out: Path) -> list[Path]:
    cell = b.drawn()
    d = Path(out) / cell.name
    net = spicew.netlist(cell)
    files = [atomic_write(d / f"{cell.name}.spice", net),
             atomic_write(d / f"{cell.name}.lef", lefw.lef(cell)),
             atomic_write(d / f"{cell.name}.sym",
                          symbol(cell, net, f"{cell.name}: {b.title} (transistors, as drawn)"))]
    if b.va_module:
        src = HDL / f"{b.va_module}.va"
        files.append(atomic_write(d / f"{b.va_module}.va", src.read_text()))
        wrap = va_wrapper(cell, b.va_module, va_values(cell.name))
        files.append(atomic_write(d / f"{cell.name}_va.spice", wrap))
        files.append(atomic_write(d / f"{cell.name}_va.sym",
                                  symbol(cell, wrap, f"{cell.name}: {b.title} (Verilog-A model)")))
    files.append(atomic_write(d / "README.md", readme(b, cell)))
    return files


def write_all(out: Path = VIEWS) -> list[Path]:
    return [p for b in blocks.BLOCKS.values() for p in write_block(b, out)]


def differences(committed: Path = VIEWS) -> list[str]:
    """Files that differ between a fresh generation and the committed views (also missing or
    extra files), as short messages."""
    with tempfile.TemporaryDirectory() as tmp:
        fresh = write_all(Path(tmp))
        msgs = []
        rel = {p.relative_to(tmp) for p in fresh}
        for r in sorted(rel):
            c = committed / r
            if not c.is_file():
                msgs.append(f"views/{r}: missing (run `make views`)")
            elif not filecmp.cmp(c, Path(tmp) / r, shallow=False):
                msgs.append(f"views/{r}: differs from the generator's output (run `make views` "
                            f"if the change is intended)")
        for c in sorted(p for p in committed.rglob("*") if p.is_file()):
            if c.relative_to(committed) not in rel:
                msgs.append(f"views/{c.relative_to(committed)}: not written by the generators")
        return msgs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signlatchport.views")
    ap.add_argument("--check", action="store_true", help="compare with the committed views")
    ap.add_argument("--out", type=Path, default=VIEWS)
    a = ap.parse_args(argv)
    if a.check:
        msgs = differences(a.out)
        for m in msgs:
            print(m)
        print(f"views: {len(msgs)} difference(s)")
        return 1 if msgs else 0
    for p in write_all(a.out):
        print(f"views: wrote {p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
