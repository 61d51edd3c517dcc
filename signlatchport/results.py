"""The results contract: every measure is a Row; benches write build/results/<bench>.json,
merge() joins them into build/summary.json, check() compares against the spec file.

No stale results: every row carries the id of the run that wrote it (build/run_id; `make`
starts a new one with `python -m signlatchport.results new-run`, single targets add to the
current one). check() counts a row of another run as failing (STALE), so a bench that did
not run this time cannot pass with an earlier run's figure."""
from __future__ import annotations

import json
import os
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from . import spec as specmod
from .writers import atomic_write

BUILD = Path(__file__).resolve().parent.parent / "build"
RESULTS = BUILD / "results"
SUMMARY = BUILD / "summary.json"
RUN_ID = BUILD / "run_id"


def new_run() -> str:
    """Start a run: a fresh id in build/run_id (time and process id)."""
    rid = time.strftime("%Y%m%dT%H%M%S") + f"-{os.getpid()}"
    atomic_write(RUN_ID, rid + "\n")
    return rid


def current_run() -> str:
    """The id of the current run (build/run_id; started here if there is none)."""
    return RUN_ID.read_text().strip() if RUN_ID.exists() else new_run()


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
    run: str = ""  # id of the run that measured it (current_run() when recorded)


def record(bench: str, rows: list[Row], spec=None) -> Path:
    """Attach limits from the spec to each row and write build/results/<bench>.json. Rows are
    stamped with the current run, except rows carried over from an earlier file (they keep
    theirs)."""
    spec = spec or specmod.load()
    run = current_run()
    for r in rows:
        r.run = r.run or run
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


def merge(err=sys.stderr) -> Path:
    """Join every results file into the summary; name the files with rows of another run."""
    rows, run = [], current_run()
    for f in sorted(RESULTS.glob("*.json")):
        got = json.loads(f.read_text())
        old = sorted({d.get("run", "") or "none" for d in got} - {run})
        if old:
            err.write(f"results: {f.name} has rows of run(s) {', '.join(old)}, not of the "
                      f"current run {run}: STALE\n")
        rows += got
    return atomic_write(SUMMARY, json.dumps(rows, indent=1))


def check(spec=None, path: Path = SUMMARY, out=None, run: str | None = None) -> int:
    """Print the spec table, each line with the brief's figure and, on its first corner, why it
    was revised; return the number of failing, stale (a row of another run than `run`, default
    current_run()) or missing lines."""
    spec = spec or specmod.load()
    out = sys.stdout if out is None else out
    run = run or current_run()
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
                ok, fresh = ln.passes(r.value), r.run == run
                bad += not (ok and fresh)
                verdict = ("pass" if ok else "FAIL") + ("" if fresh else " STALE")
                out.write(f"{head} {r.value:12.4g} {lim:>18}  {verdict:7} {brief:18} {note}"
                          + ("" if fresh else f" (row of run {r.run or 'none'}, not {run})")
                          + "\n")
    return bad


def main() -> int:
    """`make check-spec`: merge, print the table and the one list of unmet figures; exit 1 on
    any failing, stale or missing line. `new-run` starts a results run (build/run_id)."""
    if sys.argv[1:] == ["new-run"]:
        print(f"results: run {new_run()} started ({RUN_ID})")
        return 0
    from . import unmet
    merge()
    n = check()
    print(f"check-spec: {n} line(s) failing, stale or missing")
    print()
    unmet.report()
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main())
