import math
from dataclasses import dataclass

from ortools.sat.python import cp_model

from dikeep.template import HV

SEED = 1
GRID = 0.005


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str
    gate: str
    left: str
    right: str
    width: float
    length: float

    @property
    def name(self):
        return f"{self.device}.{self.index}"


@dataclass
class Column:
    n: Finger = None
    p: Finger = None

    def finger(self, kind):
        return self.n if kind == "n" else self.p


def fold(cell, template=HV):
    fingers = []
    for device in cell.devices:
        limit = cell.fold.get(device.name, template.nmos_finger_max if device.kind == "n" else template.pmos_finger_max)
        count = max(1, math.ceil(device.width / limit - 1e-9))
        width = device.width / count
        if abs(round(width / GRID) * GRID - width) > 1e-6:
            raise PlacementError(f"{cell.name}: {device.name} w={device.width}u does not split into {count} fingers on the {GRID}u grid")
        for index in range(count):
            drain, source = (device.drain, device.source) if index % 2 == 0 else (device.source, device.drain)
            fingers.append(Finger(device.name, index, device.kind, device.gate, drain, source, round(width, 3), device.length))
    return fingers


def place(cell, template=HV, work=None):
    fingers = fold(cell, template)
    rows = {kind: [f for f in fingers if f.kind == kind] for kind in "np"}
    columns = max(len(rows["n"]), len(rows["p"])) + cell.order.get("spare_columns", 2)
    nets = sorted({net for f in fingers for net in (f.left, f.right, f.gate)})
    model = cp_model.CpModel()

    # finger at column and orientation
    at = {}
    for f in fingers:
        for c in range(columns):
            for flip in (0, 1):
                at[f, c, flip] = model.NewBoolVar(f"at_{f.name}_{c}_{flip}")
        model.AddExactlyOne(at[f, c, flip] for c in range(columns) for flip in (0, 1))

    def ends(f, flip):
        return (f.left, f.right) if flip == 0 else (f.right, f.left)

    def extent(members, name):
        low = model.NewIntVar(0, columns - 1, f"low_{name}")
        high = model.NewIntVar(0, columns - 1, f"high_{name}")
        for f in members:
            position = sum(c * at[f, c, flip] for c in range(columns) for flip in (0, 1))
            model.Add(low <= position)
            model.Add(high >= position)
        return low, high

    occupied, shared, broken, wide, gate_width = {}, {}, {}, {}, {}
    for kind in "np":
        for c in range(columns):
            occupied[kind, c] = sum(at[f, c, flip] for f in rows[kind] for flip in (0, 1))
            model.Add(occupied[kind, c] <= 1)
        for c in range(columns - 1):
            share_terms = []
            for net in nets:
                right = [at[f, c, flip] for f in rows[kind] for flip in (0, 1) if ends(f, flip)[1] == net]
                left = [at[f, c + 1, flip] for f in rows[kind] for flip in (0, 1) if ends(f, flip)[0] == net]
                if not right or not left:
                    continue
                both = model.NewBoolVar(f"share_{kind}_{c}_{net}")
                model.Add(both <= sum(right))
                model.Add(both <= sum(left))
                share_terms.append(both)
            shared[kind, c] = sum(share_terms) if share_terms else 0
            broken[kind, c] = model.NewBoolVar(f"break_{kind}_{c}")
            model.Add(broken[kind, c] >= occupied[kind, c] + occupied[kind, c + 1] - 1 - shared[kind, c])

    # devices that need their column to themselves
    for f in fingers:
        if f.device in cell.order.get("alone", []):
            other = "p" if f.kind == "n" else "n"
            for c in range(columns):
                model.Add(occupied[other, c] <= 1 - sum(at[f, c, flip] for flip in (0, 1)))

    # a bus net runs on the access row of the nmos row, so no supply diffusion may sit inside its span
    for bus in cell.order.get("bus", []):
        members = [f for f in rows["n"] if bus in (f.left, f.right)]
        if not members:
            continue
        low, high = extent(members, f"bus_{bus}")
        reach = template.track_y(template.first_track) + template.contact / 2 + template.contact_active_enclosure - template.nmos_bottom
        for f in rows["n"]:
            narrow = f.width < reach - 1e-9
            if "VSS" not in (f.left, f.right) and not narrow:
                continue
            for c in range(columns):
                for flip in (0, 1):
                    left, right = ends(f, flip)
                    if bus in (left, right) and not narrow:
                        # a footer finger sits at an end of the span, its supply side outward
                        if right == "VSS":
                            model.Add(high == c).OnlyEnforceIf(at[f, c, flip])
                        else:
                            model.Add(low == c).OnlyEnforceIf(at[f, c, flip])
                    else:
                        before = model.NewBoolVar("")
                        model.Add(c < low).OnlyEnforceIf([at[f, c, flip], before])
                        model.Add(c > high).OnlyEnforceIf([at[f, c, flip], before.Not()])

    used = {}
    for c in range(columns):
        used[c] = model.NewBoolVar(f"used_{c}")
        for kind in "np":
            model.Add(used[c] >= occupied[kind, c])
        gate_width[c] = model.NewIntVar(0, 1000, f"gate_{c}")
        for f in fingers:
            for flip in (0, 1):
                model.Add(gate_width[c] >= round(f.length * 100)).OnlyEnforceIf(at[f, c, flip])
    for c in range(columns - 1):
        model.AddImplication(used[c + 1], used[c])
        wide[c] = model.NewBoolVar(f"wide_{c}")
        for kind in "np":
            model.AddImplication(broken[kind, c], wide[c])

    # width in units of 10 nm
    slot = round(template.diffusion_width * 100)
    gap = round((2 * template.end_diffusion + template.active_space) * 100) - slot
    width = sum(gate_width[c] + slot * used[c] for c in range(columns)) + sum(gap * wide[c] for c in range(columns - 1))

    # net spans
    spans = []
    for net in nets:
        members = [f for f in fingers if net in (f.left, f.right, f.gate)]
        if len(members) < 2 or net in ("VDD", "VSS"):
            continue
        low, high = extent(members, net)
        spans.append(high - low)

    # same gate net over each other
    aligned = []
    for c in range(columns):
        for gate in sorted({f.gate for f in fingers}):
            top = [at[f, c, flip] for f in rows["p"] if f.gate == gate for flip in (0, 1)]
            bottom = [at[f, c, flip] for f in rows["n"] if f.gate == gate for flip in (0, 1)]
            if top and bottom:
                both = model.NewBoolVar(f"align_{c}_{gate}")
                model.Add(both <= sum(top))
                model.Add(both <= sum(bottom))
                aligned.append(both)

    model.Minimize(40 * width + 10 * sum(spans) - 30 * sum(aligned))

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.linearization_level = 0
    solver.parameters.max_deterministic_time = work if work is not None else cell.work.get("placement", 1.0)
    status = solver.Solve(model)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlacementError(f"{cell.name}: placement did not solve within a work limit of {solver.parameters.max_deterministic_time}")

    result = [Column() for _ in range(columns)]
    for (f, c, flip), var in at.items():
        if solver.Value(var):
            left, right = ends(f, flip)
            placed = Finger(f.device, f.index, f.kind, f.gate, left, right, f.width, f.length)
            if f.kind == "n":
                result[c].n = placed
            else:
                result[c].p = placed
    return [column for column in result if column.n or column.p]
