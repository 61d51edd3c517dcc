"""The specification: spec/signlatchport.toml, read with tomllib. Every pass mark comes from here."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SPEC_FILE = Path(__file__).resolve().parent.parent / "spec" / "signlatchport.toml"
CORNERS = {"tt": 27.0, "ss": -40.0, "ff": 125.0}  # corner -> temperature (C); the explicit list
# Cross corners for information rows only (no spec line may name them): the kit's sf/fs
# sections at 27 C. Which device is fast in each is checked by drain current (sim/info.py).
INFO_CORNERS = {"sf": 27.0, "fs": 27.0}
BOUNDS = ("max", "min", "abs_max")  # abs_max: |value| <= limit (e.g. a systematic offset)
VIEWS = ("schematic", "extracted")
REQUIRED = ("block", "measure", "bound", "limit", "unit", "corners", "view", "reason")
OPTIONAL = ("conditions", "brief", "revised")


def temperature(corner: str) -> float:
    """Temperature (C) of a spec corner or an information corner."""
    t = {**CORNERS, **INFO_CORNERS}
    if corner not in t:
        raise KeyError(f"unknown corner '{corner}' (spec: {list(CORNERS)}, info: {list(INFO_CORNERS)})")
    return t[corner]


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
    brief: float | str | None = None  # the brief's figure; "none": the brief had no such line;
    #                                   None: not stated in the spec file
    revised: str = ""            # why and when the line departs from the brief (added or changed)

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.block, self.measure, self.view)

    def passes(self, value: float) -> bool:
        if self.bound == "abs_max":
            return abs(value) <= self.limit
        return value <= self.limit if self.bound == "max" else value >= self.limit

    def brief_text(self) -> str:
        """The brief's figure beside the line: 'brief 80 fJ', or 'brief: none'."""
        if self.brief is None:
            return "brief: not stated"
        return "brief: none" if self.brief == "none" else f"brief {self.brief:g} {self.unit}"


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


def _brief(raw: dict, where: str) -> tuple[float | str | None, str]:
    """Optional keys `brief` (the brief's number, or "none" for a line the brief did not have)
    and `revised` (text). A line whose limit differs from its brief figure, or that the brief
    did not have, must say why in `revised`."""
    if "brief" not in raw:
        if "revised" in raw:
            raise SpecError(f"{where}: 'revised' given without 'brief'")
        return None, ""
    b = raw["brief"]
    if isinstance(b, bool) or not (isinstance(b, (int, float)) or b == "none"):
        raise SpecError(f"{where}: brief must be a number or \"none\", not {b!r}")
    rev = raw.get("revised", "")
    if not isinstance(rev, str):
        raise SpecError(f"{where}: revised must be a string, not {rev!r}")
    brief = b if b == "none" else float(b)
    if (brief == "none" or brief != float(raw["limit"])) and not rev.strip():
        raise SpecError(f"{where}: limit {raw['limit']} differs from brief {b!r}: "
                        f"'revised' must give the reason")
    return brief, rev.strip()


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
        for k in REQUIRED:
            if k not in raw:
                raise SpecError(f"{where}: missing '{k}'")
        unknown = sorted(set(raw) - set(REQUIRED) - set(OPTIONAL))
        if unknown:
            raise SpecError(f"{where}: unknown keys {unknown} (known: {list(REQUIRED + OPTIONAL)})")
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
        brief, revised = _brief(raw, where)
        lines.append(SpecLine(raw["block"], raw["measure"], raw["bound"], float(raw["limit"]),
                              raw["unit"], tuple(raw["corners"]), raw["view"], raw["reason"],
                              dict(raw.get("conditions", {})), brief, revised))
    if not lines:
        raise SpecError(f"{path}: no [[line]] entries")
    keys = [ln.key for ln in lines]
    dup = {k for k in keys if keys.count(k) > 1}
    if dup:
        raise SpecError(f"{path}: duplicate spec lines {sorted(dup)}")
    return Spec(tuple(lines), dict(data.get("conditions", {})), path)
