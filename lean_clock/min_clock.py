"""Lowest clock rate at which a dynamic cell keeps its state, and captures at the published limits."""

import re
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from lean_clock.bench import (HOT, BenchError, cell_pins, command, figure, moved, open_rig, pool_map, run,
                              say)
from lean_clock.cells import pin_pairs, read_cells
from lean_clock.characterise import HOLDING_STEPS as STEPS
from lean_clock.characterise import LONG_POINTS as HOLD_POINTS
from lean_clock.characterise import LONG_STEP as HOLD_STEP
from lean_clock.characterise import (CLEAR, LEVEL, LONGEST, SHORTEST, START, Stimulus, kit_axes, log_search,
                                     pace_of, ramp, settled_after)
from lean_clock.lib_tables import cell_groups, constraint_table, number, width_table
from lean_clock.retention import HOLD as RETENTION_HOLD
from lean_clock.template import kit_root
from lean_clock.verilog import cell_figures, read_library

BENCH = "min_clock"
PRESET = 1e-9
# a capture can go on settling after the phases at their minimum widths, so its steps stay short this long
SETTLE = 2e-9
PHASES = ("high", "low")
LIMITS = ("setup", "hold")
NS = 1e-9
LOAD = 1e-15

# capture cases at every point of the constraint grid
VALUES = (1, 0)
WAYS = ("setup", "hold", "pulse")
CASES = tuple((value, way, phase) for value in VALUES for way in WAYS for phase in PHASES)
# Liberty names setup by the D edge that brings the value and hold by the one that takes it away
SETUP_TABLES = {1: "rise_constraint", 0: "fall_constraint"}
HOLD_TABLES = {1: "fall_constraint", 0: "rise_constraint"}
WIDTH_TABLES = {"high": "rise_constraint", "low": "fall_constraint"}
# a static cell has no holding time to halve, so it gets half the retention bench's hold
STATIC_PHASE = RETENTION_HOLD / 2
CASE_LINE = re.compile(r"case (?P<cell>\S+) at (?P<corner>\S+): D slew (?P<data>\S+) ps, CLK slew (?P<clock>\S+) ps, "
                       r"stores (?P<value>[01]), D (?P<way>setup|hold|pulse), (?P<phase>high|low) phase "
                       r"(?P<length>\S+) ns: (?P<verdict>held|lost) \((?P<why>[^()]+)\)")


def published_limits(lib, cell, pins):
    """Setup and hold of each D value and the two pulse widths at the table's fastest slews, in s.

    {value: (setup, hold)} names the D edge that brings the value for setup
    and the one that takes it away for hold, as Liberty does.
    """
    _, checks, widths = cell_figures(read_library(lib), cell, pins)
    found = {}
    for data, (setup_rise, hold_rise, setup_fall, hold_fall) in checks.items():
        found[data] = {1: (setup_rise * NS, hold_fall * NS), 0: (setup_fall * NS, hold_rise * NS)}
    first = next(iter(found.values()))
    if any(value != first for value in found.values()):
        raise BenchError(f"{lib}: the bits of {cell} carry different limits, which this bench drives together")
    return {"data": first, "high": widths[0] * NS, "low": widths[1] * NS}


def trial_stimulus(inputs, data, outputs, case, length, slew, published):
    """Capture a value with D at one of its limits, then stretch one phase to this length.

    case is (value, stretched phase, limit). At the setup limit D arrives that
    long before the edge and leaves CLEAR after it; at the hold limit it
    arrives CLEAR before the edge and leaves at the limit; with "clear" it
    keeps CLEAR from the edge on both sides. Either way D holds
    the other value through the long phase, and the other phase lasts its
    minimum pulse width. The low phase before the capture edge lasts PRESET
    and the data arrival. Returns (stimulus, capture edge, next rising edge).
    """
    value, phase, limit = case
    setup, hold = published["data"][value]
    if limit != "hold":
        hold = max(hold, 0.0) + CLEAR
    if limit != "setup":
        setup = max(setup, 0.0) + CLEAR
    stimulus = Stimulus(dict.fromkeys(inputs, 0) | dict.fromkeys(data, 1 - value),
                        loads=dict.fromkeys(outputs, 1e-15), max_step=HOLD_STEP, method="gear")
    preset = START + ramp(slew) / 2
    stimulus.move(["CLK"], preset, 1, slew)
    stimulus.move(["CLK"], preset + PRESET, 0, slew)
    edge = preset + 2 * PRESET + setup
    stimulus.move(data, edge - setup, value, slew)
    stimulus.move(data, edge + hold, 1 - value, slew)
    high = length if phase == "high" else published["high"]
    low = published["low"] if phase == "high" else length
    stimulus.move(["CLK"], edge, 1, slew)
    stimulus.move(["CLK"], edge + high, 0, slew)
    following = edge + high + low
    stimulus.move(["CLK"], following, 1, slew)
    stimulus.stop = following
    pace_cycle(stimulus, data[0], preset + PRESET - ramp(slew) / 2, edge, PRESET + setup,
               (published["high"], published["low"]), phase, high, following, slew)
    return stimulus, edge, following


