"""Clock charge of each edge against the Liberty, and energy per cycle with D held."""

import sys
from dataclasses import replace

from lean_clock.bench import BenchError, cell_pins, command, figure, open_rig, pool_map, run, say
from lean_clock.cells import pin_pairs
from lean_clock.characterise import LEVEL, START, Stimulus, kit_axes, ramp
from lean_clock.lib_tables import capacitance_pins
from lean_clock.measure import charge
from lean_clock.template import kit_root

BENCH = "clock_charge"

# the kit's second slew index point, as the study's delays
SLEW_INDEX = 1
PERIOD = 2e-9
# D is 0 on edges 0 to 3 and 1 from edge 4 on; cycles 2 and 6 are measured
EDGES = 8
CAPTURE = 4
QUIET = {0: 2, 1: 6}
DATA_SLEW = 20e-12

KNOWN = 5e-15
KNOWN_CELL = "clock_charge_capacitor"
KNOWN_PINS = {"CLK": "input", "D": "input", "Q": "output", "VDD": "power", "VSS": "ground"}
KNOWN_SLACK_PCT = 1.0
# Q follows D through the resistor, so the capture checks hold on the stub too
KNOWN_NETLIST = f"""* known capacitor on the clock source
.subckt {KNOWN_CELL} CLK D Q VDD VSS
Cclk CLK VSS {KNOWN:g}
Rq D Q 1k
.ends
"""


def clock_stimulus(inputs, data, outputs, slew, period=PERIOD):
    """Clock edges with D at 0, then at 1 from the capture edge on; (stimulus, rising edge times)."""
    half = ramp(slew) / 2
    rises = [START + half + at * period for at in range(EDGES)]
    stimulus = Stimulus(dict.fromkeys(inputs, 0), loads=dict.fromkeys(outputs, 1e-15), stop=rises[-1])
    for rise in rises:
        stimulus.move(["CLK"], rise, 1, slew)
        stimulus.move(["CLK"], rise + period / 2, 0, slew)
    stimulus.move(data, rises[CAPTURE - 1] + 0.75 * period, 1, DATA_SLEW)
    return stimulus, rises


def windows(rises, slew, period=PERIOD):
    """{(kind, D): (start, stop)} of the rising edge, falling edge and whole cycle with D held."""
    half = ramp(slew) / 2
    found = {}
    for level, cycle in QUIET.items():
        begin = rises[cycle] - half
        found[("rise", level)] = (begin, begin + period / 2)
        found[("fall", level)] = (begin + period / 2, begin + period)
        found[("cycle", level)] = (begin, begin + period)
    return found


def measure(setting, cell, slew, pins=None):
    """Charge of each clock edge and of the supply over a cycle, with D held at 0 and at 1, in C."""
    pins = pins or cell_pins(cell)
    rig = open_rig(setting, cell, BENCH, pins)
    data = [pin for pin, _ in pin_pairs(pins)]
    stimulus, rises = clock_stimulus(rig.inputs, data, rig.outputs, slew)
    waves = rig.run(stimulus)

    # Q must hold 0 until D moves and 1 after the capture edge
    half = ramp(slew) / 2
    moved = rises[CAPTURE - 1] + 0.75 * PERIOD - ramp(DATA_SLEW)
    for output in rig.outputs:
        for level, start, stop in ((0, rises[1], moved), (1, rises[CAPTURE + 1] - half, stimulus.stop)):
            if waves.departure(output, level, rig.vdd, start, stop) > LEVEL:
                raise rig.failed(f"{output} does not hold {level} with D held")

    found = {}
    for (kind, level), (start, stop) in windows(rises, slew).items():
        source = "VDD" if kind == "cycle" else "CLK"
        found[f"{kind}_d{level}"] = charge(waves.time, waves.drawn[source], start, stop)
    return {"cell": cell, "vdd": rig.vdd, "charges": found}


