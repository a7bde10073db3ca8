"""Row template reader."""

import argparse
import collections
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as kdb

from lean_clock import BUILD, FlowError

GENERATOR = "python -m lean_clock.template"
KIT_NAME = "ihp-sg13g2"

SOURCES = {
    "cell_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "cell_gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "layer_properties": "libs.tech/klayout/tech/sg13g2.lyp",
}

SITE = "CoreSite"
RAILS = ("VSS", "VDD")
TRACK_LAYERS = ("Metal1", "Metal2")
DIRECTIONS = ("HORIZONTAL", "VERTICAL")

LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal2.pin": "Metal2.pin",
    "NWell": "NWell.drawing",
    "pSD": "pSD.drawing",
    "prBoundary": "prBoundary.boundary",
}

# LEF keywords that open a block when the line holds no semicolon
LEF_BLOCKS = {
    "MACRO", "PIN", "PORT", "OBS", "LAYER", "SITE", "VIA", "VIARULE",
    "UNITS", "PROPERTYDEFINITIONS", "NONDEFAULTRULE",
}

LEF_TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+')
LEF_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
LYP_SOURCE = re.compile(r"(\d+)/(\d+)(@\d+)?")


def most_common(values, what):
    counts = collections.Counter(values)
    if not counts:
        raise FlowError(f"{what}: no core cell gives a value")
    ranked = counts.most_common()
    top = ranked[0][1]
    leaders = sorted(value for value, count in ranked if count == top)
    if len(leaders) > 1:
        names = " and ".join(str(value) for value in leaders)
        raise FlowError(f"{what}: {names} are equally common ({top} cells each)")
    return leaders[0]


# LEF reading

@dataclass
class Statement:
    line: int
    words: list
    closed: bool

    @property
    def keyword(self):
        return self.words[0].upper()


@dataclass
class Block:
    kind: str
    name: str
    line: int
    statements: list = field(default_factory=list)
    blocks: list = field(default_factory=list)

    def find(self, keyword):
        return [s for s in self.statements if s.keyword == keyword]

    def children(self, kind, name=None):
        return [b for b in self.blocks
                if b.kind == kind and (name is None or b.name == name)]


class LefFile:
    def __init__(self, path: Path):
        self.name = path.name
        self.root = Block("LIBRARY", "", 0)
        self._parse(_read_text(path).splitlines())

    def fail(self, line, message):
        return FlowError(f"{self.name} line {line}: {message}")

    def _parse(self, lines):
        stack = [self.root]
        pending = None
        pending_line = 0

        for number, text in enumerate(lines, 1):
            words = []
            for token in LEF_TOKEN.findall(text):
                if token.startswith("#"):
                    break
                words.append(token)
            if not words:
                continue
            head = words[0].upper()
            structural = head == "END" or (head in LEF_BLOCKS and ";" not in words)

            # Keep an unterminated statement so that reading it fails
            if structural and pending:
                stack[-1].statements.append(Statement(pending_line, pending, False))
                pending = None

            if head == "END":
                name = words[1] if len(words) > 1 else ""
                if len(stack) == 1:
                    if name.upper() == "LIBRARY":
                        return
                    raise self.fail(number, f"END {name} closes no block")
                block = stack.pop()
                if name and name not in (block.name, block.kind):
                    raise self.fail(number, f"END {name} does not close "
                                            f"{block.kind} {block.name} of line {block.line}")
                continue

            if structural:
                block = Block(head, words[1] if len(words) > 1 else head, number)
                stack[-1].blocks.append(block)
                stack.append(block)
                continue

            for word in words:
                if word == ";":
                    if pending:
                        stack[-1].statements.append(Statement(pending_line, pending, True))
                    pending = None
                elif pending:
                    pending.append(word)
                else:
                    pending, pending_line = [word], number

        if pending:
            stack[-1].statements.append(Statement(pending_line, pending, False))
        if len(stack) > 1:
            block = stack[-1]
            raise self.fail(block.line, f"{block.kind} {block.name} is never closed")

    def numbers(self, statement, count):
        values = statement.words[1:]
        if (not statement.closed or len(values) != count
                or not all(LEF_NUMBER.fullmatch(v) for v in values)):
            raise self.garbled(statement)
        return [Decimal(v) for v in values]

    def number(self, statement):
        return self.numbers(statement, 1)[0]

    def words(self, statement, count):
        values = statement.words[1:]
        if not statement.closed or len(values) != count:
            raise self.garbled(statement)
        return values

    def size(self, statement):
        values = statement.words[1:]
        if (not statement.closed or len(values) != 3 or values[1].upper() != "BY"
                or not LEF_NUMBER.fullmatch(values[0])
                or not LEF_NUMBER.fullmatch(values[2])):
            raise self.garbled(statement)
        return Decimal(values[0]), Decimal(values[2])

    def single(self, block, keyword, required=True):
        found = block.find(keyword)
        if len(found) > 1:
            raise self.fail(found[1].line, f"second {keyword} in {block.kind} {block.name}")
        if not found:
            if required:
                raise self.fail(block.line, f"{block.kind} {block.name} has no {keyword}")
            return None
        return found[0]

    def garbled(self, statement):
        text = " ".join(statement.words[1:])
        if not statement.closed:
            return self.fail(statement.line, f"cannot read {statement.words[0]} '{text}' (no ';')")
        return self.fail(statement.line, f"cannot read {statement.words[0]} '{text}'")


