"""Antenna check of pin D."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from lean_clock import ROOT, FlowError
from lean_clock.template import kit_root

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = CASES / "antenna_check.tcl"
KIT_LEF = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
TECH_LEF = KIT_LEF / "sg13g2_tech.lef"
# The kit's cell LEF is read only for SITE CoreSite
SITE_LEF = KIT_LEF / "sg13g2_stdcell.lef"
CELL = "lc_dfxtp_tspc_1"
CELL_LEF = ROOT / "lef" / f"{CELL}.lef"
LAYER = "Metal1"
SITE_NM = 480
ROW_NM = 3780
GRID_NM = 5
TIMEOUT = 60
# The report rounds ratios to two decimals
ROUNDING = 0.006

SUMMARY = {
    "nets": re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\."),
    "pins": re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\."),
}
REPORT_NET = re.compile(r"Net: (\S+)")
REPORT_PIN = re.compile(r"  Pin: +(\S+) \((\S+)\)")
REPORT_LAYER = re.compile(r"    Layer: (\S+)")
REPORT_RATIO = re.compile(r"      (?:Partial|Cumulative) area ratio: +(\d+\.\d+)")
REPORT_REQUIRED = re.compile(
    r"      Required ratio: +(\d+\.\d+) \((Gate area|Cumulative area|Side area|Cumulative side area)\)"
    r" ?(\(VIOLATED\))?")


# LEF figures

def layer_rules(layer):
    text = TECH_LEF.read_text()
    block = re.search(rf"^LAYER {layer}\n(.*?)^END {layer}", text, re.S | re.M).group(1)
    width = float(re.search(r"^\s*WIDTH\s+(\S+)\s*;", block, re.M).group(1))
    ratio = float(re.search(r"^\s*ANTENNACUMAREARATIO\s+(\S+)\s*;", block, re.M).group(1))
    return width, ratio


def pin_block(lef_text, pin):
    return re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", lef_text, re.S | re.M)


def d_pin(lef_path):
    """Return the gate area of D and its widest Metal1 rectangle, in um."""
    block = pin_block(lef_path.read_text(), "D").group(1)
    gate = float(re.search(rf"ANTENNAGATEAREA (\S+) LAYER {LAYER} ;", block).group(1))
    rects = [tuple(map(float, found)) for found in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)]
    return gate, max(rects, key=lambda rect: rect[2] - rect[0])


def without_d_gate_area(lef_path, out):
    text = lef_path.read_text()
    block = pin_block(text, "D")
    trimmed = re.sub(r"\n *ANTENNAGATEAREA [^\n]*", "", block.group(0), count=1)
    assert trimmed != block.group(0)
    out.write_text(text[:block.start()] + trimmed + text[block.end():])
    return out


def nm(um):
    return round(um * 1000)


# Block

def write_def(path, length_nm, width_um, bar):
    """One cell in row 1 and a wire on the D bar from a pin length_nm to its left."""
    half = nm(width_um) // 2
    origin_x = SITE_NM * math.ceil((length_nm + 2000) / SITE_NM)
    track = ROW_NM + nm((bar[1] + bar[3]) / 2)
    end = origin_x + nm((bar[0] + bar[2]) / 2)
    # A DEF wire runs half its width past each end point
    start = origin_x + nm(bar[0]) - length_nm + half
    path.write_text(f"""VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN lc_antenna_d ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( {origin_x + 10000} {3 * ROW_NM} ) ;
COMPONENTS 1 ;
- u1 {CELL} + PLACED ( {origin_x} {ROW_NM} ) N ;
END COMPONENTS
PINS 1 ;
- far + NET d + DIRECTION INPUT + USE SIGNAL
  + LAYER {LAYER} ( {-half} {-half} ) ( {half} {half} ) + PLACED ( {start} {track} ) N ;
END PINS
NETS 1 ;
- d ( PIN far ) ( u1 D )
  + ROUTED {LAYER} ( {start} {track} ) ( {end} * ) ;
