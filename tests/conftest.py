"""Shared test fixtures."""

import os
import subprocess

import pytest

from lean_clock.template import kit_root

KIT = kit_root()


@pytest.fixture
def spice_env(tmp_path):
    """ngspice set up from the kit's .spiceinit, one thread, empty HOME."""
    init = tmp_path / "spiceinit"
    home = tmp_path / "home"
    init.mkdir()
    home.mkdir()
    text = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (init / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(HOME=str(home), SPICE_USERINIT_DIR=str(init), PDK_ROOT=str(KIT.parent),
               PDK=KIT.name, OMP_NUM_THREADS="1")
    return env


@pytest.fixture
def bench_setting(tmp_path):
    """A bench's corner, header and folder at tt as signoff would give them, with netlist to be set."""
    from lean_clock.bench import Setting
    from lean_clock.characterise import Corner
    from lean_clock.ngspice import MODELS

    def make(netlist, process="tt", vdd=1.2, temp=25):
        header = "\n".join([f"* {process}", f".lib {KIT / MODELS} mos_{process}", f".temp {temp}",
                            f".param vdd={vdd}"])
        folder = tmp_path / "bench"
        folder.mkdir(exist_ok=True)
        return Setting(Corner(process, process, vdd, temp), header, netlist, folder)

    return make


def run_batch(deck, folder):
    """ngspice -b on a deck in folder, with the kit's OSDI models, one thread and an empty HOME."""
    osdi = KIT / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in sorted(osdi.glob("*.osdi")))
                                       + "set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                          env={"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/local/bin:/usr/bin:/bin",
                               "HOME": str(folder), "OMP_NUM_THREADS": "1"})
