"""RC extraction with Magic (extresist + ext2spice cthresh 0 rthresh 0), then proof that the
netlist is a .subckt with the schematic's ports and that it simulates with the combined lib."""
from __future__ import annotations

from pathlib import Path
from typing import Optional

from ..pdk import spice_lib
from ..sim.ngspice import SimError, run
from . import CheckError, gds_cell, magic_load, run_magic
from .lvs import subckt_ports


def magic_pex(gds: Path, cell: str, workdir: Path, schematic_spice: Optional[Path] = None,
              simulate: bool = True) -> Path:
    """Write <workdir>/<cell>.pex.spice; check ports against the schematic and run an op."""
    gds_cell(gds, cell)
    workdir = Path(workdir)
    out = workdir / f"{cell}.pex.spice"
    out.unlink(missing_ok=True)
    script = magic_load(gds, cell) + f"""extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0 rthresh 0
ext2spice extresist on
ext2spice -o {{{out.name}}}
"""
    run_magic(script, workdir, f"{cell}.pex", cell)
    ports = subckt_ports(out, cell)
    if not ports:
        raise CheckError(f"magic: RC netlist {out} has cell {cell} without ports")
    if schematic_spice is not None:
        want = subckt_ports(schematic_spice, cell)
        if sorted(want) != sorted(ports):
            raise CheckError(f"magic: RC netlist {out} ports {ports} != schematic "
                             f"{schematic_spice} ports {want}")
    body = out.read_text().lower()
    if "\nr" not in body and "\nc" not in body:
        raise CheckError(f"magic: RC netlist {out} of cell {cell} has no R or C elements")
    if simulate:
        op_check(out, cell, ports)
    return out


def op_check(netlist: Path, cell: str, ports: list[str]) -> dict[str, float]:
    """Bench (not part of the cell): each port to ground through 1 MOhm, one operating point.
    `.option rshunt=1e12` (1 TOhm from every node to ground, a bench part) gives Magic's
    internal substrate node VSUBS, reached only through capacitors, a DC path.
    Raises CheckError if ngspice cannot load or solve it."""
    deck = netlist.with_name(f"{cell}.pex_op.spice")
    loads = "\n".join(f"Rload{i} {p} 0 1meg" for i, p in enumerate(ports))
    deck.write_text(f"""* bench: RC netlist of {cell} loads and solves (1 MOhm loads are bench parts)
.lib {spice_lib()} tt
.include {netlist.resolve()}
Xdut {' '.join(ports)} {cell}
{loads}
.option rshunt=1e12
.control
op
echo RESULT v0 $&v({ports[0]})
echo RESULT done 1
.endc
.end
""")
    try:
        return run(deck)
    except SimError as e:
        raise CheckError(f"ngspice: RC netlist of cell {cell} does not simulate: {e}") from None
