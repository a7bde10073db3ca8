"""Assembler and channel router tests."""

import itertools
import shutil
from collections import deque
from pathlib import Path

import klayout.db as kdb
import pytest

from lean_clock import FlowError
from lean_clock.cells import CELLS as CELLS_DIR, read_cdl, read_cells, read_sizing
from lean_clock.devices import build_all
from lean_clock.layout import CellLayout, Drawing, build_cell, load_source, poly_regions, read_device, read_rules
from lean_clock.route import (JUMP_COST, Jumpers, PadRequest, PolyLayer, Terminal, Window, _LayeredNegotiation,
                              _pad_halo, _route_order, route)
from lean_clock.template import kit_root, read_template

CASES = Path(__file__).resolve().parent / "cases"
STACK = "lc_case_stack2"
STACK_DIR = CASES / "stack2"
TSPC = "lc_dfxtp_tspc_1"
ETSPC = "lc_dfxtp_etspc_1"
GRID = 0.005


@pytest.fixture(scope="module")
def template():
    return read_template(kit_root())


@pytest.fixture(scope="module")
def rules(template):
    return read_rules(template["kit"])


@pytest.fixture(scope="module")
def devices(tmp_path_factory, template):
    out = tmp_path_factory.mktemp("devices")
    sizing = read_sizing() | read_sizing(STACK_DIR / "sizing.csv")
    print(f"building the devices of {TSPC}, {ETSPC} and {STACK} in {out}")
    build_all(sizing, template["layers"], out, {TSPC, ETSPC, STACK})
    return out


@pytest.fixture(scope="module")
def stack(template, rules, devices):
    source = load_source(STACK_DIR / STACK / "layout.py")
    cdl = read_cdl(STACK_DIR / STACK / f"{STACK}.cdl")
    return CellLayout(STACK, source, template, read_sizing(STACK_DIR / "sizing.csv"), cdl, devices, rules)


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def microns(layout, box):
    return box.to_dtype(layout.dbu)


def case_copy(tmp_path, layout_text):
    """Copy the two-NMOS case with a different layout source."""
    folder = tmp_path / "stack2"
    shutil.copytree(STACK_DIR, folder)
    (folder / STACK / "layout.py").write_text(layout_text)
    return folder


def expect_failure(call, pattern):
    with pytest.raises(FlowError, match=pattern) as caught:
        call()
    print(f"  error: {caught.value}")


# DR1: labelled devices

def test_read_device_refuses_a_label(tmp_path, template, devices):
    original = devices / "nmos_w0p42_l0p13_nf1_top.gds"
    print(f"checking that read_device takes {original.name} as generated")
    read_device(original, template["layers"])

    # add a D label on Metal1.text as doports 1 would
    layout = read_gds(original)
    top = layout.top_cell()
    activ = microns(layout, region(layout, top, template["layers"]["Activ"]).bbox())
    top.shapes(layout.layer(*template["layers"]["Metal1.text"])).insert(
        kdb.DText("D", kdb.DTrans(activ.left, activ.center().y)))
    labelled = tmp_path / original.name
    layout.write(str(labelled))
    print("checking that the same device with a D label on Metal1.text is refused")
    expect_failure(lambda: read_device(labelled, template["layers"]), r"text 'D'")


# DR2: devices of two widths in one column

def test_shared_column_cuts_fit_the_narrower_diffusion(tmp_path, template, rules, devices):
    out = build_cell(STACK, template, tmp_path, devices, STACK_DIR)
    layout = read_gds(out)
    top = layout.top_cell()
    layers = template["layers"]
    activ = region(layout, top, layers["Activ"])
    channels = sorted((microns(layout, polygon.bbox()) for polygon in
                       (region(layout, top, layers["GatPoly"]) & activ).each()),
                      key=lambda box: box.left)
    assert len(channels) == 2, f"expected two channels, found {channels}"
    narrow = min(channels, key=lambda box: box.height())
    column = (channels[0].center().x + channels[1].center().x) / 2
    print(f"checking the column at x {column:.3f} between diffusions "
          f"{channels[0].height():.2f} and {channels[1].height():.2f} um wide")

    cuts = [microns(layout, polygon.bbox()) for polygon in region(layout, top, layers["Cont"]).each()]
    cuts = sorted((cut for cut in cuts if abs(cut.center().x - column) < layout.dbu / 2
                   and narrow.bottom <= cut.center().y <= max(box.top for box in channels)),
                  key=lambda cut: cut.bottom)
    assert cuts, "no Cont in the shared column"
    size, space, enclosure = rules["Cnt_a"], rules["Cnt_b"], rules["Cnt_c"]
    for cut in cuts:
        print(f"  cut {cut}: {cut.width():.3f} x {cut.height():.3f}, enclosed by "
              f"{cut.bottom - narrow.bottom:.3f} below and {narrow.top - cut.top:.3f} above "
              f"in the narrower diffusion")
        assert cut.width() == pytest.approx(size) and cut.height() == pytest.approx(size)
        assert cut.bottom - narrow.bottom >= enclosure - 1e-6
        assert narrow.top - cut.top >= enclosure - 1e-6
        grown = kdb.Region(cut.enlarged(enclosure, enclosure).to_itype(layout.dbu))
        assert (grown - activ).is_empty(), f"{cut} has less than {enclosure} um of Activ around it"
    print(f"  {len(cuts)} cut{'s' if len(cuts) != 1 else ''}, neighbours at least {space} apart")
    for lower, upper in zip(cuts, cuts[1:]):
        assert upper.bottom - lower.top >= space - 1e-6


