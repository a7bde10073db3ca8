"""Liberty writer tests."""

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from lean_clock import FlowError
from lean_clock.characterise import CHAR
from lean_clock.liberty import data_charges, leakage, write_library

CELL = "lc_dfxtp_tspc_1"
CORNERS = {"tt": (1.2, 25), "ss": (1.08, 125)}
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    written = {}
    for corner in CORNERS:
        written[corner] = write_library(corner, out=out)
        print(f"  wrote {written[corner]}")
    return written


def read_library(path):
    return parse_liberty(Path(path).read_text())


def raw(cell, corner, group):
    return json.loads((CHAR / cell / corner / group / "result.json").read_text())["values"]


def named(group, kind, name):
    found = [child for child in group.get_groups(kind) if str(child.args[0]) == name]
    assert len(found) == 1, f"{len(found)} {kind} groups named {name}"
    return found[0]


def arc(pin, kind):
    found = [group for group in pin.get_groups("timing") if str(group["timing_type"]) == kind]
    assert len(found) == 1, f"{len(found)} {kind} arcs"
    return found[0]


def values(group, name):
    tables = group.get_groups(name)
    assert len(tables) == 1, f"{len(tables)} {name} tables"
    return tables[0].get_array("values")


def index(group, name, at):
    return [float(value) for value in group.get_groups(name)[0].get_array(f"index_{at}").reshape(-1)]


def same(printed, value, scale):
    """A printed figure against the raw result, within the six digits the writer prints."""
    return float(printed) == pytest.approx(value / scale, rel=1e-5, abs=1e-9)


def distinct(first, second):
    """Results far enough apart, against the six printed digits, that a swap of the two shows."""
    assert abs(first - second) > 1e-4 * max(abs(first), abs(second)), f"{first} and {second} are too close"


def copy_results(tmp_path):
    char = tmp_path / "char"
    for path in list(CHAR.rglob("result.json")) + list(CHAR.glob("*/axis.json")):
        target = char / path.relative_to(CHAR)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    return char


# figures against the results

def test_delay_tables(libraries):
    cell = named(read_library(libraries["tt"]), "cell", CELL)
    timing = arc(named(cell, "pin", "Q"), "rising_edge")
    points = raw(CELL, "tt", "delay")["points"]
    axis = json.loads((CHAR / CELL / "axis.json").read_text())

    # check the clock slew axis
    print(f"  clock slews {index(timing, 'cell_rise', 1)} ns")
    assert all(same(printed, value, NS) for printed, value in zip(index(timing, "cell_rise", 1), axis["clock_slews"],
                                                                  strict=True))

    # compare clock-to-Q at two corners of the table
    for row, column in ((0, 0), (6, 6)):
        point = points[row][column]
        for table, key in (("cell_rise", "Q_rise_delay"), ("cell_fall", "Q_fall_delay"),
                           ("rise_transition", "Q_rise_slew"), ("fall_transition", "Q_fall_slew")):
            printed = values(timing, table)[row][column]
            print(f"  {table} [{row}][{column}] {printed} ns, result {point[key]:.6g} s")
            assert same(printed, point[key], NS), f"{table} [{row}][{column}]"
        distinct(point["Q_rise_delay"], point["Q_fall_delay"])
        distinct(point["Q_rise_slew"], point["Q_fall_slew"])


