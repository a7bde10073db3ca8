"""Capture check tests."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from lean_clock import FlowError
from lean_clock.capture import EDGES, PHASES, check, misses, pattern, pin_pairs, read_results, subckt_ports
from lean_clock.cells import read_cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "capture"
STUBS = CASES / "stubs.spice"
ONE_BIT = {"CLK": "input", "D": "input", "Q": "output", "VDD": "power", "VSS": "ground"}
TWO_BITS = {"CLK": "input", "D0": "input", "D1": "input", "Q0": "output", "Q1": "output",
            "VDD": "power", "VSS": "ground"}


def stub_check(name, pins, ports, tmp_path, env):
    return check(STUBS, name, pins, ports, tmp_path / name, env=env)


# stubs

def test_good_stub_passes(tmp_path, spice_env):
    print("checking the schematic TSPC stub: every edge captures")
    found = stub_check("stub_good", ONE_BIT, ["CLK", "D", "Q", "VDD", "VSS"], tmp_path, spice_env)
    assert found == []


def test_runs_without_pdk_setup(tmp_path):
    env = {key: value for key, value in os.environ.items()
           if key not in ("SPICE_USERINIT_DIR", "PDK", "PDK_ROOT") and not key.startswith("SIGNOFF_")}
    env["HOME"] = str(tmp_path / "home")
    (tmp_path / "home").mkdir()
    print("checking the good stub with no PDK variables, no user .spiceinit and an empty HOME")
    assert stub_check("stub_good", ONE_BIT, ["CLK", "D", "Q", "VDD", "VSS"], tmp_path, env) == []
    text = (tmp_path / "stub_good" / ".spiceinit").read_text()
    assert "set num_threads=1" in text and text.count("osdi ") == 4


def test_missing_osdi_fails(tmp_path):
    kit = tmp_path / "nokit"
    (kit / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    print("checking that a kit without the OSDI models fails")
    with pytest.raises(FlowError, match="lacks psp103.osdi"):
        check(STUBS, "stub_good", ONE_BIT, ["CLK", "D", "Q", "VDD", "VSS"], tmp_path / "run", kit=kit)


@pytest.mark.parametrize("name", ["stub_inverted", "stub_falling"])
def test_wrong_stub_misses(name, tmp_path, spice_env):
    print(f"checking that {name} misses edges")
    found = stub_check(name, ONE_BIT, ["CLK", "D", "Q", "VDD", "VSS"], tmp_path, spice_env)
    print(f"  {len(found)} misses, first {found[:1]}")
    assert found


def test_latch_open_while_high_misses_every_edge(tmp_path, spice_env):
    print("checking that a latch open while CLK is high misses in the high phase after every edge")
    found = stub_check("stub_latch_high", ONE_BIT, ["CLK", "D", "Q", "VDD", "VSS"], tmp_path, spice_env)
    print(f"  {len(found)} misses, first {found[:1]}")
    assert [miss for miss in found if "high phase" in miss] == \
        [f"Q in the high phase after edge {edge}: {1 - bit}, D was {bit}" for edge, bit in enumerate(pattern(["D"])["D"])]


def test_latch_open_while_low_misses_where_the_next_bit_differs(tmp_path, spice_env):
    bits = pattern(["D"])["D"]
    # after the last edge D stays at the other value through the low phase
    differ = [edge for edge in range(EDGES) if (bits[edge + 1] if edge + 1 < EDGES else 1 - bits[edge]) != bits[edge]]
    print(f"checking that a latch open while CLK is low misses in the low phase after edges {differ}")
    found = stub_check("stub_latch_low", ONE_BIT, ["CLK", "D", "Q", "VDD", "VSS"], tmp_path, spice_env)
    print(f"  {len(found)} misses, first {found[:1]}")
    assert differ
    assert [miss for miss in found if "low phase" in miss] == \
        [f"Q in the low phase after edge {edge}: {1 - bits[edge]}, D was {bits[edge]}" for edge in differ]


def test_swapped_bits_miss_where_data_differ(tmp_path, spice_env):
    data = pattern(["D0", "D1"])
    differ = sum(1 for a, b in zip(data["D0"], data["D1"]) if a != b)
    print(f"checking a two-bit stub with swapped outputs: D0 and D1 differ at {differ} edges")
    found = stub_check("stub_2b", TWO_BITS, ["CLK", "D0", "D1", "Q0", "Q1", "VDD", "VSS"], tmp_path, spice_env)
    assert differ > 0
    # each of the two outputs misses in both phases
    assert len(found) == 4 * differ


# reading results

def ngspice_text(values, pin="Q"):
    return "\n".join(f"q_{pin.lower()}_{phase}_{edge} = {value}" for phase in PHASES for edge, value in enumerate(values))


@pytest.mark.parametrize("volts, bit", [(0.97, 1), (0.23, 0)])
def test_levels_just_inside_the_rails(volts, bit):
    print(f"checking that {volts} V reads as {bit}")
    found = read_results(ngspice_text([volts] * EDGES), ["Q"])
    assert found == {("Q", "high"): [bit] * EDGES, ("Q", "low"): [bit] * EDGES}


@pytest.mark.parametrize("volts", [0.95, 0.25])
def test_level_between_the_rails_fails(volts):
    print(f"checking that {volts} V, inside 20 to 80 % of VDD, fails")
    with pytest.raises(FlowError, match="between the rails"):
        read_results(ngspice_text([volts] * EDGES), ["Q"])


def test_missing_value_fails():
    print("checking that an edge with no value fails")
    with pytest.raises(FlowError, match="no value for Q in the high phase after edge 11"):
        read_results(ngspice_text([1.2] * (EDGES - 1)), ["Q"])


def test_garbled_value_fails():
    print("checking that an unreadable value fails")
    text = ngspice_text([1.2] * EDGES).replace("q_q_low_3 = 1.2", "q_q_low_3 = failed")
    with pytest.raises(FlowError, match="cannot read q_q_low_3"):
        read_results(text, ["Q"])


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_misses_name_the_edge(first, second):
    data = {"D": [first, second]}
    values = {("Q", "high"): [first, second], ("Q", "low"): [first, first]}
    print(f"checking D {data['D']} against Q {values}")
    assert misses(data, values, [("D", "Q")]) == [f"Q in the low phase after edge 1: {first}, D was {second}"]


def test_pins_without_pairs_fail():
    print("checking that a cell with no D to Q pair fails")
    with pytest.raises(FlowError, match="cannot pair"):
        pin_pairs({"CLK": "input", "D": "input", "QN": "output"})


def test_missing_subcircuit_fails(tmp_path):
    print("checking that a netlist without the cell fails")
    with pytest.raises(FlowError, match="no subcircuit nokit_cell"):
        subckt_ports(STUBS, "nokit_cell")


# every cell after extraction

@pytest.mark.parametrize("cell", sorted(read_cells()))
def test_extracted_cell_captures(cell, tmp_path, spice_env):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} not built; run make first"
    assert shutil.which("signoff"), "signoff not on the PATH"
    print(f"extracting {cell} with signoff extract")
    proc = subprocess.run(["signoff", "extract", "signoff/lean_clock.toml", cell, "--out", str(tmp_path / "logs"),
                           "--to", str(tmp_path / "extracted")], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    netlist = tmp_path / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), proc.stdout + proc.stderr
    pins = read_cells()[cell]["pins"]
    found = check(netlist, cell, pins, subckt_ports(netlist, cell), tmp_path / "run", env=spice_env)
    print(f"  {EDGES} edges, misses {found}")
    assert found == []
