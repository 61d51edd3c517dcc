"""RC extraction with Magic (extresist + ext2spice cthresh 0 rthresh 0), ground C per net
corrected from a C-only extraction (rescale_ground: extresist double-counts coupling), reduction of the RC
network by node elimination (reduce_rc), then proof that the netlist is a .subckt with the
schematic's ports and that it simulates with the combined lib.

Why a reduction: Magic writes every tile of every net, 4565 R / 971 C for the S/H, 3192 R of them
on vss and 1029 on vdd (guard rings, taps, the hold-cap plate). Most nodes carry no or a few aF
of capacitance behind 0.03..30 ohm. ngspice took the same number of time steps as the schematic
but ~1 ms to factor the matrix at each Newton iteration (12x the schematic's run time). Magic's
own `extresist threshold` does not help: nets whose wire RC is below the driver's RC are written
unsimplified under `extresist all`.

reduce_rc eliminates each internal node (not a port, not a device terminal) whose own time
constant tau = C_node / sum(G_node) is below TAU_MAX = 0.1 ps (TICER, Sheehan 1999): its
resistors become the exact star-mesh equivalent among its neighbours and its capacitors move to
the neighbours in proportion to their conductance. The result is exact at DC (every wire
resistance between device terminals and ports is kept) and each net keeps its total
capacitance; a node whose elimination would add more than twice the resistors it removes is
kept (fill-in: the latch ran 110 s -> 62 s for the same results with this rule). The error is of order TAU_MAX, 1/200 of the fastest edge of any bench (20 ps latch
clock). Measured on the S/H: 4565 R -> 265 R, held samples within 4 uV of the full netlist,
run time 56 s -> 7.6 s for 100 ns of the FFT bench (build/pex_h, see the report)."""
from __future__ import annotations

import heapq
import json
import re
from collections import defaultdict
from pathlib import Path
from typing import Optional

from ..pdk import spice_lib
from ..sim.ngspice import SimError, run
from . import CheckError, gds_cell, magic_load, run_magic
from .lvs import subckt_ports


def magic_pex(gds: Path, cell: str, workdir: Path, schematic_spice: Optional[Path] = None,
              simulate: bool = True) -> Path:
    """Write <workdir>/<cell>.pex.spice; check ports against the schematic and run an op."""
    gds_cell(gds, cell)
    workdir = Path(workdir)
    out = workdir / f"{cell}.pex.spice"
    full = workdir / f"{cell}.pex_full.spice"  # Magic's netlist before reduce_rc
    out.unlink(missing_ok=True)
    full.unlink(missing_ok=True)
    script = magic_load(gds, cell) + f"""extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0 rthresh 0
ext2spice extresist on
ext2spice -o {{{full.name}}}
"""
    run_magic(script, workdir, f"{cell}.pex", cell)
    if not full.exists():
        raise CheckError(f"magic: RC netlist {full} of cell {cell} was not written")
    conly = workdir / f"{cell}.pex_c.spice"   # C-only extraction: the true ground C per net
    conly.unlink(missing_ok=True)
    run_magic(magic_load(gds, cell) + f"""extract all
ext2spice lvs
ext2spice cthresh 0 rthresh 0
ext2spice -o {{{conly.name}}}
""", workdir, f"{cell}.pex_c", cell)
    if not conly.exists():
        raise CheckError(f"magic: C-only netlist {conly} of cell {cell} was not written")
    ctext = conly.read_text()
    fixed, scale = rescale_ground(full.read_text(), ground_caps(ctext, GROUND), GROUND,
                                  nets_in(ctext))
    text, stats = reduce_rc(fixed)
    stats["ground_c_scale"] = scale
    out.write_text(text)
    (workdir / f"{cell}.pex_reduce.json").write_text(json.dumps(stats, indent=1))
    ports = subckt_ports(out, cell)
    if not ports:
        raise CheckError(f"magic: RC netlist {out} has cell {cell} without ports")
    if schematic_spice is not None:
        want = subckt_ports(schematic_spice, cell)
        if sorted(want) != sorted(ports):
            raise CheckError(f"magic: RC netlist {out} ports {ports} != schematic "
                             f"{schematic_spice} ports {want}")
    body = out.read_text().lower()
    if "\nr" not in body and "\nc" not in body:
        raise CheckError(f"magic: RC netlist {out} of cell {cell} has no R or C elements")
    if simulate:
        op_check(out, cell, ports)
    return out


