"""LEF abstract writer."""

from __future__ import annotations

import argparse
import json
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from lean_clock import BUILD, ROOT, FlowError
from lean_clock.template import load_template

COMMAND = "python -m lean_clock.abstract"
GRID_UM = Decimal("0.005")
ROUTING_LAYER = "Metal1"
OBSTRUCTION_LAYERS = ("Via1", "Metal2")
LAYER_KEYS = ("Metal1", "Metal1.pin", "Metal1.text", "GatPoly", "Activ", "Cont", "prBoundary") + OBSTRUCTION_LAYERS

# LEF direction, use and supply flag of each pin kind
PIN_KINDS = {
    "input": ("INPUT", "SIGNAL", False),
    "output": ("OUTPUT", "SIGNAL", False),
    "inout": ("INOUT", "SIGNAL", False),
    "power": ("INOUT", "POWER", True),
    "ground": ("INOUT", "GROUND", True),
}


class _Nets:
    """Union-find over (layer, polygon index) nodes."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def check_template(template: dict, source: str = "template") -> tuple[dict, dict]:
    """Return the layer and site entries, failing on a missing key."""
    if not isinstance(template, dict):
        raise FlowError(f"{source}: not a mapping")

    # check the layers
    layers = template.get("layers")
    if not isinstance(layers, dict):
        raise FlowError(f"{source}: missing key 'layers'")
    checked = {}
    for key in LAYER_KEYS:
        value = layers.get(key)
        if value is None:
            raise FlowError(f"{source}: missing key layers.{key}")
        if (not isinstance(value, (list, tuple)) or len(value) != 2
                or not all(isinstance(number, int) for number in value)):
            raise FlowError(f"{source}: layers.{key} = {value!r} is not [layer, datatype]")
        checked[key] = (value[0], value[1])

    # check the site
    site = template.get("site")
    if not isinstance(site, dict):
        raise FlowError(f"{source}: missing key 'site'")
    for key in ("name", "width", "height"):
        if key not in site:
            raise FlowError(f"{source}: missing key site.{key}")
    return checked, site


def _region(layout: db.Layout, top: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _texts(layout: db.Layout, top: db.Cell, layer: tuple[int, int]) -> list[tuple[str, db.Point]]:
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [(text.string, text.position()) for text in db.Texts(top.begin_shapes_rec(index)).each()]


def _overlaps(first: db.Polygon, second: db.Polygon) -> bool:
    # Require shared area, not mere touching, so a contact abutting a gate edge stays off the gate's net.
    if not first.bbox().overlaps(second.bbox()):
        return False
    return not (db.Region(first) & db.Region(second)).is_empty()


class _Formatter:
    """Turns integer database units into um strings on the kit grid."""

    def __init__(self, dbu: float, where: str):
        self.dbu = Decimal(repr(dbu))
        self.where = where
        step = GRID_UM / self.dbu
        if step != step.to_integral_value():
            raise FlowError(f"{where}: database unit {dbu} um does not divide the {GRID_UM} um grid")
        self.step = int(step)

    def um(self, value: int) -> str:
        return format((self.dbu * value).normalize(), "f")

    def length(self, value: int) -> str:
        if value % self.step:
            raise FlowError(f"{self.where}: coordinate {self.um(value)} um is off the {GRID_UM} um grid")
        return self.um(value)

    def point(self, point: db.Point) -> str:
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def box(self, box: db.Box) -> str:
        return f"({self.um(box.left)}, {self.um(box.bottom)}; {self.um(box.right)}, {self.um(box.top)})"

    def area(self, value: int) -> str:
        return str((self.dbu * self.dbu * value).quantize(Decimal("0.0001")))


def _rects(polygon: db.Polygon, units: _Formatter, layer: str = ROUTING_LAYER) -> list[str]:
    if not polygon.is_rectilinear():
        raise FlowError(f"{units.where}: {layer} shape at {units.box(polygon.bbox())} is not Manhattan")
    boxes = [piece.bbox() for piece in polygon.decompose_convex(db.Polygon.PO_any)]
    boxes.sort(key=lambda box: (box.left, box.bottom, box.right, box.top))
    return [" ".join(units.length(value) for value in (box.left, box.bottom, box.right, box.top))
            for box in boxes]


def _connect(metal, gate_poly, diffusion, contacts) -> _Nets:
    nets = _Nets()
    layers = {"metal": metal, "poly": gate_poly, "diff": diffusion}
    for contact in contacts:
        touched = [(name, index)
                   for name, polygons in layers.items()
                   for index, polygon in enumerate(polygons)
                   if _overlaps(contact, polygon)]
        for node in touched[1:]:
            nets.join(touched[0], node)
    return nets


def write_lef(gds: Path, cell: str, pins: dict, template: dict, out: Path) -> str:
    """Write the LEF abstract of one cell to out and return its text."""
    gds = Path(gds)
    out = Path(out)
    layers, site = check_template(template)
    where = f"{gds}: cell {cell}"

    # read the layout
    if not gds.is_file():
        raise FlowError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise FlowError(f"{gds}: cannot read GDS: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise FlowError(f"{gds}: no cell {cell!r}")
    units = _Formatter(layout.dbu, where)

    # check the pin kinds
    for name, kind in pins.items():
        if kind not in PIN_KINDS:
            raise FlowError(f"{where}: pin {name} has direction {kind!r}, not one of {', '.join(PIN_KINDS)}")

    # take the outline
    boundary = _region(layout, top, layers["prBoundary"])
    if boundary.is_empty():
        raise FlowError(f"{where}: no prBoundary shape on layer {layers['prBoundary']}")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise FlowError(f"{where}: prBoundary {units.box(outline)} does not start at the origin")
    for size, extent in (("width", outline.width()), ("height", outline.height())):
        if extent % round(Decimal(repr(site[size])) / units.dbu):
            raise FlowError(f"{where}: prBoundary {size} {units.um(extent)} um "
                            f"is not a whole number of {site['name']} {size}s ({site[size]} um)")

    # merge the conductors
    metal = list(_region(layout, top, layers["Metal1"]).merged().each())
    poly_region = _region(layout, top, layers["GatPoly"]).merged()
    active = _region(layout, top, layers["Activ"]).merged()
    gate_poly = list(poly_region.each())
    contacts = list(_region(layout, top, layers["Cont"]).merged().each())
    gates = poly_region & active

    # Split Activ at the gates so that source and drain fall on their own nets, as the kit counts ANTENNADIFFAREA.
    diffusion = list((active - poly_region).merged().each())

    # Read labels from Metal1.pin as well as Metal1.text, since some generators put the text on the pin shape.
    labels = _texts(layout, top, layers["Metal1.text"]) + _texts(layout, top, layers["Metal1.pin"])
    owner = {}
    ports = {name: [] for name in pins}
    for name, position in labels:
        if name not in pins:
            raise FlowError(f"{where}: label {name!r} at {units.point(position)} names no pin "
                            f"(pins: {', '.join(pins)})")
        under = [index for index, polygon in enumerate(metal) if polygon.inside(position)]
        if not under:
            raise FlowError(f"{where}: label {name!r} at {units.point(position)} has no {ROUTING_LAYER} under it")
        for index in under:
            if owner.setdefault(index, name) != name:
                raise FlowError(f"{where}: pins {owner[index]} and {name} label one {ROUTING_LAYER} shape "
                                f"at {units.box(metal[index].bbox())}")
            if index not in ports[name]:
                ports[name].append(index)
    for name, indices in ports.items():
        if not indices:
            raise FlowError(f"{where}: pin {name} has no label on {ROUTING_LAYER}")

    # trace each pin's net
    nets = _connect(metal, gate_poly, diffusion, contacts)
    antenna = {}
    for name, indices in ports.items():
        roots = {nets.find(("metal", index)) for index in indices}
        gate_area = sum((gates & db.Region(polygon)).area()
                        for index, polygon in enumerate(gate_poly)
                        if nets.find(("poly", index)) in roots)
        diffusion_area = sum(polygon.area()
                             for index, polygon in enumerate(diffusion)
                             if nets.find(("diff", index)) in roots)
        antenna[name] = (gate_area, diffusion_area)

    # write the macro
    lines = [
        f"# Generated by {COMMAND}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {units.length(outline.width())} BY {units.length(outline.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site['name']} ;",
    ]
    for name, kind in pins.items():
        direction, use, supply = PIN_KINDS[kind]
        gate_area, diffusion_area = antenna[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if supply:
            lines.append("    SHAPE ABUTMENT ;")
        if not supply and (kind == "output" or diffusion_area):
            lines.append(f"    ANTENNADIFFAREA {units.area(diffusion_area)} LAYER {ROUTING_LAYER} ;")
        if not supply and (kind == "input" and not diffusion_area or kind != "output" and gate_area):
            lines.append("    ANTENNAMODEL OXIDE1 ;")
            lines.append(f"      ANTENNAGATEAREA {units.area(gate_area)} LAYER {ROUTING_LAYER} ;")
        lines += ["    PORT", f"      LAYER {ROUTING_LAYER} ;"]
        for index in ports[name]:
            lines += [f"        RECT {rect} ;" for rect in _rects(metal[index], units)]
        lines += ["    END", f"  END {name}"]

    # collect the obstructions
    obstructions = [rect
                    for index, polygon in enumerate(metal) if index not in owner
                    for rect in _rects(polygon, units)]
    # Metal above the pins is stated whole, so that a router never takes it for room.
    upper = {name: [rect for polygon in _region(layout, top, layers[name]).merged().each()
                    for rect in _rects(polygon, units, name)]
             for name in OBSTRUCTION_LAYERS}
    if obstructions or any(upper.values()):
        lines.append("  OBS")
        for name, rects in ((ROUTING_LAYER, obstructions), *upper.items()):
            if rects:
                lines.append(f"    LAYER {name} ;")
                lines += [f"      RECT {rect} ;" for rect in rects]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]

    text = "\n".join(lines)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


def read_pins(cells: Path, cell: str) -> dict:
    """Return the pin directions of one cell from cells.toml."""
    cells = Path(cells)
    if not cells.is_file():
        raise FlowError(f"{cells}: no such cell list")
    try:
        entries = tomllib.loads(cells.read_text()).get("cell", [])
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{cells}: {error}") from error
    for entry in entries:
        if entry.get("name") == cell:
            pins = entry.get("pins")
            if not pins:
                raise FlowError(f"{cells}: cell {cell} has no [cell.pins] table")
            return dict(pins)
    raise FlowError(f"{cells}: no cell named {cell!r}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the LEF abstract of one cell.")
    parser.add_argument("gds", type=Path, help="cell layout")
    parser.add_argument("cell", help="top cell name")
    parser.add_argument("--template", type=Path, default=BUILD / "template.json")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells" / "cells.toml")
    parser.add_argument("--out", type=Path, help="LEF file (default lef/CELL.lef)")
    args = parser.parse_args(argv)
    out = args.out or ROOT / "lef" / f"{args.cell}.lef"

    try:
        template = load_template(args.template)
        check_template(template, str(args.template))
        pins = read_pins(args.cells, args.cell)
        text = write_lef(args.gds, args.cell, pins, template, out)
    except FlowError as error:
        print(f"abstract: error: {error}", file=sys.stderr)
        return 1
    print(f"abstract: wrote {out} ({len(pins)} pins, {text.count('RECT')} rects)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
