"""The results contract: every measure is a Row; benches write build/results/<bench>.json,
merge() joins them into build/summary.json, check() compares against the spec file."""
from __future__ import annotations

import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import spec as specmod
from .writers import atomic_write

BUILD = Path(__file__).resolve().parent.parent / "build"
RESULTS = BUILD / "results"
SUMMARY = BUILD / "summary.json"


@dataclass
class Row:
    block: str
    measure: str
    corner: str
    temperature: float
    view: str
    value: float
    unit: str
    command: str
    limit: float | None = None
    bound: str | None = None
    passed: bool | None = None  # None: informational row (no spec line)
    note: str = ""


def record(bench: str, rows: list[Row], spec=None) -> Path:
    """Attach limits from the spec to each row and write build/results/<bench>.json."""
    spec = spec or specmod.load()
    for r in rows:
        try:
            ln = spec.line(r.block, r.measure, r.view)
        except KeyError:
            continue
        if r.unit != ln.unit:
            raise ValueError(f"bench {bench}: {r.measure} in '{r.unit}' but spec unit is '{ln.unit}'")
        r.limit, r.bound = ln.limit, ln.bound
        r.passed = bool(ln.passes(r.value)) if r.corner in ln.corners or not ln.corners else None
    return atomic_write(RESULTS / f"{bench}.json", json.dumps([asdict(r) for r in rows], indent=1))


def load_rows(path: Path = SUMMARY) -> list[Row]:
    return [Row(**d) for d in json.loads(Path(path).read_text())]


def merge() -> Path:
    rows = []
    for f in sorted(RESULTS.glob("*.json")):
        rows += json.loads(f.read_text())
    return atomic_write(SUMMARY, json.dumps(rows, indent=1))


def check(spec=None, path: Path = SUMMARY, out=None) -> int:
    """Print the spec table, each line with the brief's figure and, on its first corner, why it
    was revised; return the number of failing or missing lines."""
    spec = spec or specmod.load()
    out = sys.stdout if out is None else out
    rows = load_rows(path) if Path(path).exists() else []
    bad = 0
    out.write(f"{'block':10} {'measure':28} {'view':10} {'corner':6} {'value':>12} {'limit':>18}  "
              f"{'result':7} {'brief':18} revised\n")
    for ln in spec.lines:
        lim = f"{ln.bound} {ln.limit:g} {ln.unit}"
        brief = ln.brief_text().removeprefix("brief").strip(" :")
        for i, c in enumerate(ln.corners):
            note = ln.revised if i == 0 else ""
            head = f"{ln.block:10} {ln.measure:28} {ln.view:10} {c:6}"
            hit = [r for r in rows if (r.block, r.measure, r.view, r.corner) == (*ln.key, c)]
            if not hit:
                bad += 1
                out.write(f"{head} {'-':>12} {lim:>18}  {'MISSING':7} {brief:18} {note}\n")
                continue
            for r in hit:
                ok = ln.passes(r.value)
                bad += not ok
                out.write(f"{head} {r.value:12.4g} {lim:>18}  {'pass' if ok else 'FAIL':7} "
                          f"{brief:18} {note}\n")
    return bad


def main() -> int:
    """`make check-spec`: merge, print the table and the one list of unmet figures; exit 1 on
    any failing or missing line."""
    from . import unmet
    merge()
    n = check()
    print(f"check-spec: {n} line(s) failing or missing")
    print()
    unmet.report()
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main())
