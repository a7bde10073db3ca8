"""OpenROAD pin access check."""

import json
import re
from collections import Counter
from pathlib import Path

import pytest

from lean_clock import FlowError
from lean_clock.cells import read_cells
from lean_clock.pin_access import (
    LEF_DIR, ORIENTATIONS, TRACKS, Compared, check, compare, main, on_track, on_track_points, problems,
    read_access, run_orientation, write_comparison, write_netlist)

CASES = Path(__file__).resolve().parent / "cases" / "pin_access"
CASE_CELLS = CASES / "cells.toml"
PADDED = "lc_case_padded_1"
BARE = "lc_case_bare_1"
# The Via1 crossing over the tab on D of the padded case, in DBU
D_CROSSING = (960, 1260)
X_PITCH = 480
Y_PITCH = 420


def run_case(name, run_dir, **options):
    print(f"  running {name} in {', '.join(options.get('orientations', ORIENTATIONS))}", flush=True)
    options.setdefault("lef_dir", CASES)
    return check([name], run_dir=run_dir, cells_path=CASE_CELLS, **options)


def expect_failure(name, run_dir, pattern, **options):
    with pytest.raises(FlowError, match=pattern) as caught:
        run_case(name, run_dir, **options)
    print(f"  error: {caught.value}", flush=True)
    return str(caught.value)


def garbled_lef(folder, name, edit):
    folder.mkdir()
    path = folder / f"{name}.lef"
    path.write_text(edit((CASES / f"{name}.lef").read_text()))
    return path


# Cells with and without access

def test_padded_cell_passes(tmp_path):
    print(f"checking that every pin of {PADDED} has access, D on the crossing {D_CROSSING}")
    results = run_case(PADDED, tmp_path)
    assert set(results) == set(ORIENTATIONS)
    for orientation, access in results.items():
        points = on_track_points(access, PADDED)
        print(f"  {orientation}: on-track points {points}", flush=True)
        assert set(points) == {"CLK", "D", "Q"}
        assert all(points.values())
        assert D_CROSSING in points["D"]


@pytest.mark.parametrize("orientation", ORIENTATIONS)
def test_bare_cell_fails_on_d(tmp_path, orientation):
    print(f"checking that D of {BARE} (lef/lc_dfxtp_tspc_1.lef of bb5ab5d) has no access in {orientation}")
    message = expect_failure(BARE, tmp_path, rf"{orientation}: {BARE} pin D has no access point \(on net",
                             orientations=(orientation,))
    assert f"[ERROR DRT-0073] No access point for u_{BARE}/D ({BARE})" in message
    assert "DRT-0073)" in message
    assert not re.search(r"pin (CLK|Q) ", message)


def test_bare_cell_d_open_fails(tmp_path):
    print(f"checking that D of {BARE} left open still fails, named as open")
    message = expect_failure(BARE, tmp_path, r"pin D has no access point \(pin left open",
                             open_pins={(BARE, "D")})
    for orientation in ORIENTATIONS:
        assert f"{orientation}: {BARE} pin D has no access point (pin left open" in message
    assert "DRT-0073" not in message
    assert not re.search(r"pin (CLK|Q) ", message)


# Broken input

def test_missing_lef_fails(tmp_path):
    print("checking that a missing cell LEF fails, naming the file")
    (tmp_path / "lef").mkdir()
    expect_failure(PADDED, tmp_path / "run", re.escape(str(tmp_path / "lef" / f"{PADDED}.lef")) + ": LEF not found",
                   lef_dir=tmp_path / "lef")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("RECT 0.62 1.13 0.78 1.76 ;", "RECT 0.62 1.13 0.78 ;"),
    lambda text: text[:len(text) // 2],
    lambda text: "",
], ids=["short-rect", "truncated", "empty"])
def test_garbled_lef_fails(tmp_path, edit):
    print("checking that a garbled cell LEF fails, naming the file")
    path = garbled_lef(tmp_path / "lef", PADDED, edit)
    message = expect_failure(PADDED, tmp_path / "run", "openroad exited 1", lef_dir=path.parent)
    assert str(path) in message


def test_renamed_macro_fails(tmp_path):
    print("checking that a LEF without the cell's macro fails")
    path = garbled_lef(tmp_path / "lef", PADDED, lambda text: text.replace(PADDED, "lc_case_other_1"))
    message = expect_failure(PADDED, tmp_path / "run", f"no master {PADDED}", lef_dir=path.parent)
    assert str(path) in message