@pytest.mark.parametrize("row", ["nmos", "pmos"])
@pytest.mark.parametrize("place", ["row edge", "channel limit"])
def test_column_cuts_three_high(stack, rules, row, place):
    size, space, enclosure = rules["Cnt_a"], rules["Cnt_b"], rules["Cnt_c"]
    three = 3 * size + 2 * space
    tall = three + 2 * enclosure

    # put the box on the row edge, or where the channel limit leaves just room for three
    if row == "nmos":
        bottom = stack.vss_edge if place == "row edge" else stack.nmos_metal_limit - enclosure - three
        diffusion = kdb.DBox(0, round(bottom, 3), 1, round(bottom + tall, 3))
        room = stack.nmos_metal_limit - diffusion.bottom - enclosure
    else:
        top = stack.vdd_edge if place == "row edge" else stack.pmos_metal_limit + enclosure + three
        diffusion = kdb.DBox(0, round(top - tall, 3), 1, round(top, 3))
        room = diffusion.top - enclosure - stack.pmos_metal_limit
    allowed = min(3, int((room + space) / (size + space) + 1e-6))
    print(f"checking a {row} diffusion {diffusion} at the {place}, tall enough for three cuts; "
          f"the channel limit leaves room for {allowed}")
    cuts = stack.column_cuts(row, 2, diffusion)
    print(f"  cuts {cuts}")
    assert len(cuts) == allowed
    for cut in cuts:
        assert cut.width() == pytest.approx(size) and cut.height() == pytest.approx(size)
        assert cut.bottom >= diffusion.bottom + enclosure - 1e-6
        assert cut.top <= diffusion.top - enclosure + 1e-6
        if row == "nmos":
            assert cut.top <= stack.nmos_metal_limit + 1e-6
        else:
            assert cut.bottom >= stack.pmos_metal_limit - 1e-6
    ordered = sorted(cuts, key=lambda cut: cut.bottom)
    for lower, upper in zip(ordered, ordered[1:]):
        assert upper.bottom - lower.top >= space - 1e-6


@pytest.mark.parametrize("row", ["nmos", "pmos"])
@pytest.mark.parametrize("short", [0, GRID], ids=["one_cut_exactly", "one_grid_step_short"])
def test_column_cuts_one_or_none(stack, rules, row, short):
    tall = rules["Cnt_a"] + 2 * rules["Cnt_c"] - short
    top = stack.vss_edge + tall if row == "nmos" else stack.vdd_edge
    diffusion = kdb.DBox(0, round(top - tall, 3), 1, round(top, 3))
    if not short:
        print(f"checking that a {row} diffusion {diffusion}, {tall:.3f} um tall, takes one cut")
        assert len(stack.column_cuts(row, 2, diffusion)) == 1
    else:
        print(f"checking that a {row} diffusion {diffusion}, {tall:.3f} um tall, takes no cut")
        expect_failure(lambda: stack.column_cuts(row, 2, diffusion), r"too narrow for a contact")


# Channel router

def check_trees(routed, nets, levels, pad_levels):
    taken = {}
    for net, terminals in sorted(nets.items()):
        tree = routed.trees[net]
        for node in tree:
            assert taken.setdefault(node, net) == net, f"{node} used by {taken[node]} and {net}"
        for terminal in terminals:
            if terminal.kind == "top":
                node = (terminal.position, levels)
            elif terminal.kind == "bottom":
                node = (terminal.position, 1)
            else:
                level = routed.contacts[terminal.position, net]
                assert level in pad_levels[terminal.position]
                node = (terminal.position, level)
            assert node in tree, f"{net}: {terminal} not on its tree"

        # walk the tree from one node
        start = next(iter(tree))
        reached, queue = {start}, deque([start])
        while queue:
            position, level = queue.popleft()
            for step in ((position + 1, level), (position - 1, level),
                         (position, level + 1), (position, level - 1)):
                if step in tree and step not in reached:
                    reached.add(step)
                    queue.append(step)
        assert reached == tree, f"{net}: tree falls apart"
        print(f"  {net}: {len(tree)} nodes, connected")


def test_crossing_nets_fail():
    nets = {"a": [Terminal("top", 0), Terminal("bottom", 4)],
            "b": [Terminal("bottom", 0), Terminal("top", 4)]}
    print("checking that nets a (top 0, bottom 4) and b (bottom 0, top 4) cannot share Metal1")
    expect_failure(lambda: route(4, nets, 3, {}), r"no planar route")


def test_simple_channel_routes_in_any_net_order():
    nets = {"a": [Terminal("top", 0), Terminal("ngate", 1), Terminal("bottom", 2)],
            "b": [Terminal("top", 3), Terminal("pgate", 4), Terminal("bottom", 5)],
            "c": [Terminal("strip", 6), Terminal("bottom", 7)]}
    pad_levels = {1: {1, 2, 3}, 4: {1, 2, 3}, 6: {2, 3}}
    print("checking that three side-by-side nets route and every tree joins its terminals")
    forward = route(7, nets, 3, pad_levels)
    check_trees(forward, nets, 3, pad_levels)
    print("checking that the nets given in reverse order route the same")
    backward = route(7, dict(reversed(nets.items())), 3, pad_levels)
    assert backward.trees == forward.trees
    assert backward.contacts == forward.contacts


