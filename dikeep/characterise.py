import argparse
import json
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from dikeep import constraint, schematic, spice
from dikeep.spice import SpiceError

# input slews in ns (20% to 80%), from a fast clock edge to the slowest output edge of
# the library (latch OUT fall, 1.6 ns at ss and 64 fF). 1.2 ns is added because the
# latch clock to OUT fall delay at small loads peaks near 0.7 ns of slew and drops
# beyond it, which left 8.9% between 0.6 and 1.8 ns at ff. The top slew is the
# library's max_transition.
SLEWS = (0.05, 0.2, 0.6, 1.2, 1.8)

# loads in pF, from one input pin (about 2 fF) to more than 20 of them. Each output
# adds its own drive limit (max_capacitance) as the last point.
LOADS = (0.002, 0.008, 0.024, 0.064)

# the latch's clock fall bends over the whole slew index into small loads, where the
# domino grid left it up to 2.8% slow at the midpoints
LATCH_SLEWS = (0.05, 0.2, 0.4, 0.6, 0.9, 1.2, 1.5, 1.8)

# static cells bend most at fast edges into small loads, where the domino grid left
# dikeep_inv_2 4.8% optimistic between points
STATIC_SLEWS = (0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.9, 1.2, 1.5, 1.8)
STATIC_LOADS = (0.002, 0.004, 0.008, 0.016, 0.032, 0.064)

# grid point (slew, load) of the side-state search and the symmetry study
PROBE = (0.2, 0.024)

# times in ns. SETTLE follows the measured edge and RECHARGE the latch clock's return,
# and a run stops TAIL after the last copy ends. The OUT fall of OR16 FVCDK-SS into
# 64 fF at ss was still 3.1% of VDD above VSS 3.5 ns after the edge, hence 5 ns.
# Loads past the grid's 64 fF settle for LONG_SETTLE, since their edges take up to
# the 1.8 ns limit.
LEAD = 0.3
SIDE_SLEW = 0.1
GAP = 0.5
SETTLE = 5.0
LONG_SETTLE = 9.0
PROBE_SETTLE = 2.5
RECHARGE = 1.5
WINDOW = 1.0
TAIL = 0.1


@dataclass(frozen=True)
class Stepping:
    step: str
    longest: str = None
    options: str = ""

    def tran(self, stop):
        return f"tran {self.step} {stop:.6g}n" + (f" 0 {self.longest}" if self.longest else "")


# Domino and latch runs take a long maximum step with tight error control, which kept
# every figure within 0.6% of a fixed 10 ps step at a third of the time. Static cells
# switch in 30 ps at small loads, where a long step put dikeep_inv_1's energy 24% off,
# so they keep a short maximum step and a tenfold tighter tolerance. At the default
# vntol the tighter reltol leaves the DC point of a deck of many held latches
# unsolved after 2000 iterations, and ngspice's fallback drops the .ic of OUT.
DOMINO_STEPPING = Stepping("10p", "200p", ".option reltol=1e-4 trtol=1 vntol=1e-4")
STATIC_STEPPING = Stepping("2p", "20p", ".option reltol=1e-5 trtol=1")

# past the grid's 64 fF a static output switches in over 100 ps, and its decks hold
# no faster copy, so they take the domino step with the static tolerance
SLOW_STATIC_STEPPING = Stepping("10p", "200p", ".option reltol=1e-5 trtol=1")
STATIC_CAPACITANCE_STEPPING = Stepping("50p")

# limits on every arc run, as shares of VDD
DISTURBANCE = 0.1
SETTLED = 0.02

# an input within this share of A0 in delay and slew reuses the A0 tables
SYMMETRY = 0.01

DIGITS = 4


class CharacteriseError(SpiceError):
    pass


def significant(value, digits=DIGITS):
    return float(f"{value:.{digits}g}")


def ramp(slew):
    return slew / 0.6


# cells

@dataclass
class Target:
    cell: schematic.Cell
    netlist: Path
    ports: list

    @property
    def name(self):
        return self.cell.name

    @property
    def kind(self):
        return self.cell.model["type"]

    @property
    def clock(self):
        return self.cell.model.get("clock")

    @property
    def static(self):
        return self.kind == "static"

    @property
    def inverting(self):
        return self.cell.model["logic"].lstrip().startswith("!")

    @property
    def output(self):
        return next(pin for pin, direction in self.cell.pins.items() if direction == "output")

    @property
    def inputs(self):
        pins = [port for port in self.ports if self.cell.pins.get(port) == "input"]
        if self.static:
            return pins
        return [self.clock] + [pin for pin in pins if pin != self.clock]

    @property
    def data(self):
        return self.inputs if self.static else self.inputs[1:]

    @property
    def slews(self):
        return {"static": STATIC_SLEWS, "latch": LATCH_SLEWS}.get(self.kind, SLEWS)

    @property
    def stepping(self):
        return STATIC_STEPPING if self.static else DOMINO_STEPPING


