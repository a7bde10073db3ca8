"""OpenROAD pin access check."""

import argparse
import json
import os
import re
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lean_clock import BUILD, ROOT, FlowError
from lean_clock.access import count_cell
from lean_clock.cells import CELLS, read_cells
from lean_clock.template import SOURCES, kit_root

SCRIPT = Path(__file__).with_name("openroad_pin_access.py")
TRACKS = ROOT / "block" / "flow" / "make_tracks.tcl"
LEF_DIR = BUILD / "lef"
RUN_DIR = BUILD / "pin_access"
KIT_LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef"

ORIENTATIONS = ("R0", "MX", "MY")
TOP = "lc_pin_access"
SITE = "CoreSite"
LAYERS = "Metal1-Metal3"
VERTICAL = "Metal2"
HORIZONTAL = "Metal1"
TIMEOUT = 120

BUFFER = "sg13g2_buf_1"
TIE = "sg13g2_tielo"
SINK = "sg13g2_antennanp"
SIGNAL_KINDS = ("input", "output")
SUPPLY_KINDS = ("power", "ground")

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
ERROR_LINE = re.compile(r"^\[ERROR.*$", re.M)


@dataclass
class Access:
    orientation: str
    dbu: int
    x_pitch: int
    y_pitch: int
    tracks: dict
    masters: dict
    instances: dict
    library: dict
    errors: list
    unreached: list
    folder: Path


# Netlist

def signal_pins(name, cell):
    pins = {}
    for pin, kind in cell["pins"].items():
        if kind in SUPPLY_KINDS:
            continue
        if kind not in SIGNAL_KINDS:
            raise FlowError(f"cells.toml: {name} pin {pin} is '{kind}'; the pin access row takes input or output")
        if not IDENTIFIER.fullmatch(pin):
            raise FlowError(f"cells.toml: {name} pin '{pin}' is not a plain Verilog name")
        pins[pin] = kind
    return pins


def cell_group(name, cell, open_pins):
    """Return [instance, master, {pin: net}] rows for one cell and the kit cells around it."""
    if not IDENTIFIER.fullmatch(name):
        raise FlowError(f"cells.toml: cell name '{name}' is not a plain Verilog name")
    ports, drivers, loads, ties, sinks = {}, [], [], [], []
    for pin, kind in signal_pins(name, cell).items():
        if (name, pin) in open_pins:
            continue
        net = f"n_{name}_{pin}"
        ports[pin] = net
        if kind == "input":
            drivers.append([f"drive_{name}_{pin}", BUFFER, {"A": None, "X": net}])
        else:
            loads.append([f"load_{name}_{pin}", BUFFER, {"A": net, "X": None}])

    # Chain the buffers' free pins, then end the rest on tie and antenna cells
    for index, (driver, load) in enumerate(zip(drivers, loads)):
        driver[2]["A"] = load[2]["X"] = f"link_{name}_{index}"
    for index, driver in enumerate(drivers[len(loads):]):
        driver[2]["A"] = f"low_{name}_{index}"
        ties.append([f"tie_{name}_{index}", TIE, {"L_LO": driver[2]["A"]}])
    for index, load in enumerate(loads[len(drivers):]):
        load[2]["X"] = f"spare_{name}_{index}"
        sinks.append([f"sink_{name}_{index}", SINK, {"A": load[2]["X"]}])

    # Keep a kit cell on each side of the cell
    left, right = ties + drivers, loads + sinks
    if not left and not right:
        net = f"pair_{name}"
        left = [[f"tie_{name}_pair", TIE, {"L_LO": net}]]
        right = [[f"sink_{name}_pair", SINK, {"A": net}]]
    elif not left:
        left = [sinks.pop(0)]
        right = loads + sinks
    elif not right:
        right = [ties.pop(0)]
        left = ties + drivers
    return left + [[f"u_{name}", name, ports]] + right


def write_netlist(cells, path, open_pins=frozenset()):
    """Write the pin access row; return the instance names left to right and the library instances."""
    open_pins = set(open_pins)
    for name, pin in open_pins:
        if name not in cells or pin not in signal_pins(name, cells[name]):
            raise FlowError(f"open pin {name}/{pin}: no such signal pin in the cell list")
    rows = [row for name, cell in cells.items() for row in cell_group(name, cell, open_pins)]
    nets = sorted({net for _, _, pins in rows for net in pins.values()})
    lines = [f"module {TOP} ();"]
    lines += [f"  wire {net};" for net in nets]
    for instance, master, pins in rows:
        ports = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {master} {instance} ({ports});")
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")
    return [row[0] for row in rows], {f"u_{name}": name for name in cells}