@pytest.mark.parametrize("p_side, n_side", [("top", "bottom"), ("bottom", "top")])
def test_stacked_gates_keep_two_levels(p_side, n_side):
    nets = {"p": [Terminal("pgate", 2), Terminal(p_side, 0)],
            "n": [Terminal("ngate", 2), Terminal(n_side, 4)]}
    pad_levels = {2: {1, 2, 3, 4}}
    print(f"checking the P-only and N-only gate pads at position 2, the P net from a "
          f"{p_side} column, the N net from a {n_side} column")
    routed = route(4, nets, 4, pad_levels)
    upper, lower = routed.contacts[2, "p"], routed.contacts[2, "n"]
    print(f"  P pad at level {upper}, N pad at level {lower}")
    assert upper - lower >= 2
    check_trees(routed, nets, 4, pad_levels)


def test_gate_without_pad_level_fails():
    nets = {"a": [Terminal("pgate", 2), Terminal("top", 0)]}
    for pad_levels in ({2: set()}, {}):
        print(f"checking that a gate at position 2 with pad levels {pad_levels} fails")
        expect_failure(lambda: route(4, nets, 3, pad_levels), r"no planar route")


# Poly and Metal2 jumps

CROSSING = {"a": [Terminal("top", 0), Terminal("bottom", 4)],
            "b": [Terminal("bottom", 0), Terminal("top", 4)]}


def joined(routed, net):
    """Nodes of a net's tree reached from one node over Metal1, poly jumps and Metal2 jumps."""
    tree = routed.trees[net]
    links = {}
    for owner, position, low, high in routed.jumps:
        if owner == net:
            links.setdefault((position, low), []).append((position, high))
            links.setdefault((position, high), []).append((position, low))
    for owner, lower, upper in routed.vias:
        if owner == net:
            for first in lower.nodes:
                for second in upper.nodes:
                    links.setdefault(first, []).append(second)
                    links.setdefault(second, []).append(first)
    start = min(tree)
    reached, queue = {start}, deque([start])
    while queue:
        position, level = queue.popleft()
        steps = [(position + 1, level), (position - 1, level), (position, level + 1), (position, level - 1)]
        for step in steps + links.get((position, level), []):
            if step in tree and step not in reached:
                reached.add(step)
                queue.append(step)
    return reached == tree


@pytest.mark.parametrize("owner", ["a", "b"])
def test_crossing_nets_jump_on_their_own_strip(owner):
    nets = {net: list(terminals) for net, terminals in CROSSING.items()}
    nets[owner].append(Terminal("strip", 2))
    levels = {2: {1, 2, 3}}
    print(f"checking that the crossing nets route when net {owner} has a strip at 2 with pads at levels 1 to 3")
    routed = route(4, nets, 3, levels, jumpers=Jumpers({2: owner}, frozenset(), levels))
    print(f"  jumps {routed.jumps}")
    assert [(net, position) for net, position, _, _ in routed.jumps] == [(owner, 2)]
    assert all(high - low >= 2 for _, _, low, high in routed.jumps)
    assert joined(routed, "a") and joined(routed, "b")


def test_strip_of_another_net_does_not_jump():
    nets = {net: list(terminals) for net, terminals in CROSSING.items()}
    nets["c"] = [Terminal("strip", 2)]
    levels = {2: {1, 2, 3}}
    print("checking that a strip of net c at 2 lets neither a nor b cross")
    expect_failure(lambda: route(4, nets, 3, levels, jumpers=Jumpers({2: "c"}, frozenset(), levels)),
                   r"no planar route")


@pytest.mark.parametrize("allowed, routes", [({1, 2}, False), ({1, 3}, True)])
def test_jump_needs_two_levels(allowed, routes):
    levels = {2: allowed}
    jumpers = Jumpers({}, frozenset({2}), levels)
    print(f"checking a free position 2 with pad levels {sorted(allowed)}: {'routes' if routes else 'fails'}")
    if routes:
        routed = route(4, CROSSING, 3, levels, jumpers=jumpers)
        assert [(position, low, high) for _, position, low, high in routed.jumps] == [(2, 1, 3)]
    else:
        expect_failure(lambda: route(4, CROSSING, 3, levels, jumpers=jumpers), r"no planar route")


def test_free_position_takes_one_jump():
    nets = {"a": [Terminal("top", 0), Terminal("bottom", 4)], "b": [Terminal("bottom", 0), Terminal("top", 4)],
            "c": [Terminal("top", 1), Terminal("bottom", 3)], "d": [Terminal("bottom", 1), Terminal("top", 3)]}
    levels = {2: {1, 2, 3, 4, 5}}
    print("checking that two crossing pairs cannot share the one free position at 2")
    expect_failure(lambda: route(4, nets, 5, levels, jumpers=Jumpers({}, frozenset({2}), levels)),
                   r"no planar route")


def test_metal1_route_takes_no_jump():
    nets = {"a": [Terminal("top", 0), Terminal("bottom", 0)], "b": [Terminal("top", 4), Terminal("bottom", 4)]}
    levels = {2: {1, 2, 3}}
    print("checking that nets with a Metal1 route leave the free position at 2 unused")
    routed = route(4, nets, 3, levels, jumpers=Jumpers({}, frozenset({2}), levels))
    assert routed.jumps == [] and routed.vias == []


