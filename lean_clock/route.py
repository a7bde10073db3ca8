"""Channel router for the Metal1 between the device rows."""

import heapq
import random
from dataclasses import dataclass, field

from lean_clock import FlowError

ORDERS = 200
SEED = 1
JUMP_COST = 4
VIA_COST = 12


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
    jumps: list = field(default_factory=list)      # (net, position, low level, high level) in poly
    vias: list = field(default_factory=list)       # (net, lower window, upper window) joined in Metal2
    poly: dict = field(default_factory=dict)       # net -> poly segments ((position, level), (position, level))
    poly_contacts: set = field(default_factory=set)   # (net, position, level) where poly meets Metal1


@dataclass
class Jumpers:
    """Where a net may cross other wires in poly, from one level to another at least two up.

    A gate strip carries its own net only. A free position (no gate poly in the
    channel) takes one jump of any net.
    """
    strips: dict = field(default_factory=dict)    # position -> net of the strip
    free: frozenset = frozenset()
    levels: dict = field(default_factory=dict)    # position -> levels where a contact pad fits
    windows: list = field(default_factory=list)   # Via1 pad windows that a Metal2 jump may join
    cost: int = JUMP_COST
    via_cost: int = VIA_COST

    @property
    def poly(self):
        return bool(self.strips or self.free)


@dataclass
class PolyLayer:
    """Poly as a second routing layer under the channel's Metal1.

    A gate enters the channel at its terminal node, and the nodes from its
    diffusion to there are its own. A wire may lie on any listed node and run
    along any listed segment; a contact pad may sit where pads allows.
    """
    nodes: frozenset                              # (position, level) clear of every diffusion
    segments: frozenset                           # frozenset of two neighbouring nodes
    pads: dict                                    # position -> levels where a contact pad fits
    gates: list = field(default_factory=list)     # (net, terminal node, nodes of its own poly)


def route(width, nets, levels, pad_levels, order=None, seed=SEED, orders=ORDERS, pads=None, jumpers=None,
          poly=None):
    """Route nets on a grid of positions 0..width and levels 1..levels.

    Top terminals enter at the highest level, bottom terminals at level 1, and
    gate terminals may take a contact at any level that pad_levels allows for
    their position. Metal1 is one layer, so nets never cross on the grid. A net
    with a pad request also claims Via1 pad windows on distinct Metal2 tracks.
    Jumpers let a net pass under other wires in poly. Where nothing else
    routes, a poly layer lets nets run in poly along the channel as well.
    """
    pads = pads or {}
    jumpers = jumpers or Jumpers()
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

    # Take poly jumps only where Metal1 alone finds no route, and Metal2 only where poly finds none.
    # A cheap jump is tried first, because it lets a net leave Metal1 to the nets that follow it.
    stages = [Jumpers()]
    if jumpers.poly:
        stages += [Jumpers(jumpers.strips, jumpers.free, jumpers.levels, cost=cost) for cost in (1, JUMP_COST)]
    if jumpers.windows:
        stages += [Jumpers(jumpers.strips, jumpers.free, jumpers.levels, jumpers.windows, cost, via_cost)
                   for cost, via_cost in ((1, 2), (JUMP_COST, VIA_COST))]
    seen = set()
    for stage, allowed in enumerate(stages):
        for candidate in candidates:
            if (stage, tuple(candidate)) in seen:
                continue
            seen.add((stage, tuple(candidate)))
            result = _route_order(width, nets, candidate, levels, pad_levels, stacks, pads, allowed)
            if result:
                return result

    # negotiate where every greedy order failed, in poly first and then with Metal2 as well
    for allowed in [stage for stage in stages[1:] if stage.cost == JUMP_COST]:
        result = _Negotiation(width, nets, levels, pad_levels, stacks, pads, allowed).run(candidates[0])
        if result:
            return result

    # route gates and crossings in a poly layer of their own, with Metal2 jumps only where that fails
    if poly:
        for windows in ([], jumpers.windows):
            result = _LayeredNegotiation(width, nets, levels, pads, poly, windows).run(candidates[0])
            if result:
                return result
    wanted = "" if not pads else f" with pads for {sorted(pads)}"
    raise FlowError(f"channel router: no planar route for nets {names}{wanted} in {len(seen)} orders")


