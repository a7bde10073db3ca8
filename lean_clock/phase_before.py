"""Captures after a long clock low phase."""

import math
import sys
import time

from lean_clock.bench import BenchError, cell_pins, command, figure, open_rig, pool_map, run, say
from lean_clock.cells import pin_pairs
from lean_clock.characterise import LEVEL, START, Stimulus, high_phase, pace_of, ramp, settled_after
from lean_clock.lib_tables import array, cell_groups, finite_values, one_table
from lean_clock.measure import DELAY_LEVEL, MeasureError, crossing
from lean_clock.min_clock import LOAD, PRESET, check_preset, d_moves, grid_points, one_arc, ps

BENCH = "phase_before"
VALUES = (1, 0)
WAYS = ("setup", "hold")
# low phases before the capture edge, besides the minimum pulse width
LENGTHS = (0.5e-9, 2e-9, 10e-9)
# a capture whose clock-to-Q is more than this over the Liberty's is late
LATE = 0.10
DELAY_TABLES = {1: "cell_rise", 0: "cell_fall"}
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
NS = 1e-9
PF = 1e-12
# Inside the paced windows the clock source has a corner every pace_of(clock slew), and the first window
# reaches FALL_SETTLE past the edge that opens the low phase. Elsewhere the step may grow to QUIET_STEP.
# With 50 ps there, clock-to-Q of lc_dfxtp_tspc_1 at tt came up to 4.3 ps off a uniform 2 ps run at the
# 2.5 ns clock slew and 0.9 ps off after a fast D edge in a 2 ns low phase; with 10 ps, 0.4 ps.
QUIET_STEP = 10e-12
FALL_SETTLE = 0.5e-9


# Liberty clock-to-Q

def delay_axis(table, template, name, where):
    """An index of a delay table, its own or else its template's, in the Liberty's units."""
    owner = table if table.get_attributes(name) else template
    if not owner.get_attributes(name):
        raise BenchError(f"{where}: no {name}")
    values = [float(value) for value in array(owner, name, where).reshape(-1)]
    if not values or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{where}: {name} holds an entry that is not a number")
    if values != sorted(values) or len(set(values)) != len(values):
        raise BenchError(f"{where}: {name} does not rise")
    return values


def index_of(axis, value, name, where):
    """Position of value among the index points of axis; a value between them fails."""
    found = [at for at, point in enumerate(axis) if math.isclose(point, value, rel_tol=1e-9)]
    if len(found) != 1:
        raise BenchError(f"{where}: {value:g} is not a point of {name} ({', '.join(f'{point:g}' for point in axis)})")
    return found[0]


def table_delays(lib, cell, pins, clock_slews, load=LOAD):
    """{(output, value, clock slew): Liberty clock-to-Q in s} of the rising_edge arcs at the load.

    A captured 1 reads cell_rise and a 0 cell_fall. Every clock slew and
    the load must be index points of the table, which is read, never
    interpolated.
    """
    library, groups, where = cell_groups(lib, cell)
    found = {}
    for _, output in pin_pairs(pins):
        if output not in groups:
            raise BenchError(f"{where}: no pin {output}")
        arc = one_arc(groups[output], "rising_edge", f"{where} {output}")
        for value, name in DELAY_TABLES.items():
            place = f"{where} {output} rising_edge {name}"
            table, template = one_table(library, arc, name, DELAY_AXES, place)
            slews = delay_axis(table, template, "index_1", place)
            loads = delay_axis(table, template, "index_2", place)
            values = finite_values(table, (len(slews), len(loads)), place)
            column = index_of(loads, load / PF, "index_2", place)
            for slew in clock_slews:
                delay = float(values[index_of(slews, slew / NS, "index_1", place)][column])
                if delay <= 0:
                    raise BenchError(f"{place}: the entry at {slew / NS:g} ns and {load / PF:g} pF is not positive")
                found[output, value, slew] = delay * NS
    return found


# one capture case

def low_phases(point):
    """Low phases before the capture edge at this point: its minimum width and every longer length of LENGTHS."""
    return [point.low] + [length for length in LENGTHS if length > point.low]


