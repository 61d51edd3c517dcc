"""Guard-ring check (KLayout, on merged shapes): klayout/rings.py does the geometry.

Each block declares its rings (BLOCK_RINGS): a tap kind and the diffusion it guards. For each,
every guarded polygon must sit inside a closed loop of merged ring tap, inside a closed loop of
ring contacts (licon1 on the ring tap under li1) with no gap between neighbouring contacts
longer than RING_PITCH, and every li1 piece holding ring contacts must reach metal (mcon).
The count of failures is the spec measure guard_ring_gaps (0 per block).

RING_PITCH = 0.7 um: two contact pitches (licon 0.17 + space 0.17 = 0.34 um, x 2 = 0.68 um,
rounded up). Along a ring side the generators put contacts at that 0.34 um pitch; where two
bands abut or a side meets a corner the gap is wider. The largest gap on the shipped blocks
(max_gap in the note of `make drc`) is 0.527 um (latch p+ ring) and 0.322 / 0.342 / 0.322 um
(latch n+, S/H p+, S/H n+): below the pitch. One missing contact in a row (gap 0.51 um) passes;
two (0.85 um) or the planted 0.9 um gap (measured 0.908 um) do not. The gap is measured as the
smallest pitch that closes the loop (contacts grown by pitch / 2, octagonal corners). The
contact loop is what collects the substrate (well) current: a gap lengthens the path through
the tap diffusion and the substrate to the next contact.
"""
from __future__ import annotations

import json
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..layers import LAYERS
from ..pdk import tool
from . import CheckError, gds_cell

SCRIPT = Path(__file__).with_name("klayout") / "rings.py"
RING_PITCH = 0.7  # um, see the module docstring
KINDS = ("ptap", "ntap")
GUARDED = ("ndiff", "pdiff", "dnwell_diff")
# cell -> ((ring kind, diffusion it must enclose), ...). A new block adds its rings here.
BLOCK_RINGS: dict[str, tuple[tuple[str, str], ...]] = {
    # p+ ring (vss) around every NMOS; n+ ring (vdd, in the nwell) around every PMOS
    "strongarm": (("ptap", "ndiff"), ("ntap", "pdiff")),
    # double-tail: the same two rings (p+ around every NMOS, n+ in the nwell around every PMOS)
    "doubletail": (("ptap", "ndiff"), ("ntap", "pdiff")),
    # p+ ring (vss) around the whole transistor row; n+ ring (vdd) around the deep n-well
    # (isolated p-well of the switch devices). The PMOS groups have n+ strips, not rings.
    "bootstrap_sh": (("ptap", "ndiff"), ("ntap", "dnwell_diff")),
    # each latch's own rings, and the logic rows' p+ ring (vss) around every NMOS and n+ ring
    # (vdd) around every PMOS: one scheme over the tile (the ladder has a p+ ring, no diffusion)
    "flash3": (("ptap", "ndiff"), ("ntap", "pdiff")),
}


@dataclass
class RingResult:
    cell: str
    rings: list[dict]   # per declared ring: counts (see klayout/rings.py) and max_gap_um
    report: Path

    @property
    def violations(self) -> int:
        return sum(r["tap_open"] + r["contact_open"] + r["li_floating"] for r in self.rings)

    def summary(self) -> str:
        return "; ".join(f"{r['kind']}/{r['guarded']}: tap_open {r['tap_open']}, contact_open "
                         f"{r['contact_open']}, li_floating {r['li_floating']}, max_gap "
                         f"{r['max_gap_um']} um" for r in self.rings)


def ring_check(gds: Path, cell: str, workdir: Path, rings=None, pitch: float = RING_PITCH,
               timeout: float = 600) -> RingResult:
    """Run the ring check on `cell` of `gds`; rings default to BLOCK_RINGS[cell]."""
    gds_cell(gds, cell)
    if rings is None:
        if cell not in BLOCK_RINGS:
            raise CheckError(f"rings: cell {cell} declares no guard rings (signlatchport/checks/"
                             f"rings.py BLOCK_RINGS; known: {sorted(BLOCK_RINGS)})")
        rings = BLOCK_RINGS[cell]
    for k, g in rings:
        if k not in KINDS or g not in GUARDED:
            raise CheckError(f"rings: cell {cell}: ring ({k}, {g}) not in {KINDS} x {GUARDED}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{cell}.rings.json"
    report.unlink(missing_ok=True)
    spec = json.dumps({"layers": {n: LAYERS[n] for n in ("tap", "diff", "psdm", "nsdm", "dnwell",
                                                         "licon1", "li1", "mcon")},
                       "pitch": pitch, "rings": [list(r) for r in rings]})
    cmd = [tool("klayout"), "-b", "-r", str(SCRIPT), "-rd", f"gds={Path(gds).resolve()}",
           "-rd", f"cell={cell}", "-rd", f"spec={spec}", "-rd", f"report={report.resolve()}"]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CheckError(f"klayout: ring check of cell {cell} timed out after {timeout} s") from None
    (workdir / f"{cell}.rings.log").write_text(p.stdout + "\n" + p.stderr)
    if p.returncode != 0 or "RINGS_DONE" not in p.stdout or not report.is_file():
        raise CheckError(f"klayout: ring check of cell {cell} failed (exit {p.returncode}): "
                         f"{(p.stderr or p.stdout).strip()[-400:]}")
    data = json.loads(report.read_text())
    if data.get("cell") != cell or len(data.get("rings", [])) != len(rings):
        raise CheckError(f"klayout: ring report {report} is not for cell {cell} and its rings")
    for r in data["rings"]:
        if r["n_guarded"] == 0:
            raise CheckError(f"rings: cell {cell}: no {r['guarded']} shapes for the {r['kind']} "
                             f"ring to guard: the check would prove nothing (report {report})")
    return RingResult(cell, data["rings"], report)