def pace_cycle(stimulus, pin, stored, edge, before, widths, phase, high, following, clock_slew):
    """Give the sources corners through the capture and through the edge that ends a long high phase.

    The CLK source is paced from stored, where the first edge after the
    stored value starts, through the low phase of length before ahead of the
    capture edge, a cycle at the minimum (high, low) widths and SETTLE
    beyond. The source of pin is paced through the end of a stretched high
    phase and the low phase after it.
    """
    clock_ramp = ramp(clock_slew)
    settled = edge + sum(widths)
    marks = [stored, edge - before, edge, edge + widths[0], settled, settled + max(SETTLE, 2 * clock_ramp)]
    stimulus.pace = pace_of(clock_slew)
    stimulus.paced["CLK"] = [(start, min(stop, following)) for start, stop in zip(marks, marks[1:])]
    if phase == "high":
        stimulus.paced[pin] = [(edge + high - clock_ramp / 2, edge + high), (edge + high, following)]


def longest_hold(holds, shortest=SHORTEST, longest=LONGEST, steps=STEPS):
    """(longest phase that holds, bound), bisected on a log scale.

    bound is "" where the bisection found the phase, "longer" where the cell
    held through the longest phase tried and "shorter" where it lost its
    state through the shortest, which the search would refuse.
    """
    known = {}

    def judged(length):
        if length not in known:
            known[length] = bool(holds(length))
        return known[length]

    if not judged(shortest):
        return shortest, "shorter"
    length, _ = log_search(judged, shortest, longest, steps)
    return length, "longer" if length == longest else ""


def rate_mhz(phase):
    """Rate of a clock with even phases of this length."""
    return 1 / (2 * phase) / 1e6


def lowest_safe(holds):
    """(highest rate of the cases in MHz, its case); a tie goes to the case that sorts first.

    A case lost through the shortest phase gives the rate of that phase, which
    the true one exceeds.
    """
    if not holds:
        raise BenchError("no case to choose from")
    case = min(holds, key=lambda case: (holds[case][0], case))
    return rate_mhz(holds[case][0]), case


def rig_holds(rig, published, data, limits=LIMITS, max_step=HOLD_STEP, cases=None, points=HOLD_POINTS):
    """{(value, phase, limit): (longest phase that holds, bound)} on an open rig."""
    found = {}
    for case in cases or [(value, phase, limit) for value in (1, 0) for phase in PHASES for limit in limits]:
        found[case] = longest_hold(lambda length: trial_holds(rig, published, data, case, length, max_step, points))
    return found


def trial_holds(rig, published, data, case, length, max_step=HOLD_STEP, points=HOLD_POINTS):
    """Whether every output keeps the value of case from the capture edge until the next rising edge."""
    slew = kit_axes(kit_root())[0][0]
    stimulus, edge, following = trial_stimulus(rig.inputs, data, rig.outputs, case, length, slew, published)
    stimulus.max_step = min(max_step, length / points)
    waves = rig.run(stimulus)
    return captured(waves, rig.outputs, case[0], rig.vdd, edge, following - ramp(slew) / 2)[0]


def cell_holds(setting, cell, lib, limits=LIMITS, max_step=HOLD_STEP, cases=None, pins=None, points=HOLD_POINTS):
    """{(value, phase, limit): (longest phase that holds, bound)} of one cell at one corner."""
    pins = pins or cell_pins(cell)
    rig = open_rig(setting, cell, BENCH, pins)
    data = [pin for pin, _ in pin_pairs(pins)]
    found = rig_holds(rig, published_limits(lib, cell, pins), data, limits, max_step, cases, points)
    return {"cell": cell, "corner": setting.corner.name, "holds": found}


