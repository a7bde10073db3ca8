"""Characteriser tests."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lean_clock import FlowError
from lean_clock.bench import pool_map
from lean_clock.characterise import (CONSTRAINT_STEP, EXTRACTED, HOLD_FINE_STEP, HOLD_GUARD, LATER_STEPS, LEVEL,
                                     LONG_LOW, Corner, Rig, Stimulus, Waves, base_spec, capture_score, clock_axis,
                                     constraint_trials, crossing, cut_axis, cycle_stimulus, energy, final_bracket,
                                     high_phase, kit_axes, long_phase_lengths, low_phases, order, plan, ramp,
                                     read_corners, slew_corners, step_later, stored_hold_movement,
                                     stored_hold_stimulus, table_spec, trial_score)
from lean_clock.template import kit_root

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
STUBS = CASES / "capture" / "stubs.spice"
KIT = kit_root()
TT = Corner("tt", "tt", 1.2, 25.0)
ONE_BIT = {"CLK": "input", "D": "input", "Q": "output", "VDD": "power", "VSS": "ground"}
DYNAMIC = {"storage": "dynamic", "pins": ONE_BIT, "order": "central"}
STATIC = {"storage": "static", "pins": ONE_BIT, "order": "central"}


# corners and axes

def test_corners_of_the_specification():
    corners = read_corners()
    print(f"  corners {[corner.name for corner in corners]}")
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners] == \
        [("tt", "tt", 1.2, 25.0), ("ss", "ss", 1.08, 125.0)]
    names = [corner.name for corner in slew_corners(corners)]
    assert names == ["tt", "ss", "sf_1p20v_25c", "fs_1p20v_25c", "sf_1p08v_125c", "fs_1p08v_125c"]


def test_corner_without_supply_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    print("checking that a corner with no vdd fails")
    with pytest.raises(FlowError, match="lacks a process, vdd or temp"):
        read_corners(limits)
    with pytest.raises(FlowError, match="not found"):
        read_corners(tmp_path / "none.toml")


def test_kit_axes():
    slews, loads = kit_axes(KIT)
    print(f"  slews {slews}, loads {loads}")
    assert len(slews) == len(loads) == 7
    assert slews[0] == pytest.approx(18.6e-12) and slews[-1] == pytest.approx(2.5074e-9)
    assert loads[0] == pytest.approx(1e-15) and loads[-1] == pytest.approx(300e-15)


def test_kit_axes_garbled(tmp_path):
    lib = tmp_path / "nokit" / "libs.ref" / "sg13g2_stdcell" / "lib"
    lib.mkdir(parents=True)
    (lib / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text(
        'library (x) { lu_table_template (TIMING_DELAY_7x7ds1) { index_1 ("0.1, oops, 0.3"); } }')
    print("checking that an unreadable index fails")
    with pytest.raises(FlowError, match="cannot read index_1"):
        kit_axes(tmp_path / "nokit")
    with pytest.raises(FlowError, match="not found"):
        kit_axes(tmp_path / "other")


def test_cut_axis():
    slews, _ = kit_axes(KIT)
    print("checking the cut at a limit above, inside and below the axis")
    assert cut_axis(slews, slews[-1] * 1.01) == slews
    cut = cut_axis(slews, 1.0e-9)
    print(f"  cut at 1 ns: {[round(value * 1e12, 1) for value in cut]} ps")
    assert len(cut) == len(slews) and cut[-1] == 1.0e-9 and cut[:2] == slews[:2]
    assert all(later > earlier for earlier, later in zip(cut, cut[1:]))
    with pytest.raises(FlowError, match="below the first index point"):
        cut_axis(slews, slews[0] * 0.99)


def write_limits(char, cell, limits):
    for corner, limit in limits.items():
        folder = char / cell / corner / "slew_limit"
        folder.mkdir(parents=True)
        (folder / "result.json").write_text(json.dumps({"values": {"limit": limit}}))


@pytest.mark.parametrize("order", ["tt least", "sf least"])
def test_clock_axis_takes_the_least_limit(tmp_path, order):
    corners = read_corners()
    names = [corner.name for corner in slew_corners(corners)]
    limits = dict.fromkeys(names, 2e-9)
    least = "tt" if order == "tt least" else "sf_1p08v_125c"
    limits[least] = 1.2e-9
    write_limits(tmp_path, "cell", limits)
    slews, _ = kit_axes(KIT)
    axis, limit, found = clock_axis("cell", {"cell": DYNAMIC}, corners, slews, tmp_path)
    print(f"  least at {least}: max_transition {limit * 1e12:.4g} ps")
    assert limit == pytest.approx(0.8 * 1.2e-9) and axis[-1] == limit and found == limits


def test_clock_axis_of_a_static_cell_is_the_kit_axis(tmp_path):
    slews, _ = kit_axes(KIT)
    assert clock_axis("cell", {"cell": STATIC}, read_corners(), slews, tmp_path) == (slews, None, {})


def test_clock_axis_missing_limit_fails(tmp_path):
    write_limits(tmp_path, "cell", {"tt": 2e-9})
    slews, _ = kit_axes(KIT)
    print("checking that a missing slew limit result fails")
    with pytest.raises(FlowError, match="no result"):
        clock_axis("cell", {"cell": DYNAMIC}, read_corners(), slews, tmp_path)


def test_plan_orders_jobs():
    jobs = plan({"dyn": DYNAMIC, "sta": STATIC | {"order": "second"}}, read_corners())
    names = [job.name for job in jobs]
    print(f"  {len(jobs)} jobs")
    assert len([name for name in names if name.startswith("dyn/")]) == 6 + 2 * 7
    assert len([name for name in names if name.startswith("sta/")]) == 2 * 6
    found = {job.name: job.needs for job in jobs}
    assert len(found["dyn/tt/delay"]) == 6 and found["dyn/tt/pulse"] == ["dyn/tt/delay"]
    # every corner's first jobs wait for the slew limits alone, not for another corner's searches
    assert found["dyn/ss/delay"] == found["dyn/tt/delay"] == found["dyn/ss/power"]
    assert all(name.endswith("/slew_limit") for name in found["dyn/ss/delay"])
    assert found["sta/ss/delay"] == found["sta/tt/power"] == []

    # pulse widths before setup and hold, and the data window after both
    assert found["dyn/tt/setup"] == found["dyn/tt/hold"] == ["dyn/tt/delay", "dyn/tt/pulse", "dyn/tt/holding"]
    assert found["sta/ss/setup"] == ["sta/ss/delay", "sta/ss/pulse"] and "sta/ss/holding" not in found
    assert found["dyn/ss/window"] == ["dyn/ss/delay", "dyn/ss/pulse", "dyn/ss/holding", "dyn/ss/setup", "dyn/ss/hold"]
    assert not next(job for job in jobs if job.cell == "sta").central

    # the pool takes each chain's earliest ready job first, the slower corner first among equals
    ready = sorted((job for job in jobs if job.group in ("hold", "delay", "power", "window")), key=order)
    print("  " + ", ".join(job.name for job in ready[:6]))
    assert [job.name for job in ready[:4]] == ["dyn/ss/delay", "dyn/tt/delay", "dyn/ss/hold", "dyn/tt/hold"]
    assert ready[-1].name == "sta/tt/power"
    print("checking that a cell with no order fails")
    with pytest.raises(FlowError, match="needs order"):
        plan({"dyn": {"storage": "dynamic", "pins": ONE_BIT}}, read_corners())


# stimulus

def test_stimulus_ramps_are_centred():
    stimulus = Stimulus({"CLK": 0})
    stimulus.move(["CLK"], 1e-9, 1, 60e-12)
    stimulus.move(["CLK"], 2e-9, 0, 120e-12)
    points = stimulus.pwl("CLK", 1.2)
    print(f"  {points}")
    assert points[1] == pytest.approx((1e-9 - 50e-12, 0)) and points[2] == pytest.approx((1e-9 + 50e-12, 1.2))
    assert points[3] == pytest.approx((2e-9 - 100e-12, 1.2)) and points[4] == pytest.approx((2e-9 + 100e-12, 0))
    assert ramp(60e-12) == pytest.approx(100e-12)


def test_stimulus_refuses_overlap_and_no_change():
    stimulus = Stimulus({"D": 0})
    stimulus.move(["D"], 1e-9, 1, 600e-12)
    stimulus.move(["D"], 1.5e-9, 0, 600e-12)
    with pytest.raises(FlowError, match="overlap"):
        stimulus.pwl("D", 1.2)
    stimulus = Stimulus({"D": 1})
    stimulus.move(["D"], 1e-9, 1, 60e-12)
    with pytest.raises(FlowError, match="already 1"):
        stimulus.pwl("D", 1.2)


# capture criteria on made-up waves

class FakeRig:
    """Returns one made-up output wave in place of a simulation."""

    def __init__(self, volts):
        self.vdd, self.spec, self.volts, self.max_step, self.steps = 1.2, {"fast": 18.6e-12}, volts, CONSTRAINT_STEP, []

    def run(self, stimulus):
        self.steps.append(stimulus.max_step)
        time = np.linspace(0, stimulus.stop, 2001)
        return Waves(time, {"Q": self.volts(time)}, {})


def edge_wave(at, settle_level, slope=20e-12):
    """Q rising at at and then resting at settle_level volts."""
    return lambda time: np.interp(time, [0, at - slope, at + slope, at + 200e-12], [0, 0, 1.2, 1.2]) \
        - np.clip(time - at - 200e-12, 0, 1e-12) * 1e12 * (1.2 - settle_level)


@pytest.mark.parametrize("delay, expected", [(105e-12, -0.05), (115e-12, 0.05)])
def test_capture_score_is_the_push_out(delay, expected):
    stimulus = Stimulus({}, stop=3e-9)
    score = capture_score(FakeRig(edge_wave(1e-9 + delay, 1.2)), stimulus, 1e-9, {"Q": 1}, {"Q": 100e-12})
    print(f"  delay {delay * 1e12:.0f} ps against 100 ps: score {score:.4f}")
    assert score == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("rest, passes", [(1.2 * 0.91, True), (1.2 * 0.89, False), (1.2 * 0.48, False)])
def test_capture_score_needs_q_to_hold_its_level(rest, passes):
    stimulus = Stimulus({}, stop=3e-9)
    score = capture_score(FakeRig(edge_wave(1.1e-9, rest)), stimulus, 1e-9, {"Q": 1}, {"Q": 100e-12})
    print(f"  Q resting at {rest / 1.2:.0%} of VDD: score {score}")
    assert math.isfinite(score) == passes


@pytest.mark.parametrize("rest, passes", [(1.2 * 0.099, True), (1.2 * 0.101, False)])
def test_capture_of_a_0_needs_q_within_10_percent_of_its_rail(rest, passes):
    # Q falls at 1.1 ns and then creeps back up, as a TSPC latch does when D leaves too early
    stimulus = Stimulus({}, stop=3e-9)
    fall = edge_wave(1.1e-9, 1.2 - rest)
    score = capture_score(FakeRig(lambda time: 1.2 - fall(time)), stimulus, 1e-9, {"Q": 0}, {"Q": 100e-12})
    print(f"  Q falling and then resting at {rest / 1.2:.1%} of VDD: score {score}")
    assert math.isfinite(score) == passes


@pytest.mark.parametrize("rest, again", [(1 - LEVEL + HOLD_GUARD + 5e-4, False), (1 - LEVEL + HOLD_GUARD - 5e-4, True),
                                         (1 - LEVEL - HOLD_GUARD + 5e-4, True), (1 - LEVEL - HOLD_GUARD - 5e-4, False)])
def test_capture_level_near_the_limit_is_taken_again_at_the_fine_step(rest, again):
    rig = FakeRig(edge_wave(1.1e-9, 1.2 * rest))
    capture_score(rig, Stimulus({}, stop=3e-9), 1e-9, {"Q": 1}, {"Q": 100e-12})
    print(f"  Q resting at {rest:.2%} of VDD: runs at {[step * 1e12 for step in rig.steps]} ps")
    assert rig.steps == ([CONSTRAINT_STEP, HOLD_FINE_STEP] if again else [CONSTRAINT_STEP])


@pytest.mark.parametrize("peak, again", [(1 - LEVEL / 2 - HOLD_GUARD + 5e-4, True), (1 - LEVEL / 2 - HOLD_GUARD - 5e-4, False),
                                         (1 - LEVEL / 2 + HOLD_GUARD - 5e-4, True), (1 - LEVEL / 2 + HOLD_GUARD + 5e-4, False)])
def test_capture_that_barely_reaches_its_rail_is_taken_again_at_the_fine_step(peak, again):
    rig = FakeRig(lambda time: np.interp(time, [0, 1.09e-9, 1.11e-9], [0, 0, 1.2 * peak]))
    score = capture_score(rig, Stimulus({}, stop=3e-9), 1e-9, {"Q": 1}, {"Q": 100e-12})
    print(f"  Q rising to {peak:.2%} of VDD: runs at {[step * 1e12 for step in rig.steps]} ps, score {score}")
    assert rig.steps == ([CONSTRAINT_STEP, HOLD_FINE_STEP] if again else [CONSTRAINT_STEP])
    assert math.isfinite(score) == (peak >= 1 - LEVEL / 2)


def test_capture_score_without_an_edge_fails():
    stimulus = Stimulus({}, stop=3e-9)
    score = capture_score(FakeRig(lambda time: 0 * time), stimulus, 1e-9, {"Q": 1}, {"Q": 100e-12})
    assert score == math.inf


# the trial from the stored value on made-up waves

class StepRig:
    """Q holds 1 until the capture edge and then sits level * VDD below it, by the run's maximum step."""

    def __init__(self, levels):
        self.inputs, self.outputs, self.vdd, self.levels, self.steps = ["CLK", "D"], ["Q"], 1.2, levels, []

    def run(self, stimulus):
        self.steps.append(stimulus.max_step)
        _, edge, _ = stored_hold_stimulus(self.inputs, self.outputs, 1, 329.4e-12, [("D", 18.6e-12, -80e-12)],
                                          18.6e-12, 1e-15)
        time = np.linspace(0, stimulus.stop, 4001)
        drop = self.levels[stimulus.max_step] * self.vdd
        return Waves(time, {"Q": np.where(time < edge, self.vdd, self.vdd - drop)}, {})

    def failed(self, what):
        return FlowError(what)


