"""Hand-over benches at tt 27 C: the same stimulus on the transistor netlists and on the
Verilog-A models (python decks), and through the xschem benches (views' symbols).

Conditions come from spec/signlatchport.toml ([conditions.latch], [conditions.sh]).
Latch delay: the datasheet's delay_10mV definition, one bench for all: templates/latch_tran.cir.j2
  (sim/latch.py), clock 50 % to the rising output 50 % in the third clock cycle, worse of the
  two polarities; here at 10, 30 and 300 mV.
Latch offset: bisection (16 steps over +-50 mV) of v(inp)-v(inn) where the decision flips.
Switch Ron: track phase, v(vin) = v + 5 mV, v(vout) forced to v - 5 mV, Ron = 10 mV / I.

Which transistor netlist: the calibration and the model checks use the schematic form (the
netlist of the datasheet's schematic rows); the xschem check uses the committed view (the drawn
form, embedded in the symbol) against a python deck on the same file.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import blocks, spec as specmod
from ..pdk import spice_lib
from ..sim import latch as L
from ..sim.ngspice import SimError, read_wrdata, run_many
from ..writers import spice
from . import tools

DV_DELAY_V = (0.01, 0.03, 0.3)
VIN_RON_V = tuple(round(0.2 * i, 2) for i in range(7))
DV_RON_V = 0.01


def latch_delay_deck(dut: Path, folder: Path, comp: "L.Comparator | None" = None) -> Path:
    """The datasheet's transient bench (3 clock periods per run) at +-DV_DELAY_V on the
    comparator `comp` (sim/latch.COMPARATORS; default the StrongARM)."""
    c = L.conditions()
    runs = [dict(name=f"{s}{round(dv * 1e3)}", vd=sign * dv, tstop=3 * c.period, rsrc=L.IDEAL_R,
                 csrc=L.TINY_C, hold=False)
            for dv in DV_DELAY_V for s, sign in (("p", 1), ("n", -1))]
    return L.render("latch_tran.cir.j2", folder / "tran.cir", runs=runs,
                    **L._base(c, "tt", Path(dut), 1, comp=comp or L.STRONGARM))


def latch_delays(deck: Path) -> dict[float, float]:
    """|dv| -> worse of the two polarities (ps), third cycle."""
    c = L.conditions()
    out = {}
    for dv in DV_DELAY_V:
        n = round(dv * 1e3)
        w = {s: read_wrdata(deck.parent / f"{s}{n}.txt") for s in ("p", "n")}
        out[dv] = 1e12 * max(L.run_delay(w["p"], c, True, 2, f"{deck}: p{n}"),
                             L.run_delay(w["n"], c, False, 2, f"{deck}: n{n}"))
    return out


def latch_offset_deck(dut: Path, lib: bool, mc_seed: int | None = None) -> str:
    c = L.conditions()
    vdd, vcm, per, edge = c.vdd, c.vcm, c.period, c.trise
    libline = ""
    if lib:
        libline = f".lib {spice_lib()} {'tt_mm' if mc_seed is not None else 'tt'}\n.temp 27\n"
    tend = 1e-9 + per / 2 - 50e-12
    mc = f"setseed {mc_seed}\nmc_source\n" if mc_seed is not None else ""
    return f"""* signlatchport hand-over latch offset bench
{libline}.include {dut}
vdd vdd 0 dc {vdd}
vclk clk 0 pulse(0 {vdd} 1n {edge:g} {edge:g} {per / 2 - edge:g} {per:g})
vp inp 0 dc {vcm}
vn inn 0 dc {vcm}
x1 clk inp inn outp outn vdd 0 strongarm
cp outp 0 {c.cload:g}
cn outn 0 {c.cload:g}
.option method=gear
.tran 2p {tend:g}
.control
{mc}let lo = -0.05
let hi = 0.05
let k = 0
while k < 16
  let mid = (lo + hi) / 2
  let vpv = {vcm} + mid / 2
  let vnv = {vcm} - mid / 2
  alter vp dc = $&vpv
  alter vn dc = $&vnv
  run
  meas tran vo find v(outp) at={tend - 20e-12:g}
  meas tran vq find v(outn) at={tend - 20e-12:g}
  let dec = vo - vq
  set decs = $&dec
  setplot const
  if $decs > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let off = (lo + hi) / 2 * 1e3
