"""Sizing sweeps for any comparator of sim/latch.py (exploration tool; the benches are
sim/latch.py): the StrongARM (--block latch, default), the double-tail (--block doubletail).

python -m signlatchport.sim.latch_sweep 'w_tail=[2,3]' 'w_pre=[0.6]' --corners tt,ss,ff -j 2
python -m signlatchport.sim.latch_sweep --block doubletail 'w_tail1=[3,5]' --vcm 0.65 -j 2
python -m signlatchport.sim.latch_sweep offset 'l_ln=[0.25,0.35]' --runs 40 --seed 1 -j 2
python -m signlatchport.sim.latch_sweep extracted 'w_ln=[1.0,1.2]' -j 3
(--base FIELD=V,... changes the base point (default: the block's shipped sizes) for every
candidate; --vcm V the input common mode, default the spec's.)

Each candidate x corner is one ngspice process (parse once, four transients): +10 mV and
-10 mV for delay/energy/reset, +10 mV behind the kickback source, and clock held high for the
static current. Supply current is split per device group (Comparator.supply_groups) by 0 V
sources inside a bench copy of the subckt (bench only); energy is also split by clock phase
(precharge = clk low, eval = clk high); `loser` is the losing output's peak in the third
evaluation (a double decision above vdd/2). The reset check reads the outputs (must be low) and
Comparator.reset_nodes just before the next clock edge. Scratch decks go to build/sweep_size/.
Prints one line per run.
`extracted`: each candidate drawn by the cell's layout generator and RC-extracted (Magic, the
sign-off flow), then the spec's transient benches (delay 10 mV, energy, kickback) and the history
bench on the extracted netlist at tt/ss/ff: the layout-level figures behind a sizing.
"""
from __future__ import annotations

import argparse
import ast
import itertools
from dataclasses import replace
from pathlib import Path

import numpy as np

from ..pdk import spice_lib
from ..spec import CORNERS
from ..writers import spice
from .latch import BUILD, COMPARATORS, STRONGARM, Comparator, Cond, conditions
from .ngspice import SimError, read_wrdata, run_many
from . import measures as M

OUT = BUILD.parent / "sweep_size"


def groups(comp: Comparator) -> list[str]:
    return sorted({g for _, g in comp.supply_groups})


def split_dut(comp: Comparator, p) -> str:
    """Subckt text with the vdd source terminal of each grouped device on its own net + 0 V
    source (the sweep measures that group's supply current through it)."""
    gmap = dict(comp.supply_groups)
    out = []
    for ln in spice.subckt(comp.cell(p)).splitlines():
        name = ln.split()[0][1:] if ln.startswith("X") else ""
        if name in gmap:
            ln = ln.replace(" vdd vdd ", f" v{gmap[name]} vdd ")
        if ln.startswith(".ends"):
            out += [f"Vv{g} vdd v{g} 0" for g in groups(comp)]
        out.append(ln)
    return "\n".join(out) + "\n"


def reset_nodes(comp: Comparator, p) -> list[tuple[str, str]]:
    """comp.reset_nodes that exist in the cell with these params."""
    nets = set(comp.cell(p).net_use())
    return [(n, lvl) for n, lvl in comp.reset_nodes if n in nets]


def deck(comp: Comparator, p, corner: str, d: Path, c: Cond) -> Path:
    d.mkdir(parents=True, exist_ok=True)
    (d / "nodes.txt").write_text(" ".join(f"{n}:{lvl}" for n, lvl in reset_nodes(comp, p)))
    (d / "dut.spice").write_text(split_dut(comp, p))
    cur = ["isup"] + [f"i{g}" for g in groups(comp)]
    T, tr = c.period, c.trise
    runs = [("p10", c.vd, 1.0, 1e-16), ("n10", -c.vd, 1.0, 1e-16),
            ("kick", c.vd, c.rsource, c.csource), ("leak", c.vd, 1.0, 1e-16)]
    body = [f"* sweep {corner}", f".lib {spice_lib()} {corner}", ".include dut.spice",
            f".temp {CORNERS[corner]}", ".option method=gear reltol=1e-4",
            f"vsup vdd 0 {c.vdd}",
            f"vclk clk 0 pulse(0 {c.vdd} {T / 2} {tr} {tr} {T / 2 - tr} {T})",
            f"vsp sp 0 {c.vcm}", f"vsn sn 0 {c.vcm}", "rsp sp inp 1", "rsn sn inn 1",
            "csp inp 0 1e-16", "csn inn 0 1e-16",
            comp.instance(),
            f"cloadp outp 0 {c.cload}", f"cloadn outn 0 {c.cload}",
            ".control", "set wr_singlescale", "set wr_vecnames"]
    vec = ("v(clk) v(inp) v(inn) v(outp) v(outn) "
           + " ".join(f"v(xdut.{n})" for n, _ in reset_nodes(comp, p)) + " " + " ".join(cur))
    for name, vd, r, cs in runs:
        hold = name == "leak"  # clock held high after its first rising edge
        per = f"1 2" if hold else f"{T / 2 - tr} {T}"
        body += [f"alter vsp dc = {c.vcm + vd / 2}", f"alter vsn dc = {c.vcm - vd / 2}",
                 f"alter rsp resistance = {r}", f"alter rsn resistance = {r}",
                 f"alter csp capacitance = {cs}", f"alter csn capacitance = {cs}",
                 f"alter @vclk[pulse] = [ 0 {c.vdd} {T / 2} {tr} {tr} {per} ]",
                 f"tran 2e-12 {T / 2 + 20e-9 if hold else 3 * T} 0 2e-12", "let isup = -i(vsup)"]
        body += [f"let {k} = i(v.xdut.vv{k[1:]})" for k in cur[1:]]
        body += [f"wrdata {name}.txt {vec}", "destroy all"]
    body += ["echo RESULT done 1", ".endc", ".end"]
    f = d / "sweep.cir"
    f.write_text("\n".join(body) + "\n")
    return f