def _fixed_nodes(nets, levels, pad_levels, stacks):
    """Column terminals and the reserved pads of stacked P-only and N-only gates, or None."""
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
    return owner, reserved


def _terminal_groups(terminals, net, levels, reserved, pad_levels):
    """Candidate nodes of each terminal, fixed terminals first, or None for a gate with no pad level."""
    groups, gates = [], []
    for terminal in terminals:
        if terminal.kind == "top":
            groups.append([(terminal.position, levels)])
        elif terminal.kind == "bottom":
            groups.append([(terminal.position, 1)])
        elif (terminal.position, net) in reserved:
            groups.append([reserved[terminal.position, net]])
        else:
            groups.append([(terminal.position, level) for level in sorted(pad_levels.get(terminal.position, ()))])
            if not groups[-1]:
                return None
        gates.append(terminal.kind not in ("top", "bottom"))
    ranked = sorted(range(len(groups)), key=lambda index: (gates[index], len(groups[index])))
    return [groups[index] for index in ranked], [gates[index] for index in ranked]


def _route_order(width, nets, order, levels, pad_levels, stacks, pads, jumpers):
    grid = _Grid(width, levels, jumpers)
    owner = grid.owner
    fixed = _fixed_nodes(nets, levels, pad_levels, stacks)
    if fixed is None:
        return None
    owner.update(fixed[0])
    reserved = fixed[1]
    routed = Routed()

    for net in order:
        grouped = _terminal_groups(nets[net], net, levels, reserved, pad_levels)
        if grouped is None:
            return None
        groups, gates = grouped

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
            hit = grid.extend(tree, targets, net, routed)
            if hit is None:
                return None
            index = targets[hit]
            if gates[index]:
                routed.contacts[hit[0], net] = hit[1]
            remaining.remove(index)
        routed.trees[net] = tree
        if net in pads and not _claim_pads(net, pads[net], tree, grid, routed):
            return None
    if not grid.clear_of_pads(routed):
        return None
    return routed


def _pad_choices(request, remaining, tracks):
    """Windows to try next for a pad request, or None once it is met."""
    if request.named:
        return remaining[:1] if remaining else None
    if len(tracks) >= request.tracks:
        return None
    return [window for window in remaining if window.track not in tracks]


def _join_pads(request, free, join, claim):
    """Join a net to pad windows, nearest first, each on a track of its own.

    free tells whether a window is open to the net, join finds the path to
    the nearest of the target nodes, and claim takes the window reached.
    """
    tracks = set()
    remaining = list(request.windows)
    while True:
        choices = _pad_choices(request, remaining, tracks)
        if choices is None:
            return True
        targets = {}
        for window in choices:
            if free(window):
                for node in window.nodes:
                    targets.setdefault(node, window)
        if not targets:
            return False
        hit = join(targets)
        if hit is None:
            return False
        window = targets[hit]
        claim(window)
        tracks.add(window.track)
        remaining.remove(window)


def _claim_pads(net, request, tree, grid, routed):
    owner = grid.owner
    routed.pads[net] = []

    def claim(window):
        for node in window.nodes:
            tree.add(node)
            owner[node] = net
        routed.pads[net].append(window)

    return _join_pads(request, lambda window: all(owner.get(node, net) == net for node in window.nodes),
                      lambda targets: grid.extend(tree, targets, net, routed), claim)