echo RESULT offset $&off
echo RESULT done 1
.endc
.end
"""


def ron_deck(dut: Path, lib: bool) -> str:
    c = specmod.load().cond("sh")
    vdd, per = c["vdd_v"], 1.0 / c["fs_hz"]
    libline = f".lib {spice_lib()} tt\n.temp 27\n" if lib else ""
    vins = " ".join(f"{v:g}" for v in VIN_RON_V)
    h = DV_RON_V / 2
    return f"""* signlatchport hand-over switch Ron bench (hold first, then track)
{libline}.include {dut}
vdd vdd 0 dc {vdd}
vclk clk 0 pulse(0 {vdd} {per / 2:g} 50p 50p {per / 2 - 50e-12:g} {per:g})
vi vin 0 dc 0.6
vf vout 0 dc 0.6
x1 vin vout clk vdd 0 bootstrap_sh
.option method=gear
.tran 10p {per:g}
.control
foreach v {vins}
  let viv = $v + {h}
  let vfv = $v - {h}
  alter vi dc = $&viv
  alter vf dc = $&vfv
  run
  meas tran iav avg i(vf) from={0.85 * per:g} to={0.99 * per:g}
  let r = {DV_RON_V} / iav
  echo RESULT ron[$v] $&r
  destroy all
end
echo RESULT done 1
.endc
.end
"""


def _series(res: dict[str, float], name: str, keys) -> np.ndarray:
    try:
        return np.array([res[f"{name}[{k:g}]"] for k in keys])
    except KeyError as e:
        raise SimError(f"bench result {e} missing (got {sorted(res)})") from None


def _write(folder: Path, name: str, text: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / name
    p.write_text(text)
    return p


# ---- calibration -------------------------------------------------------------------------
def fit_delay(d10_ps: float, d300_ps: float, vfs: float) -> tuple[float, float]:
    """t0, tau (s) of t = t0 + tau*ln(1 + vfs/|dv|) through the 10 mV and 300 mV points."""
    a, b = math.log(1 + vfs / 0.01), math.log(1 + vfs / 0.3)
    tau = (d10_ps - d300_ps) / (a - b)
    return (d300_ps - tau * b) * 1e-12, tau * 1e-12


def fit_ron(vin: np.ndarray, ron: np.ndarray) -> dict[str, float]:
    """Least squares of Ron = ron0*(1 + k*vin + k2*vin^2)."""
    c = np.polyfit(vin, ron, 2)            # c2, c1, c0
    return {"ron0": float(c[2]), "k": float(c[1] / c[2]), "k2": float(c[0] / c[2])}


def schematic_netlists(out: Path) -> dict[str, Path]:
    """cell -> <out>/<cell>.spice, the schematic form of every block with a model."""
    paths = {}
    for b in blocks.BLOCKS.values():
        if b.va_module:
            paths[b.cell] = out / f"{b.cell}.spice"
            spice.write(b.schematic_cell(), paths[b.cell])
    return paths


def va_wrappers(out: Path, params: dict[str, dict[str, float]] | None = None) -> dict[str, Path]:
    """cell -> wrapper netlist of its model (committed defaults unless params[cell] overrides),
    with the compiled models loaded by out/.spiceinit."""
    from ..views import va_wrapper
    params = params or {}
    out.mkdir(parents=True, exist_ok=True)
    paths = {}
    for b in blocks.BLOCKS.values():
        if b.va_module:
            from ..views import va_values
            paths[b.cell] = _write(out, f"{b.cell}.spice",
                                   va_wrapper(b.drawn(), b.va_module,
                                              params.get(b.cell) or va_values(b.cell)))
    tools.load_all_va(out)
    return paths


def transistor_runs(build: Path, jobs: int) -> tuple[dict[float, float], np.ndarray]:
    """Delay (ps) and Ron (ohm) of the schematic transistor netlists."""
    gen = schematic_netlists(build / "gen")
    d = latch_delay_deck(gen["strongarm"], build / "run_tr" / "delay")
    r = _write(build / "run_tr", "ron.cir", ron_deck(gen["bootstrap_sh"], True))
    _, rr = run_many([d, r], jobs=jobs, progress=False)
    return latch_delays(d), _series(rr, "ron", VIN_RON_V)


def calibrate(build: Path = tools.BUILD, jobs: int = 2) -> dict[str, dict[str, float]]:
    """Model parameters from the transistor benches. Delay: fit of the delay law through the
    10 mV and 300 mV transistor points, then one correction of t0 and tau by the model's own
    residuals there (its clock-delay chain and output filter are not an exact pure delay).
    Ron: least squares over the swept input; chold: the spec's hold capacitor. vos stays 0
    (the nominal latch has no offset)."""
    tr_delay, tr_ron = transistor_runs(build, jobs)
    vdd = L.conditions().vdd
    t0, tau = fit_delay(tr_delay[0.01], tr_delay[0.3], vdd)
    latch = {"t0": t0, "tau": tau, "vfs": vdd}
    sw = fit_ron(np.array(VIN_RON_V), tr_ron) | {"chold": specmod.load().cond("sh")["chold_f"]}
    va = va_wrappers(build / "va_cal", {"strongarm": latch, "bootstrap_sh": sw})
    deck = latch_delay_deck(va["strongarm"], build / "va_cal")  # folder of its .spiceinit
    run_many([deck], jobs=1, progress=False)
    m = latch_delays(deck)
    e_t0, e_tau = fit_delay(m[0.01] - tr_delay[0.01], m[0.3] - tr_delay[0.3], vdd)
    latch["t0"], latch["tau"] = t0 - e_t0, tau - e_tau
    out = {"strongarm": latch, "bootstrap_sh": sw}
    for b in blocks.BLOCKS.values():   # the other comparators (their own values of a model)
        if b.kind == "comparator" and b.va_module and b.cell not in out:
            out[b.cell] = calibrate_comparator(b, build, jobs)
    return out


def comparator_delays(b: blocks.Block, build: Path, jobs: int,
                      params: dict[str, float] | None = None) -> tuple[dict, dict]:
    """(transistor, Verilog-A) delays (ps) of a comparator block on the same deck: its
    schematic netlist, and its model wrapper (committed values unless `params`)."""
    comp = L.COMPARATORS[b.name]
    tr = build / f"run_tr_{b.cell}"
    net = tr / f"{b.cell}.spice"
    spice.write(b.schematic_cell(), net)
    va = va_wrappers(build / f"va_{b.cell}", {b.cell: params} if params else None)
    decks = [latch_delay_deck(net, tr / "delay", comp),
             latch_delay_deck(va[b.cell], build / f"va_{b.cell}", comp)]
    run_many(decks, jobs=jobs, progress=False)
    return latch_delays(decks[0]), latch_delays(decks[1])


def calibrate_comparator(b: blocks.Block, build: Path, jobs: int) -> dict[str, float]:
    """t0, tau, vfs of the comparator model for block b, fitted as the StrongARM's (delay law
    through 10 and 300 mV, one correction by the model's own residuals)."""
    vdd = L.conditions().vdd
    tr, _ = comparator_delays(b, build, jobs)
    t0, tau = fit_delay(tr[0.01], tr[0.3], vdd)
    vals = {"t0": t0, "tau": tau, "vfs": vdd}
    _, m = comparator_delays(b, build, jobs, vals)
    e_t0, e_tau = fit_delay(m[0.01] - tr[0.01], m[0.3] - tr[0.3], vdd)
    vals["t0"], vals["tau"] = t0 - e_t0, tau - e_tau
    return vals


