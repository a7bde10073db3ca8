"""LEF abstract writer tests."""

import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from lean_clock import ROOT, FlowError
from lean_clock.abstract import read_pins, write_lef
from lean_clock.template import kit_root

CASES = Path(__file__).resolve().parent / "cases"
TEMPLATE = json.loads((CASES / "abstract_template.json").read_text())
CELL = "lc_abstract_inv"
PINS = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
KIT = kit_root() / "libs.ref" / "sg13g2_stdcell"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1")
TOLERANCE = 0.02

# Synthetic inverter, in nm: rails with stubs, one gate strip over both devices,
# a tap under VSS and a dummy device whose gate hangs on an unlabelled L shape.
N_ACTIVE = (300, 600, 1200, 1300)
P_ACTIVE = (300, 2100, 1200, 3200)
GATE_STRIP = (700, 450, 830, 3350)
DUMMY_ACTIVE = (1350, 2600, 1850, 3100)
DUMMY_STRIP = (1540, 2450, 1670, 3250)


def synthetic_shapes():
    return {
        "prBoundary": [(0, 0, 1920, 3780)],
        "Metal1": [
            (0, -220, 1920, 220), (350, 200, 610, 1200),
            (0, 3560, 1920, 4000), (350, 2200, 610, 3580),
            (300, 1500, 640, 1850),
            (900, 650, 1130, 3150),
            (1400, 1400, 1800, 1650), (1400, 1650, 1600, 2300),
        ],
        "Metal1.pin": [
            (0, -220, 1920, 220), (0, 3560, 1920, 4000),
            (300, 1500, 640, 1850), (900, 650, 1130, 3150),
        ],
        "Activ": [N_ACTIVE, P_ACTIVE, (0, -150, 1920, 150), DUMMY_ACTIVE],
        "GatPoly": [GATE_STRIP, (300, 1500, 700, 1850), DUMMY_STRIP, (1420, 2100, 1670, 2450)],
        "Cont": [
            (950, 700, 1110, 860), (950, 1000, 1110, 1160),
            (950, 2300, 1110, 2460), (950, 2800, 1110, 2960),
            (400, 700, 560, 860), (400, 2400, 560, 2560),
            (800, -80, 960, 80),
            (390, 1595, 550, 1755),
            (1430, 2130, 1590, 2290),
        ],
        "texts": [("A", 470, 1675), ("Y", 1015, 1900), ("VDD", 960, 3780), ("VSS", 960, 0)],
    }


def write_gds(path, shapes, cell=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for key, items in shapes.items():
        if key == "texts":
            index = layout.layer(*TEMPLATE["layers"]["Metal1.text"])
            for name, x, y in items:
                top.shapes(index).insert(db.Text(name, x, y))
            continue
        index = layout.layer(*TEMPLATE["layers"][key])
        for item in items:
            if isinstance(item, db.Polygon):
                top.shapes(index).insert(item)
            else:
                top.shapes(index).insert(db.Box(*item))
    layout.write(str(path))
    return path


def parse_lef(text):
    """Return {macro: {pin or '#OBS': {kind, gate, diff, rects}}, '#SIZE': ...}."""
    macros = {}
    for macro in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        body = macro.group(2)
        entry = {"#SIZE": re.search(r"SIZE (\S+) BY (\S+) ;", body).groups()}
        for pin in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.S | re.M):
            block = pin.group(2)
            use = re.search(r"USE (\w+)", block).group(1)
            direction = re.search(r"DIRECTION (\w+)", block).group(1)
            gate = re.search(r"ANTENNAGATEAREA (\S+) LAYER Metal1", block)
            diff = re.search(r"ANTENNADIFFAREA (\S+) LAYER Metal1", block)
            entry[pin.group(1)] = {
                "kind": {"POWER": "power", "GROUND": "ground"}.get(use, direction.lower()),
                "gate": gate and float(gate.group(1)),
                "diff": diff and float(diff.group(1)),
                "rects": metal1_rects(block),
            }
        obstruction = re.search(r"^  OBS\n(.*?)^  END$", body, re.S | re.M)
        entry["#OBS"] = {"rects": metal1_rects(obstruction.group(1) if obstruction else "")}
        macros[macro.group(1)] = entry
    return macros


