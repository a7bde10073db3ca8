"""Channel router for the Metal1 between the device rows."""

import random
from collections import deque
from dataclasses import dataclass, field

from lean_clock import FlowError

ORDERS = 200
SEED = 1


@dataclass
class Terminal:
    kind: str        # top, bottom, strip, pgate, ngate
    position: int


@dataclass(frozen=True)
class Window:
    track: int       # Metal2 track index
    level: int
    nodes: frozenset  # grid nodes that the pad covers or must keep free of other nets


@dataclass
class PadRequest:
    windows: list
    tracks: int = 2       # distinct tracks wanted when no window is named
    named: bool = False   # every window is required


@dataclass
class Routed:
    trees: dict = field(default_factory=dict)      # net -> set of (position, level)
    contacts: dict = field(default_factory=dict)   # (position, net) -> level
    pads: dict = field(default_factory=dict)       # net -> list of claimed windows


def route(width, nets, levels, pad_levels, order=None, seed=SEED, orders=ORDERS, pads=None):
    """Route nets on a grid of positions 0..width and levels 1..levels.

    Top terminals enter at the highest level, bottom terminals at level 1, and
    gate terminals may take a contact at any level that pad_levels allows for
    their position. Metal1 is one layer, so nets never cross on the grid. A net
    with a pad request also claims Via1 pad windows on distinct Metal2 tracks.
    """
    pads = pads or {}
    unknown = set(pads) - set(nets)
    if unknown:
        raise FlowError(f"pad requests for nets with no terminals: {sorted(unknown)}")
    names = sorted(nets)
    stacks = {}
    for net, terminals in nets.items():
        for terminal in terminals:
            stacks.setdefault(terminal.position, {})[terminal.kind] = net

    # try the given order first, then longest span first, then seeded shuffles
    span = {net: max(t.position for t in nets[net]) - min(t.position for t in nets[net]) for net in names}
    candidates = []
    if order:
        unknown = set(order) - set(names)
        if unknown:
            raise FlowError(f"route order names nets with no terminals: {sorted(unknown)}")
        candidates.append(list(order) + [net for net in names if net not in order])
    candidates.append(sorted(names, key=lambda net: (-span[net], net)))
    shuffler = random.Random(seed)
    for _ in range(orders):
        shuffled = names[:]
        shuffler.shuffle(shuffled)
        candidates.append(shuffled)

    seen = set()
    for candidate in candidates:
        if tuple(candidate) in seen:
            continue
        seen.add(tuple(candidate))
        result = _route_order(width, nets, candidate, levels, pad_levels, stacks, pads)
        if result:
            return result
    wanted = "" if not pads else f" with pads for {sorted(pads)}"
    raise FlowError(f"channel router: no planar route for nets {names}{wanted} in {len(seen)} orders")


def _route_order(width, nets, order, levels, pad_levels, stacks, pads):
    owner = {}
    for net, terminals in nets.items():
        for terminal in terminals:
            if terminal.kind == "top":
                owner[terminal.position, levels] = net
            elif terminal.kind == "bottom":
                owner[terminal.position, 1] = net

    # A P-only and an N-only gate in one column need pads two levels apart:
    # reserve the highest allowed level for the P pad and the lowest for the N pad.
    reserved = {}
    for position, stack in stacks.items():
        if "pgate" in stack and "ngate" in stack:
            allowed = sorted(pad_levels.get(position, ()))
            if not allowed or allowed[-1] - allowed[0] < 2:
                return None
            for node, net in (((position, allowed[-1]), stack["pgate"]), ((position, allowed[0]), stack["ngate"])):
                if owner.get(node, net) != net:
                    return None
                owner[node] = net
                reserved[position, net] = node
    routed = Routed()

    for net in order:
        groups, gates = [], []
        for terminal in nets[net]:
            if terminal.kind == "top":
                groups.append([(terminal.position, levels)])
            elif terminal.kind == "bottom":
                groups.append([(terminal.position, 1)])
            elif (terminal.position, net) in reserved:
                groups.append([reserved[terminal.position, net]])
            else:
                allowed = pad_levels.get(terminal.position, ())
                groups.append([(terminal.position, level) for level in sorted(allowed)])
                if not groups[-1]:
                    return None
            gates.append(terminal.kind not in ("top", "bottom"))
        ranked = sorted(range(len(groups)), key=lambda index: (gates[index], len(groups[index])))
        groups = [groups[index] for index in ranked]
        gates = [gates[index] for index in ranked]

        # seed the tree at the first fixed terminal or a free contact
        start = [node for node in groups[0] if owner.get(node, net) == net]
        if not start:
            return None
        tree = {start[0]}
        owner[start[0]] = net
        if gates[0]:
            routed.contacts[start[0][0], net] = start[0][1]

        # grow the tree to the nearest remaining terminal, breadth first
        remaining = list(range(1, len(groups)))
        while remaining:
            targets = {}
            for index in remaining:
                for node in groups[index]:
                    if owner.get(node, net) == net:
                        targets.setdefault(node, index)
            if not targets:
                return None
            hit = _extend(tree, targets, owner, net, width, levels)
            if hit is None:
                return None
            index = targets[hit]
            if gates[index]:
                routed.contacts[hit[0], net] = hit[1]
            remaining.remove(index)
        routed.trees[net] = tree
        if net in pads and not _claim_pads(net, pads[net], tree, owner, routed, width, levels):
            return None
    return routed


def _claim_pads(net, request, tree, owner, routed, width, levels):
    """Join the tree to pad windows, nearest first, each on a track of its own."""
    routed.pads[net] = []
    tracks = set()
    remaining = list(request.windows)
    while True:
        if request.named:
            if not remaining:
                return True
            choices = remaining[:1]
        else:
            if len(tracks) >= request.tracks:
                return True
            choices = [window for window in remaining if window.track not in tracks]
        targets = {}
        for window in choices:
            if all(owner.get(node, net) == net for node in window.nodes):
                for node in window.nodes:
                    targets.setdefault(node, window)
        if not targets:
            return False

        # join the nearest free window and claim all of it
        hit = _extend(tree, targets, owner, net, width, levels)
        if hit is None:
            return False
        window = targets[hit]
        for node in window.nodes:
            tree.add(node)
            owner[node] = net
        routed.pads[net].append(window)
        tracks.add(window.track)
        remaining.remove(window)


def _extend(tree, targets, owner, net, width, levels):
    """Grow the tree breadth first to the nearest target node; return that node or None."""
    previous = {node: None for node in tree}
    queue = deque(sorted(tree))
    while queue:
        node = queue.popleft()
        if node in targets:
            hit = node
            while node is not None:
                tree.add(node)
                owner[node] = net
                node = previous[node]
            return hit
        position, level = node
        for step in ((position + 1, level), (position - 1, level),
                     (position, level + 1), (position, level - 1)):
            if not (0 <= step[0] <= width and 1 <= step[1] <= levels):
                continue
            if step in previous or owner.get(step, net) != net:
                continue
            previous[step] = node
            queue.append(step)
    return None
