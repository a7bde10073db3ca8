"""Access point counter and bench tests."""

import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lean_clock import ROOT, FlowError
from lean_clock.access import (COLUMNS, TITLE, access_table, count_cell, main, read_tech,
                               write_table)
from lean_clock.template import SOURCES, kit_root

CASES = Path(__file__).resolve().parent / "cases" / "access"
TECH = kit_root() / SOURCES["tech_lef"]
BENCH = ROOT / "benches" / "access.py"
FIELDS = ("m1_crossings", "m2_points", "m2_tracks", "router_points")

# Test cells are 2.4 by 3.78 um with rails; a Via1 Metal1 pad is 0.29 by 0.21 um
# (XX, XY), 0.21 by 0.29 um (YX, YY) or 0.29 um square (Via1_s).


@pytest.fixture(scope="module")
def tech():
    print(f"  reading {TECH}")
    return read_tech(TECH)


def counts(name, tech):
    results = count_cell(CASES / f"{name}.lef", tech)
    found = {}
    for result in results:
        found[result.pin] = {key: getattr(result, key) for key in FIELDS}
        print(f"  {name} {result.pin}: {found[result.pin]}")
        for miss in result.misses:
            print(f"    miss {miss.text}")
    return found, results


def misses(results, pin):
    return [m.text for r in results if r.pin == pin for m in r.misses]


# Technology

def test_tech_values(tech):
    print(f"  pitch {tech.pitch}, vias {[v.name for v in tech.vias]}")
    assert tech.units == 1000
    assert tech.pitch == {"Metal1": 420, "Metal2": 480}
    assert [v.name for v in tech.vias] == ["Via1_XX", "Via1_XX_s", "Via1_XY", "Via1_XY_s", "Via1_YX",
                                           "Via1_YX_s", "Via1_YY", "Via1_YY_s", "Via1_s"]
    xy = next(v for v in tech.vias if v.name == "Via1_XY")
    assert [tuple(b.to_s().split(";")) for b in xy.lower] == [("(-145,-105", "145,105)")]
    assert [tuple(b.to_s().split(";")) for b in xy.upper] == [("(-100,-145", "100,145)")]


def test_spacing_table_edges(tech):
    # Metal1: 0.18 um, or 0.22 um above 0.30 um width and above 1 um run
    metal1 = tech.spacing["Metal1"]
    cases = [(300, 1000, 180), (305, 1000, 180), (300, 1005, 180), (305, 1005, 220),
             (160, -50, 180), (10005, 10005, 600), (10000, 10005, 220)]
    for width, length, expected in cases:
        found = metal1.find(width, length)
        print(f"  Metal1 width {width} run {length}: {found}")
        assert found == expected
    metal2 = tech.spacing["Metal2"]
    assert metal2.find(390, 1005) == 210
    assert metal2.find(395, 1005) == 240


def test_plain_spacing(tmp_path):
    text = TECH.read_text(encoding="utf-8")
    start = text.index("LAYER Metal2\n")
    table = text.index("SPACINGTABLE", start)
    end = text.index(";", table) + 1
    path = tmp_path / "plain_tech.lef"
    path.write_text(text[:table] + "SPACING 0.3 ;" + text[end:], encoding="utf-8")
    tech = read_tech(path)
    print(f"  Metal2 plain spacing: {tech.spacing['Metal2']}")
    assert tech.spacing["Metal2"].find(200, 0) == 300
    assert tech.spacing["Metal2"].find(20000, 20000) == 300


# Counts

def test_pad_just_fits(tech):
    found, _ = counts("pad_exact", tech)
    assert found["A"] == {"m1_crossings": 1, "m2_points": 1, "m2_tracks": 1, "router_points": 1}


def test_pad_five_nm_narrower(tech):
    # The pin is 0.205 um wide: no Metal1 pad fits, but nothing stops a pad that leaves it
    found, results = counts("pad_narrow", tech)
    assert found["A"] == {"m1_crossings": 1, "m2_points": 0, "m2_tracks": 0, "router_points": 1}
    assert misses(results, "A") == ["0.96 1.68 Via1 Metal1 pad leaves the pin"]