@dataclass
class Comparison:
    tr_delay_ps: dict[float, float]      # schematic transistor netlist, python deck
    va_delay_ps: dict[float, float]      # committed Verilog-A model, same deck
    tr_offset_mv: float
    va_offset_mv: float
    vin_v: np.ndarray
    tr_ron_ohm: np.ndarray
    va_ron_ohm: np.ndarray
    view_delay_ps: dict[float, float]    # committed view (drawn form), python deck
    view_ron_ohm: np.ndarray
    xs_tr_delay_ps: dict[float, float]   # xschem bench, view symbol
    xs_va_delay_ps: dict[float, float]   # xschem bench, Verilog-A symbol
    xs_tr_ron_ohm: np.ndarray            # xschem bench at 0, 0.6, 1.2 V


def compare(mc_seed: int = 3, jobs: int = 3, build: Path = tools.BUILD) -> Comparison:
    """Transistor benches (tt; offset with one mismatch draw) against the committed models,
    and the xschem benches on the committed views and models."""
    gen = schematic_netlists(build / "gen")
    view = {c: tools.VIEWS / c / f"{c}.spice" for c in gen}
    va = va_wrappers(build / "va")
    decks = [latch_delay_deck(gen["strongarm"], build / "run_tr" / "delay"),
             _write(build / "run_tr", "offset.cir",
                    latch_offset_deck(gen["strongarm"], True, mc_seed=mc_seed)),
             _write(build / "run_tr", "ron.cir", ron_deck(gen["bootstrap_sh"], True)),
             latch_delay_deck(view["strongarm"], build / "run_view" / "delay"),
             _write(build / "run_view", "ron.cir", ron_deck(view["bootstrap_sh"], True)),
             tools.netlist_xschem("tb_strongarm", build / "xs_tr"),
             tools.netlist_xschem("tb_bootstrap_sh", build / "xs_tr"),
             latch_delay_deck(va["strongarm"], build / "va"),
             _write(build / "va", "ron.cir", ron_deck(va["bootstrap_sh"], False))]
    xs_va = tools.netlist_xschem("tb_strongarm", build / "xs_va", "va")
    tools.load_all_va(xs_va.parent)
    decks.append(xs_va)
    r = run_many(decks, jobs=jobs, progress=False)
    off = r[1]["offset"]
    vo = build / "va_mc"
    va_mc = va_wrappers(vo, {"strongarm": {"vos": off * 1e-3}})
    v_off = run_many([_write(vo, "offset.cir", latch_offset_deck(va_mc["strongarm"], False))],
                     jobs=1, progress=False)[0]
    xs = {k: max(_series(res, "delay", (k, -k))) for res in (r[5],) for k in (0.01, 0.3)}
    xv = {k: max(_series(r[9], "delay", (k, -k))) for k in (0.01, 0.3)}
    return Comparison(
        tr_delay_ps=latch_delays(decks[0]), va_delay_ps=latch_delays(decks[7]),
        tr_offset_mv=off, va_offset_mv=v_off["offset"],
        vin_v=np.array(VIN_RON_V), tr_ron_ohm=_series(r[2], "ron", VIN_RON_V),
        va_ron_ohm=_series(r[8], "ron", VIN_RON_V),
        view_delay_ps=latch_delays(decks[3]), view_ron_ohm=_series(r[4], "ron", VIN_RON_V),
        xs_tr_delay_ps=xs, xs_va_delay_ps=xv,
        xs_tr_ron_ohm=_series(r[6], "ron", (0.0, 0.6, 1.2)))
