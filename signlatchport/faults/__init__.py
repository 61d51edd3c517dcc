"""Planted faults: each proves that a named check can fail on the real block.

A fault is one [[fault]] entry of tests/cases/faults.toml: the block, an edit made from the
block's own description (a device or parameter of its netlist for schematic faults, a GDS edit
of its generated layout for layout faults) and `caught_by`, the checks that must each report
it. plant() makes the faulty netlist or GDS; detect() runs the named checks on it and says,
per check, whether it caught the fault. A new block plugs in with one BLOCKS entry.

Checks (names in caught_by):
  spec:<measure>      the block's schematic spec line of <measure> fails at tt (ngspice bench)
  spec_extracted:<measure>  the block's extracted spec line of <measure> fails at tt: the
                      planted GDS is RC-extracted (checks/pex.py) and the bench runs on it
  lvs                 netgen LVS (with the device table) reports no match
  lvs_unique          netgen reports no unique match ("Circuits match uniquely" absent)
  drc_klayout:<rule>  sky130A_mr.drc reports rule <rule> (e.g. m1.2)
  drc_magic:<rule>    Magic drc(full) reports a rule whose text holds (<rule>) (e.g. met1.2)
  rings               the guard-ring check (checks/rings.py) reports at least one failure
  antenna             Magic antennacheck reports at least one violation
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import edits
from .edits import FaultError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "faults.toml"
SCHEMATIC_EDITS = ("device_width", "device_length", "param")
LAYOUT_EDITS = ("ring_gap", "ring_side", "short_pins", "pin_wire", "spacing_cut", "open_gate",
                "open_terminal")
CHECK_KINDS = ("spec", "spec_extracted", "lvs", "lvs_unique", "drc_klayout", "drc_magic", "rings",
               "antenna")
ARG_KINDS = ("spec", "spec_extracted", "drc_klayout", "drc_magic")   # written kind:<argument>
FLASH_FAULT_RANGE = 1.0   # LSB: flash3 fault benches bisect over Tideal(k) +- this (a resistor
#                           at double length moves a transition by ~0.44 LSB, beyond the usual
#                           bracket margin)


@dataclass(frozen=True)
class Block:
    """How to get a block's views: its layout cell and its schematic netlist cell."""
    name: str                   # spec block
    cell: str                   # cell name
    layout: Callable            # () -> Cell with layout (as shipped)
    netlist: Callable           # (params) -> Cell (schematic, what the benches simulate)
    params: Callable            # () -> the shipped parameter object
    drawn: Callable | None = None   # (params) -> Cell with layout (a fault's `params` variant)


def _latch() -> Block:
    from ..cells.strongarm import SIZED, strongarm
    return Block("latch", "strongarm", lambda: strongarm(SIZED),
                 lambda p: strongarm(p, layout=False), lambda: SIZED)


def _doubletail() -> Block:
    from ..cells.doubletail import SIZED, doubletail
    return Block("doubletail", "doubletail", lambda: doubletail(SIZED),
                 lambda p: doubletail(p, layout=False), lambda: SIZED)


def _sh() -> Block:
    from ..cells.bootstrap_sh import ShParams, bootstrap_sh, bootstrap_sh_netlist
    return Block("sh", "bootstrap_sh", bootstrap_sh, bootstrap_sh_netlist, ShParams, bootstrap_sh)


def _flash() -> Block:
    from ..cells.flash3 import SHIPPED, flash3
    return Block("flash3", "flash3", flash3, lambda p: flash3(p, layout=False), lambda: SHIPPED)


BLOCKS: dict[str, Callable[[], Block]] = {"latch": _latch, "sh": _sh, "doubletail": _doubletail,
                                          "flash3": _flash}


@dataclass(frozen=True)
class Fault:
    name: str
    block: str
    edit: str
    args: dict
    caught_by: tuple[str, ...]
    note: str = ""

    @property
    def layout(self) -> bool:
        return self.edit in LAYOUT_EDITS