class _Grid:
    """Ownership of the channel nodes and of the free poly positions."""

    def __init__(self, width, levels, jumpers):
        self.width, self.levels, self.jumpers = width, levels, jumpers
        self.owner = {}
        self.poly = {}   # free position -> net that jumps there
        self.metal2 = {}   # track -> list of (low level, high level) taken by Metal2 jumps
        self.anchors = {}
        self.windows_at = {}
        for window in jumpers.windows:
            anchor = min(window.nodes, key=lambda node: (abs(node[0] * 2 - self._middle(window)), node))
            self.anchors[window] = anchor
            for node in window.nodes:
                self.windows_at.setdefault(node, []).append(window)

    @staticmethod
    def _middle(window):
        positions = sorted(node[0] for node in window.nodes)
        return positions[0] + positions[-1]

    def _free(self, window, net):
        return all(self.owner.get(node, net) == net for node in window.nodes)

    def _track_free(self, track, low, high):
        return all(high + 1 < other_low or low > other_high + 1
                   for other_low, other_high in self.metal2.get(track, ()))

    def steps(self, node, net):
        """Metal1 neighbours at cost 1, poly jumps at the jumpers' cost."""
        position, level = node
        for step in ((position + 1, level), (position - 1, level),
                     (position, level + 1), (position, level - 1)):
            if 0 <= step[0] <= self.width and 1 <= step[1] <= self.levels:
                yield step, 1
        jumpers = self.jumpers
        allowed = jumpers.levels.get(position, ())
        if level not in allowed:
            return
        if jumpers.strips.get(position) != net and not (position in jumpers.free and position not in self.poly):
            return
        for other in allowed:
            if abs(other - level) >= 2:
                yield (position, other), jumpers.cost

    def via_steps(self, node, net):
        """Metal2 jumps from a pad window that holds node to a window on the same track two levels away."""
        for window in self.windows_at.get(node, ()):
            if not self._free(window, net):
                continue
            for other in self.jumpers.windows:
                if other.track != window.track or abs(other.level - window.level) < 2:
                    continue
                low, high = sorted((window.level, other.level))
                if not self._track_free(window.track, low, high) or not self._free(other, net):
                    continue
                yield self.anchors[other], self.jumpers.via_cost, (window, other)

    def extend(self, tree, targets, net, routed):
        """Grow the tree along the cheapest path to a target node; return that node or None."""
        owner = self.owner
        previous = {node: None for node in tree}
        cost = {node: 0 for node in tree}
        # the count breaks ties first in first out, which is a plain breadth-first search on Metal1
        queue = [(0, count, node) for count, node in enumerate(sorted(tree))]
        pushed = len(queue)
        while queue:
            spent, _, node = heapq.heappop(queue)
            if spent > cost[node]:
                continue
            if node in targets:
                hit = node
                while node is not None:
                    step = previous[node]
                    if step is not None:
                        before, via = step
                        if via:
                            self._via(net, via, tree, routed)
                        elif abs(before[1] - node[1]) >= 2:
                            self._jump(net, node[0], before[1], node[1], routed)
                    tree.add(node)
                    owner[node] = net
                    node = step[0] if step else None
                return hit
            edges = [(step, weight, None) for step, weight in self.steps(node, net)]
            edges += self.via_steps(node, net)
            for step, weight, via in edges:
                if owner.get(step, net) != net:
                    continue
                total = spent + weight
                if step not in cost or total < cost[step]:
                    cost[step] = total
                    previous[step] = (node, via)
                    heapq.heappush(queue, (total, pushed, step))
                    pushed += 1
        return None

    def _via(self, net, via, tree, routed):
        for window in via:
            for node in window.nodes:
                tree.add(node)
                self.owner[node] = net
        low, high = sorted(window.level for window in via)
        self.metal2.setdefault(via[0].track, []).append((low, high))
        routed.vias.append((net, *sorted(via, key=lambda window: window.level)))

    def clear_of_pads(self, routed):
        """Fail a Metal2 jump that comes within a level of a claimed Via1 pad on its track."""
        for _, lower, upper in routed.vias:
            for windows in routed.pads.values():
                for window in windows:
                    if window.track == lower.track and lower.level - 1 <= window.level <= upper.level + 1:
                        return False
        return True

    def _jump(self, net, position, first, second, routed):
        if self.jumpers.strips.get(position) != net:
            self.poly[position] = net
        routed.jumps.append((net, position, min(first, second), max(first, second)))


ROUNDS = 60


