"""Sizing sweeps for the StrongARM latch (exploration tool; the benches are sim/latch.py).

python -m signlatchport.sim.latch_sweep 'w_tail=[2,3]' 'w_pre=[0.6]' --corners tt,ss,ff -j 3
python -m signlatchport.sim.latch_sweep offset 'l_ln=[0.25,0.35]' --runs 40 --seed 1 -j 3
(--base FIELD=V,... changes the base point (default SIZED) for every candidate.)

Each candidate x corner is one ngspice process (parse once, four transients): +10 mV and
-10 mV for delay/energy/reset, +10 mV behind the kickback source, and clock held high for the
static current. Supply current is split per device group by 0 V sources inside a bench copy of
the subckt (bench only): precharge of lp/ln (prel) and of xp/xn (prex), latch PMOS (lat),
inverter PMOS (inv); energy is also split by clock phase (precharge = clk low, eval = clk high).
Scratch decks go to build/sweep_size/. Prints one line per run.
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

OUT = BUILD.parent / "sweep_size"
GROUPS = {"MPRE1": "vprel", "MPRE2": "vprel", "MPRE3": "vprex", "MPRE4": "vprex",
          "MLP": "vlat", "MLN": "vlat", "MOPP": "vinv", "MONP": "vinv"}
CUR = ("isup", "iprel", "iprex", "ilat", "iinv")


def split_dut(p: StrongArmParams) -> str:
    """Subckt text with the vdd source terminal of each group on its own net + 0 V source."""
    out = []
    for ln in spice.subckt(strongarm(p, layout=False)).splitlines():
        for pre, net in GROUPS.items():
            if ln.startswith("X" + pre + " "):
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
            ("kick", c.vd, c.rsource, c.csource), ("leak", c.vd, 1.0, 1e-16)]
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
           "v(xdut.tail) " + " ".join(CUR))
    for name, vd, r, cs in runs:
        hold = name == "leak"  # clock held high after its first rising edge
        per = f"1 2" if hold else f"{T / 2 - tr} {T}"
        body += [f"alter vsp dc = {c.vcm + vd / 2}", f"alter vsn dc = {c.vcm - vd / 2}",
                 f"alter rsp resistance = {r}", f"alter rsn resistance = {r}",
                 f"alter csp capacitance = {cs}", f"alter csn capacitance = {cs}",
                 f"alter @vclk[pulse] = [ 0 {c.vdd} {T / 2} {tr} {tr} {per} ]",
                 f"tran 2e-12 {T / 2 + 20e-9 if hold else 3 * T} 0 2e-12", "let isup = -i(vsup)"]
        body += [f"let {k} = i(v.xdut.vv{k[1:]})" for k in CUR[1:]]
        body += [f"wrdata {name}.txt {vec}", "destroy all"]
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
        for k in CUR:
            out[f"e_{k}_{name}"] = M.energy_per_decision(t, x[k], v, T, T, 2) * 1e15
        # by phase: precharge (clk low) [T, 1.5T] + [2T, 2.5T]; eval the other halves
        out[f"e_pre_{name}"] = sum(M.energy_per_decision(t, x["isup"], v, t0, T / 2, 1)
                                   for t0 in (T, 2 * T)) * 1e15 / 2
        out[f"e_eval_{name}"] = out[f"e_isup_{name}"] - out[f"e_pre_{name}"]
        # reset check just before the third clock edge: worst residue (V)
        at = 2.5 * T - 0.02e-9
        out.setdefault("reset", 0.0)
        res = [M.value_at(t, x[n], at) for n in ("v(outp)", "v(outn)")]
        res += [v - M.value_at(t, x[n], at) for n in ("v(xdut.lp)", "v(xdut.ln)")]
        out["reset"] = max(out["reset"], max(res) * 1e3)
        out["xres"] = max(v - M.value_at(t, x[n], at) for n in ("v(xdut.xp)", "v(xdut.xn)")) * 1e3
    x = read_wrdata(d / "leak.txt")
    t = x["time"]
    for k in CUR:
        out[f"l_{k}"] = M.static_current(t, x[k], t[-1] - 5e-9, t[-1]) * 1e9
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
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--tag", default="s")
    ap.add_argument("--base", default="", help="FIELD=V,FIELD=V: base point (default SIZED)")
    a = ap.parse_args(argv)
    names, cands = candidates(a.axes, a.base)
    corners = a.corners.split(",")
    jobs = []
    for i, p in enumerate(cands):
        for k in corners:
            jobs.append((p, k, deck(p, k, OUT / f"{a.tag}{i}_{k}")))
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(a.jobs) as ex:
        res = list(ex.map(_safe_run, [j[2] for j in jobs]))
    for (p, k, f), r in zip(jobs, res):
        if isinstance(r, str):
            print(f"{k} {f.parent.name}: FAILED {r[-120:]}")
            continue
        m = measure(f.parent)
        tag = " ".join(f"{n}={getattr(p, n)}" for n in names)
        print(f"{tag:40} {k} d {m['d_p10']:4.0f} {m['d_n10']:4.0f} E {m['e_isup_p10']:5.1f} "
              f"[clk-lo {m['e_pre_p10']:5.1f} hi {m['e_eval_p10']:5.1f}] (prel {m['e_iprel_p10']:4.1f} "
              f"prex {m['e_iprex_p10']:4.1f} lat {m['e_ilat_p10']:4.1f} inv {m['e_iinv_p10']:4.1f}) "
              f"kick {m['kick']:4.1f} leak {m['l_isup']:7.1f} nA (lat {m['l_ilat']:6.1f} inv "
              f"{m['l_iinv']:6.1f}) reset {m['reset']:4.0f} {m.get('err', '')}", flush=True)
    return 0


def candidates(axes_args: list, base: str) -> tuple[list, list]:
    """(axis names, StrongArmParams list): product of the axes over the base point."""
    kw = {k: ast.literal_eval(v) for k, v in (s.split("=", 1) for s in base.split(",") if s)}
    b = replace(SIZED, **kw)
    axes = [(k, ast.literal_eval(v)) for k, v in (s.split("=", 1) for s in axes_args)]
    names = [k for k, _ in axes]
    return names, [replace(b, **dict(zip(names, vals)))
                   for vals in itertools.product(*[v for _, v in axes])]


def offset_main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("axes", nargs="*")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--runs", type=int, default=40)
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--tag", default="o")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--base", default="", help="FIELD=V,FIELD=V: base point (default SIZED)")
    a = ap.parse_args(argv)
    names, cands = candidates(a.axes, a.base)
    from .latch import offset_decks, write_dut
    c = conditions()
    groups = [offset_decks(c, a.corner, write_dut(p, OUT / f"{a.tag}{i}_{a.corner}" / "strongarm.spice"),
                           a.runs, a.seed, OUT / f"{a.tag}{i}_{a.corner}")
              for i, p in enumerate(cands)]
    res = run_many([d for g in groups for d in g], jobs=a.jobs, progress=False)
    k = 0
    for p, g in zip(cands, groups):
        offs = np.array([v for r in res[k:k + len(g)] for n, v in r.items() if n.startswith("off_")])
        k += len(g)
        s, lo, hi = M.sigma_ci(offs)
        tag = " ".join(f"{n}={getattr(p, n)}" for n in names)
        print(f"{tag:50} {a.corner} sigma {s * 1e3:5.2f} mV ({lo * 1e3:.2f}..{hi * 1e3:.2f}) "
              f"mean {offs.mean() * 1e3:5.2f} n {offs.size}", flush=True)
    return 0


if __name__ == "__main__":
    import sys
    if sys.argv[1:2] == ["offset"]:
        raise SystemExit(offset_main(sys.argv[2:]))
    raise SystemExit(main())
