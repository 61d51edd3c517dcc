"""Model-bin selection of multi-finger MOS (writers/spice.py BINNING): with `.option wnflag=1`
a W 4.75 um nf 5 device equals five 0.95 um devices; without it ngspice bins by the total
width and stops (the planted fault: the very error the drawn latch netlist hit)."""
from __future__ import annotations

import pytest

from signlatchport.pdk import spice_lib
from signlatchport.sim.ngspice import SimError, run
from signlatchport.writers import spice
from signlatchport import blocks


def _deck(tmp_path, name, option, inst):
    p = tmp_path / name / "op.cir"
    p.parent.mkdir()
    p.write_text(f"* binning\n.lib {spice_lib()} tt\n{option}\n"
                 f"X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt {inst}\nvd d 0 0.6\nvg g 0 0.8\n"
                 ".control\nop\nlet id = -i(vd)\necho RESULT id $&id\necho RESULT done 1\n"
                 ".endc\n.end\n")
    return p


def test_fingers_binned_by_finger_width(tmp_path):
    five = run(_deck(tmp_path, "a", spice.BINNING, "W=4.75 L=0.5 nf=5"))["id"]
    one = run(_deck(tmp_path, "b", spice.BINNING, "W=0.95 L=0.5 nf=1"))["id"]
    assert abs(five / (5 * one) - 1) < 0.005


def test_without_option_the_bin_is_wrong(tmp_path):
    with pytest.raises(SimError, match="(?i)pclm|dsub|vsat|fatal"):
        run(_deck(tmp_path, "c", "", "W=4.75 L=0.5 nf=5"))


def test_netlists_with_fingers_carry_the_option():
    for b in blocks.BLOCKS.values():
        for cell in (b.drawn(), b.schematic_cell()):
            text = spice.netlist(cell)
            # a sub-cell's fingers count too (flash3 holds the StrongARM)
            multi = any(d.nf > 1 for c in cell.subcells() + [cell] for d in c.devices)
            assert (spice.BINNING in text.splitlines()) == multi, cell.name
