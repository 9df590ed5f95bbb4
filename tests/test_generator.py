import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from dikeep import build, geometry, lef, place, route, schematic
from dikeep.template import HV

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "generator"
OR8 = "dikeep_or8_gpk_1"
OR2 = "dikeep_or2_gpk_1"


def run_build(out, *names, folder=CASES):
    command = [sys.executable, "-m", "dikeep.build", "--out", str(out), "--folder", str(folder), *names]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def views(out, name):
    return Path(out) / "gds" / f"{name}.gds", Path(out) / "lef" / f"{name}.lef"


@pytest.fixture(scope="module")
def or8_plan():
    cell = schematic.load(OR8, CELLS)
    return geometry.build(cell, place.place(cell))


@pytest.fixture(scope="module")
def or2_lef(tmp_path_factory):
    out = tmp_path_factory.mktemp("or2")
    build.write(OR2, out, CASES)
    return views(out, OR2)[1].read_text()


# work limits

# the or8 placement first finds a solution at about 0.0467 of deterministic work, with ortools pinned.
@pytest.mark.parametrize("work", [1e-6, 0.04])
def test_placement_work_too_small(work):
    cell = schematic.load(OR8, CELLS)
    with pytest.raises(place.PlacementError) as failure:
        place.place(cell, work=work)
    assert str(failure.value) == f"{OR8}: placement did not solve within a work limit of {work}"


def test_placement_work_just_enough():
    cell = schematic.load(OR8, CELLS)
    assert place.place(cell, work=0.05)


def test_placement_work_through_generate():
    with pytest.raises(place.PlacementError, match="placement did not solve within a work limit of 1e-06"):
        build.generate(OR2, CASES, placement_work=1e-6)


def test_routing_work_too_small():
    with pytest.raises(route.RoutingError) as failure:
        build.generate(OR2, CASES, routing_work=1e-9)
    assert str(failure.value) == f"{OR2}: the choice of trees did not solve within a work limit of 1e-09"


# recipe against schematic

@pytest.mark.parametrize("name, words", [
    ("dikeep_net_unknown", 'dynamic = ["NOPE"]: NOPE is not a net of the schematic'),
    ("dikeep_pin_unknown", '[pins] B = "input": B is not a port of the schematic'),
    ("dikeep_pin_missing", "schematic port Y is missing from the recipe"),
])
def test_recipe_refused(name, words):
    with pytest.raises(schematic.SchematicError, match=re.escape(f"{name}: {words}")):
        schematic.load(name, CASES)


# malformed schematics

@pytest.mark.parametrize("name, words", [
    ("dikeep_model_nokit", "dikeep_model_nokit.sp:4: unknown device model 'nokit_nmos'"),
    ("dikeep_garbled_terminals", "dikeep_garbled_terminals.sp:4: XMN needs drain gate source bulk model"),
    ("dikeep_unknown_parameter", "dikeep_unknown_parameter.sp:4: XMN has parameters the generator does not draw: ['nf']"),
    ("dikeep_one_terminal", "dikeep_one_terminal: net LOOSE has one terminal (XMX)"),
    ("dikeep_nmos_short", "dikeep_nmos_short: XMN l=0.59u is under the rated 0.6u"),
    ("dikeep_pmos_short", "dikeep_pmos_short: XMP l=0.49u is under the rated 0.5u"),
    ("dikeep_lost_schematic", "dikeep_lost_schematic.sp: no such schematic"),
    ("dikeep_lost_recipe", "dikeep_lost_recipe.toml: no such recipe"),
])
def test_schematic_refused(name, words):
    with pytest.raises(schematic.SchematicError, match=re.escape(words)):
        schematic.load(name, CASES)


def test_rated_lengths_pass():
    cell = schematic.load("dikeep_inv_rated", CASES)
    assert {device.name: device.length for device in cell.devices} == {"XMP": 0.50, "XMN": 0.60}


# recipe cases, each loaded beside its schematic in a folder of its own

def recipe_cases(file):
    cases = tomllib.loads((CASES / file).read_text())["case"]
    return [pytest.param(case, id=case["name"]) for case in cases]


def load_case(case, folder):
    text = case.get("schematic", (CASES / "dikeep_inv_rated.sp").read_text())
    name = re.search(r"^\.subckt (\S+)", text, re.M).group(1)
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.toml").write_text(case["recipe"])
    return schematic.load(name, folder)


