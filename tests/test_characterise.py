import io
import json
import re
from pathlib import Path

import pytest

from dikeep import characterise, constraint, schematic, spice
from dikeep.characterise import CharacteriseError, Span
from dikeep.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
CELL = "dikeep_or2_gpk_1"
TT = spice.corner("tt")
VDD = TT.vdd
SPAN = Span(0.3, 4.0, 0.002)


def or2(netlist=CELL + ".spice"):
    return characterise.target(schematic.load(CELL, CASES), CASES / netlist)


def figures(label, rises=True, **change):
    values = {"d": 0.4e-9, "t": 0.2e-9, "q": -1e-13, "l": -1e-12,
              "b": 0.0 if rises else VDD, "a": VDD if rises else 0.0}
    values.update(change)
    return {f"{key}{label}": value for key, value in values.items()}


def judged(rises=True, **change):
    arc = characterise.Arc("CLK", rises, ("A0",), clock_high=not rises)
    return characterise.judge(figures("x", rises, **change), "x", arc, TT, SPAN, "case")


def log(names, values):
    return "\n".join(f"{name} = {values[name]:.6g}" for name in names) + "\n"


# limits

@pytest.mark.parametrize("rises, change, words", [
    (True, {"b": (characterise.DISTURBANCE + 0.001) * VDD}, "before the edge"),
    (False, {"b": (1 - characterise.DISTURBANCE - 0.001) * VDD}, "before the edge"),
    (True, {"a": (1 - characterise.SETTLED - 0.001) * VDD}, "not settled"),
    (False, {"a": (characterise.SETTLED + 0.001) * VDD}, "not settled"),
    (True, {"t": characterise.SLEWS[-1] * 1.001e-9}, "beyond the largest slew"),
    (True, {"d": 0.0}, "must be positive"),
    (False, {"t": -1e-12}, "must be positive"),
])
def test_just_past_a_limit_is_refused(rises, change, words):
    with pytest.raises(CharacteriseError, match=words):
        judged(rises, **change)


@pytest.mark.parametrize("rises, change", [
    (True, {"b": (characterise.DISTURBANCE - 0.001) * VDD}),
    (False, {"a": (characterise.SETTLED - 0.001) * VDD}),
    (True, {"t": characterise.SLEWS[-1] * 0.999e-9}),
])
def test_just_inside_a_limit_passes(rises, change):
    delay, transition, energy = judged(rises, **change)
    assert delay > 0 and transition > 0


def test_energy_less_load_and_leakage():
    delay, transition, energy = judged(True, q=-2e-13)
    leakage = 1e-12 * VDD * (SPAN.end - SPAN.start) * 1e-9
    assert energy == pytest.approx((2e-13 * VDD - leakage - SPAN.load * 1e-12 * VDD ** 2) * 1e12)


@pytest.mark.parametrize("share, shared", [(0.0099, True), (0.0101, False)])
def test_symmetry_limit(share, shared):
    spread = characterise.deviations([(0.5, 0.2), (0.5, 0.2 * (1 + share)), (0.5 * (1 - share / 2), 0.2)])
    assert spread[1] == pytest.approx(share)
    assert characterise.symmetric(spread) is shared


# side states

@pytest.mark.parametrize("delays, expected", [((0.8e-9, 0.7e-9), 0), ((0.7e-9, 0.8e-9), 1)])
def test_slowest_side_state_in_either_order(delays, expected):
    target = or2()
    job = characterise.search_job(target, TT, "fall")
    states = characterise.candidates(target.data, "fall")
    assert states == [("A0",), ("A1",)]
    values = {}
    for index, delay in enumerate(delays):
        values.update(figures(f"p{index}", rises=False, d=delay))
    assert job.read(values) == states[expected]


def test_fall_candidates_of_a_wide_gate():
    data = [f"A{index}" for index in range(4)]
    found = characterise.candidates(data, "fall")
    assert ("A0",) in found and ("A1", "A2", "A3") in found and ("A0", "A1", "A2") in found
    assert tuple(data) in found
    assert characterise.candidates(data, "rise") == [(pin,) for pin in data]


# ngspice output

def intact(job, copies):
    values = {"done": 1}
    for index in range(copies):
        values.update(figures(f"p{index}"))
    return log(job.names, values)


