"""Level of Q when D leaves at the published hold limit."""

import math
import sys
import time
from dataclasses import dataclass

from lean_clock.bench import BenchError, cell_pins, command, figure, open_rig, pool_map, run, say, worst
from lean_clock.cells import pin_pairs
from lean_clock.characterise import CONSTRAINT_STEP, HOLD_FINE_STEP, kit_axes, stored_hold_movement
from lean_clock.template import kit_root
from lean_clock.verilog import read_library

BENCH = "hold_level"
NS = 1e-9
AXES = ("constrained_pin_transition", "related_pin_transition")
POINTS = 3
# Liberty names a hold by the edge of D: a rising D takes a stored 0 away, a falling D a stored 1
TABLES = {0: "rise_constraint", 1: "fall_constraint"}


@dataclass(frozen=True)
class Point:
    """One capture: the stored value, the clock slew and (pin, data slew, offset) of each data pin, in s."""
    value: int
    clock_slew: float
    moves: tuple


# published hold tables

def number(text, where):
    try:
        value = float(str(text).strip('"'))
    except ValueError:
        raise BenchError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{text}' is not a number")
    return value


def one_attribute(group, name, where):
    found = group.get_attributes(name)
    if len(found) > 1:
        raise BenchError(f"{where}: {len(found)} {name} attributes, expected one")
    return found[0] if found else None


def array(group, name, where):
    try:
        return group.get_array(name)
    except (ValueError, TypeError, AttributeError) as error:
        raise BenchError(f"{where}: {name} cannot be read: {error}") from None


def axis(table, template, name, where):
    """An index of a hold table, its own or else its template's, in ns."""
    owner = table if table.get_attributes(name) else template
    if not owner.get_attributes(name):
        raise BenchError(f"{where}: no {name}")
    values = array(owner, name, where).reshape(-1)
    if values.size != POINTS or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{where}: {name} holds {values.size} readable points, expected {POINTS}")
    if list(values) != sorted(values) or len(set(values)) != POINTS:
        raise BenchError(f"{where}: {name} does not rise")
    return [float(value) for value in values]


def hold_table(library, arc, value, where):
    """(data slews, clock slews, limits by data slew and clock slew) of the hold of one stored value, in ns."""
    name = TABLES[value]
    where = f"{where} hold_rising {name}"
    tables = arc.get_groups(name)
    if len(tables) != 1:
        raise BenchError(f"{where}: {len(tables)} tables, expected one")
    table = tables[0]
    template_name = str(table.args[0]) if table.args else ""
    templates = [group for group in library.get_groups("lu_table_template") if str(group.args[0]) == template_name]
    if len(templates) != 1:
        raise BenchError(f"{where}: {len(templates)} lu_table_template {template_name or '(unnamed)'}, expected one")
    template = templates[0]
    variables = tuple(str(template.get(f"variable_{at}")).strip('"') for at in (1, 2))
    if variables != AXES:
        raise BenchError(f"{where}: template {template_name} has variables {', '.join(variables)}, expected "
                         f"{', '.join(AXES)}")
    data_slews = axis(table, template, "index_1", where)
    clock_slews = axis(table, template, "index_2", where)
    if not table.get_attributes("values"):
        raise BenchError(f"{where}: no values")
    limits = array(table, "values", where)
    if limits.shape != (POINTS, POINTS):
        raise BenchError(f"{where}: values are {' x '.join(map(str, limits.shape))}, expected {POINTS} x {POINTS}")
    if not all(math.isfinite(limit) for limit in limits.reshape(-1)):
        raise BenchError(f"{where}: values hold an entry that is not a number")
    return data_slews, clock_slews, limits.tolist()


def max_transition(library, clock, where):
    """CLK's own max_transition, else the library's default, in ns."""
    own = one_attribute(clock, "max_transition", f"{where} CLK")
    if own is not None:
        return number(own, f"{where} CLK max_transition")
    default = one_attribute(library, "default_max_transition", where)
    if default is None:
        raise BenchError(f"{where} CLK: no max_transition and no default_max_transition")
    return number(default, f"{where} default_max_transition")


