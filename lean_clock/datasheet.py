"""One-page cell datasheets."""

import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.lay as klay

from lean_clock import BUILD, ROOT, FlowError
from lean_clock.bench import HOT, corner_name
from lean_clock.cells import CELLS, pin_pairs, read_cells
from lean_clock.characterise import kit_axes
from lean_clock.clock_charge import PERIOD, SLEW_INDEX
from lean_clock.min_clock import CLEAR, PRESET, SHORTEST, rate_mhz
from lean_clock.retention import HOLD
from lean_clock.template import SOURCES, LefFile, kit_root
from lean_clock.verilog import CONSTRAINT_POINT, DELAY_POINT, cell_figures, read_library, timing

GENERATOR = "python -m lean_clock.datasheet"
OUT = ROOT / "reports" / "datasheets"
SIGNOFF_CONFIG = "signoff/lean_clock.toml"
CORNERS = ("tt", "ss")
SLOW = "ss"
STORAGE = ("dynamic", "static")
IMAGE_WIDTH = 800
IMAGE_MARGIN = 0.04
# the cells' pin labels carry no size; in the vector font at 0.3 um they can be read at 800 px
LABEL_SIZE = 0.3
LABEL_FONT = 1
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"([A-Za-z_]\w*)\s*=\s*(.*?)\s*")
FAILED = re.compile(r"\w+: FAILED .*")

# what a Liberty table axis varies, and on which pin
AXES = {
    "input_net_transition": ("related", "slew"),
    "related_pin_transition": ("related", "slew"),
    "constrained_pin_transition": ("owner", "slew"),
    "total_output_net_capacitance": ("owner", "load"),
}

EDGES = {"rise": "rising", "fall": "falling"}
# the pulse width entry that cell_figures reads, at the fastest clock slew
PULSE_POINT = (0,)

# keys of the Runs table
RUN_LIB, RUN_SIGNOFF, RUN_LEF, RUN_GDS, RUN_ETSPC, RUN_GIT = "lib", "signoff", "lef", "gds", "etspc", "git"
COMMIT_ROW = f"| {RUN_GIT} |"


@dataclass(frozen=True)
class Sources:
    """Where a datasheet reads its figures; the defaults are the project's own."""

    cells: Path = CELLS / "cells.toml"
    lib: Path = ROOT / "lib"
    lef: Path = ROOT / "lef"
    gds: Path = BUILD / "gds"
    etspc: Path = BUILD / "etspc"
    signoff: Path = BUILD / "signoff" / "lean_clock"
    kit: Path | None = None

    def kit_root(self):
        return Path(self.kit) if self.kit else kit_root()

    def liberty(self, corner):
        return Path(self.lib) / f"lean_clock_{corner}.lib"

    def bench_log(self, bench, corner):
        return Path(self.signoff) / "spec" / bench / corner / "command.log"


@dataclass
class Row:
    """One figure of a table, at each corner that has it."""

    label: str
    values: dict
    unit: str
    run: str
    at: str = ""
    digits: int = 4