# constraint grid

@dataclass
class GridPoint:
    """One point of the constraint grid, in s.

    limits is {data pin: {value: (setup, hold)}}; high and low are the
    minimum pulse widths of CLK at the point's clock slew.
    """
    data_slew: float
    clock_slew: float
    limits: dict
    high: float
    low: float


def one_arc(pin, kind, where):
    arcs = [group for group in pin.get_groups("timing") if str(group.get("timing_type")).strip('"') == kind]
    if len(arcs) != 1:
        raise BenchError(f"{where}: {len(arcs)} {kind} arcs, expected one")
    related = str(arcs[0].get("related_pin")).strip('"')
    if related != "CLK":
        raise BenchError(f"{where}: the {kind} arc is related to {related}, expected CLK")
    return arcs[0]


def grid_points(lib, cell, pins):
    """The nine points of the setup and hold tables, data slew by data slew, with the pulse widths of CLK.

    Every data pin's setup and hold tables must share their slews, and the
    min_pulse_width tables of CLK must be indexed by the same clock slews.
    """
    library, groups, where = cell_groups(lib, cell)

    # read the setup and hold tables of each data pin
    tables = {}
    for data, _ in pin_pairs(pins):
        if data not in groups:
            raise BenchError(f"{where}: no pin {data}")
        for kind, names in (("setup_rising", SETUP_TABLES), ("hold_rising", HOLD_TABLES)):
            arc = one_arc(groups[data], kind, f"{where} {data}")
            for value, name in names.items():
                tables[data, kind, value] = constraint_table(library, arc, name, f"{where} {data} {kind}")
    slews = {(tuple(data_slews), tuple(clock_slews)) for data_slews, clock_slews, _ in tables.values()}
    if len(slews) != 1:
        raise BenchError(f"{where}: the setup and hold tables differ in their slews")
    data_slews, clock_slews = slews.pop()

    # read the pulse widths by clock slew
    arc = one_arc(groups["CLK"], "min_pulse_width", f"{where} CLK")
    widths = {}
    for phase, name in WIDTH_TABLES.items():
        index, widths[phase] = width_table(library, arc, name, f"{where} CLK min_pulse_width")
        if tuple(index) != clock_slews:
            raise BenchError(f"{where} CLK min_pulse_width {name}: index_1 {', '.join(map(str, index))} is not the "
                             f"clock slews {', '.join(map(str, clock_slews))} of the setup and hold tables")
        if min(widths[phase]) <= 0:
            raise BenchError(f"{where} CLK min_pulse_width {name}: a width is not positive")

    # list the points by data slew and clock slew
    points = []
    for row, data_slew in enumerate(data_slews):
        for column, clock_slew in enumerate(clock_slews):
            limits = {data: {value: (tables[data, "setup_rising", value][2][row][column] * NS,
                                     tables[data, "hold_rising", value][2][row][column] * NS) for value in VALUES}
                      for data, _ in pin_pairs(pins)}
            points.append(GridPoint(data_slew * NS, clock_slew * NS, limits, widths["high"][column] * NS,
                                    widths["low"][column] * NS))
    return points


# one capture case

def d_moves(point, value, way):
    """{data pin: (arrival before the capture edge, departure after it)} between 50% points, in s.

    On the side whose limit the way does not try, D keeps CLEAR from the
    edge and from that limit. Where a slow D would then not reach its rail,
    that side moves out until D stands at its rail for CLEAR.
    """
    if way not in WAYS + ("clear",):
        raise BenchError(f"no D way {way}")
    data_ramp = ramp(point.data_slew)
    moves = {}
    for pin, limits in point.limits.items():
        setup, hold = limits[value]
        if way in ("setup", "clear"):
            hold = max(hold, 0.0) + CLEAR
            hold = hold if setup + hold > data_ramp else data_ramp - setup + CLEAR
        if way in ("hold", "clear"):
            setup = max(setup, 0.0) + CLEAR
            setup = setup if setup + hold > data_ramp else data_ramp - hold + CLEAR
        moves[pin] = (setup, hold)
    return moves


