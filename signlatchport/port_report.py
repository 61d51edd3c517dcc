"""Port report: every change from the reference design (seed 001) with its reason, and the
reference figures beside the port's measured ones (compared only, never pass marks).

Written by `make datasheet` into docs/port_report.md from build/summary.json."""
from __future__ import annotations

from dataclasses import fields

from . import results
from .blocksheet import fmt
from .writers import atomic_write

# What seed 001 states about the reference design (text of ../shared/seeds/001_*.txt).
REFERENCE = {
    "supply": "1.8 V implied (inputs at 1.01 V / 1.00 V; SkyWater 130 nm core devices)",
    "clock": "500 MHz, 10 ps edges",
    "input": "10 mV at 1.0 V common mode",
    "precharge": "4 x PMOS, W 0.42 um (minimum)",
    "tail": "NMOS, W 2 um",
    "input pair": "NMOS, W 3 um",
    "clocked budget": "5 um total clocked width",
    "flavours": "not stated (core devices)",
    "tools": "Cadence Virtuoso, Calibre PEX",
}
REF_FIGURES = [  # (what, reference value, unit, (block, measure, view) measured here)
    # the flow checked against the seed: the seed-001 design at its own conditions (1.8 V,
    # 500 MHz, 1.01/1.00 V), drawn and extracted by this flow (python -m signlatchport.sim.reference)
    ("seed design at 1.8 V: delay at 10 mV, schematic", 153, "ps", ("latch", "ref18_delay_10mV", "schematic")),
    ("seed design at 1.8 V: delay at 10 mV, extracted", 287, "ps", ("latch", "ref18_delay_10mV", "extracted")),
    ("seed design at 1.8 V: power at 10 mV, schematic", 32.2, "uW", ("latch", "ref18_power", "schematic")),
    ("seed design at 1.8 V: power at 10 mV, extracted", 58.4, "uW", ("latch", "ref18_power", "extracted")),
    ("seed design: layout area", 50.54, "um2", ("latch", "ref18_area", "extracted")),
    # the seed sizes at the port's 1.2 V (same bench, 500 MHz): compare only
    ("seed sizes at 1.2 V: delay at 10 mV, schematic", 153, "ps", ("latch", "ref_delay_10mV", "schematic")),
    ("seed sizes at 1.2 V: power at 10 mV, schematic", 32.2, "uW", ("latch", "ref_power", "schematic")),
    # the port itself at its spec conditions (1.2 V, 250 MHz, vcm 0.8 V): compare only
    ("port at 1.2 V, 250 MHz: delay at 10 mV, schematic", 153, "ps", ("latch", "delay_10mV", "schematic")),
    ("port at 1.2 V, 250 MHz: delay at 10 mV, extracted", 287, "ps", ("latch", "delay_10mV", "extracted")),
    ("port: layout area", 50.54, "um2", ("latch", "area", "extracted")),
]
CHANGES = [  # (item, reference, port, reason)
    ("supply", "1.8 V", "1.2 V", "the mission: a 1.2 V decision cell for low-voltage SAR/flash ADCs"),
    ("clock", "500 MHz", "250 MHz (spec); 500 MHz kept as the compare-only ref bench",
     "half period 2 ns leaves margin for extracted worst-corner delay at 1.2 V"),
    ("input pair flavour", "core NMOS", "sky130_fd_pr__nfet_01v8_lvt",
     "at 1.2 V the regular Vt (~0.5-0.6 V) leaves too little overdrive at the input common mode"),
    ("cross-coupled PMOS", "core PMOS", "sky130_fd_pr__pfet_01v8_lvt, L 0.35 um",
     "low Vt keeps regeneration strong at 1.2 V; 0.35 um is the kit minimum L for this flavour"),
    ("cross-coupled NMOS", "core NMOS", "sky130_fd_pr__nfet_01v8_lvt, L 0.15 um",
     "with the regular nfet_01v8 (source at xp, body effect) regeneration started late at 1.2 V "
     "(10 mV delay 772 -> 715 ps at seed sizes; cells/strongarm.py)"),
    ("precharge flavour", "PMOS 0.42 um (mission: pfet_01v8)", "sky130_fd_pr__pfet_01v8_lvt 1.5/0.35 um",
     "pfet_01v8 (|Vt| ~ 1 V at ss -40 C) did not reset lp and the outputs within the 2 ns "
     "precharge at 1.2 V; the lvt device does, at the cost of leakage at 125 C"),
    ("clocked width", "5 um budget (4 x 0.42 + 2 = 3.68 um)", "11 um (tail 5 + 4 x 1.5)",
     "the 300 ps tt line needs the 5 um tail with the 4.75 um2 pair; wider precharge buys offset "
     "(0.35 mV2 per fJ) more cheaply than pair area; the budget is exceeded, stated"),
    ("input common mode", "1.0 V", "0.8 V (spec conditions)",
     "1.0 V leaves the lvt pair in strong inversion with little gm/Id at 1.2 V; 0.7 V is too slow at ss"),
    ("output load", "not stated", "5 fF per output (spec conditions)",
     "a SAR logic flip-flop input plus wire; 10 fF alone cost 200 ps and 29 fJ"),
    ("input pair size", "3 um (L not stated)", "9.5/0.5 um, nf 4, ABBA with dummies",
     "the 4 mV offset line (Pelgrom: sigma^2 = 66.3/(W L) + 0.92 mV^2, measured)"),
    ("tool flow", "Virtuoso, Calibre", "generator + ngspice, Magic, netgen, KLayout",
     "open flow; layouts drawn by the project from one description"),
]