def test_crossing_nets_jump_in_metal2():
    windows = [Window(0, level, frozenset({(1, level), (2, level)})) for level in (1, 2, 3)]
    print("checking that the crossing nets route over a Metal2 jump between pad windows on track 0")
    routed = route(4, CROSSING, 3, {}, jumpers=Jumpers(windows=windows))
    print(f"  Metal2 jumps {[(net, lower.level, upper.level) for net, lower, upper in routed.vias]}")
    assert len(routed.vias) == 1
    net, lower, upper = routed.vias[0]
    assert upper.level - lower.level >= 2 and lower.nodes | upper.nodes <= routed.trees[net]
    assert joined(routed, "a") and joined(routed, "b")


@pytest.mark.parametrize("pad_level, routes", [(1, False), (5, False), (6, True)])
def test_metal2_jump_keeps_clear_of_pin_pads(pad_level, routes):
    nets = {net: list(terminals) for net, terminals in CROSSING.items()}
    nets["p"] = [Terminal("strip", 6)]
    jump = [Window(0, level, frozenset({(1, level), (2, level)})) for level in (2, 4)]
    pad = [Window(0, pad_level, frozenset({(6, pad_level), (7, pad_level)})),
           Window(1, pad_level, frozenset({(7, pad_level), (8, pad_level)}))]
    levels = {6: {pad_level}}
    print(f"checking a pin pad on the track of a Metal2 jump from level 2 to 4, at level {pad_level}: "
          f"{'routes' if routes else 'fails'}")
    call = lambda: route(8, nets, 6, levels, pads={"p": PadRequest(pad, 2)}, jumpers=Jumpers(windows=jump))
    if routes:
        routed = call()
        assert [(lower.level, upper.level) for _, lower, upper in routed.vias] == [(2, 4)]
    else:
        expect_failure(call, r"no planar route")


def test_negotiation_routes_where_every_order_fails():
    nets = {"a": [Terminal("top", 0), Terminal("top", 5)],
            "b": [Terminal("bottom", 2), Terminal("top", 4)],
            "c": [Terminal("bottom", 5), Terminal("bottom", 3)]}
    levels = {1: {1, 2, 3}}
    stacks = {}
    for net, terminals in nets.items():
        for terminal in terminals:
            stacks.setdefault(terminal.position, {})[terminal.kind] = net
    print("checking that greedy routing fails in every net order with a free poly position at 1")
    for order in itertools.permutations(sorted(nets)):
        for cost in (1, JUMP_COST):
            jumpers = Jumpers({}, frozenset({1}), levels, cost=cost)
            assert _route_order(5, nets, list(order), 3, {}, stacks, {}, jumpers) is None
    print("checking that the router still routes it, by negotiation")
    routed = route(5, nets, 3, {}, jumpers=Jumpers({}, frozenset({1}), levels))
    print(f"  jumps {routed.jumps}")
    taken = {}
    for net, tree in routed.trees.items():
        for node in tree:
            assert taken.setdefault(node, net) == net, f"{node} shared by {taken[node]} and {net}"
        assert joined(routed, net), f"{net}: tree falls apart"
    assert [net for net, _, _, _ in routed.jumps] == ["b"]


# Poly as a routing layer

def open_poly(width, levels, pads, gates=()):
    nodes = {(position, level) for position in range(width + 1) for level in range(1, levels + 1)}
    segments = {frozenset((node, step)) for node in nodes
                for step in ((node[0] + 1, node[1]), (node[0], node[1] + 1)) if step in nodes}
    return PolyLayer(frozenset(nodes), frozenset(segments), pads, list(gates))


def joined_in_layers(routed, net):
    """Metal1 nodes, poly nodes and contacts of a net reached from one of them."""
    links = {}
    for first, second in routed.poly.get(net, ()):
        for one, other in ((first, second), (second, first)):
            links.setdefault(("poly", *one), []).append(("poly", *other))
    for owner, position, level in routed.poly_contacts:
        if owner == net:
            links.setdefault((position, level), []).append(("poly", position, level))
            links.setdefault(("poly", position, level), []).append((position, level))
    nodes = set(routed.trees.get(net, ())) | set(links)
    start = min(nodes, key=repr)
    reached, queue = {start}, deque([start])
    while queue:
        node = queue.popleft()
        steps = list(links.get(node, []))
        if node[0] != "poly":
            position, level = node
            steps += [(position + 1, level), (position - 1, level), (position, level + 1), (position, level - 1)]
        for step in steps:
            if step in nodes and step not in reached:
                reached.add(step)
                queue.append(step)
    return reached == nodes


@pytest.mark.parametrize("reverse", [False, True], ids=["a_first", "b_first"])
def test_crossing_nets_route_in_the_poly_layer(reverse):
    nets = dict(reversed(CROSSING.items())) if reverse else CROSSING
    print(f"checking that the crossing nets route through a poly layer with pads at 2 on levels 1 and 3, "
          f"{'b' if reverse else 'a'} first")
    routed = route(4, nets, 3, {}, poly=open_poly(4, 3, {2: {1, 3}}))
    print(f"  poly {routed.poly}, contacts {sorted(routed.poly_contacts)}")
    metal = [node for tree in routed.trees.values() for node in tree]
    assert len(metal) == len(set(metal))
    assert sorted((position, level) for _, position, level in routed.poly_contacts) == [(2, 1), (2, 3)]
    assert joined_in_layers(routed, "a") and joined_in_layers(routed, "b")


