"""Q glitch across process, supply and temperature."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lean_clock.bench import BenchError, header_at
from lean_clock.characterise import corner_name

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "q_glitch.sp"
CELL = "lc_dfxtp_tspc_1"
BENCH = "q_glitch_corners"

# Supplies and temperatures bracket the kit's Liberty: slow 1.08 V 125 C, fast 1.32 V -40 C
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.32)
TEMPS = (-40, 125)
# one ngspice run a core that this process may use
JOBS = len(os.sched_getaffinity(0))

VDD_PARAM = re.compile(r"^\.param\s+vdd\s*=", re.I)
OWN_MODELS = re.compile(r"^\.(lib|include|inc|temp)\b", re.I)
SPICE_ERROR = re.compile(r"\berror\b|aborted|timestep too small|singular matrix", re.I)


def corners():
    return [(p, v, t) for p in PROCESSES for v in SUPPLIES for t in TEMPS]


def corner_words(process, vdd, temp):
    return f"{process} {vdd:.2f} V {temp} C"


def worst_of(results):
    """Return (corner, value) of the largest result; a tie goes to the corner that sorts first."""
    if not results:
        raise BenchError("no corner results to choose from")
    for corner, value in results.items():
        if not math.isfinite(value):
            raise BenchError(f"{corner}: result {value} is not a number")
    return min(results.items(), key=lambda item: (-item[1], item[0]))


def corner_deck(deck, header, netlist, process, vdd, temp):
    """benches/q_glitch.sp at one corner, laid out as signoff lays out a deck run."""
    lines = deck.splitlines()
    body = []
    supplies = 0
    for line in lines[1:]:
        word = line.strip()
        if word.lower() == ".end":
            break
        if OWN_MODELS.match(word):
            raise BenchError(f"{DECK.name} brings its own '{word}', which this bench does not drop")
        if VDD_PARAM.match(word):
            supplies += 1
            line = f".param vdd={vdd}"
        body.append(line)
    if supplies != 1:
        raise BenchError(f"{DECK.name} sets vdd {supplies} times; expected once")
    return "\n".join([
        f"{lines[0]} at {corner_words(process, vdd, temp)}",
        header_at(header, process, vdd, temp),
        f".include {netlist}",
        *body,
        ".end",
        "",
    ])


def read_figures(log, cell=CELL):
    """Figures of one run of the deck, checked for completeness and consistency."""
    prefix = f"q_glitch_{cell}_"
    figure = re.compile(rf"^{prefix}(d[01])(?:_s(\d+)ps)?_pct = (\S+)$")
    worst = re.compile(rf"^{prefix}pct = (\S+)$")
    found = {}
    for line in log.splitlines():
        line = line.strip()
        if SPICE_ERROR.search(line):
            raise BenchError(f"ngspice: {line}")
        if not line.startswith("q_glitch"):
            continue
        match = figure.match(line) or worst.match(line)
        if not match:
            raise BenchError(f"garbled output line '{line}'")
        key = match.groups()[:-1] if len(match.groups()) > 1 else ("worst", None)
        try:
            value = float(match.groups()[-1])
        except ValueError:
            raise BenchError(f"garbled output line '{line}'") from None
        if not math.isfinite(value) or key in found:
            raise BenchError(f"bad or repeated figure '{line}'")
        found[key] = value

    # check the sweep against the deck's own worst-of
    slews = sorted({int(slew) for _, slew in found if slew is not None})
    for state in ("d0", "d1"):
        if (state, None) not in found:
            raise BenchError(f"missing figure {prefix}{state}_pct")
        sweep = [found.get((state, str(s))) for s in slews]
        if not sweep or None in sweep:
            raise BenchError(f"missing per-slew figures of {state}")
        if abs(max(sweep) - found[(state, None)]) > 1e-9 * max(1.0, max(sweep)):
            raise BenchError(f"{prefix}{state}_pct disagrees with its sweep")
    if ("worst", None) not in found:
        raise BenchError(f"missing figure {prefix}pct")
    d0, d1 = found[("d0", None)], found[("d1", None)]
    if abs(max(d0, d1) - found[("worst", None)]) > 1e-9 * max(1.0, d0, d1):
        raise BenchError(f"{prefix}pct is not the larger of d0 and d1")

    per_slew = {s: max(found[("d0", str(s))], found[("d1", str(s))]) for s in slews}
    return {
        "d0": d0,
        "d1": d1,
        "pct": found[("worst", None)],
        "slew_ps": min(per_slew, key=lambda s: (-per_slew[s], s)),
    }


def spiceinit_text():
    """Signoff's ngspice start-up file, held to one thread."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    source = Path(folder) / ".spiceinit" if folder else None
    if source is None or not source.is_file():
        raise BenchError("SPICE_USERINIT_DIR holds no .spiceinit (the kit's OSDI models load from it)")
    return source.read_text().rstrip("\n") + "\nset num_threads=1\n"


