"""Command line: build and list cells"""

from __future__ import annotations

import argparse
import dataclasses
import shutil
import sys
import time
from pathlib import Path

from . import library
from .writers import gds, lef


def build(names: list[str], root: Path, refresh: bool) -> int:
    known = library.cells()
    unknown = [name for name in names if name not in known]
    if unknown:
        print(f"sanlyx: no cell {', '.join(unknown)}; the cells are {', '.join(known)}", file=sys.stderr)
        return 2
    for name in names or list(known):
        started = time.time()
        generator = known[name]
        spice_path = generator.spice(root / "build" / "cells")
        views = [(spice_path, "cells")]
        if generator.has_layout:
            layout, cell = generator.build()
            gds.write(cell, root / "build" / "gds" / f"{name}.gds")
            views.append((lef.write(cell, generator.generator, root / "build" / "lef" / f"{name}.lef"), "lef"))

        # Refresh the committed views
        if refresh:
            for built, folder in views:
                (root / folder).mkdir(exist_ok=True)
                shutil.copyfile(built, root / folder / built.name)
        print(f"built {name} in {time.time() - started:.1f} s")
    return 0


def show(names: list[str]) -> int:
    for name, generator in library.cells().items():
        if names and name not in names:
            continue
        values = ", ".join(f"{field.name}={getattr(generator, field.name)!r}"
                           for field in dataclasses.fields(generator) if field.name != "name")
        print(f"{name}: {type(generator).__name__}({values}); ports {' '.join(generator.ports)}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sanlyx")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write GDS into build/ and refresh cells/ and lef/")
    make.add_argument("cells", nargs="*")
    make.add_argument("--no-refresh", action="store_true",
                      help="leave the committed cells/ and lef/ alone, so that signoff can compare them with build/")
    make.add_argument("--root", type=Path, default=Path.cwd())
    listing = commands.add_parser("list", help="print the cells with their parameters")
    listing.add_argument("cells", nargs="*")
    arguments = parser.parse_args(argv)
    if arguments.command == "build":
        return build(arguments.cells, arguments.root, not arguments.no_refresh)
    return show(arguments.cells)


if __name__ == "__main__":
    sys.exit(main())
