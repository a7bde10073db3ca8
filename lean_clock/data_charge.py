"""Data pin charge of each edge in every clock and stored state, against the Liberty ranges."""

import sys
from dataclasses import replace
from itertools import product

from lean_clock.bench import BenchError, cell_pins, command, figure, open_rig, pool_map, run, say, worst
from lean_clock.cells import pin_pairs
from lean_clock.characterise import LEVEL, START, Stimulus, kit_axes, ramp
from lean_clock.lib_tables import capacitance_pins, number
from lean_clock.measure import charge
from lean_clock.template import kit_root

BENCH = "data_charge"

# the kit's fastest slew, where the Liberty pin capacitance is measured, on D and on CLK
SLEW_INDEX = 0
PHASE = 2e-9
# the pin leaves its stored value and comes back in each phase; each edge is integrated over WINDOW
AWAY = 0.5e-9
BACK = 1.2e-9
WINDOW = 0.7e-9
LOAD = 1e-15
EDGES = ("rise", "fall")

KNOWN = 5e-15
KNOWN_CELL = "data_charge_capacitor"
KNOWN_PINS = {"CLK": "input", "D": "input", "Q": "output", "VDD": "power", "VSS": "ground"}
KNOWN_SLACK_PCT = 1.0
KNOWN_NETLIST = f"""* known capacitor on the data source
.subckt {KNOWN_CELL} CLK D Q VDD VSS
Cd D VSS {KNOWN:g}
Rq Q VSS 1k
.ends
"""


def state_stimulus(inputs, data, outputs, pin, stored, slew):
    """A capture of stored, then pin away from its bit and back while CLK is high and again while it is low.

    Returns the stimulus, the capture edge and {(edge, CLK): (start, stop)}
    of the pin's four edges.
    """
    half = ramp(slew) / 2
    start = {name: 0 for name in inputs} | dict(zip(data, stored))
    stimulus = Stimulus(start, loads=dict.fromkeys(outputs, LOAD))
    capture = START + PHASE / 2
    stimulus.move(["CLK"], capture, 1, slew)
    stimulus.move(["CLK"], capture + PHASE, 0, slew)
    bit = stored[data.index(pin)]
    windows = {}
    for clock, begin in ((1, capture), (0, capture + PHASE)):
        for at, level in ((AWAY, 1 - bit), (BACK, bit)):
            stimulus.move([pin], begin + at, level, slew)
            edge = "rise" if level else "fall"
            windows[(edge, clock)] = (begin + at - half, begin + at - half + WINDOW)
    stimulus.stop = capture + 2 * PHASE
    return stimulus, capture, windows


def measure(setting, cell, slew, pins=None, held=True):
    """{pin: {(edge, CLK, stored): C}} of the source of each data pin, the others held at their stored bit."""
    pins = pins or cell_pins(cell)
    rig = open_rig(setting, cell, BENCH, pins)
    data = [pin for pin, _ in pin_pairs(pins)]
    found = {}
    for pin, stored in product(data, product((0, 1), repeat=len(data))):
        stimulus, capture, windows = state_stimulus(rig.inputs, data, rig.outputs, pin, list(stored), slew)
        waves = rig.run(stimulus)

        # every output keeps its captured bit from the capture to the end
        if held:
            for output, bit in zip(rig.outputs, stored):
                if waves.departure(output, bit, rig.vdd, capture + PHASE / 4, stimulus.stop) > LEVEL:
                    raise rig.failed(f"{output} leaves {bit} while {pin} moves with {' '.join(map(str, stored))} "
                                     f"stored")

        for (edge, clock), (begin, end) in windows.items():
            found.setdefault(pin, {})[(edge, clock, stored)] = charge(waves.time, waves.drawn[pin], begin, end)
    return {"cell": cell, "vdd": rig.vdd, "charges": found}


def capacitances(result):
    """{pin: {(edge, CLK, stored): F}}; an edge whose source gives charge on a rise or takes it on a fall fails."""
    found = {}
    for pin, charges in result["charges"].items():
        for (edge, clock, stored), value in charges.items():
            farads = (value if edge == "rise" else -value) / result["vdd"]
            if farads <= 0:
                raise BenchError(f"{result['cell']} {pin}: the source {'gives' if edge == 'rise' else 'takes'} "
                                 f"charge on the {edge} edge with CLK {clock} and {stored} stored ({value:.4g} C)")
            found.setdefault(pin, {})[(edge, clock, stored)] = farads
    return found


