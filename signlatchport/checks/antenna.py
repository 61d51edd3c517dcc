"""Magic antenna check (`antennacheck`) after extraction, with the sky130A tech file's rules.

The tech file's extract section holds the rules ("model partial"; poly sidewall 50, li
sidewall 75, met1..met5 sidewall 400, contacts by surface); Magic checks every gate net per
plane against them and reports a violation per (gate net, plane) where the net has no
diffusion to bleed charge into. Inside these cells the only such nets are the inputs and the
clock (every other gate net also reaches a drain), whose wiring stays within the cell: the
check is meant for chip level, where those pins are routed across the die. It still runs on
every block (spec line antenna_magic, 0) and its planted fault (tests/cases/faults.toml: a
long met3 wire on the latch's inp pin) proves that it reports.

The partial model counts, per plane, only the wiring connected to the gate through that plane
and the ones below it (what is connected while that layer is etched). So a long wire on a pin
whose route to the gates climbs higher (the latch's clk reaches its gates through met4; the
S/H's clk pin is met2 but joins its gates through met3 tracks) is not reported on the pin's
layer: measured, a 20 mm wire on either clk pin gave 0 violations, while 2 mm on the latch's
inp pin (met3, joined to the gates on met3 and below) gives ratio 713 > 400.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..pdk import tech
from . import CheckError, gds_cell, magic_load, run_magic

_VIOL = re.compile(r"Antenna violation detected at plane (\S+)\s*\n\s*Effective antenna ratio "
                   r"(\S+) > limit (\S+)")


@dataclass
class AntennaResult:
    violations: list[tuple[str, float, float]]   # (plane, effective ratio, limit)
    feedback: int                                # Magic feedback entries (marked areas)
    log: Path

    @property
    def count(self) -> int:
        return len(self.violations)


def antenna_rules() -> list[str]:
    """The antenna lines of the sky130A Magic tech file (CheckError if there are none)."""
    f = tech("magic", "sky130A.tech")
    rules = [ln.strip() for ln in f.read_text().splitlines()
             if ln.strip().startswith(("antenna ", "model "))]
    if not any(r.startswith("antenna ") for r in rules):
        raise CheckError(f"magic: {f} has no antenna rules: antennacheck would check nothing")
    return rules


def magic_antenna(gds: Path, cell: str, workdir: Path) -> AntennaResult:
    """Extract `cell` and run antennacheck; violations parsed from its debug report."""
    gds_cell(gds, cell)
    antenna_rules()
    script = magic_load(gds, cell) + """extract do local
extract all
feedback clear
antennacheck debug
antennacheck
puts "ANTENNA_FEEDBACK [feedback count]"
"""
    workdir = Path(workdir)
    text = run_magic(script, workdir, f"{cell}.antenna", cell)
    log = workdir / f"{cell}.antenna.log"
    if "Running antenna checks." not in text or "antennacheck finished." not in text:
        raise CheckError(f"magic: antennacheck of cell {cell} did not run (log {log})")
    m = re.search(r"^ANTENNA_FEEDBACK (\d+)$", text, re.M)
    if not m:
        raise CheckError(f"magic: antennacheck of cell {cell} printed no feedback count (log {log})")
    viol = [(p, float(r), float(lim)) for p, r, lim in _VIOL.findall(text)]
    n_reported = text.count("Antenna violation detected")
    if n_reported != len(viol) or (int(m.group(1)) > 0) != bool(viol):
        raise CheckError(f"magic: antennacheck of cell {cell}: {n_reported} violations reported, "
                         f"{len(viol)} parsed, {m.group(1)} feedback entries (log {log})")
    return AntennaResult(viol, int(m.group(1)), log)
