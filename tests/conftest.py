"""Shared test fixtures."""

import os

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
