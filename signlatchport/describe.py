"""Typed description of circuits and layouts: Device, Pin, Placement, Shape, Cell.

One Cell yields the SPICE netlist, the GDS and the LEF (writers/), so they cannot disagree.
Units: um for every length and coordinate. Validation happens at construction and raises
DescriptionError naming the cell and the field.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Optional

from .models import model as lookup_model

GRID_UM = 0.005  # manufacturing grid (SKY130: 5 nm)
DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "power", "ground", "clock", "analog")
ORIENTATIONS = ("R0", "R90", "R180", "R270", "MX", "MY")


class DescriptionError(ValueError):
    """A cell description is invalid; message names the cell and the field."""


def on_grid(v: float) -> bool:
    return abs(round(v / GRID_UM) * GRID_UM - v) < 1e-7


def snap(v: float) -> float:
    return round(round(v / GRID_UM) * GRID_UM, 4)


Rect = tuple[float, float, float, float]  # x0, y0, x1, y1 in um


def check_params(p, mins=None, zero_ok: tuple[str, ...] = ()) -> None:
    """Validate a cell's parameter dataclass at construction (call from its __post_init__);
    raise DescriptionError naming Class.field. Every int/float field is finite and > 0 (0 only
    for the fields in zero_ok, meaning "absent"); every field in mins is at least that (um, or a
    count); every field named *_model is a kit model. Bools and strings otherwise pass. mins may
    be a function returning the dict (called once the model fields are known to be valid)."""
    import math
    from dataclasses import fields
    cls = type(p).__name__
    for f in fields(p):
        if f.name.endswith("_model"):
            try:
                lookup_model(getattr(p, f.name))
            except ValueError as e:
                raise DescriptionError(f"{cls}.{f.name}: {e}") from None
    mins = (mins() if callable(mins) else mins) or {}
    for f in fields(p):
        v, where = getattr(p, f.name), f"{cls}.{f.name}"
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            continue
        if not math.isfinite(v) or v < 0 or (v == 0 and f.name not in zero_ok):
            raise DescriptionError(f"{where} = {v}: must be a positive size"
                                   + (" (or 0: absent)" if f.name in zero_ok else ""))
        if f.name in mins and v != 0 and v < mins[f.name] - 1e-9:
            raise DescriptionError(f"{where} = {v}: below the minimum {mins[f.name]:g}")


@dataclass(frozen=True)
class Device:
    """One kit primitive instance. terminals maps the kit terminal name to a net."""
    name: str
    model: str
    terminals: dict[str, str]
    w: float            # um (total width per finger times nf for MOS; cap W; res W)
    l: float            # um
    nf: int = 1         # fingers (MOS)
    mult: int = 1       # parallel copies
    dummy: bool = False  # layout dummy (tied off), still in the netlist

    def __post_init__(self):
        try:
            m = lookup_model(self.model)
        except ValueError as e:
            raise DescriptionError(f"device {self.name}: {e}") from None
        object.__setattr__(self, "model", m.name)
        if set(self.terminals) != set(m.terminals):
            raise DescriptionError(f"device {self.name}: terminals {sorted(self.terminals)} "
                                   f"!= kit terminals {list(m.terminals)} of {m.name}")
        if self.nf < 1 or self.mult < 1:
            raise DescriptionError(f"device {self.name}: nf={self.nf}, mult={self.mult} must be >= 1")
        if self.w / self.nf < m.min_w - 1e-9:
            raise DescriptionError(f"device {self.name}: W per finger {self.w / self.nf:.3f} um "
                                   f"below kit minimum {m.min_w} um for {m.name}")
        if self.l < m.min_l - 1e-9:
            raise DescriptionError(f"device {self.name}: L {self.l} um below kit minimum "
                                   f"{m.min_l} um for {m.name}")
        for f in ("w", "l"):
            if not on_grid(getattr(self, f)):
                raise DescriptionError(f"device {self.name}: {f}={getattr(self, f)} um off the 5 nm grid")

    @property
    def kind(self) -> str:
        return lookup_model(self.model).kind


@dataclass(frozen=True)
class Pin:
    """A cell port. layer/rect are set once the cell has a layout (rect in um)."""
    name: str
    direction: str = "inout"
    use: str = "signal"
    layer: str = "met1"
    rect: Optional[Rect] = None
    description: str = ""

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise DescriptionError(f"pin {self.name}: direction '{self.direction}' not in {DIRECTIONS}")
        if self.use not in USES:
            raise DescriptionError(f"pin {self.name}: use '{self.use}' not in {USES}")


@dataclass(frozen=True)
class Shape:
    """A drawn polygon on a named drawing layer (points in um)."""
    layer: str
    points: tuple[tuple[float, float], ...]

    @staticmethod
    def rect(layer: str, x0: float, y0: float, x1: float, y1: float) -> "Shape":
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        return Shape(layer, ((x0, y0), (x1, y0), (x1, y1), (x0, y1)))

    def bbox(self) -> Rect:
        xs = [p[0] for p in self.points]
        ys = [p[1] for p in self.points]
        return (min(xs), min(ys), max(xs), max(ys))


@dataclass(frozen=True)
class Label:
    """Net name text. pin=True puts it on the pin purpose (becomes a port), else label purpose."""
    text: str
    layer: str
    x: float
    y: float
    pin: bool = False


@dataclass(frozen=True)
class Placement:
    """An instance of a sub-cell's layout at (x, y) um with an orientation."""
    name: str
    cell: "Cell"
    x: float = 0.0
    y: float = 0.0
    orientation: str = "R0"
    connections: dict[str, str] = field(default_factory=dict)  # sub-cell pin -> parent net

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise DescriptionError(f"placement {self.name}: orientation '{self.orientation}' "
                                   f"not in {ORIENTATIONS}")
        for f in ("x", "y"):
            if not on_grid(getattr(self, f)):
                raise DescriptionError(f"placement {self.name}: {f}={getattr(self, f)} off the 5 nm grid")


