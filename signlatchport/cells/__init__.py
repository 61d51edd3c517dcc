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


VIEW_SUFFIXES = (".spice", ".gds", ".lef")


def remove_views(name: str, out: Path) -> None:
    """Delete a cell's earlier views in out, so that none looks current after a failed run."""
    for s in VIEW_SUFFIXES:
        (Path(out) / f"{name}{s}").unlink(missing_ok=True)


def generate(cell: Cell, out: Path) -> list[Path]:
    """Write <cell>.spice, <cell>.gds (if it has a layout) and <cell>.lef into out: earlier
    views removed first, the new ones written into a scratch folder and moved in together
    only once all were written (a failure leaves none of this cell's views)."""
    import os
    import shutil
    import tempfile
    from ..writers import spice, gds, lef
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    remove_views(cell.name, out)
    tmp = Path(tempfile.mkdtemp(dir=out, prefix=f".{cell.name}."))
    try:
        names = [f"{cell.name}.spice"]
        spice.write(cell, tmp / names[0])
        if cell.boundary is not None:
            names += [f"{cell.name}.gds", f"{cell.name}.lef"]
            gds.write(cell, tmp / names[1])
            lef.write(cell, tmp / names[2])
        for n in names:
            os.replace(tmp / n, out / n)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return [out / n for n in names]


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
