"""Phase-before bench: the delay tables, the verdict, the stimulus, the count and the extracted cells."""

import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lean_clock import FlowError
from lean_clock.bench import BenchError, cell_pins, open_rig, pool_map
from lean_clock.characterise import EXTRACTED, LEVEL, PACE, Waves, high_phase, kit_axes, pace_of, ramp
from lean_clock.min_clock import CLEAR, PRESET, GridPoint, grid_points
from lean_clock.ngspice import MODELS
from lean_clock.phase_before import (LATE, LENGTHS, QUIET_STEP, case_stimulus, clock_to_q, failed_cases, low_phases,
                                     main, planned_cases, run_case, settle_phase, table_delays, verdict)
from lean_clock.template import kit_root

from conftest import KIT

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "phase_before"
MADE_UP = CASES / "made_up.lib"
ISSUE = tomllib.loads((CASES / "issue.toml").read_text())["case"]
LIB = ROOT / "lib" / "lean_clock_tt.lib"
STUBS = ROOT / "tests" / "cases" / "capture" / "stubs.spice"
CELL = "lc_dfxtp_tspc_1"
PINS = {"CLK": "input", "D": "input", "Q": "output", "VDD": "power", "VSS": "ground"}
NS, PS = 1e-9, 1e-12
FAST = kit_axes(kit_root())[0][0]
SLOW = 2.5074e-9
VDD = 1.2


def edited(tmp_path, *changes):
    text = MADE_UP.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return path


# delay tables

def test_delay_entries_read_at_the_points():
    found = table_delays(MADE_UP, "phase_stub", PINS, [0.02 * NS, 0.2 * NS, 2 * NS])
    print("made-up delays: " + ", ".join(f"{output} {value} {slew / NS:g} ns {delay / PS:.0f} ps"
                                         for (output, value, slew), delay in found.items()))
    # a captured 1 reads cell_rise and a 0 cell_fall, rows by clock slew, the 1 fF column
    assert found["Q", 1, 0.02 * NS] == pytest.approx(81 * PS)
    assert found["Q", 1, 2 * NS] == pytest.approx(241 * PS)
    assert found["Q", 0, 0.02 * NS] == pytest.approx(71 * PS)
    assert found["Q", 0, 0.2 * NS] == pytest.approx(141 * PS)
    assert table_delays(MADE_UP, "phase_stub", PINS, [0.2 * NS], 10e-15)["Q", 1, 0.2 * NS] == pytest.approx(162 * PS)


@pytest.mark.parametrize("slews, load, message", [
    ([0.03 * NS], 1e-15, "0.03 is not a point of index_1"),
    ([0.02 * NS * (1 + 1e-6)], 1e-15, "is not a point of index_1"),
    ([0.02 * NS], 2e-15, "0.002 is not a point of index_2"),
    ([0.02 * NS], 1e-15 * (1 - 1e-6), "is not a point of index_2"),
])
def test_off_axis_clock_slew_or_load_fails(slews, load, message):
    print(f"checking that {slews[0] / NS:.9g} ns and {load / 1e-12:.9g} pF fail with '{message}'")
    with pytest.raises(BenchError, match=re.escape(message)):
        table_delays(MADE_UP, "phase_stub", PINS, slews, load)


RISE = 'cell_rise (delay_template_3x3) {\n          index_1 ("0.02, 0.2, 2");\n          index_2 ("0.001, 0.01, 0.1");'


