"""Checks: DRC (KLayout, Magic), LVS (Magic extraction + netgen), RC extraction (Magic).

Every wrapper runs a tool, reads its real result and raises CheckError when it cannot prove
that the tool ran on the intended cell. A missing tool or kit file raises pdk.ToolError."""
from __future__ import annotations

import subprocess
from pathlib import Path

import gdstk

from ..pdk import ToolError, tech, tool


class CheckError(ToolError):
    """A check could not prove its result; the message names tool, cell and file."""


def gds_cell(gds: Path, cell: str) -> tuple[float, float, float, float]:
    """Check that `gds` holds a non-empty cell `cell`; return its bbox (um)."""
    gds = Path(gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise CheckError(f"gds: file {gds} is missing or empty (cell {cell})")
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as e:  # gdstk raises RuntimeError/OSError on bad streams
        raise CheckError(f"gds: cannot read {gds} (cell {cell}): {e}") from None
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise CheckError(f"gds: cell {cell} not in {gds} (cells: {sorted(cells) or 'none'})")
    bb = cells[cell].bounding_box()
    if bb is None:
        raise CheckError(f"gds: cell {cell} in {gds} is empty")
    (x0, y0), (x1, y1) = bb
    return (x0, y0, x1, y1)


def run_magic(script: str, workdir: Path, tag: str, cell: str, timeout: float = 900) -> str:
    """Run a Magic batch script (Tcl body) in workdir; return its log text.

    The body is wrapped so that any Tcl error prints MAGIC_ERROR and the end prints MAGIC_END;
    a missing end marker, an error or a non-zero exit raises CheckError."""
    exe = tool("magic")
    rc = tech("magic", "sky130A.magicrc")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{tag}.tcl"
    log = workdir / f"{tag}.log"
    body = ("if {[catch {\n" + script + "\n} err]} { puts \"MAGIC_ERROR $err\" }\n"
            "puts \"MAGIC_END\"\nquit -noprompt\n")
    tcl.write_text(body)
    try:
        p = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name],
                           cwd=workdir, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CheckError(f"magic: {tag} of cell {cell} timed out after {timeout} s ({tcl})") from None
    text = p.stdout + "\n" + p.stderr
    log.write_text(text)
    for line in text.splitlines():
        if line.startswith("MAGIC_ERROR"):
            raise CheckError(f"magic: {tag} of cell {cell} failed: {line[12:]} (log {log})")
    if p.returncode != 0 or "MAGIC_END" not in text:
        raise CheckError(f"magic: {tag} of cell {cell} did not finish (exit {p.returncode}; log {log})")
    return text


def magic_load(gds: Path, cell: str) -> str:
    """Tcl that reads the GDS, loads the cell and fails unless it exists with a non-empty bbox."""
    return f"""gds read {{{Path(gds).resolve()}}}
if {{[cellname list exists {cell}] eq "0"}} {{ error "cell {cell} not found in GDS" }}
load {cell}
select top cell
set bb [box values]
if {{[lindex $bb 2] <= [lindex $bb 0] || [lindex $bb 3] <= [lindex $bb 1]}} {{ error "cell {cell} has an empty bbox $bb" }}
puts "MAGIC_BBOX $bb"
"""