def case_stimulus(inputs, outputs, point, case, length):
    """Store the other value, then capture value with the phase after the edge of case stretched to length.

    case is (value, D way, stretched phase). A preset clock pulse stores the
    other value, and D stands at it for PRESET after that pulse's rising ramp.
    The low phase before the capture edge and the phase after it that is not
    stretched last their minimum widths. Returns (stimulus, capture edge,
    start of the next rising clock ramp, time at which the stored value is
    read).
    """
    value, way, phase = case
    moves = d_moves(point, value, way)
    clock_ramp, data_ramp = ramp(point.clock_slew), ramp(point.data_slew)
    stimulus = Stimulus(dict.fromkeys(inputs, 0) | dict.fromkeys(moves, 1 - value), clip=tuple(moves),
                        loads=dict.fromkeys(outputs, LOAD), max_step=min(HOLD_STEP, length / HOLD_POINTS), method="gear")

    # store the other value
    preset = START + clock_ramp / 2
    quiet = preset + clock_ramp / 2 + PRESET
    edge = max([quiet + clock_ramp / 2 + point.low] + [quiet + data_ramp / 2 + arrive for arrive, _ in moves.values()])
    stimulus.move(["CLK"], preset, 1, point.clock_slew)
    stimulus.move(["CLK"], edge - point.low, 0, point.clock_slew)
    stored = min([edge - point.low - clock_ramp / 2] + [edge - arrive - data_ramp / 2 for arrive, _ in moves.values()])

    # move D and clock one high and one low phase
    for pin, (arrive, leave) in moves.items():
        stimulus.move([pin], edge - arrive, value, point.data_slew)
        stimulus.move([pin], edge + leave, 1 - value, point.data_slew)
    high, low = (length, point.low) if phase == "high" else (point.high, length)
    stimulus.move(["CLK"], edge, 1, point.clock_slew)
    stimulus.move(["CLK"], edge + high, 0, point.clock_slew)
    following = edge + high + low
    stimulus.move(["CLK"], following, 1, point.clock_slew)
    stimulus.stop = following
    pace_cycle(stimulus, next(iter(moves)), stored, edge, point.low, (point.high, point.low), phase, high, following,
               point.clock_slew)
    return stimulus, edge, following - clock_ramp / 2, stored


def captured(waves, outputs, value, vdd, start, stop):
    """(whether every output settles at value after start and stays until stop, {output: level at stop / VDD})."""
    held = all(settled_after(waves, output, value, vdd, start, stop) for output in outputs)
    return held, {output: waves.at(output, stop) / vdd for output in outputs}


def check_preset(rig, waves, stored, value, where):
    """Fail unless every output stands at the other value of value at stored, as the preset pulse left it."""
    for output in rig.outputs:
        if abs(waves.at(output, stored) - (1 - value) * rig.vdd) > LEVEL * rig.vdd:
            raise rig.failed(f"{output} is not at {1 - value} before the capture of {value}, so the preset pulse did "
                             f"not store it ({where})")


def run_case(rig, point, case, length):
    """(held, why) of one capture case."""
    value = case[0]
    stimulus, edge, until, stored = case_stimulus(rig.inputs, rig.outputs, point, case, length)
    waves = rig.run(stimulus)
    check_preset(rig, waves, stored, value, f"D slew {point.data_slew * 1e12:.4g} ps, CLK slew "
                                            f"{point.clock_slew * 1e12:.4g} ps")
    held, levels = captured(waves, rig.outputs, value, rig.vdd, edge, until)
    return held, ", ".join(f"{output} ends at {level * 100:.3g}% of VDD" for output, level in levels.items())


def clear_holds(rig, point):
    """{(value, phase, "clear"): (longest phase that holds, bound)} with D clear of the edge at this grid point.

    A slow clock edge at the end of a long phase can upset a node that a
    fast one leaves alone, so each clock slew of the grid has its own.
    """
    found = {}
    for value in VALUES:
        for phase in PHASES:
            shortest = max(SHORTEST, point.high if phase == "high" else point.low)
            found[value, phase, "clear"] = longest_hold(
                lambda length: run_case(rig, point, (value, "clear", phase), length)[0], shortest)
    return found


