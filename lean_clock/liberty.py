"""Liberty from the characterisation results."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from lean_clock import BUILD, FlowError
from lean_clock.cells import pin_pairs, read_cells
from lean_clock.characterise import CHAR, CONSTRAINT_POINTS, FAST_INDEX, kit_axes, read_corners, read_result
from lean_clock.template import kit_root

GENERATOR = "python -m lean_clock.liberty"
OUT = BUILD / "lib"
LEF = BUILD / "lef"

# units of the kit's Liberty
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12
DIGITS = 6


def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"liberty: {value!r} is not a number")
    return f"{value:.{DIGITS}g}"


def row(values, scale):
    return ", ".join(number(checked(value) / scale) for value in values)


def checked(value):
    """value itself, once it is known to be a finite number."""
    number(value)
    return value


def table(name, template, index, values, scale, indent):
    """A table group; index is [(axis values, their scale)], values a list of rows or one row."""
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{"]
    for at, (axis, axis_scale) in enumerate(index, start=1):
        lines.append(f'{pad}  index_{at} ("{row(axis, axis_scale)}");')
    rows = values if isinstance(values[0], list) else [values]
    shape = [len(axis) for axis, _ in index]
    if (len(shape) == 2 and len(rows) != shape[0]) or any(len(line) != shape[-1] for line in rows):
        raise FlowError(f"liberty: {name} has {len(rows)} rows of {[len(line) for line in rows]} entries "
                        f"on an index of {' by '.join(map(str, shape))}")
    body = ", \\\n".join(f'{pad}    "{row(line, scale)}"' for line in rows)
    lines += [f"{pad}  values ( \\", body + " \\", f"{pad}  );", f"{pad}}}"]
    return lines


def cell_area(cell, lef_dir=LEF):
    path = Path(lef_dir) / f"{cell}.lef"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: LEF not found; the area comes from its SIZE") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise FlowError(f"{path}: no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def when(levels):
    return " & ".join(pin if level else f"!{pin}" for pin, level in levels.items())


class CellResults:
    """The results of every job of one cell at one corner."""

    def __init__(self, cell, corner, char=CHAR):
        self.cell, self.corner = cell, corner
        folder = Path(char) / cell / corner
        self.delay = values(folder / "delay", "points")
        self.setup = values(folder / "setup", "table")
        self.hold = values(folder / "window", "table")
        self.pulse = values(folder / "pulse", "table")
        self.power = values(folder / "power")
        self.axis = read_axis(Path(char) / cell)

    def delay_table(self, key):
        return [[point[key] for point in line] for line in self.delay]


def values(folder, key=None):
    """The values of one job's result, or the part of them under key."""
    found = read_result(folder).get("values")
    if not isinstance(found, dict) or (key and key not in found):
        raise FlowError(f"{Path(folder) / 'result.json'}: no {key or 'values'}")
    return found[key] if key else found


def read_axis(folder):
    path = Path(folder) / "axis.json"
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: no clock axis; run python -m lean_clock.characterise") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(found, dict) or "clock_slews" not in found or "max_transition" not in found:
        raise FlowError(f"{path}: no clock_slews or max_transition")
    return found


def capacitance(rise, fall, rise_range=None):
    """Pin capacitance lines from the charges of each edge, in F."""
    rise_range = rise_range or rise
    return [f"      capacitance : {number((sum(rise) + sum(fall)) / (len(rise) + len(fall)) / PF)};",
            f"      rise_capacitance : {number(sum(rise) / len(rise) / PF)};",
            f"      rise_capacitance_range ({number(min(rise_range) / PF)}, {number(max(rise_range) / PF)});",
            f"      fall_capacitance : {number(sum(fall) / len(fall) / PF)};",
            f"      fall_capacitance_range ({number(min(fall) / PF)}, {number(max(fall) / PF)});"]


def edge_charges(runs, vdd):
    """(rise, fall) charge over VDD of an input's edges at the fastest slew, the others held at 0 and at 1, in F."""
    first = runs[FAST_INDEX]
    return tuple([abs(first[f"{edge}_{level}"][0]) / vdd for level in (0, 1)] for edge in ("rise", "fall"))


