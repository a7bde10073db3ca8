"""Device layouts from the kit's Magic generators."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import klayout.db as kdb

from lean_clock import BUILD, FlowError
from lean_clock.cells import read_sizing
from lean_clock.template import kit_root, load_template

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("lean_clock", "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
MAGIC_TIMEOUT = 120


def magic_script(device, gds, kit):
    generator = f"{device.type}_draw"
    return TEMPLATES.get_template("device.tcl.j2").render(
        generator=generator, defaults=f"{device.type}_defaults", kit=kit,
        name=device.key, gds=gds, w=device.w, l=device.l, nf=device.nf,
        topc=int(device.gate == "top"), botc=int(device.gate == "bottom"))


def build_device(device, out_dir, layers, kit=None):
    kit = Path(kit) if kit else kit_root()
    rcfile = kit / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise FlowError(f"{rcfile}: Magic start-up file of the kit not found")
    work = Path(out_dir) / device.key
    work.mkdir(parents=True, exist_ok=True)
    gds = Path(out_dir).resolve() / f"{device.key}.gds"
    gds.unlink(missing_ok=True)
    script = work / "device.tcl"
    script.write_text(magic_script(device, gds, kit))

    # run Magic in batch, one device a folder
    try:
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.name)],
            cwd=work, capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
            stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise FlowError("devices: magic not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"devices: Magic took over {MAGIC_TIMEOUT} s on {device.key}") from None
    (work / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not gds.is_file():
        missing = [line for line in (run.stdout + run.stderr).splitlines() if "not found" in line]
        reason = missing[0] if missing else f"Magic exited {run.returncode}"
        raise FlowError(f"devices: {device.key} ({device.cell} {device.name}): {reason}; kit {kit}")
    check_device(gds, layers)
    return gds


def check_device(gds, layers):
    forbidden = {tuple(layers[name]) for name in ("Via1", "Metal2")}
    layout = kdb.Layout()
    layout.read(str(gds))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for cell in layout.each_cell():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    raise FlowError(f"{gds}: text '{shape.text_string}' on {info}; devices must carry no labels")
                if (info.layer, info.datatype) in forbidden:
                    raise FlowError(f"{gds}: Via1 or Metal2 shape on {info}")


def build_all(sizing, layers, out_dir=BUILD / "devices", cells=None):
    unique = {}
    for device in sizing.values():
        if cells is None or device.cell in cells:
            unique.setdefault(device.key, device)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        results = list(pool.map(lambda device: build_device(device, out_dir, layers), unique.values()))
    for gds in results:
        print(f"devices: wrote {gds}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lean_clock.devices")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cell)")
    parser.add_argument("--out", type=Path, default=BUILD / "devices")
    parser.add_argument("--template", type=Path, default=BUILD / "template.json")
    args = parser.parse_args(argv)
    try:
        layers = load_template(args.template).get("layers")
        if not layers:
            raise FlowError(f"{args.template}: no layer table; run python -m lean_clock.template")
        build_all(read_sizing(), layers, args.out, set(args.cells) or None)
    except FlowError as error:
        print(f"devices: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
