"""xschem symbol writer: a box with the cell's pins (inputs left, outputs right, power on top,
ground at the bottom, pin order = the cell's port order) whose `spice_sym_def` embeds the
subcircuit text, so the symbol netlists without any .include path (works as shipped)."""
from __future__ import annotations

from ..describe import Cell

GRID = 20  # xschem units between pins


def _escape(text: str) -> str:
    """Property value inside double quotes: escape backslashes, quotes and braces."""
    for a, b in (("\\", "\\\\"), ('"', '\\"'), ("{", "\\{"), ("}", "\\}")):
        text = text.replace(a, b)
    return text


def symbol(cell: Cell, subckt_text: str, title: str, subckt_name: str | None = None) -> str:
    """Symbol text. subckt_name: name written on the instance line (default the cell's)."""
    side = {"left": [], "right": [], "top": [], "bottom": []}
    for p in cell.pins:
        if p.use == "power":
            side["top"].append(p)
        elif p.use == "ground":
            side["bottom"].append(p)
        elif p.direction == "output":
            side["right"].append(p)
        else:
            side["left"].append(p)
    # fixed geometry (benches wire to it): inputs at x=-80 from y=-40, outputs at x=80 from
    # y=-20, both every 20; supply pins on top (y=-80), ground pins at the bottom
    nl, nr = len(side["left"]), len(side["right"])
    y0 = -60
    y1 = max(40, -40 + GRID * max(nl, nr + 1))
    w = max(120, GRID * 2 * (max(len(side["top"]), len(side["bottom"]), 1) + 1))
    x0, x1 = -w // 2, w // 2
    name = subckt_name or cell.name
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=subcircuit",
             f'format="@name @pinlist {name}"',
             'template="name=x1"',
             f'spice_sym_def="{_escape(subckt_text.rstrip())}"',
             "}", "V {}", "S {}", "E {}",
             f"L 4 {x0} {y0} {x1} {y0} {{}}", f"L 4 {x1} {y0} {x1} {y1} {{}}",
             f"L 4 {x1} {y1} {x0} {y1} {{}}", f"L 4 {x0} {y1} {x0} {y0} {{}}"]
    pos = {}
    for i, p in enumerate(side["left"]):
        pos[p.name] = (x0 - GRID, -40 + i * GRID, "in", (x0 - GRID, x0), "h")
    for i, p in enumerate(side["right"]):
        pos[p.name] = (x1 + GRID, -20 + i * GRID, "out", (x1, x1 + GRID), "h")
    for i, p in enumerate(side["top"]):
        x = x0 + (i + 1) * (w // (len(side["top"]) + 1))
        pos[p.name] = (x, y0 - GRID, "inout", (y0 - GRID, y0), "v")
    for i, p in enumerate(side["bottom"]):
        x = x0 + (i + 1) * (w // (len(side["bottom"]) + 1))
        pos[p.name] = (x, y1 + GRID, "inout", (y1, y1 + GRID), "v")
    for p in cell.pins:  # boxes in port order: xschem's @pinlist follows this order
        x, y, d, (a, b), o = pos[p.name]
        lines.append(f"L 4 {a} {y} {b} {y} {{}}" if o == "h" else f"L 4 {x} {a} {x} {b} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p.name} dir={d}}}")
    for p in cell.pins:
        x, y, d, _, o = pos[p.name]
        if o == "h":
            inside = x + GRID + 5 if d == "in" else x - GRID - 5
            lines.append(f"T {{{p.name}}} {inside} {y - 5} 0 {0 if d == 'in' else 1} 0.15 0.15 {{}}")
        else:
            lines.append(f"T {{{p.name}}} {x + 5} {y + (GRID + 2 if y < y0 else -GRID - 17)} 0 0 "
                         "0.15 0.15 {}")
    lines += [f"T {{{_escape(title)}}} {x0} {y1 + GRID + 5} 0 0 0.2 0.2 {{}}",
              f"T {{@name}} {x0} {y0 - GRID - 20} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"
