from dataclasses import dataclass, field

from dikeep.template import HV

SUPPLY = {"n": "VSS", "p": "VDD"}


class GeometryError(Exception):
    pass


@dataclass
class Strip:
    net: str
    kind: str
    column: int
    x: float
    bottom: float
    top: float
    contacts: list
    rows: list = field(default_factory=list)
    access: int = None
    near: list = field(default_factory=list)


@dataclass
class Gate:
    net: str
    kinds: str
    column: int
    x: float
    rows: list
    fingers: list


@dataclass
class Plan:
    name: str
    width: float
    xs: list
    gates: list
    strips: list
    actives: list
    polys: list
    nmos_top: float
    pmos_bottom: float
    gap_rows: list
    dynamic: list
    pins: dict
    bus: list = field(default_factory=list)


def snap(value):
    return round(value * 200) / 200


def contact_stack(bottom, top, template=HV):
    usable = top - bottom - 2 * template.contact_active_enclosure
    count = int((usable - template.contact) / (template.contact + template.contact_space) + 1e-9) + 1
    if usable < template.contact - 1e-9:
        return []
    pitch = template.contact + template.contact_space
    span = (count - 1) * pitch
    first = (bottom + top) / 2 - span / 2
    return [snap(first + index * pitch) for index in range(count)]


def row_extent(kind, width, template=HV):
    if kind == "n":
        return template.nmos_bottom, snap(template.nmos_bottom + width)
    return snap(template.pmos_top - width), template.pmos_top


def build(cell, columns, template=HV):
    fingers = [f for column in columns for f in (column.n, column.p) if f]
    for f in fingers:
        limit = template.nmos_finger_max if f.kind == "n" else template.pmos_finger_max
        if f.width > limit + 1e-9:
            raise GeometryError(f"{cell.name}: finger {f.name} is {f.width}u wide, the row holds {limit}u")
    nets = cell.nets()
    terminals = {}
    for device in cell.devices:
        for terminal in (device.drain, device.source):
            terminals[terminal] = terminals.get(terminal, 0) + 1
    ports = set(cell.ports)

    # slots between gate columns
    count = len(columns)
    kinds = "np"
    slots = []
    for c in range(count + 1):
        slot = {}
        for kind in kinds:
            left = columns[c - 1].finger(kind) if c > 0 else None
            right = columns[c].finger(kind) if c < count else None
            if left and right and left.right == right.left:
                net = left.right
                internal = terminals.get(net, 0) == 2 and net not in ports and net not in cell.dynamic and not any(d.gate == net for d in cell.devices)
                slot[kind] = ("shared", net, left, right, not internal)
            elif left and right:
                slot[kind] = ("broken", None, left, right, True)
            elif left:
                slot[kind] = ("left", left.right, left, None, True)
            elif right:
                slot[kind] = ("right", right.left, None, right, True)
        slots.append(slot)

    # x positions
    gate_lengths = [max(f.length for f in (column.n, column.p) if f) for column in columns]
    diffusion = template.diffusion_width
    wide = 2 * template.end_diffusion + template.active_space
    spare = cell.order.get("spare_tracks", 0)
    x = template.side_keepout + template.end_diffusion + spare * template.site_width
    gate_left = []
    for c in range(count):
        gate_left.append(snap(x))
        x += gate_lengths[c]
        if c < count - 1:
            x += wide if any(s[0] == "broken" for s in slots[c + 1].values()) else diffusion
    content = x + template.end_diffusion + template.side_keepout
    width = template.snap_width(content)
    shift = snap((width - content) / 2)
    gate_left = [snap(value + shift) for value in gate_left]
    gate_x = [snap(gate_left[c] + gate_lengths[c] / 2) for c in range(count)]

    # grid columns, spare ones first to give a narrow cell room for its pins
    first = gate_left[0] - template.contact_gate_space - template.contact / 2
    xs = [snap(first - (spare - index) * template.site_width) for index in range(spare)]
    gate_column, slot_columns = {}, {}
    for c in range(count + 1):
        if c > 0:
            gate_column[c - 1] = len(xs)
            xs.append(gate_x[c - 1])
        start = gate_left[c - 1] + gate_lengths[c - 1] if c > 0 else gate_left[0] - template.end_diffusion - template.contact_gate_space
        end = gate_left[c] if c < count else gate_left[-1] + gate_lengths[-1] + template.end_diffusion + template.contact_gate_space
        offset = template.contact_gate_space + template.contact / 2
        if c == 0:
            left_x = right_x = snap(end - offset)
        elif c == count:
            left_x = right_x = snap(start + offset)
        else:
            left_x, right_x = snap(start + offset), snap(end - offset)
        entries = {}
        for position in sorted({left_x, right_x}):
            entries[position] = len(xs)
            xs.append(position)
        slot_columns[c] = (left_x, right_x, entries)

    # actives, strips
    actives, strips = [], []
    for c in range(count):
        for kind in kinds:
            f = columns[c].finger(kind)
            if f:
                bottom, top = row_extent(kind, f.width, template)
                actives.append((kind, gate_left[c], bottom, gate_left[c] + gate_lengths[c], top))
    for c in range(count + 1):
        left_x, right_x, entries = slot_columns[c]
        start = gate_left[c - 1] + gate_lengths[c - 1] if c > 0 else None
        end = gate_left[c] if c < count else None
        for kind, (shape, net, left, right, contacted) in slots[c].items():
            if shape == "shared":
                low = min(left.width, right.width)
                bottom, top = row_extent(kind, low, template)
                actives.append((kind, start, bottom, end, top))
                for finger, edge in ((left, "left"), (right, "right")):
                    if finger.width > low + 1e-9:
                        finger_bottom, finger_top = row_extent(kind, finger.width, template)
                        if edge == "left":
                            actives.append((kind, start, finger_bottom, end - template.poly_active_space, finger_top))
                        else:
                            actives.append((kind, start + template.poly_active_space, finger_bottom, end, finger_top))
                if contacted:
                    strips.append(_strip(net, kind, entries[left_x], left_x, bottom, top, template))
                continue
            pieces = []
            if shape in ("broken", "left"):
                pieces.append((left.right, left, start, snap(start + template.end_diffusion), left_x))
            if shape in ("broken", "right"):
                pieces.append((right.left, right, snap(end - template.end_diffusion), end, right_x))
            for net, finger, x0, x1, position in pieces:
                bottom, top = row_extent(kind, finger.width, template)
                actives.append((kind, x0, bottom, x1, top))
                strips.append(_strip(net, kind, entries[position], position, bottom, top, template))

    # gap rows
    n_widths = [f.width for f in fingers if f.kind == "n"]
    p_widths = [f.width for f in fingers if f.kind == "p"]
    nmos_top = template.nmos_bottom + max(n_widths) if n_widths else template.nmos_bottom
    pmos_bottom = template.pmos_top - max(p_widths) if p_widths else template.pmos_top
    reach = template.contact_poly_active_space + template.contact / 2
    gap_rows = [k for k in template.tracks() if template.track_y(k) >= nmos_top + reach - 1e-9 and template.track_y(k) <= pmos_bottom - reach + 1e-9]
    if len(gap_rows) < 3:
        raise GeometryError(f"{cell.name}: {len(gap_rows)} routing rows between the device rows, at least 3 are needed")

    # strip rows
    for strip in strips:
        _own_rows(strip, template)

    # gates
    gates, polys = [], []
    for c in range(count):
        n, p = columns[c].n, columns[c].p
        column = gate_column[c]
        if n and p and n.gate == p.gate:
            gates.append(Gate(n.gate, "np", column, gate_x[c], list(gap_rows), [n, p]))
        else:
            if n:
                gates.append(Gate(n.gate, "n", column, gate_x[c], list(gap_rows), [n]))
            if p:
                gates.append(Gate(p.gate, "p", column, gate_x[c], list(gap_rows), [p]))
        for f in (n, p):
            if f:
                polys.append((c, f))

    return Plan(cell.name, width, xs, gates, strips, actives, polys, snap(nmos_top), snap(pmos_bottom), gap_rows,
                list(cell.dynamic), dict(cell.pins), list(cell.order.get("bus", [])))