def load(path: Path | str = CASES) -> list[Fault]:
    """Read and validate the fault list; FaultError names the file and the entry."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FaultError(f"fault list {path} not found") from None
    except tomllib.TOMLDecodeError as e:
        raise FaultError(f"fault list {path}: TOML error: {e}") from None
    out = []
    for i, raw in enumerate(data.get("fault", [])):
        where = f"{path}: [[fault]] #{i + 1} ({raw.get('name', '?')})"
        for k in ("name", "block", "edit", "caught_by"):
            if k not in raw:
                raise FaultError(f"{where}: missing '{k}'")
        if raw["block"] not in BLOCKS:
            raise FaultError(f"{where}: block '{raw['block']}' not in {sorted(BLOCKS)}")
        if raw["edit"] not in SCHEMATIC_EDITS + LAYOUT_EDITS:
            raise FaultError(f"{where}: edit '{raw['edit']}' not in {SCHEMATIC_EDITS + LAYOUT_EDITS}")
        cb = raw["caught_by"]
        if not isinstance(cb, list) or not cb:
            raise FaultError(f"{where}: caught_by must be a non-empty list of checks")
        for c in cb:
            kind = c.split(":")[0]
            if kind not in CHECK_KINDS or (kind in ARG_KINDS) != (":" in c):
                raise FaultError(f"{where}: check '{c}' unknown (kinds {CHECK_KINDS}; "
                                 f"{', '.join(ARG_KINDS)} need ':<measure or rule>')")
        if "params" in raw and not isinstance(raw["params"], dict):
            raise FaultError(f"{where}: params must be a table of parameter fields")
        args = {k: v for k, v in raw.items() if k not in ("name", "block", "edit", "caught_by", "note")}
        out.append(Fault(raw["name"], raw["block"], raw["edit"], args, tuple(cb), raw.get("note", "")))
    names = [f.name for f in out]
    if not out or len(set(names)) != len(names):
        raise FaultError(f"{path}: no faults, or duplicate names {names}")
    return out


@dataclass
class Planted:
    fault: Fault
    path: Path          # faulty netlist (.spice) or GDS
    schematic: Path     # the block's reference netlist (LVS) or the faulty one (benches)
    what: str           # what the edit did
    checks: dict = field(default_factory=dict)   # check -> (caught: bool, detail: str)


def _arg(f: Fault, k: str):
    if k not in f.args:
        raise FaultError(f"fault {f.name}: edit {f.edit} needs '{k}'")
    return f.args[k]


def plant(f: Fault, workdir: Path) -> Planted:
    """Make the faulty view of the block under workdir/<fault name>/."""
    from ..writers import gds as gdsw, spice
    b = BLOCKS[f.block]()
    d = Path(workdir) / f.name
    d.mkdir(parents=True, exist_ok=True)
    where = f"fault {f.name}"
    if f.edit == "device_width":
        cell = edits.device_width(b.netlist(b.params()), _arg(f, "device"), _arg(f, "factor"), where)
        spice.write(cell, d / f"{b.cell}.spice")
        return Planted(f, d / f"{b.cell}.spice", d / f"{b.cell}.spice",
                       f"{f.args['device']} width x{f.args['factor']}")
    if f.edit == "device_length":
        cell = edits.device_length(b.netlist(b.params()), _arg(f, "device"), _arg(f, "factor"), where)
        spice.write(cell, d / f"{b.cell}.spice")
        return Planted(f, d / f"{b.cell}.spice", d / f"{b.cell}.spice",
                       f"{f.args['device']} length x{f.args['factor']}")
    if f.edit == "param":
        cell = b.netlist(edits.param(b.params(), _arg(f, "field"), _arg(f, "value"), where))
        spice.write(cell, d / f"{b.cell}.spice")
        return Planted(f, d / f"{b.cell}.spice", d / f"{b.cell}.spice",
                       f"{type(b.params()).__name__}.{f.args['field']} = {f.args['value']}")
    if "params" in f.args:   # a layout fault on a variant of the block (fields of its params)
        if b.drawn is None:
            raise FaultError(f"{where}: block {f.block} has no drawn(params) for a variant")
        import dataclasses
        try:
            cell = b.drawn(dataclasses.replace(b.params(), **f.args["params"]))
        except TypeError as e:
            raise FaultError(f"{where}: params {f.args['params']}: {e}") from None
    else:
        cell = b.layout()
    clean, sch = d / f"{b.cell}.clean.gds", d / f"{b.cell}.sch.spice"
    gdsw.write(cell, clean)
    spice.write(cell, sch)
    flat = edits.Flat(clean, b.cell)
    if f.edit == "ring_gap":
        what = edits.ring_gap(flat, _arg(f, "ring"), _arg(f, "length"), where)
    elif f.edit == "ring_side":
        what = edits.ring_side(flat, _arg(f, "ring"), where)
    elif f.edit == "short_pins":
        what = edits.short_pins(flat, cell, _arg(f, "pins"), where)
    elif f.edit == "pin_wire":
        what = edits.pin_wire(flat, cell, _arg(f, "pin"), _arg(f, "layer"), _arg(f, "length"), where)
    elif f.edit == "spacing_cut":
        what = "; ".join(edits.spacing_cut(flat, layer, where) for layer in _arg(f, "layers"))
    elif f.edit == "open_terminal":
        what = edits.open_terminal(flat, cell, _arg(f, "device"), _arg(f, "terminal"), where)
    else:  # open_gate
        what = edits.open_gate(flat, clean, d / "locate", _arg(f, "model"), _arg(f, "gate"),
                               _arg(f, "drain"), where)
    return Planted(f, flat.write(d / f"{b.cell}.gds"), sch, what)


def detect(p: Planted, workdir: Path, corner: str = "tt") -> dict[str, tuple[bool, str]]:
    """Run every check of the fault's caught_by on the planted view; check -> (caught, detail)."""
    from .. import spec as specmod
    from ..checks import antenna, drc, lvs, rings
    f, b = p.fault, BLOCKS[p.fault.block]()
    d = Path(workdir) / f.name
    out: dict[str, tuple[bool, str]] = {}
    sims: dict[str, float] = {}
    sims_x: dict[str, float] = {}
    spec = specmod.load()
    kinds = {c.split(":")[0] for c in f.caught_by}
    if "spec" in kinds:
        sims = _simulate(f, b, p.path, d / "sim", corner)
    if "spec_extracted" in kinds:
        from ..checks import pex
        net = pex.magic_pex(p.path, b.cell, d / "pex", simulate=False)
        sims_x = _simulate(f, b, net, d / "sim_x", corner, view="extracted")
    k = m = None
    if "drc_klayout" in kinds:
        k = drc.klayout_drc(p.path, b.cell, d / "drc_klayout", threads=1)
    if "drc_magic" in kinds:
        m = drc.magic_drc(p.path, b.cell, d / "drc_magic")
    r = lvs.lvs(p.path, p.schematic, b.cell, d / "lvs") if kinds & {"lvs", "lvs_unique"} else None
    for c in f.caught_by:
        kind, _, arg = c.partition(":")
        if kind in ("spec", "spec_extracted"):
            view = "schematic" if kind == "spec" else "extracted"
            ln = spec.line(b.name, arg, view)
            v = (sims if kind == "spec" else sims_x)[arg]
            out[c] = (not ln.passes(v), f"{arg} {corner} {view} = {v:.4g} {ln.unit} vs "
                                        f"{ln.bound} {ln.limit:g}")
        elif kind == "drc_klayout":
            n = k.get(arg, 0)
            out[c] = (n > 0, f"KLayout {arg}: {n} (all: {dict(sorted(k.items()))})")
        elif kind == "drc_magic":
            hits = {w: n for w, n in m.items() if f"({arg})" in w}
            out[c] = (bool(hits), f"Magic ({arg}): {hits} (all: {m})")
        elif kind == "lvs":
            out[c] = (not r.match, f"netgen: {r.final.splitlines()[0] if r.final else ''}; "
                                   f"device table {r.device_table[:2]}")
        elif kind == "lvs_unique":
            out[c] = (not r.unique, f"netgen: {r.final.splitlines()[0] if r.final else ''}")
        elif kind == "rings":
            rr = rings.ring_check(p.path, b.cell, d / "rings")
            out[c] = (rr.violations > 0, f"{rr.violations} failure(s): {rr.summary()}")
        elif kind == "antenna":
            a = antenna.magic_antenna(p.path, b.cell, d / "antenna")
            out[c] = (a.count > 0, f"{a.count} violation(s): {a.violations[:3]}")
    p.checks = out
    return out


