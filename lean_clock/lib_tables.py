"""Liberty tables read by the benches."""

import math

from lean_clock.bench import BenchError

AXES = ("constrained_pin_transition", "related_pin_transition")
WIDTH_AXES = ("constrained_pin_transition",)
POINTS = 3
# Liberty names a hold by the edge of D: a rising D takes a stored 0 away, a falling D a stored 1
TABLES = {0: "rise_constraint", 1: "fall_constraint"}


def number(text, where):
    try:
        value = float(str(text).strip('"'))
    except ValueError:
        raise BenchError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{text}' is not a number")
    return value


def one_attribute(group, name, where):
    found = group.get_attributes(name)
    if len(found) > 1:
        raise BenchError(f"{where}: {len(found)} {name} attributes, expected one")
    return found[0] if found else None


def array(group, name, where):
    try:
        return group.get_array(name)
    except (ValueError, TypeError, AttributeError) as error:
        raise BenchError(f"{where}: {name} cannot be read: {error}") from None


def axis(table, template, name, where):
    """An index of a table, its own or else its template's, in ns."""
    owner = table if table.get_attributes(name) else template
    if not owner.get_attributes(name):
        raise BenchError(f"{where}: no {name}")
    values = array(owner, name, where).reshape(-1)
    if values.size != POINTS or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{where}: {name} holds {values.size} readable points, expected {POINTS}")
    if list(values) != sorted(values) or len(set(values)) != POINTS:
        raise BenchError(f"{where}: {name} does not rise")
    return [float(value) for value in values]


def one_table(library, arc, name, axes, where):
    """(the table, its template) of one table of an arc whose template has these variables."""
    tables = arc.get_groups(name)
    if len(tables) != 1:
        raise BenchError(f"{where}: {len(tables)} tables, expected one")
    table = tables[0]
    template_name = str(table.args[0]) if table.args else ""
    templates = [group for group in library.get_groups("lu_table_template") if str(group.args[0]) == template_name]
    if len(templates) != 1:
        raise BenchError(f"{where}: {len(templates)} lu_table_template {template_name or '(unnamed)'}, expected one")
    template = templates[0]
    variables = tuple(str(template.get(f"variable_{at}")).strip('"') for at in range(1, len(axes) + 1))
    if variables != axes:
        raise BenchError(f"{where}: template {template_name} has variables {', '.join(variables)}, expected "
                         f"{', '.join(axes)}")
    return table, template


def finite_values(table, shape, where):
    if not table.get_attributes("values"):
        raise BenchError(f"{where}: no values")
    values = array(table, "values", where)
    if values.shape != shape:
        raise BenchError(f"{where}: values are {' x '.join(map(str, values.shape))}, expected "
                         f"{' x '.join(map(str, shape))}")
    if not all(math.isfinite(value) for value in values.reshape(-1)):
        raise BenchError(f"{where}: values hold an entry that is not a number")
    return values


def constraint_table(library, arc, name, where):
    """(data slews, clock slews, limits by data slew and clock slew) of one table of a setup or hold arc, in ns."""
    where = f"{where} {name}"
    table, template = one_table(library, arc, name, AXES, where)
    data_slews = axis(table, template, "index_1", where)
    clock_slews = axis(table, template, "index_2", where)
    return data_slews, clock_slews, finite_values(table, (POINTS, POINTS), where).tolist()


def hold_table(library, arc, value, where):
    """(data slews, clock slews, limits by data slew and clock slew) of the hold of one stored value, in ns."""
    return constraint_table(library, arc, TABLES[value], f"{where} hold_rising")


def width_table(library, arc, name, where):
    """(clock slews, widths) of one table of a min_pulse_width arc, in ns."""
    where = f"{where} {name}"
    table, template = one_table(library, arc, name, WIDTH_AXES, where)
    slews = axis(table, template, "index_1", where)
    return slews, finite_values(table, (1, POINTS), where).reshape(-1).tolist()


def max_transition(library, clock, where):
    """CLK's own max_transition, else the library's default, in ns."""
    own = one_attribute(clock, "max_transition", f"{where} CLK")
    if own is not None:
        return number(own, f"{where} CLK max_transition")
    default = one_attribute(library, "default_max_transition", where)
    if default is None:
        raise BenchError(f"{where} CLK: no max_transition and no default_max_transition")
    return number(default, f"{where} default_max_transition")


def cell_groups(lib, cell):
    """(library, {pin: group}, where) of one cell of a Liberty whose time unit is 1 ns and which has a CLK pin."""
    from lean_clock.verilog import read_library

    library = read_library(lib)
    cells = [group for group in library.get_groups("cell") if str(group.args[0]) == cell]
    if len(cells) != 1:
        raise BenchError(f"{lib}: {len(cells)} cells {cell}, expected one")
    where = f"{lib}: {cell}"
    unit = str(one_attribute(library, "time_unit", where)).strip('"')
    if unit != "1ns":
        raise BenchError(f"{where}: the library's time_unit is {unit}, expected 1ns")
    groups = {str(group.args[0]): group for group in cells[0].get_groups("pin")}
    if "CLK" not in groups:
        raise BenchError(f"{where}: no pin CLK")
    return library, groups, where


def capacitance_pins(lib, cell):
    """{pin: group} of one cell of a Liberty whose capacitive_load_unit is 1 pF."""
    from lean_clock.verilog import read_library

    library = read_library(lib)
    unit = library["capacitive_load_unit"]
    if [str(value) for value in unit] != ["1", "pf"]:
        raise BenchError(f"{lib}: capacitive_load_unit is {unit}, expected (1,pf)")
    cells = {str(group.args[0]): group for group in library.get_groups("cell")}
    if cell not in cells:
        raise BenchError(f"{lib}: no cell {cell}")
    return {str(group.args[0]): group for group in cells[cell].get_groups("pin")}
