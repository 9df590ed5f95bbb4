import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from dikeep import geometry, place, route, schematic
from dikeep.template import HV

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TRIALS = CASES / "trials"
GENERATOR = CASES / "generator"
LATCH = "dikeep_latch_trial"


def routed(name, folder):
    cell = schematic.load(name, folder)
    plan = geometry.build(cell, place.place(cell))
    return plan, route.route(plan)


@pytest.fixture(scope="module")
def inverter():
    return routed("dikeep_inv_rated", GENERATOR)


@pytest.fixture(scope="module")
def or2():
    return routed("dikeep_or2_gpk_1", GENERATOR)


def run_build(out, folder, name, **environment):
    command = [sys.executable, "-m", "dikeep.build", "--out", str(out), "--folder", str(folder), name]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, **environment))


def views(out, name):
    return Path(out) / "gds" / f"{name}.gds", Path(out) / "lef" / f"{name}.lef"


# rounds and rebuilds

def test_rebuild_identical_under_another_hash_seed(tmp_path):
    for out, seed in (("first", "1"), ("second", "2")):
        result = run_build(tmp_path / out, TRIALS, LATCH, PYTHONHASHSEED=seed)
        assert result.returncode == 0, result.stderr
    for one, other in zip(views(tmp_path / "first", LATCH), views(tmp_path / "second", LATCH)):
        assert one.read_bytes() == other.read_bytes()


# the latch needs two rounds, so one round runs out and leaves no view behind
def test_round_count_runs_out(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(TRIALS / f"{LATCH}.sp", folder)
    (folder / f"{LATCH}.toml").write_text((TRIALS / f"{LATCH}.toml").read_text() + "\n[work]\nrounds = 1\n")
    for stale in views(tmp_path / "out", LATCH):
        stale.parent.mkdir(parents=True, exist_ok=True)
        stale.write_text("stale")
    result = run_build(tmp_path / "out", folder, LATCH)
    assert result.returncode == 1
    assert f"build: {LATCH}: {LATCH}: no routing without clashes in 1 round" in result.stderr.splitlines()
    assert not any(view.exists() for view in views(tmp_path / "out", LATCH))


# one horizontal trunk a net has no solution for the latch, so some net runs on two rows or layers
def test_net_of_two_trunks():
    plan, result = routed(LATCH, TRIALS)
    trunks = {}
    for layer, wires in ((1, result.metal1), (2, result.metal2)):
        for net, pairs in wires.items():
            trunks.setdefault(net, set()).update((layer, a[1]) for a, b in pairs if a[1] == b[1])
    assert max(len(rows) for rows in trunks.values()) >= 2


# trees

def test_pads_on_adjacent_rows_merged(inverter):
    plan, result = inverter
    router = route.Router(plan)
    ids = router.ids
    # Y's access contact on row 2 and a via on row 3 of the same column
    features = [ids[(route.CONTACT, 2, 2)], ids[(route.V1, 2, 2)], ids[(route.VIA, 2, 3)], ids[(route.VIA, 2, 8)]]
    features += [ids[(route.V2, 2, k)] for k in range(3, 8)]
    tree = router.finish(route.Tree("Y", tuple(sorted(features)), {}, [(2, 2)]))
    assert tree is not None and tree.patches
    metal1, metal2 = router.regions(tree)
    assert metal1.space_check(round(HV.metal1_space * 1000)).is_empty()
    tree.patches = []
    assert not router.regions(tree)[0].space_check(round(HV.metal1_space * 1000)).is_empty()


def test_bus_holds_its_row(or2):
    plan, result = or2
    columns = [strip.column for strip in plan.strips if strip.net == "FOOT" and strip.kind == "n"]
    span = range(min(columns), max(columns) + 1)
    row = HV.first_track
    assert any(a[1] == b[1] == row for a, b in result.metal1["FOOT"])
    for net, pairs in result.metal1.items():
        if net != "FOOT":
            assert not any(node[1] == row and node[0] in span for pair in pairs for node in pair), net


def test_dynamic_nets_keep_to_metal1(or2):
    plan, result = or2
    for net in plan.dynamic:
        assert not result.metal2.get(net) and not result.vias.get(net), net


# the router's own check of a finished layout

def test_one_landing_refused(inverter):
    plan, result = inverter
    fewer = dataclasses.replace(result, landings={**result.landings, "A": result.landings["A"][:1]})
    with pytest.raises(route.RoutingError, match="pin A has 1 landing$"):
        route.verify(plan, fewer)


def test_short_refused(inverter):
    plan, result = inverter
    x, y = result.landings["A"][0]
    touching = dataclasses.replace(result, patches={**result.patches, "Y": result.patches["Y"] + [(x - 0.1, y + 0.155, x + 0.1, y + 0.3)]})
    with pytest.raises(route.RoutingError, match="Metal1 of A too close to another net"):
        route.verify(plan, touching)


# landing limits, each drawn at the limit and 0.005 past it: a pin bar on row 3 holding landings at 0.48 and 0.96

ROW = 3 * HV.track_pitch
PAD = HV.via_pad / 2
COVER = HV.via_metal2_length / 2


def nm_box(*corners):
    return db.Region(db.Box(*(round(value * 1000) for value in corners)))


def landing_case(name, past):
    shift = 0.005 if past else 0.0
    width, right = 2.4, 0.96 + PAD
    metal1, metal2 = {}, {}
    if name == "metal1_space":
        bottom = ROW + PAD + HV.metal1_space - shift
        metal1["B"] = nm_box(0.88, bottom, 1.04, bottom + 0.2)
    elif name == "metal1_corner":
        corner = 0.96 + PAD + HV.metal1_space - shift
        metal1["B"] = nm_box(corner, ROW + PAD + 0.1, corner + 0.2, ROW + PAD + 0.3)
    elif name == "metal2_space":
        top = ROW - COVER - HV.metal2_space + shift
        metal2["B"] = nm_box(0.86, top - 0.2, 1.06, top)
    elif name == "pin_metal":
        right -= shift
    elif name == "side_keepout":
        width = 0.96 + PAD + HV.side_keepout - shift
    metal1["A"] = nm_box(0.48 - PAD, ROW - PAD, right, ROW + PAD)
    plan = SimpleNamespace(width=width)
    pins = route.Routed(landings={"A": [(0.48, ROW), (0.96, ROW)]})
    return route.landings(plan, pins, "A", metal1, metal2)


@pytest.mark.parametrize("name", ["metal1_space", "metal1_corner", "metal2_space", "pin_metal", "side_keepout"])
def test_landing_at_limit(name):
    assert landing_case(name, False) == [480, 960]


@pytest.mark.parametrize("name", ["metal1_space", "metal1_corner", "metal2_space", "pin_metal", "side_keepout"])
def test_landing_past_limit(name):
    assert landing_case(name, True) == [480]


def test_landing_off_track():
    metal1 = {"A": nm_box(0.0, ROW - PAD, 2.0, ROW + PAD)}
    pins = route.Routed(landings={"A": [(0.5, ROW), (0.96, ROW + 0.01)]})
    assert route.landings(SimpleNamespace(width=2.4), pins, "A", metal1, {}) == []