def test_pin_and_power_figures(libraries):
    cell = named(read_library(libraries["tt"]), "cell", CELL)
    power = raw(CELL, "tt", "power")
    vdd = CORNERS["tt"][0]

    # compare the CLK capacitance, the mean of the two quiet rising edges
    clock = power["clock"][0]
    charges = [abs(clock["rise_0"][0]), abs(clock["rise_1"][0])]
    printed = named(cell, "pin", "CLK")["rise_capacitance"]
    print(f"  CLK rise_capacitance {printed} pF, charges {charges} C")
    assert same(printed, sum(charges) / 2 / vdd, PF)
    distinct(sum(charges) / 2, (abs(clock["fall_0"][0]) + abs(clock["fall_1"][0])) / 2)

    # compare the D capacitance ranges, over CLK low and high with Q at 0 and at 1
    data = named(cell, "pin", "D")
    runs = [power["data_alone"]["D"][f"stored_{stored}"] for stored in (0, 1)]
    for edge in ("rise", "fall"):
        found = [abs(run[f"{edge}_{level}"][0]) / vdd for run in runs for level in (0, 1)]
        low, high = data.get_attributes(f"{edge}_capacitance_range")[0]
        print(f"  D {edge}_capacitance_range ({low}, {high}) pF, states {[f'{value:.4g}' for value in found]} F")
        assert same(low, min(found), PF) and same(high, max(found), PF)
        assert same(data[f"{edge}_capacitance"], sum(found) / len(found), PF)
    # the least rising D is the one with CLK high and Q at 1, which the range once left out
    distinct(abs(runs[1]["rise_1"][0]), abs(runs[0]["rise_1"][0]))
    assert min(abs(run["rise_1"][0]) for run in runs) == abs(runs[1]["rise_1"][0])

    # compare the leakage of one state
    state = "CLK&!D&!Q"
    found = power["leakage"][state]
    watts = found["dc"] if found["dc"] is not None else found["transient"]
    printed = [group["value"] for group in cell.get_groups("leakage_power") if group["when"].value == state]
    print(f"  leakage {state} {printed} pW, result {watts:.6g} W")
    assert len(printed) == 1 and same(printed[0], watts, PW)

    # compare the output switching energy
    point = raw(CELL, "tt", "delay")["points"][0][0]
    internal = named(cell, "pin", "Q").get_groups("internal_power")[0]
    for table, key in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
        printed = values(internal, table)[0][0]
        print(f"  Q {table} [0][0] {printed} pJ, result {point[key]:.6g} J")
        assert same(printed, point[key], PJ)
    distinct(point["rise_energy"], point["fall_energy"])


def test_constraint_figures(libraries):
    cell = named(read_library(libraries["tt"]), "cell", CELL)
    data, clock = named(cell, "pin", "D"), named(cell, "pin", "CLK")

    # compare setup and hold of each D edge; the holds are those of the data window job
    for kind, group in (("setup_rising", "setup"), ("hold_rising", "window")):
        table = raw(CELL, "tt", group)["table"]
        timing = arc(data, kind)
        for sense in ("rise", "fall"):
            printed = values(timing, f"{sense}_constraint")[0][0]
            print(f"  {kind} {sense}_constraint [0][0] {printed} ns, result {table[sense][0][0]:.6g} s")
            assert same(printed, table[sense][0][0], NS)
        distinct(table["rise"][0][0], table["fall"][0][0])

    # compare the minimum pulse widths
    pulse = raw(CELL, "tt", "pulse")["table"]
    timing = arc(clock, "min_pulse_width")
    for table, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
        printed = [float(value) for value in values(timing, table).reshape(-1)]
        print(f"  min_pulse_width {table} {printed} ns, result {pulse[level]} s")
        assert len(printed) == len(pulse[level])
        assert all(same(found, value, NS) for found, value in zip(printed, pulse[level]))
    distinct(pulse["high"][0], pulse["low"][0])


@pytest.mark.parametrize("corner", list(CORNERS))
def test_headers(libraries, corner):
    library = read_library(libraries[corner])
    vdd, temperature = CORNERS[corner]
    print(f"  {corner}: time_unit {library['time_unit']}, nom_voltage {library['nom_voltage']}, "
          f"nom_temperature {library['nom_temperature']}")
    load_unit = [attribute.value for attribute in library.attributes if attribute.name == "capacitive_load_unit"]
    assert str(library.args[0]) == f"lean_clock_{corner}"
    assert library["time_unit"] == "1ns" and library["leakage_power_unit"] == "1pW"
    assert load_unit == [[1, "pf"]]
    for sense in ("rise", "fall"):
        assert library[f"input_threshold_pct_{sense}"] == 50 and library[f"output_threshold_pct_{sense}"] == 50
        assert library[f"slew_lower_threshold_pct_{sense}"] == 20
        assert library[f"slew_upper_threshold_pct_{sense}"] == 80
    assert library["nom_voltage"] == pytest.approx(vdd) and library["nom_temperature"] == pytest.approx(temperature)


# bad input

def test_missing_result_fails(tmp_path):
    char = copy_results(tmp_path)
    path = char / CELL / "tt" / "window" / "result.json"
    path.unlink()
    print(f"checking that the missing {path} fails")
    with pytest.raises(FlowError, match=re.escape(str(path))):
        write_library("tt", out=tmp_path / "lib", char=char)


