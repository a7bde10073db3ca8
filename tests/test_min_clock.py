"""Minimum clock bench: the bisection, the worst case, the stimulus, the hold step and the capture cases."""

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lean_clock import FlowError
from lean_clock.bench import BenchError, open_rig, pool_map
from lean_clock.characterise import EXTRACTED, PACE, Waves, kit_axes, ramp
from lean_clock.min_clock import (CASES, CLEAR, HOLD_POINTS, HOLD_STEP, LONGEST, PRESET, SETTLE, SHORTEST, STEPS,
                                  GridPoint, captured, case_line, case_stimulus, cell_holds, cell_task,
                                  expected_cases, grid_points, longest_hold, lost_cases, lowest_safe, main,
                                  published_limits, rate_mhz, run_case, stretched_phases, trial_holds,
                                  trial_stimulus)
from lean_clock.ngspice import MODELS
from lean_clock.template import kit_root

from conftest import KIT, run_batch

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = Path(__file__).resolve().parent / "cases" / "min_clock"
GRID = CASES_DIR / "grid.lib"
# the cell's tt Liberty as committed when the B21 case was lost, kept so that the hand-written deck matches
B21_LIB = CASES_DIR / "b21_tt.lib"
LIB = ROOT / "lib" / "lean_clock_tt.lib"
SLOW_LIB = ROOT / "lib" / "lean_clock_ss.lib"
CELL = "lc_dfxtp_tspc_1"
PINS = {"CLK": "input", "D": "input", "Q": "output", "VDD": "power", "VSS": "ground"}
TWO_BITS = {"CLK": "input", "D0": "input", "D1": "input", "Q0": "output", "Q1": "output",
            "VDD": "power", "VSS": "ground"}
NS = 1e-9
SLEW = kit_axes(kit_root())[0][0]
RATIO = (LONGEST / SHORTEST) ** (1 / 2 ** STEPS)


# bisection

@pytest.mark.parametrize("threshold", [3e-9, 81.3e-9, 0.42e-3])
def test_bisection_lands_just_inside_the_threshold(threshold):
    tried = []

    def holds(length):
        tried.append(length)
        return length <= threshold

    length, bound = longest_hold(holds)
    print(f"threshold {threshold * 1e9:.4g} ns: found {length * 1e9:.4g} ns after {len(tried)} runs")
    assert bound == "" and length <= threshold < length * RATIO * 1.0001
    assert len(tried) == STEPS + 2


def test_bisection_bounds():
    assert longest_hold(lambda length: False) == (SHORTEST, "shorter")
    assert longest_hold(lambda length: True) == (LONGEST, "longer")
    # just past each end
    assert longest_hold(lambda length: length < SHORTEST * 1.0001)[1] == ""
    assert longest_hold(lambda length: length < SHORTEST)[1] == "shorter"
    assert longest_hold(lambda length: length <= LONGEST * 0.9999)[1] == ""


def test_rate_of_a_phase():
    # a 5 ns phase is a 10 ns period
    assert rate_mhz(5e-9) == pytest.approx(100.0)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_safe_rate_is_the_shortest_phase_in_either_order(order):
    holds = {(1, "high", "hold"): (20e-9, ""), (0, "low", "setup"): (5e-9, ""), (0, "high", "hold"): (1e-3, "longer")}
    holds = dict(list(holds.items())[::order])
    rate, case = lowest_safe(holds)
    assert case == (0, "low", "setup") and rate == pytest.approx(100.0)


def test_lowest_safe_tie_and_empty():
    holds = {(1, "high", "setup"): (5e-9, ""), (0, "low", "hold"): (5e-9, "")}
    assert lowest_safe(holds)[1] == (0, "low", "hold")
    assert lowest_safe(dict(reversed(list(holds.items()))))[1] == (0, "low", "hold")
    with pytest.raises(BenchError, match="no case"):
        lowest_safe({})


# stimulus

PUBLISHED = {"data": {1: (40e-12, -30e-12), 0: (60e-12, 25e-12)}, "high": 70e-12, "low": 90e-12}


def edges(stimulus, pin):
    return [event[0] for event in sorted(stimulus.events) if event[1] == pin]


@pytest.mark.parametrize("value", [1, 0])
def test_d_at_its_setup_limit(value):
    stimulus, edge, following = trial_stimulus(["CLK", "D"], ["D"], ["Q"], (value, "high", "setup"), 50e-9, SLEW,
                                               PUBLISHED)
    setup, hold = PUBLISHED["data"][value]
    arrive, leave = edges(stimulus, "D")
    assert edge - arrive == pytest.approx(setup)
    assert leave - edge == pytest.approx(max(hold, 0) + CLEAR)
    assert stimulus.start["D"] == 1 - value