def shown(path):
    """A path as the page names it, from the project root where it lies below it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def plain(value):
    """A condition or setting as it is usually written (18.6, 2507.4, 2)."""
    return f"{value:.6g}"


def show(value, digits=4):
    """A figure with about this many significant digits, never in exponent form."""
    if value == 0:
        return "0"
    places = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    return f"{value:.{places}f}"


def finite(value, where):
    if not math.isfinite(value):
        raise FlowError(f"{where} is {value}, not a finite number")
    return value


def positive(value, where):
    if not finite(value, where) > 0:
        raise FlowError(f"{where} is {value:g}, expected a positive number")
    return value


# Bench logs

class BenchLog:
    """The figures that one bench printed at one corner of the sign-off run."""

    def __init__(self, path, bench):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except FileNotFoundError:
            raise FlowError(f"{self.path}: {bench} log not found; run signoff run {SIGNOFF_CONFIG}") from None
        except (OSError, UnicodeDecodeError) as error:
            raise FlowError(f"{self.path}: cannot read the {bench} log: {error}") from None
        self.lines, self.failures = {}, []
        for number, line in enumerate(text.splitlines(), start=1):
            if line.startswith(f"{bench}:"):
                if FAILED.fullmatch(line):
                    self.failures.append(line.removeprefix(f"{bench}: "))
                continue
            match = FIGURE_LINE.fullmatch(line)
            if match:
                self.lines.setdefault(match.group(1), []).append((number, match.group(2)))

    def __getitem__(self, name):
        if name not in self.lines:
            said = f"; the bench says {self.failures[-1]}" if self.failures else ""
            raise FlowError(f"{self.path}: no figure {name}{said}")

        # every line of the figure must read, and give one value
        values = {}
        for number, text in self.lines[name]:
            where = f"{self.path} line {number}: figure {name}"
            if not NUMBER.fullmatch(text):
                raise FlowError(f"{where}: cannot read '{text}'")
            values.setdefault(finite(float(text), where), number)
        if len(values) > 1:
            found = " and ".join(f"{value:g} (line {number})" for value, number in values.items())
            raise FlowError(f"{self.path}: figure {name} is given twice, as {found}")
        return next(iter(values))

    def greatest(self, name, parts):
        """A figure that the bench states as the greatest of others, checked against them."""
        value = self[name]
        largest = max(self[part] for part in parts)
        if value != largest:
            raise FlowError(f"{self.path}: figure {name} is {value:g}, but the greatest of "
                            f"{', '.join(parts)} is {largest:g}")
        return value


def bench_logs(sources, bench, corners):
    return {corner: BenchLog(sources.bench_log(bench, corner), bench) for corner in corners}


def signoff_verdict(sources):
    path = Path(sources.signoff) / "report.json"
    try:
        verdict = json.loads(path.read_text()).get("verdict")
    except FileNotFoundError:
        raise FlowError(f"{path}: sign-off report not found; run signoff run {SIGNOFF_CONFIG}") from None
    except (OSError, ValueError, AttributeError) as error:
        raise FlowError(f"{path}: cannot read the sign-off report: {error}") from None
    if not isinstance(verdict, str) or not verdict:
        raise FlowError(f"{path}: no verdict")
    return f"SIGNOFF {verdict}"


# Liberty

class Liberty:
    """One corner's Liberty, with the units and conditions the page states."""

    def __init__(self, path, corner):
        self.path, self.corner = Path(path), corner
        self.library = read_library(path)
        if str(self.library["time_unit"]).strip('"') != "1ns":
            raise self.fail(f"time_unit is {self.library['time_unit']}, expected 1ns")
        if [str(part).lower() for part in self.library["capacitive_load_unit"] or []] != ["1", "pf"]:
            raise self.fail(f"capacitive_load_unit is {self.library['capacitive_load_unit']}, expected (1,pf)")
        self.voltage = self.number(self.library, "nom_voltage", "library")
        self.temperature = self.number(self.library, "nom_temperature", "library")
        self.templates = {str(group.args[0]): group for group in self.library.get_groups("lu_table_template")}
        self.cells = {str(group.args[0]): group for group in self.library.get_groups("cell")}

        # thresholds of the slews and delays
        levels = {}
        for name in ("slew_lower_threshold_pct", "slew_upper_threshold_pct", "input_threshold_pct"):
            found = {self.number(self.library, f"{name}_{edge}", "library") for edge in ("rise", "fall")}
            if len(found) != 1:
                raise self.fail(f"{name}_rise and {name}_fall differ")
            levels[name] = found.pop()
        self.slew_levels = (levels["slew_lower_threshold_pct"], levels["slew_upper_threshold_pct"])
        self.delay_level = levels["input_threshold_pct"]

    def fail(self, text):
        return FlowError(f"{self.path}: {text}")

    def number(self, group, name, where):
        value = group[name]
        try:
            value = float(value)
        except (TypeError, ValueError):
            text = f"{where} has no {name}" if value is None else f"{where}: cannot read {name} '{value}'"
            raise self.fail(text) from None
        if not math.isfinite(value):
            raise self.fail(f"{where}: {name} is {value}, not a finite number")
        return value

    @property
    def words(self):
        return f"{self.corner}, {self.voltage:.2f} V, {self.temperature:g} C"

    def cell(self, name):
        if name not in self.cells:
            raise self.fail(f"no cell {name}")
        return self.cells[name]

    def pins(self, name):
        return {str(group.args[0]): group for group in self.cell(name).get_groups("pin")}

    def condition(self, owner, arc, table, point, where):
        """The slews and load of one table entry, as the page states them."""
        group = arc.get_groups(table)[0]
        template = self.templates.get(str(group.args[0]))
        if template is None:
            raise self.fail(f"{where}: {table} uses template {group.args[0]}, which the library does not define")
        related = str(arc["related_pin"]).strip('"')
        parts = []
        for axis, position in enumerate(point, start=1):
            variable = str(template[f"variable_{axis}"])
            if variable not in AXES:
                raise self.fail(f"{where}: {table} varies {variable}, which this page cannot state")
            source = group if group[f"index_{axis}"] is not None else template
            try:
                value = float(source.get_array(f"index_{axis}").reshape(-1)[position])
            except (AttributeError, IndexError, TypeError, ValueError):
                raise self.fail(f"{where}: {table} has no index_{axis} entry {position}") from None
            side, kind = AXES[variable]
            pin = related if side == "related" else owner
            finite(value, f"{self.path}: {where}: {table} index_{axis}")
            parts.append(f"{pin} slew {plain(value * 1e3)} ps" if kind == "slew" else f"load {plain(value * 1e3)} fF")
        return ", ".join(parts)


