import argparse
import ast
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dikeep.schematic import MANTISSA, MOS_MODELS, Unreadable, assignments, number, statements, tokens
from dikeep.template import HV

SUPPLY_MAX = 3.3
KIT_PREFIX = "sg13_"

# a length this long is a missing unit, not a device
LENGTH_PLAUSIBLE = 100e-6

DEFAULT_LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "dikeep.limits.toml"

NUMBER_IN_EXPRESSION = re.compile(rf"(?<![\w.])({MANTISSA})([a-z]*)", re.IGNORECASE)
NAME = re.compile(r"[a-z_][\w.]*$", re.IGNORECASE)

SOURCE_KEYWORDS = {"dc", "ac", "pulse", "pwl", "sin", "exp"}
SOURCE_UNJUDGED = {"sffm", "am", "trnoise", "trrandom", "distof1", "distof2", "portnum", "z0", "external"}
SKIPPED_STATEMENTS = {".include", ".inc", ".lib", ".endl", ".end", ".global", ".option", ".options",
                      ".temp", ".tran", ".ac", ".dc", ".op", ".meas", ".measure", ".save", ".print",
                      ".ic", ".nodeset", ".model", ".func", ".csparam", ".title", ".noise", ".tf",
                      ".pz", ".sens", ".four", ".disto", ".width", ".probe"}

# levels are rated on V sources only, so passives and current sources are taken as written
# and any other element is refused, because the level it sets cannot be judged
PASSIVE_ELEMENTS = "rcli"
UNJUDGED_ELEMENTS = {"b": "behavioural source", "e": "voltage-controlled voltage source",
                     "f": "current-controlled current source", "g": "voltage-controlled current source",
                     "h": "current-controlled voltage source"}


@dataclass(frozen=True)
class Finding:
    file: str
    line: int
    message: str

    def __str__(self):
        return f"{self.file}:{self.line}: {self.message}"


def read_deck(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"cannot read file: {error}") from None

    # ngspice takes line one as the title, but here it is judged like any other line,
    # so decks open with a comment
    return statements(text)


class Scope:

    def __init__(self, params, corners):
        self.params = params

        # a vdd set in the file is judged as written and at every corner
        self.cases = [(None, {})] if "vdd" in params or not corners else []
        self.cases += [(name, {"vdd": str(vdd)}) for name, vdd in corners]
        self.from_corner = False

    def values(self, text):
        self.from_corner = False
        results = [(corner, self.evaluate(text, overrides, set())) for corner, overrides in self.cases]
        if not self.from_corner:
            return [(None, results[0][1])]
        return results

    def evaluate(self, text, overrides, seen):
        if text.startswith("{") and text.endswith("}") or text.startswith("'") and text.endswith("'"):
            return self.expression(text[1:-1], overrides, seen)
        if NAME.match(text):
            return self.lookup(text, overrides, seen)
        return number(text)

    def lookup(self, name, overrides, seen):
        name = name.lower()
        if name in seen:
            raise Unreadable(f"parameter {name} refers to itself")
        if name in overrides:
            self.from_corner = True
            return self.evaluate(overrides[name], overrides, seen | {name})
        if name in self.params:
            return self.evaluate(self.params[name], overrides, seen | {name})
        if name == "vdd":
            raise Unreadable("vdd comes from the corner and no corners were given")
        raise Unreadable(f"unknown parameter {name}")

    def expression(self, text, overrides, seen):
        def scaled(match):
            return repr(number(match.group(0)))

        try:
            tree = ast.parse(NUMBER_IN_EXPRESSION.sub(scaled, text.strip()), mode="eval")
        except SyntaxError:
            raise Unreadable(f"cannot read expression {{{text}}}") from None

        def walk(node):
            if isinstance(node, ast.Expression):
                return walk(node.body)
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
                return float(node.value)
            if isinstance(node, ast.Name):
                return self.lookup(node.id, overrides, seen)
            if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
                value = walk(node.operand)
                return -value if isinstance(node.op, ast.USub) else value
            if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
                left, right = walk(node.left), walk(node.right)
                if isinstance(node.op, ast.Add):
                    return left + right
                if isinstance(node.op, ast.Sub):
                    return left - right
                if isinstance(node.op, ast.Mult):
                    return left * right
                if right == 0:
                    raise Unreadable(f"division by zero in {{{text}}}")
                return left / right
            raise Unreadable(f"cannot evaluate expression {{{text}}}")

        return walk(tree)


def corner_list(corners):
    result = []
    for index, corner in enumerate(corners):
        if isinstance(corner, dict):
            name, vdd = corner.get("name", f"corner {index + 1}"), corner.get("vdd")
        else:
            name, vdd = f"corner {index + 1}", corner
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)):
            raise ValueError(f"{name} has no numeric vdd")
        result.append((str(name), float(vdd)))
    return result