def subckt_ports(netlist, name):
    return spice.subckt_ports(netlist, name, CharacteriseError)


def target(cell, netlist):
    if cell.model.get("type") not in schematic.MODEL_TYPES:
        raise CharacteriseError(f"{cell.name}: no domino, latch or static model")
    if cell.model["type"] == "static" and len([pin for pin in cell.pins.values() if pin == "input"]) > 1:
        raise CharacteriseError(f"{cell.name}: a static cell of more than one input is not characterised yet")
    outputs = [pin for pin, direction in cell.pins.items() if direction == "output"]
    if len(outputs) != 1:
        raise CharacteriseError(f"{cell.name}: {len(outputs)} output pins, the characteriser needs one")
    ports = subckt_ports(netlist, cell.name)
    if ports != cell.ports:
        raise CharacteriseError(f"{netlist}: ports {' '.join(ports)} differ from the schematic's {' '.join(cell.ports)}")
    return Target(cell, Path(netlist).resolve(), ports)


# decks

@dataclass
class Copy:
    label: str
    levels: dict
    load: float = LOADS[0]
    held: int = None
    edges: list = field(default_factory=list)
    measures: list = field(default_factory=list)
    names: list = field(default_factory=list)

    def net(self, name):
        return f"{name.lower()}_{self.label}"

    # a find measure prints its own name = value line, so the vector takes a prefix
    def measure(self, key, text):
        self.measures.append(f"meas tran m_{key}{self.label} {text}")
        self.names.append(f"{key}{self.label}")

    def let(self, key, expression):
        self.measures.append(f"let m_{key}{self.label} = {expression}")
        self.names.append(f"{key}{self.label}")


@dataclass
class Job:
    target: Target
    corner: spice.Corner
    name: str
    deck: str
    names: list
    read: object


def pwl(initial, edges, vdd):
    points = [(0.0, initial)]
    for start, length, level in edges:
        points += [(start, points[-1][1]), (start + length, level)]
    return "pwl(" + " ".join(f"{when:.6g}n {level * vdd:.6g}" for when, level in points) + ")"