def _read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path.name}: cannot read ({error})") from None


# Layer properties

def read_layers(path: Path):
    try:
        tree = ElementTree.fromstring(_read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path.name}: not valid XML ({error})") from None

    sources = collections.defaultdict(set)
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        if name in LAYER_NAMES.values():
            sources[name].add((entry.findtext("source") or "").strip())

    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise FlowError(f"{path.name}: no layer {name}")
        if len(sources[name]) > 1:
            found = ", ".join(sorted(sources[name]))
            raise FlowError(f"{path.name}: {name} has more than one source ({found})")
        text = next(iter(sources[name]))
        match = LYP_SOURCE.fullmatch(text)
        if not match:
            raise FlowError(f"{path.name}: cannot read source '{text}' of {name}")
        layers[key] = [int(match.group(1)), int(match.group(2))]
    return layers


# Technology LEF

def read_tech(path: Path):
    lef = LefFile(path)

    grid_statement = lef.single(lef.root, "MANUFACTURINGGRID", required=False)
    if grid_statement is None:
        raise FlowError(f"{lef.name}: no MANUFACTURINGGRID")
    grid = lef.number(grid_statement)
    if grid <= 0:
        raise lef.fail(grid_statement.line, f"MANUFACTURINGGRID {grid} is not positive")

    tracks = {}
    for name in TRACK_LAYERS:
        found = lef.root.children("LAYER", name)
        if not found:
            raise FlowError(f"{lef.name}: no LAYER {name}")
        layer = found[0]
        direction_statement = lef.single(layer, "DIRECTION")
        direction = lef.words(direction_statement, 1)[0].upper()
        if direction not in DIRECTIONS:
            raise lef.garbled(direction_statement)
        tracks[name] = {
            "direction": direction,
            "pitch": lef.number(lef.single(layer, "PITCH")),
            "offset": lef.number(lef.single(layer, "OFFSET")),
            "width": lef.number(lef.single(layer, "WIDTH")),
        }
    return grid, tracks


# Cell LEF

@dataclass
class Macro:
    name: str
    width: int
    height: int
    rails: dict


def read_cells(path: Path, dbu: Decimal):
    lef = LefFile(path)

    def to_dbu(statement, value):
        steps = value / dbu
        if steps != steps.to_integral_value():
            raise lef.fail(statement.line, f"{value} is off the {dbu} um database grid")
        return int(steps)

    sites = lef.root.children("SITE", SITE)
    if not sites:
        raise FlowError(f"{lef.name}: no SITE {SITE}")
    size_statement = lef.single(sites[0], "SIZE")
    site = [to_dbu(size_statement, v) for v in lef.size(size_statement)]

    macros = []
    for block in lef.root.children("MACRO"):
        site_names = [lef.words(s, 1)[0] for s in block.find("SITE")]
        if SITE not in site_names:
            continue
        size_statement = lef.single(block, "SIZE")
        width, height = (to_dbu(size_statement, v) for v in lef.size(size_statement))
        if height != site[1]:
            continue
        origin_statement = lef.single(block, "ORIGIN", required=False)
        origin = (0, 0)
        if origin_statement:
            origin = tuple(to_dbu(origin_statement, v)
                           for v in lef.numbers(origin_statement, 2))

        # Take the pin shape that covers the whole cell width as the rail. A shape
        # past the side still counts, because sg13g2_nor3_2 ends its VSS rail 5 nm beyond it.
        left, bottom = -origin[0], -origin[1]
        rails = {}
        for pin_name in RAILS:
            spanning = []
            for pin in block.children("PIN", pin_name):
                for port in pin.children("PORT"):
                    layer = None
                    for statement in port.statements:
                        if statement.keyword == "LAYER":
                            layer = lef.words(statement, 1)[0]
                        elif statement.keyword == "RECT" and layer:
                            x0, y0, x1, y1 = (to_dbu(statement, v)
                                              for v in lef.numbers(statement, 4))
                            if min(x0, x1) <= left and max(x0, x1) >= left + width:
                                spanning.append((statement, layer, abs(y1 - y0),
                                                 Decimal(y0 + y1) / 2 - bottom))
                        else:
                            raise lef.garbled(statement)
            if len(spanning) > 1:
                raise lef.fail(spanning[1][0].line,
                               f"{block.name} has a second full-width {pin_name} shape")
            if spanning:
                rails[pin_name] = spanning[0][1:]
        macros.append(Macro(block.name, width, height, rails))

    if not macros:
        raise FlowError(f"{lef.name}: no MACRO with SITE {SITE} and the site height")
    return lef.name, site, macros