@pytest.mark.parametrize("value", [1, 0])
def test_d_at_its_hold_limit(value):
    stimulus, edge, following = trial_stimulus(["CLK", "D"], ["D"], ["Q"], (value, "low", "hold"), 50e-9, SLEW,
                                               PUBLISHED)
    setup, hold = PUBLISHED["data"][value]
    arrive, leave = edges(stimulus, "D")
    assert leave - edge == pytest.approx(hold)
    assert edge - arrive == pytest.approx(max(setup, 0) + CLEAR)


@pytest.mark.parametrize("phase, high, low", [("high", 50e-9, 90e-12), ("low", 70e-12, 50e-9)])
def test_stretched_phase_and_minimum_pulse(phase, high, low):
    stimulus, edge, following = trial_stimulus(["CLK", "D"], ["D"], ["Q"], (1, phase, "clear"), 50e-9, SLEW,
                                               PUBLISHED)
    clock = edges(stimulus, "CLK")
    assert edge in clock and clock[clock.index(edge) + 1] - edge == pytest.approx(high)
    assert following - clock[clock.index(edge) + 1] == pytest.approx(low)
    assert stimulus.stop == following


@pytest.mark.parametrize("phase", ["high", "low"])
def test_trial_paced_through_the_capture(phase):
    stimulus, edge, following = trial_stimulus(["CLK", "D"], ["D"], ["Q"], (1, phase, "setup"), 50e-9, SLEW,
                                               PUBLISHED)
    preset, fall, rise, after, _ = edges(stimulus, "CLK")
    windows = stimulus.paced["CLK"]
    print(f"{phase} stretched: CLK paced every {stimulus.pace * 1e12:g} ps from {windows[0][0] * 1e9:.4f} to "
          f"{windows[-1][1] * 1e9:.4f} ns, capture edge at {edge * 1e9:.4f} ns")
    assert rise == edge and edge - fall == pytest.approx(PRESET + PUBLISHED["data"][1][0])
    assert stimulus.pace == max(PACE, ramp(SLEW) / 50)
    # one paced span from the fall before the capture to a cycle at the minimum widths and SETTLE beyond
    assert all(stop == pytest.approx(start) for (_, stop), (start, _) in zip(windows, windows[1:]))
    assert windows[0][0] == pytest.approx(fall - ramp(SLEW) / 2)
    assert windows[-1][1] == pytest.approx(min(edge + PUBLISHED["high"] + PUBLISHED["low"] + SETTLE, following))
    times = [at for at, _ in stimulus.pwl("CLK", 1.2)]
    assert max(np.diff([at for at in times if windows[0][0] <= at <= windows[-1][1]])) <= stimulus.pace * 1.0001
    # D through the edge that ends a long high phase and the low phase after it
    if phase == "high":
        assert stimulus.paced["D"] == [(after - ramp(SLEW) / 2, after), (after, following)]
    else:
        assert "D" not in stimulus.paced


def test_published_limits_read(tmp_path):
    found = published_limits(LIB, CELL, PINS)
    assert set(found["data"]) == {0, 1} and found["high"] > 0 and found["low"] > 0
    for setup, hold in found["data"].values():
        assert -1e-9 < setup < 1e-9 and -1e-9 < hold < 1e-9


def test_liberty_without_hold_fails(tmp_path):
    text = LIB.read_text()
    start = text.index(f"cell ({CELL})")
    at = text.index("timing_type : hold_rising;", start)
    edited = tmp_path / "no_hold.lib"
    edited.write_text(text[:at] + "timing_type : hold_falling;" + text[at + len("timing_type : hold_rising;"):])
    print("checking that a Liberty with no hold_rising arc fails")
    with pytest.raises(FlowError, match="hold_rising"):
        published_limits(edited, CELL, PINS)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        published_limits(tmp_path / "none.lib", CELL, PINS)


# a long hold at the 1 us step against a ten times finer one