def measure(comp: Comparator, d: Path, c: Cond) -> dict:
    T, v = c.period, c.vdd
    cur = ["isup"] + [f"i{g}" for g in groups(comp)]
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
        lose = x["v(outn)" if pos else "v(outp)"]     # losing output's peak, 3rd evaluation
        hi = (t >= 2.5 * T) & (t <= 3 * T)
        out["lose_peak"] = max(out.get("lose_peak", 0.0), float(np.max(lose[hi])) * 1e3)
        for k in cur:
            out[f"e_{k}_{name}"] = M.energy_per_decision(t, x[k], v, T, T, 2) * 1e15
        # by phase: precharge (clk low) [T, 1.5T] + [2T, 2.5T]; eval the other halves
        out[f"e_pre_{name}"] = sum(M.energy_per_decision(t, x["isup"], v, t0, T / 2, 1)
                                   for t0 in (T, 2 * T)) * 1e15 / 2
        out[f"e_eval_{name}"] = out[f"e_isup_{name}"] - out[f"e_pre_{name}"]
        # reset check just before the third clock edge: worst residue (V)
        at = 2.5 * T - 0.02e-9
        out.setdefault("reset", 0.0)
        res = [M.value_at(t, x[n], at) for n in ("v(outp)", "v(outn)")]
        nodes = [q.split(":") for q in (d / "nodes.txt").read_text().split()]
        res += [abs((v if lvl == "vdd" else 0.0) - M.value_at(t, x[f"v(xdut.{n})"], at))
                for n, lvl in nodes]
        out["reset"] = max(out["reset"], max(res) * 1e3)
    x = read_wrdata(d / "leak.txt")
    t = x["time"]
    for k in cur:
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


def _common(ap: argparse.ArgumentParser) -> None:
    ap.add_argument("axes", nargs="*", help="field=[v1,v2,...] (fields of the block's params)")
    ap.add_argument("--block", choices=sorted(COMPARATORS), default="latch")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--base", default="", help="FIELD=V,FIELD=V: base point (default: shipped)")
    ap.add_argument("--vcm", type=float, default=None, help="input common mode (V)")


def _cond(vcm: float | None) -> Cond:
    c = conditions()
    return c if vcm is None else replace(c, vcm=vcm)


