"""Information benches (sim/info.py): the clock-rate judgement on synthetic waveforms, and the
corner identification by drain current."""
import numpy as np

from signlatchport.sim import info


def _waves(period, cycles, vdd, late=None):
    """Ideal alternating decisions (outp wins in even cycles); `late`: cycle whose winner only
    reaches 0.8 vdd at the end of evaluation."""
    t = np.linspace(0, cycles * period + period, 20001)
    outp, outn = np.zeros_like(t), np.zeros_like(t)
    for k in range(cycles):
        ev = (t >= (k + 0.5) * period + 0.05 * period) & (t < (k + 1) * period)
        hi = 0.8 * vdd if k == late else vdd
        (outp if k % 2 == 0 else outn)[ev] = hi
    return {"time": t, "v(outp)": outp, "v(outn)": outn}


def test_fmax_ok_accepts_right_decisions():
    ok, msg = info.fmax_ok(_waves(1e-9, 6, 1.2), 1.2, 1e-9, 6)
    assert ok, msg


def test_fmax_ok_rejects_a_weak_decision():
    ok, msg = info.fmax_ok(_waves(1e-9, 6, 1.2, late=3), 1.2, 1e-9, 6)
    assert not ok and "cycle 3" in msg


def test_corner_notes_ratio():
    res = {k: {f"id_{d['model']}": 1.0 for d in info.ID_DEVICES} for k in ("tt", "sf", "fs")}
    res["sf"]["id_nfet_01v8_lvt"] = 1.2
    n = info.corner_notes(res)
    assert "nfet_01v8_lvt x1.20" in n["sf"] and "nfet_01v8_lvt x1.00" in n["fs"]