def test_metal1_neighbour(tech):
    # A wire 0.16 um tall at y 1.6 to 1.76 with a 0.29 um landing at x 1.44; the XX pad
    # at (0.96 1.68) reaches down to 1.575, 0.18 um above the OBS top at 1.395.
    at_spacing, _ = counts("neighbour_at_spacing", tech)
    closer, _ = counts("neighbour_closer", tech)
    assert at_spacing["A"] == {"m1_crossings": 2, "m2_points": 1, "m2_tracks": 1, "router_points": 2}
    assert closer["A"] == {"m1_crossings": 2, "m2_points": 1, "m2_tracks": 1, "router_points": 1}


def test_metal2_obstruction(tech):
    # A bar 0.29 um tall over x 0.96 and 1.44; the Metal2 OBS lies on or beside the point at 1.44
    clear, _ = counts("metal2_clear", tech)
    over, over_results = counts("metal2_over", tech)
    assert clear["A"] == {"m1_crossings": 2, "m2_points": 2, "m2_tracks": 2, "router_points": 2}
    assert over["A"] == {"m1_crossings": 2, "m2_points": 1, "m2_tracks": 1, "router_points": 1}
    assert misses(over_results, "A") == [
        "1.44 1.68 Via1_XX Metal2 pad 0 um from OBS at (1.34 1.2 1.54 2.2) under spacing 0.21 um"]


def test_metal2_spacing_edge(tech):
    # The XY Metal2 pad at x 1.44 ends at 1.54; the OBS starts 0.21 um and then 0.205 um away
    at_spacing, _ = counts("metal2_at_spacing", tech)
    closer, results = counts("metal2_closer", tech)
    assert at_spacing["A"]["m2_points"] == 2
    assert closer["A"] == {"m1_crossings": 2, "m2_points": 1, "m2_tracks": 1, "router_points": 1}
    assert misses(results, "A") == [
        "1.44 1.68 Via1_XY Metal2 pad 0.205 um from OBS at (1.745 0.9 1.945 2.5) under spacing 0.21 um"]


def test_two_points_on_one_track(tech):
    found, _ = counts("same_track", tech)
    assert found["A"] == {"m1_crossings": 2, "m2_points": 2, "m2_tracks": 1, "router_points": 2}


def test_notch(tech):
    # A U of 0.16 um arms; the YX and YY pads on the left arm end 0.175 um, then 0.18 um,
    # from the right arm, and every other pad nearer
    gap, _ = counts("notch_gap", tech)
    clear, _ = counts("notch_clear", tech)
    assert gap["A"] == {"m1_crossings": 2, "m2_points": 0, "m2_tracks": 0, "router_points": 0}
    assert clear["A"] == {"m1_crossings": 2, "m2_points": 0, "m2_tracks": 0, "router_points": 2}


def test_pad_past_cell_edge(tech):
    # The pin runs 0.2 um past the left edge: every pad at x 0 lies in the pin but leaves the cell
    found, results = counts("edge_outline", tech)
    assert found["A"] == {"m1_crossings": 1, "m2_points": 0, "m2_tracks": 0, "router_points": 0}
    assert misses(results, "A") == ["0 1.68 Via1_XX pad leaves the cell outline"]


