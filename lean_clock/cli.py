"""lean-clock command line."""

import argparse
import json
import sys
import time
from pathlib import Path

from lean_clock import BUILD, FlowError
from lean_clock.abstract import write_lef
from lean_clock.access import access_table
from lean_clock.cells import read_cells, read_sizing
from lean_clock.devices import build_all
from lean_clock.etspc import main as check_rules
from lean_clock.layout import build_cell
from lean_clock.template import SOURCES, kit_root, load_template, write_template


def build(names=None, kit=None, reuse=False):
    """Template, devices, layouts, abstracts, the access table and the E-TSPC rule check.

    With reuse, the template and devices already under build/ are taken as
    they are and only the named cells are drawn again.
    """
    cells = read_cells()
    names = names or list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise FlowError(f"cells.toml: no cell {', '.join(unknown)}")
    stages = []

    def stage(label, action):
        start = time.monotonic()
        result = action()
        stages.append((label, time.monotonic() - start))
        print(f"build: {label} done in {stages[-1][1]:.1f} s", flush=True)
        return result

    kit = Path(kit) if kit else kit_root()
    if reuse:
        template = load_template(BUILD / "template.json")
    else:
        template = stage("template", lambda: write_template(kit, BUILD / "template.json"))
        stage("devices", lambda: build_all(read_sizing(), template["layers"], BUILD / "devices", set(names)))
    for name in names:
        gds = stage(f"layout {name}", lambda name=name: build_cell(name, template))
        pins = cells[name]["pins"]
        stage(f"abstract {name}",
              lambda name=name, gds=gds, pins=pins: write_lef(gds, name, pins, template, BUILD / "lef" / f"{name}.lef"))

    # count the access points of every cell, built now or before
    lefs = [BUILD / "lef" / f"{name}.lef" for name in cells]
    stage("access", lambda: access_table(lefs, kit / SOURCES["tech_lef"], BUILD / "access" / "access.csv"))

    # check the E-TSPC rules of every dynamic cell on a whole build
    if not reuse and stage("rules", lambda: check_rules([])):
        raise FlowError("a dynamic cell breaks an E-TSPC rule it is meant to keep")
    return stages


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lean-clock")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="template, devices, layouts and abstracts")
    build_parser.add_argument("cells", nargs="*")
    build_parser.add_argument("--kit", type=Path)
    build_parser.add_argument("--reuse", action="store_true",
                              help="keep the built template and devices; draw only the named cells")
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build(args.cells, args.kit, args.reuse)
    except FlowError as error:
        print(f"lean-clock: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
