"""The static flop against the kit flops: targets, worst points, pending rows and the page."""

from dataclasses import replace
from pathlib import Path

import pytest

from lean_clock import ROOT, FlowError
from lean_clock.cells import read_cells
from lean_clock.kit_reference import REPORT as REFERENCE
from lean_clock.kit_reference import read_reference, write_reference
from lean_clock.ms_vs_kit import (COMMIT_ROW, LEF, POWER_FLOP, REPORT, TIMING_FLOP, Reference, Verdict, check,
                                  every_verdict,
                                  main, pending_check, read_pending, targets, worst, write_page)
from lean_clock.template import SOURCES
from lean_clock.verilog import cell_figures, read_library

from conftest import KIT

CASES = Path(__file__).resolve().parent / "cases" / "ms_vs_kit"
MET = CASES / "met.csv"
MIXED = CASES / "mixed.csv"
NARROW = CASES / "lc_dfxtp_ms_1.lef"
WIDE = CASES / "lc_dfxtp_ms_1_wide.lef"
KIT_WIDE = CASES / "kit_wide.lef"
KIT_LEF = KIT / SOURCES["cell_lef"]
CELL = "lc_dfxtp_ms_1"
FAST, SLOW = 0.0186, 0.3294


def edited(tmp_path, edits, source=MET):
    """A copy of a fixture table with figures of lc_dfxtp_ms_1 set, edits by (corner, measure, data, clock)."""
    rows = read_reference(source)
    left = dict(edits)
    for number, item in enumerate(rows):
        key = (item.corner, item.measure, item.data_slew_ns, item.clock_slew_ns)
        if item.cell == CELL and key in left:
            rows[number] = replace(item, value=left.pop(key))
    assert not left, f"no rows for {left}"
    return write_reference(rows, tmp_path / "kit_reference.csv")


def dropped(tmp_path, keep, source=MET):
    rows = [item for item in read_reference(source) if keep(item)]
    return write_reference(rows, tmp_path / "kit_reference.csv")


def judged(csv, lef=NARROW, kit_lef=KIT_LEF):
    """{(target, corner): verdict}; the width is filed under each corner."""
    found = targets(Reference(csv), lef, kit_lef, KIT)
    verdicts = {(verdict.target, corner): verdict for corner, listed in found.items() for verdict in listed}
    for verdict in verdicts.values():
        print(f"  {verdict.text()}")
    return verdicts


# every target met

def test_fixture_meets_every_target_at_its_least_margin():
    verdicts = judged(MET)
    assert len(verdicts) == 12 and all(verdict.met for verdict in verdicts.values())
    expected = {
        ("clock_to_q", "tt"): (231.5, 233.0, TIMING_FLOP, "clock_to_q_fall, clock 96.6 ps, load 23.4 fF"),
        ("hold", "tt"): (-7.5, -5.0, TIMING_FLOP, "hold_rise, data 18.6 ps, clock 329.4 ps"),
        ("setup_plus_clock_to_q", "tt"): (381.5, 384.5, TIMING_FLOP,
                                          "setup_fall + clock_to_q_fall, data 18.6 ps, clock 18.6 ps"),
        ("clk_capacitance", "tt"): (2.5, 3.3, POWER_FLOP, "clk_fall_capacitance, clock 18.6 ps"),
        ("energy", "tt"): (24.5, 25.5, POWER_FLOP, "energy_d1, clock 96.6 ps"),
        ("width", "tt"): (27, 27, TIMING_FLOP, "12.96 um against 12.96 um, CoreSite 0.48 um"),
    }
    for key, (figure, limit, cell, point) in expected.items():
        verdict = verdicts[key]
        assert (verdict.figure, verdict.limit, verdict.kit_cell, verdict.point) == \
            (pytest.approx(figure), pytest.approx(limit), cell, point), key


# each target just past its limit