def _measured(rows, key):
    vals = [r for r in rows if (r.block, r.measure, r.view) == key]
    if not vals:
        return None
    tt = [r for r in vals if r.corner == "tt"]
    return (tt or vals)[0]


def field_comments(cls) -> dict[str, str]:
    """The `# reason` comment written beside each dataclass field in its source."""
    import inspect
    import re
    out = {}
    for line in inspect.getsource(cls).splitlines():
        m = re.match(r"\s+(\w+)\s*:\s*[\w\[\], .|]+=\s*[^#]+#\s*(.*)", line)
        if m:
            out[m.group(1)] = m.group(2).strip()
    return out


def sized_comments(module, name: str = "SIZED") -> dict[str, str]:
    """The comment beside each field set in `NAME = Params(...)` of a module's source, with its
    comment-only continuation lines (the shipped sizes and why)."""
    import inspect
    import re
    lines = inspect.getsource(module).splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.startswith(f"{name} = "))
    out, cur = {}, []
    for ln in lines[start + 1:]:
        if ln.startswith(")"):
            break
        code, _, com = ln.partition("#")
        names = re.findall(r"(\w+)\s*=", code)
        if names:
            cur = names
            for n in names:
                out[n] = com.strip()
        elif com.strip() and cur:
            for n in cur:
                out[n] += " " + com.strip()
    return out


def size_rows() -> list[str]:
    from .cells import strongarm
    seed, p = strongarm.SEED001, strongarm.SIZED
    why, field_why = sized_comments(strongarm), field_comments(strongarm.StrongArmParams)
    ref = {"w_in": "3", "w_tail": "2", "w_pre": "0.42"}
    out = []
    for f in fields(p):
        out.append(f"| {f.name} | {ref.get(f.name, 'not stated')} (seed start {getattr(seed, f.name)}) | "
                   f"{getattr(p, f.name)} | {why.get(f.name) or field_why.get(f.name, '')} |")
    out.append(f"| clocked width (um) | 3.68 (4 x 0.42 + 2; budget 5) | {p.clocked_width():.3g} | "
               f"reference budget 5 um; see w_tail and w_pre |")
    return out


def report(rows) -> str:
    L = ["# Port report: StrongARM latch, seed 001 -> SKY130 at 1.2 V", "",
         "Written by `make datasheet` (signlatchport/port_report.py) from build/summary.json. The",
         "reference figures are those of seed 001 and are compared only, never used as pass marks.", "",
         "## The reference design (seed 001)", "", "| item | reference |", "|---|---|"]
    L += [f"| {k} | {v} |" for k, v in REFERENCE.items()]
    L += ["", "## Changes and reasons", "", "| item | reference | port | reason |", "|---|---|---|---|"]
    L += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in CHANGES]
    L += ["", "## Sizes (um)", "", "| parameter | reference | port | reason |", "|---|---|---|---|"]
    L += size_rows()
    L += ["", "## Figures: reference beside the port (tt row where several corners exist)", "",
          "The first rows check the flow: the seed-001 design at its own 1.8 V and 500 MHz, drawn,",
          "extracted and simulated here, against the figures the seed reports. Delay: clock 50 % to",
          "the winning output 50 % in the third cycle (the seed: \"rise time ... until 0.5 Vdd\");",
          "power: vdd supply over two periods; 5 fF per output (the seed states no load).", "",
          "| figure | reference | measured here | ratio | command |", "|---|---|---|---|---|"]
    for what, ref, unit, key in REF_FIGURES:
        r = _measured(rows, key)
        port = "not measured in this run" if r is None else f"{fmt(r.value, r.unit)} {r.unit} ({r.corner})"
        ratio = "" if r is None else f"{r.value / ref:.2f}"
        L.append(f"| {what} | {ref} {unit} | {port} | {ratio} | "
                 f"{'' if r is None else '`' + r.command + '`'} |")
    return "\n".join(L) + "\n"


def write(rows=None) -> None:
    rows = rows if rows is not None else results.load_rows()
    path = results.BUILD.parent / "docs" / "port_report.md"
    atomic_write(path, report(rows))
    print(f"port report: wrote {path}")
