"""The static flop against the kit flops."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from lean_clock import ROOT, FlowError
from lean_clock.characterise import PUSH_OUT, kit_axes
from lean_clock.datasheet import cell_size, git_commit, plain, shown, table
from lean_clock.kit_reference import GENERATOR as REFERENCE_GENERATOR
from lean_clock.kit_reference import LIBRARY_CELL, optional, read_reference
from lean_clock.kit_reference import REPORT as REFERENCE
from lean_clock.liberty import NS, PF
from lean_clock.template import SOURCES, kit_root
from lean_clock.verilog import DELAY_POINT

GENERATOR = "python -m lean_clock.ms_vs_kit"
REPORT = ROOT / "reports" / "ms_vs_kit.md"
LEF = ROOT / "lef" / f"{LIBRARY_CELL}.lef"
PENDING = ROOT / "signoff" / "pending"
KEY = "study:ms_vs_kit_"
COMMIT_ROW = "| commit |"

CORNERS = ("tt", "ss")
# the kit flop of the timing and width targets, and that of the clock load and energy targets
TIMING_FLOP = "sg13g2_dfrbpq_1"
POWER_FLOP = "sg13g2_dfrbp_1"
CELLS = (LIBRARY_CELL, TIMING_FLOP, POWER_FLOP)
SENSES = ("rise", "fall")
MEASURES = ("clock_to_q_rise", "clock_to_q_fall", "setup_rise", "setup_fall", "hold_rise", "hold_fall",
            "clk_rise_capacitance", "clk_fall_capacitance", "energy_d0", "energy_d1")
# measures of the kit cells shown beside the kit's own Liberty
LIBERTY_MEASURES = tuple(measure for measure in MEASURES if not measure.startswith("energy"))

# a sum of two figures can miss an equal sum by a rounding error, so a margin this far below 0 is still met
MARGIN_TOLERANCE = 1e-9


def say(text):
    print(f"ms_vs_kit: {text}", flush=True)


@dataclass(frozen=True)
class Verdict:
    """One target at one corner, at the point where its margin is least."""

    target: str
    corner: str | None
    unit: str
    figure: float
    limit: float
    kit_cell: str | None
    point: str

    @property
    def margin(self):
        return self.limit - self.figure

    @property
    def met(self):
        return self.margin >= -MARGIN_TOLERANCE

    @property
    def key(self):
        return KEY + self.target + (f"_{self.corner}" if self.corner else "")

    def figures(self):
        return f"{plain(self.figure)} {self.unit} against {plain(self.limit)} {self.unit} ({self.point})"

    def text(self):
        where = f" at {self.corner}" if self.corner else ""
        return f"{self.target}{where}: {self.figures()}, {'met' if self.met else 'not met'}"


def worst(verdicts):
    """The verdict with the least margin, the first of equal ones."""
    return min(verdicts, key=lambda verdict: verdict.margin)


# the kit reference table

class Reference:
    """The rows of the kit reference table by cell, corner and measure."""

    def __init__(self, path=REFERENCE):
        self.path = Path(path)
        self.rows = {}
        for item in read_reference(self.path):
            self.rows.setdefault((item.cell, item.corner, item.measure), []).append(item)

        # name every missing row at once
        missing = [f"{measure} of {cell} at {corner}" for cell in CELLS for corner in CORNERS
                   for measure in MEASURES if (cell, corner, measure) not in self.rows]
        if missing:
            more = f" and {len(missing) - 4} more" if len(missing) > 4 else ""
            raise FlowError(f"{self.path}: no {', '.join(missing[:4])}{more}")

    def points(self, cell, corner, measure):
        """{(data slew, clock slew, load): row} of one measure."""
        return {(item.data_slew_ns, item.clock_slew_ns, item.load_pf): item
                for item in self.rows[cell, corner, measure]}

    def pairs(self, corner, measure, kit_cell):
        """(library row, kit row) at every point; both cells must have the same points."""
        ours, theirs = (self.points(cell, corner, measure) for cell in (LIBRARY_CELL, kit_cell))
        alone = [point for point in [*ours, *theirs] if point not in ours or point not in theirs]
        if alone:
            raise FlowError(f"{self.path}: {measure} at {corner} has {LIBRARY_CELL} and {kit_cell} at different "
                            f"points ({point_text(measure, *alone[0])} in only one)")
        return [(ours[point], theirs[point]) for point in ours]

    def at(self, cell, corner, measure, point):
        """The row of one measure at a point."""
        found = self.points(cell, corner, measure)
        if point not in found:
            raise FlowError(f"{self.path}: {cell} at {corner} has no {measure} at {at_text(*point)}")
        return found[point]


def at_text(data_slew=None, clock_slew=None, load=None):
    """A point of the table in ps and fF (data 18.6 ps, clock 96.6 ps)."""
    return ", ".join(f"{name} {plain(value * 1e3)} {unit}" for name, value, unit in
                     (("data", data_slew, "ps"), ("clock", clock_slew, "ps"), ("load", load, "fF"))
                     if value is not None)


def point_text(measure, data_slew=None, clock_slew=None, load=None):
    """A measure and its point as the page names it (hold_fall, data 18.6 ps, clock 96.6 ps)."""
    return f"{measure}, {at_text(data_slew, clock_slew, load)}"


def row_point(measure, item):
    return point_text(measure, item.data_slew_ns, item.clock_slew_ns, item.load_pf)


def delay_point(kit):
    """(data slew, clock slew, load) of clock-to-Q in the table, the kit's second slew and load index point."""
    slews, loads = kit_axes(kit)

    # round as the table is written, so that the point is a key of its rows
    return (None, float(optional(slews[DELAY_POINT[0]] / NS)), float(optional(loads[DELAY_POINT[1]] / PF)))


