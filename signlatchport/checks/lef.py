"""LEF read-back: KLayout's LEF reader (with the sky130 technology LEF) against the GDS pins.

The KLayout batch script klayout/lef_vs_gds.py does the reading; this wrapper runs it and
compares: same pin names, and every LEF pin rectangle equals a GDS pin-purpose rectangle on
the same metal. Raises CheckError naming the cell and the first difference."""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

from ..pdk import pdk_root, tool
from . import CheckError

SCRIPT = Path(__file__).with_name("klayout") / "lef_vs_gds.py"
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def read_back(lef: Path, gds: Path, cell: str, workdir: Path, timeout: float = 300) -> dict:
    """Run KLayout on (lef, gds); return {'lef': {...}, 'gds': {...}} as the script wrote it."""
    tlef = pdk_root() / TECH_LEF
    for f, what in ((lef, "LEF"), (gds, "GDS"), (tlef, "technology LEF")):
        if not Path(f).is_file():
            raise CheckError(f"lef read-back of cell {cell}: {what} {f} is missing")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / f"{cell}.lef_vs_gds.json"
    out.unlink(missing_ok=True)
    args = [tool("klayout"), "-b", "-r", str(SCRIPT)]
    for k, v in (("lef", lef), ("tlef", tlef), ("gds", gds), ("cell", cell), ("out", out)):
        args += ["-rd", f"{k}={Path(v).resolve() if k != 'cell' else v}"]
    try:
        p = subprocess.run(args, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CheckError(f"klayout: LEF read-back of cell {cell} timed out after {timeout} s") from None
    if p.returncode != 0 or "LEF_VS_GDS_DONE" not in p.stdout or not out.is_file():
        raise CheckError(f"klayout: LEF read-back of cell {cell} failed (exit {p.returncode}): "
                         f"{(p.stderr or p.stdout).strip()[-400:]}")
    return json.loads(out.read_text())


def compare(views: dict, cell: str, tol: float = 0.0015) -> None:
    """Size equals the GDS prBoundary; pins of the LEF equal the GDS pins (names, layers, rectangles within tol um)."""
    lp, gp = views["lef"]["pins"], views["gds"]["pins"]
    ls, gs = views["lef"]["size"], views["gds"]["size"]
    if any(abs(a - b) > tol for a, b in zip(ls, gs)):
        raise CheckError(f"lef read-back of cell {cell}: LEF size {ls} != GDS boundary {gs}")
    if not lp:
        raise CheckError(f"lef read-back of cell {cell}: KLayout found no pins in the LEF")
    if sorted(lp) != sorted(gp):
        raise CheckError(f"lef read-back of cell {cell}: LEF pins {sorted(lp)} != GDS pins {sorted(gp)}")
    for name, shapes in lp.items():
        for layer, r in shapes:
            if not any(gl == layer and all(abs(a - b) <= tol for a, b in zip(r, gr))
                       for gl, gr in gp[name]):
                raise CheckError(f"lef read-back of cell {cell}: pin {name} {layer} {r} has no "
                                 f"equal GDS pin shape (GDS: {gp[name]})")
