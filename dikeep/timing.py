import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dikeep import command

SECTIONS = ("parasitics", "setup", "paths", "endpoints", "borrowing", "worst slack", "tns", "violators",
            "clock slew", "end")
CHECKS = {"max": "setup", "min": "hold"}
GROUPS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}

NUMBER = r"-?\d+(?:\.\d+)?"
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
BORROW = re.compile(rf"^(max|actual) time borrow\s+({NUMBER})\s*$")
PIN = re.compile(r"\s[\^v] (\S+) \(")
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
GROUP = re.compile(r"^(\S+) group \S+$")
ENDPOINT = re.compile(rf"^(\S+) \(.*\)\s+{NUMBER}\s+{NUMBER}\s+({NUMBER}) \((?:MET|VIOLATED)\)$")
TABLE = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+|No paths found\.)$")
WORST = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
TNS = re.compile(rf"^tns (max|min) ({NUMBER})$")
DRIVERS_SHOWN = 5

# report_check_types -verbose gives a block a pin, each ending in its slack
LIMITS = {"max slew": ("max slew", "slew", "ns"), "max capacitance": ("max capacitance", "capacitance", "pF"),
          "max fanout": ("max fanout", "fanout", "")}
LIMIT_PIN = re.compile(r"^Pin (\S+) [\^v]$|^Pin (\S+)$")
LIMIT_SLACK = re.compile(rf"^Slack\s+({NUMBER}) \((MET|VIOLATED)\)$")
CLOCK_LIMIT = re.compile(rf"^limit ({NUMBER})$")
CLOCK_SLEW = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")

SIM_DONE = re.compile(r"^sim: (\d+) mismatches in (\d+) checks$")
SIM_ANNOTATED = re.compile(r"^sim: annotated (\S+)$")
SDF_MESSAGE = re.compile(r"^SDF (ERROR|WARNING): (.*):(\d+): (.*)$")
INTERCONNECT = re.compile(r"^\s*\(INTERCONNECT (\S+) (\S+) ")
FINISHED = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
MISSING_PATH = "Could not find intermodpath!"
VPI_MISSING_PATH = "VPI error: Could not insert intermodpath!"
TIMING_CHECKS = "TIMINGCHECK not supported."
COMPILE_TIMING_CHECKS = re.compile(r"^\S+:\d+: warning: Timing checks are not supported\.$")


class Unreadable(Exception):
    pass


@dataclass
class TimingPath:
    check: str
    start: str
    end: str
    slack: float
    violated: bool
    max_borrow: float = None
    actual_borrow: float = None

    @property
    def margin(self):
        # a latch path's slack is taken to the opening edge, so the borrow it
        # still has left before the closing edge is added
        if self.max_borrow is None:
            return self.slack
        return self.slack + self.max_borrow - self.actual_borrow

    @property
    def failed(self):
        return self.violated or self.margin < 0

    def name(self):
        return f"{self.start} -> {self.end}"


@dataclass
class Report:
    corner: str
    paths: list
    findings: list

    def worst(self, check):
        ranked = [path for path in self.paths if path.check == check]
        return min(ranked, key=lambda path: path.margin)


# report sections

def sections(text, source):
    lines = text.splitlines()
    found = {}
    order = []
    current = None
    header = []
    for line in lines:
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise Unreadable(f"{source}: section '{current}' twice")
            found[current] = []
            order.append(current)
        elif current is None:
            header.append(line)
        else:
            found[current].append(line)
    for title in SECTIONS:
        if title not in found:
            raise Unreadable(f"{source}: no section '{title}'")
    if tuple(order) != SECTIONS:
        raise Unreadable(f"{source}: sections {', '.join(order)} are not in the order {', '.join(SECTIONS)}")
    if any(line.strip() for line in found["end"]):
        raise Unreadable(f"{source}: text after the end")
    return header, found


def header_corner(header, source):
    for line in header:
        if line.startswith("corner:"):
            corner = line.split(":", 1)[1].strip()
            if corner:
                return corner
    raise Unreadable(f"{source}: no corner line")