# targets

def delay_rows(reference, corner, sense, point):
    """(library row, kit flop row) of clock-to-Q at the delay point."""
    return tuple(reference.at(cell, corner, f"clock_to_q_{sense}", point) for cell in (LIBRARY_CELL, TIMING_FLOP))


def clock_to_q(reference, corner, point):
    verdicts = []
    for sense in SENSES:
        ours, theirs = delay_rows(reference, corner, sense, point)
        verdicts.append(Verdict("clock_to_q", corner, ours.unit, ours.value, theirs.value, TIMING_FLOP,
                                row_point(f"clock_to_q_{sense}", ours)))
    return worst(verdicts)


def hold(reference, corner):
    verdicts = []
    for sense in SENSES:
        measure = f"hold_{sense}"
        pairs = reference.pairs(corner, measure, TIMING_FLOP)
        fastest = min(ours.clock_slew_ns for ours, _ in pairs)

        # at the fastest clock the limit is 0 ps, elsewhere the kit flop's own hold
        for ours, theirs in pairs:
            fixed = ours.clock_slew_ns == fastest
            verdicts.append(Verdict("hold", corner, ours.unit, ours.value, 0.0 if fixed else theirs.value,
                                    None if fixed else TIMING_FLOP, row_point(measure, ours)))
    return worst(verdicts)


def setup_plus_clock_to_q(reference, corner, point):
    verdicts = []
    for sense in SENSES:
        ours_delay, theirs_delay = delay_rows(reference, corner, sense, point)
        for ours, theirs in reference.pairs(corner, f"setup_{sense}", TIMING_FLOP):
            verdicts.append(Verdict("setup_plus_clock_to_q", corner, ours.unit, ours.value + ours_delay.value,
                                    theirs.value + theirs_delay.value, TIMING_FLOP,
                                    row_point(f"setup_{sense} + clock_to_q_{sense}", ours)))
    return worst(verdicts)


def against_power_flop(reference, corner, target, measures):
    verdicts = [Verdict(target, corner, ours.unit, ours.value, theirs.value, POWER_FLOP, row_point(measure, ours))
                for measure in measures for ours, theirs in reference.pairs(corner, measure, POWER_FLOP)]
    return worst(verdicts)


def width(lef, kit_lef, kit):
    ours, theirs = cell_size(lef, LIBRARY_CELL, kit), cell_size(kit_lef, TIMING_FLOP, kit)
    point = f"{ours['width']} um against {theirs['width']} um, {theirs['site']} {theirs['site_width']} um"
    return Verdict("width", None, "sites", ours["sites"], theirs["sites"], TIMING_FLOP, point)


def targets(reference, lef, kit_lef, kit):
    """{corner: verdicts} of every target; width, being the same at each corner, is one verdict in both."""
    point = delay_point(kit)
    size = width(lef, kit_lef, kit)
    found = {}
    for corner in CORNERS:
        found[corner] = [
            clock_to_q(reference, corner, point),
            hold(reference, corner),
            setup_plus_clock_to_q(reference, corner, point),
            against_power_flop(reference, corner, "clk_capacitance", ("clk_rise_capacitance", "clk_fall_capacitance")),
            against_power_flop(reference, corner, "energy", ("energy_d0", "energy_d1")),
            size]
    return found


def every_verdict(by_corner):
    """Each verdict once, in the order of the page."""
    unique = []
    for found in by_corner.values():
        unique += [verdict for verdict in found if verdict not in unique]
    return unique