@dataclass
class Cell:
    """A circuit and (optionally) its layout.

    devices: kit primitives of this cell. placements: sub-cells (their connections make the
    netlist hierarchy; their layouts are placed in GDS). shapes/labels: layout drawn at this level.
    """
    name: str
    pins: list[Pin]
    devices: list[Device] = field(default_factory=list)
    placements: list[Placement] = field(default_factory=list)
    shapes: list[Shape] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    boundary: Optional[Rect] = None
    params: object = None  # the cell's typed parameter object, if any

    def __post_init__(self):
        self.validate()

    def validate(self) -> None:
        names = [p.name for p in self.pins]
        dup = {n for n in names if names.count(n) > 1}
        if dup:
            raise DescriptionError(f"cell {self.name}: duplicate pins {sorted(dup)}")
        inst = [d.name for d in self.devices] + [p.name for p in self.placements]
        dup = {n for n in inst if inst.count(n) > 1}
        if dup:
            raise DescriptionError(f"cell {self.name}: duplicate instance names {sorted(dup)}")
        for p in self.placements:
            missing = {q.name for q in p.cell.pins} - set(p.connections)
            if p.connections and missing:
                raise DescriptionError(f"cell {self.name}: placement {p.name} leaves pins "
                                       f"{sorted(missing)} of {p.cell.name} unconnected")
        if not self.devices and not any(p.connections for p in self.placements):
            return  # layout-only cell
        use = self.net_use()
        floating = sorted(n for n, k in use.items() if k < 2 and n not in names)
        if floating:
            raise DescriptionError(f"cell {self.name}: floating nets {floating} "
                                   f"(one terminal and not a pin)")
        unused = sorted(n for n in names if n not in use)
        if unused:
            raise DescriptionError(f"cell {self.name}: pins {unused} connect to nothing")
        for s in self.shapes:
            for x, y in s.points:
                if not (on_grid(x) and on_grid(y)):
                    raise DescriptionError(f"cell {self.name}: shape on {s.layer} has "
                                           f"off-grid point ({x}, {y})")

    def net_use(self) -> dict[str, int]:
        """Net -> number of device/sub-cell terminals on it."""
        use: dict[str, int] = {}
        for d in self.devices:
            for n in d.terminals.values():
                use[n] = use.get(n, 0) + 1
        for p in self.placements:
            for n in p.connections.values():
                use[n] = use.get(n, 0) + 1
        return use

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"cell {self.name}: no pin '{name}'")

    def subcells(self) -> list["Cell"]:
        """Every distinct sub-cell with connections (netlist hierarchy), depth first."""
        seen: dict[str, Cell] = {}
        for p in self.placements:
            if p.connections:
                for c in p.cell.subcells() + [p.cell]:
                    seen.setdefault(c.name, c)
        return list(seen.values())
