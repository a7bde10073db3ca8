"""Retention bench on the static cell and on a latch that never stores."""

from pathlib import Path

import pytest

from lean_clock.bench import BenchError, pool_map
from lean_clock.characterise import EXTRACTED, kit_axes
from lean_clock.bench import worst
from lean_clock.retention import HOLD_STEP, SETTLE, droop, retention_stimulus
from lean_clock.template import kit_root

CASES = Path(__file__).resolve().parent / "cases" / "bench"
PINS = {"CLK": "input", "D": "input", "Q": "output", "VDD": "power", "VSS": "ground"}
SHORT = 20e-6


def test_stimulus_order():
    slew = kit_axes(kit_root())[0][0]
    stimulus, edge, fall = retention_stimulus(["CLK", "D"], ["D"], ["Q"], 1, slew, hold=SHORT)
    clock = stimulus.pwl("CLK", 1.0)
    data = stimulus.pwl("D", 1.0)
    # D brings the value before the capture edge and takes it away after
    assert data[0][1] == 0 and data[2][1] == 1 and data[-1][1] == 0
    assert data[2][0] < edge - slew < edge + SETTLE / 2 < data[3][0]
    assert fall - edge == pytest.approx(SHORT) and stimulus.stop - fall == pytest.approx(SHORT)
    assert clock[-1] == (pytest.approx(fall + slew / 1.2), 0)
    assert stimulus.max_step == HOLD_STEP and stimulus.method == "gear"


def test_static_cell_keeps_its_state(bench_setting):
    setting = bench_setting((EXTRACTED / "lc_dfxtp_ms_1.spice").resolve())
    found = pool_map(droop, [(setting, "lc_dfxtp_ms_1", SHORT)])[0]["droop"]
    print("lc_dfxtp_ms_1 at tt over 20 us: " + ", ".join(f"{value} {phase} {error * 100:.3f}%"
                                                        for (value, phase), error in sorted(found.items())))
    assert set(found) == {(0, "high"), (0, "low"), (1, "high"), (1, "low")}
    assert max(found.values()) < 0.01


def test_latch_that_never_stores_reads_its_whole_swing(bench_setting):
    setting = bench_setting((CASES / "transparent.spice").resolve())
    found = pool_map(droop, [(setting, "transparent", SHORT, HOLD_STEP, PINS)])[0]["droop"]
    print("a transparent stub: " + ", ".join(f"{value} {phase} {error * 100:.1f}%"
                                             for (value, phase), error in sorted(found.items())))
    assert min(found.values()) > 0.99


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_in_either_order(order):
    found = dict(list({(0, "high"): 0.02, (1, "low"): 0.31, (1, "high"): 0.05}.items())[::order])
    assert worst(found) == ((1, "low"), 0.31)


def test_worst_hold_tie_and_empty():
    assert worst({(1, "low"): 0.2, (0, "high"): 0.2})[0] == (0, "high")
    with pytest.raises(BenchError, match="no hold"):
        worst({}, "hold")