# (target, corner, edited row, value at the limit, limit, kit cell)
LIMITS = [
    ("clock_to_q", "tt", ("tt", "clock_to_q_rise", None, 0.0966), 232.0, 232.0, TIMING_FLOP),
    ("clock_to_q", "ss", ("ss", "clock_to_q_fall", None, 0.0966), 349.5, 349.5, TIMING_FLOP),
    ("hold", "tt", ("tt", "hold_fall", SLOW, FAST), 0.0, 0.0, None),
    ("hold", "ss", ("ss", "hold_rise", FAST, FAST), 0.0, 0.0, None),
    ("hold", "tt", ("tt", "hold_rise", SLOW, SLOW), -20.0, -20.0, TIMING_FLOP),
    ("hold", "ss", ("ss", "hold_fall", FAST, SLOW), -18.0, -18.0, TIMING_FLOP),
    # setup 225.75 + clock-to-Q 348 of the kit flop, less the cell's clock-to-Q of 345
    ("setup_plus_clock_to_q", "ss", ("ss", "setup_rise", FAST, SLOW), 228.75, 573.75, TIMING_FLOP),
    # setup 170 + 233 less 231.5
    ("setup_plus_clock_to_q", "tt", ("tt", "setup_fall", SLOW, SLOW), 171.5, 403.0, TIMING_FLOP),
    ("clk_capacitance", "ss", ("ss", "clk_rise_capacitance", None, FAST), 3.168, 3.168, POWER_FLOP),
    ("clk_capacitance", "tt", ("tt", "clk_fall_capacitance", None, FAST), 3.3, 3.3, POWER_FLOP),
    ("energy", "tt", ("tt", "energy_d0", None, 0.0966), 26.2, 26.2, POWER_FLOP),
    ("energy", "ss", ("ss", "energy_d1", None, 0.0966), 20.4, 20.4, POWER_FLOP),
]


@pytest.mark.parametrize("over", [0.0, 0.001], ids=["at", "over"])
@pytest.mark.parametrize("target, corner, row, value, limit, cell", LIMITS,
                         ids=[f"{case[0]}-{case[1]}-{case[2][1]}" for case in LIMITS])
def test_limit_is_met_at_it_and_missed_just_past_it(target, corner, row, value, limit, cell, over, tmp_path):
    print(f"  {row[1]} at {corner} set {over} past the limit {limit}")
    verdict = judged(edited(tmp_path, {row: value + over}))[target, corner]
    assert verdict.figure == pytest.approx(limit + over, abs=1e-9)
    assert verdict.limit == pytest.approx(limit) and verdict.kit_cell == cell
    assert verdict.met == (over == 0.0)
    assert verdict.key == f"study:ms_vs_kit_{target}_{corner}"


def test_width_is_read_from_both_lefs():
    print("  28 sites against the kit's 27, then against a kit LEF of 29")
    wide = judged(MET, WIDE)["width", "ss"]
    assert (wide.figure, wide.limit, wide.met, wide.key) == (28, 27, False, "study:ms_vs_kit_width")
    assert wide.point == "13.44 um against 12.96 um, CoreSite 0.48 um"
    roomy = judged(MET, WIDE, KIT_WIDE)["width", "tt"]
    assert (roomy.figure, roomy.limit, roomy.met) == (28, 29, True)


# the worst point

# (target, corner, two rows with the cell's value at each limit, the point text of each)
WORST = [
    ("clock_to_q", "tt", [(("tt", "clock_to_q_rise", None, 0.0966), 232.0),
                          (("tt", "clock_to_q_fall", None, 0.0966), 233.0)],
     ["clock_to_q_rise, clock 96.6 ps, load 23.4 fF", "clock_to_q_fall, clock 96.6 ps, load 23.4 fF"]),
    ("hold", "tt", [(("tt", "hold_rise", FAST, FAST), 0.0), (("tt", "hold_fall", SLOW, SLOW), -28.0)],
     ["hold_rise, data 18.6 ps, clock 18.6 ps", "hold_fall, data 329.4 ps, clock 329.4 ps"]),
    ("hold", "ss", [(("ss", "hold_rise", FAST, SLOW), -7.5), (("ss", "hold_rise", SLOW, SLOW), -30.0)],
     ["hold_rise, data 18.6 ps, clock 329.4 ps", "hold_rise, data 329.4 ps, clock 329.4 ps"]),
    ("setup_plus_clock_to_q", "tt", [(("tt", "setup_rise", SLOW, FAST), 212.25),
                                     (("tt", "setup_fall", FAST, SLOW), 131.5)],
     ["setup_rise + clock_to_q_rise, data 329.4 ps, clock 18.6 ps",
      "setup_fall + clock_to_q_fall, data 18.6 ps, clock 329.4 ps"]),
    ("clk_capacitance", "tt", [(("tt", "clk_rise_capacitance", None, FAST), 3.3),
                               (("tt", "clk_fall_capacitance", None, FAST), 3.3)],
     ["clk_rise_capacitance, clock 18.6 ps", "clk_fall_capacitance, clock 18.6 ps"]),
    ("energy", "ss", [(("ss", "energy_d0", None, 0.0966), 20.96), (("ss", "energy_d1", None, 0.0966), 20.4)],
     ["energy_d0, clock 96.6 ps", "energy_d1, clock 96.6 ps"]),
]


