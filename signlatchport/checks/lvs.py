"""LVS: Magic extraction (ext2spice lvs) and netgen with the kit setup, plus a device table
check (per model: finger count, total W, the L values), because the kit's netgen setup
ignores nf and mult for MOS. netgen exits 0 on a mismatch: the report is what counts."""
from __future__ import annotations

import json
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Optional

from ..pdk import tech, tool
from . import CheckError, gds_cell, magic_load, run_magic

# Rewrites one device (model, params) of the schematic into Magic's form before netgen.
Rename = Callable[[str, dict[str, str]], tuple[str, dict[str, str]]]

XHIGH_PO_BINS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
_RES = "sky130_fd_pr__res_xhigh_po"


def magic_res_name(model: str, params: dict[str, str]) -> tuple[str, dict[str, str]]:
    """Default rename: res_xhigh_po of a binned width -> Magic's res_xhigh_po_0pNN (W dropped),
    using devices/res.py magic_name() when present. Other devices unchanged."""
    if model.lower() != _RES:
        return model, params
    low = {k.lower(): v for k, v in params.items()}
    if "w" not in low:
        return model, params
    w, l = _num(low["w"]), _num(low.get("l", "1"))
    try:
        from ..describe import Device
        from ..devices.res import magic_name
        name = magic_name(Device("R", _RES, {"r0": "a", "r1": "b", "sub": "c"}, w=w, l=l))
    except ImportError:
        b = XHIGH_PO_BINS.get(round(w, 2))
        name = f"{_RES}_{b}" if b else _RES
    if name == _RES:
        return model, params
    return name, {k: v for k, v in params.items() if k.lower() != "w"}


def magic_extract(gds: Path, cell: str, workdir: Path) -> Path:
    """Extract `cell` for LVS; return <workdir>/<cell>.lvs.spice (a .subckt with ports)."""
    gds_cell(gds, cell)
    workdir = Path(workdir)
    out = workdir / f"{cell}.lvs.spice"
    out.unlink(missing_ok=True)
    script = magic_load(gds, cell) + f"""extract all
ext2spice lvs
ext2spice -o {{{out.name}}}
"""
    run_magic(script, workdir, f"{cell}.extract", cell)
    ports = subckt_ports(out, cell)
    if not ports:
        raise CheckError(f"magic: extracted {out} has cell {cell} without ports "
                         f"(pins need text on the pin purpose over a pin shape)")
    return out