def stretched_phases(holds, where):
    """{(value, phase): half the holding time of that state with D clear}, or STATIC_PHASE where holds is None."""
    if holds is None:
        return {(value, phase): STATIC_PHASE for value in VALUES for phase in PHASES}
    found = {}
    for value in VALUES:
        for phase in PHASES:
            if (value, phase, "clear") not in holds:
                raise BenchError(f"{where}: no holding time of a stored {value} through a {phase} phase with D clear")
            length, bound = holds[value, phase, "clear"]
            if bound == "shorter":
                raise BenchError(f"{where}: a stored {value} is lost with D clear even through a {phase} phase of "
                                 f"{length * 1e9:.4g} ns, so the capture cases have no phase to stretch")
            found[value, phase] = length / 2
    return found


def cell_task(setting, cell, lib, limits, grid, pins=None):
    """The stretch search over limits and, with grid, the capture cases of one cell at one corner, on one rig.

    The stretched phases of the cases are half the holding times that the
    search finds with D clear, or STATIC_PHASE where no search is run.
    """
    started = time.process_time()
    pins = pins or cell_pins(cell)
    rig = open_rig(setting, cell, BENCH, pins)
    holds, cases = {}, None
    if limits:
        data = [pin for pin, _ in pin_pairs(pins)]
        holds = rig_holds(rig, published_limits(lib, cell, pins), data, limits)
    clear = {}
    if grid:
        points = grid_points(lib, cell, pins)
        lengths = {}
        for point in points:
            if point.clock_slew in lengths:
                continue
            where = f"{cell} at {setting.corner.name}, CLK slew {ps(point.clock_slew)} ps"
            if limits:
                clear[point.clock_slew] = clear_holds(rig, point)
            lengths[point.clock_slew] = stretched_phases(clear[point.clock_slew] if limits else None, where)
        cases = []
        for point in points:
            for case in CASES:
                length = lengths[point.clock_slew][case[0], case[2]]
                cases.append((point, case, length, *run_case(rig, point, case, length)))
    return {"cell": cell, "corner": setting.corner.name, "holds": holds, "clear": clear, "cases": cases,
            "runs": rig.runs, "cpu_s": time.process_time() - started}


# log of the cases and their count

def ps(slew):
    return round(slew * 1e12, 1)


def case_key(corner, point, case):
    value, way, phase = case
    return corner, ps(point.data_slew), ps(point.clock_slew), value, way, phase


def expected_cases(corner, points):
    return {case_key(corner, point, case) for point in points for case in CASES}


def case_line(cell, corner, point, case, length, held, why):
    value, way, phase = case
    return (f"case {cell} at {corner}: D slew {ps(point.data_slew):.1f} ps, CLK slew {ps(point.clock_slew):.1f} ps, "
            f"stores {value}, D {way}, {phase} phase {length * 1e9:.6g} ns: {'held' if held else 'lost'} ({why})")


def lost_cases(lines, expected):
    """{cell: captures lost}, read back from the bench's case lines.

    expected is {cell: set of case keys}. Other lines are passed over; a
    case line that cannot be read, names another cell or case, or repeats
    one fails, and so does a case of expected that no line gives.
    """
    prefix = f"{BENCH}: case "
    found = {cell: {} for cell in expected}
    for line in lines:
        if not line.startswith(prefix):
            continue
        match = CASE_LINE.fullmatch(line[len(BENCH) + 2:])
        if not match:
            raise BenchError(f"garbled case line: {line}")
        cell = match["cell"]
        if cell not in expected:
            raise BenchError(f"case line of an unknown cell {cell}: {line}")
        key = (match["corner"], ps(number(match["data"], line) * 1e-12), ps(number(match["clock"], line) * 1e-12),
               int(match["value"]), match["way"], match["phase"])
        if number(match["length"], line) <= 0:
            raise BenchError(f"{line}: the stretched phase is not positive")
        if key not in expected[cell]:
            raise BenchError(f"case line of no case of the grid: {line}")
        if key in found[cell]:
            raise BenchError(f"case line repeated: {line}")
        found[cell][key] = match["verdict"] == "lost"
    for cell, keys in expected.items():
        missing = sorted(keys - set(found[cell]))
        if missing:
            corner, data, clock, value, way, phase = missing[0]
            raise BenchError(f"{cell}: {len(missing)} of {len(keys)} cases have no line in the log, the first at "
                             f"{corner}, D slew {data:.1f} ps, CLK slew {clock:.1f} ps, stores {value}, D {way}, "
                             f"{phase} phase")
    return {cell: sum(lost.values()) for cell, lost in found.items()}


