"""Hold level bench: the hold tables, the stimulus, the worst case, stubs and a hand-written deck."""

import re
from pathlib import Path

import pytest

from lean_clock.bench import BenchError, pool_map, worst
from lean_clock.characterise import CONSTRAINT_STEP, HOLD_PHASE, kit_axes, ramp, stored_hold_stimulus
from lean_clock.hold_level import Point, cell_levels, hold_points, main
from lean_clock.ngspice import MODELS
from lean_clock.template import kit_root

from conftest import KIT, run_batch

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "hold_level"
MADE_UP = CASES / "made_up.lib"
LIB = ROOT / "lib" / "lean_clock_tt.lib"
CDL = ROOT / "cells" / "lc_dfxtp_tspc_1" / "lc_dfxtp_tspc_1.cdl"
STUBS = ROOT / "tests" / "cases" / "capture" / "stubs.spice"
CELL = "lc_dfxtp_tspc_1"
PINS = {"CLK": "input", "D": "input", "Q": "output", "VDD": "power", "VSS": "ground"}
TWO_BITS = {"CLK": "input", "D0": "input", "D1": "input", "Q0": "output", "Q1": "output",
            "VDD": "power", "VSS": "ground"}
FAST, LOAD = kit_axes(kit_root())[0][0], kit_axes(kit_root())[1][0]
NS = 1e-9

# the point of tspc_hold_check.sp: stores 0, 2.5074 ns slews, D rising 120 ps after the edge
CHECK = Point(0, 2.5074e-9, (("D", 2.5074e-9, 120e-12),))
# Q stops near a third of VDD there and moves about 1.4 points a ps of D timing. The deck's 1 ps step
# puts it 0.3 points from the bench's 4 ps; a factor of 2 (16 points), the wrong rail (about 67)
# or D 1 ps off (1.4) all fall outside
CHECK_TOLERANCE = 1.0


def edited(tmp_path, *changes):
    text = MADE_UP.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return path


def clock_slews(points):
    return sorted({round(point.clock_slew / NS, 6) for point in points})


# hold tables

def test_made_up_tables_read_by_data_slew_and_clock_slew():
    points = hold_points(MADE_UP, "hold_stub", PINS)
    print(f"{len(points)} points from the made-up Liberty")
    assert len(points) == 18
    found = {(point.value, round(point.moves[0][1] / NS, 6), round(point.clock_slew / NS, 6)): point.moves[0][2]
             for point in points}
    # a stored 0 goes with the rising D, a stored 1 with the falling one; rows are data slews
    assert found[(0, 0.1, 2.0)] == pytest.approx(0.023 * NS)
    assert found[(0, 1.0, 0.02)] == pytest.approx(0.031 * NS)
    assert found[(1, 0.01, 0.2)] == pytest.approx(-0.112 * NS)
    assert found[(1, 1.0, 2.0)] == pytest.approx(-0.133 * NS)


def test_two_bits_move_in_one_capture():
    points = hold_points(LIB, "lc_mdfxtp_tspc_2b", TWO_BITS)
    assert len(points) == 18
    for point in points:
        assert [pin for pin, _, _ in point.moves] == ["D0", "D1"]


@pytest.mark.parametrize("limit, kept", [("1.9999", [0.02, 0.2]), ("2", [0.02, 0.2, 2.0])])
def test_clock_slews_kept_up_to_max_transition(tmp_path, limit, kept):
    print(f"CLK max_transition {limit} ns keeps clock slews {kept}")
    path = edited(tmp_path, ("      max_transition : 2;", f"      max_transition : {limit};"))
    points = hold_points(path, "hold_stub", PINS)
    assert clock_slews(points) == kept
    assert len(points) == 2 * 3 * len(kept)


def test_default_max_transition_without_a_clock_one(tmp_path):
    print("without its own max_transition, CLK takes the library's default (0.2 ns here)")
    path = edited(tmp_path, ("      max_transition : 2;\n", ""), ("default_max_transition : 2;", "default_max_transition : 0.2;"))
    assert clock_slews(hold_points(path, "hold_stub", PINS)) == [0.02, 0.2]


