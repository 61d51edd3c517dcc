"""The ngspice runner gives every process one thread with a passive wait, so parallel decks on a
2-core machine do not starve each other (issue 18; ../shared/TOOLCHAIN.md measured 6 s alone
against 131.7 s for a pinned pair with the default 2 spinning threads per process).

Two decks pinned to two cores must finish within 2x the wall time of one deck alone, both
measured here under the same load. The thread count of each ngspice process is sampled from
/proc; the planted fault (the runner's one-thread settings removed) must show more threads."""
from __future__ import annotations

import os
import resource
import threading
import time
from pathlib import Path

import pytest

from signlatchport.sim import latch, ngspice


def _deck(d: Path) -> Path:
    """A latch transient deck (kit parse + one 3-period decision), the shape of every bench."""
    c = latch.conditions()
    dut = latch.write_dut(latch.SIZED, d / "strongarm.spice")
    runs = [dict(name="p10", vd=c.vd, tstop=3 * c.period, rsrc=1.0, csrc=1e-16, hold=False)]
    return latch.render("latch_tran.cir.j2", d / "tran.cir", runs=runs,
                        **latch._base(c, "tt", dut, 1))


class ThreadSampler:
    """Largest thread count of any ngspice process whose working folder is under `root`."""

    def __init__(self, root: Path):
        self.root, self.most, self._stop = str(root.resolve()), 0, threading.Event()
        self._t = threading.Thread(target=self._loop, daemon=True)

    def _loop(self):
        while not self._stop.is_set():
            for pid in filter(str.isdigit, os.listdir("/proc")):
                try:
                    if (Path(f"/proc/{pid}/comm").read_text().strip() == "ngspice"
                            and os.readlink(f"/proc/{pid}/cwd").startswith(self.root)):
                        self.most = max(self.most, len(os.listdir(f"/proc/{pid}/task")))
                except OSError:
                    pass
            time.sleep(0.05)

    def __enter__(self):
        self._t.start()
        return self

    def __exit__(self, *exc):
        self._stop.set()
        self._t.join()


def _timed(fn) -> tuple[float, float]:
    """(wall s, CPU s of finished child processes: user + sys) of fn()."""
    r0, t0 = resource.getrusage(resource.RUSAGE_CHILDREN), time.perf_counter()
    fn()
    r1, t1 = resource.getrusage(resource.RUSAGE_CHILDREN), time.perf_counter()
    return t1 - t0, (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)


@pytest.fixture
def two_cores():
    """Pin this process (and so every child it starts) to two of its allowed cores."""
    allowed = sorted(os.sched_getaffinity(0))
    assert len(allowed) >= 2, f"needs 2 cores, has {allowed}"
    os.sched_setaffinity(0, allowed[:2])
    yield allowed[:2]
    os.sched_setaffinity(0, allowed)


def test_two_pinned_decks_within_twice_one_deck(tmp_path, two_cores):
    a, b = _deck(tmp_path / "a"), _deck(tmp_path / "b")
    with ThreadSampler(tmp_path) as ts:
        alone = _timed(lambda: ngspice.run(a))
        # the pair twice, the faster counted: other work on a shared machine stretches a single
        # timing (a CI run measured 14.8 s against 6.1 s alone while 7 other ngspice ran on
        # the same cores); starving threads stretch both, by 20x (TOOLCHAIN.md)
        pair = min((_timed(lambda: ngspice.run_many([a, b], jobs=2, progress=False))
                    for _ in range(2)), key=lambda t: t[0])
        alone2 = _timed(lambda: ngspice.run(b))  # again after the pair: load drift check
    one = max(alone[0], alone2[0])
    msg = (f"cores {two_cores}: one deck {alone[0]:.1f} / {alone2[0]:.1f} s wall "
           f"({alone[1]:.1f} / {alone2[1]:.1f} s CPU), pinned pair {pair[0]:.1f} s wall "
           f"({pair[1]:.1f} s CPU), ngspice threads {ts.most}")
    print(msg)
    assert ts.most == 1, msg
    assert pair[0] < 2 * one, msg


def test_planted_fault_default_threads_seen(tmp_path, monkeypatch):
    """Without the runner's settings ngspice starts more than one thread: the sampler and the
    .spiceinit line are what make the test above able to fail."""
    monkeypatch.setattr(ngspice, "NGSPICE_ENV", {})
    monkeypatch.setattr(ngspice, "ensure_one_thread", lambda folder: None)
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    d = _deck(tmp_path / "f")
    with ThreadSampler(tmp_path) as ts:
        ngspice.run(d)
    assert ts.most > 1, f"ngspice ran {ts.most} thread(s) without the runner's settings"
    assert not (d.parent / ".spiceinit").exists()


def test_runaway_deck_stopped_at_cpu_limit(tmp_path):
    """A deck that never ends is stopped by its CPU-time limit (not by wall time, which a
    loaded machine stretches), with an error naming the deck and the limit."""
    deck = tmp_path / "loop.cir"
    deck.write_text("* endless control loop\nv1 a 0 1\nr1 a 0 1k\n.control\nlet k = 0\n"
                    "while k >= 0\n  let k = k + 1\nend\necho RESULT done 1\n.endc\n.end\n")
    t0 = time.perf_counter()
    with pytest.raises(ngspice.SimError, match=r"loop\.cir: ngspice stopped at its CPU limit of 2 s"):
        ngspice.run(deck, cpu_limit=2)
    assert time.perf_counter() - t0 < 120
