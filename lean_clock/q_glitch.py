"""Q glitch of the dynamic cells with D held."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lean_clock import FlowError
from lean_clock.bench import LIBS, BenchError, Setting, cell_pins, command, figure, moved, run, say, worst
from lean_clock.cells import pin_pairs, subckt_ports
from lean_clock.characterise import TEMPLATES
from lean_clock.verilog import read_library

BENCH = "q_glitch"
CORNER_BENCH = "q_glitch_corners"
DECK = "q_glitch.sp.j2"

# clock slews in ps, cut at the CLK max_transition of the cell, which ends the sweep
SLEWS = (20, 50, 100, 200, 300, 500, 700, 1000, 1500, 2000)
LOAD = "2f"
# A 1 ps step reads a glitch at most 1.5% of its value higher, and a 20 ps step up to 30% of it lower
STEP = "5p"
STATES = ("d0", "d1")

# clock train, times in ps
# Q is back within 0.01% of VDD of its rail 260 ps after a rising ramp on every cell at tt, at ff 1.32 V
# 125 C and at ss 1.08 V -40 C.
HIGH = 500
LOAD_HIGH = 1000
# A dynamic node leaks while the clock is low: a 1 ns low phase read the dip of lc_mdfxtp_tspc_2b at ff
# 1.32 V 125 C 5% lower than 2 ns did.
LOW = 2000
LEAD = 1000
DATA_RAMP = 50
OPEN = 1000
WARM_UP = 1
# The dip of Q with D at 1 grows over the first held edges (lc_dfxtp_tspc_1 at tt and 20 ps: 0.561, 0.573,
# 0.601 and 0.604% of VDD, then 0.605% from the fifth on); the first slew's window holds these and the
# measured edge, four in all.
SETTLE = 3
REPEATS = 1

# Supplies and temperatures bracket the kit's Liberty: slow 1.08 V 125 C, fast 1.32 V -40 C
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.32)
TEMPS = (-40, 125)

SPICE_ERROR = re.compile(r"\berror\b|aborted|timestep too small|singular matrix", re.I)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


@dataclass(frozen=True)
class Slew:
    name: str
    ps: float


@dataclass(frozen=True)
class Edge:
    start: float
    rise: float
    high: float
    fall: float
    data: int
    role: str


@dataclass(frozen=True)
class Window:
    state: str
    data: int
    slew: Slew
    start: str
    stop: str


@dataclass(frozen=True)
class Train:
    edges: tuple
    clock: tuple
    data: tuple
    windows: tuple
    stop: str
    high: float = HIGH
    low: float = LOW
    load_high: float = LOAD_HIGH
    lead: float = LEAD
    opens: float = OPEN


@dataclass(frozen=True)
class Task:
    setting: Setting
    cell: str
    deck: str
    outputs: tuple
    slews: tuple

    @property
    def where(self):
        return f"{self.cell} at {self.setting.corner.name}"


# sweep

def clock_max_transition(cell, libraries):
    """The largest CLK max_transition of the cell over the Liberty files, in ns."""
    if not libraries:
        raise BenchError(f"no Liberty to read the CLK max_transition of {cell} from")
    found = []
    for path in libraries:
        try:
            library = read_library(path)
        except FlowError as error:
            raise BenchError(f"{error}; cannot read the CLK max_transition of {cell}") from None
        cells = [group for group in library.get_groups("cell") if str(group.args[0]) == cell]
        if len(cells) != 1:
            raise BenchError(f"{path}: {'no' if not cells else len(cells)} cells {cell}, expected one")
        pins = [group for group in cells[0].get_groups("pin") if str(group.args[0]) == "CLK"]
        if len(pins) != 1:
            raise BenchError(f"{path}: {cell} has {'no' if not pins else len(pins)} CLK pins, expected one")
        values = pins[0].get_attributes("max_transition")
        if len(values) != 1:
            raise BenchError(f"{path}: the CLK pin of {cell} has {'no' if not values else len(values)} "
                             f"max_transition, expected one")
        value = values[0]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{path}: cannot read max_transition '{value}' of the CLK pin of {cell}")
        found.append(float(value))
    return max(found)


def slew_name(ps):
    return f"s{math.floor(ps + 0.5)}ps"


def sweep(max_transition):
    """The clock slews below max_transition (ns), then max_transition itself."""
    end = round(max_transition * 1e3, 6)
    last = slew_name(end)
    # A slew that would carry the end's name is the end to within half a picosecond
    return tuple(Slew(slew_name(ps), ps) for ps in SLEWS if ps < end and slew_name(ps) != last) + (Slew(last, end),)


# deck

def ps(time):
    return f"{time:.3f}".rstrip("0").rstrip(".")


def train(slews, settle=SETTLE, repeats=REPEATS):
    """Clock and data waves of one run, with a window for each D value and slew.

    D loads 1, then 0, each on an edge at the first slew followed by settle
    more edges at that slew, then repeats held edges at each slew in turn.
    The slew changes on a falling ramp, so that every rising ramp follows a
    fall of its own slew: the glitch of a slow rise depends on the fall
    before it (lc_dfxtp_etspc_1 at ff 1.32 V 125 C read 16% of VDD on a
    1000 ps rise after a 700 ps fall, and 30% after a 1000 ps one).
    """
    if settle < 0 or repeats < 1:
        raise BenchError(f"cannot hold {settle} settling and {repeats} measured edges a slew")
    first = slews[0].ps

    # list every edge as (rising slew, high flat, D, role, slew it measures)
    plan = [(first, HIGH, 0, "warm-up", None)] * WARM_UP
    for value in (1, 0):
        plan.append((first, LOAD_HIGH, value, "loads D", None))
        plan += [(first, HIGH, value, "held", None)] * settle
        plan += [(slew.ps, HIGH, value, f"held, {slew.name}", slew) for slew in slews for _ in range(repeats)]

    # lay the edges out; an edge falls at the slew of the next held edge, else at the first slew
    edges, clock, data, falls = [], [[("0", "0")]], [[("0", "0")]], []
    time, level = LOW, 0
    for index, (rise, flat, value, role, _) in enumerate(plan):
        if role == "loads D":
            data.append([(f"{ps(time - LEAD)}p", "{vdd}" if level else "0"),
                         (f"{ps(time - LEAD + DATA_RAMP)}p", "{vdd}" if value else "0")])
            level = value
        after = plan[index + 1] if index + 1 < len(plan) else None
        fall = after[0] if after and after[2] == value and after[3] != "loads D" else first
        up, down = rise / 0.6, fall / 0.6
        edges.append(Edge(time, rise, flat, fall, value, role))
        clock.append([(f"{ps(time)}p", "0"), (f"{ps(time + up)}p", "{vdd}"),
                      (f"{ps(time + up + flat)}p", "{vdd}"), (f"{ps(time + up + flat + down)}p", "0")])
        falls.append(time + up + flat)
        time += up + flat + down + LOW

    # a window from the fall before the slew's first held edge to the fall of its last
    windows = []
    for state, value in (("d1", 1), ("d0", 0)):
        load = next(index for index, edge in enumerate(edges) if edge.data == value and edge.role == "loads D")
        for slew in slews:
            held = [index for index, item in enumerate(plan) if item[2] == value and item[4] == slew]
            if slew == slews[0]:
                start = edges[load].start + first / 0.6 + OPEN
            else:
                start = falls[held[0] - 1]
            windows.append(Window(state, value, slew, ps(start), ps(falls[held[-1]])))
    stop = max(falls[index] for index, item in enumerate(plan) if item[4] is not None)
    return Train(tuple(edges), tuple(clock), tuple(data), tuple(windows), f"{ps(stop)}p")


def cell_deck(setting, cell, slews, settle=SETTLE, repeats=REPEATS):
    """The deck of one cell at the setting's corner, with its data inputs and outputs."""
    pins = cell_pins(cell)
    ports = subckt_ports(setting.netlist, cell)
    if sorted(ports) != sorted(pins):
        raise BenchError(f"{cell}: netlist ports {' '.join(ports)} differ from its pins {' '.join(pins)}")
    data = [pin for pin, _ in pin_pairs(pins)]
    outputs = tuple(pin for pin, kind in pins.items() if kind == "output")
    loose = [pin for pin, kind in pins.items() if kind == "input" and pin != "CLK" and pin not in data]
    if loose:
        raise BenchError(f"{cell}: this bench drives CLK and the data inputs only, not {' '.join(loose)}")
    deck = TEMPLATES.get_template(DECK).render(
        cell=cell, corner=setting.words, header=setting.header, netlist=Path(setting.netlist).resolve(),
        ports=ports, data=data, outputs=outputs, train=train(slews, settle, repeats), load=LOAD, step=STEP)
    return Task(setting, cell, deck, outputs, tuple(slews))