@pytest.mark.parametrize("changes, message", [
    ([("cell_fall (delay_template_3x3)", "fall_transition (delay_template_3x3)")], "cell_fall: 0 tables"),
    ([("timing_type : rising_edge;", "timing_type : falling_edge;")], "Q: 0 rising_edge arcs"),
    ([('"0.081, 0.082, 0.083"', '"0.081, 0.0x82, 0.083"')], "cell_rise: values cannot be read"),
    ([('"0.071, 0.072, 0.073"', '"0.071, 0.072"')], "cell_fall: values cannot be read"),
    ([('"0.141, 0.142, 0.143", \\\n            "0.211, 0.212, 0.213"', '"0.141, 0.142, 0.143"')],
     "cell_fall: values are 2 x 3, expected 3 x 3"),
    ([('"0.081, 0.082, 0.083"', '"0, 0.082, 0.083"')], "is not positive"),
    ([(RISE, RISE.replace('"0.02, 0.2, 2"', '"0.03, 0.2, 2"'))], "0.02 is not a point of index_1"),
    ([(RISE, RISE.replace('"0.001, 0.01, 0.1"', '"0.002, 0.01, 0.1"'))], "0.001 is not a point of index_2"),
    ([(RISE, RISE.replace('"0.001, 0.01, 0.1"', '"0.01, 0.001, 0.1"'))], "index_2 does not rise"),
    ([("variable_1 : input_net_transition;", "variable_1 : input_transition_time;")],
     "expected input_net_transition"),
    ([('related_pin : "CLK";\n        timing_type : rising_edge;',
       'related_pin : "D";\n        timing_type : rising_edge;')], "related to D"),
    ([('pin (Q) {', 'pin (QX) {')], "no pin Q"),
])
def test_bad_delay_table_fails_naming_file_and_cell(tmp_path, changes, message):
    path = edited(tmp_path, *changes)
    print(f"checking that an edited Liberty fails with '{message}'")
    with pytest.raises(BenchError, match=re.escape(message)) as error:
        table_delays(path, "phase_stub", PINS, [0.02 * NS, 0.2 * NS, 2 * NS])
    assert str(path) in str(error.value) and "phase_stub" in str(error.value)


def test_garbled_or_missing_liberty_fails(tmp_path):
    path = edited(tmp_path, ('        cell_fall (delay_template_3x3) {', '        cell_fall (delay_template_3x3) {{'))
    print("checking that an unbalanced brace and a missing file fail")
    with pytest.raises(FlowError, match="cannot parse"):
        table_delays(path, "phase_stub", PINS, [0.02 * NS])
    with pytest.raises(FlowError, match="not found"):
        table_delays(tmp_path / "none.lib", "phase_stub", PINS, [0.02 * NS])


# verdict

@pytest.mark.parametrize("push, judged", [(0.099, "captured"), (0.101, "late")])
def test_clock_to_q_just_past_the_limit(push, judged):
    table = 84.7 * PS
    found, worst = verdict({"Q": table * (1 + push)}, {"Q": table})
    print(f"clock-to-Q {push:+.1%} over the table: {found}")
    assert LATE == 0.10 and found == judged and worst == pytest.approx(push)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_output_in_either_order(order):
    tables = {"Q0": 115 * PS, "Q1": 117.5 * PS}
    delays = dict(list({"Q0": 115 * PS * 1.05, "Q1": 117.5 * PS * 1.15}.items())[::order])
    assert verdict(delays, tables) == ("late", pytest.approx(0.15))
    delays = dict(list({"Q0": 115 * PS * 1.15, "Q1": 117.5 * PS * 1.05}.items())[::order])
    assert verdict(delays, tables) == ("late", pytest.approx(0.15))
    # one output that does not settle loses the case, whatever the other reads
    delays = dict(list({"Q0": 115 * PS * 1.05, "Q1": None}.items())[::order])
    assert verdict(delays, tables) == ("lost", pytest.approx(0.05))
    assert verdict({"Q0": None, "Q1": None}, tables) == ("lost", None)
    with pytest.raises(BenchError, match="no output"):
        verdict({}, tables)


# clock-to-Q on made-up waves

def wave(corners, stop=1 * NS):
    time = np.union1d(np.linspace(0, stop, 5001), [at for at, _ in corners])
    return Waves(time, {"Q": np.interp(time, *np.array(corners).T)}, {})


def test_clock_to_q_of_a_straight_edge():
    # a 40 ps ramp from 100 ps crosses 50% at 120 ps; a 60 ps fall from 100 ps at 130 ps
    rising = wave([(0, 0), (100 * PS, 0), (140 * PS, VDD), (1 * NS, VDD)])
    falling = wave([(0, VDD), (100 * PS, VDD), (160 * PS, 0), (1 * NS, 0)])
    print("a rising edge from 100 to 140 ps and a falling one from 100 to 160 ps")
    assert clock_to_q(rising, "Q", 1, VDD, 0, 1 * NS) == pytest.approx(120 * PS)
    assert clock_to_q(falling, "Q", 0, VDD, 0, 1 * NS) == pytest.approx(130 * PS)
    # the wrong sense has no edge
    assert clock_to_q(rising, "Q", 0, VDD, 0, 1 * NS) is None
    assert clock_to_q(falling, "Q", 1, VDD, 0, 1 * NS) is None