def storage_of(cell):
    cells = read_cells()
    if cell not in cells:
        raise BenchError(f"cells/cells.toml has no cell {cell}")
    storage = cells[cell].get("storage")
    if storage not in ("dynamic", "static"):
        raise BenchError(f"cells/cells.toml gives {cell} storage '{storage}', expected dynamic or static")
    return storage


def report(argv):
    setting, cells, lib = command(argv, __doc__, lib="of the limits")
    corner = setting.corner.name
    dynamic = [cell for cell in cells if storage_of(cell) == "dynamic"]
    hot = moved(setting, *HOT)
    expected = {cell: expected_cases(corner, grid_points(lib, cell, cell_pins(cell))) for cell in cells}
    search = f"stretch search of {' '.join(dynamic)} here and at {hot.words}" if dynamic else "no stretch search"
    say(BENCH, f"{' '.join(cells)} at {setting.words}, limits of {lib}; {search}")
    # the published limits are those of the signed-off corner, which need not hold at the hot one
    tasks = [(setting, cell, lib, LIMITS + ("clear",) if cell in dynamic else (), True) for cell in cells]
    tasks += [(hot, cell, lib, ("clear",), False) for cell in dynamic]
    results = pool_map(cell_task, tasks)

    # stretch search
    every = {cell: {} for cell in dynamic}
    for result in results:
        if not result["holds"]:
            continue
        cell, where = result["cell"], result["corner"]
        for (value, phase, limit), (length, bound) in sorted(result["holds"].items()):
            words = {"": "", "longer": "at least ", "shorter": "less than "}[bound]
            say(BENCH, f"{cell} at {where}: stores {value}, D {limit}, through a {phase} phase of "
                       f"{words}{length * 1e9:.4g} ns")
        for kind, limits in (("", LIMITS), ("_clear", ("clear",))):
            cases = {case: found for case, found in result["holds"].items() if case[2] in limits}
            if not cases:
                continue
            rate, case = lowest_safe(cases)
            say(BENCH, f"{cell} at {where}: lowest safe rate {rate:.4g} MHz with D {' or '.join(limits)}, "
                       f"set by storing {case[0]} through a {case[1]} phase")
            # the hot run has D clear only, and its figure keeps the corner's name alone
            figure(f"{cell}_{where}{kind if where == corner else ''}_mhz", rate)
        every[cell].update(((where,) + case, found) for case, found in result["holds"].items())
    for cell in dynamic:
        figure(f"{cell}_mhz", lowest_safe(every[cell])[0])

    # holding times with D clear at each clock slew of the grid, then the capture cases, counted from the lines
    for result in results:
        for slew, holds in sorted(result.get("clear", {}).items()):
            for (value, phase, _), (length, bound) in sorted(holds.items()):
                words = {"": "", "longer": "at least ", "shorter": "less than "}[bound]
                say(BENCH, f"{result['cell']} at {result['corner']}: stores {value} with D clear and CLK slew "
                           f"{ps(slew)} ps through a {phase} phase of {words}{length * 1e9:.4g} ns")
    lines = []
    for result in results:
        for point, case, length, held, why in result["cases"] or []:
            text = case_line(result["cell"], result["corner"], point, case, length, held, why)
            say(BENCH, text)
            lines.append(f"{BENCH}: {text}")
    counts = lost_cases(lines, expected)
    for result in results:
        cell = result["cell"]
        if result["cases"] is None:
            say(BENCH, f"{cell} at {result['corner']}: {result['runs']} runs, {result['cpu_s']:.1f} s CPU")
            continue
        say(BENCH, f"{cell} at {corner}: {counts[cell]} of {len(expected[cell])} captures lost; "
                   f"{result['runs']} runs, {result['cpu_s']:.1f} s CPU")
        figure(f"{cell}_lost_cases", counts[cell])


def main(argv=None):
    return run(BENCH, lambda: report(argv))


if __name__ == "__main__":
    sys.exit(main())
