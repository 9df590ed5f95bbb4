import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from dikeep import access, build, draw, lef, schematic, template as layers
from dikeep.template import HV

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# pin A is a bar on track row 3 that just holds pads at x = 0.48 and 0.96
ROW = 3 * HV.track_pitch
PAD = HV.via_pad / 2
COVER = HV.via_metal2_length / 2
BAR = (0.48 - PAD, ROW - PAD, 0.96 + PAD, ROW + PAD)
BOTH = [(0.48, ROW), (0.96, ROW)]
FIRST = [(0.48, ROW)]


def probe(width=2.4, pins=None, metal1=(), metal2=(), vias=()):
    canvas = draw.Canvas("dikeep_probe")
    draw.frame(canvas, width)
    for shape in metal1:
        canvas.add(layers.METAL1, draw.box(*shape))
    for shape in metal2:
        canvas.add(layers.METAL2, draw.box(*shape))
    for x, y in vias:
        canvas.add(layers.VIA1, draw.square(x, y, HV.via1))
    for name, shapes in (pins or {"A": [BAR]}).items():
        for shape in shapes:
            canvas.add(layers.METAL1, draw.box(*shape))
            canvas.add(layers.METAL1_PIN, draw.box(*shape))
        anchor = draw.box(*shapes[0]).center()
        canvas.label(layers.METAL1_TEXT, name, anchor.x, anchor.y)
    return canvas


def written(canvas, path):
    canvas.finish()
    canvas.write(path)
    return path


def landings_of(canvas, path):
    return access.landings(*access.read(written(canvas, path)))