def test_committed_wires_by_hand(tech):
    # Tracks: x = 0, 0.48 .. 6.24 and y = 0, 0.42 .. 3.78.
    # CLK: only y 1.68 lies in 1.55..1.81; x 1.44 1.92 2.4 2.88 3.36 lie in 1.3..3.5, all on
    # the bar 1.3..3.34 x 1.6..1.76 or the tab 3.34..3.5. The bar is 0.16 tall and the tabs
    # 0.16 wide, so no pad of 0.21 fits: 5 crossings, no legal point. The router loses
    # 2.4: every pad ends 0.115 (XX) or 0.155 (YY) left of the tab 2.66..2.82 under the bar,
    # a new notch. At 1.92 the XX pad top (1.785) is 0.185 under the OBS at 1.97 and at
    # 3.36 the YY pad is 0.215 left of the OBS at 3.68, so 4 router points.
    # D: x 0.62..0.78 holds no track (0.48, 0.96): nothing.
    # Q: x 5.28 lies in the bars 5.2..5.88 at y 1.26 and 2.52; x 5.76 in 5.72..5.88 from
    # y 1.18 to 2.6: y 1.26 1.68 2.1 2.52. All are 0.16 wires: 6 crossings, no legal point.
    # The router loses (5.76 1.68): the OBS 5.38..5.54 x 1.55..1.81 is 0.075 (XX) or 0.115
    # (YY) from every pad, so 5 router points.
    found, results = counts("lc_dfxtp_tspc_1_wires", tech)
    assert found == {
        "CLK": {"m1_crossings": 5, "m2_points": 0, "m2_tracks": 0, "router_points": 4},
        "D": {"m1_crossings": 0, "m2_points": 0, "m2_tracks": 0, "router_points": 0},
        "Q": {"m1_crossings": 6, "m2_points": 0, "m2_tracks": 0, "router_points": 5},
    }
    assert misses(results, "D") == ["no track crossing"]
    assert len(misses(results, "CLK")) == 5
    assert len(misses(results, "Q")) == 6


# Table

def test_table_text_and_repeat(tmp_path, tech):
    lefs = [CASES / "metal2_closer.lef", CASES / "order_ba.lef", CASES / "pad_exact.lef"]
    first = tmp_path / "first.csv"
    second = tmp_path / "second" / "access.csv"
    access_table(lefs, TECH, first)
    access_table(list(reversed(lefs)), TECH, second)
    text = first.read_text(encoding="utf-8")
    print(text, end="")
    assert first.read_bytes() == second.read_bytes()
    assert text.splitlines() == [
        TITLE,
        ",".join(COLUMNS),
        "lc_metal2_closer,A,2,1,1,1,1.44 1.68 Via1_XY Metal2 pad 0.205 um from OBS at "
        "(1.745 0.9 1.945 2.5) under spacing 0.21 um",
        "lc_order_ba,A,2,2,2,2,",
        "lc_order_ba,B,1,1,1,1,",
        "lc_pad_exact,A,1,1,1,1,",
    ]


def test_table_quotes_and_joins(tmp_path, tech):
    results = count_cell(CASES / "lc_dfxtp_tspc_1_wires.lef", tech)
    path = tmp_path / "access.csv"
    write_table(results, path)
    row = path.read_text(encoding="utf-8").splitlines()[2]
    print(f"  {row}")
    assert row.startswith("lc_dfxtp_tspc_1,CLK,5,0,0,4,1.44 1.68 Via1 Metal1 pad leaves the pin; "
                          "1.92 1.68 ")


def test_cell_read_twice(tmp_path, tech):
    with pytest.raises(FlowError) as caught:
        access_table([CASES / "pad_exact.lef", CASES / "pad_exact.lef"], TECH, tmp_path / "a.csv")
    print(f"  error: {caught.value}")
    assert "twice" in str(caught.value)


def test_main(tmp_path, capsys):
    out = tmp_path / "access.csv"
    assert main(["--tech", str(TECH), "--out", str(out), str(CASES / "same_track.lef")]) == 0
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed, end="")
    assert "lc_same_track A: m1_crossings 2, m2_points 2, m2_tracks 1, router_points 2" in printed
    assert out.read_text(encoding="utf-8").splitlines()[2] == "lc_same_track,A,2,2,1,2,"

    assert main(["--tech", str(TECH), "--out", str(out), str(tmp_path / "absent.lef")]) == 1
    error = capsys.readouterr().err
    with capsys.disabled():
        print(error, end="")
    assert "absent.lef" in error


# Unreadable input

@pytest.mark.parametrize("name, pattern", [
    ("bad_rect_three", "line 17: cannot read RECT"),
    ("bad_pin_unterminated", "line 37: END lc_pad_exact does not close PIN A of line 12"),
    ("bad_polygon", "line 17: cannot read POLYGON"),
    ("bad_no_size", "line 5: MACRO lc_pad_exact has no SIZE"),
    ("bad_layer_statement", "line 17: cannot read PATH"),
    ("bad_unknown_layer", "line 16: layer Metal1x is not in"),
    ("bad_no_macro", "no MACRO"),
    ("bad_origin", "line 7: ORIGIN of lc_pad_exact is not 0 0"),
])
def test_garbled_lef(tech, name, pattern):
    with pytest.raises(FlowError) as caught:
        count_cell(CASES / f"{name}.lef", tech)
    print(f"  {name}: {caught.value}")
    assert str(caught.value).startswith(f"{name}.lef")
    assert pattern in str(caught.value)


