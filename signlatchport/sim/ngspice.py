"""ngspice runner: parse once and run many inside one .control block; decks run as parallel
processes. A deck that fails to converge or errors raises SimError; no number is reported."""
from __future__ import annotations

import os
import re
import resource
import signal
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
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


# A deck's limit is CPU time, not wall time: on a shared or 2-core machine a deck may wait
# many times its CPU time for a core (an extracted Monte Carlo deck of 2.5 min CPU was killed at
# the old 30 min wall limit on a machine loaded 30/8). The wall limit is only a backstop.
CPU_LIMIT_S = 3600
WALL_LIMIT_S = 12 * 3600


def run(deck: Path, cpu_limit: float = CPU_LIMIT_S, timeout: float = WALL_LIMIT_S) -> dict[str, float]:
    """Run one deck in batch mode; return every 'RESULT name value' it echoed.

    The deck must end its .control block with `echo RESULT done 1` so that a run cut short
    is detected. ngspice is stopped after cpu_limit s of CPU (SimError)."""
    deck = Path(deck)
    exe = tool("ngspice")
    log = deck.with_suffix(".log")
    ensure_one_thread(deck.parent)
    cpu = int(cpu_limit)

    def limit():  # in the child, before exec: SIGXCPU at cpu s, SIGKILL 10 s later
        resource.setrlimit(resource.RLIMIT_CPU, (cpu, cpu + 10))
    try:
        p = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, capture_output=True,
                           text=True, timeout=timeout, env=ngspice_env(), preexec_fn=limit)
    except subprocess.TimeoutExpired:
        raise SimError(f"{deck}: ngspice still running after {timeout} s wall") from None
    if p.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        deck.with_suffix(".log").write_text(p.stdout + "\n" + p.stderr)
        raise SimError(f"{deck}: ngspice stopped at its CPU limit of {cpu} s (log {log})")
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


def default_jobs() -> int:
    """Parallel ngspice processes: $SIM_JOBS (the Makefile sets it from J), else the cores this
    process may run on (a taskset-pinned CI gets its pinned count, not the machine's)."""
    v = os.environ.get("SIM_JOBS", "").strip()
    if v:
        if not v.isdigit() or int(v) < 1:
            raise ValueError(f"SIM_JOBS={v!r}: expected a whole number >= 1")
        return int(v)
    return len(os.sched_getaffinity(0))


def deck_label(deck: Path) -> str:
    """What a deck is, from where it lives: its folders under build/ name bench, view and corner
    (build/latch/schematic/tran_tt/tran.cir -> latch/schematic/tran_tt/tran)."""
    deck = Path(deck).resolve()
    parts = deck.with_suffix("").parts
    if "build" in parts:
        parts = parts[len(parts) - parts[::-1].index("build"):]
    else:
        parts = parts[-3:]
    return "/".join(parts)


def _timed(deck: Path) -> tuple[dict[str, float], float, float]:
    """run(deck) in a pool worker: (results, wall s, CPU s of the ngspice process)."""
    r0, t0 = resource.getrusage(resource.RUSAGE_CHILDREN), time.perf_counter()
    res = run(deck)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    return res, time.perf_counter() - t0, cpu


def run_many(decks: list[Path], jobs: int | None = None, progress: bool = True,
             labels: list[str] | None = None) -> list[dict[str, float]]:
    """Run independent decks as parallel processes (jobs: default_jobs()). Progress: one line
    per finished deck naming it (labels, else deck_label: bench/view/corner), its own time,
    the time so far and an estimate of the time left."""
    jobs = default_jobs() if jobs is None else jobs
    labels = labels or [deck_label(d) for d in decks]
    out: list = [None] * len(decks)
    t0 = time.perf_counter()
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(decks) or 1))) as ex:
        futs = {ex.submit(_timed, d): i for i, d in enumerate(decks)}
        for n, f in enumerate(as_completed(futs), 1):
            i = futs[f]
            out[i], dt, cpu = f.result()
            if progress:
                el = time.perf_counter() - t0
                left = el / n * (len(decks) - n)
                print(f"  [{n}/{len(decks)}] {labels[i]}  {dt:.1f} s ({cpu:.1f} s CPU)  "
                      f"(elapsed {el:.0f} s, ~{left:.0f} s left)", flush=True)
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


__all__ = ["run", "run_many", "default_jobs", "deck_label", "read_wrdata", "SimError", "ToolError"]
