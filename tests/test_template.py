"""Row template reader tests."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from lean_clock import ROOT, FlowError
from lean_clock.template import (SOURCES, most_common, read_layers, read_tech,
                                 read_template)

CASES = Path(__file__).parent / "cases"
GRID_STEP = 0.005


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must name the folder that holds ihp-sg13g2"
    path = Path(root) / "ihp-sg13g2"
    assert path.is_dir(), f"no kit at {path}"
    return path


def kit_copy(kit, folder, texts=None, layout=None):
    """Link the kit's sources into folder, writing the changed ones in their place."""
    texts = texts or {}
    for key, relative in SOURCES.items():
        target = folder / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if key in texts:
            target.write_text(texts[key], encoding="utf-8")
        elif key == "cell_gds" and layout is not None:
            layout.write(str(target))
        else:
            target.symlink_to(kit / relative)
    return folder


def kit_text(kit, key):
    return (kit / SOURCES[key]).read_text(encoding="utf-8")


def line_of(lines, start, pattern):
    """Number of the first line from index start that matches pattern."""
    for index in range(start, len(lines)):
        if re.search(pattern, lines[index]):
            return index + 1
    raise AssertionError(f"no line matches {pattern}")


def expect_failure(kit_folder, pattern):
    with pytest.raises(FlowError) as caught:
        read_template(kit_folder)
    print(f"  error: {caught.value}")
    assert re.search(pattern, str(caught.value)), f"{caught.value!r} does not match {pattern!r}"


# Real kit

def test_kit_gives_expected_template(kit):
    print(f"reading {kit}")
    template = read_template(kit)
    expected = json.loads((CASES / "template_sg13g2.json").read_text())
    expected["kit"] = str(kit.absolute())
    for key, value in expected.items():
        print(f"  {key}: {template[key]}")
        assert template[key] == value, key
    assert template == expected


def test_cli_writes_and_prints_template(kit, tmp_path):
    out = tmp_path / "template.json"
    print(f"running the command on {kit} into {out}")
    environment = dict(os.environ, HOME=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "lean_clock.template", "--kit", str(kit), "--out", str(out)],
        cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert str(out) in result.stdout
    first_line = out.read_text().splitlines()[0]
    assert "python -m lean_clock.template" in first_line
    assert json.loads(out.read_text()) == read_template(kit)


# Missing and garbled input

def test_missing_kit_is_named(tmp_path, monkeypatch):
    print("kit path nokit that does not exist")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(FlowError, match=r"^nokit: kit folder not found"):
        read_template(Path("nokit"))


def test_lef_without_site_fails(kit, tmp_path):
    print("cell LEF with the SITE CoreSite block removed")
    text, count = re.subn(r"^SITE\s+CoreSite\s*\n.*?^END\s+CoreSite\s*\n", "",
                          kit_text(kit, "cell_lef"), flags=re.MULTILINE | re.DOTALL)
    assert count == 1
    expect_failure(kit_copy(kit, tmp_path, texts={"cell_lef": text}),
                   r"^sg13g2_stdcell\.lef: no SITE CoreSite")


def test_gds_without_nwell_fails(kit, tmp_path):
    print("cell GDS with every NWell shape deleted")
    number = read_layers(kit / SOURCES["layer_properties"])["NWell"]
    layout = kdb.Layout()
    layout.read(str(kit / SOURCES["cell_gds"]))
    index = layout.find_layer(kdb.LayerInfo(*number))
    for cell in layout.each_cell():
        cell.shapes(index).clear()
    expect_failure(kit_copy(kit, tmp_path, layout=layout),
                   r"^sg13g2_stdcell\.gds: no NWell \(31/0\) shapes in any core cell")


def test_garbled_track_pitch_names_line(kit, tmp_path):
    print("tech LEF with Metal1 PITCH 0.4x2")
    lines = kit_text(kit, "tech_lef").splitlines(keepends=True)
    number = line_of(lines, line_of(lines, 0, r"^LAYER\s+Metal1\s*$"), r"^\s*PITCH\b")
    lines[number - 1] = "  PITCH 0.4x2 ;\n"
    expect_failure(kit_copy(kit, tmp_path, texts={"tech_lef": "".join(lines)}),
                   rf"^sg13g2_tech\.lef line {number}: cannot read PITCH '0\.4x2'")