def subckt_ports(path: Path, cell: str) -> list[str]:
    """Ports of `.subckt cell` in a SPICE file; CheckError if the file or subckt is missing."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"spice: {path} was not written (cell {cell})")
    for line in _lines(path.read_text()):
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            return [x for x in t[2:] if "=" not in x]
    raise CheckError(f"spice: {path} has no .subckt {cell}")


@dataclass
class LvsResult:
    match: bool                 # unique topology match, no property errors, pins matched
    unique: bool                # netgen said "match uniquely"
    property_errors: list[str]  # netgen's property error lines
    pin_mismatch: list[str]     # pins netgen could not match
    report: Path
    final: str = ""             # netgen's final result line(s)
    device_table: list[str] = field(default_factory=list)  # device_table_check differences


def netgen_lvs(layout_spice: Path, schematic_spice: Path, cell: str, workdir: Path,
               rename: Optional[Rename] = magic_res_name) -> LvsResult:
    """Compare the extracted netlist against the schematic with the kit's netgen setup.
    The schematic is first rewritten with `rename` (Magic's device names)."""
    exe = tool("netgen")
    setup = tech("netgen", "sky130A_setup.tcl")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    subckt_ports(layout_spice, cell)
    subckt_ports(schematic_spice, cell)
    sch = workdir / f"{cell}.sch_lvs.spice"
    sch.write_text(rename_models(Path(schematic_spice).read_text(), rename) if rename
                   else Path(schematic_spice).read_text())
    report = workdir / f"{cell}.lvs.txt"
    rjson = report.with_suffix(".json")
    for f in (report, rjson):
        f.unlink(missing_ok=True)
    cmd = [exe, "-batch", "lvs", f"{Path(layout_spice).resolve()} {cell}", f"{sch.resolve()} {cell}",
           str(setup), str(report.resolve()), "-json"]
    try:
        p = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, timeout=1800,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CheckError(f"netgen: LVS of cell {cell} timed out") from None
    (workdir / f"{cell}.netgen.log").write_text(p.stdout + "\n" + p.stderr)
    if p.returncode != 0 or not report.is_file():
        raise CheckError(f"netgen: LVS of cell {cell} exited {p.returncode} without report {report}")
    return parse_report(report, cell)


def parse_report(report: Path, cell: str) -> LvsResult:
    text = report.read_text()
    cell = cell[:31]  # netgen cuts cell names to 31 characters in its report
    if f"Circuit 1: {cell}" not in text and f"Circuit 2: {cell}" not in text \
            and f"'{cell}'" not in text:
        raise CheckError(f"netgen: report {report} does not name cell {cell}")
    i = text.rfind("Final result:")
    if i < 0:
        raise CheckError(f"netgen: report {report} (cell {cell}) has no 'Final result'")
    final = text[i:].strip()
    unique = final.startswith("Final result: Circuits match uniquely.")
    props = [ln.strip() for ln in text.splitlines()
             if re.search(r"circuit1: .* circuit2: ", ln)]
    if "Property errors were found" in final and not props:
        props = ["netgen: property errors were found (see report)"]
    pins = _pin_mismatch(report.with_suffix(".json"), cell)
    if "failed pin matching" in final and not pins:
        pins = ["netgen: top level cell failed pin matching"]
    match = unique and not props and not pins and "Property errors" not in final
    return LvsResult(match, unique, props, pins, report, final)


def _pin_mismatch(rjson: Path, cell: str) -> list[str]:
    if not rjson.is_file():
        raise CheckError(f"netgen: JSON report {rjson} for cell {cell} was not written")
    data = json.loads(rjson.read_text())
    bad = []
    for entry in data:
        if entry.get("name", [None])[0] != cell or "pins" not in entry:
            continue
        a, b = entry["pins"]
        bad += [f"{x} <-> {y}" for x, y in zip(a, b) if x != y]
        if len(a) != len(b):
            bad.append(f"pin counts {len(a)} vs {len(b)}")
    return bad


# ---- device table: per model finger count, total W (um) and L values (um) -------------

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def _num(v: str) -> float:
    """A SPICE number in um: plain numbers are um (scale=1u); values below 1e-3 or with an SI
    suffix are read as metres and converted."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", v.strip().lower())
    if not m:
        raise CheckError(f"spice: cannot read number '{v}'")
    x = float(m.group(1))
    if m.group(2):
        return x * _SI[m.group(2)] * 1e6
    return x * 1e6 if 0 < abs(x) < 1e-3 else x


def _lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def rename_models(text: str, rename: Rename) -> str:
    """Apply `rename` to every X device line whose model is not a subckt of the file."""
    subs = {ln.split()[1] for ln in _lines(text) if ln.lower().startswith(".subckt")}
    out = []
    for ln in _lines(text):
        t = ln.split()
        if t[0][0] in "xX":
            pos = [x for x in t[1:] if "=" not in x]
            params = dict(x.split("=", 1) for x in t[1:] if "=" in x)
            if pos and pos[-1] not in subs:
                model, params = rename(pos[-1], params)
                ln = " ".join([t[0]] + pos[:-1] + [model] + [f"{k}={v}" for k, v in params.items()])
        out.append(ln)
    return "\n".join(out) + "\n"


def _parse(text: str) -> dict[str, list[tuple[list[str], str, dict[str, str]]]]:
    subs: dict[str, list] = {}
    cur = None
    for ln in _lines(text):
        t = ln.split()
        k = t[0].lower()
        if k == ".subckt":
            cur = subs.setdefault(t[1], [])
        elif k == ".ends":
            cur = None
        elif cur is not None and k[0] == "x":
            pos = [x for x in t[1:] if "=" not in x]
            params = {a.split("=", 1)[0].lower(): a.split("=", 1)[1] for a in t[1:] if "=" in a}
            cur.append((pos[:-1], pos[-1], params))
    return subs


def _norm(model: str, p: dict[str, str]) -> tuple[str, dict[str, float]]:
    vals = {k: _num(v) for k, v in p.items() if k in ("w", "l", "nf", "m", "mult", "mf")}
    m = re.fullmatch(rf"{_RES}_(\d)p(\d\d)", model.lower())
    if m:  # Magic's binned resistor: the width is in the name
        model = _RES
        vals.setdefault("w", float(f"{m.group(1)}.{m.group(2)}"))
    return model.lower(), vals


def device_table(spice: Path | str, cell: str) -> dict[str, dict]:
    """Flattened {model: {"count": fingers, "w": total W um, "l": sorted L list}} of `cell`."""
    text = Path(spice).read_text() if isinstance(spice, Path) else spice
    subs = _parse(text)
    if cell not in subs:
        raise CheckError(f"spice: no .subckt {cell} in {spice if isinstance(spice, Path) else 'text'}")
    table: dict[str, dict] = {}

    def walk(name: str, mult: float, depth: int) -> None:
        if depth > 50:
            raise CheckError(f"spice: subckt recursion too deep at {name}")
        for _, model, p in subs[name]:
            mod, v = _norm(model, p)
            k = v.get("mult", 1) * v.get("m", 1) * v.get("mf", 1) * mult
            if model in subs:
                walk(model, k, depth + 1)
                continue
            nf = int(round(v.get("nf", 1)))
            n = int(round(k)) * nf
            e = table.setdefault(mod, {"count": 0, "w": 0.0, "l": []})
            e["count"] += n
            e["w"] += v.get("w", 0.0) * k
            e["l"] += [round(v.get("l", 0.0), 4)] * n
    walk(cell, 1, 0)
    for e in table.values():
        e["w"] = round(e["w"], 4)
        e["l"].sort()
    return table


def device_table_check(layout_spice: Path, schematic_spice: Path, cell: str | None = None,
                       rel_tol: float = 0.01) -> list[str]:
    """Differences (empty list = same) between the layout's and the schematic's device
    tables: per model finger count, total W, the multiset of L. cell defaults to the first
    .subckt of the layout netlist."""
    if cell is None:
        cell = next(iter(_parse(Path(layout_spice).read_text())), "")
    return _compare(device_table(Path(layout_spice), cell),
                    device_table(Path(schematic_spice), cell), rel_tol)


def _compare(lay: dict, sch: dict, rel_tol: float) -> list[str]:
    diffs = []
    for mod in sorted(set(lay) | set(sch)):
        a, b = lay.get(mod), sch.get(mod)
        if a is None or b is None:
            diffs.append(f"{mod}: only in {'schematic' if a is None else 'layout'}")
            continue
        if a["count"] != b["count"]:
            diffs.append(f"{mod}: {a['count']} fingers in layout, {b['count']} in schematic")
        if abs(a["w"] - b["w"]) > rel_tol * max(abs(b["w"]), 1e-9):
            diffs.append(f"{mod}: total W {a['w']} um in layout, {b['w']} um in schematic")
        if len(a["l"]) == len(b["l"]) and any(abs(x - y) > rel_tol * y for x, y in zip(a["l"], b["l"])):
            diffs.append(f"{mod}: L {a['l']} um in layout, {b['l']} um in schematic")
    return diffs


def device_table_check_text(layout: str, schematic: str, cell: str,
                            rel_tol: float = 0.01) -> list[str]:
    """device_table_check on netlist texts."""
    return _compare(device_table(layout, cell), device_table(schematic, cell), rel_tol)


def lvs(gds: Path, schematic_spice: Path, cell: str, workdir: Path,
        rename: Optional[Rename] = magic_res_name) -> LvsResult:
    """Extract, run netgen, run the device table check; match needs all three clean."""
    lay = magic_extract(gds, cell, workdir)
    r = netgen_lvs(lay, schematic_spice, cell, workdir, rename)
    sch = Path(workdir) / f"{cell}.sch_lvs.spice"
    r.device_table = device_table_check(lay, sch, cell)
    r.match = r.match and not r.device_table
    return r