def metal1_rects(block, wanted="Metal1"):
    rects, layer = [], None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == wanted:
            rects.append(tuple(words[1:5]))
    return rects


def region_of(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*(round(float(value) * 1000) for value in rect)))
    return region.merged()


def region_of_boxes(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region.merged()


def box_area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def strip_over(strip, active):
    return (strip[2] - strip[0]) * (active[3] - active[1])


# synthetic cell

def test_synthetic_cell(tmp_path):
    gds = write_gds(tmp_path / f"{CELL}.gds", synthetic_shapes())
    text = write_lef(gds, CELL, PINS, TEMPLATE, tmp_path / f"{CELL}.lef")
    lef = parse_lef(text)[CELL]

    print("checking header, SIZE and SITE")
    assert text.splitlines()[0] == "# Generated by python -m lean_clock.abstract; do not edit"
    assert "VERSION 5.8 ;" in text and "CLASS CORE ;" in text and "ORIGIN 0 0 ;" in text
    assert f"FOREIGN {CELL} 0 0 ;" in text and "SYMMETRY X Y ;" in text and "SITE CoreSite ;" in text
    assert lef["#SIZE"] == ("1.92", "3.78")
    assert (tmp_path / f"{CELL}.lef").read_text() == text

    print("checking directions, uses and ABUTMENT on the supplies")
    for name, kind in PINS.items():
        assert lef[name]["kind"] == kind, name
    for name in ("VDD", "VSS"):
        block = re.search(rf"PIN {name}\n(.*?)END {name}", text, re.S).group(1)
        assert "SHAPE ABUTMENT ;" in block and "ANTENNA" not in block

    print("checking signal ports: A pad and Y bar")
    assert lef["A"]["rects"] == [("0.3", "1.5", "0.64", "1.85")]
    assert lef["Y"]["rects"] == [("0.9", "0.65", "1.13", "3.15")]

    print("checking supply ports: rails with their stubs")
    vdd = region_of_boxes([(0, 3560, 1920, 4000), (350, 2200, 610, 3560)])
    vss = region_of_boxes([(0, -220, 1920, 220), (350, 220, 610, 1200)])
    assert (region_of(lef["VDD"]["rects"]) ^ vdd).is_empty()
    assert (region_of(lef["VSS"]["rects"]) ^ vss).is_empty()
    assert sum(region_of([rect]).area() for rect in lef["VDD"]["rects"]) == vdd.area()

    print("checking OBS: the unlabelled L shape only")
    obstruction = region_of_boxes([(1400, 1400, 1800, 1650), (1400, 1650, 1600, 2300)])
    assert len(lef["#OBS"]["rects"]) == 2
    assert (region_of(lef["#OBS"]["rects"]) ^ obstruction).is_empty()

    print("checking antenna areas against hand figures")
    gate_nm2 = strip_over(GATE_STRIP, N_ACTIVE) + strip_over(GATE_STRIP, P_ACTIVE)
    drain_nm2 = box_area((GATE_STRIP[2], N_ACTIVE[1], N_ACTIVE[2], N_ACTIVE[3])) \
        + box_area((GATE_STRIP[2], P_ACTIVE[1], P_ACTIVE[2], P_ACTIVE[3]))
    assert gate_nm2 == 234000 and drain_nm2 == 666000
    print(f"  A gate {gate_nm2 / 1e6:.4f} um2, Y diffusion {drain_nm2 / 1e6:.4f} um2")
    assert "ANTENNAGATEAREA 0.2340 LAYER Metal1 ;" in text
    assert "ANTENNADIFFAREA 0.6660 LAYER Metal1 ;" in text
    assert lef["A"]["diff"] is None and lef["Y"]["gate"] is None
    assert "ANTENNAMODEL OXIDE1 ;" in text


def test_upper_metal_obstruction(tmp_path):
    print("checking that Metal2 and Via1 drawn in a cell come out as OBS on their own layers")
    shapes = synthetic_shapes()
    shapes["Metal2"] = [(860, 1000, 1060, 2000), (1000, 1900, 1500, 2100)]
    shapes["Via1"] = [(865, 1805, 1055, 1995)]
    text = write_lef(write_gds(tmp_path / f"{CELL}.gds", shapes), CELL, PINS, TEMPLATE, tmp_path / f"{CELL}.lef")
    obstruction = re.search(r"^  OBS\n(.*?)^  END$", text, re.S | re.M).group(1)
    metal2 = metal1_rects(obstruction, "Metal2")
    print(f"  Metal2 {metal2}, Via1 {metal1_rects(obstruction, 'Via1')}")
    assert (region_of(metal2) ^ region_of_boxes(shapes["Metal2"])).is_empty()
    assert metal1_rects(obstruction, "Via1") == [("0.865", "1.805", "1.055", "1.995")]
    assert len(metal1_rects(obstruction)) == 2
    for pin in PINS:
        block = re.search(rf"PIN {pin}\n(.*?)END {pin}", text, re.S).group(1)
        assert "Metal2" not in block and "Via1" not in block


def test_hierarchy_flattened(tmp_path):
    print("checking that shapes in a placed subcell count like flat ones")
    shapes = synthetic_shapes()
    flat = write_lef(write_gds(tmp_path / "flat.gds", shapes), CELL, PINS, TEMPLATE, tmp_path / "flat.lef")

    layout = db.Layout()
    layout.read(str(tmp_path / "flat.gds"))
    top = layout.cell(CELL)
    child = layout.create_cell("lc_abstract_child")
    moved = db.Trans(db.Vector(-100, -50))
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            child.shapes(index).insert(shape, moved)
        top.shapes(index).clear()
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(100, 50))))
    layout.write(str(tmp_path / "deep.gds"))

    deep = write_lef(tmp_path / "deep.gds", CELL, PINS, TEMPLATE, tmp_path / "deep.lef")
    assert deep == flat


