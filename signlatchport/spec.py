"""The specification: spec/signlatchport.toml, read with tomllib. Every pass mark comes from here."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SPEC_FILE = Path(__file__).resolve().parent.parent / "spec" / "signlatchport.toml"
CORNERS = {"tt": 27.0, "ss": -40.0, "ff": 125.0}  # corner -> temperature (C); the explicit list
BOUNDS = ("max", "min")
VIEWS = ("schematic", "extracted")


class SpecError(ValueError):
    """The spec file is broken; message names the file and the entry."""


@dataclass(frozen=True)
class SpecLine:
    block: str
    measure: str
    bound: str
    limit: float
    unit: str
    corners: tuple[str, ...]
    view: str
    reason: str
    conditions: dict = field(default_factory=dict)

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.block, self.measure, self.view)

    def passes(self, value: float) -> bool:
        return value <= self.limit if self.bound == "max" else value >= self.limit


@dataclass(frozen=True)
class Spec:
    lines: tuple[SpecLine, ...]
    conditions: dict  # block -> default conditions
    path: Path

    def line(self, block: str, measure: str, view: str = "schematic") -> SpecLine:
        for ln in self.lines:
            if ln.key == (block, measure, view):
                return ln
        raise KeyError(f"{self.path}: no spec line for {block}/{measure} view={view}")

    def cond(self, block: str) -> "Conditions":
        """[conditions.<block>] as a dict whose missing key raises SpecError naming the file
        and the section."""
        return Conditions(self.conditions.get(block, {}), where=f"{self.path}: [conditions.{block}]")


class Conditions(dict):
    """One [conditions.<block>] table; c[key] of a key it lacks names the file and section."""

    def __init__(self, data, where: str):
        super().__init__(data)
        self.where = where

    def __missing__(self, key):
        raise SpecError(f"{self.where} lacks '{key}' (has: {', '.join(sorted(self)) or 'nothing'})")


def load(path: Path | str = SPEC_FILE) -> Spec:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"spec file {path} not found") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"spec file {path}: TOML error: {e}") from None
    lines = []
    for i, raw in enumerate(data.get("line", [])):
        where = f"{path}: [[line]] #{i + 1} ({raw.get('block', '?')}/{raw.get('measure', '?')})"
        for k in ("block", "measure", "bound", "limit", "unit", "corners", "view", "reason"):
            if k not in raw:
                raise SpecError(f"{where}: missing '{k}'")
        if raw["bound"] not in BOUNDS:
            raise SpecError(f"{where}: bound '{raw['bound']}' not in {BOUNDS}")
        if raw["view"] not in VIEWS:
            raise SpecError(f"{where}: view '{raw['view']}' not in {VIEWS}")
        bad = [c for c in raw["corners"] if c not in CORNERS]
        if bad:
            raise SpecError(f"{where}: unknown corners {bad} (known: {list(CORNERS)})")
        if not isinstance(raw["limit"], (int, float)):
            raise SpecError(f"{where}: limit must be a number")
        if not str(raw["reason"]).strip():
            raise SpecError(f"{where}: empty reason")
        lines.append(SpecLine(raw["block"], raw["measure"], raw["bound"], float(raw["limit"]),
                              raw["unit"], tuple(raw["corners"]), raw["view"], raw["reason"],
                              dict(raw.get("conditions", {}))))
    if not lines:
        raise SpecError(f"{path}: no [[line]] entries")
    keys = [ln.key for ln in lines]
    dup = {k for k in keys if keys.count(k) > 1}
    if dup:
        raise SpecError(f"{path}: duplicate spec lines {sorted(dup)}")
    return Spec(tuple(lines), dict(data.get("conditions", {})), path)
