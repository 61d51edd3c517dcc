"""Sizing sweeps for the StrongARM latch (exploration tool; the benches are sim/latch.py).

python -m signlatchport.sim.latch_sweep 'w_tail=[2,3]' 'w_pre=[0.6]' --corners tt,ss,ff -j 8

Each candidate x corner is one ngspice process (parse once, three transients): +10 mV and
-10 mV for delay/energy/reset, +10 mV behind the kickback source. Supply current is split per
device group by 0 V sources inside a bench copy of the subckt (bench only), so the energy of
precharge, latch PMOS and inverters is reported separately. Prints one line per run.
"""
from __future__ import annotations

import argparse
import ast
import itertools
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from ..cells.strongarm import SIZED, StrongArmParams, strongarm
from ..pdk import spice_lib
from ..spec import CORNERS
from ..writers import spice
from .latch import BUILD, conditions
from .ngspice import SimError, read_wrdata, run_many
from . import measures as M

GROUPS = {"MPRE": "vpre", "MLP": "vlat", "MLN": "vlat", "MOPP": "vinv", "MONP": "vinv"}


def split_dut(p: StrongArmParams) -> str:
    """Subckt text with the vdd source terminal of each group on its own net + 0 V source."""
    out = []
    for ln in spice.subckt(strongarm(p, layout=False)).splitlines():
        m = re.match(r"X(M[A-Z]+?)(\d*) ", ln)
        if m:
            for pre, net in GROUPS.items():
                if ln.startswith("X" + pre):
                    ln = ln.replace(" vdd vdd ", f" {net} vdd ")
        if ln.startswith(".ends"):
            out += [f"V{n} vdd {n} 0" for n in sorted(set(GROUPS.values()))]
        out.append(ln)
    return "\n".join(out) + "\n"


def deck(p: StrongArmParams, corner: str, d: Path) -> Path:
    c = conditions()
    d.mkdir(parents=True, exist_ok=True)
    (d / "dut.spice").write_text(split_dut(p))
    T, tr = c.period, c.trise
    runs = [("p10", c.vd, 1.0, 1e-16), ("n10", -c.vd, 1.0, 1e-16),
            ("kick", c.vd, c.rsource, c.csource)]
    body = [f"* sweep {corner}", f".lib {spice_lib()} {corner}", ".include dut.spice",
            f".temp {CORNERS[corner]}", ".option method=gear reltol=1e-4",
            f"vsup vdd 0 {c.vdd}",
            f"vclk clk 0 pulse(0 {c.vdd} {T / 2} {tr} {tr} {T / 2 - tr} {T})",
            f"vsp sp 0 {c.vcm}", f"vsn sn 0 {c.vcm}", "rsp sp inp 1", "rsn sn inn 1",
            "csp inp 0 1e-16", "csn inn 0 1e-16",
            "xdut clk inp inn outp outn vdd 0 strongarm",
            f"cloadp outp 0 {c.cload}", f"cloadn outn 0 {c.cload}",
            ".control", "set wr_singlescale", "set wr_vecnames"]
    vec = ("v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.lp) v(xdut.ln) v(xdut.xp) v(xdut.xn) "
           "v(xdut.tail) isup ipre ilat iinv")
    for name, vd, r, cs in runs:
        body += [f"alter vsp dc = {c.vcm + vd / 2}", f"alter vsn dc = {c.vcm - vd / 2}",
                 f"alter rsp resistance = {r}", f"alter rsn resistance = {r}",
                 f"alter csp capacitance = {cs}", f"alter csn capacitance = {cs}",
                 f"tran 2e-12 {3 * T} 0 2e-12", "let isup = -i(vsup)",
                 "let ipre = i(v.xdut.vvpre)", "let ilat = i(v.xdut.vvlat)",
                 "let iinv = i(v.xdut.vvinv)", f"wrdata {name}.txt {vec}", "destroy all"]
    body += ["echo RESULT done 1", ".endc", ".end"]
    f = d / "sweep.cir"
    f.write_text("\n".join(body) + "\n")
    return f


def measure(d: Path) -> dict:
    c = conditions()
    T, v = c.period, c.vdd
    out = {}
    for name, pos in (("p10", True), ("n10", False)):
        x = read_wrdata(d / f"{name}.txt")
        t = x["time"]
        try:
            out[f"d_{name}"] = M.decision_delay(t, x["v(clk)"], x["v(outp)"], x["v(outn)"], v,
                                                2 * T, 3 * T, pos) * 1e12
        except M.MeasureError as e:
            out[f"d_{name}"] = float("nan")
            out["err"] = str(e)[:60]
        for k in ("isup", "ipre", "ilat", "iinv"):
            out[f"e_{k}_{name}"] = M.energy_per_decision(t, x[k], v, T, T, 2) * 1e15
        # reset check just before the third clock edge: worst residue (V)
        at = 2.5 * T - 0.02e-9
        out.setdefault("reset", 0.0)
        res = [M.value_at(t, x[n], at) for n in ("v(outp)", "v(outn)")]
        res += [v - M.value_at(t, x[n], at) for n in ("v(xdut.lp)", "v(xdut.ln)")]
        out["reset"] = max(out["reset"], max(res) * 1e3)
        out["xres"] = max(v - M.value_at(t, x[n], at) for n in ("v(xdut.xp)", "v(xdut.xn)")) * 1e3
    x = read_wrdata(d / "kick.txt")
    out["kick"] = max(M.kickback_peak(x["time"], x["v(inp)"], c.vcm + c.vd / 2, 2 * T, 3 * T),
                      M.kickback_peak(x["time"], x["v(inn)"], c.vcm - c.vd / 2, 2 * T, 3 * T)) * 1e3
    return out


