"""Tool glue for the hand-over views: openvaf, xschem, DUT netlists. Outputs go to build/handover."""
from __future__ import annotations

import subprocess
from pathlib import Path

from ..pdk import ToolError, pdk_root, tool

ROOT = Path(__file__).resolve().parents[2]
HDL = ROOT / "hdl"
XSCHEM = ROOT / "xschem"
BUILD = ROOT / "build" / "handover"
CELLS = ("strongarm", "bootstrap_sh")
VA_OF = {"strongarm": "strongarm_va", "bootstrap_sh": "bootstrap_sw_va"}


def compile_va(module: str, out: Path = BUILD / "osdi") -> Path:
    """Compile hdl/<module>.va with openvaf into out/<module>.osdi; return its path."""
    src = HDL / f"{module}.va"
    if not src.exists():
        raise ToolError(f"Verilog-A source {src} not found")
    out.mkdir(parents=True, exist_ok=True)
    osdi = out / f"{module}.osdi"
    p = subprocess.run([tool("openvaf"), str(src), "-o", str(osdi)], capture_output=True, text=True)
    if p.returncode != 0 or not osdi.exists():
        raise ToolError(f"openvaf failed on {src} (exit {p.returncode}): {p.stderr.strip()[-800:]}")
    return osdi


def schematic_cell(name: str, reg):
    """The schematic netlist the benches simulate (the layout form splits and folds devices)."""
    if name == "strongarm":
        from ..cells.strongarm import SIZED, strongarm
        return strongarm(SIZED, layout=False)
    if name == "bootstrap_sh":
        from ..cells.bootstrap_sh import ShParams, bootstrap_sh_netlist
        return bootstrap_sh_netlist(ShParams())
    return reg[name]()


def write_transistor_netlists(out: Path = BUILD / "gen") -> Path:
    """Write <cell>.spice for both cells from their descriptions (same writer as `gen`)."""
    from ..cells import load_all
    from ..writers import spice
    reg = load_all()
    for name in CELLS:
        if name not in reg:
            raise ToolError(f"cell '{name}' is not registered (signlatchport/cells/{name}.py)")
        spice.write(schematic_cell(name, reg), out / f"{name}.spice")
    return out


def write_va_wrappers(latch: dict[str, float], switch: dict[str, float],
                      out: Path = BUILD / "va") -> Path:
    """Write strongarm.spice and bootstrap_sh.spice wrapping the Verilog-A models with the
    given model parameters (SI units), plus .spiceinit loading both OSDI files."""
    out.mkdir(parents=True, exist_ok=True)
    osdi = [compile_va(m) for m in VA_OF.values()]

    def sub(cell: str, pins: str, module: str, pars: dict[str, float]) -> str:
        p = " ".join(f"{k}={v:.6g}" for k, v in pars.items())
        return (f"* {cell}: Verilog-A hand-over model ({module}), parameters from calibration\n"
                f".subckt {cell} {pins}\nN1 {pins} {module}_cal\n"
                f".model {module}_cal {module} {p}\n.ends {cell}\n")
    (out / "strongarm.spice").write_text(
        sub("strongarm", "clk inp inn outp outn vdd vss", "strongarm_va", latch))
    (out / "bootstrap_sh.spice").write_text(
        sub("bootstrap_sh", "vin vout clk vdd vss", "bootstrap_sw_va", switch))
    write_spiceinit(out, osdi)
    return out


def write_spiceinit(folder: Path, osdi: list[Path]) -> None:
    """ngspice reads .spiceinit from the deck's folder: load the OSDI models there."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi {p}\n" for p in osdi))


def bench_tcl(dut_dir: Path) -> str:
    """tcl presets for the xschem benches: DUT folder and conditions from the spec file."""
    from .. import spec as specmod
    sp = specmod.load()
    la, sh = sp.cond("latch"), sp.cond("sh")
    vals = {"slp_dut_dir": Path(dut_dir).resolve(), "slp_vdd": la["vdd_v"], "slp_vcm": la["vcm_v"],
            "slp_cload": la["cload_f"], "slp_per": 1 / la["fclk_hz"],
            "slp_edge": la["tclk_edge_s"] / 0.8, "slp_per_sh": 1 / sh["fs_hz"]}
    if sh["vdd_v"] != la["vdd_v"]:
        raise ToolError(f"{sp.path}: latch and sh vdd_v differ; the benches share one slp_vdd")
    return "; ".join(f"set {k} {v:g}" if isinstance(v, float) else f"set {k} {v}"
                     for k, v in vals.items())


def netlist_xschem(bench: str, dut_dir: Path, out: Path) -> Path:
    """Netlist xschem/<bench>.sch in batch with the DUT netlists taken from dut_dir."""
    sch = XSCHEM / f"{bench}.sch"
    if not sch.exists():
        raise ToolError(f"xschem bench {sch} not found")
    pdk_root()
    out.mkdir(parents=True, exist_ok=True)
    cmd = [tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEM / "xschemrc"),
           "--tcl", bench_tcl(dut_dir), "-o", str(out), str(sch)]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    net = out / f"{bench}.spice"
    if p.returncode != 0 or not net.exists():
        raise ToolError(f"xschem netlisting of {sch} failed (exit {p.returncode}): {p.stderr[-800:]}")
    text = net.read_text()
    if "IS MISSING" in text:
        raise ToolError(f"{net}: xschem did not find a symbol: "
                        + next(ln for ln in text.splitlines() if "IS MISSING" in ln))
    return net
