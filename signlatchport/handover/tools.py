"""Tool glue for the hand-over views: openvaf, xschem netlisting, DUT netlists.
Outputs go to build/handover."""
from __future__ import annotations

import subprocess
from pathlib import Path

from .. import blocks
from ..pdk import ToolError, pdk_root, tool

ROOT = Path(__file__).resolve().parents[2]
HDL = ROOT / "hdl"
XSCHEM = ROOT / "xschem"
VIEWS = ROOT / "views"
BUILD = ROOT / "build" / "handover"


def va_modules() -> dict[str, str]:
    """cell -> Verilog-A module of every registered block that has one."""
    return {b.cell: b.va_module for b in blocks.BLOCKS.values() if b.va_module}


def compile_va(module: str, out: Path = BUILD / "osdi", src: Path | None = None) -> Path:
    """Compile <module>.va (hdl/ by default) with openvaf into out/<module>.osdi."""
    src = src or HDL / f"{module}.va"
    if not src.exists():
        raise ToolError(f"Verilog-A source {src} not found")
    out.mkdir(parents=True, exist_ok=True)
    osdi = out / f"{module}.osdi"
    p = subprocess.run([tool("openvaf"), str(src), "-o", str(osdi)], capture_output=True, text=True)
    if p.returncode != 0 or not osdi.exists():
        raise ToolError(f"openvaf failed on {src} (exit {p.returncode}): {p.stderr.strip()[-800:]}")
    return osdi


def write_spiceinit(folder: Path, osdi: list[Path]) -> None:
    """ngspice reads .spiceinit from the deck's folder: load the OSDI models there."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi {p}\n" for p in osdi))


def load_all_va(folder: Path) -> None:
    """Compile every block's model from the committed views and load them in folder (a model
    that several blocks reuse, e.g. strongarm_va for the double-tail, once)."""
    by_module: dict[str, str] = {}
    for c, m in va_modules().items():
        by_module.setdefault(m, c)                    # the first block's committed copy
    write_spiceinit(folder, [compile_va(m, src=VIEWS / c / f"{m}.va") for m, c in by_module.items()])


def bench_tcl() -> str:
    """tcl presets for the xschem benches: conditions from the spec file."""
    from .. import spec as specmod
    sp = specmod.load()
    la, sh = sp.cond("latch"), sp.cond("sh")
    vals = {"slp_vdd": la["vdd_v"], "slp_vcm": la["vcm_v"], "slp_cload": la["cload_f"],
            "slp_per": 1 / la["fclk_hz"], "slp_edge": la["tclk_edge_s"] / 0.8,
            "slp_per_sh": 1 / sh["fs_hz"]}
    if sh["vdd_v"] != la["vdd_v"]:
        raise ToolError(f"{sp.path}: latch and sh vdd_v differ; the benches share one slp_vdd")
    return "; ".join(f"set {k} {v:g}" for k, v in vals.items())


def netlist_xschem(bench: str, out: Path, model: str = "transistor") -> Path:
    """Netlist xschem/<bench>.sch in batch. model="va": the same bench with every block symbol
    <cell>.sym swapped for its Verilog-A symbol <cell>_va.sym (a copy written into out)."""
    sch = XSCHEM / f"{bench}.sch"
    if not sch.exists():
        raise ToolError(f"xschem bench {sch} not found")
    pdk_root()
    out.mkdir(parents=True, exist_ok=True)
    if model == "va":
        text = sch.read_text()
        for cell in va_modules():
            text = text.replace(f"C {{{cell}.sym}}", f"C {{{cell}_va.sym}}")
        sch = out / f"{bench}.sch"
        sch.write_text(text)
    elif model != "transistor":
        raise ValueError(f"netlist_xschem: model '{model}' not in (transistor, va)")
    cmd = [tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEM / "xschemrc"),
           "--tcl", bench_tcl(), "-o", str(out), str(sch)]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    net = out / f"{bench}.spice"
    if p.returncode != 0 or not net.exists():
        raise ToolError(f"xschem netlisting of {sch} failed (exit {p.returncode}): {p.stderr[-800:]}")
    text = net.read_text()
    if "IS MISSING" in text:
        raise ToolError(f"{net}: xschem did not find a symbol: "
                        + next(ln for ln in text.splitlines() if "IS MISSING" in ln))
    return net