def op_check(netlist: Path, cell: str, ports: list[str]) -> dict[str, float]:
    """Bench (not part of the cell): each port to ground through 1 MOhm, one operating point.
    `.option rshunt=1e12` (1 TOhm from every node to ground, a bench part) gives Magic's
    internal substrate node VSUBS, reached only through capacitors, a DC path.
    Raises CheckError if ngspice cannot load or solve it."""
    deck = netlist.with_name(f"{cell}.pex_op.spice")
    loads = "\n".join(f"Rload{i} {p} 0 1meg" for i, p in enumerate(ports))
    deck.write_text(f"""* bench: RC netlist of {cell} loads and solves (1 MOhm loads are bench parts)
.lib {spice_lib()} tt
.include {netlist.resolve()}
Xdut {' '.join(ports)} {cell}
{loads}
.option rshunt=1e12
.control
op
echo RESULT v0 $&v({ports[0]})
echo RESULT done 1
.endc
.end
""")
    try:
        return run(deck)
    except SimError as e:
        raise CheckError(f"ngspice: RC netlist of cell {cell} does not simulate: {e}") from None


TAU_MAX = 0.1e-12  # s, nodes faster than this are eliminated (1/200 of a 20 ps clock edge)
GROUND = "vss"     # substrate / ground net of every cell (taps and rings)


def net_of(node: str) -> str:
    """Net of an extresist subnode (xp.n3, xp.t0 -> xp)."""
    return re.sub(r"\.[nt]\d+$", "", node).rstrip("#")   # ext2spice drops '#' under extresist


def _caps(text: str):
    """(net a, net b, F) of every capacitor between two different nets of a Magic netlist."""
    for ln in text.splitlines():
        t = ln.split()
        if len(t) >= 4 and t[0][:1] in "Cc":
            a, b = net_of(t[1]), net_of(t[2])
            if a != b:
                yield a, b, _num(t[3])


def caps_per_net(text: str) -> dict[str, float]:
    """Total capacitance [F] on each net; a coupling capacitor counts on both of its nets."""
    out: dict[str, float] = defaultdict(float)
    for a, b, v in _caps(text):
        out[a] += v
        out[b] += v
    return dict(out)


def coupling_f(text: str, a: str, b: str) -> float:
    """Total capacitance [F] between nets a and b (subnodes merged) of a Magic netlist."""
    return sum(v for x, y, v in _caps(text) if {x, y} == {a, b})


def ground_caps(text: str, gnd: str) -> dict[str, float]:
    """Net -> capacitance to the ground net [F] (any Magic netlist, subnodes merged)."""
    out: dict[str, float] = defaultdict(float)
    for a, b, v in _caps(text):
        if gnd in (a, b):
            out[b if a == gnd else a] += v
    return dict(out)


def nets_in(text: str) -> set[str]:
    """Every net named by a device or capacitor line of a Magic netlist."""
    out: set[str] = set()
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][:1] in "CcXxRr":
            out.update(net_of(x) for x in t[1:] if "=" not in x)
    return out


def rescale_ground(full: str, target: dict[str, float], gnd: str,
                   present: set[str] | None = None) -> tuple[str, dict]:
    """Scale each net's capacitors to the ground net so that their sum equals `target`.

    Magic's extresist adds every coupling capacitor once more to the substrate while ext2spice
    keeps the coupling capacitor itself (magic issue #550, resis/ResReadExt.c): a net's ground C
    comes out as its true ground C plus the sum of its couplings (latch tail: 5.9 fF against
    1.4 fF). The C-only extraction of the same layout has the right ground C; the couplings of
    the two agree. Returns the text and the factor applied per net."""
    lines = full.splitlines()
    have: dict[str, float] = defaultdict(float)
    idx = []
    for i, ln in enumerate(lines):
        t = ln.split()
        if t and t[0][0].upper() == "C" and len(t) >= 4:
            a, b = net_of(t[1]), net_of(t[2])
            if (a == gnd) != (b == gnd):
                n = b if a == gnd else a
                have[n] += _num(t[3])
                idx.append((i, n))
    missing = sorted(set(have) - set(target))
    target = dict(target)
    if present is not None:   # in the C-only netlist but without ground C (its substrate C goes
        for n in [m for m in missing if m in present]:   # to a well, e.g. met2 over an n-well):
            target[n] = 0.0                              # its true ground C is zero
        missing = [m for m in missing if m not in present]
    if missing:
        raise CheckError(f"pex: nets {missing} have ground C in the RC netlist but none in the C-only one")
    scale = {n: target[n] / have[n] for n in have if have[n] > 0}
    for i, n in idx:
        t = lines[i].split()
        t[3] = f"{_num(t[3]) * scale.get(n, 1.0):.6g}"
        lines[i] = " ".join(t)
    return "\n".join(lines) + "\n", scale


