"""Device parameters measured from the kit by short ngspice runs (never guessed).

`python -m signlatchport.analysis.kit` runs one small deck per (flavour, corner) plus one mismatch
Monte Carlo per flavour, and writes signlatchport/analysis/kit_params.json (committed, with the
command that made it). Analysis code reads that JSON through `params()`.

Per flavour and corner (W = 1 um, L as given, per-um quantities):
  id_vgs   Id(|Vgs|) at |Vds| = 0.6 V, |Vgs| = 0..1.2 V in 50 mV steps      [A/um]
  vth      BSIM vth at |Vgs| = 1.2, |Vds| = 50 mV                        [V]
  ron      1 / gds at |Vgs| = 1.2, Vds = 0 (x W in um)                   [ohm*um]
  ileak    |Id| at Vgs = 0, |Vds| = 1.2 V                                 [A/um]
  cgg_on   gate cap in inversion (Vgs = 1.2, Vds = 0), AC                [F/um]
  cgd_off  gate-drain cap, device off (overlap + fringe), ad = pd = 0, AC [F/um]
  cdb      drain junction cap at |Vdb| = 0.6 V, ad = 0.29*W, pd = 2*(W+0.29) (AC, minus cgd_off) [F/um]
NMOS only, bootstrapped switch: ron_boot(Vin) with Vgs = 1.2 V, body at 0 V (ron_boot_b0) and body
tied to source (deep n-well bulk bootstrapping, ron_boot_bs), Vin = 0..1.2 V;
vth_vsb(Vsb) for Vsb = 0..1.2 V.
Mismatch (tt_mm): sigma of BSIM vth of single devices, 40 runs, W x L = 1 x 1 um, as A_vt [V*um].
"""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

import numpy as np

from ..pdk import spice_lib
from ..sim.ngspice import read_wrdata, run_many
from ..spec import CORNERS
from ..writers import atomic_write

JSON = Path(__file__).with_name("kit_params.json")
BUILD = Path(__file__).resolve().parents[2] / "build" / "analysis" / "kit"
VDD = 1.2
AD_UM = 0.29  # drain diffusion length assumed for junction caps (contacted diffusion, um)
FLAVOURS = {  # table key -> (kit model, polarity, L um used for the per-um tables)
    "nfet_01v8": ("nfet_01v8", "n", 0.15), "nfet_01v8_lvt": ("nfet_01v8_lvt", "n", 0.15),
    "nfet_01v8_lvt_L0.5": ("nfet_01v8_lvt", "n", 0.5),
    "pfet_01v8": ("pfet_01v8", "p", 0.15), "pfet_01v8_lvt": ("pfet_01v8_lvt", "p", 0.35),
}
CMD = "python -m signlatchport.analysis.kit"