def spiceinit_text():
    """Signoff's ngspice start-up file, held to one thread."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    source = Path(folder) / ".spiceinit" if folder else None
    if source is None or not source.is_file():
        raise BenchError("$SPICE_USERINIT_DIR holds no .spiceinit (the kit's OSDI models load from it)")
    return source.read_text().rstrip("\n") + "\nset num_threads=1\n"


# figures

def read_figures(log, cell, outputs, slews):
    """{(output, state, slew in ps): % of VDD} of one run, checked against the deck's own worst-of."""
    stem = f"q_glitch_{cell}"
    expected = {f"{stem}_pct": ("worst",)}
    for output in outputs:
        for state in STATES:
            expected[f"{stem}_{output.lower()}_{state}_pct"] = ("worst", output, state)
            for slew in slews:
                expected[f"{stem}_{output.lower()}_{state}_{slew.name}_pct"] = (output, state, slew.ps)

    found = {}
    for line in log.splitlines():
        line = line.strip()
        if SPICE_ERROR.search(line):
            raise BenchError(f"ngspice: {line}")
        if not line.startswith("q_glitch"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise BenchError(f"garbled output line '{line}'")
        name, text = match.groups()
        if name not in expected:
            raise BenchError(f"unexpected figure in '{line}'")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"garbled output line '{line}'") from None
        if not math.isfinite(value) or expected[name] in found:
            raise BenchError(f"bad or repeated figure '{line}'")
        found[expected[name]] = value
    missing = [name for name, key in expected.items() if key not in found]
    if missing:
        raise BenchError(f"missing figure {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))

    # check the deck's worst-of against its sweep
    def agrees(largest, values):
        return abs(max(values) - largest) <= 1e-9 * max(1.0, max(values))

    for output in outputs:
        for state in STATES:
            values = [found[output, state, slew.ps] for slew in slews]
            if not agrees(found["worst", output, state], values):
                raise BenchError(f"{stem}_{output.lower()}_{state}_pct disagrees with its sweep")
    if not agrees(found[("worst",)], [found["worst", output, state] for output in outputs for state in STATES]):
        raise BenchError(f"{stem}_pct is not the largest of its outputs and states")
    return {key: value for key, value in found.items() if key[0] != "worst"}


def summary(values, outputs, slews):
    """Worst of each output, state and slew, and where the cell's worst lies."""
    result = {"outputs": {}, "slews": {}}
    for output in outputs:
        result["outputs"][output] = {state: max(values[output, state, slew.ps] for slew in slews) for state in STATES}
    for slew in slews:
        result["slews"][slew.ps] = {state: max(values[output, state, slew.ps] for output in outputs) for state in STATES}
    for state in STATES:
        result[state] = max(result["outputs"][output][state] for output in outputs)
    result["pct"] = max(result["d0"], result["d1"])
    result["slew_ps"], _ = worst({ps: max(figures.values()) for ps, figures in result["slews"].items()})
    result["output"], _ = worst({output: max(figures.values()) for output, figures in result["outputs"].items()})
    return result


# runs

def run_task(task, spiceinit):
    """Run one deck in its own folder under the bench's and return its summary."""
    folder = task.setting.folder / f"{task.cell}_{task.setting.corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(task.deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "run.out", "w") as out, open(folder / "run.err", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=out, stderr=err)
        # wait4 gives the CPU time of this run alone
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.out").read_text() + (folder / "run.err").read_text()
    if process.returncode != 0:
        last = [line for line in log.splitlines() if SPICE_ERROR.search(line)] or log.splitlines()[-1:]
        raise BenchError(f"{task.where}: ngspice exited {process.returncode}: {' | '.join(last[:3])}")
    try:
        values = read_figures(log, task.cell, task.outputs, task.slews)
    except BenchError as error:
        raise BenchError(f"{task.where}: {error}") from None
    result = summary(values, task.outputs, task.slews)
    result.update(values=values, seconds=time.monotonic() - start, cpu=usage.ru_utime + usage.ru_stime)
    return result


def run_tasks(bench, tasks, jobs):
    """Run every deck, one ngspice a core; any failure fails the bench after every run has ended."""
    spiceinit = spiceinit_text()
    jobs = max(1, min(jobs, len(tasks)))
    say(bench, f"{len(tasks)} runs, {jobs} at a time")
    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(task, pool.submit(run_task, task, spiceinit)) for task in tasks]
        for task, future in futures:
            try:
                result = future.result()
            except BenchError as error:
                failed.append(str(error))
                say(bench, f"FAILED {error}")
                continue
            results[task.cell, task.setting.corner.name] = result
            say(bench, f"{task.where}: {result['pct']:.3f} % at {result['slew_ps']:g} ps on {result['output']} "
                       f"(D 0 {result['d0']:.3f}, D 1 {result['d1']:.3f}), {result['seconds']:.0f} s, "
                       f"CPU {result['cpu']:.0f} s")
    if failed:
        raise BenchError(f"{len(failed)} of {len(tasks)} runs failed")
    return results


