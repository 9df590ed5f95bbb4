import argparse
import sys
import time
import traceback
from pathlib import Path

from dikeep import draw, geometry, lef, place, route, schematic
from dikeep.template import HV

FAILURES = (schematic.SchematicError, place.PlacementError, geometry.GeometryError, route.RoutingError, draw.DrawError, lef.LefError)


# a schematic without a recipe, or a recipe without a schematic, is listed so that it fails
def library(folder="cells"):
    return sorted({path.stem for pattern in ("*.sp", "*.toml") for path in Path(folder).glob(pattern)})


def generate(name, folder="cells", template=HV, placement_work=None, routing_work=None):
    cell = schematic.load(name, folder)
    dynamic = []
    if cell.kind == "fill":
        canvas, width = draw.filler(name, cell.width_sites, template)
    elif cell.kind == "tap":
        canvas, width = draw.tap(name, cell.width_sites, template)
    else:
        columns = place.place(cell, template, placement_work)
        plan = geometry.build(cell, columns, template)
        work = routing_work if routing_work is not None else cell.work.get("routing", route.WORK)
        routed = route.route(plan, template, work, cell.work.get("rounds", route.ROUNDS), cell.work.get("pool", route.POOL))
        canvas, width = draw.logic(plan, routed, template)
        metal = draw.metal1_shapes(plan, routed, template)
        dynamic = [shape for net in plan.dynamic for shape in metal.get(net, [])]
    draw.check_areas(canvas, template)
    text = lef.macro(canvas, width, cell.kind, cell.pins, template, dynamic)
    canvas.finish()
    return canvas, text


def write(name, out="build", folder="cells", **limits):
    canvas, text = generate(name, folder, **limits)
    gds = Path(out) / "gds" / f"{name}.gds"
    abstract = Path(out) / "lef" / f"{name}.lef"
    gds.parent.mkdir(parents=True, exist_ok=True)
    abstract.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(gds)
    abstract.write_text(text)
    return gds, abstract


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dikeep.build")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default="build")
    parser.add_argument("--folder", default="cells")
    args = parser.parse_args(argv)
    names = args.cells or library(args.folder)
    if not names:
        print("build: no cells", file=sys.stderr)
        return 1
    site = Path(args.out) / "lef" / f"{HV.site}.lef"
    site.parent.mkdir(parents=True, exist_ok=True)
    site.write_text(lef.site())
    failed = 0
    for name in names:
        start = time.process_time()
        for stale in (Path(args.out) / "gds" / f"{name}.gds", Path(args.out) / "lef" / f"{name}.lef"):
            stale.unlink(missing_ok=True)
        try:
            write(name, args.out, args.folder)
        except Exception as error:
            # a crash is a generator bug, so its trace is printed, and the other cells still build
            if not isinstance(error, FAILURES):
                traceback.print_exc()
                error = f"{type(error).__name__}: {error}"
            print(f"build: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"build: {name} ({time.process_time() - start:.1f} s CPU)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
