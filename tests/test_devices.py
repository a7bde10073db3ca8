"""Device generator tests."""

import klayout.db as kdb
import pytest

from lean_clock import FlowError
from lean_clock.cells import Device, read_sizing
from lean_clock.devices import build_all, check_device
from lean_clock.template import kit_root
from lean_clock.template import SOURCES, read_layers

CELL = "lc_dfxtp_tspc_1"
LAYERS = read_layers(kit_root() / SOURCES["layer_properties"])


@pytest.fixture(scope="module")
def layers():
    return read_layers(kit_root() / SOURCES["layer_properties"])


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    out = tmp_path_factory.mktemp("devices")
    print(f"building the devices of {CELL} in {out}")
    return build_all(read_sizing(), LAYERS, out, {CELL})


def test_missing_generator_names_it_and_the_kit(tmp_path):
    device = Device("lc_case", "MN1", "sg13_lv_nokit", 0.42, 0.13, 1, "top")
    print("checking that a device type without a kit generator stops the build")
    with pytest.raises(FlowError) as caught:
        build_all({("lc_case", "MN1"): device}, LAYERS, tmp_path)
    print(f"  error: {caught.value}")
    assert "sg13g2::sg13_lv_nokit_draw" in str(caught.value)
    assert str(kit_root()) in str(caught.value)
    assert not (tmp_path / f"{device.key}.gds").exists()


def test_devices_hold_no_text_via1_or_metal2(devices, layers):
    forbidden = {tuple(layers[name]): name for name in ("Via1", "Metal2")}
    assert len(devices) == len({row.key for row in read_sizing().values() if row.cell == CELL})
    for gds in devices:
        print(f"checking {gds.name} for text, Via1 and Metal2")
        layout = kdb.Layout()
        layout.read(str(gds))
        for cell in layout.each_cell():
            for index in layout.layer_indexes():
                info = layout.get_info(index)
                shapes = cell.shapes(index)
                texts = [shape.text_string for shape in shapes.each() if shape.is_text()]
                assert not texts, f"{gds.name}: text {texts} on {info}"
                assert shapes.is_empty() or (info.layer, info.datatype) not in forbidden, \
                    f"{gds.name}: {forbidden.get((info.layer, info.datatype))} shapes on {info}"
        check_device(gds, LAYERS)


def test_check_device_refuses_a_label(tmp_path, layers):
    gds = tmp_path / "labelled.gds"
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("labelled")
    cell.shapes(layout.layer(*layers["Activ"])).insert(kdb.Box(0, 0, 740, 420))
    cell.shapes(layout.layer(*layers["Metal1.text"])).insert(kdb.Text("D", 100, 200))
    layout.write(str(gds))
    print("checking that check_device refuses a device with a D label on Metal1.text")
    with pytest.raises(FlowError, match=r"text 'D'") as caught:
        check_device(gds, LAYERS)
    print(f"  error: {caught.value}")
