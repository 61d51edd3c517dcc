"""Sample-and-hold layout sign-off (issue 7): KLayout and Magic DRC clean, netgen LVS match
with properties (MIM caps, thick-oxide devices) plus the device table, RC extraction with the
schematic's ports, pins round trip (SPICE == LEF == GDS), and the geometric rules of the
layout (hold node clear of the clock nets, deep n-well, thick-oxide layers, pins on the edge).
Tool runs share one fixture and run in parallel threads (about 15 s)."""
from __future__ import annotations


import gdstk
import pytest

from signlatchport import spec
from signlatchport.cells.bootstrap_sh import ShParams, bootstrap_sh
from signlatchport.cells import bootstrap_sh_layout as L
from signlatchport.checks import lvs
from signlatchport.checks.lvs import subckt_ports
from signlatchport.layers import LAYERS, PIN_PURPOSE
from signlatchport.writers.lef import read_pins

CELL = "bootstrap_sh"


@pytest.fixture(scope="module")
def views(signoff) -> dict:
    """The session's sign-off of the S/H (conftest.py: views, DRC, LVS, extraction, made once)."""
    res = dict(signoff(CELL))
    lib = gdstk.read_gds(str(res["gds"]))
    res["top"] = {c.name: c for c in lib.cells}[CELL]
    return res


def test_drc_klayout_and_magic_clean(views):
    assert views["kl"] == {}, f"KLayout DRC (sky130A_mr.drc, FEOL+BEOL): {views['kl']}"
    assert views["mg"] == {}, f"Magic DRC (full): {views['mg']}"


def test_lvs_unique_match_with_properties(views):
    r = views["lvs"]
    assert r.unique, r.final
    assert r.property_errors == [] and r.pin_mismatch == [], (r.property_errors, r.pin_mismatch)
    assert r.device_table == [], r.device_table
    assert r.match
    # the thick-oxide devices and both MIM caps are in the compared (extracted) netlist
    table = lvs.device_table(views["gds"].parent / "lvs" / f"{CELL}.lvs.spice", CELL)
    cell = views["cell"]
    for model in {d.model.lower() for d in cell.devices}:
        assert model in table, f"{model} missing from the extracted netlist"
    caps = sorted(round(d.w * d.l, 2) for d in cell.devices if d.kind == "cap")
    assert table["sky130_fd_pr__cap_mim_m3_1"]["count"] == len(caps) == 2


def test_hold_cap_is_the_spec_value(views):
    """CH as drawn (W x L of capm) is the schematic device that sets chold (spec conditions)."""
    chold = spec.load().cond("sh")["chold_f"]
    ch = next(d for d in views["cell"].devices if d.name == "CH")
    capm = [p for p in views["top"].polygons if (p.layer, p.datatype) == LAYERS["capm"]]
    areas = sorted(round(p.area(), 3) for p in capm)
    assert any(abs(ch.w * ch.l - a) < 2e-3 for a in areas), (ch.w * ch.l, areas)
    # 2 fF/um2 (kit MIM density) +- perimeter term: the drawn area is within 20 % of chold
    assert abs(ch.w * ch.l * 2e-15 - chold) / chold < 0.2


def test_pex_netlist_has_schematic_ports_in_order(views):
    want = subckt_ports(views["spice"], CELL)
    assert subckt_ports(views["pex"], CELL) == want == [p.name for p in views["cell"].pins]


def _ext_coupling(gds, cell: str, a: str, b: str, workdir) -> float:
    """C [F] between nets a and b in Magic's .ext of `cell` (extract all, no RC)."""
    import re
    from signlatchport.checks import magic_load, run_magic
    run_magic(magic_load(gds, cell) + "extract all\n", workdir, "cx", cell)
    text = (workdir / f"{cell}.ext").read_text()
    return sum(float(v) for x, y, v in re.findall(r'^cap "(\S+)" "(\S+)" (\S+)', text, re.M)
               if {x, y} == {a, b}) * 1e-18


def test_vin_vout_coupling_is_the_switch_itself(views, tmp_path):
    """Issue 19: where the extracted vin-vout capacitance (hold feed-through) sits. The switch
    MS alone (its cell, d = vin, s = vout) is extracted on its own: its interleaved drain and
    source columns hold at least STRAP_SHARE_MIN of the whole cell's coupling, the straps add at
    most STRAP_MAX_F. With the T pair (mso_w > 0) vin and vout share at most VIN_VOUT_MAX_F
    (mid, held at vss in hold, sits between every vin and vout column)."""
    from signlatchport.checks.pex import coupling_f
    from signlatchport.writers import gds as gdsw
    cell = views["cell"]
    full = coupling_f(views["pex"].with_name(f"{CELL}.pex_c.spice").read_text(), "vin", "vout")
    if cell.params.t_switch:
        assert full <= L.VIN_VOUT_MAX_F, full
        return
    ms = next(p for p in cell.placements if p.name == "L_MS").cell
    gdsw.write(ms, tmp_path / "ms.gds")
    own = _ext_coupling(tmp_path / "ms.gds", ms.name, "d", "s", tmp_path / "ms")
    assert own >= L.STRAP_SHARE_MIN * full and full - own <= L.STRAP_MAX_F, (own, full)