@pytest.mark.parametrize("damage, reason", [
    ("missing", "no value for dp1"),
    ("truncated", "no value for done"),
    ("garbled", "no value for tp0"),
    ("failed", "failed!"),
    ("zero", "must be positive"),
])
def test_damaged_output_fails_the_cell(damage, reason, monkeypatch, tmp_path):
    job = characterise.search_job(or2(), TT, "rise")
    text = intact(job, 2)
    if damage == "missing":
        text = text.replace("dp1 = 4e-10\n", "")
    elif damage == "truncated":
        text = text[:text.index("ap1 = ") + len("ap1 = 3")]
    elif damage == "garbled":
        text = text.replace("tp0 = 2e-10", "tp0 = 2e-1O")
    elif damage == "failed":
        text += " meas tran m_dp0 trig v(clk_p0) val=1.65 rise=1 failed!\n"
    else:
        text = text.replace("dp1 = 4e-10", "dp1 = 0")
    monkeypatch.setattr(spice, "run", lambda deck, folder, expected: spice.parse(text, expected, str(folder)))
    failed = {}
    results = characterise.run_jobs([job], tmp_path, failed)
    assert results == {}
    assert list(failed) == [(CELL, "tt")] and reason in failed[CELL, "tt"]


def test_intact_output_is_read():
    job = characterise.search_job(or2(), TT, "rise")
    assert job.read(spice.parse(intact(job, 2), job.names)) == ("A0",)


# cells

def test_netlist_ports_must_match_the_schematic():
    with pytest.raises(CharacteriseError, match="differ"):
        or2("ports_swapped.spice")


def test_missing_netlist_fails_its_cell_and_the_rest_is_written(tmp_path, capsys):
    code = characterise.main(["--out", str(tmp_path), "--extracted", str(tmp_path / "none"), "--corner", "tt",
                              "--cells", str(ROOT / "cells"), "dikeep_or8_gpk_1", "dikeep_fill_1"])
    assert code == 1
    assert "dikeep_or8_gpk_1 at tt failed" in capsys.readouterr().err
    assert json.loads((tmp_path / "tt" / "dikeep_fill_1.json").read_text())["type"] == "none"
    assert not (tmp_path / "tt" / "dikeep_or8_gpk_1.json").exists()


def test_unknown_corner_is_refused(tmp_path, capsys):
    assert characterise.main(["--out", str(tmp_path), "--corner", "tt", "--corner", "typical", "dikeep_fill_1"]) == 1
    assert "no corner named typical" in capsys.readouterr().err
    assert not (tmp_path / "tt").exists()


# one cell simulated, about 8 s on two cores, with the constraint searches of their own module left out
@pytest.mark.slow
def test_cell_json_reads_back(tmp_path, monkeypatch):
    stated = [{"pin": "A0", "related": "CLK", "type": "setup_rising", "edge": "fall", "value": 0.1, "slew": 0.1,
               "disturbed": 0.07}]
    monkeypatch.setattr(constraint, "measure", lambda cell, netlist, corner, folder: stated)
    failed = characterise.characterise([CELL], [TT], tmp_path, CASES, CASES, log=io.StringIO())
    assert failed == {}
    data = json.loads((tmp_path / "tt" / f"{CELL}.json").read_text())
    assert data["inputs"] == ["CLK", "A0", "A1"] and data["constraints"] == stated
    assert [arc["related"] for arc in data["arcs"]] == ["CLK", "A0", "A1"]
    shape = (len(data["slews"]), len(data["loads"]))
    assert data["loads"][:4] == list(characterise.LOADS) and data["loads"][-1] == data["max_capacitance"]
    assert shape[0] >= 4 and shape[1] >= 4
    tables = 0
    for arc in data["arcs"]:
        for key, table in arc.items():
            if key in ("related", "type", "sense", "side"):
                continue
            tables += 1
            assert (len(table), len({len(row) for row in table}), len(table[0])) == (shape[0], 1, shape[1]), key
            assert all(value > 0 for row in table for value in row), key
            if key.startswith("cell_"):
                assert all(row == sorted(row) and len(set(row)) == len(row) for row in table), key
    assert tables == 6 + 3 + 3
    assert all(value > 0 for value in data["capacitance"].values())
    assert len(data["leakage"]) >= 3 and data["leakage_average"] > 0