END NETS
END DESIGN
""")
    return path


# OpenROAD run

def parse_summary(log):
    counts = {}
    for key, pattern in SUMMARY.items():
        found = pattern.findall(log)
        if len(found) != 1:
            raise FlowError(f"antenna check: {len(found)} lines match '{pattern.pattern}' in the log")
        counts[key] = int(found[0])
    return counts


def parse_report(text):
    """Return {net: {pin: {layer: {rule: (ratio, required, violated)}}}}."""
    nets, pins, layers, rules, ratio = {}, None, None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if found := REPORT_NET.fullmatch(line):
            pins, layers, rules = nets.setdefault(found[1], {}), None, None
        elif pins is not None and (found := REPORT_PIN.fullmatch(line)):
            layers, rules = pins.setdefault(found[1], {}), None
        elif layers is not None and (found := REPORT_LAYER.fullmatch(line)):
            rules = layers.setdefault(found[1], {})
        elif rules is not None and ratio is None and (found := REPORT_RATIO.fullmatch(line)):
            ratio = float(found[1])
        elif ratio is not None and (found := REPORT_REQUIRED.fullmatch(line)):
            rules[found[2]] = (ratio, float(found[1]), bool(found[3]))
            ratio = None
        else:
            raise FlowError(f"antenna report line {number} not understood: {line!r}")
    if ratio is not None:
        raise FlowError("antenna report ends on a ratio without its required ratio")
    return nets


def check_antennas(run_dir, def_path, cell_lef):
    """Run check_antennas on def_path; return the summary counts and the parsed report."""
    home = run_dir / "home"
    home.mkdir(exist_ok=True)
    report = run_dir / "antenna.rpt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, HOME=str(home), LC_DEF=str(def_path), LC_REPORT=str(report),
                       LC_LEFS="\n".join(map(str, (TECH_LEF, SITE_LEF, cell_lef))))
    command = ["openroad", "-exit", "-no_init", str(SCRIPT)]
    try:
        result = subprocess.run(command, cwd=run_dir, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"antenna check: openroad did not finish: {error}") from error
    log = result.stdout + result.stderr
    (run_dir / "openroad.log").write_text(log)
    problems = re.findall(r"^(?:\[ERROR|\[WARNING|Error:).*$", log, re.M)
    if result.returncode != 0 or problems:
        raise FlowError(f"antenna check: openroad failed (exit {result.returncode}): " + "; ".join(problems))
    if not report.is_file():
        raise FlowError(f"antenna check: openroad wrote no report {report}")
    counts = parse_summary(log)
    nets = parse_report(report.read_text())

    # Cross-check summary against report
    violated = {(net, pin) for net, pins in nets.items() for pin, layers in pins.items()
                for rules in layers.values() for *_, bad in rules.values() if bad}
    if counts != {"nets": len({net for net, _ in violated}), "pins": len(violated)}:
        raise FlowError(f"antenna check: summary {counts} disagrees with report {sorted(violated)}")
    return counts, nets


# Hand figures

def limits():
    width, ratio = layer_rules(LAYER)
    gate, bar = d_pin(CELL_LEF)
    max_area = ratio * gate
    max_length = max_area / width
    print(f"  {LAYER}: ANTENNACUMAREARATIO {ratio:g}, default width {width:g} um")
    print(f"  D: ANTENNAGATEAREA {gate:g} um2")
    print(f"  limit {ratio:g} x {gate:g} = {max_area:.4f} um2 of wire, "
          f"{max_area:.4f} / {width:g} = {max_length:.2f} um of {LAYER}")
    return width, ratio, gate, bar, max_length


def wire_length_nm(share, max_length):
    return GRID_NM * round(share * nm(max_length) / GRID_NM)


def d_rule(nets):
    return nets["d"]["u1/D"][LAYER]["Cumulative area"]


# Tests

@pytest.mark.parametrize("share, violated", [(1.25, True), (0.75, False)], ids=["long", "short"])
def test_wire_into_d(tmp_path, share, violated):
    print(f"checking a {LAYER} wire at {share:.0%} of the antenna limit into D is "
          f"{'' if violated else 'not '}reported")
    width, ratio, gate, bar, max_length = limits()
    length = wire_length_nm(share, max_length)
    # OpenROAD subtracts pin shapes from the wire, so only the part left of the D bar counts
    area = length / 1000 * width
    expected = area / gate
    print(f"  wire {length / 1000:.3f} um left of D: {area:.4f} um2, ratio {expected:.2f}")

    counts, nets = check_antennas(tmp_path, write_def(tmp_path / "block.def", length, width, bar), CELL_LEF)
    found, required, bad = d_rule(nets)
    print(f"  OpenROAD: ratio {found:.2f}, required {required:.2f}, wire {found * gate:.4f} um2, "
          f"{counts['nets']} net and {counts['pins']} pin violations")
    assert required == ratio
    assert found == pytest.approx(expected, abs=ROUNDING)
    assert bad is violated
    assert counts == {"nets": int(violated), "pins": int(violated)}


def test_long_wire_without_gate_area(tmp_path):
    print("checking the long wire is not reported once D has no ANTENNAGATEAREA")
    width, ratio, gate, bar, max_length = limits()
    bare = without_d_gate_area(CELL_LEF, tmp_path / f"{CELL}.lef")
    block = pin_block(bare.read_text(), "D").group(1)
    assert "ANTENNAMODEL OXIDE1" in block and "ANTENNAGATEAREA" not in block
    assert "ANTENNAGATEAREA" in pin_block(bare.read_text(), "CLK").group(1)

    length = wire_length_nm(1.25, max_length)
    counts, nets = check_antennas(tmp_path, write_def(tmp_path / "block.def", length, width, bar), bare)
    print(f"  OpenROAD: net d lists pins {sorted(nets['d'])}, "
          f"{counts['nets']} net and {counts['pins']} pin violations")
    assert nets == {"d": {}}
    assert counts == {"nets": 0, "pins": 0}


def test_missing_lef_raises(tmp_path):
    print("checking that a missing cell LEF raises")
    width, ratio, gate, bar, max_length = limits()
    block = write_def(tmp_path / "block.def", wire_length_nm(1.25, max_length), width, bar)
    with pytest.raises(FlowError, match=r"openroad failed.*missing\.lef") as caught:
        check_antennas(tmp_path, block, tmp_path / "missing.lef")
    print(f"  error: {caught.value}")


def test_garbled_def_raises(tmp_path):
    print("checking that a DEF with a broken PLACED point raises")
    width, ratio, gate, bar, max_length = limits()
    block = write_def(tmp_path / "block.def", wire_length_nm(1.25, max_length), width, bar)
    text, count = re.subn(r"PLACED \( (\d+) \d+ \) N", r"PLACED ( \1 ) N", block.read_text(), count=1)
    assert count == 1
    block.write_text(text)
    with pytest.raises(FlowError, match="openroad failed") as caught:
        check_antennas(tmp_path, block, CELL_LEF)
    print(f"  error: {caught.value}")


@pytest.mark.parametrize("text", [
    "Net: d\n  Pin:   u1/D (lc_dfxtp_tspc_1)\n    Layer: Metal1\n      Partial area ratio: 2.5e2\n",
    "Net: d\n  Pin:   u1/D (lc_dfxtp_tspc_1)\n      Partial area ratio:  250.00\n",
    "Net: d\n  Pin:   u1/D (lc_dfxtp_tspc_1)\n    Layer: Metal1\n      Partial area ratio:  250.00\n",
    "Net: d\n  Diode: u1/D\n",
], ids=["number", "no layer", "no required", "unknown line"])
def test_unparsed_report_raises(text):
    print(f"checking that the report {text.splitlines()[-1].strip()!r} is refused")
    with pytest.raises(FlowError, match="antenna report") as caught:
        parse_report(text)
    print(f"  error: {caught.value}")


def test_missing_summary_raises():
    print("checking that a log without the violation counts is refused")
    with pytest.raises(FlowError, match="ANT-0002") as caught:
        parse_summary("[INFO ANT-0001] Found 0 pin violations.\n")
    print(f"  error: {caught.value}")
