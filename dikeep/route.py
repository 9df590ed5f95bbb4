import math
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from dikeep.geometry import SUPPLY
from dikeep.template import HV

SEED = 1
VIA_COST = 60
METAL2_FACTOR = 3


class RoutingError(Exception):
    pass


@dataclass
class Routed:
    metal1: dict = field(default_factory=dict)
    metal2: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)
    access: dict = field(default_factory=dict)


@dataclass
class Option:
    net: str
    layer: str
    row: int
    metal1: set = field(default_factory=set)
    metal2: set = field(default_factory=set)
    edges1: set = field(default_factory=set)
    edges2: set = field(default_factory=set)
    pads: dict = field(default_factory=dict)
    vias: set = field(default_factory=set)
    contacts: dict = field(default_factory=dict)
    access: set = field(default_factory=set)
    cost: int = 0


def pad_conflict(dx, dy, first, second, space):
    gap_x = dx - first / 2 - second / 2
    gap_y = dy - first / 2 - second / 2
    if gap_x < 0 and gap_y < 0:
        return True
    if gap_x < 0 or gap_y < 0:
        return max(gap_x, gap_y) < space - 1e-9
    return math.hypot(gap_x, gap_y) < space - 1e-9


# each net gets one trunk track, an access row inside a device row or a gap row on Metal1 or Metal2
class Router:
    def __init__(self, plan, template=HV):
        self.plan, self.template = plan, template
        self.owner, self.near = {}, {}
        for strip in plan.strips:
            for k in strip.rows:
                node = (strip.column, k)
                if self.owner.get(node, strip.net) != strip.net:
                    raise RoutingError(f"{plan.name}: diffusions of {self.owner[node]} and {strip.net} overlap at column {strip.column}")
                self.owner[node] = strip.net
            for k in strip.near:
                self.near.setdefault((strip.column, k), []).append(strip)
        self.terminals = self.collect()

    def x(self, i):
        return self.plan.xs[i]

    def y(self, k):
        return self.template.track_y(k)

    def collect(self):
        found = {}
        for strip in self.plan.strips:
            if strip.net not in SUPPLY.values():
                found.setdefault(strip.net, []).append(("strip", strip))
        for index, gate in enumerate(self.plan.gates):
            found.setdefault(gate.net, []).append(("gate", (index, gate)))
        for supply in SUPPLY.values():
            if supply in found:
                strips = [strip for strip in self.plan.strips if strip.net == supply]
                if not strips:
                    raise RoutingError(f"{self.plan.name}: a gate on {supply} but no {supply} diffusion to reach it")
                first = found[supply][0][1][1].column
                nearest = min(strips, key=lambda strip: (abs(strip.column - first), strip.column))
                found[supply].append(("strip", nearest))
        return found

    def partner(self, index, gate):
        for other_index, other in enumerate(self.plan.gates):
            if other_index != index and other.column == gate.column:
                return other
        return None

    def options(self, net):
        plan, template = self.plan, self.template
        terminals = self.terminals[net]
        dynamic = net in plan.dynamic
        columns = sorted({self.column_of(kind, item) for kind, item in terminals})
        last_column = len(plan.xs) - 1
        kinds = {self.side(kind, item) for kind, item in terminals}
        tracks = [("m1", row) for row in plan.gap_rows]
        if kinds <= {"n", "gate"}:
            tracks.append(("m1", template.first_track))
        if kinds <= {"p", "gate"}:
            tracks.append(("m1", template.last_track))
        gates = [item[1].column for kind, item in terminals if kind == "gate"]
        if not dynamic and (net not in plan.pins or gates):
            tracks += [("m2", row) for row in plan.gap_rows]

        # pins get a Metal1 run of two edges or more, in one of three places
        spans = [(columns[0], columns[-1], None)]
        if net in plan.pins:
            spans = []
            anchor = gates[0] if gates else columns[0]
            for low, high in ((anchor - 1, anchor + 1), (anchor - 2, anchor), (anchor, anchor + 2)):
                if low >= 0 and high <= last_column:
                    spans.append((min(low, columns[0]), max(high, columns[-1]), (low, high)))
        found = []
        for layer, row in tracks:
            for low, high, stub in spans:
                option = Option(net, layer, row)
                if layer == "m1":
                    trunk = [(c, row) for c in range(low, high + 1)]
                    option.metal1.update(trunk)
                    option.edges1.update(zip(trunk, trunk[1:]))
                else:
                    trunk = [(c, row) for c in range(columns[0], columns[-1] + 1)]
                    option.metal2.update(trunk)
                    option.edges2.update(zip(trunk, trunk[1:]))
                    if stub is not None:
                        if row in (template.first_track, template.last_track):
                            continue
                        pin = [(c, row) for c in range(stub[0], stub[1] + 1)]
                        option.metal1.update(pin)
                        option.edges1.update(zip(pin, pin[1:]))
                ok = all(self.attach(option, kind, item) for kind, item in terminals)
                if ok and self.legal(option):
                    length = sum(abs(self.x(b[0]) - self.x(a[0])) + abs(self.y(b[1]) - self.y(a[1])) for a, b in option.edges1)
                    length += METAL2_FACTOR * sum(abs(self.x(b[0]) - self.x(a[0])) + abs(self.y(b[1]) - self.y(a[1])) for a, b in option.edges2)
                    option.cost = round(length * 100) + VIA_COST * len(option.vias)
                    found.append(option)
        return found

    def column_of(self, kind, item):
        return item.column if kind == "strip" else item[1].column

    def side(self, kind, item):
        return item.kind if kind == "strip" else "gate"

    def vertical(self, option, column, start, end, layer):
        rows = range(min(start, end), max(start, end) + 1)
        nodes = [(column, k) for k in rows]
        if layer == "m1":
            option.metal1.update(nodes)
            option.edges1.update(zip(nodes, nodes[1:]))
        else:
            option.metal2.update(nodes)
            option.edges2.update(zip(nodes, nodes[1:]))

    def attach(self, option, kind, item):
        template = self.template
        first, last = template.first_track, template.last_track
        gap = self.plan.gap_rows
        row = option.row
        if kind == "strip":
            strip = item
            column = strip.column
            if strip.kind == "n":
                entry = strip.rows[-1] if strip.rows else None
                access_row = first
            else:
                entry = strip.rows[0] if strip.rows else None
                access_row = last
            if option.layer == "m1" and row == access_row:
                if strip.access is None:
                    return False
                node = (column, access_row)
                option.metal1.add(node)
                option.pads[node] = "contact"
                option.access.add(node)
                return True
            if option.layer == "m1" and row in (first, last):
                return False
            if entry is None:
                if strip.access is None:
                    return False
                node = (column, access_row)
                option.pads[node] = "contact"
                option.access.add(node)
                entry = access_row
            if option.layer == "m1":
                self.vertical(option, column, entry, row, "m1")
            else:
                option.metal1.add((column, entry))
                option.pads[(column, entry)] = "via"
                option.vias.add((column, entry))
                self.vertical(option, column, entry, row, "m2")
            return True

        index, gate = item
        column = gate.column
        partner = self.partner(index, gate)
        if option.layer == "m1" and row in (first, last):
            contact = gap[0] if row == first else gap[-1]
            if partner is not None:
                if row == first and "p" in gate.kinds and "n" in partner.kinds:
                    return False
                if row == last and "n" in gate.kinds and "p" in partner.kinds:
                    return False
            self.vertical(option, column, row, contact, "m1")
        else:
            contact = row
            option.metal1.add((column, row))
            if option.layer == "m2":
                option.vias.add((column, row))
        option.contacts[index] = (column, contact)
        option.pads[(column, contact)] = "via" if (column, contact) in option.vias else "contact"
        return True

    def legal(self, option):
        for node in option.metal1:
            holder = self.owner.get(node)
            if holder is not None and holder != option.net:
                return False
        for node in option.pads:
            for strip in self.near.get(node, []):
                if strip.net != option.net:
                    return False
                target = min(strip.rows, key=lambda k: abs(k - node[1])) if strip.rows else None
                if target is None or abs(target - node[1]) != 1:
                    return False
                option.edges1.add(tuple(sorted((node, (node[0], target)))))
        return True

    def pad_size(self, kind):
        return self.template.via_pad if kind == "via" else self.template.contact_pad

    def clash(self, first, second):
        if first.metal1 & second.metal1 or first.metal2 & second.metal2:
            return True
        for a, kind_a in first.pads.items():
            for b, kind_b in second.pads.items():
                if abs(a[0] - b[0]) > 1 or abs(a[1] - b[1]) > 1:
                    continue
                dx, dy = abs(self.x(a[0]) - self.x(b[0])), abs(self.y(a[1]) - self.y(b[1]))
                if pad_conflict(dx, dy, self.pad_size(kind_a), self.pad_size(kind_b), self.template.metal1_space):
                    return True
        for mine, theirs in ((first, second), (second, first)):
            for (i, k) in mine.vias:
                for other in ((i + 1, k), (i - 1, k), (i, k + 1), (i, k - 1)):
                    if other in theirs.metal2 and 0 <= other[0] < len(self.plan.xs):
                        dx, dy = abs(self.x(other[0]) - self.x(i)), abs(self.y(other[1]) - self.y(k))
                        if pad_conflict(dx, dy, self.template.via_metal2_length, self.template.metal2_width, self.template.metal2_space):
                            return True
        for index, (column, row) in first.contacts.items():
            for other_index, (other_column, other_row) in second.contacts.items():
                if column == other_column:
                    lower, upper = (row, other_row) if "n" in self.plan.gates[index].kinds else (other_row, row)
                    if upper < lower + 2:
                        return True
        return False

    def solve(self, work):
        nets = sorted(self.terminals)
        options = {}
        for net in nets:
            options[net] = self.options(net)
            if not options[net]:
                raise RoutingError(f"{self.plan.name}: net {net} has no legal track")
        model = cp_model.CpModel()
        chosen = {}
        for net in nets:
            chosen[net] = [model.NewBoolVar("") for o in options[net]]
            model.AddExactlyOne(chosen[net])
        for a, first in enumerate(nets):
            for second in nets[a + 1:]:
                for option_a, var_a in zip(options[first], chosen[first]):
                    for option_b, var_b in zip(options[second], chosen[second]):
                        if self.clash(option_a, option_b):
                            model.AddBoolOr([var_a.Not(), var_b.Not()])
        model.Minimize(sum(o.cost * var for net in nets for o, var in zip(options[net], chosen[net])))
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = work
        status = solver.Solve(model)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            reason = "has no solution" if status == cp_model.INFEASIBLE else f"did not solve within a work limit of {work}"
            raise RoutingError(f"{self.plan.name}: track assignment {reason}")
        routed = Routed()
        for net in nets:
            for option, var in zip(options[net], chosen[net]):
                if solver.Value(var):
                    routed.metal1[net] = sorted(option.edges1)
                    routed.metal2[net] = sorted(option.edges2)
                    routed.vias[net] = sorted(option.vias)
                    routed.contacts.update(option.contacts)
                    routed.access[net] = sorted(option.access)
                    lonely = option.metal1 - {node for edge in option.edges1 for node in edge}
                    routed.metal1[net] += [(node, node) for node in sorted(lonely)]
        return routed


def route(plan, template=HV, work=10.0):
    return Router(plan, template).solve(work)
