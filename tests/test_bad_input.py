"""Bad input gets an error naming what and where (issue 18): parameter objects name the field
of a negative or sub-minimum size at construction; a missing [conditions] key names the spec
file and section; SIM_JOBS must be a count; a failed `gen` leaves no earlier view current."""
from __future__ import annotations

import dataclasses

import pytest

from signlatchport import spec as specmod
from signlatchport.cells.bootstrap_sh import ShParams
from signlatchport.cells.strongarm import SIZED, StrongArmParams
from signlatchport.describe import DescriptionError


@pytest.mark.parametrize("kw, msg", [
    (dict(w_in=-3.0), r"StrongArmParams\.w_in = -3"),
    (dict(w_in=0.8, nf_in=2), r"StrongArmParams\.w_in = 0\.8: below the minimum 0\.84"),
    (dict(l_lp=0.15), r"StrongArmParams\.l_lp = 0\.15: below the minimum 0\.35"),
    (dict(pre_model="pfet_01v8_lvt"), r"StrongArmParams\.l_pre"),   # lvt precharge: L >= 0.35
    (dict(w_eq=0.2), r"StrongArmParams\.w_eq = 0\.2: below the minimum 0\.42"),
    (dict(nf_tail=0), r"StrongArmParams\.nf_tail = 0"),
    (dict(w_tail=float("nan")), r"StrongArmParams\.w_tail = nan"),
    (dict(invp_model="pfet_bogus"), r"StrongArmParams\.invp_model: unknown device model"),
])
def test_strongarm_params_name_the_field(kw, msg):
    with pytest.raises(DescriptionError, match=msg):
        dataclasses.replace(SIZED, **kw)


@pytest.mark.parametrize("kw, msg", [
    (dict(ms_w=-1.0), r"ShParams\.ms_w = -1"),
    (dict(ch_wl=0.5), r"ShParams\.ch_wl = 0\.5: below the minimum 1"),
    (dict(mb3_l=0.15), r"ShParams\.mb3_l = 0\.15: below the minimum 0\.35"),
    (dict(mg2_l=0.15), r"ShParams\.mg2_l"),                  # native 3v3 device: 0.5
    (dict(mg3_w=-0.5), r"ShParams\.mg3_w = -0\.5: must be a positive size \(or 0: absent\)"),
])
def test_sh_params_name_the_field(kw, msg):
    with pytest.raises(DescriptionError, match=msg):
        ShParams(**kw)


def test_valid_params_and_absent_devices_pass():
    StrongArmParams()
    ShParams(mg3_w=0.0, invd_wn=0.0)
    dataclasses.replace(SIZED, nf_tail=2, w_tail=5.0)
    dataclasses.replace(SIZED, w_eq=0.0)      # 0: no equaliser (a zero_ok field)


def test_missing_condition_names_file_and_section(tmp_path):
    text = specmod.SPEC_FILE.read_text().replace("cload_f =", "cload_f_renamed =", 1)
    bad = tmp_path / "spec.toml"
    bad.write_text(text)
    c = specmod.load(bad).cond("latch")
    with pytest.raises(specmod.SpecError, match=rf"{bad}: \[conditions\.latch\] lacks 'cload_f'"):
        c["cload_f"]
    from signlatchport.sim import latch
    with pytest.raises(specmod.SpecError, match=r"\[conditions\.latch\] lacks 'cload_f'"):
        latch.conditions(specmod.load(bad))
    with pytest.raises(specmod.SpecError, match=r"\[conditions\.nosuch\] lacks 'vdd_v'"):
        specmod.load().cond("nosuch")["vdd_v"]


@pytest.mark.parametrize("v", ["0", "two", "-1"])
def test_sim_jobs_must_be_a_count(monkeypatch, v):
    from signlatchport.sim.ngspice import default_jobs
    monkeypatch.setenv("SIM_JOBS", v)
    with pytest.raises(ValueError, match="SIM_JOBS"):
        default_jobs()


def test_failed_gen_leaves_no_earlier_view(tmp_path, monkeypatch):
    """A cell whose LEF writer fails after its SPICE and GDS were written: `gen` exits naming
    the cell, and neither the earlier views nor the new partial ones are left in the folder;
    another cell's views are untouched."""
    from signlatchport.__main__ import main
    from signlatchport.writers import lef
    assert main(["gen", "nfet_01v8", "-o", str(tmp_path)]) == 0
    assert main(["gen", "pfet_01v8", "-o", str(tmp_path)]) == 0
    before = sorted(p.name for p in tmp_path.iterdir())
    assert {"nfet_01v8.spice", "nfet_01v8.gds", "nfet_01v8.lef"} <= set(before)

    def broken(cell, path):
        raise OSError("disk full (planted)")
    monkeypatch.setattr(lef, "write", broken)
    with pytest.raises(SystemExit, match="gen: cell 'nfet_01v8' failed: OSError: disk full"):
        main(["gen", "nfet_01v8", "-o", str(tmp_path)])
    left = sorted(p.name for p in tmp_path.iterdir())
    assert left == ["pfet_01v8.gds", "pfet_01v8.lef", "pfet_01v8.spice"], left