def test_clock_to_q_is_the_last_crossing_before_the_rail():
    # up to 0.7 V, back to 0.3 V and then to the rail: 0.6 V is crossed last at 130 + 40 / 3 ps
    corners = [(0, 0), (100 * PS, 0), (110 * PS, 0.7), (130 * PS, 0.3), (170 * PS, VDD), (1 * NS, VDD)]
    found = clock_to_q(wave(corners), "Q", 1, VDD, 0, 1 * NS)
    print(f"an edge that turns back below 50%: {found / PS:.2f} ps")
    assert found == pytest.approx((130 + 40 / 3) * PS)


@pytest.mark.parametrize("peak, settles", [(1 - LEVEL / 2 + 0.001, True), (1 - LEVEL / 2 - 0.001, False)])
def test_level_just_inside_and_outside_the_reach(peak, settles):
    corners = [(0, 0), (100 * PS, 0), (140 * PS, peak * VDD), (1 * NS, peak * VDD)]
    found = clock_to_q(wave(corners), "Q", 1, VDD, 0, 1 * NS)
    print(f"Q rises to {peak:.1%} of VDD: {'settles' if found else 'does not settle'}")
    assert (found is not None) == settles


@pytest.mark.parametrize("dip, settles", [(LEVEL - 0.001, True), (LEVEL + 0.001, False)])
def test_level_just_inside_and_outside_the_band(dip, settles):
    # a stored 0 that reaches its rail and then rises by dip of VDD before the end
    corners = [(0, VDD), (100 * PS, VDD), (140 * PS, 0), (500 * PS, 0), (600 * PS, dip * VDD), (1 * NS, dip * VDD)]
    found = clock_to_q(wave(corners), "Q", 0, VDD, 0, 1 * NS)
    print(f"Q falls and then rises {dip:.1%} of VDD: {'settles' if found else 'does not settle'}")
    assert (found is not None) == settles


# stimulus

@pytest.mark.parametrize("width, lengths", [
    (107.5 * PS, [107.5 * PS, 0.5 * NS, 2 * NS, 10 * NS]),
    (0.55 * NS, [0.55 * NS, 2 * NS, 10 * NS]),
    (4.18 * NS, [4.18 * NS, 10 * NS]),
    (0.5 * NS * (1 - 1e-6), [0.5 * NS * (1 - 1e-6), 0.5 * NS, 2 * NS, 10 * NS]),
    (0.5 * NS, [0.5 * NS, 2 * NS, 10 * NS]),
    (0.5 * NS * (1 + 1e-6), [0.5 * NS * (1 + 1e-6), 2 * NS, 10 * NS]),
])
def test_low_phases_from_the_minimum_width(width, lengths):
    point = GridPoint(FAST, FAST, {"D": {1: (0, 0), 0: (0, 0)}}, 70 * PS, width)
    print(f"minimum low phase {width / NS:.9g} ns: {[length / NS for length in low_phases(point)]} ns")
    assert LENGTHS == (0.5 * NS, 2 * NS, 10 * NS)
    assert low_phases(point) == pytest.approx(lengths, abs=1e-18)


LIMITS = {1: (40 * PS, -30 * PS), 0: (60 * PS, 25 * PS)}
SETTLE = 600 * PS


@pytest.mark.parametrize("q0, q1", [(150 * PS, 320 * PS), (320 * PS, 150 * PS)])
def test_settling_phase_follows_the_slowest_output(q0, q1):
    point = GridPoint(FAST, FAST, {}, 70 * PS, 90 * PS)
    tables = {("Q0", 1, FAST): q0, ("Q1", 1, FAST): q1, ("Q0", 0, FAST): 10 * PS, ("Q1", 0, FAST): 10 * PS}
    found = settle_phase(point, 1, tables, ["Q0", "Q1"])
    print(f"  Q0 {q0 / PS:.0f} ps, Q1 {q1 / PS:.0f} ps: low phase after the capture {found / PS:.1f} ps")
    assert found == pytest.approx(ramp(FAST) / 2 + 2 * 320 * PS + 0.4 * NS) == high_phase(FAST, 320 * PS)
    with pytest.raises(KeyError):
        settle_phase(point, 1, tables, ["Q0", "Q2"])