def read_paths(lines, source, title):
    paths = []
    block = None

    def close(block):
        if block is None:
            return
        missing = [key for key in ("end", "check", "slack") if key not in block]
        if missing:
            raise Unreadable(f"{source}: {title}: path from {block['start']} has no {', '.join(missing)} line")
        if ("max" in block) != ("actual" in block):
            raise Unreadable(f"{source}: {title}: path from {block['start']} has half its borrowing figures")
        paths.append(TimingPath(block["check"], block["start"], block.get("pin", block["end"]),
                                block["slack"], block["violated"], block.get("max"), block.get("actual")))

    for line in lines:
        stripped = line.strip()
        if line.startswith("Startpoint:"):
            close(block)
            block = {"start": line.split(":", 1)[1].split(" (")[0].strip(), "arrived": False}
            continue
        if block is None:
            if stripped and stripped != "No paths found.":
                raise Unreadable(f"{source}: {title}: unexpected line '{stripped}'")
            continue
        if line.startswith("Endpoint:"):
            block["end"] = line.split(":", 1)[1].split(" (")[0].strip()
        elif line.startswith("Path Type:"):
            kind = line.split(":", 1)[1].strip()
            if kind not in CHECKS:
                raise Unreadable(f"{source}: {title}: path type '{kind}'")
            block["check"] = CHECKS[kind]
        elif stripped.endswith("data arrival time"):
            block["arrived"] = True
        elif "slack" in line.lower():
            match = SLACK.match(line)
            if match is None or "slack" in block:
                raise Unreadable(f"{source}: {title}: unparsed slack line '{stripped}'")
            block["slack"] = float(match.group(1))
            block["violated"] = match.group(2) == "VIOLATED"
        elif stripped.startswith(("max time borrow", "actual time borrow")):
            match = BORROW.match(stripped)
            if match is None or "slack" not in block or match.group(1) in block:
                raise Unreadable(f"{source}: {title}: unparsed borrowing line '{stripped}'")
            block[match.group(1)] = float(match.group(2))
        elif not block["arrived"]:
            pin = PIN.search(line)
            if pin:
                block["pin"] = pin.group(1)
    close(block)
    return paths


def read_endpoints(lines, source):
    endpoints = []
    check = None
    for line in lines:
        stripped = line.strip()
        if not stripped or TABLE.match(stripped):
            continue
        group = GROUP.match(stripped)
        if group:
            if group.group(1) not in GROUPS:
                raise Unreadable(f"{source}: endpoints: unknown group '{stripped}'")
            check = GROUPS[group.group(1)]
            continue
        match = ENDPOINT.match(stripped)
        if match is None or check is None:
            raise Unreadable(f"{source}: endpoints: unparsed line '{stripped}'")
        endpoints.append((check, match.group(1), float(match.group(2))))
    return endpoints


def read_pairs(lines, pattern, source, title):
    values = {}
    for line in lines:
        if not line.strip():
            continue
        match = pattern.match(line.strip())
        if match is None:
            raise Unreadable(f"{source}: {title}: unparsed line '{line.strip()}'")
        values[match.group(1)] = float(match.group(2))
    for kind in CHECKS:
        if kind not in values:
            raise Unreadable(f"{source}: {title}: no {kind} line")
    return values


def read_annotation(lines, source):
    counts = {}
    drivers = []
    for line in lines:
        match = ANNOTATION.match(line.strip())
        if match:
            counts[match.group(2)] = int(match.group(1))
        elif line.strip():
            drivers.append(line.strip())
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise Unreadable(f"{source}: parasitics: no count of {kind} drivers")
    return counts, drivers


def read_violators(lines, source):
    # setup and hold endpoints as (check, pin, slack), limit checks as (kind, pin, value, limit, slack)
    endpoints, limits = [], []
    kind = None
    block = {}
    for line in lines:
        stripped = line.strip()
        if not stripped or (kind in GROUPS.values() and TABLE.match(stripped)):
            continue
        group = GROUP.match(stripped)
        if group and group.group(1) in GROUPS:
            kind = GROUPS[group.group(1)]
            continue
        if stripped in LIMITS:
            kind, block = stripped, {}
            continue
        if kind is None:
            raise Unreadable(f"{source}: violators: unparsed line '{stripped}'")
        if kind in GROUPS.values():
            match = ENDPOINT.match(stripped)
            if match is None:
                raise Unreadable(f"{source}: violators: unparsed line '{stripped}'")
            if "(VIOLATED)" in stripped:
                endpoints.append((kind, match.group(1), float(match.group(2))))
            continue
        limit_name, value_name, _ = LIMITS[kind]
        pin = LIMIT_PIN.match(stripped)
        slack = LIMIT_SLACK.match(stripped)
        words = stripped.rsplit(None, 1)
        if pin:
            block = {"pin": pin.group(1) or pin.group(2)}
        elif set(stripped) == {"-"}:
            continue
        elif slack and {"pin", limit_name, value_name} <= block.keys():
            if slack.group(2) == "VIOLATED":
                limits.append((kind, block["pin"], block[value_name], block[limit_name], float(slack.group(1))))
            block = {}
        elif len(words) == 2 and words[0] in (limit_name, value_name) and "pin" in block \
                and re.fullmatch(NUMBER, words[1]):
            block[words[0]] = float(words[1])
        else:
            raise Unreadable(f"{source}: violators: unparsed {kind} line '{stripped}'")
    if block:
        raise Unreadable(f"{source}: violators: {kind} at {block.get('pin')} has no slack line")
    return endpoints, limits