# OpenROAD run

def kit_lefs():
    folder = kit_root() / KIT_LEF
    return [folder / "sg13g2_tech.lef", folder / "sg13g2_stdcell.lef"]


def run_openroad(folder, config, timeout):
    environment = dict(os.environ, HOME=str(folder / "home"), LC_PIN_ACCESS=str(folder / "config.json"))
    command = ["openroad", "-python", "-no_init", "-threads", "1", "-exit", str(SCRIPT)]
    try:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except FileNotFoundError:
        raise FlowError("pin access: openroad not found on PATH") from None
    try:
        log, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        log, _ = process.communicate()
        (folder / "openroad.log").write_text(log)
        raise FlowError(f"pin access {config['orientation']}: openroad took over {timeout} s; "
                        f"log {folder / 'openroad.log'}") from None
    (folder / "openroad.log").write_text(log)
    return process.returncode, log


def run_orientation(cells, lefs, orientation, run_dir, tracks=TRACKS, open_pins=frozenset(), timeout=TIMEOUT):
    """Run pin_access on the row of cells in one orientation; return its access points."""
    if orientation not in ORIENTATIONS:
        raise FlowError(f"orientation {orientation}: not one of {', '.join(ORIENTATIONS)}")
    kit = kit_lefs()
    for path in kit + [Path(lefs[name]) for name in cells]:
        if not path.is_file():
            raise FlowError(f"{path}: LEF not found")
    library = {name: str(Path(lefs[name]).resolve()) for name in cells}
    if not Path(tracks).is_file():
        raise FlowError(f"{tracks}: track file not found")

    # Prepare the run folder
    folder = Path(run_dir).resolve() / orientation
    (folder / "home").mkdir(parents=True, exist_ok=True)
    output = folder / "access.json"
    output.unlink(missing_ok=True)
    row, instances = write_netlist(cells, folder / "row.v", open_pins)
    config = {
        "lefs": [str(path.resolve()) for path in kit],
        "library": library,
        "verilog": str(folder / "row.v"),
        "top": TOP,
        "row": row,
        "site": SITE,
        "tracks": str(Path(tracks).resolve()),
        "orientation": orientation,
        "layers": LAYERS,
        "vertical": VERTICAL,
        "horizontal": HORIZONTAL,
        "output": str(output),
    }
    (folder / "config.json").write_text(json.dumps(config, indent=1))

    # Run OpenROAD
    start = time.monotonic()
    code, log = run_openroad(folder, config, timeout)
    errors = ERROR_LINE.findall(log)
    where = f"pin access {orientation}"
    if code != 0:
        reason = f"openroad killed by signal {-code}" if code < 0 else f"openroad exited {code}"
        raise FlowError(f"{where}: {reason}: {'; '.join(errors) or 'no [ERROR line'}; "
                        f"log {folder / 'openroad.log'}")
    print(f"{where}: openroad done in {time.monotonic() - start:.1f} s", flush=True)
    return read_access(output, instances, errors)


def read_access(path, library, errors):
    if not path.is_file():
        raise FlowError(f"{path}: no access point file; log {path.parent / 'openroad.log'}")
    try:
        data = json.loads(path.read_text())
        return Access(
            orientation=data["orientation"], dbu=data["dbu"],
            x_pitch=data["tracks"]["x"]["pitch"], y_pitch=data["tracks"]["y"]["pitch"], tracks=data["tracks"],
            masters=data["masters"], instances=data["instances"], library=library,
            errors=errors, unreached=[tuple(entry) for entry in data["unreached"]], folder=path.parent)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    except (KeyError, TypeError) as error:
        raise FlowError(f"{path}: no entry {error}") from None


# On-track points

def master_frame(point, orientation, width, height):
    """Map a point of the placed master to the master's R0 frame."""
    x, y = point
    if orientation == "R0":
        return x, y
    if orientation == "MX":
        return x, height - y
    if orientation == "MY":
        return width - x, y
    raise FlowError(f"orientation {orientation}: not one of {', '.join(ORIENTATIONS)}")


def on_track(points, orientation, width, height, x_pitch, y_pitch):
    """Return the points on a track crossing, in the master's R0 frame.

    The points are in the frame of the placed master, as OpenROAD gives them,
    with the instance's lower left corner on a crossing of the tracks.
    """
    found = []
    for x, y in points:
        if x % x_pitch == 0 and y % y_pitch == 0:
            found.append(master_frame((x, y), orientation, width, height))
    return sorted(found)


