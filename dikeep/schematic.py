import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from dikeep.template import HV

MOS_MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
DIRECTIONS = ("input", "output", "inout")
KINDS = ("logic", "tap", "fill")
RECIPE_KEYS = {"kind", "pins", "dynamic", "width_sites", "fold", "work", "order"}
SUFFIX = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class SchematicError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float

    def terminals(self):
        return (self.drain, self.gate, self.source)


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    kind: str = "logic"
    pins: dict = field(default_factory=dict)
    dynamic: list = field(default_factory=list)
    width_sites: int = 0
    fold: dict = field(default_factory=dict)
    work: dict = field(default_factory=dict)
    order: dict = field(default_factory=dict)

    def nets(self):
        found = {}
        for device in self.devices:
            for net in device.terminals():
                found.setdefault(net, []).append(device.name)
        return found


def micrometres(text, where):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise SchematicError(f"{where}: cannot read size '{text}'")
    value, suffix = float(match.group(1)), match.group(2)
    if suffix == "" and value < 1e-3:
        return round(value * 1e6, 4)
    if suffix not in SUFFIX:
        raise SchematicError(f"{where}: unknown unit '{suffix}' in '{text}'")
    return round(value * SUFFIX[suffix], 4)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SchematicError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def read_spice(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")
    name, ports, devices = None, None, []
    for number, line in logical_lines(path.read_text()):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise SchematicError(f"{where}: one subcircuit per schematic")
            name, ports = words[1], [port for port in words[2:] if "=" not in port]
        elif head == ".ends":
            continue
        elif head[0] in "xm":
            devices.append(_device(words, where))
        elif head.startswith("."):
            raise SchematicError(f"{where}: unexpected statement '{words[0]}'")
        else:
            raise SchematicError(f"{where}: unknown device '{words[0]}'")
    if name is None:
        raise SchematicError(f"{path}: no .subckt")
    return Cell(name, ports, devices)


def _device(words, where):
    nodes = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5:
        raise SchematicError(f"{where}: {words[0]} needs drain gate source bulk model")
    model = nodes[4].lower()
    if model not in MOS_MODELS:
        raise SchematicError(f"{where}: unknown device model '{nodes[4]}'")
    unknown = set(params) - {"w", "l"}
    if unknown:
        raise SchematicError(f"{where}: {words[0]} has parameters the generator does not draw: {sorted(unknown)}")
    if "w" not in params or "l" not in params:
        raise SchematicError(f"{where}: {words[0]} needs w and l")
    return Device(words[0], MOS_MODELS[model], nodes[0], nodes[1], nodes[2], nodes[3],
                  micrometres(params["w"], where), micrometres(params["l"], where))


def read_recipe(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such recipe")
    try:
        recipe = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SchematicError(f"{path}: {error}") from None
    unknown = set(recipe) - RECIPE_KEYS
    if unknown:
        raise SchematicError(f"{path}: unknown keys {sorted(unknown)}")
    return recipe


def load(name, folder="cells"):
    folder = Path(folder)
    cell = read_spice(folder / f"{name}.sp")
    if cell.name != name:
        raise SchematicError(f"{folder / name}.sp: subcircuit is '{cell.name}', expected '{name}'")
    recipe = read_recipe(folder / f"{name}.toml")
    cell.kind = recipe.get("kind", "logic")
    cell.pins = recipe.get("pins", {})
    cell.dynamic = recipe.get("dynamic", [])
    cell.width_sites = recipe.get("width_sites", 0)
    cell.fold = recipe.get("fold", {})
    cell.work = recipe.get("work", {})
    cell.order = recipe.get("order", {})
    validate(cell, f"{folder / name}")
    return cell


def validate(cell, where):
    if cell.kind not in KINDS:
        raise SchematicError(f"{where}: unknown kind '{cell.kind}'")
    for supply in SUPPLIES:
        if supply not in cell.ports:
            raise SchematicError(f"{where}: port {supply} missing from the schematic")
    signal_ports = [port for port in cell.ports if port not in SUPPLIES]
    for port in signal_ports:
        if port not in cell.pins:
            raise SchematicError(f"{where}: schematic port {port} is missing from the recipe")
    for pin, direction in cell.pins.items():
        if pin not in cell.ports:
            raise SchematicError(f"{where}: recipe pin {pin} is not a port of the schematic")
        if direction not in DIRECTIONS:
            raise SchematicError(f"{where}: pin {pin} has unknown direction '{direction}'")
    nets = cell.nets()
    for net in cell.dynamic:
        if net not in nets:
            raise SchematicError(f"{where}: recipe net {net} is not in the schematic")
    if cell.kind != "logic":
        if cell.devices:
            raise SchematicError(f"{where}: a {cell.kind} cell holds no devices")
        if cell.width_sites < 1:
            raise SchematicError(f"{where}: a {cell.kind} cell needs width_sites")
        return
    if not cell.devices:
        raise SchematicError(f"{where}: no devices")
    for device in cell.devices:
        body = "VSS" if device.kind == "n" else "VDD"
        if device.bulk != body:
            raise SchematicError(f"{where}: {device.name} bulk is {device.bulk}, the row ties it to {body}")
        least = HV.nmos_length_min if device.kind == "n" else HV.pmos_length_min
        if device.length < least - 1e-9:
            raise SchematicError(f"{where}: {device.name} l={device.length}u is under the rated {least}u")
        if device.width < HV.finger_min - 1e-9:
            raise SchematicError(f"{where}: {device.name} w={device.width}u is under {HV.finger_min}u")
    for net, users in nets.items():
        terminals = sum(terminal == net for device in cell.devices for terminal in device.terminals())
        if net in cell.ports or net in SUPPLIES:
            continue
        if terminals < 2:
            raise SchematicError(f"{where}: net {net} has one terminal ({users[0]})")
    for port in signal_ports:
        if port not in nets:
            raise SchematicError(f"{where}: port {port} reaches no device")
