import os
import re
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "dikeep.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# ngspice goes on after these, so its exit code alone does not show them. A warning line is
# left out because ngspice prints one for a gmin step that it then recovers from.
FAULTS = re.compile(r"^\s*(?!warning)(error|.*\bfailed\b|.*timestep too small|.*singular matrix|.*could not find)", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        volts = f"{self.vdd:.2f}".replace(".", "v")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.name}_{volts}_{temp}c"


def corners(path=LIMITS):
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read corners from {path}: {error}") from None
    found = []
    for entry in limits.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise SpiceError(f"{path}: corner {entry} needs name, process, vdd and temp") from None
    if not found:
        raise SpiceError(f"{path}: no [[corner]] entries")
    return found


# every corner when no name is given, and an error for a name that is not a corner
def chosen(names, path=LIMITS):
    found = corners(path)
    unknown = sorted(set(names or []) - {corner.name for corner in found})
    if unknown:
        raise SpiceError(f"{path}: no corner named {', '.join(unknown)}")
    return [corner for corner in found if not names or corner.name in names]


def corner(name, path=LIMITS):
    for found in corners(path):
        if found.name == name:
            return found
    raise SpiceError(f"{path}: no corner named {name}")


# the port order of a subcircuit in a netlist, refused with the caller's error class
def subckt_ports(netlist, name, error=SpiceError):
    try:
        text = Path(netlist).read_text()
    except OSError as reason:
        raise error(f"cannot read {netlist}: {reason}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise error(f"{netlist}: no .subckt {name}")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not (path / "libs.tech" / "ngspice").is_dir():
        raise SpiceError(f"no {KIT}/libs.tech/ngspice under PDK_ROOT={root}")
    return path


def header(corner, mismatch=False):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    section = f"mos_{corner.process}" + ("_mismatch" if mismatch else "")
    return "\n".join([
        f".lib {models / 'cornerMOShv.lib'} {section}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".option method=gear",
    ])


# the kit's own file, with one thread a run
def spiceinit():
    return (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text() + "\nset num_threads=1\n"


def parse(text, expected, where="ngspice"):
    figures = {}
    for line in text.splitlines():
        if FAULTS.match(line):
            raise SpiceError(f"{where}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            name = match.group(1).lower()
            if name in figures:
                raise SpiceError(f"{where}: {name} printed twice")
            figures[name] = float(match.group(2))
    missing = [name for name in expected if name.lower() not in figures]
    if missing:
        raise SpiceError(f"{where}: no value for {', '.join(missing)}")
    return {name: figures[name.lower()] for name in expected}


def run(deck, folder, expected):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    with SLOTS:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {result.returncode}")
    return parse(log, expected, str(folder))


def workers():
    count = os.environ.get("DIKEEP_JOBS")
    return int(count) if count else len(os.sched_getaffinity(0))


# one ngspice process a core, however many thread pools ask for runs at once
SLOTS = threading.BoundedSemaphore(workers())


# each job is (deck, folder, expected names), and results keep the order of the jobs.
# With keep_going a failed run gives its SpiceError in place of its figures.
def run_all(jobs, count=None, keep_going=False):
    def one(job):
        try:
            return run(*job)
        except SpiceError as error:
            if not keep_going:
                raise
            return error

    jobs = list(jobs)
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        return list(pool.map(one, jobs))