# stands in for signoff's arcs item of this table, whose sampled side states at tt hold
# no single input high. The extracted netlist comes from make, so this runs after it.
def clock_rise(high, folder):
    netlist = ROOT / "build" / "extracted" / "dikeep_or8_gpk_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    levels = " ".join("high" if f"A{index}" in high else "0" for index in range(8))
    deck = f"""* clock rise of dikeep_or8_gpk_1 with {' '.join(high)} high
{spice.header(TT)}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vhigh high 0 {{vdd}}
Vclk clk 0 pwl(0 0 0.3n 0 {0.3 + 0.05 / 0.6:.6f}n {{vdd}})
X1 clk {levels} out vdd 0 dikeep_or8_gpk_1
C1 out 0 24f
.control
tran 5p 3n
meas tran d trig v(clk) val={VDD / 2} rise=1 targ v(out) val={VDD / 2} rise=1
meas tran t trig v(out) val={0.2 * VDD} rise=1 targ v(out) val={0.8 * VDD} rise=1
echo "delay = $&d"
echo "slew = $&t"
.endc
.end
"""
    return spice.run(deck, folder, ["delay", "slew"])


@pytest.mark.slow
def test_clock_rise_slowest_state_is_one_input(tmp_path):
    single = clock_rise(["A0"], tmp_path / "single")
    double = clock_rise(["A1", "A5"], tmp_path / "double")
    assert single["delay"] > 1.2 * double["delay"]
    data = json.loads((ROOT / "build" / "char" / "tt" / "dikeep_or8_gpk_1.json").read_text())
    row, column = data["slews"].index(0.05), data["loads"].index(0.024)
    assert data["arcs"][0]["cell_rise"][row][column] == pytest.approx(single["delay"] * 1e9, rel=0.02)
    assert data["arcs"][0]["rise_transition"][row][column] == pytest.approx(single["slew"] * 1e9, rel=0.02)


# static cells

@pytest.mark.parametrize("name, inverting", [("dikeep_inv_1", True), ("dikeep_buf_1", False)])
def test_static_arcs_swap_edges_only_when_inverting(name, inverting):
    found = characterise.Target(schematic.load(name, ROOT / "cells"), Path("unused.spice"), ["A", "Y", "VDD", "VSS"])
    rise, fall = (characterise.static_arc(found, "A", edge) for edge in ("rise", "fall"))
    assert (rise.rises, fall.rises) == (not inverting, inverting)
    assert rise.levels(found) == {"A": 0} and fall.levels(found) == {"A": 1}
    assert (rise.side(found), fall.side(found)) == ("A=0->1", "A=1->0")
    copy, _ = characterise.arc_copy("x", found, TT, fall, 0.2, 0.008)
    assert copy.edges[-1][0] == "A" and copy.edges[-1][3] == 0


# the extracted netlists come from make, so this runs after it
@pytest.mark.slow
def test_static_cells_read_back(tmp_path):
    extracted = ROOT / "build" / "extracted"
    if not (extracted / "dikeep_inv_1.spice").is_file():
        pytest.fail(f"{extracted} holds no dikeep_inv_1; run make first")
    failed = characterise.characterise(["dikeep_inv_1", "dikeep_tielo_1"], [TT], tmp_path, ROOT / "cells", extracted,
                                       log=io.StringIO())
    assert failed == {}
    inverter = json.loads((tmp_path / "tt" / "dikeep_inv_1.json").read_text())
    arc, = inverter["arcs"]
    assert (arc["related"], arc["sense"]) == ("A", "negative_unate")
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"} <= set(arc)
    assert [state["when"] for state in inverter["leakage"]] == ["!A", "A"]
    assert inverter["capacitance"]["A"] > 0

    # rise and fall within 10% at a typical point, as the 2.7 width ratio was chosen for
    row, column = inverter["slews"].index(0.2), inverter["loads"].index(0.008)
    assert arc["cell_rise"][row][column] == pytest.approx(arc["cell_fall"][row][column], rel=0.1)
    tie = json.loads((tmp_path / "tt" / "dikeep_tielo_1.json").read_text())
    assert tie["arcs"] == [] and tie["inputs"] == [] and len(tie["leakage"]) == 1


