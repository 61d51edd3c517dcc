"""Benches run on both views (transistor netlist or Verilog-A wrapper), calibration of the
Verilog-A parameters from transistor results, and the comparison.

Conditions come from spec/signlatchport.toml ([conditions.latch], [conditions.sh]).
Latch delay: clock 50 % to the rising output 50 % (outp for dv > 0, outn for dv < 0).
Latch offset: bisection (16 steps over +-50 mV) of v(inp)-v(inn) where the decision flips.
Switch Ron: track phase, v(vin) = v + 5 mV, v(vout) forced to v - 5 mV, Ron = 10 mV / I.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spec as specmod
from ..pdk import spice_lib
from ..sim.ngspice import SimError, run_many
from . import tools

DV_DELAY_V = (0.01, -0.01, 0.03, -0.03, 0.3, -0.3)
VIN_RON_V = tuple(round(0.2 * i, 2) for i in range(7))
DV_RON_V = 0.01


def _latch_head(dut: Path, lib: bool, corner: str, mc_seed: int | None) -> str:
    c = specmod.load().cond("latch")
    vdd, vcm, cl = c["vdd_v"], c["vcm_v"], c["cload_f"]
    per = 1.0 / c["fclk_hz"]
    edge = c["tclk_edge_s"] / 0.8                      # 10-90 % -> 0-100 % of a linear ramp
    libline = ""
    if lib:
        libline = f".lib {spice_lib()} {corner + '_mm' if mc_seed is not None else corner}\n"
        libline += f".temp {specmod.CORNERS[corner]}\n"
    return (f"* signlatchport hand-over latch bench\n{libline}.include {dut}\n"
            f"vdd vdd 0 dc {vdd}\n"
            f"vclk clk 0 pulse(0 {vdd} 1n {edge:g} {edge:g} {per / 2 - edge:g} {per:g})\n"
            f"vp inp 0 dc {vcm}\nvn inn 0 dc {vcm}\n"
            f"x1 clk inp inn outp outn vdd 0 strongarm\n"
            f"cp outp 0 {cl:g}\ncn outn 0 {cl:g}\n.option method=gear\n"), vdd, vcm, per


def latch_delay_deck(dut: Path, lib: bool, corner: str = "tt") -> str:
    head, vdd, vcm, per = _latch_head(dut, lib, corner, None)
    dvs = " ".join(f"{d:g}" for d in DV_DELAY_V)
    return head + f""".tran 1p {1e-9 + per / 2:g}
.control
foreach dv {dvs}
  let vpv = {vcm} + $dv / 2
  let vnv = {vcm} - $dv / 2
  alter vp dc = $&vpv
  alter vn dc = $&vnv
  run
  meas tran tck when v(clk)={vdd / 2} rise=1
  if $dv > 0
    meas tran tout when v(outp)={vdd / 2} rise=1
  else
    meas tran tout when v(outn)={vdd / 2} rise=1
  end
  let dly = (tout - tck) * 1e12
  echo RESULT delay[$dv] $&dly
  destroy all
end
echo RESULT done 1
.endc
.end
"""


def latch_offset_deck(dut: Path, lib: bool, corner: str = "tt", mc_seed: int | None = None) -> str:
    head, vdd, vcm, per = _latch_head(dut, lib, corner, mc_seed)
    tend = 1e-9 + per / 2 - 50e-12
    mc = f"setseed {mc_seed}\nmc_source\n" if mc_seed is not None else ""
    return head + f""".tran 2p {tend:g}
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


def ron_deck(dut: Path, lib: bool, corner: str = "tt") -> str:
    c = specmod.load().cond("sh")
    vdd, per = c["vdd_v"], 1.0 / c["fs_hz"]
    libline = f".lib {spice_lib()} {corner}\n.temp {specmod.CORNERS[corner]}\n" if lib else ""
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


def worse_delays_ps(res: dict[str, float]) -> dict[float, float]:
    """|dv| -> worse of the two polarities (ps)."""
    d = _series(res, "delay", DV_DELAY_V)
    out: dict[float, float] = {}
    for dv, v in zip(DV_DELAY_V, d):
        out[abs(dv)] = max(out.get(abs(dv), -math.inf), float(v))
    return out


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


@dataclass
class Comparison:
    tr_delay_ps: dict[float, float]
    va_delay_ps: dict[float, float]
    tr_offset_mv: float
    va_offset_mv: float
    vin_v: np.ndarray
    tr_ron_ohm: np.ndarray
    va_ron_ohm: np.ndarray
    latch_pars: dict[str, float]
    switch_pars: dict[str, float]
    xs_tr_delay_ps: dict[float, float]
    xs_va_delay_ps: dict[float, float]
    py_tr_delay_ps: dict[float, float]
    xs_tr_ron_ohm: np.ndarray