def check_case(case, folder):
    if "error" in case:
        with pytest.raises(schematic.SchematicError) as failure:
            load_case(case, folder)
        assert str(failure.value).endswith(case["error"])
        return
    cell = load_case(case, folder)
    widths = {device.name: device.width for device in cell.devices}
    for device, width in case.get("widths", {}).items():
        assert widths[device] == pytest.approx(width)


@pytest.mark.parametrize("case", recipe_cases("names_unknown.toml"))
def test_recipe_names_unknown(case, tmp_path):
    check_case(case, tmp_path)


@pytest.mark.parametrize("case", recipe_cases("values_checked.toml"))
def test_recipe_values_checked(case, tmp_path):
    check_case(case, tmp_path)


# device pitch

def test_nmos_pitch_over_shared_diffusion(or8_plan):
    columns = {}
    for column, finger in or8_plan.polys:
        columns.setdefault(column, {})[finger.kind] = finger
    gate_x = {finger: gate.x for gate in or8_plan.gates for finger in gate.fingers}
    checked = 0
    for column in sorted(columns)[:-1]:
        left, right = columns[column], columns[column + 1]
        if "n" not in left or "n" not in right or left["n"].right != right["n"].left:
            continue
        if "p" in left and "p" in right and left["p"].right != right["p"].left:
            continue
        net = left["n"].right
        x0, x1 = gate_x[left["n"]], gate_x[right["n"]]
        assert any(strip.net == net and strip.kind == "n" and x0 < strip.x < x1
                   and (strip.contacts or strip.access is not None) for strip in or8_plan.strips)
        assert x1 - x0 == pytest.approx(HV.nmos_length_min + 2 * HV.contact_gate_space + HV.contact, abs=1e-9)
        assert x1 - x0 == pytest.approx(0.98, abs=1e-9)
        checked += 1
    assert checked >= 8


def test_pmos_keeps_column_pitch(or8_plan):
    columns = {}
    for column, finger in or8_plan.polys:
        columns.setdefault(column, {})[finger.kind] = finger
    gate_x = {finger: gate.x for gate in or8_plan.gates for finger in gate.fingers}
    mixed = [column for column, fingers in sorted(columns.items()) if set(fingers) == {"n", "p"}]
    assert mixed
    for column in mixed:
        n, p = columns[column]["n"], columns[column]["p"]
        assert (n.length, p.length) == (0.60, 0.50)
        assert gate_x[p] == gate_x[n]
    pairs = [(columns[left], columns[right]) for left, right in zip(mixed, mixed[1:]) if right == left + 1]
    pairs = [(left, right) for left, right in pairs
             if left["p"].right == right["p"].left and left["n"].right == right["n"].left]
    assert pairs
    for left, right in pairs:
        assert gate_x[right["p"]] - gate_x[left["p"]] == pytest.approx(0.98, abs=1e-9)


def test_width_on_site_grid(or8_plan):
    sites = or8_plan.width / HV.site_width
    assert sites == pytest.approx(round(sites), abs=1e-9)
    assert or8_plan.xs[0] > 0 and or8_plan.xs[-1] < or8_plan.width


# rebuild

def test_rebuild_identical(tmp_path):
    first = build.write(OR2, tmp_path / "first", CASES)
    second = build.write(OR2, tmp_path / "second", CASES)
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()


def test_command_rebuild_identical(tmp_path):
    for out in ("first", "second"):
        result = run_build(tmp_path / out, OR2)
        assert result.returncode == 0, result.stderr
    for one, other in zip(views(tmp_path / "first", OR2), views(tmp_path / "second", OR2)):
        assert one.read_bytes() == other.read_bytes()
    site = Path("lef") / f"{HV.site}.lef"
    assert (tmp_path / "first" / site).read_bytes() == (tmp_path / "second" / site).read_bytes()


# failed builds

@pytest.mark.parametrize("name, reason", [
    ("dikeep_or2_placement_starved", "placement did not solve within a work limit of 1e-06"),
    ("dikeep_or2_routing_starved", "the choice of trees did not solve within a work limit of 1e-09"),
])
def test_failed_build_leaves_no_view(tmp_path, name, reason):
    for stale in views(tmp_path, name):
        stale.parent.mkdir(parents=True, exist_ok=True)
        stale.write_text("stale")
    result = run_build(tmp_path, name)
    assert result.returncode == 1
    assert f"build: {name}: {name}: {reason}" in result.stderr.splitlines()
    for view in views(tmp_path, name):
        assert not view.exists()


