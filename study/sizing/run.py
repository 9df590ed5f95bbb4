import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
SCHEMATIC_FOLDERS = (ROOT / "cells", ROOT / "tests" / "cases" / "trials")
CORNERS = {"tt": ("mos_tt", 3.3, 25), "ss": ("mos_ss", 3.0, 125), "ff": ("mos_ff", 3.3, -40)}
FANINS = (8, 16)
DECKS = ("delay", "power", "noise", "leak", "latch")
KIT_SPICEINIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")


# library cells first, then the trial cells that do not route yet
def schematic(name):
    for folder in SCHEMATIC_FOLDERS:
        if (folder / name).is_file():
            return folder / name
    sys.exit(f"run.py: {name} is in none of {', '.join(str(folder) for folder in SCHEMATIC_FOLDERS)}")


# @BUS:x@ ties every input to x, @ONE:x@ drives A0 from x and ties the rest to ground
def fill(text, corner, fanin):
    model, vdd, temp = CORNERS[corner]
    text = text.replace("@CORNER@", model).replace("@VDD@", str(vdd))
    text = text.replace("@TEMP@", str(temp)).replace("@N@", str(fanin))
    text = re.sub(r"@CELLS@/(\S+)", lambda m: str(schematic(m.group(1))), text)
    text = re.sub(r"@BUS:(\w+)@", lambda m: " ".join([m.group(1)] * fanin), text)
    return re.sub(r"@ONE:(\w+)@", lambda m: " ".join([m.group(1)] + ["0"] * (fanin - 1)), text)


# the kit's own file, with one thread a run
def spiceinit():
    return (Path(os.environ["PDK_ROOT"]) / KIT_SPICEINIT).read_text() + "\nset num_threads=1\n"


def run(job):
    deck, corner, fanin = job
    folder = HERE / "run" / (f"{deck}_{corner}" if deck == "latch" else f"{deck}_or{fanin}_{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(fill((HERE / f"{deck}.sp").read_text(), corner, fanin))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    figures = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
    return job, figures


def label(deck, fanin):
    return deck if deck == "latch" else f"or{fanin}_{deck}"


def main():
    if not os.environ.get("PDK_ROOT"):
        sys.exit("run.py: PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    if not (Path(os.environ["PDK_ROOT"]) / KIT_SPICEINIT).is_file():
        sys.exit(f"run.py: no {KIT_SPICEINIT} under PDK_ROOT={os.environ['PDK_ROOT']}")
    decks = [d for d in sys.argv[1:] if d in DECKS] or DECKS
    corners = [c for c in sys.argv[1:] if c in CORNERS] or list(CORNERS)
    fanins = [int(f[2:]) for f in sys.argv[1:] if f.startswith("or")] or FANINS
    jobs = [(d, c, f) for d in decks for f in fanins for c in corners if d != "latch" or f == fanins[0]]
    with ThreadPoolExecutor(max_workers=4) as pool:
        for (deck, corner, fanin), figures in pool.map(run, jobs):
            for name, value in figures:
                print(f"{label(deck, fanin)} {corner} {name} = {value}")
            if not figures:
                print(f"{label(deck, fanin)} {corner} no figures")


if __name__ == "__main__":
    main()