def _strip(net, kind, column, x, bottom, top, template):
    access = template.first_track if kind == "n" else template.last_track
    clear = template.metal1_width / 2 + template.metal1_space + template.metal1_endcap
    if net == SUPPLY[kind]:
        contacts = contact_stack(bottom, top, template)
    elif kind == "n":
        contacts = contact_stack(max(bottom, template.track_y(access) + clear - template.contact_active_enclosure), top, template)
    else:
        contacts = contact_stack(bottom, min(top, template.track_y(access) - clear + template.contact_active_enclosure), template)
    if contacts:
        low = contacts[0] - template.contact / 2 - template.metal1_endcap
        high = contacts[-1] + template.contact / 2 + template.metal1_endcap
    else:
        low = high = None
    if net == SUPPLY[kind]:
        if kind == "n":
            low = 0.0
        else:
            high = template.height
    ay = template.track_y(access)
    if not (bottom + template.contact_active_enclosure + template.contact / 2 - 1e-9 <= ay <= top - template.contact_active_enclosure - template.contact / 2 + 1e-9):
        access = None
    if not contacts and access is None:
        contacts = contact_stack(bottom, top, template)
        if not contacts:
            raise GeometryError(f"diffusion of {net} at x={x} is too narrow for a contact")
        low = contacts[0] - template.contact / 2 - template.metal1_endcap
        high = contacts[-1] + template.contact / 2 + template.metal1_endcap
    strip = Strip(net, kind, column, x, None if low is None else snap(low), None if high is None else snap(high), contacts)
    strip.access = None if net == SUPPLY[kind] else access
    return strip


def _own_rows(strip, template):
    strip.rows, strip.near = [], []
    if not strip.contacts:
        return
    wire = template.metal1_space + template.metal1_width / 2
    pad = template.metal1_space + template.via_pad / 2
    rows = [k for k in template.tracks() if strip.bottom - wire + 1e-6 < template.track_y(k) < strip.top + wire - 1e-6]
    strip.rows = rows
    if rows:
        strip.bottom = snap(min(strip.bottom, template.track_y(rows[0]) - template.metal1_width / 2))
        strip.top = snap(max(strip.top, template.track_y(rows[-1]) + template.metal1_width / 2))
    strip.near = [k for k in template.tracks() if k not in rows and strip.bottom - pad + 1e-6 < template.track_y(k) < strip.top + pad - 1e-6]
