"""DRC with the kit's KLayout deck (sky130A_mr.drc, FEOL+BEOL+offgrid) and Magic drc(full).

Both return {rule: count}; {} means the tool ran, read the cell and found nothing.
KLayout counts report items (one per edge pair / polygon); Magic counts error tiles from
`drc listall why` (`drc count` was seen to report 0 while errors existed)."""
from __future__ import annotations

import re
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

from ..pdk import tech, tool
from . import CheckError, gds_cell, magic_load, run_magic

# Categories that must be in the report to prove each section of the deck ran.
PROOF_RULES = {"feol": "poly.1a", "beol": "m1.1", "offgrid": "m1_OFFGRID"}


def klayout_drc(gds: Path, cell: str, workdir: Path, threads: int = 2,
                timeout: float = 1800) -> dict[str, int]:
    """Run sky130A_mr.drc on `cell` of `gds`; return violation counts by rule."""
    gds_cell(gds, cell)
    exe = tool("klayout")
    deck = tech("klayout", "drc", "sky130A_mr.drc")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{cell}.lyrdb"
    log = workdir / f"{cell}.klayout.log"
    report.unlink(missing_ok=True)  # never read a stale report
    cmd = [exe, "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"report={report.resolve()}", "-rd", f"top_cell={cell}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"]
    try:
        p = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CheckError(f"klayout: DRC of cell {cell} timed out after {timeout} s") from None
    text = p.stdout + "\n" + p.stderr
    log.write_text(text)
    if p.returncode != 0:
        raise CheckError(f"klayout: DRC of cell {cell} exited {p.returncode} (log {log})")
    for sec in ("FEOL section", "BEOL section"):
        if sec not in text:
            raise CheckError(f"klayout: log of cell {cell} lacks '{sec}': deck did not run it (log {log})")
    return parse_lyrdb(report, cell)


def parse_lyrdb(report: Path, cell: str) -> dict[str, int]:
    """Count <item> entries by category; check the report is for `cell` and lists all sections."""
    if not report.is_file():
        raise CheckError(f"klayout: report {report} for cell {cell} was not written")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise CheckError(f"klayout: report {report} for cell {cell} is not valid XML: {e}") from None
    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise CheckError(f"klayout: report {report} is for top cell '{top}', not {cell}")
    cats = {c.findtext("name", "").strip("'") for c in root.iter("category")}
    for section, rule in PROOF_RULES.items():
        if rule not in cats:
            raise CheckError(f"klayout: report {report} (cell {cell}) has no '{rule}' category: "
                             f"the {section} rules did not run")
    counts: dict[str, int] = {}
    items = root.find("items")
    if items is None:
        raise CheckError(f"klayout: report {report} (cell {cell}) has no <items> section")
    for it in items.iter("item"):
        rule = (it.findtext("category") or "?").strip().strip("'")
        counts[rule] = counts.get(rule, 0) + int(it.findtext("multiplicity") or 1)
    return counts


_WHY = re.compile(r"^MAGIC_DRC\t(\d+)\t(.*)$", re.M)


def magic_drc(gds: Path, cell: str, workdir: Path) -> dict[str, int]:
    """Magic DRC in drc(full) style with euclidean on and the 1 um box grow; {why: tiles}."""
    gds_cell(gds, cell)
    script = ("drc euclidean on\ndrc style drc(full)\n" + magic_load(gds, cell) +
              """expand
box grow c 1um
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] { puts "MAGIC_DRC\\t[llength $boxes]\\t$why"; incr n }
puts "MAGIC_DRC_DONE $n"
""")
    log = Path(workdir) / f"{cell}.magic_drc.log"
    text = run_magic(script, workdir, f"{cell}.magic_drc", cell)
    if 'DRC style is now "drc(full)"' not in text:
        raise CheckError(f"magic: DRC of cell {cell} did not switch to drc(full) (log {log})")
    m = re.search(r"^MAGIC_DRC_DONE (\d+)$", text, re.M)
    if not m:
        raise CheckError(f"magic: DRC of cell {cell} printed no result (log {log})")
    counts: dict[str, int] = {}
    for n, why in _WHY.findall(text):
        counts[why.strip()] = counts.get(why.strip(), 0) + int(n)
    if len(_WHY.findall(text)) != int(m.group(1)):
        raise CheckError(f"magic: DRC of cell {cell}: parsed {len(counts)} rules, Magic listed "
                         f"{m.group(1)} (log {log})")
    return counts


def total(counts: dict[str, int]) -> int:
    return sum(counts.values())


__all__ = ["klayout_drc", "magic_drc", "parse_lyrdb", "total", "CheckError"]