def test_missing_lef(tmp_path, tech):
    with pytest.raises(FlowError) as caught:
        count_cell(tmp_path / "absent.lef", tech)
    print(f"  error: {caught.value}")
    assert "absent.lef" in str(caught.value)


def test_missing_tech(tmp_path):
    with pytest.raises(FlowError) as caught:
        access_table([CASES / "pad_exact.lef"], tmp_path / "absent_tech.lef", tmp_path / "a.csv")
    print(f"  error: {caught.value}")
    assert "absent_tech.lef" in str(caught.value)
    assert not (tmp_path / "a.csv").exists()


# Bench

def bench_tree(folder, names, table, netlist_pins=None):
    """A cell list, an access table and an extracted netlist in folder.

    Each cell's pins are those its table rows name (A where it has none); the
    netlist holds the first cell, with netlist_pins as its signal ports if given.
    """
    rows = list(csv.reader((table or "").splitlines()[2:]))
    pins = {name: sorted({row[1] for row in rows if len(row) > 1 and row[0] == name}) or ["A"]
            for name in names}
    cells = folder / "cells"
    cells.mkdir(parents=True)
    entries = []
    for name in names:
        listed = "".join(f'{pin} = "input"\n' for pin in pins[name])
        entries.append(f'[[cell]]\nname = "{name}"\n\n[cell.pins]\n{listed}VDD = "power"\nVSS = "ground"\n')
    (cells / "cells.toml").write_text("\n".join(entries), encoding="utf-8")
    ports = " ".join((netlist_pins if netlist_pins is not None else pins[names[0]]) + ["VDD", "VSS"])
    (folder / "cells.spice").write_text(f"* extracted\n.subckt {names[0]} {ports}\n.ends\n", encoding="utf-8")
    if table is not None:
        out = folder / "build" / "access" / "access.csv"
        out.parent.mkdir(parents=True)
        out.write_text(table, encoding="utf-8")
    return folder


def run_bench(folder, netlist=True):
    python = shutil.which("python3")
    assert python, "no python3 on PATH"
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    proc = subprocess.run([python, str(BENCH)], cwd=folder, capture_output=True, text=True,
                          timeout=60, env=environment)
    print(f"  bench exit {proc.returncode}")
    for line in (proc.stdout + proc.stderr).splitlines():
        print(f"  | {line}")
    return proc


def figures(text):
    return {k.strip(): v.strip() for k, _, v in (l.partition("=") for l in text.splitlines()) if _}


@pytest.mark.parametrize("name", ["order_ab", "order_ba"])
def test_bench_minimum(tmp_path, name):
    # Pin A has two tracks and B one, whichever comes first in the LEF
    out = tmp_path / "counted.csv"
    access_table([CASES / f"{name}.lef"], TECH, out)
    proc = run_bench(bench_tree(tmp_path / "tree", [f"lc_{name}"], out.read_text(encoding="utf-8")))
    assert proc.returncode == 0
    assert figures(proc.stdout) == {f"lc_{name}_min_m2_points": "1"}


@pytest.mark.parametrize("rows", [
    ["c1,A,3,2,1,2,", "c1,B,3,3,3,3,"],
    ["c1,A,3,3,3,3,", "c1,B,3,2,1,2,"],
])
def test_bench_minimum_rows(tmp_path, rows):
    table = "\n".join([TITLE, ",".join(COLUMNS), *rows, "c2,A,1,1,1,1,"]) + "\n"
    proc = run_bench(bench_tree(tmp_path, ["c1", "c2"], table))
    assert proc.returncode == 0
    assert figures(proc.stdout) == {"c1_min_m2_points": "1", "c2_min_m2_points": "1"}