def run(*paths):
    command = [sys.executable, "-m", "dikeep.access", *map(str, paths)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# landing limits, each drawn at the limit and 0.005 past it

def limit_case(name, past):
    shift = 0.005 if past else 0.0
    if name == "metal1_space":
        bottom = ROW + PAD + HV.metal1_space - shift
        return probe(metal1=[(0.88, bottom, 1.04, bottom + 0.2)])
    if name == "metal2_space":
        top = ROW - COVER - HV.metal2_space + shift
        return probe(metal2=[(0.86, top - 0.2, 1.06, top)])
    if name == "pin_metal":
        left, bottom, right, top = BAR
        return probe(pins={"A": [(left, bottom, right - shift, top)]})
    if name == "side_keepout":
        return probe(width=0.96 + PAD + HV.side_keepout - shift)


@pytest.mark.parametrize("name", ["metal1_space", "metal2_space", "pin_metal", "side_keepout"])
def test_landing_at_limit(tmp_path, name):
    assert landings_of(limit_case(name, False), tmp_path / "cell.gds") == {"A": BOTH}


@pytest.mark.parametrize("name", ["metal1_space", "metal2_space", "pin_metal", "side_keepout"])
def test_landing_past_limit(tmp_path, name):
    assert landings_of(limit_case(name, True), tmp_path / "cell.gds") == {"A": FIRST}


def test_own_metal2_joins_pieces(tmp_path):
    pieces = [(0.48 - PAD, ROW - PAD, 0.48 + PAD, ROW + PAD), (1.44 - PAD, ROW - PAD, 1.44 + PAD, ROW + PAD)]
    canvas = probe(pins={"A": pieces}, metal2=[(0.48 - COVER, ROW - 0.1, 1.44 + COVER, ROW + 0.1)], vias=[(0.48, ROW), (1.44, ROW)])
    assert landings_of(canvas, tmp_path / "cell.gds") == {"A": [(0.48, ROW), (1.44, ROW)]}


# command

def test_two_landings_pass(tmp_path):
    result = run(written(probe(), tmp_path / "cell.gds"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["dikeep_probe A: 2 landings on 2 tracks"]


def test_one_landing_fails(tmp_path):
    single = (0.48 - PAD, ROW - PAD, 0.48 + PAD, ROW + PAD)
    result = run(written(probe(pins={"A": [single]}), tmp_path / "cell.gds"))
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["dikeep_probe A: 1 landings on 1 tracks, under 2"]


def test_two_landings_on_one_track_fail(tmp_path):
    column = (0.48 - PAD, ROW - PAD, 0.48 + PAD, ROW + HV.track_pitch + PAD)
    result = run(written(probe(pins={"A": [column]}), tmp_path / "cell.gds"))
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["dikeep_probe A: 2 landings on 1 tracks, under 2"]


def unlabelled(canvas):
    canvas.add(layers.METAL1, draw.box(1.2, 3.0, 2.0, 3.31))
    canvas.add(layers.METAL1_PIN, draw.box(1.2, 3.0, 2.0, 3.31))
    return canvas


def shorted(canvas):
    canvas.label(layers.METAL1_TEXT, "B", 0.9, ROW)
    return canvas


def unpinned(canvas):
    canvas.add(layers.METAL1, draw.box(1.2, 3.0, 2.0, 3.31))
    canvas.label(layers.METAL1_TEXT, "B", 1.6, 3.15)
    return canvas


def unbounded(canvas):
    del canvas.shapes[layers.PR_BOUNDARY]
    return canvas


@pytest.mark.parametrize("change, words", [
    (unlabelled, "dikeep_probe: pin shape at (1.2,3;2,3.31) has no label"),
    (shorted, "dikeep_probe: labels A and B are on one net"),
    (unpinned, "dikeep_probe: label B is off the pin shapes"),
    (unbounded, "dikeep_probe: no cell boundary"),
])
def test_drawn_cell_refused(tmp_path, change, words):
    good = written(probe(), tmp_path / "good.gds")
    bad = written(change(probe()), tmp_path / "bad.gds")
    result = run(good, bad)
    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"access: {words}"]
    assert result.stdout.splitlines() == ["dikeep_probe A: 2 landings on 2 tracks"]


@pytest.mark.parametrize("content, words", [
    (None, "no such layout"),
    (b"", "unreadable layout"),
    (b"\x00\x06\x00\x02\x02\x58 garbled", "unreadable layout"),
])
def test_layout_refused(tmp_path, content, words):
    path = tmp_path / "cell.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(access.AccessError, match=re.escape(f"{path}: {words}")):
        access.read(path)
    assert run(path).returncode == 1


# the library, as built into build/gds and build/lef

def library_views(built):
    return {name: built(name) for name in build.library(CELLS)}


def test_library_pins_have_two_landings(built):
    few = []
    for name, (gds, _) in library_views(built).items():
        for pin, points in access.landings(*access.read(gds)).items():
            if len({x for x, y in points}) < access.TRACKS:
                few.append(f"{name} {pin}")
    assert not few


# abstract

def sections(text):
    pins = dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S))
    obstruction = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S)
    return pins, obstruction.group(1) if obstruction else ""


def rectangles(block, wanted="Metal2"):
    found = db.Region()
    layer = None
    for line in block.splitlines():
        words = line.split() or [""]
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and layer == wanted:
            found.insert(db.DBox(*map(float, words[1:5])).to_itype(layers.DBU))
    return found.merged()


def same(region, *shapes):
    expected = db.Region()
    for shape in shapes:
        expected.insert(draw.box(*shape).to_itype(layers.DBU))
    return (region ^ expected).is_empty()


def abstract(canvas, dynamic=()):
    return lef.macro(canvas, 4.8, "logic", {"A": "input"}, HV, [draw.box(*shape) for shape in dynamic])


@pytest.mark.parametrize("run_box, blocked", [
    ((1.0, 3.0, 3.1, 3.16), True),
    ((1.0, 3.0, 2.9, 3.16), False),
    ((1.0, 3.0, 3.0, 3.16), False),
    ((3.0, 2.0, 3.16, 4.1), True),
    ((3.0, 2.0, 3.16, 3.9), False),
])
def test_dynamic_run_obstruction(run_box, blocked):
    _, obstruction = sections(abstract(probe(width=4.8, metal1=[run_box]), [run_box]))
    assert same(rectangles(obstruction), *[run_box] * blocked)