# step control

def test_domino_and_static_stepping_in_the_deck():
    domino = characterise.deck("case", or2(), TT, [characterise.Copy("x", {"CLK": 0, "A0": 0, "A1": 0})], stop=2.0)
    assert "tran 10p 2.1n 0 200p" in domino and ".option reltol=1e-4 trtol=1" in domino
    inverter = characterise.Target(schematic.load("dikeep_inv_1", ROOT / "cells"), Path("unused.spice"), ["A", "Y", "VDD", "VSS"])
    static = characterise.deck("case", inverter, TT, [characterise.Copy("x", {"A": 0})], stop=2.0)
    assert "tran 2p 2.1n 0 20p" in static and ".option reltol=1e-5 trtol=1" in static
    point = characterise.deck("case", or2(), TT, [characterise.Copy("x", {"CLK": 0, "A0": 0, "A1": 0})])
    assert "\nop\n" in point and "reltol" not in point


# the step settings against the fixed steps they replace, at one point of each deck kind
OLD_DOMINO = characterise.Stepping("10p")
OLD_STATIC = characterise.Stepping("2p")
OLD_CAPACITANCE = characterise.Stepping("50p")


def extracted(name):
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    return characterise.target(schematic.load(name, ROOT / "cells"), netlist)


def read_with(job, stepping, folder):
    text = job.deck
    for line in text.splitlines():
        if line.startswith("tran "):
            stop = float(line.split()[2].rstrip("n"))
            text = text.replace(line, stepping.tran(stop))
        elif line.startswith(".option reltol"):
            text = text.replace(line + "\n", "" if not stepping.options else stepping.options + "\n")
    return job.read(spice.run(text, folder, job.names))


def close(new, old, share):
    return abs(new - old) <= share * abs(old)


@pytest.mark.slow
@pytest.mark.parametrize("name, old, slew, edge", [
    ("dikeep_or8_gpk_1", OLD_DOMINO, 0.2, "rise"),
    ("dikeep_inv_1", OLD_STATIC, 0.1, "rise"),
])
def test_table_row_against_fixed_step(tmp_path, name, old, slew, edge):
    target = extracted(name)
    if target.static:
        arc = characterise.static_arc(target, "A", "fall")
    else:
        arc = characterise.clock_arc(target, "rise", ("A0",))
    job = characterise.table_jobs(target, TT, arc, "row", [0.004, 0.064], slews=(slew,))[0]
    new = job.read(spice.run(job.deck, tmp_path / "new", job.names))
    fixed = read_with(job, old, tmp_path / "old")
    for column in range(2):
        assert close(new[f"cell_{edge}"][column], fixed[f"cell_{edge}"][column], 0.005)
        assert close(new[f"{edge}_transition"][column], fixed[f"{edge}_transition"][column], 0.005)
        assert close(new[f"{edge}_power"][column], fixed[f"{edge}_power"][column], 0.01)


@pytest.mark.slow
@pytest.mark.parametrize("kind", ["search", "symmetry"])
def test_probe_decks_against_fixed_step(tmp_path, kind):
    target = extracted("dikeep_or8_fvcdkss_1")
    if kind == "search":
        states = characterise.candidates(target.data[:3], "fall")
        arcs = [characterise.clock_arc(target, "fall", state) for state in states]
    else:
        arcs = [characterise.data_arc(pin) for pin in target.data[:2]]
    job = characterise.probe_job(target, TT, kind, arcs, lambda found: found)
    new = job.read(spice.run(job.deck, tmp_path / "new", job.names))
    old = read_with(job, OLD_DOMINO, tmp_path / "old")
    for (delay, transition), (old_delay, old_transition) in zip(new, old):
        assert close(delay, old_delay, 0.005) and close(transition, old_transition, 0.005)


@pytest.mark.slow
def test_capacitance_deck_against_fixed_step(tmp_path):
    target = extracted("dikeep_or8_gpk_1")
    job = characterise.capacitance_job(target, TT)
    new = job.read(spice.run(job.deck, tmp_path / "new", job.names))
    old = read_with(job, OLD_CAPACITANCE, tmp_path / "old")
    for pin in ("CLK", "A0"):
        assert close(new[pin], old[pin], 0.01)


