"""Cell registry: name -> factory returning a Cell. `generate` writes SPICE, GDS and LEF."""
from __future__ import annotations

from pathlib import Path
from typing import Callable

from ..describe import Cell

REGISTRY: dict[str, Callable[[], Cell]] = {}


def register(name: str):
    def deco(fn):
        REGISTRY[name] = fn
        return fn
    return deco


def register_examples(examples: dict[str, tuple[float, float]], make) -> None:
    """Register one factory per example size: name -> (w, l) in um, built by make(w, l, name)."""
    for name, (w, l) in examples.items():
        register(name)(lambda w=w, l=l, name=name: make(w, l, name))


def generate(cell: Cell, out: Path) -> list[Path]:
    """Write <cell>.spice, <cell>.gds (if it has a layout) and <cell>.lef into out."""
    from ..writers import spice, gds, lef
    out = Path(out)
    paths = [out / f"{cell.name}.spice"]
    spice.write(cell, paths[0])
    if cell.boundary is not None:
        paths.append(out / f"{cell.name}.gds")
        gds.write(cell, paths[-1])
        paths.append(out / f"{cell.name}.lef")
        lef.write(cell, paths[-1])
    return paths


def load_all() -> dict[str, Callable[[], Cell]]:
    """Import every module of cells/ and devices/ so their @register factories run."""
    import importlib
    import pkgutil
    from .. import devices
    import signlatchport.cells as cells
    for pkg in (cells, devices):
        for m in pkgutil.iter_modules(pkg.__path__):
            importlib.import_module(f"{pkg.__name__}.{m.name}")
    return REGISTRY