# Cell GDS

class CellGeometry:
    def __init__(self, cell, boundary, layers):
        self.boundary = boundary
        self.extent = cell.bbox()
        self.regions = {}
        for key, index in layers.items():
            region = kdb.Region()
            if index is not None:
                region = kdb.Region(cell.begin_shapes_rec(index)).merged()
            self.regions[key] = region

    # Measure at the left boundary, where the neighbour's edges meet this cell's
    def intervals(self, key):
        left = self.boundary.left
        strip = kdb.Box(left, self.extent.bottom, left + 1, self.extent.top)
        pieces = self.regions[key] & kdb.Region(strip)
        bottom = self.boundary.bottom
        return sorted((p.bbox().bottom - bottom, p.bbox().top - bottom) for p in pieces.each())

    def extension(self, key, interval):
        left = self.boundary.left
        height = (interval[0] + interval[1]) // 2 + self.boundary.bottom
        line = kdb.Box(self.extent.left, height, left + 1, height + 1)
        for piece in (self.regions[key] & kdb.Region(line)).each():
            box = piece.bbox()
            if box.left <= left < box.right:
                return left - box.left
        return None

    def contacts(self, interval):
        bottom = self.boundary.bottom
        centres = []
        for piece in self.regions["Cont"].each():
            box = piece.bbox()
            centre = box.center()
            inside = self.boundary.left <= centre.x <= self.boundary.right
            if inside and interval[0] <= centre.y - bottom <= interval[1]:
                centres.append((centre.x, box.width(), box.height()))
        return sorted(centres)


def measure_cells(gds_name, layout, layers, macros):
    used = ("Activ", "Cont", "NWell", "pSD", "prBoundary")
    indexes = {key: layout.find_layer(kdb.LayerInfo(*layers[key])) for key in used}

    def number(key):
        return "/".join(str(n) for n in layers[key])

    cells = {}
    for macro in macros:
        cell = layout.cell(macro.name)
        if cell is None:
            raise FlowError(f"{gds_name}: no cell {macro.name}")
        boundary = kdb.Box()
        if indexes["prBoundary"] is not None:
            boundary = kdb.Region(cell.begin_shapes_rec(indexes["prBoundary"])).bbox()
        if boundary.empty():
            raise FlowError(f"{gds_name}: {macro.name} has no prBoundary "
                            f"({number('prBoundary')}) shape")
        if (boundary.width(), boundary.height()) != (macro.width, macro.height):
            raise FlowError(f"{gds_name}: {macro.name} prBoundary {boundary} differs "
                            f"from its LEF SIZE")
        cells[macro.name] = CellGeometry(cell, boundary, indexes)

    for key in used:
        if all(geometry.regions[key].is_empty() for geometry in cells.values()):
            raise FlowError(f"{gds_name}: no {key} ({number(key)}) shapes in any core cell")
    return cells


# Template

class Samples:
    def __init__(self, source, dbu):
        self.source = source
        self.dbu = dbu

    def mode(self, values, what):
        return most_common([value * self.dbu for value in values if value is not None],
                           f"{self.source}: {what}")


