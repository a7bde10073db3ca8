"""Characterisation against a finer step and an independent deck."""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from lean_clock.characterise import CHAR, EXTRACTED, read_corners
from lean_clock.ngspice import MODELS
from lean_clock.template import kit_root

from conftest import run_batch

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "char"
CELL = "lc_dfxtp_tspc_1"
KIT = kit_root()
STEP_AGREEMENT = 0.5e-12

# One point of each table kind, measured in a process of its own as a job would, at the job's step and at
# 1 ps. A constraint is found again by a fine search around its published value, so that the two steps
# are compared on the threshold itself and not on a bracket's end.
PROBE = '''
import json, sys
from pathlib import Path
from lean_clock import characterise as c

folder, group, work, step = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]), sys.argv[4]
spec = json.loads((folder / group / "job.json").read_text())
if step != "job":
    spec["max_step"] = float(step)
work.mkdir(parents=True, exist_ok=True)
rig = c.Rig(spec, work)
if group == "delay":
    point = c.delay_point(rig, spec["clock_slews"][1], spec["loads"][1], 0.0)
    found = {"delay": point["Q_rise_delay"], "slew": point["Q_rise_slew"]}
else:
    table = json.loads((folder / group / "result.json").read_text())["values"]["table"]
    clock, reference = spec["constraint_clock_slews"][0], {"Q": spec["reference"]["Q_rise"][0]}
    if group == "pulse":
        # the high pulse after a long low phase, as the search has it
        published = table["high"][0]
        judged = c.high_phase(clock, reference["Q"])
        judge = lambda width: c.pulse_score(rig, 1, clock, (judged, width, judged), reference)
    else:
        # the setup of a rising D stores a 1; the hold of a falling D is the latest a stored 1 may leave
        published = table["rise"][0][0] if group == "setup" else table["fall"][0][0]
        judge = c.constraint_judge(rig, group, 1, 0, spec["data_slews"][0])
    found = {group: c.search(judge, published, 10e-12, steps=12)[0]}
print(json.dumps(found))
'''


def probe(step, work):
    folder, found = CHAR / CELL / "tt", {}
    for group in ("delay", "setup", "hold", "pulse"):
        proc = subprocess.run([sys.executable, "-c", PROBE, str(folder), group, str(work / group), step],
                              capture_output=True, text=True, cwd=ROOT)
        assert proc.returncode == 0, proc.stderr
        found |= json.loads(proc.stdout.strip().splitlines()[-1])
    return found


def test_job_and_one_ps_steps_agree(tmp_path):
    print(f"measuring one point of each table kind of {CELL} at tt with each job's step and with 1 ps")
    coarse, fine = probe("job", tmp_path / "job"), probe("1e-12", tmp_path / "fine")
    for kind in coarse:
        print(f"  {kind}: {coarse[kind] * 1e12:.3f} ps at the job's step, {fine[kind] * 1e12:.3f} ps at 1 ps")
    assert coarse.keys() == fine.keys() == {"delay", "slew", "setup", "hold", "pulse"}
    for kind in coarse:
        assert abs(coarse[kind] - fine[kind]) <= STEP_AGREEMENT, kind


def table_entry(lib, cell, name, row, column):
    cells = {str(group.args[0]): group for group in lib.get_groups("cell")}
    pin = next(group for group in cells[cell].get_groups("pin") if str(group.args[0]) == "Q")
    arc = next(group for group in pin.get_groups("timing") if str(group["timing_type"]) == "rising_edge")
    values = arc.get_groups(name)[0].get_array("values")
    index_1 = arc.get_groups(name)[0].get_array("index_1").reshape(-1)
    index_2 = arc.get_groups(name)[0].get_array("index_2").reshape(-1)
    return float(values[row][column]) * 1e-9, float(index_1[row]) * 1e-9, float(index_2[column]) * 1e-12


@pytest.mark.parametrize("corner", [corner.name for corner in read_corners()])
def test_clock_to_q_against_an_independent_deck(corner, tmp_path):
    found = next(entry for entry in read_corners() if entry.name == corner)
    lib = parse_liberty((ROOT / "build" / "lib" / f"lean_clock_{corner}.lib").read_text())
    rise, slew, load = table_entry(lib, CELL, "cell_rise", 1, 1)
    fall, _, _ = table_entry(lib, CELL, "cell_fall", 1, 1)

    # the hand-written deck behind the corner's header
    ramp = slew / 0.6
    stop = 1e-9 + 3 * (2 * ramp + 4e-9) + ramp
    body = (CASES / "clock_to_q.sp").read_text().replace("STOP", f"{stop:.6g}").replace("VHALF", f"{found.vdd / 2:.6g}")
    header = [f"* clock-to-Q of {CELL} at {corner}", f".lib {KIT / MODELS} mos_{found.process}",
              f".temp {found.temp}", f".param vdd={found.vdd} slew={slew:.6g} load={load:.6g}",
              f".include {(EXTRACTED / f'{CELL}.spice').resolve()}"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(header) + "\n" + body)
    proc = run_batch(deck, tmp_path)
    measured = {name: float(value) for name, value in re.findall(r"^(\w+_delay)\s*=\s*(\S+)", proc.stdout, re.M)}
    assert proc.returncode == 0 and set(measured) == {"rise_delay", "fall_delay"}, proc.stdout + proc.stderr

    # tight enough to catch a factor of 2 or rise and fall exchanged
    print(f"  {corner}, slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF: Liberty rise {rise * 1e12:.2f} ps, "
          f"fall {fall * 1e12:.2f} ps; deck rise {measured['rise_delay'] * 1e12:.2f} ps, "
          f"fall {measured['fall_delay'] * 1e12:.2f} ps")
    for table, deck_value in ((rise, measured["rise_delay"]), (fall, measured["fall_delay"])):
        assert abs(table - deck_value) <= max(0.02 * deck_value, 1e-12)
    assert abs(rise - fall) > 0.04 * max(rise, fall)