@dataclass
class _NetRoute:
    nodes: set = field(default_factory=set)
    contacts: dict = field(default_factory=dict)
    jumps: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    resources: set = field(default_factory=set)   # free poly positions and Metal2 track levels
    segments: set = field(default_factory=set)    # poly segments of the layered router
    poly_contacts: set = field(default_factory=set)


class _Negotiation:
    """Route every net at once, letting nets share nodes at a rising price until none do.

    This is negotiated congestion routing: each round rips up and routes every
    net again, a node that stays shared grows dearer for the rounds after, and
    the route is taken once no node, poly position or Metal2 track is shared.
    """

    def __init__(self, width, nets, levels, pad_levels, stacks, pads, jumpers):
        self.width, self.nets, self.levels = width, nets, levels
        self.pad_levels, self.pads, self.jumpers = pad_levels, pads, jumpers
        self.fixed, self.reserved = _fixed_nodes(nets, levels, pad_levels, stacks) or (None, None)
        self.history = {}
        self.users = {}
        self.present = 0.5
        self.windows_by_track = {}
        for window in jumpers.windows:
            self.windows_by_track.setdefault(window.track, []).append(window)

    def price(self, key, net, own):
        if key in own:
            return 0.0
        taken = len(self.users.get(key, ()))
        return 1.0 + self.history.get(key, 0.0) + self.present * taken

    def node_price(self, node, net, own):
        holder = self.fixed.get(node)
        if holder is not None and holder != net:
            return None
        return self.price(node, net, own)

    @staticmethod
    def _metal2_keys(track, low, high):
        return {("metal2", track, level) for level in range(low - 1, high + 2)}

    def edges(self, node, net, own):
        position, level = node
        for step in ((position + 1, level), (position - 1, level), (position, level + 1), (position, level - 1)):
            if 0 <= step[0] <= self.width and 1 <= step[1] <= self.levels:
                price = self.node_price(step, net, own)
                if price is not None:
                    yield step, price, None
        jumpers = self.jumpers
        allowed = jumpers.levels.get(position, ())
        if level in allowed and (jumpers.strips.get(position) == net or position in jumpers.free):
            extra = 0.0 if jumpers.strips.get(position) == net else self.price(("poly", position), net, own)
            for other in allowed:
                if abs(other - level) >= 2:
                    price = self.node_price((position, other), net, own)
                    if price is not None:
                        yield (position, other), price + jumpers.cost + extra, ("poly", position, level, other)
        for window in self.windows_at(node):
            for other in self.windows_by_track.get(window.track, ()):
                if abs(other.level - window.level) < 2:
                    continue
                prices = [self.node_price(item, net, own) for item in window.nodes | other.nodes]
                if None in prices:
                    continue
                low, high = sorted((window.level, other.level))
                extra = sum(self.price(key, net, own) for key in self._metal2_keys(window.track, low, high))
                anchor = min(other.nodes)
                yield anchor, sum(prices) + extra + jumpers.via_cost, ("via", window, other)

    def windows_at(self, node):
        if not hasattr(self, "_windows_at"):
            self._windows_at = {}
            for window in self.jumpers.windows:
                for item in window.nodes:
                    self._windows_at.setdefault(item, []).append(window)
        return self._windows_at.get(node, ())

    def search(self, route, targets, net):
        """Cheapest path from the net's nodes to any target node; adds it to the route."""
        own = route.nodes
        cost = {node: 0.0 for node in own}
        previous = {node: None for node in own}
        queue = [(0.0, count, node) for count, node in enumerate(self._start(own))]
        heapq.heapify(queue)
        pushed = len(queue)
        while queue:
            spent, _, node = heapq.heappop(queue)
            if spent > cost[node]:
                continue
            if node in targets:
                hit = node
                while previous[node] is not None:
                    before, move = previous[node]
                    self._take(route, net, move)
                    route.nodes.add(node)
                    node = before
                return hit
            for step, price, move in self.edges(node, net, own):
                total = spent + price
                if step not in cost or total < cost[step] - 1e-9:
                    cost[step] = total
                    previous[step] = (node, move)
                    heapq.heappush(queue, (total, pushed, step))
                    pushed += 1
        return None

    def _take(self, route, net, move):
        """Record a poly jump or a Metal2 jump that a found path takes."""
        if move and move[0] == "poly":
            _, position, first, second = move
            route.jumps.append((net, position, min(first, second), max(first, second)))
            if self.jumpers.strips.get(position) != net:
                route.resources.add(("poly", position))
        elif move:
            _, lower, upper = move
            lower, upper = sorted((lower, upper), key=lambda window: window.level)
            route.vias.append((net, lower, upper))
            route.nodes |= lower.nodes | upper.nodes
            route.resources |= self._metal2_keys(lower.track, lower.level, upper.level)

    @staticmethod
    def _start(own):
        return sorted(own)

    def route_net(self, net):
        route = _NetRoute()
        grouped = _terminal_groups(self.nets[net], net, self.levels, self.reserved, self.pad_levels)
        if grouped is None:
            return None
        groups, gates = grouped
        start = min(groups[0], key=lambda node: (self.node_price(node, net, set()) is None,
                                                 self.node_price(node, net, set()) or 0, node))
        if self.node_price(start, net, set()) is None:
            return None
        route.nodes.add(start)
        if gates[0]:
            route.contacts[start[0], net] = start[1]
        remaining = list(range(1, len(groups)))
        while remaining:
            targets = {}
            for index in remaining:
                for node in groups[index]:
                    targets.setdefault(node, index)
            hit = self.search(route, targets, net)
            if hit is None:
                return None
            index = targets[hit]
            if gates[index]:
                route.contacts[hit[0], net] = hit[1]
            remaining.remove(index)
        if net in self.pads and not self.route_pads(net, route):
            return None
        return route

    def route_pads(self, net, route):
        def claim(window):
            route.nodes |= window.nodes
            route.pads.append(window)
            route.resources.add(("metal2", window.track, window.level))

        return _join_pads(self.pads[net],
                          lambda window: all(self.node_price(node, net, route.nodes) is not None
                                             for node in window.nodes),
                          lambda targets: self.search(route, targets, net), claim)

    def clashes(self):
        return [key for key, users in self.users.items() if len(users) > 1]

    def run(self, order):
        if self.fixed is None:
            return None
        routes = {}
        for _ in range(ROUNDS):
            for net in order:
                old = routes.pop(net, None)
                if old:
                    for key in old.nodes | old.resources:
                        self.users[key].discard(net)
                route = self.route_net(net)
                if route is None:
                    return None
                routes[net] = route
                for key in route.nodes | route.resources:
                    self.users.setdefault(key, set()).add(net)
            clashing = self.clashes()
            self.left = len(clashing)
            if not clashing:
                return self.routed(routes)
            for key in clashing:
                self.history[key] = self.history.get(key, 0.0) + 1.0
            self.present *= 1.5
        return None

    def routed(self, routes):
        routed = Routed()
        for net, route in routes.items():
            routed.trees[net] = route.nodes
            routed.contacts.update(route.contacts)
            routed.jumps += route.jumps
            routed.vias += route.vias
            routed.pads[net] = route.pads
        return routed