def rail_values(lef_name, macros, layers, site, dbu):
    samples = Samples(lef_name, dbu)
    rail = {}
    for pin in RAILS:
        found = [macro.rails[pin] for macro in macros if pin in macro.rails]
        rail[pin] = {
            "layer": most_common([r[0] for r in found], f"{lef_name}: {pin} rail layer"),
            "width": samples.mode([r[1] for r in found], f"{pin} rail width"),
            "centre": samples.mode([r[2] for r in found], f"{pin} rail centre"),
        }
    vss, vdd = rail["VSS"], rail["VDD"]
    top = site[1] * dbu

    if vss["layer"] != vdd["layer"]:
        raise FlowError(f"{lef_name}: VSS rail on {vss['layer']} but VDD rail on {vdd['layer']}")
    if vss["layer"] not in layers:
        raise FlowError(f"{lef_name}: rail layer {vss['layer']} is not a template layer")
    if vss["width"] != vdd["width"]:
        raise FlowError(f"{lef_name}: VSS rail width {vss['width']} differs from "
                        f"VDD rail width {vdd['width']}")
    if vss["centre"] != 0:
        raise FlowError(f"{lef_name}: VSS rail centre {vss['centre']} is not on the "
                        f"cell bottom edge 0")
    if vdd["centre"] != top:
        raise FlowError(f"{lef_name}: VDD rail centre {vdd['centre']} is not on the "
                        f"cell top edge {top}")
    return rail


def covering(intervals, height):
    return next((i for i in intervals if i[0] <= height <= i[1]), None)


def well_values(gds_name, cells, rail_line, dbu):
    samples = Samples(gds_name, dbu)
    nwell, device, tie = [], [], []
    for name, geometry in cells.items():
        well = covering(geometry.intervals("NWell"), rail_line["VDD"])
        implant = geometry.intervals("pSD")
        over_tie = covering(implant, rail_line["VSS"])
        if over_tie:
            tie.append(over_tie + (geometry.extension("pSD", over_tie),))
        if not well:
            continue
        nwell.append(well + (geometry.extension("NWell", well),))

        # Take the pSD inside the NWell as the PMOS area
        inside = [i for i in implant if well[0] <= i[0] and i[1] <= well[1]]
        if len(inside) > 1:
            raise FlowError(f"{gds_name}: {name} has {len(inside)} pSD areas inside "
                            f"its NWell at the left boundary")
        if inside:
            device.append(inside[0] + (geometry.extension("pSD", inside[0]),))

    values = {
        "nwell": {
            "bottom": samples.mode([w[0] for w in nwell], "NWell bottom at the left boundary"),
            "top": samples.mode([w[1] for w in nwell], "NWell top at the left boundary"),
            "extension": samples.mode([w[2] for w in nwell],
                                      "NWell extension past the left boundary"),
        },
        "psd": {
            "device_bottom": samples.mode([p[0] for p in device], "pSD bottom in the NWell"),
            "device_top": samples.mode([p[1] for p in device], "pSD top in the NWell"),
            "tie_bottom": samples.mode([p[0] for p in tie], "pSD bottom over the VSS tie"),
            "tie_top": samples.mode([p[1] for p in tie], "pSD top over the VSS tie"),
        },
    }
    device_extension = samples.mode([p[2] for p in device], "pSD extension in the NWell")
    tie_extension = samples.mode([p[2] for p in tie], "pSD extension over the VSS tie")
    if device_extension != tie_extension:
        raise FlowError(f"{gds_name}: pSD extension {device_extension} in the NWell differs "
                        f"from {tie_extension} over the VSS tie")
    values["psd"]["extension"] = device_extension
    return values


def tie_values(gds_name, cells, rail_line, dbu):
    samples = Samples(gds_name, dbu)
    tie = {}
    for pin in RAILS:
        rows = []
        for geometry in cells.values():
            diffusion = covering(geometry.intervals("Activ"), rail_line[pin])
            if not diffusion:
                continue
            contacts = geometry.contacts(diffusion)
            row = {"bottom": diffusion[0], "top": diffusion[1]}
            if contacts:
                row["width"] = contacts[0][1]
                row["height"] = contacts[0][2]
                row["offset"] = contacts[0][0] - geometry.boundary.left
                row["end"] = geometry.boundary.right - contacts[-1][0]
            if len(contacts) > 1:
                row["pitch"] = contacts[1][0] - contacts[0][0]
            rows.append(row)

        tie[pin] = {
            quantity: samples.mode([row.get(quantity) for row in rows],
                                   f"{pin} tie {description}")
            for quantity, description in (
                ("bottom", "Activ bottom"),
                ("top", "Activ top"),
                ("width", "contact width"),
                ("height", "contact height"),
                ("offset", "contact offset from the left boundary"),
                ("end", "contact offset from the right boundary"),
                ("pitch", "contact pitch"),
            )
        }

    vss, vdd = tie["VSS"], tie["VDD"]
    for quantity in ("width", "height", "offset", "pitch"):
        if vss[quantity] != vdd[quantity]:
            raise FlowError(f"{gds_name}: tie contact {quantity} {vss[quantity]} under VSS "
                            f"differs from {vdd[quantity]} under VDD")
    if vss["width"] != vss["height"]:
        raise FlowError(f"{gds_name}: tie contacts are {vss['width']} by "
                        f"{vss['height']}, not square")

    # Keep each contact row at one pitch through the abutment of two cells
    for pin in RAILS:
        across = tie[pin]["offset"] + tie[pin]["end"]
        if across != tie[pin]["pitch"]:
            raise FlowError(f"{gds_name}: {pin} tie contacts are {across} apart across "
                            f"abutting cells but {tie[pin]['pitch']} apart inside a cell")
    return tie


