"""Kit reference: wrappers, the kit's Liberty, interpolation and the table."""

import json
from pathlib import Path

import pytest

from lean_clock import FlowError
from lean_clock.cells import subckt_ports
from lean_clock.characterise import Corner, kit_axes
from lean_clock.clock_charge import liberty_capacitance
from lean_clock.kit_reference import (PINS, REPORT, TITLE, WRAPPERS, Row, characterised_rows, corner_setting,
                                      interpolate, kit_liberty, kit_pins, kit_table, read_reference, shown_rows,
                                      wrapper_netlist, write_reference)
from lean_clock.liberty import CellResults
from lean_clock.verilog import read_library

from conftest import KIT

CASES = Path(__file__).resolve().parent / "cases" / "kit_reference"
LIB = CASES / "kit.lib"
TT = Corner("tt", "tt", 1.2, 25.0)
SS = Corner("ss", "ss", 1.08, 125.0)


# wrappers

def wrapper_nets(text):
    """(nets, cell) of the kit cell's instance inside a wrapper netlist."""
    lines = [line.split() for line in text.splitlines() if line.startswith("Xkit")]
    assert len(lines) == 1, text
    return lines[0][1:-1], lines[0][-1]


@pytest.mark.parametrize("case, cell", [("dfrbp.spice", "sg13g2_dfrbp_1"), ("dfrbpq.spice", "sg13g2_dfrbpq_1")])
def test_wrapper_ties_reset_and_leaves_q_n_open(case, cell, tmp_path):
    text = wrapper_netlist(CASES / case, cell, "kit_wrapped")
    netlist = tmp_path / "kit_wrapped.spice"
    netlist.write_text(text)
    ports = subckt_ports(CASES / case, cell)
    nets, instance = wrapper_nets(text)
    print(f"{cell}: ports {' '.join(ports)} wired to {' '.join(nets)}")
    assert subckt_ports(netlist, "kit_wrapped") == list(PINS) == ["CLK", "D", "Q", "VDD", "VSS"]
    assert instance == cell and len(nets) == len(ports)
    wiring = dict(zip(ports, nets))
    assert wiring.pop("RESET_B") == "VDD"
    if "Q_N" in ports:
        open_net = wiring.pop("Q_N")
        assert open_net not in PINS and text.count(open_net) == 1
    assert all(port == net for port, net in wiring.items())
    assert (CASES / case).read_text().strip() in text


def test_wrapper_refuses_an_extraction_without_the_cell():
    print("asking dfrbpq.spice for sg13g2_dfrbp_1")
    with pytest.raises(FlowError, match="defines no subcircuit sg13g2_dfrbp_1"):
        wrapper_netlist(CASES / "dfrbpq.spice", "sg13g2_dfrbp_1", "kit_dfrbp_1")


def test_wrapper_refuses_a_cell_without_reset():
    print("wrapping a flop that has no RESET_B")
    with pytest.raises(FlowError, match="needs CLK D Q VDD VSS RESET_B"):
        wrapper_netlist(CASES / "no_reset.spice", "sg13g2_dfrbpq_1", "kit_dfrbpq_1")


def test_wrapper_refuses_an_unknown_port(tmp_path):
    extracted = tmp_path / "set.spice"
    extracted.write_text(".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B SET_B VDD VSS\n.ends\n")
    print("wrapping a flop with SET_B as well")
    with pytest.raises(FlowError, match="may leave Q_N open"):
        wrapper_netlist(extracted, "sg13g2_dfrbpq_1", "kit_dfrbpq_1")


# interpolation

AXES = [[0.0, 1.0, 3.0], [10.0, 20.0]]
VALUES = [[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]]


@pytest.mark.parametrize("point, expected, between", [
    # the middle of the last cell: rows give 4 and 9 at 15
    ((2.0, 15.0), 6.5, True),
    # just inside the first index points
    ((0.001, 10.0), 1.0 + 0.001 * (3.0 - 1.0), True),
    ((0.0, 10.01), 1.0 + 0.001 * (2.0 - 1.0), True),
    # just inside the last: 4.998 and 10.996 at 19.99, then 0.9995 of the way from row 1 to row 2
    ((2.999, 19.99), 4.998 + 0.9995 * (10.996 - 4.998), True),
    # on index points and at the ends themselves
    ((1.0, 20.0), 5.0, False),
    ((3.0, 20.0), 11.0, False),
    ((0.0, 10.0), 1.0, False),
])
def test_bilinear_against_a_hand_calculation(point, expected, between):
    value, interpolated = interpolate(AXES, VALUES, point, "case")
    print(f"  at {point}: {value:.6f}, expected {expected:.6f}, interpolated {interpolated}")
    assert value == pytest.approx(expected, rel=1e-12) and interpolated == between


