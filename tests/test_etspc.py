"""E-TSPC composition rule check tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lean_clock import ROOT, FlowError
from lean_clock.cells import CELLS
from lean_clock.etspc import TITLE, check_cell, check_graph, main

CASES = Path(__file__).resolve().parent / "cases" / "etspc"
NETS = CASES / "nets.cdl"
ORDERS = ["file", "reversed"]

# In nets.cdl each inner net and Q is a gate and a drain. D, E and g1 are gates only and m1 is a drain only.


def reverse_blocks(path, folder):
    """Copy the graph at path into folder with its [[block]] tables in reverse order."""
    head, *blocks = path.read_text(encoding="utf-8").split("\n[[block]]")
    out = Path(folder) / path.name
    out.write_text(head + "".join("\n[[block]]" + block for block in reversed(blocks)), encoding="utf-8")
    return out


def block_order(path):
    return [line.split('"')[1] for line in path.read_text(encoding="utf-8").splitlines()
            if line.startswith("name = ")]


def run(name, order, folder):
    path = CASES / f"{name}.toml"
    if order == "reversed":
        path = reverse_blocks(path, folder)
        assert block_order(path) == block_order(CASES / f"{name}.toml")[::-1]
    print(f"  {name}, blocks in {order} order: {' '.join(block_order(path))}")
    result = check_graph(path, NETS)
    for line in result.text().splitlines():
        print(f"    {line}")
    return result


def chain_key(chain):
    return f"{chain.entry}: {' '.join(chain.names)}"


def broken(result):
    return {chain_key(chain): chain.broken(("r1", "r2", "r3", "r4", "r5", "rE")) for chain in result.chains}


def finding(result, key, rule):
    [chain] = [chain for chain in result.chains if chain_key(chain) == key]
    return chain.findings[rule]


def edited(name, folder, old, new):
    text = (CASES / f"{name}.toml").read_text(encoding="utf-8")
    assert text.count(old) == 1, f"{old!r} is not once in {name}.toml"
    path = Path(folder) / f"{name}.toml"
    path.write_text(text.replace(old, new), encoding="utf-8")
    return path


def expect_error(path, pattern, cdl=NETS):
    with pytest.raises(FlowError, match=pattern) as caught:
        check_graph(path, cdl)
    print(f"  error: {caught.value}")
    assert str(path) in str(caught.value)
    return caught.value


# Rules, each graph in file order and with its blocks reversed

RULE_CASES = [
    # r1
    ("r1_keep", {"E: B P A L": [], "D: P A L": []}, "keeps r1-r5",
     {("D: P A L", "r1"): "P (PH) is a Dp entered through D, not a pc-input"}),
    ("r1_break", {"D: S P A L": ["r1"]}, "breaks r1",
     {("D: S P A L", "r1"): "P (PH) is a Dp entered through its pc-input n1"}),
    # r2
    ("r2_keep", {"D: A L S": []}, "keeps r1-r5", {}),
    ("r2_break", {"D: L S A L2": ["r2"]}, "breaks r2",
     {("D: L S A L2", "r2"): "latch L (n-latch) comes before dynamic block A"}),
    # r3
    ("r3_keep", {"D: A S B L": []}, "keeps r1-r5",
     {("D: A S B L", "r3"): "1 block between A and B (r3a odd)"}),
    ("r3_break", {"D: A S1 S2 B L": ["r3"]}, "breaks r3",
     {("D: A S1 S2 B L", "r3"): "2 blocks between A and B (n-dynamic, n-dynamic), r3a needs odd"}),
    ("r3_dp_keep", {"D: A S P L": []}, "keeps r1-r5",
     {("D: A S P L", "r3"): "1 block between A and P (r3e odd)"}),
    ("r3_dp_break", {"D: A P S L": ["r3"]}, "breaks r3",
     {("D: A P S L", "r3"): "0 blocks between A and P (n-dynamic, PL), r3e needs odd"}),
    # r4
    ("r4_keep", {"D: A S1 S2 L": []}, "keeps r1-r5",
     {("D: A S1 S2 L", "r4"): "latch L follows last dynamic block A with 2 blocks between"}),
    ("r4_break", {"D: A S L": ["r4", "rE"]}, "breaks r4, rE",
     {("D: A S L", "r4"): "only odd counts to a latch (1 block before L)",
      ("D: A S L", "rE"): "output Q feeds no block, so there is no Bi"}),
    # r5
    ("r5_keep", {"D: L1 L2": []}, "keeps r1-r5",
     {("D: L1 L2", "r5"): "0 blocks between latches L1 and L2 (r5b)"}),
    ("r5_break", {"D: L1 S L2": ["r5", "rE"]}, "breaks r5, rE",
     {("D: L1 S L2", "r5"): "only odd counts between latches L1, L2"}),
    # rE
    ("rE_keep", {"D: L": ["r5"], "n1: B L2": []}, "keeps r1-r3 and rE",
     {("D: L", "rE"): "0 static or Dp blocks between BF L (n-latch) and Bi B (p-dynamic), even"}),
    ("rE_break", {"D: L S": ["r5", "rE"], "n1: S B L2": []}, "breaks r5, rE",
     {("D: L S", "rE"): "1 static or Dp block between BF L (n-latch) and Bi B (p-dynamic), "
                        "Table 4 needs even"}),
    ("rE_latch_bi", {"D: L": ["r5", "rE"], "n1: L2 L3": []}, "breaks r5, rE",
     {("D: L", "rE"): "L2 (p-latch), fed by n1 and on a p-data chain, is not a Dp or dynamic block"}),
    ("rE_no_bf", {"E: B P": ["r4", "r5", "rE"], "D: P": ["r5", "rE"], "n2: C L": []},
     "breaks r4, r5, rE", {("D: P", "rE"): "no dynamic block or latch to be BF"}),
    # where the check picks a last or first block
    ("r4_last_dynamic", {"D: A B L": ["r3"]}, "breaks r3",
     {("D: A B L", "r4"): "latch L follows last dynamic block B with 0 blocks between"}),
    ("r4_latch_before", {"D: L A S": ["r2", "r4", "rE"]}, "breaks r2, r4, rE",
     {("D: L A S", "r4"): "no latch follows last dynamic block A",
      ("D: L A S", "rE"): "not tried, since the chain breaks r2"}),
    ("rE_last_bf", {"D: L1 S L2": ["r5"], "n3: B L3": []}, "keeps r1-r3 and rE",
     {("D: L1 S L2", "rE"): "0 static or Dp blocks between BF L2 (n-latch) and Bi B (p-dynamic)"}),
    # longer chains of each type
    ("n_chain", {"E: P B L S2": [], "D: S1 A P B L S2": []}, "keeps r1-r5",
     {("D: S1 A P B L S2", "r3"): "0 blocks between A and P (r3d even), 1 block between A and B "
                                  "(r3a odd), 0 blocks between P and B (r3d even)"}),
    ("p_chain", {"E: P B L S2": [], "D: S1 A P B L S2": []}, "keeps r1-r5",
     {("D: S1 A P B L S2", "r3"): "0 blocks between A and P (r3d even), 1 block between A and B "
                                  "(r3a odd), 0 blocks between P and B (r3d even)"}),
]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("name, chains, verdict, reasons", RULE_CASES, ids=[c[0] for c in RULE_CASES])
def test_rules(tmp_path, name, chains, verdict, reasons, order):
    result = run(name, order, tmp_path)
    assert broken(result) == chains
    assert result.verdict == verdict
    for (key, rule), fragment in reasons.items():
        assert fragment in finding(result, key, rule).reason, (key, rule)


@pytest.mark.parametrize("name", [c[0] for c in RULE_CASES])
def test_file_order(tmp_path, name):
    first = run(name, "file", tmp_path)
    second = run(name, "reversed", tmp_path)
    assert first.text() == second.text()


@pytest.mark.parametrize("order", ORDERS)
def test_chain_types(tmp_path, order):
    n_result = run("n_chain", order, tmp_path)
    p_result = run("p_chain", order, tmp_path)
    assert [(chain.name, chain.type) for chain in n_result.chains] == [("N1", "n"), ("N2", "n")]
    assert [(chain.name, chain.type) for chain in p_result.chains] == [("P1", "p"), ("P2", "p")]
    assert "P (PH, pc-inputs n2, n-Dp by procedure 1 from A)" in n_result.text()
    assert "P (PL, pc-inputs n2, p-Dp by procedure 1 from A)" in p_result.text()
    assert "L (n-latch, N-MOS like): n4 -> n5" in n_result.text()
    assert "L (p-latch, N-MOS like): n4 -> n5" in p_result.text()


@pytest.mark.parametrize("order", ORDERS)
def test_static_start_in_both_chains(tmp_path, order):
    # S follows the n-latch and leads to the p-dynamic block, so it ends one chain and starts the next
    result = run("rE_break", order, tmp_path)
    assert [chain_key(chain) for chain in result.chains] == ["D: L S", "n1: S B L2"]
    assert [chain.type for chain in result.chains] == ["n", "p"]


@pytest.mark.parametrize("order", ORDERS)
def test_chains_in_data_flow_order(tmp_path, order):
    # By name the chain through B would come first; the n-latch chain from D leads
    result = run("rE_keep", order, tmp_path)
    assert [(chain.name, chain_key(chain)) for chain in result.chains] == [("N1", "D: L"), ("P1", "n1: B L2")]


# Figure 17

@pytest.mark.parametrize("order", ORDERS)
def test_figure_17_needs_re(tmp_path, order):
    result = run("figure17", order, tmp_path)
    p_chain, n_chain = result.chains
    assert (p_chain.name, p_chain.names) == ("P1", ["BL1"])
    assert {rule: f.status for rule, f in p_chain.findings.items()} == {
        "r1": "kept", "r2": "kept", "r3": "kept", "r4": "kept", "r5": "broken", "rE": "kept"}
    assert (n_chain.name, n_chain.names) == ("N1", ["BL2", "BL3", "BL4"])
    assert {rule: f.status for rule, f in n_chain.findings.items()} == {
        "r1": "kept", "r2": "kept", "r3": "kept", "r4": "kept", "r5": "kept", "rE": "not needed"}
    assert result.verdict == "keeps r1-r3 and rE"
    assert result.failures == []
    assert ("rE timing not checked here: n1 must stay fixed at the start of the chain's hold "
            "until BL2 has evaluated") in result.text()


def test_figure_17_claimed_to_keep_r5(tmp_path):
    path = edited("figure17", tmp_path, '"r3", "rE"]', '"r3", "r5", "rE"]')
    result = check_graph(path, NETS)
    print(f"  failures: {result.failures}")
    assert result.failures == ["lc_case: keeps lists r5, but chain P1 breaks it "
                               "(one latch and no dynamic block)"]
    assert result.text().splitlines()[-2:] == ["keeps r1, r2, r3, r5, rE: broken",
                                               f"  failure: {result.failures[0]}"]


def test_re_broken_under_claimed_keeps(tmp_path):
    result = run("rE_latch_bi", "file", tmp_path)
    assert len(result.failures) == 1
    assert result.failures[0].startswith("lc_case: keeps lists rE, but chain N1 breaks it (L2 (p-latch)")


# Procedure 1 and the phase key

def test_phase_needed(tmp_path):
    path = edited("r1_break", tmp_path, 'phase = "n"\n', "")
    expect_error(path, r'PH block P needs phase = "n" or "p", since procedure 1 reaches no dynamic '
                       r'block, only input D')


def test_phase_against_procedure_1(tmp_path):
    path = edited("r1_keep", tmp_path, 'pc_inputs = ["n1"]', 'pc_inputs = ["n1"]\nphase = "p"')
    expect_error(path, r'block P has phase "p", but procedure 1 reaches B \(n-dynamic\) and makes it n-Dp')


def test_phase_agrees_with_procedure_1(tmp_path):
    path = edited("r1_keep", tmp_path, 'pc_inputs = ["n1"]', 'pc_inputs = ["n1"]\nphase = "n"')
    text = check_graph(path, NETS).text()
    print(text, end="")
    assert "P (PH, pc-inputs n1, n-Dp by procedure 1 from B, as its phase key states)" in text


def test_procedure_1_meets_both_types(tmp_path):
    # The pc-inputs of P lead back to an n-dynamic and a p-dynamic block
    text = (CASES / "r1_keep.toml").read_text(encoding="utf-8")
    text = text.replace('inputs = ["D", "n1"]', 'inputs = ["n4", "n1"]')
    text = text.replace('pc_inputs = ["n1"]', 'pc_inputs = ["n1", "n4"]')
    text += '\n[[block]]\nname = "C"\nkind = "p-dynamic"\ninputs = ["D"]\noutput = "n4"\n'
    path = tmp_path / "both.toml"
    path.write_text(text, encoding="utf-8")
    expect_error(path, r"procedure 1 reaches both B \(n-dynamic\) and C \(p-dynamic\)")

    path.write_text(text.replace('pc_inputs = ["n1", "n4"]', 'pc_inputs = ["n1", "n4"]\nphase = "n"'),
                    encoding="utf-8")
    result = check_graph(path, NETS)
    print(result.text(), end="")
    assert "n-Dp by its phase key since procedure 1 reaches both B (n-dynamic) and C (p-dynamic)" in result.text()


# Unreadable graphs

def test_garbled_graph():
    expect_error(CASES / "garbled.toml", "cannot read TOML")


def test_unknown_kind():
    expect_error(CASES / "unknown_kind.toml", "block L has unknown kind 't-latch'")


def test_missing_graph(tmp_path):
    expect_error(tmp_path / "blocks.toml", "block graph not found")


@pytest.mark.parametrize("name, old, new, pattern", [
    ("r2_keep", 'clock = "CLK"\n', "", "no clock"),
    ("r2_keep", 'clock = "CLK"', 'clock = "CLK"\nspeed = 1', "unknown key speed"),
    ("r2_keep", 'kind = "n-latch"', 'kind = "n-latch"\ncolour = "red"', "block L has unknown key colour"),
    ("r2_keep", 'kind = "n-latch"\n', "", "block L has no kind"),
    ("r2_keep", 'output = "n2"', 'output = "n1"', "net n1 is driven by blocks A and L"),
    ("r2_keep", 'inputs = ["n2"]', "inputs = []", "block S has no inputs"),
    ("r2_keep", 'inputs = ["n2"]', 'inputs = ["n2", "n2"]', "inputs of block S lists n2 twice"),
    ("r2_keep", 'kind = "static"', 'kind = "static"\npc_inputs = ["n2"]',
     "block S has pc_inputs, but only PH and PL blocks take them"),
    ("r2_keep", 'kind = "static"', 'kind = "static"\nphase = "n"',
     "block S has a phase, but only PH and PL blocks take one"),
    ("r2_keep", 'kind = "static"', 'kind = "static"\nnmos_like = true', "block S is a static and has no N-MOS like"),
    ("r2_keep", 'kind = "n-latch"', 'kind = "n-latch"\nnmos_like = "yes"', "nmos_like of block L must be true or false"),
    ("r2_keep", '"r4", "r5"]', '"r4", "r6"]', "keeps lists r6; known rules are"),
    ("r2_keep", 'keeps = ["r1", "r2", "r3", "r4", "r5"]', "keeps = []", "keeps lists no rule"),
    ("r2_keep", 'inputs = ["D"]', 'inputs = ["CLK"]', "block A takes the clock CLK as a data net"),
    ("r2_keep", 'name = "S"', 'name = "A"', "block A is listed twice"),
    ("r3_dp_keep", 'pc_inputs = ["n2"]\n', "", "PL block P needs pc_inputs"),
    ("r3_dp_keep", 'pc_inputs = ["n2"]', 'pc_inputs = ["n7"]', "pc_inputs n7 of block P are not among its inputs"),
    ("r3_dp_keep", 'pc_inputs = ["n2"]', 'pc_inputs = ["n2"]\nphase = "x"', 'phase of block P must be "n" or "p"'),
])
def test_bad_graph(tmp_path, name, old, new, pattern):
    expect_error(edited(name, tmp_path, old, new), pattern)


def test_loop_within_one_type(tmp_path):
    path = edited("r2_keep", tmp_path, 'inputs = ["n1"]', 'inputs = ["n1", "Q"]')
    expect_error(path, "blocks L -> S -> L close a loop with no block of the other type")


def test_block_on_no_chain(tmp_path):
    path = tmp_path / "lone.toml"
    path.write_text((CASES / "r2_keep.toml").read_text(encoding="utf-8")
                    + '\n[[block]]\nname = "X"\nkind = "static"\ninputs = ["E"]\noutput = "n9"\n',
                    encoding="utf-8")
    expect_error(path, "block X lies on no data chain")


# Graph against the CDL

def test_net_missing_from_cdl():
    expect_error(CASES / "missing_net.toml", r"input n99 of block S is not a net of .*nets\.cdl")


@pytest.mark.parametrize("old, new, pattern", [
    ('inputs = ["n2"]', 'inputs = ["m1"]', "input m1 of block S is no transistor gate"),
    ('output = "Q"', 'output = "g1"', "output g1 of block S is no transistor drain or source"),
    ('clock = "CLK"', 'clock = "m1"', "clock m1 is no transistor gate"),
    ('clock = "CLK"', 'clock = "CLKB"', "clock CLKB is not a net of"),
])
def test_net_roles_in_cdl(tmp_path, old, new, pattern):
    expect_error(edited("r2_keep", tmp_path, old, new), pattern)


def test_missing_cdl(tmp_path):
    with pytest.raises(FlowError, match="CDL not found") as caught:
        check_graph(CASES / "r2_keep.toml", tmp_path / "absent.cdl")
    print(f"  error: {caught.value}")


# Kit cells

def test_tspc_cell():
    result = check_cell("lc_dfxtp_tspc_1")
    print(result.text(), end="")
    assert [(chain.name, chain.names) for chain in result.chains] == [
        ("P1", ["BL1"]), ("N1", ["BL2", "BL3", "BL4"])]
    assert result.chains[0].findings["r5"].status == "broken"
    assert result.chains[0].findings["rE"].status == "kept"
    assert result.verdict == "keeps r1-r3 and rE"
    assert result.failures == []


def test_etspc_cell_graph():
    result = check_graph(CELLS / "lc_dfxtp_etspc_1" / "blocks.toml", CASES / "lc_dfxtp_etspc_1.cdl",
                         "lc_dfxtp_etspc_1")
    print(result.text(), end="")
    assert [(chain.name, chain.names) for chain in result.chains] == [
        ("P1", ["BL1", "BL2", "BL3"]), ("N1", ["BL4", "BL5", "BL6"])]
    assert result.chains[0].findings["r5"].reason == "0 blocks between latches BL2 and BL3 (r5b)"
    assert result.verdict == "keeps r1-r5"
    assert result.failures == []


def test_two_bit_cell_graph():
    result = check_graph(CELLS / "lc_mdfxtp_tspc_2b" / "blocks.toml", CASES / "lc_mdfxtp_tspc_2b.cdl",
                         "lc_mdfxtp_tspc_2b")
    print(result.text(), end="")
    assert result.clock == "clkb"
    assert broken(result) == {"D0: BL1_0": ["r5"], "D1: BL1_1": ["r5"],
                              "a0: BL2_0 BL3_0 BL4_0": [], "a1: BL2_1 BL3_1 BL4_1": []}
    for bit in (0, 1):
        assert finding(result, f"D{bit}: BL1_{bit}", "rE").reason == (
            f"0 static or Dp blocks between BF BL1_{bit} (n-latch) and Bi BL2_{bit} (p-dynamic), "
            f"even as Table 4 needs")
    assert result.verdict == "keeps r1-r3 and rE"
    assert result.failures == []


def test_cell_name_against_cdl(tmp_path):
    folder = tmp_path / "lc_other"
    folder.mkdir()
    shutil.copy(CASES / "figure17.toml", folder / "blocks.toml")
    shutil.copy(NETS, folder / "lc_other.cdl")
    with pytest.raises(FlowError, match="subcircuit is lc_case, not lc_other") as caught:
        check_cell("lc_other", tmp_path)
    print(f"  error: {caught.value}")


# Command line

def cell_tree(folder, graphs, dynamic=()):
    """Write a cell list and a folder per cell with its graph, if any, and the net fixture as CDL."""
    entries = []
    for name, graph in graphs.items():
        storage = "dynamic" if graph or name in dynamic else "static"
        entries.append(f'[[cell]]\nname = "{name}"\nstorage = "{storage}"\n\n[cell.pins]\nD = "input"\n')
        cell = folder / name
        cell.mkdir(parents=True)
        if graph:
            (cell / "blocks.toml").write_text(graph, encoding="utf-8")
        (cell / f"{name}.cdl").write_text(NETS.read_text(encoding="utf-8").replace("lc_case", name),
                                          encoding="utf-8")
    (folder / "cells.toml").write_text("\n".join(entries), encoding="utf-8")
    return folder


def run_cli(*arguments):
    proc = subprocess.run([sys.executable, "-m", "lean_clock.etspc", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"  exit {proc.returncode}")
    for line in (proc.stdout + proc.stderr).splitlines():
        print(f"  | {line}")
    return proc


def test_cli_report(tmp_path, capsys):
    figure = (CASES / "figure17.toml").read_text(encoding="utf-8")
    cells = cell_tree(tmp_path / "cells", {"lc_case": figure, "lc_plain": None})
    out = tmp_path / "out"
    assert main(["--cells-dir", str(cells), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed, end="")
    report = (out / "lc_case.txt").read_text(encoding="utf-8")
    assert report.splitlines()[0] == TITLE
    assert report == f"{TITLE}\n{printed.split('etspc: wrote')[0]}"
    assert "verdict: keeps r1-r3 and rE" in report
    assert not (out / "lc_plain.txt").exists()


def test_cli_keeps_broken(tmp_path):
    figure = (CASES / "figure17.toml").read_text(encoding="utf-8").replace('"rE"]', '"r5", "rE"]')
    cells = cell_tree(tmp_path / "cells", {"lc_case": figure})
    proc = run_cli("lc_case", "--cells-dir", cells, "--out", tmp_path / "out")
    assert proc.returncode == 1
    assert "etspc: error: lc_case: keeps lists r5, but chain P1 breaks it" in proc.stderr
    assert (tmp_path / "out" / "lc_case.txt").exists()


def test_cli_dynamic_cell_without_graph(tmp_path):
    figure = (CASES / "figure17.toml").read_text(encoding="utf-8")
    cells = cell_tree(tmp_path / "cells", {"lc_case": figure, "lc_bare": None}, dynamic=["lc_bare"])
    proc = run_cli("--cells-dir", cells, "--out", tmp_path / "out")
    assert proc.returncode == 1
    assert "lc_bare: dynamic storage but no blocks.toml" in proc.stderr
    assert "verdict: keeps r1-r3 and rE" in proc.stdout


def test_cli_error_drops_old_report(tmp_path):
    garbled = (CASES / "garbled.toml").read_text(encoding="utf-8")
    cells = cell_tree(tmp_path / "cells", {"lc_case": garbled})
    old = tmp_path / "out" / "lc_case.txt"
    old.parent.mkdir()
    old.write_text("old report\n", encoding="utf-8")
    proc = run_cli("--cells-dir", cells, "--out", tmp_path / "out")
    assert proc.returncode == 1
    assert proc.stderr.startswith("etspc: error: ") and "cannot read TOML" in proc.stderr
    assert not old.exists()


def test_cli_unknown_cell(tmp_path):
    cells = cell_tree(tmp_path / "cells", {"lc_case": (CASES / "figure17.toml").read_text(encoding="utf-8")})
    proc = run_cli("lc_absent", "--cells-dir", cells, "--out", tmp_path / "out")
    assert proc.returncode == 1
    assert "no cell lc_absent" in proc.stderr


def test_cli_kit_cell(tmp_path, capsys):
    assert main(["lc_dfxtp_tspc_1", "--out", str(tmp_path)]) == 0
    with capsys.disabled():
        print(capsys.readouterr().out, end="")
    assert (tmp_path / "lc_dfxtp_tspc_1.txt").read_text(encoding="utf-8").splitlines()[0] == TITLE
