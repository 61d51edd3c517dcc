"""Block registry: one entry per signed-off block, read by the hand-over (views, OpenROAD,
KLayout LVS) and the per-block datasheets. A new block plugs in with one `register(Block(...))`
line in its cell module (or below), nothing else.

  name      spec block of its rows in build/summary.json ("latch", "sh", "doubletail" ...)
  cell      registered cell name (cells/__init__.REGISTRY): its drawn form, the one with the
            layout, whose SPICE, LEF and GDS are the shipped views
  title     datasheet heading
  kind      bench family (KINDS): "comparator" (sim/latch.py Comparator benches), "sh" or
            "flash" (sim/flash.py: a converter tile, transition points and codes)
  schematic factory of the schematic form the spec benches simulate (None: the drawn form)
  va_module Verilog-A model in hdl/<va_module>.va with the cell's pin order, or None
  va_params parameter names of that model calibrated from the transistor benches
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable, Optional

from .describe import Cell


@dataclass(frozen=True)
class Block:
    name: str
    cell: str
    title: str
    kind: str
    schematic: Optional[Callable[[], Cell]] = None
    va_module: Optional[str] = None
    va_params: tuple[str, ...] = ()
    plots: tuple[tuple[str, str], ...] = field(default_factory=tuple)  # (title, build path)

    def drawn(self) -> Cell:
        """The cell as drawn (with layout): source of the committed views."""
        from .cells import load_all
        reg = load_all()
        if self.cell not in reg:
            raise KeyError(f"block {self.name}: cell '{self.cell}' is not registered")
        return reg[self.cell]()

    def schematic_cell(self) -> Cell:
        return self.schematic() if self.schematic else self.drawn()


BLOCKS: dict[str, Block] = {}


KINDS = ("comparator", "sh", "flash")


def register(b: Block) -> Block:
    if b.kind not in KINDS:
        raise ValueError(f"block {b.name}: kind '{b.kind}' not in {KINDS}")
    BLOCKS[b.name] = b
    return b


def by_cell(cell: str) -> Block:
    for b in BLOCKS.values():
        if b.cell == cell:
            return b
    raise KeyError(f"no block with cell '{cell}' (blocks: {sorted(BLOCKS)})")


def _latch_schematic() -> Cell:
    from .cells.strongarm import SIZED, strongarm
    return strongarm(SIZED, layout=False)


def _doubletail_schematic() -> Cell:
    from .cells.doubletail import SIZED, doubletail
    return doubletail(SIZED, layout=False)


def _sh_schematic() -> Cell:
    from .cells.bootstrap_sh import ShParams, bootstrap_sh_netlist
    return bootstrap_sh_netlist(ShParams())


register(Block("latch", "strongarm", "StrongARM latch comparator", "comparator", _latch_schematic,
               "strongarm_va", ("t0", "tau", "vfs"),
               (("Delay against input difference (schematic, tt/ss/ff)",
                 "latch/schematic/delay_vs_input.png"),
                ("Offset histogram with Gaussian fit (Monte Carlo, schematic)",
                 "latch/schematic/offset_hist.png"),
                ("Decision waveform (schematic, tt, +10 mV)",
                 "latch/schematic/decision_waveform.png"),
                ("Delay, energy and offset against vcm (schematic, tt/ss; information rows)",
                 "info/latch_vcm_sweep.png"),
                ("Layout (mirror image of itself with the twin nets swapped)",
                 "layout/strongarm.png"))))
register(Block("doubletail", "doubletail", "Double-tail latch comparator", "comparator",
               _doubletail_schematic, "strongarm_va", ("t0", "tau", "vfs"),
               (("Delay against input difference (schematic, tt/ss/ff)",
                 "latch/doubletail/schematic/delay_vs_input.png"),
                ("Offset histogram with Gaussian fit (Monte Carlo, schematic)",
                 "latch/doubletail/schematic/offset_hist.png"),
                ("Decision waveform (schematic, tt, +10 mV)",
                 "latch/doubletail/schematic/decision_waveform.png"),
                ("Delay, energy and offset against vcm, both latches (schematic, tt/ss)",
                 "info/comparators_schematic_vcm_sweep.png"))))
register(Block("sh", "bootstrap_sh", "Bootstrapped sample-and-hold", "sh", _sh_schematic,
               "bootstrap_sw_va", ("ron0", "k", "k2", "chold"),
               (("Switch Ron against input (schematic)", "sh/schematic_ron.png"),
                ("Held-output spectrum, 64-point coherent FFT, ideal and 50 ohm source "
                 "(schematic)", "sh/schematic_spectrum.png"),
                ("Held-output spectrum, 64-point coherent FFT, ideal and 50 ohm source "
                 "(extracted)", "sh/extracted_spectrum.png"))))


def _flash_schematic() -> Cell:
    from .cells.flash3 import flash3
    return flash3(layout=False)


register(Block("flash3", "flash3", "3-bit flash tile", "flash", _flash_schematic, "flash3_va",
               (), (("Code against vin, slow ramp (schematic, tt)", "flash3/schematic/staircase.png"),
                    ("DNL and INL (schematic, tt/ss/ff)", "flash3/schematic/dnl_inl.png"))))