@pytest.mark.parametrize("changes, message", [
    ([("timing_type : hold_rising;", "timing_type : setup_rising;")], "D: 0 hold_rising arcs"),
    ([("\"0.021, 0.022, 0.023\"", "\"0.021, 0.0x22, 0.023\"")], "D hold_rising rise_constraint: values cannot be read"),
    ([("\"-0.121, -0.122, -0.123\"", "\"-0.121, nan, -0.123\"")], "fall_constraint: values hold an entry"),
    ([("      max_transition : 2;\n", ""), ("  default_max_transition : 2;\n", "")], "CLK: no max_transition"),
    ([("      max_transition : 2;", "      max_transition : 2.0x;")], "CLK max_transition: '2.0x' is not a number"),
    ([("cell (hold_stub)", "cell (other_stub)")], "0 cells hold_stub"),
    ([("index_2 (\"0.02, 0.2, 2\");\n          values", "index_2 (\"0.02, 2\");\n          values")],
     "index_2 holds 2 readable points"),
    ([("\"0.031, 0.032, 0.033\" \\", "\"0.031, 0.032\" \\")], "values cannot be read"),
    ([("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
       "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")], "expected constrained"),
    ([("time_unit : \"1ns\";", "time_unit : \"1ps\";")], "time_unit is 1ps"),
])
def test_bad_liberty_fails_naming_file_cell_and_pin(tmp_path, changes, message):
    path = edited(tmp_path, *changes)
    print(f"checking that an edited Liberty fails with '{message}'")
    with pytest.raises(BenchError, match=re.escape(message)) as error:
        hold_points(path, "hold_stub", PINS)
    assert str(path) in str(error.value) and "hold_stub" in str(error.value)


def test_max_transition_below_every_clock_slew_fails(tmp_path):
    path = edited(tmp_path, ("      max_transition : 2;", "      max_transition : 0.01;"))
    with pytest.raises(BenchError, match="no clock slew"):
        hold_points(path, "hold_stub", PINS)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(Exception, match="not found"):
        hold_points(tmp_path / "none.lib", "hold_stub", PINS)


# stimulus

@pytest.mark.parametrize("offset", [0.3e-9, -0.25e-9])
def test_d_moves_at_its_offset_after_a_stored_value(offset):
    point = Point(1, 0.3294e-9, (("D", 2.5074e-9, offset),))
    stimulus, edge, stored = stored_hold_stimulus(["CLK", "D"], ["Q"], point.value, point.clock_slew, point.moves,
                                                  FAST, LOAD)
    clock, data = stimulus.pwl("CLK", 1.0), stimulus.pwl("D", 1.0)
    print(f"D {offset * 1e12:+.0f} ps: edge at {edge * 1e9:.4f} ns, value read at {stored * 1e9:.4f} ns")
    # D starts at the stored value, its 50% point lies the offset from the clock's
    assert data[0][1] == 1 and data[-1][1] == 0 and len(data) == 3
    assert (data[1][0] + data[2][0]) / 2 - edge == pytest.approx(offset, abs=1e-15)
    # preset pulse, then the capture edge, a high phase and a low phase
    assert [level for _, level in clock] == [0, 0, 1, 1, 0, 0, 1, 1, 0]
    assert (clock[5][0] + clock[6][0]) / 2 == pytest.approx(edge, abs=1e-15)
    high = (clock[7][0] + clock[8][0]) / 2 - edge
    assert high == pytest.approx(ramp(point.clock_slew) + HOLD_PHASE)
    assert stimulus.stop == pytest.approx(edge + 2 * high - ramp(point.clock_slew) / 2)
    # the stored value is read after the preset pulse and before anything moves again
    assert clock[4][0] + HOLD_PHASE == pytest.approx(stored) and stored <= min(clock[5][0], data[1][0]) + 1e-15
    assert stimulus.loads == {"Q": LOAD} and stimulus.max_step == CONSTRAINT_STEP == 4e-12


def test_two_bits_each_at_their_own_offset():
    point = Point(0, FAST, (("D0", FAST, 40e-12), ("D1", 0.3294e-9, -60e-12)))
    stimulus, edge, _ = stored_hold_stimulus(["CLK", "D0", "D1"], ["Q0", "Q1"], point.value, point.clock_slew,
                                             point.moves, FAST, LOAD)
    for pin, _, offset in point.moves:
        data = stimulus.pwl(pin, 1.0)
        assert (data[1][0] + data[2][0]) / 2 - edge == pytest.approx(offset, abs=1e-15)


# worst case

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_slews_in_either_order(order):
    found = {(0, 18.6e-12, 18.6e-12, "Q"): 0.021, (0, 18.6e-12, 329.4e-12, "Q"): 0.48}
    found = dict(list(found.items())[::order])
    assert worst(found) == ((0, 18.6e-12, 329.4e-12, "Q"), 0.48)


def test_worst_tie_and_empty():
    found = {(1, 18.6e-12, 329.4e-12, "Q1"): 0.2, (1, 18.6e-12, 18.6e-12, "Q0"): 0.2}
    assert worst(found)[0] == (1, 18.6e-12, 18.6e-12, "Q0")
    assert worst(dict(reversed(list(found.items()))))[0] == (1, 18.6e-12, 18.6e-12, "Q0")
    with pytest.raises(BenchError, match="no case"):
        worst({})


# stubs