def edges(stimulus, pin):
    return [event[0] for event in sorted(stimulus.events) if event[1] == pin]


@pytest.mark.parametrize("data_slew, value, way, low, before, after", [
    (FAST, 1, "setup", 90 * PS, 40 * PS, 500 * PS),
    (FAST, 0, "hold", 2 * NS, 560 * PS, 25 * PS),
    (SLOW, 1, "setup", 10 * NS, 40 * PS, ramp(SLOW) - 40 * PS + CLEAR),
    (SLOW, 0, "hold", 0.5 * NS, ramp(SLOW) - 25 * PS + CLEAR, 25 * PS),
])
def test_low_phase_then_a_capture_at_the_minimum_widths(data_slew, value, way, low, before, after):
    point = GridPoint(data_slew, FAST, {"D": LIMITS}, 70 * PS, 90 * PS)
    stimulus, edge, until, stored = case_stimulus(["CLK", "D"], ["Q"], point, (value, way, low), SETTLE)
    preset, fall, rise, drop = edges(stimulus, "CLK")
    arrive, leave = edges(stimulus, "D")
    print(f"stores {value}, D {way} at {data_slew / PS:.1f} ps, low {low / NS:g} ns: preset {preset / NS:.4f} ns, "
          f"fall {fall / NS:.4f} ns, edge {edge / NS:.4f} ns, D {(edge - arrive) / PS:.1f} ps before and "
          f"{(leave - edge) / PS:.1f} ps after, end {until / NS:.4f} ns")
    # the low phase, then the high phase at its minimum width and the settling low phase up to the next rising ramp
    assert rise == edge and edge - fall == pytest.approx(low, abs=1e-16)
    assert drop - edge == pytest.approx(70 * PS, abs=1e-16)
    assert until == pytest.approx(edge + 70 * PS + SETTLE - ramp(FAST) / 2, abs=1e-16) and stimulus.stop == until
    # D at the limit of the way, the other value before it and after it
    assert edge - arrive == pytest.approx(before, abs=1e-16) and leave - edge == pytest.approx(after, abs=1e-16)
    assert stimulus.start["D"] == 1 - value
    assert [event[2] for event in sorted(stimulus.events) if event[1] == "D"] == [value, 1 - value]
    # the preset stands high, D at the other value, for PRESET before anything moves; the value is read then
    assert min(fall - ramp(FAST) / 2, arrive - ramp(data_slew) / 2) >= preset + ramp(FAST) / 2 + PRESET - 1e-16
    assert stored == pytest.approx(min(fall - ramp(FAST) / 2, arrive - ramp(data_slew) / 2), abs=1e-16)
    assert stimulus.loads == {"Q": 1e-15}


@pytest.mark.parametrize("clock_slew", [FAST, SLOW])
def test_paced_corners_lie_on_the_wave(clock_slew):
    point = GridPoint(FAST, clock_slew, {"D": LIMITS}, ramp(clock_slew) + 1 * PS, ramp(clock_slew) + 1 * PS)
    stimulus, edge, until, stored = case_stimulus(["CLK", "D"], ["Q"], point, (1, "setup", 10 * NS), SETTLE)
    plain = replace(stimulus, paced={}).pwl("CLK", VDD)
    paced = stimulus.pwl("CLK", VDD)
    times, volts = np.array(paced).T
    windows = stimulus.paced["CLK"]
    print(f"CLK slew {clock_slew / PS:.1f} ps: {len(plain)} corners, {len(paced)} with the paced ones in "
          + ", ".join(f"{start / NS:.4f} to {stop / NS:.4f} ns" for start, stop in windows))
    assert stimulus.pace == pace_of(clock_slew) == max(PACE, ramp(clock_slew) / 50)
    assert stimulus.max_step == QUIET_STEP and stimulus.method == "gear"
    assert np.all(np.diff(times) > 0)
    plain_times, plain_volts = np.array(plain).T
    assert np.allclose(volts, np.interp(times, plain_times, plain_volts), atol=1e-9)
    # the falling edge that opens the low phase, and its last minimum width through to the end
    fall = edges(stimulus, "CLK")[1]
    assert windows[0][0] == pytest.approx(fall - ramp(clock_slew) / 2)
    assert windows[1] == pytest.approx((edge - point.low - ramp(clock_slew) / 2, until))
    for start, stop in windows:
        inside = times[(times >= start) & (times <= stop)]
        assert np.max(np.diff(inside)) <= stimulus.pace * 1.0001
    # none in the quiet middle of the low phase
    middle = times[(times > windows[0][1]) & (times < windows[1][0])]
    assert len(middle) == 0


