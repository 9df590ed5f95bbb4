import heapq
import itertools
import random
from dataclasses import dataclass, field

import klayout.db as db
from ortools.sat.python import cp_model

from dikeep import draw
from dikeep.geometry import SUPPLY
from dikeep.template import HV

SEED = 1
PASSES = 6
ROUNDS = 16
POOL = 48
WORK = 10.0

# costs in units of 10 nm of Metal1
VIA_COST = 60
CONTACT_COST = 10
METAL2_FACTOR = 3
HISTORY = 150
PRESENT = 400
JITTER = 40
# two landings on neighbouring tracks merge into one long pad
NEIGHBOURS = 20
# a pin whose tree breaks its own net's rules tries its next best run
RETRIES = 3
# a pin's run starts at most this many grid columns beyond its net's terminals
REACH = 3
CLASH = 1_000_000
FAR = 1 << 60

# feature kinds; every key is a tuple of ints, so no order depends on the interpreter's hash seed
H1, V1, H2, V2, VIA, CONTACT, LANDING, GATE, PATCH = range(9)
SIDES = {"n": 0, "p": 1, "np": 2}


class RoutingError(Exception):
    pass


@dataclass
class Routed:
    metal1: dict = field(default_factory=dict)
    metal2: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)
    access: dict = field(default_factory=dict)
    landings: dict = field(default_factory=dict)
    patches: dict = field(default_factory=dict)


@dataclass
class Entry:
    node: int
    cost: int = 0
    features: tuple = ()
    contact: tuple = None
    access: tuple = None
    link: bool = False


@dataclass
class Terminal:
    entries: list
    metal: list = field(default_factory=list)


@dataclass
class PinRun:
    nodes: list
    edges: list
    landings: tuple
    cost: int


@dataclass
class Tree:
    net: str
    features: tuple
    contacts: dict
    access: list
    patches: list = field(default_factory=list)
    cost: int = 0
    mask: int = 0
    forbid: int = 0


def nm(value):
    return round(value * 1000)


