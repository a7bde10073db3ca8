"""Output error of a static cell with the clock stopped high and then low."""

import sys

from lean_clock.bench import cell_pins, command, figure, open_rig, pool_map, run, say, worst
from lean_clock.cells import pin_pairs
from lean_clock.characterise import LEVEL, START, Stimulus, kit_axes, ramp
from lean_clock.template import kit_root

BENCH = "retention"
HOLD = 1e-3
# long holds: a 1 us step, with breakpoints at the clock and data edges
HOLD_STEP = 1e-6
SETTLE = 0.5e-9


def retention_stimulus(inputs, data, outputs, value, slew, hold=HOLD):
    """Store the other value, capture value, move D back, hold CLK high and then low; (stimulus, edge, fall)."""
    stimulus = Stimulus(dict.fromkeys(inputs, 0) | dict.fromkeys(data, 1 - value),
                        loads=dict.fromkeys(outputs, 1e-15), max_step=HOLD_STEP, method="gear")
    preset = START + ramp(slew) / 2
    stimulus.move(["CLK"], preset, 1, slew)
    stimulus.move(["CLK"], preset + SETTLE, 0, slew)
    stimulus.move(data, preset + 1.5 * SETTLE, value, slew)
    edge = preset + 2 * SETTLE
    stimulus.move(["CLK"], edge, 1, slew)
    stimulus.move(data, edge + SETTLE, 1 - value, slew)
    fall = edge + hold
    stimulus.move(["CLK"], fall, 0, slew)
    stimulus.stop = fall + hold
    return stimulus, edge, fall


def droop(setting, cell, hold=HOLD, max_step=HOLD_STEP, pins=None):
    """{(value, phase): largest error of an output in parts of VDD} over the high and the low hold.

    The high hold starts SETTLE after the capture edge, so an output that
    does not take the value counts as its whole swing.
    """
    pins = pins or cell_pins(cell)
    rig = open_rig(setting, cell, BENCH, pins)
    data = [pin for pin, _ in pin_pairs(pins)]
    slew = kit_axes(kit_root())[0][0]
    found = {}
    for value in (0, 1):
        stimulus, edge, fall = retention_stimulus(rig.inputs, data, rig.outputs, value, slew, hold)
        stimulus.max_step = max_step
        waves = rig.run(stimulus)
        for phase, start, stop in (("high", edge + SETTLE, fall), ("low", fall, stimulus.stop)):
            found[(value, phase)] = max(waves.departure(output, value, rig.vdd, start, stop)
                                        for output in rig.outputs)
    return {"cell": cell, "droop": found}


def report(argv):
    setting, cells, _ = command(argv, __doc__, "static")
    say(BENCH, f"{' '.join(cells)} at {setting.words}, clock stopped {HOLD * 1e3:g} ms high and "
               f"{HOLD * 1e3:g} ms low, {HOLD_STEP * 1e6:g} us step")
    for result in pool_map(droop, [(setting, cell) for cell in cells]):
        cell = result["cell"]
        for (value, phase), error in sorted(result["droop"].items()):
            figure(f"{cell}_q{value}_{phase}_pct", error * 100)
        (value, phase), error = worst(result["droop"], "hold")
        figure(f"{cell}_droop_pct", error * 100)
        if error > LEVEL:
            say(BENCH, f"{cell} loses a stored {value} with the clock stopped {phase}: {error * 100:.1f}% of VDD")


def main(argv=None):
    return run(BENCH, lambda: report(argv))


if __name__ == "__main__":
    sys.exit(main())