def _safe_run(deck: Path):
    from .ngspice import run
    try:
        return run(deck)
    except SimError as e:
        return str(e)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("axes", nargs="*", help="field=[v1,v2,...] (StrongArmParams fields)")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("-j", "--jobs", type=int, default=8)
    ap.add_argument("--tag", default="s")
    a = ap.parse_args(argv)
    axes = [(k, ast.literal_eval(v)) for k, v in (s.split("=", 1) for s in a.axes)]
    names = [k for k, _ in axes]
    cands = [replace(SIZED, **dict(zip(names, vals)))
             for vals in itertools.product(*[v for _, v in axes])]
    corners = a.corners.split(",")
    jobs = []
    for i, p in enumerate(cands):
        for k in corners:
            jobs.append((p, k, deck(p, k, BUILD / "sweep" / f"{a.tag}{i}_{k}")))
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(a.jobs) as ex:
        res = list(ex.map(_safe_run, [j[2] for j in jobs]))
    for (p, k, f), r in zip(jobs, res):
        if isinstance(r, str):
            print(f"{k} {f.parent.name}: FAILED {r[-120:]}")
            continue
        m = measure(f.parent)
        tag = " ".join(f"{n}={getattr(p, n)}" for n in names)
        print(f"{tag:40} {k} d {m['d_p10']:6.0f} {m['d_n10']:6.0f} E {m['e_isup_p10']:5.1f} "
              f"(pre {m['e_ipre_p10']:5.1f} lat {m['e_ilat_p10']:4.1f} inv {m['e_iinv_p10']:4.1f}) "
              f"kick {m['kick']:5.1f} reset {m['reset']:6.1f} x {m['xres']:6.1f} {m.get('err', '')}")
    return 0



def offset_decks(p: StrongArmParams, corner: str, runs: int, d: Path, chunks: int = 4) -> list:
    """Mismatch MC offset decks (the bench template), runs split in chunks (seeds 1000+i)."""
    from .latch import RESOLUTION, VRANGE, _base, render, write_dut
    c = conditions()
    dut = write_dut(p, d / "strongarm.spice")
    out = []
    n = [runs // chunks + (i < runs % chunks) for i in range(chunks)]
    for i, r in enumerate(n):
        b = _base(c, corner, dut, 1000 + i, tstep=3e-12)
        b["corner"] = f"{corner}_mm"
        out.append(render("latch_mc.cir.j2", d / f"mc{i}" / "mc.cir", runs=r, vrange=VRANGE,
                          resolution=RESOLUTION, tstop=c.period / 2 + 0.8e-9, **b))
    return out


def offset_main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("axes", nargs="*")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--runs", type=int, default=40)
    ap.add_argument("-j", "--jobs", type=int, default=8)
    ap.add_argument("--tag", default="o")
    a = ap.parse_args(argv)
    axes = [(k, ast.literal_eval(v)) for k, v in (s.split("=", 1) for s in a.axes)]
    names = [k for k, _ in axes]
    cands = [replace(SIZED, **dict(zip(names, vals)))
             for vals in itertools.product(*[v for _, v in axes])]
    groups = [offset_decks(p, a.corner, a.runs, BUILD / "sweep" / f"{a.tag}{i}_{a.corner}")
              for i, p in enumerate(cands)]
    res = run_many([d for g in groups for d in g], jobs=a.jobs, progress=False)
    k = 0
    for p, g in zip(cands, groups):
        offs = np.array([v for r in res[k:k + len(g)] for n, v in r.items() if n.startswith("off_")])
        k += len(g)
        s, lo, hi = M.sigma_ci(offs)
        tag = " ".join(f"{n}={getattr(p, n)}" for n in names)
        print(f"{tag:50} {a.corner} sigma {s * 1e3:5.2f} mV ({lo * 1e3:.2f}..{hi * 1e3:.2f}) "
              f"mean {offs.mean() * 1e3:5.2f} n {offs.size}")
    return 0


if __name__ == "__main__":
    import sys
    if sys.argv[1:2] == ["offset"]:
        raise SystemExit(offset_main(sys.argv[2:]))
    raise SystemExit(main())
