"""Level of Q when D leaves at the published hold limit."""

import sys
import time
from dataclasses import dataclass

from lean_clock.bench import BenchError, cell_pins, command, figure, open_rig, pool_map, run, say, worst
from lean_clock.cells import pin_pairs
from lean_clock.characterise import CONSTRAINT_STEP, HOLD_FINE_STEP, kit_axes, stored_hold_movement
from lean_clock.lib_tables import POINTS, TABLES, cell_groups, hold_table, max_transition
from lean_clock.template import kit_root

BENCH = "hold_level"
NS = 1e-9


@dataclass(frozen=True)
class Point:
    """One capture: the stored value, the clock slew and (pin, data slew, offset) of each data pin, in s."""
    value: int
    clock_slew: float
    moves: tuple


def hold_points(lib, cell, pins):
    """Every capture that the hold tables of a cell call for, up to the CLK max_transition.

    All data pins of a cell move in the same capture, each at its own limit,
    so their tables must share the clock slews.
    """
    library, groups, where = cell_groups(lib, cell)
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