def test_hold_step_against_a_finer_step(bench_setting):
    setting = bench_setting((EXTRACTED / f"{CELL}.spice").resolve())
    case = (1, "high", "setup")
    runs = [(setting, CELL, LIB, ("setup",), HOLD_STEP * scale, [case], None, HOLD_POINTS / scale) for scale in (1, 0.1)]
    coarse, fine = pool_map(cell_holds, runs)
    coarse, fine = coarse["holds"][case], fine["holds"][case]
    print(f"{CELL} at tt stores 1 through a high phase of {coarse[0] * 1e9:.5g} ns at the bench's step and "
          f"{fine[0] * 1e9:.5g} ns with a ten times finer step")
    assert coarse[1] == fine[1] == ""
    # a hold of microseconds, so that the step matters; a flip is placed to within a step, a hundredth of the hold
    assert coarse[0] > 2e-6
    assert abs(math.log(coarse[0] / fine[0])) <= math.log(1.02)


# the stretch search's capture at the minimum high width, against a 1 ps step through it

WEAK = (1, "low", "setup")
WEAK_LOW = 2.3e-6
FINE_PACE = 1e-12
FINE_AFTER = 20e-9


def weak_capture(setting, fine):
    rig = open_rig(setting, CELL, "min_clock", PINS)
    published = published_limits(SLOW_LIB, CELL, PINS)
    if not fine:
        return trial_holds(rig, published, ["D"], WEAK, WEAK_LOW)

    # the same run with a corner every 1 ps from the start to 20 ns after the pulse, and no other pacing
    stimulus, edge, following = trial_stimulus(rig.inputs, ["D"], rig.outputs, WEAK, WEAK_LOW, SLEW, published)
    stimulus.max_step = min(HOLD_STEP, WEAK_LOW / HOLD_POINTS)
    stimulus.pace, stimulus.paced = FINE_PACE, {"CLK": [(0.0, edge + published["high"] + FINE_AFTER)]}
    waves = rig.run(stimulus)
    return captured(waves, rig.outputs, 1, rig.vdd, edge, following - ramp(SLEW) / 2)[0]


def test_search_agrees_with_a_fine_capture(bench_setting):
    setting = bench_setting((EXTRACTED / f"{CELL}.spice").resolve(), "ss", 1.08, 125)
    search, fine = pool_map(weak_capture, [(setting, False), (setting, True)])
    print(f"{CELL} at ss stores 1, D at its setup limit, CLK high at its minimum width, then low "
          f"{WEAK_LOW * 1e6:g} us: {'held' if search else 'lost'} in the stretch search, "
          f"{'held' if fine else 'lost'} with a corner every {FINE_PACE * 1e12:g} ps through the capture")
    # the converged capture leaves Q short of its rail, and the 1 leaks out of its band before 2.3 us
    assert not fine
    assert search == fine


# constraint grid

def edited(tmp_path, *changes):
    text = GRID.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return path


def test_grid_read_by_data_slew_and_clock_slew():
    points = grid_points(GRID, "grid_stub", PINS)
    print(f"{len(points)} points from the made-up grid")
    assert len(points) == 9
    # row 1 (0.1 ns data slew), column 2 (2 ns clock slew)
    point = points[5]
    assert (point.data_slew, point.clock_slew) == pytest.approx((0.1 * NS, 2 * NS))
    # a stored 1 takes the rising D's setup and the falling D's hold, a stored 0 the other two
    assert point.limits["D"][1] == pytest.approx((0.123 * NS, -0.423 * NS))
    assert point.limits["D"][0] == pytest.approx((0.223 * NS, 0.323 * NS))
    # the pulse widths go by clock slew
    assert (point.high, point.low) == pytest.approx((0.53 * NS, 0.63 * NS))
    point = points[1]
    assert (point.data_slew, point.clock_slew, point.high, point.low) == pytest.approx((0.01 * NS, 0.2 * NS,
                                                                                       0.52 * NS, 0.62 * NS))
    assert point.limits["D"][1] == pytest.approx((0.112 * NS, -0.412 * NS))


def test_two_bits_read_with_their_own_tables():
    points = grid_points(LIB, "lc_mdfxtp_tspc_2b", TWO_BITS)
    assert len(points) == 9
    for point in points:
        assert list(point.limits) == ["D0", "D1"]