# the pending list

def read_pending(path=PENDING):
    """{key: reason} of a pending list."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise FlowError(f"{path}: pending list not found") from None
    rows = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise FlowError(f"{path} line {number}: {parts[0]} has no reason")
        if parts[0] in rows:
            raise FlowError(f"{path} line {number}: {parts[0]} is listed twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def pending_check(found, pending):
    """(unmet verdicts without a pending row, study:ms_vs_kit_ keys of a met target or of no target)."""
    by_key = {verdict.key: verdict for verdict in found}
    unlisted = [verdict for verdict in found if not verdict.met and verdict.key not in pending]
    stale = [key for key in pending if key.startswith(KEY) and (key not in by_key or by_key[key].met)]
    return unlisted, stale


# the page

def figure_text(value, unit):
    return f"{plain(value)} {unit}"


def target_rows(found):
    return [[verdict.target, figure_text(verdict.figure, verdict.unit), figure_text(verdict.limit, verdict.unit),
             verdict.kit_cell or "none", verdict.point, "yes" if verdict.met else "no"] for verdict in found]


def liberty_rows(reference, corner, point):
    """The project's figure of each kit cell beside the kit's Liberty, constraints at the fastest grid point."""
    rows = []
    for measure in LIBERTY_MEASURES:
        if measure.startswith("clock_to_q"):
            at = point
        else:
            points = reference.points(TIMING_FLOP, corner, measure)
            at = min(points, key=lambda key: (key[0] or 0.0, key[1] or 0.0))
        cells = []
        for cell in (TIMING_FLOP, POWER_FLOP):
            item = reference.at(cell, corner, measure, at)
            kit = "none" if item.kit_value is None else plain(item.kit_value)
            cells += [plain(item.value), kit + (" (interpolated)" if item.kit_from == "interpolated" else "")]
        rows.append([point_text(measure, *at), *cells, item.unit])
    return rows


def markdown(reference, by_corner, point, lef, kit_lef, kit):
    kit_shown = f"the kit's {Path(kit_lef).relative_to(kit)}" if Path(kit_lef).is_relative_to(kit) else shown(kit_lef)
    _, clock_slew, load = point
    lines = [f"# {LIBRARY_CELL} against the kit flops", "",
             f"Generated by `{GENERATOR}` from {shown(reference.path)} and the LEF; do not edit it by hand.", "",
             f"{LIBRARY_CELL} is judged against the kit's {TIMING_FLOP} for clock-to-Q, setup, hold and width, and "
             f"against {POWER_FLOP} for CLK capacitance and clock energy, at {' and '.join(CORNERS)}. Every figure "
             f"of the three cells comes from the project's own characteriser and clock_charge bench, so the cells "
             f"are measured alike.", "",
             "## Targets", "",
             f"A target is met when the figure of {LIBRARY_CELL} is at most its limit. Each row of the corner tables "
             f"gives the figure and the limit at the point where the margin is least. List every unmet target in "
             f"signoff/pending as `{KEY}TARGET_CORNER` (`{KEY}width` for the width, which is the same at every "
             f"corner), because `{GENERATOR} --check` fails on an unmet target without a row and on a row of a met "
             f"one.", "",
             *table(["target", "figures", "limit"], [
                 ["clock_to_q", "clock_to_q_rise and clock_to_q_fall", f"those of {TIMING_FLOP}"],
                 ["hold", "hold_rise and hold_fall at every point of the constraint grid",
                  f"0 ps at the fastest clock slew of the grid, elsewhere that of {TIMING_FLOP} at the same slews"],
                 ["setup_plus_clock_to_q", "setup_rise + clock_to_q_rise and setup_fall + clock_to_q_fall at "
                  "every point of the constraint grid", f"the same sums of {TIMING_FLOP}"],
                 ["clk_capacitance", "clk_rise_capacitance and clk_fall_capacitance, as written to the Liberty",
                  f"those of {POWER_FLOP}"],
                 ["energy", "energy per cycle with D held at 0 (energy_d0) and at 1 (energy_d1)",
                  f"those of {POWER_FLOP}"],
                 ["width", "width in sites from the LEF", f"that of {TIMING_FLOP} in the kit's LEF"]]), "",
             f"Clock-to-Q is read at one point only, a clock slew of {plain(clock_slew * 1e3)} ps and a load of "
             f"{plain(load * 1e3)} fF (the kit's second slew and load index points), and the setup plus clock-to-Q "
             f"target adds that one figure to the setup time at every point of the grid. The setup and hold limits "
             f"are the project characteriser's, found where clock-to-Q is pushed out by {PUSH_OUT:.0%}, not by the "
             f"kit's own criterion, so they are compared only with the project's figures of the kit cells.", ""]

    # a target table and a Liberty table each corner
    for corner, found in by_corner.items():
        lines += [f"## {corner}", "",
                  *table(["target", LIBRARY_CELL, "limit", "kit cell", "point", "met"], target_rows(found)), "",
                  f"The project's figures of the kit cells at {corner} beside the kit's Liberty, setup and hold at "
                  f"the fastest point of the grid:", "",
                  *table(["figure", f"{TIMING_FLOP}", "its Liberty", f"{POWER_FLOP}", "its Liberty", "unit"],
                         liberty_rows(reference, corner, point)), ""]

    # runs
    lines += ["## Runs", "",
              *table(["run", "source", "made by"], [
                  ["figures", shown(reference.path), f"`{REFERENCE_GENERATOR} --library`"],
                  ["width", shown(lef), "`make layouts` (python -m lean_clock.abstract)"],
                  ["kit width", kit_shown, "the IHP SG13G2 kit"],
                  ["page", "this page", f"`{GENERATOR}`"],
                  ["commit", git_commit(), "`git rev-parse --short HEAD`"]])]
    return "\n".join(lines) + "\n"


# command line

def judge(csv=REFERENCE, lef=LEF, kit=None, kit_lef=None):
    """(reference, verdicts by corner, clock-to-Q point, kit root, kit LEF)."""
    kit = Path(kit) if kit else kit_root()
    kit_lef = Path(kit_lef) if kit_lef else kit / SOURCES["cell_lef"]
    reference = Reference(csv)
    say(f"read {shown(reference.path)}, {shown(lef)} and {shown(kit_lef)}")
    by_corner = targets(reference, lef, kit_lef, kit)
    for verdict in every_verdict(by_corner):
        say(verdict.text())
    return reference, by_corner, delay_point(kit), kit, kit_lef


def write_page(csv=REFERENCE, lef=LEF, kit=None, kit_lef=None, out=REPORT):
    """Write the page; the unmet verdicts."""
    reference, by_corner, point, kit, kit_lef = judge(csv, lef, kit, kit_lef)
    text = markdown(reference, by_corner, point, lef, kit_lef, kit)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    say(f"wrote {shown(out)}")
    unmet = [verdict for verdict in every_verdict(by_corner) if not verdict.met]
    for verdict in unmet:
        say(f"not met: {verdict.key} {verdict.figures()}")
    return unmet


def check(csv=REFERENCE, lef=LEF, kit=None, kit_lef=None, pending=PENDING):
    """Print the unmet targets without a pending row and the stale rows; True when there are none."""
    _, by_corner, _, _, _ = judge(csv, lef, kit, kit_lef)
    unlisted, stale = pending_check(every_verdict(by_corner), read_pending(pending))
    for verdict in unlisted:
        say(f"not met and not in {shown(pending)}: {verdict.key} {verdict.figures()}")
    for key in stale:
        say(f"in {shown(pending)} but met or no target: {key}")
    say(f"{len(unlisted)} unmet targets without a pending row, {len(stale)} pending rows of met or unknown targets")
    return not unlisted and not stale


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=f"Judge {LIBRARY_CELL} against {TIMING_FLOP} and "
                                     f"{POWER_FLOP} from the kit reference table and write reports/ms_vs_kit.md.")
    parser.add_argument("--csv", type=Path, default=REFERENCE, help="kit reference table (default "
                        "reports/kit_reference.csv)")
    parser.add_argument("--lef", type=Path, default=LEF, help=f"LEF of {LIBRARY_CELL} (default lef/{LEF.name})")
    parser.add_argument("--kit", type=Path, help="kit root (default $PDK_ROOT/ihp-sg13g2)")
    parser.add_argument("--kit-lef", type=Path, help="the kit's cell LEF (default from the kit root)")
    parser.add_argument("--out", type=Path, default=REPORT, help="the page (default reports/ms_vs_kit.md)")
    parser.add_argument("--pending", type=Path, default=PENDING, help="default signoff/pending")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; fail on an unmet target without a pending row or a row of a met one")
    args = parser.parse_args(argv)
    try:
        if args.check:
            return 0 if check(args.csv, args.lef, args.kit, args.kit_lef, args.pending) else 1
        write_page(args.csv, args.lef, args.kit, args.kit_lef, args.out)
    except FlowError as error:
        print(f"ms_vs_kit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
