"""Datasheet generator: every row of the summary appears with its value, limit, margin and
result; bench notes are listed without machine paths."""
from signlatchport import datasheet as ds, results, spec as specmod


def _row(measure, view, corner, value, unit, passed=None, limit=None, bound=None, note=""):
    return results.Row("latch", measure, corner, specmod.CORNERS[corner], view, value, unit,
                       "test", limit=limit, bound=bound, passed=passed, note=note)


def test_spec_table_values_margins_and_results():
    rows = [_row("energy", "schematic", "tt", 85.44, "fJ", False, 80, "max"),
            _row("delay_10mV", "schematic", "tt", 280.0, "ps", True, 300, "max"),
            _row("noise_sigma", "schematic", "ff", 0.3729, "mV")]
    table = "\n".join(ds.spec_table(rows, specmod.load(), "latch"))
    assert "| energy | schematic | tt (27 C) | 85.44 | fJ | max | 80 | -5.44 | **FAIL** |" in table
    assert "| delay_10mV | schematic | tt (27 C) | 280 | ps | max | 300 | +20 | pass |" in table
    assert "| noise_sigma | schematic | ff (125 C) | 0.3729 | mV | info | - | | |" in table


def test_notes_grouped_by_view_and_paths_relative():
    path = f"{ds.ROOT}/build/checks/strongarm/pex/strongarm.pex.spice"
    rows = [_row("energy", "schematic", "tt", 85, "fJ", note="supply over 2 periods"),
            _row("energy", "extracted", "tt", 107, "fJ", note="supply over 2 periods"),
            _row("pex_ok", "extracted", "tt", 1, "bool", note=path),
            _row("energy", "schematic", "ss", 77, "fJ", note="not a tt row")]
    lines = ds.notes(rows, "latch")
    assert lines == ["- **energy** (schematic, extracted): supply over 2 periods",
                     "- **pex_ok** (extracted): build/checks/strongarm/pex/strongarm.pex.spice"]

