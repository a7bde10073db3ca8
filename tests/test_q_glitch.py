"""Q glitch bench tests."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "benches" / "q_glitch.sp"
CORNER_BENCH = ROOT / "benches" / "q_glitch_corners.py"
CDL = ROOT / "cells" / "lc_dfxtp_tspc_1" / "lc_dfxtp_tspc_1.cdl"
HEADER = CASES / "q_glitch_header_tt.spice"
STEM = "q_glitch_lc_dfxtp_tspc_1"
CORNER_STEM = "q_glitch_corners_lc_dfxtp_tspc_1"
FIGURE = re.compile(r"^(q_glitch\w*) = (\S+)$")
SLEWS = (20, 50, 100, 200, 300, 500, 700, 1000)

# Stubs: (file, glitch with D at 0, glitch with D at 1), in % of VDD
STUBS = [("q_glitch_stub_d0.spice", 15.0, 0.0), ("q_glitch_stub_d1.spice", 0.0, 8.0)]
STUB_TOLERANCE = 0.02

# A factor of 2 or swapped windows at the checked slews moves a figure by 0.19 points or more
CHECK_SLEWS = (20, 1000)
CHECK_TOLERANCE = 0.05


def load_corner_bench():
    spec = importlib.util.spec_from_file_location("q_glitch_corners", CORNER_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def cdl_as_spice(folder):
    """Write the cell's CDL with its devices as the kit's subcircuits."""
    lines = CDL.read_text().splitlines()
    path = folder / "lc_dfxtp_tspc_1.spice"
    path.write_text("\n".join("X" + l if l[:1].upper() == "M" else l for l in lines) + "\n")
    return path


def ngspice(folder, deck, env):
    (folder / "run.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=900)
    (folder / "run.log").write_text(proc.stdout + proc.stderr)
    assert proc.returncode == 0, f"ngspice failed, see {folder / 'run.log'}"
    assert not re.search(r"\berror\b", proc.stdout + proc.stderr, re.I), f"see {folder / 'run.log'}"
    return proc.stdout


def run_deck_bench(netlist, folder, env):
    """Run benches/q_glitch.sp as signoff lays it out: title, header, cells, deck."""
    lines = DECK.read_text().splitlines()
    deck = "\n".join([lines[0], f".include {HEADER}", f".include {netlist}", *lines[1:]]) + "\n"
    return figures(ngspice(folder, deck, env))


def run_corner_bench(env, folder, *args):
    folder.mkdir(exist_ok=True)
    env = dict(env, SIGNOFF_HEADER=str(HEADER), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(CORNER_BENCH), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=1800)


# worst-of on stubs

@pytest.mark.parametrize("stub,d0,d1", STUBS)
def test_deck_worst_of_on_stub(stub, d0, d1, spice_env, tmp_path):
    print(f"q_glitch.sp on {stub}: D 0 {d0} %, D 1 {d1} %, worst {max(d0, d1)} % at every slew")
    got = run_deck_bench(CASES / stub, tmp_path, spice_env)
    for slew in SLEWS:
        assert got[f"{STEM}_d0_s{slew}ps_pct"] == pytest.approx(d0, abs=STUB_TOLERANCE)
        assert got[f"{STEM}_d1_s{slew}ps_pct"] == pytest.approx(d1, abs=STUB_TOLERANCE)
    assert got[f"{STEM}_d0_pct"] == pytest.approx(d0, abs=STUB_TOLERANCE)
    assert got[f"{STEM}_d1_pct"] == pytest.approx(d1, abs=STUB_TOLERANCE)
    assert got[f"{STEM}_pct"] == pytest.approx(max(d0, d1), abs=STUB_TOLERANCE)
    print(f"  got D 0 {got[f'{STEM}_d0_pct']}, D 1 {got[f'{STEM}_d1_pct']}, worst {got[f'{STEM}_pct']}")


def test_corner_bench_on_stub(spice_env, tmp_path):
    stub, d0, d1 = STUBS[1]
    print(f"q_glitch_corners.py on {stub}: every corner and the worst at {max(d0, d1)} %")
    bench = load_corner_bench()
    proc = run_corner_bench(dict(spice_env, SIGNOFF_NETLIST=str(CASES / stub)), tmp_path / "runs")
    print(proc.stderr)
    assert proc.returncode == 0
    got = figures(proc.stdout)
    for corner in bench.corners():
        name = bench.corner_name(*corner)
        assert got[f"{CORNER_STEM}_{name}_d0_pct"] == pytest.approx(d0, abs=STUB_TOLERANCE)
        assert got[f"{CORNER_STEM}_{name}_d1_pct"] == pytest.approx(d1, abs=STUB_TOLERANCE)
        assert got[f"{CORNER_STEM}_{name}_pct"] == pytest.approx(max(d0, d1), abs=STUB_TOLERANCE)
    assert got[f"{CORNER_STEM}_pct"] == pytest.approx(max(d0, d1), abs=STUB_TOLERANCE)
    assert "worst corner" in proc.stdout


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_corner_worst_of(order):
    bench = load_corner_bench()
    made_up = {("tt", 1.08, -40): 1.7, ("ff", 1.32, 125): 18.2, ("ss", 1.08, 125): 9.9,
               ("sf", 1.32, -40): 18.19, ("fs", 1.08, 125): 0.0}
    items = list(made_up.items())
    if order == "reversed":
        items.reverse()
    print(f"worst_of on made-up corners, {order}: ff 1.32 V 125 C at 18.2 %")
    assert bench.worst_of(dict(items)) == (("ff", 1.32, 125), 18.2)


def test_corner_worst_of_refuses_nan():
    print("worst_of refuses a result that is not a number")
    bench = load_corner_bench()
    with pytest.raises(bench.BenchError, match="ss"):
        bench.worst_of({"tt": 1.0, "ss": float("nan")})


# one point, simulated again

def test_one_point_against_own_deck(spice_env, tmp_path):
    print(f"lc_dfxtp_tspc_1 at tt 1.2 V 25 C, slews {CHECK_SLEWS} ps: bench against .meas MIN/MAX "
          f"within {CHECK_TOLERANCE} points")
    bench_dir = tmp_path / "bench"
    bench_dir.mkdir()
    got = run_deck_bench(cdl_as_spice(bench_dir), bench_dir, spice_env)

    own = (CASES / "q_glitch_check.sp").read_text()
    for slew in CHECK_SLEWS:
        folder = tmp_path / f"own_{slew}"
        folder.mkdir()
        cdl_as_spice(folder)
        deck = re.sub(r"^\.param slew_ps=.*$", f".param slew_ps={slew}", own, flags=re.M)
        meas = {}
        for line in ngspice(folder, deck, spice_env).splitlines():
            match = re.match(r"^(q[01]_(?:lo|hi))\s*=\s*(\S+)", line.strip())
            if match:
                meas[match.group(1)] = float(match.group(2))
        vdd = 1.2
        own_d1 = max(vdd - meas["q1_lo"], meas["q1_hi"] - vdd) / vdd * 100
        own_d0 = max(meas["q0_hi"], -meas["q0_lo"]) / vdd * 100
        bench_d0 = got[f"{STEM}_d0_s{slew}ps_pct"]
        bench_d1 = got[f"{STEM}_d1_s{slew}ps_pct"]
        print(f"  {slew} ps: D 0 bench {bench_d0:.4f} own {own_d0:.4f}, D 1 bench {bench_d1:.4f} own {own_d1:.4f}")

        # check the point can tell a factor of 2 or swapped windows
        assert max(own_d0, own_d1) / 2 > 2 * CHECK_TOLERANCE
        assert abs(own_d0 - own_d1) > 2 * CHECK_TOLERANCE
        assert bench_d0 == pytest.approx(own_d0, abs=CHECK_TOLERANCE)
        assert bench_d1 == pytest.approx(own_d1, abs=CHECK_TOLERANCE)


# failures

def test_corner_bench_names_failing_corner(spice_env, tmp_path):
    print("q_glitch_corners.py on a netlist ngspice cannot read exits non-zero and names the corner")
    bench = load_corner_bench()
    proc = run_corner_bench(dict(spice_env, SIGNOFF_NETLIST=str(CASES / "q_glitch_broken.spice")),
                            tmp_path / "runs")
    print(proc.stderr)
    assert proc.returncode != 0
    for corner in bench.corners():
        assert f"FAILED {bench.corner_name(*corner)}: ngspice" in proc.stderr
    assert "_pct = " not in proc.stdout


@pytest.mark.parametrize("netlist", [None, "no_such_netlist.spice"])
def test_corner_bench_without_netlist(netlist, spice_env, tmp_path):
    print(f"q_glitch_corners.py with $SIGNOFF_NETLIST {'unset' if netlist is None else 'missing'} fails")
    env = dict(spice_env)
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(tmp_path / netlist)
    proc = run_corner_bench(env, tmp_path / "runs")
    print(proc.stderr)
    assert proc.returncode != 0
    assert "SIGNOFF_NETLIST" in proc.stderr


@pytest.mark.parametrize("fault,line", [
    ("garbled", "q_glitch_lc_dfxtp_tspc_1_pct = 1.2.3"),
    ("unnamed", "q_glitch_lc_dfxtp_tspc_1_d0_s1000 = 0.4"),
    ("error", "Error: measure  tran  dev1 failed"),
    ("missing", None),
])
def test_read_figures_refuses(fault, line):
    print(f"read_figures refuses a run log with a {fault} line")
    bench = load_corner_bench()
    good = [f"{STEM}_d0_s20ps_pct = 1.5", f"{STEM}_d1_s20ps_pct = 2.0",
            f"{STEM}_d0_pct = 1.5", f"{STEM}_d1_pct = 2.0", f"{STEM}_pct = 2.0"]
    assert bench.read_figures("\n".join(good))["pct"] == 2.0
    log = good[:-1] if line is None else good + [line]
    with pytest.raises(bench.BenchError):
        bench.read_figures("\n".join(log))
