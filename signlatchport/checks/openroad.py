"""OpenROAD reads the kit's sky130 technology LEF (from $PDK_ROOT, not copied) and a block's
LEF, places the block as a fixed macro in a small floorplan, runs check_placement and the
detailed router's pin access (pin_access), and checks that every pin shape lies inside the
placed macro's outline and that no two pins' shapes touch. The installed flow's make targets are not used: openroad runs the Tcl
script of templates/openroad_macro.tcl.j2 directly (openroad -exit -no_init).

Pass: openroad exits 0, no [ERROR], no check_placement violation, every signal pin has an
access point (#macroNoAp = 0, #macroGenAp >= number of signal pins), every pin inside, no two pins touching.
Pins that DRT reports as off the routing grid at the chosen placement (DRT-0418) are
information: the router still reached them (planar access points)."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from ..describe import Cell
from ..pdk import pdk_root, tool
from . import CheckError

ROOT = Path(__file__).resolve().parents[2]
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
SITE, SITE_W, ROW_H = "unithd", 0.46, 2.72   # sky130_fd_sc_hd site (tech LEF SITE unithd)
MARGIN = 20.0                                   # um of free floorplan around the macro


@dataclass
class MacroResult:
    ok: bool
    signal_pins: int
    access_points: int          # #macroGenAp: access points generated on the macro's pins
    no_access: int              # #macroNoAp: pins without one
    offgrid: list[str]          # DRT-0418: pins with no shape on a routing track here
    outside: list[str]          # pins outside the macro outline
    shorts: list[str]           # pairs of pins whose shapes touch on one layer
    errors: list[str] = field(default_factory=list)
    log: Path | None = None


def tech_lef() -> Path:
    p = pdk_root() / TECH_LEF
    if not p.is_file():
        raise CheckError(f"openroad: kit technology LEF {p} is missing")
    return p


def move_pin(lef_text: str, pin: str, dx: float, dy: float) -> str:
    """The LEF with every RECT of PIN `pin` moved by (dx, dy) um (a planted fault)."""
    m = re.search(rf"(  PIN {re.escape(pin)}\n.*?  END {re.escape(pin)}\n)", lef_text, re.S)
    if not m:
        raise ValueError(f"LEF has no PIN {pin}")

    def mv(r):
        x0, y0, x1, y1 = (float(v) for v in r.groups())
        return f"RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f} ;"
    block = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", mv, m.group(1))
    return lef_text[:m.start()] + block + lef_text[m.end():]


def _size(lef_text: str, cell: str) -> tuple[float, float]:
    m = re.search(r"SIZE (\S+) BY (\S+) ;", lef_text)
    if not m:
        raise CheckError(f"openroad: LEF of {cell} has no SIZE")
    return float(m.group(1)), float(m.group(2))


def verilog(cell: Cell, top: str) -> str:
    sig = [p for p in cell.pins if p.use not in ("power", "ground")]
    ports = ", ".join(p.name for p in sig)
    decl = "\n".join(f"  {'output' if p.direction == 'output' else 'input'} {p.name};" for p in sig)
    conn = ", ".join(f".{p.name}({p.name})" for p in sig)
    return (f"module {top} ({ports});\n{decl}\n  {cell.name} u_dut ({conn});\nendmodule\n")


def macro_check(lef: Path, cell: Cell, workdir: Path, timeout: float = 300) -> MacroResult:
    lef = Path(lef)
    if not lef.is_file():
        raise CheckError(f"openroad: LEF {lef} of cell {cell.name} is missing")
    w, h = _size(lef.read_text(), cell.name)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    top = f"{cell.name}_macro_top"
    (workdir / "top.v").write_text(verilog(cell, top))
    # macro on the site grid, MARGIN from the die edge; core 5 um inside the die
    x = round(round(MARGIN / SITE_W) * SITE_W, 3)
    y = round(round(MARGIN / ROW_H) * ROW_H, 3)
    die = (0, 0, round(x + w + MARGIN, 3), round(y + h + MARGIN, 3))
    core = (5, 5, die[2] - 5, die[3] - 5)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                             undefined=jinja2.StrictUndefined)
    tcl = env.get_template("openroad_macro.tcl.j2").render(
        tech_lef=tech_lef(), lef=lef.resolve(), verilog=(workdir / "top.v").resolve(), top=top,
        die=die, core=core, site=SITE, loc=(x, y))
    script = workdir / "macro.tcl"
    script.write_text(tcl)
    log = workdir / "openroad.log"
    try:
        p = subprocess.run([tool("openroad"), "-exit", "-no_init", str(script.name)], cwd=workdir,
                           capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CheckError(f"openroad: macro check of {cell.name} timed out after {timeout} s") from None
    text = p.stdout + "\n" + p.stderr
    log.write_text(text)
    return parse(text, cell, p.returncode, log)


def parse(text: str, cell: Cell, rc: int, log: Path | None = None) -> MacroResult:
    nsig = sum(p.use not in ("power", "ground") for p in cell.pins)
    errors = [ln.strip() for ln in text.splitlines() if "[ERROR" in ln or ln.startswith("Error:")]
    if "SLP_DONE" not in text and not errors:
        errors.append(f"openroad stopped before the end of the script (exit {rc})")
    if rc != 0 and not errors:
        errors.append(f"openroad exit {rc}")
    gen = re.search(r"#macroGenAp\s*=\s*(\d+)", text)
    noap = re.search(r"#macroNoAp\s*=\s*(\d+)", text)
    offgrid = re.findall(r"Term u_dut/(\S+) has no pins on routing grid", text)
    outside = re.findall(r"SLP_PIN_OUTSIDE (\S+)", text)
    inside = re.findall(r"SLP_PIN_INSIDE (\S+)", text)
    shorts = [" ".join(m) for m in re.findall(r"SLP_PIN_SHORT (\S+) (\S+) (\S+)", text)]
    if re.search(r"check_placement|DPL-0[0-9]+", text) and "violation" in text.lower():
        errors.append("check_placement reported a violation")
    n_gen = int(gen.group(1)) if gen else 0
    n_no = int(noap.group(1)) if noap else -1
    if not errors and (gen is None or noap is None):
        errors.append("pin_access printed no macro access-point counts")
    if not errors and len(inside) + len(outside) != len(cell.pins):
        errors.append(f"pin check saw {len(inside) + len(outside)} of {len(cell.pins)} pins")
    ok = not errors and n_no == 0 and n_gen >= nsig and not outside and not shorts
    return MacroResult(ok, nsig, n_gen, n_no, offgrid, outside, shorts, errors, log)
