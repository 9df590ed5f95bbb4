import dataclasses
import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from dikeep import constraint, schematic, spice
from dikeep.spice import SpiceError
from dikeep.template import METAL1_TEXT

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "constraint"
DOMINO = "dikeep_or8_gpk_1"
LATCH = "dikeep_or8_fvcdkss_1"
TT = spice.corner("tt")
SETUP = ("setup_rising", "fall", 0)


def load(name):
    return schematic.load(name, CELLS)


def extracted(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    assert path.is_file(), f"{path} is missing; make extracts it"
    return path


def crossing(points, after=0.0):
    """time of the last half-way crossing of a ramp list on a 1 V scale"""
    times = [(start, end) for (start, low), (end, high) in zip(points, points[1:])
             if (low - 0.5) * (high - 0.5) < 0 and start >= after]
    start, end = times[-1]
    return (start + end) / 2


# limits

@pytest.mark.parametrize("level, rail, works", [
    (0.0999, 0.0, True), (0.1001, 0.0, False),
    (0.9001, 1.0, True), (0.8999, 1.0, False),
    (-0.0999, 0.0, True), (-0.1001, 0.0, False),
])
def test_disturbance_limit(level, rail, works):
    assert constraint.holds(level * TT.vdd, rail * TT.vdd, TT.vdd) is works


@pytest.mark.parametrize("values, wide", [
    ([0.5, 0.50495], False), ([0.5052, 0.5], True),
    ([-0.2866, -0.2894], False), ([-0.2894, -0.2866], False),
    ([-0.2866, -0.2896], True), ([-0.2896, -0.2866], True),
])
def test_spread_limit(values, wide):
    assert constraint.spread(values) is wide


@pytest.mark.parametrize("values", [[-0.2866, -0.2858], [-0.2858, -0.2866], [0.3052, 0.3061], [0.3061, 0.3052]])
def test_worst_in_either_order(values):
    assert constraint.worst(values) == max(values)


@pytest.mark.parametrize("value, stated", [
    (-0.28662109375, -0.2866), (0.30371, 0.3038), (0.3, 0.3), (-0.0012345, -0.001234), (1.0, 1.0), (0.0, 0.0),
])
def test_rounded_towards_working_side(value, stated):
    assert constraint.significant(value) == stated
    assert stated >= value


def test_short_value():
    assert constraint.shortened(0.3038) == 0.2127
    assert constraint.shortened(-0.2866) == -0.3726


# bisection

@pytest.mark.parametrize("boundary", [-0.9, -0.2866, 0.0, 0.3038, 0.9])
def test_bisection_finds_boundary(boundary):
    tried = []

    def attempt(time):
        tried.append(time)
        return time >= boundary

    found = constraint.bisect(attempt)
    assert len(tried) == constraint.STEPS
    assert boundary <= found <= boundary + (constraint.SPAN[1] - constraint.SPAN[0]) / 2 ** constraint.STEPS


@pytest.mark.parametrize("answer", [True, False])
def test_bisection_without_boundary_fails(answer):
    with pytest.raises(constraint.ConstraintError, match="between -1.0 and 1.0 ns"):
        constraint.bisect(lambda time: answer)


# stimulus

@pytest.mark.parametrize("time", [-0.3, 0.0, 0.45])
def test_setup_data_moves_before_clock(time):
    clock, data, probe, start, stop = constraint.trial(SETUP, time)
    assert crossing(clock) - crossing(data) == pytest.approx(time)
    assert probe == "max" and start < crossing(clock) < stop


@pytest.mark.parametrize("time", [-0.3, 0.0, 0.45])
def test_hold_data_moves_after_clock(time):
    clock, data, probe, start, stop = constraint.trial(("hold_falling", "rise", 0), time)
    assert crossing(data) - crossing(clock) == pytest.approx(time)
    assert clock[0][1] == 1 and clock[-1][1] == 0 and data[-1][1] == 1
    assert start < min(crossing(data), crossing(clock))


def test_latch_setup_holds_the_other_rail():
    clock, data, probe, _, stop = constraint.trial(("setup_rising", "fall", 1), -0.2)
    assert data[0][1] == 1 and probe == "end"
    assert stop == pytest.approx(crossing(clock) + constraint.PHASE)


def test_unknown_search_refused():
    with pytest.raises(constraint.ConstraintError, match="no search for hold_rising"):
        constraint.trial(("hold_rising", "fall", 0), 0.1)


# trials moved by the deck

KINDS = [*constraint.SEARCHED["latch"], constraint.DOMINO_HOLD]


def flattened(kind, time):
    clock, data, probe, start, stop = constraint.trial(kind, time)
    return [number for point in [*clock, *data] for number in point] + [max(start, 0.0), stop]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("boundary", [-0.9, -0.2866, 0.3038, 0.9])
def test_deck_moves_trial_as_python_does(kind, boundary):
    _, base, before, after = constraint.motion(kind)
    tried = []

    def attempt(time):
        tried.append(time)
        return time >= boundary

    constraint.bisect(attempt)
    for time in tried:
        rates = before if time < 0 else after
        moved = [value + rate * time for value, rate in zip(base, rates)]
        assert moved == pytest.approx(flattened(kind, time), abs=1e-12)


def test_trial_bent_away_from_zero_refused(monkeypatch):
    straight = constraint.trial

    def bent(kind, time):
        clock, data, probe, start, stop = straight(kind, time)
        return clock, data, probe, start, stop + max(0.0, time - 0.5)

    monkeypatch.setattr(constraint, "trial", bent)
    with pytest.raises(constraint.ConstraintError, match="does not follow its rates"):
        constraint.motion(SETUP)


# cells and layout

def test_inputs_and_symmetry():
    cell = load(DOMINO)
    inputs = constraint.data_inputs(cell)
    assert inputs == [f"A{index}" for index in range(8)]
    assert constraint.symmetric(cell, inputs)


def test_unequal_input_device_breaks_symmetry():
    cell = load(DOMINO)
    devices = [dataclasses.replace(device, width=1.2) if device.gate == "A5" else device for device in cell.devices]
    assert not constraint.symmetric(dataclasses.replace(cell, devices=devices), constraint.data_inputs(cell))


def test_input_in_another_net_position_breaks_symmetry():
    cell = load(DOMINO)
    devices = [dataclasses.replace(device, source="VSS") if device.gate == "A2" else device for device in cell.devices]
    assert not constraint.symmetric(dataclasses.replace(cell, devices=devices), constraint.data_inputs(cell))


def labelled(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dikeep_or4_test")
    layer = layout.layer(*METAL1_TEXT)
    for name, (x, y) in labels.items():
        top.shapes(layer).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def test_farthest_input(tmp_path):
    path = labelled(tmp_path / "cell.gds", {"A0": (6.0, 2.5), "A1": (8.0, 2.5), "A2": (2.1, 2.1), "A3": (10.2, 2.5)})
    assert constraint.farthest(path, "A0", ["A0", "A1", "A2", "A3"]) == "A3"
    assert constraint.farthest(path, "A3", ["A0", "A1", "A2", "A3"]) == "A2"


def test_unlabelled_input_fails(tmp_path):
    path = labelled(tmp_path / "cell.gds", {"A0": (6.0, 2.5), "A1": (8.0, 2.5)})
    with pytest.raises(constraint.ConstraintError, match="no label for A2"):
        constraint.farthest(path, "A0", ["A0", "A1", "A2"])


def test_missing_layout_fails(tmp_path):
    with pytest.raises(constraint.ConstraintError, match="no layout"):
        constraint.farthest(tmp_path / "absent.gds", "A0", ["A0", "A1"])


def test_netlist_without_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt dikeep_other CLK A0 OUT VDD VSS\n.ends\n")
    with pytest.raises(constraint.ConstraintError, match=f"no .subckt {DOMINO}"):
        constraint.subckt_ports(netlist, DOMINO)
    with pytest.raises(constraint.ConstraintError, match="cannot read"):
        constraint.subckt_ports(tmp_path / "absent.spice", DOMINO)


# group statement

def fake_search(values, loads=None):
    def searched(cell, netlist, corner, folder, requests, load):
        if loads is not None:
            loads.append(load)
        return {request: values[request] for request in requests}
    return searched


@pytest.mark.parametrize("first, second", [(-0.2866, -0.2858), (-0.2858, -0.2866)])
def test_group_takes_worse_of_first_and_farthest(monkeypatch, tmp_path, first, second):
    monkeypatch.setattr(constraint, "farthest", lambda layout, pin, inputs: "A3")
    monkeypatch.setattr(constraint, "works", lambda *arguments: True)
    monkeypatch.setattr(constraint, "searched", fake_search({(SETUP, "A0"): first, (SETUP, "A3"): second}))
    found = constraint.measure(load(DOMINO), tmp_path / "cell.spice", TT, tmp_path)
    assert [entry["pin"] for entry in found] == [f"A{index}" for index in range(8)]
    assert {entry["value"] for entry in found} == {-0.2858}
    assert found[0] == {"pin": "A0", "related": "CLK", "type": "setup_rising", "edge": "fall",
                        "value": -0.2858, "slew": constraint.SLEW, "load": constraint.LOAD, "disturbed": -0.3715}


def test_load_reaches_every_run_and_entry(monkeypatch, tmp_path):
    values = {(kind, pin): -0.28 for pin in ("A0", "A3") for kind in (SETUP, constraint.DOMINO_HOLD)}
    searched, checked = [], []

    def works(cell, netlist, corner, kind, pin, time, folder, load):
        checked.append(load)
        return pin != "A3"

    monkeypatch.setattr(constraint, "farthest", lambda layout, pin, inputs: "A3")
    monkeypatch.setattr(constraint, "searched", fake_search(values, searched))
    monkeypatch.setattr(constraint, "works", works)
    found = constraint.measure(load(DOMINO), tmp_path / "cell.spice", TT, tmp_path, load=0.045)
    assert checked == [0.045, 0.045] and set(searched) == {0.045}
    assert {entry["load"] for entry in found} == {0.045}
    assert {entry["type"] for entry in found} == {"setup_rising", "hold_falling"}


def test_group_wider_than_spread_measures_every_input(monkeypatch, tmp_path):
    values = {(SETUP, f"A{index}"): -0.30 + 0.001 * index for index in range(8)}
    values[SETUP, "A3"] = -0.25
    monkeypatch.setattr(constraint, "farthest", lambda layout, pin, inputs: "A3")
    monkeypatch.setattr(constraint, "works", lambda *arguments: True)
    monkeypatch.setattr(constraint, "searched", fake_search(values))
    found = constraint.measure(load(DOMINO), tmp_path / "cell.spice", TT, tmp_path)
    assert {entry["pin"]: entry["value"] for entry in found} == {pin: value for (_, pin), value in values.items()}


def test_domino_hold_stated_only_where_disturbed(monkeypatch, tmp_path):
    hold = constraint.DOMINO_HOLD
    values = {(kind, pin): value for pin in ("A0", "A3") for kind, value in ((SETUP, -0.28), (hold, 0.012))}
    monkeypatch.setattr(constraint, "farthest", lambda layout, pin, inputs: "A3")
    monkeypatch.setattr(constraint, "searched", fake_search(values))
    monkeypatch.setattr(constraint, "works", lambda cell, netlist, corner, kind, pin, time, folder, load: pin != "A3")
    found = constraint.measure(load(DOMINO), tmp_path / "cell.spice", TT, tmp_path)
    assert {(entry["type"], entry["edge"], entry["value"]) for entry in found} == {
        ("setup_rising", "fall", -0.28), ("hold_falling", "rise", 0.012)}

    monkeypatch.setattr(constraint, "works", lambda *arguments: True)
    found = constraint.measure(load(DOMINO), tmp_path / "cell.spice", TT, tmp_path)
    assert {entry["type"] for entry in found} == {"setup_rising"}


def test_latch_takes_worse_held_level(monkeypatch, tmp_path):
    values = {}
    for pin in ("A0", "A7"):
        values.update({(("setup_falling", "rise", 0), pin): 0.3052, (("hold_falling", "rise", 0), pin): -0.1494,
                       (("setup_rising", "fall", 0), pin): -0.2148, (("setup_rising", "fall", 1), pin): -0.1708})
    monkeypatch.setattr(constraint, "farthest", lambda layout, pin, inputs: "A7")
    monkeypatch.setattr(constraint, "searched", fake_search(values))
    found = constraint.measure(load(LATCH), tmp_path / "cell.spice", TT, tmp_path)
    stated = {(entry["type"], entry["edge"]): entry["value"] for entry in found if entry["pin"] == "A5"}
    assert stated == {("setup_falling", "rise"): 0.3052, ("hold_falling", "rise"): -0.1494,
                      ("setup_rising", "fall"): -0.1708}
    assert ("hold_falling", "fall") not in stated


# model of the second simulation

@pytest.mark.parametrize("name, clock_edge, old, seen, result", [
    (DOMINO, "rising", 1, 0, (0, 0, 0)),
    (DOMINO, "rising", 0, 1, (0, 0, 1)),
    (DOMINO, "falling", 1, 0, (1, 1, 0)),
    (DOMINO, "falling", 0, 0, (0, 0, 0)),
    (LATCH, "rising", 1, 0, (1, 1, 0)),
    (LATCH, "rising", 0, 1, (0, 0, 1)),
    (LATCH, "falling", 0, 1, (0, 0, 1)),
    (LATCH, "falling", 0, 0, (0, 0, 0)),
])
def test_expected_levels(name, clock_edge, old, seen, result):
    assert constraint.expected(load(name), "A0", clock_edge, old, seen) == result


@pytest.mark.parametrize("change, words", [
    ({"type": "setup_sideways"}, "not a setup or hold"),
    ({"type": "recovery_rising"}, "not a setup or hold"),
    ({"edge": "up"}, "neither rise nor fall"),
    ({"related": "A1"}, "not the clock"),
    ({"pin": "OUT"}, "not a data input"),
])
def test_garbled_constraint_refused(tmp_path, change, words):
    stated = {"pin": "A0", "related": "CLK", "type": "setup_rising", "edge": "fall", "value": -0.2866, "slew": 0.1}
    with pytest.raises(constraint.ConstraintError, match=words):
        constraint.verify(load(DOMINO), tmp_path / "cell.spice", TT, {**stated, **change}, tmp_path)


# ngspice output, through a stand-in that prints a stored one

@pytest.fixture
def stored_output(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\ncat "$CONSTRAINT_OUTPUT"\nexit "${CONSTRAINT_EXIT:-0}"\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    netlist = tmp_path / f"{DOMINO}.spice"
    netlist.write_text((ROOT / "cells" / f"{DOMINO}.sp").read_text())

    def use(name, status=0):
        monkeypatch.setenv("CONSTRAINT_OUTPUT", str(CASES / name))
        monkeypatch.setenv("CONSTRAINT_EXIT", str(status))
        return netlist
    return use


@pytest.mark.parametrize("name, works", [("under_limit.out", True), ("over_limit.out", False)])
def test_stored_level_judged(stored_output, tmp_path, name, works):
    netlist = stored_output(name)
    assert constraint.works(load(DOMINO), netlist, TT, SETUP, "A0", -0.28, tmp_path / "run") is works


@pytest.mark.parametrize("name, words", [
    ("garbled.out", "no value for out"),
    ("not_a_number.out", "no value for out"),
    ("truncated.out", "no value for out"),
    ("measure_failed.out", "failed"),
    ("printed_twice.out", "printed twice"),
])
def test_broken_output_fails(stored_output, tmp_path, name, words):
    netlist = stored_output(name)
    with pytest.raises(SpiceError, match=words):
        constraint.works(load(DOMINO), netlist, TT, SETUP, "A0", -0.28, tmp_path / "run")


def test_broken_output_fails_second_simulation(stored_output, tmp_path):
    netlist = stored_output("truncated.out")
    stated = {"pin": "A0", "related": "CLK", "type": "setup_rising", "edge": "fall", "value": -0.2866, "slew": 0.1}
    with pytest.raises(SpiceError, match="no value for out"):
        constraint.verify(load(DOMINO), netlist, TT, stated, tmp_path / "run")


def test_ngspice_exit_fails(stored_output, tmp_path):
    netlist = stored_output("under_limit.out", status=1)
    with pytest.raises(SpiceError, match="exited with 1"):
        constraint.works(load(DOMINO), netlist, TT, SETUP, "A0", -0.28, tmp_path / "run")


@pytest.mark.parametrize("given, written", [({}, "Cload out 0 0.02p"), ({"load": 0.045}, "Cload out 0 0.045p")])
def test_second_simulation_at_given_load(stored_output, tmp_path, given, written):
    netlist = stored_output("under_limit.out")
    stated = {"pin": "A0", "related": "CLK", "type": "setup_rising", "edge": "fall", "value": -0.2866, "slew": 0.1}
    constraint.verify(load(DOMINO), netlist, TT, stated, tmp_path / "run", **given)
    for label in ("stated", "short"):
        assert written in (tmp_path / "run" / label / "deck.sp").read_text().splitlines()


# one bisection in one ngspice process, from stored output

LATCH_SETUP = ("setup_falling", "rise", 0)


def test_search_deck(stored_output, tmp_path):
    netlist = stored_output("search_domino.out")
    assert constraint.search(load(DOMINO), netlist, TT, SETUP, "A0", tmp_path / "run", load=0.045) == -0.29931640625
    deck = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert deck[0].startswith(f"* {DOMINO} setup_rising fall A0 bisected")
    for line in ("Cload out 0 0.045p", ".option reltol=1e-4 trtol=1", f"while step lt {constraint.STEPS}",
                 f"  tran {constraint.STEP}n $&finish 0 {constraint.LONGEST_STEP}n", "  alter @vdata[pwl] = data"):
        assert line in deck


def test_search_of_latch_setup(stored_output, tmp_path):
    stored_output("search_latch.out")
    netlist = tmp_path / f"{LATCH}.spice"
    netlist.write_text((ROOT / "cells" / f"{LATCH}.sp").read_text())
    assert constraint.search(load(LATCH), netlist, TT, LATCH_SETUP, "A0", tmp_path / "run") == 0.32763671875


@pytest.mark.parametrize("name, words", [
    ("search_step_missing.out", "no value for level7"),
    ("search_garbled.out", "no value for level4"),
    ("search_step_failed.out", "Timestep too small"),
    ("search_always_disturbed.out", "does not change from disturbed to working"),
    ("search_always_working.out", "does not change from disturbed to working"),
    ("search_bracket_disagrees.out", "levels bisect to -0.299805 to -0.299316"),
    ("truncated.out", "no value for level0"),
])
def test_broken_search_output_fails(stored_output, tmp_path, name, words):
    netlist = stored_output(name)
    with pytest.raises(SpiceError, match=words):
        constraint.search(load(DOMINO), netlist, TT, SETUP, "A0", tmp_path / "run")


def test_search_ngspice_exit_fails(stored_output, tmp_path):
    netlist = stored_output("search_domino.out", status=1)
    with pytest.raises(SpiceError, match="exited with 1"):
        constraint.search(load(DOMINO), netlist, TT, SETUP, "A0", tmp_path / "run")


# simulations of the extracted OR8 GPK cell at tt, a few seconds in all

@pytest.fixture(scope="module")
def domino_setup(tmp_path_factory):
    found = constraint.measure(load(DOMINO), extracted(DOMINO), TT, tmp_path_factory.mktemp("measure"))
    return found


def second(stated, folder, **change):
    return constraint.verify(load(DOMINO), extracted(DOMINO), TT, {**stated, **change}, folder)


def test_spice_domino_states_setup_and_no_hold(domino_setup):
    assert {entry["type"] for entry in domino_setup} == {"setup_rising"}
    assert len({entry["value"] for entry in domino_setup}) == 1
    assert -1.0 < domino_setup[0]["value"] < 0.0


def test_spice_measured_setup_verified(domino_setup, tmp_path):
    verdict = second(domino_setup[0], tmp_path)
    assert verdict.works and verdict.disturbed, verdict.levels


@pytest.mark.parametrize("change", [
    {"edge": "rise"},
    {"value": "double"},
    {"value": 0.0},
    {"type": "setup_falling"},
])
def test_spice_wrong_constraint_fails_verification(domino_setup, tmp_path, change):
    stated = domino_setup[0]
    if change.get("value") == "double":
        change = {"value": 2 * stated["value"]}
    assert not second(stated, tmp_path, **change).passed


# one process against one process a step, and the load, for one domino and one latch kind at tt

@pytest.mark.slow
@pytest.mark.parametrize("name, kind", [(DOMINO, SETUP), (LATCH, LATCH_SETUP)])
def test_spice_search_matches_steps(tmp_path, name, kind):
    cell, netlist = load(name), extracted(name)
    found = constraint.search(cell, netlist, TT, kind, "A0", tmp_path / "search")
    steps = iter(range(constraint.STEPS))
    stepped = constraint.bisect(lambda time: constraint.works(cell, netlist, TT, kind, "A0", time,
                                                              tmp_path / f"step{next(steps):02d}"))
    assert abs(found - stepped) <= (constraint.SPAN[1] - constraint.SPAN[0]) / 2 ** constraint.STEPS


@pytest.mark.slow
def test_spice_latch_setup_grows_with_load(monkeypatch, tmp_path):
    monkeypatch.setitem(constraint.SEARCHED, "latch", [LATCH_SETUP])
    values = {}
    for given in (constraint.LOAD, 0.03):
        found = constraint.measure(load(LATCH), extracted(LATCH), TT, tmp_path / f"{given:g}", load=given)
        assert {entry["load"] for entry in found} == {given}
        values[given] = found[0]["value"]
    assert values[0.03] > values[constraint.LOAD] + 0.01, values


# several loads: each kind stated at the load where it is strictest

def fake_searches(monkeypatch, values):
    """values[load][pin] is the boundary of every search at that load"""
    asked = []

    def searched(cell, netlist, corner, folder, requests, load=constraint.LOAD):
        asked.extend((kind, pin, load) for kind, pin in requests)
        return {(kind, pin): values[load][pin] for kind, pin in requests}

    monkeypatch.setattr(constraint, "searched", searched)
    monkeypatch.setattr(constraint, "works", lambda *args, **kwargs: True)
    return asked


def or8_gpk():
    return schematic.load("dikeep_or8_gpk_1", ROOT / "cells")


@pytest.mark.parametrize("stricter", [0.02, 0.032])
def test_strictest_load_in_either_order(monkeypatch, tmp_path, stricter):
    other = 0.032 if stricter == 0.02 else 0.02
    values = {stricter: {f"A{index}": -0.25 for index in range(8)}, other: {f"A{index}": -0.30 for index in range(8)}}
    fake_searches(monkeypatch, values)
    monkeypatch.setattr(constraint, "farthest", lambda layout, pin, inputs: "A7")
    found = constraint.measure(or8_gpk(), Path("unused.spice"), "tt", tmp_path, layout="unused.gds", loads=(0.02, 0.032))
    assert {(item["value"], item["load"]) for item in found} == {(-0.25, stricter)}


def test_wide_group_searched_only_at_its_strictest_load(monkeypatch, tmp_path):
    wide = {f"A{index}": -0.25 - 0.01 * index for index in range(8)}
    values = {0.02: {pin: value - 0.05 for pin, value in wide.items()}, 0.032: wide}
    asked = fake_searches(monkeypatch, values)
    monkeypatch.setattr(constraint, "farthest", lambda layout, pin, inputs: "A7")
    found = constraint.measure(or8_gpk(), Path("unused.spice"), "tt", tmp_path, layout="unused.gds", loads=(0.02, 0.032))
    assert {item["pin"]: item["value"] for item in found} == wide
    assert {item["load"] for item in found} == {0.032}
    assert sorted(pin for _, pin, load in asked if load == 0.02) == ["A0", "A7"]
    assert len([pin for _, pin, load in asked if load == 0.032]) == 8


# the latch's characterised setup, stated at the load where it is strictest (the drive
# limit), simulated a second time at that load
@pytest.mark.slow
def test_spice_latch_setup_verified_at_its_limit(tmp_path):
    path = ROOT / "build" / "char" / "tt" / f"{LATCH}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    data = json.loads(path.read_text())
    stated = next(entry for entry in data["constraints"] if entry["type"] == "setup_falling" and entry["pin"] == "A0")
    assert stated["load"] == data["max_capacitance"]
    verdict = constraint.verify(load(LATCH), extracted(LATCH), TT, stated, tmp_path)
    assert verdict.works and verdict.disturbed, verdict.levels
    assert f"Cload out 0 {stated['load']}p" in (tmp_path / "stated" / "deck.sp").read_text()