@pytest.mark.parametrize("changes, message", [
    ([("timing_type : min_pulse_width;", "timing_type : minimum_period;")], "CLK: 0 min_pulse_width arcs"),
    ([("timing_type : setup_rising;", "timing_type : setup_falling;")], "D: 0 setup_rising arcs"),
    ([('index_1 ("0.02, 0.2, 2");\n          values ( \\\n            "0.51',
       'index_1 ("0.02, 0.3, 2");\n          values ( \\\n            "0.51')], "is not the clock slews"),
    ([('index_2 ("0.02, 0.2, 2");\n          values ( \\\n            "0.111',
       'index_2 ("0.02, 0.3, 2");\n          values ( \\\n            "0.111')], "differ in their slews"),
    ([('"0.221, 0.222, 0.223"', '"0.221, 0.2x2, 0.223"')], "setup_rising fall_constraint: values cannot be read"),
    ([('"0.61, 0.62, 0.63"', '"0.61, 0, 0.63"')], "fall_constraint: a width is not positive"),
    ([('"0.51, 0.52, 0.53"', '"0.51, 0.52"')], "rise_constraint: values are 1 x 2, expected 1 x 3"),
    ([("cell (grid_stub)", "cell (other_stub)")], "0 cells grid_stub"),
    ([('time_unit : "1ns";', 'time_unit : "1ps";')], "time_unit is 1ps"),
])
def test_bad_grid_fails_naming_file_and_cell(tmp_path, changes, message):
    path = edited(tmp_path, *changes)
    print(f"checking that an edited grid fails with '{message}'")
    with pytest.raises(BenchError, match=re.escape(message)) as error:
        grid_points(path, "grid_stub", PINS)
    assert str(path) in str(error.value) and "grid_stub" in str(error.value)


# the stimulus of a capture case

FAST = kit_axes(kit_root())[0][0]
SLOW_DATA = 0.3294e-9
LIMITS = {1: (40e-12, -30e-12), 0: (60e-12, 25e-12)}


def point_at(data_slew, limits=LIMITS):
    return GridPoint(data_slew, FAST, {"D": limits}, 70e-12, 90e-12)


# D's 50% points before and after the edge: the tried limit, and the other side CLEAR past its own limit and
# the edge. A 549 ps ramp (329.4 ps slew) would keep D of a stored 1 off its rail, so there the other side
# moves out until D stands at its rail for CLEAR.
@pytest.mark.parametrize("data_slew, value, way, before, after", [
    (FAST, 1, "setup", 40e-12, 500e-12),
    (FAST, 1, "hold", 540e-12, -30e-12),
    (FAST, 0, "setup", 60e-12, 525e-12),
    (FAST, 0, "hold", 560e-12, 25e-12),
    (FAST, 0, "pulse", 60e-12, 25e-12),
    (SLOW_DATA, 1, "setup", 40e-12, 549e-12 - 40e-12 + 500e-12),
    (SLOW_DATA, 1, "hold", 549e-12 + 30e-12 + 500e-12, -30e-12),
    (SLOW_DATA, 0, "setup", 60e-12, 525e-12),
    (SLOW_DATA, 0, "hold", 560e-12, 25e-12),
])
def test_d_edges_of_each_way(data_slew, value, way, before, after):
    point = point_at(data_slew)
    stimulus, edge, until, stored = case_stimulus(["CLK", "D"], ["Q"], point, (value, way, "low"), 50e-9)
    arrive, leave = edges(stimulus, "D")
    print(f"stores {value}, D {way} at {data_slew * 1e12:.4g} ps: arrives {(edge - arrive) * 1e12:.4g} ps before "
          f"the edge, leaves {(leave - edge) * 1e12:.4g} ps after it")
    assert edge - arrive == pytest.approx(before, abs=1e-16)
    assert leave - edge == pytest.approx(after, abs=1e-16)
    assert stimulus.start["D"] == 1 - value
    assert [event[2] for event in sorted(stimulus.events) if event[1] == "D"] == [value, 1 - value]
    assert {event[3] for event in stimulus.events if event[1] == "D"} == {data_slew}