def data_charges(alone, pin, vdd):
    """(rise, fall) charge over VDD of a data pin's edges, moved alone with CLK and Q at 0 and at 1, in F."""
    if pin not in alone:
        raise FlowError(f"power: no run of {pin} moved alone")
    runs = [alone[pin][f"stored_{stored}"] for stored in (0, 1)]
    return tuple([abs(run[f"{edge}_{level}"][0]) / vdd for run in runs for level in (0, 1)] for edge in ("rise", "fall"))


def passive_power(levels, slews, runs, level):
    """An internal_power group of an input with no output change, over the input's slews."""
    lines = ["      internal_power () {", f'        when : "{when(levels)}";']
    for edge in ("rise", "fall"):
        lines += table(f"{edge}_power", "passive_energy_template_7", [(slews, NS)],
                       [point[f"{edge}_{level}"][1] for point in runs], PJ, 8)
    return lines + ["      }"]


def leakage(found):
    """The standing power of a state: its DC power where it settles, else the end of its transient.

    A node still discharging into VDD at the end of the hold can make the
    transient read below zero; such a state is taken as drawing nothing.
    """
    if found.get("dc") is not None:
        return found["dc"]
    return max(checked(found.get("transient")), 0.0)


def cell_group(name, cell, results, vdd, slews, loads):
    """The Liberty cell group of one cell."""
    pairs = pin_pairs(cell["pins"])
    data_pins = [data for data, _ in pairs]
    clock_slews = results.axis["clock_slews"]
    constraint_clock = [clock_slews[at] for at in CONSTRAINT_POINTS]
    constraint_data = [slews[at] for at in CONSTRAINT_POINTS]
    power = results.power
    lines = [f"  cell ({name}) {{", f"    area : {number(cell_area(name))};"]

    # leakage of each state, DC where the state settles
    states = {state: leakage(found) for state, found in power["leakage"].items()}
    lines.append(f"    cell_leakage_power : {number(sum(states.values()) / len(states) / PW)};")
    for state, value in states.items():
        lines += ["    leakage_power () {", f"      value : {number(value / PW)};",
                  f'      when : "{state}";', "    }"]

    # storage
    for data, output in pairs:
        suffix = output[1:]
        lines += [f"    ff (IQ{suffix}, IQN{suffix}) {{", '      clocked_on : "CLK";',
                  f'      next_state : "{data}";', "    }"]

    # clock pin
    clock = power["clock"]
    rise, fall = edge_charges(clock, vdd)
    every_rise = rise + [abs(clock[FAST_INDEX]["rise_capture"][0]) / vdd]
    lines += ["    pin (CLK) {", "      clock : true;", "      direction : input;"]
    lines += capacitance(rise, fall, every_rise)
    lines.append(f"      max_transition : {number((results.axis['max_transition'] or slews[-1]) / NS)};")
    lines += ["      timing () {", '        related_pin : "CLK";', "        timing_type : min_pulse_width;"]
    lines += table("rise_constraint", "mpw_template_3", [(constraint_clock, NS)], results.pulse["high"], NS, 8)
    lines += table("fall_constraint", "mpw_template_3", [(constraint_clock, NS)], results.pulse["low"], NS, 8)
    lines.append("      }")
    for level in (0, 1):
        quiet = {pin: level for pin in data_pins} | {output: level for _, output in pairs}
        lines += passive_power(quiet, clock_slews, clock, level)
    lines.append("    }")

    # data pins: the capacitance of each moved alone, with CLK and Q at 0 and at 1; the energy of all moved
    # together, shared among the bits
    data_runs = power["data"]
    for data in data_pins:
        rise, fall = data_charges(power["data_alone"], data, vdd)
        lines += [f"    pin ({data}) {{", "      direction : input;", '      nextstate_type : "data";']
        lines += capacitance(rise, fall)
        lines.append(f"      max_transition : {number(slews[-1] / NS)};")
        for kind, found in (("setup_rising", results.setup), ("hold_rising", results.hold)):
            lines += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind};"]
            for sense in ("rise", "fall"):
                lines += table(f"{sense}_constraint", "constraint_template_3x3",
                               [(constraint_data, NS), (constraint_clock, NS)], found[sense], NS, 8)
            lines.append("      }")
        for level in (0, 1):
            lines += passive_power({"CLK": level}, slews, data_runs, level)
        lines.append("    }")

    # outputs
    for data, output in pairs:
        suffix = output[1:]
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "IQ{suffix}";',
                  f"      min_capacitance : {number(loads[0] / PF)};", f"      max_capacitance : {number(loads[-1] / PF)};",
                  "      timing () {", '        related_pin : "CLK";', "        timing_sense : non_unate;",
                  "        timing_type : rising_edge;"]
        index = [(clock_slews, NS), (loads, PF)]
        for name, key in (("cell_rise", "rise_delay"), ("rise_transition", "rise_slew"),
                          ("cell_fall", "fall_delay"), ("fall_transition", "fall_slew")):
            lines += table(name, "delay_template_7x7", index, results.delay_table(f"{output}_{key}"), NS, 8)
        lines += ["      }", "      internal_power () {", '        related_pin : "CLK";']
        lines += table("rise_power", "energy_template_7x7", index, results.delay_table("rise_energy"), PJ, 8)
        lines += table("fall_power", "energy_template_7x7", index, results.delay_table("fall_energy"), PJ, 8)
        lines += ["      }", "    }"]
    lines.append("  }")
    return lines