def test_one_axis_just_inside_each_end():
    axes, values = [[0.0186, 0.51636, 1.263, 2.5074]], [[0.1, 0.5, 1.0, 4.0]]
    low, _ = interpolate(axes, values, (0.0187,), "case")
    high, _ = interpolate(axes, values, (2.5073,), "case")
    print(f"  1-D table: {low:.6f} at 0.0187, {high:.6f} at 2.5073")
    assert low == pytest.approx(0.1 + 0.0001 / (0.51636 - 0.0186) * 0.4)
    assert high == pytest.approx(4.0 - 0.0001 / (2.5074 - 1.263) * 3.0)


@pytest.mark.parametrize("point", [(3.01, 15.0), (-0.01, 15.0), (2.0, 20.5), (2.0, 9.9)])
def test_point_past_the_table_is_refused(point):
    print(f"  reading at {point}, outside {AXES}")
    with pytest.raises(FlowError, match="outside the index"):
        interpolate(AXES, VALUES, point, "case")


def test_falling_index_and_wrong_shape_are_refused():
    with pytest.raises(FlowError, match="does not rise"):
        interpolate([[3.0, 1.0, 0.0], [10.0, 20.0]], VALUES, (2.0, 15.0), "case")
    with pytest.raises(FlowError, match="values on an index"):
        interpolate([[0.0, 1.0], [10.0, 20.0]], VALUES, (0.5, 15.0), "case")
    with pytest.raises(FlowError, match="values on an index"):
        interpolate(AXES, VALUES, (2.0,), "case")


# the kit's Liberty

def test_kit_middle_constraint_point_is_interpolated_along_the_data_slew():
    pins = kit_pins(read_library(LIB), "sg13g2_dfrbpq_1", LIB)
    axes, values = kit_table(pins, "D", "setup_rising", "rise_constraint", "case")
    value, between = interpolate(axes, values, (0.3294, 0.0186), "case")
    print(f"  setup rise at data 0.3294 ns, clock 0.0186 ns: {value:.6f} ns")
    # rows of the kit's table are data slews, rising by 0.1 ns a row
    assert value == pytest.approx((0.3294 - 0.0186) / (0.51636 - 0.0186) * 0.1) and between
    value, _ = interpolate(axes, values, (0.0186, 0.3294), "case")
    assert value == pytest.approx((0.3294 - 0.0186) / (0.51636 - 0.0186) * 0.01)


def test_kit_reader_fails_on_a_missing_cell_pin_or_arc():
    library = read_library(LIB)
    print("asking kit.lib for sg13g2_dfrbp_1, which it lacks")
    with pytest.raises(FlowError, match="no cell sg13g2_dfrbp_1"):
        kit_pins(library, "sg13g2_dfrbp_1", LIB)
    with pytest.raises(FlowError, match="no cell sg13g2_dfrbp_1"):
        liberty_capacitance(LIB, "sg13g2_dfrbp_1")
    pins = kit_pins(library, "sg13g2_dfrbpq_1", LIB)
    with pytest.raises(FlowError, match="no pin Q_N"):
        kit_table(pins, "Q_N", "rising_edge", "cell_rise", "case")
    with pytest.raises(FlowError, match="0 recovery_rising arcs"):
        kit_table(pins, "D", "recovery_rising", "rise_constraint", "case")
    with pytest.raises(FlowError, match="0 rising_edge rise_transition tables"):
        kit_table(pins, "Q", "rising_edge", "rise_transition", "case")


def test_kit_liberty_of_each_corner():
    for corner, name in ((TT, "sg13g2_stdcell_typ_1p20V_25C.lib"), (SS, "sg13g2_stdcell_slow_1p08V_125C.lib")):
        path = kit_liberty(KIT, corner)
        print(f"  {corner.name}: {path}")
        assert path.name == name and path.is_file()
    with pytest.raises(FlowError, match="no Liberty of process sf"):
        kit_liberty(KIT, Corner("sf", "sf", 1.2, 25.0))
    with pytest.raises(FlowError, match="not found"):
        kit_liberty(KIT, Corner("ss_low", "ss", 0.9, 125.0))