def gap_under(a, b, space):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy < space * space


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def square(x, y, size):
    return (x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def grow_box(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


class Router:
    def __init__(self, plan, template=HV, rounds=ROUNDS, pool=POOL, work=WORK):
        self.plan, self.template = plan, template
        self.rounds, self.pool, self.work = rounds, pool, work
        self.columns = len(plan.xs)
        self.first, self.last = template.first_track, template.last_track
        self.rows = template.tracks()
        self.x = [nm(value) for value in plan.xs]
        self.y = {k: nm(template.track_y(k)) for k in self.rows}
        self.width = nm(plan.width)
        self.space1, self.space2 = nm(template.metal1_space), nm(template.metal2_space)
        self.half1 = nm(template.metal1_width) // 2
        self.owner = {}
        for strip in plan.strips:
            for k in strip.rows:
                node = (strip.column, k)
                if self.owner.get(node, strip.net) != strip.net:
                    raise RoutingError(f"{plan.name}: diffusions of {self.owner[node]} and {strip.net} overlap at column {strip.column}")
                self.owner[node] = strip.net
        self.fixed = self.fixed_shapes()
        self.universe()
        self.terminals = self.collect()
        self.nets = sorted(net for net, terminals in self.terminals.items() if len(terminals) > 1 or net in plan.pins)
        self.graph()
        self.blocked = {net: self.blocking(net) for net in self.nets}
        self.runs = {net: self.pin_runs(net) for net in self.nets if net in plan.pins}
        for net, runs in self.runs.items():
            if not runs:
                raise RoutingError(f"{plan.name}: pin {net} has no Metal1 run with two landings")

    # grid nodes, layer 0 is Metal1 and layer 1 Metal2

    def node(self, layer, i, k):
        return (layer * self.columns + i) * len(self.rows) + k - self.first

    def ends_of(self, fid):
        kind, i, k = self.keys[fid][:3]
        if kind in (H1, H2):
            layer = 0 if kind == H1 else 1
            return self.node(layer, i, k), self.node(layer, i + 1, k)
        if kind in (V1, V2):
            layer = 0 if kind == V1 else 1
            return self.node(layer, i, k), self.node(layer, i, k + 1)
        if kind == VIA:
            return self.node(0, i, k), self.node(1, i, k)
        if kind in (CONTACT, GATE):
            return (self.node(0, i, k),)
        return ()

    # features with their Metal1, Metal2 and landing keep-out boxes in nm

    def fixed_shapes(self):
        template = self.template
        found = []
        for strip in self.plan.strips:
            if strip.contacts:
                x = nm(strip.x)
                found.append((strip.net, (x - self.half1, nm(strip.bottom), x + self.half1, nm(strip.top))))
        rail = nm(template.rail_width) // 2
        height = nm(template.height)
        found.append(("VSS", (0, -rail, self.width, rail)))
        found.append(("VDD", (0, height - rail, self.width, height + rail)))
        return found

    def register(self, key, metal1=None, metal2=None, keep1=None, keep2=None):
        fid = len(self.keys)
        self.keys.append(key)
        self.ids[key] = fid
        self.metal1.append(metal1)
        self.metal2.append(metal2)
        self.keep1.append(keep1)
        self.keep2.append(keep2)
        boxes = [box for box in (metal1, metal2, keep1, keep2) if box]
        bound = None
        if boxes:
            bound = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
            for bucket in self.buckets_of(bound):
                self.buckets.setdefault(bucket, []).append(fid)
        self.bounds.append(bound)
        return fid

    @staticmethod
    def buckets_of(box):
        return [(bx, by) for bx in range(box[0] // 1000, box[2] // 1000 + 1) for by in range(box[1] // 1000, box[3] // 1000 + 1)]

    def nearby(self, box):
        reach = grow_box(box, self.space2)
        found = set()
        for bucket in self.buckets_of(reach):
            found.update(self.buckets.get(bucket, ()))
        return sorted(g for g in found if overlaps(reach, self.bounds[g]))

    def universe(self):
        template = self.template
        self.keys, self.ids, self.bounds, self.buckets = [], {}, [], {}
        self.metal1, self.metal2, self.keep1, self.keep2 = [], [], [], []
        self.conflicts, self.masks, self.fixed_clash = {}, {}, {}
        half1, half2 = self.half1, nm(template.metal2_width) // 2
        pad, contact, cover = nm(template.via_pad), nm(template.contact_pad), nm(template.via_metal2_length)
        for i in range(self.columns):
            x = self.x[i]
            for k in self.rows:
                y = self.y[k]
                if i + 1 < self.columns:
                    self.register((H1, i, k), metal1=(x - half1, y - half1, self.x[i + 1] + half1, y + half1))
                    self.register((H2, i, k), metal2=(x - half2, y - half2, self.x[i + 1] + half2, y + half2))
                if k < self.last:
                    self.register((V1, i, k), metal1=(x - half1, y - half1, x + half1, self.y[k + 1] + half1))
                    self.register((V2, i, k), metal2=(x - half2, y - half2, x + half2, self.y[k + 1] + half2))
                self.register((VIA, i, k), metal1=square(x, y, pad), metal2=square(x, y, cover))
                self.register((CONTACT, i, k), metal1=square(x, y, contact))

        # landings on the block's Metal2 tracks, clear of the side edges
        pitch, keepout = nm(template.site_width), nm(template.side_keepout)
        track = 1
        while track * pitch + pad // 2 + keepout <= self.width:
            x = track * pitch
            if x - pad // 2 >= keepout:
                for k in self.rows:
                    metal = square(x, self.y[k], pad)
                    self.register((LANDING, track, k), metal1=metal, keep1=grow_box(metal, self.space1),
                                  keep2=grow_box(square(x, self.y[k], cover), self.space2))
            track += 1

        self.marks = {}
        for gate in self.plan.gates:
            for k in self.plan.gap_rows:
                self.marks.setdefault(gate.column, []).append(self.register((GATE, gate.column, k, SIDES[gate.kinds])))

    def clashing(self, f, g):
        a, b = self.keys[f], self.keys[g]
        # the n and p gates of a split column keep their contacts two rows apart
        if a[0] == GATE or b[0] == GATE:
            if a[0] != b[0] or a[1] != b[1] or {a[3], b[3]} != {0, 1}:
                return False
            low, high = (a, b) if a[3] == 0 else (b, a)
            return high[2] < low[2] + 2
        first, second = self.metal1[f], self.metal1[g]
        if first and second and gap_under(first, second, self.space1):
            return True
        first2, second2 = self.metal2[f], self.metal2[g]
        if first2 and second2 and gap_under(first2, second2, self.space2):
            return True
        for keep, metal in ((self.keep1[f], second), (self.keep1[g], first), (self.keep2[f], second2), (self.keep2[g], first2)):
            if keep and metal and overlaps(keep, metal):
                return True
        return False

    def conflicts_of(self, f):
        found = self.conflicts.get(f)
        if found is not None:
            return found
        key = self.keys[f]
        if key[0] == GATE:
            found = tuple(g for g in self.marks[key[1]] if self.clashing(f, g))
        else:
            found = tuple(g for g in self.nearby(self.bounds[f]) if self.clashing(f, g))
        self.conflicts[f] = found
        mask = 0
        for g in found:
            mask |= 1 << g
        self.masks[f] = mask
        return found

    def blocking(self, net):
        blocked = bytearray(len(self.keys))
        for owner, box in self.fixed:
            if owner != net:
                for g in self.nearby(box):
                    metal, keep = self.metal1[g], self.keep1[g]
                    if (metal and gap_under(metal, box, self.space1)) or (keep and overlaps(keep, box)):
                        blocked[g] = 1

        # the bus hint reserves the nmos access row across its net's span
        for bus in self.plan.bus:
            columns = [strip.column for strip in self.plan.strips if strip.net == bus and strip.kind == "n"]
            if bus == net or not columns:
                continue
            k = self.first
            for i in range(min(columns), max(columns) + 1):
                for key in ((H1, i, k), (H1, i - 1, k), (V1, i, k), (VIA, i, k), (CONTACT, i, k)):
                    if key in self.ids:
                        blocked[self.ids[key]] = 1
        if net in self.plan.dynamic:
            for fid, key in enumerate(self.keys):
                if key[0] in (H2, V2, VIA):
                    blocked[fid] = 1
        return blocked

    # terminals, each a set of entry nodes, and the Metal1 runs that can hold a pin

    def collect(self):
        plan = self.plan
        found = {}

        def strip_terminal(strips):
            entries, metal = [], []
            for strip in strips:
                for k in strip.rows:
                    entries.append(Entry(self.node(0, strip.column, k), link=True))
                    metal.append(self.node(0, strip.column, k))
                if strip.access is None:
                    continue

                # an access contact beside the strip's Metal1 joins it, else it is the way into a narrow strip only
                place = (strip.column, strip.access)
                features = (self.ids[(CONTACT, *place)],)
                beside = [k for k in (strip.access - 1, strip.access + 1) if k in strip.rows]
                if beside:
                    features += (self.ids[(V1, strip.column, min(strip.access, beside[0]))],)
                if beside or not strip.rows:
                    entries.append(Entry(self.node(0, *place), CONTACT_COST, features, access=place, link=bool(beside)))
            return Terminal(entries, metal)

        for strip in plan.strips:
            if strip.net not in SUPPLY.values():
                found.setdefault(strip.net, []).append(strip_terminal([strip]))
        for index, gate in enumerate(plan.gates):
            entries = []
            for k in plan.gap_rows:
                features = (self.ids[(CONTACT, gate.column, k)], self.ids[(GATE, gate.column, k, SIDES[gate.kinds])])
                entries.append(Entry(self.node(0, gate.column, k), CONTACT_COST, features, contact=(index, (gate.column, k))))
            found.setdefault(gate.net, []).append(Terminal(entries))
        for supply in SUPPLY.values():
            if supply in found:
                strips = [strip for strip in plan.strips if strip.net == supply and strip.rows]
                if not strips:
                    raise RoutingError(f"{plan.name}: a gate on {supply} but no {supply} diffusion to reach it")
                found[supply].append(strip_terminal(strips))
        return found

    def pin_runs(self, net):
        blocked = self.blocked[net]
        pitch = nm(self.template.site_width)
        columns = [entry.node // len(self.rows) % self.columns for terminal in self.terminals[net] for entry in terminal.entries]
        runs = []
        for k in self.rows:
            for a in range(max(0, min(columns) - REACH), min(self.columns, max(columns) + REACH)):
                for b in (a + 2, a + 3):
                    if b >= self.columns:
                        break
                    edges = [self.ids[(H1, i, k)] for i in range(a, b)]
                    if any(blocked[e] for e in edges):
                        continue
                    landings = []
                    for track in range(-(-self.x[a] // pitch), self.x[b] // pitch + 1):
                        fid = self.ids.get((LANDING, track, k))
                        if fid is not None and not blocked[fid]:
                            landings.append(fid)
                    nodes = [self.node(0, i, k) for i in range(a, b + 1)]
                    length = (self.x[b] - self.x[a]) // 10
                    for pair in itertools.combinations(landings, 2):
                        close = self.keys[pair[1]][1] - self.keys[pair[0]][1] == 1
                        runs.append(PinRun(nodes, edges, pair, length + (NEIGHBOURS if close else 0)))
        return runs

    # maze search

    def graph(self):
        self.links = [[] for _ in range(2 * self.columns * len(self.rows))]
        for layer, kinds, factor in ((0, (H1, V1), 1), (1, (H2, V2), METAL2_FACTOR)):
            for i in range(self.columns):
                for k in self.rows:
                    here = self.node(layer, i, k)
                    steps = []
                    if i + 1 < self.columns:
                        steps.append((self.node(layer, i + 1, k), (kinds[0], i, k), self.x[i + 1] - self.x[i]))
                    if k < self.last:
                        steps.append((self.node(layer, i, k + 1), (kinds[1], i, k), self.y[k + 1] - self.y[k]))
                    for there, key, length in steps:
                        cost = factor * length // 10
                        self.links[here].append((there, self.ids[key], cost))
                        self.links[there].append((here, self.ids[key], cost))
        for i in range(self.columns):
            for k in self.rows:
                low, high = self.node(0, i, k), self.node(1, i, k)
                self.links[low].append((high, self.ids[(VIA, i, k)], VIA_COST))
                self.links[high].append((low, self.ids[(VIA, i, k)], VIA_COST))
        for links in self.links:
            links.sort()

    def search(self, sources, targets, blocked, cost, halo):
        size = len(self.links)
        distance = [FAR] * size
        before, through = [-1] * size, [-1] * size
        label = [None] * size
        at = {}
        for index, (t, entry) in enumerate(targets):
            at.setdefault(entry.node, []).append(index)
        heap = []
        for node in sorted(sources):
            distance[node], label[node] = sources[node]
            heap.append((distance[node], 0, node))
        heapq.heapify(heap)
        while heap:
            d, sink, u = heapq.heappop(heap)
            if sink:
                node = targets[u][1].node
                path = []
                while before[node] != -1:
                    path.append(through[node])
                    node = before[node]
                return u, path, node, label[node]
            if d > distance[u]:
                continue
            for index in at.get(u, ()):
                entry = targets[index][1]
                heapq.heappush(heap, (d + entry.cost + sum(self.present for f in entry.features if halo[f]), 1, index))
            for v, fid, step in self.links[u]:
                if blocked[fid]:
                    continue
                total = d + step + cost[v] + (self.present if halo[fid] else 0)
                if total < distance[v]:
                    distance[v] = total
                    before[v], through[v], label[v] = u, fid, label[u]
                    heapq.heappush(heap, (total, 0, v))
        return None

    def run_cost(self, run, cost, halo):
        total = run.cost
        for node in run.nodes:
            total += cost[node]
        for fid in run.edges:
            if halo[fid]:
                total += self.present
        for fid in run.landings:
            total += self.present * halo[fid] + self.feature_history.get(fid, 0)
        return total

    # a Steiner tree grown from a pin's run or a first terminal, each time to the nearest terminal left

    def grow(self, net, cost, halo):
        refused = set()
        for _ in range(RETRIES if net in self.runs else 1):
            tree, run = self.attempt(net, cost, halo, refused)
            if tree is not None or run is None:
                return tree
            refused.add(run)
        return None

    def attempt(self, net, cost, halo, refused):
        blocked = self.blocked[net]
        terminals = self.terminals[net]
        features, nodes = set(), set()
        contacts, access = {}, []
        done = [False] * len(terminals)
        # terminals whose Metal1 the tree has joined, so the search may grow from it
        linked = [False] * len(terminals)
        chosen = None

        def take(t, entry):
            features.update(entry.features)
            nodes.add(entry.node)
            done[t] = True
            if entry.access:
                access.append(entry.access)
            if entry.contact:
                contacts[entry.contact[0]] = entry.contact[1]
            linked[t] = linked[t] or entry.link

        sources = {}
        if net in self.runs:
            for index, run in enumerate(self.runs[net]):
                if index in refused:
                    continue
                start = self.run_cost(run, cost, halo)
                for node in run.nodes:
                    if node not in sources or start < sources[node][0]:
                        sources[node] = (start, index)
        else:
            for entry in terminals[0].entries:
                start = entry.cost + sum(self.present for f in entry.features if halo[f])
                if entry.node not in sources or start < sources[entry.node][0]:
                    sources[entry.node] = (start, (0, entry))

        while not all(done):
            targets = [(t, entry) for t, terminal in enumerate(terminals) if not done[t]
                       for entry in terminal.entries if not any(blocked[f] for f in entry.features)]
            found = self.search(sources, targets, blocked, cost, halo)
            if found is None:
                return None, chosen
            index, path, origin, label = found
            if isinstance(label, tuple):
                take(*label)
            elif label is not None:
                chosen = label
                run = self.runs[net][label]
                features.update(run.edges)
                features.update(run.landings)
                nodes.update(run.nodes)
            nodes.add(origin)
            for fid in path:
                features.add(fid)
                nodes.update(self.ends_of(fid))
            take(*targets[index])
            for t, terminal in enumerate(terminals):
                if any(node in nodes for node in terminal.metal):
                    done[t] = linked[t] = True
            sources = {node: (0, None) for node in nodes}
            for t, terminal in enumerate(terminals):
                if linked[t]:
                    sources.update((node, (0, None)) for node in terminal.metal)
        return self.finish(Tree(net, tuple(sorted(features)), dict(sorted(contacts.items())), sorted(set(access)))), chosen

    # a finished tree is joined to its own diffusions, its notches are filled, then it must keep its net's drawing rules

    def finish(self, tree):
        template = self.template
        joins = []
        for fid in tree.features:
            kind, i, k = self.keys[fid][:3]
            if kind not in (VIA, CONTACT):
                continue
            for strip in self.plan.strips:
                if strip.net != tree.net or strip.column != i or k in strip.rows or not strip.contacts:
                    continue
                box = (nm(strip.x) - self.half1, nm(strip.bottom), nm(strip.x) + self.half1, nm(strip.top))
                if gap_under(self.metal1[fid], box, self.space1):
                    target = k + 1 if k + 1 in strip.rows else k - 1 if k - 1 in strip.rows else None
                    if target is None:
                        return None
                    joins.append(self.ids[(V1, i, min(k, target))])
        tree.features = tuple(sorted(set(tree.features) | set(joins)))

        for _ in range(3):
            metal1, metal2 = self.regions(tree)
            if not metal2.space_check(self.space2).is_empty():
                return None
            notches = metal1.space_check(self.space1)
            if notches.is_empty():
                break
            fills = [self.fill(pair) for pair in notches.each()]
            if None in fills:
                return None
            tree.patches = sorted(set(tree.patches) | set(fills))
        else:
            return None
        for region, area in ((metal1, template.metal1_area), (metal2, template.metal2_area)):
            if any(polygon.area() < nm(area) * 1000 for polygon in region.each()):
                return None

        # pads and patches run at most M1.e's length, so no other line can run along them at the plain spacing
        run = nm(template.metal1_wide_run)
        wide = merged([db.Box(*self.metal1[fid]) for fid in tree.features if self.keys[fid][0] in (VIA, CONTACT, LANDING)]
                      + [db.Box(*box) for box in tree.patches])
        if any(max(polygon.bbox().width(), polygon.bbox().height()) > run for polygon in wide.each()):
            return None
        patches = [self.patch(box, tree.net) for box in tree.patches]
        if None in patches:
            return None
        tree.features = tuple(sorted(set(tree.features) | set(patches)))

        for fid in tree.features:
            kind, i, k = self.keys[fid][:3]
            factor = METAL2_FACTOR if kind in (H2, V2) else 1
            if kind in (H1, H2):
                tree.cost += factor * (self.x[i + 1] - self.x[i]) // 10
            elif kind in (V1, V2):
                tree.cost += factor * (self.y[k + 1] - self.y[k]) // 10
            else:
                tree.cost += {VIA: VIA_COST, CONTACT: CONTACT_COST}.get(kind, 0)
        return tree

    def regions(self, tree):
        routed = self.wiring([tree])
        metal1, metal2 = draw.metal1_shapes(self.plan, routed, self.template), draw.metal2_shapes(self.plan, routed, self.template)
        return merged(metal1.get(tree.net, [])), merged(metal2.get(tree.net, []))

    # the gap between two facing edges, over the length both share
    @staticmethod
    def fill(pair):
        one, two = pair.first, pair.second
        upright = one.dx() == 0 and two.dx() == 0
        if not upright and not (one.dy() == 0 and two.dy() == 0):
            return None
        spans = [sorted((p.y, q.y) if upright else (p.x, q.x)) for p, q in ((one.p1, one.p2), (two.p1, two.p2))]
        low, high = max(spans[0][0], spans[1][0]), min(spans[0][1], spans[1][1])
        if high <= low:
            return None
        near, far = sorted((one.p1.x, two.p1.x) if upright else (one.p1.y, two.p1.y))
        return (near, low, far, high) if upright else (low, near, high, far)

    def patch(self, box, net):
        key = (PATCH, *box)
        fid = self.ids.get(key)
        if fid is None:
            fid = self.register(key, metal1=box)
            self.fixed_clash[fid] = {owner for owner, shape in self.fixed if gap_under(box, shape, self.space1)}
        return None if self.fixed_clash[fid] - {net} else fid

    def wiring(self, trees):
        routed = Routed()
        for tree in trees:
            edges1, edges2, vias, landings = [], [], [], []
            for fid in tree.features:
                kind, i, k = self.keys[fid][:3]
                if kind in (H1, H2):
                    (edges1 if kind == H1 else edges2).append(((i, k), (i + 1, k)))
                elif kind in (V1, V2):
                    (edges1 if kind == V1 else edges2).append(((i, k), (i, k + 1)))
                elif kind == VIA:
                    vias.append((i, k))
                elif kind == LANDING:
                    landings.append((round(i * self.template.site_width, 3), self.template.track_y(k)))
            net = tree.net
            routed.metal1[net], routed.metal2[net] = sorted(edges1), sorted(edges2)
            routed.vias[net], routed.landings[net] = sorted(vias), sorted(landings)
            routed.access[net] = list(tree.access)
            routed.patches[net] = [tuple(round(value / 1000, 3) for value in box) for box in tree.patches]
            routed.contacts.update(tree.contacts)
        return routed

    # rounds of maze passes, each round closed by a CP-SAT choice of one tree a net

    def solve(self):
        size = len(self.links)
        history = [0] * size
        self.feature_history = {}
        pools = {net: [] for net in self.nets}
        trees, seen, clashes, chosen = [], set(), set(), {}
        order = sorted(self.nets, key=lambda net: (-len(self.terminals[net]), net))
        for round_index in range(self.rounds):
            # the present cost grows with every round, as in PathFinder
            self.present = PRESENT * (round_index + 1)
            for pass_index in range(PASSES):
                rng = random.Random(SEED * 1_000_003 + round_index * PASSES + pass_index)
                nets, cost = list(order), list(history)
                if round_index or pass_index:
                    rng.shuffle(nets)
                    cost = [value + rng.randrange(JITTER + 1) for value in cost]
                halo = bytearray(len(self.keys))
                for net in nets:
                    tree = self.grow(net, cost, halo)
                    if tree is None:
                        continue
                    for fid in tree.features:
                        for other in self.conflicts_of(fid):
                            if other < len(halo):
                                halo[other] = 1
                    if (net, tree.features) not in seen:
                        seen.add((net, tree.features))
                        self.admit(tree, pools, trees, clashes, chosen)
            missing = [net for net in self.nets if not pools[net]]
            if missing:
                raise RoutingError(f"{self.plan.name}: no legal tree for {', '.join(missing)}")
            chosen, clashing = self.choose(pools, trees, clashes, chosen)
            if not clashing:
                return self.result([trees[chosen[net]] for net in self.nets])
            for a, b in clashing:
                for one, two in ((trees[a], trees[b]), (trees[b], trees[a])):
                    for fid in one.features:
                        if self.masks[fid] & two.mask:
                            self.blame(fid, history)
        raise RoutingError(f"{self.plan.name}: no routing without clashes in {self.rounds} round{'s' if self.rounds > 1 else ''}")

    def blame(self, fid, history):
        if self.keys[fid][0] == LANDING:
            self.feature_history[fid] = self.feature_history.get(fid, 0) + HISTORY
        for node in self.ends_of(fid):
            history[node] += HISTORY

    # a full pool gives up its most costly tree that is not the current choice
    def admit(self, tree, pools, trees, clashes, chosen):
        for fid in tree.features:
            tree.mask |= 1 << fid
            self.conflicts_of(fid)
            tree.forbid |= self.masks[fid]
        pool = pools[tree.net]
        if len(pool) >= self.pool:
            victims = [index for index in pool if index != chosen.get(tree.net)]
            if not victims:
                return
            victim = max(victims, key=lambda index: (trees[index].cost, -index))
            pool.remove(victim)
            clashes -= {pair for pair in clashes if victim in pair}
        index = len(trees)
        trees.append(tree)
        for net, others in pools.items():
            if net != tree.net:
                for other in others:
                    if tree.forbid & trees[other].mask or trees[other].forbid & tree.mask:
                        clashes.add((other, index))
        pool.append(index)

    # the clause of a clashing pair can be bought off by a slack of its two nets, at a cost far above any wire
    def choose(self, pools, trees, clashes, chosen):
        model = cp_model.CpModel()
        pick = {}
        for net in self.nets:
            for index in pools[net]:
                pick[index] = model.NewBoolVar(f"{net}_{index}")
            model.AddExactlyOne(pick[index] for index in pools[net])
        slack = {}
        for a, b in sorted(clashes):
            pair = tuple(sorted((trees[a].net, trees[b].net)))
            if pair not in slack:
                slack[pair] = model.NewBoolVar(f"clash_{pair[0]}_{pair[1]}")
            model.AddBoolOr([pick[a].Not(), pick[b].Not(), slack[pair]])
        model.Minimize(CLASH * sum(slack.values()) + sum(trees[index].cost * var for index, var in sorted(pick.items())))
        for net, index in sorted(chosen.items()):
            if index in pick:
                model.AddHint(pick[index], 1)
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = self.work
        status = solver.Solve(model)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise RoutingError(f"{self.plan.name}: the choice of trees did not solve within a work limit of {self.work}")
        picked = {net: next(index for index in pools[net] if solver.Value(pick[index])) for net in self.nets}
        taken = set(picked.values())
        return picked, sorted((a, b) for a, b in clashes if a in taken and b in taken)

    def result(self, trees):
        routed = self.wiring(trees)
        verify(self.plan, routed, self.template)
        return routed


def merged(shapes):
    region = db.Region()
    for shape in shapes:
        region.insert(shape if isinstance(shape, db.Box) else shape.to_itype(0.001))
    return region.merged()


# every finished net against the drawing rules the router holds, and every pin against the landing rule
def verify(plan, routed, template=HV):
    problems = []
    layers = {"Metal1": (draw.metal1_shapes(plan, routed, template), template.metal1_space),
              "Metal2": (draw.metal2_shapes(plan, routed, template), template.metal2_space),
              "GatPoly": (draw.gate_poly(plan, routed, template), template.poly_space)}
    regions = {}
    for layer, (shapes, space) in layers.items():
        regions[layer] = {net: merged(boxes) for net, boxes in sorted(shapes.items())}
        for net, mine in regions[layer].items():
            rest = db.Region()
            for other, region in regions[layer].items():
                if other != net:
                    rest += region
            if layer != "GatPoly" and not mine.space_check(nm(space)).is_empty():
                problems.append(f"{layer} notch in {net}")
            if not (mine & rest).is_empty() or not mine.separation_check(rest, nm(space)).is_empty():
                problems.append(f"{layer} of {net} too close to another net")
            if layer == "Metal1":
                wide, run = nm(template.metal1_wide_space), nm(template.metal1_wide_run) + 1
                if not mine.space_check(wide, min_projection=run).is_empty() or not mine.separation_check(rest, wide, min_projection=run).is_empty():
                    problems.append(f"Metal1 of {net} runs too long beside other Metal1")
    for pin in plan.pins:
        found = landings(plan, routed, pin, regions["Metal1"], regions["Metal2"], template)
        if len(found) < 2:
            problems.append(f"pin {pin} has {len(found)} landing{'' if len(found) == 1 else 's'}")
    if problems:
        raise RoutingError(f"{plan.name}: routed layout fails its own check: {'; '.join(problems)}")


# the landing rule, with the spacings taken square around the landing
def landings(plan, routed, pin, metal1, metal2, template=HV):
    pitch, row = nm(template.site_width), nm(template.track_pitch)
    pad, cover = nm(template.via_pad), nm(template.via_metal2_length)
    keepout, width = nm(template.side_keepout), nm(plan.width)
    own = metal1.get(pin, db.Region())
    other1, other2 = db.Region(), db.Region()
    for others, layer in ((other1, metal1), (other2, metal2)):
        for net, region in layer.items():
            if net != pin:
                others.insert(region)
    found = set()
    for x, y in routed.landings.get(pin, []):
        x, y = nm(x), nm(y)
        if x % pitch or y % row or x - pad // 2 < keepout or x + pad // 2 > width - keepout:
            continue
        inside = (db.Region(db.Box(*square(x, y, pad))) - own).is_empty()
        clear1 = (db.Region(db.Box(*grow_box(square(x, y, pad), nm(template.metal1_space)))) & other1).is_empty()
        clear2 = (db.Region(db.Box(*grow_box(square(x, y, cover), nm(template.metal2_space)))) & other2).is_empty()
        if inside and clear1 and clear2:
            found.add(x)
    return sorted(found)


def route(plan, template=HV, work=WORK, rounds=ROUNDS, pool=POOL):
    return Router(plan, template, rounds, pool, work).solve()