def test_dynamic_obstruction_leaves_landings_free():
    bottom = ROW + PAD + HV.metal1_space
    run_box = (0.3, bottom, 3.3, bottom + 0.16)
    _, obstruction = sections(abstract(probe(width=4.8, metal1=[run_box]), [run_box]))
    blocked = rectangles(obstruction)
    side = HV.via_metal2_length + 2 * HV.metal2_space
    clear = db.Region()
    for x, y in BOTH:
        clear.insert(draw.square(x, y, side).to_itype(layers.DBU))
    notch = clear & db.Region(draw.box(*run_box).to_itype(layers.DBU))
    assert not notch.is_empty()
    assert (blocked & clear).is_empty()
    assert same(blocked + notch, run_box)


def test_pin_metal2_in_port():
    pieces = [(0.48 - PAD, ROW - PAD, 0.48 + PAD, ROW + PAD), (1.44 - PAD, ROW - PAD, 1.44 + PAD, ROW + PAD)]
    wire = (0.48 - COVER, ROW - 0.1, 1.44 + COVER, ROW + 0.1)
    loose = (3.0, 4.0, 4.0, 4.2)
    canvas = probe(width=4.8, pins={"A": pieces}, metal2=[wire, loose], vias=[(0.48, ROW), (1.44, ROW)])
    pins, obstruction = sections(abstract(canvas))
    assert same(rectangles(pins["A"]), wire)
    assert same(rectangles(pins["A"], "Metal1"), *pieces)
    assert same(rectangles(obstruction), loose)


# antenna figures: gate area against the schematic's w times l, diffusion area against Magic's ad and as

def antenna_figures(text):
    pins, _ = sections(text)
    return {pin: {key: float(value) for key, value in re.findall(r"(ANTENNA\w+AREA) (\S+) ;", body)}
            for pin, body in pins.items()}


def test_antenna_gate_area_is_schematic_w_times_l(built):
    wrong = []
    for name, (_, abstract_path) in library_views(built).items():
        cell = schematic.load(name, CELLS)
        figures = antenna_figures(abstract_path.read_text())
        for pin, direction in cell.pins.items():
            if direction != "input":
                continue
            expected = sum(device.width * device.length for device in cell.devices if device.gate == pin)
            found = figures[pin].get("ANTENNAGATEAREA", 0.0)
            if expected == 0 or found != pytest.approx(expected, rel=1e-3):
                wrong.append(f"{name} {pin}: {found} against {expected:.4f}")
    assert not wrong


def test_antenna_diffusion_area_of_inverter(built):
    # 2.7 um of pmos and 1.0 um of nmos drain, 0.39 um and 0.34 um long (Magic's ad 1.053p and 0.34p)
    layout, cell = access.read(built("dikeep_inv_1")[0])
    gate, drains = access.antenna(layout, cell)["Y"]
    assert gate == 0
    assert drains == pytest.approx(2.7 * 0.39 + 1.0 * 0.34, abs=1e-6)
    assert access.antenna(layout, cell)["A"][0] == pytest.approx(2.7 * 0.5 + 1.0 * 0.6, abs=1e-6)


# views missing from the build

@pytest.mark.parametrize("present, missing", [([], ["gds", "lef"]), (["gds"], ["lef"]), (["lef"], ["gds"])])
def test_missing_build_view_fails(tmp_path, built, present, missing):
    for kind in present:
        (tmp_path / kind).mkdir()
        (tmp_path / kind / f"dikeep_inv_1.{kind}").write_text("")
    words = " and ".join(str(tmp_path / kind / f"dikeep_inv_1.{kind}") for kind in missing)
    with pytest.raises(pytest.fail.Exception, match=re.escape(f"{words} not built, run make layouts first")):
        built("dikeep_inv_1", tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == present


def test_library_is_read_from_build(built):
    views = library_views(built)
    assert len(views) == len(build.library(CELLS)) > 0
    assert {gds.parent for gds, _ in views.values()} == {ROOT / "build" / "gds"}
    assert {abstract.parent for _, abstract in views.values()} == {ROOT / "build" / "lef"}