def on_track_points(access, cell):
    """Return {pin: [(x, y), ...]}, the on-track access points of cell in DBU, in its R0 frame."""
    if cell not in access.masters:
        raise FlowError(f"pin access {access.orientation}: no master {cell} in the database")
    master = access.masters[cell]
    return {pin: on_track([point[:2] for point in points], access.orientation,
                          master["width"], master["height"], access.x_pitch, access.y_pitch)
            for pin, points in master["pins"].items()}


# Evaluation

def problems(access, cells):
    found = [f"{access.orientation}: {line}" for line in access.errors]
    where = access.orientation

    # Check the floorplan against the tracks
    for axis, layer in (("x", VERTICAL), ("y", HORIZONTAL)):
        grid = access.tracks[axis]
        if grid["pitch"] != grid["layer_pitch"]:
            found.append(f"{where}: {layer} tracks every {grid['pitch']} DBU, layer pitch {grid['layer_pitch']}")
    x_origin, y_origin = access.tracks["x"]["origin"], access.tracks["y"]["origin"]
    for name, instance in access.instances.items():
        x, y = instance["location"]
        if (x - x_origin) % access.x_pitch or (y - y_origin) % access.y_pitch:
            found.append(f"{where}: {name} at {x} {y} is off the track grid")
        if instance["orientation"] != where:
            found.append(f"{where}: {name} placed in {instance['orientation']}")

    # Check every library pin
    for instance, name in access.library.items():
        if name not in access.masters or instance not in access.instances:
            found.append(f"{where}: library cell {name} missing from the database")
            continue
        pins = access.masters[name]["pins"]
        nets = access.instances[instance]["pins"]
        listed = signal_pins(name, cells[name])
        for pin in sorted(set(pins) - set(listed)):
            found.append(f"{where}: {name} pin {pin} is a signal pin in the LEF but not in cells.toml")
        for pin in listed:
            if pin not in pins or pin not in nets:
                found.append(f"{where}: {name} pin {pin} missing from the access points of {access.folder}")
            elif not pins[pin]:
                if nets[pin] is None:
                    state = "pin left open, on no net; OpenROAD gives an open pin none"
                elif (instance, pin) in access.unreached:
                    state = f"on net {nets[pin]}, DRT-0073"
                else:
                    state = f"on net {nets[pin]}"
                found.append(f"{where}: {name} pin {pin} has no access point ({state})")

    # Check the kit cells around them
    for instance, entry in access.instances.items():
        if instance in access.library:
            continue
        for pin in entry["pins"]:
            if not access.masters[entry["master"]]["pins"].get(pin):
                found.append(f"{where}: kit cell {instance} ({entry['master']}) pin {pin} has no "
                             f"access point; the pin access row is wrong")
    return found


def report(access):
    print(f"pin access {access.orientation}: cell, pin, access points, on track "
          f"({access.x_pitch} x {access.y_pitch} DBU)", flush=True)
    kit = sorted({entry["master"] for entry in access.instances.values()} - set(access.library.values()))
    for name in list(access.library.values()) + kit:
        if name not in access.masters:
            print(f"  {name:24} missing", flush=True)
            continue
        tracked = on_track_points(access, name)
        for pin, points in sorted(access.masters[name]["pins"].items()):
            print(f"  {name:24} {pin:8} {len(points):4} {len(tracked[pin]):4}", flush=True)