def test_garbled_rail_rect_names_line(kit, tmp_path):
    print("cell LEF with a non-number in the VDD rail RECT of sg13g2_inv_1")
    lines = kit_text(kit, "cell_lef").splitlines(keepends=True)
    pin = line_of(lines, line_of(lines, 0, r"^MACRO\s+sg13g2_inv_1\s*$"), r"^\s*PIN\s+VDD\s*$")
    number = line_of(lines, pin, r"^\s*RECT\b")
    lines[number - 1] = lines[number - 1].replace(" ;", "o ;")
    print(f"  line {number}: {lines[number - 1].strip()}")
    expect_failure(kit_copy(kit, tmp_path, texts={"cell_lef": "".join(lines)}),
                   rf"^sg13g2_stdcell\.lef line {number}: cannot read RECT '[^']*o'")


def test_unterminated_statement_names_line(tmp_path):
    print("hand-written tech LEF whose PITCH lost its semicolon")
    case = CASES / "tech_unterminated.lef"
    with pytest.raises(FlowError, match=r"^tech_unterminated\.lef line 9: cannot read PITCH "
                                        r"'0\.42 OFFSET 0\.0'$"):
        read_tech(case)

    print("the same file with the semicolon back reads past its SPACINGTABLE")
    fixed = tmp_path / "tech_fixed.lef"
    fixed.write_text(case.read_text().replace("PITCH 0.42\n", "PITCH 0.42 ;\n"))
    grid, tracks = read_tech(fixed)
    print(f"  grid {grid}, tracks {tracks}")
    assert str(grid) == "0.005"
    assert [str(tracks["Metal1"][key]) for key in ("pitch", "offset", "width")] == [
        "0.42", "0.0", "0.16"]


# Most common value

def test_most_common_takes_the_majority_in_any_order():
    print("[a, a, b] and [b, a, a] give a")
    assert most_common([0.24, 0.24, 0.27], "extension") == 0.24
    assert most_common([0.27, 0.24, 0.24], "extension") == 0.24


def test_most_common_refuses_a_tie():
    print("[a, b] and [b, a] fail naming both values")
    for values in ([0.24, 0.27], [0.27, 0.24]):
        with pytest.raises(FlowError, match=r"^extension: 0\.24 and 0\.27 are equally common"):
            most_common(values, "extension")


def test_most_common_refuses_no_values():
    print("[] fails naming the value")
    with pytest.raises(FlowError, match=r"^extension: no core cell"):
        most_common([], "extension")


# Limits

def test_rail_off_cell_edge_fails(kit, tmp_path):
    print(f"every VDD rail moved up by {GRID_STEP} um, one grid step off the cell edge")
    lines = kit_text(kit, "cell_lef").splitlines(keepends=True)
    in_vdd, moved = False, 0
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == ["PIN", "VDD"]:
            in_vdd = True
        elif words[:2] == ["END", "VDD"]:
            in_vdd = False
        elif in_vdd and words[:2] == ["RECT", "0"]:
            bottom, top = (float(words[i]) + GRID_STEP for i in (2, 4))
            lines[index] = line.replace(f" {words[2]} ", f" {bottom:g} ", 1).replace(
                f" {words[4]} ;", f" {top:g} ;")
            moved += 1
    print(f"  moved {moved} rails")
    assert moved
    expect_failure(kit_copy(kit, tmp_path, texts={"cell_lef": "".join(lines)}),
                   r"^sg13g2_stdcell\.lef: VDD rail centre 3\.785 is not on the cell top edge")


def test_tie_contact_pitch_unequal_across_cells_fails(kit, tmp_path):
    print("tie contacts after the first moved right by 5 nm: 0.485 inside, 0.475 across")
    template = read_template(kit)
    layers = template["layers"]
    layout = kdb.Layout()
    layout.read(str(kit / SOURCES["cell_gds"]))
    contact = layout.find_layer(kdb.LayerInfo(*layers["Cont"]))
    step = round(GRID_STEP / layout.dbu)
    rows = [[round(v / layout.dbu) for v in (row["bottom"], row["top"])]
            for row in (template["ties"]["VSS"], template["ties"]["VDD"])]
    for cell in layout.each_cell():
        for bottom, top in rows:
            shapes = [s for s in cell.shapes(contact).each()
                      if bottom <= s.bbox().center().y <= top]
            if shapes:
                first = min(s.bbox().center().x for s in shapes)
                for shape in shapes:
                    if shape.bbox().center().x > first:
                        shape.transform(kdb.Trans(step, 0))
    expect_failure(kit_copy(kit, tmp_path, layout=layout),
                   r"^sg13g2_stdcell\.gds: VSS tie contacts are 0\.475 apart across "
                   r"abutting cells but 0\.485 apart inside a cell")
