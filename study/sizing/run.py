import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELLS = HERE.parent.parent / "cells"
CORNERS = {"tt": ("mos_tt", 3.3, 25), "ss": ("mos_ss", 3.0, 125), "ff": ("mos_ff", 3.3, -40)}
FANINS = (8, 16)
DECKS = ("delay", "power", "noise", "leak", "latch")


# @BUS:x@ ties every input to x, @ONE:x@ drives A0 from x and ties the rest to ground
def fill(text, corner, fanin):
    model, vdd, temp = CORNERS[corner]
    text = text.replace("@CORNER@", model).replace("@VDD@", str(vdd))
    text = text.replace("@TEMP@", str(temp)).replace("@N@", str(fanin))
    text = text.replace("@CELLS@", str(CELLS))
    text = re.sub(r"@BUS:(\w+)@", lambda m: " ".join([m.group(1)] * fanin), text)
    return re.sub(r"@ONE:(\w+)@", lambda m: " ".join([m.group(1)] + ["0"] * (fanin - 1)), text)


def run(job):
    deck, corner, fanin = job
    folder = HERE / "run" / (f"{deck}_{corner}" if deck == "latch" else f"{deck}_or{fanin}_{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((HERE / ".spiceinit").read_text())
    (folder / "deck.sp").write_text(fill((HERE / f"{deck}.sp").read_text(), corner, fanin))
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    figures = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
    return job, figures


def label(deck, fanin):
    return deck if deck == "latch" else f"or{fanin}_{deck}"


def main():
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
