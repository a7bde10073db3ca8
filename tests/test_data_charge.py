"""Data charge bench: the known capacitor, the states, the Liberty ranges and one edge against an independent deck."""

import re
from pathlib import Path

import pytest

from lean_clock.bench import BenchError, pool_map, worst
from lean_clock.characterise import EXTRACTED, kit_axes, ramp
from lean_clock.data_charge import (AWAY, BACK, KNOWN, KNOWN_SLACK_PCT, PHASE, SLEW_INDEX, WINDOW, capacitances,
                                    check_known, known_capacitor, liberty_ranges, measure, outside_of, outside_pct,
                                    state_stimulus)
from lean_clock.ngspice import MODELS
from lean_clock.template import kit_root

from conftest import KIT, run_batch

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "data_charge"
LIB = ROOT / "lib" / "lean_clock_tt.lib"
CELL = "lc_dfxtp_tspc_1"
SLEW = kit_axes(kit_root())[0][SLEW_INDEX]
RANGE = (2e-15, 3e-15)


# the hand calculation

def test_known_capacitor_takes_c_times_vdd(bench_setting, tmp_path):
    setting = bench_setting(tmp_path / "unused.spice")
    result = pool_map(known_capacitor, [(setting, SLEW)])[0]
    found = capacitances(result)["D"]
    print(f"a {KNOWN * 1e15:g} fF capacitor reads {', '.join(f'{value * 1e15:.5f}' for value in found.values())} fF")
    assert len(found) == 8
    for value in found.values():
        assert abs(value / KNOWN - 1) < 0.01
    assert check_known(result) < 0.01


@pytest.mark.parametrize("factor, passes", [(1 + 0.99 * KNOWN_SLACK_PCT / 100, True),
                                            (1 + 1.01 * KNOWN_SLACK_PCT / 100, False),
                                            (1 - 1.01 * KNOWN_SLACK_PCT / 100, False)])
def test_known_capacitor_off_by_more_than_its_slack_fails(factor, passes):
    charges = {("rise", 1, (0,)): KNOWN, ("fall", 1, (0,)): -KNOWN * factor}
    result = {"cell": "stub", "vdd": 1.0, "charges": {"D": charges}}
    print(f"a capacitor read {(factor - 1) * 100:+.3f}% on one edge must {'pass' if passes else 'fail'}")
    if passes:
        check_known(result)
    else:
        reading = f"{KNOWN * factor * 1e15:.4g} fF at D_fall_clk1_q0"
        with pytest.raises(BenchError, match=reading):
            check_known(result)


# states and edges

@pytest.mark.parametrize("stored", [(0,), (1,), (0, 1), (1, 0)])
def test_windows_name_each_edge_and_clock_level(stored):
    data = ["D0", "D1"][:len(stored)]
    pin = data[-1]
    stimulus, capture, windows = state_stimulus(["CLK"] + data, data, ["Q"], pin, list(stored), SLEW)
    assert stimulus.start[pin] == stored[-1] and stimulus.start["CLK"] == 0
    clock = sorted(event for event in stimulus.events if event[1] == "CLK")
    moves = sorted(event for event in stimulus.events if event[1] == pin)
    assert [event[2] for event in clock] == [1, 0] and clock[0][0] == capture
    assert len(windows) == 4 and len(moves) == 4
    for (edge, level), (start, stop) in windows.items():
        # the window starts where its own edge starts and holds no clock ramp
        at, _, new, _ = min(moves, key=lambda event: abs(event[0] - ramp(SLEW) / 2 - start))
        assert at - ramp(SLEW) / 2 == pytest.approx(start) and stop - start == pytest.approx(WINDOW)
        assert new == (edge == "rise")
        high = clock[0][0] + ramp(SLEW) / 2 < start and stop < clock[1][0] - ramp(SLEW) / 2
        low = clock[1][0] + ramp(SLEW) / 2 < start and stop < stimulus.stop
        assert (high, low) == (level == 1, level == 0)
    print(f"{stored}: {sorted(windows)} at {[round(event[0] * 1e12) for event in moves]} ps")
    assert moves[0][0] - capture == pytest.approx(AWAY) and moves[1][0] - capture == pytest.approx(BACK)
    assert moves[2][0] - capture == pytest.approx(PHASE + AWAY)
    # the other data pin keeps its stored bit
    assert all(event[1] in ("CLK", pin) for event in stimulus.events)


def test_edge_of_the_wrong_sign_fails():
    result = {"cell": "stub", "vdd": 1.2, "charges": {"D": {("rise", 1, (1,)): 2.4e-15, ("fall", 1, (1,)): -2.4e-15}}}
    found = capacitances(result)["D"]
    assert found[("rise", 1, (1,))] == pytest.approx(2e-15) and found[("fall", 1, (1,))] == pytest.approx(2e-15)
    result["charges"]["D"][("fall", 1, (1,))] = 2.4e-15
    print("checking that a falling edge that takes charge from the data source fails")
    with pytest.raises(BenchError, match="fall edge"):
        capacitances(result)