def test_uniform_run_has_no_paced_corners():
    point = GridPoint(SLOW, FAST, {"D": LIMITS}, 70 * PS, 90 * PS)
    stimulus = case_stimulus(["CLK", "D"], ["Q"], point, (1, "setup", 2 * NS), SETTLE, 2 * PS)[0]
    assert stimulus.paced == {} and stimulus.max_step == 2 * PS and stimulus.method == "gear"


# a made-up rig

class EdgeRig:
    """Sets Q to the captured value a given time after the capture edge, or keeps it still."""
    inputs, outputs, vdd, runs = ["CLK", "D"], ["Q"], VDD, 0

    def __init__(self, delay, preset=True):
        self.delay, self.preset = delay, preset

    def run(self, stimulus):
        value = [level for _, pin, level, _ in sorted(stimulus.events) if pin == "D"][0]
        edge = [at for at, pin, level, _ in sorted(stimulus.events) if pin == "CLK" and level == 1][1]
        old = 1 - value if self.preset else value
        corners = [(0, old), (stimulus.stop + 1 * NS, old)]
        if self.delay is not None:
            corners[1:1] = [(edge + self.delay - 5 * PS, old), (edge + self.delay + 5 * PS, value)]
            corners[-1] = (stimulus.stop + 1 * NS, value)
        time = np.union1d(np.linspace(0, stimulus.stop, 20001), [at for at, _ in corners])
        return Waves(time, {"Q": np.interp(time, *np.array(corners).T) * VDD}, {})

    def failed(self, what):
        return FlowError(what)


@pytest.mark.parametrize("scale, judged", [(1.099, "captured"), (1.101, "late")])
def test_run_case_measures_from_the_capture_edge(scale, judged):
    point = GridPoint(FAST, FAST, {"D": LIMITS}, 70 * PS, 90 * PS)
    tables = {("Q", 0, FAST): 50 * PS, ("Q", 1, FAST): 60 * PS}
    found, worst, outputs = run_case(EdgeRig(60 * PS * scale), point, (1, "setup", 2 * NS), tables)
    print(f"Q {scale - 1:+.1%} over 60 ps: {found}, {outputs}")
    assert found == judged and outputs["Q"][0] == pytest.approx(60 * PS * scale, abs=0.01 * PS)
    assert outputs["Q"][1] == 60 * PS and outputs["Q"][2] == pytest.approx(1)
    assert run_case(EdgeRig(None), point, (1, "setup", 2 * NS), tables)[0] == "lost"


def test_preset_that_stores_nothing_fails():
    point = GridPoint(FAST, FAST, {"D": LIMITS}, 70 * PS, 90 * PS)
    tables = {("Q", 0, FAST): 50 * PS, ("Q", 1, FAST): 60 * PS}
    print("Q already at the captured value before the capture fails the case")
    with pytest.raises(FlowError, match="preset pulse did not store it"):
        run_case(EdgeRig(60 * PS, preset=False), point, (0, "hold", 0.5 * NS), tables)


# the count and the command, with the runs left out

def results_of(cell, planned, verdicts):
    cases = [(point, case, judged, worst, {"Q": (None if judged == "lost" else 90 * PS, 84.7 * PS, 0.5)})
             for (point, case), (judged, worst) in zip(planned, verdicts)]
    return {"cell": cell, "corner": "tt", "cases": cases, "runs": len(cases), "cpu_s": 1.0}


@pytest.mark.parametrize("order", [1, -1])
def test_count_of_lost_and_late_in_either_order(order):
    planned = planned_cases(grid_points(MADE_UP, "phase_stub", PINS))[:3]
    verdicts = [("lost", None), ("late", 0.2), ("captured", 0.05)][::order]
    lost, late, worst = failed_cases(results_of("phase_stub", planned, verdicts), planned)
    assert (lost, late, worst) == (1, 1, pytest.approx(0.2))


