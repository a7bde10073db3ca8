"""Minimum clock bench: the bisection, the choice of the worst case, the stimulus and the hold step."""

import math
from pathlib import Path

import pytest

from lean_clock import FlowError
from lean_clock.bench import BenchError, pool_map
from lean_clock.characterise import EXTRACTED, kit_axes
from lean_clock.min_clock import (CLEAR, HOLD_POINTS, HOLD_STEP, LONGEST, SHORTEST, STEPS, cell_holds, longest_hold, lowest_safe,
                                  published_limits, rate_mhz, trial_stimulus)
from lean_clock.template import kit_root

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib" / "lean_clock_tt.lib"
CELL = "lc_dfxtp_tspc_1"
PINS = {"CLK": "input", "D": "input", "Q": "output", "VDD": "power", "VSS": "ground"}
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