def test_setting_header_has_one_model_section_temperature_and_supply(tmp_path):
    setting = corner_setting(SS, KIT, tmp_path / "cell.spice", tmp_path / "bench")
    lines = setting.header.splitlines()
    print("\n".join(lines))
    assert lines == [f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss", ".temp 125", ".param vdd=1.08"]
    assert setting.folder.is_dir() and setting.corner == SS


# rows from the results of a characterisation

def write_results(char, cell, corner):
    """Results of every job of a cell at a corner, with values that tell rows from columns and edges apart."""
    slews, _ = kit_axes(KIT)
    folder = char / cell / corner
    point = {"Q_rise_delay": 150e-12, "Q_fall_delay": 170e-12}
    delay = [[{key: value + 1e-12 * (10 * row + column) for key, value in point.items()} for column in range(7)]
             for row in range(7)]
    grid = [[1e-12 * (10 * row + column) for column in range(3)] for row in range(3)]
    clock = {"rise_0": [3.6e-15, 0], "rise_1": [2.4e-15, 0], "fall_0": [-2.4e-15, 0], "fall_1": [-1.2e-15, 0],
             "rise_capture": [5e-15, 0]}
    values = {"delay": {"points": delay},
              "setup": {"table": {"rise": grid, "fall": [[-value for value in line] for line in grid]}},
              "window": {"table": {"rise": [[2 * value for value in line] for line in grid], "fall": grid}},
              "pulse": {"table": {"high": [100e-12, 200e-12, 300e-12], "low": [110e-12, 210e-12, 310e-12]}},
              "power": {"clock": [clock] * 7, "data": [], "leakage": {}}}
    for group, found in values.items():
        (folder / group).mkdir(parents=True)
        (folder / group / "result.json").write_text(json.dumps({"values": found}))
    (char / cell / "axis.json").write_text(json.dumps({"clock_slews": slews, "max_transition": None}))


def test_rows_pair_each_figure_with_the_kit_at_its_point(tmp_path):
    slews, loads = kit_axes(KIT)
    write_results(tmp_path, "kit_case", "tt")
    results = CellResults("kit_case", "tt", tmp_path)
    pins = kit_pins(read_library(LIB), "sg13g2_dfrbpq_1", LIB)
    capacitance = liberty_capacitance(LIB, "sg13g2_dfrbpq_1")
    rows = characterised_rows("sg13g2_dfrbpq_1", "tt", results, 1.2, slews, loads, pins, capacitance, "case")
    found = {(item.measure, item.data_slew_ns, item.clock_slew_ns): item for item in rows}
    for item in shown_rows(rows, slews[0]):
        print(f"  {item}")
    assert len(rows) == 2 + 4 * 9 + 2 * 3 + 2

    # clock-to-Q at slew and load index 1: 150 ps + 11 ps, the kit's 2 x 2 table read between its points
    rise = found["clock_to_q_rise", None, 0.0966]
    share_slew, share_load = (0.0966 - 0.0186) / (0.174 - 0.0186), (0.0234 - 0.001) / (0.039 - 0.001)
    kit = ((1 - share_slew) * (1 - share_load) * 0.1 + (1 - share_slew) * share_load * 0.2
           + share_slew * (1 - share_load) * 0.3 + share_slew * share_load * 0.6)
    assert rise.value == pytest.approx(161.0) and rise.load_pf == pytest.approx(0.0234)
    assert rise.kit_value == pytest.approx(kit * 1000) and rise.kit_from == "interpolated"
    fall = found["clock_to_q_fall", None, 0.0966]
    assert fall.value == pytest.approx(181.0)
    assert fall.kit_value == pytest.approx(220.0) and fall.kit_from == "liberty"

    # setup rows by data slew, columns by clock slew, in both orders of the two slews
    across = found["setup_rise", 0.3294, 0.0186]
    assert across.value == pytest.approx(10.0) and across.kit_from == "interpolated"
    assert across.kit_value == pytest.approx((0.3294 - 0.0186) / (0.51636 - 0.0186) * 100)
    down = found["setup_rise", 0.0186, 0.3294]
    assert down.value == pytest.approx(1.0)
    assert down.kit_value == pytest.approx((0.3294 - 0.0186) / (0.51636 - 0.0186) * 10)
    assert found["setup_fall", 2.5074, 2.5074].value == pytest.approx(-22.0)
    assert found["hold_rise", 2.5074, 0.0186].value == pytest.approx(40.0)
    assert found["hold_rise", 2.5074, 0.0186].kit_value == pytest.approx(-10.0)
    assert found["hold_fall", 0.0186, 2.5074].kit_value == pytest.approx(50.0)
    assert found["hold_fall", 0.0186, 2.5074].kit_from == "liberty"

    # pulse widths: high against the kit's rise_constraint
    assert found["min_pulse_high", None, 2.5074].value == pytest.approx(300.0)
    assert found["min_pulse_high", None, 2.5074].kit_value == pytest.approx(4000.0)
    low = found["min_pulse_low", None, 0.3294]
    assert low.value == pytest.approx(210.0)
    assert low.kit_value == pytest.approx(200 + (0.3294 - 0.0186) / (0.51636 - 0.0186) * 400)

    # CLK capacitance: the mean charge of each edge over 1.2 V
    assert found["clk_rise_capacitance", None, 0.0186].value == pytest.approx(2.5)
    assert found["clk_fall_capacitance", None, 0.0186].value == pytest.approx(1.5)
    assert found["clk_fall_capacitance", None, 0.0186].kit_value == pytest.approx(2.5)


# the table

ROWS = [Row("sg13g2_dfrbpq_1", "tt", "clock_to_q_rise", "ps", None, 0.0966, 0.0234, 160.5, 158.25, "liberty"),
        Row("sg13g2_dfrbpq_1", "tt", "setup_rise", "ps", 0.3294, 0.0186, None, -12.5, 70.125, "interpolated"),
        Row("sg13g2_dfrbpq_1", "ss", "energy_d1", "fJ", None, 0.0966, None, 26.25, None, "none")]


def test_table_round_trip(tmp_path):
    path = write_reference(ROWS, tmp_path / "kit_reference.csv")
    print(path.read_text())
    assert path.read_text().splitlines()[0] == TITLE
    assert read_reference(path) == ROWS


def test_a_row_written_twice_is_refused(tmp_path):
    with pytest.raises(FlowError, match="measured twice"):
        write_reference(ROWS + ROWS[1:2], tmp_path / "kit_reference.csv")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "first line"),
    (lambda lines: [lines[0], lines[1].replace("kit_from", "source")] + lines[2:], "header"),
    (lambda lines: lines[:2], "no rows"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]], "9 fields"),
    (lambda lines: lines[:2] + [lines[2].replace("160.5", "fast")], "cannot read the number 'fast'"),
    (lambda lines: lines[:2] + [lines[2].replace("160.5", "nan")], "not a finite number"),
    (lambda lines: lines[:2] + [lines[2].replace(",ps,", ",ns,")], "unit 'ns'"),
    (lambda lines: lines[:2] + [lines[2].replace("158.25", "")], "disagree"),
    (lambda lines: lines[:2] + [lines[4].replace(",,none", ",1,none")], "disagree"),
])
def test_garbled_table_fails(change, message, tmp_path):
    path = write_reference(ROWS, tmp_path / "kit_reference.csv")
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    print(f"  expecting '{message}'")
    with pytest.raises(FlowError, match=message):
        read_reference(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        read_reference(tmp_path / "none.csv")


def test_printed_rows_keep_constraints_at_the_fastest_slews_only():
    slews, _ = kit_axes(KIT)
    rows = ROWS + [Row("c", "tt", "hold_fall", "ps", 0.0186, 0.0186, None, 1.0, None, "none"),
                   Row("c", "tt", "min_pulse_low", "ps", None, 2.5074, None, 1.0, None, "none")]
    shown = [item.measure for item in shown_rows(rows, slews[0])]
    print(f"  printed {shown}")
    assert shown == ["clock_to_q_rise", "energy_d1", "hold_fall"]


def test_committed_table_holds_every_kit_cell_and_corner():
    rows = read_reference(REPORT)
    print(f"  {REPORT}: {len(rows)} rows")
    for cell in WRAPPERS.values():
        for corner in ("tt", "ss"):
            found = [item for item in rows if item.cell == cell and item.corner == corner]
            assert len(found) == 2 + 4 * 9 + 2 * 3 + 2 + 4, (cell, corner)
            for item in found:
                middle = 0.3294 in (item.data_slew_ns, item.clock_slew_ns)
                constraint = item.measure.startswith(("setup", "hold", "min_pulse"))
                assert (item.kit_from == "interpolated") == (constraint and middle), item
                assert (item.kit_from == "none") == item.measure.startswith("energy"), item