def library_name(corner):
    return f"lean_clock_{corner}"


def write_library(corner, names=None, out=OUT, kit=None, char=CHAR):
    """Write out/lean_clock_CORNER.lib from the results of every named cell."""
    cells = read_cells()
    names = names or list(cells)
    corners = {found.name: found for found in read_corners()}
    if corner not in corners:
        raise FlowError(f"liberty: no corner {corner} in the specification")
    found = corners[corner]
    slews, loads = kit_axes(kit or kit_root())
    conditions = f"{found.process}_{found.vdd:.2f}V_{found.temp:g}C".replace(".", "p")
    delay_index = [(slews, NS), (loads, PF)]
    constraint_index = [([slews[at] for at in CONSTRAINT_POINTS], NS)] * 2
    lines = [f"/* Generated by {GENERATOR} {corner} from the characterisation results in build/char. */",
             f"library ({library_name(corner)}) {{",
             '  comment : "lean-clock flip-flops for IHP SG13G2, characterised on the netlists of signoff extract";',
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;", "  default_inout_pin_cap : 0;",
             "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
             f"  default_max_transition : {number(slews[-1] / NS)};",
             "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
             "  nom_process : 1;", f"  nom_temperature : {number(found.temp)};", f"  nom_voltage : {number(found.vdd)};",
             f"  operating_conditions ({conditions}) {{", "    process : 1;",
             f"    temperature : {number(found.temp)};", f"    voltage : {number(found.vdd)};", "  }",
             f"  default_operating_conditions : {conditions};"]
    lines += template_group("lu_table_template", "delay_template_7x7",
                            ["input_net_transition", "total_output_net_capacitance"], delay_index)
    lines += template_group("lu_table_template", "constraint_template_3x3",
                            ["constrained_pin_transition", "related_pin_transition"], constraint_index)
    lines += template_group("lu_table_template", "mpw_template_3", ["constrained_pin_transition"], constraint_index[:1])
    lines += template_group("power_lut_template", "energy_template_7x7",
                            ["input_transition_time", "total_output_net_capacitance"], delay_index)
    lines += template_group("power_lut_template", "passive_energy_template_7", ["input_transition_time"],
                            delay_index[:1])
    for name in names:
        results = CellResults(name, corner, char)
        lines += cell_group(name, cells[name], results, found.vdd, slews, loads)
    lines.append("}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{library_name(corner)}.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def template_group(kind, name, variables, index):
    lines = [f"  {kind} ({name}) {{"]
    lines += [f"    variable_{at} : {variable};" for at, variable in enumerate(variables, start=1)]
    lines += [f'    index_{at} ("{row(axis, scale)}");' for at, (axis, scale) in enumerate(index, start=1)]
    return lines + ["  }"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("corners", nargs="*")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        for corner in args.corners or [found.name for found in read_corners()]:
            path = write_library(corner, out=args.out)
            print(f"liberty: wrote {path}")
    except FlowError as error:
        print(f"liberty: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