@pytest.mark.parametrize("phase", ["high", "low"])
def test_phases_around_the_edge(phase):
    point = point_at(SLOW_DATA)
    length = 20e-6
    stimulus, edge, until, stored = case_stimulus(["CLK", "D"], ["Q"], point, (1, "setup", phase), length)
    preset, fall, rise, after, following = edges(stimulus, "CLK")
    print(f"{phase} stretched: preset {preset * 1e9:.4f} ns, low phase {(rise - fall) * 1e12:.4g} ps before the "
          f"edge, then {(after - rise) * 1e9:.6g} ns high and {(following - after) * 1e9:.6g} ns low")
    assert rise == edge and stimulus.stop == following
    # the low phase before the edge and the phase that is not stretched at their minimum widths
    assert edge - fall == pytest.approx(90e-12, abs=1e-16)
    high, low = (length, 90e-12) if phase == "high" else (70e-12, length)
    assert after - edge == pytest.approx(high, abs=1e-16)
    assert following - after == pytest.approx(low, abs=1e-15)
    # every clock edge at the point's clock slew
    assert {event[3] for event in stimulus.events if event[1] == "CLK"} == {FAST}
    # the preset pulse stands high, and D at the other value, for 1 ns before anything moves
    arrive = edges(stimulus, "D")[0]
    assert fall - preset >= ramp(FAST) + 1e-9 and arrive - ramp(SLOW_DATA) / 2 >= preset + ramp(FAST) / 2 + 1e-9 - 1e-16
    assert stored == pytest.approx(min(fall - ramp(FAST) / 2, arrive - ramp(SLOW_DATA) / 2), abs=1e-16)
    # judged up to the start of the next rising ramp
    clock = stimulus.pwl("CLK", 1.0)
    assert until == pytest.approx(following - ramp(FAST) / 2, abs=1e-16)
    assert [at for at, level in clock if level == 0][-1] == pytest.approx(until, abs=1e-15)
    assert stimulus.method == "gear" and stimulus.max_step == pytest.approx(min(HOLD_STEP, length / HOLD_POINTS))


@pytest.mark.parametrize("clock_slew", [FAST, 2.5074e-9])
def test_paced_corners_lie_on_the_wave(clock_slew):
    width = ramp(clock_slew) + 1e-12
    point = GridPoint(FAST, clock_slew, {"D": LIMITS}, width, width)
    stimulus, edge, until, stored = case_stimulus(["CLK", "D"], ["Q"], point, (1, "setup", "high"), 0.5e-3)
    plain = {pin: replace(stimulus, paced={}).pwl(pin, 1.2) for pin in ("CLK", "D")}
    for pin in ("CLK", "D"):
        paced = stimulus.pwl(pin, 1.2)
        times, volts = np.array(paced).T
        windows = stimulus.paced.get(pin, [])
        inside = [times[(times >= start) & (times <= stop)] for start, stop in windows]
        print(f"{pin}: {len(plain[pin])} corners of the wave, {len(paced)} with the paced ones, "
              f"{sum(map(len, inside))} inside the paced windows")
        assert np.all(np.diff(times) > 0)
        assert stimulus.pace == max(PACE, ramp(clock_slew) / 50)
        assert all(np.max(np.diff(found)) <= stimulus.pace * 1.0001 for found in inside if len(found) > 1)
        plain_times, plain_volts = np.array(plain[pin]).T
        assert np.allclose(volts, np.interp(times, plain_times, plain_volts), atol=1e-9)
    # CLK is paced through the phases around the edge, D through the edge that ends the long high phase
    assert len(stimulus.pwl("CLK", 1.2)) - len(plain["CLK"]) >= 30
    assert len(stimulus.pwl("D", 1.2)) - len(plain["D"]) >= 4


# the stretched phase

def test_stretched_phase_is_half_the_holding_time_with_d_clear():
    holds = {(value, phase, limit): (length * scale, "")
             for value, length in ((1, 20e-6), (0, 500e-6)) for phase, scale in (("high", 1), ("low", 3))
             for limit in ("setup", "hold")}
    holds.update({(1, "high", "clear"): (20.7e-6, ""), (1, "low", "clear"): (28.4e-6, ""),
                  (0, "high", "clear"): (501e-6, ""), (0, "low", "clear"): (LONGEST, "longer")})
    found = stretched_phases(holds, CELL)
    print("stretched phases: " + ", ".join(f"{value} {phase} {length * 1e6:.4g} us"
                                           for (value, phase), length in found.items()))
    assert found == {(1, "high"): pytest.approx(10.35e-6), (1, "low"): pytest.approx(14.2e-6),
                     (0, "high"): pytest.approx(250.5e-6), (0, "low"): pytest.approx(0.5e-3)}
    stimulus, edge, until, stored = case_stimulus(["CLK", "D"], ["Q"], point_at(FAST), (1, "pulse", "high"),
                                                  found[1, "high"])
    assert edges(stimulus, "CLK")[3] - edge == pytest.approx(10.35e-6)
    # a state lost even through the shortest phase leaves nothing to stretch
    holds[1, "low", "clear"] = (SHORTEST, "shorter")
    with pytest.raises(BenchError, match="lost with D clear"):
        stretched_phases(holds, CELL)
    del holds[1, "low", "clear"]
    with pytest.raises(BenchError, match="no holding time"):
        stretched_phases(holds, CELL)


