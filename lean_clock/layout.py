"""Cell assembler."""

import argparse
import importlib.util
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from lean_clock import BUILD, ROOT, FlowError
from lean_clock.cells import CELLS, read_cdl, read_cells, read_sizing
from lean_clock.template import kit_root, load_template
from lean_clock.route import Jumpers, PadRequest, PolyLayer, Terminal, Window, route

RULES_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
RULE_NAMES = ("Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "M1_a", "M1_b", "M1_c1", "M1_d",
              "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Act_b", "pSD_c", "pSD_i", "pSD_j", "V1_a", "V1_c", "V1_c1",
              "Mn_a", "Vn_c", "Vn_c1", "NW_c", "NW_d")
SUPPLIES = {"pmos": "VDD", "nmos": "VSS"}
PAD_TRACKS = 2
NOTCH_PASSES = 4


def read_rules(kit=None):
    path = Path(kit or kit_root()) / RULES_FILE
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise FlowError(f"{path}: the kit's rule values not found") from None
    except (json.JSONDecodeError, KeyError) as error:
        raise FlowError(f"{path}: cannot read rule values ({error})") from None
    missing = [name for name in RULE_NAMES if name not in rules]
    if missing:
        raise FlowError(f"{path}: no value for {', '.join(missing)}")
    return {name: float(rules[name]) for name in RULE_NAMES}


@dataclass
class DeviceShapes:
    """One generated device, in um, with its gate centred on x = 0."""
    activ: kdb.DBox
    gate: kdb.DBox
    pad: kdb.DBox
    pad_cut: kdb.DBox

    @property
    def width(self):
        return self.activ.height()

    @property
    def length(self):
        return self.gate.width()


def read_device(gds, layers):
    gds = Path(gds)
    if not gds.is_file():
        raise FlowError(f"{gds}: device GDS not found; run python -m lean_clock.devices")
    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FlowError(f"{gds}: expected one top cell, found {len(tops)}")
    top = tops[0]

    # refuse labels: they would join every drain, source and gate by name
    for index in layout.layer_indexes():
        for shape in _shapes(top, index):
            if shape.is_text():
                raise FlowError(f"{gds}: device holds text '{shape.text_string}' on "
                                f"{layout.get_info(index)}; generate it with doports 0")

    def boxes(name):
        index = layout.find_layer(*layers[name])
        if index is None:
            return []
        region = kdb.Region(top.begin_shapes_rec(index))
        return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]

    activ = boxes("Activ")
    if len(activ) != 1:
        raise FlowError(f"{gds}: expected one Activ box, found {len(activ)}")
    activ = activ[0]
    gates = [box for box in boxes("GatPoly") if box.overlaps(activ)]
    pads = [box for box in boxes("GatPoly") if not box.overlaps(activ) and not box.touches(activ)]
    if len(gates) != 1 or len(pads) != 1:
        raise FlowError(f"{gds}: expected one finger and one gate pad, found {len(gates)} and {len(pads)}")
    pad_cuts = [box for box in boxes("Cont") if pads[0].contains(box.center())]
    if len(pad_cuts) != 1:
        raise FlowError(f"{gds}: expected one gate contact, found {len(pad_cuts)}")
    shift = kdb.DTrans(-gates[0].center().x, 0)
    return DeviceShapes(activ.transformed(shift), gates[0].transformed(shift),
                        pads[0].transformed(shift), pad_cuts[0].transformed(shift))


def _shapes(cell, index):
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        yield iterator.shape()
        iterator.next()


@dataclass
class Placed:
    name: str
    row: str          # pmos or nmos
    gate_net: str
    left: str
    right: str
    position: int     # gate position on the half-pitch grid
    shapes: DeviceShapes


def place_row(names, row, transistors, shift=0):
    """Orient each device so that neighbours sharing a net share a column.

    A name may carry the net of its left column ("MP3/VDD") where the automatic
    choice would share the wrong side. A "." leaves one gate position empty, so
    that a gate lines up with its partner in the other row, and a "|" breaks the
    diffusion between two neighbours even where they share a net.
    """
    placed = []
    position = shift - 1
    gaps = 0
    broken = False
    entries = [entry.partition("/")[::2] for entry in names]
    for index, (name, wanted) in enumerate(entries):
        if name == ".":
            gaps += 1
            continue
        if name == "|":
            broken = True
            continue
        if name not in transistors:
            raise FlowError(f"layout: {name} is not a transistor of the CDL")
        device = transistors[name]
        expected = "pmos" if device.type.endswith("pmos") else "nmos"
        if expected != row:
            raise FlowError(f"layout: {name} is {expected}, placed in the {row} row")
        ends = [device.source, device.drain]
        if wanted and wanted not in ends:
            raise FlowError(f"layout: {name} has no diffusion on net {wanted}")
        previous = placed[-1] if placed and not gaps and not broken else None
        if wanted:
            left = wanted
        elif previous and previous.right in ends:
            left = previous.right
        else:
            following = next((transistors.get(other) for other, _ in entries[index + 1:] if other not in ".|"), None)
            shared = [net for net in ends if following and net in (following.source, following.drain)]
            left = next((net for net in ends if net not in shared), ends[0])
        right = ends[1] if ends[0] == left else ends[0]
        if not placed:
            position += 2 + 2 * gaps
        elif previous and previous.right == left:
            position += 2
        else:
            position += 4 + 2 * gaps
        gaps = 0
        broken = False
        placed.append(Placed(name, row, device.gate, left, right, position, None))
    return placed