def edge_capacitance(result):
    """{edge: F}, the mean over D of each edge's charge over VDD; an edge of the wrong sign fails."""
    charges, vdd = result["charges"], result["vdd"]
    found = {}
    for edge, sign in (("rise", 1), ("fall", -1)):
        values = [sign * charges[f"{edge}_d{level}"] for level in QUIET]
        if min(values) <= 0:
            raise BenchError(f"{result['cell']}: the clock source {'gives' if sign < 0 else 'takes'} charge on "
                             f"the {edge} edge ({values[0]:.4g} and {values[1]:.4g} C)")
        found[edge] = sum(values) / len(values) / vdd
    return found


def energy_per_cycle(result):
    """{D: J}, VDD times the supply charge of a cycle and the clock charge of its rising edge."""
    charges, vdd = result["charges"], result["vdd"]
    return {level: vdd * (charges[f"cycle_d{level}"] + charges[f"rise_d{level}"]) for level in QUIET}


def error_pct(measured, liberty):
    """{edge: %} of each edge against the Liberty, and the larger of the two."""
    for edge in ("rise", "fall"):
        if not liberty.get(edge, 0) > 0:
            raise BenchError(f"the Liberty {edge}_capacitance {liberty.get(edge)} is not a positive number")
    errors = {edge: abs(measured[edge] / liberty[edge] - 1) * 100 for edge in ("rise", "fall")}
    return errors, max(errors.values())


def liberty_capacitance(path, cell):
    """{edge: F} of CLK in a Liberty file in pF."""
    pins = capacitance_pins(path, cell)
    if "CLK" not in pins:
        raise BenchError(f"{path}: {cell} has no pin CLK")
    found = {}
    for edge in ("rise", "fall"):
        try:
            found[edge] = float(pins["CLK"][f"{edge}_capacitance"]) * 1e-12
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}: {cell} CLK has no {edge}_capacitance") from None
    return found


def check_known(result, farads=KNOWN):
    """The larger edge error of the known capacitor, in %; past KNOWN_SLACK_PCT the bench cannot be trusted."""
    stub = edge_capacitance(result)
    _, worst = error_pct(stub, {"rise": farads, "fall": farads})
    if worst > KNOWN_SLACK_PCT:
        raise BenchError(f"the {farads * 1e15:g} fF capacitor reads {stub['rise'] * 1e15:.4g} fF rising and "
                         f"{stub['fall'] * 1e15:.4g} fF falling, more than {KNOWN_SLACK_PCT:g}% off")
    return worst


def known_capacitor(setting, slew):
    netlist = setting.folder / f"{KNOWN_CELL}.spice"
    netlist.write_text(KNOWN_NETLIST)
    return measure(replace(setting, netlist=netlist), KNOWN_CELL, slew, KNOWN_PINS)


def report(argv):
    setting, cells, lib = command(argv, __doc__, lib="to compare with")
    liberty = {cell: liberty_capacitance(lib, cell) for cell in cells}
    slew = kit_axes(kit_root())[0][SLEW_INDEX]
    say(BENCH, f"{len(cells)} cells and a {KNOWN * 1e15:g} fF capacitor at {setting.words}, "
               f"clock slew {slew * 1e12:.1f} ps, {PERIOD * 1e9:g} ns period")
    results = pool_map(measure, [(setting, cell, slew) for cell in cells])
    known = pool_map(known_capacitor, [(setting, slew)])[0]

    figure("capacitor_error_pct", check_known(known))

    for result in results:
        cell = result["cell"]
        measured = edge_capacitance(result)
        errors, worst = error_pct(measured, liberty[cell])
        energy = energy_per_cycle(result)
        for edge in ("rise", "fall"):
            figure(f"{cell}_{edge}_ff", measured[edge] * 1e15)
            figure(f"{cell}_{edge}_error_pct", errors[edge])
        figure(f"{cell}_error_pct", worst)
        for level in QUIET:
            figure(f"{cell}_energy_d{level}_fj", energy[level] * 1e15)
        say(BENCH, f"{cell}: CLK {measured['rise'] * 1e15:.3f} fF rising, {measured['fall'] * 1e15:.3f} fF "
                   f"falling, Liberty {liberty[cell]['rise'] * 1e15:.3f} and {liberty[cell]['fall'] * 1e15:.3f} fF")


def main(argv=None):
    return run(BENCH, lambda: report(argv))


if __name__ == "__main__":
    sys.exit(main())