def test_command_line(tmp_path):
    print("checking the command line with an empty HOME")
    gds = write_gds(tmp_path / f"{CELL}.gds", synthetic_shapes())
    out = tmp_path / "lef" / f"{CELL}.lef"
    environment = dict(os.environ, HOME=str(tmp_path / "home"), PYTHONPATH=str(ROOT))
    (tmp_path / "home").mkdir()
    command = [sys.executable, "-m", "lean_clock.abstract", str(gds), CELL,
               "--template", str(CASES / "abstract_template.json"),
               "--cells", str(CASES / "abstract_cells.toml"), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=tmp_path)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert out.read_text() == write_lef(gds, CELL, PINS, TEMPLATE, tmp_path / "api.lef")

    print("checking the command line fails cleanly on a cell missing from cells.toml")
    command[4] = "lc_absent"
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=tmp_path)
    print(result.stderr)
    assert result.returncode == 1
    assert "abstract_cells.toml" in result.stderr and "lc_absent" in result.stderr


def test_read_pins():
    print("checking pin directions read from cells.toml")
    assert read_pins(CASES / "abstract_cells.toml", CELL) == PINS


# kit comparison

def kit_gds(tmp_path):
    source = db.Layout()
    source.read(str(KIT / "gds" / "sg13g2_stdcell.gds"))
    layout = db.Layout()
    layout.dbu = source.dbu
    for name in KIT_CELLS:
        layout.create_cell(name).copy_tree(source.cell(name))
    path = tmp_path / "kit.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_kit_antenna(tmp_path, cell):
    print(f"checking {cell} against the kit LEF within {TOLERANCE:.0%}")
    kit = parse_lef((KIT / "lef" / "sg13g2_stdcell.lef").read_text())[cell]
    pins = {name: entry["kind"] for name, entry in kit.items() if not name.startswith("#")}
    ours = parse_lef(write_lef(kit_gds(tmp_path), cell, pins, TEMPLATE, tmp_path / f"{cell}.lef"))[cell]

    compared = 0
    for name in pins:
        for key in ("gate", "diff"):
            expected, found = kit[name][key], ours[name][key]
            if expected is None and found is None:
                continue
            print(f"  {name} {key}: kit {expected} ours {found}")
            assert expected is not None and found is not None, (name, key)
            assert abs(found - expected) <= TOLERANCE * expected, (name, key)
            compared += 1
    assert compared >= 2

    print(f"checking {cell} port and OBS Metal1 against the kit LEF")
    for name in list(pins) + ["#OBS"]:
        assert (region_of(kit[name]["rects"]) ^ region_of(ours[name]["rects"])).is_empty(), name