def test_bench_misses(tmp_path):
    out = tmp_path / "counted.csv"
    access_table([CASES / "lc_dfxtp_tspc_1_wires.lef"], TECH, out)
    proc = run_bench(bench_tree(tmp_path / "tree", ["lc_dfxtp_tspc_1"], out.read_text(encoding="utf-8")))
    assert proc.returncode == 0
    lines = proc.stdout.splitlines()
    assert lines[0] == "lc_dfxtp_tspc_1_min_m2_points = 0"
    assert all("=" not in line for line in lines[1:])
    assert "miss: lc_dfxtp_tspc_1 D no track crossing" in lines
    assert "miss: lc_dfxtp_tspc_1 CLK 2.4 1.68 Via1 Metal1 pad leaves the pin" in lines
    assert len(lines) == 1 + 5 + 1 + 6


GOOD_ROW = "c1,A,2,1,1,1,0.96 1.68 Via1 Metal1 pad leaves the pin"


@pytest.mark.parametrize("table, pattern", [
    (None, "no access table"),
    ("\n".join(["# other title", ",".join(COLUMNS), GOOD_ROW]) + "\n", "line 1"),
    ("\n".join([TITLE, "cell,pin,m2_points", GOOD_ROW]) + "\n", "header"),
    ("\n".join([TITLE, ",".join(COLUMNS), "c1,A,2,one,1,1,"]) + "\n", "is not a count"),
    ("\n".join([TITLE, ",".join(COLUMNS), "c1,A,2,1,1"]) + "\n", "5 fields"),
    ("\n".join([TITLE, ",".join(COLUMNS), "c1,A,1,2,1,1,"]) + "\n", "counts out of order"),
    ("\n".join([TITLE, ",".join(COLUMNS), GOOD_ROW, GOOD_ROW]) + "\n", "twice"),
    ("\n".join([TITLE, ",".join(COLUMNS), "c2,A,1,1,1,1,"]) + "\n", "no row for c1"),
])
def test_bench_refuses(tmp_path, table, pattern):
    proc = run_bench(bench_tree(tmp_path, ["c1"], table))
    assert proc.returncode != 0
    assert "build/access/access.csv" in proc.stderr
    assert pattern in proc.stderr


def test_bench_good_row(tmp_path):
    table = "\n".join([TITLE, ",".join(COLUMNS), GOOD_ROW]) + "\n"
    proc = run_bench(bench_tree(tmp_path, ["c1"], table))
    assert proc.returncode == 0
    assert proc.stdout.splitlines() == ["c1_min_m2_points = 1",
                                        "miss: c1 A 0.96 1.68 Via1 Metal1 pad leaves the pin"]


def test_bench_needs_the_netlist(tmp_path):
    table = "\n".join([TITLE, ",".join(COLUMNS), GOOD_ROW]) + "\n"
    print("checking that the bench refuses to run without $SIGNOFF_NETLIST")
    proc = run_bench(bench_tree(tmp_path, ["c1"], table), netlist=False)
    assert proc.returncode != 0 and "$SIGNOFF_NETLIST is not set" in proc.stderr


@pytest.mark.parametrize("ports, pattern", [
    (["A", "B"], r"the extracted cell .* has signal ports \['A', 'B'\]"),
    ([], r"the extracted cell .* has signal ports \[\]"),
])
def test_bench_pins_against_the_extracted_ports(tmp_path, ports, pattern):
    table = "\n".join([TITLE, ",".join(COLUMNS), GOOD_ROW]) + "\n"
    print(f"checking that a table with pin A only is refused for an extracted cell with ports {ports}")
    proc = run_bench(bench_tree(tmp_path, ["c1"], table, netlist_pins=ports))
    assert proc.returncode != 0 and re.search(pattern, proc.stderr)


def test_bench_pins_against_the_cell_list(tmp_path):
    table = "\n".join([TITLE, ",".join(COLUMNS), GOOD_ROW]) + "\n"
    folder = bench_tree(tmp_path, ["c1"], table)
    cells = folder / "cells" / "cells.toml"
    cells.write_text(cells.read_text().replace('A = "input"', 'A = "input"\nB = "output"'))
    print("checking that a table without a row for pin B of the cell list is refused")
    proc = run_bench(folder)
    assert proc.returncode != 0 and "cells/cells.toml lists ['A', 'B']" in proc.stderr
