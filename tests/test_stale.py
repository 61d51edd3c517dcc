"""No stale results (issue 18): rows carry the id of the run that wrote them; check-spec counts
a row of an earlier run as failing (STALE) and merge() names its file; a row carried over from
an earlier file keeps its run; the report says when the attribution table is from another run."""
import io
import json

from signlatchport import postlayout, results, spec as specmod


def _setup(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "RESULTS", tmp_path / "r")
    monkeypatch.setattr(results, "SUMMARY", tmp_path / "summary.json")
    monkeypatch.setattr(results, "RUN_ID", tmp_path / "run_id")
    s = specmod.load()
    ln = s.lines[0]
    c = ln.corners[0]
    good = ln.limit * (0.5 if ln.bound == "max" else 2.0) if ln.limit else 0.0
    row = lambda: results.Row(ln.block, ln.measure, c, specmod.CORNERS[c], ln.view, good,
                              ln.unit, "test")
    return s, row


def test_row_of_an_earlier_run_fails_check(tmp_path, monkeypatch):
    s, row = _setup(tmp_path, monkeypatch)
    first = results.new_run()
    results.record("a", [row()], s)
    results.merge(io.StringIO())
    total = sum(len(x.corners) for x in s.lines)
    assert results.check(s, results.SUMMARY, io.StringIO()) == total - 1   # fresh: passes
    (tmp_path / "run_id").write_text("later-run\n")                      # a new `make`
    err, out = io.StringIO(), io.StringIO()
    results.merge(err)
    assert "a.json" in err.getvalue() and "STALE" in err.getvalue()
    assert results.check(s, results.SUMMARY, out) == total               # stale: counted
    assert f"(row of run {first}, not later-run)" in out.getvalue()
    results.record("a", [row()], s)                                      # rerun: fresh again
    results.merge(io.StringIO())
    assert results.check(s, results.SUMMARY, io.StringIO()) == total - 1


def test_rows_without_run_are_stale_and_carried_rows_keep_theirs(tmp_path, monkeypatch):
    s, row = _setup(tmp_path, monkeypatch)
    (tmp_path / "run_id").write_text("now\n")
    old = row()
    old.run = "before"
    results.record("b", [old, row()], s)
    got = json.loads((tmp_path / "r" / "b.json").read_text())
    assert [d["run"] for d in got] == ["before", "now"]
    d = dict(got[1])
    d.pop("run")
    results.SUMMARY.write_text(json.dumps([d]))
    out = io.StringIO()
    results.check(s, results.SUMMARY, out)
    assert "STALE" in out.getvalue() and "(row of run none, not now)" in out.getvalue()


def test_report_marks_stale_attribution(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "RUN_ID", tmp_path / "run_id")
    (tmp_path / "run_id").write_text("now\n")
    f = postlayout.ROOT / "build" / "h18_stale_test" / "latch.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    v = {"variant": "as extracted", "nets": [], "delay_10mV": 1.0, "energy": 1.0, "run": "old"}
    w = dict(v, variant="no C on clk", nets=["clk"], delay_10mV=0.9)
    f.write_text(json.dumps([v, w]))
    assert "STALE" in postlayout.attribution([], f)[0]
    f.write_text(json.dumps([dict(v, run="now"), dict(w, run="now")]))
    assert "STALE" not in "\n".join(postlayout.attribution([], f))