def read_template(kit: Path) -> dict:
    kit = Path(kit)
    if not kit.is_dir():
        raise FlowError(f"{kit}: kit folder not found")
    paths = {key: kit / relative for key, relative in SOURCES.items()}
    for path in paths.values():
        if not path.is_file():
            raise FlowError(f"{path.name}: file not found ({path})")

    layers = read_layers(paths["layer_properties"])
    grid, tracks = read_tech(paths["tech_lef"])

    # Read the GDS first, so that LEF values convert to its database units
    gds_name = paths["cell_gds"].name
    layout = kdb.Layout()
    try:
        layout.read(str(paths["cell_gds"]))
    except RuntimeError as error:
        raise FlowError(f"{gds_name}: cannot read GDS ({error})") from None
    dbu = Decimal(str(layout.dbu))

    lef_name, site, macros = read_cells(paths["cell_lef"], dbu)
    cells = measure_cells(gds_name, layout, layers, macros)

    rail = rail_values(lef_name, macros, layers, site, dbu)
    rail_line = {pin: int(rail[pin]["centre"] / dbu) for pin in RAILS}
    wells = well_values(gds_name, cells, rail_line, dbu)
    tie = tie_values(gds_name, cells, rail_line, dbu)

    def on_grid(value):
        return float((value / grid).to_integral_value() * grid)

    def rounded(values):
        return {key: on_grid(value) for key, value in values.items()}

    return {
        "generator": GENERATOR,
        "kit": str(kit.absolute()),
        "sources": dict(SOURCES),
        "dbu": float(dbu),
        "layers": layers,
        "site": {"name": SITE, "width": on_grid(site[0] * dbu),
                 "height": on_grid(site[1] * dbu)},
        "rails": {"layer": rail["VSS"]["layer"], "width": on_grid(rail["VSS"]["width"]),
                  "VSS": on_grid(rail["VSS"]["centre"]), "VDD": on_grid(rail["VDD"]["centre"])},
        "nwell": rounded(wells["nwell"]),
        "psd": rounded(wells["psd"]),
        "ties": {
            "VSS": rounded({"bottom": tie["VSS"]["bottom"], "top": tie["VSS"]["top"]}),
            "VDD": rounded({"bottom": tie["VDD"]["bottom"], "top": tie["VDD"]["top"]}),
            "contact_size": on_grid(tie["VSS"]["width"]),
            "contact_pitch": on_grid(tie["VSS"]["pitch"]),
            "contact_offset": on_grid(tie["VSS"]["offset"]),
        },
        "tracks": {name: {"direction": track["direction"],
                          **rounded({key: track[key] for key in ("pitch", "offset", "width")})}
                   for name, track in tracks.items()},
    }


def write_template(kit: Path, out: Path) -> dict:
    template = read_template(kit)
    lines = [f"{json.dumps(key)}: {json.dumps(value)}" for key, value in template.items()]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("{" + ",\n ".join(lines) + "}\n", encoding="utf-8")
    return template


def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set; give --kit")
    return Path(os.environ["PDK_ROOT"]) / KIT_NAME


def load_template(path: Path) -> dict:
    """Read build/template.json as the template step wrote it."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such template file; run {GENERATOR}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Read the row template from the kit.")
    parser.add_argument("--kit", type=Path, help=f"kit root (default $PDK_ROOT/{KIT_NAME})")
    parser.add_argument("--out", type=Path, default=BUILD / "template.json",
                        help="output file (default build/template.json)")
    arguments = parser.parse_args(argv)

    try:
        write_template(arguments.kit or kit_root(), arguments.out)
    except FlowError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1

    print(f"wrote {arguments.out}")
    print(arguments.out.read_text(encoding="utf-8"), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