def read_corners(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read corners from {path}: {error}") from None
    corners = limits.get("corner")
    if not isinstance(corners, list) or not corners:
        raise ValueError(f"{path} has no [[corner]] entries")
    if not all(isinstance(corner, dict) for corner in corners):
        raise ValueError(f"{path} has a [[corner]] entry that is not a table")
    corner_list(corners)
    return corners


class FileCheck:

    def __init__(self, path, body, subcircuits, corners):
        self.path = str(path)
        self.body = body
        self.subcircuits = subcircuits
        self.corners = corners
        self.findings = []
        self.devices = 0

    def refuse(self, line, message):
        self.findings.append(Finding(self.path, line, message))

    def run(self):
        params = {}
        for statement in self.body:
            words = tokens_or_none(statement.text)
            if words and words[0].lower() in (".param", ".params"):
                try:
                    for name, value in assignments(words[1:]).items():
                        if name in params and params[name] != value:
                            raise Unreadable(f"parameter {name} defined twice with different values")
                        params[name] = value
                except Unreadable as error:
                    self.refuse(statement.line, str(error))
        self.scope = Scope(params, self.corners)

        open_subcircuit = None
        in_control = False
        for statement in self.body:
            try:
                words = tokens(statement.text)
                keyword = words[0].lower()
                if in_control:
                    if keyword == ".endc":
                        in_control = False
                    else:
                        self.control(statement, words)
                    continue
                if keyword == ".control":
                    in_control = True
                elif keyword == ".subckt":
                    if open_subcircuit:
                        raise Unreadable(f".subckt inside .subckt {open_subcircuit}")
                    open_subcircuit = words[1] if len(words) > 1 else None
                    if not open_subcircuit:
                        raise Unreadable(".subckt without a name")
                elif keyword == ".ends":
                    if not open_subcircuit:
                        raise Unreadable(".ends without .subckt")
                    open_subcircuit = None
                elif keyword in (".param", ".params") or keyword in SKIPPED_STATEMENTS:
                    pass
                elif keyword.startswith("."):
                    raise Unreadable(f"unknown statement {words[0]}")
                elif keyword[0] == "m":
                    self.mos_line(statement, words)
                elif keyword[0] == "x":
                    self.instance(statement, words)
                elif keyword[0] == "v":
                    self.source(statement)
                elif keyword[0] in PASSIVE_ELEMENTS:
                    pass
                elif keyword[0].isalpha():
                    described = f" ({UNJUDGED_ELEMENTS[keyword[0]]})" if keyword[0] in UNJUDGED_ELEMENTS else ""
                    raise Unreadable(f"{words[0]}: element {keyword[0].upper()}{described} is not judged")
                else:
                    raise Unreadable(f"cannot read line starting {words[0]!r}")
            except Unreadable as error:
                self.refuse(statement.line, str(error))

        if open_subcircuit:
            self.refuse(self.body[-1].line, f".subckt {open_subcircuit} has no .ends")
        if in_control:
            self.refuse(self.body[-1].line, ".control has no .endc")

    # transistors

    def mos_line(self, statement, words):
        if len(words) < 6 or "=" in "".join(words[1:6]):
            raise Unreadable(f"{words[0]}: a MOS line needs four terminals and a model")
        self.device(statement, words[0], words[5], words[6:])

    def instance(self, statement, words):
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if split < 2:
            raise Unreadable(f"{words[0]}: instance without a subcircuit name")
        model = words[split - 1].lower()
        terminals = words[1:split - 1]
        parameters = words[split:]

        if model in MOS_MODELS:
            if len(terminals) != 4:
                raise Unreadable(f"{words[0]}: {model} needs four terminals, has {len(terminals)}")
            self.device(statement, words[0], model, parameters)
        elif model.startswith(KIT_PREFIX):
            self.devices += 1
            raise Unreadable(f"{words[0]}: {model} is not a 3.3 V device (sg13_hv_nmos or sg13_hv_pmos)")
        elif model not in self.subcircuits:
            raise Unreadable(f"{words[0]}: subcircuit {model} is defined in none of the files checked")
        else:
            assignments(parameters)

    def device(self, statement, name, model, parameters):
        self.devices += 1
        model = model.lower()
        if model not in MOS_MODELS:
            raise Unreadable(f"{name}: model {model} is not sg13_hv_nmos or sg13_hv_pmos")

        sizes = assignments(parameters)
        values = {}
        for key, text in sizes.items():
            try:
                values[key] = self.scope.values(text)
            except Unreadable as error:
                raise Unreadable(f"{name}: {key}={text}: {error}") from None

        if "l" not in values:
            raise Unreadable(f"{name}: {model} without l (the model default is below the rated length)")
        rated = HV.rated_length(MOS_MODELS[model])
        for _, length in values["l"]:
            if length < rated * 1e-6 * (1 - 1e-9):
                self.refuse(statement.line, f"{name}: {model} l={sizes['l']} is under the rated "
                            f"{rated:.2f} um for 3.3 V")
            elif length > LENGTH_PLAUSIBLE:
                self.refuse(statement.line, f"{name}: l={sizes['l']} reads as {length:g} m; unit missing?")

    # sources

    def source(self, statement):
        words = tokens(statement.text, separators="(),")
        if len(words) < 3:
            raise Unreadable(f"{words[0]}: a V source needs two terminals")
        name = words[0]
        groups = []
        for word in words[3:]:
            lowered = word.lower()
            if lowered in SOURCE_UNJUDGED:
                raise Unreadable(f"{name}: {lowered} sources are not judged")
            if lowered in SOURCE_KEYWORDS:
                groups.append((lowered, []))
            elif not groups:
                groups.append(("dc", [word]))
            else:
                groups[-1][1].append(word)

        levels = []
        peaks = []
        for kind, arguments in groups:
            if kind in ("pulse", "exp"):
                if len(arguments) < 2:
                    raise Unreadable(f"{name}: {kind} needs two levels")
                levels += arguments[:2]
            elif kind == "pwl":
                points = [word for word in arguments if "=" not in word]
                if len(points) % 2:
                    raise Unreadable(f"{name}: pwl with an odd number of values")
                levels += points[1::2]
            elif kind == "sin":
                if len(arguments) < 2:
                    raise Unreadable(f"{name}: sin needs an offset and an amplitude")
                offsets, amplitudes = self.levels(name, arguments[0]), self.levels(name, arguments[1])
                peaks += [(corner or other, offset + abs(amplitude))
                          for corner, offset in offsets for other, amplitude in amplitudes]
                peaks += [(corner or other, offset - abs(amplitude))
                          for corner, offset in offsets for other, amplitude in amplitudes]
            elif kind == "dc":
                if len(arguments) > 1:
                    raise Unreadable(f"{name}: cannot read dc {' '.join(arguments)}")
                levels += arguments

        for text in levels:
            peaks += self.levels(name, text)
        for corner, level in peaks:
            where = f" at {corner}" if corner else ""
            if level > SUPPLY_MAX + 1e-9:
                self.refuse(statement.line, f"{name}: level {level:g} V{where} is above {SUPPLY_MAX} V")
            elif level < -SUPPLY_MAX - 1e-9:
                self.refuse(statement.line, f"{name}: level {level:g} V{where} is below -{SUPPLY_MAX} V")

    def levels(self, name, text):
        try:
            return self.scope.values(text)
        except Unreadable as error:
            raise Unreadable(f"{name}: {text}: {error}") from None

    # control blocks

    def control(self, statement, words):
        # a control script can change what the deck states, and the check cannot follow
        # its variables, so only changes to resistors, capacitors and current sources pass
        command = words[0].lower()
        if command in ("alterparam", "altermod"):
            raise Unreadable(f"{command} in a control block is not judged")
        if command == "alter":
            target = words[1].lstrip("@").lower() if len(words) > 1 else ""
            if not target or target[0] not in "rcli":
                raise Unreadable(f"alter {words[1] if len(words) > 1 else ''} in a control block is not judged")


def tokens_or_none(text):
    try:
        return tokens(text)
    except Unreadable:
        return None


def judge(paths, corners=()):
    paths = list(paths)
    if not paths:
        raise ValueError("no files to check")
    corners = corner_list(corners)

    bodies = {}
    findings = []
    subcircuits = set()
    for path in paths:
        try:
            body = read_deck(path)
        except Unreadable as error:
            findings.append(Finding(str(path), error.line, str(error)))
            continue
        if not body:
            findings.append(Finding(str(path), 0, "no statements"))
        bodies[str(path)] = body
        for statement in body:
            words = tokens_or_none(statement.text)
            if words and len(words) > 1 and words[0].lower() == ".subckt":
                subcircuits.add(words[1].lower())

    devices = 0
    for path, body in bodies.items():
        checker = FileCheck(path, body, subcircuits, corners)
        checker.run()
        findings += checker.findings
        devices += checker.devices

    findings.sort(key=lambda finding: (paths.index(finding.file) if finding.file in paths else 0, finding.line))
    return findings, devices


def check(paths, corners=()):
    return judge([str(path) for path in paths], corners)[0]


class Parser(argparse.ArgumentParser):

    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"rating: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = Parser(prog="python -m dikeep.rating")
    parser.add_argument("--limits", default=str(DEFAULT_LIMITS), help="TOML file with [[corner]] vdd entries")
    parser.add_argument("files", nargs="*")
    arguments = parser.parse_args(argv)

    if not arguments.files:
        parser.error("no files given")
    try:
        corners = read_corners(arguments.limits)
        findings, devices = judge(arguments.files, corners)
    except ValueError as error:
        print(f"rating: {error}", file=sys.stderr)
        return 1

    for finding in findings:
        print(finding)
    print(f"rating: {len(arguments.files)} files, {devices} devices, {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
