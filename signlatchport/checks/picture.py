"""Layout picture: KLayout in batch mode renders a GDS cell to PNG with the kit's layer colours.

python -m signlatchport.checks.picture GDS CELL OUT.png [--width PX]
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from ..pdk import tech, tool
from . import CheckError, gds_cell

_SCRIPT = """
import pya
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
idx = view.load_layout(gds, 0)
view.load_layer_props(lyp)
lay = view.cellview(idx).layout()
view.select_cell(lay.cell(cell).cell_index(), idx)
view.max_hier()
view.zoom_fit()
view.save_image(out, int(width), int(height))
print("PICTURE_DONE")
"""


def render(gds: Path, cell: str, out: Path, width: int = 1200) -> Path:
    """Render `cell` of `gds` to `out` (PNG); aspect ratio follows the cell's bbox."""
    x0, y0, x1, y1 = gds_cell(gds, cell)
    height = max(200, int(width * (y1 - y0) / max(x1 - x0, 1e-6)))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    script = out.with_suffix(".klayout.py")
    script.write_text(_SCRIPT)
    out.unlink(missing_ok=True)
    lyp = tech("klayout", "tech", "sky130A.lyp")
    cmd = [tool("klayout"), "-b", "-nc", "-rx", "-r", str(script), "-rd", f"gds={Path(gds).resolve()}",
           "-rd", f"cell={cell}", "-rd", f"out={out.resolve()}", "-rd", f"lyp={lyp}",
           "-rd", f"width={width}", "-rd", f"height={height}"]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    if p.returncode != 0 or "PICTURE_DONE" not in p.stdout or not out.is_file():
        raise CheckError(f"klayout: picture of cell {cell} failed (exit {p.returncode}): "
                         f"{(p.stdout + p.stderr)[-800:]}")
    return out


if __name__ == "__main__":
    a = sys.argv[1:]
    if len(a) < 3:
        sys.exit(__doc__)
    w = int(a[4]) if len(a) > 4 and a[3] == "--width" else 1200
    print(render(Path(a[0]), a[1], Path(a[2]), w))
