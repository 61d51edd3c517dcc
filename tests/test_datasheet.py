"""Datasheet generator: every row of the summary appears with its value (rounded to the
resolution of its unit), limit, margin and result; bench notes are listed without machine
paths; the per-block sheets table min/typ/max with the spec line and the brief's figure."""
from signlatchport import datasheet as ds, results, spec as specmod


def _row(measure, view, corner, value, unit, passed=None, limit=None, bound=None, note=""):
    return results.Row("latch", measure, corner, specmod.CORNERS[corner], view, value, unit,
                       "test", limit=limit, bound=bound, passed=passed, note=note)


def test_spec_table_values_margins_and_results():
    rows = [_row("energy", "schematic", "tt", 85.44, "fJ", False, 80, "max"),
            _row("delay_10mV", "schematic", "tt", 280.0, "ps", True, 300, "max"),
            _row("noise_sigma", "schematic", "ff", 0.3729, "mV")]
    table = "\n".join(ds.spec_table(rows, specmod.load(), "latch"))
    assert "| energy | schematic | tt (27 C) | 85.4 | fJ | max | 80 | -5.4 | **FAIL** |" in table
    assert "| delay_10mV | schematic | tt (27 C) | 280 | ps | max | 300 | +20 | pass |" in table
    assert "| noise_sigma | schematic | ff (125 C) | 0.37 | mV | info | - | | |" in table


def test_notes_grouped_by_view_and_paths_relative():
    path = f"{ds.ROOT}/build/checks/strongarm/pex/strongarm.pex.spice"
    rows = [_row("energy", "schematic", "tt", 85, "fJ", note="supply over 2 periods"),
            _row("energy", "extracted", "tt", 107, "fJ", note="supply over 2 periods"),
            _row("pex_ok", "extracted", "tt", 1, "bool", note=path),
            _row("energy", "schematic", "ss", 77, "fJ", note="not a tt row")]
    lines = ds.notes(rows, "latch")
    assert lines == ["- **energy** (schematic, extracted): supply over 2 periods",
                     "- **pex_ok** (extracted): build/checks/strongarm/pex/strongarm.pex.spice"]



def test_values_rounded_to_bench_resolution():
    from signlatchport.blocksheet import fmt
    assert fmt(65.07, "dB") == "65.1" and fmt(64.96, "dB") == "65.0"
    assert fmt(287.6, "ps") == "288" and fmt(0.01138, "nA") == "0.0114"
    assert fmt(None, "ps") == "-"


def test_block_sheet_min_typ_max_and_brief():
    from signlatchport import blocksheet
    rows = [_row("energy", "schematic", k, v, "fJ") for k, v in (("tt", 85.44), ("ss", 76.66),
                                                                   ("ff", 109.7))]
    table = "\n".join(blocksheet.measure_table(rows, specmod.load(), "latch"))
    line = next(ln for ln in table.splitlines() if ln.startswith("| energy | schematic"))
    cells = [c.strip() for c in line.strip("|").split("|")]
    assert cells[3:6] == ["76.7", "85.4", "109.7"]
    sp = specmod.load().line("latch", "energy", "schematic")
    assert cells[6].startswith(f"max {sp.limit:g}")
    assert cells[7] == (blocksheet._brief(sp))
    assert cells[8] == blocksheet.fmt(sp.limit - 109.7, "fJ") and "FAIL" in cells[9]