DEG_MAX = 30       # a node with more resistor neighbours is kept (limits fill-in)
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _num(s: str) -> float:
    s = s.lower()
    return float(s[:-1]) * _SI[s[-1]] if s[-1] in _SI else float(s)


def _add(d: dict, a: str, b: str, v: float) -> None:
    d[a][b] = d[a].get(b, 0.0) + v
    d[b][a] = d[b].get(a, 0.0) + v


def reduce_rc(text: str, tau_max: float = TAU_MAX, deg_max: int = DEG_MAX) -> tuple[str, dict]:
    """Eliminate internal RC nodes with C/G < tau_max from one flat .subckt of Magic (R, C, X
    lines); return (netlist text, statistics). Ports and device terminals are never removed;
    zero-valued capacitors are dropped (exact). Deterministic: R and C lines are taken in sorted
    order and written sorted, so the same extraction gives the same netlist whatever order
    Magic wrote its elements in (it varies between runs: the latch's coupling capacitors came
    out in another order, which moved the extracted S/H SFDR in its last digits)."""
    head, devs, tail = [], [], []
    g: dict = defaultdict(dict)   # node -> {neighbour: conductance}
    c: dict = defaultdict(dict)   # node -> {other node: capacitance}
    keep: set = set()
    n_r = n_c = 0
    lines = text.splitlines()
    is_rc = [bool(ln.split()) and ln.split()[0][0].upper() in "RC" for ln in lines]
    rc = sorted((ln for ln, x in zip(lines, is_rc) if x),      # by nodes and value, not name
                key=lambda ln: (ln.split()[0][0].upper(), ln.split()[1:]))
    for ln in [ln for ln, x in zip(lines, is_rc) if not x] + rc:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0][0].upper()
        if t[0].lower() == ".subckt":
            head.append(ln)
            keep |= set(t[2:])
        elif t[0].lower() == ".ends":
            tail.append(ln)
        elif k == "X":
            devs.append(ln)
            keep |= {w for w in t[1:-1] if "=" not in w}
        elif k == "R":
            n_r += 1
            if t[1] != t[2]:
                _add(g, t[1], t[2], 1.0 / _num(t[3]))
        elif k == "C":
            n_c += 1
            if t[1] != t[2] and _num(t[3]) > 0:
                _add(c, t[1], t[2], _num(t[3]))
        else:
            raise ValueError(f"reduce_rc: unexpected line '{ln}'")
    if len(head) != 1 or len(tail) != 1:
        raise ValueError("reduce_rc: expected exactly one .subckt ... .ends")

    def tau(n):
        return sum(c[n].values()) / sum(g[n].values()) if g[n] else float("inf")

    heap = [(tau(n), n) for n in g if n not in keep]
    heapq.heapify(heap)
    gone = 0
    while heap:
        t0, n = heapq.heappop(heap)
        if n not in g or not g[n] or len(g[n]) > deg_max:
            continue
        tn = tau(n)
        if tn > t0 * (1 + 1e-9):      # changed since queued: requeue with its new value
            heapq.heappush(heap, (tn, n))
            continue
        if tn >= tau_max:
            break
        ns = list(g[n])
        fill = sum(1 for x, i in enumerate(ns) for j in ns[x + 1:] if j not in g[i])
        if fill > 2 * len(ns):         # would add more than twice the resistors it removes: keep
            continue
        nb = g.pop(n)
        gsum = sum(nb.values())
        for i in nb:
            del g[i][n]
        items = list(nb.items())
        for x, (i, gi) in enumerate(items):          # star-mesh: exact for the resistors
            for j, gj in items[x + 1:]:
                _add(g, i, j, gi * gj / gsum)
        for m, cm in c.pop(n, {}).items():            # capacitors split by conductance
            del c[m][n]
            for i, gi in nb.items():
                if i != m:
                    _add(c, i, m, cm * gi / gsum)
        gone += 1
        for i in nb:
            if i not in keep:
                heapq.heappush(heap, (tau(i), i))
    out = head + devs
    pairs = sorted((a, b, v) for a in g for b, v in g[a].items() if a < b)
    out += [f"R{i} {a} {b} {1.0 / v:.6g}" for i, (a, b, v) in enumerate(pairs)]
    caps = sorted((a, b, v) for a in c for b, v in c[a].items() if a < b)
    out += [f"C{i} {a} {b} {v:.6g}" for i, (a, b, v) in enumerate(caps)]
    stats = dict(tau_max_s=tau_max, deg_max=deg_max, r_in=n_r, c_in=n_c, r_out=len(pairs),
                 c_out=len(caps), nodes_eliminated=gone)
    return "\n".join(out + tail) + "\n", stats
