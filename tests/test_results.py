"""The results contract: limits come from the spec, missing or failing lines are counted."""
import io
import json

from signlatchport import results, spec as specmod


def test_check_counts_missing_and_failing(tmp_path, monkeypatch):
    s = specmod.load()
    ln = s.lines[0]
    c = ln.corners[0]
    good = ln.limit * (0.5 if ln.bound == "max" else 2.0) if ln.limit else 0.0
    bad = ln.limit * (2.0 if ln.bound == "max" else 0.5) + (1 if ln.bound == "max" else -1)
    monkeypatch.setattr(results, "RESULTS", tmp_path / "r")
    row = results.Row(ln.block, ln.measure, c, specmod.CORNERS[c], ln.view, good, ln.unit, "test")
    results.record("t", [row], s)
    stored = json.loads((tmp_path / "r" / "t.json").read_text())[0]
    assert stored["limit"] == ln.limit and stored["passed"] is True
    summary = tmp_path / "summary.json"
    summary.write_text(json.dumps([stored]))
    total = sum(len(x.corners) for x in s.lines)
    assert results.check(s, summary, io.StringIO()) == total - 1
    stored["value"] = bad
    summary.write_text(json.dumps([stored]))
    assert results.check(s, summary, io.StringIO()) == total


def test_unit_mismatch_raises(tmp_path, monkeypatch):
    s = specmod.load()
    ln = s.lines[0]
    monkeypatch.setattr(results, "RESULTS", tmp_path)
    row = results.Row(ln.block, ln.measure, "tt", 27, ln.view, 1.0, "furlongs", "test")
    try:
        results.record("t", [row], s)
    except ValueError as e:
        assert "furlongs" in str(e)
    else:
        raise AssertionError("unit mismatch not caught")