@pytest.mark.parametrize("margins", [(0.25, 0.5), (0.5, 0.25)], ids=["first", "second"])
@pytest.mark.parametrize("target, corner, rows, points", WORST, ids=[f"{case[0]}-{case[1]}" for case in WORST])
def test_worst_point_is_the_least_margin_in_either_order(target, corner, rows, points, margins, tmp_path):
    edits = {row: at_limit - margin for (row, at_limit), margin in zip(rows, margins)}
    verdict = judged(edited(tmp_path, edits))[target, corner]
    least = margins.index(min(margins))
    print(f"  margins {margins}: expecting {points[least]}")
    assert verdict.point == points[least]
    assert verdict.margin == pytest.approx(min(margins)) and verdict.met


def test_worst_of_equal_margins_is_the_first():
    first = Verdict("hold", "tt", "ps", -3.0, -1.0, TIMING_FLOP, "first")
    second = Verdict("hold", "tt", "ps", 1.0, 3.0, TIMING_FLOP, "second")
    assert worst([first, second]).point == "first" and worst([second, first]).point == "second"


# tables that cannot be judged

@pytest.mark.parametrize("keep, message", [
    (lambda item: item.cell != POWER_FLOP, "no clock_to_q_rise of sg13g2_dfrbp_1 at tt"),
    (lambda item: item.cell != CELL or item.corner != "ss", "no clock_to_q_rise of lc_dfxtp_ms_1 at ss"),
    (lambda item: (item.cell, item.corner, item.measure) != (TIMING_FLOP, "tt", "energy_d1"),
     "no energy_d1 of sg13g2_dfrbpq_1 at tt$"),
    (lambda item: (item.cell, item.measure, item.data_slew_ns) != (CELL, "hold_fall", SLOW),
     "hold_fall at tt has lc_dfxtp_ms_1 and sg13g2_dfrbpq_1 at different points"),
], ids=["cell", "corner", "measure", "point"])
def test_missing_cell_corner_measure_or_point_fails(keep, message, tmp_path):
    path = dropped(tmp_path, keep)
    print(f"  expecting '{message}'")
    with pytest.raises(FlowError, match=message):
        judged(path)


def test_missing_lef_or_macro_fails(tmp_path):
    with pytest.raises(FlowError, match="LEF not found"):
        judged(MET, tmp_path / "none.lef")
    with pytest.raises(FlowError, match="0 MACRO sg13g2_dfrbpq_1"):
        judged(MET, kit_lef=NARROW)


def test_clock_to_q_off_the_delay_point_fails(tmp_path):
    rows = [replace(item, load_pf=0.039) if item.measure.startswith("clock_to_q") else item
            for item in read_reference(MET)]
    path = write_reference(rows, tmp_path / "kit_reference.csv")
    with pytest.raises(FlowError, match="has no clock_to_q_rise at clock 96.6 ps, load 23.4 fF"):
        judged(path)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "first line"),
    (lambda lines: [lines[0], lines[1].replace("value", "figure")] + lines[2:], "header"),
    (lambda lines: lines[:5] + [lines[5].replace(",150.5,", ",fast,")] + lines[6:], "cannot read the number 'fast'"),
    (lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0]] + lines[6:], "9 fields"),
], ids=["title", "header", "number", "fields"])
def test_garbled_table_fails(change, message, tmp_path, capsys):
    path = tmp_path / "kit_reference.csv"
    path.write_text("\n".join(change(MET.read_text().splitlines())) + "\n")
    with pytest.raises(FlowError, match=message):
        Reference(path)
    assert main(["--csv", str(path), "--lef", str(NARROW), "--out", str(tmp_path / "page.md")]) == 1
    assert message.split("'")[0] in capsys.readouterr().err
    assert not (tmp_path / "page.md").exists()


# the pending list

def test_pending_list_is_read_with_blank_lines(tmp_path):
    path = tmp_path / "pending"
    path.write_text("study:ms_vs_kit_hold_tt   hold at 18.6 ps\n\n  \nstudy:other\tnot built yet\n")
    assert read_pending(path) == {"study:ms_vs_kit_hold_tt": "hold at 18.6 ps", "study:other": "not built yet"}


@pytest.mark.parametrize("text, message", [
    ("study:ms_vs_kit_hold_tt\n", "has no reason"),
    ("study:ms_vs_kit_hold_tt a\nstudy:ms_vs_kit_hold_tt b\n", "listed twice"),
])
def test_pending_list_without_reason_or_with_a_key_twice_fails(text, message, tmp_path):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(FlowError, match=message):
        read_pending(path)
    with pytest.raises(FlowError, match="not found"):
        read_pending(tmp_path / "none")


