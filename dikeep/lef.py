import klayout.db as db

from dikeep import template as layers
from dikeep.template import HV

GENERATOR = "written by dikeep.build from the drawn layout"
CLASSES = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
USES = {"VDD": "POWER", "VSS": "GROUND"}
LAYER_NAMES = {layers.METAL1: "Metal1", layers.METAL2: "Metal2"}


class LefError(Exception):
    pass


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rectangles(region):
    found = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"non-rectangular piece {piece}")
            found.append(piece.bbox())
    return sorted((b.left, b.bottom, b.right, b.top) for b in found)


def rect_lines(region, indent):
    return [f"{indent}RECT {' '.join(number(v * layers.DBU) for v in r)} ;" for r in rectangles(region)]


def site(template=HV):
    return "\n".join([
        f"# {GENERATOR}",
        "VERSION 5.8 ;",
        f"SITE {template.site}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {number(template.site_width)} BY {number(template.height)} ;",
        f"END {template.site}",
        "END LIBRARY",
        "",
    ])


def macro(canvas, width, kind, pins, template=HV):
    name = canvas.top.name
    metal = {layer: canvas.region(layer) for layer in LAYER_NAMES}
    pin_region = canvas.region(layers.METAL1_PIN)
    labels = {text: (x, y) for layer, text, x, y in canvas.labels}

    lines = [f"# {GENERATOR}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {name}",
             f"  CLASS {CLASSES[kind]} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {number(width)} BY {number(template.height)} ;", "  SYMMETRY X Y ;", f"  SITE {template.site} ;"]
    claimed = db.Region()
    order = [pin for pin in pins] + ["VDD", "VSS"]
    for pin in order:
        x, y = labels[pin]
        probe = db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(layers.DBU)
        shapes = pin_region.interacting(db.Region(probe))
        if shapes.is_empty():
            raise LefError(f"{name}: pin {pin} label is off its pin shapes")
        claimed += shapes
        direction = pins.get(pin, "inout").upper()
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {USES.get(pin, 'SIGNAL')} ;"]
        if pin in USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"] + rect_lines(shapes, "        ") + ["    END", f"  END {pin}"]

    obstructions = []
    for layer, layer_name in LAYER_NAMES.items():
        rest = metal[layer] - claimed if layer == layers.METAL1 else metal[layer]
        if not rest.is_empty():
            obstructions += [f"    LAYER {layer_name} ;"] + rect_lines(rest, "      ")
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]
    lines += [f"END {name}", "END LIBRARY", ""]
    return "\n".join(lines)