def run_sweep(comp: Comparator, cands: list, corners: list[str], c: Cond, tag: str = "s",
              jobs: int = 2) -> list[tuple[object, str, dict | str]]:
    """(params, corner, measures or the error text) for every candidate x corner."""
    todo = [(p, k, deck(comp, p, k, OUT / f"{comp.block}_{tag}{i}_{k}", c))
            for i, p in enumerate(cands) for k in corners]
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(jobs) as ex:
        res = list(ex.map(_safe_run, [f for *_, f in todo]))
    return [(p, k, r if isinstance(r, str) else measure(comp, f.parent, c))
            for (p, k, f), r in zip(todo, res)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signlatchport.sim.latch_sweep")
    _common(ap)
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--tag", default="s")
    a = ap.parse_args(argv)
    comp = COMPARATORS[a.block]
    names, cands = candidates(a.axes, a.base, comp)
    for p, k, m in run_sweep(comp, cands, a.corners.split(","), _cond(a.vcm), a.tag, a.jobs):
        tag = " ".join(f"{n}={getattr(p, n)}" for n in names)
        if isinstance(m, str):
            print(f"{tag:40} {k}: FAILED {m[-120:]}")
            continue
        split = " ".join(f"{g} {m[f'e_i{g}_p10']:4.1f}" for g in groups(comp))
        lsplit = " ".join(f"{g} {m[f'l_i{g}']:6.1f}" for g in groups(comp))
        print(f"{tag:40} {k} d {m['d_p10']:4.0f} {m['d_n10']:4.0f} E {m['e_isup_p10']:5.1f} "
              f"[clk-lo {m['e_pre_p10']:5.1f} hi {m['e_eval_p10']:5.1f}] ({split}) "
              f"kick {m['kick']:4.1f} leak {m['l_isup']:7.1f} nA ({lsplit}) "
              f"reset {m['reset']:4.0f} loser {m['lose_peak']:4.0f} mV {m.get('err', '')}", flush=True)
    return 0


def candidates(axes_args: list, base: str, comp: Comparator = STRONGARM) -> tuple[list, list]:
    """(axis names, params list): product of the axes over the base point (comp's params);
    an axis 'a,b=[(1,2),(3,4)]' sets fields a and b together."""
    kw = {k: ast.literal_eval(v) for k, v in (s.split("=", 1) for s in base.split(",") if s)}
    b = replace(comp.params, **kw)
    axes = [(k, ast.literal_eval(v)) for k, v in (s.split("=", 1) for s in axes_args)]
    names = [n for k, _ in axes for n in k.split(",")]   # 'w_in,l_in=[(9.5,0.5),...]': joint axis
    out = []
    for vals in itertools.product(*[v for _, v in axes]):
        kv = {}
        for (k, _), v in zip(axes, vals):
            kv.update(zip(k.split(","), v) if "," in k else [(k, v)])
        out.append(replace(b, **kv))
    return names, out


def offset_main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signlatchport.sim.latch_sweep offset")
    _common(ap)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--runs", type=int, default=40)
    ap.add_argument("--tag", default="o")
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    comp = COMPARATORS[a.block]
    names, cands = candidates(a.axes, a.base, comp)
    from .latch import offset_decks
    c = _cond(a.vcm)
    decks = []
    for i, p in enumerate(cands):
        d = OUT / f"{comp.block}_{a.tag}{i}_{a.corner}"
        dut = comp.write(d / f"{comp.cell(p).name}.spice", p)
        decks.append(offset_decks(c, a.corner, dut, a.runs, a.seed, d, comp=comp))
    res = run_many([d for g in decks for d in g], jobs=a.jobs, progress=False)
    k = 0
    for p, g in zip(cands, decks):
        offs = np.array([v for r in res[k:k + len(g)] for n, v in r.items() if n.startswith("off_")])
        k += len(g)
        s, lo, hi = M.sigma_ci(offs)
        tag = " ".join(f"{n}={getattr(p, n)}" for n in names)
        print(f"{tag:50} {a.corner} sigma {s * 1e3:5.2f} mV ({lo * 1e3:.2f}..{hi * 1e3:.2f}) "
              f"mean {offs.mean() * 1e3:5.2f} n {offs.size}", flush=True)
    return 0


def extracted_main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signlatchport.sim.latch_sweep extracted")
    _common(ap)
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--tag", default="x")
    a = ap.parse_args(argv)
    comp = COMPARATORS[a.block]
    names, cands = candidates(a.axes, a.base, comp)
    from ..checks.pex import magic_pex
    from ..writers import gds
    from .latch import run_benches
    corners = tuple(a.corners.split(","))
    for i, p in enumerate(cands):
        cell = comp.factory(p, layout=True)
        d = OUT / f"{comp.block}_{a.tag}{i}"
        g, sp = d / f"{cell.name}.gds", d / f"{cell.name}.spice"
        gds.write(cell, g)
        spice.write(cell, sp)
        pex = magic_pex(g, cell.name, d / "pex", sp)
        rows = run_benches("extracted", pex, corners, jobs=a.jobs, params=p, out=d / "bench",
                           plots=False, only=("tran", "history"), short=True,
                           comp=replace(comp, params=p))
        r = {(x.measure, x.corner): x.value for x in rows}
        x0, y0, x1, y1 = cell.boundary
        tag = " ".join(f"{n}={getattr(p, n)}" for n in names)
        print(f"{tag:30} area {(x1 - x0) * (y1 - y0):5.1f} um2 " + " ".join(
            f"{k}: {r[('delay_10mV', k)]:4.0f} ps {r[('energy', k)]:5.1f} fJ kick "
            f"{r[('kickback_peak', k)]:4.1f} mV hist {r[('offset_history', k)]:5.2f} mV"
            for k in corners), flush=True)
    return 0


if __name__ == "__main__":
    import sys
    if sys.argv[1:2] == ["offset"]:
        raise SystemExit(offset_main(sys.argv[2:]))
    if sys.argv[1:2] == ["extracted"]:
        raise SystemExit(extracted_main(sys.argv[2:]))
    raise SystemExit(main())
