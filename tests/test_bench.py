"""Corner and header handling of the own benches."""

import pytest

from lean_clock.bench import BenchError, command, corner_name, from_signoff, header_at, moved, run

HEADER = """* ss
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_typ
.option seed=1
.temp 125
.param vdd=1.08"""


def test_header_moves_section_supply_and_temperature():
    print("moving a signoff header from ss to ff at 1.32 V and 125 C")
    moved_header = header_at(HEADER, "ff", 1.32, 125).splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_ff" in moved_header
    assert ".lib /kit/models/cornerMOShv.lib mos_ff" in moved_header
    assert ".lib /kit/models/cornerRES.lib res_typ" in moved_header
    assert ".temp 125" in moved_header and ".param vdd=1.32" in moved_header
    assert ".temp 125" in header_at(HEADER, "ss", 1.08, 125)


@pytest.mark.parametrize("change", [
    lambda text: text + "\n.temp 25",
    lambda text: text.replace(".temp 125\n", ""),
    lambda text: text.replace(".lib /kit/models/cornerMOSlv.lib mos_ss\n", ""),
    lambda text: text + "\n.param vdd=1.2",
])
def test_header_with_missing_or_repeated_lines_fails(change):
    print("checking that a header with a missing or a second MOS section, temperature or supply fails")
    with pytest.raises(BenchError, match="expected one of each"):
        header_at(change(HEADER), "ff", 1.32, 125)


def test_corner_names():
    assert corner_name("ff", 1.32, 125) == "ff_1p32v_125c"
    assert corner_name("ss", 1.08, -40) == "ss_1p08v_m40c"


def signoff_env(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER + "\n")
    netlist.write_text("* none\n")
    return {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "125",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}


def test_setting_from_signoff(tmp_path):
    setting = from_signoff(signoff_env(tmp_path))
    assert setting.corner.vdd == 1.08 and setting.corner.temp == 125 and setting.folder.is_dir()
    hot = moved(setting, "ff", 1.32, 125)
    assert hot.corner.name == "ff_1p32v_125c" and "mos_ff" in hot.header and hot.netlist == setting.netlist


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDD", "", r"\$SIGNOFF_VDD is not set"),
    ("SIGNOFF_VDD", "1.08V", "cannot read"),
    ("SIGNOFF_TEMP", "hot", "cannot read"),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice", "does not exist"),
    ("SIGNOFF_HEADER", "/nonexistent/header.spice", "does not exist"),
])
def test_missing_or_garbled_signoff_setting_fails(tmp_path, name, value, message):
    env = signoff_env(tmp_path) | {name: value}
    print(f"checking that {name}='{value}' fails")
    with pytest.raises(BenchError, match=message):
        from_signoff(env)


def test_cells_of_the_netlist(tmp_path, monkeypatch):
    env = signoff_env(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt lc_dfxtp_ms_1 CLK D Q VDD VSS\n.ends\n"
                                          ".subckt lc_dfxtp_tspc_1 CLK D Q VDD VSS\n.ends\n")
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    assert command([], "test")[1] == ["lc_dfxtp_tspc_1", "lc_dfxtp_ms_1"]
    assert command([], "test", "static")[1] == ["lc_dfxtp_ms_1"]
    setting, cells, lib = command(["lc_dfxtp_tspc_1"], "test", "dynamic", lib="of the limits")
    assert cells == ["lc_dfxtp_tspc_1"] and lib.name == "lean_clock_ss.lib"
    (tmp_path / "cells.spice").write_text(".subckt lc_dfxtp_ms_1 CLK D Q VDD VSS\n.ends\n")
    print("checking that a netlist with no dynamic cell fails")
    with pytest.raises(BenchError, match="holds no dynamic cell"):
        command([], "test", "dynamic")


def test_failure_is_the_exit_code(capsys):
    def fails():
        raise BenchError("no figure")
    assert run("probe", fails) == 1 and "probe: FAILED no figure" in capsys.readouterr().err
    assert run("probe", lambda: None) == 0
