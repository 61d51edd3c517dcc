"""LEF writer: MACRO fields from the description, pins readable back, OBS, bad input."""
from __future__ import annotations

import re

import pytest

from signlatchport.describe import Cell, DescriptionError, Device, Pin, Shape
from signlatchport.devices import mim, res
from signlatchport.writers import lef


def test_macro_size_pins_and_use(tmp_path):
    cell = res.make(1.41, 5.0)
    path = tmp_path / "r.lef"
    lef.write(cell, path)
    text = path.read_text()
    x0, y0, x1, y1 = cell.boundary
    assert f"MACRO {cell.name}" in text and "CLASS BLOCK ;" in text
    m = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert float(m.group(1)) == pytest.approx(x1 - x0) and float(m.group(2)) == pytest.approx(y1 - y0)
    pins = lef.read_pins(path)
    assert list(pins) == [p.name for p in cell.pins]
    for p in cell.pins:
        assert pins[p.name][0] == p.layer
        assert pins[p.name][1] == pytest.approx(p.rect)
        block = text[text.index(f"PIN {p.name}\n"):text.index(f"END {p.name}\n")]
        assert f"USE {lef.USE[p.use]} ;" in block and f"DIRECTION {p.direction.upper()} ;" in block
    assert "USE GROUND ;" in text  # sub pin of the resistor


def test_obs_covers_metal_but_not_pins():
    cell = mim.make(5.0, 3.0)
    obs = lef.obstructions(cell)
    assert set(obs) == {"met3"}  # met4 is all pin (c0); met3 beyond the c1 tab is obstruction
    xs = [x for poly in obs["met3"] for x, _ in poly]
    tab = cell.pin("c1").rect
    assert min(xs) == pytest.approx(tab[2])  # starts where the c1 pin ends
    assert max(xs) == pytest.approx(cell.boundary[2])


def test_no_boundary_or_pin_shape_is_an_error(tmp_path):
    dev = Device("C0", mim.MODEL, {"c0": "a", "c1": "b"}, w=2.0, l=2.0)
    no_layout = Cell("nolayout", [Pin("a"), Pin("b")], devices=[dev])
    with pytest.raises(DescriptionError, match="nolayout: no boundary"):
        lef.write(no_layout, tmp_path / "x.lef")
    no_rect = Cell("norect", [Pin("a"), Pin("b")], devices=[dev],
                   shapes=[Shape.rect("met3", 0, 0, 1, 1)], boundary=(0, 0, 1, 1))
    with pytest.raises(DescriptionError, match="norect: pin a has no shape"):
        lef.write(no_rect, tmp_path / "y.lef")
    assert not list(tmp_path.iterdir())  # nothing half-written


def test_read_pins_rejects_broken_file(tmp_path):
    p = tmp_path / "bad.lef"
    p.write_text("MACRO m\n  PIN a\n    PORT\n        RECT 0 0 1 1 ;\n    END\n  END a\nEND m\n")
    with pytest.raises(ValueError, match="RECT of pin a before any LAYER"):
        lef.read_pins(p)


# --- read-back of the block LEFs with KLayout's LEF reader (on the sky130 technology LEF) ---

from pathlib import Path  # noqa: E402

from signlatchport.checks import CheckError  # noqa: E402
from signlatchport.checks.lef import compare, read_back  # noqa: E402


@pytest.fixture(scope="module")
def block_views(signoff):
    """The blocks' views from the session's sign-off (conftest.py), made once per session."""
    return {name: signoff(name) for name in ("strongarm", "bootstrap_sh")}


@pytest.mark.parametrize("name", ["strongarm", "bootstrap_sh"])
def test_block_lef_reads_back_in_klayout_equal_to_gds(block_views, name, tmp_path):
    views = read_back(block_views[name]["lef"], block_views[name]["gds"], name, tmp_path)
    compare(views, name)  # raises on any difference
    text = (block_views[name]["lef"]).read_text()
    pins = re.findall(r"^  PIN (\S+)$", text, re.M)
    assert sorted(views["lef"]["pins"]) == sorted(pins) and len(pins) >= 5
    assert views["lef"]["obs_shapes"] > 0  # obstructions were read too


def test_lef_read_back_finds_a_moved_pin(block_views, tmp_path):
    text = (block_views["strongarm"]["lef"]).read_text()
    blk = text[text.index("PIN clk\n"):text.index("END clk\n")]
    m = re.search(r"RECT (\S+) ", blk)
    moved = blk.replace(f"RECT {m.group(1)} ", f"RECT {float(m.group(1)) + 0.05:.3f} ", 1)
    bad = tmp_path / "strongarm.lef"
    bad.write_text(text.replace(blk, moved))
    views = read_back(bad, block_views["strongarm"]["gds"], "strongarm", tmp_path)
    with pytest.raises(CheckError, match="pin clk"):
        compare(views, "strongarm")
