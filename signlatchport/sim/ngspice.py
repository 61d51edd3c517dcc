"""ngspice runner: parse once and run many inside one .control block; decks run as parallel
processes. A deck that fails to converge or errors raises SimError; no number is reported."""
from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from ..pdk import ToolError, tool

_FATAL = re.compile(r"(no convergence|timestep too small|singular matrix|"
                    r"could not find a valid modelname|unknown subckt|error on line|"
                    r"fatal error|simulation\(s\) aborted|unknown parameter)", re.I)
_RESULT = re.compile(r"^RESULT\s+(\S+)\s*=?\s*(\S+)", re.M)


class SimError(RuntimeError):
    """ngspice failed; message names the deck and the first offending log line."""


# One OpenMP thread per ngspice process, passive wait: parallelism comes from processes.
# This ngspice starts 2 threads with libgomp's active spin-wait by default; two processes
# sharing 2 cores then starve each other (a 6 s deck took 131.7 s, ../shared/TOOLCHAIN.md).
# The environment sets the wait policy; `num_threads` is an ngspice variable, read from the
# .spiceinit in the deck's folder, so run() makes sure that file holds it.
NGSPICE_ENV = {"OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "passive"}
THREADS_LINE = "set num_threads=1"


def ensure_one_thread(folder: Path) -> Path:
    """Put `set num_threads=1` into <folder>/.spiceinit (created or appended, other lines kept)."""
    init = Path(folder) / ".spiceinit"
    text = init.read_text() if init.exists() else ""
    if THREADS_LINE not in text.splitlines():
        init.write_text(text + ("" if not text or text.endswith("\n") else "\n") + THREADS_LINE + "\n")
    return init


def ngspice_env() -> dict[str, str]:
    return {**os.environ, **NGSPICE_ENV}


def run(deck: Path, timeout: float = 1800) -> dict[str, float]:
    """Run one deck in batch mode; return every 'RESULT name value' it echoed.

    The deck must end its .control block with `echo RESULT done 1` so that a run cut short
    is detected."""
    deck = Path(deck)
    exe = tool("ngspice")
    log = deck.with_suffix(".log")
    ensure_one_thread(deck.parent)
    try:
        p = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, capture_output=True,
                           text=True, timeout=timeout, env=ngspice_env())
    except subprocess.TimeoutExpired:
        raise SimError(f"{deck}: ngspice timed out after {timeout} s") from None
    text = p.stdout + "\n" + p.stderr
    log.write_text(text)
    m = _FATAL.search(text)
    if m:
        line = text[text.rfind("\n", 0, m.start()) + 1:text.find("\n", m.end())]
        raise SimError(f"{deck}: ngspice reported '{line.strip()}' (log {log})")
    res = {k: float(v) for k, v in _RESULT.findall(text) if _isnum(v)}
    if "done" not in res:
        raise SimError(f"{deck}: ngspice did not finish its control block "
                       f"(exit {p.returncode}; log {log})")
    return res


def _isnum(v: str) -> bool:
    try:
        float(v)
        return True
    except ValueError:
        return False


def run_many(decks: list[Path], jobs: int = 4, progress: bool = True) -> list[dict[str, float]]:
    """Run independent decks as parallel processes, printing progress."""
    out: list = [None] * len(decks)
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(run, d): i for i, d in enumerate(decks)}
        from concurrent.futures import as_completed
        for n, f in enumerate(as_completed(futs), 1):
            out[futs[f]] = f.result()
            if progress:
                print(f"  [{n}/{len(decks)}] {decks[futs[f]].name}", flush=True)
    return out


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file written with `set wr_vecnames` and `set wr_singlescale`."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"waveform file {path} was not written")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise SimError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {n: data[:, i] for i, n in enumerate(names)}


__all__ = ["run", "run_many", "read_wrdata", "SimError", "ToolError"]