def test_good_flip_flop_and_transparent_latch(bench_setting):
    slow = 0.3294e-9
    early = [Point(value, FAST, (("D", slow, -0.5e-9),)) for value in (0, 1)]
    late = [Point(value, FAST, (("D", FAST, 0.5e-9),)) for value in (0, 1)]
    good = bench_setting(STUBS.resolve())
    latch = bench_setting((CASES / "stub_latch.spice").resolve())
    flop, transparent = pool_map(cell_levels, [(good, "stub_good", early + late, PINS),
                                               (latch, "stub_latch", late, PINS)])
    for result in (flop, transparent):
        print(f"{result['cell']}: " + ", ".join(f"stores {case[0]} D {result['offsets'][case] * 1e12:+.0f} ps "
                                                f"{level * 100:.2f}%" for case, level in sorted(result["found"].items())))
    # a good flip-flop keeps its value when D leaves late and takes the new one when D leaves early
    for value in (0, 1):
        assert flop["found"][(value, FAST, FAST, "Q")] < 0.05
        assert flop["found"][(value, slow, FAST, "Q")] > 0.9
    # a latch transparent while CLK is high follows D through the high phase
    assert min(transparent["found"].values()) > 0.9
    assert worst(transparent["found"])[1] > 0.9


def test_two_bits_judged_on_both_outputs(bench_setting):
    # stub_2b drives Q0 from D1 and Q1 from D0, so only Q0 sees D1 leave early
    point = Point(1, FAST, (("D0", FAST, 0.5e-9), ("D1", FAST, -0.5e-9)))
    result = pool_map(cell_levels, [(bench_setting(STUBS.resolve()), "stub_2b", [point], TWO_BITS)])[0]
    print("stub_2b: " + ", ".join(f"{case[3]} {level * 100:.2f}%" for case, level in sorted(result["found"].items())))
    assert result["found"][(1, FAST, FAST, "Q0")] > 0.9
    assert result["found"][(1, FAST, FAST, "Q1")] < 0.05
    assert result["runs"] == 1


# one point against a hand-written deck

def schematic(folder):
    lines = CDL.read_text().splitlines()
    path = folder / f"{CELL}.spice"
    path.write_text("\n".join("X" + line if line[:1].upper() == "M" else line for line in lines) + "\n")
    return path


def test_one_point_against_a_hand_written_deck(bench_setting, tmp_path):
    bench_folder, deck_folder = tmp_path / "bench_netlist", tmp_path / "deck"
    bench_folder.mkdir()
    deck_folder.mkdir()
    result = pool_map(cell_levels, [(bench_setting(schematic(bench_folder)), CELL, [CHECK], PINS)])[0]
    bench = result["found"][(0, 2.5074e-9, 2.5074e-9, "Q")] * 100

    lines = (CASES / "tspc_hold_check.sp").read_text().splitlines()
    deck = deck_folder / "check.sp"
    deck.write_text("\n".join([lines[0], f".lib {KIT / MODELS} mos_tt", f".include {schematic(deck_folder)}",
                               *lines[1:]]) + "\n")
    proc = run_batch(deck, deck_folder)
    found = dict(re.findall(r"^(q_stored|dev_pct)\s*=\s*(\S+)", proc.stdout, re.M))
    assert proc.returncode == 0 and len(found) == 2, proc.stdout + proc.stderr
    own = float(found["dev_pct"])
    print(f"{CELL} schematic at tt, stores 0, D +120 ps at 2.5074 ns slews: bench {bench:.3f}%, "
          f"deck {own:.3f}% (Q {float(found['q_stored']) * 1e3:.2f} mV before the edge)")
    # the point must lie well inside the range and away from a full flip
    assert abs(float(found["q_stored"])) < 0.01
    assert 10 < own < 60
    assert bench == pytest.approx(own, abs=CHECK_TOLERANCE)


# the command

def signoff_env(monkeypatch, tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", f".lib {KIT / MODELS} mos_tt", ".temp 25", ".param vdd=1.2"]) + "\n")
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}
    for name, value in env.items():
        monkeypatch.setenv(name, value)


def test_liberty_without_the_cell_fails_the_bench(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path, STUBS)
    print("the bench on a Liberty without lc_dfxtp_tspc_1 exits non-zero and names both")
    assert main([CELL, "--lib", str(MADE_UP)]) == 1
    err = capsys.readouterr().err
    assert f"FAILED {MADE_UP}: 0 cells {CELL}" in err


def test_failed_run_fails_the_bench(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path, ROOT / "tests" / "cases" / "q_glitch_broken.spice")
    print("the bench on a netlist that ngspice cannot read exits non-zero and prints no figure")
    assert main([CELL, "--lib", str(LIB)]) == 1
    out, err = capsys.readouterr()
    assert "FAILED" in err and CELL in err and "_pct = " not in out