def outside_pct(farads, low, high):
    """How far a capacitance lies outside (low, high), in % of the nearer end; 0 inside."""
    if not 0 < low <= high:
        raise BenchError(f"the range ({low:.4g}, {high:.4g}) F is not a positive range")
    return max(0.0, (low - farads) / low * 100, (farads - high) / high * 100)


def liberty_ranges(path, cell, data):
    """{pin: {edge: (low, high)}} of the rise and fall capacitance ranges of the data pins, in F."""
    groups = capacitance_pins(path, cell)
    found = {}
    for pin in data:
        if pin not in groups:
            raise BenchError(f"{path}: {cell} has no pin {pin}")
        for edge in EDGES:
            where = f"{path}: {cell} {pin} {edge}_capacitance_range"
            values = groups[pin].get_attributes(f"{edge}_capacitance_range")
            if len(values) != 1 or not isinstance(values[0], list) or len(values[0]) != 2:
                raise BenchError(f"{where}: expected one pair of values")
            low, high = (number(value, where) * 1e-12 for value in values[0])
            if not 0 < low <= high:
                raise BenchError(f"{where}: ({low:.4g}, {high:.4g}) F is not a positive range")
            found.setdefault(pin, {})[edge] = (low, high)
    return found


def state_name(pin, edge, clock, stored):
    return f"{pin}_{edge}_clk{clock}_q{''.join(map(str, stored))}"


def outside_of(found, ranges):
    """{state: %} of every edge's capacitance outside its pin's Liberty range; a pin without a range fails."""
    outside = {}
    for pin, states in found.items():
        if pin not in ranges:
            raise BenchError(f"no Liberty range for pin {pin}")
        for (edge, clock, stored), farads in states.items():
            outside[state_name(pin, edge, clock, stored)] = outside_pct(farads, *ranges[pin][edge])
    return outside


def check_known(result, farads=KNOWN):
    """The largest edge error of the known capacitor, in %; past KNOWN_SLACK_PCT the bench cannot be trusted."""
    readings = {state_name("D", *key): value for key, value in capacitances(result)["D"].items()}
    name, error = worst({key: abs(value / farads - 1) * 100 for key, value in readings.items()}, "edge")
    if error > KNOWN_SLACK_PCT:
        raise BenchError(f"the {farads * 1e15:g} fF capacitor reads {readings[name] * 1e15:.4g} fF at {name}, "
                         f"{error:.3g}% off, more than {KNOWN_SLACK_PCT:g}%")
    return error


def known_capacitor(setting, slew):
    netlist = setting.folder / f"{KNOWN_CELL}.spice"
    netlist.write_text(KNOWN_NETLIST)
    return measure(replace(setting, netlist=netlist), KNOWN_CELL, slew, KNOWN_PINS, held=False)


def report(argv):
    setting, cells, lib = command(argv, __doc__, lib="to compare with")
    ranges = {cell: liberty_ranges(lib, cell, [pin for pin, _ in pin_pairs(cell_pins(cell))]) for cell in cells}
    slew = kit_axes(kit_root())[0][SLEW_INDEX]
    say(BENCH, f"{len(cells)} cells and a {KNOWN * 1e15:g} fF capacitor at {setting.words}, "
               f"D and CLK slew {slew * 1e12:.1f} ps")
    results = pool_map(measure, [(setting, cell, slew) for cell in cells])
    known = pool_map(known_capacitor, [(setting, slew)])[0]

    figure("capacitor_error_pct", check_known(known))

    for result in results:
        cell = result["cell"]
        found = capacitances(result)
        for pin, states in found.items():
            for (edge, clock, stored), farads in states.items():
                low, high = ranges[cell][pin][edge]
                figure(f"{cell}_{state_name(pin, edge, clock, stored)}_ff", farads * 1e15)
                say(BENCH, f"{cell} {pin} {edge}, CLK {clock}, {''.join(map(str, stored))} stored: "
                           f"{farads * 1e15:.3f} fF, Liberty {low * 1e15:.3f} to {high * 1e15:.3f} fF")
        name, value = worst(outside_of(found, ranges[cell]))
        figure(f"{cell}_outside_pct", value)
        say(BENCH, f"{cell}: furthest outside the Liberty range {value:.2f}% ({name})")


def main(argv=None):
    return run(BENCH, lambda: report(argv))


if __name__ == "__main__":
    sys.exit(main())