@pytest.mark.parametrize("coarse, again", [(LEVEL - HOLD_GUARD - 5e-4, False), (LEVEL - HOLD_GUARD + 5e-4, True),
                                           (LEVEL + HOLD_GUARD - 5e-4, True), (LEVEL + HOLD_GUARD + 5e-4, False)])
def test_stored_hold_level_near_the_limit_is_taken_again_at_the_fine_step(coarse, again):
    rig = StepRig({CONSTRAINT_STEP: coarse, HOLD_FINE_STEP: 0.5})
    found = stored_hold_movement(rig, 1, 329.4e-12, [("D", 18.6e-12, -80e-12)], 18.6e-12, 1e-15)["Q"]
    print(f"  {coarse:.2%} of VDD at {CONSTRAINT_STEP * 1e12:g} ps: runs at {[step * 1e12 for step in rig.steps]} ps, "
          f"figure {found:.2%}")
    assert rig.steps == ([CONSTRAINT_STEP, HOLD_FINE_STEP] if again else [CONSTRAINT_STEP])
    assert found == pytest.approx(0.5 if again else coarse, abs=1e-9)


# energy on made-up waves

@pytest.mark.parametrize("settled", [1.0, 0.97])
def test_energy_takes_out_leakage_and_the_load(settled):
    """A 10 fF load charged to VDD from the supply, 1 uA of leakage and 5 fC of inner charge."""
    vdd, load, leak = 1.2, 10e-15, 1e-6
    time = np.linspace(0, 2e-9, 4001)
    q = vdd * settled * np.clip((time - 0.5e-9) / 0.5e-9, 0, 1)
    inner = 5e-15 * np.exp(-((time - 0.6e-9) / 0.05e-9) ** 2) / (0.05e-9 * math.sqrt(math.pi))
    supply = leak + inner + load * np.gradient(q, time)
    waves = Waves(time, {"Q": q}, {"VDD": supply})
    found = energy(waves, vdd, 0.2e-9, 2e-9, {"Q": load})
    print(f"  Q at {settled:.0%}: inner energy {found * 1e15:.4f} fJ, expected {vdd * 5e-15 * 1e15:.4f} fJ")
    assert found == pytest.approx(vdd * 5e-15, rel=0.01)