def test_static_cell_stretches_half_a_millisecond():
    found = stretched_phases(None, "lc_dfxtp_ms_1")
    print(f"lc_dfxtp_ms_1: {set(found.values())} s for every state")
    assert found == {(value, phase): 0.5e-3 for value in (1, 0) for phase in ("high", "low")}
    stimulus, edge, until, stored = case_stimulus(["CLK", "D"], ["Q"], point_at(FAST), (0, "hold", "low"),
                                                  found[0, "low"])
    assert until + ramp(FAST) / 2 - edges(stimulus, "CLK")[3] == pytest.approx(0.5e-3)


# a pulse that never reaches its rail

class FlatRig:
    """Keeps Q at 0 and records the stimulus it is given."""
    inputs, outputs, vdd = ["CLK", "D"], ["Q"], 1.2

    def run(self, stimulus):
        self.stimulus = stimulus
        time = np.linspace(0, stimulus.stop, 2001)
        return Waves(time, {"Q": 0 * time}, {})


def test_short_pulse_is_run_as_it_is():
    # a stored 1 is at its rail for 40 - 30 = 10 ps between 50% points, within a 31 ps ramp
    rig = FlatRig()
    held, why = run_case(rig, point_at(FAST), (1, "pulse", "low"), 1e-6)
    peak = max(volts for _, volts in rig.stimulus.pwl("D", rig.vdd))
    print(f"pulse of 10 ps: D peaks at {peak / rig.vdd:.1%} of VDD, {why}")
    assert not held and 0.5 * rig.vdd < peak < rig.vdd


@pytest.mark.parametrize("scale, short", [(0.999, True), (1.001, False)])
def test_pulse_just_past_one_ramp(scale, short):
    width = ramp(FAST) * scale
    point = point_at(FAST, {1: (width + 20e-12, -20e-12), 0: (60e-12, 25e-12)})
    stimulus = case_stimulus(["CLK", "D"], ["Q"], point, (1, "pulse", "low"), 1e-6)[0]
    peak = max(volts for _, volts in stimulus.pwl("D", 1.2))
    print(f"pulse {width * 1e12:.4g} ps against a {ramp(FAST) * 1e12:.4g} ps ramp: D peaks at {peak:.4f} V")
    assert (peak < 1.2 - 1e-6) == short


# judging a capture from made-up waves

def made_up_waves(edge, until, drops):
    """Q rises after the edge, then each output falls out of its band at its own time from drops."""
    corners = {output: [(0, 0), (edge + 50e-12, 0), (edge + 80e-12, 1.2), (drop - 2e-12, 1.2), (drop + 8e-12, 0.6)]
               for output, drop in drops.items()}
    time = np.union1d(np.linspace(0, until + 1e-9, 20001), [at for found in corners.values() for at, _ in found])
    return Waves(time, {output: np.interp(time, *np.array(found).T) for output, found in corners.items()}, {})


@pytest.mark.parametrize("shift, held", [(-5e-12, False), (5e-12, True)])
def test_capture_just_inside_and_outside_the_window(shift, held):
    # Q crosses out of its band 0.4 ps after the drop starts, 5 ps before or after the window ends
    holds = {(value, phase, "clear"): (2e-6, "") for value in (1, 0) for phase in ("high", "low")}
    length = stretched_phases(holds, "made_up")[1, "low"]
    stimulus, edge, until, stored = case_stimulus(["CLK", "D"], ["Q"], point_at(FAST), (1, "setup", "low"), length)
    waves = made_up_waves(edge, until, {"Q": until + shift})
    found, levels = captured(waves, ["Q"], 1, 1.2, edge, until)
    print(f"Q leaves its band {shift * 1e12:+.0f} ps from the end of a {length * 1e6:.4g} us phase: "
          f"{'held' if found else 'lost'}, ends at {levels['Q'] * 100:.3g}% of VDD")
    assert found == held


def test_every_bit_is_judged():
    waves = made_up_waves(1e-9, 2e-6, {"Q0": 3e-6, "Q1": 1.5e-6})
    assert captured(waves, ["Q0"], 1, 1.2, 1e-9, 2e-6)[0]
    assert not captured(waves, ["Q0", "Q1"], 1, 1.2, 1e-9, 2e-6)[0]
    assert not captured(waves, ["Q1", "Q0"], 1, 1.2, 1e-9, 2e-6)[0]


# the count, read back from the lines