class CellLayout:
    def __init__(self, name, source, template, sizing, cdl, devices_dir, rules):
        self.name = name
        self.template = template
        self.rules = rules
        self.layers = template["layers"]
        subckt, self.ports, self.transistors = cdl
        if subckt != name:
            raise FlowError(f"{name}: CDL defines {subckt}")
        self.source = source

        # read and check every device against the sizing table
        self.shapes = {}
        for device_name, transistor in self.transistors.items():
            row = sizing.get((name, device_name))
            if row is None:
                raise FlowError(f"{name}: {device_name} has no row in the sizing table")
            shapes = read_device(Path(devices_dir) / f"{row.key}.gds", self.layers)
            if abs(shapes.width - row.w) > 1e-6 or abs(shapes.length - row.l) > 1e-6:
                raise FlowError(f"{name}: {row.key}.gds draws W {shapes.width:.3f} L {shapes.length:.3f}, "
                                f"sizing table says W {row.w} L {row.l}")
            self.shapes[device_name] = shapes

        # place the rows
        self.pmos = place_row(source.PMOS, "pmos", self.transistors)
        # An odd shift puts N gates between P gates, where their poly and pads come within the poly space.
        shift = getattr(source, "NMOS_SHIFT", 0)
        if shift % 2:
            raise FlowError(f"{name}: NMOS_SHIFT {shift} is odd; P and N gates must share one grid")
        self.nmos = place_row(source.NMOS, "nmos", self.transistors, shift)
        listed = [device.name for device in self.pmos + self.nmos]
        unplaced = sorted(set(self.transistors) - set(listed))
        twice = sorted({device for device in listed if listed.count(device) > 1})
        if unplaced or twice:
            raise FlowError(f"{name}: every transistor must be placed once (unplaced {unplaced}, twice {twice})")
        for device in self.pmos + self.nmos:
            device.shapes = self.shapes[device.name]
        lowest = min(device.position - 1 for device in self.pmos + self.nmos)
        for device in self.pmos + self.nmos:
            device.position -= lowest

        self._geometry()

    # grid and row geometry

    def _geometry(self):
        rules, template = self.rules, self.template
        lengths = {device.shapes.length for device in self.pmos + self.nmos}
        length = max(lengths)
        self.half_pitch = round(max(rules["M1_a"] + rules["M1_b"],
                                    length / 2 + rules["Cnt_f"] + rules["Cnt_a"] / 2), 3)
        self.cut = rules["Cnt_a"]
        self.column_width = self.cut + 2 * rules["M1_c1"]
        self.wire = template["tracks"]["Metal1"]["width"]

        # Via1 pad: end-cap enclosure along the channel wire, side enclosure across it
        self.pad_along = round(rules["V1_a"] + 2 * rules["V1_c1"], 4)
        self.pad_across = round(rules["V1_a"] + 2 * rules["V1_c"], 4)

        ties = template["ties"]
        rail_half = template["rails"]["width"] / 2
        psd = template["psd"]
        self.vss_edge = max(ties["VSS"]["top"] + rules["Gat_d"] + rules["Gat_c"],
                            ties["VSS"]["top"] + rules["Act_b"],
                            psd["tie_top"] + rules["pSD_j"],
                            template["rails"]["VSS"] + rail_half + rules["M1_b"] - rules["Cnt_c"])
        self.vdd_edge = min(ties["VDD"]["bottom"] - rules["Gat_d"] - rules["Gat_c"],
                            ties["VDD"]["bottom"] - rules["Act_b"],
                            psd["device_top"] - rules["pSD_i"],
                            template["rails"]["VDD"] - rail_half - rules["M1_b"] + rules["Cnt_c"])

        # place the channel levels on Metal1 tracks clear of single-cut columns
        nmos_metal = self.vss_edge + rules["Cnt_c"] + self.cut
        pmos_metal = self.vdd_edge - rules["Cnt_c"] - self.cut
        track = template["tracks"]["Metal1"]
        first = math.ceil((nmos_metal + rules["M1_b"] + self.wire / 2 - track["offset"]) / track["pitch"] - 1e-9)
        last = math.floor((pmos_metal - rules["M1_b"] - self.wire / 2 - track["offset"]) / track["pitch"] + 1e-9)
        self.levels = [round(track["offset"] + index * track["pitch"], 3) for index in range(first, last + 1)]
        if len(self.levels) < 2:
            raise FlowError(f"{self.name}: fewer than two Metal1 tracks between the rows")
        self.nmos_metal_limit = round(self.levels[0] - self.wire / 2 - rules["M1_b"], 4)
        self.pmos_metal_limit = round(self.levels[-1] + self.wire / 2 + rules["M1_b"], 4)

        # place position 0 so that the outermost diffusion keeps a whole Activ space to the side,
        # which leaves a neighbour free to draw its own diffusion up to its edge
        diffusion_margin = rules["Act_b"]
        self.x0 = diffusion_margin + self.cut / 2 + rules["Cnt_c"]
        right = max(device.position + 1 for device in self.pmos + self.nmos)
        extent = self.x(right) + self.cut / 2 + rules["Cnt_c"] + diffusion_margin
        site = template["site"]["width"]
        self.sites = math.ceil(extent / site - 1e-9)
        wanted = getattr(self.source, "SITES", None)
        if wanted is not None:
            if wanted < self.sites:
                raise FlowError(f"{self.name}: layout needs {self.sites} sites, source asks for {wanted}")
            self.sites = wanted
        self.width = round(self.sites * site, 3)
        self.height = template["site"]["height"]
        self._check_wells()

    def _check_wells(self):
        """Refuse a device whose diffusion comes too near the edge of the N-well or of the pSD.

        The rows put a PMOS top and an NMOS bottom at fixed edges, so a wide device
        grows towards the well edge, which the router and LVS never see.
        """
        rules, well, psd = self.rules, self.template["nwell"], self.template["psd"]
        floor = max(well["bottom"] + rules["NW_c"], psd["device_bottom"] + max(rules["pSD_c"], rules["pSD_i"]))
        ceiling = well["bottom"] - rules["NW_d"]
        for device in self.pmos + self.nmos:
            box = self.activ(device)
            if device.row == "pmos" and box.bottom < floor - 1e-9:
                raise FlowError(f"{self.name}: {device.name} ({device.shapes.width:g} um) reaches down to "
                                f"{box.bottom:.3f} um; NW.c, pSD.c and pSD.i keep PMOS diffusion above {floor:.3f} um, "
                                f"{self.vdd_edge - floor:.3f} um wide at most")
            if device.row == "nmos" and box.top > ceiling + 1e-9:
                raise FlowError(f"{self.name}: {device.name} ({device.shapes.width:g} um) reaches up to {box.top:.3f} "
                                f"um; NW.d keeps NMOS diffusion below {ceiling:.3f} um, "
                                f"{ceiling - self.vss_edge:.3f} um wide at most")

    def x(self, position):
        return round(self.x0 + position * self.half_pitch, 4)

    def device_box(self, device):
        shapes = device.shapes
        if device.row == "nmos":
            dy = self.vss_edge - shapes.activ.bottom
        else:
            dy = self.vdd_edge - shapes.activ.top
        return kdb.DTrans(self.x(device.position), dy)

    def activ(self, device):
        """Diffusion from the left column to the right column."""
        trans = self.device_box(device)
        activ = device.shapes.activ.transformed(trans)
        reach = self.half_pitch + self.cut / 2 + self.rules["Cnt_c"]
        centre = self.x(device.position)
        return kdb.DBox(centre - reach, activ.bottom, centre + reach, activ.top)

    # columns

    def columns(self):
        """Every diffusion column: position -> (row, net, narrowest diffusion box)."""
        columns = {}
        for device in self.pmos + self.nmos:
            box = self.activ(device)
            for position, net in ((device.position - 1, device.left), (device.position + 1, device.right)):
                key = (device.row, position)
                if key in columns:
                    if columns[key][0] != net:
                        raise FlowError(f"{self.name}: column {position} of the {device.row} row "
                                        f"holds {columns[key][0]} and {net}")
                    narrow = columns[key][1] if columns[key][1].height() <= box.height() else box
                    columns[key] = (net, narrow, columns[key][2] + 1)
                else:
                    columns[key] = (net, box, 1)
        return columns

    def column_cuts(self, row, position, diffusion):
        """Cuts of one column on a grid from the rail side, inside the narrowest diffusion.

        The column stops short of the first channel track, so that wires of other
        nets can pass beside it.
        """
        rules = self.rules
        room = diffusion.height() - 2 * rules["Cnt_c"]
        if row == "nmos":
            room = min(room, self.nmos_metal_limit - diffusion.bottom - rules["Cnt_c"])
        else:
            room = min(room, diffusion.top - rules["Cnt_c"] - self.pmos_metal_limit)
        count = int((room + rules["Cnt_b"]) / (self.cut + rules["Cnt_b"]) + 1e-9)
        if count < 1:
            raise FlowError(f"{self.name}: {row} column {position} is too narrow for a contact")
        x = self.x(position)
        cuts = []
        for index in range(count):
            offset = rules["Cnt_c"] + index * (self.cut + rules["Cnt_b"])
            if row == "nmos":
                bottom = diffusion.bottom + offset
            else:
                bottom = diffusion.top - offset - self.cut
            cuts.append(kdb.DBox(x - self.cut / 2, bottom, x + self.cut / 2, bottom + self.cut))
        return cuts

    # routing problem

    def nets(self):
        """Terminals of every net that needs Metal1 in the channel."""
        columns = self.columns()
        use = {}
        for (row, position), (net, box, count) in columns.items():
            use.setdefault(net, []).append(("column", row, position))
        pgates = {device.position: device for device in self.pmos}
        ngates = {device.position: device for device in self.nmos}
        for position in sorted(set(pgates) | set(ngates)):
            upper, lower = pgates.get(position), ngates.get(position)
            if upper and lower and upper.gate_net == lower.gate_net:
                use.setdefault(upper.gate_net, []).append(("strip", None, position))
            else:
                if upper:
                    use.setdefault(upper.gate_net, []).append(("pgate", None, position))
                if lower:
                    use.setdefault(lower.gate_net, []).append(("ngate", None, position))

        pins = {pin for pin, kind in self.cell_pins.items() if kind not in ("power", "ground")}
        terminals = {}
        self.wired_columns = set()
        for net, uses in use.items():
            if net in SUPPLIES.values():
                continue
            if len(uses) < 2 and net not in pins:
                continue
            terminals[net] = []
            for kind, row, position in uses:
                if kind == "column":
                    terminals[net].append(Terminal("top" if row == "pmos" else "bottom", position))
                    self.wired_columns.add((row, position))
                else:
                    terminals[net].append(Terminal(kind, position))
        return terminals

    def pad_levels(self, right=None):
        """Levels at which a gate pad keeps its space to every diffusion near it.

        With right, free gate positions up to that node get levels too.
        """
        rules = self.rules
        pad_half = self.cut / 2 + rules["Cnt_d"]
        allowed = {}
        devices = self.pmos + self.nmos
        positions = {device.position for device in devices}
        if right is not None:
            positions |= set(range(devices[0].position % 2, right + 1, 2))
        for position in positions:
            nearby = [device for device in devices if abs(device.position - position) <= 2]
            top = max((self.activ(device).top for device in nearby if device.row == "nmos"), default=-1e9)
            bottom = min((self.activ(device).bottom for device in nearby if device.row == "pmos"), default=1e9)
            allowed[position] = {
                index + 1 for index, level in enumerate(self.levels)
                if level - pad_half >= top + rules["Gat_d"] - 1e-9
                and level - self.cut / 2 >= top + rules["Cnt_e"] - 1e-9
                and level + pad_half <= bottom - rules["Gat_d"] + 1e-9
                and level + self.cut / 2 <= bottom - rules["Cnt_e"] + 1e-9}
        return allowed

    def jumpers(self, right, terminals):
        """Gate positions where a net may jump in poly from one level to another.

        A strip, or a gate with no device across the channel from it, carries
        its own net. A gate position with no poly and no contact column in the
        channel takes one jump of any net.
        """
        strips = {}
        for net, items in terminals.items():
            for terminal in items:
                if terminal.kind == "strip":
                    strips[terminal.position] = net
        upper = {device.position for device in self.pmos}
        lower = {device.position for device in self.nmos}
        for device in self.pmos + self.nmos:
            if (device.position in upper) != (device.position in lower):
                strips[device.position] = device.gate_net
        columns = {position for _, position in self.columns()}
        levels = self.pad_levels(right)
        free = frozenset(position for position in levels
                         if position not in upper | lower | columns and 0 < position < right)
        return Jumpers(strips, free, {position: levels[position] for position in set(strips) | free},
                       self.windows)

    def poly_layer(self, right):
        """Where poly may run along the channel, where its pads fit, and where each gate enters."""
        rules = self.rules
        half = rules["Gat_a"] / 2
        pad_half = self.cut / 2 + rules["Cnt_d"]
        diffusions = [self.activ(device) for device in self.pmos + self.nmos]
        edge = rules["Gat_b"] / 2

        # The router keeps other poly off the nodes beside a pad and other pads off its corners.
        # That holds only where a wire one level off and a pad two positions off keep the poly space.
        pitch = self.levels[1] - self.levels[0]
        if pitch - pad_half - half < rules["Gat_b"] - 1e-9 or 2 * self.half_pitch - 2 * pad_half < rules["Gat_b"] - 1e-9 \
                or self.half_pitch - 2 * half < rules["Gat_b"] - 1e-9:
            raise FlowError(f"{self.name}: poly wires on a {self.half_pitch} by {pitch} um grid break the poly space")

        def clear(box):
            return (box.left >= edge - 1e-9 and box.right <= self.width - edge + 1e-9
                    and all(_distance(box, other) >= rules["Gat_d"] - 1e-9 for other in diffusions))

        def node_box(node):
            x, y = self.x(node[0]), self.levels[node[1] - 1]
            return kdb.DBox(x - half, y - half, x + half, y + half)

        # each gate owns its poly from its diffusion to the first node a gate end can reach
        gates = []
        owned = set()
        self.gate_ends = []
        top = len(self.levels)
        for device in self.pmos + self.nmos:
            diffusion = self.activ(device)
            if device.row == "pmos":
                reach = [level for level in range(1, top + 1)
                         if self.levels[level - 1] - half <= diffusion.bottom - rules["Gat_c"] + 1e-9]
                terminal = max(reach, default=None)
                levels = range(terminal, top + 1) if terminal else ()
            else:
                reach = [level for level in range(1, top + 1)
                         if self.levels[level - 1] + half >= diffusion.top + rules["Gat_c"] - 1e-9]
                terminal = min(reach, default=None)
                levels = range(1, terminal + 1) if terminal else ()
            if terminal is None:
                raise FlowError(f"{self.name}: gate of {device.name} reaches no channel level")
            nodes = {(device.position, level) for level in levels}
            gates.append((device.gate_net, (device.position, terminal), nodes))
            self.gate_ends.append((device, (device.position, terminal)))
            owned |= nodes

        nodes = {(position, level) for position in range(right + 1) for level in range(1, top + 1)
                 if clear(node_box((position, level)))} - owned
        entries = nodes | {terminal for _, terminal, _ in gates}
        segments = set()
        for node in entries:
            for step in ((node[0] + 1, node[1]), (node[0], node[1] + 1)):
                if step in entries and clear(node_box(node) + node_box(step)):
                    segments.add(frozenset((node, step)))

        # pads on gate positions only, where the pad and its cut keep their space to the diffusion
        pads = {}
        for position, levels in self.pad_levels(right).items():
            x = self.x(position)
            if x - pad_half >= edge - 1e-9 and x + pad_half <= self.width - edge + 1e-9:
                pads[position] = set(levels)
        return PolyLayer(frozenset(nodes), frozenset(segments), pads, gates)

    # pin pads

    def pad_box(self, track, level):
        x = self.track_x(track)
        y = self.levels[level - 1]
        return kdb.DBox(x - self.pad_along / 2, y - self.pad_across / 2,
                        x + self.pad_along / 2, y + self.pad_across / 2)

    def track_x(self, track):
        metal2 = self.template["tracks"]["Metal2"]
        return round(metal2["offset"] + track * metal2["pitch"], 4)

    def pad_windows(self, right):
        """Every Metal2 track crossing of a channel level where a Via1 pad can sit on a channel wire.

        A window holds the grid nodes whose wires would come within the Metal1
        space of the pad, so a pin that owns them all has its pad clear of
        other nets. Crossings whose pad would come too near a contact column
        are left out, because a column ends only one space below the outer levels.
        """
        space = self.rules["M1_b"]
        reach = self.pad_along / 2 + space + self.wire / 2
        columns = [box for _, _, metal in self.column_metal() for box in metal[:1]]
        metal2 = self.template["tracks"]["Metal2"]
        windows = []
        for track in range(math.floor(self.width / metal2["pitch"]) + 1):
            x = self.track_x(track)
            if x - self.pad_along / 2 < space / 2 or x + self.pad_along / 2 > self.width - space / 2:
                continue
            nodes = [position for position in range(right + 1) if abs(self.x(position) - x) < reach - 1e-9]
            if not any(self.x(q) <= x for q in nodes) or not any(self.x(q) >= x for q in nodes):
                continue
            for level in range(1, len(self.levels) + 1):
                pad = self.pad_box(track, level)
                if any(_distance(pad, box) < space - 1e-9 for box in columns):
                    continue
                windows.append(Window(track, level, frozenset((q, level) for q in nodes)))
        return windows

    def pad_requests(self, windows):
        """Pad windows each signal pin may take, or the crossings its layout source names."""
        named = getattr(self.source, "PADS", {})
        unknown = sorted(set(named) - set(self.signal_pins))
        if unknown:
            raise FlowError(f"{self.name}: PADS names {unknown}, which are not signal pins")
        by_place = {(self.track_x(w.track), self.levels[w.level - 1]): w for w in windows}
        requests = {}
        for pin in self.signal_pins:
            if pin not in named:
                requests[pin] = PadRequest(windows, PAD_TRACKS)
                continue
            chosen = []
            for x, y in named[pin]:
                window = by_place.get((round(x, 4), round(y, 4)))
                if window is None:
                    raise FlowError(f"{self.name}: PADS names {pin} at ({x}, {y}), which is no Metal2 track "
                                    f"crossing of a channel level with room for a Via1 pad")
                chosen.append(window)
            if len({window.track for window in chosen}) < PAD_TRACKS:
                raise FlowError(f"{self.name}: PADS gives {pin} fewer than {PAD_TRACKS} Metal2 tracks")
            requests[pin] = PadRequest(chosen, PAD_TRACKS, named=True)
        return requests

    def _grow_small_nets(self, right, terminals):
        """Add free channel nodes to a net whose Metal1 is under the kit's minimum area."""
        taken = {node for tree in self.routed.trees.values() for node in tree}
        for net, items in terminals.items():
            for terminal in items:
                if terminal.kind == "top":
                    taken.add((terminal.position, len(self.levels)))
                elif terminal.kind == "bottom":
                    taken.add((terminal.position, 1))
        node_area = self.wire * (self.levels[1] - self.levels[0])
        for net, tree in sorted(self.routed.trees.items()):
            while self._net_area(net, tree) < self.rules["M1_d"]:
                grown = False
                for position, level in sorted(tree):
                    for step in ((position, level + 1), (position, level - 1),
                                 (position - 1, level), (position + 1, level)):
                        if step in taken or not (0 <= step[0] <= right and 1 <= step[1] <= len(self.levels)):
                            continue
                        tree.add(step)
                        taken.add(step)
                        grown = True
                        break
                    if grown:
                        break
                if not grown:
                    raise FlowError(f"{self.name}: no room to bring the Metal1 of {net} to the minimum area")

    def _net_area(self, net, tree):
        """Metal1 area of a net's channel wiring, counting each node and each joint once."""
        region = kdb.Region()
        half = self.wire / 2
        dbu = self.template["dbu"]
        for position, level in tree:
            x, y = self.x(position), self.levels[level - 1]
            region.insert(kdb.DBox(x - half, y - half, x + half, y + half).to_itype(dbu))
            for step in ((position + 1, level), (position, level + 1)):
                if step in tree:
                    x2, y2 = self.x(step[0]), self.levels[step[1] - 1]
                    region.insert(kdb.DBox(x - half, y - half, x2 + half, y2 + half).to_itype(dbu))
            if (self.routed.contacts.get((position, net)) == level
                    or (net, position, level) in self.routed.poly_contacts):
                extent = self.cut / 2 + self.rules["M1_c1"]
                region.insert(kdb.DBox(x - half, y - extent, x + half, y + extent).to_itype(dbu))
        return region.merged().area() * dbu * dbu

    # drawing

    def build(self, cell_pins):
        self.cell_pins = cell_pins
        self.signal_pins = [pin for pin, kind in cell_pins.items() if kind not in ("power", "ground")]
        terminals = self.terminals = self.nets()

        # let channel wires run on to half a Metal1 space from the cell side
        right = max(device.position + 1 for device in self.pmos + self.nmos)
        while self.x(right + 1) + self.wire / 2 <= self.width - self.rules["M1_b"] / 2 + 1e-9:
            right += 1
        self.windows = self.pad_windows(right)
        self.poly = self.poly_layer(right)
        self.routed = route(right, terminals, len(self.levels), self.pad_levels(),
                            order=getattr(self.source, "ROUTE_ORDER", None),
                            pads=self.pad_requests(self.windows),
                            jumpers=self.jumpers(right, terminals), poly=self.poly)
        self._grow_small_nets(right, terminals)

        layout = kdb.Layout()
        layout.dbu = self.template["dbu"]
        top = layout.create_cell(self.name)
        draw = Drawing(layout, top, self.layers)
        self._draw_frame(draw)
        self._draw_devices(draw)
        self._draw_columns(draw)
        if self.routed.poly:
            self._draw_poly(draw)
        else:
            self._draw_gates(draw)
            self._draw_jumps(draw)
        self._draw_wires(draw)
        self._draw_vias(draw)
        self._draw_pads(draw)
        self._draw_pins(draw)
        draw.merge()
        return layout

    def _draw_frame(self, draw):
        template, width = self.template, self.width
        draw.box("prBoundary", 0, 0, width, self.height)
        half = template["rails"]["width"] / 2
        for rail in ("VSS", "VDD"):
            y = template["rails"][rail]
            draw.box("Metal1", 0, y - half, width, y + half, net=rail)
            tie = template["ties"][rail]
            draw.box("Activ", 0, tie["bottom"], width, tie["top"])
            cut = template["ties"]["contact_size"]
            x = template["ties"]["contact_offset"]
            centre = (tie["bottom"] + tie["top"]) / 2
            while x + cut / 2 <= width - template["ties"]["contact_offset"] + cut / 2 + 1e-9:
                draw.box("Cont", x - cut / 2, centre - cut / 2, x + cut / 2, centre + cut / 2)
                x += template["ties"]["contact_pitch"]
        well = template["nwell"]
        draw.box("NWell", -well["extension"], well["bottom"], width + well["extension"], well["top"])
        psd = template["psd"]
        draw.box("pSD", -psd["extension"], psd["device_bottom"], width + psd["extension"], psd["device_top"])
        draw.box("pSD", -psd["extension"], psd["tie_bottom"], width + psd["extension"], psd["tie_top"])

    def _draw_devices(self, draw):
        for device in self.pmos + self.nmos:
            trans = self.device_box(device)
            draw.dbox("Activ", self.activ(device))
            draw.dbox("GatPoly", device.shapes.gate.transformed(trans))

    def column_metal(self):
        """Cuts and Metal1 of every drawn contact column: list of (net, cuts, metal boxes)."""
        drawn = []
        for (row, position), (net, diffusion, _) in sorted(self.columns().items()):
            supply = SUPPLIES[row]
            if net != supply and (row, position) not in self.wired_columns:
                continue
            cuts = self.column_cuts(row, position, diffusion)
            x = self.x(position)
            half = self.column_width / 2
            low, high = min(cut.bottom for cut in cuts), max(cut.top for cut in cuts)
            metal = [kdb.DBox(x - half, low, x + half, high)]
            if net == supply:
                rail = self.template["rails"][supply]
                metal.append(kdb.DBox(x - half, min(low, rail), x + half, max(high, rail)))
            elif row == "nmos":
                metal.append(kdb.DBox(x - self.wire / 2, high, x + self.wire / 2, self.levels[0]))
            else:
                metal.append(kdb.DBox(x - self.wire / 2, self.levels[-1], x + self.wire / 2, low))
            drawn.append((net, cuts, metal))
        return drawn

    def _draw_columns(self, draw):
        for net, cuts, metal in self.column_metal():
            for cut in cuts:
                draw.dbox("Cont", cut)
            for box in metal:
                draw.dbox("Metal1", box, net=net)

    def _draw_gates(self, draw):
        rules = self.rules
        pad_half = self.cut / 2 + rules["Cnt_d"]
        by_position = {}
        for device in self.pmos + self.nmos:
            by_position.setdefault(device.position, {})[device.row] = device
        for position, devices in sorted(by_position.items()):
            x = self.x(position)
            upper, lower = devices.get("pmos"), devices.get("nmos")
            lower_top = self.activ(lower).top if lower else None
            upper_bottom = self.activ(upper).bottom if upper else None
            half = max(device.shapes.length for device in devices.values()) / 2
            joined = upper and lower and upper.gate_net == lower.gate_net
            if joined:
                draw.box("GatPoly", x - half, lower_top, x + half, upper_bottom)
            for row, device in devices.items():
                level = self.routed.contacts.get((position, device.gate_net))
                if level is None:
                    if not joined:
                        raise FlowError(f"{self.name}: gate of {device.name} has no contact")
                    continue
                y = self.levels[level - 1]
                if not joined:
                    if row == "nmos":
                        draw.box("GatPoly", x - half, lower_top, x + half, y)
                    else:
                        draw.box("GatPoly", x - half, y, x + half, upper_bottom)
                draw.box("GatPoly", x - pad_half, y - pad_half, x + pad_half, y + pad_half)
                draw.box("Cont", x - self.cut / 2, y - self.cut / 2, x + self.cut / 2, y + self.cut / 2)
                draw.box("Metal1", x - self.wire / 2, y - self.cut / 2 - rules["M1_c1"],
                         x + self.wire / 2, y + self.cut / 2 + rules["M1_c1"], net=device.gate_net)
                if joined:
                    break

    def _draw_jumps(self, draw):
        """Poly from one level to another, with a contact at each end that the gate contacts lack.

        A lone gate's poly runs on from its diffusion to the far end of its jumps,
        so that no gap under the poly space opens within one column.
        """
        rules = self.rules
        pad_half = self.cut / 2 + rules["Cnt_d"]
        half = rules["Gat_a"] / 2
        gates = {}
        for device in self.pmos + self.nmos:
            gates.setdefault(device.position, []).append(device)
        for net, position, low, high in self.routed.jumps:
            x = self.x(position)
            devices = gates.get(position, [])
            bottom, top = self.levels[low - 1], self.levels[high - 1]
            if len(devices) == 1:
                device = devices[0]
                if device.row == "nmos":
                    bottom = self.activ(device).top
                else:
                    top = self.activ(device).bottom
            if len(devices) != 2:
                draw.box("GatPoly", x - half, bottom, x + half, top)
            for level in (low, high):
                if self.routed.contacts.get((position, net)) == level:
                    continue
                y = self.levels[level - 1]
                draw.box("GatPoly", x - pad_half, y - pad_half, x + pad_half, y + pad_half)
                draw.box("Cont", x - self.cut / 2, y - self.cut / 2, x + self.cut / 2, y + self.cut / 2)
                draw.box("Metal1", x - self.wire / 2, y - self.cut / 2 - rules["M1_c1"],
                         x + self.wire / 2, y + self.cut / 2 + rules["M1_c1"], net=net)

    def _draw_poly(self, draw):
        """Gate ends, poly wires and contact pads of a route that runs in poly along the channel."""
        rules = self.rules
        half = rules["Gat_a"] / 2
        pad_half = self.cut / 2 + rules["Cnt_d"]
        shapes = {}

        # gate ends, wires and pads of each net
        for device, terminal in self.gate_ends:
            y = self.levels[terminal[1] - 1]
            gate = device.shapes.gate.transformed(self.device_box(device))
            end = kdb.DBox(gate.left, min(gate.bottom, y - half), gate.right, max(gate.top, y + half))
            shapes.setdefault(device.gate_net, []).append(end)
        for net, segments in sorted(self.routed.poly.items()):
            for first, second in segments:
                (x1, y1), (x2, y2) = [(self.x(p), self.levels[level - 1]) for p, level in (first, second)]
                shapes.setdefault(net, []).append(
                    kdb.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
        for net, position, level in sorted(self.routed.poly_contacts):
            x, y = self.x(position), self.levels[level - 1]
            shapes.setdefault(net, []).append(kdb.DBox(x - pad_half, y - pad_half, x + pad_half, y + pad_half))
            draw.box("Cont", x - self.cut / 2, y - self.cut / 2, x + self.cut / 2, y + self.cut / 2)
            draw.box("Metal1", x - self.wire / 2, y - self.cut / 2 - rules["M1_c1"],
                     x + self.wire / 2, y + self.cut / 2 + rules["M1_c1"], net=net)

        dbu = self.template["dbu"]
        for region in poly_regions(shapes, rules["Gat_b"], dbu, self.name).values():
            for polygon in region.each():
                draw.cell.shapes(draw.index("GatPoly")).insert(polygon.to_dtype(dbu))

    def _draw_wires(self, draw):
        half = self.wire / 2
        for net, tree in sorted(self.routed.trees.items()):
            for position, level in tree:
                x, y = self.x(position), self.levels[level - 1]
                draw.box("Metal1", x - half, y - half, x + half, y + half, net=net)
                for step in ((position + 1, level), (position, level + 1)):
                    if step in tree:
                        x2, y2 = self.x(step[0]), self.levels[step[1] - 1]
                        draw.box("Metal1", x - half, y - half, x2 + half, y2 + half, net=net)

    def _draw_vias(self, draw):
        """Metal2 on a track from one Via1 pad to another, where neither Metal1 nor poly found a way."""
        rules = self.rules
        half = max(rules["Mn_a"], rules["V1_a"] + 2 * rules["Vn_c"]) / 2
        end = rules["V1_a"] / 2 + rules["Vn_c1"]
        nets = set()
        for net, lower, upper in self.routed.vias:
            x = self.track_x(lower.track)
            for window in (lower, upper):
                y = self.levels[window.level - 1]
                draw.dbox("Metal1", self.pad_box(window.track, window.level), net=net)
                draw.box("Via1", x - rules["V1_a"] / 2, y - rules["V1_a"] / 2, x + rules["V1_a"] / 2, y + rules["V1_a"] / 2)
            draw.box("Metal2", x - half, self.levels[lower.level - 1] - end, x + half, self.levels[upper.level - 1] + end)
            nets.add(net)
        for net in sorted(nets - set(self.signal_pins)):
            draw.close_notches(net, rules["M1_b"], NOTCH_PASSES)
            draw.check_clearance(net, rules["M1_b"])

    def _draw_pads(self, draw):
        """A Via1 pad at every window a pin owns whole, then close the notches they leave."""
        space = self.rules["M1_b"]
        self.pads = {}
        for pin in self.signal_pins:
            tree = self.routed.trees[pin]
            windows = [window for window in self.windows if window.nodes <= tree]
            self.pads[pin] = [(self.track_x(w.track), self.levels[w.level - 1]) for w in windows]
            for window in windows:
                draw.dbox("Metal1", self.pad_box(window.track, window.level), net=pin)
            draw.close_notches(pin, space, NOTCH_PASSES)
            draw.check_clearance(pin, space)

    def _draw_pins(self, draw):
        for pin, kind in self.cell_pins.items():
            if kind in ("power", "ground"):
                y = self.template["rails"][pin]
                draw.label(pin, self.width / 2, y)
                continue
            tree = self.routed.trees.get(pin)
            if not tree:
                raise FlowError(f"{self.name}: pin {pin} has no Metal1")
            nodes = sorted(tree, key=lambda node: (node[1], node[0]))
            middle = nodes[len(nodes) // 2]
            draw.label(pin, self.x(middle[0]), self.levels[middle[1] - 1])
        draw.pins()


class Drawing:
    def __init__(self, layout, cell, layers):
        self.layout, self.cell, self.layers = layout, cell, layers
        self.indexes = {}
        self.nets = {}
        self.labels = []

    def index(self, name):
        if name not in self.indexes:
            if name not in self.layers:
                raise FlowError(f"template has no layer {name}")
            self.indexes[name] = self.layout.layer(*self.layers[name])
        return self.indexes[name]

    def box(self, layer, left, bottom, right, top, net=None):
        self.dbox(layer, kdb.DBox(left, bottom, right, top), net)

    def dbox(self, layer, box, net=None):
        if box.width() <= 0 or box.height() <= 0:
            return
        self.cell.shapes(self.index(layer)).insert(box)
        if net:
            self.nets.setdefault(net, []).append(box)

    def label(self, text, x, y):
        self.labels.append((text, x, y))
        self.cell.shapes(self.index("Metal1.text")).insert(kdb.DText(text, kdb.DTrans(x, y)))

    def net_region(self, net):
        """Merged Metal1 of one net, in database units."""
        region = kdb.Region()
        for box in self.nets.get(net, []):
            region.insert(box.to_itype(self.layout.dbu))
        return region.merged()

    def close_notches(self, net, space, passes):
        """Fill every gap under space within one net's Metal1.

        A pad leaves such gaps against its own net's metal, for example the step
        beside a gate contact, and M1.b counts notches. Facing edges are filled
        first, measured by projection so that the fill stays within the step; a
        corner gap left after that is filled from corner to corner.
        """
        dbu = self.layout.dbu
        limit = round(space / dbu)
        for _ in range(passes):
            region = self.net_region(net)
            notches = region.space_check(limit, False, kdb.Metrics.Projection)
            if notches.is_empty():
                notches = region.space_check(limit, False, kdb.Metrics.Euclidian)
            if notches.is_empty():
                return
            for pair in notches.each():
                self.dbox("Metal1", pair.bbox().to_dtype(dbu), net=net)
        raise FlowError(f"{self.cell.name}: notches in the Metal1 of {net} remain after {passes} passes")

    def check_clearance(self, net, space):
        """Fail where one net's Metal1 touches or comes within space of another net's."""
        dbu = self.layout.dbu
        others = kdb.Region()
        for other in self.nets:
            if other != net:
                others += self.net_region(other)
        mine = self.net_region(net)
        overlap = mine & others
        close = mine.separation_check(others, round(space / dbu), False, kdb.Metrics.Euclidian)
        if not overlap.is_empty() or not close.is_empty():
            where = (overlap.bbox() if not overlap.is_empty() else close.bbox()).to_dtype(dbu)
            raise FlowError(f"{self.cell.name}: Metal1 of {net} comes within {space} um of another net near {where}")

    def pins(self):
        """Metal1.pin over all the Metal1 of each pin net, as the kit's cells draw it."""
        for text, x, y in self.labels:
            self.cell.shapes(self.index("Metal1.pin")).insert(self.net_region(text))

    def merge(self):
        for name, index in self.indexes.items():
            if name in ("Metal1.text",):
                continue
            shapes = self.cell.shapes(index)
            region = kdb.Region(shapes).merged()
            shapes.clear()
            shapes.insert(region)


def poly_regions(shapes, space, dbu, name):
    """Merged poly of each net, with notches under the poly space filled.

    A pad beside a bend of its own net's wire leaves such a notch. The fill
    stays between shapes of one net; a net that then comes within the space
    of another fails.
    """
    regions = {}
    for net, boxes in shapes.items():
        region = kdb.Region([box.to_itype(dbu) for box in boxes]).merged()
        for _ in range(NOTCH_PASSES):
            notches = region.space_check(round(space / dbu), False, kdb.Metrics.Projection)
            if notches.is_empty():
                break
            for pair in notches.each():
                region.insert(pair.bbox())
            region.merge()
        else:
            raise FlowError(f"{name}: notches in the poly of {net} remain after {NOTCH_PASSES} passes")
        regions[net] = region
    for net, region in regions.items():
        others = kdb.Region()
        for other, shape in regions.items():
            if other != net:
                others += shape
        close = region.separation_check(others, round(space / dbu), False, kdb.Metrics.Euclidian)
        if not (region & others).is_empty() or not close.is_empty():
            raise FlowError(f"{name}: poly of {net} comes within {space} um of another net")
    return regions


def _distance(first, second):
    """Euclidean distance between two boxes, zero where they touch or overlap."""
    dx = max(0.0, first.left - second.right, second.left - first.right)
    dy = max(0.0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(dx, dy)


def load_source(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: layout source not found")
    spec = importlib.util.spec_from_file_location(f"layout_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise FlowError(f"{path}: {error}") from None
    for name in ("PMOS", "NMOS"):
        if not hasattr(module, name):
            raise FlowError(f"{path}: no {name} row")
    return module


def build_cell(name, template, out_dir=BUILD / "gds", devices_dir=BUILD / "devices", cells_dir=CELLS):
    cells = read_cells(Path(cells_dir) / "cells.toml")
    if name not in cells:
        raise FlowError(f"cells.toml: no cell {name}")
    source = load_source(Path(cells_dir) / name / "layout.py")
    cdl = read_cdl(Path(cells_dir) / name / f"{name}.cdl")
    cell = CellLayout(name, source, template, read_sizing(Path(cells_dir) / "sizing.csv"), cdl,
                      devices_dir, read_rules(template.get("kit")))
    layout = cell.build(cells[name]["pins"])
    out = Path(out_dir) / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"layout: wrote {out} ({cell.sites} sites, {cell.width:.2f} x {cell.height:.2f} um)")
    for pin, pads in cell.pads.items():
        places = ", ".join(f"({x:g}, {y:g})" for x, y in pads)
        print(f"layout: {name} pin {pin} pads at {places}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lean_clock.layout")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--template", type=Path, default=BUILD / "template.json")
    parser.add_argument("--out", type=Path, default=BUILD / "gds")
    parser.add_argument("--devices", type=Path, default=BUILD / "devices")
    args = parser.parse_args(argv)
    try:
        template = load_template(args.template)
        names = args.cells or list(read_cells())
        for name in names:
            build_cell(name, template, args.out, args.devices)
    except FlowError as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