@pytest.mark.parametrize("farads, expected", [(2e-15, 0.0), (3e-15, 0.0), (2.5e-15, 0.0),
                                              (1.99e-15, 0.5), (3.03e-15, 1.0), (1e-15, 50.0)])
def test_outside_of_the_range(farads, expected):
    assert outside_pct(farads, *RANGE) == pytest.approx(expected)


@pytest.mark.parametrize("limits", [(3e-15, 2e-15), (0.0, 2e-15), (-1e-15, 2e-15)])
def test_range_that_is_no_range_fails(limits):
    with pytest.raises(BenchError, match="not a positive range"):
        outside_pct(2.5e-15, *limits)


@pytest.mark.parametrize("first, second", [(1.9e-15, 3.3e-15), (3.3e-15, 1.9e-15)])
def test_furthest_state_wins_in_either_order(first, second):
    found = {"D": {("rise", 1, (1,)): first, ("rise", 0, (1,)): second}}
    outside = outside_of(found, {"D": {"rise": RANGE, "fall": RANGE}})
    name, value = worst(outside)
    print(f"{first * 1e15:.2f} and {second * 1e15:.2f} fF: {name} {value:.2f}%")
    assert value == pytest.approx(10.0)
    assert name == ("D_rise_clk0_q1" if second > first else "D_rise_clk1_q1")


def test_pin_without_a_range_fails():
    with pytest.raises(BenchError, match="no Liberty range for pin D1"):
        outside_of({"D1": {("rise", 1, (0, 0)): 2e-15}}, {"D0": {"rise": RANGE, "fall": RANGE}})


# the Liberty

def test_liberty_ranges_read():
    found = liberty_ranges(LIB, "lc_mdfxtp_tspc_2b", ["D0", "D1"])
    for pin in ("D0", "D1"):
        for edge in ("rise", "fall"):
            low, high = found[pin][edge]
            assert 1e-15 < low < high < 5e-15


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"), "capacitive_load_unit"),
    (lambda text: text.replace(f"cell ({CELL})", "cell (other_cell)"), f"no cell {CELL}"),
    (lambda text: text.replace("rise_capacitance_range", "rise_capacitance_span"), "expected one pair"),
    (lambda text: re.sub(r"fall_capacitance_range \(([\d.]+), ([\d.]+)\)", r"fall_capacitance_range (\2, \1)", text),
     "not a positive range"),
    (lambda text: re.sub(r"fall_capacitance_range \(([\d.]+), ", r"fall_capacitance_range (x\1, ", text),
     "not a number|cannot parse"),
    (lambda text: text[:len(text) // 2], "cannot parse"),
])
def test_garbled_liberty_fails(tmp_path, edit, message):
    edited = tmp_path / "edited.lib"
    edited.write_text(edit(LIB.read_text()))
    print(f"checking that an edited Liberty fails with '{message}'")
    with pytest.raises(Exception, match=message):
        liberty_ranges(edited, CELL, ["D"])


def test_pin_missing_from_the_liberty_fails():
    with pytest.raises(BenchError, match="no pin D7"):
        liberty_ranges(LIB, CELL, ["D7"])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(Exception, match="not found"):
        liberty_ranges(tmp_path / "none.lib", CELL, ["D"])


# a second simulation of one state

def test_rising_d_with_clk_high_and_1_stored_against_an_independent_deck(bench_setting, tmp_path):
    netlist = (EXTRACTED / f"{CELL}.spice").resolve()
    result = pool_map(measure, [(bench_setting(netlist), CELL, SLEW)])[0]
    bench = capacitances(result)["D"][("rise", 1, (1,))]

    # the deck's rising D edge is the bench's, with its window
    start = 2.4e-9 - ramp(SLEW) / 2
    body = (CASES / "charge.sp").read_text()
    body = body.replace("FROM", f"{start:.6g}").replace("TO", f"{start + WINDOW:.6g}").replace("vdd_value", "1.2")
    header = [f"* data charge of {CELL} at tt", f".lib {KIT / MODELS} mos_tt", ".temp 25",
              f".param vdd=1.2 slew={SLEW:.6g}", f".include {netlist}"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(header) + "\n" + body)
    proc = run_batch(deck, tmp_path)
    found = re.findall(r"^capacitance\s*=\s*(\S+)", proc.stdout, re.M)
    level = re.findall(r"^q_level\s*=\s*(\S+)", proc.stdout, re.M)
    assert proc.returncode == 0 and len(found) == 1 and len(level) == 1, proc.stdout + proc.stderr
    deck_farads = float(found[0])
    print(f"{CELL} at tt, rising D, CLK high, 1 stored: bench {bench * 1e15:.3f} fF, deck {deck_farads * 1e15:.3f} fF, "
          f"Q {float(level[0]):.3f} V")
    assert float(level[0]) > 0.9 * 1.2
    # the falling edge of this state and the rising edge with CLK low or 0 stored are more than 8% away
    assert abs(bench - deck_farads) <= 0.02 * deck_farads