def deck(title, target, corner, copies, stop=None, stepping=None):
    """one copy of the cell per Copy, each with its own supply, sources and load; without a stop, a DC point"""

    # decks of many copies need up to about 700 Newton steps to their DC point. With the
    # default of 100 ngspice falls back to gmin stepping and logs it as failed.
    stepping = stepping or target.stepping
    lines = [f"* {title}", spice.header(corner), ".option itl1=2000"]
    if stop and stepping.options:
        lines.append(stepping.options)
    lines += [f".include {target.netlist}", "Vhigh high 0 {vdd}"]
    for copy in copies:
        nets = {"VDD": copy.net("vdd"), "VSS": "0", target.output: copy.net("out")}
        lines.append(f"V{copy.net('vdd')} {copy.net('vdd')} 0 {{vdd}}")
        for pin in target.inputs:
            edges = [(start, length, level) for moving, start, length, level in copy.edges if moving == pin]
            if edges:
                nets[pin] = copy.net(pin)
                lines.append(f"V{copy.net(pin)} {copy.net(pin)} 0 {pwl(copy.levels[pin], edges, corner.vdd)}")
            else:
                nets[pin] = "high" if copy.levels[pin] else "0"
        lines.append(f"X{copy.label} {' '.join(nets[port] for port in target.ports)} {target.name}")
        lines.append(f"Cload{copy.label} {copy.net('out')} 0 {copy.load:g}p")
        if copy.held is not None:
            lines.append(f".{'ic' if stop else 'nodeset'} v({copy.net('out')})={copy.held * corner.vdd:g}")
    lines += [".control", stepping.tran(stop + TAIL) if stop else "op"]
    lines += [measure for copy in copies for measure in copy.measures]
    lines += [f'echo "{name} = $&m_{name}"' for copy in copies for name in copy.names]

    # the last line shows that the output was not cut short
    lines += ['echo "done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def build_job(target, corner, name, title, copies, read, stop=None, stepping=None):
    text = deck(f"{target.name} {corner.name} {title}", target, corner, copies, stop, stepping)
    return Job(target, corner, name, text, [figure for copy in copies for figure in copy.names] + ["done"], read)


# arcs

# the latch output starts at the other rail through .ic (held). Inputs in falling drop
# in precharge before the clock edge, and with cycle the clock returns after the edge.
@dataclass(frozen=True)
class Arc:
    related: str
    rises: bool
    high: tuple = ()
    clock_high: bool = False
    held: int = None
    falling: tuple = ()
    cycle: bool = False

    def levels(self, target):
        levels = {pin: int(pin in self.high) for pin in target.data}
        if target.clock:
            levels[target.clock] = int(self.clock_high)
        return levels

    def side(self, target):
        clock = int(self.clock_high)
        if target.static:
            start = int(self.related in self.high)
            return f"{self.related}={start}->{1 - start}"
        if self.related == target.clock:
            words = [f"{target.clock}={clock}->{1 - clock}"]
        else:
            words = [f"{target.clock}={clock}", f"{self.related}=0->1"]
        if self.held is not None:
            words.append(f"{target.output}={self.held} held")
        named = [pin for pin in target.data if pin in self.high and pin != self.related]
        words += [f"{pin}=1->0" if pin in self.falling else f"{pin}=1" for pin in named]
        if len(named) + (self.related != target.clock) < len(target.data):
            words.append("others 0")
        return " ".join(words)


@dataclass(frozen=True)
class Span:
    start: float
    end: float
    load: float


def arc_copy(label, target, corner, arc, slew, load, settle=SETTLE):
    copy = Copy(label, arc.levels(target), load=load, held=arc.held)
    start = LEAD
    if arc.falling:
        copy.edges += [(pin, LEAD, ramp(SIDE_SLEW), 0) for pin in arc.falling]
        start += ramp(SIDE_SLEW) + GAP
    level = 1 - copy.levels[arc.related]
    copy.edges.append((arc.related, start, ramp(slew), level))
    end = start + ramp(slew) + settle

    # the latch clock returns low, so its energy holds the recharge of DYN
    if arc.cycle:
        copy.edges.append((arc.related, end, ramp(slew), 1 - level))
        end += ramp(slew) + RECHARGE

    vdd = corner.vdd
    pin, out, supply = f"v({copy.net(arc.related)})", f"v({copy.net('out')})", f"i(v{copy.net('vdd')})"
    inward, outward = ("rise" if level else "fall"), ("rise" if arc.rises else "fall")
    first, second = (0.2 * vdd, 0.8 * vdd) if arc.rises else (0.8 * vdd, 0.2 * vdd)
    after = f"td={start:.6g}n"
    copy.measure("d", f"trig {pin} val={vdd / 2:g} {inward}=1 {after} targ {out} val={vdd / 2:g} {outward}=1 {after}")
    copy.measure("t", f"trig {out} val={first:g} {outward}=1 {after} targ {out} val={second:g} {outward}=1 {after}")
    copy.measure("q", f"integ {supply} from={start:.6g}n to={end:.6g}n")
    copy.measure("l", f"avg {supply} from=0 to={LEAD:.6g}n")
    copy.measure("b", f"find {out} at={start:.6g}n")
    copy.measure("a", f"find {out} at={end:.6g}n")
    return copy, Span(start, end, load)


def judge(figures, label, arc, corner, span, where, ceiling=SLEWS[-1]):
    """delay, transition and energy of one arc run, refused where a limit is passed"""
    vdd = corner.vdd
    delay, transition = figures[f"d{label}"], figures[f"t{label}"]
    before, after = figures[f"b{label}"], figures[f"a{label}"]
    initial, final = (0.0, vdd) if arc.rises else (vdd, 0.0)
    if abs(before - initial) > DISTURBANCE * vdd:
        raise CharacteriseError(f"{where}: OUT at {before / vdd:.3f} of VDD before the edge, "
                                f"more than {DISTURBANCE} from its rail")
    if abs(after - final) > SETTLED * vdd:
        raise CharacteriseError(f"{where}: OUT at {after / vdd:.3f} of VDD at the end, not settled within {SETTLED}")
    if delay <= 0 or transition <= 0:
        raise CharacteriseError(f"{where}: delay {delay:.4g} s and transition {transition:.4g} s must be positive")
    if ceiling is not None and transition * 1e9 > ceiling:
        raise CharacteriseError(f"{where}: output transition {transition * 1e9:.4g} ns is beyond the "
                                f"largest slew of the grid, {ceiling} ns")

    # supply energy less leakage, and less the load's charge where the supply gives it
    leakage = -figures[f"l{label}"] * vdd * (span.end - span.start) * 1e-9
    energy = -figures[f"q{label}"] * vdd - leakage
    if arc.rises:
        energy -= span.load * 1e-12 * vdd ** 2
    return delay * 1e9, transition * 1e9, energy * 1e12


def settle_for(load):
    return SETTLE if load <= LOADS[-1] else LONG_SETTLE


# a table runs as one deck a slew row, because a deck stops after its slowest input ramp
# and the fast rows would otherwise run as long as the 1.8 ns one
def table_jobs(target, corner, arc, name, loads, slews=None, settle=None, ceiling=SLEWS[-1]):
    slews = slews or target.slews
    edge = "rise" if arc.rises else "fall"
    jobs = []
    for row, slew in enumerate(slews):
        copies, spans = [], {}
        for column, load in enumerate(loads):
            copy, spans[column] = arc_copy(f"{row}_{column}", target, corner, arc, slew, load,
                                           settle or settle_for(load))
            copies.append(copy)

        def read(figures, row=row, spans=spans):
            found = [judge(figures, f"{row}_{column}", arc, corner, spans[column],
                           f"{target.name} {corner.name} {name} at {slews[row]} ns, {loads[column]} pF", ceiling)
                     for column in range(len(loads))]
            return {key: [significant(values[index]) for values in found]
                    for index, key in enumerate((f"cell_{edge}", f"{edge}_transition", f"{edge}_power"))}

        stop = max(span.end for span in spans.values())
        slow = target.static and min(loads) > LOADS[-1]
        jobs.append(build_job(target, corner, f"{name}_{row}", f"{name}, {arc.side(target)}, slew {slew} ns",
                              copies, read, stop, SLOW_STATIC_STEPPING if slow else None))
    return jobs


def gather(results, key, name, rows):
    """the rows of one table, each from its own run, as one table"""
    found = [results.pop(key + (f"{name}_{row}",)) for row in range(rows)]
    return {table: [row[table] for row in found] for table in found[0]}


# drive limit

# max_capacitance is the load at which the slowest output edge over the slew index
# reaches the index's largest slew. The tables of the grid's loads give a first
# estimate, and each round simulates a table column there and moves it along the
# line through the two points nearest the target.
LIMIT_ROUNDS = 6
LIMIT_TOLERANCE = 0.01
LIMIT_SETTLE = 14.0
LIMIT_DIGITS = 3

# A latch's setup_falling grows with its load (7.4 ps per fF at ss), but a Liberty
# constraint has no load axis, and signoff's arcs check wants the cell disturbed 30% short
# of the stated value at its own grid point. A setup measured at 24 fF (619 ps for the
# OR8 at ss) already failed there, so the latch limit is the reference load itself.
LATCH_LIMIT = constraint.LOAD


def base_loads(target):
    if target.static:
        return list(STATIC_LOADS)
    if target.kind == "latch":
        return [load for load in LOADS if load < LATCH_LIMIT] + [LATCH_LIMIT]
    return list(LOADS)


def crossing(points, target):
    """load at which the line through the two points nearest the target transition reaches it"""
    nearest = sorted(dict(points).items(), key=lambda point: abs(point[1] - target))[:2]
    if len(nearest) < 2:
        raise CharacteriseError("a drive limit needs two simulated loads")
    (first, slow), (second, fast) = sorted(nearest)
    if fast <= slow:
        raise CharacteriseError(f"output transition does not grow with load between {first:.4g} and {second:.4g} pF")
    return first + (target - slow) * (second - first) / (fast - slow)


def rounded_down(value, digits=LIMIT_DIGITS):
    scale = 10 ** (digits - 1 - math.floor(math.log10(value)))
    return math.floor(value * scale + 1e-9) / scale


def slowest_edge(columns, load):
    """largest output transition of every arc and slew at one simulated load"""
    return max(value for tables in columns.values() if load in tables for table, rows in tables[load].items()
               if table.endswith("_transition") for value in rows if value is not None)


# the window lies below the target, because a whole column simulated afterwards in
# other decks lands up to about 0.1% away from the round's figure
def accepted(columns, load, target):
    return target * (1 - 2 * LIMIT_TOLERANCE) <= slowest_edge(columns, load) <= target * (1 - LIMIT_TOLERANCE / 2)


def series(columns, picks=None):
    """(load, transition) points of every arc, table and slew row, or of the picked rows"""
    found = {}
    for name, tables in columns.items():
        for load, values in tables.items():
            for table, rows in values.items():
                if table.endswith("_transition"):
                    for row, value in enumerate(rows):
                        if value is not None and (picks is None or row in picks[name]):
                            found.setdefault((name, table, row), []).append((load, value))
    return found


def estimate(columns, target, picks=None):
    return rounded_down(min(crossing(points, target) for points in series(columns, picks).values()))


def slowest_rows(tables, load):
    """the slew row of each arc whose output edge is slowest at a load"""
    picks = {}
    for name, loads in tables.items():
        transitions = next(rows for table, rows in loads[load].items() if table.endswith("_transition"))
        picks[name] = [max(range(len(transitions)), key=lambda row: transitions[row])]
    return picks


# each round simulates only the slowest slew row of every arc at the estimate; the
# fill simulates the whole column at the limit afterwards
def drive_limits(plan, columns, out, failed):
    """max_capacitance of every planned output"""
    goal = SLEWS[-1] * (1 - LIMIT_TOLERANCE)
    limits, guesses, probes, picks = {}, {}, {}, {}
    for key, (found, _, _) in plan.items():
        if key in failed:
            continue
        probes[key] = {name: dict(loads) for name, loads in columns[key].items()}
        top = max(next(iter(columns[key].values())))
        picks[key] = slowest_rows(columns[key], top)
        if found.kind == "latch" and slowest_edge(columns[key], LATCH_LIMIT) <= SLEWS[-1] * (1 - LIMIT_TOLERANCE / 2):
            limits[key] = LATCH_LIMIT
            continue
        try:
            guesses[key] = estimate(columns[key], goal, picks[key])
        except CharacteriseError as error:
            failed.setdefault(key, f"drive limit: {error}")
    for attempt in range(LIMIT_ROUNDS):
        jobs = []
        for key, load in list(guesses.items()):
            if key in failed or key in limits:
                guesses.pop(key)
            elif load <= 0:
                failed.setdefault(key, f"drive limit: estimate {load:.4g} pF is not positive")
                guesses.pop(key)
            elif load not in next(iter(probes[key].values())):
                found, corner, arcs = plan[key]
                jobs.append(column_job(found, corner, arcs, [load], f"limit{attempt}", LIMIT_SETTLE, None, picks[key]))
        results = run_jobs(jobs, out, failed)
        for key, load in list(guesses.items()):
            if key in failed:
                continue
            columns_merge(probes, {key: results.pop(key + (f"limit{attempt}",), {})})
            if accepted(probes[key], load, SLEWS[-1]):
                limits[key] = load
                guesses.pop(key)
                continue
            try:
                guesses[key] = estimate(probes[key], goal, picks[key])
            except CharacteriseError as error:
                failed.setdefault(key, f"drive limit: {error}")
                continue
            if guesses[key] == load:
                failed.setdefault(key, f"drive limit: the estimate stays at {load:.4g} pF")
    for key in guesses:
        if key not in failed and key not in limits:
            failed[key] = f"drive limit not found within {LIMIT_ROUNDS} rounds (last estimate {guesses[key]:.4g} pF)"
    return limits


# table columns run as one deck a slew row, which ends with its slowest ramp and keeps
# the edges of its copies aligned
def simulate_columns(plan, loads, tag, out, failed, settle=None, ceiling=SLEWS[-1]):
    """table columns at the given loads of every planned arc, as columns[key][arc name][load][table]"""
    jobs, index = [], []
    for key, wanted in loads.items():
        found, corner, arcs = plan[key]
        if key in failed or not wanted:
            continue
        for arc, name in arcs:
            jobs += table_jobs(found, corner, arc, f"{name}_{tag}", wanted, settle=settle, ceiling=ceiling)
            index.append((key, name, len(found.slews)))
    results = run_jobs(jobs, out, failed)
    columns = {}
    for key, name, count in index:
        if key in failed:
            continue
        table = gather(results, key, f"{name}_{tag}", count)
        for column, load in enumerate(loads[key]):
            columns.setdefault(key, {}).setdefault(name, {})[load] = {
                kind: [line[column] for line in values] for kind, values in table.items()}
    return columns


def column_job(target, corner, arcs, loads, tag, settle=None, ceiling=SLEWS[-1], picks=None):
    """one deck of the given slew rows (every row by default) of every arc at the given loads"""
    runs = []
    for arc, name in arcs:
        for row, slew in enumerate(target.slews):
            if picks is not None and row not in picks[name]:
                continue
            for column, load in enumerate(loads):
                copy, span = arc_copy(f"{len(runs)}", target, corner, arc, slew, load, settle or settle_for(load))
                runs.append((arc, name, row, load, copy, span))

    def read(figures):
        found = {}
        for arc, name, row, load, copy, span in runs:
            edge = "rise" if arc.rises else "fall"
            values = judge(figures, copy.label, arc, corner, span,
                           f"{target.name} {corner.name} {name} at {target.slews[row]} ns, {load} pF", ceiling)
            tables = found.setdefault(name, {}).setdefault(load, {
                kind: [None] * len(target.slews) for kind in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power")})
            for kind, value in zip((f"cell_{edge}", f"{edge}_transition", f"{edge}_power"), values):
                tables[kind][row] = significant(value)
        return found

    stop = max(span.end for *_, span in runs)
    slow = target.static and min(loads) > LOADS[-1]
    return build_job(target, corner, tag, f"{tag}, {' '.join(f'{load:.4g}' for load in loads)} pF",
                     [copy for *_, copy, _ in runs], read, stop, SLOW_STATIC_STEPPING if slow else None)


def columns_merge(columns, added):
    for key, arcs in added.items():
        for name, loads in arcs.items():
            columns.setdefault(key, {}).setdefault(name, {}).update(loads)


def assembled(columns, axis, where):
    """one arc's tables on the final load axis, refused where an edge passes the largest slew"""
    kinds = columns[axis[0]].keys()
    tables = {kind: [list(line) for line in zip(*(columns[load][kind] for load in axis))] for kind in kinds}
    for kind, table in tables.items():
        if kind.endswith("_transition") and max(max(line) for line in table) > SLEWS[-1]:
            raise CharacteriseError(f"{where}: {kind} reaches {max(max(line) for line in table):.4g} ns, "
                                    f"beyond the largest slew of the grid, {SLEWS[-1]} ns")
    return tables


# the span from the grid's largest load to the limit is halved until no step is more
# than doubling, since one step of 64 fF to several hundred left 8.6% between points
def load_axis(base, limit):
    """the grid's loads below the limit, doubled on towards it, then the limit"""
    loads = [load for load in base if load < limit * (1 - LIMIT_TOLERANCE)]
    if not loads:
        raise CharacteriseError(f"drive limit {limit:.4g} pF lies below the grid's smallest load {base[0]:.4g} pF")
    while loads[-1] * 2 < limit * 0.75:
        loads.append(significant(loads[-1] * 2, LIMIT_DIGITS))
    return loads + [limit]


# side states

# every input high is a legal state before a domino clock fall and the slowest by about
# 4%, although signoff's own search stops at all inputs but one high.
def candidates(data, edge):
    """each input high alone, and for a fall also each input low with the rest high, and all high"""
    found = [(pin,) for pin in data]
    if edge == "fall" and len(data) > 2:
        found += [tuple(other for other in data if other != pin) for pin in data]
        found.append(tuple(data))
    return found


def slowest(states, delays):
    return states[max(range(len(states)), key=lambda index: delays[index])]


def clock_arc(target, edge, high):
    if target.kind == "domino":
        return Arc(target.clock, edge == "rise", high, clock_high=edge == "fall")
    if edge == "rise":
        return Arc(target.clock, True, high, held=0, cycle=True)
    return Arc(target.clock, False, high, held=1, falling=high)


def data_arc(pin):
    return Arc(pin, True, clock_high=True)


# a static cell's input rises from 0 and falls from 1
def static_arc(target, pin, edge):
    if edge == "rise":
        return Arc(pin, not target.inverting)
    return Arc(pin, target.inverting, high=(pin,))


def probe_job(target, corner, name, arcs, pick):
    """every arc once at the probe point, with pick(delays and transitions) as the result"""
    slew, load = PROBE
    runs = [(arc,) + arc_copy(f"p{index}", target, corner, arc, slew, load, PROBE_SETTLE) for index, arc in enumerate(arcs)]

    def read(figures):
        where = f"{target.name} {corner.name} {name}"
        return pick([judge(figures, copy.label, arc, corner, span, f"{where}, {arc.side(target)}")[:2]
                     for arc, copy, span in runs])

    stop = max(span.end for _, _, span in runs)
    return build_job(target, corner, name, f"{name} at {slew} ns, {load} pF", [copy for _, copy, _ in runs], read, stop)


def search_job(target, corner, edge):
    states = candidates(target.data, edge)
    arcs = [clock_arc(target, edge, state) for state in states]
    return probe_job(target, corner, f"search_{edge}", arcs, lambda found: slowest(states, [delay for delay, _ in found]))


def deviations(values):
    """share by which each input's delay or transition differs from the first input's"""
    delay, transition = values[0]
    return [max(abs(value[0] - delay) / delay, abs(value[1] - transition) / transition) for value in values]


def symmetric(spread):
    return max(spread) <= SYMMETRY


def symmetry_job(target, corner):
    arcs = [data_arc(pin) for pin in target.data]
    return probe_job(target, corner, "symmetry", arcs, lambda found: (found, deviations(found)))


# capacitance and leakage

def capacitance_job(target, corner):
    copies = []
    for index, pin in enumerate(target.inputs):
        copy = Copy(f"c{index}", {name: 0 for name in target.inputs}, held=0 if target.kind == "latch" else None)
        times = [LEAD + step * WINDOW for step in range(5)]
        if target.static:
            moves = [(pin, 1), (pin, 0), (pin, 0), (pin, 1), (pin, 0)]
        else:
            other = target.data[0] if pin == target.clock else target.clock
            moves = [(pin, 1), (pin, 0), (other, 1), (pin, 1), (pin, 0)]
        for moment, (moving, level) in zip(times, moves):
            copy.edges.append((moving, moment, ramp(SIDE_SLEW), level))
        for step, moment in enumerate(times[:2] + times[3:]):
            copy.measure(f"q{step}_", f"integ i(v{copy.net(pin)}) from={moment:.6g}n to={moment + WINDOW:.6g}n")
        copies.append(copy)

    # charge over swing with CLK low and with CLK high (data high for the CLK pin), both edges;
    # a static cell's input swings twice in the same state
    def read(figures):
        return {pin: significant(sum(abs(figures[name]) for name in copy.names) / len(copy.names) / corner.vdd * 1e12)
                for pin, copy in zip(target.inputs, copies)}

    return build_job(target, corner, "capacitance", "input capacitance", copies, read, LEAD + 5 * WINDOW,
                     STATIC_CAPACITANCE_STEPPING if target.static else None)


def leakage_states(target):
    if target.static:
        return [(None, ())] + [(None, (pin,)) for pin in target.data]
    return [(0, ()), (1, ()), (1, (target.data[0],))]


def when(target, clock, high):
    levels = [(target.clock, clock)] if target.clock else []
    levels += [(pin, pin in high) for pin in target.data]
    return " & ".join(("" if level else "!") + pin for pin, level in levels)


def leakage_job(target, corner):
    copies = []
    for index, (clock, high) in enumerate(leakage_states(target)):
        levels = {pin: int(pin in high) for pin in target.data}
        if target.clock:
            levels[target.clock] = clock
        copy = Copy(f"k{index}", levels, held=0 if target.kind == "latch" and not clock else None)
        copy.let("i", f"i(v{copy.net('vdd')})")
        copies.append(copy)

    def read(figures):
        return [{"when": when(target, clock, high), "value": significant(-figures[copy.names[0]] * corner.vdd * 1e9)}
                for copy, (clock, high) in zip(copies, leakage_states(target))]

    return build_job(target, corner, "leakage", "leakage", copies, read)


# runs

def run_jobs(jobs, out, failed):
    """runs every job at once; a failed job marks its cell and corner failed"""
    jobs = [job for job in jobs if (job.target.name, job.corner.name) not in failed]
    folders = [Path(out) / "runs" / job.corner.name / job.target.name / job.name for job in jobs]
    outcomes = spice.run_all([(job.deck, folder, job.names) for job, folder in zip(jobs, folders)], keep_going=True)
    results = {}
    for job, outcome in zip(jobs, outcomes):
        key = (job.target.name, job.corner.name)
        try:
            if isinstance(outcome, SpiceError):
                raise outcome
            results[key + (job.name,)] = job.read(outcome)
        except SpiceError as error:
            failed.setdefault(key, str(error))
    return results


def report_symmetry(target, values, spread, log):
    print(f"symmetry of {target.name} at tt, {PROBE[0]} ns and {PROBE[1]} pF:", file=log)
    for pin, (delay, transition), share in zip(target.data, values, spread):
        print(f"  {pin:4} delay {delay:.4g} ns  transition {transition:.4g} ns  from {target.data[0]} {share:.2%}", file=log)
    choice = f"{target.data[0]} tables for every input" if symmetric(spread) else "tables for each input"
    print(f"  {choice}", file=log)


def static_arcs(target, results, key):
    arcs = []
    for pin in target.data:
        tables = {**results[key + (f"{pin.lower()}_rise",)], **results[key + (f"{pin.lower()}_fall",)]}
        arcs.append({"related": pin, "type": "combinational",
                     "sense": "negative_unate" if target.inverting else "positive_unate", **tables,
                     "side": {edge: static_arc(target, pin, edge).side(target) for edge in ("rise", "fall")}})
    return arcs


def clocked_arcs(target, results, key):
    states = {edge: results[key + (f"search_{edge}",)] for edge in ("rise", "fall")}
    clock_tables = {}
    for edge in ("rise", "fall"):
        clock_tables.update(results[key + (f"{target.clock.lower()}_{edge}",)])
    arcs = [{"related": target.clock,
             "type": "combinational" if target.kind == "domino" else "rising_edge",
             "sense": "positive_unate" if target.kind == "domino" else "non_unate",
             **clock_tables,
             "side": {edge: clock_arc(target, edge, states[edge]).side(target) for edge in ("rise", "fall")}}]
    for pin in target.data:
        tables = results.get(key + (f"{pin.lower()}_rise",)) or results[key + (f"{target.data[0].lower()}_rise",)]
        arcs.append({"related": pin, "type": "combinational", "sense": "positive_unate", **tables,
                     "side": {"rise": data_arc(pin).side(target)}})
    return arcs


# a tie cell has no input, so no capacitance run and no drive limit of its own, and keeps
# the grid's largest load; a static cell has no constraint and no clock
def entry(target, corner, results, loads):
    key = (target.name, corner.name)
    loads = loads or list(LOADS)
    arcs = static_arcs(target, results, key) if target.static else clocked_arcs(target, results, key)
    leakage = results[key + ("leakage",)]
    data = {"cell": target.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "type": target.kind}
    if not target.static:
        data["clock"] = target.clock
    data.update({"logic": target.cell.model["logic"], "output": target.output,
                 "inputs": target.inputs, "slews": list(target.slews), "loads": list(loads),
                 "max_capacitance": loads[-1],
                 "capacitance": results[key + ("capacitance",)] if target.data else {}, "arcs": arcs,
                 "constraints": [] if target.static else results[key + ("constraints",)],
                 "leakage": leakage,
                 "leakage_average": significant(sum(state["value"] for state in leakage) / len(leakage))})
    return data


def write(out, data):
    path = Path(out) / data["corner"] / f"{data['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def characterise(names, corners, out, cells="cells", extracted="build/extracted", log=sys.stdout):
    """writes OUT/CORNER/CELL.json for every cell and corner; returns the failed ones with the reason"""
    out = Path(out)
    failed, targets, plain = {}, [], []
    for name in names:
        for corner in corners:
            (out / corner.name / f"{name}.json").unlink(missing_ok=True)
        try:
            cell = schematic.load(name, cells)
            if cell.kind == "logic":
                targets.append(target(cell, Path(extracted) / f"{name}.spice"))
            else:
                plain.append(cell)
        except (schematic.SchematicError, SpiceError) as error:
            failed.update({(name, corner.name): str(error) for corner in corners})

    clocked = [found for found in targets if not found.static]
    typical = spice.corner("tt")

    # side states, capacitance and leakage, and the symmetry study at tt
    jobs = [job for found in clocked for corner in corners
            for job in (search_job(found, corner, "rise"), search_job(found, corner, "fall"))]
    jobs += [job for found in targets for corner in corners
             for job in ((capacitance_job(found, corner),) if found.data else ()) + (leakage_job(found, corner),)]
    jobs += [symmetry_job(found, typical) for found in clocked]
    results = run_jobs(jobs, out, failed)

    shared = {}
    for found in clocked:
        study = results.get((found.name, typical.name, "symmetry"))
        if study is None:
            reason = failed.get((found.name, typical.name), "no symmetry study")
            failed.update({(found.name, corner.name): reason for corner in corners})
            continue
        report_symmetry(found, *study, log)
        shared[found.name] = symmetric(study[1])

    # the arcs of every table, the clock arcs in their slowest side states
    plan = {}
    for found in targets:
        for corner in corners:
            key = (found.name, corner.name)
            if key in failed or not found.data:
                continue
            if found.static:
                arcs = [(static_arc(found, pin, edge), f"{pin.lower()}_{edge}")
                        for pin in found.data for edge in ("rise", "fall")]
            else:
                arcs = [(clock_arc(found, edge, results[key + (f"search_{edge}",)]), f"{found.clock.lower()}_{edge}")
                        for edge in ("rise", "fall")]
                arcs += [(data_arc(pin), f"{pin.lower()}_rise")
                         for pin in (found.data[:1] if shared[found.name] else found.data)]
            plan[key] = (found, corner, arcs)

    # tables on the grid's loads, then each output's drive limit, which ends its load axis
    columns = simulate_columns(plan, {key: base_loads(found) for key, (found, _, _) in plan.items()}, "grid",
                               out, failed, ceiling=None)
    limits = drive_limits(plan, columns, out, failed)
    axes = {}
    for key, limit in limits.items():
        try:
            axes[key] = load_axis(base_loads(plan[key][0]), limit)
        except CharacteriseError as error:
            failed.setdefault(key, str(error))
    missing = {key: [load for load in axis if load not in next(iter(columns[key].values()))]
               for key, axis in axes.items()}

    # a latch's constraints grow with its load, so each is measured at the reference
    # load and at the drive limit, and the stricter value is stated
    def constrain(found, corner):
        folder = out / "runs" / corner.name / found.name / "constraints"
        if found.kind != "latch":
            return constraint.measure(found.cell, found.netlist, corner, folder)
        return constraint.measure(found.cell, found.netlist, corner, folder,
                                  loads=(constraint.LOAD, limits[found.name, corner.name]))

    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        pending = {(found.name, corner.name): pool.submit(constrain, found, corner)
                   for found in clocked for corner in corners if (found.name, corner.name) in limits}
        columns_merge(columns, simulate_columns(plan, missing, "fill", out, failed))
        for key, axis in axes.items():
            if key in failed:
                continue
            found, corner, arcs = plan[key]
            try:
                for _, name in arcs:
                    results[key + (name,)] = assembled(columns[key][name], axis,
                                                       f"{found.name} {corner.name} {name}")
            except CharacteriseError as error:
                failed.setdefault(key, str(error))

        # a fault in the constraint module fails its cell, not the whole run
        for key, future in pending.items():
            try:
                results[key + ("constraints",)] = future.result()
            except Exception as error:
                failed.setdefault(key, f"constraints: {error}")

    for cell in plain:
        for corner in corners:
            write(out, {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                        "type": "none", "arcs": []})
    for found in targets:
        for corner in corners:
            if (found.name, corner.name) not in failed:
                write(out, entry(found, corner, results, axes.get((found.name, corner.name), [])))
    return failed


def cpu_seconds():
    return sum(getattr(resource.getrusage(who), part) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for part in ("ru_utime", "ru_stime"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dikeep.characterise")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("cell", nargs="*")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        corners = spice.chosen(args.corner)
        names = args.cell or sorted(path.stem for path in Path(args.cells).glob("*.toml"))
        failed = characterise(names, corners, args.out, args.cells, args.extracted)
    except SpiceError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for (name, corner), reason in sorted(failed.items()):
        print(f"characterise: {name} at {corner} failed: {reason}", file=sys.stderr)
    print(f"characterise: {time.monotonic() - started:.0f} s wall, {cpu_seconds():.0f} s CPU")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