# library folders

def library_folder(folder, *names):
    folder.mkdir()
    for name in names:
        for suffix in (".sp", ".toml"):
            shutil.copy(CELLS / f"{name}{suffix}", folder)
    return folder


def test_failing_cell_leaves_others_built(tmp_path):
    folder = library_folder(tmp_path / "cells", "dikeep_fill_1", "dikeep_fill_2")
    text = (CASES / "dikeep_inv_rated.sp").read_text()
    (folder / "dikeep_bad_fold.sp").write_text(text.replace("dikeep_inv_rated", "dikeep_bad_fold"))
    (folder / "dikeep_bad_fold.toml").write_text('pins = { A = "input", Y = "output" }\nfold = { XMN = 0 }\n')
    result = run_build(tmp_path / "out", folder=folder)
    assert result.returncode == 1
    assert f"build: dikeep_bad_fold: {folder / 'dikeep_bad_fold'}: [fold] XMN = 0: must be a width of 0.3u to 1.7u" in result.stderr.splitlines()
    for name in ("dikeep_fill_1", "dikeep_fill_2"):
        assert all(view.exists() for view in views(tmp_path / "out", name))


def test_crash_leaves_others_built(tmp_path, monkeypatch, capsys):
    filler = build.draw.filler

    def crash(name, *arguments):
        if name == "dikeep_fill_1":
            raise ZeroDivisionError("division by zero")
        return filler(name, *arguments)

    monkeypatch.setattr(build.draw, "filler", crash)
    assert build.main(["--out", str(tmp_path), "--folder", str(CELLS), "dikeep_fill_1", "dikeep_fill_2"]) == 1
    assert "build: dikeep_fill_1: ZeroDivisionError: division by zero" in capsys.readouterr().err.splitlines()
    assert not any(view.exists() for view in views(tmp_path, "dikeep_fill_1"))
    assert all(view.exists() for view in views(tmp_path, "dikeep_fill_2"))


@pytest.mark.parametrize("orphan, words", [
    ("dikeep_fill_2.sp", "dikeep_fill_2.toml: no such recipe"),
    ("dikeep_fill_2.toml", "dikeep_fill_2.sp: no such schematic"),
])
def test_half_cell_refused(tmp_path, orphan, words):
    folder = library_folder(tmp_path / "cells", "dikeep_fill_1")
    shutil.copy(CELLS / orphan, folder)
    result = run_build(tmp_path / "out", folder=folder)
    assert result.returncode == 1
    assert f"build: dikeep_fill_2: {folder / words}" in result.stderr.splitlines()
    assert all(view.exists() for view in views(tmp_path / "out", "dikeep_fill_1"))


# abstract

def test_lef_site_and_size(or2_lef):
    site, site_width, site_height = re.search(r"^SITE (\S+)\n.*^  SIZE (\S+) BY (\S+) ;", lef.site(), re.M | re.S).groups()
    assert re.findall(r"^  SITE (\S+) ;", or2_lef, re.M) == [site]
    size = re.findall(r"^  SIZE (\S+) BY (\S+) ;", or2_lef, re.M)
    assert len(size) == 1
    width, height = size[0]
    assert height == site_height == "7.56"
    sites = float(width) / float(site_width)
    assert sites == pytest.approx(round(sites), abs=1e-9)


def test_lef_pins(or2_lef):
    pins = dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", or2_lef, re.M | re.S))
    assert "USE POWER ;" in pins["VDD"]
    assert "USE GROUND ;" in pins["VSS"]
    cell = schematic.load(OR2, CASES)
    signals = [port for port in cell.ports if port not in ("VDD", "VSS")]
    assert signals == ["CLK", "A0", "A1", "OUT"]
    assert set(pins) == set(signals) | {"VDD", "VSS"}
    for port in signals:
        assert f"DIRECTION {cell.pins[port].upper()} ;" in pins[port]
        assert "USE SIGNAL ;" in pins[port]
        assert "RECT " in pins[port]