def test_poly_layer_needs_pads_two_levels_apart():
    print("checking that pads at 2 on levels 1 and 2 only give the crossing nets no route")
    expect_failure(lambda: route(4, CROSSING, 3, {}, poly=open_poly(4, 3, {2: {1, 2}})), r"no planar route")


def test_gates_join_in_poly_without_contacts():
    nets = {"g": [Terminal("pgate", 1), Terminal("ngate", 1)]}
    gates = [("g", (1, 3), {(1, 3)}), ("g", (1, 1), {(1, 1)})]
    print("checking that a P and an N gate of one net at 1 join in poly through level 2")
    routed = route(2, nets, 3, {}, poly=open_poly(2, 3, {}, gates))
    print(f"  poly {routed.poly}")
    assert routed.poly["g"] == {((1, 1), (1, 2)), ((1, 2), (1, 3))}
    assert not routed.poly_contacts


@pytest.mark.parametrize("owner, routes", [("g", True), ("h", False)])
def test_gate_poly_of_another_net_blocks(owner, routes):
    nets = {"g": [Terminal("pgate", 1), Terminal("ngate", 1)], "h": [Terminal("pgate", 3), Terminal("ngate", 3)]}
    gates = [("g", (1, 3), {(1, 3)}), ("g", (1, 1), {(1, 1)}), (owner, (1, 2), {(1, 2)}), ("h", (3, 3), {(3, 3)}),
             ("h", (3, 1), {(3, 1)})]
    column = [(1, 1), (1, 2), (1, 3), (3, 1), (3, 2), (3, 3)]
    segments = {frozenset((first, second)) for first, second in zip(column, column[1:]) if first[0] == second[0]}
    poly = PolyLayer(frozenset({(3, 2)}), frozenset(segments), {}, gates)
    print(f"checking g's gates at 1 with the poly at level 2 owned by {owner}: {'routes' if routes else 'fails'}")
    if routes:
        assert route(3, nets, 3, {}, poly=poly).poly["g"] == {((1, 1), (1, 2)), ((1, 2), (1, 3))}
    else:
        expect_failure(lambda: route(3, nets, 3, {}, poly=poly), r"no planar route")


def clash(first, second):
    return any(rival in second for key in first for rival in _LayeredNegotiation._rivals(key))


@pytest.mark.parametrize("other, pad, expected", [
    ((3, 2), True, True), ((2, 3), True, True), ((3, 3), True, True), ((4, 2), True, False), ((2, 4), True, False),
    ((3, 2), False, True), ((2, 3), False, False), ((1, 2), False, True)])
def test_pad_halo(other, pad, expected):
    kind = "pad" if pad else "wire"
    print(f"checking a pad at (2, 2) against a {kind} at {other}: {'clash' if expected else 'clear'}")
    first = _pad_halo(2, 2) | {("poly", 2, 2)}
    second = (_pad_halo(*other) if pad else set()) | {("poly", *other)}
    assert clash(first, second) == expected
    assert clash(second, first) == expected


def test_pad_halo_by_hand(rules):
    pitch, step = 0.42, 0.34
    pad_half = rules["Cnt_a"] / 2 + rules["Cnt_d"]
    wire_half = rules["Gat_a"] / 2
    print(f"checking the pad halo against the poly space {rules['Gat_b']} um with a {pad_half * 2:.2f} um pad")
    # wire beside the pad is too near, a wire one level off is clear
    assert step - pad_half - wire_half < rules["Gat_b"]
    assert pitch - pad_half - wire_half >= rules["Gat_b"]
    assert ("side", 3, 2) in _pad_halo(2, 2) and all(key[1:] != (2, 3) for key in _pad_halo(2, 2))
    # pads one level apart are too near, two positions apart clear
    assert pitch - 2 * pad_half < rules["Gat_b"] and 2 * step - 2 * pad_half >= rules["Gat_b"]


def test_poly_notch_beside_a_pad_is_filled(rules):
    pad = kdb.DBox(0.19, -0.15, 0.49, 0.15)
    bend = [kdb.DBox(-0.065, -0.065, 0.34, 0.065), kdb.DBox(-0.065, -0.065, 0.065, 0.485)]
    print("checking that the 0.125 um notch between a pad and its own net's bend is filled")
    region = poly_regions({"a": [pad] + bend}, rules["Gat_b"], 0.001, "case")["a"]
    assert region.space_check(round(rules["Gat_b"] / 0.001), False, kdb.Metrics.Projection).is_empty()
    assert region.area() > kdb.Region([box.to_itype(0.001) for box in [pad] + bend]).merged().area()


@pytest.mark.parametrize("gap, clear", [(0.17, False), (0.19, True)])
def test_poly_of_two_nets_keeps_the_space(rules, gap, clear):
    first = kdb.DBox(0, 0, 0.13, 1.0)
    second = kdb.DBox(0.13 + gap, 0, 0.26 + gap, 1.0)
    print(f"checking poly of two nets {gap} um apart: {'clear' if clear else 'refused'}")
    for shapes in ({"a": [first], "b": [second]}, {"b": [second], "a": [first]}):
        if clear:
            assert set(poly_regions(shapes, rules["Gat_b"], 0.001, "case")) == {"a", "b"}
        else:
            expect_failure(lambda: poly_regions(shapes, rules["Gat_b"], 0.001, "case"), r"comes within 0.18 um")