# S/H measure -> the bench decks (sim/sh.py kinds) that give it
SH_DECKS = {"ron_variation": ("ron",), "sfdr": ("fft",), "sfdr_50ohm": ("fftr",),
            "hold_feedthrough": ("feed",)}


def _simulate(f: Fault, b: Block, netlist: Path, out: Path, corner: str,
              view: str = "schematic") -> dict[str, float]:
    """The spec measures the fault's spec checks of this view need, at one corner."""
    prefix = "spec:" if view == "schematic" else "spec_extracted:"
    want = {c.split(":")[1] for c in f.caught_by if c.startswith(prefix)}
    vals: dict[str, float] = {}
    from ..sim import latch
    if b.name in latch.COMPARATORS:
        if want - {"offset_mean"} or view != "schematic":
            raise FaultError(f"fault {f.name}: {b.name} spec checks {sorted(want)}: only "
                             f"offset_mean of the schematic")
        vals["offset_mean"] = latch.systematic_offset(netlist, corner, out,
                                                      latch.COMPARATORS[b.name]) * 1e3
    elif b.name == "flash3":
        from ..sim import flash
        rows = flash.run_benches("schematic", netlist, (corner,), only=("tp",), jobs=2,
                                 out=out, record=False, half_range=FLASH_FAULT_RANGE)
        vals = {r.measure: r.value for r in rows if r.corner == corner}
    elif b.name == "sh":
        from ..sim import sh
        if want - set(SH_DECKS):
            raise FaultError(f"fault {f.name}: S/H spec checks {sorted(want - set(SH_DECKS))} "
                             f"have no bench here (known: {sorted(SH_DECKS)})")
        kinds = tuple(k for k in sh.KINDS if any(k in SH_DECKS[m] for m in want))
        rows, _ = sh.run(netlist, view, [corner], 2, plots=False,
                         tag=f"_fault_{f.name}" + ("" if view == "schematic" else "_x"), kinds=kinds)
        vals = {r.measure: r.value for r in rows}
    missing = want - set(vals)
    if missing:
        raise FaultError(f"fault {f.name}: no bench gives {sorted(missing)} for block {b.name}")
    return vals
