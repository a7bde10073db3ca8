"""Corner, cells and decks of the project's own benches."""

import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from lean_clock import ROOT, FlowError
from lean_clock.cells import pin_pairs, read_cells, subckt_ports
from lean_clock.characterise import Corner, Rig, corner_name
from lean_clock.template import kit_root

LIBS = ROOT / "lib"

# where leakage is highest: ff models at the kit's highest supply and temperature
HOT = ("ff", 1.32, 125)

MOS_LIB = re.compile(r"^(\.lib\s+\S*cornerMOS(lv|hv)\.lib\s+)mos_(tt|ss|ff|sf|fs)(_mismatch)?\s*$", re.I)
TEMP_LINE = re.compile(r"^\.temp\s", re.I)
VDD_PARAM = re.compile(r"^\.param\s+vdd\s*=", re.I)


class BenchError(FlowError):
    """A bench cannot give a figure that can be trusted."""


@dataclass(frozen=True)
class Setting:
    corner: Corner
    header: str
    netlist: Path
    folder: Path

    @property
    def words(self):
        return f"{self.corner.process} {self.corner.vdd:.2f} V {self.corner.temp:g} C"


def required(env, name):
    value = env.get(name)
    if not value:
        raise BenchError(f"${name} is not set; signoff runs this bench")
    return value


def from_signoff(env=None):
    """The corner, header, netlist and folder that signoff gives a command bench."""
    env = os.environ if env is None else env
    try:
        corner = Corner(required(env, "SIGNOFF_CORNER"), required(env, "SIGNOFF_PROCESS"),
                        float(required(env, "SIGNOFF_VDD")), float(required(env, "SIGNOFF_TEMP")))
    except ValueError:
        raise BenchError(f"cannot read $SIGNOFF_VDD '{env.get('SIGNOFF_VDD')}' or $SIGNOFF_TEMP "
                         f"'{env.get('SIGNOFF_TEMP')}'") from None
    header, netlist = Path(required(env, "SIGNOFF_HEADER")), Path(required(env, "SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    folder = Path(required(env, "SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return Setting(corner, header_at(header.read_text(), corner.process, corner.vdd, corner.temp), netlist, folder)


def header_at(header, process, vdd, temp):
    """A signoff header moved to another MOS section, supply and temperature; the rest stays."""
    lines, sections, temps, supplies = [], 0, 0, 0
    for line in header.splitlines():
        word = line.strip()
        match = MOS_LIB.match(word)
        if match:
            sections += match.group(2).lower() == "lv"
            line = f"{match.group(1)}mos_{process}{match.group(4) or ''}"
        elif TEMP_LINE.match(word):
            temps += 1
            line = f".temp {temp:g}"
        elif VDD_PARAM.match(word):
            supplies += 1
            line = f".param vdd={vdd:g}"
        lines.append(line)
    if (sections, temps, supplies) != (1, 1, 1):
        raise BenchError(f"the header selects {sections} cornerMOSlv sections, {temps} temperatures and "
                         f"{supplies} supplies; expected one of each")
    return "\n".join(lines)


def moved(setting, process, vdd, temp):
    """The same cells and folder at another process, supply and temperature."""
    corner = Corner(corner_name(process, vdd, temp), process, vdd, temp)
    return Setting(corner, header_at(setting.header, process, vdd, temp), setting.netlist, setting.folder)


def cell_pins(cell):
    cells = read_cells()
    if cell not in cells:
        raise BenchError(f"cells/cells.toml has no cell {cell}")
    return cells[cell]["pins"]


def signoff_cells(setting, storage=None):
    """The library cells in the bench's netlist, of one kind of storage or of any; none fails."""
    text = setting.netlist.read_text().lower()
    found = [name for name, cell in read_cells().items()
             if (storage is None or cell.get("storage") == storage) and f".subckt {name.lower()} " in text]
    if not found:
        raise BenchError(f"{setting.netlist} holds no {storage + ' ' if storage else ''}cell of cells/cells.toml")
    return found


def rig_spec(setting, cell, group, pins):
    ports = subckt_ports(setting.netlist, cell)
    if sorted(ports) != sorted(pins):
        raise BenchError(f"{cell}: netlist ports {' '.join(ports)} differ from its pins {' '.join(pins)}")
    pairs = pin_pairs(pins)
    return {"cell": cell, "corner": asdict(setting.corner), "group": group, "kit": str(kit_root()),
            "netlist": str(Path(setting.netlist).resolve()), "ports": ports, "header": setting.header,
            "inputs": ["CLK"] + [data for data, _ in pairs], "outputs": [output for _, output in pairs],
            "pairs": pairs}


def open_rig(setting, cell, group, pins=None):
    """A Rig on the bench's own folder for this cell, group and corner."""
    spec = rig_spec(setting, cell, group, pins or cell_pins(cell))
    folder = setting.folder / f"{cell}_{setting.corner.name}_{group}"
    folder.mkdir(parents=True, exist_ok=True)
    return Rig(spec, folder)


def pool_map(function, tasks, workers=None):
    """function(*task) for each task, each in a fresh process with one ngspice session, one a core or workers."""
    tasks = list(tasks)
    workers = max(1, min(len(tasks), workers or len(os.sched_getaffinity(0))))
    with ProcessPoolExecutor(max_workers=workers, max_tasks_per_child=1) as pool:
        futures = [pool.submit(function, *task) for task in tasks]
        return [future.result() for future in futures]


def say(bench, text):
    print(f"{bench}: {text}", file=sys.stderr, flush=True)


def worst(found, what="case"):
    """(key, value) of the largest value; a tie goes to the key that sorts first, and no number fails."""
    if not found:
        raise BenchError(f"no {what} to choose from")
    for key, value in found.items():
        if value != value or value in (float("inf"), float("-inf")):
            raise BenchError(f"{key}: {what} {value} is not a number")
    key = min(found, key=lambda key: (-found[key], key))
    return key, found[key]


def figure(name, value):
    """A figure as signoff reads it; a value that is not a finite number is no figure."""
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def command(argv, description, storage=None, lib=None):
    """Read a bench's command line and what signoff gives: (setting, cells, Liberty of the corner or None).

    The cells are those named, or else every library cell of the storage in
    $SIGNOFF_NETLIST; lib says what the Liberty is for, where the bench reads one.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cells", nargs="*", help=f"cells of $SIGNOFF_NETLIST; default every "
                                                 f"{storage + ' ' if storage else ''}library cell in it")
    if lib:
        parser.add_argument("--lib", help=f"Liberty {lib}; default lib/lean_clock_CORNER.lib")
    args = parser.parse_args(argv)
    setting = from_signoff()
    cells = args.cells or signoff_cells(setting, storage)
    liberty = (args.lib or LIBS / f"lean_clock_{setting.corner.name}.lib") if lib else None
    return setting, cells, liberty


def run(bench, body):
    """Exit code of body(); a FlowError is printed as the bench's failure."""
    try:
        body()
    except FlowError as error:
        say(bench, f"FAILED {error}")
        return 1
    return 0
