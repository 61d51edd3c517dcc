"""Command line: python -m signlatchport {toolcheck | gen CELL|all -o DIR | list}."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .pdk import ToolError, pdk_root, spice_lib, tool

TOOLS = ("ngspice", "magic", "netgen", "klayout", "xschem", "openvaf", "openroad")


def toolcheck() -> None:
    for t in TOOLS:
        tool(t)
    pdk_root()
    spice_lib()
    print(f"toolcheck: {', '.join(TOOLS)} and PDK_ROOT/sky130A found")


def gen(name: str, out: Path) -> None:
    from .cells import generate, load_all, remove_views
    REGISTRY = load_all()
    names = sorted(REGISTRY) if name == "all" else [name]
    for n in names:
        if n not in REGISTRY:
            raise SystemExit(f"gen: unknown cell '{n}' (known: {', '.join(sorted(REGISTRY))})")
        try:
            paths = generate(REGISTRY[n](), out)
        except Exception as e:  # the factory (layout) or a writer failed: no stale views
            remove_views(n, out)
            raise SystemExit(f"gen: cell '{n}' failed: {type(e).__name__}: {e} "
                             f"(its earlier views in {out} were removed)") from e
        for p in paths:
            print(f"gen: wrote {p}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="signlatchport")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("toolcheck")
    sub.add_parser("list")
    g = sub.add_parser("gen")
    g.add_argument("cell")
    g.add_argument("-o", "--out", type=Path, default=Path("build/gen"))
    a = ap.parse_args(argv)
    try:
        if a.cmd == "toolcheck":
            toolcheck()
        elif a.cmd == "list":
            from .cells import load_all
            print("\n".join(sorted(load_all())))
        else:
            gen(a.cell, a.out)
    except ToolError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
