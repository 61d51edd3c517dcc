"""CDL-style netlist for KLayout's LVS deck (libs.tech/klayout/lvs/sky130.lvs): MOS as M lines
with the kit's full model names and W/L in metres-suffix form (W=4.75u; KLayout's SPICE reader
wants SI units, the kit's X-subcircuit form is not read as devices), MIM capacitors as C lines
of the deck's device class sky130_fd_pr__model__cap_mim with area A and perimeter P (compared
exactly: written with full precision), xhigh_po resistors as R lines of the binned class.
Fingers (nf) are folded into W: the deck's schematic_simplify joins parallel devices.

bulk_map: net -> net substitutions of MOS bulk terminals (the kit deck extracts every NMOS
body as the substrate; checks/klvs.py states which devices it rewrote)."""
from __future__ import annotations

from ..describe import Cell, Device
from ..models import model
from . import atomic_write


def _line(d: Device, bulk_map: dict[str, str]) -> str:
    m = model(d.model)
    t = {k: d.terminals[k] for k in m.terminals}
    if m.kind in ("nmos", "pmos"):
        b = bulk_map.get(t["b"], t["b"]) if m.kind == "nmos" else t["b"]
        w = d.w * d.mult
        return f"M{d.name} {t['d']} {t['g']} {t['s']} {b} {m.name} W={w!r}u L={d.l!r}u"
    if m.kind == "cap":
        a, p = d.w * d.l * d.mult, 2 * (d.w + d.l) * d.mult
        n = " ".join(t[k] for k in m.terminals)
        return f"C{d.name} {n} sky130_fd_pr__model__cap_mim A={a!r}p P={p!r}u"
    from ..devices.res import magic_name
    n = " ".join(t[k] for k in m.terminals)
    return f"R{d.name} {n} {magic_name(d)} W={d.w!r}u L={d.l!r}u"


def netlist(cell: Cell, bulk_map: dict[str, str] | None = None) -> str:
    bulk_map = bulk_map or {}
    out = []
    for c in cell.subcells() + [cell]:
        out.append(f"* {c.name}: CDL for KLayout LVS, written by signlatchport")
        out.append(f".subckt {c.name} " + " ".join(p.name for p in c.pins))
        out += [_line(d, bulk_map) for d in c.devices]
        for p in c.placements:
            if p.connections:
                out.append(f"X{p.name} " + " ".join(p.connections[q.name] for q in p.cell.pins)
                           + f" {p.cell.name}")
        out.append(f".ends {c.name}")
    return "\n".join(out) + "\n"


def write(cell: Cell, path, bulk_map: dict[str, str] | None = None):
    return atomic_write(path, netlist(cell, bulk_map))
