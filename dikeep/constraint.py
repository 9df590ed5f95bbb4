import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dikeep import spice
from dikeep.spice import SpiceError
from dikeep.template import METAL1_TEXT

# one slew for data and clock, so every constraint is a 1 by 1 table
SLEW = 0.1

# the specification's reference load. Below about 10 fF the FVCDK-SS OUT lifts past
# 10% of VDD at every CLK rise after an input was high in precharge, whatever the
# data timing, because FOOT shares its charge with OUT through MISO and MON.
LOAD = 0.02

# OUT works while it stays within 10% of VDD of its rail and is disturbed beyond that.
# A value is stated to 4 digits and checked again 30% short of it, and A0 stands for
# an equal group when its farthest input lies within 1% of it.
LIMIT = 0.1
DIGITS = 4
SHORT = 0.3
SPREAD = 0.01
STEPS = 12
SPAN = (-1.0, 1.0)

# times in ns. A run opens in an evaluation of 0 with every input low, and the clock
# phases last 2 ns. Before a rising edge the data input rises soon after CLK falls,
# and FOOT charges through it for the rest of the precharge, so a longer phase would
# make the measured setup less strict. OUT must reach a new rail within one phase of
# the edge, and a glitch has peaked well within SETTLE of the last event.
OPEN = 0.3
LAUNCH = 0.3
PHASE = 2.0
SETTLE = 1.5
STEP = 0.005
LONGEST_STEP = 0.05
RAMP = SLEW / 0.6

# searches of each model, as (timing type, data edge, OUT held before the edge).
# The latch holds either level through precharge, and a held 1 that must fall at
# CLK rise is the stricter case of its setup_rising. A rising input after CLK falls
# is checked on the domino gates and searched only where it disturbs OUT. A falling
# input after CLK rises is outside the phase rule unless it meets setup_rising,
# which keeps OUT at 0 by its own measurement, so no hold_rising is stated.
SEARCHED = {
    "domino": [("setup_rising", "fall", 0)],
    "latch": [("setup_falling", "rise", 0), ("hold_falling", "rise", 0),
              ("setup_rising", "fall", 0), ("setup_rising", "fall", 1)],
}
DOMINO_HOLD = ("hold_falling", "rise", 0)


class ConstraintError(SpiceError):
    pass


@dataclass(frozen=True)
class Verdict:
    works: bool
    disturbed: bool
    levels: tuple

    @property
    def passed(self):
        return self.works and self.disturbed


# cell and layout

def data_inputs(cell):
    if cell.model.get("type") not in SEARCHED:
        raise ConstraintError(f"{cell.name}: no domino or latch model")
    names = []
    for name in re.findall(r"[A-Za-z_]\w*", cell.model["logic"]):
        if name not in names:
            names.append(name)
    return names


# the logic with every other input low, which the schematic reader has limited to names, |, &, ! and parentheses
def steered(cell, pin, value):
    logic = cell.model["logic"].replace("|", " or ").replace("&", " and ").replace("!", " not ")
    values = {name: bool(value) if name == pin else False for name in data_inputs(cell)}
    return int(bool(eval(logic, {"__builtins__": {}}, values)))


def output(cell):
    outputs = [pin for pin, direction in cell.pins.items() if direction == "output"]
    if len(outputs) != 1:
        raise ConstraintError(f"{cell.name}: {len(outputs)} output pins, a constraint needs one")
    return outputs[0]


def symmetric(cell, inputs):
    def signature(pin):
        return sorted((device.kind, device.width, device.length, device.bulk, tuple(sorted((device.drain, device.source))))
                      for device in cell.devices if device.gate == pin)

    if any(pin in (device.drain, device.source) for pin in inputs for device in cell.devices):
        return False
    first = signature(inputs[0])
    return bool(first) and all(signature(pin) == first for pin in inputs[1:])


def pin_labels(layout):
    path = Path(layout)
    if not path.is_file():
        raise ConstraintError(f"{path}: no layout to find the input pins in")
    drawn = db.Layout()
    drawn.read(str(path))
    layer = drawn.find_layer(*METAL1_TEXT)
    labels = {}
    if layer is not None:
        for shape in drawn.top_cell().shapes(layer).each():
            if shape.is_text():
                labels[shape.text_string] = shape.dtext.position()
    return labels


def farthest(layout, pin, inputs):
    labels = pin_labels(layout)
    missing = [name for name in inputs if name not in labels]
    if missing:
        raise ConstraintError(f"{layout}: no label for {', '.join(missing)}")
    return max((name for name in inputs if name != pin), key=lambda name: labels[pin].distance(labels[name]))