def line_of(cell, point, case, held, corner="tt", length=1e-6):
    return f"min_clock: {case_line(cell, corner, point, case, length, held, 'Q ends at 50% of VDD')}"


@pytest.mark.parametrize("verdicts", [(True, False), (False, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_count_of_two_unequal_cases_in_either_order(verdicts, order):
    point = point_at(FAST)
    cases = [(1, "setup", "high"), (0, "hold", "low")]
    expected = {"lc_x": {key for key in expected_cases("tt", [point]) if key[3:] in cases}}
    lines = [line_of("lc_x", point, case, held) for case, held in zip(cases, verdicts)][::order]
    print("\n".join(lines))
    assert lost_cases(lines, expected) == {"lc_x": 1}
    both = [line_of("lc_x", point, case, False) for case in cases]
    assert lost_cases(both, expected) == {"lc_x": 2}
    assert lost_cases([line.replace(": lost", ": held") for line in both], expected) == {"lc_x": 0}


def whole_log():
    points = grid_points(GRID, "grid_stub", PINS)
    lines = [line_of("grid_stub", point, case, True) for point in points for case in CASES]
    return lines, {"grid_stub": expected_cases("tt", points)}


def test_whole_log_read_back():
    lines, expected = whole_log()
    lines[7] = lines[7].replace(": held", ": lost")
    print(f"{len(lines)} lines, the first: {lines[0]}")
    assert len(lines) == 108 and lost_cases(["min_clock: grid_stub at tt: other line"] + lines, expected) == {
        "grid_stub": 1}


def dropped(lines):
    return lines[:50] + lines[51:]


def repeated(lines):
    return lines + [lines[50]]


@pytest.mark.parametrize("change, message", [
    (dropped, "1 of 108 cases have no line"),
    (repeated, "case line repeated"),
    (lambda lines: lines[:5] + [lines[5].replace(" ns: held", "x ns: held")] + lines[6:], "is not a number"),
    (lambda lines: lines[:5] + [lines[5].replace(" ns: held", "nan ns: held")] + lines[6:], "is not a number"),
    (lambda lines: lines[:5] + [lines[5].replace(": held", ": kept")] + lines[6:], "garbled case line"),
    (lambda lines: lines[:5] + [lines[5][:60]] + lines[6:], "garbled case line"),
    (lambda lines: lines + [lines[5].replace("grid_stub", "lc_other")], "unknown cell lc_other"),
    (lambda lines: lines[:5] + [lines[5].replace("D slew 10.0 ps", "D slew 11.0 ps")] + lines[6:],
     "no case of the grid"),
    (lambda lines: lines[:5] + [lines[5].replace(" at tt:", " at ss:")] + lines[6:], "no case of the grid"),
])
def test_bad_log_fails(change, message):
    lines, expected = whole_log()
    print(f"checking that a log fails with '{message}'")
    with pytest.raises(BenchError, match=re.escape(message)):
        lost_cases(change(lines), expected)


# the command, with the runs left out

def signoff_env(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", f".lib {KIT / MODELS} mos_tt", ".temp 25", ".param vdd=1.2"]) + "\n")
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(ROOT / "tests" / "cases" / "capture" / "stubs.spice"),
           "SIGNOFF_DIR": str(tmp_path / "run")}
    for name, value in env.items():
        monkeypatch.setenv(name, value)


def fake_pool(tasks, drop=False):
    """Results of made-up runs: every case held but the first one at the fastest slews."""

    def pool(function, given):
        assert function is cell_task
        tasks.extend(given)
        results = []
        for setting, cell, lib, limits, grid in given:
            holds = {(value, phase, limit): (20e-6, "") for value in (1, 0) for phase in ("high", "low")
                     for limit in limits}
            cases = None
            if grid:
                points = grid_points(lib, cell, PINS)
                cases = [(point, case, 1e-6, at > 0, "Q ends at 50% of VDD")
                         for at, (point, case) in enumerate((point, case) for point in points for case in CASES)]
                cases = cases[:-1] if drop else cases
            results.append({"cell": cell, "corner": setting.corner.name, "holds": holds, "cases": cases,
                            "runs": 0, "cpu_s": 0.0})
        return results

    return pool


def test_command_counts_every_cell_from_its_own_lines(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path)
    tasks = []
    monkeypatch.setattr("lean_clock.min_clock.pool_map", fake_pool(tasks))
    assert main([CELL, "lc_dfxtp_ms_1", "--lib", str(LIB)]) == 0
    out, err = capsys.readouterr()
    print(out)
    figures = dict(re.findall(r"^(\S+) = (\S+)$", out, re.M))
    assert figures[f"{CELL}_lost_cases"] == "1" and figures["lc_dfxtp_ms_1_lost_cases"] == "1"
    assert {f"{CELL}_mhz", f"{CELL}_tt_mhz", f"{CELL}_tt_clear_mhz", f"{CELL}_ff_1p32v_125c_mhz"} < set(figures)
    assert not [name for name in figures if "ms_1" in name and name != "lc_dfxtp_ms_1_lost_cases"]
    assert not [name for name in figures if name.endswith("_tt_lost_cases")]
    assert err.count("min_clock: case ") == 216
    # the dynamic cell's stretch search at tt and hot, the static cell's cases alone
    assert [(task[1], task[0].corner.name, task[3], task[4]) for task in tasks] == [
        (CELL, "tt", ("setup", "hold", "clear"), True), ("lc_dfxtp_ms_1", "tt", (), True),
        (CELL, "ff_1p32v_125c", ("clear",), False)]


def test_command_with_a_case_missing_fails(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.setattr("lean_clock.min_clock.pool_map", fake_pool([], drop=True))
    print("a run that returns 107 of the 108 cases fails the bench and prints no count")
    assert main(["lc_dfxtp_ms_1", "--lib", str(LIB)]) == 1
    out, err = capsys.readouterr()
    assert "FAILED lc_dfxtp_ms_1: 1 of 108 cases have no line" in err and "_lost_cases" not in out


# B21 on the extracted cell, against a hand-written deck

B21 = (1, "setup", "low")
B21_LOW = 10e-6
# times of the deck after its capture edge at 1.337 ns: 0.5 and 1 ns into the low phase
B21_PROBES = (1.909625e-9, 2.409625e-9)
# Q sits near 38% of VDD there, and the bench's paced gear steps came within 0.5 points of the deck; a factor
# of 2 (19 or 76), the wrong rail (0 or 100) or a D that never arrives all fall outside
B21_TOLERANCE = 4.0


def b21_run(setting):
    rig = open_rig(setting, CELL, "min_clock", PINS)
    point = grid_points(B21_LIB, CELL, PINS)[0]
    held, why = run_case(rig, point, B21, B21_LOW)
    stimulus, edge, until, stored = case_stimulus(rig.inputs, rig.outputs, point, B21, B21_LOW)
    waves = rig.run(stimulus)
    found, levels = captured(waves, rig.outputs, 1, rig.vdd, edge, until)
    return {"held": held, "why": why, "again": found, "edge": edge, "end": levels["Q"],
            "probes": [waves.at("Q", at) / rig.vdd for at in B21_PROBES]}


def test_b21_lost_on_the_extracted_cell(bench_setting, tmp_path):
    netlist = (EXTRACTED / f"{CELL}.spice").resolve()
    result = pool_map(b21_run, [(bench_setting(netlist),)])[0]

    lines = (CASES_DIR / "b21_check.sp").read_text().splitlines()
    folder = tmp_path / "deck"
    folder.mkdir()
    deck = folder / "check.sp"
    deck.write_text("\n".join([lines[0], f".lib {KIT / MODELS} mos_tt", f".include {netlist}", *lines[1:]]) + "\n")
    proc = run_batch(deck, folder)
    found = dict(re.findall(r"^(q_stored|q_half_pct|q_one_pct)\s*=\s*(\S+)", proc.stdout, re.M))
    assert proc.returncode == 0 and len(found) == 3, proc.stdout + proc.stderr
    own = [float(found["q_half_pct"]), float(found["q_one_pct"])]
    bench = [level * 100 for level in result["probes"]]
    print(f"{CELL} extracted at tt, stores 1, D at its setup limit, CLK high 72.6 ps, low {B21_LOW * 1e6:g} us: "
          f"{'held' if result['held'] else 'lost'} ({result['why']}); Q 0.5 and 1 ns into the low phase "
          f"{bench[0]:.2f}% and {bench[1]:.2f}% of VDD, deck {own[0]:.2f}% and {own[1]:.2f}% "
          f"(Q {float(found['q_stored']) * 1e3:.2f} mV before the edge)")
    assert result["edge"] == pytest.approx(1.337e-9, abs=1e-15)
    assert not result["held"] and not result["again"]
    assert abs(float(found["q_stored"])) < 0.01 and 10 < own[0] < 90
    for level, check in zip(bench, own):
        assert level == pytest.approx(check, abs=B21_TOLERANCE)
