"""Clock charge bench: the known capacitor, the edge errors and the energy against an independent deck."""

import re
from pathlib import Path

import pytest

from lean_clock.bench import BenchError, pool_map
from lean_clock.characterise import EXTRACTED, kit_axes, ramp
from lean_clock.clock_charge import (KNOWN, KNOWN_SLACK_PCT, PERIOD, QUIET, SLEW_INDEX, check_known, clock_stimulus,
                                     edge_capacitance, energy_per_cycle, error_pct, known_capacitor,
                                     liberty_capacitance, measure, windows)
from lean_clock.ngspice import MODELS
from lean_clock.template import kit_root

from conftest import KIT, run_batch

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "clock_charge"
LIB = ROOT / "lib" / "lean_clock_tt.lib"
CELL = "lc_dfxtp_tspc_1"
SLEW = kit_axes(kit_root())[0][SLEW_INDEX]


# the hand calculation

def test_known_capacitor_takes_c_times_vdd(bench_setting, tmp_path):
    setting = bench_setting(tmp_path / "unused.spice")
    # one ngspice session a process, so each run has a process of its own
    result = pool_map(known_capacitor, [(setting, SLEW)])[0]
    stub = edge_capacitance(result)
    print(f"a {KNOWN * 1e15:g} fF capacitor reads {stub['rise'] * 1e15:.5f} fF rising and "
          f"{stub['fall'] * 1e15:.5f} fF falling at tt")
    for edge in ("rise", "fall"):
        assert abs(stub[edge] / KNOWN - 1) < 0.01
    assert check_known(result) < 0.01
    # a capacitor to VSS costs C VDD^2 a cycle, all of it on the rising edge
    energy = energy_per_cycle(result)
    for level in QUIET:
        assert abs(energy[level] / (KNOWN * 1.2 ** 2) - 1) < 0.01


def test_known_capacitor_off_by_more_than_its_slack_fails():
    result = {"cell": "stub", "vdd": 1.0, "charges": {}}
    for factor, passes in ((1 + 0.99 * KNOWN_SLACK_PCT / 100, True), (1 + 1.01 * KNOWN_SLACK_PCT / 100, False)):
        for level in QUIET:
            result["charges"][f"rise_d{level}"] = KNOWN * factor
            result["charges"][f"fall_d{level}"] = -KNOWN
        print(f"a capacitor read {(factor - 1) * 100:.3f}% high must {'pass' if passes else 'fail'}")
        if passes:
            check_known(result)
        else:
            with pytest.raises(BenchError, match="off"):
                check_known(result)


# edges

@pytest.mark.parametrize("rise, fall, worst", [(1.10, 1.02, "rise"), (1.02, 1.10, "fall"), (0.9, 1.0, "rise")])
def test_error_is_the_larger_edge_in_either_order(rise, fall, worst):
    liberty = {"rise": 4e-15, "fall": 5e-15}
    measured = {"rise": rise * 4e-15, "fall": fall * 5e-15}
    errors, larger = error_pct(measured, liberty)
    print(f"rise {errors['rise']:.2f}%, fall {errors['fall']:.2f}%, larger {larger:.2f}%")
    assert larger == pytest.approx(errors[worst]) == pytest.approx(max(errors.values()))
    assert larger == pytest.approx(10.0)


def test_edges_swapped_against_the_liberty_show():
    liberty = {"rise": 4e-15, "fall": 5e-15}
    _, larger = error_pct({"rise": 5e-15, "fall": 4e-15}, liberty)
    assert larger == pytest.approx(25.0)


def test_mean_over_d_and_sign_of_each_edge():
    result = {"cell": "stub", "vdd": 1.2, "charges": {"rise_d0": 6e-15, "rise_d1": 4.8e-15,
                                                      "fall_d0": -6e-15, "fall_d1": -3.6e-15}}
    found = edge_capacitance(result)
    assert found["rise"] == pytest.approx(4.5e-15) and found["fall"] == pytest.approx(4e-15)
    result["charges"]["fall_d1"] = 3.6e-15
    print("checking that a falling edge that takes charge from the clock source fails")
    with pytest.raises(BenchError, match="fall edge"):
        edge_capacitance(result)


def test_zero_liberty_capacitance_fails():
    with pytest.raises(BenchError, match="not a positive number"):
        error_pct({"rise": 1e-15, "fall": 1e-15}, {"rise": 0.0, "fall": 1e-15})


def test_windows_cover_the_quiet_cycles():
    stimulus, rises = clock_stimulus(["CLK", "D"], ["D"], ["Q"], SLEW)
    found = windows(rises, SLEW)
    for level, cycle in QUIET.items():
        start, stop = found[("cycle", level)]
        assert stop - start == pytest.approx(PERIOD)
        assert start == pytest.approx(rises[cycle] - ramp(SLEW) / 2)
        assert found[("rise", level)][1] == pytest.approx(found[("fall", level)][0])
    data = [event for event in stimulus.events if event[1] == "D"]
    assert len(data) == 1 and rises[QUIET[0]] < data[0][0] < rises[QUIET[1]] - PERIOD


# the Liberty

def test_liberty_capacitance_read(tmp_path):
    found = liberty_capacitance(LIB, CELL)
    assert 1e-15 < found["rise"] < 20e-15 and 1e-15 < found["fall"] < 20e-15


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"), "capacitive_load_unit"),
    (lambda text: text.replace(f"cell ({CELL})", "cell (other_cell)"), f"no cell {CELL}"),
    (lambda text: text.replace("fall_capacitance :", "fall_capacitance_x :"), "no fall_capacitance"),
    (lambda text: text[:len(text) // 2], "cannot parse"),
])
def test_garbled_liberty_fails(tmp_path, edit, message):
    edited = tmp_path / "edited.lib"
    edited.write_text(edit(LIB.read_text()))
    print(f"checking that an edited Liberty fails with '{message}'")
    with pytest.raises(Exception, match=message):
        liberty_capacitance(edited, CELL)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(Exception, match="not found"):
        liberty_capacitance(tmp_path / "none.lib", CELL)


# a second simulation of the energy per cycle

def test_energy_against_an_independent_deck(bench_setting, tmp_path):
    netlist = (EXTRACTED / f"{CELL}.spice").resolve()
    result = pool_map(measure, [(bench_setting(netlist), CELL, SLEW)])[0]
    bench = energy_per_cycle(result)[0]

    # the deck's fourth cycle starts at the rising ramp that follows three whole periods
    start = 0.2e-9 + 3 * PERIOD
    body = (CASES / "energy.sp").read_text()
    body = body.replace("FROM", f"{start:.6g}").replace("HALF", f"{start + PERIOD / 2:.6g}")
    body = body.replace("TO", f"{start + PERIOD:.6g}").replace("vdd_value", "1.2")
    header = [f"* energy of {CELL} at tt", f".lib {KIT / MODELS} mos_tt", ".temp 25",
              f".param vdd=1.2 slew={SLEW:.6g} period={PERIOD:.6g}", f".include {netlist}"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(header) + "\n" + body)
    proc = run_batch(deck, tmp_path)
    found = re.findall(r"^energy\s*=\s*(\S+)", proc.stdout, re.M)
    assert proc.returncode == 0 and len(found) == 1, proc.stdout + proc.stderr
    deck_energy = float(found[0])
    print(f"{CELL} at tt, D at 0: bench {bench * 1e15:.3f} fJ, deck {deck_energy * 1e15:.3f} fJ a cycle")
    # tight enough to catch a factor of 2 or the falling edge in place of the rising one
    assert abs(bench - deck_energy) <= 0.02 * deck_energy