def subckt_ports(netlist, name):
    return spice.subckt_ports(netlist, name, ConstraintError)


# decks

def ramp(time, start, end):
    return [(time - RAMP / 2, start), (time + RAMP / 2, end)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


# one cell with its data input on a wave, the other inputs low, and a load in pF on OUT
def circuit(title, cell, netlist, corner, pin, clock, wave, load):
    ports = subckt_ports(netlist, cell.name)
    nets = {cell.model["clock"]: "clk", pin: "data", output(cell): "out", "VDD": "vdd", "VSS": "0"}
    nets.update({name: "0" for name in data_inputs(cell) if name != pin})
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise ConstraintError(f"{netlist}: port {', '.join(unknown)} of {cell.name} is neither a pin nor a supply")

    # every run opens with CLK high, where the keeper loop can defeat the first operating
    # point. The error control is tightened in place of a small fixed step, which finds a
    # glitch peak as a 1 ps step does in half the time of a 5 ps one.
    return [
        f"* {title}", spice.header(corner), ".option reltol=1e-4 trtol=1",
        f".include {Path(netlist).resolve()}",
        "Vdd vdd 0 {vdd}", f"Vclk clk 0 {pwl(clock)}", f"Vdata data 0 {pwl(wave)}",
        f"Xcell {' '.join(nets[port] for port in ports)} {cell.name}",
        f"Cload out 0 {load:.6g}p",
        f".nodeset v(out)={steered(cell, pin, wave[0][1] > 0) * corner.vdd:g}"]


# OUT probed from start to stop. The run goes a little past the probe, because a find
# at the very end can fail.
def bench(title, cell, netlist, corner, pin, clock, wave, probe, start, stop, load=LOAD):
    if probe == "end":
        measure = f"meas tran level find v(out) at={stop:.6g}n"
    else:
        measure = f"meas tran level {probe} v(out) from={max(start, 0.0):.6g}n to={stop:.6g}n"
    return "\n".join([
        *circuit(title, cell, netlist, corner, pin, clock, wave, load),
        ".control", f"tran {STEP}n {stop + 2 * STEP:.6g}n 0 {LONGEST_STEP}n", measure, "echo out = $&level",
        ".endc", ".end", ""])


def holds(level, rail, vdd):
    return abs(level - rail) <= LIMIT * vdd


# the rail that OUT must keep or reach in a trial
def rail(kind, vdd):
    return vdd if kind[0] == "setup_falling" else 0.0


# search

# clock, data, probe, probe start and end of run of one trial time, on a 1 V scale
def trial(kind, time):
    timing, _, held = kind
    if timing == "setup_rising":
        edge = OPEN + PHASE
        clock = [(0, 1), *ramp(OPEN, 1, 0), *ramp(edge, 0, 1)]
        if held:
            return clock, [(0, 1), *ramp(edge - time, 1, 0)], "end", 0.0, edge + PHASE
        data = [(0, 0), *ramp(OPEN + LAUNCH, 0, 1), *ramp(edge - time, 1, 0)]
        return clock, data, "max", edge - RAMP, edge + max(0.0, -time) + SETTLE

    # the evaluation before a falling edge opens from its operating point
    if timing == "hold_falling":
        edge = OPEN + max(0.0, -time)
        data = [(0, 0), *ramp(edge + time, 0, 1)]
        return [(0, 1), *ramp(edge, 1, 0)], data, "max", edge + min(0.0, time) - RAMP, edge + max(0.0, time) + SETTLE
    if timing == "setup_falling":
        edge = OPEN + max(0.0, time)
        return [(0, 1), *ramp(edge, 1, 0)], [(0, 0), *ramp(edge - time, 0, 1)], "end", 0.0, edge + PHASE
    raise ConstraintError(f"no search for {timing}")


def works(cell, netlist, corner, kind, pin, time, folder, load=LOAD):
    clock, data, probe, start, stop = trial(kind, time)
    title = (f"{cell.name} {kind[0]} {kind[1]} {pin} {time:.6g} ns from CLK, OUT held at {kind[2]}, "
             f"at {corner.name}, {load:g} pF")
    vdd = corner.vdd
    deck = bench(title, cell, netlist, corner, pin, [(when, level * vdd) for when, level in clock],
                 [(when, level * vdd) for when, level in data], probe, start, stop, load)
    return holds(spice.run(deck, folder, ["out"])["out"], rail(kind, vdd), vdd)


# least time that works, where attempt(time) is False below it and True above
def bisect(attempt, span=SPAN, steps=STEPS):
    low, high = span
    for _ in range(steps):
        middle = (low + high) / 2
        if attempt(middle):
            high = middle
        else:
            low = middle

    # an end that was never tried means that the boundary lies outside the span
    if high == span[1] or low == span[0]:
        raise ConstraintError(f"OUT does not change from disturbed to working between {span[0]} and {span[1]} ns")
    return high


# every search in one ngspice process

# the clock and data corners and the probe window of a trial, flattened in ns and on a
# 1 V scale, as values at 0 ns with their rates before and after 0 ns
def motion(kind):
    def laid_out(time):
        clock, data, probe, start, stop = trial(kind, time)
        numbers = [number for point in [*clock, *data] for number in point]
        return (probe, len(clock), len(data)), [*numbers, max(start, 0.0), stop]

    shape, base = laid_out(0.0)
    before = [value - moved for value, moved in zip(base, laid_out(-1.0)[1])]
    after = [moved - value for value, moved in zip(base, laid_out(1.0)[1])]

    # a kink anywhere but 0 ns is refused, because the deck moves each corner along one
    # line on either side of 0 ns
    for time in [end * fraction for end in SPAN for fraction in (0.25, 0.5, 0.75, 1.0)]:
        moved_shape, moved = laid_out(time)
        rates = before if time < 0 else after
        if moved_shape != shape or any(abs(value + rate * time - point) > 1e-9
                                       for value, rate, point in zip(base, rates, moved)):
            raise ConstraintError(f"the {kind[0]} trial at {time:g} ns does not follow its rates from 0 ns")
    return shape, base, before, after


# the bisection as a loop that alters both sources between tran runs. Each step prints its
# probed level as levelN and the deck ends on the bracket as low and high.
def search_deck(title, cell, netlist, corner, kind, pin, load=LOAD):
    vdd = corner.vdd
    (probe, clock_length, data_length), base, before, after = motion(kind)
    clock, data, *_ = trial(kind, 0.0)
    lines = circuit(title, cell, netlist, corner, pin, [(when, level * vdd) for when, level in clock],
                    [(when, level * vdd) for when, level in data], load)

    # pwl times in s and levels in V, then the probe window in s. Each number is bracketed,
    # because compose reads "0 -1e-09" as one difference.
    scale = [1e-9, vdd] * (clock_length + data_length) + [1e-9, 1e-9]
    parts = {"clock": slice(0, 2 * clock_length), "data": slice(2 * clock_length, -2), "window": slice(-2, None)}
    vectors = []
    for name, part in parts.items():
        for suffix, values in (("zero", base), ("before", before), ("after", after)):
            scaled = " ".join(f"({value * factor!r})" for value, factor in zip(values[part], scale[part]))
            vectors.append(f"compose {name}_{suffix} values {scaled}")
        vectors.append(f"let {name} = {name}_zero")

    if probe == "end":
        measure = "meas tran probe$&step find v(out) at=$&stop"
    else:
        measure = f"meas tran probe$&step {probe} v(out) from=$&begin to=$&stop"

    # every loop vector is made before the first tran, because a let of a new name after it
    # lands in that run's plot and is not seen by the next run. A find prints its own
    # name = value line, and each step measures into a name of its own to keep those
    # lines apart. Ten digits are printed, so the levels read back are the ones judged.
    return "\n".join([
        *lines, ".control", "set numdgt=10",
        f"let low = {SPAN[0]!r}", f"let high = {SPAN[1]!r}", "let step = 0",
        *[f"let {name} = 0" for name in ("middle", "early", "late", "begin", "stop", "finish", "level")],
        *vectors,
        f"while step lt {STEPS}",
        "  let middle = (low + high) / 2",
        "  let early = middle * (middle lt 0)",
        "  let late = middle - early",
        *[f"  let {name} = {name}_zero + early * {name}_before + late * {name}_after" for name in parts],
        "  alter @vclk[pwl] = clock",
        "  alter @vdata[pwl] = data",
        "  let begin = window[0]",
        "  let stop = window[1]",
        f"  let finish = stop + {2 * STEP * 1e-9!r}",
        f"  tran {STEP}n $&finish 0 {LONGEST_STEP}n",
        f"  {measure}",
        "  let level = probe$&step",
        "  let level$&step = level",
        "  print level$&step",
        f"  if abs(level - {rail(kind, vdd)!r}) le {LIMIT * vdd!r}",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  let step = step + 1",
        "end",
        "print low high", ".endc", ".end", ""])


# least time that works, from one ngspice process. The printed levels are judged and
# bisected again here, so a lost, garbled or misjudged step fails.
def search(cell, netlist, corner, kind, pin, folder, load=LOAD):
    title = (f"{cell.name} {kind[0]} {kind[1]} {pin} bisected from {SPAN[0]:g} to {SPAN[1]:g} ns from CLK, "
             f"OUT held at {kind[2]}, at {corner.name}, {load:g} pF")
    deck = search_deck(title, cell, netlist, corner, kind, pin, load)
    names = [f"level{step}" for step in range(STEPS)]
    figures = spice.run(deck, folder, [*names, "low", "high"])

    levels = iter([figures[name] for name in names])
    found = bisect(lambda time: holds(next(levels), rail(kind, corner.vdd), corner.vdd))
    width = (SPAN[1] - SPAN[0]) / 2 ** STEPS
    if abs(figures["high"] - found) > 1e-9 or abs(figures["low"] - (found - width)) > 1e-9:
        raise ConstraintError(f"{folder}: ngspice ended on {figures['low']:.6g} to {figures['high']:.6g} ns, "
                              f"but its levels bisect to {found - width:.6g} to {found:.6g} ns")
    return found


# rounded up, towards the working side of every search
def significant(value, digits=DIGITS):
    if value == 0:
        return 0.0
    scale = 10 ** (digits - 1 - math.floor(math.log10(abs(value))))
    return float(f"{math.ceil(value * scale - 1e-6) / scale:.{digits}g}")


def shortened(value):
    return float(f"{value - SHORT * abs(value):.{DIGITS}g}")


def spread(values):
    return max(values) - min(values) > SPREAD * max(abs(value) for value in values)


def worst(values):
    return max(values)


def searched(cell, netlist, corner, folder, requests, load=LOAD):
    def one(request):
        kind, pin = request
        where = Path(folder) / f"{kind[0]}_{kind[1]}_held{kind[2]}_{pin}"
        try:
            found = search(cell, netlist, corner, kind, pin, where, load)
        except ConstraintError as error:
            raise ConstraintError(f"{cell.name} {kind[0]} {kind[1]} held {kind[2]} of {pin} at {corner.name}: {error}") from None
        return significant(found)

    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        return dict(zip(requests, pool.map(one, requests)))


# With several loads each kind is searched on its probes at every load, and only the
# load that makes it strictest is searched on the other inputs and stated.
def measure(cell, netlist, corner, folder, layout=None, load=LOAD, loads=None):
    if isinstance(corner, str):
        corner = spice.corner(corner)
    loads = list(dict.fromkeys(loads or [load]))
    inputs = data_inputs(cell)
    kinds = list(SEARCHED[cell.model["type"]])

    # A0 and the farthest input stand for an equal group at every corner, and the
    # worse of the two is stated for each input so that the value holds on every pin
    equal = len(inputs) > 1 and symmetric(cell, inputs)
    if equal:
        layout = layout or Path(netlist).resolve().parent.parent / "gds" / f"{cell.name}.gds"  # build/gds beside build/extracted
        probes = [inputs[0], farthest(layout, inputs[0], inputs)]
    else:
        probes = inputs

    def place(index):
        return Path(folder) / f"load{index}" if len(loads) > 1 else Path(folder)

    if cell.model["type"] == "domino":
        checks = [works(cell, netlist, corner, DOMINO_HOLD, pin, 0.0, place(index) / f"hold_check_{pin}", at)
                  for index, at in enumerate(loads) for pin in probes]
        if not all(checks):
            kinds.append(DOMINO_HOLD)

    probed = [searched(cell, netlist, corner, place(index), [(kind, pin) for kind in kinds for pin in probes], at)
              for index, at in enumerate(loads)]
    strictest = {kind: max(range(len(loads)), key=lambda index: (worst([probed[index][kind, pin] for pin in probes]), -index))
                 for kind in kinds}
    found = {(kind, pin): probed[strictest[kind]][kind, pin] for kind in kinds for pin in probes}
    wide = [kind for kind in kinds if equal and spread([found[kind, pin] for pin in probes])]
    rest = [pin for pin in inputs if pin not in probes]
    for index, at in enumerate(loads):
        requests = [(kind, pin) for kind in wide if strictest[kind] == index for pin in rest]
        found.update(searched(cell, netlist, corner, place(index), requests, at))

    def value(kind, pin):
        return worst([found[kind, probe] for probe in probes]) if equal and kind not in wide else found[kind, pin]

    constraints = []
    for timing, edge in dict.fromkeys(kind[:2] for kind in kinds):
        for pin in inputs:
            group = [kind for kind in kinds if kind[:2] == (timing, edge)]
            stated = worst([value(kind, pin) for kind in group])
            chosen = next(kind for kind in group if value(kind, pin) == stated)
            constraints.append({"pin": pin, "related": cell.model["clock"], "type": timing, "edge": edge,
                                "value": stated, "slew": SLEW, "load": loads[strictest[chosen]],
                                "disturbed": shortened(stated)})
    return constraints


# second simulation

# data level as the run opens, OUT before the data moves and OUT after the edge
def expected(cell, pin, clock_edge, old, seen):
    levels = {value: steered(cell, pin, value) for value in (0, 1)}
    if levels[0] == levels[1]:
        raise ConstraintError(f"{cell.name}: {pin} does not steer OUT with the other inputs low")
    after = levels[seen] if clock_edge == "rising" or cell.model["type"] == "latch" else 0
    if clock_edge == "falling":
        return old, levels[old], after

    # a latch holds the other rail through the precharge, where a late input does most harm
    before = 1 - after if cell.model["type"] == "latch" else 0
    return next(value for value in (0, 1) if levels[value] == before), before, after


# the load at which the constraint was measured, unless another is given
def verify(cell, netlist, corner, constraint, folder, load=None):
    if isinstance(corner, str):
        corner = spice.corner(corner)
    if load is None:
        load = constraint.get("load", LOAD)
    kind = constraint["type"]
    check, _, clock_edge = kind.partition("_")
    if check not in ("setup", "hold") or clock_edge not in ("rising", "falling"):
        raise ConstraintError(f"constraint type {kind} is not a setup or hold on a clock edge")
    if constraint["edge"] not in ("rise", "fall"):
        raise ConstraintError(f"constraint edge {constraint['edge']} is neither rise nor fall")
    if constraint["related"] != cell.model.get("clock"):
        raise ConstraintError(f"{cell.name}: constraint related to {constraint['related']}, not the clock")
    pin, vdd = constraint["pin"], corner.vdd
    if pin not in data_inputs(cell):
        raise ConstraintError(f"{cell.name}: {pin} is not a data input")

    # data moves before the edge for a setup and after it for a hold
    value = float(constraint["value"])
    short = value - SHORT * abs(value)
    offsets = [-value, -short] if check == "setup" else [value, short]
    old, new = (0, 1) if constraint["edge"] == "rise" else (1, 0)
    opening, before, after = expected(cell, pin, clock_edge, old, new if check == "setup" else old)

    early = max(0.0, -min(offsets))
    if clock_edge == "rising":
        edge = OPEN + max(PHASE, LAUNCH + early + 2 * RAMP)
        clock = [(0, vdd), *ramp(OPEN, vdd, 0), *ramp(edge, 0, vdd)]
        start = [(0, opening * vdd), *ramp(OPEN + LAUNCH, opening * vdd, old * vdd)]
    else:
        edge = OPEN + early
        clock = [(0, vdd), *ramp(edge, vdd, 0)]
        start = [(0, old * vdd)]

    # OUT keeps its level through the run, or reaches the new one within a phase
    stop = edge + max(0.0, max(offsets)) + SETTLE
    if before == after:
        probe = "max" if after == 0 else "min"
        begin = edge + min(0.0, min(offsets)) - RAMP
    else:
        probe, begin, stop = "end", 0.0, max(stop, edge + PHASE)

    jobs = []
    for label, offset in zip(("stated", "short"), offsets):
        wave = [*start, *ramp(edge + offset, old * vdd, new * vdd)]
        title = (f"{cell.name} {kind} {constraint['edge']} {pin} {offset:.6g} ns from CLK at {corner.name}, "
                 f"{load:g} pF, second simulation")
        deck = bench(title, cell, netlist, corner, pin, clock, wave, probe, begin, stop, load)
        jobs.append((deck, Path(folder) / label, ["out"]))
    levels = [figures["out"] for figures in spice.run_all(jobs)]
    return Verdict(works=holds(levels[0], after * vdd, vdd), disturbed=not holds(levels[1], after * vdd, vdd),
                   levels=tuple(level / vdd for level in levels))
