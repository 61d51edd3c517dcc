"""Where the kit and the tools are. PDK_ROOT comes from the environment, never hard-coded."""
import os
import shutil
from pathlib import Path


class ToolError(RuntimeError):
    """A tool or the kit is missing or failed; the message names which and where."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set: point it at the folder holding sky130A")
    p = Path(root) / "sky130A"
    if not p.is_dir():
        raise ToolError(f"PDK_ROOT={root} has no sky130A folder")
    return p


def tech(*parts: str) -> Path:
    """A file under sky130A/libs.tech, checked to exist."""
    p = pdk_root().joinpath("libs.tech", *parts)
    if not p.exists():
        raise ToolError(f"kit file missing: {p}")
    return p


def spice_lib() -> Path:
    return tech("combined", "sky130.lib.spice")


def tool(name: str) -> str:
    """Absolute path of a tool on PATH, or ToolError naming it."""
    path = shutil.which(name)
    if not path:
        raise ToolError(f"required tool '{name}' not found on PATH")
    return path