POLY_COST = 2
CONTACT_COST = 3


def _pad_halo(position, level):
    """Keys that a contact pad takes: the nodes beside it, which no other net's poly may use,
    and its four corners, which no other net's pad may share."""
    keys = {("side", position - 1, level), ("side", position + 1, level)}
    keys |= {("corner", 2 * position + dx, 2 * level + dy) for dx in (-1, 1) for dy in (-1, 1)}
    return keys


class _LayeredNegotiation(_Negotiation):
    """Negotiated routing on two layers, Metal1 and poly, joined by contact pads.

    Poly nodes are keyed ("poly", position, level). A pad keeps other nets'
    poly off the nodes on either side of it ("side" keys, which two pads
    may share) and other nets' pads off its four corners, so that no other
    net's poly comes within the poly space.
    """
    def __init__(self, width, nets, levels, pads, poly, windows):
        # columns own their end nodes; no stacked gate pads to reserve, because each gate owns its poly
        super().__init__(width, nets, levels, {}, {}, pads, Jumpers(windows=list(windows or [])))
        self.poly = poly
        self.gate_terminals = {}
        for net, terminal, owned in poly.gates:
            for node in owned:
                self._own(("poly", *node), net)
            self.gate_terminals.setdefault(net, []).append(("poly", *terminal))

    @staticmethod
    def _rivals(key):
        """Keys whose users clash with a user of key: a pad side clashes with poly, not with another side."""
        if key[0] == "side":
            return [("poly", *key[1:])]
        if key[0] == "poly":
            return [key, ("side", *key[1:])]
        return [key]

    def price(self, key, net, own):
        if key in own:
            return 0.0
        taken = len({user for rival in self._rivals(key) for user in self.users.get(rival, ()) if user != net})
        return 1.0 + self.history.get(key, 0.0) + self.present * taken

    def clashes(self):
        clashing = []
        for key, users in self.users.items():
            others = {user for rival in self._rivals(key) for user in self.users.get(rival, ())}
            if any(user != other for user in users for other in others):
                clashing.append(key)
        return clashing

    def _own(self, key, net):
        if self.fixed is None:
            return
        if self.fixed.get(key, net) != net:
            self.fixed = None
            return
        self.fixed[key] = net

    def edges(self, node, net, own):
        if node[0] != "poly":
            yield from super().edges(node, net, own)
            position, level = node
            if level in self.poly.pads.get(position, ()):
                yield from self._contact(net, own, position, level, ("poly", position, level))
            return
        _, position, level = node
        here = (position, level)
        for step in ((position + 1, level), (position - 1, level), (position, level + 1), (position, level - 1)):
            if frozenset((here, step)) not in self.poly.segments:
                continue
            price = self.node_price(("poly", *step), net, own)
            if price is not None:
                yield ("poly", *step), price + POLY_COST, ("segment", here, step)
        if level in self.poly.pads.get(position, ()):
            yield from self._contact(net, own, position, level, here)

    def _contact(self, net, own, position, level, target):
        keys = _pad_halo(position, level)
        prices = [self.node_price(key, net, own) for key in keys | {("poly", position, level), (position, level)}]
        if None in prices:
            return
        yield target, sum(prices) + CONTACT_COST, ("contact", position, level)

    @staticmethod
    def _start(own):
        # Metal1 and poly keys do not compare, so the push count alone orders ties
        return sorted(own, key=repr)

    def _take(self, route, net, move):
        if move and move[0] == "segment":
            route.segments.add(frozenset(move[1:]))
        elif move and move[0] == "contact":
            _, position, level = move
            route.poly_contacts.add((position, level))
            route.nodes |= {("poly", position, level), (position, level)}
            route.resources |= _pad_halo(position, level)
        else:
            super()._take(route, net, move)

    def route_net(self, net):
        route = _NetRoute()
        groups = [[(terminal.position, self.levels)] if terminal.kind == "top" else [(terminal.position, 1)]
                  for terminal in self.nets[net] if terminal.kind in ("top", "bottom")]
        groups += [[key] for key in self.gate_terminals.get(net, [])]
        if not groups:
            return None
        start = groups[0][0]
        if self.node_price(start, net, set()) is None:
            return None
        route.nodes.add(start)
        remaining = list(range(1, len(groups)))
        while remaining:
            targets = {node: index for index in remaining for node in groups[index]}
            hit = self.search(route, targets, net)
            if hit is None:
                return None
            remaining.remove(targets[hit])
        if net in self.pads and not self.route_pads(net, route):
            return None
        return route

    def routed(self, routes):
        routed = Routed()
        for net, route in routes.items():
            metal = {node for node in route.nodes if node[0] != "poly"}
            if metal:
                routed.trees[net] = metal
            routed.poly[net] = {tuple(sorted(segment)) for segment in route.segments}
            routed.poly_contacts |= {(net, position, level) for position, level in route.poly_contacts}
            routed.vias += route.vias
            routed.pads[net] = route.pads
        return routed
