"""The one list of figures not yet met (spec/unmet.toml), each with its cause.

A row is a spec line at one corner and view that fails ("spec"), or a simulation that
disagrees with the hand analysis beyond its stated factor ("analysis"), or the hand analysis
of the shipped sizing against the spec ("analysis-spec"). The tests require the set of
failures to EQUAL this list: a new failure fails, and so does a row that no longer fails.
Nothing here changes a limit; `make check-spec` still reports these lines as FAIL, prints
this list, and no release is cut while it holds a row (`make release-check`).
"""
from __future__ import annotations

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

UNMET_FILE = Path(__file__).resolve().parent.parent / "spec" / "unmet.toml"
KINDS = ("spec", "analysis", "analysis-spec")


class UnmetError(ValueError):
    """spec/unmet.toml is broken; the message names the file and the row."""


@dataclass(frozen=True)
class Unmet:
    kind: str
    block: str
    measure: str
    corner: str
    view: str
    cause: str

    @property
    def key(self) -> tuple[str, str, str, str, str]:
        return (self.kind, self.block, self.measure, self.corner, self.view)


def load(path: Path | str = UNMET_FILE) -> list[Unmet]:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise UnmetError(f"unmet list {path} not found") from None
    except tomllib.TOMLDecodeError as e:
        raise UnmetError(f"unmet list {path}: TOML error: {e}") from None
    rows = []
    for i, raw in enumerate(data.get("row", [])):
        where = f"{path}: [[row]] #{i + 1}"
        missing = [k for k in Unmet.__dataclass_fields__ if k not in raw]
        if missing:
            raise UnmetError(f"{where}: missing {missing}")
        if raw["kind"] not in KINDS:
            raise UnmetError(f"{where}: kind '{raw['kind']}' not in {KINDS}")
        if not str(raw["cause"]).strip():
            raise UnmetError(f"{where}: empty cause")
        rows.append(Unmet(**{k: str(raw[k]) for k in Unmet.__dataclass_fields__}))
    keys = [r.key for r in rows]
    dup = sorted({k for k in keys if keys.count(k) > 1})
    if dup:
        raise UnmetError(f"{path}: duplicate rows {dup}")
    return rows


def check(failures: set, kinds: set[str], view: str, block: str = "latch",
          path: Path | str = UNMET_FILE) -> list[str]:
    """Messages for failures (kind, measure, corner, view) of this block not in the list, and
    listed rows (of these kinds, view and block) that did not fail."""
    known = {(r.kind, r.measure, r.corner, r.view) for r in load(path)
             if r.kind in kinds and r.view == view and r.block == block}
    msgs = [f"new failure {block} {k}" for k in sorted(set(failures) - known)]
    msgs += [f"unmet row {block} {k} no longer fails: remove it from spec/unmet.toml"
             for k in sorted(known - set(failures))]
    return msgs


def report(out=None, path: Path | str = UNMET_FILE) -> int:
    """Print the list (to sys.stdout by default); return its length."""
    out = sys.stdout if out is None else out
    rows = load(path)
    out.write(f"unmet list ({path.name if isinstance(path, Path) else path}): {len(rows)} row(s)\n")
    for r in rows:
        out.write(f"  {r.kind:13} {r.block:10} {r.measure:24} {r.corner:3} {r.view:10} {r.cause}\n")
    return len(rows)


if __name__ == "__main__":
    sys.exit(1 if report() else 0)