def case_stimulus(inputs, outputs, point, case, settle, uniform=None):
    """Store the other value, hold CLK low, capture value, and run the high phase at its minimum width and a low one.

    case is (value, D way, low phase before the capture edge); the ways are
    those of min_clock.d_moves. A preset clock pulse stores the other value
    with D at it, and D stands still for PRESET after that pulse's rising
    ramp. The low phase after the high one lasts settle, and the run ends
    where the next rising ramp would start. With uniform, the run takes that
    step throughout instead of the paced windows. Returns (stimulus,
    capture edge, end, time at which the stored value is read).
    """
    value, way, low = case
    moves = d_moves(point, value, way)
    clock_ramp, data_ramp = ramp(point.clock_slew), ramp(point.data_slew)
    stimulus = Stimulus(dict.fromkeys(inputs, 0) | dict.fromkeys(moves, 1 - value), clip=tuple(moves),
                        loads=dict.fromkeys(outputs, LOAD), max_step=uniform or QUIET_STEP, method="gear",
                        pace=pace_of(point.clock_slew))

    # store the other value, then the low phase
    preset = START + clock_ramp / 2
    quiet = preset + clock_ramp / 2 + PRESET
    edge = max([quiet + clock_ramp / 2 + low] + [quiet + data_ramp / 2 + arrive for arrive, _ in moves.values()])
    fall = edge - low
    stimulus.move(["CLK"], preset, 1, point.clock_slew)
    stimulus.move(["CLK"], fall, 0, point.clock_slew)
    stored = min([fall - clock_ramp / 2] + [edge - arrive - data_ramp / 2 for arrive, _ in moves.values()])

    # move D, capture, and run the two phases after the edge
    for pin, (arrive, leave) in moves.items():
        stimulus.move([pin], edge - arrive, value, point.data_slew)
        stimulus.move([pin], edge + leave, 1 - value, point.data_slew)
    stimulus.move(["CLK"], edge, 1, point.clock_slew)
    stimulus.move(["CLK"], edge + point.high, 0, point.clock_slew)
    until = edge + point.high + settle - clock_ramp / 2
    stimulus.stop = until

    # pace the falling edge that opens the low phase, and its last minimum width through to the end
    if uniform is None:
        stimulus.paced["CLK"] = [(fall - clock_ramp / 2, min(fall + clock_ramp / 2 + FALL_SETTLE, until)),
                                 (edge - point.low - clock_ramp / 2, until)]
    return stimulus, edge, until, stored


def clock_to_q(waves, output, value, vdd, start, stop):
    """Time of the output's last 50% crossing towards value before it first comes within LEVEL / 2 of the rail.

    None where the output does not reach that rail after start, or leaves
    it by more than LEVEL before stop.
    """
    rising = value == 1
    if not settled_after(waves, output, value, vdd, start, stop):
        return None
    reach = crossing(waves.time, waves.volts[output], (1 - LEVEL / 2 if rising else LEVEL / 2) * vdd, rising, start,
                     stop)
    middle = crossing(waves.time, waves.volts[output], DELAY_LEVEL * vdd, rising, start, reach)
    # an output that turns back through 50% on its way counts from its last crossing
    while True:
        try:
            middle = crossing(waves.time, waves.volts[output], DELAY_LEVEL * vdd, rising, middle, reach)
        except MeasureError:
            return middle


def verdict(delays, tables):
    """(captured, lost or late, worst push over the outputs measured or None) from {output: clock-to-Q or None}.

    A case is lost where an output has no clock-to-Q, and late where one
    is more than LATE over its Liberty value.
    """
    if not delays:
        raise BenchError("no output to judge")
    pushes = {output: delay / tables[output] - 1 for output, delay in delays.items() if delay is not None}
    worst = max(pushes.values()) if pushes else None
    if len(pushes) < len(delays):
        return "lost", worst
    return ("late" if worst > LATE else "captured"), worst


def settle_phase(point, value, tables, outputs):
    """Low phase after the capture's high phase: the clock ramp and 0.4 ns or twice the slowest table clock-to-Q more.

    The characteriser judges its setup and hold trials through the same
    phase, because an output that is still moving when a minimum-width high
    phase ends goes on settling after it.
    """
    return high_phase(point.clock_slew, max(tables[output, value, point.clock_slew] for output in outputs))


def run_case(rig, point, case, tables, uniform=None):
    """(verdict, worst push, {output: (clock-to-Q or None, Liberty value, level at the end / VDD)}) of one case."""
    value = case[0]
    settle = settle_phase(point, value, tables, rig.outputs)
    stimulus, edge, until, stored = case_stimulus(rig.inputs, rig.outputs, point, case, settle, uniform)
    waves = rig.run(stimulus)
    check_preset(rig, waves, stored, value, f"D slew {point.data_slew * 1e12:.4g} ps, CLK slew "
                                            f"{point.clock_slew * 1e12:.4g} ps, low phase {case[2] * 1e9:.4g} ns")
    start = edge - ramp(point.clock_slew) / 2
    delays, found = {}, {}
    for output in rig.outputs:
        at = clock_to_q(waves, output, value, rig.vdd, start, until)
        delays[output] = None if at is None else at - edge
        found[output] = (delays[output], tables[output, value, point.clock_slew], waves.at(output, until) / rig.vdd)
    judged, worst = verdict(delays, {output: table for output, (_, table, _) in found.items()})
    return judged, worst, found