def _deck(flav: str, corner: str) -> str:
    model, pol, L = FLAVOURS[flav]
    m = f"sky130_fd_pr__{model}"
    s = 1 if pol == "n" else -1
    vs = 0.0 if pol == "n" else VDD     # source/bulk rail

    def v(x):  # absolute node voltage for a magnitude x relative to the source rail
        return vs + s * x
    ad, pd = AD_UM, 2 * (1 + AD_UM)
    dev = lambda n, d, g, src, b: (f"x{n} {d} {g} {src} {b} {m} W=1 L={L} nf=1 "
                                   f"ad={ad} pd={pd} as={ad} ps={pd}")
    i = lambda n: f"@m.x{n}.m{m}"
    lines = [f"* kit probe {flav} {corner}", f".lib {spice_lib()} {corner}",
             f".temp {CORNERS[corner]}", f"vrail rail 0 {vs}",
             # Id(Vgs) sweep and vth/leak: gate source swept
             f"vg1 g1 0 {v(0)}", f"vd1 d1 0 {v(0.6)}", dev("m1", "d1", "g1", "rail", "rail"),
             f"vd2 d2 0 {v(0.05)}", f"vg2 g2 0 {v(VDD)}", dev("m2", "d2", "g2", "rail", "rail"),
             f"vd3 d3 0 {v(VDD)}", dev("m3", "d3", "rail", "rail", "rail"),
             f"vd4 d4 0 {v(0.0)}", f"vg4 g4 0 {v(VDD)}", dev("m4", "d4", "g4", "rail", "rail"),
             # AC probes: gate cap on (m5), gate-drain cap off (m6), drain junction cap (m7)
             f"vg5 g5 0 {v(VDD)} ac 1", dev("m5", "rail", "g5", "rail", "rail"),
             f"vd6 d6 0 {v(0.6)} ac 1", f"x6 d6 rail rail rail {m} W=1 L={L} nf=1 ad=0 pd=0 as=0 ps=0",
             f"vd7 d7 0 {v(0.6)} ac 1", f"vg7 g7 0 {vs}", "vs7 s7 0 " + str(vs),
             dev("m7", "d7", "g7", "s7", "rail")]
    if pol == "n":  # bootstrapped switch and body effect
        lines += ["vin a 0 0", "vdr a dr 1m", "vgb gb a 1.2",
                  dev("b0", "dr", "gb", "a", "0"),
                  "vdr2 a dr2 1m", dev("bs", "dr2", "gb", "a", "a"),
                  "vbv bv 0 0", "vdv dv 0 0.05", "vgv gv 0 1.2", dev("vv", "dv", "gv", "0", "bv")]
    wd = BUILD / f"{flav}_{corner}"
    ctl = [".control", "set wr_vecnames", "set wr_singlescale", "op",
           f"let vth = abs({i('m2')}[vth])", "echo RESULT vth $&vth",
           f"let ron = 1/{i('m4')}[gds]", "echo RESULT ron $&ron",
           "let il = abs(i(vd3))", "echo RESULT ileak $&il",
           f"dc vg1 {v(0)} {v(VDD)} {s * 0.05}",
           f"let idv = abs(i(vd1))", f"wrdata {wd}_idvgs.txt idv",
           "reset", "save all", "ac lin 1 1e6 1e6",
           "let c5 = abs(imag(i(vg5)))/(2*pi*1e6)", "let c6 = abs(imag(i(vd6)))/(2*pi*1e6)",
           "let c7 = abs(imag(i(vd7)))/(2*pi*1e6)",
           "let c5r = real(c5)", "let c6r = real(c6)", "let c7r = real(c7)",
           "echo RESULT cgg_on $&c5r", "echo RESULT cgd_off $&c6r",
           "echo RESULT cdb_plus_cgd $&c7r"]
    if pol == "n":
        ctl += ["reset", "dc vin 0 1.2 0.05", "let rb0 = 1m/abs(i(vdr))",
                "let rbs = 1m/abs(i(vdr2))", f"wrdata {wd}_ronboot.txt rb0 rbs",
                "reset", f"save {i('vv')}[vth]", "dc vbv 0 -1.2 -0.05",
                f"let vthb = {i('vv')}[vth]", f"wrdata {wd}_vthvsb.txt vthb"]
    ctl += ["echo RESULT done 1", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def _mc_deck(flav: str, runs: int = 40, seed: int = 1) -> str:
    model, pol, _ = FLAVOURS[flav]
    m = f"sky130_fd_pr__{model}"
    vs = 0 if pol == "n" else VDD
    s = 1 if pol == "n" else -1
    return "\n".join([
        f"* mismatch MC {flav}", f".lib {spice_lib()} tt_mm", ".temp 27",
        f"vr rail 0 {vs}", f"vd d 0 {vs + s * 0.05}", f"vg g 0 {vs + s * VDD}",
        f"xa d g rail rail {m} W=1 L=1 nf=1", ".control", f"setseed {seed}", "mc_source",
        f"let vt = vector({runs})", "let k = 0", f"while k < {runs}", "  op",
        f"  let vt[k] = abs(@m.xa.m{m}[vth])", "  let k = k + 1", "  mc_source", "end",
        "let sd = sqrt(mean((vt-mean(vt))^2))", "echo RESULT avt $&sd",
        "echo RESULT done 1", ".endc", ".end"]) + "\n"


def measure(jobs: int | None = None, flavours=None, corners=None, mismatch: bool = True) -> dict:
    """Run the probe decks (every flavour, corner and the mismatch MC by default: about 20 s
    on 8 cores) and return the table; flavours/corners/mismatch=False pick a subset (the test
    re-measures one flavour at tt: one deck)."""
    BUILD.mkdir(parents=True, exist_ok=True)
    flavours = list(FLAVOURS) if flavours is None else list(flavours)
    bad = [f for f in flavours if f not in FLAVOURS] + [c for c in (corners or ()) if c not in CORNERS]
    if bad:
        raise KeyError(f"kit.measure: unknown flavour/corner {bad} (flavours {list(FLAVOURS)}, "
                       f"corners {list(CORNERS)})")
    keys = [(f, c) for f in flavours for c in (corners or CORNERS)]
    decks = []
    for f, c in keys:
        p = BUILD / f"{f}_{c}.sp"
        p.write_text(_deck(f, c))
        decks.append(p)
    for f in (flavours if mismatch else ()):
        p = BUILD / f"mc_{f}.sp"
        p.write_text(_mc_deck(f))
        decks.append(p)
    res = run_many(decks, jobs=jobs, progress=False)
    out: dict = {"command": CMD, "pdk": str(os.environ.get("PDK_ROOT", "")) and "$PDK_ROOT/sky130A",
                 "vdd_v": VDD, "ad_um": AD_UM, "devices": {}}
    grid = [round(0.05 * k, 3) for k in range(25)]
    for (f, c), r in zip(keys, res):
        wd = BUILD / f"{f}_{c}"
        idv = read_wrdata(Path(f"{wd}_idvgs.txt"))["idv"]
        d = {"l_um": FLAVOURS[f][2], "vth_v": r["vth"], "ron_ohm_um": r["ron"],
             "ileak_a_per_um": r["ileak"], "cgg_on_f_per_um": r["cgg_on"], "cdb_f_per_um": r["cdb_plus_cgd"] - r["cgd_off"],
             "cgd_off_f_per_um": r["cgd_off"],
             "vgs_grid_v": grid, "id_vgs_a_per_um": [float(x) for x in idv]}
        if FLAVOURS[f][1] == "n":
            rb = read_wrdata(Path(f"{wd}_ronboot.txt"))
            d["ron_boot_b0_ohm_um"] = [float(x) for x in rb["rb0"]]
            d["ron_boot_bs_ohm_um"] = [float(x) for x in rb["rbs"]]
            d["vth_vsb_v"] = [float(x) for x in read_wrdata(Path(f"{wd}_vthvsb.txt"))["vthb"]]
        out["devices"].setdefault(f, {})[c] = d
    for f, r in zip(flavours if mismatch else (), res[len(keys):]):
        out["devices"][f]["avt_v_um"] = r["avt"]   # sigma(Vth) of one device at W*L = 1 um^2
    return out


_CACHE: dict | None = None


def params() -> dict:
    """The committed table (kit_params.json); raises naming the command if it is missing."""
    global _CACHE
    if _CACHE is None:
        if not JSON.exists():
            raise FileNotFoundError(f"{JSON} missing: run `{CMD}`")
        _CACHE = json.loads(JSON.read_text())
    return _CACHE


def dev(flavour: str, corner: str = "tt") -> dict:
    """Per-um parameters of one flavour at one corner."""
    d = params()["devices"]
    if flavour not in d:
        raise KeyError(f"{JSON}: no flavour '{flavour}' (have {sorted(d)})")
    if corner not in d[flavour]:
        raise KeyError(f"{JSON}: flavour {flavour} has no corner '{corner}'")
    return d[flavour][corner]


def id_per_um(flavour: str, vgs: float, corner: str = "tt") -> float:
    """Saturation drain current per um width at |Vgs| (|Vds| = 0.6 V), interpolated [A/um]."""
    d = dev(flavour, corner)
    return float(np.interp(vgs, d["vgs_grid_v"], d["id_vgs_a_per_um"]))


def gm_per_um(flavour: str, vgs: float, corner: str = "tt") -> float:
    """dId/dVgs per um from the measured table [S/um]."""
    h = 0.025
    return (id_per_um(flavour, vgs + h, corner) - id_per_um(flavour, vgs - h, corner)) / (2 * h)


if __name__ == "__main__":
    t = measure()
    atomic_write(JSON, json.dumps(t, indent=1))
    for f, cs in t["devices"].items():
        tt = cs["tt"]
        print(f"{f:15} vth {tt['vth_v']:.3f} V  ron {tt['ron_ohm_um']:.0f} ohm*um  "
              f"Id(1.2) {tt['id_vgs_a_per_um'][-1]*1e6:.0f} uA/um  cgg {tt['cgg_on_f_per_um']*1e15:.2f} fF/um"
              f"  cdb {tt['cdb_f_per_um']*1e15:.2f} fF/um  cgd {tt['cgd_off_f_per_um']*1e15:.2f} fF/um"
              f"  Avt {cs['avt_v_um']*1e3:.2f} mV*um")
    print(f"wrote {JSON}")
    sys.exit(0)
