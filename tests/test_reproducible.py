"""Reproducible outputs: Magic writes the elements of an RC extraction in a different order from
run to run; the reduced netlist the benches simulate must not depend on it (a different element
order moved extracted figures in their last digits, which rewrote the committed datasheets)."""
import random

from signlatchport.checks.pex import reduce_rc


def _netlist(order_seed: int) -> str:
    rng = random.Random(1)
    els = []
    for i in range(40):
        a, b = f"n{rng.randrange(12)}", f"n{rng.randrange(12)}"
        if a != b:
            els.append(("R", a, b, f"{rng.uniform(1, 50):.4g}"))
            els.append(("C", a, "vss", f"{rng.uniform(0.1, 2):.4g}f"))
            els.append(("C", a, b, f"{rng.uniform(0.01, 0.5):.4g}f"))
    random.Random(order_seed).shuffle(els)
    body = [f"{k}{order_seed}_{i} {a} {b} {v}" for i, (k, a, b, v) in enumerate(els)]
    return "\n".join([".subckt t n0 n11 vss", "X1 n0 n5 n11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                      *body, ".ends t"]) + "\n"


def test_reduce_rc_ignores_element_order_and_names():
    a, _ = reduce_rc(_netlist(1))
    b, _ = reduce_rc(_netlist(2))
    assert a == b
    assert _netlist(1) != _netlist(2)   # the inputs do differ (order and element names)