def check_function(liberty, name, pairs):
    """The Liberty's flip-flops must take each D on the rising CLK edge, as the page says."""
    cell = liberty.cell(name)
    states = {}
    for group in cell.get_groups("ff"):
        clock, data = (str(group[key]).strip('"') for key in ("clocked_on", "next_state"))
        states[str(group.args[0])] = (clock, data)
    pins = liberty.pins(name)
    for data, output in pairs:
        if output not in pins:
            raise liberty.fail(f"{name} has no pin {output}")
        state = str(pins[output]["function"]).strip('"')
        if states.get(state) != ("CLK", data):
            raise liberty.fail(f"{name} {output} is {state}, which is not {data} clocked on the rising edge of CLK")


def pin_loads(liberty, name, cell_pins):
    """{pin: (low, high)}, the rise and fall capacitance of an input or the load range of an output, in fF."""
    groups = liberty.pins(name)
    found = {}
    for pin, kind in cell_pins.items():
        if kind not in ("input", "output"):
            continue
        if pin not in groups:
            raise liberty.fail(f"{name} has no pin {pin}")
        direction = str(groups[pin]["direction"]).strip('"')
        if direction != kind:
            raise liberty.fail(f"{name} {pin} is an {direction}, but cells.toml lists it as an {kind}")
        names = ("rise_capacitance", "fall_capacitance") if kind == "input" else ("min_capacitance", "max_capacitance")
        found[pin] = tuple(liberty.number(groups[pin], attribute, f"{name} {pin}") * 1e3 for attribute in names)
        for attribute, value in zip(names, found[pin]):
            if value < 0 or (kind == "input" and value == 0):
                raise liberty.fail(f"{name} {pin} {attribute} is {value / 1e3:g} pF")
    return found


def corner_timing(liberty, name, pins):
    """[(key, label, value in ps, conditions)] of one corner, in the page's order."""
    try:
        delays, checks, widths = cell_figures(liberty.library, name, pins)
    except FlowError as error:
        raise liberty.fail(str(error)) from None
    groups = liberty.pins(name)
    found = []

    # clock to Q
    for data, output in pin_pairs(pins):
        arc = timing(groups[output], "rising_edge", f"{liberty.path}: {name} {output}")
        for table, edge, value in zip(("cell_rise", "cell_fall"), ("rising", "falling"), delays[output]):
            where = f"{name} {output} {table}"
            at = liberty.condition(output, arc, table, DELAY_POINT, where)
            found.append((f"{output} {table}", f"clock to {output}, {output} {edge}", value, at))

    # setup and hold
    for data, _ in pin_pairs(pins):
        setup_rise, hold_rise, setup_fall, hold_fall = checks[data]
        arcs = {kind: timing(groups[data], f"{kind}_rising", f"{liberty.path}: {name} {data}")
                for kind in ("setup", "hold")}
        for kind, edge, value in (("setup", "rise", setup_rise), ("setup", "fall", setup_fall),
                                  ("hold", "rise", hold_rise), ("hold", "fall", hold_fall)):
            table = f"{edge}_constraint"
            at = liberty.condition(data, arcs[kind], table, CONSTRAINT_POINT, f"{name} {data} {kind} {table}")
            found.append((f"{data} {kind} {edge}", f"{kind}, {data} {EDGES[edge]}", value, at))

    # pulse widths and the clock slew limit
    arc = timing(groups["CLK"], "min_pulse_width", f"{liberty.path}: {name} CLK")
    for table, phase, value in zip(("rise_constraint", "fall_constraint"), ("high", "low"), widths):
        at = liberty.condition("CLK", arc, table, PULSE_POINT, f"{name} CLK min_pulse_width {table}")
        found.append((f"CLK {phase}", f"minimum pulse width, CLK {phase}", value, at))
    limit = liberty.number(groups["CLK"], "max_transition", f"{name} CLK")
    lower, upper = liberty.slew_levels
    found.append(("CLK max_transition", "maximum CLK slew (max_transition)", limit,
                  f"{plain(lower)} to {plain(upper)}% of VDD"))

    for key, _, value, _ in found:
        finite(value, f"{liberty.path}: {name} {key}")
    return [(key, label, value * 1e3, at) for key, label, value, at in found]


# LEF and layout