# failure cases

def without(key, index):
    def change(shapes):
        del shapes[key][index]
    return change


def add(key, item):
    def change(shapes):
        shapes[key].append(item)
    return change


def swap(key, items):
    def change(shapes):
        shapes[key] = items
    return change


FAULTS = {
    "missing prBoundary": (without("prBoundary", 0), PINS, "no prBoundary"),
    "pin without label": (without("texts", 0), PINS, "pin A has no label"),
    "label without metal": (add("texts", ("Y", 1300, 500)), PINS, "'Y' at (1.3, 0.5) has no Metal1"),
    "label naming no pin": (add("texts", ("Z", 1500, 1500)), PINS, "'Z' at (1.5, 1.5) names no pin"),
    "two pins on one shape": (add("texts", ("B", 400, 1600)), dict(PINS, B="input"), "pins A and B"),
    "non-Manhattan metal": (add("Metal1", db.Polygon([db.Point(1700, 2600), db.Point(1850, 2750),
                                                      db.Point(1850, 2600)])),
                            PINS, "not Manhattan"),
    "metal off the grid": (add("Metal1", (1703, 3000, 1850, 3300)), PINS, "1.703 um is off"),
    "outline off the site grid": (swap("prBoundary", [(0, 0, 1900, 3780)]), PINS, "width 1.9 um"),
    "unknown direction": (None, dict(PINS, A="sideways"), "'sideways'"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_layout_faults(tmp_path, fault):
    change, pins, message = FAULTS[fault]
    print(f"checking that {fault} raises FlowError naming '{message}'")
    shapes = copy.deepcopy(synthetic_shapes())
    if change:
        change(shapes)
    gds = write_gds(tmp_path / "fault.gds", shapes)
    with pytest.raises(FlowError) as caught:
        write_lef(gds, CELL, pins, TEMPLATE, tmp_path / "fault.lef")
    print(f"  {caught.value}")
    assert message in str(caught.value)
    assert str(gds) in str(caught.value)
    assert not (tmp_path / "fault.lef").exists()


def test_missing_file_and_cell(tmp_path):
    print("checking that a missing GDS raises FlowError naming it")
    absent = tmp_path / "absent.gds"
    with pytest.raises(FlowError, match="absent.gds"):
        write_lef(absent, CELL, PINS, TEMPLATE, tmp_path / "out.lef")

    print("checking that a missing cell raises FlowError naming it")
    gds = write_gds(tmp_path / "cell.gds", synthetic_shapes())
    with pytest.raises(FlowError, match="lc_absent") as caught:
        write_lef(gds, "lc_absent", PINS, TEMPLATE, tmp_path / "out.lef")
    assert str(gds) in str(caught.value)


@pytest.mark.parametrize("path", [("layers", "GatPoly"), ("layers", "Metal1.text"), ("site", "name"), ("layers",)])
def test_template_faults(tmp_path, path):
    print(f"checking that a template without {'.'.join(path)} raises FlowError naming it")
    template = copy.deepcopy(TEMPLATE)
    entry = template
    for key in path[:-1]:
        entry = entry[key]
    del entry[path[-1]]
    gds = write_gds(tmp_path / "cell.gds", synthetic_shapes())
    with pytest.raises(FlowError, match=re.escape(".".join(path) if len(path) > 1 else "'layers'")):
        write_lef(gds, CELL, PINS, template, tmp_path / "out.lef")
