"""Characterisation of the extracted cells."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from lean_clock import BUILD, ROOT, FlowError
from lean_clock.cells import pin_pairs, read_cells, read_toml, subckt_ports
from lean_clock.measure import (SLEW_HIGH, SLEW_LOW, MeasureError, charge, crossing, mean, transition,
                                worst_departure)
from lean_clock.ngspice import MODELS
from lean_clock.template import kit_root

LIMITS = ROOT / "signoff" / "lean_clock.limits.toml"
EXTRACTED = BUILD / "extracted"
CHAR = BUILD / "char"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("lean_clock", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

# simulation
MAX_STEP = 5e-12
# A search decides on a race, where 5 ps steps still moved the setup of lc_dfxtp_tspc_1 by 0.56 ps
CONSTRAINT_STEP = 4e-12
CONSTRAINT_GROUPS = ("setup", "hold", "pulse", "window")
# Gear at 5 ps steps put that setup 2.4 ps off its 1 ps value, trap 0.56 ps
OPTIONS = "method=trap"
FAST_INDEX = 0
CONSTRAINT_POINTS = (0, 3, 6)

# criteria
PUSH_OUT = 0.10
LEVEL = 0.10
SETTLED = 0.02
SEARCH_STEPS = 6
WIDEN_STEPS = 4
SLEW_STEPS = 6
SLEW_MARGIN = 0.8
SLEW_PROCESSES = ("sf", "fs")

# timing of the stimulus
START = 0.2e-9
SETTLE = 1e-9
SETTLE_LIGHT = 0.4e-9
MARGIN = 0.1e-9
SETUP_MARGIN = 0.5e-9
WIDTH = 60e-12
# each clock phase of a hold trial from the stored value lasts its ramp and this much more
HOLD_PHASE = 1e-9
# Near the edge of a hold, Q's level in that trial moved 0.9 points of VDD between 4 ps and 1 ps steps and
# 0.1 at 2 ps, so a level within HOLD_GUARD of the limit is taken again at the finer step.
HOLD_FINE_STEP = 2e-12
HOLD_GUARD = 0.03
PHASE_TRIES = 3
# long holds, here and in the min_clock bench: gear, a 1 us step and at least LONG_POINTS steps over the long
# phase, because a flip is placed only to within a step, with a breakpoint at every edge
LONG_STEP = 1e-6
LONG_POINTS = 100
# ... and a source corner every PACE, or a PACE_POINTS-th of a slower clock ramp, through the short phases
# around the capture edge and the end of a long phase
PACE = 5e-12
PACE_POINTS = 50
# the long low phase before the capture edge of a setup or hold trial: longer than any D ramp of the grid and its
# setup, so that the input latch is open before D moves
LONG_LOW = 10e-9
# holding time with D clear, here and in the min_clock bench: the longest phase from 0.5 ns (a rate of 1 GHz)
# to 1 ms (500 Hz), found by halving in log space, D leaving CLEAR after the clock ramp
SHORTEST = 0.5e-9
LONGEST = 1e-3
HOLDING_STEPS = 12
CLEAR = 0.5e-9
# how many final brackets a limit may move later after its search
LATER_STEPS = 32
WINDOW_STEPS = 64
PULSE_STEPS = 16
LEAK_WAIT = 30e-9
LEAK_STEP = 50e-12
GMIN_LOW = 1e-15
GMIN_SLACK = 1e-12
LEAK_AVERAGE = 0.1e-9
SLOPE_SPAN = 10e-12

# place of a group in the chain of jobs of one cell and corner, so that the pool works down every chain at
# once; the hold job is the longest, and power needs only the slew limits, so it fills the gaps
CHAIN = {"slew_limit": 0, "delay": 1, "pulse": 2, "holding": 3, "hold": 4, "setup": 5, "window": 6, "power": 7}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path=LIMITS):
    """The signed-off corners of the locked specification."""
    path = Path(path)
    data = read_toml(path, "specification")
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise FlowError(f"{path}: corner {entry.get('name', '?')} lacks a process, vdd or temp") from None
    if not corners:
        raise FlowError(f"{path}: no [[corner]]")
    return corners


def supply_text(vdd):
    """A supply as file and corner names write it, as 1p32."""
    return f"{vdd:.2f}".replace(".", "p")


def temperature_text(temp):
    """A temperature as file and corner names write it, as 125 or m40."""
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def corner_name(process, vdd, temp):
    """A corner's name from its process, supply and temperature, as ff_1p32v_125c."""
    return f"{process}_{supply_text(vdd)}v_{temperature_text(temp)}c"


def slew_corners(corners):
    """Each signed-off corner, and sf and fs at the supply and temperature of each."""
    found = list(corners)
    for corner in corners:
        for process in SLEW_PROCESSES:
            found.append(Corner(corner_name(process, corner.vdd, corner.temp), process, corner.vdd, corner.temp))
    return found


def kit_axes(kit):
    """(slews, loads) in s and F, from the delay template of the kit's typical Liberty."""
    path = Path(kit) / KIT_LIB
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: the kit's Liberty not found") from None
    match = re.search(rf"lu_table_template\s*\(\s*{DELAY_TEMPLATE}\s*\)\s*\{{(.*?)\}}", text, re.S)
    if not match:
        raise FlowError(f"{path}: no lu_table_template {DELAY_TEMPLATE}")
    axes = []
    for index in ("index_1", "index_2"):
        found = re.search(rf"{index}\s*\(\s*\"([^\"]*)\"", match.group(1))
        try:
            values = [float(word) for word in found.group(1).split(",")]
        except (AttributeError, ValueError):
            raise FlowError(f"{path}: cannot read {index} of {DELAY_TEMPLATE}") from None
        if len(values) < 3 or sorted(values) != values:
            raise FlowError(f"{path}: {index} of {DELAY_TEMPLATE} must rise through three or more points")
        axes.append(values)
    return [value * 1e-9 for value in axes[0]], [value * 1e-12 for value in axes[1]]


def cut_axis(axis, limit):
    """The axis below limit, ending at limit, refilled to its own length.

    Points above 90% of the limit are dropped so that the last step is not
    tiny. Geometric midpoints go into the widest gaps above the second point
    until the count is back, so that the first two index points stay.
    """
    if limit >= axis[-1]:
        return list(axis)
    if limit <= axis[0]:
        raise FlowError(f"slew limit {limit * 1e12:.4g} ps lies below the first index point {axis[0] * 1e12:.4g} ps")
    points = [value for value in axis if value < 0.9 * limit] + [limit]
    while len(points) < len(axis):
        gaps = range(1, len(points) - 1) if len(points) > 2 else range(1)
        widest = max(gaps, key=lambda at: points[at + 1] / points[at])
        points.insert(widest + 1, math.sqrt(points[widest] * points[widest + 1]))
    return points


