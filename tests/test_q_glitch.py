"""Q glitch bench tests."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lean_clock.bench import BenchError, Setting, worst
from lean_clock.characterise import Corner, corner_name
from lean_clock.q_glitch import (LEAD, SLEWS, Slew, cell_deck, clock_max_transition, corners, read_figures,
                                 run_task, slew_name, spiceinit_text, summary, sweep, train)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CDL = ROOT / "cells" / "lc_dfxtp_tspc_1" / "lc_dfxtp_tspc_1.cdl"
HEADER = CASES / "q_glitch_header_tt.spice"
# made-up Liberty: CLK max_transition 0.8 ns in a, lower in b
LIB_A = CASES / "q_glitch_sweep_a.lib"
LIB_B = CASES / "q_glitch_sweep_b.lib"
SHORT_SLEWS = (20, 50, 100, 200, 300, 500, 700, 800)
ONE_BIT = "lc_dfxtp_tspc_1"
TWO_BIT = "lc_mdfxtp_tspc_2b"
FIGURE = re.compile(r"^(q_glitch\w*) = (\S+)$")
JOBS = "3"

# Stubs: (file, glitch with D at 0, glitch with D at 1), in % of VDD
STUBS = [("q_glitch_stub_d0.spice", 15.0, 0.0), ("q_glitch_stub_d1.spice", 0.0, 8.0)]
STUB_2B = ("q_glitch_stub_2b.spice", 12.0)
STUB_TOLERANCE = 0.02
# Q coupled to CLK through 1 fF and held at D through 2 kOhm, with the bench's 2 fF on Q: a ramp of length T
# moves Q by 2 ps/T * (1 - exp(-T/6 ps)) of VDD, 5.98 % at 20 ps and 0.15 % at 800 ps
STUB_SLEW = "q_glitch_stub_slew.spice"
SLEW_STUB_TOLERANCE = 0.01

# A factor of 2 on the larger figure at a checked slew moves it by 0.27 points or more, swapped windows by 0.5
CHECK_SLEWS = (20, 1000)
CHECK_TOLERANCE = 0.01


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
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(proc.stdout + proc.stderr)
    assert proc.returncode == 0, f"ngspice failed, see {folder / 'run.log'}"
    assert not re.search(r"\berror\b", proc.stdout + proc.stderr, re.I), f"see {folder / 'run.log'}"
    return proc.stdout


def run_bench(env, folder, netlist, *args):
    """The bench as signoff runs it at tt, on this netlist, three ngspice runs at a time."""
    folder.mkdir(exist_ok=True)
    env = dict(env, SIGNOFF_HEADER=str(HEADER), SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
               SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25")
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    proc = subprocess.run([sys.executable, "-m", "lean_clock.q_glitch", "--jobs", JOBS, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    print(proc.stderr)
    return proc


def slew_names(slews):
    return [slew_name(ps) for ps in slews]


# sweep

@pytest.mark.parametrize("cell,end,name", [(ONE_BIT, 800, "s800ps"), ("lc_test_long", 2507.4, "s2507ps")])
def test_sweep_ends_at_max_transition(cell, end, name):
    print(f"{cell} in {LIB_A.name}: sweep ends at {end} ps, named {name}")
    slews = sweep(clock_max_transition(cell, [LIB_A]))
    assert [slew.ps for slew in slews] == [ps for ps in SLEWS if ps < end] + [pytest.approx(end, abs=1e-9)]
    assert slews[-1].name == name
    assert all("." not in slew.name for slew in slews)
    assert len({slew.name for slew in slews}) == len(slews)


@pytest.mark.parametrize("cell,largest", [(ONE_BIT, 0.8), ("lc_test_order", 0.6)])
@pytest.mark.parametrize("order", ["a then b", "b then a"])
def test_max_transition_is_largest_over_the_corners(cell, largest, order):
    libraries = [LIB_A, LIB_B] if order == "a then b" else [LIB_B, LIB_A]
    print(f"{cell}, {order}: largest CLK max_transition {largest} ns")
    assert clock_max_transition(cell, libraries) == largest


@pytest.mark.parametrize("cell,library", [
    ("lc_test_none", LIB_A),
    ("lc_test_garbled", LIB_A),
    ("lc_test_noclk", LIB_A),
    ("lc_test_absent", LIB_A),
    (ONE_BIT, CASES / "q_glitch_no_such.lib"),
])
def test_max_transition_refused(cell, library):
    print(f"{cell} in {library.name}: no usable CLK max_transition, which must fail naming both")
    with pytest.raises(BenchError) as error:
        clock_max_transition(cell, [library])
    assert library.name in str(error.value) and cell in str(error.value)


def test_no_liberty_refused():
    print("no Liberty at all fails")
    with pytest.raises(BenchError, match=ONE_BIT):
        clock_max_transition(ONE_BIT, [])


@pytest.mark.parametrize("max_ns,slews", [
    (0.7, [20, 50, 100, 200, 300, 500, 700]),
    (0.7004, [20, 50, 100, 200, 300, 500, 700.4]),
    (0.7006, [20, 50, 100, 200, 300, 500, 700, 700.6]),
    (0.0201, [20.1]),
    (0.021, [20, 21]),
])
def test_sweep_just_past_each_slew(max_ns, slews):
    print(f"max_transition {max_ns} ns: slews {slews} ps, names {slew_names(slews)}")
    got = sweep(max_ns)
    assert [slew.ps for slew in got] == [pytest.approx(ps, abs=1e-9) for ps in slews]
    assert [slew.name for slew in got] == slew_names(slews)


# worst-of

@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_corner_worst(order):
    made_up = {("tt", 1.08, -40): 1.7, ("ff", 1.32, 125): 18.2, ("ss", 1.08, 125): 9.9,
               ("sf", 1.32, -40): 18.19, ("fs", 1.08, 125): 0.0}
    items = list(made_up.items())
    if order == "reversed":
        items.reverse()
    print(f"worst on made-up corners, {order}: ff 1.32 V 125 C at 18.2 %")
    assert worst(dict(items)) == (("ff", 1.32, 125), 18.2)


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_corner_worst_tie(order):
    items = [(("tt", 1.32, 125), 5.0), (("ss", 1.08, -40), 5.0), (("ff", 1.08, 125), 4.9)]
    if order == "reversed":
        items.reverse()
    print(f"worst on a tie, {order}: the corner that sorts first")
    assert worst(dict(items)) == (("ss", 1.08, -40), 5.0)


@pytest.mark.parametrize("order", ["as listed", "reversed"])
@pytest.mark.parametrize("values,slew", [
    ({20: 2.1, 1000: 30.3, 2507.4: 30.29}, 1000),
    ({20: 2.1, 1000: 30.29, 2507.4: 30.3}, 2507.4),
    ({20: 30.3, 1000: 30.3, 2507.4: 0.1}, 20),
])
def test_slew_worst(values, slew, order):
    items = list(values.items())
    if order == "reversed":
        items.reverse()
    print(f"worst on slews {values}, {order}: {slew} ps (a tie goes to the faster slew)")
    assert worst(dict(items)) == (slew, max(values.values()))


def test_worst_refuses_nan():
    print("worst refuses a result that is not a number")
    with pytest.raises(BenchError, match="ss"):
        worst({"tt": 1.0, "ss": float("nan")})
    with pytest.raises(BenchError):
        worst({})


@pytest.mark.parametrize("worst_on", ["Q0", "Q1"])
@pytest.mark.parametrize("order", ["Q0 first", "Q1 first"])
def test_summary_takes_the_worst_output_and_slew(worst_on, order):
    slews = [Slew("s20ps", 20), Slew("s2507ps", 2507.4)]
    outputs = ("Q0", "Q1") if order == "Q0 first" else ("Q1", "Q0")
    other = "Q1" if worst_on == "Q0" else "Q0"
    values = {(worst_on, "d0", 20): 1.0, (worst_on, "d0", 2507.4): 3.0,
              (worst_on, "d1", 20): 36.8, (worst_on, "d1", 2507.4): 0.2,
              (other, "d0", 20): 4.0, (other, "d0", 2507.4): 0.5,
              (other, "d1", 20): 33.6, (other, "d1", 2507.4): 0.1}
    print(f"two outputs, {order}, worst on {worst_on}: 36.8 % with D at 1 and 20 ps, 4.0 % with D at 0 on {other}")
    got = summary(values, outputs, slews)
    assert (got["pct"], got["d0"], got["d1"], got["slew_ps"], got["output"]) == (36.8, 4.0, 36.8, 20, worst_on)
    assert got["outputs"][other] == {"d0": 4.0, "d1": 33.6}
    assert got["slews"][2507.4] == {"d0": 3.0, "d1": 0.2}


# run logs

GOOD_LOG = [
    "q_glitch_lc_dfxtp_tspc_1_q_d0_s20ps_pct = 1.5",
    "q_glitch_lc_dfxtp_tspc_1_q_d1_s20ps_pct = 2.0",
    "q_glitch_lc_dfxtp_tspc_1_q_d0_s2507ps_pct = 0.5",
    "q_glitch_lc_dfxtp_tspc_1_q_d1_s2507ps_pct = 7.0",
    "q_glitch_lc_dfxtp_tspc_1_q_d0_pct = 1.5",
    "q_glitch_lc_dfxtp_tspc_1_q_d1_pct = 7.0",
    "q_glitch_lc_dfxtp_tspc_1_pct = 7.0",
]
LOG_SLEWS = (Slew("s20ps", 20), Slew("s2507ps", 2507.4))


def test_read_figures_takes_a_good_log():
    print("read_figures on a good log")
    got = read_figures("\n".join(GOOD_LOG), ONE_BIT, ("Q",), LOG_SLEWS)
    assert got == {("Q", "d0", 20): 1.5, ("Q", "d1", 20): 2.0, ("Q", "d0", 2507.4): 0.5, ("Q", "d1", 2507.4): 7.0}


@pytest.mark.parametrize("fault,change,reason", [
    ("garbled", lambda log: log + ["q_glitch_lc_dfxtp_tspc_1_pct = 1.2.3"], "garbled"),
    ("garbled value", lambda log: [log[0].replace("1.5", "1.5x")] + log[1:], "garbled"),
    ("unfinished", lambda log: log + ["q_glitch_lc_dfxtp_tspc_1_q_d0_s20ps_pct ="], "garbled"),
    ("unnamed", lambda log: log + ["q_glitch_lc_dfxtp_tspc_1_d0_s1000 = 0.4"], "unexpected"),
    ("other slew", lambda log: log + ["q_glitch_lc_dfxtp_tspc_1_q_d0_s1000ps_pct = 0.4"], "unexpected"),
    ("repeated", lambda log: log + [log[0]], "repeated"),
    ("not a number", lambda log: [log[0].replace("1.5", "nan")] + log[1:], "bad"),
    ("infinite", lambda log: [log[0].replace("1.5", "inf")] + log[1:], "bad"),
    ("error", lambda log: log + ["Error: measure  tran  dev1 failed"], "ngspice"),
    ("step", lambda log: ["doAnalyses: TRAN:  Timestep too small; time = 1e-9"] + log, "ngspice"),
    ("missing worst", lambda log: log[:-1], "missing figure q_glitch_lc_dfxtp_tspc_1_pct"),
    ("missing slew", lambda log: log[1:], "missing figure q_glitch_lc_dfxtp_tspc_1_q_d0_s20ps_pct"),
    ("worst off its sweep", lambda log: log[:5] + ["q_glitch_lc_dfxtp_tspc_1_q_d1_pct = 6.0",
                                                    "q_glitch_lc_dfxtp_tspc_1_pct = 6.0"], "disagrees"),
    ("worst off its states", lambda log: log[:-1] + ["q_glitch_lc_dfxtp_tspc_1_pct = 1.5"], "not the largest"),
])
def test_read_figures_refuses(fault, change, reason):
    print(f"read_figures refuses a run log with a {fault} line")
    with pytest.raises(BenchError, match=reason):
        read_figures("\n".join(change(list(GOOD_LOG))), ONE_BIT, ("Q",), LOG_SLEWS)


# deck

def pwl(deck, source):
    """[(ps, level 0 or 1)] of a PWL source in a deck."""
    lines = deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(f"{source} ") and "PWL(" in line)
    text = lines[first].split("PWL(", 1)[1]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    tokens = text.replace(")", " ").split()
    assert len(tokens) % 2 == 0
    levels = {"0": 0, "{vdd}": 1}
    return [(float(time.removesuffix("p")), levels[level]) for time, level in zip(tokens[::2], tokens[1::2])]


def ramps(points, direction):
    """(start, length) in ps of every ramp of a PWL wave towards the level direction."""
    return [(start, end - start) for (start, before), (end, after) in zip(points, points[1:])
            if before != after and after == direction]


def deck_windows(deck, cell):
    """[(state, slew name, start ps, stop ps)] of every window in a deck, named by the figure it gives."""
    found = []
    window = None
    for line in deck.splitlines():
        match = re.match(r"^let win = \(time ge (\S+)e-12\) \* \(time le (\S+)e-12\)$", line)
        if match:
            window = (float(match.group(1)), float(match.group(2)))
        match = re.match(rf'^echo "q_glitch_{cell}_q_(d[01])_(s\d+ps)_pct = ', line)
        if match:
            found.append((match.group(1), match.group(2), *window))
    return found


def test_two_bit_deck_drives_and_loads_every_pin(bench_setting):
    print(f"{TWO_BIT}: D0 and D1 on one waveform, 2 fF and a window on Q0 and Q1")
    setting = bench_setting(CASES / STUB_2B[0])
    deck = cell_deck(setting, TWO_BIT, sweep(0.8)).deck
    assert re.findall(r"^V(?:d\d) (D\d) 0 PWL\($", deck, re.M) == ["D0", "D1"]
    assert pwl(deck, "Vd0") == pwl(deck, "Vd1")
    assert re.findall(r"^Cload_\w+ (Q\d) 0 2f$", deck, re.M) == ["Q0", "Q1"]
    assert "Xdut CLK D0 D1 Q0 Q1 VDD VSS lc_mdfxtp_tspc_2b" in deck
    for output in ("q0", "q1"):
        for slew in slew_names(SHORT_SLEWS):
            for state in ("d0", "d1"):
                assert deck.count(f'echo "q_glitch_{TWO_BIT}_{output}_{state}_{slew}_pct = ') == 1


@pytest.mark.parametrize("max_ns,settle,repeats", [(2.5074, 3, 1), (0.8, 0, 1), (0.8, 2, 2), (0.0201, 1, 3)])
def test_deck_windows_hold_their_own_slew(bench_setting, max_ns, settle, repeats):
    slews = sweep(max_ns)
    print(f"sweep to {max_ns} ns, {settle} settling and {repeats} measured edges a slew: each window holds only "
          f"ramps of its slew, each rise follows a fall of that slew, and D stays put")
    deck = cell_deck(bench_setting(CASES / STUBS[0][0]), ONE_BIT, slews, settle, repeats).deck
    clock, data = pwl(deck, "Vclk"), pwl(deck, "Vd")
    rises, falls = ramps(clock, 1), ramps(clock, 0)
    moves = [time for time, _ in data[1:]]
    windows = deck_windows(deck, ONE_BIT)
    assert [(state, name) for state, name, _, _ in windows] == [(state, slew.name) for state in ("d1", "d0")
                                                                for slew in slews]
    for state, name, start, stop in windows:
        slew = next(slew for slew in slews if slew.name == name)
        ramp = slew.ps / 0.6
        inside = [(begin, length) for begin, length in rises if start <= begin < stop]
        assert len(inside) == (settle + repeats if slew == slews[0] else repeats)
        assert all(length == pytest.approx(ramp, abs=1e-3) for _, length in inside)
        assert all(length == pytest.approx(ramp, abs=1e-3) for begin, length in falls if start <= begin < stop)
        for begin, _ in inside:
            before = max(fall for fall in falls if fall[0] < begin)
            assert before[1] == pytest.approx(ramp, abs=1e-3)
        assert not any(start <= move <= stop for move in moves)
        level = max(((time, level) for time, level in data if time <= start), default=(0, 0))[1]
        assert level == (1 if state == "d1" else 0)
    for (_, _, _, stop), (_, _, start, _) in zip(windows, windows[1:]):
        assert start >= stop - 1e-6
    stop = re.search(r"^tran 5p (\S+)p 0 5p$", deck, re.M)
    assert float(stop.group(1)) == pytest.approx(windows[-1][3], abs=1e-3)


def test_data_moves_while_the_clock_is_low(bench_setting):
    print(f"D moves {LEAD} ps before each loading edge, with CLK low")
    deck = cell_deck(bench_setting(CASES / STUBS[0][0]), ONE_BIT, sweep(2.5074)).deck
    clock, data = pwl(deck, "Vclk"), pwl(deck, "Vd")
    rises, falls = ramps(clock, 1), ramps(clock, 0)
    moves = ramps(data, 1) + ramps(data, 0)
    assert len(moves) == 2
    for move, length in moves:
        assert any(begin == pytest.approx(move + LEAD, abs=1e-3) for begin, _ in rises)
        fall = max((begin, ramp) for begin, ramp in falls if begin < move)
        assert fall[0] + fall[1] < move and move + length < move + LEAD


@pytest.mark.parametrize("settle,repeats,refused", [(-1, 1, True), (0, 1, False), (3, 0, True), (3, 1, False)])
def test_train_counts(settle, repeats, refused):
    print(f"{settle} settling and {repeats} measured edges a slew {'fail' if refused else 'pass'}")
    if refused:
        with pytest.raises(BenchError, match="edges"):
            train(sweep(0.8), settle, repeats)
    else:
        assert len(train(sweep(0.8), settle, repeats).windows) == 2 * len(sweep(0.8))


def test_deck_refuses_netlist_with_other_ports(bench_setting, tmp_path):
    print("a netlist whose ports differ from the cell's pins fails")
    netlist = tmp_path / "short.spice"
    netlist.write_text(f".subckt {ONE_BIT} CLK D Q VDD\n.ends\n")
    with pytest.raises(BenchError, match="ports"):
        cell_deck(bench_setting(netlist), ONE_BIT, sweep(0.8))


# stubs through the bench

@pytest.mark.parametrize("stub,d0,d1", STUBS)
def test_bench_on_stub(stub, d0, d1, spice_env, tmp_path):
    print(f"q_glitch on {stub}: D 0 {d0} %, D 1 {d1} %, worst {max(d0, d1)} % at every slew to 800 ps")
    proc = run_bench(spice_env, tmp_path / "runs", CASES / stub, "--lib", str(LIB_A))
    assert proc.returncode == 0
    got = figures(proc.stdout)
    stem = f"q_glitch_{ONE_BIT}"
    for slew in slew_names(SHORT_SLEWS):
        assert got[f"{stem}_d0_{slew}_pct"] == pytest.approx(d0, abs=STUB_TOLERANCE)
        assert got[f"{stem}_d1_{slew}_pct"] == pytest.approx(d1, abs=STUB_TOLERANCE)
    assert not any("_s1000ps_" in name for name in got)
    assert got[f"{stem}_d0_pct"] == pytest.approx(d0, abs=STUB_TOLERANCE)
    assert got[f"{stem}_d1_pct"] == pytest.approx(d1, abs=STUB_TOLERANCE)
    assert got[f"{stem}_pct"] == pytest.approx(max(d0, d1), abs=STUB_TOLERANCE)
    print(f"  got D 0 {got[f'{stem}_d0_pct']}, D 1 {got[f'{stem}_d1_pct']}, worst {got[f'{stem}_pct']}")


def test_bench_on_two_bit_stub(spice_env, tmp_path):
    stub, glitch = STUB_2B
    print(f"q_glitch on {stub}: {glitch} % on Q1 with D at 1, Q0 still, so the worst comes from Q1")
    proc = run_bench(spice_env, tmp_path / "runs", CASES / stub, "--lib", str(LIB_A))
    assert proc.returncode == 0
    got = figures(proc.stdout)
    stem = f"q_glitch_{TWO_BIT}"
    assert got[f"{stem}_pct"] == pytest.approx(glitch, abs=STUB_TOLERANCE)
    assert got[f"{stem}_d1_pct"] == pytest.approx(glitch, abs=STUB_TOLERANCE)
    assert got[f"{stem}_d0_pct"] == pytest.approx(0.0, abs=STUB_TOLERANCE)
    assert got[f"{stem}_q1_pct"] == pytest.approx(glitch, abs=STUB_TOLERANCE)
    assert got[f"{stem}_q0_pct"] == pytest.approx(0.0, abs=STUB_TOLERANCE)
    for slew in slew_names(SHORT_SLEWS):
        assert got[f"{stem}_d1_{slew}_pct"] == pytest.approx(glitch, abs=STUB_TOLERANCE)
        assert got[f"{stem}_q1_d1_{slew}_pct"] == pytest.approx(glitch, abs=STUB_TOLERANCE)
        assert got[f"{stem}_q0_d1_{slew}_pct"] == pytest.approx(0.0, abs=STUB_TOLERANCE)
    assert "on Q1" in proc.stderr


def test_corner_bench_on_stub(spice_env, tmp_path):
    stub, d0, d1 = STUBS[1]
    print(f"q_glitch --corners on {stub}: every corner and the worst at {max(d0, d1)} %")
    proc = run_bench(spice_env, tmp_path / "runs", CASES / stub, "--corners", "--lib", str(LIB_A))
    assert proc.returncode == 0
    got = figures(proc.stdout)
    stem = f"q_glitch_corners_{ONE_BIT}"
    assert len(corners()) == 20
    for corner in corners():
        name = corner_name(*corner)
        assert got[f"{stem}_{name}_d0_pct"] == pytest.approx(d0, abs=STUB_TOLERANCE)
        assert got[f"{stem}_{name}_d1_pct"] == pytest.approx(d1, abs=STUB_TOLERANCE)
        assert got[f"{stem}_{name}_pct"] == pytest.approx(max(d0, d1), abs=STUB_TOLERANCE)
        assert (tmp_path / "runs" / f"{ONE_BIT}_{name}" / "run.sp").is_file()
    assert got[f"{stem}_pct"] == pytest.approx(max(d0, d1), abs=STUB_TOLERANCE)
    assert len([name for name in got if name.startswith(f"{stem}_worst_at_")]) == 1
    assert f"{stem}_worst_slew_ps" in got


def test_bench_on_slew_stub(spice_env, tmp_path):
    print(f"q_glitch on {STUB_SLEW}: Q moves by 2 ps over the ramp length, so each window reads its own slew")
    proc = run_bench(spice_env, tmp_path / "runs", CASES / STUB_SLEW, "--lib", str(LIB_A))
    assert proc.returncode == 0
    got = figures(proc.stdout)
    stem = f"q_glitch_{ONE_BIT}"
    for slew in SHORT_SLEWS:
        ramp = slew / 0.6
        expected = 100 * 2 / ramp * (1 - math.exp(-ramp / 6))
        for state in ("d0", "d1"):
            value = got[f"{stem}_{state}_{slew_name(slew)}_pct"]
            print(f"  {slew} ps, {state}: {value:.4f} %, expected {expected:.4f} %")
            assert value == pytest.approx(expected, rel=SLEW_STUB_TOLERANCE)


# failures

def test_corner_bench_names_every_failing_corner(spice_env, tmp_path):
    print("q_glitch --corners on a netlist ngspice cannot read exits non-zero and names every corner")
    proc = run_bench(spice_env, tmp_path / "runs", CASES / "q_glitch_broken.spice", "--corners", "--lib", str(LIB_A))
    assert proc.returncode != 0
    for corner in corners():
        assert f"FAILED {ONE_BIT} at {corner_name(*corner)}: ngspice" in proc.stderr
    assert "_pct = " not in proc.stdout


@pytest.mark.parametrize("corners_option", [[], ["--corners"]])
@pytest.mark.parametrize("netlist", [None, "no_such_netlist.spice"])
def test_bench_without_netlist(netlist, corners_option, spice_env, tmp_path):
    print(f"q_glitch {' '.join(corners_option)} with $SIGNOFF_NETLIST {'unset' if netlist is None else 'missing'} fails")
    proc = run_bench(spice_env, tmp_path / "runs", netlist and tmp_path / netlist, *corners_option)
    assert proc.returncode != 0
    assert "SIGNOFF_NETLIST" in proc.stderr
    assert "_pct = " not in proc.stdout


def test_bench_without_liberty(spice_env, tmp_path):
    print("q_glitch with a Liberty that does not exist fails before any run")
    missing = tmp_path / "lean_clock_nokit.lib"
    proc = run_bench(spice_env, tmp_path / "runs", CASES / STUBS[0][0], "--lib", str(missing))
    assert proc.returncode != 0
    assert missing.name in proc.stderr and ONE_BIT in proc.stderr
    assert not (tmp_path / "runs" / f"{ONE_BIT}_tt").exists()


# one point, simulated again

def test_one_point_against_own_deck(spice_env, tmp_path, monkeypatch):
    print(f"{ONE_BIT} schematic at tt 1.2 V 25 C, slews {CHECK_SLEWS} ps: bench deck against .meas MIN/MAX "
          f"within {CHECK_TOLERANCE} points")
    for name in ("SPICE_USERINIT_DIR", "PDK_ROOT", "PDK", "OMP_NUM_THREADS"):
        monkeypatch.setenv(name, spice_env[name])
    bench_dir = tmp_path / "bench"
    bench_dir.mkdir()
    setting = Setting(Corner("tt", "tt", 1.2, 25), HEADER.read_text(), cdl_as_spice(bench_dir), bench_dir)
    slews = [Slew(slew_name(ps), ps) for ps in CHECK_SLEWS]
    got = run_task(cell_deck(setting, ONE_BIT, slews), spiceinit_text())["values"]

    own = (CASES / "q_glitch_check.sp").read_text()
    for slew in CHECK_SLEWS:
        folder = tmp_path / f"own_{slew}"
        folder.mkdir()
        cdl_as_spice(folder)
        deck = re.sub(r"^\.param slew_ps=.*$", f".param slew_ps={slew}", own, flags=re.M)
        meas = {}
        for line in ngspice(folder, deck, spice_env).splitlines():
            match = re.match(r"^([ql][01]_(?:lo|hi))\s*=\s*(\S+)", line.strip())
            if match:
                meas[match.group(1)] = float(match.group(2))
        # the first slew's window opens after the loading edge, the others hold one edge
        window = "l" if slew == CHECK_SLEWS[0] else "q"
        vdd = 1.2
        own_d1 = max(vdd - meas[f"{window}1_lo"], meas[f"{window}1_hi"] - vdd) / vdd * 100
        own_d0 = max(meas[f"{window}0_hi"], -meas[f"{window}0_lo"]) / vdd * 100
        bench_d0, bench_d1 = got["Q", "d0", slew], got["Q", "d1", slew]
        print(f"  {slew} ps: D 0 bench {bench_d0:.4f} own {own_d0:.4f}, D 1 bench {bench_d1:.4f} own {own_d1:.4f}")

        # check the point can tell a factor of 2 or swapped windows
        assert max(own_d0, own_d1) / 2 > 2 * CHECK_TOLERANCE
        assert abs(own_d0 - own_d1) > 2 * CHECK_TOLERANCE
        assert math.isfinite(bench_d0) and math.isfinite(bench_d1)
        assert bench_d0 == pytest.approx(own_d0, abs=CHECK_TOLERANCE)
        assert bench_d1 == pytest.approx(own_d1, abs=CHECK_TOLERANCE)