# reports

def corners():
    return [(process, vdd, temp) for process in PROCESSES for vdd in SUPPLIES for temp in TEMPS]


def plan(bench, setting, cells, libraries, at_corners):
    """Every run's deck, rendered before any simulation starts."""
    tasks = []
    for cell in cells:
        slews = sweep(clock_max_transition(cell, libraries))
        say(bench, f"{cell}: clock slews {' '.join(f'{slew.ps:g}' for slew in slews)} ps")
        places = [moved(setting, *corner) for corner in corners()] if at_corners else [setting]
        tasks += [cell_deck(place, cell, slews) for place in places]
    return tasks


def report_corner(results, cells, setting):
    for cell in cells:
        result = results[cell, setting.corner.name]
        stem = f"{BENCH}_{cell}"
        for slew in result["slews"]:
            name = slew_name(slew)
            if len(result["outputs"]) > 1:
                for output in result["outputs"]:
                    for state in STATES:
                        figure(f"{stem}_{output.lower()}_{state}_{name}_pct", result["values"][output, state, slew])
            for state in STATES:
                figure(f"{stem}_{state}_{name}_pct", result["slews"][slew][state])
        if len(result["outputs"]) > 1:
            for output, states in result["outputs"].items():
                for state in STATES:
                    figure(f"{stem}_{output.lower()}_{state}_pct", states[state])
                figure(f"{stem}_{output.lower()}_pct", max(states.values()))
        for state in STATES:
            figure(f"{stem}_{state}_pct", result[state])
        figure(f"{stem}_pct", result["pct"])
        figure(f"{stem}_worst_slew_ps", result["slew_ps"])


