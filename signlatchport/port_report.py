"""Port report: every change from the reference design (seed 001) with its reason, and the
reference figures beside the port's measured ones (compared only, never pass marks).

Written by `make datasheet` into docs/port_report.md from build/summary.json."""
from __future__ import annotations

from dataclasses import fields

from . import results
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
    ("delay at 10 mV, schematic", 153, "ps", ("latch", "delay_10mV", "schematic")),
    ("delay at 10 mV, extracted", 287, "ps", ("latch", "delay_10mV", "extracted")),
    ("power at 10 mV, schematic (ref bench 500 MHz)", 32.2, "uW", ("latch", "ref_power", "schematic")),
    ("power at 10 mV, extracted (ref bench 500 MHz)", 58.4, "uW", ("latch", "ref_power", "extracted")),
    ("seed-001 bench delay at 1.2 V, schematic", 153, "ps", ("latch", "ref_delay_10mV", "schematic")),
    ("seed-001 bench delay at 1.2 V, extracted", 287, "ps", ("latch", "ref_delay_10mV", "extracted")),
    ("layout area", 50.54, "um2", ("latch", "area", "extracted")),
]
CHANGES = [  # (item, reference, port, reason)
    ("supply", "1.8 V", "1.2 V", "the mission: a 1.2 V decision cell for low-voltage SAR/flash ADCs"),
    ("clock", "500 MHz", "250 MHz (spec); 500 MHz kept as the compare-only ref bench",
     "half period 2 ns leaves margin for extracted worst-corner delay at 1.2 V"),
    ("input pair flavour", "core NMOS", "sky130_fd_pr__nfet_01v8_lvt",
     "at 1.2 V the regular Vt (~0.5-0.6 V) leaves too little overdrive at the input common mode"),
    ("cross-coupled PMOS", "core PMOS", "sky130_fd_pr__pfet_01v8_lvt, L 0.35 um",
     "low Vt keeps regeneration strong at 1.2 V; 0.35 um is the kit minimum L for this flavour"),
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


def size_rows() -> list[str]:
    from .cells.strongarm import StrongArmParams
    p = StrongArmParams()
    why = field_comments(StrongArmParams)
    ref = {"w_in": "3", "w_tail": "2", "w_pre": "0.42"}
    out = []
    for f in fields(p):
        out.append(f"| {f.name} | {ref.get(f.name, 'not stated')} | {getattr(p, f.name)} | "
                   f"{why.get(f.name, '')} |")
    out.append(f"| clocked width (um) | 3.68 (4 x 0.42 + 2; budget 5) | {p.clocked_width():.3g} | "
               f"reference budget 5 um |")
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
          "| figure | reference | port (measured) | command |", "|---|---|---|---|"]
    for what, ref, unit, key in REF_FIGURES:
        r = _measured(rows, key)
        port = "not measured in this run" if r is None else f"{r.value:.4g} {r.unit} ({r.corner})"
        L.append(f"| {what} | {ref} {unit} | {port} | {'' if r is None else '`' + r.command + '`'} |")
    return "\n".join(L) + "\n"


def write(rows=None) -> None:
    rows = rows if rows is not None else results.load_rows()
    path = results.BUILD.parent / "docs" / "port_report.md"
    atomic_write(path, report(rows))
    print(f"port report: wrote {path}")