def test_missing_track_file_fails(tmp_path):
    print("checking that a missing track file fails, naming the file")
    tracks = tmp_path / "nowhere" / "make_tracks.tcl"
    expect_failure(PADDED, tmp_path / "run", re.escape(str(tracks)) + ": track file not found", tracks=tracks)


def test_broken_track_file_fails(tmp_path):
    print("checking that a track file that stops in Tcl fails")
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text(TRACKS.read_text().replace("getPitchX", "getPitchZ"))
    expect_failure(PADDED, tmp_path / "run", r"openroad exited 1: .*getPitchZ", tracks=tracks)


def test_timeout_fails(tmp_path):
    print("checking that an OpenROAD run past its time-out fails")
    expect_failure(PADDED, tmp_path, "openroad took over 0.05 s", orientations=("R0",), timeout=0.05)


def test_cli_fails_without_lef(tmp_path, capsys):
    print("checking that the command line exits non-zero when a cell has no LEF")
    (tmp_path / "lef").mkdir()
    code = main(["--lef-dir", str(tmp_path / "lef"), "--run-dir", str(tmp_path / "run")])
    error = capsys.readouterr().err
    print(f"  exit {code}: {error.strip()}")
    assert code == 1
    assert f"{tmp_path / 'lef'}/" in error and "LEF not found" in error


# Access point file

def padded_access(run_dir):
    cells = read_cells(CASE_CELLS)
    cells = {PADDED: cells[PADDED]}
    access = run_orientation(cells, {PADDED: CASES / f"{PADDED}.lef"}, "R0", run_dir)
    return cells, access.folder / "access.json"


def test_access_file_faults(tmp_path):
    print("checking that a pin or a cell missing from the access point file fails")
    cells, path = padded_access(tmp_path)
    library = {f"u_{PADDED}": PADDED}
    assert problems(read_access(path, library, []), cells) == []

    data = json.loads(path.read_text())
    del data["masters"][PADDED]["pins"]["D"]
    path.write_text(json.dumps(data))
    found = problems(read_access(path, library, []), cells)
    print(f"  without D: {found}")
    assert found == [f"R0: {PADDED} pin D missing from the access points of {path.parent}"]

    del data["masters"][PADDED]
    path.write_text(json.dumps(data))
    found = problems(read_access(path, library, []), cells)
    print(f"  without the cell: {found}")
    assert found == [f"R0: library cell {PADDED} missing from the database"]

    del data["tracks"]
    path.write_text(json.dumps(data))
    with pytest.raises(FlowError, match="no entry 'tracks'"):
        read_access(path, library, [])
    path.write_text(json.dumps(data)[:-10])
    with pytest.raises(FlowError, match=re.escape(str(path))):
        read_access(path, library, [])
    path.unlink()
    with pytest.raises(FlowError, match="no access point file"):
        read_access(path, library, [])


# Row netlist

def read_row(path):
    instances = {}
    for master, name, ports in re.findall(r"^  (\w+) (\w+) \((.*)\);$", path.read_text(), re.M):
        instances[name] = (master, dict(re.findall(r"\.(\w+)\((\w+)\)", ports)))
    return instances


def test_row_netlist_nets(tmp_path):
    print("checking that every signal pin of the row is on a net with exactly one other pin")
    cells = {
        "lc_inputs": {"pins": {"A": "input", "B": "input", "C": "input", "Y": "output", "VDD": "power"}},
        "lc_outputs": {"pins": {"Y": "output", "Z": "output", "VSS": "ground"}},
        "lc_both": {"pins": {"A": "input", "Y": "output", "Z": "output"}},
        "lc_bare": {"pins": {"VDD": "power", "VSS": "ground"}},
    }
    kit_pins = {"sg13g2_buf_1": {"A", "X"}, "sg13g2_tielo": {"L_LO"}, "sg13g2_antennanp": {"A"}}
    for open_pins in (set(), {("lc_inputs", "B"), ("lc_outputs", "Z")}):
        row, library = write_netlist(cells, tmp_path / "row.v", open_pins)
        instances = read_row(tmp_path / "row.v")
        print(f"  open {sorted(open_pins)}: {len(instances)} instances, row {row}", flush=True)
        assert row == list(instances)
        assert library == {f"u_{name}": name for name in cells}

        counts = Counter(net for _, ports in instances.values() for net in ports.values())
        assert set(counts.values()) == {2}
        for name, (master, ports) in instances.items():
            if name in library:
                expected = {pin for pin, kind in cells[master]["pins"].items() if kind in ("input", "output")}
                assert set(ports) == expected - {pin for cell, pin in open_pins if cell == master}
            else:
                assert set(ports) == kit_pins[master]
        for name in library:
            index = row.index(name)
            assert 0 < index < len(row) - 1
            assert row[index - 1] not in library and row[index + 1] not in library