@pytest.mark.parametrize("change, message", [
    (lambda cases: cases[:-1], "107 of the 108 cases planned"),
    (lambda cases: cases + cases[:1], "1 results are repeated"),
])
def test_missing_or_repeated_case_fails(change, message):
    planned = planned_cases(grid_points(MADE_UP, "phase_stub", PINS))
    print(f"{len(planned)} cases planned on the made-up grid; checking '{message}'")
    result = results_of("phase_stub", planned, [("captured", 0.0)] * len(planned))
    result["cases"] = change(result["cases"])
    with pytest.raises(BenchError, match=re.escape(message)):
        failed_cases(result, planned)


def signoff_env(monkeypatch, tmp_path, netlist=STUBS):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", f".lib {KIT / MODELS} mos_tt", ".temp 25", ".param vdd=1.2"]) + "\n")
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}
    for name, value in env.items():
        monkeypatch.setenv(name, value)


def fake_pool(drop=False):
    """Made-up runs: the first case of each cell lost, the second late, the rest captured."""

    def pool(function, tasks):
        results = []
        for setting, cell, planned, tables in tasks:
            verdicts = [("lost", None), ("late", 0.25)] + [("captured", 0.02)] * (len(planned) - 2)
            result = results_of(cell, planned, verdicts)
            result["cases"] = result["cases"][:-1] if drop else result["cases"]
            results.append(result)
        return results

    return pool


