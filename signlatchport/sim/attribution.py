"""Which parasitic explains the latch's schematic-to-extracted shift: the RC-extracted netlist
re-simulated at tt with one group of nets' wiring capacitance removed at a time (every C
element that touches the group: to ground and coupling). Measures: delay at 10 mV (worse
polarity) and energy per decision, as the latch bench takes them (same template and measures).

python -m signlatchport.sim.attribution [-j N]  ->  build/attribution/latch.json
(read by `make report` into docs/postlayout.md).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from ..checks.pex import _num, net_of
from ..results import BUILD, current_run
from ..writers import atomic_write
from .latch import Cond, _base, conditions, render, run_delay, run_energy
from .ngspice import read_wrdata, run_many

PEX = BUILD / "checks/strongarm/pex/strongarm.pex.spice"
OUT = BUILD / "attribution"
# variant -> nets whose wiring C is removed (set to 0 F in the deck; strip() is the same as text). Not variants: "all wiring C removed" leaves nodes
# joined by R alone (ngspice: timestep too small), and "all wire R shorted" (1 mohm) made the
# deck 2.5x slower for a small effect (an earlier hand run: 514 -> 487 ps at tt).
VARIANTS: dict[str, tuple[str, ...]] = {
    "as extracted": (),
    "no C on xp/xn": ("xp", "xn"),
    "no C on lp/ln": ("lp", "ln"),
    "no C on tail": ("tail",),
    "no C on outp/outn": ("outp", "outn"),
    "no C on clk": ("clk",),
}


def strip(text: str, nets: tuple[str, ...]) -> str:
    """The netlist without the C elements that touch any node of `nets`."""
    out = []
    for ln in text.splitlines():
        t = ln.split()
        if len(t) >= 4 and t[0][:1] in "Cc" and (net_of(t[1]) in nets or net_of(t[2]) in nets):
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def caps_of(text: str, nets: tuple[str, ...]) -> dict[str, float]:
    """C elements (name -> F) that touch any node of `nets`: those strip() removes."""
    out = {}
    for ln in text.splitlines():
        t = ln.split()
        if len(t) >= 4 and t[0][:1] in "Cc" and (net_of(t[1]) in nets or net_of(t[2]) in nets):
            out[t[0].lower()] = _num(t[3])
    return out


def variant_alters(text: str, nets: tuple[str, ...], touched: dict[str, float]) -> list[str]:
    """ngspice lines that restore every C of any variant, then set this variant's C to 0 F
    (the deck parses the netlist once and runs every variant; same figures as strip(),
    checked in tests/test_extracted.py)."""
    gone = caps_of(text, nets)
    return [f"alter c.xdut.{n} capacitance = {0.0 if n in gone else v:.12g}"
            for n, v in touched.items()]


def measure(d: Path, c: Cond, prefix: str = "") -> dict[str, float]:
    """delay_10mV [ps] (worse of +-10 mV, third cycle) and energy [fJ], as sim/latch.py."""
    w = {n: read_wrdata(d / f"{prefix}{n}.txt") for n in ("p10", "n10")}
    dl = max(run_delay(w["p10"], c, True, 2, f"{d}: {prefix}p10"),
             run_delay(w["n10"], c, False, 2, f"{d}: {prefix}n10"))
    return {"delay_10mV": dl * 1e12, "energy": float(run_energy(w["p10"], c)) * 1e15}


def run(pex: Path = PEX, jobs: int = 4, out: Path = OUT,
        variants: tuple[str, ...] | None = None) -> list[dict]:
    """The variants (default every one of VARIANTS), parse once and run many: split over
    min(jobs, n) decks, each loading the kit and the extracted netlist once and zeroing each
    variant's C by alter. CI runs a subset (tests/test_extracted.py)."""
    if not pex.exists():
        raise FileNotFoundError(f"attribution: extracted netlist {pex} missing (run `make pex`)")
    c, text = conditions(), pex.read_text()
    out.mkdir(parents=True, exist_ok=True)
    dut = atomic_write(out / "strongarm.spice", text)
    names = list(VARIANTS) if variants is None else list(variants)
    bad = [n for n in names if n not in VARIANTS]
    if bad:
        raise KeyError(f"attribution: unknown variant(s) {bad} (known: {list(VARIANTS)})")
    touched: dict[str, float] = {}
    for n in names:
        touched.update(caps_of(text, VARIANTS[n]))
    ndeck = max(1, min(jobs, len(names)))
    groups = [list(range(len(names)))[k::ndeck] for k in range(ndeck)]
    decks = []
    for k, idx in enumerate(groups):
        runs = []
        for i in idx:
            pre = variant_alters(text, VARIANTS[names[i]], touched)
            runs += [dict(name=f"v{i}_{n}", vd=v, tstop=3 * c.period, rsrc=1.0, csrc=1e-16,
                          hold=False, pre=pre) for n, v in (("p10", c.vd), ("n10", -c.vd))]
        decks.append(render("latch_tran.cir.j2", out / f"deck{k}" / "tran.cir", runs=runs,
                            **_base(c, "tt", dut, 1)))
    where = {i: decks[k].parent for k, idx in enumerate(groups) for i in idx}
    print(f"attribution: {len(names)} variants of {pex.name} in {len(decks)} deck(s), tt, "
          f"-j {jobs}", flush=True)
    run_many(decks, jobs=jobs, labels=[f"attribution tt extracted: "
                                       + ", ".join(names[i] for i in idx) for idx in groups])
    rows = [{"variant": n, "nets": list(VARIANTS[n]), **measure(where[i], c, f"v{i}_"),
             "run": current_run()} for i, n in enumerate(names)]
    atomic_write(out / "latch.json", json.dumps(rows, indent=1))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signlatchport.sim.attribution")
    ap.add_argument("-j", "--jobs", type=int, default=4)
    ap.add_argument("--netlist", type=Path, default=PEX)
    a = ap.parse_args(argv)
    for r in run(a.netlist, a.jobs):
        print(f"{r['variant']:20} delay_10mV {r['delay_10mV']:7.1f} ps  energy {r['energy']:6.1f} fJ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