def report_corners(results, cells, setting):
    for cell in cells:
        stem = f"{CORNER_BENCH}_{cell}"
        every = {}
        for corner in corners():
            name = moved(setting, *corner).corner.name
            result = every[corner] = results[cell, name]
            for state in STATES:
                figure(f"{stem}_{name}_{state}_pct", result[state])
            if len(result["outputs"]) > 1:
                for output, states in result["outputs"].items():
                    figure(f"{stem}_{name}_{output.lower()}_pct", max(states.values()))
            figure(f"{stem}_{name}_pct", result["pct"])
        corner, value = worst({corner: result["pct"] for corner, result in every.items()})
        place = moved(setting, *corner)
        figure(f"{stem}_pct", value)
        figure(f"{stem}_worst_at_{place.corner.name}_pct", value)
        figure(f"{stem}_worst_slew_ps", every[corner]["slew_ps"])
        say(CORNER_BENCH, f"{cell}: worst {value:.3f} % of VDD at {place.words}, clock slew "
                          f"{every[corner]['slew_ps']:g} ps, on {every[corner]['output']}")


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells of $SIGNOFF_NETLIST; default every dynamic library cell in it")
    parser.add_argument("--corners", action="store_true",
                        help="run at the 20 corners of tt ss ff sf fs, 1.08 and 1.32 V, -40 and 125 C")
    parser.add_argument("--lib", action="append", type=Path,
                        help="Liberty to read the CLK max_transition from, repeatable; default lib/lean_clock_*.lib")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at a time, one thread each; default one a core")
    return parser.parse_args(argv)


def report(args, bench):
    start = time.monotonic()

    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and not Path(netlist).is_file():
        raise BenchError(f"$SIGNOFF_NETLIST {netlist} does not exist")
    setting, cells, _ = command(args.cells, __doc__, "dynamic")
    libraries = args.lib or sorted(LIBS.glob("lean_clock_*.lib"))
    if not libraries:
        raise BenchError(f"no {LIBS / 'lean_clock_*.lib'} to read the CLK max_transition of {' '.join(cells)} from")
    tasks = plan(bench, setting, cells, libraries, args.corners)
    results = run_tasks(bench, tasks, args.jobs)
    if args.corners:
        report_corners(results, cells, setting)
    else:
        report_corner(results, cells, setting)
    say(bench, f"{len(tasks)} runs in {time.monotonic() - start:.0f} s")


def main(argv=None):
    args = arguments(argv)
    bench = CORNER_BENCH if args.corners else BENCH
    return run(bench, lambda: report(args, bench))


if __name__ == "__main__":
    sys.exit(main())
