import bisect
import json
import sys
from pathlib import Path

from dikeep import characterise, command, schematic, spice
from dikeep.spice import SpiceError

# a delay table may lie this far from a fresh simulation between its points; the
# transitions are reported beside it
LIMIT = 0.02
DELAYS = ("cell_rise", "cell_fall")
CHECKED = DELAYS + ("rise_transition", "fall_transition")


class MidpointError(SpiceError):
    pass


def interpolate(table, slews, loads, slew, load):
    """bilinear value of a table inside its grid, as a timing tool reads it"""
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise MidpointError(f"{slew} ns and {load} pF lie outside the table")
    row = min(bisect.bisect_right(slews, slew), len(slews) - 1)
    column = min(bisect.bisect_right(loads, load), len(loads) - 1)
    s0, s1, l0, l1 = slews[row - 1], slews[row], loads[column - 1], loads[column]
    x, y = (slew - s0) / (s1 - s0), (load - l0) / (l1 - l0)
    low = table[row - 1][column - 1] * (1 - y) + table[row - 1][column] * y
    high = table[row][column - 1] * (1 - y) + table[row][column] * y
    return low * (1 - x) + high * x


def middles(axis):
    return [(first + second) / 2 for first, second in zip(axis, axis[1:])]


def side_state(text, target):
    """the arc of a table from the side state that the characterisation wrote beside it"""
    words = text.split()
    high = tuple(word.split("=")[0] for word in words if "=" in word and word.split("=")[1] in ("1", "1->0")
                 and word.split("=")[0] in target.data)
    falling = tuple(word.split("=")[0] for word in words if word.endswith("=1->0") and word.split("=")[0] in target.data)
    return high, falling


def arcs_of(target, data):
    found = []
    for arc in data["arcs"]:
        related = arc["related"]
        for edge, text in arc["side"].items():
            name = f"{related.lower()}_{edge}"
            if target.static:
                found.append((characterise.static_arc(target, related, edge), name, arc))
            elif related == target.clock:
                high, _ = side_state(text, target)
                found.append((characterise.clock_arc(target, edge, high), name, arc))
            else:
                found.append((characterise.data_arc(related), name, arc))
    return found


def read_tables(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MidpointError(f"cannot read {path}: {error}") from None
    for key in ("cell", "corner", "slews", "loads", "arcs"):
        if key not in data:
            raise MidpointError(f"{path}: no {key}")
    return data


def deviations(data, simulated, tables):
    """share by which each interpolated figure misses the simulated one, as (share, table, slew, load)"""
    found = []
    slews, loads = data["slews"], data["loads"]
    for (name, key), values in simulated.items():
        arc = tables[name]
        for row, slew in enumerate(middles(slews)):
            for column, load in enumerate(middles(loads)):
                fresh = values[key][row][column]
                if fresh <= 0:
                    raise MidpointError(f"{data['cell']} {name} {key}: simulated {fresh} at {slew} ns, {load} pF")
                table = interpolate(arc[key], slews, loads, slew, load)
                found.append(((table - fresh) / fresh, f"{name} {key}", slew, load))
    return found


def worst(found):
    return max(found, key=lambda item: abs(item[0]))


def study(name, corner, char, cells, extracted, out):
    data = read_tables(Path(char) / corner.name / f"{name}.json")
    target = characterise.target(schematic.load(name, cells), Path(extracted) / f"{name}.spice")
    slews, loads = middles(data["slews"]), middles(data["loads"])
    jobs, tables, names = [], {}, []
    for arc, label, entry in arcs_of(target, data):
        tables[label] = entry
        jobs += characterise.table_jobs(target, corner, arc, label, loads, slews)
        names.append(label)
    failed = {}
    results = characterise.run_jobs(jobs, out, failed)
    if failed:
        raise MidpointError(next(iter(failed.values())))
    key = (target.name, corner.name)
    simulated = {}
    for label in names:
        gathered = characterise.gather(results, key, label, len(slews))
        for table in gathered:
            if table in CHECKED:
                simulated[label, table] = gathered
    return deviations(data, simulated, tables)


def main(argv=None):
    parser = command.Parser(prog="python -m dikeep.midpoint")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/midpoint")
    parser.add_argument("--corner", action="append")
    parser.add_argument("cell", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    try:
        for corner in spice.chosen(args.corner):
            for name in args.cell:
                found = study(name, corner, args.char, args.cells, args.extracted, Path(args.out) / corner.name)
                delays = [item for item in found if item[1].split()[-1] in DELAYS]
                share, table, slew, load = worst(delays)
                verdict = "within" if abs(share) <= LIMIT else "beyond"
                print(f"midpoint: {name} {corner.name} {len(delays)} delays, worst {share:+.2%} ({table} at "
                      f"{slew:.4g} ns, {load:.4g} pF), {verdict} {LIMIT:.0%}")
                share, table, slew, load = worst([item for item in found if item not in delays])
                print(f"midpoint: {name} {corner.name} transitions, worst {share:+.2%} ({table} at "
                      f"{slew:.4g} ns, {load:.4g} pF)")
                status |= abs(worst(delays)[0]) > LIMIT
    except (SpiceError, schematic.SchematicError) as error:
        print(f"midpoint: {error}", file=sys.stderr)
        return 1
    return int(status)


if __name__ == "__main__":
    sys.exit(main())