def case_key(point, case):
    value, way, low = case
    return ps(point.data_slew), ps(point.clock_slew), value, way, round(low * 1e12, 2)


def planned_cases(points):
    """Every (point, case) of the grid: each value, D way and low phase not shorter than the minimum width."""
    return [(point, (value, way, low)) for point in points for value in VALUES for way in WAYS
            for low in low_phases(point)]


def cell_cases(setting, cell, cases, tables, pins=None):
    """Verdicts of the cases of one cell at one corner, on one rig."""
    started = time.process_time()
    rig = open_rig(setting, cell, BENCH, pins or cell_pins(cell))
    found = [(point, case, *run_case(rig, point, case, tables)) for point, case in cases]
    return {"cell": cell, "corner": setting.corner.name, "cases": found, "runs": rig.runs,
            "cpu_s": time.process_time() - started}


# log

def case_line(cell, corner, point, case, judged, found):
    value, way, low = case
    words = []
    for output, (delay, table, level) in found.items():
        if delay is None:
            words.append(f"{output} does not settle, ends at {level * 100:.3g}% of VDD, table {table * 1e12:.1f} ps")
        else:
            words.append(f"{output} {delay * 1e12:.1f} ps against {table * 1e12:.1f} ps, "
                         f"{(delay / table - 1) * 100:+.1f}%")
    return (f"case {cell} at {corner}: D slew {ps(point.data_slew):.1f} ps, CLK slew {ps(point.clock_slew):.1f} ps, "
            f"stores {value}, D {way}, low phase {low * 1e9:.6g} ns: {judged} ({'; '.join(words)})")


def failed_cases(result, planned):
    """(lost, late, worst push or None) of one cell's results; a case planned but missing, or repeated, fails."""
    keys = [case_key(point, case) for point, case, *_ in result["cases"]]
    expected = {case_key(point, case) for point, case in planned}
    if len(set(keys)) != len(keys) or set(keys) != expected:
        raise BenchError(f"{result['cell']} at {result['corner']}: {len(set(keys) & expected)} of the {len(expected)} "
                         f"cases planned have a verdict, and {len(keys) - len(set(keys) & expected)} results are "
                         f"repeated or not planned")
    lost = sum(judged == "lost" for _, _, judged, _, _ in result["cases"])
    late = sum(judged == "late" for _, _, judged, _, _ in result["cases"])
    pushes = [worst for _, _, _, worst, _ in result["cases"] if worst is not None]
    return lost, late, max(pushes) if pushes else None


def report(argv):
    setting, cells, lib = command(argv, __doc__, lib="of the limits, pulse widths and delays")
    corner = setting.corner.name
    say(BENCH, f"{' '.join(cells)} at {setting.words}, limits of {lib}; low phases before the capture edge of the "
               f"minimum width and {', '.join(f'{length * 1e9:g}' for length in LENGTHS)} ns, {LOAD * 1e15:g} fF "
               f"on each output")

    # read the grid and the delay tables of every cell before any run
    planned, tables = {}, {}
    for cell in cells:
        pins = cell_pins(cell)
        points = grid_points(lib, cell, pins)
        tables[cell] = table_delays(lib, cell, pins, sorted({point.clock_slew for point in points}))
        planned[cell] = planned_cases(points)
        for slew, width in sorted({point.clock_slew: point.low for point in points}.items()):
            shorter = [length for length in LENGTHS if length < width]
            if shorter:
                say(BENCH, f"{cell} at {corner}: CLK slew {ps(slew):.1f} ps has a minimum low phase of "
                           f"{width * 1e9:.4g} ns, so {', '.join(f'{length * 1e9:g}' for length in shorter)} ns "
                           f"are not run")

    for result in pool_map(cell_cases, [(setting, cell, planned[cell], tables[cell]) for cell in cells]):
        cell = result["cell"]
        for point, case, judged, _, found in result["cases"]:
            say(BENCH, case_line(cell, corner, point, case, judged, found))
        lost, late, worst = failed_cases(result, planned[cell])
        figure(f"{cell}_failed_cases", lost + late)
        if worst is not None:
            figure(f"{cell}_worst_push_pct", worst * 100)
        push = "none measured" if worst is None else f"{worst * 100:+.1f}% against the table"
        say(BENCH, f"{cell} at {corner}: {lost + late} of {len(result['cases'])} cases failed ({lost} lost, "
                   f"{late} late), worst clock-to-Q {push}; {result['runs']} runs, {result['cpu_s']:.1f} s CPU")


def main(argv=None):
    return run(BENCH, lambda: report(argv))


if __name__ == "__main__":
    sys.exit(main())
