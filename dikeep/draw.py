import klayout.db as db

from dikeep import template as layers
from dikeep.template import HV


class DrawError(Exception):
    pass


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def square(x, y, size):
    return db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = layers.DBU
        self.top = self.layout.create_cell(name)
        self.shapes = {}
        self.labels = []

    def add(self, layer, shape):
        self.shapes.setdefault(layer, []).append(shape)

    def region(self, layer):
        region = db.Region()
        for shape in self.shapes.get(layer, []):
            region.insert(shape.to_itype(layers.DBU))
        return region.merged()

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def finish(self):
        for layer in sorted(self.shapes):
            index = self.layout.layer(*layer)
            self.top.shapes(index).insert(self.region(layer))
        for layer, text, x, y in self.labels:
            index = self.layout.layer(*layer)
            self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        return self.layout

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def frame(canvas, width, template=HV, band=True):
    height = template.height
    canvas.add(layers.PR_BOUNDARY, box(0, 0, width, height))
    for y in (0.0, height):
        canvas.add(layers.METAL1, box(0, y - template.rail_width / 2, width, y + template.rail_width / 2))
        canvas.add(layers.ACTIV, box(0, y - template.strip_width / 2, width, y + template.strip_width / 2))
        x = template.site_width / 2
        while x < width:
            canvas.add(layers.CONT, square(x, y, template.contact))
            x += template.strip_contact_pitch
    canvas.add(layers.PSD, box(-template.psd_side_overhang, -template.strip_psd_half, width + template.psd_side_overhang, template.strip_psd_half))
    if band:
        canvas.add(layers.PSD, box(-template.psd_side_overhang, template.nwell_edge, width + template.psd_side_overhang, template.pmos_psd_top))
    canvas.add(layers.NWELL, box(-template.nwell_overhang, template.nwell_edge, width + template.nwell_overhang, template.nwell_top))
    canvas.add(layers.THICKGATEOX, box(-template.oxide_overhang, template.oxide_bottom, width + template.oxide_overhang, template.oxide_top))
    for name, y in (("VSS", 0.0), ("VDD", height)):
        canvas.add(layers.METAL1_PIN, box(0, y - template.rail_width / 2, width, y + template.rail_width / 2))
        canvas.label(layers.METAL1_TEXT, name, width / 2, y)


def filler(name, sites, template=HV):
    canvas = Canvas(name)
    width = round(sites * template.site_width, 3)
    frame(canvas, width, template)
    return canvas, width


def tap(name, sites, template=HV):
    canvas = Canvas(name)
    width = round(sites * template.site_width, 3)
    frame(canvas, width, template, band=False)
    inset = template.tap_inset
    top_p = template.nwell_edge - template.nwell_overhang
    bottom_n = template.nwell_edge + template.nwell_overhang
    canvas.add(layers.ACTIV, box(inset, 0, width - inset, top_p))
    canvas.add(layers.PSD, box(inset - template.strip_psd_enclosure, 0, width - inset + template.strip_psd_enclosure, top_p + template.strip_psd_enclosure))
    canvas.add(layers.ACTIV, box(inset, bottom_n, width - inset, template.height))
    pitch = template.contact + template.contact_space
    clear = template.contact / 2 + template.contact_space - template.contact_active_enclosure
    for low, high, rail in ((clear, top_p, 0.0), (bottom_n, template.height - clear, template.height)):
        y = low + template.contact_active_enclosure + template.contact / 2
        placed = []
        while y + template.contact / 2 + template.contact_active_enclosure <= high + 1e-9:
            canvas.add(layers.CONT, square(width / 2, y, template.contact))
            placed.append(y)
            y += pitch
        reach = template.contact / 2 + template.metal1_endcap
        canvas.add(layers.METAL1, box(width / 2 - template.metal1_width / 2, min(rail, placed[0] - reach), width / 2 + template.metal1_width / 2, max(rail, placed[-1] + reach)))
    return canvas, width