def hold_points(lib, cell, pins):
    """Every capture that the hold tables of a cell call for, up to the CLK max_transition.

    All data pins of a cell move in the same capture, each at its own limit,
    so their tables must share the clock slews.
    """
    library = read_library(lib)
    cells = [group for group in library.get_groups("cell") if str(group.args[0]) == cell]
    if len(cells) != 1:
        raise BenchError(f"{lib}: {len(cells)} cells {cell}, expected one")
    where = f"{lib}: {cell}"
    unit = str(one_attribute(library, "time_unit", where)).strip('"')
    if unit != "1ns":
        raise BenchError(f"{where}: the library's time_unit is {unit}, expected 1ns")
    groups = {str(group.args[0]): group for group in cells[0].get_groups("pin")}
    if "CLK" not in groups:
        raise BenchError(f"{where}: no pin CLK")
    limit = max_transition(library, groups["CLK"], where)

    # read one hold arc a data pin
    tables = {}
    for data, _ in pin_pairs(pins):
        if data not in groups:
            raise BenchError(f"{where}: no pin {data}")
        arcs = [group for group in groups[data].get_groups("timing")
                if str(group.get("timing_type")).strip('"') == "hold_rising"]
        if len(arcs) != 1:
            raise BenchError(f"{where} {data}: {len(arcs)} hold_rising arcs, expected one")
        related = str(arcs[0].get("related_pin")).strip('"')
        if related != "CLK":
            raise BenchError(f"{where} {data}: the hold_rising arc is related to {related}, expected CLK")
        tables[data] = {value: hold_table(library, arcs[0], value, f"{where} {data}") for value in TABLES}

    # list the points by stored value, data slew and clock slew
    points = []
    for value in TABLES:
        clock_slews = {tuple(found[value][1]) for found in tables.values()}
        if len(clock_slews) != 1:
            raise BenchError(f"{where}: the data pins' {TABLES[value]} tables differ in their clock slews")
        for row in range(POINTS):
            for column, clock_slew in enumerate(next(iter(clock_slews))):
                if clock_slew > limit:
                    continue
                moves = tuple((data, found[value][0][row] * NS, found[value][2][row][column] * NS)
                              for data, found in tables.items())
                points.append(Point(value, clock_slew * NS, moves))
    if not points:
        raise BenchError(f"{where}: no clock slew of the hold tables is within the CLK max_transition {limit:g} ns")
    return points


# one capture

def movement(rig, point, preset_slew, load):
    """{output: largest distance from the stored value's rail, in parts of VDD} of one point."""
    return stored_hold_movement(rig, point.value, point.clock_slew, point.moves, preset_slew, load)


def cell_levels(setting, cell, points, pins=None):
    """Movement of every output at every point, keyed by (value, data slew, clock slew, output)."""
    started = time.process_time()
    pins = pins or cell_pins(cell)
    rig = open_rig(setting, cell, BENCH, pins)
    slews, loads = kit_axes(kit_root())
    data_of = {output: data for data, output in pin_pairs(pins)}
    found, offsets = {}, {}
    for point in points:
        moves = {pin: (slew, offset) for pin, slew, offset in point.moves}
        for output, level in movement(rig, point, slews[0], loads[0]).items():
            slew, offset = moves[data_of[output]]
            key = (point.value, slew, point.clock_slew, output)
            if key in found:
                raise BenchError(f"{cell}: two points share {case_words(key)}")
            found[key], offsets[key] = level, offset
    return {"cell": cell, "found": found, "offsets": offsets, "runs": rig.runs,
            "cpu_s": time.process_time() - started}


def case_words(case):
    value, data_slew, clock_slew, output = case
    return f"stores {value}, D slew {data_slew * 1e12:.4g} ps, CLK slew {clock_slew * 1e12:.4g} ps, {output}"


def report(argv):
    setting, cells, lib = command(argv, __doc__, lib="of the hold limits")
    points = {cell: hold_points(lib, cell, cell_pins(cell)) for cell in cells}
    say(BENCH, f"{' '.join(cells)} at {setting.words}, D at the hold limits of {lib}, "
               f"{CONSTRAINT_STEP * 1e12:g} ps step, {HOLD_FINE_STEP * 1e12:g} ps near the limit")
    for result in pool_map(cell_levels, [(setting, cell, points[cell]) for cell in cells]):
        cell, found = result["cell"], result["found"]
        for case in sorted(found):
            say(BENCH, f"{cell}: {case_words(case)}, D {result['offsets'][case] * 1e12:+.4g} ps from the edge: "
                       f"{found[case] * 100:.3g}% of VDD")
        for value in TABLES:
            figure(f"{cell}_d{value}_worst_pct",
                   worst({case: level for case, level in found.items() if case[0] == value})[1] * 100)
        case, level = worst(found)
        figure(f"{cell}_worst_pct", level * 100)
        say(BENCH, f"{cell}: worst {level * 100:.3g}% of VDD, {case_words(case)}, D "
                   f"{result['offsets'][case] * 1e12:+.4g} ps from the edge; {result['runs']} runs, "
                   f"{result['cpu_s']:.1f} s CPU")


def main(argv=None):
    return run(BENCH, lambda: report(argv))


if __name__ == "__main__":
    sys.exit(main())