# drive limit

@pytest.mark.parametrize("points", [
    [(0.024, 0.4), (0.064, 0.8)],
    [(0.064, 0.8), (0.024, 0.4)],
])
def test_crossing_by_hand_in_either_order(points):
    assert characterise.crossing(points, 1.8) == pytest.approx(0.064 + 1.0 * 0.04 / 0.4)


def test_crossing_takes_the_two_nearest_points():
    points = [(0.002, 0.05), (0.1, 1.0), (0.2, 2.0)]
    assert characterise.crossing(points, 1.8) == pytest.approx(0.18)


@pytest.mark.parametrize("points, words", [
    ([(0.024, 0.4)], "two simulated loads"),
    ([(0.024, 0.8), (0.064, 0.8)], "does not grow"),
    ([(0.024, 0.8), (0.064, 0.4)], "does not grow"),
])
def test_crossing_refused(points, words):
    with pytest.raises(CharacteriseError, match=words):
        characterise.crossing(points, 1.8)


@pytest.mark.parametrize("slowest, accepted", [
    (1.8 * (1 - characterise.LIMIT_TOLERANCE / 2) - 1e-6, True), (1.8 * (1 - 2 * characterise.LIMIT_TOLERANCE) + 1e-6, True),
    (1.8 * (1 - 2 * characterise.LIMIT_TOLERANCE) - 1e-6, False), (1.8 * (1 - characterise.LIMIT_TOLERANCE / 2) + 1e-6, False),
])
def test_limit_accepted_within_the_tolerance_below(slowest, accepted):
    first = {"cell_rise": [[0.5]], "rise_transition": [1.0, slowest]}
    second = {"cell_fall": [[0.5]], "fall_transition": [1.2, 1.1]}
    assert characterise.accepted({"a": {0.5: first}, "b": {0.5: second}}, 0.5, 1.8) is accepted
    assert characterise.accepted({"a": {0.5: second}, "b": {0.5: first}}, 0.5, 1.8) is accepted


def test_limit_rounded_down():
    assert characterise.rounded_down(0.32579) == 0.325
    assert characterise.rounded_down(1.3549) == 1.35
    assert characterise.rounded_down(0.0719) == 0.0719


@pytest.mark.parametrize("limit, axis", [
    (0.331, [0.002, 0.008, 0.024, 0.064, 0.128, 0.331]),
    (0.0719, [0.002, 0.008, 0.024, 0.064, 0.0719]),
    (0.05, [0.002, 0.008, 0.024, 0.05]),
    (0.0645, [0.002, 0.008, 0.024, 0.048, 0.0645]),
])
def test_load_axis_ends_at_the_limit(limit, axis):
    assert characterise.load_axis(characterise.LOADS, limit) == axis


def test_load_axis_below_the_grid_is_refused():
    with pytest.raises(CharacteriseError, match="below"):
        characterise.load_axis(characterise.LOADS, 0.0015)


# transitions of a fake cell whose output slews 0.2 ns plus a slope in ns per pF
def fake_cell(monkeypatch, slope=5.0, fail=False):
    def run(deck, folder, expected):
        if fail:
            raise SpiceError(f"{folder}: ngspice exited with 1")
        values = {"done": 1}
        for name in expected:
            if name == "done":
                continue
            label = name[1:]
            load = float(re.search(rf"Cload{label} \S+ 0 (\S+)p", deck).group(1))
            rises = f"m_t{label} trig v(out_{label}) val={0.2 * VDD:g} rise" in deck
            values[name] = {"d": 0.3e-9, "t": (0.2 + slope * load) * 1e-9, "b": 0.0 if rises else VDD,
                            "a": VDD if rises else 0.0, "q": -1e-13, "l": -1e-12}[name[0]]
        return values
    monkeypatch.setattr(spice, "run", run)


def limit_of(tmp_path, target=None):
    target = target or or2()
    key = (target.name, "tt")
    arcs = [(characterise.clock_arc(target, "rise", ("A0",)), "clk_rise"),
            (characterise.clock_arc(target, "fall", ("A0", "A1")), "clk_fall")]
    plan = {key: (target, TT, arcs)}
    failed = {}
    columns = characterise.simulate_columns(plan, {key: characterise.base_loads(target)}, "grid", tmp_path, failed,
                                            ceiling=None)
    return characterise.drive_limits(plan, columns, tmp_path, failed), failed, columns