def read_lef(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: LEF not found")
    return LefFile(path)


@lru_cache(maxsize=None)
def site_size(kit, site):
    """(width, height) in um of a site of the kit's LEF."""
    for key in ("tech_lef", "cell_lef"):
        lef = read_lef(Path(kit) / SOURCES[key])
        found = lef.root.children("SITE", site)
        if found:
            return lef.size(lef.single(found[0], "SIZE"))
    raise FlowError(f"{Path(kit) / SOURCES['cell_lef']}: no SITE {site}")


def cell_size(path, name, kit):
    """Width, height and area of a cell's LEF, with its site and how many sites and rows it covers."""
    lef = read_lef(path)
    macros = lef.root.children("MACRO", name)
    if len(macros) != 1:
        raise FlowError(f"{path}: {len(macros)} MACRO {name}, expected one")
    width, height = lef.size(lef.single(macros[0], "SIZE"))
    site = lef.words(lef.single(macros[0], "SITE"), 1)[0]
    site_width, site_height = site_size(Path(kit), site)
    sites, rows = width / site_width, height / site_height
    if width <= 0 or height <= 0 or sites != sites.to_integral_value() or rows != rows.to_integral_value():
        raise FlowError(f"{path}: {name} is {width} by {height} um, not whole {site} sites of "
                        f"{site_width} by {site_height} um")
    return {"width": width, "height": height, "area": width * height, "site": site,
            "site_width": site_width, "site_height": site_height, "sites": int(sites), "rows": int(rows)}


def layer_properties(kit):
    """The kit's KLayout layer properties, or None where the kit has none."""
    named = Path(kit) / SOURCES["layer_properties"]
    if named.is_file():
        return named
    found = sorted(named.parent.glob("*.lyp"))
    if len(found) > 1:
        raise FlowError(f"{named.parent}: {len(found)} layer properties files "
                        f"({', '.join(path.name for path in found)})")
    return found[0] if found else None


def render_layout(gds, png, name, layers=None, width=IMAGE_WIDTH):
    """Draw a cell's GDS to a PNG of this width; the same GDS gives the same bytes."""
    gds = Path(gds)
    if not gds.is_file():
        raise FlowError(f"{gds}: layout not found")
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", str(LABEL_SIZE))
    view.set_config("text-font", str(LABEL_FONT))
    try:
        index = view.load_layout(str(gds), True)
        if layers:
            view.load_layer_props(str(layers))
    except RuntimeError as error:
        raise FlowError(f"{gds}: cannot draw: {error}") from None
    view.max_hier()
    layout = view.cellview(index).layout()
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise FlowError(f"{gds}: top cells {', '.join(tops) or 'none'}, expected {name}")
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise FlowError(f"{gds}: {name} is empty")

    # frame the cell with a small margin, the height following the width
    margin = IMAGE_MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    try:
        view.save_image_with_options(str(png), width, height, 0, 2, 0, box, False)
    except RuntimeError as error:
        raise FlowError(f"{png}: cannot write the picture of {gds}: {error}") from None
    return png


def etspc_verdict(path):
    """The verdict line of an E-TSPC rule report and the lines that follow it."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines()]
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: cannot read the rule report: {error}") from None
    found = [number for number, line in enumerate(lines) if line.startswith("verdict:")]
    if len(found) != 1:
        raise FlowError(f"{path}: {len(found)} verdict lines, expected one")
    return [line for line in lines[found[0]:] if line]


def git_commit(root=ROOT):
    """The short commit, and whether the tree holds uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise FlowError(f"{root}: cannot read the git commit: {error}") from None
    return f"{commit} with uncommitted changes" if status else commit


# The page

@dataclass
class Sheet:
    name: str
    entry: dict
    pairs: list
    liberties: dict
    gds: Path
    layers: Path | None
    loads: dict = field(default_factory=dict)
    timing: list = field(default_factory=list)
    size: dict = field(default_factory=dict)
    clock_slew: float = 0.0
    power: list = field(default_factory=list)
    clock_rate: tuple = ()
    together: dict = field(default_factory=dict)
    retention: list = field(default_factory=list)
    etspc: list | None = None
    runs: list = field(default_factory=list)

    @property
    def dynamic(self):
        return self.entry["storage"] == "dynamic"


def describe(name, entry):
    """The data pairs of a cells.toml entry, once its function can be stated."""
    for key in ("circuit", "storage", "bits"):
        if key not in entry:
            raise FlowError(f"cells.toml: {name} has no {key}")
    if entry["storage"] not in STORAGE:
        raise FlowError(f"cells.toml: {name} storage is '{entry['storage']}', expected dynamic or static")
    pins = entry["pins"]
    if pins.get("CLK") != "input":
        raise FlowError(f"cells.toml: {name} has no input CLK")
    pairs = pin_pairs(pins)
    if entry["bits"] != len(pairs):
        raise FlowError(f"cells.toml: {name} has {entry['bits']} bits but {len(pairs)} data inputs")
    paired = {"CLK"} | {pin for pair in pairs for pin in pair}
    for pin, kind in pins.items():
        if kind not in ("power", "ground") and pin not in paired:
            raise FlowError(f"cells.toml: {name} pin {pin} is neither CLK, a rail nor a data input or output")
    return pairs


def corner_rows(logs, label, figure, unit, check=finite, digits=4):
    return Row(label, {corner: check(log[figure], f"{log.path}: {figure}") for corner, log in logs.items()},
               unit, RUN_SIGNOFF, digits=digits)


def collect(name, entry, sources, commit):
    """Every figure of one cell's page, read and checked; commit names the tree."""
    pairs = describe(name, entry)
    kit = sources.kit_root()
    liberties = {corner: Liberty(sources.liberty(corner), corner) for corner in CORNERS}
    sheet = Sheet(name, entry, pairs, liberties, Path(sources.gds) / f"{name}.gds", layer_properties(kit))
    levels = {(liberty.slew_levels, liberty.delay_level) for liberty in liberties.values()}
    if len(levels) != 1:
        raise FlowError(f"{' and '.join(shown(item.path) for item in liberties.values())}: "
                        f"slew and delay thresholds differ")

    # pins and timing
    per_corner = []
    for liberty in liberties.values():
        check_function(liberty, name, pairs)
        sheet.loads[liberty.corner] = pin_loads(liberty, name, entry["pins"])
        per_corner.append(corner_timing(liberty, name, entry["pins"]))
    for rows in zip(*per_corner, strict=True):
        if len({row[0] for row in rows}) != 1:
            raise FlowError(f"the Liberty corners list {' and '.join(row[0] for row in rows)} in one place")
        conditions = [row[3] for row in rows]
        at = conditions[0] if len(set(conditions)) == 1 else "; ".join(
            f"{corner}: {condition}" for corner, condition in zip(CORNERS, conditions))
        # the clock slew limit keeps its last digit, as a limit should
        digits = 5 if rows[0][0] == "CLK max_transition" else 4
        sheet.timing.append(Row(rows[0][1], {corner: row[2] for corner, row in zip(CORNERS, rows)}, "ps",
                                RUN_LIB, at, digits))

    # size
    lef = Path(sources.lef) / f"{name}.lef"
    sheet.size = cell_size(lef, name, kit)

    # clock power
    logs = bench_logs(sources, "clock_charge", CORNERS)
    sheet.clock_slew = kit_axes(kit)[0][SLEW_INDEX]
    data = "D" if len(pairs) == 1 else "every D"
    for level in (0, 1):
        sheet.power.append(corner_rows(logs, f"energy per cycle, {data} held at {level}",
                                       f"{name}_energy_d{level}_fj", "fJ", positive))
    for edge in ("rise", "fall"):
        sheet.power.append(corner_rows(logs, f"CLK capacitance, {EDGES[edge]} edge", f"{name}_{edge}_ff", "fF",
                                       positive))
    parts = [f"{name}_{edge}_error_pct" for edge in ("rise", "fall")]
    sheet.power.append(Row("difference from the Liberty CLK capacitance, larger edge",
                           {corner: log.greatest(f"{name}_error_pct", parts) for corner, log in logs.items()},
                           "%", RUN_SIGNOFF))

    # captures with the limits together, then clock rate or retention
    for corner, log in bench_logs(sources, "min_clock", CORNERS).items():
        lost = log[f"{name}_lost_cases"]
        if lost < 0 or lost != int(lost):
            raise FlowError(f"{log.path}: figure {name}_lost_cases is {lost:g}, not a count")
        sheet.together[corner] = int(lost)
    if sheet.dynamic:
        log = BenchLog(sources.bench_log("min_clock", SLOW), "min_clock")
        parts = [f"{name}_{SLOW}_mhz", f"{name}_{SLOW}_clear_mhz", f"{name}_{corner_name(*HOT)}_mhz"]
        for part in parts:
            positive(log[part], f"{log.path}: {part}")
        # a rate from a case lost through the shortest phase is no rate; with D clear one must be found
        if log[parts[2]] >= rate_mhz(SHORTEST):
            raise FlowError(f"{log.path}: {name} loses its state with D clear of the edge through the shortest phase "
                            f"at {corner_name(*HOT)}, so no clock rate can be advised")
        if log[parts[0]] >= rate_mhz(SHORTEST) and not sheet.together[SLOW]:
            raise FlowError(f"{log.path}: figure {parts[0]} is the rate of the shortest phase, but no capture is "
                            f"lost with the limits together")
        sheet.clock_rate = (*(log[part] for part in parts), log.greatest(f"{name}_mhz", parts))
    else:
        logs = bench_logs(sources, "retention", CORNERS)
        output = "Q" if len(pairs) == 1 else "every Q"
        parts = []
        for value in (0, 1):
            for phase in ("high", "low"):
                parts.append(f"{name}_q{value}_{phase}_pct")
                sheet.retention.append(corner_rows(logs, f"{output} at {value}, clock held {phase}", parts[-1],
                                                   "% of VDD", digits=3))
        sheet.retention.append(Row("largest of the four", {corner: log.greatest(f"{name}_droop_pct", parts)
                                                           for corner, log in logs.items()},
                                   "% of VDD", RUN_SIGNOFF, digits=3))

    # E-TSPC rules
    report = Path(sources.etspc) / f"{name}.txt"
    if sheet.dynamic and report.is_file():
        sheet.etspc = etspc_verdict(report)

    # runs
    sheet.runs = [
        (RUN_LIB, ", ".join(shown(liberty.path) for liberty in liberties.values()),
         "characterisation by `make library`"),
        (RUN_SIGNOFF, shown(Path(sources.signoff) / "spec"),
         f"`signoff run {SIGNOFF_CONFIG}`, verdict `{signoff_verdict(sources)}`"),
        (RUN_LEF, shown(lef), "`make layouts` (python -m lean_clock.abstract)"),
        (RUN_GDS, shown(sheet.gds), "`make layouts` (python -m lean_clock.layout)"),
    ]
    if sheet.etspc is not None:
        sheet.runs.append((RUN_ETSPC, shown(report), "`make layouts` (python -m lean_clock.etspc)"))
    sheet.runs.append((RUN_GIT, f"commit {commit}", "`git rev-parse --short HEAD`"))
    return sheet


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def corner_table(rows):
    return table(["figure", *CORNERS, "unit", "run"],
                 [[row.label, *(show(row.values[corner], row.digits) for corner in CORNERS), row.unit, row.run]
                  for row in rows])


def function_sentence(name, entry, pairs):
    start = f"{name} is a"
    if len(pairs) > 1:
        start += f" {len(pairs)}-bit"
    start += f" rising-edge D flip-flop with {entry['storage']} storage ({entry['circuit']})"
    if len(pairs) == 1:
        data, output = pairs[0]
        return f"{start} whose output is {output} = {data} sampled at the rising edge of CLK."
    bits = [data.removeprefix("D") for data, _ in pairs]
    return (f"{start} whose outputs are Qk = Dk sampled at the rising edge of CLK, for k = {', '.join(bits[:-1])} "
            f"and {bits[-1]}.")


def pin_function(pin, pairs):
    for data, output in pairs:
        bit = f" of bit {data.removeprefix('D')}" if len(pairs) > 1 else ""
        if pin == data:
            return f"data{bit}"
        if pin == output:
            return f"output{bit}, {data} at the last rising CLK edge"
    return "clock, active on its rising edge"


def markdown(sheet):
    name, entry, size = sheet.name, sheet.entry, sheet.size
    slow = sheet.liberties[SLOW]
    first = next(iter(sheet.liberties.values()))
    corners = " and ".join(f"{liberty.corner} ({liberty.voltage:.2f} V, {liberty.temperature:g} C)"
                           for liberty in sheet.liberties.values())
    lines = [f"# {name}", "",
             f"Generated by `{GENERATOR} {name}` from the runs listed under Runs; do not edit it by hand.", "",
             function_sentence(name, entry, sheet.pairs), ""]
    if sheet.dynamic:
        lines += ["The state is held as charge on internal nodes, so you must keep the clock running at the "
                  "minimum rate given below and every clock edge within the CLK maximum slew. "
                  f"Figures are given at {corners}.", ""]
    else:
        lines += [f"The state is held by feedback, so you may stop the clock in either phase. Figures are given at "
                  f"{corners}.", ""]

    # pins
    rows = []
    for pin, kind in entry["pins"].items():
        if kind not in ("input", "output"):
            continue
        loads = [sheet.loads[corner][pin] for corner in CORNERS]
        if kind == "input":
            cells = [f"{show(low, 3)} / {show(high, 3)}" for low, high in loads]
        else:
            cells = [f"load {plain(low)} to {plain(high)}" for low, high in loads]
        rows.append([pin, kind, pin_function(pin, sheet.pairs), *cells, RUN_LIB])
    rails = [pin for pin, kind in entry["pins"].items() if kind in ("power", "ground")]
    lines += ["## Pins", "", *table(["pin", "direction", "function", *(f"{corner} (fF)" for corner in CORNERS),
                                     "run"], rows), "",
              "An input shows its capacitance for a rising and a falling edge, an output the range of loads that "
              f"the Liberty tables cover. {' and '.join(rails)} connect to the rails of the row, as in the kit's "
              f"cells.", ""]

    # layout
    colours = f"the kit's layer colours ({sheet.layers.name})" if sheet.layers else "KLayout's default colours"
    lines += ["## Layout", "", f"![Layout of {name}]({name}.png)", "",
              f"The picture is drawn from {shown(sheet.gds)} with {colours}.", "",
              *table(["figure", "value", "unit", "run"], [
                  ["width x height", f"{size['width']} x {size['height']}", "um", RUN_LEF],
                  ["area", f"{size['area']}", "um²", RUN_LEF],
                  [f"width in {size['site']} sites", size["sites"], "sites", RUN_LEF],
                  ["height in rows", size["rows"], "rows", RUN_LEF]]),
              "", f"A {size['site']} site of the kit is {size['site_width']} um wide and {size['site_height']} um "
                  f"high.", ""]

    # timing
    lower, upper = first.slew_levels
    lines += ["## Timing", "",
              f"Delays are measured at {plain(first.delay_level)}% of VDD and slews from {plain(lower)} to "
              f"{plain(upper)}% of VDD. Each figure is one entry of a Liberty table, at the slews and load given "
              f"beside it. You can read any other point from the Liberty.", "",
              *table(["figure", *CORNERS, "unit", "at", "run"],
                     [[row.label, *(show(row.values[corner], row.digits) for corner in CORNERS), row.unit, row.at,
                       row.run] for row in sheet.timing]), ""]
    if sheet.dynamic:
        lines += ["For this dynamic cell the CLK max_transition is a hard limit, because a slower clock edge can "
                  "lose the stored state. Keep every clock edge within it.", ""]
    else:
        lines += ["For this static cell the CLK max_transition is the end of the characterised tables.", ""]

    # clock power
    lines += ["## Clock power", "",
              f"The clock_charge bench clocks the cell at a {plain(PERIOD * 1e9)} ns period with a CLK slew of "
              f"{plain(sheet.clock_slew * 1e12)} ps, holding every D at 0 and then at 1. The energy of a cycle is "
              f"the supply energy plus the energy that the clock source delivers on the rising edge. The CLK "
              f"capacitance is the charge of each clock edge over VDD, the mean of the two D values.", "",
              *corner_table(sheet.power), ""]

    # limits together
    lost = sum(sheet.together.values())
    counts = " and ".join(f"{count} at {corner}" for corner, count in sheet.together.items())
    lines += ["## Limits together", "",
              "The min_clock bench tries every point of the constraint grid with D arriving at the published setup "
              "limit, with D leaving at the published hold limit, and with D as a pulse from the one to the other, "
              "for a 0 and a 1, with the clock phases before and after the capture edge at their minimum widths "
              "and then one of the phases after it stretched. A capture is lost when Q leaves its band within "
              f"half the time for which the cell holds the same state with D clear. Captures lost (run {RUN_SIGNOFF}): "
              f"{counts}.", ""]
    if lost:
        lines += ["Do not rely on the setup, hold and pulse width limits together: a block that meets each of "
                  "them can still store a wrong value in this cell.", ""]

    # clock rate or retention
    if sheet.dynamic:
        own, clear, hot, lowest = sheet.clock_rate
        process, vdd, temperature = HOT
        gap = plain(CLEAR * 1e9)
        nominal = "for nominal transistors, with no margin for local mismatch"
        if lost:
            advice = (f"The published limits do not hold together (see above), so with D {gap} ns clear of the clock "
                      f"edge, run the clock at {show(max(clear, hot), 3)} MHz or faster, {nominal}.")
        else:
            advice = (f"The stored charge leaks away while the clock stands still, so run the clock at "
                      f"{show(lowest, 3)} MHz or faster, and let no phase last longer than "
                      f"{show(1e3 / (2 * lowest))} ns, {nominal}.")
        limited = f"none: a stored value is lost through a {plain(SHORTEST * 1e9)} ns phase" \
            if own >= rate_mhz(SHORTEST) else show(own, 3)
        lines += ["## Minimum clock rate", "", advice, "",
                  f"The min_clock bench captures a value after CLK has stood low for {plain(PRESET * 1e9)} ns plus "
                  "the data arrival, then stretches one clock phase at a time, with the other at its minimum pulse "
                  "width, and finds the longest phase through which the cell keeps a 0 and a 1. A shorter low "
                  "phase before the capture edge keeps the state for less time. The rate is that of a clock with "
                  "even phases of that length. The retention bench does not apply to a dynamic cell.", "",
                  *table(["condition", "lowest clock rate", "unit", "run"], [
                      [f"{slow.corner}, {slow.voltage:.2f} V, {slow.temperature:g} C, D at the setup limit or at "
                       f"the hold limit of the fastest slews of {shown(slow.path)}, one at a time", limited, "MHz",
                       RUN_SIGNOFF],
                      [f"{slow.corner}, {slow.voltage:.2f} V, {slow.temperature:g} C, D {gap} ns clear of the "
                       f"clock edge", show(clear, 3), "MHz", RUN_SIGNOFF],
                      [f"{process} models, {vdd:.2f} V, {temperature:g} C, D {gap} ns clear of the clock edge",
                       show(hot, 3), "MHz", RUN_SIGNOFF],
                      [f"lowest safe rate with D clear of the clock edge, the higher of the two, {nominal}",
                       show(max(clear, hot), 3), "MHz", RUN_SIGNOFF] if lost else
                      [f"lowest safe rate, the highest of the three, {nominal}", show(lowest, 3), "MHz",
                       RUN_SIGNOFF]]), ""]
    else:
        hold = plain(HOLD * 1e3)
        lines += ["## Retention", "",
                  f"The retention bench captures a value, moves D to the other value and holds the clock {hold} ms "
                  f"high and then {hold} ms low. The table gives the largest movement of Q from its rail in each "
                  f"hold. A static cell has no minimum clock rate, so the min_clock bench does not apply.", "",
                  *corner_table(sheet.retention), ""]

    # E-TSPC rules
    if sheet.dynamic:
        lines += ["## E-TSPC rules", ""]
        if sheet.etspc is None:
            lines += ["No E-TSPC rule report was found for this cell. `python -m lean_clock.etspc` writes one.", ""]
        else:
            lines += [f"The E-TSPC rule check of the cell's block graph ({RUN_ETSPC}) reports:", "", "```",
                      *sheet.etspc, "```", ""]

    # runs
    lines += ["## Runs", "", "The run column of each table above is a key into this one.", "",
              *table(["run", "source", "made by"], [list(run) for run in sheet.runs])]
    return "\n".join(lines) + "\n"


# Command line

def library_cells(sources):
    """Every cell of cells.toml that a Liberty of the library holds."""
    cells = read_cells(sources.cells)
    held = set()
    for corner in CORNERS:
        path = sources.liberty(corner)
        if path.is_file():
            held |= set(Liberty(path, corner).cells)
    if not held:
        raise FlowError(f"{sources.lib}: no Liberty of {', '.join(CORNERS)} holds a cell; run make library")
    return [name for name in cells if name in held]


def write_sheet(name, sources=Sources(), out=OUT, commit=None):
    """Write NAME.md and NAME.png; a cell that fails leaves neither behind.

    The tree is read before any page goes, because the old page and picture,
    deleted or rewritten, would themselves show as uncommitted changes.
    """
    cells = read_cells(sources.cells)
    if name not in cells:
        raise FlowError(f"{sources.cells}: no cell {name}")
    out = Path(out)
    page, picture = out / f"{name}.md", out / f"{name}.png"
    commit = commit or git_commit()
    page.unlink(missing_ok=True)
    picture.unlink(missing_ok=True)
    sheet = collect(name, cells[name], sources, commit)
    text = markdown(sheet)
    render_layout(sheet.gds, picture, name, sheet.layers)
    page.write_text(text)
    return page, picture


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write a one-page datasheet of each cell.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="default every cell of cells.toml with a Liberty")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the pages (default reports/datasheets)")
    parser.add_argument("--kit", type=Path, help="kit root (default $PDK_ROOT/ihp-sg13g2)")
    defaults = Sources()
    parser.add_argument("--cell-list", type=Path, default=defaults.cells, help="default cells/cells.toml")
    for name, text in (("lib", "Liberty folder (default lib)"), ("lef", "LEF folder (default lef)"),
                       ("gds", "GDS folder (default build/gds)"), ("etspc", "rule reports (default build/etspc)"),
                       ("signoff", "sign-off run (default build/signoff/lean_clock)")):
        parser.add_argument(f"--{name}", type=Path, default=getattr(defaults, name), help=text)
    args = parser.parse_args(argv)
    sources = Sources(args.cell_list, args.lib, args.lef, args.gds, args.etspc, args.signoff, args.kit)
    try:
        names = args.cells or library_cells(sources)
        commit = git_commit()
    except FlowError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    failed = False
    for name in names:
        try:
            page, picture = write_sheet(name, sources, args.out, commit)
        except FlowError as error:
            print(f"datasheet: error: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"datasheet: wrote {page} and {picture}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