def test_row_netlist_refuses_bad_pins(tmp_path):
    print("checking that unknown open pins and pin kinds are refused")
    cells = {"lc_one": {"pins": {"A": "input", "Y": "output"}}}
    with pytest.raises(FlowError, match="open pin lc_one/B"):
        write_netlist(cells, tmp_path / "row.v", {("lc_one", "B")})
    with pytest.raises(FlowError, match="pin Y is 'inout'"):
        write_netlist({"lc_one": {"pins": {"A": "input", "Y": "inout"}}}, tmp_path / "row.v")


# On-track classification

HAND_POINTS = [(480, 840), (840, 480), (960, 1260), (1260, 960), (965, 1260), (1440, 1275), (0, 0)]
WIDTH = 2400
HEIGHT = 3780


@pytest.mark.parametrize("orientation, expected", [
    ("R0", [(0, 0), (480, 840), (960, 1260)]),
    ("MX", [(0, 3780), (480, 2940), (960, 2520)]),
    ("MY", [(1440, 1260), (1920, 840), (2400, 0)]),
])
def test_on_track_frames(orientation, expected):
    print(f"checking on-track points of a hand-made list in {orientation}")
    found = on_track(HAND_POINTS, orientation, WIDTH, HEIGHT, X_PITCH, Y_PITCH)
    print(f"  {found}")
    assert found == expected


def test_on_track_refuses_other_orientation():
    print("checking that an orientation other than R0, MX and MY is refused")
    with pytest.raises(FlowError, match="orientation R90"):
        on_track(HAND_POINTS, "R90", WIDTH, HEIGHT, X_PITCH, Y_PITCH)


# Library as built

def test_library_as_built(tmp_path):
    print(f"checking every cell of cells/cells.toml with its LEF in {LEF_DIR}")
    assert LEF_DIR.is_dir(), f"{LEF_DIR} missing; run build/venv/bin/python -m lean_clock build"
    cells = read_cells()
    missing = [name for name in cells if not (LEF_DIR / f"{name}.lef").is_file()]
    assert not missing, f"no LEF in {LEF_DIR} for {', '.join(missing)}"
    results = check(lef_dir=LEF_DIR, run_dir=tmp_path)
    assert set(results) == set(ORIENTATIONS)


# Router count against OpenROAD

@pytest.mark.parametrize("name, lef, cells_path", [
    ("lc_dfxtp_tspc_1", LEF_DIR / "lc_dfxtp_tspc_1.lef", None),
    (BARE, CASES / f"{BARE}.lef", CASE_CELLS),
], ids=["as_built", "bare_wires"])
def test_router_count_equals_openroad(tmp_path, name, lef, cells_path):
    print(f"checking the counter's router count against OpenROAD's on-track points on {lef.name}, pin by pin")
    assert lef.is_file(), f"{lef} missing; run build/venv/bin/python -m lean_clock build"
    options = {"cells_path": cells_path} if cells_path else {}
    rows = compare(name, lef, tmp_path, **options)
    assert rows and {row.pin for row in rows} == {"CLK", "D", "Q"}
    for row in rows:
        print(f"  {row.pin}: legal {row.legal}, router count {row.counted}, "
              f"OpenROAD {row.found} of which {row.on_track} on track")
        assert row.counted == row.on_track
        assert row.legal <= row.counted


def test_comparison_report_marks_a_difference(tmp_path):
    rows = [Compared("A", 1, 2, 3, 2), Compared("B", 1, 3, 4, 2)]
    print("checking that the report marks the pin whose counts differ, and only that one")
    write_comparison("lc_case", rows, "python -m lean_clock.pin_access --compare lc_case", tmp_path / "access.md")
    text = (tmp_path / "access.md").read_text()
    assert text.splitlines()[0] == "<!-- Generated by python -m lean_clock.pin_access --compare lc_case; do not edit -->"
    assert "| A | 1 | 2 | 3 | 2 | yes |" in text and "| B | 1 | 3 | 4 | 2 | no |" in text


def test_compare_fails_without_lef(tmp_path):
    print("checking that a comparison on a missing LEF fails and names it")
    with pytest.raises(FlowError, match="missing.lef"):
        compare(BARE, tmp_path / "missing.lef", tmp_path, cells_path=CASE_CELLS)