def logic(plan, routed, template=HV):
    canvas = Canvas(plan.name)
    width = plan.width
    frame(canvas, width, template)
    x = plan.xs
    y = template.track_y

    for kind, x0, y0, x1, y1 in plan.actives:
        canvas.add(layers.ACTIV, box(x0, y0, x1, y1))

    for strip in plan.strips:
        for cy in strip.contacts:
            canvas.add(layers.CONT, square(strip.x, cy, template.contact))

    # gate poly and contacts
    for shapes in gate_poly(plan, routed, template).values():
        for shape in shapes:
            canvas.add(layers.GATPOLY, shape)
    for index, (column, row) in routed.contacts.items():
        canvas.add(layers.CONT, square(x[column], y(row), template.contact))

    for nodes in routed.access.values():
        for (column, row) in nodes:
            canvas.add(layers.CONT, square(x[column], y(row), template.contact))

    # metal of each net
    nets = metal1_shapes(plan, routed, template)
    for shapes in nets.values():
        for shape in shapes:
            canvas.add(layers.METAL1, shape)
    for shapes in metal2_shapes(plan, routed, template).values():
        for shape in shapes:
            canvas.add(layers.METAL2, shape)
    for net, nodes in routed.vias.items():
        for (i, k) in nodes:
            canvas.add(layers.VIA1, square(x[i], y(k), template.via1))

    # pins
    for pin in plan.pins:
        shapes = nets.get(pin, [])
        if not shapes:
            raise DrawError(f"{plan.name}: pin {pin} has no Metal1")
        for shape in shapes:
            canvas.add(layers.METAL1_PIN, shape)
        anchor = max(shapes, key=lambda s: (s.width() * s.height(), -s.left, -s.bottom))
        canvas.label(layers.METAL1_TEXT, pin, anchor.center().x, anchor.center().y)
    return canvas, width


# each gate's poly reaches from its fingers to its contact
def gate_poly(plan, routed, template=HV):
    pad = template.contact / 2 + template.contact_poly_enclosure
    nets = {}
    for index, gate in enumerate(plan.gates):
        contact = template.track_y(routed.contacts[index][1])
        for finger in gate.fingers:
            if finger.kind == "n":
                low = template.nmos_bottom - template.poly_endcap
                high = max(template.nmos_bottom + finger.width + template.poly_endcap, contact + pad)
            else:
                low = min(template.pmos_top - finger.width - template.poly_endcap, contact - pad)
                high = template.pmos_top + template.poly_endcap
            nets.setdefault(gate.net, []).append(box(gate.x - finger.length / 2, low, gate.x + finger.length / 2, high))
    return nets


def metal1_shapes(plan, routed, template=HV):
    x = plan.xs
    y = template.track_y
    half = template.metal1_width / 2
    nets = {}
    for strip in plan.strips:
        if strip.contacts:
            nets.setdefault(strip.net, []).append(box(strip.x - half, strip.bottom, strip.x + half, strip.top))
    for index, gate in enumerate(plan.gates):
        if index in routed.contacts:
            column, row = routed.contacts[index]
            nets.setdefault(gate.net, []).append(square(x[column], y(row), template.contact_pad))
    for net, nodes in routed.access.items():
        for (column, row) in nodes:
            nets.setdefault(net, []).append(square(x[column], y(row), template.contact_pad))
    for net, pairs in routed.metal1.items():
        for (a, b) in pairs:
            nets.setdefault(net, []).append(box(x[a[0]] - half, y(a[1]) - half, x[b[0]] + half, y(b[1]) + half))
    for net, nodes in routed.vias.items():
        for (i, k) in nodes:
            nets.setdefault(net, []).append(square(x[i], y(k), template.via_pad))
    for net, points in routed.landings.items():
        for (px, py) in points:
            nets.setdefault(net, []).append(square(px, py, template.via_pad))
    for net, patches in routed.patches.items():
        for patch in patches:
            nets.setdefault(net, []).append(box(*patch))
    return nets


# the Metal2 of each via has an endcap along its wires and is flush at the sides, to avoid notches
def metal2_shapes(plan, routed, template=HV):
    x = plan.xs
    y = template.track_y
    half = template.metal2_width / 2
    length = template.via_metal2_length
    nets = {}
    for net, pairs in routed.metal2.items():
        for (a, b) in pairs:
            nets.setdefault(net, []).append(box(x[a[0]] - half, y(a[1]) - half, x[b[0]] + half, y(b[1]) + half))
    for net, nodes in routed.vias.items():
        pairs = routed.metal2.get(net, [])
        for (i, k) in nodes:
            across = any((i, k) in pair and pair[0][1] == pair[1][1] for pair in pairs)
            along = any((i, k) in pair and pair[0][0] == pair[1][0] for pair in pairs)
            if across or not along:
                nets.setdefault(net, []).append(box(x[i] - length / 2, y(k) - half, x[i] + length / 2, y(k) + half))
            if along or not across:
                nets.setdefault(net, []).append(box(x[i] - half, y(k) - length / 2, x[i] + half, y(k) + length / 2))
    return nets


def check_areas(canvas, template=HV):
    for layer, least in ((layers.METAL1, template.metal1_area), (layers.METAL2, template.metal2_area), (layers.GATPOLY, template.poly_area)):
        for polygon in canvas.region(layer).each():
            area = polygon.area() * layers.DBU * layers.DBU
            if area < least - 1e-9:
                bounds = polygon.bbox().to_dtype(layers.DBU)
                raise DrawError(f"{canvas.top.name}: {layer} piece of {area:.4f} um2 at {bounds} is under {least} um2")