# runs in ngspice

def run_job(folder, spec):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "job.json").write_text(json.dumps(spec))
    return subprocess.run([sys.executable, "-m", "lean_clock.characterise", "run", str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


def stub_spec(cell, group, netlist=STUBS):
    """A job on the first two slews and loads of the kit's axes."""
    spec = base_spec(cell, ONE_BIT, TT, group, KIT, netlist)
    spec = table_spec(spec, spec["slews"], None)
    return spec | {"clock_slews": spec["slews"][:2], "loads": spec["loads"][:2]}


def test_delay_job_on_a_stub(tmp_path):
    spec = stub_spec("stub_good", "delay")
    print("running a 2 x 2 delay job on the schematic TSPC stub")
    proc = run_job(tmp_path / "delay", spec)
    assert proc.returncode == 0, proc.stderr
    points = json.loads((tmp_path / "delay" / "result.json").read_text())["values"]["points"]
    rise, fall = points[0][0]["Q_rise_delay"], points[0][0]["Q_fall_delay"]
    print(f"  rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps")
    assert 30e-12 < rise < 300e-12 and 30e-12 < fall < 300e-12
    assert points[0][1]["Q_rise_delay"] > rise and points[1][0]["Q_rise_delay"] > rise


def test_miscapture_fails_the_job(tmp_path):
    spec = stub_spec("stub_falling", "delay")
    print("running the delay job on a stub that captures on the falling edge")
    proc = run_job(tmp_path / "delay", spec)
    print(f"  {proc.stderr.strip().splitlines()[-1]}")
    assert proc.returncode != 0
    assert "stub_falling at tt (delay, deck" in proc.stderr
    assert not (tmp_path / "delay" / "result.json").exists()


def test_garbled_netlist_fails_the_job(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt stub_good CLK D Q VDD VSS\nXM1 Q D VSS VSS no_such_model w=1u l=0.13u\n.ends\n")
    spec = stub_spec("stub_good", "delay", netlist)
    print("running a job on a netlist that names an unknown model")
    proc = run_job(tmp_path / "delay", spec)
    print(f"  {proc.stderr.strip().splitlines()[-1]}")
    assert proc.returncode != 0
    assert "stub_good at tt (delay, deck" in proc.stderr and str(tmp_path / "delay" / "deck.sp") in proc.stderr


def test_singular_circuit_fails_the_job(tmp_path):
    netlist = tmp_path / "loop.spice"
    netlist.write_text((STUBS.read_text()) + ".subckt stub_loop CLK D Q VDD VSS\nX1 CLK D Q VDD VSS tspc_core\n"
                       "Vshort VDD VSS 0.6\n.ends\n")
    spec = stub_spec("stub_loop", "delay", netlist)
    print("running a job on a cell that puts a source across the supplies")
    proc = run_job(tmp_path / "delay", spec)
    print(f"  {proc.stderr.strip().splitlines()[-1]}")
    assert proc.returncode != 0
    assert "stub_loop at tt (delay, deck" in proc.stderr


def test_cut_axis_below_the_second_point():
    slews, _ = kit_axes(KIT)
    cut = cut_axis(slews, 60e-12)
    print(f"  cut at 60 ps: {[round(value * 1e12, 1) for value in cut]} ps")
    assert len(cut) == 7 and cut[0] == slews[0] and cut[-1] == 60e-12
    assert all(later > earlier for earlier, later in zip(cut, cut[1:]))


# the hold case of the design review's probe (P1) on the extracted cell

P1_CELL = "lc_dfxtp_tspc_1"
P1_CORNER = Corner("ff_1p32v_125c", "ff", 1.32, 125.0)
P1_CLOCK_SLEW = 300e-12
P1_LOAD = 5e-15
P1_PHASE = 1e-9


def p1_hold_score(rig, offset, reference):
    """The hold search's own capture of a 0, with D rising offset after the clock edge and 1 ns phases."""
    before, moves = constraint_trials(rig.spec, "hold", 0, offset, P1_CLOCK_SLEW, rig.spec["fast"], P1_PHASE)[0]
    stimulus, edge, _ = cycle_stimulus(rig.spec, before, moves, P1_CLOCK_SLEW, (P1_PHASE,) * 3)
    stimulus.loads = {"Q": P1_LOAD}
    return capture_score(rig, stimulus, edge, {"Q": 0}, {"Q": reference})


def p1_case(folder):
    """The probe's figures on the extracted cell, in a process of its own because a process holds one session."""
    spec = base_spec(P1_CELL, ONE_BIT, P1_CORNER, "hold", KIT, EXTRACTED / f"{P1_CELL}.spice")
    rig = Rig(spec | {"max_step": CONSTRAINT_STEP}, folder)

    # clock-to-Q with D clear of the edge, as the delay table gives the hold search its reference
    before, moves = constraint_trials(spec, "hold", 0, 0.5e-9, P1_CLOCK_SLEW, spec["fast"], P1_PHASE)[0]
    stimulus, edge, _ = cycle_stimulus(spec, before, moves, P1_CLOCK_SLEW, (P1_PHASE,) * 3)
    stimulus.loads = {"Q": P1_LOAD}
    waves = rig.run(stimulus)
    reference = crossing(waves.time, waves.volts["Q"], 0.5 * rig.vdd, False, edge) - edge

    # the probe's stimulus from a stored 0, and the hold search's own capture from a 1
    found = {"reference": reference}
    for offset in (60e-12, 10e-12):
        moves = [("D", spec["fast"], offset)]
        found["stored", offset] = stored_hold_movement(rig, 0, P1_CLOCK_SLEW, moves, spec["fast"], P1_LOAD)["Q"]
    for offset in (0.5e-9, 10e-12):
        found["search", offset] = p1_hold_score(rig, offset, reference)
    return found


def b31_case(folder):
    """The published hold of a falling D before the trial from the stored value (B31): (movement, runs)."""
    spec = base_spec(P1_CELL, ONE_BIT, Corner("tt", "tt", 1.2, 25.0), "hold", KIT, EXTRACTED / f"{P1_CELL}.spice")
    rig = Rig(spec, folder)
    found = stored_hold_movement(rig, 1, 329.4e-12, [("D", 18.6e-12, -83.5625e-12)], spec["fast"], 1e-15)["Q"]
    return found, rig.runs


def test_p1_late_d_is_a_hold_violation(tmp_path):
    assert (EXTRACTED / f"{P1_CELL}.spice").is_file(), "build/extracted not built; run make first"
    found = pool_map(p1_case, [(tmp_path,)])[0]
    print(f"{P1_CELL} at {P1_CORNER.name}, clock slew 300 ps, 5 fF: clock-to-Q of a 0 {found['reference'] * 1e12:.1f} ps")
    for offset in (60e-12, 10e-12):
        print(f"  Q stored 0, D rising {offset * 1e12:.0f} ps after the edge: Q moves {found['stored', offset]:.1%} of VDD")
    print(f"  hold search score with D rising 0.5 ns after the edge {found['search', 0.5e-9]:.3f}, "
          f"10 ps after {found['search', 10e-12]}")

    # Q must stay within 10% of its stored 0 through the high and the low phase
    assert found["stored", 60e-12] <= LEVEL
    assert found["stored", 10e-12] > LEVEL
    assert found["search", 0.5e-9] <= 0
    assert found["search", 10e-12] > 0


def test_b31_hold_on_its_cliff_fails_at_the_fine_step(tmp_path):
    assert (EXTRACTED / f"{P1_CELL}.spice").is_file(), "build/extracted not built; run make first"
    found, runs = pool_map(b31_case, [(tmp_path,)])[0]
    print(f"{P1_CELL} at tt, stored 1, D falling 83.56 ps before a 329.4 ps clock edge: Q moves {found:.2%} of VDD "
          f"in {runs} runs")
    assert runs == 2
    assert found > LEVEL


# the B21 stimulus: D rising at its setup limit and CLK high only for its minimum pulse width

B21_SETUP = 41.5e-12
B21_HIGH = 72.6e-12
B21_LOW_BEFORE = 1e-9
B21_FAST = 18.6e-12


def b21_spec():
    spec = base_spec(P1_CELL, ONE_BIT, TT, "setup", KIT, EXTRACTED / f"{P1_CELL}.spice")
    return spec | {"loads": [1e-15] + spec["loads"][1:]}


def b21_trial(spec):
    """(stimulus, edge) of the setup trial of a rising D at the B21 point, and its phases."""
    before, moves = constraint_trials(spec, "setup", 1, B21_SETUP, B21_FAST, B21_FAST, B21_LOW_BEFORE)[0]
    phases = (B21_LOW_BEFORE, B21_HIGH, high_phase(B21_FAST, 150e-12))
    return before, moves, phases


class B21Rig:
    """Q rises 100 ps after the capture edge and rests at rest * VDD from the falling edge on."""

    def __init__(self, rest):
        self.spec, self.outputs, self.vdd, self.rest, self.max_step = b21_spec(), ["Q"], 1.2, rest, CONSTRAINT_STEP

    def run(self, stimulus):
        clock = stimulus.pwl("CLK", self.vdd)
        edge, fall = clock[5][0] + ramp(B21_FAST) / 2, clock[7][0] + ramp(B21_FAST) / 2
        time = np.linspace(0, stimulus.stop, 20001)
        volts = np.interp(time, [0, edge + 90e-12, edge + 110e-12, fall, fall + 50e-12],
                          [0, 0, self.vdd, self.vdd, self.rest * self.vdd])
        return Waves(time, {"Q": volts}, {})


@pytest.mark.parametrize("rest, passes", [(0.901, True), (0.899, False)])
def test_b21_setup_criterion_on_made_up_waves(rest, passes):
    rig = B21Rig(rest)
    before, moves, phases = b21_trial(rig.spec)
    score = trial_score(rig, (before, moves), 1, B21_FAST, phases, {"Q": 100e-12})
    print(f"  Q resting at {rest:.1%} of VDD after a {B21_HIGH * 1e12:.1f} ps high phase: score {score}")
    assert (score <= 0) == passes


def b21_case(folder):
    """Score and Q's lowest level after the falling edge of the B21 setup trial on the extracted cell."""
    spec = b21_spec()
    rig = Rig(spec | {"max_step": CONSTRAINT_STEP}, folder)
    before, moves, phases = b21_trial(spec)
    stimulus, edge, _ = cycle_stimulus(spec, before, moves, B21_FAST, phases)
    waves = rig.run(stimulus)
    after = waves.time >= edge + B21_HIGH + ramp(B21_FAST)
    lowest = float(waves.volts["Q"][after].min()) / rig.vdd
    return trial_score(rig, (before, moves), 1, B21_FAST, phases, {"Q": 100e-12}), lowest


def test_b21_stimulus_is_a_setup_violation(tmp_path):
    assert (EXTRACTED / f"{P1_CELL}.spice").is_file(), "build/extracted not built; run make first"
    score, lowest = pool_map(b21_case, [(tmp_path,)])[0]
    print(f"{P1_CELL} at tt, D rising {B21_SETUP * 1e12:.1f} ps before the edge, CLK high {B21_HIGH * 1e12:.1f} ps, "
          f"1 fF: Q at {lowest:.1%} of VDD in the low phase after, score {score}")
    assert lowest < 1 - LEVEL
    assert score > 0


# clipped D pulses, final brackets and the step to a later limit

def test_pulse_shorter_than_its_ramps_is_clipped():
    stimulus = Stimulus({"D": 0}, clip=("D",))
    stimulus.move(["D"], 1e-9, 1, 18.6e-12)
    stimulus.move(["D"], 1e-9 + 7.7e-12, 0, 18.6e-12)
    points = stimulus.pwl("D", 1.2)
    print(f"  7.7 ps between 50% points: {points}")

    # the lines cross halfway, 7.7 ps over a 31 ps ramp above the middle
    assert points[2][0] == pytest.approx(1e-9 + 7.7e-12 / 2)
    assert points[2][1] == pytest.approx(1.2 * (0.5 + 7.7e-12 / 2 / ramp(18.6e-12)))
    assert points[-1] == pytest.approx((1e-9 + 7.7e-12 + ramp(18.6e-12) / 2, 0))
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


@pytest.mark.parametrize("apart, pulse", [(-ramp(18.6e-12) + 1e-13, True), (-ramp(18.6e-12) - 1e-13, False)])
def test_pulse_turned_back_before_it_starts_leaves_nothing(apart, pulse):
    stimulus = Stimulus({"D": 0}, clip=("D",))
    stimulus.move(["D"], 1e-9, 1, 18.6e-12)
    stimulus.move(["D"], 1e-9 + apart, 0, 18.6e-12)
    points = stimulus.pwl("D", 1.2)
    print(f"  {apart * 1e12:.2f} ps apart: {len(points)} points, highest {max(volts for _, volts in points):.4f} V")
    assert (max(volts for _, volts in points) > 0) == pulse


def test_final_bracket():
    tried = [(50e-12, -0.1), (110e-12, -0.1), (20e-12, 1.0), (35e-12, 0.2), (42.5e-12, -0.05)]
    assert final_bracket(42.5e-12, tried) == pytest.approx(7.5e-12)
    # the order of the trials does not matter
    assert final_bracket(42.5e-12, tried[::-1]) == pytest.approx(7.5e-12)
    with pytest.raises(FlowError, match="no failure below"):
        final_bracket(20e-12, [(20e-12, -1.0), (30e-12, -1.0)])


@pytest.mark.parametrize("needed", [0, 3, LATER_STEPS])
def test_step_later_stops_at_the_first_pass(needed):
    tried = []

    def passes(value, stepped):
        tried.append(stepped)
        return stepped >= needed

    value, stepped = step_later(10e-12, 5e-12, passes)
    assert stepped == needed and value == pytest.approx(10e-12 + needed * 5e-12) and tried == list(range(needed + 1))


def test_step_later_gives_up_after_its_count():
    with pytest.raises(FlowError, match=f"still failing {LATER_STEPS} brackets"):
        step_later(10e-12, 5e-12, lambda value, stepped: stepped > LATER_STEPS)


def test_long_phases_last_half_the_holding_time():
    spec = {"holding": {"1": {"high": [20e-6, 18e-6, 4e-6], "low": [26e-6, 25e-6, 24e-6]},
                        "0": {"high": [0.5e-3, 0.4e-3, 0.1e-3], "low": [1e-3, 1e-3, 1e-3]}}}
    phases = (90e-12, 80e-12, 700e-12)
    assert long_phase_lengths(spec, 1, phases, 0) == [(90e-12, 10e-6, 90e-12), (90e-12, 80e-12, 13e-6)]
    assert long_phase_lengths(spec, 0, phases, 0) == [(90e-12, 0.25e-3, 90e-12), (90e-12, 80e-12, 0.5e-3)]
    # each clock slew takes its own holding time
    assert long_phase_lengths(spec, 0, phases, 2) == [(90e-12, 0.05e-3, 90e-12), (90e-12, 80e-12, 0.5e-3)]
    with pytest.raises(KeyError):
        long_phase_lengths({"holding": {"1": spec["holding"]["1"]}}, 0, phases, 0)
    with pytest.raises(IndexError):
        long_phase_lengths(spec, 1, phases, 3)


# the low phase before the capture edge

LOW_SPEC = {"setup_margin": 0.5e-9}


@pytest.mark.parametrize("kind, offset", [("setup", 100e-12), ("setup", -50e-12), ("hold", -100e-12), ("hold", 600e-12)])
def test_every_offset_is_also_judged_with_a_10_ns_low_phase(kind, offset):
    found = low_phases(LOW_SPEC, kind, offset, 18.6e-12, 18.6e-12, 90e-12)
    print(f"  {kind} {offset * 1e12:.0f} ps: low phases {[value * 1e12 for value in found]} ps")
    assert found == [90e-12, LONG_LOW]


@pytest.mark.parametrize("offset, longer", [(10e-9 - ramp(2507.4e-12) / 2 - ramp(18.6e-12) / 2 - 0.5e-9 - 1e-12, False),
                                            (10e-9 - ramp(2507.4e-12) / 2 - ramp(18.6e-12) / 2 - 0.5e-9 + 1e-12, True)])
def test_long_low_phase_opens_the_latch_before_d_moves(offset, longer):
    # a setup this long starts a 2.5 ns D ramp more than 10 ns before the edge, less the clock's half ramp and 0.5 ns
    setup = low_phases(LOW_SPEC, "setup", offset, 18.6e-12, 2507.4e-12, 99e-12)[1]
    hold = low_phases(LOW_SPEC, "hold", -offset, 18.6e-12, 2507.4e-12, 99e-12)[1]
    print(f"  offset {offset * 1e12:.1f} ps: long low phase {setup * 1e9:.6f} ns for setup, {hold * 1e9:.6f} ns for hold")
    assert setup == hold
    assert (setup > LONG_LOW) == longer
    assert setup == pytest.approx(max(LONG_LOW, offset + ramp(2507.4e-12) / 2 + ramp(18.6e-12) / 2 + 0.5e-9))


# the B38 setup of lc_mdfxtp_tspc_2b at tt: D0 and D1 falling in 2507.4 ps, 1 ps before an 18.6 ps clock edge
B38_CELL = "lc_mdfxtp_tspc_2b"
B38_PINS = {"CLK": "input", "D0": "input", "D1": "input", "Q0": "output", "Q1": "output", "VDD": "power",
            "VSS": "ground"}
B38_SETUP = 1e-12
B38_DATA = 2507.4e-12
B38_LOW, B38_HIGH = 99e-12, 90.5e-12
B38_FAST = 18.6e-12


def b38_case(folder):
    """Scores of the B38 setup trial with the low phase before the edge at its minimum width and 10 ns long."""
    spec = base_spec(B38_CELL, B38_PINS, TT, "setup", KIT, EXTRACTED / f"{B38_CELL}.spice")
    spec = spec | {"loads": [1e-15] + spec["loads"][1:]}
    rig = Rig(spec | {"max_step": CONSTRAINT_STEP}, folder)
    reference = {"Q0": 120e-12, "Q1": 120e-12}
    scores = []
    for low in low_phases(spec, "setup", B38_SETUP, B38_FAST, B38_DATA, B38_LOW):
        trial = constraint_trials(spec, "setup", 0, B38_SETUP, B38_FAST, B38_DATA, low)[0]
        scores.append((low, trial_score(rig, trial, 0, B38_FAST, (low, B38_HIGH, high_phase(B38_FAST, 120e-12)),
                                        reference)))
    return scores


def test_b38_setup_is_lost_after_a_long_low_phase(tmp_path):
    assert (EXTRACTED / f"{B38_CELL}.spice").is_file(), "build/extracted not built; run make first"
    scores = pool_map(b38_case, [(tmp_path,)])[0]
    for low, score in scores:
        print(f"{B38_CELL} at tt, D0 and D1 falling 1 ps before the edge, low phase {low * 1e12:.1f} ps: score {score}")
    (_, short), (_, opened) = scores
    assert short <= 0
    assert opened == math.inf


def test_a_clock_ramp_is_never_clipped():
    stimulus = Stimulus({"CLK": 0, "D": 0}, clip=("D",))
    stimulus.move(["CLK"], 1e-9, 1, 600e-12)
    stimulus.move(["CLK"], 1.5e-9, 0, 600e-12)
    with pytest.raises(FlowError, match="overlap"):
        stimulus.pwl("CLK", 1.2)
