"""Pin access run inside OpenROAD."""

import json
import os
import re
import sys

# OpenROAD's own Python runs this file, so it imports nothing from lean_clock
from openroad import Design, Tech

UNREACHED = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)")


class RunError(Exception):
    pass


def tcl(design, command):
    """Run one Tcl command and return its result; raise RunError on a Tcl error."""
    # evalTclString drops a Tcl error without raising, so catch it in Tcl
    design.evalTclString(f"set lc_command {{{command}}}")
    status = design.evalTclString("catch $lc_command lc_result")
    result = design.evalTclString("set lc_result")
    if status != "0":
        trace = [line.strip() for line in design.evalTclString("set ::errorInfo").splitlines()]
        places = [line for line in trace if line.startswith('(file "')]
        if "while executing" in trace[1:2]:
            places.insert(0, f"at {trace[2]}")
        first = result.splitlines()[0] if result else "no message"
        raise RunError(f"{command.split()[0]}: {first[:160]} {' '.join(places)}".rstrip())
    return result


def read_lefs(tech, paths):
    for path in paths:
        try:
            tech.readLef(path)
        except RuntimeError as error:
            raise RunError(f"{path}: LEF not read ({error})") from None


def track_grid(block, tech, layer_name, axis):
    layer = tech.findLayer(layer_name)
    grid = block.findTrackGrid(layer) if layer else None
    if grid is None:
        raise RunError(f"no track grid on {layer_name}")
    lines = grid.getGridX() if axis == "x" else grid.getGridY()
    steps = {b - a for a, b in zip(lines, lines[1:])}
    if len(steps) != 1:
        raise RunError(f"{layer_name} {axis} tracks are not evenly spaced: steps {sorted(steps)}")
    return {"origin": lines[0], "pitch": steps.pop(), "layer_pitch": layer.getPitch()}


def microns(box, micron):
    return " ".join(f"{value / micron:.4f}" for value in box)


def floorplan(design, block, site, row):
    micron = block.getDbUnitsPerMicron()
    width = sum(block.findInst(name).getMaster().getWidth() for name in row)
    margin_x = 4 * site.getWidth()
    margin_y = site.getHeight()
    core = (margin_x, margin_y, margin_x + width, margin_y + site.getHeight())
    die = (0, 0, core[2] + margin_x, core[3] + margin_y)
    tcl(design, f"initialize_floorplan -site {site.getName()} "
                f"-die_area {{{microns(die, micron)}}} -core_area {{{microns(core, micron)}}}")


def place(block, row, orientation):
    rows = block.getRows()
    if len(rows) != 1:
        raise RunError(f"floorplan has {len(rows)} rows, expected 1")
    x, y = rows[0].getOrigin()
    for name in row:
        instance = block.findInst(name)
        instance.setOrient(orientation)
        instance.setLocation(x, y)
        instance.setPlacementStatus("FIRM")
        box = instance.getBBox()
        if (box.xMin(), box.yMin()) != (x, y):
            raise RunError(f"{name} landed at {box.xMin()} {box.yMin()}, not {x} {y}")
        x += instance.getMaster().getWidth()
    if x > rows[0].getBBox().xMax():
        raise RunError(f"row ends at {rows[0].getBBox().xMax()}, instances at {x}")


def connections(block):
    found = {}
    for instance in block.getInsts():
        pins = {}
        for iterm in instance.getITerms():
            if iterm.getSigType() == "SIGNAL":
                net = iterm.getNet()
                pins[iterm.getMTerm().getName()] = net.getName() if net else None
        box = instance.getBBox()
        found[instance.getName()] = {
            "master": instance.getMaster().getName(),
            "orientation": instance.getOrient(),
            "location": [box.xMin(), box.yMin()],
            "pins": pins,
        }
    return found


def pin_access(design, block, limit):
    """Run pin_access until it passes; disconnect each pin it finds unreachable."""
    errors, unreached = [], []
    for _ in range(limit):
        design.evalTclString("utl::teeStringBegin")
        design.evalTclString("set lc_status [catch {pin_access} lc_result]")
        log = design.evalTclString("utl::teeStringEnd")
        if design.evalTclString("set lc_status") == "0":
            return errors, unreached
        message = design.evalTclString("set lc_result")
        found = UNREACHED.search(log)
        if not found:
            raise RunError(f"pin_access: {message}")
        errors.append(found.group(0))

        # Drop the pin from its net so that the next pass reaches the rest
        instance, pin, _ = found.groups()
        iterm = block.findInst(instance).findITerm(pin)
        if iterm.getNet() is None:
            raise RunError(f"pin_access reports open pin {instance}/{pin}")
        iterm.disconnect()
        unreached.append([instance, pin])
    raise RunError(f"pin_access still fails after {limit} passes")


def access_points(block):
    masters = {}
    for instance in block.getInsts():
        master = instance.getMaster()
        masters.setdefault(master.getName(), {
            "width": master.getWidth(),
            "height": master.getHeight(),
            "pins": {term.getName(): [] for term in master.getMTerms() if term.getSigType() == "SIGNAL"},
        })
    for point in block.getAccessPoints():
        term = point.getMPin().getMTerm()
        x, y = point.getPoint()
        entry = masters[term.getMaster().getName()]["pins"].setdefault(term.getName(), [])
        entry.append([x, y, point.getLayer().getName()])
    return masters


def main():
    with open(os.environ["LC_PIN_ACCESS"]) as source:
        config = json.load(source)

    # Read the library and link the row
    tech = Tech()
    read_lefs(tech, config["lefs"] + list(config["library"].values()))
    database = tech.getDB()
    for name, path in config["library"].items():
        if database.findMaster(name) is None:
            raise RunError(f"no master {name} in {path}")
    design = Design(tech)
    design.readVerilog(config["verilog"])
    design.link(config["top"])
    block = design.getBlock()
    for name in config["row"]:
        if block.findInst(name) is None:
            raise RunError(f"no instance {name} after linking {config['verilog']}")

    # Lay the row out on the tracks
    sites = [lib.findSite(config["site"]) for lib in database.getLibs()]
    site = next((site for site in sites if site is not None), None)
    if site is None:
        raise RunError(f"no site {config['site']} in {', '.join(config['lefs'])}")
    floorplan(design, block, site, config["row"])
    tcl(design, f"source {{{config['tracks']}}}")
    place(block, config["row"], config["orientation"])
    tracks = {
        "x": track_grid(block, database.getTech(), config["vertical"], "x"),
        "y": track_grid(block, database.getTech(), config["horizontal"], "y"),
    }
    instances = connections(block)

    # Run pin access
    tcl(design, f"set_routing_layers -signal {config['layers']}")
    signal_pins = sum(len(entry["pins"]) for entry in instances.values())
    errors, unreached = pin_access(design, block, signal_pins + 1)

    # Write the access points
    result = {
        "orientation": config["orientation"],
        "dbu": block.getDbUnitsPerMicron(),
        "tracks": tracks,
        "instances": instances,
        "masters": access_points(block),
        "errors": errors,
        "unreached": unreached,
    }
    with open(config["output"], "w") as output:
        json.dump(result, output, indent=1)
    print(f"pin access: wrote {config['output']}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"[ERROR] pin access: {error}", flush=True)
        sys.exit(1)