@pytest.mark.parametrize("device, width, level", [("MP6", 0.42, 4), ("MP1", 0.84, 3), ("MP8", 0.96, 3),
                                                  ("MN6", 0.42, 1), ("MN8", 0.74, 2)])
def test_gate_ends_keep_the_end_cap(template, rules, devices, device, width, level):
    source = load_source(CELLS_DIR / ETSPC / "layout.py")
    layout = CellLayout(ETSPC, source, template, read_sizing(), read_cdl(CELLS_DIR / ETSPC / f"{ETSPC}.cdl"),
                        devices, rules)
    right = max(item.position + 1 for item in layout.pmos + layout.nmos)
    layer = layout.poly_layer(right)
    placed = next(item for item in layout.pmos + layout.nmos if item.name == device)
    terminal = next(end for item, end in layout.gate_ends if item is placed)
    print(f"checking that the poly of {device} ({width} um) enters the channel at level {level}: {terminal}")
    assert terminal == (placed.position, level)
    activ = layout.activ(placed)
    half = rules["Gat_a"] / 2
    y = layout.levels[level - 1]
    if placed.row == "pmos":
        assert y - half <= activ.bottom - rules["Gat_c"] + 1e-9
        assert level == 4 or layout.levels[level] - half > activ.bottom - rules["Gat_c"]
    else:
        assert y + half >= activ.top + rules["Gat_c"] - 1e-9
        assert level == 1 or layout.levels[level - 2] + half < activ.top + rules["Gat_c"]
    assert all(node not in layer.nodes for node in
               [(placed.position, level)] + [(placed.position, other) for other in range(1, 5)
                                             if (other > level) == (placed.row == "pmos")])


@pytest.mark.parametrize("cell, device, width, open_", [(ETSPC, "MP8", 0.96, True), (TSPC, "MP5", 1.00, False)])
def test_level_three_beside_wide_pmos(template, rules, devices, cell, device, width, open_):
    source = load_source(CELLS_DIR / cell / "layout.py")
    layout = CellLayout(cell, source, template, read_sizing(), read_cdl(CELLS_DIR / cell / f"{cell}.cdl"),
                        devices, rules)
    placed = next(item for item in layout.pmos if item.name == device)
    levels = layout.pad_levels()[placed.position]
    print(f"checking the gate pad levels beside {device} of {cell} ({width} um PMOS): {sorted(levels)}")
    assert layout.levels[2] == pytest.approx(2.10)
    assert (3 in levels) == open_


def test_odd_shift_is_refused(template, rules, devices):
    source = load_source(CELLS_DIR / TSPC / "layout.py")
    source.NMOS_SHIFT = 1
    print("checking that an NMOS_SHIFT of one half pitch is refused")
    expect_failure(lambda: CellLayout(TSPC, source, template, read_sizing(), read_cdl(CELLS_DIR / TSPC / f"{TSPC}.cdl"),
                                      devices, rules), r"NMOS_SHIFT 1 is odd")


# Layout sources and device sizes

@pytest.mark.parametrize("fault, text, pattern", [
    ("no PMOS row", "NMOS = ['MN1', 'MN2']\n", r"no PMOS row"),
    ("MN1 placed twice", "PMOS = []\nNMOS = ['MN1', 'MN2', 'MN1']\n", r"every transistor must be placed once"),
    ("MN2 left out", "PMOS = []\nNMOS = ['MN1']\n", r"placed once \(unplaced \['MN2'\]"),
], ids=["no_pmos", "placed_twice", "left_out"])
def test_bad_layout_source(tmp_path, template, devices, fault, text, pattern):
    folder = case_copy(tmp_path, text)
    print(f"checking that a layout source with {fault} fails")
    expect_failure(lambda: build_cell(STACK, template, tmp_path / "gds", devices, folder), pattern)


@pytest.mark.parametrize("kind, width, refused", [("pmos", 1.24, False), ("pmos", 1.25, True),
                                                   ("nmos", 0.96, False), ("nmos", 0.97, True)])
def test_device_width_against_the_wells(tmp_path, template, rules, kind, width, refused):
    name, device = "lc_case_wide", "MP1" if kind == "pmos" else "MN1"
    folder = tmp_path / "wide"
    (folder / name).mkdir(parents=True)
    supply = "VDD" if kind == "pmos" else "VSS"
    (folder / name / f"{name}.cdl").write_text(
        f".SUBCKT {name} A Y VDD VSS\n{device} Y A {supply} {supply} sg13_lv_{kind} m=1 w={width * 1000:.2f}n "
        f"l=130.00n ng=1\n.ENDS\n")
    gate = "bottom" if kind == "pmos" else "top"
    (folder / "sizing.csv").write_text(f"cell,device,type,w_um,l_um,nf,gate\n{name},{device},sg13_lv_{kind},"
                                       f"{width:.2f},0.13,1,{gate}\n")
    rows = {"PMOS": [device] if kind == "pmos" else [], "NMOS": [device] if kind == "nmos" else []}
    source = type("Source", (), rows)
    sizing = read_sizing(folder / "sizing.csv")
    build_all(sizing, template["layers"], tmp_path / "devices")
    print(f"checking that a {width} um {kind.upper()} is {'refused' if refused else 'accepted'} by the well rules")
    make = lambda: CellLayout(name, source, template, sizing, read_cdl(folder / name / f"{name}.cdl"),
                              tmp_path / "devices", rules)
    if refused:
        expect_failure(make, "NW.c, pSD.c and pSD.i" if kind == "pmos" else "NW.d")
    else:
        make()