def _write(folder: Path, name: str, text: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / name
    p.write_text(text)
    return p


def compare(mc_seed: int = 3, jobs: int = 4, build: Path = tools.BUILD) -> Comparison:
    """Run transistor benches (tt; offset with one mismatch draw), calibrate the Verilog-A
    models from them, run the same benches and the xschem benches on both views."""
    gen = tools.write_transistor_netlists(build / "gen")
    rt = build / "run_tr"
    decks = [_write(rt, "delay.cir", latch_delay_deck(gen / "strongarm.spice", True)),
             _write(rt, "offset.cir", latch_offset_deck(gen / "strongarm.spice", True,
                                                        mc_seed=mc_seed)),
             _write(rt, "ron.cir", ron_deck(gen / "bootstrap_sh.spice", True)),
             tools.netlist_xschem("tb_strongarm", gen, build / "xs_tr"),
             tools.netlist_xschem("tb_bootstrap_sh", gen, build / "xs_tr")]
    r_delay, r_off, r_ron, x_delay, x_ron = run_many(decks, jobs=jobs, progress=False)
    tr_delay = worse_delays_ps(r_delay)
    tr_ron = _series(r_ron, "ron", VIN_RON_V)
    vin = np.array(VIN_RON_V)
    vdd = specmod.load().cond("latch")["vdd_v"]
    latch_pars, switch_pars = calibrate(tr_delay, vin, tr_ron, vdd, build)

    va = tools.write_va_wrappers(latch_pars, switch_pars, build / "va")
    va_mc = tools.write_va_wrappers(latch_pars | {"vos": r_off["offset"] * 1e-3}, switch_pars,
                                    build / "va_mc")
    rv = build / "run_va"
    tools.write_spiceinit(rv, [tools.compile_va(m) for m in tools.VA_OF.values()])
    xs_va = build / "xs_va"
    tools.write_spiceinit(xs_va, [tools.compile_va(m) for m in tools.VA_OF.values()])
    vdecks = [_write(rv, "delay.cir", latch_delay_deck(va / "strongarm.spice", False)),
              _write(rv, "offset.cir", latch_offset_deck(va_mc / "strongarm.spice", False)),
              _write(rv, "ron.cir", ron_deck(va / "bootstrap_sh.spice", False)),
              tools.netlist_xschem("tb_strongarm", va, xs_va)]
    v_delay, v_off, v_ron, xv_delay = run_many(vdecks, jobs=jobs, progress=False)
    xs_d = _series(x_delay, "delay", (0.01, -0.01, 0.3, -0.3))
    xv_d = _series(xv_delay, "delay", (0.01, -0.01, 0.3, -0.3))
    return Comparison(
        tr_delay_ps=tr_delay, va_delay_ps=worse_delays_ps(v_delay),
        tr_offset_mv=r_off["offset"], va_offset_mv=v_off["offset"],
        vin_v=vin, tr_ron_ohm=tr_ron, va_ron_ohm=_series(v_ron, "ron", VIN_RON_V),
        latch_pars=latch_pars, switch_pars=switch_pars,
        xs_tr_delay_ps={0.01: max(xs_d[:2]), 0.3: max(xs_d[2:])},
        xs_va_delay_ps={0.01: max(xv_d[:2]), 0.3: max(xv_d[2:])},
        py_tr_delay_ps={k: tr_delay[k] for k in (0.01, 0.3)},
        xs_tr_ron_ohm=_series(x_ron, "ron", (0.0, 0.6, 1.2)))


def calibrate(tr_delay: dict[float, float], vin: np.ndarray, ron: np.ndarray,
              vdd: float, build: Path) -> tuple[dict[str, float], dict[str, float]]:
    """Verilog-A parameters from transistor results. Delay: fit of the delay law through the
    10 mV and 300 mV transistor points, then one correction of t0 and tau by the model's own
    residuals there (its clock-delay chain and output filter are not an exact pure delay).
    Ron: least squares over the swept input. vos = 0 (the nominal latch has no offset; the
    offset comparison sets vos to one transistor mismatch draw, see compare())."""
    t0, tau = fit_delay(tr_delay[0.01], tr_delay[0.3], vdd)
    pars = {"vos": 0.0, "t0": t0, "tau": tau, "vfs": vdd}
    sw = fit_ron(vin, ron) | {"chold": specmod.load().cond("sh")["chold_f"]}
    va = tools.write_va_wrappers(pars, sw, build / "va_cal")
    rv = build / "run_cal"
    tools.write_spiceinit(rv, [tools.compile_va(m) for m in tools.VA_OF.values()])
    res = run_many([_write(rv, "delay.cir", latch_delay_deck(va / "strongarm.spice", False))],
                   jobs=1, progress=False)[0]
    m = worse_delays_ps(res)
    # model residuals (ps) -> equivalent error of (t0, tau) in the same two-point fit
    e_t0, e_tau = fit_delay(m[0.01] - tr_delay[0.01], m[0.3] - tr_delay[0.3], vdd)
    pars["t0"], pars["tau"] = t0 - e_t0, tau - e_tau
    return pars, sw