def ramp(slew):
    """Full length of a straight ramp whose 20-80% time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


# stimulus and waves

@dataclass
class Stimulus:
    start: dict
    events: list = field(default_factory=list)
    loads: dict = field(default_factory=dict)
    stop: float = 0.0
    max_step: float = None
    method: str = None
    # pins whose edges keep the order given and may turn back a ramp that has not ended
    clip: tuple = ()
    # {pin: [(start, stop)]}: windows in which the pin's source gets a corner every pace
    paced: dict = field(default_factory=dict)
    pace: float = None

    def move(self, pins, at, level, slew):
        """Turn pins to level with their 50% point at time at."""
        for pin in pins:
            self.events.append((at, pin, level, slew))

    def pwl(self, pin, vdd):
        level = self.start[pin]
        points = [(0.0, level * vdd)]
        # a clipped pin keeps its edges in the order given, so that a pulse may end before it starts
        events = [event for event in self.events if event[1] == pin]
        for at, _, new, slew in (events if pin in self.clip else sorted(events)):
            if new == level:
                raise FlowError(f"stimulus: {pin} is already {level} at {at:.4g} s")
            begin = at - ramp(slew) / 2
            if begin <= points[-1][0]:
                if pin not in self.clip or len(points) < 3:
                    raise FlowError(f"stimulus: {pin} edges overlap at {at:.4g} s")
                points = clipped(points, begin, ramp(slew), new * vdd)
            else:
                points += [(begin, level * vdd), (begin + ramp(slew), new * vdd)]
            level = new
        return paced(points, self.paced.get(pin, []), self.pace)


def pace_of(clock_slew):
    """Spacing of the source corners that pace a long run through the edges of this clock slew."""
    return max(PACE, ramp(clock_slew) / PACE_POINTS)


def paced(points, windows, pace=None):
    """Points with a corner every pace in each window, on the wave, so that ngspice takes a time point at each.

    A run whose maximum step is set by a long phase then still takes fine
    steps through the short phases around an edge.
    """
    pace = pace or PACE
    windows = [(start, stop) for start, stop in windows if stop > start]
    if not windows:
        return points
    times, volts = np.array([at for at, _ in points]), np.array([level for _, level in points])
    added = np.concatenate([np.arange(start, stop, pace) for start, stop in windows])
    # corners within a femtosecond of one of the wave's own would make ngspice's time points collide
    added = added[np.min(np.abs(added[:, None] - times[None, :]), axis=1) > 1e-15]
    merged = np.union1d(times, added)
    merged = merged[np.concatenate(([True], np.diff(merged) > 1e-15))]
    return list(zip(merged.tolist(), np.interp(merged, times, volts).tolist()))


def clipped(points, begin, length, target):
    """Points of a wave whose last ramp is turned back by a ramp that starts before it ends.

    The two ramps meet where their lines cross. A turn that comes before the
    last ramp has started leaves no pulse at all.
    """
    (first, low), (last, high) = points[-2], points[-1]
    rising = (high - low) / (last - first)
    turning = (target - high) / length
    meet = (high - low + first * rising - begin * turning) / (rising - turning)
    if meet <= first:
        return points[:-1]
    return points[:-1] + [(meet, low + (meet - first) * rising), (begin + length, target)]


@dataclass
class Waves:
    time: np.ndarray
    volts: dict
    drawn: dict

    def departure(self, pin, level, vdd, start, stop):
        return worst_departure(self.time, self.volts[pin], level * vdd, vdd, start, stop)

    def at(self, pin, when):
        return float(np.interp(when, self.time, self.volts[pin]))


class Rig:
    """A cell's deck loaded in one ngspice session, run once for each stimulus."""

    def __init__(self, spec, folder):
        from lean_clock.ngspice import Session
        self.spec, self.folder = spec, Path(folder)
        self.corner = Corner(**spec["corner"])
        self.vdd = self.corner.vdd
        self.inputs, self.outputs = spec["inputs"], spec["outputs"]
        self.where = f"{spec['cell']} at {self.corner.name} ({spec['group']}, deck {self.folder / 'deck.sp'})"
        deck = TEMPLATES.get_template("char.sp.j2").render(
            cell=spec["cell"], corner=self.corner, group=spec["group"], models=Path(spec["kit"]) / MODELS,
            options=OPTIONS, netlist=Path(spec["netlist"]).resolve(), inputs=self.inputs,
            outputs=self.outputs, ports=spec["ports"], header=spec.get("header"))
        (self.folder / "deck.sp").write_text(deck)
        (self.folder / "ngspice.log").write_text("")
        self.session = Session(spec["kit"], self.folder / "ngspice.log", self.where)
        self.session.load(deck)
        sources = ["vvdd"] + [f"v{pin.lower()}" for pin in self.inputs]
        self.vectors = [f"v({pin.lower()})" for pin in self.inputs + self.outputs] + [f"i({name})" for name in sources]
        self.session.command("save time " + " ".join(self.vectors))
        self.max_step = spec.get("max_step", MAX_STEP)
        self.runs = 0

    def run(self, stimulus, nodes=False):
        """Waves of one transient; with nodes, also {node: volts} of every node inside the cell."""
        for pin in self.inputs:
            self.session.alter_pwl(f"v{pin.lower()}", stimulus.pwl(pin, self.vdd))
        for pin in self.outputs:
            self.session.command(f"alter cload_{pin.lower()} = {stimulus.loads.get(pin, 1e-15):.6e}")
        if nodes:
            self.session.command("save all")
        found = self.session.tran(stimulus.stop, stimulus.max_step or self.max_step, self.vectors, stimulus.method)
        self.runs += 1
        if nodes:
            inner = {name: self.session.vector(name) for name in self.session.names() if name.startswith("xdut.")}
            self.session.command("delete all")
            self.session.command("save time " + " ".join(self.vectors))
        volts = {pin: found[f"v({pin.lower()})"] for pin in self.inputs + self.outputs}
        drawn = {"VDD": -found["i(vvdd)"]}
        drawn.update((pin, -found[f"i(v{pin.lower()})"]) for pin in self.inputs)
        waves = Waves(found["time"], volts, drawn)
        return (waves, inner) if nodes else waves

    def failed(self, what):
        return FlowError(f"{self.where}: {what}")


# search

def search(judge, seed, width, floor=None, steps=SEARCH_STEPS, widen=WIDEN_STEPS):
    """Least passing value of x, where judge(x) gives a score that is at most 0 on a pass.

    A score of inf is a plain failure. The first two steps try seed - width
    and seed + width; where they do not bracket the threshold, the bracket is
    widened up to widen more times, each widening doubling it and earning one
    more halving. The remaining steps halve the bracket. Returns (the passing
    end, [(x, score)] of every trial).

    Halving, not false position: the score is flat across the passing side
    and steep near the threshold, so a secant step crept towards the
    threshold by a tenth of the bracket at a time and left tables 50 ps wide
    of it.
    """
    if not width > 0:
        raise FlowError(f"search: width {width} must be positive")
    tried = []

    def score(x):
        value = judge(x)
        if math.isnan(value):
            raise FlowError(f"search: the score at {x:.4g} is not a number")
        tried.append((x, value))
        return value <= 0

    low, high = seed - width, seed + width
    if floor is not None:
        low, high = max(low, floor), max(high, floor + width)
    low_passes, high_passes = score(low), score(high)
    halvings = steps - 2
    for turn in range(widen + 1):
        if not high_passes:
            if turn == widen:
                raise FlowError(f"search: no pass up to {high:.4g}")
            low = high
            high += width * 2 ** (turn + 1)
            high_passes = score(high)
        elif low_passes:
            if floor is not None and low <= floor:
                return low, tried
            if turn == widen:
                raise FlowError(f"search: no failure down to {low:.4g}")
            high = low
            low -= width * 2 ** (turn + 1)
            if floor is not None:
                low = max(low, floor)
            low_passes = score(low)
        else:
            break
        halvings += 1
    for _ in range(halvings):
        middle = (low + high) / 2
        if score(middle):
            high = middle
        else:
            low = middle
    return high, tried