def test_device_of_wrong_width(tmp_path, template, devices):
    wrong = tmp_path / "devices"
    wrong.mkdir()
    shutil.copy(devices / "nmos_w0p42_l0p13_nf1_top.gds", wrong / "nmos_w0p42_l0p13_nf1_top.gds")
    shutil.copy(devices / "nmos_w0p42_l0p13_nf1_top.gds", wrong / "nmos_w0p74_l0p13_nf1_top.gds")
    print("checking that a W 0.42 device saved as the W 0.74 one is refused")
    expect_failure(lambda: build_cell(STACK, template, tmp_path / "gds", wrong, STACK_DIR),
                   r"nmos_w0p74_l0p13_nf1_top\.gds draws W 0\.420 .* sizing table says W 0\.74")


# Built flip-flop

def test_built_flip_flop(tmp_path, template, devices):
    out = build_cell(TSPC, template, tmp_path, devices)
    layout = read_gds(out)
    layers = template["layers"]
    site = template["site"]

    print("checking for one top cell without subcells")
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == [TSPC]
    assert layout.cells() == 1 and tops[0].child_cells() == 0
    top = tops[0]

    boundary = microns(layout, region(layout, top, layers["prBoundary"]).bbox())
    sites = boundary.width() / site["width"]
    print(f"checking the prBoundary {boundary}: {sites:g} sites of {site['width']} um, "
          f"{boundary.height():g} um high")
    assert (site["width"], site["height"]) == (0.48, 3.78)
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert sites == pytest.approx(round(sites), abs=1e-6) and round(sites) >= 1
    assert boundary.height() == pytest.approx(site["height"], abs=1e-6)

    pins = read_cells()[TSPC]["pins"]
    print(f"checking that the only labels are the pins {sorted(pins)}, in the top cell, on Metal1")
    metal = region(layout, top, layers["Metal1"])
    labels = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                text = shape.dtext
                print(f"  {text.string} at {text.x:g}, {text.y:g} on {info} in {cell.name}")
                assert cell.name == TSPC
                assert [info.layer, info.datatype] == layers["Metal1.text"]
                point = shape.text.trans.disp
                assert not metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty(), \
                    f"{text.string} is not on Metal1"
                labels.append(text.string)
    assert sorted(labels) == sorted(pins) == ["CLK", "D", "Q", "VDD", "VSS"]


# Pin pads

def pin_metal(layout, top, layers, pin):
    """Metal1 polygons under the label of one pin."""
    metal = region(layout, top, layers["Metal1"])
    labels = kdb.Texts(top.begin_shapes_rec(layout.find_layer(*layers["Metal1.text"])))
    point = next(text.position() for text in labels.each() if text.string == pin)
    return metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))


def built_cell(name, template, rules, devices, cells_dir):
    source = load_source(cells_dir / name / "layout.py")
    cdl = read_cdl(cells_dir / name / f"{name}.cdl")
    cell = CellLayout(name, source, template, read_sizing(cells_dir / "sizing.csv"), cdl, devices, rules)
    layout = cell.build(read_cells(cells_dir / "cells.toml")[name]["pins"])
    return cell, layout


@pytest.mark.parametrize("name, folder", [(TSPC, None), (STACK, STACK_DIR)])
def test_pins_carry_pads_on_two_tracks(template, rules, devices, name, folder):
    cell, layout = built_cell(name, template, rules, devices, folder or (CASES.parent.parent / "cells"))
    top = layout.top_cell()
    along = rules["V1_a"] + 2 * rules["V1_c1"]
    across = rules["V1_a"] + 2 * rules["V1_c"]
    pitch = template["tracks"]["Metal2"]["pitch"]
    print(f"checking {name}: every signal pin holds {along:.2f} x {across:.2f} um Via1 pads on two Metal2 tracks")
    assert cell.pads and set(cell.pads) == set(cell.signal_pins)
    for pin, pads in sorted(cell.pads.items()):
        metal = pin_metal(layout, top, template["layers"], pin)
        tracks = {round(x / pitch) for x, _ in pads}
        print(f"  {pin}: pads at {pads}, tracks {sorted(tracks)}")
        assert len(tracks) >= 2
        for x, y in pads:
            assert x == pytest.approx(round(x / pitch) * pitch, abs=1e-6)
            assert y in cell.levels
            pad = kdb.DBox(x - along / 2, y - across / 2, x + along / 2, y + across / 2)
            assert (kdb.Region(pad.to_itype(layout.dbu)) - metal).is_empty(), f"{pin} pad at {x}, {y} leaves the pin"


def pads_case(tmp_path, pads):
    folder = case_copy(tmp_path, (STACK_DIR / STACK / "layout.py").read_text() + f"PADS = {pads!r}\n")
    return folder