def run_corner(deck, header, netlist, spiceinit, workdir, process, vdd, temp, timeout=1800):
    """Run one corner in its own folder and return its figures."""
    name = corner_name(process, vdd, temp)
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(corner_deck(deck, header, netlist, process, vdd, temp))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        proc = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, env=env,
            capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0:
        last = [l for l in log.splitlines() if SPICE_ERROR.search(l)] or log.splitlines()[-1:]
        raise BenchError(f"{name}: ngspice exited {proc.returncode}: {' | '.join(last[:3])}")
    try:
        figures = read_figures(log)
    except BenchError as err:
        raise BenchError(f"{name}: {err}") from None
    figures["seconds"] = time.monotonic() - start
    return figures


def required_env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time, one thread each")
    args = parser.parse_args(argv)
    start = time.monotonic()

    # read what signoff gives
    try:
        netlist = Path(required_env("SIGNOFF_NETLIST"))
        header = Path(required_env("SIGNOFF_HEADER")).read_text()
        workdir = Path(required_env("SIGNOFF_DIR"))
        if not netlist.is_file():
            raise BenchError(f"$SIGNOFF_NETLIST {netlist} does not exist")
        netlist.read_text()
        deck = DECK.read_text()
        spiceinit = spiceinit_text()
        for process, vdd, temp in corners():
            corner_deck(deck, header, netlist, process, vdd, temp)
    except (BenchError, OSError) as err:
        print(f"{BENCH}: {err}", file=sys.stderr)
        return 2

    # run the corners
    todo = corners()
    jobs = max(1, min(args.jobs, len(todo)))
    print(f"{BENCH}: {len(todo)} corners of {CELL}, {jobs} ngspice runs at a time", file=sys.stderr, flush=True)
    results, failed = {}, []

    def one(corner):
        return corner, run_corner(deck, header, netlist, spiceinit, workdir, *corner)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, c) for c in todo]
        for future in futures:
            try:
                corner, figures = future.result()
            except BenchError as err:
                failed.append(str(err))
                print(f"{BENCH}: FAILED {err}", file=sys.stderr, flush=True)
                continue
            results[corner] = figures
            print(f"{BENCH}: {corner_name(*corner)} {figures['pct']:.3f} % at {figures['slew_ps']} ps "
                  f"(D 0 {figures['d0']:.3f}, D 1 {figures['d1']:.3f}), {figures['seconds']:.0f} s",
                  file=sys.stderr, flush=True)
    if failed:
        print(f"{BENCH}: {len(failed)} of {len(todo)} corners failed", file=sys.stderr)
        return 1

    # print each corner, then the worst
    stem = f"{BENCH}_{CELL}"
    for corner in todo:
        name, figures = corner_name(*corner), results[corner]
        print(f"{stem}_{name}_d0_pct = {figures['d0']:.5g}")
        print(f"{stem}_{name}_d1_pct = {figures['d1']:.5g}")
        print(f"{stem}_{name}_pct = {figures['pct']:.5g}")
    corner, value = worst_of({c: f["pct"] for c, f in results.items()})
    print(f"{stem}_pct = {value:.5g}")
    print(f"{stem}_worst_at_{corner_name(*corner)}_pct = {value:.5g}")
    print(f"{stem}_worst_slew_ps = {results[corner]['slew_ps']}")
    print(f"worst corner {corner_words(*corner)}, clock slew {results[corner]['slew_ps']} ps")
    print(f"{BENCH}: {len(todo)} corners in {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