def read_clock_slews(lines, source):
    lines = [line.strip() for line in lines if line.strip()]
    if not lines or CLOCK_LIMIT.match(lines[0]) is None:
        raise Unreadable(f"{source}: clock slew: no limit line")
    limit = float(CLOCK_LIMIT.match(lines[0]).group(1))
    slews = []
    for line in lines[1:]:
        match = CLOCK_SLEW.match(line)
        if match is None:
            raise Unreadable(f"{source}: clock slew: unparsed line '{line}'")
        pin, slew, slack = match.group(1), float(match.group(2)), float(match.group(3))
        if abs(limit - slew - slack) > 0.0015 or (match.group(4) == "VIOLATED") != (slack < 0):
            raise Unreadable(f"{source}: clock slew: '{line}' does not agree with the limit {limit:.3f}")
        slews.append((pin, slew, slack))
    if not slews:
        raise Unreadable(f"{source}: clock slew: no pins")
    return limit, slews


# judgement

def read(path):
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such report")
    header, found = sections(path.read_text(errors="replace"), path)
    corner = header_corner(header, path)
    findings = []

    counts, drivers = read_annotation(found["parasitics"], path)
    unannotated = counts["unannotated"] + counts["partially unannotated"]
    if unannotated:
        shown = ", ".join(drivers[:DRIVERS_SHOWN])
        findings.append(f"{corner}: {unannotated} drivers without parasitics ({shown})")

    for line in found["setup"]:
        if line.strip():
            findings.append(f"{corner}: check_setup: {line.strip()}")

    paths = read_paths(found["paths"], path, "paths")
    for check in CHECKS.values():
        if not any(timed.check == check for timed in paths):
            raise Unreadable(f"{path}: paths: no {check} path")
    listed = sorted((timed.check, timed.end, timed.slack) for timed in paths)
    for endpoint in read_endpoints(found["endpoints"], path):
        if endpoint not in listed:
            check, end, slack = endpoint
            raise Unreadable(f"{path}: {check} endpoint {end} at {slack:.3f} has no path in the paths section")
        listed.remove(endpoint)
    if listed:
        check, end, slack = listed[0]
        raise Unreadable(f"{path}: {check} path to {end} at {slack:.3f} is not among the endpoints")
    borrowing = read_paths(found["borrowing"], path, "borrowing")
    if any(timed.check != "setup" for timed in borrowing):
        raise Unreadable(f"{path}: borrowing: a hold path")

    # the paths section holds the worst path of every endpoint, so its least
    # slack must be the one OpenSTA states
    worst = read_pairs(found["worst slack"], WORST, path, "worst slack")
    for kind, check in CHECKS.items():
        least = min(timed.slack for timed in paths if timed.check == check)
        if abs(least - worst[kind]) > 0.0015:
            raise Unreadable(f"{path}: worst {check} slack {worst[kind]:.3f} is not the least of the paths, {least:.3f}")
    totals = read_pairs(found["tns"], TNS, path, "tns")

    failed = [timed for timed in paths + borrowing if timed.failed]
    for timed in failed:
        findings.append(f"{corner}: {timed.check} at {timed.end}, slack {timed.margin:.3f} ns from {timed.start}")

    # a negative worst or total slack is reported through its paths, so one without a failed path is unreadable
    for kind, check in CHECKS.items():
        if (worst[kind] < 0 or totals[kind] < 0) and not any(timed.check == check for timed in failed):
            raise Unreadable(f"{path}: negative {check} slack without a failed {check} path")

    endpoints, limits = read_violators(found["violators"], path)
    for check, pin, slack in endpoints:
        if not any(timed.check == check and timed.end == pin for timed in failed):
            findings.append(f"{corner}: {check} at {pin}, slack {slack:.3f} ns")
    for kind, pin, value, limit, slack in limits:
        unit = LIMITS[kind][2]
        if unit:
            findings.append(f"{corner}: {kind} at {pin}, {value:.3f} {unit} against a limit of {limit:.3f} {unit}")
        else:
            findings.append(f"{corner}: {kind} at {pin}, {value:g} against a limit of {limit:g}")

    limit, slews = read_clock_slews(found["clock slew"], path)
    for pin, slew, slack in slews:
        if slack < 0:
            findings.append(f"{corner}: max slew at {pin}, {slew:.3f} ns against the clock limit {limit:.3f} ns")

    return Report(corner, paths + borrowing, list(dict.fromkeys(findings)))


# gate-level simulation