def test_named_pads_are_drawn(tmp_path, template, rules, devices):
    named = {"A": [(0.48, 2.52), (0.96, 2.52)], "B": [(1.44, 2.1), (1.92, 2.1)]}
    print(f"checking that pads named in the layout source, {named}, are where the pins get them")
    automatic, _ = built_cell(STACK, template, rules, devices, STACK_DIR)
    print(f"  without names: A {automatic.pads['A']}, B {automatic.pads['B']}")
    assert automatic.pads["A"] != named["A"]
    cell, layout = built_cell(STACK, template, rules, devices, pads_case(tmp_path, named))
    print(f"  with names: A {cell.pads['A']}, B {cell.pads['B']}")
    for pin, places in named.items():
        assert set(places) <= set(cell.pads[pin])


@pytest.mark.parametrize("pads, pattern", [
    ({"A": [(0.5, 2.1), (0.96, 2.1)]}, r"PADS names A at \(0\.5, 2\.1\), which is no Metal2 track crossing"),
    ({"A": [(0.48, 2.0), (0.96, 2.1)]}, r"PADS names A at \(0\.48, 2\.0\)"),
    ({"A": [(0.48, 2.1), (0.48, 2.52)]}, r"PADS gives A fewer than 2 Metal2 tracks"),
    ({"VDD": [(0.48, 2.1), (0.96, 2.1)]}, r"PADS names \['VDD'\], which are not signal pins"),
], ids=["off_track", "off_level", "one_track", "supply_pin"])
def test_bad_named_pads(tmp_path, template, rules, devices, pads, pattern):
    print(f"checking that PADS = {pads} is refused")
    folder = pads_case(tmp_path, pads)
    expect_failure(lambda: built_cell(STACK, template, rules, devices, folder), pattern)


def drawing():
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lc_case_notch")
    layers = {"Metal1": [8, 0], "Metal1.pin": [8, 2], "Metal1.text": [8, 25]}
    return Drawing(layout, cell, layers)


@pytest.mark.parametrize("gap, filled", [(0.18, False), (0.175, True), (0.115, True)])
def test_close_notches_beside_a_step(rules, gap, filled):
    space = rules["M1_b"]
    print(f"checking a pad {gap} um from a gate contact step on its own wire "
          f"({'filled' if filled else 'left alone'} against the {space} um space)")
    draw = drawing()
    draw.box("Metal1", 0, -0.08, 2.0, 0.08, net="CLK")
    draw.box("Metal1", 0.5, -0.105, 0.79, 0.105, net="CLK")
    draw.box("Metal1", 0.79 + gap, -0.13, 0.95 + gap, 0.13, net="CLK")
    before = draw.net_region("CLK").area()
    draw.close_notches("CLK", space, 4)
    region = draw.net_region("CLK")
    added = (region.area() - before) * 1e-6
    print(f"  added {added:.5f} um2")
    assert region.space_check(round(space * 1000), False, kdb.Metrics.Euclidian).is_empty()
    if filled:
        # the fill spans the gap at the pad's height only, above and below the wire
        assert added == pytest.approx(2 * gap * 0.025, abs=1e-6)
        assert region.bbox().bottom == -130 and region.bbox().top == 130
    else:
        assert added == 0


@pytest.mark.parametrize("gap, clear", [(0.18, True), (0.175, False), (0.0, False)])
def test_check_clearance_to_other_nets(rules, gap, clear):
    space = rules["M1_b"]
    print(f"checking a pad {gap} um from another net's wire against the {space} um space")
    draw = drawing()
    draw.box("Metal1", 0, -0.105, 0.29, 0.105, net="D")
    draw.box("Metal1", 0.29 + gap, -0.08, 1.0, 0.08, net="x")
    if clear:
        draw.check_clearance("D", space)
        print("  clear")
    else:
        expect_failure(lambda: draw.check_clearance("D", space), r"Metal1 of D comes within 0\.18 um of another net")


def test_pads_on_distinct_tracks_in_either_window_order():
    nets = {"a": [Terminal("top", 2)]}
    windows = [Window(0, 2, frozenset({(1, 2), (2, 2)})),
               Window(0, 3, frozenset({(1, 3), (2, 3)})),
               Window(1, 2, frozenset({(3, 2), (4, 2)}))]
    for given in (windows, windows[::-1]):
        print(f"checking that net a takes pads on two tracks from windows {[(w.track, w.level) for w in given]}")
        routed = route(5, nets, 3, {}, pads={"a": PadRequest(given, 2)})
        claimed = routed.pads["a"]
        print(f"  claimed {[(w.track, w.level) for w in claimed]}")
        assert len({w.track for w in claimed}) == 2
        assert all(w.nodes <= routed.trees["a"] for w in claimed)


def test_pad_window_taken_by_another_net():
    nets = {"a": [Terminal("top", 0)], "b": [Terminal("bottom", 3), Terminal("top", 3)]}
    windows = [Window(0, 2, frozenset({(0, 2), (1, 2)})), Window(1, 2, frozenset({(2, 2), (3, 2)}))]
    print("checking that net a cannot take a window on a node that net b's wire must cross, in any order")
    expect_failure(lambda: route(3, nets, 3, {}, pads={"a": PadRequest(windows, 2)}), r"no planar route")
    print("checking that the same request routes once net b has room to pass")
    nets["b"] = [Terminal("bottom", 4), Terminal("top", 4)]
    routed = route(4, nets, 3, {}, pads={"a": PadRequest(windows, 2)})
    assert [w.track for w in routed.pads["a"]] == [0, 1]
