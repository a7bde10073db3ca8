"""Cell list, sizing table and CDL tests."""

import pytest

from lean_clock import FlowError
from lean_clock.cells import CELLS, cell_devices, read_cdl, read_cells, read_sizing

HEADER = "cell,device,type,w_um,l_um,nf,gate\n"
ROW = "lc_case,MN1,sg13_lv_nmos,0.42,0.13,1,top\n"
SUBCKT = ".SUBCKT lc_case A Y VDD VSS\n"
TRANSISTOR = "MN1 Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1\n"


def cdl_path(name):
    return CELLS / name / f"{name}.cdl"


def expect_failure(call, path, pattern):
    with pytest.raises(FlowError, match=pattern) as caught:
        call(path)
    print(f"  error: {caught.value}")
    assert str(path) in str(caught.value)


# Kit cells

@pytest.mark.parametrize("name", sorted(read_cells()))
def test_cdl_matches_sizing(name):
    print(f"checking the transistors of {name}.cdl against the sizing rows of {name}")
    subckt, ports, transistors = read_cdl(cdl_path(name))
    rows = cell_devices(name, read_sizing())
    assert subckt == name
    assert sorted(transistors) == sorted(rows), "device names differ"
    for device_name, transistor in sorted(transistors.items()):
        row = rows[device_name]
        print(f"  {device_name}: CDL {transistor.type} W {transistor.w:g} L {transistor.l:g} "
              f"nf {transistor.nf}, table {row.type} W {row.w:g} L {row.l:g} nf {row.nf}")
        assert transistor.type == row.type, device_name
        assert transistor.w == pytest.approx(row.w, abs=1e-9), device_name
        assert transistor.l == pytest.approx(row.l, abs=1e-9), device_name
        assert transistor.nf == row.nf, device_name


def test_every_sizing_row_has_a_transistor():
    print("checking that each sizing row names a listed cell and a transistor of its CDL")
    cells = read_cells()
    transistors = {}
    for (cell, device_name) in sorted(read_sizing()):
        assert cell in cells, f"sizing row of unlisted cell {cell}"
        if cell not in transistors:
            transistors[cell] = read_cdl(cdl_path(cell))[2]
        assert device_name in transistors[cell], f"{cell} {device_name} has no CDL transistor"
    print(f"  {sum(len(found) for found in transistors.values())} transistors in {len(transistors)} cells")


# Bad sizing tables

@pytest.mark.parametrize("text, pattern", [
    (HEADER + ROW.replace("0.42", "0.4x2"), r"line 2: cannot read size '0\.4x2'"),
    (HEADER + ROW.replace(",1,", ",1.0,"), r"line 2: cannot read size .*'1\.0'"),
    (HEADER + ROW.replace("0.42", "nan"), r"line 2: "),
    (HEADER + ROW.replace("0.42", "inf"), r"line 2: "),
], ids=["letter", "fraction_of_fingers", "nan", "inf"])
def test_sizing_garbled_number(tmp_path, text, pattern):
    path = tmp_path / "sizing.csv"
    path.write_text(text)
    print(f"checking that the row '{text.splitlines()[1]}' is refused")
    expect_failure(read_sizing, path, pattern)


def test_sizing_wrong_header(tmp_path):
    path = tmp_path / "sizing.csv"
    path.write_text(HEADER.replace("w_um", "w") + ROW)
    print("checking that a header with w instead of w_um is refused")
    expect_failure(read_sizing, path, r"header must be cell,device,type,w_um")


def test_sizing_unknown_type(tmp_path):
    path = tmp_path / "sizing.csv"
    path.write_text(HEADER + ROW.replace("sg13_lv_nmos", "sg13_hv_nmos"))
    print("checking that device type sg13_hv_nmos is refused")
    expect_failure(read_sizing, path, r"line 2: unknown device type 'sg13_hv_nmos'")


def test_sizing_duplicated_row(tmp_path):
    path = tmp_path / "sizing.csv"
    path.write_text(HEADER + ROW + ROW.replace("0.42", "0.74"))
    print("checking that lc_case MN1 listed twice is refused")
    expect_failure(read_sizing, path, r"line 3: lc_case MN1 listed twice")


def test_sizing_missing_file(tmp_path):
    print("checking that a missing sizing table is named")
    expect_failure(read_sizing, tmp_path / "sizing.csv", r"sizing table not found")


# Bad CDL

@pytest.mark.parametrize("fault, text, pattern", [
    ("a resistor line", SUBCKT + TRANSISTOR + "R1 A Y 1k\n.ENDS\n", r"line 3: cannot read 'R1 A Y 1k'"),
    ("a transistor without w=", SUBCKT + TRANSISTOR.replace(" w=420.00n", "") + ".ENDS\n",
     r"line 2: MN1 has no w="),
    ("a transistor before .SUBCKT", TRANSISTOR + SUBCKT + ".ENDS\n", r"line 1: cannot read 'MN1 "),
    ("no .SUBCKT", "* only a comment\n", r"no \.SUBCKT"),
    ("a net named like a port but for case", SUBCKT + TRANSISTOR + TRANSISTOR.replace("MN1", "MN2").replace(" A ", " a ")
     + ".ENDS\n", r"nets A and a differ only in case"),
])
def test_cdl_failures(tmp_path, fault, text, pattern):
    path = tmp_path / "lc_case.cdl"
    path.write_text(text)
    print(f"checking that a CDL with {fault} is refused")
    expect_failure(read_cdl, path, pattern)


def test_cdl_reads_a_good_case(tmp_path):
    path = tmp_path / "lc_case.cdl"
    path.write_text(SUBCKT + TRANSISTOR + ".ENDS\n")
    print("checking that the one-transistor case the failures start from reads")
    name, ports, transistors = read_cdl(path)
    print(f"  {name} {ports} {transistors}")
    assert (name, ports) == ("lc_case", ["A", "Y", "VDD", "VSS"])
    assert transistors["MN1"].w == pytest.approx(0.42)


def test_cdl_missing_file(tmp_path):
    print("checking that a missing CDL is named")
    expect_failure(read_cdl, tmp_path / "lc_case.cdl", r"CDL not found")


def test_cells_missing_file(tmp_path):
    print("checking that a missing cell list is named")
    expect_failure(read_cells, tmp_path / "cells.toml", r"cell list not found")