def test_drive_limit_of_a_linear_cell(monkeypatch, tmp_path):
    fake_cell(monkeypatch)
    limits, failed, columns = limit_of(tmp_path)
    assert failed == {}
    assert limits[CELL, "tt"] == characterise.rounded_down((1.8 * 0.99 - 0.2) / 5.0)
    assert set(columns[CELL, "tt"]["clk_rise"]) == set(characterise.LOADS)


def test_drive_limit_inside_the_grid(monkeypatch, tmp_path):
    fake_cell(monkeypatch, slope=50.0)
    limits, failed, _ = limit_of(tmp_path)
    assert failed == {}
    assert limits[CELL, "tt"] == characterise.rounded_down((1.8 * 0.99 - 0.2) / 50.0)
    assert characterise.load_axis(characterise.LOADS, limits[CELL, "tt"]) == [0.002, 0.008, 0.024, 0.0316]


def test_latch_limit_held(monkeypatch, tmp_path):
    fake_cell(monkeypatch)
    latch = characterise.Target(schematic.load("dikeep_or8_fvcdkss_1", ROOT / "cells"), Path("unused.spice"),
                                subckt_ports_of("dikeep_or8_fvcdkss_1"))
    limits, failed, _ = limit_of(tmp_path, latch)
    assert failed == {}
    assert limits["dikeep_or8_fvcdkss_1", "tt"] == characterise.LATCH_LIMIT


def subckt_ports_of(name):
    return schematic.load(name, ROOT / "cells").ports


def test_drive_limit_fails_its_cell_when_ngspice_fails(monkeypatch, tmp_path):
    fake_cell(monkeypatch, fail=True)
    limits, failed, _ = limit_of(tmp_path)
    assert limits == {}
    assert "exited with 1" in failed[CELL, "tt"]


def test_drive_limit_fails_when_the_output_never_slows(monkeypatch, tmp_path):
    fake_cell(monkeypatch, slope=0.0)
    limits, failed, _ = limit_of(tmp_path)
    assert limits == {}
    assert "does not grow" in failed[CELL, "tt"]


def test_table_past_the_largest_slew_is_refused():
    columns = {0.1: {"cell_rise": [0.5], "rise_transition": [1.7]}, 0.2: {"cell_rise": [0.9], "rise_transition": [1.81]}}
    assert characterise.assembled(columns, [0.1], "case")["rise_transition"] == [[1.7]]
    with pytest.raises(CharacteriseError, match="beyond the largest slew"):
        characterise.assembled(columns, [0.1, 0.2], "case")


# a second simulation of dikeep_inv_1 at its limit, with a fixed 1 ps step
@pytest.mark.slow
def test_inverter_slew_at_its_drive_limit(tmp_path):
    data = json.loads((ROOT / "build" / "char" / "tt" / "dikeep_inv_1.json").read_text())
    netlist = ROOT / "build" / "extracted" / "dikeep_inv_1.spice"
    limit, slew = data["max_capacitance"], data["slews"][-1]
    ramp = slew / 0.6
    deck = f"""* dikeep_inv_1 at its drive limit
{spice.header(TT)}
.include {netlist}
Vdd vdd 0 {{vdd}}
Va a 0 pwl(0 0 0.5n 0 {0.5 + ramp:.6f}n {{vdd}} 12n {{vdd}} {12 + ramp:.6f}n 0)
X1 a y vdd 0 dikeep_inv_1
C1 y 0 {limit}p
.control
tran 1p 24n
meas tran fall trig v(y) val={0.8 * VDD} fall=1 targ v(y) val={0.2 * VDD} fall=1
meas tran rise trig v(y) val={0.2 * VDD} rise=1 targ v(y) val={0.8 * VDD} rise=1
echo "fall = $&fall"
echo "rise = $&rise"
.endc
.end
"""
    found = spice.run(deck, tmp_path, ["fall", "rise"])
    slowest = max(found.values()) * 1e9
    assert slew * (1 - 2.5 * characterise.LIMIT_TOLERANCE) <= slowest <= slew