def log_search(passes, low, high, steps=SLEW_STEPS):
    """Largest passing value between low and high by halving in log space; (value, [(x, passed)])."""
    if not 0 < low < high:
        raise FlowError(f"search: the range {low:.4g} to {high:.4g} must be positive and rising")
    tried = []

    def judge(x):
        result = bool(passes(x))
        tried.append((x, result))
        return result

    if judge(high):
        return high, tried
    if not judge(low):
        raise FlowError(f"search: fails at the lowest value {low:.4g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if judge(middle):
            low = middle
        else:
            high = middle
    return low, tried


# captures

def capture_pairs(spec):
    return [tuple(pair) for pair in spec["pairs"]]


def settled_departure(waves, pin, level, vdd, start, stop):
    """Largest distance from level's rail, in parts of VDD, after the pin reaches it; inf where it never does."""
    rising = level == 1
    try:
        reach = crossing(waves.time, waves.volts[pin], (1 - LEVEL / 2 if rising else LEVEL / 2) * vdd, rising, start, stop)
    except MeasureError:
        return math.inf
    return waves.departure(pin, level, vdd, reach, stop)


def settled_after(waves, pin, level, vdd, start, stop):
    """Whether the pin reaches level's rail after start and stays within LEVEL of it until stop."""
    return settled_departure(waves, pin, level, vdd, start, stop) <= LEVEL


def capture_score(rig, stimulus, edge, targets, reference):
    """Worst push-out less PUSH_OUT over the outputs, or inf where one fails to take its value and hold it to the end.

    A level that ends within HOLD_GUARD of LEVEL is taken again at
    HOLD_FINE_STEP, as in the trial from the stored value: with both clock
    phases at their minimum widths the setup of lc_dfxtp_tspc_1 at tt is
    decided by Q's level, and a 4 ps step put it 1.56 ps earlier than 1 ps
    did, 2 ps 0.33 ps earlier.
    """
    for step in (stimulus.max_step or rig.max_step, HOLD_FINE_STEP):
        stimulus.max_step = step
        waves = rig.run(stimulus)
        worst, levels = -math.inf, []
        for pin, level in targets.items():
            try:
                middle = crossing(waves.time, waves.volts[pin], 0.5 * rig.vdd, level == 1,
                                  edge - ramp(rig.spec["fast"]))
            except MeasureError:
                worst = math.inf
                break
            away = settled_departure(waves, pin, level, rig.vdd, middle, stimulus.stop)
            # the output must first come within LEVEL / 2 of its rail, and then stay within LEVEL of it
            after = waves.time >= middle
            closest = float(np.min(np.abs(waves.volts[pin][after] - level * rig.vdd))) / rig.vdd
            levels += [away, closest + LEVEL / 2]
            worst = max(worst, (middle - edge) / reference[pin] - 1 - PUSH_OUT if away <= LEVEL else math.inf)
        if step <= HOLD_FINE_STEP or all(abs(away - LEVEL) > HOLD_GUARD for away in levels):
            break
    return worst


# slew limit

def slew_passes(rig, slew, load):
    """Whether every edge of a capture train at this clock slew leaves Q right and steady.

    D holds its value over some edges, where Q must stay within LEVEL of its
    rail, and changes before others, where Q must reach the new rail and stay.
    """
    pattern = (0, 1, 1, 0, 0, 1)
    data = [pin for pin, _ in capture_pairs(rig.spec)]
    edge_ramp, fast = ramp(slew), rig.spec["fast"]
    phase = edge_ramp + 2 * rig.spec["settle"]
    stimulus = Stimulus(dict.fromkeys(rig.inputs, 0), loads=dict.fromkeys(rig.outputs, load),
                        max_step=max(rig.max_step, edge_ramp / 100))
    rises = [START + edge_ramp / 2 + 2 * phase * at for at in range(len(pattern))]
    for at, rise in enumerate(rises):
        stimulus.move(["CLK"], rise, 1, slew)
        stimulus.move(["CLK"], rise + phase, 0, slew)
        if at + 1 < len(pattern) and pattern[at + 1] != pattern[at]:
            stimulus.move(data, rise + 1.5 * phase, pattern[at + 1], fast)
    stimulus.stop = rises[-1] + 2 * phase
    waves = rig.run(stimulus)
    for at in range(1, len(pattern)):
        start, stop = rises[at] - edge_ramp / 2, (rises[at + 1] if at + 1 < len(rises) else stimulus.stop) - edge_ramp / 2
        for _, output in capture_pairs(rig.spec):
            if pattern[at] == pattern[at - 1]:
                if waves.departure(output, pattern[at], rig.vdd, start, stop) > LEVEL:
                    return False
            elif not settled_after(waves, output, pattern[at], rig.vdd, start, stop):
                return False
    return True


def run_slew_limit(rig):
    spec = rig.spec
    limit, tried = log_search(lambda slew: slew_passes(rig, slew, spec["loads"][0]),
                              spec["slews"][0], spec["slews"][-1])
    return {"limit": limit, "tried": tried}


# delay, slew and output energy

def delay_point(rig, slew, load, settle):
    """Clock-to-Q delay, output slew and supply energy of a rising and a falling capture.

    Each high phase lasts long enough for the output to settle (settle is a
    first guess of that time), and twice as long again where it did not. The
    low phases only need D and the inner nodes to settle.
    """
    spec, vdd = rig.spec, rig.vdd
    data = [pin for pin, _ in capture_pairs(spec)]
    fast, edge_ramp = spec["fast"], ramp(slew)
    low = edge_ramp + spec["settle"]
    high = edge_ramp + max(settle, spec["settle"])
    for _ in range(PHASE_TRIES):
        preset = START + ramp(fast) / 2
        rise_1 = preset + high + low
        rise_2 = rise_1 + high + low
        stop = rise_2 + high
        stimulus = Stimulus(dict.fromkeys(rig.inputs, 0), loads=dict.fromkeys(rig.outputs, load), stop=stop)
        stimulus.move(["CLK"], preset, 1, fast)
        stimulus.move(["CLK"], preset + high, 0, fast)
        stimulus.move(["CLK"], rise_1, 1, slew)
        stimulus.move(["CLK"], rise_1 + high, 0, slew)
        stimulus.move(["CLK"], rise_2, 1, slew)
        stimulus.move(data, preset + high + low / 2, 1, fast)
        stimulus.move(data, rise_1 + high + low / 2, 0, fast)
        waves = rig.run(stimulus)
        windows = {1: (rise_1 - edge_ramp / 2, rise_1 + high - edge_ramp / 2), 0: (rise_2 - edge_ramp / 2, stop)}
        if all(abs(waves.at(pin, windows[1][0]) - 0) <= SETTLED * vdd for pin in rig.outputs) and \
                all(abs(waves.at(pin, windows[level][1]) - level * vdd) <= SETTLED * vdd
                    for level in (0, 1) for pin in rig.outputs):
            break
        high = edge_ramp + 2 * (high - edge_ramp)
    else:
        raise rig.failed(f"an output is not within {SETTLED:.0%} of the rail that the edge should set after a "
                         f"{(high - edge_ramp) / 2 * 1e9:.3g} ns phase at slew {slew * 1e12:.4g} ps, load "
                         f"{load * 1e15:.4g} fF: the cell does not capture, or does not settle")

    point = {}
    for level, edge in ((1, rise_1), (0, rise_2)):
        start, stop = windows[level]
        sense = "rise" if level else "fall"
        for pin in rig.outputs:
            try:
                middle, out_slew = transition(waves.time, waves.volts[pin], vdd, level == 1, start, stop)
            except MeasureError as error:
                raise rig.failed(f"{pin} misses its {sense} at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF: "
                                 f"{error}") from None
            if not settled_after(waves, pin, level, vdd, middle, stop):
                raise rig.failed(f"{pin} does not hold its {sense} at slew {slew * 1e12:.4g} ps, "
                                 f"load {load * 1e15:.4g} fF")
            point[f"{pin}_{sense}_delay"] = middle - edge
            point[f"{pin}_{sense}_slew"] = out_slew
        loads = dict.fromkeys(rig.outputs, load) if level else {}
        point[f"{sense}_energy"] = energy(waves, vdd, start, stop, loads) / len(rig.outputs)
        point[f"clock_{sense}_charge"] = charge(waves.time, waves.drawn["CLK"], start, stop)
    return point


def run_delay(rig):
    spec = rig.spec
    loads = spec["loads"]
    table = []
    for slew in spec["clock_slews"]:
        row, settle = [], 0.0
        for at, load in enumerate(loads):
            point = delay_point(rig, slew, load, settle)
            # guess the next load's settling from this one's slowest edge
            heavier = loads[min(at + 1, len(loads) - 1)] / load
            settle = max(point[f"{pin}_{sense}_delay"] + 3 * point[f"{pin}_{sense}_slew"] * heavier
                         for pin in rig.outputs for sense in ("rise", "fall"))
            row.append(point)
        table.append(row)
    return {"points": table}


def high_phase(clock_slew, delay):
    """A high phase that ends once an output at the light load has settled after the edge."""
    return max(ramp(clock_slew) + MARGIN, ramp(clock_slew) / 2 + 2 * delay + SETTLE_LIGHT)


# capture cycles at the published widths

def settled_before(spec, clock_slew, low):
    """Time from the capture edge of a fast D edge that has settled before the phase that precedes that edge."""
    return -(low + ramp(clock_slew) / 2 + spec["setup_margin"] + ramp(spec["fast"]) / 2)


def cycle_stimulus(spec, before, moves, clock_slew, phases):
    """A preset that stores before, then one capture edge between phases of the given lengths.

    phases holds the low phase before the capture edge, the high phase after
    it and the low phase after that, each between 50% points; the run stops
    where the next rising ramp would start. moves holds (time from the
    capture edge, level, slew) of each D edge, which every data pin takes.
    The preset is a fast rising edge with D at before, and its high phase
    lasts until the outputs have settled and every D ramp starts clear of
    it. Returns (stimulus, capture edge, time at which the stored value is
    read).
    """
    data = [pin for pin, _ in capture_pairs(spec)]
    low, high, after = phases
    fast, clock_ramp = ramp(spec["fast"]), ramp(clock_slew)
    stimulus = Stimulus(dict.fromkeys(spec["inputs"], 0) | dict.fromkeys(data, before),
                        loads=dict.fromkeys(spec["outputs"], spec["loads"][0]), clip=tuple(data))
    preset = START + fast / 2
    free = preset + fast / 2 + spec["margin"]
    fall = max([preset + fast / 2 + spec["settle"] + clock_ramp / 2]
               + [free + ramp(slew) / 2 - at - low for at, _, slew in moves])
    edge = fall + low

    # preset, the phase before the capture edge, the capture, the two phases after it
    stimulus.move(["CLK"], preset, 1, spec["fast"])
    stimulus.move(["CLK"], fall, 0, clock_slew)
    stimulus.move(["CLK"], edge, 1, clock_slew)
    stimulus.move(["CLK"], edge + high, 0, clock_slew)
    for at, level, slew in moves:
        stimulus.move(data, edge + at, level, slew)
    stimulus.stop = edge + high + after - clock_ramp / 2
    return stimulus, edge, fall - clock_ramp / 2


def held_movement(rig, stimulus, edge, stored, value):
    """{output: largest distance from value's rail, in parts of VDD} from the capture edge to the end.

    An output that is off its rail before the capture fails the run,
    because the figure would then not be a hold's. Where an output ends
    within HOLD_GUARD of LEVEL, the run is made again at HOLD_FINE_STEP and
    that one stands.
    """
    for step in (stimulus.max_step or rig.max_step, HOLD_FINE_STEP):
        stimulus.max_step = step
        waves = rig.run(stimulus)
        for output in rig.outputs:
            if abs(waves.at(output, stored) - value * rig.vdd) > LEVEL * rig.vdd:
                raise rig.failed(f"{output} is not at {value} before the capture edge, so the preset did not "
                                 f"store it")
        found = {output: waves.departure(output, value, rig.vdd, edge, stimulus.stop) for output in rig.outputs}
        if all(abs(level - LEVEL) > HOLD_GUARD for level in found.values()):
            break
    return found


def trial_score(rig, trial, new, clock_slew, phases, reference):
    """Score of one trial, (value before the capture, D edges): the push-out of a capture, inf where Q leaves its band.

    A trial that starts from new judges only that every output stays
    within LEVEL of its rail.
    """
    before, moves = trial
    stimulus, edge, stored = cycle_stimulus(rig.spec, before, moves, clock_slew, phases)
    if before != new:
        return capture_score(rig, stimulus, edge, dict.fromkeys(rig.outputs, new), reference)
    held = held_movement(rig, stimulus, edge, stored, new)
    return -1.0 if max(held.values()) <= LEVEL else math.inf


def low_phases(spec, kind, offset, clock_slew, data_slew, low):
    """The low phases before the capture edge that a setup or hold offset is judged with: low and a long one.

    The long one lasts LONG_LOW, or longer where the input latch would not
    be open setup_margin before the D edge at the offset starts to move. A
    latch that is open while a slow D crosses mid-rail is left at a ratioed
    level when CLK rises: lc_mdfxtp_tspc_2b at tt captured a 0 that D
    brought 1 ps before the edge in 2.5 ns through its 99 ps minimum low
    phase, and lost it through 0.5, 2 and 10 ns.
    """
    start = (-offset if kind == "setup" else offset) - ramp(data_slew) / 2
    return [low, max(LONG_LOW, -start + ramp(clock_slew) / 2 + spec["setup_margin"])]


def long_phase_lengths(spec, value, phases, at):
    """The phases of each long-phase trial: the high or the low phase after the edge lasts half the holding time.

    The holding time is that of the at-th constraint clock slew, because a
    slow edge at the end of a long phase can upset a node that a fast one
    leaves alone: lc_dfxtp_tspc_1 at tt keeps a stored 0 through 0.5 ms of
    high phase ended by an 18.6 ps edge, and ``Q`` moved 25% of VDD at the
    2.5 ns edge that ended 0.25 ms.
    """
    low, high, _ = phases
    holding = spec["holding"][str(value)]
    return [(low, holding["high"][at] / 2, low), (low, high, holding["low"][at] / 2)]


def long_cycle(spec, before, moves, clock_slew, lengths, short):
    """A capture cycle with a long phase, run with the step rule of long holds.

    short holds the phases at their short lengths, of which the long cycle
    stretches one. The source corners pace the run from the stored value
    through a cycle at the short lengths and SETTLE beyond, and through the
    edge that ends a long high phase.
    """
    stimulus, edge, stored = cycle_stimulus(spec, before, moves, clock_slew, lengths)
    low, high, after = lengths
    clock_ramp = ramp(clock_slew)
    stimulus.max_step = min(LONG_STEP, max(high, after) / LONG_POINTS)
    stimulus.method = "gear"
    settled = edge + short[1] + short[0] + clock_ramp / 2 + max(SETTLE, 2 * clock_ramp)
    windows = [(stored, min(settled, stimulus.stop))]
    if high > short[1]:
        windows.append((edge + high - clock_ramp / 2, min(edge + high + clock_ramp / 2 + SETTLE, stimulus.stop)))
    stimulus.paced, stimulus.pace = {"CLK": windows}, pace_of(clock_slew)
    return stimulus, edge, stored


def long_phases_hold(rig, trials, new, at, phases):
    """Whether Q keeps its band through half the holding time of its state, the high and then the low phase long.

    The runs take the step rule of long holds: gear, a maximum step of
    LONG_STEP or a LONG_POINTS-th of the long phase, and a breakpoint at
    every edge.
    """
    clock_slew = rig.spec["constraint_clock_slews"][at]
    for before, moves in trials:
        for lengths in long_phase_lengths(rig.spec, new, phases, at):
            stimulus, edge, stored = long_cycle(rig.spec, before, moves, clock_slew, lengths, phases)
            waves = rig.run(stimulus)
            for output in rig.outputs:
                if before == new:
                    kept = waves.departure(output, new, rig.vdd, edge, stimulus.stop) <= LEVEL
                else:
                    kept = settled_after(waves, output, new, rig.vdd, edge, stimulus.stop)
                if not kept:
                    return False
    return True


def final_bracket(end, tried):
    """Width of a search's last bracket: its passing end less the latest failure below it."""
    below = [x for x, score in tried if score > 0 and x < end]
    if not below:
        raise FlowError(f"search: no failure below the passing end {end:.4g}")
    return end - max(below)


def step_later(value, bracket, passes, steps=LATER_STEPS):
    """(first of value, value + bracket, ... that passes, brackets stepped); passes(value, stepped)."""
    for stepped in range(steps + 1):
        if passes(value, stepped):
            return value, stepped
        value += bracket
    raise FlowError(f"still failing {steps} brackets of {bracket * 1e12:.4g} ps later")


def widths_at(spec, at, delay):
    """(low before the edge, high after it, low after that) at a constraint clock slew: minimum widths, then a judged phase."""
    clock_slew = spec["constraint_clock_slews"][at]
    return spec["widths"]["low"][at], spec["widths"]["high"][at], high_phase(clock_slew, delay)


def constraint_trials(spec, kind, new, offset, clock_slew, data_slew, low):
    """The trials of one setup or hold offset, each (value before the capture, D edges).

    For setup, D moves from the stored value to new offset before the edge.
    For hold, D takes new before the phase that precedes the edge and leaves
    it offset after the edge, once with the other value stored and once with
    new stored already, because a TSPC cell that holds the value can lose it
    to a D that leaves earlier than one that has to be captured.
    """
    if kind == "setup":
        return [(1 - new, [(-offset, new, data_slew)])]
    leave = (offset, 1 - new, data_slew)
    arrive = min(settled_before(spec, clock_slew, low),
                 offset - ramp(data_slew) / 2 - spec["setup_margin"] - ramp(spec["fast"]) / 2)
    return [(1 - new, [(arrive, new, spec["fast"]), leave]), (new, [leave])]


def constraint_judge(rig, kind, new, at, data_slew):
    """Score of a setup or hold offset that captures new at the at-th constraint clock slew; at most 0 passes."""
    spec = rig.spec
    sense = "rise" if new else "fall"
    clock_slew = spec["constraint_clock_slews"][at]
    reference = {pin: spec["reference"][f"{pin}_{sense}"][at] for pin in rig.outputs}
    phases = widths_at(spec, at, max(reference.values()))

    def judge(offset):
        for low in low_phases(spec, kind, offset, clock_slew, data_slew, phases[0]):
            for trial in constraint_trials(spec, kind, new, offset, clock_slew, data_slew, low):
                score = trial_score(rig, trial, new, clock_slew, (low,) + phases[1:], reference)
                if score > 0:
                    return score
        return score

    return judge


def run_constraint(rig, kind):
    spec = rig.spec
    outputs = rig.outputs
    dynamic = "holding" in spec
    table, brackets, moved = {"rise": [], "fall": []}, {"rise": [], "fall": []}, []
    trials = 0
    for sense, new in (("rise", 1), ("fall", 0)):
        # Liberty names a constraint by the edge of D: setup by the edge that brings new, hold by the one that takes it away
        edge_name = sense if kind == "setup" else {"rise": "fall", "fall": "rise"}[sense]
        seed = spec["seed"][kind]
        for data_slew in spec["data_slews"]:
            row, spans = [], []
            for at, clock_slew in enumerate(spec["constraint_clock_slews"]):
                judge = constraint_judge(rig, kind, new, at, data_slew)
                phases = widths_at(spec, at, max(spec["reference"][f"{pin}_{sense}"][at] for pin in outputs))

                def passes(offset, stepped):
                    if stepped and judge(offset) > 0:
                        return False
                    return not dynamic or long_phases_hold(
                        rig, constraint_trials(spec, kind, new, offset, clock_slew, data_slew, phases[0]), new, at,
                        phases)

                width = spec["width"] + (ramp(clock_slew) + ramp(data_slew)) / 8
                where = (f"{kind} of D {edge_name} at data slew {data_slew * 1e12:.4g} ps, clock slew "
                         f"{clock_slew * 1e12:.4g} ps")
                try:
                    value, tried = search(judge, seed, width)
                    span = final_bracket(value, tried)
                    later, stepped = step_later(value, span, passes)
                except FlowError as error:
                    raise rig.failed(f"{where}: {error}") from None
                trials += len(tried)
                if stepped:
                    moved.append(f"{where}: {value * 1e12:.4g} ps moved {stepped} brackets later to "
                                 f"{later * 1e12:.4g} ps, because Q left its band through a long phase")
                row.append(later)
                spans.append(span)
                seed = value
            table[edge_name].append(row)
            brackets[edge_name].append(spans)
            seed = row[0]
    return {"table": table, "brackets": brackets, "trials": trials, "moved": moved}


# data window

def run_window(rig):
    """Hold tables that let D through as a pulse from the setup limit of one edge to the hold limit of the other.

    At each grid point D brings a value at its setup limit and takes it
    away at its hold limit. Where that capture fails, the hold moves later
    by the hold search's final bracket until it passes. Ramps that overlap
    make a pulse that falls short of the rail, which is simulated as it is.
    """
    spec = rig.spec
    dynamic = "holding" in spec
    setup, hold, spans = spec["limits"]["setup"], spec["limits"]["hold"], spec["limits"]["brackets"]
    table = {edge: [list(row) for row in rows] for edge, rows in hold.items()}
    moved = []
    for sense, new in (("rise", 1), ("fall", 0)):
        leaves = {"rise": "fall", "fall": "rise"}[sense]
        for row, data_slew in enumerate(spec["data_slews"]):
            for at, clock_slew in enumerate(spec["constraint_clock_slews"]):
                reference = {pin: spec["reference"][f"{pin}_{sense}"][at] for pin in rig.outputs}
                phases = widths_at(spec, at, max(reference.values()))
                arrive = setup[sense][row][at]

                def passes(leave, stepped):
                    trial = (1 - new, [(-arrive, new, data_slew), (leave, 1 - new, data_slew)])
                    if any(trial_score(rig, trial, new, clock_slew, (low,) + phases[1:], reference) > 0
                           for low in low_phases(spec, "setup", arrive, clock_slew, data_slew, phases[0])):
                        return False
                    return not dynamic or long_phases_hold(rig, [trial], new, at, phases)

                where = (f"D pulse of {new} at data slew {data_slew * 1e12:.4g} ps, clock slew "
                         f"{clock_slew * 1e12:.4g} ps")
                try:
                    value, stepped = step_later(hold[leaves][row][at], spans[leaves][row][at], passes,
                                                WINDOW_STEPS)
                except FlowError as error:
                    raise rig.failed(f"{where}: {error}") from None
                if stepped:
                    moved.append(f"{where}: hold of D {leaves} moved {stepped} brackets later from "
                                 f"{hold[leaves][row][at] * 1e12:.4g} to {value * 1e12:.4g} ps")
                table[leaves][row][at] = value
    return {"table": table, "moved": moved}


# holding time with D clear

def holding_phases(spec, phase, length, at):
    low, high = spec["widths"]["low"][at], spec["widths"]["high"][at]
    return (low, length, low) if phase == "high" else (low, high, length)


def run_holding(rig):
    """Longest high and low phase through which a dynamic cell keeps each value with D clear of the edges.

    At each constraint clock slew, D takes the value at the fastest slew
    before the phase that precedes the capture edge and the other value
    CLEAR after the clock ramp, and the phase that is not stretched lasts
    its minimum width. The search halves in log space between SHORTEST and
    LONGEST with the step rule of long holds.
    """
    spec = rig.spec
    fast = spec["fast"]
    found, bounds = {}, {}
    for value in (1, 0):
        for phase in ("high", "low"):
            lengths, ends = [], []
            for at, slew in enumerate(spec["constraint_clock_slews"]):
                short = holding_phases(spec, phase, spec["widths"][phase][at], at)
                # D leaves once the clock ramp has ended, which a slow clock's half ramp of 2.1 ns makes later than CLEAR
                leave = ramp(slew) / 2 + CLEAR
                trial = (1 - value, [(settled_before(spec, slew, short[0]), value, fast), (leave, 1 - value, fast)])

                def holds(length):
                    phases = holding_phases(spec, phase, length, at)
                    stimulus, edge, _ = long_cycle(spec, trial[0], trial[1], slew, phases, short)
                    waves = rig.run(stimulus)
                    return all(settled_after(waves, output, value, rig.vdd, edge, stimulus.stop)
                               for output in rig.outputs)

                try:
                    length, _ = log_search(holds, max(SHORTEST, short[1] if phase == "high" else short[2]), LONGEST,
                                           HOLDING_STEPS)
                except FlowError as error:
                    raise rig.failed(f"holding {value} through a {phase} phase with D clear, clock slew "
                                     f"{slew * 1e12:.4g} ps: {error}") from None
                lengths.append(length)
                ends.append("longer" if length == LONGEST else "")
            found.setdefault(str(value), {})[phase] = lengths
            bounds.setdefault(str(value), {})[phase] = ends
    return {"holding": found, "bounds": bounds}


# minimum pulse width

def pulse_score(rig, new, clock_slew, phases, reference):
    """Score of a capture of new between phases of the given lengths, with D settled before the first of them."""
    spec = rig.spec
    stimulus, edge, _ = cycle_stimulus(spec, 1 - new, [(settled_before(spec, clock_slew, phases[0]), new,
                                                         spec["fast"])], clock_slew, phases)
    return capture_score(rig, stimulus, edge, dict.fromkeys(rig.outputs, new), reference)


def run_pulse(rig):
    """Narrowest high and low clock pulses, each the wider of those that store a 1 and a 0.

    At each clock slew each pulse is searched with the other phase long.
    Both widths then step later together, each by its own final bracket,
    until a capture passes with both phases at their widths and with either
    one long, so that a clock with both phases at their minimum widths still
    captures. Neither width is monotonic in the other: a capture of
    lc_mdfxtp_tspc_2b through an 80 ps high pulse passed after a 150 ps low
    phase and failed after a 90 ps and a 400 ps one.
    """
    spec = rig.spec
    outputs = rig.outputs
    table = {"high": [], "low": []}
    seeds = {(level, new): spec["seed"]["pulse"] for level in (0, 1) for new in (0, 1)}
    for at, slew in enumerate(spec["constraint_clock_slews"]):
        references = {new: {pin: spec["reference"][f"{pin}_{'rise' if new else 'fall'}"][at] for pin in outputs}
                      for new in (1, 0)}
        judged = high_phase(slew, max(max(reference.values()) for reference in references.values()))
        # the narrowest pulse is two whole ramps
        floor = ramp(slew) + 1e-12
        width = spec["width"] + floor / 4

        def score(new, phases):
            return pulse_score(rig, new, slew, phases, references[new])

        def narrowest(level):
            found = []
            for new in (1, 0):

                def judge(pulse):
                    return score(new, (judged, pulse, judged) if level else (pulse, judged, judged))

                try:
                    value, tried = search(judge, max(seeds[level, new], floor + spec["width"]), width, floor=floor)
                except FlowError as error:
                    raise rig.failed(f"{'high' if level else 'low'} pulse width storing {new} at clock slew "
                                     f"{slew * 1e12:.4g} ps: {error}") from None
                seeds[level, new] = value
                below = [x for x, result in tried if result > 0 and x < value]
                found.append((value, value - max(below) if below else width))
            return max(found)

        def together(low, high, stepped):
            return all(score(new, phases) <= 0 for phases in ((low, high, judged), (judged, high, judged),
                                                             (low, judged, judged)) for new in (1, 0))

        (low, low_bracket), (high, high_bracket) = narrowest(0), narrowest(1)
        try:
            _, stepped = step_later(0.0, 1.0, lambda steps, stepped: together(low + steps * low_bracket,
                                                                              high + steps * high_bracket, stepped),
                                    PULSE_STEPS)
        except FlowError as error:
            raise rig.failed(f"pulse widths {low * 1e12:.4g} ps low and {high * 1e12:.4g} ps high at clock slew "
                             f"{slew * 1e12:.4g} ps, stepped together: {error}") from None
        table["high"].append(high + stepped * high_bracket)
        table["low"].append(low + stepped * low_bracket)
    return {"table": table}


# hold from a stored value through long phases, for the hold_level bench

def stored_hold_stimulus(inputs, outputs, value, clock_slew, moves, preset_slew, load):
    """Store value, then capture it again while each D leaves it at its own offset from the clock edge.

    moves holds (pin, data slew, offset) for every data pin that moves. A
    fast clock pulse with D at the value stores it first. The capture edge
    comes late enough for every D ramp to start after the stored value has
    stood HOLD_PHASE with CLK low, and CLK then stays high for one phase and
    low for one phase. Returns (stimulus, capture edge, time at which the
    stored value is read).
    """
    data = [pin for pin, _, _ in moves]
    stimulus = Stimulus(dict.fromkeys(inputs, 0) | dict.fromkeys(data, value), loads=dict.fromkeys(outputs, load),
                        max_step=CONSTRAINT_STEP)
    preset_ramp = ramp(preset_slew)
    preset = START + preset_ramp / 2
    stimulus.move(["CLK"], preset, 1, preset_slew)
    stimulus.move(["CLK"], preset + preset_ramp + HOLD_PHASE, 0, preset_slew)
    stored = preset + 1.5 * preset_ramp + 2 * HOLD_PHASE

    # give the capture edge, move D and hold CLK one high and one low phase
    clock_ramp = ramp(clock_slew)
    edge = max([stored + clock_ramp / 2] + [stored + ramp(slew) / 2 - offset for _, slew, offset in moves])
    for pin, slew, offset in moves:
        stimulus.move([pin], edge + offset, 1 - value, slew)
    phase = clock_ramp + HOLD_PHASE
    stimulus.move(["CLK"], edge, 1, clock_slew)
    stimulus.move(["CLK"], edge + phase, 0, clock_slew)
    stimulus.stop = edge + 2 * phase - clock_ramp / 2
    return stimulus, edge, stored


def stored_hold_movement(rig, value, clock_slew, moves, preset_slew, load):
    """{output: largest distance from the stored value's rail, in parts of VDD} after the capture edge.

    The window runs from the capture edge's 50% point to the start of the
    next rising clock ramp.
    """
    stimulus, edge, stored = stored_hold_stimulus(rig.inputs, rig.outputs, value, clock_slew, moves, preset_slew,
                                                  load)
    return held_movement(rig, stimulus, edge, stored, value)


# pin capacitance, internal energy of the inputs, leakage

def energy(waves, vdd, start, stop, loads=None):
    """Supply energy over a window, less leakage and the charge that VDD puts on rising loads.

    The loads' charge is taken from their own voltage change, and the leakage
    is the supply current at the window's end less what still flows into
    those loads, so that an output a little short of its rail counts right.
    """
    loads = loads or {}
    supplied = charge(waves.time, waves.drawn["VDD"], start, stop)
    end = min(stop, waves.time[-1])
    standing = float(np.interp(end, waves.time, waves.drawn["VDD"]))
    for pin, farads in loads.items():
        swing = waves.at(pin, end) - waves.at(pin, start)
        slope = (waves.at(pin, end) - waves.at(pin, end - SLOPE_SPAN)) / SLOPE_SPAN
        supplied -= farads * swing
        standing -= farads * slope
    return vdd * (supplied - standing * (end - start))


def clock_quiet_run(rig, slew):
    """CLK edges with D held at Q, at 0 and then at 1; {(edge, D): (charge, energy)} and the switching rise."""
    spec, vdd = rig.spec, rig.vdd
    data = [pin for pin, _ in capture_pairs(spec)]
    fast, edge_ramp = spec["fast"], ramp(slew)
    phase = edge_ramp + spec["settle"]
    preset = START + ramp(fast) / 2
    stimulus = Stimulus(dict.fromkeys(rig.inputs, 0), loads=dict.fromkeys(rig.outputs, spec["loads"][0]))
    stimulus.move(["CLK"], preset, 1, fast)
    stimulus.move(["CLK"], preset + phase, 0, fast)
    rises = [preset + 2 * phase * at for at in (1, 2, 3)]
    for rise in rises:
        stimulus.move(["CLK"], rise, 1, slew)
        stimulus.move(["CLK"], rise + phase, 0, slew)
    data_move = rises[0] + 1.5 * phase
    stimulus.move(data, data_move, 1, fast)
    stimulus.stop = rises[-1] + 2 * phase
    waves = rig.run(stimulus)
    windows = {("rise", 0): (rises[0], rises[0] + phase), ("fall", 0): (rises[0] + phase, data_move),
               ("rise", "capture"): (rises[1], rises[1] + phase), ("fall", 1): (rises[1] + phase, rises[2]),
               ("rise", 1): (rises[2], rises[2] + phase)}
    found = {}
    for key, (start, stop) in windows.items():
        start -= edge_ramp / 2
        stop -= edge_ramp / 2 if key != ("fall", 0) else ramp(fast) / 2
        found[key] = (charge(waves.time, waves.drawn["CLK"], start, stop), energy(waves, vdd, start, stop))
    for pin in rig.outputs:
        if waves.departure(pin, 1, vdd, rises[2] - edge_ramp / 2, stimulus.stop) > LEVEL:
            raise rig.failed(f"{pin} does not hold 1 through the quiet clock edges at slew {slew * 1e12:.4g} ps")
    return found


def data_quiet_run(rig, slew, stored=0, pins=None):
    """D edges away from stored and back, with CLK low and high and Q at stored; {(edge, CLK): (charge, energy)}.

    The data pins named move, every data pin by default, and the rest stay
    at stored; charge and energy are each moving pin's share.
    """
    spec, vdd = rig.spec, rig.vdd
    data = pins or [pin for pin, _ in capture_pairs(spec)]
    fast, edge_ramp = spec["fast"], ramp(slew)
    settle = spec["settle"]
    phase = 2 * edge_ramp + 3 * settle
    preset = START + ramp(fast) / 2
    away, back = ("rise", "fall") if stored == 0 else ("fall", "rise")
    stimulus = Stimulus(dict.fromkeys(rig.inputs, 0) | {pin: stored for pin, _ in capture_pairs(spec)},
                        loads=dict.fromkeys(rig.outputs, spec["loads"][0]))
    stimulus.move(["CLK"], preset, 1, fast)
    stimulus.move(["CLK"], preset + phase, 0, fast)
    low = preset + phase + ramp(fast) / 2
    high = low + phase
    stimulus.move(["CLK"], high + ramp(fast) / 2, 1, fast)
    high += ramp(fast)
    stimulus.move(["CLK"], high + phase, 0, fast)
    windows = {}
    for clock, begin in ((0, low), (1, high)):
        leave = begin + settle + edge_ramp / 2
        come = leave + edge_ramp + settle
        stimulus.move(data, leave, 1 - stored, slew)
        stimulus.move(data, come, stored, slew)
        windows[(away, clock)] = (leave - edge_ramp / 2, come - edge_ramp / 2)
        windows[(back, clock)] = (come - edge_ramp / 2, begin + phase - ramp(fast) / 2)
    stimulus.stop = high + phase + settle
    waves = rig.run(stimulus)
    for pin in rig.outputs:
        if waves.departure(pin, stored, vdd, low, stimulus.stop) > LEVEL:
            raise rig.failed(f"{pin} leaves {stored} while D toggles at slew {slew * 1e12:.4g} ps with no clock edge")
    return {key: (sum(charge(waves.time, waves.drawn[pin], start, stop) for pin in data) / len(data),
                  energy(waves, vdd, start, stop) / len(data))
            for key, (start, stop) in windows.items()}


def leakage_run(rig, stored, held):
    """Two leakage states, CLK high and then low, with Q at stored and D at held.

    Each comes back as (input levels, stored outputs, the power that all
    sources give at the read time, and every node's voltage then).
    """
    spec, vdd = rig.spec, rig.vdd
    pairs = capture_pairs(spec)
    fast = spec["fast"]
    preset = START + ramp(fast) / 2
    start = {pin: 0 for pin in rig.inputs} | {data: bit for (data, _), bit in zip(pairs, stored)}
    # Trap rang on the supply current at this step (tens of nW either way), gear does not
    stimulus = Stimulus(start, loads=dict.fromkeys(rig.outputs, spec["loads"][0]), max_step=LEAK_STEP, method="gear")
    stimulus.move(["CLK"], preset, 1, fast)
    for (data, _), old, new in zip(pairs, stored, held):
        if new != old:
            stimulus.move([data], preset + 1e-9, new, fast)
    fall = preset + LEAK_WAIT
    stimulus.move(["CLK"], fall, 0, fast)
    stimulus.stop = fall + LEAK_WAIT
    waves, nodes = rig.run(stimulus, nodes=True)
    states = []
    for clock, end in ((1, fall - ramp(fast)), (0, stimulus.stop)):
        levels = {"CLK": clock} | {data: bit for (data, _), bit in zip(pairs, held)}
        outputs = {output: bit for (_, output), bit in zip(pairs, stored)}
        for output, bit in outputs.items():
            if waves.departure(output, bit, vdd, end - LEAK_AVERAGE, end) > LEVEL:
                raise rig.failed(f"{output} leaves {bit} in the leakage state CLK={clock}")
        watts = vdd * mean(waves.time, waves.drawn["VDD"], end - LEAK_AVERAGE, end)
        watts += sum(vdd * mean(waves.time, waves.drawn[pin], end - LEAK_AVERAGE, end)
                     for pin, level in levels.items() if level)
        volts = {name: float(np.interp(end, waves.time, values)) for name, values in nodes.items()}
        states.append((levels, outputs, watts, volts))
    return states


def standing_deck(spec, states):
    """One subcircuit a state, its inputs held and every node set near its value at the end of the transient."""
    corner = Corner(**spec["corner"])
    lines = [f"* leakage states of {spec['cell']} at {corner.name}",
             f".lib {Path(spec['kit']) / MODELS} mos_{corner.process}", f".temp {corner.temp}",
             f".include {Path(spec['netlist']).resolve()}"]
    for at, (levels, _, _, volts) in enumerate(states):
        lines += [f".subckt state{at}", f"Xdut {' '.join(spec['ports'])} {spec['cell']}",
                  f"Vvdd VDD 0 {corner.vdd}", "Vvss VSS 0 0"]
        lines += [f"V{pin.lower()} {pin} 0 {level * corner.vdd}" for pin, level in levels.items()]
        lines += [".ends", f"x{at} state{at}"]
        lines += [f".nodeset v(x{at}.{node})={value:.6g}" for node, value in volts.items()]
    return "\n".join(lines + [".end"]) + "\n"


def standing(rig, states):
    """DC leakage of each state from its own operating point, or None where it has not settled.

    The end of a short transient still carries the decaying current of nodes
    that an NMOS pulls up or a PMOS pulls down, which can be far above the
    standing leakage. A state has settled where its operating point keeps
    every output within LEVEL of its stored rail, at the default gmin and at
    GMIN_LOW alike, and its power hardly moves between the two; a floating
    node drifting to mid-rail shows as power that hangs on gmin.
    """
    deck = standing_deck(rig.spec, states)
    (rig.folder / "standing.sp").write_text(deck)
    rig.session.command("delete all")
    rig.session.load(deck)
    runs = []
    for option in ("", f"option gmin={GMIN_LOW:g}"):
        if option:
            rig.session.command(option)
        rig.session.command("op")
        found = []
        for at, (levels, outputs, _, _) in enumerate(states):
            held = all(abs(rig.session.vector(f"v(x{at}.{pin.lower()})")[0] - bit * rig.vdd) <= LEVEL * rig.vdd
                       for pin, bit in outputs.items())
            sources = {"vvdd": rig.vdd} | {f"v{pin.lower()}": level * rig.vdd for pin, level in levels.items()}
            watts = sum(-volts * rig.session.vector(f"i(v.x{at}.{name})")[0] for name, volts in sources.items() if volts)
            found.append((held, watts))
        runs.append(found)
    settled = []
    for (held, watts), (held_low, watts_low) in zip(*runs):
        steady = held and held_low and abs(watts - watts_low) <= GMIN_SLACK + 0.5 * min(watts, watts_low)
        settled.append(watts if steady else None)
    return settled


def state_name(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def run_power(rig):
    spec = rig.spec
    bits = len(capture_pairs(spec))
    clock = [clock_quiet_run(rig, slew) for slew in spec["clock_slews"]]
    data = [data_quiet_run(rig, slew) for slew in spec["data_slews_all"]]
    fastest = spec["data_slews_all"][FAST_INDEX]
    alone = {pin: {stored: data_quiet_run(rig, fastest, stored, [pin]) for stored in (0, 1)}
             for pin, _ in capture_pairs(spec)}
    states = []
    for stored in range(2 ** bits):
        for held in range(2 ** bits):
            states += leakage_run(rig, bit_list(stored, bits), bit_list(held, bits))
    leakage = {}
    for (levels, outputs, transient, _), dc in zip(states, standing(rig, states)):
        leakage[state_name(levels | outputs)] = {"dc": dc, "transient": transient}
    return {"clock": [{f"{edge}_{state}": list(value) for (edge, state), value in point.items()} for point in clock],
            "data": [{f"{edge}_{state}": list(value) for (edge, state), value in point.items()} for point in data],
            "data_alone": {pin: {f"stored_{stored}": {f"{edge}_{state}": list(value) for (edge, state), value in run.items()}
                                 for stored, run in runs.items()} for pin, runs in alone.items()},
            "leakage": leakage}


def bit_list(value, bits):
    return [(value >> bit) & 1 for bit in range(bits)]


RUNNERS = {"slew_limit": run_slew_limit, "delay": run_delay, "setup": lambda rig: run_constraint(rig, "setup"),
           "hold": lambda rig: run_constraint(rig, "hold"), "pulse": run_pulse, "power": run_power,
           "holding": run_holding, "window": run_window}


def run_job(folder):
    """Run the job that folder/job.json describes and write folder/result.json."""
    folder = Path(folder)
    spec = json.loads((folder / "job.json").read_text())
    (folder / "result.json").unlink(missing_ok=True)
    started, wall = time.process_time(), time.monotonic()
    rig = Rig(spec, folder)
    values = RUNNERS[spec["group"]](rig)
    result = {"cell": spec["cell"], "corner": spec["corner"]["name"], "group": spec["group"],
              "runs": rig.runs, "cpu_s": round(time.process_time() - started, 2),
              "wall_s": round(time.monotonic() - wall, 2), "values": values}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# jobs and the pool

@dataclass
class Job:
    cell: str
    corner: Corner
    group: str
    central: bool
    needs: list = field(default_factory=list)
    char: Path = CHAR

    @property
    def name(self):
        return f"{self.cell}/{self.corner.name}/{self.group}"

    @property
    def folder(self):
        return Path(self.char) / self.cell / self.corner.name / self.group


def plan(cells, corners, char=CHAR):
    """Every job of the named cells, with the jobs each one needs first."""
    jobs = []
    for name, cell in cells.items():
        if cell.get("order") not in ("central", "second"):
            raise FlowError(f"cells.toml: {name} needs order = \"central\" or \"second\"")
        central = cell["order"] == "central"
        limits = []
        if cell["storage"] == "dynamic":
            for corner in slew_corners(corners):
                limits.append(Job(name, corner, "slew_limit", central, char=char))
        jobs += limits
        for corner in corners:
            delay = Job(name, corner, "delay", central, [job.name for job in limits], char)
            power = Job(name, corner, "power", central, [job.name for job in limits], char)
            # pulse widths first, so that setup and hold see the published phases around their edge
            pulse = Job(name, corner, "pulse", central, [delay.name], char)
            jobs += [delay, power, pulse]
            needs = [delay.name, pulse.name]
            if cell["storage"] == "dynamic":
                holding = Job(name, corner, "holding", central, [delay.name, pulse.name], char)
                jobs.append(holding)
                needs.append(holding.name)
            searches = [Job(name, corner, group, central, needs, char) for group in ("setup", "hold")]
            jobs += searches + [Job(name, corner, "window", central, needs + [job.name for job in searches], char)]
    return jobs


def order(job):
    """Central cells first, then the earliest groups of their chains, the lower supply first among equals."""
    return (not job.central, CHAIN[job.group], job.corner.vdd, job.cell, job.corner.name)


def clock_axis(cell, cells, corners, slews, char=CHAR):
    """The clock slew axis of a cell and its max_transition, cut at the least slew limit less the margin."""
    if cells[cell]["storage"] != "dynamic":
        return list(slews), None, {}
    limits = {}
    for corner in slew_corners(corners):
        result = read_result(Path(char) / cell / corner.name / "slew_limit")
        limits[corner.name] = result["values"]["limit"]
    least = min(limits.values())
    if least >= slews[-1]:
        return list(slews), slews[-1], limits
    limit = SLEW_MARGIN * least
    return cut_axis(slews, limit), limit, limits


def read_result(folder):
    path = Path(folder) / "result.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: no result; the job has not run") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


def base_spec(cell, pins, corner, group, kit, netlist):
    """What every job of a cell needs: its deck, ports, pins and the kit's index points."""
    slews, loads = kit_axes(kit)
    ports = subckt_ports(netlist, cell)
    if sorted(ports) != sorted(pins):
        raise FlowError(f"{cell}: netlist ports {' '.join(ports)} differ from its pins {' '.join(pins)}")
    pairs = pin_pairs(pins)
    return {"cell": cell, "corner": asdict(corner), "group": group, "kit": str(kit),
            "netlist": str(Path(netlist).resolve()), "ports": ports,
            "inputs": ["CLK"] + [data for data, _ in pairs], "outputs": [output for _, output in pairs],
            "pairs": pairs, "fast": slews[FAST_INDEX], "slews": slews, "loads": loads,
            "settle": SETTLE, "margin": MARGIN, "setup_margin": SETUP_MARGIN, "width": WIDTH,
            "seed": {"setup": 50e-12, "hold": 0.0, "pulse": 150e-12}}


def table_spec(spec, clock_slews, max_transition, delay=None):
    """Add the axes of a table job, and the push-out reference of a constraint job from its delay results."""
    slews = spec["slews"]
    spec |= {"clock_slews": clock_slews, "max_transition": max_transition,
             "data_slews": [slews[at] for at in CONSTRAINT_POINTS], "data_slews_all": slews,
             "constraint_clock_slews": [clock_slews[at] for at in CONSTRAINT_POINTS]}
    if delay is not None:
        spec["reference"] = {f"{output}_{sense}": [delay[at][0][f"{output}_{sense}_delay"] for at in CONSTRAINT_POINTS]
                             for output in spec["outputs"] for sense in ("rise", "fall")}
        fastest = max(values[0] for values in spec["reference"].values())
        spec["settle"] = max(SETTLE_LIGHT, 3 * fastest)
    if spec["group"] in CONSTRAINT_GROUPS:
        spec["max_step"] = CONSTRAINT_STEP
    return spec


def job_spec(job, cells, corners, kit, netlists, char=CHAR):
    """Everything the job's process needs, written to its job.json."""
    spec = base_spec(job.cell, cells[job.cell]["pins"], job.corner, job.group, kit, Path(netlists) / f"{job.cell}.spice")
    if job.group == "slew_limit":
        return spec
    clock_slews, max_transition, _ = clock_axis(job.cell, cells, corners, spec["slews"], char)
    folder = Path(char) / job.cell / job.corner.name
    delay = None
    if job.group in CONSTRAINT_GROUPS + ("holding",):
        delay = read_result(folder / "delay")["values"]["points"]
    spec = table_spec(spec, clock_slews, max_transition, delay)
    if job.group in ("setup", "hold", "window", "holding"):
        spec["widths"] = read_result(folder / "pulse")["values"]["table"]
    if job.group in ("setup", "hold", "window") and cells[job.cell]["storage"] == "dynamic":
        spec["holding"] = read_result(folder / "holding")["values"]["holding"]
    if job.group == "window":
        found = {kind: read_result(folder / kind)["values"] for kind in ("setup", "hold")}
        spec["limits"] = {"setup": found["setup"]["table"], "hold": found["hold"]["table"],
                          "brackets": found["hold"]["brackets"]}
    return spec



def job_key(spec):
    """A hash of the job's inputs: its spec, the netlist and the characteriser's own sources."""
    import hashlib
    digest = hashlib.sha256(json.dumps(spec, sort_keys=True).encode())
    digest.update(Path(spec["netlist"]).read_bytes())
    for source in ("characterise.py", "measure.py", "ngspice.py", "templates/char.sp.j2"):
        digest.update((Path(__file__).parent / source).read_bytes())
    return digest.hexdigest()


def launch(job, spec, reuse):
    """Run one job in a process of its own; (job, error text or None, reused)."""
    folder = job.folder
    folder.mkdir(parents=True, exist_ok=True)
    key = job_key(spec)
    if reuse and (folder / "key").is_file() and (folder / "key").read_text() == key and (folder / "result.json").is_file():
        return job, None, True
    (folder / "key").unlink(missing_ok=True)
    (folder / "job.json").write_text(json.dumps(spec, indent=1) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run([sys.executable, "-m", "lean_clock.characterise", "run", str(folder)],
                          capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    (folder / "job.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        lines = [line for line in (proc.stdout + proc.stderr).splitlines() if line.strip()]
        return job, (lines[-1] if lines else f"exit {proc.returncode}"), False
    (folder / "key").write_text(key)
    return job, None, False


def characterise(names=None, corners=None, workers=None, kit=None, reuse=False, netlists=EXTRACTED, cells=None,
                 char=CHAR):
    """Run every job of the named cells on a pool of one worker a core.

    The cells come from cells/cells.toml unless a table of the same form is
    given, and the results go below char. The pool stops at the first
    failure of a central cell; other failures are gathered and fail the
    whole run at its end.
    """
    cells = read_cells() if cells is None else cells
    names = names or list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise FlowError(f"cells.toml: no cell {', '.join(unknown)}")
    cells = {name: cells[name] for name in names}
    corners = corners or read_corners()
    kit = Path(kit) if kit else kit_root()
    workers = workers or len(os.sched_getaffinity(0))
    jobs = plan(cells, corners, char)
    waiting, finished, failures, running = list(jobs), set(), [], {}
    started = time.monotonic()
    print(f"characterise: {len(jobs)} jobs for {len(cells)} cells on {workers} workers", flush=True)
    with ThreadPoolExecutor(workers) as pool:
        while waiting or running:
            ready = sorted((job for job in waiting if all(need in finished for need in job.needs)), key=order)
            stop = any(job.central for job, _ in failures)
            while ready and len(running) < workers and not stop:
                job = ready.pop(0)
                waiting.remove(job)
                try:
                    spec = job_spec(job, cells, corners, kit, Path(netlists), char)
                except FlowError as error:
                    failures.append((job, str(error)))
                    stop = job.central
                    continue
                running[pool.submit(launch, job, spec, reuse)] = job
            if not running:
                if waiting and not stop and not failures:
                    raise FlowError("characterise: jobs wait on each other: " + ", ".join(job.name for job in waiting))
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                job, error, reused = future.result()
                del running[future]
                if error:
                    failures.append((job, error))
                    print(f"characterise: FAILED {job.name}: {error}", flush=True)
                    continue
                finished.add(job.name)
                result = read_result(job.folder)
                how = "reused" if reused else f"{result['runs']} runs, {result['cpu_s']:.1f} s CPU"
                print(f"characterise: {job.name} done ({how}) at {time.monotonic() - started:.0f} s", flush=True)
    blocked = [job.name for job in jobs if job.name not in finished and job not in (failed for failed, _ in failures)]
    if failures:
        text = "; ".join(f"{job.name}: {error}" for job, error in failures)
        raise FlowError(f"characterise: {len(failures)} jobs failed ({text})"
                        + (f"; {len(blocked)} not run" if blocked else ""))
    for name in cells:
        axis, limit, limits = clock_axis(name, cells, corners, kit_axes(kit)[0], char)
        summary = {"clock_slews": axis, "max_transition": limit, "slew_limits": limits}
        (Path(char) / name / "axis.json").write_text(json.dumps(summary, indent=1) + "\n")

    # the CPU and wall time of every job, for the budget
    rows = ["cell,corner,group,runs,cpu_s,wall_s"]
    for job in jobs:
        result = read_result(job.folder)
        rows.append(f"{job.cell},{job.corner.name},{job.group},{result['runs']},{result['cpu_s']},{result['wall_s']}")
    listing = Path(char).resolve() / "jobs.csv"
    listing.write_text("\n".join(rows) + "\n")
    cpu = sum(read_result(job.folder)["cpu_s"] for job in jobs)
    shown = listing.relative_to(ROOT) if listing.is_relative_to(ROOT) else listing
    print(f"characterise: all {len(jobs)} jobs done in {time.monotonic() - started:.0f} s, {cpu / 60:.1f} CPU-minutes "
          f"in the jobs; {shown} lists each", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lean_clock.characterise")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corner", action="append", help="a corner of the specification; default all")
    parser.add_argument("--jobs", type=int, help="workers; default one a core")
    parser.add_argument("--reuse", action="store_true", help="keep results whose inputs are unchanged")
    parser.add_argument("--kit", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.cells[:1] == ["run"]:
            if len(args.cells) != 2:
                raise FlowError("run takes one job folder")
            run_job(args.cells[1])
            return 0
        corners = read_corners()
        if args.corner:
            unknown = set(args.corner) - {corner.name for corner in corners}
            if unknown:
                raise FlowError(f"no corner {', '.join(sorted(unknown))} in {LIMITS}")
            corners = [corner for corner in corners if corner.name in args.corner]
        characterise(args.cells, corners, args.jobs, args.kit, args.reuse)
    except FlowError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