def test_command_counts_lost_and_late(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.setattr("lean_clock.phase_before.pool_map", fake_pool())
    assert main([CELL, "lc_mdfxtp_tspc_2b", "--lib", str(LIB)]) == 0
    out, err = capsys.readouterr()
    print(out)
    figures = dict(re.findall(r"^(\S+) = (\S+)$", out, re.M))
    assert figures == {f"{CELL}_failed_cases": "2", f"{CELL}_worst_push_pct": "25",
                       "lc_mdfxtp_tspc_2b_failed_cases": "2", "lc_mdfxtp_tspc_2b_worst_push_pct": "25"}
    # 108 cases a cell: 4 lengths at 18.6 ps, 3 at 329.4 ps and 2 at 2507.4 ps, by 3 data slews, 2 values, 2 ways
    assert err.count(f"phase_before: case {CELL} at tt: ") == 108
    assert "CLK slew 2507.4 ps has a minimum low phase of 4.18 ns, so 0.5, 2 ns are not run" in err
    assert f"{CELL} at tt: 2 of 108 cases failed (1 lost, 1 late)" in err


def test_command_with_a_case_missing_fails(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.setattr("lean_clock.phase_before.pool_map", fake_pool(drop=True))
    print("a run that returns 107 of the 108 cases fails the bench and prints no count")
    assert main([CELL, "--lib", str(LIB)]) == 1
    out, err = capsys.readouterr()
    assert "FAILED" in err and "107 of the 108 cases" in err and "_failed_cases" not in out


def test_liberty_without_the_cell_fails_the_bench(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path)
    assert main([CELL, "--lib", str(MADE_UP)]) == 1
    assert f"FAILED {MADE_UP}: 0 cells {CELL}" in capsys.readouterr().err


def test_failed_run_fails_the_bench(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path, ROOT / "tests" / "cases" / "q_glitch_broken.spice")
    print("the bench on a netlist that ngspice cannot read exits non-zero and prints no figure")
    assert main([CELL, "--lib", str(LIB)]) == 1
    out, err = capsys.readouterr()
    assert "FAILED" in err and CELL in err and "_failed_cases" not in out


# the extracted cells at tt

def issue_point(case, low=None, high=None):
    pins = [pin for pin, kind in cell_pins(case["cell"]).items() if kind == "input" and pin != "CLK"]
    limits = {case["value"]: (case["setup"] * PS, 0.0)}
    return GridPoint(case["data_slew"] * PS, case["clock_slew"] * PS, dict.fromkeys(pins, limits),
                     (high or case["high"]) * PS, (low or case["low"]) * PS)


def extracted_runs(setting, cell, runs):
    """[(verdict, {output: (clock-to-Q, level at the end)})] of (point, case, tables, uniform step) on one rig."""
    rig = open_rig(setting, cell, "phase_before", cell_pins(cell))
    found = []
    for point, case, tables, uniform in runs:
        judged, _, outputs = run_case(rig, point, case, tables, uniform)
        found.append((judged, {output: (delay, level) for output, (delay, _, level) in outputs.items()}))
    return found


def dummy_tables(cell, value, clock_slew, delay=1 * NS):
    return {(output, value, clock_slew): delay for output in cell_pins(cell) if output.startswith("Q")}


@pytest.fixture
def extracted(bench_setting):
    def make(cell):
        netlist = (EXTRACTED / f"{cell}.spice").resolve()
        assert netlist.is_file(), "build/extracted not built; run make first"
        return bench_setting(netlist)
    return make


def test_issue_cases_on_the_extracted_cells(extracted):
    tasks, expected = [], []
    for case in ISSUE:
        cell, value = case["cell"], case["value"]
        runs = []
        for low in case.get("captured", []) + case.get("lost", []):
            tables = dummy_tables(cell, value, case["clock_slew"] * PS)
            runs.append((issue_point(case), (value, "setup", low * PS), tables, None))
            expected.append((cell, low, "lost" if low in case.get("lost", []) else "captured", None))
        # CLK high for its minimum width after a 2 ns low phase stops Q of lc_dfxtp_tspc_1 near 17% of VDD,
        # so the bench loses it; the issue's clock-to-Q comes from a high phase long enough for Q to settle
        if "clock_to_q" in case:
            tables = {key: case["table"] * PS for key in dummy_tables(cell, value, case["clock_slew"] * PS)}
            runs.append((issue_point(case), (value, "setup", case["low"] * PS), tables, None))
            expected.append((cell, case["low"], "captured", case["clock_to_q"]))
            runs.append((issue_point(case), (value, "setup", case["slow_low"] * PS), tables, None))
            expected.append((cell, case["slow_low"], "failed", None))
            runs.append((issue_point(case, high=case["settle_high"]), (value, "setup", case["slow_low"] * PS), tables,
                         None))
            expected.append((cell, case["slow_low"], "late", case["table"] * 1.2))
        tasks.append((extracted(cell), cell, runs))
    found = [result for results in pool_map(extracted_runs, tasks) for result in results]
    for (cell, low, judged, delay), (verdict_found, outputs) in zip(expected, found):
        print(f"{cell} at tt, low phase {low:g} ps: {verdict_found}, "
              + ", ".join(f"{output} {'-' if at is None else f'{at / PS:.1f} ps'}, ends at {level:.1%} of VDD"
                          for output, (at, level) in outputs.items()))
    misses = []
    for (cell, low, judged, delay), (verdict_found, outputs) in zip(expected, found):
        delays = [at for at, _ in outputs.values()]
        if judged == "failed":
            ok = verdict_found != "captured"
        elif judged == "late":
            ok = verdict_found == "late" and all(at is not None and at > delay * PS for at in delays)
        elif delay is not None:
            ok = verdict_found == judged and all(at == pytest.approx(delay * PS, rel=0.05) for at in delays)
        else:
            ok = verdict_found == judged
        if not ok:
            misses.append(f"{cell} low {low:g} ps: expected {judged}, found {verdict_found} {outputs}")
    assert not misses, "\n".join(misses)


# the paced run against a uniform 2 ps step: D rising over 2.5 ns at its setup limit after the minimum low
# phase and after 2 ns, and fast slews with D at a 25 ps hold after 2 ns
AGREEMENT = [
    (GridPoint(SLOW, FAST, {"D": {1: (231.5 * PS, 0.0)}}, 75.75 * PS, 107.5 * PS), (1, "setup", 107.5 * PS)),
    (GridPoint(SLOW, FAST, {"D": {1: (231.5 * PS, 0.0)}}, 75.75 * PS, 107.5 * PS), (1, "setup", 2 * NS)),
    (GridPoint(FAST, FAST, {"D": {0: (60 * PS, 25 * PS)}}, 75.75 * PS, 107.5 * PS), (0, "hold", 2 * NS)),
]


def test_paced_run_against_a_uniform_step(extracted):
    runs = [(point, case, dummy_tables(CELL, case[0], FAST), uniform) for point, case in AGREEMENT
            for uniform in (None, 2 * PS)]
    found = pool_map(extracted_runs, [(extracted(CELL), CELL, runs)])[0]
    for (point, case), paced, uniform in zip(AGREEMENT, found[::2], found[1::2]):
        (paced_delay, paced_level), (uniform_delay, uniform_level) = paced[1]["Q"], uniform[1]["Q"]
        print(f"{CELL} at tt, D slew {point.data_slew / PS:.1f} ps, stores {case[0]}, D {case[1]}, low "
              f"{case[2] / NS:g} ns: paced {paced[0]} "
              f"{'-' if paced_delay is None else f'{paced_delay / PS:.2f} ps'} {paced_level:.2%}, uniform "
              f"{uniform[0]} {'-' if uniform_delay is None else f'{uniform_delay / PS:.2f} ps'} {uniform_level:.2%}")
        assert paced[0] == uniform[0]
        assert (paced_delay is None) == (uniform_delay is None)
        if paced_delay is not None:
            assert abs(paced_delay - uniform_delay) <= 1 * PS
        assert abs(paced_level - uniform_level) <= 0.01
    # the slow-D case is captured at the minimum width and races at 2 ns, the fast one is captured
    assert [result[1]["Q"][0] is not None for result in found[::2]] == [True, False, True]


# lc_mdfxtp_tspc_2b rises 10.6% faster after its 99 ps minimum low phase than after the delay runs' long
# one (145.0 and 149.5 ps against 162.2 and 163.5 ps); a listed miss, compared at matched phases below
@pytest.mark.parametrize("cell", [CELL, pytest.param("lc_mdfxtp_tspc_2b", marks=pytest.mark.xfail(
    strict=True, reason="clock-to-Q after the minimum low phase is 10.6% under the table's"))])
def test_clock_to_q_against_the_liberty(extracted, cell):
    pins = cell_pins(cell)
    point = grid_points(LIB, cell, pins)[0]
    tables = table_delays(LIB, cell, pins, [point.clock_slew])
    runs = [(point, (value, "clear", point.low), tables, None) for value in (1, 0)]
    found = pool_map(extracted_runs, [(extracted(cell), cell, runs)])[0]
    for value, (judged, outputs) in zip((1, 0), found):
        for output, (delay, _) in outputs.items():
            table = tables[output, value, point.clock_slew]
            print(f"{cell} at tt, fastest slews, D clear, minimum low phase, stores {value}: {judged}, {output} "
                  f"{'-' if delay is None else f'{delay / PS:.2f}'} ps against {table / PS:.2f} ps in {LIB.name}")
    for value, (judged, outputs) in zip((1, 0), found):
        for output, (delay, _) in outputs.items():
            assert delay is not None and delay == pytest.approx(tables[output, value, point.clock_slew], rel=0.05)


# The characteriser's delay runs hold CLK low and high for over 1 ns, so with those phases the bench must
# read the table itself. lc_mdfxtp_tspc_2b rises 47 ps slower than it falls there, so a swapped sense, a
# factor of 2 or a clock-to-Q taken from the wrong edge all fall outside.
def test_clock_to_q_with_long_phases_against_the_liberty(extracted):
    cell = "lc_mdfxtp_tspc_2b"
    pins = cell_pins(cell)
    point = replace(grid_points(LIB, cell, pins)[0], high=1 * NS)
    tables = table_delays(LIB, cell, pins, [point.clock_slew])
    runs = [(point, (value, "clear", 2 * NS), tables, None) for value in (1, 0)]
    found = pool_map(extracted_runs, [(extracted(cell), cell, runs)])[0]
    for value, (judged, outputs) in zip((1, 0), found):
        for output, (delay, _) in outputs.items():
            table = tables[output, value, point.clock_slew]
            print(f"{cell} at tt, fastest slews, D clear, CLK low 2 ns and high 1 ns, stores {value}: {judged}, "
                  f"{output} {'-' if delay is None else f'{delay / PS:.2f}'} ps against {table / PS:.2f} ps")
            assert delay is not None and delay == pytest.approx(table, rel=0.01)