def mixed_verdicts():
    return every_verdict(targets(Reference(MIXED), WIDE, KIT_LEF, KIT))


UNMET = ["study:ms_vs_kit_hold_tt", "study:ms_vs_kit_width", "study:ms_vs_kit_clock_to_q_ss"]


def test_unmet_target_without_a_pending_row_is_listed():
    pending = {"study:ms_vs_kit": "the whole study", "study:ms_vs_kit_hold_tt": "hold", "cell:other": "later"}
    unlisted, stale = pending_check(mixed_verdicts(), pending)
    print(f"  unlisted {[verdict.key for verdict in unlisted]}, stale {stale}")
    assert [verdict.key for verdict in unlisted] == UNMET[1:] and stale == []
    assert unlisted[1].figure == pytest.approx(348.001) and unlisted[1].limit == pytest.approx(348.0)


def test_pending_row_of_a_met_or_unknown_target_is_listed():
    pending = {key: "not met" for key in UNMET}
    pending.update({"study:ms_vs_kit_energy_tt": "energy", "study:ms_vs_kit_speed_ss": "no such target"})
    unlisted, stale = pending_check(mixed_verdicts(), pending)
    print(f"  unlisted {[verdict.key for verdict in unlisted]}, stale {stale}")
    assert unlisted == [] and stale == ["study:ms_vs_kit_energy_tt", "study:ms_vs_kit_speed_ss"]


@pytest.mark.parametrize("rows, code, shown", [
    (UNMET, 0, "0 unmet targets without a pending row, 0 pending rows"),
    (UNMET[:2], 1, "not met and not in"),
    (UNMET + ["study:ms_vs_kit_energy_ss"], 1, "but met or no target: study:ms_vs_kit_energy_ss"),
], ids=["listed", "unlisted", "stale"])
def test_check_command_fails_on_either_list(rows, code, shown, tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{key}  reason\n" for key in rows))
    arguments = ["--check", "--csv", str(MIXED), "--lef", str(WIDE), "--pending", str(pending)]
    assert main(arguments) == code
    out = capsys.readouterr().out
    print(out)
    assert shown in out


# the page

def without_commit(text):
    return [line for line in text.splitlines() if not line.startswith(COMMIT_ROW)]


def test_page_of_the_fixture_is_the_expected_page(tmp_path, capsys):
    page = tmp_path / "ms_vs_kit.md"
    assert main(["--csv", str(MIXED), "--lef", str(WIDE), "--out", str(page)]) == 0
    out = capsys.readouterr().out
    for key in UNMET:
        assert f"not met: {key} " in out
    text = page.read_text()
    assert sum(line.startswith(COMMIT_ROW) for line in text.splitlines()) == 1
    assert without_commit(text) == without_commit((CASES / "mixed.md").read_text())


def test_unmet_targets_are_returned_by_the_writer(tmp_path):
    unmet = write_page(MIXED, WIDE, out=tmp_path / "ms_vs_kit.md")
    assert [verdict.key for verdict in unmet] == UNMET


def test_committed_page_is_what_the_generator_writes(tmp_path):
    page = tmp_path / "ms_vs_kit.md"
    write_page(REFERENCE, LEF, out=page)
    print(f"  regenerated {REPORT.name} from {REFERENCE.name} and {LEF.name}")
    assert without_commit(page.read_text()) == without_commit(REPORT.read_text())


def test_committed_pending_rows_follow_the_targets():
    print("  checking signoff/pending against the committed kit reference")
    assert check()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_library_rows_are_the_committed_liberty(corner):
    library = read_library(ROOT / "lib" / f"lean_clock_{corner}.lib")
    pins = read_cells()[CELL]["pins"]
    delays, checks, _ = cell_figures(library, CELL, pins)
    found = {(item.measure, item.data_slew_ns, item.clock_slew_ns): item.value
             for item in read_reference(REFERENCE) if item.cell == CELL and item.corner == corner}
    expected = {("clock_to_q_rise", None, 0.0966): delays["Q"][0], ("clock_to_q_fall", None, 0.0966): delays["Q"][1],
                ("setup_rise", FAST, FAST): checks["D"][0], ("hold_rise", FAST, FAST): checks["D"][1],
                ("setup_fall", FAST, FAST): checks["D"][2], ("hold_fall", FAST, FAST): checks["D"][3]}
    for key, value in expected.items():
        print(f"  {corner} {key[0]}: Liberty {value * 1e3:.3f} ps, kit reference {found[key]:.3f} ps")
        assert found[key] == pytest.approx(value * 1e3, abs=0.01)
