"""Bad-input validation of the typed description and the spec loader."""
import pytest

from signlatchport import spec as specmod
from signlatchport.describe import Cell, DescriptionError, Device, Pin, Placement, Shape

N = "sky130_fd_pr__nfet_01v8"


def nmos(name="M1", w=1.0, l=0.15, model=N, **kw):
    return Device(name, model, {"d": "d", "g": "g", "s": "vss", "b": "vss"}, w, l, **kw)


def test_valid_device_and_short_name():
    d = nmos(model="nfet_01v8_lvt")
    assert d.model == "sky130_fd_pr__nfet_01v8_lvt" and d.kind == "nmos"


@pytest.mark.parametrize("kw,field", [
    (dict(w=0.3), "W per finger"),
    (dict(w=1.0, nf=4), "W per finger"),
    (dict(l=0.1), "L 0.1"),
    (dict(model="sky130_fd_pr__pfet_01v8_lvt", l=0.15), "L 0.15"),
    (dict(model="nfet_03v3_nvt", l=0.15), "L 0.15"),
    (dict(model="nfet_bogus"), "unknown device model"),
    (dict(w=1.0012), "off the 5 nm grid"),
])
def test_device_rejects(kw, field):
    with pytest.raises(DescriptionError, match=field) as e:
        nmos(**kw)
    assert "M1" in str(e.value)


def test_wrong_terminals():
    with pytest.raises(DescriptionError, match="terminals"):
        Device("C1", "cap_mim_m3_1", {"d": "a", "g": "b"}, 10, 10)


def pins(*names):
    return [Pin(n) for n in names]


def test_duplicate_pins():
    with pytest.raises(DescriptionError, match=r"cell c: duplicate pins \['d'\]"):
        Cell("c", pins("d", "d", "g", "vss"), [nmos()])


def test_floating_net():
    with pytest.raises(DescriptionError, match=r"floating nets \['d'\]"):
        Cell("c", pins("g", "vss"), [nmos()])


def test_unused_pin():
    with pytest.raises(DescriptionError, match=r"pins \['x'\] connect to nothing"):
        Cell("c", pins("d", "g", "vss", "x"), [nmos()])


def test_offgrid_shape_and_placement():
    with pytest.raises(DescriptionError, match="off-grid"):
        Cell("c", pins("d", "g", "vss"), [nmos()], shapes=[Shape.rect("met1", 0, 0, 1.0003, 1)])
    leaf = Cell("leaf", pins("a"), shapes=[Shape.rect("met1", 0, 0, 1, 1)])
    with pytest.raises(DescriptionError, match="placement P1: x=0.0021"):
        Placement("P1", leaf, 0.0021, 0)
    with pytest.raises(DescriptionError, match="orientation"):
        Placement("P1", leaf, 0, 0, "R45")


def test_bad_pin_fields():
    with pytest.raises(DescriptionError, match="direction"):
        Pin("a", direction="sideways")
    with pytest.raises(DescriptionError, match="use"):
        Pin("a", use="magic")


def test_spec_loads_and_broken_spec(tmp_path):
    s = specmod.load()
    assert s.lines and all(ln.reason for ln in s.lines)
    bad = tmp_path / "bad.toml"
    bad.write_text("[[line]]\nblock = 'latch'\nmeasure = 'x'\n")
    with pytest.raises(specmod.SpecError, match=r"bad.toml.*missing 'bound'"):
        specmod.load(bad)
    bad.write_text("this is = = not toml")
    with pytest.raises(specmod.SpecError, match="TOML error"):
        specmod.load(bad)
    bad.write_text("[[line]]\nblock='a'\nmeasure='m'\nbound='max'\nlimit=1\nunit='x'\n"
                   "corners=['zz']\nview='schematic'\nreason='r'\n")
    with pytest.raises(specmod.SpecError, match="unknown corners"):
        specmod.load(bad)


def test_spice_writer_form(tmp_path):
    from signlatchport.writers import spice
    c = Cell("inv", pins("d", "g", "vss"), [nmos(w=2.0, nf=2)])
    text = spice.netlist(c)
    assert ".subckt inv d g vss" in text
    assert "XM1 d g vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 mult=1" in text
    assert "u " not in text.split(".subckt")[1]  # no unit suffixes