def test_garbled_result_fails(tmp_path):
    char = copy_results(tmp_path)
    path = char / CELL / "tt" / "setup" / "result.json"
    path.write_text(path.read_text()[:200])
    print(f"checking that a cut-off {path} fails")
    with pytest.raises(FlowError, match=re.escape(str(path))):
        write_library("tt", out=tmp_path / "lib", char=char)


def test_nan_in_delay_fails(tmp_path):
    char = copy_results(tmp_path)
    path = char / CELL / "tt" / "delay" / "result.json"
    result = json.loads(path.read_text())
    result["values"]["points"][3][2]["Q_rise_delay"] = math.nan
    path.write_text(json.dumps(result))
    print("checking that a NaN clock-to-Q delay fails")
    with pytest.raises(FlowError, match="not a number"):
        write_library("tt", out=tmp_path / "lib", char=char)
    assert not (tmp_path / "lib" / "lean_clock_tt.lib").exists()


def test_garbled_axis_fails(tmp_path):
    char = copy_results(tmp_path)
    path = char / CELL / "axis.json"
    path.write_text(path.read_text()[:40])
    print(f"checking that a cut-off {path} fails")
    with pytest.raises(FlowError, match=re.escape(str(path))):
        write_library("tt", out=tmp_path / "lib", char=char)


def drop_values(result):
    del result["values"]


def null_delay(result):
    result["values"]["points"][1][1]["Q_rise_delay"] = None


def short_row(result):
    result["values"]["points"][2].pop()


@pytest.mark.parametrize("edit", [
    pytest.param(drop_values, id="no_values"),
    pytest.param(null_delay, id="null_entry"),
    pytest.param(short_row, id="short_row"),
])
def test_malformed_delay_result_fails(tmp_path, edit):
    char = copy_results(tmp_path)
    path = char / CELL / "tt" / "delay" / "result.json"
    result = json.loads(path.read_text())
    edit(result)
    path.write_text(json.dumps(result))
    print(f"checking that a delay result with {edit.__name__.replace('_', ' ')} fails")
    with pytest.raises(FlowError):
        write_library("tt", out=tmp_path / "lib", char=char)


def test_unknown_corner_fails(tmp_path):
    print("checking that corner ff, not in the specification, fails")
    with pytest.raises(FlowError, match="no corner ff"):
        write_library("ff", out=tmp_path)


# OpenSTA

@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads_library(libraries, corner, tmp_path):
    sta = shutil.which("sta")
    assert sta, "sta not on the PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {libraries[corner]}\nputs \"liberty read\"\nexit\n")
    print(f"reading {libraries[corner].name} with {sta}")
    proc = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=60)
    output = proc.stdout + proc.stderr
    print(output.rstrip())
    complaints = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert proc.returncode == 0 and complaints == [] and "liberty read" in proc.stdout


@pytest.mark.parametrize("found, expected", [
    ({"dc": 2e-9, "transient": 5e-9}, 2e-9),
    ({"dc": None, "transient": 5e-9}, 5e-9),
    ({"dc": None, "transient": -2e-10}, 0.0),
])
def test_leakage_of_a_state(found, expected):
    print(f"  {found}: {leakage(found)}")
    assert leakage(found) == expected


def test_each_data_pin_takes_its_own_runs():
    runs = {pin: {f"stored_{stored}": {f"{edge}_{level}": [charge * 1.2e-15 * (1 + stored) * (2 + level), 0.0]
                                        for edge in ("rise", "fall") for level in (0, 1)} for stored in (0, 1)}
            for pin, charge in (("D0", 1.0), ("D1", -3.0))}
    rise, fall = data_charges(runs, "D1", 1.2)
    assert rise == pytest.approx([6e-15, 9e-15, 12e-15, 18e-15]) and fall == rise
    rise, _ = data_charges(runs, "D0", 1.2)
    assert rise == pytest.approx([2e-15, 3e-15, 4e-15, 6e-15])
    print("checking that a pin without runs of its own fails")
    with pytest.raises(FlowError, match="no run of D2"):
        data_charges(runs, "D2", 1.2)


def test_leakage_without_a_value_fails():
    print("checking that a state with neither value fails")
    with pytest.raises(FlowError, match="not a number"):
        leakage({"dc": None, "transient": None})