def test_pins_round_trip_and_on_boundary(views):
    cell = views["cell"]
    names = [p.name for p in cell.pins]
    assert subckt_ports(views["spice"], CELL) == names
    lef = read_pins(views["lef"])
    assert sorted(lef) == sorted(names)
    texts = {}
    for lb in views["top"].labels:
        for layer, (l, dt) in PIN_PURPOSE.items():
            if (lb.layer, lb.texttype) == (l, dt):
                texts[lb.text] = layer
    assert sorted(texts) == sorted(names), texts
    x0, y0, x1, y1 = cell.boundary
    for p in cell.pins:
        assert p.layer in ("met1", "met2") and lef[p.name][0] == p.layer == texts[p.name]
        assert tuple(lef[p.name][1]) == pytest.approx(p.rect)
        r = p.rect
        on_edge = (abs(r[0] - x0) < 1e-6 or abs(r[2] - x1) < 1e-6 or
                   abs(r[1] - y0) < 1e-6 or abs(r[3] - y1) < 1e-6)
        assert on_edge, f"pin {p.name} {r} not on the boundary {cell.boundary}"


def test_hold_node_clear_of_clock_lines(views):
    lay = L.build(views["cell"], views["cell"].params)
    nets = {n for n, _ in lay.routes}
    assert {"vout", "clk", "clkb", "gl"} <= nets and set(L.CLOCKS) == {"clk", "clkb", "clkbd", "gl"}
    assert L.clock_clearance(lay.routes) >= L.CLK_VOUT_MIN_UM
    # vout has no channel track: its metal stays below the channel, clear of every clock wire
    vmax = max(s.bbox()[3] for n, s in lay.routes if n == "vout")
    cmin = min(s.bbox()[1] for n, s in lay.routes if n in L.CLOCKS and s.layer == "met3")
    assert vmax < cmin


def _polys(top, layer):
    return [p for p in top.polygons if (p.layer, p.datatype) == LAYERS[layer]]


def test_isolated_well_and_thick_oxide_layers(views):
    top, cell = views["top"], views["cell"]
    dn = gdstk.boolean(_polys(top, "dnwell"), [], "or")
    assert len(dn) == 1, "one deep n-well (isolated p-well of the body-bk devices)"
    # the devices with body bk (MS/MB4/MK1/MX4) are inside it, every other MOS outside
    pl = {p.name[2:]: p for p in cell.placements}
    iso = {d.name for d in cell.devices if d.terminals.get("b") == "bk"}
    assert iso >= {"MS", "MB4", "MK1", "MX4"} and iso <= {"MS", "MSO", "MB4", "MK1", "MX4"}
    for d in cell.devices:
        if d.kind == "cap":
            continue
        c = pl[d.name].cell
        diff = [s.bbox() for s in c.shapes if s.layer == "diff"][0]
        pt = (pl[d.name].x + (diff[0] + diff[2]) / 2, pl[d.name].y + (diff[1] + diff[3]) / 2)
        assert dn[0].contain(pt) == (d.name in iso), d.name
    # every thick-oxide device (5 V and the 3.3 V native MG2) is covered by hvi; the thick
    # NMOS also by hvntm
    hvi = gdstk.boolean(_polys(top, "hvi"), [], "or")
    hvntm = gdstk.boolean(_polys(top, "hvntm"), [], "or")
    thick = [d for d in cell.devices if "g5v0d10v5" in d.model or "03v3" in d.model]
    assert {d.name for d in thick} >= {"MG2"}
    for d in thick:
        c = pl[d.name].cell
        diff = [s.bbox() for s in c.shapes if s.layer == "diff"][0]
        pt = (pl[d.name].x + (diff[0] + diff[2]) / 2, pl[d.name].y + (diff[1] + diff[3]) / 2)
        assert any(h.contain(pt) for h in hvi), d.name
        assert any(h.contain(pt) for h in hvntm) == ("nfet_" in d.model), d.name


def test_layout_follows_params():
    """The layout is parametric: a larger hold cap and switch still build and keep the rules
    of the generator (pins on the edge, clock clearance)."""
    p = ShParams(ms_w=20.0, ms_nf=10, ch_wl=18.0)
    cell = bootstrap_sh(p)
    lay = L.build(cell, p)
    assert L.clock_clearance(lay.routes) >= L.CLK_VOUT_MIN_UM
    capm = [s for pl in cell.placements if pl.name == "L_CH" for s in pl.cell.shapes if s.layer == "capm"]
    b = capm[0].bbox()
    assert (b[2] - b[0], b[3] - b[1]) == pytest.approx((18.0, 18.0))