def interconnects(sdf):
    entries = {}
    for number, line in enumerate(sdf.read_text(errors="replace").splitlines(), start=1):
        match = INTERCONNECT.match(line)
        if match:
            entries[number] = (match.group(1), match.group(2))
    if not entries:
        raise Unreadable(f"{sdf}: no INTERCONNECT entries")
    return entries


def judge_simulation(log, sdf, compile_log=None):
    log, sdf = Path(log), Path(sdf)
    for path in (log, sdf) + ((Path(compile_log),) if compile_log else ()):
        if not path.is_file():
            raise Unreadable(f"{path}: no such file")
    entries = interconnects(sdf)
    findings = []

    if compile_log:
        for line in Path(compile_log).read_text(errors="replace").splitlines():
            if line.strip() and not COMPILE_TIMING_CHECKS.match(line.strip()):
                findings.append(f"compile: {line.strip()}")

    annotated = False
    done = None
    missing = []
    vpi_missing = 0
    for line in log.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        message = SDF_MESSAGE.match(line)
        if SIM_ANNOTATED.match(line):
            annotated = True
        elif SIM_DONE.match(line):
            if done is not None:
                raise Unreadable(f"{log}: two result lines")
            done = SIM_DONE.match(line)
        elif line.startswith("sim: "):
            findings.append(line[len("sim: "):])
        elif message and message.group(1) == "WARNING" and message.group(4) == TIMING_CHECKS:
            continue
        elif message and message.group(1) == "ERROR" and message.group(4) == MISSING_PATH:
            missing.append(int(message.group(3)))
        elif line == VPI_MISSING_PATH:
            vpi_missing += 1
        elif vpi_missing and re.match(r"^\tport[12] = ", line):
            continue
        elif FINISHED.match(line):
            continue
        else:
            findings.append(f"simulator: {line.strip()}")

    if done is None:
        raise Unreadable(f"{log}: no result line, the simulation did not finish")
    if not annotated:
        findings.append("the testbench annotated no SDF")
    mismatches, checks = int(done.group(1)), int(done.group(2))
    if mismatches:
        findings.append(f"{mismatches} mismatches in {checks} checks")
    if checks == 0:
        findings.append("no checks made")

    # icarus keeps only one wire delay per bit of a port that fans out, so a
    # missing intermodpath is accepted from a port bit that kept another one
    if vpi_missing != len(missing):
        findings.append(f"{vpi_missing} VPI intermodpath errors against {len(missing)} SDF ones")
    lost = {}
    for number in missing:
        if number not in entries:
            findings.append(f"{sdf}:{number}: wire delay not annotated, not an INTERCONNECT entry")
            continue
        source, sink = entries[number]
        if "/" in source:
            findings.append(f"{sdf}:{number}: wire delay {source} -> {sink} not annotated")
        lost.setdefault(source, set()).add(number)
    for source, numbers in lost.items():
        kept = [number for number, entry in entries.items() if entry[0] == source and number not in numbers]
        if not kept:
            findings.append(f"{sdf}: no wire delay from port {source} annotated")
    return findings, checks, len(missing)


def summary(report):
    ends = {(path.check, path.start, path.end) for path in report.paths}
    parts = [f"{report.corner}: {len(ends)} paths"]
    for check in CHECKS.values():
        worst = report.worst(check)
        parts.append(f"worst {check} slack {worst.margin:.3f} ns ({worst.name()})")
    return ", ".join(parts)


def main_simulation(arguments):
    try:
        findings, checks, lost = judge_simulation(arguments.sim, arguments.sdf, arguments.compile)
    except Unreadable as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    for finding in findings:
        print(f"timing: sim: {finding}")
    print(f"timing: sim: {checks} checks, {len(findings)} findings, {lost} wire delays left out by the simulator")
    return 1 if findings else 0


def main(argv=None):
    parser = command.Parser(prog="python -m dikeep.timing")
    parser.add_argument("reports", nargs="*", help="report written by block/sta.tcl")
    parser.add_argument("--sim", help="log of the gate-level simulation")
    parser.add_argument("--sdf", help="SDF file that the simulation annotated")
    parser.add_argument("--compile", help="log of the simulation's compilation")
    arguments = parser.parse_args(argv)

    if arguments.sim or arguments.sdf or arguments.compile:
        if arguments.reports or not (arguments.sim and arguments.sdf):
            parser.error("--sim and --sdf go together and without reports")
        return main_simulation(arguments)
    if not arguments.reports:
        parser.error("no reports given")

    failed = False
    for source in arguments.reports:
        try:
            report = read(source)
        except Unreadable as error:
            print(f"timing: {error}", file=sys.stderr)
            failed = True
            continue
        for finding in report.findings:
            print(f"timing: {finding}")
        print(f"timing: {summary(report)}")
        failed = failed or bool(report.findings)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
