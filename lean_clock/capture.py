"""Capture check of an extracted flip-flop."""

import argparse
import os
import random
import re
import subprocess
import sys
from pathlib import Path

from lean_clock import FlowError
from lean_clock.cells import pin_pairs, read_cells, subckt_ports
from lean_clock.ngspice import MODELS, osdi_models
from lean_clock.template import kit_root

EDGES = 12
PERIOD_NS = 2.0
SLEW_PS = 50
LOAD_FF = 2
SEED = 1
RESULT = re.compile(r"^(q_\w+_\d+)\s*=\s*(\S+)", re.M)
PHASES = ("high", "low")
# where D turns to the other value in each period, a fifth of a period after the rising edge
DECOY = 0.7


def pattern(pins, seed=SEED):
    """Fixed pseudo-random bits for every data input, one per rising edge."""
    shuffler = random.Random(seed)
    return {pin: [shuffler.randint(0, 1) for _ in range(EDGES)] for pin in pins}


def write_deck(netlist, cell, ports, data, outputs, vdd=1.2, kit=None):
    """A deck that sets each D before a rising CLK edge and samples each Q in both clock phases.

    D takes its bit a tenth of a period after the falling edge, so it is held
    for four tenths of a period before the rising edge. A fifth of a period
    after the rising edge it turns to the other value, so that a latch open
    while CLK is high shows it at the high-phase sample. The low-phase sample
    comes after D has taken the next bit, so that a latch open while CLK is
    low shows that one.
    """
    kit = Path(kit or kit_root())
    period = PERIOD_NS * 1e-9
    slew = SLEW_PS * 1e-12
    lines = [f"* capture check of {cell}",
             f".lib {kit / MODELS} mos_tt",
             f".include {Path(netlist).resolve()}",
             f"Vvdd VDD 0 {vdd}",
             "Vvss VSS 0 0",
             f"Vclk CLK 0 PULSE(0 {vdd} {period / 2:.4g} {slew:.4g} {slew:.4g} {period / 2 - slew:.4g} {period:.4g})"]

    # data inputs
    for pin, bits in data.items():
        points, level = [], 0
        for edge, bit in enumerate(bits):
            for start, new in ((edge + 0.1, bit), (edge + DECOY, 1 - bit)):
                start *= period
                points += [f"{start:.4g} {vdd * level:.4g}", f"{start + slew:.4g} {vdd * new:.4g}"]
                level = new
        lines.append(f"V{pin} {pin} 0 PWL({' '.join(points)})")

    # cell and loads
    lines.append(f"Xdut {' '.join(ports)} {cell}")
    lines += [f"C{pin} {pin} 0 {LOAD_FF}f" for pin in outputs]

    # sample each output late in the high phase after each rising edge and late in the low phase before the next
    lines += [".control", f"tran 5p {(EDGES + 0.5) * period:.4g}"]
    for edge in range(EDGES):
        for phase, at in (("high", edge + 0.95), ("low", edge + 1.45)):
            lines += [f"meas tran q_{pin.lower()}_{phase}_{edge} find v({pin}) at={at * period:.4g}" for pin in outputs]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_results(text, outputs, vdd=1.2):
    """Logic value of each output in each phase after each edge; a missing or unreadable value fails."""
    found = dict(RESULT.findall(text))
    values = {}
    for pin in outputs:
        for phase in PHASES:
            values[pin, phase] = []
            for edge in range(EDGES):
                key = f"q_{pin.lower()}_{phase}_{edge}"
                if key not in found:
                    raise FlowError(f"capture: no value for {pin} in the {phase} phase after edge {edge} in the "
                                    f"ngspice output")
                try:
                    volts = float(found[key])
                except ValueError:
                    raise FlowError(f"capture: cannot read {key} = {found[key]}") from None
                if 0.2 * vdd < volts < 0.8 * vdd:
                    raise FlowError(f"capture: {pin} in the {phase} phase after edge {edge} sits at {volts:.3f} V, "
                                    f"between the rails")
                values[pin, phase].append(1 if volts >= 0.8 * vdd else 0)
    return values


def misses(data, values, pairs):
    """Samples at which an output differs from the data its input held before the last rising edge."""
    found = []
    for data_pin, output in pairs:
        for phase in PHASES:
            for edge, (wanted, got) in enumerate(zip(data[data_pin], values[output, phase])):
                if wanted != got:
                    found.append(f"{output} in the {phase} phase after edge {edge}: {got}, {data_pin} was {wanted}")
    return found


def check(netlist, cell, pins, ports, workdir, env=None, kit=None):
    """Run the capture deck; return the list of misses."""
    pairs = pin_pairs(pins)
    data = pattern([data_pin for data_pin, _ in pairs])
    outputs = [output for _, output in pairs]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "run.sp").write_text(write_deck(netlist, cell, ports, data, outputs, kit=kit))

    # Load the kit's OSDI models from this folder's own .spiceinit, so that the run needs no
    # PDK variables and keeps to one thread whatever the caller's setup.
    init = [f"osdi '{path}'" for path in osdi_models(kit or kit_root(), "capture")] + ["set num_threads=1"]
    (workdir / ".spiceinit").write_text("\n".join(init) + "\n")
    env = dict(os.environ if env is None else env, SPICE_USERINIT_DIR=str(workdir), OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, env=env, capture_output=True,
                              text=True, timeout=600)
    except FileNotFoundError:
        raise FlowError("capture: ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"capture: ngspice ran over 600 s in {workdir}") from None
    (workdir / "run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise FlowError(f"capture: ngspice exited {proc.returncode}, see {workdir / 'run.log'}")
    return misses(data, read_results(proc.stdout, outputs), pairs)



def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lean_clock.capture")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--workdir", type=Path, default=Path("build/capture"))
    args = parser.parse_args(argv)
    try:
        pins = read_cells()[args.cell]["pins"]
        found = check(args.netlist, args.cell, pins, subckt_ports(args.netlist, args.cell),
                      args.workdir / args.cell)
    except (FlowError, KeyError) as error:
        print(f"capture: error: {error}", file=sys.stderr)
        return 1
    for miss in found:
        print(f"capture: miss {args.cell} {miss}")
    print(f"capture: {args.cell} {EDGES} edges, {len(found)} misses")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