def check(names=None, lefs=None, lef_dir=LEF_DIR, run_dir=RUN_DIR, cells_path=CELLS / "cells.toml",
          orientations=ORIENTATIONS, tracks=TRACKS, open_pins=frozenset(), timeout=TIMEOUT):
    """Run pin_access on every cell in each orientation; raise FlowError on a pin without access."""
    cells = read_cells(cells_path)
    names = list(names or cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise FlowError(f"{cells_path}: no cell {', '.join(unknown)}")
    cells = {name: cells[name] for name in names}
    lefs = dict(lefs or {})
    for name in names:
        lefs.setdefault(name, Path(lef_dir) / f"{name}.lef")

    # Run the orientations side by side
    with ThreadPoolExecutor(max_workers=len(orientations)) as pool:
        futures = [pool.submit(run_orientation, cells, lefs, orientation, run_dir, tracks, open_pins, timeout)
                   for orientation in orientations]
        results = {orientation: future.result() for orientation, future in zip(orientations, futures)}

    found = []
    for access in results.values():
        report(access)
        found += problems(access, cells)
    if found:
        for line in found:
            print(f"pin access: {line}", flush=True)
        raise FlowError(f"pin access: {len(found)} problem{'s' if len(found) > 1 else ''}: " + "; ".join(found))
    print(f"pin access: every signal pin of {', '.join(names)} has access in "
          f"{', '.join(orientations)}", flush=True)
    return results


# Router count against OpenROAD

@dataclass
class Compared:
    pin: str
    legal: int
    counted: int
    found: int
    on_track: int

    @property
    def equal(self):
        return self.counted == self.on_track


def compare(name, lef=None, run_dir=RUN_DIR, cells_path=CELLS / "cells.toml", tech=None):
    """The counter's router count and OpenROAD's on-track access points of one cell in R0, pin by pin.

    The counter's legal count is listed beside them but never compared, because
    OpenROAD also takes a Via1 whose Metal1 leaves the pin.
    """
    lef = Path(lef) if lef else LEF_DIR / f"{name}.lef"
    counts = {result.pin: result for result in count_cell(lef, tech or kit_root() / SOURCES["tech_lef"])}
    cells = read_cells(cells_path)
    if name not in cells:
        raise FlowError(f"{cells_path}: no cell {name}")
    access = run_orientation({name: cells[name]}, {name: lef}, "R0", Path(run_dir) / name)
    found = access.masters.get(name, {}).get("pins", {})
    tracked = on_track_points(access, name)
    rows = []
    for pin in sorted(set(counts) | set(tracked)):
        if pin not in counts or pin not in tracked:
            raise FlowError(f"{lef}: pin {pin} is {'not counted' if pin not in counts else 'not in OpenROAD'}")
        rows.append(Compared(pin, counts[pin].m2_points, counts[pin].router_points,
                             len(found[pin]), len(tracked[pin])))
    for row in rows:
        print(f"compare {name} {row.pin}: router count {row.counted}, OpenROAD on-track {row.on_track} "
              f"({'equal' if row.equal else 'DIFFERENT'})", flush=True)
    return rows


def write_comparison(name, rows, command, path):
    """Write the comparison as a short Markdown report."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if commit.returncode != 0 or dirty.returncode != 0:
        raise FlowError(f"git: cannot read the commit of {ROOT}")
    state = commit.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
    lines = [
        f"<!-- Generated by {command}; do not edit -->",
        "# Access points of " + name + ": counter and OpenROAD",
        "",
        f"This table was made by `{command}` at commit {state}, with OpenROAD's `pin_access` on the cell "
        f"in R0 between kit cells and the tracks of block/flow/make_tracks.tcl. The router count of "
        f"`lean_clock.access` must equal OpenROAD's on-track access points pin by pin. The legal count, "
        f"a Via1 pad wholly inside the pin, is smaller where OpenROAD lets the pad leave the pin, and is "
        f"not compared. OpenROAD's other points lie off the tracks.",
        "",
        "| pin | legal points | router count | OpenROAD points | OpenROAD on-track | equal |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {row.pin} | {row.legal} | {row.counted} | {row.found} | {row.on_track} | "
              f"{'yes' if row.equal else 'no'} |" for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"compare: wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lean_clock.pin_access",
                                     description="Check OpenROAD pin access for every library cell.")
    parser.add_argument("cells", nargs="*", help="cells to check (default all of cells.toml)")
    parser.add_argument("--lef-dir", type=Path, default=LEF_DIR, help="cell LEF folder (default build/lef)")
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR, help="run folder (default build/pin_access)")
    parser.add_argument("--compare", metavar="CELL",
                        help="compare the counter's router count with OpenROAD on one cell instead")
    parser.add_argument("--report", type=Path, help="write the comparison to this Markdown file")
    arguments = parser.parse_args(argv)
    try:
        if arguments.compare:
            name = arguments.compare
            rows = compare(name, Path(arguments.lef_dir) / f"{name}.lef", arguments.run_dir)
            if arguments.report:
                command = f"python -m lean_clock.pin_access --compare {name} --report {arguments.report}"
                write_comparison(name, rows, command, arguments.report)
            different = [row.pin for row in rows if not row.equal]
            if different:
                raise FlowError(f"{name}: router count differs from OpenROAD on {', '.join(different)}")
        else:
            check(arguments.cells, lef_dir=arguments.lef_dir, run_dir=arguments.run_dir)
    except FlowError as error:
        print(f"pin_access: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
