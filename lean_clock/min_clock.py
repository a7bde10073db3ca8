"""Lowest clock rate at which a dynamic cell keeps its state."""

import sys

from lean_clock.bench import (HOT, BenchError, cell_pins, command, figure, moved, open_rig, pool_map, run,
                              say)
from lean_clock.cells import pin_pairs
from lean_clock.characterise import START, Stimulus, kit_axes, log_search, ramp, settled_after
from lean_clock.template import kit_root
from lean_clock.verilog import cell_figures, read_library

BENCH = "min_clock"
# the stretched phase, from a rate of 1 GHz down to 500 Hz
SHORTEST = 0.5e-9
LONGEST = 1e-3
STEPS = 12
# long holds: a 1 us step, with breakpoints at the clock and data edges, and at least
# HOLD_POINTS steps a hold, because a flip is placed only to within a step
HOLD_STEP = 1e-6
HOLD_POINTS = 100
PRESET = 1e-9
PHASES = ("high", "low")
LIMITS = ("setup", "hold")
# how far D stays clear of the edge on the side whose limit is not tried
CLEAR = 0.5e-9
NS = 1e-9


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
    minimum pulse width. Returns (stimulus, capture edge, next rising edge).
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
    return stimulus, edge, following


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


def lost_cases(holds):
    """How many cases lose their state even through the shortest phase."""
    return sum(bound == "shorter" for _, bound in holds.values())


def cell_holds(setting, cell, lib, limits=LIMITS, max_step=HOLD_STEP, cases=None, pins=None, points=HOLD_POINTS):
    """{(value, phase, limit): (longest phase that holds, bound)} of one cell at one corner."""
    pins = pins or cell_pins(cell)
    rig = open_rig(setting, cell, BENCH, pins)
    published = published_limits(lib, cell, pins)
    data = [pin for pin, _ in pin_pairs(pins)]
    slew = kit_axes(kit_root())[0][0]
    found = {}
    for case in cases or [(value, phase, limit) for value in (1, 0) for phase in PHASES for limit in limits]:

        def holds(length):
            stimulus, edge, following = trial_stimulus(rig.inputs, data, rig.outputs, case, length, slew, published)
            stimulus.max_step = min(max_step, length / points)
            waves = rig.run(stimulus)
            return all(settled_after(waves, output, case[0], rig.vdd, edge, following - ramp(slew) / 2)
                       for output in rig.outputs)

        found[case] = longest_hold(holds)
    return {"cell": cell, "corner": setting.corner.name, "holds": found}


def report(argv):
    setting, cells, lib = command(argv, __doc__, "dynamic", lib="of the limits")
    hot = moved(setting, *HOT)
    say(BENCH, f"{' '.join(cells)} at {setting.words} and at {hot.words}, limits of {lib}")
    # the published limits are those of the signed-off corner, which need not hold at the hot one
    tasks = [(where, cell, lib, limits) for cell in cells
             for where, limits in ((setting, LIMITS + ("clear",)), (hot, ("clear",)))]
    results = pool_map(cell_holds, tasks)

    every = {cell: {} for cell in cells}
    for result in results:
        cell, corner = result["cell"], result["corner"]
        for (value, phase, limit), (length, bound) in sorted(result["holds"].items()):
            words = {"": "", "longer": "at least ", "shorter": "less than "}[bound]
            say(BENCH, f"{cell} at {corner}: stores {value}, D {limit}, through a {phase} phase of "
                       f"{words}{length * 1e9:.4g} ns")
        for kind, limits in (("", LIMITS), ("_clear", ("clear",))):
            cases = {case: found for case, found in result["holds"].items() if case[2] in limits}
            if not cases:
                continue
            rate, case = lowest_safe(cases)
            say(BENCH, f"{cell} at {corner}: lowest safe rate {rate:.4g} MHz with D {' or '.join(limits)}, "
                       f"set by storing {case[0]} through a {case[1]} phase")
            # the hot run has D clear only, and its figure keeps the corner's name alone
            figure(f"{cell}_{corner}{kind if corner == setting.corner.name else ''}_mhz", rate)
        figure(f"{cell}_{corner}_lost_cases", lost_cases(result["holds"]))
        every[cell].update(((corner,) + case, found) for case, found in result["holds"].items())
    for cell in cells:
        figure(f"{cell}_mhz", lowest_safe(every[cell])[0])


def main(argv=None):
    return run(BENCH, lambda: report(argv))


if __name__ == "__main__":
    sys.exit(main())
